* ring: three current-starved inverters on vring and a restoring stage to vdd
.subckt ring vdd vss vring en ck
* stages
Np1 n2 n1 vring vdd pmos_lvt nfin=864 l=42n asej={jarea(864)} adej={jarea(864)} psej={jperim(864)} pdej={jperim(864)} $ ~1.9 mA at 5.5 GHz, tt
Nn1 n2 n1 vss vss nmos_lvt nfin=864 l=42n asej={jarea(864)} adej={jarea(864)} psej={jperim(864)} pdej={jperim(864)} $ twice minimum length, flicker
Np2 n3 n2 vring vdd pmos_lvt nfin=864 l=42n asej={jarea(864)} adej={jarea(864)} psej={jperim(864)} pdej={jperim(864)}
Nn2 n3 n2 vss vss nmos_lvt nfin=864 l=42n asej={jarea(864)} adej={jarea(864)} psej={jperim(864)} pdej={jperim(864)}
Np3a n1 n3 vring vdd pmos_lvt nfin=864 l=42n asej={jarea(864)} adej={jarea(864)} psej={jperim(864)} pdej={jperim(864)}
Np3b n1 en vring vdd pmos_lvt nfin=18 l=42n asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} $ static hold only
Nn3a n1 n3 x3 vss nmos_lvt nfin=864 l=42n asej={jarea(864)/2} adej={jarea(864)} psej={jperim(864)/2} pdej={jperim(864)}
Nn3b x3 en vss vss nmos_lvt nfin=1728 asej={jarea(1728)} adej={jarea(1728)/2} psej={jperim(1728)} pdej={jperim(1728)/2} $ twice the fins, little delay
* Holds vring near its running level while en = 0, so a restart begins close to frequency.
Nbl vss en vring vdd pmos_lvt nfin=288 l=42n asej={jarea(288)} adej={jarea(288)} psej={jperim(288)} pdej={jperim(288)} $ bleeder, off at en = 1
* loads
* The PMOS loads sit on vring: on vdd their inversion made f follow the supply.
Nc1n vss n1 vss vss nmos_lvt nfin=1170 l=42n asej={jarea(1170)} adej={jarea(1170)} psej={jperim(1170)} pdej={jperim(1170)} $ sets f at a given current
Nc1p vring n1 vring vdd pmos_lvt nfin=1170 l=42n asej={jarea(1170)} adej={jarea(1170)} psej={jperim(1170)} pdej={jperim(1170)} $ even load over the swing
Nc2n vss n2 vss vss nmos_lvt nfin=1170 l=42n asej={jarea(1170)} adej={jarea(1170)} psej={jperim(1170)} pdej={jperim(1170)}
Nc2p vring n2 vring vdd pmos_lvt nfin=1170 l=42n asej={jarea(1170)} adej={jarea(1170)} psej={jperim(1170)} pdej={jperim(1170)}
Nc3n vss n3 vss vss nmos_lvt nfin=1166 l=42n asej={jarea(1166)} adej={jarea(1166)} psej={jperim(1166)} pdej={jperim(1166)} $ less the restoring gate
Nc3p vring n3 vring vdd pmos_lvt nfin=1166 l=42n asej={jarea(1166)} adej={jarea(1166)} psej={jperim(1166)} pdej={jperim(1166)}
Cv vring vss {1.8p*cfac}                    $ supply ripple over a cycle
* restoring stage
Nr1p r1 n3 vdd vdd pmos_rvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ weak, input only 0..vring
Nr1n r1 n3 vss vss nmos_slvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ threshold near vring/2
Nr2p r2 r1 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nr2n r2 r1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ balanced against slow r1 falls
Nr3p ck r2 vdd vdd pmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ obuf, precnt, mmd (~8 fF)
Nr3n ck r2 vss vss nmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_ck ck vss {cwire}
.ends ring
