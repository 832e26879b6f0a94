* retime: divider retiming flop
* Sample mout at the falling ck edge delayed by four inverters. That lands near the middle of
* the mout pulse and tracks the divider's own delay over PVT.
.subckt retime vdd vss d ck q

* sampling clock and complement
Nc1p ck1 ck vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ least load on ck
Nc1n ck1 ck vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nc5p ck2 ck1 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nc5n ck2 ck1 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nc4p ckn ck2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives 3-fin inverter
Nc4n ckn ck2 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nc2p ckd ckn vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ four clocked gates, inverter
Nc2n ckd ckn vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nc3p ckdb ckd vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ four clocked gates
Nc3n ckdb ckd vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* master latch
Nmtn m1 ckd d vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ one TG load on mout
Nmtp m1 ckdb d vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmip m2 m1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives slave TG
Nmin m2 m1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nmk1p r3 m2 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ weak clocked keeper
Nmk2p m1 ckd r3 vdd pmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)}
Nmk2n m1 ckdb r4 vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)}
Nmk1n r4 m2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2}

* slave latch and output
* Keep both keepers, because fdiv must hold while the ring is stopped.
Nstn s1 ckdb m2 vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives 4-fin output
Nstp s1 ckd m2 vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nqp q s1 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ fdiv to PFD and MASH
Nqn q s1 vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsk1p r5 q vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ weak clocked keeper
Nsk2p s1 ckdb r5 vdd pmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)}
Nsk2n s1 ckd r6 vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)}
Nsk1n r6 q vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2}

* wire loads
Cw_ck1 ck1 vss {cwire}
Cw_ck2 ck2 vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_ckdb ckdb vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_q q vss {cwire}
.ends retime
