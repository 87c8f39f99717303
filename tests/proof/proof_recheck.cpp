// Proof points recomputed outside adapttables
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <map>
#include <sstream>
#include <tuple>
#include <vector>

#include "job/grids.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "deck.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

using proof_deck::buildFolder;
using proof_deck::openDeck;
using proof_deck::runDeck;

struct Case {
    std::string kit, corner, cell, arc, quantity;
    std::string pin, output;
    bool inputRising;
    std::map<std::string, double> side;
};

// own deck and .meas
double secondSimulation(const Case& c, double slew, double load) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, c.kit);
    const auto& corner = kit.corner(c.corner);
    const auto cells = adapt::kit::loadCells(ADAPT_SOURCE_DIR, c.kit);
    const auto& cell = adapt::kit::findCell(cells, c.cell);
    const auto ports = adapt::kit::subcircuitPorts(kit.netlist, c.cell);

    const fs::path folder = fs::path(buildFolder()) / "recheck" / c.kit / c.cell;
    const double vdd = corner.vdd;
    const double ramp = slew / 0.6;   // 20% to 80%, derate 1 on both kits
    const double start = 100e-12;
    auto deck = openDeck(folder, "recheck.sp", "second simulation of one proof point", kit, corner);
    for (const auto& input : cell.inputs) {
        if (input == c.pin) {
            const double from = c.inputRising ? 0 : vdd, to = c.inputRising ? vdd : 0;
            deck << "v" << input << " " << input << " 0 pwl(0 " << from << " " << start << " " << from << " "
                 << start + ramp << " " << to << ")\n";
        } else {
            deck << "v" << input << " " << input << " 0 " << (c.side.at(input) ? vdd : 0.0) << "\n";
        }
    }
    deck << "xdut";
    for (const auto& port : ports) deck << " " << port;
    deck << " " << c.cell << "\n";
    deck << "cload " << c.output << " 0 " << load << "\n";
    const double stop = start + ramp + 40e-9;
    deck << ".tran " << ramp / 40 << " " << stop << " 0 " << ramp / 40 << "\n";
    const bool outputRising = c.quantity == "cell_rise" || c.quantity == "rise_transition";
    const char* inEdge = c.inputRising ? "rise" : "fall";
    const char* outEdge = outputRising ? "rise" : "fall";
    if (c.quantity == "cell_rise" || c.quantity == "cell_fall")
        deck << ".meas tran result trig v(" << c.pin << ") val=" << vdd / 2 << " " << inEdge << "=1 targ v("
             << c.output << ") val=" << vdd / 2 << " " << outEdge << "=1\n";
    else if (outputRising)
        deck << ".meas tran result trig v(" << c.output << ") val=" << 0.2 * vdd << " rise=1 targ v(" << c.output
             << ") val=" << 0.8 * vdd << " rise=1\n";
    else
        deck << ".meas tran result trig v(" << c.output << ") val=" << 0.8 * vdd << " fall=1 targ v(" << c.output
             << ") val=" << 0.2 * vdd << " fall=1\n";
    deck << ".end\n";
    deck.close();
    const auto found = runDeck(folder, "recheck.sp", kit);
    if (!found.count("result")) throw std::runtime_error("the second simulation printed no result");
    return found.at("result");
}

// interpolated in library units
double bilinearFromFourEntries(const Case& c, const std::string& libraryFile, double slew, double load) {
    const auto library = adapt::liberty::read(libraryFile);
    const auto header = adapt::liberty::readHeader(library);
    const auto* cell = library.child("cell", c.cell);
    if (!cell) throw std::runtime_error(c.cell + " is not in " + libraryFile);
    const adapt::liberty::Group* table = nullptr;
    for (const auto* timing : cell->child("pin", c.output)->children("timing")) {
        const auto* when = timing->attribute("when");
        const auto* related = timing->attribute("related_pin");
        std::string whenText = when ? when->values.at(0) : "";
        if (related->values.at(0) == c.pin && whenText == c.arc.substr(c.arc.find('@') + 1, c.arc.find('>') - c.arc.find('@') - 1))
            table = timing->children(c.quantity).at(0);
    }
    if (!table) throw std::runtime_error(c.arc + " " + c.quantity + " is not in the library");
    const auto slews = adapt::liberty::numbers(table->attribute("index_1")->values.at(0));
    const auto loads = adapt::liberty::numbers(table->attribute("index_2")->values.at(0));
    std::vector<std::vector<double>> values;
    for (const auto& row : table->attribute("values")->values) values.push_back(adapt::liberty::numbers(row));

    const double x = slew / header.timeUnit, y = load / header.capUnit;
    std::size_t i = 0, j = 0;
    while (i + 2 < slews.size() && slews[i + 1] < x) ++i;
    while (j + 2 < loads.size() && loads[j + 1] < y) ++j;
    if (!(slews[i] <= x && x <= slews[i + 1] && loads[j] <= y && y <= loads[j + 1]))
        throw std::runtime_error("the point lies outside the written table");
    const double tx = (x - slews[i]) / (slews[i + 1] - slews[i]);
    const double ty = (y - loads[j]) / (loads[j + 1] - loads[j]);
    return ((1 - tx) * (1 - ty) * values[i][j] + (1 - tx) * ty * values[i][j + 1] + tx * (1 - ty) * values[i + 1][j] +
            tx * ty * values[i + 1][j + 1]) *
           header.timeUnit;
}

// proof.json names its library from the build folder
fs::path proofLibrary(const json& proof) {
    const auto& name = proof.at("library");
    if (!name.is_string() || name.get<std::string>().empty()) throw std::runtime_error("proof.json names no library");
    return fs::path(buildFolder()) / name.get<std::string>();
}

void recheck(const Case& c) {
    const fs::path model = fs::path(buildFolder()) / c.kit / "plain" / c.corner / c.cell;
    std::ifstream proofFile(model / "proof.json");
    ASSERT_TRUE(proofFile) << "no proof.json for " << c.cell << ": run adapttables prove first";
    const json proof = json::parse(proofFile);

    // first Halton point
    const json* point = nullptr;
    for (const auto& entry : proof.at("arcs").at(c.arc).at("points"))
        if (entry.at("quantity") == c.quantity && entry.at("kind") == "halton") {
            point = &entry;
            break;
        }
    ASSERT_NE(point, nullptr) << "no Halton point of " << c.arc << " " << c.quantity;
    const double slew = point->at("slew"), load = point->at("load");

    const auto library = proofLibrary(proof);
    ASSERT_TRUE(fs::is_regular_file(library)) << "proof.json names " << library << ", which is missing";
    const double fromEntries = bilinearFromFourEntries(c, library.string(), slew, load);
    EXPECT_NEAR(fromEntries, point->at("table").get<double>(), 1e-6 * std::fabs(fromEntries));

    // against the second simulation
    const double second = secondSimulation(c, slew, load);
    const double direct = point->at("direct");
    EXPECT_NEAR(direct, second, std::max(0.005 * std::fabs(second), 0.5e-12))
        << c.cell << " " << c.arc << " " << c.quantity << " at slew " << slew << " load " << load;
    const double reported = std::fabs(point->at("table").get<double>() - direct) / std::fabs(direct);
    const double recomputed = std::fabs(fromEntries - second) / std::fabs(second);
    EXPECT_NEAR(reported, recomputed, 0.006);
    std::printf("%s %s %s at %.4g ns, %.4g fF: table %.4f ps (bilinear from its entries %.4f), direct %.4f ps (second run %.4f), "
                "error %.2f%% (recomputed %.2f%%)\n",
                c.cell.c_str(), c.arc.c_str(), c.quantity.c_str(), slew * 1e9, load * 1e15,
                point->at("table").get<double>() * 1e12, fromEntries * 1e12, direct * 1e12, second * 1e12,
                100 * reported, 100 * recomputed);
}

}  // namespace

// The first build's tables read fast at these points while its proof passed.
TEST(ProofRecheck, Sky130Xor2SlowInputIntoSmallLoad) {
    const Case bRising{"sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "B@!A>X", "cell_rise", "B", "X", true,
                       {{"A", 0}}};
    const Case aRising{"sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "A@!B>X", "cell_rise", "A", "X", true,
                       {{"B", 0}}};
    const auto library = (fs::path(buildFolder()) / "lib" / "sky130hd" / "plain" / "tt_025C_1v80.lib").string();
    for (const auto& [c, slew, load] : std::vector<std::tuple<Case, double, double>>{
             {bRising, 1.168e-9, 0.5e-15}, {bRising, 1.0e-9, 0.5e-15}, {bRising, 0.9e-9, 0.8e-15},
             {aRising, 1.0e-9, 0.5e-15}}) {
        const double table = bilinearFromFourEntries(c, library, slew, load);
        const double second = secondSimulation(c, slew, load);
        const double ratio = std::fabs(table - second) / std::max(0.05 * std::fabs(second), 2e-12);
        EXPECT_LE(ratio, 1.0) << c.arc << " at " << slew * 1e9 << " ns, " << load * 1e15 << " fF";
        std::printf("%s %s at %.4g ns, %.4g fF: table %.2f ps, second run %.2f ps, %.2f of the bound\n", c.arc.c_str(),
                    c.quantity.c_str(), slew * 1e9, load * 1e15, table * 1e12, second * 1e12, ratio);
    }
}

// A rises with B low, so X rises. A swapped rise and fall would read cell_fall.
TEST(ProofRecheck, Sky130Xor2CellRise) {
    recheck({"sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "A@!B>X", "cell_rise", "A", "X", true,
             {{"B", 0}}});
}

// B falls, X rises
TEST(ProofRecheck, IhpXor2RiseTransition) {
    recheck({"ihp-sg13g2", "typ_1p20V_25C", "sg13g2_xor2_1", "B@A>X", "rise_transition", "B", "X", false,
             {{"A", 1}}});
}

namespace {

// ADAPT_BUILD and the working folder, put back when the test ends
struct Surroundings {
    const fs::path folder = fs::current_path();
    const bool hadBuild = std::getenv("ADAPT_BUILD") != nullptr;
    const std::string build = hadBuild ? std::getenv("ADAPT_BUILD") : "";
    ~Surroundings() {
        fs::current_path(folder);
        if (hadBuild)
            ::setenv("ADAPT_BUILD", build.c_str(), 1);
        else
            ::unsetenv("ADAPT_BUILD");
    }
};

}  // namespace

TEST(RecheckPaths, BuildFolderAndProofLibraryFromAnyWorkingFolder) {
    const Surroundings kept;
    const fs::path root = ADAPT_SOURCE_DIR;
    ::unsetenv("ADAPT_BUILD");
    EXPECT_EQ(fs::path(buildFolder()), root / "build");
    fs::current_path(fs::temp_directory_path());
    EXPECT_EQ(fs::path(buildFolder()), root / "build");

    // relative from the project root, like the Makefile's BUILD
    ::setenv("ADAPT_BUILD", "other/build", 1);
    EXPECT_EQ(fs::path(buildFolder()), root / "other" / "build");
    ::setenv("ADAPT_BUILD", "/nonexistent/build", 1);
    EXPECT_EQ(buildFolder(), "/nonexistent/build");
    EXPECT_EQ(proofLibrary(json{{"library", "lib/sky130hd/plain/tt_025C_1v80.lib"}}),
              fs::path("/nonexistent/build/lib/sky130hd/plain/tt_025C_1v80.lib"));
    EXPECT_EQ(proofLibrary(json{{"library", "/nonexistent/other.lib"}}), fs::path("/nonexistent/other.lib"));
    for (const auto& bad : {json::object(), json{{"library", ""}}, json{{"library", 3}}})
        EXPECT_THROW(proofLibrary(bad), std::exception) << bad.dump();
    ::setenv("ADAPT_BUILD", "", 1);
    EXPECT_THROW(buildFolder(), std::runtime_error);
}

namespace {

// capacitance as charge over swing
void recheckCapacitance(const std::string& kitName, const std::string& cornerName, const std::string& cellName,
                        const std::string& pin, const std::string& output, std::map<std::string, double> side,
                        bool outputFollows) {
    const fs::path model = fs::path(buildFolder()) / kitName / "plain" / cornerName / cellName / "model.json";
    std::ifstream modelFile(model);
    ASSERT_TRUE(modelFile) << "no " << model;
    const json record = json::parse(modelFile).at("capacitance").at(pin);
    const double slew = record.at("slew"), load = record.at("load");

    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, kitName);
    const auto& corner = kit.corner(cornerName);
    const auto cells = adapt::kit::loadCells(ADAPT_SOURCE_DIR, kitName);
    const auto& cell = adapt::kit::findCell(cells, cellName);
    const auto ports = adapt::kit::subcircuitPorts(kit.netlist, cellName);
    const fs::path folder = fs::path(buildFolder()) / "recheck" / kitName / (cellName + "_cap");
    const double vdd = corner.vdd, ramp = slew / 0.6, start = 100e-12, hold = 20e-9;
    auto deck = openDeck(folder, "cap.sp", "second simulation of a pin capacitance", kit, corner);
    for (const auto& input : cell.inputs) {
        if (input == pin)
            deck << "v" << input << " " << input << " 0 pwl(0 0 " << start << " 0 " << start + ramp << " " << vdd
                 << " " << start + ramp + hold << " " << vdd << " " << start + 2 * ramp + hold << " 0)\n";
        else
            deck << "v" << input << " " << input << " 0 " << (side.at(input) ? vdd : 0.0) << "\n";
    }
    deck << "xdut";
    for (const auto& port : ports) deck << " " << port;
    deck << " " << cellName << "\n";
    deck << "cload " << output << " 0 " << load << "\n";
    const double fallStart = start + ramp + hold;
    deck << ".tran " << ramp / 40 << " " << fallStart + ramp + hold << " 0 " << ramp / 40 << "\n";
    deck << ".meas tran qrise integ i(v" << pin << ") from=" << start << " to=" << fallStart << "\n";
    deck << ".meas tran qfall integ i(v" << pin << ") from=" << fallStart << " to=" << fallStart + ramp + hold
         << "\n";
    deck << ".meas tran vmid find v(" << output << ") at=" << fallStart << "\n";
    deck << ".end\n";
    deck.close();
    auto found = runDeck(folder, "cap.sp", kit);
    ASSERT_TRUE(found.count("qrise") && found.count("qfall") && found.count("vmid"));

    // output switched, pin sensitised
    EXPECT_NEAR(found["vmid"], outputFollows ? vdd : 0.0, 0.05 * vdd);
    const double rise = -found["qrise"] / vdd, fall = found["qfall"] / vdd;

    const auto library = adapt::liberty::read(
        (fs::path(buildFolder()) / "lib" / kitName / "plain" / (cornerName + ".lib")).string());
    const auto header = adapt::liberty::readHeader(library);
    const auto* pinGroup = library.child("cell", cellName)->child("pin", pin);
    const double writtenRise = std::stod(pinGroup->value("rise_capacitance")) * header.capUnit;
    const double writtenFall = std::stod(pinGroup->value("fall_capacitance")) * header.capUnit;
    EXPECT_NEAR(writtenRise, rise, 0.02 * rise) << "rise_capacitance of " << cellName << " " << pin;
    EXPECT_NEAR(writtenFall, fall, 0.02 * fall) << "fall_capacitance of " << cellName << " " << pin;
    std::printf("%s %s: rise_capacitance %.4f fF (second run %.4f), fall_capacitance %.4f fF (second run %.4f)\n",
                cellName.c_str(), pin.c_str(), writtenRise * 1e15, rise * 1e15, writtenFall * 1e15, fall * 1e15);
}

}  // namespace

TEST(CapacitanceRecheck, Sky130Xor2PinA) {
    recheckCapacitance("sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1", "A", "X", {{"B", 0}}, true);
}

TEST(CapacitanceRecheck, IhpBuf8PinA) {
    recheckCapacitance("ihp-sg13g2", "typ_1p20V_25C", "sg13g2_buf_8", "A", "X", {}, true);
}

// copies of grids and library
TEST(GridGate, StaleOrGarbledGridFails) {
    const fs::path scratch = fs::path(buildFolder()) / "recheck" / "gate";
    const fs::path root = scratch / "root", build = scratch / "build";
    fs::remove_all(scratch);
    fs::create_directories(root / "tests" / "cases");
    for (const char* folder : {"kits", "cells", "decks"})
        fs::create_directory_symlink(fs::path(ADAPT_SOURCE_DIR) / folder, root / folder);
    fs::copy(fs::path(ADAPT_SOURCE_DIR) / "tests" / "cases" / "model", root / "tests" / "cases" / "model",
             fs::copy_options::recursive);
    const std::string corner = "tt_025C_1v80";
    fs::create_directories(build / "lib" / "sky130hd" / "plain");
    fs::create_directories(build / "sky130hd" / "plain");
    fs::copy(fs::path(buildFolder()) / "lib" / "sky130hd" / "plain" / (corner + ".lib"),
             build / "lib" / "sky130hd" / "plain");
    fs::copy(fs::path(buildFolder()) / "sky130hd" / "plain" / corner, build / "sky130hd" / "plain" / corner,
             fs::copy_options::recursive);

    auto gate = [&](std::string& text) {
        std::ostringstream out;
        const int failures = adapt::job::checkGrids(root.string(), build.string(), "sky130hd", "plain", corner, out);
        text = out.str();
        return failures;
    };
    std::string text;
    EXPECT_EQ(gate(text), 0) << text;

    const fs::path grid = root / "tests" / "cases" / "model" / "sky130hd" / "plain" / corner / "sky130_fd_sc_hd__xor2_1" /
                          "A_at_notB_to_X.csv";
    std::vector<std::string> lines;
    {
        std::ifstream in(grid);
        for (std::string line; std::getline(in, line);) lines.push_back(line);
    }
    auto writeWith = [&](std::size_t index, const std::string& line) {
        auto changed = lines;
        changed[index] = line;
        std::ofstream out(grid);
        for (const auto& each : changed) out << each << "\n";
    };

    // another deck key
    std::string key = lines[0];
    key[7] = key[7] == '0' ? '1' : '0';
    writeWith(0, key);
    EXPECT_GT(gate(text), 0);
    EXPECT_NE(text.find("A@!B>X: stale grid"), std::string::npos) << text;

    // a value turned into text
    std::string row = lines[10];
    row.back() = 'x';
    writeWith(10, row);
    EXPECT_GT(gate(text), 0);
    EXPECT_NE(text.find("is not a number"), std::string::npos) << text;
    fs::remove_all(scratch);
}
