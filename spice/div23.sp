* div23: 2/3 divider cell, C2MOS
* The latch nodes have no keepers, to save 16 devices a cell. Their longest hold (cell 3 at
* 5 GHz) is watched by bench mmd, worst at ff_hot.
.subckt div23 vdd vss ci p mi co mo

* local clock complement
Nckp cib ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ four clocked gates
Nckn cib ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* flop A master, clocked OAI21
Nam1 a1 co vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ 3-high pull-up
Nam2 a2 mo a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nam3 a2 p a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Namc ma ci a2 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nanc ma cib a3 vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2-high with Nan1
Nan1 a3 co vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nan2 a3 mo a4 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 3-high mo & p branch
Nan3 a4 p vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}
Naip mab ma vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives slave TG
Nain mab ma vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* flop A slave
Natn sa ci mab vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ into 3-fin inverter
Natp sa cib mab vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Naop co sa vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ co clocks next cell
Naon co sa vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* flop B master, clocked NAND2
Nbm1 b1 co vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 2-high with Nbmc
Nbm2 b1 mi vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbmc mb ci b1 vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbnc mb cib b2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 3-high pull-down
Nbn1 b2 co b3 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2}
Nbn2 b3 mi vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}
Nbip mbb mb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives clocked inverter
Nbin mbb mb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* flop B slave, clocked inverter
Nbsp1 b6 mbb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ 2-high stacks
Nbsp2 sb cib b6 vdd pmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nbsn2 sb ci b7 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nbsn1 b7 mbb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Nbop mo sb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mo to previous cell
Nbon mo sb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* wire loads
Cw_cib cib vss {cwire}
Cw_ma ma vss {cwire}
Cw_mab mab vss {cwire}
Cw_sa sa vss {cwire}
Cw_mb mb vss {cwire}
Cw_mbb mbb vss {cwire}
Cw_sb sb vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_co co vss {cwire}
Cw_mo mo vss {cwire}
.ends div23
