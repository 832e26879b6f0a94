# Datasheet notes

doc/datasheet.md is written from the sources and from the logs of CI runs, with no simulation of
its own. Its figures from CI are placeholders that /work/drafts/fill.py fills from the final run's
folder: `{{BENCH.FIGURE:MODE}}` takes the figure from spec/BENCH/CORNER/command.log (MODE tt or a
corner name for one value, min or max for the worst with its corner, all for every corner), and
`{CI}` is the run's name. Figures that no bench prints as `name = number` are quoted with their
run instead (the jitter by source and the free ring's phase noise, both from CI e5cab68).

## What was read

- spice/pll.sp and the headers of every leaf cell, for the core's pins and their meaning.
- logic/rtl: pll_ctrl, regs, seq, bandsearch, pumptrim, lockdet, ringcount, fdivload, mash111,
  trim_pkg, and doc/dev/logic-notes.md, for the ports, the register map and the sequence. The
  reset values of STATUS come from the RTL: BAND reads 0 and CODE 8 until the first calibration.
- signoff/pll.limits.toml and signoff/pll.toml, for every row, its limit and its corners.
- The logs of CI e5cab68 (/tmp/ci2/build/signoff/pll/spec), to see which figures each bench
  prints. The power bench prints total_mw alone. The shares by block come from the vco bench
  (p_osc_mw, p_dig_mw at f_p_ghz) and the mmd bench (mmd_power_6g5_uw). Nothing prints the PFD,
  pump and filter apart, or the logic's power.
- doc/wire-loads.md and doc/crossings.md, quoted with their runs (the 2x run of 087fe4f beside
  CI 05c634f, the mends' single runs, and `make crossings` on e5cab68).
- The modes branch as merged into main (49f5d01 to 43deb87, merged at f328803, and the cosim
  change d72a187): logic/rtl/regs.sv for MODE's FRAC [0] and ORDER [5:4], doc/dev/modes-notes.md
  for the model's spur and jitter by order (`make modes` on a tt loop run of ca1085c) and the one
  whole transistor lock in MASH 1-1 at tt (df865c5). main was merged into track/sheet at 5a7fbbb.
- doc/crossings.md as rerun on ca1085c (072e723) and signoff/pending of d72a187 for the open
  items.
- The flow branch as committed (fbea373 to c8bb58a), not yet merged into main: flow/constraint.sdc
  for the clocks and the p<3:0> budget, benches/flow.py for its three figures, the fault
  tests/faults/flow_route_cut_short.patch, and doc/plots/routed_logic.py, which draws
  doc/plots/routed_logic.png. The datasheet names these files, which reach main with the flow
  branch.
- The reference paper, for the comparison. Its plain-text copy has lost minus signs and the
  degree symbol, so "98 dBc/Hz", "120 dBc/Hz" and "0.9 rms" are read as -98 dBc/Hz, -120 dBc/Hz
  and 0.9 degrees rms, as the paper's context makes plain. The conversion of 0.9 degrees to
  about 0.47 ps at 5.3 GHz is ours.

## Check of the placeholders

`python3 /work/drafts/fill.py /tmp/ci2/build/signoff/pll doc/datasheet.md /tmp/sheet_filled_e5cab68.md "CI e5cab68"`
(2026-12-21, on the datasheet's own commit) filled every placeholder but the three flow figures,
which CI e5cab68 did not have. The filled copy was read through for units and worst corners and
was not committed.

## Placeholders used

vco: f_low_ghz (all, max), f_high_ghz (all, min), overlap_min_pct (all, min), ck_high_min_frac
(all, min), mmd_err_p1 (all, max), mmd_err_p14 (all, max), band_step_max_mhz (max), fine_min_pct
(all), kvco_over_n_min_mhz_per_v (min), kvco_over_n_max_mhz_per_v (max), push_mhz_per_mv (all),
f_p_ghz (tt), p_osc_mw (tt, max), p_dig_mw (tt, max).

loop: bw_min_mhz (all, min), bw_max_mhz (all, max), peaking_db (all, max), rj_int_ps (tt),
rj_frac_ps (tt), lock_time_us (all, max), frac_spur_dbc (all, max), gain_err_max_pct (all, max),
pm_min_deg (min).

lock: freq_error_ppm (all, max, tt), model_error_pct (all, max), p_pin_mismatches (all, max).

pump: icp_span (all, min), icp_step_max_pct (all, max), pfd_overlap_ps (all, max, min),
missing_edge_errors (all, max), pump_ton_ps (max), icp_c00_ua (tt), icp_c15_ua (tt),
icp_window_pct (max), updn_mismatch_max_pct (max), preset_vlo_v, preset_vmid_v, preset_vhi_v
(tt), preset_settle_ns (max), lf_leak_na (max), start_ns (max).

pfdcp: spe_ps (all, max), dead_zone_ps (max). refspur: ref_spur_dbc (all, max). power: total_mw
(tt). logic: failures (tt). mmd: mmd_err_5g56, mmd_err_6g5, setup_margin_ps, hold_margin_ps,
p_setup_ps, p_hold_ps, mmd_power_6g5_uw (tt). precnt: count_errors, gate_offset_errors (all,
max). vcomm: overlap_min_pct (all, min). drift: margin_mv (all, min). flow: setup_slack_ns,
hold_slack_ns, drc_violations (tt). And `{CI}`.
