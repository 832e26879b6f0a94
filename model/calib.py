"""Calibration and control of the synthesizer as the logic makes them (logic/rtl), replayed in Python.

Times are in reference cycles (250 MHz). The ratio is carried in 1/64 units, R = 64 NINT + NFRAC
(NFRAC counts in every fractional mode). A window of W reference cycles should hold W R / 64 ring cycles,
so a ring count n is compared as 64 n against W R, in integers as the RTL does.

A ring count over a window is 16 (c16 rising edges) + q_end - q_start, taken from the prescaler
while counting is stopped. Given a ring frequency f, it is floor(f W T_ref + phase) for a counter
phase in [0, 1) that depends on where the window falls on the ring's cycle.

The sequence after reset is BIAS, BAND, KVCO, TRIM, CLOSE, LOCK, LOCKED. The band search keeps a
bit when its count is at most the target, then compares the pick with its upper neighbour. The
Kvco count takes the ring at the presets vlo and vhi, and the trim picks the pump code from the
count difference divided by N once. The lock detector counts fdiv edges over 32-cycle windows and,
once locked, watches vctrl's window through the comparators vhi and vlo.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmodel as lm  # noqa: E402

T_REF = lm.T_REF

# ---------------------------------------------------------------- timing of the sequence, ref cycles
BIAS_WAIT = 50             # ring and bias on, before the first band window
BAND_SETTLE = 4            # after each band change
BAND_WINDOW = 16           # 64 ns, one count = 0.3 % at 5.5 GHz
STOP_WAIT = 3              # counting stopped, q and the c16 count cross into ref before the read
KVCO_SETTLE = 100          # after a preset change: five time constants at ss_cold are 361 ns
KVCO_WINDOW = 75           # 0.3 us
CLOSE_WAIT = 100           # vmid restored before the loop closes
LOCK_WINDOW = 32           # fdiv edges counted per window
LOCK_WINDOWS = 4           # consecutive exact windows to declare lock
LOCK_TIMEOUT = 64          # windows after CLOSE before the attempt fails
OUTSIDE_LOSS = 64          # reference cycles in a row with vctrl out of its window: a loss
ATTEMPTS = 3               # failed attempts in a row before the error stop
STEP_MAX = 4               # largest closed-loop ratio step, 1/64 units
REACH = 32                 # an end band misses the target by more than 1/REACH of it: out of reach

# ---------------------------------------------------------------- registers
NINT_MIN, NINT_MAX = 20, 26
DEFAULTS = {"nint": 22, "nfrac": 16, "mode": "mash3", "seeds": (1, 0, 0)}

# Preset ratios of vdd (spice/lf.sp): vsel 00 vlo, 01 vmid, 10 vhi.
PRESET_RATIO = {"vlo": lm.V_LO / 0.7, "vmid": 0.464, "vhi": lm.V_HI / 0.7}

# vctrl's window as the comparators vhi and vlo set it, ratios of vdd (0.45 and 0.20 V at 0.7 V)
WINDOW_RATIO = (0.2857, 0.6429)

# ---------------------------------------------------------------- pump trim thresholds
TRIM_D_MAX = 4095          # largest count difference the RTL carries (12 bits)


def refused(nint, nfrac):
    """True when the register block refuses a ratio write (old value kept, error flag set)."""
    return not (NINT_MIN <= nint <= NINT_MAX) or (nint == NINT_MAX and nfrac > 0)


def ratio64(nint, nfrac, mode):
    """The ratio in 1/64 units; integer mode ignores NFRAC."""
    return 64 * nint + (0 if mode == "int" else nfrac)


def window_count(f, window, phase=0.5):
    """Ring cycles counted in a window of `window` reference cycles at frequency f."""
    return math.floor(f * window * T_REF + phase)


def trim_thresholds():
    """(Q, XQ): the thresholds X_TRIM as integers XQ[k] = round(X_TRIM[k] 2^Q), with the
    smallest Q at which every count difference up to TRIM_D_MAX at every ratio picks the same code
    as the real thresholds. Only the two differences either side of each threshold can differ."""
    ratios = [64 * n + f for n in range(NINT_MIN, NINT_MAX + 1) for f in range(64)
              if not refused(n, f)]
    near = [(r, d) for r in ratios for x in lm.X_TRIM
            for d in (math.floor(x * r / 64), math.floor(x * r / 64) + 1) if 1 <= d <= TRIM_D_MAX]
    for q in range(8, 31):
        xq = [round(x * 2 ** q) for x in lm.X_TRIM]
        if all(_code_int(d, r, q, xq) == lm.trim_code(0, d, r / 64) for r, d in near):
            return q, xq
    raise ValueError("trim: no Q up to 30 keeps every code")


def _code_int(d, r64, q, xq):
    return sum(1 for x in xq if 64 * d * 2 ** q <= x * r64)


_TRIM = None


def trim_code(n_lo, n_hi, r64):
    """Pump code from the two Kvco counts, as the RTL compares them: 64 (n_hi - n_lo) 2^Q against
    XQ[k] R. Returns None when n_hi <= n_lo (a calibration failure)."""
    global _TRIM
    if n_hi <= n_lo:
        return None
    if _TRIM is None:
        _TRIM = trim_thresholds()
    q, xq = _TRIM
    return _code_int(min(n_hi - n_lo, TRIM_D_MAX), r64, q, xq)


# ---------------------------------------------------------------- band search
def band_search(count, r64):
    """The band search over count(band), the ring count of a BAND_WINDOW window at vmid.

    Returns (band, ok, windows): windows lists (band, count) in the order measured. Five binary
    steps keep a bit when 64 count <= W R. The last step tries pick | 1. If it kept its bit, a
    sixth window counts the upper neighbour (below band 31). If it refused it, that trial was the
    upper neighbour, and a sixth window is needed only for band 0 when no bit was ever kept. The
    nearer of the pick and its neighbour in count wins (a tie keeps the lower). The pick fails
    when it is band 31 short of the target by more than 1/REACH, or band 0 over it by more."""
    target = BAND_WINDOW * r64
    windows = []

    def measure(b):
        n = count(b)
        windows.append((b, n))
        return n

    band = 0
    band_count = upper_count = None
    for bit in (16, 8, 4, 2, 1):
        trial = band | bit
        n = measure(trial)
        if 64 * n <= target:
            band, band_count = trial, n
        elif bit == 1:
            upper_count = n
    if band < 31:
        if upper_count is None:
            upper_count = measure(band + 1)
        elif band_count is None:
            band_count = measure(band)
        if abs(64 * upper_count - target) < abs(target - 64 * band_count):
            return band + 1, True, windows
    ok = not ((band == 31 and 64 * band_count * REACH < target * (REACH - 1))
              or (band == 0 and 64 * band_count * REACH > target * (REACH + 1)))
    return band, ok, windows


# ---------------------------------------------------------------- ring tables
class RingTable:
    """f(band, vctrl) from a tests/cases/ring_*.csv table, linear in vctrl between its points and
    extended linearly past the end points."""

    def __init__(self, vdd, freqs):
        self.vdd = vdd
        self.freqs = freqs                     # {band: [(vctrl, f), ...] sorted by vctrl}

    @classmethod
    def read(cls, path):
        with open(path) as f:
            head = f.readline()
            if not head.startswith("# generated"):
                raise ValueError(f"{path}: first line does not say the table is generated")
            vdd = float(head.split(" vdd ")[1].split()[0])
            if f.readline().strip() != "band,vctrl_v,f_hz":
                raise ValueError(f"{path}: column line missing")
            freqs = {}
            for line in f:
                b, v, fr = line.strip().split(",")
                freqs.setdefault(int(b), []).append((float(v), float(fr)))
        if sorted(freqs) != list(range(32)) or any(len(p) < 2 for p in freqs.values()):
            raise ValueError(f"{path}: needs 32 bands of at least two points")
        return cls(vdd, {b: sorted(p) for b, p in freqs.items()})

    def f(self, band, vctrl):
        pts = self.freqs[band]
        i = 1
        while i < len(pts) - 1 and vctrl > pts[i][0]:
            i += 1
        (v0, f0), (v1, f1) = pts[i - 1], pts[i]
        return f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0)

    def preset(self, name):
        return PRESET_RATIO[name] * self.vdd


def calibrate(table, nint, nfrac, mode="mash3", phase=0.5, scale=1.0, band=None, code=None):
    """The calibration the logic runs on a ring table. scale multiplies every frequency (a ring
    that no band can bring to the target); band and code are the override registers.

    Returns a dict: band, code, ok, reason, windows (band search), n_lo, n_hi, r64."""
    r64 = ratio64(nint, nfrac, mode)
    out = {"r64": r64, "windows": [], "n_lo": None, "n_hi": None, "code": code, "ok": True,
           "reason": ""}
    if band is None:
        vmid = table.preset("vmid")
        band, ok, out["windows"] = band_search(
            lambda b: window_count(scale * table.f(b, vmid), BAND_WINDOW, phase), r64)
        if not ok:
            out.update(band=band, ok=False, reason="target out of the bands' reach")
            return out
    out["band"] = band
    if code is None:
        n_lo = window_count(scale * table.f(band, table.preset("vlo")), KVCO_WINDOW, phase)
        n_hi = window_count(scale * table.f(band, table.preset("vhi")), KVCO_WINDOW, phase)
        out.update(n_lo=n_lo, n_hi=n_hi, code=trim_code(n_lo, n_hi, r64))
        if out["code"] is None:
            out.update(ok=False, reason="count at vhi not above count at vlo")
    return out


def outcomes(table, nint, nfrac, mode="mash3", scale=1.0):
    """Every (band, code, ok) the logic can reach on a ring table over all counter phases.

    A window at frequency f counts floor(f W T_ref) or one more, depending on where it falls on
    the ring's cycle, and each window falls independently. The search and the trim are run for
    every choice of the two in every window (at most 2^6 searches and 2^2 trims each)."""
    r64 = ratio64(nint, nfrac, mode)
    vmid, vlo, vhi = (table.preset(n) for n in ("vmid", "vlo", "vhi"))
    found = set()
    for choice in range(64):
        calls = iter(range(6))

        def count(b):
            up = (choice >> next(calls)) & 1
            return math.floor(scale * table.f(b, vmid) * BAND_WINDOW * T_REF) + up
        band, ok, _ = band_search(count, r64)
        if not ok:
            found.add((band, None, False))
            continue
        x_lo = math.floor(scale * table.f(band, vlo) * KVCO_WINDOW * T_REF)
        x_hi = math.floor(scale * table.f(band, vhi) * KVCO_WINDOW * T_REF)
        for a in (0, 1):
            for b in (0, 1):
                code = trim_code(x_lo + a, x_hi + b, r64)
                found.add((band, code, code is not None))
    return found


# ---------------------------------------------------------------- lock detector and ratio steps
def outside_window(vctrl, vdd):
    """True when a comparator reads vctrl out of its window."""
    return not WINDOW_RATIO[0] * vdd <= vctrl <= WINDOW_RATIO[1] * vdd


def lock_events(counts, outside=()):
    """Replays the lock detector over the fdiv counts of successive windows after CLOSE, and the
    window comparators' samples.

    outside holds one flag a reference cycle from the detector's enable, True when vctrl was out
    of its window, so that window i takes flags LOCK_WINDOW i to LOCK_WINDOW (i + 1) - 1.
    Returns a list of (window index, 'lock' | 'loss' | 'timeout'). Lock needs LOCK_WINDOWS
    consecutive counts of exactly LOCK_WINDOW. Once locked, a count off by 2 or more, two
    consecutive counts off by 1, or OUTSIDE_LOSS flags in a row from the window after the lock on,
    is a loss. LOCK_TIMEOUT windows without lock fail the attempt. The detector stops at the
    first loss or timeout, as the sequencer restarts there."""
    events = []
    locked = False
    run = 0
    off_by_one = False
    outside = list(outside)
    for i, n in enumerate(counts):
        err = abs(n - LOCK_WINDOW)
        if not locked:
            run = run + 1 if err == 0 else 0
            if run == LOCK_WINDOWS:
                locked = True
                off_by_one = False
                events.append((i, "lock"))
                row = 0
                for k, out in enumerate(outside[LOCK_WINDOW * (i + 1):]):
                    row = row + 1 if out else 0
                    if row == OUTSIDE_LOSS:
                        window_loss = (LOCK_WINDOW * (i + 1) + k) // LOCK_WINDOW
                        break
                else:
                    window_loss = None
            elif i + 1 == LOCK_TIMEOUT:
                events.append((i, "timeout"))
                break
        else:
            if window_loss is not None and window_loss <= i:
                break
            if err >= 2 or (err == 1 and off_by_one):
                events.append((i, "loss"))
                return events
            off_by_one = err == 1
    if locked and window_loss is not None:
        events.append((window_loss, "loss"))
    return events


def step_action(old, new):
    """What a register write does while locked: 'load' (closed loop, seeds reloaded, output kept)
    or 'restart' (band search again, output gated). old and new are (nint, nfrac, mode)."""
    if old[2] != new[2]:
        return "restart"
    if abs(ratio64(*new) - ratio64(*old)) <= STEP_MAX:
        return "load"
    return "restart"


def cycles_to_close(band_windows, code):
    """Reference cycles from a restart (the end of BIAS after reset) to the close request, as the
    RTL takes them with no override: each band window with its settling, read and the search's
    own decision cycles, both Kvco windows likewise, the trim's one threshold a cycle, the hand-offs
    between the blocks and the vmid wait. With both overrides set it is CLOSE_WAIT alone. The fdiv
    edge that closes the loop follows within a few fdiv periods."""
    band = band_windows * (BAND_SETTLE + BAND_WINDOW + STOP_WAIT + 3)
    kvco = 2 * (KVCO_SETTLE + KVCO_WINDOW + STOP_WAIT + 2)
    return band + kvco + (code + 1) + 4 + CLOSE_WAIT
