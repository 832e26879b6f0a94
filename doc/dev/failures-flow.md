# Flow failures

## Final report crashed without a display

What failed: with no display, OpenROAD crashed when the flow's final report step opened its GUI
to save pictures (the build has the GUI compiled in, so the stock script always calls
gui::show). Cause: Qt found no platform to draw on. Fix: flow/run.sh exports
QT_QPA_PLATFORM=offscreen, and the same call then runs headless.

## First floorplan routed slowly

What failed: at 45 % utilisation, a placement density of 0.65 and no cell padding, detailed route
left 1074 violations after its first pass (mostly M2 end-of-line keep-outs, M1 and M3 spacing and
M2 shorts, all around pin access), and that pass alone took 10.8 CPU-minutes on two threads. The
second pass was still at 331 violations at 80 % when the run was stopped. Cause: the block's
~510 tie cells (one for each unused asynchronous set pin of ASAP7's reset flop) and ~560 flops
sit close together. Fix: 40 % utilisation, a density of 0.55, ABC's area script and two sites of
padding in global placement and one in detailed placement.
