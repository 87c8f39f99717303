#pragma once

#include <string>

namespace adapt::report {

struct Options {
    std::string root = ".";
    std::string build = "build";
    std::string output = "reports/release1.md";
    std::string timingFile;
    std::string source;   // the run that built the models; default: the build folder and commit
};

// Per arc: samples, stop risk, proof points by kind, refits, worst proof
// error, worst dense-grid node and transients; medians against the targets.
void write(const Options& options);

}  // namespace adapt::report
