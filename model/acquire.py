"""Start-up in time: calibration windows on the measured ring, acquisition and lock time."""
import itertools
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import calib  # noqa: E402
import loopmodel as L  # noqa: E402
import mash111  # noqa: E402
import stepresp as S  # noqa: E402

T_REF = L.T_REF
PPM = 100.0
WINDOW = 128               # reference cycles a frequency window (512 ns)
HOLD = 128                 # reference cycles the error must stay within PPM past the lock point
ACQ_MAX = 1000             # reference cycles after CLOSE before an attempt counts as not settled
PHASES = 64                # counter phases a ratio
SEED = 20261220
PRESETS = ("vlo", "vmid", "vhi")

# The sequencer's own cycles beside calib's windows: decisions after each band window and each
# Kvco window, and the divider edges that a close request or a ratio load waits in the fdiv
# domain's two flops.
BAND_DECIDE = 3
KVCO_DECIDE = 2
CLOSE_EDGE = 2
LOAD_EDGE = 2


class CalibrationFailed(RuntimeError):
    """The sequencer gives up: no band reaches the target, or the Kvco count is not positive."""


class NotLocked(RuntimeError):
    """The loop did not settle within ACQ_MAX reference cycles of closing."""


# ---------------------------------------------------------------- the corner's blocks
@dataclass
class Corner:
    """What the start-up needs of one corner, in SI units.

    curves: {band: (vctrl points, f points)}, measured tuning curves (at least vlo, vmid, vhi).
    fmid: {band: f at vmid} for every band measured there. presets: {vlo, vmid, vhi}.
    pump: {ratio: {code: (i_up, i_dn)}}, measured at each ratio's lock point. r1, c1, c2: the
    filter. t_pfd: the time UP and DN stay on together. tau_preset: the preset's settling time
    constant (0: at once). vdd: the supply, which sets vctrl's window (0: taken from vmid as a
    ratio of vdd).
    """
    curves: dict
    fmid: dict
    presets: dict
    pump: dict
    r1: float
    c1: float
    c2: float
    t_pfd: float
    tau_preset: float = 0.0
    name: str = ""
    rings: dict = field(default_factory=dict)
    vdd: float = 0.0

    def supply(self):
        return self.vdd if self.vdd > 0 else self.presets["vmid"] / calib.PRESET_RATIO["vmid"]

    def band_fmid(self, b):
        if b in self.fmid:
            return self.fmid[b]
        known = sorted(self.fmid)
        if len(known) < 2:
            raise ValueError("band table: fewer than two bands measured at vmid")
        if b < known[0]:
            b0, b1 = known[0], known[1]
        elif b > known[-1]:
            b0, b1 = known[-2], known[-1]
        else:
            b0 = max(k for k in known if k < b)
            b1 = min(k for k in known if k > b)
        f0, f1 = self.fmid[b0], self.fmid[b1]
        return f0 + (f1 - f0) * (b - b0) / (b1 - b0)

    def ring(self, b):
        """The band's tuning curve. A band without its own takes the nearest measured band's
        curve scaled by the ratio of their frequencies at vmid (the fine range is a fixed share
        of f)."""
        if b not in self.rings:
            if b in self.curves:
                self.rings[b] = S.CurveRing(*self.curves[b])
            else:
                near = min(self.curves, key=lambda k: (abs(k - b), k))
                v, f = self.curves[near]
                scale = self.band_fmid(b) / S.CurveRing(v, f).freq(self.presets["vmid"])
                self.rings[b] = S.CurveRing(v, [x * scale for x in f])
        return self.rings[b]

    def currents(self, code, n):
        key = min(self.pump, key=lambda r: abs(r - n))
        if code not in self.pump[key]:
            raise ValueError(f"pump: no currents for code {code}")
        return self.pump[key][code]


def _positive(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ValueError(f"blocks: {what} must be a positive number, got {x!r}")
    return float(x)


def corner_from_blocks(blocks):
    """Corner from benches/blocklib.py's dictionary: parts presets, filter, pfd and lock (with
    pump_codes where measured), and two optional parts: bands ({band: f at vmid} for every band
    measured there) and the preset's settling time (presets["settle_ns"] or preset_settle_ns)."""
    if not isinstance(blocks, dict):
        raise ValueError("blocks: not a dictionary")
    for key in ("presets", "filter", "pfd", "lock"):
        if not isinstance(blocks.get(key), dict):
            raise ValueError(f"blocks: no '{key}' part")
    pre = {k: _positive(blocks["presets"].get(k), f"presets {k}") for k in PRESETS}
    if not pre["vlo"] < pre["vmid"] < pre["vhi"]:
        raise ValueError(f"blocks: presets out of order {pre}")
    flt = blocks["filter"]
    r1, c1 = _positive(flt.get("r1"), "filter r1"), _positive(flt.get("c1"), "filter c1")
    c2 = flt.get("c2")
    if isinstance(c2, bool) or not isinstance(c2, (int, float)) or not math.isfinite(c2) or c2 < 0:
        raise ValueError(f"blocks: filter c2 must be a number >= 0, got {c2!r}")
    t_pfd = _positive(blocks["pfd"].get("overlap"), "pfd overlap")
    if not blocks["lock"]:
        raise ValueError("blocks: no lock entries")

    curves, fmid, pump = {}, {}, {}
    for n, entry in blocks["lock"].items():
        b = int(entry["band"])
        f = tuple(_positive(entry.get(k), f"lock {k}") for k in ("f_lo", "f_mid", "f_hi"))
        curves[b] = ((pre["vlo"], pre["vmid"], pre["vhi"]), f)
        fmid[b] = f[1]
        pump[float(n)] = _pump_codes(entry)
    for b, f in (blocks.get("bands") or {}).items():
        fmid[int(b)] = _positive(f, f"band {b} at vmid")
    vdd = blocks.get("vdd")
    vdd = 0.0 if vdd is None else _positive(vdd, "vdd")
    return Corner(curves=curves, fmid=fmid, presets=pre, pump=pump, r1=r1, c1=c1, c2=c2,
                  t_pfd=t_pfd, tau_preset=_preset_tau(blocks), name=str(blocks.get("corner", "")),
                  vdd=vdd)


def _preset_tau(blocks):
    """The preset's time constant from the 1 % settling time that pumplib.preset_settle_ns
    measures (0 V to vmid), taken as first order; 0 (at once) when the blocks do not carry it."""
    settle = blocks["presets"].get("settle_ns", blocks.get("preset_settle_ns"))
    if settle is None:
        return 0.0
    return _positive(settle, "preset settling time") * 1e-9 / math.log(100)


def _pump_codes(entry):
    if "i_up_codes" in entry and "i_dn_codes" in entry:
        return {k: (_positive(abs(u), f"pump up {k}"), _positive(abs(d), f"pump dn {k}"))
                for k, (u, d) in enumerate(zip(entry["i_up_codes"], entry["i_dn_codes"]))}
    # one code measured: the others scaled by the trim's nominal ratios
    k0 = int(entry["code"])
    u0 = _positive(abs(entry.get("i_up", 0.0)), "pump up")
    d0 = _positive(abs(entry.get("i_dn", 0.0)), "pump dn")
    return {k: (u0 * x / L.ICP_NOM[k0], d0 * x / L.ICP_NOM[k0]) for k, x in enumerate(L.ICP_NOM)}


def corner_from_table(table, pump, r1, c1, c2, t_pfd, name=""):
    """Corner from a calib.RingTable (tests/cases/ring_*.csv), with the presets as the logic's
    model takes them and pump currents {code: (i_up, i_dn)} used at every ratio."""
    curves = {b: tuple(zip(*pts)) for b, pts in table.freqs.items()}
    pre = {k: table.preset(k) for k in PRESETS}
    fmid = {b: S.CurveRing(*curves[b]).freq(pre["vmid"]) for b in curves}
    return Corner(curves=curves, fmid=fmid, presets=pre, pump={0.0: dict(pump)}, r1=r1, c1=c1,
                  c2=c2, t_pfd=t_pfd, name=name, vdd=table.vdd)


# ---------------------------------------------------------------- the ring under hold
class HeldRing:
    """The ring's phase while hold is set: vctrl follows the selected preset (first order, time
    constant tau_preset), a band change acts at once, and the phase runs on across both."""

    def __init__(self, corner, t, phase, band, vctrl):
        self.corner = corner
        self.t = float(t)
        self.phase = float(phase)
        self.set_band(band)
        self.v_from = float(vctrl)
        self.v_to = corner.presets["vmid"]
        self.t_sel = self.t

    def vctrl(self, t=None):
        t = self.t if t is None else t
        tau = self.corner.tau_preset
        if tau <= 0:
            return self.v_to
        return self.v_to + (self.v_from - self.v_to) * math.exp(-(t - self.t_sel) / tau)

    def select(self, preset):
        self.v_from = self.vctrl()
        self.v_to = self.corner.presets[preset]
        self.t_sel = self.t

    def set_band(self, band):
        self.band = band
        self.ring = self.corner.ring(band)

    def wait(self, cycles):
        """Run `cycles` reference cycles, a three-point Gauss sum over each."""
        for _ in range(int(cycles)):
            total = 0.0
            for x, w in S.CurveRing.GAUSS:
                total += w * self.ring.freq(self.vctrl(self.t + x * T_REF))
            self.phase += total * T_REF
            self.t += T_REF

    def time_at(self, phase):
        """The time at which the ring's phase reaches `phase`, running on at the present vctrl
        within the last reference cycle."""
        t, p = self.t, self.phase
        for _ in range(10000):
            t_next = t + T_REF
            v = self.vctrl(t + 0.5 * T_REF)
            f = self.ring.freq(v)
            if p + f * T_REF >= phase:
                return t + (phase - p) / f
            t, p = t_next, p + f * T_REF
        raise ArithmeticError("held ring: phase not reached within its bound")

    def count(self, cycles):
        """Ring cycles counted over the next `cycles` reference cycles."""
        start = math.floor(self.phase)
        self.wait(cycles)
        return math.floor(self.phase) - start


# ---------------------------------------------------------------- one chip from reset
class Synth:
    """The sequencer around the analog core: hold and calibration on a HeldRing, then the closed
    loop on stepresp.EventLoop. Times in s from the release of reset."""

    def __init__(self, corner, ring_phase, div_phase):
        self.corner = corner
        self.held = HeldRing(corner, 0.0, ring_phase, 0, corner.presets["vmid"])
        self.loop = None
        self.div_phase = div_phase         # ring cycles to the first divider edge, in [0, 1) x NINT
        self.log = []

    # calibration, hold set
    def calibrate(self, nint, nfrac):
        """BAND and TRIM from the end of BIAS to the close request, cycle by cycle as the RTL
        spends them (calib.cycles_to_close)."""
        ring = self.held
        r64 = calib.ratio64(nint, nfrac, "mash3")
        t_start = ring.t

        def count(band):
            ring.set_band(band)
            ring.wait(calib.BAND_SETTLE)
            n = ring.count(calib.BAND_WINDOW)
            ring.wait(calib.STOP_WAIT + BAND_DECIDE)
            return n

        ring.wait(1)
        band, ok, windows = calib.band_search(count, r64)
        if not ok:
            raise CalibrationFailed(f"N {nint}+{nfrac}/64: target out of the bands' reach "
                                    f"(band {band}, windows {windows})")
        ring.set_band(band)
        ring.wait(1)

        counts = []
        for preset in ("vlo", "vhi"):
            ring.select(preset)
            ring.wait(calib.KVCO_SETTLE)
            counts.append(ring.count(calib.KVCO_WINDOW))
            ring.wait(calib.STOP_WAIT + KVCO_DECIDE)
        code = calib.trim_code(counts[0], counts[1], r64)
        if code is None:
            raise CalibrationFailed(f"N {nint}+{nfrac}/64: Kvco count not positive {counts}")
        ring.wait(code + 1)

        # vmid is restored when TRIM hands over to CLOSE
        ring.wait(1)
        ring.select("vmid")
        ring.wait(calib.CLOSE_WAIT + 1)
        return {"band": band, "code": code, "n_lo": counts[0], "n_hi": counts[1],
                "windows": windows, "t_cal": ring.t, "cycles": round((ring.t - t_start) / T_REF)}

    def close(self, nint, nfrac, band, code):
        """hold = 0, pfd_en = 1 and the modulator started at a divider edge: the close request
        passes two flops in the fdiv domain, so the third divider edge after it closes the loop."""
        ring = self.held
        to_edge = self.div_phase - ring.phase
        to_edge -= math.floor(to_edge / nint) * nint
        to_edge += CLOSE_EDGE * nint
        t_close = ring.time_at(ring.phase + to_edge)
        k0 = math.floor(t_close / T_REF) + 1
        iup, idn = self.corner.currents(code, nint + nfrac / 64)
        self.loop = S.EventLoop(self.corner.ring(band), iup, idn, self.corner.r1, self.corner.c1,
                                self.corner.c2, self.corner.t_pfd, ring.vctrl(t_close),
                                self._ratios(nint, nfrac), 0.0, t_close, k0 * T_REF, L.F_REF)
        self.loop.phase_base = ring.phase + to_edge
        self.held = None
        self.t_close = t_close
        self.lock_origin = k0 * T_REF + 0.5 * T_REF
        self.lock_counts = []
        self.lock_count = 0
        self.lock_outside = []
        self.ref_phase = []
        self.ref_time = []
        return t_close

    @staticmethod
    def _ratios(nint, nfrac):
        """Divider intervals after a start of the modulator, without end."""
        yield nint
        state, chunk = 0, 1024
        while True:
            p, _ = mash111.mash111(nint, nfrac, state + chunk, "mash3", calib.DEFAULTS["seeds"])
            for x in p[state:]:
                yield 16 + x
            state += chunk

    def load(self, nint, nfrac):
        """A closed-loop ratio write: the load toggle passes two flops in the fdiv domain, so two
        more intervals run on the old sequence before the modulator restarts with its seeds on
        the new ratio."""
        old = self.loop.ratios
        self.loop.ratios = itertools.chain([next(old) for _ in range(LOAD_EDGE)],
                                           self._ratios(nint, nfrac))

    def hold(self):
        """Back to hold (a restart): vctrl goes to vmid from where it is, the PFD is off, and the
        divider runs at NINT from its next edge."""
        run = self.loop
        phase = run.phase_base + run.cycles + run.phase
        self.div_phase = phase + (run.target - run.phase)
        self.held = HeldRing(self.corner, run.t, phase, 0, run.vctrl())
        self.held.v_to = self.corner.presets["vmid"]
        self.loop = None

    # closed loop
    def settle(self, n, t_from, record=ACQ_MAX, need_lock=True):
        """Run the closed loop until the output has stayed within PPM of n x f_ref for HOLD
        reference cycles in windows that start at or after t_from (and, with need_lock, the lock
        detector has declared lock). Returns (t_lock, events of the lock detector). A loss of
        lock after the detector's lock raises NotLocked, since the sequencer would restart."""
        run = self.loop
        span = calib.LOCK_WINDOW * T_REF
        f_target = n * L.F_REF
        vdd = self.corner.supply()
        good, t_lock = 0, None
        first = len(self.ref_time)
        events = calib.lock_events(self.lock_counts, self.lock_outside)
        for _ in range(8 * record + 64):
            kind, _, t = run.step()
            if kind == "div":
                w = math.floor((t - self.lock_origin) / span)
                while w > len(self.lock_counts):
                    self.lock_counts.append(self.lock_count)
                    self.lock_count = 0
                    events = calib.lock_events(self.lock_counts, self.lock_outside)
                    if any(e[1] == "loss" for e in events):
                        raise NotLocked(f"lock lost after the lock detector's lock ({events})")
                if w >= 0:
                    self.lock_count += 1
                continue
            if kind != "ref":
                continue
            # the window comparators sample vctrl at each reference edge
            if t > self.lock_origin:
                self.lock_outside.append(calib.outside_window(run.vctrl(), vdd))
            self.ref_phase.append(run.cycles + run.phase)
            self.ref_time.append(t)
            j = len(self.ref_time) - 1
            if j - WINDOW >= first and self.ref_time[j - WINDOW] >= t_from - 1e-15:
                f = (self.ref_phase[j] - self.ref_phase[j - WINDOW]) / (WINDOW * T_REF)
                if abs(f / f_target - 1) * 1e6 <= PPM:
                    good += 1
                    if good == 1:
                        t_lock = t
                else:
                    good = 0
                locked = any(e[1] == "lock" for e in events)
                if good > HOLD and (locked or not need_lock):
                    return t_lock, events
            if j - first >= record:
                break
        else:
            raise ArithmeticError("settle: event count beyond its bound")
        raise NotLocked(f"not within {PPM:.0f} ppm of {f_target / 1e9:.6f} GHz for {HOLD} cycles "
                        f"within {record} cycles (lock detector: {events})")

    def lock_time(self):
        """The time the lock detector declared lock (out_en), s."""
        events = calib.lock_events(self.lock_counts)
        for i, kind in events:
            if kind == "lock":
                return self.lock_origin + (i + 1) * calib.LOCK_WINDOW * T_REF
        return None


def cold_start(corner, nint, nfrac, ring_phase, div_phase, record=ACQ_MAX):
    """Reset to lock at NINT + NFRAC/64. Returns a dict of the times (s) and the choices."""
    chip = Synth(corner, ring_phase, div_phase * nint)
    chip.held.wait(calib.BIAS_WAIT)
    cal = chip.calibrate(nint, nfrac)
    t_close = chip.close(nint, nfrac, cal["band"], cal["code"])
    t_lock, events = chip.settle(nint + nfrac / 64, t_close, record)
    return dict(cal, t_close=t_close, t_lock=t_lock, out_en=chip.lock_time(), events=events,
                chip=chip, **calibration_errors(corner, nint + nfrac / 64, cal))


def calibration_errors(corner, n, cal):
    """How far the calibration's picks sit from the ring's own values (design review R2): the
    band's frequency at vmid from the target in band steps, and the Kvco count against the ring's
    frequency difference over the presets, in %."""
    b = cal["band"]
    vmid = corner.presets["vmid"]
    f = corner.ring(b).freq(vmid)
    other = b + 1 if b < 31 else b - 1
    step = abs(corner.ring(other).freq(vmid) - f)
    ring = corner.ring(b)
    span = ring.freq(corner.presets["vhi"]) - ring.freq(corner.presets["vlo"])
    counted = (cal["n_hi"] - cal["n_lo"]) / (calib.KVCO_WINDOW * T_REF)
    return {"band_residual_steps": (f - n * L.F_REF) / step,
            "kvco_count_err_pct": (counted / span - 1) * 100}


def window_run(corner, nint, nfrac, step, margin, settled=1000, after=400, phases=(0.3, 0.5)):
    """The loop's own response against the window rule: a cold start at NINT + NFRAC/64, then
    `settled` reference cycles, then every later reference edge `step` s late (a phase step of the
    reference). Returns (longest run of reference edges with vctrl more than `margin` V from its
    lock point on one side, peak deviation in V with its sign) over the `after` cycles from the
    step. The lock point is vctrl's mean over the settled cycles' second half."""
    run = cold_start(corner, nint, nfrac, *phases)["chip"].loop
    samples = []
    while len(samples) < settled + after:
        kind, _, _ = run.step()
        if kind == "ref":
            samples.append(run.vctrl())
            if len(samples) == settled:
                run.t_ref0 += step
    lock = float(np.mean(samples[settled // 2:settled]))
    dev = [v - lock for v in samples[settled:]]
    longest = high = low = 0
    for d in dev:
        high = high + 1 if d > margin else 0
        low = low + 1 if d < -margin else 0
        longest = max(longest, high, low)
    return longest, max(dev, key=abs)


def draws(count=PHASES, seed=SEED):
    """Counter phases: (ring phase at reset in cycles, divider phase in [0, 1)) pairs."""
    rng = np.random.default_rng(seed)
    return [(float(a), float(b)) for a, b in rng.random((count, 2))]


def split_ratio(n):
    nint = int(math.floor(n))
    nfrac = round((n - nint) * 64)
    if abs(nint + nfrac / 64 - n) > 1e-9 or calib.refused(nint, nfrac):
        raise ValueError(f"ratio {n}: not a register value (20..26 in steps of 1/64, 26 at most)")
    return nint, nfrac


def lock_time_us(blocks, ns=range(20, 27), phases=PHASES, seed=SEED):
    """Worst lock time over the ratios ns and `phases` counter phases, us, and the details by
    ratio. A lock time runs from the release of reset to the end of the first WINDOW-cycle window
    from which every window stays within PPM of the target for HOLD more cycles.

    blocks: benches/blocklib.py's dictionary, or a Corner. Details by ratio: worst_us, mean_us,
    close_us (latest CLOSE), out_en_us (latest lock detector), bands, codes, and the calibration's
    worst band_residual_steps and kvco_count_err_pct. Raises CalibrationFailed or NotLocked when a
    start fails."""
    corner = blocks if isinstance(blocks, Corner) else corner_from_blocks(blocks)
    details = {}
    for n in ns:
        nint, nfrac = split_ratio(n)
        rows = [cold_start(corner, nint, nfrac, a, b) for a, b in draws(phases, seed)]
        lock = [r["t_lock"] for r in rows]
        out_en = [r["out_en"] for r in rows if r["out_en"] is not None]
        details[n] = {"worst_us": max(lock) * 1e6, "mean_us": float(np.mean(lock)) * 1e6,
                      "phases": phases,
                      "close_us": max(r["t_close"] for r in rows) * 1e6,
                      "out_en_us": max(out_en) * 1e6 if len(out_en) == len(rows) else None,
                      "bands": sorted({r["band"] for r in rows}),
                      "codes": sorted({r["code"] for r in rows}),
                      "preset_tau_ns": corner.tau_preset * 1e9,
                      "band_residual_steps": max((r["band_residual_steps"] for r in rows), key=abs),
                      "kvco_count_err_pct": max((r["kvco_count_err_pct"] for r in rows), key=abs)}
    worst = max(d["worst_us"] for d in details.values())
    return worst, details


def r8_sequence(blocks, ring_phase=0.25, div_phase=0.5):
    """The design review's R8 sequence: cold start at 22 + 16/64, then a write of 22 + 17/64 (a
    closed-loop load), then 26 (a restart from the band search). Each write follows the lock
    detector's lock and the 100 ppm point of the step before. Returns {segment: (start, end)} in
    s and the total."""
    corner = blocks if isinstance(blocks, Corner) else corner_from_blocks(blocks)
    segments = {}
    first = cold_start(corner, 22, 16, ring_phase, div_phase)
    chip = first["chip"]
    t0 = max(first["t_lock"], first["out_en"])
    segments["22+16/64 from reset"] = (0.0, first["t_lock"])

    if calib.step_action((22, 16, "mash3"), (22, 17, "mash3")) != "load":
        raise ValueError("calib: a 1/64 step is not a closed-loop load")
    chip.load(22, 17)
    t_lock, events = chip.settle(22 + 17 / 64, t0, need_lock=False)
    if any(kind != "lock" for _, kind in events):
        raise NotLocked(f"R8: the 1/64 step lost lock ({events})")
    segments["22+17/64 closed loop"] = (t0, t_lock)

    if calib.step_action((22, 17, "mash3"), (26, 0, "mash3")) != "restart":
        raise ValueError("calib: a step to 26 is not a restart")
    t1 = t_lock
    chip.hold()
    cal = chip.calibrate(26, 0)
    t_close = chip.close(26, 0, cal["band"], cal["code"])
    t_end, _ = chip.settle(26.0, t_close)
    segments["26 restart"] = (t1, t_end)
    return {"segments": segments, "total": t_end, "band_26": cal["band"], "code_26": cal["code"]}


def r8_longest(r8):
    """The longest of the R8 sequence's segments, s: each write's time to 100 ppm."""
    return max(b - a for a, b in r8["segments"].values())


def describe(worst, details, r8=None):
    """Info lines for a bench: one a ratio, and the R8 sequence when given."""
    lines = []
    for n, d in details.items():
        lines.append(f"lock time N {n}: worst {d['worst_us']:.3f} us, mean {d['mean_us']:.3f} us "
                     f"over {d['phases']} counter phases; CLOSE by {d['close_us']:.3f} us, lock "
                     f"detector by {d['out_en_us']:.3f} us; bands {d['bands']}, codes "
                     f"{d['codes']}; band residual {d['band_residual_steps']:+.2f} steps, Kvco "
                     f"count {d['kvco_count_err_pct']:+.2f} % (preset tau "
                     f"{d['preset_tau_ns']:.1f} ns)")
    lines.append(f"lock time worst {worst:.3f} us (event model, 100 ppm over {WINDOW}-cycle "
                 f"windows held {HOLD} cycles)")
    if r8:
        lines.append("R8 sequence: " + ", ".join(
            f"{name} {a * 1e6:.3f} to {b * 1e6:.3f} us ({(b - a) * 1e6:.3f} us)"
            for name, (a, b) in r8["segments"].items())
            + f"; the longest {r8_longest(r8) * 1e6:.3f} us, all "
            f"{r8['total'] * 1e6:.3f} us from reset")
    return lines


def with_table(corner, table):
    """The corner with its ring replaced by a full band table (calib.RingTable, from
    tests/cases/ring_*.csv): every band's tuning curve through the table's points."""
    curves = {b: tuple(zip(*pts)) for b, pts in table.freqs.items()}
    vmid = corner.presets["vmid"]
    fmid = {b: S.CurveRing(*curves[b]).freq(vmid) for b in curves}
    return Corner(curves=curves, fmid=fmid, presets=corner.presets, pump=corner.pump, r1=corner.r1,
                  c1=corner.c1, c2=corner.c2, t_pfd=corner.t_pfd, tau_preset=corner.tau_preset,
                  name=corner.name, vdd=corner.vdd)


def main(argv):
    """python3 model/acquire.py BLOCKS.json [RING_TABLE.csv] [N ...]: the lock time and the R8
    sequence from blocklib's dictionary saved as JSON, the ring from a band table if given. A
    ratio without its own lock entry takes the pump currents of the nearest one."""
    import json
    if len(argv) < 2:
        raise SystemExit(main.__doc__)
    with open(argv[1]) as f:
        blocks = json.load(f)
    blocks["lock"] = {float(k): v for k, v in blocks["lock"].items()}
    corner = corner_from_blocks(blocks)
    rest = argv[2:]
    if rest and rest[0].endswith(".csv"):
        corner = with_table(corner, calib.RingTable.read(rest[0]))
        rest = rest[1:]
    ns = [float(x) for x in rest] or list(range(20, 27))
    worst, details = lock_time_us(corner, ns)
    r8 = r8_sequence(corner)
    for line in describe(worst, details, r8):
        print(line)


if __name__ == "__main__":
    main(sys.argv)
