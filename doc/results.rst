Results
=======

Apart from the earlier runs named for comparison, every figure below comes from one run of ``scripts/results.sh``, which builds acleak, copies the kits, decks, scripts and cases into a scratch project of its own, runs each command there, and writes a plain-text report with one block per section of this document, headed by the commit, the core count and the load average. The run was ``scripts/results.sh REPORT 6`` on commit ``b1b819d`` in a clean clone, where 6 is the ``-j`` of the runs that take one. Each section names the run and the commands of its block, with the one-minute load average at the start of the block. The machine has 8 cores, ngspice 45 and the installed kits under ``PDK_ROOT``. Other work shared the cores during the whole run, and the load averages of the block headers lie between 2.9 and 7.7, so every time is an upper bound for an idle machine.

The figures that this document gave before came from ``scripts/results.sh REPORT 4`` on commit ``b08cdda``, from before the move to the present module layout (Method, Layout). Where a figure of that run differs from this one, it follows in parentheses. The leakage of every state, the ratios, medians and ranks, and the capacitances given here agree between the two runs. The differences are times and memory, which moved with the load and the worker count, the model loads of the scaling runs, and one count of the audit, whose rule for cell_leakage_power changed in between.

Characterisation of the sample
------------------------------

The sample is the cells of each kit file at its corners: eight sky130_fd_sc_hd cells at four corners and seven sg13g2_stdcell cells at three. The run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, at a load average of 5.4, was::

    taskset -c 0,1 /usr/bin/time acleak characterise --kit KIT -j 2 --out DIR
    /usr/bin/time acleak characterise -j 6
    /usr/bin/time acleak characterise -j 1 --out DIR

The wall time of each corner is the one the command prints. The run on ``b08cdda`` took ``-j 4`` in place of ``-j 6`` at a load average of 7 to 20, and its figures follow in parentheses. With ``-j 2``, ``-j 4`` and ``-j 6`` each corner ran six sky130 or five sg13g2 worker processes, with one model load each, and with ``-j 1`` four.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - ``-j 2`` on two cores
     - ``-j 6`` (``-j 4``)
     - ``-j 1``
     - Largest worker, ``-j 6``
   * - sky130hd tt_025C_1v80
     - 4.3 s (5.8 s)
     - 3.1 s (4.0 s)
     - 6.8 s (10.9 s)
     - 55 MB
   * - sky130hd ss_n40C_1v60
     - 4.3 s (6.6 s)
     - 4.0 s (4.9 s)
     - 8.4 s (13.5 s)
     - 55 MB
   * - sky130hd ff_n40C_1v95
     - 5.3 s (8.4 s)
     - 4.0 s (6.8 s)
     - 9.8 s (15.4 s)
     - 55 MB
   * - sky130hd tt_100C_1v80 (no library)
     - 4.6 s (5.9 s)
     - 4.1 s (5.0 s)
     - 8.5 s (10.6 s)
     - 55 MB
   * - sg13g2 typ_1p20V_25C
     - 4.2 s (5.8 s)
     - 4.4 s
     - 8.4 s (11.7 s)
     - 19 MB
   * - sg13g2 slow_1p08V_125C
     - 5.8 s (5.5 s)
     - 3.9 s (5.3 s)
     - 8.8 s (12.4 s)
     - 18 MB (19 MB)
   * - sg13g2 fast_1p65V_m40C
     - 5.5 s (4.2 s)
     - 4.4 s (7.3 s)
     - 8.7 s (12.8 s)
     - 18 MB (19 MB)

The whole sample took 29.8 s with ``-j 6`` (39.7 s with ``-j 4``) and 60.9 s with ``-j 1`` (89.4 s), and on two cores sky130hd took 20.0 s (28.6 s) and sg13g2 15.6 s. With ``-j 1`` the largest sky130 worker holds four cells and peaks at 64 MB, or 65 MB at ff_n40C_1v95 (64 MB). GNU time gives 241 MB for the largest process with ``-j 6`` and with ``-j 1``, and that is the main one, since no worker passes 65 MB.

``scripts/compare_sample.py`` compares each state and pin of two libraries. Against the committed samples under ``liberty/`` the ``-j 6`` libraries agree in every state to 0.0000 %, and in every pin within 0.01 % but sg13g2 nor2_1 A at fast_1p65V_m40C (0.44 %). Between ``-j 1`` and ``-j 6`` the largest state change is 0.0003 % (sky130hd ebufn_2 ``!A&TE_B`` at tt_025C_1v80), and the largest pin change 0.73 % (sg13g2 nor2_1 A at typ_1p20V_25C), because cells that share a deck share its time steps (Method, Pin capacitance).

The split of every state closes against P within 3.5e-5 of P (sg13g2 inv_1 ``!A`` at typ_1p20V_25C), and on sky130 within 3.1e-5 (nand2_1 ``A&!B`` at ff_n40C_1v95).

Written states against batch ngspice
------------------------------------

``acleak verify states --kit KIT -j 6`` checks every state of acleak's library at each corner of the kit file against a batch ``ngspice -b`` ``.op`` on the kit's plain netlist, and scores the kit's shipped Liberty against the same states. Outside signoff it writes its own model header from the kit's model section and the corner's temperature. The bound of a state is 5 % of the reference or 1 fA times the supply voltage, whichever is larger. The kit median is the median magnitude of (shipped minus acleak) divided by acleak over the states that exactly one shipped group covers, which was every state at every corner. The figures are from the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d`` after the sample run above, at a load average of 3.4. The run on ``b08cdda`` (``-j 4``, at a load average of about 20) gave the same figures but for the time, which follows in parentheses. No state was past its bound, and none had a value of exactly zero.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - States
     - Worst ratio
     - Worst state
     - Kit median
     - Under 1 pA times vdd
     - Time
   * - sky130hd tt_025C_1v80
     - 74
     - 0.0001
     - dfrtp_1 ``RESET_B&CLK&!D&!Q``
     - 32.0 %
     - 31
     - 4.7 s (8.7 s)
   * - sky130hd ss_n40C_1v60
     - 74
     - 0.0004
     - a221oi_1 ``A1&A2&B1&!B2&!C1``
     - 28.6 %
     - 62
     - 7.0 s (9.6 s)
   * - sky130hd ff_n40C_1v95
     - 74
     - 0.0001
     - nor2_1 ``A&!B``
     - 37.4 %
     - 31
     - 7.5 s (9.7 s)
   * - sky130hd tt_100C_1v80 (no library)
     - 74
     - 0.0012
     - dfrtp_1 ``RESET_B&!CLK&D&Q``
     - 4867 %
     - 5
     - 8.5 s (7.0 s)
   * - sg13g2 typ_1p20V_25C
     - 66
     - 0.0009
     - dfrbpq_1 ``!CLK&!D&RESET_B&Q``
     - 4.42 %
     - 0
     - 4.9 s
   * - sg13g2 slow_1p08V_125C
     - 66
     - 0.0001
     - a221oi_1 ``!A1&A2&B1&B2&!C1``
     - 1.16 %
     - 0
     - 3.6 s (4.7 s)
   * - sg13g2 fast_1p65V_m40C
     - 66
     - 0.0001
     - a221oi_1 ``!A1&!A2&!B1&!B2&C1``
     - 1.08 %
     - 0
     - 4.4 s (5.6 s)

At tt_100C_1v80 the kit file writes no library, so the bench builds acleak's Liberty from the results of that corner and prints ``left_out_worst_ratio`` and ``left_out_kit_median_pct``. The column of states under 1 pA times vdd shows why the specification's 1 pA floor is not used for the bound: 62 of the 74 sky130 states at ss_n40C_1v60 lie under it, so a doubled or zeroed table would pass there.

Audit of the shipped tables
---------------------------

The audit runs at the end of each corner of the sample run with ``-j 6`` (Characterisation of the sample), in the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``. ``acleak audit`` over the same results then wrote the same reports, file for file. The median is that of the error magnitude over every shipped state that one group covers, against our simulated value, and is the kit median of the states bench. Every figure of this section is also that of the run on ``b08cdda``.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - States
     - Median error
     - Out of bound
     - Minimum vector
     - cell_leakage_power not the mean
     - No pg_pin
   * - sky130hd tt_025C_1v80
     - 74
     - 32.0 %
     - 30
     - 4
     - 0
     - 0
   * - sky130hd ss_n40C_1v60
     - 74
     - 28.6 %
     - 28
     - 2
     - 0
     - 0
   * - sky130hd ff_n40C_1v95
     - 74
     - 37.4 %
     - 33
     - 2
     - 0
     - 0
   * - sky130hd tt_100C_1v80 (no library)
     - 74
     - 4867 %
     - 68
     - 6
     - 0
     - 0
   * - sg13g2 typ_1p20V_25C
     - 66
     - 4.42 %
     - 0
     - 5
     - 1
     - the library
   * - sg13g2 slow_1p08V_125C
     - 66
     - 1.16 %
     - 0
     - 3
     - 1
     - the library
   * - sg13g2 fast_1p65V_m40C
     - 66
     - 1.08 %
     - 2
     - 4
     - 1
     - the library

No corner of the sample has a missing or duplicated state, a group that never holds, a wrong ``related_pg_pin``, a unit mismatch or a state under the floor. Over its three written corners the sky130hd median is 37.3 % (222 states) and the sg13g2 median 1.7 % (198 states). The audit judges cell_leakage_power only where one group covers every state (Method, Audit of the shipped tables). Its finding on sg13g2 is a221oi_1 at every corner, whose 27 groups cover its 32 states with one group over six of them. The shipped value is the mean of the 27 groups, while the mean over the 32 states is 157.365 at typ_1p20V_25C, 563.6 at slow_1p08V_125C and 1954 at fast_1p65V_m40C. OpenSTA's ``report_power`` uses the value in no state, because a group holds in every state.

These sample cells leak least at a vector other than all-zero, by more than the states bound (tied states within the bound in parentheses):

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Cells and their least states
   * - sky130hd tt_025C_1v80
     - a221oi_1 ``A1&A2&B1&B2&!C1`` (and the three other states of A1 and A2 with B1, B2 high and C1 low), nor2_1 ``A&!B``, ebufn_2 ``!A&TE_B``, dfrtp_1 ``!RESET_B&CLK&!D&!Q`` (``RESET_B&CLK&!D&!Q``)
   * - sky130hd ss_n40C_1v60
     - ebufn_2 ``A&!TE_B``, dfrtp_1 ``RESET_B&CLK&!D&!Q`` (``!RESET_B&CLK&!D&!Q``)
   * - sky130hd ff_n40C_1v95
     - ebufn_2 ``A&!TE_B`` (``!A&TE_B``), dfrtp_1 ``!RESET_B&CLK&!D&!Q`` (``RESET_B&CLK&!D&!Q``, ``RESET_B&CLK&!D&Q``)
   * - sky130hd tt_100C_1v80
     - a221oi_1 ``A1&A2&B1&B2&!C1``, mux2i_1 ``!A0&!A1&S`` (``A0&A1&S``), inv_1 ``A``, nor2_1 ``A&B``, ebufn_2 ``!A&TE_B``, dfrtp_1 ``!RESET_B&CLK&!D&!Q``
   * - sg13g2 typ_1p20V_25C
     - nand3_1 ``A&B&!C``, a221oi_1 ``A1&A2&!B1&!B2&C1``, nand2_1 ``A&!B``, nor2_1 ``A&B``, ebufn_2 ``!A&TE_B``
   * - sg13g2 slow_1p08V_125C
     - nor2_1 ``A&B``, ebufn_2 ``!A&TE_B``, dfrbpq_1 ``CLK&!D&!RESET_B&!Q`` (``CLK&D&!RESET_B&!Q``)
   * - sg13g2 fast_1p65V_m40C
     - nand3_1 ``A&B&!C``, a221oi_1 ``A1&!A2&B1&!B2&!C1``, nand2_1 ``A&!B``, ebufn_2 ``!A&TE_B``

At tt_100C_1v80 the audit compares each state with tt_025C_1v80. The shipped ``A&B&C`` of nand3_1 grows from 7.21 pW to 2.64 nW (366 times) and our value from 8.17 pW to 38.7 pW (4.7 times), with the n-well current at 4.53 pA at both temperatures. In 51 of the 74 states the n-well delivers more than half of the power at 25 °C. In those states the tables grow 345 times at the median and the models 4.7 times, while the power outside the n-well grows 1183 times and the n-well current changes by a factor of 1.004. In the other 23 states the tables grow 81 times and the models 62 times. The gap therefore lies in how the n-well current changes with temperature, and these runs cannot tell whether the tables or the models' well terms are wrong.

Decoder study
-------------

``acleak decoder`` maps ``tests/cases/decoder4to16.v`` onto acleak's Liberty of every written corner (28 instances on both kits: 4 inv_1, 4 nand2_1, 4 nand3_1 and 16 nor2_1) and takes the leakage of each of the 32 vectors three ways. We sum the table state of every instance, we read OpenSTA's ``report_power -digits 8`` with every instance input pin at a static probability of exactly 0 or 1, and we run a flat ngspice ``.op`` of the kit's subcircuits. acleak's Liberty has no timing arcs, so OpenSTA cannot carry a probability through a cell, and the script sets every instance input pin itself. The figures come from ``taskset -c 0,1 /usr/bin/time acleak decoder`` on the libraries of the sample run, in the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, and the ranks from each corner's ``decoder.md``. The figures and ranks of the first table are also those of the run on ``b08cdda``.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - OpenSTA against flat, worst of 32
     - Table sum against OpenSTA, worst of 32
     - Least of the 25 ranked
     - Rank of all-zero
     - Rank of all-one
   * - sky130hd tt_025C_1v80
     - 0.030 %
     - under 0.0001 %
     - EN=0 A=1100
     - 8
     - 9
   * - sky130hd ss_n40C_1v60
     - 0.28 %
     - under 0.0001 %
     - EN=0 A=1100
     - 7
     - 10
   * - sky130hd ff_n40C_1v95
     - 0.006 %
     - under 0.0001 %
     - EN=0 A=1100
     - 7
     - 10
   * - sg13g2 typ_1p20V_25C
     - 0.0001 %
     - under 0.0001 %
     - EN=0 A=1100
     - 4
     - 17
   * - sg13g2 slow_1p08V_125C
     - 0.0004 %
     - under 0.0001 %
     - EN=0 A=0000
     - 1
     - 25
   * - sg13g2 fast_1p65V_m40C
     - 0.0004 %
     - under 0.0001 %
     - EN=1 A=0000
     - 14
     - 12

Without header or footer switches the least-leakage vector is not one of the paper's. On sky130 it is EN=0 A=1100 at every written corner, with all-zero 4.0 % and all-one 2.6 % below the mean of the other 24 at tt_025C_1v80. On sg13g2 at typ_1p20V_25C it is also EN=0 A=1100, and all-zero lands fourth at 5.6 % below the mean while all-one lies 3.4 % above it. Only at slow_1p08V_125C does all-zero come first (23.0 % below the mean). The paper's 50 % (all-zero, header only) and 40 % (all-one, footer only) need the sleep switches, which come with the lpflow work, so ``decoder.md`` prints them beside ours for comparison only. The table of every vector in ``decoder.md`` also gives its subthreshold, gate and junction parts from the device currents of the flat ``.op``.

The whole command took 219 s (315 s) on cores 0 and 1 at a load average of 5.5 (about 20 on ``b08cdda``), with a peak of 138 MB in one process. Each corner prints the time of its flat runs and of OpenSTA, and the run on ``b08cdda`` follows in parentheses:

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Flat ngspice, 32 vectors with model load
     - Model load
     - OpenSTA, 32 vectors
   * - sky130hd tt_025C_1v80
     - 53.0 s (55.7 s)
     - 0.98 s
     - 0.32 s (0.26 s)
   * - sky130hd ss_n40C_1v60
     - 40.2 s (63.4 s)
     - 1.29 s (1.64 s)
     - 0.60 s (0.40 s)
   * - sky130hd ff_n40C_1v95
     - 38.3 s (72.6 s)
     - 1.09 s (1.79 s)
     - 0.26 s (0.60 s)
   * - sg13g2 typ_1p20V_25C
     - 32.9 s (37.5 s)
     - 0.45 s (0.37 s)
     - 0.38 s (0.36 s)
   * - sg13g2 slow_1p08V_125C
     - 22.1 s (39.6 s)
     - 0.25 s (0.46 s)
     - 0.37 s (0.43 s)
   * - sg13g2 fast_1p65V_m40C
     - 27.8 s (40.6 s)
     - 0.32 s (0.45 s)
     - 0.29 s (0.42 s)

Every vector runs two ``.op`` (the accepted gmin and ten times it).

Parts of the nand3_1 leakage
----------------------------

The parts of both nand3_1 cells at their typical corner come from the split (Method, Splitting the current) in the results of the sample run with ``-j 6``, in the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, in pW. The run on ``b08cdda`` gave the same parts. The sky130 cards carry no gate current, so the gate part there is exactly zero.

.. list-table::
   :header-rows: 1

   * - State
     - sg13g2 P
     - subthreshold
     - gate
     - junction
     - sky130 P
     - subthreshold
     - junction
   * - ``!A&!B&!C``
     - 66.67
     - 2.15
     - 64.51
     - 0.004
     - 0.0559
     - 0.0370
     - 0.0188
   * - ``A&!B&!C``
     - 46.75
     - 3.84
     - 42.91
     - 0.003
     - 0.0921
     - 0.0429
     - 0.0492
   * - ``!A&B&!C``
     - 49.85
     - 1.20
     - 48.64
     - 0.004
     - 0.0776
     - 0.0586
     - 0.0190
   * - ``A&B&!C``
     - 37.95
     - 16.37
     - 21.58
     - 0.004
     - 0.2386
     - 0.1613
     - 0.0773
   * - ``!A&!B&C``
     - 71.46
     - 3.84
     - 67.61
     - 0.004
     - 0.0587
     - 0.0399
     - 0.0188
   * - ``A&!B&C``
     - 62.59
     - 16.67
     - 45.91
     - 0.002
     - 0.2083
     - 0.1603
     - 0.0481
   * - ``!A&B&C``
     - 89.21
     - 18.51
     - 70.70
     - 0.004
     - 0.2217
     - 0.2036
     - 0.0182
   * - ``A&B&C``
     - 238.59
     - 161.67
     - 76.30
     - 0.61
     - 8.1737
     - 0.0247
     - 8.1490

On sg13g2 the vector with all but the bottom device on (``A&B&!C``) leaks least, 37.95 pW against 66.67 pW with every input low. Gate tunnelling dominates every state but ``A&B&C``, and turning the upper devices on moves their gate current onto the one device that is off, which is the paper's argument in its section 3. On sky130 all-off is the least at 0.0559 pW, just under ``!A&!B&C`` at 0.0587 pW, and ``A&B&C`` is almost all junction (8.15 of 8.17 pW), the n-well of the three PMOS at Y. Every residual is under 0.005 pW on sg13g2 and under 2e-6 pW on sky130.

Gate part by a second method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The test ``cargo test --release --test split second_method_nand3 -- --nocapture`` characterises sg13g2_nand3_1 at typ_1p20V_25C twice. The second run points the kit at a scratch copy of ``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib`` and ``sg13g2_moslv_parm.lib`` in which every ``swigate`` is set to 0. The power of ``A&B&C`` without gate current stands in for the subthreshold and junction parts, and the difference of the two runs for the gate part. Each must come within 10 % of the split. The same run gave, as the run on ``b08cdda`` did:

.. list-table::
   :header-rows: 1

   * - ``A&B&C`` (pW)
     - Split
     - Second method
     - Difference
   * - subthreshold and junction
     - 162.2797
     - 162.2840
     - 0.003 %
   * - gate
     - 76.30167
     - 76.30167
     - under 0.00001 %

Pin capacitance by a second method
----------------------------------

``cargo test --release --test capacitance_method -- --nocapture`` charges pin A of sg13g2 nand3_1 (B and C low) with a constant 1 µA in a batch ngspice run and takes C = I t / ΔV at the crossing of the supply. In the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d`` charge over swing gives 2.2492 fF for the rise in that side state and constant-current charging 2.2496 fF, 0.02 % apart against a 10 % tolerance, as in the run on ``b08cdda``.

Three-state buffers
-------------------

ebufn_2 of both kits is part of the sample, and the figures below are read from the ``floating``, ``held`` and ``three_state`` entries of the results of the sample run with ``-j 6``, in the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, and every figure equals that of the run on ``b08cdda``. The fourth column is the largest current into Z over both disabled states and both held rails. The fifth is the smallest current that an enabled driver pushes against the opposite rail. The float limit sits at least 93 times above the first and 321 times below the second, and at every corner the simulated ``three_state`` is ``TE_B`` and the function ``A``, equal to the shipped ones.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Z floating, ``!A&TE_B``
     - Z floating, ``A&TE_B``
     - Largest into Z, disabled
     - Smallest against the rail, enabled
     - Float limit
     - Z capacitance, driver off
   * - sky130hd tt_025C_1v80
     - 0.432 V
     - 1.485 V
     - 3.0 pA
     - 121 µA
     - 180 nA
     - 2.89 fF
   * - sky130hd ss_n40C_1v60
     - 0.265 V
     - 1.590 V
     - 0.53 pA
     - 51 µA
     - 160 nA
     - 2.60 fF
   * - sky130hd ff_n40C_1v95
     - 0.663 V
     - 1.936 V
     - 10 pA
     - 163 µA
     - 195 nA
     - 2.81 fF
   * - sky130hd tt_100C_1v80
     - 0.174 V
     - 1.706 V
     - 13 pA
     - 135 µA
     - 180 nA
     - 3.03 fF
   * - sg13g2 typ_1p20V_25C
     - 0.631 V
     - 1.082 V
     - 77 pA
     - 220 µA
     - 120 nA
     - 5.10 fF
   * - sg13g2 slow_1p08V_125C
     - 0.891 V
     - 1.071 V
     - 1.15 nA
     - 125 µA
     - 108 nA
     - 5.06 fF
   * - sg13g2 fast_1p65V_m40C
     - 1.106 V
     - 0.873 V
     - 0.84 nA
     - 672 µA
     - 165 nA
     - 5.24 fF

``cargo test --release --test three_state output_capacitance -- --nocapture`` charges Z of sg13g2 ebufn_2 with the driver off (A low, TE_B high) from a constant 1 µA in a batch ngspice run. The output starts from 0.049 V, where a 1 GΩ resistor to ground holds it, and C = I t / ΔV is taken from there to the crossing of the supply. In the same run charge over swing gives 4.455 fF for the rise in that state and constant-current charging 4.377 fF, 1.8 % apart against a 10 % tolerance.

Stored states
-------------

Each state of a flip-flop costs a write transient, a ``reset`` and the ``.op`` ladder. The time per state is the states sweep that the command prints for one cell alone, divided by its 12 states, and the states bench is timed over the same 12 states. The run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, at a load average of 2.9, was::

    acleak characterise --kit sky130hd --corner tt_025C_1v80 --cell dfrtp_1 -j 1 --out DIR
    acleak verify states --kit sky130hd --corner tt_025C_1v80 --cell dfrtp_1 -j 1
    acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell dfrbpq_1 -j 1 --out DIR
    acleak verify states --kit sg13g2 --corner typ_1p20V_25C --cell dfrbpq_1 -j 1

The run on ``b08cdda``, at a load average of about 23, gave the same ratios, and its times follow in parentheses.

.. list-table::
   :header-rows: 1

   * - Cell
     - Stored sweep
     - Per state
     - States bench
     - Bench per state
     - Worst bench ratio
   * - sky130hd dfrtp_1
     - 1.8 s (2.4 s)
     - 0.15 s (0.20 s)
     - 3.6 s (4.7 s)
     - 0.30 s (0.39 s)
     - 0.0001
   * - sg13g2 dfrbpq_1
     - 2.2 s (3.3 s)
     - 0.18 s (0.28 s)
     - 3.2 s (4.9 s)
     - 0.27 s (0.41 s)
     - 0.0009

Bus holder
----------

sg13g2_sighold was characterised alone at each sample corner, and the written library was checked with the states bench, which holds SH with a source where acleak leaves it to the keeper. The run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``, at a load average of 2.9, was::

    acleak characterise --kit sg13g2 --corner CORNER --cell sighold -j 1 --out DIR
    acleak verify states --kit sg13g2 --corner CORNER --cell sighold -j 1 --liberty FILE

Both states of every corner were accepted on the first gmin rung. The written value has SH left to the keeper, and the held copy is the one whose source holds SH at the state's rail. The bench ratio, the shipped value and its error against the written one are from the bench. Every figure of this section equals that of the run on ``b08cdda``.

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Written
     - SH held
     - Bench ratio
     - Shipped
     - Error
   * - typ_1p20V_25C
     - ``!SH``
     - 178.481 pW
     - 178.481 pW
     - 0.0000
     - 184.24 pW
     - 3.2 %
   * - typ_1p20V_25C
     - ``SH``
     - 133.146 pW
     - 133.145 pW
     - 0.0002
     - 138.90 pW
     - 4.3 %
   * - slow_1p08V_125C
     - ``!SH``
     - 135.800 pW
     - 135.799 pW
     - 0.0001
     - 140.38 pW
     - 3.4 %
   * - slow_1p08V_125C
     - ``SH``
     - 998.721 pW
     - 998.649 pW
     - 0.0014
     - 1003.4 pW
     - 0.5 %
   * - fast_1p65V_m40C
     - ``!SH``
     - 2878.47 pW
     - 2878.49 pW
     - 0.0001
     - 2889.3 pW
     - 0.4 %
   * - fast_1p65V_m40C
     - ``SH``
     - 386.983 pW
     - 386.983 pW
     - 0.0000
     - 397.87 pW
     - 2.8 %

The largest gap between SH left to the keeper and SH held is 7.2e-5 of P (slow_1p08V_125C ``SH``), against the 1 % that a state must meet. SH sits within 31 µV of its rail in every state (slow_1p08V_125C ``SH``). The capacitance of SH is that of a 100 ps edge driven against the keeper (Method, Bus holders):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
     - Written
   * - typ_1p20V_25C
     - 7.294 fF
     - 4.852 fF
     - 7.294 fF
   * - slow_1p08V_125C
     - 6.112 fF
     - 4.454 fF
     - 6.112 fF
   * - fast_1p65V_m40C
     - 8.444 fF
     - 5.336 fF
     - 8.444 fF

Length fault of the nand3_1 bottom device
-----------------------------------------

The fault ``tests/faults/nand3_bottom_length.patch`` doubles the length of XN2 of sg13g2_nand3_1 (the NMOS driven by C, source on VSS) in the subcircuit that acleak writes into its deck. The run of ``scripts/results.sh REPORT 6`` applied it to a copy of commit ``b1b819d``, built the copy, and ran there::

    ./target/release/acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 -j 1
    acleak verify states --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 --max-ratio 1 -j 1

with the bench of the unpatched build, and the same bench on the sample library as the reference without the fault. The longer device raises ``A&B&!C`` from 37.95 to 101.15 pW (ratio 33.3 against the bound), and the bench puts 7 of the 8 states past the bound and exits non-zero. Only all-low stays within it (ratio 0.38). Every state with C high moves by 85.7 pW through the larger gate area, and ``A&!B&!C`` and ``!A&B&!C`` move by 7.0 and 16.5 pW. Without the fault every ratio is under 0.0001. The run on ``b08cdda`` gave the same figures.

Every cell of both kits
-----------------------

The runs below took every cell of the shipped library at the typical corner, each into the scratch tree's ``build/all/``, and then ran the states bench on the written library, in the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d``::

    /usr/bin/time acleak characterise --kit sky130hd --corner tt_025C_1v80 --all -j 6
    /usr/bin/time acleak characterise --kit sg13g2 --corner typ_1p20V_25C --all -j 6
    /usr/bin/time acleak verify states --kit KIT --corner CORNER -j 6 --liberty FILE

The block began at a load average of 5.1, so its times are upper bounds for an idle machine (Cost of a whole kit). The run on ``b08cdda`` took ``-j 4`` and shared the machine at a load average of 20 to 37 for sky130hd and about 10 for sg13g2, and where its figures differ they follow in parentheses. The cells, states and findings are those of both runs but for one count of the audit.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Cells shipped
     - Written
     - States
     - Refused or failed
     - Clock gates, not characterised
     - Wall time
     - Largest worker
   * - sky130hd tt_025C_1v80
     - 428
     - 398
     - 6157
     - 24
     - 6
     - 400 s (1034 s)
     - 262 MB (274 MB)
   * - sg13g2 typ_1p20V_25C
     - 84
     - 81
     - 826
     - 1
     - 2
     - 70.8 s (116 s)
     - 32 MB (39 MB)

Every cell that was not written is named below with its reason, and each kind has its row on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cells
     - Reason
   * - sky130hd diode_2
     - Refused: device XD0 has ``area=4.347e+11``, which ngspice takes in square microns as written, far larger than the 2.5024 µm² of the cell in the LEF (Method, Diode area).
   * - sky130hd lpflow_clkbufkapwr_1, 2, 4, 8 and 16, lpflow_clkinvkapwr_1, 2, 4, 8 and 16, lpflow_decapkapwr_3, 4, 6, 8 and 12, lpflow_isobufsrckapwr_16
     - Refused: power pins KAPWR and VPWR belong to separate supply domains, and multi-supply cells come with the lpflow work.
   * - sky130hd lpflow_lsbuf_lh_hl_isowell_tap_1, 2 and 4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, 2 and 4
     - Refused as multi-supply (VPWRIN or LOWLVPWR beside VPWR).
   * - sky130hd dlclkp_1, 2 and 4, sdlclkp_1, 2 and 4, sg13g2 lgcp_1 and slgcp_1
     - Not characterised: clock gates, described by a ``statetable`` group.
   * - sg13g2 antennanp
     - Failed: its first capacitance run stops with "Timestep too small" at the charge step of its ``darea`` diode (Method, Transients that stall).

The latches and the flip-flops of both kits, and sg13g2 sighold, are written. The sky130 decap cells and conb_1 and the sg13g2 fill cells read exactly 0 W, and each is written so and kept out of every ratio. The sg13g2 decap cells draw 0.40 and 0.80 nW through the gates of their devices.

The states bench agreed with every written state, with none past its bound. On sky130hd the worst ratio was 0.0063 (einvp_2 ``!A&TE``) over 6157 states in 211 s (259 s), and on sg13g2 0.0009 (dfrbpq_1 ``!CLK&!D&RESET_B&Q``) over 826 states in 62.0 s (55 s). The kit median of the shipped tables is 48.32 % over the 6150 sky130 states that one shipped group covers, and 6.16 % over 622 of the 826 sg13g2 states. No shipped group covers 204 of the sg13g2 states.

The audit at the end of each run scores a slightly larger set of states and gives 48.33 % over 6151 sky130 states, with conb_1 and the five decap cells under the floor, and 6.15 % over 626 sg13g2 states, with the four fill cells under the floor. It counts the findings below. The audit judges cell_leakage_power only where one group covers every state, which leaves 3 sg13g2 cells with that finding, against 9 in the run on ``b08cdda`` under the earlier rule.

.. list-table::
   :header-rows: 1

   * - Finding
     - sky130hd tt_025C_1v80
     - sg13g2 typ_1p20V_25C
   * - missing state
     - 0
     - 196
   * - group that never holds
     - 0
     - 11
   * - value out of bound
     - 2917
     - 0
   * - cell_leakage_power is not the mean
     - 0
     - 3 (9)
   * - minimum vector
     - 180
     - 49
   * - no pg_pin
     - 0
     - the library
   * - simulated under the floor
     - 6
     - 0

Neither kit has a duplicated state, a wrong ``related_pg_pin`` or a unit mismatch. The other sample corners are not run with ``--all`` here, because a whole kit at every corner would take several times as long on a shared machine, and the sample covers those corners.

Cost of a whole kit
-------------------

A whole-kit run costs about the sum of what each cell needs on its own (Method, Workers). ``scripts/scaling.sh 6`` runs the sets below with six workers, each from an empty build folder of its own as a first run does, and ``scripts/batch_ratio.sh 6`` runs its ten cells once through acleak and once through the states bench with a header that holds the kit's plain ``.lib`` section, one ``ngspice -b`` deck per cell with all of its states. The run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d`` ran both scripts twice, the first round at a load average of 5.0 and the second at 5.8, and each cell of the table gives the first round and then the second. The worker time is the sum over workers that the command prints at its end, and the last column is the peak memory of the largest worker.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells written
     - Model loads
     - Wall time
     - Worker time (load, states, capacitance)
     - Largest worker
   * - sky130hd, the ten cells of ``scripts/batch_ratio.sh``
     - 10
     - 8
     - 3.1 s, 2.0 s
     - 3.6, 0.7, 4.9 s and 2.3, 0.4, 3.0 s
     - 36 MB
   * - sky130hd, first 100 combinational cells in library order
     - 100
     - 25
     - 33.8 s, 23.4 s
     - 23.9, 24.6, 142.5 s and 15.6, 16.6, 95.6 s
     - 229 MB
   * - sky130hd, every combinational cell
     - 322
     - 30
     - 111.5 s, 77.2 s
     - 69.9, 95.9, 484.2 s and 45.6, 72.1, 332.3 s
     - 256 MB
   * - sg13g2, every combinational cell
     - 61
     - 17
     - 19.9 s, 16.5 s
     - 1.9, 6.6, 53.8 s and 1.3, 3.8, 40.3 s
     - 24 MB, 23 MB

The batch decks of ``scripts/batch_ratio.sh`` (``ngspice -b per cell``) took 15.27 s in the first round and 13.41 s in the second, against 7.36 s for the same ten cells in the idle run of commit ``1a63f66`` that these results cited before. The load about doubled them, so every time of this run is inflated by the load and is an upper bound for an idle machine. The goals of the scaling work are 60 s for the 322 sky130hd combinational cells and 15 s for the 61 sg13g2 ones, with eight workers on an idle machine. This run, with six workers on a shared machine, missed both, at 111.5 s and 77.2 s for sky130hd and 19.9 s and 16.5 s for sg13g2, so it cannot show either goal met. The 24 sky130hd cells and sg13g2 antennanp that are not written are those of Every cell of both kits. Every worker stayed under 300 MB.

From 100 to 322 cells the worker time grows from 191.0 s to 650.0 s in the first round and from 127.8 s to 450.0 s in the second, 3.4 and 3.5 times for 3.2 times the cells, so the cost follows the work.

acleak took 2.56 s and 2.54 s for the ten cells, capacitance included, against 15.27 s and 13.41 s for the batch decks, a ratio of 6.0 and 5.3.

The run on ``b08cdda`` took ``scripts/scaling.sh 4`` and ``scripts/batch_ratio.sh 4``, with four workers and so other groups and model loads, the first round at a load average of 5.6 and the second at 3.3:

.. list-table::
   :header-rows: 1

   * - Run
     - Cells written
     - Model loads
     - Wall time
     - Worker time (load, states, capacitance)
     - Largest worker
   * - sky130hd, the ten cells of ``scripts/batch_ratio.sh``
     - 10
     - 6
     - 2.6 s, 2.7 s
     - 3.1, 0.6, 4.4 s and 3.1, 0.7, 4.1 s
     - 41 MB
   * - sky130hd, every combinational cell
     - 322
     - 26
     - 154.8 s, 144.2 s
     - 59.3, 95.3, 451.7 s and 56.9, 91.4, 415.2 s
     - 256 MB
   * - sg13g2, every combinational cell
     - 61
     - 12
     - 23.6 s, 20.1 s
     - 1.7, 7.9, 55.6 s and 1.9, 7.7, 53.3 s
     - 27 MB

The first 100 combinational sky130hd cells in library order are missing from that run, because ``scripts/scaling.sh`` read their names from the library's former place and, without a word, ran the sample in their stead. The script now reads ``build/all/`` and stops when it finds fewer than 100 names, and this run has the row. acleak took 3.89 s and 3.91 s for the ten cells there, against 27.63 s and 25.43 s for the batch decks, a ratio of 7.1 and 6.5.


Sign-off
--------

``signoff run signoff/KIT.toml`` is not part of ``scripts/results.sh``, and the run of ``scripts/results.sh REPORT 6`` on commit ``b1b819d`` gives no sign-off figure. It reads the libraries under the project's own ``build/``, and its faults rebuild acleak in copies of the project, so it runs as the last step of ``.ci/run`` on a clean clone, whose log names its commit and gives the time of each step. Each sign-off runs liberty, logic (against both the Liberty function and the kit's Verilog), arcs (pin capacitance and three leakage states per cell against signoff's own ngspice runs), rebuilt, the spec rows of the states and decoder benches at every corner, and the faults (two on sky130hd and five on sg13g2). The libraries have no timing arcs, so signoff notes them as left out. signoff does not compare an output's capacitance, so the capacitance of a three-state output rests on the test in Three-state buffers.




Sample at every shipped corner
------------------------------

Each kit file lists every corner its kit ships, 16 for sky130hd and 6 for sg13g2, and ``scripts/corners.sh REPORT 4`` characterises the sample cells of each kit at every one of them into a scratch tree of its own (``acleak characterise --kit KIT --corner CORNER -j 4 --out DIR``) and then runs the states bench on the library of that corner (``acleak verify states --kit KIT --corner CORNER -j 4 --liberty LIBRARY``). Its report is laid out as that of ``scripts/results.sh``. The run on commit ``948551b``, at a load average of 7 to 10, gave the table below. The kit median is the bench's median error of the shipped states against the written ones, over every sample state of the corner, and each corner's wall time is that of the characterisation and of the bench, measured around each command.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Cells written
     - Cells failed
     - States
     - Worst ratio
     - Kit median
     - Wall time
   * - sky130hd tt_025C_1v80
     - 8
     - 0
     - 74
     - 0.0001
     - 32.0 %
     - 3.3 s and 4.3 s
   * - sky130hd tt_100C_1v80
     - 8
     - 0
     - 74
     - 0.0012
     - 4867.5 %
     - 3.4 s and 4.4 s
   * - sky130hd ff_100C_1v65
     - 8
     - 0
     - 74
     - 0.0001
     - 1362.4 %
     - 3.6 s and 4.6 s
   * - sky130hd ff_100C_1v95
     - 8
     - 0
     - 74
     - 0.0001
     - 1287.2 %
     - 4.9 s and 4.8 s
   * - sky130hd ff_n40C_1v56
     - 8
     - 0
     - 74
     - 0.0001
     - 37.8 %
     - 4.8 s and 5.7 s
   * - sky130hd ff_n40C_1v65
     - 8
     - 0
     - 74
     - 0.0001
     - 33.4 %
     - 3.6 s and 5.0 s
   * - sky130hd ff_n40C_1v76
     - 8
     - 0
     - 74
     - 0.0001
     - 38.8 %
     - 4.1 s and 4.7 s
   * - sky130hd ff_n40C_1v95
     - 8
     - 0
     - 74
     - 0.0001
     - 37.4 %
     - 5.2 s and 4.8 s
   * - sky130hd ss_100C_1v40
     - 8
     - 0
     - 74
     - 0.0003
     - 131109.1 %
     - 3.7 s and 4.6 s
   * - sky130hd ss_100C_1v60
     - 8
     - 0
     - 74
     - 0.0014
     - 107397.1 %
     - 3.8 s and 4.7 s
   * - sky130hd ss_n40C_1v28
     - 8
     - 0
     - 74
     - 0.0003
     - 43.9 %
     - 4.4 s and 5.4 s
   * - sky130hd ss_n40C_1v35
     - 8
     - 0
     - 74
     - 0.0001
     - 43.2 %
     - 4.4 s and 5.0 s
   * - sky130hd ss_n40C_1v40
     - 8
     - 0
     - 74
     - 0.0002
     - 40.1 %
     - 4.4 s and 4.6 s
   * - sky130hd ss_n40C_1v44
     - 8
     - 0
     - 74
     - 0.0002
     - 45.9 %
     - 5.0 s and 5.7 s
   * - sky130hd ss_n40C_1v60
     - 8
     - 0
     - 74
     - 0.0004
     - 28.6 %
     - 6.1 s and 6.8 s
   * - sky130hd ss_n40C_1v76
     - 8
     - 0
     - 74
     - 0.0002
     - 31.4 %
     - 5.7 s and 6.3 s
   * - sg13g2 typ_1p20V_25C
     - 7
     - 0
     - 66
     - 0.0009
     - 4.4 %
     - 5.6 s and 3.2 s
   * - sg13g2 typ_1p50V_25C
     - 7
     - 0
     - 66
     - 0.0001
     - 2.9 %
     - 4.9 s and 3.2 s
   * - sg13g2 fast_1p32V_m40C
     - 7
     - 0
     - 66
     - 0.0001
     - 2.7 %
     - 4.7 s and 3.1 s
   * - sg13g2 fast_1p65V_m40C
     - 7
     - 0
     - 66
     - 0.0001
     - 1.1 %
     - 5.7 s and 3.5 s
   * - sg13g2 slow_1p08V_125C
     - 7
     - 0
     - 66
     - 0.0001
     - 1.2 %
     - 5.9 s and 4.4 s
   * - sg13g2 slow_1p35V_125C
     - 7
     - 0
     - 66
     - 0.0001
     - 1.1 %
     - 6.7 s and 3.5 s

Every cell was written at every corner and no state lies past its bound, the worst ratio being 0.0014 (sky130hd ss_100C_1v60, a state of dfrtp_1). The sg13g2 sample meets the 50 % kit median at all six corners, the largest being 4.4 % at typ_1p20V_25C. The sky130 sample meets it at the eleven corners at -40 °C and 25 °C (28.6 % to 45.9 %) and misses it by far at the five corners at 100 °C, from 1287 % at ff_100C_1v95 to 131109 % at ss_100C_1v40, which is the pattern of tt_100C_1v80 (Audit of the shipped tables) at every process corner. In that run acleak still wrote a library at the four of them other than tt_100C_1v80, because the kit file then left out only that corner, and those libraries stayed in the run's scratch tree. On these medians the kit file now leaves all five out of the written libraries.

This covers the sample only. Whole kits at each corner, with the states bench on every written cell, are not run yet, so the decision between a written corner and an audit case, which the corner policy takes over the cells a whole-kit library writes, and the sign-off of whole-kit libraries are still to be made.

Whole sg13g2 kit at every shipped corner
----------------------------------------

``scripts/corners.sh REPORT 8 --all sg13g2`` runs the same loop over every cell of the kit (``acleak characterise --kit sg13g2 --corner CORNER --all -j 8 --out DIR``, then the states bench on the whole library of the corner). The run on commit ``675fda3``, at a load average of 3.5 to 4.9 besides its own work, gave the table below. The clock gates lgcp_1 and slgcp_1 are refused at every corner as state tables, which are not characterised yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells written
     - Failed
     - States
     - Worst ratio
     - Kit median
     - Characterise
     - Bench
     - Failure
   * - typ_1p20V_25C
     - 81
     - 1
     - 826
     - 0.0009
     - 6.16 %
     - 66.2 s
     - 49.8 s
     - antennanp: capacitance transient, Timestep too small
   * - typ_1p50V_25C
     - 81
     - 1
     - 826
     - 0.0003
     - 3.28 %
     - 60.8 s
     - 48.6 s
     - antennanp: capacitance transient stopped at 500 time points
   * - fast_1p32V_m40C
     - 82
     - 0
     - 828
     - 0.0005
     - 3.42 %
     - 67.8 s
     - 50.5 s
     - none
   * - fast_1p65V_m40C
     - 82
     - 0
     - 828
     - 0.0001
     - 1.26 %
     - 63.4 s
     - 51.8 s
     - none
   * - slow_1p08V_125C
     - 81
     - 1
     - 826
     - 0.0014
     - 1.05 %
     - 74.1 s
     - 46.9 s
     - antennanp: capacitance transient stopped at 500 time points
   * - slow_1p35V_125C
     - 81
     - 1
     - 826
     - 0.0013
     - 1.03 %
     - 63.6 s
     - 52.1 s
     - antennanp: capacitance transient stopped at 500 time points

Every written state of every corner lies within its bound, and the shipped tables meet the 50 % kit median over the whole written set at all six corners. By the corner policy all six would write a whole-kit library, which the whole-kit sign-off configuration has yet to sign. antennanp is written only at the two fast corners, and its row on ``signoff/pending`` gives the cause.
