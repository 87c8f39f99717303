#include "report/report.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <nlohmann/json.hpp>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "job/characterise.h"
#include "job/proof.h"
#include "kit/kit.h"

namespace adapt::report {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const std::vector<std::string> kProofKinds = {"halton", "side", "risk", "edge"};
constexpr int kSampleTarget = 12;
constexpr int kTransientTarget = 49;
constexpr int kCiUnits = 124;

// CI counts of the plan's budget
constexpr int kAnchorUnits = 35;
constexpr int kPriorUnits = 89;
constexpr int kConstraintRuns = (12 + 8) * 9 * 8;
constexpr int kCiJobs = 60;
constexpr int kCiCellCorners = 30;
constexpr int kCiFaults = 3;
struct PlanItem {
    std::string item;
    double minutes;
    std::string basis;
};
const std::vector<PlanItem> kPlanMinutes{
    {"leakage", 3, "not built, the plan's estimate"},
    {"Magic extraction, routed-load study, SDF, Yosys", 6, "not built, the plan's estimate"},
    {"build and apt packages", 5, "the plan's estimate, not timed apart in CI"}};
const std::string kStudyHeader =
    "prior,kit,variant,corner,cell,unit,cold_samples,cold_worst,plain_samples,plain_worst,warped_samples,warped_worst";

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Fail on a git that cannot run, so that the first line never names an empty commit.
std::string command(const std::string& text) {
    FILE* pipe = ::popen(text.c_str(), "r");
    if (!pipe) throw std::runtime_error("report: cannot run " + text);
    std::string out;
    char chunk[256];
    while (std::fgets(chunk, sizeof chunk, pipe)) out += chunk;
    if (::pclose(pipe) != 0) throw std::runtime_error("report: " + text + " failed");
    while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
    return out;
}

// Field readers
const json& member(const json& object, const std::string& key) {
    if (!object.is_object() || !object.contains(key)) throw std::runtime_error("no field " + key);
    return object.at(key);
}

double number(const json& object, const std::string& key) {
    const auto& value = member(object, key);
    if (!value.is_number()) throw std::runtime_error("field " + key + " is not a number");
    return value.get<double>();
}

double seconds(const json& counters, const std::string& key) {
    const double value = number(counters, key);
    if (value < 0) throw std::runtime_error("field " + key + " is negative");
    return value;
}

int integer(const json& object, const std::string& key) {
    const auto& value = member(object, key);
    if (!value.is_number_integer()) throw std::runtime_error("field " + key + " is not an integer");
    return value.get<int>();
}

bool flag(const json& object, const std::string& key) {
    const auto& value = member(object, key);
    if (!value.is_boolean()) throw std::runtime_error("field " + key + " is not true or false");
    return value.get<bool>();
}

std::string text(const json& object, const std::string& key) {
    const auto& value = member(object, key);
    if (!value.is_string()) throw std::runtime_error("field " + key + " is not text");
    return value.get<std::string>();
}

const json& array(const json& object, const std::string& key) {
    const auto& value = member(object, key);
    if (!value.is_array()) throw std::runtime_error("field " + key + " is not a list");
    return value;
}

// Worst quantity of an entry
void readWorst(const json& entry, ArcFigures& arc) {
    const auto worst = job::entryWorst(entry);
    arc.proofPercent = 100 * std::fabs(worst.table - worst.direct) / std::fabs(worst.direct);
    arc.proofPicoseconds = 1e12 * std::fabs(worst.table - worst.direct);
}

// Last round holds all points
void readProof(const json& arc, ArcFigures& figures) {
    const auto& rounds = array(arc, "proof");

    // a default whose state missed, or a group whose proof failed on a value that is not finite
    if (member(arc, "worst").is_null()) {
        if (figures.passed) throw std::runtime_error("passed without a worst point");
        figures.reason = text(arc, "reason");
        if (figures.reason.empty()) throw std::runtime_error("missed without a worst point or a reason");
        if (figures.isDefault && !rounds.empty()) throw std::runtime_error("proof rounds but no worst point");
        return;
    }
    if (rounds.empty()) throw std::runtime_error("no proof round");
    figures.proven = true;
    const auto& points = array(rounds.back(), "points");
    if (points.empty()) throw std::runtime_error("empty proof round");
    for (const auto& point : points) {
        const auto kind = text(point, "kind");
        if (std::find(kProofKinds.begin(), kProofKinds.end(), kind) == kProofKinds.end())
            throw std::runtime_error("proof point of kind " + kind);
        ++figures.proofPoints[kind];
    }
    readWorst(member(arc, "worst"), figures);
}

ArcFigures readArc(const json& arc) {
    ArcFigures figures;
    figures.name = text(arc, "name");
    try {
        figures.isDefault = flag(arc, "default");
        for (const auto& state : array(arc, "states")) {
            if (!state.is_string()) throw std::runtime_error("field states holds no text");
            figures.states.push_back(state);
        }
        figures.shared = figures.isDefault && figures.states.size() == 1;
        figures.passed = flag(arc, "passed");
        figures.refits = integer(arc, "refits");
        readProof(arc, figures);
        if (figures.isDefault) return figures;

        // plus the calibration run and the unit's convergence runs
        figures.samples = int(array(arc, "samples").size());
        figures.prior = parsePrior(text(arc, "prior"));
        if (figures.prior.kind == Prior::Kind::anchor && figures.prior.unit != figures.name)
            throw std::runtime_error("prior is the anchor's " + figures.prior.unit);
        for (const auto& quantity : array(arc, "prior_dropped")) {
            if (!quantity.is_string()) throw std::runtime_error("field prior_dropped holds no text");
            if (figures.prior.kind != Prior::Kind::anchor)
                throw std::runtime_error("field prior_dropped names " + quantity.get<std::string>() + " of a cold unit");
            ++figures.prior.dropped;
        }
        figures.stopRisk = number(arc, "stop_risk");
        int proofCount = 0;
        for (const auto& [kind, count] : figures.proofPoints) proofCount += count;
        const auto& convergence = member(arc, "convergence");
        figures.convergenceRuns = integer(convergence, "runs");
        if (figures.convergenceRuns < 1 || figures.convergenceRuns > 3)
            throw std::runtime_error("field runs counts " + std::to_string(figures.convergenceRuns) + " convergence runs");
        figures.transients = figures.samples + proofCount + 1 + figures.convergenceRuns;
        figures.halfStepSeconds = number(member(convergence, "half_step"), "seconds");
        // A tight run at the fastest slew and largest load came with the step rule
        int tightRuns = 0;
        for (const char* key : {"tight", "tight_fast"}) {
            if (std::string(key) == "tight_fast" && !convergence.contains(key)) continue;
            const auto& tight = member(convergence, key);
            if (tight.is_object()) {
                figures.tightSeconds += number(tight, "seconds");
                ++tightRuns;
            } else if (!tight.is_string()) {
                throw std::runtime_error(std::string("field ") + key + " is neither a run nor a note");
            }
        }
        if (figures.convergenceRuns != 1 + tightRuns)
            throw std::runtime_error("field runs counts " + std::to_string(figures.convergenceRuns) +
                                     " convergence runs against its " + std::to_string(tightRuns) + " tight records");
    } catch (const std::exception& error) {
        throw std::runtime_error("arc " + figures.name + ": " + error.what());
    }
    return figures;
}

std::string nodeText(const job::NodeError& node) {
    return format("%.2f%%", 100 * std::fabs(node.table - node.direct) / std::fabs(node.direct)) +
           format(", %.2f ps", 1e12 * std::fabs(node.table - node.direct)) +
           format(" at %.4g ns", node.slew * 1e9) + format(", %.4g fF", node.load * 1e15);
}

GridColumn checkedColumn(const job::GroupCheck& check) {
    if (check.missedProof) return {"not written"};
    if (!check.checked || check.verdict.worst.empty())
        throw std::runtime_error("report: grid check of " + check.cell + " " + check.name + " gave no node");
    const auto worst = job::worstNode(check.verdict);
    return {nodeText(worst), worst.ratio};
}

// Collect the rows

struct LeftOut {
    std::size_t before;   // index of the arc row it goes ahead of
    FailureRecord record;
};

struct BuildFigures {
    std::vector<Row> rows;
    std::vector<LeftOut> leftOut;   // jobs with a failure record in place of their model
    double simulationSeconds = 0, convergenceSeconds = 0, loadSeconds = 0;
    std::vector<double> jobUnitSeconds;
    std::vector<double> jobRunSeconds;          // without the convergence runs
    int jobs = 0, runs = 0;                      // runs without the convergence runs
    double halfStepSeconds = 0, tightSeconds = 0;
    int anchorUnits = 0, laterUnits = 0;
    double anchorSeconds = 0, laterSeconds = 0;   // without the convergence runs
};

std::vector<std::string> kitNames(const std::string& root) {
    std::vector<std::string> kits;
    for (const auto& entry : fs::directory_iterator(fs::path(root) / "kits"))
        if (entry.path().extension() == ".toml") kits.push_back(entry.path().stem().string());
    std::sort(kits.begin(), kits.end());
    return kits;
}

// only corners with a grid
std::map<std::string, GridColumn> cornerGrids(const Options& options, const std::string& kitName,
                                              const std::vector<kit::Cell>& cells, const std::string& corner) {
    for (const auto& cell : cells)
        if (std::count(cell.gridCorners.begin(), cell.gridCorners.end(), corner))
            return gridColumns(job::gridChecks(options.root, options.build, kitName, "plain", corner));
    return {};
}

// A job without a model must have left a failure record of its own
FailureRecord jobFailure(const job::Job& job) {
    const auto path = job::failurePath(job);
    if (!fs::exists(path))
        throw std::runtime_error("report: no model " + job::modelPath(job) + " and no failure record next to it");
    auto record = readFailure(path);
    if (record.kit != job.kit || record.variant != job.variant || record.corner != job.corner || record.cell != job.cell)
        throw std::runtime_error("report: " + path + ": the record is of " + record.kit + " " + record.variant + " " +
                                 record.corner + " " + record.cell);
    return record;
}

void collectCorner(const Options& options, const kit::Kit& kit, const std::vector<kit::Cell>& cells,
                   const std::string& corner, const PriorStudy& study, BuildFigures& figures) {
    auto grids = cornerGrids(options, kit.name, cells, corner);
    const std::string anchor = kit.anchor().name;
    std::set<std::string> failed;
    for (const auto& cell : cells) {
        const job::Job job{options.root, options.build, kit.name, "plain", corner, cell.name};
        const auto path = job::modelPath(job);
        if (!fs::exists(path)) {
            figures.leftOut.push_back({figures.rows.size(), jobFailure(job)});
            failed.insert(cell.name);
            continue;
        }
        const auto model = readModel(path);
        figures.simulationSeconds += model.simulationSeconds;
        figures.convergenceSeconds += model.convergenceSeconds;
        figures.loadSeconds += model.loadSeconds;
        figures.jobUnitSeconds.push_back(model.simulationSeconds / model.units);
        figures.jobRunSeconds.push_back((model.simulationSeconds - model.convergenceSeconds) /
                                        (model.transients - model.convergenceRuns));
        ++figures.jobs;
        figures.halfStepSeconds += model.halfStepSeconds;
        figures.tightSeconds += model.tightSeconds;
        figures.runs += model.transients - model.convergenceRuns;
        (corner == anchor ? figures.anchorUnits : figures.laterUnits) += model.units;
        (corner == anchor ? figures.anchorSeconds : figures.laterSeconds) +=
            model.simulationSeconds - model.convergenceSeconds;
        for (const auto& arc : model.arcs) {
            try {
                checkPrior(arc, corner, anchor);
            } catch (const std::exception& error) {
                throw std::runtime_error("report: " + path + ": " + error.what());
            }
            Row row{kit.name, corner, cell.name, corner != anchor, arc, gridColumn(grids, cell.name, arc), {}};
            if (!arc.isDefault) row.cold = coldOnGrid(study, kit.name, corner, cell.name, arc.name);
            figures.rows.push_back(row);
        }
    }

    // check-grids and prove judge the grids of a failed job, which has no group to match them
    for (auto& [key, column] : grids)
        if (failed.count(key.substr(0, key.find(' ')))) column.used = true;
    requireUsed(grids, kit.name + " " + corner);
}

BuildFigures collect(const Options& options, const PriorStudy& study) {
    BuildFigures figures;
    for (const auto& kitName : kitNames(options.root)) {
        const auto kit = kit::load(options.root, kitName);
        const auto cells = kit::loadCells(options.root, kitName);
        for (const auto& corner : kit.corners)
            if (corner.group == "ci") collectCorner(options, kit, cells, corner.name, study, figures);
    }
    if (figures.rows.empty()) throw std::runtime_error("report: no model of a CI corner under " + options.root);
    return figures;
}

// Summary table

std::string medianAndLargest(double median, double largest) {
    return format("%.1f", median) + ", " + std::to_string(int(largest));
}

int within(const std::vector<double>& values, double limit) {
    return int(std::count_if(values.begin(), values.end(), [limit](double value) { return value <= limit; }));
}

std::string share(int count, int units) { return std::to_string(count) + " of " + std::to_string(units); }

UnitCounts countUnits(const std::vector<const ArcFigures*>& arcs, const std::string& group) {
    std::vector<double> samples, transients;
    for (const auto* arc : arcs) {
        samples.push_back(arc->samples);
        transients.push_back(arc->transients);
    }
    if (samples.empty()) throw std::runtime_error("report: no sampled unit " + group);
    UnitCounts counts;
    counts.units = int(samples.size());
    counts.medianSamples = median(samples);
    counts.largestSamples = largest(samples);
    counts.samplesWithin = within(samples, kSampleTarget);
    counts.medianTransients = median(transients);
    counts.largestTransients = largest(transients);
    counts.transientsWithin = within(transients, kTransientTarget);
    return counts;
}

std::string gridSummary(const BuildFigures& figures) {
    int checked = 0;
    double worst = 0;
    std::map<std::string, int> unchecked;
    for (const auto& row : figures.rows) {
        if (row.grid.ratio >= 0) {
            ++checked;
            worst = std::max(worst, row.grid.ratio);
        }
        if (row.grid.problem != job::GridProblem::none) ++unchecked[row.grid.text];
    }
    std::string text = std::to_string(checked) + ", " + (checked ? format("%.2f of the bound", worst) : "none");
    for (const auto& [problem, count] : unchecked) text += ", " + std::to_string(count) + " with " + problem;
    return text;
}

void writeHeading(std::ostream& out, const Options& options) {
    out << "# Release 1: sampled arcs of the first cells\n\n";
    out << "Made by `adapttables report` from the models of the CI corners built by " << describeSource(options)
        << ".\n\n";
    out << "Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's "
           "posterior deviation was largest, until twice that deviation was under half the surrogate's share "
           "everywhere or the samples reached " << job::kSampleCap - job::kRefitRoom << ". A kit's first corner is "
           "its anchor. Every unit there was sampled cold, and at a later corner every unit started from the "
           "anchor's model of the same unit. Each quantity's process takes that model as its trend, with slew and "
           "load scaled to fit the samples. Each table was proven at eight Halton points, eight points on the sides "
           "of the domain, eight points of highest risk and three slews at each load beyond the samples, with eight "
           "fresh risk points for each refit. A sample is one transient with a rising and a falling input edge, so "
           "it gives both output edges. Default groups take the slowest side state, and with one side state they "
           "share its table and proof. Internal power is not written in release 1. The Method document describes "
           "each step.\n\n";
}

void writeSummary(std::ostream& out, const BuildFigures& figures, const PriorStudy& study) {
    const auto summary = sampleSummary(figures.rows);
    const auto& all = summary.all;
    const auto& later = summary.later;
    const auto totals = cornerTotals(study);
    const long written = std::count_if(figures.rows.begin(), figures.rows.end(), [](const Row& row) { return row.arc.passed; });
    const double perUnit = figures.simulationSeconds / double(all.units);

    out << "## Samples and runs\n\n";
    out << "The targets of 12 samples per arc and 49 transients per unit apply at the later corners, which are "
           "every CI corner after its kit's anchor, because the anchor is sampled cold. The study row comes from "
           "the dense-grid study of make study at " << study.commit
        << ", which runs the job's loop on the committed dense grid of each later-corner unit once cold and once "
           "from the warped fit of the same unit on the anchor's grid. That study also started the anchors' later "
           "side states from the first side state of their pin, which the job does not do because it took more "
           "samples than cold on the grids.\n\n";

    out << "| Figure | Value |\n|---|---|\n";
    if (!figures.leftOut.empty())
        out << "| CI jobs with a model, left out because the job failed | " << figures.jobs << ", "
            << figures.leftOut.size() << " |\n";
    out << "| arcs sampled (side states) | " << all.units << " |\n";
    out << "| median and largest samples per arc, against the target of 12 | "
        << medianAndLargest(all.medianSamples, all.largestSamples) << " |\n";
    out << "| arcs within the target of 12 | " << share(all.samplesWithin, all.units) << " |\n";
    out << "| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | "
        << medianAndLargest(all.medianTransients, all.largestTransients) << " |\n";
    out << "| units within 49 transients | " << share(all.transientsWithin, all.units) << " |\n";
    out << "| arcs sampled at the later corners | " << later.units << " |\n";
    out << "| later corners, median and largest samples per arc, against 12 | "
        << medianAndLargest(later.medianSamples, later.largestSamples) << " |\n";
    out << "| later corners, arcs within 12 | " << share(later.samplesWithin, later.units) << " |\n";
    out << "| later corners, median and largest transients per unit, against 49 | "
        << medianAndLargest(later.medianTransients, later.largestTransients) << " |\n";
    out << "| later corners, units within 49 transients | " << share(later.transientsWithin, later.units) << " |\n";
    out << "| samples of the job's loop on the study's " << totals.units
        << " later-corner grids, cold and with the warped prior | " << totals.cold << ", " << totals.warped << " |\n";
    out << "| timing groups written, left out | " << written << ", " << figures.rows.size() - written << " |\n";
    out << "| written groups checked on their dense grid, worst node | " << gridSummary(figures) << " |\n";
    out << "| simulation time per unit, mean over the jobs and largest job mean | " << format("%.1f s", perUnit)
        << ", " << format("%.1f s", largest(figures.jobUnitSeconds)) << " |\n";
    out << "| seconds a run, mean over the build and largest job mean, without the convergence runs | "
        << format("%.2f s", (figures.simulationSeconds - figures.convergenceSeconds) / figures.runs) << ", "
        << format("%.2f s", largest(figures.jobRunSeconds)) << " |\n";
    out << "| tight convergence runs, mean seconds a job | " << format("%.1f s", figures.tightSeconds / figures.jobs)
        << " |\n";
    out << "| of all simulation time, the convergence runs | " << format("%.0f s", figures.convergenceSeconds)
        << " of " << format("%.0f s", figures.simulationSeconds) << " |\n";
    out << "| convergence runs, mean seconds a unit | " << format("%.1f s", figures.convergenceSeconds / all.units)
        << " |\n";
    out << "| unit simulation of the plan's 124 CI units at that mean | "
        << format("%.0f CPU minutes", kCiUnits * perUnit / 60) << ", "
        << format("%.0f minutes on two cores", kCiUnits * perUnit / 120) << " |\n\n";
    if (!figures.leftOut.empty())
        out << "Every figure counts only the jobs with a model. The arc table gives each job left out one row, "
               "with the reason from its failed.json.\n\n";
    out << "Simulation time is the wall time of the jobs' ngspice batches without the model load, so it is only "
           "meaningful for a build that started with an empty cache.\n\n";
    out << missParagraph(summary);
}

// Arc table

std::string priorText(const ArcFigures& arc) {
    if (arc.isDefault) return "";
    switch (arc.prior.kind) {
        case Prior::Kind::none: return "none";
        case Prior::Kind::anchor:
            return arc.prior.dropped ? "anchor, " + std::to_string(arc.prior.dropped) + " of 4 cold" : "anchor";
    }
    return "";
}

void writeArcs(std::ostream& out, const BuildFigures& figures, const PriorStudy& study) {
    out << "## Arcs\n\n";
    out << "Prior is where the unit's process started: none for a cold unit and anchor for the anchor's model "
           "of the same unit, with the count of quantities fitted cold in the last round because their warp lay "
           "on the edge of the grid. Cold on its grid is the samples the job's loop took without a prior on the unit's "
           "committed dense grid in the dense-grid study of make study at "
        << study.commit << ", and it is empty for a unit without a row there, because the study writes rows only "
           "for the later-corner units and the anchors' later side states. The proof error is the worst point "
           "of the last proof round, written table against a direct ngspice run, over the four tables. The grid "
           "error is the worst node of the written tables on the unit's dense grid, as `make check` finds it. Proof "
           "points are counted as Halton, side, risk and edge points. Transients count the samples, the proof "
           "points, one calibration run and the convergence runs made on that unit.\n\n";
    out << "| Kit | Corner | Cell | Arc | Samples | Prior | Cold on its grid | Stop risk | Proof points | Refits "
           "| Worst proof % | Worst proof ps | Worst grid node | Transients | Status |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    auto leftOut = figures.leftOut.begin();
    for (std::size_t k = 0; k <= figures.rows.size(); ++k) {
        for (; leftOut != figures.leftOut.end() && leftOut->before == k; ++leftOut) out << leftOutLine(leftOut->record);
        if (k < figures.rows.size()) out << arcLine(figures.rows[k]);
    }
    out << "\n";
}

// Time table

void writeTimes(std::ostream& out, const BuildFigures& figures, const std::string& build) {
    const auto times = signoffTimes(build);
    out << "## Where the time goes\n\n| Step | Seconds | Source |\n|---|---|---|\n";
    out << "| samples and proof points of every job | "
        << format("%.0f", figures.simulationSeconds - figures.convergenceSeconds) << " | model.json counters |\n";
    out << "| convergence runs (half step and tight run) | " << format("%.0f", figures.convergenceSeconds)
        << " | model.json counters |\n";
    out << "| model loads | " << format("%.0f", figures.loadSeconds) << " | model.json counters |\n";
    for (const auto& [log, time] : times)
        out << "| signoff " << time.check << " | " << time.seconds << " | " << log << " |\n";

    out << "\nThe jobs' seconds are the wall time of their ngspice batches, each on one thread, summed over the "
           "jobs. signoff gives the wall time of each check it ran, read from the signoff logs of the same build. "
           "Fitting, gridding and the project's own checks are not timed here.\n\n";
    if (!figures.leftOut.empty())
        out << "A job left out wrote no counters, so its time up to the failure is not counted.\n\n";
    out << "Shared evenly over two cores, the jobs' simulation and model loads take at least "
        << format("%.1f", twoCoreMinutes(figures.simulationSeconds + figures.loadSeconds))
        << " minutes, of which the convergence runs are " << format("%.1f", twoCoreMinutes(figures.convergenceSeconds))
        << " minutes";
    if (times.empty()) {
        out << ". No signoff log in " << build << " gave a check time, so signoff's share is not given.\n\n";
        return;
    }
    std::vector<CheckTime> checks;
    for (const auto& logged : times) checks.push_back(logged.time);
    const auto worst = longest(checks);
    out << ", and the longest signoff check, " << worst.check << ", takes " << worst.seconds << " s.\n\n";
}

// Budget section

int faultCount(const std::string& root) {
    int faults = 0;
    for (const auto& entry : fs::directory_iterator(fs::path(root) / "signoff")) {
        if (entry.path().extension() != ".toml") continue;
        std::ifstream file(entry.path());
        for (std::string line; std::getline(file, line);)
            if (line == "[[fault]]") ++faults;
    }
    return faults;
}

// Throws when a measured cost is missing
BudgetInputs budgetInputs(const BuildFigures& figures, const std::vector<SignoffTime>& times, int faults) {
    if (figures.anchorUnits == 0 || figures.laterUnits == 0 || figures.jobs == 0 || figures.runs == 0)
        throw std::runtime_error("no unit at an anchor or at a later corner");
    double signoffSeconds = 0, faultSeconds = 0;
    bool faultsTimed = false;
    for (const auto& logged : times) {
        const auto& check = logged.time.check;
        const bool isFaults = check.size() > 7 && check.compare(check.size() - 7, 7, " faults") == 0;
        (isFaults ? faultSeconds : signoffSeconds) += logged.time.seconds;
        faultsTimed = faultsTimed || isFaults;
    }
    if (times.empty()) throw std::runtime_error("no signoff log gave a check time");
    if (!faultsTimed || faults == 0) throw std::runtime_error("no faults check was timed");

    std::set<std::string> cellCorners;
    for (const auto& row : figures.rows)
        if (row.arc.passed) cellCorners.insert(row.kit + "/" + row.corner + "/" + row.cell);
    if (cellCorners.empty()) throw std::runtime_error("no cell written");

    BudgetInputs inputs;
    inputs.anchorUnitSeconds = figures.anchorSeconds / figures.anchorUnits;
    inputs.laterUnitSeconds = figures.laterSeconds / figures.laterUnits;
    inputs.halfStepPerUnit = figures.halfStepSeconds / (figures.anchorUnits + figures.laterUnits);
    inputs.tightPerJob = figures.tightSeconds / figures.jobs;
    inputs.secondsPerRun = (figures.simulationSeconds - figures.convergenceSeconds) / figures.runs;
    inputs.loadPerJob = figures.loadSeconds / figures.jobs;
    inputs.signoffPerCellCorner = signoffSeconds / double(cellCorners.size());
    inputs.secondsPerFault = faultSeconds / faults;
    return inputs;
}

void writeBudget(std::ostream& out, const BuildFigures& figures, const Options& options) {
    out << "## Budget at the full plan\n\n";
    BudgetInputs inputs;
    try {
        inputs = budgetInputs(figures, signoffTimes(options.build), faultCount(options.root));
    } catch (const std::exception& error) {
        out << "Not projected, because " << error.what() << " in " << options.build << ".\n\n";
        return;
    }
    const auto budget = projectBudget(inputs);
    out << "The CI counts of the plan (AdaptTables architecture, Budgets) at the costs measured in this build: "
           "the mean seconds of a unit's samples, proof points and calibration run at the anchors and at the "
           "later corners, the mean seconds of a unit's half-step run and of a job's tight runs, one on each of its "
           "units, the seconds a run, a job's model load, signoff's "
           "check seconds over the cell-corners it judged, and the faults check's seconds over its faults. Signoff "
           "and fault times are wall times of the same run.";
    if (!figures.leftOut.empty()) out << " The means are taken over the " << figures.jobs << " jobs with a model.";
    out << "\n\n";
    out << "| Item | Basis | CPU minutes |\n|---|---|---|\n";
    for (const auto& line : budget.lines)
        out << "| " << line.item << " | " << line.basis << " | " << format("%.1f", line.cpuMinutes) << " |\n";
    out << "| total | | " << format("%.1f", budget.cpuMinutes) << " |\n\n";
    out << budgetSentence(budget) << "\n\n";
}

}  // namespace

double median(std::vector<double> values) {
    if (values.empty()) throw std::invalid_argument("median: no values");
    std::sort(values.begin(), values.end());
    const auto n = values.size();
    return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

double largest(const std::vector<double>& values) {
    if (values.empty()) throw std::invalid_argument("largest: no values");
    return *std::max_element(values.begin(), values.end());
}

// A line that opens with a verdict word must end in its time. N/A lines carry
// none, and indented lines are signoff's detail.
std::vector<CheckTime> checkTimes(std::istream& log) {
    static const std::regex verdict("^(PASS|FAIL|OPEN)(\\s.*)?");
    static const std::regex timed("^(PASS|FAIL|OPEN)\\s+(\\S+)\\s.*, ([0-9]+) s$");
    if (!log) throw std::runtime_error("cannot read the signoff log");
    std::vector<CheckTime> times;
    std::string last;
    std::smatch match;
    for (std::string line; std::getline(log, line);) {
        if (!line.empty()) last = line;
        if (!std::regex_match(line, verdict)) continue;
        if (!std::regex_match(line, match, timed)) throw std::runtime_error("no time on the check line '" + line + "'");
        times.push_back({match[2].str(), std::stoi(match[3])});
    }
    if (last.rfind("SIGNOFF ", 0) != 0) throw std::runtime_error("the log does not end in signoff's verdict line");
    return times;
}

CheckTime longest(const std::vector<CheckTime>& times) {
    if (times.empty()) throw std::invalid_argument("longest: no check times");
    CheckTime worst = times.front();
    for (const auto& time : times)
        if (time.seconds > worst.seconds) worst = time;
    return worst;
}

double twoCoreMinutes(double cpuSeconds) { return cpuSeconds / 2 / 60; }

std::string budgetSentence(const Budget& budget) {
    return "That is " + format("%.1f", budget.twoCoreMinutes) + " minutes on two cores, which " +
           (budget.twoCoreMinutes <= 60 ? "fits" : "does not fit") + " the 60 minutes CI may take and " +
           (budget.twoCoreMinutes <= 45 ? "fits" : "does not fit") + " the 45 the plan aims for.";
}

Budget projectBudget(const BudgetInputs& inputs) {
    for (const double cost : {inputs.anchorUnitSeconds, inputs.laterUnitSeconds, inputs.halfStepPerUnit, inputs.tightPerJob,
                              inputs.secondsPerRun, inputs.loadPerJob, inputs.signoffPerCellCorner,
                              inputs.secondsPerFault})
        if (!std::isfinite(cost) || cost < 0) throw std::invalid_argument("budget: a measured cost reads " + format("%g", cost));

    Budget budget;
    auto line = [&](const std::string& item, const std::string& basis, double seconds) {
        budget.lines.push_back({item, basis, seconds / 60});
        budget.cpuMinutes += seconds / 60;
    };
    auto measured = [](double seconds) { return format("%.1f s", seconds); };
    line("cold units, at the anchors",
         std::to_string(kAnchorUnits) + " units at " + measured(inputs.anchorUnitSeconds) + " and " +
             measured(inputs.halfStepPerUnit) + " of half-step runs",
         kAnchorUnits * (inputs.anchorUnitSeconds + inputs.halfStepPerUnit));
    line("units with a prior",
         std::to_string(kPriorUnits) + " units at " + measured(inputs.laterUnitSeconds) + " and " +
             measured(inputs.halfStepPerUnit) + " of half-step runs",
         kPriorUnits * (inputs.laterUnitSeconds + inputs.halfStepPerUnit));
    line("tight convergence runs", std::to_string(kCiJobs) + " jobs at " + measured(inputs.tightPerJob),
         kCiJobs * inputs.tightPerJob);
    line("constraint tables", std::to_string(kConstraintRuns) + " runs, not built, at " +
                                  format("%.2f s", inputs.secondsPerRun) + " a run",
         kConstraintRuns * inputs.secondsPerRun);
    line("model loads", std::to_string(kCiJobs) + " jobs at " + measured(inputs.loadPerJob), kCiJobs * inputs.loadPerJob);
    for (const auto& planned : kPlanMinutes) line(planned.item, planned.basis, 60 * planned.minutes);
    line("signoff on three configurations",
         std::to_string(kCiCellCorners) + " cell-corners at " + measured(inputs.signoffPerCellCorner),
         kCiCellCorners * inputs.signoffPerCellCorner);
    line("faults", std::to_string(kCiFaults) + " at " + measured(inputs.secondsPerFault) + " of two-core wall time, "
                   "counted on both cores",
         kCiFaults * 2 * inputs.secondsPerFault);
    budget.twoCoreMinutes = budget.cpuMinutes / 2;
    return budget;
}

// none without a check step
std::vector<SignoffTime> signoffTimes(const std::string& build) {
    std::vector<std::string> logs;
    for (const auto& entry : fs::directory_iterator(build)) {
        const std::string file = entry.path().filename().string();
        if (file.rfind("signoff-", 0) == 0 && entry.path().extension() == ".out") logs.push_back(file);
    }
    std::sort(logs.begin(), logs.end());
    std::vector<SignoffTime> times;
    for (const auto& file : logs) {
        std::ifstream log(fs::path(build) / file);
        try {
            for (auto time : checkTimes(log)) {
                time.check = file.substr(8, file.size() - 12) + " " + time.check;
                times.push_back({file, time});
            }
        } catch (const std::exception& error) {
            throw std::runtime_error("report: " + (fs::path(build) / file).string() + ": " + error.what());
        }
    }
    return times;
}

ModelFigures readModel(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("report: no model " + path);
    try {
        const json model = json::parse(in);
        if (model.contains("rebuilt_unit"))
            throw std::runtime_error("unit " + model.at("rebuilt_unit").dump() +
                                     " was rebuilt alone into this model, which is no whole build");
        ModelFigures figures;
        const auto& counters = member(model, "counters");
        figures.simulationSeconds = seconds(counters, "simulation_s");
        figures.convergenceSeconds = seconds(counters, "convergence_s");
        figures.loadSeconds = seconds(counters, "model_load_s");
        figures.transients = integer(counters, "transients");
        figures.units = int(array(model, "arcs").size());
        if (figures.units == 0) throw std::runtime_error("no arcs");
        for (const char* kind : {"arcs", "defaults"})
            for (const auto& arc : array(model, kind)) figures.arcs.push_back(readArc(arc));
        for (const auto& arc : figures.arcs) {
            figures.convergenceRuns += arc.convergenceRuns;
            figures.halfStepSeconds += arc.halfStepSeconds;
            figures.tightSeconds += arc.tightSeconds;
        }
        if (figures.transients <= figures.convergenceRuns)
            throw std::runtime_error("field transients counts " + std::to_string(figures.transients) + " runs for " +
                                     std::to_string(figures.convergenceRuns) + " convergence runs");
        return figures;
    } catch (const std::exception& error) {
        throw std::runtime_error("report: " + path + ": " + error.what());
    }
}

FailureRecord readFailure(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("report: no failure record " + path);
    try {
        const json record = json::parse(in);
        FailureRecord out{text(record, "kit"), text(record, "variant"), text(record, "corner"), text(record, "cell"),
                          text(record, "reason")};
        if (out.reason.empty()) throw std::runtime_error("field reason is empty");
        return out;
    } catch (const std::exception& error) {
        throw std::runtime_error("report: " + path + ": " + error.what());
    }
}

// The reason is an error message, which may hold a bar or a line break.
std::string leftOutLine(const FailureRecord& record) {
    std::string reason;
    for (const char letter : record.reason) {
        if (letter == '|') reason += "\\|";
        else if (letter == '\n' || letter == '\r') reason += ' ';
        else reason += letter;
    }
    std::string line = "| " + record.kit + " | " + record.corner + " | " + record.cell + " | ";
    for (int column = 0; column < 11; ++column) line += " | ";
    return line + "left out, job failed: " + reason + " |\n";
}

// Side-by-side bench

namespace {

job::NodeError readNode(const json& node) {
    job::NodeError out;
    out.ratio = number(node, "ratio");
    if (out.ratio < 0) throw std::runtime_error("field ratio is negative");
    out.quantity = text(node, "quantity");
    if (std::find(job::kQuantities.begin(), job::kQuantities.end(), out.quantity) == job::kQuantities.end())
        throw std::runtime_error("field quantity names " + out.quantity);
    out.slew = number(node, "slew");
    out.load = number(node, "load");
    if (!(out.slew > 0) || !(out.load > 0)) throw std::runtime_error("field slew or load is not positive");
    out.table = number(node, "table");
    out.direct = number(node, "direct");
    return out;
}

job::Side readSide(const json& bench, const std::string& key) {
    try {
        const auto& side = member(bench, key);
        job::Side out;
        out.transients = integer(side, "transients");
        if (out.transients <= 0) throw std::runtime_error("field transients is not positive");
        out.simulationSeconds = seconds(side, "simulation_s");
        out.modelLoadSeconds = seconds(side, "model_load_s");
        try {
            out.worst = readNode(member(side, "worst"));
        } catch (const std::exception& error) {
            throw std::runtime_error(std::string("worst: ") + error.what());
        }
        out.nodes = integer(side, "nodes");
        if (out.nodes <= 0) throw std::runtime_error("field nodes is not positive");
        out.nodesOver = integer(side, "nodes_over");
        if (out.nodesOver < 0 || out.nodesOver > out.nodes)
            throw std::runtime_error("field nodes_over lies outside 0 to " + std::to_string(out.nodes));
        return out;
    } catch (const std::exception& error) {
        throw std::runtime_error(key + ": " + error.what());
    }
}

std::string benchNode(const job::NodeError& node) {
    return format("%.2f of the bound, ", node.ratio) + node.quantity + format(" at %.4g ns", node.slew * 1e9) +
           format(", %.4g fF", node.load * 1e15);
}

}  // namespace

job::SideBySide readBench(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("report: no bench file " + path);
    try {
        const json bench = json::parse(in);
        job::SideBySide out;
        out.kit = text(bench, "kit");
        out.corner = text(bench, "corner");
        out.cell = text(bench, "cell");
        out.unit = text(bench, "unit");
        out.deckKey = text(bench, "deck_key");
        if (!std::regex_match(out.deckKey, std::regex("[0-9a-f]{64}")))
            throw std::runtime_error("field deck_key reads '" + out.deckKey + "'");
        const auto& index = member(bench, "index");
        const int slews = integer(index, "slew"), loads = integer(index, "load");
        if (slews < 2 || loads < 2) throw std::runtime_error("field index is smaller than 2 by 2");
        out.indexSlews = std::size_t(slews);
        out.indexLoads = std::size_t(loads);
        out.kitGrid = readSide(bench, "kit_grid");
        out.job = readSide(bench, "job");
        try {
            const auto& job = member(bench, "job");
            out.proofPassed = flag(job, "proof_passed");
            out.prior = text(job, "prior");
            if (parsePrior(out.prior).kind != Prior::Kind::anchor)
                throw std::runtime_error("field prior reads '" + out.prior + "' where the anchor's model belongs");
        } catch (const std::exception& error) {
            throw std::runtime_error(std::string("job: ") + error.what());
        }
        return out;
    } catch (const std::exception& error) {
        throw std::runtime_error("report: " + path + ": " + error.what());
    }
}

std::string benchLine(const job::SideBySide& bench) {
    std::ostringstream line;
    line << "| " << bench.kit << " | " << bench.cell << " " << bench.unit << " | " << bench.corner << " | "
         << bench.indexSlews << " by " << bench.indexLoads << " | " << bench.kitGrid.transients << " | "
         << format("%.1f", bench.kitGrid.simulationSeconds) << " | " << benchNode(bench.kitGrid.worst) << " | "
         << bench.job.transients << " | " << format("%.1f", bench.job.simulationSeconds) << " | "
         << benchNode(bench.job.worst) << (bench.proofPassed ? "" : ", not written (proof missed)") << " |\n";
    return line.str();
}

std::string benchSection(const std::vector<job::SideBySide>& benches, const std::string& folder,
                         const std::string& source) {
    std::ostringstream out;
    out << "## Side-by-side bench\n\n";
    out << "`make bench` runs one unit a kit twice in one `adapttables bench`, each side in an empty build folder "
           "of its own. The kit grid side simulates the kit's own index of the cell through the job's bench, as a "
           "conventional characteriser would, and the job side runs the job's loop on that unit with the anchor "
           "prior. Both sides are looked up bilinearly, as STA does, at every node of the unit's committed dense "
           "grid. Transients count the calibration run, the seconds are the wall time of the ngspice batches "
           "without the model load, and neither side runs the job's convergence check. The worst node is given "
           "against 5% or 2 ps. The bench ran with the binary and anchor models of "
        << source << ", and its files were read from " << folder << ".\n\n";
    out << "| Kit | Unit | Corner | Kit grid | Kit grid transients | Kit grid seconds | Kit grid worst node "
           "| Job transients | Job seconds | Job worst node |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& bench : benches) out << benchLine(bench);
    out << "\n";
    return out.str();
}

Prior parsePrior(const std::string& text) {
    static const std::string anchorWord = "anchor ";
    const auto oneWord = [](const std::string& word) { return !word.empty() && word.find(' ') == std::string::npos; };
    const std::runtime_error garbled("field prior reads '" + text + "'");
    Prior prior;
    if (text == "none") return prior;
    if (text.rfind(anchorWord, 0) == 0) {
        const auto rest = text.substr(anchorWord.size());
        const auto space = rest.find(' ');
        if (space == std::string::npos) throw garbled;
        prior.kind = Prior::Kind::anchor;
        prior.corner = rest.substr(0, space);
        prior.unit = rest.substr(space + 1);
        if (!oneWord(prior.corner) || !oneWord(prior.unit)) throw garbled;
        return prior;
    }
    throw garbled;
}

void checkPrior(const ArcFigures& arc, const std::string& corner, const std::string& anchor) {
    if (arc.isDefault) return;
    const bool fromAnchor = arc.prior.kind == Prior::Kind::anchor;
    if (corner == anchor && fromAnchor)
        throw std::runtime_error("arc " + arc.name + " takes an anchor prior at the anchor " + anchor);
    if (corner != anchor && (!fromAnchor || arc.prior.corner != anchor))
        throw std::runtime_error("arc " + arc.name + " at " + corner + " does not start from the anchor " + anchor);
}

// Study rows

namespace {

std::vector<std::string> splitFields(const std::string& line) {
    std::vector<std::string> fields(1);
    for (const char letter : line) {
        if (letter == ',') fields.emplace_back();
        else fields.back() += letter;
    }
    return fields;
}

bool readCount(const std::string& field, int& value) {
    if (field.empty() || field.size() > 6 || field.find_first_not_of("0123456789") != std::string::npos) return false;
    value = std::stoi(field);
    return value > 0;
}

bool readRatio(const std::string& field, double& value) {
    if (field.empty() || !std::isdigit(static_cast<unsigned char>(field.front()))) return false;
    char* end = nullptr;
    value = std::strtod(field.c_str(), &end);
    return end == field.c_str() + field.size() && std::isfinite(value);
}

bool readStudyRow(const std::string& line, StudyRow& row) {
    const auto fields = splitFields(line);
    if (fields.size() != 12) return false;
    row.prior = fields[0];
    row.kit = fields[1];
    row.variant = fields[2];
    row.corner = fields[3];
    row.cell = fields[4];
    row.unit = fields[5];
    if (row.prior != "corner" && row.prior != "side state") return false;
    for (std::size_t k = 1; k < 6; ++k)
        if (fields[k].empty()) return false;
    return readCount(fields[6], row.coldSamples) && readRatio(fields[7], row.coldWorst) &&
           readCount(fields[8], row.plainSamples) && readRatio(fields[9], row.plainWorst) &&
           readCount(fields[10], row.warpedSamples) && readRatio(fields[11], row.warpedWorst);
}

}  // namespace

PriorStudy readPriorStudy(const std::string& path) {
    static const std::regex madeBy("# made by make study at ([0-9a-f]{7,40}):.*");
    std::ifstream in(path);
    if (!in) throw std::runtime_error("report: no prior study " + path);
    PriorStudy study;
    study.path = path;
    try {
        std::string line;
        std::smatch match;
        if (!std::getline(in, line) || !std::regex_match(line, match, madeBy))
            throw std::runtime_error("the first line names no commit of make study");
        study.commit = match[1].str();
        if (!std::getline(in, line) || line != kStudyHeader)
            throw std::runtime_error("the second line is not the header");

        std::map<std::string, int> seen;
        for (int number = 3; std::getline(in, line); ++number) {
            StudyRow row;
            if (!readStudyRow(line, row))
                throw std::runtime_error("line " + std::to_string(number) + " does not parse: '" + line + "'");
            const auto key = row.kit + " " + row.variant + " " + row.corner + " " + row.cell + " " + row.unit;
            if (!seen.emplace(key, number).second)
                throw std::runtime_error("line " + std::to_string(number) + " repeats the unit of line " +
                                         std::to_string(seen.at(key)));
            study.rows.push_back(row);
        }
        if (study.rows.empty()) throw std::runtime_error("no unit");
    } catch (const std::exception& error) {
        throw std::runtime_error("report: " + path + ": " + error.what());
    }
    return study;
}

std::optional<int> coldOnGrid(const PriorStudy& study, const std::string& kit, const std::string& corner,
                              const std::string& cell, const std::string& unit) {
    for (const auto& row : study.rows)
        if (row.variant == "plain" && row.kit == kit && row.corner == corner && row.cell == cell && row.unit == unit)
            return row.coldSamples;
    return std::nullopt;
}

StudyTotals cornerTotals(const PriorStudy& study) {
    StudyTotals totals;
    for (const auto& row : study.rows)
        if (row.prior == "corner") {
            ++totals.units;
            totals.cold += row.coldSamples;
            totals.warped += row.warpedSamples;
        }
    if (totals.units == 0) throw std::runtime_error("report: " + study.path + ": no unit of kind corner");
    return totals;
}

std::string arcLine(const Row& row) {
    const auto& arc = row.arc;

    // a kind may have none
    auto points = [&](const std::string& kind) {
        const auto found = arc.proofPoints.find(kind);
        return std::to_string(found == arc.proofPoints.end() ? 0 : found->second);
    };
    std::string sampleText = std::to_string(arc.states.size()) + " states", proofText = "not proven";
    if (arc.shared) sampleText = proofText = "as its state";
    else if (arc.proven) proofText = points("halton") + "/" + points("side") + "/" + points("risk") + "/" + points("edge");
    if (!arc.isDefault) sampleText = std::to_string(arc.samples);

    std::ostringstream line;
    line << "| " << row.kit << " | " << row.corner << " | " << row.cell << " | " << arc.name << " | " << sampleText
         << " | " << priorText(arc) << " | " << (row.cold ? std::to_string(*row.cold) : "") << " | "
         << (arc.isDefault ? "" : format("%.2f", arc.stopRisk)) << " | " << proofText << " | "
         << (arc.isDefault ? "" : std::to_string(arc.refits)) << " | "
         << (arc.proven ? format("%.2f", arc.proofPercent) : "not proven") << " | "
         << (arc.proven ? format("%.2f", arc.proofPicoseconds) : "not proven") << " | " << row.grid.text << " | "
         << (arc.isDefault ? "" : std::to_string(arc.transients)) << " | "
         << (arc.passed ? "written" : arc.proven ? "left out, proof missed" : "left out, " + arc.reason) << " |\n";
    return line.str();
}

SampleSummary sampleSummary(const std::vector<Row>& rows) {
    std::vector<const ArcFigures*> all, later;
    for (const auto& row : rows) {
        if (row.arc.isDefault) continue;
        all.push_back(&row.arc);
        if (row.later) later.push_back(&row.arc);
    }
    return {countUnits(all, "in the models"), countUnits(later, "at a later corner")};
}

std::string missParagraph(const SampleSummary& summary) {
    const auto& later = summary.later;
    std::vector<std::string> misses;
    if (later.largestSamples > kSampleTarget) {
        if (later.medianSamples > kSampleTarget)
            misses.push_back("At the later corners the median and largest samples per arc, " +
                             format("%.1f", later.medianSamples) + " and " + std::to_string(int(later.largestSamples)) +
                             ", miss the target of 12.");
        else
            misses.push_back("At the later corners the largest samples per arc, " +
                             std::to_string(int(later.largestSamples)) + ", misses the target of 12, and the median, " +
                             format("%.1f", later.medianSamples) + ", meets it.");
    }
    if (later.largestTransients > kTransientTarget) {
        if (later.medianTransients > kTransientTarget)
            misses.push_back("The median and largest transients per unit at the later corners, " +
                             format("%.1f", later.medianTransients) + " and " +
                             std::to_string(int(later.largestTransients)) + ", miss 49.");
        else
            misses.push_back("The largest transients per unit at the later corners, " +
                             std::to_string(int(later.largestTransients)) + ", misses 49, and the median, " +
                             format("%.1f", later.medianTransients) + ", meets it.");
    }
    if (misses.empty()) return "";
    std::string text;
    for (const auto& miss : misses) text += miss + " ";
    return text + "signoff/pending carries " + (misses.size() == 2 ? "both misses" : "the miss") + ".\n\n";
}

std::map<std::string, GridColumn> gridColumns(const std::vector<job::GroupCheck>& checks) {
    std::map<std::string, GridColumn> columns;
    for (const auto& check : checks) {
        GridColumn column;
        switch (check.kind) {
            case job::GridProblem::none: column = checkedColumn(check); break;
            case job::GridProblem::unreadable: column.text = "unreadable grid"; break;
            case job::GridProblem::foreign: column.text = "grid of another unit"; break;
            case job::GridProblem::stale: column.text = "stale grid"; break;
            case job::GridProblem::noTable: column.text = "no table in the library"; break;
        }
        column.problem = check.kind;
        if (!columns.emplace(check.cell + " " + check.name, column).second)
            throw std::runtime_error("report: two grid checks of " + check.cell + " " + check.name);
    }
    return columns;
}

// A default group whose side state has no usable grid gets no check of its
// own, so it takes that state's problem.
GridColumn gridColumn(std::map<std::string, GridColumn>& columns, const std::string& cell, const ArcFigures& arc) {
    const auto found = columns.find(cell + " " + arc.name);
    if (found != columns.end()) {
        found->second.used = true;
        return found->second;
    }
    if (arc.isDefault)
        for (const auto& state : arc.states) {
            const auto stateColumn = columns.find(cell + " " + state);
            if (stateColumn != columns.end() && (stateColumn->second.problem == job::GridProblem::unreadable ||
                                                 stateColumn->second.problem == job::GridProblem::foreign))
                return stateColumn->second;
        }

    // most arcs have no grid
    return {"no grid"};
}

void requireUsed(const std::map<std::string, GridColumn>& columns, const std::string& corner) {
    for (const auto& [key, column] : columns)
        if (!column.used)
            throw std::runtime_error("report: the grid check of " + key + " at " + corner +
                                     " matches no timing group of its model");
}

std::string describeSource(const Options& options) {
    if (!options.source.empty()) return options.source;
    const std::string git = "git -C '" + options.root + "' ";
    const std::string commit = command(git + "rev-parse --short HEAD");
    const std::string dirty = command(git + "status --porcelain -- src decks kits cells");
    return "the sources of commit " + commit + (dirty.empty() ? "" : " with uncommitted changes") + " in " +
           options.build;
}

std::string ciTimeSection(const std::string& timingFile) {
    std::ifstream timing(timingFile);
    if (!timing) throw std::runtime_error("report: cannot read " + timingFile);
    const std::string table{std::istreambuf_iterator<char>(timing), std::istreambuf_iterator<char>()};
    if (table.find_first_not_of(" \n") == std::string::npos) throw std::runtime_error("report: " + timingFile + " is empty");
    return "## CI time\n\nMeasured by one run of .ci/time, which runs `.ci/run` on a fresh clone with an empty HOME, "
           "once on every core of this machine and once on two (taskset -c 0,1). Each row names the commit of its "
           "clone. CI may take 60 minutes and the plan aims for 45 on two cores.\n\n" +
           table + "\n";
}

void save(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream file(path);
    file << text;
    if (!file) throw std::runtime_error("report: cannot write " + path);
}

void write(const Options& options) {
    const auto study = readPriorStudy((fs::path(options.root) / options.study).string());
    const auto benchFolder = options.bench.empty() ? (fs::path(options.build) / "bench").string() : options.bench;
    std::vector<job::SideBySide> benches;
    for (const auto& kitName : kitNames(options.root)) {
        const auto path = (fs::path(benchFolder) / (kitName + ".json")).string();
        benches.push_back(readBench(path));
        if (benches.back().kit != kitName)
            throw std::runtime_error("report: " + path + ": field kit reads " + benches.back().kit);
    }
    const auto figures = collect(options, study);
    std::ostringstream out;
    writeHeading(out, options);
    writeSummary(out, figures, study);
    out << benchSection(benches, benchFolder, describeSource(options));
    writeArcs(out, figures, study);
    writeTimes(out, figures, options.build);
    writeBudget(out, figures, options);

    // optional CI time section
    if (!options.timingFile.empty()) out << ciTimeSection(options.timingFile);
    save(options.output, out.str());
}

}  // namespace adapt::report
