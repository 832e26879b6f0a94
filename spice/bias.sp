* bias: beta multiplier, V/R references and iref
.subckt bias vdd vss en ibp ibn iref
* beta multiplier
Nma vbn vbn vss vss nmos_lvt nfin=5 l=42n asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ diode, weak inversion
Nmb vbp vbn sb vss nmos_lvt nfin=40 l=42n asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ 8 x Ma: ln(8) across Rs
Rs sb vss {10k*rfac}                         $ ~7.5-10 uA
Npa vbn vbp vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ 1:1 mirror
Npb vbp vbp vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
* start-up
Nsu s vss vdd vdd pmos_rvt nfin=1 l=600n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak pull-up, ~2 uA
Nk s vbn vss vss nmos_slvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ pulls s low once biased
Nms vbp s sm vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ injection while s is high
Nme sm en vbn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2}
Npo vbp en vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* pump reference: 0.58 vdd across Rref
Rd1 vdd vq {14.5k*rfac}                      $ vq = 0.42 vdd
Rd2 vq vsq {10.5k*rfac}
Nswq vsq en vss vss nmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ ~3 mV at 28 uA
Rref vdd va {9.6k*rfac}                      $ 42.3 uA at tt
Npass va g sp vss nmos_lvt nfin=1024 l=42n asej={jarea(1024)/2} adej={jarea(1024)} psej={jperim(1024)/2} pdej={jperim(1024)} $ 1024 fins, matching
Npsw sp en rp vss nmos_rvt nfin=64 asej={jarea(64)} adej={jarea(64)/2} psej={jperim(64)} pdej={jperim(64)/2} $ the pump's switch ratio
Rsp rp vss {3.5k*rfac}                       $ 0.14 V of degeneration
Ngd g s vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ off until the start-up ends
Ntl tp vbt vdd vdd pmos_lvt nfin=80 l=42n asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)} $ 8 x the beta current
Nd1 d1 va tp vdd pmos_slvt nfin=1024 l=84n asej={jarea(1024)} adej={jarea(1024)} psej={jperim(1024)} pdej={jperim(1024)} $ 1024 fins, offset
Nd2 g vq tp vdd pmos_slvt nfin=1024 l=84n asej={jarea(1024)} adej={jarea(1024)} psej={jperim(1024)} pdej={jperim(1024)}
Nl1 d1 d1 sl1 vss nmos_lvt nfin=512 l=84n asej={jarea(512)} adej={jarea(512)} psej={jperim(512)} pdej={jperim(512)} $ degenerated load
Rl1 sl1 vss {1.5k*rfac}
Nl2 g d1 sl2 vss nmos_lvt nfin=512 l=84n asej={jarea(512)} adej={jarea(512)} psej={jperim(512)} pdej={jperim(512)}
Rl2 sl2 vss {1.5k*rfac}
Cg g vss {100f*cfac}
Rt vbp vbt {20k*rfac}                        $ keeps the tail's kicks off vbp
Ct vbt vdd {20f*cfac}
Rf g ibp {2k*rfac}                           $ the pump's gates off the loop
* ibn: vdd/2 across Rn
Rd3 vdd vh {200k*rfac}                       $ vh = vdd/2
Rd4 vh vsw {200k*rfac}
Nsw vsw en vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ ~1 mV at 1.75 uA
Cvr vh vss {20f*cfac}
Ntn tn vbn vss vss nmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 0.4 x the beta current
Nn1 dn1 vn tn vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn2 gn vh tn vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nm1 dn1 dn1 vdd vdd pmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nm2 gn dn1 vdd vdd pmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cmn gn vn {30f*cfac}                         $ Miller, ~0.3 GHz
Cgn gn vdd {20f*cfac}
Npg gn en vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nps vn gn vdd vdd pmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 10 uA at ~0.33 V
Rn vn vss {35k*rfac}                         $ vdd/2 / 35 kOhm
Nmo ibn gn vdd vdd pmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ twin of Nps
Nibn ibn ibn vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ contract: 4 fins, 10 uA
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
Cw_vq vq vss {cwire}
Cw_vsq vsq vss {cwire}
Cw_va va vss {cwire}
Cw_sp sp vss {cwire}
Cw_rp rp vss {cwire}
Cw_g g vss {cwire}
Cw_tp tp vss {cwire}
Cw_vbt vbt vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_sl1 sl1 vss {cwire}
Cw_sl2 sl2 vss {cwire}
Cw_ibp ibp vss {cwire}
Cw_vh vh vss {cwire}
Cw_vsw vsw vss {cwire}
Cw_tn tn vss {cwire}
Cw_dn1 dn1 vss {cwire}
Cw_gn gn vss {cwire}
Cw_vn vn vss {cwire}
Cw_ibn ibn vss {cwire}
Cw_cx cx vss {cwire}
Cw_cy cy vss {cwire}
Cw_cz cz vss {cwire}
Cw_cxo cxo vss {cwire}
.ends bias
