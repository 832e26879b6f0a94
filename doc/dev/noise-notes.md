# Noise and jitter: design notes

The random jitter rows (rj_integer, rj_fractional) are estimates. ngspice has no periodic noise
analysis and its devices are silent in transient, so we never read jitter off a transient run.
We measure sensitivities instead (the ring's impulse sensitivity, the oscillator gain, the pump's
charge curve), measure device noise with .noise at the bias points each block sees, and carry
every source to the output through the linear loop of model/loopmodel.py. The equations are in
model/noise.py and the simulations in benches/noiselib.py. The loop bench calls
`noiselib.jitter(c, blocks)` at tt with its own block measurements (benches/blocklib.py), and
every run behind a figure is made in that call.

## Ring

We use Hajimiri and Lee's formulation ("A General Theory of Phase Noise in Electrical
Oscillators") with cyclostationary sources. A charge dq into node k at phase x of the cycle moves
the output phase by h_k(x) dq, where h_k = Gamma_k / q_max. We measure h directly in rad/C, so
q_max is never needed. A device whose noise current flows from node a to node b has the weight
h_a - h_b. Its white noise adds mean(w^2 a^2) to the spectrum of dphi/dt (the Gamma_rms term), and
its flicker adds mean(w a)^2 (the Gamma_dc term, which is what up-converts 1/f noise).

The impulse sensitivity comes from one transient of bias, vtoi and ring at the integer lock point
(band and vctrl from the block measurements, vctrl held by a source). After 2.5 ns of start-up it
carries 14 kicks of 0.15 fC (3 ps pulses, about 2 % of a node's charge swing) into n1, five cycles
apart and stepping 1/14 of a cycle through the period. Nine cycles after the last of them, the
same run puts 4 kicks of 0.3 fC into vring, seven cycles apart; vring's sensitivity is nearly flat
over the cycle, so 4 phases do. The kicks are planned from the period that the block measurements
give at the lock point, and their phases are read from the run. Each kind is fitted on its own part
of the run: its ck rising edges at once, as a smooth baseline (a cubic spline with knots every 12
edges, which absorbs the slow settling of the bias loops) plus one step per kick. The edges still
settling after a kick are left out (3 after a node kick, 4 after a supply kick), and so is the
ring's first 1.2 ns. The kick's phase is read against the ck edge before it. n2 and n3 take n1's
function shifted by their measured lags behind n1.

The sources come from 24 bias points spread over the last whole cycle before the first kick. At each
point the nodes n1, n2, n3 and vring and the restoring chain's r1, r2 and ck are held by sources at
the sampled voltages, and .noise gives every device's noise current into n1, n2, n3 and vring at
10 MHz, with its flicker part. The restoring chain has to be held too (see failures-noise.md).
A stage NMOS is seen at its drain node only, so its weight is that node's h. A stage PMOS is seen at
its drain node and at vring, so its weight is the difference. The vring kicks show why that
matters. vring's sensitivity is nearly flat over the cycle (about 0.10 to 0.11 rad/fC) and
comparable to n1's own while n1's PMOS conducts, so most of the PMOS flicker cancels. The stage
devices' flicker corner is therefore low (10 kHz), and the supply current's flicker is counted with
the V-to-I.

## V-to-I and bias

.noise gives the current noise that vtoi, with bias, drives into vring, held at the ring's mean
voltage over that cycle (band and vctrl of the lock point, the ring taken out of the vco bench's
oscillator path). Two operating points 5 mV apart give gm = dI/dvctrl, and the frequency noise is
Kvco / gm times the current noise. This path and the vring kicks measure the same sensitivity
two ways. A DC current into vring moves the phase at h_vring per coulomb. The loop bench's run
below gives 0.142 rad/fC from the kicks and 0.145 rad/fC from 2 pi Kvco / gm.

## Loop filter, pump, PFD and divider

R1's thermal noise (4 k T R1 with R1 from the block measurements' AC fit of lf) reaches vctrl through
R1 and C1 against C2, and the oscillator through Kvco. The pump's output noise current comes from
.noise of cp with bias at the lock point, UP and DN both on and the dump held at vctrl. The pump
feeds the filter only while it is on, so its noise counts for the on-time fraction. In integer mode
that is the UP-DN overlap measured by blocklib (27.6 ps of 4 ns, 0.69 %). In MASH3 mode we add the
mean |tau + t0| of the modulator's pattern (3.26 % in all) and count it with both currents' noise,
which overstates the single-current part a little.

The PFD, divider and retime flop are a stated estimate, not .noise. Each gate output carries
sqrt(2 k T / C) with C = 2 fF, divided by ck's measured 20-80 % slew (47 mV/ps at tt). The PFD's
ref and fb paths count 12 such stages, the restoring chain, retime flop and fdiv buffer 8. Both
are white edge jitter once a reference cycle, and both are far below their budget.

## MASH3 quantisation

The modulator's P sequence is model/mash111.py's, computed as running sums by spurs.mash3 and
tested equal to it (W = 18, seeds 1, 0, 0 as regs loads them at reset, 2^18 cycles at
N = 22 + 16/64). The divider edges then move by
tau[n] = T_vco sum(y - NFRAC/64), which reaches +-315 ps. Its Welch spectrum passes through |H/N|^2.
A test checks it against the ideal NTF, 2 T_vco^2 / (12 f_ref) |2 sin(pi f / f_ref)|^4, within 10 %.

The pump's measured charge curve folds this pattern into the band. We read the charge Q(tau + t0)
through a PCHIP interpolation of blocklib's gain curve, with t0 set so that the mean charge is zero
(the loop settles there), and divide by the least-squares slope. The folded part is the spectrum of
the difference from the linear pattern. The gain curve must cover the pattern, so a shorter curve
is refused. The loop bench measures it at the 22.25 lock point out to +-400 ps (nine offsets),
and only its shape enters, since it is divided by its own slope.

## Results at tt

From the loop bench, `signoff sim signoff/pll.toml loop --corner tt` on commit c3eb199
(2026-12-21). Its block measurements gave, at N = 22, band 10, vctrl 0.320 V, pump code 9,
Icp 62.5 uA and Kvco 4.043 GHz/V, with R1 4.000 kOhm, C1 45.0 pF and C2 1.411 pF (bandwidth
11.3 MHz). At 22.25 the loop has Kvco 4.014 GHz/V and Icp 62.3 uA.

| Source | Budget (ps) | Integer, 5.5 GHz (ps) | Share | MASH3, 5.5625 GHz (ps) | Share |
|---|---|---|---|---|---|
| ring | 1.5 | 1.93 | 27.6 % | 1.92 | 7.6 % |
| V-to-I and bias | 1.0 | 2.98 | 65.9 % | 2.95 | 17.9 % |
| R1 | 1.2 | 0.47 | 1.6 % | 0.46 | 0.4 % |
| pump and PFD | 1.5 | 0.81 | 4.9 % | 1.75 | 6.3 % |
| divider and retime | 0.5 | 0.04 | 0.0 % | 0.04 | 0.0 % |
| MASH3 quantisation | 8 | | | 4.33 | 38.8 % |
| folding by the pump | 5 | | | 3.72 | 28.7 % |
| total (rj_int_ps, rj_frac_ps) | 4 / 20 | 3.67 | | 6.96 | |
| with a -150 dBc/Hz reference floor (info) | | 3.67 | | 6.96 | |

The reference is ideal in both rows. Both rows are met, and the V-to-I is still the largest
source (see failures-noise.md). The ring devices alone give L(1 MHz) = -81.4 dBc/Hz free-running,
with a flicker corner of 9 kHz. The MASH3 row reuses the ring and V-to-I sources of the integer
lock point with the 22.25 loop, which is well inside its margin. Three runs of the present bench at
tt gave rj_int_ps from 3.564 to 3.668 ps and the ring's share from 1.73 to 1.93 ps, so the figure
is good to about 1.5 %.

The loop bench writes the plot as phase_noise.png in its run folder
(build/signoff/pll.sim.loop/spec/loop/tt). doc/plots/phase_noise.png is the one from the tt run of
CI 05c634f.

![phase noise by source](../plots/phase_noise.png)

## Cost

The noise runs took 28 s of wall time at tt on 06aab4d (load average about 10), against 77 s on
be334f1 (load about 3). One kick run of 21 ns carries both kinds of kick and gives the bias points
from its last cycle before the first kick, where a 3 ns pilot, a 21 ns node run and a 13 ns
supply run stood before. It stays at 2 ps steps (90 a cycle): at 3 ps the fit residual grew from
0.002 ps to 0.03 ps and the ring's jitter by 8 % (failures-loop.md). A design-time run at 1 ps and
2 ps gave the node function's rms within 2.4 % and its mean within 4 % of each other. With 14
node kicks in place of 20, half of the kicks of one run gave the ring's white term within 3.5 %
of all of them, and every other vring kick of 8 gave it within 0.1 % and the flicker term within
0.8 %. The tt run on 06aab4d with 4 vring kicks gave rj_int_ps 3.656 against 3.657 with 6
(f2fe303). The 96 bias-point .noise analyses,
the V-to-I and the pump .noise take about a second together, and the Python about 3 s with the
plot. The noise runs are made only at tt, where rj_integer and rj_fractional are stated; at the
other corners the bench prints an info line in their place.
