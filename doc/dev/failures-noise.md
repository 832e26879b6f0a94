# Noise estimate: failures met

## The ring's FOM beyond the thermal limit (R22)

Design review R22 read the free ring at L(1 MHz) = -82 dBc/Hz on 150 uA at 0.36 V, a FOM of
-169.5 dBc/Hz against a ring's limit of -165.2, and took it for a fault of the estimate. We then
checked the estimate against transients with noise sources of known density (noise-notes.md,
Checking the ring's estimate). White currents at n1, n2 and n3, device-like cyclostationary
currents and steady currents all landed within 7 % of what the estimate's own ISF and bias points
predict (`make noise-check` on 6bfb9c5, tt). Resolving the cycle further did not move it either.
96 or 192 bias points in place of 24 changed the ring's white term by 0.5 %, and an ISF read in 45
bins from the injected noise changed it by 1.2 %. The review's DC part, 18 % low, did not come
back. On 6bfb9c5, 1.034 uA into n1 pulled 8.58 MHz against 8.75 MHz from the ISF's mean. On a
design-time copy without junction areas (band 10, 0.320 V, the ring the review read) 1 uA pulled
11.48 MHz against 11.6 MHz.

So the estimate is right for this ring, and the cause lies in the way it is fed. The limit is
derived for a ring on a voltage supply. Ours runs from a current into vring's capacitor. A PMOS's
noise charge taken from vring comes back as a slightly slower ring over the next cycles, so the
PMOS weighs h_node - h_vring (about 0.05 rad/fC at a rising edge, against 0.15 for the node
alone). A late falling edge likewise leaves charge on vring that speeds up the cycles after it.
The same ring with vring held by a source at its running mean reads -166.0 dBc/Hz on the same
power, within 1 dB of the limit. The noise that the feed takes from the ring shows up in the
feed, and the oscillator as a whole (ring, V-to-I and bias) reads -152.1 dBc/Hz on its 835 uW.

Fix: none in the estimate. Row ring_fom judges the free-running ring with every source it runs
with (its devices and its feed from vtoi and bias) on the ring's own power, and the ring's devices
alone are printed beside it as information. On the rescaled ring the row reads -157.0 to
-159.0 dBc/Hz over the five corners (loop bench on c522923), and the devices alone -168.1 to
-170.1. Taken at the voltage-fed limit, the devices would raise rj_integer at tt from 2.19 to about
2.29 ps.

## Noise records read past by the solver

The first cyclostationary check runs took 1 ps samples under a 2 ps largest step. The walk came
out at twice the prediction (1.18 against 0.61 ps^2 a cycle for the PMOS-like sources). The file
source is read only at the solver's time points, so a step across two samples keeps one of them
and the density doubles. Fix: samples 2 ps apart, the same as the largest step. A PWL source,
which puts a breakpoint at every sample, then gave the same walk within 3 % at four times the
cost.

## A 4000-cycle check too short

Runs of 4000 cycles scattered by 6 to 9 % between seeds. The cyclostationary run with seed 2 read
0.81 of its prediction, one point inside the 20 % tolerance, where seed 3 and the NMOS-like and
PMOS-like halves alone read 0.97 to 1.04. Fix: 8000 cycles a run (0.963 with seed 2).

## Kicks of a fixed charge

The kicks were 0.15 fC into n1 and 0.3 fC into vring whatever the ring. The ring is being rescaled
for about ten times its power, and fixed kicks would then move the edges a tenth as far, close to
the fit's residual. Fix: each kick is a share of the charge that a node takes each cycle (supply
current over 3 f0), which is 0.15 fC on the present ring at tt.

## Integrated jitter of nan on a logspace grid (R25)

measure.integrated_phase_rad kept the last point of np.logspace(4, log10(125e6), 50),
124999999.99999996 Hz, and appended the band's edge after it. That left a segment of no width
and 0 / 0 in it, so a flat -100 dBc/Hz at 5.5 GHz gave nan in place of 4.575 ps. Fix: a point
within 1e-9 of a band edge is merged with the edge, and a non-finite integral raises. The grid is
in tests/test_measure.py.

## The V-to-I's noise takes the whole jitter budget (open)

The first complete estimate at tt (cells of main at fe8ccc2) gave rj_int_ps = 7.67 against 4, and
95 % of that variance comes from the current that vtoi feeds into vring. The loop bench's own run
(commit 6a0d1e2) gave 7.70 ps with the same split. The ring runs at
f ~ I / (3 C V), so every fraction of noise on the band DAC's current becomes the same fraction
of frequency noise (df/dI = 1.7e13 Hz/A at band 10). The DAC copies its reference diode pd about
four times, so the reference chain dominates. At 1 MHz the shares of the current noise are
Ndr2 (the NMOS at Vgs = vdd) 23 %, the bias cell's ibn diode 15 %, its pass device and Mo1 20 %,
pd 10 %, Ndr1 9 % and the bias divider resistors 10 %. The DAC units and the output PMOS add
only about 2 %. The fix belongs to vtoi and bias. A low-pass on the DAC's gate lines with its corner
well below the loop bandwidth would remove most of it, but band search steps the DAC every
0.1 us, so the filter would have to be bypassed (a switch closed while hold = 1). A design-time
split of the same .noise result shows what such a filter could reach. Without pd's chain and the
bias cell, the V-to-I gives 2.5 ps and the total about 3.1 ps. What is left is the base and DAC
units, the segment passes (their channel noise lands on the segment gates) and the fine loop's
Mp, Mo and Ib. The iref reference on the drift branch (6c789f3) still leaves the DAC on pd, and a
.noise of its vtoi at band 8 and 16 gave the same current noise as main's, so this finding stands
there too.

## Ring sources blown up by the restoring chain

The first .noise run of the ring's bias points held n1, n2, n3 and vring and left the restoring
chain free. With n3 at mid-swing the chain's first inverter sat at a high-gain operating point,
and its noise reached n3 through the gate capacitance at 3.7e-5 A/rtHz, so the ring alone read
3e5 ps. The running ring has no such path. The fix holds r1, r2 and ck at their sampled voltages
as well, so the chain's noise ends in those sources.

## Kick fit thrown off by the ring's start

The first kick run fitted its baseline through every ck edge, including the first nanosecond
where the period falls from 220 ps to 180 ps. The spline could not follow it, and the fit left a
2.4 ps residual with shifts of up to 16 ps on the early kicks. Edges before 1.2 ns are now left
out (the period is within 0.5 % of its final value by then), and the residual is 0.004 ps.

## Gain curve shorter than the MASH3 pattern

The first standalone run stopped in the folding step. The block measurements of that commit took
the pump's gain curve out to +-300 ps, while the MASH3 pattern at 22 + 16/64 reaches +-315 ps. We
refuse to extrapolate a measured curve, so the run failed with its spans in the message. The
standalone run now measures the curve to 50 ps beyond the pattern's peak (+-400 ps), and the loop
bench's own curve now reaches +-400 ps as well.
