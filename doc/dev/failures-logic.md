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
