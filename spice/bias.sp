* bias: beta multiplier, V/R pump reference and iref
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
* V/R reference: (vdd - va) across Rref, va held at vr = 0.42 vdd
Rd1 vdd vr {58k*rfac}
Rd2 vr vsw {42k*rfac}
Nsw vsw en vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ divider switch, ~1 mV
Rref vdd va {9.76k*rfac}                   $ 0.58 vdd / 9.76 kOhm: 41.6 uA at tt
Npass va g sp vss nmos_lvt nfin=1024 l=42n asej={jarea(1024)/2} adej={jarea(1024)} psej={jperim(1024)/2} pdej={jperim(1024)} $ 1024 fins, matching
Npsw sp en rp vss nmos_rvt nfin=64 asej={jarea(64)} adej={jarea(64)/2} psej={jperim(64)} pdej={jperim(64)/2} $ en, and the pump's switch ratio
Rsp rp vss {3.5k*rfac}                        $ 0.14 V of degeneration
Ngd g s vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ holds g low until the start-up ends
* amplifier
Ntl tp vbp vdd vdd pmos_lvt nfin=80 l=42n asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)} $ tail, 8 x the beta current
Nd1 d1 va tp vdd pmos_slvt nfin=1024 l=84n asej={jarea(1024)} adej={jarea(1024)} psej={jperim(1024)} pdej={jperim(1024)} $ 1024 fins, offset
Nd2 g vr tp vdd pmos_slvt nfin=1024 l=84n asej={jarea(1024)} adej={jarea(1024)} psej={jperim(1024)} pdej={jperim(1024)}
Nl1 d1 d1 sl1 vss nmos_lvt nfin=512 l=84n asej={jarea(512)} adej={jarea(512)} psej={jperim(512)} pdej={jperim(512)} $ degenerated load
Rl1 sl1 vss {1.5k*rfac}
Nl2 g d1 sl2 vss nmos_lvt nfin=512 l=84n asej={jarea(512)} adej={jarea(512)} psej={jperim(512)} pdej={jperim(512)}
Rl2 sl2 vss {1.5k*rfac}
Cg g vss {100f*cfac}
Rf g ibp {2k*rfac}
* ibn contract: 10 uA into a 4-fin diode
Nmo1 x1 g s1 vss nmos_lvt nfin=256 l=42n asej={jarea(256)/2} adej={jarea(256)} psej={jperim(256)/2} pdej={jperim(256)} $ a quarter of the pass device
Nmsw s1 en r1 vss nmos_rvt nfin=16 asej={jarea(16)} adej={jarea(16)/2} psej={jperim(16)} pdej={jperim(16)/2}
Rs1 r1 vss {14k*rfac}
Npr x1 x1 vdd vdd pmos_lvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ long, for its noise in ibn
Nmo2 ibn x1 vdd vdd pmos_lvt nfin=32 l=168n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nibn ibn ibn vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ contract: 4 fins, 10 uA
* --- iref: Vgs/R loop and its output follower
Nc1 cy cx vss vss nmos_slvt nfin=40 l=42n asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} $ M1: its Vgs (~0.24 V at tt, CTAT) sits across Rc
Rc cx vss {3.7k*rfac}                        $ Ictat = Vgs1 / Rc, ~66 uA at tt: ten times the first cut, for the loop's noise in iref
Nc2 cz cy cx vss nmos_slvt nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)} $ M2: follower into Rc; slvt, so cy = Vgs1 + Vgs2 stays ~0.2 V under vdd at 0.665 V
Ncz cz cz vdd vdd pmos_slvt nfin=160 l=84n asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)} $ CTAT diode; slvt and 160 fins leave M2 ~0.1 V of Vds at 0.665 V (at 40 fins M2 ran in triode at ss, -40 C, rfac 0.8 and iref rose 6.7 % against 0.735 V)
Ncy cy cz vdd vdd pmos_slvt nfin=160 l=84n asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)} $ copy into M1, 1:1 with the diode
Nci cy vbp vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} $ start: ~10 uA PTAT into M1's drain, so the loop has no zero-current state; the same share of M1's current as in the first cut
Nf2 iref cy cxo vss nmos_slvt nfin=72 asej={jarea(72)} adej={jarea(72)} psej={jperim(72)} pdej={jperim(72)} $ output follower: at ~7x M2's density its Vgs exceeds M2's, so cxo sits ~0.07 V under cx and leaves it Vds at 0.665 V
Rco cxo vss {445*rfac}                       $ cxo / Rco ~0.35 mA at tt, with the PTAT share below ~0.36 mA; degenerated, so the drain (vtoi's diode, moving with vdd) barely moves it
Noc cz en vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ en=0: CTAT loop off
* --- PTAT share of iref
Nptat iref vbn vss vss nmos_lvt nfin=6 l=42n asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ beta multiplier copied 6:5 into iref (~10 uA at tt, rising ~1.7x over -40..125 C): moves f at a fixed band about +1 % hot against cold, which the top bands need at ss (they fall hot)
Cw_sm sm vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_sb sb vss {cwire}
Cw_s s vss {cwire}
Cw_vr vr vss {cwire}
Cvr vr vss {20f*cfac}                        $ filters the divider
Cw_vsw vsw vss {cwire}
Cw_va va vss {cwire}
Cw_sp sp vss {cwire}
Cw_rp rp vss {cwire}
Cw_tp tp vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_g g vss {cwire}
Cw_sl1 sl1 vss {cwire}
Cw_sl2 sl2 vss {cwire}
Cw_ibp ibp vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_ibn ibn vss {cwire}
Cw_cx cx vss {cwire}
Cw_cy cy vss {cwire}
Cw_cz cz vss {cwire}
Cw_cxo cxo vss {cwire}
.ends bias
