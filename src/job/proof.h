#pragma once

#include <functional>
#include <map>
#include <nlohmann/json.hpp>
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

// First direct value that is not finite, as "QUANTITY at slew S ns, load C fF"; empty when all are finite
std::string notFiniteDirect(const std::vector<Point>& points, const std::vector<Values>& direct);

// Worst quantity of a proof entry of model.json
struct EntryWorst {
    std::string quantity;
    double ratio = 0, table = 0, direct = 0;
};
// Largest ratio, the first of equals in kQuantities order; throws naming a missing or garbled field
EntryWorst entryWorst(const nlohmann::json& entry);

}  // namespace adapt::job
