# Crossings of the specification's ranges

The five corners hold the process extremes at their own supply and temperature, and the four
combinations of R and C at the extremes. The specification's ranges also allow a slow process at
the high supply, a fast one at the low supply, and R and C against the process. Each block's
shortest bench runs once at six such combinations, made with `make crossings` (signoff sim with
`--corner` for the process and temperature and `--at` for the rest):

| Name | Process | vdd (V) | Temperature (C) | rfac, cfac |
|---|---|---|---|---|
| ss_cold-vdd-0.735 | ss | 0.735 | -40 | 1.2, 1.2 |
| ss_hot-vdd-0.735 | ss | 0.735 | 125 | 0.8, 0.8 |
| ss_cold-rfac-0.8_cfac-0.8 | ss | 0.665 | -40 | 0.8, 0.8 |
| ff_hot-vdd-0.665 | ff | 0.665 | 125 | 0.8, 1.2 |
| ff_cold-vdd-0.665 | ff | 0.665 | -40 | 1.2, 0.8 |
| ff_hot-rfac-1.2_cfac-1.2 | ff | 0.735 | 125 | 1.2, 1.2 |

The benches are pump (pfd, cp, lf, bias), drift (vtoi, bias, ring, with its own sweep of
temperature and supply about the chosen band), precnt, and mmd (the divider and the retime
flop). The runs were made on commit RUNCOMMIT, 2026-12-21, whose circuits and benches are those
of CI 05c634f.

## Results

