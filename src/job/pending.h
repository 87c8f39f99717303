#pragma once

#include <string>
#include <vector>

namespace adapt::job {

// Signoff configuration summary
struct Configuration {
    std::string name;   // file name without .toml
    bool hasLib = false;
};

// NAME.toml, not NAME.limits.toml
std::vector<Configuration> readConfigurations(const std::string& folder);

// Keys are NAME:CHECK or NAME:CHECK:ITEM as signoff reads them, with * allowed in NAME and ITEM.
std::vector<std::string> pendingViolations(const std::string& pendingFile,
                                           const std::vector<Configuration>& configurations);

}  // namespace adapt::job
