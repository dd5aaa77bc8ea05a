# Tolerance study of the constraint searches

Each setting searched the grid points under the two unseen verify points of every D table of sg13g2_dfrbp_1 at tt, each centred on its value in `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`, one session a setting and table, 4 at a time. A boundary counts as kept when it lies within one quantum of the final bracket (100 ps / 256) of the reference's, and a failed search (a half-step rerun that changed an outcome, status 3) fails the setting. The settings that keep every boundary are then timed again side by side, and each sweeps the step points in 0.1 ps steps at its step and at its rerun step. The chosen setting keeps every boundary, passes each swept point from the same offset at both steps, and is the fastest side by side.

| Setting | Seconds a transient, shared load | Relative to today | Time points a transient | Points | Off the reference by more than 0.391 ps | Worst distance (ps) | Failed searches |
|---|---|---|---|---|---|---|---|
| reltol=1e-7 trtol=0.3 step=2/1ps reset (reference) | 3.057 | 3.80 | 2693 | 32 | 0 | 0.000 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps reset | 0.805 | 1.00 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | 0.653 | 0.81 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=1 step=10/5ps alter | 0.736 | 0.91 | 625 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=3 step=10/5ps alter | 1.004 | 1.25 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | 0.969 | 1.20 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=1 step=10/5ps alter | 0.793 | 0.99 | 531 | 32 | 0 | 0.391 | 2: hold_rising:D:rise (1, 7) status 3, hold_rising:D:fall (9, 0) status 3 |
| reltol=1e-5 trtol=3 step=10/5ps alter | 0.488 | 0.61 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=7 step=10/5ps alter | 0.531 | 0.66 | 498 | 32 | 2: setup_rising:D:rise (7, 1) +0.781, setup_rising:D:rise (8, 1) +0.781 | 0.781 | 12: setup_rising:D:rise (1, 8) status 3, setup_rising:D:fall (8, 1) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=0.3 step=20/10ps alter | 0.843 | 1.05 | 362 | 32 | 0 | 0.391 | 1: hold_rising:D:rise (7, 0) status 3 |
| reltol=1e-5 trtol=1 step=20/10ps alter | 0.625 | 0.78 | 318 | 32 | 0 | 0.391 | 3: hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (1, 8) status 3 |
| reltol=1e-4 trtol=0.3 step=10/5ps alter | 0.514 | 0.64 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=1 step=10/5ps alter | 0.539 | 0.67 | 494 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 0) status 3, setup_rising:D:rise (8, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=3 step=10/5ps alter | 0.457 | 0.57 | 487 | 32 | 1: setup_rising:D:fall (9, 0) -0.781 | 0.781 | 19: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (7, 1) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 9) status 3, setup_rising:D:fall (8, 0) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=0.3 step=20/10ps alter | 0.357 | 0.44 | 291 | 32 | 1: hold_rising:D:rise (8, 1) -0.781 | 0.781 | 10: setup_rising:D:rise (1, 7) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:fall (0, 8) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3 |

Side by side, one table at a time with every setting below running at once:

| Setting | Transients | Seconds a transient | Relative to today |
|---|---|---|---|
| reltol=1e-6 trtol=0.3 step=10/5ps reset | 456 | 0.865 | 1.00 |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | 456 | 0.806 | 0.93 |
| reltol=1e-6 trtol=1 step=10/5ps alter | 456 | 0.711 | 0.82 |
| reltol=1e-6 trtol=3 step=10/5ps alter | 456 | 0.668 | 0.77 |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | 456 | 0.676 | 0.78 |

Each step point swept in 0.1 ps steps at the setting's step and at its rerun step:

| Setting | Point | First pass at the step (ps) | First pass at the rerun step (ps) | Same |
|---|---|---|---|---|
| reltol=1e-6 trtol=0.3 step=10/5ps reset | setup_rising:SCD:rise of sg13g2_sdfrbp_2 (3, 7) | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 (3, 7) | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=1 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 (3, 7) | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 (3, 7) | 143.576 | 143.676 | no |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 (3, 7) | 143.576 | 143.676 | no |

With today's tolerances, moving the data edge by `alter` instead of reading the deck again before every probe found every one of the 32 boundaries equal to the last digit.

The fastest setting that keeps every boundary is reltol=1e-6 trtol=1 step=10/5ps alter.

Made by `udlex study tolerances --cell sg13g2_dfrbp_1 --corner tt --measured tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl --jobs 4`.
