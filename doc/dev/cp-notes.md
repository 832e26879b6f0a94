# Charge pump: design notes

spice/cp.sp is a current-steering pump. One UP source and one DN sink are always on, and single
slvt switches steer each into vctrl (up = 1, dn = 1) or into the dump. A dump loop holds the dump at
vctrl by trimming DN, so DN equals UP at the drain voltage vctrl, the output devices being their
own replica (design review R3). The 4-bit code sets the UP current through a DAC on bias's pump
reference (doc/dev/bias-notes.md), and the reference chain is sized so that UP stays within 4 % of
nominal at every mismatch seed (design review R21).

## Ports

| Port | Use |
|---|---|
| up, upb, dn, dnb | from the pfd, complementary pairs |
| icp3..icp0 | the code, MSB first; code 0 is the smallest current |
| ibp | bias's pump reference, the gate of its degenerated pass device |
| ibn | not used by the pump |
| vctrl | the output |

## Current chain and code

Only two mirror stages sit between bias's V/R loop and the output. The first is the code DAC, six
NMOS segments on ibp, each a copy of bias's pass device at its current density: the same device
and length, an rvt switch of 1/16 of its fins in its source and a resistor of 3.58 MOhm / fins x
rfac below the switch, 0.14 V. With that degeneration a mV of threshold offset moves a segment's
current by about 0.6 % instead of 3 %. The segments sum into the pb diode. The second stage is the
pb diode (27648 rvt fins at l=168n) into the UP source (13824 fins, the same device).

The code multiplies rather than adds, because binary weights cannot give 6:1 in steps of 20 %:

    UP ~ Iref x (1 + 0.152 b0 + 0.326 b1) x 2.90^b3 x 1.70^b2 x 1/2

The last factor is the UP source's fins over the diode's, and the cascoded source gives about 0.93 of
it. Bits b0 and b1 add segments of 155 and 334 fins to the 1024-fin base. Bit b3 adds a segment of
1945 fins and, through two switches in series, copies of the b0 and b1 segments at 1.90 times
their fins (295 and 635), so b3 multiplies the whole sum by 2.90. Bit b2 switches 41 % of the pb
diode out (11412 of 27648 fins, a PMOS rvt switch in its drain), so the UP source runs at 1.70
times the density. No decoder and no inverter are needed. The ideal table spans 7.3 with steps of
15.2 % and 11.4 %, and the circuit gives 7.0 at tt and 6.4-7.1 over the corners.

| Code | UP at tt (uA) | Code | UP at tt (uA) |
|---|---|---|---|
| 0 | 19.71 | 8 | 56.16 |
| 1 | 22.64 | 9 | 64.50 |
| 2 | 26.02 | 10 | 74.09 |
| 3 | 28.95 | 11 | 82.38 |
| 4 | 33.25 | 12 | 94.37 |
| 5 | 38.19 | 13 | 108.3 |
| 6 | 43.87 | 14 | 124.2 |
| 7 | 48.79 | 15 | 138.0 |

Bench pump at tt, vctrl 0.325 V (`signoff sim signoff/pll.toml pump --corner tt` on 1ce3a76,
2026-12-22). model/loopmodel.py's ICP_NOM holds this table, and logic/rtl/trim_pkg.sv was
regenerated from it (Q 14). `signoff sim signoff/pll.toml logic` then gave failures = 0.

## Matching

The pb diode and the UP source run in weak inversion at every code, where a fin's offset costs
about 1/(n kT/q): 33 /V at tt and 45 /V at -40 C. Only fins help there, and leakage at ff_hot caps
them: the diode's Vsg, which is also its Vsd, falls as the fins grow, and at 1.6 nA a fin an lvt
diode at l=42n sat at 20 mV and its table collapsed (doc/dev/failures-cp.md). pmos_rvt leaks
about five times less a fin than pmos_lvt, and l=168n halves the current a fin again. With 13824
fins the diode sits at about 0.11 V at ff_hot, code 0, and the cascode below holds the UP source
at a similar Vsd, so their ratio still holds there. In weak inversion the gate capacitance stays
small (0.033 fF a fin): the pb node carries about 1.4 pF and settles with about 1.2 ns at code 0,
ss_cold.

Shares of the UP sigma at code 8, 0.325 V, ss_cold, with only one group mismatched (dev runs of
icpmm's decks, 2026-12-22):

| Group | Sigma (%) |
|---|---|
| pb diode and UP source | 0.71 |
| bias's pass device | 0.37 |
| pump loop amplifier (pair and loads) | 0.29 |
| code DAC segments and switches | 0.19 |
| beta multiplier (the amplifier's tail) | 0.15 |
| cascode, DN side and dump loop | 0.12 |
| all, bench icpmm | 0.93 |

## UP source, cascode and compliance

Between the UP source and the switches sits a self-cascode: slvt at l=21n with 432 fins and its
gate on pb. Its lower threshold places the UP source's drain about 0.12 V under vdd at every
corner and code, which is close to the pb diode's own Vsd, and it leaves the cascode 0.1 V at
vctrl = 0.45 V and vdd = 0.665 V. It does two things. The UP current moves by under 1 % over the
0.20-0.45 V window (3.3 % at ss_hot), and the switches see the cascode's drain (about 25 fF) in
place of the UP source's (about 0.5 pF). Without it, su carried the dump's offset from vctrl into
vctrl at every pulse, several fC, and pfdcp read 60 ps (doc/dev/failures-cp.md). A cascode of 216
fins left the UP source in triode at ss_hot, code 15.

## DN side and the dump loop

DN is a copy of pb (Nnc, rvt at l=42n, 0.40 Icp) into the nb diode, less the loop's trim. The
dump loop compares the dump with vctrl in a PMOS pair (128 slvt fins, tail Icp/8 from pb) into a
diode load with a cross-coupled pair at 2/8 of the diodes (gain x1.33), whose dump-side diode is
mirrored 4:1 into the trim Ntr. It is proportional, so the dump sits a few mV from vctrl (sigma
4-7 mV over the seeds). The loop devices are eight to sixteen times the first cut's fins, for that
offset. Cdump is 0.66 pF. With the cascoded UP source the dump node no longer has the UP source's
output conductance across it, which doubled the loop gain. The smaller cross-coupled ratio and
the larger Cdump give 67 degrees nominal and 50 at the worst seed checked (ss_cold, dev AC runs,
2026-12-22).

## Corner tracking

The trim measures Kvco only, so Icp x R1 must hold over the corners by itself. UP at code 8
against tt's 56.16 uA scaled by (vdd/0.7)/rfac (bench pump on 1ce3a76): ss_cold -0.5 %, ss_hot
-3.3 %, ff_cold 0.0 %, ff_hot -0.1 %. The first cut's four stages gave -10 % and +17 %, and its
cascoded DAC -3.6 % and +7.6 %. The degenerated segments hold their ratio to the pass device
within 1 % over the corners, and the cascode holds the UP source at the diode's Vsd. What is left
at ss_hot is the loop's static error and the diode at low Vsg.

## Results

Runs of `signoff sim signoff/pll.toml BENCH --corner C`, 2026-12-22, on 1ce3a76 (pump, icpmm,
refspur) and bd6f484 (pfdcp and loop, the same cells and pfdcp with its later reset). The machine
was shared with other runs, and CPU times are each bench's own line.

| Bench, figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| icpmm, icp_err_max_pct | 2.069 | 2.439 | 1.981 | 2.502 | 1.765 | 4 |
| icpmm, icp_step_seed_max_pct | 15.87 | 16.35 | 15.52 | 16.18 | 15.32 | 20 |
| icpmm, icp_nonmonotonic | 0 | 0 | 0 | 0 | 0 | 0 |
| icpmm, dn_err_max_pct | 2.211 | 2.605 | 1.979 | 2.626 | 1.869 | |
| icpmm, icp_sigma_pct (code 8) | 0.783 | 0.928 | 0.765 | 0.919 | 0.678 | |
| icpmm, icp_span_seed_min | 6.945 | 7.045 | 6.395 | 7.056 | 6.465 | |
| icpmm, CPU (s) | 91 | 113 | 47 | 115 | 69 | 180 |
| icpmm on 5990714, CPU (s), same figures | 112 | 131 | 47 | 119 | 67 | 180 |
| pump, icp_span | 7.002 | 7.114 | 6.436 | 7.128 | 6.52 | >= 6 |
| pump, icp_step_max_pct | 15.11 | 15.36 | 14.98 | 15.18 | 14.78 | 20 |
| pump, pfd_overlap_ps | 26 | 30 | 35 | 21 | 21 | 45 |
| pump, missing_edge_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| pfdcp, spe_ps | 8.267 | 10.62 | 10.46 | 10.49 | 6.946 | 20 |
| pfdcp, CPU (s) | 164 | 205 | 169 | 164 | 182 | |
| refspur, ref_spur_dbc | -70.68 | -63.69 | -74.35 | -76.34 | -69.15 | -35 |

Before this work (main at 6cfcf23) the worst seeds of the review's draw were -72 % and +110 % at
tt. The first cut's pfdcp read 7.5-11.7 ps and refspur -69 to -81 dBc (CI 57d2ac5).

The worst seeds are 1007 (code 15, 0.45 V, +2.1 to +2.5 %) and 1032 at ss_hot. The worst steps
are those from code 7 to 8 (seeds 1026, 1031), where b3 replaces the low segments and b2 puts the
diode segment back.

The loop bench takes the seeds of largest and smallest UP at each corner's trimmed codes into bw,
peaking and the gain error (part spread of benches/blocklib.py). Its command exits with an error
at every corner on main 6cfcf23 as well: the lock-time model finds N = 26 out of the bands' reach
at tt, ss_hot and ff_hot, and the lock point for 6.25 GHz lies above 0.45 V at ss_cold (0.4685 V)
and ff_cold. The figures below are read from the bench's log before it stopped:

| Loop, bd6f484 | tt | ss_hot | ff_hot | tt on 6cfcf23 |
|---|---|---|---|---|
| seeds of largest and smallest UP | 1007, 1003 | 1018, 1032 | 1018, 1003 | - |
| bw_min_mhz | 9.595 | 9.559 | 10.01 | 9.45 |
| bw_max_mhz | 11.8 | 11.04 | 11.36 | 11.38 |
| peaking_db | 0.983 | 1.366 | 0.987 | 0.991 |
| gain_err_max_pct | 9.148 | 8.534 | 5.618 | 10.32 |
| rj_int_ps | 3.429 | - | - | 3.463 |
| frac_spur_dbc (stretch) | -35.31 | -32.22 | -34.48 | -39.64 |

The stretch row frac_spur lost 4 dB at tt against 6cfcf23: the dump loop's slower response and the
larger Cdump change the gain curve near zero. The pump's linearity (design review R23) is the next
piece of work on this cell.

The pump's own start from zero, the pump bench's start deck and the reset time of pfdcp are in
doc/dev/pump-notes.md.

## Attempts on loop_gain_budget

Attempts 1 and 2 were made on the first cut's pump (four mirror stages, then cascoded).


1. Filter re-centred with R1 4 kOhm (earlier work, before these notes): 22.6 to 20.2 % at ff_hot.
2. Cascoded code DAC: 20.2 to 12.74 % at ff_hot (`signoff sim signoff/pll.toml loop --corner
   ff_hot`, 2026-12-21). The worst corner was then 12.74 % (ff_hot), then 9.117 % (ss_cold).
3. The present pump (two stages, degenerated DAC): 5.618 % at ff_hot and 9.148 % at tt with the
   seeds of largest and smallest UP included (bd6f484, above).

## Fractional spur (stretch)

The runs in this section and the next were made on the first cut's pump (spice/cp.sp of
aa1ecf0), before the matching work.


The bend of the gain curve at zero comes from the dump loop. During a DN pulse the UP current runs
alone into the dump, and the loop's pair, which has an input range of a few nVt, swings the trim
within tens of ps, so DN rises during the pulse. We tried holding the trim while either pulse is
on: two slvt switches in series (one opened by dn, one by up) passed vi to Ntr's gate, Ntr's own
gate held it, and half-size dummies on the switched nodes took back the switches' channel charge.
It straightened the long pulses but made the spur worse, so spice/cp.sp keeps the loop as it was.

Net charge of one reference cycle against the fb - ref offset, code 9, vctrl 0.325 V, from
blocklib.gain_curve run on its own (dev runs, 2026-12-21, not a bench):

| Variant | Corner | -400 ps (fC) | +400 ps (fC) | -20 ps (fC) | +20 ps (fC) |
|---|---|---|---|---|---|
| no hold (loop bench, vctrl 0.312 V) | tt | -35.27 | +26.58 | -1.421 | +1.384 |
| no hold, Cdump x4 (1.32 pF) | tt | -34.09 | +26.06 | -1.428 | +1.384 |
| trim frozen (1 kOhm, 100 pF on Ntr's gate) | tt | -24.07 | +24.61 | -1.437 | +1.391 |
| hold, 1-fin switches, 1-fin dummies | tt | -20.90 | +24.78 | -1.254 | +1.544 |
| hold, 2-fin switches, 1-fin dummies | tt | -24.36 | +24.35 | -1.578 | +1.297 |
| no hold (loop bench) | ff_hot | -50.23 | +36.76 | -2.026 | +1.944 |
| hold, 2-fin switches, 1-fin dummies | ff_hot | -34.89 | +34.22 | -2.286 | +1.832 |
| hold, 2-fin switches, 1-fin dummies | ss_cold | -18.79 | +18.74 | -1.178 | +0.990 |

The 2-fin form is the one run in the loop bench. A larger Cdump alone does little, because even 20 mV at
the dump swings the pair. Full-size dummies cancel twice the charge that a switch leaves on
Ntr's gate, so DN came out 13 % low during a pulse. With 2-fin switches and 1-fin dummies the
long pulses match within 2 % at every corner run. Near zero, counted from the charge at 0 ps, a
20 ps DN pulse carries 12 to 17 % more charge than a 20 ps UP pulse (10 % at tt without the
hold).

## Attempts on frac_spur

1. Cdump x4 (dev run, tt): -400 ps gave -34.09 against +26.06 fC (no hold: -35.27 against +26.58).
   Not kept.
2. Trim hold with 2-fin switches and half-size dummies: long pulses symmetric (table above), but
   `signoff sim signoff/pll.toml loop --corner tt` (2026-12-21, spice/cp.sp of aa1ecf0 plus the
   hold) gave frac_spur_dbc = -34.09 against -35.38 without it. The lines moved to 3.91 MHz at
   22+1/64 and 22+63/64 (-34.39 and -34.09 dBc). The gain curve there was -1.576, -0.035 and
   +1.298 fC at -20, 0 and +20 ps, so the kink within 20 ps of zero (77 uA of slope on the DN side
   against 67 uA on the UP side) now sets the spur. gain_err_max_pct was 7.452 (7.447 without).
   Not kept. The short-pulse kink is most likely the switches' kicks on Ntr's gate, which would
   not settle within a 30-50 ps pulse (not checked apart). A hold that takes no charge from the trim node (for example a
   replica sink that takes UP's current in the dump during a DN pulse) is the next step.
