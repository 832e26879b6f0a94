* cp: current-steering charge pump, 4-bit near-geometric current set in the reference path;
* the dump is held at vctrl by a unity-gain loop whose output device is the DN sink itself, so
* UP and DN are matched at vctrl by the very devices that pump (the dump is their replica).
*
* Output. One UP source (pmos_lvt, gate pb) and one DN sink (nmos_lvt, gate nb), 192 fins each at
* twice minimum length, always on. Single slvt switches steer each into vctrl (up = 1 / dn = 1) or
* into the dump; PMOS switches for UP, NMOS for DN, each weak only at the end of the window where
* its source has the most headroom (UP at vctrl = 0.20 V, DN at 0.45 V).
*
* Code. icp<3:0> sets the bias current, not the output: a chain of four mirrors from the contract's
* ibn, each with one switched segment, multiplies the reference by r^(8 b3 + 4 b2 + 2 b1 + b0),
* r ~ 1.14 (geometric but for fin rounding): b0 adds a segment to an NMOS mirror output, b1 takes
* a segment off a PMOS diode, b2 adds a segment to a PMOS mirror output, b3 adds a segment to the
* NMOS mirror output that feeds the pb diode. One series switch per segment, in its drain, of the
* type that has gate drive there: no decoder, no inverters. Icp = 20 uA x 1.14^code x
* (vdd/0.7)/rfac nominal: 20 .. 138 uA at tt, code 8 ~55 uA (benches/pump.py prints the table).
* The reference is the bias contract's V/R current, so Icp x R1 follows 1/R; the cascoded DAC
* keeps the mirrors within -4 .. +8 % of that over the corners (cp-notes.md).
*
* Dump loop (the replica servo, R3). In the idle state (up = dn = 0) both output devices meet at
* the dump. A PMOS pair compares the dump with vctrl; its dump-side current, through a diode load
* with a cross-coupled pair (gain x2.7), sets the trim Ntr takes from the nb diode's feed, so a dump
* above vctrl makes DN stronger until the dump sits at vctrl: DN = UP at the drain voltage vctrl,
* device mismatch of the output pair included. Every node in the loop but the dump is a diode node,
* so it is a one-pole loop set by Cdump, and every current in it follows the code (a 50 mV vctrl
* step settles to 2 % in 2.3 ns at code 0, 0.5 ns at code 15, ~10 % overshoot; from power-up it
* settles within ~12 ns of the bias). No integrator: the loop is proportional, so the
* dump sits a few mV from vctrl (more with copy mismatch), and the charge of su/sd (~11 fF) over
* that difference is the pump's main static-phase term. One-sided pulses move the dump; the loop
* restores it while both currents flow in the dump, so the restoring current does not reach vctrl.
*
* Ports: up/upb, dn/dnb complementary (from pfd); icp3..icp0 code, MSB first, code 0 smallest;
* ibn: the bias contract's NMOS diode (nmos_lvt nfin=4, 10 uA x (vdd/0.7)/rfac); ibp is not used.
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl

* --- code DAC: ibn -> n out (b0) -> pd1 diode (b1) -> p out (b2) -> nd diode -> n out (b3) -> pb
* Every segment switch sits in the segment's drain: a drop there leaves its current alone (a drop
* in a weak-inversion source would cut it by ~3 %/mV). Every mirror device in the DAC has an slvt
* cascode on its own gate, so a diode and its outputs work at the same Vds. Without them each
* output sat at a larger Vds than its diode by vdd - Vgs(n) - Vsg(p), which grows at ff and
* shrinks at ss, and the chain took Icp 16 % over its V/R scaling at ff_hot (10 % under at
* ss_cold). The b0 stage cannot match its diode (ibn is the contract's bare diode), so its
* cascode holds Nk0a at ~0.1 V, where its current barely moves over the corners.
Nk0a k0x ibn vss vss nmos_lvt nfin=7 asej={jarea(7)} adej={jarea(7)/2} psej={jperim(7)} pdej={jperim(7)/2} $ contract mirror, default length: 15 uA at ~0.1 V Vds
Nc0a pd1 ibn k0x vss nmos_slvt nfin=14 asej={jarea(14)/2} adej={jarea(14)} psej={jperim(14)/2} pdej={jperim(14)} $ its cascode at the ibn gate: k0x = Vgs(lvt) - Vgs(slvt)
Nk0b k0y ibn vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ b0 segment: 1/7 more
Nc0b k0d ibn k0y vss nmos_slvt nfin=2 asej={jarea(2)/2} adej={jarea(2)/2} psej={jperim(2)/2} pdej={jperim(2)/2} $ its cascode, same density as Nc0a
Nk0s k0d icp0 pd1 vss nmos_rvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2} $ b0 switch into pd1; rvt: off at Vgs ~0, no leak
Nk1a p1x pd1 vdd vdd pmos_lvt nfin=10 l=42n asej={jarea(10)} adej={jarea(10)/2} psej={jperim(10)} pdej={jperim(10)/2} $ pd1 diode, 10 fins always in
Nc1a pd1 pd1 p1x vdd pmos_slvt nfin=60 asej={jarea(60)/2} adej={jarea(60)} psej={jperim(60)/2} pdej={jperim(60)} $ its cascode; 6 x the fins puts p1x ~0.13 V under vdd
Nk1b k1x pd1 vdd vdd pmos_lvt nfin=3 l=42n asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ b1 segment: in while b1 = 0, 13/10
Nc1b k1d pd1 k1x vdd pmos_slvt nfin=18 asej={jarea(18)/2} adej={jarea(18)/2} psej={jperim(18)/2} pdej={jperim(18)/2} $ its cascode, 6 x
Nk1s k1d icp1 pd1 vdd pmos_rvt nfin=8 asej={jarea(8)} adej={jarea(8)/2} psej={jperim(8)} pdej={jperim(8)/2} $ b1 switch, on at icp1 = 0; rvt: off at Vgs ~0
Nk2a k2x pd1 vdd vdd pmos_lvt nfin=11 l=42n asej={jarea(11)} adej={jarea(11)/2} psej={jperim(11)} pdej={jperim(11)/2} $ pd1 mirror output: 11/13 or 11/10 of I(pd1)
Nc2a nd pd1 k2x vdd pmos_slvt nfin=66 asej={jarea(66)/2} adej={jarea(66)} psej={jperim(66)/2} pdej={jperim(66)} $ its cascode, 6 x
Nk2b k2y pd1 vdd vdd pmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)/2} psej={jperim(8)} pdej={jperim(8)/2} $ b2 segment: 19/11
Nc2b k2d pd1 k2y vdd pmos_slvt nfin=48 asej={jarea(48)/2} adej={jarea(48)} psej={jperim(48)/2} pdej={jperim(48)} $ its cascode, 6 x
Nk2s k2d icp2 nd vss nmos_slvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ b2 switch into nd (~0.25 V): 0.4 V of drive
Nk3d n3x nd vss vss nmos_lvt nfin=35 l=42n asej={jarea(35)} adej={jarea(35)/2} psej={jperim(35)} pdej={jperim(35)/2} $ nd diode: 10-32 uA, 0.3-1 uA/fin
Nc3d nd nd n3x vss nmos_slvt nfin=210 asej={jarea(210)/2} adej={jarea(210)} psej={jperim(210)/2} pdej={jperim(210)} $ its cascode; 6 x puts n3x at ~0.13 V
Nk3a k3x nd vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)/2} psej={jperim(8)} pdej={jperim(8)/2} $ nd mirror output into pb: 8/35
Nc3a pb nd k3x vss nmos_slvt nfin=48 asej={jarea(48)/2} adej={jarea(48)} psej={jperim(48)/2} pdej={jperim(48)} $ its cascode, 6 x
Nk3b k3y nd vss vss nmos_lvt nfin=15 l=42n asej={jarea(15)} adej={jarea(15)/2} psej={jperim(15)} pdej={jperim(15)/2} $ b3 segment: 23/8
Nc3b k3d nd k3y vss nmos_slvt nfin=90 asej={jarea(90)/2} adej={jarea(90)/2} psej={jperim(90)/2} pdej={jperim(90)/2} $ its cascode, 6 x
Nk3s k3d icp3 pb vss nmos_rvt nfin=16 asej={jarea(16)} adej={jarea(16)/2} psej={jperim(16)} pdej={jperim(16)/2} $ b3 switch into pb; rvt: off at Vgs ~0, no leak
Npb pb pb vdd vdd pmos_lvt nfin=30 l=42n asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)} $ pb diode: Icp x 30/192 (2.9-21 uA at tt)

* --- DN bias: a copy of pb into the nb diode, less the dump loop's trim
Nnc nb pb vdd vdd pmos_lvt nfin=76 l=42n asej={jarea(76)} adej={jarea(76)} psej={jperim(76)} pdej={jperim(76)} $ copy: Icp x 0.40, the nb share plus the nominal trim
Nnb nb nb vss vss nmos_lvt nfin=48 l=42n asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ nb diode: Icp/4 nominal, the DN sink's density
Ntr nb vi vss vss nmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ trim: 4 x I(Nvi); nominal Icp x 0.15, so DN can rise
*                                               +60 % or fall to 0 (copy mismatch is ~13 % sigma)

* --- dump loop amplifier: dump against vctrl, into vi
Nrt rt pb vdd vdd pmos_lvt nfin=24 l=42n asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)} $ tail: Icp/8 (follows the code)
Nr1 vi dump rt vdd pmos_slvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ pair, dump side: dump up -> less into vi -> more DN
Nr2 va vctrl rt vdd pmos_slvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ pair, vctrl side; 64 fins: ~3.5 mV offset sigma
Nvi vi vi vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ load diode, dump side; Ntr's density (Ntr = 4 x)
Nva va va vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ load diode, vctrl side
Nx1 vi va vss vss nmos_lvt nfin=5 l=42n asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ cross-coupled pair at 5/8 of the diodes: the
Nx2 va vi vss vss nmos_lvt nfin=5 l=42n asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} $ load's differential gain x 1/(1 - 5/8) = 2.7 (no
*                                               latch below 1): the dump offset a given trim needs
*                                               is 2.7 x smaller (see failures-pump.md)
Cdump dump vss {0.33p*cfac}                   $ the loop's dominant pole: ~10 % overshoot at code 15;
*                                               a 40 ps one-sided pulse at code 8 moves it ~7 mV

* --- output: source, sink and steering switches
Nup su pb vdd vdd pmos_lvt nfin=192 l=42n asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ UP source, >= 32 fins (R3); 0.1-1 uA/fin
Ndn sd nb vss vss nmos_lvt nfin=192 l=42n asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ DN sink, same
Nuv su upb vctrl vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ UP -> vctrl while up = 1
Nud su up dump vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ UP -> dump while up = 0
Ndv sd dn vctrl vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ DN <- vctrl while dn = 1
Ndd sd dnb dump vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ DN <- dump while dn = 0

* --- wire load on every local net
Cw_k0x k0x vss {cwire}
Cw_k0y k0y vss {cwire}
Cw_k0d k0d vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_p1x p1x vss {cwire}
Cw_k1x k1x vss {cwire}
Cw_k1d k1d vss {cwire}
Cw_k2x k2x vss {cwire}
Cw_k2y k2y vss {cwire}
Cw_k2d k2d vss {cwire}
Cw_nd nd vss {cwire}
Cw_n3x n3x vss {cwire}
Cw_k3x k3x vss {cwire}
Cw_k3y k3y vss {cwire}
Cw_k3d k3d vss {cwire}
Cw_pb pb vss {cwire}
Cw_nb nb vss {cwire}
Cw_vi vi vss {cwire}
Cw_va va vss {cwire}
Cw_rt rt vss {cwire}
Cw_dump dump vss {cwire}
Cw_su su vss {cwire}
Cw_sd sd vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends cp
