#include "report/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <nlohmann/json.hpp>
#include <sstream>

#include "job/characterise.h"
#include "job/grids.h"
#include "job/library.h"
#include "kit/kit.h"

namespace adapt::report {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string format(const char* pattern, double value) {
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string command(const std::string& text) {
    FILE* pipe = ::popen(text.c_str(), "r");
    if (!pipe) return "";
    std::string out;
    char chunk[256];
    while (std::fgets(chunk, sizeof chunk, pipe)) out += chunk;
    ::pclose(pipe);
    while (!out.empty() && (out.back() == '\n' || out.back() == ' ')) out.pop_back();
    return out;
}

// worst quantity of a proof entry: percent and picoseconds
std::pair<double, double> entryError(const json& entry) {
    double percent = 0, picoseconds = 0, worstRatio = -1;
    for (const auto& quantity : job::kQuantities) {
        const double ratio = entry.at("ratio").at(quantity);
        if (ratio <= worstRatio) continue;
        worstRatio = ratio;
        const double table = entry.at("table").at(quantity), direct = entry.at("direct").at(quantity);
        percent = 100 * std::fabs(table - direct) / std::fabs(direct);
        picoseconds = 1e12 * std::fabs(table - direct);
    }
    return {percent, picoseconds};
}

}  // namespace

double median(std::vector<double> values) {
    if (values.empty()) return 0;
    std::sort(values.begin(), values.end());
    const auto n = values.size();
    return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

std::vector<CheckTime> checkTimes(std::istream& log) {
    static const std::regex line("^(PASS|FAIL|OPEN)\\s+(\\w+)\\s+.*, ([0-9]+) s$");
    if (!log) throw std::runtime_error("report: cannot read a signoff log");
    std::vector<CheckTime> out;
    std::smatch match;
    for (std::string text; std::getline(log, text);)
        if (std::regex_match(text, match, line) && std::stoi(match[3]) > 0)
            out.push_back({match[2].str(), std::stoi(match[3])});
    return out;
}

CheckTime longest(const std::vector<CheckTime>& times) {
    if (times.empty()) throw std::invalid_argument("longest: no check times");
    CheckTime worst = times.front();
    for (const auto& time : times)
        if (time.seconds > worst.seconds) worst = time;
    return worst;
}

double twoCoreMinutes(double cpuSeconds) { return cpuSeconds / 2 / 60; }

void write(const Options& options) {
    std::ostringstream rows;
    std::vector<double> samples, transients;
    int written = 0, missed = 0, gridTables = 0;
    double gridWorst = 0, simulationSeconds = 0, convergenceSeconds = 0, loadSeconds = 0;
    std::vector<double> unitSeconds;

    std::vector<std::string> kits;
    for (const auto& entry : fs::directory_iterator(fs::path(options.root) / "kits"))
        if (entry.path().extension() == ".toml") kits.push_back(entry.path().stem().string());
    std::sort(kits.begin(), kits.end());

    for (const auto& kitName : kits) {
        const auto kit = kit::load(options.root, kitName);
        const auto cells = kit::loadCells(options.root, kitName);
        for (const auto& corner : kit.corners) {
            if (corner.group != "ci") continue;

            // worst grid node of every written group that has a grid
            std::map<std::string, job::NodeError> gridError;
            bool anyGrid = false;
            for (const auto& cell : cells)
                anyGrid = anyGrid || std::count(cell.gridCorners.begin(), cell.gridCorners.end(), corner.name);
            if (anyGrid)
                for (const auto& check : job::gridChecks(options.root, options.build, kitName, "plain", corner.name)) {
                    if (!check.checked || !check.problem.empty()) continue;
                    job::NodeError worst;
                    worst.ratio = -1;
                    for (const auto& node : check.verdict.worst)
                        if (node.ratio > worst.ratio) worst = node;
                    gridError[check.cell + " " + check.name] = worst;
                }

            for (const auto& cell : cells) {
                const job::Job job{options.root, options.build, kitName, "plain", corner.name, cell.name};
                std::ifstream in(job::modelPath(job));
                if (!in) throw std::runtime_error("report: no model " + job::modelPath(job));
                const json model = json::parse(in);
                const auto& counters = model.at("counters");
                const double seconds = counters.value("simulation_s", 0.0);
                simulationSeconds += seconds;
                convergenceSeconds += counters.value("convergence_s", 0.0);
                loadSeconds += counters.value("model_load_s", 0.0);
                unitSeconds.push_back(seconds / double(model.at("arcs").size()));
                for (const char* kind : {"arcs", "defaults"}) {
                    for (const auto& arc : model.at(kind)) {
                        const std::string name = arc.at("name");
                        const bool isDefault = arc.at("default");
                        const bool shared = isDefault && arc.at("states").size() == 1;

                        // proof points of the last round, which holds every round's points, by kind
                        std::map<std::string, int> kinds;
                        if (!arc.at("proof").empty())
                            for (const auto& point : arc.at("proof").back().at("points")) ++kinds[point.at("kind")];
                        int proofCount = 0;
                        for (const auto& [kindName, count] : kinds) proofCount += count;
                        const std::string proofText =
                            shared ? "as its state"
                                   : std::to_string(kinds["halton"]) + "/" + std::to_string(kinds["side"]) + "/" +
                                         std::to_string(kinds["risk"]) + "/" + std::to_string(kinds["edge"]);

                        std::string sampleText = shared ? "as its state" : std::to_string(arc.at("states").size()) + " states";
                        std::string stopText = "", transientText = "";
                        if (!isDefault) {
                            const int sampleCount = int(arc.at("samples").size());
                            // a calibration run and the two convergence runs besides samples and proof
                            const int unitRuns = sampleCount + proofCount + 3;
                            samples.push_back(sampleCount);
                            transients.push_back(unitRuns);
                            sampleText = std::to_string(sampleCount);
                            stopText = format("%.2f", arc.at("stop_risk").get<double>());
                            transientText = std::to_string(unitRuns);
                        }

                        const auto [percent, picoseconds] =
                            arc.at("worst").is_null() ? std::pair<double, double>{0, 0} : entryError(arc.at("worst"));
                        std::string gridText = "no grid";
                        const auto found = gridError.find(cell.name + " " + name);
                        if (found != gridError.end()) {
                            const auto& node = found->second;
                            gridText = format("%.2f%%", 100 * std::fabs(node.table - node.direct) / std::fabs(node.direct)) +
                                       format(", %.2f ps", 1e12 * std::fabs(node.table - node.direct)) +
                                       format(" at %.4g ns", node.slew * 1e9) + format(", %.4g fF", node.load * 1e15);
                            ++gridTables;
                            gridWorst = std::max(gridWorst, node.ratio);
                        }

                        const bool passed = arc.at("passed");
                        (passed ? written : missed) += 1;
                        rows << "| " << kitName << " | " << corner.name << " | " << cell.name << " | " << name << " | "
                             << sampleText << " | " << stopText << " | " << proofText << " | "
                             << (isDefault ? "" : std::to_string(arc.at("refits").get<int>())) << " | "
                             << format("%.2f", percent) << " | " << format("%.2f", picoseconds) << " | " << gridText
                             << " | " << transientText << " | " << (passed ? "written" : "left out, proof missed")
                             << " |\n";
                    }
                }
            }
        }
    }

    const std::string commit = command("git -C '" + options.root + "' rev-parse --short HEAD 2>/dev/null");
    const std::string dirty = command("git -C '" + options.root + "' status --porcelain -- src decks kits cells 2>/dev/null");
    auto largest = [](const std::vector<double>& values) {
        return values.empty() ? 0 : int(*std::max_element(values.begin(), values.end()));
    };
    auto within = [](const std::vector<double>& values, double limit) {
        return std::count_if(values.begin(), values.end(), [limit](double n) { return n <= limit; });
    };

    std::ostringstream out;
    out << "# Release 1: sampled arcs of the first cells\n\n";
    out << "Made by `adapttables report` from the models of the CI corners built by "
        << (options.source.empty() ? "the sources of commit " + commit +
                                         (dirty.empty() ? "" : " with uncommitted changes") + " in " + options.build
                                   : options.source)
        << ".\n\n";
    out << "Every arc was sampled from the 3 by 3 lattice and then at the lattice nodes where the process's "
           "posterior deviation was largest, until twice that deviation was under half the surrogate's share "
           "everywhere or the samples reached " << job::kSampleCap - job::kRefitRoom << ". Each table was proven at "
           "eight Halton points, eight points on the sides of the domain, eight points of highest risk and three "
           "slews at each load beyond the samples, with eight fresh risk points for each refit. A sample is one "
           "transient with a rising and a falling input edge, so it gives both output edges. Default groups take the "
           "slowest side state, and with one side state they share its table and proof. Internal power is not "
           "written in release 1. The method is in doc/method.md.\n\n";
    out << "## Samples and runs\n\n";
    out << "| Figure | Value |\n|---|---|\n";
    out << "| arcs sampled (side states) | " << samples.size() << " |\n";
    out << "| median and largest samples per arc, against the target of 12 | " << format("%.1f", median(samples))
        << ", " << largest(samples) << " |\n";
    out << "| arcs within the target of 12 | " << within(samples, 12) << " of " << samples.size() << " |\n";
    out << "| median and largest transients per unit, against 49 on the kit's 7 by 7 grid | "
        << format("%.1f", median(transients)) << ", " << largest(transients) << " |\n";
    out << "| units within 49 transients | " << within(transients, 49) << " of " << transients.size() << " |\n";
    out << "| timing groups written, left out | " << written << ", " << missed << " |\n";
    out << "| written groups checked on their dense grid, worst node | " << gridTables << ", "
        << format("%.2f", gridWorst) << " of the bound |\n";
    const double perUnit = transients.empty() ? 0 : simulationSeconds / double(transients.size());
    out << "| simulation time per unit, mean over the jobs and largest job mean | " << format("%.1f s", perUnit)
        << ", " << format("%.1f s", unitSeconds.empty() ? 0 : *std::max_element(unitSeconds.begin(), unitSeconds.end()))
        << " |\n";
    out << "| of all simulation time, the convergence runs | " << format("%.0f s", convergenceSeconds) << " of "
        << format("%.0f s", simulationSeconds) << " |\n";
    out << "| unit simulation of the plan's 124 CI units at that mean | " << format("%.0f CPU minutes", 124 * perUnit / 60) << ", "
        << format("%.0f minutes on two cores", 124 * perUnit / 120) << " |\n\n";
    out << "Simulation time is the wall time of the jobs' ngspice batches without the model load, so it is only "
           "meaningful for a build that started with an empty cache.\n\n";
    out << "Neither the samples nor the transients meet their targets, and signoff/pending carries both misses. "
           "On the dense grids of tests/cases/model the job's loop needs that many samples before no node is over "
           "5% or 2 ps (doc/method.md, Sampling).\n\n";
    out << "## Arcs\n\n";
    out << "The proof error is the worst point of the last proof round, written table against a direct ngspice run, "
           "over the four tables. The grid error is the worst node of the written tables on the unit's dense grid, "
           "as `make check` finds it. Proof points are counted as Halton, side, risk and edge points. Transients "
           "count the samples, the proof points, one calibration run and the two convergence runs.\n\n";
    out << "| Kit | Corner | Cell | Arc | Samples | Stop risk | Proof points | Refits | Worst proof % | Worst proof ps "
           "| Worst grid node | Transients | Status |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    out << rows.str() << "\n";

    // where the CPU time goes: the jobs' own counters and signoff's check times
    out << "## Where the time goes\n\n";
    out << "| Step | Seconds | Source |\n|---|---|---|\n";
    out << "| samples and proof points of every job | " << format("%.0f", simulationSeconds - convergenceSeconds)
        << " | model.json counters |\n";
    out << "| convergence runs (half step and tight run) | " << format("%.0f", convergenceSeconds)
        << " | model.json counters |\n";
    out << "| model loads | " << format("%.0f", loadSeconds) << " | model.json counters |\n";
    std::vector<std::string> logs;
    for (const auto& entry : fs::directory_iterator(options.build)) {
        const std::string file = entry.path().filename().string();
        if (file.rfind("signoff-", 0) == 0 && entry.path().extension() == ".out") logs.push_back(file);
    }
    std::sort(logs.begin(), logs.end());
    std::vector<CheckTime> checks;
    for (const auto& file : logs) {
        std::ifstream log(fs::path(options.build) / file);
        for (auto time : checkTimes(log)) {
            time.check = file.substr(8, file.size() - 12) + " " + time.check;
            out << "| signoff " << time.check << " | " << time.seconds << " | " << file << " |\n";
            checks.push_back(time);
        }
    }
    out << "\nThe jobs' seconds are the wall time of their ngspice batches, each on one thread, summed over the "
           "jobs. signoff gives the wall time of each check it ran. Fitting, gridding and the project's own checks "
           "are not timed here.\n\n";
    out << "Shared evenly over two cores, the jobs' simulation and model loads take at least "
        << format("%.1f", twoCoreMinutes(simulationSeconds + loadSeconds)) << " minutes, of which the convergence runs are "
        << format("%.1f", twoCoreMinutes(convergenceSeconds)) << " minutes";
    if (checks.empty()) {
        out << ". No signoff log in " << options.build << " gave a check time, so signoff's share is not given.\n\n";
    } else {
        const auto worst = longest(checks);
        out << ", and the longest signoff check, " << worst.check << ", takes " << worst.seconds << " s.\n\n";
    }

    if (!options.timingFile.empty()) {
        std::ifstream timing(options.timingFile);
        if (!timing) throw std::runtime_error("report: cannot read " + options.timingFile);
        out << "## CI time\n\nMeasured by `make ci-time`: `.ci/run` on a fresh clone with an empty HOME, on every "
               "core of this machine and on two (taskset -c 0,1). CI may take 60 minutes and the plan aims for 45 "
               "on two cores.\n\n"
            << timing.rdbuf() << "\n";
    }

    fs::create_directories(fs::path(options.output).parent_path());
    std::ofstream file(options.output);
    file << out.str();
}

}  // namespace adapt::report
