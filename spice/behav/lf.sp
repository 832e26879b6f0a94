* lf, behavioural view: the same ideal R1-C1 || C2 as the transistor view; the preset is an ideal
* switch (1 kOhm on) to a vdd-ratio source: vsel 00 0.30 vdd, 01 and 11 0.464 vdd, 10 0.629 vdd.
.subckt lf vdd vss vctrl hold vsel1 vsel0
R1 vctrl c1n {4k*rfac}
C1 c1n vss {45p*cfac}
C2 vctrl vss {1.41p*cfac}
Bpre npre vss V = v(vdd,vss) * ((v(vsel1,vss) > v(vdd,vss)/2) ? ((v(vsel0,vss) > v(vdd,vss)/2) ? 0.464 : 0.629)
+ : ((v(vsel0,vss) > v(vdd,vss)/2) ? 0.464 : 0.30))
Shold vctrl npre hold vss sw_lf
.model sw_lf sw(vt={vdd/2} vh=0.01 ron=1k roff=1e12)
Cw_c1n c1n vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends lf
