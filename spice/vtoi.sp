* vtoi: the ring's supply current, into vring, as the sum of
*   - a fine V-to-I (a flipped-voltage-follower loop): M1 carries a fixed Ib, so its source
*     X = vctrl - Vgs1 follows vctrl at unity gain over the whole window 0.20-0.45 V (M1 is slvt at
*     ~0.04 uA a fin, Vgs1 ~0.1-0.15 V, so X stays above ~0.04 V at the window's low end at every
*     corner); Rf turns X into X/Rf, the PMOS Mp supplies X/Rf - Ib and Mo copies it x2.5 into
*     vring: Ifine = 2.5 ((vctrl - Vgs1)/Rf - Ib), ~2-23 uA, linear in vctrl (light starving,
*     ~5-15 % of the ring current);
*   - a 5-bit band DAC of PMOS units (gate-switched, so no switch sits in series with the output)
*     plus a fixed base, mirrored from a reference diode pd whose current is half V/R (ibn, which
*     follows vdd/R) and half transistor (an NMOS on at Vgs = vdd). The mix is chosen from the
*     measured corner factor: the ring alone runs ~10 % fast at ss and ~10 % slow at ff for a fixed
*     current, the NMOS current moves the other way with process and falls when hot, and V/R falls
*     when cold (R is high at the cold corners): together they keep k = f(corner)/f(tt) near 1.
* Band step 1 unit (~6.8 uA at tt); the fine range spans ~3 units, so adjacent bands overlap.
.subckt vtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn vring
* --- local PMOS bias for Ib, from the V/R reference (ibn: 10 uA for nfin=4)
Nbn pb ibn vss vss nmos_lvt nfin=1          $ 2.5 uA from ibn (contract: 10 uA x nfin/4)
Npb pb pb vdd vdd pmos_lvt nfin=5 l=42n      $ PMOS diode for Ib, 5:2 down to 1 uA
Nib y pb vdd vdd pmos_lvt nfin=2 l=42n       $ Ib = 1 uA into M1: sets the loop's slew (~40 mV/ns into y) and M1's Vgs
* --- fine V-to-I loop
NM1 y vctrl x vss nmos_slvt nfin=24          $ M1: follower at Ib; 24 fins (~0.04 uA a fin) keep Vgs ~0.1-0.15 V, so X > 0.04 V at vctrl = 0.2 V at every corner
Rf x vss {30k*rfac}                          $ degeneration: X/Rf >= 1.5 uA > Ib at the window's low end; 0.25 V / 30 kOhm = 8.3 uA, x2.5 = ~21 uA of fine range
NMp x y vdd vdd pmos_lvt nfin=16 l=42n       $ Mp: closes the loop, supplies X/Rf - Ib (~0.5-10 uA); wide, so its Vsg stays low and y high enough for M1 (Vds >= 0.1 V at the top)
NMo vring y vdd vdd pmos_lvt nfin=40 l=42n   $ Mo: x2.5 copy of Mp into the ring (~21 uA of fine range), twice minimum length for output resistance
Cc y vdd {10f*cfac}                          $ loop compensation: dominant pole at y, loop bandwidth ~0.3 GHz (pole at x ~7 GHz)
* --- DAC reference: pd carries I(ibn x2) + I(NMOS on)
Ndr1 pd ibn vss vss nmos_lvt nfin=8          $ V/R share: 20 uA (2 x ibn)
Ndr2 pd vdd vss vss nmos_lvt nfin=1 l=42n    $ transistor share: ~25 uA at tt, NMOS at Vgs = vdd
Npd pd pd vdd vdd pmos_lvt nfin=14 l=42n     $ reference diode: 14 fins for ~45 uA, ~6.5 uA a 2-fin unit
* --- base current: 18.5 units always on (sets band 0 at the bottom of the tt coverage: ~4.0 GHz at
* tt so that ff_hot, k ~1.13, still reaches 5.0 GHz with ~5 % margin)
Nbase vring pd vdd vdd pmos_lvt nfin=37 l=42n   $ 18.5 units of 2 fins
* --- band DAC: bit k switches 2^k units by their gates. On (band = vdd): an NMOS pass ties the unit
* gates to pd (~0.3-0.4 V, well inside an NMOS pass's range with its gate at vdd; it carries no DC
* current, only the gate charge at a band change). Off (band = 0): the pass is off and a PMOS pulls
* the gates to vdd. 3 devices a bit, no local inverter (the first cut had an inverter and a TG: 6).
Nt0 g0 band0 pd vss nmos_slvt nfin=1         $ slvt: Vgs = vdd - pd ~0.3 V at the gate; settles a unit's gates in < 0.1 ns
Nu0 g0 band0 vdd vdd pmos_lvt nfin=1          $ off: gate to vdd
Nd0 vring g0 vdd vdd pmos_lvt nfin=2 l=42n   $ bit 0: 1 unit
Nt1 g1 band1 pd vss nmos_slvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nu1 g1 band1 vdd vdd pmos_lvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nd1 vring g1 vdd vdd pmos_lvt nfin=4 l=42n   $ bit 1: 2 units
Nt2 g2 band2 pd vss nmos_slvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nu2 g2 band2 vdd vdd pmos_lvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nd2 vring g2 vdd vdd pmos_lvt nfin=8 l=42n   $ bit 2: 4 units
Nt3 g3 band3 pd vss nmos_slvt nfin=2         $ twice the fins: larger gate load
Nu3 g3 band3 vdd vdd pmos_lvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nd3 vring g3 vdd vdd pmos_lvt nfin=16 l=42n   $ bit 3: 8 units
Nt4 g4 band4 pd vss nmos_slvt nfin=2  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nu4 g4 band4 vdd vdd pmos_lvt nfin=1  $ same size and reason as the device above (the other half of its gate, stack or pair)
Nd4 vring g4 vdd vdd pmos_lvt nfin=32 l=42n   $ bit 4: 16 units
Cw_pb pb vss {cwire}
Cw_y y vss {cwire}
Cw_x x vss {cwire}
Cw_pd pd vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_g2 g2 vss {cwire}
Cw_g3 g3 vss {cwire}
Cw_g4 g4 vss {cwire}
Cw_vring vring vss {cwire}
.ends vtoi
