"""Start-up in time: the calibration's windows on the corner's band table, then acquisition.

From reset the ring runs under hold at the presets while the sequencer counts ring cycles over
reference windows (band search, then Kvco at vlo and vhi), picks the band and the pump code, and
closes the loop at a divider edge with the modulator started. We replay those windows on the
measured ring, f(band, vctrl), with the counter's phase drawn at random: a window counts the
ring's rising edges between its two reference edges, floor(phi(t_end)) - floor(phi(t_start)).
The decisions themselves (search, nearer band, trim, failures) are the logic's own, from
model/calib.py when it is present.

Acquisition is the event loop of model/stepresp.py on the chosen band's tuning curve, with the
pump's measured currents at the trimmed code, the measured filter and the PFD's overlap, and the
divider running the MASH3 sequence of model/mash111.py. The output frequency is the ring's cycle
count over a window of WINDOW reference cycles. The lock time is the end of the first window
from which every later window stays within 100 ppm of N x 250 MHz for HOLD more reference cycles,
counted from the release of reset, so it holds the calibration too.
"""
import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import loopmodel as L  # noqa: E402
import mash111  # noqa: E402
import stepresp as S  # noqa: E402

T_REF = L.T_REF
PPM = 100.0
WINDOW = 32                # reference cycles a frequency window (128 ns)
HOLD = 128                 # reference cycles the error must stay within PPM after the lock point
ACQ_MAX = 1000             # reference cycles after CLOSE before an attempt counts as not locked
PHASES = 64                # counter phases a ratio
SEED = 20261220
SEEDS = (1, 0, 0)          # register defaults SEED1..3

# sequencer windows, reference cycles
BIAS_WAIT = 50
BAND_WAIT, BAND_COUNT = 4, 16
KVCO_WAIT, KVCO_COUNT = 25, 75
TRIM_CYCLES = 1
CLOSE_WAIT = 25
LOCK_WINDOW, LOCK_GOOD = 32, 4

VSEL = {"lo": "vlo", "mid": "vmid", "hi": "vhi"}


class CalibrationFailed(RuntimeError):
    """The sequencer's calibration gives up: no band reaches the target, or Kvco is not positive."""


class NotLocked(RuntimeError):
    """The loop did not settle within ACQ_MAX reference cycles of closing."""


# ---------------------------------------------------------------- the corner's blocks
@dataclass
class Corner:
    """What acquisition needs of one corner, in SI units.

    curves: {band: (vctrl points, f points)}, measured tuning curves (at least vlo, vmid, vhi for
    the bands a search can pick). fmid: {band: f at vmid} for every measured band. presets: vlo,
    vmid, vhi. pump: {code: (i_up, i_dn)} at the lock point. r1, c1, c2: the filter. t_pfd: the
    time UP and DN are on together. tau_preset: the preset's settling time constant (0: at once).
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
    notes: list = field(default_factory=list)

    def band_fmid(self, b):
        if b in self.fmid:
            return self.fmid[b]
        known = sorted(self.fmid)
        if len(known) < 2:
            raise ValueError("band table: fewer than two bands measured at vmid")
        return float(np.interp(b, known, [self.fmid[k] for k in known],
                               left=self._extra(known[0], known[1], b),
                               right=self._extra(known[-2], known[-1], b)))

    def _extra(self, b0, b1, b):
        f0, f1 = self.fmid[b0], self.fmid[b1]
        return f0 + (f1 - f0) * (b - b0) / (b1 - b0)

    def curve(self, b):
        """The band's tuning curve. A band without its own is the nearest measured band's curve
        scaled by the ratio of their frequencies at vmid: the fine range is a fixed share of f."""
        if b in self.curves:
            v, f = self.curves[b]
            return S.CurveRing(v, f)
        near = min(self.curves, key=lambda k: (abs(k - b), k))
        v, f = self.curves[near]
        scale = self.band_fmid(b) / self.curves_fmid(near)
        return S.CurveRing(v, [x * scale for x in f])

    def curves_fmid(self, b):
        return S.CurveRing(*self.curves[b]).freq(self.presets["vmid"])

    def currents(self, code):
        if code not in self.pump:
            raise ValueError(f"pump: no currents for code {code}")
        return self.pump[code]


def _positive(x, what):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ValueError(f"blocks: {what} must be a positive number, got {x!r}")
    return float(x)


def corner_from_blocks(blocks, n):
    """Corner from benches/blocklib.py's dictionary (parts presets, filter, pfd, lock with
    pump_codes) for ratio n, taking every lock entry's band curve and the optional 'bands' part
    ({band: f at vmid}) when present."""
    if not isinstance(blocks, dict):
        raise ValueError("blocks: not a dictionary")
    for key in ("presets", "filter", "pfd", "lock"):
        if key not in blocks:
            raise ValueError(f"blocks: no '{key}' part")
    pre = {k: _positive(blocks["presets"].get(k), f"presets {k}") for k in ("vlo", "vmid", "vhi")}
    if not pre["vlo"] < pre["vmid"] < pre["vhi"]:
        raise ValueError(f"blocks: presets out of order {pre}")
    flt = blocks["filter"]
    r1, c1 = _positive(flt.get("r1"), "filter r1"), _positive(flt.get("c1"), "filter c1")
    c2 = flt.get("c2")
    if not isinstance(c2, (int, float)) or not math.isfinite(c2) or c2 < 0:
        raise ValueError(f"blocks: filter c2 must be a number >= 0, got {c2!r}")
    t_pfd = _positive(blocks["pfd"].get("overlap"), "pfd overlap")
    lock = blocks["lock"]
    if not lock:
        raise ValueError("blocks: no lock entries")

    curves, fmid = {}, {}
    for entry in lock.values():
        b = int(entry["band"])
        f = [_positive(entry[k], f"lock {k}") for k in ("f_lo", "f_mid", "f_hi")]
        curves[b] = ((pre["vlo"], pre["vmid"], pre["vhi"]), tuple(f))
        fmid[b] = f[1]
    for b, f in (blocks.get("bands") or {}).items():
        fmid[int(b)] = _positive(f, f"band {b} at vmid")

    entry = _nearest_entry(lock, n)
    pump = {}
    if "i_up_codes" in entry and "i_dn_codes" in entry:
        for k, (u, d) in enumerate(zip(entry["i_up_codes"], entry["i_dn_codes"])):
            pump[k] = (_positive(abs(u), f"pump up {k}"), _positive(abs(d), f"pump dn {k}"))
    else:
        # one code measured: the others scaled by the trim's nominal ratios
        k0 = int(entry["code"])
        u0, d0 = _positive(abs(entry["i_up"]), "pump up"), _positive(abs(entry["i_dn"]), "pump dn")
        for k in range(len(L.ICP_NOM)):
            r = L.ICP_NOM[k] / L.ICP_NOM[k0]
            pump[k] = (u0 * r, d0 * r)
    return Corner(curves=curves, fmid=fmid, presets=pre, pump=pump, r1=r1, c1=c1, c2=c2,
                  t_pfd=t_pfd, tau_preset=float(blocks.get("preset_tau", 0.0) or 0.0),
                  name=str(blocks.get("corner", "")))


def _nearest_entry(lock, n):
    key = min(lock, key=lambda k: abs(float(k) - n))
    return lock[key]


# ---------------------------------------------------------------- the ring under hold
class HeldRing:
    """The ring's phase while hold is set: vctrl follows the selected preset (first order, time
    constant tau_preset), the band changes at once, and the phase is integrated across."""

    def __init__(self, corner, phase, band=0, vctrl=None):
        self.corner = corner
        self.t = 0.0
        self.phase = float(phase)
        self.band = band
        self.ring = corner.curve(band)
        self.v_from = corner.presets["vmid"] if vctrl is None else float(vctrl)
        self.v_to = corner.presets["vmid"]
        self.t_sel = 0.0

    def vctrl(self, t=None):
        t = self.t if t is None else t
        tau = self.corner.tau_preset
        if tau <= 0:
            return self.v_to
        return self.v_to + (self.v_from - self.v_to) * math.exp(-(t - self.t_sel) / tau)

    def select(self, preset):
        self.v_from = self.vctrl()
        self.v_to = self.corner.presets[VSEL[preset]]
        self.t_sel = self.t

    def set_band(self, band):
        self.band = band
        self.ring = self.corner.curve(band)

    def run_to(self, t_end):
        """Advance to t_end in steps of at most a reference period (three-point Gauss each)."""
        while self.t < t_end:
            h = min(T_REF, t_end - self.t)
            total = 0.0
            for x, w in S.CurveRing.GAUSS:
                total += w * self.ring.freq(self.vctrl(self.t + x * h))
            self.phase += total * h
            self.t += h

    def count(self, cycles):
        """Ring cycles counted over the next `cycles` reference cycles."""
        start = math.floor(self.phase)
        self.run_to(self.t + cycles * T_REF)
        return math.floor(self.phase) - start

    def wait(self, cycles):
        self.run_to(self.t + cycles * T_REF)


# ---------------------------------------------------------------- calibration
def calibrate(ring, nint, nfrac):
    """The sequencer from BAND to the end of TRIM on a HeldRing (vsel at vmid, bias settled).
    Returns {band, code, counts, n_lo, n_hi}; raises CalibrationFailed."""
    target64 = 64 * nint + nfrac
    counts = {}

    def window(band):
        ring.set_band(band)
        ring.wait(BAND_WAIT)
        counts[band] = ring.count(BAND_COUNT)
        return 64 * counts[band]

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if window(band | bit) <= BAND_COUNT * target64:
            band |= bit
    pick = band
    if band < 31:
        below = abs(64 * counts[band] - BAND_COUNT * target64)
        above = abs(window(band + 1) - BAND_COUNT * target64)
        pick = band + 1 if above < below else band
    if band not in counts:
        window(band)
    if pick == 31 and 64 * counts[31] < BAND_COUNT * target64:
        raise CalibrationFailed(f"band 31 counts {counts[31]} in {BAND_COUNT} cycles, below the "
                                f"target {BAND_COUNT * target64 / 64:.2f}")
    if pick == 0 and 64 * counts[0] > BAND_COUNT * target64:
        raise CalibrationFailed(f"band 0 counts {counts[0]} in {BAND_COUNT} cycles, above the "
                                f"target {BAND_COUNT * target64 / 64:.2f}")
    ring.set_band(pick)

    ring.select("lo")
    ring.wait(KVCO_WAIT)
    n_lo = ring.count(KVCO_COUNT)
    ring.select("hi")
    ring.wait(KVCO_WAIT)
    n_hi = ring.count(KVCO_COUNT)
    if n_hi <= n_lo:
        raise CalibrationFailed(f"Kvco count not positive: {n_lo} at vlo, {n_hi} at vhi")
    code = L.trim_code(n_lo, n_hi, nint + nfrac / 64)
    ring.wait(TRIM_CYCLES)
    return {"band": pick, "code": code, "counts": counts, "n_lo": n_lo, "n_hi": n_hi}


# ---------------------------------------------------------------- acquisition
def close_loop(corner, ring, band, code, nint, nfrac, div_offset, record=ACQ_MAX):
    """CLOSE and acquisition from a HeldRing at the end of TRIM. div_offset: the ring cycles at
    which the divider's edges fall, modulo NINT (the divider runs at NINT under hold).

    Returns {t_close, lock (s, or None), out_en (s, or None), error_ppm (array by window end),
    t_ref (array), vctrl (array)}."""
    ring.select("mid")
    ring.wait(CLOSE_WAIT)

    # the next divider edge, the ring still at vmid
    phase_edge = div_offset + math.ceil((ring.phase - div_offset) / nint) * nint
    t_close = ring.t + (phase_edge - ring.phase) / ring.ring.freq(ring.vctrl())
    v_close = ring.vctrl(t_close)

    n = nint + nfrac / 64
    p, _ = mash111.mash111(nint, nfrac, 2 * record + 8, "mash3", SEEDS)
    iup, idn = corner.currents(code)
    k0 = math.floor(t_close / T_REF) + 1
    run = S.EventLoop(corner.curve(band), iup, idn, corner.r1, corner.c1, corner.c2, corner.t_pfd,
                      v_close, S.interval_ratios(p, nint), 0.0, t_close, k0 * T_REF, L.F_REF)

    # The lock detector's windows start half a period after a reference edge: its enable crosses
    # into the fdiv domain there, away from the divider edges that sit near the reference edges.
    t_win0 = k0 * T_REF + 0.5 * T_REF
    span = LOCK_WINDOW * T_REF
    phase_ref, t_ref, vctrl = [], [], []
    div_count, window, windows = 0, 0, []
    good_run, lock_k, out_en = 0, None, None
    lock_good = 0
    for _ in range(8 * record + 64):
        kind, k, t = run.step()
        if kind == "div":
            w = math.floor((t - t_win0) / span)
            while w > window:
                windows.append(div_count)
                lock_good = lock_good + 1 if div_count == LOCK_WINDOW else 0
                if lock_good >= LOCK_GOOD and out_en is None:
                    out_en = t_win0 + (window + 1) * span
                div_count, window = 0, window + 1
            if w >= 0:
                div_count += 1
            continue
        if kind != "ref":
            continue
        phase_ref.append(run.cycles + run.phase)
        t_ref.append(t)
        vctrl.append(run.vctrl())
        j = len(t_ref) - 1

        # output frequency over the last WINDOW cycles
        if j >= WINDOW:
            f = (phase_ref[j] - phase_ref[j - WINDOW]) / (WINDOW * T_REF)
            ok = abs(f / (n * L.F_REF) - 1) * 1e6 <= PPM
            good_run = good_run + 1 if ok else 0
            if good_run == 1:
                lock_k = j
            if (good_run > HOLD and out_en is not None) or j + 1 >= record:
                break
    else:
        raise ArithmeticError("acquisition: event count beyond its bound")
    ph = np.array(phase_ref)
    tr = np.array(t_ref)
    err = np.full(len(ph), np.nan)
    err[WINDOW:] = ((ph[WINDOW:] - ph[:-WINDOW]) / (WINDOW * T_REF) / (n * L.F_REF) - 1) * 1e6
    locked = good_run > HOLD
    return {"t_close": t_close, "lock": tr[lock_k] if locked else None, "out_en": out_en,
            "error_ppm": err, "t_ref": tr, "vctrl": np.array(vctrl), "slips": run.slips,
            "lock_windows": windows}


def start_up(corner, nint, nfrac, ring_phase, div_offset, record=ACQ_MAX):
    """One cold start: bias wait, calibration, CLOSE and acquisition. Times from reset, s."""
    ring = HeldRing(corner, ring_phase, band=0, vctrl=0.0 if corner.tau_preset > 0 else None)
    ring.wait(BIAS_WAIT)
    cal = calibrate(ring, nint, nfrac)
    t_cal = ring.t
    acq = close_loop(corner, ring, cal["band"], cal["code"], nint, nfrac, div_offset, record)
    acq.update(cal)
    acq["t_calibrated"] = t_cal
    return acq


def draws(count=PHASES, seed=SEED):
    """The counter phases: (ring phase in cycles at reset, divider offset in [0, 1)) pairs."""
    rng = np.random.default_rng(seed)
    return [(float(a), float(b)) for a, b in rng.random((count, 2))]


def lock_time_us(blocks, ns=range(20, 27), phases=PHASES, seed=SEED):
    """Worst lock time over the ratios ns and `phases` counter phases, us, and the details:
    {ratio: {"worst_us", "mean_us", "bands", "codes", "out_en_us", "cal_us"}}.
    A ratio is NINT + NFRAC/64. Raises CalibrationFailed or NotLocked when a start fails."""
    details = {}
    worst = 0.0
    for n in ns:
        nint = int(math.floor(n))
        nfrac = round((n - nint) * 64)
        if abs(nint + nfrac / 64 - n) > 1e-12:
            raise ValueError(f"ratio {n} is not a multiple of 1/64")
        corner = corner_from_blocks(blocks, n) if not isinstance(blocks, Corner) else blocks
        times, bands, codes, outs, cals = [], set(), set(), [], []
        for ring_phase, div in draws(phases, seed):
            r = start_up(corner, nint, nfrac, ring_phase, int(div * nint))
            if r["lock"] is None:
                raise NotLocked(f"N {n}: not within {PPM:.0f} ppm for {HOLD} cycles within "
                                f"{ACQ_MAX} cycles of CLOSE (band {r['band']}, code {r['code']})")
            times.append(r["lock"])
            bands.add(r["band"])
            codes.add(r["code"])
            outs.append(r["out_en"] if r["out_en"] is not None else math.nan)
            cals.append(r["t_close"])
        details[n] = {"worst_us": max(times) * 1e6, "mean_us": float(np.mean(times)) * 1e6,
                      "bands": sorted(bands), "codes": sorted(codes),
                      "out_en_us": float(np.nanmax(outs)) * 1e6, "close_us": max(cals) * 1e6}
        worst = max(worst, max(times) * 1e6)
    return worst, details
