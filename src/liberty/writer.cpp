#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

namespace adapt::liberty {

namespace {

const char* const tableOrder[] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

// Ten significant digits without exponents keep the precision of fF loads.
std::string number(double value) {
    if (!std::isfinite(value)) throw std::invalid_argument("cannot write a non-finite number");
    if (value == 0) return "0";

    const int magnitude = static_cast<int>(std::floor(std::log10(std::fabs(value))));
    const int decimals = std::max(0, 9 - magnitude);
    char buffer[400];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    std::string text = buffer;

    if (text.find('.') != std::string::npos) {
        text.erase(text.find_last_not_of('0') + 1);
        if (text.back() == '.') text.pop_back();
    }
    if (text == "-0") text = "0";
    return text;
}

std::string quote(const std::string& text) {
    if (text.find('"') != std::string::npos || text.find('\n') != std::string::npos)
        throw std::invalid_argument("cannot quote '" + text + "' in Liberty");
    return "\"" + text + "\"";
}

std::string templateName(const table::Table& table) {
    return "delay_template_" + std::to_string(table.index1.size()) + "x" +
           std::to_string(table.index2.size());
}

std::string placeholders(std::size_t count) {
    std::string text;
    for (std::size_t i = 1; i <= count; ++i) {
        if (i > 1) text += ", ";
        text += std::to_string(i);
    }
    return text;
}

void checkTable(const table::Table& table, const std::string& where) {
    if (table.index1.empty() || table.index2.empty())
        throw std::invalid_argument(where + " has an empty index");
    if (table.values.rows() != static_cast<Eigen::Index>(table.index1.size()) ||
        table.values.cols() != static_cast<Eigen::Index>(table.index2.size()))
        throw std::invalid_argument(where + " values do not match its index sizes");
    for (const auto* index : {&table.index1, &table.index2})
        for (std::size_t i = 1; i < index->size(); ++i)
            if (!((*index)[i] > (*index)[i - 1]))
                throw std::invalid_argument(where + " has an index that does not increase");
}

class Writer {
public:
    explicit Writer(const Library& library) : library_(library), header_(library.header) {}

    std::string text() {
        checkLibrary();

        out_ << "library (" << quote(library_.name) << ") {\n";
        for (const auto& comment : library_.comments) commentLines(comment);
        out_ << "  delay_model : table_lookup;\n";

        // Library units
        simple(1, "time_unit", quote(header_.timeText));
        simple(1, "voltage_unit", quote(header_.voltageText));
        simple(1, "current_unit", quote(header_.currentText));
        simple(1, "pulling_resistance_unit", quote(header_.resistanceText));
        simple(1, "leakage_power_unit", quote(header_.leakageText));
        out_ << "  capacitive_load_unit (" << header_.capText << ");\n";

        // Threshold percentages
        simple(1, "input_threshold_pct_rise", number(header_.inputRise * 100));
        simple(1, "input_threshold_pct_fall", number(header_.inputFall * 100));
        simple(1, "output_threshold_pct_rise", number(header_.outputRise * 100));
        simple(1, "output_threshold_pct_fall", number(header_.outputFall * 100));
        simple(1, "slew_lower_threshold_pct_rise", number(header_.slewLowerRise * 100));
        simple(1, "slew_upper_threshold_pct_rise", number(header_.slewUpperRise * 100));
        simple(1, "slew_lower_threshold_pct_fall", number(header_.slewLowerFall * 100));
        simple(1, "slew_upper_threshold_pct_fall", number(header_.slewUpperFall * 100));
        simple(1, "slew_derate_from_library", number(header_.slewDerate));

        // Operating corner
        simple(1, "nom_process", number(library_.process));
        simple(1, "nom_temperature", number(library_.temperature));
        simple(1, "nom_voltage", number(header_.voltage(library_.voltage)));
        out_ << "  operating_conditions (" << quote(library_.corner) << ") {\n";
        simple(2, "process", number(library_.process));
        simple(2, "temperature", number(library_.temperature));
        simple(2, "voltage", number(header_.voltage(library_.voltage)));
        out_ << "  }\n";
        simple(1, "default_operating_conditions", quote(library_.corner));
        for (const auto& [supply, volts] : library_.voltageMap)
            out_ << "  voltage_map (" << quote(supply) << ", " << number(header_.voltage(volts)) << ");\n";

        templates();
        for (const auto& cell : library_.cells) writeCell(cell);
        out_ << "}\n";
        return out_.str();
    }

private:
    void checkLibrary() const {
        if (library_.name.empty()) throw std::invalid_argument("library has no name");
        if (library_.corner.empty()) throw std::invalid_argument("library " + library_.name + " has no corner");
        const std::pair<const char*, const std::string*> texts[] = {
            {"time", &header_.timeText},       {"capacitive load", &header_.capText},
            {"voltage", &header_.voltageText}, {"current", &header_.currentText},
            {"leakage", &header_.leakageText}, {"resistance", &header_.resistanceText}};
        for (const auto& [what, text] : texts)
            if (text->empty()) throw std::invalid_argument("library " + library_.name + " has no " + what + " unit");
        if (!(header_.timeUnit > 0 && header_.capUnit > 0 && header_.voltageUnit > 0))
            throw std::invalid_argument("library " + library_.name + " has a zero unit");
    }

    void indent(int level) {
        for (int i = 0; i < level; ++i) out_ << "  ";
    }

    void simple(int level, const std::string& name, const std::string& value) {
        indent(level);
        out_ << name << " : " << value << ";\n";
    }

    void commentLines(const std::string& comment) {
        std::istringstream lines(comment);
        std::string line;
        while (std::getline(lines, line)) {
            // Escape */ in comment text
            for (std::size_t at = line.find("*/"); at != std::string::npos; at = line.find("*/", at))
                line.replace(at, 2, "* /");
            out_ << "  /* " << line << " */\n";
        }
    }

    void templates() {
        std::set<std::pair<std::size_t, std::size_t>> sizes;
        for (const auto& cell : library_.cells)
            for (const auto& pin : cell.pins)
                for (const auto& timing : pin.timing)
                    for (const auto& [type, table] : timing.tables) {
                        checkTable(table, cell.name + "/" + pin.name + " " + type);
                        sizes.insert({table.index1.size(), table.index2.size()});
                    }

        for (const auto& [rows, columns] : sizes) {
            out_ << "  lu_table_template (delay_template_" << rows << "x" << columns << ") {\n";
            simple(2, "variable_1", "input_net_transition");
            simple(2, "variable_2", "total_output_net_capacitance");
            out_ << "    index_1 (\"" << placeholders(rows) << "\");\n";
            out_ << "    index_2 (\"" << placeholders(columns) << "\");\n";
            out_ << "  }\n";
        }
    }

    void capacitances(const Pin& pin) {
        simple(3, "capacitance", number(header_.cap(pin.capacitance)));
        simple(3, "rise_capacitance", number(header_.cap(pin.riseCapacitance)));
        simple(3, "fall_capacitance", number(header_.cap(pin.fallCapacitance)));
    }

    void relatedSupplies(const Pin& pin) {
        if (!pin.relatedPower.empty()) simple(3, "related_power_pin", quote(pin.relatedPower));
        if (!pin.relatedGround.empty()) simple(3, "related_ground_pin", quote(pin.relatedGround));
    }

    void writeCell(const Cell& cell) {
        out_ << "  cell (" << quote(cell.name) << ") {\n";
        simple(2, "area", number(cell.area));

        for (const auto& pg : cell.pgPins) {
            out_ << "    pg_pin (" << quote(pg.name) << ") {\n";
            simple(3, "voltage_name", quote(pg.name));
            simple(3, "pg_type", quote(pg.type));
            if (!pg.relatedBias.empty()) simple(3, "related_bias_pin", quote(pg.relatedBias));
            out_ << "    }\n";
        }

        for (const auto& flop : cell.flops) {
            if (flop.state.empty() || flop.stateNegated.empty() || flop.clockedOn.empty() || flop.nextState.empty())
                throw std::invalid_argument(cell.name + ": an ff group needs its states, clocked_on and next_state");
            out_ << "    ff (" << quote(flop.state) << ", " << quote(flop.stateNegated) << ") {\n";
            simple(3, "clocked_on", quote(flop.clockedOn));
            simple(3, "next_state", quote(flop.nextState));
            if (!flop.clear.empty()) simple(3, "clear", quote(flop.clear));
            out_ << "    }\n";
        }

        for (const auto& pin : cell.pins)
            if (pin.direction == "input") writeInput(pin);
        for (const auto& pin : cell.pins)
            if (pin.direction != "input") writeOutput(cell, pin);
        out_ << "  }\n";
    }

    void writeInput(const Pin& pin) {
        out_ << "    pin (" << quote(pin.name) << ") {\n";
        simple(3, "direction", quote(pin.direction));
        if (pin.clock) simple(3, "clock", "true");
        capacitances(pin);
        relatedSupplies(pin);
        out_ << "    }\n";
    }

    void writeOutput(const Cell& cell, const Pin& pin) {
        if (pin.direction.empty()) throw std::invalid_argument(cell.name + "/" + pin.name + " has no direction");
        out_ << "    pin (" << quote(pin.name) << ") {\n";
        simple(3, "direction", quote(pin.direction));
        if (!pin.function.empty()) simple(3, "function", quote(pin.function));
        if (!pin.threeState.empty()) simple(3, "three_state", quote(pin.threeState));
        if (pin.capacitance > 0) capacitances(pin);
        if (pin.maxCapacitance > 0) simple(3, "max_capacitance", number(header_.cap(pin.maxCapacitance)));
        if (pin.maxTransition > 0) simple(3, "max_transition", number(header_.time(pin.maxTransition)));
        relatedSupplies(pin);
        for (const auto& timing : pin.timing) writeTiming(cell, pin, timing);
        out_ << "    }\n";
    }

    void writeTiming(const Cell& cell, const Pin& pin, const TimingGroup& timing) {
        const std::string where = cell.name + "/" + pin.name + " timing from " + timing.relatedPin;
        if (timing.relatedPin.empty() || timing.type.empty())
            throw std::invalid_argument(where + " has no related pin or timing type");
        for (const auto& entry : timing.tables) {
            bool known = false;
            for (const char* type : tableOrder) known = known || entry.first == type;
            if (!known) throw std::invalid_argument(where + " has an unknown table " + entry.first);
        }

        out_ << "      timing () {\n";
        simple(4, "related_pin", quote(timing.relatedPin));
        if (!timing.sense.empty()) simple(4, "timing_sense", timing.sense);
        simple(4, "timing_type", timing.type);
        if (!timing.when.empty()) simple(4, "when", quote(timing.when));
        if (!timing.sdfCond.empty()) simple(4, "sdf_cond", quote(timing.sdfCond));
        for (const char* type : tableOrder) {
            const auto found = timing.tables.find(type);
            if (found != timing.tables.end()) writeTable(type, found->second);
        }
        out_ << "      }\n";
    }

    void writeTable(const std::string& type, const table::Table& table) {
        const auto list = [](const std::vector<double>& values, auto convert) {
            std::string text;
            for (std::size_t i = 0; i < values.size(); ++i) {
                if (i > 0) text += ", ";
                text += number(convert(values[i]));
            }
            return text;
        };
        const auto time = [this](double seconds) { return header_.time(seconds); };
        const auto cap = [this](double farads) { return header_.cap(farads); };

        out_ << "        " << type << " (" << templateName(table) << ") {\n";
        out_ << "          index_1 (\"" << list(table.index1, time) << "\");\n";
        out_ << "          index_2 (\"" << list(table.index2, cap) << "\");\n";
        out_ << "          values ( \\\n";
        for (Eigen::Index i = 0; i < table.values.rows(); ++i) {
            const Eigen::RowVectorXd row = table.values.row(i);
            out_ << "            \"" << list(std::vector<double>(row.data(), row.data() + row.size()), time)
                 << "\"" << (i + 1 < table.values.rows() ? ", \\\n" : " \\\n");
        }
        out_ << "          );\n";
        out_ << "        }\n";
    }

    const Library& library_;
    const Header& header_;
    std::ostringstream out_;
};

}  // namespace

std::string write(const Library& library) {
    return Writer(library).text();
}

}  // namespace adapt::liberty
