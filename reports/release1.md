# Release 1: sampled arcs of the first cells

Made by `adapttables report` from the models of the CI corners built by the two-core run of .ci/time on a clone of 4f072c1.

Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's posterior deviation was largest, until twice that deviation was under half the surrogate's share everywhere or the samples reached 66. A kit's first corner is its anchor. Every unit there was sampled cold, and at a later corner every unit started from the anchor's model of the same unit. Each quantity's process takes that model as its trend, with slew and load scaled to fit the samples. Each table was proven at eight Halton points, eight points on the sides of the domain, eight points of highest risk and three slews at each load beyond the samples, with eight fresh risk points for each refit. A sample is one transient with a rising and a falling input edge, so it gives both output edges. Default groups take the slowest side state, and with one side state they share its table and proof. Internal power is not written in release 1. The Method document describes each step.

## Samples and runs

The targets of 12 samples per arc and 49 transients per unit apply at the later corners, which are every CI corner after its kit's anchor, because the anchor is sampled cold. The study row comes from the dense-grid study of make study at b00bec8, which runs the job's loop on the committed dense grid of each later-corner unit once cold and once from the warped fit of the same unit on the anchor's grid. That study also started the anchors' later side states from the first side state of their pin, which the job does not do because it took more samples than cold on the grids.

| Figure | Value |
|---|---|
| arcs sampled (side states) | 94 |
| median and largest samples per arc, against the target of 12 | 39.0, 66 |
| arcs within the target of 12 | 4 of 94 |
| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | 70.0, 100 |
| units within 49 transients | 10 of 94 |
| arcs sampled at the later corners | 47 |
| later corners, median and largest samples per arc, against 12 | 33.0, 66 |
| later corners, arcs within 12 | 3 of 47 |
| later corners, median and largest transients per unit, against 49 | 61.0, 100 |
| later corners, units within 49 transients | 6 of 47 |
| samples of the job's loop on the study's 24 later-corner grids, cold and with the warped prior | 1098, 879 |
| timing groups written, left out | 164, 0 |
| written groups checked on their dense grid, worst node | 94, 0.85 of the bound |
| simulation time per unit, mean over the jobs and largest job mean | 21.4 s, 74.8 s |
| seconds a run, mean over the build and largest job mean, without the convergence runs | 0.26 s, 1.46 s |
| tight convergence runs, mean seconds a job | 6.9 s |
| of all simulation time, the convergence runs | 201 s of 2012 s |
| convergence runs, mean seconds a unit | 2.1 s |
| unit simulation of the plan's 124 CI units at that mean | 44 CPU minutes, 22 minutes on two cores |

Simulation time is the wall time of the jobs' ngspice batches without the model load, so it is only meaningful for a build that started with an empty cache.

At the later corners the median and largest samples per arc, 33.0 and 66, miss the target of 12. The median and largest transients per unit at the later corners, 61.0 and 100, miss 49. signoff/pending carries both misses.

## Side-by-side bench

`make bench` runs one unit a kit twice in one `adapttables bench`, each side in an empty build folder of its own. The kit grid side simulates the kit's own index of the cell through the job's bench, as a conventional characteriser would, and the job side runs the job's loop on that unit with the anchor prior. Both sides are looked up bilinearly, as STA does, at every node of the unit's committed dense grid. Transients count the calibration run, the seconds are the wall time of the ngspice batches without the model load, and neither side runs the job's convergence check. The worst node is given against 5% or 2 ps. The bench ran with the binary and anchor models of the two-core run of .ci/time on a clone of 4f072c1, and its files were read from build/bench.

| Kit | Unit | Corner | Kit grid | Kit grid transients | Kit grid seconds | Kit grid worst node | Job transients | Job seconds | Job worst node |
|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13g2_buf_8 A>X | slow_1p08V_m40C | 7 by 7 | 50 | 9.1 | 2.01 of the bound, rise_transition at 0.5416 ns, 48.99 fF | 61 | 9.0 | 0.30 of the bound, rise_transition at 0.159 ns, 1 fF |
| sky130hd | sky130_fd_sc_hd__clkinv_8 A>Y | ss_125C_1v62 | 7 by 7 | 50 | 7.8 | 1.44 of the bound, cell_rise at 1.097 ns, 190.6 fF | 91 | 16.3 | 0.66 of the bound, rise_transition at 0.02559 ns, 3.625 fF |

## Arcs

Prior is where the unit's process started: none for a cold unit and anchor for the anchor's model of the same unit, with the count of quantities fitted cold in the last round because their warp lay on the edge of the grid. Cold on its grid is the samples the job's loop took without a prior on the unit's committed dense grid in the dense-grid study of make study at b00bec8, and it is empty for a unit without a row there, because the study writes rows only for the later-corner units and the anchors' later side states. The proof error is the worst point of the last proof round, written table against a direct ngspice run, over the four tables. The grid error is the worst node of the written tables on the unit's dense grid, as `make check` finds it. Proof points are counted as Halton, side, risk and edge points. Transients count the samples, the proof points, one calibration run and the convergence runs made on that unit.

| Kit | Corner | Cell | Arc | Samples | Prior | Cold on its grid | Stop risk | Proof points | Refits | Worst proof % | Worst proof ps | Worst grid node | Transients | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@!B>X | 39 | none |  | 0.40 | 8/8/8/6 | 0 | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF | 73 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@B>X | 57 | none | 42 | 0.41 | 8/8/8/6 | 0 | 1.25 | 0.57 | 1.40%, 17.38 ps at 1.846 ns, 210 fF | 91 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@!A>X | 36 | none |  | 0.41 | 8/8/8/6 | 0 | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF | 70 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@A>X | 66 | none | 66 | 0.78 | 8/8/8/6 | 0 | 2.06 | 1.44 | 2.11%, 7.01 ps at 0.5416 ns, 50.47 fF | 100 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.25 | 0.57 | 1.40%, 17.38 ps at 1.846 ns, 210 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 2.06 | 1.44 | 2.11%, 7.01 ps at 0.5416 ns, 50.47 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A>X | 45 | none |  | 0.38 | 8/8/8/0 | 0 | 2.54 | 0.53 | 3.11%, 0.77 ps at 0.117 ns, 30.12 fF | 73 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A~pos>X | as its state |  |  |  | as its state |  | 2.54 | 0.53 | 3.11%, 0.77 ps at 0.117 ns, 30.12 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 66 | none |  | 0.45 | 8/8/8/0 | 0 | 2.42 | 11.35 | 2.31%, 9.99 ps at 0.5416 ns, 72.08 fF | 94 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 48 | none |  | 0.46 | 8/8/8/0 | 0 | 4.30 | 35.93 | 4.24%, 37.28 ps at 1.358 ns, 147.1 fF | 76 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 66 | none |  | 1.48 | 8/8/8/0 | 0 | 3.55 | 1.04 | 4.09%, 15.38 ps at 0.7359 ns, 103 fF | 94 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | none |  | 0.89 | 8/8/8/0 | 0 | 3.33 | 58.05 | no grid | 94 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 66 | none |  | 0.62 | 8/8/8/0 | 0 | 2.98 | 52.22 | no grid | 94 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  |  |  | as its state |  | 2.42 | 11.35 | 2.31%, 9.99 ps at 0.5416 ns, 72.08 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  |  |  | as its state |  | 4.30 | 35.93 | 4.24%, 37.28 ps at 1.358 ns, 147.1 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.99 | 52.29 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@!A1&!S>X | 45 | none |  | 0.34 | 8/8/8/0 | 0 | 1.91 | 0.54 | 1.51%, 1.47 ps at 2.507 ns, 2.04 fF | 73 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@A1&!S>X | 33 | none |  | 0.33 | 8/8/8/0 | 0 | 3.26 | 0.94 | no grid | 61 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@!A0&S>X | 39 | none |  | 0.40 | 8/8/8/0 | 0 | 0.91 | 1.25 | 1.62%, 0.57 ps at 0.159 ns, 2.914 fF | 67 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@A0&S>X | 33 | none |  | 0.34 | 8/8/8/0 | 0 | 3.25 | 0.99 | no grid | 61 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@!A0&A1>X | 39 | none |  | 0.38 | 8/8/8/0 | 0 | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF | 67 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@A0&!A1>X | 24 | none |  | 0.27 | 8/8/8/0 | 0 | 0.96 | 1.21 | no grid | 52 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 1.91 | 0.54 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 0.80 | 0.30 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~neg>X | as its state |  |  |  | as its state |  | 0.96 | 1.21 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~pos>X | as its state |  |  |  | as its state |  | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | A@!TE_B>Z | 30 | none |  | 0.43 | 8/8/8/0 | 0 | 3.05 | 3.67 | 3.55%, 4.30 ps at 2.507 ns, 13.27 fF | 58 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B@enable>Z | 36 | none |  | 0.48 | 8/8/8/0 | 0 | 1.83 | 2.40 | 1.88%, 2.30 ps at 0.216 ns, 23.89 fF | 64 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B@disable>Z | 54 | none |  | 0.45 | 8/8/8/0 | 0 | 3.50 | 0.82 | no grid | 82 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | A~pos>Z | as its state |  |  |  | as its state |  | 3.05 | 3.67 | 3.55%, 4.30 ps at 2.507 ns, 13.27 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 3.50 | 0.82 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 1.83 | 2.40 | 1.88%, 2.30 ps at 0.216 ns, 23.89 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_dfrbp_1 | CLK>Q | 15 | none |  | 0.46 | 8/8/8/0 | 0 | 1.37 | 0.51 | 1.58%, 0.71 ps at 1.846 ns, 8.49 fF | 43 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_dfrbp_1 | CLK>Q_N | 21 | none |  | 0.49 | 8/8/8/0 | 0 | 1.09 | 1.09 | 2.59%, 1.74 ps at 2.507 ns, 8.49 fF | 49 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_dfrbp_1 | CLK~rise>Q | as its state |  |  |  | as its state |  | 1.37 | 0.51 | 1.58%, 0.71 ps at 1.846 ns, 8.49 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_dfrbp_1 | CLK~rise>Q_N | as its state |  |  |  | as its state |  | 1.09 | 1.09 | 2.59%, 1.74 ps at 2.507 ns, 8.49 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@!B>X | 24 | anchor, 1 of 4 cold | 33 | 0.38 | 8/8/8/6 | 0 | 1.86 | 23.33 | 1.83%, 21.89 ps at 2.507 ns, 103 fF | 58 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@B>X | 48 | anchor | 45 | 0.49 | 8/8/8/6 | 0 | 0.94 | 5.90 | 1.39%, 7.38 ps at 1.358 ns, 50.47 fF | 82 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@!A>X | 27 | anchor | 33 | 0.43 | 8/8/8/6 | 0 | 1.37 | 3.43 | 1.65%, 3.33 ps at 1.846 ns, 35.33 fF | 61 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@A>X | 66 | anchor | 66 | 0.46 | 8/8/8/6 | 0 | 0.84 | 0.45 | 1.38%, 5.61 ps at 0.2934 ns, 24.74 fF | 100 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 0.94 | 5.90 | 1.39%, 7.38 ps at 1.358 ns, 50.47 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 1.86 | 23.33 | 1.83%, 21.89 ps at 2.507 ns, 103 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 0.84 | 0.45 | 1.38%, 5.61 ps at 0.2934 ns, 24.74 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 1.37 | 3.43 | 1.65%, 3.33 ps at 1.846 ns, 35.33 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A>X | 36 | anchor | 39 | 0.47 | 8/8/8/0 | 0 | 2.29 | 0.47 | 3.60%, 0.61 ps at 0.159 ns, 1 fF | 64 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A~pos>X | as its state |  |  |  | as its state |  | 2.29 | 0.47 | 3.60%, 0.61 ps at 0.159 ns, 1 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 48 | anchor | 66 | 0.42 | 8/8/8/0 | 0 | 1.29 | 1.65 | 1.47%, 18.71 ps at 0.7359 ns, 147.1 fF | 76 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 51 | anchor | 51 | 0.43 | 8/8/8/0 | 0 | 1.26 | 21.36 | 1.77%, 23.89 ps at 2.507 ns, 147.1 fF | 79 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 66 | anchor | 66 | 1.26 | 8/8/8/0 | 0 | 2.61 | 1.13 | 3.68%, 29.20 ps at 1.846 ns, 147.1 fF | 94 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | anchor |  | 1.58 | 8/8/8/0 | 0 | 3.88 | 50.29 | no grid | 94 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 66 | anchor |  | 0.83 | 8/8/8/0 | 0 | 1.94 | 2.15 | no grid | 94 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  |  |  | as its state |  | 1.29 | 1.65 | 1.47%, 18.71 ps at 0.7359 ns, 147.1 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.26 | 21.36 | 1.77%, 23.89 ps at 2.507 ns, 147.1 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.15 | 50.86 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@!A1&!S>X | 30 | anchor | 42 | 0.46 | 8/8/8/0 | 0 | 2.05 | 0.95 | 2.44%, 1.12 ps at 0.2934 ns, 2.04 fF | 58 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@A1&!S>X | 30 | anchor, 1 of 4 cold |  | 0.49 | 8/8/8/0 | 0 | 0.89 | 2.03 | no grid | 58 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@!A0&S>X | 33 | anchor | 39 | 0.32 | 8/8/8/0 | 0 | 0.97 | 0.74 | 2.04%, 0.82 ps at 0.2934 ns, 1 fF | 61 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@A0&S>X | 27 | anchor, 1 of 4 cold |  | 0.46 | 8/8/8/0 | 0 | 0.84 | 5.15 | no grid | 55 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@!A0&A1>X | 30 | anchor, 1 of 4 cold | 42 | 0.44 | 8/8/8/0 | 0 | 2.35 | 26.00 | 2.33%, 25.23 ps at 0.9998 ns, 147.1 fF | 58 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@A0&!A1>X | 9 | anchor |  | 0.37 | 8/8/8/0 | 0 | 4.96 | 24.66 | no grid | 37 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 1.13 | 2.15 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 1.28 | 1.79 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~neg>X | as its state |  |  |  | as its state |  | 4.96 | 24.66 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~pos>X | as its state |  |  |  | as its state |  | 2.35 | 26.00 | 2.33%, 25.23 ps at 0.9998 ns, 147.1 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | A@!TE_B>Z | 33 | anchor |  | 0.41 | 8/8/8/0 | 0 | 1.65 | 2.55 | no grid | 61 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B@enable>Z | 27 | anchor |  | 0.47 | 8/8/8/0 | 0 | 3.47 | 8.54 | no grid | 55 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B@disable>Z | 51 | anchor, 1 of 4 cold |  | 0.38 | 8/8/8/0 | 0 | 1.67 | 2.56 | no grid | 79 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | A~pos>Z | as its state |  |  |  | as its state |  | 1.65 | 2.55 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 1.67 | 2.56 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 3.47 | 8.54 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_dfrbp_1 | CLK>Q | 9 | anchor |  | 0.32 | 8/8/8/0 | 0 | 4.11 | 27.36 | no grid | 37 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_dfrbp_1 | CLK>Q_N | 15 | anchor, 1 of 4 cold |  | 0.48 | 8/8/8/0 | 0 | 1.16 | 5.11 | no grid | 43 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_dfrbp_1 | CLK~rise>Q | as its state |  |  |  | as its state |  | 4.11 | 27.36 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_dfrbp_1 | CLK~rise>Q_N | as its state |  |  |  | as its state |  | 1.16 | 5.11 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 30 | none |  | 0.31 | 8/8/8/9 | 0 | 0.91 | 1.36 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF | 67 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@B>X | 42 | none | 51 | 0.49 | 8/8/8/9 | 0 | 2.52 | 4.19 | 2.56%, 4.71 ps at 0.3134 ns, 21.84 fF | 79 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 36 | none |  | 0.40 | 8/8/8/9 | 0 | 2.18 | 1.18 | 2.71%, 1.26 ps at 0.06547 ns, 0.5 fF | 73 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@A>X | 57 | none | 60 | 0.39 | 8/8/8/9 | 0 | 2.91 | 30.53 | 2.58%, 8.45 ps at 0.4286 ns, 40.99 fF | 94 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 2.52 | 4.19 | 2.56%, 4.71 ps at 0.3134 ns, 21.84 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 0.91 | 1.36 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 2.91 | 30.53 | 2.58%, 8.45 ps at 0.4286 ns, 40.99 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 2.18 | 1.18 | 2.71%, 1.26 ps at 0.06547 ns, 0.5 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | none |  | 0.68 | 8/8/8/0 | 0 | 2.72 | 17.21 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF | 94 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  |  |  | as its state |  | 2.72 | 17.21 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 42 | none |  | 0.44 | 8/8/8/0 | 0 | 1.75 | 2.15 | 1.83%, 2.17 ps at 0.1675 ns, 23.38 fF | 70 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 39 | none |  | 0.36 | 8/8/8/0 | 0 | 1.07 | 0.75 | 1.32%, 2.52 ps at 0.3134 ns, 42.24 fF | 67 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 57 | none |  | 0.50 | 8/8/8/0 | 0 | 1.54 | 0.44 | 1.48%, 1.03 ps at 0.1225 ns, 23.38 fF | 85 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 48 | none |  | 0.47 | 8/8/8/0 | 0 | 1.78 | 2.03 | no grid | 76 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 48 | none |  | 0.45 | 8/8/8/0 | 0 | 1.60 | 2.56 | no grid | 76 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 42 | none |  | 0.46 | 8/8/8/0 | 0 | 1.37 | 1.56 | 2.24%, 2.44 ps at 0.3134 ns, 23.38 fF | 70 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 51 | none |  | 0.46 | 8/8/8/0 | 0 | 1.80 | 0.90 | no grid | 79 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 42 | none |  | 0.44 | 8/8/8/0 | 0 | 1.56 | 1.19 | no grid | 70 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 54 | none |  | 0.42 | 8/8/8/0 | 0 | 0.97 | 0.97 | 1.98%, 2.01 ps at 0.2291 ns, 0.9034 fF | 82 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 57 | none |  | 0.35 | 8/8/8/0 | 0 | 1.46 | 13.40 | no grid | 85 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 45 | none |  | 0.41 | 8/8/8/0 | 0 | 2.29 | 1.31 | no grid | 73 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  |  |  | as its state |  | 1.75 | 2.15 | 1.83%, 2.17 ps at 0.1675 ns, 23.38 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.07 | 0.75 | 1.32%, 2.52 ps at 0.3134 ns, 42.24 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 0.86 | 1.19 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 1.41 | 1.76 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.29 | 1.31 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 51 | none |  | 0.49 | 8/8/8/0 | 0 | 3.06 | 14.36 | 3.30%, 16.71 ps at 0.3134 ns, 68.67 fF | 79 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 51 | none |  | 0.49 | 8/8/8/0 | 0 | 2.32 | 14.00 | no grid | 79 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 66 | none |  | 0.59 | 8/8/8/0 | 0 | 1.47 | 1.37 | 1.67%, 1.24 ps at 0.1675 ns, 5.86 fF | 94 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 60 | none |  | 0.46 | 8/8/8/0 | 0 | 2.13 | 12.85 | no grid | 88 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 45 | none |  | 0.43 | 8/8/8/0 | 0 | 1.76 | 2.34 | 1.87%, 2.43 ps at 0.2291 ns, 14.75 fF | 73 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 18 | none |  | 0.27 | 8/8/8/0 | 0 | 2.31 | 2.09 | no grid | 46 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 2.33 | 2.53 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 2.13 | 12.85 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  |  |  | as its state |  | 1.76 | 2.34 | 1.87%, 2.43 ps at 0.2291 ns, 14.75 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  |  |  | as its state |  | 2.31 | 2.09 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | A@!TE_B>Z | 27 | none |  | 0.45 | 8/8/8/0 | 0 | 1.06 | 1.31 | 1.63%, 1.30 ps at 1.5 ns, 14.29 fF | 55 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B@enable>Z | 33 | none |  | 0.50 | 8/8/8/0 | 0 | 0.89 | 8.70 | 1.23%, 9.97 ps at 1.097 ns, 142.1 fF | 61 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B@disable>Z | 39 | none |  | 0.45 | 8/8/8/0 | 0 | 1.33 | 5.72 | no grid | 67 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | A~pos>Z | as its state |  |  |  | as its state |  | 1.06 | 1.31 | 1.63%, 1.30 ps at 1.5 ns, 14.29 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 1.33 | 5.72 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 0.89 | 8.70 | 1.23%, 9.97 ps at 1.097 ns, 142.1 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | CLK>Q | 10 | none |  | 0.39 | 8/8/16/0 | 1 | 2.39 | 7.27 | 2.43%, 8.32 ps at 0.02559 ns, 55.07 fF | 46 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | CLK~rise>Q | as its state |  |  |  | as its state |  | 2.39 | 7.27 | 2.43%, 8.32 ps at 0.02559 ns, 55.07 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 18 | anchor | 21 | 0.30 | 8/8/8/9 | 0 | 1.39 | 1.61 | 1.97%, 0.75 ps at 0.2291 ns, 2.412 fF | 55 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@B>X | 36 | anchor | 51 | 0.48 | 8/8/8/9 | 0 | 1.03 | 10.01 | 1.39%, 13.25 ps at 0.5862 ns, 76.91 fF | 73 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 18 | anchor | 27 | 0.33 | 8/8/8/9 | 0 | 2.03 | 1.80 | 2.77%, 2.27 ps at 0.4286 ns, 8.495 fF | 55 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@A>X | 60 | anchor | 48 | 0.35 | 8/8/8/9 | 0 | 1.22 | 19.85 | 1.28%, 0.58 ps at 0.1225 ns, 0.9383 fF | 97 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.03 | 10.01 | 1.39%, 13.25 ps at 0.5862 ns, 76.91 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 1.39 | 1.61 | 1.97%, 0.75 ps at 0.2291 ns, 2.412 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 1.22 | 19.85 | 1.28%, 0.58 ps at 0.1225 ns, 0.9383 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 2.03 | 1.80 | 2.77%, 2.27 ps at 0.4286 ns, 8.495 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | anchor | 66 | 1.28 | 8/8/8/0 | 0 | 7.04 | 1.04 | 12.13%, 1.32 ps at 0.02559 ns, 3.625 fF | 94 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  |  |  | as its state |  | 7.04 | 1.04 | 12.13%, 1.32 ps at 0.02559 ns, 3.625 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 39 | anchor | 36 | 0.46 | 8/8/8/0 | 0 | 1.26 | 1.52 | 1.52%, 6.91 ps at 0.8018 ns, 56.77 fF | 67 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 24 | anchor | 30 | 0.39 | 8/8/8/0 | 0 | 1.40 | 2.58 | 1.36%, 2.97 ps at 0.1675 ns, 23.38 fF | 52 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 57 | anchor | 54 | 0.47 | 8/8/8/0 | 0 | 1.16 | 2.39 | 1.97%, 1.21 ps at 0.1675 ns, 7.161 fF | 85 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 18 | anchor |  | 0.48 | 8/8/8/0 | 0 | 2.48 | 2.29 | no grid | 46 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 36 | anchor |  | 0.47 | 8/8/8/0 | 0 | 1.05 | 1.97 | no grid | 64 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 51 | anchor | 45 | 0.48 | 8/8/8/0 | 0 | 1.80 | 4.17 | 2.35%, 4.88 ps at 0.5862 ns, 31.42 fF | 79 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 33 | anchor |  | 0.43 | 8/8/8/0 | 0 | 3.59 | 4.40 | no grid | 61 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 45 | anchor |  | 0.45 | 8/8/8/0 | 0 | 3.07 | 10.13 | no grid | 73 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 39 | anchor | 57 | 0.46 | 8/8/8/0 | 0 | 1.02 | 0.55 | 2.48%, 3.37 ps at 0.3134 ns, 0.6721 fF | 67 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 30 | anchor |  | 0.49 | 8/8/8/0 | 0 | 3.14 | 6.39 | no grid | 58 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 48 | anchor |  | 0.37 | 8/8/8/0 | 0 | 4.39 | 3.25 | no grid | 76 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  |  |  | as its state |  | 1.26 | 1.52 | 1.52%, 6.91 ps at 0.8018 ns, 56.77 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.40 | 2.58 | 1.36%, 2.97 ps at 0.1675 ns, 23.38 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.10 | 1.95 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.98 | 9.82 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 3.65 | 8.05 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 51 | anchor | 57 | 0.45 | 8/8/8/0 | 0 | 0.92 | 0.45 | 2.56%, 14.84 ps at 1.097 ns, 37.12 fF | 79 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 48 | anchor |  | 0.50 | 8/8/8/0 | 0 | 1.46 | 4.27 | no grid | 76 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 42 | anchor | 45 | 0.49 | 8/8/8/0 | 0 | 2.26 | 19.26 | 2.28%, 16.35 ps at 0.5862 ns, 50.49 fF | 70 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 51 | anchor |  | 0.30 | 8/8/8/0 | 0 | 1.57 | 2.11 | no grid | 79 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 33 | anchor | 39 | 0.43 | 8/8/8/0 | 0 | 0.87 | 1.90 | 1.05%, 11.54 ps at 1.097 ns, 37.12 fF | 61 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 15 | anchor |  | 0.29 | 8/8/8/0 | 0 | 0.72 | 1.03 | no grid | 43 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 1.23 | 5.65 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 2.27 | 19.33 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  |  |  | as its state |  | 0.87 | 1.90 | 1.05%, 11.54 ps at 1.097 ns, 37.12 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  |  |  | as its state |  | 0.72 | 1.03 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | A@!TE_B>Z | 24 | anchor |  | 0.34 | 8/8/8/0 | 0 | 1.21 | 1.15 | no grid | 52 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B@enable>Z | 24 | anchor |  | 0.41 | 8/8/8/0 | 0 | 0.83 | 1.17 | no grid | 52 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B@disable>Z | 24 | anchor |  | 0.45 | 8/8/8/0 | 0 | 0.85 | 0.78 | no grid | 52 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | A~pos>Z | as its state |  |  |  | as its state |  | 1.21 | 1.15 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 0.85 | 0.78 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 0.83 | 1.17 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__sdfxtp_1 | CLK>Q | 10 | anchor, 1 of 4 cold |  | 0.23 | 8/8/16/0 | 1 | 0.94 | 3.22 | no grid | 46 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__sdfxtp_1 | CLK~rise>Q | as its state |  |  |  | as its state |  | 0.94 | 3.22 | no grid |  | written |

## Where the time goes

| Step | Seconds | Source |
|---|---|---|
| samples and proof points of every job | 1811 | model.json counters |
| convergence runs (half step and tight run) | 201 | model.json counters |
| model loads | 99 | model.json counters |
| signoff ihp-sg13g2 rebuilt | 1 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 liberty | 2 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 reference | 7 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 logic | 31 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 arcs | 47 | signoff-ihp-sg13g2.out |
| signoff sky130hd-extracted liberty | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted arcs | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted logic | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted reference | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd liberty | 3 | signoff-sky130hd.out |
| signoff sky130hd rebuilt | 3 | signoff-sky130hd.out |
| signoff sky130hd reference | 12 | signoff-sky130hd.out |
| signoff sky130hd logic | 34 | signoff-sky130hd.out |
| signoff sky130hd arcs | 53 | signoff-sky130hd.out |
| signoff sky130hd faults | 110 | signoff-sky130hd.out |

The jobs' seconds are the wall time of their ngspice batches, each on one thread, summed over the jobs. signoff gives the wall time of each check it ran, read from the signoff logs of the same build. Fitting, gridding and the project's own checks are not timed here.

Shared evenly over two cores, the jobs' simulation and model loads take at least 17.6 minutes, of which the convergence runs are 1.7 minutes, and the longest signoff check, sky130hd faults, takes 110 s.

## Budget at the full plan

The CI counts of the plan (AdaptTables architecture, Budgets) at the costs measured in this build: the mean seconds of a unit's samples, proof points and calibration run at the anchors and at the later corners, the mean seconds of a unit's half-step run and of a job's tight runs, one on each of its units, the seconds a run, a job's model load, signoff's check seconds over the cell-corners it judged, and the faults check's seconds over its faults. Signoff and fault times are wall times of the same run.

| Item | Basis | CPU minutes |
|---|---|---|
| cold units, at the anchors | 35 units at 19.6 s and 0.4 s of half-step runs | 11.7 |
| units with a prior | 89 units at 18.9 s and 0.4 s of half-step runs | 28.6 |
| tight convergence runs | 60 jobs at 6.9 s | 6.9 |
| constraint tables | 1440 runs, not built, at 0.26 s a run | 6.4 |
| model loads | 60 jobs at 4.1 s | 4.1 |
| leakage | not built, the plan's estimate | 3.0 |
| Magic extraction, routed-load study, SDF, Yosys | not built, the plan's estimate | 6.0 |
| build and apt packages | the plan's estimate, not timed apart in CI | 5.0 |
| signoff on three configurations | 30 cell-corners at 8.0 s | 4.0 |
| faults | 3 at 55.0 s of two-core wall time, counted on both cores | 5.5 |
| total | | 81.2 |

That is 40.6 minutes on two cores, which fits the 60 minutes CI may take and fits the 45 the plan aims for.

## CI time

Measured by one run of .ci/time, which runs `.ci/run` on a fresh clone with an empty HOME, once on every core of this machine and once on two (taskset -c 0,1). Each row names the commit of its clone. CI may take 60 minutes and the plan aims for 45 on two cores.

One run of `.ci/time`, started 2026-12-21 14:03 UTC on a clone of 4f072c1, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 4f072c1 | 15 min 10 s | 767 s | 143 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of 4f072c1 | 27 min 56 s | 1449 s | 227 s | pass |

