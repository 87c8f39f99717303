#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "job/bench.h"
#include "table/table.h"

namespace adapt::job {

using MeasureState = std::function<std::vector<Values>(const Unit&, const std::vector<Point>&)>;

// Slowest side state per quantity
std::vector<Values> slowestDirect(const std::vector<Unit>& states, const std::vector<Point>& points,
                                  const MeasureState& measure);

struct QuantityProof {
    std::string quantity;
    double table = 0, direct = 0, ratio = 0;
};

struct PointProof {
    std::vector<QuantityProof> quantities;   // kQuantities order
    double worstRatio = 0;                   // infinite for a non-finite ratio
    std::size_t worstQuantity = 0;
};

struct TableProof {
    std::vector<PointProof> points;
    std::size_t worst = 0;
};

// Lookups against direct values
TableProof compareTables(const std::map<std::string, table::Table>& tables, const std::vector<Point>& points,
                         const std::vector<Values>& direct);

bool missed(double ratio);

// First non-finite or largest
std::size_t worstPoint(const std::vector<double>& ratios);

}  // namespace adapt::job
