* cp: current-steering charge pump, 4-bit segmented current, UP matched to DN at vctrl by a servo.
*
* Topology. The UP source array (PMOS, common drain su) and the DN sink array (NMOS, common drain
* sd) run all the time. Transmission gates steer each one either into vctrl (up = 1 / dn = 1) or
* into the dump node. In the idle state (up = dn = 0) both arrays meet at the dump, so the dump is
* a replica of vctrl made of the very devices that pump: a servo (OTA -> integrator -> trim current
* into the UP bias diode) holds the dump at vctrl, which makes UP equal to DN at the drain voltage
* vctrl. With the dump at vctrl, su and sd do not move when a switch turns over (no charge
* sharing). The servo is slow (unity gain ~5 MHz): in lock, the UP and DN pulses are equal and the
* servo sees their average; one-sided pulses (acquisition, phase steps) only move the dump.
*
* Current. Icp(code) = 20 uA x F(code) / 32, F = 33 37 42 48 54 60 68 77 86 97 110 124 139 157 177
* 199 fins: 20.6 .. 124 uA at tt, ratio 6.0, steps <= 13.5 %, code 8 = 53.8 uA. The 20 uA is two
* units of the bias contract (10 uA x (vdd/0.7) / rfac), so Icp x R1 holds over rfac and vdd.
* A decoder turns icp<3:0> into a thermometer code t1..t15; segment k adds F(k) - F(k-1) fins.
* Sources and sinks are lvt at twice minimum length (l=42n) at 0.625 uA/fin: weak inversion, so
* they stay within ~5 % of their current down to 0.19 V across them (window 0.20-0.45 V at 0.665 V).
*
* Switches are slvt transmission gates: the NMOS half conducts at the bottom of the window, the
* PMOS half at the top (a single device would have ~0.2 V of gate drive at one end).
*
* Ports: up/upb, dn/dnb complementary (from pfd); icp3..icp0 code, MSB first, code 0 smallest;
* ibp/ibn: the bias contract's diode nodes (pmos_lvt / nmos_lvt nfin=4, 10 uA x (vdd/0.7)/rfac).
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl

* --- bias --------------------------------------------------------------------------------------
* DN side: 20 uA (two contract units) into the nb diode; the sinks mirror nb at the same density.
Nmn nb ibp vdd vdd pmos_lvt nfin=8            $ contract mirror: 10 uA x 8/4 = 20 uA
Nnb nb nb vss vss nmos_lvt nfin=32 l=42n      $ nb diode: 0.625 uA/fin, the sinks' density
Cnb nb vss {0.2p*cfac}                        $ holds nb against kicks through the sinks' Cgd
* UP side: the pb diode takes 12.5 uA fixed from the contract plus the servo's trim (~7.5 uA).
Nmp pb ibn vss vss nmos_lvt nfin=5            $ contract mirror: 10 uA x 5/4 = 12.5 uA, 62 % of pb
Npb pb pb vdd vdd pmos_lvt nfin=32 l=42n      $ pb diode: same density as the UP array
Cpb pb vdd {0.2p*cfac}                        $ holds pb (to vdd: the sources' reference)
Ntr pb vi vss vss nmos_slvt nfin=32           $ servo trim: ~7.5 uA at vi ~0.2 V (0.23 uA/fin, weak
*                                               inversion keeps vi low, inside the OTA's output range)

* --- servo: dump vs vctrl -> integrator vi -> trim ---------------------------------------------
* Tail 0.25 uA: a 1:10 step-down of one contract unit fin (2.5 uA).
Nq1 qb ibn vss vss nmos_lvt nfin=1            $ contract mirror: 2.5 uA
Nq2 qb qb vdd vdd pmos_lvt nfin=10            $ diode at 0.25 uA/fin
Nqt ts qb vdd vdd pmos_lvt nfin=1             $ OTA tail: 0.25 uA
* PMOS pair, slvt at 16 nA/fin (deep weak inversion): |Vgs| ~0.11 V at ss_cold, so the tail keeps
* ~0.1 V at vctrl = 0.45 V and vdd = 0.665 V.
Na1 a1 vctrl ts vdd pmos_slvt nfin=8          $ input pair, vctrl side (offset 20 mV/sqrt(8) each)
Na2 vi dump ts vdd pmos_slvt nfin=8           $ input pair, dump side: dump up -> vi down -> less UP
Na3 a1 a1 vss vss nmos_slvt nfin=4            $ mirror load diode (31 nA/fin)
Na4 vi a1 vss vss nmos_slvt nfin=4            $ mirror load output
Cint vi vss {2p*cfac}                         $ integrator: servo unity gain ~5 MHz, below the dump
*                                               pole (~9 MHz at code 0); slew 0.12 V/us
Cdump dump vss {0.15p*cfac}                   $ holds the dump through one-sided pulses (54 uA x
*                                               10 ps moves it 3 mV)

* --- steering switches: slvt transmission gates -------------------------------------------------
Nuvn vctrl up su vss nmos_slvt nfin=16        $ UP -> vctrl; 16+16 fins: < 20 mV at 124 uA, any
Nuvp vctrl upb su vdd pmos_slvt nfin=16       $ vctrl in the window
Nudn dump upb su vss nmos_slvt nfin=16        $ UP -> dump (idle), same as the vctrl gate
Nudp dump up su vdd pmos_slvt nfin=16
Ndvn vctrl dn sd vss nmos_slvt nfin=16        $ DN <- vctrl
Ndvp vctrl dnb sd vdd pmos_slvt nfin=16
Nddn dump dnb sd vss nmos_slvt nfin=16        $ DN <- dump (idle)
Nddp dump dn sd vdd pmos_slvt nfin=16

* --- UP source array: pmos_lvt l=42n at 0.625 uA/fin (the pb diode's density); segment k
* switched on by t_k through a gate transmission gate, else its gate is pulled to vdd.
* Fins F(code) = 33 37 42 48 54 60 68 77 86 97 110 124 139 157 177 199: geometric, ratio 6.03,
* steps 9.8..13.5 %; the base (33 fins) is always on.
Nus0 su pb vdd vdd pmos_lvt nfin=33 l=42n   $ base segment, code 0: 33 fins (>= 32 for matching)
Nus1 su gu1 vdd vdd pmos_lvt nfin=4 l=42n   $ segment 1: F(1)-F(0) = 4 fins
Nug1n gu1 t1 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug1p gu1 t1b pb vdd pmos_lvt nfin=1
Nuo1 gu1 t1 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus2 su gu2 vdd vdd pmos_lvt nfin=5 l=42n   $ segment 2: F(2)-F(1) = 5 fins
Nug2n gu2 t2 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug2p gu2 t2b pb vdd pmos_lvt nfin=1
Nuo2 gu2 t2 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus3 su gu3 vdd vdd pmos_lvt nfin=6 l=42n   $ segment 3: F(3)-F(2) = 6 fins
Nug3n gu3 t3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug3p gu3 t3b pb vdd pmos_lvt nfin=1
Nuo3 gu3 t3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus4 su gu4 vdd vdd pmos_lvt nfin=6 l=42n   $ segment 4: F(4)-F(3) = 6 fins
Nug4n gu4 h1 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug4p gu4 h1b pb vdd pmos_lvt nfin=1
Nuo4 gu4 h1 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus5 su gu5 vdd vdd pmos_lvt nfin=6 l=42n   $ segment 5: F(5)-F(4) = 6 fins
Nug5n gu5 t5 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug5p gu5 t5b pb vdd pmos_lvt nfin=1
Nuo5 gu5 t5 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus6 su gu6 vdd vdd pmos_lvt nfin=8 l=42n   $ segment 6: F(6)-F(5) = 8 fins
Nug6n gu6 t6 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug6p gu6 t6b pb vdd pmos_lvt nfin=1
Nuo6 gu6 t6 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus7 su gu7 vdd vdd pmos_lvt nfin=9 l=42n   $ segment 7: F(7)-F(6) = 9 fins
Nug7n gu7 t7 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug7p gu7 t7b pb vdd pmos_lvt nfin=1
Nuo7 gu7 t7 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus8 su gu8 vdd vdd pmos_lvt nfin=9 l=42n   $ segment 8: F(8)-F(7) = 9 fins
Nug8n gu8 icp3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug8p gu8 h2b pb vdd pmos_lvt nfin=1
Nuo8 gu8 icp3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus9 su gu9 vdd vdd pmos_lvt nfin=11 l=42n   $ segment 9: F(9)-F(8) = 11 fins
Nug9n gu9 t9 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug9p gu9 t9b pb vdd pmos_lvt nfin=1
Nuo9 gu9 t9 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus10 su gu10 vdd vdd pmos_lvt nfin=13 l=42n   $ segment 10: F(10)-F(9) = 13 fins
Nug10n gu10 t10 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug10p gu10 t10b pb vdd pmos_lvt nfin=1
Nuo10 gu10 t10 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus11 su gu11 vdd vdd pmos_lvt nfin=14 l=42n   $ segment 11: F(11)-F(10) = 14 fins
Nug11n gu11 t11 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug11p gu11 t11b pb vdd pmos_lvt nfin=1
Nuo11 gu11 t11 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus12 su gu12 vdd vdd pmos_lvt nfin=15 l=42n   $ segment 12: F(12)-F(11) = 15 fins
Nug12n gu12 h3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug12p gu12 h3b pb vdd pmos_lvt nfin=1
Nuo12 gu12 h3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus13 su gu13 vdd vdd pmos_lvt nfin=18 l=42n   $ segment 13: F(13)-F(12) = 18 fins
Nug13n gu13 t13 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug13p gu13 t13b pb vdd pmos_lvt nfin=1
Nuo13 gu13 t13 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus14 su gu14 vdd vdd pmos_lvt nfin=20 l=42n   $ segment 14: F(14)-F(13) = 20 fins
Nug14n gu14 t14 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug14p gu14 t14b pb vdd pmos_lvt nfin=1
Nuo14 gu14 t14 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus15 su gu15 vdd vdd pmos_lvt nfin=22 l=42n   $ segment 15: F(15)-F(14) = 22 fins
Nug15n gu15 t15 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug15p gu15 t15b pb vdd pmos_lvt nfin=1
Nuo15 gu15 t15 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
* --- DN sink array: nmos_lvt l=42n at 0.625 uA/fin (the nb diode's density), same segments.
Nds0 sd nb vss vss nmos_lvt nfin=33 l=42n   $ base segment, code 0: 33 fins
Nds1 sd gd1 vss vss nmos_lvt nfin=4 l=42n   $ segment 1: 4 fins
Ndg1n gd1 t1 nb vss nmos_lvt nfin=1   $ gate pass
Ndg1p gd1 t1b nb vdd pmos_lvt nfin=1
Ndo1 gd1 t1b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds2 sd gd2 vss vss nmos_lvt nfin=5 l=42n   $ segment 2: 5 fins
Ndg2n gd2 t2 nb vss nmos_lvt nfin=1   $ gate pass
Ndg2p gd2 t2b nb vdd pmos_lvt nfin=1
Ndo2 gd2 t2b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds3 sd gd3 vss vss nmos_lvt nfin=6 l=42n   $ segment 3: 6 fins
Ndg3n gd3 t3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg3p gd3 t3b nb vdd pmos_lvt nfin=1
Ndo3 gd3 t3b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds4 sd gd4 vss vss nmos_lvt nfin=6 l=42n   $ segment 4: 6 fins
Ndg4n gd4 h1 nb vss nmos_lvt nfin=1   $ gate pass
Ndg4p gd4 h1b nb vdd pmos_lvt nfin=1
Ndo4 gd4 h1b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds5 sd gd5 vss vss nmos_lvt nfin=6 l=42n   $ segment 5: 6 fins
Ndg5n gd5 t5 nb vss nmos_lvt nfin=1   $ gate pass
Ndg5p gd5 t5b nb vdd pmos_lvt nfin=1
Ndo5 gd5 t5b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds6 sd gd6 vss vss nmos_lvt nfin=8 l=42n   $ segment 6: 8 fins
Ndg6n gd6 t6 nb vss nmos_lvt nfin=1   $ gate pass
Ndg6p gd6 t6b nb vdd pmos_lvt nfin=1
Ndo6 gd6 t6b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds7 sd gd7 vss vss nmos_lvt nfin=9 l=42n   $ segment 7: 9 fins
Ndg7n gd7 t7 nb vss nmos_lvt nfin=1   $ gate pass
Ndg7p gd7 t7b nb vdd pmos_lvt nfin=1
Ndo7 gd7 t7b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds8 sd gd8 vss vss nmos_lvt nfin=9 l=42n   $ segment 8: 9 fins
Ndg8n gd8 icp3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg8p gd8 h2b nb vdd pmos_lvt nfin=1
Ndo8 gd8 h2b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds9 sd gd9 vss vss nmos_lvt nfin=11 l=42n   $ segment 9: 11 fins
Ndg9n gd9 t9 nb vss nmos_lvt nfin=1   $ gate pass
Ndg9p gd9 t9b nb vdd pmos_lvt nfin=1
Ndo9 gd9 t9b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds10 sd gd10 vss vss nmos_lvt nfin=13 l=42n   $ segment 10: 13 fins
Ndg10n gd10 t10 nb vss nmos_lvt nfin=1   $ gate pass
Ndg10p gd10 t10b nb vdd pmos_lvt nfin=1
Ndo10 gd10 t10b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds11 sd gd11 vss vss nmos_lvt nfin=14 l=42n   $ segment 11: 14 fins
Ndg11n gd11 t11 nb vss nmos_lvt nfin=1   $ gate pass
Ndg11p gd11 t11b nb vdd pmos_lvt nfin=1
Ndo11 gd11 t11b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds12 sd gd12 vss vss nmos_lvt nfin=15 l=42n   $ segment 12: 15 fins
Ndg12n gd12 h3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg12p gd12 h3b nb vdd pmos_lvt nfin=1
Ndo12 gd12 h3b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds13 sd gd13 vss vss nmos_lvt nfin=18 l=42n   $ segment 13: 18 fins
Ndg13n gd13 t13 nb vss nmos_lvt nfin=1   $ gate pass
Ndg13p gd13 t13b nb vdd pmos_lvt nfin=1
Ndo13 gd13 t13b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds14 sd gd14 vss vss nmos_lvt nfin=20 l=42n   $ segment 14: 20 fins
Ndg14n gd14 t14 nb vss nmos_lvt nfin=1   $ gate pass
Ndg14p gd14 t14b nb vdd pmos_lvt nfin=1
Ndo14 gd14 t14b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds15 sd gd15 vss vss nmos_lvt nfin=22 l=42n   $ segment 15: 22 fins
Ndg15n gd15 t15 nb vss nmos_lvt nfin=1   $ gate pass
Ndg15p gd15 t15b nb vdd pmos_lvt nfin=1
Ndo15 gd15 t15b vss vss nmos_lvt nfin=1   $ off: gate to vss

* --- code decoder: icp<3:0> -> thermometer t1..t15 (t_k = code >= k), static CMOS, nfin=1
* hi = icp3 icp2, lo = icp1 icp0; H_p = [hi >= p], L_q = [lo >= q]; t_4p+q = H_p+1 | (H_p & L_q)
Nh1bp1 h1bx icp3 vdd vdd pmos_lvt nfin=1   $ H1 = icp3 | icp2 (static logic: one fin is enough)
Nh1bp2 h1b icp2 h1bx vdd pmos_lvt nfin=1
Nh1bn1 h1b icp3 vss vss nmos_lvt nfin=1
Nh1bn2 h1b icp2 vss vss nmos_lvt nfin=1
Nh1p h1 h1b vdd vdd pmos_lvt nfin=1
Nh1n h1 h1b vss vss nmos_lvt nfin=1
Nh2bp h2b icp3 vdd vdd pmos_lvt nfin=1   $ H2 = icp3
Nh2bn h2b icp3 vss vss nmos_lvt nfin=1
Nh3bp1 h3b icp3 vdd vdd pmos_lvt nfin=1   $ H3 = icp3 & icp2
Nh3bp2 h3b icp2 vdd vdd pmos_lvt nfin=1
Nh3bn1 h3b icp3 h3bx vss nmos_lvt nfin=1
Nh3bn2 h3bx icp2 vss vss nmos_lvt nfin=1
Nh3p h3 h3b vdd vdd pmos_lvt nfin=1
Nh3n h3 h3b vss vss nmos_lvt nfin=1
Nl1bp1 l1bx icp1 vdd vdd pmos_lvt nfin=1   $ L1 = icp1 | icp0
Nl1bp2 l1b icp0 l1bx vdd pmos_lvt nfin=1
Nl1bn1 l1b icp1 vss vss nmos_lvt nfin=1
Nl1bn2 l1b icp0 vss vss nmos_lvt nfin=1
Nl1p l1 l1b vdd vdd pmos_lvt nfin=1
Nl1n l1 l1b vss vss nmos_lvt nfin=1
Nl3bp1 l3b icp1 vdd vdd pmos_lvt nfin=1   $ L3 = icp1 & icp0
Nl3bp2 l3b icp0 vdd vdd pmos_lvt nfin=1
Nl3bn1 l3b icp1 l3bx vss nmos_lvt nfin=1
Nl3bn2 l3bx icp0 vss vss nmos_lvt nfin=1
Nl3p l3 l3b vdd vdd pmos_lvt nfin=1
Nl3n l3 l3b vss vss nmos_lvt nfin=1
Nt1bp1 t1bx h1 vdd vdd pmos_lvt nfin=1   $ t1 = H1 | L1
Nt1bp2 t1b l1 t1bx vdd pmos_lvt nfin=1
Nt1bn1 t1b h1 vss vss nmos_lvt nfin=1
Nt1bn2 t1b l1 vss vss nmos_lvt nfin=1
Nt1p t1 t1b vdd vdd pmos_lvt nfin=1
Nt1n t1 t1b vss vss nmos_lvt nfin=1
Nt2bp1 t2bx h1 vdd vdd pmos_lvt nfin=1   $ t2 = H1 | L2
Nt2bp2 t2b icp1 t2bx vdd pmos_lvt nfin=1
Nt2bn1 t2b h1 vss vss nmos_lvt nfin=1
Nt2bn2 t2b icp1 vss vss nmos_lvt nfin=1
Nt2p t2 t2b vdd vdd pmos_lvt nfin=1
Nt2n t2 t2b vss vss nmos_lvt nfin=1
Nt3bp1 t3bx h1 vdd vdd pmos_lvt nfin=1   $ t3 = H1 | L3
Nt3bp2 t3b l3 t3bx vdd pmos_lvt nfin=1
Nt3bn1 t3b h1 vss vss nmos_lvt nfin=1
Nt3bn2 t3b l3 vss vss nmos_lvt nfin=1
Nt3p t3 t3b vdd vdd pmos_lvt nfin=1
Nt3n t3 t3b vss vss nmos_lvt nfin=1
Nt5bp1 t5bx h1 vdd vdd pmos_lvt nfin=1   $ t5 = H2 | (H1 & L1)
Nt5bp2 t5bx l1 vdd vdd pmos_lvt nfin=1
Nt5bp3 t5b icp3 t5bx vdd pmos_lvt nfin=1
Nt5bn1 t5b h1 t5by vss nmos_lvt nfin=1
Nt5bn2 t5by l1 vss vss nmos_lvt nfin=1
Nt5bn3 t5b icp3 vss vss nmos_lvt nfin=1
Nt5p t5 t5b vdd vdd pmos_lvt nfin=1
Nt5n t5 t5b vss vss nmos_lvt nfin=1
Nt6bp1 t6bx h1 vdd vdd pmos_lvt nfin=1   $ t6 = H2 | (H1 & L2)
Nt6bp2 t6bx icp1 vdd vdd pmos_lvt nfin=1
Nt6bp3 t6b icp3 t6bx vdd pmos_lvt nfin=1
Nt6bn1 t6b h1 t6by vss nmos_lvt nfin=1
Nt6bn2 t6by icp1 vss vss nmos_lvt nfin=1
Nt6bn3 t6b icp3 vss vss nmos_lvt nfin=1
Nt6p t6 t6b vdd vdd pmos_lvt nfin=1
Nt6n t6 t6b vss vss nmos_lvt nfin=1
Nt7bp1 t7bx h1 vdd vdd pmos_lvt nfin=1   $ t7 = H2 | (H1 & L3)
Nt7bp2 t7bx l3 vdd vdd pmos_lvt nfin=1
Nt7bp3 t7b icp3 t7bx vdd pmos_lvt nfin=1
Nt7bn1 t7b h1 t7by vss nmos_lvt nfin=1
Nt7bn2 t7by l3 vss vss nmos_lvt nfin=1
Nt7bn3 t7b icp3 vss vss nmos_lvt nfin=1
Nt7p t7 t7b vdd vdd pmos_lvt nfin=1
Nt7n t7 t7b vss vss nmos_lvt nfin=1
Nt9bp1 t9bx icp3 vdd vdd pmos_lvt nfin=1   $ t9 = H3 | (H2 & L1)
Nt9bp2 t9bx l1 vdd vdd pmos_lvt nfin=1
Nt9bp3 t9b h3 t9bx vdd pmos_lvt nfin=1
Nt9bn1 t9b icp3 t9by vss nmos_lvt nfin=1
Nt9bn2 t9by l1 vss vss nmos_lvt nfin=1
Nt9bn3 t9b h3 vss vss nmos_lvt nfin=1
Nt9p t9 t9b vdd vdd pmos_lvt nfin=1
Nt9n t9 t9b vss vss nmos_lvt nfin=1
Nt10bp1 t10bx icp3 vdd vdd pmos_lvt nfin=1   $ t10 = H3 | (H2 & L2)
Nt10bp2 t10bx icp1 vdd vdd pmos_lvt nfin=1
Nt10bp3 t10b h3 t10bx vdd pmos_lvt nfin=1
Nt10bn1 t10b icp3 t10by vss nmos_lvt nfin=1
Nt10bn2 t10by icp1 vss vss nmos_lvt nfin=1
Nt10bn3 t10b h3 vss vss nmos_lvt nfin=1
Nt10p t10 t10b vdd vdd pmos_lvt nfin=1
Nt10n t10 t10b vss vss nmos_lvt nfin=1
Nt11bp1 t11bx icp3 vdd vdd pmos_lvt nfin=1   $ t11 = H3 | (H2 & L3)
Nt11bp2 t11bx l3 vdd vdd pmos_lvt nfin=1
Nt11bp3 t11b h3 t11bx vdd pmos_lvt nfin=1
Nt11bn1 t11b icp3 t11by vss nmos_lvt nfin=1
Nt11bn2 t11by l3 vss vss nmos_lvt nfin=1
Nt11bn3 t11b h3 vss vss nmos_lvt nfin=1
Nt11p t11 t11b vdd vdd pmos_lvt nfin=1
Nt11n t11 t11b vss vss nmos_lvt nfin=1
Nt13bp1 t13b h3 vdd vdd pmos_lvt nfin=1   $ t13 = H3 & L1
Nt13bp2 t13b l1 vdd vdd pmos_lvt nfin=1
Nt13bn1 t13b h3 t13bx vss nmos_lvt nfin=1
Nt13bn2 t13bx l1 vss vss nmos_lvt nfin=1
Nt13p t13 t13b vdd vdd pmos_lvt nfin=1
Nt13n t13 t13b vss vss nmos_lvt nfin=1
Nt14bp1 t14b h3 vdd vdd pmos_lvt nfin=1   $ t14 = H3 & L2
Nt14bp2 t14b icp1 vdd vdd pmos_lvt nfin=1
Nt14bn1 t14b h3 t14bx vss nmos_lvt nfin=1
Nt14bn2 t14bx icp1 vss vss nmos_lvt nfin=1
Nt14p t14 t14b vdd vdd pmos_lvt nfin=1
Nt14n t14 t14b vss vss nmos_lvt nfin=1
Nt15bp1 t15b h3 vdd vdd pmos_lvt nfin=1   $ t15 = H3 & L3
Nt15bp2 t15b l3 vdd vdd pmos_lvt nfin=1
Nt15bn1 t15b h3 t15bx vss nmos_lvt nfin=1
Nt15bn2 t15bx l3 vss vss nmos_lvt nfin=1
Nt15p t15 t15b vdd vdd pmos_lvt nfin=1
Nt15n t15 t15b vss vss nmos_lvt nfin=1

* --- wire load on every local net ---------------------------------------------------------
Cw_vctrl vctrl vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_vi vi vss {cwire}
Cw_qb qb vss {cwire}
Cw_ts ts vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_dump dump vss {cwire}
Cw_su su vss {cwire}
Cw_sd sd vss {cwire}
Cw_h1bx h1bx vss {cwire}
Cw_h1b h1b vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h2b h2b vss {cwire}
Cw_h3bx h3bx vss {cwire}
Cw_h3b h3b vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_l1bx l1bx vss {cwire}
Cw_l1b l1b vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l3bx l3bx vss {cwire}
Cw_l3b l3b vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_t1bx t1bx vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2bx t2bx vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3bx t3bx vss {cwire}
Cw_t3b t3b vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t5bx t5bx vss {cwire}
Cw_t5by t5by vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6bx t6bx vss {cwire}
Cw_t6by t6by vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7bx t7bx vss {cwire}
Cw_t7by t7by vss {cwire}
Cw_t7b t7b vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t9bx t9bx vss {cwire}
Cw_t9by t9by vss {cwire}
Cw_t9b t9b vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10bx t10bx vss {cwire}
Cw_t10by t10by vss {cwire}
Cw_t10b t10b vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11bx t11bx vss {cwire}
Cw_t11by t11by vss {cwire}
Cw_t11b t11b vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t13bx t13bx vss {cwire}
Cw_t13b t13b vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14bx t14bx vss {cwire}
Cw_t14b t14b vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15bx t15bx vss {cwire}
Cw_t15b t15b vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_gu1 gu1 vss {cwire}
Cw_gd1 gd1 vss {cwire}
Cw_gu2 gu2 vss {cwire}
Cw_gd2 gd2 vss {cwire}
Cw_gu3 gu3 vss {cwire}
Cw_gd3 gd3 vss {cwire}
Cw_gu4 gu4 vss {cwire}
Cw_gd4 gd4 vss {cwire}
Cw_gu5 gu5 vss {cwire}
Cw_gd5 gd5 vss {cwire}
Cw_gu6 gu6 vss {cwire}
Cw_gd6 gd6 vss {cwire}
Cw_gu7 gu7 vss {cwire}
Cw_gd7 gd7 vss {cwire}
Cw_gu8 gu8 vss {cwire}
Cw_gd8 gd8 vss {cwire}
Cw_gu9 gu9 vss {cwire}
Cw_gd9 gd9 vss {cwire}
Cw_gu10 gu10 vss {cwire}
Cw_gd10 gd10 vss {cwire}
Cw_gu11 gu11 vss {cwire}
Cw_gd11 gd11 vss {cwire}
Cw_gu12 gu12 vss {cwire}
Cw_gd12 gd12 vss {cwire}
Cw_gu13 gu13 vss {cwire}
Cw_gd13 gd13 vss {cwire}
Cw_gu14 gu14 vss {cwire}
Cw_gd14 gd14 vss {cwire}
Cw_gu15 gu15 vss {cwire}
Cw_gd15 gd15 vss {cwire}
.ends cp
