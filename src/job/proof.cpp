#include "job/proof.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "job/characterise.h"

namespace adapt::job {

namespace {

void checkMeasured(const Unit& state, const std::vector<Values>& values, std::size_t points) {
    if (values.size() != points)
        throw std::runtime_error(state.label() + ": " + std::to_string(values.size()) + " direct values for " +
                                 std::to_string(points) + " proof points");
    for (const auto& point : values)
        for (const auto& quantity : kQuantities)
            if (!point.count(quantity)) throw std::runtime_error(state.label() + ": direct values without " + quantity);
}

// Keep a value that is not finite, because std::max drops a NaN in its second argument.
double slower(double kept, double value) {
    if (!std::isfinite(kept) || !std::isfinite(value)) return std::numeric_limits<double>::quiet_NaN();
    return std::max(kept, value);
}

PointProof comparePoint(const std::map<std::string, table::Table>& tables, const Point& point,
                        const Values& direct) {
    PointProof out;
    for (std::size_t q = 0; q < kQuantities.size(); ++q) {
        const auto& quantity = kQuantities[q];
        const auto found = direct.find(quantity);
        if (found == direct.end()) throw std::invalid_argument("direct values without " + quantity);
        const double tableValue = tables.at(quantity).lookup(point.slew, point.load);
        const double ratio = kProofBound.ratio(tableValue, found->second);
        out.quantities.push_back({quantity, tableValue, found->second, ratio});

        const double counted = std::isfinite(ratio) ? ratio : std::numeric_limits<double>::infinity();
        if (counted > out.worstRatio) {
            out.worstRatio = counted;
            out.worstQuantity = q;
        }
    }
    return out;
}

}  // namespace

std::vector<Values> slowestDirect(const std::vector<Unit>& states, const std::vector<Point>& points,
                                  const MeasureState& measure) {
    if (states.empty()) throw std::invalid_argument("an arc needs at least one side state to prove");
    std::vector<Values> slowest;
    for (std::size_t s = 0; s < states.size(); ++s) {
        const auto values = measure(states[s], points);
        checkMeasured(states[s], values, points.size());
        if (s == 0) {
            slowest = values;
            continue;
        }
        for (std::size_t i = 0; i < points.size(); ++i)
            for (const auto& quantity : kQuantities)
                slowest[i][quantity] = slower(slowest[i][quantity], values[i].at(quantity));
    }
    return slowest;
}

TableProof compareTables(const std::map<std::string, table::Table>& tables, const std::vector<Point>& points,
                         const std::vector<Values>& direct) {
    if (points.empty()) throw std::invalid_argument("no proof points to compare");
    if (direct.size() != points.size())
        throw std::invalid_argument(std::to_string(direct.size()) + " direct values for " +
                                    std::to_string(points.size()) + " proof points");
    for (const auto& quantity : kQuantities)
        if (!tables.count(quantity)) throw std::invalid_argument("no " + quantity + " table to prove");

    TableProof proof;
    std::vector<double> ratios;
    for (std::size_t i = 0; i < points.size(); ++i) {
        proof.points.push_back(comparePoint(tables, points[i], direct[i]));
        ratios.push_back(proof.points.back().worstRatio);
    }
    proof.worst = worstPoint(ratios);
    return proof;
}

bool missed(double ratio) { return ratio > 1.0 || !std::isfinite(ratio); }

std::size_t worstPoint(const std::vector<double>& ratios) {
    if (ratios.empty()) throw std::invalid_argument("no proof ratios to pick the worst from");
    std::size_t worst = 0;
    for (std::size_t i = 0; i < ratios.size(); ++i) {
        if (!std::isfinite(ratios[i])) return i;
        if (ratios[i] > ratios[worst]) worst = i;
    }
    return worst;
}

}  // namespace adapt::job
