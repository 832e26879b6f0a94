* obuf: gated output buffer
* An en edge within ~5 ps of a rising in edge may be taken a cycle late.
.subckt obuf vdd vss in en out

* enable gate
Nib1 inb in vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nib2 inb in vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nt1n l inb en vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nt1p l in en vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn1p nb in vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ start of x3 taper
Nn2p nb l vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn1n nb in xn vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 2-high stack, 1.5x
Nn2n xn l vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}

* tapered chain
Na1p a1 nb vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ taper x3
Na1n a1 nb vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Na2p a2 a1 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ taper x3
Na2n a2 a1 vss vss nmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Na3p out a2 vdd vdd pmos_lvt nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} $ drives a copy of itself
Na3n out a2 vss vss nmos_lvt nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}

* wire loads
Cw_inb inb vss {cwire}
Cw_l l vss {cwire}
Cw_nb nb vss {cwire}
Cw_xn xn vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_out out vss {cwire}
* Keep the route's load on out. The 36-fin driver into bare gates rang from point to point
* at 3.6 ps trap steps.
Cl_out out vss {5f*cfac} $ route to next stage
.ends obuf
