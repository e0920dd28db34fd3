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
     - The states bench's kit median: ``tests/verify_states.rs`` ``shipped_error_is_against_acleak`` (a shipped value twice acleak's scores 100 %, half scores 50 %) and ``kit_median_either_side_of_fifty`` (medians of 50.1 % and 49.9 % from errors of both signs). The audit measures every error against the simulated value too: ``findings::tests::error_is_against_the_simulated_value_with_both_signs``, ``value::tests::bound_edges_on_both_sides`` (±50.1 % flagged, ±49.9 % not) and ``histogram::tests::six_states_by_hand`` (histogram and median exact over an even count, the middle two one understated and one overstated).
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
     - The gmin check of the sweep and the states bench both use 1 fA times the supply voltage (``limits::tests::gmin_limits``, ``floor_holds_below_twenty_four_femtowatts``). The minimum-vector rule comes with the audit, and stands in the ``acleak:audit`` row.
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
     - Covered by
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
     - Covered by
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


Cases of the audit review
-------------------------

A second reading of the audit beside an independent reading of the same shipped Liberty and results agreed with it finding by finding, so the facts were right. What the report said about them was not yet safe to hand to a designer. Each case was fixed at its cause, and each test below failed on the code before the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The audit read the subthreshold part through an untyped path (``subthreshold`` or ``/split/subthreshold``) while the results hold ``split.power.subthreshold``, so every minimum row said the part was not available. With the real values sg13g2 nand3_1's least-subthreshold state is ``!A&B&!C`` and nand2_1's ``!A&!B``, neither of them the least in total.
     - medium
     - The audit reads the results through the worker's own types (``CornerResults``, ``StateResult`` and ``Split``) and nothing else. Each state carries its subthreshold, gate and junction parts, and a cell without a split says why (``split_missing``).
     - ``tests/audit_verdict.rs``: ``split_reaches_the_minimum_row`` (results with a split in ``tests/cases/audit/split.json``, where the least state and the least-subthreshold state differ).
   * - 2
     - Minimum rows named the first of the tied states in table order and printed the least power. sky130 a221oi_1 at tt_025C_1v80 was named ``!A1&!A2&B1&B2&!C1`` at 276 fW, but that state leaks 277.3 fW and the least (275.8 fW) is ``A1&A2&B1&B2&!C1``. Seven rows on the two typical corners were wrong this way.
     - high
     - The row names the least simulated state with its own power and parts, and lists the states within the states bound beside it, nearest first. The shipped minimum is picked the same way.
     - ``minimum::tests::least_is_named_whatever_the_order_of_its_ties`` and ``tests/audit_verdict.rs`` ``least_state_is_named_with_its_own_value_in_either_order`` (3.90 and 4.00 pW given in both orders).
   * - 3
     - sg13g2 dllr_1 ships four groups with Q equal to Q_N (``RESET_B*!GATE_N*!D*!Q*!Q_N`` and three more) that hold in no state, and no finding named them. Two more groups hold only where the latch is transparent, and their rows said that clear or preset rule the state out while RESET_B is high.
     - medium
     - Every group that holds in no reachable state is a finding (group that never holds) with its cause: clear or preset asserted, the latch transparent, or an output named at a level its function never gives with the other pins of the ``when``. Its cost is the share a timer gives the ``when`` with each pin at one half, times its distance from ``cell_leakage_power``.
     - ``tests/audit_verdict.rs``: ``groups_that_never_hold_name_their_cause`` (``tests/cases/audit/latch.lib``, a latch written the way sg13g2 writes dllr_1), and ``tests/audit.rs`` ``group_for_a_state_that_clear_rules_out`` for clear. ``never_holds::tests`` and ``coverage::tests`` for the share and the cost.
   * - 4
     - sky130 decap_4 simulates 8.8e-47 W, and the audit printed an error of +3.7e36 % and proposed a ``cell_leakage_power`` of 8.758e-38.
     - medium
     - A state under the floor (1 fA times vdd) is numerical zero. It is reported with its shipped value as simulated under the floor, and kept out of every ratio, the unit-mismatch rule, the histogram and its median, the minimum vector and every cost.
     - ``findings::tests::floor_edges_on_both_sides`` and ``tests/audit_verdict.rs`` ``state_under_the_floor_is_numerical_zero`` (8.8e-47 W and 1.79 fW under the floor at 1.8 V, 1.81 fW not).
   * - 5
     - On the whole sg13g2 kit the report opened with six minimum-vector rows that change nothing in the file, while einvn_8's two missing disabled states ranked below them. 81 rows said the same "no pg_pin", 196 missing states stood one per row with no total per cell, the proposed ``cell_leakage_power`` was the mean of the covered states only (16 of 48 for sdfrbp_2), and a221oi_1's ``cell_leakage_power`` was printed as 158 against 151 pW where the fault is 157.856 against 157.365.
     - medium
     - The report has the two sections of the architecture. The first lists what is wrong in the file, one row per cell and kind with the total of its states, library-wide findings in one row, ranked by what OpenSTA's ``report_power`` misstates. The second gives each cell's least state with its parts beside all-zero for the designer. ``cell_leakage_power`` is judged where one group covers every state (a221oi_1, nor3_1 and nor3_2 on the whole sg13g2 kit at typ_1p20V_25C), and a table with missing states gets the mean over every state in its missing-state rows, and a pair of values is printed to the digits that show its difference.
     - ``tests/audit_verdict.rs``: ``report_has_the_owner_section_then_the_designer_section`` (``tests/cases/audit/two_sections.lib``). ``findings::tests::pairs_show_their_difference`` and ``cell_leakage::tests::mean_printed_to_the_digits_of_the_difference``. ``tests/audit.rs`` ``cell_leakage_power_off_the_mean`` (a complete table off its mean) and ``cell_leakage_power_of_an_incomplete_table_is_not_judged``.
   * - 6
     - ``acleak audit --kit sg13g2 --corner typ_1p20V_25C`` rewrote ``build/report/audit.md`` and the kit's histogram with that one corner.
     - low
     - The command writes the reports of the corners asked for, and each kit's histogram and the summary from every corner whose results are present, of both kits. A corner asked for still fails on missing or garbled results, and any other is left out with a warning.
     - ``tests/audit_verdict.rs``: ``narrowed_audit_keeps_every_corner_in_the_summary``.

Reader and writer
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The Liberty reader wanted a ``direction`` on every ``pin`` group, so ``pin `A_ADDR[0]` has no `direction``` stopped 155 files on this machine that OpenSTA reads (the sg13g2 and sky130 SRAM macros, the flow's ihp-sg13g2 files and the ASAP7 ``_FAKE`` multi-bit flip-flops). A cut expression (``three_state : "(TE_B &"``) was read without complaint and only refused later, per cell, by the characteriser.
     - medium
     - A pin inside a ``bus`` or ``bundle`` takes what its own group leaves out from the group around it, and every bit of the bus type and every member of the bundle becomes a pin, also where no ``pin`` group names it (``A_DIN[63:0]`` names 64). A ``bus_type`` with no ``type`` group is an error. Every ``function``, ``three_state``, leakage ``when`` and ``ff`` or ``latch`` expression is parsed where it is read, and a cut one stops the read with file and line. Gzipped files are read through flate2.
     - ``tests/liberty_read.rs``: ``every_installed_library_that_opensta_reads`` (267 files from PDK_ROOT and FLOW_HOME, 49 of them gzipped, each count fixed so a missing file fails), ``bus_and_bundle_pins_take_the_group_attributes``, ``bus_bit_without_direction_fails``, ``truncated_three_state_names_file_and_line`` and ``cut_expressions_fail_where_they_stand``. ``tests/three_state.rs`` ``garbled_three_state_is_refused_with_its_file``.
   * - 8
     - The shipped sg13g2 Liberty marks 11 cells ``dont_use : true``, and the written library dropped it on the 8 it writes (decap_4, decap_8, fill_1, 2, 4 and 8, sdfbbp_1, sighold), so a synthesis run on acleak's library was free to place them.
     - medium
     - The reader keeps each cell's steering attributes (``dont_use``, ``dont_touch``, ``dont_fault``, ``is_decap_cell``, ``is_filler_cell``, ``is_tap_cell`` and their kin) as written, and the writer takes the shipped library and writes them back as shipped. A written cell that the shipped library lacks is refused.
     - ``characterise::liberty::tests::steering_attributes_are_written_as_shipped`` and ``refuses_a_cell_the_shipped_library_lacks``. ``tests/cells.rs`` ``dont_use_cells_are_written_with_their_shipped_attributes`` (seven of the eight characterised and written at typ_1p20V_25C and read back).

Cases of the run probes
-----------------------

Probes ran acleak as a new user would, then broke it with bad input, signals and concurrent runs. The numbers follow the cases of the probes. Cases 4 and 7 of the bench and the header follow in their own table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two runs on sky130 tt_025C_1v80 with two cells each, started together, wrote in 5 of 7 trials a library of one cell from each run, and both exited 0. They shared the ``worker-N`` folders, and no result was checked against its job.
     - high
     - A run takes a ``flock`` on ``build/run/KIT/CORNER.lock`` for each corner before it simulates, and a second run stops naming the holder's pid. A lock whose holder has ended is taken over with a message. Every run works in its own ``build/run/KIT/CORNER/RUN/`` folder, and a result that names another run, worker, kit or corner is refused.
     - ``tests/runs.rs``: ``second_run_on_a_held_corner_stops_naming_the_holder`` and ``stale_lock_is_taken_over_and_named``. ``run::tests::a_result_of_another_run_or_worker_is_refused``, and ``merge_names_every_missing_job_and_keeps_the_published_library`` for a foreign result in a merge.
   * - 2
     - A check that failed before any simulation deleted earlier output: ``--cell nand3_l`` emptied an 81-cell sg13g2 library, an empty ``PDK_ROOT`` removed 6 libraries and 7 results files, a damaged shipped Liberty removed its corner, and ``--corner bogus_corner`` after tt simulated tt and then removed it.
     - high
     - Every input of every corner, the cell names among them, is read and checked before anything under the output tree is touched. A corner is published only when it is complete, each file written beside its place and renamed, and a failed corner keeps its run folder with ``failed.txt``. The step that removed outputs on failure is gone.
     - ``tests/runs.rs``: ``typo_in_a_cell_keeps_the_earlier_outputs``, ``empty_pdk_root_keeps_the_earlier_outputs``, ``damaged_shipped_liberty_keeps_the_earlier_outputs`` and ``bogus_second_corner_stops_the_run_before_the_first_is_simulated``, each with a planted library, results file and audit left byte-identical and no run folder made. ``tests/bad_input.rs``: ``failed_run_keeps_the_earlier_library``.
   * - 3
     - SIGINT during the second corner exited 130 without the summary of the first, and deleted the second corner's library while its results stayed. After SIGKILL of the main process the workers ran on under PID 1, and one wrote its result later.
     - high
     - Workers start with ``PR_SET_PDEATHSIG`` (SIGKILL) in the main process's group. SIGINT and SIGTERM kill the workers, print the corners already published and exit with 130 or 143, and each corner's summary is printed as soon as it is published.
     - ``tests/runs.rs``: ``sigint_stops_the_workers_and_publishes_nothing``, ``sigterm_stops_the_run_too`` and ``sigkill_of_the_main_process_leaves_no_worker``, each checking that no worker process is left.
   * - 5
     - After ``--all``, ``--cell nand3_1`` cut the typ library from 81 cells to 1 with exit 0, and a whole-kit run wrote into the sample library that signoff compares.
     - high
     - Results are kept per cell and merged, and the library is written from the whole set. ``--fresh`` starts a corner from nothing. The sample writes under ``build/``, ``--all`` under ``build/all/`` and ``--out DIR`` elsewhere. Every job and result carries a fingerprint of its inputs, the worker checks it before loading the models, and a run or merge refuses to keep cells from other inputs, naming them.
     - ``tests/runs.rs``: ``cell_run_keeps_the_other_cells_and_fresh_drops_them``, ``a_typo_after_a_larger_run_keeps_its_library``, ``every_selection_has_its_own_tree``, ``cell_run_refuses_results_from_a_changed_model_card`` and ``worker_refuses_a_job_whose_inputs_changed``. ``commands::characterise::tests::cells_run_again_keep_their_place_and_new_ones_follow_in_either_order``, ``kept_cells_from_other_inputs_are_named``, ``each_selection_has_its_tree``, and ``job::tests::nested_model_files_are_hashed_and_a_change_is_named``.
   * - 6
     - A merge that wrote nothing still deleted the corner's library and results, and after a killed job it named one missing job per call, so the README's ``merge > again.txt`` loop could not recover. A plan whose only cell was unknown exited 0.
     - medium
     - A merge names every missing, garbled, foreign or stale job at once and prints every command to run again, and it touches no published output until it writes. A plan stops on an unknown cell and on a corner with no cell to run.
     - ``tests/runs.rs``: ``merge_names_every_missing_job_and_keeps_the_published_library`` and ``plan_of_an_unknown_cell_fails``. ``tests/plan_merge.rs``: ``missing_or_garbled_result_fails_naming_the_job``.
   * - 7
     - A log got a line only when a group ended, with nothing for 95 to 383 s at the start of an ``--all`` run. The summary said "82 cells on 2 workers" and then "workers 13". ``-j 0`` ran as ``-j 1``, and characterise did not say where the audit and histograms were.
     - low
     - The progress line is printed every five seconds while the run waits on its workers. The summary gives the groups and the worker processes with the most run at once, ``-j 0`` is refused, and each corner prints its audit and histogram files.
     - ``run::tests::a_log_line_is_due_every_five_seconds`` (4.999 s not due, 5 s due). ``tests/runs.rs``: ``zero_workers_is_refused``.
   * - 8
     - The README's GNU parallel example had never run.
     - medium
     - ``.ci/run`` installs the distribution's ``parallel`` package, and a test runs the example with one job killed.
     - ``tests/runs.rs``: ``gnu_parallel_with_a_killed_job_writes_what_characterise_writes`` (plan, parallel, a job killed before it writes, merge, parallel of the printed commands, merge, and the library equal to that of characterise for the same four sg13g2 cells). It fails when ``parallel`` is missing.
   * - 9
     - The kit spinit, copied as ``.spiceinit`` where acleak starts, sets ``ngbehavior=hsa`` and moves sky130 ss and ff states, outside the fingerprint.
     - low
     - Method and README name ngspice's default mode for every figure.
     - No test, because only documents changed.


Header and bench
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Case
     - Severity
     - Fix
     - Covered by
   * - 4
     - A shipped sg13g2 header with ``operating_conditions`` voltage 12 (``nom_voltage : 1.2``, name ``1p20V``) was simulated at 12 V with exit 0, and in sky130 ``nom_voltage : 18`` was written into a library simulated at 1.8 V.
     - high
     - The kit file names where the header writes the corner (``[header] pvt_name``, the library name on both kits) and the primary power rail of ``voltage_map``. Of the ``operating_conditions`` voltage, ``nom_voltage``, the rail's ``voltage_map`` entry and the voltage in that name, every one the header has must agree to 1 mV, the temperatures likewise to 0.1 °C, and at least two of each must be present. Otherwise the corner is refused with every value it read. sg13g2 has no ``voltage_map`` and still has three voltage sources.
     - ``tests/corner_header.rs``: ``every_shipped_header_agrees_with_itself``, ``sg13g2_typical_header_passes_without_voltage_map``, ``operating_voltage_of_12_is_refused``, ``sky130_nom_voltage_of_18_is_refused``, ``voltage_just_past_and_just_inside_1_mv`` (1.1 mV past, 0.9 mV inside), ``temperature_just_past_and_just_inside_a_tenth``, ``a_single_voltage_or_temperature_is_refused`` and ``voltage_map_without_the_power_rail_is_refused``, on headers in ``tests/cases/header/``.
   * - 7
     - ``acleak verify states`` printed "past bound: 1 of 66" and exited 0 unless ``--max-ratio`` was given, and ``verify states --kit sg13g2`` stopped with "no corner" where every other command takes the kit's corners.
     - medium
     - Any state past its bound fails the bench, and ``--max-ratio`` can only tighten the bound (above 0 and at most 1). With ``--kit`` and neither ``--corner`` nor ``SIGNOFF_CORNER``, the bench runs at every corner of the kit file, each in turn, and fails if any corner fails. Under signoff, where ``SIGNOFF_CORNER`` is set, it runs the one corner as before, and without ``--max-ratio`` it leaves the worst ratio to the ``states_worst_ratio`` row (at most 1), because a bench that exits non-zero gives that row no value and the ``leakage_x1000_states`` fault could no longer show the row failing.
     - ``tests/verify_states.rs``: ``value_past_its_bound_fails_without_max_ratio``, ``max_ratio_above_the_bound_is_refused``, ``kit_run_takes_the_kit_corners``, ``kit_run_without_corner_checks_every_corner``, ``kit_mode_takes_every_corner_and_needs_a_known_kit`` and ``past_bound_line_precedes_the_failure``. The ``[[fault]]`` entries of ``signoff/sg13g2.toml`` and ``signoff/sky130hd.toml``.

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
   * - 1
     - The split closure was a test and not a rule. ``closure_error`` was called only from tests, so a run wrote any residual between the parts and P without a word.
     - medium
     - The worker and the stored sweep close every split on P as they accept the state. A state whose parts miss P by more than 0.1 % carries the message with both figures and the gap in its results (``split.closure``), and the corner's summary and log name it. The bound lives in ``src/limits.rs``.
     - ``limits::tests::closure_just_past_the_limit`` (0.0999 % passes, 0.101 % is reported with its figure), ``results::split::tests::a_closed_split_carries_the_figure_past_the_limit``, ``commands::characterise::tests::a_split_past_its_closure_is_named_with_the_figure`` (of two states, just inside and just past, only the second is named), and ``tests/split.rs``, which checks that the run's own closure equals the judgement for every state of both kits.
   * - 2
     - Claims that were not true. The states bench said that it shared nothing with the characteriser, while it read through the Liberty reader and wrote the tt_100C_1v80 library through the characteriser's writer. The bench's matcher said that it kept two medians apart, while the audit took the bench's own error and median. The hand-computed histogram table held five states, so a median wrong for even counts passed.
     - medium
     - The bench keeps its own bound, ratio, error and median, and its module comment names what it shares: the Liberty reader, the deck templates, the size bounds and the paths of the results. The audit takes its error and median from ``src/limits.rs``. At a corner without a library, ``characterise`` writes the library beside the corner's report, and the bench and the decoder study read that file. The histogram table holds six states, and its middle two are one understated and one overstated.
     - ``histogram::tests::six_states_by_hand`` (median 50 %, where the upper middle gives 60 % and a signed median 35 %), ``limits::tests::median_of_odd_and_even_counts_in_both_orders``, and the ``reader_unit_arcs`` fault of ``signoff/sg13g2.toml``: ``tests/faults/reader_unit.patch`` makes the shared reader take every leakage unit 1000 times too small. At sg13g2 typ_1p20V_25C the written values then stand 1000 times too high in a ``1pW`` file while the bench's worst ratio stays at 0.0009 (its kit median moves to 99.9 %, because it reads the shipped file through the same reader), and signoff's own leakage items fail on the written library. ``tests/faults.rs`` ``a_fault_in_the_shared_reader_is_judged_by_signoffs_own_items`` keeps the entry on the reader.
   * - 3
     - Tests that could not fail. The latch tests and the typical states tests asserted a worst ratio of at most 1 after giving the bench ``max_ratio = 1``, which already fails inside the bench. The two typical states tests read the committed samples under ``liberty/``, so they passed with the characteriser removed. ``seventeen_large_cells_written_in_one_run`` writes 16 cells. ``floating_outputs_audit_cleanly`` passed before the fix it was written with.
     - medium
     - The typical states tests characterise the kit's sample into a scratch project, and bench that library. Whether the committed samples equal a fresh run is signoff's ``rebuilt`` check and is not repeated here. The bench runs without ``max_ratio`` in these tests, and every state is held to 5 % of its reference or 1 fA times vdd, worked out in the test from the two powers. The large-cell test is named for the 16 cells it writes and the one it refuses, and it checks both counts and the refused cell's name. The floating-output test checks that Z really floats off both rails in its results and that every state keeps its own group and shipped value.
     - ``tests/written_states.rs`` ``sg13g2_typical`` and ``sky130hd_typical``, and ``tests/latches.rs`` ``sky130_dlrtp_1_at_typical`` and ``sg13g2_dllrq_1_at_typical``: each fails with the ``leakage_x1000`` fault patch applied, naming the first state past its bound. ``tests/residual.rs`` ``sixteen_large_cells_written_and_the_multi_supply_one_refused`` fails when the source-current sum refuses a state above 1 fA. ``tests/audit.rs`` ``floating_outputs_audit_cleanly`` fails when the audit reads a floating output as a level, and when the results put Z on a rail.
   * - 4
     - Bounds without a case just past them. Liberty group nesting (256) was tested only at 100 000 levels, the truth table (24 variables) only at 25, the expression depth (256) for negations only, and the largest value the bench reads as solved (1e30) not at all, and it refused 1e30 itself. The states bench stopped at 16 inputs and the audit at 20, so the audit took cells that the bench could not check.
     - medium
     - These five bounds live once in ``src/limits.rs`` and are imported where they are used. The audit and the bench share one input bound of 16, because the bench simulates every state that the audit judges, and the characteriser refuses a wider cell before simulation (``run::tests::inputs_at_the_limit_and_one_past``). A value of exactly 1e30 is read as solved.
     - ``tests/limits.rs``: ``group_nesting_at_the_limit_and_one_past``, ``expression_depth_at_the_limit_and_one_past``, ``truth_table_at_the_limit_and_one_past``, ``states_bench_inputs_at_the_limit_and_one_past``, ``audit_inputs_at_the_limit_and_one_past`` and ``largest_solved_value_at_the_limit_and_one_past``. Each passes at the bound and fails one past it with an error that names the bound (the expression depth for negations, chains and parentheses alike), and each failed with its comparison moved by one.
   * - 5
     - Documents that did not name their runs. Results opened with one commit and cited ten others, several sections came from commits older than the change of P that moved states by up to 0.74 %, medians were given from several runs without naming each, and seven sections named no commit. Method and Results told the history of old commits.
     - medium
     - ``scripts/results.sh`` runs every figure of Results again on one commit, in a scratch project of its own, and writes a report with one block per section headed by the commit, the core count and the load average. Results names that run once per section, and a figure that changed between runs is given with both. Method keeps the design and today's rules, with a sentence of history only where it is the reason for a choice.
     - The run of ``scripts/results.sh`` on b1b819d, named in every section of Results. There is no test, because the figures are measurements.
   * - 6
     - Comments that restated the code. About 6 % of the comments in ``src/`` were bare labels, and about a quarter said again what the line below said.
     - low
     - Every file of ``src/`` was read again for its comments alone. Comments that restate their item are gone, labels stand over the steps of long functions, and hazards stay as plain sentences (OpenMP threads, absolute paths in job files, non-ASCII bytes, the alters that ``reset`` drops, a failed run repeated cell by cell). Counted as one line of two to five words with no period, labels went from 16 % to 75 % of the plain comments and from 4 % to 49 % of the doc comments. The doc comments that clap prints as ``--help`` were left as they were, and most of the others give a rule or a unit that a label would lose.
     - No test, because style is not checked in CI. The change touched comment and blank lines only, which a check of its diff showed line by line.
   * - Layout
     - One judgement in several places and an import circle. The characterise run called the audit, the audit took the states bound, error and median from the states bench, and the bench wrote Liberty through the characteriser. The gmin ladder and its acceptance were written in the worker and in the stored sweep.
     - medium
     - The modules follow the layout table of the method (Layout). ``src/commands/`` orders the steps of each command and calls the audit after a run, ``src/results.rs`` holds the typed results, and ``src/limits.rs`` holds the states bound, one gmin ladder with one acceptance, the split closure, the error and the median. The fresh sample matched the sample before the move in every figure of all 494 states (``scripts/compare_results.py``, 1e-9 relative), and the audit reports and libraries were byte-identical.
     - ``tests/layout.rs`` ``no_module_imports_one_above_it``, and ``an_import_upward_or_across_is_found``, which holds an import one row up, one across a row, one to a module outside the table and a judgement of ``limits`` in the bench, each found.
   * - Sequential
     - The meaning of a flip-flop or latch group was decoded in four places. The stored plan of the characteriser, the states bench (which kept a latch's enable in a field named ``clocked_on``), the audit's matcher and its never-holds causes, and the bench's shipped matcher each read clear, preset, ``clear_preset_var1`` and the latch's transparency from the strings again. None read ``clear_preset_var2``, so each took the inverted variable as the complement even where clear and preset together leave both low. The matcher of shipped ``when`` groups to states was written twice, once for the audit and once for the bench.
     - medium
     - ``src/liberty/sequential.rs`` holds one typed model with every expression parsed once. It gives the clock or enable pin, what clear and preset force (``clear_preset_var1`` L, H or N, with T, X or none an error where both are asserted), the level of each variable (``clear_preset_var2`` where both are asserted), whether an open latch holds a value, and the reason a value cannot sit in the cell. A missing ``clocked_on``, ``next_state``, ``enable`` or ``data_in`` and a garbled expression fail when the model is built. ``liberty::cover`` is the one matcher, and the bench's shipped side is a thin layer over it that adds the unit. Because the characteriser and the bench now share this model, a wrong reachable state would pass both. The model's own tests list the states by hand for that reason, and signoff re-simulates the written states. On the sample, the results of every corner agree state by state with those of the commit before (only the log path and fingerprint differ), the libraries and the audit reports are byte-identical, and the bench gives the same figures.
     - ``src/liberty/sequential.rs`` tests ``flop_with_clear_holds_only_low_while_cleared``, ``flop_with_preset_holds_only_high_while_preset``, ``clear_and_preset_together_follow_their_variables``, ``open_latch_holds_what_data_in_gives``, ``latch_clear_wins_over_the_open_latch``, ``missing_trigger_or_data_fails``, ``garbled_expression_fails``, ``trigger_must_be_one_pin`` and ``a_cell_with_both_groups_fails``. ``src/liberty/cover.rs`` tests ``outputs_follow_both_variables_with_clear_and_preset_asserted``, ``a_state_where_the_inverted_variable_is_unknown_fails``, ``a_state_without_its_stored_value_reads_no_variable`` and ``a_garbled_group_fails_with_its_line``, and ``src/characterise/stored.rs`` ``clear_and_preset_together_need_their_variable``, which refuses a capacitance side that moves ``Q_N``. Each failed with one of these scratch changes: the variables taken as complements, clear and preset swapped, no open latch, a missing expression read as true, N read as L, a garbled expression read as false, a trigger of several pins read as its first pin, a cell with both groups read as a flop, or a state without its stored value read as low. A fault in the matcher (output levels inverted) fails 18 tests of ``tests/audit.rs`` and three of ``tests/verify_states.rs`` together.
