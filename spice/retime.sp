* retime: the divider's retiming flop. d = mmd output (mout, a one-ring-cycle high pulse launched by
* the rising edge of ck in div23t), ck = the ring clock, q = fdiv (the PFD's feedback clock and the
* MASH's clock; the rising edge of q is the fdiv edge).
* Samples on the falling edge of ck, delayed by four inverters (ckd): mout changes a TSPC
* clock-to-q plus a two-inverter buffer (~20 ps at tt) after the rising edge, so the falling edge
* plus four inverter delays sits near the middle of the mout pulse, and the inverters track the
* divider's delay over PVT.
* Static master-slave flop (fdiv must hold while the ring is stopped): master transmission gate,
* transparent while ckd is high, closes at the falling edge of ckd; slave transmission gate,
* passes while ckd is low; the slave's inverter is the output driver (q = d). Clocked keepers on
* both latches. Devices lvt.
.subckt retime vdd vss d ck q
* --- clock: ck -> ck1 -> ck2 -> ckn -> ckd (sampling clock) -> ckdb (its complement, lags)
Nc1p ck1 ck vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ first delay inverter, minimum ck load for the ring
Nc1n ck1 ck vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nc5p ck2 ck1 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ delay inverter (centring), minimum
Nc5n ck2 ck1 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nc4p ckn ck2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ delay inverter, drives the ckd inverter
Nc4n ckn ck2 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nc2p ckd ckn vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ ckd drives 4 clocked devices and the third inverter
Nc2n ckd ckn vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ same
Nc3p ckdb ckd vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ complement for the other sides of the clocked devices
Nc3n ckdb ckd vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- master: m1 = d while ckd high; m2 = !d
Nmtn m1 ckd d vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ input TG, on while ckd high (one TG load for mout)
Nmtp m1 ckdb d vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nmip m2 m1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ master inverter: drives the slave TG into q's driver
Nmin m2 m1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nmk1p r3 m2 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ master keeper, on while ckd low: weak
Nmk2p m1 ckd r3 vdd pmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ same
Nmk2n m1 ckdb r4 vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ same
Nmk1n r4 m2 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ same
* --- slave: s1 = m2 while ckd low; q = !s1 = d
Nstn s1 ckdb m2 vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ transmission gate on while ckd low
Nstp s1 ckd m2 vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nqp q s1 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ slave inverter and output driver: fdiv into the PFD
Nqn q s1 vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ and the MASH's bridge
Nsk1p r5 q vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ slave keeper, on while ckd high: weak
Nsk2p s1 ckdb r5 vdd pmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ same
Nsk2n s1 ckd r6 vss nmos_lvt nfin=1 asej={jarea(1)/2} adej={jarea(1)} psej={jperim(1)/2} pdej={jperim(1)} $ same
Nsk1n r6 q vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)/2} psej={jperim(1)} pdej={jperim(1)/2} $ same
* --- wire load on every local net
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
