Method
======

acleak simulates each cell of a kit in every input state and takes the DC power delivered by all of the cell's sources as the leakage of that state. Everything it writes comes from its own ngspice runs, at the corner that the kit's shipped Liberty header defines.

Corners and supplies
--------------------

A corner is read from the shipped Liberty of the kit (``kits/KIT.toml`` gives the file pattern). The library name gives the corner name and, by its first word, the model section (``tt_025C_1v80`` selects ``tt``, ``typ_1p20V_25C`` selects ``mos_tt``). ``operating_conditions`` gives the temperature and supply, and ``leakage_power_unit`` and ``capacitive_load_unit`` the units we write in. Every ``pg_pin`` of a cell gets the voltage that ``voltage_map`` gives its ``voltage_name``. sg13g2 ships no ``pg_pin``, so its supplies are the subcircuit ports that the kit file names (VDD at the corner voltage, VSS at 0 V), and the written library adds ``pg_pin`` groups and a ``voltage_map`` for them.

The model section is expanded into the deck as the ``.include`` lines it holds, with their paths made absolute. ngspice takes about 8 s to load sky130's ``tt`` through ``.lib sky130.lib.spice tt`` and under 1 s through the same includes, so the expansion is worth it on every worker.

Workers
-------

The cells of a corner are split into groups, and a pool of ``-j`` worker processes takes the groups one at a time, largest first. Each worker owns one libngspice instance, one run folder (``build/run/KIT/CORNER/RUN/worker-N/``) and one deck with every cell of its group, so the models are loaded once per worker. ngspice is told ``set num_threads=1`` before the deck is loaded. Its OpenMP loops default to two threads, and on two cores with two workers they spin against each other: the sky130 sample took 87 s that way and 7 s single-threaded.

In the deck every cell instance has its own supply, well and input sources, each holding a ``.param`` value. A state is set by ``alter`` on the input sources, and one ``.op`` then solves every cell of the worker at once.

Every ``.op`` and every transient of a deck simulates all of its cells, including those that have nothing left to measure. The cost of a group is therefore its device count times its largest state and capacitance-run counts, plus the load of its devices, and we sort the cells by their run and state counts and cut the list wherever a group would pass its share of the total (the total over three groups per worker). A cell with 130 capacitance runs (a2111o_1 and its kin) thus never shares a deck with an inverter, and the whole run costs close to the sum of what each cell needs on its own. We weigh the parts in eighths of a transient: a state is one, a capacitance run eight and loading a device 32. The ratios are rough. A sky130 worker of ten cells run alone loaded a device in about two transients' time, and in the shared whole-kit run the large decks loaded slower still, so the load weight was set to four transients. A deck also holds at most 250 devices, because a sky130 device takes about 0.8 MB once ngspice has elaborated it. Without the cap the whole combinational run peaked at 770 MB in one worker, and its largest deck held 904 devices. A cell larger than the cap runs alone.

A group whose worker dies, or in which a cell fails, is split: each cell that did not finish runs again in a worker of its own. A cell is reported as failed only when it fails alone, and a worker that dies alone is started again at most twice.

Plan and merge
~~~~~~~~~~~~~~

A whole kit at every corner is a set of independent jobs, one per (kit, corner, group), and ``acleak plan`` writes them out for a scheduler that acleak does not own (GNU make, GNU parallel, a Slurm array). It takes the cells and corners that ``characterise`` would take and deals them into the same groups for ``-j`` workers. Each job is the ``job.json`` that a local worker reads, in ``FOLDER/KIT/CORNER/worker-N/``, and ``FOLDER/KIT/CORNER/plan.json`` lists the jobs, the cells in the order asked and the cells refused before simulation. Every path in a job is absolute, so any machine that sees the same paths can run it from any folder. Planning a corner again clears its folder first, so results of an earlier plan never reach a merge.

``acleak merge`` reads every job's ``result.json`` and applies the rule above, with the same code as ``characterise``, then writes the results, the library, the split charts and the audit. The same groups give the same decks, so a plan run elsewhere writes the same library as ``characterise -j N`` here, and the results differ only in their log paths. A merge names every job whose result is missing, cannot be read, comes from another run or job, was simulated from other inputs or leaves out a cell of its job, all in one call, and prints the command of each. It also fails when a job file is missing or garbled, when the plan folder has moved since the jobs were written, or when the inputs have changed since the plan. A merge that fails writes nothing and leaves the corner's published library, results and report as they were.

A scheduler cannot run the next round of the rule, so the merge does it in two steps. Cells that failed in a job of several cells, and a single cell whose worker reported a group error, are planned again in jobs of their own (``worker-N`` after the last one, recorded in ``plan.json``). The merge prints their commands on stdout, names the cells on stderr, writes nothing and exits non-zero. Once those commands have run, a second merge takes their results, and a cell then counts as failed only if it failed alone, as in ``characterise``. For example, sg13g2_antennanp planned with inv_1, nand2_1 and nor2_1 at ``-j 1`` shares a job with inv_1. Its capacitance transient stops, the first merge plans ``worker-3`` with the antenna cell alone, and the second merge writes the three gates and reports the antenna cell as failed with the log of ``worker-3``. A worker that dies without writing a result is not restarted by the merge, which fails on it until the job has run to the end.

Leakage of a state
------------------

The leakage power is

.. math::

   P = -\sum_k V_k I_k = -\sum_k (V_k - V_{DD}) I_k

over every source of the cell, with ngspice's branch current :math:`I_k` positive into the source's + node. Supplies, wells and inputs held high all count, so the gate current drawn from a driven input is part of P. The two sums are equal because the currents of a cell's sources add up to zero. We compute the second, which reads only the sources at 0 V (ground, p-well and every input held low): ngspice resolves their branch currents to the size of the cell's own currents, while the branch of a source at the supply can carry femtoamperes of rounding (see Where the sum goes below).

ngspice's default gmin of 1e-12 hides leakage, so every state starts at gmin 1e-18 and climbs a ladder of five rungs up to 1e-14, while abstol (1e-15) and reltol (1e-4) stay fixed. Options are written as ``.option`` lines and issued again before every ``.op``, because ``reset`` drops options set by command. A state is accepted at the first rung where all of these hold:

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - ngspice printed no error, failed stepping or aborted analysis, and the new plot holds every vector read
     - none may appear
   * - each output sits at the rail that the shipped function gives
     - within 10 % of the supply
   * - the same state at ten times the gmin
     - within 1 % or 1 fA times the supply voltage

The rung of the check point is the first point of the next rung, so a climb costs one ``.op`` per rung. A state that fails the last rung makes the cell fail with the reason from every rung and the worker's log, and the cell gets no value.

The source currents of every state are also summed and kept in the results as ``current_sum``. The sum is a record, not a check. On small cells it is rounding of about 7e-17 A, but on large sky130 cells it reaches several femtoamperes and does not move with abstol, vntol or gmin. When we used it as a check it refused 17 of the 334 combinational sky130_fd_sc_hd cells on every rung.

Where the sum goes
~~~~~~~~~~~~~~~~~~

We traced the sum on clkinv_16 ``!A`` at tt_025C_1v80. The cell has 24 pfet_01v8_hvt with their bulk on VPB and 16 nfet_01v8 on VNB, and with A low every pfet has drain, source and bulk at 1.8 V. The deck ``decks/clkinv16_residual.sp`` uses the kit's plain netlist and the ``tt`` section of the combined library, and gives every figure here::

   ngspice -b decks/clkinv16_residual.sp

.. list-table::
   :header-rows: 1

   * - Run
     - VPB delivers
     - Sum into the cell
     - P from the sources at 0 V
     - P from the sources at the other rail
   * - as characterised
     - 4.01 fA
     - 3.94 fA
     - 1.1581580 pW
     - 1.1652460 pW
   * - every potential 1.8 V lower
     - 8.3e-22 A
     - 0.23 fA
     - 1.1581580 pW
     - 1.1577364 pW
   * - pfet body resistors at 50 kOhm
     - 9.2e-19 A
     - -0.08 fA
     - 1.1581580 pW
     - 1.1580207 pW

The pfets report junction and substrate currents below 1e-22 A and no GIDL or gate current, so the n-well should carry nothing, yet VPB delivers 4.01 fA. The sky130 cards set ``rbodymod = 1``, which joins each bulk terminal to three internal body nodes through 50 Ohm resistors. Those 72 resistors put terms of about 36 mA (0.02 S times 1.8 V) into the VPB row of the matrix, and the solved branch current is their difference. The body nodes themselves sit only 4 to 7 double-precision steps (2.2e-16 V each) above VPB, which accounts for 0.45 fA through the resistors, and the rest is rounding in the branch current. Moving every potential down by 1.8 V puts the n-well at 0 V, where those terms vanish, and the rounding moves to the rail that now sits at -1.8 V. Raising the body resistors shrinks the terms a thousandfold.

In all three runs the sources at 0 V give the same P to eight digits, while the sources at the other rail move by up to 0.6 %. Neither change alters the physics of the state, so P is read from the sources at 0 V, and the sum of all source currents stays in the results as a record of the rounding. VNB takes a real 160.4 fA. It is 10 fA from each of the 16 nfet junctions at Y, which is what BSIM4 falls back to for a junction with no area or perimeter, and the plain netlist gives none.

Until commit ``b4b5257`` P was read from the sources at the supply. The rounding then entered P, the written ``!A`` was 0.6 % above the value here, and because the rounding depends on the whole matrix, the same state moved by up to 0.18 % with the cells that shared its deck. The split below closes against P only since the change. On the committed samples the sky130 states moved by up to 0.18 % at tt_025C_1v80, 0.67 % at ff_n40C_1v95 and 0.74 % at ss_n40C_1v60, and sg13g2 states by at most 0.0007 % (``scripts/compare_sample.py`` against the samples of ``12da602``). Cells whose states leak through the same devices now agree, for example sky130 inv_1 ``!A``, nand2_1 ``!A&B`` and nand3_1 ``!A&B&C`` at ss_n40C_1v60 all read 16.09033 fW, where they read 16.109, 16.130 and 16.068 fW before. Between ``-j 1`` and ``-j 8`` on the sample, which deal the cells into different decks, every state now agrees within 0.0004 %.

Splitting the current
---------------------

Every MOS leaf reports its branch currents at the accepted ``.op`` through the same session, as device vectors such as ``@n.x_c0.xn2.nsg13_lv_nmos[ids]`` (PSP through OSDI) or ``@m.x_c0.x2.msky130_fd_pr__nfet_01v8[id]`` (BSIM4). Every ``.op`` of the sweep is preceded by ``save all`` and a ``save`` of each of these vectors, and ngspice sends them with the operating point through its data callback, so a point is read in one pass. Asked for one by one, each device vector cost about 0.2 ms, which was 22 s of the 23 s states sweep of a five-cell sky130 worker (a32o_4 and its kin). The saves are deleted after the ``.op``, because ``reset`` drops them and a transient would store them at every time point. Each branch current times the voltage across that branch is its power, and by Tellegen the branches of all devices add up to P. We sum them into three parts, as in the gate-leakage paper's Nand3 figure (Rao, Burns and Brown, "Circuit Techniques for Gate and Sub-Threshold Leakage Minimization in Future CMOS Technologies", section 3).

.. list-table::
   :header-rows: 1

   * - Part
     - PSP quantities
     - BSIM4 quantities
   * - subthreshold
     - ``ids`` times ``vds``
     - ``id`` times the drop across the channel
   * - gate
     - ``igs``, ``igd``, ``igb``
     - ``igs``, ``igd``, ``igb``, ``igcs``, ``igcd``
   * - junction
     - ``idb``, ``isb`` (junctions, GIDL, GISL and avalanche)
     - ``ibd``, ``ibs``, ``isub``, ``igidl``, ``igisl``

Both models report currents and voltages with NMOS polarity, so a PMOS needs no sign of its own. BSIM4 swaps drain and source when ``vds`` is negative and reports ``id`` and ``isub`` for the swapped device, so their drops are taken the same way. A quantity that ngspice does not return fails the state with the device and vector named. It is never counted as zero. A cell that contains a device other than a kit MOS wrapper (a diode) keeps its states without a split, and ``split_missing`` in its results says why. A flip-flop's states are split the same way at the ``.op`` that holds each written state.

The flags report (``build/report/KIT/CORNER/flags.md``) lists the tunnelling and GIDL switches of every MOS card that the corner's model section reaches, read from the card text (BSIM4 ``igcmod``, ``igbmod``, ``gidlmod``, PSP ``swigate``, ``swgidl``). A switch that a card does not set is reported with the model's default and marked so. Where every card has its gate switches at 0 (sky130 today), the gate part is written as exactly zero with that reason, and a gate current read there fails the state.

Each worker also runs ``showmod`` on every MOS device of its cells after the deck is loaded and compares the switches with the card text, exactly. ngspice cuts long model names short in that listing (sky130 devices show as ``phighvt_model`` and so on), so every card whose name begins with the printed name must agree. A cell whose devices disagree gets no split, and the run names the device and the two values. ngspice prints ``?????????`` for the ``gidlmod`` of a sky130 instance, and its full ``showmod`` listing has no such line: the cards are BSIM4 version 4.5, which ngspice runs as BSIM4v5, a model without ``gidlmod``. The check therefore asks for the model's ``version`` too, and takes an unreadable ``gidlmod`` only from a model before version 4.6. There the card's ``gidlmod`` does not act, and GIDL follows ``agidl``, ``bgidl``, ``cgidl`` and ``egidl`` alone, as the flags report says.

Each state carries ``residual``, the sum of the parts minus P, and the split must close within 0.1 % of P. On the sample at every corner of both kits the largest residual is 3.5e-5 of P (sg13g2 inv_1 ``!A`` at typ_1p20V_25C) and on sky130 3.1e-5 (nand2_1 ``A&!B`` at ff_n40C_1v95), from ``acleak characterise -j 4`` on ``09ad971``. While P was read from the sources at the supply, five sky130 states at tt_025C_1v80 missed by up to 0.18 %, each by the rounding in the VPB branch current traced above.

Pin capacitance
---------------

Each input is driven through a rise at 0.2 ns and a fall at 1.7 ns, each 100 ps from rail to rail, while the other inputs sit in a side state. The side states used are those that keep every output static. Where no side state does (an inverter), all of them are used. The charge that the pin's source delivers is integrated from 0.1 to 1.6 ns for the rise and from 1.6 to 3.1 ns for the fall, and divided by the supply voltage. ``capacitance`` is the larger of the rise mean and the fall mean over the side states. The pulse waveforms are set with ``alter @source[pwl]``. Transient k of a deck carries the k-th run of every cell that has one, and a cell with fewer runs sits with its inputs low for the rest.

The run is 3.2 ns long. Until the scaling work it was 11 ns, with 4.4 ns after each edge, and capacitance took most of a whole-kit run. Most of the charge has arrived by the end of the edge. What follows is a slow tail from nets between two off devices, which move only by leakage, and from the pin's own DC current. A longer window adds more of that tail, and neither window reaches a settled value. We keep 1.3 ns after each edge. On the sample, with ``-j 3``, every pin capacitance is within 1 % of the 11 ns value except sg13g2 nor2_1 A at typ_1p20V_25C, which drops by 1.0 % (2.7987 to 2.7706 fF). Its 11 ns fall edge read 2.7987 fF and its rise 2.7765 fF, while both edges read 2.767 to 2.771 fF in the 3.2 ns run, so the part left out is the tail that made the two edges disagree. The output pin Z of ebufn_2 moves by up to 0.89 % (sg13g2 slow_1p08V_125C), and every other pin by at most 0.54 % (sg13g2 nand2_1 A). With 0.8 ns after each edge, nor2_1 A dropped by 1.1 % and ebufn_2 Z by 1.2 %, and with a maximum step of 50 ps in place of 20 ps the values moved by 0.7 %, so both are kept as they are.

Transients that stall
~~~~~~~~~~~~~~~~~~~~~

Every transient is stopped after 500 time points (ngspice's ``stop after``) and then fails like one that ngspice aborts. Of the 12376 capacitance and write transients of ``acleak characterise --all`` for both kits at their six sample corners (on ``51e23f1``), none but antennanp's took more than 251 points, and most take 160 to 210. The limit is a count, so a run gives the same answer on a busy machine. One transient simulates every cell of its deck, and a single cell that stops it would fail all the others. When a capacitance run with several cells fails, we therefore repeat it once for each of its cells, with only that cell's pin ramped and the inputs of every other cell low, and a cell fails only when its own repeat fails. The failed cell then runs again in a worker of its own (Workers).

In a deck shared with other cells, the antennanp run below can crawl on at steps near the least that ngspice allows instead of stopping. One such run of twelve cells at typ_1p20V_25C had gone on for ten minutes when it was stopped by hand. With the limit, the whole sg13g2 run at that corner pays a few seconds for it.

sg13g2 ``antennanp`` fails this way at two of its three corners. Its pin A carries two antenna diodes, ``dantenna`` from VSS to A and ``dpantenna`` from A to VDD. Each is a subcircuit of three level 1 diodes (area, perimeter and corners), each with its own series resistance. The trouble is in the area diode of ``dantenna`` (model ``darea``, 0.6084 µm², 360 kΩ in series). Its card gives a transit time ``tt=7.009e-7`` and a soft breakdown (``bv=11.64 ibv=3.458e-7 nbv=48.9``), which sets the reverse leakage.

ngspice places the breakdown exponential so that it carries ibv at -bv (at level 1, ibv is not scaled by area). With nbv = 48.9 the exponential grows by a factor of e every 1.26 V, and the knee voltage that ngspice derives comes out at -24.6 V at 25 °C. ngspice switches to the breakdown expression once the reverse bias passes both 3 n Vt and the knee. Any reverse bias passes a knee at -24.6 V, so here the breakdown expression covers the whole reverse range and meets the ordinary diode expression at -3 n Vt, where the two do not agree:

.. list-table::
   :header-rows: 1

   * - Temperature
     - 3 n Vt
     - Reverse current just inside
     - Reverse current just past
     - Charge step (tt times the difference)
   * - -40 °C
     - 60.82 mV
     - 6.1e-20 A at 60.7 mV
     - 2.459e-12 A at 61.0 mV
     - 1.7 aC
   * - 25 °C
     - 77.77 mV
     - 4.84e-19 A at 77.6 mV
     - 3.478e-11 A at 77.8 mV
     - 24.4 aC
   * - 125 °C
     - 103.86 mV
     - 1.9e-14 A at 103.7 mV
     - 3.785e-10 A at 104.3 mV
     - 265 aC

At 1.2 V and 25 °C the diode draws 8.497e-11 A from the breakdown expression, which is most of the leakage of state ``A``.

A transient cannot follow a charge that jumps with voltage. To move the junction across -3 n Vt, the whole step must arrive within one time step. If the circuit cannot deliver it in that step, no junction voltage solves the node equation, Newton fails, and ngspice shortens the step, which only makes it worse. At 25 °C the rising edge of A drives the junction with about 1.8 µA as it crosses, so any step longer than 14 ps gets across, and the 20 ps steps do. After the falling edge, though, the junction relaxes towards 0 V through its series resistance alone. It reaches -77.77 mV 0.47 ns after the ramp with 0.216 µA of drive, which needs a step of at least 113 ps. There ngspice cuts its step from 20 ps to below 1 ps and stops at 2.272 ns with "Timestep too small" at the diode's internal node.

The deck ``decks/antennanp_charge_step.sp`` holds the cell alone with the kit's models and gives every figure in this section::

   ngspice -b decks/antennanp_charge_step.sp

.. list-table::
   :header-rows: 1

   * - Ramp of A
     - Maximum step
     - Other setting
     - Result
   * - 100 ps
     - 20 ps
     - as characterised
     - "Timestep too small" at 2.272 ns, junction at -77.83 mV
   * - 10 ps, 30 ps, 300 ps, 1 ns, 3 ns
     - 20 ps
     -
     - stalled on the rising edge (0.219, 0.229, 0.296, 0.387 and 0.563 ns after 2000 points), junction at -77.771 mV
   * - 100 ps
     - 50, 100, 150, 200 ps
     -
     - "Timestep too small" at 2.260 to 2.270 ns
   * - 100 ps
     - 250, 300, 500 ps
     -
     - reaches the end
   * - 100 ps
     - 20 ps
     - ``method=gear``, ``trtol`` 1 or 50, ``chgtol=1e-16``, ``itl4=1000``, ``bypass=0``, ``reltol=1e-3``, or ``reltol=1e-3 abstol=1e-12 gmin=1e-12``
     - "Timestep too small" at 2.270 to 2.272 ns
   * - every ramp above
     - 20 ps
     - ``tt = 0`` on darea (``altermod``)
     - reaches the end

With tt = 0 every ramp gets through, so the charge step is the whole cause. A slower or faster ramp only moves the crossing onto the rising edge, and no tolerance setting helps, because the node equation has no solution for a short step. Only a maximum step of 250 ps or more gets through, and only because one step happens to span the crossing. We do not use it. It would apply to every cell, and a maximum step of 50 ps already moved the sample values by 0.7 % (Pin capacitance).

How the cell ends at each corner, characterised alone with ``acleak characterise --kit sg13g2 --corner CORNER --cell antennanp``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Step needed after the fall
     - Outcome
   * - fast_1p65V_m40C
     - 10 ps
     - written, A at 1.527 fF
   * - typ_1p20V_25C
     - 113 ps
     - "Timestep too small" at 2.272 ns in capacitance run 1
   * - slow_1p08V_125C
     - 921 ps
     - stopped after 1000 time points in capacitance run 1 (the limit was 1000 then)

The fast corner is sound as written, because a transient that completes delivers the whole step in its charge wherever the crossing falls. At the other two corners the cell stays failed. The diffusion charge is a sizeable part of the pin's charge there. At 25 °C the rise reads 2.0432 fC (1.703 fF) with the card as given and 1.9838 fC (1.653 fF) with tt = 0, so 2.9 % of it is tt times the breakdown current, and at 125 °C the step alone is 265 aC. The cell can be written at every corner once ngspice joins the two expressions, or once the card's breakdown gives a knee that ngspice places at a positive voltage. The kit's model files are not ours to change.

Stored states
-------------

A flip-flop's state includes the value it holds, so sky130 ``dfrtp_1`` has a state for every level of CLK, D and RESET_B with Q high and with Q low. States that the clear rules out (``!RESET_B`` with Q high) are not simulated, and the results list them as unreachable, which leaves 12 states for ``dfrtp_1`` and for sg13g2 ``dfrbpq_1``. The ``when`` names Q and follows the variable order of the shipped table (``RESET_B&CLK&D&!Q`` for sky130, ``!CLK&D&RESET_B&Q`` for sg13g2).

A cold ``.op`` does not know what was stored. On ``dfrtp_1`` at tt_025C_1v80 it lands on Q high whenever CLK is high and on Q low whenever CLK is low, so ``RESET_B&CLK&!D&!Q`` and ``RESET_B&!CLK&D&Q`` come out with the wrong value. We therefore write each state before we solve it:

1. A transient in the worker's own session clocks the value in. The clock rises at 1 ns with D at the value and the clear released, returns to the state's level at 3 ns, and the other inputs move to the state's levels at 5 ns (a state with the clear asserted is cleared at that point).
2. The internal nets of the instance are read at the end of the transient. Every net has a ``.nodeset`` line in the deck with its own parameter (``c0_node3``), and ``alterparam`` sets those parameters to the read voltages and the input parameters to the state's levels.
3. ``reset`` makes the deck take the new parameters, and the ``.op`` ladder runs as for logic cells, with the options issued again before every ``.op``.

The state is accepted when Q sits at its rail and every internal net is within 10 % of the supply of the voltage the transient left it at, on both points of the rung. A state that lands elsewhere fails the cell with the state and the net named.

The transient holds the state's levels for a whole second of simulated time, which costs only a few steps. A net between two off devices in a stack is kicked by the clock and data edges and afterwards moves only by leakage. With a 5 ns hold, ``a_1462_47#`` of ``dfrtp_1`` was still at -0.26 V when the ``.op`` put it at 0.026 V, and the state was refused for a net that stores nothing. After a second every net is at its DC level within the 10 %, at every sample corner of both kits. A maximum step above 1/50 of the run made the clock edges fail with "timestep too small", so the step is capped there.

The ``.nodeset`` lines are checked in the rendered deck before it is loaded, because a missing line lets the ``.op`` run cold without a word from ngspice. An ``alterparam`` that ngspice refuses fails the cell with the parameter named.

Input capacitance of a flip-flop uses side states that hold the stored value through both edges of the ramped pin. A flop's side state includes that value, and the results name it last (``!CLK&!RESET_B&!Q``). Where the flop has a clear or preset, the side must force Q, and because the ramp starts low it must force Q at that level. For ``dfrtp_1`` this means RESET_B low while CLK or D ramps (two sides each) and any level of CLK and D while RESET_B ramps with Q held low (four sides).

A flop without a clear or preset (sky130 dfxtp, dfxbp, edfxtp, edfxbp, sdfx and sedfx) has no pin that forces Q, so we start each run from a written state instead. Before the transient, the instance's ``.nodeset`` and input parameters are set with ``alterparam`` to the accepted state that has the ramped pin low, the side's levels and the held value, and a ``reset`` makes the deck take them. The transient is run without ``uic``, so ngspice solves its initial point with the same ``.nodeset`` lines as an ``.op``, and Q starts at the written value. The sides then follow from the ``next_state`` of the shipped ``ff`` group:

* A pin other than the clock ramps with the clock still, so nothing is captured, and every side is used once with Q low and once with Q high.
* The clock ramp makes one active edge. Its sides are those where ``next_state``, at the side's levels and with the held value, gives that value back. For ``dfxtp_1`` these are ``!D&!Q`` and ``D&Q``. An enable flop also keeps either value with DE low, and a scan flop with SCE high needs SCD at the held value in place of D.

A flop whose ``next_state`` gives no such side for its clock (a toggle) fails with the pin named, as does a missing or unreadable ``next_state``. The number of runs per pin is

.. list-table::
   :header-rows: 1

   * - Cells
     - CLK
     - Each other input
   * - dfxtp, dfxbp
     - 2
     - 4 (D)
   * - edfxtp, edfxbp
     - 6
     - 8 (D, DE)
   * - sdfxtp, sdfxbp
     - 8
     - 16 (D, SCD, SCE)
   * - sedfxtp, sedfxbp
     - 20
     - 32 (D, DE, SCD, SCE)

Latches
~~~~~~~

A latch (a ``latch`` group with ``enable`` and ``data_in``) is handled as a flop whose clock is the enable. With the enable inactive the latch holds either value, so such a level has a state per stored value. With the enable active the latch is transparent and Q follows ``data_in``, so that level has one state, and the state with the other value is listed as unreachable together with those ruled out by the clear. sky130 ``dlrtp_1`` therefore has 10 states and 6 unreachable ones, as its shipped table has:

.. list-table::
   :header-rows: 1

   * - RESET_B
     - GATE
     - States
   * - low
     - either
     - Q low, forced by the clear
   * - high
     - low
     - Q low and Q high for each level of D
   * - high
     - high
     - Q equal to D

The write transient is the flop's, with the enable in place of the clock. The latch is opened at 1 ns with D at the value and the clear released, closed again (or left open for a transparent state) at 3 ns, and the other inputs move at 5 ns. The ``when`` names Q in the variable order of the shipped table where its groups are plain products over the inputs and Q (sky130), and in the order of the input pins followed by Q otherwise (sg13g2 writes ``*`` in mixed orders).

Capacitance runs of a latch start from a written state. A side is used with a stored value when that value holds at both ends of the ramp: the clear forces it, or the latch is closed, or it is open with ``data_in`` at that value. D therefore ramps only with the latch closed or cleared, and the enable only where D already sits in Q (``!D&!Q`` and ``D&Q`` for ``dlxtp_1``). A missing or unreadable ``enable`` or ``data_in`` fails the cell.

The states bench writes a latch in its own way. It opens the latch with D at the value and clear and preset released, closes it, and only then moves the inputs to the state's levels, because an open latch would follow D on the way.

Clock gates (sky130 ``dlclkp`` and ``sdlclkp``, sg13g2 ``lgcp`` and ``slgcp``) are described by a ``statetable`` group and a ``state_function`` on the gated clock, and they are refused.

Every capacitance run of a flip-flop, with or without a clear, is checked from its initial point to its end. At every time point each output must be within 10 % of the supply of the rail that the held value gives it (Q and Q_N). A run where an output leaves its rail fails the cell with the pin and side named, and its charge is not used. Opening the ``dfxtp_1`` CLK run for ``!D&!Q`` from the written state with Q high fails at 0 ns, and running CLK with D high from Q low, a side the plan leaves out, fails once the rising edge loads Q high.

Function
--------

The outputs of the accepted states, read at half the supply, form each output's truth table. It is minimised into a sum of products (prime implicants, essential primes first) and written as the pin's ``function``. A table that differs from the shipped function fails the cell.

Three-state outputs
-------------------

A cell whose shipped Liberty gives an output a ``three_state`` gets two more instances in the worker deck. Each is a copy of the cell with sources of its own and one more source that holds every three-state output at a rail, 0 V in the first copy and the supply in the second. The copies follow the cell's input levels and are solved in the same ``.op``, so they cost no extra runs.

In every state we read the current that each holding source pushes into the output. An output floats in a state when that current is at most vdd / 10 MΩ at both rails (180 nA at 1.8 V, 120 nA at 1.2 V). Otherwise it is driven. At every sample corner the disabled ebufn_2 of both kits takes at most 1.2 nA into a held output, and the enabled one conducts at least 51 µA against the opposite rail, so the limit sits about a hundred times from either side. sky130 ebufn_2 at tt_025C_1v80 reads

.. list-table::
   :header-rows: 1

   * - State
     - Z floating
     - P, Z floating
     - P, Z at 0 V
     - Into Z at 0 V
     - P, Z at 1.8 V
     - Into Z at 1.8 V
   * - ``!A&!TE_B``
     - driven
     - 5.593 pW
     - 5.593 pW
     - -3.03 pA
     - 634 µW
     - 352 µA
   * - ``A&!TE_B``
     - driven
     - 3.115 pW
     - 218 µW
     - -121 µA
     - 3.115 pW
     - 0.25 pA
   * - ``!A&TE_B``
     - 0.432 V
     - 2.858 pW
     - 8.117 pW
     - -3.03 pA
     - 3.088 pW
     - 0.23 pA
   * - ``A&TE_B``
     - 1.485 V
     - 5.310 pW
     - 5.541 pW
     - -0.19 pA
     - 5.316 pW
     - 0.07 pA

A floating output is accepted without the rail check, and its voltage is kept under ``floating`` in the results. A driven output must sit at the rail its function gives, as any other output does. The states where the output floats are minimised into the written ``three_state``, which must equal the shipped one, or the cell fails (``output Z: simulated three_state TE_B differs from the shipped (!TE_B)``). The function is judged on the driven states only. In the floating states it is a don't-care, and we fill those entries from the shipped function before minimising, so that ebufn_2 is written as ``A`` and not as whatever the floating voltages happen to spell.

The written leakage of a disabled state is that of the floating output, because the cell's own view has nothing on the net. The results also keep both held copies of every state under ``held``, with their power (the holding source included) and source currents, for a report of the disabled state with a bus keeper or another driver on the net. The held copies must pass the same gmin check as the state.

The output's capacitance is measured on the copy held at 0 V. Its holding source ramps the output through the same rise and fall as an input pin gets, with the inputs in each state where the shipped ``three_state`` holds, and the charge it delivers gives the output's ``capacitance`` as for an input. For the input pins, an output that is disabled at both levels of the pin counts as static, so pin A of ebufn_2 is measured with TE_B high and TE_B with A at either level. In every other capacitance run the copies sit in a disabled state, so no holding source fights a driver.

Bus holders
-----------

sg13g2_sighold is a bus holder. SH, its one pin, is ``inout`` with ``driver_type : bus_hold``, and inside the cell an inverter drives an inner net from SH while a weak inverter with 0.7 µm channels drives SH back from that net. The cell has no input. Its state is the level that the keeper holds on SH, so it has two states, written ``!SH`` and ``SH`` as the kit ships them.

A keeper has two stable points at DC and a metastable one between them, and a cold ``.op`` of sighold happens to land on SH low. The worker deck therefore holds four instances of a bus holder. The cell's own instance leaves SH to the keeper with a ``.nodeset`` at 0 V, and a copy does the same at the supply. Two more copies hold SH with a source, at 0 V and at the supply, as the held copies of a three-state output do. Every ``.op`` solves all four, so the states cost no more runs than any two-state cell. Both nodeset lines are checked in the rendered deck before it is loaded, as for a flip-flop. A state is read on the copy whose keeper holds the state's level, and it is accepted when, besides the checks of every state,

* SH sits within 10 % of the supply from the state's rail, and
* P equals that of the copy held at the same rail within the tolerance of the gmin check (1 % or 1 fA times the supply).

The shipped ``when : "SH"`` names the level on the net, and the cell leaks the same whether the keeper holds that level alone or another driver holds it too. The holding source sits where the keeper would put SH and only takes over the current that the keeper's weak device carries, so it moves SH by a few microvolts at most. At typ_1p20V_25C:

.. list-table::
   :header-rows: 1

   * - State
     - SH left to the keeper
     - P, left to the keeper
     - P, SH held
     - Into SH, held
     - Shipped
   * - ``!SH``
     - 0.58 µV
     - 178.481 pW
     - 178.481 pW
     - -75.8 pA
     - 184.238 pW
   * - ``SH``
     - 1.199998 V
     - 133.146 pW
     - 133.145 pW
     - 82.2 pA
     - 138.903 pW

We write the value with SH left to the keeper, which is the cell alone on a net that nobody drives, as for a floating three-state output. The held copies go into the results under ``held`` with their power (the holding source included) and source currents, and the voltage of SH under ``outputs``. The level of SH is given under each state's ``inputs``, so the audit matches the shipped groups as for any other pin. The states bench holds SH with a source at the level of each state, so it checks the written value against the other reading of the ``when``.

SH's capacitance is measured on the copy held at 0 V, whose source ramps SH through the same edges and windows as an input pin gets. That source has to overpower the keeper. Until SH crosses the switching point of the inner inverter, the keeper's weak device pulls against the edge, so the charge over swing counts that fight as well as the capacitance that SH presents at rest. The figure is therefore the charge a driver with a 100 ps edge delivers to move the net, and it grows with a slower edge. ``decks/sighold_edges.sp`` gives, at typ_1p20V_25C:

.. list-table::
   :header-rows: 1

   * - Edge
     - Rise
     - Fall
   * - 100 ps
     - 7.30 fF
     - 4.85 fF
   * - 300 ps
     - 10.71 fF
     - 5.53 fF
   * - 1 ns
     - 19.53 fF
     - 3.97 fF

SH held at either rail presents 2.54 fF at 0 V and 2.43 fF at 1.2 V (an AC analysis at 1 MHz in the same deck). acleak's own run reads 7.29 fF and 4.85 fF, and we write the larger, as for any pin. The kit ships 18.2 fF (26.8 fF rise, 9.6 fF fall).

A cell with an ``inout`` pin that is not a bus holder's, or with a bus holder's pin beside other pins, is still refused.

Liberty
-------

The library has the shipped header's units, ``operating_conditions`` and ``voltage_map``, and per cell the LEF area, the ``pg_pin`` groups, the pins with their functions, ``three_state`` conditions and measured capacitance, and one ``leakage_power`` group per state. A bus holder's pin is written ``inout`` with ``driver_type : bus_hold`` and its capacitance. A flip-flop keeps the kit's ``ff`` group and output functions (``IQ``), and its clock pin is written with ``clock : true``. Each ``when`` names every input, so the groups are complete and disjoint. ``related_pg_pin`` is the primary power pin, because OpenSTA weights conditional groups by the probability of their ``when`` and split groups would count a state twice. ``cell_leakage_power`` is the mean of the states.

Cells of every kind
-------------------

A cell has one state per combination of its inputs, whether or not it has an output. sky130 ``diode_2`` and ``lpflow_bleeder_1`` have one input and no output, so each has two states, and the input still gets a capacitance. A cell with no input (decap, fill and tie cells, ``macro_sparecell``) has one state, which is written as a single ``leakage_power`` group without ``when``. Outputs with constant functions (``conb_1`` HI is ``1`` and LO is ``0``) are checked at their rails like any other output.

A state can draw exactly nothing. ``conb_1`` holds its outputs through resistors with no load, so every source current is 0 A and the state is written and reported as 0. A sum of negated zeros is stored as 0, not -0. Nothing in the characteriser divides by a state's power, and the states bench measures against a bound with a floor, so a zero is never a divisor.

A cell whose subcircuit instantiates other cells of the kit netlist (``macro_sparecell`` uses ``nand2_2``, ``nor2_2``, ``inv_2`` and ``conb_1``) brings them into the deck. Every subcircuit that a worker's cells need goes in once, before its first user, and a subcircuit that contains itself is refused.

A cell that cannot be characterised is refused on its own, with its reason, before any simulation. The rest of the corner runs, and the command exits non-zero. A cell is refused when

* the shipped Liberty has no such cell, or the cell has a ``statetable`` group (the clock gates), or an ``inout`` pin other than a bus holder's,
* it is a flip-flop or latch whose ``clocked_on`` or ``enable`` is not a single pin, or with an output whose function is not one of its ``ff`` or ``latch`` variables,
* it has two power pins (``primary_power`` or ``backup_power``) with different ``voltage_name``, because the input levels and the related power pin then depend on the domain (sky130 level shifters and the KAPWR cells),
* its subcircuit ports and Liberty pins differ, or
* a device in it, or in a subcircuit it uses, has an ``area`` larger than the cell's own outline in the LEF.

The last rule catches a netlist whose area is written in another unit, as in ``diode_2`` below.

Diode area in the sky130 netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``diode_2`` contains one device, ``XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11``. The model passes ``area`` to a level 3 diode whose saturation current is ``js = 2.75e-15`` per unit of area. We ran the device alone at tt, 25 °C, reverse biased at 1.8 V:

.. code-block:: sh

   cat > diode_2.sp <<END
   * diode_2 device alone
   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
   .temp 25
   .option gmin=1e-18 abstol=1e-15 reltol=1e-4
   xd vnb dio sky130_fd_pr__diode_pw2nd_05v5 area=4.347e+11 perim=2.64e+06
   vnb vnb 0 0
   vd dio 0 1.8
   .control
   op
   print -vd#branch
   .endc
   .end
   END
   ngspice -b diode_2.sp

.. list-table::
   :header-rows: 1

   * - Device parameters
     - Current from the 1.8 V source
   * - ``area=4.347e+11 perim=2.64e+06`` (as the netlist writes them)
     - 6.917e-4 A
   * - ``area=0.4347 perim=2.64``
     - 1.474e-15 A

The current is proportional to the number written, so ngspice 45 takes the area as written. A plain level 3 diode (``js=1e-3``, ``area=1``) draws the same 1.000e-3 A with and without ``.option scale=1e-6``, which shows that ngspice applies no ``scale`` to a diode's area. The sky130 decks still need ``.option scale=1.0u`` for the MOS devices, whose widths the same netlist writes with a factor of 1e6 and a ``u`` suffix (``w=870000u`` reads as 0.87 and is scaled to 0.87 µm).

The diode area carries the same factor per length, so 1e12 for an area, but no suffix. 4.347e+11 is the drawn 0.4347 µm² in units of 1e-12 µm², and ngspice reads 1e12 times the area that the model expects. The diode is then larger than the whole cell (2.5024 µm² in the LEF), which is how acleak recognises the case, and ``diode_2`` is refused with the device, its area and the cell area in the reason. Written as ``area=0.4347 perim=2.64`` the device draws 1.474 fA, or 2.65 fW at 1.8 V. We do not write that figure, because the netlist is the kit's and acleak does not edit it.

Audit of the shipped tables
---------------------------

``acleak audit`` reads the shipped Liberty of a corner beside our results for it (``build/results/KIT/CORNER.json``) and says what is wrong in the shipped tables, most costly first. It also runs at the end of ``characterise`` for every corner just characterised. We match each simulated state to the shipped groups by evaluating every ``when`` on it. Output pins named in a ``when`` take the value of the shipped function, because sg13g2 writes its conditions with the output and with OR-ed terms (sg13g2_a221oi_1 ships 27 groups for its 32 states, one of them covering six). A cell without inputs ships its one state as ``cell_leakage_power`` alone, and we read it that way.

A flip-flop state is its input levels and its stored value. We read the stored value from the output that carries the ff variable (Q at its rail, as the results give it), and while the ``when`` are evaluated the ff variables take that value, so Q follows it through ``function : "IQ"``. The dfrtp_1 results then hold 12 states, each once, and the four states that clear rules out (``!RESET_B&Q``) are listed in the results but not simulated. A shipped group that holds only in such a state is reported as an unreachable state. The disabled states of a three-state buffer are audited like the others. Their output floats, and a ``when`` that names it (Z) still takes the value of the shipped function, so every group can be evaluated in every state.

The audit at the end of ``characterise`` also rebuilds the reports of every other corner whose results are present, of both kits. Only the corner just characterised can fail the run. When another corner's results cannot be audited (an older file, for example), that corner is left out of the reports and a warning naming it is printed on stderr and at the top of ``build/report/audit.md``. ``acleak audit`` with ``--kit`` or ``--corner`` rewrites the reports of the corners asked for, but each kit's histogram and ``build/report/audit.md`` are always written from every corner present, so a narrowed audit never leaves the summary with one kit.

We read the results through the worker's own types (``CornerResults`` and its states with their split), never through paths into the JSON, so the audit sees exactly the schema that the worker writes.

The error of a shipped value is (shipped minus simulated) divided by simulated. A table twice too high is then 100 % off and one half too low 50 % off. The bound of each cell class is set in the ``[audit]`` table of the kit file (``bound_pct``, at most 100), and it is 50 % for every class in both kits.

.. list-table::
   :header-rows: 1

   * - Finding
     - Rule
     - Change proposed
   * - missing state
     - no ``when`` holds in a state
     - add a group for the state with the simulated value
   * - duplicated state
     - two different groups hold in one state, or one group is repeated (it holds in exactly the same states as an earlier one)
     - narrow the ``when`` of the overlapping groups, or delete the repeat
   * - group that never holds
     - a group holds in no reachable state. Its cause is named: clear or preset asserted (``!RESET_B&CLK&D&Q`` in dfrtp_1), the latch transparent (``RESET_B*!GATE_N*D*!Q*Q_N`` in sg13g2 dllr_1, where Q follows D), or an output named at a level that its function never gives with the other pins (``RESET_B*!GATE_N*!D*!Q*!Q_N``, where Q_N is the inverse of Q)
     - delete the group
   * - value out of bound
     - the error is larger in magnitude than the class bound (at 50 %, +50.1 % and -50.1 % are out, +49.9 % and -49.9 % are in)
     - replace the value, or split a group that covers several states
   * - wrong related_pg_pin
     - the pin is not a ``pg_pin`` of the cell, is a well pin, or is left out on a cell with two or more power pins
     - name the primary power pin
   * - unit mismatch
     - the median ratio of shipped to simulated is nearest a power of 1000 other than 1, and dividing by that power brings every state of the cell within the bound. When every cell shows the same power, one finding names the header unit instead. A header whose ``leakage_power_unit`` is missing or unknown is read with its values in watts and is always a finding, which names the unit that brings every cell within its bound where one power of 1000 does
     - divide the cell's values by the power, or change ``leakage_power_unit``
   * - cell_leakage_power is not the mean
     - one group covers every state, and ``cell_leakage_power`` differs by more than 0.1 % from the mean of the shipped states, counted per state (a group over six states counts six times). A table with missing states has no mean of its own, so its missing-state rows give the mean over every state instead
     - set it to the mean over every state of the cell
   * - no pg_pin
     - the cell has no ``pg_pin``, so the supplies came from the subcircuit ports. When no cell of the library has one, one library finding says so
     - add the groups for the supplies we used
   * - simulated under the floor
     - the state simulates under 1 fA times vdd and ships a nonzero value
     - none from our run, since no error can be given
   * - minimum vector
     - a state leaks less than all-zero by more than the states bound (5 % of the all-zero value or 1 fA times the supply, whichever is larger). It goes to the designer's section, because it changes nothing in the file
     - name the state as the cell's minimum-leakage vector

A scaled table is a unit mismatch only when one factor explains it. At sky130 ss_100C_1v60 a221oi_1 ships between 121 and 3300 times the simulated values with the right unit, so its states come out as values out of bound.

A state whose simulated value lies under the floor (1 fA times vdd) is numerical zero. sky130 decap_4 reads 8.8e-47 W at tt_025C_1v80. Such a state is reported with its shipped value, and it is kept out of every ratio, the unit-mismatch rule, the histogram and its median, the minimum vector and every cost.

The report
~~~~~~~~~~

``audit.md`` is written for two readers. Its first section, What is wrong in the shipped file, is for the library's owner. It lists the findings most costly first, with one row per cell and kind where several states share a cause (the row names each state with its values, and its cost is their total) and one row for each library-wide finding. Values in a row are printed to the digits that show the difference, so a ``cell_leakage_power`` of 157.856 pW against a mean of 157.365 pW is printed so, and not as 158 against 157.

The cost of a finding is what OpenSTA's ``report_power`` misstates for one instance of the cell with its states equally likely. For its leakage the timer adds the value of each group times the probability that its ``when`` holds, and ``cell_leakage_power`` times the probability that no group with a nonzero value holds (OpenSTA, ``power/Power.cc``, ``findLeakagePower``). Per state, the timer therefore takes the sum of the groups that hold plus ``cell_leakage_power`` times one less the count of nonzero groups that hold, and the cost is the distance of that from the simulated value, times the state's share of the states.

.. list-table::
   :header-rows: 1

   * - Finding
     - Cost
   * - missing state
     - the distance between ``cell_leakage_power`` and the simulated value, times the share (the simulated value alone when the cell has no ``cell_leakage_power``)
   * - value out of bound, duplicated state
     - the distance between what the timer takes in the state and the simulated value, times the share
   * - one group written twice
     - its value less ``cell_leakage_power``, times the share of the states it holds in
   * - group that never holds
     - its value less ``cell_leakage_power``, times the probability of its ``when`` with each pin it names at one half, which is how the timer weighs pins it knows nothing about
   * - cell_leakage_power is not the mean
     - its distance from the proposed mean, times the share of the states in which the timer uses it (none when a group holds in every state)
   * - unit mismatch
     - the distance between shipped and simulated values over the states of the cells it explains
   * - wrong related_pg_pin, no pg_pin, simulated under the floor
     - none, because ``report_power`` sums every group whatever pin it names, and a state under the floor has no measured value

The second section, Minimum-leakage vectors, is for the designer who chooses a sleep vector. For every cell with inputs it gives the least simulated state with its power and its subthreshold, gate and junction parts, the states tied with it within the states bound (nearest first, each with its own power), the all-zero state and the saving against it, the least-subthreshold state where it differs, and the shipped table's own minimum. Cells whose shipped minimum agrees with ours are listed too, and the rows are sorted by saving, largest first. The least state is the least simulated state wherever it stands in the table, and a tied state is never named in its place.

Examples
~~~~~~~~

These rows come from the whole typical corners of both kits, characterised on commit 529cb1a with ``acleak characterise --kit sg13g2 --corner typ_1p20V_25C --all -j 2`` and ``acleak characterise --kit sky130hd --corner tt_025C_1v80 --all -j 2``, and audited on commit fa50821 with ``acleak audit --kit KIT --corner CORNER``. Values are shortened to the figures that matter. Neither run has a duplicated state, a wrong ``related_pg_pin`` or a unit mismatch.

.. list-table::
   :header-rows: 1

   * - Finding
     - Row
   * - missing state
     - sg13g2 einvn_8, 2 states: ``A&TE_B`` (175 pW) and ``!A&TE_B`` (230 pW). No ``when`` holds, so a timer takes ``cell_leakage_power`` (911 pW) there. Cost 354 pW, the first row of its report.
   * - group that never holds
     - sg13g2 dllr_1, 4 groups with Q equal to Q_N (``RESET_B*!GATE_N*!D*!Q*!Q_N`` at line 12983 and three more, 2.13 nW in all): an output is named at a level its function never gives with the other pins. Cost 3.61 pW. The two groups that hold only with the latch open get their own row, with the cause that the latch is transparent and holds D.
   * - cell_leakage_power is not the mean
     - sg13g2 a221oi_1, 157.856 pW against 157.365 pW, the mean of all 32 shipped states (157.856 is the mean of its 27 groups). Cost 0 W, because a group holds in every state and ``report_power`` never uses the value. nor3_1 (95.084 against 94.175) and nor3_2 (185.71 against 183.51) are the other two cells with a complete table, and six sequential cells are off the mean of their shipped states through their missing states and groups that never hold.
   * - no pg_pin
     - sg13g2, one library row: no cell has a pg_pin, so the supplies of all 81 cells came from the subcircuit ports (VDD, VSS).
   * - value out of bound
     - sky130 clkinv_16, 2 states: ``A`` (12.8 pW shipped against 65.4 pW) and ``!A`` (10 pW against 1.16 pW). Cost 30.7 pW.
   * - simulated under the floor
     - sky130 decap_4, ``(no input)``: 0 W simulated against 3.24 pW shipped, with no cost.

In the designer's section of the same sg13g2 run, nand3_1 reads ``A&B&!C`` at 37.9 pW (16.4 pW subthreshold, 21.6 pW gate, 3.67 fW junction) against 66.7 pW at all-zero, a saving of 43 %, and its least-subthreshold state is ``!A&B&!C`` (1.2 pW of 49.9 pW). That is the paper's point on this kit. On sky130 a221oi_1 names ``A1&A2&B1&B2&!C1`` at 276 fW, with ``!A1&A2&B1&B2&!C1``, ``!A1&!A2&B1&B2&!C1`` and ``A1&!A2&B1&B2&!C1`` tied at 277 fW beside it.

The histogram bins the error of every state that one group covers, per corner (``build/report/KIT/CORNER/histogram.txt`` and ``.svg``) and per kit over its written corners (``build/report/KIT/``), and prints the median of the error magnitude with the cells it covers. States under the floor are left out and counted. ``build/report/audit.md`` counts the findings by kind per kit and corner and closes with both kits side by side per cell function.

Where a kit has a colder corner with the same model section and supply, the audit compares each state's growth with temperature in the shipped tables and in the models, and splits the states by whether the n-well delivers more than half of the cold power.

Layout
------

Each judgement of the tool lives in one module, and the data types live apart from the code that fills them. A module imports only modules below it in the table, and the modules of one row import none of each other. ``tests/layout.rs`` reads every path of ``src/`` and fails on an import upward or across a row.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - Holds
   * - ``main``
     - argument parsing
   * - ``commands``
     - one file per command: selection, the order of steps, publishing, the summary, and the audit after a characterise run
   * - ``characterise``, ``audit``, ``study``, ``verify``
     - the sweep and the worker, the audit of shipped tables, the decoder study, the states bench
   * - ``results``
     - the typed results that the worker writes and the audit, the benches and the study read, the paths of an output tree, and the reading of the split from device currents
   * - ``kit``
     - kit files, the corner from a header, the switches of the model cards
   * - ``liberty``, ``spice``
     - the Liberty reader and writer, the ngspice session and the netlist reader
   * - ``limits``, ``files``
     - every bound and judgement shared by the characteriser and the audit (states bound, gmin ladder and its acceptance, split closure, error and median, input sizes), and files written whole

The states bench in ``verify`` keeps its own bound, ratio, error and median, so one wrong definition in ``limits`` cannot pass both sides. It may take the input sizes from ``limits`` and nothing else there, which the layout test also checks. It shares the Liberty reader and the deck templates with the characteriser, so a fault in the reader can pass the bench, and the ``reader_unit_arcs`` fault of the sg13g2 signoff configuration shows that signoff's own leakage items catch one. At a corner without a library, ``characterise`` writes the corner's Liberty beside its report (``build/report/KIT/CORNER/``), and the bench and the decoder study read it from there.
