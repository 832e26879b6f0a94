# Logic notes

The control logic of the synthesizer is `pll_ctrl` (logic/rtl). It drives the analog core's
digital interface of spice/pll.sp and takes its settings over APB3. Most of it runs on the
250 MHz reference: the registers (`regs`), the sequencer (`seq`), the ring counter shared by the
band search and the trim (`ringcount`, `bandsearch`, `pumptrim`) and the lock detector
(`lockdet`). The modulator (`mash111`) runs on fdiv and takes its settings through `fdivload`.
model/calib.py replays every decision of this logic in Python, with the same numbers, and the
event model of start-up reads it from there.

## Ports of pll_ctrl

| Port | Dir | Width | Use |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference, clocks the logic and the APB bus |
| presetn | in | 1 | APB reset, active low, resets every domain |
| psel, penable, pwrite, paddr, pwdata | in | 1, 1, 1, 8, 32 | APB3 slave |
| prdata, pready, pslverr | out | 32, 1, 1 | APB3 slave, no wait states; pslverr on a refused write |
| band | out | 5 | band DAC code |
| icp | out | 4 | pump code |
| p | out | 4 | divider word, ratio - 16 |
| hold, vsel | out | 1, 2 | filter preset (vsel 00 vlo, 01 vmid, 10 vhi) |
| pfd_en, osc_en, cnt_en, out_en | out | 1 each | PFD, ring and bias, prescaler, output gate |
| fdiv, c16, q | in | 1, 1, 4 | divider output, prescaler wrap and count |
| vhi, vlo | in | 1 each | vctrl above 0.6429 vdd (0.45 V) or below 0.2857 vdd (0.20 V), from vwin's comparators, latched at the rising ref_clk edge |
| error | out | 1 | any error flag set |

## Register map

Byte addresses, 32-bit registers. A field not listed reads 0.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | RATIO | rw | NINT [12:8], NFRAC [5:0] | 22, 16 |
| 0x04 | MODE | rw | FRAC [0]: 0 integer, 1 fractional; ORDER [5:4]: 1 first order, 2 MASH 1-1, 0 or 3 MASH 1-1-1 | 1, 0 |
| 0x08 | SEED1 | rw | [17:0] | 1 |
| 0x0C | SEED2 | rw | [17:0] | 0 |
| 0x10 | SEED3 | rw | [17:0] | 0 |
| 0x14 | OVERRIDE | rw | BAND [4:0], BAND_EN [8], CODE [19:16], CODE_EN [24] | 0 |
| 0x18 | STATUS | ro | STATE [3:0], LOCKED [4], BAND [12:8], CODE [19:16] | |
| 0x1C | ERROR | rw1c | REFUSED [0], CALIBRATION [1], LOCK [2] | 0 |

NINT and NFRAC share one register, so a ratio changes in a single write. A RATIO write with NINT
outside 20..26, or NINT 26 with NFRAC above 0, is refused in either mode. The old value stays,
pslverr is asserted for that access and REFUSED is set. In integer mode NFRAC is kept but not
used. ORDER reads back as written, and 0 selects MASH 1-1-1 as 3 does, so software that writes
MODE = 1 still gets the third order (doc/dev/modes-notes.md). The error flags stay set until a 1 is
written to them. The seeds take effect at the next
load of the modulator, and the overrides at the next restart. With BAND_EN the band search is
skipped, and with CODE_EN the Kvco count and the trim are skipped.

STATE values: 0 BIAS, 1 BAND, 2 TRIM, 3 CLOSE, 4 LOCK, 5 LOCKED, 6 STEP, 7 FAIL.

## Sequence

Times are reference cycles (4 ns). out_en stays low until lock.

| Step | State | What happens | Cycles |
|---|---|---|---|
| 1 | BIAS | osc_en = 1, hold = 1, vsel = vmid | 50 |
| 2 | BAND | five binary steps and at most one neighbour window, each 4 settling, 16 counted, 3 to read and 3 of hand-off | 130 or 156 |
| 3 | TRIM | vsel = vlo, 100 settling, 75 counted, 3 to read, then vhi likewise, with 2 of hand-off each | 360 |
| 4 | TRIM | pump code, one threshold a cycle, and the hand-offs to CLOSE | code + 5 |
| 5 | CLOSE | vsel = vmid for 100, then the close request; hold falls and the modulator starts at an fdiv edge | 100 + 3 to 4 fdiv edges |
| 6 | LOCK | 32-cycle windows until four in a row hold exactly 32 fdiv edges | 128 or more |
| 7 | LOCKED | out_en = 1 | |

From a restart to the close request the logic takes 26 cycles a band window, 360 for the Kvco
counts, code + 5 for the trim and its hand-offs, and 100 at vmid (calib.cycles_to_close, checked
against the RTL on every calibration of the testbench). With both overrides it is 100 cycles.

A restart goes back to BAND with the output gated and takes the registers again. It follows a
loss of lock, a failed attempt (the band out of reach, a count at vhi not above the count at vlo,
or no lock within 64 windows), a RATIO write that is not a small step, and a MODE write that
changes the modulator's setting (integer, or the order in fractional mode). Three failed attempts in a row stop the sequencer in FAIL with CALIBRATION or
LOCK set, hold high and out_en low. It stays there until the next register write. A RATIO write
while LOCKED that moves the ratio by at most 4/64 in the same mode is a small step. The new
ratio and the seeds are loaded at an fdiv edge with the loop closed, and out_en stays high.

## Windows and counts

The ring count of a window is 16 (c16 rising edges) + q_end - q_start. precnt is never cleared,
so `ringcount` reads q and its own wrap counter at the end of the previous window and again
3 cycles after cnt_en falls. cnt_en is high for exactly 16 or 75 cycles. Everything is compared
in integers in 1/64 units, with R = 64 NINT + NFRAC (NFRAC taken as 0 in integer mode).

- Band search keeps a bit when 4 n <= R (64 n against 16 R). The pick is compared with its upper
  neighbour by |4 n - R|, and a tie keeps the lower band. The neighbour's count is the last
  step's when that step refused its bit, and a fresh sixth window otherwise.
- The search fails when it ends on band 31 with 128 n < 31 R, or on band 0 with 128 n > 33 R,
  which is more than 1/32 of the target (about one band step) away.
- The trim's code is the number of thresholds k with 64 d 2^Q <= XQ[k] R, where d = n_hi - n_lo.
  XQ[k] = round(X_TRIM[k] 2^Q) with Q = 15, in logic/rtl/trim_pkg.sv. That package is written by
  logic/gen/trim_pkg.py from model/loopmodel.py, and the bench fails when the committed copy
  differs from what the generator writes. Q = 15 is the smallest Q at which every count
  difference up to 4095 at every allowed ratio picks the same code as the real thresholds.
- Lock needs four windows in a row with exactly 32 fdiv edges. Once locked, a window off by 2 or
  more, or two windows in a row off by 1, is a loss, and so are 64 reference cycles in a row
  with vhi or vlo set (next section).

## vctrl's window

The count rule alone misses a loop that holds its ratio with vctrl outside 0.20-0.45 V, where the
pump's compliance and the drift budget no longer hold. A ring that drifts 15 % slow at the tt
table's band 10 does exactly that, near 0.54 V (design review R27). vwin compares vctrl with
0.6429 and 0.2857 of vdd at every rising reference edge and holds vhi and vlo until the next one.
lockdet takes them through two flops (the first on the falling edge, half a period after vwin
latches) and, while locked, counts the samples in a row with either set. The 64th is a loss, and
seq restarts at the band search with the output gated, as for a loss by the count. Before lock
nothing is counted, so a start with vctrl outside the window runs into the 64-window timeout as
before.

The count of 64 comes from the loop's own response in the event model
(`acquire.window_run`, tests/test_acquire.py), on the three ring tables with lf.sp's filter at
each corner's R and C factors, pump gain x0.8 to x1.2 and N = 20, 22 + 16/64 and 26. The MASH
ripple on the sampled vctrl stays within 6 mV, so it never reaches a window edge that the drift
bench keeps at least 20 mV away. A reference phase step of 3.9 ns, nearly a whole period, throws
vctrl 0.12 to 0.18 V off and keeps it more than 20 mV from its lock point for at most 22 samples
(ff_hot, gain x0.8). More than 5 mV away, which covers a comparator 15 mV off at the worst seed,
it stays at most 47 samples. A step of a whole period or more slips a divider edge, which the count
rule already judges. 64 samples (256 ns) therefore never trip on the loop's response, while a real
drift out of the window stays out and is caught 256 ns after it crosses.

## Clock domain crossings

| Signal | From | To | How |
|---|---|---|---|
| c16 wrap count (8 bits) | c16 | ref | two flops, read only while counting is stopped |
| q (4 bits) | ring (precnt) | ref | two flops, read only while counting is stopped |
| fdiv edge count (8-bit Gray) | fdiv | ref | first flop on the falling ref edge, second on the rising edge |
| vhi, vlo | vwin, latched at the rising ref edge | ref | first flop on the falling ref edge, second on the rising edge |
| close request | ref | fdiv | two flops, sets running at an fdiv edge |
| running | fdiv | ref | two flops |
| load toggle and settings | ref | fdiv | toggle through two flops, settings held still until acknowledged |
| load acknowledge | fdiv | ref | two flops |

The lock detector's first synchroniser flop runs on the falling reference edge. In lock the fdiv
edges sit on the rising reference edge, within the modulator's pattern of about 0.3 ns, so
sampling half a period away keeps the count exact. The c16 and fdiv domains release reset
without a synchroniser, which is safe because neither clock runs until the ring is on, 50 cycles
after reset. hold, pfd_en and out_en are gates of the close request (ref) and running (fdiv).
Only one of the two moves at a time, so they do not glitch, and out_en is low whenever hold is
high. mash111 has no reset, so pll_ctrl shows P = 6 until the first fdiv edge.

Yosys 0.69 (`read_slang`, `synth -top pll_ctrl`, run by hand on ede8925, not a bench) maps
pll_ctrl to 4327 generic cells with 571 flops, ten more than before the window rule (4254 and 561
on ef419d1). Most of the logic is the trim's one 19 x 11-bit multiplier.

## Preset wait

pumptrim waits 100 reference cycles (400 ns, SETTLE) after each preset change before the Kvco
window opens, 101 cycles from the vsel change to cnt_en. The wait must cover five time constants
of the preset's settling at the slowest corner, with tau = preset_settle_ns / ln 100 from the pump
bench (C1 from 0 V to 1 % of vmid). Those figures are kept in tests/cases/preset_settle.csv.
With the 1 kOhm ladder of spice/lf.sp the slowest corner is ss_cold at 332.2 ns, so five time
constants are 360.7 ns. The 4 kOhm ladder before took 629.7 ns there, and the same wait left
6.6 % of the vmid-to-vlo step and 4.2 % of the vlo-to-vhi step at the window's start (transients
of lf at ss_cold, run by hand on the pump bench's deck on ef419d1). The Kvco count then read 3.3
to 3.6 % low in the event model (doc/dev/event-notes.md).
Lengthening the wait to 171 cycles would have cost 0.57 us of lock time, while the faster ladder
costs nothing in lock and leaves the presets and the leakage as they were.

Note that the preset's first step in the trim, vmid to vlo, settles more slowly than the bench's
0 V to vmid. Near vlo the 96-fin PMOS gate is nearly off and the 8-fin NMOS gate carries C1
alone. A transient of lf at ss_cold (run by hand on the pump bench's ss_cold deck on b43e4d5)
reaches 1 % of the vmid-to-vlo step at 613 ns and leaves 0.94 % on average over the vlo window,
which reads Kvco about 0.5 % low. At tt it reaches 1 % in 243 ns, and the vlo-to-vhi step at
ss_cold in 253 ns.

## Changes to the first cut of the calibration

model/calib.py carries these, and the event model reads them there.

- The sixth window counts the upper neighbour when the last binary step kept its bit. When that
  step refused its bit, its trial was the upper neighbour, so only band 0 (no bit ever kept) needs
  a sixth window. The search is 5 or 6 windows, never more than the first cut's six.
- A search that ends on band 31 fails only when it is more than 1/32 below the target, and on
  band 0 only when more than 1/32 above it. The first cut failed band 31 on any shortfall, which
  would refuse targets just above the top band's middle that the fine range still reaches.
- Each count is read 3 cycles after cnt_en falls, for the two-flop synchronisers. With the
  hand-offs between the blocks a band window costs 26 cycles and a Kvco window 105.
- The lock detector's first window starts when the detector is enabled after the loop closes.
- A loss of lock after lock restarts with the failed-attempt count cleared, so only failures
  without a lock in between end in FAIL.
- RATIO holds NINT and NFRAC together. A MODE write that leaves the modulator's setting as it is
  does nothing: the same value, ORDER 0 after 3 or the other way round, or a new ORDER while FRAC
  is 0 (the new order is taken at the next restart).

## Testbench (logic/tb/tb_pll_ctrl.sv)

tb_pll_ctrl closes pll_ctrl around logic/tb/core_model.sv, a behavioural core stepped every
250 ps with exact event times inside each step. The ring frequency is f(band, vctrl) interpolated
from tests/cases/ring_<corner>.csv. A tri-state PFD on ref and the divider drives a pump of
ICP_NOM[code] into lf.sp's filter at rfac = cfac = 1 (R1 4 kOhm, C1 45 pF, C2 1.41 pF). The
divider counts 16 + p ring cycles, precnt counts while cnt_en is high, and hold forces the presets
(0.2994, 0.464 and 0.6273 of vdd) at once. vhi and vlo compare vctrl with the window at each
rising reference edge, and the testbench can make them read out of the window for a set number of
samples (kick_high, kick_low) whatever vctrl is.

The ring tables are written by benches/ring_table.py (see its docstring for the command). It runs
the vco bench's own deck through benches/vcolib.py at 32 bands and 5 control voltages from 0.20 to
0.45 V, over 3 ring cycles a point. The drift track is redesigning the ring, so the tables name
the commit they came from in their first line and will be regenerated.

The cases below run in this order in one simulation, under Verilator and under Icarus.

| Case | Checks |
|---|---|
| reset | no X or Z at any output during and after reset, reset values, register defaults |
| cold start | 20, 22 + 16/64 and 26 on each of the three tables: lock, out_en, 1024 reference cycles hold N x 1024 ring cycles within 8 |
| steps | 1/64 and 4/64 closed-loop with no window counted and out_en high throughout; 5/64 and then 26 restart with out_en low at once, then lock |
| refused writes | 0, 19 + 63, 27, 31 + 63, 26 + 63, 26 + 1 in mash3 and the first five in integer mode, while locked: pslverr, old value kept, REFUSED set and cleared by writing 1, lock kept |
| mode change | mash3 to integer and back: restart with out_en low, lock at the right ratio |
| order change | 22 + 17/64 from MASH 1-1-1 to MASH 1-1, first order, ORDER 3, integer with ORDER 2, first order and the reset value: each restarts with out_en low and locks at the right ratio, MODE reads back, the modulator runs the order, and P's swing over 1024 cycles stays inside the order's own and reaches past the lower order's; a 4/64 step in each order stays closed-loop; ORDER 0 after 3 and ORDER 1 while integer do not restart |
| loss of lock | ring drifting to 0.85 and to 0.75 of its speed over 4000 cycles: loss by vctrl's window (vhi), relock on a higher band; drifting back to full speed: loss by the window (vlo), relock on the first band |
| window | vhi read out of the window for 63 samples, and 63 then one inside then 63 with vlo: lock kept; vlo for exactly 64: loss by the window, relock on the same band |
| edge step | lock point drifted to 0.43 V, then the divider 8 ring cycles (1.4 ns) late: vctrl above the window for 1 to 63 samples in a row, lock kept |
| overrides | band and code from the registers: lock with no window counted |
| out of reach | ring at half speed and N = 26: three searches, FAIL, CALIBRATION set, error high, then 5000 cycles with no window counted; a RATIO write restarts and locks |
| throughout | out_en never high while hold is high, P always in 1..14 |
| preset wait | the cycles from each vsel change in TRIM to cnt_en (PRESETWAIT lines), checked by logic/tb/check_wait.py against five time constants of tests/cases/preset_settle.csv's slowest corner |

logic/tb/check_calib.py then reads the testbench's log. For every calibration it replays the
band search and the trim from the counts the logic measured and must get the same band, code and
pass or fail. It also checks that the logic's result is one that calib.py reaches from the same
ring table over every counter phase. A window counts floor(f W T) or one more, so a decision one
count from a tie can go either way, and such cases are printed as info lines.

## Results

`signoff sim signoff/pll.toml logic --out /tmp/logic/logic_final` on c4e77ff, 2026-12-22:
`failures = 0` with no listed misses, in 72 s of wall time and 99 s of CPU time, on cores shared
with other runs.

| Part | Verilator | Icarus |
|---|---|---|
| tb_mash111 W 6 | 326 checks, 0 failed | 326 checks, 0 failed |
| tb_mash111 W 18 | 326 checks, 0 failed | 251 checks, 0 failed (no 2^19-edge means) |
| tb_pll_ctrl | 252 checks, 0 failed, no listed misses | 252 checks, 0 failed, no listed misses |
| calibrations against calib.py | 36 compared, 0 failed | 36 compared, 0 failed |
| preset wait | 101 cycles (404 ns) against 360.7 ns at ss_cold | the same |
| d_cosim (ngspice) | 49 of 49 cycles match, 5.00 ps from fdiv to P | |

The cold starts lock as follows under both simulators, with the band and code that calib.py
reaches from the same table. Since the core model took lf.sp's filter, the loop gain is the trim's
own target, and lock comes with the first four windows after the close.

| Table | N | Band | Code | Cycles to out_en |
|---|---|---|---|---|
| tt | 20 | 5 | 8 | 801 |
| tt | 22 + 16/64 | 10 | 8 | 807 |
| tt | 26 | 19 | 8 | 801 |
| ss_cold | 20 | 11 | 8 | 807 |
| ss_cold | 22 + 16/64 | 16 | 8 | 807 |
| ss_cold | 26 | 27 | 8 | 801 |
| ff_hot | 20 | 0 | 8 | 800 |
| ff_hot | 22 + 16/64 | 3 | 8 | 801 |
| ff_hot | 26 | 11 | 9 | 776 |

Every loss in the loss and window cases came by vctrl's window. The ring drifting to
0.85 of its speed relocked on band 20 and to 0.75 on band 30, and both relocked on band 10 when
back at speed. The phase step near the window's top put vctrl above it for 9 samples in a row.

Copies of c4e77ff in /tmp with three slips, each run with `bash benches/logic.sh` on 2026-12-22,
were all caught: the preset wait at 80 cycles in pumptrim and calib.py alike (failures = 2, the
wait check under both simulators, 324 ns against 360.7), lockdet's count at 48 (failures = 16:
the 63-sample window cases lost lock, and the loss cases saw the loss at the wrong count), and
tests/faults/band_compare_flipped.patch (failures = 496).

The planted fault tests/faults/band_compare_flipped.patch keeps a bit on the wrong compare in
the band search. Every cold start then ends on a wrong band and fails to lock, and the replay and
the table check fail on every calibration.

## Bench (benches/logic.sh, row logic_failures)

The bench runs in a fresh folder (`$SIGNOFF_DIR/mash111` or `build/logic/mash111`). It lints
mash111 at W 6 and 18, the d_cosim wrapper and pll_ctrl with `verilator --lint-only -Wall`, and
checks the trim package against its generator. It then runs tb_mash111 at W 6 and 18 and
tb_pll_ctrl under Verilator 5.046 (`--binary --timing`) and Icarus (`-g2012`), the calibration
check and the preset wait check on both logs, and the d_cosim test. Icarus runs one process in the background. At W 18 the
2^19-edge means of the odd seed run under Verilator only, because Icarus takes about 35 us an
edge. tb_pll_ctrl's C++ is compiled at -O0, which halves its build time for a 3 s run.

## mash111

mash111 is a MASH of order 1, 2 (MASH 1-1) or 3 (MASH 1-1-1, the default) with 18-bit
accumulators (parameter W, default 18) and NFRAC in the top six bits. Its order input comes from
MODE's ORDER field, and the stages above the order hold (doc/dev/modes-notes.md). model/mash111.py is its bit-exact port, W_DEFAULT = 18. Start is synchronous: at
each rising fdiv edge with start high the accumulators load SEED1..3, the carry delays clear and
P loads sat(NINT - 16). P after edge k from the release is the model's P[k-1]. P is
NINT + y - 16 saturated to 1..14, with y in -3..+4 in MASH 1-1-1, -1..+2 in MASH 1-1 and 0..1
in first order, and an assertion (simulation only) warns on each clamp. In integer mode y = 0 and the accumulators hold.

With an odd SEED1 the sequence repeats every 2^19 cycles (2.1 ms) at NFRAC 1, 2, 16 and 63, and
the mean over that period is exactly NINT + NFRAC/64 (tests/test_mash_model.py). With seeds
whose 12 low bits are clear, 18 bits repeat like 6 bits, within 128 cycles. The sequence periods
of P at NINT 22 from model/mash111.py are these.

| W | seeds | NFRAC 1 | NFRAC 2 | NFRAC 63 |
|---|---|---|---|---|
| 6 | 0 0 0 | 128 | 64 | 128 |
| 6 | 1 0 0 | 128 | 128 | 128 |
| 18 | 0 0 0 | 128 | 64 | 128 |
| 18 | 1 0 0 | 524288 | 524288 | 524288 |

tb_mash111 checks the RTL at W 6 and 18: exact means over whole periods and the swing in each
order, the held stages above the order, integer mode, seeds, saturation in each order, R7's
register values in MASH mode, the start value and a restart, and cycle-by-cycle agreement with
the model over 20 settings of 4000 edges (10 in MASH 1-1-1 and integer, 6 in MASH 1-1, 4 in first
order). Yosys drops the
assertions, and mash111 synthesises without check cells (yosys 0.69, run by hand, not a bench).

## Co-simulation (benches/cosim.py, logic/cosim/)

benches/cosim.py (lock track) builds mash111 for ngspice's d_cosim with `ngspice vlnggen` around
logic/cosim/mash111_cosim.sv. The wrapper has one input vector `{start, fdiv}` and one output
vector `{sat, p}` because vlnggen reorders ports. Its parameters default to W 18 and SEED1 1.
While mstart is high the wrapper shows the start value at once, so mstart must stay high over at
least one rising fdiv edge. Only one instance per library can run, since the vlnggen shim keeps
its outputs in a static table. The bridges are an adc_bridge at vdd/2 with 1 ps delays, d_cosim
with 1 ps and a dac_bridge with 5 ps ramps, so P crosses vdd/2 5.0 ps after fdiv does.

logic/cosim/test_cosim.py runs the library in a 200 ns deck at 22 + 16/64 with seeds 1 0 0 and
W 18, and compares P on 49 fdiv cycles with the model. mash_cosim's own `width` still defaults
to 6, which gives the same sequence as 18 only with seeds whose 12 low bits are clear (the lock
bench uses seeds 0).
