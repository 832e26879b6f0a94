# V-to-I and bias: design notes

The ring is fed by vtoi, which mirrors a reference diode into a base and a 5-bit band DAC. The
diode carries bias's iref plus the fine current of a flipped-voltage-follower V-to-I, so the fine
range is the same share of f in every band. This note describes the cell and covers the attempts
at two rows, random jitter in integer mode (rj_integer) and drift in lock (lock_drift).

## Design

The current into vring is the sum of a base of 17 units and the band DAC's units, all PMOS mirrors
of the reference diode Npd behind one common cascode Ncas. Npd carries bias's iref (~0.35 mA at
tt) plus the fine current, so every unit scales with vctrl by the same share.

| Part | Devices | What sets the size |
|---|---|---|
| fine V-to-I | M1 (slvt, 432 fins), Rf {1.39k*rfac}, Mp and Mo (slvt, 240 fins, l=42n), Cc 30 fF | M1 carries a fixed Ib, so x = vctrl - Vgs1 follows vctrl at unity gain and Rf turns it into x/Rf. Mp supplies x/Rf - Ib and Mo copies it 1:1 into the fine diode Nfd, whose twin Nfo sinks it from iref. |
| Ib | Nib (slvt, 21 fins, l=168n) on the diode's gate | ~18 uA at tt. It mirrors Npd, so it needs no ibn and starts with iref. |
| reference diode | Npd (slvt, 576 fins, l=168n) | bias's iref plus the fine current, 0.45-0.7 mA over the corners |
| units | 96 fins at l=168n, 1/6 of the diode's fins | a unit is ~1/6 of the diode's current; 96 fins give a threshold sigma of 2 mV |
| base | 17 units | band 0 at the window's middle near 5.0 GHz at ss_hot |
| band DAC | band1..0 binary (1 and 2 units), band4..2 thermometer-coded into seven 4-unit segments s1..s7 | the worst step (4k+3 to 4k+4) switches 3 units off and 4 on |
| cascode | Ncas, 48 units' width at l=42n, gate on iref | the units see Vsd = Vsg(Npd) - Vsg(Ncas), whatever vdd |

The DAC switches gates, not currents. A segment's gate goes to iref through NMOS passes gated by
the band bits and to vdd through PMOS pull-ups, and the AND and OR terms are built by chaining to
another segment's gate node rather than by stacking devices. A stack's middle node floats when
both of its devices are off, and the operating point then failed at ss_cold. So an NMOS may pass a
gate node only where that node is at iref whenever the pass decides the state, and a PMOS only
where it is at vdd. s4 = b4 drives the chains (gs4 is at iref iff b4), s2 = b4 + b3 and s6 = b4 b3.
The one remaining stack (s5's pull-up) has its middle node held by Nk5. iref sits at ~0.3-0.46 V,
so an slvt pass with its gate at vdd conducts. The passes carry no DC current, only the gate
charge at a band change. Their channel resistance sits in series with the units' gates, so they
are sized with their units.

The units' gate charge is also why a band step takes ~1 ns to settle. Pulling a unit's gate from
vdd to iref dumps its charge into iref, which the diode restores with a time constant of ~0.2 ns
(16 to 15 at ff_hot: 3.3 % off at the step, 0.08 % after 0.97 ns). The benches wait for it
(vcolib.settle_time, vco.SETTLE_BAND).

Mismatch scales with fins only (20 mV / sqrt(fins)), so the units have 96 fins: ~2.3 % of a
unit's current at gm/I ~11 /V, against ~16 % for the 2-fin units of the second cut.

## Random jitter (rj_integer)

### Third pass: the ring's power and what the V-to-I can give

The ring was scaled nine-fold for its own noise (doc/dev/vco-notes.md, fifth cut), and with it
the units, base and cascode. A unit's relative current noise falls as its current rises, so the
units, which had 26 % of vtoi's variance at 6cfcf23, now have about 7 %. What is left is the
reference chain, which was not scaled with the ring: bias's iref, the reference diode and the fine
path.

What changed and why:

- Ib mirrors the reference diode (Nib on iref) in place of the V/R reference. Ib's noise went
  1:1 into the fine current, and through ibn it carried the V/R loop's noise too (~13 % of the
  variance). Nbn and Npb are gone, so vtoi has 48 devices.
- Mp and Mo are slvt, 240 fins, which moves them out of deep weak inversion (gm/I 29 to 22 /V at
  tt). Their Vsg cannot grow much, because at ss_hot and vctrl = 0.45 V M1 is left only ~60 mV
  of Vds under y.
- Rf is 1.26 kOhm (doc/dev/failures-vtoi.md, entry 8).
- bias's Vgs/R loop (Nc1, Nc2, Ncz, Ncy, Nci, Noc and Rc) runs at four times its current, every
  device at its old density, so iref, its temperature move and its supply move are unchanged
  (dev, ss_hot at -40 and 125 C: the ring's frequency at band 13 agrees within 0.002 %). Its share
  of the variance fell from ~25 % to ~6 %, for 0.3 mW more in bias.

Dev .noise of bias and vtoi at the lock point (band 10, vctrl 0.325 V, vring held at its running
mean, tt, 914627f), each device weighted through the loop at fc 7 MHz; the total of this deck is
1.858 ps, against 2.991 ps for the same deck on 6cfcf23:

| Group | Share of the variance |
|---|---|
| fine V-to-I (Mo, Mp, Nfo, Nfd, Rf, M1) | 32 % |
| beta multiplier, through Nptat and Nci | 23 % |
| reference diode Npd | 20 % |
| bias's Vgs/R loop and output follower (Rco, Nf2, Ncz, Ncy, Nc1, Rc, Nc2) | 16 % |
| units, base and cascode | 7 % |
| Ib (Nib) | 3 % |

The loop bench gives:

| Run (loop bench at tt) | rj_int_ps | V-to-I and bias | ring | pump and PFD | R1 | rj_frac_ps | CPU s |
|---|---|---|---|---|---|---|---|
| 6cfcf23 (as given for this work) | 3.463 | 2.954 | 1.487 | 0.882 | 0.528 | | |
| 13c72f8 (vtoi only) | 2.442 | 2.092 | 0.740 | 0.874 | 0.522 | 5.522 | 80 |
| 914627f | 2.277 | 1.878 | 0.787 | 0.874 | 0.521 | 5.453 | 82 |

The rows are `signoff sim signoff/pll.toml loop --corner tt`, 2026-12-21. Their ring line is the
present estimate, which reads L(1 MHz) = -89.3 dBc/Hz at 0.72 mW of the ring's own power on
914627f, a FOM of -165.5 dBc/Hz, at the -165.2 dBc/Hz limit; at -160 dBc/Hz the ring would give
~1.5 ps and rj_integer ~2.6 ps. The other rows of the 914627f run are bw 10.50-11.20 MHz, peaking
0.934 dB, gain error 3.57 %, lock time 3.696 us and frac_spur -39.89 dBc.

The V-to-I and bias stay at about twice their 1.0 ps allotment. What is left has no cheap fix:

- The signal path (fine V-to-I, Npd, the units, ~60 % of what is left) cannot be filtered: the
  fine current joins iref in Npd, so a corner low enough to help would sit inside the loop. Each
  of its stages adds a relative current noise of about 4kT gamma (gm/I) / I. Npd alone, at
  ~0.5 mA and gm/I ~13 /V, gives ~0.8 ps. To bring the chain to ~1 ps every signal-path stage
  would need four to five times its current (the diode ~2.5 mA), beyond the 2 mW that the ring,
  V-to-I and DAC share, or a gm/I under ~4 /V, which needs ~0.4 V of overdrive that 0.665 V does
  not leave above vring.
- The beta multiplier's share reaches iref through Nptat and Nci. It carries no signal and could
  be filtered, but every filter tried held iref or Ib off for 0.2 to 2 us after en
  (doc/dev/failures-vtoi.md, entry 6), and the sequencer gives the bias 0.2 us. A filter with a
  start-up bypass (a switch across its resistor, closed while the bias starts) would need a start
  signal that bias does not have today.

### Second pass

#### What set the noise

Before this change the loop bench gave 7.04 ps at tt against 4 ps, and the V-to-I and bias gave
6.73 ps of it. We looked at the current noise into vring with a dev .noise deck of bias and vtoi at the
N = 22 lock point (band 10 and 12, vctrl 0.32 V, vring held), referred to vctrl through the
measured gm, and weighted each device by a loop high-pass at 7 MHz. Every source was white from
10 kHz up (flicker under 1 %), so the weighting does not change the shares:

| Group | Share of the variance |
|---|---|
| bias (Vgs/R loop, its start current, the output follower) | 37 % |
| fine V-to-I (Mp, Mo, Rf, M1, fine diode and twin) | 29 % |
| reference diode Npd | 11 % |
| Ib and its mirror | 11 % |
| band DAC passes (Nt2b, Nt3b and others) | 7 % |
| units, base and cascode | 6 % |

The total, ~107 nV/rtHz at vctrl, was spread over many stages. Each one copied its own noise at
a few to ~60 uA, while the ring runs at ~150 uA.

#### Why there is no filter on the DAC's gate line

The planned fix was a series R and a gate capacitor on the DAC's gate line, bypassed while
hold = 1. It does not fit this vtoi. The fine current joins iref in the reference diode, so the
gate line carries the control signal in lock. A corner low enough to help (~0.3 MHz, a decade
under the 7 MHz unity-gain frequency) would put a pole inside the loop. A filter on bias's own
output, which does carry no signal, would need ~1 us to settle. The lock bench starts every node
at 0 V with hold = 0 and has no calibration phase, so it would run its 0.2-0.3 us with iref far
from its value. Neither cell has a hold port either, and adding one changes pll.sp and the
benches of other tracks.

#### What was done

We cut the noise where it is made (ad2bf72, spice/vtoi.sp and spice/bias.sp):

- The reference chain runs at six times the current the band plan needs. bias's output follower
  (Nf2 72 fins, Rco 433 Ohm), the reference diode (Npd 576 fins) and the fine path (Mp, Mo 720
  fins, fine diode and twin 144 fins at l=336n, Rf 1.667 kOhm) keep their current densities, so
  every node voltage and the tuning curve stay as they were, and each stage's noise share falls
  sixfold. The units are unchanged.
- Mp:Mo is 1:1 instead of 1:3, since a 1:3 copy tripled Mp's noise. Ib is 18 uA (three times
  the scaled 6 uA) so that the fine offset is the old 3 Ib. M1 has 432 fins, and Cc is 30 fF.
- The Vgs/R loop runs at ten times its current (Rc 3.7 kOhm) and the beta multiplier at five
  (Rs 10 kOhm), so their noise in iref falls by those factors.
- The DAC passes have 8 and 16 fins. A pass's channel resistance is in series with its units'
  gates, and its thermal noise reached the ring.
- Npb and Nib are at l=168n, for strong-inversion noise in Ib.

The vctrl steps settle as fast as before or faster (dev transient with vring held: 0.1 % after 0.44-1.07 ns against 0.88-1.95 ns
at tt). From a uic start the current into vring behaves as it did before the change. The
reference chain now draws about 0.6 mA more from vdd (about 0.4 mW, see the oscillator bench
below), far under the power row's 20 mW.

| Run (loop bench at tt) | rj_int_ps | V-to-I and bias | ring | pump and PFD | R1 | rj_frac_ps | CPU s |
|---|---|---|---|---|---|---|---|
| before, ab10811 | 7.043 | 6.733 | 1.845 | 0.807 | 0.467 | 9.282 | 1093 |
| after | 3.651 | 2.994 | 1.868 | 0.808 | 0.468 | 6.901 | 1349 |

Both rows are from `signoff sim signoff/pll.toml loop --corner tt` on 2026-12-21. The "after" run
used the working tree of ab10811 with the cells that ad2bf72 commits. The other rows of that run are
bw 10.52-11.41 MHz, peaking 0.93 dB, lock time 3.71 us and gain error 5.3 %, against 10.20-11.49,
0.95, 3.72 and 5.9 % before. frac_spur (a stretch row, missed before) reads -34.93 dBc against
-35.26. The V-to-I and bias are still over their own 1.0 ps allotment. The units and base are now
the largest part of the rest (~35 % of it), and only a lower gm/I in the units would cut that.
That costs headroom under vring.

Note that the loop bench takes gm from two operating points 10 mV apart. At the default
tolerances that figure moves by a few per cent between otherwise equal decks, and the V-to-I's
share goes as 1/gm^2.

## Drift in lock (lock_drift)

### ss_hot: the Vgs/R loop's follower in triode

At ss, -40 C, rfac 0.8 and 0.665 V, bias's follower M2 (Nc2) had only 25 mV of Vds (cz 0.302 V,
cx 0.277 V), so cy rose and iref was 6.7 % higher than at 0.735 V (dev DC deck of bias into a
fixed 0.35 V). That is the condition that set ss_hot's margin. The CTAT diode and its copy (Ncz,
Ncy) now have 160 fins, so M2 keeps ~0.1 V. At that condition iref now moves 0.2 % over the supply
span. Elsewhere iref at 25 C and its fall over temperature change by under 1 %.

### ff_cold: the old V-to-I did not settle in the bench's window

Run with the same cells, ff_cold gives 40.6 mV. The cells of ab10811 give -80.1 mV, and most of
that figure came from points that had not settled. The drift bench reads each vctrl level 2.5 ns
after the step. At ff, 125 C, 0.665 V and rfac 1.2 the old V-to-I needed 2.4-3.2 ns to come within
0.1 % with vring held. The new one needs 0.6-1.3 ns, because its Ib and M1 carry 18 times the
current into about eight times the capacitance at y. Band 31 at that condition read:

| Cells | f at 0.20 / 0.341 / 0.45 V, drift bench (GHz) | f at 0.20 / 0.341 / 0.45 V, 8 ns settled transient (GHz) |
|---|---|---|
| ab10811 | 5.253 / 6.178 / 6.388 | 5.502 / 6.176 / 6.649 |
| ad2bf72 | 5.568 / 6.223 / 6.683 | 5.570 / 6.223 / 6.684 |

With settled points the old cells would have needed about 0.42 V for 6.5 GHz + 4/64 there,
inside the window. The settled figures come from a dev deck of bias, vtoi and the ring with ck's
4 fF stand-in. We did not check the old figures at the other corners for the same effect.

### Results

| Run (drift bench) | margin_mv | drift_t_pct | drift_v_pct | fine_min_pct | least margin at | CPU s |
|---|---|---|---|---|---|---|
| ss_hot, ab10811 cells (dev) | 0.7 | 7.376 | 1.499 | 16.75 | -40 C 0.665 V, 6.5 GHz - 4/64, band 12 | 232 |
| ss_hot, ad2bf72 cells | 20.1 | 3.575 | 1.828 | 15.75 | -40 C 0.735 V, 6.5 GHz - 4/64, band 12 | 204 |
| ff_cold, ab10811 cells (dev) | -80.1 | 3.990 | 0.373 | 21.52 | 125 C 0.665 V, 6.5 GHz + 4/64, band 31 | 193 |
| ff_cold, ad2bf72 cells | 40.6 | 4.006 | 0.474 | 20.04 | 125 C 0.665 V, 6.5 GHz + 4/64, band 31 | 171 |
| ss_cold, ad2bf72 cells | 52.9 | 4.966 | 0.911 | 17.19 | 125 C 0.665 V, 6.5 GHz + 4/64, band 26 | 207 |
| ff_hot, ad2bf72 cells | 54.0 | 3.192 | 0.649 | 17.77 | -40 C 0.665 V, 5.0 GHz + 4/64, band 0 | 201 |
| tt, ad2bf72 cells | 82.9 | (not at tt) | (not at tt) | 17.78 | 125 C 0.665 V, 6.5 GHz + 4/64, band 20 | 262 |

The ad2bf72 rows are `signoff sim signoff/pll.toml drift --corner C` on 2026-12-21, in the working
tree of ab10811 with the cells that ad2bf72 commits. The dev rows ran benches/drift.py with the
same corner settings outside signoff, on ab10811's cells. lock_drift is now met at all five
corners. Earlier figures for the other three (tt 74.7, ss_cold 25.0, ff_hot 54.0 mV) are in
doc/dev/vco-notes.md.

The ss_hot margin meets 20 mV with nothing to spare. Its worst condition is now -40 C and
0.735 V, where the supply adds +2.1 % to the temperature's +3.6 % at band 12. The fine share at
ss_hot also fell by about a sixteenth with this change (fine_min_pct 16.75 to 15.75).

The supply part comes from bias's output resistance. At ss, -40 C and rfac 0.8, vtoi's diode holds
iref's node at 0.316 V at 0.665 V and at 0.384 V at 0.735 V. Into a fixed 0.31 V, iref is 2.4 %
below its value at 0.35 V (dev DC decks). A longer output follower (Nf2) would raise that
resistance. It would also move iref's fall over temperature, so the drift at every corner would
have to be run again, and that was not done.

## Oscillator bench

| Run (vco bench) | f_low GHz | f_high GHz | overlap min % | F min-max % | ck high | mmd P1/P14 | CPU s |
|---|---|---|---|---|---|---|---|
| tt, before (vco-notes, 305c120 tree) | 3.861 | 7.918 | 509.3 | 19.0-21.6 | 1.023 vdd | 0/0 | |
| tt, noise change without the Ncz/Ncy fix | 3.880 | 7.932 | 500.7 | 18.75-21.22 | 1.024 vdd | 0/0 | 919 |
| tt, ad2bf72 cells | 3.877 | 7.927 | 501.1 | 18.77-21.25 | 1.024 vdd | 0/0 | 1020 |
| ss_hot, before (CI run of e7e9c6b) | 4.720 | 8.469 | 449.4 | 12.8-16.4 | 1.023 vdd | 0/0 | |
| ss_hot, ad2bf72 cells | 4.757 | 8.493 | 432.8 | 12.36-15.87 | 1.023 vdd | 0/0 | 596 |
| ff_cold, before (vco-notes, 305c120 tree) | 3.210 | 7.043 | 515.5 | 21.2-24.0 | 1.023 vdd | 0/0 | |
| ff_cold, ad2bf72 cells | 3.214 | 7.044 | 512.2 | 21.06-23.85 | 1.021 vdd | 0/0 | 807 |

Runs are `signoff sim signoff/pll.toml vco --corner C`, 2026-12-21. The fine share at ss_hot's
lowest band (12.4 %) is still under the drift budget's 14 %, and a little lower than before. No
row holds it, and lock_drift is met there.

The bench's power line for bias, vtoi and the ring near 6.5 GHz reads 0.648 mW at tt (0.28 mW
before, as noted in signoff/pll.toml), 0.802 mW at ss_hot and 0.851 mW at ff_cold. The
difference is the reference chain's extra current.
