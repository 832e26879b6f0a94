* pfd: static tri-state phase-frequency detector, nine-NAND form with a delayed reset
.subckt pfd vdd vss ref fb en up upb dn dnb

* input inverters (the latches act on falling edges)
Nrip refn ref vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ one gate pair of load
Nrin refn ref vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nfip fbn fb vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same as the ref side
Nfin fbn fb vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same

* UP side: upset = NAND(refn, upn)
Nus1p upset refn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ minimum: loads are three gates
Nus2p upset upn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nus1n upset refn usm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ two-high stack at twice the fins
Nus2n usm upn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ same

* UP latch: uparm = NAND(upset, upclear), upclear = NAND(uparm, resetn)
Nua1p uparm upset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ latch gate, minimum
Nua2p uparm upclear vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nua1n uparm upset uam vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ two-high stack
Nua2n uam upclear vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ same
Nuc1p upclear uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ latch gate, minimum
Nuc2p upclear resetn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nuc1n upclear uparm ucm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ two-high stack
Nuc2n ucm resetn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ same

* UP output: upn = NAND(upset, resetn, uparm), active low
* Keep the stack orders here and in the request gate. In reset they leave at most one node
* floating between two off devices, and floating pairs left ss_cold without an operating point.
Nuo1p upn upset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives three gates and the pass gate
Nuo2p upn resetn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ the pull-up that ends the pulse
Nuo3p upn uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ only re-arms, off the timing path
Nuo1n upn upset uom1 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ three-high stack, the late input on top
Nuo2n uom1 resetn uom2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2} $ same
Nuo3n uom2 uparm vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ same

* DN side, the same on fb
Nds1p dnset fbn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Nds2p dnset dnn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Nds1n dnset fbn dsm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ as on the UP side
Nds2n dsm dnn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ as on the UP side
Nda1p dnarm dnset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Nda2p dnarm dnclear vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Nda1n dnarm dnset dam vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ as on the UP side
Nda2n dam dnclear vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ as on the UP side
Ndc1p dnclear dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Ndc2p dnclear resetn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Ndc1n dnclear dnarm dcm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ as on the UP side
Ndc2n dcm resetn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ as on the UP side
Ndo1p dnn dnset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as on the UP side
Ndo2p dnn resetn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as on the UP side
Ndo3p dnn dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Ndo1n dnn dnset dom1 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ as on the UP side
Ndo2n dom1 resetn dom2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2} $ as on the UP side
Ndo3n dom2 dnarm vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ as on the UP side

* reset request: both sides set and armed
* The stack has 4 fins because its inner nodes carry wire, which made it the step of the reset
* path that doubled wire loads slow most (overlap at ss_hot 50 ps with 2 fins, 38 ps with 4).
* Keep the pull-ups at one fin, because with two the missing-edge deck stopped at ff_cold.
Nrq1p request upset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ one gate of load
Nrq2p request dnset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nrq3p request uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nrq4p request dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nrq1n request upset rqm1 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ four-high stack, the set inputs on top, 4 fins for its wired inner nodes
Nrq2n rqm1 dnset rqm2 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2} $ same
Nrq3n rqm2 uparm rqm3 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2} $ same
Nrq4n rqm3 dnarm vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2} $ same

* reset = NAND(request, en): en = 0 holds the reset
Nrs1p reset request vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ first delay stage
Nrs2p reset en vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nrs1n reset request rsm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ same
Nrs2n rsm en vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2} $ same

* reset delay
Nd1p delay1 reset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ delay stage, fan-out one
Nd1n delay1 reset vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nd2p delay2 delay1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ delay stage, fan-out one
Nd2n delay2 delay1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nd3p resetn delay2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives four gates
Nd3n resetn delay2 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same

* UP outputs: upb two inverters from upn, up a pass gate and an inverter
Nu1p upi upn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the 4-fin upb inverter
Nu1n upi upn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same
Nubp upb upi vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ the pump's 32-fin vctrl switch
Nubn upb upi vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ same
Nupn uppass vdd upn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ always-on pass gate: aligns up with upb
Nupp uppass vss upn vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same
Nuqp up uppass vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ the pump's 32-fin dump switch
Nuqn up uppass vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ same

* DN outputs, the same
Nn1p dni dnn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as on the UP side
Nn1n dni dnn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ as on the UP side
Nnbp dnb dni vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ the pump's 32-fin dump switch
Nnbn dnb dni vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ same
Ndpn dnpass vdd dnn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Ndpp dnpass vss dnn vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ as on the UP side
Nnqp dn dnpass vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ the pump's 32-fin vctrl switch
Nnqn dn dnpass vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ same

* wire load on every local net
Cw_refn refn vss {cwire}
Cw_fbn fbn vss {cwire}
Cw_upset upset vss {cwire}
Cw_usm usm vss {cwire}
Cw_uparm uparm vss {cwire}
Cw_uam uam vss {cwire}
Cw_upclear upclear vss {cwire}
Cw_ucm ucm vss {cwire}
Cw_upn upn vss {cwire}
Cw_uom1 uom1 vss {cwire}
Cw_uom2 uom2 vss {cwire}
Cw_dnset dnset vss {cwire}
Cw_dsm dsm vss {cwire}
Cw_dnarm dnarm vss {cwire}
Cw_dam dam vss {cwire}
Cw_dnclear dnclear vss {cwire}
Cw_dcm dcm vss {cwire}
Cw_dnn dnn vss {cwire}
Cw_dom1 dom1 vss {cwire}
Cw_dom2 dom2 vss {cwire}
Cw_request request vss {cwire}
Cw_rqm1 rqm1 vss {cwire}
Cw_rqm2 rqm2 vss {cwire}
Cw_rqm3 rqm3 vss {cwire}
Cw_reset reset vss {cwire}
Cw_rsm rsm vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_resetn resetn vss {cwire}
Cw_upi upi vss {cwire}
Cw_uppass uppass vss {cwire}
Cw_dni dni vss {cwire}
Cw_dnpass dnpass vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
