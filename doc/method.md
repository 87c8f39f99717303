# Method

AdaptTables characterises one cell at one corner per job. A job derives the cell's timing arcs from its function, samples each arc with ngspice where its surrogate is least certain, fits a Gaussian process to each of the four quantities (cell_rise, cell_fall, rise_transition, fall_transition), writes NLDM tables on a grid fine enough for bilinear lookup, and proves the written tables at points the fit never saw. Dense ngspice grids of the first cells check the whole method in `make check`. This page describes the design as built. Where it departs from the plan (the architecture document), the section says so and gives the reason, and doc/design_review.rst carries the review of the change.

## Arcs

For an input pin P and an output O, a side state is an assignment of the other inputs under which O differs between P = 0 and P = 1 (the Boolean difference). The arc is positive unate in that state when O follows P. Each side state becomes a timing group with `when` and `sdf_cond`. A default group without `when` is written for each related pin, output and sense, and takes the slowest side state of that sense at every grid point. On xor2 (X = A ^ B), A has two side states, `!B` (positive) and `B` (negative), so each default has one side state and shares its table and proof.

A unit is one related pin in one side state. One transient serves a unit at one (slew, load) point: the pin rises and, once the output has settled, falls again, so both output edges are measured from one run.

Before any transient, the job runs every input state of the cell at DC in one batch of operating points and fails the cell when an output lies more than 10% of the supply from the rail its function gives. On a2111oi_2 that is 32 states and on the muxes 8. The select pin of a mux is non-unate: sg13g2_mux2_1's S is positive unate with A0 low and A1 high and negative unate with A0 high and A1 low, so it gets one default group of each sense, each over its own side state, while A0 and A1 get one positive default over their two side states each. A default over several side states is tabulated as the slowest of their surrogates at every point and proven on its own points against the slowest of their direct runs.

The enable buffers (sky130_fd_sc_hd__ebufn_4 and sg13g2_ebufn_2) add three_state "TE_B" to the function Z = A, and Z floats where three_state is true. A side state in which Z floats gives no data arc, so A has one unit, `A@!TE_B>Z`, written with when "!TE_B" and as the default. TE_B has no side state of the function and gets two units of its own, `TE_B@enable>Z` (three_state_enable, negative unate, because TE_B falls to enable) and `TE_B@disable>Z` (three_state_disable, positive unate). Each is sampled, fitted, gridded and proven on all four tables like a data arc. A unit without side inputs (clkinv_8, buf_8 and the two TE_B units) is written once, as its default group.

The DC check runs a state in which an output floats twice, with that output pulled to ground and then to the supply through 1 MOhm, and expects it within 10% of the supply of each pull. A driven output stays at its rail under either pull and fails the cell. The pull is weak enough that the kits' drivers hold their rail against it, and strong enough that an off driver's leakage moves a floating output by millivolts.

## Decks and measurement

Each job runs one ngspice 45 process in pipe mode on decks/tran.sp, in a run folder of its own with a .spiceinit that sets one thread (`set num_threads=1`; on IHP the kit's .spiceinit comes first). The model is loaded once. Every point is a batch of `alter` commands on the input sources and the load, `option temp`, a transient and `wrdata`, closed by an echo of a marker that the reader waits for. A session whose user time exceeds its wall time fails the job.

| Setting | Value | Why |
|---|---|---|
| method | gear | stable on stiff CMOS edges |
| reltol, trtol | 1e-5, 0.03 | a slow input ramp into a small load lets truncation-error control step far past a fast output edge |
| maximum step | the slowest moving edge over 20, at most the window over 50 | see below |
| temperature | .temp and `option temp`, from one function | a B-source reads `temper` at every point, and a reading more than 0.01 C off fails the point |

The maximum step follows the edges that move in a transient: the input ramps, and the output edge that the unit's calibration expects at the point's load (its seconds per farad times the load and 5 fF). The step is a twentieth of the slowest of them, and never more than a fiftieth of the window, which is ngspice's own bound when a transient gives none (`bench::largestStep`). The faster edges are left to the truncation-error control, which the input ramp's corners restart, because ngspice takes each PWL corner as a breakpoint and steps on from it at a tenth of the gap to the next. The rule it replaced was a twentieth of the input ramp over the whole window. A 16.7 ps ramp into 77 fF on sky130 xor2_1 at tt_025C_1v80, whose output takes 1.2 ns to cross and 1.6 ns to slew, then ran 36,371 time points at a 0.83 ps step, long after the input had settled. The new rule steps it at 145 to 172 ps in its two units, and a step of 50 ps and one of 300 ps moved no delay or transition by more than 0.4 ps against a run at reltol 1e-7 with a 0.1 ps step (0.11 of the limit, on the 1.62 ns rise_transition). At a slow ramp into a small load the ramp is the slowest edge, so the step is what it was, and there the truncation-error control sets most of the error whatever the maximum step: 2.5 ns into 0.5 fF on xor2_1 moved the same 0.58 of the limit at steps of 125 ps to 1 ns (ngspice runs of the job's deck at 1cdd2ea, made for this change), and IHP a21oi_1 B1@!A1&!A2>Y at 4.18 ns into 1 fF moved 0.77, 0.88 and 0.63 at 52 ps, 209 ps and 1 ns (the review of this change, row 51).

Three more runs on every unit check the settings, and each fails the job when a value moves by 0.2% or 0.05 ps, whichever is larger. The unit's centre sample is run again at half the maximum step, for both delays. Its sample at the slowest slew and smallest load is run again at reltol 1e-7 and trtol 0.05 with the same step rule, for all four quantities, because there the step is set by the tolerances and halving the maximum step moves nothing. Its sample at the fastest slew and largest load is run the same way (`tight_fast`), because there the step is longest against the output edge (the design review, row 51). Each unit's record in model.json gives the three runs, and `runs` counts them. At the deck's earlier reltol 1e-4 and trtol 0.15 the tight run read sky130 xor2_1 transitions 1.7% high (doc/design_review.rst, changes, finding 6).

The tight run used to be reltol 1e-6 and trtol 0.05 with a 0.2 ps step over its whole window, 77,552 to 131,333 time points, and it cost 19.2 s a job in the two-core run of .ci/time on a clone of c26b3d2, although it was made on one unit a job. tests/study/tight_reference.py runs the tight-run batches of a CI build again against a reference at reltol 1e-7 and trtol 0.05 with a 0.05 ps step. On the twenty of the 1cdd2ea CI build, reltol 1e-7 with the step rule ran 1,226 to 3,002 time points and lay within 0.080 of the limit of the reference, against 0.020 for the old tight run, while reltol 1e-6 with the step rule lay up to 0.28 away. The tight run is therefore reltol 1e-7 with the step rule, and it is cheap enough to run on every unit of every job, so each unit is bounded and not only the one that settles last as before.

The twenty CI jobs were characterised with the tight run on every unit before the change (`--tight-run-on-every-unit` with the binary of 9874e76, on the cache of the 1cdd2ea CI build) and after it (the step rule and the new tight run, with an empty cache), and gave these largest moves over every unit and quantity, as fractions of the limit. The half-step run moved no unit by more than 0.016 of the limit before or after.

| Kit | Corner | Cell | Before: largest move (unit) | After: largest move (unit) |
|---|---|---|---|---|
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_a21oi_1 | 0.82 (B1@!A1&!A2>Y) | 0.76 (B1@!A1&!A2>Y) |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_buf_8 | 0.10 (A>X) | 0.10 (A>X) |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_ebufn_2 | 0.09 (TE_B@disable>Z) | 0.07 (TE_B@disable>Z) |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_mux2_1 | 0.82 (A0@!A1&!S>X) | 0.77 (A0@!A1&!S>X) |
| ihp-sg13g2 | slow_1p08V_m40C | sg13g2_xor2_1 | 0.75 (B@A>X) | 0.71 (B@A>X) |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_a21oi_1 | 0.88 (B1@!A1&!A2>Y) | 0.82 (B1@!A1&!A2>Y) |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_buf_8 | 0.07 (A>X) | 0.07 (A>X) |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_ebufn_2 | 0.26 (TE_B@enable>Z) | 0.18 (TE_B@enable>Z) |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_mux2_1 | 0.70 (S@A0&!A1>X) | 0.67 (S@A0&!A1>X) |
| ihp-sg13g2 | typ_1p20V_25C | sg13g2_xor2_1 | 0.54 (A@!B>X) | 0.50 (A@!B>X) |
| sky130hd | ss_125C_1v62 | a2111oi_2 | 0.70 (C1@!A1&!A2&!B1&!D1>Y) | 0.63 (C1@!A1&!A2&!B1&!D1>Y) |
| sky130hd | ss_125C_1v62 | clkinv_8 | 0.71 (A>Y) | 0.67 (A>Y) |
| sky130hd | ss_125C_1v62 | ebufn_4 | 0.38 (TE_B@disable>Z) | 0.35 (TE_B@enable>Z) |
| sky130hd | ss_125C_1v62 | mux2i_1 | 0.62 (A0@!A1&!S>Y) | 0.59 (A0@!A1&!S>Y) |
| sky130hd | ss_125C_1v62 | xor2_1 | 0.72 (A@!B>X) | 0.67 (A@!B>X) |
| sky130hd | tt_025C_1v80 | a2111oi_2 | 0.69 (C1@!A1&A2&!B1&!D1>Y) | 0.64 (C1@!A1&A2&!B1&!D1>Y) |
| sky130hd | tt_025C_1v80 | clkinv_8 | 0.54 (A>Y) | 0.51 (A>Y) |
| sky130hd | tt_025C_1v80 | ebufn_4 | 0.48 (TE_B@disable>Z) | 0.42 (TE_B@disable>Z) |
| sky130hd | tt_025C_1v80 | mux2i_1 | 0.81 (A1@A0&S>Y) | 0.75 (A1@A0&S>Y) |
| sky130hd | tt_025C_1v80 | xor2_1 | 0.77 (B@A>X) | 0.72 (B@A>X) |

The moves after the change are against the new tight run, which lies within 0.08 of the limit of reltol 1e-7 at a 0.05 ps step and errs the same way as the deck wherever the review of this change ran both, so a move against it reads a little low. Every one of the 88 units stays below the limit. The closest, IHP a21oi_1 B1@!A1&!A2>Y at typ_1p20V_25C, reads 0.82 against the tight run and 0.88 against the fine reference. The tight run at the fastest slew and largest load came after this table. The twenty CI jobs run again with it, on the cache of the build after the change, moved no unit by more than 0.23 of the limit there (sg13g2_mux2_1 A1@A0&S>X rise_transition at typ_1p20V_25C), and its 88 runs took 63.9 s.

At the corners outside CI the deck does not yet meet the limit everywhere. The probes below predate the step rule and compared with the old tight run, reltol 1e-6 at a 0.2 ps step. `adapttables converge` runs every unit's sample at the slowest slew and smallest load with the deck's settings, or with other tolerances given to it, and in the tight run. Its run at eb73906 over every unit of the four cells of each kit gave these largest moves, as fractions of the limit:

| Kit | Corner | Deck, reltol 1e-5 | Unit | reltol 1e-6 |
|---|---|---|---|---|
| sky130hd | tt_n40C_1v80 | 0.81 | mux2i_1 A0@A1&!S>Y | 0.19 |
| sky130hd | ss_n40C_1v62 | 1.15 | clkinv_8 A>Y | 0.30 |
| sky130hd | ff_n40C_1v98 | 1.06 | a2111oi_2 A2@A1&!B1&!C1&!D1>Y | 0.23 |
| sky130hd | ss_100C_1v60 | 2.73 | mux2i_1 A0@A1&!S>Y | 0.71 |
| ihp-sg13g2 | typ_1p20V_m40C | 0.87 | a21oi_1 B1@!A1&!A2>Y | 0.21 |
| ihp-sg13g2 | fast_1p32V_m40C | 0.84 | mux2_1 A1@A0&S>X | 0.15 |
| ihp-sg13g2 | slow_1p08V_125C | 0.93 | a21oi_1 B1@!A1&!A2>Y | 0.20 |
| ihp-sg13g2 | typ_1p10V_85C | 0.89 | mux2_1 S@!A0&A1>X | 0.18 |

The reltol 1e-6 column names no unit, because its largest move can lie on another one. At ss_100C_1v60 the worst value is a cell_fall of -3.45 ps against -3.58 ps in the tight run, where the 0.05 ps floor of the limit applies. On tt at -40 C the same probe read mux2i_1 A0@A1&!S>Y at 1.02 of the limit at 1.60 V and a2111oi_2 D1@!A1&!A2&!B1&!C1>Y at 1.15 at 1.62 V. In cold jobs of xor2_1 at each kit's anchor, run four at once on one core each, reltol 1e-6 cost 0.414 s a run against 0.345 s on sky130 and 0.634 s against 0.500 s on IHP. At 125 C, on the sections that no CI or release corner covers at that temperature, the same probe at b2af72b with the deck's settings gave these largest moves:

| Kit | Corner | Deck, reltol 1e-5 | Unit | Kit's setting |
|---|---|---|---|---|
| sky130hd | tt_125C_1v80 | 0.86 | a2111oi_2 C1@!A1&!A2&!B1&!D1>Y | 1e-5 |
| sky130hd | ff_125C_1v98 | 1.25 | a2111oi_2 A2@A1&!B1&!C1&!D1>Y | 1e-6, largest move 0.28 |
| ihp-sg13g2 | typ_1p20V_125C | 0.94 | mux2_1 A0@!A1&!S>X | 1e-5 |
| ihp-sg13g2 | fast_1p32V_125C | 0.69 | mux2_1 S@A0&!A1>X | 1e-5 |

A corner entry may therefore set `reltol`, which is 1e-5 unless set and may only be lower. The deck of a corner at 1e-5 keeps the text, and so the cache keys and grids, it had before the setting existed. Every corner where a unit moved past the limit at 1e-5 is set to 1e-6, which on sky130 is three release corners and the extra corners tt_n40C_1v60 and ff_125C_1v98. Every other corner stays at 1e-5, because there every unit moved by less than the limit. A new corner starts at 1e-5, and `adapttables converge` on its cells tells whether it needs 1e-6. A cell may set `reltol` in cells/KIT.toml as well, and its deck takes the lower of the cell's and the corner's. sg13g2_ebufn_2 sets 1e-6 at every corner, because `adapttables converge` at 2785fec moved its TE_B@enable>Z unit by 1.08 of the limit at typ_1p20V_25C at 1e-5 (cell_rise -43.201 ps against -43.108 ps in the tight run, at a TE_B ramp of 4.2 ns where Z crosses before TE_B does) and by 0.26 at 1e-6. Its other two units moved by 0.13 and 0.21 at 1e-5. A job whose tight run misses runs once more at a tenth of its reltol, down to 1e-6, with the same limit, and model.json records the reltol it used and the first miss. So a corner that nobody has probed yet needs no kit entry to build, only the cost of the second run on the cells that need it. On tt_n40C_1v60 with its reltol line removed (the design review, row 47) clkinv_8, mux2i_1 and a2111oi_2 took the second run and xor2_1 and ebufn_4 did not. A cell whose second tight run misses too, or whose job fails on anything else, is left out of the corner's library with that reason. Measured again with the kit's reltol in the deck itself (adapttables converge built from b6d1dc1 and then b2af72b, whose probe is the same), the three corners gave the same largest moves as the probe with the tolerances given to it: 0.30 at ss_n40C_1v62 (clkinv_8 A>Y), 0.23 at ff_n40C_1v98 and 0.71 at ss_100C_1v60. The extra corner tt_n40C_1v60, at reltol 1e-6, moved mux2i_1 A0@A1&!S>Y by 0.25 (rise_transition 227.029 ps against 226.916 ps) and a2111oi_2 D1@!A1&!A2&!B1&!C1>Y by 0.27 (fall_transition 156.187 ps against 156.101 ps). At 1e-5 these two units had moved by 1.02 and 1.17 there.

The input is a straight ramp whose full swing is slew x slew_derate_from_library / (upper - lower slew threshold), which is slew / 0.6 on both kits. Delay runs from the input to the output threshold of the kit's header (50% on both kits) and transition between the slew thresholds, divided by the derate. A measure that finds no crossing fails the point.

The time window after each edge is sized from a calibration transient at the largest slew and load of the unit: window = 2 x ramp + 2.5 x (delay + transition per farad) x (load + 5 fF) + 200 ps. If the output is not within 2% of its rail before the next edge and at the end, the window is doubled, at most three times, and the point fails after that.

Pin capacitance is the charge drawn from the input source over each edge divided by the supply, in the first side state of the pin at the centre sample, so the output switches and the Miller charge is included. rise_capacitance and fall_capacitance come from the two edges and capacitance is the larger.

### Three-state outputs

A three-state output has a fixture in the deck, a behavioural current source `bfix_Z` that draws v(fixg_Z) x (v(Z) - v(fix_Z)). Its conductance v(fixg_Z) is zero except where a transient sets it, so the fixture is open in every data arc. The deck of a cell without a three-state output has no fixture, and its text and cache keys are those it had before.

| Transient | Related pin | Fixture | Measures |
|---|---|---|---|
| data arc | A, TE_B low | open | as any combinational unit |
| enable | TE_B falls, A high and then low | 100 ohm to the other rail until each enabling edge starts | cell_rise and rise_transition from A high, cell_fall and fall_transition from A low |
| disable | TE_B rises, A high and then low | 10 kOhm to the other rail throughout | cell_fall and fall_transition (1 to Z) from A high, cell_rise and rise_transition (0 to Z) from A low |
| driver off | none, TE_B high, A low and then high | 100 ohm source ramping Z up and down | rise_capacitance and fall_capacitance of Z |

In the enable transient the fixture holds Z at the rail opposite to where it will go and lets go over the 10 ps before the TE_B ramp starts, so an enabled output starts at the other rail as signoff expects. Between the two enabling edges TE_B rises again, Z floats high, the fixture takes it at the supply and A changes under it. Delay and transition are then measured as for a data arc. The TE_B capacitance comes from this transient: fall_capacitance from the enabling edge, where Z switches, and rise_capacitance from the disabling edge between the two.

The disable delay runs from TE_B at its input threshold to Z having moved 10% of the supply from the level it was driven to, toward the rail of a 10 kOhm pull, with the load capacitance on Z. The resistor stands for the bus keeper or the other drivers that take a released net. A move of 10% lies well clear of numerical noise on a node that was held, yet takes only 0.11 to 0.14 RC of the pull (0.14 from the 1.42 V below), so at small loads the delay shows the driver's turn-off. At ebufn_4's largest load of 225 fF that is 250 to 310 ps of the fixture's own time constant, against the written 296 ps (0 to Z) and 336 ps (1 to Z) at the smallest slew in the build of ccb3055. The 10% is measured from the driven level, not from the rail, because the sky130 ebufn_4 holds Z only at 1.42 V against the pull at tt_025C_1v80 (an ngspice operating point of the kit netlist with TE_B low, A high and the pull, run at 2785fec). The disable transition is the time between the slew thresholds taken as shares of the way from the driven level to the pull's rail (20% and 80% on both kits), divided by the derate. It describes the net under the 10 kOhm pull more than the cell, which is why it grows with load as 1.39 x 10 kOhm x C. OpenSTA takes the largest transition of every arc into Z as Z's slew, this one included, even with TE_B held low. Every cell that an enabled buffer drives is therefore timed with the pull's slew, far slower than the driver's. Neither kit's tables carry this meaning (sky130 writes 0 and IHP repeats the disable delay), and signoff does not simulate three_state_disable tables, so the disable delay is compared once with a deck of its own, as described below. At slow TE_B ramps the driver turns off before TE_B reaches its threshold, and the 1 to Z delay of ebufn_4 at tt_025C_1v80 is then negative, -611 ps at 1.5 ns and the smallest load in the build of ccb3055.

The window after a disable edge is 4 x (delay + transition) per farad rather than 2.5, because Z must come within 2% of the pull's rail, about 3.9 RC, before the next edge.

Z's capacitance is measured with the driver off, as a three-state output pin's must be. TE_B is high, the load capacitor is removed and the fixture ramps Z at the centre slew from ground to the supply and back twice, once with A low and once with A high. The first pair of edges is not measured, because the first rise also charges internal nodes from their DC state, which on sky130 ebufn_4 drew 6.35 fF against 6.03 fF on every later edge (the design review, review of the three-state build, finding 43). The charge drawn from the fixture over each edge of the second pair divided by the supply gives rise_capacitance and fall_capacitance, the larger over the two states of A is written, and capacitance is the larger of the two. OpenSTA adds this capacitance to the load of the buffer's own A to Z and enable arcs, whose tables were measured with the index as the external load only, so STA reads an enabled buffer's delay too long at small loads.

The three-state figures that signoff does not simulate are compared once with a second simulation of another kind in proof_recheck, each on decks written apart from the job's. Z's capacitance with the driver off comes from an AC analysis with TE_B high, A low and then high, and Z held by a DC source at 73 bias points from 0 to the supply. Im(Y) / (2 pi f) averaged over the swing is the charge over the swing, and the larger over A must lie within 5% of the written rise_capacitance and fall_capacitance. The disable delays are measured with `meas` at the first and last entries of the written cell_rise and cell_fall tables, both edges in one deck, and each must lie within the proof bound. At those entries the two edges lie at least 10 ps apart, so a swapped edge fails.

On the build of ccb3055 every disable delay lay within 0.21 ps of the written entry on both kits. The AC check was first made at 1 MHz only, with its 5% set from a transient of our own before the written figures were read. There sky130 ebufn_4 read 5.92 fF against 6.22 fF (-4.8%) and sg13g2_ebufn_2 5.21 fF against 5.56 fF (-6.3%), which misses and stands in signoff/pending. The off capacitance has no plateau in frequency. It falls by 1.5% to 4.6% a decade from 1 MHz to 1 GHz, because nodes behind weakly conducting transistors follow Z less as the frequency rises, and the written figure comes from a ramp of 0.20 ns (sky130) or 0.36 ns (IHP). A second case therefore takes the AC analysis at that ramp's frequency, 1 / (2 pi ramp), where sky130 reads -0.2% and IHP +2.8%. `make recheck` runs a case listed in signoff/pending as `recheck:SUITE.NAME` apart, prints its comparison and fails if it passes or does not run, so the row must go once it passes.

Results are cached by key under build/cache. A deck's key covers its text, the ngspice version, the contents of every file it reads (followed through `.include` and `.lib`, plus the OSDI files named in .spiceinit) and the contents of the run folder's .spiceinit under that fixed name, so run folders and build folders share keys. A point's key adds its batch text.

### Flip-flops

A flip-flop's outputs follow its stored state, so its only timing arcs are from the clock, one unit a output (`CLK>Q`, and `CLK>Q_N` on sg13g2_dfrbp_1), written as rising_edge groups with timing_sense non_unate and without `when`. Each is sampled over the kit's CLK slew and Q load index of the cell, fitted, gridded and proven at unseen points like a data arc. The cell group carries the ff group of cells/KIT.toml (clocked_on, next_state and clear), the output functions IQ and IQ_N, and `clock : true` on CLK.

One transient clocks the flop twice. CLK is low at the start and the data inputs stand at levels that store a 1 (D high, with SCE low on sdfxtp_1 and RESET_B high on dfrbp_1), so Q rises on the first rising edge. As CLK falls the data changes to store a 0, and CLK rises again a window and 1 ns later, so Q falls on the second edge. The windows are those of a data arc. The data therefore changes at least 1.2 ns before the second edge and stands from the start for the first, and after each edge it holds through the whole high phase. That is far outside any setup or hold time of these cells. Probed at their slowest CI corners (ngspice runs of the job's batches at this change), with the clock at its fastest slew and the smallest load, moving the data edge from the job's margin (1.46 ns on dfrbp_1 at slow_1p08V_m40C, 1.59 ns on sdfxtp_1 at ss_125C_1v62) to 1 ns before the clock moved clock-to-Q by at most 0.003 ps. It grew by 1 to 10 ps only at 0.3 to 0.2 ns, and the flop failed at 0.15 to 0.1 ns. With the clock at its slowest slew no margin down to 0.1 ns moved it by more than 0.05 ps.

The state is set at DC by `.nodeset` on the latch nodes that cells/KIT.toml names, one node at IQ and one at IQ_N for each latch. The deck carries them as expressions of two parameters, `adapt_stored` for the slave latch, which holds the state while CLK is low, and `adapt_master` for the master latch, which holds it while CLK is high and follows the data while CLK is low. A DC point sets both with `alterparam` and a reset before its operating point, in an order that needs as few resets as it can, and sets the master to the stored state when CLK is high and to the next state the inputs give when it is low (0 while the clear holds). A nodeset that forced the master against the data it follows lost the slave's 0 on dfrbp_1 at slow_1p08V_m40C, where the DC check then read Q at 1.08 V with CLK low, D high and 0 stored. The defaults, 0 stored and the master at 1, are the start of the clocked transient, whose operating point is the state before its first edge.

The DC check runs every input vector with each stored state it can reach, 32 on sdfxtp_1 (16 vectors with each state) and 12 on dfrbp_1, where no state has RESET_B low and 1 stored. Q and Q_N must lie within 10% of the supply of the stored state's rail. A state that settles to the other value fails the cell, and nothing is tried again from another guess.

The other inputs' capacitance comes from a transient of its own on each pin, at the centre slew, with CLK low so that the master is open and the pin's charge is what a driver sees in operation. A data pin leaves its level and comes back in a state where the next state follows it (D with SCE low, SCD with SCE high, SCE with D and SCD apart), and it starts at the level where the next state is 1, so the open master agrees with the deck's default master level over the 0 the slave holds. Started the other way, D of sg13g2_dfrbp_1 at slow_1p08V_m40C began the transient with 1 stored (the design review, row 56). RESET_B falls and rises with D high, after a clock pulse has stored a 1, so the clear switches both latches and the output. With 0 stored, only the master switched, and RESET_B read 4.33 fF against 4.59 fF with 1 stored at typ_1p20V_25C (row 57). The output must sit at the stored level before the pin's first edge, or the point fails. The charge drawn from the pin's source over each edge, over the supply, is its rise_capacitance and fall_capacitance.

A flip-flop's CLK capacitance comes from the clock-to-Q transient at the centre sample of its CLK>Q unit. rise_capacitance is the charge over the first rising edge and its window, where the flop goes from storing 0 to storing 1, and fall_capacitance the charge from the falling edge up to the second rising edge. Signoff does not simulate this, so proof_recheck compares it once with an AC analysis of the cell at the input levels of the first edge (FlopRecheck). CLK is held by a DC source at 145 bias points from 0 to the supply, and Im(Y) / (2 pi f) averaged over the swing must lie within 5% of each written edge. Each bias point is a DC state, so the rise reads a copy of the cell that starts from the operating point at CLK low under the job's .nodeset for 0 (D already through the master, the slave at 0) until its slave takes the 1, and a copy set to 1 from there. The fall reads the copy set to 1 throughout. CLK drives only the gates of the first clock inverter, so the charge of a settled edge depends only on its end states, and the AC figure is flat to 0.02% from 1 kHz to 10 MHz. The check runs at 1 MHz. At the ramp's frequency, 1 / (2 pi ramp), it reads about 9% (sky130) and 12% (IHP) lower, because the inverter output stops following near its threshold, while the job's window lets that node settle.

On the CI build of a clean clone of b5a1bd5 sky130_fd_sc_hd__sdfxtp_1 wrote 1.3311 fF (rise) and 1.3310 fF (fall) against an AC figure of 1.3309 fF, and sg13g2_dfrbp_1 wrote 3.7488 fF and 3.7487 fF against 3.7490 fF. The stored state moves C by less than 0.001% at any bias, so a swapped rise and fall cannot show on these cells.

## Sampling

The sampled domain is the kit's index range of the cell, in u = ln slew and v = ln load scaled to [0, 1]. Samples sit on the nodes of a 33 by 33 candidate lattice, one pitch (1/32) apart. The first round is the 3 by 3 lattice of nodes 0, 16 and 32. After each round the process is fitted to all four quantities, and every node gets a risk: twice the process's posterior standard deviation there over the surrogate's share of the bound (4% or 1.6 ps of the predicted value), worst over the quantities. The process variance is calibrated from the leave-one-out residuals as the mean of e_i^2 Q_ii, where Q is the inverse kriging matrix the fit already forms, and a fit whose variance cannot be calibrated gets an infinite one, so it never ends sampling early. Up to three free nodes of highest risk are sampled a round. A node is free when it lies at least one pitch from every sample and every proof point, and the picks of one round lie at least 0.2 apart, because neighbouring nodes carry nearly the same risk. Sampling stops when the highest free risk is below 0.5, or at 66 samples, which leaves 6 of the cap of 72 for the two refits.

We chose the indicator on the 14 dense grids committed at a6c8e90 with the sampling study of tests/study/grid_study.cpp (`make study` then, `make study-sampling` now), which runs the job's own loop with the grid nodes as candidates and scores every round. The figures below are from its run at a6c8e90.

| Risk indicator | Mean share of the largest true error found by the 8 highest-risk nodes | Rounds with a node over the bound in which the 8 held one | Units over the bound after the loop |
|---|---|---|---|
| posterior deviation (kept) | 0.644 | 61 of 99 | 0 of 14, worst 0.96 |
| difference between the families | 0.594 | 56 of 99 | 3 of 14, worst 3.42 |
| the larger of the two | 0.567 | 54 of 99 | 2 of 14, worst 1.14 |

The difference between the families mostly measures the polynomial's own error, which is large at small loads and fast slews where the process is already right, so its picks crowd onto the sides of the domain. The posterior deviation is the process's own estimate of its error, so it also serves as the stop rule. In the same study all 14 units stopped on risk, after 21 to 60 samples, but the stop is optimistic: their worst true errors reach 0.96 of the bound (clkinv_8, stopped at 51), where a stop at 0.5 of the share would promise 0.4. The proof and the dense grids stand behind it.

**Changes from the plan.** The plan caps samples at 32, keeps the family with the lower leave-one-out error, and places the picks of a round only one pitch apart.

| Change | Measured on the grids (`make study` at a6c8e90) |
|---|---|
| Sampling stops at 66 and the cap is 72, not 26 and 32. | Stopped at 26, 7 of the 14 units are left over the bound (worst 3.85 of it), with either family choice. At 66, none is. |
| The process is the only family fitted and kept. | Kept by leave-one-out instead, no unit is over the bound either (worst 0.93 against 0.96), but the stop rule then judges a model other than the one written, and a loop takes 17.6 s on average against 1.0 s, because the polynomial's nested leave-one-out refits every term subset without each sample. |
| The picks of a round lie 0.2 apart. | With picks one pitch apart no unit is over the bound either (worst 0.63), but the loops take 52.5 samples on average and 5 of the 14 reach the limit of 66. With 0.2 they take 42.9 and none reaches it. |

The cap costs budget. In the two-core run of .ci/time on a clone of b5cb42d the samples per arc at the later corners, which start from the anchor's model (Priors below), have a median of 39 against the target of 12, and 35 of their 38 units cost more transients than the 49 of the kit's 7 by 7 grid. Both misses stand as target rows in signoff/pending.

## Surrogate

The process is a Gaussian process with a Matern 5/2 kernel in (cbrt(slew / slewMax), cbrt(load / loadMax)), length scales from {0.3, 0.5, 0.7, 1, 1.4, 2, 3} per axis chosen by leave-one-out, a trend linear in load ([1, C], then [1, C, s, sC] from 8 samples and the tensor basis {1, s, sqrt s} x {1, C, sqrt C} from 13), and values in ps. Beyond the largest sampled load predictions continue through one routine, whose slope in load at the largest sampled load (over its last fifth) decays towards the slope of the fastest slew (over the upper half) as (loadMax / load) squared. At a slow input edge the slope in load is steepest at the top of the sampled range and falls towards the fast-input slope once the output edge is slower than the input, so a straight continuation of the last stretch overshoots. The routine is what the slew_term_dropped fault patches.

**Change from the plan.** The plan's process works in (u, v) with a squared exponential kernel. With the job's whole flow on the five cell-corners that had grids then, built into scratch build folders and looked up with `adapttables check-grids`, square-root coordinates (478ac10) left sky130 clkinv_8 cell_fall 1.49 times the bound off at 0.1675 ns and 43.13 fF, and cube roots (d15b71c) left every written table within 0.64 of it. Cube roots spread the small slews and loads more than square roots and less than logarithms. clkinv_8's loads span 0.5 fF to 1.38 pF, and neither a split of the load range nor coordinates that follow the output time constant were needed once the cap and the coordinates changed, so neither was built.

The polynomial family of the plan (at most six terms of the tensor basis by weighted least squares, weights 1 / max(5% of the value, 2 ps), terms chosen by nested leave-one-out) is still in src/model, for the study's family comparison and its difference indicator.

## Priors

A kit's first corner in kits/KIT.toml is its anchor, and every unit there is sampled cold. At every later corner, and on the extracted netlists, each unit starts from the same unit's model at the anchor on the plain netlist, read from the anchor job's model.json. For each quantity the anchor's mean p enters the process's trend as [p(k_s s, k_c C), 1, s, C], with s and C the slew and load over their largest sampled values. The warp factors k_s and k_c are searched at the samples on a log grid of 33 values from 0.16 to 6.25 (steps of 1.12, with 1 in the middle). Each warp is scored by the weighted least-squares fit of the four trend terms, as the sum of its squared leave-one-out residuals with the polynomial's weights 1 / max(5% of the value, 2 ps). A tie keeps a warp inside the grid over one on its edge, and then the warp nearest 1, so a prior that does not depend on slew keeps k_s = 1. The residual is fitted by the same process as a cold unit, with its own length scales and calibrated variance, and the risk, stop rule, proof points, refits and bound are those of a cold unit. The first round is the 3 by 3 lattice, as for a cold unit.

We added two things to the plan's prior, because with nine samples and six free coefficients a warp can fit the samples and still miss between them. First, the warp is searched again without each sample, within two grid steps of the warp chosen with all of them. The process variance is calibrated on the leave-one-out residuals under those warps, and the spread of the processes under those warps (a jackknife over the samples) joins the posterior variance. Where the search without one sample moves the warp, the risk rises between the samples. Second, a warp on the edge of the grid means the anchor's shape matches no warp inside it, so that quantity is fitted cold in that round. Its model.json description then names the dropped prior, the arc lists the quantities in prior_dropped, and the job's log line says so. WarpSearch.WarpOutsideTheRangeShowsAsLargeVariance and WarpSearch.WarpOutsideTheRangeStopsOnlyWhenTheFitHolds hold surfaces warped beyond the grid, on which the edge warp alone fits the nine lattice samples and misses between them.

A job at a later corner depends on the anchor job of the same cell in jobs.mk, `adapttables jobs` prints the two lists apart for a batch system, and model.json is written to a temporary name and renamed. A missing or unreadable anchor model, or one without a unit of the cell, fails the job before it simulates, naming the file, because a dependency that broke silently would only show up as cost. An anchor model that names a prior is refused.

We chose the prior on the 48 dense grids with `make study` (`grid_study priors`), which runs the job's loop with the grid nodes as candidates and the job's proof points (its seeds and its loads past the samples). The anchor's mean is the cold loop's model on the anchor grid. It is scored against cold start on the 24 second-corner grids, and for the side states on the 4 pairs of xor2 side states at the anchors, where the first side state of a pin would be the prior of the second. The study at b00bec8 gave the totals below. reports/prior_study.csv holds every unit.

| Prior | Pairs | Cold samples, worst, units over | Unwarped prior | Warped prior |
|---|---|---|---|---|
| anchor corner, same unit | 24 | 1098, 1.32, 1 | 969, 0.92, 0 | 879, 0.65, 0 |
| first side state, same pin | 4 | 219, 1.02, 1 | 222, 0.62, 0 | 255, 0.63, 0 |

Every unit's samples at the stop and worst node, from reports/prior_study.csv:

| Prior | Corner | Cell | Unit | Cold | Unwarped | Warped |
|---|---|---|---|---|---|---|
| corner | slow_1p08V_m40C | sg13g2_a21oi_1 | A1@A2&!B1>Y | 66, 0.46 | 57, 0.37 | 45, 0.60 |
| corner | slow_1p08V_m40C | sg13g2_a21oi_1 | A2@A1&!B1>Y | 51, 0.56 | 42, 0.47 | 42, 0.51 |
| corner | slow_1p08V_m40C | sg13g2_a21oi_1 | B1@!A1&!A2>Y | 66, 0.52 | 66, 0.72 | 66, 0.45 |
| corner | slow_1p08V_m40C | sg13g2_buf_8 | A>X | 39, 0.52 | 30, 0.73 | 36, 0.36 |
| corner | slow_1p08V_m40C | sg13g2_mux2_1 | A0@!A1&!S>X | 42, 0.51 | 33, 0.47 | 30, 0.36 |
| corner | slow_1p08V_m40C | sg13g2_mux2_1 | A1@!A0&S>X | 39, 0.45 | 27, 0.46 | 24, 0.41 |
| corner | slow_1p08V_m40C | sg13g2_mux2_1 | S@!A0&A1>X | 42, 0.12 | 24, 0.39 | 21, 0.34 |
| corner | slow_1p08V_m40C | sg13g2_xor2_1 | A@B>X | 45, 0.61 | 42, 0.56 | 33, 0.42 |
| corner | slow_1p08V_m40C | sg13g2_xor2_1 | A@!B>X | 33, 0.30 | 27, 0.25 | 36, 0.42 |
| corner | slow_1p08V_m40C | sg13g2_xor2_1 | B@A>X | 66, 0.49 | 48, 0.70 | 66, 0.23 |
| corner | slow_1p08V_m40C | sg13g2_xor2_1 | B@!A>X | 33, 0.84 | 39, 0.26 | 24, 0.30 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A1@A2&!B1&!C1&!D1>Y | 36, 0.42 | 39, 0.37 | 36, 0.42 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | A2@A1&!B1&!C1&!D1>Y | 30, 0.48 | 27, 0.51 | 24, 0.35 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | B1@!A1&!A2&!C1&!D1>Y | 54, 0.46 | 42, 0.35 | 48, 0.44 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | C1@!A1&!A2&!B1&!D1>Y | 45, 0.34 | 39, 0.46 | 36, 0.42 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__a2111oi_2 | D1@!A1&!A2&!B1&!C1>Y | 57, 0.77 | 54, 0.40 | 21, 0.53 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__clkinv_8 | A>Y | 66, 1.32 | 66, 0.54 | 66, 0.65 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A0@!A1&!S>Y | 57, 0.38 | 66, 0.38 | 48, 0.41 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | A1@!A0&S>Y | 45, 0.43 | 42, 0.92 | 60, 0.30 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__mux2i_1 | S@!A0&A1>Y | 39, 0.35 | 36, 0.48 | 33, 0.36 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@B>X | 51, 0.60 | 30, 0.87 | 24, 0.53 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | A@!B>X | 21, 0.45 | 21, 0.56 | 12, 0.48 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@A>X | 48, 0.50 | 54, 0.48 | 33, 0.50 |
| corner | ss_125C_1v62 | sky130_fd_sc_hd__xor2_1 | B@!A>X | 27, 0.39 | 18, 0.47 | 15, 0.48 |
| side state | typ_1p20V_25C | sg13g2_xor2_1 | A@B>X | 42, 0.49 | 57, 0.41 | 63, 0.32 |
| side state | typ_1p20V_25C | sg13g2_xor2_1 | B@A>X | 66, 1.02 | 66, 0.38 | 66, 0.46 |
| side state | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | A@B>X | 51, 0.51 | 42, 0.62 | 60, 0.31 |
| side state | tt_025C_1v80 | sky130_fd_sc_hd__xor2_1 | B@A>X | 60, 0.31 | 57, 0.40 | 66, 0.63 |

Worst is the true error of the kept fits at the 289 nodes after the stop, over 5% or 2 ps. The warped anchor prior saves 20% of the samples against cold, so the jobs use it. Both side-state priors cost more samples than cold, so the side states at the anchor stay cold. An xor2 pin's two side states are of opposite unateness, and the first state's shape is a poor guide to the second. At a later corner every unit, side states included, takes its own anchor unit. Of the 96 warped quantities at the stop, 15 had their warp on the edge and were fitted cold. k_s settled between 0.28 and 0.79 in every one of them, so from the anchor to the second CI corners the cell is always less sensitive to its input slew.

**Change from the plan.** The plan's grid runs from 0.4 to 2.5. On it the study (run on the working tree before b00bec8, which differed only in how the grid was built) took 972 samples, and 42 of the 112 warped quantities ended on the edge and cold. At a578715 the review found 28 of the 44 IHP quantities of the second corner so, most at k_s = 0.4 (finding 28 of the review of the priors change). Widening only the slew warp down to 0.16 took 903, and both warps from 0.16 to 6.25 took 885. Earlier runs of the same study with proof points that were not the job's (68d7a1e, and local changes to it that were not committed) showed what the two additions are worth. Without the jackknife spread the warped prior left one unit at 1.01 of the bound. Without the edge rule it took fewer samples (888 against 960) and left none over.

## Grids and proof

The grid starts from the kit's index of the cell, plus the routed loads of the reference study on the xor2 cells (45 and 118.6 fF) and 1.1 x 118.6 fF as the last load where it lies beyond the kit's. A point is inserted in the middle of an interval where bilinear interpolation of the surrogate misses the surrogate by more than 1% or 0.4 ps at the middle of the interval's edge, or at a cell middle whose intervals did not already split, up to 32 points per axis. The share only steers the grid. A table that reaches 32 points with misses left is marked capped and still stands or falls by its proof.

The proof of an arc starts with 24 points in the sampled domain and the points beyond it.

| Kind | Count | Placed |
|---|---|---|
| Halton | 8 | a scrambled Halton sequence seeded by a hash of the kit, cell and arc names, each point moved to the centre of its lattice cell; a second point in a cell, or one in a cell that touches a first-round sample, is passed over |
| side | 8 | on each of the four sides, half a pitch inside 1/16 and 15/16 along it, so none is a node (on sky130 xor2_1 at v = 0 that is 14.8 ps and 1.01 ns, the second inside the patch where the first build missed) |
| risk | 8 | the cell centres of highest risk after the last fit, each one pitch from every sample and 0.1 from the other risk points |
| edge | 3 per load | the first, geometric middle and last slew at each load beyond the samples (on sky130 xor2_1 45, 118.6 and 130.5 fF) and at the routed loads that lie inside the domain (on sg13g2_xor2_1 45 and 118.6 fF) |

A cell centre lies half a pitch from its nodes in both axes, and samples keep one pitch from every proof point, so no sample can coincide with a proof point. A default group over several side states is proven after its states were sampled, so its Halton points skip every cell that touches one of their samples, and a side point near one of them moves a pitch at a time towards the middle of its side. The job still checks before every round that no proof point lies within one pitch of a sample and fails if one does, `adapttables prove` checks again from model.json that none equals a sample, and an edge load within one pitch of a row of first-round samples is refused when the points are made. Every proof point is looked up in the written table by bilinear interpolation and compared with a direct run, against 5% or 2 ps, and proof points never enter the fit. On a miss, the free nodes nearest the three worst failing points join the samples (a point beyond the domain is taken at its largest load), the arc is fitted and gridded again and proven on the same points plus eight fresh risk points. A refit that can add no sample ends the arc as a miss at once, and so does a third failed round. An arc that misses is left out of the library, and `adapttables prove` fails until signoff/pending names it with its measured error.

## Dense grids

`make grids` simulates a 17 by 17 grid, evenly spaced in ln slew and ln load over the sampled domain, at both CI corners of each kit (tt_025C_1v80 and ss_125C_1v62, typ_1p20V_25C and slow_1p08V_m40C), for every unit of sky130 xor2_1 and clkinv_8 and of sg13g2_xor2_1 and sg13g2_buf_8, and for the first unit of each related pin of the other cells (cells/KIT.toml, `grids` and `grid_units`). The enable buffers have grids at their kit's first CI corner only, for A to Z and for TE_B to Z enable. That is 52 grids in all. Each grid is run through the job's own bench, deck, windows and measurement, one run folder a unit, and written to tests/cases/model/KIT/VARIANT/CORNER/CELL/UNIT.csv with node coordinates to six significant digits and values to four. The grids of the kit netlists are under plain. The first line holds the deck key and the command that made the grid. A command without `--variant` (every grid made before variants had folders of their own) is read as plain.

`adapttables check-grids`, run by `make check`, reads the grids of the variant it checks and looks every written table of those units up at every node, and a default group whose side states all have grids at the slowest of them, and fails on any node over 5% or 2 ps. It also fails on a grid that cannot be read, on a grid whose deck key is not the deck's (the grid is then stale and `make grids` must run again), and on a unit with a grid but no table, unless the arc missed its proof and was left out. It prints the worst node of every table. This is an accuracy gate and never a pending row. The grids steer no job, but the method's settings were chosen on them, so they are not unseen in that sense. The proofs at the other corners are.

## Side-by-side bench

The bench puts the job next to what a conventional characteriser does with the same unit, which is to simulate the kit's own index of the cell and hand that table to STA. `adapttables bench` runs both sides in one process on one unit, each in an empty build folder of its own under build/bench, so that no cache answers either side. The kit grid side calibrates the unit's window as the job does and then measures every point of the kit's index (7 by 7 on both kits) in one batch, through the job's own bench, deck and measurement. The job side runs the job's loop on that unit alone, with sampling, gridding, proof and refits, and takes its prior from the main build's anchor model as a later-corner job does. Neither side runs the convergence check of the job, because a conventional flow has none. Both sides count the transients run in ngspice, the calibration run included, and the wall time of their ngspice batches without the model load.

Both sets of tables are then compared with the unit's committed dense grid by the same comparison as `adapttables check-grids`, at all 289 nodes and against 5% or 2 ps. A lookup interpolates bilinearly in the index values and extrapolates from the end intervals, as the two-dimensional table model of OpenSTA does. The job side is looked up in the unit's gridded tables, which are the tables written to Liberty. A grid whose deck key is not the bench's fails the bench, and so do a missing grid, a missing anchor model and a unit the cell does not have.

`make bench` runs sky130 clkinv_8 A>Y at ss_125C_1v62 and IHP buf_8 A>X at slow_1p08V_m40C, the second CI corner of each kit. Both cells have a single unit, so their anchor jobs are short, and neither has routed loads past the kit's index, so the kit's grid spans the job's whole domain. Each is also the cell of its kit with the widest load range (0.5 fF to 1.38 pF on clkinv_8, 1 fF to 2.4 pF on buf_8), where the kit's 7 loads lie furthest apart. `make report` runs the bench first and gives both sides in its section on the bench.

At 1713567, `make -j 1 bench` gave the figures below, one bench at a time.

| Unit | Side | Transients | Simulation s | Worst node | Table nodes over the bound |
|---|---|---|---|---|---|
| sky130 clkinv_8 A>Y, ss_125C_1v62 | kit grid, 7 by 7 | 50 | 26.1 | 1.44 of the bound, cell_rise at 1.097 ns, 190.6 fF | 34 of 1156 |
| | job, 66 samples, no refit | 91 | 39.2 | 0.41 of the bound, rise_transition at 0.8018 ns, 43.13 fF | 0 of 1156 |
| IHP buf_8 A>X, slow_1p08V_m40C | kit grid, 7 by 7 | 50 | 12.1 | 2.01 of the bound, rise_transition at 0.5416 ns, 48.99 fF | 38 of 1156 |
| | job, 42 samples, no refit | 67 | 14.7 | 0.26 of the bound, rise_transition at 0.159 ns, 1 fF | 0 of 1156 |

On both units the kit's grid misses the bound and the job does not, and the job costs 41 and 17 transients more than the kit's grid. A table node is one node of the dense grid in one of the four tables.

## Rules for parts not built yet

These rules come from the second review of the plan and hold when the parts are built. Each stands in signoff/pending until then.

| Part | Rule | Pending row |
|---|---|---|
| sg13g2_dfrbp_1 reset arcs | RESET_B to Q is timing_type clear (cell_fall, fall_transition) and RESET_B to Q_N is timing_type preset (cell_rise, rise_transition), because Q_N rises on reset and OpenSTA builds only a falling arc from a clear group. OpenSTA must report both arcs. | review:reset_qn_preset |
| 3 by 3 constraint tables | All nine entries are bisected, or each predicted entry is run 5 ps either side of its value and bisected where the 10% pushout does not fall between them. Bisecting only the corners and centre cannot see opposite curvatures in the two slews (100 + 20(x^2 - y^2) ps reads 100 ps at all five points). | review:constraints_all_nine_points |
| Leakage fit and proof | The absolute floor of the fit weight and of the proof bound is the measured numerical noise, the difference between the gmin 1e-15 and 1e-16 runs, not 0.01 nW. A sky130 xor2_1 state leaks 0.35 to 1.77 pA (0.6 to 3.2 pW) at 25 C in one DC operating point per state at gmin 1e-15 (the DC run of the second review of the plan in doc/design_review.rst), below that floor. The 5% bound stays. | review:leakage_noise_floor |
