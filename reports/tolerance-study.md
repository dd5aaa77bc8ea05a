# Tolerance study of the constraint searches

Each setting searched the grid points under the two unseen verify points of every D table of sg13g2_dfrbp_1 at tt, each centred on its value in `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`, one session a setting and table, 6 at a time. A boundary counts as kept when it lies within one quantum of the final bracket (100 ps / 256) of the reference's, and a failed search (a half-step rerun that changed an outcome, status 3) fails the setting.

| Setting | Seconds a transient | Relative to today | Time points a transient | Points | Off the reference by more than 0.391 ps | Worst distance (ps) | Failed searches |
|---|---|---|---|---|---|---|---|
| reltol=1e-7 trtol=0.3 step=2/1ps reset (reference) | 2.269 | 3.08 | 2693 | 32 | 0 | 0.000 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps reset | 0.737 | 1.00 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | 0.765 | 1.04 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=1 step=10/5ps alter | 0.648 | 0.88 | 625 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=3 step=10/5ps alter | 0.566 | 0.77 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | 0.673 | 0.91 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=1 step=10/5ps alter | 0.666 | 0.90 | 531 | 32 | 0 | 0.391 | 2: hold_rising:D:rise (1, 7) status 3, hold_rising:D:fall (9, 0) status 3 |
| reltol=1e-5 trtol=3 step=10/5ps alter | 0.463 | 0.63 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=7 step=10/5ps alter | 0.450 | 0.61 | 498 | 32 | 2: setup_rising:D:rise (7, 1) +0.781, setup_rising:D:rise (8, 1) +0.781 | 0.781 | 12: setup_rising:D:rise (1, 8) status 3, setup_rising:D:fall (8, 1) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=0.3 step=20/10ps alter | 0.405 | 0.55 | 362 | 32 | 0 | 0.391 | 1: hold_rising:D:rise (7, 0) status 3 |
| reltol=1e-5 trtol=1 step=20/10ps alter | 0.368 | 0.50 | 318 | 32 | 0 | 0.391 | 3: hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (1, 8) status 3 |
| reltol=1e-4 trtol=0.3 step=10/5ps alter | 0.459 | 0.62 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=1 step=10/5ps alter | 0.486 | 0.66 | 494 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 0) status 3, setup_rising:D:rise (8, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=3 step=10/5ps alter | 0.522 | 0.71 | 487 | 32 | 1: setup_rising:D:fall (9, 0) -0.781 | 0.781 | 19: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (7, 1) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 9) status 3, setup_rising:D:fall (8, 0) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=0.3 step=20/10ps alter | 0.328 | 0.45 | 291 | 32 | 1: hold_rising:D:rise (8, 1) -0.781 | 0.781 | 10: setup_rising:D:rise (1, 7) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:fall (0, 8) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3 |

With today's tolerances, moving the data edge by `alter` instead of reading the deck again before every probe found every one of the 32 boundaries equal to the last digit.

The fastest setting that keeps every boundary is reltol=1e-6 trtol=3 step=10/5ps alter.

Made by `udlex study tolerances --cell sg13g2_dfrbp_1 --corner tt --measured tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl --jobs 6`.
