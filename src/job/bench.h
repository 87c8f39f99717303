#pragma once

#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "bench/stimulus.h"
#include "kit/kit.h"
#include "liberty/header.h"
#include "logic/expr.h"
#include "spice/cache.h"
#include "spice/session.h"

namespace adapt::job {

using bench::Kind;
using bench::Point;
using bench::Unit;
using bench::Values;

// One operating point: the inputs, and the rail in volts that a floating output is pulled to
// through 1 MOhm (negative for every fixture open)
struct DcState {
    logic::Assignment inputs;
    double pull = -1;
    bool stored = false;     // a flip-flop's state, set by .nodeset on its latch nodes
};

// Step and tolerance overrides
struct Accuracy {
    double stepScale = 1.0;   // scales the default step
    double step = 0;          // fixed step (s) when positive
    bool tight = false;       // kTightTolerances for this run
    std::string tolerances;   // other tolerances for this run, when not empty
};

// Deck and tight tolerances
extern const char* const kDeckTolerances;
// kDeckTolerances itself at reltol 1e-5, so that those decks keep their keys
std::string deckTolerances(double reltol);
extern const char* const kTightTolerances;

struct Counters {
    int transients = 0;      // run in ngspice
    int cached = 0;          // answered by the cache
    int retries = 0;         // unsettled window doublings
    int batches = 0;
    double modelLoadSeconds = 0;
    double simulationSeconds = 0;    // batch wall time
    double convergenceSeconds = 0;   // of which convergence runs
};

// The session waits for the first cache miss to spare fully cached jobs the model load.
class Bench {
public:
    Bench(const std::string& root, const std::string& buildFolder, const kit::Kit& kit,
          const std::string& variant, const kit::Corner& corner, const kit::Cell& cell,
          const std::string& runName);
    ~Bench();

    const liberty::Header& header() const { return header_; }
    const kit::Corner& corner() const { return corner_; }
    const kit::Cell& cell() const { return cell_; }
    const Counters& counters() const { return counters_; }
    const std::string& deckKey() const { return deckKey_; }

    // Drive estimate for windows
    void calibrate(const Unit& unit, double slewMax, double loadMax);

    // Cache first, then one batch
    std::vector<Values> measure(const Unit& unit, const std::vector<Point>& points, const Accuracy& accuracy = {});

    // DC output voltages per state. A flip-flop's session is left with its state at 0 for the
    // transients, which start from the operating point.
    std::vector<std::map<std::string, double>> operatingPoints(const std::vector<DcState>& states);

    // Checks ngspice ran single-threaded
    void finish();

    // Point text as cached
    std::string batchText(const Unit& unit, const Point& point, const Accuracy& accuracy = {}) const {
        return plan(unit, point, accuracy, 1.0).text;
    }

    // For tests without a transient
    void setDrive(const Unit& unit, double secondsPerFarad) { drive_[unit.label()] = secondsPerFarad; }

private:
    struct Plan {
        std::string text;        // with canonical wave.txt
        bench::Schedule schedule;
    };
    Plan plan(const Unit& unit, const Point& point, const Accuracy& accuracy, double windowScale) const;
    Values evaluate(const Unit& unit, const Plan& plan, const std::string& waveFile, bool& settled) const;
    spice::Session& session();

    std::string root_;
    kit::Kit kit_;
    kit::Corner corner_;
    kit::Cell cell_;
    liberty::Header header_;
    std::vector<std::string> ports_;
    std::string runFolder_;
    std::string deckText_;
    std::string deckKey_;
    std::string tolerances_;   // the corner's deck tolerances
    std::map<std::string, std::string> environment_;
    spice::Cache cache_;
    std::unique_ptr<spice::Session> session_;
    std::map<std::string, double> drive_;   // seconds per farad by unit
    Counters counters_;
    // the deck's stored state and master level in the running session
    std::pair<bool, bool> latchesInSession_{false, true};
};

// Deck parameters of a flip-flop's stored state, which its slave latch holds while the clock is low,
// and of its master latch, which holds the state while the clock is high and follows the data
// while it is low
extern const char* const kStoredParameter;
extern const char* const kMasterParameter;
// .param and .nodeset lines that set a flip-flop's latch nodes from them. The defaults are the
// start of the clocked transient: 0 stored, with the master open on data that stores a 1.
std::string stateLines(const kit::Cell& cell, double vdd);

// temper within 0.01 C
void checkTemperature(double reported, const std::string& requestedText);

// A delay may move by 0.2% or 0.05 ps, whichever is larger.
bool converged(double coarse, double fine);

}  // namespace adapt::job
