* pfd: tri-state phase-frequency detector of two dynamic D = 1 flip-flops (set on the rising
* input edge, cleared by the reset) and a reset gate; rising edges active.
*
* Each side (ref -> up shown; fb -> dn is the same), two nodes:
*   a : arming node. Pulled high through a PMOS gated by ref (while ref is low), pulled low by the
*       reset (which wins the ratio while ref is low).
*   b : output node, active low, with no clocked pull-up: the reset alone pulls it high. When ref
*       rises with a high, two NMOS in series (ref, a) pull b low: up starts, and b stays low
*       (statically while ref is high, dynamically after) until the reset; a missing fb edge
*       leaves up on, and each ref edge sets b low again. After the reset a is low until ref has
*       gone low, so a held-high input gives one pulse and a side re-arms for the next full edge.
* Reset: rr = NAND(u1, d1) (u1, d1 = the sides' active-high outputs), rst = NAND(rr, en): active
* high, also forced by en = 0, so en = 0 holds up = dn = 0 and both sides leave reset armed for the
* next full edge. rst pulls a low; rstb = !rst pulls b high one gate later, so a is low before b is
* released. The UP-DN overlap is the loop u1 -> rr -> rst -> rstb -> b -> u1 (four gates and the
* b pull-up), sized for 24 ps at ff_cold .. 40 ps at ss_hot (30 tt, 35 ss_cold): within the 45 ps
* limit at ss_hot with room for the doubled wire load, and still ~10x the pump's turn-on.
*
* Outputs: up/upb and dn/dnb are complementary pairs, each member two stages from b: upb through
* u1 and an inverter; up through an always-on pass gate and an inverter (no inversion in the pass
* gate). Its size aligns the pair at the pump's switch gates.
*
* Dynamic nodes: a (high, while its input is high), b (high after the reset until the next set;
* low while a set waits for the reset) hold for at most a reference period between refreshes;
* leakage moves them by a few mV at ff_hot.
*
* Devices: lvt; logic gates 1-2 fins, the output inverters 4 fins for the pump's 32-fin switch
* gates.
.subckt pfd vdd vss ref fb en up upb dn dnb

* --- UP flip-flop (ref)
Nuap ua ref vdd vdd pmos_lvt nfin=1           $ arms a while ref is low; weaker than the reset
Nuan ua rst vss vss nmos_lvt nfin=2           $ reset pulls a low; wins against the arm (2:1)
Nubn1 ub ref um vss nmos_lvt nfin=2           $ set: ref rising with a high pulls b low; ref on
*                                               top, so um never shares charge with a high b
Nubn2 um ua vss vss nmos_lvt nfin=2           $ series partner, gated by the arming node
Nubr ub rstb vdd vdd pmos_lvt nfin=2          $ reset pulls b high (ends the pulse)
* --- DN flip-flop (fb), the same
Ndap da fb vdd vdd pmos_lvt nfin=1            $ arms a while fb is low
Ndan da rst vss vss nmos_lvt nfin=2           $ reset pulls a low
Ndbn1 db fb dm vss nmos_lvt nfin=2            $ set: fb rising with a high pulls b low
Ndbn2 dm da vss vss nmos_lvt nfin=2           $ series partner, gated by the arming node
Ndbr db rstb vdd vdd pmos_lvt nfin=2          $ reset pulls b high

* --- reset: rr = NAND(u1, d1); rst = NAND(rr, en); rstb = !rst
Nrrp1 rr u1 vdd vdd pmos_lvt nfin=1           $ NAND2, one gate load: 1 fin
Nrrp2 rr d1 vdd vdd pmos_lvt nfin=1           $ pull-up of the same gate, 1 fin
Nrrn1 rr u1 rrn vss nmos_lvt nfin=2           $ two-high stack: 2 fins
Nrrn2 rrn d1 vss vss nmos_lvt nfin=2          $ stack partner, 2 fins
Nrsp1 rst rr vdd vdd pmos_lvt nfin=2          $ NAND2 with en; drives the two a pull-downs
Nrsp2 rst en vdd vdd pmos_lvt nfin=2          $ en = 0 forces the reset
Nrsn1 rst rr rsn vss nmos_lvt nfin=2          $ stack device, 2 fins like its partner
Nrsn2 rsn en vss vss nmos_lvt nfin=2          $ stack partner, 2 fins
Nrbp rstb rst vdd vdd pmos_lvt nfin=1         $ rstb inverter, 1 fin into two 2-fin gates: the
*                                               slow stage that sets the reset delay
Nrbn rstb rst vss vss nmos_lvt nfin=1         $ pull-down of the same gate

* --- UP outputs: upb = !u1, u1 = !ub; up = !(ub through a pass gate)
Nu1p u1 ub vdd vdd pmos_lvt nfin=2            $ u1: active-high up, drives upb and rr
Nu1n u1 ub vss vss nmos_lvt nfin=2            $ pull-down of the same gate, 2 fins
Nupbp upb u1 vdd vdd pmos_lvt nfin=4          $ drives the pump's vctrl switch (PMOS, 64 fins)
Nupbn upb u1 vss vss nmos_lvt nfin=4          $ pull-down of the same gate, 4 fins
Nutn ut vdd ub vss nmos_lvt nfin=1            $ always-on pass gate: a stage of delay, no inversion
Nutp ut vss ub vdd pmos_lvt nfin=1            $ PMOS half of the pass gate
Nupp up ut vdd vdd pmos_lvt nfin=4            $ drives the pump's dump switch (PMOS, 64 fins)
Nupn up ut vss vss nmos_lvt nfin=4            $ pull-down of the same gate, 4 fins
* --- DN outputs, the same
Nd1p d1 db vdd vdd pmos_lvt nfin=2            $ d1: active-high dn, drives dnb and rr
Nd1n d1 db vss vss nmos_lvt nfin=2            $ pull-down of the same gate, 2 fins
Ndnbp dnb d1 vdd vdd pmos_lvt nfin=4          $ drives the pump's dump switch (NMOS, 64 fins)
Ndnbn dnb d1 vss vss nmos_lvt nfin=4          $ pull-down of the same gate, 4 fins
Ndtn dt vdd db vss nmos_lvt nfin=1            $ always-on pass gate, as on the UP side
Ndtp dt vss db vdd pmos_lvt nfin=1            $ PMOS half of the pass gate
Ndnp dn dt vdd vdd pmos_lvt nfin=4            $ drives the pump's vctrl switch (NMOS, 64 fins)
Ndnn dn dt vss vss nmos_lvt nfin=4            $ pull-down of the same gate, 4 fins

* --- wire load on every local net
Cw_ua ua vss {cwire}
Cw_ub ub vss {cwire}
Cw_um um vss {cwire}
Cw_da da vss {cwire}
Cw_db db vss {cwire}
Cw_dm dm vss {cwire}
Cw_rr rr vss {cwire}
Cw_rrn rrn vss {cwire}
Cw_rst rst vss {cwire}
Cw_rsn rsn vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_ut ut vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_dt dt vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
