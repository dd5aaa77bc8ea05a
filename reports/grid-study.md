# Coarser constraint grids

Each candidate grid keeps the end slews of every axis and any subset of the interior slews, the same slews on both axes, as a cell description gives them. The measured value of every dropped grid point is compared with the bilinear lookup on the kept points, and the ratio is the difference over the allowed error at tt (the larger of 5% of the measured value and 2 ps). A candidate fits when its worst ratio is at most 0.9. Every table lists the candidate of least worst ratio for each count of kept points. The measurements come from `tests/cases/study/sg13g2_sdfrbp_2.tt.jsonl`.

## setup_rising:D:rise

The full grid has 9 data slews by 9 clock slews, 81 points. The smallest grid within 0.9 of the allowed error keeps 36 of the 81 points (6 by 6), with a worst ratio of 0.851 at data slew 0.4 ns and clock slew 2.5 ns.

| Points | Data slews kept (ns) | Clock slews kept (ns) | Worst ratio | Worst at data and clock slew (ns) |
|---|---|---|---|---|
| 4 | 0.01, 2.5 | 0.01, 2.5 | 8.835 | 0.01, 1.1 |
| 9 | 0.01, 0.4, 2.5 | 0.01, 0.4, 2.5 | 2.853 | 0.01, 1.8 |
| 16 | 0.01, 0.25, 1.1, 2.5 | 0.01, 0.25, 1.1, 2.5 | 1.406 | 0.01, 0.1 |
| 25 | 0.01, 0.1, 0.4, 1.1, 2.5 | 0.01, 0.1, 0.4, 1.1, 2.5 | 1.208 | 0.25, 2.5 |
| 36 | 0.01, 0.055, 0.25, 0.75, 1.8, 2.5 | 0.01, 0.055, 0.25, 0.75, 1.8, 2.5 | 0.851 | 0.4, 2.5 |
| 49 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.8, 2.5 | 0.640 | 0.01, 1.1 |
| 64 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.442 | 0.055, 0.055 |
| 81 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.000 | none dropped |

## setup_rising:SCD:rise

The full grid has 9 data slews by 9 clock slews, 81 points. The smallest grid within 0.9 of the allowed error keeps 36 of the 81 points (6 by 6), with a worst ratio of 0.886 at data slew 0.4 ns and clock slew 2.5 ns.

| Points | Data slews kept (ns) | Clock slews kept (ns) | Worst ratio | Worst at data and clock slew (ns) |
|---|---|---|---|---|
| 4 | 0.01, 2.5 | 0.01, 2.5 | 8.831 | 0.01, 1.1 |
| 9 | 0.01, 0.4, 2.5 | 0.01, 0.4, 2.5 | 2.920 | 0.01, 1.8 |
| 16 | 0.01, 0.25, 1.1, 2.5 | 0.01, 0.25, 1.1, 2.5 | 1.427 | 0.01, 0.1 |
| 25 | 0.01, 0.1, 0.4, 1.1, 2.5 | 0.01, 0.1, 0.4, 1.1, 2.5 | 1.148 | 0.25, 2.5 |
| 36 | 0.01, 0.055, 0.25, 0.75, 1.8, 2.5 | 0.01, 0.055, 0.25, 0.75, 1.8, 2.5 | 0.886 | 0.4, 2.5 |
| 49 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.8, 2.5 | 0.642 | 0.01, 1.1 |
| 64 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.422 | 0.055, 0.055 |
| 81 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8, 2.5 | 0.000 | none dropped |

## setup_rising:SCE:rise

The full grid has 10 data slews by 10 clock slews, 100 points. The smallest grid within 0.9 of the allowed error keeps 49 of the 100 points (7 by 7), with a worst ratio of 0.599 at data slew 0.55 ns and clock slew 0.4 ns.

| Points | Data slews kept (ns) | Clock slews kept (ns) | Worst ratio | Worst at data and clock slew (ns) |
|---|---|---|---|---|
| 4 | 0.01, 2.5 | 0.01, 2.5 | 15.468 | 0.01, 1.1 |
| 9 | 0.01, 0.55, 2.5 | 0.01, 0.55, 2.5 | 2.817 | 0.25, 2.5 |
| 16 | 0.01, 0.4, 0.75, 2.5 | 0.01, 0.4, 0.75, 2.5 | 2.003 | 0.1, 2.5 |
| 25 | 0.01, 0.25, 0.55, 1.1, 2.5 | 0.01, 0.25, 0.55, 1.1, 2.5 | 1.079 | 0.01, 1.8 |
| 36 | 0.01, 0.25, 0.55, 0.75, 1.8, 2.5 | 0.01, 0.25, 0.55, 0.75, 1.8, 2.5 | 1.054 | 0.1, 2.5 |
| 49 | 0.01, 0.055, 0.25, 0.55, 0.75, 1.8, 2.5 | 0.01, 0.055, 0.25, 0.55, 0.75, 1.8, 2.5 | 0.599 | 0.55, 0.4 |
| 64 | 0.01, 0.1, 0.25, 0.4, 0.55, 1.1, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.55, 1.1, 1.8, 2.5 | 0.471 | 0.1, 0.75 |
| 81 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.211 | 0.055, 2.5 |
| 100 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.000 | none dropped |

## Shared by setup_rising:D:rise, setup_rising:SCD:rise, setup_rising:SCE:rise

The shared grid has 10 data slews by 10 clock slews, 100 points, and the tables hold 81, 81 and 100 points in that order. A table keeps a slew of the shared grid only where its own grid has it. The smallest grid within 0.9 of the allowed error keeps 49 of the 100 points (7 by 7), with a worst ratio of 0.886 at data slew 0.4 ns and clock slew 2.5 ns of setup_rising:SCD:rise.

| Points | Data slews kept (ns) | Clock slews kept (ns) | Worst ratio | Worst at table, data and clock slew (ns) |
|---|---|---|---|---|
| 4 | 0.01, 2.5 | 0.01, 2.5 | 15.468 | setup_rising:SCE:rise at 0.01, 1.1 |
| 9 | 0.01, 0.4, 2.5 | 0.01, 0.4, 2.5 | 4.296 | setup_rising:SCE:rise at 0.01, 1.1 |
| 16 | 0.01, 0.4, 0.75, 2.5 | 0.01, 0.4, 0.75, 2.5 | 2.055 | setup_rising:SCD:rise at 0.1, 2.5 |
| 25 | 0.01, 0.25, 0.55, 1.1, 2.5 | 0.01, 0.25, 0.55, 1.1, 2.5 | 1.427 | setup_rising:SCD:rise at 0.01, 0.1 |
| 36 | 0.01, 0.1, 0.4, 0.55, 1.1, 2.5 | 0.01, 0.1, 0.4, 0.55, 1.1, 2.5 | 1.208 | setup_rising:D:rise at 0.25, 2.5 |
| 49 | 0.01, 0.055, 0.25, 0.55, 0.75, 1.8, 2.5 | 0.01, 0.055, 0.25, 0.55, 0.75, 1.8, 2.5 | 0.886 | setup_rising:SCD:rise at 0.4, 2.5 |
| 64 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.8, 2.5 | 0.642 | setup_rising:SCD:rise at 0.01, 1.1 |
| 81 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.442 | setup_rising:D:rise at 0.055, 0.055 |
| 100 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.01, 0.055, 0.1, 0.25, 0.4, 0.55, 0.75, 1.1, 1.8, 2.5 | 0.000 | none dropped |

Made by `udlex study grid --measured tests/cases/study/sg13g2_sdfrbp_2.tt.jsonl --cell sg13g2_sdfrbp_2 --corner tt --tables setup_rising:D:rise,setup_rising:SCD:rise,setup_rising:SCE:rise --description tests/cases/study/sg13g2_sdfrbp_2.run-n.toml --square --shared`.
