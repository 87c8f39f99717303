#include "report/report.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>

#include "job/characterise.h"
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

double median(std::vector<double> values) {
    if (values.empty()) return 0;
    std::sort(values.begin(), values.end());
    const auto n = values.size();
    return n % 2 ? values[n / 2] : (values[n / 2 - 1] + values[n / 2]) / 2;
}

}  // namespace

void write(const Options& options) {
    std::ostringstream rows;
    std::vector<double> samples;
    int written = 0, missed = 0;
    long runs = 0, kitRuns = 0, gridRuns = 0;

    std::vector<std::string> kits;
    for (const auto& entry : fs::directory_iterator(fs::path(options.root) / "kits"))
        if (entry.path().extension() == ".toml") kits.push_back(entry.path().stem().string());
    std::sort(kits.begin(), kits.end());

    for (const auto& kitName : kits) {
        const auto kit = kit::load(options.root, kitName);
        const auto cells = kit::loadCells(options.root, kitName);
        for (const auto& corner : kit.corners) {
            if (corner.group != "ci") continue;
            for (const auto& cell : cells) {
                const job::Job job{options.root, options.build, kitName, "plain", corner.name, cell.name};
                std::ifstream in(job::modelPath(job));
                if (!in) throw std::runtime_error("report: no model " + job::modelPath(job));
                const json model = json::parse(in);
                const long kitGrid = model["kit_grid"]["slew"].get<long>() * model["kit_grid"]["load"].get<long>();
                for (const char* kind : {"arcs", "defaults"}) {
                    for (const auto& arc : model.at(kind)) {
                        const bool isDefault = arc.at("default");
                        const int sampleCount = isDefault ? 0 : int(arc.at("samples").size());
                        // each round holds the points of the rounds before it
                        int proofCount = arc.at("proof").empty() ? 0 : int(arc.at("proof").back().at("points").size());
                        if (isDefault && arc.at("states").size() == 1) proofCount = 0;
                        const auto [percent, picoseconds] =
                            arc.at("worst").is_null() ? std::pair<double, double>{0, 0} : entryError(arc.at("worst"));
                        const long grid = arc["grid"]["slew"].get<long>() * arc["grid"]["load"].get<long>();
                        if (!isDefault) {
                            samples.push_back(sampleCount);
                            runs += sampleCount + proofCount;
                            kitRuns += kitGrid;
                            gridRuns += grid;
                        }
                        const bool passed = arc.at("passed");
                        (passed ? written : missed) += 1;
                        const std::string status = passed ? "written" : "left out, proof missed";
                        rows << "| " << kitName << " | " << corner.name << " | " << cell.name << " | "
                             << arc.at("name").get<std::string>() << " | "
                             << (isDefault ? (arc.at("states").size() == 1 ? "as its state"
                                                                           : std::to_string(arc.at("states").size()) +
                                                                                 " states")
                                           : std::to_string(sampleCount))
                             << " | " << (proofCount ? std::to_string(proofCount) : "shared") << " | "
                             << format("%.2f", percent) << " | " << format("%.2f", picoseconds) << " | "
                             << arc["grid"]["slew"].get<int>() << "x" << arc["grid"]["load"].get<int>() << " | "
                             << kitGrid << " | " << grid << " | " << status << " |\n";
                    }
                }
            }
        }
    }

    const std::string commit = command("git -C '" + options.root + "' rev-parse --short HEAD 2>/dev/null");
    const std::string dirty = command("git -C '" + options.root + "' status --porcelain -- src decks kits cells 2>/dev/null");

    std::ostringstream out;
    out << "# Release 1: sampled arcs of the first cells\n\n";
    out << "Made by `make report` (adapttables report) from the models of the CI corners, at commit " << commit
        << (dirty.empty() ? "" : " with uncommitted changes to the sources") << ".\n\n";
    out << "Every arc was sampled from the 3 by 3 lattice, fitted, gridded and proven at eight Halton points, "
           "eight points on the sides of the domain and the proof-only points beyond the samples (three slews at "
           "each edge load), with eight more Halton and side points for each refit. A sample is one transient with "
           "a rising and a falling input edge, so it gives both output edges. Default groups take the slowest side "
           "state; with one side state they share its table and proof. Internal power is not written in release 1. "
           "The method is in doc/method.md.\n\n";
    out << "## Samples against the target of 12\n\n";
    out << "| Figure | Value |\n|---|---|\n";
    out << "| arcs sampled (side states) | " << samples.size() << " |\n";
    out << "| median samples per arc | " << format("%.1f", median(samples)) << " |\n";
    out << "| largest samples per arc | "
        << (samples.empty() ? 0 : int(*std::max_element(samples.begin(), samples.end()))) << " |\n";
    out << "| arcs within the target of 12 | "
        << std::count_if(samples.begin(), samples.end(), [](double n) { return n <= 12; }) << " of " << samples.size()
        << " |\n";
    out << "| timing groups written, left out | " << written << ", " << missed << " |\n";
    out << "| transients of the side-state arcs (samples and proof points) | " << runs << " |\n";
    out << "| the same arcs on the kit's 7 by 7 grid | " << kitRuns << " |\n";
    out << "| the same arcs on the written grids | " << gridRuns << " |\n\n";
    out << "The median and the largest number of samples miss the target of 12, because sampling stops only when "
           "every leave-one-out residual is within half the surrogate's share or at 26 samples, and on the dense "
           "ngspice grids fewer samples left parts of the domain over 5% or 2 ps (doc/method.md, Sampling). "
           "signoff/pending carries the miss as target:samples_per_arc.\n\n";
    out << "## Arcs\n\n";
    out << "Errors are the worst proof point of the last proof round, of any of the four tables, written table "
           "against a direct ngspice run.\n\n";
    out << "| Kit | Corner | Cell | Arc | Samples | Proof points | Worst % | Worst ps | Grid | Kit-grid runs | "
           "Written-grid runs | Status |\n";
    out << "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    out << rows.str() << "\n";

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
