* div23t: first 2/3 cell, TSPC
.subckt div23t vdd vss ci p mi co mo

* input complements
Nicp cob co vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nicn cob co vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nimp mib mi vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mi path, one ck cycle
Nimn mib mi vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* flop A, stage 1 OAI21
* Keep p next to xa in the series branch. With mot there, a3 shared its charge into xa at
* 5 GHz and co glitched.
Na1p1 a1 co vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ 3-high stack
Na1p2 a2 mot a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Na1p3 a2 p a1 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Na1pc xa ci a2 vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Na1n1 xa co vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ xa falls right after co
Na1n3 xa p a3 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Na1n2 a3 mot vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}

* flop A, stages 2-3
Na2p ya ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ small load on ck
Na2n1 ya xa a4 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Na2n2 a4 ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Na3p co ya vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ co clocks cell 1
Na3n1 co ci a5 vss nmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)}
Na3n2 a5 ya vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2}

* flop B, stage 1 NOR2
Nb1p1 b1 cob vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)/2} psej={jperim(3)} pdej={jperim(3)/2} $ 3-high stack
Nb1p2 b2 mib b1 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)/2} psej={jperim(3)/2} pdej={jperim(3)/2}
Nb1pc xb ci b2 vdd pmos_lvt nfin=3 asej={jarea(3)/2} adej={jarea(3)} psej={jperim(3)/2} pdej={jperim(3)}
Nb1n1 xb cob vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nb1n2 xb mib vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* flop B, stages 2-3
Nb2p yb ci vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ small load on ck
Nb2n1 yb xb b4 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nb2n2 b4 ci vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}
Nb3p mot yb vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ mot stays local
Nb3n1 mot ci b5 vss nmos_lvt nfin=2 asej={jarea(2)/2} adej={jarea(2)} psej={jperim(2)/2} pdej={jperim(2)}
Nb3n2 b5 yb vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)/2} psej={jperim(2)} pdej={jperim(2)/2}

* output buffer
* Keep mo behind this static buffer. mot floats while ci is low, and driving the retime flop
* from it directly kicked it to -0.17 V.
Nbo1p mob mot vdd vdd pmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ light load on mot
Nbo1n mob mot vss vss nmos_lvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nbo2p mo mob vdd vdd pmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ retime input and wire
Nbo2n mo mob vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}

* wire loads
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
