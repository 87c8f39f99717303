#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace adapt::spice {

namespace fs = std::filesystem;

std::string temperatureText(double celsius) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", celsius);
    return text;
}

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.10g", value);
    return text;
}

std::string render(const std::string& templateText, const std::map<std::string, std::string>& values) {
    std::string out;
    std::size_t at = 0;
    while (true) {
        const auto open = templateText.find("{{", at);
        if (open == std::string::npos) {
            out += templateText.substr(at);
            break;
        }
        const auto close = templateText.find("}}", open);
        if (close == std::string::npos) throw std::runtime_error("deck template: unclosed {{");
        const std::string key = templateText.substr(open + 2, close - open - 2);
        const auto found = values.find(key);
        if (found == values.end()) throw std::runtime_error("deck template: no value for {{" + key + "}}");
        out += templateText.substr(at, open - at) + found->second;
        at = close + 2;
    }
    return out;
}

std::string readFile(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

namespace {

std::string unquote(std::string word) {
    if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
        word = word.substr(1, word.size() - 2);
    return word;
}

std::string locate(const std::string& target, const fs::path& folder, const std::vector<std::string>& search) {
    const fs::path path(target);
    if (path.is_absolute()) {
        if (fs::exists(path)) return fs::weakly_canonical(path).string();
    } else {
        if (fs::exists(folder / path)) return fs::weakly_canonical(folder / path).string();
        for (const auto& place : search)
            if (fs::exists(fs::path(place) / path)) return fs::weakly_canonical(fs::path(place) / path).string();
    }
    throw std::runtime_error("deck reads " + target + ", which is not found from " + folder.string());
}

void follow(const std::string& text, const fs::path& folder, const std::vector<std::string>& search,
            std::set<std::string>& seen) {
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string keyword, target;
        words >> keyword >> target;
        std::transform(keyword.begin(), keyword.end(), keyword.begin(),
                       [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
        if (keyword != ".include" && keyword != ".inc" && keyword != ".lib") continue;
        std::string section;
        // ".lib NAME" opens a section
        if (keyword == ".lib" && !(words >> section)) continue;
        if (target.empty()) continue;
        const std::string file = locate(unquote(target), folder, search);
        if (!seen.insert(file).second) continue;
        follow(readFile(file), fs::path(file).parent_path(), search, seen);
    }
}

}  // namespace

std::vector<std::string> includedFiles(const std::string& deckText, const std::string& deckFolder,
                                       const std::vector<std::string>& search,
                                       const std::string& spiceinit) {
    std::set<std::string> seen;
    follow(deckText, fs::path(deckFolder), search, seen);
    if (!spiceinit.empty()) {
        std::istringstream lines(readFile(spiceinit));
        std::string line;
        while (std::getline(lines, line)) {
            std::istringstream words(line);
            std::string keyword, target;
            words >> keyword;
            if (keyword != "osdi") continue;
            std::getline(words, target);
            target = unquote(std::regex_replace(target, std::regex("^\\s+|\\s+$"), ""));
            for (const char* variable : {"PDK_ROOT", "PDK"}) {
                const std::string key = std::string("$") + variable;
                const char* value = std::getenv(variable);
                for (auto at = target.find(key); at != std::string::npos && value; at = target.find(key))
                    target.replace(at, key.size(), value);
            }
            seen.insert(locate(target, fs::path(spiceinit).parent_path(), search));
        }
    }
    return {seen.begin(), seen.end()};
}

}  // namespace adapt::spice
