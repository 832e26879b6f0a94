"""Bit-exact port of logic/rtl/mash111.sv: the MASH modulator of order 1, 2 or 3 and the divider
word P.

Reads like the hardware, one fdiv cycle a step (Rogers et al., "A Multiband Fractional-N
Frequency Synthesizer for a MIMO WLAN Transceiver RFIC", Section IV: first-order accumulators in
cascade, the carries of the later ones differentiated and summed):

    s_k   = acc_k + in_k           in_1 = x (NFRAC in the top 6 bits), in_2 = acc_1, in_3 = acc_2
    c_k   = s_k >> W,  acc_k = s_k mod 2^W          (the new acc_1 feeds stage 2 in the same cycle)
    y     = c1                                                     mash1, y in 0..+1
          + (c2 - c2[-1])                                          mash2 (MASH 1-1), y in -1..+2
          + (c3 - 2 c3[-1] + c3[-2])                               mash3 (MASH 1-1-1), y in -3..+4
    P     = NINT + y - 16, saturated to 1..14 (flagged)             integer mode: y = 0

Stages above the order hold their accumulator and carry delays. Start (reset released):
acc_k = SEED_k, the carry delays 0, P = NINT - 16. Each rising fdiv edge then computes one step
and registers P; the list returned holds P after edge 1, 2, ...

The accumulators are 18 bits wide. In mash3 with an odd SEED1 the sequence repeats every 2^19
cycles at any NFRAC, and the mean over a period is exactly NINT + NFRAC/64. A first-order
sequence repeats every 64 / gcd(NFRAC, 64) cycles whatever the seed.
"""

W_DEFAULT = 18
ORDERS = {"int": 0, "mash1": 1, "mash2": 2, "mash3": 3}


def mash111(nint, nfrac, n, mode="mash3", seeds=(0, 0, 0), width=W_DEFAULT):
    """P after each of n fdiv edges, and the saturation flags, as two lists.

    mode: "int", "mash1", "mash2" or "mash3"."""
    if mode not in ORDERS:
        raise ValueError(f"mode {mode!r}: one of {', '.join(ORDERS)}")
    order = ORDERS[mode]
    m = (1 << width) - 1
    x = (nfrac & 63) << (width - 6)
    a1, a2, a3 = (s & m for s in seeds)
    c2d = c3d = c3dd = 0
    ps, sat = [], []
    for _ in range(n):
        y = 0
        if order >= 1:
            s1 = a1 + x
            c1, a1 = s1 >> width, s1 & m
            y = c1
        if order >= 2:
            s2 = a2 + a1
            c2, a2 = s2 >> width, s2 & m
            y += c2 - c2d
            c2d = c2
        if order >= 3:
            s3 = a3 + a2
            c3, a3 = s3 >> width, s3 & m
            y += c3 - 2 * c3d + c3dd
            c3dd, c3d = c3d, c3
        p = nint + y - 16
        sat.append(p < 1 or p > 14)
        ps.append(min(14, max(1, p)))
    return ps, sat


if __name__ == "__main__":
    import sys
    a = sys.argv[1:]
    nint, nfrac, n = int(a[0]), int(a[1]), int(a[2])
    mode = a[3] if len(a) > 3 else "mash3"
    print(" ".join(str(p) for p in mash111(nint, nfrac, n, mode)[0]))
