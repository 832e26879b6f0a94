* bias: beta multiplier with start-up, the V/R reference current, and iref.
*  - Beta multiplier (weak inversion): Ma (5 fins) and Mb (40 fins, Rs in its source) at equal
*    current give I = n Vt ln(8) / Rs ~ 10 uA; it biases the reference loop's amplifier. Its
*    zero-current state is left by the start-up: while vbn is low, s is high and Ms pulls vbp down
*    and vbn up; once vbn carries the bias current, Mk pulls s low and Ms is off.
*  - V/R reference: a loop forces va = vdd/2 (a ratio of two equal resistors) across Rref {35k*rfac}:
*    Iref = vdd / (2 x 35k x rfac) = 10 uA x (vdd/0.7) / rfac. The pass device's twin Mo1 copies Iref into
*    the ibn diode (nmos_lvt nfin=4 at vss); Mo2 copies ibn into the ibp diode (pmos_lvt nfin=4 at vdd).
*  - Headroom at 0.665 V: va ~0.33 V leaves ~0.33 V for the pass PMOS; the amplifier's NMOS pair sits at
*    ~0.33 V common mode with ~0.1 V for its tail. Nothing stacks more than one Vgs and one Vds.
*  - iref: a Vgs/R loop (M1's Vgs held across Rc by the follower M2, started by the beta
*    multiplier's current) and a second, degenerated follower from M1's drain sink a current set by
*    an slvt Vgs over R from vtoi's reference diode. It does not follow vdd (within 0.3 % over
*    0.665-0.735 V into a fixed 0.38 V, 1.3 % at ss and -40 C) and falls ~29 % from -40 to 125 C
*    (tt), against the rise of vtoi's fine share, whose offset is also an slvt Vgs. A copy of the
*    beta multiplier's PTAT current (~3 % of iref at tt) joins it, so iref falls ~27 %.
*  - Noise: iref (~0.36 mA) is six times what vtoi's band plan needs, because vtoi's diode carries
*    it at six times the units' density; the Vgs/R loop runs at ten times its first current and the
*    beta multiplier at five, so their noise referred to iref falls by those factors. A low-pass on
*    the follower's gate was not taken: the lock deck starts every node at 0 V with no calibration
*    phase, and a filter slow enough to help (~0.3 MHz) would hold iref low for microseconds.
*  - en=0 turns it off: vbp and g to vdd (no current left in the mirrors: vbn and ibn fall to 0
*    through their own diodes), start-up injection cut, ibp to vdd, divider open.
.subckt bias vdd vss en ibp ibn iref
* --- beta multiplier
Nma vbn vbn vss vss nmos_lvt nfin=5 l=42n asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ Ma: diode, 5 fins (weak inversion at ~10 uA)
Nmb vbp vbn sb vss nmos_lvt nfin=40 l=42n asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ Mb: 8x Ma, ln(8) sets the Vgs difference across Rs
Rs sb vss {10k*rfac}                         $ ~75 mV / 10 kOhm: ~7.5-10 uA, five times the first cut for the noise it injects through Nci
Npa vbn vbp vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ PMOS mirror 1:1, twice minimum length for matching
Npb vbp vbp vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ PMOS diode on Mb's branch
* --- start-up
Nsu s vss vdd vdd pmos_rvt nfin=1 l=600n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak pull-up of s: one long rvt (~2 uA, drawn only while Mk is on; was three in series)
Nk s vbn vss vss nmos_slvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ Mk: pulls s low once vbn carries the bias (>> the pull-up)
Nms vbp s sm vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ Ms: start-up injection, off (Vgs < 0) in operation
Nme sm en vbn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ en=0: no injection (s then rests high, no current)
Npo vbp en vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ en=0: PMOS gates to vdd
* --- V/R loop: vr = vdd/2, va forced to vr across Rref
Rd1 vdd vr {200k*rfac}                       $ divider: a ratio, so R's spread cancels; 1.75 uA
Rd2 vr vsw {200k*rfac}
Nsw vsw en vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ divider switch, ~1 mV at 1.75 uA (0.3 % ratio error)
Ntl tl vbn vss vss nmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ amplifier tail: 0.4x the beta-multiplier current (~4 uA, as before its scaling)
Nd1 d1 va tl vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ input pair, NMOS: common mode ~0.33-0.37 V
Nd2 g vr tl vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nl1 d1 d1 vdd vdd pmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mirror load; output g drives the pass gate
Nl2 g d1 vdd vdd pmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Cm g va {30f*cfac}                           $ Miller compensation across the pass device: GBW ~ gm(pair)/Cm ~0.3 GHz, the pole at va split far out;
*                                              it needs only g - va (~0.04 V) to change, so from a uic start at 0 V the loop settles in ~3 ns
*                                              (a 200 fF cap g-vdd slewed at ~20 mV/ns and held the ring 16-72 % fast until 23-39 ns)
Cg g vdd {20f*cfac}                          $ keeps g on vdd at high frequency (supply steps reach Iref as before)
Npg g en vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ en=0: pass devices off
Nps va g vdd vdd pmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ pass device: 10 uA at ~0.33 V Vsd
Rref va vss {35k*rfac}                       $ the reference resistor: vdd/2 / 35 kOhm = 10 uA at tt
Nmo1 ibn g vdd vdd pmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ Mo1: twin of the pass device, Iref into the ibn diode
Nibn ibn ibn vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ contract: ibn diode, nmos_lvt nfin=4 at vss
Nmo2 ibp ibn vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ Mo2: ibn copied 1:1 into the ibp diode
Nibp ibp ibp vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ contract: ibp diode, pmos_lvt nfin=4 at vdd
Nof2 ibp en vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ en=0: ibp to vdd
* --- iref: Vgs/R loop and its output follower
Nc1 cy cx vss vss nmos_slvt nfin=160 l=42n asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)} $ M1: its Vgs (~0.24 V at tt, CTAT) sits across Rc
Rc cx vss {925*rfac}                         $ Ictat = Vgs1 / Rc, ~0.26 mA at tt, for the loop's noise in iref
Nc2 cz cy cx vss nmos_slvt nfin=320 asej={jarea(320)} adej={jarea(320)} psej={jperim(320)} pdej={jperim(320)} $ M2: follower into Rc; slvt, so cy = Vgs1 + Vgs2 stays ~0.2 V under vdd at 0.665 V
Ncz cz cz vdd vdd pmos_slvt nfin=640 l=84n asej={jarea(640)} adej={jarea(640)} psej={jperim(640)} pdej={jperim(640)} $ CTAT diode; slvt and at this density M2 keeps ~0.1 V of Vds at 0.665 V (at a quarter of it M2 ran in triode at ss, -40 C, rfac 0.8)
Ncy cy cz vdd vdd pmos_slvt nfin=640 l=84n asej={jarea(640)} adej={jarea(640)} psej={jperim(640)} pdej={jperim(640)} $ copy into M1, 1:1 with the diode
Nci cy vbp vdd vdd pmos_lvt nfin=40 l=42n asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ start: ~40 uA PTAT into M1's drain, so the loop has no zero-current state; the same share of M1's current as in the first cut
Nf2 iref cy cxo vss nmos_slvt nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)} $ output follower: at ~7x M2's density its Vgs exceeds M2's, so cxo sits ~0.07 V under cx and leaves it Vds at 0.665 V
Rco cxo vss {445*rfac}                       $ cxo / Rco ~0.35 mA at tt, with the PTAT share below ~0.36 mA; degenerated, so the drain (vtoi's diode, moving with vdd) barely moves it
Noc cz en vdd vdd pmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ en=0: CTAT loop off
* --- PTAT share of iref
Nptat iref vbn vss vss nmos_lvt nfin=6 l=42n asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ beta multiplier copied 6:5 into iref (~10 uA at tt, rising ~1.7x over -40..125 C): moves f at a fixed band about +1 % hot against cold, which the top bands need at ss (they fall hot)
Cw_sm sm vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_sb sb vss {cwire}
Cw_s s vss {cwire}
Cw_vr vr vss {cwire}
Cvr vr vss {20f*cfac}                        $ filters the divider (2 ns with 100 kOhm), keeps supply noise off the reference; ngspice needs it too
Cw_vsw vsw vss {cwire}
Cw_tl tl vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_g g vss {cwire}
Cw_va va vss {cwire}
Cw_ibn ibn vss {cwire}
Cw_ibp ibp vss {cwire}
Cw_cx cx vss {cwire}
Cw_cy cy vss {cwire}
Cw_cz cz vss {cwire}
Cw_cxo cxo vss {cwire}
.ends bias
