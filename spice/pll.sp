* pll: analog core of pontil-synth
* Include this level in the decks, with the cells from the cell netlist or from spice/behav/.
.subckt pll vdd vss ref out band4 band3 band2 band1 band0 icp3 icp2 icp1 icp0 p3 p2 p1 p0
+ hold vsel1 vsel0 pfd_en osc_en cnt_en out_en fdiv c16 q3 q2 q1 q0 vctrl vhi vlo

* analog blocks
xbias vdd vss osc_en ibp ibn iref bias
xpfd  vdd vss ref fdiv pfd_en up upb dn dnb pfd
xcp   vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl cp
xlf   vdd vss vctrl hold vsel1 vsel0 lf
xvtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn iref vring vtoi
xring vdd vss vring osc_en ck ring
xobuf vdd vss ck out_en out obuf
xmmd  vdd vss ck p3 p2 p1 p0 mout mmd
xret  vdd vss mout ck fdiv retime
xpre  vdd vss ck cnt_en q3 q2 q1 q0 c16 precnt
* The window is sampled at ref's falling edge, half a period after the pump's pulses, and
* vhi/vlo settle within a nanosecond, well before the next rising edge where the logic reads them.
xvwin vdd vss vctrl ref vhi vlo vwin

* wire loads
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_ibp ibp vss {cwire}
Cw_ibn ibn vss {cwire}
Cw_iref iref vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vring vring vss {cwire}
Cw_ck ck vss {cwire}
Cw_mout mout vss {cwire}
Cw_fdiv fdiv vss {cwire}
.ends pll
