#include "table/table.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <stdexcept>

namespace adapt::table {

namespace {

// Worst ratio by lower index
using Requests = std::map<std::size_t, double>;

double middle(double lo, double hi) { return lo + (hi - lo) / 2; }

bool splittable(double lo, double hi) {
    double mid = middle(lo, hi);
    return lo < mid && mid < hi;
}

void request(Requests& requests, std::size_t interval, double ratio) {
    double& worst = requests[interval];
    worst = std::max(worst, ratio);
}

double evaluate(const Function2& f, double x1, double x2) {
    double value = f(x1, x2);
    if (!std::isfinite(value))
        throw std::invalid_argument("function is not finite inside the grid");
    return value;
}

// Worst first, ties to lower
bool split(std::vector<double>& index, const Requests& requests, int maxPoints) {
    std::vector<std::pair<std::size_t, double>> order(requests.begin(), requests.end());
    std::stable_sort(order.begin(), order.end(),
                     [](const auto& a, const auto& b) { return a.second > b.second; });

    std::size_t room = static_cast<std::size_t>(maxPoints) > index.size()
                           ? static_cast<std::size_t>(maxPoints) - index.size()
                           : 0;
    std::vector<double> added;
    bool complete = true;
    for (const auto& [interval, ratio] : order) {
        double lo = index[interval];
        double hi = index[interval + 1];
        if (added.size() >= room || !splittable(lo, hi)) {
            complete = false;
            continue;
        }
        added.push_back(middle(lo, hi));
    }

    index.insert(index.end(), added.begin(), added.end());
    std::sort(index.begin(), index.end());
    return complete;
}

}  // namespace

bool refineGrid(const std::vector<Function2>& fs, std::vector<double>& index1,
                std::vector<double>& index2, const Bound& share, int maxPoints) {
    checkIndex(index1, "index_1");
    checkIndex(index2, "index_2");
    if (maxPoints < 1) throw std::invalid_argument("maxPoints must be at least 1");
    for (const auto& f : fs)
        if (!f) throw std::invalid_argument("refineGrid needs a function in every slot");

    while (true) {
        Requests along1, along2;
        std::size_t size1 = index1.size();
        std::size_t size2 = index2.size();

        for (const auto& f : fs) {
            Table table = tabulate(f, index1, index2);
            if (!table.values.allFinite())
                throw std::invalid_argument("function is not finite on the grid");
            auto miss = [&](double x1, double x2) {
                return share.ratio(table.lookup(x1, x2), evaluate(f, x1, x2));
            };

            // Edge middles along index_1
            for (std::size_t i = 0; i + 1 < size1; ++i) {
                double m1 = middle(index1[i], index1[i + 1]);
                for (std::size_t j = 0; j < size2; ++j)
                    if (double ratio = miss(m1, index2[j]); ratio > 1) request(along1, i, ratio);
            }

            // Edge middles along index_2
            for (std::size_t j = 0; j + 1 < size2; ++j) {
                double m2 = middle(index2[j], index2[j + 1]);
                for (std::size_t i = 0; i < size1; ++i)
                    if (double ratio = miss(index1[i], m2); ratio > 1) request(along2, j, ratio);
            }
        }

        // Cell middles wait while an edge miss splits their intervals, so curvature
        // along one axis never splits the other.
        for (const auto& f : fs) {
            Table table = tabulate(f, index1, index2);
            for (std::size_t i = 0; i + 1 < size1; ++i) {
                for (std::size_t j = 0; j + 1 < size2; ++j) {
                    if (along1.count(i) || along2.count(j)) continue;
                    double m1 = middle(index1[i], index1[i + 1]);
                    double m2 = middle(index2[j], index2[j + 1]);
                    double ratio = share.ratio(table.lookup(m1, m2), evaluate(f, m1, m2));
                    if (ratio <= 1) continue;

                    // An axis whose middle rounds onto a grid point cannot cause this miss.
                    bool split1 = splittable(index1[i], index1[i + 1]);
                    bool split2 = splittable(index2[j], index2[j + 1]);
                    if (split1 || !split2) request(along1, i, ratio);
                    if (split2 || !split1) request(along2, j, ratio);
                }
            }
        }

        if (along1.empty() && along2.empty()) return true;

        bool complete1 = split(index1, along1, maxPoints);
        bool complete2 = split(index2, along2, maxPoints);
        if (!complete1 || !complete2) return false;
    }
}

}  // namespace adapt::table
