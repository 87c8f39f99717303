#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "job/characterise.h"
#include "job/converge.h"
#include "job/library.h"
#include "liberty/parser.h"
#include "scratch.h"

using namespace adapt::job;
namespace fs = std::filesystem;
using adapt::test::ScratchFolder;

namespace {

const std::string sourceRoot = ADAPT_SOURCE_DIR;

Job ihpJob(const fs::path& build, const std::string& cell) {
    return {sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C", cell};
}

void writeText(const std::string& path, const std::string& text) {
    fs::create_directories(fs::path(path).parent_path());
    std::ofstream(path) << text;
}

bool contains(const std::vector<std::string>& lines, const std::string& text) {
    return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.find(text) != std::string::npos; });
}

}  // namespace

TEST(CellModel, MissingFailedOrGarbledModelGivesItsReason) {
    const ScratchFolder build;
    const auto job = ihpJob(build.path(), "sg13g2_xor2_1");

    auto read = readCellModel(job);
    EXPECT_FALSE(read.present);
    EXPECT_EQ(read.reason, "no model at " + modelPath(job));

    recordFailure(job, "A@B>X: rise_transition reads 221.140 ps with the deck and 220.697 ps in the tight run");
    read = readCellModel(job);
    EXPECT_FALSE(read.present);
    EXPECT_EQ(read.reason, "its job failed: A@B>X: rise_transition reads 221.140 ps with the deck and 220.697 ps in "
                           "the tight run");

    writeText(failurePath(job), "{\"reason\": ");
    EXPECT_NE(readCellModel(job).reason.find("its failure record cannot be read"), std::string::npos);

    writeText(modelPath(job), "{\"arcs\": [");
    read = readCellModel(job);
    EXPECT_FALSE(read.present);
    EXPECT_NE(read.reason.find("model " + modelPath(job) + " cannot be read"), std::string::npos) << read.reason;

    writeText(modelPath(job), "{\"arcs\": []}");
    EXPECT_NE(readCellModel(job).reason.find("no arcs or defaults"), std::string::npos);

    writeText(modelPath(job), "{\"arcs\": [], \"defaults\": []}");
    EXPECT_TRUE(readCellModel(job).present);
}

TEST(CellModel, FailureRecordRemovesTheEarlierModel) {
    const ScratchFolder build;
    const auto job = ihpJob(build.path(), "sg13g2_a21oi_1");
    writeText(modelPath(job), "{\"arcs\": [], \"defaults\": []}");
    recordFailure(job, "tight run missed");
    EXPECT_FALSE(fs::exists(modelPath(job)));
    EXPECT_EQ(readCellModel(job).reason, "its job failed: tight run missed");
}

// buf_8's model is the one committed under tests/cases/write; xor2_1 failed, a21oi_1's model is
// garbled and mux2_1 has none
TEST(WriteLibrary, CellsWithoutAModelAreLeftOutWithTheirReasonAndTheRestIsWritten) {
    const ScratchFolder build;
    const auto buf = ihpJob(build.path(), "sg13g2_buf_8");
    fs::create_directories(fs::path(modelPath(buf)).parent_path());
    fs::copy_file(sourceRoot + "/tests/cases/write/ihp-sg13g2/plain/typ_1p20V_25C/sg13g2_buf_8/model.json",
                  modelPath(buf));
    recordFailure(ihpJob(build.path(), "sg13g2_xor2_1"), "B@A>X: fall_transition missed the tight run");
    writeText(modelPath(ihpJob(build.path(), "sg13g2_a21oi_1")), "{\"arcs\": [{\"name\": ");

    const auto leftOut = writeLibrary(sourceRoot, build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C");
    EXPECT_TRUE(contains(leftOut, "sg13g2_xor2_1: its job failed: B@A>X: fall_transition missed the tight run"));
    EXPECT_TRUE(contains(leftOut, "sg13g2_a21oi_1: model " + modelPath(ihpJob(build.path(), "sg13g2_a21oi_1")) +
                                      " cannot be read"));
    EXPECT_TRUE(contains(leftOut, "sg13g2_mux2_1: no model at " + modelPath(ihpJob(build.path(), "sg13g2_mux2_1"))));
    EXPECT_FALSE(contains(leftOut, "sg13g2_buf_8"));

    const auto library = adapt::liberty::read(libraryPath(build.string(), "ihp-sg13g2", "plain", "typ_1p20V_25C"));
    EXPECT_NE(library.child("cell", "sg13g2_buf_8"), nullptr);
    for (const char* cell : {"sg13g2_xor2_1", "sg13g2_a21oi_1", "sg13g2_mux2_1"})
        EXPECT_EQ(library.child("cell", cell), nullptr) << cell;
}

TEST(CornerJobs, OneCornerListsItAndItsAnchorOnly) {
    const auto rules = jobList(sourceRoot, "build", "sky130hd/tt_n40C_1v80", true);
    EXPECT_TRUE(contains(rules, "LIBRARIES += build/lib/sky130hd/plain/tt_n40C_1v80.lib"));
    EXPECT_TRUE(contains(rules, "LIBRARIES += build/lib/sky130hd/plain/tt_025C_1v80.lib"));
    EXPECT_FALSE(contains(rules, "ss_125C_1v62"));
    EXPECT_FALSE(contains(rules, "ihp-sg13g2"));
    EXPECT_TRUE(contains(rules, "test -f build/sky130hd/plain/tt_n40C_1v80/sky130_fd_sc_hd__xor2_1/failed.json"));

    const auto later = jobCommands(sourceRoot, "build", "sky130hd/tt_n40C_1v80", "later");
    ASSERT_FALSE(later.empty());
    for (const auto& line : later) EXPECT_NE(line.find("--corner tt_n40C_1v80"), std::string::npos) << line;
}

TEST(CornerJobs, UnknownKitOrCornerFails) {
    EXPECT_THROW(jobList(sourceRoot, "build", "nokit/tt_025C_1v80", true), std::runtime_error);
    EXPECT_THROW(jobList(sourceRoot, "build", "sky130hd/tt_n41C_1v80", true), std::exception);
    EXPECT_THROW(jobList(sourceRoot, "build", "sky130hd/", true), std::runtime_error);
    EXPECT_THROW(jobList(sourceRoot, "build", "/tt_025C_1v80", true), std::runtime_error);
}

// 0.2% of 100 ps is 0.2 ps; 0.05 ps is the floor below 25 ps
TEST(Converge, MoveJustPastTheLimitInBothRegimes) {
    const double ps = 1e-12;
    EXPECT_NEAR(convergenceRatio(100 * ps, 100.201 * ps), 1.005, 1e-9);
    EXPECT_NEAR(convergenceRatio(100 * ps, 99.801 * ps), 0.995, 1e-9);
    EXPECT_NEAR(convergenceRatio(-3.446 * ps, -3.582 * ps), 2.72, 1e-9);
    EXPECT_NEAR(convergenceRatio(10 * ps, 10.0499 * ps), 0.998, 1e-9);
    EXPECT_THROW(convergenceRatio(std::nan(""), 100 * ps), std::invalid_argument);
    EXPECT_THROW(convergenceRatio(100 * ps, std::numeric_limits<double>::infinity()), std::invalid_argument);
}

TEST(Converge, LargestMoveInBothOrdersAndMissingQuantityFails) {
    const double ps = 1e-12;
    const Values deck{{"cell_rise", 100 * ps}, {"rise_transition", 200 * ps}, {"cell_fall", 100 * ps},
                      {"fall_transition", 200 * ps}};
    Values fine = deck;
    fine["rise_transition"] = 200.3 * ps;   // 0.75 of the limit
    fine["fall_transition"] = 200.2 * ps;   // 0.5
    EXPECT_EQ(largestMove(deck, fine).first, "rise_transition");
    EXPECT_NEAR(largestMove(deck, fine).second, 0.75, 1e-9);
    fine["rise_transition"] = 200.2 * ps;
    fine["fall_transition"] = 200.3 * ps;
    EXPECT_EQ(largestMove(deck, fine).first, "fall_transition");
    fine["fall_transition"] = 200.2 * ps;
    EXPECT_EQ(largestMove(deck, fine).first, "rise_transition");   // first of equals
    Values missing = fine;
    missing.erase("cell_fall");
    EXPECT_THROW(largestMove(deck, missing), std::invalid_argument);
    EXPECT_THROW(largestMove(missing, deck), std::invalid_argument);
}

