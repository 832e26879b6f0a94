# Loop model and bench `loop`

The loop bench (`benches/loopbench.py`, run by signoff as `python3 benches/loop.py loop`) turns the
block measurements of one corner into the rows bw_low, bw_high, peaking, frac_spur and the
project row loop_gain_budget. Every parameter of the model comes from a simulation made in the same
call at that corner (`benches/blocklib.py`); the only constants left in `model/loopmodel.py` are the
pump trim's, which are what the logic is built with.

## Phase-domain loop

    G(s) = Icp Kvco Z(s) exp(-s (T/2 + t_pfd)) / (N s)      T = 4 ns
    Z(s) = 1 / (s C2 + s C1 / (1 + s R1 C1))
    H(s) = N G / (1 + G)

The PFD's sampling is the half-period delay of a zero-order hold (fc / f_ref is about 0.028, so the
continuous-time form holds), and t_pfd is the PFD's own delay from ref to up, about 20 ps. The
bandwidth is the lowest frequency where |H| falls to N / sqrt(2), and peaking is the maximum of
|H| / N in dB.

`measured_loop(m, n)` builds the loop at ratio n from blocklib's dictionary:

| Parameter | Taken from |
|---|---|
| Icp | mean of UP and DN at the trimmed code, output held at vlock |
| Kvco | slope at vlock of the parabola through the picked band at vlo, vmid, vhi |
| R1, C1, C2 | least-squares fit to Z(f) of an AC run of lf, 1 kHz to 20 GHz, hold = 0 |
| t_pfd | ref to up rising in the PFD's own run, fb 200 ps late |
| code | trim rule on the two ring-cycle counts in 0.3 us at vlo and vhi, and N |

Note that the rule Icp R Kvco = 2 pi N fc is the asymptote |Z| = R. With C2 and its pole,
|Z(j 2 pi 7 MHz)| is 0.95 R, so the unity gain lands at 6.67 MHz and the closed-loop bandwidth at
10.7 MHz when the trim is exact (tests/test_loop_model.py).

## Block measurements

`measure(c, ns, want, gain_n)` returns one dictionary; its docstring is the reference for keys
and units. Every run is short and one ngspice run goes at a time.

| Part | Deck |
|---|---|
| presets, filter | lf alone: operating points at the three presets, AC on vctrl at 0.464 vdd (1 kHz to 20 GHz, 20 points a decade) |
| pfd | bias and pfd loaded by the pump at a held vctrl, three reference cycles at 3 ps steps |
| lock | the ring core (bias, vtoi, ring, 4 fF on ck), every point of a round in one transient; one point with the ring's real loads and its twin on the core |
| pump | pumplib.pump_currents, one run pair for each trimmed code at the lock points that use it |
| gain curve | bias, pfd, cp and lf, nine offsets of one reference cycle each at 3 ps steps |

The band for a ratio is the one whose frequency at vmid is nearest N x 250 MHz, as the band search
picks it. Three bands (0, 16, 31) give a first table. A parabola through them (f is concave in
the band) gives the first guess, and each round then asks, for every ratio, the likeliest band at
vmid, vlo and vhi and its neighbour on the target's side, until the nearest measured band has
that neighbour measured. With a monotonic table this proves it nearest. At tt and ff_hot the
first round was enough for the seven integer ratios.

A round's points run in one transient, a vctrl level at a time with the bands in snake order, so
a deck has two vctrl steps and otherwise band steps. A band step only moves the DAC current and
settles in under a nanosecond, while a vctrl step moves the V-to-I's input and takes about 2 ns
(see failures-loop.md). We wait 2 ns after a vctrl step and at a deck's first point and 1.2 ns
after a band step, then count two whole cycles. The time step is a
fiftieth of a period at 1.15 x the highest target (2.7 ps).

The core leaves out obuf, precnt, the mmd and retime, which cost about 70 % of the oscillator
path's devices. The restoring stage isolates the ring from them, so the loaded ring runs within a
few tenths of a per mille of the core. To keep the loads in the figures, the middle ratio's band
at vmid is run once with the loads and once on the core, each as the only point of its own deck,
and the ratio of the two scales the whole table. The bench prints it (1.00007 at tt, 0.99997 at
ff_hot in the runs below) and fails if it is more than 1 % from one.

The fit of lf reproduces the netlist to 0.1 % of |Z| at tt, including the preset gates' and the
wire's capacitance, so a slip in lf.sp moves the loop rows directly.

Transient steps of 1 ps and 2 ps stopped the PFD deck at tt with a time step too small, where
0.8, 1.5 and 3 ps ran, and the gain-curve deck once stopped at its own end time. The decks
therefore try a list of grids in turn, and a retry's line names no simulator message.

## Pump gain curve

The charge the pump puts into the filter in one reference cycle, against the offset of fb from
ref, is measured on the real pfd, cp and lf at the lock point and trimmed code of N = 22.25. At tt
(code 9, vctrl 0.312 V, the tt run of the table below):

| Offset (ps) | -400 | -250 | -150 | -60 | 0 | +60 | +150 | +250 | +400 |
|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -35.02 | -20.52 | -11.14 | -3.96 | +0.04 | +3.85 | +10.09 | +16.66 | +26.17 |

The PFD sees -362 to +376 ps under MASH3 at the three stretch ratios, so the curve reaches
+-400 ps. The +-20 ps points of the earlier eleven-offset curve lay on the straight line between
0 and +-60 ps within 0.1 fC, and leaving them out moved the tt spur by at most 0.1 dB (the same
sequence and loop through both curves). Leaving out 0 or +-250 ps moved it by 0.8 and 0.4 dB, so
those stay.

Near zero both sides give about 62 uA. A long DN pulse delivers more: 35.1 fC in 400 ps is 88 uA.
While DN is steered to vctrl, UP's current runs into the dump alone, the dump rises and the
replica servo makes DN stronger, so DN grows through the pulse. UP pulses have no such path. The
curve is therefore bent at zero and steeper on the negative side, which folds the modulator's
shaped error down to low offsets.

## Fractional spurs

`model/spurs.py` takes one whole period (2^19 cycles) of the bit-exact MASH sequence with the
registers' reset seeds (1, 0, 0), so the DFT of the output phase has no leakage and each bin is
one line. The divider's timing error is passed through the error transfer 1 / (1 + G) to get what
the PFD sees, through the gain curve to get the charge, and the curve's bend (the charge less its
least-squares line) is added to the divider error as a timing error. The sum goes through H to the
output phase. The loop's integrator sets a static offset t0 at which the mean charge is zero.

The figure is the largest line between one line spacing and 125 MHz. It includes the divider's
quantisation and the pump and PFD's non-linearity over the measured offsets. It leaves out the
device noise, the reference spur, the divider's and retime flop's P-dependent delay and the
curvature of Kvco. Without the bend, the largest line is -62 to -63 dBc at all three ratios, as
the second design review found. With it, the line at 250 MHz / 64 = 3.906 MHz dominates.

## Measurements

`model/measure.py` holds the project's measurements, each tested in tests/test_measure.py with a
known answer, a factor of 2, a swapped edge or sign, both orders where a worst is picked, and
garbled input:

| Function | Result |
|---|---|
| crossings, periods, mean_period | edge times by linear interpolation, cycle periods, least-squares period |
| tone_amplitude | peak amplitude at any frequency (Blackman-Harris, exact frequency) |
| phase_spur_dbc, voltage_spur_dbc | a tone in a phase record (beta / 2) or against a carrier |
| phase_lines_dbc, largest_spur_dbc | the lines of one whole period of a phase record, and the largest |
| integrated_phase_rad, integrated_jitter_ps | sqrt(2 x integral of L(f)) over 10 kHz to 125 MHz, power law between points |

## Results

Runs of `signoff sim signoff/pll.toml loop --corner C` on 2026-12-21, one bench at a time on the
shared eight-core machine (load average 5 to 10). "Before" is commit ab10811 (a clean copy of
the tree), "after" is commit 2212d2c on track/loop. Bandwidths in MHz.

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| bw_min_mhz | 10.20 | 10.19 | 12.63 | 12.81 |
| bw_max_mhz | 11.49 | 11.54 | 13.31 | 13.30 |
| peaking_db | 0.948 | 0.949 | 0.868 | 0.862 |
| bw_min_g08_mhz / peaking_g08_db | 7.881 / 1.102 | 7.873 / 1.103 | 9.700 / 1.004 | 9.838 / 0.996 |
| bw_max_g12_mhz / peaking_g12_db | 14.24 / 0.843 | 14.30 / 0.844 | 16.44 / 0.782 | 16.42 / 0.777 |
| pm_min_deg | 64.06 | 64.02 | 62.87 | 62.88 |
| gain_err_max_pct | 5.95 | 6.32 | **20.2** | **20.08** |
| frac_spur_dbc | -35.26 | -35.05 | -33.80 | -34.20 |
| rj_int_ps | 7.043 | 7.130 | | |
| rj_frac_ps | 9.282 | 9.365 | | |
| lock_time_us | 3.724 | 3.720 | 3.652 | 3.656 |
| CPU time (s) | 1074 | 239 | 1291 | 185 |
| wall time (s) | 1096 | 240 | 1298 | 188 |

The bandwidth and peaking rows move by less than 0.2 MHz and 0.01 dB. The gain error moves by up
to 0.4 points, and the cause is the earlier search, not the new one. It read some points before
vctrl had settled (band 10 at vlo 0.30 % high at tt, band 11 at vlo 0.26 % high at ff_hot, see
failures-loop.md), which moved those bands' Kvco by 1 to 2 %. The new search waits until a point
is within about 100 ppm. At ff_hot the worst gain error is +20.1 % at N = 20 both before and
after, so loop_gain_budget (20 %) is missed by the same small margin, and the pump's corner error
(failures-loop.md) is still its cause. Repeated runs of the new bench put the figure at 19.96 to
20.08 %, which is its accuracy. The spur moves by 0.2 dB at tt and 0.4 dB at ff_hot, about the
spread we get between 1.5 ps and 3 ps steps of the same curve. The jitter moves by about 1 %, of
which the ring's share spreads by about 3 % between runs of the kicks.

## Cost

The bench's CPU time came down from 18 to 22 minutes a corner to 3 to 4 (the "CPU time" row above;
the same decks cost up to twice as much CPU when the machine is loaded, so the figures carry that
spread). At tt in the run above the parts took, in wall seconds: presets, filter and PFD 11,
oscillator 112, pump 4, gain curve 44, noise runs 55 and the model's own Python about 14. The
changes, each checked against the runs above:

| Change | Saving | How its accuracy was judged |
|---|---|---|
| band search on the ring core, scaled by one loaded point and its core twin | the core is about 2.5 x cheaper a step | the ratio is 1.0001 (tt) and 1.0000 (ff_hot); every f of the table against the loaded search before, within the earlier search's own settling error |
| a vctrl level at a time, 2 ns after a vctrl step, 1.2 ns after a band step, two cycles counted; no pilot run a round | about 2 ns a point against 3.5 ns | settling read on a core deck at tt at several delays (failures-loop.md) |
| first guess from a parabola through the coarse table | the first round was enough at tt (one point in a second round) and at ff_hot | the picked bands equal the earlier search's at both corners |
| time step a fiftieth of a period at 1.15 x the top target (2.7 ps) in place of 2 ps | 25 % | f within 125 ppm of 2 ps on the same deck, the shift alike at every point |
| pump currents only at each point's own code (one run pair a code) | 22 points to 11 | the same currents to 0.01 uA |
| nine gain-curve offsets at 3 ps (the end moved off the 0.5 ns grid so 3 ps runs to the end) | 168 s to 44 s at tt | spur within 0.4 dB, see the gain-curve section |
| PFD deck at 3 ps and 0.5 ns shorter | half | delay, overlap and reset within 0.5 ps of 1.5 ps |
| kicks: 20 on n1 five cycles apart, 8 on vring, 2 ps steps | noise runs 122 s to 55 s at tt | ring jitter within the 3 % spread of repeated runs |
| noise runs only where a row reads them (tt), with an info line elsewhere | all of it at four corners | the rows are stated at tt only |

The AC run of lf takes well under a second, so its 20 points a decade stay.

At ss_cold the new bench took 165 s of CPU against 984 s before (the same command and commits).
Its figures moved more than at the other corners because the earlier search read every band at
vlo before it had settled: band 14 at vlo was 5.0664 GHz before and 5.0187 GHz now, and Kvco at
N = 22 went from 3.83 to 4.03 GHz/V. bw_min_mhz went from 9.087 to 9.131, bw_max_mhz from 10.22
to 10.05, peaking_db from 0.788 to 0.786, bw_min_g08_mhz from 7.024 to 7.058, gain_err_max_pct
from 14.93 to 14.57, frac_spur_dbc from -37.44 to -37.41 and lock_time_us from 3.892 to 3.808.
A deck's first point at ss_cold still needs a longer wait (failures-loop.md).

## Planted fault

tests/faults/lf_c1_tenth.patch types C1 in spice/lf.sp at a tenth of its value. Because the
filter's R1, C1 and C2 come from lf's own AC run, the slip reaches the model: on a scratch copy
with the patch applied, `signoff sim signoff/pll.toml loop --corner ss_hot` (2026-12-20) gave a
fitted C1 of 1.20 pF, PM 18.0 degrees, peaking_db 10.41 and bw_max_mhz 16.63, so the rows peaking
and bw_high failed. signoff/pll.toml lists it with fails = "spec:peaking".

## What the model leaves out

Noise (the noise model computes rj_int_ps and rj_frac_ps from the same dictionary), start-up and
acquisition (the start-up model computes lock_time_us), the dead zone's effect on the linear loop,
Kvco curvature beyond the local slope, the exact sampled-data response near f_ref / 2, leakage and
the dump loop's own dynamics beyond what the gain curve records.
