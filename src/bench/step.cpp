#include "bench/step.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace adapt::bench {

double largestStep(const std::vector<double>& edges, double stop) {
    if (edges.empty()) throw std::invalid_argument("a transient without a moving edge has no step");
    if (!(std::isfinite(stop) && stop > 0)) throw std::invalid_argument("stop time is not a positive number");
    double slowest = 0;
    for (double edge : edges) {
        if (!(std::isfinite(edge) && edge > 0)) throw std::invalid_argument("edge duration is not a positive number");
        slowest = std::max(slowest, edge);
    }
    return std::min(slowest / kStepsPerEdge, stop / kStepsPerWindow);
}

}  // namespace adapt::bench
