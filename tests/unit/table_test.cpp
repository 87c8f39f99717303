#include "table/table.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

using namespace adapt::table;

namespace {

// not bilinear overall
Table sampleTable() {
    Table table;
    table.index1 = {1, 2, 4};
    table.index2 = {10, 20, 40};
    table.values.resize(3, 3);
    table.values << 1, 2, 4,
                    3, 5, 9,
                    6, 11, 17;
    return table;
}

// middles against corner means
void expectGridHolds(const Function2& f, const std::vector<double>& index1,
                     const std::vector<double>& index2, double rel, double abs) {
    auto within = [&](double interpolated, double exact) {
        return std::fabs(interpolated - exact) <= std::max(rel * std::fabs(exact), abs);
    };
    for (std::size_t i = 0; i + 1 < index1.size(); ++i) {
        double lo1 = index1[i], hi1 = index1[i + 1], m1 = (lo1 + hi1) / 2;
        for (std::size_t j = 0; j + 1 < index2.size(); ++j) {
            double lo2 = index2[j], hi2 = index2[j + 1], m2 = (lo2 + hi2) / 2;
            double centre = (f(lo1, lo2) + f(lo1, hi2) + f(hi1, lo2) + f(hi1, hi2)) / 4;
            EXPECT_TRUE(within(centre, f(m1, m2))) << "cell " << i << "," << j;
            EXPECT_TRUE(within((f(lo1, lo2) + f(hi1, lo2)) / 2, f(m1, lo2))) << "edge " << i << "," << j;
            EXPECT_TRUE(within((f(lo1, hi2) + f(hi1, hi2)) / 2, f(m1, hi2))) << "edge " << i << "," << j;
            EXPECT_TRUE(within((f(lo1, lo2) + f(lo1, hi2)) / 2, f(lo1, m2))) << "edge " << i << "," << j;
            EXPECT_TRUE(within((f(hi1, lo2) + f(hi1, hi2)) / 2, f(hi1, m2))) << "edge " << i << "," << j;
        }
    }
}

std::vector<double> steps(double first, double step, int count) {
    std::vector<double> points;
    for (int k = 0; k < count; ++k) points.push_back(first + step * k);
    return points;
}

}  // namespace

// Lookup inside the index

TEST(TableLookup, OffGridInFirstCell) {
    // t1 = 0.5, t2 = 0.5: (1 + 2 + 3 + 5) / 4
    EXPECT_DOUBLE_EQ(sampleTable().lookup(1.5, 15), 2.75);
}

TEST(TableLookup, OffGridInLastIntervalOfBothAxes) {
    Table table = sampleTable();

    // t1 = 0.75, t2 = 0.25: 5*0.25*0.75 + 9*0.25*0.25 + 11*0.75*0.75 + 17*0.75*0.25
    EXPECT_DOUBLE_EQ(table.lookup(3.5, 25), 10.875);

    // t1 = 0.5, t2 = 0.5: (5 + 9 + 11 + 17) / 4
    EXPECT_DOUBLE_EQ(table.lookup(3, 30), 10.5);
}

TEST(TableLookup, OffGridInLastIntervalOfOneAxis) {
    Table table = sampleTable();

    // t1 = 0.25, t2 = 0.75: 2*0.75*0.25 + 4*0.75*0.75 + 5*0.25*0.25 + 9*0.25*0.75
    EXPECT_DOUBLE_EQ(table.lookup(1.25, 35), 4.625);

    // t1 = 0.75, t2 = 0.25: 3*0.25*0.75 + 5*0.25*0.25 + 6*0.75*0.75 + 11*0.75*0.25
    EXPECT_DOUBLE_EQ(table.lookup(3.5, 12.5), 6.3125);
}

TEST(TableLookup, OnGridPointsReturnsEntries) {
    Table table = sampleTable();
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_EQ(table.lookup(table.index1[i], table.index2[j]), table.values(i, j)) << i << "," << j;
}

// Lookup outside the index

TEST(TableLookup, ExtrapolatesBeyondLastIndex) {
    Table table = sampleTable();

    // index_2 = 20: 5, 11 at 2, 4 give 17 at 6
    EXPECT_DOUBLE_EQ(table.lookup(6, 20), 17);

    // t1 = 2, t2 = 1.5: 5*(-1)*(-0.5) + 9*(-1)*1.5 + 11*2*(-0.5) + 17*2*1.5
    EXPECT_DOUBLE_EQ(table.lookup(6, 50), 29);
}

TEST(TableLookup, ExtrapolatesBelowFirstIndex) {
    Table table = sampleTable();

    // t1 = -0.5, t2 = -0.5: 1*1.5*1.5 + 2*1.5*(-0.5) + 3*(-0.5)*1.5 + 5*(-0.5)*(-0.5)
    EXPECT_DOUBLE_EQ(table.lookup(0.5, 5), -0.25);

    // index_1 = 4: 6, 11 at 10, 20 give 3.5 at 5
    EXPECT_DOUBLE_EQ(table.lookup(4, 5), 3.5);
}

TEST(TableLookup, OnePointAxisIsConstant) {
    Table table;
    table.index1 = {1e-10};
    table.index2 = {10, 20};
    table.values.resize(1, 2);
    table.values << 2, 4;
    EXPECT_DOUBLE_EQ(table.lookup(5e-10, 15), 3);
    EXPECT_DOUBLE_EQ(table.lookup(0, 25), 5);
}

// Garbled tables

TEST(TableLookup, NonIncreasingIndexThrows) {
    Table equal = sampleTable();
    equal.index1 = {1, 2, 2};
    EXPECT_THROW(equal.lookup(1.5, 15), std::invalid_argument);

    Table decreasing = sampleTable();
    decreasing.index2 = {10, 40, 20};
    EXPECT_THROW(decreasing.lookup(1.5, 15), std::invalid_argument);

    Table notFinite = sampleTable();
    notFinite.index2 = {10, 20, std::numeric_limits<double>::quiet_NaN()};
    EXPECT_THROW(notFinite.lookup(1.5, 15), std::invalid_argument);
}

TEST(TableLookup, ShapeMismatchThrows) {
    Table extraIndex = sampleTable();
    extraIndex.index1.push_back(8);
    EXPECT_THROW(extraIndex.lookup(1.5, 15), std::invalid_argument);

    Table shortIndex = sampleTable();
    shortIndex.index2.pop_back();
    EXPECT_THROW(shortIndex.lookup(1.5, 15), std::invalid_argument);

    Table transposed = sampleTable();
    transposed.values.resize(3, 2);
    transposed.values.setOnes();
    EXPECT_THROW(transposed.lookup(1.5, 15), std::invalid_argument);
}

TEST(TableLookup, EmptyTableThrows) {
    Table empty;
    EXPECT_THROW(empty.lookup(1, 1), std::invalid_argument);

    Table noLoads = sampleTable();
    noLoads.index2.clear();
    noLoads.values.resize(3, 0);
    EXPECT_THROW(noLoads.lookup(1.5, 15), std::invalid_argument);
}

TEST(TableLookup, ValueOrPointNotFiniteThrows) {
    Table table = sampleTable();
    EXPECT_THROW(table.lookup(std::numeric_limits<double>::quiet_NaN(), 15), std::invalid_argument);
    EXPECT_THROW(table.lookup(1.5, std::numeric_limits<double>::infinity()), std::invalid_argument);

    table.values(2, 2) = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(table.lookup(1.5, 15), std::invalid_argument);
}

// Bilinear on one cell

TEST(Bilinear, MatchesHandCalculation) {
    // t1 = 0.75, t2 = 0.25: 5*0.25*0.75 + 9*0.25*0.25 + 11*0.75*0.75 + 17*0.75*0.25
    EXPECT_DOUBLE_EQ(bilinear(3.5, 25, 2, 4, 20, 40, 5, 9, 11, 17), 10.875);
}

TEST(Bilinear, CornersFollowTheirNames) {
    EXPECT_DOUBLE_EQ(bilinear(2, 20, 2, 4, 20, 40, 5, 9, 11, 17), 5);
    EXPECT_DOUBLE_EQ(bilinear(2, 40, 2, 4, 20, 40, 5, 9, 11, 17), 9);
    EXPECT_DOUBLE_EQ(bilinear(4, 20, 2, 4, 20, 40, 5, 9, 11, 17), 11);
    EXPECT_DOUBLE_EQ(bilinear(4, 40, 2, 4, 20, 40, 5, 9, 11, 17), 17);
}

TEST(Bilinear, EmptyOrReversedIntervalThrows) {
    EXPECT_THROW(bilinear(2, 25, 2, 2, 20, 40, 5, 9, 11, 17), std::invalid_argument);
    EXPECT_THROW(bilinear(3, 25, 2, 4, 40, 20, 5, 9, 11, 17), std::invalid_argument);
}

// Name hash

TEST(NameHash, PublishedFnv1aValues) {
    EXPECT_EQ(nameHash(""), 0xcbf29ce484222325ULL);
    EXPECT_EQ(nameHash("a"), 0xaf63dc4c8601ec8cULL);
    EXPECT_EQ(nameHash("foobar"), 0x85944171f73967e8ULL);
}

TEST(NameHash, OrderOfBytesMatters) {
    EXPECT_NE(nameHash("ab"), nameHash("ba"));
}

// Halton points

TEST(Halton, ReproducibleForFixedSeed) {
    auto first = halton(8, 12345);
    auto second = halton(8, 12345);
    ASSERT_EQ(first.size(), 8u);
    for (std::size_t k = 0; k < first.size(); ++k) {
        EXPECT_EQ(first[k][0], second[k][0]);
        EXPECT_EQ(first[k][1], second[k][1]);
    }
}

TEST(Halton, TwoSeedsGiveDifferentPoints) {
    auto first = halton(8, nameHash("sky130 xor2_1 A"));
    auto second = halton(8, nameHash("sky130 xor2_1 B"));
    for (std::size_t k = 0; k < first.size(); ++k) {
        EXPECT_NE(first[k][0], second[k][0]) << k;
        EXPECT_NE(first[k][1], second[k][1]) << k;
    }
}

TEST(Halton, PointsStrictlyInsideUnitSquare) {
    for (std::uint64_t seed : {0ULL, 1ULL, 0xffffffffffffffffULL}) {
        for (const auto& point : halton(1000, seed)) {
            EXPECT_GT(point[0], 0.0);
            EXPECT_LT(point[0], 1.0);
            EXPECT_GT(point[1], 0.0);
            EXPECT_LT(point[1], 1.0);
        }
    }
}

TEST(Halton, EveryQuarterHoldsAPoint) {
    for (std::uint64_t seed = 0; seed < 20; ++seed) {
        int count[2][2] = {{0, 0}, {0, 0}};
        for (const auto& point : halton(16, seed))
            ++count[point[0] < 0.5 ? 0 : 1][point[1] < 0.5 ? 0 : 1];
        for (int a = 0; a < 2; ++a)
            for (int b = 0; b < 2; ++b)
                EXPECT_GE(count[a][b], 1) << "seed " << seed << " quarter " << a << b;
    }
}

TEST(Halton, SkipContinuesTheSequence) {
    auto all = halton(12, 77);
    auto tail = halton(4, 77, 8);
    ASSERT_EQ(tail.size(), 4u);
    for (std::size_t k = 0; k < tail.size(); ++k) {
        EXPECT_EQ(tail[k][0], all[8 + k][0]);
        EXPECT_EQ(tail[k][1], all[8 + k][1]);
    }
}

TEST(Halton, NegativeCountOrSkipThrows) {
    EXPECT_TRUE(halton(0, 1).empty());
    EXPECT_THROW(halton(-1, 1), std::invalid_argument);
    EXPECT_THROW(halton(4, 1, -1), std::invalid_argument);
}

// Error bounds

TEST(Bound, RelativeSideDecides) {
    Bound bound{0.05, 2e-12};
    EXPECT_DOUBLE_EQ(bound.allowed(1e-10), 5e-12);
    EXPECT_GT(bound.ratio(1e-10 + 5.01e-12, 1e-10), 1.0);
    EXPECT_LE(bound.ratio(1e-10 + 4.99e-12, 1e-10), 1.0);
    EXPECT_GT(bound.ratio(-1e-10 - 5.01e-12, -1e-10), 1.0);
    EXPECT_LE(bound.ratio(-1e-10 + 4.99e-12, -1e-10), 1.0);
}

TEST(Bound, AbsoluteSideDecides) {
    Bound bound{0.05, 2e-12};
    EXPECT_DOUBLE_EQ(bound.allowed(1e-11), 2e-12);
    EXPECT_GT(bound.ratio(1e-11 - 2.01e-12, 1e-11), 1.0);
    EXPECT_LE(bound.ratio(1e-11 - 1.99e-12, 1e-11), 1.0);
    EXPECT_GT(bound.ratio(2.01e-12, 0), 1.0);
    EXPECT_LE(bound.ratio(-1.99e-12, 0), 1.0);
}

TEST(Bound, RatioIsErrorOverAllowed) {
    // binary fractions, exact ratios
    Bound bound{0.25, 0.5};
    EXPECT_EQ(bound.ratio(11, 8), 1.5);
    EXPECT_EQ(bound.ratio(1.25, 1), 0.5);
    EXPECT_EQ(bound.ratio(7, 7), 0.0);
}

TEST(Bound, GarbledBoundOrValueFails) {
    EXPECT_THROW((Bound{-0.05, 2e-12}.allowed(1.0)), std::invalid_argument);
    EXPECT_THROW((Bound{0.05, -2e-12}.allowed(1.0)), std::invalid_argument);
    EXPECT_THROW((Bound{std::numeric_limits<double>::quiet_NaN(), 2e-12}.ratio(1.0, 1.0)), std::invalid_argument);

    Bound bound;
    EXPECT_GT(bound.ratio(std::numeric_limits<double>::quiet_NaN(), 1e-10), 1.0);
    EXPECT_GT(bound.ratio(1e-10, std::numeric_limits<double>::quiet_NaN()), 1.0);
    EXPECT_GT(bound.ratio(std::numeric_limits<double>::infinity(), 1e-10), 1.0);
}

// Tabulating functions

TEST(Tabulate, RowsFollowIndex1) {
    Table table = tabulate([](double x1, double x2) { return 10 * x1 + x2; }, {1, 2}, {3, 4, 5});
    ASSERT_EQ(table.values.rows(), 2);
    ASSERT_EQ(table.values.cols(), 3);
    EXPECT_EQ(table.values(1, 0), 23);
    EXPECT_EQ(table.values(0, 2), 15);
}

TEST(Tabulate, GarbledInputThrows) {
    auto f = [](double x1, double x2) { return x1 + x2; };
    EXPECT_THROW(tabulate(f, {}, {1}), std::invalid_argument);
    EXPECT_THROW(tabulate(f, {1}, {2, 1}), std::invalid_argument);
    EXPECT_THROW(tabulate(Function2(), {1}, {1}), std::invalid_argument);
}

// Grid refinement

TEST(RefineGrid, BilinearFunctionNeedsNoPoint) {
    std::vector<double> index1 = {0, 1, 3}, index2 = {0, 2, 5};
    Function2 f = [](double x1, double x2) { return 2 + 3 * x1 + 5 * x2 + 7 * x1 * x2; };
    EXPECT_TRUE(refineGrid({f}, index1, index2, Bound{0.01, 1e-9}));
    EXPECT_EQ(index1, (std::vector<double>{0, 1, 3}));
    EXPECT_EQ(index2, (std::vector<double>{0, 2, 5}));
}

TEST(RefineGrid, CurvatureAlongIndex1GetsPoints) {
    // x1^2 missed by h^2 / 4 at middles: 0.0156 at h = 0.25, 0.0039 at h = 0.125,
    // so 25 points from 0 to 3
    std::vector<double> index1 = {0, 1, 2, 3}, index2 = {0, 1};
    Function2 f = [](double x1, double x2) { return x1 * x1 + 3 * x2; };
    EXPECT_TRUE(refineGrid({f}, index1, index2, Bound{0, 0.01}, 32));
    EXPECT_EQ(index1, steps(0, 0.125, 25));
    EXPECT_EQ(index2, (std::vector<double>{0, 1}));
    expectGridHolds(f, index1, index2, 0, 0.01);
}

TEST(RefineGrid, CurvatureAlongIndex2GetsPoints) {
    std::vector<double> index1 = {0, 1}, index2 = {0, 1, 2, 3};
    Function2 f = [](double x1, double x2) { return 3 * x1 + x2 * x2; };
    EXPECT_TRUE(refineGrid({f}, index1, index2, Bound{0, 0.01}, 32));
    EXPECT_EQ(index1, (std::vector<double>{0, 1}));
    EXPECT_EQ(index2, steps(0, 0.125, 25));
    expectGridHolds(f, index1, index2, 0, 0.01);
}

TEST(RefineGrid, ExponentialPassesIndependentCheck) {
    std::vector<double> index1 = {0, 0.5, 1}, index2 = {1, 2, 4};
    std::vector<double> start1 = index1, start2 = index2;
    Function2 f = [](double x1, double x2) { return std::exp(3 * x1) * (1 + x2) + std::sqrt(x2); };
    EXPECT_TRUE(refineGrid({f}, index1, index2, Bound{0.01, 1e-9}));
    EXPECT_GT(index1.size(), start1.size());
    EXPECT_TRUE(std::includes(index1.begin(), index1.end(), start1.begin(), start1.end()));
    EXPECT_TRUE(std::includes(index2.begin(), index2.end(), start2.begin(), start2.end()));
    expectGridHolds(f, index1, index2, 0.01, 1e-9);
}

TEST(RefineGrid, CapJustAboveStartReturnsFalse) {
    std::vector<double> index1 = {0, 0.5, 1}, index2 = {0, 1};
    Function2 f = [](double x1, double) { return std::exp(20 * x1); };
    EXPECT_FALSE(refineGrid({f}, index1, index2, Bound{0.01, 1e-9}, 4));
    EXPECT_EQ(index1.size(), 4u);
}

TEST(RefineGrid, CapOnePointShortReturnsFalse) {
    // x1^2 needs exactly 25 points
    Function2 f = [](double x1, double x2) { return x1 * x1 + 3 * x2; };

    std::vector<double> enough1 = {0, 1, 2, 3}, enough2 = {0, 1};
    EXPECT_TRUE(refineGrid({f}, enough1, enough2, Bound{0, 0.01}, 25));
    EXPECT_EQ(enough1.size(), 25u);

    std::vector<double> short1 = {0, 1, 2, 3}, short2 = {0, 1};
    EXPECT_FALSE(refineGrid({f}, short1, short2, Bound{0, 0.01}, 24));
    EXPECT_EQ(short1.size(), 24u);
}

TEST(RefineGrid, FullAxisSplitsWorstIntervalFirst) {
    // one bump per interval
    auto bumps = [](double left, double right) {
        return [left, right](double x1, double) {
            return x1 <= 1 ? left * x1 * (1 - x1) : right * (x1 - 1) * (2 - x1);
        };
    };

    std::vector<double> leftWorse = {0, 1, 2}, index2 = {0, 1};
    EXPECT_FALSE(refineGrid({bumps(2, 1)}, leftWorse, index2, Bound{0, 1e-3}, 4));
    EXPECT_EQ(leftWorse, (std::vector<double>{0, 0.5, 1, 2}));

    std::vector<double> rightWorse = {0, 1, 2};
    EXPECT_FALSE(refineGrid({bumps(1, 2)}, rightWorse, index2, Bound{0, 1e-3}, 4));
    EXPECT_EQ(rightWorse, (std::vector<double>{0, 1, 1.5, 2}));
}

TEST(RefineGrid, FunctionOrderDoesNotMatter) {
    Function2 flat = [](double x1, double x2) { return 1 + x1 + 2 * x2 + x1 * x2; };
    Function2 curved = [](double x1, double x2) { return x1 * x1 + 3 * x2; };

    std::vector<double> first1 = {0, 1, 2, 3}, first2 = {0, 1};
    EXPECT_TRUE(refineGrid({flat, curved}, first1, first2, Bound{0, 0.01}, 32));

    std::vector<double> second1 = {0, 1, 2, 3}, second2 = {0, 1};
    EXPECT_TRUE(refineGrid({curved, flat}, second1, second2, Bound{0, 0.01}, 32));

    EXPECT_EQ(first1, second1);
    EXPECT_EQ(first2, second2);
    EXPECT_EQ(first1, steps(0, 0.125, 25));
}

TEST(RefineGrid, OnePointAxisStaysAsIs) {
    std::vector<double> index1 = {1}, index2 = {0, 1, 2, 3};
    Function2 f = [](double x1, double x2) { return x1 + x2 * x2; };
    EXPECT_TRUE(refineGrid({f}, index1, index2, Bound{0, 0.01}, 32));
    EXPECT_EQ(index1, (std::vector<double>{1}));
    EXPECT_EQ(index2, steps(0, 0.125, 25));
}

TEST(RefineGrid, IntervalWithoutMiddleReturnsFalse) {
    // The drifting function misses at every middle, and the middle of (1, next)
    // rounds onto a grid point, so that interval cannot be split.
    double next = std::nextafter(1.0, 2.0);
    std::vector<double> index1 = {1.0, next}, index2 = {0};
    int calls = 0;
    Function2 drifting = [&calls](double, double) { return static_cast<double>(++calls); };
    EXPECT_FALSE(refineGrid({drifting}, index1, index2, Bound{0, 0.01}));
    EXPECT_EQ(index1, (std::vector<double>{1.0, next}));
}

TEST(RefineGrid, GarbledInputThrows) {
    Function2 f = [](double x1, double x2) { return x1 * x1 + x2; };
    std::vector<double> good = {0, 1}, empty, decreasing = {1, 0};
    EXPECT_THROW(refineGrid({f}, empty, good, Bound{}), std::invalid_argument);
    EXPECT_THROW(refineGrid({f}, good, decreasing, Bound{}), std::invalid_argument);
    EXPECT_THROW(refineGrid({Function2()}, good, good, Bound{}), std::invalid_argument);
    EXPECT_THROW(refineGrid({f}, good, good, Bound{}, 0), std::invalid_argument);
    EXPECT_THROW(refineGrid({f}, good, good, Bound{-0.01, 1e-9}), std::invalid_argument);
}

TEST(RefineGrid, FunctionNotFiniteThrows) {
    Function2 cornerNaN = [](double x1, double) {
        return x1 > 0.9 ? std::numeric_limits<double>::quiet_NaN() : x1;
    };
    std::vector<double> index1 = {0, 1}, index2 = {0, 1};
    EXPECT_THROW(refineGrid({cornerNaN}, index1, index2, Bound{}), std::invalid_argument);

    Function2 middleNaN = [](double x1, double) {
        return x1 > 0.4 && x1 < 0.6 ? std::numeric_limits<double>::quiet_NaN() : x1;
    };
    index1 = {0, 1};
    index2 = {0, 1};
    EXPECT_THROW(refineGrid({middleNaN}, index1, index2, Bound{}), std::invalid_argument);
}
