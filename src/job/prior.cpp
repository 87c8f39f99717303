#include "job/prior.h"

#include <array>
#include <filesystem>
#include <fstream>
#include <memory>
#include <stdexcept>

namespace adapt::job {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string text(const json& object, const char* key) {
    if (!object.is_object() || !object.contains(key) || !object[key].is_string())
        throw std::runtime_error(std::string("no name ") + key);
    return object[key].get<std::string>();
}

std::array<double, 2> range(const json& domain, const char* key) {
    if (!domain.is_object() || !domain.contains(key) || !domain[key].is_array() || domain[key].size() != 2 ||
        !domain[key][0].is_number() || !domain[key][1].is_number())
        throw std::runtime_error(std::string("no domain range ") + key);
    return {domain[key][0].get<double>(), domain[key][1].get<double>()};
}

// Anchor models are cold, so none names a prior.
UnitMeans readMeans(const json& model, const model::Domain& domain) {
    if (!model.contains("arcs") || !model["arcs"].is_array() || model["arcs"].empty())
        throw std::runtime_error("no arcs");
    const auto noPrior = [](const std::string& source) -> model::MeanFunction {
        throw std::runtime_error("an anchor model takes no prior, and this one names " + source);
    };
    UnitMeans means;
    for (const auto& arc : model["arcs"]) {
        const auto name = text(arc, "name");
        if (!arc.contains("models") || !arc["models"].is_object())
            throw std::runtime_error("arc " + name + " has no models");
        for (const auto& quantity : kQuantities) {
            if (!arc["models"].contains(quantity)) throw std::runtime_error("arc " + name + " has no model of " + quantity);
            std::shared_ptr<const model::Surrogate> built = model::readSurrogate(arc["models"][quantity], domain, noPrior);
            means[name][quantity] = [built](double slew, double load) { return built->predict(slew, load); };
        }
    }
    return means;
}

}  // namespace

std::string anchorPath(const Job& job, const kit::Kit& kit) {
    Job anchor = job;
    anchor.variant = "plain";
    anchor.corner = kit.anchor().name;
    return modelPath(anchor);
}

AnchorModel readAnchor(const std::string& path, const std::string& kit, const std::string& cell,
                       const std::string& corner) {
    if (!fs::exists(path))
        throw std::runtime_error("anchor model " + path + " is missing; the anchor job of " + cell + " must run first");
    try {
        std::ifstream file(path);
        if (!file) throw std::runtime_error("cannot be opened");
        const json model = json::parse(file);
        if (text(model, "kit") != kit || text(model, "cell") != cell || text(model, "corner") != corner ||
            text(model, "variant") != "plain")
            throw std::runtime_error("is not of kit " + kit + ", cell " + cell + ", corner " + corner +
                                     " on the plain netlist");
        if (!model.contains("domain")) throw std::runtime_error("no domain");
        const auto slew = range(model["domain"], "slew");
        const auto load = range(model["domain"], "load");

        AnchorModel out;
        out.path = path;
        out.corner = corner;
        out.means = readMeans(model, {slew[0], slew[1], load[0], load[1]});
        return out;
    } catch (const std::exception& error) {
        throw std::runtime_error("anchor model " + path + " is unreadable: " + error.what());
    }
}

std::optional<AnchorModel> jobAnchor(const Job& job, const kit::Kit& kit, const kit::Cell& cell) {
    if (job.variant == "plain" && job.corner == kit.anchor().name) return std::nullopt;
    auto anchor = readAnchor(anchorPath(job, kit), job.kit, job.cell, kit.anchor().name);
    for (const auto& unit : cellUnits(cell))
        if (!anchor.means.count(unit.label()))
            throw std::runtime_error("anchor model " + anchor.path + " has no arc " + unit.label());
    return anchor;
}

std::string anchorSource(const std::string& corner, const std::string& unit) {
    return "anchor " + corner + " " + unit;
}

}  // namespace adapt::job
