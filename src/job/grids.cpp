#include "job/grids.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "job/library.h"
#include "job/prove.h"
#include "liberty/header.h"
#include "liberty/parser.h"

namespace adapt::job {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kColumns = {"slew_s", "load_f", "cell_rise_s", "rise_transition_s", "cell_fall_s",
                                           "fall_transition_s"};

std::string command(const TruthGrid& grid) {
    return "adapttables grid --kit " + grid.kit + " --variant " + grid.variant + " --corner " + grid.corner +
           " --cell " + grid.cell + " --unit '" + grid.unit + "'";
}

std::string significant(double value, int digits) {
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

double rounded(double value, int digits) { return std::stod(significant(value, digits)); }

// Round each node to six digits so that the file holds the very point that was run.
std::vector<double> axis(double low, double high) {
    std::vector<double> out;
    for (int i = 0; i < kGridPoints; ++i)
        out.push_back(rounded(std::exp(std::log(low) + i * (std::log(high) - std::log(low)) / (kGridPoints - 1)), 6));
    return out;
}

double field(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    }
    if (used != text.size() || !std::isfinite(value)) throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

std::string unitSlug(const std::string& unitLabel) {
    std::string out;
    for (char c : unitLabel) {
        switch (c) {
            case '@': out += "_at_"; break;
            case '!': out += "not"; break;
            case '&': out += "_and_"; break;
            case '>': out += "_to_"; break;
            default:
                if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                    throw std::runtime_error("unit label " + unitLabel + " holds '" + std::string(1, c) + "'");
                out += c;
        }
    }
    return out;
}

std::string gridPath(const std::string& root, const std::string& kit, const std::string& variant,
                     const std::string& corner, const std::string& cell, const std::string& unitLabel) {
    return (fs::path(root) / "tests" / "cases" / "model" / kit / variant / corner / cell /
            (unitSlug(unitLabel) + ".csv"))
        .string();
}

std::vector<Unit> gridUnits(const kit::Cell& cell) {
    std::vector<Unit> out;
    std::set<std::string> pins;
    for (const auto& unit : cellUnits(cell))
        if (cell.gridEveryUnit || pins.insert(unit.output + "/" + unit.state.pin).second) out.push_back(unit);
    return out;
}

TruthGrid readTruthGrid(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read grid " + path);
    std::string line;
    TruthGrid grid;

    // The grids made before variants name none and are plain.
    static const std::regex first(
        "# deck ([0-9a-f]{64}); made by make grids: adapttables grid --kit (\\S+)(?: --variant (\\S+))? "
        "--corner (\\S+) --cell (\\S+) --unit '([^']+)'");
    std::smatch match;
    if (!std::getline(in, line) || !std::regex_match(line, match, first))
        throw std::runtime_error(path + ": the first line must give the deck key and the command that made the grid");
    grid.deckKey = match[1];
    grid.kit = match[2];
    if (match[3].matched) grid.variant = match[3];
    grid.corner = match[4];
    grid.cell = match[5];
    grid.unit = match[6];

    std::string header;
    for (std::size_t k = 0; k < kColumns.size(); ++k) header += (k ? "," : "") + kColumns[k];
    if (!std::getline(in, line) || line != header)
        throw std::runtime_error(path + ": the second line must be the column header " + header);

    std::vector<std::vector<double>> rows;
    for (int number = 3; std::getline(in, line); ++number) {
        const std::string where = path + ":" + std::to_string(number);
        std::vector<std::string> fields;
        std::stringstream split(line);
        for (std::string text; std::getline(split, text, ',');) fields.push_back(text);
        if (!line.empty() && line.back() == ',') fields.push_back("");
        if (fields.size() != kColumns.size())
            throw std::runtime_error(where + ": " + std::to_string(fields.size()) + " fields where " +
                                     std::to_string(kColumns.size()) + " belong");
        std::vector<double> row;
        for (const auto& text : fields) row.push_back(field(text, where));
        if (!(row[0] > 0) || !(row[1] > 0)) throw std::runtime_error(where + ": slew and load must be positive");
        rows.push_back(row);
    }
    if (rows.size() != std::size_t(kGridPoints * kGridPoints))
        throw std::runtime_error(path + ": " + std::to_string(rows.size()) + " rows where " +
                                 std::to_string(kGridPoints * kGridPoints) + " belong");

    for (int i = 0; i < kGridPoints; ++i) {
        grid.slews.push_back(rows[std::size_t(kGridPoints * i)][0]);
        grid.loads.push_back(rows[std::size_t(i)][1]);
    }
    for (int i = 0; i < kGridPoints; ++i)
        for (int j = 0; j < kGridPoints; ++j) {
            const auto& row = rows[std::size_t(kGridPoints * i + j)];
            if (row[0] != grid.slews[std::size_t(i)] || row[1] != grid.loads[std::size_t(j)] ||
                (i > 0 && !(grid.slews[std::size_t(i)] > grid.slews[std::size_t(i - 1)])) ||
                (j > 0 && !(grid.loads[std::size_t(j)] > grid.loads[std::size_t(j - 1)])))
                throw std::runtime_error(path + ":" + std::to_string(3 + kGridPoints * i + j) +
                                         ": rows are not a slew-major 17 by 17 grid in increasing slew and load");
        }
    for (std::size_t q = 0; q < kQuantities.size(); ++q) {
        Eigen::MatrixXd values(kGridPoints, kGridPoints);
        for (int i = 0; i < kGridPoints; ++i)
            for (int j = 0; j < kGridPoints; ++j) values(i, j) = rows[std::size_t(kGridPoints * i + j)][q + 2];
        grid.values[kQuantities[q]] = values;
    }
    return grid;
}

void writeTruthGrid(const std::string& path, const TruthGrid& grid) {
    fs::create_directories(fs::path(path).parent_path());
    const auto temporary = path + ".tmp";
    {
        std::ofstream out(temporary);
        out << "# deck " << grid.deckKey << "; made by make grids: " << command(grid) << "\n";
        for (std::size_t k = 0; k < kColumns.size(); ++k) out << (k ? "," : "") << kColumns[k];
        out << "\n";
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                out << significant(grid.slews[i], 6) << "," << significant(grid.loads[j], 6);
                for (const auto& quantity : kQuantities)
                    out << "," << significant(grid.values.at(quantity)(Eigen::Index(i), Eigen::Index(j)), 4);
                out << "\n";
            }
        if (!out) throw std::runtime_error("cannot write " + temporary);
    }
    fs::rename(temporary, path);
}

TruthGrid simulateGrid(const Job& job, const std::string& unitLabel) {
    const auto kit = kit::load(job.root, job.kit);
    const auto& corner = kit.corner(job.corner);
    const auto cells = kit::loadCells(job.root, job.kit);
    const auto& cell = kit::findCell(cells, job.cell);
    const Unit unit = findUnit(cell, unitLabel);
    const auto domain = cellDomain(kit, corner.name, cell).domain;

    Bench bench(job.root, job.build, kit, job.variant, corner, cell, "grid/" + unitSlug(unitLabel));
    TruthGrid grid;
    grid.deckKey = bench.deckKey();
    grid.kit = job.kit;
    grid.variant = job.variant;
    grid.corner = job.corner;
    grid.cell = job.cell;
    grid.unit = unitLabel;
    grid.slews = axis(domain.slewMin, domain.slewMax);
    grid.loads = axis(domain.loadMin, domain.loadMax);
    for (const auto& quantity : kQuantities) grid.values[quantity] = Eigen::MatrixXd::Zero(kGridPoints, kGridPoints);

    bench.calibrate(unit, domain.slewMax, domain.loadMax);
    for (int i = 0; i < kGridPoints; ++i) {
        std::vector<Point> row;
        for (double load : grid.loads) row.push_back({grid.slews[std::size_t(i)], load});
        const auto values = bench.measure(unit, row);
        for (int j = 0; j < kGridPoints; ++j)
            for (const auto& quantity : kQuantities) grid.values[quantity](i, j) = values[std::size_t(j)].at(quantity);
    }
    bench.finish();
    return grid;
}

GridVerdict compareGrid(const TruthGrid& grid, const std::string& deckKey,
                        const std::map<std::string, table::Table>& tables) {
    GridVerdict verdict;
    verdict.stale = grid.deckKey != deckKey;
    for (const auto& quantity : kQuantities) {
        const auto& table = tables.at(quantity);
        const auto& truth = grid.values.at(quantity);
        NodeError worst;
        worst.quantity = quantity;
        worst.ratio = -1;
        for (std::size_t i = 0; i < grid.slews.size(); ++i)
            for (std::size_t j = 0; j < grid.loads.size(); ++j) {
                const double direct = truth(Eigen::Index(i), Eigen::Index(j));
                const double value = table.lookup(grid.slews[i], grid.loads[j]);
                double ratio = kProofBound.ratio(value, direct);
                if (!std::isfinite(ratio)) ratio = std::numeric_limits<double>::infinity();
                if (ratio > 1) ++verdict.nodesOver;
                if (ratio > worst.ratio) worst = {quantity, grid.slews[i], grid.loads[j], value, direct, ratio};
            }
        verdict.worst.push_back(worst);
    }
    return verdict;
}

NodeError worstNode(const GridVerdict& verdict) {
    if (verdict.worst.empty()) throw std::invalid_argument("grid comparison without a node");
    NodeError worst = verdict.worst.front();
    for (const auto& node : verdict.worst)
        if (node.ratio > worst.ratio) worst = node;
    return worst;
}

std::vector<GroupCheck> gridChecks(const std::string& root, const std::string& build, const std::string& kitName,
                                   const std::string& variant, const std::string& cornerName) {
    const auto kit = kit::load(root, kitName);
    const auto& corner = kit.corner(cornerName);
    const auto cells = kit::loadCells(root, kitName);
    const auto libraryFile = libraryPath(build, kitName, variant, cornerName);
    const auto library = liberty::read(libraryFile);
    const auto header = liberty::readHeader(library);

    std::vector<GroupCheck> checks;
    for (const auto& cell : cells) {
        if (std::find(cell.gridCorners.begin(), cell.gridCorners.end(), cornerName) == cell.gridCorners.end())
            continue;
        Bench bench(root, build, kit, variant, corner, cell, "check-grids");
        const auto* cellGroup = library.child("cell", cell.name);
        // a cell left out has no table, like an arc whose proof missed, and prove judges it
        const auto read = readCellModel({root, build, kitName, variant, cornerName, cell.name});
        const auto& model = read.model;
        auto missedProof = [&](const std::string& name) {
            if (!read.present) return true;
            for (const char* kind : {"arcs", "defaults"})
                for (const auto& arc : model.at(kind))
                    if (arc.at("name") == name) return !arc.at("passed").get<bool>();
            return false;
        };

        // Read every unit's grid
        std::map<std::string, TruthGrid> grids;
        for (const auto& unit : gridUnits(cell)) {
            const auto path = gridPath(root, kitName, variant, cornerName, cell.name, unit.label());
            GroupCheck unreadable;
            unreadable.cell = cell.name;
            unreadable.name = unit.label();
            try {
                grids[unit.label()] = readTruthGrid(path);
            } catch (const std::exception& error) {
                unreadable.kind = GridProblem::unreadable;
                unreadable.problem = error.what();
                checks.push_back(unreadable);
                continue;
            }
            const auto& grid = grids[unit.label()];
            if (grid.kit != kitName || grid.variant != variant || grid.corner != cornerName || grid.cell != cell.name ||
                grid.unit != unit.label()) {
                unreadable.kind = GridProblem::foreign;
                unreadable.problem = path + ": made for " + grid.kit + " " + grid.variant + " " + grid.corner + " " +
                                     grid.cell + " " + grid.unit;
                checks.push_back(unreadable);
                grids.erase(unit.label());
            }
        }

        // Units and defaults with grids
        struct Target {
            std::string name, output, pin, type, sense, when;
            std::vector<std::string> states;
        };
        std::vector<Target> targets;
        std::map<std::string, Target> defaults;
        for (const auto& unit : cellUnits(cell)) {
            const std::string sense = unit.sense(), type = unit.timingType();
            if (grids.count(unit.label()))
                targets.push_back(
                    {unit.label(), unit.output, unit.state.pin, type, sense, unit.when(), {unit.label()}});
            auto& group = defaults[unit.output + "/" + unit.state.pin + "/" + type + "/" + sense];
            group.name = unit.defaultName();
            group.output = unit.output;
            group.pin = unit.state.pin;
            group.type = type;
            group.sense = sense;
            group.states.push_back(unit.label());
        }
        for (const auto& [key, group] : defaults) {
            bool all = true;
            for (const auto& state : group.states) all = all && grids.count(state);
            if (all) targets.push_back(group);
        }

        for (const auto& target : targets) {
            GroupCheck check;
            check.cell = cell.name;
            check.name = target.name;
            const auto* timing =
                cellGroup ? findTiming(*cellGroup, target.output, target.pin, target.type, target.sense, target.when) : nullptr;
            if (!timing) {
                check.missedProof = missedProof(target.name);
                if (!check.missedProof) {
                    check.kind = GridProblem::noTable;
                    check.problem = "has a grid but no table in " + libraryFile;
                }
                checks.push_back(check);
                continue;
            }
            std::map<std::string, table::Table> written;
            for (const auto& quantity : kQuantities) {
                const auto groups = timing->children(quantity);
                if (groups.empty()) throw liberty::ParseError(cell.name + " " + target.name + ": no " + quantity + " table");
                written[quantity] = liberty::readTable(*groups.front(), header, true);
            }

            // Slowest side state per node
            TruthGrid truth = grids.at(target.states.front());
            for (const auto& state : target.states)
                for (const auto& quantity : kQuantities)
                    truth.values[quantity] = truth.values[quantity].cwiseMax(grids.at(state).values.at(quantity));

            check.verdict = compareGrid(truth, bench.deckKey(), written);
            check.checked = true;
            if (check.verdict.stale) {
                check.kind = GridProblem::stale;
                check.problem = "stale grid, made with deck " + truth.deckKey.substr(0, 12) + " where the deck is now " +
                                bench.deckKey().substr(0, 12) + "; run make grids";
            }
            checks.push_back(check);
        }
        bench.finish();
    }
    return checks;
}

std::string describeNode(const NodeError& node) {
    char text[160];
    std::snprintf(text, sizeof text, "%.2f%% (%.2f ps, %.2f of the bound) at %.4g ns, %.4g fF",
                  100 * std::fabs(node.table - node.direct) / std::fabs(node.direct),
                  1e12 * std::fabs(node.table - node.direct), node.ratio, node.slew * 1e9, node.load * 1e15);
    return text;
}

int checkGrids(const std::string& root, const std::string& build, const std::string& kitName,
               const std::string& variant, const std::string& cornerName, std::ostream& out) {
    int failures = 0;
    int tables = 0;
    for (const auto& check : gridChecks(root, build, kitName, variant, cornerName)) {
        const std::string label = check.cell + " " + check.name;
        if (!check.problem.empty()) {
            ++failures;
            out << "MISS     " << label << ": " << check.problem << "\n";
            continue;
        }
        // A left-out arc has no table to check here. prove fails it unless
        // signoff/pending lists it with its error.
        if (check.missedProof) {
            out << "unwritten " << label << ": missed its proof, so it has no table to check\n";
            continue;
        }
        ++tables;
        for (const auto& worst : check.verdict.worst) {
            const bool over = worst.ratio > 1;
            failures += over;
            out << (over ? "MISS     " : "grid     ") << label << " " << worst.quantity << " worst "
                << describeNode(worst) << "\n";
        }
        if (check.verdict.nodesOver) out << "         " << label << ": " << check.verdict.nodesOver << " nodes over the bound\n";
    }
    if (tables == 0) {
        ++failures;
        out << "MISS     " << kitName << "/" << variant << "/" << cornerName << ": no grid was checked\n";
    }
    out << (failures ? "GRIDS FAIL " : "GRIDS PASS ") << kitName << "/" << variant << "/" << cornerName << ": " << tables
        << " timing groups against their grids, " << failures << " failures\n";
    return failures;
}

}  // namespace adapt::job
