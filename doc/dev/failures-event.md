# Design failures: event model

## Lock criterion fooled by the modulator's pattern

The first lock criterion took the output frequency over 32 reference cycles. On the synthetic
band plan of tests/test_acquire.py the loop never met it at 22 + 1/64, because the modulator's
own pattern moves a 32-cycle window by up to 195 ppm long after the loop has settled. With 6-bit
accumulators the same happened at integer ratios, since the odd first seed keeps the later
stages carrying with a 64-cycle period. We now take 128-cycle windows (512 ns), which stay within
38 ppm of the target once locked, and report the end of the first good window.

## Three-point tuning curves bent the wrong way

A band measured at vlo, vmid and vhi only was first interpolated with a natural cubic spline.
That curve is straight at both ends and bends only at vmid, so its slope at the lock point
differed from the parabola the loop bench fits through the same three points. Three points now
give that parabola, and only longer tables get the spline.

## A loss after lock did not fail the start

`Synth.settle` replayed the lock detector but returned the first 100 ppm point even when the
detector had reported a loss after its lock. A start that the sequencer would restart then gave a
lock time as if nothing had happened. It now raises `NotLocked` on such a loss, and the window
rule (64 samples of vctrl out of its window) enters the same replay.
