#!/usr/bin/env python3
"""ngspice test of the d_cosim mash111 against model/mash111.py.

    test_cosim.py RUN_DIR [NINT NFRAC MODE SEED1 SEED2 SEED3]     (default 22 16 mash3 1 0 0)

fdiv: 250 MHz pulse, rising edges (vdd/2) at 1, 5, 9 ... ns; mstart high until 2 ns, so the edge
at 1 ns loads the seeds and the edge at 5 ns is step 1. Runs 200 ns, reads p3..p0 and msat 2 ns
after each rising edge, compares them with the model (P after edge k = model P[k-1]) and
measures the delay from each fdiv crossing to the p-bit crossings that follow it (vdd/2).
Prints lines with no '=' (the logic bench reads only its own figure); the last line is
    cosim_result matched <m> of <n> failures <f> build_s <t> delay_ps <min> <max>
Exit status 0 when the run completed (whatever the match), 1 when it could not run.
"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from cosim import mash_cosim  # noqa: E402
from mash111 import mash111  # noqa: E402

VDD = 0.7
T_REF = 4e-9          # 250 MHz
T_FIRST = 1e-9        # first rising edge (mid-ramp)
T_STOP = 200e-9
WIDTH = 18            # accumulator bits, as in the product


def main():
    a = sys.argv[1:]
    if not a:
        print(__doc__)
        return 1
    run_dir = os.path.abspath(a[0])
    nint, nfrac, mode = (int(a[1]), int(a[2]), a[3]) if len(a) >= 4 else (22, 16, "mash3")
    seeds = tuple(int(s) for s in a[4:7]) if len(a) >= 7 else (1, 0, 0)
    os.makedirs(run_dir, exist_ok=True)

    block = mash_cosim(run_dir, nint, nfrac, mode, seeds, name="mash", width=WIDTH)
    build_s = mash_cosim.last_build_s

    # Pulse: 20 ps ramps, rising edge centred on T_FIRST + k T_REF.
    deck = os.path.join(run_dir, "test_cosim.sp")
    data = os.path.join(run_dir, "test_cosim.dat")
    with open(deck, "w") as f:
        f.write(f"""* mash111 d_cosim test: NINT {nint} NFRAC {nfrac} {mode} seeds {seeds}
.param vdd={VDD}
Vfdiv fdiv 0 PULSE(0 {{vdd}} {T_FIRST - 10e-12:.4g} 20p 20p {T_REF / 2 - 20e-12:.4g} {T_REF:.4g})
Vstart mstart 0 PWL(0 {{vdd}} 2n {{vdd}} 2.02n 0)
{block}
* loads standing in for the divider's P inputs
Cp3 p3 0 0.2f
Cp2 p2 0 0.2f
Cp1 p1 0 0.2f
Cp0 p0 0 0.2f
Cs msat 0 0.2f
.control
set num_threads=1
option method=trap
tran 1p {T_STOP:.4g} 0 1p
wrdata {data} v(fdiv) v(p3) v(p2) v(p1) v(p0) v(msat)
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(run_dir, "test_cosim.log"), "w") as f:
        f.write(log)
    bad = [ln for ln in log.splitlines() if any(w in ln.lower() for w in ("error", "abort", "cannot"))]
    if p.returncode != 0 or bad or not os.path.isfile(data):
        print(f"cosim test could not run (exit {p.returncode}): " + (bad[0] if bad else "no data"))
        return 1

    # wrdata: columns t v(fdiv) t v(p3) ... : keep time and the values.
    t, fd, bits, sat = [], [], [], []
    with open(data) as f:
        for ln in f:
            v = ln.split()
            if len(v) < 12:
                continue
            t.append(float(v[0]))
            fd.append(float(v[1]))
            bits.append([float(v[3]), float(v[5]), float(v[7]), float(v[9])])
            sat.append(float(v[11]))
    half = VDD / 2

    def cross(i, y0, y1):          # linear crossing time of vdd/2 between samples i-1 and i
        return t[i - 1] + (half - y0) / (y1 - y0) * (t[i] - t[i - 1])

    edges = [cross(i, fd[i - 1], fd[i]) for i in range(1, len(t)) if fd[i - 1] < half <= fd[i]]

    def sample(tt):                # P and sat at time tt
        i = min(range(len(t)), key=lambda j: abs(t[j] - tt))
        pv = sum((1 << (3 - b)) for b in range(4) if bits[i][b] > half)
        return pv, int(sat[i] > half)

    # The first edge (1 ns) lies in the start pulse: P shows the start value; steps follow.
    p0, s0 = sample(edges[0] + 0.5e-9)
    steps = edges[1:]
    ps, sats = mash111(nint, nfrac, len(steps), mode, seeds, WIDTH)
    match = 0
    for k, te in enumerate(steps):
        pv, sv = sample(te + T_REF / 2)
        if pv == ps[k] and sv == int(sats[k]):
            match += 1
        elif k - match < 3:
            print(f"mismatch at edge {k + 1} ({te * 1e9:.3f} ns): cosim P {pv} sat {sv}, "
                  f"model P {ps[k]} sat {int(sats[k])}")
    start_ok = p0 == min(14, max(1, nint - 16))

    # Delay: each p-bit crossing of vdd/2 after a rising edge, measured from that edge.
    delays = []
    for b in range(4):
        for i in range(1, len(t)):
            y0, y1 = bits[i - 1][b], bits[i][b]
            if (y0 < half <= y1) or (y0 > half >= y1):
                tc = cross(i, y0, y1)
                prior = [e for e in edges if e <= tc]
                if prior and tc - prior[-1] < 1e-9:
                    delays.append(tc - prior[-1])
    if delays:
        dmin, dmax = min(delays) * 1e12, max(delays) * 1e12
    elif len(set(ps)) == 1 and ps[0] == p0:
        dmin = dmax = float("nan")         # P never moves (integer mode): no delay to measure
    else:
        print("no P transition seen where the model's P moves")
        return 1
    print(f"settings NINT {nint} NFRAC {nfrac} {mode} seeds {seeds[0]} {seeds[1]} {seeds[2]}; "
          f"{len(edges)} fdiv edges, start value {'right' if start_ok else 'WRONG'} (P {p0})")
    print(f"P after edge k equals model P[k-1]: {match} of {len(steps)} cycles match")
    print(f"fdiv crossing to p-bit crossing (vdd/2): {dmin:.2f} to {dmax:.2f} ps over {len(delays)} transitions")
    print(f"vlnggen build {build_s:.1f} s")
    fails = (len(steps) - match) + (0 if start_ok else 1)
    print(f"cosim_result matched {match} of {len(steps)} failures {fails} build_s {build_s:.1f} "
          f"delay_ps {dmin:.2f} {dmax:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
