Design review table
===================

This table is our answer to the design review of the first plan and to the cases of the reviews after it. It has one row for each serious finding (R1 to R10), one for each minor item (M1 to M9, in the order the design review gives them), one for each case of the second review (S1 to S5), one for each case of the review of the plan's second revision (D1 to D5) one for each case of the review of its third revision (E1 to E5) and one for each case of the review of its fourth revision (F1 to F5), and L1 for a pulse width found short under an output load. The later reviews do not grade their cases, and we treat each case as serious. A row that is not fully built names its key in the pending list, and that list stays the one record of what is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 22 30 20 14

   * - Case
     - Severity
     - Failing case (short)
     - Fix or reason for none
     - Covered by
     - Pending row
   * - R1
     - Serious
     - The latch sky130_fd_sc_hd__dlrtp_1 was modelled with flop rules on the wrong edge.
     - Built. GATE-to-Q is ``rising_edge``, timed from the opening edge. Recovery and removal are ``recovery_falling`` and ``removal_falling`` on GATE's closing edge, GATE resting high before it and its history pulse going low and back. Recovery's push-out is timed from the release against the release-to-Q delay while GATE is open. GATE has a high pulse width and no low one, and D-to-Q is ``combinational``.
     - Unit tests that fail on the wrong choice: the constraint timing types, the stimulus order of recovery and removal with GATE closing on the measured edge, push-out timed from the release, the low history pulse, GATE-to-Q timed from a rising GATE edge, no GATE low pulse, and the larger GATE history in both orders. Runs: the committed sample at tt_025C_1v80 (extracted) through ``signoff run`` with the extracted samples configuration at commit e4ebd07 (PASS, liberty, logic and 35 arcs items of the cell), its replay (278 points, pass), its constraints within 36 ps of the kit's, ``garace paths --lib`` with the recovery check on the closing edge (1.27%), and the second simulation's latch point, which passes 6 ps above the table's -254.1 ps and fails push-out 6 ps below, and which failed with GATE's measured edge rising.
     - ``garace:grid:sky130_fd_sc_hd__dlrtp_1/extracted/tt_025C_1v80`` holds one refinement point over the split; the cell at other corners stands under ``garace:release``
   * - R2
     - Serious
     - The stimulus of sg13g2_sdfbbp_1 with SCE at 1 could not show a capture.
     - Built in the bench, not yet signed off. Every recovery and removal point of the scan flop is searched at SCE 0 and 1 in both clock histories, and the largest of the four is written. The pin that SCE selects is driven opposite to the value the pin under test forces and the pin it leaves is held at that value. Pulse widths, clock and clear or preset delays and leakage take both SCE levels as side states, and characterisation holds next_state to a capture at every level of D, SCD and SCE.
     - Unit tests: the stimulus rule at both SCE levels on both pins, and the first plan's choice (SCD at the forced value with SCE high) failing the same check; the largest over the two SCE levels and two histories, each of the four holding it in turn; next_state against captures, with the swapped mux failing. Runs: ``garace history`` at typ_1p20V_25C found SCE 0 and 1 giving the same boundaries at its check point on both pins. The sample and its signoff run are not made yet.
     - ``garace:cell:sg13g2_sdfbbp_1``
   * - R3
     - Serious
     - The race paths had no node to measure and did not meet.
     - Not built yet. The cell description of sky130_fd_sc_hd__dfrtp_1 names the meeting node a_1283_21# and the slave storage node a_1108_47#.
     - Nothing yet. The plan is the path model's one-point check and hand-calculation unit tests.
     - ``garace:study:race``
   * - R4
     - Serious
     - The CI budget left out refinement and slow transients.
     - Refinement runs in ``garace refine``, and its grids are committed per cell and corner. CI characterises on the committed grids, and on the kit's base grid where none is committed.
     - The CI time in the performance report.
     - none
   * - R5
     - Serious
     - The sky130 CI sample sat on the plain-netlist median bound.
     - Built. ``extract/extract.tcl`` re-extracts the kit's layout with Magic, capacitance to the substrate node, and garace checks the ports, transistors and capacitance against the kit's SPICE. The sky130 CI sample is sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on that netlist, and its signoff configuration names the netlist with the ``extracted`` key, so signoff holds the kit median to the extracted bound.
     - signoff's reference item on the CI sample in every landing, and the release parts at the three shipped corners on both netlists. The accuracy report gives each median with its run.
     - ``sky130:liberty:ss_100C_1v60/present`` and ``sky130-plain:liberty:ss_100C_1v60/present`` hold the shipped corner that misses its bound on both netlists
   * - R6
     - Serious
     - A failing search step was treated as an error.
     - The capture measures of Q at the end and its extremes always return. The Q crossing is optional and is missing only when Q did not move. A switched Q without a crossing is an error.
     - Session unit tests on a fake ngspice, where a missing optional measure gives no value and no error and a missing required one is an error, and a bench unit test where a Q that settled without a crossing is an error.
     - none
   * - R7
     - Serious
     - The pipe session could return stale values, grow without bound and hang.
     - Framed steps with numbered tags on stdout and stderr, with stderr read inside the frame. Measured values come from ``print`` with full digits, and applied 50% edge times are read back against the request within 0.2 ps at any time. A transient that ngspice aborts before its stop time is an error, and the bench simulates it again with both steps halved. Each step ends with ``destroy all``, and the session restarts after 500 steps. Each ngspice run has one thread and each worker its own run folder.
     - Unit tests with a misnamed source, garbled output, a value printed twice, a stray line and an aborted transient, the edge read-back at 20 ns just inside and just past 0.2 ps, a real ngspice crossing shifted by 0.25 ps at 20 ns, and a 200-step memory test on the real ngspice.
     - none
   * - R8
     - Serious
     - A pulse narrower than its edges was silently made full-rail.
     - PWL is written with strictly increasing times and an overlap is refused. The search floor is the full ramp time, and the written floor is noted in the cell group.
     - Unit tests of the PWL writer at half, one and two ramp times.
     - none
   * - R9
     - Serious
     - A cell that missed the replay gate could not leave the library.
     - Replay writes a verdict beside each per-cell file. Merge takes only passing cells, stops on a missing verdict, and leaves a failing cell out with a row giving its measured error. ``garace pending`` fails CI when that row is not in the pending list.
     - Merge unit tests with a planted failing, missing and garbled verdict.
     - none
   * - R10
     - Serious
     - The split rule left no room for the bisection resolution.
     - Refinement splits at 30% of the gate (1.5 ps for constraints) for up to six rounds. A judging round then holds every final midpoint and cell centre to the gate itself, and a point past it takes the cell out at that corner.
     - Unit tests at 1.49 and 1.51 ps, a cell centre at exactly 5.00 and at 5.01 ps, and the replay gate.
     - The ``garace:grid:*`` rows hold the points over the split but within the gate, one row per grid
   * - M1
     - Minor
     - The doubled-length fault must damage a transistor that moves the arc judged.
     - Built. Measured recovery shifts at ss_125C_1v62 chose the RESET_B NMOS of the slave NAND, the transistor with gate RESET_B on net a_1462_47#. The fault finds it by its nets, because the kit's SPICE and Magic number the devices differently, damages only a copy of the CI sample's extracted netlist, characterises recovery again from it, and replay extracts its netlist from the kit's layout afresh.
     - The fault's own run in signoff's faults check, which expects replay to name RESET_B recovery_rising.
     - none
   * - M2
     - Minor
     - Merged headers differ when cells come from different runs.
     - The run that made a cell is a comment inside its cell group.
     - Liberty writer and merge unit tests.
     - none
   * - M3
     - Minor
     - The sg13g2 Liberty has no power pins to read.
     - The ``pg_pin`` groups come from the supply ports of the cell's SPICE subcircuit.
     - Liberty writer unit tests.
     - none
   * - M4
     - Minor
     - A signoff glob could load a cell twice.
     - Each merged library has its own folder.
     - ``signoff run`` on both CI configurations.
     - none
   * - M5
     - Minor
     - The race study always took the typical mismatch section.
     - Not built yet. The sky130 corner description maps tt, ss and ff to tt_mm, ss_mm and ff_mm.
     - Nothing yet.
     - ``garace:study:race``
   * - M6
     - Minor
     - A study past the library temperature range needs an explicit option and a note.
     - For a library the range is in force: a corner at -40.1 or 125.1 C is refused and -40 and 125 C are taken. A study goes past it only with ``--force-range``, and its report then says the device models are extrapolated there; ``garace step`` is the study built so far.
     - Corner unit tests at -41, -40.1, -40, 125, 125.1 and 126 C, and a forced ``garace step`` of sg13g2_dfrbp_2 at typ_1p20V_126C with the code of commit 2da44c7, whose report ends with the note that the device models are extrapolated at 126 C.
     - none
   * - M7
     - Minor
     - The release configurations name cells that CI does not build.
     - CI runs its own configurations, which name only what CI builds.
     - ``make test``.
     - none
   * - M8
     - Minor
     - At the default yield, 100 samples expect almost no failures.
     - Not built yet. The specification, Race study on sky130, adds the comparison where PV lies between 0.3 and 0.5.
     - Nothing yet.
     - ``garace:study:race``
   * - M9
     - Minor
     - The budget left out the push-out reference and the slow sg13g2 transients.
     - The push-out reference is one more transient per point at a wide margin. The transient step is measured per kit by ``garace step`` (sky130 4 ps, sg13g2 2 ps). At 2 ps the whole sg13g2 cell does not fit the CI budget beside the sky130 cell, so CI builds only its pulse widths, capacitance and leakage, and the release build makes its recovery, removal and delay tables.
     - The search unit test of the conservative criterion, the step study's runs and the CI time in the performance report.
     - ``garace:ci:sg13g2_sample``
   * - S1
     - Serious
     - Replay never tests the middle intervals.
     - Fixed. Replay crosses every interval of each axis one third in, the first and last also two thirds in, each paired with a point one or two thirds into an interval of the other axis, so no point lies on a grid line, and it adds the centre of the last cell. Refinement's judging round simulates the centre of every cell. A point that a review draw found past the gate stands in the pending list, and every later draw of that cell and corner replays it. The draw's point of sky130_fd_sc_hd__dfrtp_1 at ss_125C_1v62 (RESET_B 1.339 ns, CLK 0.0995 ns) replays within 1.00 ps on the grid derived again, so its row has left the list.
     - Unit tests of the unseen points, of a kink that six rounds cannot meet and of the draw rows, and ``garace replay --seed 1220`` on the plain release part at ss_125C_1v62.
     - none
   * - S2
     - Serious
     - Reset and set pulse widths must be searched at both clock levels.
     - Fixed. The clear pulse is searched with CLK low and high and with both D levels, and the largest is written. The clear delay takes the slowest of the same four states, and replay uses them too.
     - A unit test of the side states, and the replay gate.
     - none
   * - S3
     - Serious
     - Path A cannot be produced by driving the cell's pins.
     - Not built yet. The rule holds the slave storage node a_1108_47# at its loaded value through a switch that is open at all other times. It stands in the cell description.
     - Nothing yet.
     - ``garace:study:race``
   * - S4
     - Serious
     - A user-named corner gets an unrefined Liberty file that no gate has checked.
     - Fixed. Where no refined grid is committed for the cell and corner, ``garace characterise`` refines first into the build folder, prints the refinement's findings and copies them beside the per-cell file, characterises on that grid and replays. A grid with a point past the gate gives a failing verdict and no Liberty, and so does a file that misses the replay gate. A per-cell file without a passing verdict never reaches a merged library either.
     - Unit tests of the grid choice, of the findings read from a grid file and of merge with a missing and a failing verdict. CI runs replay on every landing but not refinement; refinement runs in the release parts.
     - none
   * - S5
     - Serious
     - Merge acts only on replay verdicts.
     - Built. A characterisation that fails writes a failing verdict with its error, so merge leaves that cell out with a row and keeps the others. The path check and signoff write verdicts too, as D1 and D2 describe.
     - The merge unit test of a failed characterisation, and the tests named under D1 and D2.
     - none
   * - D1
     - Serious
     - Verdicts and merge fed each other, so a cell could never come back.
     - Built. The first merge of a corner reads replay verdicts alone, and a missing replay verdict still stops it. Merge records the SHA-256 hash of each per-cell file it merged in ``merged.json`` beside the library. ``garace paths`` and ``garace verdicts`` (signoff's report.json) write each verdict with the hash of the per-cell file behind the cell they judged, and a verdict whose file has changed since is void and ignored. ``present`` items write no verdict. A report on a library other than the one that lies there now, an item whose check could not run, an item that names no cell or corner, and a garbled or missing report or verdict all fail.
     - Merge unit tests ``void_verdict_is_ignored``, ``cell_fails_the_path_check_once_and_comes_back_after_its_file_changes`` and ``failing_gates_in_either_order_leave_the_cell_out_with_every_row``. Verdicts-step unit tests on recorded report.json files: ``present_items_write_no_verdict``, ``failed_items_leave_their_cell_out_until_its_file_changes`` (four unequal arcs misses, in both orders), ``missing_garbled_and_unknown_reports_fail``, ``report_on_another_library_fails``, ``report_whose_checks_could_not_run_fails`` and ``fault_item_names_no_cell_and_fails``.
     - none
   * - D2
     - Serious
     - Corner-level signoff items named no cell.
     - Built. An item that names a corner and no cell gives a corner verdict with the hash of the library it judged. A failing one drops the library at the next merge, for as long as the merge would write the same library, and writes signoff's row ``NAME:liberty:CORNER/present`` with the measured figure. The cells of that library get their own verdicts, which the corner's items never fail, so no cell is left out to pass a pooled median. A one-corner part whose library is dropped cannot pass its own configuration, because signoff then finds no library to judge. make does not rewrite committed configurations, so the corner's ``lib`` entry leaves a whole-release configuration in a commit, as it has for ss_100C_1v60.
     - The verdicts-step unit test ``failed_median_gives_a_corner_verdict_that_drops_the_library`` on the recorded report of sky130_fd_sc_hd__dfrtp_1 at ss_100C_1v60 on the plain netlist (median 35.705% against 25%), and the merge unit test ``standing_corner_verdict_drops_the_library_until_the_library_changes``.
     - ``garace:release:dropped_corner``
   * - D3
     - Serious
     - Release parts were judged by configurations that name every corner.
     - Fixed. Each kit, netlist and corner has its own committed configuration, ``signoff/<kit>-<netlist>-<corner>.toml``, which includes the kit's locked limits, and ``make part`` runs it. The whole-release configurations run once after every part.
     - The sky130 release parts of sky130_fd_sc_hd__dfrtp_1, each judged by its own configuration: all 14 on the earlier grids, and those run again on the grids of the six-round rule.
     - none
   * - D4
     - Serious
     - The recovery path check asked for a clock period no flop can run at.
     - Fixed. ``make paths`` times a reset chain in which the launching flop's Q drives the capturing flop's RESET_B, so the clear arc is timed. The capturing flop has its own clock at a period that gives each CLK pulse at least 1.5 times its min_pulse_width, offset by a latency, and the offset at which OpenSTA reports zero recovery slack is compared with the offset at which ngspice just captures, as a share of the path's arrival time.
     - The reset chain of ``make paths`` on the sky130 CI cell in every landing and on every cell of a release part, and unit tests of the zero-slack solve on recorded OpenSTA reports and of the offset bisection. With recovery searched over the clock's history (E1 to E5) the CI cell's recovery check came to 0.70%, and the plain release parts at tt_025C_1v80 and ss_100C_1v60, which it had taken out at 10.42% and 10.77%, to 0.55% and 0.98%.
     - none
   * - D5
     - Serious
     - Plain and extracted grids shared one file.
     - Fixed. Grids live in ``cells/<kit>/grids/<netlist>/<cell>.<corner>.toml``, and the per-cell samples in ``liberty/<kit>/<netlist>/``. The CI sample was made again on its new grid, and CI compares each freshly built per-cell file with its committed copy.
     - A unit test of the grid path, and ``[[rebuilt]]`` in both CI configurations.
     - none
   * - E1
     - Serious
     - A reset pulse cannot hold a clock pulse.
     - Fixed. The clock's history is a side state of recovery and removal only. The pulse widths keep their clock levels, and the pulse tasks carry no history.
     - The constraint unit tests ``history_pulse_lies_inside_the_assertion_and_ends_before_the_first_measured_edge`` (searched steps on either side of the edges and the wide-margin reference) and ``history_pulse_that_would_overlap_the_first_edge_is_refused``, and the characterise unit test ``both_clock_histories_are_tasks_of_their_own``.
     - none
   * - E2
     - Serious
     - The cost target counted 60 minutes, not 50, and left out the history.
     - Partly built. The history pulse takes the table's sharpest clock slew, and each history is a table of its own, one task searched row by row, each point from the plane through its three finished neighbours with a 2 ps bracket. ``garace history`` searches both constraints at the largest clock slew with the pulse at the sharpest and at the point's own slew. The time-step scheme holds the kit's cap only across the measured edges and Q's answer. Even so the whole sg13g2 cell does not fit beside the sky130 cell, so CI builds its pulse widths and clock-to-output delays, which carry the clock-sense fault, and leaves recovery, removal and the clear arcs to the release build.
     - ``garace history`` on both CI corners (performance report, Clock history), the profile and the cost by family in the performance report, and the CI time of each landing.
     - ``garace:ci:sg13g2_sample``
   * - E3
     - Serious
     - The worker-count test could not fail.
     - Fixed. No step depends on the steps its session ran before. Every step names its integration method, and the push-out reference is keyed by both slews and the history. A free worker now takes the next task, so the order tasks run in changes from run to run and nothing may depend on it.
     - The unit test ``step_gives_the_same_values_after_an_unrelated_step`` on the real ngspice, which fails with the reference keyed by the clock slew alone or with the integration method left to an earlier step, and ``make workers``, which builds the CI sample's sky130 cell with one and with three workers and compares the files exactly.
     - none
   * - E4
     - Serious
     - ``[[rebuilt]]`` cannot accept a cost cut.
     - Built for the two cuts that have landed. The three-neighbour prediction was accepted by building the recovery and removal tables of both CI cells with and without it, in both clock histories, and comparing every entry. The time-step scheme was judged by ``garace step --loose`` at recovery, removal, second-state and CLK high pulse points at both CI corners and each kit's slowest corner, and accepted by building the sky130 CI cell, the sky130 sample at ss_125C_1v62 and the whole sg13g2 cell with it and comparing every table entry with the committed samples built without it (``garace diff``). The clock's history changes the tables on purpose, and the accuracy report gives how far each table moved.
     - The comparisons and step studies in the performance report (Cuts), and the unit tests of the spans, the grid sources and the recorded scheme transient.
     - ``garace:ci:sg13g2_sample``
   * - E5
     - Serious
     - The committed grids were refined on tables the history replaces.
     - Built for the CI and sample grids (sky130 tt_025C_1v80 extracted, sky130 ss_125C_1v62 plain, sg13g2 typ_1p20V_25C plain) and the plain sky130 grids at tt_025C_1v80 and ss_100C_1v60. ``garace refine --only recovery,removal --from-grid`` splits from the committed grid on the tables over both histories and holds the final midpoints and cell centres to the gate. Every other committed grid has lost its recovery and removal tables, and ``make part`` refines them from the kit's base grid before it characterises.
     - The refinement runs of this landing in the performance report, and their judging rounds in the grid files.
     - ``garace:grid:*`` rows, and the rows of the grids not refined again
   * - F1
     - Serious
     - A slow corner's pulse-width axis hides the floor kink.
     - No change needed. Refinement already adds the slew at which the cell's own width meets the ramp floor as a grid point wherever an interval holds it, and the committed plain grid of sky130_fd_sc_hd__dfrtp_1 at ss_125C_1v62 holds 0.079 and 0.085337 ns on its CLK high axis.
     - The refinement unit tests ``pulse_floor_kink_becomes_a_grid_point`` and ``sloped_pulse_kink_is_placed_on_the_crossing``. The judging round of every pulse-width table at a slow corner runs with the first slow-corner part on this bench, which has not run yet.
     - ``garace:corner:sky130/extracted/ss_125C_1v62``
   * - F2
     - Serious
     - ``option temp`` is lost when a session restarts.
     - Not built yet. The temperature search sets the temperature in every step and reads it back, as the architecture says (Temperature search).
     - Nothing yet. The plan is a unit test that restarts a session inside a bisection at 125 C, and the read-back on every step.
     - ``garace:study:temperature``
   * - F3
     - Serious
     - The temperature study's second simulation compared one history with the larger of two.
     - Not built yet. Each clock history is an arc of its own in the study, and the second simulation runs the study's own final bracket again in a deck loaded at the worst temperature.
     - Nothing yet. The plan is that second simulation.
     - ``garace:study:temperature``
   * - F4
     - Serious
     - The new cells and the sg13g2 release parts did not fit a session, and seeding was overstated.
     - Partly built. Refinement keeps a ``[[progress]]`` entry per unfinished table in the grid file, with the last round it finished and that round's values, and the same command goes on from it; ``garace refine --rounds N`` stops after N rounds on purpose. Refinement, judging and replay points start from the value the table interpolates there with the 2 ps bracket. A new corner is not yet seeded from the nearest corner's refined grid.
     - The refine unit tests ``refinement_stopped_after_a_round_resumes_to_the_grid_of_one_run``, ``progress_record_reads_back_from_the_grid_file_and_finishes_the_table`` and ``garbled_or_mismatched_progress_record_fails``, the search test ``interpolated_start_finds_the_cold_value_within_the_resolution``, and the acceptance of the interpolated start on the CI cell in the performance report (Cuts).
     - ``garace:refine:seeded_start``
   * - F5
     - Serious
     - The temperature study cost two to three times its estimate.
     - Not built yet. The architecture's estimate is recomputed, each evaluation's bracket is to be predicted from the two temperatures before it, and each further cell is its own piece of work.
     - Nothing yet. The plan is the study's measured cost in the performance report.
     - ``garace:study:temperature``
   * - L1
     - Serious
     - RESET_B pulse width short with Q loaded.
     - Fixed. The largest width over the kit's clock-to-output loads is written.
     - Replay at the ends and midpoints of those loads, and ``tests/cases/replay/pulses.toml``.
     - none
