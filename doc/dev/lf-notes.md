# Loop filter (lf)

lf is the loop's second-order passive filter, with a preset that charges both capacitors from a
resistor ladder while the loop is open. Every resistor and capacitor is scaled by rfac or cfac.

## Filter

R1 in series with C1 runs from vctrl to vss, and C2 sits from vctrl to vss.

| Element | Value | What it sets |
|---|---|---|
| R1 | 4 kOhm | the zero, R1 C1 = 180 ns (fc/8 for fc = 7 MHz) |
| C1 | 45 pF | the integrating capacitor |
| C2 | 1.41 pF | the pole at about 4 fc (C1/C2 = 32) |

With the fine range a share of f, Kvco/N is about 200 MHz/V at tt (140 to 250 MHz/V over the
corners). Icp R1 of about 0.22 V then puts the pump trim's code near the middle of its range, at
about 54 uA. Any load on vctrl adds to C2, so the pin is left open in the product.

The lines of R1, C1 and C2 in spice/lf.sp, with the group label above them and the one below, are
the context of tests/faults/lf_c1_tenth.patch. They must not be edited without making that patch
again.

## Preset

hold = 1 turns on the 64-fin PMOS switch at the top of a ladder from vdd to vss, and drives both
vctrl and C1's node (c1n) from the tap that vsel selects. C1 is therefore charged directly and not
through R1.

| vsel1 vsel0 | Tap | Fraction of vdd | At tt (0.7 V) |
|---|---|---|---|
| 00 | vlo | 0.300 | 0.21 V |
| 01 | vmid | 0.464 | 0.325 V |
| 10 | vhi | 0.629 | 0.44 V |
| 11 | vmid | 0.464 | 0.325 V |

The ladder is 4 kOhm in all and draws 175 uA from 0.7 V while hold = 1. With hold = 0 the open
switch leaves it tied to vss, and it draws nothing. The switch is about 0.1 kOhm (2.6 % of the
ladder), which has been taken out of Ra.

The tap is picked by a two-level transmission-gate multiplexer. vsel1 picks vhi or vlo, and vsel0
picks vmid or that. Two 1-fin inverters make its complements, and a third makes holdb. The
multiplexer has no series stack, so no node floats at DC. Each gate is 32 + 32 fins, about
0.2 kOhm in the middle of the window at ss_cold, which is small beside the tap's own resistance of
about 1 kOhm.

## Preset gates and leakage

hold = 0 opens the two preset gates, one to vctrl and one to c1n, and what remains on vctrl is
their leakage. With hold = 0 the ladder and the multiplexer's output (pre) sit at vss. Each PMOS
half then has its gate 0.3 to 0.5 V above its source and does not leak. Each NMOS half has Vgs = 0,
so it is rvt, 84 nm long and only 8 fins (0.14 nA a fin when off at ff_hot). The NMOS conducts the
vlo preset (Vgs about 0.45 V), and the 96-fin lvt PMOS carries the presets above about 0.3 V
(about 0.4 kOhm at 0.31 V at ss_cold). The first cut used rvt transmission gates of 8 + 8 fins,
which leaked 38 nA at ff_hot once they were enlarged for settling (failures-pump.md).

## Measured

The pump bench measures the presets, C1's settling from 0 V to within 1 % of vmid after hold
rises, and the largest current that the filter draws from vctrl with hold = 0.

| Corner | preset_vlo_v | preset_vmid_v | preset_vhi_v | preset_settle_ns | lf_leak_na |
|---|---|---|---|---|---|
| tt | 0.2096 | 0.3244 | 0.4391 | 365.2 | 0.046 |
| ss_cold | 0.1995 | 0.3087 | 0.4179 | 629.7 | 0.016 |
| ff_hot | 0.2193 | 0.3394 | 0.4595 | 319.1 | 2.54 |

The runs are `signoff sim signoff/pll.toml pump --corner C` on commit 696f647, 2026-12-21, about
30 s of wall time each. The presets hold their fractions of vdd within 0.004 at the three corners.
The settling is that of C1 and C2 (46.4 pF) through the tap, the multiplexer and the preset gates,
about 1.7 kOhm at tt. Note that a wait after a preset that is meant to cover the settling must
allow for 630 ns at ss_cold.
