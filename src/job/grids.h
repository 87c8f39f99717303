#pragma once

#include <Eigen/Dense>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "job/characterise.h"
#include "table/table.h"

namespace adapt::job {

constexpr int kGridPoints = 17;

// A dense truth grid of one unit: direct runs at 17 by 17 nodes, evenly spaced
// in ln slew and ln load over the sampled domain, made through the job's bench.
struct TruthGrid {
    std::string deckKey;
    std::string kit, corner, cell, unit;             // from the command in the first line
    std::vector<double> slews, loads;                // seconds, farads
    std::map<std::string, Eigen::MatrixXd> values;   // by quantity; rows follow slews
};

// "A@!B>X" becomes "A_at_notB_to_X"
std::string unitSlug(const std::string& unitLabel);

// tests/cases/model/KIT/CORNER/CELL/UNIT.csv under root
std::string gridPath(const std::string& root, const std::string& kit, const std::string& corner,
                     const std::string& cell, const std::string& unitLabel);

// The units of a cell that get grids: all of them, or the first of each related pin.
std::vector<Unit> gridUnits(const kit::Cell& cell);

// Reads a grid file. A missing file, a first line without key and command, or
// any row that is not a full, finite, slew-major node of the 17 by 17 grid throws.
TruthGrid readTruthGrid(const std::string& path);

// Writes node coordinates to six significant digits and values to four.
void writeTruthGrid(const std::string& path, const TruthGrid& grid);

// Simulates one unit's grid in a run folder of its own.
TruthGrid simulateGrid(const Job& job, const std::string& unitLabel);

// The worst node of one written table against its grid.
struct NodeError {
    std::string quantity;
    double slew = 0, load = 0;
    double table = 0, direct = 0;
    double ratio = 0;   // to 5% or 2 ps
};

struct GridVerdict {
    bool stale = false;              // the grid's deck key is not the deck's
    int nodesOver = 0;               // over all four tables
    std::vector<NodeError> worst;    // one per quantity
};

// Looks each table up at every node of the grid.
GridVerdict compareGrid(const TruthGrid& grid, const std::string& deckKey,
                        const std::map<std::string, table::Table>& tables);

// One timing group with a grid, against the written library.
struct GroupCheck {
    std::string cell, name;
    std::string problem;        // an unreadable or foreign grid, a stale key or a missing table
    bool missedProof = false;   // not written because its proof missed
    bool checked = false;
    GridVerdict verdict;
};
std::vector<GroupCheck> gridChecks(const std::string& root, const std::string& build, const std::string& kit,
                                   const std::string& variant, const std::string& corner);

// "3.12% (4.50 ps, 0.62 of the bound) at 0.1675 ns, 43.13 fF"
std::string describeNode(const NodeError& node);

// The gate: every grid of the corner against the written library. Prints the
// worst node of every table and returns the number of failures (stale grids,
// missing tables and tables with a node over the bound).
int checkGrids(const std::string& root, const std::string& build, const std::string& kit,
               const std::string& variant, const std::string& corner, std::ostream& out);

}  // namespace adapt::job
