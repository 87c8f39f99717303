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

// Dense grid of one unit
struct TruthGrid {
    std::string deckKey;
    std::string kit, corner, cell, unit;             // from the first line
    std::string variant = "plain";                   // first lines without --variant are plain
    std::vector<double> slews, loads;                // seconds, farads
    std::map<std::string, Eigen::MatrixXd> values;   // by quantity; rows follow slews
};

// "A@!B>X" becomes "A_at_notB_to_X"
std::string unitSlug(const std::string& unitLabel);

// tests/cases/model/KIT/VARIANT/CORNER/CELL/UNIT.csv under root
std::string gridPath(const std::string& root, const std::string& kit, const std::string& variant,
                     const std::string& corner, const std::string& cell, const std::string& unitLabel);

// Units that get a grid
std::vector<Unit> gridUnits(const kit::Cell& cell);

// Throws on anything but a full, finite, slew-major 17 by 17 grid.
TruthGrid readTruthGrid(const std::string& path);

// Writes node coordinates to six significant digits and values to four.
void writeTruthGrid(const std::string& path, const TruthGrid& grid);

// Simulate one unit's grid
TruthGrid simulateGrid(const Job& job, const std::string& unitLabel);

// Worst node of one table
struct NodeError {
    std::string quantity;
    double slew = 0, load = 0;
    double table = 0, direct = 0;
    double ratio = 0;   // to 5% or 2 ps
};

struct GridVerdict {
    bool stale = false;              // another deck key
    int nodesOver = 0;               // over all four tables
    std::vector<NodeError> worst;    // one per quantity
};

// Every table at every node
GridVerdict compareGrid(const TruthGrid& grid, const std::string& deckKey,
                        const std::map<std::string, table::Table>& tables);

// Largest ratio over the tables, the first of equals; throws when there is none
NodeError worstNode(const GridVerdict& verdict);

// Timing group against its grid
enum class GridProblem { none, unreadable, foreign, stale, noTable };

struct GroupCheck {
    std::string cell, name;
    GridProblem kind = GridProblem::none;
    std::string problem;        // as check-grids prints it
    bool missedProof = false;   // left out, proof missed
    bool checked = false;
    GridVerdict verdict;
};
std::vector<GroupCheck> gridChecks(const std::string& root, const std::string& build, const std::string& kit,
                                   const std::string& variant, const std::string& corner);

// "3.12% (4.50 ps, 0.62 of the bound) at 0.1675 ns, 43.13 fF"
std::string describeNode(const NodeError& node);

// Grid gate, returns the failures
int checkGrids(const std::string& root, const std::string& build, const std::string& kit,
               const std::string& variant, const std::string& corner, std::ostream& out);

}  // namespace adapt::job
