* precnt: calibration prescaler. A glitch-free gate (latch transparent while ck is low, as in
* obuf) passes ck while en=1: gck = ck AND (latched en). Four TSPC divide-by-2 stages in ripple
* (rising-edge, D = own stage-3 output) count gck: q0 toggles on each gck rising edge, q(k+1) on
* each falling edge of q(k) (clocked by q(k)-bar), so q3..q0 = gck rising edges mod 16.
* c16 = q3 through its own driver: one rising edge every 16 ring cycles, counted by the logic.
* en=0: gck held low, nothing toggles; read q only when stopped. No clear: a new window starts from
* the q left by the last (the logic reads q at both ends). Weak keepers (rvt, l=42n, 1 fin) hold
* qb and n2 of each stage while its clock rests (low or high), so q keeps its value when stopped
* (without them q lost a bit within 20 ns at ff_hot).
.subckt precnt vdd vss ck en q3 q2 q1 q0 c16
* --- clock gate
Nib1 ckb ck vdd vdd pmos_lvt nfin=1          $ local ck-bar for the latch
Nib2 ckb ck vss vss nmos_lvt nfin=1
Nt1n l ckb en vss nmos_lvt nfin=1            $ TG1, open while ck=0
Nt1p l ck en vdd pmos_lvt nfin=1
Nl1p lb l vdd vdd pmos_lvt nfin=1
Nl1n lb l vss vss nmos_lvt nfin=1
Nl2p lf lb vdd vdd pmos_lvt nfin=1
Nl2n lf lb vss vss nmos_lvt nfin=1
Nt2n l ck lf vss nmos_lvt nfin=1             $ TG2, closed while ck=1
Nt2p l ckb lf vdd pmos_lvt nfin=1
Nn1p gnb ck vdd vdd pmos_lvt nfin=2          $ NAND(ck, l)
Nn2p gnb l vdd vdd pmos_lvt nfin=2
Nn1n gnb ck xn vss nmos_lvt nfin=3
Nn2n xn l vss vss nmos_lvt nfin=3
Ngp gck gnb vdd vdd pmos_lvt nfin=3          $ gck driver: the first TSPC stage's three clocked gates
Ngn gck gnb vss vss nmos_lvt nfin=3
* --- TSPC /2 stage k: clock c, D = qb (stage-3 output), outputs q (static inverter) and the next clock
*   stage 1: n1 = NOT D while c=0; stage 2: n2 precharged at c=0, = NOT n1 at c=1; stage 3: qb = NOT n2 at c=1
* stage 0: clock gck, q0
Na1_0 a_0 qb_0 vdd vdd pmos_lvt nfin=2   $ stage 1 pull-up, D = qb
Na2_0 n1_0 gck a_0 vdd pmos_lvt nfin=2   $ stage 1 clocked PMOS
Na3_0 n1_0 qb_0 vss vss nmos_lvt nfin=1
Nb1_0 n2_0 gck vdd vdd pmos_lvt nfin=2   $ stage 2 precharge
Nb2_0 n2_0 n1_0 b_0 vss nmos_lvt nfin=2
Nb3_0 b_0 gck vss vss nmos_lvt nfin=2
Nc1_0 qb_0 n2_0 vdd vdd pmos_lvt nfin=2   $ stage 3
Nc2_0 qb_0 n2_0 d_0 vss nmos_lvt nfin=2
Nc3_0 d_0 gck vss vss nmos_lvt nfin=2
Nq1_0 q0 qb_0 vdd vdd pmos_lvt nfin=1   $ q = NOT qb: output, static
Nq2_0 q0 qb_0 vss vss nmos_lvt nfin=1
Nk1_0 c1 q0 vdd vdd pmos_lvt nfin=2   $ next stage's clock = NOT q (rises when q falls)
Nk2_0 c1 q0 vss vss nmos_lvt nfin=2
Nkp_0 qb_0 q0 vdd vdd pmos_rvt nfin=1 l=42n   $ keeper: weak inverter q -> qb, holds qb while the clock rests low (read when stopped)
Nkn_0 qb_0 q0 vss vss nmos_rvt nfin=1 l=42n
Nkb_0 n2_0 qb_0 vdd vdd pmos_rvt nfin=1 l=42n   $ keeper: weak PMOS on n2 while qb is low (n2 would leak away while the clock rests high)
Nkc_0 n2_0 qb_0 kc_0 vss nmos_rvt nfin=1 l=42n $ keeper: weak NMOS pair holds n2 low while the clock rests high and qb is high (n2 would leak up)
Nkd_0 kc_0 gck vss vss nmos_rvt nfin=1 l=42n
Cw_kc_0 kc_0 vss {cwire}
Cw_a_0 a_0 vss {cwire}
Cw_n1_0 n1_0 vss {cwire}
Cw_n2_0 n2_0 vss {cwire}
Cw_b_0 b_0 vss {cwire}
Cw_qb_0 qb_0 vss {cwire}
Cw_d_0 d_0 vss {cwire}
Cw_q_0 q0 vss {cwire}
Cw_cn_0 c1 vss {cwire}
* stage 1: clock c1, q1
Na1_1 a_1 qb_1 vdd vdd pmos_lvt nfin=2
Na2_1 n1_1 c1 a_1 vdd pmos_lvt nfin=2
Na3_1 n1_1 qb_1 vss vss nmos_lvt nfin=1
Nb1_1 n2_1 c1 vdd vdd pmos_lvt nfin=2
Nb2_1 n2_1 n1_1 b_1 vss nmos_lvt nfin=2
Nb3_1 b_1 c1 vss vss nmos_lvt nfin=2
Nc1_1 qb_1 n2_1 vdd vdd pmos_lvt nfin=2
Nc2_1 qb_1 n2_1 d_1 vss nmos_lvt nfin=2
Nc3_1 d_1 c1 vss vss nmos_lvt nfin=2
Nq1_1 q1 qb_1 vdd vdd pmos_lvt nfin=1
Nq2_1 q1 qb_1 vss vss nmos_lvt nfin=1
Nk1_1 c2 q1 vdd vdd pmos_lvt nfin=2
Nk2_1 c2 q1 vss vss nmos_lvt nfin=2
Nkp_1 qb_1 q1 vdd vdd pmos_rvt nfin=1 l=42n
Nkn_1 qb_1 q1 vss vss nmos_rvt nfin=1 l=42n
Nkb_1 n2_1 qb_1 vdd vdd pmos_rvt nfin=1 l=42n
Nkc_1 n2_1 qb_1 kc_1 vss nmos_rvt nfin=1 l=42n
Nkd_1 kc_1 c1 vss vss nmos_rvt nfin=1 l=42n
Cw_kc_1 kc_1 vss {cwire}
Cw_a_1 a_1 vss {cwire}
Cw_n1_1 n1_1 vss {cwire}
Cw_n2_1 n2_1 vss {cwire}
Cw_b_1 b_1 vss {cwire}
Cw_qb_1 qb_1 vss {cwire}
Cw_d_1 d_1 vss {cwire}
Cw_q_1 q1 vss {cwire}
Cw_cn_1 c2 vss {cwire}
* stage 2: clock c2, q2
Na1_2 a_2 qb_2 vdd vdd pmos_lvt nfin=2
Na2_2 n1_2 c2 a_2 vdd pmos_lvt nfin=2
Na3_2 n1_2 qb_2 vss vss nmos_lvt nfin=1
Nb1_2 n2_2 c2 vdd vdd pmos_lvt nfin=2
Nb2_2 n2_2 n1_2 b_2 vss nmos_lvt nfin=2
Nb3_2 b_2 c2 vss vss nmos_lvt nfin=2
Nc1_2 qb_2 n2_2 vdd vdd pmos_lvt nfin=2
Nc2_2 qb_2 n2_2 d_2 vss nmos_lvt nfin=2
Nc3_2 d_2 c2 vss vss nmos_lvt nfin=2
Nq1_2 q2 qb_2 vdd vdd pmos_lvt nfin=1
Nq2_2 q2 qb_2 vss vss nmos_lvt nfin=1
Nk1_2 c3 q2 vdd vdd pmos_lvt nfin=2
Nk2_2 c3 q2 vss vss nmos_lvt nfin=2
Nkp_2 qb_2 q2 vdd vdd pmos_rvt nfin=1 l=42n
Nkn_2 qb_2 q2 vss vss nmos_rvt nfin=1 l=42n
Nkb_2 n2_2 qb_2 vdd vdd pmos_rvt nfin=1 l=42n
Nkc_2 n2_2 qb_2 kc_2 vss nmos_rvt nfin=1 l=42n
Nkd_2 kc_2 c2 vss vss nmos_rvt nfin=1 l=42n
Cw_kc_2 kc_2 vss {cwire}
Cw_a_2 a_2 vss {cwire}
Cw_n1_2 n1_2 vss {cwire}
Cw_n2_2 n2_2 vss {cwire}
Cw_b_2 b_2 vss {cwire}
Cw_qb_2 qb_2 vss {cwire}
Cw_d_2 d_2 vss {cwire}
Cw_q_2 q2 vss {cwire}
Cw_cn_2 c3 vss {cwire}
* stage 3: clock c3, q3
Na1_3 a_3 qb_3 vdd vdd pmos_lvt nfin=2
Na2_3 n1_3 c3 a_3 vdd pmos_lvt nfin=2
Na3_3 n1_3 qb_3 vss vss nmos_lvt nfin=1
Nb1_3 n2_3 c3 vdd vdd pmos_lvt nfin=2
Nb2_3 n2_3 n1_3 b_3 vss nmos_lvt nfin=2
Nb3_3 b_3 c3 vss vss nmos_lvt nfin=2
Nc1_3 qb_3 n2_3 vdd vdd pmos_lvt nfin=2
Nc2_3 qb_3 n2_3 d_3 vss nmos_lvt nfin=2
Nc3_3 d_3 c3 vss vss nmos_lvt nfin=2
Nq1_3 q3 qb_3 vdd vdd pmos_lvt nfin=1
Nq2_3 q3 qb_3 vss vss nmos_lvt nfin=1
Nk1_3 c4 q3 vdd vdd pmos_lvt nfin=2
Nk2_3 c4 q3 vss vss nmos_lvt nfin=2
Nkp_3 qb_3 q3 vdd vdd pmos_rvt nfin=1 l=42n
Nkn_3 qb_3 q3 vss vss nmos_rvt nfin=1 l=42n
Nkb_3 n2_3 qb_3 vdd vdd pmos_rvt nfin=1 l=42n
Nkc_3 n2_3 qb_3 kc_3 vss nmos_rvt nfin=1 l=42n
Nkd_3 kc_3 c3 vss vss nmos_rvt nfin=1 l=42n
Cw_kc_3 kc_3 vss {cwire}
Cw_a_3 a_3 vss {cwire}
Cw_n1_3 n1_3 vss {cwire}
Cw_n2_3 n2_3 vss {cwire}
Cw_b_3 b_3 vss {cwire}
Cw_qb_3 qb_3 vss {cwire}
Cw_d_3 d_3 vss {cwire}
Cw_q_3 q3 vss {cwire}
Cw_cn_3 c4 vss {cwire}
Nc16p c16 c4 vdd vdd pmos_lvt nfin=1         $ c16 = NOT c4 = q3, own driver for the logic's counter
Nc16n c16 c4 vss vss nmos_lvt nfin=1
Cw_ckb ckb vss {cwire}
Cw_l l vss {cwire}
Cw_lb lb vss {cwire}
Cw_lf lf vss {cwire}
Cw_gnb gnb vss {cwire}
Cw_xn xn vss {cwire}
Cw_gck gck vss {cwire}
Cw_c16 c16 vss {cwire}
.ends precnt
