Design review
=============

The plan of the line models (agate-ladder architecture) was put through a design review before any design work. A second review of the same plan later worked further cases by reading alone (rows R2-1 to R2-4). A review of the first landing read the landed reference line against the specification and ran a random draw of code mutations through the tests and signoff (rows 13 to 17). A review of the second landing read the fine line, cascade rule, drivers' Liberty, driven lines, solver, SPEF and departure report and ran held-back cases (rows 18 to 23), a second mutation draw (rows M-1 to M-5) and a newcomer trial on a fresh clone (rows N1 to N8). A review of the third landing and of the plan change after it gave rows 24 to 31, of which 24, 25 and 27 to 29 (the wideband written ladders and the reduced-order solver) are in this table, with a third mutation draw (rows M-6 and M-7) and newcomer trial (rows N9 to N16). Rows B-1 to B-15 were found by the project's own runs while the parts were built, not by a review, and are kept here because they changed the plan. The table below keeps all of them. Each row gives the failing case with the numbers that make it, its severity, the fix taken into the plan or the reason for none, and the test or signoff row that covers it. Where the part is not built yet, the row names the stage that will add the check, and that stage stands in signoff/pending under its ``unbuilt:`` key.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - \#
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's own files disagree. Magic and the LEF differ by 1.75 % on met5 sheet resistance (29 against 28.5 mΩ) and by 3.3 % on met2 area capacitance (17.5 against 16.94 aF/µm²), so a 1 % consistency limit stops the reader on the kit as shipped.
     - serious
     - The Magic tech file is the source. The LEF difference is printed for each layer and quantity, and only a difference above 10 % is an error, which still catches a unit or factor slip. A corner variant must lie within a factor of 2 of nominal.
     - tests/test_kit.py, in test_nominal_values (the kit's real met2 and met5 values), test_resist_slip_against_lef (a 10x slip in a copied tech file) and test_lef_limit (just past 10 % in both signs). The garbled field, the missing layer and the made-up kit nokit have their own tests in the same file.
   * - 2
     - Cells of a series branch followed by a shunt converge only to first order. At 8000 µm no N up to 128 meets the S11 limit, so N_t ends at 128, the rule writes 256 cells and the fine line needs M = 2048. On met1 at 8000 µm behind 460 Ω the delay error is 10.6 % at 8 such cells and still 0.67 % at 128, against 0.016 % at 8 symmetric cells.
     - serious
     - Written ladders and fine-line segments use the symmetric π cell (half shunt, series, half shunt). N is chosen by comparing N with 2N cells of the same kind, and the paper's form is reported beside it. A length that needs more than 1024 cells is listed (128 in the plan as first reviewed, raised to 1024 by row 20).
     - The cascade study in doc/results.md (500 to 8000 µm on met1 and met5, both cell forms) and tests/test_ladder.py, test_rc_line_convergence_order (π cells converge as 1/N², the paper's cells as 1/N). N_f of met1 at 0.14 µm and 8000 µm converges at 256 cells.
   * - 3
     - The open and short check of the fine line cannot reach 0.5 %. The image impedance of an unsymmetric cell is off by γd/2, atanh wraps every π (βℓ is 15.7 rad at 8000 µm and 40 GHz), and at αℓ = 35 the ratio Zsc/Zoc rounds to 1.
     - serious
     - The ngspice two-port of the fine line is compared to 1e-6 with the same cascade computed in NumPy. The open and short check runs only at 500 µm, where βℓ stays below π/2, and judges complex Z and Y.
     - Signoff row fine_line_twoport (0.5 %) and tests/test_fineline.py, test_ngspice_fine_line_meets_numpy_cascade and test_open_and_short_check_at_500_um.
   * - 4
     - The too-few-cells fault escapes. Halving N moves the worst S21 difference only from 0.238 to 0.245, and a 5 % slew row still passes with N = 4 and with N = 2.
     - serious
     - The planted fault divides N by 4. A row holds the written ladder within 1 % of a 128-cell ladder in far-end delay and slew at 8000 µm.
     - The [[fault]] entry too_few_cascade_cells. It was not caught under the first rule (B-3), was caught by cascade_converged under the rule of row 20, and is caught by cascade_band_converged since N comes from N_f (rows 24 and 28).
   * - 5
     - A capacitance off by 1000 is caught in only one reading of four. A slip in C2 moves the far-end delay by 0.15 % because G2 shorts C2 (C2/G2 is about 13 ps on met5). With C1 1000 times too large the far end never crosses 50 %, and signoff does not count a void run as a catch.
     - moderate
     - The patch writes C1 1000 times too small. C2 is held by an AC playback row on S21 above 10 GHz against the fine line.
     - The [[fault]] entry capacitance_off_by_1000 on the accuracy gate far_end_error_pct_of_bound, which it moved from 7.3 to 1979 % of the bound at tt in a run of the driven-line bench on a patched copy, and the ladder_playback row for C2.
   * - 6
     - The receiver's input transition axis ends at 1.5 ns, while met1 at 0.14 µm and 8000 µm has a far-end slew of 9.3 to 22 ns, so every such lookup is extrapolated.
     - moderate
     - The transition axis of every receiver and spine macro reaches the largest far-end slew of the sample at any corner. A line whose slew passes the end of the axis is left out of the views and listed with its slew.
     - The axis ends of each corner in doc/results.md, from the far-end slews of the written ladders at 8000 and 6000 µm. Every table lookup made in timing sta/spine_top.v is checked to lie inside its axes on every run, and one past them is an error of the run (tests/test_spine_paths.py, test_a_lookup_past_the_axes_is_an_error_of_the_run and test_a_lookup_just_past_either_end_of_either_axis_is_outside).
   * - 7
     - A full silicon mesh in every fine-line segment costs 19 s at 32 segments and 69 s at 64, and the cost grows faster than M.
     - serious
     - Every deck with more than one segment uses exact Foster reductions of the series filaments and of the shunt mesh. Each form must match its full network in ngspice AC to 1e-6, and the truncation error over the band must stay below 1e-4.
     - tests/test_foster.py, test_untruncated_series_deck_matches_full_network, test_untruncated_shunt_deck_matches_full_mesh and test_truncated_deck_within_limit_and_error_figure.
   * - 8
     - Whole-line AC with R, L and K elements does not finish. Four segments of 150 filaments took 184 s, and eight segments did not finish in 14 minutes.
     - serious
     - R, L and K elements appear only in one-segment decks. Every multi-segment deck uses the Foster forms.
     - Only the one-segment decks (series_segment.sp and shunt_segment.sp) hold R, L and K or the mesh, and the fine line is written from the Foster forms (decks/fine_line.sp). The README's cost table gives the measured cost of each deck.
   * - 9
     - CI cannot fit in 120 core-minutes on two cores. One sampled 8000 µm spine alone needs at least 21 fine-line transients (three corners, nine fault re-runs, six or more signoff arc runs, a timed path and a convergence pair), about 58 core-minutes at M = 128, and characterisation adds about 18.
     - serious
     - Symmetric segments bring M to about 64. Fine-line results are cached under the hash of their deck, so a fault that does not touch the line reuses them. The CI sample is a fixed list with a cost table held under 90 core-minutes, and signoff judges two spine macros only.
     - The CI sample is fixed in signoff/sample.toml. Driven-line results are cached under the hash of their deck in build/cache/driven, so the signoff bench reuses the main job's runs and the capacitance fault reruns only its ladders (tests/test_spice_cache.py). The README's cost table lists each CI stage with its runs and measured cost, and the time of .ci/run on two cores. signoff/spines.toml judges the two sampled spine macros alone.
   * - 10
     - The RC corner was to reach the benches through SIGNOFF_RES and SIGNOFF_CAP, which signoff's help does not document. Without them ss and ff would run at nominal RC and nothing would fail.
     - moderate
     - Every corner gives its Magic variant in ``params = {rc = "..."}`` (tt nominal, ss hrhc, ff lrlc), and the bench stops with an error when SIGNOFF_RC is missing.
     - tests/test_flow.py, in the test of a bench run without SIGNOFF_RC, which must fail.
   * - 11
     - The corner names do not rank the lines. On the met5 spine, hrhc gives 170 aF/µm against 187 aF/µm at nominal because its sidewall offset is larger.
     - moderate
     - Worst cases and table ends are found at every corner and are not taken from the corner's name.
     - The per-corner figures of every sampled line in doc/results.md, the axis ends found at each corner, and the driven-line gate, whose worst point is taken over the three corners. The spine macros are not built yet and are listed in signoff/pending.
   * - 12
     - Narrow lines hardly move across the band (met1 at 0.14 µm changes by about 1e-4 in R and 2e-5 in L). The extracted R2/R1 (1.2e4) and L2/L1 (6.5e4) then follow the fifth digit, and rounding can flip a sign.
     - moderate
     - AC results are read from binary raw files at full double precision, which is more than the 12 digits asked for. When both R and L move by less than 1e-3 across the band, the series branch is frequency-flat and only R1 = R_l and L1 = L_h are kept, and the report says so.
     - tests/test_lumped.py, with a flat line and with a line just past 1e-3.
   * - Obs.
     - On a simplified filament model of met5 at 4 µm the extracted cell recovers R only to 14 %, against the paper's 2.9 %.
     - none
     - No change. The recovery error is a figure for comparison with the paper and not a bound, so it is reported as it is.
     - The stretch rows recovery_r_type1 and recovery_r_type2, which print without gating, and the recovery histograms in doc/results.md.
   * - R2-1
     - No independent check held L or G, so a factor of 2 in either passed every row. Examples are μ0/4π used where μ0/2π belongs, or twice the silicon conductivity.
     - serious
     - Two binding rows at 40 GHz, each within 20 %, so a factor of 2 fails. L is compared with a coplanar closed form with surface inductance on met5 lines, where the metal is thicker than two skin depths. G is compared with the oxide in series with a strip on a grounded slab. The closed forms keep their own copies of μ0, ε0 and the paper's silicon, so a slip in the model's constants does not move them.
     - Signoff rows loop_inductance and silicon_conductance, and the [[fault]] entries half_partial_inductance (μ0/4π, caught at 48 to 52 %) and double_silicon_conductivity (caught at 67 to 89 %) that plant both cases.
   * - R2-2
     - The series branch carries the loop current through the signal and both returns, so its low-frequency R is about 1.5 times sheet resistance / w (met5 at 4 µm and 8000 µm gives about 87 Ω against 58 Ω). A dc_resistance row against sheet resistance / w alone fails on every line. An SPEF and Elmore tree built from R(ω_l) would also hide the departure that a user's own SPEF (signal resistance only) shows.
     - serious
     - dc_resistance compares R at 50 MHz with the signal in series with both returns and the silicon slab in parallel. The SPEF and the Elmore tree must take the kit's signal resistance (sheet resistance / w).
     - Signoff row dc_resistance. tests/test_rc.py holds the RC part of the SPEF, Elmore and RC-only runs to sheet resistance over w (0.87867 Ω/µm on met1 at 0.14 µm at 25 °C), not to the loop R, and tests/test_spef.py checks one net's total R and C against a hand calculation.
   * - R2-3
     - A fixed 60 ns window starts the second edge before slow lines settle. met1 at 8000 µm with a 22 ns slew reaches about 81 % of VDD at 30 ns, and its second 50 % crossing comes 17 % early. Both compared runs share the error, so far_end_error_pct_of_bound still passes.
     - serious
     - The window is sized for each line and corner. The bench fails unless the far end is within 0.1 % of the rail before the second edge and at the end of the run.
     - agate_ladder/timing/driven.py sizes each deck's half window as twelve Elmore time constants with a driver resistance that errs high and checks the far end at the first edge, before the second and at the end. tests/test_waveform.py, test_settled_limit (just inside and just past 0.1 %), and tests/test_driven.py, test_too_short_a_window_fails.
   * - R2-4
     - Elmore and the lumped delay start at different points. The far-end delay includes the buffer's own delay, while Elmore holds only the RC tree and the driver resistance, so the reported departure can change sign (Elmore 40 ps against 128 ps is printed as −69 %).
     - serious
     - All three delays use one start point. For example, the driver's zero-load Liberty delay at the same input slew is added to Elmore, or it is subtracted from the RC-only and lumped delays.
     - agate_ladder/report/departure.py measures every delay from 50 % at the driver's input. Elmore is the driver's Liberty delay at the total load and the input slew of the transistor run plus the wire's first moment (row 18), and OpenSTA's delay is taken from the arrival at the driver's input pin. tests/test_departure.py compares the Elmore figure of one point with a hand calculation.
   * - 13
     - The corner's temperature never reached the wires. The kit's metal resistor models give tc1 = 3.5e-3 and tc2 = −7.5e-7 for met5 at tnom 30 °C, so met5 R at ss (100 °C) should be 1.241 times the variant's value and at ff (−40 °C) 0.751 times. Every ss and ff R, R1 and R2 was at room temperature, and dc_resistance read the same record, so nothing failed.
     - serious
     - The kit reader takes tc1, tc2 and tnom of sky130_fd_pr__res_generic_m1 to _m5 (and the parameters they name) from the kit's SPICE models, and the series branch uses the variant's sheet resistance times 1 + tc1 ΔT + tc2 ΔT². The bench stops when SIGNOFF_TEMP is missing, as it does without SIGNOFF_RC. The dc_resistance closed form applies the coefficients with its own code.
     - tests/test_temperature.py (factor 1.2413 at 100 °C and 0.7513 at −40 °C for met5, the hand check at 100 °C, a garbled and a missing coefficient naming file and line), tests/test_flow.py (a bench without SIGNOFF_TEMP fails), and the signoff row dc_resistance at ss and ff.
   * - 14
     - low_capacitance was not independent. Its closed form returned the cross-section's own oxide and sidewall sums, from which the mesh is built, so counting the perimeter once and halving the sidewall moved C at 50 MHz on met5 at 4 µm from 187 to 106 aF/µm while the row still read 0.0006 %.
     - serious
     - The row computes C from the layer record's fields (area and perimeter capacitance, sidewall value and offset, width and twice the minimum spacing) with its own unit factors.
     - The [[fault]] entry single_perimeter (the perimeter counted once in the cross-section), caught by spec:low_capacitance. tests/test_closed_forms.py holds the row to 186.86 aF/µm on met5 at 4 µm with the cross-section's sums set to zero.
   * - 15
     - The pending checker let accuracy gates through. A key such as drivers:arcs:agate_inv_1/tt was not matched, and any key under unbuilt: was exempt even after its part was built.
     - serious
     - arcs and reference rows are accuracy checks under any configuration name, as are far-end and timed-path rows. An unbuilt: row is refused once the configuration (unbuilt:config:NAME or unbuilt:NAME), [[spec]] row (unbuilt:row:NAME), [[fault]] (unbuilt:fault:NAME) or cell (unbuilt:cell:NAME) that it names stands in signoff/.
     - tests/test_pending.py, in test_accuracy_gate_fails (drivers:arcs:agate_inv_1/tt, drivers:reference and others), test_other_signoff_rows_pass (a liberty present row), test_built_part_fails and test_part_not_built_passes.
   * - 16
     - Three mutations of the silicon mesh survived every check: the left edge's fringe share measured from the wrong edge, the cell width behind each vertical branch shifted by one column, and the grounded branches of the slab's left side dropped. silicon_conductance moved by less than 1.5 points, well inside 20 %.
     - moderate
     - The mesh of a symmetric cross-section must be mirror-symmetric in its x grid, its oxide weights and its nodal conductance and capacitance matrices, to 1e-9 of the largest entry.
     - tests/test_mesh_symmetry.py on met1 and met5, and the [[fault]] entries mesh_left_fringe_misplaced, mesh_dual_width_shifted and mesh_left_ground_dropped, each of which must make that test fail.
   * - 17
     - Limit tests were missing. The frequency-flat rule had no case with L just past 1e-3 while R is flat, so dropping the L condition passed every test. The LEF 10 % rule was tested only on ready-made percentages, and the G hand check had no worked number.
     - moderate
     - Tests at each limit through the reader and the rule themselves. The LEF reader now also fails on a file without END LIBRARY, a statement without its closing semicolon before END and a byte that is not UTF-8, each naming file and line.
     - tests/test_lumped.py (test_flat_needs_both_r_and_l and test_inductance_just_inside_the_flat_limit, Type-I and Type-II), tests/test_kit.py (test_met3_thickness_against_lef at +10.6 % and +9.4 %, test_garbled_lef_number, test_missing_edge_capacitance, test_truncated_lef) and tests/test_closed_forms.py (test_silicon_conductance_of_met5_spine_by_hand, 2.3614 S/m).
   * - 18
     - The departure report's Elmore column read 1/ln 2 of the driver's load-dependent delay. The driver's resistance was fitted as (D(C) − D(0)) / (ln 2 C) and then used in a first moment, so with no wire at all the figure was D(0) + (D(C) − D(0)) / ln 2. For agate_buf_8 at 1 pF the Liberty delay is 1279.5 ps rising and the figure read 1800.9 ps. On met5 at 4 µm and 8000 µm Elmore read +42 % while RC-only read −0.6 %.
     - serious
     - The Elmore figure is the driver's Liberty delay at the total load (line and receiver pin) and the input slew of the transistor run, plus the wire's first moment Σ R_k C_k, with C_k the capacitance downstream of cell k. No driver resistance is fitted.
     - tests/test_departure.py: test_elmore_without_wire_resistance_is_the_liberty_lookup_at_the_total_load (both edges, a buffer and an inverter), test_points_elmore_figure_against_a_hand_calculation, test_liberty_delay_against_a_hand_calculation_off_the_grid_in_the_last_interval, and test_run_times_one_short_line_and_keeps_its_ngspice_run_in_the_cache, in which the figure lies within 0.2 % of OpenSTA's RC-only delay on met5 at 4 µm and 500 µm. tests/test_rc.py holds the first moment to a closed form and to a hand calculation. The departure table of doc/results.md is renewed by the main job.
   * - 19
     - Tables that miss were written. agate_inv_4 as the receiver kept 19 to 21 midpoints a corner past 5 % and 2 ps after two rounds (tt: 43.65 ps in the table against 58.13 ps simulated at 8.414 ns and 0.0635 pF, five times the bound), and the main job wrote it into the library and exited 0, while the standalone characteriser exited 2 on the same result. The miss is interpolation, not measurement: at a four times finer time step the midpoint and its eight neighbours move by 0.03 ps at most (58.128 against 58.152 ps at the midpoint), against a 14.5 ps miss, and halving the grid once brings the cell's middle within 4.1 ps.
     - serious
     - Rounds go on until every midpoint meets the larger of 5 % and 2 ps, or until the next round would give an axis more than 48 points or split an interval finer than the six digits the Liberty file writes. The library writer refuses a result past the bound. The main job and the standalone characteriser write only results within it, name each one left out with its pending row (charact:CELL:CORNER) and its worst midpoint, and exit 2 while that row is missing.
     - tests/test_liberty.py: test_the_library_writer_refuses_a_result_past_the_bound, test_libraries_leave_out_a_result_past_the_bound_and_keep_the_rest and test_pending_rows_must_match_the_results_left_out. tests/test_charact.py: test_rounds_go_on_past_two_until_every_midpoint_meets_the_bound and test_refinement_stops_when_the_next_round_would_pass_the_axis_limit. The grid table of doc/results.md, in which agate_inv_4 meets the bound at every corner after four or five rounds.
   * - 20
     - The too-few-cells fault could not be seen (B-3). The rule N = ⌈ℓ / ℓ_cell⌉ took ℓ_cell from 500 and 1000 µm, where met1 needs 2 and 4 cells, and wrote 32 cells at 8000 µm where N_t is 8, so a quarter of the cells still met every row. A distributed RC line's ladder error depends on N and not on ℓ.
     - serious
     - N at a studied length is max(2, N_t), the larger of Type-I and Type-II. Between studied lengths N is the larger of the two neighbours' counts, past the longest it is scaled with ℓ, and below the shortest it is the shortest's. N_f and N_t are searched up to 1024 cells. The study's driver is the strongest of the library's drivers, taken as the widest output devices (agate_inv_8 in the default sample), and the rule file names it.
     - The [[fault]] entry too_few_cascade_cells, caught by cascade_converged (6.05, 5.95 and 6.06 % at tt, ss and ff against 0.80, 0.78 and 0.66 % without it). tests/test_cascade.py: test_rule_at_and_between_studied_lengths, test_rule_between_takes_the_larger_neighbour_in_either_order, test_rule_past_the_longest_never_drops_below_two, test_rule_refuses_bad_counts and test_written_count_fails_past_1024_and_without_a_count. tests/test_cells.py for the strongest driver. N_f of met1 at 0.14 µm and 8000 µm converges at 256 cells and leaves the pending list.
   * - 21
     - The solver's step ignored the source. On met5 at 4 µm and 8000 µm behind 100 Ω with a 10 fF load, ramps of 1, 2, 5 and 10 ps left the solver 1.65, 1.30, 1.19 and 0.88 % of the swing off ngspice, past the 0.5 % bound, while a 50 ps ramp gave 0.10 %.
     - serious
     - First the step was also held to the source's fastest moving segment over 48 steps (B-6). The solver now solves the ladder exactly by its modes, so a piecewise-linear source of any speed needs no step (B-5), and a 1 ps ramp on met5 at 4 µm and 8000 µm lies within 0.0092 % of the swing of ngspice.
     - tests/test_solver.py: test_met5_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp and test_met1_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp, and the garbled source tests.
   * - 22
     - met3 at minimum width could not be modelled at ss. Folding the far poles of its series Foster form cost 1.145e-4 on its own, past the 1e-4 truncation limit, and that cost was not counted within the 1e-5 reduction budget.
     - serious
     - The far-pole fold counts within the reduction budget, cheapest branch first, and a far branch that the budget cannot pay for is kept. met3 at ss folds 24 of its 27 far poles, keeps 3 of 38 sections and is 9.6e-6 off. The forms of met1 and met5 keep one to three more sections than before (met5 at 4 µm at tt 17 in place of 15), all within 1e-5.
     - tests/test_foster.py: test_met3_at_ss_folds_within_the_budget, test_far_fold_budget_just_inside_and_past (both orders), test_far_section_past_the_budget_is_kept and test_summed_cost_bounds_the_error. The line bench holds met2, met3 and met4 at minimum width at every corner in CI.
   * - 23
     - A random ladder fault (seed 20261221: R1 and C2 swapped in one cell of the Type-I ladder of met1 at 500 µm) met every accuracy row. ladder_playback moved from 0.034 to 0.191 against its 0.3, no driven point uses that ladder, and only the solver stopped on a 1.5e-13 Ω resistor.
     - moderate
     - Every written ladder is read back from its text by a reader of its own (agate_ladder/views/readback.py), which sorts the elements into cells by node name and holds each to the extracted cell scaled to ℓ/N, the series DC resistance to R_l ℓ and the sum of C1 to C_l ℓ, to a relative 1e-9. A missing, extra, misplaced or misnamed element or an unparsed line is an error. The ladder bench prints the worst.
     - The row ladder_readback (1e-9; about 2e-15 on the CI sample at every corner) and the [[fault]] entry swapped_cell_values, caught by it. tests/test_readback.py (just past and just inside 1e-9, garbled lines, missing, extra and misplaced elements, swapped pairs, both types, the frequency-flat branch and the DC totals).
   * - 24
     - The written ladders were not wideband (B-7). With N = max(2, N_t), met5 was written with 2 cells at every length behind agate_inv_8, so at 8000 µm the first cell was 4000 µm long. Its S21 from 10 GHz lay 0.326 from the fine line at ff (bound 0.3), and 4 and 8 cells still missed (0.311 and 0.328), while 16 cells gave 0.153. At 2000 µm at tt the written ladder read 0.466 and at 4000 µm 0.407, and no row saw it, because ladder_playback looked at 500 and 8000 µm only.
     - serious
     - N = max(2, N_t, N_f) at a studied length over both types, which is N_f on every line studied (16 to 256 cells on met1 at 0.14 µm, 4 to 64 on met5). Between studied lengths N is the length over the shorter cell of the two neighbours, rounded up, and at least their larger N_t; past the longest the longest's cell length is used, and below the shortest its count. The main job holds the written ladders of every studied length at every corner to ladder_playback's 0.3, writes those that meet it and lists any that misses as ladder:LINE:LENGTH:CORNER. cascade_converged compares against max(128, 2N) cells.
     - The committed rule from `python -m agate_ladder study` at d72d768. The row ladder_playback (0.00033 to 0.087 on the CI sample over three corners) and the written-ladder table of doc/results.md. tests/test_cascade.py: test_rule_between_takes_the_shorter_cell_of_either_neighbour (both orders), test_rule_between_is_at_least_the_larger_time_count_of_the_neighbours, test_rule_just_past_the_longest_takes_its_cell_length and test_written_count_is_the_largest_of_both_domains_and_types_and_at_least_two. tests/test_playback.py for the main job's bound, its pending rows and the ladders it writes, and the ngspice figures against NumPy at one point.
   * - 25
     - With ladders of 64 to 256 cells the solver fell short of its purpose. On held-back ladders of 128 cells it was 3.9 times faster than an ngspice process on met1 at 2500 µm and 4.8 times on met5 at 3000 µm, because the dense eigendecomposition grows with the cube of the states. At the counts of the former rule (2 to 8 cells) it was 20 to 27 times faster.
     - moderate
     - A ladder of more than 32 cells is reduced (row 29) before its modal solution. The whole ladder stays the reference of the ngspice check. The solver bench prints, for each written ladder of the CI sample, the time of a single run and of a point of a sweep of eight sources with the reduction shared, beside ngspice's whole process, and names every ladder below ten times ngspice.
     - The solver bench's notes. On the CI sample's ladders at the N_f counts, with the machine loaded, a sweep point was 15 to 17 times faster on met1 at 500 µm (16 cells), 29 to 30 times on met1 at 8000 µm (256 cells) and 21 to 28 times on met5 at 500 µm. met5 at 4 µm and 8000 µm (64 cells) stays below ten and stands on signoff/pending with its ratio.
   * - 27
     - The plan gave two rules for the fine line's M, at least eight times the largest count in use and at least 2N. With N = 256 on met1 at 8000 µm, 8N asked for 2048 segments checked against 4096, past the 1024 cap. At unseen lengths a run with a rule of its own (the CI sample studies 500 and 8000 µm only) would build other fine lines than signoff's benches, which read the committed rule.
     - serious
     - At a studied length M = max(own convergence, 2N), the own count starting at 8 segments. At any other length the fine line takes segments no longer than the shortest of the committed rule, in the main job too, so both build the same fine lines. The eight-times rule is gone. met1 at 0.14 µm and 8000 µm has M = 512, checked against 1024.
     - tests/test_cascade.py, test_fine_count_is_its_own_convergence_and_at_least_2n and test_segments_away_from_the_studied_lengths_are_no_longer_than_the_shortest. tests/test_farend.py, test_fine_lines_take_m_from_the_committed_rule_whatever_the_run_gives and test_main_job_setups_refuse_a_line_that_the_committed_rule_lacks. The M column of the cascade study in doc/results.md.
   * - 28
     - With N_f setting N, cascade_converged cannot see a quarter of the cells. met1 at 8000 µm with 64 cells against the reference moves by about 0.006 %, so a [[fault]] entry that named cascade_converged would not be caught.
     - moderate
     - A binding row, cascade_band_converged, holds the written ladder against a ladder of 2N cells of the same cell to N_f's own criterion: S11 and S21 with 50 Ω ports within 0.01 (complex) at every band point, both from ngspice AC, at 500 and 8000 µm, at every corner. The fault names that row. The locked text of cascade_converged still says 128 cells and is renewed with the band row's lock.
     - The row cascade_band_converged (0.0019 to 0.0062 on the CI sample over three corners) in signoff/lines.toml, and the [[fault]] entry too_few_cascade_cells, caught by it at 0.031 to 0.097 on every line and corner. tests/test_playback.py, test_ladder_bench_row_is_the_largest_in_any_order and the band figure against NumPy.
   * - 29
     - A Krylov projection matched at s = 0 does not reduce met5 where the solver is needed. On met5 at 4 µm and 8000 µm (64 cells, 258 states) behind 10 Ω and a 10 ps ramp the order must reach 216 before the far end settles to 1e-5 of the swing. A basis built at 1 kΩ and 100 ps and reused at 10 Ω and 10 ps is 2.2e-3 of the swing off.
     - moderate
     - A rational Krylov reduction of the unterminated ladder's two ports by congruence, with the near and far nodes, the DC response and the far end's first-moment directions in its real orthonormal basis and shifted solves at points over five decades below the source's fastest segment. Its order is doubled, and established for each source and load, until neither end moves by 1e-5 of the swing. Orders past half the states, and orders that the last doubling's fall shows cannot settle within half, leave the whole ladder to the dense solution. A reduction refuses a source faster than the band it was built for. The reduced DC gains and far-end first moment must equal the whole ladder's within 1e-9. The multipoint basis still does not settle met5 at 4 µm and 8000 µm within half its states (its move falls by only 4 to 9 times a doubling, 1.1e-2 of the swing at order 128 behind 10 Ω), so that ladder is solved whole, which is exact.
     - tests/test_reduction.py: the paths at 32 and 33 cells, agreement with the whole ladder within 1e-5 of the swing at 10 Ω and 10 ps and at 2 kΩ and 200 ps on both ends (met1 reduced, met5 whole), the exact DC gains and first moment, the refused band, the order criterion and half-state limit just inside and just past, the predicted settling order and the garbled and empty ladders. The reduction of met5 at 64 cells is a listed miss (xfail) and stands on signoff/pending.
   * - M-1
     - Mutation draw of the second landing: CellResult.summary printed the load range ending at loads[-2], and nothing noticed because the summary is only printed.
     - minor
     - A test reads the summary of a known result.
     - tests/test_liberty.py, test_summary_gives_both_ends_of_each_axis.
   * - M-2
     - Mutation draw: measure_edge accepted a supply of 0 V (vdd >= 0 in place of vdd > 0), because every caller passes a corner's supply.
     - minor
     - A test that a supply of 0 V, a negative one and NaN are refused.
     - tests/test_waveform.py.
   * - M-3
     - Mutation draw: CellResult.within counted a worst midpoint up to twice the bound as within, because no test had an excess between 1 and 2.
     - moderate
     - Tests at excesses of 0.9999, 1.0, 1.0001, 1.5 and 2.0. A result with any midpoint listed past the bound is not within either.
     - tests/test_liberty.py, test_a_worst_midpoint_just_past_the_bound_is_not_within and test_a_result_with_a_midpoint_listed_past_the_bound_is_not_within.
   * - M-4
     - Mutation draw: in shunt_from_mesh a silicon branch node equal to the node count passed the range check, and SciPy raised its own error later.
     - minor
     - A test with a branch node of −1 and one equal to the count, each refused with FosterError.
     - tests/test_foster.py, test_silicon_branch_node_outside_the_mesh_fails.
   * - M-5
     - Mutation draw: the cache and worker arguments of rc_spice swapped in departure.run survived, because only the main job calls it.
     - moderate
     - A test runs departure.run on one short line with a cache folder.
     - tests/test_departure.py, test_run_times_one_short_line_and_keeps_its_ngspice_run_in_the_cache, which fails with the swap and with no cache.
   * - M-6
     - Mutation draw of the third landing: in the solver's point plan, the count went down by one where a piece needs only its end point, so a budget of 0 let that point through.
     - minor
     - A test that a piece needing only its end point fails with no point left.
     - tests/test_solver.py, the test of a piece that needs only its end point with a budget of 0.
   * - M-7
     - Mutation draw of the third landing: the driver and worker arguments of flow.cascade_study swapped in the command line, unseen because the test's stand-in ignored its arguments.
     - minor
     - The stand-in binds its arguments to the real signature, and the test holds the driver to agate_inv_8 and the workers to --jobs, for run and study.
     - tests/test_cli.py, test_the_cascade_study_runs_behind_the_strongest_driver_with_the_given_jobs.
   * - N1
     - Newcomer trial of the second landing: the first README command did not finish in 75 minutes on two cores, and the README gave no time for the default sample.
     - moderate
     - The README gives the measured time of the default sample and of each of its stages.
     - The README's cost section, from the main job's run named there.
   * - N2
     - No line was printed inside a stage: 23 minutes of silence in the cascade study, 14 in the driven lines and 50 in characterisation.
     - moderate
     - A line on standard error as each job of the line parameters, cascade study, driven lines and characterisation finishes, and a tqdm bar on a terminal.
     - tests/test_progress.py.
   * - N3
     - Characterisation was not cached and every output was written at the end, so a cut run left no Liberty, results or rule, and a rerun repeated the 50 minutes.
     - moderate
     - Each finished (cell, corner) is kept in build/cache/charact under a hash of its deck, models, axes, limits and the characteriser's source, and a garbled entry fails. The cascade rule is written after the cascade study and the Liberty after characterisation, each through a temporary file.
     - tests/test_charact.py (cache hit, a miss on each changed input, garbled entries), tests/test_cli.py, test_the_cascade_rule_is_written_before_the_driven_lines.
   * - N4
     - Output folders were checked only when first written. An unwritable --lib failed after 1469 s of characterisation, and a bad --out, an immutable build/ and --jobs -1 ended in tracebacks.
     - moderate
     - Every output folder and --jobs are checked before the first stage, and an OSError becomes a one-line agate-ladder: message.
     - tests/test_cli.py.
   * - N5
     - Ctrl-C printed a 25-line traceback, and with the signal sent to the Python process alone the ngspice runs under way went on for up to 16 s.
     - moderate
     - Each ngspice runs in its own process group, which is killed on SIGINT or SIGTERM. One line is printed and the exit status is 130 or 143.
     - tests/test_interrupt.py.
   * - N6
     - The benches stopped without SIGNOFF_VDD and SIGNOFF_PROCESS, which the line bench never uses, while the README named only SIGNOFF_RC and SIGNOFF_TEMP.
     - minor
     - The line and solver benches need only SIGNOFF_RC and SIGNOFF_TEMP, and the README has a table of the variables each bench needs.
     - tests/test_flow.py and tests/test_cli.py.
   * - N7
     - The set-up did not name OpenSTA, --sample nosuch did not list the samples, and a fault in [lengths] was reported as sample 'ci' being malformed.
     - minor
     - The set-up names every tool. An unknown sample lists the samples, and a sample file that does not parse names its table and entry.
     - tests/test_flow.py, test_a_sample_file_that_does_not_parse_names_the_table_and_entry and test_an_unknown_sample_lists_the_samples.
   * - N8
     - Plots: the departure heat maps' length labels ran together, their colour bars had no label and differed between panels, the edge was not said and the marked points were not marked. The cascade plot had 20 curves in 10 repeating colours under a legend, with the chosen N not shown. The G histograms started at 2.3 to 3.5 %, and the Type-I and Type-II plots repeated each other.
     - minor
     - Heat maps with upright length labels, one labelled scale a corner, a row for each far-end edge and the marked results boxed. The cascade plot tells length by colour and type by line style and marks the written N. The histograms start at zero and draw a quantity once where both types agree.
     - tests/test_departure.py, test_heat_map_says_the_edge_keeps_one_scale_and_boxes_the_marked_result, and tests/test_histograms.py.
   * - N9
     - Newcomer trial of the third landing: a byte that is not UTF-8 in the sample file or the pending list ended in a UnicodeDecodeError traceback.
     - minor
     - Both readers name the file and line of the byte in the project's one line.
     - tests/test_cli.py, test_a_byte_that_is_not_utf8_in_the_sample_names_the_file_and_line, and tests/test_pending.py, test_a_byte_that_is_not_utf8_names_the_list_and_line.
   * - N10
     - An unknown cell name in the sample was found only when its stage started, up to 25 minutes in.
     - moderate
     - Every cell of each role and of the kit check is checked before the first stage.
     - tests/test_cli.py, test_an_unknown_cell_is_found_before_the_first_stage (agate_inv_3 among the drivers, and a bad receiver, logic and kit cell).
   * - N11
     - Some sample errors named neither the file nor the entry, and a bad pending row was echoed whole.
     - minor
     - Every sample error names the file and the [[sample]] entry, and a pending row is quoted to at most 80 characters.
     - tests/test_cli.py, test_a_bad_line_names_the_file_and_entry and test_a_width_below_the_layers_least_names_the_file_and_entry; tests/test_pending.py, test_a_bad_row_is_quoted_in_part.
   * - N12
     - A bench without the corner variables named only the first that was missing.
     - minor
     - Every missing or garbled variable is named at once, with where signoff takes it from and the tt values to set by hand.
     - tests/test_cli.py, test_a_bench_without_its_corner_names_every_variable_at_once.
   * - N13
     - study --jobs x ended in argparse usage with status 2, and run --jobs x in the project's one line with status 1.
     - minor
     - Both take the same check, one line and status 1.
     - tests/test_cli.py, test_study_and_run_refuse_jobs_alike.
   * - N14
     - pending FILE judged unbuilt rows against the folder that held FILE, so a copy outside signoff/ passed a row that the real list refused.
     - moderate
     - A list is judged against the project's signoff/ wherever it lies, --signoff names another folder, and the summary line names the folder used.
     - tests/test_pending.py, test_a_copy_outside_signoff_is_refused_what_the_list_is_refused and test_the_command_names_the_folder_it_judged_against.
   * - N15
     - The committed doc/results.md was made with uncommitted changes, the README's cost tables dated from 77ac606, the README gave no time for the default sample, and doc/specification.md had no solver rows.
     - moderate
     - doc/results.md, the committed rule and the README's cost tables are renewed from runs at commits with no uncommitted changes, each named, with the default sample's time. doc/specification.md has the solver rows.
     - The README's Costs section and the first lines of doc/results.md, which name the command and commit.
   * - N16
     - Plots, Liberty headers and SPEF did not name the commit, command or sample that made them, and the far-end hand check took agate_inv_4's pin capacitance from the committed lib/ of another run.
     - minor
     - Every plot, Liberty header and SPEF header names the command, commit and sample. The hand check runs after characterisation and reads the run's own tt Liberty.
     - tests/test_histograms.py, tests/test_departure.py, tests/test_spef.py and tests/test_liberty.py (the run named in each), tests/test_handcheck.py, test_the_hand_check_reads_the_receiver_from_the_liberty_it_is_given, and tests/test_cli.py, test_the_hand_check_reads_this_runs_liberty_and_every_output_names_the_run.
   * - B-1
     - The open and short check of the fine line assumed βℓ below π/2 at 500 µm. That holds on met5, but met1 at 0.14 µm is an RC line whose β equals α, and γℓ reaches about 3.2 (1 + j) at 40 GHz, so the principal atanh returns the wrong branch and the check read 134 %.
     - serious
     - Z_c is taken with a positive real part, tanh γℓ as Z_sc / Z_c, and the branch of atanh is carried up from 50 MHz, where it is the principal one. Found by the build's own runs, not by a review.
     - tests/test_fineline.py, test_line_parameters_past_a_quarter_wave (an exact RC line with βℓ past π) and test_open_and_short_check_at_500_um; the signoff row fine_line_twoport.
   * - B-2
     - M chosen by the time domain alone is too coarse for the line's AC use. On met1 at 500 µm M = 16 meets 0.1 % in delay and slew, while fine_line_twoport reads 1.09 % there, and the fine line is also the reference of ladder_playback up to 40 GHz.
     - moderate
     - M also has to meet 1e-3 in S11 and S21 between M and 2M at every band point, ten times tighter than N_f's 0.01 as 0.1 % is ten times tighter than N_t's 1 %. It gives M = 32 for met1 at 500 µm (0.27 %) and M = 512 at 8000 µm. Found by the build's own runs, not by a review.
     - tests/test_cascade.py, test_fine_frequency_segments_doubles_until_the_limit; the M column of the cascade study in doc/results.md.
   * - B-3
     - The too-few-cells fault (N divided by 4) is not caught. The cell length comes from the shortest studied length (two cells of 250 µm on met1 at 500 µm), so the ladders written at 8000 µm hold four times the cells that their own N_t needs, and with a quarter of them cascade_converged reads at most 0.34 % and ladder_playback at most 0.22 at tt.
     - moderate
     - Fixed by the cascade rule of row 20, which wrote max(2, N_t) cells at a studied length, and since row 24 by N = max(2, N_t, N_f) with the band row of row 28. No gate was tightened for the fault's sake.
     - The [[fault]] entry too_few_cascade_cells, run on every signoff run and caught by cascade_band_converged.
   * - B-4
     - Tables whose slew axis reaches the far-end slews (23 ns at ss) cannot meet 5 % or 2 ps between grid points where the delay crosses zero. With every cell on both long axes, agate_inv_4, agate_buf_8, agate_nand2_1 and agate_nor2_1 left 11 to 56 midpoints each past the bound after two rounds (up to 25 ps at 8 to 23 ns of input slew), and a job took 170 to 430 s against the plan's 20 s.
     - moderate
     - Each cell is characterised on the axes of its role. A driver's load axis reaches the spine and its slew axis ends at 1.5 ns, a receiver's slew axis reaches the far-end slew and its load axis ends at 0.5 pF, and logic keeps 1.5 ns and 0.5 pF. The refinement bound is signoff's own 5 % or 2 ps, for two rounds. The receiver still leaves about 20 midpoints past the bound at input slews of 2 to 23 ns, which doc/results.md reports. Found by the build's own runs, not by a review.
     - The grid table of doc/results.md, and signoff run signoff/drivers.toml (arcs on and between grid points at tt, ss and ff).
   * - B-5
     - The solver's step is refused below one fastest time constant of the circuit. On met1 that is L1/R1 of one cell (0.27 ps), a mode the far end never sees, so met1 at 8000 µm takes 1.1 million steps and 28 to 31 s in the solver against 0.3 to 0.4 s in ngspice on an unloaded machine. The plan's use of the solver, many linear runs where an ngspice process would pay its start-up, does not hold on met1.
     - moderate
     - The solver solves the ladder exactly by its modes: the state matrix is diagonalised once, and each mode's response to a linear piece of the source is a closed form, so there is no time step and L1/R1 of a met1 cell costs only a few written points. The modes must give the DC gains and the far end's first moment within 1e-6. The far end is written where straight lines between points stay within 1e-4 of the swing, spaced from each mode's share of the far end. A step set by the modes that the far end sees was measured first and could not reach ten times ngspice on met5 at 500 µm, whose fastest modes (1.0 to 1.5 ps) are seen at the far end. On the CI sample the solver takes 2.4 to 4.2 ms a ladder against 68 to 105 ms for ngspice, 24.7 to 29.6 times faster, met1 at 8000 µm included (the least of three runs each, ngspice's whole process counted). Found by the build's own runs, not by a review.
     - solver_waveform and solver_edges at tt, the times and ratios in the solver bench's notes and the README's cost table, and tests/test_solver.py, test_met1_at_8000_um_behind_100_ohm_follows_a_1_ps_ramp (1094 points, 0.0095 % of the swing).
   * - B-6
     - At one step a fastest time constant, met5 at 4 µm and 500 µm behind 100 Ω with ramps of 12 to 28 ps misses the solver's edge bound by up to 4.4 times (slew 0.44 ps off at a 14 ps ramp, against the 0.1 ps floor of far-end slews of 13 to 19 ps).
     - moderate
     - First the source's count was set to 48 steps a segment, which left that case at 48 % of the edge bound but made met1 at 8000 µm behind a 1 ps ramp need 12 million steps. The step and its counts went with the modal solution of B-5. The one setting left, the fraction of the swing that straight lines between written points may miss (1e-4), was set on a sweep against ngspice of the CI sample's ladders with ramps of 1 to 200 ps behind 100 Ω and 1 kΩ into 10 and 100 fF: all 320 runs met both bounds up to 1e-3 (worst edge 55 % of its bound), 66 missed at 4e-3, and at 1e-4 the worst is 9.4 % of the edge bound and 0.018 % of the swing. met5 at 500 µm behind 100 Ω with ramps of 10 to 30 ps, 0.5 ps apart, stays within 2.0 % of its edge bound. Found by the build's own runs, not by a review.
     - tests/test_solver.py: test_met5_at_500_um_needs_the_interpolation_fraction (6.1 % of the edge bound at 1e-4, 230 % at 4e-3), test_straight_lines_between_points_stay_within_the_fraction and the two 1 ps ramp tests.
   * - B-7
     - With the cascade rule by convergence, met5 at 4 µm and 8000 µm is written with 2 cells, because N_t is 1, and its S21 from 10 GHz lies 0.326 from the fine line at ff, past ladder_playback's 0.3 (0.240 at tt and 0.156 at ss). In NumPy, 4 and 8 cells give 0.311 and 0.328, and 16 give 0.153.
     - moderate
     - Fixed by row 24: N now comes from both domains, so met5 at 4 µm and 8000 µm has 64 cells. The bound of ladder_playback was not moved. Found by the build's own runs, not by a review.
     - The row ladder_playback, met at every corner (0.087 at worst, ff) and no longer on the pending list.
   * - B-8
     - One (cell, corner) cost 60 to 270 s and the receiver at tt 540 to 614 s, against the plan's 20 s. About 10 s a process went to ngspice reading every section of the model library through a .lib line, and each grid point took about 2050 fixed steps, which was about 90 % of the time. With every driver cell in the CI sample the stage would not fit CI's budget.
     - moderate
     - The models are loaded as the cards of the corner's section (0.4 s a process). ngspice chooses each step from its truncation error at trtol 0.02 with a largest step of a twentieth of the half window (a median of 290 to 350 steps a point, within 0.32 % or 0.32 ps of runs at a fixed step of 1/10000 of the half window and reltol 1e-6). Receivers start first. agate_buf_8 at tt went from 81.2 to 15.7 s, agate_nand2_1 at ss from 88.4 to 12.4 s, sky130_fd_sc_hd__buf_2 at ff from 61.8 to 8.5 s and agate_inv_4 at tt from 540.5 to 114.8 s, so signoff now judges every driver cell at three corners. Found by the build's own runs, not by a review.
     - tests/test_charact_grid.py, the new method against the old method's 7 × 7 grids of agate_buf_8 and agate_inv_4 at tt (tests/fixtures/charact_grid_tt.toml) within 0.5 % or 0.5 ps. tests/test_cells.py, the written-out section against the library's .lib line (the same waveforms) and the garbled model libraries. The characterisation stage time of .ci/run in the README.
   * - B-9
     - Our ngspice runs started up without the kit's start-up commands (libs.tech/ngspice/spinit: set ngbehavior=hsa and set ng_nomodcheck), while signoff runs its benches with a start-up file of its own that sets HSPICE compatibility, which our runs inside a bench then read. The same deck therefore gave two results: behind agate_inv_2 at ff the far end of met5 at 4 µm and 700 µm rose at 347.27 ps in the main job and at 337.93 ps inside signoff's driven-line bench. The bench compared its own ladder with a fine line read from the main job's cache, and far_end_error_pct_of_bound read 55 % at ff against 13 % at tt and ss. At tt the two modes agree to 5e-12.
     - serious
     - Every run writes the kit's start-up commands as the .spiceinit of its own folder and points SPICE_USERINIT_DIR there, so that no start-up file of the caller, of HOME or of signoff applies. The commands are part of every deck's cache key, and a kit without a readable start-up file fails. The driven, cascade and characterisation figures of doc/results.md are from runs with the kit's commands. Found by the build's own runs, not by a review.
     - tests/test_spice.py: test_every_run_starts_up_as_the_kit_asks, test_a_start_up_file_of_the_caller_changes_nothing, test_the_kit_mode_moves_the_transistor_current (a pfet at ff), test_the_start_up_commands_enter_the_deck_key and the missing and garbled start-up files.
   * - B-10
     - met3 and met4 are 0.845 µm thick. They lie below two skin depths at 40 GHz at tt and ss but pass them at ff (2δ is 0.784 µm at −40 °C), where the code's test made loop_inductance hold them, and the coplanar form with surface inductance read 23.6 % off against the row's 20 %. That form holds only for metal well past two skin depths.
     - moderate
     - loop_inductance holds met5 alone, as its locked row names, and every layer's L is held at 50 MHz by the row low_inductance (1.4 %), a closed form of bars with uniform current with the silicon's share of the return current bounded. Found by the build's own runs, not by a review.
     - tests/test_closed_forms.py, test_inductance_form_holds_met5_only_as_the_locked_row_names; the row low_inductance on every layer at three corners and the [[fault]] half_partial_inductance_thin, caught by it at 50.0 to 50.6 %.
   * - B-11
     - With the ladders of N_f cells, the driven decks that held every line of a length took twice as long. At 6000 µm at tt, met1 at 0.14 µm and met5 at 4 µm behind agate_inv_2 and agate_buf_4 took 81 s together in one deck of written ladders, and 29 s and 27 s in decks of their own with the same window. The driven-line stage of CI went from 285 s to 559 s on a loaded machine.
     - moderate
     - Each line runs in decks of its own (the fine line and the written ladders), in the driven lines, the axis ends and the cascade study's convergence runs, so that a slow line sets neither the window nor the steps of a fast one. Found by the build's own runs, not by a review.
     - The stage times of the README's cost table. tests/test_farend.py, in which the decks of a line are read back from the cache by line.
   * - B-12
     - On a second machine the cascade study's deck of ten paper ladders of met1 at 0.14 µm and 8000 µm (1 to 16 cells of both types) behind agate_inv_8 stopped with ngspice's "Timestep too small" at the first edge, every time and in CI, while each half of the deck ran. The same deck had run on the machine of the earlier CI runs.
     - serious
     - A driven deck that ngspice stops on a time step too small runs again in two halves, each with its own window, and a single line that stops still fails. spice.run tells that error apart from the others. Found by the build's own runs, not by a review.
     - tests/test_driven.py, test_a_deck_that_stops_on_its_time_step_runs_again_in_halves, test_a_single_line_that_stops_on_its_time_step_fails and test_a_deck_that_fails_otherwise_is_not_split; tests/test_charact.py, test_a_time_step_too_small_is_an_error_of_its_own.
   * - B-13
     - The reduced-order solver's predictive stop sits at a margin behind 2 kΩ and 200 ps on met5 at 4 µm and 8000 µm: the moves at orders 16 and 32 (4.4e-3 and 6.2e-4 of the swing on the second machine) predict an order of 256 there and of 128 on the first, so the test that named the orders tried failed on one machine. The result is the whole ladder on both.
     - minor
     - The test accepts either stop and still holds the result to the whole ladder within 1e-5 of the swing. Found by the build's own runs, not by a review.
     - tests/test_reduction.py, test_met5_at_8000_um_agrees_with_the_whole_ladder.
   * - B-14
     - The Thevenin sweep cost 291 s for the 32 sources of met1 at 0.14 µm and 8000 µm and 12 s a point on met5 at 4 µm and 8000 µm. Each window's first moment was a dense solve of 1,538 states, every source tried every reduced order again, and met5 tried the orders for every source before the whole ladder was solved.
     - moderate
     - The first moment comes from the sparse matrices, the modes of a reduced order (and of a whole ladder) are kept by source resistance and load so that the four ramps share them, and a ladder whose reduction gave up once is solved whole for the rest of its sweep. met1 at 8000 µm then took 38 s. Found by the build's own runs, not by a review.
     - tests/test_reduction.py, test_ramps_behind_one_resistance_share_the_reduced_modes; tests/test_boundary_runs.py, which holds a sweep point to ngspice.
   * - B-15
     - With agate_buf_16 and agate_buf_32 in the library and a largest driver step of a 1000th of the half window, CI on two cores would pass its budget. Against a 4000th, every far-end delay and slew of the CI sample's ladders and fine lines behind agate_inv_1, agate_buf_2 and agate_buf_32 lay within 0.061 % at a 500th, and the met1 decks at 8000 µm ran about twice as fast as at a 1000th.
     - moderate
     - The largest step of a driven deck is a 500th of the half window. Found by the build's own runs, not by a review.
     - tests/test_driven.py, test_the_largest_step_moves_no_edge_by_more_than_a_quarter_of_a_percent (a plain RC line reads 0.19 % at a 500th against 0.23 % at a 1000th).
