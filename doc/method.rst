Method
======

acleak simulates each cell of a kit in every input state and takes the DC power delivered by all of the cell's sources as the leakage of that state. Everything it writes comes from its own ngspice runs, at the corner that the kit's shipped Liberty header defines. A run deals the cells of a corner into worker processes that each load the models once, solves every state with ``.op``, measures every pin with a transient, and writes the results, the Liberty and the audit of the shipped tables. Measured figures, each with its run, are in Results.

Corners and supplies
--------------------

A corner is read from the shipped Liberty of the kit (``kits/KIT.toml`` gives the file pattern). The library name gives the corner name and, by its first word, the model section (``typ_1p20V_25C`` selects ``mos_tt``), ``operating_conditions`` the temperature and supply, and ``leakage_power_unit`` and ``capacitive_load_unit`` our units. Every ``pg_pin`` of a cell gets the voltage that ``voltage_map`` gives its ``voltage_name``. sg13g2 ships no ``pg_pin``, so its supplies are the subcircuit ports that the kit file names (VDD at the corner voltage, VSS at 0 V), and the written library adds ``pg_pin`` groups and a ``voltage_map`` for them.

The model section is expanded into the deck as the ``.include`` lines it holds, with absolute paths, because ngspice loads sky130's ``tt`` in about 8 s through ``.lib`` and in under 1 s through the same includes.

acleak and its states bench run ngspice in its default compatibility mode. The bench starts ``ngspice -n``, which reads no start-up file, but acleak's libngspice sessions read a ``.spiceinit`` from the folder where acleak is started, so the mode holds only where that folder has none. The sky130 kit's spinit asks to be copied there as ``.spiceinit`` and sets ``ngbehavior=hsa``. The two modes put a sky130 device exactly 1 µm wide into different BSIM4 bins (the PMOS of inv_1, w = 1 µm and l = 0.15 µm, takes ``phighvt_model.40`` in the default mode and ``phighvt_model.32`` under hsa, as ``showmod`` prints). The two bins give the same current at tt and differ at ss and ff, so there a state held by such an off device reads differently in a deck run with the kit's spinit.

Workers
-------

The cells of a corner are split into groups, and a pool of ``-j`` worker processes takes the groups one at a time, largest first. Each worker owns one libngspice instance, one run folder (``build/run/KIT/CORNER/RUN/worker-N/``) and one deck with every cell of its group, each with its own sources, so the models are loaded once per worker and one ``.op`` solves every cell at once. A state is set by ``alter`` on the input sources. ngspice is told ``set num_threads=1``, because its two OpenMP threads per worker spin against each other when workers fill the cores.

Every ``.op`` and transient of a deck simulates all of its cells, so the cost of a group is its device count times its largest state and capacitance-run counts, plus the load of its devices. We sort the cells by their run and state counts and cut the list wherever a group would pass its share of the total (three groups per worker), with the parts weighed in eighths of a transient:

.. list-table::
   :header-rows: 1

   * - Part
     - Weight
   * - one state
     - 1
   * - one capacitance run
     - 8
   * - loading one device
     - 32

A cell with 130 capacitance runs (a2111o_1) thus never shares a deck with an inverter, and a whole kit costs about the sum of its cells. A deck holds at most 250 devices, because a sky130 device takes about 0.8 MB once elaborated, and a larger cell runs alone.

When a worker dies or a cell fails, each cell of the group that did not finish runs again in a worker of its own. A cell fails only when it fails alone, and a lone worker that dies is started again at most twice.

Plan and merge
~~~~~~~~~~~~~~

``acleak plan`` writes the groups of ``characterise -j N`` as jobs for a scheduler that acleak does not own, so a plan run elsewhere writes the same library. Each job is a worker's ``job.json`` in ``FOLDER/KIT/CORNER/worker-N/`` with absolute paths, and ``FOLDER/KIT/CORNER/plan.json`` lists the jobs, the cells in the order asked and the cells refused. Planning a corner again clears its folder, so an earlier plan never reaches a merge. ``acleak merge`` applies the rule above with the code of ``characterise``. It writes nothing while a job's result is missing or unusable, a job file is garbled, the plan folder has moved or the inputs have changed since the plan. Cells that failed in a job of several cells are planned again alone (``worker-N`` after the last one, recorded in ``plan.json``), because a scheduler cannot run the next round of the rule.

Leakage of a state
------------------

The leakage power is

.. math::

   P = -\sum_k V_k I_k = -\sum_k (V_k - V_{DD}) I_k

over every source of the cell (supplies, wells and inputs, so the gate current drawn from a driven input counts), with ngspice's branch current :math:`I_k` positive into the source's + node. The two sums are equal because the currents of a cell's sources add up to zero. We compute the second, which reads only the sources at 0 V, because the branch of a source at the supply can carry femtoamperes of rounding (Where the sum goes).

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

The check point of one rung is the first point of the next. A state that fails the last rung fails the cell with the reason from every rung and the worker's log. The sum of the source currents is kept as ``current_sum``, a record and not a check, because on large sky130 cells it reaches several femtoamperes whatever the tolerances.

Where the sum goes
~~~~~~~~~~~~~~~~~~

On sky130 clkinv_16 ``!A`` at tt_025C_1v80 every pfet has drain, source and bulk at 1.8 V, so the n-well should carry nothing, yet VPB delivers about 4 fA. The cards set ``rbodymod = 1``, which joins each bulk to three body nodes through 50 Ohm resistors, and those 72 resistors put terms of about 36 mA into the VPB row of the matrix. The solved branch current is their difference, rounding included. Shifting every potential down by 1.8 V, or raising the body resistors to 50 kOhm, removes those terms without changing the physics, and moves P read at the supply by up to 0.6 % while P read at 0 V stays the same to eight digits. The rounding also depends on the other cells of the deck, so a P read at the supply would move with the grouping. The deck ``decks/clkinv16_residual.sp`` gives these figures::

   ngspice -b decks/clkinv16_residual.sp

Splitting the current
---------------------

Every MOS leaf reports its branch currents at the accepted ``.op`` as device vectors such as ``@n.x_c0.xn2.nsg13_lv_nmos[ids]`` (PSP through OSDI) or ``@m.x_c0.x2.msky130_fd_pr__nfet_01v8[id]`` (BSIM4). Each ``.op`` is preceded by a ``save`` of these vectors, so ngspice sends them with the point, because asking for them one by one (about 0.2 ms each) would cost most of a large cell's sweep. The saves are deleted after the ``.op``, so that a transient does not store them at every time point.

Each branch current times the voltage across that branch is its power, and by Tellegen the branches of all devices add up to P. We sum them into three parts, as in the Nand3 figure of the gate-leakage paper (Rao, Burns and Brown, "Circuit Techniques for Gate and Sub-Threshold Leakage Minimization in Future CMOS Technologies", section 3).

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

Both models report with NMOS polarity, so a PMOS needs no sign of its own. BSIM4 swaps drain and source when ``vds`` is negative and reports ``id`` and ``isub`` for the swapped device, so their drops are taken the same way. A quantity that ngspice does not return fails the state with the device and vector named, and it is never counted as zero. A cell with a device other than a kit MOS wrapper (a diode) keeps its states without a split, and ``split_missing`` says why.

Each state carries ``residual``, the sum of the parts minus P. The split must close within 0.1 % of P, and a state that misses is reported with the figure.

Every run writes one chart per cell to ``build/report/KIT/CORNER/split_CELL.svg`` with the three parts stacked per state. A cell with a state that lacks a split gets no chart, and the run prints the reason.

Model switches
~~~~~~~~~~~~~~

The flags report (``build/report/KIT/CORNER/flags.md``) lists the tunnelling and GIDL switches of every MOS card of the corner (BSIM4 ``igcmod``, ``igbmod``, ``gidlmod``, PSP ``swigate``, ``swgidl``), read from the card text, with the model's default where a card sets none. Where every card has its gate switches at 0 (sky130), the gate part is written as exactly zero with that reason, and a gate current read there fails the state. Each worker also compares the switches that ``showmod`` prints for every MOS device with the card text, and a cell whose devices disagree gets no split. ngspice cuts long model names short there (``phighvt_model``), so every card whose name begins with the printed name must agree. It prints ``?????????`` for ``gidlmod`` of the sky130 cards, which are BSIM4 version 4.5 and run as BSIM4v5 without that switch, so an unreadable ``gidlmod`` is taken only from a model before version 4.6.

Pin capacitance
---------------

Each input is driven through a rise at 0.2 ns and a fall at 1.7 ns, each 100 ps from rail to rail, while the other inputs sit in a side state that keeps every output static (or in every side state, where none does, as in an inverter). The charge that the pin's source delivers is integrated from 0.1 to 1.6 ns for the rise and from 1.6 to 3.1 ns for the fall and divided by the supply voltage, and ``capacitance`` is the larger of the rise mean and the fall mean over the side states. Transient k of a deck carries the k-th run of every cell (set with ``alter @source[pwl]``), and a cell with fewer runs sits with its inputs low. The maximum time step is 20 ps.

The run is 3.2 ns long, with 1.3 ns after each edge. What arrives after the edge is a slow tail from nets between two off devices and from the pin's DC current, so a longer window adds tail without settling. An 11 ns run moved no pin of the sample by more than about 1 % and made capacitance most of the cost of a whole kit. Cells that share a deck share its time steps, so a pin capacitance moves by some tenths of a percent with the grouping.

Transients that stall
~~~~~~~~~~~~~~~~~~~~~

Every transient is stopped after 500 time points (ngspice's ``stop after``) and fails like one that ngspice aborts. A transient that completes takes about 160 to 250 points on every cell of both kits, and one that stalls can crawl for minutes at the least step. The limit is a count, so a busy machine gives the same answer. When a capacitance run with several cells fails, it is repeated once per cell with only that cell's pin ramped, and a cell fails only when its own repeat fails.

sg13g2 ``antennanp`` fails this way at typ_1p20V_25C and slow_1p08V_125C. The area diode of its ``dantenna`` (model ``darea``) has a transit time ``tt=7.009e-7`` and a soft breakdown (``nbv=48.9``) whose knee ngspice places at -24.6 V, so the breakdown expression meets the ordinary diode expression at -3 n Vt, where the two disagree by about eight orders of magnitude. Times tt, that is a step in the diffusion charge. After the falling edge of A the junction relaxes through its 360 kΩ series resistance, too weakly to deliver the step within one 20 ps time step, Newton fails, and ngspice shortens the step until "Timestep too small". ``ngspice -b decks/antennanp_charge_step.sp`` shows that every ramp gets through with ``tt = 0`` and that no tolerance setting helps. A maximum step of 250 ps would get across, but it would coarsen every pin of every cell. At fast_1p65V_m40C the step is small enough, and the cell is written there. The model files are the kit's, so the cell stays failed at the other two corners.

Function
--------

The outputs of the accepted states, read at half the supply, form each output's truth table. It is minimised into a sum of products (prime implicants, essential primes first) and written as the pin's ``function``. A table that differs from the shipped function fails the cell.

Stored states
-------------

A flip-flop's state includes the value it holds. States that the clear rules out (``!RESET_B`` with Q high) are listed as unreachable and not simulated, which leaves 12 states for sky130 ``dfrtp_1`` and sg13g2 ``dfrbpq_1``. The ``when`` names Q and follows the variable order of the shipped table (``RESET_B&CLK&D&!Q`` for sky130, ``!CLK&D&RESET_B&Q`` for sg13g2).

A cold ``.op`` does not know what was stored (on ``dfrtp_1`` it lands on Q high whenever CLK is high), so each state is written before it is solved:

1. A transient in the worker's session clocks the value in. The clock rises at 1 ns with D at the value and the clear released, returns to the state's level at 3 ns, and the other inputs move to the state's levels at 5 ns.
2. The internal nets of the instance are read at the end. Every net has a ``.nodeset`` line with its own parameter (``c0_node3``), and ``alterparam`` sets those to the read voltages and the inputs to the state's levels.
3. ``reset`` makes the deck take the new parameters, and the ``.op`` ladder runs as for logic cells.

The state is accepted when Q sits at its rail and every internal net is within 10 % of the supply of its voltage at the end of the transient, on both points of the rung. The transient holds the state's levels for one second of simulated time, which costs only a few steps, because a net between two off devices moves only by leakage and is still far from its DC level a few nanoseconds after the edges. The maximum step is 1/50 of the run, as larger steps made the clock edges fail. The ``.nodeset`` lines are checked in the rendered deck, because a missing line lets the ``.op`` run cold without a word from ngspice.

Input capacitance of a flip-flop uses side states that hold the stored value through both edges of the ramped pin (named with the value last, ``!CLK&!RESET_B&!Q``). With a clear or preset, the side must force Q at the level where the ramp starts, so ``dfrtp_1`` ramps CLK and D with RESET_B low (two sides each) and RESET_B with Q low (four sides).

A flop without a clear or preset (sky130 dfxtp, dfxbp, edfxtp, edfxbp, sdfx and sedfx) starts each run from the written state with the ramped pin low, through its ``.nodeset`` lines and a transient without ``uic``. A pin other than the clock ramps with the clock still, once with Q low and once with Q high on every side. The clock's sides are those where ``next_state``, at the side's levels and with the held value, gives that value back (``!D&!Q`` and ``D&Q`` for ``dfxtp_1``), so dfxtp has 2 CLK runs and 4 D runs and sedfxtp 20 CLK runs and 32 for each other input. A flop whose ``next_state`` gives no such side (a toggle), or is missing or unreadable, fails with the pin named.

At every time point of a flip-flop's capacitance run, Q and Q_N must stay within 10 % of the supply of the rails that the held value gives them, or the cell fails with the pin and side named (as CLK of ``dfxtp_1`` with D high from Q low would).

Latches
~~~~~~~

A latch (a ``latch`` group with ``enable`` and ``data_in``) is handled as a flop whose clock is the enable. With the enable inactive it holds either value, so that level has a state per value. With the enable active Q follows ``data_in``, so that level has one state, and the other is listed as unreachable. sky130 ``dlrtp_1`` therefore has 10 states and 6 unreachable ones, as its shipped table has.

The write transient opens the latch at 1 ns with D at the value, closes it (or leaves it open for a transparent state) at 3 ns, and moves the other inputs at 5 ns, because an open latch would follow D on the way. The ``when`` follows the shipped variable order where its groups are plain products over the inputs and Q (sky130), and otherwise the input pins followed by Q, because sg13g2 writes ``*`` in mixed orders. A capacitance side keeps a stored value when the clear forces it, the latch is closed, or it is open with ``data_in`` at that value. A missing or unreadable ``enable`` or ``data_in`` fails the cell.

Clock gates (sky130 ``dlclkp`` and ``sdlclkp``, sg13g2 ``lgcp`` and ``slgcp``) are described by a ``statetable`` group and are refused.

Three-state outputs
-------------------

A cell whose shipped Liberty gives an output a ``three_state`` gets two copies in the worker deck, with one more source that holds every three-state output at 0 V in one and at the supply in the other. The copies follow the cell's inputs in the same ``.op``. An output floats in a state when its holding source pushes at most vdd / 10 MΩ into it at both rails (180 nA at 1.8 V, 120 nA at 1.2 V), a limit orders of magnitude from both a disabled and an enabled ebufn_2 (Results, Three-state buffers).

A floating output is accepted without the rail check, its voltage is kept under ``floating``, and its state is written with the output floating. The floating states are minimised into the written ``three_state``, which must equal the shipped one (``output Z: simulated three_state TE_B differs from the shipped (!TE_B)``). The function is judged on the driven states, with the floating entries filled from the shipped function, so ebufn_2 is written as ``A``. The held copies are kept under ``held`` with their power (the holding source included) and must pass the same gmin check.

The output's capacitance is measured on the copy held at 0 V, whose source ramps it through an input's edges in each state where ``three_state`` holds. An output disabled at both levels of an input counts as static for that input, and in every other run the copies sit disabled, so no holding source fights a driver.

Bus holders
-----------

sg13g2_sighold is a bus holder. SH, its one pin, is ``inout`` with ``driver_type : bus_hold``, a weak inverter drives it back from an inner net, and the level it holds gives the two states ``!SH`` and ``SH``. A cold ``.op`` lands on SH low, so the deck holds four instances: two leave SH to the keeper with a ``.nodeset`` at either rail, and two hold SH with a source at either rail. A state is read on the keeper copy at its level and accepted when SH is within 10 % of the supply from its rail and P equals that of the held copy at that rail within the gmin tolerance. We write the value with SH left to the keeper, as for a floating output, and keep the held copies under ``held``. The states bench holds SH with a source, so it checks the other reading of the ``when``.

SH's capacitance is measured on the copy held at 0 V. Its source has to overpower the keeper until the inner inverter switches, so the figure is the charge a driver with a 100 ps edge delivers, fight included, and it grows with a slower edge (``ngspice -b decks/sighold_edges.sp`` gives 100 ps, 300 ps and 1 ns edges and the AC capacitance at either rail). A cell with any other ``inout`` pin is refused.

Liberty
-------

The library has the shipped header's units, ``operating_conditions`` and ``voltage_map``, and per cell the LEF area, the ``pg_pin`` groups, the pins with their functions, ``three_state`` conditions and measured capacitance, and one ``leakage_power`` group per state. A bus holder's pin is written ``inout`` with ``driver_type : bus_hold``. A flip-flop keeps the kit's ``ff`` group and output functions (``IQ``), and its clock pin is written with ``clock : true``. Each ``when`` names every input, so the groups are complete and disjoint. ``related_pg_pin`` is the primary power pin, because OpenSTA weights conditional groups by the probability of their ``when`` and split groups would count a state twice. ``cell_leakage_power`` is the mean of the states.

Cells of every kind
-------------------

A cell has one state per combination of its inputs, whether or not it has an output (``diode_2`` has two), and a cell with no input (decap, fill and tie cells) has one, written as a single ``leakage_power`` group without ``when``. A state can draw exactly nothing (``conb_1``), and it is written as 0, never -0, and never divided by. Kit cells that a cell instantiates (``macro_sparecell``) go into the deck once, before their first user.

A cell that cannot be characterised is refused with its reason before any simulation, the rest of the corner runs, and the command exits non-zero. A cell is refused when

* the shipped Liberty has no such cell, or the cell has a ``statetable`` group (the clock gates), or an ``inout`` pin other than a bus holder's,
* it is a flip-flop or latch whose ``clocked_on`` or ``enable`` is not a single pin, or with an output whose function is not one of its ``ff`` or ``latch`` variables,
* it has two power pins (``primary_power`` or ``backup_power``) with different ``voltage_name``, because the input levels and the related power pin then depend on the domain (sky130 level shifters and the KAPWR cells),
* its subcircuit ports and Liberty pins differ, or
* a device in it, or in a subcircuit it uses, has an ``area`` larger than the cell's own outline in the LEF.

Diode area
~~~~~~~~~~

``diode_2`` contains ``XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.64e+06 area=4.347e+11``. The netlist writes MOS widths with a factor of 1e6 and a ``u`` suffix (``w=870000u``), which ``.option scale=1.0u`` brings back, but the diode area has the factor 1e12 without a suffix, and ngspice 45 applies no scale to a diode's area. Alone at tt and 25 °C, reverse biased at 1.8 V, the device draws 0.69 mA as written and 1.47 fA with ``area=0.4347 perim=2.64``. The diode as read is larger than the cell's 2.5 µm², and the cell is refused with both areas in the reason, because acleak does not edit the kit's netlist.

Audit of the shipped tables
---------------------------

``acleak audit`` reads the shipped Liberty of a corner beside our results for it and says what is wrong in the shipped tables, most costly first. The results are read through the worker's own types (``CornerResults``), never through paths into the JSON, so the audit sees exactly the schema that the worker writes.

Each simulated state is matched to the shipped groups by evaluating every ``when`` on it. Output pins named in a ``when`` take the value of the shipped function, because sg13g2 writes its conditions with the output and with OR-ed terms (sg13g2_a221oi_1 ships 27 groups for its 32 states, one of them covering six), and a floating output is read the same way. In a flip-flop state the ff variables take the stored value, so Q follows it through ``function : "IQ"``. A cell without inputs ships its one state as ``cell_leakage_power`` alone.

The audit at the end of ``characterise`` also rebuilds the reports of every other corner whose results are present, and only the corner just characterised can fail the run. Another corner whose results cannot be audited is left out with a warning on stderr and at the top of ``build/report/audit.md``. Each kit's histogram and ``build/report/audit.md`` are written from every corner present, whatever ``--kit`` and ``--corner`` narrow.

The error of a shipped value is (shipped minus simulated) divided by simulated, so a table twice too high is 100 % off and one half too low 50 % off. The bound of each cell class is ``bound_pct`` in the ``[audit]`` table of the kit file (at most 100), 50 % for every class in both kits. A state that simulates under the floor (1 fA times vdd) is numerical zero. It is reported with its shipped value and kept out of every ratio, the unit-mismatch rule, the histogram and its median, the minimum vector and every cost.

.. list-table::
   :header-rows: 1

   * - Finding
     - Rule
     - Change proposed
   * - missing state
     - no ``when`` holds in a state
     - add a group for the state with the simulated value
   * - duplicated state
     - two different groups hold in one state, or a group holds in exactly the same states as an earlier one
     - narrow the ``when`` of the overlapping groups, or delete the repeat
   * - group that never holds
     - a group holds in no reachable state, with the cause named: clear or preset asserted (``!RESET_B&CLK&D&Q`` in dfrtp_1), the latch transparent (``RESET_B*!GATE_N*D*!Q*Q_N`` in sg13g2 dllr_1), or an output at a level its function never gives with the other pins (``RESET_B*!GATE_N*!D*!Q*!Q_N``)
     - delete the group
   * - value out of bound
     - the error is larger in magnitude than the class bound (at 50 %, +50.1 % and -50.1 % are out, +49.9 % and -49.9 % are in)
     - replace the value, or split a group that covers several states
   * - wrong related_pg_pin
     - the pin is not a ``pg_pin`` of the cell, is a well pin, or is left out on a cell with two or more power pins
     - name the primary power pin
   * - unit mismatch
     - the median ratio of shipped to simulated is nearest a power of 1000 other than 1, and dividing by it brings every state of the cell within the bound. When every cell shows the same power, one finding names the header unit. A missing or unknown ``leakage_power_unit`` is read as watts and is always a finding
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
     - a state leaks less than all-zero by more than the states bound (5 % of the all-zero value or 1 fA times the supply, whichever is larger), reported in the designer's section
     - name the state as the cell's minimum-leakage vector

A scaled table is a unit mismatch only when one factor explains it. At sky130 ss_100C_1v60 a221oi_1 ships between 121 and 3300 times the simulated values with the right unit, so its states come out as values out of bound.

The report
~~~~~~~~~~

``audit.md`` has two sections. The first, What is wrong in the shipped file, is for the library's owner. It lists the findings most costly first, one row per cell and kind (naming each state with its values, at their total cost) and one row for each library-wide finding. Values are printed to the digits that show the difference (157.856 pW against 157.365 pW, not 158 against 157).

The cost of a finding is what OpenSTA's ``report_power`` misstates for one instance of the cell with its states equally likely. The timer adds each group times the probability of its ``when``, and ``cell_leakage_power`` times the probability that no nonzero group holds (OpenSTA, ``power/Power.cc``, ``findLeakagePower``). Per state it therefore takes the sum of the groups that hold plus ``cell_leakage_power`` times one less the count of nonzero groups that hold.

.. list-table::
   :header-rows: 1

   * - Finding
     - Cost
   * - missing state
     - the distance between ``cell_leakage_power`` (or zero) and the simulated value, times the state's share
   * - value out of bound, duplicated state
     - the distance between what the timer takes in the state and the simulated value, times the share
   * - one group written twice
     - its value less ``cell_leakage_power``, times the share of the states it holds in
   * - group that never holds
     - its value less ``cell_leakage_power``, times the probability of its ``when`` with each pin at one half, as the timer weighs it
   * - cell_leakage_power is not the mean
     - its distance from the proposed mean, times the share of the states in which the timer uses it (none when a group holds in every state)
   * - unit mismatch
     - the distance between shipped and simulated values over the states of the cells it explains
   * - wrong related_pg_pin, no pg_pin, simulated under the floor
     - none, because ``report_power`` sums every group whatever pin it names

The second section, Minimum-leakage vectors, is for the designer who chooses a sleep vector. For every cell with inputs it gives the least simulated state with its power and parts, the states tied with it within the states bound (nearest first), the all-zero state and the saving against it, the least-subthreshold state where it differs, and the shipped table's own minimum, sorted by saving. A tied state is never named in place of the least.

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

The histogram bins the error of every state that one group covers, per corner (``build/report/KIT/CORNER/histogram.txt`` and ``.svg``) and per kit over its written corners (``build/report/KIT/``), with the median of the error magnitude. ``build/report/audit.md`` counts the findings by kind per corner and sets both kits side by side per cell function. Where a kit has a colder corner with the same model section and supply, the audit compares each state's growth with temperature in the shipped tables and in the models, split by whether the n-well delivers more than half of the cold power.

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
