# pontil-synth datasheet

pontil-synth is a fractional-N clock synthesizer for an SoC on ASAP7 (predictive 7 nm FinFET,
pre-layout). It takes a 250 MHz reference and gives one rail-to-rail clock from 5.0 to 6.5 GHz in
steps of 250/64 MHz (3.90625 MHz). The loop is a charge-pump PLL: a static tri-state PFD with a
delayed reset, a current-steering pump with a 4-bit trim, a passive second-order filter on chip, a
V-to-I converter with a 5-bit band DAC, a three-stage current-starved ring, and a four-cell 2/3
multimodulus divider (16..31) retimed by the ring. A third-order MASH 1-1-1 modulator with 18-bit
accumulators and preloaded seeds sets the divider's ratio every cycle, and first-order or MASH 1-1
operation can be selected in its place. The analog core is hand-written SPICE on the kit's BSIM-CMG
devices (spice/pll.sp and its leaf cells), and the control logic is synthesisable SystemVerilog
(logic/rtl, top pll_ctrl) with an APB3 register block, a start-up sequencer, a band search, a pump
trim and a lock detector. After reset the IP calibrates itself and starts the output once the loop
has locked, so software only has to write the ratio.

```
            +-----+ up/upb  +------+ vctrl  +-----+ ivco  +------+ ck   +------+ out
 ref ------>| pfd |-------->|  cp  |---+--->| vtoi|------>| ring |--+-->| obuf |----> clk_out
 250 MHz    |     |-------->| icp4 |   |    |band5|       | 3 st |  |   +------+  (+ next stage)
       +--->|     | dn/dnb  +------+   |    +-----+       +------+  |
       |    +-----+  ^          ^     [lf] R1-C1 || C2, preset ^     |
       |      reset  |ibp       |ibn   |  hold, vsel<1:0>      |     |
       |      delay  |        +------+ |                       |     v
       |             +--------| bias |-+-----------------------+  +---------------------+
       |                      +------+ (beta multiplier, iref,    | mmd: div23t, div23 x3|
       |                                V/R pump reference)       | ratio 16..31, P reg  |
       |   fdiv (retimed)        +-----------------------------+  +---------------------+
       +-------------------------| retime: flop clocked by ring |<--- mmd out      ^ p<3:0>
                                 +-----------------------------+                  |
                     ck (ring, restored to vdd) ---> precnt: gated /16 ripple, q<3:0>, c16
          logic (fdiv domain): mash111 (int or MASH 1..3, 18 bit) ------------------+
  APB --> logic (ref domain): regs, seq, bandsearch, pumptrim, lockdet (top: pll_ctrl)
```

## Operating conditions

| Parameter | Value |
|---|---|
| Process | ASAP7 predictive 7 nm FinFET, schematic only (no analog layout is drawn) |
| Supply | one supply vdd, 0.7 V +-5 % (0.665 to 0.735 V), for every block |
| Temperature | -40 to 125 C |
| Passives | ideal R and C, +-20 % over corners, 0.15 fF on every local net |
| Mismatch | threshold offset of 20 mV sigma for one fin, scaled by 1/sqrt(fins) |
| Reference | 250 MHz, rail to rail, on ref (core) and ref_clk (logic) |
| Output | 5.0 to 6.5 GHz on out, rail to rail into its next stage |
| Ratio | N = NINT + NFRAC/64 from 20 to 26 (26 only as an integer) |
| Loop bandwidth | about 11 MHz closed-loop, under a twentieth of the reference |
| Control window | vctrl from 4/14 to 9/14 of vdd (0.20 to 0.45 V at 0.7 V), watched by the window comparator vwin. The pump, phase error and spur figures are over 0.20-0.45 V |

The corners that every figure below is judged at are tt (0.70 V, 25 C), ss_cold (0.665 V, -40 C, R
and C +20 %), ss_hot (0.665 V, 125 C, R and C -20 %), ff_cold (0.735 V, -40 C, R +20 %, C -20 %)
and ff_hot (0.735 V, 125 C, R -20 %, C +20 %).

## Integration

The SoC places the analog core (subcircuit pll) and the logic (module pll_ctrl) side by side and
connects every digital pin of the core to the logic port of the same name. The same 250 MHz clock
drives the core's ref and the logic's ref_clk. Nothing runs until presetn is released. osc_en then
rises at the first ref_clk edge, and the sequencer calibrates on its own 50 cycles later.

### Analog core (spice/pll.sp)

Pins are listed in the subcircuit's order. "Static" means the pin changes only while the loop is
held (hold = 1) or at a restart.

| Pin | Dir | Domain | Meaning |
|---|---|---|---|
| vdd, vss | supply | - | 0.7 V supply and ground of every block |
| ref | in | ref | 250 MHz reference into the PFD and the clock of vwin |
| out | out | ring | the output clock, low while out_en is low, into a load equal to its next stage (the benches use a copy of obuf's last stage, 36 + 36 fins, and its wire) |
| band<4:0> | in | ref, static | band DAC code of the ring, from the band search |
| icp<3:0> | in | ref, static | pump current code, near-geometric (about 1.14 a step), from the pump trim |
| p<3:0> | in | fdiv | divider word, ratio - 16. The P register takes it at a fixed point of the divider's own cycle, so it may change any time after a rising fdiv edge but must settle within the window below |
| hold | in | ref and fdiv | 1 presets the filter to the tap vsel selects (loop open) |
| vsel<1:0> | in | ref | preset tap: 00 vlo (0.300 vdd), 01 vmid (0.464 vdd), 10 vhi (0.629 vdd), 11 vmid |
| pfd_en | in | ref and fdiv | 0 holds the PFD in reset |
| osc_en | in | ref | enables the bias cell and the ring (0 stops the ring with ck low) |
| cnt_en | in | ref | gate of the calibration prescaler, taken glitch-free in the ring domain |
| out_en | in | ref and fdiv | output gate, taken glitch-free in the ring domain, so out starts and stops with whole pulses |
| fdiv | out | ring | divider output retimed by the ring. Its rising edge is the PFD's feedback edge and clocks mash111, fdivload and lockdet |
| c16 | out | ring / 16 | prescaler carry, one rising edge every 16 gated ring cycles |
| q<3:0> | out | ring | gated ring cycles mod 16, valid only while cnt_en is low |
| vctrl | out | analog | the control voltage, brought out for observation and the benches' initial condition. Any load on it adds to C2 (1.41 pF), so it should be left open |
| vhi | out | ref | vctrl above 9/14 of vdd, decided while ref is low |
| vlo | out | ref | vctrl below 4/14 of vdd, decided while ref is low |

The P window is the mmd bench's worst over its runs at tt, which its 12 GHz stress run (1.25 times
the ring's planned top) sets. P must settle within 740.4 ps of a rising fdiv edge,
and it is then held for 592.8 ps before the next one. In ring cycles the window is
about 8.5 cycles to the load and 7 after it, so it is wider in time at the output's own 5.0 to 6.5
GHz. The logic's flow times p<3:0> against the same load point at the slow corner, where the window
grows with the ring's period. With the ring at its fastest in lock (7.55 GHz) and 50 ps kept for
the P latch's setup and the wire to it, p must arrive within 1080 ps of a rising fdiv edge at the
logic's port (flow/constraint.sdc).

### Logic (logic/rtl/pll_ctrl.sv)

| Port | Dir | Width | Domain | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | ref | 250 MHz reference, clocks the registers, the sequencer and the APB bus |
| presetn | in | 1 | async | reset, active low, for every domain |
| psel, penable, pwrite | in | 1 each | ref | APB3 control |
| paddr, pwdata | in | 8, 32 | ref | APB3 address and write data |
| prdata | out | 32 | ref | APB3 read data |
| pready | out | 1 | ref | always 1 (no wait states) |
| pslverr | out | 1 | ref | 1 on a refused RATIO write |
| band, icp | out | 5, 4 | ref | band and pump code to the core |
| p | out | 4 | fdiv | divider word, 6 (ratio 22) until the first fdiv edge |
| hold, pfd_en, out_en | out | 1 each | ref and fdiv | loop gates: pfd_en = close request and running, hold = not pfd_en, out_en = pfd_en and locked |
| vsel | out | 2 | ref | preset tap |
| osc_en, cnt_en | out | 1 each | ref | ring and bias enable, prescaler gate |
| fdiv | in | 1 | clock | retimed divider output |
| c16 | in | 1 | clock | prescaler carry |
| q | in | 4 | ring | prescaler count, read only while counting is stopped |
| vhi, vlo | in | 1 each | ref | vctrl above or below the control window, from the core's vwin |
| error | out | 1 | ref | any of the ERROR flags set |

The parameter W (18) is the modulator's accumulator width. The logic has three clocks: ref_clk,
fdiv (250 MHz on average in lock, other rates during calibration) and c16 (the ring over 16), and q
changes with the ring itself. Every crossing is inside the logic, through its own synchronisers
(doc/dev/logic-notes.md, Clock domain crossings). The logic's OpenROAD flow (flow/run.sh, bench
flow) times ref_clk at 4 ns, fdiv at 2.25 ns (its shortest period while the modulator runs, ratio
17 at the top of the lock window) and c16 at 1.5 ns (the ring's highest frequency over 16, with 20
% margin), with a 5 % derate at the slow and fast library corners. flow/constraint.sdc holds the
budgets of every port and crossing, each with its reason. The routed block holds 5481 cells
without fill and taps in 646.0 um^2 in the flow bench of CI cea4058, and is shown in
doc/plots/routed_logic.png.

## Registers

APB3 slave, byte addresses, 32-bit registers, no wait states. A field not listed reads 0, and an
address not listed reads 0 and ignores writes.

| Address | Register | Access | Field | Bits | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | RATIO | rw | NFRAC | [5:0] | 16 | fractional part in 1/64 (unused in integer mode, but kept) |
| 0x00 | RATIO | rw | NINT | [12:8] | 22 | integer part, 20..26 |
| 0x04 | MODE | rw | FRAC | [0] | 1 | 0 integer, 1 fractional |
| 0x04 | MODE | rw | ORDER | [5:4] | 0 | 1 first order, 2 MASH 1-1, 3 MASH 1-1-1, 0 acts as 3 |
| 0x08 | SEED1 | rw | SEED1 | [17:0] | 1 | first accumulator's preload (odd by default) |
| 0x0C | SEED2 | rw | SEED2 | [17:0] | 0 | second accumulator's preload |
| 0x10 | SEED3 | rw | SEED3 | [17:0] | 0 | third accumulator's preload |
| 0x14 | OVERRIDE | rw | BAND | [4:0] | 0 | band used when BAND_EN is set |
| 0x14 | OVERRIDE | rw | BAND_EN | [8] | 0 | skip the band search |
| 0x14 | OVERRIDE | rw | CODE | [19:16] | 0 | pump code used when CODE_EN is set |
| 0x14 | OVERRIDE | rw | CODE_EN | [24] | 0 | skip the Kvco count and the trim |
| 0x18 | STATUS | ro | STATE | [3:0] | 0 | sequencer state (below) |
| 0x18 | STATUS | ro | LOCKED | [4] | 0 | lock declared, out_en follows it |
| 0x18 | STATUS | ro | BAND | [12:8] | 0 | band at the core's pins |
| 0x18 | STATUS | ro | CODE | [19:16] | 8 | pump code at the core's pins |
| 0x1C | ERROR | rw1c | REFUSED | [0] | 0 | a RATIO write was refused |
| 0x1C | ERROR | rw1c | CALIBRATION | [1] | 0 | three attempts failed, the last in the band search or the trim |
| 0x1C | ERROR | rw1c | LOCK | [2] | 0 | three attempts failed, the last without lock |

STATE reads 0 BIAS, 1 BAND, 2 TRIM (Kvco count and trim), 3 CLOSE, 4 LOCK, 5 LOCKED, 6 STEP and 7
FAIL. NINT and NFRAC share one register, so a ratio changes in a single write. The ratio is checked
in both modes. A RATIO write with NINT outside 20..26, or NINT 26 with NFRAC above 0, is refused.
The old value then stays, pslverr is asserted for that access and REFUSED is set. The limit at 26
keeps the output at or below 6.5 GHz, and with the modulator's swing of -3..+4 every instantaneous
ratio stays within 17..30, inside the divider's 16..31. The seeds take effect at the next load of
the modulator (a restart or a small ratio step) and the overrides at the next restart. Writing
ERROR clears the flags written with 1 and starts nothing.

For example, 5.5625 GHz in MASH mode is N = 22 + 16/64, so RATIO = 0x1610, which is also the reset
value. 6.0 GHz in integer mode is MODE = 0 and RATIO = 0x1800.

### Modulator orders

FRAC keeps MODE's bit 0 as it was before ORDER was added, so software that writes 1 still gets MASH
1-1-1, which is also the order after reset. The order only gates the later stages, so a stage above
the order keeps its seed and does not toggle.

| Order | Output y | Swing of y | Stages that run |
|---|---|---|---|
| 1 | c1 | 0..+1 | 1 |
| 2 (MASH 1-1) | c1 + (c2 - c2[-1]) | -1..+2 | 1, 2 |
| 3 (MASH 1-1-1) | c1 + (c2 - c2[-1]) + (c3 - 2 c3[-1] + c3[-2]) | -3..+4 | 1, 2, 3 |

For example, MODE = 0x21 selects MASH 1-1, and MODE = 0x01 or 0x31 selects MASH 1-1-1. Every row of
the specification is judged in MASH 1-1-1 and in integer mode, so the lower orders hold no row. The
model compares the orders at 22 + 16/64 with seeds 1 0 0 on the blocks of one loop run at tt
(`signoff sim signoff/pll.toml loop --corner tt` on ca1085c, 2026-12-21, an earlier circuit, printed by `make modes`):

| Order | Largest spur at 22 + 16/64 | Worst spur at 22 + 1/64, 2/64, 63/64 | Pump on-time | Jitter, 10 kHz to 125 MHz |
|---|---|---|---|---|
| 1 | -25.20 dBc at 62.5 MHz | +0.63 dBc (a line as strong as the carrier) | 1.65 % | 4.453 ps rms |
| 2 (MASH 1-1) | -23.00 dBc at 31.249 MHz | -28.15 dBc | 1.93 % | 6.186 ps rms |
| 3 (MASH 1-1-1) | -36.22 dBc at 1.9 kHz | -36.29 dBc | 3.11 % | 6.843 ps rms |

A lower order keeps the pump on for less of each cycle, as the reference paper notes (Section IV),
but it shapes its quantisation less and repeats sooner. The first order repeats every 64 /
gcd(NFRAC, 64) cycles, so at most fractions its lines fall inside the loop. MASH 1-1-1 stays the
order for general use.

The orders were added to the logic in commits 49f5d01 to e3acd99, with the logic
bench's cases for each order (`failures = 0` on 49f5d01, the six listed misses kept). The whole
transistor loop locked in MASH 1-1 at tt, with the lock bench's `--order 2` option run once outside
CI (on df865c5, 2026-12-21, doc/dev/modes-notes.md). It read a lock_freq of 8.61 ppm and a
model_match of 4.41 %, and P at the divider's pins followed the model's MASH 1-1 sequence on all 39
cycles. The start-up model runs its acquisition in MASH 1-1-1 only, so no cold-start lock time is
given for the lower orders, and the lower orders have not been run at the other corners.

## Operation

### Start-up

osc_en rises at the first ref_clk edge after reset, which starts the bias cell and the ring. The
sequencer waits 50 reference cycles (0.2 us) in BIAS with the loop held at vmid, then takes the
registers and calibrates. The table gives the logic's own counts in reference cycles (4 ns).

| Step | State | What happens | Reference cycles |
|---|---|---|---|
| 1 | BIAS | osc_en = 1, hold = 1, vsel = vmid | 50 |
| 2 | BAND | five binary steps and at most one neighbour window, each 4 settling, 16 counted, 3 to read and 3 of hand-off | 130 or 156 |
| 3 | TRIM | vsel = vlo, 100 settling, 75 counted, 3 to read, then vhi likewise, with 2 of hand-off each | 360 |
| 4 | TRIM | pump code, one threshold a cycle | code + 5 |
| 5 | CLOSE | vsel = vmid for 100, then the close request, after which hold falls and the modulator starts at an fdiv edge | 100, then 3 to 4 fdiv edges |
| 6 | LOCK | 32-cycle windows until four in a row hold exactly 32 fdiv edges | 128 or more |
| 7 | LOCKED | out_en = 1, the output runs | |

The loop model replays these decisions on each corner's measured blocks over N = 20..26 and 64
counter phases. The frequency is the mean over 128-cycle (512 ns) windows and must stay within
100 ppm for 128 more cycles. The worst time from reset to within 100 ppm, in microseconds and
against the specification's 5, is 3.752 (ss_cold).

### Calibration

The band search holds the filter at vmid and counts the ring through the prescaler precnt over a
16-cycle window (64 ns, one count is 0.3 % at 5.5 GHz). The count is 16 times the c16 edges plus
the change of q, so it resolves one ring cycle. A binary search, MSB first, keeps a bit when the
count is at most 16 N. The pick is then compared with its upper neighbour, and the band whose count
is nearer the target wins (a tie keeps the lower). vctrl then starts within about half a band step
of the window's middle.

The pump trim measures the ring's gain at the chosen band. The filter is preset to vlo and then to
vhi (ratios of vdd), and the ring is counted for 75 cycles (0.3 us) at each. The difference of the
two counts is the gain, and it is divided by N once. The pump code is the number of thresholds from
logic/rtl/trim_pkg.sv that the difference stays under, which holds Icp Kvco / N at its target
(unity gain near 7 MHz). Because the pump's unit current is a V/R current of the filter's own
resistor type, Icp R1 follows neither R nor vdd, and the trim needs the ring's gain alone. Row
loop_gain_budget holds the loop gain after the trim within 20 % of its target over N = 20..26, and
its worst error in % is 9.69 (ss_hot).

### Ratio and mode changes

A RATIO write while LOCKED that moves the ratio by at most 4/64 in the same mode is a small step,
in every order. The new ratio and the seeds are loaded at an fdiv edge with the loop closed (state
STEP), and out_en stays high. The 4/64 limit (0.3 % of f) is the share of the fine range that the
drift budget sets aside for steps. Any larger step, a RATIO write during calibration, and a MODE
write that changes the modulator's setting (integer, or order 1, 2 or 3) restart the sequence at
the band search with the output gated. The new order is loaded with its seeds when the loop closes.
A MODE write that leaves the setting as it is does nothing. That includes ORDER 0 after ORDER 3,
and a new ORDER while FRAC is 0, which is taken at the next restart. For example, from 22 + 16/64 a
write of 22 + 20/64 steps closed-loop, while 22 + 21/64 or 23 restarts.

### Loss of lock

Once locked, the lock detector keeps counting fdiv edges in 32-cycle windows. A window off by two
or more, or two windows in a row off by one, is a loss of lock, and so are 64 reference cycles in
a row with vhi or vlo set. out_en then falls and the sequence restarts at the band search. A loss
clears the count of failed attempts.

### Errors

An attempt fails when the band search ends on band 31 more than 1/32 below the target or on band 0
more than 1/32 above it, when the count at vhi is not above the count at vlo, or when no lock is
declared within 64 windows (2048 cycles, 8.2 us) of closing. A failed attempt restarts. Three
failed attempts in a row stop the sequencer in FAIL with CALIBRATION or LOCK set, the loop held and
the output gated, and error goes high. The sequencer then waits for a register write. Any accepted
write but one to ERROR restarts it, so rewriting RATIO with its present value will do. REFUSED is
set by a refused RATIO write and changes nothing else.

### Overrides

With BAND_EN set the band search is skipped and BAND is used. With CODE_EN the Kvco count and the
trim are skipped and CODE is used. With both, the loop closes 100 cycles after the restart.

## Specification and results

Every figure in this section is from one CI run, CI cea4058, made by `bash .ci/run` in a clean clone,
which runs `signoff run signoff/pll.toml` over every row and corner (README names the run's commit,
date and cores). "Figures" lists the corners tt,
ss_cold, ss_hot, ff_cold and ff_hot, and "Worst" is the worst of them with its corner. Figures
from transistors are from schematics with wire loads, not from extracted layout.

### Rows of the specification

| Row | Requirement | Limit | Figures | Worst | Source |
|---|---|---|---|---|---|
| range_low | lowest band, bottom of the control window (vco.f_low_ghz) | <= 5.0 GHz | tt 3.796, ss_cold 3.314, ss_hot 4.594, ff_cold 3.179, ff_hot 4.571 | 4.594 (ss_hot) | transistors |
| range_high | highest band, top of the window (vco.f_high_ghz) | >= 6.5 GHz | tt 8.126, ss_cold 7.516, ss_hot 8.079, ff_cold 7.374, ff_hot 8.787 | 7.374 (ff_cold) | transistors |
| band_overlap | least overlap of adjacent bands, % of a band step (vco.overlap_min_pct) | >= 30 % | tt 528.1, ss_cold 508.9, ss_hot 404.6, ff_cold 554, ff_hot 546.2 | 404.6 (ss_hot) | transistors |
| bw_low | closed-loop bandwidth after trim, least over N = 20..26 (loop.bw_min_mhz) | >= 7 MHz | tt 10.59, ss_cold 9.984, ss_hot 9.428, ff_cold 9.778, ff_hot 9.703 | 9.428 (ss_hot) | model on this corner's blocks |
| bw_high | the same, greatest (loop.bw_max_mhz) | <= 16 MHz | tt 11.69, ss_cold 11.72, ss_hot 10.77, ff_cold 11.39, ff_hot 11.78 | 11.78 (ff_hot) | model on this corner's blocks |
| peaking | closed-loop peaking after trim, worst over N (loop.peaking_db) | <= 2 dB | tt 0.9299, ss_cold 0.7498, ss_hot 1.378, ff_cold 1, ff_hot 1.005 | 1.378 (ss_hot) | model on this corner's blocks |
| rj_integer | random jitter 10 kHz to 125 MHz, integer, 5.5 GHz (loop.rj_int_ps) | <= 4 ps rms, tt | 2.103 | tt | model estimate from .noise and the ring's impulse sensitivity |
| rj_fractional | the same at 22 + 16/64, MASH 1-1-1, quantisation included (loop.rj_frac_ps) | <= 20 ps rms, tt | 5.103 | tt | model estimate |
| lock_time | cold start to within 100 ppm, calibration included, worst over N (loop.lock_time_us). The frequency is the mean over 128-cycle (512 ns) windows and must stay within 100 ppm for 128 more cycles | <= 5 us | tt 3.696, ss_cold 3.752, ss_hot 3.6, ff_cold 3.66, ff_hot 3.74 | 3.752 (ss_cold) | event model replaying the logic |
| frac_spur (stretch) | worst fractional spur at 22 + 1/64, 2/64 and 63/64, seeds preloaded (loop.frac_spur_dbc) | <= -40 dBc | tt -35.28, ss_cold -34.72, ss_hot -32.11, ff_cold -36.91, ff_hot -34.60 | -32.11 (ss_hot) | model |
| ref_spur | reference spur, integer, ripple in lock times the ring's gain (refspur.ref_spur_dbc). PFD, pump and filter without vwin, whose kickback on vctrl and load on ref are not included | <= -35 dBc | tt -69.59, ss_cold -72.61, ss_hot -75.48, ff_cold -74.82, ff_hot -68.60 | -68.60 (ff_hot) | transistors |
| static_phase_error | before trim, integer, over 0.20-0.45 V and 32 mismatch seeds (pfdcp.spe_ps). PFD, pump and filter without vwin, whose kickback on vctrl and load on ref are not included | <= 20 ps | tt 8.267, ss_cold 10.62, ss_hot 10.46, ff_cold 10.49, ff_hot 6.946 | 10.62 (ss_cold) | transistors |
| lock_freq | whole transistor loop at 22 + 16/64, MASH in d_cosim, mean frequency error after lock (lock.freq_error_ppm) | <= 100 ppm | tt 12.94, ss_cold 46.42, ss_hot 10.87, ff_cold 20.77, ff_hot 8.08 | 46.42 (ss_cold) | whole transistor loop |
| model_match | model against transistors on a reference phase step, largest error as a share of its peak (lock.model_error_pct) | <= 20 % | tt 1.98, ss_cold 3.74, ss_hot 3.74, ff_cold 3.48, ff_hot 1.90 | 3.74 (ss_cold) | model and whole transistor loop |
| power | whole loop locked at 6.5 GHz (N = 26, integer), output into its next stage (power.total_mw) | <= 20 mW, tt | 3.225 | tt | transistors (logic not included) |
| logic_failures | failed checks of the logic's benches (logic.failures) | 0 | 0 | - | Verilator and Icarus |
| flow_setup | worst setup slack of the routed logic, slow library corner (flow.setup_slack_ns) | >= 0 ns | 0.2524 | - | OpenROAD flow |
| flow_hold | worst hold slack, fast library corner (flow.hold_slack_ns) | >= 0 ns | 0.0166 | - | OpenROAD flow |
| flow_drc | design-rule violations left after routing (flow.drc_violations) | 0 | 0 | - | OpenROAD flow |

frac_spur is a stretch row, which is printed and gates nothing. The specification also asks the
whole loop to lock at tt as its first met row. That is row lock_tt, judged on lock_freq's figure at
tt (12.94 ppm).

### The project's own rows

These rows come from the design reviews (R5, R6, R10, R11, R18, R19, R21, R22, R27 and the second review's cases)
and from the architecture's budgets. They are judged in the same run.

| Row | Requirement | Limit | Figures | Worst | Source |
|---|---|---|---|---|---|
| ck_rail | ring clock's high level at bands 0, 16, 31, both window ends, share of vdd (vco.ck_high_min_frac) | >= 0.9 | tt 1.016, ss_cold 1.024, ss_hot 1.018, ff_cold 1.017, ff_hot 1.012 | 1.012 (ff_hot) | transistors |
| mmd_static_p1 | divider at band 31, window top, P = 1: wrong periods (vco.mmd_err_p1) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| mmd_static_p14 | the same at P = 14 (vco.mmd_err_p14) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| mmd_mash_5g56 | divider and retime at 5.5625 GHz with a recorded MASH sequence (mmd.mmd_err_5g56) | 0, tt | 0 | tt | transistors |
| mmd_int_6g5 | the same at 6.5 GHz, N = 26 (mmd.mmd_err_6g5) | 0, tt | 0 | tt | transistors |
| retime_setup | mmd output edge to the retime's sampling instant (mmd.setup_margin_ps) | >= 0 ps, tt | 37.52 | tt | transistors |
| retime_hold | sampling instant to the next mmd edge (mmd.hold_margin_ps) | >= 0 ps, tt | 36.93 | tt | transistors |
| lock_p_sequence | cycles in which P at the mmd pins differs from the model's sequence (lock.p_pin_mismatches) | 0, tt | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | whole transistor loop |
| icp_span | pump code span (pump.icp_span) | >= 6 | tt 7.002, ss_cold 7.114, ss_hot 6.436, ff_cold 7.128, ff_hot 6.52 | 6.436 (ss_hot) | transistors |
| icp_step | largest pump code step (pump.icp_step_max_pct) | <= 20 % | tt 15.11, ss_cold 15.36, ss_hot 14.98, ff_cold 15.18, ff_hot 14.78 | 15.36 (ss_cold) | transistors |
| pfd_overlap | UP-DN overlap at the pump (pump.pfd_overlap_ps) | <= 45 ps | tt 26, ss_cold 30, ss_hot 35, ff_cold 21, ff_hot 21 | 35 (ss_hot) | transistors |
| pfd_missing_edge | fb stopped for 1 us: cycles with UP not held on or DN not off (pump.missing_edge_errors) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| loop_gain_budget | loop gain after trim against its target, worst over N (loop.gain_err_max_pct) | <= 20 % | tt 7.432, ss_cold 7.662, ss_hot 9.69, ff_cold 7.441, ff_hot 8.365 | 9.69 (ss_hot) | model on this corner's blocks |
| precnt_two_window | prescaler windows with no reset, 12 and 3 GHz: windows counted wrong (precnt.count_errors) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| precnt_gate_offset | the same windows: gated edges that differ from ck's (precnt.gate_offset_errors) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| band_overlap_mm | band overlap under mismatch, seeds 1001..1032 (vcomm.overlap_min_pct) | >= 30 % | tt 510.4, ss_cold 491.8, ss_hot 377.8, ff_cold 521.7, ff_hot 521.8 | 377.8 (ss_hot) | transistors |
| lock_drift | band chosen at this corner, then every other supply and temperature: least distance of vctrl to the window's edges (drift.margin_mv) | >= 20 mV | tt 90.3, ss_cold 64.8, ss_hot 30.5, ff_cold 59.1, ff_hot 54.5 | 30.5 (ss_hot) | transistors |
| ring_fom | the free-running ring's phase-noise FOM at N = 22, fed by V-to-I and bias, on its own power (loop.ring_fom_dbc), against the thermal limit of -165.2 dBc/Hz | >= -165 dBc/Hz | tt -157.51, ss_cold -157.39, ss_hot -158.94, ff_cold -157.02, ff_hot -158.23 | -158.94 (ss_hot) | model estimate from .noise and the ring's impulse sensitivity |
| icp_mismatch | UP current against the nominal pump, seeds 1001..1032, codes 0, 8, 15 over 0.20-0.45 V (icpmm.icp_err_max_pct) | <= 4 % | tt 2.069, ss_cold 2.439, ss_hot 1.981, ff_cold 2.502, ff_hot 1.765 | 2.502 (ff_cold) | transistors |
| icp_step_seed | largest pump code step at any seed (icpmm.icp_step_seed_max_pct) | <= 20 % | tt 15.87, ss_cold 16.35, ss_hot 15.52, ff_cold 16.18, ff_hot 15.32 | 16.35 (ss_cold) | transistors |
| icp_monotonic | seeds with a code whose UP current is below the code below it (icpmm.icp_nonmonotonic) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |
| vwin_offset | vwin, worst distance of either threshold from 4/14 or 9/14 of vdd, seeds 1001..1032 (vwin.vwin_offset_max_mv) | <= 15 mV | tt 6.75, ss_cold 6.75, ss_hot 7.25, ff_cold 6.75, ff_hot 7.25 | 7.25 (ss_hot) | transistors |
| vwin_decisions | vwin, wrong vhi or vlo with vctrl 10 mV inside and outside each threshold, every seed (vwin.vwin_errors) | 0 | tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 | 0 (tt) | transistors |

The mmd rows are judged at tt alone to keep CI within its time. The mmd bench ran at the other four
corners and at the six crossings outside CI, on 6437602, 2026-12-21, and counted every period right
with at least 35 ps of hold margin. lock_p_sequence is judged at tt, where the whole loop first
locked, and the lock bench prints it at every corner (signoff/pll.toml gives the reason with each
row).

### Other characteristics

These figures are printed by the same benches in CI cea4058 but hold no row. They are what a designer
needs beside the rows.

| Characteristic | Unit | Condition | Figure | Bench |
|---|---|---|---|---|
| Band step, largest | MHz | every band and corner | 148.8 (tt) | vco |
| Fine range, least share of f | % | every band | tt 21.01, ss_cold 22.22, ss_hot 9.969, ff_cold 24.59, ff_hot 18.18 | vco |
| Kvco / N, least | MHz/V | chord over 0.20-0.45 V, every band and corner | 94.96 (ss_hot) | vco |
| Kvco / N, greatest | MHz/V | chord over 0.20-0.45 V, every band and corner | 245.7 (ff_cold) | vco |
| Supply pushing | MHz/mV | 5.5 GHz, vdd +-10 mV | tt 1.074, ss_cold 1.58, ss_hot 3.119, ff_cold 0.8289, ff_hot 0.8963 | vco |
| Phase margin, least | degrees | N = 20..26 | 60.94 (ss_cold) | loop |
| Pump current at code 0 | uA | tt | 19.71 | pump |
| Pump current at code 15 | uA | tt | 138 | pump |
| Pump current over 0.20-0.45 V | % | largest change of a code's UP current | 3.484 (ss_hot) | pump |
| UP-DN mismatch | % | worst over codes and the window, at DC, DN's bias at its idle value | 1.272 (ss_hot) | pump |
| Presets vlo, vmid, vhi | V | tt | 0.2097, 0.3243, 0.439 | pump |
| Preset settling | ns | the slowest of the trim's preset steps (0 V to vmid, vmid to vlo, vlo to vhi) to within 1 % of its size | 323.1 (ss_cold) | pump |
| Filter leakage | nA | current drawn from vctrl with hold = 0 | 8.892 (ff_hot) | pump |
| Start of the pump and bias | ns | from vdd on, to the steady state | 44.3 (ss_cold) | pump |
| Dead zone | ps | PFD and pump, before trim | 0 (tt) | pfdcp |

With pulses DN rises above UP at high codes, which folds the modulator's noise (frac-spur).

## Power by block

The power bench runs the whole transistor loop locked at 6.5 GHz (N = 26, integer) at tt and
averages the supply current over one locked reference cycle. The reference source, the modulator
and the output's next stage (on its own supply) are outside its figure, and so is the rest of the
logic, which is not simulated on transistors. The vco and mmd benches give the shares of the ring
and its loads at their own operating points.

| Part | Condition | Unit | tt | Worst | Bench |
|---|---|---|---|---|---|
| Analog core, whole loop | locked at 6.5 GHz | mW | 3.225 | tt only | power |
| Bias, V-to-I and ring | the loaded point nearest 6.5 GHz (6.719 GHz at tt) | mW | 2.735 | 3.091 (ff_hot) | vco |
| The ring's loads: obuf into its next stage, precnt (off), mmd and retime | the same point | mW | 0.1281 | 0.1537 (ff_hot) | vco |
| mmd and retime alone | 6.5 GHz, N = 26 | uW | 28.0 | tt only | mmd |
| PFD, pump, filter | | | not measured apart | | |
| Logic (pll_ctrl) | | | not measured (the flow reports no power) | | |

The first two shares are taken at a slightly higher frequency than the power bench's, so the PFD,
pump and filter are not the plain difference of the totals. The architecture's budget for the whole
IP at 6.5 GHz is 5.5 mW, with 0.5 mW for the logic.

## Noise and plots

Jitter is a model estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the loop bench takes each source's noise from .noise at points of the ring's cycle
and the ring's impulse sensitivity from charge kicks, and the phase-domain model shapes them. In
CI cea4058 (loop bench at tt, 5.5 GHz, N = 22, integer) the 2.103 ps rms split into V-to-I and
bias 1.861 ps, pump and PFD 0.640 ps, ring 0.532 ps, R1 0.516 ps and divider and retime 0.047 ps.
In MASH mode at 22 + 16/64 the quantisation gave 4.444 ps, the pump and PFD 1.395 ps (on for 3.32 %
of the cycle, against 0.70 % in integer mode) and the folding by the pump's non-linearity 0.517
ps, for 5.103 ps in all. In the same run the free-running ring, fed by V-to-I and bias, read -81.2
dBc/Hz at 1 MHz (FOM -157.5 dBc/Hz on its own 712.4 uW, against a thermal limit of -165.2), and
its devices alone -92.6 dBc/Hz with a flicker corner of 15.2 kHz.

| Plot | What it shows |
|---|---|
| doc/plots/tuning_tt.png | the 32 tuning curves at tt over 0.20-0.45 V (bench vco) |
| doc/plots/lock_tt.png | the whole transistor loop at tt: vctrl, the output frequency and the phase error after a reference phase step, transistors against the model (bench lock) |
| doc/plots/phase_noise.png | phase noise by source at 5.5 GHz, integer, tt (bench loop) |
| doc/plots/routed_logic.png | pll_ctrl as routed by the OpenROAD flow, metals and vias only (bench flow's run, drawn by doc/plots/routed_logic.py) |

The first three are from CI cea4058. The routed logic is drawn from the routed GDS of the flow
bench in CI cea4058 by doc/plots/routed_logic.py.

![tuning curves at tt](plots/tuning_tt.png) ![lock at tt](plots/lock_tt.png)
![phase noise by source at tt](plots/phase_noise.png) ![routed logic](plots/routed_logic.png)

## Wire loads and crossings

No analog layout is drawn, so two reports outside CI stand in for it. doc/wire-loads.md reruns
every bench at every corner with each local net's wire load doubled (0.30 fF in place of 0.15 fF,
`make wireload`) and sets each row's margin beside the 1x run. doc/crossings.md runs the pump,
drift, precnt and mmd benches at the six combinations of process, supply, temperature and R C that
the corners do not hold (`make crossings`). The two documents hold the runs of record, both made
on ca1085c, 2026-12-21, on an earlier circuit than this datasheet's, and have not been run
again since.

At 2x every row met at 1x was met again. Most rows moved by a few per cent of their margin and
the ring slowed by about 0.5 %. The rows set by chains of small gates moved most: pfd_overlap grew
from 26 to 38 ps at ss_hot against 45 (-63 % of its margin), lock_drift fell from 41.7 to 34.6 mV
at ff_hot (-33 %), and ref_spur moved from -79.28 to -67.61 dBc at ff_cold (-26 %, within the
spread of that bench's grids).

At the six crossings (`make crossings` on ca1085c) every row met at the corners was met again, with
a figure in every run. The least lock_drift margin was 33.8 mV (ss_hot at 0.735 V), the least
retime margin 35.7 ps (hold, the same crossing), the largest pfd_overlap 24 ps and the least
icp_span 6.757.

## Differences from the SiGe BiCMOS 802.11 synthesizer

The architecture follows "A Multiband Fractional-N Frequency Synthesizer for a MIMO WLAN
Transceiver RFIC" (Rogers et al.): a MASH modulator with precalculated seeds driving a chain of 2/3
cells, an SR-latch tri-state PFD and a charge pump. That synthesizer was built in a 47 GHz SiGe
BiCMOS process with 0.5 um lithography and drew 36 mA from 2.75 V (Section IX). Ours is a clock for
an SoC at 0.7 V, and the kit is the reason for most of what differs.

| Item | Reference paper | pontil-synth |
|---|---|---|
| Oscillator | three LC VCOs (Section III) with a PMOS core and automatic amplitude control (Section VI) | one three-stage current-starved ring, 32 bands, no amplitude control |
| Reference | 40 MHz crystal (Section III) | 250 MHz |
| Divider | 6-bit MMD, 64..127 (Section III) | four 2/3 cells, 16..31 |
| Step | 625 kHz at the RF LO (Section III) | 3.90625 MHz |
| Modulator | 6-bit accumulators, integer, first, second or third order, seeds (Sections III and IV) | 18-bit accumulators, integer, first order, MASH 1-1 or MASH 1-1-1, seeds |
| Loop filter | off chip, bandwidth about 150 kHz for least jitter (Section VIII), 100 kHz in the settling tests (Section IX) | on chip, R1 4 kOhm, C1 45 pF, C2 1.41 pF, about 11 MHz |
| Charge pump | differential, npn input pairs, 125 to 1875 uA in eight binary steps (Section V) | single-ended current steering, FinFET switches, about 20 to 140 uA in 16 near-geometric steps, trimmed by the logic |
| Jitter | below 0.9 degrees rms from 100 Hz to 10 MHz in the 5 GHz band (Section IX), which is about 0.47 ps at 5.3 GHz | 2.103 ps rms from 10 kHz to 125 MHz, integer, tt (model estimate) |
| Oscillator noise | -120 dBc/Hz at 1 MHz (Section IX) | -81.2 dBc/Hz at 1 MHz, free-running ring (CI cea4058) |
| Spurs | below -50 dBc in every band (Section IX) | worst reference spur (dBc) -68.60 (ff_hot), worst fractional spur (dBc, model) -32.11 (ss_hot) |
| Settling | 20 to 50 us between channels (Section IX) | from cold start, calibration included, worst (us) 3.752 (ss_cold) |

**No inductor, hence a ring with no amplitude control.** The paper's VCOs are LC tanks whose swing
an amplitude loop holds at the level of least phase noise (Section VI). The ASAP7 kit holds FinFETs
alone (no inductor, varactor or bipolar device), and an SoC clock wants little area, so the
oscillator is a current-starved ring. Its swing is not a quantity to regulate. The ring's inner
stages swing to vring, which the supply current sets together with the frequency, and a restoring
stage on vdd makes ck rail to rail (row ck_rail). The price is noise. The free ring is about 38 dB
noisier at 1 MHz than the paper's VCO, so the loop must be wide enough to suppress it, and that
sets most of the other differences.

**A 250 MHz reference in place of 40 MHz.** The paper keeps its reference under about 50 MHz so
that a low-cost crystal can serve, and as high as that allows to keep the division ratio low
(Section III). Our loop has to be about 11 MHz wide for the ring, and a sampled loop stays under
about a twentieth of its reference, so the reference must be at least about 220 MHz, hence 250 MHz.
It also keeps N at 20..26, which multiplies the in-band noise of the PFD and pump far less than the
paper's divider ratios of 64 and more (Section III).

**A shorter divider.** With N at 20..26 and the modulator's swing of -3..+4 the divider needs only
17..30, which four 2/3 cells (16..31) cover. Fewer cells give a shorter and smaller divider, whose
first cell, in TSPC, must count the ring up to 1.2 times its top frequency. The coarser step (1/64
of 250 MHz) is fine for a clock.

**An on-chip filter.** The paper's filter is off chip for flexibility and to save area (Section
VIII). A loop of 100 to 150 kHz with milliamp pump currents needs capacitors of nanofarads. At 11
MHz and tens of microamps, R1 4 kOhm with C1 45 pF and C2 1.41 pF fits on chip. An on-chip resistor
spreads by +-20 %, so the pump's unit current is a V/R current of the same resistor type. Icp R1
then holds over R and vdd, and the trim only has to take out the ring's gain.

**FinFET pump switches in place of npn pairs.** The paper uses npn transistors at the pump's input
differential pairs because they respond to the PFD's narrow pulses and limit the dead zone (Section
V). The kit has no bipolar devices. Single slvt FinFET switches steer each current between vctrl
and a dump node held at vctrl by a servo, which also matches UP to DN at the control voltage. The
switches' worst turn-on time and the PFD's least UP-DN overlap over the corners are
5 (ss_hot) and 21 (ff_cold) ps. The reset delay keeps UP and DN on
together for longer than the switches take to turn on, so the pump has no dead zone. The dead zone
that bench pfdcp measures is tt 0, ss_cold 0, ss_hot 0, ff_cold 0, ff_hot 0 ps. The pump's code is 4 bits
near-geometric because the trim must hold the loop gain within a few per cent at every step of its
range, where the paper's eight binary steps are a setting that compensates the VCOs' gain (Section
V).

Two further differences follow from the rest. The accumulators are 18 bits wide, not 6, because a
6-bit MASH repeats within 128 cycles whatever its seeds (design review R12), which puts its
quantisation error on a few strong lines. The fractional spurs still miss the stretch row, because
the pump's small non-linearity folds the modulator's noise near the carrier. The paper kept its
spurs below -50 dBc with a loop more than fifty times narrower (Section IX).

## Open items

signoff/pending is the list of record, and CI prints it. Besides the stretch row, it holds items
of the design's own budgets and of the benches, each with its figures:

| Item | What stands |
|---|---|
| frac-spur | stretch row missed, the pump's non-linearity folds the quantisation error |
| fine-share, drift-budget | the fine range and the drift terms miss their budgets at some corners, while lock_drift is met at every corner and crossing |
| vtoi-noise-budget | V-to-I and bias carry most of the integer jitter, above their share of the budget |
| lock-start-phase | the lock bench starts 0.2 to 0.5 ns off the loop's mean phase, where the architecture states 0.3 to 0.5 ns |
| spe-grid, bench-grids, precnt-en-aperture | the benches' time grids and precnt's asynchronous gate, each within its row |
| flow-klayout-drc | flow_drc counts detailed route's own violations; the kit's KLayout deck has not been run on the final layout |
| cpu-budget, lock-runtime | on two cores CI and the lock bench are within their budgets, but the flow bench is over its cap, and neither has been timed on 8 cores on the present circuit |

## Where the full figures are

README's Results table gives every row with its figure at each corner for the run of record, and
its CPU table the time of each bench. Each bench's log in that run holds every figure it prints,
with the operating points behind it (build/signoff/pll/spec/BENCH/CORNER/command.log).
doc/design_review.rst keeps the review's failing cases and the tests that cover them,
doc/failures.md the design failures met on the way, and doc/dev/ the notes of each block.
