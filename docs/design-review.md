# Design review status

The shared design review lists eleven findings against the first plan of udlex (DR-1 to DR-11). The table below gives, for each one, the test or run that shows its fix in this project, or says plainly which part is not built yet. Findings that came up while the first slice was built follow as DR-12 and DR-13. Runs named here are sessions of `udlex sim` at tt whose logs lie in `build/runs/tt/CELL/session.log`, and the numbers come from the run listed under "Runs" at the end.

| ID | Finding | Status in the project | Shown by |
|---|---|---|---|
| DR-1 | a failed measure inside a search ended the session | Fixed. Every probe reads `find v(q) at=`, `min` and `max` over a window, so it always returns a number. A `when` measure outside a search keeps the value -1e30, which the parser reads as a failed measure that fails its table, naming the log line. Any other ngspice error fails the session. | `sim::records` tests (`a_failed_measure_names_its_line`, `garbled_lines_fail_with_the_line`), `sim::runner` test `tolerates_only_a_failed_when_measure`, `char::delay` test `a_missing_point_or_failed_measure_fails` |
| DR-2 | the pass tests assumed that Q moves after the clock | Fixed for the flip-flop setup and hold, the only arcs built so far. Each table has its own captured value and reference edge, and the output must stay within 10% of VDD of the expected rail after it settles, which also catches a late flip back. Removal, latch and clock-gate arcs are not built yet and stand on the pending list (`constraints:all-pins`, the cell rows). | `decks/flop_probe.ctl`, `decks/flop_check.ctl`, test `session::a_small_grid_gives_a_complete_cell` |
| DR-3 | the criterion comparison was decided by the parameters | The output-level criterion is built with one k for a run (`--criterion level --k`), observed at the clock's 50% time plus k reference delays. The study that compares the two criteria is not built yet (`study:metastability-window`). | `udlex sim --criterion level` |
| DR-4 | the leakage-unit fault was caught by a refusal | Fixed in `udlex merge`, which converts every value to the first file's units and refuses only differing thresholds, slew derate, operating conditions, templates and other library attributes, and duplicate cells. A file that says 1nW over pW values now merges, with its leakage 1000 times too large. The planted fault itself comes with leakage (`fault:leakage-unit`). | tests `edit_merge::leakage_of_half_a_nanowatt_becomes_500_picowatts`, `edit_merge::merge_converts_every_value_to_the_first_units` |
| DR-5 | a failed fresh session fell back to the committed file | Fixed. `udlex sim` and `udlex fit` delete the cell's `build/char` file before they start. The merged library is built by `udlex merge --corner tt lib --fresh build/char/tt/CELL.lib` with each fresh sample file as a make prerequisite, so a failed sample session stops `make`, and a missing fresh file fails the merge. Verify benches run only on cells in the merged library. The tt kit-median goal stands in the locked limits. | `Makefile` rules for `build/char/tt/%.lib` and the merged library, tests `kit_name::udlex_refuses_the_kit_nokit`, `edit_merge::merge_by_corner_joins_the_folder_and_takes_fresh_files` |
| DR-6 | misses could not be listed under the locked pending list | Fixed by the lock, which holds `arc:*` and `miss:*`. `udlex fit` refuses to write a cell whose failed table has no `arc:CELL/CORNER/TABLE` row, and leaves out every table that has one. | `udlex fit`, `udlex verify --intervals` |
| DR-7 | the CI sample alone nearly filled the hour | Fixed as planned: 10 ps maximum step, two confirming runs at 5 ps, one reference delay for each clock slew and output edge, and brackets centred by extrapolation in slew. A point takes 12 transients without widening. | test `bisection::no_widening_takes_twelve_transients`, the transient counts that `udlex sim` prints |
| DR-8 | verify re-bisected every table from scratch at five points | Fixed: two points a table, off the diagonal (the first case of the second review in `doc/design_review.rst`), a search from the written value plus and minus twice the allowed error that stops at a tenth of it, and a ratio of 2 for a boundary outside that bracket. | `verify::math` tests, `udlex verify` in `signoff/udlex.toml` |
| DR-9 | the faults re-simulated far more than assumed | `udlex sim --tables` re-simulates named constraint tables into the cached measurements. The fit-stage faults rebuild from the cached measurements with `make refit`. The pass-device fault is not built yet (`fault:pass-device-length`). | `udlex sim --tables`, `make refit` |
| DR-10 | the full library and the ring study did not fit a session | `make lib CORNERS=...` runs one session a cell, in parallel under `make -j`, and then checks every interval middle. The ring study is not built yet (`study:ring-scaling`). | `Makefile` target `lib` |
| DR-11 | CI had no margin | Each session prints its transient count and each table's widenings. The stage times of CI are printed by `tools/timed`. | `.ci/run` output |
| DR-12 | the two confirming runs at half step failed points whose search had converged | Fixed. A bracket end lies anywhere within 0.39 ps of the boundary, so it flips whenever halving the step moves the boundary by more than its distance, however small. The confirming runs now lie 0.25 ps either side of the middle of the final bracket, which still demands that the boundary at 5 ps lies within the 0.5 ps tolerance. | test `bisection::a_boundary_that_moves_less_than_the_tolerance_keeps_the_point` |
| DR-13 | the boundary moved with the maximum step by more than the tolerance | Fixed by running constraint decks at `reltol=1e-6` and `trtol=0.3`. With ngspice's defaults the setup boundary of `sg13g2_dfrbp_1` at the smallest slews moved by 0.9 ps when the step was halved. At `reltol=1e-6` and `trtol=1` the hold boundary at the slowest slews moved by 0.09 ps, and one point of 100 failed its confirming runs in run A. The settings chosen move it by 0.03 ps at most, at the cost of `reltol=1e-6`, where `reltol=1e-7` with `trtol=1` moved it by 0.02 ps for 30% more time. | scans S1 |
| DR-14 | the outcome near the boundary moved with the absolute time of the edges | Fixed by holding the measured clock and data edges at one time for every probe of a point. In run B the measured clock edge moved with each offset, and one hold point of `sg13g2_dfrbp_1` failed its confirming run. A scan of that point at 0.005 ps resolution gave the same boundary at both steps, 0.07 ps above a bracket end that had passed, so the outcome was not monotonic at that scale. | run B, scan S2 |
| DR-15 | the constraint grid of the plan was far too coarse for the allowed error | Fixed by the interval check of `make lib` and a finer grid. Two unseen points a table never visit the inner intervals, where the 5 by 5 grid missed by up to 12.5 ps. | runs A, B and C |
| DR-16 | the CI sample did not fit the hour | With the grids of DR-15 and a clock pulse that stored the old value before each measured edge, a session of `sg13g2_dfrbp_1` took about 50 minutes. The pulse and its internal switching took a third of the time steps of a run. Each run now starts from an operating point that holds the old value (a `.nodeset` on the cell's storage node and output), checked at the start of the run, and ends 0.3 ns after the output settles, or after the data edge for a hold search. | run C, test `bisection::a_lost_stored_value_stops_the_point` |

## Runs

| Run | What | Result |
|---|---|---|
| A | `udlex sim` of both cells at tt on the 5 by 5 grid, `reltol=1e-6` and `trtol=1`, then `udlex verify --intervals` | 1329 and 1331 transients, 830 to 890 s a cell. One hold point of `sg13g2_dfrbp_1` failed its confirming runs. 13 of 48 interval middles of `sg13g2_dfrbp_1` and 18 of 64 of `sg13g2_dfrbpq_2` missed, by up to 12.5 ps |
| B | the same on the 9 by 9 grid (every interval halved), `trtol=0.3`, measured edges moving with the offset | 3989 and 3986 transients, 2494 and 2351 s. One hold point of `sg13g2_dfrbp_1` failed its confirming run (DR-14). 7 of 448 interval middles missed, all between 0.4 and 0.75 ns in one axis, by up to 1.25 times the allowed error |
| C | `make lib CORNERS=tt` with the grids of `cells/`, which made the committed files of `lib/tt/` | 4444 transients for each cell, 1716 s for `sg13g2_dfrbp_1` and 1597 s for `sg13g2_dfrbpq_2`. 12.0 transients a point, one widening a table, no failed point. Every one of the 290 interval middles of each cell held, the worst at 0.88 times the allowed error (setup of a falling D edge at 0.0325 ns data and 0.175 ns clock slew) |
| D | `.ci/run` on clean clones under `taskset -c 0,1` and on six free cores, with an empty HOME | green in 1605 s and 1552 s. The sample session of `sg13g2_dfrbp_1` took 1468 s and 1464 s, with the same 4444 transients and tables as run C. signoff gave SIGNOFF OPEN, a constraint kit median of 5.7% at tt and verify ratios of 0.44 (`sg13g2_dfrbp_1`) and 0.38 (`sg13g2_dfrbpq_2`), and caught the three planted faults |
| S1 | bisection scans to 0.005 ps of three setup and hold points of `sg13g2_dfrbpq_2` at 10 ps and 5 ps maximum step, for nine pairs of `reltol` and `trtol` | the figures of DR-13 |
| S2 | the same scan of the failed hold point of run B | the figures of DR-14 |
