#pragma once

#include <map>
#include <optional>
#include <string>

#include "job/characterise.h"
#include "kit/kit.h"

namespace adapt::job {

// Chosen by make study
constexpr bool kPriorWarped = true;

// Unit label, then quantity
using UnitMeans = std::map<std::string, std::map<std::string, model::MeanFunction>>;

struct AnchorModel {
    std::string path;
    std::string corner;
    UnitMeans means;
};

// Same cell at the anchor corner, plain netlist
std::string anchorPath(const Job& job, const kit::Kit& kit);

// Throws naming the file when it is missing, unreadable, or of another kit, cell or corner.
AnchorModel readAnchor(const std::string& path, const std::string& kit, const std::string& cell,
                       const std::string& corner);

// Anchor model of a job's cell, none at the anchor corner on the plain netlist.
// Throws naming the file when it is unreadable or lacks a unit of the cell.
std::optional<AnchorModel> jobAnchor(const Job& job, const kit::Kit& kit, const kit::Cell& cell);

// Prior source as model.json names it
std::string anchorSource(const std::string& corner, const std::string& unit);

}  // namespace adapt::job
