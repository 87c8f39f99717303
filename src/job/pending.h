#pragma once

#include <string>
#include <vector>

namespace adapt::job {

// A signoff configuration as the pending-list gate needs it.
struct Configuration {
    std::string name;   // the file's name without .toml
    bool hasLib = false;
};

// Every signoff configuration in a folder: NAME.toml, but not NAME.limits.toml.
std::vector<Configuration> readConfigurations(const std::string& folder);

// The rows of a pending list that may not stand, read the way signoff reads
// them: the key is the first whitespace-separated field, NAME:CHECK or
// NAME:CHECK:ITEM with * allowed in NAME and ITEM, and the rest is the
// reason. A row fails when it cannot be parsed or has no reason, when it
// waives arcs, reference or faults of a configuration that has a lib, or when
// it is a prove row that does not name an arc left out of the library.
std::vector<std::string> pendingViolations(const std::string& pendingFile,
                                           const std::vector<Configuration>& configurations);

}  // namespace adapt::job
