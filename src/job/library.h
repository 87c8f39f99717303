#pragma once

#include <string>
#include <utility>
#include <vector>

#include "kit/kit.h"

namespace adapt::job {

std::string libraryPath(const std::string& build, const std::string& kit, const std::string& variant,
                        const std::string& corner);
std::string libraryName(const kit::Kit& kit, const std::string& variant, const std::string& corner);

// Writes proven arcs only and returns the arcs and cells left out. A model with a unit rebuilt
// alone is refused unless it is rebuiltUnit.
std::vector<std::string> writeLibrary(const std::string& root, const std::string& build, const std::string& kit,
                                      const std::string& variant, const std::string& corner,
                                      const std::string& rebuiltUnit = "");

// signoff/pending rows
struct PendingRow {
    std::string key;
    std::string reason;
};
std::vector<PendingRow> readPending(const std::string& path);

// Most units first, stable order
std::vector<std::string> longestFirst(std::vector<std::pair<std::size_t, std::string>> jobs);

// Characterise commands of the anchor corners ("anchor") or of the others ("later")
std::vector<std::string> jobCommands(const std::string& root, const std::string& build, const std::string& group,
                                     const std::string& list);

// Both command lists, each under a comment line, or make rules
std::vector<std::string> jobList(const std::string& root, const std::string& build, const std::string& group,
                                 bool makeRules);

}  // namespace adapt::job
