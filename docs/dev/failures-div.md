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
  24, 32 and 36 GHz, where mout and ckd line up differently. Not fixed: 28 GHz is 2.3 x the
  12 GHz rating. A faster retime would need a stronger master input stage.
