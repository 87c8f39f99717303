#include "job/sidebyside.h"

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "job/characterise.h"
#include "job/prior.h"
#include "spice/deck.h"

namespace adapt::job {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

constexpr const char* kConvergenceNote =
    "the half-step and tight runs of the job's convergence check are run on neither side";

double clock() {
    using namespace std::chrono;
    return duration<double>(steady_clock::now().time_since_epoch()).count();
}

json nodeJson(const NodeError& node) {
    return {{"ratio", node.ratio}, {"quantity", node.quantity}, {"slew", node.slew},
            {"load", node.load},   {"table", node.table},       {"direct", node.direct}};
}

json sideJson(const Side& side) {
    return {{"transients", side.transients},
            {"cached", side.cached},
            {"simulation_s", side.simulationSeconds},
            {"model_load_s", side.modelLoadSeconds},
            {"wall_s", side.wallSeconds},
            {"worst", nodeJson(side.worst)},
            {"nodes_over", side.nodesOver},
            {"nodes", side.nodes}};
}

std::string sideLine(const Side& side) {
    char figures[160];
    std::snprintf(figures, sizeof figures, "%d transients, %.1f s simulation (model load %.1f s apart), %.1f s wall",
                  side.transients, side.simulationSeconds, side.modelLoadSeconds, side.wallSeconds);
    return std::string(figures) + "\n    worst " + side.worst.quantity + " " + describeNode(side.worst) + ", " +
           std::to_string(side.nodesOver) + " of " + std::to_string(side.nodes) + " table nodes over the bound\n";
}

}  // namespace

std::map<std::string, table::Table> kitGridTables(const liberty::CellIndex& index, const std::vector<Values>& values) {
    table::checkIndex(index.slew, "slew index");
    table::checkIndex(index.load, "load index");
    if (values.size() != index.slew.size() * index.load.size())
        throw std::invalid_argument("kit grid of " + std::to_string(index.slew.size()) + " by " +
                                    std::to_string(index.load.size()) + " has " + std::to_string(values.size()) +
                                    " values");
    std::map<std::string, table::Table> tables;
    for (const auto& quantity : kQuantities) {
        table::Table table;
        table.index1 = index.slew;
        table.index2 = index.load;
        table.values.resize(Eigen::Index(index.slew.size()), Eigen::Index(index.load.size()));
        for (std::size_t i = 0; i < index.slew.size(); ++i)
            for (std::size_t j = 0; j < index.load.size(); ++j) {
                const auto& point = values[i * index.load.size() + j];
                const auto found = point.find(quantity);
                if (found == point.end())
                    throw std::invalid_argument("kit grid value at slew " + spice::number(index.slew[i]) + " load " +
                                                spice::number(index.load[j]) + " has no " + quantity);
                table.values(Eigen::Index(i), Eigen::Index(j)) = found->second;
            }
        tables[quantity] = table;
    }
    return tables;
}

Side gridSide(const TruthGrid& grid, const std::string& deckKey, const std::map<std::string, table::Table>& tables,
              const Counters& counters, double wallSeconds) {
    const auto verdict = compareGrid(grid, deckKey, tables);
    if (verdict.stale) throw std::runtime_error("dense grid made with another deck");
    Side side;
    side.transients = counters.transients;
    side.cached = counters.cached;
    side.simulationSeconds = counters.simulationSeconds;
    side.modelLoadSeconds = counters.modelLoadSeconds;
    side.wallSeconds = wallSeconds;
    side.worst = worstNode(verdict);
    side.nodesOver = verdict.nodesOver;
    side.nodes = int(grid.slews.size() * grid.loads.size() * kQuantities.size());
    return side;
}

std::string sideFolder(const SideBySideRequest& request, const std::string& side) {
    return (fs::path(request.build) / "bench" / request.kit / request.corner / request.cell / unitSlug(request.unit) /
            side)
        .string();
}

SideBySide runSideBySide(const SideBySideRequest& request) {
    const auto kit = kit::load(request.root, request.kit);
    const auto& corner = kit.corner(request.corner);
    const auto cells = kit::loadCells(request.root, request.kit);
    const auto& cell = kit::findCell(cells, request.cell);
    const Unit unit = findUnit(cell, request.unit);
    const auto domain = cellDomain(kit, corner.name, cell);

    // Grid before any run
    SideBySide out;
    out.kit = request.kit;
    out.corner = corner.name;
    out.cell = cell.name;
    out.unit = unit.label();
    out.grid = gridPath(request.root, request.kit, "plain", corner.name, cell.name, unit.label());
    const auto grid = readTruthGrid(out.grid);
    if (grid.kit != request.kit || grid.variant != "plain" || grid.corner != corner.name || grid.cell != cell.name ||
        grid.unit != unit.label())
        throw std::runtime_error(out.grid + ": made for " + grid.kit + " " + grid.variant + " " + grid.corner + " " +
                                 grid.cell + " " + grid.unit);

    // Emptied first, so that no cache answers either side
    const auto kitFolder = sideFolder(request, "kit_grid");
    const auto jobFolder = sideFolder(request, "job");
    fs::remove_all(fs::path(kitFolder).parent_path());
    Bench kitBench(request.root, kitFolder, kit, "plain", corner, cell, "bench");
    Bench jobBench(request.root, jobFolder, kit, "plain", corner, cell, "bench");
    if (kitBench.deckKey() != jobBench.deckKey())
        throw std::logic_error("the two sides of the bench have different deck keys");
    out.deckKey = kitBench.deckKey();
    if (grid.deckKey != out.deckKey)
        throw std::runtime_error(out.grid + ": stale grid, made with deck " + grid.deckKey.substr(0, 12) +
                                 " where the deck is now " + out.deckKey.substr(0, 12) + "; run make grids");
    const Job job{request.root, request.build, request.kit, "plain", corner.name, cell.name};
    const auto anchor = jobAnchor(job, kit, cell);

    // Kit grid, slew-major
    out.indexSlews = domain.index.slew.size();
    out.indexLoads = domain.index.load.size();
    double start = clock();
    kitBench.calibrate(unit, domain.domain.slewMax, domain.domain.loadMax);
    std::vector<Point> points;
    for (double slew : domain.index.slew)
        for (double load : domain.index.load) points.push_back({slew, load});
    const auto kitTables = kitGridTables(domain.index, kitBench.measure(unit, points));
    kitBench.finish();
    out.kitGrid = gridSide(grid, out.deckKey, kitTables, kitBench.counters(), clock() - start);

    // The job's loop on this unit alone
    start = clock();
    const auto run = characteriseUnit(job, jobBench, domain, unit, anchor ? &*anchor : nullptr, false);
    jobBench.finish();
    out.job = gridSide(grid, out.deckKey, run.tables, jobBench.counters(), clock() - start);
    out.prior = run.prior;
    out.samples = run.samples;
    out.refits = run.refits;
    out.proofPassed = run.passed;
    out.proofReason = run.reason;
    return out;
}

json sideBySideJson(const SideBySide& bench) {
    json out;
    out["kit"] = bench.kit;
    out["corner"] = bench.corner;
    out["cell"] = bench.cell;
    out["unit"] = bench.unit;
    out["deck_key"] = bench.deckKey;
    out["grid"] = bench.grid;
    out["index"] = {{"slew", bench.indexSlews}, {"load", bench.indexLoads}};
    out["convergence_runs"] = kConvergenceNote;
    out["kit_grid"] = sideJson(bench.kitGrid);
    out["job"] = sideJson(bench.job);
    out["job"]["prior"] = bench.prior;
    out["job"]["samples"] = bench.samples;
    out["job"]["refits"] = bench.refits;
    out["job"]["proof_passed"] = bench.proofPassed;
    out["job"]["proof_reason"] = bench.proofReason;
    return out;
}

void writeSideBySide(const std::string& path, const SideBySide& bench) {
    if (fs::path(path).has_parent_path()) fs::create_directories(fs::path(path).parent_path());
    const auto temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        file << sideBySideJson(bench).dump(1) << "\n";
        if (!file) throw std::runtime_error("cannot write " + temporary);
    }
    fs::rename(temporary, path);
}

std::string sideBySideSummary(const SideBySide& bench) {
    std::ostringstream out;
    out << "bench " << bench.kit << " " << bench.corner << " " << bench.cell << " " << bench.unit << ", deck "
        << bench.deckKey.substr(0, 12) << ", against " << bench.grid << "\n";
    out << "kit grid " << bench.indexSlews << " by " << bench.indexLoads << ": " << sideLine(bench.kitGrid);
    out << "job, prior " << bench.prior << ", " << bench.samples << " samples, " << bench.refits << " refits, proof "
        << (bench.proofPassed ? "passed" : "missed (" + bench.proofReason + "), so the arc is not written") << ": "
        << sideLine(bench.job);
    out << "convergence runs: " << kConvergenceNote << "\n";
    return out.str();
}

}  // namespace adapt::job
