// Sampling rules on dense grids
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <future>
#include <map>
#include <string>
#include <thread>
#include <vector>

#include "job/characterise.h"
#include "job/grids.h"
#include "job/prior.h"
#include "kit/kit.h"

namespace fs = std::filesystem;
using namespace adapt;
using model::Indicator;
using model::LatticePoint;

namespace {

constexpr int kTopNodes = 8;
const std::vector<Indicator> kIndicators{Indicator::disagreement, Indicator::deviation, Indicator::larger};

struct Unit {
    std::string name;
    std::string seed;                // the job's proof seed
    std::vector<double> edgeLoads;   // the job's loads past the samples
    std::string variant = "plain";
    job::TruthGrid grid;
    model::Domain domain;
};

std::vector<Unit> units() {
    std::vector<Unit> out;
    const fs::path root = fs::path(ADAPT_SOURCE_DIR) / "tests" / "cases" / "model";
    std::vector<fs::path> files;
    for (const auto& entry : fs::recursive_directory_iterator(root))
        if (entry.path().extension() == ".csv") files.push_back(entry.path());
    std::sort(files.begin(), files.end());
    for (const auto& file : files) {
        Unit unit;
        unit.grid = job::readTruthGrid(file.string());
        unit.name = unit.grid.cell + " " + unit.grid.corner + " " + unit.grid.unit;
        if (file.string().find("/extracted/") != std::string::npos) unit.variant = "extracted";
        unit.seed = unit.grid.kit + "/" + unit.grid.cell + "/" + unit.grid.unit;
        const auto cells = kit::loadCells(ADAPT_SOURCE_DIR, unit.grid.kit);
        unit.edgeLoads = job::edgeLoads(kit::findCell(cells, unit.grid.cell), unit.domain);
        unit.domain = {unit.grid.slews.front(), unit.grid.slews.back(), unit.grid.loads.front(), unit.grid.loads.back()};
        out.push_back(unit);
    }
    if (out.empty()) throw std::runtime_error("no grids under " + root.string());
    return out;
}

// even lattice nodes
bool onGrid(const LatticePoint& node) { return node.u % 2 == 0 && node.v % 2 == 0; }

// worst quantity over proof bound
double trueError(const job::SampleSet& set, const Unit& unit, int i, int j) {
    double worst = 0;
    for (const auto& quantity : job::kQuantities) {
        const double predicted = set.fits.at(quantity).kept().model->predict(unit.grid.slews[std::size_t(i)],
                                                                             unit.grid.loads[std::size_t(j)]);
        worst = std::max(worst, job::kProofBound.ratio(predicted, unit.grid.values.at(quantity)(i, j)));
    }
    return worst;
}

struct Capture {
    double sum = 0;
    int rounds = 0;
    int over = 0;    // rounds over the bound
    int found = 0;   // top nodes hold one
};

struct Outcome {
    std::string label;
    double seconds = 0;
    double beyond = 0;   // unsampled values beyond 2 sigma
    int samples = 0;
    double stopRisk = 0;
    double worst = 0;
    int over = 0;
    int worstI = 0, worstJ = 0;
    std::map<Indicator, Capture> capture;
};

// top nodes against true errors
void score(const job::SampleSet& set, const Unit& unit, std::map<Indicator, Capture>& capture) {
    job::SampleSet both;
    both.lattice = set.lattice;
    both.values = set.values;
    job::SamplingRule rule;
    rule.indicator = Indicator::larger;
    job::fitAll(both, unit.domain, rule);

    double largest = 0;
    std::vector<std::pair<int, int>> free;
    for (int i = 0; i < job::kGridPoints; ++i)
        for (int j = 0; j < job::kGridPoints; ++j) {
            if (std::find(set.lattice.begin(), set.lattice.end(), LatticePoint{2 * i, 2 * j}) != set.lattice.end())
                continue;
            free.push_back({i, j});
            largest = std::max(largest, trueError(both, unit, i, j));
        }
    for (auto indicator : kIndicators) {
        const auto risk = job::nodeRisk(both, unit.domain, indicator);
        auto ranked = free;
        std::stable_sort(ranked.begin(), ranked.end(), [&](const auto& a, const auto& b) {
            return risk[std::size_t(model::nodeIndex({2 * a.first, 2 * a.second}))] >
                   risk[std::size_t(model::nodeIndex({2 * b.first, 2 * b.second}))];
        });
        double best = 0;
        for (int k = 0; k < kTopNodes && k < int(ranked.size()); ++k)
            best = std::max(best, trueError(both, unit, ranked[std::size_t(k)].first, ranked[std::size_t(k)].second));
        auto& entry = capture[indicator];
        entry.sum += largest > 0 ? best / largest : 1.0;
        ++entry.rounds;
        if (largest > 1) {
            ++entry.over;
            if (best > 1) ++entry.found;
        }
    }
}

// job's loop on grid nodes
Outcome run(const Unit& unit, job::SamplingRule rule, bool scored,
            const std::map<std::string, model::Prior>& priors = {}, job::SampleSet* kept = nullptr) {
    rule.candidates.assign(std::size_t(model::kLattice * model::kLattice), false);
    for (int u = 0; u < model::kLattice; ++u)
        for (int v = 0; v < model::kLattice; ++v) rule.candidates[std::size_t(model::nodeIndex({u, v}))] = onGrid({u, v});
    std::vector<model::Place> proof;
    for (const auto& point : job::fixedProofPoints(unit.seed, unit.domain, unit.edgeLoads)) proof.push_back(point.place);

    const job::MeasureNodes measure = [&](const std::vector<LatticePoint>& nodes) {
        std::vector<job::Values> out;
        for (const auto& node : nodes) {
            if (!onGrid(node)) throw std::logic_error("node off the grid");
            job::Values values;
            for (const auto& quantity : job::kQuantities)
                values[quantity] = unit.grid.values.at(quantity)(node.u / 2, node.v / 2);
            out.push_back(values);
        }
        return out;
    };

    Outcome outcome;
    job::SampleSet set;
    set.priors = priors;
    const int limit = rule.limit;
    for (int size = 9;; size += job::kPicksPerRound) {
        rule.limit = std::min(size, limit);
        job::sampleRounds(set, unit.domain, proof, measure, rule);
        if (scored) score(set, unit, outcome.capture);
        if (set.stopRisk < job::kStopRisk || int(set.lattice.size()) < rule.limit || rule.limit == limit) break;
    }

    outcome.samples = int(set.lattice.size());
    outcome.stopRisk = set.stopRisk;
    int beyond = 0, unsampled = 0;
    for (const auto& quantity : job::kQuantities)
        for (int i = 0; i < job::kGridPoints; ++i)
            for (int j = 0; j < job::kGridPoints; ++j) {
                if (std::find(set.lattice.begin(), set.lattice.end(), LatticePoint{2 * i, 2 * j}) != set.lattice.end())
                    continue;
                const auto& process = *set.fits.at(quantity).process.model;
                const double slew = unit.grid.slews[std::size_t(i)], load = unit.grid.loads[std::size_t(j)];
                ++unsampled;
                if (std::fabs(process.predict(slew, load) - unit.grid.values.at(quantity)(i, j)) >
                    2 * process.deviation(slew, load))
                    ++beyond;
            }
    outcome.beyond = double(beyond) / unsampled;
    if (kept) *kept = std::move(set);
    const auto& fitted = kept ? *kept : set;
    for (int i = 0; i < job::kGridPoints; ++i)
        for (int j = 0; j < job::kGridPoints; ++j) {
            const double error = trueError(fitted, unit, i, j);
            if (error > 1) ++outcome.over;
            if (error > outcome.worst) {
                outcome.worst = error;
                outcome.worstI = i;
                outcome.worstJ = j;
            }
        }
    return outcome;
}

// Runs every task on all cores
template <typename Task>
std::vector<Outcome> runAll(std::vector<Task>& tasks) {
    std::vector<Outcome> outcomes(tasks.size());
    const std::size_t workers = std::max(1u, std::thread::hardware_concurrency());
    for (std::size_t start = 0; start < tasks.size(); start += workers) {
        std::vector<std::future<Outcome>> running;
        for (std::size_t k = start; k < std::min(tasks.size(), start + workers); ++k)
            running.push_back(std::async(std::launch::async, [&task = tasks[k]] {
                const auto start = std::chrono::steady_clock::now();
                Outcome outcome = task.run();
                outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
                return outcome;
            }));
        for (std::size_t k = 0; k < running.size(); ++k) outcomes[start + k] = running[k].get();
    }
    return outcomes;
}

// Prior study

struct Pair {
    std::string kind;   // corner or side state
    const Unit* from;
    const Unit* to;
};

std::string anchorOf(const std::string& kit) {
    return kit::load(ADAPT_SOURCE_DIR, kit).anchor().name;
}

// Later corner from its anchor, second side state from the first
std::vector<Pair> pairs(const std::vector<Unit>& all) {
    std::map<std::string, std::string> anchors;
    for (const auto& unit : all)
        if (!anchors.count(unit.grid.kit)) anchors[unit.grid.kit] = anchorOf(unit.grid.kit);
    std::vector<Pair> out;
    for (const auto& later : all) {
        if (later.grid.corner == anchors.at(later.grid.kit)) continue;
        for (const auto& anchor : all)
            if (anchor.grid.kit == later.grid.kit && anchor.variant == later.variant && anchor.grid.cell == later.grid.cell &&
                anchor.grid.unit == later.grid.unit && anchor.grid.corner == anchors.at(later.grid.kit))
                out.push_back({"corner", &anchor, &later});
    }

    // side states at the anchor, first by the job's unit order
    const auto pinOf = [](const std::string& label) { return label.substr(0, label.find_first_of("@>")); };
    const auto outputOf = [](const std::string& label) { return label.substr(label.find('>') + 1); };
    for (const auto& second : all) {
        if (second.grid.corner != anchors.at(second.grid.kit)) continue;
        const auto cells = kit::loadCells(ADAPT_SOURCE_DIR, second.grid.kit);
        std::string first;
        for (const auto& unit : job::cellUnits(kit::findCell(cells, second.grid.cell)))
            if (unit.output == outputOf(second.grid.unit) && unit.state.pin == pinOf(second.grid.unit)) {
                first = unit.label();
                break;
            }
        if (first == second.grid.unit) continue;
        for (const auto& firstUnit : all)
            if (firstUnit.grid.kit == second.grid.kit && firstUnit.variant == second.variant &&
                firstUnit.grid.corner == second.grid.corner && firstUnit.grid.cell == second.grid.cell &&
                firstUnit.grid.unit == first)
                out.push_back({"side state", &firstUnit, &second});
    }
    return out;
}

int priorStudy(const std::vector<Unit>& all, const std::string& csvPath, const std::string& commit) {
    // cold on every grid, kept as priors
    struct ColdTask {
        const Unit* unit;
        job::SampleSet* set;
        Outcome run() const { return ::run(*unit, job::SamplingRule{}, false, {}, set); }
    };
    std::vector<job::SampleSet> sets(all.size());
    std::vector<ColdTask> cold;
    for (std::size_t k = 0; k < all.size(); ++k) cold.push_back({&all[k], &sets[k]});
    const auto coldOutcomes = runAll(cold);
    std::map<const Unit*, std::size_t> indexOf;
    for (std::size_t k = 0; k < all.size(); ++k) indexOf[&all[k]] = k;

    struct PriorTask {
        const Unit* unit;
        std::map<std::string, model::Prior> priors;
        job::SampleSet* set;
        Outcome run() const { return ::run(*unit, job::SamplingRule{}, false, priors, set); }
    };
    const auto studied = pairs(all);
    std::vector<PriorTask> tasks;
    std::vector<job::SampleSet> priorSets(2 * studied.size());
    for (const auto& pair : studied)
        for (bool warped : {false, true}) {
            PriorTask task{pair.to, {}, &priorSets[tasks.size()]};
            const auto& from = sets[indexOf.at(pair.from)];
            for (const auto& quantity : job::kQuantities) {
                const model::Surrogate* mean = from.fits.at(quantity).kept().model.get();
                task.priors[quantity] = {[mean](double slew, double load) { return mean->predict(slew, load); },
                                         pair.kind + " " + pair.from->name, warped};
            }
            tasks.push_back(std::move(task));
        }
    const auto priorOutcomes = runAll(tasks);

    std::printf("Cold start against the unwarped and the warped prior, the job's loop on grid nodes; worst is the\n"
                "true error of the kept fits at the 289 nodes over 5%% or 2 ps\n");
    std::printf("%-10s %-52s %7s %6s %7s %6s %7s %6s\n", "prior", "unit", "cold", "worst", "plain", "worst",
                "warped", "worst");
    std::map<std::string, std::array<int, 3>> totals;
    std::map<std::string, std::array<double, 3>> seconds;
    std::map<std::string, std::array<double, 3>> worst;
    std::map<std::string, std::array<int, 3>> over;
    for (std::size_t k = 0; k < studied.size(); ++k) {
        const auto& pair = studied[k];
        const auto& coldOutcome = coldOutcomes[indexOf.at(pair.to)];
        const auto& plain = priorOutcomes[2 * k];
        const auto& warped = priorOutcomes[2 * k + 1];
        std::printf("%-10s %-52s %7d %6.2f %7d %6.2f %7d %6.2f\n", pair.kind.c_str(), pair.to->name.c_str(),
                    coldOutcome.samples, coldOutcome.worst, plain.samples, plain.worst, warped.samples, warped.worst);
        const std::array<const Outcome*, 3> three{&coldOutcome, &plain, &warped};
        for (std::size_t v = 0; v < 3; ++v) {
            totals[pair.kind][v] += three[v]->samples;
            seconds[pair.kind][v] += three[v]->seconds;
            worst[pair.kind][v] = std::max(worst[pair.kind][v], three[v]->worst);
            if (three[v]->worst > 1) ++over[pair.kind][v];
        }
    }
    if (!csvPath.empty()) {
        std::ofstream csv(csvPath);
        csv << "# made by make study at " << commit << ": grid_study priors, the job's loop on the committed dense grids\n";
        csv << "prior,kit,variant,corner,cell,unit,cold_samples,cold_worst,plain_samples,plain_worst,warped_samples,"
               "warped_worst\n";
        for (std::size_t k = 0; k < studied.size(); ++k) {
            const auto& pair = studied[k];
            const auto& grid = pair.to->grid;
            const auto& coldOutcome = coldOutcomes[indexOf.at(pair.to)];
            csv << pair.kind << "," << grid.kit << "," << pair.to->variant << "," << grid.corner << "," << grid.cell
                << "," << grid.unit << "," << coldOutcome.samples << "," << coldOutcome.worst << ","
                << priorOutcomes[2 * k].samples << "," << priorOutcomes[2 * k].worst << ","
                << priorOutcomes[2 * k + 1].samples << "," << priorOutcomes[2 * k + 1].worst << "\n";
        }
        if (!csv) {
            std::fprintf(stderr, "grid_study: cannot write %s\n", csvPath.c_str());
            return 2;
        }
    }

    // warps at the stop
    const auto grid = model::warpGrid();
    int fits = 0, edge = 0, dropped = 0;
    std::map<std::string, int> factors;
    for (std::size_t k = 1; k < priorSets.size(); k += 2)
        for (const auto& [quantity, families] : priorSets[k].fits) {
            const auto description = families.kept().model->describe();
            ++fits;
            if (description.contains("prior_dropped")) ++dropped;
            const auto& prior = description.contains("prior") ? description["prior"] : description["prior_dropped"];
            const double slew = prior["k_s"], load = prior["k_c"];
            if (slew == grid.front() || slew == grid.back() || load == grid.front() || load == grid.back()) ++edge;
            ++factors[std::string(studied[k / 2].kind) + " k_s " + std::to_string(slew).substr(0, 4)];
            ++factors[std::string(studied[k / 2].kind) + " k_c " + std::to_string(load).substr(0, 4)];
        }
    std::printf("\nWarped fits at the stop: %d, with the warp on the edge of the grid %d, fitted cold for it %d\n", fits,
                edge, dropped);
    for (const auto& [factor, count] : factors) std::printf("  %s: %d\n", factor.c_str(), count);

    std::printf("\n%-10s %6s %22s %22s %22s\n", "prior", "pairs", "cold samples, worst", "plain samples, worst",
                "warped samples, worst");
    for (const auto& [kind, total] : totals) {
        int count = 0;
        for (const auto& pair : studied) count += pair.kind == kind;
        std::printf("%-10s %6d", kind.c_str(), count);
        for (std::size_t v = 0; v < 3; ++v)
            std::printf(" %10d %5.2f %3d over", total[v], worst[kind][v], over[kind][v]);
        std::printf("\n");
    }
    std::printf("\nLoop wall time summed over the pairs, one task a core, in s (the cold loops ran in the first pass)\n");
    for (const auto& [kind, time] : seconds)
        std::printf("%-10s cold %.1f, unwarped %.1f, warped %.1f\n", kind.c_str(), time[0], time[1], time[2]);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const auto all = units();
    if (argc > 1 && std::string(argv[1]) == "priors") {
        const std::string csv = argc > 2 ? argv[2] : "";
        const std::string commit = argc > 3 ? argv[3] : "an unnamed commit";
        return priorStudy(all, csv, commit);
    }
    if (argc > 1 && std::string(argv[1]) != "sampling") {
        std::fprintf(stderr, "grid_study: unknown study %s (sampling or priors)\n", argv[1]);
        return 2;
    }

    // every unit, every rule
    struct Task {
        const Unit* unit;
        std::string label;
        job::SamplingRule rule;
        bool scored;
        Outcome run() const { return ::run(*unit, rule, scored); }
    };
    std::vector<Task> tasks;
    for (const auto& unit : all) {
        for (auto indicator : kIndicators) {
            job::SamplingRule rule;
            rule.indicator = indicator;
            tasks.push_back({&unit, model::indicatorName(indicator), rule, false});
        }

        // job's rule, every round scored
        tasks.push_back({&unit, "deviation, scored", job::SamplingRule{}, true});
        job::SamplingRule plan;
        plan.keepByLeaveOneOut = true;
        tasks.push_back({&unit, "deviation, LOO family", plan, false});

        // round picks one pitch apart
        job::SamplingRule near;
        near.roundSpacing = model::kPitch;
        tasks.push_back({&unit, "deviation, one pitch", near, false});

        // stop at 26 samples
        job::SamplingRule short26;
        short26.limit = 26;
        tasks.push_back({&unit, "deviation, 26", short26, false});
        short26.keepByLeaveOneOut = true;
        tasks.push_back({&unit, "deviation, LOO, 26", short26, false});
    }
    const auto outcomes = runAll(tasks);

    std::printf("Loops to the job's limit of %d samples, true error of the kept fits at the 289 nodes\n",
                job::kSampleCap - job::kRefitRoom);
    std::printf("%-52s %-22s %7s %6s %7s %6s %18s %10s\n", "unit", "rule", "samples", "stop", "worst", "over",
                "worst at ps, fF", "beyond 2sd");
    struct Line {
        int over = 0;
        double worst = 0, seconds = 0;
        int units = 0;
    };
    std::map<std::string, Line> summary;
    for (std::size_t k = 0; k < tasks.size(); ++k) {
        const auto& task = tasks[k];
        const auto& outcome = outcomes[k];
        std::printf("%-52s %-22s %7d %6.2f %7.2f %6d %9.1f %8.2f %9.1f%%\n", task.unit->name.c_str(),
                    task.label.c_str(), outcome.samples, outcome.stopRisk, outcome.worst, outcome.over,
                    task.unit->grid.slews[std::size_t(outcome.worstI)] * 1e12,
                    task.unit->grid.loads[std::size_t(outcome.worstJ)] * 1e15, 100 * outcome.beyond);
        auto& line = summary[task.label];
        if (outcome.worst > 1) ++line.over;
        line.worst = std::max(line.worst, outcome.worst);
        line.seconds += outcome.seconds;
        ++line.units;
    }
    std::printf("\nThe loop's time is the wall time of one task among as many as there are cores, scored rounds included\n");
    std::printf("%-22s %16s %14s %18s\n", "rule", "units over bound", "worst of all", "mean loop time s");
    for (const auto& [label, line] : summary)
        std::printf("%-22s %10d of %zu %14.2f %18.1f\n", label.c_str(), line.over, all.size(), line.worst,
                    line.seconds / line.units);

    std::printf("\nHighest %d risk nodes against the largest true error, every round of the job's loop\n", kTopNodes);
    std::printf("%-13s %7s %14s %24s\n", "ranked by", "rounds", "mean capture", "rounds found over bound");
    std::map<Indicator, Capture> total;
    for (const auto& outcome : outcomes)
        for (const auto& [indicator, capture] : outcome.capture) {
            auto& sum = total[indicator];
            sum.sum += capture.sum;
            sum.rounds += capture.rounds;
            sum.over += capture.over;
            sum.found += capture.found;
        }
    for (auto indicator : kIndicators) {
        const auto& capture = total[indicator];
        std::printf("%-13s %7d %14.3f %17d of %d\n", model::indicatorName(indicator), capture.rounds,
                    capture.rounds ? capture.sum / capture.rounds : 0.0, capture.found, capture.over);
    }
    return 0;
}
