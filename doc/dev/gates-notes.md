# Gate cells: pfd, precnt, obuf, retime

The pfd, precnt, obuf and retime cells are small logic on lvt devices, sized by hand. The netlists
name the reason for each size in a few words, and the longer reasons are given here. pump-notes.md
describes how the pfd works, and div-notes.md gives the retime flop's margins.

## pfd

Every gate that only carries logic is one fin. The NMOS stacks are widened with their height, so
the set and latch gates (two high) are 2 fins and the output gate upn (three high) is 3 fins. The
upn pull-ups on upset and resetn are 2 fins, because upn drives three gates and the pass gate and
the resetn pull-up ends the pulse. The pull-up on uparm only re-arms the gate and stays at 1 fin.

The request gate is a four-high NMOS stack at 4 fins, because each of its three inner nodes carries
a wire that discharges through the whole stack (see the reset path below). Its pull-ups stay at
1 fin: they only end the reset, and with 2 fins the pump bench's missing-edge deck stopped at
ff_cold (failures-gates.md). The reset NAND and the three delay inverters are 2 fins, and the last
inverter drives resetn into four gates.

upb and dnb come from upn and dnn through two inverters (2 and 4 fins). up and dn come through a
1-fin pass gate that is always on and one 4-fin inverter. The pass gate gives the one-inverter
path the delay of the two-inverter path, so each pair crosses together at the pump. The 4-fin
inverters drive the pump's 32-fin switches, upb and dn the vctrl switches and up and dnb the dump
switches.

Note that the stack order matters as much as the size. In the reset state every stack leaves at
most one node floating between two off devices. A version with two such nodes in one stack had no
operating point at ss_cold.

## precnt

precnt counts ring cycles modulo 16 while en is high. The logic reads q3..q0 only after en has
gone low and the count has stopped, because the ports are stage nodes that move within a count.
The counter has 50 devices.

### Enable gate

en reaches the node l through a transmission gate that is open only while ck is low. l can
therefore change only while ck is low, and it holds dynamically (refreshed every cycle) through
each high phase. Stage 0 evaluates only while ck and l are both high, through an l-gated NMOS at
the top of both of its evaluating stacks. ck itself is not gated, so with en low stage 0 still
precharges every cycle but nothing evaluates and no count node moves.

The l devices must stay at the top of the stacks. Lower down, n2 would share charge with the node
below it while l is low, and the dip would clock stage 1. The gate must also stay a full
transmission gate, because an NMOS alone left l at vdd - Vt, and ck's edges then kicked it above
vdd.

### Count

Four TSPC toggle stages ripple, and each stage's precharged node n2 clocks the next stage.
Stages 0 and 2 are positive-edge stages. Their n2 rests high and dips for one clock-high phase
exactly when the stage's bit falls. Stages 1 and 3 are the duals, negative-edge with the device
types swapped. Their n2 is pre-discharged, rests low and pulses high exactly when the stage's bit
falls. Every clock therefore rests at its stage's quiet level when the count stops, whatever the
count. Only qb floats there, and a weak inverter from n1 holds it (n1 is NOT qb and is driven
while the clock rests). Each stage needs just two keeper devices, with no keeper on n2 and no
clock inverter.

The first cut clocked each stage by NOT q. Half of the counts then left a clock resting at the
level where n1 and n2 float too, which took 5 keepers and 2 inverters a stage, 90 devices in all.

The keepers are 1-fin rvt inverters. Stage 0's is 100 nm long (about 9 uA). When qb falls it
fights the qb driver for a clock phase, because n1 stays low until the clock falls. It is not
made longer, because its gate is on n1, which is q0 and must settle at 10 GHz. Stages 1 to 3 use
200 nm keepers (about 5 to 8 uA), which the 3-fin stacks overpower within the clock pulse.

Stages 1 to 3 are clocked by a pulse of at most one ck half period, and each stage's evaluation
delay comes off that pulse on the way down the ripple. Their n2 and qb drivers are 4 to 6 fins, so
each finishes inside its clock pulse at 12 GHz and ss_hot with the wire loads doubled (see below).
n2_0 and n2_1 each drive 12 fins of the next stage's gates. n2_3 clocks nothing, so its
pre-discharge device is 1 fin. Stage 0's n1 pull-up is 3 fins, because n1 is also the port q0.

### Ports

| Port | Node | Meaning |
|---|---|---|
| q0 | n1 of stage 0 | bit 0 (NOT qb of a positive-edge stage) |
| q1 | qb of stage 1 | bit 1 (a dual stage's bit is qb, since its n2 pulses when qb falls) |
| q2 | n1 of stage 2 | bit 2 |
| q3 | qb of stage 3 | bit 3 |
| c16 | n1 of stage 3 | NOT q3, one rising edge every 16 cycles, at the wrap from 15 to 0 |

q3..q0 are valid only while the count is stopped. c16 is clean while counting, because n1 of a
pulse-clocked stage changes once a pulse. The logic counts a window without any clear, as
16 x (c16 rising edges) + q_end - q_start (div-notes.md, bench precnt).

## obuf

obuf gates the ring clock onto the output and drives the output's next stage. en reaches the node
l through a transmission gate that is open only while in is low. l can therefore change only while
in is low, and it holds dynamically (refreshed every cycle) through each high phase, so out = in
AND l starts and stops with whole high phases of in and never gives a runt pulse. An en edge that
lands within about 5 ps of a rising in edge may be taken a cycle late. en low holds out low. While
the ring is stopped, in rests low, so the gate is open and l follows en statically. The first cut
used a static latch of 10 devices, and the dynamic gate has 4 with the same timing.

The chain tapers by about 3 a stage, from the NAND (2 fins) through 4 and 12 to 36 fins, so out
swings rail to rail into a copy of its own last stage (36 + 36 fins) and its route at up to about
10 GHz. The NAND's series NMOS pair is 3 fins, 1.5 times for the stack.

The route to the next stage is a 5 fF capacitor (about 25 um of clock wire, scaled by cfac). It
must stay in the netlist. With gates alone on out, the 36-fin driver (tau about 0.7 ps) rang from
point to point at trapezoidal steps of 3.6 ps, by 26 mV at tt.

## retime

retime is the divider's retiming flop. d is mout, ck the ring clock and q is fdiv, the PFD's
feedback clock and the MASH's clock (the rising edge of q is the fdiv edge). It is a static
master-slave flop with clocked keepers on both latches, because fdiv must hold while the ring is
stopped. The master transmission gate is transparent while ckd is high and closes at its falling
edge. The slave gate passes while ckd is low, and the slave's 4-fin inverter is the output driver,
so q = d.

ckd is ck through four inverters. mout changes a TSPC clock-to-q plus two buffer inverters (about
20 ps at tt) after the rising ck edge, so the falling ck edge plus four inverter delays sits near
the middle of the one-cycle mout pulse. The inverters also track the divider's delay over PVT. The
first two are 1 fin to keep the ring's load small (ck sees 2 fins). The third is 2 fins and ckd's
own inverter 3 fins, because ckd drives four clocked gates and the inverter that makes ckdb. The
master's input gate is 2 fins, a single transmission-gate load on mout. The setup and hold margins
are in div-notes.md (Retime timing).

## Doubled wire loads

The pfd and precnt are chains of small gates, and both lost their margin when every local wire
went from 0.15 to 0.30 fF (doc/wire-loads.md). The pfd's overlap reached 50 ps at ss_hot against
45, and precnt miscounted its 12 GHz windows at ss_hot.

### pfd reset path

The UP-DN overlap is the time from the later set to the reset reaching the outputs, less the time
the set itself takes to reach them. The set path is refn, upset and the upn stack. The reset path
starts at the same upset and runs through the four-input request gate, the reset gate, three delay
inverters and resetn to the upn pull-up. Everything after upn is common to both edges.

We measured each step with a dev deck (the pump bench's overlap deck with the pfd's nodes written
out) at ss_hot, at both wire loads. Times are in ps between vdd/2 crossings.

| Step | 0.15 fF | 0.30 fF |
|---|---|---|
| upset to request (four-high stack, 2 fins) | 18 | 24 |
| request to reset | 8 | 12 |
| reset to resetn (three inverters) | 19 | 24 |
| resetn to upn rising | 11 | 15 |
| upset to upn falling (set path, subtracts) | 14 | 18 |

The request stack is the slowest step and the one that grows most, because each of its three
inner nodes carries a wire and discharges through the whole stack. At 4 fins it takes 13 ps and
18 ps. Its pull-ups only end the reset, and they stay at 1 fin (see failures-gates.md for what
2 fins did to the missing-edge deck). The delay chain is unchanged.

Other trials on the same dev deck, as overlap at ss_hot with 0.30 fF and at ff_cold with 0.15 fF:

| pfd | ss_hot, 0.30 fF | ff_cold, 0.15 fF |
|---|---|---|
| first cut | 50 | 21 |
| one delay inverter (4 fins) in place of three | 31 | 13 |
| three delay inverters at 4, 4 and 6 fins | 43 | |
| request stack at 4 fins (kept) | 38 | 16 |
| request stack at 4 fins, upn pull-up at 3 fins | 34 | 15 |
| request stack at 6 fins | 31 | 14 |
| request, reset gate and upn pull-up at 4 fins, one delay inverter | no pulse | no pulse |

The overlap scales by about 2.2 from ff_cold to ss_hot with doubled wires whichever way it is
built, so the choice is where to put it. We kept the smallest change that leaves about 7 ps at
ss_hot with doubled wires and keeps the fast corners clear of the pump's turn-on.

#### Pump bench

Runs of `signoff sim signoff/pll.toml pump --corner C` (and `--at cwire=0.3e-15` for the 0.30 fF
rows) on commit 8830498, 2026-12-21, on the machine shared with the other tracks (load 8 to 9).
The "before" figures are CI 05c634f for 0.15 fF and the wire-load run on 087fe4f for 0.30 fF
(doc/wire-loads.md). The 0.30 fF figure at ss_hot was also rerun on be334f1 and gave 50 ps.

| Corner | wire | pfd_overlap_ps before | after | pump_ton_ps after | inphase_spe_ps after | CPU (s) after |
|---|---|---|---|---|---|---|
| tt | 0.15 fF | 28 | 21 | 3 | 0.222 | 78 |
| ss_cold | 0.15 fF | 32 | 24 | 2 | 1.253 | 84 |
| ss_hot | 0.15 fF | 36 | 26 | 5 | 1.377 | 83 |
| ff_cold | 0.15 fF | 21 | 16 | 2 | -1.552 | 86 |
| ff_hot | 0.15 fF | 24 | 16 | 10 | -0.096 | 70 |
| ss_hot | 0.30 fF | 50 | 38 | 4 | 1.484 | 117 |
| ss_cold | 0.30 fF | 42 | 32 | 3 | 1.395 | 63 |

The limit is 45 ps. missing_edge_errors is 0 in every run, and every other pump row is unchanged.
In CI 05c634f pump_ton_ps was 2, 2, 5, 2 and 4 ps and the bench took 98 to 113 s of CPU a corner.
Note that the overlap is closest to the pump's turn-on at ff_hot (16 ps against 10 ps, before
24 against 4). The start deck at ss_hot with 0.30 fF fell back to its 5 ps grid in this run, which
is where the extra CPU went.

#### Loop, pfdcp and vco

`signoff sim signoff/pll.toml loop --corner tt` on commit 9496684 (same pfd devices as 8830498
but 2-fin request pull-ups, the same overlap at tt) gave frac_spur -34.35 dBc (CI 05c634f -34.86)
and rj_integer 3.61 ps (3.629, of which pump and PFD 0.724 ps against 0.813). The overlap the loop
bench measures went from 27.6 to 21.8 ps. The other loop rows moved by 0.003 at most (198 s CPU).

`signoff sim signoff/pll.toml pfdcp --corner tt` on commit 8830498 gave spe_ps 8.842 (CI 05c634f
9.216), overlap_ps 21.0 (27.5), dead_zone_ps 0 (0) and gain_ua 71.17 (69.6), with 351 s of CPU.
At ff_cold, the corner of the largest static phase error, the same bench gave spe_ps 8.79 (11.29),
overlap_ps 16.5 (21.5), dead_zone_ps 0 (0) and gain_ua 63.87 (61.04), with 688 s of CPU.
At ff_hot, where the overlap is closest to the pump's turn-on, it gave spe_ps 7.452 (10.59),
overlap_ps 16.0 (23.5), dead_zone_ps 0 (0) and gain_ua 108.5 (92.69), with 364 s of CPU. The ff_cold
run is on commit 8830498 and the ff_hot run on 48e36f1, which changes only a comment in the pfd.

`signoff sim signoff/pll.toml vco --corner tt` on commit 8830498 gave range_low 3.878 GHz,
range_high 7.928 GHz and ck_rail 1.021, exactly as in CI 05c634f (290 s CPU).

#### Fault

tests/faults/pfd_reset_delay_long.patch (two more delay inverters) still applies, with an offset,
but it no longer fails the row. In a copy of the tree with the patch applied, the pump bench gave
31 ps at tt (commit 3ba68d4) and 39 ps at ss_hot (commit 8830498). The same patch with two extra
pairs (seven inverters in all) gave 50 ps at ss_hot on 8830498, so it fails the row, and it took
the first patch's place in tests/faults/ (c6f7e5d).

That patch no longer applies since every transistor line gained its junction areas (6cfcf23). Its
context lines are the old device lines, so `git apply --check` and `patch -p1 --dry-run` both
refuse its first hunk, on 6cfcf23 and after the netlist comments were cut (696f647). It must be
made again against the current spice/pfd.sp.

### precnt at 12 GHz

Stages 1 to 3 are clocked by the previous stage's n2, which moves for one ck half period at
most, and each stage's evaluation delay comes off that pulse on the way down the ripple. With the
wires doubled at ss_hot, n2_1's pulse peaked at 0.57 V (vdd 0.665 V), and inside n2_2's dip qb_2
rose only to 0.34-0.38 V before the keeper pulled it back. q2 then settled mid-rail and stages 2
and 3 toggled at random.

The n2 drivers and the qb drivers of stages 1 to 3 are now 4 to 6 fins (21 fins more in all), so
each finishes early in its clock pulse. Stage 0 and the en gate are unchanged, so the ring's load
on ck is the same. With the wires doubled at ss_hot, n2_1's pulse is now 32-33 ps wide at vdd/2
and n2_2's dip 34-35 ps (27-28 and 23-25 ps before).

Highest ck frequency counted right by a dev deck (ideal ck, one 64-cycle window, every stage's
toggle count checked):

| Corner | wire | before | after |
|---|---|---|---|
| ss_hot | 0.15 fF | 13 GHz | 18 GHz or more |
| ss_hot | 0.30 fF | below 12 GHz | 15 GHz (stage 0 fails first at 16) |
| ss_cold | 0.30 fF | 12 GHz | 16 GHz or more |
| tt, ss_cold, ff_cold, ff_hot | 0.15 fF | | 18 GHz or more |

18 GHz was the highest frequency tried.

#### precnt bench

Runs of `signoff sim signoff/pll.toml precnt --corner C` on commit 9496684, 2026-12-21 (machine
load 6 to 9). The "before" figures are CI 05c634f (0.15 fF), the wire-load run on 087fe4f
(0.30 fF, ss_cold) and a rerun on be334f1 (0.30 fF, ss_hot, 80 s CPU).

| Corner | wire | count_errors before | after | CPU (s) before | after |
|---|---|---|---|---|---|
| tt | 0.15 fF | 0 | 0 | 77 | 59 |
| ss_cold | 0.15 fF | 0 | 0 | 78 | 45 |
| ss_hot | 0.15 fF | 0 | 0 | 65 | 46 |
| ff_cold | 0.15 fF | 0 | 0 | 81 | 54 |
| ff_hot | 0.15 fF | 0 | 0 | 63 | 54 |
| ss_hot | 0.30 fF | 4 | 0 | 80 | 56 |
| ss_cold | 0.30 fF | 0 | 0 | | 47 |

gate_offset_errors is 0 in every run. The CPU times depend on the load and are not a change of
the bench.

The vco bench above loads the ring with this precnt. A dev deck at tt (ideal 6.5 GHz ck, en high
for 128 cycles) gave 14.5 uW from vdd while counting (13.8 uW before) and 1.17 uW with en low,
as before. precnt is off in lock, so the lock power does not change.
