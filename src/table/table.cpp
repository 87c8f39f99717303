#include "table/table.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <stdexcept>

namespace adapt::table {

void checkIndex(const std::vector<double>& index, const char* name) {
    if (index.empty())
        throw std::invalid_argument(std::string(name) + " is empty");
    for (std::size_t k = 0; k < index.size(); ++k) {
        if (!std::isfinite(index[k]))
            throw std::invalid_argument(std::string(name) + " holds a value that is not finite");
        if (k > 0 && !(index[k - 1] < index[k]))
            throw std::invalid_argument(std::string(name) + " is not strictly increasing");
    }
}

namespace {

void checkTable(const Table& table) {
    checkIndex(table.index1, "index_1");
    checkIndex(table.index2, "index_2");
    if (table.values.rows() != static_cast<Eigen::Index>(table.index1.size()) ||
        table.values.cols() != static_cast<Eigen::Index>(table.index2.size()))
        throw std::invalid_argument("table values do not match the index sizes");
    if (!table.values.allFinite())
        throw std::invalid_argument("table holds a value that is not finite");
}

// End intervals extend outward
std::size_t intervalOf(const std::vector<double>& index, double x) {
    if (index.size() < 2) return 0;
    auto above = std::upper_bound(index.begin(), index.end(), x);
    std::size_t lower = above == index.begin() ? 0 : static_cast<std::size_t>(above - index.begin()) - 1;
    return std::min(lower, index.size() - 2);
}

double weighted(double t1, double t2, double v11, double v12, double v21, double v22) {
    return (1 - t1) * (1 - t2) * v11 + (1 - t1) * t2 * v12 + t1 * (1 - t2) * v21 + t1 * t2 * v22;
}

}  // namespace

double Table::lookup(double x1, double x2) const {
    checkTable(*this);
    if (!std::isfinite(x1) || !std::isfinite(x2))
        throw std::invalid_argument("lookup point is not finite");

    // One-point axes are constant
    std::size_t i = intervalOf(index1, x1);
    std::size_t j = intervalOf(index2, x2);
    std::size_t iNext = index1.size() > 1 ? i + 1 : i;
    std::size_t jNext = index2.size() > 1 ? j + 1 : j;
    double t1 = iNext > i ? (x1 - index1[i]) / (index1[iNext] - index1[i]) : 0.0;
    double t2 = jNext > j ? (x2 - index2[j]) / (index2[jNext] - index2[j]) : 0.0;

    return weighted(t1, t2, values(i, j), values(i, jNext), values(iNext, j), values(iNext, jNext));
}

double bilinear(double x1, double x2, double x1lo, double x1hi, double x2lo, double x2hi,
                double v11, double v12, double v21, double v22) {
    if (!(x1lo < x1hi) || !(x2lo < x2hi))
        throw std::invalid_argument("bilinear interval is empty or reversed");
    double t1 = (x1 - x1lo) / (x1hi - x1lo);
    double t2 = (x2 - x2lo) / (x2hi - x2lo);
    return weighted(t1, t2, v11, v12, v21, v22);
}

std::uint64_t nameHash(const std::string& text) {
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (unsigned char byte : text) {
        hash ^= byte;
        hash *= 0x100000001b3ULL;
    }
    return hash;
}

namespace {

// Both scales stay below 2^51 to keep a digit sum plus one half exact in a double.
constexpr int base2Digits = 51;
constexpr int base3Digits = 32;

using Permutation = std::vector<int>;

// Fisher-Yates on the raw engine output, because std::shuffle and
// std::uniform_int_distribution differ between standard libraries and the
// proof points must be the same wherever they are drawn.
Permutation drawPermutation(int base, std::mt19937_64& engine) {
    Permutation digits(base);
    for (int d = 0; d < base; ++d) digits[d] = d;
    for (int k = base - 1; k > 0; --k) {
        int other = static_cast<int>(engine() % static_cast<std::uint64_t>(k + 1));
        std::swap(digits[k], digits[other]);
    }
    return digits;
}

// Permute every digit position, leading zeros too, and return the finest cell's
// centre to stay off 0 and 1.
double scrambledRadicalInverse(std::uint64_t index, int base, const std::vector<Permutation>& perms) {
    std::uint64_t sum = 0;
    std::uint64_t scale = 1;

    // Digit reversal by Horner
    for (std::size_t position = 0; position < perms.size(); ++position) {
        sum = sum * base + perms[position][index % base];
        index /= base;
        scale *= base;
    }
    return (static_cast<double>(sum) + 0.5) / static_cast<double>(scale);
}

}  // namespace

std::vector<std::array<double, 2>> halton(int count, std::uint64_t seed, int skip) {
    if (count < 0 || skip < 0)
        throw std::invalid_argument("halton count and skip must not be negative");

    // Base 2 permutations drawn first
    std::mt19937_64 engine(seed);
    std::vector<Permutation> perms2, perms3;
    for (int position = 0; position < base2Digits; ++position) perms2.push_back(drawPermutation(2, engine));
    for (int position = 0; position < base3Digits; ++position) perms3.push_back(drawPermutation(3, engine));

    std::vector<std::array<double, 2>> points;
    points.reserve(count);
    for (int k = 1; k <= count; ++k) {
        std::uint64_t index = static_cast<std::uint64_t>(skip) + static_cast<std::uint64_t>(k);
        points.push_back({scrambledRadicalInverse(index, 2, perms2), scrambledRadicalInverse(index, 3, perms3)});
    }
    return points;
}

double Bound::allowed(double reference) const {
    if (!std::isfinite(rel) || !std::isfinite(abs) || rel < 0 || abs < 0)
        throw std::invalid_argument("bound needs finite, non-negative rel and abs");
    return std::max(rel * std::fabs(reference), abs);
}

double Bound::ratio(double value, double reference) const {
    double limit = allowed(reference);

    // Non-finite is a miss
    if (!std::isfinite(value) || !std::isfinite(reference))
        return std::numeric_limits<double>::infinity();

    double error = std::fabs(value - reference);
    if (error == 0) return 0;
    return error / limit;
}

Table tabulate(const Function2& f, const std::vector<double>& index1,
               const std::vector<double>& index2) {
    checkIndex(index1, "index_1");
    checkIndex(index2, "index_2");
    if (!f) throw std::invalid_argument("tabulate needs a function");

    Table table;
    table.index1 = index1;
    table.index2 = index2;
    table.values.resize(static_cast<Eigen::Index>(index1.size()), static_cast<Eigen::Index>(index2.size()));
    for (std::size_t i = 0; i < index1.size(); ++i)
        for (std::size_t j = 0; j < index2.size(); ++j)
            table.values(i, j) = f(index1[i], index2[j]);
    return table;
}

}  // namespace adapt::table
