// Three-state figures of the written Liberty against second simulations
#include <gtest/gtest.h>

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "deck.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "liberty/parser.h"

namespace fs = std::filesystem;
using adapt::liberty::Group;

namespace {

using proof_deck::chargeOverSwing;
using proof_deck::format;
using proof_deck::printedValue;

// Comparisons

// C(Vb) with A low and with A high
struct OffSweep {
    std::vector<double> bias;
    std::vector<double> aLow, aHigh;
};

// The written figure is the larger over A, so this one is too.
double offCapacitance(const OffSweep& sweep) {
    return std::max(chargeOverSwing(sweep.bias, sweep.aLow), chargeOverSwing(sweep.bias, sweep.aHigh));
}

struct PinCapacitance {
    double rise = 0, fall = 0;   // farads
};

// Message per edge past the limit, empty when both are within it
std::string capacitanceMismatch(const PinCapacitance& written, double second, double limit) {
    std::string text;
    for (const auto& [edge, value] : {std::pair{"rise_capacitance", written.rise}, {"fall_capacitance", written.fall}}) {
        const double error = (value - second) / second;
        if (second > 0 && std::fabs(error) <= limit) continue;
        text += std::string(edge) + " " + format("%.4f fF", value * 1e15) + " lies " + format("%+.2f%%", 100 * error) +
                " from the AC figure " + format("%.4f fF", second * 1e15) + ", past " +
                format("%.1f%%", 100 * limit) + "\n";
    }
    return text;
}

// proof bound, 5% or 2 ps whichever is larger
std::string delayMismatch(double written, double second) {
    const double ratio = std::fabs(written - second) / std::max(0.05 * std::fabs(second), 2e-12);
    if (ratio <= 1) return "";
    return format("%.3f ps", written * 1e12) + " against " + format("%.3f ps", second * 1e12) + ", " +
           format("%.2f", ratio) + " of the bound";
}

// Liberty readers

const Group& pinOf(const Group& library, const std::string& cell, const std::string& pin) {
    const Group* cellGroup = library.child("cell", cell);
    if (!cellGroup) throw std::runtime_error("the library has no cell " + cell);
    const Group* pinGroup = cellGroup->child("pin", pin);
    if (!pinGroup) throw std::runtime_error("cell " + cell + " has no pin " + pin);
    return *pinGroup;
}

PinCapacitance writtenCapacitance(const Group& library, const std::string& cell, const std::string& pin) {
    const auto header = adapt::liberty::readHeader(library);
    const Group& pinGroup = pinOf(library, cell, pin);
    const auto farads = [&](const char* name) {
        const auto values = adapt::liberty::numbers(pinGroup.value(name));
        if (values.size() != 1) throw std::runtime_error(std::string(name) + " of pin " + pin + " is a list");
        return header.farads(values.front());
    };
    return {farads("rise_capacitance"), farads("fall_capacitance")};
}

struct Entry {
    double slew = 0, load = 0, value = 0;   // SI
    int line = 0;
};

std::string firstValue(const Group& group, const char* name) {
    const auto* attribute = group.attribute(name);
    return attribute && !attribute->values.empty() ? attribute->values.front() : "";
}

// One grid entry of every three_state_disable group, not interpolated. Negative
// row and column count from the end.
std::vector<Entry> disableEntries(const Group& library, const std::string& cell, const std::string& pin,
                                  const std::string& related, const std::string& quantity, int row, int column) {
    const auto header = adapt::liberty::readHeader(library);
    std::vector<Entry> entries;
    for (const Group* timing : pinOf(library, cell, pin).children("timing")) {
        if (firstValue(*timing, "timing_type") != "three_state_disable" || firstValue(*timing, "related_pin") != related)
            continue;
        const auto tables = timing->children(quantity);
        const std::string where = "three_state_disable group at line " + std::to_string(timing->line);
        if (tables.size() != 1)
            throw std::runtime_error(where + " has " + std::to_string(tables.size()) + " " + quantity + " tables");
        const auto table = adapt::liberty::readTable(*tables.front(), header);
        const int rows = static_cast<int>(table.index1.size()), columns = static_cast<int>(table.index2.size());
        const int i = row < 0 ? rows + row : row, j = column < 0 ? columns + column : column;
        if (i < 0 || i >= rows || j < 0 || j >= columns)
            throw std::runtime_error(where + ": entry (" + std::to_string(row) + ", " + std::to_string(column) +
                                     ") lies outside its " + quantity + " table");
        entries.push_back({table.index1[i], table.index2[j], table.values(i, j), tables.front()->line});
    }
    if (entries.empty())
        throw std::runtime_error("pin " + pin + " of " + cell + " has no three_state_disable group related to " + related);
    return entries;
}

// Second simulations

struct Buffer {
    std::string kit, cell;
};

const Buffer kSky130Buffer{"sky130hd", "sky130_fd_sc_hd__ebufn_4"};
const Buffer kIhpBuffer{"ihp-sg13g2", "sg13g2_ebufn_2"};

const adapt::kit::Corner& firstCiCorner(const adapt::kit::Kit& kit) {
    for (const auto& corner : kit.corners)
        if (corner.group == "ci") return corner;
    throw std::runtime_error(kit.name + " has no ci corner");
}

fs::path writtenLibrary(const Buffer& buffer) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, buffer.kit);
    return fs::path(proof_deck::buildFolder()) / "lib" / buffer.kit / "plain" / (firstCiCorner(kit).name + ".lib");
}

// Ports keep their own names unless mapped
std::string instance(const std::string& name, const std::vector<std::string>& ports,
                     const std::map<std::string, std::string>& nodes, const std::string& cell) {
    std::string line = name;
    for (const auto& port : ports) {
        const auto found = nodes.find(port);
        line += " " + (found == nodes.end() ? port : found->second);
    }
    return line + " " + cell + "\n";
}

// Keeps the printout next to the deck for a failed parse.
std::string simulate(const fs::path& folder, const std::string& file, const adapt::kit::Kit& kit) {
    int status = 0;
    const std::string output = proof_deck::ngspiceOutput(folder, file, kit, &status);
    std::ofstream(folder / (file + ".out")) << output;
    if (status != 0)
        throw std::runtime_error("ngspice exited with " + std::to_string(status) + " on " + (folder / file).string());
    return output;
}

// The off capacitance has no plateau in frequency. Nodes behind weakly
// conducting transistors follow Z less as the frequency rises, and the figure
// falls by 1.5% to 4.6% a decade from 1 MHz to 1 GHz on both buffers. We take
// 1 MHz, where the conductance into Z is at most a third of the susceptance; at
// 1 kHz leakage dominates the admittance at some biases.
constexpr double kAcFrequency = 1e6;
constexpr int kBiasPoints = 73;

OffSweep offSweep(const Buffer& buffer, double frequency = kAcFrequency) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, buffer.kit);
    const auto& corner = firstCiCorner(kit);
    const auto ports = adapt::kit::subcircuitPorts(kit.netlist, buffer.cell);
    const double vdd = corner.vdd;
    const fs::path folder = fs::path(proof_deck::buildFolder()) / "recheck" / buffer.kit /
                            (buffer.cell + "_z_ac_" + format("%.4g", frequency));

    auto deck = proof_deck::openDeck(folder, "z_ac.sp", "Z capacitance of the disabled driver, AC analysis", kit, corner);
    deck << "vte_b te_b 0 " << vdd << "\n";
    deck << "va_low a_low 0 0\n";
    deck << "va_high a_high 0 " << vdd << "\n";
    for (const std::string side : {"low", "high"}) {
        deck << instance("x" + side, ports, {{"A", "a_" + side}, {"TE_B", "te_b"}, {"Z", "z" + side}}, buffer.cell);
        deck << "vz" << side << " z" << side << " 0 dc 0 ac 1\n";
    }

    // C = Im(Y) / (2 pi f), with Y the admittance into Z
    deck << ".control\n";
    deck << "let k = 0\n";
    deck << "while k < " << kBiasPoints << "\n";
    deck << "let bias = " << vdd << " * k / " << kBiasPoints - 1 << "\n";
    deck << "alter vzlow dc = $&bias\n";
    deck << "alter vzhigh dc = $&bias\n";
    deck << "ac lin 1 " << frequency << " " << frequency << "\n";
    for (const std::string side : {"low", "high"}) {
        deck << "let c" << side << " = -imag(i(vz" << side << ")) / (2 * pi * " << frequency << ")\n";
        deck << "echo \"c" << side << "$&k = $&c" << side << "\"\n";
    }
    deck << "let k = k + 1\n";
    deck << "end\n";
    deck << ".endc\n.end\n";
    deck.close();

    const std::string output = simulate(folder, "z_ac.sp", kit);
    OffSweep sweep;
    for (int k = 0; k < kBiasPoints; ++k) {
        sweep.bias.push_back(vdd * k / (kBiasPoints - 1));
        sweep.aLow.push_back(printedValue(output, "clow" + std::to_string(k)));
        sweep.aHigh.push_back(printedValue(output, "chigh" + std::to_string(k)));
    }
    return sweep;
}

struct DisableDelays {
    double rise = 0, fall = 0;              // 0 to Z and 1 to Z, seconds
    double riseBefore = 0, fallBefore = 0;  // Z at the start of the TE_B ramp, volts
};

// Both edges in one deck, each on its own copy of the cell
DisableDelays disableDelays(const Buffer& buffer, double slew, double load) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, buffer.kit);
    const auto& corner = firstCiCorner(kit);
    const auto ports = adapt::kit::subcircuitPorts(kit.netlist, buffer.cell);
    const double vdd = corner.vdd;
    const double ramp = slew / 0.6;   // 20% to 80%, derate 1 on both kits
    const double start = 100e-12;
    const double pull = 10e3;
    const double stop = start + ramp + pull * (load + 20e-15) + 1e-9;
    const double step = std::min(ramp, pull * load) / 40;
    const fs::path folder = fs::path(proof_deck::buildFolder()) / "recheck" / buffer.kit / (buffer.cell + "_disable");

    auto deck = proof_deck::openDeck(folder, "disable.sp", "three-state disable delay, both edges", kit, corner);
    deck << "vpull pull 0 " << vdd << "\n";
    deck << "va_low a_low 0 0\n";
    deck << "va_high a_high 0 " << vdd << "\n";
    deck << "vte_b te_b 0 pwl(0 0 " << start << " 0 " << start + ramp << " " << vdd << ")\n";

    // 0 to Z, pulled up
    deck << instance("xrise", ports, {{"A", "a_low"}, {"TE_B", "te_b"}, {"Z", "zrise"}}, buffer.cell);
    deck << "rrise zrise pull " << pull << "\n";
    deck << "crise zrise 0 " << load << "\n";

    // 1 to Z, pulled down
    deck << instance("xfall", ports, {{"A", "a_high"}, {"TE_B", "te_b"}, {"Z", "zfall"}}, buffer.cell);
    deck << "rfall zfall 0 " << pull << "\n";
    deck << "cfall zfall 0 " << load << "\n";

    deck << ".control\n";
    deck << "tran " << step << " " << stop << " 0 " << step << "\n";
    deck << "meas tran rise_before find v(zrise) at=" << start << "\n";
    deck << "meas tran fall_before find v(zfall) at=" << start << "\n";
    deck << "let rise_target = rise_before + " << 0.1 * vdd << "\n";
    deck << "let fall_target = fall_before - " << 0.1 * vdd << "\n";
    deck << "meas tran rise_delay trig v(te_b) val=" << vdd / 2
         << " rise=1 targ v(zrise) val=$&rise_target rise=1\n";
    deck << "meas tran fall_delay trig v(te_b) val=" << vdd / 2
         << " rise=1 targ v(zfall) val=$&fall_target fall=1\n";
    deck << ".endc\n.end\n";
    deck.close();

    const std::string output = simulate(folder, "disable.sp", kit);
    return {printedValue(output, "rise_delay"), printedValue(output, "fall_delay"),
            printedValue(output, "rise_before"), printedValue(output, "fall_before")};
}

// The tests

std::string caseFile(const std::string& name) { return proof_deck::caseText("three_state", name); }

// every occurrence of from replaced
Group caseLibrary(const std::string& from = "", const std::string& to = "") {
    return proof_deck::caseLibrary("three_state", "ebufn.lib", from, to);
}

using proof_deck::failure;

}  // namespace

TEST(ThreeStateCompare, CapacitanceJustInsideAndPastTheLimit) {
    const double second = 6e-15, limit = 0.03;
    EXPECT_EQ(capacitanceMismatch({second * 1.0299, second * 0.9701}, second, limit), "");

    const auto riseHigh = capacitanceMismatch({second * 1.0301, second}, second, limit);
    EXPECT_NE(riseHigh.find("rise_capacitance"), std::string::npos) << riseHigh;
    EXPECT_EQ(riseHigh.find("fall_capacitance"), std::string::npos) << riseHigh;
    const auto fallLow = capacitanceMismatch({second, second * 0.9699}, second, limit);
    EXPECT_NE(fallLow.find("fall_capacitance"), std::string::npos) << fallLow;
    EXPECT_EQ(fallLow.find("rise_capacitance"), std::string::npos) << fallLow;

    EXPECT_NE(capacitanceMismatch({2 * second, 2 * second}, second, limit), "");
    EXPECT_NE(capacitanceMismatch({second, second}, 0.0, limit), "");
    EXPECT_NE(capacitanceMismatch({second, std::nan("")}, second, limit), "");
}

TEST(ThreeStateCompare, DelayJustInsideAndPastTheProofBound) {
    // 5% above 40 ps
    EXPECT_EQ(delayMismatch(104.99e-12, 100e-12), "");
    EXPECT_EQ(delayMismatch(95.01e-12, 100e-12), "");
    EXPECT_NE(delayMismatch(105.01e-12, 100e-12), "");
    EXPECT_NE(delayMismatch(94.99e-12, 100e-12), "");

    // 2 ps below it
    EXPECT_EQ(delayMismatch(21.99e-12, 20e-12), "");
    EXPECT_NE(delayMismatch(22.01e-12, 20e-12), "");
    EXPECT_NE(delayMismatch(17.99e-12, 20e-12), "");

    EXPECT_NE(delayMismatch(std::nan(""), 20e-12), "");
}

TEST(ThreeStateCompare, ChargeOverSwingAndTheLargerOverA) {
    EXPECT_DOUBLE_EQ(chargeOverSwing({0, 0.6, 1.2}, {5e-15, 5e-15, 5e-15}), 5e-15);
    EXPECT_DOUBLE_EQ(chargeOverSwing({0, 0.9, 1.8}, {1e-15, 2e-15, 3e-15}), 2e-15);

    const OffSweep lowLarger{{0, 1.8}, {4e-15, 4e-15}, {3e-15, 3e-15}};
    const OffSweep highLarger{{0, 1.8}, {3e-15, 3e-15}, {4e-15, 4e-15}};
    EXPECT_DOUBLE_EQ(offCapacitance(lowLarger), 4e-15);
    EXPECT_DOUBLE_EQ(offCapacitance(highLarger), 4e-15);

    EXPECT_NE(failure([] { chargeOverSwing({0, 1.8}, {1e-15}); }), "");
    EXPECT_NE(failure([] { chargeOverSwing({0.1, 1.8}, {1e-15, 1e-15}); }), "");
    EXPECT_NE(failure([] { chargeOverSwing({0, 1.8, 1.8}, {1e-15, 1e-15, 1e-15}); }), "");
    EXPECT_NE(failure([] { chargeOverSwing({0, 1.8}, {1e-15, std::nan("")}); }), "");
}

TEST(ThreeStateCompare, NgspicePrintout) {
    const std::string disable = caseFile("disable.out");
    EXPECT_DOUBLE_EQ(printedValue(disable, "rise_delay"), 3.513108e-11);
    EXPECT_DOUBLE_EQ(printedValue(disable, "fall_before"), 1.416761);

    // failed .meas
    const std::string failed = caseFile("disable_failed.out");
    EXPECT_EQ(failure([&] { printedValue(failed, "fall_delay"); }), "ngspice printed no fall_delay");

    // garbled value
    const std::string garbled = caseFile("ac_garbled.out");
    EXPECT_DOUBLE_EQ(printedValue(garbled, "clow0"), 7.611e-15);
    EXPECT_NE(failure([&] { printedValue(garbled, "clow1"); }).find("not a number"), std::string::npos);
    EXPECT_NE(failure([&] { printedValue(garbled, "clow2"); }).find("not a number"), std::string::npos);
}

TEST(ThreeStateCompare, WrittenLibrary) {
    const auto library = caseLibrary();
    const auto written = writtenCapacitance(library, "ebufn", "Z");
    EXPECT_DOUBLE_EQ(written.rise, 6.25e-15);
    EXPECT_DOUBLE_EQ(written.fall, 5.75e-15);

    const auto small = disableEntries(library, "ebufn", "Z", "TE_B", "cell_rise", 0, 0);
    ASSERT_EQ(small.size(), 2u);
    EXPECT_DOUBLE_EQ(small[0].slew, 0.01e-9);
    EXPECT_DOUBLE_EQ(small[0].load, 0.5e-15);
    EXPECT_DOUBLE_EQ(small[0].value, 0.035e-9);
    const auto large = disableEntries(library, "ebufn", "Z", "TE_B", "cell_fall", -1, -1);
    EXPECT_DOUBLE_EQ(large[1].slew, 1.5e-9);
    EXPECT_DOUBLE_EQ(large[1].load, 200e-15);
    EXPECT_DOUBLE_EQ(large[1].value, 0.44e-9);
}

TEST(ThreeStateCompare, GarbledLibraryFails) {
    const auto capacitance = [](const Group& library) { writtenCapacitance(library, "ebufn", "Z"); };
    const auto entry = [](const Group& library) { disableEntries(library, "ebufn", "Z", "TE_B", "cell_fall", 0, 0); };

    EXPECT_EQ(failure([&] { capacitance(caseLibrary("pin (\"Z\")", "pin (\"Y\")")); }), "cell ebufn has no pin Z");
    EXPECT_EQ(failure([&] { capacitance(caseLibrary("cell (\"ebufn\")", "cell (\"ebuf\")")); }),
              "the library has no cell ebufn");
    EXPECT_NE(failure([&] { capacitance(caseLibrary("rise_capacitance : 0.00625;", "")); }).find("rise_capacitance"),
              std::string::npos);
    EXPECT_NE(failure([&] { capacitance(caseLibrary("0.00575", "0.0o575")); }).find("not a number"),
              std::string::npos);

    EXPECT_NE(failure([&] { entry(caseLibrary("three_state_disable", "three_state_enable")); })
                  .find("has no three_state_disable group"),
              std::string::npos);
    EXPECT_NE(failure([&] { entry(caseLibrary("cell_fall (delay_2x2)", "fall_power (delay_2x2)")); })
                  .find("has 0 cell_fall tables"),
              std::string::npos);
    EXPECT_NE(failure([&] { entry(caseLibrary("\"0.3, 0.44\"", "\"0.3, 0.4x\"")); }).find("not a number"),
              std::string::npos);
    EXPECT_NE(failure([&] {
                  disableEntries(caseLibrary(), "ebufn", "Z", "TE_B", "cell_fall", 2, 0);
              }).find("lies outside"),
              std::string::npos);
}

namespace {

// We ran the charge measurement ourselves as a transient (1 ohm source, slews of
// 0.755 ns on sky130 and 1.263 ns on IHP, each edge integrated over its ramp and
// a window of two ramps and 200 ps). Against the AC figure it read +2.1% and
// -2.7% on sky130, +2.9% and -4.1% on IHP, for rise and fall. The limit was set
// from those runs before the written figures were read.
constexpr double kCapacitanceLimit = 0.05;

// A swapped rise and fall cannot show here, because the off driver is taken as
// quasi-static and both edges are held against the one AC figure. It is so only
// to a few percent. On the falling edge the node between Z and the off pull-up
// stops following Z near the threshold voltage, so in that transient the fall
// drew 4.6% (sky130) and 7.0% (IHP) less than the rise.
void recheckOffCapacitance(const Buffer& buffer, double frequency = kAcFrequency) {
    const auto sweep = offSweep(buffer, frequency);
    const double second = offCapacitance(sweep);
    const double aLow = chargeOverSwing(sweep.bias, sweep.aLow), aHigh = chargeOverSwing(sweep.bias, sweep.aHigh);
    std::printf("%s Z off at %.4g Hz: AC charge over swing %.4f fF with A low, %.4f fF with A high\n",
                buffer.cell.c_str(), frequency, aLow * 1e15, aHigh * 1e15);

    const auto library = adapt::liberty::read(writtenLibrary(buffer).string());
    const auto written = writtenCapacitance(library, buffer.cell, "Z");
    std::printf("%s Z: rise_capacitance %.4f fF (%+.2f%%), fall_capacitance %.4f fF (%+.2f%%)\n", buffer.cell.c_str(),
                written.rise * 1e15, 100 * (written.rise - second) / second, written.fall * 1e15,
                100 * (written.fall - second) / second);
    EXPECT_EQ(capacitanceMismatch(written, second, kCapacitanceLimit), "") << buffer.cell;
}

// First and last entries. There 0 to Z and 1 to Z lie at least 10 ps apart on
// both kits, well past the bound, so a swapped edge fails.
const std::vector<std::pair<int, int>> kDisablePlaces{{0, 0}, {-1, -1}};

void recheckDisable(const Buffer& buffer) {
    const auto library = adapt::liberty::read(writtenLibrary(buffer).string());
    const double vdd = firstCiCorner(adapt::kit::load(ADAPT_SOURCE_DIR, buffer.kit)).vdd;
    std::map<std::pair<double, double>, DisableDelays> runs;
    for (const auto& [row, column] : kDisablePlaces)
        for (const std::string quantity : {"cell_rise", "cell_fall"})
            for (const auto& entry : disableEntries(library, buffer.cell, "Z", "TE_B", quantity, row, column)) {
                const auto key = std::pair{entry.slew, entry.load};
                if (!runs.count(key)) runs[key] = disableDelays(buffer, entry.slew, entry.load);
                const auto& delays = runs[key];

                // driver held Z at the opposite rail
                EXPECT_LT(delays.riseBefore, vdd / 2);
                EXPECT_GT(delays.fallBefore, vdd / 2);

                const bool rising = quantity == "cell_rise";
                const double same = rising ? delays.rise : delays.fall, other = rising ? delays.fall : delays.rise;
                std::printf("%s %s at %.4g ns, %.4g fF (line %d): written %.3f ps, 0 to Z %.3f ps, 1 to Z %.3f ps\n",
                            buffer.cell.c_str(), quantity.c_str(), entry.slew * 1e9, entry.load * 1e15, entry.line,
                            entry.value * 1e12, delays.rise * 1e12, delays.fall * 1e12);
                EXPECT_EQ(delayMismatch(entry.value, same), "") << quantity << " at line " << entry.line;
                EXPECT_NE(delayMismatch(other, same), "")
                    << "the two edges lie within the bound of each other at line " << entry.line;
            }
}

}  // namespace

TEST(ThreeStateRecheck, Sky130OffCapacitance) { recheckOffCapacitance(kSky130Buffer); }

// Listed in signoff/pending: 6.3% below the AC figure at 1 MHz on the build of ccb3055
TEST(ThreeStateRecheck, IhpOffCapacitance) { recheckOffCapacitance(kIhpBuffer); }

namespace {

// The frequency of the written figure's own ramp, 1 / (2 pi ramp), with the ramp's full swing
// slew / 0.6 at the slew model.json records for it. Added after IhpOffCapacitance missed at
// 1 MHz, because the off capacitance falls with frequency and the written figure is a ramp's.
double rampFrequency(const Buffer& buffer) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, buffer.kit);
    const auto path = fs::path(proof_deck::buildFolder()) / buffer.kit / "plain" / firstCiCorner(kit).name /
                      buffer.cell / "model.json";
    std::ifstream file(path);
    if (!file) throw std::runtime_error("no model " + path.string());
    const double slew = nlohmann::json::parse(file).at("capacitance").at("Z").at("slew").get<double>();
    if (!(slew > 0)) throw std::runtime_error(path.string() + ": capacitance.Z.slew is not positive");
    return 0.6 / (2 * M_PI * slew);
}

}  // namespace

TEST(ThreeStateRecheck, Sky130OffCapacitanceAtTheRampFrequency) {
    recheckOffCapacitance(kSky130Buffer, rampFrequency(kSky130Buffer));
}

TEST(ThreeStateRecheck, IhpOffCapacitanceAtTheRampFrequency) {
    recheckOffCapacitance(kIhpBuffer, rampFrequency(kIhpBuffer));
}

TEST(ThreeStateRecheck, Sky130DisableDelay) { recheckDisable(kSky130Buffer); }

TEST(ThreeStateRecheck, IhpDisableDelay) { recheckDisable(kIhpBuffer); }
