* mmd: 16-31 multimodulus divider
* Include this level in the decks, and never list it as a cell (a listed parent hides its cells).
* The period from fdiv edge j lasts 16 + P ring cycles, with P at the pins just before edge j.
.subckt mmd vdd vss ck p3 p2 p1 p0 mout

* 2/3 cell chain
X0 vdd vss ck  pr0 mo1 co0 mout div23t   $ TSPC cell on ck
X1 vdd vss co0 pr1 mo2 co1 mo1  div23    $ half rate or less
X2 vdd vss co1 pr2 mo3 co2 mo2  div23
X3 vdd vss co2 pr3 vdd co3 mo3  div23    $ chain end, mi high

* P register, loaded by mo3
Xpreg vdd vss mo3 p3 p2 p1 p0 pr3 pr2 pr1 pr0 preg

* wire loads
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
