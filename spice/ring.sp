* ring: three-stage current-fed (current-starved) inverter ring and its restoring stage.
* The three inverters take their supply from vring, a node fed only by current (vtoi's PMOS
* sources), so the ring runs at f ~ I / (3 C V): the current sets the frequency and the swing
* (0..vring, about 0.35-0.50 V) follows from it. Stage 3 is a NAND with en: en=0 holds n1 high,
* n2 low, n3 high, so the ring stops and ck rests low (the first
* cycles after en rises run close to the running frequency: while stopped, a PMOS bleeder (on at
* en=0) carries the supply current at about the running vring, so vring does not float to vdd).
* A restoring chain on vdd (skewed first inverter for the 0..vring input, then two CMOS inverters)
* gives ck rail to rail; only ck leaves the cell.
.subckt ring vdd vss vring en ck
* ring stages: 96 fins a side, twice minimum length (l=42n, for lower flicker and mismatch): the
* ring draws ~80-330 uA at vring 0.33-0.46 V (tt), leaving the DAC and its cascode >= 0.2 V at 0.665 V
Np1 n2 n1 vring vdd pmos_lvt nfin=96 l=42n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ stage 1 pull-up, sized for ~0.44 V at the top band (tt)
Nn1 n2 n1 vss vss nmos_lvt nfin=96 l=42n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ stage 1 pull-down, same strength as the PMOS in ASAP7
Np2 n3 n2 vring vdd pmos_lvt nfin=96 l=42n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ stage 2, as stage 1
Nn2 n3 n2 vss vss nmos_lvt nfin=96 l=42n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ stage 2, as stage 1
Np3a n1 n3 vring vdd pmos_lvt nfin=96 l=42n asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ stage 3 (NAND with en), as stage 1
Np3b n1 en vring vdd pmos_lvt nfin=2 l=42n asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ en=0 holds n1 high; small: only a static hold
Nn3a n1 n3 x3 vss nmos_lvt nfin=96 l=42n asej={jarea(96)/2} adej={jarea(96)} psej={jperim(96)/2} pdej={jperim(96)} $ stage 3 pull-down, as stage 1
Nn3b x3 en vss vss nmos_lvt nfin=192 asej={jarea(192)} adej={jarea(192)/2} psej={jperim(192)} pdej={jperim(192)/2} $ series enable switch, gate at vdd: twice the fins, minimum length, so it adds little delay
Nbl vss en vring vdd pmos_lvt nfin=32 l=42n asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ bleeder: on at en=0 (gate 0, a diode-like load from vring, ~300 uA at 0.45 V), off at en=1 (Vgs = +0.25 V)
* load capacitance: MOS gates (no cfac spread), an NMOS to vss and a PMOS to vring a node so the
* load stays about even over the 0..vring swing; sets f at a given current. The PMOS loads sit on
* vring, not vdd: on vdd their inversion, and so the ring's frequency at a fixed current, followed
* vdd (-2.5 to -4 % over 0.665-0.735 V); on vring the move is under 0.05 %.
Nc1n vss n1 vss vss nmos_lvt nfin=130 l=42n asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)} $ n1 load, inverted when n1 is high
Nc1p vring n1 vring vdd pmos_lvt nfin=130 l=42n asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)} $ n1 load, inverted when n1 is low
Nc2n vss n2 vss vss nmos_lvt nfin=130 l=42n asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)} $ n2 load
Nc2p vring n2 vring vdd pmos_lvt nfin=130 l=42n asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)} $ n2 load
Nc3n vss n3 vss vss nmos_lvt nfin=126 l=42n asej={jarea(126)} adej={jarea(126)} psej={jperim(126)} pdej={jperim(126)} $ n3 load, 4 fins less: the restoring stage's gate
Nc3p vring n3 vring vdd pmos_lvt nfin=126 l=42n asej={jarea(126)} adej={jarea(126)} psej={jperim(126)} pdej={jperim(126)} $ n3 load, as above
Cv vring vss {200f*cfac}                     $ vring decoupling: holds the supply over a cycle (ripple), ~0.3 ns settling with the ring's ~1.2 kOhm
* restoring stage, from n3: r1 is an inverter on vdd whose input swings only 0..vring; a strong slvt NMOS
* against a weak rvt PMOS puts its threshold near vring/2 and ratioed when n3 is high
Nr1p r1 n3 vdd vdd pmos_rvt nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ weak pull-up (Vsg only vdd-vring when n3 is high)
Nr1n r1 n3 vss vss nmos_slvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ strong pull-down: wins at n3 ~ vring/2
Nr2p r2 r1 vdd vdd pmos_lvt nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ full CMOS from here: r2 rail to rail
Nr2n r2 r1 vss vss nmos_lvt nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} $ ~ balanced with the PMOS (r1 edges slow to fall)
Nr3p ck r2 vdd vdd pmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ ck driver: obuf, precnt and the mmd's first cell (~8 fF)
Nr3n ck r2 vss vss nmos_lvt nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ ck driver, balanced
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_ck ck vss {cwire}
.ends ring
