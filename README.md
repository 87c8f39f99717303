# AdaptTables

AdaptTables writes Liberty NLDM timing tables for standard cells from a small number of ngspice runs and proves every written table against direct transistor-level runs. It samples each timing arc at the (slew, load) points where its Gaussian process is least certain, writes tables on a grid dense enough for the bilinear interpolation that STA does, and then looks the table up again at points the fit never saw. A kit's first corner is sampled cold, and every later corner starts each unit from the first corner's model of the same unit, warped in slew and load, which took 20% fewer samples than a cold start on the dense grids of the second CI corners (`make study` at b00bec8). The 52 dense ngspice grids of the first cells, committed under tests/cases/model, check the written tables of their units at 289 points each. The cells, kits and corners it covers, and the measured error of each arc, are in [reports/release1.md](reports/release1.md). The method is described in [doc/method.md](doc/method.md).

Release 1 characterises the combinational cells, one three-state enable buffer and one flip-flop a kit at the corners checked in CI. The flip-flops carry their ff group and clock-to-output arcs, and their setup, hold, pulse width and reset arcs are not built yet:

| Kit | Cells | Corners |
|---|---|---|
| sky130hd (kit netlists) | sky130_fd_sc_hd__xor2_1, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__a2111oi_2, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__sdfxtp_1 | tt_025C_1v80, ss_125C_1v62 |
| ihp-sg13g2 | sg13g2_xor2_1, sg13g2_buf_8, sg13g2_a21oi_1, sg13g2_mux2_1, sg13g2_ebufn_2, sg13g2_dfrbp_1 | typ_1p20V_25C, slow_1p08V_m40C |

Everything else of the plan stands in [signoff/pending](signoff/pending), one row each with its reason.

## Setting up a fresh machine

The machine needs the process kits in `$PDK_ROOT` (default /opt/pdk), ngspice 45, OpenSTA (`sta`), Yosys and the sign-off command `signoff` on PATH. The Debian packages for the build (CMake, g++, ccache, Eigen, GoogleTest, nlohmann-json, toml++, CLI11, OpenSSL) are installed by the first command where missing. The compiler cache lives in build/ccache, so the copy of the tree that signoff builds for a fault compiles only the files its patch changes.

The main job installs what is missing, builds, characterises the CI corners and writes the Liberty files to `build/lib/KIT/plain/CORNER.lib`:

    make

The tests run the unit tests, prove every written table with `adapttables prove`, recompute one proof point per kit from the four surrounding table entries and with a second ngspice deck, check one pin capacitance per kit the same way, compare each enable buffer's disable delays with a deck of its own and its output capacitance with an AC analysis, compare each flip-flop's CLK capacitance with an AC analysis (a case that signoff/pending lists as `recheck:SUITE.NAME` runs apart and fails the tests only once it passes or does not run), look every written table of the gridded units up at every node of its dense grid with `adapttables check-grids`, fail on any row of signoff/pending that waives arcs, reference or faults of a configuration with a library (`adapttables check-pending`), read every written library into OpenSTA and fail on a timing arc of its kit's list that OpenSTA does not report (`make check-sta`, see Timing arcs in OpenSTA), and run `signoff run` on each configuration in signoff/:

    make check

signoff's faults check plants each [[fault]] of signoff/sky130hd.toml in a copy of the tree and runs its build, which rebuilds one unit of sky130_fd_sc_hd__xor2_1 at tt_025C_1v80 into the copied model (`make rebuild-one ... ARC=U`) and writes that corner again. The temperature fault must then fail signoff's arcs check, and the dropped slew term must make `adapttables prove` fail at 118.6 fF, one of the cell's routed loads (`make prove-one ... ARC=U`). A model with a unit rebuilt alone is no whole model, so write and prove refuse it unless they are told its unit, which only these two rules do.

`make unit` runs two unit_tests processes at once in one fresh temp folder, and both must pass and leave it empty. `make check-make-cases` runs tests/make/failed_job.sh, which describes sg13g2_buf_8 as an inverter in a copy of the tree and checks that the failed job is not run again by a second `make corner`, and is by a changed kit file or a removed failure record. proof_recheck reads its build folder from ADAPT_BUILD, relative to the project root, and `make recheck` sets it.

`make -j N` runs N characterisation jobs at once, the jobs of the anchor corners first (see Batch runs) and then the rest, each part with the most units first, so that the last job to finish is a short one. Each job owns one ngspice process on one thread and a run folder under build/runs. Results are cached by deck hash under build/cache, so a second run of an unchanged deck simulates nothing. The key holds the contents of every file a deck reads, the run folder's .spiceinit included, but no path of a run folder, so `adapttables prove` is answered from what the characterisation cached, and another build folder or machine can share the cache folder. At commit a2aa018, `adapttables prove` on sg13g2 at typ_1p20V_25C took 0.3 s and ran no transient with the characterisation's cache, and 3 min 31 s and 518 transients with an empty one.

`make grids` simulates the dense grids again through the job's own bench, and must be run when the deck or a kit file changes, because `make check` fails on a grid whose deck key is no longer the deck's. A grid is kept in tests/cases/model/KIT/VARIANT/CORNER/CELL/UNIT.csv, with the grids of the kit netlists under plain, and `adapttables check-grids` reads only the grids of the variant it checks. `make study` runs the job's sampling loop on the committed grids cold and with each prior, and writes reports/prior_study.csv. The prior was chosen from its run at b00bec8 on the 48 grids. `make study-sampling` compares the sampling rules, and the rules were chosen from its run at a6c8e90 on the 14 grids committed then.

The release report is made from the build of one CI run. `.ci/time` runs `.ci/run` on a fresh clone on every core and then on two, writes reports/ci_time.md and keeps the two-core clone, and `make report REPORT_SOURCE='the two-core run of .ci/time on a clone of COMMIT'` in that clone writes reports/release1.md from its models and signoff logs. It runs `make bench` first, so the side-by-side bench uses that clone's binary and anchor models.

## A corner on request

A corner is an entry in kits/KIT.toml with a name, the kit's process section, the supply and the temperature, and a group: `ci` for the CI corners, `release` for the plan's release corners and `extra` for any other. For example, this entry on the typical section of IHP SG13G2 is committed:

    [[corner]]
    name = "typ_1p20V_m40C"
    process = "tt"
    vdd = 1.20
    temp = -40
    group = "extra"

One command builds it from a clean build folder. It characterises every cell at the kit's anchor corner and then at the new corner, writes both libraries, proves the new one, and ends by writing it again, so that the last lines say what was written and each cell and timing group left out with its reason:

    make -j 8 corner KIT=ihp-sg13g2 CORNER=typ_1p20V_m40C

At b5256ce, `make -j 2 corner KIT=ihp-sg13g2 CORNER=typ_1p20V_m40C NPROC=2` from an empty build folder took 17 min 32 s with the build of the binaries, on a machine busy with other jobs, and wrote and proved all four cells (PROVE PASS, 2880 table lookups, 0 misses).

A job whose tight convergence run moves a value by more than 0.2% or 0.05 ps runs once more at a tenth of its reltol, down to 1e-6, and its model.json and characterise.log record the reltol it used and the first run's miss. The limit is the same in both runs. A cell whose job still fails, on that second tight run or on anything else, records the reason in failed.json next to where its model would be. The rest of the corner is still written, and `adapttables write` names the cell as left out with that reason. `adapttables prove` then fails on the cell unless signoff/pending has a row `prove:KIT/plain/CORNER/CELL` whose reason holds that text, as for a missed arc, so a left-out cell at a CI corner fails CI until the list names it.

Each job writes job.done in its folder last, after its model or its failure record, and that file is the target of its make rule. A recorded failure is therefore not run again by the next `make` of any goal. It runs again when an input of its rule changes (the binary, a deck, a kit or cell file, or its anchor job) or when its record is removed, so a failed job is retried with

    rm build/KIT/plain/CORNER/CELL/failed.json
    make -j 8 corner KIT=KIT CORNER=CORNER

A corner may also set `reltol` below the deck's 1e-5 itself. Three sky130 release corners and two extra ones use 1e-6, which spares them the first run, and `adapttables converge` on a new corner's cells shows whether it needs that. A corner below -40 C or above 125 C is written with a Liberty comment, and `adapttables write` prints that it is model extrapolation.

## Batch runs

The first corner in a kit file is the kit's anchor corner. Every later corner of the kit takes the anchor corner's model of the same cell (build/KIT/plain/ANCHOR/CELL/model.json) as its prior, so the anchor jobs must finish first. A later job fails and names the file when its anchor model is missing or cannot be read, and it never starts cold. In the make rules each later model depends on its anchor model, so `make -j` keeps this order, and every corner group takes in the anchor corners (`--group release` lists the anchor jobs as well).

`adapttables jobs` prints the anchor jobs and then the later jobs, each list after one comment line. With `--list anchor` or `--list later` it prints one list only, one bare command a line, for the job array of a batch system. On Slurm the later array waits for the whole anchor array. Both are submitted from the project root:

    adapttables jobs --list anchor > anchor.txt
    adapttables jobs --list later > later.txt
    first=$(sbatch --parsable --array=1-$(wc -l < anchor.txt) run_line.sh anchor.txt)
    sbatch --dependency=afterok:$first --array=1-$(wc -l < later.txt) run_line.sh later.txt

run_line.sh runs line `$SLURM_ARRAY_TASK_ID` of its file and fails when there is no such line:

    #!/bin/sh
    line=$(sed -n "${SLURM_ARRAY_TASK_ID}p" "$1")
    [ -n "$line" ] && exec sh -c "$line"

If an anchor job fails, Slurm does not start the later array.

## Timing arcs in OpenSTA

`make check-sta` reads each written library into OpenSTA with sta/arcs.tcl, links a netlist of one instance per listed cell and compares the timing edges OpenSTA builds with the kit's list of expected arcs, sta/sky130hd.arcs or sta/ihp-sg13g2.arcs. A list line names the cell, the from pin, the to pin and the Liberty timing type, for example:

    sky130_fd_sc_hd__ebufn_4 TE_B Z three_state_disable
    sg13g2_dfrbp_1 CLK Q_N rising_edge

The script prints a line for every edge OpenSTA reports on the listed cells, with OpenSTA's name for its role, a line for each listed arc it did not find, and a last line of `ARCS PASS` or `ARCS FAIL` with the counts. A listed arc is found when OpenSTA reports an edge between its pins with the role of its timing type:

| Timing type | OpenSTA role |
|---|---|
| `combinational` | `combinational` |
| `three_state_enable` | `tristate enable` |
| `three_state_disable` | `tristate disable` |
| `rising_edge` | `Reg Clk to Q on rise` |

OpenSTA gives a flip-flop's rising_edge and falling_edge groups the same role, `Reg Clk to Q`, so the script adds the clock transitions that the edge's arcs start on, and a falling_edge group shows as `Reg Clk to Q on fall`. It fails on a library that OpenSTA does not read, a listed cell that the library does not hold, and a list that is empty or has a line it cannot read. Every input-to-output pair of a cell's function in cells/KIT.toml has a line, and a flip-flop has one from its clock to each output, so a cell added there needs its lines in the list too. Arcs that OpenSTA reports beyond the list are printed and do not fail the check.

The script takes its two files from the environment, because OpenSTA passes no arguments to its command file:

    ARCS_LIBERTY=build/lib/sky130hd/plain/tt_025C_1v80.lib ARCS_LIST=sta/sky130hd.arcs sta -no_init -no_splash -exit sta/arcs.tcl

`make check-sta-cases` runs it on the made-up libraries and lists in tests/cases/sta. The complete library must pass, the copy without its three_state_disable group must fail naming that arc, and a garbled, empty or missing list, a missing or unreadable library and an absent cell must each fail. The flip-flop library flop.lib must pass, and its copies without the CLK to Q group or with that group as falling_edge must fail naming the arc, as must a clock arc listed as combinational and a data arc listed as rising_edge.

## Sign-off

The project's sign-off is the machine's `signoff` command. The configurations are signoff/sky130hd.toml, signoff/ihp-sg13g2.toml and signoff/sky130hd-extracted.toml, each including its locked limits, which are copied unchanged from the shared lock (without its pending list) and never edited. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

## Commands

| Command | Does |
|---|---|
| `adapttables characterise --kit K --corner C --cell X` | samples, fits, grids and proves one cell at one corner, writing build/K/plain/C/X/model.json |
| `adapttables characterise ... --unit U` | rebuilds unit U alone into the cell's earlier model.json, with its one-state default groups, leaving out a default group of several states with its reason; signoff's fault builds use it (`make rebuild-one ... ARC=U`, then `make prove-one ... ARC=U`) |
| `adapttables write ... --rebuilt-unit U`, `adapttables prove ... --rebuilt-unit U` | accept a model holding unit U rebuilt alone, which write, prove and `adapttables report` refuse otherwise, naming the unit; only the rules rebuild-one and prove-one pass it |
| `adapttables write --kit K --corner C` | writes the corner's Liberty from its models, leaving out every arc whose proof missed |
| `adapttables prove --kit K --corner C` | reads the written Liberty and compares every proof point with a direct run; fails on any miss that signoff/pending does not name with its measured error |
| `adapttables grid --kit K --variant V --corner C --cell X --unit U` | simulates the 17 by 17 dense grid of one unit into tests/cases/model/K/V/C/X (V defaults to plain) |
| `adapttables check-grids --kit K --variant V --corner C` | looks every written table with a grid of variant V up at every node; fails on a node over 5% or 2 ps or a stale grid |
| `adapttables converge --kit K --corner C --cell X [--unit U] [--tolerances T]` | runs each unit's sample at the slowest slew and smallest load with the deck's tolerances, or with T (such as "reltol=1e-6 trtol=0.03"), and in the tight run, and prints the largest move as a fraction of the 0.2% or 0.05 ps limit |
| `adapttables check-pending` | reads signoff/pending the way signoff does and fails on a row it cannot read, a row with no reason, a row that waives arcs, reference or faults of a configuration with a library, and a prove row for an arc still written |
| `adapttables jobs` | prints one command per job, the anchor list and then the later list, each after a comment line |
| `adapttables jobs --group KIT/CORNER --make` | prints the make rules of one corner and its kit's anchor corner, which `make corner` runs |
| `adapttables jobs --list anchor` or `--list later` | prints only that list, bare commands, for a job array; any other list fails |
| `adapttables bench --kit K --corner C --cell X --unit U --out FILE` | runs one unit on the kit's own grid of the cell and through the job's loop with its prior, each in an empty build folder under build/bench, looks both up at every node of the unit's dense grid and writes FILE; fails on a stale or missing grid, a missing anchor model or a unit the cell does not have |
| `make bench` | runs `adapttables bench` once a kit, on sky130 clkinv_8 A>Y at ss_125C_1v62 and IHP buf_8 A>X at slow_1p08V_m40C, into build/bench/KIT.json |
| `make check-sta` | reads every library of the CI corners into OpenSTA with sta/arcs.tcl and its kit's list sta/KIT.arcs, and fails on a listed arc that OpenSTA does not report; the output of each library is in build/sta |
| `make check-sta-cases` | runs sta/arcs.tcl on the made-up libraries and lists in tests/cases/sta, each of which must pass or fail as sta/cases.sh expects |
| `adapttables report` | writes reports/release1.md from the models and the bench files (`--bench DIR`, default build/bench); a CI cell whose job failed gets one row with the reason from its failed.json, and a cell with neither file fails the report |
