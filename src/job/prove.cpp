#include "job/prove.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>

#include "job/characterise.h"
#include "job/library.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "spice/deck.h"

namespace adapt::job {

namespace fs = std::filesystem;
using nlohmann::json;

const liberty::Group* findTiming(const liberty::Group& cell, const std::string& output, const std::string& pin,
                                 const std::string& sense, const std::string& when) {
    const auto* pinGroup = cell.child("pin", output);
    if (!pinGroup) return nullptr;
    for (const auto* timing : pinGroup->children("timing")) {
        const auto* related = timing->attribute("related_pin");
        const auto* timingSense = timing->attribute("timing_sense");
        const auto* condition = timing->attribute("when");
        if (!related || related->values.empty() || related->values[0] != pin) continue;
        if (!timingSense || timingSense->values.empty() || timingSense->values[0] != sense) continue;
        const std::string whenText = condition && !condition->values.empty() ? condition->values[0] : "";
        if (whenText == when) return timing;
    }
    return nullptr;
}

std::string describeError(double table, double direct, double slew, double load) {
    char text[160];
    std::snprintf(text, sizeof text, "%.2f%% (%.2f ps) at slew %.4g ns, load %.4g fF",
                  100 * std::fabs(table - direct) / std::fabs(direct), 1e12 * std::fabs(table - direct), slew * 1e9,
                  load * 1e15);
    return text;
}

namespace {

// the worst quantity of a proof entry, described
std::string entryError(const json& entry) {
    std::string worstQuantity;
    double worst = -1;
    for (const auto& quantity : kQuantities) {
        const double ratio = entry.at("ratio").at(quantity);
        if (ratio > worst) {
            worst = ratio;
            worstQuantity = quantity;
        }
    }
    return worstQuantity + " " +
           describeError(entry.at("table").at(worstQuantity), entry.at("direct").at(worstQuantity), entry.at("slew"),
                         entry.at("load"));
}

}  // namespace

std::string proofOnSample(const json& model, const json& arc) {
    std::vector<std::pair<double, double>> samples;
    for (const auto& state : arc.at("states"))
        for (const auto& unit : model.at("arcs"))
            if (unit.at("name") == state && unit.contains("samples"))
                for (const auto& sample : unit.at("samples")) samples.push_back({sample.at("slew"), sample.at("load")});
    auto same = [](double a, double b) { return std::fabs(a - b) <= 1e-9 * std::fabs(b); };
    for (const auto& round : arc.at("proof"))
        for (const auto& point : round.at("points"))
            for (const auto& [slew, load] : samples)
                if (same(point.at("slew"), slew) && same(point.at("load"), load))
                    return "proof point at slew " + spice::number(slew) + " load " + spice::number(load) +
                           " lies on a sample";
    return "";
}

int prove(const ProveOptions& options) {
    const auto kit = kit::load(options.root, options.kit);
    const auto& corner = kit.corner(options.corner);
    const auto cells = kit::loadCells(options.root, options.kit);
    const auto libraryFile =
        options.library.empty() ? libraryPath(options.build, options.kit, options.variant, options.corner)
                                : options.library;
    const auto library = liberty::read(libraryFile);
    if (library.type != "library") throw liberty::ParseError(libraryFile + ": no library group");
    const auto header = liberty::readHeader(library);
    const auto pending = readPending((fs::path(options.root) / options.pending).string());

    auto listed = [&](const std::string& key, const std::string& error) {
        for (const auto& row : pending)
            if (row.key == key && row.reason.find(error) != std::string::npos) return true;
        return false;
    };

    int misses = 0;
    int checked = 0;
    int transients = 0, cached = 0;
    for (const auto& cell : cells) {
        if (!options.cells.empty() &&
            std::find(options.cells.begin(), options.cells.end(), cell.name) == options.cells.end())
            continue;
        Job job{options.root, options.build, options.kit, options.variant, options.corner, cell.name};
        std::ifstream in(modelPath(job));
        if (!in) throw std::runtime_error("no model for " + cell.name + " (" + modelPath(job) + ")");
        const json model = json::parse(in);
        const auto* cellGroup = library.child("cell", cell.name);

        model::Domain domain{model["domain"]["slew"][0], model["domain"]["slew"][1], model["domain"]["load"][0],
                             model["domain"]["load"][1]};
        Bench bench(options.root, options.build, kit, options.variant, corner, cell, "prove");
        std::map<std::string, bool> calibrated;
        json record;
        record["library"] = libraryFile;

        for (const char* kind : {"arcs", "defaults"}) {
            for (const auto& arc : model.at(kind)) {
                const std::string name = arc.at("name");
                const std::string key =
                    "prove:" + options.kit + "/" + options.variant + "/" + options.corner + "/" + cell.name + "/" + name;
                const auto* timing = cellGroup ? findTiming(*cellGroup, arc.at("output"), arc.at("pin"), arc.at("sense"),
                                                                    arc.at("when"))
                                                        : nullptr;
                if (!timing) {
                    const std::string error = arc.at("worst").is_null() ? arc.at("reason").get<std::string>()
                                                                        : entryError(arc.at("worst"));
                    if (listed(key, error)) {
                        std::cout << "pending  " << cell.name << " " << name << ": not written, listed with " << error
                                  << "\n";
                        record["arcs"][name] = {{"written", false}, {"listed", true}, {"error", error}};
                        continue;
                    }
                    ++misses;
                    std::cout << "MISS     " << cell.name << " " << name
                              << ": not in the library and not listed in signoff/pending with its error; the job's "
                                 "worst proof point: "
                              << error << " (" << arc.at("reason").get<std::string>() << ")\n";
                    if (!arc.at("proof").empty())
                        for (const auto& entry : arc.at("proof").back().at("points"))
                            if (entry.at("worst_ratio").get<double>() > 1.0)
                                std::cout << "         missed in the job's last proof round: " << entryError(entry)
                                          << "\n";
                    record["arcs"][name] = {{"written", false}, {"listed", false}, {"error", error}};
                    continue;
                }

                std::map<std::string, table::Table> tables;
                for (const auto& quantity : kQuantities) {
                    const auto* group = timing->children(quantity).empty() ? nullptr : timing->children(quantity)[0];
                    if (!group) throw liberty::ParseError(cell.name + " " + name + ": no " + quantity + " table");
                    tables[quantity] = liberty::readTable(*group, header, true);
                }

                // the proof points of the job's last round, measured again (from the cache when unchanged)
                const auto& rounds = arc.at("proof");
                if (rounds.empty()) throw std::runtime_error(cell.name + " " + name + ": the job recorded no proof");
                const auto& points = rounds.back().at("points");
                std::vector<Point> requests;
                for (const auto& point : points) requests.push_back({point.at("slew"), point.at("load")});

                // a proof point on a sample proves nothing
                const auto onSample = proofOnSample(model, arc);
                if (!onSample.empty()) {
                    ++misses;
                    std::cout << "MISS     " << cell.name << " " << name << ": " << onSample << "\n";
                }
                std::vector<Values> direct;
                for (const auto& state : arc.at("states")) {
                    const Unit unit = findUnit(cell, state.get<std::string>());
                    if (!calibrated[unit.label()]) {
                        bench.calibrate(unit, domain.slewMax, domain.loadMax);
                        calibrated[unit.label()] = true;
                    }
                    const auto values = bench.measure(unit, requests);
                    if (direct.empty()) {
                        direct = values;
                        continue;
                    }
                    for (std::size_t i = 0; i < values.size(); ++i)
                        for (const auto& quantity : kQuantities)
                            direct[i][quantity] = std::max(direct[i][quantity], values[i].at(quantity));
                }

                double worstRatio = 0;
                std::string worstText;
                json log = json::array();
                for (std::size_t i = 0; i < requests.size(); ++i) {
                    for (const auto& quantity : kQuantities) {
                        const double tableValue = tables[quantity].lookup(requests[i].slew, requests[i].load);
                        const double directValue = direct[i].at(quantity);
                        const double ratio = kProofBound.ratio(tableValue, directValue);
                        const auto text =
                            quantity + " " + describeError(tableValue, directValue, requests[i].slew, requests[i].load);
                        log.push_back({{"quantity", quantity},
                                       {"slew", requests[i].slew},
                                       {"load", requests[i].load},
                                       {"kind", points[i].at("kind")},
                                       {"table", tableValue},
                                       {"direct", directValue},
                                       {"ratio", ratio}});
                        ++checked;
                        if (ratio > worstRatio || !std::isfinite(ratio)) {
                            worstRatio = ratio;
                            worstText = text;
                        }
                        if (ratio > 1.0 || !std::isfinite(ratio)) {
                            ++misses;
                            std::cout << "MISS     " << cell.name << " " << name << ": " << text << "\n";
                        }
                    }
                }
                std::cout << "proven   " << cell.name << " " << name << ": " << requests.size()
                          << " points, worst " << worstText << "\n";
                record["arcs"][name] = {{"written", true}, {"worst_ratio", worstRatio}, {"worst", worstText},
                                        {"points", log}};
            }
        }
        bench.finish();
        transients += bench.counters().transients;
        cached += bench.counters().cached;

        const auto proofFile = fs::path(modelPath(job)).parent_path() / "proof.json";
        std::ofstream out(proofFile);
        out << record.dump(1) << "\n";
    }
    if (checked == 0 && misses == 0) {
        std::cout << "MISS     nothing was proven\n";
        ++misses;
    }
    std::cout << (misses ? "PROVE FAIL " : "PROVE PASS ") << options.kit << "/" << options.variant << "/"
              << options.corner << ": " << checked << " table lookups compared, " << misses << " misses; "
              << transients << " transients run, " << cached << " answered by the cache\n";
    return misses;
}

}  // namespace adapt::job
