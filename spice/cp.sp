* cp: current-steering charge pump, 4-bit code
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl

* code DAC on ibp
Ndb pb ibp sb vss nmos_lvt nfin=1024 l=42n asej={jarea(1024)/2} adej={jarea(1024)} psej={jperim(1024)/2} pdej={jperim(1024)} $ 1024 fins, the pass density
Nwb0 sb vdd rb vss nmos_rvt nfin=64 asej={jarea(64)} adej={jarea(64)/2} psej={jperim(64)} pdej={jperim(64)/2} $ dummy switch, always on
Rdb rb vss {3.5k*rfac}                       $ 0.14 V, as Rsp
Ndx0 pb ibp sx0 vss nmos_lvt nfin=155 l=42n asej={jarea(155)/2} adej={jarea(155)} psej={jperim(155)/2} pdej={jperim(155)} $ b0
Nwx00 sx0 icp0 rx0 vss nmos_rvt nfin=10 asej={jarea(10)} adej={jarea(10)/2} psej={jperim(10)} pdej={jperim(10)/2} $ switch: fins / 16
Rdx0 rx0 vss {23.123k*rfac}
Ndx1 pb ibp sx1 vss nmos_lvt nfin=334 l=42n asej={jarea(334)/2} adej={jarea(334)} psej={jperim(334)/2} pdej={jperim(334)} $ b1
Nwx10 sx1 icp1 rx1 vss nmos_rvt nfin=21 asej={jarea(21)} adej={jarea(21)/2} psej={jperim(21)} pdej={jperim(21)/2}
Rdx1 rx1 vss {10.731k*rfac}
Ndx3 pb ibp sx3 vss nmos_lvt nfin=1945 l=42n asej={jarea(1945)/2} adej={jarea(1945)} psej={jperim(1945)/2} pdej={jperim(1945)} $ b3, with the AND pairs
Nwx30 sx3 icp3 rx3 vss nmos_rvt nfin=122 asej={jarea(122)} adej={jarea(122)/2} psej={jperim(122)} pdej={jperim(122)/2}
Rdx3 rx3 vss {1.8427k*rfac}
Ndx03 pb ibp sx03 vss nmos_lvt nfin=295 l=42n asej={jarea(295)/2} adej={jarea(295)} psej={jperim(295)/2} pdej={jperim(295)} $ b0 and b3
Nwx030 sx03 icp0 mx03 vss nmos_rvt nfin=37 asej={jarea(37)/2} adej={jarea(37)/2} psej={jperim(37)/2} pdej={jperim(37)/2}
Nwx031 mx03 icp3 rx03 vss nmos_rvt nfin=37 asej={jarea(37)} adej={jarea(37)/2} psej={jperim(37)} pdej={jperim(37)/2}
Rdx03 rx03 vss {12.149k*rfac}
Ndx13 pb ibp sx13 vss nmos_lvt nfin=635 l=42n asej={jarea(635)/2} adej={jarea(635)} psej={jperim(635)/2} pdej={jperim(635)} $ b1 and b3
Nwx130 sx13 icp1 mx13 vss nmos_rvt nfin=79 asej={jarea(79)/2} adej={jarea(79)/2} psej={jperim(79)/2} pdej={jperim(79)/2}
Nwx131 mx13 icp3 rx13 vss nmos_rvt nfin=79 asej={jarea(79)} adej={jarea(79)/2} psej={jperim(79)} pdej={jperim(79)/2}
Rdx13 rx13 vss {5.6441k*rfac}

* pb diode
Npb pb pb vdd vdd pmos_rvt nfin=16236 l=168n asej={jarea(16236)} adej={jarea(16236)} psej={jperim(16236)} pdej={jperim(16236)} $ rvt, long: no leak at ff_hot
Npbs dpb pb vdd vdd pmos_rvt nfin=11412 l=168n asej={jarea(11412)} adej={jarea(11412)/2} psej={jperim(11412)} pdej={jperim(11412)/2} $ taken off by b2
Npbw pb icp2 dpb vdd pmos_rvt nfin=64 asej={jarea(64)/2} adej={jarea(64)} psej={jperim(64)/2} pdej={jperim(64)} $ on at icp2 = 0

* DN bias
Nnc nb pb vdd vdd pmos_rvt nfin=1382 l=42n asej={jarea(1382)} adej={jarea(1382)} psej={jperim(1382)} pdej={jperim(1382)} $ Icp x 0.40
Nnb nb nb vss vss nmos_lvt nfin=48 l=42n asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ DN's density
Ntr nb vi vss vss nmos_lvt nfin=128 l=42n asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)} $ trim: 4 x I(Nvi)

* dump loop
Nrt rt pb vdd vdd pmos_rvt nfin=432 l=42n asej={jarea(432)} adej={jarea(432)} psej={jperim(432)} pdej={jperim(432)} $ tail: Icp/8
Nr1 vi dump rt vdd pmos_slvt nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)} $ 128 fins, offset
Nr2 va vctrl rt vdd pmos_slvt nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nvi vi vi vss vss nmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ Ntr's density
Nva va va vss vss nmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nx1 vi va vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 2/8: gain x1.33
Nx2 va vi vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cdump dump vss {0.66p*cfac}                  $ dominant pole

* output
Nup xu pb vdd vdd pmos_rvt nfin=13824 l=168n asej={jarea(13824)} adej={jarea(13824)/2} psej={jperim(13824)} pdej={jperim(13824)/2} $ 13824 fins, matching
Ncas su pb xu vdd pmos_slvt nfin=432 asej={jarea(432)/2} adej={jarea(432)} psej={jperim(432)/2} pdej={jperim(432)} $ slvt: ~0.12 V for Nup
Ndn sd nb vss vss nmos_lvt nfin=192 l=42n asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ servoed to UP
Nuv su upb vctrl vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nud su up dump vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Ndv sd dn vctrl vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Ndd sd dnb dump vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

* wire loads
Cw_sb sb vss {cwire}
Cw_rb rb vss {cwire}
Cw_sx0 sx0 vss {cwire}
Cw_rx0 rx0 vss {cwire}
Cw_sx1 sx1 vss {cwire}
Cw_rx1 rx1 vss {cwire}
Cw_sx3 sx3 vss {cwire}
Cw_rx3 rx3 vss {cwire}
Cw_sx03 sx03 vss {cwire}
Cw_mx03 mx03 vss {cwire}
Cw_rx03 rx03 vss {cwire}
Cw_sx13 sx13 vss {cwire}
Cw_mx13 mx13 vss {cwire}
Cw_rx13 rx13 vss {cwire}
Cw_dpb dpb vss {cwire}
Cw_pb pb vss {cwire}
Cw_nb nb vss {cwire}
Cw_vi vi vss {cwire}
Cw_va va vss {cwire}
Cw_rt rt vss {cwire}
Cw_dump dump vss {cwire}
Cw_xu xu vss {cwire}
Cw_su su vss {cwire}
Cw_sd sd vss {cwire}
Cw_vctrl vctrl vss {cwire}
.ends cp
