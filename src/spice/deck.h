#pragma once

#include <map>
#include <string>
#include <vector>

namespace adapt::spice {

// The one place a corner's temperature becomes deck text. The deck's .temp,
// every `option temp` and the temper check all read what this returns.
std::string temperatureText(double celsius);

// Fills {{name}} placeholders; an unknown or unfilled placeholder throws.
std::string render(const std::string& templateText, const std::map<std::string, std::string>& values);

std::string readFile(const std::string& path);

// Every file a deck reads: .include, .inc and .lib targets, followed through the
// included files, plus the files that `osdi` lines of a .spiceinit load (the
// .spiceinit itself is not listed). Relative paths resolve
// against the including file's folder, then the search folders. A target that
// cannot be found throws.
std::vector<std::string> includedFiles(const std::string& deckText, const std::string& deckFolder,
                                       const std::vector<std::string>& search,
                                       const std::string& spiceinit);

// SPICE number text with enough digits for alter and pwl, e.g. 1.2345678e-11
std::string number(double value);

}  // namespace adapt::spice
