* behavioural loop: spice/pll.sp on the behavioural views (spice/behav/), integer mode N = 22
* (P = 6, static: the modulator is not in this deck), 250 MHz reference, band 10, pump code 8,
* vctrl and C1 started at 0.325 V. Run by `make behav` at the typical corner's values; prints the
* mean output frequency over 0.6-1.0 us (target 5.5 GHz), the mean vctrl there, and the highest
* level of the window outputs vhi and vlo there (both 0 V while vctrl stays in the window).
.include ../build/behav/header.spice
.include ../spice/behav/bias.sp
.include ../spice/behav/pfd.sp
.include ../spice/behav/cp.sp
.include ../spice/behav/lf.sp
.include ../spice/behav/vtoi.sp
.include ../spice/behav/ring.sp
.include ../spice/behav/obuf.sp
.include ../spice/behav/div23t.sp
.include ../spice/behav/div23.sp
.include ../spice/behav/retime.sp
.include ../spice/behav/precnt.sp
.include ../spice/behav/vwin.sp
.include ../spice/pll.sp
* The four 2/3 cells as spice/mmd.sp chains them, P straight from the pins (no P register: P is
* static here).
.subckt mmd vdd vss ck p3 p2 p1 p0 mout
x1 vdd vss ck p0 m1 c1 mout div23t
x2 vdd vss c1 p1 m2 c2 m1 div23
x3 vdd vss c2 p2 m3 c3 m2 div23
x4 vdd vss c3 p3 vdd c4 m3 div23
.ends mmd
Vdd vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 2n 10p 10p 1.99n 4n)
* band 10 = 01010, icp 8 = 1000, P = 6 = 0110
Vb4 b4 0 0
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 {vdd}
Vb0 b0 0 0
Vi3 i3 0 {vdd}
Vi2 i2 0 0
Vi1 i1 0 0
Vi0 i0 0 0
Vp3 p3 0 0
Vp2 p2 0 {vdd}
Vp1 p1 0 {vdd}
Vp0 p0 0 0
Vhold hold 0 0
Vs1 s1 0 0
Vs0 s0 0 {vdd}
Ven en 0 {vdd}
Vcnt cnt 0 0
xpll vdd 0 ref out b4 b3 b2 b1 b0 i3 i2 i1 i0 p3 p2 p1 p0 hold s1 s0 en en cnt en fdiv c16 q3 q2 q1 q0 vctrl vhi vlo pll
Cload out 0 1f
* the window outputs: a wire and a one-fin gate each
Cvhi vhi 0 {cwire+0.11f}
Cvlo vlo 0 {cwire+0.11f}
.ic v(vctrl)=0.325 v(xpll.xlf.c1n)=0.325
.control
set num_threads=1
tran 3p 1u 0 3p
meas tran tf1 when v(fdiv)=0.35 rise=150
meas tran tf2 when v(fdiv)=0.35 rise=240
let fout_ghz = 22*90/(tf2-tf1)/1e9
print fout_ghz
meas tran vctrl_mean avg v(vctrl) from=0.6u to=1u
meas tran vhi_max max v(vhi) from=0.6u to=1u
meas tran vlo_max max v(vlo) from=0.6u to=1u
.endc
.end
