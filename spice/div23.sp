* div23: 2/3 cell of the multimodulus divider (cells 1..3, clocked at <= half the ring rate by the
* previous cell's co). Same function as div23t, all on the rising edge of ci:
*   co+ = !co & !(mo & p)    co toggles, or stays low one more ci cycle (swallow) when mo & p
*   mo+ = co & mi            modulus out: high for one ci cycle once a chain period
* Two clocked-CMOS (C2MOS) master-slave flops with the logic in the clocked master gate: the master
* is transparent while ci is low and closes at the rising edge; the slave passes while ci is high.
*   flop A: master clocked OAI21 -> ma = co+; inverter -> mab; slave TG -> sa = !co+; inverter -> co
*   flop B: master clocked NAND2 -> mb = !mo+; inverter -> mbb; slave clocked inverter -> sb; -> mo
* No keepers (16 devices fewer than a static flop pair, for simulation time): ma, mb hold
* dynamically while ci is high, sa, sb while ci is low. The longest hold is in cell 3 (ci = co2):
* ~11 ring cycles, 2.2 ns at the loop's lowest ring frequency (5 GHz); there, at ff_hot, the held
* nodes stay within 75 mV of their rail (bench mmd, run 5g0: sb held low, leakage of the off clock
* PMOS). The outputs co and mo are static inverters, so no load kicks back into a held node. While
* the ring is stopped the held nodes drift; each is driven again at its cell's next clock edge.
* Devices lvt; nfin=2 on the gates in the loop (one ci cycle of margin at half the ring rate is
* large), nfin=3 on the 3-high stacks.
.subckt div23 vdd vss ci p mi co mo
* --- local inverted clock
Nckp cib ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ cib drives 2 clocked devices per flop: nfin 2
Nckn cib ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- flop A master: ma = !(co | mo & p) while ci low
Nam1 a1 co vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ 3-high pull-up stack (co, mo||p, ci): nfin 3
Nam2 a2 mo a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ mo || p branch
Nam3 a2 p a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ same
Namc ma ci a2 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ clock PMOS at the output: on while ci low
Nanc ma cib a3 vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock NMOS at the output: on while ci low
Nan1 a3 co vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ pull-down co
Nan2 a3 mo a4 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ mo & p series branch (2-high: nfin 3)
Nan3 a4 p vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same
Naip mab ma vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ master inverter, drives the slave TG
Nain mab ma vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- flop A slave: sa = mab while ci high; co = !sa
Natn sa ci mab vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ transmission gate, on while ci high
Natp sa cib mab vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Naop co sa vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ output inverter: co clocks the next cell, gates here
Naon co sa vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ same
* --- flop B master: mb = !(co & mi) while ci low
Nbm1 b1 co vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ NAND pull-up (co || mi) in series with the clock PMOS
Nbm2 b1 mi vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nbmc mb ci b1 vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock PMOS, on while ci low
Nbnc mb cib b2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 3-high NMOS stack (cib, co, mi): nfin 3
Nbn1 b2 co b3 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2} $ same
Nbn2 b3 mi vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same
Nbip mbb mb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ master inverter, drives the clocked slave inverter
Nbin mbb mb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- flop B slave: sb = !mbb while ci high (clocked inverter); mo = !sb
Nbsp1 b6 mbb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ clocked inverter, on while ci high
Nbsp2 sb cib b6 vdd pmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Nbsn2 sb ci b7 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Nbsn1 b7 mbb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ same
Nbop mo sb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ output inverter: mo drives the previous cell's mi
Nbon mo sb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- wire load on every local net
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
