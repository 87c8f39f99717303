#include "job/proof.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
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

std::string notFiniteDirect(const std::vector<Point>& points, const std::vector<Values>& direct) {
    if (direct.size() != points.size())
        throw std::invalid_argument(std::to_string(direct.size()) + " direct values for " +
                                    std::to_string(points.size()) + " proof points");
    for (std::size_t i = 0; i < points.size(); ++i)
        for (const auto& quantity : kQuantities) {
            const auto found = direct[i].find(quantity);
            if (found == direct[i].end()) throw std::invalid_argument("direct values without " + quantity);
            if (std::isfinite(found->second)) continue;
            char text[120];
            std::snprintf(text, sizeof text, " at slew %.4g ns, load %.4g fF", points[i].slew * 1e9,
                          points[i].load * 1e15);
            return quantity + text;
        }
    return "";
}

namespace {

double entryNumber(const nlohmann::json& entry, const std::string& field, const std::string& quantity) {
    const std::string name = field + "." + quantity;
    if (!entry.is_object() || !entry.contains(field) || !entry.at(field).is_object() ||
        !entry.at(field).contains(quantity))
        throw std::runtime_error("proof entry without field " + name);
    const auto& value = entry.at(field).at(quantity);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw std::runtime_error("proof entry field " + name + " is not a finite number");
    return value.get<double>();
}

}  // namespace

EntryWorst entryWorst(const nlohmann::json& entry) {
    EntryWorst worst;
    worst.ratio = -1;
    for (const auto& quantity : kQuantities) {
        const EntryWorst read{quantity, entryNumber(entry, "ratio", quantity), entryNumber(entry, "table", quantity),
                              entryNumber(entry, "direct", quantity)};
        if (read.ratio > worst.ratio) worst = read;
    }
    if (worst.direct == 0) throw std::runtime_error("proof entry field direct." + worst.quantity + " is zero");
    return worst;
}

}  // namespace adapt::job
