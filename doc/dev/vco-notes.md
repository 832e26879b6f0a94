# Oscillator path: design notes (ring, vtoi, obuf, precnt, bias)

ASAP7 transistors, fifth cut (first section). The sections after it describe the earlier cuts and
keep their figures. Files: spice/{bias,vtoi,ring,obuf,precnt}.sp, benches/vcolib.py (deck builder
and measurements, imported by benches/loop.py), benches/vco.py (bench `vco`). Figures name their
run: bench vco, `signoff sim signoff/pll.toml vco --corner C`, with the date, unless marked "dev"
(a design-time run of the same vcolib decks outside signoff).

## The ring

The ring is three current-starved inverters whose supply vring is fed only by vtoi's current, so
it runs at f ~ I / (3 C V): the current sets the frequency and the swing (0..vring, 0.33-0.49 V
over the corners) follows from it. Stage 3 is a NAND with en. At en = 0 it holds n1 high, n2 low
and n3 high, so the ring stops with ck low, and a PMOS bleeder (gate en) carries the supply current
at about the running vring, so that vring does not float to vdd and a restart begins close to
frequency. The load on each node is a pair of MOS gates, an NMOS to vss and a PMOS to vring, which
keeps the capacitance about even over the swing. On vdd the PMOS loads' inversion made f follow the
supply (-2.5 to -4 % over the span); on vring the move is under 0.05 %. The stages and loads are at
twice the minimum length for flicker.

A restoring stage on vdd gives ck rail to rail. Its first inverter sees only 0..vring, so it is a
strong slvt NMOS against a weak rvt PMOS, which puts its threshold near vring/2; two CMOS inverters
follow, and only ck leaves the cell. It drives obuf, precnt and the mmd's first cell (~8 fF).

| Device | Fins (l) | Note |
|---|---|---|
| stage inverters | 864 a side (42n) | ~1.9 mA at 5.5 GHz, tt |
| n1, n2 loads | 1170 a side (42n) | sets f at a given current |
| n3 loads | 1166 a side (42n) | less the restoring stage's gate |
| enable switch Nn3b | 1728 (21n) | in series with stage 3's NMOS |
| bleeder Nbl | 288 (42n) | on only at en = 0 |
| vring decoupling Cv | 1.8 pF x cfac | ripple over a cycle |
| restoring stage | 2/4, 4/3, 8/8 | unchanged from the first cut |

## Fifth cut: ring power and the band plan on junction areas

With junction areas on every device (R24) the fourth cut ran ~16 % slower: at tt the range was
3.038-6.747 GHz against 3.83-8.17 GHz, and the loop bench stopped at N = 26. The ring also spent
only ~80 uW of its own power at 5.5 GHz (208 uA at vring 0.386 V, dev, 6cfcf23), where the jitter
budget (R22) needs ~0.7 mW for a practical ring. The fifth cut changes sizes, and the source of
vtoi's Ib:

- **ring.** Every device of the three stages, the loads, the enable switch, the bleeder and Cv is
  nine times the fourth cut, so the node voltages stay and the current at a given frequency is
  nine times larger. At the 5.5 GHz lock point (band 10, 0.318 V, tt, dev) the ring draws
  1.872 mA at vring 0.3864 V, 0.723 mW of its own power. The restoring stage is unchanged.
- **vtoi.** The units, base, cascode, passes and pull-ups are twelve times the fourth cut (a unit
  96 fins in place of 8), against the unchanged reference diode. The extra third over the ring's
  factor re-centres the band plan: band 31 at vmid reaches 6.5 GHz at the cold corners, which the
  drift bench needs (see doc/dev/failures-vtoi.md). Ib now mirrors the reference diode, Mp and
  Mo are slvt, and Rf is 1.26 kOhm for a tenth more fine range (doc/dev/vtoi-notes.md).
- **bias.** The Vgs/R loop of iref runs at four times its current, every device at its old
  density, so iref is unchanged and its noise in the ring falls (doc/dev/vtoi-notes.md).
- **benches.** A band step now settles in ~1 ns rather than ~0.4 ns, because the units' gate
  charge lands on iref (doc/dev/vtoi-notes.md, Design). vcolib.SETTLE_DOWN is 1.1 ns,
  SETTLE_DOWN_FAR 1.3 ns, and bench vco waits 6 cycles after one band down and 7 across a segment.

Bench vco on 914627f (`signoff sim signoff/pll.toml vco --corner C`, 2026-12-21):

| corner | f_low GHz | f_high GHz | overlap min % | F min-max % | Kvco/N MHz/V | k | ck high | mmd P1/P14 | osc mW (GHz) | pushing MHz/mV | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.796 | 8.128 | 532.6 | 20.97-24.28 | 189.8-216.5 | 1 | 1.017 vdd | 0/0 | 2.650 (6.718) | 1.077 | 143 |
| ss_cold | 3.314 | 7.522 | 510.4 | 22.19-25.62 | 199.7-227.1 | 0.9069 | 1.024 vdd | 0/0 | 2.391 (6.195) | 1.578 | 145 |
| ss_hot | 4.594 | 8.080 | 402.7 | 9.96-15.92 | 94.9-147.4 | 1.098 | 1.019 vdd | 0/0 | 2.725 (6.347) | 3.124 | 136 |
| ff_cold | 3.178 | 7.380 | 562.8 | 24.57-28.12 | 218.8-246.5 | 0.8789 | 1.018 vdd | 0/0 | 2.652 (6.061) | 0.819 | 148 |
| ff_hot | 4.571 | 8.790 | 548.4 | 18.18-20.73 | 166.7-187.8 | 1.122 | 1.011 vdd | 0/0 | 2.953 (6.331) | 0.880 | 140 |

range_low's least margin is ff_hot (4.571 GHz, 8.6 % under 5.0 GHz) and range_high's is ff_cold
(7.380 GHz, 13.5 % over 6.5 GHz); precnt_err and obuf_err are 0 at every corner. The osc column
is bias, vtoi and ring together at the loaded point nearest 6.5 GHz. At ss_hot the top bands
compress: band 31 runs vring near 0.49 V, and the cascode and units leave saturation at 0.665 V,
so F falls from 15.9 % at band 0 to 10.0 % at band 31. The bands that bench drift chooses at
ss_hot for 5.0-6.5 GHz (0 to 13) keep F between 15.9 and 13.2 %, a little under the drift
budget's 14 % at the top of that span; lock_drift is met there with 30.1 mV.

Power at tt (dev, bias on its own supply, 914627f):

| Point | f GHz | ring mA | vring V | ring's own mW | ring + vtoi + DAC from vdd, mW | bias, mW |
|---|---|---|---|---|---|---|
| band 10, 0.318 V | 5.544 | 1.872 | 0.3864 | 0.723 | 1.915 | 0.432 |
| band 17, 0.375 V | 6.549 | 2.450 | 0.4114 | 1.008 | 2.408 | 0.432 |

The ring, V-to-I and DAC are within their 2 mW at the 5.5 GHz lock point but 0.41 mW over it at
6.5 GHz. About 1.0 mA of the 3.4 mA is the reference chain (iref ~0.35 mA through the diode, and
the fine current three times: Mp, Mo and the diode), so 2 mW at 6.5 GHz would leave the ring
about 0.55 mW of its own at 5.5 GHz. bias draws 0.3 mW more than at 6cfcf23, for its Vgs/R loop
at four times the current (doc/dev/vtoi-notes.md). The power row (20 mW) is far from either.

Bench vcomm (32 seeds, 914627f, 2026-12-21): least overlap 496.7 % (tt), 468.8 (ss_cold), 370.7
(ss_hot), 514.5 (ff_cold), 502.9 (ff_hot), no seed non-monotonic, mapped f within 0.38 % of the
transient check, 66-72 CPU-s a corner.

## Fourth cut: a reference that does not follow vdd, and a fine share

The third cut's band DAC took its reference from V/R (ibn) and from an NMOS at Vgs = vdd, so the
ring at a fixed band moved +10.4 % over the supply span and +3.65 % over temperature (second review,
case 1 below), against a fine range of about 3.3 % each way. The fourth cut changes the reference,
the fine path and the ring's loads; ports, the band code and the ring's stages are as before,
except that bias has a new output iref and vtoi takes it.

- **bias.iref.** A Vgs/R loop (M1, slvt, held across Rc by the follower M2, started by the beta
  multiplier's current) and a second follower Nf2 from M1's drain into its own resistor Rco sink a
  current of about an slvt Vgs over R from vtoi's reference diode (~62 uA at tt). It is CTAT
  (-27 % from -40 to 125 C at tt), it scales as 1/rfac like the fine path, and as a degenerated
  follower it barely moves with its drain: within 0.3 % over 0.665-0.735 V into a fixed voltage
  (1.3 % at ss, -40 C). ibn and ibp are unchanged and still serve the pump and vtoi's Ib.
- **vtoi.** The reference diode (96 fins at l=168n, slvt) sits on the iref port and carries
  bias's iref plus the fine current: the V-to-I's Mo now feeds an NMOS diode whose twin sinks
  from iref. Every unit and the base mirror that diode, so the fine range is a share of the whole
  ring current in every band. The units (8 fins, l=168n, slvt) share one cascode Ncas whose gate
  is iref, so their Vsd no longer follows vdd through vring's headroom. Base 18 units, band step
  1 unit (1/12 of the diode's current).
- **ring.** The PMOS load capacitors sit on vring instead of vdd. On vdd their inversion followed
  the supply, and the ring at a fixed current moved -2.5 to -4 % over the supply span; on vring
  the move is under 0.05 %. The ring runs ~30 % faster for a given current, so the currents for
  5.0-6.5 GHz fell from ~190-280 uA to ~120-200 uA (tt).

Temperature is compensated, not removed. At a fixed band and vctrl the V-to-I's offset (an slvt
Vgs in weak inversion) makes the fine current rise with temperature, while iref falls; the sum
moves -2 to -6 % in current over -40..125 C depending on corner. The ring's own move at a fixed
current changes sign with current (at tt +3.7 % at 120 uA, -1.8 % at 200 uA), so the residual
differs by band. We set the balance for the middle of the output range.

Bench vco with the fourth cut (`signoff sim signoff/pll.toml vco --corner C`, 2026-12-20, track/drift
working tree of commit 305c120 plus the fourth-cut cells; the machine ran seven tracks at a load
of 9-11 on 8 cores, so wall times are about twice those of an idle machine):

| corner | f_low GHz | f_high GHz | overlap min % | F min-max % | Kvco/N MHz/V | k | ck high | mmd P1/P14 | pushing MHz/mV | gates | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.861 | 7.918 | 509.3 | 19.0-21.6 | 174-195 | 1 | 1.023 vdd | 0/0 | 0.53 | 9.50 GHz: 0/0 | 411 |
| ss_cold | 3.516 | 7.536 | 455.1 | 18.7-21.3 | 171-193 | 0.937 | 1.032 vdd | 0/0 | 0.56 | 9.04 GHz: precnt 2, obuf 0 | 509 |
| ss_hot | 4.720 | 8.469 | 449.4 | not kept | not kept | not kept | 1.023 vdd | 0/0 | not kept | not kept | 457 |
| ff_cold | 3.210 | 7.043 | 515.5 | 21.2-24.0 | 192-214 | 0.866 | 1.023 vdd | 0/0 | 0.28 | 8.45 GHz: 0/0 | 480 |
| ff_hot | 4.451 | 8.343 | 579.7 | not kept | not kept | not kept | 1.009 vdd | 0/0 | not kept | not kept | 476 |

At ss_hot and ff_hot only the rows were kept (the run folder was replaced by the next corner's
before its log was copied). Dev runs of the same cells (core deck, 2026-12-20) give the fine range
at ss_hot as 16.4 % (band 0), 14.5 % (band 16) and 13.6 % (band 31), and k about 1.14. The
third cut's pushing was ~8 MHz/mV (design review R11).

precnt_err = 2 at ss_cold: the gate check now runs at 9.04 GHz (1.2 x this corner's f_high, 8.51
GHz with the third cut), and one en edge produced a gated pulse of 0.02 period. It is not a row
(precnt's own bench checks its windows at 12 GHz), but the higher top frequency is the cause.

Drift in lock (bench drift, `signoff sim signoff/pll.toml drift --corner C`, 2026-12-20, commit
b6c739c). The band is chosen at the corner's own temperature and supply as bandsearch chooses it,
then the vctrl for each target and the target +-4/64 of 250 MHz is found at the other combinations
of -40/125 C and 0.665/0.735 V. The window is taken as the absolute 0.20-0.45 V.

| corner | bands for 5.0 / 5.5625 / 6.5 GHz | largest move at a fixed band and vmid | least margin | where | wall s |
|---|---|---|---|---|---|
| tt | 5 / 11 / 21 | +2.87 % (-40 C, 0.735 V, band 21) | 74.7 mV | -40 C, 0.735 V, 6.5 GHz - 4/64, vctrl 0.275 V | 255 |
| ss_cold | 9 / 15 / 26 | -5.73 % (125 C, 0.665 V, band 26) | 25.0 mV | 125 C, 0.665 V, 6.5 GHz + 4/64, vctrl 0.425 V | 346 |
| ff_hot | 0 / 5 / 14 | +3.41 % (-40 C, 0.735 V, band 14) | 54.0 mV | -40 C, 0.665 V, 5.0 GHz + 4/64, vctrl 0.396 V | 174 |

ss_hot and ff_cold were not run with bench drift. The supply alone moves the chosen bands by at
most 0.76 % (ss_cold) and 0.56 % (ff_hot) over 0.665-0.735 V.
The move at a fixed band changes with the band, as expected from the ring's own move at a fixed
current: at tt band 5 moves +0.3 to +1.2 % over the four conditions and band 21 -2.6 to +2.9 %;
from ss_cold to 125 C, bands 9, 15 and 26 move -1.4, -3.2 and -5.7 % (supply alone: +0.6 to
+0.8 %). The temperature budget D_T of 2.5 % is therefore exceeded at the top targets on the slow
corner; the fine share (18-21 % there) still leaves 25 mV.

Band overlap under mismatch (bench vcomm, `signoff sim signoff/pll.toml vcomm --corner C`,
2026-12-20). With the fine range a share of the reference, a fine-path mismatch moves every band's
fine range alike, and the band step stays ~1/8 of it, so the overlap holds with room:

| corner | overlap_min_pct (mapped / transient) | fine_steps_min | worst seed | f_low_max / f_high_min GHz (matched) | map error | wall s |
|---|---|---|---|---|---|---|
| tt | 329.4 / 340.1 | 4.24 | 1031, bands 1/2 | 4.534 / 7.213 (3.856 / 7.917) | 0.24 % | 165 |
| ff_cold | 271.3 / 275.6 | 3.66 | 1030, bands 1/2 | 3.861 / 6.215 (3.202 / 7.041) | 0.64 % | 194 |
| ss_cold | 259.3 / 256.9 | 3.55 | 1024, bands 0/1 | 4.288 / 6.818 (3.511 / 7.534) | 0.54 % | 182 |

ss_hot and ff_hot were not run with bench vcomm.

The third cut read -13.8 % at ff_cold and gave no figure at ss_cold (its mismatched bias had no
operating point). Three runs led here. At tt with 1 ns after every band step the mapped overlap
was -999 (seeds 1001 and 1006 read bands 27/28 non-monotonic, the transient check of the same
pairs 3422 %): a segment switch needs ~2.5 ns in the DC deck. At ff_cold and ss_cold the bench
then stopped because a seed's band-31 current (287.0 and 294.2 uA) left the ring's table (up to
1.25 x the matched current), and the table now spans 0.6-1.5 x. The range moves more under
mismatch than before: iref is one slvt Vgs over R, so a seed's iref scales every unit (fine range
at band 16 within 0.68-1.53 of matched at ff_cold, mean step 0.87-1.20), and at ff_cold the worst
seed's top band reaches only 6.215 GHz. No row checks the range under mismatch.

The cost of these benches, and how it was cut to fit the CI budget, is in "Bench cost" below.

## Device counts (MOS devices, what the whole-loop deck pays for at every step)

| cell | first cut | now | what went |
|---|---|---|---|
| precnt | 90 | 50 | new stage chaining (see precnt below): no n2 keepers, no clock inverters, no q inverters, a dynamic gate latch |
| obuf | 20 | 14 | the static en latch (10) became a transmission gate and l's own gate load (4) |
| vtoi | 40 | 48 | second cut 25 (band switch: NMOS pass + PMOS pull-up a bit, 3, no local inverter and TG, 6); third cut +32 for the segmented DAC (second review case 3, below); fourth cut's fine path and diode; fifth cut: Ib from the reference diode, Nbn and Npb gone |
| bias | 24 | 30 | start-up pull-up: one long rvt instead of three in series; fourth cut's iref (Vgs/R loop, follower, PTAT share) |
| ring | 21 | 21 | unchanged in count (see the ring's MOS loads below) |
| total | 195 | 163 | |

The ring's six MOS loads (130 fins a side a node, an NMOS to vss and a PMOS to vdd) are not
replaceable by three larger devices of one type: the pair is what keeps the node capacitance about
even over the 0..vring swing. Dev run (tt, core deck, one device of 260 fins a node): PMOS only
gives f(band 0, 0.20 V) / f(band 16, 0.325 V) = 0.621, NMOS only 0.681, the pair 0.644, so the
band plan would move by 3.5-5.8 % and need a new DAC base and all five corners again, to save 3 of
~500 devices. Kept.

## Path and port semantics

- **bias** `vdd vss en ibp ibn`: beta multiplier (weak inversion, ~2 uA, start-up through Ms while
  vbn is low) biases a small loop that forces vdd/2 (a resistor ratio) across Rref {35k*rfac}:
  Iref = 10 uA x (vdd/0.7)/rfac. ibn/ibp are the contract's diodes (nmos_lvt / pmos_lvt nfin=4).
  Measured (dev, DC, a 4-fin lvt consumer at Vds 0.3 V): 10.1 uA tt (target 10.0), 7.88 ss_cold
  (7.92), 11.99 ss_hot (11.88), 8.93 ff_cold (8.75), 13.6 ff_hot (13.1); the ibp side reads 1-11 %
  high (ff_hot worst: its copy Mo2 sits at a different Vds). Own current 19-37 uA. en=0: off, DC
  solution converges at every corner. The loop is Miller-compensated across the pass device
  (Cm {30f*cfac} g-va, plus {20f*cfac} g-vdd): a 1 uA step into va (dev, tt) peaks 7.4 mV and
  settles without overshoot (the first cut's 200 fF g-vdd: 31 mV); a 10 mV vdd step moves Iref by
  +1.5 % as before (V/R). Start from all nodes at 0 V (uic): see "Start from zero" below.
- **vtoi** `vdd vss vctrl band4..band0 ibn vring`: current into vring =
  - fine: a flipped-voltage-follower V-to-I (M1 slvt at Ib = 1 uA, X = vctrl - Vgs1, Rf {30k*rfac})
    copied x2.5 (Mp 40 fins, Mo 100 since the third cut): ~2-23 uA over 0.20-0.45 V, halves
    within 4 % of each other (DC, tt/ss_cold/ff_hot, second cut); a 0.125 V step settles to 0.1 %
    in 0.3-0.8 ns (dev, tt, third cut). Kvco therefore goes as 1/rfac (V/R), like the
    pump: the trim sees Kvco alone.
  - band DAC (third cut, see "Second review, case 3"): base 18.5 units, band1..0 binary (1, 2 units),
    band4..2 thermometer-coded into seven segments of 4 units (s_j on when band<4:2> >= j); a unit
    ~6.8 uA at tt, 8 fins at l=168n; gate-switched PMOS mirrors (no switch in series with vring:
    headroom at 0.665 V). A segment's gates go to pd through NMOS passes gated by the band bits
    (series and parallel as s_j's logic) and to vdd through the dual PMOS network: the decoder is
    the switch, no inverter (pd is 0.27-0.37 V over the corners, so an slvt pass with its gate at
    vdd conducts; it carries no DC current: the gates sit within 0.1 mV of pd at every corner, dev
    OP of the second cut). Reference diode pd carries
    2 x ibn (V/R, 20 uA) + one NMOS on at Vgs = vdd (~25 uA). ibn is used twice: the V/R half of the
    DAC reference and Ib of the fine loop.
  Why half V/R, half transistor: for a fixed current the ring itself runs ~+12 % fast at ss and
  ~-10 % at ff (less crowbar current at high Vth); the on-NMOS current moves with process the other
  way and falls when hot; V/R falls at the cold corners (rfac 1.2 there). Measured corner factor
  (dev, core decks, band 16 at 0.325 V): ss_cold 0.881, ss_hot 0.997, ff_cold 1.024, ff_hot 1.133.
  The V/R half is what keeps ss_hot and ff_hot from drifting; it also brings rfac into the ring
  current by half (asked to keep it out "where you can": a pure transistor reference measured
  0.69..1.32, a pure V/R estimate 0.79..1.23, the mix 0.88..1.13).
- **ring** `vdd vss vring en ck`: three 96-fin inverters at l=42n on vring, loaded with MOS gates
  (126-130 fins a side a node: no cfac in the frequency), vring decoupled by {200f*cfac}; stage 3 is
  a NAND with en. en=0: n1 high, ck rests LOW, and a PMOS bleeder (gate en) holds vring near its
  running value (~0.41 V), so a restart is clean. Restoring chain from n3 (skewed slvt/rvt
  inverter on vdd, then 4- and 8-fin inverters): ck is rail to rail, -0.02 .. 0.72 V at tt.
  Duty cycle was not measured (TSPC loads at 1.2 x f_high count correctly).
- **obuf** `vdd vss in en out`: en reaches l through a transmission gate open only while in is
  low; l holds on its own gate load through each high phase (refreshed every cycle; static while
  the ring is stopped, ck resting low). out = NAND(in, l) and a taper 2 -> 4 -> 12 -> 36 fins. out
  starts/stops with whole high phases; an en edge within a few ps of a rising in edge may be taken a
  cycle late (en is asynchronous: no synchroniser flop). en=0: out low. out carries {5f*cfac}, its
  route to the next stage (see "3.6 ps steps"). Dev sweep of the en edge over -0.15..+0.15 of a
  period around the rising ck edge (ff_hot, 10.14 GHz): shortest out pulse 0.42 of a period, no runt.
- **precnt** `vdd vss ck en q3 q2 q1 q0 c16` (50 devices):
  - gate: l = en through a transmission gate open while ck is low (as obuf); ck itself is not gated.
    Stage 0 has an l-gated NMOS at the top of both evaluating stacks, so it evaluates only while
    ck AND l; with en=0 it still precharges every cycle but no count node moves.
  - count: four TSPC toggle stages in ripple, each clocked by the previous stage's precharged node
    n2: a positive-edge stage's n2 (stages 0, 2) rests high and dips for one clock-high phase exactly
    when its bit falls, and clocks a dual stage (1, 3: negative edge, device types swapped) whose
    pre-discharged n2 rests low and pulses high exactly when its bit falls. Every clock therefore
    rests at its stage's quiet level when the count stops, whatever the count, and only qb floats:
    a weak inverter from n1 (rvt, 1 fin, l=100n in stage 0, 200n after, 5-9 uA) holds it.
  - ports, valid when stopped: q0, q2 = n1 of stages 0, 2; q1, q3 = qb of the dual stages 1, 3 (held
    by their keeper: a weak static drive, fine for a gate input); c16 = n1 of stage 3 = NOT q3, one
    rising edge every 16 ring cycles, at the wrap 15 -> 0, so a window's count is exactly
    16 x (c16 rising edges) + q_end - q_start. (The first cut's c16 = q3 rose at 7 -> 8.)
    While counting, q0 shows 0 during every high phase of ck: read q only when stopped, as before.
  - measured (dev gate checks: ideal ck, en at odd phases, q read 20 ns after the stop): 0 errors at
    1.2 x f_high at all five corners, at 1.6 x that (16.2 GHz ff_hot, 13.3 GHz ss_cold), all 16 final
    counts held 20 ns at ff_hot (n_on 37..52), and an en edge swept over +-0.2 of a period around
    the ck edge (ff_hot, 2.5 ps steps) gives exactly the ck edges counted, no corrupted upper bits.
    Bench vco: precnt_err 0 at tt (9.22 GHz) and ff_hot (10.14 GHz).
  **Second review, case 2:** precnt has no clear, so a new count window starts from the q
  the last one left. The logic must read q at the start of the window as well as at the end (or
  count from the difference mod 16); no port was added.

## Frequency plan (tt, bench vco)

tt coverage 3.90 (band 0, 0.20 V) to 7.69 GHz (band 31, 0.45 V); with k 0.88..1.13 it must span
5.0/1.133 x 0.95 = 4.19 to 6.5/0.881 x 1.05 = 7.75 GHz (the bench checks the corners directly).
Band step 91-138 MHz (larger at the low bands, f is concave in I), fine range >= 2.9 band steps,
least overlap 190 % of a step, Kvco 1.07 (band 31) .. 1.59 (band 0) GHz/V. Bands are monotonic.
Power at band 20, 0.325 V (6.48 GHz): bias + vtoi + ring 0.279 mW (budget 2 mW), obuf into its
load and route + precnt (off) + mmd + retime 0.103 mW (second cut; 0.095 mW before: obuf's 5 fF
route and precnt's stage 0, whose clock is now ck itself, while off). The ring was kept at ~0.3 mW for speed of first cut;
phase noise scales as 1/P: there is room to widen every device if the jitter budget needs it.

Corner results, first cut (bench vco, 2026-12-20, one corner a call):

| corner | f_low GHz | f_high GHz | overlap min % | fine steps min | Kvco GHz/V | k | ck high V | mmd err P1/P14 | gates at 1.2 f_high | osc mW @ ~6.5 GHz | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.904 | 7.687 | 192 | 2.93 | 1.08-1.63 | 1 | 0.720 (1.03 vdd) | 0/0 | 9.22 GHz: 0/0 | 0.281 (6.48 GHz) | 671 |
| ss_cold | 3.260 | 6.944 | 204 | 3.04 | 1.11-1.67 | 0.879 | 0.686 (1.03 vdd) | 0/0 | 8.33 GHz: 0/0 | 0.226 | 541 |
| ss_hot | 4.145 | 7.413 | 308 | 4.14 | 1.20-2.00 | 1.002 | 0.681 (1.02 vdd) | 0/0 | 8.90 GHz: 0/0 | 0.249 | 495 |
| ff_cold | 3.879 | 7.976 | 92 | 1.93 | 0.80-1.18 | 1.021 | 0.756 (1.03 vdd) | 0/0 | 9.57 GHz: 0/0 | 0.349 | 599 |
| ff_hot | 4.734 | 8.449 | 173 | 2.76 | 0.96-1.57 | 1.137 | 0.748 (1.02 vdd) | 0/0 | 10.14 GHz: 0/0 | 0.357 | 497 |

Second cut (bench vco, 2026-12-20, after the device cuts; tt and ff_hot re-run, the other three
corners not re-run: the ring and the DAC's DC currents are unchanged, dev OP):

| corner | f_low GHz | f_high GHz | overlap min % | fine steps min | Kvco GHz/V | k | ck high V | mmd err P1/P14 | gates at 1.2 f_high | osc / dig mW @ ~6.5 GHz | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.904 | 7.685 | 192.4 | 2.95 | (not kept) | 1 | 0.718 (1.026 vdd) | 0/0 | 9.22 GHz: 0/0 | 0.279 / 0.103 (6.485 GHz) | 427 |
| ff_hot | 4.736 | 8.449 | 172 | 2.74 | 0.96-1.57 | 1.137 | 0.747 (1.016 vdd) | 0/0 | 10.14 GHz: 0/0 | 0.354 / 0.135 (6.455 GHz) | 362 |

Loaded and unloaded decks agree within 0.048 % (tt) and 0.012 % (ff_hot) with the new precnt
(twice the first cut's ck load: its stage 0 is clocked by ck directly).

Margins: range_low worst ff_hot 4.734 GHz (5.3 % under 5.0), range_high worst ss_cold 6.944 GHz
(6.8 % over 6.5), overlap worst ff_cold 92 % (R high and cold: the V/R fine current is smallest).
The divider sees at most 8.45 GHz (ff_hot, band 31 top): 1.2 x = 10.1 GHz.

## Benches and decks (for the other scripts)

- `vcolib.sweep(c, points, name, loads=True)` / `ring_freqs(c, points)`: one transient visits the
  points (segment per point: 1 ns settle, then 10 whole cycles; TMAX = min(period/50, 2 ps)).
  Start: DC operating point of bias + vtoi + ring with the ring stopped, then `uic` with those
  node voltages (and the supplies) as .ic, en rising at 0.1 ns. The TSPC loads (precnt, mmd) have
  no DC solution of their own, hence uic; they start from 0 V and settle within a few cycles.
- loads=False leaves out obuf, precnt, mmd, retime and puts 4 fF on ck: the frequency agrees with
  the loaded deck within 0.05 % at bands 0/16/31 (the restoring stage isolates the ring); the vco
  bench uses it for the 96-point table (x3-5 faster a step) and checks the loaded points.
- Cost: a loaded deck takes ~7-14 ms a step (2 runs in parallel), a core deck ~2-4 ms. Bench vco:
  ~8 min at tt (two ngspice runs at a time), most of it the mmd runs (P = 14: ~330 ring cycles).
- Numerics: see "3.6 ps steps" below. vcolib keeps TMAX = min(period/50, 2 ps) for its
  frequency table (a point up to 11 GHz) and reruns a deck at half the step if it aborts.

## Start from zero (uic), as the lock deck starts

Dev deck (build-only script, same cells): bias, vtoi, ring, obuf (en=1, its load copy with 4 fF),
precnt (en=0), mmd + retime at P = 6, one vdd source, vctrl from a source at the preset, every
other node at 0 V, `.ic v(vdd) v(vctrl)`, osc_en high from t=0, `tran 3.6p 100n 0 3.6p uic`
(trapezoidal, ngspice's default). Band and preset for 5.5625 GHz from vcolib.ring_freqs: tt band 12
at 0.2857 V, ss_cold band 18 at 0.3460 V.

| corner | first ck edge | f error at 5 / 10 / 20 ns | within 0.5 % from | f final (80-100 ns) | steps | wall |
|---|---|---|---|---|---|---|
| tt | 0.08 ns | -3.19 / -0.22 / +0.003 % | 7.8 ns | 5.5610 GHz | 27 793 (no step cut) | 277 s |
| ss_cold | 0.32 ns | -2.28 / -1.05 / -0.037 % | 12.2 ns | 5.5614 GHz | 27 793 (no step cut) | 276 s |

The bias starts by itself from 0 V (all its PMOS gates start at 0 V, fully on): vbn 0.17 V at
5 ps, at its final 0.302 V (tt) by 0.5 ns; no zero-current state. What remains after ~2 ns is the
divider node vr (vdd/2 behind 100 kOhm and 20 fF, 2 ns; 2.9 ns at ss_cold): va follows it and
undershoots ~6 % at 5-10 ns. The first cut failed here (see failures-vco.md 10): +16 % at 20 ns
(tt), +72 % (ss_cold), settled only at 23 / 39 ns.

## 3.6 ps steps (the architecture's TMAX at 5.5625 GHz)

The uic deck above runs 100 ns at TMAX 3.6 ps at tt and ss_cold with no abort and no rejected
step. To find the stiff nodes, the same deck (tt, 10 ns) was written whole and every node's
point-to-point alternation (the trapezoidal rule's ringing when a node's time constant is below
half a step) was measured after 5 ns:

- out (obuf's 36-fin driver into the next stage's gates and 0.15 fF: tau ~0.7 ps) rang 26 mV, and
  drove its load copy's output ringing too. Fix: {5f*cfac} on out, the route to the next stage
  (~25 um of clock wire), stated in the cell. After: out 1.0 mV; a2 (9.6 mV before) below 1 mV.
- left, all below 5 mV: precnt's stack node b_0 (4.6 mV), obuf's NAND stack node xn (2.5 mV).
  Bias, vtoi and ring nodes: below 1.8 mV. (Outside these cells: the mmd's x0.a5 rings 21 mV,
  outl, the deck's load copy output, 7.3 mV with its 4 fF.)
- ck is loaded in the whole deck (obuf, precnt, mmd); a deck that leaves those out must put a
  stand-in on ck (vcolib puts 4 fF).
- Margin: tt runs at 4.5 ps (20 ns) and ss_cold at 5 ps (20 ns); at 5.5 ps tt aborts in the start
  transient (0.28 ns, "trouble with node xvtoi.y"); at 8 ps (a run before the out fix) at 25 ps
  (xbias.vbn).

## Second review, case 1: drift at a fixed band

Dev run, 2026-12-20, vcolib.ring_freqs (core deck with the 4 fF ck stand-in, TMAX <= 2 ps,
10 cycles a point), tt models with rfac = cfac = 1 and only temperature and vdd changed. The band
is picked at -40 C / 0.665 V: band 14 (5.5658 GHz at 0.325 V), locked at vctrl = 0.3228 V
(5.5627 GHz). Its window there: 5.388-5.750 GHz over 0.20-0.45 V (Kvco 1.45 GHz/V, band step
116.6 MHz), so the tuning left from the lock point is -3.14 % (1.50 steps) and +3.37 % (1.61
steps). Then the same band at the same vctrl:

| condition | f at 0.3228 V | drift | band steps (local step) | window 0.20-0.45 V | vctrl for 5.5625 GHz |
|---|---|---|---|---|---|
| -40 C, 0.665 V | 5.5627 GHz | 0 | 0 (116.6 MHz) | 5.388-5.750 GHz | 0.3228 V |
| 125 C, 0.665 V | 5.7653 GHz | +3.65 % | +2.13 (95.2 MHz) | 5.612-5.916 GHz | ~0.160 V: 0.04 V below the window, lock lost |
| -40 C, 0.735 V | 6.1393 GHz | +10.37 % | +4.56 (126.5 MHz) | 5.983-6.310 GHz | ~-0.12 V: far outside |
| 125 C, 0.735 V | 6.2848 GHz | +12.99 % | +6.91 (104.6 MHz) | 6.145-6.435 GHz | ~-0.30 V: far outside |

(vctrl outside the window by linear extrapolation with that condition's Kvco.) Sensitivities at a
fixed band and vctrl: +0.022 %/K, and +0.99 % per % of vdd (the band current is Iref = vdd/R by the
bias contract plus the DAC's on-NMOS share at Vgs = vdd). So the case holds in substance, though
the tuning left is about +-3 % rather than ~1 %: a band chosen at -40 C loses lock near 100 C
(+3.14 % of drift), and a supply drift of more than about 3 % after band selection loses lock.
Cures lie outside the oscillator cells' contract (a band re-selection on loss of lock, which seq
already does with the clock gated; or a DAC reference that does not follow vdd, which changes the
bias contract); not done here.

## Second review, case 3: the band DAC under mismatch (bench vcomm)

Bench vcomm (benches/vcomm.py, row band_overlap_mm, tt): seeds 1001..1032, numpy
default_rng(seed).standard_normal, one draw a MOS device in the order vtoi, bias, ring (netlist
order), delvtrand={svt1/sqrt(nfin)*draw}. What it simulates and what it maps:
- the ring alone (matched) fed by an ideal current stepped over 16 values: its load line (mean
  vring against I) and f(I), 10 whole cycles a value;
- per seed, vtoi and bias mismatched, vtoi driving that load line (a B-source, the ring's
  {200f*cfac} on vring), ibn held at the mismatched bias cell's own operating point, band 0..31 x
  vctrl 0.20/0.325/0.45 V, each point settled 3 ns in one slow transient (a DC sweep did not
  converge: failures-vco.md 15); the currents go to frequency through the matched f(I);
- the two worst (seed, band) pairs again as a ring transient (vcolib.sweep, core deck) with
  vtoi, bias AND ring mismatched: the row takes the lower of the mapped and measured overlap.
Figures use bench vco's definitions (a non-monotonic step counts -999). Cost: ~250 s at tt on two
ngspice runs. Mapping check (matched seed, tt): 3.944 / 7.823 GHz and 188.4 % against bench vco's
transient 3.949 / 7.823 GHz and 189.7 % (same vtoi, same day); mapped f within 0.18 % of the
transient with the ring mismatched too, 0.02 % where the ring's draw is small.

Results at tt (bench vcomm, tt, 2026-12-20; "second cut" is spice/vtoi.sp of 2901663, run with
the final bench in a dev folder, same seeds and decks):

| figure | second cut (binary, 2-fin units) | third cut (segmented, 8-fin l=168n units) |
|---|---|---|
| overlap_min_pct (row >= 30) | -999: 7 seeds non-monotonic at 15/16 (e.g. seed 1007); least of the others -3.9 (seed 1020, 15/16) | 54.9 (seed 1030, bands 15/16; transient 54.9, mapped 55.3) |
| bands_not_monotonic (worst seed) | 1 (in 7 of 32 seeds, all at 15/16) | 0 |
| fine_steps_min | 0.98 (seed 1020, band 15) | 1.57 (seed 1030, band 15) |
| step_ratio min .. max (seed step / matched step) | -0.93 .. 3.15 (both at 15/16) | 0.34 .. 1.68 |
| f_low_max / f_high_min GHz (worst seed) | 4.73 / 6.70 | 4.49 / 6.94 |
| matched, mapped: f_low / f_high GHz, overlap % | 3.899 / 7.685, 191.9 | 3.944 / 7.823, 188.4 |
| device count of vtoi | 25 | 49 |

Where the spread comes from (third cut, tt, sigma over the 32 seeds): a 1-unit step 0.11-0.13 of
a step, a 4k+3 -> 4k+4 step 0.20-0.26 (3 units off, 4 on, plus the common terms), the fine range
0.110 (first cut 0.143: Mp/Mo 16/40 -> 40/100 fins), the mean step 0.063 (pd diode, the ibn
mirror Ndr1 against the bias's 4-fin contract diode, Ndr2's single fin). Dev sensitivity (tt,
DC, band 16, +-2 sigma a device): Mp moves the fine range -15/+18 %, Mo -10/+11 %, the Ib chain
(Nbn, Npb, Nib: Ib 0.4-1.9 uA) only -3/+2 %, M1 and Ndr1 < 0.5 %.

The fix, at the cause (the binary major carry and the unit size):
- band4..band2 thermometer-coded into seven segments of 4 units, band1..band0 binary: the worst
  step switches 3 units off and 4 on (sqrt(7) units' sigma) instead of 15 and 16 at 15 -> 16
  (sqrt(31)). The decoder is the switch: each segment's gate has NMOS passes to pd and PMOS
  pull-ups to vdd gated by the band bits, the AND/OR terms chained through another segment's
  gate node (an NMOS only to a node that is at pd whenever it decides, a PMOS only to one at vdd).
  The first try stacked the devices (57 in vtoi): the middle node of a stack with both devices
  off floats, and bench vco's operating point at ss_cold did not converge (failures-vco.md 16);
  the chained form has one stack, whose middle node is held by an extra NMOS. Every code decodes
  at every corner (dev OP, all 32 codes x 5 corners: gates within 0.5 mV of pd or vdd).
  A 2-bit thermometer (3 segments of 8 units, +7 devices) was tried first: 1 seed non-monotonic
  at 23 -> 24 (dev run of an earlier vcomm, tt).
- units of 8 fins at l=168n: the second cut's 2 fins at l=42n scaled in fins and length alike,
  so W/L, Vov (~0.12 V), gm/I (~11/V) and the headroom stay; the threshold sigma halves. The pd
  diode (56 fins) and the base (148 fins) scale alike, so pd and the band plan barely move:
  matched f_low 3.904 -> 3.949 GHz, f_high 7.685 -> 7.823 GHz at tt (bench vco). Gate load on pd
  ~80 fF (cgg 0.17 fF a fin at l=168n, dev OP); a 15 -> 16 band step settles to 0.01 % of the
  current within 1 ns, the vco bench's SETTLE (dev, tt, vring held).
- Kvco is unchanged (the fine path's gain is: bench vco tt 1.10-1.65 GHz/V, first cut
  1.08-1.63); Mp/Mo wider with Cc 10 -> 5 fF keeps the fine loop's step response (0.1 % in
  0.3-0.8 ns, no overshoot, dev tt).
Device count: vtoi 25 -> 49 (+24: 26 switch devices and 7 segments replace 9 + 3).

Bench vco with the third cut (`signoff sim signoff/pll.toml vco --corner C`, 2026-12-20):

| corner | f_low GHz | f_high GHz | overlap min % | fine steps min | Kvco GHz/V | k | ck high | mmd err P1/P14 | gates at 1.2 f_high | osc mW (GHz) | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.949 | 7.823 | 189.9 | 2.92 | 1.10-1.65 | 1 | 1.026 vdd | 0/0 | 9.39 GHz: 0/0 | 0.279 (6.479) | 491 |
| ss_cold | 3.303 | 7.089 | 211.2 | 3.14 | 1.18-1.71 | 0.881 | 1.031 vdd | 0/0 | 8.51 GHz: 0/0 | 0.222 (6.455) | 460 |
| ff_hot | 4.770 | 8.559 | 167.9 | 2.71 | 0.98-1.59 | 1.133 | 1.016 vdd | 0/0 | 10.27 GHz: 0/0 | 0.358 (6.516) | 440 |

ss_hot and ff_cold were not re-run with the third cut. Margins: range_low at ff_hot 4.6 % under
5.0 GHz (second cut 5.3 %), range_high at ss_cold 9.1 % over 6.5 GHz (second cut 6.8 %).

Not done / open: vcomm was run at tt and ff_cold only. ff_cold (bench vcomm, ff_cold,
2026-12-20, third cut) misses: least overlap -13.8 % (seed 1030, bands 15/16: a frequency hole,
transient-checked), 18 of 32 seeds under 30 %, fine_steps_min 0.88; matched (mapped) 88.8 %,
all bands monotonic; fine range sigma 0.163 and mean step sigma 0.070 over the seeds (gm/I of
the weak-inversion mirrors is highest when cold), a 4k+3 -> 4k+4 step 0.25-0.33. The row is at
tt only for that reason. The range under mismatch also moves: at tt the worst seed's f_low is
4.49 GHz and f_high 6.94 GHz (matched 3.94 / 7.82), i.e. the base and steps move by ~6 % sigma
(pd, the ibn mirror, Ndr2); with k 0.88..1.13 that uses most of the 5 % coverage margin at
ss_cold and ff_hot (not run with mismatch). Next levers:
Mp/Mo wider again (Cc down to 0 and the y node's own gate load), Ndr2 with more fins at a longer
length, and a fine range that tracks the DAC reference.

## Bench cost

The CI budget gives each corner of these benches a CPU cap: vco 4 minutes, vcomm 3, drift 3 and
precnt 1.5. The runs below are `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-21, one
ngspice thread a run and at most two runs at a time, on a machine that other tracks loaded to 8-10
on 8 cores. "Before" is the tree of commit ab10811, "after" the benches of commit 9e8b1ad and its
follow-ups on track/ring (bench vco rerun on b14d39b with the same figures; earlier runs of the
same deck took 324-410 s at ss_cold). CPU and wall time are the benches' own `cpu time` and `wall time` lines.
Under this load the same deck's CPU time varied by up to 25 % from run to run.

| bench | corner | CPU s before | CPU s after | wall s before | wall s after |
|---|---|---|---|---|---|
| vco | tt | 640 | 334 | 764 | 334 |
| vco | ss_cold | 764 | 364 | 894 | 364 |
| vcomm | tt | 405 | 216 | 584 | 249 |
| vcomm | ss_cold | 341 | 262 | 341 | 333 |
| drift | tt | 223 | 137 | 246 | 166 |
| drift | ss_cold | 316 | 245 | 391 | 262 |
| precnt | tt | 119 | 84 | 149 | 96 |
| precnt | ss_cold | 87 | 64 | 88 | 64 |

What changed, bench by bench:

- The core's settling was measured per kind of step (core deck, tt and ss_cold, 3-cycle
  frequency against its final value). A step down in band settles fastest: one band within a DAC
  segment is within 0.03 % after 0.4 ns, a jump of 16 bands down within 0.04 % after 0.9 ns. A
  step up across a segment (27 -> 28) has a 0.3 ns tail (0.5 % after 1 ns), a jump up (16 -> 31)
  needs 2.2 ns for 0.06 %, and a 0.25 V vctrl step 2.3 ns for 0.01 %. vcolib.settle_time holds
  these waits (0.4, 0.9 and 3 ns), and every deck that steps bands now visits them downwards.
- vco, table: one deck, band 16 at 0.325 V, then the 32 bands downwards at 0.45 V, then
  downwards at 0.20 V, 2 cycles a point (180 -> 81 ns of simulated time at tt). The overlap still
  takes all 31 pairs, from all 64 window ends, so it is exact in the sense the row defines. Against
  the old table the points agree within 0.1 % but for band 28, which the old table read 0.26 % low
  (reached by a segment step up with 1 ns); the step between bands is 60-140 MHz, so 0.1 % of f is
  under 10 % of a step on an overlap of 460-520 %.
- vco, loads and mmd: the six loaded points (bands 31, 16, 0 at 0.20 V, then 16, 0, 31 at 0.45 V)
  and both mmd counts run in one deck. The mmd divides by 17 from the start, so at band 31 top its
  P = 1 periods are counted at once; then P steps to 14 and the periods are counted after the first
  two fdiv edges. Two periods are counted at each P: at a static P the chain repeats every output
  period. The loaded deck is the bench's main cost (~3.5 times the devices of the core deck, 7-8 s
  of CPU a simulated ns); it went from three runs and 101 ns to one run of 36 ns. The power point
  is now the loaded point nearest 6.5 GHz (6.65 GHz at tt, 6.34 GHz at ss_cold, was 6.52).
- vco, rest: no pilot run for the loaded deck and the tt reference (the table's frequencies are
  the guesses), the gate check holds q 5 ns (was 20), the pilot measures 4 cycles at 3 GHz (was 6).
- vcomm: the 33 DC decks take 100 ps steps (was 20 ps; the currents agree within 0.003 % at 50 ps)
  and average over the last 0.2 ns by interpolation. Each level visits the odd bands downwards,
  then the even ones, because the LSB's unit is slow to switch on (4k+2 -> 4k+1 read 0.19 % low
  after 0.5 ns); with 1 ns a step the currents are within 0.04 % of 4 ns a step (seed 1030, tt).
  The bias starts from 0 V for 60 ns (seed 1026 has a 10 ns tail, entry 19 of
  doc/dev/failures-vco.md), and a vctrl step is followed by 10 ns (seed 1019 at ss_cold, entry
  22). The transient check runs without pilot, on the same band order. 11 s -> ~4.5 s a DC deck.
- drift: no pilot runs but the first (the coarse bands' frequencies are the guesses), bands
  downwards at each level, 3 cycles a point. The old bench waited 0.6 ns after a jump up and read
  band 20 at tt 0.18 % low, which moved the 6.5 GHz choice from band 20 to 21 (entry 18), and at
  ss_cold read the top of the window low, so its margin was 25.0 mV where the settled decks give
  42.8 mV. At ss_cold the three condition decks stop at 2 ps on one band step and are run again at
  1.8 ps (vcolib._run now retries at 0.9 of the step before half of it); that costs ~100 s of the
  245.
- precnt: en low 1.2 ns between windows (was 2), reads 0.8 ns after en falls, 2 ns from power-up;
  the 12 GHz run at 2 ps (was 1.67), the 3 GHz run at 4 ps (was 2: the counter moves only near
  ck's 33 ps edges). Same windows as the rows state.

Figures before and after (same runs):

| figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| vco f_low_ghz (range_low) | 3.861 | 3.863 | 3.517 | 3.517 |
| vco f_high_ghz (range_high) | 7.918 | 7.919 | 7.536 | 7.536 |
| vco overlap_min_pct (band_overlap) | 509.6 | 519.5 | 457.0 | 460.3 |
| vco ck_high_min_frac (ck_rail) | 1.023 | 1.023 | 1.033 | 1.031 |
| vco mmd_err_p1 / p14 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vco fine_min_pct / fine_max_pct | 19.07 / 21.58 | 19.06 / 21.59 | 18.87 / 21.29 | 18.79 / 21.34 |
| vco push_mhz_per_mv | 0.526 | 0.526 | 0.563 | 0.567 |
| vco k_corner | 1 | 1 | 0.9369 | 0.9368 |
| vco precnt_err | 0 | 0 | 2 | 0 |
| vcomm overlap_min_pct (band_overlap_mm) | 340.1 | 339.6 | 256.9 | 262.6 |
| vcomm overlap mapped / transient | 345.8 / 340.1 | 344.9 / 339.6 | 264.9 / 256.9 | 262.6 / 265.7 |
| vcomm map_err_max_pct | 0.19 | 0.22 | 0.52 | 0.55 |
| drift margin_mv (lock_drift) | 74.7 | 73.2 | 25.0 | 42.8 |
| precnt count_errors / gate_offset_errors | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

Bench drift at ss_hot with the settled decks (same date, after): margin_mv -1.5 (signoff/pending
has 0.7 mV from the old bench), least at -40 C 0.665 V, 6.5 GHz - 4/64 on band 12, vctrl 0.1985 V;
122 s of CPU with no stopped deck.

Met caps: precnt at both corners, drift at tt. Missed: vco (5.6 minutes at tt, 6.1 at ss_cold, against 4),
vcomm (3.6 minutes at tt, 4.4 at ss_cold, against 3) and drift at ss_cold (4.1 minutes, of which
~100 s are the three condition decks that stop at 2 ps and run again at 1.8 ps; without that it
would be ~2.5). In bench vcomm the 33 DC decks take ~150 s and the two transient checks ~60 s.
In bench vco what remains is the loaded deck
(36 ns at 7-8 s a ns) and the table (81 ns at ~1.5 s a ns). The mmd counts alone take ~160 ring
cycles at band 31 (2 x 17 + 2 x 30 counted, up to 17 + 30 before the first P = 14 count, and one
period to the first edge of each), and the six ck-rail points need a settled ring for the 0.5 %
load check.

## Bench cost, second pass

CI 05c634f ran bench vco at 4.9-6.5 wall-minutes a corner and vcomm at 2.8-4.0. The caps are now 3.5
CPU-minutes a corner for vco and 2.5 for vcomm at a load like CI's (one bench a core, a load of
about 8). The runs below are `signoff sim signoff/pll.toml BENCH --corner C` on 2026-12-21, at most
two at a time, while the other tracks kept the machine at a load of 5 to 12 on 8 cores (`uptime` at
the start and end of each run). "Before" is commit be334f1, whose benches are those of CI 05c634f,
and "after" is commit 1b71dd4 (vcomm from acb591b, unchanged since). CPU time grows with the load
(the lock deck takes about twice the CPU a simulated ns at a load of 8-12 as at 1), so each pair
below names its loads. The two runs after the change at tt and at ff_cold are the same decks to
within 3 % of simulated time (the second with the table's final waits) and differ by 25-35 % in CPU
at nearly the same load, so a single figure here is good to about a third.

| bench | corner | CPU s before | load | CPU s after | load |
|---|---|---|---|---|---|
| vco | tt | 479 | 7.3-12.4 | 196 / 267 | 9.5-11.1 / 9.2-9.5 |
| vco | ff_cold | 372 | 12.4-7.1 | 207 / 260 | 9.5-10.0 / 9.3-10.3 |
| vcomm | tt | 140 | 7.1-7.6 | 102 | 8.5-8.7 |
| vcomm | ss_cold | 155 | 7.6-4.9 | 114 | 9.6-8.5 |

Every ring deck of bench vco was limited by its largest step, not by the truncation error: 12 ns of
the table deck took 6064 time points at 2 ps and 4681 at 2.6 ps, and the CPU time fell with them. So
the largest lever was the step itself. Each deck now takes period/50 of its fastest point, as the
architecture asks, from frequencies measured earlier in the same call, in place of vcolib.TMAX_MAX
(2 ps) everywhere. The table uses the pilot's band 31 times 1.03 (the pilot reads it within 0.1 %),
the loaded deck the table's band 31 top times 1.01, pushing 1.2 x 5.5 GHz and the tt reference of k
1/0.85 of this corner's point. The steps stay under vcolib.TMAX_STABLE (3.3 ps), because a
mismatched core in bench vcomm stopped once at 4 ps. At tt the decks run at 2.4-3.0 ps, at ff_cold
at 2.7-3.1 ps. The same top point read 0.02-0.03 % lower at 2.6 ps than at 2 ps.

What else changed in bench vco:

- The table counts one cycle a point, not two. At 50 steps a cycle successive single periods agree
  within 0.03 % (band 16 at 0.325 V and band 31 at 0.45 V, tt), a twentieth of the smallest band
  step. A step of one band down waits a count of cycles (2.5 inside a DAC segment, 3 across one) in
  place of 0.4 and 0.9 ns, since vring's time constant goes as 1/I. With a flat 0.4 ns, band 0 at
  0.20 V read 0.13 % high. Band 16 at 0.325 V is now the table's last point.
- The loaded deck starts at band 31 at the top of the window, from the core's operating point there,
  and counts the mmd's periods first. Counting starts at the first fdiv edge after 2 ns, since the
  divider's first period from 0 V is short (15 of 17 cycles, over by 2.5 ns at tt). P steps to 14 as
  soon as the last counted P = 1 period has begun: the P latch closes 7 ring cycles before each
  output edge (spice/mmd.sp), so a period that began before the step still runs at P = 1, the next
  may take either value and is skipped, and the two after it are counted. The old deck waited for
  the last P = 1 period to end, one period more. Band 31 at the top is measured over its last two
  cycles at P = 14, then bands 16 and 0 at 0.45 V and bands 31, 16 and 0 at 0.20 V follow at P = 1,
  as before. Its first point no longer needs the 5.5 ns start (LOAD_START), since band 31's own
  cycles come 24 ns after en.
- The loaded points keep two cycles. Single cycles there read up to 0.1 % off the table, because
  ck's load follows the divider's state, while two read within 0.05 %.
- Pushing runs at its 3 ps step over 12 cycles a level (was six at 2 ps). At 3 ps six cycles moved
  the figure by 7 % between two runs whose vctrl differed by 0.1 mV.

In bench vcomm:

- The DC decks read the current into vring as the load line's own current at vring's mean over
  T_AVG. i(vm) also carries Cv's current, whose trapezoidal estimate alternates by +-4 % from step
  to step once the node has settled (failures-vco.md 23), and it had left up to 0.42 % in the old
  readings. With the new reading 200 ps steps agree with 100 ps within 0.02 %, so the decks take 200
  ps.
- A DC deck that stops at 200 ps runs again with gear at 100 ps. The jump from band 1 to band 30
  stops the trapezoidal rule for seeds 1012 and 1032 at ss_cold at every step tried down to 90 ps
  (failures-vco.md 24). The old bench passed them only at 50 ps, after two stopped runs each.
- The first point of a DC deck follows T_START directly, since its code is applied from the start
  (it waited T_POINT_V, 10 ns, more).
- The transient check runs one deck a window end, so no point waits the 10 ns a mismatched bias
  needs after a vctrl step. It counts two cycles a point, at period/50 of the mapped frequency times
  1.06 (at most 3.3 ps, was 2 ps).

Figures before and after (the same runs as the CPU table, the second tt run for vco). The slow
corner is ff_cold for vco and ss_cold for vcomm.

| figure | row and limit | tt before | tt after | slow corner before | slow corner after |
|---|---|---|---|---|---|
| vco f_low_ghz | range_low, at most 5 | 3.878 | 3.877 | 3.215 | 3.214 |
| vco f_high_ghz | range_high, at least 6.5 | 7.928 | 7.925 | 7.044 | 7.042 |
| vco overlap_min_pct | band_overlap, at least 30 | 501.1 | 501.1 | 513.4 | 512.1 |
| vco ck_high_min_frac | ck_rail, at least 0.9 | 1.021 | 1.021 | 1.022 | 1.018 |
| vco mmd_err_p1 / p14 | mmd_static_p1 / p14, 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vco fine_min_pct / fine_max_pct | | 18.77 / 21.25 | 18.72 / 21.26 | 21.06 / 23.86 | 21.06 / 23.86 |
| vco k_corner | | 1 | 1 | 0.8646 | 0.8641 |
| vco p_osc_mw / p_dig_mw | | 0.957 / 0.111 | 0.957 / 0.103 | 0.871 / 0.127 | 0.871 / 0.129 |
| vco push_mhz_per_mv | | 0.543 | 0.520 | 0.314 | 0.301 |
| vco precnt_err / obuf_err | | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| vcomm overlap_min_pct | band_overlap_mm, at least 30 | 372.8 | 373.2 | 321.6 | 322.1 |
| vcomm overlap mapped / transient | | 372.8 / 381.9 | 373.2 / 380.8 | 321.6 / 330.0 | 322.1 / 332.6 |
| vcomm fine_steps_min | | 4.653 | 4.656 | 4.147 | 4.151 |
| vcomm f_low_max / f_high_min GHz | | 4.094 / 7.690 | 4.095 / 7.692 | 3.704 / 7.294 | 3.705 / 7.286 |
| vcomm map_err_max_pct | | 0.51 | 0.47 | 0.54 | 0.46 |

How close the figures stay: the table's points agree with the old table within 0.05 % at tt and 0.04
% at ff_cold, against band steps of 66-140 MHz (1.0-3.4 % of f), so the overlap moves by a few
points of a step against a limit of 30 % with 440-555 % measured. The range ends move by under 5
MHz, against a margin of 243 MHz for range_low (ss_hot, 4.757 GHz) and 542 MHz for range_high
(ff_cold). The loaded points agree with the table within 0.02 % at tt (0.5 % allowed). The mmd
counts are exact and ck's high level moves by under 3 mV. Pushing moved by 4 % at tt and ff_cold,
within the spread of the 3 ps deck at six cycles (0.517-0.557 over three runs); no row reads it.
p_dig_mw averages two ring cycles of a 17-cycle divider period, so it follows where they fall. In
bench vcomm the overlap moves by under 1 point of 320-440 % and the worst seed and band stay the
same.

At the other corners after the change (same day): benches of 1b71dd4 (vco) and acb591b (vcomm),
every row met.

| bench | corner | CPU s | load | rows' figures |
|---|---|---|---|---|
| vco | ss_cold | 243 | 10.0-8.3 | f_low 3.518, f_high 7.529, overlap 451.4 %, ck 1.027 vdd, mmd 0 / 0 |
| vco | ss_hot | 241 | 8.3-8.2 | f_low 4.757, f_high 8.492, overlap 440.4 %, ck 1.020 vdd, mmd 0 / 0 |
| vco | ff_hot | 228 | 8.2-9.2 | f_low 4.505, f_high 8.387, overlap 554.3 %, ck 1.009 vdd, mmd 0 / 0 |
| vcomm | ff_cold | 95 | 9.9-10.8 | overlap 336.6 % (transient 339.3 %) |
| vcomm | ss_hot | 92 | 10.8-11.2 | overlap 361.2 % (transient 372.0 %) |
| vcomm | ff_hot | 98 | 11.2-9.6 | overlap 435.9 % (transient 456.8 %) |

Bench vcomm is within its cap of 150 s at every corner. Bench vco took 196-267 s of CPU a corner at
loads of 8 to 11, against its cap of 210 s, so it meets the cap only where the load is lower than
here. What remains is mostly the loaded deck (about half the CPU): 160 ring cycles of mmd counts at
the top band and six settled points, at 50 steps a cycle on 3.5 times the core's devices.

## Bench cost, third pass

CI e5cab68 ran bench vco at 5.2 to 5.7 wall-minutes a corner against its cap of 4. At tt the
bench of that commit spent its time like this (deck log times, 2026-12-21, load 5 to 8): pilot
13 s, tuning table 86 s, loaded deck 220 s, gates 16 s, pushing 33 s. The loaded deck carries
3.5 times the core's devices, and 20 of its 29 ns are the divider counts at band 31.

What changed:

- The loaded deck is split in two. One deck counts the divider at band 31 at the top (P = 1,
  then 14) as before. The other visits the five other loaded points at P = 1 and measures its
  first point 3 ns after the start (vcolib.LOAD_START), once the divider's first period from 0 V
  is over. Each deck takes period/50 of its own fastest point, so the second runs at 2.9 ps at tt
  where the single deck ran at 2.4 ps.
- The tuning table runs as two decks, one a window end, and band 16 at 0.325 V comes last in the
  0.20 V deck. Each deck's own start replaces the 3 ns wait of the vctrl step, so the split costs
  no CPU. The 0.20 V deck's step is set for band 31 at the top over 1.10 (the least fine share
  measured is 12.75 %, ss_hot), and a deck with a faster point runs again.
- The decks run on two workers: the two table decks together, then the count deck on one worker
  and the other loaded points, pushing, the gates and the tt reference on the other.
- Every deck but pushing's runs at reltol 3e-3 (vcolib.RELTOL_FAST). Pushing is a 0.2 %
  difference of two frequencies, so it keeps the default.

The runs are `signoff sim signoff/pll.toml vco --corner C`, 2026-12-21. "Before" is the bench of
5e36ea6 (the benches of CI e5cab68), at ff_cold run from a copy of that commit, and "after" is
9189b3e. CPU time grows with the machine's load, so each run gives its load (`uptime` at the start
and end, 8 cores shared by three tracks).

| corner | CPU s before | wall s before | load | CPU s after | wall s after | load |
|---|---|---|---|---|---|---|
| tt | 354 | 372 | 5-8 | 297 | 182 | 5 |
| ff_cold | 360 | 362 | 6-7 | 353 | 201 | 6-7 |

| figure | row and limit | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|
| f_low_ghz | range_low, at most 5 | 3.83 | 3.83 | 3.135 | 3.135 |
| f_high_ghz | range_high, at least 6.5 | 8.171 | 8.171 | 7.239 | 7.243 |
| overlap_min_pct | band_overlap, at least 30 | 536.4 | 535.1 | 558 | 557.1 |
| ck_high_min_frac | ck_rail, at least 0.9 | 1.022 | 1.02 | 1.019 | 1.013 |
| mmd_err_p1 / p14 | mmd_static_p1 / p14, 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| fine_min_pct (F) | none (drift budget 14) | 21.15 | 21.2 | 24.33 | 24.41 |
| kvco_over_n_min / max, MHz/V | none | 191.3 / 215.7 | 191.7 / 215.9 | 216.9 / 243.8 | 217.5 / 243.8 |
| k_corner | none | 1 | 1 | 0.8589 | 0.8588 |
| precnt_err / obuf_err (gates at 1.2 f_high) | none | 0 / 0 at 9.805 GHz | 0 / 0 at 9.805 GHz | 0 / 0 at 8.686 GHz | 0 / 0 at 8.691 GHz |
| p_osc_mw / p_dig_mw | none | 0.685 / 0.105 | 0.684 / 0.107 | 0.897 / 0.111 | 0.896 / 0.109 |
| push_mhz_per_mv | none | 0.5899 | 0.5898 | 0.3342 | 0.3522 |

How close the figures stay: at tt the 64 table points of the two runs differ by 131 ppm at the
median and 514 ppm at most (band 6 at 0.45 V), and the 32 Kvco values by 0.28 % at most. The
0.45 V deck is the same deck as before but for the tolerance, so that is what reltol 3e-3 moves
with one cycle a point. Against band steps of 70 to 148 MHz (1.0 to 3.4 % of f) it is a twentieth
of the smallest step or less, so the overlap moves by about one point of 535 % against its limit of
30 %. The range ends did not move at the printed resolution, and their margins are above 200 MHz.
The loaded points agree with the table within 0.07 % (0.5 % allowed), the divider counts are exact
and ck's high level moved by 1 mV. Pushing ran the same deck at the default tolerance.

At ff_cold the table points differ by 123 ppm at the median and 553 ppm at most (band 31 at
0.45 V, so f_high moved by 4 MHz against a margin of 743 MHz), Kvco by 0.32 % at most, and
ck's high level fell by 4 mV (0.745 V at band 0 at 0.45 V, limit 0.9 vdd = 0.662 V). Pushing read
0.3522 where it read 0.3342, 5 % apart at the default tolerance in both runs, within the spread
that the second pass gives for this deck (0.517-0.557 over three runs at tt); no row reads it.
At ff_cold the deck of the five loaded points stopped once at 3.3 ps during its start and passed at
2.97 ps (doc/dev/failures-vco.md, 25).

At ss_hot, where the fine share is least, the new bench (9189b3e, the same run command, load 5)
took 283 CPU-s and 159 s of wall time with no deck run twice. Band 31 read 7.699 / 8.682 GHz at
the window's ends, a share of 12.8 %, so the 0.20 V deck's step (set for 8.13 GHz) held. Its rows:
f_low 4.767 GHz, f_high 8.682 GHz, overlap 437 %, ck 1.022 vdd, mmd 0 / 0 (on 55ec0f1 the old
bench read 4.770, 8.683, 439.9 % and 1.023 vdd, doc/dev/drift-notes.md).

The other two corners ran on 9189b3e as well (same command, load 3 to 6), with every row met:

| corner | f_low GHz | f_high GHz | overlap % | ck high / vdd | mmd P1 / P14 | fine min % | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 3.416 | 7.7 | 499.2 | 1.026 | 0 / 0 | 21.85 | not kept | 218 |
| ff_hot | 4.555 | 8.727 | 568.1 | 1.009 | 0 / 0 | 18.81 | 334 | 186 |

The ss_cold run's command.log was cleared by the next run, so its wall time is that of the
signoff sim call and whether a deck ran twice there is not known. At ff_hot none did.

The wall time fell to 0.49 (tt) and 0.56 (ff_cold) of what it was, to 3.0 and 3.4 minutes, at a
load under which the old bench took 362-372 s (CI e5cab68: 312-342 s). The CPU time fell by only 16
% at tt and 2 % at ff_cold: the reltol saving is small on these decks, and the split loaded deck
pays 3 ns of start for its second half. So the bench meets its cap of 4 wall-minutes where its
second worker finds a core. On two cores shared with another bench it does not, since its CPU time
there would still be 4.4-5.6 minutes a corner (e5cab68's times scaled by 0.84-0.98). What is left
is mostly the divider counts at band 31 (about 120 CPU-s at tt): 2 ns of start, two periods at P =
1, one that may take either P, and two at P = 14, all on the loaded path at 50 steps a cycle.

## Ring tables for the logic testbench

tests/cases/ring_{tt,ss_cold,ff_hot}.csv were regenerated on 2026-12-21 with
`python3 benches/ring_table.py tt` (benches of commit 9e8b1ad) and
`python3 benches/ring_table.py ss_cold ff_hot` (commit 89b6720, the same sweep), each a
`signoff sim` of the script's own one-bench configuration. The sweep now visits the 32 bands
downwards at each of the five vctrl levels with vcolib.settle_time, 3 cycles a point, in one run
(228 ns simulated, ~5 minutes of CPU a corner; ff_hot 295 s). The tables replace those of commit
289bb99, which had Kvco ~1.5 GHz/V:

| corner | f at band 0, 0.20 V | f at band 31, 0.45 V | Kvco over the bands | monotonic in band |
|---|---|---|---|---|
| tt | 3.864 GHz | 7.917 GHz | 3.33-5.07 GHz/V | yes, all five levels |
| ss_cold | 3.521 GHz | 7.535 GHz | 2.99-4.78 GHz/V | yes |
| ff_hot | 4.457 GHz | 8.337 GHz | 3.58-5.10 GHz/V | yes |

The ends agree with bench vco's own table at the same corners within 0.1 %.
