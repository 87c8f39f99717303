#pragma once

#include <map>
#include <string>
#include <vector>

namespace adapt::spice {

// Only source of temperature text
std::string temperatureText(double celsius);

// Unknown placeholders throw
std::string render(const std::string& templateText, const std::map<std::string, std::string>& values);

std::string readFile(const std::string& path);

// Relative paths resolve against the including file's folder, then the search folders.
std::vector<std::string> includedFiles(const std::string& deckText, const std::string& deckFolder,
                                       const std::vector<std::string>& search,
                                       const std::string& spiceinit);

// Ten significant digits
std::string number(double value);

}  // namespace adapt::spice
