#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench/stimulus.h"
#include "job/bench.h"
#include "job/characterise.h"
#include "kit/kit.h"
#include "scratch.h"
#include "shared.h"

using namespace adapt;
using adapt::test::ScratchFolder;

namespace {

const kit::Cell& committed(const std::string& kitName, const std::string& name) {
    return test::committedCell(kitName, name);
}

const kit::Cell& scanFlop() { return committed("sky130hd", "sky130_fd_sc_hd__sdfxtp_1"); }
const kit::Cell& resetFlop() { return committed("ihp-sg13g2", "sg13g2_dfrbp_1"); }

kit::Cell madeUpFlop(const std::vector<std::string>& inputs, const std::string& nextState,
                     const std::string& clear = "") {
    kit::Cell cell;
    cell.name = "dff";
    cell.inputs = inputs;
    cell.outputs = {"Q"};
    cell.functions["Q"] = "IQ";
    cell.sequential = true;
    cell.flop.clockedOn = "CLK";
    cell.flop.nextState = nextState;
    cell.flop.clear = clear;
    cell.flop.master = {"m1", "m2"};
    cell.flop.slave = {"s1", "s2"};
    return cell;
}

// Parts of one made-up flip-flop entry, each valid until a case replaces it
struct FlopEntry {
    std::string inputs = "[\"CLK\", \"D\", \"RESET_B\"]";
    std::string ff = "{ clocked_on = \"CLK\", next_state = \"D\", clear = \"!RESET_B\" }";
    std::string masterNodes = "{ IQ = \"m1\", IQ_N = \"m2\" }";
    std::string slaveNodes = "{ IQ = \"s1\", IQ_N = \"s2\" }";
    std::string function = "{ Q = \"IQ\", Q_N = \"IQ_N\" }";
    bool withFlop = true;

    std::string text() const {
        std::string out = "[[cell]]\nname = \"nokit_dfrbp\"\ninputs = " + inputs + "\noutputs = [\"Q\", \"Q_N\"]\n";
        out += "function = " + function + "\n";
        if (withFlop) out += "ff = " + ff + "\n";
        if (!masterNodes.empty()) out += "master_nodes = " + masterNodes + "\n";
        if (!slaveNodes.empty()) out += "slave_nodes = " + slaveNodes + "\n";
        return out;
    }
};

// loadCells reads <root>/cells/<kit>.toml
std::vector<kit::Cell> loadEntry(const ScratchFolder& folder, const FlopEntry& entry) {
    std::filesystem::create_directories(folder / "cells");
    std::ofstream(folder / "cells" / "nokit.toml") << entry.text();
    return kit::loadCells(folder.string(), "nokit");
}

std::string kitErrorOf(const ScratchFolder& folder, const FlopEntry& entry) {
    try {
        loadEntry(folder, entry);
    } catch (const kit::KitError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no KitError for\n" << entry.text();
    return {};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

bench::Unit chargeUnit(const kit::Cell& cell, const std::string& pin) {
    const auto state = bench::chargeState(cell, pin);
    bench::Unit unit{cell.outputs.front(), {}, bench::Kind::charge};
    unit.state.pin = pin;
    unit.state.positive = !state.at(pin);
    for (const auto& input : cell.inputs)
        if (input != pin) unit.state.others.emplace_back(input, state.at(input));
    return unit;
}

}  // namespace

// Cell descriptions

TEST(FlopCells, CommittedFlopsReadTheirFfGroupAndStateNodes) {
    const auto& scan = scanFlop();
    EXPECT_TRUE(scan.sequential);
    EXPECT_EQ(scan.inputs, (std::vector<std::string>{"CLK", "D", "SCD", "SCE"}));
    EXPECT_EQ(scan.functions.at("Q"), "IQ");
    EXPECT_EQ(scan.flop.state, "IQ");
    EXPECT_EQ(scan.flop.stateNegated, "IQ_N");
    EXPECT_EQ(scan.flop.clockedOn, "CLK");
    EXPECT_EQ(scan.flop.nextState, "(D&!SCE) | (SCD&SCE)");
    EXPECT_EQ(scan.flop.clear, "");
    EXPECT_EQ(scan.flop.master.state, "a_1092_183#");
    EXPECT_EQ(scan.flop.master.negated, "a_933_413#");
    EXPECT_EQ(scan.flop.slave.state, "a_1349_413#");
    EXPECT_EQ(scan.flop.slave.negated, "a_1520_315#");

    const auto& reset = resetFlop();
    EXPECT_TRUE(reset.sequential);
    EXPECT_EQ(reset.outputs, (std::vector<std::string>{"Q", "Q_N"}));
    EXPECT_EQ(reset.functions.at("Q_N"), "IQ_N");
    EXPECT_EQ(reset.flop.clockedOn, "CLK");
    EXPECT_EQ(reset.flop.nextState, "D");
    EXPECT_EQ(reset.flop.clear, "!RESET_B");
    EXPECT_EQ(reset.flop.master.state, "net4");
    EXPECT_EQ(reset.flop.master.negated, "net6");
    EXPECT_EQ(reset.flop.slave.state, "net5");
    EXPECT_EQ(reset.flop.slave.negated, "net2");

    EXPECT_FALSE(committed("sky130hd", "sky130_fd_sc_hd__xor2_1").sequential);
    EXPECT_FALSE(committed("ihp-sg13g2", "sg13g2_ebufn_2").sequential);
}

TEST(FlopCells, MadeUpFlopReadsInEitherKeyOrder) {
    const ScratchFolder folder;
    FlopEntry entry;
    const auto cells = loadEntry(folder, entry);
    ASSERT_EQ(cells.size(), 1u);
    EXPECT_TRUE(cells.front().sequential);
    EXPECT_EQ(cells.front().flop.clear, "!RESET_B");
    EXPECT_EQ(cells.front().flop.master.state, "m1");
    EXPECT_EQ(cells.front().flop.master.negated, "m2");
    EXPECT_EQ(cells.front().flop.slave.state, "s1");
    EXPECT_EQ(cells.front().flop.slave.negated, "s2");

    entry.ff = "{ clear = \"!RESET_B\", next_state = \"D\", clocked_on = \"CLK\" }";
    entry.masterNodes = "{ IQ_N = \"m2\", IQ = \"m1\" }";
    const auto swapped = loadEntry(folder, entry);
    EXPECT_EQ(swapped.front().flop.clockedOn, "CLK");
    EXPECT_EQ(swapped.front().flop.nextState, "D");
    EXPECT_EQ(swapped.front().flop.clear, "!RESET_B");
    EXPECT_EQ(swapped.front().flop.master.state, "m1");
    EXPECT_EQ(swapped.front().flop.master.negated, "m2");

    // clear is optional
    entry.ff = "{ clocked_on = \"CLK\", next_state = \"D&RESET_B\" }";
    EXPECT_EQ(loadEntry(folder, entry).front().flop.clear, "");
}

TEST(FlopCells, BrokenFfGroupsAreRefused) {
    const ScratchFolder folder;
    const std::pair<std::string, std::string> ffCases[] = {
        {"{ next_state = \"D\" }", "ff needs clocked_on"},
        {"{ clocked_on = \"CLK\" }", "ff needs next_state"},
        {"{ clocked_on = \"CK\", next_state = \"D\" }", "clocked_on reads 'CK', not an input"},
        {"{ clocked_on = \"CLK&RESET_B\", next_state = \"D\" }", "clocked_on must name one input pin"},
        {"{ clocked_on = \"!CLK\", next_state = \"D\" }", "clocked_on must name one input pin"},
        {"{ clocked_on = \"CLK\", next_state = \"D&SE\" }", "next_state reads 'SE', not an input"},
        {"{ clocked_on = \"CLK\", next_state = \"D\", clear = \"!RST_B\" }", "clear reads 'RST_B', not an input"},
        {"{ clocked_on = \"CLK\", next_state = \"D\", preset = \"!RESET_B\" }", "ff has no key preset"},
        {"{ clocked_on = \"CLK\", next_state = 1 }", "ff needs next_state as a string"},
        {"{ clocked_on = \"CLK\", next_state = \"D\", clear = true }", "ff needs clear as a string"},
        {"\"CLK\"", "ff is not a table"},
    };
    for (const auto& [ff, part] : ffCases) {
        FlopEntry entry;
        entry.ff = ff;
        const auto message = kitErrorOf(folder, entry);
        EXPECT_TRUE(contains(message, part)) << ff << ": " << message;
    }

    // the state read in next_state is no input either
    FlopEntry stateRead;
    stateRead.ff = "{ clocked_on = \"CLK\", next_state = \"D&!IQ\" }";
    EXPECT_TRUE(contains(kitErrorOf(folder, stateRead), "next_state reads 'IQ'"));
}

TEST(FlopCells, LatchNodesMustNameBothStatesOfBothLatches) {
    const ScratchFolder folder;
    const std::pair<std::string, std::string> nodeCases[] = {
        {"", "needs master_nodes"},
        {"{ IQ = \"m1\" }", "master_nodes needs a node name for IQ_N"},
        {"{ IQ_N = \"m2\" }", "master_nodes needs a node name for IQ"},
        {"{ IQ = \"\", IQ_N = \"m2\" }", "master_nodes needs a node name for IQ"},
        {"{ IQ = [\"m1\"], IQ_N = \"m2\" }", "master_nodes needs a node name for IQ"},
        {"{ IQ = \"m1\", IQ_N = 2 }", "master_nodes needs a node name for IQ_N"},
        {"{ IQ = \"m1\", IQ_N = \"m2\", IQB = \"m3\" }", "master_nodes names 'IQB'"},
        {"[\"m1\", \"m2\"]", "needs master_nodes"},
    };
    for (const auto& [nodes, part] : nodeCases) {
        FlopEntry entry;
        entry.masterNodes = nodes;
        const auto message = kitErrorOf(folder, entry);
        EXPECT_TRUE(contains(message, part)) << nodes << ": " << message;
    }
    FlopEntry noSlave;
    noSlave.slaveNodes.clear();
    EXPECT_TRUE(contains(kitErrorOf(folder, noSlave), "needs slave_nodes"));
    FlopEntry halfSlave;
    halfSlave.slaveNodes = "{ IQ = \"s1\" }";
    EXPECT_TRUE(contains(kitErrorOf(folder, halfSlave), "slave_nodes needs a node name for IQ_N"));
}

TEST(FlopCells, FunctionsReadInputsOrTheStateOnly) {
    const ScratchFolder folder;
    for (const std::string function : {"{ Q = \"IQX\", Q_N = \"IQ_N\" }", "{ Q = \"IQ\", Q_N = \"!QN\" }",
                                       "{ Q = \"IQ&SET_B\", Q_N = \"IQ_N\" }"}) {
        FlopEntry entry;
        entry.function = function;
        const auto message = kitErrorOf(folder, entry);
        EXPECT_TRUE(contains(message, "neither an input nor a state of its ff group")) << function << ": " << message;
    }

    // an input and the state together are fine
    FlopEntry mixed;
    mixed.function = "{ Q = \"IQ&RESET_B\", Q_N = \"!IQ\" }";
    EXPECT_EQ(loadEntry(folder, mixed).front().functions.at("Q"), "IQ&RESET_B");

    // without an ff group, IQ is no state
    FlopEntry plain;
    plain.withFlop = false;
    plain.masterNodes.clear();
    plain.slaveNodes.clear();
    EXPECT_TRUE(contains(kitErrorOf(folder, plain), "reads 'IQ', neither an input nor a state"));
    plain.function = "{ Q = \"D\", Q_N = \"!D\" }";
    EXPECT_FALSE(loadEntry(folder, plain).front().sequential);
}

// Clocked data

TEST(FlopStimulus, ClockedDataTogglesOneDataPinWithTheClearOff) {
    const auto [scanOne, scanZero] = bench::clockedData(scanFlop());
    EXPECT_EQ(scanOne, (logic::Assignment{{"D", true}, {"SCD", false}, {"SCE", false}}));
    EXPECT_EQ(scanZero, (logic::Assignment{{"D", false}, {"SCD", false}, {"SCE", false}}));

    const auto [resetOne, resetZero] = bench::clockedData(resetFlop());
    EXPECT_EQ(resetOne, (logic::Assignment{{"D", true}, {"RESET_B", true}}));
    EXPECT_EQ(resetZero, (logic::Assignment{{"D", false}, {"RESET_B", true}}));

    // an active-high clear is held low
    const auto [one, zero] = bench::clockedData(madeUpFlop({"CLK", "D", "R"}, "D", "R"));
    EXPECT_EQ(one, (logic::Assignment{{"D", true}, {"R", false}}));
    EXPECT_EQ(zero, (logic::Assignment{{"D", false}, {"R", false}}));
}

TEST(FlopStimulus, ClockedDataTakesTheFirstDataPinInInputOrder) {
    const auto [dOne, dZero] = bench::clockedData(madeUpFlop({"CLK", "D", "E"}, "D&E"));
    EXPECT_EQ(dOne, (logic::Assignment{{"D", true}, {"E", true}}));
    EXPECT_EQ(dZero, (logic::Assignment{{"D", false}, {"E", true}}));

    const auto [eOne, eZero] = bench::clockedData(madeUpFlop({"CLK", "E", "D"}, "D&E"));
    EXPECT_EQ(eOne, (logic::Assignment{{"D", true}, {"E", true}}));
    EXPECT_EQ(eZero, (logic::Assignment{{"D", true}, {"E", false}}));

    // a data pin that the next state inverts starts high
    const auto [invertedOne, invertedZero] = bench::clockedData(madeUpFlop({"CLK", "D"}, "!D"));
    EXPECT_EQ(invertedOne, (logic::Assignment{{"D", false}}));
    EXPECT_EQ(invertedZero, (logic::Assignment{{"D", true}}));
    const auto [mixedOne, mixedZero] = bench::clockedData(madeUpFlop({"CLK", "D", "E"}, "!D&E"));
    EXPECT_EQ(mixedOne, (logic::Assignment{{"D", false}, {"E", true}}));
    EXPECT_EQ(mixedZero, (logic::Assignment{{"D", true}, {"E", true}}));
    const auto [swappedOne, swappedZero] = bench::clockedData(madeUpFlop({"CLK", "E", "D"}, "!D&E"));
    EXPECT_EQ(swappedOne, (logic::Assignment{{"D", false}, {"E", true}}));
    EXPECT_EQ(swappedZero, (logic::Assignment{{"D", false}, {"E", false}}));

    // the clock may come anywhere in the list
    const auto [lateOne, lateZero] = bench::clockedData(madeUpFlop({"D", "CLK"}, "D"));
    EXPECT_EQ(lateOne, (logic::Assignment{{"D", true}}));
    EXPECT_EQ(lateZero, (logic::Assignment{{"D", false}}));
}

TEST(FlopStimulus, ClockedDataFailsWhereNoPinFlipsTheNextState) {
    EXPECT_THROW(bench::clockedData(madeUpFlop({"CLK", "D"}, "D|!D")), std::runtime_error);
    EXPECT_THROW(bench::clockedData(madeUpFlop({"CLK", "D"}, "0")), std::runtime_error);
    // the only flipping pin is the clock, which stays low
    EXPECT_THROW(bench::clockedData(madeUpFlop({"CLK", "D"}, "CLK")), std::runtime_error);
    // the clear always holds
    EXPECT_THROW(bench::clockedData(madeUpFlop({"CLK", "D", "R"}, "D", "R|!R")), std::runtime_error);
    // the clear holds wherever D flips the next state
    EXPECT_THROW(bench::clockedData(madeUpFlop({"CLK", "D", "R"}, "D&R", "R")), std::runtime_error);
    EXPECT_THROW(bench::clockedData(committed("sky130hd", "sky130_fd_sc_hd__xor2_1")), std::logic_error);
}

// Charge states

// A data pin starts where the next state is 1, which the deck's default master level agrees with
TEST(FlopStimulus, ChargeStatesHoldTheClockLowAndSensitiseThePin) {
    const std::pair<std::string, logic::Assignment> scanCases[] = {
        {"D", {{"CLK", false}, {"D", true}, {"SCD", false}, {"SCE", false}}},
        {"SCD", {{"CLK", false}, {"D", false}, {"SCD", true}, {"SCE", true}}},
        {"SCE", {{"CLK", false}, {"D", true}, {"SCD", false}, {"SCE", false}}},
    };
    const auto scanNext = logic::Expr::parse(scanFlop().flop.nextState);
    for (const auto& [pin, expected] : scanCases) {
        const auto state = bench::chargeState(scanFlop(), pin);
        EXPECT_EQ(state, expected) << pin;
        auto flipped = state;
        flipped[pin] = !flipped[pin];
        EXPECT_NE(scanNext.eval(state), scanNext.eval(flipped)) << pin;
        EXPECT_TRUE(scanNext.eval(state)) << pin;
    }

    EXPECT_EQ(bench::chargeState(resetFlop(), "D"),
              (logic::Assignment{{"CLK", false}, {"D", true}, {"RESET_B", true}}));
    // with an inverting next state the data pin starts low
    EXPECT_EQ(bench::chargeState(madeUpFlop({"CLK", "D"}, "!D"), "D"), (logic::Assignment{{"CLK", false}, {"D", false}}));
    // the clear pin starts off, with a 1 for it to clear
    EXPECT_EQ(bench::chargeState(resetFlop(), "RESET_B"),
              (logic::Assignment{{"CLK", false}, {"D", true}, {"RESET_B", true}}));
    EXPECT_EQ(bench::chargeState(madeUpFlop({"CLK", "D", "R"}, "D", "R"), "R"),
              (logic::Assignment{{"CLK", false}, {"D", true}, {"R", false}}));
}

TEST(FlopStimulus, ChargeStateRefusesTheClockAndPinsItCannotUse) {
    EXPECT_THROW(bench::chargeState(scanFlop(), "CLK"), std::logic_error);
    EXPECT_THROW(bench::chargeState(resetFlop(), "CLK"), std::logic_error);
    EXPECT_THROW(bench::chargeState(resetFlop(), "SCD"), std::logic_error);
    EXPECT_THROW(bench::chargeState(resetFlop(), "Q"), std::logic_error);
    EXPECT_THROW(bench::chargeState(committed("sky130hd", "sky130_fd_sc_hd__xor2_1"), "A"), std::logic_error);
    // E never reaches the next state
    EXPECT_THROW(bench::chargeState(madeUpFlop({"CLK", "D", "E"}, "D"), "E"), std::runtime_error);
}

// Stored states and output levels

TEST(FlopStimulus, ReachableStatesFollowTheClear) {
    const std::vector<bool> both{false, true}, low{false};
    for (bool data : {false, true}) {
        EXPECT_EQ(bench::reachableStates(resetFlop(), {{"CLK", false}, {"D", data}, {"RESET_B", false}}), low);
        EXPECT_EQ(bench::reachableStates(resetFlop(), {{"CLK", true}, {"D", data}, {"RESET_B", true}}), both);
    }
    EXPECT_EQ(bench::reachableStates(scanFlop(), {{"CLK", false}, {"D", false}, {"SCD", false}, {"SCE", false}}), both);
    EXPECT_EQ(bench::reachableStates(committed("sky130hd", "sky130_fd_sc_hd__xor2_1"), {{"A", true}, {"B", false}}),
              low);
    // the clear pin is needed to tell
    EXPECT_THROW(bench::reachableStates(resetFlop(), {{"CLK", false}, {"D", true}}), std::runtime_error);
}

TEST(FlopStimulus, OutputLevelsFollowTheStoredState) {
    const logic::Assignment inputs{{"CLK", false}, {"D", true}, {"RESET_B", true}};
    EXPECT_FALSE(bench::outputLevel(resetFlop(), "Q", inputs, false));
    EXPECT_TRUE(bench::outputLevel(resetFlop(), "Q", inputs, true));
    EXPECT_TRUE(bench::outputLevel(resetFlop(), "Q_N", inputs, false));
    EXPECT_FALSE(bench::outputLevel(resetFlop(), "Q_N", inputs, true));
    // the inputs do not reach the outputs
    EXPECT_FALSE(bench::outputLevel(resetFlop(), "Q", {{"D", true}}, false));
    EXPECT_TRUE(bench::outputLevel(scanFlop(), "Q", {}, true));
    EXPECT_FALSE(bench::outputLevel(scanFlop(), "Q", {}, false));

    // a combinational output ignores the stored state
    const auto& xor2 = committed("sky130hd", "sky130_fd_sc_hd__xor2_1");
    for (bool stored : {false, true}) {
        EXPECT_TRUE(bench::outputLevel(xor2, "X", {{"A", true}, {"B", false}}, stored));
        EXPECT_FALSE(bench::outputLevel(xor2, "X", {{"A", true}, {"B", true}}, stored));
    }
    EXPECT_THROW(bench::outputLevel(resetFlop(), "QB", inputs, true), std::out_of_range);
}

// Units

TEST(FlopUnits, ClockedUnitIsARisingEdgeArc) {
    bench::Unit unit{"Q", {}, bench::Kind::clocked};
    unit.state.pin = "CLK";
    EXPECT_EQ(unit.label(), "CLK>Q");
    EXPECT_EQ(unit.timingType(), "rising_edge");
    EXPECT_EQ(unit.sense(), "non_unate");
    EXPECT_EQ(unit.defaultName(), "CLK~rise>Q");
    EXPECT_EQ(unit.when(), "");
    EXPECT_EQ(unit.sdfCond(), "");
    unit.state.positive = false;
    EXPECT_EQ(unit.sense(), "non_unate");
}

TEST(FlopUnits, ChargeUnitIsNoTimingArc) {
    const auto unit = chargeUnit(scanFlop(), "D");
    EXPECT_EQ(unit.label(), "D@charge&!CLK&!SCD&!SCE");
    EXPECT_FALSE(unit.state.positive);
    EXPECT_EQ(unit.when(), "");
    EXPECT_THROW(unit.timingType(), std::logic_error);
    EXPECT_THROW(unit.defaultName(), std::logic_error);

    const auto clear = chargeUnit(resetFlop(), "RESET_B");
    EXPECT_EQ(clear.label(), "RESET_B@charge&!CLK&D");
    EXPECT_FALSE(clear.state.positive);
    EXPECT_EQ(chargeUnit(scanFlop(), "SCD").label(), "SCD@charge&!CLK&!D&SCE");

    bench::Unit bare{"Q", {}, bench::Kind::charge};
    bare.state.pin = "D";
    EXPECT_EQ(bare.label(), "D@charge");
}

TEST(FlopUnits, CellUnitsAreOneClockArcPerOutput) {
    const auto scan = job::cellUnits(scanFlop());
    ASSERT_EQ(scan.size(), 1u);
    EXPECT_EQ(scan[0].label(), "CLK>Q");
    EXPECT_EQ(scan[0].kind, bench::Kind::clocked);

    const auto reset = job::cellUnits(resetFlop());
    ASSERT_EQ(reset.size(), 2u);
    EXPECT_EQ(reset[0].label(), "CLK>Q");
    EXPECT_EQ(reset[1].label(), "CLK>Q_N");
    for (const auto& unit : reset) {
        EXPECT_EQ(unit.kind, bench::Kind::clocked);
        EXPECT_EQ(unit.state.pin, "CLK");
        EXPECT_TRUE(unit.state.others.empty());
    }
    EXPECT_EQ(job::findUnit(resetFlop(), "CLK>Q_N").output, "Q_N");
    EXPECT_ANY_THROW(job::findUnit(resetFlop(), "D>Q"));
}

// Deck and DC check

TEST(FlopDeck, StateLinesSetTheLatchNodesFromTheParameters) {
    EXPECT_STREQ(job::kStoredParameter, "adapt_stored");
    EXPECT_STREQ(job::kMasterParameter, "adapt_master");
    EXPECT_EQ(job::stateLines(resetFlop(), 1.2),
              "* latch levels of the flip-flop, set by a DC point\n"
              ".param adapt_stored=0 adapt_master=1\n"
              ".nodeset v(xdut.net5)={adapt_stored*1.2} v(xdut.net2)={(1-adapt_stored)*1.2}"
              " v(xdut.net4)={adapt_master*1.2} v(xdut.net6)={(1-adapt_master)*1.2}\n");
    EXPECT_EQ(job::stateLines(scanFlop(), 1.62),
              "* latch levels of the flip-flop, set by a DC point\n"
              ".param adapt_stored=0 adapt_master=1\n"
              ".nodeset v(xdut.a_1349_413#)={adapt_stored*1.62} v(xdut.a_1520_315#)={(1-adapt_stored)*1.62}"
              " v(xdut.a_1092_183#)={adapt_master*1.62} v(xdut.a_933_413#)={(1-adapt_master)*1.62}\n");
}

// With the clock high the master holds the state; with it low it follows the data, or the clear
TEST(FlopDeck, MasterLevelFollowsTheClockPhase) {
    const auto& cell = resetFlop();
    for (bool stored : {false, true}) {
        EXPECT_EQ(bench::masterLevel(cell, {{"CLK", true}, {"D", !stored}, {"RESET_B", true}}, stored), stored);
        EXPECT_EQ(bench::masterLevel(cell, {{"CLK", false}, {"D", true}, {"RESET_B", true}}, stored), true);
        EXPECT_EQ(bench::masterLevel(cell, {{"CLK", false}, {"D", false}, {"RESET_B", true}}, stored), false);
        EXPECT_EQ(bench::masterLevel(cell, {{"CLK", false}, {"D", true}, {"RESET_B", false}}, stored), false);
    }
    const auto& scan = scanFlop();
    EXPECT_TRUE(bench::masterLevel(scan, {{"CLK", false}, {"D", false}, {"SCD", true}, {"SCE", true}}, false));
    EXPECT_FALSE(bench::masterLevel(scan, {{"CLK", false}, {"D", true}, {"SCD", false}, {"SCE", true}}, true));
    EXPECT_THROW(bench::masterLevel(cell, {{"D", true}, {"RESET_B", true}}, false), std::out_of_range);
    EXPECT_THROW(bench::masterLevel(committed("ihp-sg13g2", "sg13g2_buf_8"), {{"A", true}}, false), std::logic_error);
}

TEST(FlopDeck, FunctionCheckWantsTheStoredStateOnItsRail) {
    const auto& cell = resetFlop();
    const logic::Assignment held{{"CLK", false}, {"D", true}, {"RESET_B", true}};

    // 10% of 1.2 V is 0.12 V
    EXPECT_EQ(job::functionMismatch(cell, held, {{"Q", 1.2}, {"Q_N", 0.0}}, 1.2, -1, true), "");
    EXPECT_EQ(job::functionMismatch(cell, held, {{"Q", 1.081}, {"Q_N", 0.119}}, 1.2, -1, true), "");
    EXPECT_EQ(job::functionMismatch(cell, held, {{"Q", 0.0}, {"Q_N", 1.2}}, 1.2, -1, false), "");
    EXPECT_EQ(job::functionMismatch(cell, held, {{"Q", 0.119}, {"Q_N", 1.081}}, 1.2, -1, false), "");

    const auto justLow = job::functionMismatch(cell, held, {{"Q", 1.079}, {"Q_N", 0.0}}, 1.2, -1, true);
    EXPECT_TRUE(contains(justLow, "Q sits at 1.079 V")) << justLow;
    EXPECT_NE(job::functionMismatch(cell, held, {{"Q", 0.0}, {"Q_N", 1.2}}, 1.2, -1, true).find("Q sits at 0 V"),
              std::string::npos);
    EXPECT_NE(job::functionMismatch(cell, held, {{"Q", 0.121}, {"Q_N", 1.2}}, 1.2, -1, false), "");
    const auto negated = job::functionMismatch(cell, held, {{"Q", 0.0}, {"Q_N", 1.079}}, 1.2, -1, false);
    EXPECT_TRUE(contains(negated, "Q_N sits at 1.079 V")) << negated;

    // the wrong rail is reported as a lost state
    const auto wrong = job::functionMismatch(cell, held, {{"Q", 1.2}, {"Q_N", 0.0}}, 1.2, -1, false);
    EXPECT_TRUE(contains(wrong, "IQ=0")) << wrong;
    EXPECT_TRUE(contains(wrong, "where its function gives 0, so the stored state did not hold")) << wrong;

    // a combinational cell's message does not mention a stored state
    const auto& xor2 = committed("sky130hd", "sky130_fd_sc_hd__xor2_1");
    const auto plain = job::functionMismatch(xor2, {{"A", true}, {"B", false}}, {{"X", 0.0}}, 1.8);
    EXPECT_NE(plain, "");
    EXPECT_FALSE(contains(plain, "stored")) << plain;

    // missing or garbled voltages fail
    EXPECT_NE(job::functionMismatch(cell, held, {{"Q", 1.2}}, 1.2, -1, true), "");
    EXPECT_NE(job::functionMismatch(cell, held, {{"Q", 1.2}, {"Q_N", std::nan("")}}, 1.2, -1, true), "");
}
