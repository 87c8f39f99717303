#include "job/sidebyside.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include "scratch.h"
#include "shared.h"

namespace fs = std::filesystem;
using namespace adapt::job;
using adapt::test::ScratchFolder;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;
const std::string root = ADAPT_SOURCE_DIR;

// 100 + 10 i^2 + 3 j^2 + i j ps, plus 1000 ps a quantity, so neither a
// transposed nor a swapped table reads the same
adapt::liberty::CellIndex kitIndex() {
    return {{10 * ps, 20 * ps, 40 * ps, 80 * ps, 160 * ps, 320 * ps, 640 * ps},
            {1 * fF, 2 * fF, 4 * fF, 8 * fF, 16 * fF, 32 * fF, 64 * fF}};
}

std::vector<Values> kitValues() {
    std::vector<Values> values;
    for (int i = 0; i < 7; ++i)
        for (int j = 0; j < 7; ++j) {
            Values point;
            for (std::size_t q = 0; q < kQuantities.size(); ++q)
                point[kQuantities[q]] = (100 + 10 * i * i + 3 * j * j + i * j + 1000 * double(q)) * ps;
            values.push_back(point);
        }
    return values;
}

using adapt::test::failure;

SideBySideRequest clkinv(const std::string& build) {
    return {root, build, "sky130hd", "ss_125C_1v62", "sky130_fd_sc_hd__clkinv_8", "A>Y"};
}

}  // namespace

TEST(KitGridTables, BilinearOffTheGridInBothAxes) {
    const auto tables = kitGridTables(kitIndex(), kitValues());
    ASSERT_EQ(tables.size(), 4u);

    // t1 = 0.25 between 20 and 40 ps, t2 = 0.75 between 2 and 4 fF, corners 114, 124, 145, 156:
    // 0.1875*114 + 0.5625*124 + 0.0625*145 + 0.1875*156 = 129.4375
    EXPECT_NEAR(tables.at("cell_rise").lookup(25 * ps, 3.5 * fF), 129.4375 * ps, 1e-9 * ps);
    EXPECT_NEAR(tables.at("fall_transition").lookup(25 * ps, 3.5 * fF), 3129.4375 * ps, 1e-9 * ps);
}

TEST(KitGridTables, BilinearInTheLastIntervalOfBothAxes) {
    const auto tables = kitGridTables(kitIndex(), kitValues());

    // t1 = 0.25 between 320 and 640 ps, t2 = 0.75 between 32 and 64 fF, corners 450, 488, 565, 604:
    // 0.1875*450 + 0.5625*488 + 0.0625*565 + 0.1875*604 = 507.4375
    EXPECT_NEAR(tables.at("cell_rise").lookup(400 * ps, 56 * fF), 507.4375 * ps, 1e-9 * ps);
    EXPECT_NEAR(tables.at("rise_transition").lookup(400 * ps, 56 * fF), 1507.4375 * ps, 1e-9 * ps);
    EXPECT_NEAR(tables.at("cell_fall").lookup(400 * ps, 56 * fF), 2507.4375 * ps, 1e-9 * ps);
}

TEST(KitGridTables, ValueCountOrQuantityMissingFails) {
    auto values = kitValues();
    values.pop_back();
    EXPECT_NE(failure([&] { kitGridTables(kitIndex(), values); }).find("has 48 values"), std::string::npos);

    values = kitValues();
    values[8].erase("cell_fall");
    EXPECT_NE(failure([&] { kitGridTables(kitIndex(), values); }).find("has no cell_fall"), std::string::npos);
}

// Each of these fails before a transient runs

TEST(SideBySide, UnitTheCellDoesNotHaveFailsNamingIt) {
    const ScratchFolder build;
    auto request = clkinv(build.string());
    request.unit = "B>Y";
    EXPECT_NE(failure([&] { runSideBySide(request); }).find("has no unit B>Y"), std::string::npos);
}

TEST(SideBySide, MissingGridFailsNamingIt) {
    const ScratchFolder build;
    auto request = clkinv(build.string());
    request.corner = "ss_100C_1v60";
    const auto grid = gridPath(root, "sky130hd", "plain", "ss_100C_1v60", "sky130_fd_sc_hd__clkinv_8", "A>Y");
    EXPECT_NE(failure([&] { runSideBySide(request); }).find("cannot read grid " + grid), std::string::npos);
}

TEST(SideBySide, MissingAnchorModelFailsNamingIt) {
    const ScratchFolder build;
    const auto anchor = (build / "sky130hd" / "plain" / "tt_025C_1v80" / "sky130_fd_sc_hd__clkinv_8" / "model.json");
    const auto message = failure([&] { runSideBySide(clkinv(build.string())); });
    EXPECT_NE(message.find("anchor model " + anchor.string() + " is missing"), std::string::npos) << message;
}

TEST(SideBySide, StaleGridFailsNamingIt) {
    // the project's kits, cells and decks with one grid made by another deck
    const ScratchFolder copy;
    for (const char* folder : {"kits", "cells", "decks"}) fs::create_directory_symlink(fs::path(root) / folder, copy / folder);
    const auto source = gridPath(root, "sky130hd", "plain", "ss_125C_1v62", "sky130_fd_sc_hd__clkinv_8", "A>Y");
    const auto stale = gridPath(copy.string(), "sky130hd", "plain", "ss_125C_1v62", "sky130_fd_sc_hd__clkinv_8", "A>Y");
    fs::create_directories(fs::path(stale).parent_path());
    {
        std::ifstream in(source);
        std::ofstream out(stale);
        std::string line;
        std::getline(in, line);
        out << "# deck " << std::string(64, '0') << line.substr(line.find(';')) << "\n" << in.rdbuf();
    }
    auto request = clkinv((copy / "build").string());
    request.root = copy.string();
    const auto message = failure([&] { runSideBySide(request); });
    EXPECT_NE(message.find(stale + ": stale grid, made with deck 000000000000"), std::string::npos) << message;
}
