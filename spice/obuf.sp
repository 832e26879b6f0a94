* obuf: glitch-free output gate and tapered inverter chain.
*   l = en through a transmission gate that is open only while in is low, so l changes only while
*   in is low and holds (dynamically, refreshed every cycle) through each high phase; out = in AND l.
*   out therefore starts and stops with whole high phases of in (no runt pulse); an en edge that
*   lands within ~5 ps of a rising in edge may be taken a cycle late. en=0 holds out low. While
*   the ring is stopped in rests low, so the gate is open and l follows en statically.
*   (The first cut used a static latch, 10 devices; the dynamic one is 4 with the same timing.)
*   Chain: NAND (2 fins) -> 4 -> 12 -> 36 fins, a taper of ~3 a stage, so out swings rail to rail
*   into a copy of its own last stage (36+36 fins) and its route (5 fF) at up to ~10 GHz.
.subckt obuf vdd vss in en out
Nib1 inb in vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ local in-bar for the latch's transmission gates
Nib2 inb in vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nt1n l inb en vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ TG, open while in=0: en onto l (slow logic input, minimum); l holds on its own gate load while in=1
Nt1p l in en vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nn1p nb in vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ NAND(in, l): the gate itself
Nn2p nb l vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Nn1n nb in xn vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ series pair, 1.5x for the stack
Nn2n xn l vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same size and reason as the device above (the other half of its gate, stack or pair)
Na1p a1 nb vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ taper x3
Na1n a1 nb vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Na2p a2 a1 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ taper x3
Na2n a2 a1 vss vss nmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Na3p out a2 vdd vdd pmos_lvt nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ last stage: drives the next stage (a copy of itself)
Na3n out a2 vss vss nmos_lvt nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ same size and reason as the device above (the other half of its gate, stack or pair)
Cw_inb inb vss {cwire}
Cw_l l vss {cwire}
Cw_nb nb vss {cwire}
Cw_xn xn vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_out out vss {cwire}
Cl_out out vss {5f*cfac}                     $ the route to the next stage (~25 um of clock wire): the 36-fin driver into gates alone
*                                              (tau ~0.7 ps) rang point to point at trapezoidal steps of 3.6 ps (26 mV at tt)
.ends obuf
