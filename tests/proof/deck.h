// Decks and ngspice runs for the second simulations
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <vector>

#include "job/bench.h"
#include "kit/kit.h"
#include "liberty/parser.h"

namespace proof_deck {

// Use the characteriser's own options, so the second simulation checks the
// measurement and edges rather than the time step.
inline std::string simulatorOptions() {
    std::ifstream deck(std::string(ADAPT_SOURCE_DIR) + "/decks/tran.sp");
    std::string line;
    while (std::getline(deck, line)) {
        if (line.rfind(".option", 0) != 0) continue;
        line.erase(line.find(" noinit"), 7);
        const auto slot = line.find("{{tolerances}}");
        if (slot == std::string::npos) throw std::runtime_error("decks/tran.sp: .option has no {{tolerances}}");
        return line.replace(slot, 14, adapt::job::kDeckTolerances);
    }
    throw std::runtime_error("decks/tran.sp has no .option line");
}

// ADAPT_BUILD, or the project's build folder. A relative ADAPT_BUILD is taken
// from the project root, like the Makefile's BUILD, so that the answer is the
// same from any working folder.
inline std::string buildFolder() {
    const char* build = std::getenv("ADAPT_BUILD");
    if (build && !*build) throw std::runtime_error("ADAPT_BUILD is set but empty");
    return (std::filesystem::path(ADAPT_SOURCE_DIR) / (build ? build : "build")).lexically_normal().string();
}

// deck head and .spiceinit
inline std::ofstream openDeck(const std::filesystem::path& folder, const std::string& file, const std::string& title,
                              const adapt::kit::Kit& kit, const adapt::kit::Corner& corner) {
    std::filesystem::create_directories(folder);
    {
        std::ofstream out(folder / ".spiceinit");
        if (!kit.spiceinit.empty()) out << std::ifstream(kit.spiceinit).rdbuf() << "\n";
        out << "set num_threads=1\n";
    }
    std::ofstream deck(folder / file);
    deck << "* " << title << "\n";
    deck << ".lib \"" << kit.modelLibrary << "\" " << kit.sections.at(corner.process) << "\n";
    deck << ".include \"" << kit.netlist << "\"\n";
    deck << ".temp " << corner.temp << "\n";
    deck << simulatorOptions() << "\n";
    for (const auto& supply : kit.supplies)
        deck << "v" << supply.pin << " " << supply.pin << " 0 " << (supply.high ? corner.vdd : 0.0) << "\n";
    return deck;
}

// everything ngspice printed, and its exit status
inline std::string ngspiceOutput(const std::filesystem::path& folder, const std::string& file,
                                 const adapt::kit::Kit& kit, int* status = nullptr) {
    std::string command = "cd '" + folder.string() + "' && ";
    for (const auto& [key, value] : kit.environment) command += key + "=" + value + " ";
    command += "ngspice -b " + file + " 2>&1";
    FILE* pipe = ::popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run ngspice");
    std::string text;
    char chunk[512];
    while (std::fgets(chunk, sizeof chunk, pipe)) text += chunk;
    const int code = ::pclose(pipe);
    if (status) *status = code == -1 ? -1 : WIFEXITED(code) ? WEXITSTATUS(code) : 128 + WTERMSIG(code);
    return text;
}

// ngspice's name = value lines
inline std::map<std::string, double> runDeck(const std::filesystem::path& folder, const std::string& file,
                                             const adapt::kit::Kit& kit) {
    const std::string text = ngspiceOutput(folder, file, kit);
    std::map<std::string, double> found;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (words >> name >> equals >> value && equals == "=") found[name] = value;
    }
    if (found.empty()) throw std::runtime_error("ngspice printed no measurement for " + file + ":\n" + text);
    return found;
}

inline std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// Strictly parsed value of ngspice's "name = value" line
inline double printedValue(const std::string& output, const std::string& name) {
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream words(line);
        std::string word, equals, value;
        if (!(words >> word >> equals) || word != name || equals != "=") continue;
        if (!(words >> value)) throw std::runtime_error("ngspice printed no value after " + name + " =");
        errno = 0;
        char* end = nullptr;
        const double number = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(number))
            throw std::runtime_error("ngspice printed " + name + " = " + value + ", which is not a number");
        return number;
    }
    throw std::runtime_error("ngspice printed no " + name);
}

// Mean capacitance over the swing, trapezoidal, which is the charge over the swing
inline double chargeOverSwing(const std::vector<double>& bias, const std::vector<double>& capacitance) {
    if (bias.size() < 2 || bias.size() != capacitance.size())
        throw std::invalid_argument(std::to_string(capacitance.size()) + " capacitances for " +
                                    std::to_string(bias.size()) + " bias points");
    if (bias.front() != 0) throw std::invalid_argument("the bias sweep starts at " + format("%g V", bias.front()));
    double charge = 0;
    for (std::size_t i = 1; i < bias.size(); ++i) {
        if (!(bias[i] > bias[i - 1])) throw std::invalid_argument("the bias sweep does not increase");
        if (!std::isfinite(capacitance[i - 1]) || !std::isfinite(capacitance[i]))
            throw std::invalid_argument("a capacitance of the sweep is not finite");
        charge += 0.5 * (capacitance[i - 1] + capacitance[i]) * (bias[i] - bias[i - 1]);
    }
    return charge / bias.back();
}

// A test case of tests/cases/FOLDER
inline std::string caseText(const std::string& folder, const std::string& file) {
    std::ifstream in(std::string(ADAPT_SOURCE_DIR) + "/tests/cases/" + folder + "/" + file);
    if (!in) throw std::runtime_error("no test case " + folder + "/" + file);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

// The same, with every occurrence of from replaced, parsed as Liberty
inline adapt::liberty::Group caseLibrary(const std::string& folder, const std::string& file,
                                         const std::string& from = "", const std::string& to = "") {
    std::string text = caseText(folder, file);
    if (!from.empty()) {
        if (text.find(from) == std::string::npos) throw std::runtime_error(file + " has no '" + from + "'");
        for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
            text.replace(at, from.size(), to);
    }
    return adapt::liberty::parse(text, file);
}

// The message of what call throws, or empty
template <typename Call>
std::string failure(Call call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

}  // namespace proof_deck
