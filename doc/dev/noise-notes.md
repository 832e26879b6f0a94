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
(band and vctrl from the block measurements, vctrl held by a source). It carries 20 kicks of
0.15 fC (3 ps pulses, about 2 % of a node's charge swing) into n1, five cycles apart and stepping
1/20 of a cycle through the period. A second transient beside it puts 8 kicks of 0.3 fC into
vring, seven cycles apart; vring's sensitivity is nearly flat over the cycle, so 8 phases do. All ck rising edges of a run are fitted at once as a smooth baseline (a
cubic spline with knots every 12 edges, which absorbs the slow settling of the bias loops) plus one
step per kick. The edges still settling after a kick are left out (3 after a node kick, 4 after a
supply kick), and so is the ring's first 1.2 ns. The kick's phase is read against the ck edge
before it. n2 and n3 take n1's function shifted by their measured lags behind n1.

The sources come from 24 bias points spread over one settled cycle of a 3 ns pilot run. At each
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
voltage from the pilot (band and vctrl of the lock point, the ring taken out of the vco bench's
oscillator path). Two operating points 5 mV apart give gm = dI/dvctrl, and the frequency noise is
Kvco / gm times the current noise. This path and the vring kicks measure the same sensitivity
two ways. A DC current into vring moves the phase at h_vring per coulomb. The loop bench's run
below gives 0.107 rad/fC from the kicks and 0.107 rad/fC from 2 pi Kvco / gm (the standalone run
0.1074 and 0.1064).

## Loop filter, pump, PFD and divider

R1's thermal noise (4 k T R1 with R1 from the block measurements' AC fit of lf) reaches vctrl through
R1 and C1 against C2, and the oscillator through Kvco. The pump's output noise current comes from
.noise of cp with bias at the lock point, UP and DN both on and the dump held at vctrl. The pump
feeds the filter only while it is on, so its noise counts for the on-time fraction. In integer mode
that is the UP-DN overlap measured by blocklib (30.9 ps of 4 ns, 0.77 %). In MASH3 mode we add the
mean |tau + t0| of the modulator's pattern (3.3 % in all) and count it with both currents' noise,
which overstates the single-current part a little.

The PFD, divider and retime flop are a stated estimate, not .noise. Each gate output carries
sqrt(2 k T / C) with C = 2 fF, divided by ck's measured 20-80 % slew (47 mV/ps at tt). The PFD's
ref and fb paths count 12 such stages, the restoring chain, retime flop and fdiv buffer 8. Both
are white edge jitter once a reference cycle, and both are far below their budget.

## MASH3 quantisation

The modulator's P sequence comes from model/mash111.py (W = 18, seeds 1, 0, 0 as regs loads them at
reset, 2^18 cycles at N = 22 + 16/64). The divider edges then move by
tau[n] = T_vco sum(y - NFRAC/64), which reaches +-315 ps. Its Welch spectrum passes through |H/N|^2.
A test checks it against the ideal NTF, 2 T_vco^2 / (12 f_ref) |2 sin(pi f / f_ref)|^4, within 10 %.

The pump's measured charge curve folds this pattern into the band. We read the charge Q(tau + t0)
through a PCHIP interpolation of blocklib's gain curve, with t0 set so that the mean charge is zero
(the loop settles there), and divide by the least-squares slope. The folded part is the spectrum of
the difference from the linear pattern. The gain curve must cover the pattern, so a shorter curve
is refused. The loop bench measures it at the 22.25 lock point out to +-400 ps (nine offsets),
and only its shape enters, since it is divided by its own slope.

## Results at tt

From the loop bench, `signoff sim signoff/pll.toml loop --corner tt` on commit 6a0d1e2
(2026-12-20). Its block measurements gave, at N = 22, band 10, vctrl 0.356 V, pump code 8,
Icp 54.1 uA, Kvco 1.418 GHz/V and R1 12.0 kOhm, C1 15.0 pF, C2 0.471 pF (fc 6.37 MHz, bandwidth
10.1 MHz). At 22.25 they gave band 11, 0.315 V, code 9, Icp 61.7 uA and Kvco 1.381 GHz/V.

| Source | Budget (ps) | Integer, 5.5 GHz (ps) | Share | MASH3, 5.5625 GHz (ps) | Share |
|---|---|---|---|---|---|
| ring | 1.5 | 1.47 | 3.6 % | 1.40 | 2.2 % |
| V-to-I and bias | 1.0 | 7.50 | 94.9 % | 6.95 | 54.0 % |
| R1 | 1.2 | 0.29 | 0.1 % | 0.27 | 0.1 % |
| pump and PFD | 1.5 | 0.90 | 1.4 % | 1.71 | 3.3 % |
| divider and retime | 0.5 | 0.04 | 0.0 % | 0.04 | 0.0 % |
| MASH3 quantisation | 8 | | | 4.43 | 21.9 % |
| folding by the pump | 5 | | | 4.04 | 18.3 % |
| total (rj_int_ps, rj_frac_ps) | 4 / 20 | 7.70 | | 9.45 | |
| with a -150 dBc/Hz reference floor (info) | | 7.70 | | 9.46 | |

The reference is ideal in both rows. rj_fractional is met. rj_integer is not, and the V-to-I is
why (see failures-noise.md for the breakdown and the fix it needs). The ring devices alone give
L(1 MHz) = -84.1 dBc/Hz free-running, with a flicker corner of 10 kHz. The MASH3 row reuses the
ring and V-to-I sources of the integer lock point with the 22.25 loop (the band differs by one),
which is well inside its margin.

The plot below comes from the standalone path, `signoff sim signoff/pll.toml noise --corner tt`
on commit 0f613b9 with a bench entry added for that run only (not committed) that calls
`python3 benches/noiselib.py doc/plots/phase_noise.png`. It measures its own blocks and the gain
curve at 22.25 and gave 7.67 ps and 9.42 ps.

![phase noise by source](../plots/phase_noise.png)

## Cost

The noise runs took 70 to 86 s of wall time at tt (86 s inside the loop bench above), on two
ngspice runs at a time. The pilot (3 ns) and
the node kick run (29 ns) run in turn on one, and the pump .noise, the supply kick run (18 ns),
the ring's 96 bias-point .noise analyses and the V-to-I .noise share the other. Transients use
1.5 ps steps (120 a cycle). A design-time run at 1 ps and 2 ps gave the node function's rms within
2.4 % and its mean within 4 % of each other, with fit residuals of 0.001 to 0.005 ps.
