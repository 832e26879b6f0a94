* vtoi: the ring's supply current into vring. A 5-bit band DAC of PMOS units and a fixed base
* mirror the reference diode on iref, which carries bias's supply-independent current plus the
* fine current of a V-to-I, so every unit scales with vctrl and the fine range is the same share of
* f in every band (21-24 % over 0.20-0.45 V at tt, 12.8-17 % at ss_hot).
*   - fine V-to-I: a flipped-voltage follower. M1 carries a fixed Ib, so X = vctrl - Vgs1 follows
*     vctrl at unity gain over the window; Rf turns X into X/Rf, Mp supplies X/Rf - Ib and Mo
*     copies it 1:1 into the diode fd, whose twin Nfo sinks it from iref.
*   - noise: the reference chain (bias's iref, the fine path, the diode) is six times the current
*     the band plan needs at the diode, so its share of the ring current's noise falls sixfold; the
*     units are unchanged. At tt the current noise into vring, referred to vctrl, is ~46 nV/rtHz
*     and white from 10 kHz up (flicker under 1 %).
*   - band DAC: gate-switched units (no switch in series with the output), band1..0 binary and
*     band4..2 thermometer-coded into seven 4-unit segments, for mismatch. A common cascode Ncas,
*     gated by iref, holds the units' Vsd at the diode's own, so the unit current does not follow
*     vdd through vring's headroom.
* Band step 1 unit (~5 uA at tt, vmid); the fine range spans at least 6.3 steps at tt, 5.3 at ss_hot.
.subckt vtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn iref vring
* --- local bias for Ib, from the V/R reference (ibn: 10 uA for nfin=4)
Nbn pb ibn vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 10 uA from ibn (contract: 10 uA x nfin/4)
Npb pb pb vdd vdd pmos_lvt nfin=10 l=168n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ PMOS diode for Ib; four times minimum length, so Ib's own noise is strong-inversion noise
Nib y pb vdd vdd pmos_lvt nfin=18 l=168n asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} $ Ib = 18 uA into M1, 10:18 from pb: three times the 6 uA a 1:1 Mp:Mo needs, so the fine offset 3 Ib of the old 1:3 copy stays; sets the slew into y (~0.2 V/ns)
* --- fine V-to-I loop
NM1 y vctrl x vss nmos_slvt nfin=432 asej={jarea(432)} adej={jarea(432)} psej={jperim(432)} pdej={jperim(432)} $ M1: follower at Ib; 432 fins (~0.04 uA a fin) keep Vgs ~0.1-0.15 V, so X > 0.04 V at vctrl = 0.2 V at every corner
Rf x vss {1.39k*rfac}                        $ degeneration: 0.25 V / 1.39 kOhm = 180 uA of fine current over the window, for the fine share at ss; low, because Rf's own noise and Mp's referred to vctrl fall as sqrt(Rf)
NMp x y vdd vdd pmos_lvt nfin=720 l=42n asej={jarea(720)} adej={jarea(720)} psej={jperim(720)} pdej={jperim(720)} $ Mp: closes the loop, supplies X/Rf - Ib (~10-180 uA), near the first cut's density; wide, so its Vsg stays low and y high enough for M1
NMo fd y vdd vdd pmos_lvt nfin=720 l=42n asej={jarea(720)} adej={jarea(720)} psej={jperim(720)} pdej={jperim(720)} $ Mo: 1:1 copy of Mp (a 1:3 copy tripled Mp's noise); sets the fine share F (~21-24 % at tt, least at ss_hot)
Cc y vdd {30f*cfac}                          $ loop compensation: dominant pole at y with Mp and Mo's gates (~70 fF); the vctrl steps settle as fast as the first cut's
* --- fine current into the reference diode
Nfd fd fd vss vss nmos_lvt nfin=144 l=336n asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)} $ fine diode, 6-180 uA; eight times minimum length for the copy's Vds swing with vdd and for low gm/I (its noise)
Nfo iref fd vss vss nmos_lvt nfin=144 l=336n asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)} $ 1:1 twin: the fine current joins bias's iref in the diode
Npd iref iref vdd vdd pmos_slvt nfin=576 l=168n asej={jarea(576)} adej={jarea(576)} psej={jperim(576)} pdej={jperim(576)} $ reference diode, the units' W/L x 72 (~0.33-0.45 mA): six times the band plan's current, so its own noise is a sixth of its old share in the units; slvt, so iref sits ~0.3-0.46 V above vss and leaves bias's follower its Vds at 0.665 V
* --- mismatch budget of the units (doc/dev/vco-notes.md, bench vcomm): a unit is 8 fins at
* l=168n, the first cut's 2 fins at l=42n scaled in fins and length alike (same W/L, so the same
* Vov ~0.12 V, gm/I ~11/V and headroom): the threshold sigma falls from 14 to 7 mV, a unit's
* current sigma from ~16 % to ~8 %. Only the fin count enters the mismatch; the length keeps the
* current. Gate load ~1.4 fF a unit, ~90 fF of units on iref.
* --- common cascode and base
Ncas vring iref vs vdd pmos_slvt nfin=384 l=42n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)} $ cascode of every unit: vs = iref + Vsg, so the units see Vsd = Vsg(diode) - Vsg(cascode), ~0.15 V, whatever vdd; wide, so it needs only ~0.1 V above vring
Nbase vs iref vdd vdd pmos_slvt nfin=136 l=168n asej={jarea(136)} adej={jarea(136)} psej={jperim(136)} pdej={jperim(136)} $ base, 17 units: band 0 at vmid ~4.96 GHz at ss, -40 C, rfac 0.8 (18 units with the larger fine current gave 5.14, and the 5.0 GHz target then sat far under vmid)
* --- band DAC: band1, band0 binary (1, 2 units); band4..band2 thermometer-coded into seven
* segments s1..s7 of 4 units, s_j on when band<4:2> >= j (code 4k + r turns on k segments). A
* binary 5-bit DAC switches 15 units off and 16 on at 15 -> 16 (sigma sqrt(31) units' worth, bench
* vcomm: 7 seeds in 32 non-monotonic there); here the worst step, 4k+3 -> 4k+4, switches 3 off and
* 4 on (sqrt(7)).
* A segment's gate goes to iref (on) through NMOS passes and to vdd (off) through PMOS pull-ups, all
* gated by the band bits: the decoder is the switch itself, no inverter. The AND and OR terms are
* built by chaining to another segment's gate node instead of stacking devices (a stack's middle
* node floats when both devices are off, and the operating point then failed at ss_cold): an NMOS
* may pass a gate node only where that node is at iref whenever the pass decides the state, a PMOS
* only where it is at vdd. s4 = b4 drives the chains (gs4: iref iff b4), s2 = b4+b3 (gs2: iref iff
* b4+b3), s6 = b4 b3. iref sits at ~0.29-0.46 V, so an slvt pass with its gate at vdd conducts; the
* passes carry no DC current, only the gate charge at a band change (~5.5 fF a segment). A pass's
* channel resistance sits in series with its units' gates, and its thermal noise reached the ring
* (4.8 % of the current noise at band 12 with 2 fins): the passes are 8 and 16 fins.
Nt0 g0 band0 iref vss nmos_slvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ bit 0 pass: 1 unit's gates (1.4 fF), slvt for Vgs = vdd - iref ~0.2-0.4 V; 8 fins for its noise
Nu0 g0 band0 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ bit 0 off: gate to vdd
Nd0 vs g0 vdd vdd pmos_slvt nfin=8 l=168n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ bit 0: 1 unit
Nt1 g1 band1 iref vss nmos_slvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ bit 1 pass: 2 units' gates (2.8 fF)
Nu1 g1 band1 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ bit 1 off: gate to vdd
Nd1 vs g1 vdd vdd pmos_slvt nfin=16 l=168n asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ bit 1: 2 units
* s4 = b4 (its gate node gs4 also serves s2, s3, s5, s6)
Nt4 gs4 band4 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s4 pass: its own and, through the chains, up to 3 more segments' gates; 16 fins for its noise
Nu4 gs4 band4 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ s4 off: gate to vdd; 2 fins, it also lifts the chained gates
Ns4 vs gs4 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s4: 4 units
* s2 = b4 + b3
Nt2a gs2 band4 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s2 pass (band4): one segment's gates
Nt2b gs2 band3 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s2 pass (band3), in parallel
Nu2 gs2 band3 gs4 vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s2 off when band3 = 0 and gs4 at vdd (band4 = 0)
Ns2 vs gs2 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s2: 4 units
* s1 = b4 + b3 + b2
Nt1a gs1 band4 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s1 pass (band4)
Nt1b gs1 band3 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s1 pass (band3)
Nt1c gs1 band2 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s1 pass (band2)
Nu1s gs1 band2 gs2 vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s1 off when band2 = 0 and gs2 at vdd (band4 = band3 = 0)
Ns1 vs gs1 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s1: 4 units
* s3 = b4 + b3 b2
Nt3a gs3 band4 iref vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s3 pass (band4)
Nt3b gs3 band2 gs2 vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s3 pass to gs2 when band2 = 1: iref iff band4 + band3
Nu3a gs3 band3 gs4 vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s3 off when band3 = 0 and gs4 at vdd
Nu3b gs3 band2 gs4 vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s3 off when band2 = 0 and gs4 at vdd
Ns3 vs gs3 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s3: 4 units
* s5 = b4 (b3 + b2)
Nt5a gs5 band3 gs4 vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s5 pass to gs4 (iref iff band4) when band3 = 1
Nt5b gs5 band2 gs4 vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s5 pass to gs4 when band2 = 1
Nu5a gs5 band4 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s5 off when band4 = 0
Nu5b m5 band3 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s5 off when band3 = band2 = 0: a stack of two, since
Nu5c gs5 band2 m5 vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ... no gate node is at vdd iff band3 = 0; second of the stack
Nk5 m5 band3 gs4 vss nmos_slvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ holds the stack's middle node (to gs4) when band3 = 1, so it never floats
Ns5 vs gs5 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s5: 4 units
* s6 = b4 b3
Nt6 gs6 band3 gs4 vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s6 pass to gs4 when band3 = 1
Nu6a gs6 band4 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s6 off when band4 = 0
Nu6b gs6 band3 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s6 off when band3 = 0
Ns6 vs gs6 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s6: 4 units
* s7 = b4 b3 b2
Nt7 gs7 band2 gs6 vss nmos_slvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ s7 pass to gs6 (iref iff band4 band3) when band2 = 1
Nu7a gs7 band4 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s7 off when band4 = 0
Nu7b gs7 band3 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s7 off when band3 = 0
Nu7c gs7 band2 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ s7 off when band2 = 0
Ns7 vs gs7 vdd vdd pmos_slvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ s7: 4 units
Cw_pb pb vss {cwire}
Cw_iref iref vss {cwire}
Cw_y y vss {cwire}
Cw_x x vss {cwire}
Cw_fd fd vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_gs1 gs1 vss {cwire}
Cw_gs2 gs2 vss {cwire}
Cw_gs3 gs3 vss {cwire}
Cw_gs4 gs4 vss {cwire}
Cw_gs5 gs5 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_gs6 gs6 vss {cwire}
Cw_gs7 gs7 vss {cwire}
Cw_vring vring vss {cwire}
Cw_vs vs vss {cwire}
.ends vtoi
