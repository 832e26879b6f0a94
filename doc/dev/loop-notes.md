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
| pfd | bias and pfd loaded by the pump at a held vctrl, three reference edges 2 ns apart at 3 ps steps |
| lock | the ring core (bias, vtoi, ring, 4 fF on ck), every point of a round in one transient; one point with the ring's real loads and its twin on the core |
| pump | pumplib.pump_currents, one run pair for each trimmed code at the lock points that use it |
| gain curve | bias, pfd, cp and lf, nine offsets with edges 2 ns apart at 3 ps steps |

The band for a ratio is the one whose frequency at vmid is nearest N x 250 MHz, as the band search
picks it. Three bands (0, 16, 31) give a first table. A parabola through them (f is concave in
the band) gives the first guess, and each round then asks, for every ratio, the likeliest band at
vmid, vlo and vhi and its neighbour on the target's side, until the nearest measured band has
that neighbour measured. With a monotonic table this proves it nearest. At tt and ff_hot the
first round was enough for the seven integer ratios.

A round's points run in one transient, a vctrl level at a time with the bands in snake order, so
a deck has two vctrl steps and otherwise band steps. A band step only moves the DAC current and
settles in under a nanosecond, while a vctrl step moves the V-to-I's input and takes about 2 ns
(see failures-loop.md). We wait 2 ns after a vctrl step and at a deck's first point and 1 ns
after a band step, then count two whole cycles. The time step is a 33rd of a period at 1.15 x the
highest target (4.05 ps), and the ring decks run at reltol 3e-3 (see Cost below).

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

The charge the pump puts into the filter in one edge pair, against the offset of fb from ref, is
measured on the real pfd, cp and lf at the lock point and trimmed code of N = 22.25. The deck puts
its edges 2 ns apart, half the reference period, which halves its length. The pump has settled
long before the next edge, and the charge matched the 4 ns deck's within 0.07 fC at tt and ff_cold
(failures-loop.md). At tt (code 9, vctrl 0.3355 V, run v5 of the Cost section below):

| Offset (ps) | -400 | -250 | -150 | -60 | 0 | +60 | +150 | +250 | +400 |
|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -35.38 | -20.76 | -11.27 | -4.02 | +0.02 | +3.87 | +10.13 | +16.76 | +26.36 |

The PFD sees -362 to +376 ps under MASH3 at the three stretch ratios, so the curve reaches
+-400 ps. The +-20 ps points of the earlier eleven-offset curve lay on the straight line between
0 and +-60 ps within 0.1 fC, and leaving them out moved the tt spur by at most 0.1 dB (the same
sequence and loop through both curves). Leaving out 0 or +-250 ps moved it by 0.8 and 0.4 dB, and
leaving out +-60 ps by 1.3 dB (tt) to 2.3 dB (ff_cold), so those stay.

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
shared eight-core machine. "Before" is be334f1 (a clean copy of the tree), "after" is f2fe303 on
track/loop. The load average is given as `uptime` showed it at the start and end of each run.
Bandwidths in MHz.

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| bw_min_mhz | 10.7 | 10.74 | 10.68 | 10.65 |
| bw_max_mhz | 11.6 | 11.6 | 11.34 | 11.34 |
| peaking_db | 0.9233 | 0.921 | 0.9503 | 0.9519 |
| bw_min_g08_mhz / bw_max_g08_mhz | 8.248 / 8.924 | 8.282 / 8.92 | 8.24 / 8.728 | 8.218 / 8.731 |
| peaking_g08_db | 1.073 | 1.07 | 1.105 | 1.106 |
| bw_min_g12_mhz / bw_max_g12_mhz | 13.27 / 14.37 | 13.32 / 14.36 | 13.25 / 14.06 | 13.22 / 14.07 |
| peaking_g12_db | 0.8233 | 0.8215 | 0.8462 | 0.8475 |
| pm_min_deg | 63.97 | 63.98 | 64.37 | 64.36 |
| gain_err_max_pct | 6.781 | 6.744 | 4.973 | 5.006 |
| frac_spur_dbc | -34.86 | -34.87 | -35.26 | -35.01 |
| rj_int_ps | 3.629 | 3.657 | | |
| rj_frac_ps | 6.94 | 6.955 | | |
| lock_time_us | 3.704 | 3.708 | 3.676 | 3.676 |
| CPU time (s) | 297 | 113 | 218 | 85 |
| wall time (s) | 302 | 114 | 269 | 85 |
| load average (start, end) | 3.1, 2.6 | 9.9, 10.7 | 12.8, 11.4 | 10.8, 12.0 |

Every figure is judged against its limit with room to spare except the stretch spur, which
misses by 5 dB. The bandwidths move by at most 0.04 MHz, peaking by 0.002 dB and the phase margin
by 0.01 degrees. The gain error moves by up to 0.2 points over the runs at tt (6.574 to 6.744
against 6.781), which is the ring's frequencies on the coarser step (below) reaching the trim's
counts and Kvco. Its limit is 20 %. At tt N = 25 picked band 18 in place of 17: the two
sit 44 and 39 MHz from the target, and a few hundred ppm decide such a near tie. The spur moves by
0.01 dB at tt and 0.25 dB at ff_cold, within the 0.2 to 0.4 dB that the gain curve's grid has
always spread it by. rj_int_ps moves by +1 %. Over three runs of the present bench at tt it was
3.564 to 3.668 ps (the ring's share 1.73 to 1.93 ps), so its accuracy is about 1.5 % against a
margin of 9 %. The lock time moves by 0.004 us. The load ratio came out at 1.00063 (tt) and
1.00068 (ff_cold) against 1.00032 and 0.99961 before, within its accuracy of about 400 ppm
(failures-loop.md).

## Cost

At tt the parts took, in wall seconds, before and after: presets, filter and PFD 16 and 6,
oscillator 139 and 51, pump 8 and 4, gain curve 45 and 17, noise runs 77 and 29, and the model's
own Python about 17 and 7. At ff_cold the oscillator took 188 s and 50 s. On c3eb199 it took 69 s
there, 6 s of it a loaded deck that stopped at 4.05 ps and ran again at 3.7 ps, which the twins
now start at. The changes, each checked against the before runs:

| Change | Saving | How its accuracy was judged |
|---|---|---|
| ring decks at a 33rd of a period at 1.15 x the top target (4.05 ps) in place of a fiftieth (2.7 ps) | about a third of the oscillator | ten points on one deck at tt: f within 60 to 760 ppm of 2.7 ps, Kvco of a band within 0.4 %, the count difference within 0.4 % |
| reltol 3e-3 on the ring decks | a quarter of what is left | the same ten points at 4.05 ps and reltol 3e-3 within 300 ppm of 2.7 ps at the default |
| 1 ns after a band step in place of 1.2 ns | a tenth of a point | with the two rows above, Kvco of every band picked in both runs at tt within 0.3 % of the before run |
| PFD and gain-curve decks with edges 2 ns apart | half of each | every charge within 0.07 fC of the 4 ns deck (tt, ff_cold), the spur lines within 0.01 dB at tt; PFD delay and overlap within 0.4 ps |
| one kick run: the cycle before the first kick gives the bias points, the vring kicks follow the n1 kicks | the pilot run and one start | ring jitter within the spread of repeated runs |
| 14 kicks on n1 and 4 on vring in place of 20 and 8 | a third of the kick run | half of the kicks of one run gave the ring's white term within 3.5 %, and half of the vring kicks within 0.1 % |
| MASH3 sequence as running sums (spurs.mash3) and Brent's method for the static offset | 6 s to 2 s of Python a corner | the sequence equals the bit-exact port's, saturation included (tests/test_spurs.py); the spur lines are unchanged |

Tried and not kept (failures-loop.md): the gain curve at 5 ps (moved the spur by 0.9 dB), the
load ratio's twins 1 ns after their start (biased the ratio by -1000 ppm), the kicks at 3 ps (the
ring's jitter +8 %) and a band search that estimates the neighbour in place of running it (no
saving, since a close call costs another round).

The lock bench calls `measure(c, [22.25], {"lock", "filter", "pfd"})`. At tt that call took 34 s
of CPU on a7e4b95 against 46 s on be334f1 (the two side by side at a load average of about 11),
with the same band (10) and code (9), vlock 0.3360 V against 0.3357 V, Kvco 4.0158 against
4.0163 GHz/V, the pump's currents within 0.01 uA and the PFD's figures within 0.1 ps.

What is left at tt is the band search (about 30 points of 1.6 ns and three starts), the loaded
point and its twin, the gain curve's 19.6 ns at 3 ps and the 21 ns kick run at 2 ps. The AC run of
lf and the operating points take well under a second each.

## Planted fault

tests/faults/lf_c1_tenth.patch types C1 in spice/lf.sp at a tenth of its value. Because the
filter's R1, C1 and C2 come from lf's own AC run, the slip reaches the model. On a scratch copy of
c3eb199 with the patch applied, `signoff sim signoff/pll.toml loop --corner tt` (2026-12-21) gave
a fitted C1 of 4.501 pF, PM 23.9 degrees and peaking_db 8.133, so the row peaking failed (and
rj_integer with 4.888 ps). signoff/pll.toml lists it with fails = "spec:peaking".

## What the model leaves out

Noise (the noise model computes rj_int_ps and rj_frac_ps from the same dictionary), start-up and
acquisition (the start-up model computes lock_time_us), the dead zone's effect on the linear loop,
Kvco curvature beyond the local slope, the exact sampled-data response near f_ref / 2, leakage and
the dump loop's own dynamics beyond what the gain curve records.
