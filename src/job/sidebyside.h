#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "job/bench.h"
#include "job/grids.h"
#include "liberty/header.h"
#include "table/table.h"

namespace adapt::job {

// The kit's grid against the job, one unit
struct SideBySideRequest {
    std::string root = ".";
    std::string build = "build";
    std::string kit, corner, cell, unit;
};

struct Side {
    int transients = 0;   // calibration included
    int cached = 0;
    double simulationSeconds = 0;
    double modelLoadSeconds = 0;
    double wallSeconds = 0;
    NodeError worst;
    int nodesOver = 0;
    int nodes = 0;   // grid nodes times four tables
};

struct SideBySide {
    std::string kit, corner, cell, unit, deckKey;
    std::string grid;   // dense grid file
    std::size_t indexSlews = 0, indexLoads = 0;
    std::string prior;
    int samples = 0, refits = 0;
    bool proofPassed = false;
    std::string proofReason;
    Side kitGrid, job;
};

// Four tables from values measured slew-major on the index
std::map<std::string, table::Table> kitGridTables(const liberty::CellIndex& index, const std::vector<Values>& values);

// Both sides against the unit's dense grid
Side gridSide(const TruthGrid& grid, const std::string& deckKey, const std::map<std::string, table::Table>& tables,
              const Counters& counters, double wallSeconds);

// <build>/bench/KIT/CORNER/CELL/UNIT/SIDE
std::string sideFolder(const SideBySideRequest& request, const std::string& side);

SideBySide runSideBySide(const SideBySideRequest& request);

nlohmann::json sideBySideJson(const SideBySide& bench);
void writeSideBySide(const std::string& path, const SideBySide& bench);
std::string sideBySideSummary(const SideBySide& bench);

}  // namespace adapt::job
