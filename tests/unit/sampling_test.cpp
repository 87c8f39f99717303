#include "model/sampling.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using adapt::model::cellCentre;
using adapt::model::centreIndex;
using adapt::model::checkOffSamples;
using adapt::model::firstLattice;
using adapt::model::highestFreeRisk;
using adapt::model::isFree;
using adapt::model::kLattice;
using adapt::model::kPitch;
using adapt::model::LatticePoint;
using adapt::model::nearestFree;
using adapt::model::nodeIndex;
using adapt::model::Place;
using adapt::model::riskCentres;
using adapt::model::riskPicks;
using adapt::model::snapToCentre;

namespace {

constexpr int cells = kLattice - 1;
constexpr double infinity = std::numeric_limits<double>::infinity();
const double notANumber = std::nan("");

// every node barred
std::vector<double> barredNodes() { return std::vector<double>(std::size_t(kLattice * kLattice), -infinity); }

std::vector<double> flatCentres(double risk = 0) { return std::vector<double>(std::size_t(cells * cells), risk); }

double& at(std::vector<double>& risk, const LatticePoint& node) { return risk[std::size_t(nodeIndex(node))]; }
double& at(std::vector<double>& risk, int i, int j) { return risk[std::size_t(centreIndex(i, j))]; }

std::set<std::pair<int, int>> asSet(const std::vector<LatticePoint>& points) {
    std::set<std::pair<int, int>> set;
    for (const auto& point : points) set.insert({point.u, point.v});
    return set;
}

double distance(const Place& a, const Place& b) { return std::hypot(a.u - b.u, a.v - b.v); }
double distance(const LatticePoint& node, const Place& place) { return distance(Place{node.uf(), node.vf()}, place); }

}  // namespace

// First round

TEST(SamplingFirstLattice, ThreeByThreeAtNodesZeroSixteenThirtyTwo) {
    const auto points = firstLattice();
    ASSERT_EQ(points.size(), 9u);
    std::set<std::pair<int, int>> expected;
    for (int u : {0, 16, 32})
        for (int v : {0, 16, 32}) expected.insert({u, v});
    EXPECT_EQ(asSet(points), expected);

    EXPECT_DOUBLE_EQ((LatticePoint{16, 32}).uf(), 0.5);
    EXPECT_DOUBLE_EQ((LatticePoint{16, 32}).vf(), 1.0);
}

// Cell centres

TEST(SamplingCellCentre, HalfAPitchFromItsNodes) {
    for (const auto& cell : std::vector<std::pair<int, int>>{{0, 0}, {7, 20}, {31, 0}, {31, 31}}) {
        const Place centre = cellCentre(cell.first, cell.second);
        EXPECT_DOUBLE_EQ(centre.u - cell.first * kPitch, 1.0 / 64);
        EXPECT_DOUBLE_EQ((cell.first + 1) * kPitch - centre.u, 1.0 / 64);
        EXPECT_DOUBLE_EQ(centre.v - cell.second * kPitch, 1.0 / 64);
        EXPECT_DOUBLE_EQ((cell.second + 1) * kPitch - centre.v, 1.0 / 64);
    }
    EXPECT_EQ(centreIndex(31, 31), cells * cells - 1);
}

TEST(SamplingCellCentre, OutOfRangeThrows) {
    EXPECT_THROW(cellCentre(-1, 0), std::out_of_range);
    EXPECT_THROW(cellCentre(0, -1), std::out_of_range);
    EXPECT_THROW(cellCentre(32, 0), std::out_of_range);
    EXPECT_THROW(cellCentre(0, 32), std::out_of_range);
    EXPECT_NO_THROW(cellCentre(31, 31));
}

TEST(SamplingSnapToCentre, CentreOfTheHoldingCell) {
    // 0.3 * 32 = 9.6 and 0.71 * 32 = 22.72
    EXPECT_EQ(snapToCentre(0.3, 0.71), cellCentre(9, 22));

    // node belongs to cell above
    EXPECT_EQ(snapToCentre(kPitch - 1e-9, 0.5), cellCentre(0, 16));
    EXPECT_EQ(snapToCentre(kPitch, 0.5 - 1e-9), cellCentre(1, 15));
}

TEST(SamplingSnapToCentre, ClampsToTheSquare) {
    EXPECT_EQ(snapToCentre(0, 0), cellCentre(0, 0));
    EXPECT_EQ(snapToCentre(1.0, 1.0), cellCentre(31, 31));
    EXPECT_EQ(snapToCentre(1.0 - 1e-9, 0), cellCentre(31, 0));
    EXPECT_EQ(snapToCentre(-0.4, 1.7), cellCentre(0, 31));
    EXPECT_EQ(snapToCentre(1e9, -1e9), cellCentre(31, 0));
}

TEST(SamplingSnapToCentre, NonFinitePlaceThrows) {
    EXPECT_THROW(snapToCentre(notANumber, 0.5), std::invalid_argument);
    EXPECT_THROW(snapToCentre(0.5, notANumber), std::invalid_argument);
    EXPECT_THROW(snapToCentre(infinity, 0.5), std::invalid_argument);
    EXPECT_THROW(snapToCentre(0.5, -infinity), std::invalid_argument);
}

// Free nodes

TEST(SamplingIsFree, OnePitchFromASample) {
    const LatticePoint node{8, 8};
    EXPECT_TRUE(isFree(node, {}, {}));
    EXPECT_FALSE(isFree(node, {{8, 8}}, {}));
    EXPECT_TRUE(isFree(node, {{9, 8}}, {}));
    EXPECT_TRUE(isFree(node, {{8, 7}}, {}));
    EXPECT_TRUE(isFree(node, {{9, 9}}, {}));
    EXPECT_FALSE(isFree(node, {{0, 0}, {20, 3}, {8, 8}}, {}));
}

TEST(SamplingIsFree, OnePitchFromAProofPlace) {
    const LatticePoint node{8, 8};
    EXPECT_FALSE(isFree(node, {}, {{node.uf() + kPitch - 1e-6, node.vf()}}));
    EXPECT_TRUE(isFree(node, {}, {{node.uf() + kPitch + 1e-6, node.vf()}}));
    EXPECT_FALSE(isFree(node, {}, {{node.uf(), node.vf() - kPitch + 1e-6}}));
    EXPECT_TRUE(isFree(node, {}, {{node.uf(), node.vf() - kPitch - 1e-6}}));
    EXPECT_TRUE(isFree(node, {}, {{node.uf() + kPitch, node.vf()}}));

    // centre bars its four nodes, sqrt(2) / 64 away
    const Place centre = cellCentre(8, 8);
    for (const LatticePoint corner : {LatticePoint{8, 8}, {9, 8}, {8, 9}, {9, 9}})
        EXPECT_FALSE(isFree(corner, {}, {centre})) << corner.u << "," << corner.v;
    for (const LatticePoint beyond : {LatticePoint{7, 8}, {10, 9}, {8, 10}, {9, 7}})
        EXPECT_TRUE(isFree(beyond, {}, {centre})) << beyond.u << "," << beyond.v;
}

// Risk picks

TEST(SamplingRiskPicks, HigherRiskWinsInEitherOrder) {
    const LatticePoint early{2, 3}, late{20, 25};
    ASSERT_LT(nodeIndex(early), nodeIndex(late));
    for (const auto& risks : std::vector<std::pair<double, double>>{{2.0, 1.0}, {1.0, 2.0}}) {
        auto risk = barredNodes();
        at(risk, early) = risks.first;
        at(risk, late) = risks.second;
        const auto picks = riskPicks(risk, {}, {}, 1);
        ASSERT_EQ(picks.size(), 1u);
        EXPECT_EQ(picks.front(), risks.first > risks.second ? early : late);

        // higher first of two
        const auto both = riskPicks(risk, {}, {}, 2);
        ASSERT_EQ(both.size(), 2u);
        EXPECT_EQ(both.front(), picks.front());
    }
}

TEST(SamplingRiskPicks, TieGoesToLowerIndex) {
    auto risk = barredNodes();
    at(risk, {20, 25}) = 1.5;
    at(risk, {2, 3}) = 1.5;
    EXPECT_EQ(riskPicks(risk, {}, {}, 1), (std::vector<LatticePoint>{{2, 3}}));

    // NaN ties with infinity
    at(risk, {20, 25}) = notANumber;
    at(risk, {2, 3}) = infinity;
    EXPECT_EQ(riskPicks(risk, {}, {}, 1), (std::vector<LatticePoint>{{2, 3}}));
}

TEST(SamplingRiskPicks, NaNRanksHighest) {
    for (bool nanFirst : {true, false}) {
        auto risk = barredNodes();
        at(risk, {2, 3}) = nanFirst ? notANumber : 1e300;
        at(risk, {20, 25}) = nanFirst ? 1e300 : notANumber;
        const LatticePoint expected = nanFirst ? LatticePoint{2, 3} : LatticePoint{20, 25};
        EXPECT_EQ(riskPicks(risk, {}, {}, 1), std::vector<LatticePoint>{expected});
    }
}

TEST(SamplingRiskPicks, MinusInfinityIsNeverPicked) {
    EXPECT_TRUE(riskPicks(barredNodes(), {}, {}, 3).empty());

    // one open node, picked once
    auto risk = barredNodes();
    at(risk, {5, 6}) = -1e300;
    EXPECT_EQ(riskPicks(risk, {}, {}, 3), (std::vector<LatticePoint>{{5, 6}}));
}

TEST(SamplingRiskPicks, CountZeroOrNegativeGivesNone) {
    const std::vector<double> risk(std::size_t(kLattice * kLattice), 1.0);
    EXPECT_TRUE(riskPicks(risk, {}, {}, 0).empty());
    EXPECT_TRUE(riskPicks(risk, {}, {}, -1).empty());
    EXPECT_EQ(riskPicks(risk, {}, {}, 1).size(), 1u);
}

TEST(SamplingRiskPicks, KeepsOffSamplesProofAndEarlierPicks) {
    // sample and proof nodes highest
    auto risk = barredNodes();
    at(risk, {16, 16}) = 9;
    at(risk, {10, 10}) = 8;
    at(risk, {11, 10}) = 7;
    at(risk, {10, 11}) = 6;
    at(risk, {11, 11}) = 5;
    at(risk, {16, 17}) = 4;
    at(risk, {3, 30}) = 3;
    const auto samples = firstLattice();
    const std::vector<Place> proof{cellCentre(10, 10)};

    const auto picks = riskPicks(risk, samples, proof, 5);
    EXPECT_EQ(picks, (std::vector<LatticePoint>{{16, 17}, {3, 30}}));

    // no proof place
    EXPECT_EQ(riskPicks(risk, samples, {}, 2), (std::vector<LatticePoint>{{10, 10}, {11, 10}}));
}

TEST(SamplingRiskPicks, FullLatticeGivesFewerThanAsked) {
    std::vector<LatticePoint> samples;
    for (int u = 0; u < kLattice; ++u)
        for (int v = 0; v < kLattice; ++v) samples.push_back({u, v});
    const std::vector<LatticePoint> open{{4, 4}, {17, 2}, {30, 31}};
    for (const auto& node : open) samples.erase(std::find(samples.begin(), samples.end(), node));

    const std::vector<double> risk(std::size_t(kLattice * kLattice), 1.0);
    EXPECT_EQ(asSet(riskPicks(risk, samples, {}, 5)), asSet(open));

    samples.insert(samples.end(), open.begin(), open.end());
    EXPECT_TRUE(riskPicks(risk, samples, {}, 5).empty());
}

TEST(SamplingRiskPicks, WrongSizeThrows) {
    const std::size_t nodes = std::size_t(kLattice * kLattice);
    EXPECT_THROW(riskPicks(std::vector<double>(nodes - 1, 1.0), {}, {}, 1), std::invalid_argument);
    EXPECT_THROW(riskPicks(std::vector<double>(nodes + 1, 1.0), {}, {}, 1), std::invalid_argument);
    EXPECT_THROW(riskPicks(flatCentres(1.0), {}, {}, 1), std::invalid_argument);
    EXPECT_THROW(riskPicks({}, {}, {}, 1), std::invalid_argument);
    EXPECT_THROW(highestFreeRisk({}, {}, {}), std::invalid_argument);
}

TEST(SamplingHighestFreeRisk, BestFreeNodeOrMinusOne) {
    auto risk = barredNodes();
    at(risk, {16, 16}) = 9;   // a sample
    at(risk, {3, 4}) = 0.7;
    at(risk, {4, 3}) = 0.2;
    const auto samples = firstLattice();
    EXPECT_DOUBLE_EQ(highestFreeRisk(risk, samples, {}), 0.7);
    EXPECT_DOUBLE_EQ(highestFreeRisk(risk, samples, {cellCentre(3, 3)}), -1.0);
    EXPECT_DOUBLE_EQ(highestFreeRisk(barredNodes(), {}, {}), -1.0);

    at(risk, {4, 3}) = notANumber;
    EXPECT_EQ(highestFreeRisk(risk, samples, {}), infinity);
}

TEST(SamplingHighestFreeRisk, HigherRiskLaterInNodeOrder) {
    const LatticePoint early{3, 4}, late{4, 3};
    ASSERT_LT(nodeIndex(early), nodeIndex(late));
    auto risk = barredNodes();
    at(risk, {16, 16}) = 9;   // a sample
    at(risk, early) = 0.2;
    at(risk, late) = 0.7;
    EXPECT_DOUBLE_EQ(highestFreeRisk(risk, firstLattice(), {}), 0.7);
}

// Nearest free node

TEST(SamplingNearestFree, NearestOfTheFreeNodes) {
    // (9.6, 22.72) in pitches
    const Place place{0.3, 0.71};
    LatticePoint found;
    ASSERT_TRUE(nearestFree(place, {}, {}, found));
    EXPECT_EQ(found, (LatticePoint{10, 23}));

    // squared distances in pitches: (9, 23) 0.4384 against (10, 22) 0.6784
    ASSERT_TRUE(nearestFree(place, {{10, 23}}, {}, found));
    EXPECT_EQ(found, (LatticePoint{9, 23}));

    // with cell (9, 22) barred: (10, 24) 1.7984 against (9, 24) 1.9984 and (11, 23) 2.0384
    ASSERT_TRUE(nearestFree(place, {}, {cellCentre(9, 22)}, found));
    EXPECT_EQ(found, (LatticePoint{10, 24}));

    // outside the square
    ASSERT_TRUE(nearestFree({1.3, 0.5}, {}, {}, found));
    EXPECT_EQ(found, (LatticePoint{32, 16}));
}

TEST(SamplingNearestFree, FalseWhenNothingIsFree) {
    std::vector<Place> everyCentre;
    for (int i = 0; i < cells; ++i)
        for (int j = 0; j < cells; ++j) everyCentre.push_back(cellCentre(i, j));
    LatticePoint found{3, 3};
    for (const Place place : {Place{0, 0}, Place{0.37, 0.5}, Place{1, 1}})
        EXPECT_FALSE(nearestFree(place, {}, everyCentre, found));
    EXPECT_EQ(found, (LatticePoint{3, 3}));
}

TEST(SamplingNearestFree, NaNPlaceFindsNothing) {
    LatticePoint found;
    EXPECT_FALSE(nearestFree(Place{notANumber, 0.5}, {}, {}, found));
    EXPECT_FALSE(nearestFree(Place{0.5, notANumber}, {}, {}, found));
}

// Risk centres

TEST(SamplingRiskCentres, HighestFirstInEitherOrder) {
    for (const auto& risks : std::vector<std::pair<double, double>>{{2.0, 1.0}, {1.0, 2.0}}) {
        auto risk = flatCentres();
        at(risk, 5, 5) = risks.first;
        at(risk, 20, 20) = risks.second;
        const auto chosen = riskCentres(risk, {}, {}, {}, 2, 0.1);
        const std::vector<Place> expected = risks.first > risks.second
                                                ? std::vector<Place>{cellCentre(5, 5), cellCentre(20, 20)}
                                                : std::vector<Place>{cellCentre(20, 20), cellCentre(5, 5)};
        EXPECT_EQ(chosen, expected);
    }

    // ties, then NaN
    auto risk = flatCentres();
    at(risk, 20, 20) = 3;
    at(risk, 5, 5) = 3;
    EXPECT_EQ(riskCentres(risk, {}, {}, {}, 1, 0.1), std::vector<Place>{cellCentre(5, 5)});
    at(risk, 25, 1) = notANumber;
    EXPECT_EQ(riskCentres(risk, {}, {}, {}, 1, 0.1), std::vector<Place>{cellCentre(25, 1)});

    EXPECT_TRUE(riskCentres(risk, {}, {}, {}, 0, 0.1).empty());
    EXPECT_TRUE(riskCentres(risk, {}, {}, {}, -1, 0.1).empty());
}

TEST(SamplingRiskCentres, SpacedFromEachOther) {
    // sqrt(3^2 + 1) / 32 = 0.0988, sqrt(3^2 + 2^2) / 32 = 0.1127
    auto risk = flatCentres();
    at(risk, 10, 10) = 3;
    at(risk, 13, 11) = 2;
    at(risk, 13, 12) = 1;
    EXPECT_EQ(riskCentres(risk, {}, {}, {}, 2, 0.1), (std::vector<Place>{cellCentre(10, 10), cellCentre(13, 12)}));
    EXPECT_EQ(riskCentres(risk, {}, {}, {}, 2, 0.098),
              (std::vector<Place>{cellCentre(10, 10), cellCentre(13, 11)}));

    // no two within the spacing
    const auto many = riskCentres(flatCentres(1.0), {}, {}, {}, 200, 0.1);
    EXPECT_GT(many.size(), 50u);
    EXPECT_LT(many.size(), 200u);
    for (std::size_t i = 0; i < many.size(); ++i)
        for (std::size_t k = 0; k < i; ++k) EXPECT_GE(distance(many[i], many[k]), 0.1 - 1e-12);
}

TEST(SamplingRiskCentres, SpacedFromApartPlaces) {
    auto risk = flatCentres();
    at(risk, 10, 10) = 3;
    at(risk, 20, 20) = 2;
    const Place centre = cellCentre(10, 10);
    EXPECT_EQ(riskCentres(risk, {}, {}, {{centre.u + 0.1 - 1e-6, centre.v}}, 1, 0.1),
              std::vector<Place>{cellCentre(20, 20)});
    EXPECT_EQ(riskCentres(risk, {}, {}, {{centre.u + 0.1 + 1e-6, centre.v}}, 1, 0.1), std::vector<Place>{centre});
    EXPECT_EQ(riskCentres(risk, {}, {}, {{centre.u, centre.v - 0.1 + 1e-6}}, 1, 0.1),
              std::vector<Place>{cellCentre(20, 20)});
}

TEST(SamplingRiskCentres, NeverATakenCentre) {
    // taken centre holds nothing off
    auto risk = flatCentres();
    at(risk, 10, 10) = 3;
    at(risk, 10, 11) = 2;
    const auto chosen = riskCentres(risk, {}, {cellCentre(10, 10)}, {}, 1, 0.1);
    EXPECT_EQ(chosen, std::vector<Place>{cellCentre(10, 11)});
}

TEST(SamplingRiskCentres, NeverWithinAPitchOfASample) {
    // cells round node (10, 10) sqrt(2) / 64 from it, (10, 11) sqrt(10) / 64
    auto risk = flatCentres();
    for (int i : {9, 10})
        for (int j : {9, 10}) at(risk, i, j) = 5;
    at(risk, 10, 11) = 1;
    const auto chosen = riskCentres(risk, {{10, 10}}, {}, {}, 1, 0.1);
    ASSERT_EQ(chosen, std::vector<Place>{cellCentre(10, 11)});
    EXPECT_GE(distance(LatticePoint{10, 10}, chosen.front()), kPitch);

    // sample on every node
    std::vector<LatticePoint> everyNode;
    for (int u = 0; u < kLattice; ++u)
        for (int v = 0; v < kLattice; ++v) everyNode.push_back({u, v});
    EXPECT_TRUE(riskCentres(flatCentres(1.0), everyNode, {}, {}, 3, 0.1).empty());
}

TEST(SamplingRiskCentres, WrongSizeThrows) {
    EXPECT_THROW(riskCentres(std::vector<double>(std::size_t(cells * cells) - 1, 1.0), {}, {}, {}, 1, 0.1),
                 std::invalid_argument);
    EXPECT_THROW(riskCentres(std::vector<double>(std::size_t(kLattice * kLattice), 1.0), {}, {}, {}, 1, 0.1),
                 std::invalid_argument);
    EXPECT_THROW(riskCentres({}, {}, {}, {}, 1, 0.1), std::invalid_argument);
}

// Proof points off samples

TEST(SamplingCheckOffSamples, ProofOnOrNearASampleThrows) {
    const auto samples = firstLattice();
    EXPECT_THROW(checkOffSamples({{0.5, 0.5}}, samples), std::logic_error);
    EXPECT_THROW(checkOffSamples({cellCentre(3, 3), {1.0, 0.0}}, samples), std::logic_error);
    EXPECT_THROW(checkOffSamples({{3 * kPitch, 7 * kPitch}}, {{3, 7}}), std::logic_error);
    // touching cell centre, 0.71 pitch
    EXPECT_THROW(checkOffSamples({cellCentre(15, 15)}, samples), std::logic_error);
    // just inside one pitch
    EXPECT_THROW(checkOffSamples({{0.5 + kPitch - 1e-6, 0.5}}, samples), std::logic_error);
}

TEST(SamplingCheckOffSamples, OnePitchOffPasses) {
    const auto samples = firstLattice();
    EXPECT_NO_THROW(checkOffSamples({{0.5 + kPitch, 0.5}}, samples));
    EXPECT_NO_THROW(checkOffSamples({cellCentre(14, 14), {1.0, kPitch}}, samples));
    EXPECT_NO_THROW(checkOffSamples({}, samples));
    EXPECT_NO_THROW(checkOffSamples({{0.5, 0.5}}, {}));
}
