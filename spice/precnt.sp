* precnt: calibration prescaler, q3..q0 = ring cycles mod 16 while en=1 (read only when stopped).
* Gate: l = en through a transmission gate open only while ck is low, so l changes only while ck is
*   low and holds (dynamically, refreshed every cycle) through each high phase; stage 0 evaluates
*   only while ck AND l (an l-gated NMOS at the top of both of its evaluating stacks). ck itself is
*   not gated: with en=0 stage 0 still precharges every cycle but nothing evaluates, so no count
*   node moves.
* Count: four TSPC toggle stages in ripple. Each stage's precharged node n2 is the next stage's
*   clock: n2 of a positive-edge stage (0, 2) rests high and dips for one clock-high phase exactly
*   when that stage's bit falls; the next stage is the dual (negative-edge, stages 1 and 3: device
*   types swapped), whose pre-discharged n2 rests low and pulses high exactly when its bit falls.
*   So every clock RESTS at its stage's quiet level when the count stops, whatever the count: only
*   qb floats there, and a weak inverter from n1 holds it (n1 = NOT qb is driven while the clock
*   rests). q holds when stopped with 2 keeper devices a stage, no n2 keepers, no clock inverters.
*   (The first cut clocked each stage by NOT q: half the counts left a clock resting at the level
*   where n1 and n2 float too; 5 keepers and 2 inverters a stage, 90 devices in all.)
* Ports (valid when stopped; the nets are the stage nodes): q0 = n1 of stage 0 and q2 = n1 of
*   stage 2 (= NOT qb of a positive-edge stage), q1 and q3 = qb of the dual stages (the dual's bit is
*   qb: its n2 pulses when qb falls). c16 = n1 of stage 3 = NOT q3: one rising edge every 16 cycles
*   (at the wrap 15 -> 0), clean while counting (n1 of a pulse-clocked stage changes once a pulse).
* Measured (dev decks, ideal ck, one 64-cycle window): counts right up to 18 GHz (the highest
*   tried) at all five corners, and up to 15 GHz at ss_hot with the wire loads doubled, where
*   stage 0 is then the first to fail; 50 devices.
* No clear (second review, case 2): bench precnt, successive windows from the power-up state at 12 and
*   3 GHz, count = 16 x c16 rising edges + q_end - q_start exact at all five corners (2026-12-20).
.subckt precnt vdd vss ck en q3 q2 q1 q0 c16
* --- gate
Nib1 ckb ck vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ ckb: only the pass gate's clock, minimum
Nib2 ckb ck vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Ntn l ckb en vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ TG open while ck=0: l holds through ck high (dynamic, refreshed every cycle)
Ntp l ck en vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ (an NMOS alone left l at vdd - Vt and let ck's edges kick it above vdd)
* --- stage 0: positive-edge TSPC toggle on ck, evaluation gated by l
Na1_0 a_0 qb_0 vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ stage 1: n1 (= q0) = NOT qb while ck=0; 3 fins: n1 is also the port
Na2_0 q0 ck a_0 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Na3_0 q0 qb_0 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nb1_0 n2_0 ck vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ stage 2 precharge; n2_0 also clocks stage 1 (10 fins of gates)
Nbl_0 n2_0 l e_0 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ gate device at the top: with l=0 n2 shares no charge (no dip on the next clock)
Nb2_0 e_0 q0 b_0 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2} $ three in series: 4 fins each
Nb3_0 b_0 ck vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nc1_0 qb_0 n2_0 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3: qb = NOT n2 while ck AND l
Ncl_0 qb_0 l f_0 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ gate device at the top, as above
Nc2_0 f_0 n2_0 d_0 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nc3_0 d_0 ck vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nkp_0 qb_0 q0 vdd vdd pmos_rvt nfin=1 l=100n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper: weak inverter n1 -> qb, ~9 uA (rvt, long); it fights stage 3 for a clock phase
Nkn_0 qb_0 q0 vss vss nmos_rvt nfin=1 l=100n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ when qb falls (n1 stays low until the clock falls); 100n, not longer: n1 is q0 and must settle at 10 GHz
* --- stage 1: dual (negative-edge) TSPC toggle, clock n2_0
* Stages 1 to 3 are clocked by the previous stage's n2, which moves for one ck half period at most
* and loses each stage's evaluation delay. Their n2 and qb drivers are sized to finish inside that
* pulse at 12 GHz, ss_hot, with the wire loads doubled (the 2-3 fin first cut lost q2 there).
Na1_1 a_1 q1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ stage 1': n1 = NOT qb while the clock (n2_0) is high
Na2_1 n1_1 n2_0 a_1 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Na3_1 n1_1 q1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nb1_1 n2_1 n2_0 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2': pre-discharge while the clock is high; n2_1 clocks stage 2
Nb2_1 n2_1 n1_1 b_1 vdd pmos_lvt nfin=5 asej={jarea(5)/2} adej={jarea(5)} psej={jperim(5)/2} pdej={jperim(5)} $ 5 fins: n2_1 must reach vdd within n2_0's dip (12 fins of stage-2 gates)
Nb3_1 b_1 n2_0 vdd vdd pmos_lvt nfin=5 asej={jarea(5)} adej={jarea(5)/2} psej={jperim(5)} pdej={jperim(5)/2} $ same
Nc1_1 q1 n2_1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ stage 3': qb (= q1) = NOT n2 while the clock is low; q1 falls within n2_1's pulse
Nc2_1 q1 n2_1 d_1 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ two in series, 3 fins each
Nc3_1 d_1 n2_0 vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same
Nkp_1 q1 n1_1 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, as stage 0 but ~5-8 uA: the dual's 3-fin stacks overpower it within the clock pulse
Nkn_1 q1 n1_1 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
* --- stage 2: positive-edge TSPC toggle, clock n2_1 (a pulse at most once every 2 ck cycles)
Na1_2 a_2 qb_2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ as stage 0, 2 fins: n1 (= q2) has the whole low phase
Na2_2 q2 n2_1 a_2 vdd pmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Na3_2 q2 qb_2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same, the single pull-down
Nb1_2 n2_2 n2_1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ precharge after the pulse, not timing
Nb2_2 n2_2 q2 b_2 vss nmos_lvt nfin=5 asej={jarea(5)/2} adej={jarea(5)} psej={jperim(5)/2} pdej={jperim(5)} $ 5 fins: n2_2 falls early in n2_1's pulse, so its dip is long enough for stage 3
Nb3_2 b_2 n2_1 vss vss nmos_lvt nfin=5 asej={jarea(5)} adej={jarea(5)/2} psej={jperim(5)} pdej={jperim(5)/2} $ same
Nc1_2 qb_2 n2_2 vdd vdd pmos_lvt nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: qb_2 rises within n2_2's dip, against the keeper
Nc2_2 qb_2 n2_2 d_2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ two in series, 3 fins each
Nc3_2 d_2 n2_1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same
Nkp_2 qb_2 q2 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, as stage 1
Nkn_2 qb_2 q2 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
* --- stage 3: dual TSPC toggle, clock n2_2
Na1_3 a_3 q3 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ as stage 1; qb of stage 3 is q3
Na2_3 c16 n2_2 a_3 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Na3_3 c16 q3 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ n1 of stage 3 is c16
Nb1_3 n2_3 n2_2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ n2_3 clocks nothing: pre-discharge at 1 fin
Nb2_3 n2_3 c16 b_3 vdd pmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ 4 fins: n2_3 rises within n2_2's dip, the shortest clock pulse
Nb3_3 b_3 n2_2 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2} $ same
Nc1_3 q3 n2_3 vss vss nmos_lvt nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ 6 fins: q3 falls within n2_3's pulse, against the keeper
Nc2_3 q3 n2_3 d_3 vdd pmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ 4 fins each: q3 rises within the same dip
Nc3_3 d_3 n2_2 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2} $ same
Nkp_3 q3 c16 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ keeper, as stage 1
Nkn_3 q3 c16 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Cw_ckb ckb vss {cwire}
Cw_l l vss {cwire}
Cw_a_0 a_0 vss {cwire}
Cw_qb_0 qb_0 vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_n2_0 n2_0 vss {cwire}
Cw_e_0 e_0 vss {cwire}
Cw_b_0 b_0 vss {cwire}
Cw_f_0 f_0 vss {cwire}
Cw_d_0 d_0 vss {cwire}
Cw_a_1 a_1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_n1_1 n1_1 vss {cwire}
Cw_n2_1 n2_1 vss {cwire}
Cw_b_1 b_1 vss {cwire}
Cw_d_1 d_1 vss {cwire}
Cw_a_2 a_2 vss {cwire}
Cw_qb_2 qb_2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_n2_2 n2_2 vss {cwire}
Cw_b_2 b_2 vss {cwire}
Cw_d_2 d_2 vss {cwire}
Cw_a_3 a_3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_c16 c16 vss {cwire}
Cw_n2_3 n2_3 vss {cwire}
Cw_b_3 b_3 vss {cwire}
Cw_d_3 d_3 vss {cwire}
.ends precnt
