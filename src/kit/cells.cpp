#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <toml++/toml.hpp>

#include "kit/kit.h"
#include "logic/expr.h"

namespace adapt::kit {

namespace fs = std::filesystem;

namespace {

std::vector<std::string> strings(const toml::node_view<const toml::node>& node, const std::string& where) {
    std::vector<std::string> out;
    const auto* array = node.as_array();
    if (!array) throw KitError(where + " is missing or not a list");
    for (const auto& item : *array) {
        auto text = item.value<std::string>();
        if (!text) throw KitError(where + " holds a non-string");
        out.push_back(*text);
    }
    return out;
}

bool isInput(const Cell& cell, const std::string& name) {
    return std::find(cell.inputs.begin(), cell.inputs.end(), name) != cell.inputs.end();
}

// An expression of the cell's inputs alone
std::string inputExpression(const toml::table& group, const char* key, const Cell& cell, const std::string& where,
                            bool required) {
    auto text = group[key].value<std::string>();
    if (!text) {
        if (required || group.contains(key)) throw KitError(where + ": ff needs " + key + " as a string");
        return "";
    }
    for (const auto& variable : logic::Expr::parse(*text).variables())
        if (!isInput(cell, variable))
            throw KitError(where + ": ff " + key + " reads '" + variable + "', not an input");
    return *text;
}

Flop readFlop(const toml::table& table, const Cell& cell, const std::string& where) {
    const auto* group = table["ff"].as_table();
    if (!group) throw KitError(where + ": ff is not a table");
    for (const auto& [key, value] : *group) {
        const std::string name(key.str());
        if (name != "clocked_on" && name != "next_state" && name != "clear")
            throw KitError(where + ": ff has no key " + name + " (clocked_on, next_state, clear)");
    }
    Flop flop;
    flop.clockedOn = inputExpression(*group, "clocked_on", cell, where, true);
    if (!isInput(cell, flop.clockedOn)) throw KitError(where + ": ff clocked_on must name one input pin");
    flop.nextState = inputExpression(*group, "next_state", cell, where, true);
    flop.clear = inputExpression(*group, "clear", cell, where, false);

    for (const char* key : {"master_nodes", "slave_nodes"}) {
        const auto* nodes = table[key].as_table();
        if (!nodes)
            throw KitError(where + ": a flip-flop needs " + key + ", its latch nodes at " + flop.state + " and " +
                           flop.stateNegated);
        for (const auto& [name, value] : *nodes)
            if (name.str() != flop.state && name.str() != flop.stateNegated)
                throw KitError(where + ": " + key + " names '" + std::string(name.str()) + "', not " + flop.state +
                               " or " + flop.stateNegated);
        auto& latch = std::string(key) == "master_nodes" ? flop.master : flop.slave;
        for (auto [name, node] : {std::pair{flop.state, &latch.state}, std::pair{flop.stateNegated, &latch.negated}}) {
            auto text = (*nodes)[name].value<std::string>();
            if (!text || text->empty()) throw KitError(where + ": " + key + " needs a node name for " + name);
            *node = *text;
        }
    }
    return flop;
}

}  // namespace

std::vector<Cell> loadCells(const std::string& root, const std::string& kitName) {
    const fs::path file = fs::path(root) / "cells" / (kitName + ".toml");
    if (!fs::exists(file)) throw KitError("no cell descriptions for kit '" + kitName + "' (" + file.string() + ")");
    toml::table doc;
    try {
        doc = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw KitError(file.string() + ": " + std::string(error.description()));
    }

    std::vector<Cell> cells;
    const auto* list = doc["cell"].as_array();
    if (!list) throw KitError(file.string() + ": no [[cell]]");
    for (const auto& node : *list) {
        const toml::table& table = *node.as_table();
        Cell cell;
        auto name = table["name"].value<std::string>();
        if (!name) throw KitError(file.string() + ": a cell without a name");
        cell.name = *name;
        const std::string where = file.string() + " " + cell.name;
        const toml::node_view<const toml::node> view{node};
        cell.inputs = strings(view["inputs"], where + " inputs");
        cell.outputs = strings(view["outputs"], where + " outputs");
        if (table.contains("ff")) {
            cell.sequential = true;
            cell.flop = readFlop(table, cell, where);
        }
        const auto* functions = table["function"].as_table();
        if (!functions) throw KitError(where + ": no function table");
        for (const auto& output : cell.outputs) {
            auto text = (*functions)[output].value<std::string>();
            if (!text) throw KitError(where + ": no function for output " + output);
            const auto expr = logic::Expr::parse(*text);
            for (const auto& variable : expr.variables()) {
                const bool state = cell.sequential &&
                                   (variable == cell.flop.state || variable == cell.flop.stateNegated);
                if (!state && std::find(cell.inputs.begin(), cell.inputs.end(), variable) == cell.inputs.end())
                    throw KitError(where + ": function of " + output + " reads '" + variable +
                                   "', neither an input nor a state of its ff group");
            }
            cell.functions[output] = *text;
        }
        if (const auto* states = table["three_state"].as_table()) {
            for (const auto& [key, value] : *states) {
                const std::string output(key.str());
                if (std::find(cell.outputs.begin(), cell.outputs.end(), output) == cell.outputs.end())
                    throw KitError(where + ": three_state names '" + output + "', not an output");
                auto text = value.value<std::string>();
                if (!text) throw KitError(where + ": three_state of " + output + " is not a string");
                const auto variables = logic::Expr::parse(*text).variables();
                if (variables.size() != 1 ||
                    std::find(cell.inputs.begin(), cell.inputs.end(), variables[0]) == cell.inputs.end())
                    throw KitError(where + ": three_state of " + output + " must read one input, not \"" + *text + "\"");
                cell.threeState[output] = *text;
            }
        } else if (table.contains("three_state")) {
            throw KitError(where + ": three_state is not a table of outputs");
        }
        if (table.contains("reltol")) {
            const auto reltol = table["reltol"].value<double>();
            if (!reltol || !(*reltol > 0 && *reltol <= 1e-5))
                throw KitError(where + ": reltol must be a number above 0 and at most 1e-5");
            cell.reltol = *reltol;
        }
        if (table.contains("left_out"))
            throw KitError(where + ": left_out is gone; a cell is left out only by its own measured miss");
        if (table.contains("grids")) cell.gridCorners = strings(view["grids"], where + " grids");
        const std::string units = table["grid_units"].value<std::string>().value_or("first_per_pin");
        if (units != "every" && units != "first_per_pin")
            throw KitError(where + ": grid_units is '" + units + "', not every or first_per_pin");
        cell.gridEveryUnit = units == "every";
        if (const auto* loads = table["extra_loads_ff"].as_array())
            for (const auto& load : *loads) cell.extraLoads.push_back(load.value<double>().value_or(0) * 1e-15);
        cells.push_back(cell);
    }
    return cells;
}

const Cell& findCell(const std::vector<Cell>& cells, const std::string& name) {
    for (const auto& cell : cells)
        if (cell.name == name) return cell;
    throw KitError("no cell '" + name + "' in the cell descriptions");
}

std::vector<std::string> subcircuitPorts(const std::string& netlist, const std::string& cell) {
    std::ifstream in(netlist);
    if (!in) throw KitError("cannot read netlist " + netlist);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        for (auto& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (keyword != ".subckt" || name != cell) continue;
        std::vector<std::string> ports;
        std::string port;
        while (words >> port) {
            if (port.find('=') != std::string::npos) break;
            ports.push_back(port);
        }
        // continuation lines
        while (in.peek() == '+' && std::getline(in, line)) {
            std::istringstream more(line.substr(1));
            while (more >> port && port.find('=') == std::string::npos) ports.push_back(port);
        }
        return ports;
    }
    throw KitError("netlist " + netlist + " has no subcircuit " + cell);
}

double lefArea(const std::string& lef, const std::string& cell) {
    std::ifstream in(lef);
    if (!in) throw KitError("cannot read LEF " + lef);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "MACRO") inside = second == cell;
        if (inside && first == "SIZE") {
            double width = 0, height = 0;
            std::string by;
            std::istringstream size(line);
            size >> first >> width >> by >> height;
            if (by != "BY" || width <= 0 || height <= 0) throw KitError("LEF " + lef + ": garbled SIZE of " + cell);
            return width * height;
        }
    }
    throw KitError("LEF " + lef + " has no SIZE for " + cell);
}

}  // namespace adapt::kit
