* vwin: window comparator on vctrl
.subckt vwin vdd vss vctrl clk hi lo

* threshold ladder
Ra vdd thi {25k*rfac}                       $ 5 units, thi = 9/14 vdd; 10 uA in all
Rb thi tlo {25k*rfac}                       $ 5 units
Rc tlo vss {20k*rfac}                       $ 4 units, tlo = 4/14 vdd
Cthi thi vss {1.41p*cfac}                   $ C2's, so a kick moves both inputs alike
Ctlo tlo vss {1.41p*cfac}

* clock inverter for the NMOS comparator
Nckp clkb clk vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ drives Nhc, Nht and resets
Nckn clkb clk vss vss nmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}

* upper comparator: NMOS StrongARM, evaluates while clkb is high (ref low)
Nht htail clkb vss vss nmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ limits the integrating current
Nhv hxv vctrl htail vss nmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ 192 fins, 2 mV pair sigma
Nhr hxr thi htail vss nmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nhnv hov hor hxv vss nmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins, ~1 mV at the input
Nhnr hor hov hxr vss nmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nhpv hov hor vdd vdd pmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ matched to its NMOS half
Nhpr hor hov vdd vdd pmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nhsv hov clkb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ resets within the half period
Nhsr hor clkb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhxv hxv clkb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhxr hxr clkb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* upper output latch: hov low sets hi
Nhup hi hov vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 4 x the keeper
Nhdp hib hor vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nhkp hi hib vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhkn hi hib vss vss nmos_lvt nfin=1 l=42n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper
Nhbp hib hi vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhbn hib hi vss vss nmos_lvt nfin=1 l=42n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* lower comparator: PMOS StrongARM, evaluates while clk is low
Nlt ltail clk vdd vdd pmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ limits the integrating current
Nlv lxv vctrl ltail vdd pmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ 192 fins, 2 mV pair sigma
Nlr lxr tlo ltail vdd pmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nlpv lov lor lxv vdd pmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ 16 fins, ~1 mV at the input
Nlpr lor lov lxr vdd pmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlnv lov lor vss vss nmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} $ matched to its PMOS half
Nlnr lor lov vss vss nmos_lvt nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlsv lov clk vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ resets within the half period
Nlsr lor clk vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlxv lxv clk vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlxr lxr clk vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* lower output latch: lov high sets lo
Nlun lob lov vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2 x a long keeper
Nldn lo lor vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlkp lo lob vdd vdd pmos_lvt nfin=1 l=42n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak keeper
Nlkn lo lob vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlbp lob lo vdd vdd pmos_lvt nfin=1 l=42n asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlbn lob lo vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* kickback cancellation
* Each dummy has its input device's fins and its channel on the clock of the other phase, so its
* gate charge moves against the pair's at both edges. Keep the two equal: their overlap charges
* cancel only then (a 64-fin difference left 1.4 fC a sample at tt).
Nhc clkb vctrl clkb vss nmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ dummy of Nhv, opposite clock
Nlc clk vctrl clk vdd pmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ dummy of Nlv, opposite clock

* wire loads
Cw_thi thi vss {cwire}
Cw_tlo tlo vss {cwire}
Cw_clkb clkb vss {cwire}
Cw_htail htail vss {cwire}
Cw_hxv hxv vss {cwire}
Cw_hxr hxr vss {cwire}
Cw_hov hov vss {cwire}
Cw_hor hor vss {cwire}
Cw_hi hi vss {cwire}
Cw_hib hib vss {cwire}
Cw_ltail ltail vss {cwire}
Cw_lxv lxv vss {cwire}
Cw_lxr lxr vss {cwire}
Cw_lov lov vss {cwire}
Cw_lor lor vss {cwire}
Cw_lo lo vss {cwire}
Cw_lob lob vss {cwire}
.ends vwin
