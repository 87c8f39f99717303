# Release 1: sampled arcs of the first cells

Made by `adapttables report` from the models of the CI corners built by the two-core run of .ci/time on a clone of f48b970, whose build started with an empty cache.

Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's posterior deviation was largest, until twice that deviation was under half the surrogate's share everywhere or the samples reached 66. Each table was proven at eight Halton points, eight points on the sides of the domain, eight points of highest risk and three slews at each load beyond the samples, with eight fresh risk points for each refit. A sample is one transient with a rising and a falling input edge, so it gives both output edges. Default groups take the slowest side state, and with one side state they share its table and proof. Internal power is not written in release 1. The method is in doc/method.md.

## Samples and runs

| Figure | Value |
|---|---|
| arcs sampled (side states) | 76 |
| median and largest samples per arc, against the target of 12 | 48.0, 69 |
| arcs within the target of 12 | 0 of 76 |
| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | 75.0, 104 |
| units within 49 transients | 3 of 76 |
| timing groups written, left out | 128, 0 |
| written groups checked on their dense grid, worst node | 48, 0.85 of the bound |
| simulation time per unit, mean over the jobs and largest job mean | 34.7 s, 48.2 s |
| of all simulation time, the convergence runs | 916 s of 2640 s |
| unit simulation of the plan's 124 CI units at that mean | 72 CPU minutes, 36 minutes on two cores |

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
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 66 | 0.45 | 8/8/8/0 | 0 | 2.42 | 11.37 | 2.31%, 9.98 ps at 0.5416 ns, 72.08 fF | 93 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 48 | 0.46 | 8/8/8/0 | 0 | 4.30 | 35.95 | 4.24%, 37.30 ps at 1.358 ns, 147.1 fF | 75 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 60 | 0.50 | 8/8/8/0 | 0 | 3.38 | 26.21 | 3.65%, 26.83 ps at 1.358 ns, 210 fF | 87 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | 0.89 | 8/8/8/0 | 0 | 3.33 | 58.10 | no grid | 93 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 66 | 0.62 | 8/8/8/0 | 0 | 2.98 | 52.25 | no grid | 93 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  | as its state |  | 2.42 | 11.37 | 2.31%, 9.98 ps at 0.5416 ns, 72.08 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  | as its state |  | 4.30 | 35.95 | 4.24%, 37.30 ps at 1.358 ns, 147.1 fF |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  | 8/8/8/0 |  | 2.99 | 52.34 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@!A1&!S>X | 45 | 0.34 | 8/8/8/0 | 0 | 1.91 | 0.54 | 1.51%, 1.47 ps at 2.507 ns, 2.04 fF | 72 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0@A1&!S>X | 33 | 0.34 | 8/8/8/0 | 0 | 3.24 | 0.98 | no grid | 60 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@!A0&S>X | 39 | 0.40 | 8/8/8/0 | 0 | 0.91 | 1.25 | 1.62%, 0.57 ps at 0.159 ns, 2.914 fF | 66 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1@A0&S>X | 33 | 0.34 | 8/8/8/0 | 0 | 3.25 | 0.99 | no grid | 60 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@!A0&A1>X | 39 | 0.38 | 8/8/8/0 | 0 | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF | 66 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S@A0&!A1>X | 24 | 0.27 | 8/8/8/0 | 0 | 0.96 | 1.21 | no grid | 51 | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A0~pos>X | 2 states |  | 8/8/8/0 |  | 1.91 | 0.54 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | A1~pos>X | 2 states |  | 8/8/8/0 |  | 0.80 | 0.30 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~neg>X | as its state |  | as its state |  | 0.96 | 1.21 | no grid |  | written |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | S~pos>X | as its state |  | as its state |  | 1.13 | 0.32 | 1.93%, 0.45 ps at 0.159 ns, 1 fF |  | written |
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
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 66 | 0.43 | 8/8/8/0 | 0 | 2.23 | 4.46 | no grid | 93 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 57 | 0.49 | 8/8/8/0 | 0 | 1.70 | 28.79 | no grid | 84 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 66 | 0.97 | 8/8/8/0 | 0 | 1.97 | 35.30 | no grid | 93 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&A2>Y | 66 | 0.76 | 8/8/8/0 | 0 | 2.48 | 40.80 | no grid | 93 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@A1&!A2>Y | 69 | 1.00 | 8/8/16/0 | 1 | 3.65 | 16.38 | no grid | 104 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A1~neg>Y | as its state |  | as its state |  | 2.23 | 4.46 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | A2~neg>Y | as its state |  | as its state |  | 1.70 | 28.79 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | B1~neg>Y | 3 states |  | 8/8/8/0 |  | 3.29 | 77.82 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@!A1&!S>X | 30 | 0.49 | 8/8/8/0 | 0 | 1.76 | 1.10 | no grid | 57 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0@A1&!S>X | 42 | 0.36 | 8/8/8/0 | 0 | 1.07 | 0.91 | no grid | 69 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@!A0&S>X | 30 | 0.46 | 8/8/8/0 | 0 | 1.57 | 0.95 | no grid | 57 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1@A0&S>X | 39 | 0.49 | 8/8/8/0 | 0 | 2.25 | 0.86 | no grid | 66 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@!A0&A1>X | 21 | 0.47 | 8/8/8/0 | 0 | 3.43 | 2.81 | no grid | 48 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S@A0&!A1>X | 21 | 0.19 | 8/8/8/0 | 0 | 0.49 | 0.22 | no grid | 48 | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A0~pos>X | 2 states |  | 8/8/8/0 |  | 2.34 | 1.07 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | A1~pos>X | 2 states |  | 8/8/8/0 |  | 1.24 | 0.90 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~neg>X | as its state |  | as its state |  | 0.49 | 0.22 | no grid |  | written |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | S~pos>X | as its state |  | as its state |  | 3.43 | 2.81 | no grid |  | written |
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
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 42 | 0.44 | 8/8/8/0 | 0 | 1.75 | 2.14 | 1.81%, 2.15 ps at 0.1675 ns, 23.38 fF | 69 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 39 | 0.36 | 8/8/8/0 | 0 | 1.07 | 0.75 | 1.30%, 2.49 ps at 0.3134 ns, 42.24 fF | 66 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 57 | 0.50 | 8/8/8/0 | 0 | 1.53 | 0.44 | 1.47%, 0.64 ps at 0.1225 ns, 7.161 fF | 84 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 48 | 0.47 | 8/8/8/0 | 0 | 1.78 | 2.03 | no grid | 75 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 48 | 0.45 | 8/8/8/0 | 0 | 1.60 | 2.56 | no grid | 75 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 42 | 0.46 | 8/8/8/0 | 0 | 1.39 | 1.59 | 2.25%, 2.45 ps at 0.3134 ns, 23.38 fF | 69 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 51 | 0.46 | 8/8/8/0 | 0 | 1.80 | 0.90 | no grid | 78 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 42 | 0.44 | 8/8/8/0 | 0 | 1.57 | 1.20 | no grid | 69 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 54 | 0.42 | 8/8/8/0 | 0 | 0.97 | 0.97 | 1.98%, 2.01 ps at 0.2291 ns, 0.9034 fF | 81 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 57 | 0.35 | 8/8/8/0 | 0 | 1.47 | 13.51 | no grid | 84 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 45 | 0.41 | 8/8/8/0 | 0 | 2.29 | 1.32 | no grid | 72 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  | as its state |  | 1.75 | 2.14 | 1.81%, 2.15 ps at 0.1675 ns, 23.38 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  | as its state |  | 1.07 | 0.75 | 1.30%, 2.49 ps at 0.3134 ns, 42.24 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  | 8/8/8/0 |  | 0.87 | 1.20 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  | 8/8/8/0 |  | 1.40 | 1.76 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  | 8/8/8/0 |  | 2.29 | 1.32 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 51 | 0.49 | 8/8/8/0 | 0 | 3.05 | 14.32 | 3.30%, 16.68 ps at 0.3134 ns, 68.67 fF | 78 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 51 | 0.49 | 8/8/8/0 | 0 | 2.32 | 14.00 | no grid | 78 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 67 | 0.74 | 8/8/16/0 | 1 | 2.71 | 5.71 | 3.28%, 6.37 ps at 0.3134 ns, 5.86 fF | 102 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 60 | 0.46 | 8/8/8/0 | 0 | 2.13 | 12.87 | no grid | 87 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 48 | 0.46 | 8/8/8/0 | 0 | 1.50 | 5.45 | 2.62%, 10.20 ps at 0.3134 ns, 50.49 fF | 75 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 18 | 0.27 | 8/8/8/0 | 0 | 2.31 | 2.09 | no grid | 45 | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  | 8/8/8/0 |  | 2.34 | 2.54 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  | 8/8/8/0 |  | 3.04 | 6.41 | no grid |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  | as its state |  | 1.50 | 5.45 | 2.62%, 10.20 ps at 0.3134 ns, 50.49 fF |  | written |
| sky130hd | tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  | as its state |  | 2.31 | 2.09 | no grid |  | written |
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
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 36 | 0.46 | 8/8/8/0 | 0 | 2.31 | 2.21 | no grid | 63 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 42 | 0.40 | 8/8/8/0 | 0 | 1.70 | 7.83 | no grid | 69 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 48 | 0.35 | 8/8/8/0 | 0 | 2.73 | 3.82 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&A2&!C1&!D1>Y | 48 | 0.37 | 8/8/8/0 | 0 | 1.76 | 1.09 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@A1&!A2&!C1&!D1>Y | 45 | 0.42 | 8/8/8/0 | 0 | 1.52 | 3.97 | no grid | 72 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 54 | 0.49 | 8/8/8/0 | 0 | 2.53 | 2.14 | no grid | 81 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&A2&!B1&!D1>Y | 48 | 0.43 | 8/8/8/0 | 0 | 1.70 | 3.40 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@A1&!A2&!B1&!D1>Y | 48 | 0.45 | 8/8/8/0 | 0 | 1.60 | 2.28 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 57 | 0.44 | 8/8/8/0 | 0 | 2.23 | 8.93 | no grid | 84 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&A2&!B1&!C1>Y | 51 | 0.42 | 8/8/8/0 | 0 | 1.56 | 3.69 | no grid | 78 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@A1&!A2&!B1&!C1>Y | 48 | 0.46 | 8/8/8/0 | 0 | 2.25 | 7.45 | no grid | 75 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1~neg>Y | as its state |  | as its state |  | 2.31 | 2.21 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2~neg>Y | as its state |  | as its state |  | 1.70 | 7.83 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1~neg>Y | 3 states |  | 8/8/8/0 |  | 1.22 | 2.41 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1~neg>Y | 3 states |  | 8/8/8/0 |  | 1.50 | 4.10 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1~neg>Y | 3 states |  | 8/8/8/0 |  | 1.85 | 2.13 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 57 | 0.36 | 8/8/8/0 | 0 | 1.68 | 9.94 | no grid | 84 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@A1&!S>Y | 66 | 0.73 | 8/8/8/0 | 0 | 4.69 | 27.95 | no grid | 93 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 54 | 0.38 | 8/8/8/0 | 0 | 1.80 | 9.19 | no grid | 81 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@A0&S>Y | 66 | 0.42 | 8/8/8/0 | 0 | 1.28 | 0.96 | no grid | 93 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 51 | 0.30 | 8/8/8/0 | 0 | 1.52 | 2.98 | no grid | 78 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@A0&!A1>Y | 27 | 0.18 | 8/8/8/0 | 0 | 0.50 | 0.54 | no grid | 54 | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0~neg>Y | 2 states |  | 8/8/8/0 |  | 3.11 | 17.69 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1~neg>Y | 2 states |  | 8/8/8/0 |  | 1.07 | 4.74 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~neg>Y | as its state |  | as its state |  | 1.52 | 2.98 | no grid |  | written |
| sky130hd | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S~pos>Y | as its state |  | as its state |  | 0.50 | 0.54 | no grid |  | written |

## Where the time goes

| Step | Seconds | Source |
|---|---|---|
| samples and proof points of every job | 1724 | model.json counters |
| convergence runs (half step and tight run) | 916 | model.json counters |
| model loads | 54 | model.json counters |
| signoff ihp-sg13g2 rebuilt | 1 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 liberty | 1 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 reference | 3 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 logic | 8 | signoff-ihp-sg13g2.out |
| signoff ihp-sg13g2 arcs | 12 | signoff-ihp-sg13g2.out |
| signoff sky130hd-extracted liberty | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted arcs | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted logic | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd-extracted reference | 0 | signoff-sky130hd-extracted.out |
| signoff sky130hd rebuilt | 2 | signoff-sky130hd.out |
| signoff sky130hd liberty | 2 | signoff-sky130hd.out |
| signoff sky130hd reference | 8 | signoff-sky130hd.out |
| signoff sky130hd logic | 16 | signoff-sky130hd.out |
| signoff sky130hd arcs | 21 | signoff-sky130hd.out |
| signoff sky130hd faults | 283 | signoff-sky130hd.out |

The jobs' seconds are the wall time of their ngspice batches, each on one thread, summed over the jobs. signoff gives the wall time of each check it ran, read from the signoff logs of the same build. Fitting, gridding and the project's own checks are not timed here.

Shared evenly over two cores, the jobs' simulation and model loads take at least 22.4 minutes, of which the convergence runs are 7.6 minutes, and the longest signoff check, sky130hd faults, takes 283 s.

## CI time

Measured by one run of .ci/time, which runs `.ci/run` on a fresh clone with an empty HOME, once on every core of this machine and once on two (taskset -c 0,1). Each row names the commit of its clone. CI may take 60 minutes and the plan aims for 45 on two cores.

One run of `.ci/time`, started 2026-12-20 16:46 UTC on a clone of f48b970, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of f48b970 | 14 min 4 s | 558 s | 286 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of f48b970 | 31 min 8 s | 1545 s | 323 s | pass |

