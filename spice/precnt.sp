* precnt: ring-cycle prescaler, mod 16
* Read q3..q0 only with en low. They are stage nodes, valid only once the count has stopped.
.subckt precnt vdd vss ck en q3 q2 q1 q0 c16

* enable gate
* Keep the full transmission gate on l. An NMOS alone left l at vdd - Vt, and ck's edges
* kicked it above vdd.
Nib1 ckb ck vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nib2 ckb ck vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ntn l ckb en vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ntp l ck en vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* stage 0, on ck
* Keep the l devices at the top of both evaluating stacks. Lower down, n2 shares charge with
* l low and the next stage sees a dip.
Na1_0 a_0 qb_0 vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ n1 is port q0
Na2_0 q0 ck a_0 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)}
Na3_0 q0 qb_0 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb1_0 n2_0 ck vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 12 fins of stage-1 gates
Nbl_0 n2_0 l e_0 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ 3-high stack
Nb2_0 e_0 q0 b_0 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2}
Nb3_0 b_0 ck vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2}
Nc1_0 qb_0 n2_0 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncl_0 qb_0 l f_0 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 3-high stack
Nc2_0 f_0 n2_0 d_0 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2}
Nc3_0 d_0 ck vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}
Nkp_0 qb_0 q0 vdd vdd pmos_rvt nfin=1 l=100n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper, light on q0
Nkn_0 qb_0 q0 vss vss nmos_rvt nfin=1 l=100n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* stage 1, dual, on n2_0
* Stages 1 to 3 are clocked by a pulse of at most one ck half period. Their n2 and qb drivers
* must finish inside it at 12 GHz, ss_hot, with the wire loads doubled.
Na1_1 a_1 q1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Na2_1 n1_1 n2_0 a_1 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Na3_1 n1_1 q1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb1_1 n2_1 n2_0 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb2_1 n2_1 n1_1 b_1 vdd pmos_lvt nfin=5 asej={jarea(5)/2} adej={jarea(5)} psej={jperim(5)/2} pdej={jperim(5)} $ rises inside n2_0 dip
Nb3_1 b_1 n2_0 vdd vdd pmos_lvt nfin=5 asej={jarea(5)} adej={jarea(5)/2} psej={jperim(5)} pdej={jperim(5)/2}
Nc1_1 q1 n2_1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ falls inside n2_1 pulse
Nc2_1 q1 n2_1 d_1 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 2-high stack
Nc3_1 d_1 n2_0 vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}
Nkp_1 q1 n1_1 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper
Nkn_1 q1 n1_1 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* stage 2, on n2_1
Na1_2 a_2 qb_2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ q2 has whole low phase
Na2_2 q2 n2_1 a_2 vdd pmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Na3_2 q2 qb_2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb1_2 n2_2 n2_1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ precharge, untimed
Nb2_2 n2_2 q2 b_2 vss nmos_lvt nfin=5 asej={jarea(5)/2} adej={jarea(5)} psej={jperim(5)/2} pdej={jperim(5)} $ early fall, long dip
Nb3_2 b_2 n2_1 vss vss nmos_lvt nfin=5 asej={jarea(5)} adej={jarea(5)/2} psej={jperim(5)} pdej={jperim(5)/2}
Nc1_2 qb_2 n2_2 vdd vdd pmos_lvt nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ rises in dip, against keeper
Nc2_2 qb_2 n2_2 d_2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 2-high stack
Nc3_2 d_2 n2_1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}
Nkp_2 qb_2 q2 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper
Nkn_2 qb_2 q2 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* stage 3, dual, on n2_2
Na1_3 a_3 q3 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Na2_3 c16 n2_2 a_3 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Na3_3 c16 q3 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nb1_3 n2_3 n2_2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ n2_3 clocks nothing
Nb2_3 n2_3 c16 b_3 vdd pmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ rises inside shortest dip
Nb3_3 b_3 n2_2 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2}
Nc1_3 q3 n2_3 vss vss nmos_lvt nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} $ falls in pulse, against keeper
Nc2_3 q3 n2_3 d_3 vdd pmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ rises inside same dip
Nc3_3 d_3 n2_2 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2}
Nkp_3 q3 c16 vdd vdd pmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper
Nkn_3 q3 c16 vss vss nmos_rvt nfin=1 l=200n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire loads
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
