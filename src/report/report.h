#pragma once

#include <istream>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "job/grids.h"
#include "job/sidebyside.h"

namespace adapt::report {

struct Options {
    std::string root = ".";
    std::string build = "build";
    std::string output = "reports/release1.md";
    std::string timingFile;
    std::string source;   // run that built the models
    std::string study = "reports/prior_study.csv";   // under root
    std::string bench;   // side-by-side bench files, <build>/bench when empty
};

// Both throw on no values
double median(std::vector<double> values);
double largest(const std::vector<double>& values);

// Check times of a log
struct CheckTime {
    std::string check;
    int seconds = 0;
};
std::vector<CheckTime> checkTimes(std::istream& log);

// Signoff logs of a build
struct SignoffTime {
    std::string log;
    CheckTime time;
};
std::vector<SignoffTime> signoffTimes(const std::string& build);

// First of equals
CheckTime longest(const std::vector<CheckTime>& times);

double twoCoreMinutes(double cpuSeconds);

// Measured costs the budget projects from, in seconds
struct BudgetInputs {
    double anchorUnitSeconds = 0;   // samples, proof and calibration of a unit at an anchor
    double laterUnitSeconds = 0;    // the same at a later corner, with its prior
    double halfStepPerUnit = 0;
    double tightPerJob = 0;         // the tight runs of a job, one on each of its units
    double secondsPerRun = 0;
    double loadPerJob = 0;
    double signoffPerCellCorner = 0;
    double secondsPerFault = 0;
};
struct BudgetLine {
    std::string item, basis;
    double cpuMinutes = 0;
};
struct Budget {
    std::vector<BudgetLine> lines;
    double cpuMinutes = 0;
    double twoCoreMinutes = 0;
};
// The plan's CI counts at the measured costs; throws on a cost that is negative or not finite
Budget projectBudget(const BudgetInputs& inputs);
// Against the 60 minutes allowed and the 45 aimed for
std::string budgetSentence(const Budget& budget);

// Where a unit's process started
struct Prior {
    enum class Kind { none, anchor };
    Kind kind = Kind::none;
    std::string corner;
    std::string unit;
    int dropped = 0;   // quantities fitted cold, their warp on the grid's edge
};
// none or anchor CORNER UNIT, throws on any other text
Prior parsePrior(const std::string& text);

// One timing group
struct ArcFigures {
    std::string name;
    std::vector<std::string> states;
    bool isDefault = false;
    bool shared = false;   // default of one state
    bool passed = false;
    bool proven = false;
    std::string reason;   // of a group without a worst proof point
    int samples = 0;
    int refits = 0;
    int transients = 0;
    int convergenceRuns = 0;   // half step and tight run made on this unit
    double halfStepSeconds = 0, tightSeconds = 0;   // zero for a run not made on it
    double stopRisk = 0;
    Prior prior;   // units only
    std::map<std::string, int> proofPoints;   // by kind
    double proofPercent = 0, proofPicoseconds = 0;
};

struct ModelFigures {
    double simulationSeconds = 0, convergenceSeconds = 0, loadSeconds = 0;
    int units = 0;
    int transients = 0;        // every ngspice run of the job
    int convergenceRuns = 0;   // of which half step and tight runs
    double halfStepSeconds = 0, tightSeconds = 0;
    std::vector<ArcFigures> arcs;   // units, then defaults
};

// Throws naming file and field
ModelFigures readModel(const std::string& path);

// Anchor priors at later corners only, and from the kit's anchor
void checkPrior(const ArcFigures& arc, const std::string& corner, const std::string& anchor);

// Rows of reports/prior_study.csv
struct StudyRow {
    std::string prior, kit, variant, corner, cell, unit;
    int coldSamples = 0, plainSamples = 0, warpedSamples = 0;
    double coldWorst = 0, plainWorst = 0, warpedWorst = 0;
};

struct PriorStudy {
    std::string path;
    std::string commit;
    std::vector<StudyRow> rows;
};

// Throws naming the file
PriorStudy readPriorStudy(const std::string& path);

// Plain variant only
std::optional<int> coldOnGrid(const PriorStudy& study, const std::string& kit, const std::string& corner,
                              const std::string& cell, const std::string& unit);

// Over the rows of kind corner, throws when there are none
struct StudyTotals {
    int units = 0;
    long cold = 0, warped = 0;
};
StudyTotals cornerTotals(const PriorStudy& study);

// Worst grid node column
struct GridColumn {
    std::string text;
    double ratio = -1;   // below zero when not checked
    job::GridProblem problem = job::GridProblem::none;
    bool used = false;
};
std::map<std::string, GridColumn> gridColumns(const std::vector<job::GroupCheck>& checks);
GridColumn gridColumn(std::map<std::string, GridColumn>& columns, const std::string& cell, const ArcFigures& arc);
void requireUsed(const std::map<std::string, GridColumn>& columns, const std::string& corner);

// One line of the arc table
struct Row {
    std::string kit, corner, cell;
    bool later = false;   // not the kit's anchor
    ArcFigures arc;
    GridColumn grid;
    std::optional<int> cold;   // study's cold samples
};
std::string arcLine(const Row& row);

// Sampled units of one group
struct UnitCounts {
    int units = 0;
    double medianSamples = 0, largestSamples = 0;
    int samplesWithin = 0;
    double medianTransients = 0, largestTransients = 0;
    int transientsWithin = 0;
};

// Throws when a group has no sampled unit
struct SampleSummary {
    UnitCounts all, later;
};
SampleSummary sampleSummary(const std::vector<Row>& rows);

// Samples and transients at the later corners
std::string missParagraph(const SampleSummary& summary);

// failed.json of a job that wrote no model
struct FailureRecord {
    std::string kit, variant, corner, cell, reason;
};
// Throws naming the file
FailureRecord readFailure(const std::string& path);

// Arc table row of a cell left out of its corner
std::string leftOutLine(const FailureRecord& record);

// Side-by-side bench of one kit, throws naming file and field
job::SideBySide readBench(const std::string& path);

// Row of the bench table
std::string benchLine(const job::SideBySide& bench);

// Bench files of every kit, in kit order
std::string benchSection(const std::vector<job::SideBySide>& benches, const std::string& folder,
                         const std::string& source);

// Source of the models
std::string describeSource(const Options& options);

std::string ciTimeSection(const std::string& timingFile);

void save(const std::string& path, const std::string& text);
void write(const Options& options);

}  // namespace adapt::report
