# Failures: divider path (div23t, div23, mmd, retime, bench mmd)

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
- **Counted periods one place off at three crossings.** The P state machine stepped on every fdiv
  edge from time zero, and the runs were cut to the periods each check needs, with the start-up
  of tt. At ff_hot-vdd-0.665, ff_hot-rfac-1.2_cfac-1.2 and ss_hot-vdd-0.735 a glitch fdiv edge at
  power-up (0.01 ring cycles) stepped it once more before the count began, so the 5 GHz run held
  P 0 and 8 instead of 0 and 15 and the bench stopped. The divider counted right. Fix: the state
  machine is held in state 0 until it is armed, and a done output ends the run after the last
  counted edge (benches/mmdlib.py). Armed at the first load after 2 ring cycles, the ff_cold
  12 GHz run still failed: its power-up state gave a load at 6.1 cycles, an fdiv edge 0.2 cycles
  later and then an 8-cycle period, so the count would have started inside the power-up. The
  state machine is now armed at the second load, after one whole divider cycle.
- **Time step too small at ff_cold-vdd-0.665.** The 5 GHz run stopped at 4.55 ns with the pulse
  ck and a 4 ps ceiling (tck/50). With the smooth ck every ff_cold run still stops during the
  power-up at a 4.5 ps ceiling. Fix: each run goes through spicerun.run_ladder (4.5, 3.3, 2.5 ps);
  at ff_cold the runs pass at 3.3 ps.
