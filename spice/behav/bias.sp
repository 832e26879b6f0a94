* bias, behavioural view: the reference current as ideal sources into the two diode devices that
* the contract names (ibp: diode pmos_lvt nfin=4 at vdd; ibn: diode nmos_lvt nfin=4 at vss), each
* carrying Iref = 10 uA x (vdd/0.7) / rfac, and iref, an ideal 57 uA sink that does not follow vdd.
* en=0 turns the references off.
.subckt bias vdd vss en ibp ibn iref
Npd ibp ibp vdd vdd pmos_lvt nfin=4   $ contract's PMOS reference diode
Nnd ibn ibn vss vss nmos_lvt nfin=4   $ contract's NMOS reference diode
Bip ibp vss I = {10u/0.7/rfac} * v(vdd,vss) * (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bin vdd ibn I = {10u/0.7/rfac} * v(vdd,vss) * (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Bir iref vss I = {57u/rfac} * (v(en,vss) > 0.5*v(vdd,vss) ? 1 : 0)
Cw_ibp ibp vss {cwire}
Cw_iref iref vss {cwire}
Cw_ibn ibn vss {cwire}
.ends bias
