* pfd: nine-NAND tri-state PFD
.subckt pfd vdd vss ref fb en up upb dn dnb

* input inverters
Nrip refn ref vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrin refn ref vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfip fbn fb vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfin fbn fb vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* UP set gate
Nus1p upset refn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nus2p upset upn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nus1n upset refn usm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)} $ 2-high stack, 2 fins
Nus2n usm upn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}

* UP latch
Nua1p uparm upset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nua2p uparm upclear vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nua1n uparm upset uam vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nua2n uam upclear vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Nuc1p upclear uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nuc2p upclear resetn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nuc1n upclear uparm ucm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nuc2n ucm resetn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}

* UP output gate
* Keep the stack order here and in the request gate. Two floating nodes in one stack during
* reset left ss_cold without an operating point.
Nuo1p upn upset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ three gates and pass gate
Nuo2p upn resetn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ ends the pulse
Nuo3p upn uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ re-arm only, untimed
Nuo1n upn upset uom1 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)} $ 3-high stack, late input top
Nuo2n uom1 resetn uom2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2}
Nuo3n uom2 uparm vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}

* DN side, same sizes
Nds1p dnset fbn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nds2p dnset dnn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nds1n dnset fbn dsm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nds2n dsm dnn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Nda1p dnarm dnset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nda2p dnarm dnclear vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nda1n dnarm dnset dam vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nda2n dam dnclear vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Ndc1p dnclear dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndc2p dnclear resetn vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndc1n dnclear dnarm dcm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Ndc2n dcm resetn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Ndo1p dnn dnset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndo2p dnn resetn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndo3p dnn dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndo1n dnn dnset dom1 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)}
Ndo2n dom1 resetn dom2 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2}
Ndo3n dom2 dnarm vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}

* reset request
* Keep the request pull-ups at one fin, because with two the pump bench's missing-edge deck
* stopped at ff_cold.
Nrq1p request upset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrq2p request dnset vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrq3p request uparm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrq4p request dnarm vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrq1n request upset rqm1 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)} psej={jperim(4)/2} pdej={jperim(4)} $ 4 fins, wired inner nodes
Nrq2n rqm1 dnset rqm2 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2}
Nrq3n rqm2 uparm rqm3 vss nmos_lvt nfin=4 asej={jarea(4)/2} adej={jarea(4)/2} psej={jperim(4)/2} pdej={jperim(4)/2}
Nrq4n rqm3 dnarm vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)/2} psej={jperim(4)} pdej={jperim(4)/2}

* reset gate, held by en
Nrs1p reset request vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ first delay stage
Nrs2p reset en vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrs1n reset request rsm vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nrs2n rsm en vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}

* reset delay
Nd1p delay1 reset vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ delay stage, fan-out one
Nd1n delay1 reset vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nd2p delay2 delay1 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nd2n delay2 delay1 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nd3p resetn delay2 vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives four gates
Nd3n resetn delay2 vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* UP drivers
Nu1p upi upn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives 4-fin inverter
Nu1n upi upn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nubp upb upi vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 32-fin vctrl switch
Nubn upb upi vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nupn uppass vdd upn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ always on, aligns up/upb
Nupp uppass vss upn vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nuqp up uppass vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 32-fin dump switch
Nuqn up uppass vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* DN drivers
Nn1p dni dnn vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn1n dni dnn vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nnbp dnb dni vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 32-fin dump switch
Nnbn dnb dni vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndpn dnpass vdd dnn vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndpp dnpass vss dnn vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nnqp dn dnpass vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ 32-fin vctrl switch
Nnqn dn dnpass vss vss nmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* wire loads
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
