// Helpers shared by the unit tests
#pragma once

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "kit/kit.h"
#include "liberty/header.h"

namespace adapt::test {

// A cell of the committed cell files, read once a kit
inline const kit::Cell& committedCell(const std::string& kitName, const std::string& name) {
    static std::map<std::string, std::vector<kit::Cell>> kits;
    auto found = kits.find(kitName);
    if (found == kits.end()) found = kits.emplace(kitName, kit::loadCells(ADAPT_SOURCE_DIR, kitName)).first;
    return kit::findCell(found->second, name);
}

// Header thresholds of both kits: 50% delays, 20% to 80% slews, derate 1
inline liberty::Header kitThresholds() {
    liberty::Header h;
    h.inputRise = h.inputFall = h.outputRise = h.outputFall = 0.5;
    h.slewLowerRise = h.slewLowerFall = 0.2;
    h.slewUpperRise = h.slewUpperFall = 0.8;
    h.slewDerate = 1.0;
    return h;
}

// The message of what call throws
inline std::string failure(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no failure";
}

}  // namespace adapt::test
