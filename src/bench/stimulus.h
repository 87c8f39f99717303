#pragma once

#include <map>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/header.h"
#include "logic/expr.h"
#include "measure/waveform.h"

namespace adapt::bench {

// What a transient measures
enum class Kind { combinational, enable, disable, driverOff, clocked, charge };

// Related pin, state and output. An enable or disable unit has no side inputs: the data inputs
// change between its two edges. A driverOff unit drives the output pin itself (state.pin). A
// clocked unit clocks a flip-flop twice from its clock pin, with the data for a 1 and then a 0
// set up long before. A charge unit toggles one input of a flip-flop in its side state to measure
// the input's capacitance, with no output timed; it rises first where state.positive is set.
struct Unit {
    std::string output;
    logic::SideState state;
    Kind kind = Kind::combinational;

    std::string label() const;          // "A@!B>X", "TE_B@enable>Z", "CLK>Q", "D@charge&!CLK&!SCE"
    std::string timingType() const;     // combinational, three_state_enable, three_state_disable, rising_edge
    std::string sense() const;          // positive_unate, negative_unate, non_unate
    std::string defaultName() const;    // "A~pos>X", "TE_B~enable>Z", "CLK~rise>Q"
    std::string when() const;           // empty for enable and disable
    std::string sdfCond() const;
};

// Delays and transitions are in seconds, capacitances in farads, temperature in C.
using Values = std::map<std::string, double>;

struct Point {
    double slew = 0;
    double load = 0;
};

// Conductance of the output fixture when it holds or drives the pin (100 ohm), pulls it for a
// disable edge (10 kOhm), and pulls it at DC to tell a floating output from a driven one (1 MOhm)
constexpr double kHoldConductance = 1e-2;
constexpr double kPullConductance = 1e-4;
constexpr double kFloatConductance = 1e-6;
// A disable delay ends when the output has moved this share of the supply
constexpr double kDisableMove = 0.1;

// What every stimulus reads
struct Context {
    const liberty::Header& header;
    const kit::Cell& cell;
    double vdd = 0;
};

// Input ramps and the time left after each edge
struct Timing {
    double rampRise = 0, rampFall = 0;
    double window = 0;
};

// Source settings of one transient and the times its measures read
struct Schedule {
    std::string sources;                 // alter lines, ending in newlines
    std::vector<std::string> probes;     // wrdata vectors; the last is v(tsense)
    std::map<std::string, double> marks;
    double stop = 0;
};

class Stimulus {
public:
    virtual ~Stimulus() = default;
    virtual Schedule schedule(const Context& context, const Unit& unit, const Point& point,
                              const Timing& timing) const = 0;
    // settled is false when the output had not reached its rail where the next edge needs it
    virtual Values evaluate(const Context& context, const Unit& unit, const Schedule& schedule,
                            const measure::Waveform& wave, bool& settled) const = 0;
    // Window per (delay + transition) at the point's load; zero for a window set by the ramps alone
    virtual double windowFactor() const = 0;
};

const Stimulus& stimulusFor(Kind kind);

// A disable edge: the pin crosses its threshold and the output, let go from the level it was
// driven to at start, moves under the fixture's pull toward the rail ahead
struct Released {
    double delay = 0;        // pin threshold to the output having moved kDisableMove of the supply
    double transition = 0;   // slew thresholds as shares of the way from driven level to rail, over derate
};
Released measureRelease(const liberty::Header& header, double vdd, const measure::Waveform& wave, bool pinRising,
                        bool outputRising, double start, double before);

// Fixture lines of a three-state output for the deck: a conductance v(fixg_O) in siemens from the
// output to the level v(fix_O), zero unless a transient sets it
std::string fixtureLines(const std::string& output);
// Fixture sources at a constant conductance and level
std::string fixtureSetting(const std::string& output, double conductance, double level);

// Data inputs, other than pin, that set output high (first) and low while it is enabled
std::pair<logic::Assignment, logic::Assignment> dataStates(const kit::Cell& cell, const std::string& output,
                                                           const std::string& pin);

// Level of pin that enables output
bool enablingLevel(const kit::Cell& cell, const std::string& output, const std::string& pin);

// Three-state output floats in state
bool floats(const kit::Cell& cell, const std::string& output, const logic::Assignment& state);

// Inputs of a flip-flop other than its clock, with the clear off, that make the next state 1
// (first) and 0 and differ in one data pin
std::pair<logic::Assignment, logic::Assignment> clockedData(const kit::Cell& cell);

// Side inputs of a flip-flop input for its capacitance, with the clock low so that the master
// latch is open: a data pin where the next state follows it, a clear pin with the data at 1.
// The level the pin starts at is its own entry, low for a data pin and off for a clear pin.
logic::Assignment chargeState(const kit::Cell& cell, const std::string& pin);

// Stored states of a flip-flop that the inputs can leave it in: none at 1 while the clear holds
std::vector<bool> reachableStates(const kit::Cell& cell, const logic::Assignment& inputs);

// Level of a flip-flop's master latch: the stored state while the clock is high, else the next
// state that the inputs give, or 0 while the clear holds
bool masterLevel(const kit::Cell& cell, const logic::Assignment& inputs, bool stored);

// Output function of a cell with the stored state, if any, as its variables
bool outputLevel(const kit::Cell& cell, const std::string& output, logic::Assignment state, bool stored);

}  // namespace adapt::bench
