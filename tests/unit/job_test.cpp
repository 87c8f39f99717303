#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "job/characterise.h"
#include "job/library.h"
#include "job/proof.h"
#include "job/pending.h"
#include "job/prove.h"
#include "scratch.h"

using namespace adapt::job;

TEST(Units, Xor2HasFourSideStates) {
    adapt::kit::Cell cell;
    cell.name = "xor2";
    cell.inputs = {"A", "B"};
    cell.outputs = {"X"};
    cell.functions["X"] = "(A^B)";
    const auto units = cellUnits(cell);
    ASSERT_EQ(units.size(), 4u);
    EXPECT_EQ(units[0].label(), "A@!B>X");
    EXPECT_TRUE(units[0].state.positive);
    EXPECT_EQ(units[1].label(), "A@B>X");
    EXPECT_FALSE(units[1].state.positive);
}

TEST(Proof, WorstPointInBothOrders) {
    EXPECT_EQ(worstPoint({0.2, 0.9, 0.5}), 1u);
    EXPECT_EQ(worstPoint({0.9, 0.2, 0.5}), 0u);
    EXPECT_EQ(worstPoint({0.2, 0.5, 0.9}), 2u);
    EXPECT_EQ(worstPoint({0.2, std::nan(""), 0.9}), 1u);
    EXPECT_THROW(worstPoint({}), std::invalid_argument);
}

namespace {

using adapt::model::Domain;
using adapt::model::Place;

constexpr double ps = 1e-12, ns = 1e-9, fF = 1e-15;
constexpr int cells = adapt::model::kLattice - 1;

// xor2_1 domains and edge loads
const Domain skyDomain{10 * ps, 1.5 * ns, 0.5 * fF, 76.9 * fF};
const std::vector<double> skyEdgeLoads{45 * fF, 118.6 * fF, 130.46 * fF};
const Domain ihpDomain{18.6 * ps, 2.5074 * ns, 1 * fF, 300 * fF};
const std::vector<double> ihpEdgeLoads{45 * fF, 118.6 * fF};

const std::string skySeed = "sky130hd/sky130_fd_sc_hd__xor2_1/A@!B>X";
const std::string ihpSeed = "ihp-sg13g2/sg13g2_xor2_1/A@!B>X";
const std::vector<std::string> xorUnits{"A@!B>X", "A@B>X", "B@!A>X", "B@A>X"};

struct XorRun {
    std::string prefix;
    Domain domain;
    std::vector<double> edgeLoads;
};
const std::vector<XorRun> xorRuns{{"sky130hd/sky130_fd_sc_hd__xor2_1/", skyDomain, skyEdgeLoads},
                                  {"ihp-sg13g2/sg13g2_xor2_1/", ihpDomain, ihpEdgeLoads}};

std::vector<ProofPoint> ofKind(const std::vector<ProofPoint>& points, const std::string& kind) {
    std::vector<ProofPoint> out;
    for (const auto& point : points)
        if (point.kind == kind) out.push_back(point);
    return out;
}

std::vector<Place> places(const std::vector<ProofPoint>& points) {
    std::vector<Place> out;
    for (const auto& point : points) out.push_back(point.place);
    return out;
}

bool onGrid(double x) { return std::fabs(x * cells - std::round(x * cells)) < 1e-9; }
bool atCellMiddle(double x) { return std::fabs(x * cells - std::floor(x * cells) - 0.5) < 1e-9; }

}  // namespace

TEST(Proof, FixedPointsCountEachKind) {
    const auto sky = fixedProofPoints(skySeed, skyDomain, skyEdgeLoads);
    EXPECT_EQ(sky.size(), 8u + 8u + 9u);
    EXPECT_EQ(ofKind(sky, "halton").size(), std::size_t(kHaltonPoints));
    EXPECT_EQ(ofKind(sky, "side").size(), std::size_t(kSidePoints));
    EXPECT_EQ(ofKind(sky, "edge").size(), 9u);

    const auto ihp = fixedProofPoints(ihpSeed, ihpDomain, ihpEdgeLoads);
    EXPECT_EQ(ofKind(ihp, "edge").size(), 6u);
    EXPECT_EQ(fixedProofPoints(ihpSeed, ihpDomain, {}).size(), 16u);
}

TEST(Proof, EdgePointsTakeThreeSlewsAtEachLoad) {
    const auto edge = ofKind(fixedProofPoints(skySeed, skyDomain, skyEdgeLoads), "edge");
    ASSERT_EQ(edge.size(), 9u);
    for (std::size_t i = 0; i < edge.size(); ++i) {
        EXPECT_DOUBLE_EQ(edge[i].load, skyEdgeLoads[i / 3]);
        EXPECT_DOUBLE_EQ(edge[i].place.u, 0.5 * double(i % 3));
        EXPECT_NEAR(edge[i].place.v, skyDomain.v(edge[i].load), 1e-12);
    }
    EXPECT_NEAR(edge[0].slew, 10 * ps, 1e-9 * ps);
    EXPECT_NEAR(edge[1].slew, std::sqrt(10 * ps * 1.5 * ns), 1e-9 * ps);
    EXPECT_NEAR(edge[2].slew, 1.5 * ns, 1e-9 * ps);
}

TEST(Proof, FixedPointsAreSeededByName) {
    const auto first = fixedProofPoints(skySeed, skyDomain, skyEdgeLoads);
    const auto again = fixedProofPoints(skySeed, skyDomain, skyEdgeLoads);
    const auto other = fixedProofPoints("sky130hd/sky130_fd_sc_hd__xor2_1/A@B>X", skyDomain, skyEdgeLoads);
    EXPECT_EQ(places(first), places(again));
    for (std::size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].slew, again[i].slew);
        EXPECT_EQ(first[i].load, again[i].load);
        EXPECT_EQ(first[i].kind, again[i].kind);
    }

    // other name, other Halton points
    EXPECT_NE(places(ofKind(first, "halton")), places(ofKind(other, "halton")));
    EXPECT_EQ(places(ofKind(first, "side")), places(ofKind(other, "side")));
    EXPECT_EQ(places(ofKind(first, "edge")), places(ofKind(other, "edge")));
}

TEST(Proof, HaltonPointsSitAtCellCentresClearOfTheFirstRound) {
    // a cell touches a first-round node when both its indices are 0, 15, 16 or 31
    const auto touches = [](int index) { return index == 0 || index == 15 || index == 16 || index == 31; };
    for (const auto& run : xorRuns)
        for (const auto& unit : xorUnits) {
            const std::string seed = run.prefix + unit;
            const auto halton = ofKind(fixedProofPoints(seed, run.domain, run.edgeLoads), "halton");
            ASSERT_EQ(halton.size(), 8u) << seed;
            std::set<std::pair<int, int>> seen;
            for (const auto& point : halton) {
                EXPECT_TRUE(atCellMiddle(point.place.u)) << seed << " u " << point.place.u;
                EXPECT_TRUE(atCellMiddle(point.place.v)) << seed << " v " << point.place.v;
                const int i = int(std::floor(point.place.u * cells)), j = int(std::floor(point.place.v * cells));
                EXPECT_FALSE(touches(i) && touches(j)) << seed << " cell " << i << "," << j;
                EXPECT_TRUE(seen.insert({i, j}).second) << seed << " cell " << i << "," << j << " twice";
                EXPECT_NEAR(run.domain.u(point.slew), point.place.u, 1e-12);
                EXPECT_NEAR(run.domain.v(point.load), point.place.v, 1e-12);
            }
        }
}

TEST(Proof, SidePointsLieOnTheSidesNearTheEnds) {
    // 1/16 + 1/64 = 5/64 and 15/16 - 1/64 = 59/64, both at cell middles
    const auto side = ofKind(fixedProofPoints(skySeed, skyDomain, skyEdgeLoads), "side");
    ASSERT_EQ(side.size(), 8u);
    std::set<std::pair<double, double>> seen;
    for (const auto& point : side) {
        const double u = point.place.u, v = point.place.v;
        const bool acrossU = u == 0 || u == 1, acrossV = v == 0 || v == 1;
        EXPECT_NE(acrossU, acrossV) << u << "," << v;
        const double along = acrossU ? v : u;
        EXPECT_TRUE(along == 5.0 / 64 || along == 59.0 / 64) << u << "," << v;
        seen.insert({u, v});
    }
    EXPECT_EQ(seen.size(), 8u);
}

TEST(Proof, NoFixedPointOnALatticeNode) {
    for (const auto& run : xorRuns)
        for (const auto& unit : xorUnits)
            for (const auto& point : fixedProofPoints(run.prefix + unit, run.domain, run.edgeLoads))
                EXPECT_FALSE(onGrid(point.place.u) && onGrid(point.place.v))
                    << run.prefix << unit << " " << point.kind << " point at " << point.place.u << ","
                    << point.place.v;

    // IHP edge loads off lattice rows
    for (double load : ihpEdgeLoads) {
        EXPECT_GT(ihpDomain.v(load), 0.0);
        EXPECT_LT(ihpDomain.v(load), 1.0);
        EXPECT_FALSE(onGrid(ihpDomain.v(load)));
    }
}

TEST(Proof, FixedPointsPassCheckOffSamples) {
    const auto first = adapt::model::firstLattice();
    for (const auto& run : xorRuns)
        for (const auto& unit : xorUnits)
            EXPECT_NO_THROW(adapt::model::checkOffSamples(
                places(fixedProofPoints(run.prefix + unit, run.domain, run.edgeLoads)), first))
                << run.prefix << unit;
}

TEST(Proof, FixedPointsRejectGarbledInput) {
    EXPECT_THROW(fixedProofPoints(skySeed, skyDomain, {std::nan("")}), std::invalid_argument);
    EXPECT_THROW(fixedProofPoints(skySeed, skyDomain, {0.0}), std::invalid_argument);
    EXPECT_THROW(fixedProofPoints(skySeed, skyDomain, {-45 * fF}), std::invalid_argument);
    const Domain reversed{1.5 * ns, 10 * ps, 0.5 * fF, 76.9 * fF};
    EXPECT_THROW(fixedProofPoints(skySeed, reversed, skyEdgeLoads), std::invalid_argument);
}

TEST(Proof, DefaultGroupPointsKeepOffItsStatesSamples) {
    // a state's sample at node (30, 0) sits half a pitch from the side point at
    // 29.5 / 32 along v = 0, which moves a pitch towards the middle of the side
    auto samples = adapt::model::firstLattice();
    samples.push_back({30, 0});
    const auto points = fixedProofPoints("sky130hd/xor2/A~pos>X", skyDomain, {}, samples);
    int moved = 0;
    for (const auto& point : points) {
        for (const auto& node : samples)
            EXPECT_GE(std::hypot(node.uf() - point.place.u, node.vf() - point.place.v), adapt::model::kPitch - 1e-12)
                << point.kind << " " << point.place.u << "," << point.place.v;
        if (point.kind == "side" && point.place.v == 0 && std::fabs(point.place.u * 32 - 28.5) < 1e-9) ++moved;
    }
    EXPECT_EQ(moved, 1);
    EXPECT_EQ(ofKind(points, "side").size(), 8u);
    EXPECT_NO_THROW(adapt::model::checkOffSamples(places(points), samples));
}

TEST(Proof, EdgeLoadNearAFirstRoundRowIsRefused) {
    // at loadMax (v = 1) and at the geometric middle (v = 0.5) the edge points
    // would be first-round samples, and 1e-4 rows off row 16 they would all
    // but replay them
    const double middle = std::sqrt(300.0) * fF;
    const double perRow = std::pow(300.0, 1.0 / 32);   // one pitch in load
    for (double load : {300 * fF, middle, middle * std::pow(perRow, 1e-4), middle * std::pow(perRow, 0.999)})
        EXPECT_THROW(fixedProofPoints(ihpSeed, ihpDomain, {load}), std::invalid_argument) << load / fF;

    // just past one pitch passes
    const auto points = fixedProofPoints(ihpSeed, ihpDomain, {middle * std::pow(perRow, 1.001)});
    EXPECT_NO_THROW(adapt::model::checkOffSamples(places(points), adapt::model::firstLattice()));
}

TEST(Refit, AtMostThreeNearestFreeNodesWithinTheCap) {
    using adapt::model::LatticePoint;
    using adapt::model::Place;
    const auto first = adapt::model::firstLattice();
    // fourth failing centre gets none
    const std::vector<Place> failing{{20.5 / 32, 20.5 / 32}, {5.5 / 32, 9.5 / 32}, {27.5 / 32, 3.5 / 32},
                                     {11.5 / 32, 25.5 / 32}};
    const auto picks = refitPicks(failing, first, failing);
    ASSERT_EQ(picks.size(), 3u);
    // the nodes one pitch from (20.5, 20.5) lie 1.58 pitches away; the first in index order is (19, 20)
    EXPECT_EQ(picks[0], (LatticePoint{19, 20}));
    for (std::size_t k = 0; k < picks.size(); ++k)
        EXPECT_TRUE(adapt::model::isFree(picks[k], first, failing)) << k;

    // edge point beyond the domain
    const auto beyond = refitPicks({{0.5, 1.3}}, first, {});
    ASSERT_EQ(beyond.size(), 1u);
    EXPECT_EQ(beyond[0].v, 32);
    EXPECT_EQ(std::abs(beyond[0].u - 16), 1);

    // room left under the cap
    std::vector<LatticePoint> full;
    for (int u = 0; u < adapt::model::kLattice && int(full.size()) < kSampleCap - 1; u += 2)
        for (int v = 0; v < adapt::model::kLattice && int(full.size()) < kSampleCap - 1; v += 2) full.push_back({u, v});
    EXPECT_EQ(refitPicks(failing, full, {}).size(), 1u);
    full.push_back({31, 31});
    EXPECT_TRUE(refitPicks(failing, full, {}).empty());
}

TEST(FunctionCheck, EveryStateAndTenPercentOfTheSupply) {
    adapt::kit::Cell cell;
    cell.name = "a21oi";
    cell.inputs = {"A1", "A2", "B1"};
    cell.outputs = {"Y"};
    cell.functions["Y"] = "!((A1&A2)|B1)";
    const auto states = inputStates(cell);
    ASSERT_EQ(states.size(), 8u);
    EXPECT_EQ(states[3], (adapt::logic::Assignment{{"A1", true}, {"A2", true}, {"B1", false}}));

    // Y is low for A1=A2=1 and high for all low; 10% of 1.2 V is 0.12 V
    EXPECT_EQ(functionMismatch(cell, states[3], {{"Y", 0.119}}, 1.2), "");
    EXPECT_NE(functionMismatch(cell, states[3], {{"Y", 0.121}}, 1.2), "");
    EXPECT_EQ(functionMismatch(cell, states[0], {{"Y", 1.081}}, 1.2), "");
    EXPECT_NE(functionMismatch(cell, states[0], {{"Y", 1.079}}, 1.2), "");
    // wrong, missing or garbled voltages
    EXPECT_NE(functionMismatch(cell, states[0], {{"Y", 0.0}}, 1.2), "");
    EXPECT_NE(functionMismatch(cell, states[0], {}, 1.2), "");
    EXPECT_NE(functionMismatch(cell, states[0], {{"Y", std::nan("")}}, 1.2), "");
}

TEST(Defaults, SlowestStateAtEveryPointWhenStatesCross) {
    // one state is slower at small loads, the other at large loads; they cross at 10 fF
    const adapt::table::Function2 early = [](double slew, double load) { return 50e-12 + 0.2 * slew + 2e3 * load; };
    const adapt::table::Function2 late = [](double slew, double load) { return 60e-12 + 0.2 * slew + 1e3 * load; };
    const std::vector<double> slews{10e-12, 100e-12, 1e-9}, loads{1e-15, 5e-15, 10e-15, 20e-15, 80e-15};
    for (bool earlyFirst : {true, false}) {
        const auto slowest = earlyFirst ? slowestOf({early, late}) : slowestOf({late, early});
        const auto table = adapt::table::tabulate(slowest, slews, loads);
        for (std::size_t i = 0; i < slews.size(); ++i)
            for (std::size_t j = 0; j < loads.size(); ++j) {
                const double expected = std::max(early(slews[i], loads[j]), late(slews[i], loads[j]));
                EXPECT_DOUBLE_EQ(table.values(Eigen::Index(i), Eigen::Index(j)), expected) << i << "," << j;
            }
        // at 10 ps, 1 fF reads the late state (63 ps) and 80 fF the early one (212 ps)
        EXPECT_DOUBLE_EQ(table.values(0, 0), 63e-12);
        EXPECT_DOUBLE_EQ(table.values(0, 4), 212e-12);
    }
    EXPECT_THROW(slowestOf({}), std::invalid_argument);
}

TEST(Proof, PointOnASampleIsNamed) {
    using nlohmann::json;
    auto point = [](double slew, double load) { return json{{"slew", slew}, {"load", load}}; };
    json model;
    model["arcs"] = json::array({json{{"name", "A@!B>X"}, {"samples", {point(1e-11, 5e-16), point(1.5e-9, 5e-16)}}},
                                 json{{"name", "A@B>X"}, {"samples", {point(2e-10, 3e-15)}}}});
    auto arc = [&](const std::vector<std::string>& states, double slew, double load) {
        json round{{"round", 0}, {"points", {point(4e-10, 9e-15), point(slew, load)}}};
        return json{{"states", states}, {"proof", json::array({round})}};
    };
    EXPECT_EQ(proofOnSample(model, arc({"A@!B>X"}, 1.1e-9, 5e-16)), "");
    EXPECT_NE(proofOnSample(model, arc({"A@!B>X"}, 1.5e-9, 5e-16)).find("lies on a sample"), std::string::npos);
    // default group checks every state
    EXPECT_NE(proofOnSample(model, arc({"A@!B>X", "A@B>X"}, 2e-10, 3e-15)), "");
    EXPECT_EQ(proofOnSample(model, arc({"A@!B>X"}, 2e-10, 3e-15)), "");
}

TEST(Proof, ErrorTextNamesPercentAndPicoseconds) {
    EXPECT_EQ(describeError(105e-12, 100e-12, 1.5e-9, 118.6e-15), "5.00% (5.00 ps) at slew 1.5 ns, load 118.6 fF");
}

namespace {

const std::vector<std::string> quantities{"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

adapt::kit::Cell xor2() {
    adapt::kit::Cell cell;
    cell.name = "xor2";
    cell.inputs = {"A", "B"};
    cell.outputs = {"X"};
    cell.functions["X"] = "(A^B)";
    return cell;
}

Values delays(double cellRise, double riseTransition, double cellFall, double fallTransition) {
    return {{"cell_rise", cellRise}, {"rise_transition", riseTransition}, {"cell_fall", cellFall},
            {"fall_transition", fallTransition}};
}

// one entry, exact lookup
adapt::table::Table flat(double value) {
    adapt::table::Table table;
    table.index1 = {100 * ps};
    table.index2 = {10 * fF};
    table.values = Eigen::MatrixXd::Constant(1, 1, value);
    return table;
}

std::map<std::string, adapt::table::Table> flatTables(const Values& values) {
    std::map<std::string, adapt::table::Table> tables;
    for (const auto& quantity : quantities) tables[quantity] = flat(values.at(quantity));
    return tables;
}

}  // namespace

TEST(Proof, SlowestDirectTakesEachQuantityFromTheSlowerStateInBothOrders) {
    const auto units = cellUnits(xor2());
    const Unit first = units[0], second = units[1];
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    std::map<std::string, std::vector<Values>> measured;
    measured[first.label()] = {delays(120 * ps, 80 * ps, 90 * ps, 60 * ps),
                               delays(400 * ps, 300 * ps, 350 * ps, 280 * ps)};
    measured[second.label()] = {delays(110 * ps, 85 * ps, 95 * ps, 55 * ps),
                                delays(410 * ps, 290 * ps, 340 * ps, 290 * ps)};
    int calls = 0;
    const MeasureState measure = [&](const Unit& unit, const std::vector<Point>& at) {
        EXPECT_EQ(at.size(), points.size());
        ++calls;
        return measured.at(unit.label());
    };

    for (const auto& states : {std::vector<Unit>{first, second}, std::vector<Unit>{second, first}}) {
        const auto slowest = slowestDirect(states, points, measure);
        ASSERT_EQ(slowest.size(), 2u);
        EXPECT_EQ(slowest[0], delays(120 * ps, 85 * ps, 95 * ps, 60 * ps));
        EXPECT_EQ(slowest[1], delays(410 * ps, 300 * ps, 350 * ps, 290 * ps));
    }
    EXPECT_EQ(calls, 4);

    // one state alone
    EXPECT_EQ(slowestDirect({second}, points, measure), measured.at(second.label()));

    // non-finite value in either state
    measured[second.label()][0]["cell_fall"] = std::nan("");
    for (const auto& states : {std::vector<Unit>{first, second}, std::vector<Unit>{second, first}}) {
        const auto slowest = slowestDirect(states, points, measure);
        EXPECT_TRUE(std::isnan(slowest[0].at("cell_fall")));
        EXPECT_DOUBLE_EQ(slowest[0].at("cell_rise"), 120 * ps);
    }
}

TEST(Proof, SlowestDirectRejectsGarbledMeasurements) {
    const auto units = cellUnits(xor2());
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    const Values good = delays(120 * ps, 80 * ps, 90 * ps, 60 * ps);
    auto returning = [](std::vector<Values> values) {
        return MeasureState([values](const Unit&, const std::vector<Point>&) { return values; });
    };
    EXPECT_NO_THROW(slowestDirect({units[0], units[1]}, points, returning({good, good})));
    EXPECT_THROW(slowestDirect({}, points, returning({good, good})), std::invalid_argument);
    EXPECT_THROW(slowestDirect({units[0]}, points, returning({good})), std::runtime_error);
    EXPECT_THROW(slowestDirect({units[0]}, points, returning({good, good, good})), std::runtime_error);
    Values noFall = good;
    noFall.erase("fall_transition");
    EXPECT_THROW(slowestDirect({units[0]}, points, returning({good, noFall})), std::runtime_error);
    EXPECT_THROW(slowestDirect({units[0], units[1]}, points, returning({noFall, good})), std::runtime_error);
}

TEST(Proof, RatioJustPastTheBoundMisses) {
    // 5% of 100 ps is 5 ps, so 5.01 ps off is 1.002 of the bound and 4.99 ps
    // off 0.998. 5% of 10 ps is 0.5 ps, so the 2 ps floor gives 2.01 / 2 = 1.005
    // and 1.99 / 2 = 0.995.
    const Values direct = delays(100 * ps, 100 * ps, 10 * ps, 10 * ps);
    const auto tables = flatTables(delays(105.01 * ps, 95.01 * ps, 12.01 * ps, 8.01 * ps));
    const auto proof = compareTables(tables, {{100 * ps, 10 * fF}}, {direct});
    ASSERT_EQ(proof.points.size(), 1u);
    const auto& point = proof.points[0];
    ASSERT_EQ(point.quantities.size(), 4u);
    const std::vector<double> expected{1.002, 0.998, 1.005, 0.995};
    for (std::size_t q = 0; q < 4; ++q) {
        EXPECT_EQ(point.quantities[q].quantity, quantities[q]);
        EXPECT_DOUBLE_EQ(point.quantities[q].direct, direct.at(quantities[q]));
        EXPECT_NEAR(point.quantities[q].ratio, expected[q], 1e-9) << quantities[q];
        EXPECT_EQ(missed(point.quantities[q].ratio), expected[q] > 1) << quantities[q];
    }
    EXPECT_DOUBLE_EQ(point.quantities[0].table, 105.01 * ps);
    EXPECT_NEAR(point.worstRatio, 1.005, 1e-9);
    EXPECT_EQ(point.worstQuantity, 2u);
    EXPECT_TRUE(missed(point.worstRatio));
    EXPECT_TRUE(missed(std::nan("")));
    EXPECT_TRUE(missed(std::numeric_limits<double>::infinity()));
}

TEST(Proof, WorstOfTablesInBothOrders) {
    // the bound is 5% of the direct value, so 103 ps against a 100 ps table is
    // 3 / 5.15 = 0.5825 of it and 104 ps is 4 / 5.2 = 0.7692
    const auto tables = flatTables(delays(100 * ps, 100 * ps, 100 * ps, 100 * ps));
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    const Values small = delays(100 * ps, 103 * ps, 100 * ps, 100 * ps);
    const Values large = delays(100 * ps, 100 * ps, 100 * ps, 104 * ps);

    const auto laterWorse = compareTables(tables, points, {small, large});
    EXPECT_EQ(laterWorse.worst, 1u);
    EXPECT_NEAR(laterWorse.points[1].worstRatio, 4 / 5.2, 1e-9);
    EXPECT_EQ(laterWorse.points[1].worstQuantity, 3u);
    const auto earlierWorse = compareTables(tables, points, {large, small});
    EXPECT_EQ(earlierWorse.worst, 0u);
    EXPECT_NEAR(earlierWorse.points[1].worstRatio, 3 / 5.15, 1e-9);
    EXPECT_EQ(earlierWorse.points[1].worstQuantity, 1u);

    // worst quantity in both orders
    const auto fallWorse = compareTables(tables, {points[0]}, {delays(103 * ps, 100 * ps, 104 * ps, 100 * ps)});
    EXPECT_EQ(fallWorse.points[0].worstQuantity, 2u);
    const auto riseWorse = compareTables(tables, {points[0]}, {delays(104 * ps, 100 * ps, 103 * ps, 100 * ps)});
    EXPECT_EQ(riseWorse.points[0].worstQuantity, 0u);
}

TEST(Proof, NonFiniteDirectIsTheWorstMiss) {
    // the first point is 7.5 ps off 100 ps, 1.5 of the bound
    const auto tables = flatTables(delays(107.5 * ps, 100 * ps, 100 * ps, 100 * ps));
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    const Values exact = delays(100 * ps, 100 * ps, 100 * ps, 100 * ps);
    const Values garbled = delays(100 * ps, 100 * ps, std::nan(""), 100 * ps);
    for (bool garbledFirst : {false, true}) {
        const auto proof = compareTables(tables, points, garbledFirst ? std::vector<Values>{garbled, exact}
                                                                      : std::vector<Values>{exact, garbled});
        const std::size_t at = garbledFirst ? 0 : 1;
        EXPECT_EQ(proof.worst, at);
        EXPECT_TRUE(std::isinf(proof.points[at].worstRatio));
        EXPECT_EQ(proof.points[at].worstQuantity, 2u);
        EXPECT_TRUE(missed(proof.points[at].quantities[2].ratio));
        EXPECT_TRUE(missed(proof.points[at].worstRatio));
    }
}

TEST(Proof, CompareTablesRejectsGarbledInput) {
    const Values direct = delays(100 * ps, 100 * ps, 100 * ps, 100 * ps);
    const auto tables = flatTables(direct);
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    EXPECT_NO_THROW(compareTables(tables, points, {direct, direct}));
    EXPECT_THROW(compareTables(tables, points, {direct}), std::invalid_argument);
    EXPECT_THROW(compareTables(tables, points, {direct, direct, direct}), std::invalid_argument);
    EXPECT_THROW(compareTables(tables, {}, {}), std::invalid_argument);
    Values noRise = direct;
    noRise.erase("cell_rise");
    EXPECT_THROW(compareTables(tables, points, {direct, noRise}), std::invalid_argument);
    auto noTable = tables;
    noTable.erase("fall_transition");
    EXPECT_THROW(compareTables(noTable, points, {direct, direct}), std::invalid_argument);
}

// ratios 0.2, 0.9, 0.5 and 0.1 of the bound; 109 ps against 100 ps direct
nlohmann::json proofEntry(const std::vector<double>& ratios) {
    nlohmann::json entry = {{"slew", 100 * ps}, {"load", 10 * fF}};
    for (std::size_t q = 0; q < quantities.size(); ++q) {
        entry["ratio"][quantities[q]] = ratios[q];
        entry["table"][quantities[q]] = (100 + 10 * ratios[q]) * ps;
        entry["direct"][quantities[q]] = 100 * ps;
    }
    return entry;
}

TEST(Proof, EntryWorstTakesTheLargerRatioInBothOrders) {
    const auto fallWorse = entryWorst(proofEntry({0.2, 0.9, 0.5, 0.1}));
    EXPECT_EQ(fallWorse.quantity, quantities[1]);
    EXPECT_DOUBLE_EQ(fallWorse.ratio, 0.9);
    EXPECT_DOUBLE_EQ(fallWorse.table, 109 * ps);
    EXPECT_DOUBLE_EQ(fallWorse.direct, 100 * ps);
    const auto riseWorse = entryWorst(proofEntry({0.9, 0.2, 0.5, 0.1}));
    EXPECT_EQ(riseWorse.quantity, quantities[0]);
    EXPECT_EQ(entryWorst(proofEntry({0.1, 0.2, 0.5, 0.9})).quantity, quantities[3]);
    // equal ratios: the first in quantity order
    EXPECT_EQ(entryWorst(proofEntry({0.2, 0.9, 0.9, 0.1})).quantity, quantities[1]);
}

TEST(Proof, EntryWorstMissingOrGarbledFieldFailsNamingIt) {
    auto failure = [](const nlohmann::json& entry) {
        try {
            entryWorst(entry);
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string("no failure");
    };
    auto entry = proofEntry({0.2, 0.9, 0.5, 0.1});
    entry["ratio"].erase(quantities[2]);
    EXPECT_NE(failure(entry).find("without field ratio." + quantities[2]), std::string::npos) << failure(entry);
    entry = proofEntry({0.2, 0.9, 0.5, 0.1});
    entry["ratio"][quantities[0]] = nullptr;
    EXPECT_NE(failure(entry).find("field ratio." + quantities[0] + " is not a finite number"), std::string::npos)
        << failure(entry);
    entry["ratio"][quantities[0]] = "0.2";
    EXPECT_NE(failure(entry).find("field ratio." + quantities[0] + " is not a finite number"), std::string::npos);
    entry = proofEntry({0.2, 0.9, 0.5, 0.1});
    entry["direct"].erase(quantities[3]);   // not the worst quantity
    EXPECT_NE(failure(entry).find("without field direct." + quantities[3]), std::string::npos) << failure(entry);
    entry = proofEntry({0.2, 0.9, 0.5, 0.1});
    entry.erase("table");
    EXPECT_NE(failure(entry).find("without field table." + quantities[0]), std::string::npos) << failure(entry);
    EXPECT_NE(failure(nlohmann::json::array()).find("without field ratio"), std::string::npos);
}

// The job's proof round on a unit whose second point reads NaN for fall_transition
TEST(Proof, NotFiniteDirectFailsTheUnitNamingThePointWithoutANull) {
    const auto units = cellUnits(xor2());
    const auto tables = flatTables(delays(100 * ps, 100 * ps, 100 * ps, 100 * ps));
    const std::vector<ProofPoint> points{{100 * ps, 10 * fF, {0.2, 0.3}, "halton"},
                                         {1 * ns, 50 * fF, {0.7, 0.8}, "side"}};
    Values garbled = delays(100 * ps, 100 * ps, 100 * ps, 100 * ps);
    garbled["fall_transition"] = std::nan("");
    const MeasureState measure = [&](const Unit&, const std::vector<Point>&) {
        return std::vector<Values>{delays(101 * ps, 100 * ps, 100 * ps, 100 * ps), garbled};
    };

    // a first round that passed, then the garbled one
    ProofRecord record;
    const MeasureState clean = [&](const Unit&, const std::vector<Point>&) {
        return std::vector<Values>{delays(101 * ps, 100 * ps, 100 * ps, 100 * ps),
                                   delays(100 * ps, 100 * ps, 100 * ps, 100 * ps)};
    };
    keepRound(record, proofRound(tables, points, {units[0]}, clean), 0);
    ASSERT_FALSE(record.worst.is_null());
    const auto round = proofRound(tables, points, {units[0]}, measure);
    EXPECT_TRUE(round.points.empty());
    EXPECT_TRUE(round.failing.empty());
    keepRound(record, round, 1);

    nlohmann::json model;
    writeProof(record, model);
    EXPECT_FALSE(model.at("passed").get<bool>());
    EXPECT_EQ(model.at("reason"), "direct fall_transition at slew 1 ns, load 50 fF is not finite");
    EXPECT_TRUE(model.at("worst").is_null());
    EXPECT_FALSE(model.contains("worst_ratio"));
    EXPECT_EQ(model.at("proof").size(), 1u);
    EXPECT_EQ(model.dump().find("\"ratio\":null"), std::string::npos);
    EXPECT_EQ(model.dump().find("_ratio\":null"), std::string::npos);
}

TEST(Proof, NotFiniteDirectNamesTheFirstAndRejectsGarbledInput) {
    const std::vector<Point> points{{100 * ps, 10 * fF}, {1 * ns, 50 * fF}};
    const Values good = delays(100 * ps, 100 * ps, 100 * ps, 100 * ps);
    EXPECT_EQ(notFiniteDirect(points, {good, good}), "");
    Values infinite = good;
    infinite["cell_rise"] = std::numeric_limits<double>::infinity();
    EXPECT_EQ(notFiniteDirect(points, {good, infinite}), "cell_rise at slew 1 ns, load 50 fF");
    EXPECT_EQ(notFiniteDirect(points, {infinite, infinite}), "cell_rise at slew 0.1 ns, load 10 fF");
    EXPECT_THROW(notFiniteDirect(points, {good}), std::invalid_argument);
    Values noFall = good;
    noFall.erase("cell_fall");
    EXPECT_THROW(notFiniteDirect(points, {good, noFall}), std::invalid_argument);
}


// A cell with units A>Y, B@C>Y and B@!C>Y; the default of A holds A alone, that of B both B states
nlohmann::json mergeModel(const std::string& deck, double value) {
    auto arc = [&](const std::string& name) {
        return nlohmann::json{{"name", name}, {"passed", true}, {"reason", ""}, {"worst_ratio", 0.5},
                              {"worst", {{"slew", 1e-10}}}, {"proof", {{{"round", 0}}}}, {"value", value}};
    };
    auto group = [&](const std::string& name, std::vector<std::string> states) {
        auto out = arc(name);
        out["states"] = states;
        return out;
    };
    return {{"cell", "inv"}, {"corner", "tt"}, {"variant", "plain"}, {"deck_key", deck},
            {"counters", {{"transients", int(value)}}}, {"capacitance", {{"A", value}}},
            {"arcs", {arc("A>Y"), arc("B@C>Y"), arc("B@!C>Y")}},
            {"defaults", {group("A~neg>Y", {"A>Y"}), group("B~neg>Y", {"B@C>Y", "B@!C>Y"})}}};
}

nlohmann::json rebuiltAlone(const std::string& unit, const std::string& defaultName) {
    auto rebuilt = mergeModel("new", 7);
    rebuilt["arcs"] = {rebuilt["arcs"][unit == "A>Y" ? 0 : 1]};
    rebuilt["defaults"] = {{{"name", defaultName}, {"states", {unit}}, {"value", 7}, {"passed", true}}};
    return rebuilt;
}

TEST(RebuildUnit, OneStateDefaultComesFromTheRebuildAndTheRestFromTheEarlierModel) {
    const auto merged = mergeUnit(mergeModel("old", 3), rebuiltAlone("A>Y", "A~neg>Y"), "A>Y");
    EXPECT_EQ(merged["arcs"][0]["value"], 7);
    EXPECT_EQ(merged["arcs"][1]["value"], 3);
    EXPECT_EQ(merged["arcs"][2]["value"], 3);
    EXPECT_EQ(merged["defaults"][0]["value"], 7);
    EXPECT_EQ(merged["defaults"][1]["value"], 3);
    EXPECT_TRUE(merged["defaults"][1]["passed"].get<bool>());
    EXPECT_EQ(merged["capacitance"]["A"], 3);
    EXPECT_EQ(merged["counters"]["transients"], 7);
    EXPECT_EQ(merged["deck_key"], "new");
    EXPECT_EQ(merged["earlier_deck_key"], "old");
    EXPECT_EQ(merged["rebuilt_unit"], "A>Y");
}

TEST(RebuildUnit, DefaultOfSeveralStatesIsLeftOutWithItsReason) {
    const auto merged = mergeUnit(mergeModel("old", 3), rebuiltAlone("B@C>Y", "B~neg>Y"), "B@C>Y");
    EXPECT_EQ(merged["arcs"][1]["value"], 7);
    EXPECT_EQ(merged["arcs"][2]["value"], 3);
    const auto& group = merged["defaults"][1];
    EXPECT_FALSE(group["passed"].get<bool>());
    EXPECT_EQ(group["reason"], "not rebuilt, because its state B@C>Y was characterised alone");
    EXPECT_TRUE(group["worst"].is_null());
    EXPECT_FALSE(group.contains("worst_ratio"));
    EXPECT_TRUE(group["proof"].empty());
    EXPECT_TRUE(merged["defaults"][0]["passed"].get<bool>());
}

TEST(RebuildUnit, MissingOrMismatchedModelFails) {
    const auto earlier = mergeModel("old", 3);
    const auto rebuilt = rebuiltAlone("A>Y", "A~neg>Y");
    EXPECT_THROW(mergeUnit(earlier, rebuilt, "C>Y"), std::runtime_error);
    auto otherCell = rebuilt;
    otherCell["cell"] = "nand2";
    EXPECT_THROW(mergeUnit(earlier, otherCell, "A>Y"), std::runtime_error);
    auto otherCorner = rebuilt;
    otherCorner["corner"] = "ss";
    EXPECT_THROW(mergeUnit(earlier, otherCorner, "A>Y"), std::runtime_error);
    auto twoUnits = rebuilt;
    twoUnits["arcs"].push_back(earlier["arcs"][1]);
    EXPECT_THROW(mergeUnit(earlier, twoUnits, "A>Y"), std::runtime_error);
    auto noArcs = earlier;
    noArcs.erase("arcs");
    EXPECT_THROW(mergeUnit(noArcs, rebuilt, "A>Y"), std::runtime_error);
    EXPECT_THROW(mergeUnit(nlohmann::json::array(), rebuilt, "A>Y"), std::runtime_error);
}

// the CI corners keep the deck text, and so their cache keys and grids
TEST(Convergence, DeckTolerancesOfACornerKeepTheDeckTextAtItsReltol) {
    EXPECT_EQ(deckTolerances(1e-5), std::string(kDeckTolerances));
    EXPECT_EQ(deckTolerances(1e-6), "reltol=1e-06 trtol=0.03");
    EXPECT_EQ(deckTolerances(3e-6), "reltol=3e-06 trtol=0.03");
}

TEST(Pending, RowsNeedAReason) {
    const adapt::test::ScratchFolder scratch;
    const auto path = scratch / "pending";
    std::ofstream(path) << "sky130hd:liberty:x/present  not characterised yet\n\nstudy:routed_load not built yet\n";
    const auto rows = readPending(path.string());
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].key, "study:routed_load");
    EXPECT_EQ(rows[1].reason, "not built yet");
    std::ofstream(path) << "sky130hd:liberty:x/present\n";
    EXPECT_THROW(readPending(path.string()), std::runtime_error);
    EXPECT_THROW(readPending("/nonexistent/pending"), std::runtime_error);
}

// Both readers of the list skip the same comment lines
TEST(Pending, CommentLinesSkippedWhereverTheyStart) {
    const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/pending/";
    const auto rows = readPending(cases + "comments.pending");
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].key, "study:routed_load");
    EXPECT_TRUE(adapt::job::pendingViolations(cases + "comments.pending",
                                              adapt::job::readConfigurations(cases + "configs"))
                    .empty());
}

TEST(Convergence, LimitIsRelativeOrAbsoluteWhicheverIsLarger) {
    // 0.2% of 100 ps is 0.2 ps
    EXPECT_TRUE(converged(100e-12, 100.19e-12));
    EXPECT_FALSE(converged(100e-12, 100.21e-12));
    EXPECT_FALSE(converged(100e-12, 99.79e-12));
    // 0.2% of 10 ps is 0.02 ps, so the 0.05 ps floor decides
    EXPECT_TRUE(converged(10e-12, 10.049e-12));
    EXPECT_FALSE(converged(10e-12, 10.051e-12));
    EXPECT_FALSE(converged(10e-12, std::nan("")));
}

TEST(Paths, VariantIsPartOfEveryJobPathAndName) {
    const Job plain{".", "build", "sky130hd", "plain", "tt_025C_1v80", "sky130_fd_sc_hd__xor2_1"};
    Job extracted = plain;
    extracted.variant = "extracted";
    EXPECT_NE(modelPath(plain), modelPath(extracted));
    EXPECT_NE(modelPath(plain).find("/plain/"), std::string::npos);
    EXPECT_NE(libraryPath("build", "sky130hd", "plain", "tt_025C_1v80"),
              libraryPath("build", "sky130hd", "extracted", "tt_025C_1v80"));
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, "sky130hd");
    EXPECT_EQ(libraryName(kit, "plain", "tt_025C_1v80"), "adapttables_sky130hd_plain_tt_025C_1v80");
    EXPECT_NE(libraryName(kit, "plain", "tt_025C_1v80"), libraryName(kit, "extracted", "tt_025C_1v80"));
}

// a library in the build folder is named from it, so the recheck joins the name to its own build folder
TEST(Prove, LibraryPathIsFromTheBuildFolderOrAbsolute) {
    namespace fs = std::filesystem;
    const auto library = libraryPath("build", "sky130hd", "plain", "tt_025C_1v80");
    EXPECT_EQ(proofLibraryPath(library, "build"), "lib/sky130hd/plain/tt_025C_1v80.lib");
    EXPECT_EQ(proofLibraryPath(library, "./build/"), "lib/sky130hd/plain/tt_025C_1v80.lib");
    EXPECT_EQ(proofLibraryPath("/work/build/lib/x.lib", "/work/build"), "lib/x.lib");
    EXPECT_EQ(proofLibraryPath("/work/build/../lib/x.lib", "/work/build"), "/work/lib/x.lib");
    EXPECT_EQ(proofLibraryPath("/work/build2/x.lib", "/work/build"), "/work/build2/x.lib");
    EXPECT_EQ(proofLibraryPath("elsewhere/x.lib", "build"), (fs::current_path() / "elsewhere" / "x.lib").string());
    EXPECT_EQ(proofLibraryPath("build", "build"), (fs::current_path() / "build").string());

    // read back against the build folder
    const auto build = fs::absolute("build");
    EXPECT_EQ((build / proofLibraryPath(library, "build")).lexically_normal(), fs::absolute(library));
    EXPECT_EQ(build / proofLibraryPath("/work/lib/x.lib", "build"), fs::path("/work/lib/x.lib"));
}

TEST(Batch, PointLoopAltersSourcesAndSetsTemperatureWithoutReset) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, "sky130hd");
    const auto cells = adapt::kit::loadCells(ADAPT_SOURCE_DIR, "sky130hd");
    const auto& cell = adapt::kit::findCell(cells, "sky130_fd_sc_hd__xor2_1");
    const adapt::test::ScratchFolder scratch;
    const auto build = scratch / "build";
    Bench bench(ADAPT_SOURCE_DIR, build.string(), kit, "plain", kit.corner("ss_125C_1v62"), cell, "test");
    const auto unit = cellUnits(cell)[1];   // A with B high
    bench.setDrive(unit, 2e4);
    const auto text = bench.batchText(unit, {100e-12, 10e-15});
    EXPECT_NE(text.find("option temp=125.0000"), std::string::npos) << text;
    EXPECT_NE(text.find("alter @vA[pwl]"), std::string::npos) << text;
    EXPECT_NE(text.find("alter @vB[pwl] = [ 0 1.62 1 1.62 ]"), std::string::npos) << text;
    EXPECT_NE(text.find("alter cload_X = 1e-14"), std::string::npos) << text;
    EXPECT_EQ(text.find("reset"), std::string::npos) << text;
    EXPECT_EQ(text.find("alterparam"), std::string::npos) << text;
    // A 100 ps slew between 20% and 80% is a 166.7 ps ramp, from 50 ps. The output edge is expected
    // to take 2e4 s/F over 10 + 5 fF, 300 ps, so the step is 15 ps, below a fiftieth of the 2.95 ns
    // window (50 + 2 x (166.7 + 2 x 166.7 + 2.5 x 300 + 200) ps).
    EXPECT_NE(text.find("5e-11 0 2.166666667e-10 1.62"), std::string::npos) << text;
    EXPECT_NE(text.find("tran 1.5e-11 2.95e-09 0 1.5e-11"), std::string::npos) << text;

    // tight tolerances for one transient, on the same step
    const auto tight = bench.batchText(unit, {100e-12, 10e-15}, Accuracy{1.0, 0, true});
    const auto set = tight.find(std::string("option ") + kTightTolerances);
    const auto run = tight.find("tran 1.5e-11 ");
    const auto back = tight.find(std::string("option ") + kDeckTolerances);
    ASSERT_NE(set, std::string::npos) << tight;
    ASSERT_NE(run, std::string::npos) << tight;
    ASSERT_NE(back, std::string::npos) << tight;
    EXPECT_LT(set, run);
    EXPECT_LT(run, back);

    // the half-step run takes half of the rule's step
    const auto half = bench.batchText(unit, {100e-12, 10e-15}, Accuracy{0.5});
    EXPECT_NE(half.find("tran 7.5e-12 2.95e-09 0 7.5e-12"), std::string::npos) << half;
    EXPECT_EQ(text.find("reltol"), std::string::npos) << text;
    std::filesystem::remove_all(build);
    EXPECT_THROW(Bench(ADAPT_SOURCE_DIR, build.string(), kit, "extracted", kit.corner("tt_025C_1v80"), cell, "test"),
                 std::runtime_error);
}

// The driver-off unit moves only the fixture's ramps, so no drive estimate enters its step: a
// 100 ps slew is a 166.7 ps ramp, stepped at a twentieth of it even with an absurd drive set.
TEST(Batch, DriverOffStepFollowsItsRampsAlone) {
    const auto kit = adapt::kit::load(ADAPT_SOURCE_DIR, "sky130hd");
    const auto cells = adapt::kit::loadCells(ADAPT_SOURCE_DIR, "sky130hd");
    const auto& cell = adapt::kit::findCell(cells, "sky130_fd_sc_hd__ebufn_4");
    const adapt::test::ScratchFolder scratch;
    Bench bench(ADAPT_SOURCE_DIR, (scratch / "build").string(), kit, "plain", kit.corner("tt_025C_1v80"), cell, "test");
    Unit unit{"Z", {}, Kind::driverOff};
    unit.state.pin = "Z";
    unit.state.others = {{"A", false}, {"TE_B", true}};
    const auto text = bench.batchText(unit, {100e-12, 0});
    EXPECT_NE(text.find("tran 8.333333333e-12 "), std::string::npos) << text;
    bench.setDrive(unit, 1e9);
    EXPECT_EQ(bench.batchText(unit, {100e-12, 0}), text);
}

TEST(JobList, LongestFirstInBothOrdersAndTiesKeepTheirPlace) {
    EXPECT_EQ(longestFirst({{4, "xor2"}, {11, "a2111oi"}}), (std::vector<std::string>{"a2111oi", "xor2"}));
    EXPECT_EQ(longestFirst({{11, "a2111oi"}, {4, "xor2"}}), (std::vector<std::string>{"a2111oi", "xor2"}));
    EXPECT_EQ(longestFirst({{1, "buf"}, {6, "mux"}, {1, "inv"}}), (std::vector<std::string>{"mux", "buf", "inv"}));
    EXPECT_TRUE(longestFirst({}).empty());
}

TEST(JobList, MakeRulesListEveryModelOnceWithTheMostUnitsFirst) {
    const auto lines = jobList(".", "build", "ci", true);
    std::vector<std::string> models, rules;
    for (const auto& line : lines) {
        if (line.rfind("MODELS += ", 0) == 0) models.push_back(line.substr(10));
        const auto colon = line.find("/job.done:");
        if (colon != std::string::npos) rules.push_back(line.substr(0, colon + 9));
    }
    ASSERT_FALSE(models.empty());
    EXPECT_EQ(std::set<std::string>(models.begin(), models.end()), std::set<std::string>(rules.begin(), rules.end()));
    EXPECT_EQ(models.size(), rules.size());
    EXPECT_NE(models.front().find("a2111oi_2"), std::string::npos);
    // one-unit jobs last, in the order of the cell files
    EXPECT_NE(models.back().find("sdfxtp_1"), std::string::npos);
}

namespace {

// kit, corner and cell of one characterise command
struct Listed {
    std::string kit, corner, cell;
};

Listed listed(const std::string& command) {
    std::istringstream words(command);
    Listed out;
    for (std::string word; words >> word;) {
        if (word == "--kit") words >> out.kit;
        if (word == "--corner") words >> out.corner;
        if (word == "--cell") words >> out.cell;
    }
    return out;
}

// build/KIT/plain/CORNER/CELL/job.done
Listed modelOf(const std::string& path) {
    std::vector<std::string> parts;
    for (const auto& part : std::filesystem::path(path)) parts.push_back(part.string());
    if (parts.size() != 6 || parts[5] != "job.done") return {};
    return {parts[1], parts[3], parts[4]};
}

// make rules of the jobs, target to prerequisites
std::map<std::string, std::vector<std::string>> modelRules(const std::vector<std::string>& lines) {
    std::map<std::string, std::vector<std::string>> rules;
    for (const auto& line : lines) {
        const auto colon = line.find("/job.done: ");
        if (colon == std::string::npos) continue;
        std::istringstream words(line.substr(colon + 11));
        auto& prerequisites = rules[line.substr(0, colon + 9)];
        for (std::string word; words >> word;) prerequisites.push_back(word);
    }
    return rules;
}

const std::string sourceRoot = ADAPT_SOURCE_DIR;

}  // namespace

TEST(JobList, AnchorListHoldsEachKitsFirstCornerAndLaterTheRest) {
    for (const std::string group : {"ci", "release", "all"}) {
        std::set<std::string> expectedAnchors, expectedLater;
        for (const char* kitName : {"ihp-sg13g2", "sky130hd"}) {
            const auto kit = adapt::kit::load(sourceRoot, kitName);
            for (const auto& cell : adapt::kit::loadCells(sourceRoot, kitName)) {
                expectedAnchors.insert(std::string(kitName) + " " + kit.anchor().name + " " + cell.name);
                for (const auto& corner : kit.corners)
                    if (corner.name != kit.anchor().name && (group == "all" || corner.group == group))
                        expectedLater.insert(std::string(kitName) + " " + corner.name + " " + cell.name);
            }
        }

        std::set<std::string> anchors, later;
        const auto anchorLines = jobCommands(sourceRoot, "build", group, "anchor");
        const auto laterLines = jobCommands(sourceRoot, "build", group, "later");
        for (const auto& line : anchorLines) {
            EXPECT_EQ(line.rfind("adapttables --build build characterise ", 0), 0u) << line;
            const auto job = listed(line);
            anchors.insert(job.kit + " " + job.corner + " " + job.cell);
        }
        for (const auto& line : laterLines) {
            const auto job = listed(line);
            later.insert(job.kit + " " + job.corner + " " + job.cell);
            EXPECT_EQ(anchors.count(job.kit + " " + adapt::kit::load(sourceRoot, job.kit).anchor().name + " " + job.cell), 1u)
                << group << ": " << line;
        }
        EXPECT_EQ(anchors, expectedAnchors) << group;
        EXPECT_EQ(later, expectedLater) << group;
        EXPECT_EQ(anchors.size(), anchorLines.size()) << group;
        EXPECT_EQ(later.size(), laterLines.size()) << group;
        EXPECT_FALSE(later.empty()) << group;
    }
}

TEST(JobList, EachListFollowsOneCommentLine) {
    const auto anchors = jobCommands(sourceRoot, "build", "ci", "anchor");
    const auto later = jobCommands(sourceRoot, "build", "ci", "later");
    const auto lines = jobList(sourceRoot, "build", "ci", false);
    ASSERT_EQ(lines.size(), anchors.size() + later.size() + 2);
    EXPECT_EQ(lines[0][0], '#');
    EXPECT_EQ(std::vector<std::string>(lines.begin() + 1, lines.begin() + 1 + long(anchors.size())), anchors);
    EXPECT_EQ(lines[1 + anchors.size()][0], '#');
    EXPECT_EQ(std::vector<std::string>(lines.begin() + 2 + long(anchors.size()), lines.end()), later);
    for (const auto& line : anchors) EXPECT_NE(line[0], '#');
    for (const auto& line : later) EXPECT_NE(line[0], '#');
}

TEST(JobList, UnknownListOrGroupFails) {
    for (const std::string list : {"", "first", "Anchor", "anchor ", "all"})
        EXPECT_THROW(jobCommands(sourceRoot, "build", "ci", list), std::runtime_error) << "'" << list << "'";
    EXPECT_THROW(jobCommands(sourceRoot, "build", "nightly", "anchor"), std::runtime_error);
    EXPECT_THROW(jobList(sourceRoot, "build", "nightly", false), std::runtime_error);
    EXPECT_THROW(jobList(sourceRoot, "build", "nightly", true), std::runtime_error);
}

TEST(JobList, LaterModelWaitsForItsAnchorModel) {
    // release holds no anchor corner, so its anchor rules come along
    for (const std::string group : {"ci", "release", "all"}) {
        const auto rules = modelRules(jobList(sourceRoot, "build", group, true));
        int later = 0;
        for (const auto& [target, prerequisites] : rules) {
            const auto job = modelOf(target);
            ASSERT_FALSE(job.kit.empty()) << target;
            const auto anchor = adapt::kit::load(sourceRoot, job.kit).anchor().name;
            std::vector<std::string> models;
            for (const auto& prerequisite : prerequisites)
                if (prerequisite.find("job.done") != std::string::npos) models.push_back(prerequisite);
            if (job.corner == anchor) {
                EXPECT_TRUE(models.empty()) << target;
                continue;
            }
            ++later;
            const auto anchorModel = donePath({sourceRoot, "build", job.kit, "plain", anchor, job.cell});
            EXPECT_EQ(models, std::vector<std::string>{anchorModel}) << target;
            EXPECT_EQ(rules.count(anchorModel), 1u) << group << ": no rule for " << anchorModel;
        }
        EXPECT_GT(later, 0) << group;
    }
}

TEST(JobList, ModelsListEveryAnchorFirstThenTheMostUnits) {
    std::map<std::string, std::size_t> units;
    std::map<std::string, std::string> anchors;
    for (const char* kitName : {"ihp-sg13g2", "sky130hd"}) {
        anchors[kitName] = adapt::kit::load(sourceRoot, kitName).anchor().name;
        for (const auto& cell : adapt::kit::loadCells(sourceRoot, kitName))
            units[std::string(kitName) + " " + cell.name] = cellUnits(cell).size();
    }
    for (const std::string group : {"ci", "release"}) {
        std::vector<std::string> models;
        for (const auto& line : jobList(sourceRoot, "build", group, true))
            if (line.rfind("MODELS += ", 0) == 0) models.push_back(line.substr(10));
        ASSERT_EQ(models.size(), modelRules(jobList(sourceRoot, "build", group, true)).size()) << group;

        bool seenLater = false;
        std::size_t previous = std::numeric_limits<std::size_t>::max();
        for (const auto& model : models) {
            const auto job = modelOf(model);
            const bool atAnchor = job.corner == anchors.at(job.kit);
            EXPECT_FALSE(atAnchor && seenLater) << group << ": anchor " << model << " after a later model";
            if (!atAnchor && !seenLater) {
                seenLater = true;
                previous = std::numeric_limits<std::size_t>::max();
            }
            const std::size_t size = units.at(job.kit + " " + job.cell);
            EXPECT_LE(size, previous) << group << ": " << model;
            previous = size;
        }
        EXPECT_TRUE(seenLater) << group;
    }
}
