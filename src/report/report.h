#pragma once

#include <istream>
#include <map>
#include <string>
#include <vector>

#include "job/grids.h"

namespace adapt::report {

struct Options {
    std::string root = ".";
    std::string build = "build";
    std::string output = "reports/release1.md";
    std::string timingFile;
    std::string source;   // run that built the models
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

// One timing group
struct ArcFigures {
    std::string name;
    std::vector<std::string> states;
    bool isDefault = false;
    bool shared = false;   // default of one state
    bool passed = false;
    bool proven = false;
    int samples = 0;
    int refits = 0;
    int transients = 0;
    double stopRisk = 0;
    std::map<std::string, int> proofPoints;   // by kind
    double proofPercent = 0, proofPicoseconds = 0;
};

struct ModelFigures {
    double simulationSeconds = 0, convergenceSeconds = 0, loadSeconds = 0;
    int units = 0;
    std::vector<ArcFigures> arcs;   // units, then defaults
};

// Throws naming file and field
ModelFigures readModel(const std::string& path);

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

// Source of the models
std::string describeSource(const Options& options);

std::string ciTimeSection(const std::string& timingFile);

void save(const std::string& path, const std::string& text);
void write(const Options& options);

}  // namespace adapt::report
