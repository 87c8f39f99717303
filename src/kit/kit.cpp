#include "kit/kit.h"

#include <cstdlib>
#include <filesystem>
#include <toml++/toml.hpp>

namespace adapt::kit {

namespace fs = std::filesystem;

std::string expand(const std::string& path) {
    std::string out = path;
    for (const char* variable : {"PDK_ROOT", "HOME"}) {
        const std::string key = std::string("$") + variable;
        for (auto at = out.find(key); at != std::string::npos; at = out.find(key)) {
            const char* value = std::getenv(variable);
            if (!value || !*value) {
                if (std::string(variable) != "PDK_ROOT")
                    throw KitError("environment variable " + std::string(variable) + " is not set");
                value = "/opt/pdk";
            }
            out.replace(at, key.size(), value);
        }
    }
    return out;
}

namespace {

std::string need(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) throw KitError(where + ": missing or non-string key '" + key + "'");
    return *value;
}

double needNumber(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) throw KitError(where + ": missing or non-numeric key '" + key + "'");
    return *value;
}

}  // namespace

Kit load(const std::string& root, const std::string& name) {
    const fs::path file = fs::path(root) / "kits" / (name + ".toml");
    if (!fs::exists(file)) {
        std::string known;
        if (fs::is_directory(fs::path(root) / "kits"))
            for (const auto& entry : fs::directory_iterator(fs::path(root) / "kits"))
                if (entry.path().extension() == ".toml")
                    known += (known.empty() ? "" : ", ") + entry.path().stem().string();
        throw KitError("unknown kit '" + name + "' (no " + file.string() + "); kits here: " +
                       (known.empty() ? "none" : known));
    }

    toml::table doc;
    try {
        doc = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw KitError(file.string() + ": " + std::string(error.description()));
    }
    const std::string where = file.string();

    Kit kit;
    kit.name = need(doc, "name", where);
    if (kit.name != name) throw KitError(where + ": name '" + kit.name + "' differs from the file name");
    kit.libraryPrefix = need(doc, "library_prefix", where);
    kit.netlist = expand(need(doc, "netlist", where));
    kit.lef = expand(need(doc, "lef", where));

    // Model library and sections
    const auto* models = doc["models"].as_table();
    if (!models) throw KitError(where + ": missing [models]");
    kit.modelLibrary = expand(need(*models, "library", where + " [models]"));
    if (const auto* sections = (*models)["sections"].as_table())
        for (const auto& [process, section] : *sections)
            kit.sections[std::string(process.str())] = section.value<std::string>().value_or("");
    if (kit.sections.empty()) throw KitError(where + ": [models] has no sections");
    if (auto init = (*models)["spiceinit"].value<std::string>()) kit.spiceinit = expand(*init);
    if (const auto* search = (*models)["search"].as_array())
        for (const auto& folder : *search) kit.search.push_back(expand(folder.value<std::string>().value_or("")));
    if (const auto* environment = (*models)["environment"].as_table())
        for (const auto& [key, value] : *environment)
            kit.environment[std::string(key.str())] = value.value<std::string>().value_or("");

    // Supply pins
    const auto* supplies = doc["supply"].as_array();
    if (!supplies || supplies->empty()) throw KitError(where + ": no [[supply]]");
    for (const auto& node : *supplies) {
        const auto& table = *node.as_table();
        Supply supply;
        supply.pin = need(table, "pin", where + " [[supply]]");
        const std::string rail = need(table, "rail", where + " [[supply]]");
        if (rail != "vdd" && rail != "gnd") throw KitError(where + ": supply rail '" + rail + "' is neither vdd nor gnd");
        supply.high = rail == "vdd";
        supply.pgType = need(table, "pg_type", where + " [[supply]]");
        supply.relatedBias = table["related_bias"].value<std::string>().value_or("");
        kit.supplies.push_back(supply);
    }

    // Liberty header and shipped files
    const auto* liberty = doc["liberty"].as_table();
    if (!liberty) throw KitError(where + ": missing [liberty]");
    kit.headerLiberty = expand(need(*liberty, "header", where + " [liberty]"));
    kit.pgPins = (*liberty)["pg_pins"].value<bool>().value_or(false);
    if (const auto* shipped = (*liberty)["shipped"].as_table())
        for (const auto& [corner, path] : *shipped)
            kit.shippedLiberty[std::string(corner.str())] = expand(path.value<std::string>().value_or(""));

    // Corner entries
    const auto* corners = doc["corner"].as_array();
    if (!corners || corners->empty()) throw KitError(where + ": no [[corner]]");
    for (const auto& node : *corners) {
        const auto& table = *node.as_table();
        Corner corner;
        corner.name = need(table, "name", where + " [[corner]]");
        corner.process = need(table, "process", where + " [[corner]] " + corner.name);
        corner.vdd = needNumber(table, "vdd", where + " [[corner]] " + corner.name);
        corner.temp = needNumber(table, "temp", where + " [[corner]] " + corner.name);
        corner.group = need(table, "group", where + " [[corner]] " + corner.name);
        if (table.contains("reltol")) {
            corner.reltol = needNumber(table, "reltol", where + " [[corner]] " + corner.name);
            if (!(corner.reltol > 0 && corner.reltol <= 1e-5))
                throw KitError(where + ": corner " + corner.name + " sets reltol " + std::to_string(corner.reltol) +
                               ", which must be above 0 and at most the deck's 1e-5");
        }
        if (!kit.sections.count(corner.process))
            throw KitError(where + ": corner " + corner.name + " names process '" + corner.process +
                           "', which [models] has no section for");
        for (const auto& earlier : kit.corners)
            if (earlier.name == corner.name) throw KitError(where + ": corner " + corner.name + " is given twice");
        kit.corners.push_back(corner);
    }
    return kit;
}

const Corner& Kit::corner(const std::string& cornerName) const {
    for (const auto& corner : corners)
        if (corner.name == cornerName) return corner;
    throw KitError("kit " + name + " has no corner '" + cornerName + "'");
}

const Corner& Kit::anchor() const {
    if (corners.empty()) throw KitError("kit " + name + " has no corner");
    return corners.front();
}

std::string Kit::indexLiberty(const std::string& cornerName) const {
    auto found = shippedLiberty.find(cornerName);
    return found != shippedLiberty.end() ? found->second : headerLiberty;
}

}  // namespace adapt::kit
