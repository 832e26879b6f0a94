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
* --- P register clock: mo3 and its complement (mo3 rises once a divider period)
Nlkp mo3b mo3 vdd vdd pmos_lvt nfin=1    $ drives 8 TG gates; a slow edge is harmless here
Nlkn mo3b mo3 vss vss nmos_lvt nfin=1    $ same
* --- P register bit 3: input TG (on while mo3 low) l3a = p3; l3b = !p3; pr3 = p3;
*     feedback TG pr3 -> l3a (on while mo3 high) closes the loop: static while closed
Nr3in l3a mo3b p3 vss nmos_lvt nfin=1    $ input TG, on while mo3 low: slow path, minimum
Nr3ip l3a mo3 p3 vdd pmos_lvt nfin=1     $ same
Nr3ap l3b l3a vdd vdd pmos_lvt nfin=1   $ first inverter: loads l3a with one gate pair
Nr3an l3b l3a vss vss nmos_lvt nfin=1   $ same
Nr3op pr3 l3b vdd vdd pmos_lvt nfin=2    $ output inverter: one gate pair in cell 3 and the feedback TG
Nr3on pr3 l3b vss vss nmos_lvt nfin=2    $ same
Nr3fn l3a mo3 pr3 vss nmos_lvt nfin=1    $ feedback TG, on while mo3 high: holds l3a
Nr3fp l3a mo3b pr3 vdd pmos_lvt nfin=1   $ same
* --- P register bit 2: input TG (on while mo3 low) l2a = p2; l2b = !p2; pr2 = p2;
*     feedback TG pr2 -> l2a (on while mo3 high) closes the loop: static while closed
Nr2in l2a mo3b p2 vss nmos_lvt nfin=1    $ input TG, on while mo3 low: slow path, minimum
Nr2ip l2a mo3 p2 vdd pmos_lvt nfin=1     $ same
Nr2ap l2b l2a vdd vdd pmos_lvt nfin=1   $ first inverter: loads l2a with one gate pair
Nr2an l2b l2a vss vss nmos_lvt nfin=1   $ same
Nr2op pr2 l2b vdd vdd pmos_lvt nfin=2    $ output inverter: one gate pair in cell 2 and the feedback TG
Nr2on pr2 l2b vss vss nmos_lvt nfin=2    $ same
Nr2fn l2a mo3 pr2 vss nmos_lvt nfin=1    $ feedback TG, on while mo3 high: holds l2a
Nr2fp l2a mo3b pr2 vdd pmos_lvt nfin=1   $ same
* --- P register bit 1: input TG (on while mo3 low) l1a = p1; l1b = !p1; pr1 = p1;
*     feedback TG pr1 -> l1a (on while mo3 high) closes the loop: static while closed
Nr1in l1a mo3b p1 vss nmos_lvt nfin=1    $ input TG, on while mo3 low: slow path, minimum
Nr1ip l1a mo3 p1 vdd pmos_lvt nfin=1     $ same
Nr1ap l1b l1a vdd vdd pmos_lvt nfin=1   $ first inverter: loads l1a with one gate pair
Nr1an l1b l1a vss vss nmos_lvt nfin=1   $ same
Nr1op pr1 l1b vdd vdd pmos_lvt nfin=2    $ output inverter: one gate pair in cell 1 and the feedback TG
Nr1on pr1 l1b vss vss nmos_lvt nfin=2    $ same
Nr1fn l1a mo3 pr1 vss nmos_lvt nfin=1    $ feedback TG, on while mo3 high: holds l1a
Nr1fp l1a mo3b pr1 vdd pmos_lvt nfin=1   $ same
* --- P register bit 0: input TG (on while mo3 low) l0a = p0; l0b = !p0; pr0 = p0;
*     feedback TG pr0 -> l0a (on while mo3 high) closes the loop: static while closed
Nr0in l0a mo3b p0 vss nmos_lvt nfin=1    $ input TG, on while mo3 low: slow path, minimum
Nr0ip l0a mo3 p0 vdd pmos_lvt nfin=1     $ same
Nr0ap l0b l0a vdd vdd pmos_lvt nfin=1   $ first inverter: loads l0a with one gate pair
Nr0an l0b l0a vss vss nmos_lvt nfin=1   $ same
Nr0op pr0 l0b vdd vdd pmos_lvt nfin=2    $ output inverter: one gate pair in cell 0 and the feedback TG
Nr0on pr0 l0b vss vss nmos_lvt nfin=2    $ same
Nr0fn l0a mo3 pr0 vss nmos_lvt nfin=1    $ feedback TG, on while mo3 high: holds l0a
Nr0fp l0a mo3b pr0 vdd pmos_lvt nfin=1   $ same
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
Cw_l3a l3a vss {cwire}
Cw_l3b l3b vss {cwire}
Cw_pr2 pr2 vss {cwire}
Cw_l2a l2a vss {cwire}
Cw_l2b l2b vss {cwire}
Cw_pr1 pr1 vss {cwire}
Cw_l1a l1a vss {cwire}
Cw_l1b l1b vss {cwire}
Cw_pr0 pr0 vss {cwire}
Cw_l0a l0a vss {cwire}
Cw_l0b l0b vss {cwire}
Cw_mout mout vss {cwire}
.ends mmd
