* cp: current-steering charge pump with a 4-bit code
.subckt cp vdd vss up upb dn dnb icp3 icp2 icp1 icp0 ibp ibn vctrl

* code DAC: degenerated copies of bias's pass device, each switched in its source
Ndb pb ibp sb vss nmos_lvt nfin=1024 l=42n asej={jarea(1024)/2} adej={jarea(1024)} psej={jperim(1024)/2} pdej={jperim(1024)}
Nwb0 sb vdd rb vss nmos_rvt nfin=64 asej={jarea(64)} adej={jarea(64)/2} psej={jperim(64)} pdej={jperim(64)/2}
Rdb rb vss {3.5k*rfac}
Ndx0 pb ibp sx0 vss nmos_lvt nfin=152 l=42n asej={jarea(152)/2} adej={jarea(152)} psej={jperim(152)/2} pdej={jperim(152)}
Nwx00 sx0 icp0 rx0 vss nmos_rvt nfin=10 asej={jarea(10)} adej={jarea(10)/2} psej={jperim(10)} pdej={jperim(10)/2}
Rdx0 rx0 vss {23.579k*rfac}
Ndx1 pb ibp sx1 vss nmos_lvt nfin=326 l=42n asej={jarea(326)/2} adej={jarea(326)} psej={jperim(326)/2} pdej={jperim(326)}
Nwx10 sx1 icp1 rx1 vss nmos_rvt nfin=20 asej={jarea(20)} adej={jarea(20)/2} psej={jperim(20)} pdej={jperim(20)/2}
Rdx1 rx1 vss {10.994k*rfac}
Ndx3 pb ibp sx3 vss nmos_lvt nfin=1877 l=42n asej={jarea(1877)/2} adej={jarea(1877)} psej={jperim(1877)/2} pdej={jperim(1877)}
Nwx30 sx3 icp3 rx3 vss nmos_rvt nfin=117 asej={jarea(117)} adej={jarea(117)/2} psej={jperim(117)} pdej={jperim(117)/2}
Rdx3 rx3 vss {1.9094k*rfac}
Ndx03 pb ibp sx03 vss nmos_lvt nfin=278 l=42n asej={jarea(278)/2} adej={jarea(278)} psej={jperim(278)/2} pdej={jperim(278)}
Nwx030 sx03 icp0 mx03 vss nmos_rvt nfin=35 asej={jarea(35)/2} adej={jarea(35)/2} psej={jperim(35)/2} pdej={jperim(35)/2}
Nwx031 mx03 icp3 rx03 vss nmos_rvt nfin=35 asej={jarea(35)} adej={jarea(35)/2} psej={jperim(35)} pdej={jperim(35)/2}
Rdx03 rx03 vss {12.892k*rfac}
Ndx13 pb ibp sx13 vss nmos_lvt nfin=598 l=42n asej={jarea(598)/2} adej={jarea(598)} psej={jperim(598)/2} pdej={jperim(598)}
Nwx130 sx13 icp1 mx13 vss nmos_rvt nfin=75 asej={jarea(75)/2} adej={jarea(75)/2} psej={jperim(75)/2} pdej={jperim(75)/2}
Nwx131 mx13 icp3 rx13 vss nmos_rvt nfin=75 asej={jarea(75)} adej={jarea(75)/2} psej={jperim(75)} pdej={jperim(75)/2}
Rdx13 rx13 vss {5.9933k*rfac}

* pb diode; icp2 takes a segment off
Npb pb pb vdd vdd pmos_rvt nfin=16415 l=168n asej={jarea(16415)} adej={jarea(16415)} psej={jperim(16415)} pdej={jperim(16415)}
Npbs dpb pb vdd vdd pmos_rvt nfin=11233 l=168n asej={jarea(11233)} adej={jarea(11233)/2} psej={jperim(11233)} pdej={jperim(11233)/2}
Npbw pb icp2 dpb vdd pmos_rvt nfin=64 asej={jarea(64)/2} adej={jarea(64)} psej={jperim(64)/2} pdej={jperim(64)} $ on at icp2 = 0

* DN bias: a copy of pb into the nb diode, less the dump loop's trim
Nnc nb pb vdd vdd pmos_rvt nfin=1382 l=42n asej={jarea(1382)} adej={jarea(1382)} psej={jperim(1382)} pdej={jperim(1382)} $ Icp x 0.40
Nnb nb nb vss vss nmos_lvt nfin=48 l=42n asej={jarea(48)} adej={jarea(48)} psej={jperim(48)} pdej={jperim(48)} $ nb diode, DN's density
Ntr nb vi vss vss nmos_lvt nfin=128 l=42n asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)} $ trim: 4 x I(Nvi)

* dump loop amplifier
Nrt rt pb vdd vdd pmos_rvt nfin=432 l=42n asej={jarea(432)} adej={jarea(432)} psej={jperim(432)} pdej={jperim(432)} $ tail, Icp/8
Nr1 vi dump rt vdd pmos_slvt nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)} $ offset
Nr2 va vctrl rt vdd pmos_slvt nfin=128 asej={jarea(128)} adej={jarea(128)} psej={jperim(128)} pdej={jperim(128)}
Nvi vi vi vss vss nmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ Ntr's density
Nva va va vss vss nmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nx1 vi va vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ 5/8: gain x2.7
Nx2 va vi vss vss nmos_lvt nfin=8 l=42n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cdump dump vss {0.66p*cfac}                   $ the loop's dominant pole

* output
Nup xu pb vdd vdd pmos_rvt nfin=13824 l=168n asej={jarea(13824)} adej={jarea(13824)/2} psej={jperim(13824)} pdej={jperim(13824)/2} $ matching
Ncas su pb xu vdd pmos_slvt nfin=432 asej={jarea(432)/2} adej={jarea(432)} psej={jperim(432)/2} pdej={jperim(432)} $ self-cascode
Ndn sd nb vss vss nmos_lvt nfin=192 l=42n asej={jarea(192)} adej={jarea(192)} psej={jperim(192)} pdej={jperim(192)} $ servoed to UP
Nuv su upb vctrl vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nud su up dump vdd pmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Ndv sd dn vctrl vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Ndd sd dnb dump vss nmos_slvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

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
