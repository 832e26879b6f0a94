* vtoi, behavioural view: the ring's supply current as band DAC plus a linear fine term,
* I = I0 (1 + 0.06 band) (1 + 0.3 (vctrl - 0.325)), into vring. The behavioural ring turns
* current into frequency (1 GHz per 20 uA), so band 0 is ~3.4 GHz and each band 6 % of band 0,
* fine ~2 band steps over the window (Kvco ~1.6 GHz/V at 5.5 GHz). ibn is a load only here,
* and iref ends in the transistor view's reference diode.
.subckt vtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn iref vring
Npd iref iref vdd vdd pmos_slvt nfin=96 l=168n
Bband nb vss V = (v(band4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(band3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(band2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(band1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(band0,vss) > v(vdd,vss)/2 ? 1 : 0)
Rband nb vss 1meg
Bi vdd vring I = 68u * (1 + 0.06 * v(nb,vss)) * (1 + 0.3 * (v(vctrl,vss) - 0.325))
Cw_vring vring vss {cwire}
Cw_iref iref vss {cwire}
.ends vtoi
