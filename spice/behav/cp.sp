* cp, behavioural view: ideal UP and DN currents into vctrl while up / dn are high. The code sets a
* near-geometric current, 22 uA x 6^(code/15) (6:1 over 16 codes, 12.7 % a step), times the V/R
* reference's vdd/(0.7 rfac) as in the transistor pump. ibp/ibn are loads only here.
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl
Bcode code vss V = (v(icp3,vss) > v(vdd,vss)/2 ? 8 : 0) + (v(icp2,vss) > v(vdd,vss)/2 ? 4 : 0)
+ + (v(icp1,vss) > v(vdd,vss)/2 ? 2 : 0) + (v(icp0,vss) > v(vdd,vss)/2 ? 1 : 0)
Bup vdd vctrl I = {22u/0.7/rfac} * v(vdd,vss) * pow(6, v(code,vss)/15) * (v(up,vss) > v(vdd,vss)/2 ? 1 : 0)
Bdn vctrl vss I = {22u/0.7/rfac} * v(vdd,vss) * pow(6, v(code,vss)/15) * (v(dn,vss) > v(vdd,vss)/2 ? 1 : 0)
Rcode code vss 1meg
Cw_vctrl vctrl vss {cwire}
.ends cp
