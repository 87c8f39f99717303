#pragma once

#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/header.h"
#include "logic/expr.h"
#include "spice/cache.h"
#include "spice/session.h"

namespace adapt::job {

// One timing unit: a related pin in one side state, driving one output.
struct Unit {
    std::string output;
    logic::SideState state;
    std::string label() const { return state.label() + ">" + output; }
};

// Measured quantities of one transient with a rising and then a falling input
// edge: cell_rise, cell_fall, rise_transition, fall_transition (seconds),
// rise_capacitance, fall_capacitance (farads) and temperature (C).
using Values = std::map<std::string, double>;

struct Point {
    double slew = 0;
    double load = 0;
};

// Simulator accuracy of one measurement: the deck's own settings unless a
// convergence test asks for a finer step or tight tolerances.
struct Accuracy {
    double stepScale = 1.0;   // maximum step as a share of the deck's ramp / 20
    double step = 0;          // a fixed maximum step in seconds instead, when above 0
    bool tight = false;       // kTightTolerances for this run, then the deck's again
};

// Tolerances of the deck, and of the tight run it is compared with.
extern const char* const kDeckTolerances;
extern const char* const kTightTolerances;

struct Counters {
    int transients = 0;      // run in ngspice
    int cached = 0;          // answered by the cache
    int retries = 0;         // window doubled because the output had not settled
    int batches = 0;
    double modelLoadSeconds = 0;
    double simulationSeconds = 0;    // wall time of the batches, model load excluded
    double convergenceSeconds = 0;   // the share of it spent in convergence runs
};

// The cell at one corner, set up for transients. The ngspice session starts on
// the first point the cache cannot answer, so a fully cached job loads no model.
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

    // Output drive estimate of a unit from a long transient at the largest slew
    // and load, used to size the time window of every later point.
    void calibrate(const Unit& unit, double slewMax, double loadMax);

    // Measures each point of a unit, answering from the cache where it can and
    // running the rest in one batch. Throws on any point that fails.
    std::vector<Values> measure(const Unit& unit, const std::vector<Point>& points, const Accuracy& accuracy = {});

    // Output voltages of the cell at DC for each input state, from one batch of
    // operating points. Throws when an output is not printed.
    std::vector<std::map<std::string, double>> operatingPoints(const std::vector<logic::Assignment>& states);

    // Ends the session and checks it ran on one thread.
    void finish();

    // The batch text of one point, as cached and sent (with the canonical wave file name).
    std::string batchText(const Unit& unit, const Point& point, const Accuracy& accuracy = {}) const {
        return plan(unit, point, accuracy, 1.0).text;
    }

    // Drive estimate of a unit, for tests that need a batch without a transient.
    void setDrive(const Unit& unit, double secondsPerFarad) { drive_[unit.label()] = secondsPerFarad; }

private:
    struct Plan {
        std::string text;        // the batch text with the canonical wave file name
        double rampRise = 0, rampFall = 0;
        double riseStart = 0, fallStart = 0, stop = 0;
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
    std::map<std::string, std::string> environment_;
    spice::Cache cache_;
    std::unique_ptr<spice::Session> session_;
    std::map<std::string, double> drive_;   // unit label -> seconds per farad
    Counters counters_;
};

// The temperature check: the temper reading of a point against the corner.
void checkTemperature(double reported, const std::string& requestedText);

// The convergence test: a delay at half the time step may move by less than
// 0.2% or 0.05 ps, whichever is larger.
bool converged(double coarse, double fine);

}  // namespace adapt::job
