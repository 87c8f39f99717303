#include "job/characterise.h"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>

#include "job/prior.h"
#include "job/proof.h"
#include "liberty/parser.h"
#include "spice/deck.h"

namespace adapt::job {

namespace fs = std::filesystem;
using model::LatticePoint;
using model::Place;
using nlohmann::json;

const std::vector<std::string> kQuantities = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};
const table::Bound kProofBound{0.05, 2e-12};
const table::Bound kSurrogateShare{0.04, 1.6e-12};
const table::Bound kInterpolationShare{0.01, 0.4e-12};

namespace {

constexpr double kEdgeLoadMargin = 1.1;
// Half a pitch inside 1/16 and 15/16, so no side point is a node.
constexpr std::array<double, 2> kSideAlong{1.0 / 16 + 0.5 * model::kPitch, 15.0 / 16 - 0.5 * model::kPitch};

std::vector<double> sortedUnique(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    std::vector<double> out;
    for (double value : values)
        if (out.empty() || value > out.back() * (1 + 1e-9)) out.push_back(value);
    return out;
}

ProofPoint atPlace(const model::Domain& domain, const Place& place, const char* kind) {
    return {domain.slewAt(place.u), domain.loadAt(place.v), place, kind};
}

std::vector<Place> places(const std::vector<ProofPoint>& points) {
    std::vector<Place> out;
    for (const auto& point : points) out.push_back(point.place);
    return out;
}

}  // namespace

std::vector<double> edgeLoads(const kit::Cell& cell, const model::Domain& domain) {
    std::vector<double> loads = cell.extraLoads;
    double last = domain.loadMax;
    for (double load : cell.extraLoads) last = std::max(last, load);
    // Proof-only load past the samples
    if (last > domain.loadMax) loads.push_back(last * kEdgeLoadMargin);
    return sortedUnique(loads);
}

std::vector<Unit> cellUnits(const kit::Cell& cell) {
    std::vector<Unit> units;
    // A flip-flop's outputs follow its state, so its arcs are from the clock alone
    if (cell.sequential) {
        for (const auto& output : cell.outputs) {
            Unit unit{output, {}, Kind::clocked};
            unit.state.pin = cell.flop.clockedOn;
            units.push_back(unit);
        }
        return units;
    }
    for (const auto& output : cell.outputs) {
        const auto function = logic::Expr::parse(cell.functions.at(output));
        for (const auto& pin : cell.inputs)
            for (const auto& state : logic::sideStates(function, pin, cell.inputs)) {
                // no data arc where the output floats
                logic::Assignment values(state.others.begin(), state.others.end());
                bool driven = true;
                for (bool level : {false, true}) {
                    values[pin] = level;
                    driven = driven && !bench::floats(cell, output, values);
                }
                if (driven) units.push_back({output, state, Kind::combinational});
            }

        // Enable, then disable, from the three_state pin
        const auto found = cell.threeState.find(output);
        if (found == cell.threeState.end()) continue;
        logic::SideState state;
        state.pin = logic::Expr::parse(found->second).variables().front();
        const bool on = bench::enablingLevel(cell, output, state.pin);
        state.positive = on;
        units.push_back({output, state, Kind::enable});
        state.positive = !on;
        units.push_back({output, state, Kind::disable});
    }
    return units;
}

Unit findUnit(const kit::Cell& cell, const std::string& label) {
    for (const auto& unit : cellUnits(cell))
        if (unit.label() == label) return unit;
    throw std::runtime_error(cell.name + " has no unit " + label);
}

CellDomain cellDomain(const kit::Kit& kit, const std::string& corner, const kit::Cell& cell) {
    const auto shipped = liberty::read(kit.indexLiberty(corner));
    const auto header = liberty::readHeader(shipped);
    CellDomain out;
    out.index = liberty::readCellIndex(shipped, header, cell.name);
    out.domain = {out.index.slew.front(), out.index.slew.back(), out.index.load.front(), out.index.load.back()};
    return out;
}

std::vector<logic::Assignment> inputStates(const kit::Cell& cell) {
    std::vector<logic::Assignment> states;
    for (std::size_t index = 0; index < (std::size_t{1} << cell.inputs.size()); ++index) {
        logic::Assignment state;
        for (std::size_t i = 0; i < cell.inputs.size(); ++i) state[cell.inputs[i]] = (index >> i) & 1u;
        states.push_back(state);
    }
    return states;
}

std::string functionMismatch(const kit::Cell& cell, const logic::Assignment& state,
                             const std::map<std::string, double>& voltages, double vdd, double pull, bool stored) {
    std::string vector;
    for (const auto& input : cell.inputs) vector += input + "=" + (state.at(input) ? "1 " : "0 ");
    if (cell.sequential) vector += cell.flop.state + "=" + (stored ? "1 " : "0 ");
    for (const auto& output : cell.outputs) {
        const auto found = voltages.find(output);
        if (found == voltages.end() || !std::isfinite(found->second))
            return cell.name + " " + vector + ": no voltage for " + output;
        if (bench::floats(cell, output, state)) {
            if (pull < 0) return cell.name + " " + vector + ": " + output + " floats, and no pull told it from driven";
            if (std::fabs(found->second - pull) > 0.1 * vdd)
                return cell.name + " " + vector + ": " + output + " sits at " + spice::number(found->second) +
                       " V under a 1 MOhm pull to " + spice::number(pull) + " V, so it is driven where it must float";
            continue;
        }
        const bool high = bench::outputLevel(cell, output, state, stored);
        const double rail = high ? vdd : 0.0;
        if (std::fabs(found->second - rail) > 0.1 * vdd)
            return cell.name + " " + vector + ": " + output + " sits at " + spice::number(found->second) +
                   " V where its function gives " + (high ? "1" : "0") +
                   (cell.sequential ? ", so the stored state did not hold" : "");
    }
    return "";
}

json driverOffCapacitance(const std::vector<std::pair<std::string, Values>>& states, double slew) {
    if (states.empty()) throw std::invalid_argument("no data state for a driver-off capacitance");
    json record = {{"rise", 0.0}, {"fall", 0.0}, {"slew", slew}, {"driver", "off"}, {"states", json::array()}};
    for (const auto& [state, values] : states) {
        json entry = {{"state", state}};
        for (const char* edge : {"rise", "fall"}) {
            const auto found = values.find(std::string(edge) + "_capacitance");
            if (found == values.end() || !std::isfinite(found->second) || !(found->second > 0))
                throw std::runtime_error("driver-off " + std::string(edge) + " capacitance in state " + state +
                                         " is missing or not a positive number");
            entry[edge] = found->second;
            if (found->second > record[edge].get<double>()) record[edge] = found->second;
        }
        record["states"].push_back(entry);
    }
    return record;
}

table::Function2 slowestOf(std::vector<table::Function2> functions) {
    if (functions.empty()) throw std::invalid_argument("a default group needs at least one side state");
    return [functions = std::move(functions)](double slew, double load) {
        double value = -std::numeric_limits<double>::infinity();
        for (const auto& function : functions) value = std::max(value, function(slew, load));
        return value;
    };
}

std::vector<ProofPoint> fixedProofPoints(const std::string& seedName, const model::Domain& domain,
                                         const std::vector<double>& edgeLoads,
                                         const std::vector<LatticePoint>& keepOff) {
    std::vector<ProofPoint> points;
    auto clear = [&](const Place& place) {
        for (const auto& node : keepOff)
            if (std::hypot(node.uf() - place.u, node.vf() - place.v) < model::kPitch - 1e-12) return false;
        return true;
    };

    // Halton points at cell centres
    std::vector<Place> centres;
    for (const auto& point : table::halton(8 * kHaltonPoints, table::nameHash(seedName))) {
        const Place centre = model::snapToCentre(point[0], point[1]);
        if (std::find(centres.begin(), centres.end(), centre) != centres.end() || !clear(centre)) continue;
        centres.push_back(centre);
        points.push_back(atPlace(domain, centre, "halton"));
        if (int(centres.size()) == kHaltonPoints) break;
    }
    if (int(centres.size()) < kHaltonPoints) throw std::logic_error("Halton sequence gave too few distinct cells");

    // Side points, stepped inward
    for (double target : kSideAlong)
        for (int side = 0; side < 4; ++side) {
            const double inward = target < 0.5 ? model::kPitch : -model::kPitch;
            for (double along = target; along > 0 && along < 1; along += inward) {
                const Place place = side == 0 ? Place{along, 0} : side == 1 ? Place{along, 1}
                                  : side == 2 ? Place{0, along} : Place{1, along};
                if (!clear(place)) continue;
                points.push_back(atPlace(domain, place, "side"));
                break;
            }
        }

    // Refuse an edge load within a pitch of a first-round row, because its
    // points sit on first-round columns. Drop an edge point near any other sample.
    for (double load : edgeLoads) {
        const double v = domain.v(load);
        for (double row : {0.0, 0.5, 1.0})
            if (std::fabs(v - row) < model::kPitch - 1e-12)
                throw std::invalid_argument("edge load " + spice::number(load) +
                                            " lies within one pitch of a row of first-round samples");
        for (double u : {0.0, 0.5, 1.0})
            if (clear({u, v})) points.push_back({domain.slewAt(u), load, {u, v}, "edge"});
    }
    return points;
}

std::string modelPath(const Job& job) {
    return (fs::path(job.build) / job.kit / job.variant / job.corner / job.cell / "model.json").string();
}

std::string failurePath(const Job& job) {
    return (fs::path(modelPath(job)).parent_path() / "failed.json").string();
}

std::string donePath(const Job& job) {
    return (fs::path(modelPath(job)).parent_path() / "job.done").string();
}

void recordDone(const Job& job) {
    std::ofstream file(donePath(job));
    file << (fs::exists(modelPath(job)) ? "model" : "failed") << "\n";
    if (!file) throw std::runtime_error("cannot write " + donePath(job));
}

void recordFailure(const Job& job, const std::string& reason) {
    fs::create_directories(fs::path(modelPath(job)).parent_path());
    fs::remove(donePath(job));
    fs::remove(modelPath(job));
    std::ofstream file(failurePath(job));
    file << json{{"kit", job.kit}, {"variant", job.variant}, {"corner", job.corner}, {"cell", job.cell},
                 {"reason", reason}}
                .dump(1)
         << "\n";
    if (!file) throw std::runtime_error("cannot write " + failurePath(job));
}

CellModel readCellModel(const Job& job) {
    CellModel out;
    const auto path = modelPath(job);
    std::ifstream in(path);
    if (in) {
        try {
            out.model = json::parse(in);
            if (!out.model.is_object() || !out.model.contains("arcs") || !out.model.contains("defaults"))
                throw std::runtime_error("no arcs or defaults");
            out.present = true;
        } catch (const std::exception& error) {
            out.reason = "model " + path + " cannot be read: " + error.what();
        }
        return out;
    }
    std::ifstream failed(failurePath(job));
    if (!failed) {
        out.reason = "no model at " + path;
        return out;
    }
    try {
        const auto record = json::parse(failed);
        out.reason = "its job failed: " + record.at("reason").get<std::string>();
    } catch (const std::exception& error) {
        out.reason = "no model at " + path + ", and its failure record cannot be read: " + error.what();
    }
    return out;
}

void refuseMergedModel(const json& model, const std::string& path, const std::string& acceptedUnit) {
    if (!model.contains("rebuilt_unit")) return;
    const auto& unit = model.at("rebuilt_unit");
    if (!unit.is_string()) throw std::runtime_error(path + ": rebuilt_unit is not a unit name");
    if (unit.get<std::string>() == acceptedUnit) return;
    throw std::runtime_error(path + " holds unit " + unit.get<std::string>() +
                             " rebuilt alone into an earlier model (make rebuild-one), so it is no whole model; "
                             "characterise the cell again, or pass --rebuilt-unit '" +
                             unit.get<std::string>() + "' as the rebuild rules do");
}

// Fits and sampling rounds

void fitAll(SampleSet& set, const model::Domain& domain, const SamplingRule& rule) {
    for (const auto& quantity : kQuantities) {
        std::vector<model::Sample> samples;
        for (std::size_t i = 0; i < set.lattice.size(); ++i)
            samples.push_back({domain.slewAt(set.lattice[i].uf()), domain.loadAt(set.lattice[i].vf()),
                               set.values[i].at(quantity)});
        model::Families fits;
        const auto prior = set.priors.find(quantity);
        if (rule.needsPolynomial()) {
            fits = model::fitFamilies(samples, domain, kSurrogateShare);
            if (prior != set.priors.end())
                fits.process = model::fitGaussianProcess(samples, domain, kSurrogateShare, prior->second);
            fits.processKept = !rule.keepByLeaveOneOut ||
                               fits.process.worstRatio < fits.polynomial.worstRatio;
        } else if (prior != set.priors.end()) {
            fits.process = model::fitGaussianProcess(samples, domain, kSurrogateShare, prior->second);
            fits.processKept = true;
        } else {
            fits.process = model::fitGaussianProcess(samples, domain, kSurrogateShare);
            fits.processKept = true;
        }
        set.fits[quantity] = std::move(fits);
    }
}

namespace {

double worstRisk(const SampleSet& set, const model::Domain& domain, const Place& place, model::Indicator indicator) {
    const double slew = domain.slewAt(place.u), load = domain.loadAt(place.v);
    double worst = 0;
    for (const auto& quantity : kQuantities) {
        const double risk = model::risk(set.fits.at(quantity), slew, load, kSurrogateShare, indicator);
        if (!std::isfinite(risk)) return std::numeric_limits<double>::infinity();
        worst = std::max(worst, risk);
    }
    return worst;
}

}  // namespace

std::vector<double> nodeRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator) {
    std::vector<double> risk(std::size_t(model::kLattice * model::kLattice));
    for (int u = 0; u < model::kLattice; ++u)
        for (int v = 0; v < model::kLattice; ++v) {
            const LatticePoint node{u, v};
            risk[std::size_t(model::nodeIndex(node))] = worstRisk(set, domain, {node.uf(), node.vf()}, indicator);
        }
    return risk;
}

std::vector<double> centreRisk(const SampleSet& set, const model::Domain& domain, model::Indicator indicator) {
    const int cells = model::kLattice - 1;
    std::vector<double> risk(std::size_t(cells * cells));
    for (int i = 0; i < cells; ++i)
        for (int j = 0; j < cells; ++j)
            risk[std::size_t(model::centreIndex(i, j))] = worstRisk(set, domain, model::cellCentre(i, j), indicator);
    return risk;
}

void sampleRounds(SampleSet& set, const model::Domain& domain, const std::vector<Place>& proof,
                  const MeasureNodes& measure, const SamplingRule& rule) {
    if (set.lattice.empty()) {
        set.lattice = model::firstLattice();
        set.values = measure(set.lattice);
    }
    while (true) {
        fitAll(set, domain, rule);
        auto risk = nodeRisk(set, domain, rule.indicator);
        if (!rule.candidates.empty())
            for (std::size_t k = 0; k < risk.size(); ++k)
                if (!rule.candidates[k]) risk[k] = -std::numeric_limits<double>::infinity();
        set.stopRisk = model::highestFreeRisk(risk, set.lattice, proof);
        const int room = rule.limit - int(set.lattice.size());
        if (set.stopRisk < kStopRisk || room <= 0) return;
        const auto picks =
            model::riskPicks(risk, set.lattice, proof, std::min(kPicksPerRound, room), rule.roundSpacing);
        if (picks.empty()) return;
        const auto values = measure(picks);
        set.lattice.insert(set.lattice.end(), picks.begin(), picks.end());
        set.values.insert(set.values.end(), values.begin(), values.end());
    }
}

std::vector<LatticePoint> refitPicks(const std::vector<Place>& failing, const std::vector<LatticePoint>& samples,
                                     const std::vector<Place>& proof) {
    std::vector<LatticePoint> picks;
    for (const auto& place : failing) {
        if (int(picks.size()) == kRefitPicks || int(samples.size() + picks.size()) >= kSampleCap) break;
        auto taken = samples;
        taken.insert(taken.end(), picks.begin(), picks.end());
        LatticePoint pick;
        if (model::nearestFree({std::clamp(place.u, 0.0, 1.0), std::clamp(place.v, 0.0, 1.0)}, taken, proof, pick))
            picks.push_back(pick);
    }
    return picks;
}

namespace {

json entryJson(const ProofPoint& point, const PointProof& proof) {
    json entry = {{"slew", point.slew}, {"load", point.load}, {"u", point.place.u}, {"v", point.place.v},
                  {"kind", point.kind}};
    for (const auto& quantity : proof.quantities) {
        entry["table"][quantity.quantity] = quantity.table;
        entry["direct"][quantity.quantity] = quantity.direct;
        entry["ratio"][quantity.quantity] = quantity.ratio;
    }
    entry["worst_ratio"] = proof.worstRatio;
    return entry;
}

std::vector<json> failingWorstFirst(const json& log, const TableProof& proof) {
    std::vector<json> failing;
    for (std::size_t i = 0; i < proof.points.size(); ++i)
        if (missed(proof.points[i].worstRatio)) failing.push_back(log[i]);
    std::stable_sort(failing.begin(), failing.end(), [](const json& a, const json& b) {
        return a["worst_ratio"].get<double>() > b["worst_ratio"].get<double>();
    });
    return failing;
}

}  // namespace

ProofRound proofRound(const std::map<std::string, table::Table>& tables, const std::vector<ProofPoint>& points,
                      const std::vector<Unit>& units, const MeasureState& measure) {
    std::vector<Point> requests;
    for (const auto& point : points) requests.push_back({point.slew, point.load});
    const auto direct = slowestDirect(units, requests, measure);

    ProofRound round;
    round.fault = notFiniteDirect(requests, direct);
    if (!round.fault.empty()) {
        round.fault = "direct " + round.fault + " is not finite";
        return round;
    }
    const auto proof = compareTables(tables, requests, direct);
    for (std::size_t i = 0; i < points.size(); ++i) round.points.push_back(entryJson(points[i], proof.points[i]));
    round.worst = proof.worst;
    round.worstRatio = proof.points[proof.worst].worstRatio;
    round.failing = failingWorstFirst(round.points, proof);
    return round;
}

void keepRound(ProofRecord& record, const ProofRound& round, int index) {
    if (!round.fault.empty()) {
        record.passed = false;
        record.reason = round.fault;
        record.worst = nullptr;
        record.worstRatio = 0;
        return;
    }
    record.worstRatio = round.worstRatio;
    record.worst = round.points.at(round.worst);
    record.rounds.push_back({{"round", index}, {"points", round.points}});
}

void writeProof(const ProofRecord& record, json& out) {
    out["passed"] = record.passed;
    out["reason"] = record.reason;
    if (!record.worst.is_null()) out["worst_ratio"] = record.worstRatio;
    out["worst"] = record.worst;
    out["proof"] = record.rounds;
}

namespace {

// Unit or default group
struct Arc {
    std::string name;                     // seeds, logs and pending rows
    std::vector<Unit> units;              // several for a default
    bool isDefault = false;
    SampleSet set;                        // units only
    std::string prior = "none";           // source of the units' prior
    std::vector<const Arc*> states;       // defaults only
    std::vector<double> gridSlew, gridLoad;
    std::map<std::string, table::Table> tables;
    std::vector<ProofPoint> proof;        // all proven each round
    json convergence;
    ProofRecord record;
    int refits = 0;
    bool gridCapped = false;              // stopped at kGridCap
};

json tableJson(const table::Table& table) {
    json rows = json::array();
    for (int i = 0; i < table.values.rows(); ++i) {
        json row = json::array();
        for (int j = 0; j < table.values.cols(); ++j) row.push_back(table.values(i, j));
        rows.push_back(row);
    }
    return {{"slew", table.index1}, {"load", table.index2}, {"values", rows}};
}

class Characteriser {
public:
    Characteriser(const Job& job, Bench& bench, const CellDomain& domain, bool convergenceRuns = true)
        : job_(job), bench_(bench), domain_(domain.domain), index_(domain.index), convergenceRuns_(convergenceRuns) {
        edgeLoads_ = job::edgeLoads(bench.cell(), domain_);
        std::vector<double> loads = index_.load;
        loads.insert(loads.end(), edgeLoads_.begin(), edgeLoads_.end());
        startLoads_ = sortedUnique(loads);
    }

    const std::vector<double>& edgeLoads() const { return edgeLoads_; }

    void sample(Arc& arc) {
        const Unit& unit = arc.units.front();
        bench_.calibrate(unit, domain_.slewMax, domain_.loadMax);
        arc.proof = fixedProofPoints(seed(arc), domain_, edgeLoads_);
        const MeasureNodes measure = [&](const std::vector<LatticePoint>& nodes) { return measureNodes(unit, nodes); };

        arc.set.lattice = model::firstLattice();
        arc.set.values = measure(arc.set.lattice);
        sampleRounds(arc.set, domain_, places(arc.proof), measure);
    }

    void grid(Arc& arc) {
        std::vector<table::Function2> functions;
        for (const auto& quantity : kQuantities) {
            const model::Surrogate* surrogate = arc.set.fits.at(quantity).kept().model.get();
            functions.push_back([surrogate](double slew, double load) { return surrogate->predict(slew, load); });
        }
        tabulate(arc, functions, index_.slew, startLoads_);
    }

    // Slowest state on merged grids
    void makeDefault(Arc& arc) {
        std::vector<double> slews, loads;
        for (const auto* state : arc.states) {
            slews.insert(slews.end(), state->gridSlew.begin(), state->gridSlew.end());
            loads.insert(loads.end(), state->gridLoad.begin(), state->gridLoad.end());
        }
        std::vector<table::Function2> functions;
        for (const auto& quantity : kQuantities) {
            std::vector<table::Function2> members;
            for (const auto* state : arc.states) {
                const model::Surrogate* surrogate = state->set.fits.at(quantity).kept().model.get();
                members.push_back([surrogate](double slew, double load) { return surrogate->predict(slew, load); });
            }
            functions.push_back(slowestOf(members));
        }
        tabulate(arc, functions, sortedUnique(slews), sortedUnique(loads));
        arc.proof = fixedProofPoints(seed(arc), domain_, edgeLoads_, samplesOf(arc));
    }

    // One proof round, empty when it passed or failed on a fault
    std::vector<json> prove(Arc& arc, int round) {
        addRiskPoints(arc);
        model::checkOffSamples(places(arc.proof), samplesOf(arc));
        const MeasureState measure = [this](const Unit& unit, const std::vector<Point>& points) {
            return bench_.measure(unit, points);
        };
        const auto result = proofRound(arc.tables, arc.proof, arc.units, measure);
        keepRound(arc.record, result, round);
        return result.failing;
    }

    // False when nothing was added
    bool refit(Arc& arc, const std::vector<json>& failing) {
        std::vector<Place> worstFirst;
        for (const auto& point : failing) worstFirst.push_back({point["u"], point["v"]});
        const auto picks = refitPicks(worstFirst, arc.set.lattice, places(arc.proof));
        if (picks.empty()) return false;
        const auto values = measureNodes(arc.units.front(), picks);
        arc.set.lattice.insert(arc.set.lattice.end(), picks.begin(), picks.end());
        arc.set.values.insert(arc.set.values.end(), values.begin(), values.end());
        fitAll(arc.set, domain_);
        return true;
    }

private:
    std::string seed(const Arc& arc) const { return job_.kit + "/" + job_.cell + "/" + arc.name; }

    void tabulate(Arc& arc, const std::vector<table::Function2>& functions, std::vector<double> slews,
                  std::vector<double> loads) {
        arc.gridCapped = !table::refineGrid(functions, slews, loads, kInterpolationShare, kGridCap);
        arc.gridSlew = slews;
        arc.gridLoad = loads;
        for (std::size_t q = 0; q < kQuantities.size(); ++q)
            arc.tables[kQuantities[q]] = table::tabulate(functions[q], slews, loads);
    }

    // Own or side states' samples
    static std::vector<LatticePoint> samplesOf(const Arc& arc) {
        if (!arc.isDefault) return arc.set.lattice;
        std::vector<LatticePoint> samples;
        for (const auto* state : arc.states)
            samples.insert(samples.end(), state->set.lattice.begin(), state->set.lattice.end());
        return samples;
    }

    void addRiskPoints(Arc& arc) {
        std::vector<double> risk;
        if (arc.isDefault) {
            for (const auto* state : arc.states) {
                const auto stateRisk = centreRisk(state->set, domain_, kIndicator);
                if (risk.empty()) risk = stateRisk;
                for (std::size_t k = 0; k < risk.size(); ++k) risk[k] = std::max(risk[k], stateRisk[k]);
            }
        } else {
            risk = centreRisk(arc.set, domain_, kIndicator);
        }
        const auto samples = samplesOf(arc);
        std::vector<Place> earlier;
        for (const auto& point : arc.proof)
            if (point.kind == "risk") earlier.push_back(point.place);
        for (const auto& place :
             model::riskCentres(risk, samples, places(arc.proof), earlier, kRiskPoints, kRiskPointSpacing))
            arc.proof.push_back(atPlace(domain_, place, "risk"));
    }

    std::vector<Values> measureNodes(const Unit& unit, const std::vector<LatticePoint>& nodes) {
        std::vector<Point> points;
        for (const auto& node : nodes) points.push_back({domain_.slewAt(node.uf()), domain_.loadAt(node.vf())});
        return bench_.measure(unit, points);
    }

public:
    // Half step at the centre and tight runs at two corners, on every unit. The slowest slew into
    // the smallest load leaves the step to the tolerances, and the fastest slew into the largest
    // load is where the step is longest against the output edge.
    void convergence(std::vector<Arc>& arcs) {
        if (!convergenceRuns_) return;
        const LatticePoint centre{model::kLattice / 2, model::kLattice / 2}, slow{model::kLattice - 1, 0},
            fast{0, model::kLattice - 1};
        for (auto& arc : arcs) {
            check(arc, centre, Accuracy{0.5}, {"cell_rise", "cell_fall"}, "half_step");
            check(arc, slow, Accuracy{1.0, 0, true}, kQuantities, "tight");
            check(arc, fast, Accuracy{1.0, 0, true}, kQuantities, "tight_fast");
            arc.convergence["runs"] = 3;
        }
    }

private:
    const Values& valueAt(const Arc& arc, const LatticePoint& node) const {
        const auto at = std::find(arc.set.lattice.begin(), arc.set.lattice.end(), node);
        if (at == arc.set.lattice.end()) throw std::logic_error(arc.name + ": first-round node not sampled");
        return arc.set.values[std::size_t(at - arc.set.lattice.begin())];
    }

    void check(Arc& arc, const LatticePoint& node, const Accuracy& accuracy, const std::vector<std::string>& quantities,
               const char* test) {
        const Point point{domain_.slewAt(node.uf()), domain_.loadAt(node.vf())};
        const double before = bench_.counters().convergenceSeconds;
        const auto fine = bench_.measure(arc.units.front(), {point}, accuracy).front();
        json record = {{"slew", point.slew}, {"load", point.load},
                       {"seconds", bench_.counters().convergenceSeconds - before}};
        for (const auto& quantity : quantities) {
            const double coarse = valueAt(arc, node).at(quantity);
            record[quantity] = {{"deck", coarse}, {"fine", fine.at(quantity)}};
            if (converged(coarse, fine.at(quantity))) continue;
            const auto message = arc.name + ": " + quantity + " reads " + std::to_string(coarse * 1e12) +
                                 " ps with the deck and " + std::to_string(fine.at(quantity) * 1e12) + " ps in the " +
                                 test + " run at slew " + spice::number(point.slew) + " load " +
                                 spice::number(point.load);
            if (accuracy.tight) throw TightRunMiss(message);
            throw std::runtime_error(message);
        }
        arc.convergence[test] = record;
    }

    const Job& job_;
    Bench& bench_;
    model::Domain domain_;
    liberty::CellIndex index_;
    std::vector<double> startLoads_;
    std::vector<double> edgeLoads_;
    bool convergenceRuns_;
};

// Quantities fitted cold in the last round, their warp on the grid's edge
json droppedPriors(const SampleSet& set) {
    json dropped = json::array();
    for (const auto& [quantity, fits] : set.fits)
        if (fits.kept().model->describe().contains("prior_dropped")) dropped.push_back(quantity);
    return dropped;
}

json arcJson(const Arc& arc, const model::Domain& domain) {
    json out;
    out["name"] = arc.name;
    out["default"] = arc.isDefault;
    const Unit& unit = arc.units.front();
    out["pin"] = unit.state.pin;
    out["output"] = unit.output;
    out["sense"] = unit.sense();
    out["timing_type"] = unit.timingType();
    out["when"] = arc.isDefault ? "" : unit.when();
    out["sdf_cond"] = arc.isDefault ? "" : unit.sdfCond();
    json states = json::array();
    for (const auto& member : arc.units) states.push_back(member.label());
    out["states"] = states;
    writeProof(arc.record, out);
    out["refits"] = arc.refits;
    out["grid"] = {{"slew", arc.gridSlew.size()}, {"load", arc.gridLoad.size()}, {"capped", arc.gridCapped}};
    for (const auto& [quantity, table] : arc.tables) out["tables"][quantity] = tableJson(table);
    if (arc.isDefault) return out;

    json samples = json::array();
    for (std::size_t i = 0; i < arc.set.lattice.size(); ++i)
        samples.push_back({{"slew", domain.slewAt(arc.set.lattice[i].uf())},
                           {"load", domain.loadAt(arc.set.lattice[i].vf())},
                           {"node", {arc.set.lattice[i].u, arc.set.lattice[i].v}},
                           {"values", arc.set.values[i]}});
    out["samples"] = samples;
    out["prior"] = arc.prior;
    out["prior_dropped"] = droppedPriors(arc.set);
    out["stop_risk"] = arc.set.stopRisk;
    out["indicator"] = model::indicatorName(kIndicator);
    out["convergence"] = arc.convergence;
    for (const auto& [quantity, fits] : arc.set.fits) {
        out["models"][quantity] = fits.kept().model->describe();
        out["models"][quantity]["loo_worst_ratio"] = fits.kept().worstRatio;
    }
    return out;
}

// Steps of one job

// Anchor's same unit
void takePrior(Arc& arc, const AnchorModel& anchor) {
    const auto means = anchor.means.find(arc.name);
    if (means == anchor.means.end()) throw std::runtime_error("anchor model " + anchor.path + " has no arc " + arc.name);
    arc.prior = anchorSource(anchor.corner, arc.name);
    for (const auto& quantity : kQuantities)
        arc.set.priors[quantity] = {means->second.at(quantity), arc.prior, kPriorWarped};
}

std::vector<Arc> proveUnits(Characteriser& work, const kit::Cell& cell, const std::vector<Unit>& units,
                            const AnchorModel* anchor) {
    std::vector<Arc> arcs;
    for (const auto& unit : units) {
        Arc arc;
        arc.name = unit.label();
        arc.units = {unit};
        arcs.push_back(std::move(arc));
    }
    for (auto& arc : arcs) {
        if (anchor) takePrior(arc, *anchor);
        work.sample(arc);
        work.grid(arc);
        for (int round = 0;; ++round) {
            const auto failing = work.prove(arc, round);
            if (!arc.record.reason.empty()) break;   // a direct value not finite
            if (failing.empty()) {
                arc.record.passed = true;
                break;
            }
            if (round == kRefits) {
                arc.record.reason = "proof missed after " + std::to_string(kRefits) + " refits";
                break;
            }
            if (!work.refit(arc, failing)) {
                arc.record.reason = "proof missed and the refit could add no sample";
                break;
            }
            ++arc.refits;
            work.grid(arc);
        }
        const auto dropped = droppedPriors(arc.set);
        std::cerr << cell.name << " " << arc.name << ": " << arc.set.lattice.size() << " samples, prior " << arc.prior
                  << (dropped.empty() ? "" : " (fitted cold at the grid's edge: " + dropped.dump() + ")")
                  << ", stop risk "
                  << arc.set.stopRisk << ", worst proof " << arc.record.worstRatio << " of the bound, "
                  << (arc.record.passed ? "passed" : "missed: " + arc.record.reason) << "\n";
    }
    work.convergence(arcs);
    return arcs;
}

// Default groups
std::vector<Arc> buildDefaults(Characteriser& work, const std::vector<Arc>& arcs) {
    std::map<std::string, std::vector<const Arc*>> groups;
    for (const auto& arc : arcs) {
        const auto& unit = arc.units.front();
        groups[unit.output + "/" + unit.state.pin + "/" + unit.timingType() + "/" + unit.sense()].push_back(&arc);
    }
    std::vector<Arc> defaults;
    for (const auto& [key, members] : groups) {
        Arc arc;
        arc.isDefault = true;
        const auto& first = members.front()->units.front();
        arc.name = first.defaultName();
        bool statesPassed = true;
        for (const auto* member : members) {
            arc.units.push_back(member->units.front());
            arc.states.push_back(member);
            statesPassed = statesPassed && member->record.passed;
        }
        if (members.size() == 1) {
            // single state shares its proof
            const Arc& only = *members.front();
            arc.gridSlew = only.gridSlew;
            arc.gridLoad = only.gridLoad;
            arc.gridCapped = only.gridCapped;
            arc.tables = only.tables;
            arc.record = only.record;
            arc.record.reason = only.record.passed ? "" : "its side state " + only.name + " missed";
        } else if (!statesPassed) {
            arc.record.reason = "a side state missed";
        } else {
            work.makeDefault(arc);
            const bool clean = work.prove(arc, 0).empty();
            if (!arc.record.reason.empty()) arc.record.reason = "proof of the slowest-state table: " + arc.record.reason;
            else if (clean) arc.record.passed = true;
            else arc.record.reason = "proof of the slowest-state table missed";
        }
        defaults.push_back(std::move(arc));
    }
    return defaults;
}

// Pin capacitance at the centre
json pinCapacitance(Bench& bench, const kit::Cell& cell, const std::vector<Arc>& arcs, const model::Domain& domain) {
    const LatticePoint centre{model::kLattice / 2, model::kLattice / 2};
    json capacitance;
    for (const auto& pin : cell.inputs) {
        // a flip-flop's other inputs toggle alone, with the clock low
        if (cell.sequential && pin != cell.flop.clockedOn) {
            const auto state = bench::chargeState(cell, pin);
            Unit unit{cell.outputs.front(), {}, Kind::charge};
            unit.state.pin = pin;
            unit.state.positive = !state.at(pin);
            for (const auto& input : cell.inputs)
                if (input != pin) unit.state.others.emplace_back(input, state.at(input));
            const double slew = domain.slewAt(centre.uf());
            const auto values = bench.measure(unit, {{slew, domain.loadMin}}).front();
            capacitance[pin] = {{"rise", values.at("rise_capacitance")},
                                {"fall", values.at("fall_capacitance")},
                                {"state", unit.label()},
                                {"slew", slew}};
            continue;
        }
        for (const auto& arc : arcs) {
            if (arc.units.front().state.pin != pin) continue;
            const auto at = std::find(arc.set.lattice.begin(), arc.set.lattice.end(), centre);
            if (at == arc.set.lattice.end()) break;
            const auto& values = arc.set.values[std::size_t(at - arc.set.lattice.begin())];
            capacitance[pin] = {{"rise", values.at("rise_capacitance")},
                                {"fall", values.at("fall_capacitance")},
                                {"state", arc.name},
                                {"slew", domain.slewAt(centre.uf())},
                                {"load", domain.loadAt(centre.vf())}};
            break;
        }
        if (!capacitance.contains(pin)) throw std::runtime_error(cell.name + ": no sensitised state for pin " + pin);
    }

    // Three-state outputs with the driver off, the larger over the data states
    for (const auto& [output, expression] : cell.threeState) {
        const auto enable = logic::Expr::parse(expression).variables().front();
        const bool on = bench::enablingLevel(cell, output, enable);
        const double slew = domain.slewAt(centre.uf());
        std::vector<std::pair<std::string, Values>> states;
        for (const auto& data : inputStates(cell)) {
            if (data.at(enable) == on) continue;
            Unit unit{output, {}, Kind::driverOff};
            unit.state.pin = output;
            for (const auto& input : cell.inputs) unit.state.others.emplace_back(input, data.at(input));
            states.emplace_back(unit.state.when(), bench.measure(unit, {{slew, 0}}).front());
        }
        capacitance[output] = driverOffCapacitance(states, slew);
    }
    return capacitance;
}

// DC function check of every input state with each stored state it can reach, with a weak pull
// to each rail where an output floats; returns the states checked
std::size_t checkFunction(Bench& bench, const kit::Cell& cell, double vdd) {
    std::vector<DcState> runs;
    std::size_t checked = 0;
    for (const auto& state : inputStates(cell)) {
        bool floating = false;
        for (const auto& output : cell.outputs) floating = floating || bench::floats(cell, output, state);
        for (bool stored : bench::reachableStates(cell, state)) {
            ++checked;
            if (!floating) runs.push_back({state, -1, stored});
            else for (double pull : {0.0, vdd}) runs.push_back({state, pull, stored});
        }
    }
    const auto voltages = bench.operatingPoints(runs);
    for (std::size_t i = 0; i < runs.size(); ++i) {
        const auto mismatch = functionMismatch(cell, runs[i].inputs, voltages[i], vdd, runs[i].pull, runs[i].stored);
        if (!mismatch.empty()) throw std::runtime_error("DC function check: " + mismatch);
    }
    return checked;
}

void writeModel(const std::string& path, const json& model) {
    fs::create_directories(fs::path(path).parent_path());
    const auto temporary = path + ".tmp";
    {
        std::ofstream file(temporary);
        file << model.dump(1) << "\n";
        if (!file) throw std::runtime_error("cannot write " + temporary);
    }
    fs::rename(temporary, path);
}

}  // namespace

double retryReltol(double reltol) {
    if (!(reltol > kLowestReltol * (1 + 1e-9))) return 0;
    const double tenth = reltol / 10;
    return tenth < kLowestReltol * (1 + 1e-9) ? kLowestReltol : tenth;
}

json runWithReltolRetry(double reltol, const std::function<json(double)>& run, std::ostream& log) {
    try {
        return run(reltol);
    } catch (const TightRunMiss& first) {
        const double retry = retryReltol(reltol);
        const auto firstText = "tight run at reltol " + spice::number(reltol) + ": " + first.what();
        if (retry == 0) throw std::runtime_error(firstText + ", and " + spice::number(reltol) + " is the lowest reltol");
        log << firstText << "; running the job again at reltol " << spice::number(retry) << "\n";
        try {
            auto model = run(retry);
            model["reltol_retry"] = {{"from", reltol}, {"miss", first.what()}};
            return model;
        } catch (const TightRunMiss& second) {
            throw std::runtime_error(firstText + "; tight run at reltol " + spice::number(retry) + ": " +
                                     second.what());
        }
    }
}

namespace {

json characteriseAt(const Job& job, const CharacteriseOptions& options, const kit::Kit& kit,
                    const kit::Corner& corner, const kit::Cell& cell, double reltol);

}  // namespace

json characterise(const Job& job, const CharacteriseOptions& options) {
    // a job that is killed leaves this record and no earlier model
    if (options.unit.empty()) recordFailure(job, "its job did not finish");
    const auto kit = kit::load(job.root, job.kit);
    const auto cells = kit::loadCells(job.root, job.kit);
    const auto& cell = kit::findCell(cells, job.cell);
    const auto& corner = kit.corner(job.corner);
    auto out = runWithReltolRetry(
        std::min(corner.reltol, cell.reltol),
        [&](double reltol) { return characteriseAt(job, options, kit, corner, cell, reltol); }, std::cerr);
    writeModel(modelPath(job), out);
    fs::remove(failurePath(job));
    return out;
}

namespace {

json characteriseAt(const Job& job, const CharacteriseOptions& options, const kit::Kit& kit,
                    const kit::Corner& kitCorner, const kit::Cell& cell, double reltol) {
    // the bench takes the lower of the corner's and the cell's reltol
    auto corner = kitCorner;
    corner.reltol = reltol;
    const auto domain = cellDomain(kit, corner.name, cell);

    const auto anchor = jobAnchor(job, kit, cell);

    Bench bench(job.root, job.build, kit, job.variant, corner, cell, "characterise");
    std::cerr << cell.name << " at " << corner.name << ": deck reltol " << spice::number(reltol) << "\n";
    const auto logicStates = checkFunction(bench, cell, corner.vdd);
    // an earlier model for a unit rebuilt alone
    json earlier;
    if (!options.unit.empty()) {
        auto read = readCellModel(job);
        if (!read.present) throw std::runtime_error("--unit rebuilds into the cell's earlier model, but " + read.reason);
        earlier = std::move(read.model);
    }
    const auto units = options.unit.empty() ? cellUnits(cell) : std::vector<Unit>{findUnit(cell, options.unit)};

    Characteriser work(job, bench, domain, true);
    const auto arcs = proveUnits(work, cell, units, anchor ? &*anchor : nullptr);
    const auto defaults = buildDefaults(work, arcs);
    // a unit rebuilt alone keeps the earlier pin capacitance
    const auto capacitance = options.unit.empty() ? pinCapacitance(bench, cell, arcs, domain.domain) : json();
    bench.finish();

    json out;
    out["kit"] = job.kit;
    out["variant"] = job.variant;
    out["corner"] = job.corner;
    out["cell"] = job.cell;
    out["vdd"] = corner.vdd;
    out["temperature"] = corner.temp;
    out["deck_key"] = bench.deckKey();
    out["domain"] = {{"slew", {domain.domain.slewMin, domain.domain.slewMax}},
                     {"load", {domain.domain.loadMin, domain.domain.loadMax}}};
    out["kit_grid"] = {{"slew", domain.index.slew.size()}, {"load", domain.index.load.size()}};
    out["edge_loads"] = work.edgeLoads();
    for (const auto& arc : arcs) out["arcs"].push_back(arcJson(arc, domain.domain));
    for (const auto& arc : defaults) out["defaults"].push_back(arcJson(arc, domain.domain));
    out["capacitance"] = capacitance;
    out["dc_states_checked"] = logicStates;
    const auto& counters = bench.counters();
    out["counters"] = {{"transients", counters.transients},
                       {"cached", counters.cached},
                       {"retries", counters.retries},
                       {"batches", counters.batches},
                       {"model_load_s", counters.modelLoadSeconds},
                       {"simulation_s", counters.simulationSeconds},
                       {"convergence_s", counters.convergenceSeconds}};
    out["reltol"] = reltol;
    if (!options.unit.empty()) out = mergeUnit(earlier, out, options.unit);
    return out;
}

}  // namespace

json mergeUnit(const json& earlier, const json& rebuilt, const std::string& unit) {
    auto named = [](const json& list, const std::string& name) {
        for (std::size_t i = 0; i < list.size(); ++i)
            if (list[i].at("name") == name) return int(i);
        return -1;
    };
    if (!earlier.is_object() || !earlier.contains("arcs") || !earlier.contains("defaults"))
        throw std::runtime_error("earlier model without arcs or defaults");
    if (earlier.at("cell") != rebuilt.at("cell") || earlier.at("corner") != rebuilt.at("corner") ||
        earlier.at("variant") != rebuilt.at("variant"))
        throw std::runtime_error("earlier model is of another cell, corner or variant");
    const int at = named(earlier.at("arcs"), unit);
    if (at < 0) throw std::runtime_error("earlier model has no unit " + unit);
    if (rebuilt.at("arcs").size() != 1 || rebuilt.at("arcs")[0].at("name") != unit)
        throw std::runtime_error("rebuilt model does not hold " + unit + " alone");

    json out = earlier;
    out["arcs"][std::size_t(at)] = rebuilt.at("arcs")[0];
    for (auto& group : out["defaults"]) {
        const auto& states = group.at("states");
        if (std::find(states.begin(), states.end(), unit) == states.end()) continue;
        const int own = named(rebuilt.at("defaults"), group.at("name"));
        if (states.size() == 1 && own >= 0) {
            group = rebuilt.at("defaults")[std::size_t(own)];
            continue;
        }
        group["passed"] = false;
        group["reason"] = "not rebuilt, because its state " + unit + " was characterised alone";
        group["worst"] = nullptr;
        group.erase("worst_ratio");
        group["proof"] = json::array();
    }
    out["deck_key"] = rebuilt.at("deck_key");
    out["earlier_deck_key"] = earlier.at("deck_key");
    out["counters"] = rebuilt.at("counters");
    if (rebuilt.contains("reltol")) out["rebuilt_reltol"] = rebuilt.at("reltol");
    out["rebuilt_unit"] = unit;
    return out;
}

UnitRun characteriseUnit(const Job& job, Bench& bench, const CellDomain& domain, const Unit& unit,
                         const AnchorModel* anchor, bool convergenceRuns) {
    Characteriser work(job, bench, domain, convergenceRuns);
    const auto arcs = proveUnits(work, bench.cell(), {unit}, anchor);
    const Arc& arc = arcs.front();

    UnitRun run;
    run.prior = arc.prior;
    run.samples = int(arc.set.lattice.size());
    run.refits = arc.refits;
    run.passed = arc.record.passed;
    run.reason = arc.record.reason;
    run.worstProofRatio = arc.record.worstRatio;
    run.tables = arc.tables;
    return run;
}

}  // namespace adapt::job
