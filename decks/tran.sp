* {{title}}
{{models}}
.include "{{netlist}}"
.temp {{temperature}}
* The tolerances are tight because a slow input ramp into a small load lets
* the truncation-error control take steps far longer than the output edge. At
* reltol 1e-4 and trtol 0.15, sky130 xor2_1 read transitions there up to 1.7%
* high against reltol 1e-6 with a 0.2 ps step. Every job compares against a
* run at reltol 1e-7 at its slowest slew and smallest load.
* Each transient bounds its step by a twentieth of its slowest moving edge, an
* input ramp or the output edge the calibration expects, and by a fiftieth of
* its window. A fast edge is left to the truncation-error control, which the
* ramp's corners restart as breakpoints.
.option noinit method=gear {{tolerances}}
{{supplies}}
{{inputs}}
xdut {{ports}} {{cell}}
{{loads}}
* reads the simulator's own temperature at every point
btemper tsense 0 v=temper
.end
