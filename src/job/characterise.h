#pragma once

#include <functional>
#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "job/bench.h"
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

// The four tables of a timing group, by Liberty name.
extern const std::vector<std::string> kQuantities;

// Written tables are held to this against direct runs; the surrogate gets 80%
// of it and interpolation between grid points 20%.
extern const table::Bound kProofBound;
extern const table::Bound kSurrogateShare;
extern const table::Bound kInterpolationShare;

constexpr int kSampleCap = 72;
constexpr int kRefits = 2;
constexpr int kRefitPicks = 3;
// Sampling stops short of the cap by what the refits may add.
constexpr int kRefitRoom = kRefits * kRefitPicks;
constexpr int kPicksPerRound = 3;
// picks of one round lie this far apart in (u, v)
constexpr double kRoundSpacing = 0.2;
constexpr double kStopRisk = 0.5;
constexpr int kGridCap = 32;
constexpr int kHaltonPoints = 8;
constexpr int kSidePoints = 8;
constexpr int kRiskPoints = 8;
constexpr double kRiskPointSpacing = 0.1;
// chosen on the dense grids (doc/method.md, Sampling)
constexpr model::Indicator kIndicator = model::Indicator::deviation;

// Every unit of a cell: each output against each input in each side state.
std::vector<Unit> cellUnits(const kit::Cell& cell);

// The unit of a cell by its label; throws when the cell has none.
Unit findUnit(const kit::Cell& cell, const std::string& label);

// The kit's index vectors of a cell at a corner, and the sampled domain they span.
struct CellDomain {
    liberty::CellIndex index;
    model::Domain domain;
};
CellDomain cellDomain(const kit::Kit& kit, const std::string& corner, const kit::Cell& cell);

// Every input state of a cell, in input order with the first input as the
// lowest bit.
std::vector<logic::Assignment> inputStates(const kit::Cell& cell);

// Empty when every output of a DC operating point lies within 10% of the
// supply of the rail its function gives for the state, as signoff's logic
// check asks; else what was wrong. A missing output voltage is wrong.
std::string functionMismatch(const kit::Cell& cell, const logic::Assignment& state,
                             const std::map<std::string, double>& voltages, double vdd);

// The slowest of several side states' functions at every point, which is
// what a default group without when holds.
table::Function2 slowestOf(std::vector<table::Function2> functions);

// One proof point. place is its (u, v); v lies beyond 1 at loads past the
// sampled domain.
struct ProofPoint {
    double slew = 0, load = 0;
    model::Place place;
    std::string kind;   // halton, side, risk or edge
};

// The proof points an arc keeps through every round: eight scrambled Halton
// points at lattice-cell centres, seeded by the name; eight on the sides of
// the domain, next to the ends of every side; and three slews at each edge
// load. Every point keeps one pitch from the nodes in keepOff: the first
// round for a unit, whose later samples keep off the points themselves, and
// the side states' samples for a default group.
std::vector<ProofPoint> fixedProofPoints(const std::string& seedName, const model::Domain& domain,
                                         const std::vector<double>& edgeLoads,
                                         const std::vector<model::LatticePoint>& keepOff = model::firstLattice());

// The largest error of a proof round, as ratio to the bound; ties keep the first.
std::size_t worstPoint(const std::vector<double>& ratios);

// One unit's samples and both families' fits of every quantity.
struct SampleSet {
    std::vector<model::LatticePoint> lattice;
    std::vector<Values> values;
    std::map<std::string, model::Families> fits;
    double stopRisk = 0;   // highest free risk when sampling stopped
};

// How a unit is sampled. The job's rule is the default; the study on the
// dense grids varies it.
struct SamplingRule {
    int limit = kSampleCap - kRefitRoom;
    model::Indicator indicator = kIndicator;
    bool keepByLeaveOneOut = false;   // the two-family choice of the plan instead of the process
    double roundSpacing = kRoundSpacing;
    std::vector<bool> candidates;     // nodes that may be sampled; empty means every node
    bool needsPolynomial() const { return keepByLeaveOneOut || indicator != model::Indicator::deviation; }
};

void fitAll(SampleSet& set, const model::Domain& domain, const SamplingRule& rule = {});

// Risk of the fits, worst over the four quantities, at every lattice node
// (model::nodeIndex order) and at every cell centre (model::centreIndex order).
std::vector<double> nodeRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator);
std::vector<double> centreRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator);

using MeasureNodes = std::function<std::vector<Values>(const std::vector<model::LatticePoint>&)>;

// The sampling rounds after the first lattice: fit, then up to three free
// nodes of highest risk a round, until the highest free risk is below
// kStopRisk or the set holds the rule's limit.
void sampleRounds(SampleSet& set, const model::Domain& domain, const std::vector<model::Place>& proof,
                  const MeasureNodes& measure, const SamplingRule& rule = {});

// The nodes a refit adds: for each failing place, worst first, the free node
// nearest to it (a place beyond the domain is clamped into it), at most
// kRefitPicks and no more than the cap leaves room for.
std::vector<model::LatticePoint> refitPicks(const std::vector<model::Place>& failing,
                                            const std::vector<model::LatticePoint>& samples,
                                            const std::vector<model::Place>& proof);

std::string modelPath(const Job& job);

// Samples, fits, grids and proves every arc of the cell and writes model.json.
// Returns the JSON it wrote.
nlohmann::json characterise(const Job& job);

}  // namespace adapt::job
