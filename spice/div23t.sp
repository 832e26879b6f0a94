* div23t: first 2/3 cell of the multimodulus divider, true single-phase clock (TSPC) logic.
* Clocked by ck from the ring (rail to rail). Function, all on the rising edge of ci:
*   co+ = !co & !(mo & p)    co toggles, or stays low one more ci cycle (swallow) when mo & p
*   mo+ = co & mi            modulus out: high for one ci cycle once a chain period
* (the same function as spice/div23.sp; 4 cells with mi of the last at vdd divide by 16 + P).
* Two TSPC flops (Yuan-Svensson, 3 stages each): the logic sits in stage 1, a static gate with the
* clock PMOS next to its output, so stage 1 is transparent while ci is low; stage 2 precharges
* while ci is low and evaluates while it is high; stage 3 holds while ci is low. Each flop's output
* equals its stage-1 node at the rising edge. co and mo are never high two cycles running, so the
* TSPC stage-3 dip (a high output re-evaluated high) cannot occur on them. mo leaves through a
* two-inverter buffer (static drive into the retime flop, see below).
* Devices lvt: speed at ss_cold 0.665 V with low enough leakage on the dynamic nodes at ff_hot.
* Sizes: nfin=2 on the clocked stages (ci load kept small for the ring's restoring stage), nfin=3 on
* 3-high PMOS stacks (equal rise and fall on the stage-1 nodes).
.subckt div23t vdd vss ci p mi co mo
* --- local inverters: stage 1 of flop B wants co & mi as a NOR of complements
Nicp cob co vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ cob: off the critical path (a full cycle), minimum
Nicn cob co vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum
Nimp mib mi vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mib: on the mi path (cell 2 -> here within one ck cycle)
Nimn mib mi vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
* --- flop A: co+ = !(co | mo & p); stage 1 OAI21 into xa, clock PMOS next to xa
Na1p1 a1 co vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ 3-high stack (co, mo||p, ci): nfin 3 for the rise in T/2
Na1p2 a2 mot a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ mot || p branch of the OAI pull-up
Na1p3 a2 p a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ same
Na1pc xa ci a2 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ clock PMOS: stage 1 transparent while ci is low
Na1n1 xa co vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ pull-down co: xa falls right after co rises
Na1n3 xa p a3 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ mot & p series branch, p next to xa: a3 is emptied by
Na1n2 a3 mot vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ mot each period, so no charge reaches xa (failures-div)
Na2p ya ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 precharge while ci low
Na2n1 ya xa a4 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ stage 2 evaluate: ya = !xa while ci high
Na2n2 a4 ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ clocked foot
Na3p co ya vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ stage 3 pull-up: co drives cell 1's clock, flop B, cob
Na3n1 co ci a5 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ clocked; holds co while ci low
Na3n2 a5 ya vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ pull-down
* --- flop B: mo+ = co & mi = !(cob | mib); stage 1 NOR into xb
Nb1p1 b1 cob vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ 3-high stack (cob, mib, ci)
Nb1p2 b2 mib b1 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2} $ same
Nb1pc xb ci b2 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ clock PMOS next to xb
Nb1n1 xb cob vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ NOR pull-downs: parallel, one fin each is enough
Nb1n2 xb mib vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nb2p yb ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 precharge
Nb2n1 yb xb b4 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ stage 2 evaluate
Nb2n2 b4 ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ clocked foot
Nb3p mot yb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3 (mot: flop A's input and the buffer, local)
Nb3n1 mot ci b5 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ clocked
Nb3n2 b5 yb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ pull-down
* --- output buffer: mot floats while ci is low (TSPC) and takes kick-back from the loads' clocked
*     gates; mo (the mmd output, into the retime flop) is driven statically at all times
Nbo1p mob mot vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ first buffer inverter, small load on mot
Nbo1n mob mot vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nbo2p mo mob vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ drives the retime flop's d (mout) and the wire
Nbo2n mo mob vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ same
* --- wire load on every local net
Cw_cob cob vss {cwire}
Cw_mib mib vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_xa xa vss {cwire}
Cw_ya ya vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_xb xb vss {cwire}
Cw_yb yb vss {cwire}
Cw_mot mot vss {cwire}
Cw_mob mob vss {cwire}
Cw_co co vss {cwire}
Cw_mo mo vss {cwire}
.ends div23t
