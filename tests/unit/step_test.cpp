#include <gtest/gtest.h>

#include <limits>
#include <stdexcept>

#include "bench/step.h"

using adapt::bench::largestStep;

// A 16.7 ps ramp into 77 fF on sky130 xor2_1, whose output edge the calibration expects to take
// 2.8 ns, in a 15 ns window: the step follows the output edge, 140 ps, not the ramp's 0.83 ps.
TEST(LargestStep, FastRampIntoALargeLoadFollowsTheOutputEdge) {
    EXPECT_NEAR(largestStep({16.7e-12, 16.7e-12, 2.8e-9}, 15e-9), 140e-12, 1e-18);
}

// A 2.5 ns ramp into 0.5 fF, with an output edge of 160 ps: the ramp is the slowest edge.
TEST(LargestStep, SlowRampIntoASmallLoadFollowsTheRamp) {
    EXPECT_NEAR(largestStep({2.5e-9, 2.5e-9, 160e-12}, 10.6e-9), 125e-12, 1e-18);
}

// Four clock cycles of a flop, 2 ns each: clock ramps of 16.7 ps, a data ramp of 2.5 ns and a
// clock-to-Q edge of 300 ps. The data ramp sets the step, 125 ps.
TEST(LargestStep, FourCycleClockedWindowFollowsItsSlowestEdge) {
    EXPECT_NEAR(largestStep({16.7e-12, 16.7e-12, 2.5e-9, 2.5e-9, 300e-12}, 8e-9), 125e-12, 1e-18);
}

// An output edge just slower than the ramp takes over from it
TEST(LargestStep, OutputEdgeJustPastTheRampSetsTheStep) {
    EXPECT_NEAR(largestStep({2.5e-9, 2.5e-9, 2.4975e-9}, 1e-6), 125e-12, 1e-18);
    EXPECT_NEAR(largestStep({2.5e-9, 2.5e-9, 2.5025e-9}, 1e-6), 125.125e-12, 1e-18);
}

// The slowest edge picked in either order
TEST(LargestStep, SlowestEdgeInBothOrders) {
    EXPECT_DOUBLE_EQ(largestStep({1e-9, 2e-9}, 1e-6), largestStep({2e-9, 1e-9}, 1e-6));
    EXPECT_NEAR(largestStep({2e-9, 1e-9}, 1e-6), 100e-12, 1e-18);
}

// A fiftieth of the window bounds the step: a 1 ns edge gives 50 ps, which a 2.5 ns window
// allows (50 ps) and a window just shorter does not.
TEST(LargestStep, WindowBoundJustPastItsLimit) {
    EXPECT_NEAR(largestStep({1e-9}, 2.5e-9), 50e-12, 1e-18);
    EXPECT_NEAR(largestStep({1e-9}, 2.5e-9 * 1.001), 50e-12, 1e-18);
    EXPECT_NEAR(largestStep({1e-9}, 2.5e-9 * 0.999), 49.95e-12, 1e-18);
    EXPECT_LT(largestStep({1e-9}, 2.5e-9 * 0.999), 50e-12);
}

TEST(LargestStep, NoEdgeOrAGarbledDurationOrStopFails) {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const double inf = std::numeric_limits<double>::infinity();
    EXPECT_THROW(largestStep({}, 1e-9), std::invalid_argument);
    for (double bad : {0.0, -1e-12, nan, inf}) {
        EXPECT_THROW(largestStep({1e-12, bad}, 1e-9), std::invalid_argument) << bad;
        EXPECT_THROW(largestStep({1e-12}, bad), std::invalid_argument) << bad;
    }
}
