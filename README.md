# acleak

acleak measures the static leakage of standard cells in every input state and writes it as Liberty. It drives ngspice through the libngspice shared API, loads a kit's models once per worker process, sweeps every state of every cell with `.op`, and writes one library per kit and corner with the cell functions, measured input pin capacitance and one `leakage_power` group per state. Two open kits are characterised side by side: sky130_fd_sc_hd and sg13g2_stdcell.

## Running it

    cargo build --release
    ./target/release/acleak characterise

With no arguments this characterises the sample cells of both kits at the corners of their kit files and writes

| output | holds |
|---|---|
| `build/lib/KIT/CORNER/acleak_KIT_CORNER.lib` | the library |
| `build/results/KIT/CORNER.json` | every state with its power, source currents, accepted gmin and the worker's ngspice log |
| `build/run/KIT/CORNER/RUN/worker-N/` | each worker's job, deck and ngspice log, one `RUN` folder per run |
| `build/run/KIT/CORNER.lock` | the lock of the corner, with the pid of the run that holds it |
| `build/report/KIT/CORNER/` | the audit of the shipped Liberty (`audit.md`, `audit.json`) and the histogram of its error (`histogram.txt`, `histogram.svg`), and at a corner without a library the corner's Liberty for the benches |
| `build/report/KIT/`, `build/report/audit.md` | each kit's histogram over its written corners, and the findings and medians of both kits side by side |

`--kit`, `--corner` and `--cell` narrow the run (`--kit sg13g2 --cell nand3_1`), `--shipped-corners` takes every corner the kit ships in place of the sample corners, `--all` takes every cell of the shipped library that acleak can characterise and names the others (`--all --combinational` leaves out flip-flops and three-state cells), and `-j` sets the number of worker processes (default: the core count, and at least one). While it runs, the command shows the cells done, the cells failed and an estimate of the time left, on one line in a terminal and as a line every five seconds in a log. It ends each corner with a summary of the cells written and failed (each with its first reason), any state whose split parts miss P by more than 0.1 % (with the figure), the model loads, the largest worker's peak memory and the worker time spent loading, in the states sweep and in capacitance. A corner is named as the kit's shipped Liberty names it (`tt_025C_1v80`, `typ_1p20V_25C`). A cell that fails in simulation is reported with its ngspice log, a cell refused before simulation (a multi-supply cell, a device larger than its cell) with its reason, and either is left out of the library while the rest of the run goes on. The command then exits non-zero. Each corner prints where its audit and histograms are.

### Runs and their outputs

A run never loses good output. Every input (kit file, corners, cells, the shipped Liberty, netlists, models and `PDK_ROOT`) is read and checked before anything under `build/` is touched, so a typo such as `--cell nand3_l` stops the run with its reason and leaves every earlier library, results file and report as it was. The workers then run in a run folder of their own, `build/run/KIT/CORNER/RUN/` with one `worker-N/` per worker, and a corner's results, library and report are published only once the corner is complete. Each file is written beside its place and renamed into it. A corner that fails or is interrupted publishes nothing, and its run folder stays with the reason in `failed.txt`.

One run at a time may hold a corner. The run takes the lock `build/run/KIT/CORNER.lock` of every corner it was asked for before it simulates anything, and keeps it to the end. A second run on a held corner stops at once and names the process that holds it. A lock left by a process that has ended is taken over, with a message. Every worker writes the run and job it was given into its `result.json`, and a result that names another run or job is refused. The workers end with the main process, even when it is killed. SIGINT and SIGTERM stop the workers, print the corners already published, and exit with 130 or 143.

Results are kept per cell. `--cell` simulates the named cells and merges them into the corner's results, which keep every other cell, and the library is written from the whole set. A cell run again keeps its place, and a new cell is added after the others. `--fresh` starts each corner from nothing. Each selection has its own tree, so a sample run and a whole-kit run never meet in one library: the sample writes under `build/`, `--all` under `build/all/`, and `--out DIR` names any other tree. Every job and result carries a fingerprint of its inputs (the model cards with every file they include, the OSDI files, the netlist, the LEF, the shipped Liberty, the kit file, the ngspice version and acleak's commit). A worker checks it before it loads the models, and a run refuses to keep earlier cells simulated from other inputs, naming them. For example, after a change to a model card, `--cell nor2_1` stops and names the cells already in the results, and `--fresh` or a run of those cells goes through. ngspice also reads a `.spiceinit` from the folder where acleak is started, and the fingerprint does not cover it. The committed libraries and the figures of these documents hold with none there, in ngspice's default compatibility mode (Method, Corners and supplies).

### Runs across machines

`acleak plan` takes the same selection as `characterise` plus a folder, writes one job file per group below it and prints each job as a shell command, with the refused cells on stderr. `acleak merge FOLDER` gathers the results and writes the results, the library and the audit as `characterise` does (`--kit` and `--corner` narrow it to part of the plan). acleak schedules nothing itself, so the commands go to whatever runs them, for example GNU parallel on machines that share the file system:

    ./target/release/acleak plan --kit sky130hd --corner tt_025C_1v80 --all -j 8 build/plan > jobs.txt
    parallel -j 8 < jobs.txt
    ./target/release/acleak merge build/plan > again.txt
    parallel -j 8 < again.txt
    ./target/release/acleak merge build/plan

A Slurm array runs line `$SLURM_ARRAY_TASK_ID` of `jobs.txt` in the same way. The merge follows one rule: it writes nothing, and deletes nothing, until every job of the plan has a usable result. Otherwise it names every job that is missing, garbled, from another run or from other inputs, all at once on stderr, prints the command of each on stdout together with the commands of cells that failed in a job of several cells and are planned again alone, and exits non-zero. A job killed halfway thus comes back through `again.txt`, and the next merge takes its result. When nothing had to run again, `again.txt` is empty and the last two steps change nothing. The merge publishes into the tree of the plan's selection under the corner's lock, merged into the corner's earlier results as `characterise` does, and its report and summary go to stderr. A plan fails when a cell is unknown or a corner has no cell to run. The rules are in Method, section Plan and merge.

The audit of the shipped tables runs at the end of `characterise`, and on its own over results already written:

    ./target/release/acleak audit --kit sky130hd --corner tt_025C_1v80

It reads the kit's shipped Liberty and `build/results/KIT/CORNER.json` (`--results` and `--report` move the two folders). Its report has two sections: what is wrong in the shipped file, most costly first by what OpenSTA's `report_power` misstates, with the change that would fix each entry, and each cell's minimum-leakage state with its subthreshold, gate and junction parts beside all-zero, for the designer who chooses a sleep vector. The kit histograms and `build/report/audit.md` are written from every corner whose results are present, whatever `--kit` and `--corner` narrow. The rules are in Method, section Audit.

The test command is

    cargo test --release

It needs `PDK_ROOT` pointing at the kits, `FLOW_HOME` pointing at the OpenROAD flow (the reader test reads its platform Liberty), ngspice 45 with libngspice and `pkg-config`, Yosys, Icarus Verilog, OpenSTA (`sta`) and GNU parallel. The tests run the kits' real cells, so they take a few minutes.

## Corners

Each kit file lists every PVT that its kit ships a Liberty for under `[corners] shipped`, 16 for sky130hd and 6 for sg13g2 (the two sky130 `_ccsnoise` files repeat ff_n40C_1v95 and ss_n40C_1v60 under the same library names, so they are no corners of their own). A run refuses any other corner name with the list, and the kit file is refused when a listed corner has no shipped Liberty. With no `--corner`, each kit runs the sample corners of its kit file, which are the corners CI runs, and signoff checks every one of them. `--shipped-corners` runs all of them, and `scripts/corners.sh REPORT [JOBS]` characterises the sample at each and runs the states bench there (Results, section Sample at every shipped corner). `scripts/corners.sh REPORT JOBS --all KIT` does the same for every cell of a kit.

| kit | corner | library |
|---|---|---|
| sky130hd | tt_025C_1v80, ss_n40C_1v60, ff_n40C_1v95 | written |
| sky130hd | tt_100C_1v80 | none: characterised, compared and audited, but the shipped tables there miss the kit median bound whatever acleak measures. The kit median is 4867 % over the 74 sample states in ngspice's default mode (the run of `scripts/results.sh` on b1b819d; Results, section Audit of the shipped tables; Method, Corners and supplies) |
| sky130hd | ff_100C_1v65, ff_100C_1v95, ss_100C_1v40, ss_100C_1v60 | none, for the same reason: sample kit medians of 1362 %, 1287 %, 131109 % and 107397 % in ngspice's default mode (`scripts/corners.sh` on 948551b; Results, section Sample at every shipped corner; Method, Corners and supplies). They are run only with `--shipped-corners` or `--corner` |
| sky130hd | the other eight shipped corners | not in CI; the sample passes the states bench and the kit median there (same run), and the whole kits have not been run at them yet |
| sg13g2 | typ_1p50V_25C, fast_1p32V_m40C, slow_1p35V_125C | not in CI; the whole kit passes the states bench and the kit median at all six sg13g2 corners (`scripts/corners.sh REPORT 8 --all sg13g2` on 675fda3; Results, section Whole sg13g2 kit at every shipped corner), and its whole-kit sign-off is not built yet |
| sg13g2 | typ_1p20V_25C, slow_1p08V_125C, fast_1p65V_m40C | written |

## Cells

| sky130_fd_sc_hd | sg13g2_stdcell |
|---|---|
| nand3_1 | sg13g2_nand3_1 |
| a221oi_1 | sg13g2_a221oi_1 |
| mux2i_1 | none, the kit has only mux2_1 |
| inv_1 | sg13g2_inv_1 |
| nand2_1 | sg13g2_nand2_1 |
| nor2_1 | sg13g2_nor2_1 |
| ebufn_2 | sg13g2_ebufn_2 |
| dfrtp_1 | sg13g2_dfrbpq_1 |

A three-state output is written with the leakage of its floating state, and the results also give each state with the output held at either rail. The flip-flops dfrtp_1 and sg13g2_dfrbpq_1 have 12 reachable states each, with Q in every `when`. A state is clocked in by a transient and held by `.nodeset` for its `.op`, and the written cell keeps the kit's `ff` group. `signoff/pending` lists every part of the specification that is still open.

## Sign-off

The project is signed off with the machine's `signoff` command, a tool the project needs and does not own:

    signoff run signoff/sky130hd.toml
    signoff run signoff/sg13g2.toml

Each run reads the written libraries with OpenSTA and Yosys, simulates logic, pin capacitance and three leakage states again in ngspice, and compares the committed samples under `liberty/` with fresh ones. It also runs acleak's states bench (`acleak verify states --kit KIT`) at every corner, which compares every written state with a batch `ngspice -b` `.op` (at most 5 % or 1 fA times vdd apart) and the shipped tables with the written ones (a median error of at most 50 %), and it plants the faults under `tests/faults/` in a copy of the project and checks that each one is caught. Only a run whose last line is SIGNOFF PASS is signed off.

The states bench also runs on its own after a corner has been characterised:

    ./target/release/acleak verify states --kit sg13g2 --corner typ_1p20V_25C -j 3

It prints one line per state, then `worst_ratio`, `kit_median_pct` and the states past their bound. It exits non-zero when a reference run fails or any state lies past its bound, and `--max-ratio` can only tighten that bound. Without `--corner` it checks the sample corners of the kit file in turn, and with `--shipped-corners` every corner the kit ships. Under signoff it takes the corner, header, netlist, supply and folder from the `SIGNOFF_*` variables and leaves the worst ratio to the `states_worst_ratio` row, because a bench that exits non-zero gives signoff's row no figure. `.ci/run` builds, tests, characterises the sample afresh, prints `signoff/pending` and runs both sign-offs.

## Decoder study

    ./target/release/acleak decoder

maps `tests/cases/decoder4to16.v` onto acleak's library of every written corner with `scripts/map_decoder.tcl`, and takes the leakage of all 32 vectors from the tables, from OpenSTA (`scripts/decoder_power.tcl`) and from a flat ngspice `.op` of the kit's subcircuits. It ranks 25 of the vectors (all-zero, all-one and 23 drawn with a fixed seed) and writes `build/report/KIT/CORNER/decoder.md` and `decoder.svg`. The mapped netlist of each kit's first corner is kept under `tests/cases/decoder/`. Under signoff the same command is the `decoder` bench, and it prints `worst_error_pct`, the largest error of OpenSTA against the flat `.op`.

## Layout

| path | holds |
|---|---|
| `src/main.rs` | argument parsing |
| `src/commands/` | one file per command: selection, the order of steps, publishing and the summary, and the audit after a characterise run |
| `src/characterise/` | states, the sweep, pin capacitance, function, worker and scheduling, results into the Liberty model |
| `src/audit/` | the audit of the shipped Liberty, one module per finding, the histogram and the minimum vector |
| `src/study/` | the decoder study: mapped netlist and table sums, OpenSTA, the flat netlist and the ranking of vectors |
| `src/verify/` | `acleak verify states`, a batch `ngspice -b` check of written states and the kit median of the shipped Liberty |
| `src/results.rs` | the typed results, the paths of an output tree, and the split of the current |
| `src/kit/` | kit files, corners from Liberty headers, model sections, LEF areas |
| `src/liberty/` | Liberty grammar, header and cell views, boolean expressions, the model of a written library and its writer |
| `src/spice/` | libngspice bindings, the session, kit netlist reader, deck rendering |
| `src/limits.rs` | every bound and judgement shared by the characteriser and the audit: states bound, gmin ladder and acceptance, split closure, error and median, input sizes |
| `src/files.rs` | files written whole |
| `decks/` | SPICE deck templates |
| `scripts/` | Yosys and OpenSTA Tcl |
| `kits/` | kit data files |
| `signoff/` | sign-off configurations and the pending list |
| `doc/` | method, results and the design review table |
