#pragma once

#include <Eigen/Dense>
#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

namespace adapt::table {

// Slew by load, in SI
struct Table {
    std::vector<double> index1;
    std::vector<double> index2;
    Eigen::MatrixXd values;   // rows follow index1, columns index2

    // Extrapolates from end intervals
    double lookup(double x1, double x2) const;
};

// Non-empty, finite, strictly increasing
void checkIndex(const std::vector<double>& index, const char* name);

// One interval pair, for tests
double bilinear(double x1, double x2, double x1lo, double x1hi, double x2lo, double x2hi,
                double v11, double v12, double v21, double v22);

// FNV-1a, seeds proof sets
std::uint64_t nameHash(const std::string& text);

// Bases 2 and 3, scrambled
std::vector<std::array<double, 2>> halton(int count, std::uint64_t seed, int skip = 0);

// max(rel * |value|, abs)
struct Bound {
    double rel = 0.05;
    double abs = 2e-12;
    double allowed(double reference) const;
    // above 1 is a miss
    double ratio(double value, double reference) const;
};

// False if maxPoints leaves misses
using Function2 = std::function<double(double, double)>;
bool refineGrid(const std::vector<Function2>& fs, std::vector<double>& index1,
                std::vector<double>& index2, const Bound& share, int maxPoints = 24);

Table tabulate(const Function2& f, const std::vector<double>& index1,
               const std::vector<double>& index2);

}  // namespace adapt::table
