#pragma once

#include <vector>

namespace adapt::model {

// Candidate lattice of 33 by 33 nodes over the domain in (u, v), one pitch
// (1/32) apart. Samples sit on its nodes and proof points off them.
constexpr int kLattice = 33;
constexpr double kPitch = 1.0 / (kLattice - 1);

struct LatticePoint {
    int u = 0, v = 0;
    double uf() const { return u * kPitch; }
    double vf() const { return v * kPitch; }
    bool operator==(const LatticePoint& other) const { return u == other.u && v == other.v; }
};

// A place in the unit square of (u, v), for proof points.
struct Place {
    double u = 0, v = 0;
    bool operator==(const Place& other) const { return u == other.u && v == other.v; }
};

// The first round: corners, edge middles and centre.
std::vector<LatticePoint> firstLattice();

// Node index in a risk vector: u * kLattice + v.
inline int nodeIndex(const LatticePoint& node) { return node.u * kLattice + node.v; }

// The centre of lattice cell (i, j), half a pitch from its four nodes, and
// the index of a cell in a risk vector of centres: i * (kLattice - 1) + j.
Place cellCentre(int i, int j);
inline int centreIndex(int i, int j) { return i * (kLattice - 1) + j; }

// The centre of the cell that holds (u, v), which is clamped to the square.
Place snapToCentre(double u, double v);

// A node is free when it lies at least one pitch from every sample and proof point.
bool isFree(const LatticePoint& node, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof);

// Up to count free nodes of highest risk, each at least spacing (and one
// pitch) from the picks before it. NaN counts as the highest risk and minus
// infinity marks a node that may not be sampled; ties go to the lower index.
// nodeRisk holds kLattice * kLattice values.
std::vector<LatticePoint> riskPicks(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                                    const std::vector<Place>& proof, int count, double spacing = kPitch);

// The highest risk over the free nodes; -1 when none is free.
double highestFreeRisk(const std::vector<double>& nodeRisk, const std::vector<LatticePoint>& samples,
                       const std::vector<Place>& proof);

// The free node nearest to a place; none when the lattice is full there.
bool nearestFree(const Place& place, const std::vector<LatticePoint>& samples, const std::vector<Place>& proof,
                 LatticePoint& found);

// Up to count cell centres of highest risk, each one pitch from every sample,
// at least spacing from each other and from the places in apart, and not one
// of the places in taken. centreRisk holds (kLattice - 1)^2 values.
std::vector<Place> riskCentres(const std::vector<double>& centreRisk, const std::vector<LatticePoint>& samples,
                               const std::vector<Place>& taken, const std::vector<Place>& apart, int count,
                               double spacing);

// Throws std::logic_error when a proof point lies within one pitch of a
// sample, so that no proof point replays a fitted value. Cell centres,
// which lie 0.71 pitch from their nodes, count as well.
void checkOffSamples(const std::vector<Place>& proof, const std::vector<LatticePoint>& samples);

}  // namespace adapt::model
