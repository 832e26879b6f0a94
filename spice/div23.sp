* div23: static CMOS 2/3 cell of the multimodulus divider (cells 2..4, clocked at <= half the ring
* rate by the previous cell's co). Same function as div23t, all on the rising edge of ci:
*   co+ = !co & !(mo & p)    co toggles, or stays low one more ci cycle (swallow) when mo & p
*   mo+ = co & mi            modulus out: high for one ci cycle once a chain period
* Two static master-slave flops with the logic in a clocked (tristate) master gate: the master is
* transparent while ci is low and closes at the rising edge; the slave passes while ci is high.
* Clocked keepers hold both latches, so a cell may sit any time (cell 4 idles 8 ring cycles).
*   flop A: master clocked OAI21 -> ma = co+; inverter -> mab; slave TG -> sa = !co+; inverter -> co
*   flop B: master clocked NAND2 -> mb = !mo+; inverter -> mbb; slave clocked inverter -> sb; -> mo
* Devices lvt; nfin=2 on the gates in the loop (one ci cycle of margin at half the ring rate is
* large), nfin=1 on keepers (weak: the clocked drivers overwrite them without a fight).
.subckt div23 vdd vss ci p mi co mo
* --- local inverted clock
Nckp cib ci vdd vdd pmos_lvt nfin=2      $ cib drives 4 clocked devices per flop: nfin 2
Nckn cib ci vss vss nmos_lvt nfin=2      $ same
* --- flop A master: ma = !(co | mo & p) while ci low
Nam1 a1 co vdd vdd pmos_lvt nfin=3       $ 3-high pull-up stack (co, mo||p, ci): nfin 3
Nam2 a2 mo a1 vdd pmos_lvt nfin=3        $ mo || p branch
Nam3 a2 p a1 vdd pmos_lvt nfin=3         $ same
Namc ma ci a2 vdd pmos_lvt nfin=3        $ clock PMOS at the output: on while ci low
Nanc ma cib a3 vss nmos_lvt nfin=2       $ clock NMOS at the output: on while ci low
Nan1 a3 co vss vss nmos_lvt nfin=2       $ pull-down co
Nan2 a3 mo a4 vss nmos_lvt nfin=3        $ mo & p series branch (2-high: nfin 3)
Nan3 a4 p vss vss nmos_lvt nfin=3        $ same
Naip mab ma vdd vdd pmos_lvt nfin=2      $ master inverter, drives the slave TG
Nain mab ma vss vss nmos_lvt nfin=2      $ same
Nakp1 a5 mab vdd vdd pmos_lvt nfin=1     $ master keeper (clocked inverter, on while ci high): weak
Nakp2 ma cib a5 vdd pmos_lvt nfin=1      $ same
Nakn2 ma ci a6 vss nmos_lvt nfin=1       $ same
Nakn1 a6 mab vss vss nmos_lvt nfin=1     $ same
* --- flop A slave: sa = mab while ci high; co = !sa
Natn sa ci mab vss nmos_lvt nfin=2       $ transmission gate, on while ci high
Natp sa cib mab vdd pmos_lvt nfin=2      $ same
Naop co sa vdd vdd pmos_lvt nfin=3       $ output inverter: co clocks the next cell and cob here
Naon co sa vss vss nmos_lvt nfin=3       $ same
Nasp1 a7 co vdd vdd pmos_lvt nfin=1      $ slave keeper (clocked inverter, on while ci low): weak
Nasp2 sa ci a7 vdd pmos_lvt nfin=1       $ same
Nasn2 sa cib a8 vss nmos_lvt nfin=1      $ same
Nasn1 a8 co vss vss nmos_lvt nfin=1      $ same
* --- flop B master: mb = !(co & mi) while ci low
Nbm1 b1 co vdd vdd pmos_lvt nfin=2       $ NAND pull-up (co || mi) in series with the clock PMOS
Nbm2 b1 mi vdd vdd pmos_lvt nfin=2       $ same
Nbmc mb ci b1 vdd pmos_lvt nfin=2        $ clock PMOS, on while ci low
Nbnc mb cib b2 vss nmos_lvt nfin=3       $ 3-high NMOS stack (cib, co, mi): nfin 3
Nbn1 b2 co b3 vss nmos_lvt nfin=3        $ same
Nbn2 b3 mi vss vss nmos_lvt nfin=3       $ same
Nbip mbb mb vdd vdd pmos_lvt nfin=2      $ master inverter, drives the clocked slave inverter
Nbin mbb mb vss vss nmos_lvt nfin=2      $ same
Nbkp1 b4 mbb vdd vdd pmos_lvt nfin=1     $ master keeper, on while ci high: weak
Nbkp2 mb cib b4 vdd pmos_lvt nfin=1      $ same
Nbkn2 mb ci b5 vss nmos_lvt nfin=1       $ same
Nbkn1 b5 mbb vss vss nmos_lvt nfin=1     $ same
* --- flop B slave: sb = !mbb while ci high (clocked inverter); mo = !sb
Nbsp1 b6 mbb vdd vdd pmos_lvt nfin=2     $ clocked inverter, on while ci high
Nbsp2 sb cib b6 vdd pmos_lvt nfin=2      $ same
Nbsn2 sb ci b7 vss nmos_lvt nfin=2       $ same
Nbsn1 b7 mbb vss vss nmos_lvt nfin=2     $ same
Nbop mo sb vdd vdd pmos_lvt nfin=2       $ output inverter: mo drives the previous cell's mi
Nbon mo sb vss vss nmos_lvt nfin=2       $ same
Nbhp1 b8 mo vdd vdd pmos_lvt nfin=1      $ slave keeper, on while ci low: weak
Nbhp2 sb ci b8 vdd pmos_lvt nfin=1       $ same
Nbhn2 sb cib b9 vss nmos_lvt nfin=1      $ same
Nbhn1 b9 mo vss vss nmos_lvt nfin=1      $ same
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
Cw_a5 a5 vss {cwire}
Cw_a6 a6 vss {cwire}
Cw_a7 a7 vss {cwire}
Cw_a8 a8 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_b6 b6 vss {cwire}
Cw_b7 b7 vss {cwire}
Cw_b8 b8 vss {cwire}
Cw_b9 b9 vss {cwire}
Cw_co co vss {cwire}
Cw_mo mo vss {cwire}
.ends div23
