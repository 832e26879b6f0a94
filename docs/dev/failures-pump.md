# Design failures: phase detector, charge pump, loop filter

Each entry: what failed, why, what fixed it. Found while designing (dev decks and
`signoff sim signoff/pll.toml pump`).

## Operating point stalls on the code decoder (ss_cold, ff_cold)
- Seen: "Timestep too small" / "DC solution failed" at the operating point of every pump deck at
  ss_cold (and at some points at ff_cold), with the trouble reported at unrelated nodes (ibp,
  xb.enb).
- Cause: the first decoder was static CMOS NOR/NAND/AOI gates. With static inputs, the inner node
  of an off series stack floats; at ss_cold its only conductance is leakage of ~1e-15 S, and Newton
  iteration on the BSIM-CMG models does not converge with such nodes next to a high-gain loop
  (found by adding 1 GOhm from only those nodes to vss: the operating point then converged).
- Fix: decoder rebuilt of transmission-gate multiplexers and inverters only (no series stacks;
  every node is driven through an on switch). No simulator options needed.

## Transient stalls when the code switches with large time steps
- Seen: "Timestep too small" a few tens of ps after an icp bit changed, in a long transient with a
  time-step ceiling of 0.1-0.5 ns; with a 10 ps ceiling the same run passes.
- Cause: numerical, not the circuit: the models take large Newton steps (no voltage limiting) when
  the gate of a 35-fin l=42n diode is pulled through the segment-select gates; a small deck (diode,
  one select gate, one pull-down) reproduces it and also runs with 10 ps steps.
- Fix: pump_currents sets each code at an operating point (no code step in a transient). Decks that
  step the code must keep tmax at 10 ps or less (noted in benches/pumplib.py).

## Servo offset at hot corners (first OTA load)
- Seen: idle dump 6-11 mV away from vctrl at ff_hot and ss_hot, UP/DN mismatch up to 1.3 %.
- Cause: the OTA's NMOS mirror load and the trim device had different current densities, so the
  mirror's output side (vi, set by the trim device) and its diode side sat at different drain
  voltages; at 125 C both are below 3 Vt and in weak inversion the mirror ratio then moves by 25 %.
- Fix: the load (Na3/Na4) and the trim device (Ntr) at the same density (0.0625 uA/fin, lvt), so
  vi sits at the diode's level at every corner. Residual at the window edges: < 0.3 %.

## Unity-gain servo took 1.7-3.4 us to settle from power-up
- Seen: after a vdd ramp the dump reached vctrl only after 1.65 us (tt), 3.4 us (ss_cold).
- Cause: the integrator node starts at 0 V and the OTA's tail (0.25-0.5 uA) slews it at
  ~0.1 V/us to its working point (~0.2 V).
- Fix: 45 % of the integrator capacitance goes to pb (a low-impedance bias node outside the servo
  loop, up within ns of the bias) instead of vss, so vi comes up near its working point: 0.2 us at
  tt, 1.0 us at ss_cold, 0.9 us at ff_hot. (Returning it to nb, inside the loop, added a pole and
  made the servo ring once the OTA current was raised.)

## In-phase net charge of -0.44 fC a cycle (8 ps of static phase error)
- Seen: with ref and fb in phase, one pump delivered -0.44 fC net per cycle at tt; stronger output
  drivers in the pfd made it worse (-1.2 fC).
- Cause: skew between up and upb (and dn and dnb) at the switch gates: the steering transmission
  gates' charge and turn-over conduction do not cancel unless the pair crosses together.
- Fix: the pfd's always-on pass gate in the up/dn output paths cut to one fin, which aligns the
  pair under the pump's load: -0.06 fC (-1.1 ps) at tt, similar at ss_cold and ff_hot.

## Pump output leakage and preset leakage
- Preset path, first cut: rvt transmission gates, 8+8 fins: 38 nA from vctrl at ff_hot once
  enlarged for settling (about 2 ps of static phase error). Cause: with hold = 0 the ladder sits at
  vss, so the NMOS half has Vgs = 0 and leaks; the PMOS half is reverse-biased and does not. Fix:
  NMOS half rvt at l=84n and 8 fins, the PMOS half (lvt, 96 fins) carries the upper presets:
  2.5 nA at ff_hot.

## Measurement failures in the bench (not the circuit)
- The first static measurement (up alone, then dn alone) left the dump with one array's current
  and nowhere to go; the dump swung by 0.3 V in 1 ns and coupled into nb and pb, moving the
  measured current by 5 %. Fixed: up and dn on together (output = i_up - i_dn, dump idle), then
  dn alone.
- Pulse widths from `meas ... when` with rise=last picked a crossing of trap ringing (4 ps pulse
  widths reported). Fixed: the current is written out, smoothed over 4 ps and thresholded in
  Python; charge widths are also printed.
