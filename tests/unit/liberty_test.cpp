#include <gtest/gtest.h>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

#include "liberty/header.h"
#include "liberty/parser.h"
#include "liberty/writer.h"
#include "scratch.h"

using namespace adapt::liberty;
using adapt::test::ScratchFolder;

namespace {

const std::string sky130Lib =
    "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const std::string ihpLib =
    "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";

std::string casePath(const std::string& name) {
    return std::string(ADAPT_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string slurp(const std::string& path) {
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

const Group& kit(const std::string& path) {
    static std::map<std::string, Group> parsed;
    auto found = parsed.find(path);
    if (found == parsed.end()) found = parsed.emplace(path, read(path)).first;
    return found->second;
}

// empty replacement drops the line
std::string withLine(const std::string& text, const std::string& attributeName,
                     const std::string& replacement) {
    std::istringstream lines(text);
    std::string out, line;
    int hits = 0;
    while (std::getline(lines, line)) {
        const auto first = line.find_first_not_of(' ');
        const bool match = first != std::string::npos &&
                           line.compare(first, attributeName.size(), attributeName) == 0 &&
                           first + attributeName.size() < line.size() &&
                           (line[first + attributeName.size()] == ' ' ||
                            line[first + attributeName.size()] == '(');
        if (match) {
            ++hits;
            if (!replacement.empty()) out += "  " + replacement + "\n";
        } else {
            out += line + "\n";
        }
    }
    if (hits != 1) throw std::logic_error("no single line sets " + attributeName);
    return out;
}

Header headerOf(const std::string& text) {
    return readHeader(parse(text, "header.lib"));
}

template <class Action>
std::string parseErrorOf(Action action) {
    try {
        action();
    } catch (const ParseError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no ParseError";
    return {};
}

bool contains(const std::string& text, const std::string& part) {
    return text.find(part) != std::string::npos;
}

void expectRelative(double actual, double expected, double tolerance = 1e-9) {
    EXPECT_NEAR(actual, expected, std::fabs(expected) * tolerance) << "expected " << expected;
}

const Group& firstTable(const Group& library, const std::string& cell) {
    const Group* cellGroup = library.child("cell", cell);
    if (!cellGroup) throw std::logic_error("no cell " + cell);
    return cellGroup->child("pin", "Y")->children("timing").front()->groups.front();
}

// Writer input

adapt::table::Table makeTable(double offset) {
    adapt::table::Table table;
    table.index1 = {12e-12, 150e-12, 1.1e-9};
    table.index2 = {0.7e-15, 9.5e-15, 45.12345e-15, 118.6e-15};
    table.values.resize(3, 4);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 4; ++j)
            table.values(i, j) = offset + 20e-12 + 13.1e-12 * i + 2.345678e-12 * j * (i + 1);
    table.values(2, 3) += 123.456789e-12;
    return table;
}

Library makeLibrary(const Header& header, bool sky130) {
    Library library;
    library.name = sky130 ? "adapttables_sky130hd_plain_tt_025C_1v80" : "adapttables_ihp-sg13g2_plain_typ_1p20V_25C";
    library.header = header;
    library.corner = sky130 ? "tt_025C_1v80" : "typ_1p20V_25C";
    library.voltage = sky130 ? 1.8 : 1.2;
    library.temperature = 25;
    library.comments = {"written by the liberty unit test", "a */ inside a comment"};

    Cell cell;
    cell.name = sky130 ? "sky130_fd_sc_hd__xor2_1" : "sg13g2_xor2_1";
    cell.area = sky130 ? 9.125 : 15.375;
    const std::string power = sky130 ? "VPWR" : "";
    const std::string ground = sky130 ? "VGND" : "";
    if (sky130) {
        library.voltageMap = {{"VPWR", 1.8}, {"VGND", 0}, {"VPB", 1.8}, {"VNB", 0}};
        cell.pgPins = {{"VGND", "primary_ground", "VNB"},
                       {"VNB", "pwell", ""},
                       {"VPB", "nwell", ""},
                       {"VPWR", "primary_power", "VPB"}};
    } else {
        library.voltageMap = {{"VDD", 1.2}, {"VSS", 0}};
    }

    for (const char* name : {"A", "B"}) {
        Pin pin;
        pin.name = name;
        pin.direction = "input";
        pin.capacitance = 4.61e-15;
        pin.riseCapacitance = 4.61e-15;
        pin.fallCapacitance = 4.3e-15;
        pin.relatedPower = power;
        pin.relatedGround = ground;
        cell.pins.push_back(pin);
    }

    Pin output;
    output.name = "X";
    output.direction = "output";
    output.function = "(A&!B) | (!A&B)";
    output.maxCapacitance = 118.6e-15;
    output.maxTransition = 1.1e-9;
    output.relatedPower = power;
    output.relatedGround = ground;

    TimingGroup timing;
    timing.relatedPin = "A";
    timing.sense = "positive_unate";
    timing.when = "!B";
    timing.sdfCond = "B == 1'b0";
    timing.tables["cell_rise"] = makeTable(0);
    timing.tables["rise_transition"] = makeTable(3e-12);
    timing.tables["cell_fall"] = makeTable(7e-12);
    timing.tables["fall_transition"] = makeTable(11e-12);
    output.timing.push_back(timing);
    cell.pins.push_back(output);

    library.cells.push_back(cell);
    return library;
}

// A made-up flip-flop with a clock arc to each output, with or without a clear pin
Library makeFlopLibrary(const Header& header, bool withClear) {
    Library library = makeLibrary(header, false);
    Cell cell;
    cell.name = "case_dfrbp";
    cell.area = 20.5;
    cell.flops.push_back({"IQ", "IQ_N", "CLK", "D", withClear ? "!RESET_B" : ""});

    std::vector<std::string> inputs{"CLK", "D"};
    if (withClear) inputs.push_back("RESET_B");
    for (const auto& name : inputs) {
        Pin pin;
        pin.name = name;
        pin.direction = "input";
        pin.clock = name == "CLK";
        pin.capacitance = pin.riseCapacitance = pin.fallCapacitance = 2.1e-15;
        cell.pins.push_back(pin);
    }
    for (const auto& [name, function] : {std::pair{"Q", "IQ"}, std::pair{"Q_N", "IQ_N"}}) {
        Pin output;
        output.name = name;
        output.direction = "output";
        output.function = function;
        output.maxCapacitance = 118.6e-15;
        output.maxTransition = 1.1e-9;
        TimingGroup timing;
        timing.relatedPin = "CLK";
        timing.sense = "non_unate";
        timing.type = "rising_edge";
        for (const char* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
            timing.tables[type] = makeTable(100e-12);
        output.timing.push_back(timing);
        cell.pins.push_back(output);
    }
    library.cells = {cell};
    return library;
}

struct ToolRun {
    int status = -1;
    std::string output;
};

ToolRun shell(const std::string& command) {
    ToolRun result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) return result;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe)) result.output += buffer;
    const int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

std::string scratchLibrary(const ScratchFolder& folder, const std::string& tag, const std::string& text) {
    const auto path = folder / (tag + ".lib");
    std::ofstream(path) << text;
    return path.string();
}

ToolRun staRead(const std::string& path) {
    return shell("echo 'read_liberty " + path + "; exit' | sta -no_init -no_splash");
}

ToolRun yosysRead(const std::string& path) {
    return shell("yosys -q -p 'read_liberty -lib " + path + "'");
}

}  // namespace

// Liberty parser

TEST(LibertyParser, ReadsKitSyntax) {
    const Group library = read(casePath("syntax.lib"));
    EXPECT_EQ(library.type, "library");
    EXPECT_EQ(library.name(), "syntax_snippet");
    EXPECT_EQ(library.line, 2);

    const Attribute* define = library.attribute("define");
    ASSERT_NE(define, nullptr);
    EXPECT_TRUE(define->complex);
    EXPECT_EQ(define->values, (std::vector<std::string>{"def_sim_opt", "library", "string"}));
    EXPECT_EQ(library.attribute("technology")->values, std::vector<std::string>{"cmos"});
    EXPECT_EQ(library.value("bus_naming_style"), "%s[%d]");
    EXPECT_EQ(library.value("default_wire_load_mode"), "top");
    EXPECT_EQ(library.value("revision"), "1.5");

    const Group* templateGroup = library.child("lu_table_template", "tmpl_2x3");
    ASSERT_NE(templateGroup, nullptr);
    EXPECT_EQ(numbers(templateGroup->attribute("index_2")->values.at(0)),
              (std::vector<double>{0.001, 0.01, 0.1}));

    ASSERT_EQ(library.children("cell").size(), 2u);
    const Group* cellA = library.child("cell", "cell_a");
    ASSERT_NE(cellA, nullptr);
    EXPECT_EQ(cellA->line, 17);
    EXPECT_TRUE(cellA->attribute("define")->complex);
    EXPECT_EQ(cellA->value("area"), "2.5");
    EXPECT_EQ(cellA->value("cell_footprint"), "and2");
    const Group* statetable = cellA->child("statetable", "D");
    ASSERT_NE(statetable, nullptr);
    EXPECT_EQ(statetable->names, (std::vector<std::string>{"D", "IQ"}));
    const std::string table = statetable->value("table");
    EXPECT_TRUE(contains(table, "L : - : L ,")) << table;
    EXPECT_TRUE(contains(table, "H : - : H")) << table;

    const Group* pin = cellA->child("pin", "Y");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->value("function"), "(A&B)");
    const auto timing = pin->children("timing");
    ASSERT_EQ(timing.size(), 1u);
    EXPECT_TRUE(timing.front()->names.empty());
    const Group* cellRise = timing.front()->child("cell_rise", "tmpl_2x3");
    ASSERT_NE(cellRise, nullptr);
    EXPECT_EQ(cellRise->attribute("values")->values,
              (std::vector<std::string>{"0.011, 0.012, 0.013", "0.021, 0.022, 0.024"}));

    const Group* cellB = library.child("cell", "cell_b");
    ASSERT_NE(cellB, nullptr);
    EXPECT_EQ(cellB->value("area"), "1");
    EXPECT_EQ(cellB->attribute("fanout_length")->values, (std::vector<std::string>{"1", "23.5"}));
}

TEST(LibertyParser, ValueOfMissingOrComplexAttributeFails) {
    const Group library = read(casePath("syntax.lib"));
    EXPECT_TRUE(contains(parseErrorOf([&] { library.value("time_unit"); }), "time_unit"));
    EXPECT_TRUE(contains(parseErrorOf([&] { library.value("technology"); }), "technology"));
    EXPECT_EQ(library.child("cell", "cell_c"), nullptr);
    EXPECT_TRUE(library.children("bus").empty());
}

TEST(LibertyParser, UnbalancedBracesGiveTheLine) {
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("unbalanced_open.lib")); }),
                         "unbalanced_open.lib:2: unbalanced braces"));
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("unbalanced_close.lib")); }),
                         "unbalanced_close.lib:7: unbalanced braces"));
}

TEST(LibertyParser, UnterminatedStringGivesTheLine) {
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("unterminated_string.lib")); }),
                         "unterminated_string.lib:5: unterminated string"));
}

TEST(LibertyParser, UnterminatedCommentGivesTheLine) {
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("unterminated_comment.lib")); }),
                         "unterminated_comment.lib:5: unterminated comment"));
}

TEST(LibertyParser, StrayTextGivesTheLine) {
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("stray_text.lib")); }),
                         "stray_text.lib:5: expected ':' or '('"));
}

TEST(LibertyParser, MissingSemicolonInsideALineGivesTheLine) {
    EXPECT_TRUE(contains(parseErrorOf([] { read(casePath("missing_semicolon.lib")); }),
                         "missing_semicolon.lib:4: missing ';'"));
}

TEST(LibertyParser, MissingFileFails) {
    const std::string path = casePath("no_such_file.lib");
    EXPECT_TRUE(contains(parseErrorOf([&] { read(path); }), path));
}

TEST(LibertyParser, NumbersSplitOnCommasAndBlanks) {
    EXPECT_EQ(numbers("0.1, 0.2 0.3,4e-3"), (std::vector<double>{0.1, 0.2, 0.3, 4e-3}));
    EXPECT_EQ(numbers(" 7 "), std::vector<double>{7});
    EXPECT_EQ(numbers("-1.5,\t+2"), (std::vector<double>{-1.5, 2}));
}

TEST(LibertyParser, NumbersRejectGarbage) {
    for (const char* list : {"", "  ", "1,,2", "1,", ",1", "1, x", "0.o9", "0x10", "nan", "inf", "1e999"})
        EXPECT_THROW(numbers(list), ParseError) << '"' << list << '"';
}

TEST(LibertyParser, ReadsBothKitFiles) {
    for (const auto& path : {sky130Lib, ihpLib}) {
        const Group& library = kit(path);
        EXPECT_EQ(library.type, "library") << path;
        EXPECT_FALSE(library.children("cell").empty()) << path;
    }
    EXPECT_NE(kit(sky130Lib).child("cell", "sky130_fd_sc_hd__xor2_1"), nullptr);
    EXPECT_NE(kit(ihpLib).child("cell", "sg13g2_xor2_1"), nullptr);
}

// Library header

TEST(LibertyHeader, Sky130UnitsAgainstHandCalculation) {
    const Header header = readHeader(kit(sky130Lib));
    EXPECT_DOUBLE_EQ(header.timeUnit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capUnit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltageUnit, 1);
    EXPECT_DOUBLE_EQ(header.currentUnit, 1e-3);
    EXPECT_DOUBLE_EQ(header.leakageUnit, 1e-9);
    EXPECT_DOUBLE_EQ(header.resistanceUnit, 1e3);
    EXPECT_EQ(header.timeText, "1ns");
    EXPECT_EQ(header.capText, "1,pf");
    EXPECT_EQ(header.currentText, "1mA");
    EXPECT_EQ(header.leakageText, "1nW");
    EXPECT_EQ(header.resistanceText, "1kohm");

    expectRelative(header.time(123.4e-12), 0.1234);
    expectRelative(header.cap(45e-15), 0.045);
    expectRelative(header.leakage(1e-9), 1);
    expectRelative(header.seconds(0.1234), 123.4e-12);
    expectRelative(header.farads(0.045), 45e-15);

    EXPECT_DOUBLE_EQ(header.inputRise, 0.5);
    EXPECT_DOUBLE_EQ(header.inputFall, 0.5);
    EXPECT_DOUBLE_EQ(header.outputRise, 0.5);
    EXPECT_DOUBLE_EQ(header.outputFall, 0.5);
    EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.2);
    EXPECT_DOUBLE_EQ(header.slewUpperRise, 0.8);
    EXPECT_DOUBLE_EQ(header.slewLowerFall, 0.2);
    EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
    EXPECT_DOUBLE_EQ(header.slewDerate, 1);
    expectRelative(header.rampForSlew(50e-12, true), 83.3333333333e-12);
    expectRelative(header.rampForSlew(50e-12, false), 83.3333333333e-12);
}

TEST(LibertyHeader, IhpUnitsAgainstHandCalculation) {
    const Header header = readHeader(kit(ihpLib));
    EXPECT_DOUBLE_EQ(header.timeUnit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capUnit, 1e-12);
    EXPECT_DOUBLE_EQ(header.voltageUnit, 1);
    EXPECT_DOUBLE_EQ(header.currentUnit, 1e-6);
    EXPECT_DOUBLE_EQ(header.leakageUnit, 1e-12);
    EXPECT_DOUBLE_EQ(header.resistanceUnit, 1e3);
    EXPECT_EQ(header.timeText, "1ns");
    EXPECT_EQ(header.capText, "1,pf");
    EXPECT_EQ(header.currentText, "1uA");
    EXPECT_EQ(header.leakageText, "1pW");

    expectRelative(header.time(123.4e-12), 0.1234);
    expectRelative(header.cap(45e-15), 0.045);
    expectRelative(header.leakage(1e-12), 1);
    expectRelative(header.watts(1), 1e-12);

    EXPECT_DOUBLE_EQ(header.inputRise, 0.5);
    EXPECT_DOUBLE_EQ(header.outputFall, 0.5);
    EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.2);
    EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
    EXPECT_DOUBLE_EQ(header.slewDerate, 1);
    expectRelative(header.rampForSlew(50e-12, true), 83.3333333333e-12);
    expectRelative(header.rampForSlew(50e-12, false), 83.3333333333e-12);
}

TEST(LibertyHeader, SnippetKeepsEveryFieldApart) {
    const Header header = readHeader(read(casePath("header.lib")));
    EXPECT_DOUBLE_EQ(header.capUnit, 1e-15);
    EXPECT_EQ(header.capText, "1,ff");
    EXPECT_DOUBLE_EQ(header.inputRise, 0.5);
    EXPECT_DOUBLE_EQ(header.inputFall, 0.4);
    EXPECT_DOUBLE_EQ(header.outputRise, 0.6);
    EXPECT_DOUBLE_EQ(header.outputFall, 0.45);
    EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.1);
    EXPECT_DOUBLE_EQ(header.slewUpperRise, 0.9);
    EXPECT_DOUBLE_EQ(header.slewLowerFall, 0.3);
    EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.7);
    EXPECT_DOUBLE_EQ(header.slewDerate, 0.5);

    // 100 ps * 0.5 / 0.8, 100 ps * 0.5 / 0.4
    expectRelative(header.rampForSlew(100e-12, true), 62.5e-12);
    expectRelative(header.rampForSlew(100e-12, false), 125e-12);
    expectRelative(header.slewFromThresholdTime(40e-12, true), 80e-12);
    expectRelative(header.slewFromThresholdTime(40e-12, false), 80e-12);
}

TEST(LibertyHeader, GarbledTimeUnitFails) {
    EXPECT_TRUE(contains(parseErrorOf([] { readHeader(read(casePath("header_garbled_time.lib"))); }),
                         "time_unit"));
}

TEST(LibertyHeader, MissingDerateFails) {
    EXPECT_TRUE(contains(parseErrorOf([] { readHeader(read(casePath("header_no_derate.lib"))); }),
                         "slew_derate_from_library"));
}

TEST(LibertyHeader, EveryAttributeIsRequired) {
    const std::string text = slurp(casePath("header.lib"));
    ASSERT_NO_THROW(headerOf(text));
    for (const char* name :
         {"time_unit", "capacitive_load_unit", "voltage_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
          "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
          "slew_upper_threshold_pct_fall", "slew_derate_from_library"}) {
        const std::string message = parseErrorOf([&] { headerOf(withLine(text, name, "")); });
        EXPECT_TRUE(contains(message, name)) << message;
    }
}

TEST(LibertyHeader, GarbledValuesFail) {
    const std::string text = slurp(casePath("header.lib"));
    const std::pair<const char*, const char*> cases[] = {
        {"voltage_unit", "voltage_unit : \"1mW\";"},
        {"current_unit", "current_unit : \"1xA\";"},
        {"leakage_power_unit", "leakage_power_unit : \"pW\";"},
        {"pulling_resistance_unit", "pulling_resistance_unit : \"0kohm\";"},
        {"capacitive_load_unit", "capacitive_load_unit (1);"},
        {"capacitive_load_unit", "capacitive_load_unit (1, pf, pf);"},
        {"capacitive_load_unit", "capacitive_load_unit (1, pz);"},
        {"capacitive_load_unit", "capacitive_load_unit : \"1pf\";"},
        {"input_threshold_pct_rise", "input_threshold_pct_rise : 5O;"},
        {"slew_derate_from_library", "slew_derate_from_library : 0.5 0.5;"},
    };
    for (const auto& [name, line] : cases) {
        const std::string message = parseErrorOf([&] { headerOf(withLine(text, name, line)); });
        EXPECT_TRUE(contains(message, name)) << line << ": " << message;
    }
}

TEST(LibertyHeader, ThresholdLimits) {
    const std::string text = slurp(casePath("header.lib"));
    const auto accepts = [&](const std::string& name, const std::string& value) {
        return headerOf(withLine(text, name, name + " : " + value + ";"));
    };
    const auto rejects = [&](const std::string& name, const std::string& value) {
        const std::string message = parseErrorOf([&] { accepts(name, value); });
        EXPECT_TRUE(contains(message, "slew_")) << name << " " << value << ": " << message;
    };

    EXPECT_DOUBLE_EQ(accepts("slew_upper_threshold_pct_rise", "100").slewUpperRise, 1);
    rejects("slew_upper_threshold_pct_rise", "100.01");
    EXPECT_DOUBLE_EQ(accepts("slew_lower_threshold_pct_rise", "0").slewLowerRise, 0);
    rejects("slew_lower_threshold_pct_rise", "-0.01");
    EXPECT_DOUBLE_EQ(accepts("slew_lower_threshold_pct_fall", "69.99").slewLowerFall, 0.6999);
    rejects("slew_lower_threshold_pct_fall", "70");
    EXPECT_DOUBLE_EQ(accepts("slew_upper_threshold_pct_rise", "10.01").slewUpperRise, 0.1001);
    rejects("slew_upper_threshold_pct_rise", "10");
    EXPECT_DOUBLE_EQ(accepts("slew_derate_from_library", "1").slewDerate, 1);
    rejects("slew_derate_from_library", "1.001");
    EXPECT_DOUBLE_EQ(accepts("slew_derate_from_library", "0.001").slewDerate, 0.001);
    rejects("slew_derate_from_library", "0");

    EXPECT_THROW(accepts("input_threshold_pct_fall", "100.01"), ParseError);
    EXPECT_THROW(accepts("output_threshold_pct_rise", "-0.01"), ParseError);
}

TEST(LibertyHeader, UnitValuePrefixes) {
    expectRelative(unitValue("1ns", "s"), 1e-9);
    expectRelative(unitValue("10ps", "s"), 10e-12);
    expectRelative(unitValue("1s", "s"), 1);
    expectRelative(unitValue("1fF", "F"), 1e-15);
    expectRelative(unitValue("1ff", "F"), 1e-15);
    expectRelative(unitValue("1pf", "F"), 1e-12);
    expectRelative(unitValue("(1, pf)", "F"), 1e-12);
    expectRelative(unitValue("1.0000000000,pf", "F"), 1e-12);
    expectRelative(unitValue("1nF", "F"), 1e-9);
    expectRelative(unitValue("1uA", "A"), 1e-6);
    expectRelative(unitValue("1mA", "A"), 1e-3);
    expectRelative(unitValue("1V", "V"), 1);
    expectRelative(unitValue("1mV", "V"), 1e-3);
    expectRelative(unitValue("1pW", "W"), 1e-12);
    expectRelative(unitValue("1nW", "W"), 1e-9);
    expectRelative(unitValue("1ohm", "ohm"), 1);
    expectRelative(unitValue("1kohm", "ohm"), 1e3);
    expectRelative(unitValue("1Mohm", "ohm"), 1e6);
}

TEST(LibertyHeader, UnitValueRejectsGarbage) {
    const std::pair<const char*, const char*> cases[] = {
        {"1nz", "s"}, {"1ns", "F"}, {"1xs", "s"}, {"ns", "s"},      {"0ns", "s"},
        {"-1ns", "s"}, {"1Kohm", "ohm"}, {"1ns", "Hz"}, {"1,,pf", "F"}, {"1nns", "s"},
    };
    for (const auto& [text, base] : cases) EXPECT_THROW(unitValue(text, base), ParseError) << text;
}

// Cell index and tables

TEST(LibertyCellIndex, Sky130Xor2) {
    const Group& library = kit(sky130Lib);
    const CellIndex index = readCellIndex(library, readHeader(library), "sky130_fd_sc_hd__xor2_1");
    ASSERT_EQ(index.slew.size(), 7u);
    ASSERT_EQ(index.load.size(), 7u);
    expectRelative(index.slew.front(), 10e-12);
    expectRelative(index.slew.back(), 1.5e-9);
    expectRelative(index.load.front(), 0.5e-15);
    expectRelative(index.load.back(), 76.9143e-15);
}

TEST(LibertyCellIndex, IhpXor2) {
    const Group& library = kit(ihpLib);
    const CellIndex index = readCellIndex(library, readHeader(library), "sg13g2_xor2_1");
    ASSERT_EQ(index.slew.size(), 7u);
    ASSERT_EQ(index.load.size(), 7u);
    expectRelative(index.slew.front(), 0.0186e-9);
    expectRelative(index.slew.back(), 2.5074e-9);
    expectRelative(index.load.front(), 1e-15);
    expectRelative(index.load.back(), 300e-15);
}

TEST(LibertyCellIndex, MissingCellFails) {
    for (const auto& [path, cell] : {std::pair{sky130Lib, "sky130_fd_sc_hd__xor2_0"},
                                     std::pair{ihpLib, "sg13g2_xor2_0"}}) {
        const Group& library = kit(path);
        const Header header = readHeader(library);
        EXPECT_TRUE(contains(parseErrorOf([&] { readCellIndex(library, header, cell); }), cell));
    }
}

TEST(LibertyCellIndex, OwnIndexAndTemplateIndex) {
    const Group library = read(casePath("tables.lib"));
    const Header header = readHeader(library);

    const CellIndex own = readCellIndex(library, header, "own_index");
    ASSERT_EQ(own.slew.size(), 2u);
    ASSERT_EQ(own.load.size(), 3u);
    expectRelative(own.slew[0], 0.01e-9);
    expectRelative(own.slew[1], 0.2e-9);
    expectRelative(own.load[0], 1e-15);
    expectRelative(own.load[2], 30e-15);

    const CellIndex fromTemplate = readCellIndex(library, header, "template_index");
    ASSERT_EQ(fromTemplate.slew.size(), 2u);
    ASSERT_EQ(fromTemplate.load.size(), 3u);
    expectRelative(fromTemplate.slew[0], 0.05e-9);
    expectRelative(fromTemplate.slew[1], 0.5e-9);
    expectRelative(fromTemplate.load[0], 2e-15);
    expectRelative(fromTemplate.load[2], 200e-15);
}

TEST(LibertyCellIndex, CellWithoutUsableTablesFails) {
    const Group library = read(casePath("tables.lib"));
    const Header header = readHeader(library);
    for (const char* cell : {"no_tables", "load_first", "unknown_template", "falling_index"})
        EXPECT_TRUE(contains(parseErrorOf([&] { readCellIndex(library, header, cell); }), cell)) << cell;
}

TEST(LibertyTable, ReadsIntoSi) {
    const Group library = read(casePath("tables.lib"));
    const Header header = readHeader(library);
    const Group& group = firstTable(library, "own_index");

    const adapt::table::Table table = readTable(group, header);
    ASSERT_EQ(table.index1.size(), 2u);
    ASSERT_EQ(table.index2.size(), 3u);
    ASSERT_EQ(table.values.rows(), 2);
    ASSERT_EQ(table.values.cols(), 3);
    expectRelative(table.index1[1], 0.2e-9);
    expectRelative(table.index2[1], 4e-15);
    const double expected[2][3] = {{0.031, 0.052, 0.118}, {0.093, 0.125, 0.207}};
    for (int i = 0; i < 2; ++i)
        for (int j = 0; j < 3; ++j) expectRelative(table.values(i, j), expected[i][j] * 1e-9);

    const adapt::table::Table raw = readTable(group, header, false);
    expectRelative(raw.values(0, 0), 0.031);
    expectRelative(raw.values(1, 2), 0.207);
    expectRelative(raw.index1[0], 0.01e-9);
}

TEST(LibertyTable, GarbledTablesFail) {
    const Group library = read(casePath("tables.lib"));
    const Header header = readHeader(library);
    for (const char* cell : {"extra_row", "short_row", "falling_index", "garbled_value", "no_values",
                             "template_index"}) {
        const Group& group = firstTable(library, cell);
        const std::string message = parseErrorOf([&] { readTable(group, header); });
        EXPECT_TRUE(contains(message, "at line " + std::to_string(group.line))) << cell << ": " << message;
    }
}

// Liberty writer

TEST(LibertyWriter, RoundTripInBothKits) {
    for (const auto& [path, sky130] : {std::pair{sky130Lib, true}, std::pair{ihpLib, false}}) {
        const Header kitHeader = readHeader(kit(path));
        const Library library = makeLibrary(kitHeader, sky130);
        const Group written = parse(write(library), "written.lib");

        const Header header = readHeader(written);
        EXPECT_EQ(header.timeText, kitHeader.timeText);
        EXPECT_EQ(header.capText, kitHeader.capText);
        EXPECT_EQ(header.leakageText, kitHeader.leakageText);
        EXPECT_EQ(header.currentText, kitHeader.currentText);
        EXPECT_DOUBLE_EQ(header.capUnit, kitHeader.capUnit);
        EXPECT_DOUBLE_EQ(header.slewUpperFall, kitHeader.slewUpperFall);
        EXPECT_DOUBLE_EQ(header.slewDerate, kitHeader.slewDerate);

        const Cell& cell = library.cells.front();
        const Group* cellGroup = written.child("cell", cell.name);
        ASSERT_NE(cellGroup, nullptr);
        EXPECT_EQ(cellGroup->value("area"), sky130 ? "9.125" : "15.375");
        const Group* pinA = cellGroup->child("pin", "A");
        ASSERT_NE(pinA, nullptr);
        expectRelative(header.farads(numbers(pinA->value("fall_capacitance")).at(0)), 4.3e-15);
        const Group* pinX = cellGroup->child("pin", "X");
        ASSERT_NE(pinX, nullptr);
        expectRelative(header.farads(numbers(pinX->value("max_capacitance")).at(0)), 118.6e-15);
        expectRelative(header.seconds(numbers(pinX->value("max_transition")).at(0)), 1.1e-9);

        const auto timing = pinX->children("timing");
        ASSERT_EQ(timing.size(), 1u);
        EXPECT_EQ(timing.front()->value("when"), "!B");
        EXPECT_EQ(timing.front()->value("sdf_cond"), "B == 1'b0");
        const auto& tables = cell.pins.back().timing.front().tables;
        for (const auto& [type, expected] : tables) {
            const Group* group = timing.front()->child(type, "delay_template_3x4");
            ASSERT_NE(group, nullptr) << type;
            const adapt::table::Table table = readTable(*group, header);
            ASSERT_EQ(table.index1.size(), expected.index1.size());
            ASSERT_EQ(table.index2.size(), expected.index2.size());
            for (std::size_t i = 0; i < expected.index1.size(); ++i)
                expectRelative(table.index1[i], expected.index1[i]);
            for (std::size_t j = 0; j < expected.index2.size(); ++j)
                expectRelative(table.index2[j], expected.index2[j]);
            for (Eigen::Index i = 0; i < expected.values.rows(); ++i)
                for (Eigen::Index j = 0; j < expected.values.cols(); ++j)
                    expectRelative(table.values(i, j), expected.values(i, j));
        }

        const CellIndex index = readCellIndex(written, header, cell.name);
        expectRelative(index.load.back(), 118.6e-15);
    }
}

TEST(LibertyWriter, LayoutOrder) {
    const std::string text = write(makeLibrary(readHeader(kit(sky130Lib)), true));
    std::size_t at = 0;
    for (const char* part :
         {"library (\"adapttables_sky130hd_plain_tt_025C_1v80\") {", "/* written by the liberty unit test */",
          "/* a * / inside a comment */", "delay_model : table_lookup;", "time_unit : \"1ns\";",
          "voltage_unit : \"1V\";", "current_unit : \"1mA\";", "pulling_resistance_unit : \"1kohm\";",
          "leakage_power_unit : \"1nW\";", "capacitive_load_unit (1,pf);", "input_threshold_pct_rise : 50;",
          "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
          "slew_derate_from_library : 1;", "nom_process : 1;", "nom_temperature : 25;", "nom_voltage : 1.8;",
          "operating_conditions (\"tt_025C_1v80\") {", "default_operating_conditions : \"tt_025C_1v80\";",
          "voltage_map (\"VPWR\", 1.8);", "lu_table_template (delay_template_3x4) {",
          "index_1 (\"1, 2, 3\");", "index_2 (\"1, 2, 3, 4\");", "cell (\"sky130_fd_sc_hd__xor2_1\") {",
          "area : 9.125;", "pg_pin (\"VGND\") {", "related_bias_pin : \"VNB\";", "pin (\"A\") {",
          "direction : \"input\";", "capacitance : 0.00461;", "fall_capacitance : 0.0043;",
          "related_power_pin : \"VPWR\";", "pin (\"X\") {", "function : \"(A&!B) | (!A&B)\";",
          "max_capacitance : 0.1186;", "max_transition : 1.1;", "timing () {", "related_pin : \"A\";",
          "timing_sense : positive_unate;", "timing_type : combinational;", "when : \"!B\";",
          "sdf_cond : \"B == 1'b0\";", "cell_rise (delay_template_3x4) {", "rise_transition (",
          "cell_fall (", "fall_transition ("}) {
        const auto found = text.find(part, at);
        ASSERT_NE(found, std::string::npos) << "missing or out of order: " << part << "\n" << text;
        at = found;
    }
}

TEST(LibertyWriter, OneTemplatePerTableSize) {
    Library library = makeLibrary(readHeader(kit(ihpLib)), false);
    TimingGroup second = library.cells.front().pins.back().timing.front();
    second.relatedPin = "B";
    second.when.clear();
    second.sdfCond.clear();
    adapt::table::Table small;
    small.index1 = {20e-12, 400e-12};
    small.index2 = {2e-15, 80e-15};
    small.values.resize(2, 2);
    small.values << 31e-12, 97e-12, 58e-12, 143e-12;
    second.tables["cell_fall"] = small;
    library.cells.front().pins.back().timing.push_back(second);

    const std::string text = write(library);
    const auto count = [&](const std::string& part) {
        std::size_t hits = 0;
        for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++hits;
        return hits;
    };
    EXPECT_EQ(count("lu_table_template ("), 2u);
    EXPECT_EQ(count("lu_table_template (delay_template_3x4)"), 1u);
    EXPECT_EQ(count("lu_table_template (delay_template_2x2)"), 1u);
    EXPECT_EQ(count("cell_fall (delay_template_2x2)"), 1u);
    EXPECT_EQ(count("when : "), 1u);
    EXPECT_EQ(count("pg_pin ("), 0u);
    EXPECT_EQ(count("related_power_pin"), 0u);

    const Group written = parse(text, "written.lib");
    const Group* group = written.child("cell", "sg13g2_xor2_1")
                             ->child("pin", "X")
                             ->children("timing")
                             .back()
                             ->child("cell_fall", "delay_template_2x2");
    ASSERT_NE(group, nullptr);
    const adapt::table::Table table = readTable(*group, readHeader(written));
    expectRelative(table.values(0, 0), 31e-12);
    expectRelative(table.values(0, 1), 97e-12);
    expectRelative(table.values(1, 0), 58e-12);
    expectRelative(table.values(1, 1), 143e-12);
}

TEST(LibertyWriter, NumbersKeepTenDigitsWithoutExponent) {
    Library library = makeLibrary(readHeader(kit(sky130Lib)), true);
    Pin& pinA = library.cells.front().pins.front();
    pinA.capacitance = 1.23456789012e-15;
    pinA.riseCapacitance = 3.2e-19;
    pinA.fallCapacitance = 987654.321e-12;
    const std::string text = write(library);

    EXPECT_TRUE(contains(text, "capacitance : 0.00123456789;")) << text;
    EXPECT_TRUE(contains(text, "rise_capacitance : 0.00000032;")) << text;
    EXPECT_TRUE(contains(text, "fall_capacitance : 987654.321;")) << text;
    for (std::size_t at = text.find('e'); at != std::string::npos; at = text.find('e', at + 1)) {
        const bool digitBefore = at > 0 && std::isdigit(static_cast<unsigned char>(text[at - 1]));
        const char after = at + 1 < text.size() ? text[at + 1] : ' ';
        EXPECT_FALSE(digitBefore && (std::isdigit(static_cast<unsigned char>(after)) || after == '-' ||
                                     after == '+'))
            << "exponent near " << text.substr(at > 20 ? at - 20 : 0, 40);
    }
}

TEST(LibertyWriter, RejectsWhatItCannotWrite) {
    const Header header = readHeader(kit(sky130Lib));
    const auto tables = [](Library& library) -> std::map<std::string, adapt::table::Table>& {
        return library.cells.front().pins.back().timing.front().tables;
    };

    Library notANumber = makeLibrary(header, true);
    tables(notANumber)["cell_rise"].values(1, 2) = std::nan("");
    EXPECT_THROW(write(notANumber), std::invalid_argument);

    Library shape = makeLibrary(header, true);
    tables(shape)["cell_fall"].index2.pop_back();
    EXPECT_THROW(write(shape), std::invalid_argument);

    Library order = makeLibrary(header, true);
    std::swap(tables(order)["fall_transition"].index1[1], tables(order)["fall_transition"].index1[2]);
    EXPECT_THROW(write(order), std::invalid_argument);

    Library unknown = makeLibrary(header, true);
    tables(unknown)["rise_constraint"] = makeTable(0);
    EXPECT_THROW(write(unknown), std::invalid_argument);

    Library noUnit = makeLibrary(header, true);
    noUnit.header.capText.clear();
    EXPECT_THROW(write(noUnit), std::invalid_argument);

    Library noCorner = makeLibrary(header, true);
    noCorner.corner.clear();
    EXPECT_THROW(write(noCorner), std::invalid_argument);

    Library quoteInName = makeLibrary(header, true);
    quoteInName.cells.front().pins.back().function = "A\"B";
    EXPECT_THROW(write(quoteInName), std::invalid_argument);
}

TEST(LibertyWriter, FlipFlopGroupAndClockPin) {
    const Header header = readHeader(kit(ihpLib));
    for (bool withClear : {true, false}) {
        const std::string text = write(makeFlopLibrary(header, withClear));
        const Group written = parse(text, "flop.lib");
        const Group* cell = written.child("cell", "case_dfrbp");
        ASSERT_NE(cell, nullptr);

        const auto flops = cell->children("ff");
        ASSERT_EQ(flops.size(), 1u);
        EXPECT_EQ(flops.front()->names, (std::vector<std::string>{"IQ", "IQ_N"}));
        EXPECT_EQ(flops.front()->value("clocked_on"), "CLK");
        EXPECT_EQ(flops.front()->value("next_state"), "D");
        if (withClear)
            EXPECT_EQ(flops.front()->value("clear"), "!RESET_B");
        else
            EXPECT_EQ(flops.front()->attribute("clear"), nullptr);
        EXPECT_TRUE(contains(text, "    ff (\"IQ\", \"IQ_N\") {\n      clocked_on : \"CLK\";\n")) << text;
        EXPECT_LT(text.find("ff ("), text.find("pin (\"CLK\")"));

        ASSERT_NE(cell->child("pin", "CLK"), nullptr);
        EXPECT_EQ(cell->child("pin", "CLK")->value("clock"), "true");
        for (const char* name : {"D", "Q", "Q_N"}) {
            ASSERT_NE(cell->child("pin", name), nullptr) << name;
            EXPECT_EQ(cell->child("pin", name)->attribute("clock"), nullptr) << name;
        }
        EXPECT_EQ(cell->child("pin", "RESET_B") != nullptr, withClear);
        std::size_t clocks = 0;
        for (auto at = text.find("clock : true;"); at != std::string::npos; at = text.find("clock : true;", at + 1))
            ++clocks;
        EXPECT_EQ(clocks, 1u);

        for (const char* name : {"Q", "Q_N"}) {
            const auto timing = cell->child("pin", name)->children("timing");
            ASSERT_EQ(timing.size(), 1u) << name;
            EXPECT_EQ(timing.front()->value("related_pin"), "CLK");
            EXPECT_EQ(timing.front()->value("timing_type"), "rising_edge");
            EXPECT_EQ(timing.front()->value("timing_sense"), "non_unate");
        }
    }

    // a combinational cell has neither
    const std::string plain = write(makeLibrary(header, false));
    EXPECT_FALSE(contains(plain, "ff (")) << plain;
    EXPECT_FALSE(contains(plain, "clock :")) << plain;
}

TEST(LibertyWriter, FlipFlopWithoutItsFieldsIsRefused) {
    const Header header = readHeader(kit(ihpLib));
    ASSERT_NO_THROW(write(makeFlopLibrary(header, true)));
    const auto without = [&](std::string Flop::*field) {
        Library library = makeFlopLibrary(header, true);
        library.cells.front().flops.front().*field = "";
        return library;
    };
    EXPECT_THROW(write(without(&Flop::nextState)), std::invalid_argument);
    EXPECT_THROW(write(without(&Flop::clockedOn)), std::invalid_argument);
    EXPECT_THROW(write(without(&Flop::state)), std::invalid_argument);
    EXPECT_THROW(write(without(&Flop::stateNegated)), std::invalid_argument);
    EXPECT_NO_THROW(write(without(&Flop::clear)));

    Library quoted = makeFlopLibrary(header, true);
    quoted.cells.front().flops.front().nextState = "D\"";
    EXPECT_THROW(write(quoted), std::invalid_argument);
}

// OpenSTA and Yosys

TEST(LibertyTools, OpenStaReadsWrittenLibraries) {
    ASSERT_EQ(shell("command -v sta").status, 0) << "sta is not on PATH";
    const ScratchFolder scratch;
    for (const auto& [path, sky130] : {std::pair{sky130Lib, true}, std::pair{ihpLib, false}}) {
        const std::string file = scratchLibrary(scratch, sky130 ? "sta_sky130" : "sta_ihp",
                                                write(makeLibrary(readHeader(kit(path)), sky130)));
        const ToolRun result = staRead(file);
        EXPECT_EQ(result.status, 0) << result.output;
        EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
        EXPECT_FALSE(contains(result.output, "Error")) << result.output;
    }
}

TEST(LibertyTools, OpenStaReadsWrittenFlipFlops) {
    ASSERT_EQ(shell("command -v sta").status, 0) << "sta is not on PATH";
    const ScratchFolder scratch;
    for (bool withClear : {true, false}) {
        const std::string file = scratchLibrary(scratch, withClear ? "sta_flop_clear" : "sta_flop",
                                                write(makeFlopLibrary(readHeader(kit(ihpLib)), withClear)));
        const ToolRun result = staRead(file);
        EXPECT_EQ(result.status, 0) << result.output;
        EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
        EXPECT_FALSE(contains(result.output, "Error")) << result.output;
    }
}

// The project's arcs check on a written flip-flop, once with its list and once with Q's group gone
TEST(LibertyTools, ArcsCheckFindsTheWrittenClockArcs) {
    ASSERT_EQ(shell("command -v sta").status, 0) << "sta is not on PATH";
    const ScratchFolder scratch;
    const auto list = scratch / "flop.arcs";
    std::ofstream(list) << "case_dfrbp CLK Q rising_edge\ncase_dfrbp CLK Q_N rising_edge\n";
    const auto check = [&](const std::string& liberty) {
        return shell("ARCS_LIBERTY=" + liberty + " ARCS_LIST=" + list.string() + " sta -no_init -no_splash -exit " +
                     ADAPT_SOURCE_DIR + "/sta/arcs.tcl");
    };

    Library library = makeFlopLibrary(readHeader(kit(ihpLib)), true);
    const ToolRun found = check(scratchLibrary(scratch, "arcs_flop", write(library)));
    EXPECT_EQ(found.status, 0) << found.output;
    EXPECT_TRUE(contains(found.output, "edge case_dfrbp CLK -> Q, Reg Clk to Q on rise, non_unate, when -"))
        << found.output;
    EXPECT_TRUE(contains(found.output, "ARCS PASS: 2 expected arcs, 2 found")) << found.output;

    for (auto& pin : library.cells.front().pins)
        if (pin.name == "Q") pin.timing.clear();
    const ToolRun missing = check(scratchLibrary(scratch, "arcs_flop_no_q", write(library)));
    EXPECT_NE(missing.status, 0) << missing.output;
    EXPECT_TRUE(contains(missing.output, "missing case_dfrbp CLK Q rising_edge\n")) << missing.output;
}

TEST(LibertyTools, OpenStaFlagsGarbledLibrary) {
    ASSERT_EQ(shell("command -v sta").status, 0) << "sta is not on PATH";
    const ScratchFolder scratch;
    std::string text = write(makeLibrary(readHeader(kit(sky130Lib)), true));
    text.replace(text.find("\"1ns\""), 5, "\"1nz\"");
    const std::string file = scratchLibrary(scratch, "sta_garbled", text);
    const ToolRun result = staRead(file);
    EXPECT_TRUE(contains(result.output, "Warning") || contains(result.output, "Error")) << result.output;
}

TEST(LibertyTools, YosysReadsWrittenLibraries) {
    ASSERT_EQ(shell("command -v yosys").status, 0) << "yosys is not on PATH";
    const ScratchFolder scratch;
    for (const auto& [path, sky130] : {std::pair{sky130Lib, true}, std::pair{ihpLib, false}}) {
        const std::string file = scratchLibrary(scratch, sky130 ? "yosys_sky130" : "yosys_ihp",
                                                write(makeLibrary(readHeader(kit(path)), sky130)));
        const ToolRun result = yosysRead(file);
        EXPECT_EQ(result.status, 0) << result.output;
        EXPECT_FALSE(contains(result.output, "Warning")) << result.output;
        EXPECT_FALSE(contains(result.output, "ERROR")) << result.output;
    }
}

TEST(LibertyTools, YosysFlagsGarbledLibrary) {
    ASSERT_EQ(shell("command -v yosys").status, 0) << "yosys is not on PATH";
    const ScratchFolder scratch;
    std::string text = write(makeLibrary(readHeader(kit(sky130Lib)), true));
    text.replace(text.find("{"), 1, "{{");
    const std::string file = scratchLibrary(scratch, "yosys_garbled", text);
    const ToolRun result = yosysRead(file);
    EXPECT_NE(result.status, 0) << result.output;
}
