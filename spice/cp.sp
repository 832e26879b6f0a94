* cp: current-steering charge pump, 4-bit segmented current, UP matched to DN at vctrl by a servo.
*
* Topology. The UP source array (PMOS, common drain su) and the DN sink array (NMOS, common drain
* sd) run all the time; transmission gates steer each into vctrl (up = 1 / dn = 1) or into the dump
* node. In the idle state (up = dn = 0) both arrays meet at the dump, so the dump is a replica of
* vctrl built of the very devices that pump. A unity-gain loop holds it at vctrl: an OTA compares
* dump with vctrl and integrates the difference on vi, and vi sets a trim current taken from the DN
* bias diode. With the dump at vctrl, DN equals UP at the drain voltage vctrl (mismatch of the
* arrays, their mirrors and the window included), and su, sd do not move when a switch turns over.
* The loop is slow (unity gain ~5 MHz, integrator slew ~0.1 V/us; ~0.2 us to settle from power-up
* at tt, ~1 us at ss_cold):
* in lock the UP and DN pulses are equal and it sees their average; one-sided pulses only move the
* dump. Static up or dn (a bench) is valid for a few ns, before the integrator moves.
*
* Current. Icp(code) = 20 uA x F(code) / 35 (UP, set by ibn; DN follows), F = 33 37 42 47 53 60 68
* 77 87 98 111 126 143 162 184 208 fins: ~21 .. 125 uA at tt (code 8 ~54 uA), ratio ~6, steps
* <= 14.3 % (benches/pump.py prints the table). A transmission-gate decoder turns icp<3:0> into a
* thermometer code t1..t15; segment k adds F(k) - F(k-1) fins. The 20 uA is two units of the bias
* contract (10 uA x (vdd/0.7) / rfac from ibn), so Icp x R1 holds over rfac and vdd. Sources and
* sinks are lvt at twice minimum length (l=42n) at ~0.6 uA/fin (weak inversion): within ~4 % of
* their current over the window 0.20-0.45 V at 0.665 V.
*
* Switches are slvt transmission gates, 32+32 fins: the NMOS half conducts at the bottom of the
* window, the PMOS half at the top (one device alone has ~0.2 V of gate drive at one end).
*
* Ports: up/upb, dn/dnb complementary (from pfd); icp3..icp0 code, MSB first, code 0 smallest;
* ibn: the bias contract's NMOS diode (nmos_lvt nfin=4, 10 uA x (vdd/0.7)/rfac); ibp is not used.
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl

* --- bias ---------------------------------------------------------------------------------------
* UP side sets Icp: 20 uA (two contract units from ibn) into the pb diode; the UP array mirrors pb.
Nmp pb ibn vss vss nmos_lvt nfin=8            $ contract mirror: 10 uA x 8/4 = 20 uA
Npb pb pb vdd vdd pmos_lvt nfin=35 l=42n      $ pb diode, 35 fins: code 8 (87 fins) ~54 uA at tt
Cpb pb vdd {0.2p*cfac}                        $ holds pb against kicks through the sources' Cgd
* DN side follows: a copy of pb's 20 uA into the nb diode, less what the servo's trim takes away.
Np2 nb pb vdd vdd pmos_lvt nfin=35 l=42n      $ copy of the pb diode: 20 uA
Nnb nb nb vss vss nmos_lvt nfin=22 l=42n      $ nb diode: ~13 uA nominal (20 - 7 trim), 0.6 uA/fin
Cnb nb vss {0.2p*cfac}                        $ holds nb against kicks through the sinks' Cgd
Ntr nb vi vss vss nmos_lvt nfin=112           $ servo trim: takes ~7 uA of the 20 (range 0..~14: DN
*                                               +-50 %) at 0.0625 uA/fin, the density of the OTA's
*                                               load (Na3/Na4): vi sits at the load diode's level at
*                                               every corner (no systematic offset), ~0.22 V at
*                                               ss_cold (inside the OTA's range), ~0.12 V at ff_hot
* ibp is not used: the pump's current comes from ibn alone (the contract's primary V/R output).

* --- servo: dump vs vctrl -> integrator vi -> trim ---------------------------------------------
* OTA: PMOS pair into an NMOS mirror, 0.5 uA tail. Input range 0.20-0.45 V at vdd = 0.665 V: the
* pair sits in deep weak inversion (|Vgs| ~0.1 V at ss_cold), so the tail keeps ~0.1 V at the top of
* the window and the output reaches ~0.25 V at the bottom. Offset ~16 mV sigma (pair and load fins);
* it moves the dump off vctrl, which costs ~0.2 ps of static phase error per mV (charge sharing at
* each switch turn-over) and 0.06 %/mV of UP/DN mismatch.
Nq1 qb ibn vss vss nmos_lvt nfin=1            $ contract mirror: 2.5 uA
Nq2 qb qb vdd vdd pmos_lvt nfin=10            $ diode at 0.25 uA/fin
Nqt ts qb vdd vdd pmos_lvt nfin=2             $ OTA tail: 0.5 uA
Na1 a1 vctrl ts vdd pmos_slvt nfin=16         $ input pair, vctrl side: 16 nA/fin; offset 5 mV each
Na2 vi dump ts vdd pmos_slvt nfin=16          $ input pair, dump side: dump up -> vi down -> more DN
Na3 a1 a1 vss vss nmos_lvt nfin=4             $ mirror load diode: 0.25 uA on 4 fins = Ntr's density
Na4 vi a1 vss vss nmos_lvt nfin=4             $ mirror load output
Cia vi pb {2.7p*cfac}                         $ integrator, 6 pF in all: servo unity gain ~5 MHz,
Cib vi vss {3.3p*cfac}                        $ below the dump pole (~9 MHz at code 0); slew 0.08 V/us.
*                                               45 % of it to pb (outside the loop): at power-up vi
*                                               comes up with the bias near its working point, so
*                                               the servo settles in ~0.2 us at tt, ~1 us at ss_cold
Cdump dump vss {0.15p*cfac}                   $ holds the dump through one-sided pulses (54 uA x
*                                               10 ps moves it 3 mV)

* --- steering switches: slvt transmission gates -------------------------------------------------
Nuvn vctrl up su vss nmos_slvt nfin=32        $ UP -> vctrl; 32+32 fins: ~25 mV at 140 uA, any
Nuvp vctrl upb su vdd pmos_slvt nfin=32       $ vctrl in the window
Nudn dump upb su vss nmos_slvt nfin=32        $ UP -> dump (idle), same as the vctrl gate
Nudp dump up su vdd pmos_slvt nfin=32         $ PMOS half, 32 fins as the NMOS half
Ndvn vctrl dn sd vss nmos_slvt nfin=32        $ DN <- vctrl
Ndvp vctrl dnb sd vdd pmos_slvt nfin=32       $ PMOS half, 32 fins as the NMOS half
Nddn dump dnb sd vss nmos_slvt nfin=32        $ DN <- dump (idle)
Nddp dump dn sd vdd pmos_slvt nfin=32         $ PMOS half, 32 fins as the NMOS half

* --- UP source array: pmos_lvt l=42n, mirrors pb; segment k switched on by t_k through a gate
* transmission gate, else its gate is held at vdd. Fins F(code) = 33 37 42 47 53 60 68 77 87 98
* 111 126 143 162 184 208 (ratio 6.3: the current per fin falls ~4 % from code 0 to code 15 with
* the switch drop, so the current ratio is ~6.0 with steps of 10.7-14.3 %); the base is always on.
Nus0 su pb vdd vdd pmos_lvt nfin=33 l=42n   $ base segment (code 0): 33 fins, >= 32 for matching
Nus1 su gu1 vdd vdd pmos_lvt nfin=4 l=42n   $ segment 1: F(1)-F(0) = 4 fins
Nug1n gu1 t1 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug1p gu1 t1b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo1 gu1 t1 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus2 su gu2 vdd vdd pmos_lvt nfin=5 l=42n   $ segment 2: F(2)-F(1) = 5 fins
Nug2n gu2 t2 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug2p gu2 t2b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo2 gu2 t2 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus3 su gu3 vdd vdd pmos_lvt nfin=5 l=42n   $ segment 3: F(3)-F(2) = 5 fins
Nug3n gu3 t3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug3p gu3 t3b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo3 gu3 t3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus4 su gu4 vdd vdd pmos_lvt nfin=6 l=42n   $ segment 4: F(4)-F(3) = 6 fins
Nug4n gu4 h1 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug4p gu4 h1n pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo4 gu4 h1 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus5 su gu5 vdd vdd pmos_lvt nfin=7 l=42n   $ segment 5: F(5)-F(4) = 7 fins
Nug5n gu5 t5 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug5p gu5 t5b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo5 gu5 t5 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus6 su gu6 vdd vdd pmos_lvt nfin=8 l=42n   $ segment 6: F(6)-F(5) = 8 fins
Nug6n gu6 t6 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug6p gu6 t6b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo6 gu6 t6 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus7 su gu7 vdd vdd pmos_lvt nfin=9 l=42n   $ segment 7: F(7)-F(6) = 9 fins
Nug7n gu7 t7 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug7p gu7 t7b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo7 gu7 t7 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus8 su gu8 vdd vdd pmos_lvt nfin=10 l=42n   $ segment 8: F(8)-F(7) = 10 fins
Nug8n gu8 icp3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug8p gu8 b3n pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo8 gu8 icp3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus9 su gu9 vdd vdd pmos_lvt nfin=11 l=42n   $ segment 9: F(9)-F(8) = 11 fins
Nug9n gu9 t9 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug9p gu9 t9b pb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Nuo9 gu9 t9 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus10 su gu10 vdd vdd pmos_lvt nfin=13 l=42n   $ segment 10: F(10)-F(9) = 13 fins
Nug10n gu10 t10 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug10p gu10 t10b pb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Nuo10 gu10 t10 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus11 su gu11 vdd vdd pmos_lvt nfin=15 l=42n   $ segment 11: F(11)-F(10) = 15 fins
Nug11n gu11 t11 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug11p gu11 t11b pb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Nuo11 gu11 t11 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus12 su gu12 vdd vdd pmos_lvt nfin=17 l=42n   $ segment 12: F(12)-F(11) = 17 fins
Nug12n gu12 h3 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug12p gu12 h3n pb vdd pmos_lvt nfin=1        $ PMOS half of the gate pass
Nuo12 gu12 h3 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus13 su gu13 vdd vdd pmos_lvt nfin=19 l=42n   $ segment 13: F(13)-F(12) = 19 fins
Nug13n gu13 t13 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug13p gu13 t13b pb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Nuo13 gu13 t13 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus14 su gu14 vdd vdd pmos_lvt nfin=22 l=42n   $ segment 14: F(14)-F(13) = 22 fins
Nug14n gu14 t14 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug14p gu14 t14b pb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Nuo14 gu14 t14 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
Nus15 su gu15 vdd vdd pmos_lvt nfin=24 l=42n   $ segment 15: F(15)-F(14) = 24 fins
Nug15n gu15 t15 pb vss nmos_lvt nfin=1   $ gate pass (DC only: one fin)
Nug15p gu15 t15b pb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Nuo15 gu15 t15 vdd vdd pmos_lvt nfin=1   $ off: gate to vdd
* --- DN sink array: nmos_lvt l=42n, mirrors nb; same segments, gates held at vss when off.
Nds0 sd nb vss vss nmos_lvt nfin=33 l=42n   $ base segment (code 0): 33 fins
Nds1 sd gd1 vss vss nmos_lvt nfin=4 l=42n   $ segment 1: 4 fins
Ndg1n gd1 t1 nb vss nmos_lvt nfin=1   $ gate pass
Ndg1p gd1 t1b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo1 gd1 t1b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds2 sd gd2 vss vss nmos_lvt nfin=5 l=42n   $ segment 2: 5 fins
Ndg2n gd2 t2 nb vss nmos_lvt nfin=1   $ gate pass
Ndg2p gd2 t2b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo2 gd2 t2b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds3 sd gd3 vss vss nmos_lvt nfin=5 l=42n   $ segment 3: 5 fins
Ndg3n gd3 t3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg3p gd3 t3b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo3 gd3 t3b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds4 sd gd4 vss vss nmos_lvt nfin=6 l=42n   $ segment 4: 6 fins
Ndg4n gd4 h1 nb vss nmos_lvt nfin=1   $ gate pass
Ndg4p gd4 h1n nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo4 gd4 h1n vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds5 sd gd5 vss vss nmos_lvt nfin=7 l=42n   $ segment 5: 7 fins
Ndg5n gd5 t5 nb vss nmos_lvt nfin=1   $ gate pass
Ndg5p gd5 t5b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo5 gd5 t5b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds6 sd gd6 vss vss nmos_lvt nfin=8 l=42n   $ segment 6: 8 fins
Ndg6n gd6 t6 nb vss nmos_lvt nfin=1   $ gate pass
Ndg6p gd6 t6b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo6 gd6 t6b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds7 sd gd7 vss vss nmos_lvt nfin=9 l=42n   $ segment 7: 9 fins
Ndg7n gd7 t7 nb vss nmos_lvt nfin=1   $ gate pass
Ndg7p gd7 t7b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo7 gd7 t7b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds8 sd gd8 vss vss nmos_lvt nfin=10 l=42n   $ segment 8: 10 fins
Ndg8n gd8 icp3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg8p gd8 b3n nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo8 gd8 b3n vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds9 sd gd9 vss vss nmos_lvt nfin=11 l=42n   $ segment 9: 11 fins
Ndg9n gd9 t9 nb vss nmos_lvt nfin=1   $ gate pass
Ndg9p gd9 t9b nb vdd pmos_lvt nfin=1          $ PMOS half of the gate pass
Ndo9 gd9 t9b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds10 sd gd10 vss vss nmos_lvt nfin=13 l=42n   $ segment 10: 13 fins
Ndg10n gd10 t10 nb vss nmos_lvt nfin=1   $ gate pass
Ndg10p gd10 t10b nb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Ndo10 gd10 t10b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds11 sd gd11 vss vss nmos_lvt nfin=15 l=42n   $ segment 11: 15 fins
Ndg11n gd11 t11 nb vss nmos_lvt nfin=1   $ gate pass
Ndg11p gd11 t11b nb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Ndo11 gd11 t11b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds12 sd gd12 vss vss nmos_lvt nfin=17 l=42n   $ segment 12: 17 fins
Ndg12n gd12 h3 nb vss nmos_lvt nfin=1   $ gate pass
Ndg12p gd12 h3n nb vdd pmos_lvt nfin=1        $ PMOS half of the gate pass
Ndo12 gd12 h3n vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds13 sd gd13 vss vss nmos_lvt nfin=19 l=42n   $ segment 13: 19 fins
Ndg13n gd13 t13 nb vss nmos_lvt nfin=1   $ gate pass
Ndg13p gd13 t13b nb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Ndo13 gd13 t13b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds14 sd gd14 vss vss nmos_lvt nfin=22 l=42n   $ segment 14: 22 fins
Ndg14n gd14 t14 nb vss nmos_lvt nfin=1   $ gate pass
Ndg14p gd14 t14b nb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Ndo14 gd14 t14b vss vss nmos_lvt nfin=1   $ off: gate to vss
Nds15 sd gd15 vss vss nmos_lvt nfin=24 l=42n   $ segment 15: 24 fins
Ndg15n gd15 t15 nb vss nmos_lvt nfin=1   $ gate pass
Ndg15p gd15 t15b nb vdd pmos_lvt nfin=1       $ PMOS half of the gate pass
Ndo15 gd15 t15b vss vss nmos_lvt nfin=1   $ off: gate to vss

* --- code decoder: icp<3:0> -> thermometer t1..t15 (t_k = 1 when code >= k)
* hi = icp3 icp2, lo = icp1 icp0; H_p = [hi >= p], L_q = [lo >= q]; since H_p+1 implies H_p,
* t_4p+q = H_p ? (H_p+1 ? 1 : L_q) : 0. Built of transmission-gate multiplexers and inverters
* only: no series stacks, so no node floats at DC (floating stack nodes stall the operating
* point). Static, DC only: one fin everywhere.
Nb3np b3n icp3 vdd vdd pmos_lvt nfin=1   $ input complements
Nb3nn b3n icp3 vss vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb2np b2n icp2 vdd vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb2nn b2n icp2 vss vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb1np b1n icp1 vdd vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb1nn b1n icp1 vss vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb0np b0n icp0 vdd vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nb0nn b0n icp0 vss vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nh1s1n h1 icp3 vdd vss nmos_lvt nfin=1   $ H1 = icp3 | icp2
Nh1s1p h1 b3n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nh1s0n h1 b3n icp2 vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nh1s0p h1 icp3 icp2 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nh1np h1n h1 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nh1nn h1n h1 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nh3s1n h3 icp3 icp2 vss nmos_lvt nfin=1   $ H3 = icp3 & icp2
Nh3s1p h3 b3n icp2 vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nh3s0n h3 b3n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nh3s0p h3 icp3 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nh3np h3n h3 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nh3nn h3n h3 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nl1s1n l1 icp1 vdd vss nmos_lvt nfin=1   $ L1 = icp1 | icp0
Nl1s1p l1 b1n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nl1s0n l1 b1n icp0 vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nl1s0p l1 icp1 icp0 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nl3s1n l3 icp1 icp0 vss nmos_lvt nfin=1   $ L3 = icp1 & icp0
Nl3s1p l3 b1n icp0 vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nl3s0n l3 b1n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nl3s0p l3 icp1 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt1s1n t1 h1 vdd vss nmos_lvt nfin=1   $ t1 = H1 ? 1 : L1
Nt1s1p t1 h1n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt1s0n t1 h1n l1 vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt1s0p t1 h1 l1 vdd pmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt1bp t1b t1 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt1bn t1b t1 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt2s1n t2 h1 vdd vss nmos_lvt nfin=1   $ t2 = H1 ? 1 : L2
Nt2s1p t2 h1n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt2s0n t2 h1n icp1 vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt2s0p t2 h1 icp1 vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt2bp t2b t2 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt2bn t2b t2 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt3s1n t3 h1 vdd vss nmos_lvt nfin=1   $ t3 = H1 ? 1 : L3
Nt3s1p t3 h1n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt3s0n t3 h1n l3 vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt3s0p t3 h1 l3 vdd pmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt3bp t3b t3 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt3bn t3b t3 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm5s1n m5 icp3 vdd vss nmos_lvt nfin=1   $ t5 = H1 ? (H2 ? 1 : L1) : 0
Nm5s1p m5 b3n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nm5s0n m5 b3n l1 vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm5s0p m5 icp3 l1 vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt5s1n t5 h1 m5 vss nmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt5s1p t5 h1n m5 vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt5s0n t5 h1n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt5s0p t5 h1 vss vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt5bp t5b t5 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt5bn t5b t5 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm6s1n m6 icp3 vdd vss nmos_lvt nfin=1   $ t6 = H1 ? (H2 ? 1 : L2) : 0
Nm6s1p m6 b3n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nm6s0n m6 b3n icp1 vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nm6s0p m6 icp3 icp1 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt6s1n t6 h1 m6 vss nmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt6s1p t6 h1n m6 vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt6s0n t6 h1n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt6s0p t6 h1 vss vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt6bp t6b t6 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt6bn t6b t6 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm7s1n m7 icp3 vdd vss nmos_lvt nfin=1   $ t7 = H1 ? (H2 ? 1 : L3) : 0
Nm7s1p m7 b3n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nm7s0n m7 b3n l3 vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm7s0p m7 icp3 l3 vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt7s1n t7 h1 m7 vss nmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt7s1p t7 h1n m7 vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt7s0n t7 h1n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt7s0p t7 h1 vss vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt7bp t7b t7 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt7bn t7b t7 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm9s1n m9 h3 vdd vss nmos_lvt nfin=1   $ t9 = H2 ? (H3 ? 1 : L1) : 0
Nm9s1p m9 h3n vdd vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nm9s0n m9 h3n l1 vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm9s0p m9 h3 l1 vdd pmos_lvt nfin=1           $ decoder logic, DC only: one fin
Nt9s1n t9 icp3 m9 vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt9s1p t9 b3n m9 vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt9s0n t9 b3n vss vss nmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt9s0p t9 icp3 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt9bp t9b t9 vdd vdd pmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nt9bn t9b t9 vss vss nmos_lvt nfin=1          $ decoder logic, DC only: one fin
Nm10s1n m10 h3 vdd vss nmos_lvt nfin=1   $ t10 = H2 ? (H3 ? 1 : L2) : 0
Nm10s1p m10 h3n vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nm10s0n m10 h3n icp1 vss nmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nm10s0p m10 h3 icp1 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt10s1n t10 icp3 m10 vss nmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nt10s1p t10 b3n m10 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt10s0n t10 b3n vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt10s0p t10 icp3 vss vdd pmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nt10bp t10b t10 vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt10bn t10b t10 vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nm11s1n m11 h3 vdd vss nmos_lvt nfin=1   $ t11 = H2 ? (H3 ? 1 : L3) : 0
Nm11s1p m11 h3n vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nm11s0n m11 h3n l3 vss nmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nm11s0p m11 h3 l3 vdd pmos_lvt nfin=1         $ decoder logic, DC only: one fin
Nt11s1n t11 icp3 m11 vss nmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nt11s1p t11 b3n m11 vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt11s0n t11 b3n vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt11s0p t11 icp3 vss vdd pmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nt11bp t11b t11 vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt11bn t11b t11 vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt13s1n t13 h3 l1 vss nmos_lvt nfin=1   $ t13 = H3 ? L1 : 0
Nt13s1p t13 h3n l1 vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt13s0n t13 h3n vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt13s0p t13 h3 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt13bp t13b t13 vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt13bn t13b t13 vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt14s1n t14 h3 icp1 vss nmos_lvt nfin=1   $ t14 = H3 ? L2 : 0
Nt14s1p t14 h3n icp1 vdd pmos_lvt nfin=1      $ decoder logic, DC only: one fin
Nt14s0n t14 h3n vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt14s0p t14 h3 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt14bp t14b t14 vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt14bn t14b t14 vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt15s1n t15 h3 l3 vss nmos_lvt nfin=1   $ t15 = H3 ? L3 : 0
Nt15s1p t15 h3n l3 vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt15s0n t15 h3n vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt15s0p t15 h3 vss vdd pmos_lvt nfin=1        $ decoder logic, DC only: one fin
Nt15bp t15b t15 vdd vdd pmos_lvt nfin=1       $ decoder logic, DC only: one fin
Nt15bn t15b t15 vss vss nmos_lvt nfin=1       $ decoder logic, DC only: one fin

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
Cw_b3n b3n vss {cwire}
Cw_b2n b2n vss {cwire}
Cw_b1n b1n vss {cwire}
Cw_b0n b0n vss {cwire}
Cw_h1 h1 vss {cwire}
Cw_h1n h1n vss {cwire}
Cw_h3 h3 vss {cwire}
Cw_h3n h3n vss {cwire}
Cw_l1 l1 vss {cwire}
Cw_l3 l3 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t1b t1b vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t2b t2b vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t3b t3b vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t5b t5b vss {cwire}
Cw_m6 m6 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t6b t6b vss {cwire}
Cw_m7 m7 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t7b t7b vss {cwire}
Cw_m9 m9 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t9b t9b vss {cwire}
Cw_m10 m10 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t10b t10b vss {cwire}
Cw_m11 m11 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t11b t11b vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t13b t13b vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t14b t14b vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t15b t15b vss {cwire}
.ends cp
