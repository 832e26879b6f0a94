* mmd: the multimodulus divider, ratio = 16 + p<3:0> (16..31). Level above the leaf cells: it is
* .include'd by the decks (benches, pll.sp), never listed as a signoff cell.
*
* Chain (a 2/3-cell chain after Vaucher et al., each cell on the rising edge of its ci):
*   cell 0 div23t (TSPC) on ck, cells 1..3 div23 (static) on the previous co; cell i reads p<i>,
*   mi of cell i = mo of cell i+1, mi of cell 3 tied high. Ratio = 16 + 8 p3 + 4 p2 + 2 p1 + p0.
*   All mo rise together at the end of a chain period; each cell then swallows (if its p is set)
*   early in the next period: cell i reads p<i> at ck edge 1 + (P mod 2^i) after the output edge
*   (cell 3 at edge 8 at most).
*
* Output: mout = mo of cell 0, launched by a rising ck edge through one TSPC flop, so its delay
*   from ck does not depend on P (design review R6). mout is high for exactly one ring cycle a
*   divider period; its RISING edge is the divider's output edge (retimed by spice/retime.sp on the
*   falling ck edge: the rising edge of fdiv is the fdiv edge).
*
* P register: four static flops loaded on the rising edge of mo3 (cell 3's modulus out), which
*   comes at ck edge N-7 of a period of N ring cycles, that is 7 ring cycles (plus the chain's
*   ripple, ~4 clock-to-q) BEFORE the next output edge, for every P. Counted from the output edge:
*   N-7 = 9 + P ring cycles. The cells read the register 8 ring cycles or more after the load
*   (next period, edges 1..8) and the last read is 8 ring cycles or more before the next load.
*   With P changed by the logic just after the rising fdiv edge (~half a ring cycle after the
*   output edge), P at the pins has >= 8 ring cycles of setup before the load and >= 7 ring
*   cycles of hold after it (next fdiv edge): both ways near mid-cycle.
* Timing rule (the loop's sequence): the divider period that starts at output (fdiv) edge j lasts
*   16 + P ring cycles, P being the value at the pins just before edge j (the value the logic set
*   after edge j-1). With mash111 (P list after edges 1, 2, ...): period j lasts 16 + P[j-1].
.subckt mmd vdd vss ck p3 p2 p1 p0 mout
X0 vdd vss ck  pr0 mo1 co0 mout div23t   $ cell 0, TSPC, on the ring clock
X1 vdd vss co0 pr1 mo2 co1 mo1  div23    $ cell 1, static, <= half the ring rate
X2 vdd vss co1 pr2 mo3 co2 mo2  div23    $ cell 2
X3 vdd vss co2 pr3 vdd co3 mo3  div23    $ cell 3, mi tied high (end of the chain)
* --- P register clock: mo3 and its complement (mo3 rises once a divider period)
Nlkp mo3b mo3 vdd vdd pmos_lvt nfin=2    $ drives 8 clocked devices; slow edge is harmless here
Nlkn mo3b mo3 vss vss nmos_lvt nfin=2    $ same
* --- P register bit 3: master clocked inverter (transparent while mo3 low) m3a = !p3;
*     slave transmission gate (passes while mo3 high) s3a = !p3; pr3 = !s3a, static
Nr3mp1 r31 p3 vdd vdd pmos_lvt nfin=1     $ input clocked inverter: a slow path, minimum size
Nr3mp2 m3a mo3 r31 vdd pmos_lvt nfin=1    $ same (on while mo3 low)
Nr3mn2 m3a mo3b r32 vss nmos_lvt nfin=1   $ same
Nr3mn1 r32 p3 vss vss nmos_lvt nfin=1     $ same
Nr3bp m3b m3a vdd vdd pmos_lvt nfin=1     $ master loop inverter: m3b = p3
Nr3bn m3b m3a vss vss nmos_lvt nfin=1     $ same
Nr3kp1 r33 m3b vdd vdd pmos_lvt nfin=1    $ master keeper, on while mo3 high
Nr3kp2 m3a mo3b r33 vdd pmos_lvt nfin=1   $ same
Nr3kn2 m3a mo3 r34 vss nmos_lvt nfin=1    $ same
Nr3kn1 r34 m3b vss vss nmos_lvt nfin=1    $ same
Nr3tn s3a mo3 m3a vss nmos_lvt nfin=1     $ slave transmission gate, on while mo3 high
Nr3tp s3a mo3b m3a vdd pmos_lvt nfin=1    $ same
Nr3op pr3 s3a vdd vdd pmos_lvt nfin=2     $ output inverter: drives 4 gates in cell 3
Nr3on pr3 s3a vss vss nmos_lvt nfin=2     $ same
Nr3hp1 r35 pr3 vdd vdd pmos_lvt nfin=1    $ slave keeper, on while mo3 low
Nr3hp2 s3a mo3 r35 vdd pmos_lvt nfin=1    $ same
Nr3hn2 s3a mo3b r36 vss nmos_lvt nfin=1   $ same
Nr3hn1 r36 pr3 vss vss nmos_lvt nfin=1    $ same
* --- P register bit 2: master clocked inverter (transparent while mo3 low) m2a = !p2;
*     slave transmission gate (passes while mo3 high) s2a = !p2; pr2 = !s2a, static
Nr2mp1 r21 p2 vdd vdd pmos_lvt nfin=1     $ input clocked inverter: a slow path, minimum size
Nr2mp2 m2a mo3 r21 vdd pmos_lvt nfin=1    $ same (on while mo3 low)
Nr2mn2 m2a mo3b r22 vss nmos_lvt nfin=1   $ same
Nr2mn1 r22 p2 vss vss nmos_lvt nfin=1     $ same
Nr2bp m2b m2a vdd vdd pmos_lvt nfin=1     $ master loop inverter: m2b = p2
Nr2bn m2b m2a vss vss nmos_lvt nfin=1     $ same
Nr2kp1 r23 m2b vdd vdd pmos_lvt nfin=1    $ master keeper, on while mo3 high
Nr2kp2 m2a mo3b r23 vdd pmos_lvt nfin=1   $ same
Nr2kn2 m2a mo3 r24 vss nmos_lvt nfin=1    $ same
Nr2kn1 r24 m2b vss vss nmos_lvt nfin=1    $ same
Nr2tn s2a mo3 m2a vss nmos_lvt nfin=1     $ slave transmission gate, on while mo3 high
Nr2tp s2a mo3b m2a vdd pmos_lvt nfin=1    $ same
Nr2op pr2 s2a vdd vdd pmos_lvt nfin=2     $ output inverter: drives 4 gates in cell 2
Nr2on pr2 s2a vss vss nmos_lvt nfin=2     $ same
Nr2hp1 r25 pr2 vdd vdd pmos_lvt nfin=1    $ slave keeper, on while mo3 low
Nr2hp2 s2a mo3 r25 vdd pmos_lvt nfin=1    $ same
Nr2hn2 s2a mo3b r26 vss nmos_lvt nfin=1   $ same
Nr2hn1 r26 pr2 vss vss nmos_lvt nfin=1    $ same
* --- P register bit 1: master clocked inverter (transparent while mo3 low) m1a = !p1;
*     slave transmission gate (passes while mo3 high) s1a = !p1; pr1 = !s1a, static
Nr1mp1 r11 p1 vdd vdd pmos_lvt nfin=1     $ input clocked inverter: a slow path, minimum size
Nr1mp2 m1a mo3 r11 vdd pmos_lvt nfin=1    $ same (on while mo3 low)
Nr1mn2 m1a mo3b r12 vss nmos_lvt nfin=1   $ same
Nr1mn1 r12 p1 vss vss nmos_lvt nfin=1     $ same
Nr1bp m1b m1a vdd vdd pmos_lvt nfin=1     $ master loop inverter: m1b = p1
Nr1bn m1b m1a vss vss nmos_lvt nfin=1     $ same
Nr1kp1 r13 m1b vdd vdd pmos_lvt nfin=1    $ master keeper, on while mo3 high
Nr1kp2 m1a mo3b r13 vdd pmos_lvt nfin=1   $ same
Nr1kn2 m1a mo3 r14 vss nmos_lvt nfin=1    $ same
Nr1kn1 r14 m1b vss vss nmos_lvt nfin=1    $ same
Nr1tn s1a mo3 m1a vss nmos_lvt nfin=1     $ slave transmission gate, on while mo3 high
Nr1tp s1a mo3b m1a vdd pmos_lvt nfin=1    $ same
Nr1op pr1 s1a vdd vdd pmos_lvt nfin=2     $ output inverter: drives 4 gates in cell 1
Nr1on pr1 s1a vss vss nmos_lvt nfin=2     $ same
Nr1hp1 r15 pr1 vdd vdd pmos_lvt nfin=1    $ slave keeper, on while mo3 low
Nr1hp2 s1a mo3 r15 vdd pmos_lvt nfin=1    $ same
Nr1hn2 s1a mo3b r16 vss nmos_lvt nfin=1   $ same
Nr1hn1 r16 pr1 vss vss nmos_lvt nfin=1    $ same
* --- P register bit 0: master clocked inverter (transparent while mo3 low) m0a = !p0;
*     slave transmission gate (passes while mo3 high) s0a = !p0; pr0 = !s0a, static
Nr0mp1 r01 p0 vdd vdd pmos_lvt nfin=1     $ input clocked inverter: a slow path, minimum size
Nr0mp2 m0a mo3 r01 vdd pmos_lvt nfin=1    $ same (on while mo3 low)
Nr0mn2 m0a mo3b r02 vss nmos_lvt nfin=1   $ same
Nr0mn1 r02 p0 vss vss nmos_lvt nfin=1     $ same
Nr0bp m0b m0a vdd vdd pmos_lvt nfin=1     $ master loop inverter: m0b = p0
Nr0bn m0b m0a vss vss nmos_lvt nfin=1     $ same
Nr0kp1 r03 m0b vdd vdd pmos_lvt nfin=1    $ master keeper, on while mo3 high
Nr0kp2 m0a mo3b r03 vdd pmos_lvt nfin=1   $ same
Nr0kn2 m0a mo3 r04 vss nmos_lvt nfin=1    $ same
Nr0kn1 r04 m0b vss vss nmos_lvt nfin=1    $ same
Nr0tn s0a mo3 m0a vss nmos_lvt nfin=1     $ slave transmission gate, on while mo3 high
Nr0tp s0a mo3b m0a vdd pmos_lvt nfin=1    $ same
Nr0op pr0 s0a vdd vdd pmos_lvt nfin=2     $ output inverter: drives 4 gates in cell 0
Nr0on pr0 s0a vss vss nmos_lvt nfin=2     $ same
Nr0hp1 r05 pr0 vdd vdd pmos_lvt nfin=1    $ slave keeper, on while mo3 low
Nr0hp2 s0a mo3 r05 vdd pmos_lvt nfin=1    $ same
Nr0hn2 s0a mo3b r06 vss nmos_lvt nfin=1   $ same
Nr0hn1 r06 pr0 vss vss nmos_lvt nfin=1    $ same
* --- wire load on every local net and the output port
Cw_co0 co0 vss {cwire}
Cw_co1 co1 vss {cwire}
Cw_co2 co2 vss {cwire}
Cw_co3 co3 vss {cwire}
Cw_mo1 mo1 vss {cwire}
Cw_mo2 mo2 vss {cwire}
Cw_mo3 mo3 vss {cwire}
Cw_mo3b mo3b vss {cwire}
Cw_pr3 pr3 vss {cwire}
Cw_m3a m3a vss {cwire}
Cw_m3b m3b vss {cwire}
Cw_s3a s3a vss {cwire}
Cw_r31 r31 vss {cwire}
Cw_r32 r32 vss {cwire}
Cw_r33 r33 vss {cwire}
Cw_r34 r34 vss {cwire}
Cw_r35 r35 vss {cwire}
Cw_r36 r36 vss {cwire}
Cw_pr2 pr2 vss {cwire}
Cw_m2a m2a vss {cwire}
Cw_m2b m2b vss {cwire}
Cw_s2a s2a vss {cwire}
Cw_r21 r21 vss {cwire}
Cw_r22 r22 vss {cwire}
Cw_r23 r23 vss {cwire}
Cw_r24 r24 vss {cwire}
Cw_r25 r25 vss {cwire}
Cw_r26 r26 vss {cwire}
Cw_pr1 pr1 vss {cwire}
Cw_m1a m1a vss {cwire}
Cw_m1b m1b vss {cwire}
Cw_s1a s1a vss {cwire}
Cw_r11 r11 vss {cwire}
Cw_r12 r12 vss {cwire}
Cw_r13 r13 vss {cwire}
Cw_r14 r14 vss {cwire}
Cw_r15 r15 vss {cwire}
Cw_r16 r16 vss {cwire}
Cw_pr0 pr0 vss {cwire}
Cw_m0a m0a vss {cwire}
Cw_m0b m0b vss {cwire}
Cw_s0a s0a vss {cwire}
Cw_r01 r01 vss {cwire}
Cw_r02 r02 vss {cwire}
Cw_r03 r03 vss {cwire}
Cw_r04 r04 vss {cwire}
Cw_r05 r05 vss {cwire}
Cw_r06 r06 vss {cwire}
Cw_mout mout vss {cwire}
.ends mmd
