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
