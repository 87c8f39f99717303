#include <gtest/gtest.h>

#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "report/report.h"

using namespace adapt::report;

TEST(Report, MedianOfOddAndEvenCountsInAnyOrder) {
    EXPECT_DOUBLE_EQ(median({66, 39, 57}), 57);
    EXPECT_DOUBLE_EQ(median({39, 66, 57, 36}), 48);   // (39 + 57) / 2
    EXPECT_DOUBLE_EQ(median({36, 57, 66, 39}), 48);
    EXPECT_DOUBLE_EQ(median({}), 0);
}

// A log written here in signoff's layout: N/A and detail lines, a zero-second
// check and a time that is not a number give no row.
TEST(Report, CheckTimesReadOnlyTheTimedVerdictLines) {
    std::ifstream log(std::string(ADAPT_SOURCE_DIR) + "/tests/cases/report/signoff-sky130hd.out");
    ASSERT_TRUE(log);
    const auto times = checkTimes(log);
    ASSERT_EQ(times.size(), 4u);
    EXPECT_EQ(times[0].check, "liberty");
    EXPECT_EQ(times[0].seconds, 3);
    EXPECT_EQ(times[1].check, "arcs");
    EXPECT_EQ(times[2].check, "faults");
    EXPECT_EQ(times[2].seconds, 450);
    EXPECT_EQ(times[3].check, "reference");
    EXPECT_EQ(times[3].seconds, 11);
}

TEST(Report, LongestCheckInBothOrdersAndNoneThrows) {
    EXPECT_EQ(longest({{"arcs", 34}, {"faults", 450}}).check, "faults");
    EXPECT_EQ(longest({{"faults", 450}, {"arcs", 34}}).check, "faults");
    EXPECT_EQ(longest({{"arcs", 34}, {"logic", 34}}).check, "arcs");
    EXPECT_THROW(longest({}), std::invalid_argument);
}

TEST(Report, EmptyLogGivesNoTimesAndAMissingOneFails) {
    std::istringstream empty("");
    EXPECT_TRUE(checkTimes(empty).empty());
    std::ifstream missing(std::string(ADAPT_SOURCE_DIR) + "/tests/cases/report/no-such.out");
    EXPECT_THROW(checkTimes(missing), std::runtime_error);
}

// 4192 s of simulation and 66 s of model loads over two cores is 35.5 minutes
// (4258 / 120 = 35.48), the figure of reports/release1.md.
TEST(Report, TwoCoreMinutesAgainstHandCalculation) {
    EXPECT_NEAR(twoCoreMinutes(4192 + 66), 35.48, 0.005);
    EXPECT_NEAR(twoCoreMinutes(1525), 12.71, 0.005);
}
