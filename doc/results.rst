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

Cells that share a deck also share ngspice's time steps, so a pin capacitance can move with the grouping. On ``b4b5257``, between ``acleak characterise -j 1`` and ``-j 8`` over the whole sample, the largest pin change was 0.73 % (sg13g2 nor2_1 A at typ_1p20V_25C) and the largest state change 0.00035 % (sky130hd ebufn_2 ``!A&TE_B`` at tt_025C_1v80). States moved by up to 0.22 % with the grouping before P was read from the sources at 0 V (method, Where the sum goes).

Every cell of both kits
-----------------------

The runs below took every cell of the shipped library at the corner, each from an empty build folder, with the binary of ``1a63f66`` on 8 otherwise idle cores, and then ran the states bench on the written library::

    /usr/bin/time ./target/release/acleak characterise --kit sky130hd --corner tt_025C_1v80 --all -j 8
    /usr/bin/time ./target/release/acleak characterise --kit sg13g2 --corner typ_1p20V_25C --all -j 8
    ./target/release/acleak verify states --kit KIT --corner CORNER --liberty FILE -j 8

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - Cells shipped
     - Written
     - States
     - Refused or failed
     - Latch or statetable, not built yet
     - Wall time
     - Largest worker
   * - sky130hd tt_025C_1v80
     - 428
     - 380
     - 6009
     - 24
     - 24
     - 136.5 s
     - 255 MB
   * - sg13g2 typ_1p20V_25C
     - 84
     - 76
     - 780
     - 1
     - 7
     - 35.5 s
     - 28 MB

Every cell that was not written is named below with its reason, and each stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Cells
     - Reason
   * - sky130hd diode_2
     - Refused: device XD0 has ``area=4.347e+11``, which ngspice takes in square microns as written, far larger than the cell's 2.5 µm² (method, Diode area).
   * - sky130hd lpflow_clkbufkapwr_1, 2, 4, 8 and 16, lpflow_clkinvkapwr_1, 2, 4, 8 and 16, lpflow_decapkapwr_3, 4, 6, 8 and 12, lpflow_isobufsrckapwr_16
     - Refused: power pins KAPWR and VPWR belong to separate supply domains, and multi-supply cells come with the lpflow work.
   * - sky130hd lpflow_lsbuf_lh_hl_isowell_tap_1, 2 and 4, lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_isowell_tap_1, 2 and 4
     - Refused as multi-supply (LOWLVPWR or a second VPWR domain).
   * - sky130hd dl* latches, dlclkp and sdlclkp clock gates, lpflow_inputisolatch_1; sg13g2 dlhq_1, dlhr_1, dlhrq_1, dllr_1, dllrq_1, lgcp_1, slgcp_1
     - Left out of these runs: a ``latch`` or ``statetable`` group, which acleak did not characterise at the commit they were made on. The latches are characterised since (method, Latches), and were written with ``--cell`` at tt_025C_1v80 and typ_1p20V_25C only. The clock gates are still refused.
   * - sg13g2 antennanp
     - Failed: its first capacitance transient stops at the charge step of its ``darea`` diode (method, Transients that stall). Its two states converge.

The 17 flip-flops without a clear and sg13g2 sighold, which earlier runs could not write, are written. The sky130 decap cells, conb_1 and the sg13g2 fill cells read exactly 0 W, and each is written so and kept out of every ratio. The sky130 decap cells read between -2.2e-17 and -3.7e-17 W while P was read from the sources at the supply, which was the rounding of those branches. The sg13g2 decap cells draw 0.40 and 0.80 nW through the gates of their devices.

The states bench agreed with every written state: the worst ratio was 0.0010 over the 6009 sky130 states (einvp_4 ``!A&!TE``) and 0.0009 over the 780 sg13g2 states, with none past its bound, in 73.5 s and 21.2 s. The kit median of the shipped tables is 48.9 % over 6002 sky130 states and 6.26 % over 578 sg13g2 states. The sky130 median is now taken over flip-flops and three-state cells as well, and it is not comparable with the 55.5 % of the combinational set on ``502d4ef``, which was also read before P moved to the sources at 0 V.

The other four sample corners ran the same way during the survey of transient lengths (method, Transients that stall) on ``51e23f1``, with the transient limit at 1000 points. sky130hd wrote 379 cells at ss_n40C_1v60, where dlygate4sd3_1 fails because one bin of its pfet_01v8_hvt fails ngspice's BSIM4 parameter check (``signoff/pending``), and 380 at ff_n40C_1v95. sg13g2 wrote 76 cells at slow_1p08V_125C and 77 at fast_1p65V_m40C, where antennanp is written. These runs took 169 s, 170 s, 46 s and 29 s.

Cost of a whole kit
-------------------

A whole-kit run costs about the sum of what each cell needs on its own (method, Workers and Pin capacitance). Every run below was made by ``scripts/scaling.sh 8`` with the binary of ``1a63f66``, on 8 cores that nothing else was using. Each run starts from an empty build folder of its own, as a first run does. The worker time is the sum over workers that the command prints at its end, and the last column is the peak memory of the largest worker::

    scripts/scaling.sh 8
    scripts/batch_ratio.sh 8   # with PDK_ROOT at the installed kits

.. list-table::
   :header-rows: 1

   * - Run
     - Cells written
     - Workers
     - Wall time
     - Worker time (load, states, capacitance)
     - Largest worker
   * - sky130hd, the ten cells of ``scripts/batch_ratio.sh``
     - 10
     - 8
     - 1.1 s
     - 1.6 s, 0.3 s, 1.8 s
     - 35 MB
   * - sky130hd, first 100 combinational cells in library order
     - 100
     - 32
     - 10.1 s
     - 10.7 s, 9.7 s, 56.2 s
     - 222 MB
   * - sky130hd, every combinational cell
     - 322
     - 36
     - 31.4 s
     - 28.2 s, 41.2 s, 170.6 s
     - 252 MB
   * - sg13g2, every combinational cell
     - 61
     - 20
     - 8.0 s
     - 0.8 s, 2.7 s, 20.1 s
     - 22 MB

A second run of the script gave 1.1 s, 10.4 s, 30.7 s and 7.7 s. Both goals are met, 60 s for the sky130hd set and 15 s for the sg13g2 set, with every worker under 300 MB. From 100 to 322 cells the worker time grows from 76.6 s to 240.0 s, 3.1 times for 3.2 times the cells, so the cost follows the work. The ten cells include a2111o_1, whose 130-odd capacitance runs take most of their 3.7 s.

On ``12da602`` the sky130hd set took 188 s on an idle machine. The split asked ngspice for each device quantity by name, about 0.2 ms each, and that was 1162 s of the 1456 s of worker time. Each ``.op`` now saves those quantities, and ngspice sends them with the point (method, Splitting the current). The audit at the end of a run also read the shipped Liberty of every other corner in the build folder one after the other, which took 2.8 s after the sg13g2 run, and now reads them side by side. With results of seven corners in the build folder that holds several parsed libraries at once, and the main process then peaked at 531 MB. The workers are not affected. The sg13g2 set is held up by the group that holds antennanp, whose first capacitance run stops after 500 time points (method, Transients that stall), after which the other cells of that run are measured one by one.

``scripts/batch_ratio.sh`` runs the ten cells once through acleak and once through the states bench with a header that holds the kit's plain ``.lib`` section, one ``ngspice -b`` deck per cell with all of its states, on the same 8 cores one after the other. acleak took 1.50 s and 1.41 s in two runs, and measured capacitance as well, against 7.36 s and 7.47 s for the batch decks, a ratio of 4.9 and 5.3.

``scripts/compare_sample.py`` compares a fresh ``build/lib`` with the committed samples under ``liberty/``, state by state within 0.1 % and pin by pin within 1 %. The samples were written again on ``b4b5257`` with ``-j 8``, after P moved to the sources at 0 V, which moved sky130 states by up to 0.74 % and sg13g2 states by at most 0.0007 % (method, Where the sum goes). The pins did not move. A run with ``-j 2``, which deals the cells into other decks, moves sg13g2 nand2_1 A and nor2_1 A at fast_1p65V_m40C by 0.37 % and 0.44 %, because cells that share a deck share its time steps.

Written states against batch ngspice
------------------------------------

``acleak verify states --kit KIT --corner CORNER -j 3`` checks every state of acleak's library at a corner against a batch ``ngspice -b`` ``.op`` on the kit's plain netlist, and scores the kit's shipped Liberty against the same states. Outside signoff it writes its own model header from the kit's model section and the corner's temperature. The bound of a state is 5 % of the reference or 1 fA times the supply voltage, whichever is larger. The kit median is the median magnitude of (shipped minus acleak) divided by acleak, over the states that exactly one shipped group covers.

The figures below were measured on commit ``e5b6d24`` after ``./target/release/acleak characterise -j 3`` on the sample cells, ebufn_2 among them. Every state was covered by exactly one shipped group, none had a zero value, and no state was past its bound. The time is the wall time of the whole command.

.. list-table::
   :header-rows: 1

   * - Kit and corner
     - States
     - Worst ratio
     - Kit median
     - Under 1 pA times vdd
     - Time
   * - sg13g2 typ_1p20V_25C
     - 54
     - 0.0001
     - 3.80 %
     - 0
     - 0.4 s
   * - sg13g2 slow_1p08V_125C
     - 54
     - 0.0001
     - 0.66 %
     - 0
     - 0.4 s
   * - sg13g2 fast_1p65V_m40C
     - 54
     - 0.0001
     - 0.75 %
     - 0
     - 0.4 s
   * - sky130hd tt_025C_1v80
     - 62
     - 0.0157
     - 34.1 %
     - 31
     - 2.3 s
   * - sky130hd ss_n40C_1v60
     - 62
     - 0.0276
     - 20.5 %
     - 62
     - 2.0 s
   * - sky130hd ff_n40C_1v95
     - 62
     - 0.1793
     - 37.3 %
     - 31
     - 2.7 s
   * - sky130hd tt_100C_1v80 (no library)
     - 62
     - 0.0009
     - 4316 %
     - 5
     - 2.8 s

Adding ebufn_2 moved the sky130 tt_025C_1v80 median from 39.3 % to 34.1 %, because its shipped states lie 2 to 28 % from ours.

At tt_100C_1v80 the kit file writes no library, so the bench builds acleak's Liberty from ``build/results/sky130hd/tt_100C_1v80.json`` and prints ``left_out_worst_ratio`` and ``left_out_kit_median_pct``. The last column shows why the specification's 1 pA floor is not used for the bound. Every sky130 state at ss_n40C_1v60 lies under it, so a doubled or zeroed table would pass there.

Pin capacitance by a second method
----------------------------------

``cargo test --release --test capacitance_method -- --nocapture`` charges pin A of sg13g2 nand3_1 (B and C low) with a constant 1 µA in a batch ngspice run and takes C = I t / ΔV at the crossing of the supply. Charge over swing gives 2.234 fF for the rise in that side state and constant-current charging 2.250 fF, 0.7 % apart against a 10 % tolerance.

Three-state buffers
-------------------

ebufn_2 of both kits was characterised with the rest of the sample by ``./target/release/acleak characterise -j 3`` on commit ``e5b6d24``, and the figures below are read from the ``floating``, ``held`` and ``three_state`` entries of ``build/results/KIT/CORNER.json``. The fourth column is the largest current into Z over both disabled states and both held rails. The fifth is the smallest current that an enabled driver pushes against the opposite rail. The float limit sits at least 90 times above the first and 300 times below the second at every corner, and at every corner the simulated ``three_state`` is ``TE_B`` and the function ``A``, equal to the shipped ones.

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
     - 2.90 fF
   * - sky130hd ss_n40C_1v60
     - 0.265 V
     - 1.590 V
     - 0.53 pA
     - 51 µA
     - 160 nA
     - 2.61 fF
   * - sky130hd ff_n40C_1v95
     - 0.663 V
     - 1.936 V
     - 10 pA
     - 163 µA
     - 195 nA
     - 2.82 fF
   * - sky130hd tt_100C_1v80
     - 0.174 V
     - 1.706 V
     - 13 pA
     - 135 µA
     - 180 nA
     - 3.05 fF
   * - sg13g2 typ_1p20V_25C
     - 0.631 V
     - 1.082 V
     - 77 pA
     - 220 µA
     - 120 nA
     - 5.13 fF
   * - sg13g2 slow_1p08V_125C
     - 0.891 V
     - 1.071 V
     - 1.15 nA
     - 125 µA
     - 108 nA
     - 5.11 fF
   * - sg13g2 fast_1p65V_m40C
     - 1.106 V
     - 0.873 V
     - 0.84 nA
     - 672 µA
     - 165 nA
     - 5.26 fF

The shipped sky130 tt_025C_1v80 library gives Z 2.754 fF and sg13g2 typ_1p20V_25C 5.951 fF.

``cargo test --release --test three_state output_capacitance -- --nocapture`` charges Z of sg13g2 ebufn_2 with the driver off (A low, TE_B high) from a constant 1 µA in a batch ngspice run. The output starts from 0.049 V, where a 1 GΩ resistor to ground holds it, and C = I t / ΔV is taken from there to the crossing of the supply. Charge over swing gives 4.523 fF for the rise in that state and constant-current charging 4.377 fF, 3.3 % apart against a 10 % tolerance.

``signoff run signoff/sky130hd.toml --only logic,liberty,arcs -j 3`` and the same for sg13g2 passed with ebufn_2 in ``[library] cells``. Logic agreed in all 10 steps of Z against both the Liberty and the Verilog at every written corner, and the capacitance of A and TE_B and the two enabled leakage states were within the arcs bound. signoff does not compare an output's capacitance in kind models, so Z rests on the test above.

Stored states
-------------

Each state of a flip-flop costs a write transient, a ``reset`` and the ``.op`` ladder. The time per state is the stored sweep of one cell divided by its 12 states, from one worker on a machine that other jobs shared::

    ./target/release/acleak characterise --kit sky130hd --corner tt_025C_1v80 --cell dfrtp_1 -j 1
    ./target/release/acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell dfrbpq_1 -j 1

.. list-table::
   :header-rows: 1

   * - Cell
     - Stored sweep
     - Per state
     - States bench, per state
   * - sky130hd dfrtp_1
     - 1.70 s
     - 0.14 s
     - 1.5 to 1.7 s
   * - sg13g2 dfrbpq_1
     - 2.19 s
     - 0.18 s
     - 0.34 to 0.52 s

The states bench runs two batch decks per stored state (the write transient and the ``.op`` with its ``.nodeset`` lines), and most of its sky130 time is the model load of each deck. Its figures come from ``acleak verify states`` on ``tests/cases/verify/sky130_dfrtp_1.lib`` and ``sg13g2_dfrbpq_1.lib`` with ``-j 1``, run twice. A cold ``.op`` without the ``.nodeset`` lines lands on the opposite stored value in 4 of the 12 states on each kit, so every state is written first.

Bus holder
----------

sg13g2_sighold was characterised alone at each sample corner on commit ``a8354c3``, and the written library was checked with the states bench, which holds SH with a source where acleak leaves it to the keeper::

    ./target/release/acleak characterise --kit sg13g2 --corner CORNER --cell sighold -j 1
    ./target/release/acleak verify states --kit sg13g2 --corner CORNER -j 1

Both states of every corner were accepted on the first gmin rung. The written value has SH left to the keeper, and the held copy is the one whose source holds SH at the state's rail. The error is that of the shipped value against the written one.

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
     - 184.238 pW
     - 3.2 %
   * - typ_1p20V_25C
     - ``SH``
     - 133.146 pW
     - 133.145 pW
     - 0.0002
     - 138.903 pW
     - 4.3 %
   * - slow_1p08V_125C
     - ``!SH``
     - 135.800 pW
     - 135.799 pW
     - 0.0001
     - 140.385 pW
     - 3.4 %
   * - slow_1p08V_125C
     - ``SH``
     - 998.721 pW
     - 998.649 pW
     - 0.0014
     - 1003.38 pW
     - 0.5 %
   * - fast_1p65V_m40C
     - ``!SH``
     - 2878.47 pW
     - 2878.49 pW
     - 0.0001
     - 2889.35 pW
     - 0.4 %
   * - fast_1p65V_m40C
     - ``SH``
     - 386.983 pW
     - 386.983 pW
     - 0.0000
     - 397.867 pW
     - 2.8 %

The largest gap between SH left to the keeper and SH held is 7.2e-5 of P (slow_1p08V_125C ``SH``), against the 1 % that a state must meet. The capacitance of SH is that of a 100 ps edge driven against the keeper (method, Bus holders):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise
     - Fall
     - Written
     - Shipped
   * - typ_1p20V_25C
     - 7.294 fF
     - 4.852 fF
     - 7.294 fF
     - 18.19 fF
   * - slow_1p08V_125C
     - 6.112 fF
     - 4.454 fF
     - 6.112 fF
     - 11.49 fF
   * - fast_1p65V_m40C
     - 8.444 fF
     - 5.336 fF
     - 8.444 fF
     - 29.17 fF

Sign-off
--------

``.ci/run`` on a clean clone of af96907 with an empty HOME, restricted to two cores with ``taskset -c 0,1``, passed in 1046 s (17 min 26 s) and ended in SIGNOFF PASS for both kits. The steps took:

.. list-table::
   :header-rows: 1

   * - Step
     - Time on two cores
   * - build, with the crates fetched into an empty cargo home
     - 116 s
   * - ``cargo test --release`` (324 tests)
     - 244 s
   * - characterise the sample of both kits at all seven corners
     - 36 s
   * - ``signoff run signoff/sky130hd.toml``
     - 254 s
   * - ``signoff run signoff/sg13g2.toml``
     - 396 s

Each sign-off runs liberty, logic (against both the Liberty function and the kit's Verilog), arcs (pin capacitance and three leakage states per cell, each within a factor of 1.35 of signoff's own ngspice runs), rebuilt, the spec rows of the states and decoder benches at every corner, and the faults. Most of the sign-off time is the faults, each of which rebuilds acleak and characterises again in a copy of the project: two on sky130hd and four on sg13g2. The libraries have no timing arcs, so signoff notes them as left out and its reference check has nothing to compare.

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

Without header or footer switches the least-leakage vector is not one of the paper's. On sky130 it is EN=0 A=1100 at every written corner, with all-zero 4.0 % and all-one 2.6 % below the mean of the other 24 at tt_025C_1v80. On sg13g2 at typ_1p20V_25C it is also EN=0 A=1100, and all-zero lands fourth at 5.6 % below the mean while all-one lies 3.4 % above it. Only at slow_1p08V_125C does all-zero come first (23 % below the mean). The paper's 50 % (all-zero, header only) and 40 % (all-one, footer only) need the sleep switches, which come with the lpflow work, so they are printed beside ours for comparison only. Each corner's table and bar chart are in ``build/report/KIT/CORNER/decoder.md`` and ``decoder.svg``. Since de9f3fb the table also gives each vector's subthreshold, gate and junction parts from the device currents of the flat ``.op``. At sg13g2 typ_1p20V_25C the all-zero vector splits into 628.2 pW subthreshold, 1285.3 pW gate and 3.7 pW junction, and the parts of every vector sum to the flat power within 0.002 % (``acleak decoder`` after ``acleak characterise -j 8``).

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

Parts of the nand3_1 leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both nand3_1 cells were run at their typical corner with ``acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 -j 1`` and ``acleak characterise --kit sky130hd --corner tt_025C_1v80 --cell nand3_1 -j 1``. The parts come from the split described in the method, in pW. The sky130 column was read again on ``09ad971``, after P moved to the sources at 0 V (method, Where the sum goes).

.. list-table::
   :header-rows: 1

   * - State
     - sg13g2 P
     - subthreshold
     - gate
     - junction
     - sky130 P
   * - ``!A&!B&!C``
     - 66.67
     - 2.15
     - 64.51
     - 0.00
     - 0.0559
   * - ``A&!B&!C``
     - 46.75
     - 3.84
     - 42.91
     - 0.00
     - 0.0921
   * - ``!A&B&!C``
     - 49.85
     - 1.20
     - 48.64
     - 0.00
     - 0.0776
   * - ``A&B&!C``
     - 37.95
     - 16.37
     - 21.58
     - 0.00
     - 0.2386
   * - ``!A&!B&C``
     - 71.46
     - 3.84
     - 67.61
     - 0.00
     - 0.0587
   * - ``A&!B&C``
     - 62.59
     - 16.67
     - 45.91
     - 0.00
     - 0.2083
   * - ``!A&B&C``
     - 89.21
     - 18.51
     - 70.70
     - 0.00
     - 0.2217
   * - ``A&B&C``
     - 238.59
     - 161.67
     - 76.30
     - 0.61
     - 8.1737

On sg13g2 the vector with all but the bottom device on (``A&B&!C``) leaks least, 37.95 pW against 66.67 pW with every input low. Gate tunnelling dominates every state but ``A&B&C``, and turning the upper devices on moves their gate current onto the one device that is off, which is the paper's argument in section 3. On sky130 the cards carry no gate current, the gate part is exactly zero, and all-off is the least at 0.0559 pW, just under ``!A&!B&C`` at 0.0587 pW. The sky130 ``A&B&C`` state is almost all junction (8.15 of 8.17 pW), the n-well of the three PMOS at Y.

Gate part by a second method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked the split once against a run with the gate current removed from the models. The test ``cargo test --release --test split second_method_nand3 -- --nocapture`` characterises sg13g2_nand3_1 at typ_1p20V_25C twice. The second run points the kit at a scratch copy of ``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib`` and ``sg13g2_moslv_parm.lib`` in which every ``swigate`` is set to 0. The power of ``A&B&C`` without gate current stands in for the subthreshold and junction parts, and the difference of the two runs for the gate part. Each must come within 10 % of the split.

.. list-table::
   :header-rows: 1

   * - ``A&B&C`` (pW)
     - Split
     - Second method
     - Difference
   * - subthreshold and junction
     - 162.280
     - 162.284
     - 0.003 %
   * - gate
     - 76.302
     - 76.302
     - 0.0003 %

With ``swigate = 0`` the split of the same run reads a gate part of exactly zero, and the flags scan of the copy reports gate current off.

Split charts
~~~~~~~~~~~~

Every characterise run writes one chart per cell to ``build/report/KIT/CORNER/split_CELL.svg``, with the states along the x axis and the subthreshold, gate and junction parts stacked in pW, as in the paper's Nand3 figure. A cell gets no chart when any of its states lacks a split or a device current, and the run prints the reason instead. For sg13g2_nand3_1 at typ_1p20V_25C the chart shows the gate part on top of a thin subthreshold part in every state but ``A&B&C``, the same figures as the table above.

Length fault of the nand3_1 bottom device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fault doubles the length of XN2 of sg13g2_nand3_1 (the NMOS driven by C, source on VSS) in the subcircuit that acleak writes into its deck. We ran ``acleak characterise --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 -j 1`` with and without the patch, and ``acleak verify states --kit sg13g2 --corner typ_1p20V_25C --cell sg13g2_nand3_1 --max-ratio 1`` on the faulty library. The longer device raises ``A&B&!C`` from 37.95 to 101.15 pW (ratio 33.3 against the bound), and the states bench puts 7 of the 8 states past the bound. Only all-low stays within it. Every state with C high moves by 85.7 pW through the larger gate area, and ``A&!B&!C`` and ``!A&B&!C`` move by 7.0 and 16.5 pW.
