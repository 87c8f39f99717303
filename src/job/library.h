#pragma once

#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"

namespace adapt::job {

std::string libraryPath(const std::string& build, const std::string& kit, const std::string& variant,
                        const std::string& corner);
std::string libraryName(const kit::Kit& kit, const std::string& variant, const std::string& corner);

// Writes the corner's Liberty from the model.json of every described cell.
// Only proven arcs are written; a cell with no proven arc is left out. Returns
// the names of what was left out.
std::vector<std::string> writeLibrary(const std::string& root, const std::string& build, const std::string& kit,
                                      const std::string& variant, const std::string& corner);

// Rows of signoff/pending: key and reason.
struct PendingRow {
    std::string key;
    std::string reason;
};
std::vector<PendingRow> readPending(const std::string& path);

}  // namespace adapt::job

namespace adapt::job {

// Model targets with the most units first, ties in listing order, so that make -j
// starts the longest jobs first and no core idles behind the last one.
std::vector<std::string> longestFirst(std::vector<std::pair<std::size_t, std::string>> jobs);

// The jobs of a corner group (ci, release, all): one characterise command per
// kit, variant, corner and cell, or make rules with the library targets.
std::vector<std::string> jobList(const std::string& root, const std::string& build, const std::string& group,
                                 bool makeRules);

}  // namespace adapt::job
