# Design failures

Each design failure met while building the first loop: what was seen, its cause, and the fix
(or why it stands). Block notes with the full tables are in doc/dev/.

## Whole loop, behavioural views and benches (loop.py, spice/behav, pll.sp)

- **XSPICE flops moved 1 ns late.** The behavioural 2/3 cells divided by 12 instead of 2: the
  d_dff's output delays (rise_delay, fall_delay) default to 1 ns, longer than the 180 ps clock.
  Fix: every behavioural flop and gate sets its delays in ps.
- **Behavioural ring never started in a short run.** The quadrature oscillator sat at its
  operating point (x = y = 0) for ~3 ns. Fix: a 50 ps current kick on x at t = 0 and a faster
  amplitude loop.
- **Fractional loop on behavioural cells with the transistor P register: timestep too small.**
  The behavioural cells (XSPICE bridges) with spice/mmd.sp's transistor P register and the
  d_cosim modulator stopped at 52 ns on a bridge node after 11 min. Not fixed: the behavioural
  loop deck (benches/behav_loop.sp) runs integer mode with static P and no P register; the
  fractional loop runs on transistors only.
- **No operating point for the whole deck.** gmin and source stepping failed (also with
  rshunt = 1e12): the divider's latches have no unique DC state. Fix: the lock deck starts from
  zero (`uic`), with vdd, vctrl and C1's node in `.ic`.
- **vctrl collapsed at the start.** From zero, the PFD's latches came up with DN on and pulled
  the precharged vctrl to 7 mV in 0.4 ns; the ring then stalled. Fix: the PFD is held in reset
  (pfd_en low) while bias, V-to-I and ring settle (25 ns), and the first reference edge follows.
- **Whole deck stopped at 45 ns (timestep too small, cause unrecorded).** The first deck loaded
  the output with a whole obuf whose own output carried only cwire: a 36-fin driver into 0.15 fF
  is too stiff for trapezoidal steps of 3.6 ps. Fix: the load is a copy of obuf's last stage with
  4 fF on its output, as in the vco bench; 50 ns then ran at TMAX 3.6 ps (bench cost, tt).
- **Block measurements took 7 min.** The first lock script measured all 32 bands. Fix: five
  spread bands, then the three around the interpolated one.
- **Lock figures of 250 to 570 ppm at ss_cold and ss_hot, 55 ppm at tt (first lock runs).** Two
  causes. (1) The first estimator took the slope of the output edges over 0.25-0.4 us, a span that
  is not a whole number of the modulator's 8-cycle pattern, so the pattern's periodic phase
  biased it. (2) The reference's first edge fell at a random phase of the divider: at ss_cold the
  PFD then slipped, vctrl fell to 0 V and recovered only by 0.12 us, and the R1 C1 tail (180 ns)
  was still settling in the window. Fix: the frequency is now output cycles between two fdiv edges
  a whole number of patterns apart, over their time (the count is exact: 712 cycles in 32 fdiv
  periods); and a 32 ns pre-run of the same deck (PFD in reset) measures the ring in the deck,
  corrects the preset by the measured Kvco, and puts the first reference edge on a divider edge.
- **P-pin log showed 76 mismatches at tt, 0 at ss_hot.** The first comparison searched only
  four alignments from the run's first fdiv edge; the start-up (ring at ~10 GHz for a few ns)
  makes more edges at some corners. Fix: the comparison starts at the first fdiv edge after the
  modulator's release, where the cosim's convention fixes the alignment (P after edge k is the
  model's P[k-1]): 0 mismatches at tt, ss_cold, ss_hot and ff_hot on the same waveforms.
- **ff_cold: the whole deck stopped at 0.65 ns (timestep too small) with TMAX 3.6 ps.** A ramp
  of vdd, gear and xmu 0.4 did not help; TMAX 2 ps ran. Fix: the lock bench reruns a deck that
  stops this way at half the step (twice at most); the runner now names the cause even when
  ngspice exits non-zero (the first retry did not trigger because only the exit code was seen).
- **ff_cold, again: the CI runs of ec255cd and 5c4af3e failed their spec check.** The lock bench
  at ff_cold stops at 72 ps with TMAX 3.6 ps and ran on a finer grid (its figure: 33.8 ppm at
  1.8 ps for ec255cd rerun alone, 10.17 ppm at 3.0 ps in CI 5c4af3e), but signoff gave lock_freq
  no value there: the bench's retry line quoted ngspice's "timestep too small" message, and
  signoff voids a run whose output carries simulator error text. Fix: the retry line names the
  grid and the kept log without quoting ngspice (the retried run's own log is still read), and
  the whole run starts on the grid the pre-run needed.
  Cause, narrowed on the pre-run deck (2026-12-20): Newton fails at one time point even as the
  step falls by 8^13, with itl4 100 or 500, gmin 1e-10, rshunt 1e8-1e12, vntol 1e-5, abstol 1e-11
  (all stop at the same 72.37 ps); without the modulator's bridges the deck stops at 1.56 ns on a
  falling ck edge, with a supply ramp at 1.3-1.5 ns; gear passes 72 ps and stops at 5.4 ns (and
  the architecture asks for trap). A grid of 3.0, 2.4 or 1.8 ps passes the first 4 ns. Fix: the
  bench tries 50, 60, 75, 100 and 140 steps a ring cycle in turn (all at least the 50 the
  architecture asks for), so ff_cold runs at 3.0 ps rather than 1.8 ps.
- **The loop spent 0.3 us absorbing its own start (39.7 ppm at tt over 0.25-0.4 us, CI of
  ec255cd).** The first reference edge was put on a divider edge, but that edge lies 1.25 ring
  periods early in the modulator's pattern (its cumulative phase against the mean ratio, from
  model/mash111.py), and the locked loop holds the pattern's mean phase error at zero: the loop
  had to move its phase by 225 ps, which its R1 C1 path (180 ns) took more than 0.3 us to settle
  (per-pattern error -80 ppm at 0.1 us, -30 ppm at 0.4 us). Fix: pre_run places the first
  reference edge at the pattern's mean phase (phase_offsets in benches/loop.py); the error per
  pattern is then within 6 ppm from 0.1 us, 2.2 ppm over 0.25-0.4 us (signoff sim lock, tt,
  2026-12-20), and the run was cut from 0.4 to 0.17 us.
- **Two runs in one folder read an empty .spiceinit.** vcolib starts two ngspice runs at once and
  each rewrote .spiceinit; one read it half-written and found no BSIM-CMG model (ff_cold lock
  bench). Fix: .spiceinit is written only when it differs, through a temporary file and a rename.

## Oscillator path (ring, vtoi, obuf, precnt, bias)
Short entries, cause and fix.

1. **Ring four times too fast.** First ring (4-fin stages, l=42n, no load) ran at 18-32 GHz for
   100-200 uA: an ASAP7 inverter's delay is a few ps. Cause: sized by habit, not by f = I/(3CV).
   Fix: stages of 96 fins (so the ring draws ~150-400 uA at vring 0.37-0.47 V) and MOS-gate loads
   of 126-130 fins a side a node (no cfac spread), putting 4-8 GHz at those currents.
2. **V-to-I too slow to measure.** The first flipped-voltage-follower V-to-I ran M1 at 0.3 uA into
   60 fF: it slewed at ~5 mV/ns and a vctrl step took > 4 ns to settle, so the 0.325 V points read
   low (Kvco looked non-linear, 0.11 then 0.24 GHz per half window). Fix: Ib 1 uA, M1 24 fins
   (Vgs stays ~0.1-0.15 V), Rf 30 kOhm, Cc 10 fF: settles in ~0.8 ns (vco bench SETTLE 1.0 ns).
3. **V-to-I compressing at the top of the window.** With Mp at 4 fins its Vsg left M1 only ~40 mV of
   Vds at vctrl 0.45 V (tt), so the upper half gave 20 % less current. Fix: Mp 16 fins, Mo 40 fins
   (same 2.5 ratio): the two halves now differ by < 4 % (DC sweep at tt, ss_cold, ff_hot).
4. **Bias off-state had no operating point at the cold corners.** Nodes left floating between off
   devices (start-up stack, tail) stopped ngspice's DC solution at ss_cold and ff_cold with en=0.
   Fix: start-up pull-up always on but drawing current only while Mk is on; injection cut by an
   en-gated series device; no node of the off state floats. OP now converges at every corner,
   en=0 and en=1.
5. **Transient aborts ("timestep too small") on bias nodes.** Cause, found by elimination: nodes
   with a large driver and almost no load (ck bare: 8-fin driver into 0.15 fF; the obuf test
   load's own output: 36 fins into 0.15 fF) make the trapezoidal steps of ~2 ps unstable; the
   abort is then reported at a quiet bias node (enb, vbn, ibn, g). Also the bias's internal enable
   inverter (enb, a node carrying only pA) failed on its own. Fix: the bench decks load every such
   node (4 fF stand-in on ck when the real loads are left out, 4 fF after the obuf load copy), the
   bias has no internal inverter any more, decks step at <= 2 ps (TMAX_MAX in vcolib; 3-4 ps
   aborted even so). The whole-loop deck needs the same care (it now loads the output copy with 4 fF).
6. **uic start with capacitors to vdd.** Starting the transient from the core's operating point
   (uic, .ic) left the supply nodes out: under uic a capacitor to vdd then starts as if vdd were
   0 V, so y (vtoi) and g (bias) began ~0.7 V off and the bias took ~25 ns to recover (band 31 read
   5.6 GHz instead of 8.0). Fix: the supplies are in the .ic list too.
7. **Stopped ring let vring float to vdd.** With en=0 the DAC current had nowhere to go; vring rose
   to vdd and the OP at ff_cold had no solution. Fix: a PMOS bleeder (gate en) from vring to vss,
   on only while stopped, holds vring near its running value (~0.41 V); restarts are clean.
8. **precnt lost its count when stopped.** Gate check at 1.2 x f_high, ff_hot: q read 20 ns after
   the stop had changed (q3 flipped): the TSPC stages are dynamic, and at 125 C the floating qb
   (clock resting low) or n2 (clock resting high) leak within nanoseconds. Fix: weak keepers (rvt,
   l=42n, 1 fin) on qb (inverter from q) and on n2 (PMOS gate qb; NMOS gate qb in series with the
   clock): q holds at every corner (bench vco, gate check), the count stays right at 1.2 x f_high.
9. **Settling error after a 0.45 -> 0.20 V step.** The table visited 0.20/0.325/0.45 V in each band
   in turn, so each band began with a -0.25 V vctrl step: at ss_cold the loaded and unloaded runs
   then differed by 0.33 % at 0.20 V (1 ns settle). Fix: snake order (vctrl up in one band, down in
   the next): every step is a band change or 0.125 V; agreement is now <= 0.013 % (ff_hot).
10. **Bias held the ring 16-72 % fast for 20-40 ns after a start from zero.** The lock deck starts
    every node at 0 V (uic). The V/R loop's 200 fF compensation cap from g to vdd then starts
    0.7 V away from its working point; the amplifier (~4 uA) slewed it at ~20 mV/ns, so the pass
    devices ran fully on and the ring reached 0.5 % of its final frequency only at 23 ns (tt) and
    39 ns (ss_cold). Fix: Miller compensation across the pass device (30 fF g-va, which needs only
    g - va to change) and 20 fF g-vdd; within 0.5 % by 7.8 ns (tt) and 12.2 ns (ss_cold), and the
    small-signal step no longer overshoots.
11. **obuf's output rang at 3.6 ps steps.** Its 36-fin driver into the next stage's gates and
    0.15 fF has a ~0.7 ps time constant; the trapezoidal rule rang point to point (26 mV at tt, and
    the load copy's output with it). Fix: {5f*cfac} on out, the route to the next stage.
12. **precnt second cut, first try: the dual stages did not flip.** The keepers (weak inverter from
    n1 to qb) fight the stage-3 drivers for the whole clock pulse when qb must change against n1
    (n1 cannot follow until the clock turns), and an rvt 1-fin keeper at l=42n is not weak in
    ASAP7 (24 uA, 2/3 of an lvt fin); q1 reached 0.39 V in the pulse and fell back. Also the NMOS-
    only pass for en left l at vdd - Vt, kicked above vdd by ck's edges. Fix: keepers at l=100n
    (stage 0, ~9 uA) and 200n (~5-8 uA), 3-fin evaluating stacks in the dual stages, and a full
    transmission gate for en.
13. **precnt's first cut cost 90 devices.** Each stage was clocked by NOT q of the previous, so for
    half the counts a stage's clock rested at the level where its n1 and n2 float as well as qb: 5
    keepers and 2 inverters a stage. Fix: clock each stage with the previous stage's precharged
    node n2, alternating positive-edge and dual stages, so every clock rests at its stage's quiet
    level and only qb needs a keeper; gate stage 0's evaluation instead of the clock. 50 devices.
14. **Band DAC not monotonic under mismatch (second review, case 3).** Bench vcomm (seeds 1001..1032,
    tt): with the binary DAC of 2-fin units (threshold sigma 14 mV, gm/I ~11/V: ~16 % a unit)
    7 of 32 seeds had band 16 below band 15 and the least overlap of the others was -3.9 %
    (fine range 0.98 steps); the matched bench read 192 %. Cause: at the binary major carry
    15 -> 16 fifteen units switch off and sixteen on, sigma sqrt(31) units' worth (~0.9 of a
    step), and the checks ran on matched devices only. Fix: band4..2 thermometer-coded into seven
    4-unit segments (worst step 3 off, 4 on: sqrt(7)), the decoder folded into the gate switches
    (NMOS passes to pd, PMOS pull-ups to vdd, chained through other segments' gate nodes; vtoi
    25 -> 49 devices), units of 8 fins at l=168n (same W/L: same current and headroom, half the
    sigma), the pd diode and base scaled alike; Mp/Mo 16/40 -> 40/100 fins for the fine range.
    vcomm at tt: least overlap 54.9 %, all bands monotonic. A first fix, 2-bit thermometer (3
    segments of 8 units, +7 devices), still left one seed non-monotonic at 23 -> 24 (7 off, 8 on).
15. **vcomm's DC sweep did not converge.** Sweeping the band code in a DC analysis (whole-code
    jumps, then a code ramped in 1/8 and 1/16 steps) failed at some seeds ("timestep too small"
    after gmin and source stepping): the OSDI models have no Newton voltage limiting, and a
    ramped code passes through states with a pull-up and a pass both half on. Fix: the points
    are solved as a slow transient (3 ns a point, ibn held at the bias cell's own operating
    point); a transient check of the two worst pairs agrees within 0.1 % in f (ring matched) and
    0.3 % (ring mismatched too).
16. **Segmented DAC, first form: no operating point at ss_cold.** The segment decoder was built
    as stacked passes and pull-ups (s7's pass three NMOS in series, s1's pull-up three PMOS); at a
    code where both devices of a stack are off, the stack's middle node is tied to nothing but
    leakage, and at -40 C bench vco's first DC solution failed ("trouble with node xbias.vbn")
    for every band (the second cut's binary switches converged). Cause: nodes floating between
    off devices, as in entry 4. Fix: AND/OR terms chained through other segments' gate nodes
    (an NMOS pass only to a node that is at pd whenever it decides the state, a PMOS pull-up only
    to one at vdd), one stack left with its middle node held by an NMOS; 57 -> 49 devices. OP of
    all 32 codes converges at all five corners, every gate within 0.5 mV of pd or vdd.

## Divider path (div23t, div23, mmd, retime)
- **mout at -0.17 V between pulses (TSPC output kick-back).** The first div23t drove mout straight
  from the TSPC flop's third stage. That node floats while ck is low. The falling ck coupled
  through the clocked NMOS, and the retime flop's clocked input and flop A's gates kicked back
  into it. mout sat at -0.17 V between pulses, and a high level would have sagged by as much
  while the retime sampled it. Fix: the TSPC node (mot) stays local, and mo leaves through a
  two-inverter static buffer. mout now stays within -0.02..0.72 V at tt.
- **No operating point.** The divider's latches and TSPC nodes have no unique DC solution: gmin
  and source stepping failed ("Transient op failed, timestep too small"). Fix: every deck that
  holds the divider runs its transient with `uic`. mmdlib.mmd_hook says so for the vco bench.
- **Start-up count depended on the corner.** The bench first dropped a fixed three fdiv edges.
  From uic, tt shows a glitch edge, then a 3-cycle runt, then one period of the P register's
  power-up value (15). ff_hot has no runt, so the ff_hot run ran out of edges. Fix: periods are
  counted from the first fdiv edge after the first rising mo3 (the P register's first load)
  later than 2 ring cycles. From there on every period's P is defined.
- **Supply-current measure not read.** `meas ... avg ... from= to=` prints trailing text, which
  spicerun's `name = number` parser does not take, so the bench raised "measure iavg missing".
  Fix: `print iavg` after the meas.
- **Retime miss at 28 GHz, ff_hot (outside the rating, found in the fmax sweep).** At 28 GHz
  mout rose only ~9 ps before the sampling instant (ckd falling), and at 125 C the master's
  clocked input inverter did not pull its node past mid-rail in that time. The latch closed
  half-written, the keeper restored the old state, and fdiv stopped. The same corner passes at
  24, 32 and 36 GHz, where mout and ckd line up differently. Not fixed then: 28 GHz is 2.3 x
  the 12 GHz rating. Since the device cut the master's input is a transmission gate (mout's
  static buffer drives the node directly): ff_hot passes 28 GHz (setup 15.2 / hold 14.6 ps).
- **co0 glitch at 5 GHz (div23t stage-1 charge sharing; latent since the first cut).** In flop A's
  stage 1 the series pair was mot next to xa, p next to vss. With p = 0, the mo pulse charged the
  node between them (a3) from xa; at the next output edge mot rose while ck was high and xa
  floated low, a3 shared its charge (xa to 0.28 V), stage 2 (evaluating) half discharged ya, and
  stage 3 pulled co0 up while ck was high: 0.30 V at tt, 5 GHz with the former cells, 0.40 V (an
  extra cell-1 clock, one period 3 cycles short) once cell 1's keepers were gone and co0 was
  lighter. The bench had no 5.0 GHz run (ck high 100 ps: time for ya to droop that far).
  Fix: p next to xa, mot next to vss (a3 is emptied by mot every period while p = 0, and joined
  to xa while p = 1); ya now stays >= 0.66 V at tt, 5 GHz. The bench gained a 5.0 GHz run (5g0,
  the R6 frequency it lacked) and co0_noise_mv (cell 0's co against its rail while ck is low).

## Phase detector, charge pump, loop filter
Each entry: what failed, why, what fixed it. Found while designing (dev decks and
`signoff sim signoff/pll.toml pump`).

### Operating point stalls on the code decoder (ss_cold, ff_cold)
- Seen: "Timestep too small" / "DC solution failed" at the operating point of every pump deck at
  ss_cold (and at some points at ff_cold), with the trouble reported at unrelated nodes (ibp,
  xb.enb).
- Cause: the first decoder was static CMOS NOR/NAND/AOI gates. With static inputs, the inner node
  of an off series stack floats; at ss_cold its only conductance is leakage of ~1e-15 S, and Newton
  iteration on the BSIM-CMG models does not converge with such nodes next to a high-gain loop
  (found by adding 1 GOhm from only those nodes to vss: the operating point then converged).
- Fix: decoder rebuilt of transmission-gate multiplexers and inverters only (no series stacks;
  every node is driven through an on switch). No simulator options needed.

### Transient stalls when the code switches with large time steps
- Seen: "Timestep too small" a few tens of ps after an icp bit changed, in a long transient with a
  time-step ceiling of 0.1-0.5 ns; with a 10 ps ceiling the same run passes.
- Cause: numerical, not the circuit: the models take large Newton steps (no voltage limiting) when
  the gate of a 35-fin l=42n diode is pulled through the segment-select gates; a small deck (diode,
  one select gate, one pull-down) reproduces it and also runs with 10 ps steps.
- Fix: pump_currents sets each code at an operating point (no code step in a transient). Decks that
  step the code must keep tmax at 10 ps or less (noted in benches/pumplib.py).

### Servo offset at hot corners (first OTA load)
- Seen: idle dump 6-11 mV away from vctrl at ff_hot and ss_hot, UP/DN mismatch up to 1.3 %.
- Cause: the OTA's NMOS mirror load and the trim device had different current densities, so the
  mirror's output side (vi, set by the trim device) and its diode side sat at different drain
  voltages; at 125 C both are below 3 Vt and in weak inversion the mirror ratio then moves by 25 %.
- Fix: the load (Na3/Na4) and the trim device (Ntr) at the same density (0.0625 uA/fin, lvt), so
  vi sits at the diode's level at every corner. Residual at the window edges: < 0.3 %.

### Unity-gain servo took 1.7-3.4 us to settle from power-up
- Seen: after a vdd ramp the dump reached vctrl only after 1.65 us (tt), 3.4 us (ss_cold).
- Cause: the integrator node starts at 0 V and the OTA's tail (0.25-0.5 uA) slews it at
  ~0.1 V/us to its working point (~0.2 V).
- Fix: 45 % of the integrator capacitance goes to pb (a low-impedance bias node outside the servo
  loop, up within ns of the bias) instead of vss, so vi comes up near its working point: 0.2 us at
  tt, 1.0 us at ss_cold, 0.9 us at ff_hot. (Returning it to nb, inside the loop, added a pole and
  made the servo ring once the OTA current was raised.)

### In-phase net charge of -0.44 fC a cycle (8 ps of static phase error)
- Seen: with ref and fb in phase, one pump delivered -0.44 fC net per cycle at tt; stronger output
  drivers in the pfd made it worse (-1.2 fC).
- Cause: skew between up and upb (and dn and dnb) at the switch gates: the steering transmission
  gates' charge and turn-over conduction do not cancel unless the pair crosses together.
- Fix: the pfd's always-on pass gate in the up/dn output paths cut to one fin, which aligns the
  pair under the pump's load: -0.06 fC (-1.1 ps) at tt, similar at ss_cold and ff_hot.

### Pump output leakage and preset leakage
- Preset path, first cut: rvt transmission gates, 8+8 fins: 38 nA from vctrl at ff_hot once
  enlarged for settling (about 2 ps of static phase error). Cause: with hold = 0 the ladder sits at
  vss, so the NMOS half has Vgs = 0 and leaks; the PMOS half is reverse-biased and does not. Fix:
  NMOS half rvt at l=84n and 8 fins, the PMOS half (lvt, 96 fins) carries the upper presets:
  2.5 nA at ff_hot.

### Measurement failures in the bench (not the circuit)
- The first static measurement (up alone, then dn alone) left the dump with one array's current
  and nowhere to go; the dump swung by 0.3 V in 1 ns and coupled into nb and pb, moving the
  measured current by 5 %. Fixed: up and dn on together (output = i_up - i_dn, dump idle), then
  dn alone.
- Pulse widths from `meas ... when` with rise=last picked a crossing of trap ringing (4 ps pulse
  widths reported). Fixed: the current is written out, smoothed over 4 ps and thresholded in
  Python; charge widths are also printed.

### Second cut (few devices, fast start): what failed on the way

### PFD held UP only while ref was high
- Seen: with fb stopped, UP fell when ref fell (dev deck); with fb's short pulses from the divider
  a DN pulse would have ended when fb fell.
- Cause: the first dynamic flip-flop precharged its output node b through a PMOS clocked by the
  input, so b returned high (output off) whenever the input went low.
- Fix: no clocked pull-up on b; only the reset pulls it high, and each input edge sets it again.
  The set stack has the input device on top, so its inner node never shares charge with a high b.

### Code DAC ratios low by 5-15 % (switches in the segments' sources)
- Seen: per-bit factors 1.10 / 1.20 / 1.58 / 2.26 against 1.125 / 1.27 / 1.63 / 2.67 by fins.
- Cause: a series switch in a weak-inversion segment's source: a few mV of drop cut its current
  by ~3 %/mV. Also, slvt switches that are off at Vgs ~ 0 leaked into the chain at ff_hot
  (span 5.46 at ff_hot).
- Fix: switches in the segments' drains (the drop only moves Vds); rvt where the off switch sits
  at Vgs ~ 0; fins retuned from the measured factors.

### Separate replica: UP/DN mismatch 6-13 % and -13 ps in phase under mismatch
- Seen: with a replica branch (256-512 fins) setting DN and a separate OTA holding the dump,
  seeded dev decks gave up to 12.6 % mismatch and -13.4 ps of in-phase net charge / Icp.
- Cause: the replica's devices do not match the output devices (weak inversion: ~30 %/V of
  threshold difference), and the idle UP-DN difference through the buffer's 1/gm put the dump
  ~15 mV off vctrl; the output drains (su, sd, ~11 fF with the switches) then share that charge
  at every switch turn.
- Fix: no separate replica: the loop that holds the dump at vctrl trims the DN sink itself, so the
  output pair is its own replica (the first cut's idea, without its integrator).

### Proportional dump loop: tens of mV of dump offset under copy mismatch
- Seen: one seed needed DN trimmed by ~30 % (copy devices' mismatch); the pair then sat 61 mV off
  balance, the dump 61 mV off vctrl, +16 ps in phase.
- Cause: a diode-loaded pair maps its whole trim range onto ~4 nVt of input: the offset is the
  needed trim over the pair's transconductance, whatever the loop gain.
- Fix: a cross-coupled pair at 5/8 of the load diodes (x2.7 gain, no latch), the trim range
  widened upward (DN +60 %), Cdump 0.33 pF for ~10 % overshoot. Worst seed +7.4 ps (12 seeds tt,
  6 ss_cold). An integrator would remove the offset but needs 0.2-1 us from power-up.

### Reset overlap 50 ps at ss_hot
- Seen: pfd_overlap 50 ps at ss_hot (row max 45), 29 ps at ff_cold.
- Cause: gate delay spreads 1.7x over the corners; the delay was tuned at tt and ss_cold.
- Fix: the rstb inverter at default length, the rst pull-up at 2 fins: 40 ps ss_hot, 24 ps ff_cold.

### Bench artefacts of the new loop (not the circuit)
- Both switched on with the loop free: the dump floats, the loop answers the dump switches' turn-off
  charge and the measured DN moved by 2-3 % at the window ends. DC with one side alone: the dump
  runs to a rail and the off vctrl switch leaks (2.6 % at ff_hot); DC with the dump also forced
  did not converge at ss_cold (NaN at the bias). Fixed: nb held at its idle value, up alone and dn
  alone each for 0.5 ns in a transient from the idle operating point.
- A start-up copy with up and dn both held on never has an idle state, so its loop never sets nb
  (56 % "mismatch"); the start-up test uses the pfd-driven pump's net charge per cycle instead.

### Open: Icp x R1 over corners
- Code 8 against tt scaled by vdd: ss_cold -10 %, ff_hot +17 % (first cut -5.6 / +8.8 %). Four
  weak-inversion mirror stages, each output at a larger |Vds| than its diode by
  vdd - Vgs(n) - Vsg(p), which grows at ff, shrinks at ss; twice the length did not help. Not fixed.

## Modulator, its bench and co-simulation
- **logic.sh deleted signoff's command log.** The first bench cleared `*.log` in `$SIGNOFF_DIR`,
  the folder that signoff shares with the command and writes `command.log` into. signoff then
  stopped with FileNotFoundError. Fix: the bench works only in its own subfolder
  (`$SIGNOFF_DIR/mash111`) and empties only that.
- **Verilator TIMESCALEMOD.** The testbench had a `timescale`, and the RTL (rightly) had none.
  Verilator warned, and without -Wno-fatal the build would stop. Fix: no `timescale` in any
  source; Verilator gets `--timescale 1ns/1ps`.
- **d_cosim test found no P transitions.** The dac_bridge ramp (0.7 V in 5 ps at 1 ps steps) puts
  a sample exactly on vdd/2, and the strict sign-change test skipped it. Fix: an inclusive test
  on one side (y0 < vdd/2 <= y1).
- **d_cosim test refused integer mode.** With P constant there is no delay to measure, and the
  test stopped as if it could not run. Fix: no transition is right when the model's P is constant
  and equals the start value; the delay is then reported as n/a (nan).
- **Seed check too weak at W 18 (found before it went in).** Small seeds in the low bits (0 0 1,
  0 1 0) give the same first 128 values of P as seeds 0 at W 18. Fix: the seed sets are 0, an odd
  first seed, and 6-bit seeds shifted to the top bits.

## Loop model and bench loop (model/loopmodel.py, benches/loopbench.py)

### Loop gain +22.6 % at ff_hot after trim; forced x1.2 gives 16.76 MHz (2026-12-20)
- Seen: bench loop at ff_hot: Icp R1 Kvco / (2 pi N 7 MHz) - 1 from +10.8 % to +22.6 % over
  N = 20..26 (budget +-20 %); bw_max 13.59 MHz (row met), but with the review's forced x1.2 on top
  (design review R1) bw_max_g12 16.76 MHz, over the 16 MHz of bw_high.
- Cause: the pump's current at ff_hot is 17 % above its V/R scaling (83.6 uA at code 8 against
  54.4 x (0.735/0.7)/0.8 = 71.4 uA; pump-notes.md: Icp x R1 +17 % at ff_hot, four weak-inversion
  mirror stages each 2-4 % high). The trim sees Kvco only, so it cannot correct it; code
  quantisation (+-6 %) adds to it at N = 22.
- Fix: not made (outside the loop's files). Either bring the pump's Icp x R within +-4 % of V/R at
  ff_hot (cp.sp / bias.sp: the architecture's mirror budget), or lower the trim's target so the
  ff_hot error centres (every corner's bandwidth falls with it), or have the trim measure the pump
  (a count-based Icp/C measurement): none done.

### Loop gain -18.2 % at ss_cold after trim; forced x0.8 gives 6.71 MHz (2026-12-20)
- Seen: bench loop at ss_cold: gain error -8.5 to -18.2 % over N = 20..26; bw_min 8.67 MHz (row
  met), but with the forced x0.8 of design review R1 bw_min_g08 6.71 MHz, under the 7 MHz of bw_low.
- Cause: the pump's current at ss_cold is 10.7 % under its V/R scaling (38.5 uA at code 8 against
  43.1 uA), the mirror error of the entry above with the other sign; quantisation adds up to -6 %.
- Fix: not made; the same as above (pump within +-4 % of V/R over corners). The two entries
  together: the pump's corner spread (-11 .. +17 %) takes the whole +-20 % gain budget, which
  allotted it +-4 %.

## iref rework, static PFD, control logic and model (second transistor cut)

The full notes, with the runs that found each one, are in doc/dev/failures-drift.md,
failures-pump.md, failures-logic.md, failures-loop.md, failures-noise.md, failures-event.md and
failures-lock.md.

- **iref followed vdd through its mirrors.** Every copy's drain sat at the other rail's diode and
  saw the whole supply change (+4.7 % over the span). Fix: a degenerated follower into its own
  resistor sets iref by its source voltage (under 0.3 %).
- **The Vgs/R loop ran out of headroom at 0.665 V**, and later its output follower at ss_hot
  (the fine share compressed to 9 %). Fix: slvt diodes, reference diode and units, and the
  follower at seven times the loop's current density.
- **The DAC units followed vdd through vring's headroom** (+1.9 % with an ideal iref). Fix: one
  cascode for all units, gated by iref.
- **The ring followed vdd at a fixed current** (-2.5 to -4 %): its PMOS load capacitors had vdd
  on source and drain. Fix: those loads on vring (under 0.05 %).
- **The fine V-to-I's offset drifts with temperature** (+12 % current from -40 to 125 C). Fix:
  iref itself is an slvt Vgs over R, set against it.
- **Tuning table 2 % off after a 0.6 ns settle.** The fine diode settles in ~2 ns at ~2 uA. Fix:
  the vco decks visit their bands at one vctrl level at a time, 2.5 ns after a vctrl step.
- **Static PFD with no operating point at ss_cold.** Three pairs of stack nodes floated between
  off devices in the reset state. Fix: each stack ordered so that at most one node floats.
- **Reset through the latch path too slow** (56 ps at tt). Fix: resetn also drives the output
  gate, three delay inverters (28 ps at tt, 36 ps at ss_hot).
- **Long PFD transients abort when a long step meets switching.** Fix: a PWL source of its own
  puts breakpoints every 10 ps over each clock edge (pumplib.step_points).
- **pfdcp's first cycle unsettled at ss_cold** (seed 1018 gave a falling charge). Fix: one
  unmeasured cycle after en.
- **Band search never started after a restart** (clear won over go in the same cycle). Fix: go
  takes priority over clear in bandsearch and pumptrim.
- **P unknown after reset** (mash111 has no reset, the Icarus reset test failed). Fix: pll_ctrl
  shows P = 6 until the first fdiv edge.
- **calib.py and the RTL disagreed on the neighbour window** at ss_cold (a reused count against a
  fresh one). Fix: calib.py counts the neighbour afresh, as the RTL does.
- **Kvco counts taken before the preset settled.** With C1 at 45 pF the preset settles to 1 % in
  365 ns at tt (bench pump), and the Kvco windows waited 100 ns. Fix: 100 reference cycles
  (400 ns) before each Kvco window and before the loop closes.
- **Fractional spur -32.9 dBc** against the stretch row's -40. The pump's gain curve is bent at
  zero: during a long DN pulse the dump loop raises DN. Not fixed (listed as frac-spur).
- **The V-to-I's noise takes the jitter budget** (7.5 of 7.7 ps at tt). The band DAC copies its
  reference chain's noise. Not fixed (listed under rj_integer).
- **Ring noise sources blown up by the restoring chain.** With n1..n3 held and the chain free,
  its first inverter sat at a high-gain point and its noise reached n3 (the ring read 3e5 ps).
  Fix: r1, r2 and ck held at their sampled voltages too.
- **Start one ring period off its stated phase error** in the lock deck (580 ps, not 400). ngspice's
  `compose` read "0.25 -0.25" as one expression, so the pattern of the wrong divider edge was
  taken. Fix: the pattern goes in shifted by +10, with no minus signs.
- **No frequency window at ss_hot in 0.2 us.** The step's fast mode still moved the phase at the
  end. Fix: the deck's length comes from the model's step, and the window starts where the
  model's own step moves it by at most 25 ppm.
- **Lock criterion fooled by the modulator's pattern** in the event model (a 32-cycle window moved
  by up to 195 ppm long after settling). Fix: 128-cycle windows, within 38 ppm once locked.
- **A planted fault read as caught by nobody.** In the CI run of 8d615e2 the pump bench of the
  copy with tests/faults/pfd_reset_delay_long.patch stopped at ff_cold on a time step too small
  in the missing-edge deck, so pfd_overlap had no value there and the fault counted as missed.
  Fix: that deck is rerun on a smaller largest step (spicerun.run_grids, 200, 50 then 20 ps). The
  patched copy then ran at ff_cold on the third grid (`signoff sim signoff/pll.toml pump --corner
  ff_cold` on ab10811 with the patch, 2026-12-21).
- **Benches three to a core.** `make test` started every run at once (-j 3 x nproc) so the lock
  decks would not start last; each bench's wall time then tripled and the sum reached 1568
  minutes (CI of 8d615e2). Fix: one ngspice thread a bench and one bench a core, and each bench
  prints its CPU time beside its wall time.
- **The DAC gate-line low-pass could not be used** (planned for rj_integer). The fine current
  joins the same reference diode, so the gate line carries the control signal in lock, and a
  corner low enough to help sits inside the loop. Fix: the reference chain runs at six times its
  current at the same densities, bias's Vgs/R loop at ten and its beta multiplier at five times
  (rj_int 7.04 to 3.65 ps at tt, doc/dev/failures-vtoi.md).
- **bias's follower in triode at ss, -40 C, 0.665 V** (25 mV of Vds), so iref rose 6.7 % there and
  lock_drift read 0.7 mV at ss_hot. Fix: the CTAT diode and its copy at 160 fins (20.1 mV).
- **Benches read unsettled points.** The old V-to-I took 2.4-3.2 ns to settle at ff, 125 C,
  0.665 V against the drift bench's 2.5 ns (band 31 read 6.388 GHz against 6.649 settled, and
  lock_drift showed -80.1 mV at ff_cold). A band step up across a DAC segment settles with a 0.3 ns
  tail, so the vco, drift and loop benches read some bands 0.2-1 % low. Fix: the scaled V-to-I
  settles in 0.6-1.3 ns, and the benches visit bands downwards with a wait for each kind of step
  (vcolib.settle_time; doc/dev/failures-vco.md, failures-loop.md).
- **Pump current 16 % over its V/R scaling at ff_hot** (loop gain error 20.2 %). Each mirror stage
  of the code DAC had its output at a larger Vds than its diode. Fix: slvt cascodes at six times
  the fins on every mirror device (12.74 % at ff_hot, doc/dev/failures-cp.md).
- **A trim hold in the pump made the fractional spur worse** (-34.1 against -35.4 dBc at tt): its
  switches kick the trim node at both edges of every short pulse. Not kept (frac-spur, pending).
- **vco's gate check passed a sliver of a ck pulse** at ss_cold (precnt_err 2): en's phase moved
  with the check's frequency and fell 9 ps before a ck edge. Fix: en's edges at fixed phases of
  the period, as bench precnt places them. The hazard stays for an asynchronous en in the loop
  (pending, precnt-en-aperture).
- **Operating-point starts failed** for pfdcp at ff_cold (16 mismatched copies) and refspur at
  ss_cold. Both keep the start from zero with vdd ramped.
- **The logic bench's loss case lost its premise** with the present oscillator's tables: a 15 %
  slow ring is within reach of band 10 with vctrl near 0.58 V, where the pump still gives 89 % of
  its current. Fix: the window comparator vwin, whose vhi and vlo the lock detector reads; the
  cases at 0.85 and 0.75 pass.

## Wire loads, crossings and bench cost (third transistor cut)

- **PFD overlap past 45 ps with the wires doubled** (50 ps at ss_hot, wire-load run on 087fe4f).
  The reset request is a four-high NMOS stack, and each of its three inner nodes carries a wire
  that must discharge through it. Fix: the stack at 4 fins (38 ps at ss_hot with doubled wires, signoff sim on 8830498).
  A reset delay of one inverter was tried and dropped, because the pump then saw no pulse at all
  (the dead zone). The request's pull-ups at 2 fins stopped the pump bench's missing-edge deck at
  ff_cold on every grid (a numerical stop, not traced), so they stay at 1 fin
  (doc/dev/failures-gates.md).
- **precnt missed edges at 12 GHz, ss_hot, doubled wires** (4 windows wrong, wire-load run on 087fe4f). Stages 1 to 3 are
  clocked by the previous stage's pulse, which shortens down the ripple, and q2 settled
  mid-rail. Fix: their pulse and output drivers at 4 to 6 fins. Stage 0 is unchanged, so the
  ring's load is the same.
- **The top bands at ss left the window when hot** (lock_drift -1.3 mV, slow process calibrated
  at -40 C and 0.735 V). The ring's own temperature move runs from about +1 % near 5.0 GHz to
  -4.5 % near 6.5 GHz, and the reference left the whole curve on the slow side. Fix: a PTAT share
  in iref and a larger fine current (Rf 1.39 kOhm). That put band 0 above 5.0 GHz at ss with R
  and C low (0.7 mV there), so the base went from 18 to 17 units (least margin 33.8 mV over the
  five corners and six crossings, doc/dev/drift-notes.md).
- **The mmd bench counted periods one place off at three crossings.** Its P sequence stepped on a
  glitch divider edge during power-up, so the cut 5 GHz run held P 0 and 8 where it expected 0
  and 15. The divider counted right. Fix: the sequence is armed by the P register's second load
  (the first can still belong to power-up at ff_cold), and runs end after the last counted edge.
- **The lock deck's frequency window never opened at tt with doubled wires.** The ring was read
  three ways (the control block's count while vctrl still relaxed onto C1, the model's mean, and
  the ring at the release), so the start error left a slow tail of the loop in every run, and in
  CI 05c634f that tail set most of lock_freq (18 to 70 ppm). Fix: the control block and the model
  both take the ring at C1's voltage, and the start per unit of ring offset comes from the event
  model (doc/dev/failures-lock.md).
- **pfdcp and refspur stopped at slow corners with doubled wires**, 170-190 ps after a rising
  edge at the bias cell: the reset and the pumps' switching outlast the 160 ps window of short
  steps. Fix: 240 ps windows. pfdcp now holds its steps by the truncation error of two
  phase-modulated sources in place of a breakpoint grid, with gear, because the trapezoidal rule
  at a steady 4-5 ps step rings on the bias cell's fast nodes and stops
  (doc/dev/failures-pump.md).
- **vcomm's DC currents carried the trapezoidal ringing of the decoupling capacitor** (up to
  0.42 % off). Fix: the current is read from the load line at vring's mean. A DC deck that stops
  at the band 1 to 30 jump runs again with gear at 100 ps (doc/dev/failures-vco.md).
- **The pump decks' operating point failed at ss_cold once iref had its PTAT share** (CI run of
  af5077a: the loop and pump benches stopped at ss_cold, gmin and source stepping failed at the
  bias cell's vbn). The new device adds a second path from the beta multiplier, and the Newton
  solve needed more than the default 100 iterations. Fix: the pump decks that hold the bias cell
  allow 500 (itl1, itl6); the currents where the old limit sufficed are unchanged.
- **The lock deck at the fast corners needs 60 steps a ring cycle.** At ff_cold every grid from
  36 to 55 steps stopped during the start from zero (node fdiv, 0.08 to 11 ns), so the fast
  corners pay about 1.5 times the time points of tt. Not mended (signoff/pending, lock-runtime).
- **The pfd fault's pump bench stopped at ff_cold and ff_hot** (CI e5cab68): with the seven-inverter
  reset chain the start deck stopped at 6.3 ns on all three of its grids at ff_cold (node xb.sb),
  and the in-phase deck found no operating point at ff_hot. The stops sat in quiet stretches at
  bias-cell nodes that take no part in the PFD's switching, and moving the short-step grid by a
  few ps let the same deck run, so the solver and not the circuit was at fault. Fix: every pump
  deck runs on a ladder (trap, gear, then the short-step grid moved by a fraction of its spacing),
  each retry starting its operating point by gmin stepping; the start deck's short steps reach
  240 ps after each rising edge. The same ladder runs the missing-edge deck at ff_cold and 0.665 V
  (node r1), which had stopped on all four grids (doc/dev/failures-pump.md).
- **lock_freq at ss_cold read 91.18 ppm** (CI e5cab68, limit 100). Starting further off the mean
  phase, so that the start followed the ring's -2280 ppm at C1's voltage, made it worse
  (123.25 ppm). Read over eight divider periods, the transistor loop's frequency dips by 110 to
  190 ppm near reference edge 20 and takes about seven edges to come back, while the model's step
  moves the same spans by 13 to 25 ppm, so the window (edges 20 to 32) sat on a transient of the
  loop. Fix: the frequency window opens at edge 25 at the earliest, which lengthens only the
  ss_cold deck (by 16 ns); 43.90 ppm there (signoff sim on afc9072, and the same in CI 57d2ac5;
  doc/dev/failures-lock.md).
- **A split vco deck stopped during start-up at ff_cold** at 3.3 ps steps; the bench's ladder ran
  it at 2.97 ps (doc/dev/failures-vco.md, no. 25).

## The logic's flow (flow/)

- **The flow's final report crashed with no display**: the stock script opens OpenROAD's GUI to
  save pictures, and Qt found no platform. Fix: flow/run.sh sets QT_QPA_PLATFORM=offscreen.
- **The first floorplan routed slowly**: at 45 % utilisation and a placement density of 0.65,
  detailed route left 1074 violations after its first pass (a floorplan trial by hand, 2026-12-21), around pin access of the ~510 tie
  cells (one for each unused asynchronous set pin of ASAP7's reset flop) and the ~560 flops packed
  beside them, and its second pass was still at 331 after 80 %. Fix: 40 % utilisation, density
  0.55, ABC's area script and cell padding in placement; detailed route then clears every
  violation in three passes (doc/dev/failures-flow.md).
- **Both slacks read 0.0000 in the first bench run**: OpenSTA gives a path's slack in seconds, and
  the report rounded it to zero. Fix: the slack is written in ps and the bench converts it.
