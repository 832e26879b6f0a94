# Design failures: vctrl window comparator (vwin) and its bench

Each entry: what failed, why, what fixed it. Found while designing (dev decks and
`signoff sim signoff/pll.toml vwin`).

## Time step collapses at the lower comparator's sampling edge
- Seen: every transient with the first cell stopped on a collapsing step a few ps after clk fell,
  with the trouble reported at the clock driver (ck1), at any largest step from 20 to 100 ps.
- Cause: a 16-fin tail fed a 64-fin PMOS pair at 0.5 V of gate drive, so the pair's drains rose by
  about 0.1 V/ps at the start of each evaluation. A deck without the lower comparator ran.
- Fix: tails of 4, later 8 fins, which limit the integrating current. The decks also hold the step
  near 5 ps over each edge (pumplib.step_limit, gear).

## Offset row met, decision row missed, with 64-fin pairs
- Seen: vwin_offset_max_mv 12.19 mV at tt (limit 15) but vwin_errors 2: every seed beyond 10 mV
  fails one of the levels 10 mV inside or outside its edge. Sigma 4.0 to 4.2 mV a edge.
- Cause: the pair alone gives 3.5 mV sigma at 64 fins, the 8-fin latch pairs another 1.5 mV (runs
  with mismatch on one group of devices only).
- Fix: 192-fin pairs and 16-fin latch pairs, 2.3 to 2.4 mV sigma at tt.

## Kickback three times larger with the larger pairs
- Seen: 0.65 fC a sample into vctrl at 0.20 V with 64-fin pairs (283 uV at 250 MHz on vctrl, about
  -50 dBc of spur at the 5.4 GHz/V of band 31); three times the fins would have given about -41 dBc.
- Cause: the tail and drain swings of the input device couple through its gate capacitance, and
  the two comparators cancel each other only near the middle of the window.
- Fix: a dummy of each vctrl input device with its channel on the opposite clock (Nhc, Nlc). With
  64-fin dummies on 64-fin pairs the charge fell to 0.03-0.06 fC. The two dummies must have equal
  fins: with 256 and 192 the overlap charges no longer cancel and 1.4 fC was left.

## Dummies on the taps narrowed the window
- Seen: with dummies on the tap inputs too (and 0.5 pF taps) a matched cell's thresholds sat 4 to
  7 mV inside the window (tt and ff_cold, slow ramps up and down).
- Cause: a dummy moves its node at the clock edge, before the pair's own kick, while the decision
  is being made; on a tap with a third of C2's capacitance that step was several mV.
- Fix: no tap dummies; each tap carries C2's capacitance, so a kick moves both inputs alike. The
  matched thresholds then sat within 0.75 mV of their targets.

## Bench: taps off by several mV at the first samples
- Seen: at tt a matched cell read 1 mV below its threshold as above it for the first four samples,
  and the bisection's first decision decided a third of the seeds (thresholds clustered at the
  target's neighbouring bins).
- Cause: under uic the devices' inner nodes start at 0 V, and the first step kicked the taps by 5 to
  10 mV, which settle with the taps' time constant (15 to 33 ns over the corners). An operating
  point instead was singular at the dummies' inner nodes (drain and source on one node), and with
  16 copies gmin and source stepping failed.
- Fix: the clock stays high (both comparators in reset) for 150 ns before the first sample. The
  decks' time step grows while nothing switches, so this costs about 2 CPU-seconds a deck.

## Bench: a probe's step not yet on vctrl at the next sample
- Seen: after the 0.25 V step from the lower to the upper edge a matched threshold read about
  0.8 mV low; every bisection step left 1.7 % of itself behind.
- Cause: the step reaches vctrl through C2 less the cells' ~40 fF of input, and the rest settles
  through R1 (5.6 ns).
- Fix: one deck an edge, and 1 kOhm in place of R1 in the search decks (0.4 % left).

## Bench: a control-block comparison written with ">"
- Seen: every search went one way, and a file named "0.3500" appeared in the run folder.
- Cause: in a .control block ">" redirects a command's output, so `let d = x > 0.35` assigned x.
- Fix: the comparison is written `gt`.
