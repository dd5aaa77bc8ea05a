Design review
=============

The table holds every case raised against the design of udlex: the eleven findings of the
first review of the plan (DR-1 to DR-11), the findings that came up while the slices
were built (DR-12 to DR-31), the five cases of the second review of the plan (SR-1 to SR-5),
the seven findings of the review of the plan after the first build (R2-1 to R2-7) and the
findings of the third review on session throughput and kept measurements that are built
(R3-0 to R3-2 and R3-4).
Each row names the test or run that covers its fix, or says plainly which part is not
built yet. Severity is high where the case gives wrong numbers in a written library or a
check that cannot fail, medium where it fails a run or costs a budget, and low otherwise.
The runs are listed below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 34 24

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - A failed measure inside a search ended the session: at offset 0 of a setup search
       Q never crosses 50%, and ``meas ... when`` reports "out of interval".
     - medium
     - Every probe reads levels with ``find ... at=``, ``min`` and ``max``, so it always
       returns a number. A ``when`` measure outside a search keeps -1e30, which fails its
       table and names the log line. Any other ngspice error fails the session.
     - tests ``sim::records`` (``a_failed_measure_names_its_line``,
       ``garbled_lines_fail_with_the_line``), ``sim::runner``
       (``tolerates_only_a_failed_when_measure``), ``char::delay``
       (``a_missing_point_or_failed_measure_fails``)
   * - DR-2
     - The pass tests assumed that Q moves after the clock, so removal, latch and
       clock-gate searches converge on the wrong side.
     - high
     - Each flip-flop table has its own captured value and reference edge, and the output
       must stay within 10% of VDD of its rail once settled. Removal, latch and clock-gate
       arcs are not built yet and stand under ``constraints:all-pins`` and the cell rows of
       the pending list.
     - test ``session::a_small_grid_gives_a_complete_cell``; ``decks/flop_probe.ctl``
   * - DR-3
     - The criterion comparison was decided by its parameters, so the study would always
       say "never larger".
     - medium
     - The output-level criterion is observed at the clock's 50% time plus k reference
       delays, with one k a run (``udlex sim --criterion level --k``). The study is not
       built yet (``study:metastability-window``).
     - not built yet
   * - DR-4
     - The leakage-unit fault was caught by merge refusing the header, not on value.
     - medium
     - ``udlex merge`` converts every value to the first file's units and refuses only
       differing thresholds, derate, operating conditions, templates and duplicate cells.
       The fault itself comes with leakage (``fault:leakage-unit``).
     - tests ``edit_merge::leakage_of_half_a_nanowatt_becomes_500_picowatts``,
       ``edit_merge::merge_converts_every_value_to_the_first_units``
   * - DR-5
     - A failed fresh session fell back to the committed per-cell file.
     - high
     - ``udlex sim`` and ``udlex fit`` delete the cell's earlier output first. The fresh
       sample files are make prerequisites of the merged library, and ``udlex merge
       --corner`` fails on a missing fresh file.
     - test ``edit_merge::merge_by_corner_joins_the_folder_and_takes_fresh_files``;
       ``Makefile``
   * - DR-6
     - Misses could not be listed under the locked pending list.
     - medium
     - The lock holds ``arc:*`` and ``miss:*``. ``udlex fit`` refuses to write a cell whose
       failed table has no ``arc:CELL/CORNER/TABLE`` row, and leaves out every listed table.
     - test ``char::constraint::a_missing_or_failed_point_fails_the_table``; ``udlex fit``
   * - DR-7
     - The CI sample alone nearly filled the hour (16 s a point).
     - medium
     - 10 ps maximum step, two confirming runs at 5 ps, one reference delay for each clock
       slew and output edge, brackets centred by extrapolation. A point takes 12 transients
       without widening.
     - test ``bisection::no_widening_takes_twelve_transients``; the counts that ``udlex
       sim`` prints
   * - DR-8
     - Verify re-bisected every table from scratch at five points.
     - medium
     - Two points a table, off the diagonal (SR-1). The search starts at the written value
       plus and minus twice the allowed error and stops at a tenth of it, and a boundary
       outside that bracket counts 2.
     - tests ``verify::math`` and ``verify::tests::judges_each_point_by_hand``
   * - DR-9
     - The faults re-simulated far more than assumed.
     - medium
     - ``udlex sim --tables`` re-simulates named tables. The fit faults refit the sample
       from its committed constraint points (SR-4). The pass-device fault is not built yet
       (``fault:pass-device-length``).
     - ``[[fault]]`` entries of ``signoff/udlex.toml``; test
       ``faults::every_fault_patch_applies_and_says_what_it_is``
   * - DR-10
     - The full library and the ring study did not fit a session.
     - medium
     - ``make lib CORNERS=...`` runs one corner a run, its sessions in parallel under
       ``make -j``. The ring study is not built yet (``study:ring-scaling``).
     - run F
   * - DR-11
     - CI had no margin.
     - medium
     - Each session prints its transients, ``tools/timed`` prints each stage's time, and
       the stages are counted against 0.75 s a transient (R2-2).
     - runs E and G
   * - DR-12
     - The two confirming runs at half step failed points whose search had converged,
       because a bracket end flips whenever the boundary moves past it, however little.
     - medium
     - The confirming runs lie 0.25 ps either side of the middle of the final bracket.
     - test ``bisection::a_boundary_that_moves_less_than_the_tolerance_keeps_the_point``
   * - DR-13
     - With ngspice's default tolerances, halving the maximum step moved the setup boundary
       of ``sg13g2_dfrbp_1`` at the smallest slews by 0.9 ps.
     - medium
     - Constraint decks run at ``reltol=1e-6`` and ``trtol=0.3``, which move a boundary by
       0.03 ps at most.
     - scans S1
   * - DR-14
     - The outcome near the boundary moved with the absolute time of the edges, and one hold
       point failed its confirming run.
     - medium
     - The measured clock and data edges stay at one time for every probe of a point.
     - run B, scan S2
   * - DR-15
     - The 5 by 5 constraint grid of the plan missed the allowed error by up to 12.5 ps in
       inner intervals.
     - high
     - ``make lib`` searches the middle of every interval pair (SR-3), and the grid has
       every interval halved, with 0.55 ns added to the tables of a falling D edge.
     - runs A, B, C and F
   * - DR-16
     - A clock pulse in every probe made a session of ``sg13g2_dfrbp_1`` take about 50
       minutes, a third of the time steps being the pulse.
     - medium
     - One conditioning run for each stored value and clock slew seeds every node of the
       cell for the probes of that state (R2-1), and the CI sample is a list of arcs (R2-2).
     - runs F and G
   * - DR-17
     - A seed taken a fixed time after the storing pulse left the measured clock edge 2.5
       to 7 ns after the pulse, depending on the slews and the offset. At 2.5 ns data slew
       the clocked-in hold boundary moves by about 0.4 ps for every ns of that time
       (sg13g2_dfrbp_1, hold with D rising at 2.5 ns data and 0.1 ns clock slew: -264.1,
       -265.4 and -267.2 ps at 0.6, 3 and 8 ns), because the floating nodes discharge
       slowly.
     - medium
     - Every run sees the measured clock edge 8 ns after the fall of the storing pulse
       (50% to 50%): each conditioning run keeps its seeds at 24 instants, and each run
       takes the instant that matches its own lead. The reference delay moves the data 2 ns
       before the edge in both simulations, since a hold boundary at 2.5 ns data slew moves
       about eight times as far as the reference delay.
     - tests ``second_simulation::library_constraints_agree_with_a_second_simulation`` at
       hold points of 2.5 ns data slew, ``clocked_start::a_run_takes_the_seed_kept_nearest_its_lead``;
       run F
   * - SR-1
     - Both unseen points lay on the diagonal, where a transposed table interpolates to the
       same value, so a table written with its axes exchanged passed.
     - high
     - The points are the middle of the first data-slew interval with the middle of the
       last clock-slew interval, and the reverse.
     - fault ``transposed_table``; test ``verify::math::tests::unseen_points_catch_transposed_table``
   * - SR-2
     - SCE constraints measured for one captured value write the smaller of two setups.
     - high
     - One search whose probe runs both D=0 with SCD=1 and D=1 with SCD=0, each from its
       own clocked-in state and judged by its own captured value and reference edge, and
       passes only when both pass, so the larger boundary is written and verify keeps its
       bracket (R2-4). The settings are given in the cell description.
     - tests ``settings_probe`` (each setting failing alone, a failed run in either
       setting, two boundaries in both orders), ``sim::constraint::tests``,
       ``sce_second_simulation`` (a deck written apart: the settings first pass at 201 and
       259 ps at 10 ps slews, the udlex search ends at 258.984 ps); run J. The written
       tables wait for run K
   * - SR-3
     - Adding grid points where the two unseen points missed moved the check into ever
       narrower end intervals and left the inner ones unchecked.
     - high
     - ``make lib`` runs ``udlex verify --intervals``, which searches the middle of every
       interval pair of every table, and a table that misses anywhere is left out and
       listed. CI keeps the two unseen points.
     - runs A, B, C and F
   * - SR-4
     - The planted fit faults had no cached measurements once the CI sample moved to
       another cell.
     - medium
     - The constraint points of ``sg13g2_dfrbp_1`` at tt are committed in
       ``tests/cases/sample/sg13g2_dfrbp_1.tt.jsonl`` (``make fixture``), and the sample
       fit and the faults read them.
     - the ``[[fault]]`` entries and ``[[rebuilt]]`` of ``signoff/udlex.toml``, run G
   * - SR-5
     - Merge and replace could attach a table to another file's template of the same name.
     - medium
     - ``udlex merge`` refuses a template of the same name with other contents.
       ``udlex replace`` carries the template along under a free name and applies the
       refusals of merge.
     - tests ``edit_merge::merge_refuses_a_template_of_the_same_name_with_other_indices``,
       ``edit_replace::replace_carries_a_template_of_the_same_name_with_other_indices``
   * - R2-1
     - The operating-point start made the constraint tables optimistic: floating stack
       nodes settle to their leakage level in DC but keep the charge of the last clock
       phase in a clocked circuit. The earlier tables, from an operating point, lay up to 23.2
       ps low for hold at 2.5 ns data slew and up to 4.3 ps low for setup with D falling
       (run F against run C). The second simulation puts hold with D rising at 0.25 ns data
       and 0.01 ns clock slew at -115.76 ps clocked in and -123.26 ps from an operating
       point.
     - high
     - Every constraint run starts from a clocked-in state. One conditioning run for each
       stored value and clock slew stores the value with a clock pulse, and the voltage of
       every net of the cell seeds each probe of that state with ``.ic``. ``udlex verify``
       starts the same way.
     - tests ``second_simulation::library_constraints_agree_with_a_second_simulation`` and
       ``second_simulation::an_operating_point_start_moves_the_hold_boundary`` (written apart from the
       decks, a pulse in every probe), ``clocked_start::a_pulse_in_every_probe_agrees_with_the_seeded_brackets``;
       run F
   * - R2-2
     - The CI budget had no margin on a slower machine (3524 s on a loaded machine).
     - high
     - The budget is counted at 0.75 s a transient. The sample is the CLK to output tables,
       pin capacitances and ``setup_rising:D:rise`` of ``sg13g2_dfrbp_1``, on top of its
       committed constraint points.
     - runs E and G
   * - R2-3
     - The full library in CI did not fit the hour.
     - medium
     - The verify bench shares its points out by clock slew over one session for each core.
       The pass-device fault re-simulates only the eight grid points that the two verify points
       of ``setup_rising:D:rise`` read from (``udlex sim --points unseen``), 196 transients.
     - test ``verify::tests::shares_points_by_clock_slew``,
       ``faults::the_pass_device_patch_doubles_exactly_two_lengths``; runs G and I
   * - R2-4
     - Two SCE searches broke the verify bracket, which then failed every SCE table.
     - high
     - ``udlex verify`` and the interval check search SCE with the same two-setting probe
       as the characterisation (SR-2).
     - test ``settings_probe::the_boundary_is_the_larger_of_the_two_in_either_order``; run
       J, whose interval check searched every SCE table of its small grid this way
   * - R2-5
     - A start check on the output failed transparent and gated outputs.
     - medium
     - The check is on the storage node named ``state_node`` in the cell description, over
       the whole time before the first measured edge. The latch and clock gate are not
       built yet.
     - test ``clocked_start::a_storage_node_just_past_a_tenth_of_vdd_fails_the_start``
   * - R2-6
     - Showing a seeded start equal to a pulse within 0.1 ps asks for more than a search of
       0.39 ps steps resolves.
     - medium
     - Equality is decided by outcomes: with a clock pulse in every probe, the lower end of
       the final bracket of a committed point must fail and the upper end pass, at the
       slowest slews of all four D tables and at two more points, hold among them.
     - test ``clocked_start::a_pulse_in_every_probe_agrees_with_the_seeded_brackets``
   * - R2-7
     - Pulses shorter than their ramp could not be drawn, and PWL points went backwards.
     - medium
     - A pulse shorter than its ramps is drawn as a clipped triangle whose edges keep their
       slope and cross 50% at the pulse's start and end. The control script checks every
       PWL time before each transient, and a deck whose times do not increase stops the
       session with a failing status.
     - tests ``pulse_width::a_pulse_shorter_than_its_ramps_is_a_clipped_triangle``,
       ``pulse_width::time_points_that_go_backwards_stop_the_session``; run H
   * - DR-18
     - A removal run has no output edge. Judged as a hold capture, a Q that leaves its
       reset level and comes back before the output is judged settled would pass.
     - high
     - A removal run passes only when Q stays within 10% of VDD of ground from the start of
       the run to its end. On a stand-in cell, a dip of 0.13 V fails and one of 0.11 V
       passes. On ``sg13g2_dfrbp_1`` at 0.01 ns slews, both judgements change at the same
       offset to within 0.05 ps.
     - tests ``reset_constraints::a_removal_run_fails_when_q_dips_past_a_tenth_of_vdd``,
       ``reset_constraints::removal_outcomes_of_the_cell_change_once``
   * - DR-19
     - The delay of the clear arc depends on the side state. With CLK low it is the slowest
       at slews up to 0.1 ns, by 6 to 9 ps, and with CLK high from 0.2 ns up, by up to 140
       ps at 2.5 ns. D moves it by 0.28 ps at most.
     - high
     - Each grid point is run in all four states of CLK and D, and the largest delay is
       written with the transition of the same run. The session names the slowest state
       and how many points it won.
     - unit tests of ``char::clear``; test ``clear_arc::one_point_agrees_with_a_hand_built_deck``
       (a deck written apart, within 0.141 ps); run H
   * - DR-20
     - nutmeg reads ``compose v values 1 -1`` as one difference, so a negative entry after
       the first vanished from a const vector without an error. A first version of
       ``sim --points`` lost three reference columns that way.
     - high
     - Every value that ``compose`` writes stands in parentheses.
     - test ``bisection::compose_keeps_a_negative_value_after_the_first``
   * - DR-21
     - The sample would have simulated the 256 clear transients of ``sg13g2_dfrbp_1`` in
       every CI run, about 3.2 minutes at 0.75 s a transient.
     - medium
     - The sample takes its clear arcs and pulse widths from its committed measurements, as
       it takes its constraint tables. ``make fixture`` keeps them.
     - test ``sim::command::tests::keeps_the_given_points_of_other_tables_only``; run I
   * - DR-22
     - OpenSTA 3.1 times a clear or preset arc only with ``sta_preset_clear_arcs_enabled``
       set, and gave RESET_B a required pulse width of 0 when the pin had no other timing
       arc.
     - low
     - The README says when OpenSTA times the clear arcs. RESET_B has recovery and removal
       arcs now. OpenSTA checks a pulse width only on a pin that a clock reaches, so the
       RESET_B width is not checked in the shift register, whose reset is a data input.
     - test ``session::a_small_grid_gives_a_complete_cell`` (OpenSTA reports the reset path);
       ``tcl/sta_shift.tcl`` (recovery, removal and clock pulse width of every flip-flop);
       run H
   * - DR-23
     - The level of the unselected data source moves the capture of a scan cell. With SCE
       high and 10 ps slews, a falling SCD is captured from 229 ps with D at 1 and from 225
       ps with D at 0, and a rising SCD from 198 ps with D at 0 and 195 ps with D at 1.
       D held at its idle 0 would have written the falling SCD setup 4 ps short.
     - medium
     - The other source holds the value stored before the measured edges, the level that
       delays the capture in each case measured (``follows`` in the cell description), in
       the searches, their clocked-in states and the reference delays of the D tables.
     - test ``sim::constraint::tests::the_other_source_holds_the_stored_value``;
       ``scd_second_simulation`` (a deck written apart, waiting for the written table of
       run K)
   * - DR-24
     - Without a ``when`` on the D and SCD checks of a scan cell, OpenSTA timed both sources
       whatever ``set_case_analysis`` set on SCE.
     - low
     - D's checks carry ``when : "!SCE"`` and SCD's ``when : "SCE"``, with the matching
       ``sdf_cond``, from the side levels of their searches.
     - test ``char::sequential::tests::scan_data_checks_apply_where_their_source_is_selected``;
       ``designs/scan/check.sh`` on the library of run J
   * - DR-25
     - The RESET_B low pulse width was searched with CLK low only. With CLK high the cell
       needs more: at 10 ps slew 90.63 ps against 75.00 ps for ``sg13g2_dfrbpq_2`` and
       93.36 ps against 89.84 ps for ``sg13g2_dfrbp_1``, and CLK high is the largest state
       at every slew of both cells, by 21 to 35% on ``sg13g2_dfrbpq_2``.
     - high
     - A clear or preset pulse is searched in all four states of CLK and D, and the table
       takes the largest width at each slew. The SET_B pulse of ``sg13g2_sdfbbp_1`` is
       searched the same way; its largest state at 10 ps is CLK low (90.23 ps).
     - tests ``pulse_width``, ``preset_width_second_simulation`` (a deck written apart,
       within 1 ps), ``clear_arc::one_preset_point_agrees_with_a_hand_built_deck`` (the SET_B
       arcs, within 0.027 ps); run L

   * - R3-0
     - A scan flip-flop session took 6.5 to 7 hours: ``sg13g2_sdfrbp_2`` at tt ran about
       21,000 transients at 1.0 s each in run K, and both sessions of run K were stopped
       before they ended, so nothing of them was kept.
     - medium
     - A point reads its deck once and moves the data edge by ``alter`` (every boundary of
       the tolerance study equal to the last digit, 0.89 of the time side by side). A
       two-setting probe runs first the setting that failed last and stops at the first
       failure (18.8 transients a point of ``setup_rising:SCE:rise`` against 24 or more). The
       interval check decides a middle in four transients. The D, SCD and SCE tables of the
       scan cells start from a coarser square grid that the measured tables of run N support
       within 0.642 of the allowed error. The tolerances stay at ``reltol=1e-6 trtol=0.3``:
       every faster setting that kept the study's fixed set changed a confirming run in a
       full session (DR-26).
     - runs M, N and P; tests ``settings_probe``, ``interval_decision``,
       ``study::tolerance``, ``study::grid::tests::the_scan_grids_are_those_that_run_n_supports``
   * - R3-1
     - ``alter`` without ``reset`` cannot change a seeded start: a ``.ic`` seed changes only at
       a ``reset``, so the second setting of an SCE probe would start from the first one's
       state and fail its start check.
     - high
     - A probe reads its deck again whenever its stored state, its setting or the time of its
       measured clock edge changes, and every point starts with a read. The two settings of
       an SCE probe, which store opposite values, each keep their own ``reset`` and seed.
     - test ``sce_second_simulation::sce_rise_setup_agrees_with_a_second_simulation`` (one
       SCE point searched by udlex ends with status 1, so every run of either setting kept
       its stored value, and runs outnumber probes, so both settings ran; the boundary agrees
       with the deck written apart within 1 ps); run M (32 points, both routes equal)
   * - R3-2
     - The throughput budgets were missed by the plan's own figures: 4 hours a cell on one
       core with the other cores busy, 4.5 hours a corner under ``make -j lib`` on 8 cores.
     - medium
     - Estimated from run N's transients a point and run P's time a transient on a full
       machine: about 13,400 transients and 3.97 hours for ``sg13g2_sdfrbp_2``, just within
       its budget, and about 16,200 transients and 4.8 hours for ``sg13g2_sdfbbp_1``, which
       misses both budgets. Not met yet for ``sg13g2_sdfbbp_1``; the breakdown is under
       run N.
     - runs N and P
   * - R3-4
     - Renaming the partial file lost the tables a ``--tables`` run did not simulate. The CI
       sample re-simulates the CLK arcs, the capacitances and ``setup_rising:D:rise`` on top
       of the committed constraint records, so a partial file of its fresh records alone
       drops every other table: the fit leaves them out, ``[[rebuilt]]`` fails on every
       landing and the pass-device fault has no table to fail on.
     - high
     - A session that simulates named tables again starts its partial file with the records
       it keeps (``--tables`` every record of ``measure.jsonl`` but those of the named
       tables, ``--points unseen`` every record but the chosen points, ``--constraints FILE``
       the clear arcs and every other table of FILE), and moving it onto ``measure.jsonl``
       stays the last step. ``--resume`` keys on the session script and every file it reads.
     - tests ``measures_kept::a_tables_session_keeps_every_other_table``,
       ``measures_kept::the_sample_session_keeps_every_table_of_its_constraints_file``,
       ``measures_kept::a_points_unseen_session_keeps_every_other_point``,
       ``resume::a_killed_session_resumed_ends_as_a_whole_one``
   * - DR-26
     - Faster tolerances kept every point of the study's fixed set but not the full sessions.
       At ``reltol=1e-5`` the confirming runs of ``setup_rising:SCD:rise`` of
       ``sg13g2_sdfrbp_2`` at 0.25 ns data and 1.8 ns clock slew changed an outcome (run N),
       and at ``reltol=1e-6 trtol=1`` those of ``hold_rising:D:rise`` of ``sg13g2_dfrbpq_2``
       at 2.5 ns data and 1.8 ns clock slew (run O). A failed point leaves its table out of
       the library. Swept in 0.1 ps steps, each faster setting passes these points 0.1 ps
       earlier with a 10 ps step than with 5 ps, and ``trtol=0.3`` passes them at the same
       offset with both.
     - medium
     - The study sweeps both points at both steps of every setting that keeps the fixed set,
       and a setting must pass each from the same offset at both. The searches keep
       ``reltol=1e-6 trtol=0.3``.
     - run M; test ``study::tolerance::tests::a_sweep_gives_the_first_offset_from_which_every_offset_passes``
   * - DR-27
     - The first run of the tolerance study timed its settings under a load that changed as
       its sessions ended, six sessions at first and two at the end. The old route with a
       ``reset`` before every probe came out faster than the route with ``alter`` (0.737
       against 0.765 s a transient), and the setting chosen was one that side by side is not
       the fastest.
     - low
     - The settings that keep every boundary are timed again side by side, one table at a
       time with all of them running at once, and the choice is made on that time.
     - run M

   * - DR-28
     - ``udlex fit`` wrote negative and absurd values (a setup of 1 s as 1e9 ns), stopped in
       ``format_number`` on 1e300 s, took records of another pin, table, arc or grid point
       without a word, fitted one cell's file as another's, and called an empty file "CLK has
       0 capacitance records".
     - high
     - The fit refuses, with the record's line, any record outside the cell's pins, tables,
       arcs and grids and any value outside what its run could have found (the limits are in
       the README). The file must name its cell and corner in a ``run`` record, which every
       session prints first, or in the ``generated`` record of a fixture. An empty file is
       named as such, and a number with no Liberty form gives a message.
     - tests ``fit_refusals``, ``char::limits``, ``liberty::tree::tests::every_finite_number_is_written_and_no_other``
   * - DR-29
     - CLK->Q transitions at light loads came out up to 2.8 ps long, because the delay and
       clear decks ran at ngspice's default tolerances.
     - high
     - Both decks run at the constraint decks' tolerances, and run S characterised both
       cells again.
     - tests ``clock_arc_second_simulation``, ``delay_convergence``; runs R, S
   * - DR-30
     - The clear and preset arcs wrote the transition of the slowest run, so at 0.07 ns and
       1 fF the preset transition of ``sg13g2_dfrbp_1`` missed every side state, by 4.2 to
       6.5 ps.
     - high
     - Each table takes the largest transition over the side states.
     - test ``clear_arc``; runs T, U
   * - DR-31
     - The README named no netlist, and said the clear transitions held in every state.
     - low
     - It names the kit's schematic netlists, without parasitics, and what each written
       clear value is.
     - README

Runs
----

Every run below was made on this project's machine, at tt, with ngspice 45.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Run
     - What
     - Result
   * - A
     - ``udlex sim`` of both flip-flops on the 5 by 5 grid, ``reltol=1e-6`` and
       ``trtol=1``, then ``udlex verify --intervals``
     - 1329 and 1331 transients, 830 to 890 s a cell. 13 of 48 interval middles of
       ``sg13g2_dfrbp_1`` and 18 of 64 of ``sg13g2_dfrbpq_2`` missed, by up to 12.5 ps
   * - B
     - the same on the 9 by 9 grid, ``trtol=0.3``, measured edges moving with the offset
     - 3989 and 3986 transients, 2494 and 2351 s. One hold point failed its confirming
       run (DR-14). 7 of 448 interval middles missed, all between 0.4 and 0.75 ns in one
       axis, by up to 1.25 times the allowed error
   * - C
     - ``make lib CORNERS=tt`` from an operating-point start, which made the earlier
       committed files
     - 4444 transients a cell, 1716 and 1597 s. Every one of the 290 interval middles of
       each cell held, the worst at 0.88 times the allowed error
   * - D
     - ``.ci/run`` on clean clones with the operating-point start and the whole of
       ``sg13g2_dfrbp_1`` as sample
     - green in 1605 s under ``taskset -c 0,1`` and 1552 s on six free cores
   * - S1
     - bisection scans to 0.005 ps of three points of ``sg13g2_dfrbpq_2`` at 10 ps and 5
       ps maximum step, for nine pairs of ``reltol`` and ``trtol``
     - the figures of DR-13
   * - S2
     - the same scan of the failed hold point of run B
     - the figures of DR-14
   * - E
     - ``.ci/run`` on a clean clone before the clocked-in start, under ``taskset -c 0,1``
     - green in 2236 s, on a machine loaded with run F's first try on its other cores:
       build 55 s, ``cargo test`` 114 s beside the sample, sample 2022 s (4444 transients,
       0.46 s a transient), round trip 3 s, shift register 0 s, signoff 156 s with the three
       fit faults caught. SIGNOFF OPEN, constraint kit median 5.75% at tt
   * - F
     - ``make lib CORNERS=tt`` with the clocked-in start, which made the committed files of
       ``lib/tt/`` and ``tests/cases/sample/``
     - 4484 transients a cell, 40 of them conditioning runs, in 1273 s
       (``sg13g2_dfrbp_1``) and 1260 s (``sg13g2_dfrbpq_2``) under ``make -j2`` on six
       cores. 12.0 transients a point, one widening a table, no failed point. Every one of
       the 290 interval middles of each cell held, the worst at 0.875 times the allowed
       error. Largest change of a grid value against run C, ``sg13g2_dfrbp_1`` and
       ``sg13g2_dfrbpq_2``: setup with D rising 0.78 and 0.82 ps, setup with D falling 4.30
       and 4.04 ps, hold with D rising 23.18 and 20.05 ps, hold with D falling 19.53 and
       18.98 ps, every one towards a larger value
   * - G
     - ``.ci/run`` on a clean clone with the clocked-in start and the sample of arcs
     - green in 506 s under ``taskset -c 0,1``: build 33 s, ``cargo test`` 140 s beside the
       sample, sample 350 s (1085 transients, 0.32 s a transient), round trip 2 s, shift
       register 0 s, signoff 121 s with the three fit faults caught. A clean clone on six
       other cores at the same time took 419 s. SIGNOFF OPEN, constraint kit median 6.58% at
       tt, verify ratios 0.375 (``sg13g2_dfrbp_1``) and 0.4375 (``sg13g2_dfrbpq_2``)
   * - H
     - ``make lib CORNERS=tt`` with the RESET_B arcs, recovery, removal and pulse widths,
       which made the committed files of ``lib/tt/`` and ``tests/cases/sample/``
     - 7032 transients (``sg13g2_dfrbp_1``) and 7031 (``sg13g2_dfrbpq_2``) in 4987 s and
       4410 s under ``make -j2`` on six cores, about 0.65 s a transient. 12.0 transients a
       point, at most two widenings a table, no failed point. Every D table and CLK arc came
       out equal to run F's to the last digit. Every one of the 418 interval middles of the
       constraint tables and the 24 of the pulse-width tables of each cell held, the worst at
       0.875 times the allowed error (a D table in both cells), recovery at 0.625, removal
       at 0.375 and pulse widths at 0.75. Recovery of ``sg13g2_dfrbp_1`` at 0.01 ns slews is
       130.859 ps, the first passing offset of the second simulation's 1 ps sweep
   * - I
     - ``.ci/run`` on a clean clone with the RESET_B arcs, recovery, removal, pulse widths
       and the pass-device fault, under ``taskset -c 0,1``
     - 1587 s: build 85 s, ``cargo test`` 779 s beside the sample, sample 801 s (1085
       transients, 0.74 s a transient), round trip 3 s, shift register 1 s, signoff 696 s
       with the four faults caught (477 s). signoff failed one arcs item: with CLK high the
       RESET_B low pulse of ``sg13g2_dfrbpq_2`` still fails at 81.35 ps where the table gives
       75 ps. Both RESET_B width tables were then left out and listed
   * - J
     - ``udlex sim`` of ``sg13g2_sdfrbp_2`` on a 2 by 2 grid (0.01 and 0.4 ns) with the build
       before ``follows`` and the side states of the clear width, then ``udlex fit`` and
       ``udlex verify --intervals`` with the later build
     - 1465 transients in about 1820 s on one core of a loaded machine, 13 transients a point
       on that grid and 26 on an SCE table. Every search ended with status 1. The interval
       check searched the one middle of each table, SCE with both settings, in 102 s on six
       cores; recovery missed by 1.125 and SCE hold with SCE rising by 1.5 times the allowed
       error, which a grid of two slews is not expected to meet. The scan design of
       ``designs/scan`` mapped four ``sg13g2_sdfrbp_2`` and met setup and hold with scan on
       and off on this library
   * - K
     - ``make build/full/tt/CELL.sim`` of ``sg13g2_sdfrbp_2`` and ``sg13g2_sdfbbp_1``, the
       sessions of ``make lib CORNERS=tt``, one core each, from 12:37 on 2026-12-20
     - stopped before they ended, so nothing of them was kept. At 14:50, after 7695 s,
       ``sg13g2_sdfrbp_2`` had run 7904 transients and 622 of its 1286 grid points, and
       ``sg13g2_sdfbbp_1`` 8270 transients and 616 of its 1448, every point with status 1,
       about 1.0 s a transient with the machine shared, because every SCE point ran two
       transients a probe
   * - L
     - ``udlex sim --tables min_pulse_width:RESET_B:low`` of both plain flip-flops on top of
       run H, then ``udlex verify --intervals`` of every table of both cells and
       ``udlex fit``, which made the committed files of ``lib/tt/`` and the RESET_B width
       records of ``tests/cases/sample/``
     - 432 transients a cell, 12.0 a search, no widening, in 535 s (``sg13g2_dfrbp_1``) and
       694 s (``sg13g2_dfrbpq_2``). Every one of the 418 interval middles of the constraint
       tables and the 24 of the pulse-width tables of each cell held, the worst at 0.875
       times the allowed error (a D table in both cells) and the RESET_B width at 0.562, in
       15.0 and 14.3 minutes on four cores. At 10 ps slew the width is 93.36 ps
       (``sg13g2_dfrbp_1``) and 90.63 ps (``sg13g2_dfrbpq_2``), both with CLK high
   * - M
     - ``udlex study tolerances --jobs 5`` (``reports/tolerance-study.md``): the 32 grid
       points under the unseen verify points of the four D tables of ``sg13g2_dfrbp_1``,
       centred on the sample fixture, in 16 settings and a reference at ``reltol=1e-7`` with
       a 2 ps step, then the kept settings side by side and the two swept points, on cores 2
       to 7 while a clean-clone CI held cores 0 and 1
     - The reference took 3.2 times today's time a transient and 2693 time points a
       transient against 714. Five settings kept every boundary within one quantum and
       changed no rerun: today's with a ``reset`` before every probe and with ``alter``,
       and, all with ``alter``, ``trtol=1`` (625 time points), ``trtol=3`` and
       ``reltol=1e-5`` (571 each). Every setting at ``reltol=1e-4``, with a 20 ps step, or
       at ``reltol=1e-5`` with a ``trtol`` of 1 or more changed reruns at 1 to 19 points, and
       three were off the reference by two quanta. Side by side the kept settings took 1.00,
       0.89, 0.82, 0.76 and 0.71 of today's time. The two routes found every boundary equal
       to the last digit. ``trtol=1`` passed the hold point of ``sg13g2_dfrbpq_2`` 0.1 ps
       earlier with a 10 ps step than with 5 ps, ``trtol=3`` and ``reltol=1e-5`` both
       points, so the study chose ``reltol=1e-6 trtol=0.3`` with ``alter``. An earlier run of
       the study without the side-by-side timing chose ``trtol=3`` on unfair times (DR-27),
       and one that swept the SCD point alone chose ``trtol=1``, which run O then failed
   * - N
     - ``udlex sim --cell sg13g2_sdfrbp_2 --corner tt --tables TABLE`` for
       ``setup_rising:D:rise``, ``setup_rising:SCD:rise`` and ``setup_rising:SCE:rise``, each
       from an empty ``measure.jsonl`` on the 9 by 9 and 10 by 10 grids, three sessions at
       once at ``reltol=1e-6 trtol=1`` with ``alter`` and the ordered two-setting probe, on
       a machine loaded to a load average of 9 to 17. Its constraint records are
       ``tests/cases/study/sg13g2_sdfrbp_2.tt.jsonl``
     - D: 81 points, 1009 transients, 12.0 a point, one widening, 1071 s (1.06 s a
       transient). SCD: 81 points, 1018 transients, 12.0 a point, one widening, 1112 s
       (1.09 s). SCE: 100 points, 1943 transients, 18.8 a point (at most 21), two widenings,
       2059 s (1.06 s). Every point with status 1. A first try of the same three tables at
       ``reltol=1e-5`` was stopped after D and SCD, whose boundaries lay within one quantum
       of these, because one SCD point failed its confirming runs (DR-26). The square grid
       that drops 0.055 and 1.1 ns interpolates the dropped points of all three tables within
       0.642 of the allowed error (``reports/grid-study.md``). With those grids a session of
       ``sg13g2_sdfrbp_2`` comes to about 13,400 transients: 2700 for the 226 D points and
       2700 for the 226 SCD points at 12.0, 4800 for the 256 SCE points at 18.8, 1900 for
       the 162 recovery and removal points and 650 for the 54 pulse-width searches at 12.0,
       and about 600 for the delays, clear arcs, capacitances, clocked-in states and
       reference delays. At run P's 1.07 s a transient that is 3.97 hours, just within the 4
       hours of a cell. ``sg13g2_sdfbbp_1`` adds the SET_B recovery and removal (1900), its width
       (430), its preset arcs (260) and the capacitances of a sixth input (110), about 16,200
       transients and 4.8 hours, which misses the 4 hours of a cell and, with its interval
       checks, the 4.5 hours of a corner
   * - O
     - ``make -j2 lib CORNERS=tt CELLS="sg13g2_dfrbp_1 sg13g2_dfrbpq_2"`` at
       ``reltol=1e-6 trtol=1``, the setting the study had chosen before its sweep of
       ``sg13g2_dfrbpq_2`` was added, on a loaded machine
     - stopped, nothing kept. ``sg13g2_dfrbpq_2`` ran 7355 transients in 4511 s (0.61 s a
       transient), and its interval check stopped at once, because ``hold_rising:D:rise`` at
       2.5 ns data and 1.8 ns clock slew had failed its confirming runs and the table had no
       row on the pending list (DR-26). The session of ``sg13g2_dfrbp_1`` was stopped in its
       pulse widths. Since the tolerances stay as they were, the libraries of run H and L
       stand, and the CI sample searches ``setup_rising:D:rise`` with the new route on every
       run, which ``[[rebuilt]]`` compares with them
   * - P
     - ``udlex sim --cell sg13g2_sdfrbp_2 --corner tt --tables setup_rising:D:rise --points
       unseen`` at the final settings, six sessions at once, each pinned to one of cores 2
       to 7 while a clean-clone CI held cores 0 and 1, so every core was busy
     - 112 transients a session (8 points at 12.0 a point, and 16 clocked-in states and
       reference delays) in 115 to 127 s, 1.03 to 1.13 s a transient, 1.07 s on average
   * - Q
     - ``.ci/run`` on a clean clone of ``81986aa`` with an empty HOME under ``taskset -c 0,1``,
       while the tolerance study of run M and run P held the other six cores
     - green in 2523 s: build 102 s, ``cargo test`` 1651 s beside the sample, sample 745 s
       (1085 transients, 0.69 s a transient), round trip 4 s, shift register 0 s, signoff
       765 s with the four faults caught (520 s). SIGNOFF OPEN: lock, rebuilt, reference,
       spec (2 of 2), logic, arcs (66 of 66), goals and faults pass, and liberty is open on the
       ``present`` rows of the cells not characterised. The fresh ``setup_rising:D:rise`` of
       the sample differs from the committed table by at most 0.037 ps at 80 of its 81
       points and by one quantum (0.363 ps) at 2.5 ns data and 1.8 ns clock slew, because a
       found value is now kept for the next bracket at six digits
   * - R
     - the delay block of ``sg13g2_dfrbp_1`` at 0.01, 0.1, 1.5 and 2.5 ns and 1, 5.5, 25 and
       300 fF, one ngspice run for each of nine settings side by side on eight cores (a
       tenth, ``reltol=1e-7`` at 0.25 ps, was stopped unfinished), then
       ``cargo test`` of ``delay_convergence``, ``clock_arc_second_simulation`` and
       ``clear_arc``, each of the last two with its hand-built decks at 0.5 and 2 ps
     - Against ``reltol=1e-7`` at a 5 ps step and ``reltol=1e-6`` at a 1 ps step, the
       session's ``reltol=1e-6 trtol=0.3`` at 10 ps moved no delay by more than 0.02 ps and
       no transition by more than 0.042 ps, in 1.9 times the time of ngspice's defaults,
       which were off by up to 0.67 ps in delay and 2.42 ps in transition.
       ``reltol=1e-5`` moved a transition by 0.27 ps. In the test, a tenth of ``reltol``
       and half the step moved the delay and clear figures by at most 0.037 ps. The
       hand-built decks of both tests moved no figure by more than 0.03 ps from a 0.5 ps to
       a 2 ps step, and the clear decks at 2 ps agreed with the session within 0.146 ps. At
       2 ps, and with ``delay_convergence`` at 1 fF only, ``clear_arc``,
       ``clock_arc_second_simulation`` and ``delay_convergence`` took 56 s, 18 s and 25 s,
       each run alone on two free cores
   * - S
     - ``make -j2 lib CORNERS=tt CELLS="sg13g2_dfrbp_1 sg13g2_dfrbpq_2"`` at ``d2c03ce``, with
       the delay and clear decks at ``reltol=1e-6 trtol=0.3`` on the 8 by 8 delay grid, on
       cores 2 to 7
     - 7356 transients (``sg13g2_dfrbp_1``) and 7355 (``sg13g2_dfrbpq_2``) in 4197 s and
       3853 s, 12.0 transients a point, at most two widenings a table, no failed point.
       Every one of the 442 interval middles of each cell was decided, none searched, in
       234 s and 288 s. Every constraint table lay within 0.4 ps of runs H and L, about
       one quantum (0.39 ps). The CLK->Q transitions fell by up to 2.43 ps and the clear transitions by up
       to 2.46 ps. ``clock_arc_second_simulation`` then held every CLK->Q figure within
       0.03 ps at 1 fF and 1.36 ps at 5.5 fF, but CLK->Q_N fall_transition of
       ``sg13g2_dfrbp_1`` at 0.1 ns and 5.5 fF missed by 2.777 ps against 2.582 ps, so
       these files were not committed
   * - T
     - the delay and clear blocks of run S's decks for ``sg13g2_dfrbp_1`` at 15 slews (the
       grid and the middle of each interval) and 20 loads (the grid, the middle of each
       interval, and 2, 3, 4 and 5 fF), twelve ngspice runs on cores 2 to 7, each figure
       then read between the grid points of a candidate grid, bound the larger of 5% and
       2 ps
     - On the 8 by 8 grid 45 of 1888 off-grid CLK figures missed, all CLK->Q_N
       fall_transition between 1 and 10 fF, the worst 1.18 times the allowed error at 0.3
       ns and 4 fF. The largest transition of a clear or preset arc over its four side
       states came to 0.945, while the transition of the slowest run missed at 38 of 472
       preset points, by up to 5.25 times at 0.04 ns and 2 fF. With 4 fF added every CLK
       and RESET_B figure held within 0.33 (3 fF gave 0.57 and 5 fF 0.37)
   * - U
     - ``make -j2 lib CORNERS=tt CELLS="sg13g2_dfrbp_1 sg13g2_dfrbpq_2"`` at ``f00326e``,
       with 4 fF added to the delay grid, on cores 2 to 7, then ``make fixture``, which made
       the committed files of ``lib/tt/`` and ``tests/cases/sample/``
     - 7396 transients (``sg13g2_dfrbp_1``) and 7395 (``sg13g2_dfrbpq_2``) in 4326 s and
       4006 s, 12.0 transients a point, at most two widenings a table, no failed point.
       Every one of the 442 interval middles of each cell was decided, none searched, in
       254 s and 332 s. Every constraint and pulse-width table came out equal to run S's to
       the last digit. ``clock_arc_second_simulation`` held all 28 figures, the worst at
       0.30 of the allowed error (CLK->Q_N fall_transition of ``sg13g2_dfrbp_1`` at 0.1 ns
       and 5.5 fF, 0.785 ps against 2.582 ps)
   * - V
     - ``.ci/run`` on a clean clone of ``19003dd`` with an empty HOME under ``taskset -c
       0,1`` on an otherwise quiet machine; three ``cargo test`` files of the next change
       ran on cores 2 and 3 during its signoff stage
     - green in 2645 s: build 84 s, ``cargo test`` 1762 s beside the sample, sample 637 s
       (1093 transients, 0.58 s a transient), round trip 3 s, shift register 1 s, signoff
       795 s with the four faults caught (591 s). SIGNOFF OPEN: lock, rebuilt, reference,
       spec (2 of 2), logic, arcs (60 of 60), goals and faults pass, and liberty is open on
       the ``present`` rows of the cells not characterised. Constraint kit median 5.97% at
       tt, verify ratios 0.375 (``sg13g2_dfrbp_1``) and 0.4375 (``sg13g2_dfrbpq_2``). The
       longest ``cargo test`` files were ``measures_kept`` (290 s), ``session`` (178 s),
       ``clear_arc`` (172 s), ``resume_width`` (126 s), ``clock_arc_second_simulation``
       (82 s) and ``delay_convergence`` (76 s)
