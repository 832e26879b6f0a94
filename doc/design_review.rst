Design review
=============

The plan was reviewed twice by reviewers who had no part in it. The first round read the plan
(R1-R9), the second read the first transistor cut against the revised plan (R10-R20), beside six
cases found while building it (C1-C6). Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Severity is *high* where the case stops
lock or misses a row of the specification, *medium* where it eats a budget or hides a fault, and
*low* where it only costs time or clarity.

Results name the run that made them. "CI 57d2ac5" is `bash .ci/run` on a clean clone of that
commit, 2026-12-21, timed on two cores (taskset), in which every bench ran at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Loop geometry: zero at fc/4 gave 2.4 dB of peaking at ss_hot and 16.4 MHz at +23 % gain
     - high
     - fc 7 MHz, zero at fc/8, pole at 4 fc; gain error budget +-20 %
     - Bench loop at every corner, N = 20..26, with x0.8 and x1.2. CI 57d2ac5: bw 9.946 (ss_cold)-12.56 (ff_hot) MHz, peaking <= 1.323 (ss_hot) dB (rows met)
   * - R2
     - Count resolution: fdiv counts gave +-12..35 % on Kvco and half a band step on the search
     - high
     - Ring-rate prescaler precnt, 64 ns band windows, 0.3 us Kvco windows, N divided once
     - Bench precnt at every corner (0 count and gate errors); logic bench replays every calibration against model/calib.py; bench loop's lock_time_us from the event model over 64 counter phases: CI 57d2ac5 worst 3.844 (ss_cold) us
   * - R3
     - Static phase error: overlap x mismatch gave 19-32 ps against 20
     - high
     - Overlap <= 45 ps, UP matched to DN by the dump servo, sources >= 32 fins
     - Bench pfdcp, 32 seeds, vctrl 0.20/0.325/0.45 V, every corner: CI 57d2ac5 spe_ps tt 7.548, ss_cold 11.7, ss_hot 8.489, ff_cold 6.715, ff_hot 7.383 (row static_phase_error; the figure's grid sensitivity is listed, spe-grid)
   * - R4
     - Band coverage over corners: a fixed tt range misses 6.5 GHz at ss_cold and 5.0 GHz at ff_hot
     - high
     - Measured corner factor k, tt coverage with 5 % margin, R's spread kept out of the ring
     - Bench vco at every corner: CI 57d2ac5 f_low tt 3.83, ss_cold 3.416, ss_hot 4.767, ff_cold 3.135, ff_hot 4.555 GHz, f_high tt 8.171, ss_cold 7.7, ss_hot 8.682, ff_cold 7.243, ff_hot 8.727 GHz (rows met)
   * - R5
     - Ring swing: a ring on vring clocks rail-to-rail cells and the divider miscounts
     - high
     - Restoring stage to vdd; ck alone clocks div23t, retime, precnt, obuf
     - Bench vco: ck high >= 1.009 (ff_hot) vdd, mmd errors at P = 1 and 14 zero at every corner (CI 57d2ac5)
   * - R6
     - Retime window and P timing: the mmd output's delay depends on P and sweeps the capture window
     - high
     - Output taken where its delay does not depend on P, retime on the centring phase, P register loaded at a fixed point, d_cosim bridges in ps
     - Bench mmd at tt (0 wrong periods, setup/hold 40.21 / 37.35 ps; every period right at the other corners and the six crossings, signoff sim on 6437602); bench lock compares P at the mmd pins with the model: 0 (tt) mismatches worst over the corners (CI 57d2ac5)
   * - R7
     - Register ranges: NINT 28 or 18 wraps P; 26 + 63/64 is out of range and restarts forever
     - high
     - regs refuses NINT outside 20..26 and 26 with NFRAC > 0 (old value kept, error flag); P saturated with an assertion
     - Logic bench: 11 refused writes in both modes, P in 1..14 throughout, under Verilator and Icarus (failures = 0, CI 57d2ac5)
   * - R8
     - Ratio or mode change while locked runs the free ring ungated through the search
     - high
     - out_en gated until lock; steps of at most 4/64 load closed-loop at an fdiv edge, larger steps and mode writes restart gated
     - Logic bench: 1/64 and 4/64 steps closed-loop with out_en kept, 5/64 and 26 restart gated, out_en never high while hold is high; event model's run of 22+16/64, 22+17/64, 26 (doc/dev/event-notes.md)
   * - R9
     - Simulation time of the whole deck: 2-10x over 20 min a corner
     - medium
     - Deck starts acquired from the block measurements; bench prints its own time
     - Bench lock prints its deck time, step and CPU each run: CI 57d2ac5 14.9 (tt), 14.6 (ss_cold), 17.6 (ss_hot), 22.1 (ff_cold), 20.2 (ff_hot) CPU-minutes a corner (listed: lock-runtime)
   * - R10
     - The PFD is two dynamic flip-flops, not the specified SR-latch PFD; a stopped input leaves nodes floating
     - high
     - Static nine-NAND PFD, one reset gate, three-inverter delay in the reset path
     - Bench pump at every corner: pfd_overlap tt 21, ss_cold 24, ss_hot 26, ff_cold 16, ff_hot 16 ps, missing fb edge for 1 us holds UP on and DN off (0 errors at every corner, row pfd_missing_edge); planted fault pfd_reset_delay_long caught by pfd_overlap (CI 57d2ac5)
   * - R11
     - Drift at a fixed band: +10.4 % at 0.735 V and +3.65 % at 125 C against +-3.3 % of fine range
     - high
     - iref from bias independent of vdd with a temperature coefficient set against the ring's; drift budget
     - Bench drift at every corner (row lock_drift): CI 57d2ac5 margin tt 79.3, ss_cold 83.7, ss_hot 39.2, ff_cold 79.4, ff_hot 41.7 mV (met, also at the six crossings of doc/crossings.md, after iref's PTAT share and the larger fine current); bench vco prints supply pushing (first cut ~8 MHz/mV)
   * - R12
     - Six-bit accumulators repeat every 128 cycles: the -40 dBc stretch row is out of reach
     - medium
     - 18-bit accumulators, NFRAC in the top six bits, SEED1 odd by default
     - tests/test_mash_model.py: period 2^19 at NFRAC 1, 2, 16, 63 and exact mean; logic bench at W = 18; frac_spur printed: CI 57d2ac5 tt -36.32, ss_cold -36.99, ss_hot -33.22, ff_cold -35.07, ff_hot -34.8 dBc (missed, listed frac-spur: the pump's bend, not the modulator)
   * - R13
     - mmd.sp holds the P register's transistors; no listed leaf cell owns them
     - low
     - Leaf cell preg; mmd.sp keeps instances only
     - Bench mmd and the lock rows unchanged with preg listed (CI 57d2ac5)
   * - R14
     - The lock bench applies no phase error, so model_match has nothing to compare
     - high
     - Start with a stated reference phase error, run until settled, compare with the model
     - Bench lock at every corner: CI 57d2ac5 model_error_pct tt 3.23, ss_cold 4.16, ss_hot 4.67, ff_cold 1.63, ff_hot 1.83, freq_error_ppm tt 14.45, ss_cold 43.9, ss_hot 18.38, ff_cold 16.75, ff_hot 10.98
   * - R15
     - The loop model takes R1, C1, C2 from constants, so a slip in lf.sp never moves a model row
     - high
     - Every model parameter from block simulations of the same call (filter from an AC run of lf)
     - Planted fault lf_c1_tenth (C1 at a tenth) fails row peaking, now in every run (8.17 dB at tt, signoff sim loop on a patched copy of the merged circuits, 2026-12-21); model/loopmodel.py has no filter or pump value of its own
   * - R16
     - A 100 ps step is buried in the modulator's ~130 ps rms pattern
     - medium
     - 0.3-0.5 ns step, both records with the model's pattern removed before comparing
     - tests/test_lockcompare.py (known answers: factor 2, time shift, swapped sign, pattern left in); bench lock states its start (0.3-0.5 ns) each run
   * - R17
     - Fine range counted in band steps cannot hold the drift at the top of the range
     - high
     - Fine current a fixed share of the summed band current (it joins iref in the reference diode)
     - Bench vco at every corner: least fine share F tt 21.2, ss_cold 21.85, ss_hot 12.77, ff_cold 24.41, ff_hot 18.81 % of f (CI 57d2ac5; ss_hot under the budget's 14 %, listed fine-share); bench drift at 6.5 GHz on ss
   * - R18
     - The drift margin left out the count error, vmid's move and the MASH ripple: 0.464 V needed, past 0.45
     - high
     - Terms E, M and a 1 % margin; F >= 14 %; margin >= 20 mV
     - Bench drift, row lock_drift (see R11)
   * - R19
     - A closed-loop step within the band's range spends the whole drift budget
     - high
     - Step allowance +-0.3 % of f; seq loads at most 4/64 closed-loop
     - Logic bench (4/64 closed-loop, 5/64 restart); bench drift checks each target +-4/64
   * - R20
     - CI time: the benches summed ~410 core-minutes, over what a two-core machine can run in 120 min
     - high
     - CPU budget 220 then 150 core-minutes; lean block measurements; per-bench limits
     - Every ngspice run has one thread (pump, pfdcp, vco, drift and mmd run two decks side by side, the other benches one at a time; the flow runs OpenROAD on two threads), every bench prints its wall and CPU time, and benches/cpu_time.py prints the sums after signoff run: CI 57d2ac5 237.3 core-minutes of wall time and 239.9 of CPU on 8 cores, CI ca1085c 225.1 and 128.9 min on two cores (150 and the time aims not met) (listed cpu-budget)
   * - C1
     - Drift at a fixed band loses lock near 100 C or after 3 % of supply (second review, case 1)
     - high
     - Carried into R11
     - See R11
   * - C2
     - precnt is never cleared: each count holds the previous window's remainder
     - medium
     - The logic counts 16 c16 + q_end - q_start from the q read at each stop
     - Bench precnt, six windows with no reset at 12 and 3 GHz, every corner (rows precnt_two_window, precnt_gate_offset); the logic bench's ring counter
   * - C3
     - Band overlap checked without mismatch (7 of 32 seeds non-monotonic at 15 -> 16)
     - high
     - Upper three DAC bits thermometer-coded, 8-fin units; the fine share in the reference diode
     - Bench vcomm, seeds 1001..1032, every corner (row band_overlap_mm): CI 57d2ac5 tt 403.2, ss_cold 358.4, ss_hot 366.5, ff_cold 371.4, ff_hot 450.6 %
   * - C4
     - The time the divider samples p<3:0> is undefined
     - medium
     - preg loads on the rising edge of mo3, 9 + P ring cycles after the output edge
     - Bench mmd checks every period; flow/constraint.sdc holds p<3:0> within 1080 ps of the fdiv edge (the mmd bench's p_setup_ps at ss_cold stretched to a 7.55 GHz ring, less 50 ps for the latch) and no earlier than 538 ps before the next, and bench flow times it at the slow and fast corners (CI 57d2ac5: setup slack 0.3432 ns, hold slack 0.0168 ns over every path)
   * - C5
     - Six-bit accumulators repeat within 128 cycles whatever the seeds
     - medium
     - Carried into R12
     - See R12
   * - C6
     - Documents gave an earlier circuit's figures, lacked vhi, vlo and the window rule, and hid that spur and phase-error benches omit vwin
     - medium
     - Figures from CI cea4058, pins, window and omissions stated
     - README and datasheet, from CI cea4058's logs
