# Design failures: oscillator drift, iref and the fine share

Dev runs below are design-time runs of the vcolib decks and of DC decks of bias and vtoi outside
signoff, 2026-12-20, on the cells of track/drift as they stood then.

1. **iref followed vdd through its mirrors.** The first iref summed a PMOS copy of the Vgs/R loop's
   diode and a PMOS copy of the beta multiplier into an NMOS diode, and sank its twin from vtoi.
   Into vtoi's diode it moved +4.7 % over 0.665-0.735 V (tt, 25 C). Cause: every copy's drain sits
   at the other rail's diode, so it sees the whole supply change, while its reference diode does
   not. Four times the length (l=84n to 336n) moved it by only 0.3 %. Fix: the output is a second
   follower from M1's drain into its own resistor (Nf2, Rco), whose current is set by its source
   voltage. Into a fixed 0.38 V it now moves less than 0.3 % (1.3 % at ss, -40 C).
2. **Vgs/R loop with lvt diodes had no headroom.** With lvt PMOS diodes at 0.665 V the follower
   M2's drain sat at its source (cz ~ cx ~ 0.27 V) and the copy into M1 ran in triode: iref moved
   8 % with vdd. Fix: slvt PMOS diodes and copy (cz ~0.1 V above cx at 0.665 V).
3. **The output follower ran out of Vds at ss_hot.** With an lvt reference diode in vtoi, iref sat
   at 0.29 V and the follower's source at 0.24 V when vctrl was at the window's top: the follower
   left saturation, the reference current fell as the fine current rose, and the fine share
   compressed to 9 % (dev, ss, 125 C, rfac 0.8). Fix: slvt reference diode and units (iref
   ~0.06 V higher), and the output follower at seven times M2's current density, so its source
   sits ~0.07 V under cx.
4. **The DAC units' current followed vdd through vring's headroom.** With an ideal, fixed iref the
   current into vring still moved +1.9 % over the supply span (vring held at 0.40 V), and +0.2 %
   with vring held at vdd - 0.30 V. Cause: the units' Vsd is vdd - vring. Fix: one cascode for all
   units, gated by iref, so their Vsd is the diode's Vsg minus the cascode's.
5. **The ring's frequency at a fixed current followed vdd.** Fed by an ideal current the ring moved
   -2.5 to -4 % over 0.665-0.735 V. Cause: the PMOS load capacitors had vdd on source and drain, so
   their inversion, and the node capacitance, followed vdd. Fix: those loads on vring; the move is
   now under 0.05 %.
6. **The fine V-to-I's offset drifts with temperature.** With a flat iref the current into vring
   rose ~12 % from -40 to 125 C at every band. Cause: X = vctrl - Vgs1, and M1's Vgs (slvt, weak
   inversion) falls with temperature, so the fine current at a fixed vctrl rises. Fix: iref is
   itself an slvt Vgs over R (CTAT, -27 % over the span at tt), so the sum moves -2 to -6 % in
   current, set against the ring's own temperature move at these currents.
7. **Tuning table read 2 % off at 0.6 ns of settling.** Bench vco at tt, first run with the new
   vtoi: odd bands at 0.20 V read up to 2 % high, and the loaded check failed. Cause: after a
   0.45 to 0.20 V step the fine diode, at ~2 uA, settles in ~2 ns (dev: 0.6 ns +2 %, 1.5 ns +0.07 %,
   4 ns exact). Fix: a deck visits its bands at one vctrl level, then the other, with 2.5 ns after
   the vctrl step and 1 ns after a one-band step.
8. **Loaded check at the top band, 8.75 GHz.** Bench vco at tt with the DAC's first plan (tt range
   3.85-8.75 GHz): band 31 at 0.45 V read 3.1 % lower with the loads on ck after a 15-band step
   with 0.6 ns of settling; the core deck after the same steps read 0.06 % low (dev). The cause
   was not isolated. Every loaded point now settles 2.5 ns, and the DAC was re-planned to the band
   plan's need (reference diode 96 fins, base 18 units, iref ~62 uA: ~3.9-7.9 GHz at tt). Since
   then loaded and unloaded agree within 0.03 % at every corner run.
9. **The top bands at ss fell out of the window when hot.** With the band chosen at ss, -40 C and
   0.735 V for 6.5 GHz, the ring at 125 C and 0.665 V was 5.5 % slower and needed vctrl 0.4513 V
   (lock_drift -1.3 mV, make crossings on 2ceeb73). Cause: the ring's own temperature move runs
   from about +1 % near 5.0 GHz to -4.5 % near 6.5 GHz, and the reference's share left the whole
   curve on the slow side. A PTAT share in iref alone (6 fins, dev run) gave 13.0 mV. Fix: the
   PTAT share and a larger fine current (Rf 1.39 kOhm), 40.0 mV (doc/dev/drift-notes.md).
10. **The larger fine current put band 0 above the 5.0 GHz target.** With Rf at 1.39 kOhm and the
    base at 18 units, band 0 at vmid ran at 5.137 GHz at ss, -40 C, 0.665 V, rfac 0.8. The search
    kept band 0, the target sat ~40 mV under vmid, and the ring at 125 C and 0.735 V was another
    5.1 % faster, so lock_drift read 0.7 mV there (dev run). Fix: a base of 17 units (37.0 mV).
