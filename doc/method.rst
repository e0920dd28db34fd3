Method
======

acleak simulates each cell of a kit in every input state and takes the DC power delivered by all of the cell's sources as the leakage of that state. Everything it writes comes from its own ngspice runs, at the corner that the kit's shipped Liberty header defines.

Corners and supplies
--------------------

A corner is read from the shipped Liberty of the kit (``kits/KIT.toml`` gives the file pattern). The library name gives the corner name and, by its first word, the model section (``tt_025C_1v80`` selects ``tt``, ``typ_1p20V_25C`` selects ``mos_tt``). ``operating_conditions`` gives the temperature and supply, and ``leakage_power_unit`` and ``capacitive_load_unit`` the units we write in. Every ``pg_pin`` of a cell gets the voltage that ``voltage_map`` gives its ``voltage_name``. sg13g2 ships no ``pg_pin``, so its supplies are the subcircuit ports that the kit file names (VDD at the corner voltage, VSS at 0 V), and the written library adds ``pg_pin`` groups and a ``voltage_map`` for them.

The model section is expanded into the deck as the ``.include`` lines it holds, with their paths made absolute. ngspice takes about 8 s to load sky130's ``tt`` through ``.lib sky130.lib.spice tt`` and under 1 s through the same includes, so the expansion is worth it on every worker.

Workers
-------

The cells of a corner are split over ``-j`` worker processes. Each worker owns one libngspice instance, one run folder (``build/run/KIT/CORNER/worker-N/``) and one deck with every one of its cells, so the models are loaded once per worker. ngspice is told ``set num_threads=1`` before the deck is loaded. Its OpenMP loops default to two threads, and on two cores with two workers they spin against each other: the sky130 sample took 87 s that way and 7 s single-threaded.

In the deck every cell instance has its own supply, well and input sources, each holding a ``.param`` value. A state is set by ``alter`` on the input sources, and one ``.op`` then solves every cell of the worker at once.

A group whose worker dies, or in which a cell fails, is split: each cell that did not finish runs again in a worker of its own. A cell is reported as failed only when it fails alone, and a worker that dies alone is started again at most twice.

Leakage of a state
------------------

The leakage power is

.. math::

   P = -\sum_k V_k I_k

over every source of the cell, with ngspice's branch current :math:`I_k` positive into the source's + node. Supplies, wells and inputs held high all count, so the gate current drawn from a driven input is part of P.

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
     - P
   * - as characterised
     - 4.01 fA
     - 3.94 fA
     - 1.16525 pW
   * - every potential 1.8 V lower
     - 8.3e-22 A
     - 0.23 fA
     - 1.15774 pW
   * - pfet body resistors at 50 kOhm
     - 9.2e-19 A
     - -0.08 fA
     - 1.15802 pW

The sum sits in the VPB source. The pfets report junction and substrate currents below 1e-22 A and no GIDL or gate current, so the n-well should carry nothing, yet VPB delivers 4.01 fA. The sky130 cards set ``rbodymod = 1``, which joins each bulk terminal to three internal body nodes through 50 Ohm resistors. Those 72 resistors put terms of about 36 mA (0.02 S times 1.8 V) into the VPB row of the matrix, and the solved branch current is their difference. The body nodes themselves sit only 4 to 7 double-precision steps (2.2e-16 V each) above VPB, which accounts for 0.45 fA through the resistors. The rest is rounding in the branch current. Moving every potential down by 1.8 V puts the n-well at 0 V, where those terms vanish, and raising the body resistors shrinks them a thousandfold. Neither change alters the physics of the state, and both remove the VPB current.

VNB takes a real 160.4 fA. It is 10 fA from each of the 16 nfet junctions at Y, which is what BSIM4 falls back to for a junction with no area or perimeter, and the plain netlist gives none.

The rounding enters P through the VPB term, so the written ``!A`` is 0.6 % above the shifted run. That is well inside the 5 % states bound, and a batch ``.op`` of the plain netlist reads the same 1.16525 pW because it solves the same matrix. We write P as ngspice gives it and keep the sum in the results, so a large one can still be found.

Pin capacitance
---------------

Each input is driven through a rise at 1 ns and a fall at 6 ns, each 100 ps from rail to rail, while the other inputs sit in a side state. The side states used are those that keep every output static. Where no side state does (an inverter), all of them are used. The charge that the pin's source delivers is integrated from 0.5 to 5.5 ns for the rise and from 5.5 to 10.5 ns for the fall, and divided by the supply voltage. ``capacitance`` is the larger of the rise mean and the fall mean over the side states. The pulse waveforms are set with ``alter @source[pwl]``, and all cells of a worker are measured in the same transient run.

Function
--------

The outputs of the accepted states, read at half the supply, form each output's truth table. It is minimised into a sum of products (prime implicants, essential primes first) and written as the pin's ``function``. A table that differs from the shipped function fails the cell.

Liberty
-------

The library has the shipped header's units, ``operating_conditions`` and ``voltage_map``, and per cell the LEF area, the ``pg_pin`` groups, the pins with their functions and measured capacitance, and one ``leakage_power`` group per state. Each ``when`` names every input, so the groups are complete and disjoint. ``related_pg_pin`` is the primary power pin, because OpenSTA weights conditional groups by the probability of their ``when`` and split groups would count a state twice. ``cell_leakage_power`` is the mean of the states.
