# vctrl window comparator: vwin and bench vwin

The loop can hold lock with vctrl outside the 0.20-0.45 V window, where neither the pump's
compliance nor the drift budget holds (design review R27). vwin watches the window: two clocked
comparators test vctrl against 9/14 and 4/14 of vdd (0.6429 and 0.2857 vdd, 0.45 and 0.20 V at
0.7 V) once a reference cycle, and each holds its answer until the next sample. The logic reads
vhi and vlo in the reference domain, counts samples out of the window as loss of lock, and the
sequencer searches the band again.

| Port | Direction | Meaning |
|---|---|---|
| vctrl | in | the loop filter's node (C2 1.41 pF, R1 to C1) |
| clk | in | the reference: the comparators sample at its falling edge |
| hi | out | 1 while the last sample had vctrl above 9/14 vdd |
| lo | out | 1 while the last sample had vctrl below 4/14 vdd |

In spice/pll.sp the cell is `xvwin vdd vss vctrl ref vhi vlo vwin`, and vhi and vlo are ports of
pll. We clock it with ref itself. The pump's pulses follow ref's rising edge, so a sample at the
falling edge sees vctrl half a period after them, settled. Both answers settle within a
nanosecond, well before the next rising edge, where the logic reads them.

## Circuit

The thresholds come from a resistor ladder across the supply (25k, 25k and 20k, scaled by rfac,
10 uA at 0.7 V). Its ratios do not move with R's spread or with vdd, which is what the window
needs, because the presets and the drift budget are ratios of vdd too. Each tap carries C2's
capacitance (1.41 pF x cfac), so a comparator's kickback moves both of its inputs alike.

The two comparators are StrongARM latches of opposite type, each where its input pair has gate
drive. The upper one compares vctrl with the upper tap near 0.45 V and has an NMOS pair. It is
clocked by an inverted copy of clk, so it evaluates while ref is low. The lower one works near
0.20 V, where an NMOS pair would be in deep weak inversion at ss_cold. It has a PMOS pair and
evaluates while clk is low. Both are reset while ref is high, with every inner node at its rail,
so no state is carried from one sample to the next. A ratioed latch behind each comparator (set
and reset devices against a weak cross-coupled pair) holds hi or lo through the reset.

| Devices | Fins | Why |
|---|---|---|
| input pairs Nhv/Nhr, Nlv/Nlr | 192 | 2.0 mV offset sigma from the pair (20 mV/sqrt(192) x sqrt(2)) |
| latch pairs | 16 | about 1 mV at the input, behind the pair's gain |
| tails | 8 | limit the integrating current; with 16 fins the pair's drains rose by 0.1 V/ps and the transient stopped |
| resets | 2 | reset every node within the 2 ns half period |
| clock inverter | 12 | drives the NMOS side: Nhc, the tail and four resets |
| latch set/reset | 4 (PMOS), 2 (NMOS) | overpower a 1-fin keeper of twice the minimum length |
| dummies Nhc, Nlc | 192 | cancel the kickback (below) |

The cell has 38 transistors, so the whole lock deck grows by 38, and by 4 more for the loads on
vhi and vlo (a 1-fin inverter each on the load supply, with {cwire}).

### Kickback

Each sample moves charge into vctrl: the tail and the drains of the input device swing by most of
the supply and couple through its gate capacitance, and the reset takes the charge back half a
period later. That square wave on vctrl is a reference spur. With 64-fin pairs it was 0.65 fC a
sample at 0.20 V and 283 uV at 250 MHz on vctrl. The two comparators kick in opposite directions
and cancel only near the middle of the window.

We cancel it with a dummy of each vctrl input device whose drain and source sit on the clock of
the opposite phase, so its gate charge moves against the pair's at both edges. A dummy with the
input device's fins (192) and the same type does this over the whole window. The two dummies must
have equal fins, because their overlap charges cancel only then. The taps have no dummies: a
dummy moves its node at the clock edge, before the pair's own kick, and on the taps that narrowed
the window by 4 to 7 mV (doc/dev/failures-vwin.md).

## Bench vwin

`python3 benches/vwin.py` (signoff/pll.toml bench vwin, cell vwin) runs every corner with the
fixed seeds 1001..1032, delvtrand = svt1/sqrt(nfin) x a seeded normal draw per device, devices in
file order. The clock is a pulse source through two inverters, and each output drives {cwire}
and a 1-fin inverter. vctrl sees C2 and R1 in parallel to a source that stands for C1.

Thresholds are found by bisection, one decision a reference cycle. The run stops after each
sample (ngspice's stop, alter and resume), reads hi and lo, and moves each copy's source: a step
of the source reaches vctrl at once through C2. Seven decisions over +-32 mV leave a bracket of
0.5 mV, and the threshold is its middle. Then vctrl sits 10 mV inside and 10 mV outside each
target and every wrong output is counted. One deck an edge and half the seeds a deck, two decks
at a time. A fifth deck runs matched copies at 0.20, 0.325 and 0.45 V with the real R1 for the
supply current, the charge into vctrl in each half period and the ripple at 250 MHz.

Three things in the bench are there for accuracy. The clock stays high for 150 ns before the first
sample, because under uic the devices' inner nodes start at 0 V and kick the taps by 5 to 10 mV
at the first step. The first two samples are not used. The search decks take 1 kOhm in place of
R1, because with 4 kOhm 1.7 % of each probe's step was still missing at the next sample (the
cells' 40 fF of input against C2). The kickback figures come from the deck with the real R1.

The search reads within a quarter of a millivolt. A matched cell stepped by 0.5 mV a cycle over
+-10 mV, up and then down, switched between the same two steps both ways at each edge at tt and
ff_cold: its thresholds lie within 0.5 mV of their targets, with no hysteresis that 0.5 mV steps
can see (a development deck built on the bench's functions, a253dc1, 2026-12-22).

## Figures

Runs: `signoff sim signoff/pll.toml vwin --corner CORNER --out /tmp/vwin/b4_CORNER`, commit
5e33ad6, 2026-12-22. Offsets are threshold minus target over the 32 seeds.

| Corner | vwin_offset_max_mv | lo edge mean / sigma (mV) | hi edge mean / sigma (mV) | vwin_errors | vwin_current_ua | vwin_kick_fc | vwin_ripple_uv | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.75 | +0.16 / 2.40 | -0.78 / 2.38 | 0 | 26.1 | 0.22 | 124.8 (0.20 V) | 143 |
| ss_cold | 6.75 | +0.16 / 2.22 | -0.70 / 2.32 | 0 | 21.5 | 0.19 | 266.1 (0.20 V) | 142 |
| ss_hot | 7.25 | -0.14 / 3.10 | -0.63 / 2.52 | 0 | 28.3 | 0.22 | 230.5 (0.20 V) | 142 |
| ff_cold | 6.75 | +0.47 / 2.24 | -1.14 / 2.19 | 0 | 25.6 | 0.26 | 199.5 (0.20 V) | 152 |
| ff_hot | 7.25 | +0.20 / 3.10 | -0.77 / 2.57 | 0 | 33.7 | 0.25 | 150.3 (0.20 V) | 159 |

The worst seed is 1008 (upper edge) at every corner. The rows hold the offset to 15 mV and the
errors to 0. Since a seed beyond 10 mV fails a decision level, the decision row is the tighter
one, and the worst seed sits 2.75 mV inside it. The supply current is the ladder's 10 uA and the
comparators' switching.

### Reference spur

The spur from a ripple A1 on vctrl is 20 log10(Kvco A1 / (2 f_ref)). The bench prints it for
1 GHz/V. The largest gain is band 31's, about 5.4 to 5.6 GHz/V (bench refspur at tt and ff_cold,
doc/dev/pump-notes.md), so the spur is about 14.8 dB above the printed figure. At the worst level
(0.20 V at every corner) that gives -57.3 dBc at tt, -50.7 at ss_cold, -51.9 at ss_hot, -53.2 at
ff_cold and -55.6 at ff_hot, against the specification's -35 dBc. The refspur bench (pump, PFD and
filter) read -69 to -81 dBc in CI 57d2ac5, so vwin's kickback is now the larger share of the
reference spur, and the refspur deck does not contain it yet.

The charge in a half period does not quite return in the next (net up to 0.125 fC a cycle at
ff_cold). A DC gate current of the input devices is below 0.1 nA, and in a one-device test the
average gate current under a pulsed drain moved between -25 and +13 nA with the step and the
integration method, so we read the net as the integration's error and not as a load on vctrl.

## In the whole loop

The lock deck (`signoff sim signoff/pll.toml lock --corner tt`) holds vwin inside pll, with vhi
and vlo each into a 1-fin inverter on the load supply. On this branch (5e33ad6, out
/tmp/vwin/lock_tt2) and on main (ef419d1, out /tmp/vwin/main_lock_tt), run side by side on
2026-12-22 at a load of about 4:

| Run | freq_error_ppm | model_error_pct | whole deck | CPU (s) |
|---|---|---|---|---|
| main ef419d1 | 8.33 | 3.11 | 360 s, 2.14 s a simulated ns | 384 |
| with vwin 5e33ad6 | 0.77 | 2.79 | 394 s, 2.34 s a simulated ns | 417 |

vwin adds 38 transistors to the deck's 481 and its loads 4 more, and the deck costs 9 % more,
about what the device count says. Both runs take the same 37,600 time points at 4.49 ps.
The frequency error moved with the start: with the same lock point (0.3231 V) and preset, the ring
read -763 ppm before the release against -1799 ppm on main. We did not trace which part of vwin
moves vctrl before the release. Both errors are far inside the 100 ppm of the row.

With `save` and `wrdata` of that deck extended by vhi and vlo (a copy run by hand, not the bench),
vlo stayed low throughout and vhi was high only until 37 ns: under uic the taps start at 0 V and
charge with a time constant of 23 ns at tt (33 ns at ss_cold), so thi is below vctrl until then.
From 40 ns to the end at 168 ns, through the whole lock, both stayed below 3 mV while vctrl moved
between 0.315 and 0.343 V. After power-up the logic must not read vhi and vlo until the taps have
settled (about 0.15 us at ss_cold), which the bias wait of 0.2 us covers.

The power deck (`signoff sim signoff/pll.toml power --corner tt`, 2026-12-22) read 3.091 mW with
vwin (5e33ad6) against 3.062 mW on main (ef419d1), locked at 6.5 GHz with vctrl near 0.41 V.

The behavioural loop (`make behav`, spice/behav/vwin.sp: ideal comparators against the same
ratios, sampled at clk's falling edge) locked at 5.4999 GHz with vctrl at 0.3645 V, and vhi and vlo
stayed at 0 V from 0.6 to 1.0 us (5e33ad6, 2026-12-22).

## Open

- The refspur deck (pump, PFD and filter in lock) has no vwin, though vwin's kickback now sets
  most of the reference spur (about -51 to -57 dBc against -69 to -81 dBc without it).
- The logic does not read vhi and vlo yet, so the logic bench's two loss-of-lock cases stay missed
  until the lock detector counts samples out of the window.
