#pragma once

#include <functional>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <string>
#include <vector>

#include "job/bench.h"
#include "job/proof.h"
#include "liberty/header.h"
#include "model/sampling.h"
#include "model/surrogate.h"
#include "table/table.h"

namespace adapt::job {

struct Job {
    std::string root = ".";
    std::string build = "build";
    std::string kit;
    std::string variant = "plain";
    std::string corner;
    std::string cell;
};

struct CharacteriseOptions {
    std::string unit;               // rebuild this unit alone into the cell's earlier model
};

// Tables of a timing group
extern const std::vector<std::string> kQuantities;

// Proof bound and its shares
extern const table::Bound kProofBound;
extern const table::Bound kSurrogateShare;
extern const table::Bound kInterpolationShare;

constexpr int kSampleCap = 72;
constexpr int kRefits = 2;
constexpr int kRefitPicks = 3;
// Room left for refits
constexpr int kRefitRoom = kRefits * kRefitPicks;
constexpr int kPicksPerRound = 3;
// Pick spacing within a round
constexpr double kRoundSpacing = 0.2;
constexpr double kStopRisk = 0.5;
constexpr int kGridCap = 32;
constexpr int kHaltonPoints = 8;
constexpr int kSidePoints = 8;
constexpr int kRiskPoints = 8;
constexpr double kRiskPointSpacing = 0.1;
// Chosen on the dense grids
constexpr model::Indicator kIndicator = model::Indicator::deviation;

std::vector<Unit> cellUnits(const kit::Cell& cell);

// Routed loads and the proof-only load past the samples
std::vector<double> edgeLoads(const kit::Cell& cell, const model::Domain& domain);

Unit findUnit(const kit::Cell& cell, const std::string& label);

// Kit index and sampled domain
struct CellDomain {
    liberty::CellIndex index;
    model::Domain domain;
};
CellDomain cellDomain(const kit::Kit& kit, const std::string& corner, const kit::Cell& cell);

// First input as lowest bit
std::vector<logic::Assignment> inputStates(const kit::Cell& cell);

// Outputs within 10% of their rail, or of the pull's where three_state holds. pull is the rail
// a floating output was pulled to, negative when none was, and stored a flip-flop's state.
std::string functionMismatch(const kit::Cell& cell, const logic::Assignment& state,
                             const std::map<std::string, double>& voltages, double vdd, double pull = -1,
                             bool stored = false);

// Capacitance record of a three-state output with its driver off: the larger rise and fall over
// the data states, which are named by their when text. Throws on no state or a value that is not
// a positive number.
nlohmann::json driverOffCapacitance(const std::vector<std::pair<std::string, Values>>& states, double slew);

// Slowest state at every point
table::Function2 slowestOf(std::vector<table::Function2> functions);

struct ProofPoint {
    double slew = 0, load = 0;
    model::Place place;   // v exceeds 1 at edge loads past the samples
    std::string kind;     // halton, side, risk or edge
};

// A proof round as model.json keeps it
struct ProofRound {
    nlohmann::json points = nlohmann::json::array();   // one entry a point, none when fault is set
    std::size_t worst = 0;
    double worstRatio = 0;
    std::vector<nlohmann::json> failing;   // worst first
    std::string fault;                     // a direct value not finite, naming the point
};
ProofRound proofRound(const std::map<std::string, table::Table>& tables, const std::vector<ProofPoint>& points,
                      const std::vector<Unit>& units, const MeasureState& measure);

// Proof fields of a timing group
struct ProofRecord {
    bool passed = false;
    std::string reason;
    double worstRatio = 0;
    nlohmann::json worst;                               // null until a round is kept
    nlohmann::json rounds = nlohmann::json::array();
};
// A fault fails the group with the point as its reason and no worst entry
void keepRound(ProofRecord& record, const ProofRound& round, int index);
// passed, reason, worst_ratio (only with a worst entry), worst and proof
void writeProof(const ProofRecord& record, nlohmann::json& out);

// Fixed points of every round
std::vector<ProofPoint> fixedProofPoints(const std::string& seedName, const model::Domain& domain,
                                         const std::vector<double>& edgeLoads,
                                         const std::vector<model::LatticePoint>& keepOff = model::firstLattice());

// A unit's samples and fits
struct SampleSet {
    std::vector<model::LatticePoint> lattice;
    std::vector<Values> values;
    std::map<std::string, model::Families> fits;
    std::map<std::string, model::Prior> priors;   // by quantity, empty when cold
    double stopRisk = 0;   // highest free risk at stop
};

// How a unit is sampled
struct SamplingRule {
    int limit = kSampleCap - kRefitRoom;
    model::Indicator indicator = kIndicator;
    bool keepByLeaveOneOut = false;   // two-family choice of the plan
    double roundSpacing = kRoundSpacing;
    std::vector<bool> candidates;     // empty means every node
    bool needsPolynomial() const { return keepByLeaveOneOut || indicator != model::Indicator::deviation; }
};

void fitAll(SampleSet& set, const model::Domain& domain, const SamplingRule& rule = {});

// Worst risk over the quantities
std::vector<double> nodeRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator);
std::vector<double> centreRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator);

using MeasureNodes = std::function<std::vector<Values>(const std::vector<model::LatticePoint>&)>;

// Rounds after the first lattice
void sampleRounds(SampleSet& set, const model::Domain& domain, const std::vector<model::Place>& proof,
                  const MeasureNodes& measure, const SamplingRule& rule = {});

// Nearest free nodes, worst first
std::vector<model::LatticePoint> refitPicks(const std::vector<model::Place>& failing,
                                            const std::vector<model::LatticePoint>& samples,
                                            const std::vector<model::Place>& proof);

std::string modelPath(const Job& job);
// Next to the model: the reason a job failed, written in place of its model
std::string failurePath(const Job& job);
void recordFailure(const Job& job, const std::string& reason);
// Written last by a job, after its model or its failure record; the target of the job's make rule
std::string donePath(const Job& job);
void recordDone(const Job& job);

// A cell's model, or the reason the cell is left out of its corner
struct CellModel {
    bool present = false;
    nlohmann::json model;
    std::string reason;
};
// Missing, garbled or failed models give a reason; never throws for them
CellModel readCellModel(const Job& job);

// A model that holds one unit rebuilt alone (make rebuild-one) is no whole model. Throws naming the
// unit unless it is the accepted one, which only the rebuild rules pass.
void refuseMergedModel(const nlohmann::json& model, const std::string& path, const std::string& acceptedUnit);

// Writes and returns model.json
nlohmann::json characterise(const Job& job, const CharacteriseOptions& options = {});

// A tight convergence run that moved a value past the limit
struct TightRunMiss : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The lowest reltol a job runs again at
constexpr double kLowestReltol = 1e-6;
// reltol of the second run after a tight-run miss at reltol, or 0 when there is none
double retryReltol(double reltol);
// run(reltol), and once more at retryReltol after a TightRunMiss. The second run's model records
// the first miss; a miss at the lowest reltol, or a second miss, fails naming both.
nlohmann::json runWithReltolRetry(double reltol, const std::function<nlohmann::json(double)>& run,
                                  std::ostream& log);

struct AnchorModel;

// One unit through the job's loop, as the side-by-side bench runs it
struct UnitRun {
    std::string prior;
    int samples = 0;
    int refits = 0;
    bool passed = false;
    std::string reason;
    double worstProofRatio = 0;
    std::map<std::string, table::Table> tables;   // the unit's gridded tables, as written to Liberty
};
// The earlier model of a cell with one unit's record from a build of that unit alone. A default group
// of that unit alone is taken from the rebuild, one of several states is left out with the reason.
nlohmann::json mergeUnit(const nlohmann::json& earlier, const nlohmann::json& rebuilt, const std::string& unit);

// anchor is null for a cold unit
UnitRun characteriseUnit(const Job& job, Bench& bench, const CellDomain& domain, const Unit& unit,
                         const AnchorModel* anchor, bool convergenceRuns);

}  // namespace adapt::job
