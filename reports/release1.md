# Release 1: sampled arcs of the first cells

Made by `adapttables report` from the models of the CI corners built by the two-core run of .ci/time on a clone of c26b3d2, whose build started with an empty cache.

Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's posterior deviation was largest, until twice that deviation was under half the surrogate's share everywhere or the samples reached 66. A kit's first corner is its anchor. Every unit there was sampled cold, and at a later corner every unit started from the anchor's model of the same unit. Each quantity's process takes that model as its trend, with slew and load scaled to fit the samples. Each table was proven at eight Halton points, eight points on the sides of the domain, eight points of highest risk and three slews at each load beyond the samples, with eight fresh risk points for each refit. A sample is one transient with a rising and a falling input edge, so it gives both output edges. Default groups take the slowest side state, and with one side state they share its table and proof. Internal power is not written in release 1. The Method document describes each step.

## Samples and runs

The targets of 12 samples per arc and 49 transients per unit apply at the later corners, which are every CI corner after its kit's anchor, because the anchor is sampled cold. The study row comes from the dense-grid study of make study at b00bec8, which runs the job's loop on the committed dense grid of each later-corner unit once cold and once from the warped fit of the same unit on the anchor's grid. That study also started the anchors' later side states from the first side state of their pin, which the job does not do because it took more samples than cold on the grids.

| Figure | Value |
|---|---|
| arcs sampled (side states) | 88 |
| median and largest samples per arc, against the target of 12 | 42.0, 67 |
| arcs within the target of 12 | 2 of 88 |
| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | 71.0, 101 |
| units within 49 transients | 5 of 88 |
| arcs sampled at the later corners | 44 |
| later corners, median and largest samples per arc, against 12 | 37.5, 66 |
| later corners, arcs within 12 | 2 of 44 |
| later corners, median and largest transients per unit, against 49 | 65.0, 95 |
| later corners, units within 49 transients | 4 of 44 |
| samples of the job's loop on the study's 24 later-corner grids, cold and with the warped prior | 1098, 879 |
| timing groups written, left out | 152, 0 |
| written groups checked on their dense grid, worst node | 88, 0.85 of the bound |
| simulation time per unit, mean over the jobs and largest job mean | 42.3 s, 91.0 s |
| of all simulation time, the convergence runs | 415 s of 3722 s |
| convergence runs, mean seconds a unit | 4.7 s |
| unit simulation of the plan's 124 CI units at that mean | 87 CPU minutes, 44 minutes on two cores |

Simulation time is the wall time of the jobs' ngspice batches without the model load, so it is only meaningful for a build that started with an empty cache.

At the later corners the median and largest samples per arc, 37.5 and 66, miss the target of 12. The median and largest transients per unit at the later corners, 65.0 and 95, miss 49. signoff/pending carries both misses.

## Side-by-side bench

`make bench` runs one unit a kit twice in one `adapttables bench`, each side in an empty build folder of its own. The kit grid side simulates the kit's own index of the cell through the job's bench, as a conventional characteriser would, and the job side runs the job's loop on that unit with the anchor prior. Both sides are looked up bilinearly, as STA does, at every node of the unit's committed dense grid. Transients count the calibration run, the seconds are the wall time of the ngspice batches without the model load, and neither side runs the job's convergence check. The worst node is given against 5% or 2 ps. The bench ran with the binary and anchor models of the two-core run of .ci/time on a clone of c26b3d2, whose build started with an empty cache, and its files were read from build/bench.

| Kit | Unit | Corner | Kit grid | Kit grid transients | Kit grid seconds | Kit grid worst node | Job transients | Job seconds | Job worst node |
|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | sg13g2_buf_8 A>X | slow_1p08V_m40C | 7 by 7 | 50 | 13.5 | 2.01 of the bound, rise_transition at 0.5416 ns, 48.99 fF | 67 | 16.9 | 0.26 of the bound, rise_transition at 0.159 ns, 1 fF |
| sky130hd | sky130_fd_sc_hd__clkinv_8 A>Y | ss_125C_1v62 | 7 by 7 | 50 | 19.2 | 1.44 of the bound, cell_rise at 1.097 ns, 190.6 fF | 91 | 31.1 | 0.41 of the bound, rise_transition at 0.8018 ns, 43.13 fF |

## Arcs

Prior is where the unit's process started: none for a cold unit and anchor for the anchor's model of the same unit, with the count of quantities fitted cold in the last round because their warp lay on the edge of the grid. Cold on its grid is the samples the job's loop took without a prior on the unit's committed dense grid in the dense-grid study of make study at b00bec8, and it is empty for a unit without a row there, because the study writes rows only for the later-corner units and the anchors' later side states. The proof error is the worst point of the last proof round, written table against a direct ngspice run, over the four tables. The grid error is the worst node of the written tables on the unit's dense grid, as `make check` finds it. Proof points are counted as Halton, side, risk and edge points. Transients count the samples, the proof points, one calibration run and the convergence runs made on that unit.

| Kit | Corner | Cell | Arc | Samples | Prior | Cold on its grid | Stop risk | Proof points | Refits | Worst proof % | Worst proof ps | Worst grid node | Transients | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@!B>X | 39 | none |  | 0.40 | 8/8/8/6 | 0 | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF | 71 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@B>X | 57 | none | 42 | 0.40 | 8/8/8/6 | 0 | 1.39 | 13.19 | 1.54%, 19.11 ps at 1.846 ns, 210 fF | 89 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@!A>X | 36 | none |  | 0.41 | 8/8/8/6 | 0 | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF | 68 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@A>X | 63 | none | 66 | 0.47 | 8/8/8/6 | 0 | 2.05 | 8.40 | 2.28%, 10.52 ps at 0.7359 ns, 72.08 fF | 96 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.39 | 13.19 | 1.54%, 19.11 ps at 1.846 ns, 210 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 2.05 | 8.40 | 2.28%, 10.52 ps at 0.7359 ns, 72.08 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A>X | 42 | none |  | 0.48 | 8/8/8/0 | 0 | 1.81 | 1.45 | 2.35%, 1.98 ps at 2.507 ns, 11.38 fF | 69 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A~pos>X | as its state |  |  |  | as its state |  | 1.81 | 1.45 | 2.35%, 1.98 ps at 2.507 ns, 11.38 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 66 | none |  | 0.45 | 8/8/8/0 | 0 | 2.42 | 11.37 | 2.31%, 9.98 ps at 0.5416 ns, 72.08 fF | 93 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 48 | none |  | 0.46 | 8/8/8/0 | 0 | 4.30 | 35.95 | 4.24%, 37.30 ps at 1.358 ns, 147.1 fF | 74 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 60 | none |  | 0.50 | 8/8/8/0 | 0 | 3.38 | 26.21 | 3.65%, 26.83 ps at 1.358 ns, 210 fF | 86 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | none |  | 0.89 | 8/8/8/0 | 0 | 3.33 | 58.10 | no grid | 92 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 66 | none |  | 0.62 | 8/8/8/0 | 0 | 2.98 | 52.25 | no grid | 92 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  |  |  | as its state |  | 2.42 | 11.37 | 2.31%, 9.98 ps at 0.5416 ns, 72.08 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  |  |  | as its state |  | 4.30 | 35.95 | 4.24%, 37.30 ps at 1.358 ns, 147.1 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.99 | 52.34 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@!A1&!S>X | 45 | none |  | 0.34 | 8/8/8/0 | 0 | 1.91 | 0.54 | 1.51%, 1.47 ps at 2.507 ns, 2.04 fF | 71 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@A1&!S>X | 33 | none |  | 0.34 | 8/8/8/0 | 0 | 3.24 | 0.98 | no grid | 59 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@!A0&S>X | 39 | none |  | 0.40 | 8/8/8/0 | 0 | 0.91 | 1.25 | 1.62%, 0.57 ps at 0.159 ns, 2.914 fF | 65 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@A0&S>X | 33 | none |  | 0.34 | 8/8/8/0 | 0 | 3.25 | 0.99 | no grid | 60 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@!A0&A1>X | 39 | none |  | 0.38 | 8/8/8/0 | 0 | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF | 65 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@A0&!A1>X | 24 | none |  | 0.27 | 8/8/8/0 | 0 | 0.96 | 1.21 | no grid | 50 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 1.91 | 0.54 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 0.80 | 0.30 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~neg>X | as its state |  |  |  | as its state |  | 0.96 | 1.21 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~pos>X | as its state |  |  |  | as its state |  | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | A@!TE_B>Z | 30 | none |  | 0.43 | 8/8/8/0 | 0 | 3.05 | 3.67 | 3.55%, 4.30 ps at 2.507 ns, 13.27 fF | 57 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B@enable>Z | 66 | none |  | 0.76 | 8/8/8/0 | 0 | 1.73 | 0.76 | 2.53%, 6.72 ps at 0.3986 ns, 57.66 fF | 92 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B@disable>Z | 54 | none |  | 0.46 | 8/8/8/0 | 0 | 3.50 | 0.82 | no grid | 80 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | A~pos>Z | as its state |  |  |  | as its state |  | 3.05 | 3.67 | 3.55%, 4.30 ps at 2.507 ns, 13.27 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 3.50 | 0.82 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 1.73 | 0.76 | 2.53%, 6.72 ps at 0.3986 ns, 57.66 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@!B>X | 24 | anchor, 1 of 4 cold | 33 | 0.38 | 8/8/8/6 | 0 | 1.86 | 23.34 | 1.83%, 21.90 ps at 2.507 ns, 103 fF | 56 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@B>X | 48 | anchor | 45 | 0.36 | 8/8/8/6 | 0 | 1.49 | 4.99 | 1.75%, 6.60 ps at 2.507 ns, 8.49 fF | 81 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@!A>X | 27 | anchor | 33 | 0.43 | 8/8/8/6 | 0 | 1.37 | 3.42 | 1.65%, 3.33 ps at 1.846 ns, 35.33 fF | 59 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@A>X | 63 | anchor | 66 | 0.47 | 8/8/8/6 | 0 | 1.51 | 4.70 | 1.84%, 6.39 ps at 2.507 ns, 4.162 fF | 95 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.49 | 4.99 | 1.75%, 6.60 ps at 2.507 ns, 8.49 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 1.86 | 23.34 | 1.83%, 21.90 ps at 2.507 ns, 103 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 1.51 | 4.70 | 1.84%, 6.39 ps at 2.507 ns, 4.162 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 1.37 | 3.42 | 1.65%, 3.33 ps at 1.846 ns, 35.33 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A>X | 42 | anchor | 39 | 0.47 | 8/8/8/0 | 0 | 2.15 | 0.40 | 3.06%, 0.52 ps at 0.159 ns, 1 fF | 69 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A~pos>X | as its state |  |  |  | as its state |  | 2.15 | 0.40 | 3.06%, 0.52 ps at 0.159 ns, 1 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 45 | anchor | 66 | 0.44 | 8/8/8/0 | 0 | 1.31 | 12.86 | 1.84%, 10.34 ps at 1.358 ns, 50.47 fF | 71 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 63 | anchor | 51 | 0.39 | 8/8/8/0 | 0 | 1.23 | 1.47 | 1.44%, 2.14 ps at 0.3986 ns, 12.13 fF | 90 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 66 | anchor | 66 | 0.88 | 8/8/8/0 | 0 | 1.77 | 34.88 | 1.78%, 33.06 ps at 2.507 ns, 147.1 fF | 92 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | anchor |  | 1.13 | 8/8/8/0 | 0 | 2.28 | 2.93 | no grid | 92 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 63 | anchor |  | 0.47 | 8/8/8/0 | 0 | 1.71 | 21.70 | no grid | 89 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  |  |  | as its state |  | 1.31 | 12.86 | 1.84%, 10.34 ps at 1.358 ns, 50.47 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.23 | 1.47 | 1.44%, 2.14 ps at 0.3986 ns, 12.13 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 1.74 | 34.31 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@!A1&!S>X | 30 | anchor | 42 | 0.46 | 8/8/8/0 | 0 | 2.04 | 0.95 | 2.44%, 1.12 ps at 0.2934 ns, 2.04 fF | 56 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@A1&!S>X | 36 | anchor, 1 of 4 cold |  | 0.38 | 8/8/8/0 | 0 | 1.67 | 5.37 | no grid | 62 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@!A0&S>X | 33 | anchor | 39 | 0.32 | 8/8/8/0 | 0 | 0.98 | 0.74 | 2.04%, 0.82 ps at 0.2934 ns, 1 fF | 59 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@A0&S>X | 39 | anchor, 1 of 4 cold |  | 0.31 | 8/8/8/0 | 0 | 1.85 | 5.05 | no grid | 65 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@!A0&A1>X | 30 | anchor, 2 of 4 cold | 42 | 0.49 | 8/8/8/0 | 0 | 2.42 | 15.60 | 2.69%, 25.52 ps at 0.9998 ns, 103 fF | 57 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@A0&!A1>X | 9 | anchor |  | 0.35 | 8/8/8/0 | 0 | 4.96 | 24.65 | no grid | 35 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 2.31 | 1.05 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1~pos>X | 2 states |  |  |  | 8/8/8/0 |  | 1.02 | 0.98 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~neg>X | as its state |  |  |  | as its state |  | 4.96 | 24.65 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~pos>X | as its state |  |  |  | as its state |  | 2.42 | 15.60 | 2.69%, 25.52 ps at 0.9998 ns, 103 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | A@!TE_B>Z | 24 | anchor |  | 0.48 | 8/8/8/0 | 0 | 1.25 | 2.90 | no grid | 51 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B@enable>Z | 54 | anchor |  | 0.45 | 8/8/8/0 | 0 | 1.63 | 2.36 | no grid | 80 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B@disable>Z | 51 | anchor, 1 of 4 cold |  | 0.38 | 8/8/8/0 | 0 | 1.67 | 2.56 | no grid | 77 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | A~pos>Z | as its state |  |  |  | as its state |  | 1.25 | 2.90 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 1.67 | 2.56 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 1.63 | 2.36 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 30 | none |  | 0.31 | 8/8/8/9 | 0 | 0.91 | 5.09 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF | 65 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@B>X | 48 | none | 51 | 0.43 | 8/8/8/9 | 0 | 1.90 | 11.67 | 2.04%, 9.37 ps at 0.8018 ns, 56.15 fF | 84 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 36 | none |  | 0.39 | 8/8/8/9 | 0 | 2.16 | 1.17 | 2.72%, 1.26 ps at 0.06547 ns, 0.5 fF | 71 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@A>X | 57 | none | 60 | 0.39 | 8/8/8/9 | 0 | 2.92 | 30.55 | 2.58%, 8.46 ps at 0.4286 ns, 40.99 fF | 92 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.90 | 11.67 | 2.04%, 9.37 ps at 0.8018 ns, 56.15 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 0.91 | 5.09 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 2.92 | 30.55 | 2.58%, 8.46 ps at 0.4286 ns, 40.99 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 2.16 | 1.17 | 2.72%, 1.26 ps at 0.06547 ns, 0.5 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | none |  | 0.68 | 8/8/8/0 | 0 | 2.72 | 17.19 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF | 93 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  |  |  | as its state |  | 2.72 | 17.19 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 42 | none |  | 0.44 | 8/8/8/0 | 0 | 1.75 | 2.14 | 1.81%, 2.15 ps at 0.1675 ns, 23.38 fF | 68 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 39 | none |  | 0.36 | 8/8/8/0 | 0 | 1.07 | 0.75 | 1.30%, 2.49 ps at 0.3134 ns, 42.24 fF | 65 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 57 | none |  | 0.50 | 8/8/8/0 | 0 | 1.53 | 0.44 | 1.47%, 0.64 ps at 0.1225 ns, 7.161 fF | 83 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 48 | none |  | 0.47 | 8/8/8/0 | 0 | 1.78 | 2.03 | no grid | 74 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 48 | none |  | 0.45 | 8/8/8/0 | 0 | 1.60 | 2.56 | no grid | 74 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 42 | none |  | 0.46 | 8/8/8/0 | 0 | 1.39 | 1.59 | 2.25%, 2.45 ps at 0.3134 ns, 23.38 fF | 68 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 51 | none |  | 0.46 | 8/8/8/0 | 0 | 1.80 | 0.90 | no grid | 77 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 42 | none |  | 0.44 | 8/8/8/0 | 0 | 1.57 | 1.20 | no grid | 69 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 54 | none |  | 0.42 | 8/8/8/0 | 0 | 0.97 | 0.97 | 1.98%, 2.01 ps at 0.2291 ns, 0.9034 fF | 80 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 57 | none |  | 0.35 | 8/8/8/0 | 0 | 1.47 | 13.51 | no grid | 83 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 45 | none |  | 0.41 | 8/8/8/0 | 0 | 2.29 | 1.32 | no grid | 71 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  |  |  | as its state |  | 1.75 | 2.14 | 1.81%, 2.15 ps at 0.1675 ns, 23.38 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.07 | 0.75 | 1.30%, 2.49 ps at 0.3134 ns, 42.24 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 0.87 | 1.20 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 1.40 | 1.76 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.29 | 1.32 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 51 | none |  | 0.49 | 8/8/8/0 | 0 | 3.05 | 14.32 | 3.30%, 16.68 ps at 0.3134 ns, 68.67 fF | 77 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 51 | none |  | 0.49 | 8/8/8/0 | 0 | 2.32 | 14.00 | no grid | 77 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 67 | none |  | 0.74 | 8/8/16/0 | 1 | 2.71 | 5.71 | 3.28%, 6.37 ps at 0.3134 ns, 5.86 fF | 101 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 60 | none |  | 0.46 | 8/8/8/0 | 0 | 2.13 | 12.87 | no grid | 87 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 48 | none |  | 0.46 | 8/8/8/0 | 0 | 1.50 | 5.45 | 2.62%, 10.20 ps at 0.3134 ns, 50.49 fF | 74 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 18 | none |  | 0.27 | 8/8/8/0 | 0 | 2.31 | 2.09 | no grid | 44 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 2.34 | 2.54 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 3.04 | 6.41 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  |  |  | as its state |  | 1.50 | 5.45 | 2.62%, 10.20 ps at 0.3134 ns, 50.49 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  |  |  | as its state |  | 2.31 | 2.09 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | A@!TE_B>Z | 27 | none |  | 0.45 | 8/8/8/0 | 0 | 1.06 | 1.31 | 1.63%, 1.30 ps at 1.5 ns, 14.29 fF | 54 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B@enable>Z | 48 | none |  | 0.40 | 8/8/8/0 | 0 | 0.85 | 1.12 | 1.09%, 7.30 ps at 1.097 ns, 112.9 fF | 74 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B@disable>Z | 39 | none |  | 0.45 | 8/8/8/0 | 0 | 1.34 | 5.72 | no grid | 65 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | A~pos>Z | as its state |  |  |  | as its state |  | 1.06 | 1.31 | 1.63%, 1.30 ps at 1.5 ns, 14.29 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 1.34 | 5.72 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__ebufn_4 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 0.85 | 1.12 | 1.09%, 7.30 ps at 1.097 ns, 112.9 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 15 | anchor | 21 | 0.43 | 8/8/8/9 | 0 | 1.09 | 0.57 | 2.06%, 0.78 ps at 0.2291 ns, 2.412 fF | 50 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@B>X | 30 | anchor | 51 | 0.49 | 8/8/8/9 | 0 | 1.35 | 2.15 | 1.61%, 2.68 ps at 0.5862 ns, 2.412 fF | 66 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 39 | anchor | 27 | 0.35 | 8/8/8/9 | 0 | 1.17 | 0.84 | 1.76%, 0.52 ps at 0.1675 ns, 1.285 fF | 74 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@A>X | 57 | anchor | 48 | 0.48 | 8/8/8/9 | 0 | 1.07 | 2.22 | 1.29%, 11.50 ps at 0.4286 ns, 76.91 fF | 92 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  |  |  | as its state |  | 1.35 | 2.15 | 1.61%, 2.68 ps at 0.5862 ns, 2.412 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  |  |  | as its state |  | 1.09 | 0.57 | 2.06%, 0.78 ps at 0.2291 ns, 2.412 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  |  |  | as its state |  | 1.07 | 2.22 | 1.29%, 11.50 ps at 0.4286 ns, 76.91 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  |  |  | as its state |  | 1.17 | 0.84 | 1.76%, 0.52 ps at 0.1675 ns, 1.285 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | anchor | 66 | 1.08 | 8/8/8/0 | 0 | 6.06 | 0.64 | 2.05%, 3.92 ps at 0.8018 ns, 43.13 fF | 93 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  |  |  | as its state |  | 6.06 | 0.64 | 2.05%, 3.92 ps at 0.8018 ns, 43.13 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 33 | anchor | 36 | 0.47 | 8/8/8/0 | 0 | 0.94 | 6.31 | 1.60%, 6.71 ps at 0.5862 ns, 31.42 fF | 59 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 30 | anchor | 30 | 0.50 | 8/8/8/0 | 0 | 1.42 | 4.10 | 1.73%, 7.12 ps at 0.5862 ns, 56.77 fF | 56 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 36 | anchor | 54 | 0.42 | 8/8/8/0 | 0 | 0.72 | 1.18 | 1.16%, 2.75 ps at 0.5862 ns, 42.24 fF | 62 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 36 | anchor |  | 0.43 | 8/8/8/0 | 0 | 0.90 | 3.29 | no grid | 62 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 42 | anchor |  | 0.42 | 8/8/8/0 | 0 | 0.74 | 1.39 | no grid | 68 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 39 | anchor | 45 | 0.43 | 8/8/8/0 | 0 | 2.39 | 5.86 | 2.52%, 5.22 ps at 0.5862 ns, 31.42 fF | 65 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 18 | anchor |  | 0.34 | 8/8/8/0 | 0 | 4.41 | 5.40 | no grid | 44 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 45 | anchor |  | 0.45 | 8/8/8/0 | 0 | 3.08 | 10.14 | no grid | 72 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 36 | anchor | 57 | 0.41 | 8/8/8/0 | 0 | 2.38 | 0.59 | 2.36%, 3.21 ps at 0.3134 ns, 0.6721 fF | 62 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 45 | anchor |  | 0.45 | 8/8/8/0 | 0 | 3.80 | 1.18 | no grid | 71 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 48 | anchor |  | 0.36 | 8/8/8/0 | 0 | 4.39 | 3.25 | no grid | 74 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  |  |  | as its state |  | 0.94 | 6.31 | 1.60%, 6.71 ps at 0.5862 ns, 31.42 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  |  |  | as its state |  | 1.42 | 4.10 | 1.73%, 7.12 ps at 0.5862 ns, 56.77 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 0.92 | 0.83 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.79 | 9.21 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  |  |  | 8/8/8/0 |  | 2.32 | 1.13 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 30 | anchor | 57 | 0.49 | 8/8/8/0 | 0 | 2.21 | 15.29 | 3.65%, 31.32 ps at 0.5862 ns, 68.67 fF | 56 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 48 | anchor |  | 0.50 | 8/8/8/0 | 0 | 1.45 | 6.26 | no grid | 74 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 51 | anchor | 45 | 0.45 | 8/8/8/0 | 0 | 1.04 | 12.30 | 1.40%, 0.60 ps at 0.1225 ns, 0.6801 fF | 77 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 48 | anchor |  | 0.46 | 8/8/8/0 | 0 | 1.45 | 2.49 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 33 | anchor | 39 | 0.47 | 8/8/8/0 | 0 | 1.49 | 3.95 | 1.51%, 3.76 ps at 0.8018 ns, 4.308 fF | 59 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 12 | anchor |  | 0.49 | 8/8/8/0 | 0 | 0.68 | 0.29 | no grid | 38 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 2.39 | 11.01 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  |  |  | 8/8/8/0 |  | 0.82 | 0.70 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  |  |  | as its state |  | 1.49 | 3.95 | 1.51%, 3.76 ps at 0.8018 ns, 4.308 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  |  |  | as its state |  | 0.68 | 0.29 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | A@!TE_B>Z | 18 | anchor |  | 0.33 | 8/8/8/0 | 0 | 1.19 | 1.14 | no grid | 45 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B@enable>Z | 24 | anchor |  | 0.44 | 8/8/8/0 | 0 | 2.04 | 4.79 | no grid | 50 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B@disable>Z | 30 | anchor |  | 0.37 | 8/8/8/0 | 0 | 1.76 | 0.67 | no grid | 56 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | A~pos>Z | as its state |  |  |  | as its state |  | 1.19 | 1.14 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B~disable>Z | as its state |  |  |  | as its state |  | 1.76 | 0.67 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__ebufn_4 | TE_B~enable>Z | as its state |  |  |  | as its state |  | 2.04 | 4.79 | no grid |  | written |

## Where the time goes

| Step | Seconds | Source |
|---|---|---|
| samples and proof points of every job | 3308 | model.json counters |
| convergence runs (half step and tight run) | 415 | model.json counters |
| model loads | 92 | model.json counters |
| signoff ihp-sg13g2 rebuilt | 2 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 liberty | 2 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 reference | 6 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 logic | 15 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 arcs | 23 | signoff-ihp-sg13g2.out |
| signoff sky130hd-extracted liberty | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted arcs | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted reference | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted logic | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd liberty | 3 | signoff-sky130hd.out |
| signoff sky130hd rebuilt | 3 | signoff-sky130hd.out |
| signoff sky130hd reference | 13 | signoff-sky130hd.out |
| signoff sky130hd logic | 28 | signoff-sky130hd.out |
| signoff sky130hd arcs | 36 | signoff-sky130hd.out |
| signoff sky130hd faults | 146 | signoff-sky130hd.out |

The jobs' seconds are the wall time of their ngspice batches, each on one thread, summed over the jobs. signoff gives the wall time of each check it ran, read from the signoff logs of the same build. Fitting, gridding and the project's own checks are not timed here.

Shared evenly over two cores, the jobs' simulation and model loads take at least 31.8 minutes, of which the convergence runs are 3.5 minutes, and the longest signoff check, sky130hd faults, takes 146 s.

## Budget at the full plan

The CI counts of the plan (AdaptTables architecture, Budgets) at the costs measured in this build: the mean seconds of a unit's samples, proof points and calibration run at the anchors and at the later corners, the mean seconds of a unit's half-step run and of a job's tight run, which is made once a job where its deck key is listed, the seconds a run, a job's model load, signoff's check seconds over the cell-corners it judged, and the faults check's seconds over its faults. Signoff and fault times are wall times of the same run.

| Item | Basis | CPU minutes |
|---|---|---|
| cold units, at the anchors | 35 units at 35.2 s and 0.3 s of half-step runs | 20.7 |
| units with a prior | 89 units at 40.0 s and 0.3 s of half-step runs | 59.9 |
| tight convergence runs | 60 jobs at 19.2 s | 19.2 |
| constraint tables | 1440 runs, not built, at 0.50 s a run | 11.9 |
| model loads | 60 jobs at 4.6 s | 4.6 |
| leakage | not built, the plan's estimate | 3.0 |
| Magic extraction, routed-load study, SDF, Yosys | not built, the plan's estimate | 6.0 |
| build and apt packages | the plan's estimate, not timed apart in CI | 5.0 |
| signoff on three configurations | 30 cell-corners at 6.5 s | 3.3 |
| faults | 3 at 73.0 s of two-core wall time, counted on both cores | 7.3 |
| total | | 140.9 |

That is 70.5 minutes on two cores, which does not fit the 60 minutes CI may take and does not fit the 45 the plan aims for.

## CI time

Measured by one run of .ci/time, which runs `.ci/run` on a fresh clone with an empty HOME, once on every core of this machine and once on two (taskset -c 0,1). Each row names the commit of its clone. CI may take 60 minutes and the plan aims for 45 on two cores.

One run of `.ci/time`, started 2026-12-21 06:48 UTC on a clone of c26b3d2, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of c26b3d2 | 20 min 56 s | 1138 s | 118 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of c26b3d2 | 42 min 42 s | 2344 s | 218 s | pass |

