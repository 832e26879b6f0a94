# Modulator order notes

mash111 runs as a first-order accumulator, a MASH 1-1 or a MASH 1-1-1, as in Section IV of "A
Multiband Fractional-N Frequency Synthesizer for a MIMO WLAN Transceiver RFIC" (Rogers et al.),
where the three accumulators are selected and powered down separately. A lower order dithers the
divider over a narrower span, so the pump is on for less of each cycle, but its quantisation is
shaped less and its pattern repeats sooner. The product keeps MASH 1-1-1 after reset, and the
lock bench and every row of the specification run in that order.

## Registers

Only MODE (0x04) changes. Bit 0 keeps its meaning, so software written for the first cut still
gets the third order when it writes 1.

| Field | Bits | Values | Reset |
|---|---|---|---|
| FRAC | [0] | 0 integer, 1 fractional | 1 |
| ORDER | [5:4] | 1 first order, 2 MASH 1-1, 3 MASH 1-1-1, 0 as 3 | 0 |

ORDER reads back as written. For example, MODE = 0x21 selects MASH 1-1 and MODE = 0x01 or 0x31
selects MASH 1-1-1. The sequencer treats an order change as it treats a mode change. A MODE write
that changes the modulator's setting (integer, order 1, 2 or 3) restarts at the band search with
the output gated, and the new order is loaded into mash111 with its seeds when the loop closes.
A write that leaves the setting as it is does nothing, such as ORDER 0 after ORDER 3, or a new
ORDER while FRAC is 0 (the order is then taken at the next restart). A ratio step of at most 4/64
stays closed-loop in every order.

## mash111

The three stages and the output sum are those of the first cut. The order only gates the terms
of the later stages and their clocks:

| Order | y | Swing of y | Stages that run |
|---|---|---|---|
| 1 | c1 | 0..+1 | 1 |
| 2 (MASH 1-1) | c1 + (c2 - c2[-1]) | -1..+2 | 1, 2 |
| 3 (MASH 1-1-1) | c1 + (c2 - c2[-1]) + (c3 - 2 c3[-1] + c3[-2]) | -3..+4 | 1, 2, 3 |

A stage above the order keeps its seed and its carry delays, so it does not toggle. With order 3
the logic is the first cut's. The new mash111 with ORDER 3 and the first cut's mash111 were run
side by side under Verilator over 2,202,744 fdiv edges (22 + 16/64, 1/64, 2/64 and 63/64 over a
whole 2^19 period each with seeds 1 0 0, 23 + 37/64 with other seeds, and integer mode), and P
and sat agreed on every edge. The d_cosim wrapper (logic/cosim/mash111_cosim.sv) has a new
parameter ORDER with default 3, and benches/cosim.py does not set it, so the lock bench builds
the same modulator as before. The logic bench's d_cosim test at 22 + 16/64 matched the model on
49 of 49 cycles on 49f5d01.

model/mash111.py takes the order as its mode ("int", "mash1", "mash2", "mash3") and stays
bit-exact in every order. A first-order sequence repeats every 64 / gcd(NFRAC, 64) cycles
whatever the seed. MASH 1-1 with an odd SEED1 repeats every 2^18 cycles and MASH 1-1-1 every
2^19, and the mean over a period is exactly NINT + NFRAC/64 in every order
(tests/test_mash_model.py).

## Logic bench

tb_mash111 checks each order at W 6 and 18 for exact means over whole periods, the swing, the held
stages, saturation at the order's own swing, and cycle-by-cycle agreement with the model (vectors
written at bench time by logic/tb/gen_vectors.py, 6 settings in MASH 1-1 and 4 in first order
beside the 10 of the first cut). tb_pll_ctrl's order case locks at 22 + 17/64 and goes through the
registers from MASH 1-1-1 to MASH 1-1, to first order, back to MASH 1-1-1 and to integer mode, with
a 4/64 step in each order (the case table is in doc/dev/logic-notes.md). A span check reads P at
the core for 1024 reference cycles, and it must stay inside the order's swing and reach past the
next lower order's. With stage 3 left running in MASH 1-1 (a change tried on a copy in /tmp),
that check and tb_mash111 both failed.

| Run | Result |
|---|---|
| `taskset -c 2-4 signoff sim signoff/pll.toml logic`, 49f5d01, 2026-12-21 | `failures = 0`, the 6 listed misses of the loss cases kept; tb_mash111 326 checks (Icarus W 18, 251), tb_pll_ctrl 238 checks, 30 calibrations against calib.py; 124 s wall, 167 s CPU |

## Spur and jitter by order (model)

`make modes` prints the table below from the model alone. It takes the blocks from the loop
bench's log of `taskset -c 2-4 signoff sim signoff/pll.toml loop --corner tt` on ca1085c
(2026-12-21), copied into model/modes_tt.txt by `python3 model/modes.py extract`. That run gave
the same figures as CI e5cab68 (rj_frac_ps 6.846, frac_spur_dbc -36.32). The loop at 22 + 16/64
has Icp 54.94 uA, Kvco 4.6033 GHz/V, R1 4.000 kOhm, C1 45.001 pF, C2 1.4113 pF and a 41 ps PFD
delay, which gives a bandwidth of 11.17 MHz. The seeds are 1 0 0 in every order.

| Order | Largest spur at 22 + 16/64 | Worst at 22 + 1, 2, 63/64 | Quantisation (ps rms) | Folding (ps rms) | Pump on-time | Pump and PFD (ps rms) | rj_frac (ps rms) |
|---|---|---|---|---|---|---|---|
| 1 | -25.20 dBc at 62.5 MHz | +0.63 dBc | 2.244 | 0.013 | 1.65 % | 1.344 | 4.453 |
| 2 (MASH 1-1) | -23.00 dBc at 31.249 MHz | -28.15 dBc | 4.808 | 0.213 | 1.93 % | 1.454 | 6.186 |
| 3 (MASH 1-1-1) | -36.22 dBc at 1.9 kHz | -36.29 dBc | 4.372 | 3.364 | 3.11 % | 1.845 | 6.843 |

The sources that do not depend on the order are taken from the loop run as they stand: ring
1.785, V-to-I and bias 3.086, R1 0.526 and divider 0.042 ps rms. The pump's term follows the root
of its on-time, because its noise current flows only while it is on. In the same loop run the
integer-mode term (0.760 ps at 0.53 %) and the MASH3 term (1.845 ps at 3.11 %) give the same
ps^2 per unit of on-time, so the PFD's edge noise is negligible there. The orders are compared
at one ratio and one set of seeds, and the stretch row's -40 dBc is a MASH3 limit, so these
figures are for the choice of order and gate nothing.

A few points are worth knowing before picking an order:

- The first order puts a sawtooth on the divider phase. At 22 + 16/64 it repeats every 4 cycles,
  so its line sits at 62.5 MHz, outside the loop. At 1/64 it repeats every 64 cycles (3.9 MHz),
  inside the loop, and the small-angle estimate reads +0.63 dBc. The phase swings by about a
  radian there, so the estimate only says the line is as strong as the carrier.
- MASH 1-1 at 22 + 16/64 keeps 87 % of its divider phase power on line pairs within 0.1 MHz of
  31.25, 62.5 and 93.75 MHz, because the first stage repeats every 4 cycles at this ratio and only
  the odd seed's low bit moves the second. Its folding is small because the divider swings over
  -1..+2 only.
- MASH 1-1-1's largest line at 22 + 16/64 is the pump's folding at 1.9 kHz, below the jitter
  band. Its quantisation alone is -63.3 dBc at 39.85 MHz.
- The pump is on for 1.65, 1.93 and 3.11 % of the cycle in orders 1, 2 and 3. This is the paper's
  point that a higher order keeps the pump on longer and makes the loop more sensitive to
  substrate noise and reference feedthrough.

The quantisation and folding terms are summed line by line over a whole period of the pattern
(model/noise.py, line_powers), because a first-order pattern sits on a few strong lines that a
windowed PSD on the log grid would smear. For MASH 1-1-1 the loop bench's Welch estimate over
2^18 steps gives 4.383 and 3.339 ps on the same blocks, against 4.372 and 3.364 ps line by line,
and rj_frac is 6.843 ps here against the loop run's 6.846.

## Whole transistor lock in MASH 1-1 at tt

The lock bench's lock mode takes `--order 2` (benches/loop.py; without the option it runs MASH
1-1-1 as before). It builds the d_cosim library itself with ORDER 2 because benches/cosim.py does
not pass the order yet, and compares the P pins and the model with the MASH 1-1 sequence. The run
needs a bench entry with that command, so a configuration that includes signoff/pll.toml and adds
one bench was written to build/modes/modes.toml (not committed):

    include = "signoff/pll.toml"

    [[bench]]
    name = "lock_mash2"
    command = "python3 benches/loop.py lock --order 2"
    cell = ["pfd", "cp", "lf", "vtoi", "ring", "div23t", "div23", "preg", "retime", "precnt", "obuf", "bias"]
    minutes = 45
    as_printed = ["freq_error_ppm"]

and run with `taskset -c 2-4 signoff sim build/modes/modes.toml lock_mash2 --corner tt`.

The run was made on df865c5 on 2026-12-21 with cores 2 to 4 shared with other runs (load about
11). It locked, and P at the mmd pins followed the model's MASH 1-1 sequence on every cycle. The
MASH 1-1-1 figures at tt are those of CI e5cab68.

| Figure | MASH 1-1 (lock_mash2, tt, df865c5) | MASH 1-1-1 (lock, tt, CI e5cab68) | Limit |
|---|---|---|---|
| lock_freq (freq_error_ppm) | 8.61 | 14.45 | <= 100 ppm |
| model_match (model_error_pct) | 4.41 | 3.23 | <= 20 % |
| p_pin_mismatches | 0 of 39 cycles | 0 | 0 |
| phase error within a tenth of the start | reference edge 11, 44 ns (transistors), edge 13 (model), from -285.6 ps | | |
| lock_time (lock_time_us, model, cold start) | not run in MASH 1-1 | 3.692 us | <= 5 us |
| CPU, wall | 1044 s, 1067 s (whole deck 1008 s for 164 ns) | | |

The deck started at band 10, pump code 8 and a preset of 0.3142 V, with the ring 1162 ppm slow
and the reference 285.6 ps early against the loop's mean phase. The mean output over 5 spans of 8
divider periods from 0.1145 us was 5.562548 GHz. The start-up model (model/acquire.py) that gives
lock_time runs its acquisition with the MASH 1-1-1 sequence only, so no cold-start lock time is
given for MASH 1-1. Band search and trim do not depend on the order, and the acquisition's last
part is the linear settling shown above.
