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
     - Convergence is judged by ngspice's own status (a usable new plot, no error or failed stepping) and by the gmin check. abstol stays fixed and off the ladder. The current sum is only a sanity check against 1 fA or 0.1 % of the largest current.
     - ``tests/convergence.rs``: ``low_state_accepted_at_the_tight_rung`` (accepted at 1e-18) and ``non_converging_state_is_rejected`` (a cell with no operating point fails on every rung and gives no number). ``sweep::tests::current_sum_limits`` tests the sanity check at its limits.
   * - 2
     - ``reset`` puts options set by command back to their defaults, so gmin falls back to 1e-12 and that state reads 3.37 pW instead of 58 fW.
     - high
     - The deck carries ``.option`` lines, and the options are issued again before every ``.op``. The gmin in effect is recorded with each state.
     - ``tests/reset.rs``: ``state_reads_the_same_after_reset``. The same test reads the state at gmin 1e-12 and shows that it moves by more than ten times.
   * - 3
     - tt_100C_1v80 nand3_1 ``A&B&C`` ships 68 times the simulated value, which is under a 100 % bound when measured against the shipped value.
     - high
     - Errors are measured against the simulated value.
     - Not built yet: ``acleak:audit`` and ``acleak:histogram``.
   * - 4
     - A corner that misses the kit median and is taken out of the configuration is never measured again, and a pending row under a signoff key covers nothing.
     - high
     - The corner keeps its ``[[corner]]`` without ``lib`` and the benches print its figures under unbound names.
     - Not built yet: ``acleak:states-bench`` and ``acleak:corners:sky130hd``.
   * - 5
     - At ss_n40C_1v28 every nand3_1 state lies under the floor, so a reference ``.op`` that failed and printed zero or an old value passes. ``ngspice -b`` exits 0 after a failed ``.op``.
     - medium
     - The states check reads its log per state (its own plot, no error or stepping line, outputs at their rails) and fails when it compared nothing.
     - ``tests/verify_states.rs`` for ``acleak verify states``: a state that cannot converge, an output off its rail and a garbled header each fail it. As a signoff bench it is not built yet: ``acleak:states-bench``.
   * - 6
     - signoff refuses a command bench that never reads ``$SIGNOFF_NETLIST``, and a decoder study at one corner prints nothing at the others.
     - medium
     - The kit median is computed inside the states bench, and the decoder study runs at every written corner.
     - Not built yet: ``acleak:states-bench`` and ``acleak:decoder-study``.
   * - 7
     - Doubling the bottom NMOS length of sg13g2 nand3_1 moves every state with C high, so one worst figure fails whatever happens on the named state.
     - medium
     - The states bench prints a line per state, and each fault entry names its states.
     - Not built yet: the three ``acleak:fault:*`` rows.
   * - 8
     - The sky130 100 °C corners miss the kit median by far (4529 % at tt_100C_1v80).
     - medium
     - CI runs tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95, and tt_100C_1v80 as a corner expected to be left out.
     - Not built yet: ``acleak:corners:sky130hd``.
   * - 9
     - At sg13g2 nand3_1 ``!A&!B&!C`` the gate part is 64.5 of 66.7 pW, so the second method of the split cannot see a wrong subthreshold part.
     - medium
     - The split is checked at ``A&B&C``, both parts within 10 %.
     - Not built yet: ``acleak:split``.
   * - 10
     - At sky130 ss_100C_1v60 a221oi_1 ships 121 to 3300 times the simulated values with a correct unit.
     - medium
     - A unit mismatch needs one shared factor near a power of 1000 that brings the states within bound.
     - Not built yet: ``acleak:audit``.
   * - 11
     - At ss_n40C_1v28 nand3_1 two states lie 0.05 % under all-zero, and which one is named depends on enumeration order.
     - medium
     - Another vector is named only below the states bound, and states within it form a tied set.
     - Not built yet: ``acleak:audit``.
   * - 12
     - ``report_power`` prints three significant digits, up to 0.18 % off.
     - low
     - Read ``report_power -digits 8``.
     - Not built yet: ``acleak:decoder-study``.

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
     - Not built yet. The rule stands in the ``acleak:corners:sky130hd`` row: tt_100C_1v80 is to run as an audit case that promises no library.
   * - 2
     - The 1 pA floor lets a doubled or zeroed table pass at cold corners, and calls every cold state tied.
     - ``acleak characterise --kit sky130hd --corner ss_n40C_1v60 --cell nand3_1``: the states lie between 16 fW and 1.28 pW, all under the 1.6 pW floor. The case holds.
     - The gmin check of the sweep now uses 1 fA times the supply voltage (``sweep::tests::gmin_limits``). The states bench floor and the minimum-vector rule are not built yet, and the rule stands in the ``acleak:states-bench`` row.
   * - 3
     - One cell that fails to converge, or that makes ngspice exit, loses every cell of its worker.
     - ``tests/convergence.rs``: ``broken_cell_fails_alone_and_spares_its_group`` runs sg13g2 inv_1, nand2_1 and nor2_1 in one worker, with nand2_1 given an input that has no operating point. In the shared deck every cell of the group fails, so the case holds for the plan.
     - Fixed. A group with a failed cell or a dead worker is split, and each open cell runs again alone. Only nand2_1 fails, and inv_1 and nor2_1 are written.
   * - 4
     - The decoder gate is drawn at random and never checks 7 of the 32 vectors.
     - Not simulated, since the decoder study is not built.
     - Not built yet. The rule stands in the ``acleak:decoder-study`` row: the bench gates on all 32 vectors and the draw of 25 serves the ranking only.
