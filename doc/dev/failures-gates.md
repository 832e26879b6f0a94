# Design failures: pfd reset path, precnt

Each entry gives what failed, the cause and the fix. They were found with
`signoff sim signoff/pll.toml BENCH --corner C [--at cwire=0.3e-15]` and with dev decks that run
the pump bench's overlap and missing-edge decks (benches/pumplib.py) on a trial pfd.

## pfd_overlap at doubled wire loads (first cut)
- Seen: 50 ps against 45 at ss_hot with every local wire at 0.30 fF (36 ps at 0.15 fF).
- Cause: the reset request is a four-high NMOS stack of 2-fin devices, and each of its three inner
  nodes carries a wire that must discharge through the stack. It was the slowest step of the
  reset loop (18 ps at ss_hot, 24 ps with the wires doubled) and the one that grew most.
- Fix: the stack at 4 fins (13 ps and 18 ps). The overlap is 38 ps at ss_hot with doubled wires.

## precnt at 12 GHz, ss_hot, doubled wire loads (first cut)
- Seen: precnt_two_window counted 213 of 333 edges in the first 12 GHz window, four windows wrong.
- Cause: stages 1 to 3 are clocked by the previous stage's n2, which moves for at most one ck half
  period and loses each stage's evaluation delay on the way down the ripple. With the wires
  doubled, n2_1's pulse peaked at 0.57 V (vdd 0.665 V) and qb_2 rose only to 0.34-0.38 V inside
  n2_2's dip before the keeper pulled it back, so q2 settled mid-rail and stages 2 and 3 toggled
  at random.
- Fix: the n2 pull-ups and pull-downs and the qb drivers of stages 1 to 3 at 4 to 6 fins. Stage 0
  and the gate are unchanged, so the ring sees the same load.

## Overlap too short with one delay inverter (dev deck, not kept)
- Seen: with the reset delay cut to one 4-fin inverter and the request, reset and upn pull-up
  all at 4 fins, the UP and DN currents never reached half the static current, at ss_hot with
  doubled wires and at ff_cold.
- Cause: the reset arrived before the pulses had passed the output inverters, so the pump saw no
  pulse at all. This is the dead zone the reset delay is there to prevent.
- Fix: the three-inverter delay was kept, and only the request stack was made stronger.

## Missing-edge deck stops at ff_cold with 2-fin request pull-ups
- Seen: with the request's four PMOS pull-ups at 2 fins, the pump bench's missing-edge deck
  stopped on a time step too small at ff_cold on every grid (500, 200, 50 and 20 ps), at ref's
  falling edge (3.535 ns), and the start deck needed its last grid.
- Cause: not traced. It is numerical (the trouble node was the input pair's r1, outside the
  pfd), and the same deck runs on the first grid at every corner with 1-fin pull-ups.
- Fix: the pull-ups stay at 1 fin. They only end the reset, so the overlap is unchanged (38 ps at
  ss_hot with doubled wires either way).
