* vtoi: V-to-I and 5-bit band DAC feeding the ring's supply vring
.subckt vtoi vdd vss vctrl band4 band3 band2 band1 band0 ibn iref vring
* Ib
* Ib mirrors the reference diode rather than ibn, so the V/R chain's noise stays out of the
* fine current and Ib starts with iref. ibn is left unconnected.
Nib y iref vdd vdd pmos_slvt nfin=21 l=168n asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)} $ Ib ~18 uA, mirrors the diode
* fine V-to-I
NM1 y vctrl x vss nmos_slvt nfin=432 asej={jarea(432)} adej={jarea(432)} psej={jperim(432)} pdej={jperim(432)} $ M1, weak inversion, X > 0.04 V
Rf x vss {1.26k*rfac}                        $ fine share F ~21-24 % at tt
NMp x y vdd vdd pmos_slvt nfin=240 l=42n asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} $ Mp, slvt for Vov at low Vsg
NMo fd y vdd vdd pmos_slvt nfin=240 l=42n asej={jarea(240)} adej={jarea(240)} psej={jperim(240)} pdej={jperim(240)} $ Mo, 1:1 copy of Mp
Cc y vdd {30f*cfac}                          $ loop compensation
* fine current into the reference diode
Nfd fd fd vss vss nmos_lvt nfin=144 l=336n asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)} $ long, low gm/I
Nfo iref fd vss vss nmos_lvt nfin=144 l=336n asej={jarea(144)} adej={jarea(144)} psej={jperim(144)} pdej={jperim(144)}
Npd iref iref vdd vdd pmos_slvt nfin=576 l=168n asej={jarea(576)} adej={jarea(576)} psej={jperim(576)} pdej={jperim(576)} $ reference diode, iref + fine
* cascode and base
Ncas vring iref vs vdd pmos_slvt nfin=4608 l=42n asej={jarea(4608)} adej={jarea(4608)} psej={jperim(4608)} pdej={jperim(4608)} $ common cascode, 48 units' width
Nbase vs iref vdd vdd pmos_slvt nfin=1632 l=168n asej={jarea(1632)} adej={jarea(1632)} psej={jperim(1632)} pdej={jperim(1632)} $ 17 units
* band DAC
* band1..0 binary, band4..2 thermometer into seven 4-unit segments s1..s7. A segment's gate
* goes to iref through NMOS passes and to vdd through PMOS pull-ups, chained through other
* segments' gate nodes so that no stack's middle node floats.
Nt0 g0 band0 iref vss nmos_slvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ pass sized with its unit
Nu0 g0 band0 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nd0 vs g0 vdd vdd pmos_slvt nfin=96 l=168n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ unit, 1/6 of the diode's fins
Nt1 g1 band1 iref vss nmos_slvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)}
Nu1 g1 band1 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nd1 vs g1 vdd vdd pmos_slvt nfin=192 l=168n asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
* s4 = b4
Nt4 gs4 band4 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ also charges chained gates
Nu4 gs4 band4 vdd vdd pmos_lvt nfin=24 asej={jarea(24)} adej={jarea(24)} psej={jperim(24)} pdej={jperim(24)}
Ns4 vs gs4 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s2 = b4 + b3
Nt2a gs2 band4 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nt2b gs2 band3 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu2 gs2 band3 gs4 vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ns2 vs gs2 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s1 = b4 + b3 + b2
Nt1a gs1 band4 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nt1b gs1 band3 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nt1c gs1 band2 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu1s gs1 band2 gs2 vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ns1 vs gs1 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s3 = b4 + b3 b2
Nt3a gs3 band4 iref vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nt3b gs3 band2 gs2 vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu3a gs3 band3 gs4 vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nu3b gs3 band2 gs4 vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ns3 vs gs3 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s5 = b4 (b3 + b2)
Nt5a gs5 band3 gs4 vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nt5b gs5 band2 gs4 vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu5a gs5 band4 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nu5b m5 band3 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)/2} psej={jperim(12)} pdej={jperim(12)/2}
Nu5c gs5 band2 m5 vdd pmos_lvt nfin=12 asej={jarea(12)/2} adej={jarea(12)} psej={jperim(12)/2} pdej={jperim(12)}
Nk5 m5 band3 gs4 vss nmos_slvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} $ holds the stack's middle node
Ns5 vs gs5 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s6 = b4 b3
Nt6 gs6 band3 gs4 vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu6a gs6 band4 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nu6b gs6 band3 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ns6 vs gs6 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
* s7 = b4 b3 b2
Nt7 gs7 band2 gs6 vss nmos_slvt nfin=192 asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)}
Nu7a gs7 band4 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nu7b gs7 band3 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nu7c gs7 band2 vdd vdd pmos_lvt nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Ns7 vs gs7 vdd vdd pmos_slvt nfin=384 l=168n asej={jarea(384)} adej={jarea(384)} psej={jperim(384)} pdej={jperim(384)}
Cw_iref iref vss {cwire}
Cw_y y vss {cwire}
Cw_x x vss {cwire}
Cw_fd fd vss {cwire}
Cw_g0 g0 vss {cwire}
Cw_g1 g1 vss {cwire}
Cw_gs1 gs1 vss {cwire}
Cw_gs2 gs2 vss {cwire}
Cw_gs3 gs3 vss {cwire}
Cw_gs4 gs4 vss {cwire}
Cw_gs5 gs5 vss {cwire}
Cw_m5 m5 vss {cwire}
Cw_gs6 gs6 vss {cwire}
Cw_gs7 gs7 vss {cwire}
Cw_vring vring vss {cwire}
Cw_vs vs vss {cwire}
.ends vtoi
