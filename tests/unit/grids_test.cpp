#include "job/grids.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <regex>
#include <string>
#include <vector>

#include "job/library.h"
#include "scratch.h"

namespace fs = std::filesystem;
using namespace adapt::job;
using adapt::test::ScratchFolder;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
const std::string root = ADAPT_SOURCE_DIR;
const std::string key(64, 'a');

std::vector<fs::path> committedGrids() {
    std::vector<fs::path> files;
    for (const auto& entry : fs::recursive_directory_iterator(fs::path(root) / "tests" / "cases" / "model"))
        if (entry.path().extension() == ".csv") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    return files;
}

// 10 ps to 1 ns and 1 fF to 100 fF, every quantity 100 ps + slew + 2 ps/fF load
TruthGrid plane() {
    TruthGrid grid;
    grid.deckKey = key;
    grid.kit = "nokit";
    grid.corner = "tt";
    grid.cell = "inv";
    grid.unit = "A>Y";
    for (int i = 0; i < kGridPoints; ++i) {
        grid.slews.push_back(10 * ps * std::pow(100.0, i / 16.0));
        grid.loads.push_back(1 * fF * std::pow(100.0, i / 16.0));
    }
    for (const auto& quantity : kQuantities) {
        Eigen::MatrixXd values(kGridPoints, kGridPoints);
        for (int i = 0; i < kGridPoints; ++i)
            for (int j = 0; j < kGridPoints; ++j)
                values(i, j) = 100 * ps + grid.slews[std::size_t(i)] + 2 * ps * grid.loads[std::size_t(j)] / fF;
        grid.values[quantity] = values;
    }
    return grid;
}

// 2 by 2, distinct corners
std::map<std::string, adapt::table::Table> tables(double c11, double c12, double c21, double c22) {
    adapt::table::Table table;
    table.index1 = {10 * ps, 1000 * ps};
    table.index2 = {1 * fF, 100 * fF};
    table.values.resize(2, 2);
    table.values << c11, c12, c21, c22;
    std::map<std::string, adapt::table::Table> out;
    for (const auto& quantity : kQuantities) out[quantity] = table;
    return out;
}

std::string changedCopy(const fs::path& source, const std::function<void(std::vector<std::string>&)>& change,
                        const fs::path& folder) {
    std::ifstream in(source);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    change(lines);
    const auto path = folder / "changed.csv";
    std::ofstream out(path);
    for (const auto& line : lines) out << line << "\n";
    return path.string();
}

}  // namespace

TEST(GridFiles, EveryCommittedGridReadsAndNamesItsUnit) {
    // grids the cells ask for
    std::vector<fs::path> described;
    for (const char* kit : {"sky130hd", "ihp-sg13g2"})
        for (const auto& cell : adapt::kit::loadCells(root, kit))
            for (const auto& corner : cell.gridCorners)
                for (const auto& unit : gridUnits(cell))
                    described.push_back(gridPath(root, kit, "plain", corner, cell.name, unit.label()));
    std::sort(described.begin(), described.end());
    const auto files = committedGrids();
    EXPECT_EQ(files, described);
    for (const auto& file : files) {
        const auto grid = readTruthGrid(file.string());
        EXPECT_TRUE(std::regex_match(grid.deckKey, std::regex("[0-9a-f]{64}"))) << file;
        EXPECT_EQ(grid.variant, "plain") << file;
        EXPECT_EQ(file.string(), gridPath(root, grid.kit, grid.variant, grid.corner, grid.cell, grid.unit)) << file;
        EXPECT_EQ(grid.slews.size(), 17u);
        EXPECT_EQ(grid.loads.size(), 17u);
    }
}

TEST(GridFiles, VariantsHaveTheirOwnPaths) {
    const auto plain = gridPath(root, "sky130hd", "plain", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "A@!B>X");
    const auto extracted = gridPath(root, "sky130hd", "extracted", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "A@!B>X");
    EXPECT_NE(plain, extracted);
    EXPECT_EQ(plain, root + "/tests/cases/model/sky130hd/plain/tt_025C_1v80/sky130_fd_sc_hd__xor2_1/A_at_notB_to_X.csv");
    EXPECT_EQ(extracted,
              root + "/tests/cases/model/sky130hd/extracted/tt_025C_1v80/sky130_fd_sc_hd__xor2_1/A_at_notB_to_X.csv");
}

TEST(GridFiles, FirstLineNamesTheVariantOrNone) {
    const ScratchFolder scratch;
    const auto source = committedGrids().front();
    EXPECT_EQ(readTruthGrid(source.string()).variant, "plain");
    const std::string plain = " --variant plain";
    const auto none = changedCopy(
        source, [&](auto& lines) { lines[0].erase(lines[0].find(plain), plain.size()); }, scratch.path());
    EXPECT_EQ(readTruthGrid(none).variant, "plain");
    const auto named = changedCopy(
        source, [&](auto& lines) { lines[0].replace(lines[0].find(plain), plain.size(), " --variant extracted"); },
        scratch.path());
    EXPECT_EQ(readTruthGrid(named).variant, "extracted");

    // empty, misplaced or doubled variant
    const std::vector<std::function<void(std::vector<std::string>&)>> changes{
        [&](auto& lines) { lines[0].replace(lines[0].find(plain), plain.size(), " --variant "); },
        [&](auto& lines) {
            lines[0].erase(lines[0].find(plain), plain.size());
            lines[0].replace(lines[0].find(" --cell "), 1, " --variant extracted ");
        },
        [&](auto& lines) { lines[0].replace(lines[0].find(plain), plain.size(), plain + plain); }};
    for (std::size_t k = 0; k < changes.size(); ++k)
        EXPECT_THROW(readTruthGrid(changedCopy(source, changes[k], scratch.path())), std::runtime_error)
            << "change " << k;
}

TEST(GridFiles, WriteThenReadKeepsFourDigits) {
    const ScratchFolder scratch;
    const auto path = (scratch / "plane.csv").string();
    auto grid = plane();
    grid.variant = "extracted";
    writeTruthGrid(path, grid);
    {
        std::ifstream in(path);
        std::string first;
        std::getline(in, first);
        EXPECT_NE(first.find("adapttables grid --kit nokit --variant extracted --corner tt --cell inv"), std::string::npos)
            << first;
    }
    const auto back = readTruthGrid(path);
    EXPECT_EQ(back.deckKey, key);
    EXPECT_EQ(back.variant, "extracted");
    EXPECT_EQ(back.unit, "A>Y");
    for (int i = 0; i < kGridPoints; ++i) {
        EXPECT_NEAR(back.slews[std::size_t(i)], grid.slews[std::size_t(i)], 5e-6 * grid.slews[std::size_t(i)]);
        EXPECT_NEAR(back.values.at("cell_fall")(i, 3), grid.values.at("cell_fall")(i, 3),
                    5e-4 * grid.values.at("cell_fall")(i, 3));
    }
}

TEST(GridFiles, MissingOrGarbledFilesFail) {
    const ScratchFolder scratch;
    EXPECT_THROW(readTruthGrid(root + "/tests/cases/model/nokit/grid.csv"), std::runtime_error);

    const auto source = committedGrids().front();
    const std::vector<std::function<void(std::vector<std::string>&)>> changes{
        [](auto& lines) { lines[0] = "# generated somewhere"; },                             // no key or command
        [](auto& lines) { lines[0].replace(7, 1, "x"); },                                    // key not hex
        [](auto& lines) { lines.erase(lines.begin()); },                                     // first line missing
        [](auto& lines) { lines[1] = "slew_s,load_f,cell_fall_s,rise_transition_s,cell_rise_s,fall_transition_s"; },
        [](auto& lines) { lines[2].back() = 'x'; },                                          // value turned into text
        [](auto& lines) { lines[6] = lines[6].substr(0, lines[6].rfind(',') + 1) + "nan"; },  // value not a number
        [](auto& lines) { lines[2] = lines[2].substr(0, lines[2].rfind(',')); },             // field missing
        [](auto& lines) { lines[2] += ",1e-12"; },                                           // field extra
        [](auto& lines) { lines[5].replace(lines[5].rfind(','), 1, ",,"); },                 // field empty
        [](auto& lines) { lines[4] += ","; },                                                // trailing comma
        [](auto& lines) { lines.pop_back(); },                                               // row missing
        [](auto& lines) { std::swap(lines[3], lines[4]); },                                  // rows out of order
        [](auto& lines) { lines.push_back(lines.back()); }};                                 // row extra
    for (std::size_t k = 0; k < changes.size(); ++k) {
        const auto path = changedCopy(source, changes[k], scratch.path());
        EXPECT_THROW(readTruthGrid(path), std::runtime_error) << "change " << k;
    }
    EXPECT_NO_THROW(readTruthGrid(changedCopy(source, [](auto&) {}, scratch.path())));
}

TEST(GridCompare, WrongKeyIsStale) {
    const auto grid = plane();
    const auto exact = tables(112 * ps, 310 * ps, 1102 * ps, 1300 * ps);
    EXPECT_FALSE(compareGrid(grid, key, exact).stale);
    EXPECT_TRUE(compareGrid(grid, std::string(63, 'a') + "b", exact).stale);
}

TEST(GridCompare, NodeOnATableIndexReadsItsEntry) {
    // The plane is linear in slew and load, not in their logs, so the corners
    // 112, 310, 1102 and 1300 ps reproduce it at every node.
    auto grid = plane();
    const auto verdict = compareGrid(grid, key, tables(112 * ps, 310 * ps, 1102 * ps, 1300 * ps));
    EXPECT_EQ(verdict.nodesOver, 0);
    for (const auto& worst : verdict.worst) EXPECT_LT(worst.ratio, 1e-9);

    // The grid's first and last nodes lie on the table's indices, so a table
    // corner 4% high is read as exactly that at (10 ps, 100 fF), 0.8 of the bound
    const auto high = compareGrid(grid, key, tables(112 * ps, 1.04 * 310 * ps, 1102 * ps, 1300 * ps));
    EXPECT_NEAR(high.worst.front().ratio, 0.8, 1e-9);
    EXPECT_DOUBLE_EQ(high.worst.front().slew, 10 * ps);
    EXPECT_DOUBLE_EQ(high.worst.front().load, 100 * fF);
    EXPECT_EQ(high.nodesOver, 0);
}

TEST(GridCompare, JustPastTheBoundFails) {
    // the whole plane 4.99% high passes, 5.1% high puts every node over (1.02 of the bound)
    const auto grid = plane();
    auto scaled = [](double factor) { return tables(factor * 112 * ps, factor * 310 * ps, factor * 1102 * ps, factor * 1300 * ps); };
    EXPECT_EQ(compareGrid(grid, key, scaled(1.0499)).nodesOver, 0);
    const auto over = compareGrid(grid, key, scaled(1.051));
    EXPECT_EQ(over.nodesOver, 4 * kGridPoints * kGridPoints);
    EXPECT_NEAR(over.worst.front().ratio, 1.02, 1e-9);
}

TEST(GridCompare, WorstNodeInEitherOrder) {
    // 3% and 4%, then swapped
    const auto grid = plane();
    const auto first = compareGrid(grid, key, tables(1.03 * 112 * ps, 310 * ps, 1102 * ps, 1.04 * 1300 * ps));
    const auto second = compareGrid(grid, key, tables(1.04 * 112 * ps, 310 * ps, 1102 * ps, 1.03 * 1300 * ps));
    EXPECT_NEAR(first.worst.front().ratio, 0.8, 1e-9);
    EXPECT_DOUBLE_EQ(first.worst.front().slew, 1000 * ps);
    EXPECT_NEAR(second.worst.front().ratio, 0.8, 1e-9);
    EXPECT_DOUBLE_EQ(second.worst.front().slew, 10 * ps);
}

TEST(GridCompare, WorstNodeOverTheTablesInBothOrdersFirstOfEquals) {
    GridVerdict verdict;
    for (double ratio : {0.3, 0.7, 0.7, 0.5}) {
        NodeError node;
        node.quantity = kQuantities[verdict.worst.size()];
        node.ratio = ratio;
        verdict.worst.push_back(node);
    }
    EXPECT_EQ(worstNode(verdict).quantity, "rise_transition");
    std::reverse(verdict.worst.begin(), verdict.worst.end());
    EXPECT_EQ(worstNode(verdict).quantity, "cell_fall");
    verdict.worst.clear();
    EXPECT_THROW(worstNode(verdict), std::invalid_argument);
}

TEST(GridUnits, EveryUnitOrTheFirstOfEachPin) {
    adapt::kit::Cell cell;
    cell.name = "xor2";
    cell.inputs = {"A", "B"};
    cell.outputs = {"X"};
    cell.functions["X"] = "(A^B)";
    EXPECT_EQ(gridUnits(cell).size(), 2u);
    EXPECT_EQ(gridUnits(cell)[1].label(), "B@!A>X");
    cell.gridEveryUnit = true;
    EXPECT_EQ(gridUnits(cell).size(), 4u);
    EXPECT_EQ(unitSlug("A@!B>X"), "A_at_notB_to_X");
    EXPECT_THROW(unitSlug("A B"), std::runtime_error);
}

namespace {

// Scratch project of xor2_1
struct CheckFolders {
    const ScratchFolder scratch;
    fs::path root, build, grids, library;
    const std::string corner = "ss_125C_1v62";
    const std::string cell = "sky130_fd_sc_hd__xor2_1";

    CheckFolders() {
        root = scratch / "root";
        build = scratch / "build";
        fs::create_directories(root / "tests" / "cases");
        for (const char* folder : {"kits", "decks"})
            fs::create_directory_symlink(fs::path(ADAPT_SOURCE_DIR) / folder, root / folder);
        fs::create_directory_symlink(fs::path(ADAPT_SOURCE_DIR) / "tests" / "cases" / "grids" / "cells", root / "cells");
        grids = root / "tests" / "cases" / "model" / "sky130hd" / "plain" / corner / cell;
        fs::create_directories(grids);
        fs::copy(fs::path(ADAPT_SOURCE_DIR) / "tests" / "cases" / "model" / "sky130hd" / "plain" / corner / cell, grids);
        library = libraryPath(build.string(), "sky130hd", "plain", corner);
        fs::create_directories(fs::path(library).parent_path());
        fs::copy_file(fs::path(ADAPT_SOURCE_DIR) / "liberty" / "sky130hd" / (corner + ".lib"), library);
        writeModel(true);
    }

    void writeModel(bool passed) const {
        nlohmann::json model;
        for (const char* name : {"A@!B>X", "A@B>X", "B@!A>X", "B@A>X"})
            model["arcs"].push_back({{"name", name}, {"passed", passed}});
        for (const char* name : {"A~pos>X", "A~neg>X", "B~pos>X", "B~neg>X"})
            model["defaults"].push_back({{"name", name}, {"passed", passed}});
        const auto path = modelPath({root.string(), build.string(), "sky130hd", "plain", corner, cell});
        fs::create_directories(fs::path(path).parent_path());
        std::ofstream(path) << model.dump();
    }

    std::map<std::string, GroupCheck> checks() const {
        std::map<std::string, GroupCheck> byName;
        for (const auto& check : gridChecks(root.string(), build.string(), "sky130hd", "plain", corner))
            byName[check.name] = check;
        return byName;
    }

    void changeGrid(const std::string& file, const std::function<void(std::vector<std::string>&)>& change) const {
        const auto changed = changedCopy(grids / file, change, scratch.path());
        fs::copy_file(changed, grids / file, fs::copy_options::overwrite_existing);
        fs::remove(changed);
    }
};

}  // namespace

TEST(GridChecks, EachProblemHasItsKind) {
    const CheckFolders folders;
    auto checks = folders.checks();
    ASSERT_EQ(checks.size(), 8u);
    for (const auto& [name, check] : checks) {
        EXPECT_EQ(check.kind, GridProblem::none) << name << ": " << check.problem;
        EXPECT_TRUE(check.checked) << name;
    }

    // stale, garbled and foreign grids
    folders.changeGrid("A_at_notB_to_X.csv", [](auto& lines) { lines[0][7] = lines[0][7] == '0' ? '1' : '0'; });
    folders.changeGrid("B_at_A_to_X.csv", [](auto& lines) { lines[10].back() = 'x'; });
    fs::copy_file(folders.grids / "A_at_B_to_X.csv", folders.grids / "B_at_notA_to_X.csv",
                  fs::copy_options::overwrite_existing);
    checks = folders.checks();
    EXPECT_EQ(checks.at("A@!B>X").kind, GridProblem::stale);
    EXPECT_EQ(checks.at("A~pos>X").kind, GridProblem::stale);
    EXPECT_EQ(checks.at("B@A>X").kind, GridProblem::unreadable);
    EXPECT_EQ(checks.at("B@!A>X").kind, GridProblem::foreign);
    EXPECT_EQ(checks.at("A@B>X").kind, GridProblem::none);
    EXPECT_EQ(checks.count("B~neg>X"), 0u);
    EXPECT_EQ(checks.count("B~pos>X"), 0u);
    for (const auto& [name, check] : checks) EXPECT_EQ(check.kind == GridProblem::none, check.problem.empty()) << name;
}

TEST(GridChecks, GridOfAnotherVariantIsForeign) {
    const CheckFolders folders;
    folders.changeGrid("A_at_B_to_X.csv", [](auto& lines) {
        const std::string plain = "--variant plain";
        lines[0].replace(lines[0].find(plain), plain.size(), "--variant extracted");
    });
    const auto checks = folders.checks();
    EXPECT_EQ(checks.at("A@B>X").kind, GridProblem::foreign);
    EXPECT_NE(checks.at("A@B>X").problem.find("made for sky130hd extracted ss_125C_1v62"), std::string::npos)
        << checks.at("A@B>X").problem;
    EXPECT_EQ(checks.count("A~neg>X"), 0u);
    EXPECT_EQ(checks.at("A@!B>X").kind, GridProblem::none);
    EXPECT_EQ(checks.at("B~pos>X").kind, GridProblem::none);
}

TEST(GridChecks, MissingTableUnlessItsProofMissed) {
    const CheckFolders folders;
    std::string text;
    {
        std::ifstream in(folders.library);
        text.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }
    const std::string name = "cell (\"" + folders.cell + "\")";
    ASSERT_NE(text.find(name), std::string::npos);
    text.replace(text.find(name), name.size(), "cell (\"nocell\")");
    std::ofstream(folders.library) << text;

    for (const auto& [group, check] : folders.checks()) {
        EXPECT_EQ(check.kind, GridProblem::noTable) << group;
        EXPECT_FALSE(check.problem.empty()) << group;
    }
    folders.writeModel(false);
    for (const auto& [group, check] : folders.checks()) {
        EXPECT_EQ(check.kind, GridProblem::none) << group;
        EXPECT_TRUE(check.missedProof) << group;
    }
}

// a cell whose job failed is read like an arc whose proof missed, and prove judges it
TEST(GridChecks, CellLeftOutIsNotWrittenWhetherItsModelIsMissingOrGarbled) {
    const CheckFolders folders;
    std::string text;
    {
        std::ifstream in(folders.library);
        text.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }
    const std::string name = "cell (\"" + folders.cell + "\")";
    text.replace(text.find(name), name.size(), "cell (\"nocell\")");
    std::ofstream(folders.library) << text;

    const Job job{folders.root.string(), folders.build.string(), "sky130hd", "plain", folders.corner, folders.cell};
    recordFailure(job, "tight run missed");
    for (const auto& [group, check] : folders.checks()) {
        EXPECT_EQ(check.kind, GridProblem::none) << group;
        EXPECT_TRUE(check.missedProof) << group;
    }
    std::ofstream(modelPath(job)) << "{\"arcs\": [";
    for (const auto& [group, check] : folders.checks()) EXPECT_TRUE(check.missedProof) << group;
}
