# Design failures: charge pump (gain tracking and gain curve)

## Pump current 16 % over its V/R scaling at ff_hot
- Seen: code 9 gave 93.9 uA at ff_hot against 61.5 x 1.3125 = 80.7 uA (pump bench), and the loop's
  gain error after trim reached 20.2 % there (limit 20 %). ss_cold was 10 % under.
- Cause: each of the four weak-inversion mirror stages had its output at a larger Vds than its
  diode, by vdd - Vgs(n) - Vsg(p), which is 0.18 V at ff_hot against 0.08 V at tt. Every stage
  added 3-4 %. Longer devices moved the error by less than 2 %.
- Fix: slvt cascodes on every mirror device of the code DAC, so each diode and its outputs work at
  the same Vds. ff_hot is now +7.6 % and the gain error 12.74 %.

## Cascodes at the same fin count left the mirror nodes at 3 Vt
- Seen: with cascodes of equal fins the drains under them sat at 0.08-0.10 V, and the output and
  diode sides differed by 8 mV at ff_hot. The stages still added about 2 % each.
- Cause: at 2.7 Vt of Vds the current depends steeply on Vds, so the cascodes' own DIBL reached
  the mirror devices.
- Fix: cascodes with six times the fins (0.13-0.16 V under them). The residual is under 1 % a
  stage.

## Larger dump capacitor did not straighten the gain curve
- Seen: a 400 ps DN pulse gave 35 fC against 26 fC for UP (tt, code 9). Cdump 0.33 to 1.32 pF
  gave 34.1 against 26.1 fC (dev deck).
- Cause: during a DN pulse UP flows alone into the dump, and even 20 mV there swings the dump
  loop's pair, whose input range is a few nVt. The trim rises with the pulse whatever the
  capacitor. With the trim frozen the curve is symmetric (24.1 against 24.6 fC).
- Fix: holding the trim while either pulse is on straightened the long pulses (next two
  entries), but it was not kept.

## Trim hold with full-size dummies left DN 13 % low
- Seen: 1-fin hold switches with 1-fin dummies gave -20.9 fC for a 400 ps DN pulse against
  +24.8 fC for UP (tt, dev run).
- Cause: a dummy of the switch's size takes back its whole channel charge and twice its overlap
  charge, while the switch leaves only about half of each on the held node, so the net kick
  reversed and raised Ntr's gate.
- Fix: 2-fin switches with 1-fin dummies: -24.36 against +24.35 fC.

## Trim hold made the fractional spur worse
- Seen: with the hold (2-fin switches, 1-fin dummies) the loop bench at tt gave frac_spur_dbc =
  -34.09 against -35.38 without it, although 400 ps pulses matched (-24.47 against +24.41 fC).
- Cause: within 20 ps of zero the DN side's slope was 77 uA against 67 uA on the UP side. The
  switches kick Ntr's gate at both edges of every pulse, and in a 30-50 ps pulse the kicks do not
  cancel, so the kink moved to zero, where the modulator's phase spends most of its time.
- Fix: none kept (spice/cp.sp has no hold). A hold must not take charge from the trim node.

## Pump current 40 % off nominal under mismatch (design review R21)
- Seen: over the seeds 1001..1032 (bias and cp mismatched) UP at code 8, tt, 0.325 V spread with a
  sigma of 40 %, 24 seeds had a code step over 20 % and 13 were not monotonic.
- Cause: five mirror stages between the V/R loop and the UP source (2-fin amplifier, 8-fin copies,
  the 4-fin ibn diode, the code DAC's 1- to 35-fin mirrors), all near weak inversion, where each mV
  of threshold offset moves the current by 2.5-4 %.
- Fix: two stages. bias's pass device (1024 fins, 0.14 V of source degeneration) is copied directly
  by the code DAC's degenerated segments, so a mV costs about 0.6 % there, and the pb diode and UP
  source carry 27648 and 13824 fins. Bench icpmm now reads 1.8-2.5 % worst (doc/dev/cp-notes.md).

## A 16384-fin lvt diode leaked at ff_hot
- Seen: with pb diode and UP source as pmos_lvt l=42n at 16384 fins, the code table at ff_hot
  collapsed to a span of 3.0 (code 0 at 85 uA against 26 uA expected).
- Cause: at 1.6 nA a fin the diode needs a Vsg of about 20 mV at ff_hot, below 4 kT/q, so it is
  far from saturation while the UP source, at 0.4 V of Vsd, is not. The current density must stay
  above what a fin leaks at Vsg = Vsd = 0.14 V and 125 C.
- Fix: pmos_rvt at l=168n, which leaks about 5 times less per fin than lvt, and the self-cascode
  below, which holds the UP source at the diode's Vsd.

## The UP source's drain capacitance turned the dump offset into charge
- Seen: with the 13824-fin UP source steered directly, pfdcp gave spe_ps = 60 ps at tt.
- Cause: su toggles between the dump and vctrl, and the dump sits a few mV from vctrl (sigma 8 mV
  over the seeds). su had grown to about 0.5 pF, so each pulse moved several fC into vctrl.
- Fix: a self-cascode (slvt, 432 fins, gate on pb) between the UP source and the switches. Its
  lower threshold keeps the UP source at about 0.12 V of Vsd at every corner, and su is now the
  cascode's drain. The dump loop's devices were enlarged (offset sigma 8.6 to 4-7 mV).

## The cascoded UP source made the dump loop ring
- Seen: seed 1013 at ss_cold kept a 30 mV, 1.9 ns oscillation on the dump after a vctrl step, and
  the dump loop's phase margin was -1 degree for that seed (35 degrees nominal).
- Cause: with the cascode the UP source no longer loads the dump, so the loop gain doubled and the
  crossover moved to 500-600 MHz, near the pole of the UP source's drain behind the cascode. The
  cross-coupled load (gain x2.7) raised the gain further for some seeds.
- Fix: cross-coupled pair at 2/8 of the diodes (gain x1.33) and Cdump 0.66 pF: 50 degrees for
  seed 1013, 67 nominal (ss_cold, dev AC runs of the dump loop).

## The pump's V/R loop left the amplifier's output floor too high at ss_hot
- Seen: va sat 38 mV under vr at ss_hot and Iref ran 9 % high.
- Cause: the amplifier's NMOS loads dropped 0.13 V across their degeneration at 125 C, and the pass
  device's gate needs only about 0.25 V there, so the output could not pull low enough.
- Fix: 1.5 kOhm x rfac of load degeneration (about 30 mV).

## The 32-seed operating points found no solution at ss_cold
- Seen: the first icpmm decks (bias and 16 pump copies a seed) failed at ss_cold for some seeds,
  gmin and source stepping both ending at xu.pb or xb.vbn. A .nodeset from the nominal deck made
  it worse.
- Cause: numerical. Newton never converges directly on the bias cell, and some mismatched decks
  also defeated the stepping.
- Fix: .options rshunt=1e10 in the bench's decks (70 pA at most against microamperes, under 1e-5
  of any current read), the bias's nominal node voltages as a .nodeset, and the pumps of the DN
  reading in a deck of their own. Every seed then solves with one gmin stepping.

## A large V/R loop disturbed the ring in the noise deck
- Seen: with ibn taken from the pump loop's 1024-fin pass device, the loop bench's ring jitter
  rose from 1.5 to 3.4 ps at tt and its kick fit residual from 0.002 to 0.09 ps.
- Cause: the noise and lock decks start bias from its operating point with uic. The large devices'
  charges start unsettled, and the pump loop took about 3 ns to recover, so ibn, vtoi's Ib and the
  ring's frequency drifted during the kicks. The pump loop's 80-fin tail also kicked vbp.
- Fix: ibn keeps the first cut's small V/R loop (it settles in 0.2 ns from that start), and the
  pump loop's tail takes vbp through 20 kOhm and 20 fF. rj_int_ps returned to 3.47 ps.
