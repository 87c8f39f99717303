#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <functional>
#include <algorithm>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "bench/stimulus.h"
#include "job/bench.h"
#include "job/characterise.h"
#include "kit/kit.h"
#include "scratch.h"
#include "spice/deck.h"
#include "shared.h"

using namespace adapt;

namespace {

kit::Cell enableBuffer() {
    kit::Cell cell;
    cell.name = "ebufn";
    cell.inputs = {"A", "TE_B"};
    cell.outputs = {"Z"};
    cell.functions["Z"] = "A";
    cell.threeState["Z"] = "TE_B";
    return cell;
}

liberty::Header header() { return test::kitThresholds(); }

// Input ramp from start over ramp, and an output that holds its level until release and then
// decays as exp(-(t - release) / tau) toward rail
measure::Waveform released(double vdd, bool pinRising, double start, double ramp, double driven, double rail,
                           double release, double tau) {
    measure::Waveform wave;
    wave.columns.resize(4);
    for (double t = 0; t <= release + 12 * tau; t += tau / 400) {
        const double along = std::clamp((t - start) / ramp, 0.0, 1.0);
        wave.time.push_back(t);
        wave.columns[0].push_back(pinRising ? along * vdd : (1 - along) * vdd);
        wave.columns[1].push_back(t < release ? driven : rail + (driven - rail) * std::exp(-(t - release) / tau));
        wave.columns[2].push_back(0);
        wave.columns[3].push_back(25);
    }
    return wave;
}

}  // namespace

TEST(ThreeState, UnitsAreTheEnabledDataArcThenEnableThenDisable) {
    const auto units = job::cellUnits(enableBuffer());
    ASSERT_EQ(units.size(), 3u);
    EXPECT_EQ(units[0].label(), "A@!TE_B>Z");
    EXPECT_EQ(units[0].timingType(), "combinational");
    EXPECT_EQ(units[0].when(), "!TE_B");
    EXPECT_EQ(units[0].sense(), "positive_unate");
    EXPECT_EQ(units[1].label(), "TE_B@enable>Z");
    EXPECT_EQ(units[1].timingType(), "three_state_enable");
    EXPECT_EQ(units[1].sense(), "negative_unate");
    EXPECT_EQ(units[1].when(), "");
    EXPECT_EQ(units[1].defaultName(), "TE_B~enable>Z");
    EXPECT_EQ(units[2].label(), "TE_B@disable>Z");
    EXPECT_EQ(units[2].timingType(), "three_state_disable");
    EXPECT_EQ(units[2].sense(), "positive_unate");
    EXPECT_EQ(units[2].defaultName(), "TE_B~disable>Z");
    EXPECT_EQ(job::findUnit(enableBuffer(), "TE_B@disable>Z").kind, bench::Kind::disable);
}

TEST(ThreeState, ActiveHighEnableTurnsTheSenses) {
    auto cell = enableBuffer();
    cell.inputs = {"A", "EN"};
    cell.threeState["Z"] = "!EN";
    const auto units = job::cellUnits(cell);
    ASSERT_EQ(units.size(), 3u);
    EXPECT_EQ(units[0].label(), "A@EN>Z");
    EXPECT_EQ(units[1].sense(), "positive_unate");
    EXPECT_EQ(units[2].sense(), "negative_unate");
    EXPECT_TRUE(bench::enablingLevel(cell, "Z", "EN"));
}

TEST(ThreeState, DataStatesDriveHighThenLow) {
    const auto [high, low] = bench::dataStates(enableBuffer(), "Z", "TE_B");
    EXPECT_EQ(high, (logic::Assignment{{"A", true}}));
    EXPECT_EQ(low, (logic::Assignment{{"A", false}}));
    EXPECT_TRUE(bench::floats(enableBuffer(), "Z", {{"A", false}, {"TE_B", true}}));
    EXPECT_FALSE(bench::floats(enableBuffer(), "Z", {{"A", true}, {"TE_B", false}}));
    EXPECT_THROW(bench::enablingLevel(enableBuffer(), "Y", "TE_B"), std::logic_error);
    EXPECT_THROW(bench::enablingLevel(enableBuffer(), "Z", "A"), std::logic_error);
}

TEST(ThreeState, DcCheckWantsZToFollowEachPullAndFailsWhenDriven) {
    const auto cell = enableBuffer();
    const logic::Assignment off{{"A", true}, {"TE_B", true}}, on{{"A", true}, {"TE_B", false}};
    // 10% of 1.8 V is 0.18 V
    EXPECT_EQ(job::functionMismatch(cell, off, {{"Z", 0.179}}, 1.8, 0.0), "");
    EXPECT_EQ(job::functionMismatch(cell, off, {{"Z", 1.621}}, 1.8, 1.8), "");
    const auto driven = job::functionMismatch(cell, off, {{"Z", 0.181}}, 1.8, 0.0);
    EXPECT_NE(driven.find("driven where it must float"), std::string::npos) << driven;
    EXPECT_NE(job::functionMismatch(cell, off, {{"Z", 1.8}}, 1.8, 0.0), "");
    EXPECT_NE(job::functionMismatch(cell, off, {{"Z", 0.0}}, 1.8, 1.8), "");
    // a floating output needs a pull, and a missing or garbled voltage fails
    EXPECT_NE(job::functionMismatch(cell, off, {{"Z", 0.0}}, 1.8), "");
    EXPECT_NE(job::functionMismatch(cell, off, {}, 1.8, 0.0), "");
    EXPECT_NE(job::functionMismatch(cell, off, {{"Z", std::nan("")}}, 1.8, 0.0), "");
    // enabled, the rail check holds
    EXPECT_EQ(job::functionMismatch(cell, on, {{"Z", 1.7}}, 1.8), "");
    EXPECT_NE(job::functionMismatch(cell, on, {{"Z", 0.2}}, 1.8), "");
}

TEST(ThreeState, ReleasedEdgeAgainstHandCalculation) {
    // TE_B rises over 100 ps from 100 ps and crosses 0.9 V at 150 ps. Z lets go at 160 ps from
    // 1.417 V toward 0 V with tau 200 ps. Moving 0.18 V takes tau ln(1.417 / 1.237) = 27.17 ps, so
    // the delay is 37.17 ps. The slew runs from 80% to 20% of the way, tau ln(4) = 277.26 ps.
    const auto limits = header();
    const double tau = 200e-12;
    const auto fall = released(1.8, true, 100e-12, 100e-12, 1.417, 0.0, 160e-12, tau);
    const auto edge = bench::measureRelease(limits, 1.8, fall, true, false, 100e-12, 3e-9);
    EXPECT_NEAR(edge.delay, 10e-12 + tau * std::log(1.417 / 1.237), 0.05e-12);
    EXPECT_NEAR(edge.transition, tau * std::log(4.0), 0.2e-12);

    // 0 to Z from 0.3 V toward 1.8 V: 0.18 V of a 1.5 V way is tau ln(1.5 / 1.32)
    const auto rise = released(1.8, true, 100e-12, 100e-12, 0.3, 1.8, 160e-12, tau);
    const auto up = bench::measureRelease(limits, 1.8, rise, true, true, 100e-12, 3e-9);
    EXPECT_NEAR(up.delay, 10e-12 + tau * std::log(1.5 / 1.32), 0.05e-12);
    EXPECT_NEAR(up.transition, tau * std::log(4.0), 0.2e-12);
    // a swapped sense finds no crossing
    EXPECT_THROW(bench::measureRelease(limits, 1.8, rise, true, false, 100e-12, 3e-9), measure::MeasureError);
}

TEST(ThreeState, ReleasedEdgeJustShortOfItsMoveOrWindowFails) {
    const auto limits = header();
    const double tau = 200e-12;
    // Z settles 0.179 V below where it was driven, so it never moves the 0.18 V
    auto wave = released(1.8, true, 100e-12, 100e-12, 1.417, 1.417 - 0.179, 160e-12, tau);
    EXPECT_THROW(bench::measureRelease(limits, 1.8, wave, true, false, 100e-12, 3e-9), measure::MeasureError);
    wave = released(1.8, true, 100e-12, 100e-12, 1.417, 1.417 - 0.181, 160e-12, tau);
    // it moves 0.18 V, yet never reaches its slew levels toward 0 V
    EXPECT_THROW(bench::measureRelease(limits, 1.8, wave, true, false, 100e-12, 3e-9), measure::MeasureError);
    // the window ends before the lower slew level, at 160 ps + tau ln(1.417 / 0.2834) = 482 ps
    wave = released(1.8, true, 100e-12, 100e-12, 1.417, 0.0, 160e-12, tau);
    EXPECT_THROW(bench::measureRelease(limits, 1.8, wave, true, false, 100e-12, 480e-12), measure::MeasureError);
    EXPECT_NO_THROW(bench::measureRelease(limits, 1.8, wave, true, false, 100e-12, 484e-12));
    // garbled waveform
    wave.columns[1].pop_back();
    EXPECT_THROW(bench::measureRelease(limits, 1.8, wave, true, false, 100e-12, 3e-9), std::exception);
}

TEST(ThreeState, EnableScheduleHoldsTheOtherRailUntilEachEnablingEdge) {
    const auto cell = enableBuffer();
    const auto limits = header();
    const bench::Context context{limits, cell, 1.8};
    const auto unit = job::cellUnits(cell)[1];
    const auto schedule = bench::stimulusFor(bench::Kind::enable).schedule(context, unit, {100e-12, 10e-15},
                                                                          {100e-12, 100e-12, 500e-12});
    const double first = schedule.marks.at("first"), second = schedule.marks.at("second");
    // TE_B falls at each enabling edge and rises once between them
    EXPECT_NE(schedule.sources.find("alter @vTE_B[pwl] = [ 0 1.8 5e-11 1.8 1.5e-10 0 6.5e-10 0 7.5e-10 1.8"),
              std::string::npos)
        << schedule.sources;
    // the hold lets go as each enabling edge starts, and takes Z again after the disabling edge
    std::ostringstream hold;
    hold << "alter @vfixg_Z[pwl] = [ 0 0.01 " << spice::number(first - 10e-12) << " 0.01 " << spice::number(first)
         << " 0";
    EXPECT_NE(schedule.sources.find(hold.str()), std::string::npos) << schedule.sources;
    EXPECT_NE(schedule.sources.find(spice::number(second) + " 0 ]"), std::string::npos) << schedule.sources;
    // A steps low under the hold, and the load sits on Z
    EXPECT_NE(schedule.sources.find("alter @vA[pwl] = [ 0 1.8 "), std::string::npos) << schedule.sources;
    EXPECT_NE(schedule.sources.find("alter cload_Z = 1e-14"), std::string::npos) << schedule.sources;
    EXPECT_EQ(schedule.probes.front(), "v(TE_B)");
}

TEST(ThreeState, CellsFileReadsThreeStateAndRefusesBadEntries) {
    const auto cells = kit::loadCells(ADAPT_SOURCE_DIR, "sky130hd");
    const auto& buffer = kit::findCell(cells, "sky130_fd_sc_hd__ebufn_4");
    EXPECT_EQ(buffer.threeState.at("Z"), "TE_B");
    EXPECT_EQ(buffer.reltol, 1e-5);
    EXPECT_EQ(kit::findCell(kit::loadCells(ADAPT_SOURCE_DIR, "ihp-sg13g2"), "sg13g2_ebufn_2").reltol, 1e-6);

    const test::ScratchFolder root;
    std::filesystem::create_directories(root / "cells");
    const std::string head = "[[cell]]\nname = \"ebufn\"\ninputs = [\"A\", \"TE_B\"]\noutputs = [\"Z\"]\n"
                             "function = { Z = \"A\" }\n";
    for (const std::string bad : {"three_state = { Y = \"TE_B\" }", "three_state = { Z = \"A&TE_B\" }",
                                  "three_state = { Z = \"EN\" }", "three_state = { Z = 1 }",
                                  "three_state = \"TE_B\"", "reltol = 2e-5", "reltol = 0", "reltol = \"1e-6\""}) {
        std::ofstream(root / "cells" / "nokit.toml") << head << bad << "\n";
        EXPECT_THROW(kit::loadCells(root.string(), "nokit"), kit::KitError) << bad;
    }
}

namespace {

// Pin ramps between the listed times, each over ramp, and an output given as a function of time
measure::Waveform stimulated(const std::vector<std::pair<double, bool>>& pinSteps, bool pinStartsHigh, double ramp,
                             double vdd, double stop, const std::function<double(double)>& output) {
    measure::Waveform wave;
    wave.columns.resize(4);
    for (double t = 0; t <= stop; t += 1e-12) {
        bool high = pinStartsHigh;
        double pin = high ? vdd : 0.0;
        for (const auto& [start, to] : pinSteps) {
            if (t < start) break;
            const double along = std::min((t - start) / ramp, 1.0);
            const double from = high ? vdd : 0.0, target = to ? vdd : 0.0;
            pin = from + along * (target - from);
            if (along >= 1.0) high = to;
        }
        wave.time.push_back(t);
        wave.columns[0].push_back(pin);
        wave.columns[1].push_back(output(t));
        wave.columns[2].push_back(0);
        wave.columns[3].push_back(25);
    }
    return wave;
}

double approach(double t, double start, double from, double to, double tau) {
    return t < start ? from : to + (from - to) * std::exp(-(t - start) / tau);
}

}  // namespace

// 2% of 1.8 V is 0.036 V: Z must sit within it of ground before the data changes and of the
// supply at the end, or the window is doubled.
TEST(ThreeState, DisableSettlesWithinTwoPercentOfEachRail) {
    const auto cell = enableBuffer();
    const auto limits = header();
    const bench::Context context{limits, cell, 1.8};
    const auto unit = job::cellUnits(cell)[2];
    const auto& stimulus = bench::stimulusFor(bench::Kind::disable);
    const auto schedule = stimulus.schedule(context, unit, {60e-12, 10e-15}, {100e-12, 100e-12, 3e-9});
    const double first = schedule.marks.at("first"), enable = schedule.marks.at("enable");
    const double second = schedule.marks.at("second"), tau = 200e-12;
    auto run = [&](double lowFloor, double highFloor) {
        const auto wave = stimulated({{first, true}, {enable, false}, {second, true}}, false, 100e-12, 1.8,
                                     schedule.stop, [&](double t) {
                                         if (t < enable) return approach(t, first + 60e-12, 1.7, lowFloor, tau);
                                         return approach(t, second + 60e-12, 0.3, 1.8 - highFloor, tau);
                                     });
        bool settled = false;
        const auto values = stimulus.evaluate(context, unit, schedule, wave, settled);
        return std::make_pair(settled, values);
    };
    const auto [settled, values] = run(0.035, 0.035);
    EXPECT_TRUE(settled);
    EXPECT_NEAR(values.at("cell_fall"), 10e-12 + tau * std::log((1.7 - 0.035) / (1.52 - 0.035)), 0.1e-12);
    EXPECT_FALSE(run(0.037, 0.035).first);
    EXPECT_FALSE(run(0.035, 0.037).first);
    // Z driven low before the first disabling edge is no disable edge at all
    const auto wrong = stimulated({{first, true}}, false, 100e-12, 1.8, schedule.stop, [](double) { return 0.0; });
    bool settled2 = false;
    EXPECT_THROW(stimulus.evaluate(context, unit, schedule, wrong, settled2), measure::MeasureError);
}

// Z must reach 1.764 V before the disabling edge between the two enabling edges.
TEST(ThreeState, EnableSettlesWithinTwoPercentBeforeTheDisablingEdge) {
    const auto cell = enableBuffer();
    const auto limits = header();
    const bench::Context context{limits, cell, 1.8};
    const auto unit = job::cellUnits(cell)[1];
    const auto& stimulus = bench::stimulusFor(bench::Kind::enable);
    const auto schedule = stimulus.schedule(context, unit, {60e-12, 10e-15}, {100e-12, 100e-12, 2e-9});
    const double first = schedule.marks.at("first"), off = schedule.marks.at("off");
    const double hold = schedule.marks.at("hold"), second = schedule.marks.at("second");
    auto settledWith = [&](double high) {
        const auto wave = stimulated({{first, false}, {off, true}, {second, false}}, true, 100e-12, 1.8,
                                     schedule.stop, [&](double t) {
                                         if (t < hold) return approach(t, first + 60e-12, 0.0, high, 100e-12);
                                         return approach(t, second + 60e-12, 1.8, 0.0, 100e-12);
                                     });
        bool settled = false;
        stimulus.evaluate(context, unit, schedule, wave, settled);
        return settled;
    };
    EXPECT_TRUE(settledWith(1.765));
    EXPECT_FALSE(settledWith(1.763));
}

TEST(ThreeState, DriverOffCapacitanceTakesTheLargerOverStatesInBothOrders) {
    const std::pair<std::string, job::Values> low{"!A&TE_B", {{"rise_capacitance", 5.1e-15}, {"fall_capacitance", 6.2e-15}}};
    const std::pair<std::string, job::Values> high{"A&TE_B", {{"rise_capacitance", 6.0e-15}, {"fall_capacitance", 5.9e-15}}};
    for (const auto& states : {std::vector{low, high}, std::vector{high, low}}) {
        const auto record = job::driverOffCapacitance(states, 1e-10);
        EXPECT_EQ(record.at("rise").get<double>(), 6.0e-15);
        EXPECT_EQ(record.at("fall").get<double>(), 6.2e-15);
        EXPECT_EQ(record.at("states").size(), 2u);
    }
    EXPECT_THROW(job::driverOffCapacitance({}, 1e-10), std::invalid_argument);
    auto missing = low;
    missing.second.erase("fall_capacitance");
    EXPECT_THROW(job::driverOffCapacitance({missing}, 1e-10), std::runtime_error);
    auto garbled = low;
    garbled.second["rise_capacitance"] = std::nan("");
    EXPECT_THROW(job::driverOffCapacitance({high, garbled}, 1e-10), std::runtime_error);
    garbled.second["rise_capacitance"] = -1e-15;
    EXPECT_THROW(job::driverOffCapacitance({garbled}, 1e-10), std::runtime_error);
}
