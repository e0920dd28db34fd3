Results
=======

Every figure below names the command that made it. All were run on commit ``fdc53c0`` on the development machine (8 cores, ngspice 45), with ``PDK_ROOT`` at the installed kits.

Characterisation of the sample
------------------------------

The sample is the six sky130_fd_sc_hd cells at tt_025C_1v80 and the five sg13g2_stdcell cells at typ_1p20V_25C listed in the README. Time and peak memory come from GNU time, and two cores are taken with ``taskset``::

    taskset -c 0,1 /usr/bin/time -f "%e s, %M KB" ./target/release/acleak characterise --kit KIT -j 2
    /usr/bin/time -f "%e s, %M KB" ./target/release/acleak characterise --kit KIT -j 8

.. list-table::
   :header-rows: 1

   * - Kit
     - Cores
     - Workers
     - Model loads
     - Wall time
     - Peak memory of one process
   * - sky130hd
     - 2
     - 2
     - 2
     - 7.1 s
     - 57 MB
   * - sky130hd
     - 8
     - 6
     - 6
     - 5.6 s
     - 57 MB
   * - sg13g2
     - 2
     - 2
     - 2
     - 9.5 s
     - 17 MB
   * - sg13g2
     - 8
     - 5
     - 5
     - 7.7 s
     - 16 MB

There is one model load per worker and corner, as the command prints. With ``-j 8`` each cell has a worker of its own, so a221oi_1 sets the time: its 32 states are quick, and its 59 capacitance runs (every pin over every static side state) take most of it.

Cells that share a deck also share ngspice's convergence and time steps, so a written value can move with the grouping. Between ``-j 1`` and ``-j 8`` the largest change was 0.22 % (sky130hd) and under 0.001 % (sg13g2), inside the 1 % that signoff's ``rebuilt`` check allows.

Written states against batch ngspice
------------------------------------

``acleak verify states --kit KIT --corner CORNER -j 3`` checks every state of acleak's library at a corner against a batch ``ngspice -b`` ``.op`` on the kit's plain netlist, and scores the kit's shipped Liberty against the same states. Outside signoff it writes its own model header from the kit's model section and the corner's temperature. The bound of a state is 5 % of the reference or 1 fA times the supply voltage, whichever is larger. The kit median is the median magnitude of (shipped minus acleak) divided by acleak, over the states that exactly one shipped group covers.

The figures below were measured after ``./target/release/acleak characterise -j 3`` on the sample cells. Every state was covered by exactly one shipped group, none had a zero value, and no state was past its bound. The time is the wall time of the whole command.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - States
     - Worst ratio
     - Kit median
     - Under 1 pA times vdd
     - Time
   * - sg13g2 typ_1p20V_25C
     - 50
     - 0.0001
     - 3.65 %
     - 0
     - 0.3 s
   * - sg13g2 slow_1p08V_125C
     - 50
     - 0.0001
     - 0.65 %
     - 0
     - 0.3 s
   * - sg13g2 fast_1p65V_m40C
     - 50
     - 0.0001
     - 0.75 %
     - 0
     - 0.3 s
   * - sky130hd tt_025C_1v80
     - 58
     - 0.0588
     - 39.3 %
     - 31
     - 1.7 s
   * - sky130hd ss_n40C_1v60
     - 58
     - 0.0276
     - 20.7 %
     - 58
     - 1.6 s
   * - sky130hd ff_n40C_1v95
     - 58
     - 0.1793
     - 37.3 %
     - 31
     - 1.7 s
   * - sky130hd tt_100C_1v80 (no library)
     - 58
     - 0.0037
     - 4529 %
     - 5
     - 2.1 s

At tt_100C_1v80 the kit file writes no library, so the bench builds acleak's Liberty from ``build/results/sky130hd/tt_100C_1v80.json`` and prints ``left_out_worst_ratio`` and ``left_out_kit_median_pct``. The last column shows why the specification's 1 pA floor is not used for the bound. Every sky130 state at ss_n40C_1v60 lies under it, so a doubled or zeroed table would pass there.

Pin capacitance by a second method
----------------------------------

``cargo test --release --test capacitance_method -- --nocapture`` charges pin A of sg13g2 nand3_1 (B and C low) with a constant 1 µA in a batch ngspice run and takes C = I t / ΔV at the crossing of the supply. Charge over swing gives 2.234 fF for the rise in that side state and constant-current charging 2.250 fF, 0.7 % apart against a 10 % tolerance.

Sign-off
--------

``.ci/run`` on a clean clone with an empty HOME, restricted to two cores with ``taskset -c 0,1``, passed in 180 s: 93 s to build, 51 s of tests, 17 s to characterise both kits, then ``signoff run`` in 12 s for sky130hd and 7 s for sg13g2. Both ended in SIGNOFF PASS. The checks that ran are liberty, logic (against both the Liberty function and the kit's Verilog), arcs (pin capacitance and three leakage states per cell, each within a factor of 1.35 of signoff's own ngspice runs) and rebuilt. The libraries have no timing arcs, so signoff notes them as left out and its reference check has nothing to compare.

Audit of the shipped tables
---------------------------

The findings below come from the audit that ``./target/release/acleak characterise -j 2`` runs at the end of each corner, on the sample cells listed in the README. ``./target/release/acleak audit`` over the same results gives the same reports. The median is that of the error magnitude of every shipped state that one group covers, against our simulated value.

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
     - 58
     - 39.3 %
     - 26
     - 2
     - 0
     - 0
   * - sky130hd ss_n40C_1v60
     - 58
     - 20.7 %
     - 18
     - 0
     - 0
     - 0
   * - sky130hd ff_n40C_1v95
     - 58
     - 37.3 %
     - 20
     - 0
     - 0
     - 0
   * - sky130hd tt_100C_1v80 (no library)
     - 58
     - 4529 %
     - 52
     - 4
     - 0
     - 0
   * - sg13g2 typ_1p20V_25C
     - 50
     - 3.65 %
     - 0
     - 4
     - 1
     - 5
   * - sg13g2 slow_1p08V_125C
     - 50
     - 0.65 %
     - 0
     - 1
     - 1
     - 5
   * - sg13g2 fast_1p65V_m40C
     - 50
     - 0.75 %
     - 2
     - 3
     - 1
     - 5

No corner of the sample has a missing or duplicated state, a wrong ``related_pg_pin``, a unit mismatch or a state that simulates to zero. Over its three written corners the sky130hd median is 37.2 % (174 states) and the sg13g2 median 1.7 % (150 states). The cell_leakage_power finding on sg13g2 is a221oi_1 at every corner: the shipped value is the mean of its 27 groups (157.856 at typ_1p20V_25C), while the mean over its 32 states is 157.365, because one group covers six states.

The paper asks which vector leaks least. These sample cells have a minimum vector other than all-zero, by more than the states bound:

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Cells and their least states
   * - sky130hd tt_025C_1v80
     - a221oi_1 (B1&B2 high with C1 low, the four states of A1 and A2 tied), nor2_1 (``A&!B``)
   * - sky130hd tt_100C_1v80
     - a221oi_1 (``A1&A2&B1&B2&!C1``), mux2i_1 (``!A0&!A1&S`` tied with ``A0&A1&S``), inv_1 (``A``), nor2_1 (``A&B``)
   * - sg13g2 typ_1p20V_25C
     - nand3_1 (``A&B&!C``), a221oi_1 (``A1&A2&!B1&!B2&C1``), nand2_1 (``A&!B``), nor2_1 (``A&B``)
   * - sg13g2 slow_1p08V_125C
     - nor2_1 (``A&B``)
   * - sg13g2 fast_1p65V_m40C
     - nand3_1 (``A&B&!C``), a221oi_1 (``A1&!A2&B1&!B2&!C1``), nand2_1 (``A&!B``)

At sky130hd ss_n40C_1v60 and ff_n40C_1v95 every sample cell leaks least at all-zero or within the bound of it.

At tt_100C_1v80 the audit compares each state with tt_025C_1v80. The shipped ``A&B&C`` of nand3_1 grows from 7.21 pW to 2.64 nW (366 times) and our value from 8.17 pW to 38.7 pW (4.7 times), with the n-well current at 4.53 pA at both temperatures. In 35 of the 58 states the n-well delivers more than half of the power at 25 °C. In those states the tables grow 366 times at the median and the models 4.7 times, while the power outside the n-well grows 1273 times and the n-well current changes by a factor of 1.01. In the other 23 states the tables grow 81 times and the models 62 times. The gap therefore lies in how the n-well current changes with temperature, and these runs cannot tell whether the tables or the models' well terms are wrong.

Whole kits
~~~~~~~~~~

The whole combinational set of sg13g2 at typ_1p20V_25C (60 cells and 434 states from ``acleak characterise --kit sg13g2 --corner typ_1p20V_25C --all``, in which antennanp failed a capacitance run and sighold was refused) was audited with ``acleak audit --kit sg13g2 --corner typ_1p20V_25C --results DIR --report DIR``. Its median error is 5.4 % over 430 states, which includes the two decap cells and the two tie cells, whose one state ships as ``cell_leakage_power``. Without those four states it is the 5.5 % over 426 states that the review measured. The four fill cells simulate to exactly 0 W, ship 0, and are left out of the median. The audit finds 40 cells with a minimum vector other than all-zero, ``cell_leakage_power`` off the mean of the states on a221oi_1, nor3_1 and nor3_2 (by 0.3 %, 1.0 % and 1.2 %, each written as the mean of its groups), and no ``pg_pin`` on all 60 cells. There is no missing or duplicated state and no value out of bound.

The combinational set of sky130hd at tt_025C_1v80 (``acleak characterise --kit sky130hd --corner tt_025C_1v80 --all -j 6``, 322 cells and 4445 states written, 24 cells failed or refused) was audited the same way. Its median error is 55.6 % over 4444 states, and conb_1, whose one state simulates to exactly 0 W against 3.24 pW shipped, is left out. The review's 53 % over 4092 states came from an earlier run with another set of cells, and neither set was chosen by its error. The audit finds 2442 states out of bound, 138 of the 315 cells with two or more states leak least at a vector other than all-zero, and there is no missing or duplicated state, wrong ``related_pg_pin``, unit mismatch or ``cell_leakage_power`` off the mean.
