# Design failures: V-to-I and bias

Short entries giving what failed, the cause and the fix. Dev runs are .noise and DC decks of bias
and vtoi outside signoff, 2026-12-21, on the cells of track/vtoi.

1. **The gate-line low-pass could not be used.** The planned fix for rj_integer was a series R
   and a gate capacitor on the band DAC's gate line, bypassed while hold = 1. Cause: the fine
   current is summed into the same reference diode, so that line carries the control signal in
   lock. A corner under the 7 MHz unity-gain frequency would sit inside the loop. A filter on
   bias's iref alone carries no signal, but it would take ~1 us to settle, and the lock deck
   starts from 0 V with hold = 0. Fix: the noise was cut at its sources instead (doc/dev/vtoi-notes.md).
2. **The first scaled fine path lost gain at ss_hot.** When the reference chain was scaled, Mp and
   Mo at first got a third of the fins they needed, and ran at three times the first cut's
   density. The fine current at ss_hot then fell ~4 % in the dev DC deck. Cause: y dropped and M1
   lost Vds. Fix: Mp and Mo at 720 fins, the first cut's density.
3. **bias's follower M2 ran in triode at ss, -40 C, rfac 0.8, 0.665 V.** With 25 mV of Vds, cy
   rose and iref was 6.7 % above its value at 0.735 V. That was most of ss_hot's 7.4 % drift, and
   lock_drift read 0.7 mV there. Fix: the CTAT diode and its copy (Ncz, Ncy) at 160 fins, which
   lowers their Vsg and leaves M2 ~0.1 V (ss_hot margin 20.1 mV).
4. **The V-to-I and bias are still over their own jitter allotment.** They give 2.99 ps against
   1.0 ps, although the row's total (3.65 ps) is met. Cause: the units and base now carry ~35 %
   of the remaining noise, and they are at gm/I ~11/V. Not fixed: a lower gm/I needs a larger
   Vsg and costs vring headroom at the top bands.
5. **The old V-to-I was too slow for the drift bench at ff, 125 C, 0.665 V.** Its vctrl steps
   took 2.4-3.2 ns to settle to 0.1 % against the bench's 2.5 ns. Band 31 then read 6.388 GHz at
   0.45 V where a settled transient gives 6.649, and lock_drift showed -80.1 mV at ff_cold. Cause:
   Ib of 1 uA slewing y. Fix: the scaled V-to-I (Ib 18 uA) settles in 0.6-1.3 ns, and ff_cold
   reads 40.6 mV.
6. **Filters on the references slowed the start.** To cut vtoi's jitter share, RC low-passes
   were tried on Ib's gate (20 kOhm, 5 pF), on the follower Nf2's gate (2.5 kOhm, 40 pF), as a
   40 pF capacitor on cy, and on Nptat's gate (25 kOhm and 10 kOhm with 2 and 1 pF). With all of
   them the dev estimate fell from 2.19 to 1.83 ps, but from en at ss_cold the ring's current was
   still 82 % low after 0.2 us and 25 % low after 2 us. Cause: the Vgs/R loop's only start current
   is Nci's ~10 uA, which charges the filter capacitor slowly, and a weak-inversion gate (Ib's
   mirror, Nptat) must settle to a fraction of a mV before its current does; even a 1 pF load on
   vbn slowed the beta multiplier's own start (-2.3 % at 0.1 us). Fix: no filter. Ib now mirrors
   the reference diode (no V/R chain in it, and it starts with iref), which gave most of what the
   Ib filter gave without the delay.
7. **The cold corners' top band sat under 6.5 GHz at vmid.** With 88-fin units the range met
   range_high with margin (ff_cold 6.840 GHz) but band 31 read 6.333 GHz at vmid at ss_cold, so
   the drift bench chose it for 6.5 GHz with vctrl already above vmid, and at 125 C it needed
   0.4355 V: lock_drift 14.4 mV (signoff sim drift, ss_cold, 81c753e). Cause: the band plan
   was centred on range_low and range_high alone. Fix: 96-fin units, 9 % more current a unit:
   band 31 at vmid reads 6.70 GHz at ss_cold (dev), and lock_drift 50.4 mV there (5fc96ae).
8. **Ib from the diode cost ss_hot its drift margin.** With Ib mirroring the reference diode and
   96-fin units (5fc96ae), lock_drift read 16.3 mV at ss_hot (signoff sim drift, 2026-12-21):
   the band for 6.5 GHz, chosen at 125 C and 0.665 V, moved +7.3 % at -40 C and 0.735 V, of which
   3.4 % came from the supply. Cause: iref itself rises ~3.3 % over the supply span at ss and
   -40 C, and the old Ib from ibn (V/R, rising with vdd) took ~0.6 % of that back out of the fine
   current. Ib from ibn again would have cost 0.39 ps of jitter (dev estimate 2.12 to 2.51 ps),
   and a longer output follower Nf2 in bias did not lower iref's supply move (3.3 % at 144 fins,
   l=42n and 3.2 % at 288 fins, l=84n). Fix: Rf 1.26 kOhm, a tenth more fine range (Kvco/N back
   near the fourth cut's ~200-225 MHz/V at tt): ss_hot 30.0 mV (dev run of bench drift).
9. **The V-to-I and bias are over their jitter allotment after a third attempt.** The loop bench
   at tt gives them 1.878 ps against 1.0 ps (914627f, 2026-12-21), after 6.733 ps (ab10811),
   2.994 ps (ad2bf72, the reference chain at six times its current) and 2.954 ps (6cfcf23).
   This pass scaled the units with the ring, took Ib from the reference diode, made Mp and Mo
   slvt and ran bias's Vgs/R loop at four times its current. Cause of what is left: the signal
   path's stages (fine V-to-I, reference diode, units) each add ~4kT gamma (gm/I) / I of
   relative current noise at ~0.5 mA and gm/I 13-22 /V, and the beta multiplier's share could
   only be filtered at the cost of a slow start (entry 6). Not fixed: four to five times the
   chain's current, or a start-up bypass for a filter, is what would reach 1.0 ps
   (doc/dev/vtoi-notes.md, Third pass). rj_integer itself is 2.277 ps against 4.
