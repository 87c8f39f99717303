# Release 1: sampled arcs of the first cells

Made by `adapttables report` from the models of the CI corners built by the two-core run of make ci-time on a clone of 489933c, whose build started with an empty cache.

Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's posterior deviation was largest, until twice that deviation was under half the surrogate's share everywhere or the samples reached 66. Each table was proven at eight Halton points, eight points on the sides of the domain, eight points of highest risk and three slews at each load beyond the samples, with eight fresh risk points for each refit. A sample is one transient with a rising and a falling input edge, so it gives both output edges. Default groups take the slowest side state, and with one side state they share its table and proof. Internal power is not written in release 1. The method is in doc/method.md.

## Samples and runs

| Figure | Value |
|---|---|
| arcs sampled (side states) | 20 |
| median and largest samples per arc, against the target of 12 | 43.5, 66 |
| arcs within the target of 12 | 0 of 20 |
| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | 75.0, 96 |
| units within 49 transients | 0 of 20 |
| timing groups written, left out | 40, 0 |
| written groups checked on their dense grid, worst node | 28, 0.64 of the bound |
| simulation time per unit, mean over the jobs and largest job mean | 53.2 s, 84.0 s |
| of all simulation time, the convergence runs | 390 s of 1065 s |
| unit simulation of the plan's 124 CI units at that mean | 110 CPU minutes, 55 minutes on two cores |

Simulation time is the wall time of the jobs' ngspice batches without the model load, so it is only meaningful for a build that started with an empty cache.

Neither the samples nor the transients meet their targets, and signoff/pending carries both misses. On the dense grids of tests/cases/model the job's loop needs that many samples before no node is over 5% or 2 ps (doc/method.md, Sampling).

## Arcs

The proof error is the worst point of the last proof round, written table against a direct ngspice run, over the four tables. The grid error is the worst node of the written tables on the unit's dense grid, as `make check` finds it. Proof points are counted as Halton, side, risk and edge points. Transients count the samples, the proof points, one calibration run and the two convergence runs.

| Kit | Corner | Cell | Arc | Samples | Stop risk | Proof points | Refits | Worst proof % | Worst proof ps | Worst grid node | Transients | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@!B>X | 39 | 0.40 | 8/8/8/6 | 0 | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF | 72 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A@B>X | 57 | 0.40 | 8/8/8/6 | 0 | 1.39 | 13.19 | 1.54%, 19.11 ps at 1.846 ns, 210 fF | 90 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@!A>X | 36 | 0.41 | 8/8/8/6 | 0 | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF | 69 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B@A>X | 63 | 0.47 | 8/8/8/6 | 0 | 2.05 | 8.40 | 2.28%, 10.52 ps at 0.7359 ns, 72.08 fF | 96 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~neg>X | as its state |  | as its state |  | 1.39 | 13.19 | 1.54%, 19.11 ps at 1.846 ns, 210 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | A~pos>X | as its state |  | as its state |  | 3.27 | 20.77 | 3.20%, 19.24 ps at 2.507 ns, 103 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~neg>X | as its state |  | as its state |  | 2.05 | 8.40 | 2.28%, 10.52 ps at 0.7359 ns, 72.08 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | B~pos>X | as its state |  | as its state |  | 0.72 | 2.12 | 1.65%, 1.07 ps at 0.117 ns, 4.162 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A>X | 42 | 0.48 | 8/8/8/0 | 0 | 1.81 | 1.45 | 2.35%, 1.98 ps at 2.507 ns, 11.38 fF | 69 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | A~pos>X | as its state |  | as its state |  | 1.81 | 1.45 | 2.35%, 1.98 ps at 2.507 ns, 11.38 fF |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@!B>X | 39 | 0.38 | 8/8/8/6 | 0 | 1.09 | 18.77 | no grid | 72 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A@B>X | 54 | 0.48 | 8/8/8/6 | 0 | 1.03 | 7.02 | no grid | 87 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@!A>X | 39 | 0.42 | 8/8/8/6 | 0 | 1.21 | 1.65 | no grid | 72 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B@A>X | 51 | 0.45 | 8/8/8/6 | 0 | 2.59 | 44.12 | no grid | 84 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~neg>X | as its state |  | as its state |  | 1.03 | 7.02 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | A~pos>X | as its state |  | as its state |  | 1.09 | 18.77 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~neg>X | as its state |  | as its state |  | 2.59 | 44.12 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | B~pos>X | as its state |  | as its state |  | 1.21 | 1.65 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A>X | 45 | 0.45 | 8/8/8/0 | 0 | 2.42 | 0.45 | no grid | 72 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | A~pos>X | as its state |  | as its state |  | 2.42 | 0.45 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 30 | 0.31 | 8/8/8/9 | 0 | 0.91 | 5.09 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF | 66 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@B>X | 48 | 0.43 | 8/8/8/9 | 0 | 1.90 | 11.67 | 2.04%, 9.37 ps at 0.8018 ns, 56.15 fF | 84 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 36 | 0.39 | 8/8/8/9 | 0 | 2.16 | 1.17 | 2.72%, 1.26 ps at 0.06547 ns, 0.5 fF | 72 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@A>X | 57 | 0.39 | 8/8/8/9 | 0 | 2.92 | 30.55 | 2.58%, 8.46 ps at 0.4286 ns, 40.99 fF | 93 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  | as its state |  | 1.90 | 11.67 | 2.04%, 9.37 ps at 0.8018 ns, 56.15 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  | as its state |  | 0.91 | 5.09 | 1.70%, 0.44 ps at 0.1675 ns, 2.412 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  | as its state |  | 2.92 | 30.55 | 2.58%, 8.46 ps at 0.4286 ns, 40.99 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  | as its state |  | 2.16 | 1.17 | 2.72%, 1.26 ps at 0.06547 ns, 0.5 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | 0.68 | 8/8/8/0 | 0 | 2.72 | 17.19 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF | 93 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  | as its state |  | 2.72 | 17.19 | 2.91%, 20.80 ps at 0.3134 ns, 841.9 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 27 | 0.38 | 8/8/8/9 | 0 | 0.94 | 1.12 | 1.81%, 0.69 ps at 0.2291 ns, 2.412 fF | 63 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@B>X | 48 | 0.46 | 8/8/8/9 | 0 | 1.70 | 2.30 | 1.98%, 6.30 ps at 0.5862 ns, 21.84 fF | 84 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 36 | 0.29 | 8/8/8/9 | 0 | 1.05 | 1.20 | 1.82%, 0.85 ps at 0.3134 ns, 3.305 fF | 72 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@A>X | 42 | 0.48 | 8/8/8/9 | 0 | 2.09 | 4.74 | 2.56%, 15.74 ps at 1.097 ns, 40.99 fF | 78 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~neg>X | as its state |  | as its state |  | 1.70 | 2.30 | 1.98%, 6.30 ps at 0.5862 ns, 21.84 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A~pos>X | as its state |  | as its state |  | 0.94 | 1.12 | 1.81%, 0.69 ps at 0.2291 ns, 2.412 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~neg>X | as its state |  | as its state |  | 2.09 | 4.74 | 2.56%, 15.74 ps at 1.097 ns, 40.99 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B~pos>X | as its state |  | as its state |  | 1.05 | 1.20 | 1.82%, 0.85 ps at 0.3134 ns, 3.305 fF |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66 | 0.84 | 8/8/8/0 | 0 | 2.56 | 27.48 | no grid | 93 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A~neg>Y | as its state |  | as its state |  | 2.56 | 27.48 | no grid |  | written |

## CI time

Measured by `make ci-time`: `.ci/run` on a fresh clone with an empty HOME, on every core of this machine and on two (taskset -c 0,1). CI may take 60 minutes and the plan aims for 45 on two cores.

| Cores | Command | Wall time | Result |
|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 489933c | 14 min 3 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of 489933c | 20 min 4 s | pass |

