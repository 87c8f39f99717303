#pragma once

#include <vector>

namespace adapt::bench {

// Share of the slowest moving edge that bounds the step
constexpr double kStepsPerEdge = 20;
// ngspice's own bound when a transient gives none
constexpr double kStepsPerWindow = 50;

// Largest time step of a transient from the durations of the edges that move in it (input
// ramps and the output edges the unit's calibration expects) and its stop time: a twentieth of
// the slowest edge, and at most a fiftieth of the window. Throws on no edge, or on a duration or
// stop that is not a positive number.
double largestStep(const std::vector<double>& edges, double stop);

}  // namespace adapt::bench
