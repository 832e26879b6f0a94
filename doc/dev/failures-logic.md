# Failures: logic (mash111, its bench, its co-simulation)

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
- **The band search never started after a restart.** seq pulsed the search's go in the same cycle
  as the clear that drops a calibration in progress, and clear won, so the first cold start sat
  in BAND with cnt_en low. Fix: go takes priority over clear in bandsearch and pumptrim.
- **P unknown after reset.** mash111 has no reset, so p stayed X until the first fdiv edge and the
  Icarus reset test failed. Fix: pll_ctrl shows P = 6 until a flag set by the first fdiv edge.
  The same test first missed every async reset, because presetn started at 0 and never fell.
  The testbench now starts presetn unknown and drives it low.
- **Icarus refused the first testbench and trim package.** `table` (a UDP keyword) and `before`
  (an SV keyword) were used as names, and Icarus 13 has no unpacked array parameters. Fix: other
  names, and the thresholds as a function with a case in trim_pkg.
- **Lock reported at once after a write.** The testbench's wait for lock returned on the first
  cycle, before the sequencer had seen the write, which reacts two cycles later. Fix: the wait
  starts 4 cycles after the write.
- **Bench over its 3 minutes.** tb_pll_ctrl's Verilator build took 53 s, and Icarus took 91 s for
  the 2^19-edge means at W 18. Fix: tb_pll_ctrl's C++ at -O0 (30 s build, 3 s run), seeds with
  clear low bits measured over 128 edges, and the long odd-seed means under Verilator only.
- **Calibration check failed one tie.** At 20 + 0/64 on a test table, bands 11 and 12 both measured
  5 counts from the target and the lower was kept, while calib.py at mid phase saw 6 and 5. The
  count of a window depends on the ring's phase. Fix: check_calib.py replays the logic's own counts
  exactly and accepts from the table any result calib.py reaches over every counter phase.
- **Ring tables too slow.** The first generator run measured 10 cycles a point with the clock loads,
  about an hour a corner on a shared machine. Fix: 3 cycles a point, which is enough in a run
  without noise.
- **calib.py and the RTL disagreed on the neighbour window.** At ss_cold, 22 + 16/64, the search
  kept band 17 at its last step, and band 18 had been counted (359) two steps before. calib.py
  reused that count and picked 18, while the RTL counted 18 again (360), found a tie and kept 17.
  The bench's replay caught it (2 failures). Fix: calib.py now does as the RTL does and counts the
  neighbour afresh whenever the last step kept its bit.
- **Loss of lock missed outside vctrl's window (design review R27).** With the ring 15 % slow the
  tt table's band 10 still reached 5.5625 GHz near 0.54 V, and the count rule kept lock there,
  beyond the pump's compliance and the drift budget. The two loss cases stood as listed misses.
  Fix: lockdet reads vwin's comparators (vhi, vlo) and, once locked, takes 64 samples in a row
  out of the window as a loss, so seq re-bands. Both cases now pass, with cases at 63 samples, two
  runs of 63 one sample apart, exactly 64, and a phase step near the window's top.
- **The loss cases lost lock by the count, not by the window.** Once the core model took lf.sp's
  filter (C1 45 pF, R1 4 kOhm, in place of the first cut's 15 pF and 12 kOhm), the ring's speed
  set from 1.0 to 0.85 in one step slipped divider edges while the pump slewed vctrl by 0.2 V, and
  the count rule fired first. The window rule was then never tried. Fix: the ring's speed drifts
  over 4000 cycles, as temperature would move it, and the cases require a loss by the window.
- **The trim counted the ring before the preset had settled (design review R26).** pumptrim waits
  100 cycles (400 ns) after each preset, and the 4 kOhm ladder took 629.7 ns to settle to 1 % at
  ss_cold, so 4.6 % of the step was left and Kvco read 3.3 to 3.6 % low in the event model. Fix:
  a 1 kOhm ladder with a 256-fin switch and 64-fin tap gates (332.2 ns), and the logic bench fails
  when the wait is shorter than five time constants of tests/cases/preset_settle.csv's slowest
  corner.
