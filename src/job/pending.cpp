#include "job/pending.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <toml++/toml.hpp>

namespace adapt::job {

namespace fs = std::filesystem;

namespace {

// Only * is special
bool globMatch(const std::string& pattern, const std::string& text) {
    std::size_t p = 0, t = 0, star = std::string::npos, resume = 0;
    while (t < text.size()) {
        if (p < pattern.size() && pattern[p] == '*') {
            star = p++;
            resume = t;
        } else if (p < pattern.size() && pattern[p] == text[t]) {
            ++p;
            ++t;
        } else if (star != std::string::npos) {
            p = star + 1;
            t = ++resume;
        } else {
            return false;
        }
    }
    while (p < pattern.size() && pattern[p] == '*') ++p;
    return p == pattern.size();
}

std::vector<std::string> split(const std::string& key) {
    std::vector<std::string> parts;
    std::stringstream stream(key);
    for (std::string part; std::getline(stream, part, ':');) parts.push_back(part);
    if (!key.empty() && key.back() == ':') parts.push_back("");
    return parts;
}

}  // namespace

std::vector<Configuration> readConfigurations(const std::string& folder) {
    if (!fs::is_directory(folder)) throw std::runtime_error("no signoff folder " + folder);
    std::vector<Configuration> out;
    for (const auto& entry : fs::directory_iterator(folder)) {
        const std::string file = entry.path().filename().string();
        const bool limits = file.size() > 12 && file.substr(file.size() - 12) == ".limits.toml";
        if (entry.path().extension() != ".toml" || limits) continue;
        toml::table doc;
        try {
            doc = toml::parse_file(entry.path().string());
        } catch (const toml::parse_error& error) {
            throw std::runtime_error(entry.path().string() + ": " + std::string(error.description()));
        }
        Configuration configuration{entry.path().stem().string()};
        if (const auto* corners = doc["corner"].as_array())
            for (const auto& corner : *corners)
                if (const auto* table = corner.as_table(); table && table->contains("lib")) configuration.hasLib = true;
        out.push_back(configuration);
    }
    std::sort(out.begin(), out.end(), [](const auto& a, const auto& b) { return a.name < b.name; });
    if (out.empty()) throw std::runtime_error("no signoff configuration in " + folder);
    return out;
}

std::vector<std::string> pendingViolations(const std::string& pendingFile,
                                           const std::vector<Configuration>& configurations) {
    std::ifstream in(pendingFile);
    if (!in) throw std::runtime_error("cannot read the pending list " + pendingFile);
    std::vector<std::string> violations;
    int number = 0;
    for (std::string line; std::getline(in, line);) {
        ++number;
        const std::string where = pendingFile + ":" + std::to_string(number) + ": ";
        std::istringstream words(line);
        std::string key, reason;
        if (!(words >> key) || key[0] == '#') continue;
        std::getline(words, reason);
        reason.erase(0, reason.find_first_not_of(" \t"));
        if (reason.empty()) {
            violations.push_back(where + key + " has no reason");
            continue;
        }

        // Key shape
        const auto parts = split(key);
        if (parts.size() < 2 || std::any_of(parts.begin(), parts.end(), [](const auto& part) { return part.empty(); }) ||
            parts[1].find('*') != std::string::npos) {
            violations.push_back(where + key + " is not NAME:CHECK or NAME:CHECK:ITEM");
            continue;
        }
        const std::string& name = parts[0];
        const std::string& check = parts[1];

        if (name == "prove" && reason.find("left out") == std::string::npos) {
            violations.push_back(where + key + " is a prove row for an arc that is not left out of the library");
            continue;
        }

        // Waivers on lib configurations
        if (check != "arcs" && check != "reference" && check != "faults") continue;
        for (const auto& configuration : configurations)
            if (globMatch(name, configuration.name) && configuration.hasLib) {
                violations.push_back(where + key + " waives " + check + " of " + configuration.name +
                                     ", which has a lib");
                break;
            }
    }
    return violations;
}

}  // namespace adapt::job
