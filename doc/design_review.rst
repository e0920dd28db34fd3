Design review
=============

The design was worked through before any code was written, and twelve faults were found. A second review of the plan later added four cases. This table is the project's record of them. Each row gives the case that fails, the fix, and the test or run that covers it. A part that is not built yet names its row in ``signoff/pending``, which stays open until the part and its test exist.

Faults of the design
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 37

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - sky130 tt_025C_1v80 nand3_1 ``!A&!B&!C`` (about 56 fW). The source currents sum to rounding at any abstol, so a KCL test judged against abstol rejects good points and passes bad ones.
     - high
     - Convergence is judged by ngspice's own status (a usable new plot, no error or failed stepping) and by the gmin check. abstol stays fixed and off the ladder. The source-current sum is recorded with every state and is never a reason to reject it.
     - ``tests/convergence.rs``: ``low_state_accepted_at_the_tight_rung`` (accepted at 1e-18) and ``non_converging_state_is_rejected`` (a cell with no operating point fails on every rung with each rung's reason and gives no number). ``worker::tests::large_current_sum_is_kept_not_refused`` shows that the sum is recorded and never refuses a state.
   * - 2
     - ``reset`` puts options set by command back to their defaults, so gmin falls back to 1e-12 and that state reads 3.37 pW instead of 58 fW.
     - high
     - The deck carries ``.option`` lines, and the options are issued again before every ``.op``. The gmin in effect is recorded with each state.
     - ``tests/reset.rs``: ``state_reads_the_same_after_reset``. The same test reads the state at gmin 1e-12 and shows that it moves by more than ten times.
   * - 3
     - tt_100C_1v80 nand3_1 ``A&B&C`` ships 68 times the simulated value, which is under a 100 % bound when measured against the shipped value.
     - high
     - Errors are measured against the simulated value.
     - The states bench's kit median: ``tests/verify_states.rs`` ``shipped_error_is_against_acleak`` (a shipped value twice acleak's scores 100 %, half scores 50 %) and ``kit_median_either_side_of_fifty`` (medians of 50.1 % and 49.9 % from errors of both signs). The audit measures every error against the simulated value too: ``findings::tests::error_is_against_the_simulated_value_with_both_signs``, ``value::tests::bound_edges_on_both_sides`` (±50.1 % flagged, ±49.9 % not) and ``histogram::tests::five_states_by_hand`` (histogram and median exact).
   * - 4
     - A corner that misses the kit median and is taken out of the configuration is never measured again, and a pending row under a signoff key covers nothing.
     - high
     - The corner keeps its ``[[corner]]`` without ``lib`` and the benches print its figures under unbound names.
     - ``signoff/sky130hd.toml`` keeps tt_100C_1v80 without ``lib``. The kit file leaves it out of the written libraries, the states bench builds acleak's values there from the corner's results, and two stretch rows make signoff run the bench at that corner and print ``states.left_out_worst_ratio`` (0.0041) and ``states.left_out_kit_median_pct`` (4529 %) without gating. Missing or garbled results fail the bench naming the file (``tests/verify_states.rs``).
   * - 5
     - At ss_n40C_1v28 every nand3_1 state lies under the floor, so a reference ``.op`` that failed and printed zero or an old value passes. ``ngspice -b`` exits 0 after a failed ``.op``.
     - medium
     - The states check reads its log per state (its own plot, no error or stepping line, outputs at their rails) and fails when it compared nothing.
     - ``tests/verify_states.rs``: a state that cannot converge, an output off its rail and a garbled header each fail the bench. Its floor is 1 fA times vdd, and ``floor_holds_below_twenty_four_femtowatts`` shows a doubled or zeroed 16 fW state past bound. It runs in signoff as the ``states`` bench at every corner, and prints how many states lie under the specification's 1 pA floor (58 of 58 at sky130 ss_n40C_1v60).
   * - 6
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, and a decoder study at one corner prints nothing at the others.
     - medium
     - The kit median is computed inside the states bench, and the decoder study runs at every written corner.
     - The states bench reads ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and prints ``kit_median_pct`` in the signoff runs of CI (``kit_mode_passes_on_a_fresh_library`` runs it with the ``SIGNOFF_*`` variables set). The decoder bench reads them too and prints its figure at every corner, tt_100C_1v80 included as ``left_out_worst_error_pct``.
   * - 7
     - Doubling the bottom NMOS length of sg13g2 nand3_1 moves every state with C high, so one worst figure fails whatever happens on the named state.
     - medium
     - The states bench prints a line per state, and each fault entry names its states.
     - The bench prints one line per state and a line ``past bound: N of M states: CELL WHEN, ...``. The ``a221oi_when_permuted`` fault of ``signoff/sg13g2.toml`` holds that line for the 6 of 32 states predicted from the clean table, and ``tests/faults.rs`` keeps it equal to the prediction. The ``nand3_bottom_length`` fault of the same file (``tests/faults/nand3_bottom_length.patch``) holds the line for 7 of 8 states, ``A&B&!C`` among them, and signoff's faults check catches it. ``tests/faults.rs`` ``nand3_length_fault_names_the_state_with_only_the_bottom_device_off`` keeps ``A&B&!C`` in it.
   * - 8
     - The sky130 100 °C corners miss the kit median by far (4529 % at tt_100C_1v80).
     - medium
     - CI runs tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95, and tt_100C_1v80 as a corner expected to be left out.
     - The CI run of ``.ci/run``: the kit medians are 39.3 %, 20.7 % and 37.3 % at the three written corners, and tt_100C_1v80 prints 4529 % under its unbound name.
   * - 9
     - At sg13g2 nand3_1 ``!A&!B&!C`` the gate part is 64.5 of 66.7 pW, so the second method of the split cannot see a wrong subthreshold part.
     - medium
     - The split is checked at ``A&B&C``, both parts within 10 %.
     - ``tests/split.rs`` ``second_method_nand3_with_gate_current_switched_off``: with ``swigate = 0`` in a copy of the cards the power is 162.284 pW against 162.280 pW of subthreshold and junction parts, and the gate part by difference is 76.302 pW against 76.302 pW. A second test checks just past both 10 % limits in both directions.
   * - 10
     - At sky130 ss_100C_1v60 a221oi_1 ships 121 to 3300 times the simulated values with a correct unit.
     - medium
     - A unit mismatch needs one shared factor near a power of 1000 that brings the states within bound.
     - ``unit::tests::scattered_factors_are_not_a_unit`` and ``tests/audit.rs`` ``scattered_factors_are_values_not_a_unit`` (121 to 3300: values out of bound, no unit finding), ``table_scaled_by_a_thousand`` (one unit finding) and ``factors_just_inside_and_outside_the_bound`` (1499 and 501 taken as a unit, 1501 and 499 not).
   * - 11
     - At ss_n40C_1v28 nand3_1 two states lie 0.05 % under all-zero, and which one is named depends on enumeration order.
     - medium
     - Another vector is named only below the states bound, and states within it form a tied set.
     - ``minimum::tests``: unequal values in both orders, an exact tie, gaps of 4.99 % and 5.01 %, the 1 fA times vdd floor at 16 fW, and the 12.9385 against 12.9452 fW case not named. ``tests/audit.rs`` ``minimum_vector_other_than_all_zero`` (0.24 pW under a 0.25 pW bound not named, 0.26 pW named).
   * - 12
     - ``report_power`` prints three significant digits, up to 0.18 % off.
     - low
     - Read ``report_power -digits 8``.
     - ``tests/decoder_study.rs``: ``sky130hd_table_sum_equals_opensta``, ``sg13g2_table_sum_equals_opensta`` and ``table_sum_tolerance_edges``. The decoder bench fails past 0.1 % between the table sum and OpenSTA, and the worst measured difference is under 0.0001 %.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was run
     - Outcome
   * - 1
     - The corner planned to be left out keeps a row on the pending list that no work can clear, so no release could be cut.
     - ``acleak characterise --kit sky130hd --corner tt_100C_1v80 --cell nand3_1``: ``A&B&C`` reads 38.7 pW against 2642 pW shipped, and ``!A&!B&!C`` 0.92 pW against 6.0 pW. The case holds.
     - Fixed. tt_100C_1v80 runs as an audit case with no library and stands on no pending row (README, Corners). Its audit compares each state's growth with temperature against tt_025C_1v80 and gives the n-well part of each state.
   * - 2
     - The 1 pA floor lets a doubled or zeroed table pass at cold corners, and calls every cold state tied.
     - ``acleak characterise --kit sky130hd --corner ss_n40C_1v60 --cell nand3_1``: the states lie between 16 fW and 1.28 pW, all under the 1.6 pW floor. The case holds.
     - The gmin check of the sweep and the states bench both use 1 fA times the supply voltage (``sweep::tests::gmin_limits``, ``floor_holds_below_twenty_four_femtowatts``). The minimum-vector rule comes with the audit, and stands in the ``acleak:audit`` row.
   * - 3
     - One cell that fails to converge, or that makes ngspice exit, loses every cell of its worker.
     - ``tests/convergence.rs``: ``broken_cell_fails_alone_and_spares_its_group`` runs sg13g2 inv_1, nand2_1 and nor2_1 in one worker, with nand2_1 given an input that has no operating point. In the shared deck every cell of the group fails, so the case holds for the plan.
     - Fixed. A group with a failed cell or a dead worker is split, and each open cell runs again alone. Only nand2_1 fails, and inv_1 and nor2_1 are written.
   * - 4
     - The decoder gate is drawn at random and never checks 7 of the 32 vectors.
     - ``signoff run signoff/KIT.toml --only spec -v`` with the decoder bench at every corner.
     - Fixed. The bench takes the worst error of OpenSTA against the flat ``.op`` over all 32 vectors, and the seeded 25 only rank (``seeded_draw_is_fixed_without_repeats_or_extremes``). The worst error is 0.27 % (sky130 ss_n40C_1v60) against a limit of 10 %.

Cases of the review after the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Case
     - Outcome
   * - 13
     - The kit median depends on the cells in it (39 % on the six sky130 sample cells, 53 % on the whole logic set in that review's run).
     - The states bench takes the median over every cell CI writes, a set the kit files fix. The audit prints the whole-kit median of a whole-kit run (55.6 % over 4444 sky130 states and 5.4 % over 430 sg13g2 states, doc/results.rst).
   * - 14
     - Capacitance cost at whole-kit scale.
     - Met. Cells are grouped by their devices and work, transients are 3.2 ns, every ``.op`` gets the split's device quantities in one pass, and a transient that stalls is stopped after 500 time points. The 322 combinational sky130 cells take 31 s and the 61 sg13g2 cells 8 s on 8 idle cores, against goals of 60 s and 15 s (doc/results.rst, Cost of a whole kit). ``capacitance::tests::schedule_runs_every_measurement_once`` and ``run::tests::every_measurement_exactly_once_in_either_order`` check that every cell gets each of its runs exactly once.
   * - 15
     - The audit-only corner stands on no pending row.
     - Kept as decided. The README's corner table and the audit say that tt_100C_1v80 has no library, and why.
   * - 16
     - Cells without outputs, zero and absurd values.
     - Fixed: case 6 of the first code review below.
   * - 17
     - The tie bound of the minimum vector.
     - The audit uses the states bound with its 1 fA times vdd floor (``minimum::tests``).

Cases of the first code review
------------------------------

The landed tool was run on cells and inputs outside the sample. Its values agreed with an independent batch ``.op`` on 18 cells it had never run (worst ratio 2.6e-4), but the cases below gave a wrong number, rejected good states or lost files. Each was fixed at its cause, and each test failed on the landed code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Test
   * - 1
     - The Liberty writer formatted a value with exponent 5 without decimals and then trimmed its zeros, so 135020 was written as 13502 and 100000 as 1. With a 1fW header, 8 of the 32 sg13g2 a221oi_1 states and ``cell_leakage_power`` came out ten times too low, and the run exited 0.
     - high
     - Zeros are trimmed only after a decimal point.
     - ``tests/liberty_write.rs``: ``numbers_survive_the_round_trip`` writes eight mantissas at every exponent from -20 to 20 and reads them back with acleak's own reader to six significant digits. It failed on 7 values before the fix.
   * - 2
     - sky130 clkinv_16 ``!A`` at tt_025C_1v80 sums to -3.9 fA of source current (0.6 % of the VPWR current) at every abstol, vntol and gmin. The sum refused 17 of the 334 combinational hd cells on every rung, and only the last rung's reason was shown. The residual is rounding in the VPB branch current: the cards set ``rbodymod=1``, and 72 body resistors of 50 Ω meet the VPB net, each carrying about 36 mA in its row of the matrix (``doc/method.rst``, Where the sum goes).
     - high
     - The sum is recorded with every state and is never a reason to reject it. A failed state lists the reason of every rung. P is read from the sources at 0 V, whose branch currents carry none of that rounding, so the written ``!A`` no longer moves with it and the split closes within 0.1 % on every sample state.
     - ``sweep::tests::power_reads_the_sources_at_zero_volts`` and ``tests/split.rs`` ``sky130_parts_sum_to_the_power_at_every_sample_corner``. ``tests/residual.rs``: ``clkinv_16_low_input_matches_a_plain_op`` (accepted at 1e-18, within 5 % or 1 fA times vdd of a batch ``.op``) and ``sixteen_large_cells_written_and_the_multi_supply_one_refused`` (lpflow_clkinvkapwr_16 refused as multi-supply). ``worker::tests::large_current_sum_is_kept_not_refused``.
   * - 3
     - A failed run with no ``--corner`` removed the whole ``build/lib/KIT`` and ``build/results/KIT``, so ``acleak characterise --cell mux2i_1`` deleted an sg13g2 library of a corner that it never ran.
     - medium
     - A failed run removes the library and results of the corners it was asked for (the sample corners when none is named), and nothing else.
     - ``tests/bad_input.rs``: ``failed_run_keeps_corners_it_was_not_asked_for``.
   * - 4
     - ``--kit sg13g2 --cell nand3_1 --cell sg13g2_nand3_1`` wrote two ``cell (sg13g2_nand3_1)`` groups.
     - medium
     - Cell names are made unique after they are expanded.
     - ``tests/bad_input.rs``: ``cell_asked_twice_is_written_once``. ``tests/cell_selection.rs``: ``short_and_full_names_are_one_cell``, in both orders.
   * - 5
     - ``acleak verify states`` passed a written sg13g2 library cut to one ``leakage_power`` group per cell (45 of 50 states gone, "5 states of 5 cells", worst ratio 0), and a library with a cell written twice.
     - high
     - Before any simulation the check evaluates every ``when`` on every input combination. It fails, naming cell and state, on a state without a group, a state that two groups cover (one ``when`` written twice included), a group that is not one state, and a cell written twice. A cell without inputs has one state, written as one group without ``when``.
     - ``tests/verify_states.rs``: ``cut_library_names_every_missing_state``, ``two_groups_on_one_state_fail``, ``one_when_written_twice_fails``, ``cell_written_twice_fails``, ``cell_without_input_takes_one_group``, with ``complete_library_passes`` as the passing case.
   * - 6
     - Cells beyond the sample. decap_12 stopped the whole run before anything was simulated ("no output pin"). diode_2 ``DIODE`` read 0.69 mA from the netlist's ``area=4.347e+11``, which ngspice takes as square microns because its ``scale`` option does not apply to a diode's area. macro_sparecell failed with "unknown subckt". lpflow_lsbuf_lh_isowell_4 ``!A`` left X at 0.48 V, because the net that carries the sources of its NMOS pull-downs has no device to VGND in the kit netlist.
     - high
     - States are counted over the inputs, so a cell without outputs has them all and a cell without inputs has one, without ``when``. A state of exactly zero is written as 0. Every kit subcircuit that a cell instantiates goes into the deck once. A cell that cannot be characterised is refused alone with its reason (a device larger than the cell's LEF outline, power pins of separate supply domains, ports that do not match the pins, stored states), and the run goes on. A power more negative than 1 fA times vdd is refused, and rounding within it is written as simulated (decap cells read about -6e-17 W).
     - ``tests/cells.rs`` (a small kit in ``tests/cases/cells/``: tie and decap cells, a diode just under and just over its cell's area, nested subcircuits and rings, multi-supply pins in both orders, a run with three refused cells and two written). ``worker::tests::negative_power_past_the_resolution_is_refused``. The multi-supply lpflow cells stand on the ``acleak:lpflow`` row.
   * - 7
     - The ``acleak:function-verilog`` row asked acleak to repeat signoff's logic check, which simulates the written function against the kit's Verilog on every run.
     - low
     - The row is removed. acleak compares its function with the shipped Liberty function only.
     - The signoff runs in CI.
   * - 8
     - ``src/verify/states.rs`` was 1.2k lines and repeated a template filler, an error scan and a subcircuit reader from ``src/spice/``. The Liberty writer imported ``characterise::results`` while ``characterise`` imported the writer.
     - low
     - The check is split into ``src/verify/leakage/`` (plan, deck, log, report), and each copy that remains says why the check keeps its own: a bug shared with the characteriser would pass both. The writer writes from a model in Liberty's own terms (``src/liberty/model.rs``) with one function per group, and ``src/characterise/liberty.rs`` fills it, so ``src/liberty/`` imports nothing from ``src/characterise/``.
     - ``tests/liberty_write.rs``: ``edge_cells_read_back`` and ``edge_cells_read_by_opensta`` (a cell without inputs, a cell without outputs and a zero value, read without warning).

Cases found while building the three-state and stored states
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Test
   * - 1
     - sg13g2 ebufn_2 at fast_1p65V_m40C floats at 1.106 V in ``!A&TE_B`` and 0.873 V in ``A&TE_B``, both above half the supply. Read like a driven output, that makes Z high with A low, and the function differs from the shipped one. The rail check also refused every floating state.
     - medium
     - Whether Z floats is decided by holding it at each rail in copies of the cell solved in the same ``.op``, with a limit of vdd / 10 MΩ. ``three_state`` is read from those states and checked against the shipped one, and the function is judged on the driven states only.
     - ``three_state::tests::function_from_driven_states_and_three_state_from_floating_ones``, ``worker::tests::floating_output_is_accepted_only_while_the_held_copies_stay_at_leakage``, and ``tests/three_state.rs`` ``inverted_three_state_fails_the_cell`` and ``float_limit_just_past_each_rail``.
   * - 2
     - After the write edges a stack net between two off devices moves only by leakage, so with a 5 ns hold dfrtp_1 ``!RESET_B&!CLK&!D&!Q`` left a_1462_47# at -0.26 V against 0.026 V at DC, and the net check refused a correct state. The states bench saw the same with a 10 ms hold (0.32 V against 0 V).
     - medium
     - The write transient holds the state's levels for 1 s with the maximum step at 1/50 of the run in the characteriser, and 100 ms in the bench. The largest gap between a written and an ``.op`` node voltage is then 11 mV on sky130 and 8 mV on sg13g2, against limits of 180 and 120 mV.
     - ``tests/stored.rs`` ``sky130_dfrtp_1_at_typical`` and ``sg13g2_dfrbpq_1_at_typical``. ``tests/verify_states.rs`` ``sky130_flip_flop_writes_all_twelve_states``.
   * - 3
     - A cold ``.op`` of dfrtp_1 and dfrbpq_1 lands on the opposite stored value in 4 of 12 states on each kit, with every node at a rail, so a rail check on Q alone cannot tell which value was meant. A ``.nodeset`` line missing from the deck lets the ``.op`` run cold without a word from ngspice.
     - high
     - Each state's ``.nodeset`` comes from its own write transient, and every internal net is compared with it. The characteriser checks the deck for every ``.nodeset`` line and parameter before loading, and refuses an ``alterparam`` that ngspice rejects.
     - ``tests/stored.rs``: the cold ``.op`` cases, ``missing_or_garbled_nodeset_fails`` and ``nodeset_parameter_missing_from_the_session_fails``. ``tests/verify_states.rs`` ``operating_point_without_nodesets_is_rejected_naming_the_nodes``.
   * - 4
     - After the flip-flops joined the sample, every characterise run ended with "sky130_fd_sc_hd__dfrtp_1 holds state ``RESET_B&!CLK&!D&Q`` twice". The audit identified a state by its inputs alone, and its hook after characterise audited every sample corner of both kits again, so one bad file failed every corner.
     - high
     - A state is its inputs and the stored value read from Q, the ff variables take that value in every ``when``, and the unreachable states are left out. A group that holds only in unreachable states is its own finding. Only the corner just run can fail its run, and the others are named in a warning.
     - ``tests/audit.rs``: the ``flip_flop_*`` tests, ``group_for_a_state_that_clear_rules_out``, ``floating_outputs_audit_cleanly`` (a guard rather than a proof, because the behaviour it names predates the fix; case 3 of the code reading) and ``other_corner_that_cannot_be_audited_only_warns``.

Cases of the code reading
-------------------------

A reading of the code found tests that passed whatever the code under them did, and bounds that no case approached from either side. The rows keep the case numbers of that reading. Each test below was run against a scratch change that removed the behaviour it names, and failed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 3
     - Tests that could not fail. The latch tests and the typical states tests asserted a worst ratio of at most 1 after giving the bench ``max_ratio = 1``, which already fails inside the bench. The two typical states tests read the committed samples under ``liberty/``, so they passed with the characteriser removed. ``seventeen_large_cells_written_in_one_run`` writes 16 cells. ``floating_outputs_audit_cleanly`` passed before the fix it was written with.
     - medium
     - The typical states tests characterise the kit's sample into a scratch project, bench that library and require it to equal the committed sample byte for byte. The bench runs without ``max_ratio`` in these tests, and every state is held to 5 % of its reference or 1 fA times vdd, worked out in the test from the two powers. The large-cell test is named for the 16 cells it writes and the one it refuses, and it checks both counts and the refused cell's name. The floating-output test checks that Z really floats off both rails in its results and that every state keeps its own group and shipped value.
     - ``tests/written_states.rs`` ``sg13g2_typical`` and ``sky130hd_typical``, and ``tests/latches.rs`` ``sky130_dlrtp_1_at_typical`` and ``sg13g2_dllrq_1_at_typical``: each fails with the ``leakage_x1000`` fault patch applied, naming the first state past its bound. ``tests/residual.rs`` ``sixteen_large_cells_written_and_the_multi_supply_one_refused`` fails when the source-current sum refuses a state above 1 fA. ``tests/audit.rs`` ``floating_outputs_audit_cleanly`` fails when the audit reads a floating output as a level, and when the results put Z on a rail.
   * - 4
     - Bounds without a case just past them. Liberty group nesting (256) was tested only at 100 000 levels, the truth table (24 variables) only at 25, the expression depth (256) for negations only, and the largest value the bench reads as solved (1e30) not at all, and it refused 1e30 itself. The states bench stopped at 16 inputs and the audit at 20, so the audit took cells that the bench could not check.
     - medium
     - These five bounds live once in ``src/limits.rs`` and are imported where they are used. The audit and the bench share one input bound of 16, because the bench simulates every state that the audit judges. A value of exactly 1e30 is read as solved.
     - ``tests/limits.rs``: ``group_nesting_at_the_limit_and_one_past``, ``expression_depth_at_the_limit_and_one_past``, ``truth_table_at_the_limit_and_one_past``, ``states_bench_inputs_at_the_limit_and_one_past``, ``audit_inputs_at_the_limit_and_one_past`` and ``largest_solved_value_at_the_limit_and_one_past``. Each passes at the bound and fails one past it with an error that names the bound (the expression depth for negations, chains and parentheses alike), and each failed with its comparison moved by one.
