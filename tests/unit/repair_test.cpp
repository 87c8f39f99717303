#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <string>
#include <vector>

#include "job/bench.h"
#include "job/characterise.h"
#include "job/library.h"
#include "liberty/parser.h"
#include "scratch.h"
#include "shared.h"

using namespace adapt::job;
namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const std::string sourceRoot = ADAPT_SOURCE_DIR;

using adapt::test::failure;

// A tight run of a made-up job: the deck reads 100 ps, and the tight run moves it by move
// at each reltol, so the job misses where converged() does.
struct MadeUpJob {
    std::map<double, double> move;   // seconds, by reltol
    std::vector<double> runs;

    json operator()(double reltol) {
        runs.push_back(reltol);
        const double coarse = 100e-12, fine = coarse + move.at(reltol);
        if (!converged(coarse, fine)) throw TightRunMiss("A>Y: cell_rise moved " + std::to_string(move.at(reltol)));
        return {{"reltol", reltol}};
    }
};

// 0.2% of 100 ps is 0.2 ps
constexpr double kJustInside = 0.199e-12, kJustPast = 0.201e-12;

}  // namespace

TEST(ReltolRetry, TenthOfTheReltolDownToTheLowest) {
    EXPECT_DOUBLE_EQ(retryReltol(1e-5), 1e-6);
    EXPECT_DOUBLE_EQ(retryReltol(3e-6), 1e-6);
    EXPECT_DOUBLE_EQ(retryReltol(1e-6), 0);
    EXPECT_DOUBLE_EQ(retryReltol(5e-7), 0);
}

TEST(ReltolRetry, MissAtTheDeckReltolRunsAgainAtATenthAndRecordsIt) {
    MadeUpJob job{{{1e-5, kJustPast}, {1e-6, kJustInside}}, {}};
    std::ostringstream log;
    const auto model = runWithReltolRetry(1e-5, std::ref(job), log);
    EXPECT_EQ(job.runs, (std::vector<double>{1e-5, 1e-6}));
    EXPECT_DOUBLE_EQ(model.at("reltol").get<double>(), 1e-6);
    EXPECT_DOUBLE_EQ(model.at("reltol_retry").at("from").get<double>(), 1e-5);
    EXPECT_NE(model.at("reltol_retry").at("miss").get<std::string>().find("A>Y: cell_rise"), std::string::npos);
    EXPECT_NE(log.str().find("running the job again at reltol 1e-06"), std::string::npos) << log.str();
}

TEST(ReltolRetry, MoveJustInsideRunsOnce) {
    MadeUpJob job{{{1e-5, kJustInside}}, {}};
    std::ostringstream log;
    const auto model = runWithReltolRetry(1e-5, std::ref(job), log);
    EXPECT_EQ(job.runs, std::vector<double>{1e-5});
    EXPECT_FALSE(model.contains("reltol_retry"));
    EXPECT_TRUE(log.str().empty());
}

TEST(ReltolRetry, MoveJustPastTheLimitAtTheLowestReltolFailsTheJob) {
    MadeUpJob twice{{{1e-5, kJustPast}, {1e-6, kJustPast}}, {}};
    std::ostringstream log;
    const auto message = failure([&] { runWithReltolRetry(1e-5, std::ref(twice), log); });
    EXPECT_EQ(twice.runs, (std::vector<double>{1e-5, 1e-6}));
    EXPECT_NE(message.find("tight run at reltol 1e-05"), std::string::npos) << message;
    EXPECT_NE(message.find("tight run at reltol 1e-06"), std::string::npos) << message;

    // a job already at the lowest reltol runs once
    MadeUpJob lowest{{{1e-6, kJustPast}}, {}};
    const auto once = failure([&] { runWithReltolRetry(1e-6, std::ref(lowest), log); });
    EXPECT_EQ(lowest.runs, std::vector<double>{1e-6});
    EXPECT_NE(once.find("1e-06 is the lowest reltol"), std::string::npos) << once;
}

TEST(ReltolRetry, OtherFailuresAreNotRunAgain) {
    int runs = 0;
    std::ostringstream log;
    const auto message = failure([&] {
        runWithReltolRetry(1e-5, [&](double) -> json {
            ++runs;
            throw std::runtime_error("A>Y: cell_rise reads 100 ps with the deck and 101 ps in the half_step run");
        }, log);
    });
    EXPECT_EQ(runs, 1);
    EXPECT_NE(message.find("half_step"), std::string::npos) << message;
}

// buf_8's committed model, merged with a rebuilt unit of its own
TEST(MergedModel, WriteAndProveRefuseItNamingTheUnitUnlessTheRebuildRulesAcceptIt) {
    const adapt::test::ScratchFolder build;
    const Job job{sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C", "sg13g2_buf_8"};
    std::ifstream in(sourceRoot + "/tests/cases/write/ihp-sg13g2/plain/typ_1p20V_25C/sg13g2_buf_8/model.json");
    ASSERT_TRUE(in);
    json model = json::parse(in);
    model["rebuilt_unit"] = "A>X";
    fs::create_directories(fs::path(modelPath(job)).parent_path());
    std::ofstream(modelPath(job)) << model.dump();

    const auto message =
        failure([&] { writeLibrary(sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C"); });
    EXPECT_NE(message.find("holds unit A>X rebuilt alone"), std::string::npos) << message;
    const auto library = libraryPath(build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C");
    EXPECT_FALSE(fs::exists(library));

    const auto other = failure(
        [&] { writeLibrary(sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C", "B>X"); });
    EXPECT_NE(other.find("holds unit A>X rebuilt alone"), std::string::npos) << other;

    writeLibrary(sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C", "A>X");
    EXPECT_NE(adapt::liberty::read(library).child("cell", "sg13g2_buf_8"), nullptr);
}

TEST(MergedModel, WholeModelPassesAndGarbledUnitFails) {
    EXPECT_EQ(failure([] { refuseMergedModel(json{{"arcs", json::array()}}, "model.json", ""); }), "no failure");
    EXPECT_EQ(failure([] { refuseMergedModel(json{{"rebuilt_unit", "A>X"}}, "model.json", "A>X"); }), "no failure");
    const auto garbled = failure([] { refuseMergedModel(json{{"rebuilt_unit", 3}}, "model.json", "A>X"); });
    EXPECT_NE(garbled.find("rebuilt_unit is not a unit name"), std::string::npos) << garbled;
}

TEST(JobDone, WrittenAfterEitherOutcomeAndRemovedWhenAJobStarts) {
    const adapt::test::ScratchFolder build;
    const Job job{sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C", "sg13g2_buf_8"};
    recordFailure(job, "DC function check: X sits at 0 V where its function gives 1");
    recordDone(job);
    std::ifstream failed(donePath(job));
    std::string outcome;
    failed >> outcome;
    EXPECT_EQ(outcome, "failed");

    // a job that starts removes it with the earlier model
    recordFailure(job, "its job did not finish");
    EXPECT_FALSE(fs::exists(donePath(job)));

    std::ofstream(modelPath(job)) << "{\"arcs\": [], \"defaults\": []}";
    recordDone(job);
    std::ifstream written(donePath(job));
    written >> outcome;
    EXPECT_EQ(outcome, "model");
}

// The rule runs a job again when both its model and its failure record are gone
TEST(JobDone, RuleTargetsJobDoneAndForcesARunWithoutModelOrRecord) {
    const auto lines = jobList(sourceRoot, "build", "ihp-sg13g2/typ_1p20V_25C", true);
    const Job job{sourceRoot, "build", "ihp-sg13g2", "plain", "typ_1p20V_25C", "sg13g2_buf_8"};
    const std::string forced = "$(if $(wildcard " + modelPath(job) + " " + failurePath(job) + "),,FORCE)";
    int found = 0;
    for (const auto& line : lines)
        if (line.rfind(donePath(job) + ": ", 0) == 0) {
            ++found;
            EXPECT_NE(line.find(forced), std::string::npos) << line;
        }
    EXPECT_EQ(found, 1);
}
