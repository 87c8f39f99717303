#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>

#include "kit/kit.h"
#include "scratch.h"

using namespace adapt::kit;
using adapt::test::ScratchFolder;

namespace {
const std::string root = ADAPT_SOURCE_DIR;
}

TEST(Kit, UnknownKitFailsWithItsName) {
    try {
        load(root, "nokit");
        FAIL() << "nokit loaded";
    } catch (const KitError& error) {
        const std::string message = error.what();
        EXPECT_NE(message.find("unknown kit 'nokit'"), std::string::npos) << message;
        EXPECT_NE(message.find("sky130hd"), std::string::npos) << message;
        EXPECT_NE(message.find("ihp-sg13g2"), std::string::npos) << message;
    }
}

TEST(Kit, BothKitsLoadWithTheirCiCorners) {
    const auto sky = load(root, "sky130hd");
    EXPECT_EQ(sky.corner("tt_025C_1v80").vdd, 1.80);
    EXPECT_EQ(sky.corner("ss_125C_1v62").temp, 125);
    EXPECT_EQ(sky.sections.at("ss"), "ss");
    EXPECT_TRUE(sky.pgPins);
    EXPECT_EQ(sky.supplies.size(), 4u);

    const auto ihp = load(root, "ihp-sg13g2");
    EXPECT_EQ(ihp.corner("slow_1p08V_m40C").temp, -40);
    EXPECT_EQ(ihp.sections.at("tt"), "mos_tt");
    EXPECT_FALSE(ihp.pgPins);
    EXPECT_EQ(ihp.environment.at("PDK"), "ihp-sg13g2");
    EXPECT_THROW(ihp.corner("tt_025C_1v80"), KitError);
}

TEST(Kit, ShippedLibertyOrHeaderForIndex) {
    const auto ihp = load(root, "ihp-sg13g2");
    EXPECT_NE(ihp.indexLiberty("typ_1p20V_25C").find("typ_1p20V_25C"), std::string::npos);
    // no shipped slow_1p08V_m40C library
    EXPECT_EQ(ihp.indexLiberty("slow_1p08V_m40C"), ihp.headerLiberty);
}

TEST(Cells, DescriptionsParseAndNameOnlyInputs) {
    const auto cells = loadCells(root, "sky130hd");
    const auto& xor2 = findCell(cells, "sky130_fd_sc_hd__xor2_1");
    EXPECT_EQ(xor2.inputs, (std::vector<std::string>{"A", "B"}));
    ASSERT_EQ(xor2.extraLoads.size(), 2u);
    EXPECT_NEAR(xor2.extraLoads[1], 118.6e-15, 1e-20);
    EXPECT_THROW(findCell(cells, "sky130_fd_sc_hd__nand2_1"), KitError);
    EXPECT_THROW(loadCells(root, "nokit"), KitError);
}

TEST(Cells, PortsAndAreaFromTheKit) {
    const auto sky = load(root, "sky130hd");
    EXPECT_EQ(subcircuitPorts(sky.netlist, "sky130_fd_sc_hd__xor2_1"),
              (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"}));
    // SIZE 3.220 BY 2.720
    EXPECT_NEAR(lefArea(sky.lef, "sky130_fd_sc_hd__xor2_1"), 3.22 * 2.72, 1e-9);
    const auto ihp = load(root, "ihp-sg13g2");
    EXPECT_EQ(subcircuitPorts(ihp.netlist, "sg13g2_buf_8"), (std::vector<std::string>{"X", "A", "VDD", "VSS"}));
    EXPECT_NEAR(lefArea(ihp.lef, "sg13g2_xor2_1"), 3.84 * 3.78, 1e-9);
    EXPECT_THROW(subcircuitPorts(ihp.netlist, "sg13g2_nocell"), KitError);
    EXPECT_THROW(lefArea(ihp.lef, "sg13g2_nocell"), KitError);
}

TEST(Cells, GridCornersAndUnits) {
    const auto cells = loadCells(root, "sky130hd");
    const auto& xor2 = findCell(cells, "sky130_fd_sc_hd__xor2_1");
    EXPECT_EQ(xor2.gridCorners, (std::vector<std::string>{"tt_025C_1v80", "ss_125C_1v62"}));
    EXPECT_TRUE(xor2.gridEveryUnit);
}

TEST(Cells, FixedLeftOutFlagAndBadGridUnitsAreRefused) {
    const ScratchFolder folder;
    std::filesystem::create_directories(folder / "cells");
    const std::string head = "[[cell]]\nname = \"inv\"\ninputs = [\"A\"]\noutputs = [\"Y\"]\nfunction = { Y = \"!A\" }\n";
    for (const std::string extra : {"left_out = \"misses\"\n", "grid_units = \"some\"\n", "grids = \"tt\"\n"}) {
        std::ofstream(folder / "cells" / "nokit.toml") << head << extra;
        EXPECT_THROW(loadCells(folder.string(), "nokit"), KitError) << extra;
    }
    std::ofstream(folder / "cells" / "nokit.toml") << head;
    const auto plain = loadCells(folder.string(), "nokit");
    EXPECT_TRUE(plain.front().gridCorners.empty());
    EXPECT_FALSE(plain.front().gridEveryUnit);
}

// the sky130 kit file with one corner entry added at its end
TEST(Kit, CornerReltolIsTheDecksUnlessSetAndMustLieAtOrBelowIt) {
    const ScratchFolder folder;
    std::filesystem::create_directories(folder / "kits");
    std::ifstream in(root + "/kits/sky130hd.toml");
    const std::string kitText{std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
    auto withCorner = [&](const std::string& extra) {
        std::ofstream(folder / "kits" / "sky130hd.toml")
            << kitText << "\n[[corner]]\nname = \"tt_n40C_1v55\"\nprocess = \"tt\"\nvdd = 1.60\ntemp = -40\n"
            << "group = \"extra\"\n" << extra;
        return folder.string();
    };

    EXPECT_EQ(load(withCorner(""), "sky130hd").corner("tt_n40C_1v55").reltol, 1e-5);
    EXPECT_EQ(load(withCorner("reltol = 1e-6\n"), "sky130hd").corner("tt_n40C_1v55").reltol, 1e-6);
    EXPECT_EQ(load(withCorner("reltol = 1e-5\n"), "sky130hd").corner("tt_n40C_1v55").reltol, 1e-5);
    for (const std::string bad : {"reltol = 1.1e-5\n", "reltol = 0.0\n", "reltol = -1e-6\n", "reltol = \"1e-6\"\n"})
        EXPECT_THROW(load(withCorner(bad), "sky130hd"), KitError) << bad;
    std::ofstream(folder / "kits" / "sky130hd.toml")
        << kitText << "\n[[corner]]\nname = \"tt_025C_1v80\"\nprocess = \"tt\"\nvdd = 1.80\ntemp = 25\ngroup = \"extra\"\n";
    EXPECT_THROW(load(folder.string(), "sky130hd"), KitError);
}
