#pragma once

#include <Eigen/Dense>
#include <array>
#include <cstdint>
#include <functional>
#include <string>
#include <vector>

namespace adapt::table {

// An NLDM table: index1 is input slew, index2 is output load, in SI units.
struct Table {
    std::vector<double> index1;
    std::vector<double> index2;
    Eigen::MatrixXd values;   // rows follow index1, columns index2

    // Bilinear lookup as STA does it; outside the index the end intervals are extended.
    double lookup(double x1, double x2) const;
};

// Throws unless index is non-empty, finite and strictly increasing; name goes into the message.
void checkIndex(const std::vector<double>& index, const char* name);

// Bilinear interpolation on one interval pair, exposed for tests.
double bilinear(double x1, double x2, double x1lo, double x1hi, double x2lo, double x2hi,
                double v11, double v12, double v21, double v22);

// 64-bit FNV-1a of a name, used to seed proof sets.
std::uint64_t nameHash(const std::string& text);

// Scrambled Halton points in [0,1)^2 (bases 2 and 3, digit permutations drawn from seed).
std::vector<std::array<double, 2>> halton(int count, std::uint64_t seed, int skip = 0);

// A bound of "rel of the value or abs, whichever is larger".
struct Bound {
    double rel = 0.05;
    double abs = 2e-12;
    double allowed(double reference) const;
    // error / allowed; above 1 is a miss
    double ratio(double value, double reference) const;
};

// Refines the index vectors so that bilinear interpolation of every function in
// fs misses the function by no more than share at the middle of each grid cell
// and of its edges. Points are inserted at interval midpoints, at most maxPoints
// per axis. Returns false when the limit stopped refinement with misses left.
using Function2 = std::function<double(double, double)>;
bool refineGrid(const std::vector<Function2>& fs, std::vector<double>& index1,
                std::vector<double>& index2, const Bound& share, int maxPoints = 24);

// Fills a table from a function on given indices.
Table tabulate(const Function2& f, const std::vector<double>& index1,
               const std::vector<double>& index2);

}  // namespace adapt::table
