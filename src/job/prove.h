#pragma once

#include <nlohmann/json.hpp>
#include <string>

#include "liberty/parser.h"
#include <vector>

namespace adapt::job {

struct ProveOptions {
    std::string root = ".";
    std::string build = "build";
    std::string kit;
    std::string variant = "plain";
    std::string corner;
    std::string library;              // default: the corner's written library
    std::vector<std::string> cells;   // default: every described cell
    std::string pending = "signoff/pending";
};

// Reads the written Liberty, looks every proof point up in its tables and
// compares it with the direct run. Prints each miss and each expected arc that
// is neither written nor listed in the pending list with its measured error.
// Returns the number of such misses.
int prove(const ProveOptions& options);

// The timing group of an output with this related pin, sense and when ("" for a
// default group); none when absent.
const liberty::Group* findTiming(const liberty::Group& cell, const std::string& output, const std::string& pin,
                                 const std::string& sense, const std::string& when);

// Names the first proof point of an arc of model.json that lies on one of its
// states' samples; empty when none does.
std::string proofOnSample(const nlohmann::json& model, const nlohmann::json& arc);

// "7.31% (12.4 ps) at slew 1.5 ns, load 118.6 fF" for a proof entry of model.json
std::string describeError(double table, double direct, double slew, double load);

}  // namespace adapt::job
