#pragma once

#include <nlohmann/json.hpp>
#include <string>

#include <vector>

#include "liberty/parser.h"

namespace adapt::job {

struct ProveOptions {
    std::string root = ".";
    std::string build = "build";
    std::string kit;
    std::string variant = "plain";
    std::string corner;
    std::string library;              // default: the corner's library
    std::vector<std::string> cells;   // default: every described cell
    std::string pending = "signoff/pending";
    std::string rebuiltUnit;          // a merged model of this unit is accepted
};

// Returns the number of misses
int prove(const ProveOptions& options);

// proof.json's name of the library: relative to the build folder when the
// library lies in it, so that a copied build or a run from another folder still
// finds it, and absolute otherwise
std::string proofLibraryPath(const std::string& library, const std::string& build);

// when is empty for defaults; a group without timing_type is combinational
const liberty::Group* findTiming(const liberty::Group& cell, const std::string& output, const std::string& pin,
                                 const std::string& type, const std::string& sense, const std::string& when);

// Proof point on a sample
std::string proofOnSample(const nlohmann::json& model, const nlohmann::json& arc);

// Error in percent and picoseconds
std::string describeError(double table, double direct, double slew, double load);

}  // namespace adapt::job
