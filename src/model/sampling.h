#pragma once

#include <vector>

namespace adapt::model {

// Candidate lattice, pitch 1/32
constexpr int kLattice = 33;
constexpr double kPitch = 1.0 / (kLattice - 1);

struct LatticePoint {
    int u = 0, v = 0;
    double uf() const { return u * kPitch; }
    double vf() const { return v * kPitch; }
    bool operator==(const LatticePoint& other) const { return u == other.u && v == other.v; }
};

// Proof point in (u, v)
struct Place {
    double u = 0, v = 0;
    bool operator==(const Place& other) const { return u == other.u && v == other.v; }
};

// Corners, edge middles, centre
std::vector<LatticePoint> firstLattice();

inline int nodeIndex(const LatticePoint& node) { return node.u * kLattice + node.v; }

// Lattice cell centres
Place cellCentre(int i, int j);
inline int centreIndex(int i, int j) { return i * (kLattice - 1) + j; }

// Clamps (u, v) first
Place snapToCentre(double u, double v);

// One pitch from all points
bool isFree(const LatticePoint& node, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof);

// NaN ranks highest, minus infinity is never picked and ties keep the lower index.
std::vector<LatticePoint> riskPicks(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                                    const std::vector<Place>& proof, int count, double spacing = kPitch);

// -1 when none free
double highestFreeRisk(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                       const std::vector<Place>& proof);

// False when none is free
bool nearestFree(const Place& place, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof,
                 LatticePoint& found);

// Centres keep one pitch from samples and spacing from apart and each other, and skip taken.
std::vector<Place> riskCentres(const std::vector<double>& centreRisk, const std::vector<LatticePoint>& samples,
                               const std::vector<Place>& taken, const std::vector<Place>& apart, int count,
                               double spacing);

// Throws when a proof point lies within one pitch of a sample, which would replay a
// fitted value.
void checkOffSamples(const std::vector<Place>& proof, const std::vector<LatticePoint>& samples);

}  // namespace adapt::model
