# Design failures: oscillator path (ring, vtoi, obuf, precnt, bias)

Short entries, cause and fix; also in doc/failures.md.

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
   aborted even so). The whole-loop deck needs the same care.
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
17. **A shorter settle broke the band table.** The first cut of the cheaper vco table waited 0.5 ns
    after every band step, bands upwards as before (signoff sim vco, tt, 2026-12-21): bands 27 and
    28 read non-monotonic (overlap_min_pct -999). Cause: a step up across a DAC segment (27 -> 28)
    settles with a 0.3 ns tail, 1.7 % off after 0.55 ns and 0.5 % after 0.95 ns, while a step down
    across it is within 0.05 % after 0.6 ns; so the old 1 ns table also read band 28 0.26 % low.
    Fix: bands visited downwards at each level, and a wait for each kind of step
    (vcolib.settle_time: 0.4 ns one band down, 0.9 ns further down, 3 ns up or after a vctrl step).
18. **Bench drift chose a band from an unsettled point.** With 0.6 ns after each band step up, the
    pick round read band 20 at vmid 0.18 % low at tt (6.4517 against 6.4634 GHz settled), and the
    6.5 GHz target took band 21 in place of 20 (the two are 48 and 37 MHz from it). Fix as in 17,
    for every drift deck.
19. **A mismatched bias has a slow start.** With the DC decks of bench vcomm reordered (level
    0.45 V first, right after the start), seed 1026 read band 31 at 0.45 V 0.9 % low in f and
    made bands 30/31 non-monotonic (tt). Cause: that seed's bias, started from 0 V, has a 10 ns
    tail (2.2 % low in current after 13 ns, 0.3 % after 33 ns); the old order hid it under the
    0.20 V level. Fix: T_START 60 ns (the deck's step is 100 ps, so the wait costs ~0.5 s).
20. **The loaded deck's first point.** Started from the operating point of the stopped ring, band
    31 at 0.20 V read 1.05 % (tt) and 2.4 % (ss_cold) slow 1.8 ns after en, and bench vco stopped
    on its 0.5 % load check. The core deck's start is within 0.1 % by then. Fix: the loaded deck
    waits LOAD_START (5.5 ns) before its first point.
21. **precnt_err = 2 at ss_cold in bench vco's gate check (pending row precnt-gate-vco).** The
    check put en's rising edge 0.2 ns plus 3.37 periods after the start, so en's phase moved with
    the check's frequency (1.2 x f_high); at 9.04 GHz en fell 0.08 period (9 ps) before a rising
    ck edge, inside precnt's gate aperture (l still falling through the pass gate when ck rises).
    The ck AND l sliver (0.02 period) was taken as a gated edge and a runt; the counter itself did
    not take it (q 4 -> 9 is the 37 ck edges while en was high). The same aperture was found by
    bench precnt's first cut (doc/dev/div-notes.md). Fix: the check's en edges sit at 0.37 and 0.66
    of a period after a rising ck edge at every frequency, as bench precnt places them; precnt.sp
    unchanged. In the loop en is asynchronous to ck, so an en edge can fall in the aperture. In
    this run the counter stayed consistent, but no row checks a window whose en edge falls there.
22. **Seed 1019 at ss_cold: no operating point, and a slow bias.** With the reordered decks,
    bench vcomm at ss_cold read bands 29/30 non-monotonic for seed 1019, and its transient check
    stopped because that seed's core had no DC solution (whole core and bias alone). Causes: its
    bias, started from 0 V, came through, but after the jump from band 0 at 0.45 V to band 31 at
    0.20 V its current stayed 10 % high 3 ns later and halved each ns; and the transient check
    started from an operating point that ngspice did not find. Fix: 10 ns after a vctrl step in
    the DC decks and in the check, and vcolib._core_ic settles a mismatched core that has no DC
    solution by a 60 ns transient from the matched operating point.
23. **vcomm's DC currents carried the capacitor's ringing.** In a trial with the DC decks'
    largest step raised from 100 to 200 ps, seed 1001 at ss_cold read its first point 0.34 %
    apart from the 100 ps run, though vring agreed to 0.1 uV. Cause: the current was read as
    i(vm), which holds Cv's current too, and the trapezoidal rule's estimate of C dv/dt alternates
    from step to step (+-4 % of the current at 100 ps steps, 245.8 / 226.8 uA) once the node has
    settled. Averaging over T_AVG (two steps at 100 ps) hid most of it, not all: the 100 ps run
    itself read 0.42 % off at that point. Fix: into the load line the current is the line's own
    current at vring's mean over T_AVG, which at 200 ps agrees with 100 ps within 0.02 %.
24. **The trapezoidal rule stopped at vcomm's band jump.** In the same trial bench vcomm stopped
    at ss_cold: seeds 1012 and 1032 hit "time step too small" at xbias.vbn 84 ps after the jump
    from band 1 to band 30 (bits 1-4 on, band0 off), at 200, 180 and 100 ps. The bench of commit
    be334f1 stops the same way at 100 and 90 ps and passes only at its third grid, 50 ps, so each
    of the two seeds costs three runs (before run, ss_cold, 2026-12-21). Delaying the bits that
    turn on by 0.1 ns cured seed 1012, not 1032, and 0.1 ns edges on every bit made it worse.
    Gear passes both seeds at 200 and 100 ps; at 100 ps it agrees with the trapezoidal rule at
    50 ps within 0.05 %, at 200 ps only within 0.25 %. Fix: a DC deck that stops at 200 ps runs
    again with gear at 100 ps (gear only there: these decks read settled values, not periods).
25. **The loaded deck without counts stopped at 3.3 ps at ff_cold.** With the loaded deck split in
    two (bench cost, third pass), the deck of the five other loaded points takes period/50 of
    its fastest point, band 16 at 0.45 V, which at ff_cold is vcolib.TMAX_STABLE (3.3 ps). It
    stopped on a time step too small at 0.57 ns, during the start from 0 V of the loads (node
    xbias.vbn), and spicerun's ladder ran it again at 2.97 ps, which passed (9189b3e, 2026-12-21).
    The stop cost under a second of CPU, since it came so early. Not changed: the ladder is the
    fix these decks already have, and the single loaded deck of before ran at 2.4-2.7 ps.
26. **The scaled DAC read every other band low in the table.** With units twelve times larger
    (working tree before 81c753e, signoff sim vco at tt, 2026-12-21) the odd bands read 0.4-0.9 % under
    a settled run (band 23 at 0.45 V: 6.8971 GHz against 6.9578 GHz after 10 ns), and the band
    steps ran 31-137 MHz. Cause: turning a unit on pulls its gate from vdd to iref, and that
    charge, twelve times the old one against the same reference diode, settles with a ~0.2 ns time
    constant; the table waited 2.5 cycles (~0.4 ns). Fix: 6 cycles after one band down and 7
    across a segment (vco.SETTLE_BAND, SETTLE_SEGMENT), 1.1 and 1.3 ns in vcolib.settle_time. The
    steps now run 67-138 MHz and the table's CPU rose from 115 to 141 s at tt.
27. **ring_table.py could not run on cells with junction areas.** Its temporary signoff
    configuration copied the [spice] section by hand and had no include of spice/junction.inc, so
    every deck stopped on an undefined jarea at all three corners (2026-12-21). Cause: the junction
    rule came into signoff/pll.toml after the generator was written. Fix: the generator takes the
    project configuration's [spice] includes (3f4be20).
