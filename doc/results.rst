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

Decoder study
-------------

``acleak decoder`` maps ``tests/cases/decoder4to16.v`` onto acleak's Liberty of every written corner (28 instances on both kits: 4 inv_1, 4 nand2_1, 4 nand3_1 and 16 nor2_1) and takes the leakage of each of the 32 vectors three ways. We sum the table state of every instance, we read OpenSTA's ``report_power -digits 8`` with every instance input pin at a static probability of exactly 0 or 1, and we run a flat ngspice ``.op`` of the kit's subcircuits. acleak's Liberty has no timing arcs, so OpenSTA cannot carry a probability through a cell, and the script sets every instance input pin itself. The figures below come from ``./target/release/acleak characterise -j 3`` followed by ``./target/release/acleak decoder``, and the decoder bench printed the same worst errors under ``signoff run signoff/KIT.toml --only spec -v``.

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
     - 0.27 %
     - under 0.0001 %
     - EN=0 A=1100
     - 7
     - 10
   * - sky130hd ff_n40C_1v95
     - 0.007 %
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

Without header or footer switches the least-leakage vector is not one of the paper's. On sky130 it is EN=0 A=1100 at every written corner, with all-zero 4.0 % and all-one 2.6 % below the mean of the other 24 at tt_025C_1v80. On sg13g2 at typ_1p20V_25C it is also EN=0 A=1100, and all-zero lands fourth at 5.6 % below the mean while all-one lies 3.4 % above it. Only at slow_1p08V_125C does all-zero come first (23 % below the mean). The paper's 50 % (all-zero, header only) and 40 % (all-one, footer only) need the sleep switches, which come with the lpflow work, so they are printed beside ours for comparison only. Each corner's table and bar chart are in ``build/report/KIT/CORNER/decoder.md`` and ``decoder.svg``.

The time of each part was taken from the command's own lines, run on two cores as ``taskset -c 0,1 /usr/bin/time -f "%e s, %M KB" ./target/release/acleak decoder``. The whole command took 70 s for the six corners with a peak of 136 MB in one process.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Flat ngspice, 32 vectors with model load
     - Model load
     - OpenSTA, 32 vectors
   * - sky130hd tt_025C_1v80
     - 3.5 s
     - 1.7 s
     - 0.44 s
   * - sky130hd ss_n40C_1v60
     - 3.6 s
     - 1.8 s
     - 0.41 s
   * - sky130hd ff_n40C_1v95
     - 15.9 s
     - 1.1 s
     - 0.32 s
   * - sg13g2 typ_1p20V_25C
     - 15.4 s
     - 0.5 s
     - 0.41 s
   * - sg13g2 slow_1p08V_125C
     - 12.6 s
     - 0.5 s
     - 0.45 s
   * - sg13g2 fast_1p65V_m40C
     - 12.8 s
     - 0.4 s
     - 0.44 s

Every vector runs two ``.op`` (the accepted gmin and ten times it). Under signoff, with signoff's model header, sky130hd ff_n40C_1v95 took 3.9 s, and we have not yet looked into why the kit's own model lines make it four times slower there.
