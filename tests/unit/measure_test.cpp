#include "measure/waveform.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include "scratch.h"

using adapt::measure::crossing;
using adapt::measure::Edge;
using adapt::measure::integrate;
using adapt::measure::measureEdge;
using adapt::measure::MeasureError;
using adapt::measure::readWrdata;
using adapt::measure::Thresholds;
using adapt::measure::Waveform;

namespace {

constexpr double ns = 1e-9;
constexpr double tolerance = 1e-18;

std::vector<double> nanoseconds(std::size_t count) {
    std::vector<double> time;
    for (std::size_t i = 0; i < count; ++i)
        time.push_back(static_cast<double>(i) * ns);
    return time;
}

Waveform makeWave(const std::vector<double>& input, const std::vector<double>& output) {
    Waveform wave;
    wave.time = nanoseconds(input.size());
    wave.columns = {input, output};
    return wave;
}

class WrdataFile : public ::testing::Test {
protected:
    std::string write(const std::string& text) {
        const auto path = folder_ / "run.data";
        std::ofstream(path) << text;
        return path.string();
    }

    const adapt::test::ScratchFolder folder_;
};

}  // namespace

// Threshold crossings

TEST(Measure, RampCrossing) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> v{0.0, 0.4, 1.2, 1.8};

    // 1 + (0.9 - 0.4) / 0.8 = 1.625 ns
    EXPECT_NEAR(crossing(time, v, 0.9, true, 0, 10 * ns), 1.625 * ns, tolerance);

    // 0.2 / 0.4 = 0.5 ns
    EXPECT_NEAR(crossing(time, v, 0.2, true, 0, 10 * ns), 0.5 * ns, tolerance);

    // 2 + (1.5 - 1.2) / 0.6 = 2.5 ns
    EXPECT_NEAR(crossing(time, v, 1.5, true, 0, 10 * ns), 2.5 * ns, tolerance);

    EXPECT_THROW(crossing(time, v, 0.9, false, 0, 10 * ns), MeasureError);
}

TEST(Measure, FallingCrossing) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> v{1.8, 1.5, 0.3, 0.0};

    // 1 + (1.5 - 0.9) / 1.2 = 1.5 ns
    EXPECT_NEAR(crossing(time, v, 0.9, false, 0, 10 * ns), 1.5 * ns, tolerance);
    EXPECT_THROW(crossing(time, v, 0.9, true, 0, 10 * ns), MeasureError);
}

TEST(Measure, CrossingOnSample) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> v{0.0, 0.4, 1.2, 1.8};
    EXPECT_EQ(crossing(time, v, 1.2, true, 0, 10 * ns), time[2]);
    EXPECT_EQ(crossing(time, v, 0.4, true, 0, 10 * ns), time[1]);
}

TEST(Measure, CrossingWindow) {
    const std::vector<double> time = nanoseconds(7);
    const std::vector<double> v{0.0, 1.8, 0.0, 1.8, 0.0, 1.8, 1.8};

    // crossings at 0.5, 2.5, 4.5 ns
    EXPECT_NEAR(crossing(time, v, 0.9, true, 0, 10 * ns), 0.5 * ns, tolerance);
    EXPECT_NEAR(crossing(time, v, 0.9, true, 1 * ns, 10 * ns), 2.5 * ns, tolerance);
    EXPECT_NEAR(crossing(time, v, 0.9, true, 2.6 * ns, 10 * ns), 4.5 * ns, tolerance);
    EXPECT_THROW(crossing(time, v, 0.9, true, 2.6 * ns, 4.4 * ns), MeasureError);

    // start exclusive, end inclusive
    EXPECT_EQ(crossing(time, v, 1.8, true, 0, 10 * ns), time[1]);
    EXPECT_EQ(crossing(time, v, 1.8, true, time[1], 10 * ns), time[3]);
    EXPECT_EQ(crossing(time, v, 1.8, true, time[1], time[3]), time[3]);
    EXPECT_THROW(crossing(time, v, 1.8, true, time[1], time[3] - 0.01 * ns), MeasureError);
    EXPECT_THROW(crossing(time, v, 1.8, true, time[5], 10 * ns), MeasureError);
}

TEST(Measure, CrossingBadSamples) {
    const std::vector<double> time = nanoseconds(3);
    EXPECT_THROW(crossing(time, {0.0, 1.8}, 0.9, true, 0, 10 * ns), MeasureError);
    EXPECT_THROW(crossing({}, {}, 0.9, true, 0, 10 * ns), MeasureError);
    EXPECT_THROW(crossing({0, 2 * ns, 1 * ns}, {0.0, 0.5, 1.8}, 0.9, true, 0, 10 * ns), MeasureError);
}

// Delay and transition

TEST(Measure, FallingOutputEdge) {
    // input 0.9 V: 2 + (0.9 - 0.6) / 0.9 = 2.333333 ns
    // output 0.9 V: 3 + (1.0 - 0.9) / 0.8 = 3.125 ns, delay 0.791667 ns
    // output 1.44 V: 2 + (1.7 - 1.44) / 0.7 = 2.371429 ns
    // output 0.36 V: 3 + (1.0 - 0.36) / 0.8 = 3.8 ns, transition 1.428571 ns
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 1.5, 1.8, 1.8}, {1.8, 1.8, 1.7, 1.0, 0.2, 0.0});
    const Edge edge = measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 5 * ns);
    EXPECT_NEAR(edge.delay, (3.125 - (2 + 0.3 / 0.9)) * ns, tolerance);
    EXPECT_NEAR(edge.transition, (3.8 - (2 + 0.26 / 0.7)) * ns, tolerance);
}

TEST(Measure, RisingOutputEdge) {
    // input 0.9 V: 2 + (1.2 - 0.9) / 0.9 = 2.333333 ns
    // output 0.9 V: 3 + (0.9 - 0.8) / 0.8 = 3.125 ns, delay 0.791667 ns
    // output 0.36 V: 2 + (0.36 - 0.2) / 0.6 = 2.266667 ns, before the input
    // output 1.44 V: 3 + (1.44 - 0.8) / 0.8 = 3.8 ns, transition 1.533333 ns
    const Waveform wave = makeWave({1.8, 1.8, 1.2, 0.3, 0.0, 0.0}, {0.0, 0.0, 0.2, 0.8, 1.6, 1.8});
    const Edge edge = measureEdge(wave, 0, 1, false, true, 0.0, 1.8, Thresholds{}, 0, 5 * ns);
    EXPECT_NEAR(edge.delay, (3.125 - (2 + 0.3 / 0.9)) * ns, tolerance);
    EXPECT_NEAR(edge.transition, (3.8 - (2 + 0.16 / 0.6)) * ns, tolerance);
}

TEST(Measure, EdgeWithOffsetRailsAndThresholds) {
    // input 40% (0.6 V): 1 + (0.6 - 0.2) / 0.8 = 1.5 ns
    // output 60% (0.8 V): 2 + (1.2 - 0.8) / 0.5 = 2.8 ns
    // output 70% (0.9 V): 2 + 0.3 / 0.5 = 2.6 ns, 30% (0.5 V): 3 + 0.2 / 0.5 = 3.4 ns
    const Waveform wave = makeWave({0.2, 0.2, 1.0, 1.2, 1.2}, {1.2, 1.2, 1.2, 0.7, 0.2});
    Thresholds thresholds;
    thresholds.input = 0.4;
    thresholds.output = 0.6;
    thresholds.slewLower = 0.3;
    thresholds.slewUpper = 0.7;
    const Edge edge = measureEdge(wave, 0, 1, true, false, 0.2, 1.2, thresholds, 0, 4 * ns);
    EXPECT_NEAR(edge.delay, (2.8 - 1.5) * ns, 1e-17);
    EXPECT_NEAR(edge.transition, (3.4 - 2.6) * ns, 1e-17);
}

TEST(Measure, NegativeDelay) {
    // input 0.9 V: 2 + (0.9 - 0.6) / 0.6 = 2.5 ns
    // output 0.9 V: 1 + (1.8 - 0.9) / 1.6 = 1.5625 ns, delay -0.9375 ns
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 1.2, 1.8}, {1.8, 1.8, 0.2, 0.0, 0.0});
    const Edge edge = measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 4 * ns);
    EXPECT_NEAR(edge.delay, -0.9375 * ns, tolerance);
}

TEST(Measure, DerateDividesTransition) {
    const Waveform wave = makeWave({1.8, 1.8, 1.2, 0.3, 0.0, 0.0}, {0.0, 0.0, 0.2, 0.8, 1.6, 1.8});
    Thresholds thresholds;
    thresholds.derate = 0.5;
    const Edge halved = measureEdge(wave, 0, 1, false, true, 0.0, 1.8, thresholds, 0, 5 * ns);
    thresholds.derate = 1.0;
    const Edge plain = measureEdge(wave, 0, 1, false, true, 0.0, 1.8, thresholds, 0, 5 * ns);

    // 1.533333 ns / 0.5
    EXPECT_NEAR(halved.transition, 2 * (3.8 - (2 + 0.16 / 0.6)) * ns, tolerance);
    EXPECT_NEAR(halved.transition, 2 * plain.transition, tolerance);
    EXPECT_DOUBLE_EQ(halved.delay, plain.delay);
}

TEST(Measure, OutputNeverCrosses) {
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 1.5, 1.8, 1.8}, {1.8, 1.8, 1.7, 1.5, 1.2, 1.0});
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 5 * ns), MeasureError);

    // never reaches 20%
    const Waveform partial = makeWave({0.0, 0.0, 0.6, 1.5, 1.8, 1.8}, {1.8, 1.8, 1.7, 0.8, 0.4, 0.4});
    EXPECT_THROW(measureEdge(partial, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 5 * ns), MeasureError);
}

TEST(Measure, InputNeverCrosses) {
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 0.8, 0.8, 0.8}, {1.8, 1.8, 1.7, 1.0, 0.2, 0.0});
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 5 * ns), MeasureError);
}

TEST(Measure, EdgeOutsideWindow) {
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 1.5, 1.8, 1.8}, {1.8, 1.8, 1.7, 1.0, 0.2, 0.0});

    // 20% crossed at 3.8 ns
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 3.79 * ns), MeasureError);
    EXPECT_NO_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, Thresholds{}, 0, 3.81 * ns));
}

TEST(Measure, SlewThresholdsOutOfOrder) {
    // 80% crossed before 20%
    const Waveform wave = makeWave({0.0, 0.6, 1.8, 1.8, 1.8, 1.8, 1.8}, {0.9, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8});
    EXPECT_THROW(measureEdge(wave, 0, 1, true, true, 0.0, 1.8, Thresholds{}, 0, 6 * ns), MeasureError);
}

TEST(Measure, EdgeBadSettings) {
    const Waveform wave = makeWave({0.0, 0.0, 0.6, 1.5, 1.8, 1.8}, {1.8, 1.8, 1.7, 1.0, 0.2, 0.0});
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 1.8, 1.8, Thresholds{}, 0, 5 * ns), MeasureError);
    EXPECT_THROW(measureEdge(wave, 0, 2, true, false, 0.0, 1.8, Thresholds{}, 0, 5 * ns), MeasureError);

    Thresholds thresholds;
    thresholds.derate = 0;
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, thresholds, 0, 5 * ns), MeasureError);

    thresholds = Thresholds{};
    thresholds.slewLower = 0.8;
    EXPECT_THROW(measureEdge(wave, 0, 1, true, false, 0.0, 1.8, thresholds, 0, 5 * ns), MeasureError);
}

// Trapezoid integration

TEST(Measure, IntegrateConstant) {
    const std::vector<double> time = nanoseconds(5);
    const std::vector<double> v(5, 2.0);

    // 2 V * 2.75 ns = 5.5 V ns
    EXPECT_NEAR(integrate(time, v, 0.5 * ns, 3.25 * ns), 5.5 * ns, tolerance);
    EXPECT_NEAR(integrate(time, v, 0, 4 * ns), 8 * ns, tolerance);
    EXPECT_EQ(integrate(time, v, 2 * ns, 2 * ns), 0.0);
}

TEST(Measure, IntegrateRamp) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> ramp{0.0, 2.0, 4.0, 6.0};

    // v = 2t: 2.5^2 - 0.5^2 = 6 V ns
    EXPECT_NEAR(integrate(time, ramp, 0.5 * ns, 2.5 * ns), 6.0 * ns, tolerance);
}

TEST(Measure, IntegrateTrapezoids) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> squares{0.0, 1.0, 4.0, 9.0};

    // v(0.5) = 0.5, v(2.5) = 6.5
    // (0.5 + 1) / 2 * 0.5 + (1 + 4) / 2 + (4 + 6.5) / 2 * 0.5 = 0.375 + 2.5 + 2.625 = 5.5
    EXPECT_NEAR(integrate(time, squares, 0.5 * ns, 2.5 * ns), 5.5 * ns, tolerance);

    // 0.5 + 2.5 + 6.5 = 9.5
    EXPECT_NEAR(integrate(time, squares, 0, 3 * ns), 9.5 * ns, tolerance);

    // v(1.25) = 1.75, v(1.75) = 3.25: (1.75 + 3.25) / 2 * 0.5 = 1.25
    EXPECT_NEAR(integrate(time, squares, 1.25 * ns, 1.75 * ns), 1.25 * ns, tolerance);
}

TEST(Measure, IntegrateBadRange) {
    const std::vector<double> time = nanoseconds(4);
    const std::vector<double> v{0.0, 1.0, 4.0, 9.0};
    EXPECT_THROW(integrate(time, v, 2 * ns, 1.99 * ns), MeasureError);
    EXPECT_THROW(integrate(time, v, -0.01 * ns, 1 * ns), MeasureError);
    EXPECT_THROW(integrate(time, v, 1 * ns, 3.01 * ns), MeasureError);
    EXPECT_THROW(integrate(time, {0.0, 1.0}, 0, 1 * ns), MeasureError);
}

// wrdata files

TEST_F(WrdataFile, ReadsColumns) {
    const std::string path = write(
        " 0.00000000e+00  1.80000000e+00  3.20000000e-05 \n"
        "\n"
        " 1.00000000e-10  1.20000000e+00 -4.5e-06\n"
        "   \n"
        " 2.00000000e-10  0.00000000e+00  0.0\n");
    const Waveform wave = readWrdata(path, 2);
    ASSERT_EQ(wave.time.size(), 3u);
    EXPECT_DOUBLE_EQ(wave.time[1], 1e-10);
    EXPECT_DOUBLE_EQ(wave.column(0)[1], 1.2);
    EXPECT_DOUBLE_EQ(wave.column(1)[0], 3.2e-05);
    EXPECT_DOUBLE_EQ(wave.column(1)[1], -4.5e-06);
    EXPECT_EQ(wave.column(1).size(), 3u);
    EXPECT_THROW(wave.column(2), MeasureError);
}

TEST_F(WrdataFile, MissingFile) {
    EXPECT_THROW(readWrdata((folder_ / "absent.data").string(), 2), MeasureError);
}

TEST_F(WrdataFile, EmptyFile) {
    EXPECT_THROW(readWrdata(write(""), 1), MeasureError);
    EXPECT_THROW(readWrdata(write("\n  \n\n"), 1), MeasureError);
}

TEST_F(WrdataFile, GarbledField) {
    EXPECT_THROW(readWrdata(write(" 0.0e+00  1.8e+00\n 1.0e-10  abc\n"), 1), MeasureError);
    EXPECT_THROW(readWrdata(write(" 0.0e+00  1.8e+00V\n"), 1), MeasureError);
    EXPECT_THROW(readWrdata(write(" 0.0e+00  nan\n"), 1), MeasureError);
    EXPECT_THROW(readWrdata(write("time v(out)\n 0.0e+00  1.8e+00\n"), 1), MeasureError);
}

TEST_F(WrdataFile, WrongColumnCount) {
    const std::string path = write(" 0.0e+00  1.8e+00  3.2e-05\n 1.0e-10  1.2e+00  3.1e-05\n");
    EXPECT_NO_THROW(readWrdata(path, 2));
    EXPECT_THROW(readWrdata(path, 1), MeasureError);
    EXPECT_THROW(readWrdata(path, 3), MeasureError);

    // short middle row
    EXPECT_THROW(readWrdata(write(" 0.0  1.8  3.2\n 1.0  1.2\n 2.0  0.0  3.0\n"), 2), MeasureError);
}

TEST_F(WrdataFile, TimeGoesBackwards) {
    EXPECT_THROW(readWrdata(write(" 2.0e-10  1.8\n 1.0e-10  1.2\n"), 1), MeasureError);
}
