#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "bench/stimulus.h"
#include "job/characterise.h"
#include "kit/kit.h"
#include "shared.h"

using namespace adapt;

namespace {

const kit::Cell& committed(const std::string& kitName, const std::string& name) {
    return test::committedCell(kitName, name);
}

const kit::Cell& scanFlop() { return committed("sky130hd", "sky130_fd_sc_hd__sdfxtp_1"); }
const kit::Cell& resetFlop() { return committed("ihp-sg13g2", "sg13g2_dfrbp_1"); }

liberty::Header header() { return test::kitThresholds(); }

// Rise and fall ramps differ so that a swapped ramp moves a mark
const bench::Timing slowRise{100e-12, 80e-12, 500e-12};
const bench::Timing slowFall{80e-12, 100e-12, 500e-12};
const bench::Point point{60e-12, 10e-15};

const bench::Stimulus& clocked() { return bench::stimulusFor(bench::Kind::clocked); }
const bench::Stimulus& charging() { return bench::stimulusFor(bench::Kind::charge); }

bench::Unit clockUnit(const kit::Cell& cell, const std::string& output) {
    for (const auto& unit : job::cellUnits(cell))
        if (unit.output == output) return unit;
    throw std::logic_error("no clock arc to " + output);
}

// Built as pinCapacitance builds it
bench::Unit chargeUnit(const kit::Cell& cell, const std::string& pin) {
    const auto state = bench::chargeState(cell, pin);
    bench::Unit unit{cell.outputs.front(), {}, bench::Kind::charge};
    unit.state.pin = pin;
    unit.state.positive = !state.at(pin);
    for (const auto& input : cell.inputs)
        if (input != pin) unit.state.others.emplace_back(input, state.at(input));
    return unit;
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// Made-up waveforms

using Corners = std::vector<std::pair<double, double>>;

// Linear between corners, flat outside them
double through(const Corners& corners, double t) {
    if (corners.empty()) return 0;
    if (t <= corners.front().first) return corners.front().second;
    for (std::size_t i = 1; i < corners.size(); ++i) {
        const auto& [t0, v0] = corners[i - 1];
        const auto& [t1, v1] = corners[i];
        if (t < t1) return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    }
    return corners.back().second;
}

// One sample a picosecond to stop, in the columns pinProbes gives: pin, output, pin source
// current, temperature
measure::Waveform sampled(double stop, const Corners& pin, const Corners& output, const Corners& current) {
    measure::Waveform wave;
    wave.columns.resize(4);
    const long last = std::lround(stop / 1e-12);
    for (long k = 0; k <= last; ++k) {
        const double t = k * 1e-12;
        wave.time.push_back(t);
        wave.columns[0].push_back(through(pin, t));
        wave.columns[1].push_back(through(output, t));
        wave.columns[2].push_back(through(current, t));
        wave.columns[3].push_back(25);
    }
    return wave;
}

// Source current of a pin edge: a triangle over the ramp holding the charge. It is negative while
// the source charges the pin, as ngspice gives i(v...).
Corners pulse(double start, double ramp, double charge) {
    return {{start, 0}, {start + ramp / 2, 2 * charge / ramp}, {start + ramp, 0}};
}

Corners joined(Corners first, const Corners& then) {
    first.insert(first.end(), then.begin(), then.end());
    return first;
}

Corners clockCorners(const bench::Schedule& schedule, const bench::Timing& timing, double vdd) {
    const double first = schedule.marks.at("first"), fall = schedule.marks.at("fall");
    const double second = schedule.marks.at("second");
    return {{first, 0}, {first + timing.rampRise, vdd}, {fall, vdd}, {fall + timing.rampFall, 0},
            {second, 0}, {second + timing.rampRise, vdd}};
}

// How far the output sits from the rail it should be at: before the first edge, at the clock's
// fall, at the second edge and at the end
struct Offsets {
    double before = 0, atFall = 0, atSecond = 0, atEnd = 0;
};

// Output edges: start after the clock edge's own start, and full-swing length
struct Swings {
    double firstStart = 0, firstLength = 0, secondStart = 0, secondLength = 0;
};

// Q (follows) goes 0, 1, 0 over the two clock edges and Q_N the other way round. Between the
// clock's fall and the second edge the output moves from its level at fall to its level at second.
Corners outputCorners(const bench::Schedule& schedule, double vdd, bool follows, const Offsets& offsets,
                      const Swings& swings) {
    const double first = schedule.marks.at("first"), fall = schedule.marks.at("fall");
    const double second = schedule.marks.at("second");
    auto level = [&](bool stored, double offset) { return stored == follows ? vdd - offset : offset; };
    const double before = level(false, offsets.before), atFall = level(true, offsets.atFall);
    const double atSecond = level(true, offsets.atSecond), atEnd = level(false, offsets.atEnd);
    return {{first + swings.firstStart, before},
            {first + swings.firstStart + swings.firstLength, atFall},
            {fall + 20e-12, atFall},
            {fall + 60e-12, atSecond},
            {second + swings.secondStart, atSecond},
            {second + swings.secondStart + swings.secondLength, atEnd}};
}

// Q rises 120 ps after the first edge starts over 150 ps and falls 140 ps after the second over 200 ps
const Swings qSwings{120e-12, 150e-12, 140e-12, 200e-12};
// Q_N falls 130 ps after the first edge over 160 ps and rises 110 ps after the second over 120 ps
const Swings qnSwings{130e-12, 160e-12, 110e-12, 120e-12};

}  // namespace

// Clocked schedule

// first 50 ps, fall 650 ps, change 730 ps, second 730 + 20 + 500 + 1000 = 2250 ps, stop 2850 ps
TEST(ClockedStimulus, ScheduleChangesTheDataAsTheClockFallEnds) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = clockUnit(scanFlop(), "Q");
    const auto schedule = clocked().schedule(context, unit, point, slowRise);

    EXPECT_DOUBLE_EQ(schedule.marks.at("first"), 50e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("fall"), 650e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("change"), 730e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("second"), 2250e-12);
    EXPECT_DOUBLE_EQ(schedule.stop, 2850e-12);
    EXPECT_EQ(schedule.sources,
              "alter @vCLK[pwl] = [ 0 0 5e-11 0 1.5e-10 1.8 6.5e-10 1.8 7.3e-10 0 2.25e-09 0 2.35e-09 1.8 ]\n"
              "alter @vD[pwl] = [ 0 1.8 7.3e-10 1.8 7.5e-10 0 ]\n"
              "alter @vSCD[pwl] = [ 0 0 1 0 ]\n"
              "alter @vSCE[pwl] = [ 0 0 1 0 ]\n"
              "alter cload_Q = 1e-14\n");
    EXPECT_EQ(schedule.probes, (std::vector<std::string>{"v(CLK)", "v(Q)", "i(vCLK)", "v(tsense)"}));

    // with the ramps the other way round the fall ends at the same 730 ps
    const auto other = clocked().schedule(context, unit, point, slowFall);
    EXPECT_DOUBLE_EQ(other.marks.at("fall"), 630e-12);
    EXPECT_DOUBLE_EQ(other.marks.at("change"), 730e-12);
    EXPECT_DOUBLE_EQ(other.marks.at("second"), 2250e-12);
    EXPECT_DOUBLE_EQ(other.stop, 2830e-12);
    const std::string clock = "alter @vCLK[pwl] = [ 0 0 5e-11 0 1.3e-10 1.8 6.3e-10 1.8 7.3e-10 0 "
                              "2.25e-09 0 2.33e-09 1.8 ]";
    EXPECT_TRUE(contains(other.sources, clock + "\n")) << other.sources;
    EXPECT_TRUE(contains(other.sources, "alter @vD[pwl] = [ 0 1.8 7.3e-10 1.8 7.5e-10 0 ]\n")) << other.sources;

    for (const auto& [timing, made] : {std::make_pair(slowRise, schedule), std::make_pair(slowFall, other)}) {
        const double change = made.marks.at("change"), second = made.marks.at("second");
        EXPECT_DOUBLE_EQ(change, made.marks.at("fall") + timing.rampFall);
        EXPECT_GE(second - change, timing.window + 1e-9 + 20e-12);
        EXPECT_DOUBLE_EQ(made.stop, second + timing.rampRise + timing.window);
        EXPECT_LT(made.marks.at("first"), made.marks.at("fall"));
    }
}

// 1.2 V: D stores 1 then 0, and RESET_B stays high through both edges
TEST(ClockedStimulus, ScheduleHoldsTheClearOffOnTheResetFlop) {
    const auto limits = header();
    const bench::Context context{limits, resetFlop(), 1.2};
    for (const std::string output : {"Q", "Q_N"}) {
        const auto schedule = clocked().schedule(context, clockUnit(resetFlop(), output), point, slowRise);
        EXPECT_EQ(schedule.sources,
                  "alter @vCLK[pwl] = [ 0 0 5e-11 0 1.5e-10 1.2 6.5e-10 1.2 7.3e-10 0 2.25e-09 0 2.35e-09 1.2 ]\n"
                  "alter @vD[pwl] = [ 0 1.2 7.3e-10 1.2 7.5e-10 0 ]\n"
                  "alter @vRESET_B[pwl] = [ 0 1.2 1 1.2 ]\n"
                  "alter cload_Q = " + std::string(output == "Q" ? "1e-14" : "1e-15") + "\n"
                  "alter cload_Q_N = " + std::string(output == "Q" ? "1e-15" : "1e-14") + "\n")
            << output;
        EXPECT_EQ(schedule.probes[1], "v(" + output + ")");
    }
}

// Clocked evaluation

// CLK crosses 0.9 V at 100 ps and 2300 ps. Q crosses 0.9 V at 170 + 75 = 245 ps and 2390 + 100 =
// 2490 ps, with 20% to 80% slews of 0.6 times its 150 ps and 200 ps lengths.
TEST(ClockedStimulus, QRisesFromTheFirstEdgeAndFallsFromTheSecond) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = clockUnit(scanFlop(), "Q");
    const auto schedule = clocked().schedule(context, unit, point, slowRise);
    const auto wave = sampled(schedule.stop, clockCorners(schedule, slowRise, 1.8),
                              outputCorners(schedule, 1.8, true, {}, qSwings), {});
    bool settled = false;
    const auto values = clocked().evaluate(context, unit, schedule, wave, settled);
    EXPECT_TRUE(settled);
    EXPECT_NEAR(values.at("cell_rise"), 145e-12, 0.5e-12);
    EXPECT_NEAR(values.at("rise_transition"), 90e-12, 0.5e-12);
    EXPECT_NEAR(values.at("cell_fall"), 190e-12, 0.5e-12);
    EXPECT_NEAR(values.at("fall_transition"), 120e-12, 0.5e-12);
}

// 1.2 V: CLK crosses 0.6 V at 100 ps and second + 50 ps. Q_N crosses it at 180 + 80 = 260 ps and
// at second + 110 + 60 ps.
TEST(ClockedStimulus, QNFallsFromTheFirstEdgeAndRisesFromTheSecond) {
    const auto limits = header();
    const bench::Context context{limits, resetFlop(), 1.2};
    const auto unit = clockUnit(resetFlop(), "Q_N");
    const auto schedule = clocked().schedule(context, unit, point, slowRise);
    const auto wave = sampled(schedule.stop, clockCorners(schedule, slowRise, 1.2),
                              outputCorners(schedule, 1.2, false, {}, qnSwings), {});
    bool settled = false;
    const auto values = clocked().evaluate(context, unit, schedule, wave, settled);
    EXPECT_TRUE(settled);
    EXPECT_NEAR(values.at("cell_fall"), 160e-12, 0.5e-12);
    EXPECT_NEAR(values.at("fall_transition"), 96e-12, 0.5e-12);
    EXPECT_NEAR(values.at("cell_rise"), 120e-12, 0.5e-12);
    EXPECT_NEAR(values.at("rise_transition"), 72e-12, 0.5e-12);

    // Q on the same flop goes the other way
    const auto qUnit = clockUnit(resetFlop(), "Q");
    const auto qWave = sampled(schedule.stop, clockCorners(schedule, slowRise, 1.2),
                               outputCorners(schedule, 1.2, true, {}, qSwings), {});
    const auto qValues = clocked().evaluate(context, qUnit, schedule, qWave, settled);
    EXPECT_TRUE(settled);
    EXPECT_NEAR(qValues.at("cell_rise"), 145e-12, 0.5e-12);
    EXPECT_NEAR(qValues.at("cell_fall"), 190e-12, 0.5e-12);

    // a Q_N waveform read as Q starts at the wrong rail
    EXPECT_THROW(clocked().evaluate(context, qUnit, schedule, wave, settled), measure::MeasureError);
}

namespace {

// Each flop at its own supply, with 2% of it and a millivolt either side
struct SettleCase {
    const kit::Cell& cell;
    std::string output;
    double vdd;
    double inside, outside;
    bool follows;
    Swings swings;
};

std::vector<SettleCase> settleCases() {
    return {{scanFlop(), "Q", 1.8, 0.035, 0.037, true, qSwings},
            {resetFlop(), "Q", 1.2, 0.023, 0.025, true, qSwings},
            {resetFlop(), "Q_N", 1.2, 0.023, 0.025, false, qnSwings}};
}

}  // namespace

TEST(ClockedStimulus, OutputMustSitAtTheStoredZeroBeforeTheFirstEdge) {
    const auto limits = header();
    for (const auto& c : settleCases()) {
        const bench::Context context{limits, c.cell, c.vdd};
        const auto unit = clockUnit(c.cell, c.output);
        const auto schedule = clocked().schedule(context, unit, point, slowRise);
        auto run = [&](double before) {
            Offsets offsets;
            offsets.before = before;
            const auto wave = sampled(schedule.stop, clockCorners(schedule, slowRise, c.vdd),
                                      outputCorners(schedule, c.vdd, c.follows, offsets, c.swings), {});
            bool settled = false;
            clocked().evaluate(context, unit, schedule, wave, settled);
            return settled;
        };
        EXPECT_TRUE(run(c.inside)) << c.output;
        EXPECT_THROW(run(c.outside), measure::MeasureError) << c.output;
        // already at the state the first edge stores
        EXPECT_THROW(run(c.vdd), measure::MeasureError) << c.output;
    }
}

TEST(ClockedStimulus, OutputMustSettleWithinTwoPercentAtFallSecondAndEnd) {
    const auto limits = header();
    for (const auto& c : settleCases()) {
        const bench::Context context{limits, c.cell, c.vdd};
        const auto unit = clockUnit(c.cell, c.output);
        const auto schedule = clocked().schedule(context, unit, point, slowRise);
        auto settledWith = [&](const Offsets& offsets) {
            const auto wave = sampled(schedule.stop, clockCorners(schedule, slowRise, c.vdd),
                                      outputCorners(schedule, c.vdd, c.follows, offsets, c.swings), {});
            bool settled = true;
            const auto values = clocked().evaluate(context, unit, schedule, wave, settled);
            EXPECT_EQ(values.empty(), !settled) << c.output;
            return settled;
        };
        for (double Offsets::*at : {&Offsets::atFall, &Offsets::atSecond, &Offsets::atEnd}) {
            Offsets inside, outside;
            inside.*at = c.inside;
            outside.*at = c.outside;
            EXPECT_TRUE(settledWith(inside)) << c.output;
            EXPECT_FALSE(settledWith(outside)) << c.output;
        }
    }
}

// rise_capacitance is 2.7 fC / 1.8 V = 1.5 fF over the first edge, fall_capacitance 2.16 fC / 1.8 V =
// 1.2 fF over the fall. The second edge's 5 fC belongs to neither.
TEST(ClockedStimulus, ClockCapacitanceFromTheChargeOfEachEdge) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = clockUnit(scanFlop(), "Q");
    const auto schedule = clocked().schedule(context, unit, point, slowRise);
    const double first = schedule.marks.at("first"), fall = schedule.marks.at("fall");
    const double second = schedule.marks.at("second");
    const auto edges = joined(pulse(first, slowRise.rampRise, -2.7e-15), pulse(fall, slowRise.rampFall, 2.16e-15));
    const auto current = joined(edges, pulse(second, slowRise.rampRise, -5e-15));
    const auto wave = sampled(schedule.stop, clockCorners(schedule, slowRise, 1.8),
                              outputCorners(schedule, 1.8, true, {}, qSwings), current);
    bool settled = false;
    const auto values = clocked().evaluate(context, unit, schedule, wave, settled);
    EXPECT_TRUE(settled);
    EXPECT_NEAR(values.at("rise_capacitance"), 1.5e-15, 0.002e-15);
    EXPECT_NEAR(values.at("fall_capacitance"), 1.2e-15, 0.002e-15);
}

TEST(ClockedStimulus, ShortOrGarbledWaveformGivesNoValues) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = clockUnit(scanFlop(), "Q");
    const auto schedule = clocked().schedule(context, unit, point, slowRise);
    const auto whole = sampled(schedule.stop, clockCorners(schedule, slowRise, 1.8),
                               outputCorners(schedule, 1.8, true, {}, qSwings), pulse(50e-12, 100e-12, -1e-15));
    bool settled = false;
    ASSERT_NO_THROW(clocked().evaluate(context, unit, schedule, whole, settled));
    ASSERT_TRUE(settled);

    // cut before the first edge, before the second and before Q falls
    for (double end : {40e-12, 1e-9, schedule.marks.at("second") + 100e-12}) {
        auto cut = whole;
        const auto kept = std::size_t(std::lround(end / 1e-12)) + 1;
        cut.time.resize(kept);
        for (auto& column : cut.columns) column.resize(kept);
        settled = true;
        const auto values = clocked().evaluate(context, unit, schedule, cut, settled);
        EXPECT_FALSE(settled) << end;
        EXPECT_TRUE(values.empty()) << end;
    }

    // a missing current or output column, or one a sample short
    for (std::size_t columns : {1u, 2u}) {
        auto missing = whole;
        missing.columns.resize(columns);
        EXPECT_THROW(clocked().evaluate(context, unit, schedule, missing, settled), measure::MeasureError) << columns;
    }
    for (std::size_t column : {1u, 2u}) {
        auto garbled = whole;
        garbled.columns[column].pop_back();
        EXPECT_THROW(clocked().evaluate(context, unit, schedule, garbled, settled), measure::MeasureError) << column;
    }
}

// Charge schedule

// D starts high and falls first: first 50 ps, second 50 + 80 + 500 = 630 ps, stop 1230 ps
TEST(ChargeStimulus, DataPinStartsHighAndFallsFirst) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = chargeUnit(scanFlop(), "D");
    const auto schedule = charging().schedule(context, unit, point, slowRise);
    EXPECT_DOUBLE_EQ(schedule.marks.at("first"), 50e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("second"), 630e-12);
    EXPECT_DOUBLE_EQ(schedule.stop, 1230e-12);
    EXPECT_EQ(schedule.sources,
              "alter @vD[pwl] = [ 0 1.8 5e-11 1.8 1.3e-10 0 6.3e-10 0 7.3e-10 1.8 ]\n"
              "alter @vCLK[pwl] = [ 0 0 1 0 ]\n"
              "alter @vSCD[pwl] = [ 0 0 1 0 ]\n"
              "alter @vSCE[pwl] = [ 0 0 1 0 ]\n"
              "alter cload_Q = 1e-14\n");
    EXPECT_EQ(schedule.probes, (std::vector<std::string>{"v(D)", "v(Q)", "i(vD)", "v(tsense)"}));
}

// SCE starts low and rises first: second 50 + 100 + 500 = 650 ps, stop 650 + 80 + 500 = 1230 ps
TEST(ChargeStimulus, PinThatStartsLowRisesFirst) {
    const auto limits = header();
    const bench::Context context{limits, scanFlop(), 1.8};
    const auto unit = chargeUnit(scanFlop(), "SCE");
    EXPECT_TRUE(unit.state.positive);
    const auto schedule = charging().schedule(context, unit, point, slowRise);
    EXPECT_DOUBLE_EQ(schedule.marks.at("first"), 50e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("second"), 650e-12);
    EXPECT_DOUBLE_EQ(schedule.stop, 1230e-12);
    EXPECT_EQ(schedule.sources,
              "alter @vSCE[pwl] = [ 0 0 5e-11 0 1.5e-10 1.8 6.5e-10 1.8 7.3e-10 0 ]\n"
              "alter @vCLK[pwl] = [ 0 0 1 0 ]\n"
              "alter @vD[pwl] = [ 0 1.8 1 1.8 ]\n"
              "alter @vSCD[pwl] = [ 0 0 1 0 ]\n"
              "alter cload_Q = 1e-14\n");
}

// A 2 ns high phase stores the 1: CLK falls at 50 + 100 + 500 + 2000 = 2650 ps, RESET_B falls a
// fall ramp and a window later at 3230 ps and rises at 3810 ps, stop 4410 ps.
TEST(ChargeStimulus, ClearPinWaitsForAClockPulseThatStoresAOne) {
    const auto limits = header();
    const bench::Context context{limits, resetFlop(), 1.2};
    const auto unit = chargeUnit(resetFlop(), "RESET_B");
    const auto schedule = charging().schedule(context, unit, point, slowRise);
    EXPECT_DOUBLE_EQ(schedule.marks.at("first"), 3230e-12);
    EXPECT_DOUBLE_EQ(schedule.marks.at("second"), 3810e-12);
    EXPECT_DOUBLE_EQ(schedule.stop, 4410e-12);
    EXPECT_EQ(schedule.sources,
              "alter @vRESET_B[pwl] = [ 0 1.2 3.23e-09 1.2 3.31e-09 0 3.81e-09 0 3.91e-09 1.2 ]\n"
              "alter @vCLK[pwl] = [ 0 0 5e-11 0 1.5e-10 1.2 2.65e-09 1.2 2.73e-09 0 ]\n"
              "alter @vD[pwl] = [ 0 1.2 1 1.2 ]\n"
              "alter cload_Q = 1e-14\n"
              "alter cload_Q_N = 1e-15\n");

    // D on the same flop has no store pulse
    const auto data = charging().schedule(context, chargeUnit(resetFlop(), "D"), point, slowRise);
    EXPECT_DOUBLE_EQ(data.marks.at("first"), 50e-12);
    EXPECT_TRUE(contains(data.sources, "alter @vCLK[pwl] = [ 0 0 1 0 ]\n")) << data.sources;
    EXPECT_TRUE(contains(data.sources, "alter @vRESET_B[pwl] = [ 0 1.2 1 1.2 ]\n")) << data.sources;
}

// Charge evaluation

namespace {

struct ChargeCase {
    const kit::Cell& cell;
    std::string pin;
    double vdd;
    bool startsHigh;
    double stored;      // output level the pin's first edge must find
};

std::vector<ChargeCase> chargeCases() {
    return {{scanFlop(), "D", 1.8, true, 0.0},
            {scanFlop(), "SCE", 1.8, false, 0.0},
            {resetFlop(), "D", 1.2, true, 0.0},
            {resetFlop(), "RESET_B", 1.2, true, 1.2}};
}

// The pin leaves its start level at first and comes back at second, drawing riseCharge on its
// rising edge and giving back fallCharge on its falling edge. The output sits at held until 150 ps
// after first and then falls, as a clear would take it.
measure::Waveform chargeWave(const bench::Schedule& schedule, const bench::Timing& timing, double vdd,
                             bool startsHigh, double held, double riseCharge, double fallCharge) {
    const double first = schedule.marks.at("first"), second = schedule.marks.at("second");
    const double start = startsHigh ? vdd : 0.0, other = vdd - start;
    const double away = startsHigh ? timing.rampFall : timing.rampRise;
    const double back = startsHigh ? timing.rampRise : timing.rampFall;
    const double awayCharge = startsHigh ? fallCharge : -riseCharge;
    const double backCharge = startsHigh ? -riseCharge : fallCharge;
    return sampled(schedule.stop,
                   {{first, start}, {first + away, other}, {second, other}, {second + back, start}},
                   {{first + 150e-12, held}, {first + 300e-12, 0}},
                   joined(pulse(first, away, awayCharge), pulse(second, back, backCharge)));
}

}  // namespace

// 1.5 fF and 1.0 fF as charge: 2.7 fC and 1.8 fC at 1.8 V, 1.8 fC and 1.2 fC at 1.2 V
TEST(ChargeStimulus, CapacitanceFollowsTheEdgeDirectionWhateverTheStartLevel) {
    const auto limits = header();
    for (const auto& c : chargeCases()) {
        const bench::Context context{limits, c.cell, c.vdd};
        const auto unit = chargeUnit(c.cell, c.pin);
        EXPECT_EQ(unit.state.positive, !c.startsHigh) << c.pin;
        for (const auto& timing : {slowRise, slowFall}) {
            const auto schedule = charging().schedule(context, unit, point, timing);
            const auto wave = chargeWave(schedule, timing, c.vdd, c.startsHigh, c.stored, 1.5e-15 * c.vdd,
                                         1.0e-15 * c.vdd);
            bool settled = false;
            const auto values = charging().evaluate(context, unit, schedule, wave, settled);
            EXPECT_TRUE(settled);
            EXPECT_NEAR(values.at("rise_capacitance"), 1.5e-15, 0.002e-15) << c.pin;
            EXPECT_NEAR(values.at("fall_capacitance"), 1.0e-15, 0.002e-15) << c.pin;
        }
    }
}

// 2% is 36 mV at 1.8 V and 24 mV at 1.2 V. After its store pulse RESET_B finds Q at 1.
TEST(ChargeStimulus, OutputMustSitAtTheStoredLevelBeforeTheFirstEdge) {
    const auto limits = header();
    for (const auto& c : chargeCases()) {
        const bench::Context context{limits, c.cell, c.vdd};
        const auto unit = chargeUnit(c.cell, c.pin);
        const auto schedule = charging().schedule(context, unit, point, slowRise);
        const double limit = 0.02 * c.vdd, toward = c.stored > 0 ? -1.0 : 1.0;
        auto run = [&](double held) {
            const auto wave = chargeWave(schedule, slowRise, c.vdd, c.startsHigh, held, 1e-15, 1e-15);
            bool settled = false;
            charging().evaluate(context, unit, schedule, wave, settled);
        };
        EXPECT_NO_THROW(run(c.stored + toward * (limit - 1e-3))) << c.pin;
        EXPECT_THROW(run(c.stored + toward * (limit + 1e-3)), measure::MeasureError) << c.pin;
        EXPECT_THROW(run(c.vdd - c.stored), measure::MeasureError) << c.pin;
    }
}

TEST(ChargeStimulus, ShortOrGarbledWaveformFails) {
    const auto limits = header();
    for (const auto& c : chargeCases()) {
        const bench::Context context{limits, c.cell, c.vdd};
        const auto unit = chargeUnit(c.cell, c.pin);
        const auto schedule = charging().schedule(context, unit, point, slowRise);
        const auto whole = chargeWave(schedule, slowRise, c.vdd, c.startsHigh, c.stored, 1e-15, 1e-15);
        bool settled = false;
        ASSERT_NO_THROW(charging().evaluate(context, unit, schedule, whole, settled)) << c.pin;

        // cut before the first edge and between the two
        const double first = schedule.marks.at("first"), second = schedule.marks.at("second");
        for (double end : {first - 10e-12, (first + second) / 2}) {
            auto cut = whole;
            const auto kept = std::size_t(std::lround(end / 1e-12)) + 1;
            cut.time.resize(kept);
            for (auto& column : cut.columns) column.resize(kept);
            EXPECT_THROW(charging().evaluate(context, unit, schedule, cut, settled), measure::MeasureError)
                << c.pin << " " << end;
        }

        // no current column, or one a sample short
        for (std::size_t columns : {1u, 2u}) {
            auto missing = whole;
            missing.columns.resize(columns);
            EXPECT_THROW(charging().evaluate(context, unit, schedule, missing, settled), measure::MeasureError)
                << c.pin;
        }
        auto garbled = whole;
        garbled.columns[2].pop_back();
        EXPECT_THROW(charging().evaluate(context, unit, schedule, garbled, settled), measure::MeasureError) << c.pin;
    }
}
