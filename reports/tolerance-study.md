# Tolerance study of the constraint searches

Each setting searched the grid points under the two unseen verify points of every D table of sg13g2_dfrbp_1 at tt, each centred on its value in `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`, one session a setting and table, 5 at a time. A boundary counts as kept when it lies within one quantum of the final bracket (100 ps / 256) of the reference's, and a failed search (a half-step rerun that changed an outcome, status 3) fails the setting. The settings that keep every boundary are then timed again side by side, and each sweeps the step points in 0.1 ps steps at its step and at its rerun step. The chosen setting keeps every boundary, passes each swept point from the same offset at both steps, and is the fastest side by side.

| Setting | Seconds a transient, shared load | Relative to today | Time points a transient | Points | Off the reference by more than 0.391 ps | Worst distance (ps) | Failed searches |
|---|---|---|---|---|---|---|---|
| reltol=1e-7 trtol=0.3 step=2/1ps reset (reference) | 2.602 | 3.22 | 2693 | 32 | 0 | 0.000 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps reset | 0.807 | 1.00 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | 0.795 | 0.99 | 714 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=1 step=10/5ps alter | 0.719 | 0.89 | 625 | 32 | 0 | 0.391 | 0 |
| reltol=1e-6 trtol=3 step=10/5ps alter | 0.648 | 0.80 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | 0.654 | 0.81 | 571 | 32 | 0 | 0.391 | 0 |
| reltol=1e-5 trtol=1 step=10/5ps alter | 0.553 | 0.68 | 531 | 32 | 0 | 0.391 | 2: hold_rising:D:rise (1, 7) status 3, hold_rising:D:fall (9, 0) status 3 |
| reltol=1e-5 trtol=3 step=10/5ps alter | 0.539 | 0.67 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=7 step=10/5ps alter | 0.504 | 0.62 | 498 | 32 | 2: setup_rising:D:rise (7, 1) +0.781, setup_rising:D:rise (8, 1) +0.781 | 0.781 | 12: setup_rising:D:rise (1, 8) status 3, setup_rising:D:fall (8, 1) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-5 trtol=0.3 step=20/10ps alter | 0.456 | 0.57 | 362 | 32 | 0 | 0.391 | 1: hold_rising:D:rise (7, 0) status 3 |
| reltol=1e-5 trtol=1 step=20/10ps alter | 0.398 | 0.49 | 318 | 32 | 0 | 0.391 | 3: hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (1, 8) status 3 |
| reltol=1e-4 trtol=0.3 step=10/5ps alter | 0.496 | 0.61 | 509 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=1 step=10/5ps alter | 0.483 | 0.60 | 494 | 32 | 0 | 0.391 | 11: setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 0) status 3, setup_rising:D:rise (8, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=3 step=10/5ps alter | 0.477 | 0.59 | 487 | 32 | 1: setup_rising:D:fall (9, 0) -0.781 | 0.781 | 19: setup_rising:D:rise (0, 7) status 3, setup_rising:D:rise (0, 8) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (7, 1) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 9) status 3, setup_rising:D:fall (8, 0) status 3, setup_rising:D:fall (9, 1) status 3, hold_rising:D:rise (0, 7) status 3, hold_rising:D:rise (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:rise (7, 1) status 3, hold_rising:D:rise (8, 0) status 3, hold_rising:D:rise (8, 1) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3, hold_rising:D:fall (9, 0) status 3, hold_rising:D:fall (9, 1) status 3 |
| reltol=1e-4 trtol=0.3 step=20/10ps alter | 0.342 | 0.42 | 291 | 32 | 1: hold_rising:D:rise (8, 1) -0.781 | 0.781 | 10: setup_rising:D:rise (1, 7) status 3, setup_rising:D:rise (1, 8) status 3, setup_rising:D:rise (8, 1) status 3, setup_rising:D:fall (0, 8) status 3, hold_rising:D:rise (1, 7) status 3, hold_rising:D:rise (7, 0) status 3, hold_rising:D:fall (0, 8) status 3, hold_rising:D:fall (0, 9) status 3, hold_rising:D:fall (8, 0) status 3, hold_rising:D:fall (8, 1) status 3 |

Side by side, one table at a time with every setting below running at once:

| Setting | Transients | Seconds a transient | Relative to today |
|---|---|---|---|
| reltol=1e-6 trtol=0.3 step=10/5ps reset | 456 | 0.859 | 1.00 |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | 456 | 0.761 | 0.89 |
| reltol=1e-6 trtol=1 step=10/5ps alter | 456 | 0.703 | 0.82 |
| reltol=1e-6 trtol=3 step=10/5ps alter | 456 | 0.653 | 0.76 |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | 456 | 0.606 | 0.71 |

Each step point swept in 0.1 ps steps at the setting's step and at its rerun step:

| Setting | Point | First pass at the step (ps) | First pass at the rerun step (ps) | Same |
|---|---|---|---|---|
| reltol=1e-6 trtol=0.3 step=10/5ps reset | setup_rising:SCD:rise of sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=0.3 step=10/5ps reset | hold_rising:D:rise of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew | -284.709 | -284.709 | yes |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=0.3 step=10/5ps alter | hold_rising:D:rise of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew | -284.709 | -284.709 | yes |
| reltol=1e-6 trtol=1 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew | 143.676 | 143.676 | yes |
| reltol=1e-6 trtol=1 step=10/5ps alter | hold_rising:D:rise of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew | -284.809 | -284.709 | no |
| reltol=1e-6 trtol=3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew | 143.576 | 143.676 | no |
| reltol=1e-6 trtol=3 step=10/5ps alter | hold_rising:D:rise of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew | -284.809 | -284.709 | no |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | setup_rising:SCD:rise of sg13g2_sdfrbp_2 at 0.25 ns data and 1.8 ns clock slew | 143.576 | 143.676 | no |
| reltol=1e-5 trtol=0.3 step=10/5ps alter | hold_rising:D:rise of sg13g2_dfrbpq_2 at 2.5 ns data and 1.8 ns clock slew | -284.809 | -284.709 | no |

With today's tolerances, moving the data edge by `alter` instead of reading the deck again before every probe found every one of the 32 boundaries equal to the last digit.

The fastest setting side by side that keeps every boundary and passes each swept point from the same offset at both steps is reltol=1e-6 trtol=0.3 step=10/5ps alter.

Made by `udlex study tolerances --cell sg13g2_dfrbp_1 --corner tt --measured tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl --jobs 5`.
