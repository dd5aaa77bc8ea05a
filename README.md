# udlex

udlex characterises the sequential cells of the IHP SG13G2 standard-cell library in ngspice and writes Liberty that OpenSTA and Yosys read. Setup and hold are found by bisection on the data offset, as in "Measurement of the Metastability Window of a CMOS D-FF Using the Bisection Method" (section III). Every number in a written library comes from the project's own ngspice runs on the kit's schematic netlists of the cells (`sg13g2_stdcell.spice`), which hold no layout parasitics. The library describes the cells before layout, and the laid-out cells need longer setup and recovery times than it gives. The kit's shipped Liberty is read for comparison only.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the tool and characterises the fixed sample into `build/lib/tt/udlex_tt.lib` |
| `make check` | runs the tests, maps and times the shift register, and runs `signoff run signoff/udlex.toml` |
| `make lib CORNERS=tt` | characterises every cell at the given corners, checks the middle of every constraint-table interval, and copies the per-cell files into `lib/CORNER/` |
| `make refit` | fits the sample again from its cached measurements and merges the library, without simulating |
| `make fixture` | after `make lib`, writes the sample's constraint points, RESET_B arcs and pulse widths to `tests/cases/sample/` for CI |

`.ci/run` installs what is missing, builds, runs `cargo test` beside the sample characterisation, and then runs `make check`. It prints the time of each stage and the pending list. CI must end within 45 minutes on two cores when a transient takes 0.75 s, the slowest seen on a loaded machine. The table gives the stages of a clean-clone run of `19003dd` under `taskset -c 0,1` on an otherwise quiet machine (run V of `doc/design_review.rst`), in which the sample took 0.58 s a transient beside `cargo test`.

| Stage | ngspice transients | Measured |
|---|---|---|
| build | | 84 s |
| sample of `sg13g2_dfrbp_1`, beside `cargo test` | 1093 | 637 s |
| `cargo test`, beside the sample | not counted | 1762 s |
| round trip of the kit corners, shift register | | 4 s |
| signoff: spec rows with the verify benches, logic and arcs checks | | 202 s of the 795 s below, run side by side |
| signoff faults: three refits and the pass-device fault, each with its verify run | | 591 s |
| signoff in all | | 795 s |
| whole run | | 2645 s (44 minutes) |

`cargo test` sets the pace: its longest files are `measures_kept` (290 s), `session` (178 s), `clear_arc` (172 s) and `resume_width` (126 s). `measures_kept` runs sample sessions, one of them over the full delay grid of 72 transients, and kills some of them, `session` runs a whole cell on a small grid, and `resume_width` kills a session and resumes it. Run V left 55 s of the 45 minutes, so the hand-built decks of `clear_arc` and `clock_arc_second_simulation` now run at a 2 ps step and `delay_convergence` at 1 fF only. Run alone on two free cores, those three files took 56 s, 18 s and 25 s (run R).

You need these tools on `PATH`: cargo, ngspice (45), yosys, sta (OpenSTA 3.1) and `signoff`, the project's sign-off command. The kit must be at `$PDK_ROOT/ihp-sg13g2`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on `signoff/pending` with its reason.

`udlex --help` lists the udlex commands, and `udlex COMMAND --help` describes every argument with its unit and default, and lists the corners where a corner is taken. `udlex --version` prints the version.

## Flow

| Stage | Command | Reads | Writes |
|---|---|---|---|
| Simulate | `udlex sim --cell C --corner K` | kit netlist, `cells/C.toml`, `decks/` | `build/runs/K/C/` with the decks, `session.sp`, a log of each session and `measure.jsonl` |
| Fit | `udlex fit --cell C --corner K` | `measure.jsonl`, `signoff/pending` | `build/char/K/C.lib` |
| Merge | `udlex merge --corner K lib --fresh build/char/K/C.lib -o OUT` | `lib/K/*.lib`, with each fresh sample file in place of its committed copy | `build/lib/K/udlex_K.lib` |
| Verify | `udlex verify --cell C` (a signoff bench) | the merged library, `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` | `constraint_ratio = X` |

One ngspice process runs one cell at one corner. The control script in `session.sp` is generated from the templates in `decks/` and prints every result as a `udlex KIND key=value` line, which `udlex sim` parses into `measure.jsonl`. Fitting reads only that file, so a change to fitting or writing is rebuilt in seconds. `udlex sim --tables setup_rising:D:rise` re-simulates the named constraint tables of an earlier run and replaces them in `measure.jsonl`. With `--constraints FILE` as well, the delays, the capacitances and the named tables are simulated afresh, and the RESET_B arcs, the pulse widths and every other constraint table are taken from FILE. For each RESET_B arc, `udlex sim` prints which side states of CLK and D gave the largest delay and the largest transition, and at how many grid points. With `--points unseen` instead, only the grid points that the two unseen verify points of each named table read from are simulated again. These are the corners of the two grid cells that hold the verify points, eight points of a 9 by 9 table. Each search is centred on the point's value in the earlier `measure.jsonl`, and only those points are replaced there.

While a session runs, `udlex sim` prints a progress line at every tenth of the delay points and of each constraint table. It gives the points done, the transients and widenings of the session so far and the elapsed time.

```
udlex sim: setup_rising:D:rise: 41 of 81 points, 605 transients, 1 widening, 495 s
```

ngspice's output is read as it comes and kept whole in a log of each session, `session-N.log` in the folder that the session runs in (the run folder, or `tables/` or `points/` below it). Every record names the log line that printed it, and a later session never writes over a log that a record cites.

The committed per-cell files in `lib/tt/` come from `make lib CORNERS=tt`. Each says in its comment which command generated it. A full session of a flip-flop runs about 7400 transients (run U of `doc/design_review.rst`), which is too long for CI, so the fixed sample is a list of arcs of `sg13g2_dfrbp_1` at tt. Every `make` simulates its CLK to output tables, its pin capacitances and its `setup_rising:D:rise` table afresh, and takes its RESET_B arcs, its pulse widths and its other constraint tables from `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`. That file holds the RESET_B arcs, the pulse widths and the constraint points of the last `make lib` run, and `make fixture` writes it again after such a run. signoff compares the fitted sample with its committed copy.

## Kept measurements

A session writes its records to `measure.jsonl.partial` in the run folder as ngspice prints them. The file is moved onto `measure.jsonl` only after the session has ended well and its checks have passed, and it is synced to disk first. A session that simulates named tables again starts its partial file with the records that it keeps. `--tables` keeps every record of `measure.jsonl` but those of the named tables, `--points unseen` every record but the constraint points and probes of the chosen points, and `--constraints FILE` the clear arcs and the points of every other table of FILE. The fresh records follow, so the points that `--points unseen` replaced stand at the end of the file. Once `measure.jsonl` has been replaced, the session logs of the run folder that none of its records cite are removed.

| When the session | `measure.jsonl` | The run folder also holds |
|---|---|---|
| ends well | holds the new records | the logs its records cite |
| cannot start ngspice | is left as it was | the partial file with the records kept from earlier, and `session.key` |
| is stopped, or ngspice is killed or fails | is left as it was | the partial file with every record printed so far, `session.key`, and the session's log |
| cannot write a file, as on a full disk | is left as it was | the partial file up to the failed write (ngspice is stopped at once, and the message names the file) |
| finds another session in the folder | is left as it was | nothing new, because it is refused at once with the other session's process id |

The earlier Liberty of the cell is still removed before anything else, so a failed run leaves none. While a session runs it holds `session.lock` in the run folder, which gives its process id and start time. A lock whose process no longer runs, for example after a restart of the machine, is taken over with a message.

To continue a stopped session, give the same command again with `--resume`:

```
udlex sim --cell sg13g2_sdfrbp_2 --corner tt --resume
```

`session.key` holds the length and FNV-1a hash of the session script and of every file it reads, which are the decks it sources, the cell netlist and model library that they include, `.spiceinit` and the file of `--constraints`. `--resume` generates the session afresh and refuses to continue when any of these differs, and names the files that changed. To start afresh instead, run without `--resume`, which replaces the partial file and says so. A missing partial file or key is refused as well. A partial file whose last line was cut by a failed write loses that line with a message.

A resumed session skips the delay, clear and capacitance blocks that ran whole and every point whose search ended, and loads the values of those points, so each remaining bracket is centred exactly as in a session that was never stopped. A found value is kept for the next bracket as ngspice prints it, to six digits, because that is the value that a resumed session reads back. A block that was cut runs again whole, and so do the clocked-in states and the reference delays, which take a few dozen transients and are not all printed. A pulse-width slew that lacks one of its side states is searched again in every side state. The continuation runs from `resume.sp`, and its count of transients starts from those of the records kept. A resumed session therefore ends with the same records and the same count of transients as one that was never stopped, though the records of the blocks that ran again may stand in another order. `cargo test --test resume --test resume_width` kills a session on a small grid after a few points, resumes it and compares it with the same session run whole, and `cargo test --test measures_kept` runs the other cases of the table.

## What the library holds

The written library holds `sg13g2_dfrbp_1` and `sg13g2_dfrbpq_2` at tt. For each cell it holds the area from the kit's LEF, `pg_pin` groups for VDD and VSS, the `ff` group and the output functions, the capacitance of every input, and `rising_edge` arcs from CLK to every output with `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`. D has `setup_rising` and `hold_rising` with a `rise_constraint` and a `fall_constraint` each. RESET_B has `recovery_rising` and `removal_rising` with a `rise_constraint` each, and a `min_pulse_width` for its low pulse, and CLK a `min_pulse_width` for its high and its low pulse. The RESET_B width was first searched with CLK low only, and signoff found the cell still failing with CLK high at a pulse 8.5% longer than that table gave. It is now the largest over the four states of CLK and D, and CLK high needs the longest pulse at every slew of both cells (run L of `doc/design_review.rst`). The scan flip-flops `sg13g2_sdfrbp_2` and `sg13g2_sdfbbp_1` are described, but their sessions (run K) were stopped before they ended, so they are not in the written library yet. Leakage and internal power are not characterised yet, and the other cells and corners are not either. Each stands on `signoff/pending`.

RESET_B clears the stored value, so every output also has an arc from RESET_B on the delay grid of the CLK arcs. Liberty names such an arc by the edge of the output. Q has a `clear` arc with `timing_sense : positive_unate`, `cell_fall` and `fall_transition`, and Q_N has a `preset` arc with `negative_unate`, `cell_rise` and `rise_transition`. In each transient a clock edge stores 1, CLK and D are set to their side levels, and RESET_B then falls at the grid slew with both outputs loaded by the grid load. The delay is taken from 50% of RESET_B to 50% of the output, and the transition from 20% to 80% of the output. Every grid point is run with CLK high and low and with D high and low. The largest of the four delays and the largest of the four transitions are written, each from the state that gives it, so at a grid point neither is shorter than that of any state. The two may come from different states. At 1 fF and slews up to 0.1 ns the preset delays of `sg13g2_dfrbp_1` with CLK low and with CLK high lie within 0.6 ps of each other, while its transition is 35.5 ps with CLK low and 24.8 ps with CLK high (run U of `doc/design_review.rst`). `cargo test --test clear_arc` compares both RESET_B arcs of `sg13g2_dfrbp_1` at 0.07 ns and 1 fF, between slew rows, with a deck of its own in all four side states, bound the larger of 5% and 2 ps. Q must be within 10% of VDD of its high rail before RESET_B falls, or the point fails. A failed measure or start check at any point leaves the arc out, and the arc must then stand on `signoff/pending`. The pin and the level that asserts it are read from `clear` in the `ff` group of `cells/CELL.toml`. Note that OpenSTA times these arcs only when `sta_preset_clear_arcs_enabled` is set to 1.

A scan flip-flop stores `(SCD&SCE)|(D&!SCE)`, and its D, SCD and SCE pins carry `nextstate_type`. The cell also holds a `test_cell` group, which a scan-insertion tool reads as the cell with scan off. It repeats every pin with its direction and the output functions, marks SCD as `test_scan_in`, SCE as `test_scan_enable`, Q as `test_scan_out` and Q_N as `test_scan_out_inverted`, and has an `ff` group that stores D. udlex refuses to write a cell whose test cell stores something other than the cell itself with SCE low, or whose `next_state` does not store SCD with SCE high. A cell with both a clear and a preset gives Q and Q_N while both are asserted as `clear_preset_var1` and `clear_preset_var2`, in both `ff` groups. In `cells/CELL.toml` they come from the `[test_cell]` table, the `signal_type` of each pin and the `[ff]` table. `cargo test --test scan_liberty` writes every cell of `cells/` from placeholder records and checks that OpenSTA reads the library without a warning and that Yosys reads it with `read_liberty -lib`.

`cargo test --test cell_function` checks the `ff` group of every description in `cells/` against one ngspice run of the cell's kit netlist. The run captures every combination of the inputs that `next_state` reads on a clock edge, asserts the clear and the preset alone with CLK high and low, and asserts both together. Every output must then be within 10% of VDD of the level that the description gives. A copy of each description with one value changed, such as D and SCD exchanged in `next_state` or `clear_preset_var1` set to L, must fail the same run. With RESET_B and SET_B both low, `sg13g2_sdfbbp_1` holds Q at VDD and Q_N at ground whichever value was stored, so its description gives H and L.

## Editing libraries

The edit commands read and write Liberty and keep the order of every group they do not change. Each written library names the command that generated it in its `comment`.

| Command | What it does |
|---|---|
| `udlex subset --cells A,B IN -o OUT` | keeps the named cells, in file order, and the whole header |
| `udlex split IN -o DIR` | writes `DIR/CELL.lib` for every cell, each with the full header |
| `udlex merge A.lib B.lib ... -o OUT` | joins the cells of several libraries, in the order given, in the units of the first |
| `udlex merge --corner K DIR [--fresh F.lib ...] -o OUT` | joins `DIR/K/*.lib` in file-name order, each fresh file standing in for the file of the same name |
| `udlex scale --ratio R IN -o OUT` | divides every delay, transition and constraint value by R |
| `udlex replace --cell C --group PATH --from OTHER IN -o OUT` | replaces one group of cell C with the same group of OTHER |

Every command that writes a library takes `-o OUT`, and `-o -` writes the library to stdout. The library is first written to a temporary file in the folder of OUT and synced, and it is renamed onto OUT only when the whole library was written. A command that fails removes its temporary file and leaves OUT as it was, byte for byte and with its old modification time. The command's own earlier regular file is thus replaced on success and never removed otherwise. An earlier OUT that a failed run leaves is older than the input that made `make` run the command, so the next `make` runs it again and never takes it for a fresh output. When OUT is a symbolic link, the file it points to is replaced and the link stays. When OUT exists and is not a regular file, such as a FIFO or a device, the library is written into it in place, and it is never removed or renamed.

Status lines such as `udlex: wrote OUT with 2 cells` go to stderr, so stdout carries only data, the library of `-o -` and the output of `summary`. A write that fails, for example on a full disk, stops the command with status 1 and a one-line message. When the reader of stdout closes the pipe early, as `head` does, udlex stops quietly with status 141, the status that a shell gives a program ended by SIGPIPE.

`split` writes every file under a temporary name first and renames them only when all were written, so a failed split writes nothing. A cell name that cannot be a file name is refused before anything is written: a name that is empty, starts with a dot, holds a slash or gives a file name longer than 255 bytes. The files of the library's cells that DIR already holds are replaced. Other files in DIR are left as they are and named in one warning on stderr. The old spelling `--out DIR` is still accepted.

`merge` converts every value of the later files to the units of the first: delay, transition and constraint tables with their index values, template indices, capacitances and their ranges, leakage, internal power (in capacitance times voltage squared), voltages, currents and pulling resistance. A number whose unit udlex cannot tell stops the merge when the units differ. The merge refuses a cell that appears twice, and inputs whose thresholds, slew derate or operating conditions (`nom_*`, `operating_conditions`, `voltage_map`) differ. It also refuses a template of the same name with other contents, and any other library attribute that differs, because the cells of both files would be read under the first file's header. Each message names both files and gives each value as that file writes it, in that file's unit, for example `default_inout_pin_cap is 0.006 pF in a.lib but 0.006 fF in b.lib`.

`merge` keeps the order of its arguments, and the order of the cells within each file. A split followed by a merge of its files in the cell order of the input gives the input again, apart from the comment. A shell glob such as `DIR/*.lib` passes the files sorted by name in the collation order of your locale, so a merge of `DIR/*.lib` gives the input with its cells in name order, apart from the comment.

`subset`, `split` and `merge` take time in proportion to the size of their input. `cargo bench --bench edit_commands` generates a library of 50 MB with 2604 cells and one of 50,000 small cells with a fixed seed, and times each command against `udlex fmt` of the same input, at a quarter and at the full cell count. On the 50 MB library each of the three took 0.8 to 0.9 times as long as `fmt` (1.4 s). On the 50,000 cells `subset` and `merge` took 1.8 and 2.3 times as long as `fmt`, and `split` took 11 times as long, because it writes the whole header into each of the 50,000 files.

`make` builds `build/lib/tt/udlex_tt.lib` with `udlex merge --corner tt lib --fresh build/char/tt/sg13g2_dfrbp_1.lib`. The fresh sample files are prerequisites of the merged library, so a failed sample session stops `make`. A fresh file that is missing fails the merge, which never falls back to the committed copy. The first file in name order sets the units of the merged library.

A group path is a list of steps such as `pin(D)/timing(setup_rising,CLK)/rise_constraint`. A step names a group by its arguments, or, for groups without arguments, by `timing_type` and `related_pin` (timing), `related_pin` and `when` (internal_power) or `when` (leakage_power). A timing group without `timing_type` is `combinational`. A step without parentheses matches every group of its kind. The path must match exactly one group in both files. `replace` applies the refusals of `merge` and converts the group to the units of IN. Each table keeps the template it was written for. When IN has a template of the same name with other contents, the template is added as `NAME_2` (or the next free suffix) and the table is renamed to it.

A group from another corner of the kit is refused by default, with a message that names the first operating condition that differs. With `--other-conditions`, `replace` takes the group anyway and keeps the header of IN. The comment of the written library then names OTHER and its conditions as written there, for example `nom_process 1, nom_temperature 125, nom_voltage 1.08 (1V), operating_conditions slow`. Thresholds and slew derate that differ are still refused, because the group's numbers would be read against other measurement points.

`scale` leaves capacitance, leakage, power, index values and `max_transition` alone, and also divides `min_pulse_width_high`, `min_pulse_width_low` and `min_period`. A ratio below 1 makes the library slower. `normalized_driver_waveform` tables are kept as they are, like the index values, because they describe the input stimulus for each slew of their index and not a delay of the cell. The `dc_current` tables of CCS noise models hold currents and are kept as well. The ratio must be a positive number, and any other table that `scale` cannot classify stops it, for example the `vector` tables of CCS noise models.

## Conventions

| Item | Value |
|---|---|
| Units | time 1 ns, capacitance 1 pF, voltage 1 V, current 1 uA, leakage 1 pW |
| Delay thresholds | 50% of VDD on input and output |
| Slew thresholds | 20% and 80%, `slew_derate_from_library` 1.0 |
| Input waveform | a straight ramp from rail to rail lasting slew / 0.6 |
| Delay grid | input slew 0.01, 0.04, 0.1, 0.2, 0.4, 0.8, 1.5 and 2.5 ns by load 0.001, 0.004, 0.01, 0.025, 0.05, 0.09, 0.14, 0.21 and 0.3 pF |
| Constraint grid | data slew (`index_1`) and clock slew (`index_2`), each 0.01, 0.055, 0.1, 0.25, 0.4, 0.75, 1.1, 1.8 and 2.5 ns, with 0.55 ns added for the tables of a falling D edge; set for each table in `cells/CELL.toml` |
| Constraint load | 1 fF on every output |
| Setup | clock 50% time minus data 50% time at the limit |
| Hold | data 50% time minus clock 50% time at the limit |
| Input capacitance | charge over swing of a 0.1 ns ramp, in every state of the other inputs; the largest of each edge is written, with its range |

## Setup and hold

Each table point is found by bisection on the data offset inside the ngspice session. The first point of a table starts with a bracket from 0 to 100 ps. Later points centre a 100 ps bracket on a value extrapolated in slew from the two nearest points already found. When both ends give the same outcome, the bracket moves by 100 ps towards the boundary, at most 8 times, and each move is counted. The bracket is then halved until it is narrower than 0.5 ps. Two more runs at half the maximum step (5 ps) must confirm the result: one 0.25 ps below the middle of the final bracket must fail and one 0.25 ps above it must pass. The written value is the passing end of the final bracket. A point takes 12 transients when no widening is needed.

Each run starts from a state that a clock edge stored. Before the searches, the session runs one conditioning transient for each stored value and clock slew (`decks/flop_pulse.sp`): the data holds the value to be stored while a clock pulse at that slew stores it, and 0.2 ns after the pulse has fallen the data moves to the level it keeps until its measured edge. The voltage of every net of the cell and of each output is kept at 24 instants of that transient. Each run of that state and slew sets the voltages of the instant that lies as far before the measured clock edge as the run itself starts, with `.ic` (`decks/flop_constraint.sp`), so every run needs no pulse of its own and sees the measured clock edge 8 ns after the fall of the storing pulse (50% to 50%, within 0.125 ns). An operating point is not such a state, because the floating nodes of the feedback stacks settle to their leakage level in DC but keep the charge of the last clock phase in a clocked circuit. That charge leaks away slowly, so the hold boundary at 2.5 ns data slew moves by about 0.4 ps for every ns between the pulse and the measured edge, and it lay 19 to 23 ps lower in the earlier tables, which started from an operating point.

| Search | Value stored before the measured edges | Data level until its edge | Value the clock must capture |
|---|---|---|---|
| setup, D rising | 0 | 0 | 1 |
| setup, D falling | 1 | 1 | 0 |
| hold, D rising | 1 | 0 | 0 |
| hold, D falling | 0 | 1 | 1 |

A hold search stores the value opposite to the one that must be captured, so the output has an edge to time. The storage node named `state_node` in `cells/CELL.toml` must stay within 10% of VDD of the stored value from the start of each run until its first measured edge begins, or the point fails. The measured clock edge comes 0.2 ns or more after the start. `cargo test --test clocked_start` runs the ends of the final bracket of six committed points with a clock pulse in every run instead: the lower end must fail and the upper end must pass.

A capture is judged from level samples of the state output, so every run gives a number. With the pushout criterion, which the written library uses, the output must be past 50% of VDD at the reference clock-to-output delay times 1.1 after the clock's 50% time, and must stay within 10% of VDD of its rail from two reference output slews later to the end of the run. The reference delay is measured for every clock slew with the data moving to the captured value 2 ns before the edge, at a 10 ps slew. At 2.5 ns data slew a hold boundary moves about eight times as far as the reference delay does, because the output is pushed out only slowly as the offset shrinks. The output-level criterion (`--criterion level --k 1.0`) asks instead that the output has moved 45% of VDD at k reference delays after the edge.

Every searched point costs about 12 transients, and the grid sets how many points a session searches. `udlex study grid --measured FILE --cell C` tells you whether a coarser starting grid would serve the constraint tables of a `measure.jsonl`. Each candidate keeps the end slews of both axes and any subset of the interior slews, chosen on the two axes independently, and the bilinear lookup on the kept points is compared with the measured value at every dropped point. For each table the report lists the candidate of least worst ratio for every count of kept points, and it names the smallest candidate whose worst ratio stays within 0.9 of the allowed error of the corner (`--corner`, tt by default, as given in `signoff/udlex.limits.toml`). The same is done for one grid shared by the tables of each pin, in which a table keeps a slew only where its own grid has it. `--tables` names the tables to study, and without it every constraint table that the file holds complete is studied. A missing, failed or repeated point refuses its table. `--square` tries only grids with the same slews on both axes, the only kind a cell description can give, `--shared` adds one grid shared by all named tables whatever their pin, and `--description FILE` reads the grids that the measurements were made on from a copy of the description. The D, SCD and SCE tables of both scan flip-flops start from the 64-point candidate of `reports/grid-study.md`, which drops 0.055 and 1.1 ns and met the dropped points of the three measured setup tables of run N within 0.642 of the allowed error. The best grid that drops a third slew came to 0.886, too near 0.9 for the tables of those pins that were not measured, and the interval check of `make lib` still decides every middle of the coarser grid. The RESET_B tables keep the full grid, because on the committed tables of `sg13g2_dfrbp_1` no grid that drops two slews stayed within 0.9. The report goes to `reports/grid-study.md` unless you give `-o`, and stdout gets one summary line for each table and each shared grid.

## Scan flip-flops

`sg13g2_sdfrbp_2` and `sg13g2_sdfbbp_1` capture D while SCE is low and SCD while it is high. D and SCD are searched like D of a plain flip-flop, with SCE held at the level that selects them (`side = { SCE = 0 }` or `side = { SCE = 1 }` in `cells/CELL.toml`). The other source holds the value stored before the measured edges (`follows = ["SCD"]` for D, `follows = ["D"]` for SCD), because that level delays the capture. At 10 ps slews the second simulation of `tests/scd_second_simulation.rs` captures a falling SCD from 229 ps with D at 1 and from 225 ps with D at 0. The D tables are written with `when : "!SCE"` and the SCD tables with `when : "SCE"`, each with the matching `sdf_cond`, so OpenSTA times each source only where SCE selects it.

An SCE edge moves the captured value from one source to the other, so each SCE table must hold for both captured values. The description gives two settings, `settings = [{ D = 0, SCD = 1 }, { D = 1, SCD = 0 }]`. A rising SCE takes the captured value from 0 to 1 in the first and from 1 to 0 in the second, so the second setting stores the complement, must capture the complement, and is judged against the reference delay of the other output edge. A probe of an SCE search passes only when both settings pass, each run from its own clocked-in state. It runs first the setting that failed last at this point and stops at the first setting that fails, because the probe then fails whatever the other gives. The boundary found is therefore the larger of the two, and a probe costs one or two transients. A setting whose run sets no outcome fails the probe. `udlex verify` and the interval check of `make lib` use the same probe, so their bracket stays around the written value. `cargo test --test settings_probe` runs the rule in ngspice on probes without a circuit: each setting failing alone, a failed run in either setting, and two settings that pass from 21.3 ps and 63.7 ps, in both orders, whose search must end at 63.7 ps. At 10 ps slews the second simulation of `tests/sce_second_simulation.rs` sweeps each setting in 1 ps steps. A rising SCE is captured from 201 ps in the first setting and from 259 ps in the second, and the udlex search of the same point ends at 258.984 ps.

SET_B of `sg13g2_sdfbbp_1` is an active-low preset. Its arcs to Q (`preset`, Q rising) and Q_N (`clear`, Q_N falling) are characterised like those of RESET_B, over a stored 0, and Q must lie within 10% of VDD of ground before SET_B falls. Its recovery and removal are searched with D at 0 (`forces = 1`, `side = { D = 0 }`): a recovery run must capture 0 and a removal run must keep 1. `cargo test --test clear_arc` runs the SET_B and RESET_B arcs of `sg13g2_sdfbbp_1` at 0.4 ns and 0.05 pF in all four side states, and a deck of its own in `tests/cases/clear/`, and requires every delay and transition to agree within 1 ps, and the largest delay and transition over the states to agree as well. Both decks run at `reltol=1e-6` and `trtol=0.3`, the hand-built one at a 2 ps step, and they agreed within 0.146 ps in run R of `doc/design_review.rst`.

## Recovery and removal

`RESET_B` is searched against the rising clock like a data pin, on its own decks (`constraint_RESET_B.sp` and `pulse_RESET_B.sp` in the run folder), with D held at 1. Its tables (`recovery_rising` and `removal_rising`, each a `rise_constraint` over the `RESET_B` slew as `index_1` and the clock slew as `index_2`) take the grid of the D tables. The cell is clocked in while `RESET_B` is low, so 0 is stored, and `RESET_B` rises at the searched offset.

| Search | Offset | A run passes when |
|---|---|---|
| recovery | clock 50% time minus `RESET_B` 50% time | Q captures 1, judged as a setup capture against the reference delay of a rising Q |
| removal | `RESET_B` 50% time minus clock 50% time | Q stays within 10% of VDD of ground from the start of the run to its end |

A removal run has no edge to time, so a Q that rises past 10% of VDD fails it even when it comes back to ground before the end. The reference delays of the D tables serve the recovery search, because the clock captures 1 in both. The cell description gives the value that the pin forces (`forces = 0`), its searched edge (`edges = ["rise"]`) and the level of D while it is searched (`side = { D = 1 }`). `cargo test --test reset_constraints` searches both tables at the fastest slews and checks that each widens its first bracket and stops under the tolerance, and that a removal run on a stand-in cell whose Q leaves ground by 0.13 V for 0.1 ns fails while one that leaves it by 0.11 V passes.

Every deck of a session but the input capacitance deck runs with `reltol=1e-6` and `trtol=0.3` and a 10 ps maximum step: the delay and clear decks, the constraint decks and the pulse-width decks. The capacitance deck keeps ngspice's defaults. For the delay and clear decks, a tenth of `reltol` and half the step move no delay or transition by more than a tenth of the allowed error, which `cargo test --test delay_convergence` checks on `sg13g2_dfrbp_1` at 0.07 and 2.5 ns and 1 fF (at most 0.037 ps in run R of `doc/design_review.rst`). `cargo test --test clock_arc_second_simulation` compares the written CLK arcs of both plain flip-flops at 1 and 5.5 fF, on and between grid points, with a deck of its own at a 2 ps step, bound the larger of 5% and 2 ps. For the constraint decks, with ngspice's default tolerances, halving the maximum step moved the boundary of `sg13g2_dfrbp_1` by about 0.9 ps at the smallest slews, more than the bisection tolerance. `udlex study tolerances` searches the 32 grid points under the two unseen verify points of every D table of `sg13g2_dfrbp_1`, each centred on its value in the sample fixture, in each setting of a fixed list and in a reference at `reltol=1e-7` with a 2 ps step. A setting is kept when every boundary lies within one quantum of the final bracket (100 ps / 256) of the reference's and no half-step rerun changes an outcome. The kept settings are then timed again side by side, one table at a time, so that each sees the same load. Each also sweeps two points in 0.1 ps steps at its maximum step and at half of it, and must pass each from the same offset at both. These are the points whose confirming runs changed an outcome in full sessions at settings that had kept the fixed set: the setup of SCD of `sg13g2_sdfrbp_2` at 0.25 ns data and 1.8 ns clock slew at `reltol=1e-5` (run N), and the hold of a rising D of `sg13g2_dfrbpq_2` at 2.5 ns data and 1.8 ns clock slew at `trtol=1` (run O). Both faster settings pass the sweeps from an offset 0.1 ps earlier at the 10 ps step than at 5 ps, so the searches keep `trtol=0.3` (run M of `doc/design_review.rst`). The report goes to `reports/tolerance-study.md`.

A point reads its constraint deck with `reset` once, which parses the deck and the kit's model library again, and its other probes move the data edge with `alter` of the data source. A `.ic` seed changes only at a `reset`, so a probe reads the deck again whenever its stored state, its setting or the time of its measured clock edge changes, as after a widening. On the 32 points of the study both routes found every boundary equal to the last digit, and the route with `alter` took about 0.9 of the time.

## Pulse widths

The clock and every active-low clear or preset of a flip-flop each get a `min_pulse_width` timing group on their own pin group, whose `related_pin` is the pin itself. The minimum high pulse is written as `rise_constraint` and the minimum low pulse as `fall_constraint`. Each is a table of one axis over the pin's own slew (`related_pin_transition`), on the constraint grid of the cell, and the `[[width]]` entries of `cells/CELL.toml` name the tables. The width is measured between the 50% points of the pulse and found by the same bisection as setup and hold, with the same bracket, widening, tolerance and confirming runs, so a point takes 12 transients when no widening is needed. Each point prints a line such as `udlex width table=min_pulse_width:CLK:high i=3 value=2.08594e-10 ...`, and a table with a failed point is left out of the library like a constraint table.

Every run stores its old value with a fast clock edge of its own (`decks/flop_width.sp`), so no run starts from an operating point. The data then moves to its level, and the measured pulse begins 2 ns after the data has settled.

| Table | Stored before the pulse | Clock and data before the pulse | A run passes when |
|---|---|---|---|
| `min_pulse_width:CLK:high` | 0 | CLK low, D at 1 | Q is past 50% of VDD at 1.1 reference delays after the rising CLK edge, and stays within 10% of VDD of VDD from two reference output slews later to the end of the run |
| `min_pulse_width:CLK:low` | 0 | CLK high, D at 1 | the same, timed from the second rising CLK edge |
| `min_pulse_width:RESET_B:low` | 1 | each side state of CLK and D | Q stays within 10% of VDD of ground from 0.5 ns after the end of the rising RESET_B ramp to the end of the run |
| `min_pulse_width:SET_B:low` (a preset) | 0 | each side state of CLK and D | Q stays within 10% of VDD of VDD from 0.5 ns after the end of the rising SET_B ramp to the end of the run |

A clear or preset pulse is searched once in each of the four side states of CLK and D, and the table takes the largest of the four widths at each slew, so the written width holds in every state. The edge that stores the old value leaves CLK at its side level, D then moves to its side level, and every other input stays at its idle level. Each search prints its side state on its result line (`clock=1 data=0`), and a point whose side state is missing, repeated or not a pair of logic levels fails its table. A point of such a table takes 48 transients when no widening is needed. `udlex sim` prints the width of every side state at each slew and names the largest. `udlex verify` searches every side state about the written value and judges the largest of them.

The reference delay and output slew are those of a rising Q after a high clock pulse that lasts 2 ns longer than its ramps, at the same clock slew. A pulse that is too short fails by what Q does, because every run is judged from level samples of Q.

A pulse shorter than its own ramps is drawn as a clipped triangle. Each edge keeps the slope of the slew, the rising edge crosses 50% at the start of the pulse and the falling edge at its end, and the two meet in the middle below the rail. A width of 0 thus peaks at exactly half of VDD, and a width of minus one ramp or less draws no pulse at all. The control script computes every PWL time point before each run and stops the session with an error when the points of an input do not increase, because ngspice runs such a PWL without a word. The ramps of a 2.5 ns slew last 4.17 ns, and the high clock pulse of `sg13g2_dfrbp_1` needs 612 ps at that slew, a triangle that peaks at 57% of VDD.

Because every run carries its own storing pulse, a run lasts longer than a seeded setup or hold run. In run H of `doc/design_review.rst` the three pulse-width tables of each cell took 27 points at 12.0 transients a point, with at most one widening.

`udlex verify` searches each pulse-width table at the middle of its last slew interval, with the allowed error, the bracket and the ratio of the setup and hold points. `udlex verify --intervals` decides the middle of every interval in the same way as a setup or hold middle (see `make lib` below). A clear or preset width is decided once for all its side states, and its probe passes at a width only when every side state passes there, so the decision is about the largest width. It takes 10 to 16 transients, because a lower end stops at its first failing side state. The figure `constraint_ratio` is the worst ratio over all tables.

## What the fit takes

`udlex fit` writes nothing from a file it cannot trust. It stops at the first record that its session could not have written and names the record's `source`, the line of the session's log that printed it. The file must not be empty, and it must name the cell and corner of its session in a `run` record (`udlex run cell=C corner=K`) or in the `generated` record that begins a fixture such as `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`. A file that names another cell or corner, or none, is refused, so the measurements of one cell cannot be fitted as another. Every pin, table and clear or preset arc that a record names must belong to the cell, every delay and clear point must lie on the delay grid of the cell, every table point on the grid of its table, and every record must be of a kind that a session writes.

Each value must lie where its session could have found it.

| Value | Taken when it is | Reason |
|---|---|---|
| constraint found by a search | from -900 to 1000 ps | A search starts from a bracket of 0 to 100 ps, or from one centred on a value found nearby, which is taken to lie within one bracket width of the first. It then widens by 100 ps at most 8 times. The committed tables lie between -546 and 746 ps. |
| pulse width found by a search | above 0 and at most 1000 ps | The search is the same, and a pulse has a positive width. |
| delay of a CLK or clear arc | above 0 and at most slew / 1.2 + 1 ns + 25 ns/pF × load | A run of `decks/flop_delay.ctl` or `decks/flop_clear.ctl` ends this long after the 50% point of its input edge. |
| transition of a CLK or clear arc | above 0 and at most slew / 0.6 + 1 ns + 25 ns/pF × load | The measures of that run start half an input ramp before the 50% point. |
| input capacitance | above 0 and below 1 pF | The inputs of the kit's flip-flops are 1 to 4.5 fF, and 1 pF is the capacitance of millimetres of wire. |

The reach of a search follows the bisection settings (`Bisection` in `src/sim/plan.rs`), and the delay window follows the decks. `cargo test` checks a value just inside and just past each limit. A failed measure (-1e30) or a failed search is not refused, but leaves its table or arc out of the library, which then needs its row on `signoff/pending`. A number that the Liberty writer cannot print, such as 1e300 s converted to ns, stops the fit with a message.

## Liberty reader and writer

udlex reads Liberty into an ordered tree of groups, simple attributes, complex attributes and `define` statements, and writes the tree back in the same order with its own indentation. Comments and line breaks of the source are not kept, but every statement is, including the header with its units and thresholds. Every library that udlex writes, from `udlex fit` to `udlex merge`, goes through this writer.

| Command | What it does |
|---|---|
| `udlex fmt IN -o OUT` | reads IN, checks it and writes it back to OUT |
| `udlex summary IN` | prints the cells, the units as written and in SI, the delay and slew thresholds and `slew_derate_from_library` |

The reader takes what OpenSTA reads. A group may be followed by `};`, and an attribute by more than one semicolon. Arguments may be separated by blanks instead of commas. The entries of a `values`, `index_1`, `index_2` or `index_3` list may be separated by commas or spaces, and the list may end in a comma. A file that is not UTF-8 is read with every byte outside valid UTF-8 taken as Latin-1. The writer gives every number list as `"a, b, c"`, writes no stray semicolon and writes UTF-8.

Every command that reads Liberty checks the file as it reads it, and refuses it when one of these does not hold:

- every entry of a `values` or `index_*` list is a number,
- every `index_1`, `index_2` and `index_3` list strictly increases, in tables and in templates,
- a table has one row of `values` for each `index_1` entry, or for each pair of `index_1` and `index_2` entries in a table of three axes, and each row has one entry for each entry of the last index. A table of one axis has a single row and a scalar table a single entry. Each index is the table's own or, where it has none, that of its template (`lu_table_template`, `power_lut_template` and the like),
- a table names a template defined before it, or `scalar`,
- a simple attribute that the Liberty reference defines as a float or an integer, such as `rise_capacitance`, `area` or `nom_voltage`, holds a number, as does an attribute that a `define` declares as `float` or `integer`. The levels of `input_voltage` and `output_voltage` may be expressions.

OpenSTA warns on each of these table faults and reads on with the missing entries as zeros and the extra ones dropped, and it fails on a number with a stray character such as ``0`0025286``. A refused file fails with its name, line, column and what was expected there, for example ``bad_number.lib:14:21: expected a number in `values`, found `1.2.3` `` or ``row_long.lib:27:13: expected 7 entries in this row of `values`, one for each `index_2` entry, found 8 entries``, and nothing is written. A table whose template is not defined earlier in the library is refused too, because OpenSTA warns on it and leaves it out.

`udlex fmt` reads, checks and writes the library one top-level statement at a time, so it holds one cell rather than the whole file. Its output is the same as reading the whole file and writing the tree. On the largest Liberty file of the machine, `sky130_fd_sc_hs__tt_025C_1v80.lib` of the sky130hs platform (72 MB, 377 cells), `udlex fmt IN -o OUT` took 1.02 s and 7.6 MiB at its peak, and OpenSTA's `sta -no_init -exit read.tcl`, where `read.tcl` holds `read_liberty IN`, took 3.16 s and 72.8 MiB. These are medians of five runs of each, alternating, of the whole process as `/usr/bin/time -v` gives its wall time and maximum resident set size. They were measured on 2026-12-20 on an 8-core 2.0 GHz Xeon shared with other jobs. The other commands read the whole library into a tree, and `udlex summary` took 168 MiB at its peak on the same file.

`make check` runs `tools/liberty-roundtrip build/roundtrip` (the make target `build/roundtrip.ok`) on the six shipped corners, which are read in place from `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`. For each corner it writes a copy with `udlex fmt` into `build/roundtrip/CORNER/copy.lib`. OpenSTA then reads the original and the copy with `tcl/liberty_compare.tcl`, in two separate processes because both libraries have the same name. The script lists every cell with `report_lib_cell` and writes the library back out with `sta::write_liberty`. The check fails unless the following hold for every corner:

- the two listings are equal once the file path in them is replaced,
- the two libraries written by OpenSTA are equal byte for byte,
- OpenSTA prints no warning for the copy that it does not print for the original, compared without file names and line numbers,
- the two `udlex summary` outputs are equal and give the same cell count as the listing.

A missing tool, kit file or output, an OpenSTA error or an OpenSTA run longer than 600 s also fails the check. OpenSTA 3.1 prints no warning for any of the six shipped corners, so every copy must read without a warning as well.

`cargo test --test liberty_roundtrip_script` runs the check on a fake kit, in which every corner is a copy of `tests/cases/liberty/roundtrip_small.lib`. With the real `udlex` it must pass. Stand-ins for `udlex fmt` that change a table value by one unit in its fifth decimal, drop a `when` of a timing arc, drop a pin, add an OpenSTA warning or write nothing must each make it fail, and so must a missing or garbled corner, an unset `PDK_ROOT`, a missing `udlex` and a `PATH` without `sta`. The test fails when `sta` is not on `PATH`.

Note that the check cannot see everything `udlex fmt` might lose. OpenSTA writes table values with five decimals, so a change below 0.00001 of the library unit is not caught, although the kit gives its table values to six significant digits. OpenSTA also writes no `leakage_power` group and lists none, so a lost `when` of a leakage group is not caught either. The tree comparison in `tests/liberty_roundtrip.rs` catches both in the writer that `udlex fmt` uses.

## Checks

`make check` runs `cargo test` and the Liberty round trip of the kit corners, maps the shift register of `designs/shift/` with the written library alone and times it in OpenSTA at a 2 ns clock (both slacks must be reported and not negative, every RESET_B pin must have a recovery and a removal check, and every CLK pin a met pulse-width check), and then runs `signoff run signoff/udlex.toml`. The signoff run includes the `verify` bench of each cell, which searches every setup and hold table at two slew pairs that are not on the grid: the middle of the first data-slew interval with the middle of the last clock-slew interval, and the reverse. Its runs start from clocked-in states in the same way as the characterisation, on signoff's netlist. The search starts at the written value plus and minus twice the allowed error and stops at a tenth of it. The allowed error is the larger of 5% and 2 ps, read from the corner's parameters in `signoff/udlex.limits.toml`, and the figure is the worst error over the allowed error, which must not exceed 1.0.

The scan shift register of `designs/scan/` is checked in the same way. Its four stages shift `din` towards `dout`, and the scan chain runs the other way, from `scan_in` to `scan_out`, so each stage chooses between two different nets. `dfflibmap` cannot turn a multiplexer and a flip-flop into a scan flip-flop, so Yosys `extract` replaces each pair with `sg13g2_sdfrbp_2` by the pattern in `designs/scan/scan_flop.v`, and the netlist must hold exactly four cells, all of that type. OpenSTA then times it at a 2 ns clock with `set_case_analysis` holding `scan_enable` at 1 and then at 0. Every SCD pin (scan on) or D pin (scan off) must have a setup and a hold check among the timed paths, the other source must have none, because its checks carry a `when` condition on SCE, and the four slacks must be finite and not negative. The check is not part of `make check` until the written library holds `sg13g2_sdfrbp_2`. Until then `cargo test --test scan_check` runs it on the committed cells of `lib/tt/`, where it must fail, and it stands on `signoff/pending` as `miss:scan_design/lib/tt`. `cargo test --test scan_check` runs the check on `tests/cases/scan/scan_flop.lib`, a small library whose scalar tables give known slacks. A constraint just inside zero slack must pass and one just past it must fail. A missing setup or hold group of D or SCD, a check of D or SCD without its `when`, a missing recovery of RESET_B, a library that is missing, garbled or without the cell or its SCE pin, and a design with a fifth stage or a leftover inverter must each fail.

`make lib` also runs `udlex verify --intervals` on each fresh cell, which checks the middle of every interval pair of every constraint table (like and unlike slews alike) on the kit's netlist, with the allowed error of the locked limits. Each middle is decided rather than searched. The probe must fail at the written value minus 0.9 times the allowed error and pass at the written value plus 0.9 times it, at the 10 ps maximum step and again at 5 ps. A middle thus costs four transients, or five to eight for SCE, whose probe runs a second setting only while the first passes, where the search took about ten. A middle that passes holds within 0.9 of the allowed error and is given no measured ratio. Because the boundary must lie inside that band at both steps, a decision never passes a middle that the search would fail. A middle whose decision fails, because a probe disagrees, loses the stored value or sets no outcome, is searched in full in the same session with the bracket of the verify bench, and its ratio is judged in the same way. The command prints how many middles were decided and how many were searched, and the worst searched ratio of each table. A table that misses anywhere must stand on the pending list, and a listed table that now holds everywhere must leave it. The constraint grid above grew from the 5 by 5 grid of the plan in two steps, each checked this way. The 5 by 5 grid missed at 13 of the 48 interval middles of `sg13g2_dfrbp_1` that were searched, by up to 12.5 ps. With every interval halved, 7 of 448 middles of both cells still missed, all in tables of a falling D edge and between 0.4 and 0.75 ns in one axis, by up to 1.25 times the allowed error, so those tables take a point at 0.55 ns. `doc/design_review.rst` names the runs.

Four faults are planted by signoff in a copy of the project, each a patch in `tests/faults/`, and each must fail the verify row of `sg13g2_dfrbp_1`.

| Fault | Patched stage | Build |
|---|---|---|
| setup and hold exchanged | fit | `make refit` |
| the data edges of the setup tables exchanged | fit | `make refit` |
| the setup table of a rising D edge written transposed | fit | `make refit` |
| the master-latch pass devices of `sg13g2_dfrbp_1` (XN4 and XP4) at twice their length | netlist extraction | `make fault-pass-device` |

The refit reads the sample's measurements, whose constraint tables come from `tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl` but for the one simulated afresh. `make fault-pass-device` runs `udlex sim --tables setup_rising:D:rise --points unseen` on those measurements with the faulty cell netlist, and then refits. The verify bench simulates signoff's netlist, so this fault fails it on the written values alone. It moved the four grid points around the first unseen point by -8.6 to -11.3 ps and the four around the second by +22.3 to +27.0 ps. The written value at the first point went from -20.25 to -30.21 ps, a shift of 5 times the allowed 2 ps, and the verify figure went from 0.375 to 2. `cargo test` checks that every patch still applies. It also builds a copy with the pass-device patch and checks that, of every cell in the kit netlist, only the lengths of XN4 and XP4 of `sg13g2_dfrbp_1` change, to twice their value.

The verify bench shares its points out by clock slew over one ngspice session for each core that it may use, each in a folder of its own.

Anything not met yet stands on `signoff/pending`, which CI prints, and `udlex pending` refuses an accuracy check on it. A constraint table whose search fails is left out of the written library, and `udlex fit` refuses to write the cell unless the table stands on the pending list as `arc:CELL/CORNER/TABLE` with its reason.
