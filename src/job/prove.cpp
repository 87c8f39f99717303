#include "job/prove.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>

#include "job/characterise.h"
#include "job/library.h"
#include "job/proof.h"
#include "liberty/header.h"
#include "liberty/parser.h"
#include "spice/deck.h"

namespace adapt::job {

namespace fs = std::filesystem;
using nlohmann::json;

const liberty::Group* findTiming(const liberty::Group& cell, const std::string& output, const std::string& pin,
                                 const std::string& type, const std::string& sense, const std::string& when) {
    const auto* pinGroup = cell.child("pin", output);
    if (!pinGroup) return nullptr;
    for (const auto* timing : pinGroup->children("timing")) {
        const auto* related = timing->attribute("related_pin");
        const auto* timingSense = timing->attribute("timing_sense");
        const auto* condition = timing->attribute("when");
        const auto* timingType = timing->attribute("timing_type");
        const std::string typeText =
            timingType && !timingType->values.empty() ? timingType->values[0] : "combinational";
        if (typeText != type) continue;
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

// Worst quantity, described
std::string entryError(const json& entry) {
    const auto worst = entryWorst(entry);
    return worst.quantity + " " + describeError(worst.table, worst.direct, entry.at("slew"), entry.at("load"));
}

std::string quantityError(const QuantityProof& proof, const Point& point) {
    return proof.quantity + " " + describeError(proof.table, proof.direct, point.slew, point.load);
}

liberty::Group readLibrary(const std::string& file) {
    auto library = liberty::read(file);
    if (library.type != "library") throw liberty::ParseError(file + ": no library group");
    return library;
}

struct CellRun {
    const kit::Cell& cell;
    const json& model;
    Bench& bench;
    model::Domain domain;
    std::map<std::string, bool> calibrated;
};

class Prover {
public:
    explicit Prover(const ProveOptions& options)
        : options_(options),
          kit_(kit::load(options.root, options.kit)),
          corner_(kit_.corner(options.corner)),
          libraryFile_(options.library.empty()
                           ? libraryPath(options.build, options.kit, options.variant, options.corner)
                           : options.library),
          library_(readLibrary(libraryFile_)),
          header_(liberty::readHeader(library_)),
          pending_(readPending((fs::path(options.root) / options.pending).string())) {}

    void proveCell(const kit::Cell& cell) {
        const Job job{options_.root, options_.build, options_.kit, options_.variant, options_.corner, cell.name};
        const auto read = readCellModel(job);
        if (!read.present) {
            unwrittenCell(cell, read.reason);
            return;
        }
        const json& model = read.model;
        refuseMergedModel(model, modelPath(job), options_.rebuiltUnit);
        const auto* cellGroup = library_.child("cell", cell.name);

        const auto& span = model.at("domain");
        const model::Domain domain{span.at("slew").at(0), span.at("slew").at(1), span.at("load").at(0),
                                   span.at("load").at(1)};
        Bench bench(options_.root, options_.build, kit_, options_.variant, corner_, cell, "prove");
        CellRun run{cell, model, bench, domain, {}};
        json record;
        record["library"] = proofLibraryPath(libraryFile_, options_.build);

        for (const char* kind : {"arcs", "defaults"})
            for (const auto& arc : model.at(kind)) {
                const std::string name = arc.at("name");
                const auto* timing = cellGroup ? findTiming(*cellGroup, arc.at("output"), arc.at("pin"),
                                                            arc.at("timing_type"), arc.at("sense"), arc.at("when"))
                                               : nullptr;
                record["arcs"][name] = timing ? proveArc(run, name, arc, *timing) : unwrittenArc(cell, name, arc);
            }
        bench.finish();
        transients_ += bench.counters().transients;
        cached_ += bench.counters().cached;

        const auto proofFile = fs::path(modelPath(job)).parent_path() / "proof.json";
        std::ofstream out(proofFile);
        out << record.dump(1) << "\n";
        if (!out) throw std::runtime_error("cannot write " + proofFile.string());
    }

    int finish() {
        if (checked_ == 0 && misses_ == 0) {
            std::cout << "MISS     nothing was proven\n";
            ++misses_;
        }
        std::cout << (misses_ ? "PROVE FAIL " : "PROVE PASS ") << options_.kit << "/" << options_.variant << "/"
                  << options_.corner << ": " << checked_ << " table lookups compared, " << misses_ << " misses; "
                  << transients_ << " transients run, " << cached_ << " answered by the cache\n";
        return misses_;
    }

private:
    bool listed(const std::string& key, const std::string& error) const {
        for (const auto& row : pending_)
            if (row.key == key && row.reason.find(error) != std::string::npos) return true;
        return false;
    }

    // a cell whose job failed or whose model cannot be read
    void unwrittenCell(const kit::Cell& cell, const std::string& reason) {
        const std::string key =
            "prove:" + options_.kit + "/" + options_.variant + "/" + options_.corner + "/" + cell.name;
        if (listed(key, reason)) {
            std::cout << "pending  " << cell.name << ": left out, listed with " << reason << "\n";
            return;
        }
        ++misses_;
        std::cout << "MISS     " << cell.name << ": left out of the library and not listed in signoff/pending with "
                  << "its reason: " << reason << "\n";
    }

    json unwrittenArc(const kit::Cell& cell, const std::string& name, const json& arc) {
        const std::string key = "prove:" + options_.kit + "/" + options_.variant + "/" + options_.corner + "/" +
                                cell.name + "/" + name;
        const std::string error =
            arc.at("worst").is_null() ? arc.at("reason").get<std::string>() : entryError(arc.at("worst"));
        if (listed(key, error)) {
            std::cout << "pending  " << cell.name << " " << name << ": not written, listed with " << error << "\n";
            return {{"written", false}, {"listed", true}, {"error", error}};
        }

        ++misses_;
        std::cout << "MISS     " << cell.name << " " << name
                  << ": not in the library and not listed in signoff/pending with its error; the job's "
                     "worst proof point: "
                  << error << " (" << arc.at("reason").get<std::string>() << ")\n";
        if (!arc.at("proof").empty())
            for (const auto& entry : arc.at("proof").back().at("points"))
                if (entry.at("worst_ratio").get<double>() > 1.0)
                    std::cout << "         missed in the job's last proof round: " << entryError(entry) << "\n";
        return {{"written", false}, {"listed", false}, {"error", error}};
    }

    std::map<std::string, table::Table> readTables(const liberty::Group& timing, const std::string& arcName) const {
        std::map<std::string, table::Table> tables;
        for (const auto& quantity : kQuantities) {
            const auto groups = timing.children(quantity);
            if (groups.empty()) throw liberty::ParseError(arcName + ": no " + quantity + " table");
            tables[quantity] = liberty::readTable(*groups[0], header_, true);
        }
        return tables;
    }

    static std::vector<Point> lastRoundPoints(const json& arc, const std::string& arcName) {
        const auto& rounds = arc.at("proof");
        if (rounds.empty()) throw std::runtime_error(arcName + ": the job recorded no proof");
        std::vector<Point> points;
        for (const auto& point : rounds.back().at("points")) points.push_back({point.at("slew"), point.at("load")});
        return points;
    }

    std::vector<Values> directValues(CellRun& run, const json& arc, const std::vector<Point>& points) {
        std::vector<Unit> states;
        for (const auto& state : arc.at("states")) states.push_back(findUnit(run.cell, state.get<std::string>()));
        const MeasureState measure = [&run](const Unit& unit, const std::vector<Point>& at) {
            if (!run.calibrated[unit.label()]) {
                run.bench.calibrate(unit, run.domain.slewMax, run.domain.loadMax);
                run.calibrated[unit.label()] = true;
            }
            return run.bench.measure(unit, at);
        };
        return slowestDirect(states, points, measure);
    }

    json proveArc(CellRun& run, const std::string& name, const json& arc, const liberty::Group& timing) {
        const std::string arcName = run.cell.name + " " + name;
        const auto tables = readTables(timing, arcName);
        const auto points = lastRoundPoints(arc, arcName);

        // Proof points off samples
        const auto onSample = proofOnSample(run.model, arc);
        if (!onSample.empty()) {
            ++misses_;
            std::cout << "MISS     " << arcName << ": " << onSample << "\n";
        }

        const auto proof = compareTables(tables, points, directValues(run, arc, points));
        const auto& kinds = arc.at("proof").back().at("points");
        json log = json::array();
        for (std::size_t i = 0; i < points.size(); ++i)
            for (const auto& quantity : proof.points[i].quantities) {
                log.push_back({{"quantity", quantity.quantity},
                               {"slew", points[i].slew},
                               {"load", points[i].load},
                               {"kind", kinds[i].at("kind")},
                               {"table", quantity.table},
                               {"direct", quantity.direct},
                               {"ratio", quantity.ratio}});
                ++checked_;
                if (missed(quantity.ratio)) {
                    ++misses_;
                    std::cout << "MISS     " << arcName << ": " << quantityError(quantity, points[i]) << "\n";
                }
            }

        const auto& worstEntry = proof.points[proof.worst];
        const auto& worst = worstEntry.quantities[worstEntry.worstQuantity];
        const auto worstText = quantityError(worst, points[proof.worst]);
        std::cout << "proven   " << arcName << ": " << points.size() << " points, worst " << worstText << "\n";
        return {{"written", true}, {"worst_ratio", worst.ratio}, {"worst", worstText}, {"points", log}};
    }

    const ProveOptions& options_;
    const kit::Kit kit_;
    const kit::Corner& corner_;
    const std::string libraryFile_;
    const liberty::Group library_;
    const liberty::Header header_;
    const std::vector<PendingRow> pending_;
    int misses_ = 0;
    int checked_ = 0;
    int transients_ = 0;
    int cached_ = 0;
};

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

std::string proofLibraryPath(const std::string& library, const std::string& build) {
    const auto absolute = fs::absolute(library).lexically_normal();
    const auto relative = absolute.lexically_relative(fs::absolute(build).lexically_normal());
    if (relative.empty() || *relative.begin() == "." || *relative.begin() == "..") return absolute.string();
    return relative.string();
}

int prove(const ProveOptions& options) {
    Prover prover(options);
    const auto cells = kit::loadCells(options.root, options.kit);
    const auto& only = options.cells;
    for (const auto& cell : cells)
        if (only.empty() || std::find(only.begin(), only.end(), cell.name) != only.end()) prover.proveCell(cell);
    return prover.finish();
}

}  // namespace adapt::job
