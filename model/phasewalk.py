"""Phase growth of a free-running oscillator from its edge times, and the walk its ISF predicts.

White current noise makes an oscillator's phase a random walk. With x[k] the edge times less
their least-squares line, the variance of x[k+m] - x[k] grows as c + b m: b is the walk's
variance per cycle (s^2), and the offset c holds what does not accumulate (noise on the clock's
restoring stage moves an edge but not the ring, the simulator's own floor, and the settling of
the first cycles after a kick). b is read as the slope over LAGS.

An ISF h (rad/C) and a white current of one-sided density S (A^2/Hz) into its node give dphi/dt
the one-sided density W = mean(h^2) S (noise.ring_terms sums it over sources, cyclostationary
ones included). Then var(phi) grows by W T / 2 a cycle, and b = W T^3 / (8 pi^2).
"""
import math

import numpy as np

LAGS = tuple(range(2, 9))         # past the first cycle, where a supply kick still settles
BLOCKS = 8                        # independent parts of the record for the standard error
MIN_CYCLES = 4 * max(LAGS) * BLOCKS
TOLERANCE = 0.2                   # measured against predicted walk


def edge_deviations(edges, min_cycles=MIN_CYCLES):
    """(x, period): edge times less their least-squares line (s), and its slope (s).

    Refuses a record that is not finite or strictly rising, shorter than min_cycles, or with a
    period more than a quarter off the mean (an edge missed or doubled)."""
    try:
        e = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"edges: not numbers ({err})") from err
    if e.ndim != 1 or e.size < min_cycles + 1:
        raise ValueError(f"edges: {min_cycles + 1} or more needed, got shape {e.shape}")
    if not np.all(np.isfinite(e)):
        raise ValueError("edges: NaN or infinity")
    p = np.diff(e)
    if np.any(p <= 0):
        raise ValueError("edges: not strictly rising")
    mean = float(np.mean(p))
    if np.max(np.abs(p / mean - 1)) > 0.25:
        raise ValueError(f"edges: a period {np.max(np.abs(p / mean - 1)) * 100:.0f} % off the "
                         "mean, an edge missed or doubled")
    k = np.arange(e.size, dtype=float)
    slope, icpt = np.polyfit(k, e, 1)
    return e - (icpt + slope * k), float(slope)


def growth(x, lags=LAGS):
    """Variance of x[k+m] - x[k] over every k, for each lag m (the increments' mean removed)."""
    x = np.asarray(x, float)
    if x.size < 4 * max(lags):
        raise ValueError(f"growth: {x.size} edges for lags up to {max(lags)}")
    return np.array([np.var(x[m:] - x[:-m]) for m in lags])


def _slope(x, lags):
    lag = np.asarray(lags, float)
    a = np.vstack([np.ones_like(lag), lag]).T
    (c, b), *_ = np.linalg.lstsq(a, growth(x, lags), rcond=None)
    return float(b), float(c)


def walk(edges, lags=LAGS, blocks=BLOCKS, min_cycles=MIN_CYCLES):
    """The walk of a record of edge times: {"per_cycle": b (s^2), "offset": c (s^2), "stderr":
    b's standard error from `blocks` parts of the record, "period": s, "cycles": count}."""
    x, period = edge_deviations(edges, min_cycles)
    b, c = _slope(x, lags)
    parts = [_slope(p, lags)[0] for p in np.array_split(x, blocks)]
    se = float(np.std(parts, ddof=1) / math.sqrt(blocks))
    return {"per_cycle": b, "offset": c, "stderr": se, "period": period, "cycles": x.size - 1}


def predicted_walk(w_tot, period):
    """Variance per cycle (s^2) of the walk from dphi/dt's white one-sided density w_tot
    (rad^2/s^2/Hz)."""
    if not (math.isfinite(w_tot) and w_tot > 0 and period > 0):
        raise ValueError(f"predicted_walk: density {w_tot}, period {period}")
    return w_tot * period ** 3 / (8 * math.pi ** 2)


def compare(measured, predicted, tolerance=TOLERANCE):
    """(measured / predicted, whether it lies within tolerance of 1)."""
    if not (math.isfinite(measured) and math.isfinite(predicted) and measured > 0
            and predicted > 0):
        raise ValueError(f"compare: measured {measured}, predicted {predicted}")
    ratio = measured / predicted
    return ratio, abs(ratio - 1) <= tolerance


def white_records(channels, count, step, density, seed):
    """Independent white records (channels x count) sampled every `step`, for a PWL or file
    source that joins the samples by straight lines: each sample's sigma is
    sqrt(density / (2 step)), so the one-sided density at low frequency is `density`."""
    if not (density > 0 and step > 0 and channels >= 1 and count >= 2):
        raise ValueError(f"white_records: density {density}, step {step}, {channels} x {count}")
    rng = np.random.default_rng(seed)
    return rng.standard_normal((channels, count)) * math.sqrt(density / (2 * step))
