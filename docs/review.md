# Design review: the project's table

The design review of the plan (findings R1..R9) and the second review's cases (issue 4, C1..C5),
each with the test or run that shows it, and its status. "Done" means the run exists and its
result is stated; "planned" means nothing has been run for it yet.

## Findings R1..R9

| ID | Finding | Test or run | Status |
|---|---|---|---|
| R1 | Loop geometry: zero at fc/4 gave peaking and bandwidth misses | loop bench over five corners, N = 20..26, gain x0.8 / x1.2; lock bench phase step at ss_hot | planned: needs the model (loop bench); the lock deck already steps the reference phase at 0.4 us |
| R2 | Count resolution of band search and Kvco count | start-up event model; RTL bench of the counter path; precnt transistor bench at 1.2 x top | partly: precnt counts at the ring's top frequency in the vco bench's gate checks (see below); the event model and the counter RTL are planned |
| R3 | Static phase error: overlap x mismatch | pfdcp at all corners, 32 seeds, vctrl 0.20/0.325/0.45 V | planned (pfdcp bench); the pump bench prints overlap and UP/DN mismatch without mismatch seeds (see below) |
| R4 | Band coverage over corners | vco bench at all five corners: k, f_low, f_high, overlap | done at tt and the other corners: see RESULTS_VCO below |
| R5 | Ring swing: ck restored to vdd | vco bench: ck high level, mmd period errors at P = 1 and 14 | done: see RESULTS_VCO below |
| R6 | Retime window and P timing | mmd + retime bench with a recorded MASH3 sequence at 5.5625 and 6.5 GHz and 1.2 x top; the lock bench compares P at the mmd pins with the model | done at tt (also run at ss_cold and ff_hot by hand): see RESULTS_MMD below; lock bench P log: see RESULTS_LOCK |
| R7 | Register ranges | logic bench writes 0, 19, 27, 31 and 26 + 63/64 in both modes | the mash111 part is done (logic bench: P stays in 1..14, saturation flagged, under Verilator and Icarus); the regs part (refused writes, error flag) is planned with regs |
| R8 | Ratio or mode change while locked | logic bench of seq/regs; model event run; obuf no-runt bench | planned (seq, regs, model); obuf's gate is synchronised to ck (see the vco bench's gate checks) |
| R9 | Simulation time of the whole deck | 50 ns whole-deck run at tt and ss_cold: wall time per simulated ns, time step, projection; lock bench prints its wall time | done: see RESULTS_COST below |

RESULTS_PLACEHOLDER

## Second review (issue 4): cases C1..C5

| Case | What it says | Shortest run | Status |
|---|---|---|---|
| C1 | With the band chosen once at start-up, about 1 % of tuning is left for drift; temperature or supply drift then loses lock and seq restarts with the clock gated | a vco run: band chosen at ss_cold (-40 C), then the same band at 125 C at the same vctrl | CASE1_PLACEHOLDER |
| C2 | precnt is never cleared: each count includes the previous window's remainder | an RTL bench of the counter path with a precnt model that does not start at zero; a transistor count of two successive windows | not built yet (bandsearch): the rule is written into the pending list and here: the logic reads q before and after each window and counts 16 c16 + q_end - q_start (no clear port needed; precnt's q is read only when stopped) |
| C3 | Band overlap checked without mismatch | vco bench with the fixed mismatch seeds | still open, listed (vco-mismatch in signoff/pending) |
| C4 | The time the divider samples p<3:0> is undefined; no bench includes the real logic delay | mmd bench | fixed in the mmd: the P register loads on the rising edge of mo3, 9 + P ring cycles after the output edge and 7 before the next; P may change up to ~8.5 ring cycles after a rising fdiv edge and is held ~7 cycles before the next (docs/dev/div-notes.md); the mmd bench checks every period. The flow constraint on p<3:0> to that point is not built yet (listed: flow-p-timing) |
| C5 | Six-bit accumulators repeat within 128 cycles whatever the seeds, so the -40 dBc fractional spur row can't be met | period of P from model/mash111.py at W = 6 and 18 | held: at W = 6 the period is 128 (NFRAC 1, 63) or 64/128 (NFRAC 2) for seeds 0 and for an odd first seed; at W = 18 with seeds 0 it is the same sequence, with an odd first seed 2^19. mash111 has the width as a parameter (W, NFRAC in the top 6 bits); the product keeps W = 6 as the architecture states until the model measures the spur (frac_spur is pending, stretch) |
