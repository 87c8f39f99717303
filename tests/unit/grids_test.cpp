#include "job/grids.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace adapt::job;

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

// A 2 by 2 table on the grid's end points whose four corners all differ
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

std::string changedCopy(const fs::path& source, const std::function<void(std::vector<std::string>&)>& change) {
    std::ifstream in(source);
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    change(lines);
    const auto path = fs::path(::testing::TempDir()) / "grids_test_changed.csv";
    std::ofstream out(path);
    for (const auto& line : lines) out << line << "\n";
    return path.string();
}

}  // namespace

TEST(GridFiles, EveryCommittedGridReadsAndNamesItsUnit) {
    // exactly the grids the cell descriptions ask for
    std::vector<fs::path> described;
    for (const char* kit : {"sky130hd", "ihp-sg13g2"})
        for (const auto& cell : adapt::kit::loadCells(root, kit))
            for (const auto& corner : cell.gridCorners)
                for (const auto& unit : gridUnits(cell)) described.push_back(gridPath(root, kit, corner, cell.name, unit.label()));
    std::sort(described.begin(), described.end());
    const auto files = committedGrids();
    EXPECT_EQ(files, described);
    for (const auto& file : files) {
        const auto grid = readTruthGrid(file.string());
        EXPECT_TRUE(std::regex_match(grid.deckKey, std::regex("[0-9a-f]{64}"))) << file;
        EXPECT_EQ(file.string(), gridPath(root, grid.kit, grid.corner, grid.cell, grid.unit)) << file;
        EXPECT_EQ(grid.slews.size(), 17u);
        EXPECT_EQ(grid.loads.size(), 17u);
    }
}

TEST(GridFiles, WriteThenReadKeepsFourDigits) {
    const auto path = (fs::path(::testing::TempDir()) / "grids_test_plane.csv").string();
    const auto grid = plane();
    writeTruthGrid(path, grid);
    const auto back = readTruthGrid(path);
    EXPECT_EQ(back.deckKey, key);
    EXPECT_EQ(back.unit, "A>Y");
    for (int i = 0; i < kGridPoints; ++i) {
        EXPECT_NEAR(back.slews[std::size_t(i)], grid.slews[std::size_t(i)], 5e-6 * grid.slews[std::size_t(i)]);
        EXPECT_NEAR(back.values.at("cell_fall")(i, 3), grid.values.at("cell_fall")(i, 3),
                    5e-4 * grid.values.at("cell_fall")(i, 3));
    }
    fs::remove(path);
}

TEST(GridFiles, MissingOrGarbledFilesFail) {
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
        const auto path = changedCopy(source, changes[k]);
        EXPECT_THROW(readTruthGrid(path), std::runtime_error) << "change " << k;
    }
    EXPECT_NO_THROW(readTruthGrid(changedCopy(source, [](auto&) {})));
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
    // errors of 3% and 4% at two corners, swapped between the two runs
    const auto grid = plane();
    const auto first = compareGrid(grid, key, tables(1.03 * 112 * ps, 310 * ps, 1102 * ps, 1.04 * 1300 * ps));
    const auto second = compareGrid(grid, key, tables(1.04 * 112 * ps, 310 * ps, 1102 * ps, 1.03 * 1300 * ps));
    EXPECT_NEAR(first.worst.front().ratio, 0.8, 1e-9);
    EXPECT_DOUBLE_EQ(first.worst.front().slew, 1000 * ps);
    EXPECT_NEAR(second.worst.front().ratio, 0.8, 1e-9);
    EXPECT_DOUBLE_EQ(second.worst.front().slew, 10 * ps);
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
