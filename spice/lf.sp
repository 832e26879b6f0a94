* lf: loop filter and preset
.subckt lf vdd vss vctrl hold vsel1 vsel0

* --- filter
R1 vctrl c1n {4k*rfac}                      $ zero: R1 C1 = 180 ns (fc/8 at fc = 7 MHz)
C1 c1n vss {45p*cfac}                         $ the loop's integrating capacitor, 45 pF
C2 vctrl vss {1.41p*cfac}                   $ pole at ~4 fc (C1/C2 = 32)

* --- control inverters (logic only: one fin)
Nhbp holdb hold vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhbn holdb hold vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ns1p s1b vsel1 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ns1n s1b vsel1 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ns0p s0b vsel0 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ns0n s0b vsel0 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* --- preset ladder
Nlt lt holdb vdd vdd pmos_lvt nfin=256 asej={jarea(256)} adej={jarea(256)} psej={jperim(256)} pdej={jperim(256)} $ ~25 Ohm, out of Ra
Ra lt thi {0.345k*rfac} $ vhi = 0.629 vdd
Rb thi tmid {0.164k*rfac} $ vmid = 0.464 vdd
Rc tmid tlo {0.164k*rfac} $ vlo = 0.300 vdd
Rd tlo vss {0.3k*rfac} $ 1 kOhm in all, for settling

* --- tap multiplexer
Nm1hn m1 vsel1 thi vss nmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ ~0.1 kOhm at ss_cold
Nm1hp m1 s1b thi vdd pmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Nm1ln m1 s1b tlo vss nmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Nm1lp m1 vsel1 tlo vdd pmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Npmn pre vsel0 tmid vss nmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Npmp pre s0b tmid vdd pmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Npsn pre s0b m1 vss nmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Npsp pre vsel0 m1 vdd pmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}

* --- preset gates
Ngvn vctrl hold pre vss nmos_rvt nfin=32 l=84n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ vlo in time; rvt, long, low leakage
Ngvp vctrl holdb pre vdd pmos_lvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ ~0.4 kOhm at ss_cold
Ngcn c1n hold pre vss nmos_rvt nfin=32 l=84n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ charges C1 directly
Ngcp c1n holdb pre vdd pmos_lvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}

* --- wire loads
Cw_vctrl vctrl vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_lt lt vss {cwire}
Cw_thi thi vss {cwire}
Cw_tmid tmid vss {cwire}
Cw_tlo tlo vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_pre pre vss {cwire}
.ends lf
