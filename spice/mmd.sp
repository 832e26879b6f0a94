* mmd: the multimodulus divider, ratio = 16 + p<3:0> (16..31). Level above the leaf cells: it is
* .include'd by the decks (benches, pll.sp), never listed as a signoff cell.
*
* Chain (a 2/3-cell chain after Vaucher et al., each cell on the rising edge of its ci):
*   cell 0 div23t (TSPC) on ck, cells 1..3 div23 (C2MOS) on the previous co; cell i reads p<i>,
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
* P register: four static latches, transparent while mo3 (cell 3's modulus out) is low, closed at
*   its rising edge. mo3 rises at ck edge N-7 of a period of N ring cycles, that is 7 ring cycles
*   (plus the chain's ripple, ~4 clock-to-q) BEFORE the next output edge, for every P. Counted
*   from the output edge: N-7 = 9 + P ring cycles. mo3 stays high until cell 3 reads p3 (the edge
*   that ends its mo pulse, ck edge 1 + (P mod 8) <= 8 of the next period). Every read of every
*   cell falls inside this closed window: cell i reads p<i> only while its own mo is high, mo_i
*   (i < 3) rises after mo3 (it needs mi = mo_(i+1) high) and falls at a ck edge no later than
*   cell 3's read, and cell 3's own read happens at the clock edge that makes mo3 fall, before the
*   latch opens (its hold is mo3's clock-to-q plus the latch delay; p3 is ignored once mo3 is low).
*   While mo3 is low the latch follows the pins, and no cell looks at p (each p enters the cells
*   only in the term mo & p). So the cells see exactly the pins' value at the rising edge of mo3,
*   as a flop loaded there would give, with half the devices.
*   With P changed by the logic just after the rising fdiv edge (~half a ring cycle after the
*   output edge), P at the pins has >= 8 ring cycles of setup before the load and >= 7 ring
*   cycles of hold after it (next fdiv edge): both ways near mid-cycle.
* Timing rule (the loop's sequence): the divider period that starts at output (fdiv) edge j lasts
*   16 + P ring cycles, P being the value at the pins just before edge j (the value the logic set
*   after edge j-1). With mash111 (P list after edges 1, 2, ...): period j lasts 16 + P[j-1].
.subckt mmd vdd vss ck p3 p2 p1 p0 mout
X0 vdd vss ck  pr0 mo1 co0 mout div23t   $ cell 0, TSPC, on the ring clock
X1 vdd vss co0 pr1 mo2 co1 mo1  div23    $ cell 1, C2MOS, <= half the ring rate
X2 vdd vss co1 pr2 mo3 co2 mo2  div23    $ cell 2
X3 vdd vss co2 pr3 vdd co3 mo3  div23    $ cell 3, mi tied high (end of the chain)
* --- P register, loaded at the rising edge of mo3
Xpreg vdd vss mo3 p3 p2 p1 p0 pr3 pr2 pr1 pr0 preg
* --- wire load on every local net and the output port
Cw_co0 co0 vss {cwire}
Cw_co1 co1 vss {cwire}
Cw_co2 co2 vss {cwire}
Cw_co3 co3 vss {cwire}
Cw_mo1 mo1 vss {cwire}
Cw_mo2 mo2 vss {cwire}
Cw_mo3 mo3 vss {cwire}
Cw_pr3 pr3 vss {cwire}
Cw_pr2 pr2 vss {cwire}
Cw_pr1 pr1 vss {cwire}
Cw_pr0 pr0 vss {cwire}
Cw_mout mout vss {cwire}
.ends mmd
