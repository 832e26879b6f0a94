# Noise and jitter: design notes

The random jitter rows (rj_integer, rj_fractional) are estimates. ngspice has no periodic noise
analysis and its devices are silent in transient, so we never read jitter off a transient run.
We measure sensitivities instead (the ring's impulse sensitivity, the oscillator gain, the pump's
charge curve), measure device noise with .noise at the bias points each block sees, and carry
every source to the output through the linear loop of model/loopmodel.py. The equations are in
model/noise.py and the simulations in benches/noiselib.py. The loop bench calls
`noiselib.jitter(c, blocks)` at every corner with its own block measurements
(benches/blocklib.py), and every run behind a figure is made in that call. The ring's part of the
estimate is checked against transients with noise sources of known density (`make noise-check`,
below).

## Ring

We use Hajimiri and Lee's formulation ("A General Theory of Phase Noise in Electrical
Oscillators") with cyclostationary sources. A charge dq into node k at phase x of the cycle moves
the output phase by h_k(x) dq, where h_k = Gamma_k / q_max. We measure h directly in rad/C, so
q_max is never needed. A device whose noise current flows from node a to node b has the weight
h_a - h_b. Its white noise adds mean(w^2 a^2) to the spectrum of dphi/dt (the Gamma_rms term), and
its flicker adds mean(w a)^2 (the Gamma_dc term, which is what up-converts 1/f noise).

The impulse sensitivity comes from one transient of bias, vtoi and ring at the integer lock point
(band and vctrl from the block measurements, vctrl held by a source). After 2.5 ns of start-up it
carries 14 kicks (3 ps pulses) into n1, five cycles apart and stepping 1/14 of a cycle through the
period. Nine cycles after the last of them, the same run puts 4 kicks into vring, seven cycles
apart; vring's sensitivity is nearly flat over the cycle, so 4 phases do. A node kick carries
1.2 % of the charge a node takes each cycle (the supply current over 3 f0) and a vring kick twice
that, so the kicks follow the ring's size. At tt that is 0.15 fC, about 2 % of a node's swing; the
current comes from an operating point of vtoi with vring held at vdd / 2. The kicks are planned from the period that the block measurements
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

## Checking the ring's estimate

We believe the ring's part of the estimate only because it predicts transients with noise
sources of known density. `make noise-check` runs the loop bench at tt with NOISE_CHECK=1. After
the estimate it simulates the same core deck at the same lock point (bias, vtoi and ring, band and
vctrl from the block measurements at N = 22, vctrl held), now with white noise currents in it, and
measures how the phase wanders. The ISF and bias points that the estimate has just made predict
that walk, and each comparison must hold within 20 %. It takes about 20 minutes (8000 cycles a
run), too long for CI, so its last result is recorded below.

| Run | Sources | What it checks |
|---|---|---|
| white | white currents into n1, n2 and n3 from ground | the ISF's rms, and n2, n3 as n1 shifted by their lags |
| cyclo | at each stage, an NMOS-like current from its output to ground with density times (v(in) / vring)^2, and a PMOS-like current from vring into its output with density times ((vring - v(in)) / vring)^2 | the cyclostationary sums over the bias points, and a PMOS weighed against vring |
| floor | none | the simulator's own walk |
| dc | 0.5 % of the supply current into n1, then into vring, each both ways | the ISF's DC part, which the flicker term uses |
| held | none, vring held by a source at its running mean and vtoi's output cut | no comparison, the voltage-fed ring as a reference for the FOM |

The densities are set from the ISF for a walk of 1 ps rms a cycle, far above the floor and still
small against the ring's own charge. Each source reads a seeded white record through an XSPICE
file source, which joins the samples by straight lines. The samples are 2 ps apart, and so is the
largest time step. The sample sigma is sqrt(S / (2 x 2 ps)) for a one-sided density S. A PWL
source would do the same but puts a breakpoint at every sample and ran four times slower.

model/phasewalk.py measures the walk from ck's rising edges. With x[k] the edge times less their
straight line, var(x[k+m] - x[k]) grows as c + b m. The slope b over m = 2 to 8 is the walk a
cycle, and the offset c takes up what does not accumulate, such as noise at n3 that moves ck's
edge through the restoring chain but not the ring. Eight parts of the record give the standard
error. For a walk b and the estimate's white density W of dphi/dt, b = W T^3 / (8 pi^2).

From `make noise-check` at tt on commit 43c04c2 (2026-12-21), the same to the last digit as on
6bfb9c5:

| Run | Measured | Predicted | Ratio |
|---|---|---|---|
| white, 8000 cycles | 1.063 +- 0.052 ps^2 a cycle | 1.000 | 1.063 |
| cyclo, 8000 cycles | 0.963 +- 0.053 ps^2 a cycle | 1.000 | 0.963 |
| floor, 600 cycles | 2.3e-5 ps^2 a cycle | | 0.002 % of white |
| dc, 1.034 uA into n1 | 8.580 MHz | 8.753 MHz | 0.980 |
| dc, 1.034 uA into vring | 17.298 MHz | 17.169 MHz | 1.008 |

Runs of 4000 cycles scattered by 6 to 9 % between seeds (white 1.10 and 1.05, cyclo 0.81 and
0.98), which is why the check runs 8000. Design-time runs on the same deck also compared the
shape of the ISF. A regression of each cycle's phase step on the injected charge in 45 bins of
the cycle, with a white source at one node, gave an ISF within a few percent of the kicks' at n1,
n2 and n3 (rms 0.093 to 0.095 rad/fC against 0.094), with the same phase. With it in place of the
kicks the ring's white term moved by 1.2 %, and 96 or 192 bias points in place of 24 moved it by
0.5 %. A 0.9 ps step (200 a cycle) gave the white walk of one node within 1.5 % of the 2 ps run.

The first 2000 edges of the white run of 43c04c2 are kept in tests/cases/noise_check_white_tt.txt,
and tests/test_phasewalk.py measures their walk again against the run's prediction.

## The ring's figure of merit

The thermal limit 10 log(7.33 k T / P) + 20 log(f0 / df) (-165.2 dBc/Hz at 25 C) bounds an
oscillator's phase noise on its power. Our ring cannot run without its feed, so the loop bench
judges the free-running ring with every source it runs with: its own devices plus the current that
vtoi and bias drive into vring (ring_l_1mhz_dbc, through Kvco / gm as in the V-to-I section below).
It takes P as the ring's own power only (ring_power_mw, the current vtoi drives into vring held at
its running mean, times that voltage), which is the stricter choice, and prints the figure of merit
L(1 MHz) - 20 log(f0 / 1 MHz) + 10 log(P / 1 mW) as ring_fom_dbc at every corner. Row ring_fom
holds it at -165 dBc/Hz or above.

The ring's devices alone are printed beside it as information, and they sit past the limit. The
first finding of the design review read them as the ring's noise (-169.4 dBc/Hz on the old
80 uW ring, loop bench on 6bfb9c5), and the checks above say that this part of the estimate is
right. The reason lies in how the ring is fed. Its supply is a current into a capacitor, not a
voltage. A PMOS's noise moves charge from vring into its node, and vring then runs the ring a
little slower until the charge is given back, so the PMOS weighs h_node - h_vring. At the rising
edge that is about 0.05 rad/fC against 0.15 for the node alone. The falling edges weigh about
-0.05 rad/fC, because a late fall leaves vring's charge to speed up the cycles after it. The same
ring with vring held by a source at the same voltage reads L(1 MHz) = -80.2 dBc/Hz and
-166.0 dBc/Hz on the same power (the held run of the check), within 1 dB of the limit, which is
where a voltage-fed ring belongs. So the ring's devices alone are not an oscillator's noise, and
the limit binds the ring with its feed.

On the rescaled ring (0.71 mW of its own at 5.5 GHz) the loop bench on c522923 (signoff sim loop,
every corner, 2026-12-21) reads:

| Corner | Free-running L(1 MHz), dBc/Hz | Ring power, uW | ring_fom_dbc | Devices alone, FOM dBc/Hz |
|---|---|---|---|---|
| tt | -81.3 | 711.7 | -157.58 | -169.8 |
| ss_cold | -81.3 | 751.9 | -157.40 | -169.8 |
| ss_hot | -82.9 | 742.4 | -158.96 | -169.1 |
| ff_cold | -80.7 | 709.9 | -157.01 | -170.1 |
| ff_hot | -81.3 | 627.0 | -158.14 | -168.1 |

The ring's devices give 0.480 ps of rj_integer's 2.19 ps at tt. Were they taken at the
voltage-fed limit instead, 4.6 dB higher, they would give about 0.82 ps and rj_integer about
2.29 ps, so the row does not rest on the current feed's help.
failures-noise.md has the whole account.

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

From the loop bench, `signoff sim signoff/pll.toml loop --corner tt` on commit 76ed159
(2026-12-21). Its block measurements gave, at N = 22, band 22, vctrl 0.3163 V, pump code 8,
Icp 55.0 uA and Kvco 4.596 GHz/V, with R1 4.000 kOhm, C1 45.0 pF and C2 1.415 pF (bandwidth
11.3 MHz). At 22.25 the loop has Kvco 4.559 GHz/V and Icp 54.8 uA.

| Source | Budget (ps) | Integer, 5.5 GHz (ps) | Share | MASH3, 5.5625 GHz (ps) | Share |
|---|---|---|---|---|---|
| ring | 1.5 | 1.49 | 18.5 % | 1.48 | 6.1 % |
| V-to-I and bias | 1.0 | 2.95 | 72.7 % | 2.92 | 23.6 % |
| R1 | 1.2 | 0.53 | 2.3 % | 0.52 | 0.8 % |
| pump and PFD | 1.5 | 0.88 | 6.5 % | 1.89 | 9.9 % |
| divider and retime | 0.5 | 0.05 | 0.0 % | 0.05 | 0.0 % |
| MASH3 quantisation | 8 | | | 4.32 | 51.7 % |
| folding by the pump | 5 | | | 1.69 | 7.9 % |
| total (rj_int_ps, rj_frac_ps) | 4 / 20 | 3.46 | | 6.01 | |
| with a -150 dBc/Hz reference floor (info) | | 3.47 | | 6.01 | |

The reference is ideal in both rows. Both rows are met, and the V-to-I is still the largest
source (see failures-noise.md). The ring devices alone give L(1 MHz) = -83.6 dBc/Hz free-running,
with a flicker corner of 14 kHz. The MASH3 row reuses the ring and V-to-I sources of the integer
lock point with the 22.25 loop, which is well inside its margin. The runs on 6cfcf23, d742e5f,
6bfb9c5 and 76ed159 gave the same rj_int_ps to within 0.003 ps (the kicks' new sizing lands on
the old 0.15 fC at tt).

The loop bench writes the plot as phase_noise.png in its run folder
(build/signoff/pll.sim.loop/spec/loop/tt). doc/plots/phase_noise.png is the one from the tt run of
CI 05c634f.

![phase noise by source](../plots/phase_noise.png)

## Cost

The noise runs took 16 s of wall time at tt on 76ed159, and the whole loop bench 74 CPU-seconds
with a second loop bench running beside it. They run at every corner, because ring_fom is held at
every corner; rj_integer and rj_fractional are judged at tt only. One kick run of 21 ns carries
both kinds of kick and gives the bias points from its last cycle before the first kick, where a
3 ns pilot, a 21 ns node run and a 13 ns supply run stood before. It stays at 2 ps steps (90 a
cycle): at 3 ps the fit residual grew from 0.002 ps to 0.03 ps and the ring's jitter by 8 %
(failures-loop.md). A design-time run at 1 ps and 2 ps gave the node function's rms within 2.4 %
and its mean within 4 % of each other. With 14 node kicks in place of 20, half of the kicks of one
run gave the ring's white term within 3.5 % of all of them, and every other vring kick of 8 gave
it within 0.1 % and the flicker term within 0.8 %. The tt run on 06aab4d with 4 vring kicks gave
rj_int_ps 3.656 against 3.657 with 6 (f2fe303). The 96 bias-point .noise analyses, the V-to-I and
the pump .noise take about a second together, and the Python about 3 s with the plot.

`make noise-check` took 1079 s of wall time for its runs on 6bfb9c5 and 1050 s on 43c04c2 (two
ngspice runs side by side, load average about 6), on top of the loop bench.
