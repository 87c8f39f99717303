#include "model/sampling.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace adapt::model {

namespace {

constexpr double kSlack = 1e-12;
constexpr int kCells = kLattice - 1;

double distance(double u1, double v1, double u2, double v2) { return std::hypot(u1 - u2, v1 - v2); }

double distance(const LatticePoint& node, const Place& place) {
    return distance(node.uf(), node.vf(), place.u, place.v);
}

double distance(const LatticePoint& a, const LatticePoint& b) { return distance(a.uf(), a.vf(), b.uf(), b.vf()); }

// NaN ranks as infinity
double rank(double risk) { return std::isnan(risk) ? std::numeric_limits<double>::infinity() : risk; }
bool excluded(double risk) { return risk == -std::numeric_limits<double>::infinity(); }

void checkSize(const std::vector<double>& risk, std::size_t size, const char* what) {
    if (risk.size() != size)
        throw std::invalid_argument(std::string(what) + " holds " + std::to_string(risk.size()) + " values where " +
                                    std::to_string(size) + " belong");
}

}  // namespace

std::vector<LatticePoint> firstLattice() {
    std::vector<LatticePoint> points;
    for (int u : {0, kCells / 2, kCells})
        for (int v : {0, kCells / 2, kCells}) points.push_back({u, v});
    return points;
}

Place cellCentre(int i, int j) {
    if (i < 0 || i >= kCells || j < 0 || j >= kCells) throw std::out_of_range("no lattice cell there");
    return {(i + 0.5) * kPitch, (j + 0.5) * kPitch};
}

Place snapToCentre(double u, double v) {
    if (!std::isfinite(u) || !std::isfinite(v)) throw std::invalid_argument("place is not finite");
    auto cell = [](double x) { return std::clamp(int(std::floor(std::clamp(x, 0.0, 1.0) * kCells)), 0, kCells - 1); };
    return cellCentre(cell(u), cell(v));
}

bool isFree(const LatticePoint& node, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof) {
    for (const auto& sample : samples)
        if (distance(node, sample) < kPitch - kSlack) return false;
    for (const auto& place : proof)
        if (distance(node, place) < kPitch - kSlack) return false;
    return true;
}

std::vector<LatticePoint> riskPicks(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                                    const std::vector<Place>& proof, int count, double spacing) {
    checkSize(nodeRisk, std::size_t(kLattice * kLattice), "node risk");
    std::vector<LatticePoint> picks;
    while (int(picks.size()) < count) {
        bool any = false;
        LatticePoint best;
        for (int u = 0; u < kLattice; ++u)
            for (int v = 0; v < kLattice; ++v) {
                const LatticePoint node{u, v};
                if (excluded(nodeRisk[std::size_t(nodeIndex(node))]) || !isFree(node, samples, proof)) continue;
                bool apart = true;
                for (const auto& pick : picks) apart = apart && distance(node, pick) >= std::max(spacing, kPitch) - kSlack;
                if (!apart) continue;
                if (!any || rank(nodeRisk[std::size_t(nodeIndex(node))]) > rank(nodeRisk[std::size_t(nodeIndex(best))])) {
                    best = node;
                    any = true;
                }
            }
        if (!any) break;
        picks.push_back(best);
    }
    return picks;
}

double highestFreeRisk(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                       const std::vector<Place>& proof) {
    const auto picks = riskPicks(nodeRisk, samples, proof, 1);
    return picks.empty() ? -1.0 : rank(nodeRisk[std::size_t(nodeIndex(picks.front()))]);
}

bool nearestFree(const Place& place, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof,
                 LatticePoint& found) {
    double best = std::numeric_limits<double>::infinity();
    for (int u = 0; u < kLattice; ++u)
        for (int v = 0; v < kLattice; ++v) {
            const LatticePoint node{u, v};
            if (!isFree(node, samples, proof)) continue;
            const double d = distance(node, place);
            if (d < best - kSlack) {
                best = d;
                found = node;
            }
        }
    return std::isfinite(best);
}

std::vector<Place> riskCentres(const std::vector<double>& centreRisk, const std::vector<LatticePoint>& samples,
                               const std::vector<Place>& taken, const std::vector<Place>& apart, int count,
                               double spacing) {
    checkSize(centreRisk, std::size_t(kCells * kCells), "centre risk");
    std::vector<Place> chosen;
    while (int(chosen.size()) < count) {
        bool any = false;
        int bestI = 0, bestJ = 0;
        for (int i = 0; i < kCells; ++i)
            for (int j = 0; j < kCells; ++j) {
                const Place centre = cellCentre(i, j);
                bool usable = true;
                for (const auto& sample : samples) usable = usable && distance(sample, centre) >= kPitch - kSlack;
                for (const auto& place : taken) usable = usable && !(place == centre);
                for (const auto& place : apart)
                    usable = usable && distance(place.u, place.v, centre.u, centre.v) >= spacing - kSlack;
                for (const auto& place : chosen)
                    usable = usable && distance(place.u, place.v, centre.u, centre.v) >= spacing - kSlack;
                if (!usable) continue;
                if (!any || rank(centreRisk[std::size_t(centreIndex(i, j))]) >
                                rank(centreRisk[std::size_t(centreIndex(bestI, bestJ))])) {
                    bestI = i;
                    bestJ = j;
                    any = true;
                }
            }
        if (!any) break;
        chosen.push_back(cellCentre(bestI, bestJ));
    }
    return chosen;
}

void checkOffSamples(const std::vector<Place>& proof, const std::vector<LatticePoint>& samples) {
    for (const auto& place : proof)
        for (const auto& sample : samples)
            if (distance(sample, place) < kPitch - kSlack)
                throw std::logic_error("proof point at u " + std::to_string(place.u) + ", v " + std::to_string(place.v) +
                                       " lies within one pitch of the sample at node (" + std::to_string(sample.u) +
                                       ", " + std::to_string(sample.v) + ")");
}

}  // namespace adapt::model
