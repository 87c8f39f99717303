#include "liberty/header.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace adapt::liberty {

namespace {

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return {};
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

// Scale and unit suffix
struct UnitParts {
    double scale = 0;
    std::string suffix;
};

UnitParts splitUnit(const std::string& text) {
    std::string body = trim(text);
    if (body.size() >= 2 && body.front() == '(' && body.back() == ')')
        body = trim(body.substr(1, body.size() - 2));

    const char* start = body.c_str();
    char* end = nullptr;
    const double scale = std::strtod(start, &end);
    if (end == start || !std::isfinite(scale) || scale <= 0 ||
        std::string(start, static_cast<const char*>(end)).find_first_not_of("0123456789+-.eE") != std::string::npos)
        throw ParseError("unit '" + text + "' has no positive leading number");

    std::string suffix = trim(std::string(end));
    if (!suffix.empty() && suffix.front() == ',') suffix = trim(suffix.substr(1));
    if (suffix.size() >= 2 && suffix.front() == '"' && suffix.back() == '"')
        suffix = suffix.substr(1, suffix.size() - 2);
    return {scale, suffix};
}

double prefixValue(const std::string& prefix) {
    if (prefix.empty()) return 1;
    if (prefix.size() != 1) return 0;
    switch (prefix.front()) {
        case 'f': return 1e-15;
        case 'p': return 1e-12;
        case 'n': return 1e-9;
        case 'u': return 1e-6;
        case 'm': return 1e-3;
        case 'k': return 1e3;
        case 'M': return 1e6;
        default: return 0;
    }
}

std::string formatScale(double scale) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.10g", scale);
    return buffer;
}

struct UnitText {
    double value = 0;
    std::string text;
};

UnitText readUnit(const Group& library, const std::string& attributeName, const std::string& baseUnit) {
    try {
        const UnitParts parts = splitUnit(library.value(attributeName));
        UnitText unit;
        unit.value = unitValue(formatScale(parts.scale) + parts.suffix, baseUnit);
        unit.text = formatScale(parts.scale) + parts.suffix;
        return unit;
    } catch (const ParseError& error) {
        throw ParseError("library attribute " + attributeName + ": " + error.what());
    }
}

UnitText readCapUnit(const Group& library) {
    const std::string attributeName = "capacitive_load_unit";
    try {
        const Attribute* attribute = library.attribute(attributeName);
        if (!attribute) throw ParseError("missing");
        if (!attribute->complex || attribute->values.size() != 2)
            throw ParseError("expected two values, (1, pf) for example");
        const UnitParts parts = splitUnit(attribute->values[0]);
        if (!parts.suffix.empty()) throw ParseError("'" + attribute->values[0] + "' is not a number");

        std::string suffix = trim(attribute->values[1]);
        for (char& c : suffix) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        UnitText unit;
        unit.value = unitValue(formatScale(parts.scale) + suffix, "F");
        unit.text = formatScale(parts.scale) + "," + suffix;
        return unit;
    } catch (const ParseError& error) {
        throw ParseError("library attribute " + attributeName + ": " + error.what());
    }
}

double readNumber(const Group& library, const std::string& attributeName) {
    try {
        const std::vector<double> values = numbers(library.value(attributeName));
        if (values.size() != 1) throw ParseError("expected one number");
        return values.front();
    } catch (const ParseError& error) {
        throw ParseError("library attribute " + attributeName + ": " + error.what());
    }
}

double readPercent(const Group& library, const std::string& attributeName) {
    const double percent = readNumber(library, attributeName);
    if (percent < 0 || percent > 100)
        throw ParseError("library attribute " + attributeName + " lies outside 0 to 100");
    return percent / 100;
}

std::vector<double> indexValues(const Attribute& attribute) {
    std::string joined;
    for (const auto& value : attribute.values) joined += value + ",";
    if (!joined.empty()) joined.pop_back();
    return numbers(joined);
}

void requireIncreasing(const std::vector<double>& index, const std::string& what) {
    for (std::size_t i = 1; i < index.size(); ++i)
        if (!(index[i] > index[i - 1])) throw ParseError(what + " is not strictly increasing");
}

bool isDelayTable(const std::string& type) {
    return type == "cell_rise" || type == "cell_fall" || type == "rise_transition" ||
           type == "fall_transition";
}

const Group* firstDelayTable(const Group& cell) {
    std::vector<const Group*> pins = cell.children("pin");
    for (const char* busType : {"bus", "bundle"})
        for (const Group* bus : cell.children(busType))
            for (const Group* pin : bus->children("pin")) pins.push_back(pin);

    for (const Group* pin : pins)
        for (const Group* timing : pin->children("timing"))
            for (const auto& table : timing->groups)
                if (isDelayTable(table.type)) return &table;
    return nullptr;
}

}  // namespace

double unitValue(const std::string& text, const std::string& baseUnit) {
    const UnitParts parts = splitUnit(text);
    std::string suffix = parts.suffix;
    const auto comma = suffix.find(',');
    if (comma != std::string::npos) throw ParseError("unit '" + text + "' is garbled");

    std::string unit = baseUnit;
    if (baseUnit == "F" && !suffix.empty() && suffix.back() == 'f') unit = "f";
    if (baseUnit != "s" && baseUnit != "F" && baseUnit != "V" && baseUnit != "A" &&
        baseUnit != "W" && baseUnit != "ohm")
        throw ParseError("unknown base unit '" + baseUnit + "'");
    if (suffix.size() < unit.size() || suffix.compare(suffix.size() - unit.size(), unit.size(), unit) != 0)
        throw ParseError("unit '" + text + "' is not in " + baseUnit);

    const std::string prefix = suffix.substr(0, suffix.size() - unit.size());
    const double factor = prefixValue(prefix);
    if (factor == 0) throw ParseError("unit '" + text + "' has an unknown prefix");
    return parts.scale * factor;
}

double Header::rampForSlew(double slew, bool rising) const {
    const double lower = rising ? slewLowerRise : slewLowerFall;
    const double upper = rising ? slewUpperRise : slewUpperFall;
    return slew * slewDerate / (upper - lower);
}

double Header::slewFromThresholdTime(double seconds, bool) const {
    return seconds / slewDerate;
}

Header readHeader(const Group& library) {
    Header header;

    // Library units
    const UnitText time = readUnit(library, "time_unit", "s");
    const UnitText cap = readCapUnit(library);
    const UnitText voltage = readUnit(library, "voltage_unit", "V");
    const UnitText current = readUnit(library, "current_unit", "A");
    const UnitText leakage = readUnit(library, "leakage_power_unit", "W");
    const UnitText resistance = readUnit(library, "pulling_resistance_unit", "ohm");
    header.timeUnit = time.value;
    header.capUnit = cap.value;
    header.voltageUnit = voltage.value;
    header.currentUnit = current.value;
    header.leakageUnit = leakage.value;
    header.resistanceUnit = resistance.value;
    header.timeText = time.text;
    header.capText = cap.text;
    header.voltageText = voltage.text;
    header.currentText = current.text;
    header.leakageText = leakage.text;
    header.resistanceText = resistance.text;

    // Threshold percentages
    header.inputRise = readPercent(library, "input_threshold_pct_rise");
    header.inputFall = readPercent(library, "input_threshold_pct_fall");
    header.outputRise = readPercent(library, "output_threshold_pct_rise");
    header.outputFall = readPercent(library, "output_threshold_pct_fall");
    header.slewLowerRise = readPercent(library, "slew_lower_threshold_pct_rise");
    header.slewUpperRise = readPercent(library, "slew_upper_threshold_pct_rise");
    header.slewLowerFall = readPercent(library, "slew_lower_threshold_pct_fall");
    header.slewUpperFall = readPercent(library, "slew_upper_threshold_pct_fall");
    if (!(header.slewUpperRise > header.slewLowerRise))
        throw ParseError("library attribute slew_upper_threshold_pct_rise is not above the lower one");
    if (!(header.slewUpperFall > header.slewLowerFall))
        throw ParseError("library attribute slew_upper_threshold_pct_fall is not above the lower one");

    // derate in (0, 1]
    header.slewDerate = readNumber(library, "slew_derate_from_library");
    if (!(header.slewDerate > 0 && header.slewDerate <= 1))
        throw ParseError("library attribute slew_derate_from_library lies outside (0, 1]");
    return header;
}

CellIndex readCellIndex(const Group& library, const Header& header, const std::string& cell) {
    const Group* cellGroup = library.child("cell", cell);
    if (!cellGroup) throw ParseError("library " + library.name() + " has no cell " + cell);
    const Group* table = firstDelayTable(*cellGroup);
    if (!table) throw ParseError("cell " + cell + " has no delay table");

    const std::string where = "cell " + cell + ", " + table->type + " at line " + std::to_string(table->line);
    const Group* templateGroup = library.child("lu_table_template", table->name());
    if (!templateGroup)
        throw ParseError(where + ": no lu_table_template '" + table->name() + "'");
    const Attribute* variable1 = templateGroup->attribute("variable_1");
    const Attribute* variable2 = templateGroup->attribute("variable_2");
    if (!variable1 || variable1->values.size() != 1 || variable1->values.front() != "input_net_transition" ||
        !variable2 || variable2->values.size() != 1 ||
        variable2->values.front() != "total_output_net_capacitance")
        throw ParseError(where + ": template " + table->name() +
                         " is not input_net_transition by total_output_net_capacitance");

    const auto index = [&](const char* attributeName) {
        const Attribute* attribute = table->attribute(attributeName);
        if (!attribute) attribute = templateGroup->attribute(attributeName);
        if (!attribute) throw ParseError(where + ": no " + attributeName);
        try {
            std::vector<double> values = indexValues(*attribute);
            requireIncreasing(values, attributeName);
            return values;
        } catch (const ParseError& error) {
            throw ParseError(where + ": " + error.what());
        }
    };

    CellIndex result;
    result.slew = index("index_1");
    result.load = index("index_2");
    for (double& slew : result.slew) slew = header.seconds(slew);
    for (double& load : result.load) load = header.farads(load);
    return result;
}

table::Table readTable(const Group& tableGroup, const Header& header, bool timeValues) {
    const std::string where = tableGroup.type + " (" + tableGroup.name() + ") at line " +
                              std::to_string(tableGroup.line);
    const auto attribute = [&](const char* attributeName) {
        const Attribute* found = tableGroup.attribute(attributeName);
        if (!found || !found->complex) throw ParseError(where + ": no " + attributeName);
        return found;
    };

    try {
        table::Table table;
        table.index1 = indexValues(*attribute("index_1"));
        table.index2 = indexValues(*attribute("index_2"));
        requireIncreasing(table.index1, "index_1");
        requireIncreasing(table.index2, "index_2");

        const Attribute* rows = attribute("values");
        if (rows->values.size() != table.index1.size())
            throw ParseError(std::to_string(rows->values.size()) + " rows of values for " +
                             std::to_string(table.index1.size()) + " index_1 entries");
        table.values.resize(table.index1.size(), table.index2.size());
        for (std::size_t i = 0; i < table.index1.size(); ++i) {
            const std::vector<double> row = numbers(rows->values[i]);
            if (row.size() != table.index2.size())
                throw ParseError("row " + std::to_string(i + 1) + " has " + std::to_string(row.size()) +
                                 " values for " + std::to_string(table.index2.size()) + " index_2 entries");
            for (std::size_t j = 0; j < row.size(); ++j)
                table.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) =
                    timeValues ? header.seconds(row[j]) : row[j];
        }

        for (double& slew : table.index1) slew = header.seconds(slew);
        for (double& load : table.index2) load = header.farads(load);
        return table;
    } catch (const ParseError& error) {
        const std::string message = error.what();
        if (message.rfind(where, 0) == 0) throw;
        throw ParseError(where + ": " + message);
    }
}

}  // namespace adapt::liberty
