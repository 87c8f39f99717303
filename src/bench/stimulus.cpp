#include "bench/stimulus.h"

#include <algorithm>
#include <cmath>
#include <optional>
#include <stdexcept>

#include "spice/deck.h"

namespace adapt::bench {

using spice::number;

namespace {

constexpr double kLeadTime = 50e-12;
constexpr double kSettleFraction = 0.02;
// Data inputs change while the output is held, so their ramp is short and fixed
constexpr double kDataRamp = 20e-12;
// Data set up this long, plus a window, before a clock edge is far outside any setup time
constexpr double kSetupMargin = 1e-9;
// The clock pulse that stores a 1 before a clear pin's edges has no calibrated window, so its
// high phase adds this to a window of the ramps alone, several clock-to-Q delays at every CI corner
constexpr double kStoreTime = 2e-9;
constexpr double kGap = 50e-12;
// The fixture turns on or off over this time. At 1 ohm switched in 1 ps, reltol 1e-6 runs of
// sg13g2_ebufn_2 stopped on a time step too small.
constexpr double kSwitch = 10e-12;

using Corners = std::vector<std::pair<double, double>>;

std::string pwl(const std::string& source, const Corners& corners) {
    std::string text = "alter @v" + source + "[pwl] = [";
    for (const auto& [time, value] : corners) text += " " + number(time) + " " + number(value);
    return text + " ]\n";
}

std::string level(const std::string& source, double value) { return pwl(source, {{0, value}, {1, value}}); }

// A level that steps to another over ramp at time
Corners step(double from, double to, double time, double ramp) {
    return {{0, from}, {time, from}, {time + ramp, to}};
}

bool isThreeState(const kit::Cell& cell, const std::string& output) { return cell.threeState.count(output) > 0; }

// Loads, then every fixture open
std::string loads(const Context& context, const Unit& unit, double load) {
    std::string text;
    for (const auto& output : context.cell.outputs)
        text += "alter cload_" + output + " = " + number(output == unit.output ? load : 1e-15) + "\n";
    return text;
}

std::string openFixtures(const Context& context, const std::string& except = "") {
    std::string text;
    for (const auto& output : context.cell.outputs)
        if (isThreeState(context.cell, output) && output != except) text += fixtureSetting(output, 0, 0);
    return text;
}

double valueAt(const measure::Waveform& wave, std::size_t column, double t) {
    std::size_t i = 0;
    while (i + 1 < wave.time.size() && wave.time[i + 1] <= t) ++i;
    return wave.column(column)[i];
}

bool near(double v, double target, double vdd) { return std::fabs(v - target) <= kSettleFraction * vdd; }

measure::Thresholds thresholds(const liberty::Header& header, bool inputRising, bool outputRising) {
    measure::Thresholds t;
    t.input = inputRising ? header.inputRise : header.inputFall;
    t.output = outputRising ? header.outputRise : header.outputFall;
    t.slewLower = outputRising ? header.slewLowerRise : header.slewLowerFall;
    t.slewUpper = outputRising ? header.slewUpperRise : header.slewUpperFall;
    t.derate = header.slewDerate;
    return t;
}

// Delay and transition of the output's two edges
template <typename Edge>
void putEdges(Values& values, const Edge& rising, const Edge& falling) {
    values["cell_rise"] = rising.delay;
    values["rise_transition"] = rising.transition;
    values["cell_fall"] = falling.delay;
    values["fall_transition"] = falling.transition;
}

// Charge drawn from the pin's source over an edge, as capacitance
double charge(const measure::Waveform& wave, std::size_t column, double from, double to, bool rising, double vdd) {
    const double q = measure::integrate(wave.time, wave.column(column), from, std::min(to, wave.time.back()));
    return (rising ? -q : q) / vdd;
}

bool sideLevel(const Unit& unit, const std::string& input) {
    for (const auto& [name, value] : unit.state.others)
        if (name == input) return value;
    return false;
}

std::vector<std::string> pinProbes(const Unit& unit) {
    return {"v(" + unit.state.pin + ")", "v(" + unit.output + ")", "i(v" + unit.state.pin + ")", "v(tsense)"};
}

// The pin rises and, once the output has settled, falls again.
class Combinational : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                      const Timing& timing) const override {
        Schedule out;
        const double riseStart = kLeadTime;
        const double fallStart = riseStart + timing.rampRise + timing.window;
        out.stop = fallStart + timing.rampFall + timing.window;
        out.marks = {{"rise", riseStart}, {"fall", fallStart}};

        const double vdd = context.vdd;
        std::string text;
        for (const auto& input : context.cell.inputs)
            text += input == unit.state.pin
                        ? pwl(input, {{0, 0}, {riseStart, 0}, {riseStart + timing.rampRise, vdd}, {fallStart, vdd},
                                      {fallStart + timing.rampFall, 0}})
                        : level(input, sideLevel(unit, input) ? vdd : 0.0);
        out.sources = text + loads(context, unit, point.load) + openFixtures(context);
        out.probes = pinProbes(unit);
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const double riseStart = schedule.marks.at("rise"), fallStart = schedule.marks.at("fall");
        Values values;
        const bool startHigh = !unit.state.positive;
        if (!near(valueAt(wave, 1, riseStart), startHigh ? vdd : 0.0, vdd))
            throw measure::MeasureError(unit.label() + ": output not at its starting rail before the first edge");
        settled = near(valueAt(wave, 1, fallStart), startHigh ? 0.0 : vdd, vdd) &&
                  near(wave.column(1).back(), startHigh ? vdd : 0.0, vdd);
        if (!settled) return values;

        // Rising then falling edge
        const bool firstOutputRising = unit.state.positive;
        const auto first = measure::measureEdge(wave, 0, 1, true, firstOutputRising, 0.0, vdd,
                                                thresholds(context.header, true, firstOutputRising), riseStart * 0.5,
                                                fallStart);
        const auto second = measure::measureEdge(wave, 0, 1, false, !firstOutputRising, 0.0, vdd,
                                                 thresholds(context.header, false, !firstOutputRising), fallStart,
                                                 schedule.stop);
        const auto& rising = firstOutputRising ? first : second;
        const auto& falling = firstOutputRising ? second : first;
        putEdges(values, rising, falling);
        values["rise_capacitance"] = charge(wave, 2, riseStart, fallStart, true, vdd);
        values["fall_capacitance"] = charge(wave, 2, fallStart, schedule.stop, false, vdd);
        return values;
    }

    double windowFactor() const override { return 2.5; }
};

// Data inputs step from the state that drives the output high to the one that drives it low
std::string dataChange(const Context& context, const Unit& unit, double at) {
    const auto [high, low] = dataStates(context.cell, unit.output, unit.state.pin);
    std::string text;
    for (const auto& input : context.cell.inputs) {
        if (input == unit.state.pin) continue;
        const double from = high.at(input) ? context.vdd : 0.0, to = low.at(input) ? context.vdd : 0.0;
        text += from == to ? level(input, from) : pwl(input, step(from, to, at, kDataRamp));
    }
    return text;
}

// Ramp of the enable pin toward a level
double rampTo(const Timing& timing, bool high) { return high ? timing.rampRise : timing.rampFall; }

// The pin enables the output twice, first with data that drives it high and then low. Before
// each enabling edge the fixture holds the output at the other rail and lets go just before the
// edge starts. Between them the pin disables the output again, which floats high until the fixture
// takes it, and the data changes under the fixture.
class Enable : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                      const Timing& timing) const override {
        const auto& pin = unit.state.pin;
        const bool on = enablingLevel(context.cell, unit.output, pin);
        const double toOn = rampTo(timing, on), toOff = rampTo(timing, !on);
        const double vdd = context.vdd;

        Schedule out;
        const double first = kLeadTime;
        const double off = first + toOn + timing.window;
        const double hold = off + toOff + kGap;
        const double data = hold + kSwitch + kGap;
        const double second = data + kDataRamp + timing.window;
        out.stop = second + toOn + timing.window;
        out.marks = {{"first", first}, {"off", off}, {"hold", hold}, {"second", second}};

        const double pinOff = on ? 0.0 : vdd, pinOn = on ? vdd : 0.0;
        std::string text = pwl(pin, {{0, pinOff}, {first, pinOff}, {first + toOn, pinOn}, {off, pinOn},
                                     {off + toOff, pinOff}, {second, pinOff}, {second + toOn, pinOn}});
        text += dataChange(context, unit, data);
        text += loads(context, unit, point.load) + openFixtures(context, unit.output);
        text += pwl("fix_" + unit.output, step(0, vdd, off, kSwitch));
        text += pwl("fixg_" + unit.output, {{0, kHoldConductance}, {first - kSwitch, kHoldConductance}, {first, 0},
                                            {hold, 0}, {hold + kSwitch, kHoldConductance},
                                            {second - kSwitch, kHoldConductance}, {second, 0}});
        out.sources = text;
        out.probes = pinProbes(unit);
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const bool on = enablingLevel(context.cell, unit.output, unit.state.pin);
        const double first = schedule.marks.at("first"), off = schedule.marks.at("off");
        const double hold = schedule.marks.at("hold"), second = schedule.marks.at("second");
        Values values;
        if (!near(valueAt(wave, 1, first), 0.0, vdd) || !near(valueAt(wave, 1, second), vdd, vdd))
            throw measure::MeasureError(unit.label() + ": output not held at the other rail before an enabling edge");
        settled = near(valueAt(wave, 1, off), vdd, vdd) && near(wave.column(1).back(), 0.0, vdd);
        if (!settled) return values;

        const auto rising = measure::measureEdge(wave, 0, 1, on, true, 0.0, vdd, thresholds(context.header, on, true),
                                                 first * 0.5, off);
        const auto falling = measure::measureEdge(wave, 0, 1, on, false, 0.0, vdd,
                                                  thresholds(context.header, on, false), second, schedule.stop);
        putEdges(values, rising, falling);

        // Enabling edge with the output switching, disabling edge with it let go
        const double enabling = charge(wave, 2, first, off, on, vdd);
        const double disabling = charge(wave, 2, off, hold, !on, vdd);
        values["rise_capacitance"] = on ? enabling : disabling;
        values["fall_capacitance"] = on ? disabling : enabling;
        return values;
    }

    double windowFactor() const override { return 2.5; }
};

// The pin disables the output twice through the fixture's 10 kOhm pull to the other rail, first
// with the output driven high (1 to Z, Liberty's fall) and then driven low (0 to Z, rise). Between
// them the data changes while the output is off, the pin enables it low and the pull turns to
// the supply.
class Disable : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                      const Timing& timing) const override {
        const auto& pin = unit.state.pin;
        const bool on = enablingLevel(context.cell, unit.output, pin);
        const double toOn = rampTo(timing, on), toOff = rampTo(timing, !on);
        const double vdd = context.vdd;

        Schedule out;
        const double first = kLeadTime;
        const double data = first + toOff + timing.window;
        const double enable = data + kDataRamp + kGap;
        const double pull = enable + toOn + kGap;
        const double second = pull + kSwitch + timing.window;
        out.stop = second + toOff + timing.window;
        out.marks = {{"first", first}, {"data", data}, {"enable", enable}, {"pull", pull}, {"second", second}};

        const double pinOff = on ? 0.0 : vdd, pinOn = on ? vdd : 0.0;
        std::string text = pwl(pin, {{0, pinOn}, {first, pinOn}, {first + toOff, pinOff}, {enable, pinOff},
                                     {enable + toOn, pinOn}, {second, pinOn}, {second + toOff, pinOff}});
        text += dataChange(context, unit, data);
        text += loads(context, unit, point.load) + openFixtures(context, unit.output);
        text += pwl("fix_" + unit.output, step(0, vdd, pull, kSwitch));
        text += level("fixg_" + unit.output, kPullConductance);
        out.sources = text;
        out.probes = pinProbes(unit);
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const bool on = enablingLevel(context.cell, unit.output, unit.state.pin);
        const double first = schedule.marks.at("first"), data = schedule.marks.at("data");
        const double enable = schedule.marks.at("enable"), pull = schedule.marks.at("pull");
        const double second = schedule.marks.at("second");
        Values values;
        if (!(valueAt(wave, 1, first) > 0.5 * vdd) || !(valueAt(wave, 1, second) < 0.5 * vdd))
            throw measure::MeasureError(unit.label() + ": output not driven to its rail before a disabling edge");
        settled = near(valueAt(wave, 1, data), 0.0, vdd) && near(wave.column(1).back(), vdd, vdd);
        if (!settled) return values;

        const auto falling = measureRelease(context.header, vdd, wave, !on, false, first, data);
        const auto rising = measureRelease(context.header, vdd, wave, !on, true, second, schedule.stop);
        putEdges(values, rising, falling);

        const double disabling = charge(wave, 2, first, data, !on, vdd);
        const double enabling = charge(wave, 2, enable, pull, on, vdd);
        values["rise_capacitance"] = on ? enabling : disabling;
        values["fall_capacitance"] = on ? disabling : enabling;
        return values;
    }

    double windowFactor() const override { return 4.0; }
};

// The fixture ramps the output up and down twice with its driver off and the load removed. The
// first pair only conditions the cell: its first rise also charges internal nodes from their DC
// state, 5% more than any later edge on sky130 ebufn_4.
class DriverOff : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point&, const Timing& timing) const override {
        const double vdd = context.vdd;
        Schedule out;
        const double first = kLeadTime;
        const double back = first + timing.rampRise + timing.window;
        const double rise = back + timing.rampFall + timing.window;
        const double fall = rise + timing.rampRise + timing.window;
        out.stop = fall + timing.rampFall + timing.window;
        out.marks = {{"rise", rise}, {"fall", fall}};

        std::string text;
        for (const auto& input : context.cell.inputs) text += level(input, sideLevel(unit, input) ? vdd : 0.0);
        text += loads(context, unit, 0) + openFixtures(context, unit.output);
        text += pwl("fix_" + unit.output, {{0, 0}, {first, 0}, {first + timing.rampRise, vdd}, {back, vdd},
                                           {back + timing.rampFall, 0}, {rise, 0}, {rise + timing.rampRise, vdd},
                                           {fall, vdd}, {fall + timing.rampFall, 0}});
        text += level("fixg_" + unit.output, kHoldConductance);
        out.sources = text;
        out.probes = {"v(fix_" + unit.output + ")", "v(" + unit.output + ")", "i(vfix_" + unit.output + ")",
                      "v(tsense)"};
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const double rise = schedule.marks.at("rise"), fall = schedule.marks.at("fall");
        settled = true;
        if (!near(valueAt(wave, 1, rise), 0.0, vdd) || !near(valueAt(wave, 1, fall), vdd, vdd) ||
            !near(wave.column(1).back(), 0.0, vdd))
            throw measure::MeasureError(unit.label() + ": the fixture did not carry the output to the rails");
        return {{"rise_capacitance", charge(wave, 2, rise, fall, true, vdd)},
                {"fall_capacitance", charge(wave, 2, fall, schedule.stop, false, vdd)}};
    }

    double windowFactor() const override { return 0; }
};

// The clock rises twice, first with data that stores a 1 and then with data that stores a 0, so the
// output switches on both edges. The data for the first edge stands from the start, and the data
// for the second changes as the clock falls, a window and kSetupMargin before the second edge.
class Clocked : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                      const Timing& timing) const override {
        const auto& clock = unit.state.pin;
        const auto [one, zero] = clockedData(context.cell);
        const double vdd = context.vdd;

        Schedule out;
        const double first = kLeadTime;
        const double fall = first + timing.rampRise + timing.window;
        const double change = fall + timing.rampFall;
        const double second = change + kDataRamp + timing.window + kSetupMargin;
        out.stop = second + timing.rampRise + timing.window;
        out.marks = {{"first", first}, {"fall", fall}, {"change", change}, {"second", second}};

        std::string text = pwl(clock, {{0, 0}, {first, 0}, {first + timing.rampRise, vdd}, {fall, vdd},
                                       {fall + timing.rampFall, 0}, {second, 0}, {second + timing.rampRise, vdd}});
        for (const auto& input : context.cell.inputs) {
            if (input == clock) continue;
            const double from = one.at(input) ? vdd : 0.0, to = zero.at(input) ? vdd : 0.0;
            text += from == to ? level(input, from) : pwl(input, step(from, to, change, kDataRamp));
        }
        out.sources = text + loads(context, unit, point.load);
        out.probes = pinProbes(unit);
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const double first = schedule.marks.at("first"), fall = schedule.marks.at("fall");
        const double change = schedule.marks.at("change"), second = schedule.marks.at("second");
        const bool follows = outputLevel(context.cell, unit.output, {}, true);
        Values values;
        if (!near(valueAt(wave, 1, first), follows ? 0.0 : vdd, vdd))
            throw measure::MeasureError(unit.label() + ": output not at the stored 0 before the first clock edge");
        settled = near(valueAt(wave, 1, fall), follows ? vdd : 0.0, vdd) &&
                  near(valueAt(wave, 1, second), follows ? vdd : 0.0, vdd) &&
                  near(wave.column(1).back(), follows ? 0.0 : vdd, vdd);
        if (!settled) return values;

        const auto stored = measure::measureEdge(wave, 0, 1, true, follows, 0.0, vdd,
                                                 thresholds(context.header, true, follows), first * 0.5, fall);
        const auto cleared = measure::measureEdge(wave, 0, 1, true, !follows, 0.0, vdd,
                                                  thresholds(context.header, true, !follows), change, schedule.stop);
        const auto& rising = follows ? stored : cleared;
        const auto& falling = follows ? cleared : stored;
        putEdges(values, rising, falling);
        values["rise_capacitance"] = charge(wave, 2, first, fall, true, vdd);
        values["fall_capacitance"] = charge(wave, 2, fall, second, false, vdd);
        return values;
    }

    double windowFactor() const override { return 2.5; }
};

// One input of a flip-flop leaves the level it starts at and comes back, with the clock low. The
// charge drawn from its source over each edge is its capacitance as a driver sees it. A data pin
// starts where the open master stores a 1 over the 0 the slave holds. A clear pin starts off, and
// the clock first stores a 1, so that the clear switches both latches and the output.
class Charge : public Stimulus {
public:
    Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                      const Timing& timing) const override {
        const auto& pin = unit.state.pin;
        const auto& clock = context.cell.flop.clockedOn;
        const bool startHigh = !unit.state.positive;
        const double vdd = context.vdd;
        const double start = startHigh ? vdd : 0.0, other = startHigh ? 0.0 : vdd;
        const double away = startHigh ? timing.rampFall : timing.rampRise;
        const double back = startHigh ? timing.rampRise : timing.rampFall;

        Schedule out;
        const bool store = isClear(context.cell, pin);
        const double clockFall = kLeadTime + timing.rampRise + timing.window + kStoreTime;
        const double first = store ? clockFall + timing.rampFall + timing.window : kLeadTime;
        const double second = first + away + timing.window;
        out.stop = second + back + timing.window;
        out.marks = {{"first", first}, {"second", second}};

        std::string text = pwl(pin, {{0, start}, {first, start}, {first + away, other}, {second, other},
                                     {second + back, start}});
        for (const auto& input : context.cell.inputs) {
            if (input == pin) continue;
            if (input == clock && store)
                text += pwl(clock, {{0, 0}, {kLeadTime, 0}, {kLeadTime + timing.rampRise, vdd}, {clockFall, vdd},
                                    {clockFall + timing.rampFall, 0}});
            else
                text += level(input, sideLevel(unit, input) ? vdd : 0.0);
        }
        out.sources = text + loads(context, unit, point.load);
        out.probes = pinProbes(unit);
        return out;
    }

    Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule, const measure::Waveform& wave,
                    bool& settled) const override {
        const double vdd = context.vdd;
        const double first = schedule.marks.at("first"), second = schedule.marks.at("second");
        const bool startHigh = !unit.state.positive;
        const bool stored = isClear(context.cell, unit.state.pin);
        if (!near(valueAt(wave, 1, first), outputLevel(context.cell, unit.output, {}, stored) ? vdd : 0.0, vdd))
            throw measure::MeasureError(unit.label() + ": output not at the stored " + (stored ? "1" : "0") +
                                        " before the pin's first edge");
        settled = true;
        const double away = charge(wave, 2, first, second, !startHigh, vdd);
        const double back = charge(wave, 2, second, schedule.stop, startHigh, vdd);
        return {{"rise_capacitance", startHigh ? back : away}, {"fall_capacitance", startHigh ? away : back}};
    }

    double windowFactor() const override { return 0; }

private:
    static bool isClear(const kit::Cell& cell, const std::string& pin) {
        return !cell.flop.clear.empty() &&
               logic::Expr::parse(cell.flop.clear).variables() == std::vector<std::string>{pin};
    }
};

}  // namespace

Released measureRelease(const liberty::Header& header, double vdd, const measure::Waveform& wave, bool pinRising,
                        bool outputRising, double start, double before) {
    const double driven = valueAt(wave, 1, start);
    const double rail = outputRising ? vdd : 0.0;
    const auto limits = thresholds(header, pinRising, outputRising);
    const double input = measure::crossing(wave.time, wave.column(0), limits.input * vdd, pinRising, start * 0.5, before);
    const double moved =
        measure::crossing(wave.time, wave.column(1), driven + (outputRising ? 1 : -1) * kDisableMove * vdd,
                          outputRising, start, before);

    // Slew thresholds as shares of the way from the driven level to the pull's rail
    auto at = [&](double share) {
        return measure::crossing(wave.time, wave.column(1), driven + share * (rail - driven), outputRising, start,
                                 before);
    };
    const double firstShare = outputRising ? limits.slewLower : 1 - limits.slewUpper;
    const double lastShare = outputRising ? limits.slewUpper : 1 - limits.slewLower;
    const double transition = at(lastShare) - at(firstShare);
    if (!(transition > 0)) throw measure::MeasureError("released output crosses its slew levels out of order");
    return {moved - input, transition / limits.derate};
}

std::string Unit::label() const {
    switch (kind) {
        case Kind::enable: return state.pin + "@enable>" + output;
        case Kind::disable: return state.pin + "@disable>" + output;
        case Kind::driverOff: return output + "@off" + (state.others.empty() ? "" : "&" + state.when());
        case Kind::clocked: return state.pin + ">" + output;
        case Kind::charge: return state.pin + "@charge" + (state.others.empty() ? "" : "&" + state.when());
        case Kind::combinational: break;
    }
    return state.label() + ">" + output;
}

std::string Unit::timingType() const {
    switch (kind) {
        case Kind::combinational: return "combinational";
        case Kind::enable: return "three_state_enable";
        case Kind::disable: return "three_state_disable";
        case Kind::clocked: return "rising_edge";
        case Kind::driverOff:
        case Kind::charge: break;
    }
    throw std::logic_error(label() + " is no timing arc");
}

std::string Unit::sense() const {
    if (kind == Kind::clocked) return "non_unate";
    return state.positive ? "positive_unate" : "negative_unate";
}

std::string Unit::defaultName() const {
    switch (kind) {
        case Kind::enable: return state.pin + "~enable>" + output;
        case Kind::disable: return state.pin + "~disable>" + output;
        case Kind::clocked: return state.pin + "~rise>" + output;
        case Kind::combinational: return state.pin + "~" + (state.positive ? "pos" : "neg") + ">" + output;
        case Kind::driverOff:
        case Kind::charge: break;
    }
    throw std::logic_error(label() + " is no timing arc");
}

std::string Unit::when() const { return kind == Kind::combinational ? state.when() : ""; }

std::string Unit::sdfCond() const { return kind == Kind::combinational ? state.sdfCond() : ""; }

const Stimulus& stimulusFor(Kind kind) {
    static const Combinational combinational;
    static const Enable enable;
    static const Disable disable;
    static const DriverOff driverOff;
    static const Clocked clocked;
    static const Charge charge;
    switch (kind) {
        case Kind::combinational: return combinational;
        case Kind::enable: return enable;
        case Kind::disable: return disable;
        case Kind::driverOff: return driverOff;
        case Kind::clocked: return clocked;
        case Kind::charge: return charge;
    }
    throw std::logic_error("unknown stimulus");
}

std::string fixtureLines(const std::string& output) {
    return "vfix_" + output + " fix_" + output + " 0 pwl(0 0 1 0)\n" + "vfixg_" + output + " fixg_" + output +
           " 0 pwl(0 0 1 0)\n" + "bfix_" + output + " " + output + " fix_" + output + " i=v(fixg_" + output +
           ")*(v(" + output + ")-v(fix_" + output + "))\n";
}

std::string fixtureSetting(const std::string& output, double conductance, double value) {
    return level("fix_" + output, value) + level("fixg_" + output, conductance);
}

bool enablingLevel(const kit::Cell& cell, const std::string& output, const std::string& pin) {
    const auto found = cell.threeState.find(output);
    if (found == cell.threeState.end()) throw std::logic_error(cell.name + " " + output + " is not a three-state output");
    const auto expr = logic::Expr::parse(found->second);
    if (expr.variables() != std::vector<std::string>{pin})
        throw std::logic_error(cell.name + " " + output + ": three_state \"" + found->second + "\" does not read " +
                               pin + " alone");
    return !expr.eval({{pin, true}});
}

bool floats(const kit::Cell& cell, const std::string& output, const logic::Assignment& state) {
    const auto found = cell.threeState.find(output);
    return found != cell.threeState.end() && logic::Expr::parse(found->second).eval(state);
}

std::pair<logic::Assignment, logic::Assignment> dataStates(const kit::Cell& cell, const std::string& output,
                                                           const std::string& pin) {
    const auto function = logic::Expr::parse(cell.functions.at(output));
    const bool on = enablingLevel(cell, output, pin);
    std::vector<std::string> data;
    for (const auto& input : cell.inputs)
        if (input != pin) data.push_back(input);

    // First input is the lowest bit
    std::optional<logic::Assignment> high, low;
    for (std::size_t index = 0; index < (std::size_t{1} << data.size()); ++index) {
        logic::Assignment state{{pin, on}};
        for (std::size_t i = 0; i < data.size(); ++i) state[data[i]] = (index >> i) & 1u;
        auto& slot = function.eval(state) ? high : low;
        if (slot) continue;
        state.erase(pin);
        slot = state;
    }
    if (!high || !low) throw std::runtime_error(cell.name + ": no data state drives " + output + " both ways");
    return {*high, *low};
}

namespace {

const kit::Flop& flopOf(const kit::Cell& cell) {
    if (!cell.sequential) throw std::logic_error(cell.name + " is not a flip-flop");
    return cell.flop;
}

bool clears(const kit::Cell& cell, const logic::Assignment& inputs) {
    const auto& flop = flopOf(cell);
    return !flop.clear.empty() && logic::Expr::parse(flop.clear).eval(inputs);
}

}  // namespace

std::pair<logic::Assignment, logic::Assignment> clockedData(const kit::Cell& cell) {
    const auto& flop = flopOf(cell);
    const auto next = logic::Expr::parse(flop.nextState);
    std::vector<std::string> data;
    for (const auto& input : cell.inputs)
        if (input != flop.clockedOn) data.push_back(input);

    // The first data pin whose change alone flips the next state, first input as lowest bit
    for (const auto& pin : data)
        for (std::size_t index = 0; index < (std::size_t{1} << data.size()); ++index) {
            logic::Assignment one{{flop.clockedOn, false}};
            for (std::size_t i = 0; i < data.size(); ++i) one[data[i]] = (index >> i) & 1u;
            if (clears(cell, one) || !next.eval(one)) continue;
            auto zero = one;
            zero[pin] = !one[pin];
            if (clears(cell, zero) || next.eval(zero)) continue;
            one.erase(flop.clockedOn);
            zero.erase(flop.clockedOn);
            return {one, zero};
        }
    throw std::runtime_error(cell.name + ": no data pin changes the next state alone with the clear off");
}

logic::Assignment chargeState(const kit::Cell& cell, const std::string& pin) {
    const auto& flop = flopOf(cell);
    if (pin == flop.clockedOn) throw std::logic_error(cell.name + ": the clock's capacitance comes from clocking");
    if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw std::logic_error(cell.name + " has no input " + pin);
    const auto next = logic::Expr::parse(flop.nextState);
    std::vector<std::string> others;
    for (const auto& input : cell.inputs)
        if (input != pin && input != flop.clockedOn) others.push_back(input);
    const bool clearPin = !flop.clear.empty() && logic::Expr::parse(flop.clear).variables() == std::vector<std::string>{pin};

    for (std::size_t index = 0; index < (std::size_t{1} << others.size()); ++index) {
        logic::Assignment state{{flop.clockedOn, false}};
        for (std::size_t i = 0; i < others.size(); ++i) state[others[i]] = (index >> i) & 1u;
        if (clearPin) {
            // the clear pin starts off, with data that the clear then overrides
            state[pin] = !logic::Expr::parse(flop.clear).eval({{pin, true}});
            if (clears(cell, state) || !next.eval(state)) continue;
            return state;
        }
        state[pin] = true;
        const bool high = next.eval(state);
        const bool clearedHigh = clears(cell, state);
        state[pin] = false;
        if (clearedHigh || clears(cell, state) || high == next.eval(state)) continue;
        // start where the open master agrees with the deck's default master level of 1
        state[pin] = high;
        return state;
    }
    throw std::runtime_error(cell.name + ": no state with the clock low sensitises " + pin);
}

std::vector<bool> reachableStates(const kit::Cell& cell, const logic::Assignment& inputs) {
    if (!cell.sequential) return {false};
    if (clears(cell, inputs)) return {false};
    return {false, true};
}

bool masterLevel(const kit::Cell& cell, const logic::Assignment& inputs, bool stored) {
    const auto& flop = flopOf(cell);
    if (inputs.at(flop.clockedOn)) return stored;
    if (clears(cell, inputs)) return false;
    return logic::Expr::parse(flop.nextState).eval(inputs);
}

bool outputLevel(const kit::Cell& cell, const std::string& output, logic::Assignment state, bool stored) {
    if (cell.sequential) {
        state[cell.flop.state] = stored;
        state[cell.flop.stateNegated] = !stored;
    }
    return logic::Expr::parse(cell.functions.at(output)).eval(state);
}

}  // namespace adapt::bench
