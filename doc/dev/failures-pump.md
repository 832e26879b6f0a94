# Design failures: phase detector, charge pump, loop filter

Each entry: what failed, why, what fixed it. Found while designing (dev decks and
`signoff sim signoff/pll.toml pump`).

## Operating point stalls on the code decoder (ss_cold, ff_cold)
- Seen: "Timestep too small" / "DC solution failed" at the operating point of every pump deck at
  ss_cold (and at some points at ff_cold), with the trouble reported at unrelated nodes (ibp,
  xb.enb).
- Cause: the first decoder was static CMOS NOR/NAND/AOI gates. With static inputs, the inner node
  of an off series stack floats; at ss_cold its only conductance is leakage of ~1e-15 S, and Newton
  iteration on the BSIM-CMG models does not converge with such nodes next to a high-gain loop
  (found by adding 1 GOhm from only those nodes to vss: the operating point then converged).
- Fix: decoder rebuilt of transmission-gate multiplexers and inverters only (no series stacks;
  every node is driven through an on switch). No simulator options needed.

## Transient stalls when the code switches with large time steps
- Seen: "Timestep too small" a few tens of ps after an icp bit changed, in a long transient with a
  time-step ceiling of 0.1-0.5 ns; with a 10 ps ceiling the same run passes.
- Cause: numerical, not the circuit: the models take large Newton steps (no voltage limiting) when
  the gate of a 35-fin l=42n diode is pulled through the segment-select gates; a small deck (diode,
  one select gate, one pull-down) reproduces it and also runs with 10 ps steps.
- Fix: pump_currents sets each code at an operating point (no code step in a transient). Decks that
  step the code must keep tmax at 10 ps or less (noted in benches/pumplib.py).

## Servo offset at hot corners (first OTA load)
- Seen: idle dump 6-11 mV away from vctrl at ff_hot and ss_hot, UP/DN mismatch up to 1.3 %.
- Cause: the OTA's NMOS mirror load and the trim device had different current densities, so the
  mirror's output side (vi, set by the trim device) and its diode side sat at different drain
  voltages; at 125 C both are below 3 Vt and in weak inversion the mirror ratio then moves by 25 %.
- Fix: the load (Na3/Na4) and the trim device (Ntr) at the same density (0.0625 uA/fin, lvt), so
  vi sits at the diode's level at every corner. Residual at the window edges: < 0.3 %.

## Unity-gain servo took 1.7-3.4 us to settle from power-up
- Seen: after a vdd ramp the dump reached vctrl only after 1.65 us (tt), 3.4 us (ss_cold).
- Cause: the integrator node starts at 0 V and the OTA's tail (0.25-0.5 uA) slews it at
  ~0.1 V/us to its working point (~0.2 V).
- Fix: 45 % of the integrator capacitance goes to pb (a low-impedance bias node outside the servo
  loop, up within ns of the bias) instead of vss, so vi comes up near its working point: 0.2 us at
  tt, 1.0 us at ss_cold, 0.9 us at ff_hot. (Returning it to nb, inside the loop, added a pole and
  made the servo ring once the OTA current was raised.)

## In-phase net charge of -0.44 fC a cycle (8 ps of static phase error)
- Seen: with ref and fb in phase, one pump delivered -0.44 fC net per cycle at tt; stronger output
  drivers in the pfd made it worse (-1.2 fC).
- Cause: skew between up and upb (and dn and dnb) at the switch gates: the steering transmission
  gates' charge and turn-over conduction do not cancel unless the pair crosses together.
- Fix: the pfd's always-on pass gate in the up/dn output paths cut to one fin, which aligns the
  pair under the pump's load: -0.06 fC (-1.1 ps) at tt, similar at ss_cold and ff_hot.

## Pump output leakage and preset leakage
- Preset path, first cut: rvt transmission gates, 8+8 fins: 38 nA from vctrl at ff_hot once
  enlarged for settling (about 2 ps of static phase error). Cause: with hold = 0 the ladder sits at
  vss, so the NMOS half has Vgs = 0 and leaks; the PMOS half is reverse-biased and does not. Fix:
  NMOS half rvt at l=84n and 8 fins, the PMOS half (lvt, 96 fins) carries the upper presets:
  2.5 nA at ff_hot.

## Measurement failures in the bench (not the circuit)
- The first static measurement (up alone, then dn alone) left the dump with one array's current
  and nowhere to go; the dump swung by 0.3 V in 1 ns and coupled into nb and pb, moving the
  measured current by 5 %. Fixed: up and dn on together (output = i_up - i_dn, dump idle), then
  dn alone.
- Pulse widths from `meas ... when` with rise=last picked a crossing of trap ringing (4 ps pulse
  widths reported). Fixed: the current is written out, smoothed over 4 ps and thresholded in
  Python; charge widths are also printed.

## Second cut (few devices, fast start): what failed on the way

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

## Static PFD (nine-NAND form)

### No operating point at ss_cold
- Seen: with the output gate as NAND3(upset, uparm, resetn) in that order and the reset request
  ordered set, arm, set, arm, the pfd alone had no DC solution at ss_cold with en = 0 (every
  node NaN). Any one 1 GOhm resistor from a stack node to vss made it converge.
- Cause: in the reset state three pairs of stack nodes sat between two off devices, joined by an
  on device, with only leakage to hold them.
- Fix: each stack ordered so that at most one single node floats in the reset state (upset,
  resetn, uparm in the output gate; the two set inputs on top of the request stack). The pfd
  alone then converges at all five corners with ref and fb either high or low.

### Reset through the latch path too slow
- Seen: with resetn clearing only the latch (upn = NAND(upset, uparm)), the overlap was 56 ps at
  tt with three delay inverters and 46 ps with one.
- Cause: the clear then runs through upclear and uparm before upn rises, two gates more.
- Fix: resetn also goes to the output gate as a third input, and the delay chain keeps three
  inverters (2 fins, fan-out one): 28 ps at tt, 36 ps at ss_hot in dev decks.

### Long transients abort when a long time step meets switching
- Seen: "timestep too small" in decks with the pfd whenever the time-step ceiling was 10 ps or
  more (also with the first cut's pfd, and with two bare inverters and no wire load), at an edge or
  during the reset. A 1 us run with a 5 ps ceiling cost 586 s.
- Cause: numerical, in the BSIM-CMG devices: a step grown over a quiet stretch runs into a
  switching event and Newton does not recover at any smaller step. ngspice's gear and trap
  methods, itl4, reltol and rshunt made no difference.
- Fix: a separate PWL source on a node of its own whose corners fall every 10 ps over each edge's
  switching (pumplib.step_points) keeps the step short there and lets it grow to 200 ps between
  edges. The windows must cover the whole reset and re-arm: a window ending 50 ps after a falling
  edge aborted at 48 ps, and 15 ps spacing aborted inside a reset at tt. The missing-edge run
  takes 66-112 s and pfdcp retries a deck once with 5 ps spacing if it aborts.

### pfdcp: first cycle after the start not settled
- Seen: at ss_cold, seed 1018 at 0.20 V gave a net charge of +1.24 fC at -20 ps and -0.45 fC at
  0 ps (the charge falling with the offset), and a worst offset of 15.3 ps, when the first cycle
  after en was already a measured one.
- Cause: the deck starts from zero, and at ss_cold the bias and the dump loop of some mismatched
  copies had not settled 1 ns after the pfd left reset.
- Fix: one unmeasured cycle at zero offset after en, before the first measured cycle. Since
  then the first measured edge keeps that time (5 ns after en) with no edge before it, which
  gives the bias and dump loops the same time to settle at the cost of no switching.

### pfdcp: reference kicked by sixteen pumps (checked, not a failure)
- All copies of a deck mirror one bias cell's ibn. With a bias cell for every copy the nominal
  copy's charges at tt moved by at most 0.01 fC, so the copies share one and save 21 % of the devices.

### pfdcp: fewer short steps stop the transient at the bias cell
- Seen: in dev decks of seeds 1018 and 1032 at tt, windows of 20 ps spacing, windows ending 100 ps
  after a rising edge, or no windows on the falling edges all stopped on "timestep too small" at
  xb.vbn or ibn within 50 ps of an edge of the first cycle. Gear, itl4 = 100 and rshunt = 1e12
  did not help.
- Cause: as for the long transients above. vbn is a 1-fin diode node with only its wire load, and
  16 pumps kick the ibn line at every edge.
- Fix: none in the bench. The 10 ps windows stay, and the retry now tries 5 ps windows with the
  200 ps ceiling before the 20 ps ceiling. A small capacitor on vbn in bias.sp would likely let
  the steps grow (not tried: the cell is not ours).

### pfdcp: operating-point start
- Seen: starting both decks from an operating point with the pfd in reset (instead of a 20 ns
  bias start from zero) took several minutes of gmin stepping for 16 copies, and at ff_cold the
  transient's operating point failed at xb.vbn. A .nodeset of the bias cell's own operating point
  did not finish within 10 minutes at ss_cold or ff_cold, and an .ic of it with a zero start
  stopped at 2.8 ns at ff_cold.
- Fix: the decks start from zero with vdd ramped, as before.

### refspur: one 10 ps grid for ref and fb edges
- Seen: with the fb windows moved onto the ref edges' 10 ps grid, the lock deck stopped at ff_cold
  35 ps after the first falling edge (with an operating-point start and with the zero start).
- Cause: fb edges 0.1-2 ps off the ref grid had given windows of their own, so the old deck had
  steps of 2-8 ps over every edge. An aligned 10 ps grid is too coarse there at ff_cold.
- Fix: the lock deck is run again on a 5 ps grid when the 10 ps one stops (still fewer short
  steps than the four interleaved grids).

### refspur: operating-point start
- Seen: the offset and lock decks started from their operating point (pfd in reset, vctrl and C1
  by .ic) ran at tt and ff_cold, but at ss_cold the offset deck's operating point failed (every
  node NaN).
- Fix: both decks start from zero with vdd ramped and a 20 ns bias start, as before.

### pfdcp: steps held by truncation error, trap integration
- Seen: with the breakpoint grid replaced by pumplib.step_limit (steps of about 4-5 ps inside the
  windows, set by the truncation error of two phase-modulated sources), deck a stopped at tt
  97 ps after the first rising edge and at ff_cold 29 ps after en, both at the bias cell (xb.sb,
  xb.vbn). A trtol of 20 with gear stopped at tt as well.
- Cause: a grid of breakpoints restarts every 10 ps with a backward-Euler step, which damps the
  bias cell's fast nodes. Trap at a steady 4-5 ps step does not damp them, and Newton fails there.
- Fix: the decks run with method=gear. With gear at the same steps both decks run at every
  corner tried.

### pfdcp: window opened on en's own edge
- Seen: with every window starting exactly on the clock or en corner (no 20 ps lead), deck a
  stopped at ff_cold 0.6 ps after en rose.
- Fix: the release window opens 20 ps before en. The clock windows keep no lead, because the
  clock's own corner starts the short steps there.

### pfdcp: windows left out
- Seen: without the window over the vdd ramp, deck a stopped at 0.2-0.3 ns (ff_cold, and ss_cold
  at 2x wire load). Without the falling-edge windows it stopped at ss_cold with 2x wire load 46 ps
  after a falling edge.
- Fix: both kept.

### pfdcp and refspur at 2x wire load
- Seen: with cwire doubled (`--at cwire=0.3e-15`) pfdcp stopped at ss_cold and ss_hot and refspur's
  offset deck at ss_hot, on every grid of their ladders, 170-190 ps after a rising edge (9-30 ps
  after the window over it had closed), at the bias cell.
- Cause: at the slow corners with twice the wire load the reset and the pumps' switching last
  past the 160 ps window. The step then grows into the end of the reset.
- Fix: the rising-edge windows run 240 ps after the edge in both benches (pfdcp.RISE_WINDOW).

### Pump decks stopped with the fault patch (ff_cold, ff_hot)
- Seen: in CI e5cab68 the pump bench on the copy with tests/faults/pfd_reset_delay_long.patch
  stopped at two corners. At ff_cold the start deck stopped at 6.32 ns (node xb.sb) on all three
  grids of its ladder (50, 20 and 5 ps), and at ff_hot the in-phase deck found no operating point
  (xb.vbn) and had no retry. Dev decks from the CI logs reproduced both. The start deck also
  stopped at 4.40 ns with gear at 50 and 20 ps, with itl4=100, with KLU, with gmin 1e-10, rshunt
  1e12 or pivrel 1e-2. The missing-edge deck at the crossing ff_cold 0.665 V stopped at 3.535 ns
  (node r1) on all four grids and with gear, trtol 1 and 3, reltol 1e-4 and gmin 1e-15.
- Cause: the solver, not the circuit. The stop came at the same time on every largest step and
  with both methods. We think this is because the short steps after a breakpoint of the step
  grid fall at the same times in all of them. The stops sat in quiet stretches (r1 was steady at
  vdd, 0.04 ps before a breakpoint) and named nodes that take no part in the pfd's switching. Moving the breakpoints by
  2.5 to 5 ps, a chgtol of 1e-16 or a trtol of 3 let the same decks run. Moving the Vsteps line
  in the netlist (matrix order) also changed which rung the missing-edge deck needed.
- Fix: every pump deck runs on pumplib.LADDER. The rungs are trap, then gear, then trap with the
  short-step grid moved by 0.3 of its spacing, then gear and trap on finer grids moved further.
  Every retry finds the operating point by gmin stepping first (noopiter). refspur and pfdcp use
  the same ladder.

### refspur: offsets and lock on different grids
- Seen: with the lock deck at ff_cold passing on the moved 10 ps grid while the offsets came
  from the unmoved one, ref_spur_dbc read -63.0 dBc against -70.1 before.
- Cause: fb sat at the lock point of another grid, and the residual net charge raised A1.
- Fix: both decks run on the rung on which the lock deck runs.

### pfdcp: longer steps after the pulses and over the re-arm
- Seen: with 12.5 ps steps over the falling edges both decks stopped at tt 45 ps after the first
  falling edge (xb.vbn, xb.tl). With 5 ps there and 10 ps from 100 to 240 ps after the later
  rising edge, plus 500 ps allowed between windows, the decks ran with 15 % fewer time points
  (1440 against 1684 in deck a) but the same CPU time (319 s against 320 s at tt), and spe_ps
  moved from 7.548 to 8.149 ps.
- Cause: between and after the pulses the circuit's own truncation error already set the step
  (6.2 ps in the tail, 125 ps between windows), and longer steps took more Newton iterations.
- Fix: not kept; the steps are as before.

## pfdcp read the dump loop still settling after each vctrl step
- Seen: with the resized dump loop, pfdcp at ss_cold gave spe_ps = 90 ps with 3 ns between vctrl
  levels, and seed 1013's charges did not rise with the offset.
- Cause: the bench steps vctrl by 0.125 V between levels. The dump must follow, and with Cdump
  0.66 pF it needs about 4 ns at ss_cold. The loop never sees such a step in lock.
- Fix: 6 ns between levels (GAP): 11.7 ps at ss_cold.

## The pump's start from zero outlasted the start deck
- Seen: pump bench at ss_cold: the start deck ended before the net charge settled (64 ns).
- Cause: at code 0 the dump charges from 0 V with about 15 uA into Cdump 0.66 pF, after the beta
  multiplier's own start of about 15 ns.
- Fix: the start deck runs 120 ns (start_ns 44 ns at ss_cold).
