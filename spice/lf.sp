* lf: second-order passive loop filter with a preset.
*
* Filter: R1 4 kOhm in series with C1 45 pF from vctrl to vss, C2 1.41 pF from vctrl to vss
* (zero at fc/8, pole at 4 fc for fc = 7 MHz), each scaled by rfac / cfac. With the fine range a
* share of f, Kvco/N is ~200 MHz/V at tt (140-250 over the corners), so Icp R1 ~0.22 V puts the
* pump trim's code near the middle of its range (~54 uA).
*
* Preset: hold = 1 connects a vdd-to-vss resistor ladder through PMOS Mlt and drives both vctrl and
* the C1 node (c1n) from the tap that vsel selects, so C1 is charged directly and not through R1:
*   vsel1 vsel0 = 00 vlo = 0.300 vdd (0.21 V at tt), 01 vmid = 0.464 vdd (0.325 V),
*                 10 vhi = 0.629 vdd (0.44 V),       11 vmid.
* The ladder is 4 kOhm x rfac (175 uA from 0.7 V while hold = 1; none while hold = 0, when the open
* top switch leaves it tied to vss). Tap resistance ~1 kOhm plus ~1 kOhm of switches: C1 settles to
* 1 % in ~0.15 us at tt, ~0.25 us at ss_cold (benches/pump.py prints it). hold = 0 opens the two
* preset gates; what remains on vctrl is their leakage (~2 nA at ff_hot, printed by the bench).
* Tap selection: a two-level transmission-gate multiplexer (vsel1 picks vhi or vlo, vsel0 picks vmid
* or that), driven by two inverters; no series stacks, so no node floats at DC.
.subckt lf vdd vss vctrl hold vsel1 vsel0

* --- filter
R1 vctrl c1n {4k*rfac}                      $ zero: R1 C1 = 180 ns (fc/8 at fc = 7 MHz)
C1 c1n vss {45p*cfac}                         $ the loop's integrating capacitor, 45 pF
C2 vctrl vss {1.41p*cfac}                   $ pole at ~4 fc (C1/C2 = 32)

* --- control inverters (logic only: one fin)
Nhbp holdb hold vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin
Nhbn holdb hold vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin
Ns1p s1b vsel1 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin
Ns1n s1b vsel1 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin
Ns0p s0b vsel0 vdd vdd pmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin
Ns0n s0b vsel0 vss vss nmos_lvt nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ logic only: one fin

* --- ladder: vdd - Mlt - lt - Ra - thi - Rb - tmid - Rc - tlo - Rd - vss
Nlt lt holdb vdd vdd pmos_lvt nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)} $ ladder switch: ~0.1 kOhm (2.6 % of the ladder, taken
*                                             out of Ra), on at hold = 1
Ra lt thi {1.38k*rfac}                      $ 1.38k + the switch: vhi = 0.629 vdd
Rb thi tmid {0.657k*rfac}                     $ vhi - vmid = 0.164 vdd
Rc tmid tlo {0.657k*rfac}                   $ vmid = 0.464 vdd
Rd tlo vss {1.2k*rfac}                      $ vlo = 0.300 vdd; 4 kOhm in all

* --- tap multiplexer: m1 = vsel1 ? thi : tlo ; pre = vsel0 ? tmid : m1
Nm1hn m1 vsel1 thi vss nmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ 32+32 fins: ~0.2 kOhm per gate mid-window at ss_cold,
Nm1hp m1 s1b thi vdd pmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ beside the tap's ~1 kOhm
Nm1ln m1 s1b tlo vss nmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ vlo gate, 32+32 fins as vhi's
Nm1lp m1 vsel1 tlo vdd pmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ PMOS half
Npmn pre vsel0 tmid vss nmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ vmid gate, 32+32 fins
Npmp pre s0b tmid vdd pmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ PMOS half of the vmid gate
Npsn pre s0b m1 vss nmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ m1 gate, 32+32 fins as the others
Npsp pre vsel0 m1 vdd pmos_lvt nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)} $ PMOS half

* --- preset gates: pre -> vctrl and pre -> c1n while hold = 1. Open (hold = 0), pre sits at vss:
* the PMOS then has its gate 0.3-0.5 V above its source (no leakage), the NMOS has Vgs = 0, so it is
* rvt at four times minimum length and small; the PMOS carries the presets above ~0.3 V.
Ngvn vctrl hold pre vss nmos_rvt nfin=8 l=84n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ conducts at vlo (Vgs ~0.45 V); 0.14 nA/fin off, ff_hot
Ngvp vctrl holdb pre vdd pmos_lvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ conducts at vmid/vhi: ~0.4 kOhm at 0.31 V, ss_cold
Ngcn c1n hold pre vss nmos_rvt nfin=8 l=84n asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} $ C1 charged directly, not through R1
Ngcp c1n holdb pre vdd pmos_lvt nfin=96 asej={jarea(96)} adej={jarea(96)} psej={jperim(96)} pdej={jperim(96)} $ as Ngvp

* --- wire load on every local net
Cw_vctrl vctrl vss {cwire}
Cw_c1n c1n vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_lt lt vss {cwire}
Cw_thi thi vss {cwire}
Cw_tmid tmid vss {cwire}
Cw_tlo tlo vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_pre pre vss {cwire}
.ends lf
