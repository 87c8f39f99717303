#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <limits>
#include <cmath>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>
#include <unistd.h>
#include <vector>

#include "report/report.h"
#include "scratch.h"
#include "shared.h"

namespace fs = std::filesystem;
using namespace adapt::report;
using adapt::job::GridProblem;
using adapt::job::GroupCheck;
using adapt::job::NodeError;
using nlohmann::json;

namespace {

const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/report/";

using adapt::test::failure;

// A test's own folder, with a path for each file
struct Scratch : adapt::test::ScratchFolder {
    std::string file(const std::string& name) const { return (path() / name).string(); }
};

std::vector<CheckTime> timesOf(const std::string& text) {
    std::istringstream log(text);
    return checkTimes(log);
}

// model.json with one change
std::string changedModel(const Scratch& scratch, const std::function<void(json&)>& change) {
    std::ifstream in(cases + "model.json");
    json model = json::parse(in);
    change(model);
    const auto path = scratch.file("model.json");
    std::ofstream(path) << model.dump();
    return path;
}

NodeError node(double ratio, double table, double direct) {
    NodeError error;
    error.quantity = "cell_rise";
    error.slew = 0.25e-9;
    error.load = 10e-15;
    error.table = table;
    error.direct = direct;
    error.ratio = ratio;
    return error;
}

GroupCheck check(const std::string& name, GridProblem kind) {
    GroupCheck out;
    out.cell = "inv";
    out.name = name;
    out.kind = kind;
    out.checked = kind == GridProblem::none || kind == GridProblem::stale;
    if (out.checked) out.verdict.worst = {node(0.3, 101e-12, 100e-12), node(0.6, 103e-12, 100e-12)};
    return out;
}

ArcFigures arc(const std::string& name, bool isDefault, std::vector<std::string> states) {
    ArcFigures figures;
    figures.name = name;
    figures.isDefault = isDefault;
    figures.states = std::move(states);
    return figures;
}

// prior_study.csv with one line replaced, or dropped when empty
std::string changedStudy(const Scratch& scratch, std::size_t index, const std::string& text) {
    std::ifstream in(cases + "prior_study.csv");
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    lines.at(index) = text;
    const auto path = scratch.file("prior_study.csv");
    std::ofstream out(path);
    for (const auto& line : lines)
        if (!text.empty() || &line != &lines[index]) out << line << "\n";
    return path;
}

Row unitRow(const std::string& corner, bool later, const std::string& name, int samples, int transients,
            const std::string& prior = "none") {
    Row row{"sky130hd", corner, "sky130_fd_sc_hd__nand3_1", later, arc(name, false, {name}), {"no grid"}, {}};
    row.arc.samples = samples;
    row.arc.transients = transients;
    row.arc.prior = parsePrior(prior);
    return row;
}

// cells of an arc line
std::vector<std::string> cellsOf(const std::string& line) {
    std::vector<std::string> out;
    std::string cell;
    for (const char letter : line.substr(1)) {
        if (letter != '|') {
            cell += letter;
            continue;
        }
        out.push_back(cell.size() >= 2 ? cell.substr(1, cell.size() - 2) : "");
        cell.clear();
    }
    return out;
}

UnitCounts counts(double medianSamples, double largestSamples, double medianTransients, double largestTransients) {
    UnitCounts out;
    out.units = 4;
    out.medianSamples = medianSamples;
    out.largestSamples = largestSamples;
    out.medianTransients = medianTransients;
    out.largestTransients = largestTransients;
    return out;
}

}  // namespace

TEST(Report, MedianOfOddAndEvenCountsInAnyOrder) {
    EXPECT_DOUBLE_EQ(median({66, 39, 57}), 57);
    EXPECT_DOUBLE_EQ(median({39, 66, 57, 36}), 48);   // (39 + 57) / 2
    EXPECT_DOUBLE_EQ(median({36, 57, 66, 39}), 48);
    EXPECT_THROW(median({}), std::invalid_argument);
}

TEST(Report, LargestInBothOrdersAndNoneThrows) {
    EXPECT_DOUBLE_EQ(largest({39, 66, 57}), 66);
    EXPECT_DOUBLE_EQ(largest({66, 39}), 66);
    EXPECT_DOUBLE_EQ(largest({0}), 0);
    EXPECT_THROW(largest({}), std::invalid_argument);
}

// 0 s is a time
TEST(Report, CheckTimesReadOnlyTheTimedVerdictLines) {
    std::ifstream log(cases + "signoff-ihp-sg13g2.out");
    ASSERT_TRUE(log);
    const auto times = checkTimes(log);
    ASSERT_EQ(times.size(), 4u);
    EXPECT_EQ(times[0].check, "liberty");
    EXPECT_EQ(times[0].seconds, 2);
    EXPECT_EQ(times[1].check, "rebuilt");
    EXPECT_EQ(times[1].seconds, 0);
    EXPECT_EQ(times[2].check, "arcs");
    EXPECT_EQ(times[2].seconds, 21);
    EXPECT_EQ(times[3].check, "logic");
    EXPECT_EQ(times[3].seconds, 17);
}

TEST(Report, CheckLineWithoutATimeFailsNamingIt) {
    std::ifstream log(cases + "signoff-sky130hd.out");
    ASSERT_TRUE(log);
    const auto message = failure([&] { checkTimes(log); });
    EXPECT_NE(message.find("'PASS  logic        8 of 8 items passed, twelve s'"), std::string::npos) << message;

    const std::string end = "\nSIGNOFF PASS sky130hd\n";
    EXPECT_EQ(timesOf("PASS  arcs  1 of 1 items passed, 0 s" + end).size(), 1u);
    EXPECT_EQ(timesOf("N/A   goals  no bound, 5 s\n  PASS detail, 5 s" + end).size(), 0u);
    for (const std::string line : {"PASS  arcs  1 of 1 items passed", "OPEN  arcs  1 of 2 items passed, -1 s",
                                   "FAIL  arcs  1 of 2 items passed, 1.5 s", "FAIL  arcs", "PASS"})
        EXPECT_THROW(timesOf(line + end), std::runtime_error) << line;
}

TEST(Report, EmptyCutShortOrMissingLogFails) {
    EXPECT_THROW(timesOf(""), std::runtime_error);
    std::ifstream cutShort(cases + "signoff-cut-short.out");
    ASSERT_TRUE(cutShort);
    EXPECT_THROW(checkTimes(cutShort), std::runtime_error);
    std::ifstream missing(cases + "no-such.out");
    EXPECT_THROW(checkTimes(missing), std::runtime_error);
}

TEST(Report, SignoffTimesOfABuildFolderNameTheirLog) {
    const Scratch scratch;
    const auto folder = scratch.path() / "build";
    fs::create_directories(folder);
    EXPECT_TRUE(signoffTimes(folder.string()).empty());

    fs::copy_file(cases + "signoff-ihp-sg13g2.out", folder / "signoff-ihp-sg13g2.out");
    const auto times = signoffTimes(folder.string());
    ASSERT_EQ(times.size(), 4u);
    EXPECT_EQ(times[2].log, "signoff-ihp-sg13g2.out");
    EXPECT_EQ(times[2].time.check, "ihp-sg13g2 arcs");

    fs::copy_file(cases + "signoff-sky130hd.out", folder / "signoff-sky130hd.out");
    const auto message = failure([&] { signoffTimes(folder.string()); });
    EXPECT_NE(message.find("signoff-sky130hd.out"), std::string::npos) << message;
    EXPECT_THROW(signoffTimes((folder / "no-such").string()), std::exception);
}

TEST(Report, LongestCheckInBothOrdersAndNoneThrows) {
    EXPECT_EQ(longest({{"arcs", 34}, {"faults", 450}}).check, "faults");
    EXPECT_EQ(longest({{"faults", 450}, {"arcs", 34}}).check, "faults");
    EXPECT_EQ(longest({{"arcs", 34}, {"logic", 34}}).check, "arcs");
    EXPECT_THROW(longest({}), std::invalid_argument);
}

// 4192 s of simulation and 66 s of model loads over two cores is 35.5 minutes
// (4258 / 120 = 35.48), the figure of reports/release1.md.
TEST(Report, TwoCoreMinutesAgainstHandCalculation) {
    EXPECT_NEAR(twoCoreMinutes(4192 + 66), 35.48, 0.005);
    EXPECT_NEAR(twoCoreMinutes(1525), 12.71, 0.005);
}

// A>Y's worst quantity is cell_fall, the third, at 102 ps against 100 ps, and
// B>Y's is cell_rise, the first, at 53 ps against 50 ps.
// A>Y with its tight run at the fastest slew too: one run and 1.5 s more
TEST(Report, SecondTightRunCountsInTheUnitAndItsSeconds) {
    const Scratch scratch;
    const auto path = changedModel(scratch, [](json& m) {
        m["arcs"][0]["convergence"]["tight_fast"] = {{"seconds", 1.5}};
        m["arcs"][0]["convergence"]["runs"] = 3;
        m["counters"]["transients"] = m["counters"]["transients"].get<int>() + 1;
    });
    const auto model = readModel(path);
    EXPECT_EQ(model.arcs[0].convergenceRuns, 3);
    EXPECT_EQ(model.arcs[0].transients, 13);
    EXPECT_DOUBLE_EQ(model.tightSeconds, 12.0);
    EXPECT_EQ(model.convergenceRuns, 5);
}

TEST(Report, ModelFiguresAgainstHandCalculation) {
    const auto model = readModel(cases + "model.json");
    EXPECT_DOUBLE_EQ(model.simulationSeconds, 90.5);
    EXPECT_DOUBLE_EQ(model.convergenceSeconds, 30.25);
    EXPECT_DOUBLE_EQ(model.loadSeconds, 0);
    EXPECT_EQ(model.units, 3);
    EXPECT_EQ(model.transients, 40);
    EXPECT_EQ(model.convergenceRuns, 4);
    EXPECT_DOUBLE_EQ(model.halfStepSeconds, 1.0);   // 0.25 + 0.5 + 0.25
    EXPECT_DOUBLE_EQ(model.tightSeconds, 10.5);     // on A>Y alone
    ASSERT_EQ(model.arcs.size(), 5u);

    const auto& first = model.arcs[0];
    EXPECT_EQ(first.samples, 3);
    EXPECT_EQ(first.transients, 12);   // 3 samples, 6 proof points, calibration and both convergence runs
    EXPECT_EQ(first.convergenceRuns, 2);
    EXPECT_EQ(first.refits, 1);
    EXPECT_DOUBLE_EQ(first.stopRisk, 0.42);
    EXPECT_EQ(first.proofPoints.at("halton"), 2);
    EXPECT_EQ(first.proofPoints.at("side"), 1);
    EXPECT_EQ(first.proofPoints.at("risk"), 3);
    EXPECT_EQ(first.proofPoints.count("edge"), 0u);
    EXPECT_NEAR(first.proofPercent, 2.0, 1e-9);
    EXPECT_NEAR(first.proofPicoseconds, 2.0, 1e-9);

    const auto& second = model.arcs[1];
    EXPECT_FALSE(second.passed);
    EXPECT_EQ(second.transients, 5);   // its half step only
    EXPECT_NEAR(second.proofPercent, 6.0, 1e-9);
    EXPECT_NEAR(second.proofPicoseconds, 3.0, 1e-9);

    EXPECT_EQ(model.arcs[2].transients, 6);   // 2 + 2 + calibration and one convergence run

    EXPECT_TRUE(model.arcs[3].shared);
    EXPECT_TRUE(model.arcs[3].proven);
    EXPECT_FALSE(model.arcs[4].shared);
    EXPECT_FALSE(model.arcs[4].proven);
}

TEST(Report, ModelReadsOneArcOfEachPrior) {
    const auto model = readModel(cases + "model.json");
    ASSERT_EQ(model.arcs.size(), 5u);
    EXPECT_EQ(model.arcs[0].prior.kind, Prior::Kind::none);
    EXPECT_EQ(model.arcs[1].prior.kind, Prior::Kind::anchor);
    EXPECT_EQ(model.arcs[1].prior.corner, "tt_025C_1v80");
    EXPECT_EQ(model.arcs[1].prior.unit, "B>Y");
    EXPECT_EQ(model.arcs[1].prior.dropped, 2);
    EXPECT_EQ(model.arcs[0].prior.dropped, 0);
    EXPECT_EQ(model.arcs[2].prior.kind, Prior::Kind::none);
    EXPECT_EQ(model.arcs[3].prior.kind, Prior::Kind::none);
}

// the job no longer writes a side-state prior
TEST(Report, SideStatePriorFailsNamingFileArcAndField) {
    const Scratch scratch;
    for (const std::string prior : {"side state B>Y", "side state B@C>Y", "side state C>Y"}) {
        const auto path = changedModel(scratch, [&](json& m) { m["arcs"][2]["prior"] = prior; });
        const auto message = failure([&] { readModel(path); });
        EXPECT_NE(message.find(path + ": arc B@C>Y: field prior reads '" + prior + "'"), std::string::npos)
            << message;
    }
}

TEST(Report, ModelArcWithoutPriorFailsNamingFileAndField) {
    const Scratch scratch;
    const auto path = changedModel(scratch, [](json& m) { m["arcs"][1].erase("prior"); });
    const auto message = failure([&] { readModel(path); });
    EXPECT_NE(message.find(path + ": arc B>Y: no field prior"), std::string::npos) << message;
    const auto number = changedModel(scratch, [](json& m) { m["arcs"][1]["prior"] = 0; });
    EXPECT_NE(failure([&] { readModel(number); }).find("arc B>Y: field prior is not text"), std::string::npos);
}

TEST(Report, PriorTextOfEachKind) {
    EXPECT_EQ(parsePrior("none").kind, Prior::Kind::none);
    const auto anchor = parsePrior("anchor tt_025C_1v80 A@B>X");
    EXPECT_EQ(anchor.kind, Prior::Kind::anchor);
    EXPECT_EQ(anchor.corner, "tt_025C_1v80");
    EXPECT_EQ(anchor.unit, "A@B>X");
    for (const std::string garbled : {"", "None", "none ", "cold", "anchor", "anchor tt_025C_1v80",
                                      "anchor tt_025C_1v80 ", "anchor  A>X", "anchor tt_025C_1v80 A>X B>X",
                                      "Anchor tt_025C_1v80 A>X", "side state A@!B>X", "side state", "side A>X"}) {
        const auto message = failure([&] { parsePrior(garbled); });
        EXPECT_NE(message.find("field prior reads '" + garbled + "'"), std::string::npos) << message;
    }
}

TEST(Report, CheckPriorAgainstTheKitsAnchor) {
    const std::string anchor = "tt_025C_1v80", later = "ss_125C_1v62";
    auto unit = arc("A>Y", false, {"A>Y"});
    EXPECT_NO_THROW(checkPrior(unit, anchor, anchor));
    auto message = failure([&] { checkPrior(unit, later, anchor); });
    EXPECT_NE(message.find("arc A>Y at ss_125C_1v62 does not start from the anchor tt_025C_1v80"), std::string::npos)
        << message;
    unit.prior = parsePrior("anchor tt_025C_1v80 A>Y");
    EXPECT_NO_THROW(checkPrior(unit, later, anchor));
    message = failure([&] { checkPrior(unit, anchor, anchor); });
    EXPECT_NE(message.find("arc A>Y takes an anchor prior at the anchor tt_025C_1v80"), std::string::npos) << message;
    unit.prior = parsePrior("anchor ss_100C_1v60 A>Y");
    EXPECT_THROW(checkPrior(unit, later, anchor), std::runtime_error);
    EXPECT_NO_THROW(checkPrior(arc("A~pos>Y", true, {"A>Y"}), later, anchor));
}

TEST(Report, ModelCounterMissingOrTextFails) {
    auto message = failure([] { readModel(cases + "model-counter-missing.json"); });
    EXPECT_NE(message.find("model-counter-missing.json: no field convergence_s"), std::string::npos) << message;
    message = failure([] { readModel(cases + "model-counter-string.json"); });
    EXPECT_NE(message.find("model-counter-string.json: field simulation_s is not a number"), std::string::npos)
        << message;
    message = failure([] { readModel(cases + "model-garbled.json"); });
    EXPECT_NE(message.find("model-garbled.json"), std::string::npos) << message;
    EXPECT_THROW(readModel(cases + "no-such.json"), std::runtime_error);
}

TEST(Report, ModelArcMissingOrGarbledFails) {
    const Scratch scratch;
    EXPECT_NO_THROW(readModel(changedModel(scratch, [](json&) {})));
    const std::vector<std::pair<std::string, std::function<void(json&)>>> changes{
        {"model_load_s is negative", [](json& m) { m["counters"]["model_load_s"] = -0.001; }},
        {"no field transients", [](json& m) { m["counters"].erase("transients"); }},
        {"unit \"A>Y\" was rebuilt alone into this model", [](json& m) { m["rebuilt_unit"] = "A>Y"; }},
        {"field transients is not an integer", [](json& m) { m["counters"]["transients"] = 40.5; }},
        {"field transients counts 4 runs for 4 convergence runs", [](json& m) { m["counters"]["transients"] = 4; }},
        {"no arcs", [](json& m) { m["arcs"] = json::array(); }},
        {"arc A>Y: no field stop_risk", [](json& m) { m["arcs"][0].erase("stop_risk"); }},
        {"arc A>Y: field stop_risk is not a number", [](json& m) { m["arcs"][0]["stop_risk"] = "0.42"; }},
        {"arc A>Y: field refits is not an integer", [](json& m) { m["arcs"][0]["refits"] = 1.5; }},
        {"arc A>Y: field states holds no text", [](json& m) { m["arcs"][0]["states"] = {1}; }},
        {"arc A>Y: proof point of kind corner", [](json& m) { m["arcs"][0]["proof"][1]["points"][0]["kind"] = "corner"; }},
        {"arc A>Y: empty proof round", [](json& m) { m["arcs"][0]["proof"][1]["points"] = json::array(); }},
        {"arc A>Y: no proof round", [](json& m) { m["arcs"][0]["proof"] = json::array(); }},
        {"arc A>Y: passed without a worst point", [](json& m) { m["arcs"][0]["worst"] = nullptr; }},
        {"arc B>Y: missed without a worst point or a reason", [](json& m) {
             m["arcs"][1]["worst"] = nullptr;
             m["arcs"][1]["reason"] = "";
         }},
        {"arc A>Y: proof entry without field direct.cell_fall",
         [](json& m) { m["arcs"][0]["worst"]["direct"].erase("cell_fall"); }},
        {"arc A>Y: proof entry field ratio.cell_rise is not a finite number",
         [](json& m) { m["arcs"][0]["worst"]["ratio"]["cell_rise"] = nullptr; }},
        {"arc B~neg>Y: passed without a worst point", [](json& m) { m["defaults"][1]["passed"] = true; }},
        {"no field name", [](json& m) { m["defaults"][0].erase("name"); }},
        {"arc A>Y: field prior reads 'cold'", [](json& m) { m["arcs"][0]["prior"] = "cold"; }},
        {"arc A>Y: field prior is not text", [](json& m) { m["arcs"][0]["prior"] = nullptr; }},
        {"arc B>Y: prior is the anchor's A>Y", [](json& m) { m["arcs"][1]["prior"] = "anchor tt_025C_1v80 A>Y"; }},
        {"arc B>Y: no field prior_dropped", [](json& m) { m["arcs"][1].erase("prior_dropped"); }},
        {"arc B>Y: no field convergence", [](json& m) { m["arcs"][1].erase("convergence"); }},
        {"arc B>Y: no field runs", [](json& m) { m["arcs"][1]["convergence"].erase("runs"); }},
        {"arc B>Y: field runs is not an integer", [](json& m) { m["arcs"][1]["convergence"]["runs"] = "2"; }},
        {"arc B>Y: field runs counts 4 convergence runs", [](json& m) { m["arcs"][1]["convergence"]["runs"] = 4; }},
        {"arc B>Y: field runs counts 3 convergence runs against its 0 tight records",
         [](json& m) { m["arcs"][1]["convergence"]["runs"] = 3; }},
        {"arc A>Y: field tight_fast is neither a run nor a note",
         [](json& m) { m["arcs"][0]["convergence"]["tight_fast"] = 9.0; }},
        {"arc B>Y: field runs counts 0 convergence runs", [](json& m) { m["arcs"][1]["convergence"]["runs"] = 0; }},
        {"arc B>Y: field runs counts 1 convergence runs against its 1 tight records",
         [](json& m) { m["arcs"][1]["convergence"]["tight"] = {{"seconds", 9.0}}; }},
        {"arc A>Y: field runs counts 2 convergence runs against its 0 tight records",
         [](json& m) { m["arcs"][0]["convergence"]["tight"] = "not run"; }},
        {"arc B>Y: field tight is neither a run nor a note", [](json& m) { m["arcs"][1]["convergence"]["tight"] = 9.0; }},
        {"arc B>Y: no field seconds", [](json& m) { m["arcs"][1]["convergence"]["half_step"].erase("seconds"); }},
        {"arc B>Y: no field half_step", [](json& m) { m["arcs"][1]["convergence"].erase("half_step"); }},
        {"arc B>Y: field prior_dropped holds no text", [](json& m) { m["arcs"][1]["prior_dropped"][0] = 1; }},
        {"arc A>Y: field prior_dropped names cell_fall of a cold unit",
         [](json& m) { m["arcs"][0]["prior_dropped"] = {"cell_fall"}; }}};
    for (const auto& [expected, change] : changes) {
        const auto message = failure([&] { readModel(changedModel(scratch, change)); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
}

// 3 ps over 100 ps
TEST(Report, GridColumnNamesEachProblem) {
    GroupCheck missed = check("C>Y", GridProblem::none);
    missed.checked = false;
    missed.verdict.worst.clear();
    missed.missedProof = true;
    const auto columns = gridColumns({check("A>Y", GridProblem::none), check("B>Y", GridProblem::stale),
                                      check("A@B>Y", GridProblem::unreadable), check("A@!B>Y", GridProblem::foreign),
                                      check("A~pos>Y", GridProblem::noTable), missed});
    EXPECT_EQ(columns.at("inv A>Y").text, "3.00%, 3.00 ps at 0.25 ns, 10 fF");
    EXPECT_DOUBLE_EQ(columns.at("inv A>Y").ratio, 0.6);
    EXPECT_EQ(columns.at("inv B>Y").text, "stale grid");
    EXPECT_LT(columns.at("inv B>Y").ratio, 0);
    EXPECT_EQ(columns.at("inv A@B>Y").text, "unreadable grid");
    EXPECT_EQ(columns.at("inv A@!B>Y").text, "grid of another unit");
    EXPECT_EQ(columns.at("inv A~pos>Y").text, "no table in the library");
    EXPECT_EQ(columns.at("inv C>Y").text, "not written");
}

TEST(Report, GridColumnWorstNodeInBothOrders) {
    auto reversed = check("A>Y", GridProblem::none);
    std::swap(reversed.verdict.worst[0], reversed.verdict.worst[1]);
    for (const auto& each : {check("A>Y", GridProblem::none), reversed}) {
        const auto columns = gridColumns({each});
        EXPECT_DOUBLE_EQ(columns.at("inv A>Y").ratio, 0.6);
        EXPECT_EQ(columns.at("inv A>Y").text, "3.00%, 3.00 ps at 0.25 ns, 10 fF");
    }
}

TEST(Report, GridColumnOfADefaultTakesItsStatesProblem) {
    auto columns = gridColumns({check("A@B>Y", GridProblem::unreadable), check("B>Y", GridProblem::stale)});
    EXPECT_EQ(gridColumn(columns, "inv", arc("A~pos>Y", true, {"A@!B>Y", "A@B>Y"})).text, "unreadable grid");
    EXPECT_EQ(gridColumn(columns, "inv", arc("B~pos>Y", true, {"B>Y"})).text, "no grid");
    EXPECT_EQ(gridColumn(columns, "inv", arc("C>Y", false, {"C>Y"})).text, "no grid");
    EXPECT_THROW(requireUsed(columns, "nokit tt"), std::runtime_error);
    EXPECT_EQ(gridColumn(columns, "inv", arc("A@B>Y", false, {"A@B>Y"})).text, "unreadable grid");
    EXPECT_EQ(gridColumn(columns, "inv", arc("B>Y", false, {"B>Y"})).text, "stale grid");
    EXPECT_NO_THROW(requireUsed(columns, "nokit tt"));
}

TEST(Report, GridCheckWithoutANodeOrTwiceFails) {
    auto empty = check("A>Y", GridProblem::none);
    empty.verdict.worst.clear();
    EXPECT_THROW(gridColumns({empty}), std::runtime_error);
    auto unchecked = check("A>Y", GridProblem::none);
    unchecked.checked = false;
    EXPECT_THROW(gridColumns({unchecked}), std::runtime_error);
    EXPECT_THROW(gridColumns({check("A>Y", GridProblem::none), check("A>Y", GridProblem::stale)}), std::runtime_error);
}

TEST(Report, CiTimeSectionKeepsTheTableWhole) {
    std::ifstream in(cases + "ci_time.md");
    const std::string table{std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
    const auto section = ciTimeSection(cases + "ci_time.md");
    EXPECT_NE(section.find(table), std::string::npos);
    EXPECT_NE(section.find("Measured by one run of .ci/time"), std::string::npos);
    EXPECT_EQ(section.find("make ci-time"), std::string::npos);
}

TEST(Report, CiTimeFileMissingOrEmptyFails) {
    EXPECT_THROW(ciTimeSection(cases + "no-such.md"), std::runtime_error);
    EXPECT_THROW(ciTimeSection(cases + "ci_time-empty.md"), std::runtime_error);
}

TEST(Report, SourceNamesTheRunOrTheCommit) {
    Options options;
    options.source = "the two-core run of .ci/time";
    EXPECT_EQ(describeSource(options), "the two-core run of .ci/time");
    options.source.clear();
    options.root = ADAPT_SOURCE_DIR;
    EXPECT_EQ(describeSource(options).rfind("the sources of commit ", 0), 0u);
    const Scratch scratch;
    options.root = scratch.file("no_git");
    fs::create_directories(options.root);
    EXPECT_THROW(describeSource(options), std::runtime_error);
}

TEST(Report, UnwritableReportFails) {
    EXPECT_THROW(save(cases + "model.json/release.md", "text"), std::exception);
}

// Study rows

TEST(Report, PriorStudyRowsAndItsCommit) {
    const auto study = readPriorStudy(cases + "prior_study.csv");
    EXPECT_EQ(study.commit, "0123abc");
    ASSERT_EQ(study.rows.size(), 4u);
    const auto& row = study.rows[3];
    EXPECT_EQ(row.prior, "side state");
    EXPECT_EQ(row.kit, "sky130hd");
    EXPECT_EQ(row.variant, "plain");
    EXPECT_EQ(row.corner, "tt_025C_1v80");
    EXPECT_EQ(row.cell, "sky130_fd_sc_hd__nand3_1");
    EXPECT_EQ(row.unit, "B@C>Y");
    EXPECT_EQ(row.coldSamples, 39);
    EXPECT_DOUBLE_EQ(row.coldWorst, 0.33);
    EXPECT_EQ(row.plainSamples, 24);
    EXPECT_DOUBLE_EQ(row.plainWorst, 0.41);
    EXPECT_EQ(row.warpedSamples, 15);
    EXPECT_DOUBLE_EQ(row.warpedWorst, 0.38);
}

// B>Y has an extracted row of 45 next to its plain 42
TEST(Report, ColdOnGridTakesThePlainRowOfTheUnit) {
    const auto study = readPriorStudy(cases + "prior_study.csv");
    const std::string cell = "sky130_fd_sc_hd__nand3_1";
    EXPECT_EQ(coldOnGrid(study, "sky130hd", "ss_125C_1v62", cell, "B>Y"), 42);
    EXPECT_EQ(coldOnGrid(study, "sky130hd", "ss_125C_1v62", cell, "A>Y"), 36);
    EXPECT_EQ(coldOnGrid(study, "sky130hd", "tt_025C_1v80", cell, "B@C>Y"), 39);
    EXPECT_FALSE(coldOnGrid(study, "sky130hd", "tt_025C_1v80", cell, "A>Y"));
    EXPECT_FALSE(coldOnGrid(study, "ihp-sg13g2", "ss_125C_1v62", cell, "B>Y"));
    EXPECT_FALSE(coldOnGrid(study, "sky130hd", "ss_125C_1v62", "sky130_fd_sc_hd__nand2_1", "B>Y"));
}

// corner rows 42 + 45 + 36 cold and 18 + 21 + 12 warped, the side state left out
TEST(Report, CornerTotalsAgainstHandCount) {
    const auto totals = cornerTotals(readPriorStudy(cases + "prior_study.csv"));
    EXPECT_EQ(totals.units, 3);
    EXPECT_EQ(totals.cold, 123);
    EXPECT_EQ(totals.warped, 51);

    PriorStudy sideOnly = readPriorStudy(cases + "prior_study.csv");
    sideOnly.rows.erase(sideOnly.rows.begin(), sideOnly.rows.begin() + 3);
    EXPECT_THROW(cornerTotals(sideOnly), std::runtime_error);
}

TEST(Report, PriorStudyMissingHeaderlessOrGarbledFails) {
    const std::vector<std::pair<std::string, std::string>> files{
        {"no-such.csv", "no prior study"},
        {"prior_study-headerless.csv", "the second line is not the header"},
        {"prior_study-garbled.csv", "line 4 does not parse: 'corner,sky130hd,plain,ss_125C_1v62,"},
        {"prior_study-no-commit.csv", "the first line names no commit"},
        {"ci_time-empty.md", "the first line names no commit"}};
    for (const auto& [file, expected] : files) {
        const auto message = failure([&] { readPriorStudy(cases + file); });
        EXPECT_NE(message.find(cases + file), std::string::npos) << message;
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
}

TEST(Report, PriorStudyLinesJustPastEachLimit) {
    const Scratch scratch;
    const std::string head = "corner,sky130hd,plain,ss_125C_1v62,sky130_fd_sc_hd__nand3_1,B>Y,";
    const std::string made = "# made by make study at ";
    const std::string tail = ": grid_study priors";
    const std::vector<std::pair<std::size_t, std::string>> passing{
        {0, made + "0123abc" + tail},
        {0, made + std::string(40, 'f') + tail},
        {2, head + "1,0,1,0,1,0"},
        {2, head + "999999,1.5e-3,30,0.72,18,0.55"},
        {2, ""}};
    for (const auto& [index, text] : passing)
        EXPECT_NO_THROW(readPriorStudy(changedStudy(scratch, index, text))) << text;

    const std::vector<std::pair<std::size_t, std::string>> failing{
        {0, made + "0123ab" + tail},
        {0, made + std::string(41, 'f') + tail},
        {0, made + "0123ABC" + tail},
        {0, made + "0123abc"},
        {1, "prior,kit,variant,corner,cell,unit,cold_samples,cold_worst,plain_samples,plain_worst,warped_samples"},
        {1, "prior,kit,variant,corner,cell,unit,cold_samples,cold_worst,plain_samples,plain_worst,warped_samples,"
            "warped_worst "},
        {2, head + "0,0.61,30,0.72,18,0.55"},
        {2, head + "42,0.61,30,0.72,0,0.55"},
        {2, head + "1000000,0.61,30,0.72,18,0.55"},
        {2, head + "-42,0.61,30,0.72,18,0.55"},
        {2, head + "42.5,0.61,30,0.72,18,0.55"},
        {2, head + "42,-0.61,30,0.72,18,0.55"},
        {2, head + "42,0.61x,30,0.72,18,0.55"},
        {2, head + "42,nan,30,0.72,18,0.55"},
        {2, head + "42,1e400,30,0.72,18,0.55"},
        {2, head + "42,,30,0.72,18,0.55"},
        {2, head + "42,0.61,30,0.72,18"},
        {2, head + "42,0.61,30,0.72,18,0.55,1"},
        {2, "corners,sky130hd,plain,ss_125C_1v62,sky130_fd_sc_hd__nand3_1,B>Y,42,0.61,30,0.72,18,0.55"},
        {2, "corner,sky130hd,plain,ss_125C_1v62,,B>Y,42,0.61,30,0.72,18,0.55"},
        {2, "corner,sky130hd,plain,ss_125C_1v62,sky130_fd_sc_hd__nand3_1,A>Y,42,0.61,30,0.72,18,0.55"},
        {4, " "}};
    for (const auto& [index, text] : failing)
        EXPECT_THROW(readPriorStudy(changedStudy(scratch, index, text)), std::runtime_error) << text;
}

TEST(Report, PriorStudyWithoutRowsOrWithABlankLineFails) {
    const Scratch scratch;
    const auto empty = scratch.file("study_rows.csv");
    std::ofstream(empty)
        << "# made by make study at 0123abc: grid_study priors\n"
        << "prior,kit,variant,corner,cell,unit,cold_samples,cold_worst,plain_samples,plain_worst,warped_samples,"
           "warped_worst\n";
    EXPECT_NE(failure([&] { readPriorStudy(empty); }).find("no unit"), std::string::npos);
    std::ofstream(empty, std::ios::app) << "\n";
    EXPECT_NE(failure([&] { readPriorStudy(empty); }).find("line 3 does not parse"), std::string::npos);
}

// Arc table

TEST(Report, ArcLineGivesThePriorAndTheColdSamples) {
    const auto model = readModel(cases + "model.json");
    const auto study = readPriorStudy(cases + "prior_study.csv");
    const std::string later = "ss_125C_1v62", anchor = "tt_025C_1v80";
    const std::vector<std::pair<std::string, std::size_t>> placed{
        {later, 0}, {later, 1}, {anchor, 2}, {anchor, 0}, {later, 3}};
    std::vector<std::vector<std::string>> lines;
    for (const auto& [corner, index] : placed) {
        Row row{"sky130hd", corner, "sky130_fd_sc_hd__nand3_1", corner == later, model.arcs[index], {"no grid"}, {}};
        if (!row.arc.isDefault) row.cold = coldOnGrid(study, row.kit, corner, row.cell, row.arc.name);
        lines.push_back(cellsOf(arcLine(row)));
    }
    for (const auto& cells : lines) ASSERT_EQ(cells.size(), 15u);
    const std::vector<std::vector<std::string>> expected{
        {"A>Y", "3", "none", "36"}, {"B>Y", "1", "anchor, 2 of 4 cold", "42"}, {"B@C>Y", "2", "none", "39"},
        {"A>Y", "3", "none", ""}, {"A~neg>Y", "as its state", "", ""}};
    for (std::size_t k = 0; k < expected.size(); ++k) {
        EXPECT_EQ(lines[k][3], expected[k][0]);
        EXPECT_EQ(lines[k][4], expected[k][1]) << expected[k][0];
        EXPECT_EQ(lines[k][5], expected[k][2]) << expected[k][0];
        EXPECT_EQ(lines[k][6], expected[k][3]) << expected[k][0];
    }
    EXPECT_EQ(lines[1][7], "0.50");
}

// Later corners: samples 30, 9, 21 (median 21) and transients 63, 42, 54
// (median 54). All units: 9, 11, 13, 21, 30, 40, 60 (median 21) and
// transients 42, 44, 46 within 49. The default row's zeros count nowhere.
TEST(Report, SampleSummaryAgainstHandCountInBothOrders) {
    std::vector<Row> rows{unitRow("ss_125C_1v62", true, "A>Y", 30, 63, "anchor tt_025C_1v80 A>Y"),
                          unitRow("tt_025C_1v80", false, "A>Y", 60, 93),
                          unitRow("ss_125C_1v62", true, "B>Y", 9, 42, "anchor tt_025C_1v80 B>Y"),
                          unitRow("tt_025C_1v80", false, "B@C>Y", 13, 46),
                          unitRow("ss_125C_1v62", true, "B@C>Y", 21, 54, "anchor tt_025C_1v80 B@C>Y"),
                          unitRow("tt_025C_1v80", false, "B@!C>Y", 11, 44),
                          unitRow("tt_025C_1v80", false, "B>Y", 40, 73)};
    Row defaultRow{"sky130hd", "ss_125C_1v62", "sky130_fd_sc_hd__nand3_1", true, arc("B~neg>Y", true, {"B>Y"}),
                   {"no grid"}, {}};
    rows.push_back(defaultRow);
    auto reversed = rows;
    std::reverse(reversed.begin(), reversed.end());
    for (const auto& each : {rows, reversed}) {
        const auto summary = sampleSummary(each);
        EXPECT_EQ(summary.later.units, 3);
        EXPECT_DOUBLE_EQ(summary.later.medianSamples, 21);
        EXPECT_DOUBLE_EQ(summary.later.largestSamples, 30);
        EXPECT_EQ(summary.later.samplesWithin, 1);
        EXPECT_DOUBLE_EQ(summary.later.medianTransients, 54);
        EXPECT_DOUBLE_EQ(summary.later.largestTransients, 63);
        EXPECT_EQ(summary.later.transientsWithin, 1);

        EXPECT_EQ(summary.all.units, 7);
        EXPECT_DOUBLE_EQ(summary.all.medianSamples, 21);
        EXPECT_DOUBLE_EQ(summary.all.largestSamples, 60);
        EXPECT_EQ(summary.all.samplesWithin, 2);
        EXPECT_DOUBLE_EQ(summary.all.largestTransients, 93);
        EXPECT_EQ(summary.all.transientsWithin, 3);
    }
}

TEST(Report, SampleSummaryWithoutALaterCornerFails) {
    const auto laterRow = unitRow("ss_125C_1v62", true, "A>Y", 30, 63, "anchor tt_025C_1v80 A>Y");
    const auto coldRow = unitRow("tt_025C_1v80", false, "A>Y", 60, 93);
    const auto secondColdRow = unitRow("tt_025C_1v80", false, "B@C>Y", 13, 46);
    EXPECT_NO_THROW(sampleSummary({laterRow, coldRow}));
    EXPECT_NO_THROW(sampleSummary({laterRow}));
    const auto message = failure([&] { sampleSummary({coldRow, secondColdRow}); });
    EXPECT_NE(message.find("no sampled unit at a later corner"), std::string::npos) << message;
    EXPECT_THROW(sampleSummary({}), std::runtime_error);
}

// The anchor is cold on purpose, so only the later corners are judged.
TEST(Report, MissParagraphNamesTheLaterCornerFiguresPastEachTarget) {
    const auto anchorMisses = counts(60, 66, 90, 104);
    EXPECT_EQ(missParagraph({anchorMisses, counts(12, 12, 49, 49)}), "");

    auto text = missParagraph({anchorMisses, counts(12, 13, 40, 49)});
    EXPECT_EQ(text, "At the later corners the largest samples per arc, 13, misses the target of 12, and the median, "
                    "12.0, meets it. signoff/pending carries the miss.\n\n");
    text = missParagraph({anchorMisses, counts(12.5, 13, 40, 49)});
    EXPECT_NE(text.find("the median and largest samples per arc, 12.5 and 13, miss the target of 12."),
              std::string::npos) << text;

    text = missParagraph({anchorMisses, counts(5, 9, 49, 50)});
    EXPECT_EQ(text, "The largest transients per unit at the later corners, 50, misses 49, and the median, 49.0, meets "
                    "it. signoff/pending carries the miss.\n\n");
    text = missParagraph({anchorMisses, counts(5, 9, 49.5, 50)});
    EXPECT_EQ(text, "The median and largest transients per unit at the later corners, 49.5 and 50, miss 49. "
                    "signoff/pending carries the miss.\n\n");
    text = missParagraph({anchorMisses, counts(20, 30, 49.5, 50)});
    EXPECT_EQ(text, "At the later corners the median and largest samples per arc, 20.0 and 30, miss the target of 12. "
                    "The median and largest transients per unit at the later corners, 49.5 and 50, miss 49. "
                    "signoff/pending carries both misses.\n\n");
}

// 35 x (20 + 0.5) + 89 x (30 + 0.5) + 60 x 19 + 1440 x 0.5 + 60 x 2 + 30 x 10 + 3 x 2 x 100 seconds
// and 14 minutes of the plan's estimates: 11.958 + 45.242 + 19 + 12 + 2 + 14 + 5 + 10 = 119.2 CPU minutes
TEST(Report, BudgetProjectionAgainstHandCalculation) {
    BudgetInputs inputs;
    inputs.anchorUnitSeconds = 20;
    inputs.laterUnitSeconds = 30;
    inputs.halfStepPerUnit = 0.5;
    inputs.tightPerJob = 19;
    inputs.secondsPerRun = 0.5;
    inputs.loadPerJob = 2;
    inputs.signoffPerCellCorner = 10;
    inputs.secondsPerFault = 100;
    const auto budget = projectBudget(inputs);
    ASSERT_EQ(budget.lines.size(), 10u);
    const std::vector<double> minutes{717.5 / 60, 2714.5 / 60, 19, 12, 2, 3, 6, 5, 5, 10};
    for (std::size_t k = 0; k < minutes.size(); ++k)
        EXPECT_NEAR(budget.lines[k].cpuMinutes, minutes[k], 1e-9) << budget.lines[k].item;
    EXPECT_EQ(budget.lines[0].item, "cold units, at the anchors");
    EXPECT_EQ(budget.lines[0].basis, "35 units at 20.0 s and 0.5 s of half-step runs");
    EXPECT_EQ(budget.lines[2].basis, "60 jobs at 19.0 s");
    EXPECT_NEAR(budget.cpuMinutes, 717.5 / 60 + 2714.5 / 60 + 62, 1e-9);
    EXPECT_NEAR(budget.twoCoreMinutes, budget.cpuMinutes / 2, 1e-12);

    // a later unit twice as dear moves only its own line
    inputs.laterUnitSeconds = 65;
    EXPECT_NEAR(projectBudget(inputs).lines[1].cpuMinutes, 89.0 * 65.5 / 60, 1e-9);
    EXPECT_NEAR(projectBudget(inputs).lines[0].cpuMinutes, 717.5 / 60, 1e-9);
}

TEST(Report, BudgetCostNegativeOrNotFiniteFails) {
    BudgetInputs inputs;
    EXPECT_NO_THROW(projectBudget(inputs));
    inputs.secondsPerFault = -1;
    EXPECT_THROW(projectBudget(inputs), std::invalid_argument);
    inputs.secondsPerFault = 0;
    inputs.loadPerJob = std::nan("");
    EXPECT_THROW(projectBudget(inputs), std::invalid_argument);
    inputs.loadPerJob = 0;
    inputs.anchorUnitSeconds = std::numeric_limits<double>::infinity();
    EXPECT_THROW(projectBudget(inputs), std::invalid_argument);
}

TEST(Report, BudgetSentenceJustPastEachLimit) {
    Budget budget;
    budget.twoCoreMinutes = 45;
    EXPECT_NE(budgetSentence(budget).find("which fits the 60 minutes CI may take and fits the 45"), std::string::npos);
    budget.twoCoreMinutes = 45.01;
    EXPECT_NE(budgetSentence(budget).find("which fits the 60 minutes CI may take and does not fit the 45"),
              std::string::npos);
    budget.twoCoreMinutes = 60;
    EXPECT_NE(budgetSentence(budget).find("which fits the 60"), std::string::npos);
    budget.twoCoreMinutes = 60.01;
    EXPECT_NE(budgetSentence(budget).find("which does not fit the 60 minutes CI may take and does not fit the 45"),
              std::string::npos);
}

// Side-by-side bench

namespace {

const std::string benchCase = cases + "bench/sky130hd.json";

// sky130hd bench file with one change
std::string changedBench(const Scratch& scratch, const std::function<void(json&)>& change) {
    std::ifstream in(benchCase);
    json bench = json::parse(in);
    change(bench);
    const auto path = scratch.file("bench.json");
    std::ofstream(path) << bench.dump();
    return path;
}

}  // namespace

TEST(Report, BenchFileReadsBothSides) {
    const auto bench = readBench(benchCase);
    EXPECT_EQ(bench.kit, "sky130hd");
    EXPECT_EQ(bench.corner, "ss_125C_1v62");
    EXPECT_EQ(bench.cell, "sky130_fd_sc_hd__clkinv_8");
    EXPECT_EQ(bench.unit, "A>Y");
    EXPECT_EQ(bench.indexSlews, 7u);
    EXPECT_EQ(bench.indexLoads, 7u);
    EXPECT_EQ(bench.kitGrid.transients, 50);
    EXPECT_DOUBLE_EQ(bench.kitGrid.simulationSeconds, 21.34);
    EXPECT_DOUBLE_EQ(bench.kitGrid.modelLoadSeconds, 10.6);
    EXPECT_EQ(bench.kitGrid.worst.quantity, "cell_rise");
    EXPECT_DOUBLE_EQ(bench.kitGrid.worst.ratio, 1.4436);
    EXPECT_EQ(bench.kitGrid.nodesOver, 34);
    EXPECT_EQ(bench.job.transients, 91);
    EXPECT_EQ(bench.job.worst.quantity, "rise_transition");
    EXPECT_DOUBLE_EQ(bench.job.worst.load, 4.313e-14);
    EXPECT_EQ(bench.job.nodesOver, 0);
    EXPECT_EQ(bench.job.nodes, 1156);
    EXPECT_EQ(bench.prior, "anchor tt_025C_1v80 A>Y");
    EXPECT_TRUE(bench.proofPassed);
}

TEST(Report, BenchFileMissingFailsNamingIt) {
    const auto path = cases + "bench/nokit.json";
    EXPECT_NE(failure([&] { readBench(path); }).find("no bench file " + path), std::string::npos);
}

TEST(Report, BenchFieldMissingFailsNamingFileAndField) {
    const Scratch scratch;
    const std::vector<std::pair<std::function<void(json&)>, std::string>> cuts{
        {[](json& bench) { bench.erase("unit"); }, "no field unit"},
        {[](json& bench) { bench["index"].erase("load"); }, "no field load"},
        {[](json& bench) { bench.erase("kit_grid"); }, "kit_grid: no field kit_grid"},
        {[](json& bench) { bench["kit_grid"].erase("simulation_s"); }, "kit_grid: no field simulation_s"},
        {[](json& bench) { bench["job"]["worst"].erase("direct"); }, "job: worst: no field direct"},
        {[](json& bench) { bench["job"].erase("nodes_over"); }, "job: no field nodes_over"},
        {[](json& bench) { bench["job"].erase("proof_passed"); }, "job: no field proof_passed"}};
    for (const auto& [cut, field] : cuts) {
        const auto path = changedBench(scratch, cut);
        const auto message = failure([&] { readBench(path); });
        EXPECT_NE(message.find(path + ": " + field), std::string::npos) << message;
    }
}

TEST(Report, BenchValueGarbledOrJustPastALimitFails) {
    const Scratch scratch;
    const std::vector<std::pair<std::function<void(json&)>, std::string>> garbles{
        {[](json& bench) { bench["kit_grid"]["transients"] = "fifty"; }, "kit_grid: field transients is not an integer"},
        {[](json& bench) { bench["kit_grid"]["transients"] = 0; }, "kit_grid: field transients is not positive"},
        {[](json& bench) { bench["job"]["model_load_s"] = -0.01; }, "job: field model_load_s is negative"},
        {[](json& bench) { bench["job"]["worst"]["ratio"] = nullptr; }, "job: worst: field ratio is not a number"},
        {[](json& bench) { bench["job"]["worst"]["ratio"] = -0.01; }, "job: worst: field ratio is negative"},
        {[](json& bench) { bench["kit_grid"]["worst"]["quantity"] = "cell_rize"; }, "field quantity names cell_rize"},
        {[](json& bench) { bench["kit_grid"]["worst"]["load"] = 0; }, "field slew or load is not positive"},
        {[](json& bench) { bench["job"]["nodes_over"] = 1157; }, "job: field nodes_over lies outside 0 to 1156"},
        {[](json& bench) { bench["job"]["nodes_over"] = -1; }, "job: field nodes_over lies outside 0 to 1156"},
        {[](json& bench) { bench["index"]["slew"] = 1; }, "field index is smaller than 2 by 2"},
        {[](json& bench) { bench["deck_key"] = std::string(63, 'a'); }, "field deck_key reads"},
        {[](json& bench) { bench["job"]["prior"] = "none"; }, "job: field prior reads 'none'"},
        {[](json& bench) { bench["job"]["prior"] = "anchor"; }, "job: field prior reads 'anchor'"}};
    for (const auto& [garble, field] : garbles) {
        const auto path = changedBench(scratch, garble);
        const auto message = failure([&] { readBench(path); });
        EXPECT_NE(message.find(path + ": "), std::string::npos) << message;
        EXPECT_NE(message.find(field), std::string::npos) << message;
    }

    // at each limit
    const auto limits = changedBench(scratch, [](json& bench) {
        bench["kit_grid"]["transients"] = 1;
        bench["job"]["nodes_over"] = 1156;
        bench["kit_grid"]["nodes_over"] = 0;
        bench["index"]["slew"] = 2;
        bench["job"]["model_load_s"] = 0;
    });
    EXPECT_EQ(failure([&] { readBench(limits); }), "no failure");
}

// Hand count of the two case files: 21.34 s reads 21.3, 1.4436 reads 1.44,
// 190.6 fF is 1.906e-13 F, and the IHP job missed its proof
TEST(Report, BenchRowsAgainstHandCount) {
    const auto section = benchSection({readBench(benchCase), readBench(cases + "bench/ihp-sg13g2.json")},
                                      "build/bench", "the sources of commit 1234567 in build");
    EXPECT_EQ(section.rfind("## Side-by-side bench\n\n", 0), 0u);
    EXPECT_NE(section.find("anchor models of the sources of commit 1234567 in build, and its files were read from "
                           "build/bench."),
              std::string::npos);

    std::vector<std::vector<std::string>> rows;
    std::istringstream lines(section);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("| sky130hd", 0) == 0 || line.rfind("| ihp-sg13g2", 0) == 0) rows.push_back(cellsOf(line));
    const std::vector<std::vector<std::string>> expected{
        {"sky130hd", "sky130_fd_sc_hd__clkinv_8 A>Y", "ss_125C_1v62", "7 by 7", "50", "21.3",
         "1.44 of the bound, cell_rise at 1.097 ns, 190.6 fF", "91", "37.5",
         "0.41 of the bound, rise_transition at 0.8018 ns, 43.13 fF"},
        {"ihp-sg13g2", "sg13g2_buf_8 A>X", "slow_1p08V_m40C", "7 by 7", "52", "13.6",
         "2.01 of the bound, rise_transition at 0.5416 ns, 48.99 fF", "73", "15.2",
         "1.05 of the bound, cell_fall at 0.1589 ns, 1 fF, not written (proof missed)"}};
    EXPECT_EQ(rows, expected);
}

// Left-out cells

namespace {

const std::string anchorCorner = "tt_025C_1v80", laterCorner = "ss_125C_1v62";
const std::string nand3 = "sky130_fd_sc_hd__nand3_1", inverter = "sky130_fd_sc_hd__inv_1";
const std::string failedReason = "ngspice stopped: timestep too small | at 1.2 ns\nsee characterise.log";

const std::string smallKit = R"toml(name = "sky130hd"
library_prefix = "adapttables_sky130hd"
netlist = "cells.spice"
lef = "cells.lef"

[models]
library = "models.lib"
sections = { tt = "tt", ss = "ss" }

[[supply]]
pin = "VPWR"
rail = "vdd"
pg_type = "primary_power"

[liberty]
header = "header.lib"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25
group = "ci"

[[corner]]
name = "ss_125C_1v62"
process = "ss"
vdd = 1.62
temp = 125
group = "ci"
)toml";

const std::string smallCells = R"toml([[cell]]
name = "sky130_fd_sc_hd__nand3_1"
inputs = ["A", "B", "C"]
outputs = ["Y"]
function = { Y = "!(A&B&C)" }

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
)toml";

void put(const fs::path& path, const std::string& text) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << text;
}

fs::path jobFolder(const Options& options, const std::string& corner, const std::string& cell) {
    return fs::path(options.build) / "sky130hd" / "plain" / corner / cell;
}

// model.json of the cases, with the priors a job writes at the corner
void putModel(const Options& options, const std::string& corner, const std::string& cell) {
    std::ifstream in(cases + "model.json");
    json model = json::parse(in);
    for (auto& arc : model["arcs"]) {
        if (corner == anchorCorner) {
            arc["prior"] = "none";
            arc["prior_dropped"] = json::array();
        } else {
            arc["prior"] = "anchor " + anchorCorner + " " + arc["name"].get<std::string>();
        }
    }
    put(jobFolder(options, corner, cell) / "model.json", model.dump());
}

json failureRecord(const std::string& corner, const std::string& cell) {
    return {{"kit", "sky130hd"}, {"variant", "plain"}, {"corner", corner}, {"cell", cell}, {"reason", failedReason}};
}

fs::path failedPath(const Options& options) { return jobFolder(options, laterCorner, inverter) / "failed.json"; }

// Two CI corners of sky130hd without grids. nand3_1 has a model at both, and
// inv_1 a model at the anchor and a failure record at the later corner.
Options smallBuild(const Scratch& scratch) {
    Options options;
    options.root = scratch.file("root");
    options.build = scratch.file("build");
    options.output = scratch.file("release1.md");
    options.source = "the small build";
    put(fs::path(options.root) / "kits" / "sky130hd.toml", smallKit);
    put(fs::path(options.root) / "cells" / "sky130hd.toml", smallCells);
    put(fs::path(options.root) / "signoff" / "sky130hd.toml", "[[fault]]\n");
    fs::create_directories(fs::path(options.root) / "reports");
    fs::copy_file(cases + "prior_study.csv", fs::path(options.root) / options.study);
    fs::create_directories(fs::path(options.build) / "bench");
    fs::copy_file(benchCase, fs::path(options.build) / "bench" / "sky130hd.json");
    put(fs::path(options.build) / "signoff-sky130hd.out",
        "PASS  arcs    1 of 1 items passed, 30 s\nPASS  faults  1 of 1 items passed, 100 s\nSIGNOFF PASS sky130hd\n");
    for (const auto& corner : {anchorCorner, laterCorner}) putModel(options, corner, nand3);
    putModel(options, anchorCorner, inverter);
    put(failedPath(options), failureRecord(laterCorner, inverter).dump(1));
    return options;
}

std::string reportText(const Options& options) {
    adapt::report::write(options);
    std::ifstream in(options.output);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

std::vector<std::string> linesFrom(const std::string& text, const std::string& start) {
    std::vector<std::string> out;
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(start, 0) == 0) out.push_back(line);
    return out;
}

}  // namespace

// Each of the three models of the small build spent 90.5 s of simulation, 30.25 s of it on 4
// convergence runs, over 40 transients: (90.5 - 30.25) / 36 = 1.674 s a run, and 10.5 s of tight runs.
TEST(Report, SecondsARunAndTightSecondsAgainstHandCalculation) {
    const Scratch scratch;
    const auto text = reportText(smallBuild(scratch));
    EXPECT_EQ(linesFrom(text, "| seconds a run, mean").size(), 1u);
    EXPECT_NE(text.find("| seconds a run, mean over the build and largest job mean, without the convergence runs | "
                        "1.67 s, 1.67 s |"),
              std::string::npos);
    EXPECT_NE(text.find("| tight convergence runs, mean seconds a job | 10.5 s |"), std::string::npos);
}

TEST(Report, LeftOutLineHasEveryColumnOfTheArcTable) {
    const FailureRecord record{"sky130hd", "plain", laterCorner, inverter, "its job did not finish"};
    const auto cells = cellsOf(leftOutLine(record));
    ASSERT_EQ(cells.size(), 15u);
    EXPECT_EQ(cells[2], inverter);
    for (std::size_t k = 3; k < 14; ++k) EXPECT_EQ(cells[k], "") << k;
    EXPECT_EQ(cells[14], "left out, job failed: its job did not finish");
}

// 3 models of 3 units and 2 defaults each, of which 3 groups are written
TEST(Report, FailedCellIsPrintedWithItsReasonAndTheReportWritten) {
    const Scratch scratch;
    const auto options = smallBuild(scratch);
    const auto text = reportText(options);

    const auto failedRows = linesFrom(text, "| sky130hd | " + laterCorner + " | " + inverter + " |");
    ASSERT_EQ(failedRows.size(), 1u) << text;
    EXPECT_EQ(failedRows[0], "| sky130hd | " + laterCorner + " | " + inverter +
                                 " |  |  |  |  |  |  |  |  |  |  |  | left out, job failed: ngspice stopped: timestep "
                                 "too small \\| at 1.2 ns see characterise.log |");
    EXPECT_EQ(linesFrom(text, "| sky130hd | " + anchorCorner + " | " + inverter + " |").size(), 5u);
    EXPECT_EQ(linesFrom(text, "| sky130hd | " + laterCorner + " | " + nand3 + " |").size(), 5u);

    for (const std::string expected :
         {"| CI jobs with a model, left out because the job failed | 3, 1 |\n", "| arcs sampled (side states) | 9 |\n",
          "| arcs sampled at the later corners | 3 |\n", "| timing groups written, left out | 9, 6 |\n",
          "Every figure counts only the jobs with a model.", "A job left out wrote no counters",
          "The means are taken over the 3 jobs with a model.", "| faults | 3 at 100.0 s"})
        EXPECT_NE(text.find(expected), std::string::npos) << expected;
}

TEST(Report, BuildWithoutFailureNamesNoLeftOutJob) {
    const Scratch scratch;
    const auto options = smallBuild(scratch);
    fs::remove(failedPath(options));
    putModel(options, laterCorner, inverter);
    const auto text = reportText(options);
    EXPECT_NE(text.find("| arcs sampled (side states) | 12 |\n"), std::string::npos) << text;
    EXPECT_EQ(linesFrom(text, "| sky130hd | " + laterCorner + " | " + inverter + " |").size(), 5u);
    for (const std::string absent : {"left out because the job failed", "job failed:", "failed.json",
                                     "A job left out", "jobs with a model"})
        EXPECT_EQ(text.find(absent), std::string::npos) << absent;
}

TEST(Report, CellWithoutModelOrFailureRecordFailsNamingItsPath) {
    const Scratch scratch;
    const auto options = smallBuild(scratch);
    fs::remove(failedPath(options));
    const auto message = failure([&] { adapt::report::write(options); });
    EXPECT_NE(message.find("no model " + (jobFolder(options, laterCorner, inverter) / "model.json").string()),
              std::string::npos)
        << message;
    EXPECT_FALSE(fs::exists(options.output));
}

TEST(Report, GarbledFailureRecordFailsNamingIt) {
    const Scratch scratch;
    const auto options = smallBuild(scratch);
    const auto record = failureRecord(laterCorner, inverter);
    auto changed = [&](const std::function<void(json&)>& change) {
        json out = record;
        change(out);
        return out.dump();
    };
    const std::vector<std::pair<std::string, std::string>> garbles{
        {R"({"kit": "sky130hd", "reason": )", "parse error"},
        {"", "parse error"},
        {"[]", "no field kit"},
        {changed([](json& r) { r.erase("reason"); }), "no field reason"},
        {changed([](json& r) { r["reason"] = 7; }), "field reason is not text"},
        {changed([](json& r) { r["reason"] = ""; }), "field reason is empty"},
        {changed([](json& r) { r.erase("corner"); }), "no field corner"},
        {changed([](json& r) { r["cell"] = nand3; }), "the record is of sky130hd plain ss_125C_1v62 " + nand3},
        {changed([](json& r) { r["variant"] = "extracted"; }), "the record is of sky130hd extracted"},
        {changed([](json& r) { r["kit"] = "ihp-sg13g2"; }), "the record is of ihp-sg13g2 plain"},
        {changed([](json& r) { r["corner"] = anchorCorner; }), "the record is of sky130hd plain tt_025C_1v80"}};
    for (const auto& [text, expected] : garbles) {
        put(failedPath(options), text);
        const auto message = failure([&] { adapt::report::write(options); });
        EXPECT_NE(message.find(failedPath(options).string() + ": "), std::string::npos) << message;
        EXPECT_NE(message.find(expected), std::string::npos) << message;
        EXPECT_FALSE(fs::exists(options.output)) << text;
    }
}
