.subckt lf vdd vss vctrl hold vsel1 vsel0
R1 vctrl vss 1k
.ends lf
