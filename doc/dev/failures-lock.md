# Design failures: lock bench

Each entry says what failed, why, and what fixed it. Found with
`signoff sim signoff/pll.toml lock --corner tt`.

## Start placed one ring period off its stated phase error
- Seen: the first run with the reference placed inside the deck (stop at 31 ns, then resume) started
  580 ps from the loop's mean phase instead of the 400 ps asked, exactly one ring period (180 ps)
  more.
- Cause: ngspice's `compose NAME values ...` reads its list as expressions, so "0.25 -0.25" became
  one value (0.0) and every later entry moved down a place. The control block then took the
  pattern of the wrong divider edge.
- Fix: the pattern goes into `compose` shifted by +10, so no value carries a minus sign, and the
  shift is taken off where the value is used. Checked on a toy deck with known edges.

## Frequency still slewing at the end of a 0.2 us run
- Seen: same run, freq_error_ppm 204 (W = 6, whole patterns over the last 64 ns) with the loop
  otherwise settled. The phase error less the pattern crept from -42 ps to -7 ps over the last
  100 ns.
- Cause: a phase step into a type-II loop whose zero sits at fc/8 leaves a slow tail on the zero's
  time constant (R1 C1 = 180 ns). The UP charge of the step moves C1, and the ring is off frequency
  until the tail has decayed. The ring also started 296 ppm slow, because the block bench's preset
  is not the whole deck's.
- Fix: the deck now starts with the ring slower than the lock point by |lambda2| times the start
  error (lambda2 the slow root of the loop's two-state form), so the step's charge lands C1 on the
  lock point. At the pause the control block measures the ring and sets the start error to
  (1 - f_ring / f_target) / |lambda2|, held within 0.3 to 0.5 ns, which takes the block bench's
  preset error out as well.

## No frequency window left at ss_hot in 0.2 us
- Seen: `signoff sim signoff/pll.toml lock --corner ss_hot` (commit c0902ae's bench, 2026-12-20)
  stopped with "1 divider periods after settling: too few for the frequency". The step itself
  settled to a tenth in 68 ns and the phase records agree (4.57 % from the same waveform, read
  afterwards with the bench's own functions; not a signoff figure).
- Cause: at ss_hot R C is x0.64, so the zero comes up towards the fast root (a / wz = 4.8 at ss_hot,
  8.2 at tt) and the fast root slows to about 34 ns. The model's step reaches 3 ps, where the
  frequency window starts, only at the run's last edges. Read from the last 12 edges, the
  transistors' phase still drifts by about 59 ppm and the model's by 116 ppm.
- Fix, not yet run: count the run's length from the measured loop, ln(start error / 3 ps) times
  1 / |lambda1| plus 16 reference cycles for the window (about 0.26 us at ss_hot, 0.22 us at tt).

## Coarse grids stop at ff_cold
- Seen: while making the deck cheaper (short decks of 20 ns, bias, V-to-I and ring started from
  their operating point), ff_cold stopped with "timestep too small" on every grid tried from 36 to
  55 steps a cycle, at 0.08 to 11 ns. The same happened without the modulator (static P sources),
  with `rshunt = 1e12`, with `itl4 = 40` and with hysteresis in the fdiv bridge; the reported node
  was the bias's vbn or fdiv, or none. tt stopped at 76 ps on 30 steps and ran through on 40.
- Cause: not found. A full operating point (no `uic`) fails at ff_cold, gmin and source stepping
  included, because the divider's latches have none. The kit's decks need steps of about 3 ps or
  less there, as known-here.md says for ASAP7 in general.
- Fix: the grid ladder goes 40, 60, 75, 100 steps a cycle. At ff_cold 40 stops within the first
  ns and 60 runs, so the failed grid costs seconds. No intermediate grid is tried, because 55
  stopped only after the pause.

## Deck ended one edge short of its frequency window
- Seen: `signoff sim signoff/pll.toml lock --corner tt` on 40 steps, with the run's end planned
  from the model (reference edge 39), stopped with "the model's step leaves no frequency window
  within 25 ppm in this run". The same waveform needs edge 40.
- Cause: the plan took the model's step from edge 64 of the modulator's sequence and the top of
  the start range with no slow tail. The deck started at edge 3, 444 ps early, with the ring
  72 ppm slower than that start leaves no tail for.
- Fix: the plan takes the latest of the model's steps from each of the first 16 start edges and
  adds 2 reference edges.

## No frequency window at tt with the wire loads doubled
- Seen: `signoff sim signoff/pll.toml lock --corner tt --at cwire=0.3e-15` (commit 087fe4f, the
  wire-load report's run) stopped with "the model's step leaves no frequency window within 25 ppm
  in this run" at reference edge 42, where the plan had put the window from edge 27. The model's
  step kept a tail of 10 to 3 ps from edge 20 to the end.
- Cause: the ring was read three ways. The control block counted it over 20 cycles from 5 ns
  (-1961 ppm), while vctrl was still relaxing to C1 through R1 after a 3.5 mV jump at the start.
  The model was given the mean over every cycle from 5 ns to the release (-2264 ppm), and at the
  release the ring ran near -2500 ppm. The start error (306 ps) was thus about 50 ps short of the
  one that leaves the model's step without a slow tail (356 ps), and the slow tail (1/|l2| =
  155 ns) moved the spans by more than 25 ppm to the end. The same mismatch, smaller or larger,
  was in every corner's run of CI 05c634f, and the transistors' own tail set most of lock_freq
  (18 to 70 ppm).
- Fix: the control block and the model both take the ring at C1's voltage (f_ring moved by Kvco
  times C1's voltage less vctrl's mean over the counted cycles), and the start per unit ring
  offset comes from the event model (`fast_gain`), not the two-state form.

## Power deck stopped on its planned end
- Seen: `signoff sim signoff/pll.toml power --corner tt` on commit b627691 stopped at the pause
  with "indexing a scalar (plan_end)".
- Cause: the run's end went into the control block as a `compose` list of the plan's slices, and
  the power deck has a single end (3 reference edges). `compose` with one value makes a scalar,
  which ngspice will not index.
- Fix: a single end goes in as a number (commit 7c6363f).

## Start that followed the ring's offset at ss_cold
- Seen: with the start range widened to 0.7 ns (commit 09768c1) the ss_cold deck started 537 ps
  early, the start the model gives for the ring at C1's voltage (-2280 ppm), and lock_freq rose to
  123.25 ppm from the 91.18 ppm of CI e5cab68, where the same start was held at 0.5 ns.
- Cause: the held start was not what set the figure. After the step the transistors' frequency,
  read over 8 divider periods, swings to -190 ppm near reference edge 20 and recovers with about
  the fast root's time constant (-77 ppm by edge 24), so the frequency window (edges 20 to 32)
  sits on the recovery. The model's own step moves the same spans by 12.6 ppm. The swing grows
  with the start, and the larger start made it larger.
- Fix: see doc/dev/lock-notes.md, attempt 4.

## The fast corners' deck at 40 steps a ring cycle
- Seen: at ff_cold the deck stops on a time step too small within 0.08 to 0.52 ns of its start at
  4.49 ps (40 steps), and at ff_hot in CI e5cab68 at 4.37 ns. The start from the ring's operating
  point at C1's voltage did not change this.
- Tried on the ff_cold deck of CI e5cab68 (first nanosecond): gear, gear with maxord 1, trap with
  xmu 0.4 and 0.3, trtol 1, reltol 3e-3, abstol 1e-10 with chgtol 1e-13, vntol 1e-4, a first step
  of 1 ps, static P in place of the modulator. Every run stopped between 0.08 and 0.52 ns. Breakpoints
  every 3 ps over the first nanosecond moved the stop to 1.44 ns. 60 steps (3.0 ps) ran.
- Open: the fast corners keep 60 steps. ngspice cannot change TMAX at the pause.
