// Flip-flop CLK capacitance of the written Liberty against an AC analysis
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <tuple>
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

// C(Vclk) and Q at each bias, on one copy of the cell that starts storing 0 and one that stores 1
struct ClockSweep {
    std::vector<double> bias;
    std::vector<double> storedZero, storedOne;   // farads
    std::vector<double> qZero, qOne;             // volts
};

struct ClockCapacitance {
    double rise = 0, fall = 0;   // farads
};

// First bias at which the copy that starts storing 0 has taken the 1
std::size_t takeOver(const ClockSweep& sweep) {
    if (sweep.bias.empty() || sweep.qZero.size() != sweep.bias.size())
        throw std::invalid_argument(std::to_string(sweep.qZero.size()) + " Q levels storing 0 for " +
                                    std::to_string(sweep.bias.size()) + " bias points");
    const double vdd = sweep.bias.back();
    if (!(sweep.qZero.front() < vdd / 2))
        throw std::runtime_error("the copy storing 0 has Q at " + format("%.3f V", sweep.qZero.front()) +
                                 " with CLK low");
    for (std::size_t i = 1; i < sweep.bias.size(); ++i)
        if (sweep.qZero[i] > vdd / 2) return i;
    throw std::runtime_error("the copy storing 0 never takes the 1 up to CLK at " + format("%.4f V", vdd));
}

// Each AC point is a DC state, so each bias takes the state the transient has there. Before the
// rising edge D is already through the open master and the slave holds 0. The rise reads that
// copy until its slave takes the 1, where the clock inverter switches, and the copy storing 1
// from there. The falling edge stores 1 all the way, with D still at 1, so it reads the copy
// storing 1 throughout.
ClockCapacitance clockCapacitance(const ClockSweep& sweep) {
    const std::size_t taken = takeOver(sweep);
    if (sweep.storedZero.size() != sweep.bias.size() || sweep.storedOne.size() != sweep.bias.size())
        throw std::invalid_argument(std::to_string(sweep.storedZero.size()) + " and " +
                                    std::to_string(sweep.storedOne.size()) + " capacitances for " +
                                    std::to_string(sweep.bias.size()) + " bias points");
    std::vector<double> rising(sweep.storedZero.begin(), sweep.storedZero.begin() + taken);
    rising.insert(rising.end(), sweep.storedOne.begin() + taken, sweep.storedOne.end());
    return {chargeOverSwing(sweep.bias, rising), chargeOverSwing(sweep.bias, sweep.storedOne)};
}

// The copy storing 1 must hold it at every bias, else the .nodeset did not take
std::string stateMismatch(const ClockSweep& sweep) {
    if (sweep.bias.empty() || sweep.qOne.size() != sweep.bias.size())
        return std::to_string(sweep.qOne.size()) + " Q levels storing 1 for " + std::to_string(sweep.bias.size()) +
               " bias points\n";
    std::string text;
    for (std::size_t i = 0; i < sweep.bias.size(); ++i)
        if (!(sweep.qOne[i] > sweep.bias.back() / 2))
            text += "CLK at " + format("%.4f V", sweep.bias[i]) + ": Q is " + format("%.3f V", sweep.qOne[i]) +
                    " storing 1\n";
    return text;
}

// Message per edge past the limit, empty when both are within it
std::string clockMismatch(const ClockCapacitance& written, const ClockCapacitance& second, double limit) {
    std::string text;
    for (const auto& [edge, value, reference] : {std::tuple{"rise_capacitance", written.rise, second.rise},
                                                 std::tuple{"fall_capacitance", written.fall, second.fall}}) {
        const double error = (value - reference) / reference;
        if (reference > 0 && std::fabs(error) <= limit) continue;
        text += std::string(edge) + " " + format("%.4f fF", value * 1e15) + " lies " + format("%+.2f%%", 100 * error) +
                " from the AC figure " + format("%.4f fF", reference * 1e15) + ", past " +
                format("%.1f%%", 100 * limit) + "\n";
    }
    return text;
}

// Liberty reader

ClockCapacitance writtenCapacitance(const Group& library, const std::string& cell, const std::string& pin) {
    const auto header = adapt::liberty::readHeader(library);
    const Group* cellGroup = library.child("cell", cell);
    if (!cellGroup) throw std::runtime_error("the library has no cell " + cell);
    const Group* pinGroup = cellGroup->child("pin", pin);
    if (!pinGroup) throw std::runtime_error("cell " + cell + " has no pin " + pin);
    const auto farads = [&](const char* name) {
        const auto values = adapt::liberty::numbers(pinGroup->value(name));
        if (values.size() != 1) throw std::runtime_error(std::string(name) + " of pin " + pin + " is a list");
        return header.farads(values.front());
    };
    return {farads("rise_capacitance"), farads("fall_capacitance")};
}

// Second simulation

struct Flop {
    std::string kit, cell;
    std::map<std::string, bool> data;   // every input but the clock, as on the transient's first edge
};

const Flop kSky130Flop{"sky130hd", "sky130_fd_sc_hd__sdfxtp_1", {{"D", true}, {"SCD", false}, {"SCE", false}}};
const Flop kIhpFlop{"ihp-sg13g2", "sg13g2_dfrbp_1", {{"D", true}, {"RESET_B", true}}};

const adapt::kit::Corner& firstCiCorner(const adapt::kit::Kit& kit) {
    for (const auto& corner : kit.corners)
        if (corner.group == "ci") return corner;
    throw std::runtime_error(kit.name + " has no ci corner");
}

fs::path writtenLibrary(const Flop& flop) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, flop.kit);
    return fs::path(proof_deck::buildFolder()) / "lib" / flop.kit / "plain" / (firstCiCorner(kit).name + ".lib");
}

// CLK drives only the gates of the first clock inverter on both cells, so the charge of a settled
// edge depends only on its end states. C is flat to 0.02% from 1 kHz to 10 MHz on both flops and
// falls above, because the inverter output stops following near its threshold. At the centre
// ramp's frequency, 1 / (2 pi ramp), it reads about 9% low on sky130 and 12% on IHP. The job's
// window lets that node settle, unlike Z of the off three-state driver, so the written figure
// belongs to the flat part and we take 1 MHz.
constexpr double kAcFrequency = 1e6;
// C peaks sharply at the inverter threshold. 73 points read within 0.03% of 241 on both flops.
constexpr int kBiasPoints = 145;

// ngspice names are lower case
std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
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

using Levels = std::vector<std::pair<std::string, double>>;   // latch node, volts

// the job's .nodeset for a stored state and a master level
Levels jobLevels(const adapt::kit::Cell& cell, bool stored, bool master, double vdd) {
    const auto& flop = cell.flop;
    return {{flop.slave.state, stored ? vdd : 0.0}, {flop.slave.negated, stored ? 0.0 : vdd},
            {flop.master.state, master ? vdd : 0.0}, {flop.master.negated, master ? 0.0 : vdd}};
}

struct Testbench {
    adapt::kit::Kit kit;
    adapt::kit::Corner corner;
    adapt::kit::Cell cell;
    std::vector<std::string> ports;
    fs::path folder;

    // data sources at the levels of the first edge
    std::ofstream open(const Flop& flop, const std::string& file, const std::string& title) const {
        auto deck = proof_deck::openDeck(folder, file, title, kit, corner);
        for (const auto& [input, high] : flop.data)
            deck << "v" << input << " " << input << " 0 " << (high ? corner.vdd : 0.0) << "\n";
        return deck;
    }

    // A copy with its own CLK source and outputs, suffixed by side
    void copy(std::ostream& deck, const std::string& side, const Levels& levels) const {
        std::string line = "x" + side;
        for (const auto& port : ports) {
            const bool own = port == cell.flop.clockedOn || std::count(cell.outputs.begin(), cell.outputs.end(), port);
            line += " " + (own ? lower(port) + "_" + side : port);
        }
        deck << line << " " << cell.name << "\n";
        deck << "v" << lower(cell.flop.clockedOn) << "_" << side << " " << lower(cell.flop.clockedOn) << "_" << side
             << " 0 dc 0 ac 1\n";
        deck << ".nodeset";
        for (const auto& [node, volts] : levels) deck << " v(x" << side << "." << node << ")=" << volts;
        deck << "\n";
    }
};

Testbench testbench(const Flop& flop) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, flop.kit);
    const auto cells = adapt::kit::loadCells(ADAPT_SOURCE_DIR, flop.kit);
    const auto& cell = adapt::kit::findCell(cells, flop.cell);
    if (!cell.sequential) throw std::runtime_error(flop.cell + " has no ff group");
    for (const auto& input : cell.inputs)
        if (input != cell.flop.clockedOn && !flop.data.count(input))
            throw std::runtime_error(flop.cell + ": no level for " + input);
    if (cell.functions.at(cell.outputs.front()) != cell.flop.state)
        throw std::runtime_error(flop.cell + ": " + cell.outputs.front() + " does not follow " + cell.flop.state);
    return {kit, firstCiCorner(kit), cell, adapt::kit::subcircuitPorts(kit.netlist, flop.cell),
            fs::path(proof_deck::buildFolder()) / "recheck" / flop.kit / (flop.cell + "_clk_ac")};
}

// Latch nodes at CLK low under the job's .nodeset for the start of its transient: 0 stored, the
// master open on the data that stores a 1. Held at that .nodeset at every bias instead, the copy
// would be pushed toward the data's state by the master as the clock rises.
Levels startLevels(const Flop& flop, const Testbench& bench) {
    auto deck = bench.open(flop, "clk_start.sp", "flip-flop state before the first CLK edge");
    const auto levels = jobLevels(bench.cell, false, true, bench.corner.vdd);
    bench.copy(deck, "start", levels);
    deck << ".control\nop\n";
    for (std::size_t i = 0; i < levels.size(); ++i)
        deck << "echo \"node" << i << " = $&v(xstart." << levels[i].first << ")\"\n";
    deck << ".endc\n.end\n";
    deck.close();

    const std::string printout = simulate(bench.folder, "clk_start.sp", bench.kit);
    Levels start;
    for (std::size_t i = 0; i < levels.size(); ++i)
        start.emplace_back(levels[i].first, printedValue(printout, "node" + std::to_string(i)));
    return start;
}

ClockSweep clockSweep(const Flop& flop) {
    const auto bench = testbench(flop);
    const double vdd = bench.corner.vdd;
    const auto start = startLevels(flop, bench);
    auto deck = bench.open(flop, "clk_ac.sp", "CLK capacitance of the flip-flop, AC analysis");

    // Near the clock inverter threshold ngspice's direct Newton can take more than the default 100
    // iterations, and the gmin stepping it then falls back on lands in either state (IHP at 0.7167 V).
    deck << ".option itl1=400\n";
    bench.copy(deck, "zero", start);
    bench.copy(deck, "one", jobLevels(bench.cell, true, true, vdd));

    // C = Im(Y) / (2 pi f), with Y the admittance into CLK
    const std::string source = "v" + lower(bench.cell.flop.clockedOn) + "_";
    const std::string output = lower(bench.cell.outputs.front()) + "_";
    deck << ".control\n";
    deck << "let k = 0\n";
    deck << "while k < " << kBiasPoints << "\n";
    deck << "let bias = " << vdd << " * k / " << kBiasPoints - 1 << "\n";
    for (const std::string side : {"zero", "one"}) deck << "alter " << source << side << " dc = $&bias\n";
    deck << "op\n";
    for (const std::string side : {"zero", "one"}) deck << "echo \"q" << side << "$&k = $&v(" << output << side << ")\"\n";
    deck << "ac lin 1 " << kAcFrequency << " " << kAcFrequency << "\n";
    for (const std::string side : {"zero", "one"}) {
        deck << "let c" << side << " = -imag(i(" << source << side << ")) / (2 * pi * " << kAcFrequency << ")\n";
        deck << "echo \"c" << side << "$&k = $&c" << side << "\"\n";
    }
    deck << "let k = k + 1\n";
    deck << "end\n";
    deck << ".endc\n.end\n";
    deck.close();

    const std::string printout = simulate(bench.folder, "clk_ac.sp", bench.kit);
    ClockSweep sweep;
    for (int k = 0; k < kBiasPoints; ++k) {
        const auto index = std::to_string(k);
        sweep.bias.push_back(vdd * k / (kBiasPoints - 1));
        sweep.storedZero.push_back(printedValue(printout, "czero" + index));
        sweep.storedOne.push_back(printedValue(printout, "cone" + index));
        sweep.qZero.push_back(printedValue(printout, "qzero" + index));
        sweep.qOne.push_back(printedValue(printout, "qone" + index));
    }
    return sweep;
}

// Test cases

std::string caseFile(const std::string& name) { return proof_deck::caseText("flop", name); }

// every occurrence of from replaced
Group caseLibrary(const std::string& from = "", const std::string& to = "") {
    return proof_deck::caseLibrary("flop", "dff.lib", from, to);
}

using proof_deck::failure;

}  // namespace

TEST(FlopRecheckCompare, JustInsideAndPastTheLimit) {
    const ClockCapacitance second{2.0e-15, 1.6e-15};
    const double limit = 0.05;
    EXPECT_EQ(clockMismatch({second.rise * 1.0499, second.fall * 0.9501}, second, limit), "");
    EXPECT_EQ(clockMismatch({second.rise * 0.9501, second.fall * 1.0499}, second, limit), "");

    const auto riseHigh = clockMismatch({second.rise * 1.0501, second.fall}, second, limit);
    EXPECT_NE(riseHigh.find("rise_capacitance"), std::string::npos) << riseHigh;
    EXPECT_EQ(riseHigh.find("fall_capacitance"), std::string::npos) << riseHigh;
    const auto fallLow = clockMismatch({second.rise, second.fall * 0.9499}, second, limit);
    EXPECT_NE(fallLow.find("fall_capacitance"), std::string::npos) << fallLow;
    EXPECT_EQ(fallLow.find("rise_capacitance"), std::string::npos) << fallLow;

    EXPECT_NE(clockMismatch({2 * second.rise, 2 * second.fall}, second, limit), "");
    EXPECT_NE(clockMismatch({second.rise / 2, second.fall / 2}, second, limit), "");
    EXPECT_NE(clockMismatch({second.rise, second.fall}, {0.0, second.fall}, limit), "");
    EXPECT_NE(clockMismatch({second.rise, std::nan("")}, second, limit), "");
}

TEST(FlopRecheckCompare, SwappedEdgesFail) {
    const ClockCapacitance second{2.0e-15, 1.6e-15};
    const auto swapped = clockMismatch({second.fall, second.rise}, second, 0.05);
    EXPECT_NE(swapped.find("rise_capacitance"), std::string::npos) << swapped;
    EXPECT_NE(swapped.find("fall_capacitance"), std::string::npos) << swapped;
}

TEST(FlopRecheckCompare, StateOfEachBiasPoint) {
    // the rise reads storing 0 until Q_zero has risen, the fall reads storing 1 throughout
    ClockSweep sweep;
    sweep.bias = {0, 0.45, 0.9, 1.35, 1.8};
    sweep.storedZero = {1e-15, 1e-15, 1e-15, 1e-15, 1e-15};
    sweep.storedOne = {3e-15, 3e-15, 3e-15, 3e-15, 3e-15};
    sweep.qZero = {0, 0, 1.8, 1.8, 1.8};
    auto capacitance = clockCapacitance(sweep);
    EXPECT_DOUBLE_EQ(capacitance.rise, 2.25e-15);
    EXPECT_DOUBLE_EQ(capacitance.fall, 3e-15);
    sweep.qZero = {0, 0, 0, 1.8, 0};
    capacitance = clockCapacitance(sweep);
    EXPECT_DOUBLE_EQ(capacitance.rise, 1.75e-15);
    EXPECT_DOUBLE_EQ(capacitance.fall, 3e-15);

    sweep.qZero = {1.8, 0, 1.8, 1.8, 1.8};
    EXPECT_EQ(failure([&] { clockCapacitance(sweep); }), "the copy storing 0 has Q at 1.800 V with CLK low");
    sweep.qZero = {0, 0, 0, 0, 0};
    EXPECT_EQ(failure([&] { clockCapacitance(sweep); }), "the copy storing 0 never takes the 1 up to CLK at 1.8000 V");
    sweep.qZero = {0, 0, 1.8, 1.8, 1.8};
    sweep.storedOne.pop_back();
    EXPECT_NE(failure([&] { clockCapacitance(sweep); }), "");

    EXPECT_DOUBLE_EQ(chargeOverSwing({0, 0.6, 1.2}, {1e-15, 2e-15, 3e-15}), 2e-15);
    EXPECT_NE(failure([] { chargeOverSwing({0.1, 1.2}, {1e-15, 1e-15}); }), "");
    EXPECT_NE(failure([] { chargeOverSwing({0, 1.2, 1.2}, {1e-15, 1e-15, 1e-15}); }), "");
    EXPECT_NE(failure([] { chargeOverSwing({0, 1.2}, {1e-15, std::nan("")}); }), "");
}

TEST(FlopRecheckCompare, StoredOneHeld) {
    ClockSweep sweep;
    sweep.bias = {0, 0.6, 1.2};
    sweep.qOne = {1.2, 1.2, 1.2};
    EXPECT_EQ(stateMismatch(sweep), "");

    sweep.qOne[1] = 0;
    const auto lost = stateMismatch(sweep);
    EXPECT_EQ(lost, "CLK at 0.6000 V: Q is 0.000 V storing 1\n");
    sweep.qOne[1] = std::nan("");
    EXPECT_NE(stateMismatch(sweep), "");
    sweep.qOne.pop_back();
    EXPECT_NE(stateMismatch(sweep), "");
}

TEST(FlopRecheckCompare, NgspicePrintout) {
    const std::string printout = caseFile("clk_ac_garbled.out");
    EXPECT_DOUBLE_EQ(printedValue(printout, "cone0"), 1.742e-15);
    EXPECT_DOUBLE_EQ(printedValue(printout, "qone0"), 1.8);
    EXPECT_NE(failure([&] { printedValue(printout, "cone1"); }).find("not a number"), std::string::npos);
    EXPECT_NE(failure([&] { printedValue(printout, "cone2"); }).find("not a number"), std::string::npos);
    EXPECT_EQ(failure([&] { printedValue(printout, "czero0"); }), "ngspice printed no czero0");
}

TEST(FlopRecheckCompare, WrittenLibrary) {
    const auto written = writtenCapacitance(caseLibrary(), "dff", "CLK");
    EXPECT_DOUBLE_EQ(written.rise, 1.75e-15);
    EXPECT_DOUBLE_EQ(written.fall, 1.7e-15);
}

TEST(FlopRecheckCompare, MissingOrGarbledLibraryValueFails) {
    const auto clock = [](const Group& library) { writtenCapacitance(library, "dff", "CLK"); };
    EXPECT_EQ(failure([&] { clock(caseLibrary("pin (\"CLK\")", "pin (\"CK\")")); }), "cell dff has no pin CLK");
    EXPECT_EQ(failure([&] { clock(caseLibrary("cell (\"dff\")", "cell (\"df\")")); }), "the library has no cell dff");
    EXPECT_NE(failure([&] { clock(caseLibrary("rise_capacitance : 0.00175;", "")); }).find("rise_capacitance"),
              std::string::npos);
    EXPECT_NE(failure([&] { clock(caseLibrary("fall_capacitance : 0.0017;", "")); }).find("fall_capacitance"),
              std::string::npos);
    EXPECT_NE(failure([&] { clock(caseLibrary("0.0017;", "0.00l7;")); }).find("not a number"), std::string::npos);
    EXPECT_NE(failure([&] { clock(caseLibrary("0.00175;", "\"0.00175, 0.0018\";")); }).find("is a list"),
              std::string::npos);
}

namespace {

// Set from our own runs before the written figures were read. A transient of each flop (ideal CLK
// source, Q open, D held at 1, ramps of 0.1, 0.5 and 2 ns, each edge integrated for at least 3 ns
// from the start of its ramp) drew within 0.03% of the AC figure on both edges. The 5% leaves room
// for the job's own windows and time step, and a halved or doubled figure lies ten times past it.
constexpr double kCapacitanceLimit = 0.05;

// A swapped rise and fall cannot show on these cells. Both edges move the same clock inverter
// between the same two end states, and where the two copies hold different states their C
// differs by less than 0.001%.
void recheckClockCapacitance(const Flop& flop) {
    const auto sweep = clockSweep(flop);
    EXPECT_EQ(stateMismatch(sweep), "") << flop.cell;
    const auto second = clockCapacitance(sweep);
    std::printf("%s CLK at %.4g Hz: AC charge over swing %.4f fF rising, %.4f fF falling, the slave taking the 1 "
                "at %.4f V\n",
                flop.cell.c_str(), kAcFrequency, second.rise * 1e15, second.fall * 1e15, sweep.bias[takeOver(sweep)]);

    const auto library = adapt::liberty::read(writtenLibrary(flop).string());
    const auto written = writtenCapacitance(library, flop.cell, "CLK");
    std::printf("%s CLK: rise_capacitance %.4f fF (%+.2f%%), fall_capacitance %.4f fF (%+.2f%%)\n", flop.cell.c_str(),
                written.rise * 1e15, 100 * (written.rise - second.rise) / second.rise, written.fall * 1e15,
                100 * (written.fall - second.fall) / second.fall);
    EXPECT_EQ(clockMismatch(written, second, kCapacitanceLimit), "") << flop.cell;
}

}  // namespace

TEST(FlopRecheck, Sky130ClockCapacitance) { recheckClockCapacitance(kSky130Flop); }

TEST(FlopRecheck, IhpClockCapacitance) { recheckClockCapacitance(kIhpFlop); }
