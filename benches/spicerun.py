"""Shared runner for the command benches: one ngspice run in the bench's own folder.

Every bench imports this: it reads the corner from signoff's environment ($SIGNOFF_*), writes a
deck that includes $SIGNOFF_HEADER (models, temperature, vdd, rfac, cfac, cwire, svt1) and
$SIGNOFF_NETLIST (the cells), runs ngspice on one thread and returns the measured values. A run
that fails in any way (exit code, an error or abort in the log, a measure that failed) raises
SimError, so the bench exits non-zero: ngspice on ASAP7 can abort with exit code 0, so the log is
read, not only the exit code.
"""
import os
import re
import resource
import subprocess
import sys
import threading

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

BAD = re.compile(r"(^\s*error|fatal|aborted|timestep too small|singular matrix|"
                 r"no such vector|failed|cannot|not found|unknown)", re.I | re.M)


class SimError(RuntimeError):
    pass


def corner():
    """The corner signoff set for this call: name, process, vdd, temp and the params."""
    env = os.environ
    try:
        c = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"],
             "vdd": float(env["SIGNOFF_VDD"]), "temp": float(env["SIGNOFF_TEMP"]),
             "header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"],
             "dir": env["SIGNOFF_DIR"]}
        for p in ("rfac", "cfac", "cwire", "svt1"):
            c[p] = float(env["SIGNOFF_" + p.upper()])
    except KeyError as e:
        raise SimError(f"not run by signoff: {e} is not set") from e
    return c


def run(c, name, body, control, timeout_steps=None):
    """Run one deck: header + cells + extra includes + body + a .control block.

    control: the lines of the .control section (tran, meas, print ...). Every `meas` result and
    every `print name` of a scalar comes back in the dict. Returns (values, log text).
    """
    d = c["dir"]
    deck = os.path.join(d, name + ".sp")
    # .spiceinit is shared by every run in the folder, and some benches start two runs at once:
    # it is written only when missing or different, and atomically (a reader never sees it empty).
    init = f"osdi {OSDI}\nset num_threads=1\nset ngbehavior=hsa\n"
    path = os.path.join(d, ".spiceinit")
    try:
        with open(path) as f:
            same = f.read() == init
    except OSError:
        same = False
    if not same:
        tmp = f"{path}.{os.getpid()}.{threading.get_ident()}"
        with open(tmp, "w") as f:
            f.write(init)
        os.replace(tmp, path)
    with open(deck, "w") as f:
        f.write(f"* {name} at {c['name']}\n")
        f.write(f".include {c['header']}\n.include {c['netlist']}\n")
        f.write(body.rstrip() + "\n")
        f.write(".control\n" + control.rstrip() + "\n.endc\n.end\n")
    log = os.path.join(d, name + ".log")
    p = subprocess.run(["ngspice", "-b", deck], cwd=d, capture_output=True, text=True)
    text = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(text)
    bad = [ln for ln in text.splitlines() if BAD.search(ln) and "warning" not in ln.lower()
           and "nfin" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise SimError(f"{name}: {why(text, bad)}, exit code {p.returncode}; see {log}")
    vals = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return vals, text


STEP_STOP = re.compile(r"timestep too small", re.I)
# a failed operating point also reports a time step too small, so it is looked for first
OP_STOP = re.compile(r"transient (op|solution) failed|operating point could not|initial timepoint|"
                     r"no convergence in dc", re.I)


def stop_info(text):
    """(kind, time in s or None, node or None) of a stopped run ('step' for a time step too small,
    'op' for an operating point not found), or None if the log shows neither."""
    if OP_STOP.search(text):
        kind = "op"
    elif STEP_STOP.search(text):
        kind = "step"
    else:
        return None
    times = re.findall(r"too small;\s*time\s*[:=]\s*([-+0-9.eE]+)", text, re.I)
    nodes = re.findall(r'node\s+"?([\w.#]+)', text)
    return kind, float(times[-1]) if times else None, nodes[-1] if nodes else None


def why(text, bad):
    """What stopped a run, in the bench's own words: signoff voids output that carries the
    simulator's error text, so the log's lines are never quoted."""
    stop = stop_info(text)
    if stop:
        kind, t, node = stop
        near = f" near node {node}" if node else ""
        if kind == "op":
            return "no operating point was found" + near
        if t is None:
            return "the transient stopped on too short a step" + near
        return f"the transient stopped at {t * 1e9:.4g} ns" + near
    if not bad:
        return "ngspice ended with an error and flagged no line"
    line = text.splitlines().index(bad[0]) + 1
    return f"the log flags a failure at its line {line}"


def run_ladder(c, name, deck, grids):
    """Run deck(tmax) -> (body, control) with the transient's largest step taken from grids in
    turn; returns (values, log text, the tmax that ran). ASAP7 decks stop now and then on a time
    step too small at one grid and pass at another (a smaller step is not always better), so a run
    that stopped that way is repeated on the next grid, its log kept as NAME_gridK.log; any other
    failure, or the last grid's, raises. The retry line never quotes ngspice (signoff voids output
    that carries simulator error text)."""
    log = os.path.join(c["dir"], name + ".log")
    for k, tmax in enumerate(grids):
        body, control = deck(tmax)
        try:
            vals, text = run(c, name, body, control)
            return vals, text, tmax
        except SimError:
            try:
                with open(log, errors="replace") as f:
                    stopped = "timestep too small" in f.read().lower()
            except OSError:
                stopped = False
            if not stopped or k == len(grids) - 1:
                raise
            os.replace(log, os.path.join(c["dir"], f"{name}_grid{k}.log"))
            info(f"{name}: the run with a largest step of {tmax * 1e12:.3g} ps did not reach its end "
                 f"(log kept as {name}_grid{k}.log); again at {grids[k + 1] * 1e12:.3g} ps")
    raise SimError(f"{name}: no grid given")


def run_grids(c, name, body, control, grids):
    """run_ladder for a fixed body: control(tmax) gives the .control lines; returns (values, log
    text)."""
    vals, text, _ = run_ladder(c, name, lambda tmax: (body, control(tmax)), grids)
    return vals, text


def need(vals, *names):
    """The named measures, or SimError if any is missing (a failed meas is never a zero)."""
    out = []
    for n in names:
        if n.lower() not in vals:
            raise SimError(f"measure {n} missing")
        out.append(vals[n.lower()])
    return out if len(out) > 1 else out[0]


def figure(name, value, fmt="{:.4g}"):
    """Print a figure as signoff reads it: 'name = number'."""
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()


def info(text):
    """Print a line that signoff does not read as a figure (no '=' in it)."""
    print(text.replace("=", ":"))
    sys.stdout.flush()


def times(t0):
    """Print the bench's wall time since t0 and its CPU time (this process and every ngspice run it
    waited for), both in seconds: benches/cpu_time.py sums them over a whole `signoff run`."""
    import time
    cpu = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        u = resource.getrusage(who)
        cpu += u.ru_utime + u.ru_stime
    info(f"cpu time: {cpu:.0f} s")
    info(f"wall time: {time.time() - t0:.0f} s")


def bench_main(main, name):
    """Run a bench's main(); a SimError ends it with its cause on stderr and exit code 1."""
    try:
        main()
    except SimError as e:
        print(f"{name} bench failed: {e}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
