# Design failures: loop model and bench `loop`

Each entry: what failed, why, what fixed it (or what would). Found with
`signoff sim signoff/pll.toml loop --corner C`.

## Loop gain +22.6 % at ff_hot after trim; forced x1.2 gives 16.76 MHz (2026-12-20)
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

## Loop gain -18.2 % at ss_cold after trim; forced x0.8 gives 6.71 MHz (2026-12-20)
- Seen: bench loop at ss_cold: gain error -8.5 to -18.2 % over N = 20..26; bw_min 8.67 MHz (row
  met), but with the forced x0.8 of design review R1 bw_min_g08 6.71 MHz, under the 7 MHz of bw_low.
- Cause: the pump's current at ss_cold is 10.7 % under its V/R scaling (38.5 uA at code 8 against
  43.1 uA), the mirror error of the entry above with the other sign; quantisation adds up to -6 %.
- Fix: not made; the same as above (pump within +-4 % of V/R over corners). The two entries
  together: the pump's corner spread (-11 .. +17 %) takes the whole +-20 % gain budget, which
  allotted it +-4 %.

## PFD and gain-curve decks stop at 1 ps and 2 ps steps (2026-12-20)
- Seen: blocklib's PFD deck (bias, pfd, pump into a held vctrl) stopped at tt with a time step too
  small, at 5.99 ns with TMAX 2 ps and at 11.5 ns with 1 ps; 0.8, 1.5 and 3 ps ran to the end.
- Cause: Newton fails at one time point on the inverter pairs' fast edges, and which grid meets
  it is a matter of where the points fall, not of the step's size.
- Fix: the decks try a list of grids in turn (blocklib GRIDS, GRIDS_GAIN), as the lock deck does.

## Fractional spur -32.9 dBc at tt against the stretch row's -40 dBc (2026-12-20)
- Seen: bench loop at tt: the largest line is -32.93 dBc at 3.906 MHz at 22 + 1/64 (-34.05 at
  2/64, -33.31 at 63/64). Without the pump's bend the same sequence gives -62 to -63 dBc.
- Cause: the pump's gain curve is bent at zero. Near zero UP and DN both give about 62 uA, but a
  400 ps DN pulse delivers 35.1 fC (88 uA) against 26.0 fC (65 uA) for a 400 ps UP pulse. During a
  DN pulse the UP current runs into the dump alone, the dump rises, and the replica servo, whose
  output device is the DN sink, raises DN. The modulator's phase pattern spans about +-360 ps at the
  PFD, so the bend folds its shaped error down to NFRAC x 250 MHz / 64.
- Fix: not made (spice/cp.sp is not the loop's file). Two ways would do it: hold nb during a DN
  pulse (sample the servo's correction while both currents flow in the dump), or shift the loop's
  operating point off zero with a small constant bleed so every pulse is an UP pulse of the same
  sign. A DAC into the pump that cancels the quantisation error is the specification's later option.

## Band search frequencies taken before vctrl had settled (2026-12-21)
- Seen: a core deck at tt stepped band 10 to 11 at vmid, then vmid to vlo, then vlo to vhi, and
  the frequency over five cycles was read at several delays after each step. After a band step it
  was within 18 ppm at 1 ns. After the vctrl step to vlo it was still +1137 ppm at 1 ns, +213 ppm
  at 1.5 ns and +27 ppm at 2 ns. The earlier search (vcolib.sweep, 1 ns after every step, bands
  visited one at a time) gave band 10 at vlo 5.0429 GHz where the settled value is 5.0278 GHz
  (+0.30 %), which moved that band's Kvco by 1.7 %.
- Cause: a vctrl step moves the V-to-I's input and its loop settles in about 2 ns, slower at vlo,
  while a band step only moves the DAC current.
- Fix: blocklib visits the points a vctrl level at a time (two vctrl steps a deck) and waits 2 ns
  after a vctrl step and at a deck's first point. A first try waited 0.8 ns after a band step at
  vmid and vhi and counted three cycles: band 12 at vhi came out 700 ppm low after a step up from
  band 10 (6.1834 GHz against 6.1876-6.1878 GHz in three other runs), and N = 23's Kvco 0.7 % low.
  Band steps now wait 1.2 ns and two cycles are counted, which costs the same time.

## Gain-curve deck stopped at its own end time at 3 ps steps (2026-12-21)
- Seen: blocklib's gain-curve deck at tt stopped with a time step too small at exactly its end
  time, at 45.5 ns (eleven offsets) and at 37.5 ns (nine), after every measure had been taken, and
  was rerun at 1.5 ps (about 120 s more). The same deck ran to 37.6 ns at 3 ps and to 37.5 ns at
  2.5 ps.
- Cause: not found. The last step before the end shrinks to about 1e-16 of the end time, so it
  looks like a rounding of the final step rather than the circuit.
- Fix: the deck ends 0.4 ns after the last window in place of 0.5 ns, and GRIDS_GAIN tries 3 ps,
  2.5 ps, 1.5 ps and 0.8 ps in turn.

## A deck's first point is read before the ring's start has settled at ss_cold (2026-12-21, open)
- Seen: a core deck at ss_cold started from its operating point at band 12 and vlo read the
  frequency -8794 ppm off at 3 ns (the wait blocklib gives a deck's first point) and -1467 ppm at
  4 ns, against its mean over 4 to 6 ns. A band step later in the same deck (12 to 14 at vlo) was
  within 56 ppm at 1.2 ns. At tt the same start was within 28 ppm at 3 ns.
- Cause: the operating point is taken with the ring stopped, so the running ring's current moves
  vring, the V-to-I and the bias's slow divider node once it starts; cold and slow, that takes
  about 5 ns.
- Effect: each round's first point is the lowest band at vlo, N = 20's at ss_cold (f_lo 4.4892
  GHz), which may read up to about 1 % low and its Kvco a few % high. The worst rows at ss_cold
  come from N = 26, so the printed figures do not move; the search before this work had the same
  start.
- Fix: not made. A longer first wait (about 5 ns, some 10 s of CPU a corner) or a first segment
  that is not measured would cure it; the loaded point and its core twin start alike, so their
  ratio is not affected.

## Gain curve at 5 ps steps moved the spur by 0.9 dB (2026-12-21)
- Seen: with the gain-curve deck's first grid at 5 ps (2 ns between edges), bench loop at ff_cold
  gave frac_spur_dbc -36.18 against -35.26 on be334f1, and single ratios moved by up to 2 dB. The
  charge at zero offset was -0.163 fC against -0.052 fC; at 4 ps it was +0.010 fC.
- Cause: the spur folds through the curve's bend within 60 ps of zero, and a few hundredths of a
  fC there move it by a dB. The 2 ns spacing is not the cause: at 3 ps the curve matched the 4 ns
  deck's within 0.07 fC and the tt spur to 0.01 dB.
- Fix: the deck stays at 3 ps (GRIDS_GAIN), which costs about 10 s a corner more than 5 ps.

## Load ratio read 1 ns after the twins' start (2026-12-21)
- Seen: the loaded point and its core twin, each waiting 1 ns in place of 2 ns after the ring's
  start, gave a ratio of 0.99900 at tt against 0.99975 at 2 ns and 1.00017 at 4 ns (same band 18,
  reltol 3e-3; 0.99921, 1.00022 and 1.00062 at the default reltol).
- Cause: the loads do not scale the start-up transient alike, so the twins' settling errors do not
  cancel. Even at 2 ns the ratio is good to about 400 ppm only.
- Fix: the twins keep SETTLE_LONG. A ratio error of 400 ppm moves vlock by about 0.5 mV and leaves
  Kvco and the count difference alone.

## Band search without the neighbour's run cost as much as it saved (2026-12-21)
- Seen: a search that estimated the neighbour's frequency from the three nearest measured bands
  and ran it only on a close call (within 0.3 of a step) ran 24 points in its first round against
  31, but needed a third round at tt (61 ns in all against 65 ns, with one more operating point).
  A band moved by 0.4 of a step on a ring table also fooled it (N = 23 picked band 12).
- Cause: each round costs a start from the operating point and two vctrl steps (about 6 ns), and
  a close call that the neighbour wins needs another round for its vlo and vhi.
- Fix: reverted to the search that runs the neighbour at once. tests/test_blocklib_search.py keeps
  the table cases, three of them with a band moved by a quarter of a step.

## Noise kicks at 3 ps steps (2026-12-21)
- Seen: the kick runs at 3 ps in place of 2 ps gave a kick fit residual of 0.032 ps against
  0.002 ps, vring's sensitivity 0.126 rad/fC against 0.147 (0.144 from Kvco / gm), and the ring's
  jitter 2.00 ps against 1.85 ps.
- Cause: a node kick moves the edges by about 0.4 ps, and the edge times interpolated on a 3 ps
  grid carry errors of a few hundredths of a ps, which is several per cent of each shift.
- Fix: the kick run stays at 2 ps (noiselib STEP). The cost came down by running both kinds of
  kick in one transient with fewer kicks instead.

## Loaded ring deck stopped at 4.05 ps at ff_cold (2026-12-21)
- Seen: bench loop at ff_cold, bl_lock_loaded did not reach its end at the new ring step (4.05 ps)
  and ran again at 2 ps, 15 s more.
- Cause: a time step too small at one time point, as for the other ASAP7 decks (see above).
- Fix: GRIDS_RING tries 3.7 ps and 2.7 ps before 2 ps.
