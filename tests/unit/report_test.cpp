#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "report/report.h"

namespace fs = std::filesystem;
using namespace adapt::report;
using adapt::job::GridProblem;
using adapt::job::GroupCheck;
using adapt::job::NodeError;
using nlohmann::json;

namespace {

const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/report/";

std::string failure(const std::function<void()>& call) {
    try {
        call();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "no failure";
}

std::vector<CheckTime> timesOf(const std::string& text) {
    std::istringstream log(text);
    return checkTimes(log);
}

// model.json with one change
std::string changedModel(const std::function<void(json&)>& change) {
    std::ifstream in(cases + "model.json");
    json model = json::parse(in);
    change(model);
    const auto path = (fs::path(::testing::TempDir()) / "report_test_model.json").string();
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
    const auto folder = fs::path(::testing::TempDir()) / "report_test_build";
    fs::remove_all(folder);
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
    fs::remove_all(folder);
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
TEST(Report, ModelFiguresAgainstHandCalculation) {
    const auto model = readModel(cases + "model.json");
    EXPECT_DOUBLE_EQ(model.simulationSeconds, 90.5);
    EXPECT_DOUBLE_EQ(model.convergenceSeconds, 30.25);
    EXPECT_DOUBLE_EQ(model.loadSeconds, 0);
    EXPECT_EQ(model.units, 2);
    ASSERT_EQ(model.arcs.size(), 4u);

    const auto& first = model.arcs[0];
    EXPECT_EQ(first.samples, 3);
    EXPECT_EQ(first.transients, 12);   // 3 + 6 + 3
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
    EXPECT_EQ(second.transients, 6);
    EXPECT_NEAR(second.proofPercent, 6.0, 1e-9);
    EXPECT_NEAR(second.proofPicoseconds, 3.0, 1e-9);

    EXPECT_TRUE(model.arcs[2].shared);
    EXPECT_TRUE(model.arcs[2].proven);
    EXPECT_FALSE(model.arcs[3].shared);
    EXPECT_FALSE(model.arcs[3].proven);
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
    EXPECT_NO_THROW(readModel(changedModel([](json&) {})));
    const std::vector<std::pair<std::string, std::function<void(json&)>>> changes{
        {"model_load_s is negative", [](json& m) { m["counters"]["model_load_s"] = -0.001; }},
        {"no arcs", [](json& m) { m["arcs"] = json::array(); }},
        {"arc A>Y: no field stop_risk", [](json& m) { m["arcs"][0].erase("stop_risk"); }},
        {"arc A>Y: field stop_risk is not a number", [](json& m) { m["arcs"][0]["stop_risk"] = "0.42"; }},
        {"arc A>Y: field refits is not an integer", [](json& m) { m["arcs"][0]["refits"] = 1.5; }},
        {"arc A>Y: field states holds no text", [](json& m) { m["arcs"][0]["states"] = {1}; }},
        {"arc A>Y: proof point of kind corner", [](json& m) { m["arcs"][0]["proof"][1]["points"][0]["kind"] = "corner"; }},
        {"arc A>Y: empty proof round", [](json& m) { m["arcs"][0]["proof"][1]["points"] = json::array(); }},
        {"arc A>Y: no proof round", [](json& m) { m["arcs"][0]["proof"] = json::array(); }},
        {"arc A>Y: proof rounds but no worst point", [](json& m) { m["arcs"][0]["worst"] = nullptr; }},
        {"arc A>Y: no field cell_fall", [](json& m) { m["arcs"][0]["worst"]["direct"].erase("cell_fall"); }},
        {"arc B~neg>Y: no proof round", [](json& m) { m["defaults"][1]["passed"] = true; }},
        {"no field name", [](json& m) { m["defaults"][0].erase("name"); }}};
    for (const auto& [expected, change] : changes) {
        const auto message = failure([&] { readModel(changedModel(change)); });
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
    options.root = (fs::path(::testing::TempDir()) / "report_test_no_git").string();
    fs::create_directories(options.root);
    EXPECT_THROW(describeSource(options), std::runtime_error);
}

TEST(Report, UnwritableReportFails) {
    EXPECT_THROW(save(cases + "model.json/release.md", "text"), std::exception);
}
