#pragma once

#include <istream>
#include <string>
#include <vector>

namespace adapt::report {

struct Options {
    std::string root = ".";
    std::string build = "build";
    std::string output = "reports/release1.md";
    std::string timingFile;
    std::string source;   // the run that built the models; default: the build folder and commit
};

// Median of values, the mean of the middle two for an even count, 0 for none.
double median(std::vector<double> values);

// Wall time of each check that a signoff log reports on a line such as
// "PASS  faults  2 of 2 items passed, 352 s"; other lines are signoff's detail.
// Throws on a log that cannot be read.
struct CheckTime {
    std::string check;
    int seconds = 0;
};
std::vector<CheckTime> checkTimes(std::istream& log);

// The check that took longest, the first of equals; throws on none.
CheckTime longest(const std::vector<CheckTime>& times);

// CPU seconds spread evenly over two cores, in minutes.
double twoCoreMinutes(double cpuSeconds);

// Per arc: samples, stop risk, proof points by kind, refits, worst proof
// error, worst dense-grid node and transients; medians against the targets.
void write(const Options& options);

}  // namespace adapt::report
