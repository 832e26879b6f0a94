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
and units. We keep every run short and at most two ngspice runs at a time.

| Part | Deck | Cost at tt (loaded machine) |
|---|---|---|
| presets | lf alone, hold = 1, operating points | 1 s |
| filter | lf alone, AC on vctrl at 0.464 vdd | 1 s |
| pfd | bias, pfd loaded by the pump, three reference cycles | 15-20 s |
| lock | vcolib's oscillator path with its loads, band by band | 10-12 min |
| pump | pumplib.pump_currents at each lock point and trimmed code | 20 s |
| gain curve | bias, pfd, cp and lf, eleven offsets of one cycle each | 60-120 s |

The band for a ratio is the one whose frequency at vmid is nearest N x 250 MHz, as the band search
picks it. Three bands (0, 16, 31) give a first table; each round then asks, for every ratio, the
likeliest band at vmid, vlo and vhi and its neighbour on the target's side, until the nearest
measured band has that neighbour measured. With a monotonic table this proves it nearest.

The fit of lf reproduces the netlist to 0.1 % of |Z| at tt (R1 12.000 kOhm, C1 15.001 pF,
C2 0.471 pF, the last including the preset gates' and the wire's capacitance). A slip in lf.sp
therefore moves the loop rows directly.

Transient steps of 1 ps and 2 ps stopped the PFD deck at tt with a time step too small, where
0.8, 1.5 and 3 ps ran. The decks therefore try a list of grids in turn, and a retry's line names
no simulator message.

## Pump gain curve

The charge the pump puts into the filter in one reference cycle, against the offset of fb from
ref, is measured on the real pfd, cp and lf at the lock point and trimmed code of N = 22. At tt
(code 9, vctrl 0.316 V, signoff sim, 2026-12-20):

| Offset (ps) | -400 | -250 | -150 | -60 | -20 | 0 | +20 | +60 | +150 | +250 | +400 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -35.13 | -20.79 | -11.43 | -3.90 | -1.26 | +0.05 | +1.28 | +3.88 | +10.14 | +16.61 | +25.99 |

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

`signoff sim signoff/pll.toml loop --corner C`, 2026-12-20, working tree of track/model with the
cells as on main (commit 5d49457 for tt). Bandwidths in MHz.

| Corner | bw_min | bw_max | peaking dB | PM min | x0.8 bw_min / peaking | x1.2 bw_max / peaking | gain error | frac_spur dBc | wall s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.10 | 11.13 | 0.952 | 64.4 | 7.81 / 1.11 | 13.79 / 0.85 | 4.9 % | -32.93 (22+1/64) | 866 |
| ss_hot | 10.24 | 11.64 | 1.306 | 64.7 | 8.06 / 1.52 | 14.45 / 1.16 | 9.2 % | -35.34 (22+2/64) | 861 |

At ss_hot (commit a70be6d with track/noise and track/event merged during the run) the start-up
model gave lock_time_us 2.424. The tt run above took the gain curve at N = 22.25 (code 9), the
ss_hot run at N = 22 (code 7).

The wall times were taken with the machine's eight cores shared by seven other runs (load 9 to
10), so they are not the bench's cost on a quiet machine.

## What the model leaves out

Noise (the noise model computes rj_int_ps and rj_frac_ps from the same dictionary), start-up and
acquisition (the start-up model computes lock_time_us), the dead zone's effect on the linear loop,
Kvco curvature beyond the local slope, the exact sampled-data response near f_ref / 2, leakage and
the dump loop's own dynamics beyond what the gain curve records.
