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
