# Noise estimate: failures met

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
