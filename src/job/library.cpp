#include "job/library.h"

#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <algorithm>
#include <sstream>

#include "job/characterise.h"
#include "job/grids.h"
#include "liberty/writer.h"

namespace adapt::job {

namespace fs = std::filesystem;
using nlohmann::json;

std::string libraryPath(const std::string& build, const std::string& kit, const std::string& variant,
                        const std::string& corner) {
    return (fs::path(build) / "lib" / kit / variant / (corner + ".lib")).string();
}

std::string libraryName(const kit::Kit& kit, const std::string& variant, const std::string& corner) {
    return kit.libraryPrefix + "_" + variant + "_" + corner;
}

namespace {

table::Table tableFrom(const json& entry) {
    table::Table table;
    table.index1 = entry.at("slew").get<std::vector<double>>();
    table.index2 = entry.at("load").get<std::vector<double>>();
    const auto& rows = entry.at("values");
    table.values.resize(rows.size(), table.index2.size());
    for (std::size_t i = 0; i < rows.size(); ++i)
        for (std::size_t j = 0; j < table.index2.size(); ++j) table.values(i, j) = rows[i].at(j).get<double>();
    return table;
}

liberty::TimingGroup timingGroup(const json& arc) {
    liberty::TimingGroup group;
    group.relatedPin = arc.at("pin");
    group.sense = arc.at("sense");
    group.type = arc.at("timing_type");
    group.when = arc.at("when");
    group.sdfCond = arc.at("sdf_cond");
    for (const auto& quantity : kQuantities) group.tables[quantity] = tableFrom(arc.at("tables").at(quantity));
    return group;
}

}  // namespace

std::vector<std::string> writeLibrary(const std::string& root, const std::string& build, const std::string& kitName,
                                      const std::string& variant, const std::string& cornerName,
                                      const std::string& rebuiltUnit) {
    const auto kit = kit::load(root, kitName);
    const auto& corner = kit.corner(cornerName);
    const auto cells = kit::loadCells(root, kitName);

    liberty::Library library;
    library.name = libraryName(kit, variant, cornerName);
    library.header = liberty::readHeader(liberty::read(kit.headerLiberty));
    library.corner = cornerName;
    library.voltage = corner.vdd;
    library.temperature = corner.temp;
    for (const auto& supply : kit.supplies) library.voltageMap.push_back({supply.pin, supply.high ? corner.vdd : 0.0});
    library.comments.push_back("Written by adapttables write from ngspice runs on the " + variant + " netlists of " +
                               kit.name + ", process section " + kit.sections.at(corner.process) +
                               "; generated, do not edit.");
    if (corner.temp < -40 || corner.temp > 125)
        library.comments.push_back("The temperature lies outside -40 to 125 C: model extrapolation.");

    std::vector<std::string> leftOut;
    for (const auto& cell : cells) {
        const auto read = readCellModel({root, build, kitName, variant, cornerName, cell.name});
        if (!read.present) {
            leftOut.push_back(cell.name + ": " + read.reason);
            continue;
        }
        const json& model = read.model;
        refuseMergedModel(model, modelPath({root, build, kitName, variant, cornerName, cell.name}), rebuiltUnit);

        liberty::Cell out;
        out.name = cell.name;
        out.area = kit::lefArea(kit.lef, cell.name);
        std::string power, ground;
        for (const auto& supply : kit.supplies) {
            if (supply.pgType == "primary_power") power = supply.pin;
            if (supply.pgType == "primary_ground") ground = supply.pin;
            if (kit.pgPins) out.pgPins.push_back({supply.pin, supply.pgType, supply.relatedBias});
        }

        // Proven arcs
        double slewMax = 0;
        std::map<std::string, std::vector<liberty::TimingGroup>> timing;
        std::map<std::string, double> loadMax;
        for (const char* kind : {"arcs", "defaults"}) {
            for (const auto& arc : model.at(kind)) {
                const std::string label = cell.name + " " + arc.at("name").get<std::string>();
                if (!arc.at("passed").get<bool>()) {
                    leftOut.push_back(label);
                    continue;
                }
                // a unit without side inputs is its own default group, written once
                if (std::string(kind) == "arcs" && arc.at("when").get<std::string>().empty()) continue;
                auto group = timingGroup(arc);
                slewMax = std::max(slewMax, group.tables.at("cell_rise").index1.back());
                auto& limit = loadMax[arc.at("output")];
                limit = std::max(limit, group.tables.at("cell_rise").index2.back());
                timing[arc.at("output")].push_back(std::move(group));
            }
        }
        if (timing.empty()) {
            leftOut.push_back(cell.name + ": no timing group passed its proof");
            continue;
        }

        if (cell.sequential)
            out.flops.push_back({cell.flop.state, cell.flop.stateNegated, cell.flop.clockedOn, cell.flop.nextState,
                                 cell.flop.clear});

        // Input and output pins
        for (const auto& input : cell.inputs) {
            liberty::Pin pin;
            pin.name = input;
            pin.direction = "input";
            pin.clock = cell.sequential && input == cell.flop.clockedOn;
            const auto& charge = model.at("capacitance").at(input);
            pin.riseCapacitance = charge.at("rise");
            pin.fallCapacitance = charge.at("fall");
            pin.capacitance = std::max(pin.riseCapacitance, pin.fallCapacitance);
            pin.maxTransition = slewMax;
            if (kit.pgPins) {
                pin.relatedPower = power;
                pin.relatedGround = ground;
            }
            out.pins.push_back(pin);
        }
        for (const auto& output : cell.outputs) {
            liberty::Pin pin;
            pin.name = output;
            pin.direction = "output";
            pin.function = cell.functions.at(output);
            const auto threeState = cell.threeState.find(output);
            if (threeState != cell.threeState.end()) {
                pin.threeState = threeState->second;
                const auto& charge = model.at("capacitance").at(output);
                pin.riseCapacitance = charge.at("rise");
                pin.fallCapacitance = charge.at("fall");
                pin.capacitance = std::max(pin.riseCapacitance, pin.fallCapacitance);
            }
            pin.maxCapacitance = loadMax[output];
            pin.maxTransition = slewMax;
            if (kit.pgPins) {
                pin.relatedPower = power;
                pin.relatedGround = ground;
            }
            pin.timing = timing[output];
            out.pins.push_back(pin);
        }
        library.cells.push_back(out);
    }

    // Atomic write by rename
    const auto path = libraryPath(build, kitName, variant, cornerName);
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream file(path + ".tmp");
    file << liberty::write(library);
    file.close();
    if (!file) throw std::runtime_error("cannot write " + path + ".tmp");
    fs::rename(path + ".tmp", path);
    return leftOut;
}

std::vector<PendingRow> readPending(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read the pending list " + path);
    std::vector<PendingRow> rows;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        PendingRow row;
        if (!(words >> row.key) || row.key[0] == '#') continue;
        std::getline(words, row.reason);
        const auto start = row.reason.find_first_not_of(" \t");
        row.reason = start == std::string::npos ? "" : row.reason.substr(start);
        if (row.reason.empty()) throw std::runtime_error(path + ": row " + row.key + " has no reason");
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> longestFirst(std::vector<std::pair<std::size_t, std::string>> jobs) {
    std::stable_sort(jobs.begin(), jobs.end(), [](const auto& a, const auto& b) { return a.first > b.first; });
    std::vector<std::string> out;
    for (const auto& job : jobs) out.push_back(job.second);
    return out;
}

namespace {

struct KitCorners {
    std::string name;
    kit::Kit kit;
    std::vector<kit::Cell> cells;
    std::vector<kit::Corner> corners;
};

// Every group takes in the anchor corner, because the later corners start from its models.
// A group is ci, release or all, or KIT/CORNER for one corner of one kit.
std::vector<KitCorners> groupCorners(const std::string& root, const std::string& group) {
    const auto slash = group.find('/');
    const std::string onlyKit = slash == std::string::npos ? "" : group.substr(0, slash);
    const std::string onlyCorner = slash == std::string::npos ? "" : group.substr(slash + 1);
    const bool oneCorner = slash != std::string::npos && !onlyKit.empty() && !onlyCorner.empty();
    if (!oneCorner && group != "ci" && group != "release" && group != "all")
        throw std::runtime_error("unknown corner group '" + group + "' (ci, release, all or KIT/CORNER)");
    std::vector<std::string> names;
    for (const auto& entry : fs::directory_iterator(fs::path(root) / "kits"))
        if (entry.path().extension() == ".toml") names.push_back(entry.path().stem().string());
    std::sort(names.begin(), names.end());
    if (!onlyKit.empty() && std::find(names.begin(), names.end(), onlyKit) == names.end())
        throw std::runtime_error("no kit '" + onlyKit + "' in kits/");

    std::vector<KitCorners> out;
    for (const auto& name : names) {
        if (!onlyKit.empty() && name != onlyKit) continue;
        KitCorners entry{name, kit::load(root, name), kit::loadCells(root, name), {}};
        const auto& anchor = entry.kit.anchor().name;
        if (!onlyCorner.empty()) entry.kit.corner(onlyCorner);   // throws on a corner the kit has not
        for (const auto& corner : entry.kit.corners) {
            const bool chosen = onlyKit.empty() ? group == "all" || corner.group == group : corner.name == onlyCorner;
            if (chosen || corner.name == anchor) entry.corners.push_back(corner);
        }
        out.push_back(std::move(entry));
    }
    return out;
}

std::string characteriseCommand(const Job& job) {
    return "characterise --kit " + job.kit + " --variant " + job.variant + " --corner " + job.corner + " --cell " +
           job.cell;
}

}  // namespace

std::vector<std::string> jobCommands(const std::string& root, const std::string& build, const std::string& group,
                                     const std::string& list) {
    if (list != "anchor" && list != "later")
        throw std::runtime_error("unknown job list '" + list + "' (anchor or later)");
    const bool anchors = list == "anchor";
    std::vector<std::string> lines;
    for (const auto& entry : groupCorners(root, group))
        for (const auto& corner : entry.corners) {
            if ((corner.name == entry.kit.anchor().name) != anchors) continue;
            for (const auto& cell : entry.cells)
                lines.push_back("adapttables --build " + build + " " +
                                characteriseCommand({root, build, entry.name, "plain", corner.name, cell.name}));
        }
    return lines;
}

std::vector<std::string> jobList(const std::string& root, const std::string& build, const std::string& group,
                                 bool makeRules) {
    if (!makeRules) {
        std::vector<std::string> lines{"# anchor corners, sampled cold; run these first"};
        for (const auto& line : jobCommands(root, build, group, "anchor")) lines.push_back(line);
        lines.push_back("# later corners, each after its cell's anchor model");
        for (const auto& line : jobCommands(root, build, group, "later")) lines.push_back(line);
        return lines;
    }

    std::vector<std::string> lines;
    std::vector<std::pair<std::size_t, std::string>> anchorModels, laterModels;
    const std::string variant = "plain";
    for (const auto& entry : groupCorners(root, group)) {
        const auto& kitName = entry.name;
        const auto& anchor = entry.kit.anchor().name;
        for (const auto& corner : entry.corners) {
            const bool atAnchor = corner.name == anchor;
            std::string models;
            for (const auto& cell : entry.cells) {
                const Job job{root, build, kitName, variant, corner.name, cell.name};
                const auto done = donePath(job);
                const auto log = (fs::path(done).parent_path() / "characterise.log").string();
                models += " " + done;
                (atAnchor ? anchorModels : laterModels).emplace_back(cellUnits(cell).size(), done);

                // The job writes job.done last, after its model or its failure record, so a
                // recorded failure is run again only when an input changes or the record goes.
                // A later corner reads its prior from the anchor model.
                std::string rule = done + ": $(ADAPT) $(MODEL_INPUTS)";
                if (!atAnchor) rule += " " + donePath({root, build, kitName, variant, anchor, cell.name});
                rule += " $(if $(wildcard " + modelPath(job) + " " + failurePath(job) + "),,FORCE)";
                lines.push_back(rule);
                lines.push_back("\t@mkdir -p $(dir $@)");
                // A job that recorded its failure leaves the cell out, and the rest of the corner goes on.
                lines.push_back("\t$(ADAPT) --build " + build + " " + characteriseCommand(job) + " > " + log +
                                " 2>&1 || { tail -n 20 " + log + "; test -f " + failurePath(job) + "; }");
            }
            const auto library = libraryPath(build, kitName, variant, corner.name);
            lines.push_back(library + ":" + models + " $(ADAPT)");
            lines.push_back("\t$(ADAPT) --build " + build + " write --kit " + kitName + " --variant " + variant +
                            " --corner " + corner.name);
            lines.push_back("LIBRARIES += " + library);
            lines.push_back("PROVE += prove/" + kitName + "/" + variant + "/" + corner.name);

            // Dense truth grids
            bool anyGrid = false;
            for (const auto& cell : entry.cells) {
                if (std::find(cell.gridCorners.begin(), cell.gridCorners.end(), corner.name) == cell.gridCorners.end())
                    continue;
                anyGrid = true;
                for (const auto& unit : gridUnits(cell)) {
                    const auto target = "grid/" + kitName + "/" + variant + "/" + corner.name + "/" + cell.name + "/" +
                                        unitSlug(unit.label());
                    lines.push_back(target + ": $(ADAPT)");
                    lines.push_back("\t$(ADAPT) --build " + build + " grid --kit " + kitName + " --variant " + variant +
                                    " --corner " + corner.name + " --cell " + cell.name + " --unit '" + unit.label() +
                                    "'");
                    lines.push_back("GRIDS += " + target);
                }
            }
            if (anyGrid) lines.push_back("CHECK_GRIDS += check-grids/" + kitName + "/" + variant + "/" + corner.name);
        }
    }

    // Anchors first, each list most units first
    for (const auto& models : {anchorModels, laterModels})
        for (const auto& model : longestFirst(models)) lines.push_back("MODELS += " + model);
    return lines;
}

}  // namespace adapt::job
