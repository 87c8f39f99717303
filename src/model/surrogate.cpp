#include "model/surrogate.h"

#include <Eigen/Dense>
#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace adapt::model {

namespace {

constexpr double picosecond = 1e-12;

// Worst ratios within a part in a million count as a tie, to keep rounding noise from
// buying a model extra terms.
bool clearlyBelow(double candidate, double reference) {
    return candidate < reference - 1e-6 * std::max(1.0, std::fabs(reference));
}

void checkDomain(const Domain& domain) {
    const std::array<double, 4> ends{domain.slewMin, domain.slewMax, domain.loadMin, domain.loadMax};
    for (double end : ends)
        if (!std::isfinite(end) || !(end > 0))
            throw std::invalid_argument("model domain needs finite, positive slew and load ends");
    if (!(domain.slewMin < domain.slewMax) || !(domain.loadMin < domain.loadMax))
        throw std::invalid_argument("model domain needs min below max in slew and load");
}

void checkPoint(double slew, double load) {
    if (!std::isfinite(slew) || !(slew > 0) || !std::isfinite(load) || !(load > 0))
        throw std::invalid_argument("model point needs finite, positive slew and load");
}

void checkSamples(const std::vector<Sample>& samples, const Domain& domain) {
    checkDomain(domain);
    if (samples.size() < 4)
        throw std::invalid_argument("a model needs at least 4 samples");
    for (const Sample& sample : samples) {
        checkPoint(sample.slew, sample.load);
        if (!std::isfinite(sample.value))
            throw std::invalid_argument("model sample value is not finite");
    }
}

double unitMap(double x, double lo, double hi) {
    return (std::log(x) - std::log(lo)) / (std::log(hi) - std::log(lo));
}

double unitUnmap(double t, double lo, double hi) {
    return std::exp(std::log(lo) + t * (std::log(hi) - std::log(lo)));
}

// Weights ignore the caller's share
double fitWeight(double valuePs) {
    return 1.0 / std::max(0.05 * std::fabs(valuePs), 2.0);
}

// Polynomial family

// Slew part t/3, load t%3
constexpr int basisSize = 9;
constexpr int maxTerms = 6;

const std::array<const char*, basisSize> termNames{
    "1", "C", "sqrt(C)", "s", "s*C", "s*sqrt(C)", "sqrt(s)", "sqrt(s)*C", "sqrt(s)*sqrt(C)"};

double basisPart(int part, double x) {
    if (part == 0) return 1.0;
    if (part == 1) return x;
    return std::sqrt(x);
}

double basisTerm(int term, double s, double c) {
    return basisPart(term / 3, s) * basisPart(term % 3, c);
}

class Polynomial : public Surrogate {
public:
    Polynomial(const Domain& domain, std::vector<int> terms, std::vector<double> coefficients)
        : Surrogate(domain), terms_(std::move(terms)), coefficients_(std::move(coefficients)) {}

    std::string family() const override { return "polynomial"; }

    nlohmann::json describe() const override {
        nlohmann::json names = nlohmann::json::array();
        for (int term : terms_)
            names.push_back(termNames[static_cast<std::size_t>(term)]);
        return {{"family", family()},
                {"normalisation", {{"s", "slew / slew_max"}, {"C", "load / load_max"}}},
                {"terms", names},
                {"coefficients_s", coefficients_}};
    }

protected:
    double inside(double slew, double load) const override {
        const double s = slew / domain_.slewMax;
        const double c = load / domain_.loadMax;
        double sum = 0;
        for (std::size_t k = 0; k < terms_.size(); ++k)
            sum += coefficients_[k] * basisTerm(terms_[k], s, c);
        return sum;
    }

private:
    std::vector<int> terms_;
    std::vector<double> coefficients_;
};

struct SubsetFit {
    std::vector<int> terms;
    Eigen::VectorXd coefficients;   // in ps
    std::vector<double> residual;   // in ps
    std::vector<double> ratio;
    double worst = std::numeric_limits<double>::infinity();
};

// Hat-matrix leave-one-out
SubsetFit fitSubset(const std::vector<int>& terms, const Eigen::MatrixXd& basis,
                    const Eigen::VectorXd& valuesPs, const Eigen::VectorXd& weights,
                    const std::vector<Sample>& samples, const table::Bound& share) {
    const Eigen::Index n = basis.rows();
    const Eigen::Index count = static_cast<Eigen::Index>(terms.size());

    Eigen::MatrixXd design(n, count);
    for (Eigen::Index k = 0; k < count; ++k)
        design.col(k) = basis.col(terms[static_cast<std::size_t>(k)]);
    const Eigen::MatrixXd weighted = weights.asDiagonal() * design;

    SubsetFit fit;
    fit.terms = terms;
    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(weighted);
    if (qr.rank() < count) return fit;

    fit.coefficients = qr.solve(weights.cwiseProduct(valuesPs));
    const Eigen::VectorXd error = valuesPs - design * fit.coefficients;

    // Leverages from orthonormal rows
    const Eigen::MatrixXd upper =
        qr.matrixR().topLeftCorner(count, count).triangularView<Eigen::Upper>();
    const Eigen::MatrixXd permuted = weighted * qr.colsPermutation();
    const Eigen::MatrixXd orthonormal =
        upper.transpose().triangularView<Eigen::Lower>().solve(permuted.transpose()).transpose();

    fit.worst = 0;
    for (Eigen::Index i = 0; i < n; ++i) {
        const double leverage = orthonormal.row(i).squaredNorm();

        // A sample that alone pins a coefficient gets an infinite residual.
        double residual = std::numeric_limits<double>::infinity();
        if (1.0 - leverage > 1e-9)
            residual = error(i) / (1.0 - leverage);

        const double ratio = std::fabs(residual) * picosecond /
                             share.allowed(samples[static_cast<std::size_t>(i)].value);
        fit.residual.push_back(residual);
        fit.ratio.push_back(ratio);
        fit.worst = std::max(fit.worst, ratio);
    }
    return fit;
}

// Subsets, smallest first
std::vector<std::vector<int>> termSubsets(int maxCount) {
    std::vector<std::vector<int>> subsets;
    for (int count = 1; count <= maxCount; ++count)
        for (int mask = 1; mask < (1 << basisSize); ++mask) {
            std::vector<int> terms;
            for (int term = 0; term < basisSize; ++term)
                if (mask & (1 << term)) terms.push_back(term);
            if (static_cast<int>(terms.size()) == count) subsets.push_back(terms);
        }
    return subsets;
}

// Gaussian process family

// Nugget relative to the kernel
constexpr double relativeNugget = 1e-6;
constexpr std::array<double, 7> lengthGrid{0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0};
constexpr std::size_t fullTrendSamples = 13;

int trendSize(std::size_t sampleCount) {
    if (sampleCount < 8) return 2;
    return sampleCount < fullTrendSamples ? 4 : basisSize;
}

// Trend grows with sample count
Eigen::VectorXd trendRow(int size, double s, double c) {
    Eigen::VectorXd row(size);
    if (size == basisSize) {
        for (int term = 0; term < basisSize; ++term) row(term) = basisTerm(term, s, c);
        return row;
    }
    row(0) = 1;
    row(1) = c;
    if (size > 2) {
        row(2) = s;
        row(3) = s * c;
    }
    return row;
}

std::array<double, 2> processPoint(const Domain& domain, double slew, double load) {
    return {std::cbrt(slew / domain.slewMax), std::cbrt(load / domain.loadMax)};
}

double kernel(double du, double dv, double lengthU, double lengthV) {
    const double a = du / lengthU;
    const double b = dv / lengthV;
    const double r = std::sqrt(5.0 * (a * a + b * b));
    return (1.0 + r + r * r / 3.0) * std::exp(-r);
}

const char* const priorTermName = "p(k_s*s, k_c*C)";

using Memo = std::map<std::array<double, 2>, double>;

// The same warped points recur every round, so the prior's values are kept.
double priorAt(const MeanFunction& mean, Memo* memo, double slew, double load) {
    if (!memo) return mean(slew, load);
    const auto [at, added] = memo->try_emplace({slew, load}, 0.0);
    if (added) at->second = mean(slew, load);
    return at->second;
}

double priorAt(const Prior& prior, double slew, double load) {
    return priorAt(prior.mean, prior.memo.get(), slew, load);
}

// Cold trend or [p, 1, s, C]
struct Trend {
    int size = 2;
    MeanFunction prior;
    std::shared_ptr<Memo> memo;
    std::string source;
    Warp warp;

    Eigen::VectorXd row(const Domain& domain, double slew, double load) const {
        const double s = slew / domain.slewMax, c = load / domain.loadMax;
        if (!prior) return trendRow(size, s, c);
        Eigen::VectorXd out(4);
        out << priorAt(prior, memo.get(), warp.slew * slew, warp.load * load) / picosecond, 1, s, c;
        return out;
    }

    std::vector<std::string> names() const {
        if (prior) return {priorTermName, "1", "s", "C"};
        if (size == basisSize) return {termNames.begin(), termNames.end()};
        std::vector<std::string> cold{"1", "C", "s", "s*C"};
        cold.resize(std::size_t(size));
        return cold;
    }
};

class GaussianProcess : public Surrogate {
public:
    GaussianProcess(const Domain& domain, double lengthU, double lengthV,
                    std::vector<std::array<double, 2>> points, Trend trend, Eigen::VectorXd beta,
                    Eigen::VectorXd alpha, Eigen::MatrixXd inverse, Eigen::MatrixXd trendMatrix,
                    Eigen::MatrixXd gramInverse, double variance, bool meanOnly = false)
        : Surrogate(domain), lengthU_(lengthU), lengthV_(lengthV), points_(std::move(points)),
          trend_(std::move(trend)), beta_(std::move(beta)), alpha_(std::move(alpha)), inverse_(std::move(inverse)),
          trendMatrix_(std::move(trendMatrix)), gramInverse_(std::move(gramInverse)), variance_(variance),
          meanOnly_(meanOnly) {}

    std::string family() const override { return "gaussian_process"; }
    double lengthU() const { return lengthU_; }
    double lengthV() const { return lengthV_; }

    // Same process under the warp chosen without each sample
    struct Alternative {
        Warp warp;
        Eigen::VectorXd beta, alpha;
        int count = 0;   // samples whose leave-one-out search chose it
    };
    void noteDropped(const Trend& trend) {
        dropped_ = {{"source", trend.source}, {"k_s", trend.warp.slew}, {"k_c", trend.warp.load},
                    {"reason", "warp on the edge of the grid"}};
    }

    void recalibrate(double variance, std::vector<Alternative> alternatives) {
        variance_ = variance;
        alternatives_ = std::move(alternatives);
    }

    nlohmann::json describe() const override {
        std::vector<double> beta(beta_.data(), beta_.data() + beta_.size());
        std::vector<double> alpha(alpha_.data(), alpha_.data() + alpha_.size());
        nlohmann::json points = nlohmann::json::array();
        for (const auto& point : points_)
            points.push_back({point[0], point[1]});
        nlohmann::json out = {{"family", family()},
                              {"value_unit", "ps"},
                              {"kernel", "matern_5_2"},
                              {"coordinates", "cbrt(slew / slew_max), cbrt(load / load_max)"},
                              {"length_u", lengthU_},
                              {"length_v", lengthV_},
                              {"nugget", relativeNugget},
                              {"trend", trend_.names()},
                              {"trend_coefficients", beta},
                              {"points_uv", points},
                              {"weights", alpha},
                              {"variance_ps2", variance_}};
        if (trend_.prior)
            out["prior"] = {{"source", trend_.source}, {"k_s", trend_.warp.slew}, {"k_c", trend_.warp.load}};
        if (!dropped_.empty()) out["prior_dropped"] = dropped_;
        return out;
    }

    // Universal kriging variance
    double deviation(double slew, double load) const override {
        if (meanOnly_) throw std::logic_error("a process read back from its description has no deviation");
        const auto point = processPoint(domain_, slew, load);
        const Eigen::Index n = Eigen::Index(points_.size());
        Eigen::VectorXd k(n);
        for (Eigen::Index i = 0; i < n; ++i)
            k(i) = kernel(point[0] - points_[std::size_t(i)][0], point[1] - points_[std::size_t(i)][1], lengthU_,
                          lengthV_);
        const Eigen::VectorXd inverseK = inverse_ * k;
        const Eigen::VectorXd w = trend_.row(domain_, slew, load) - trendMatrix_.transpose() * inverseK;
        const double share = 1.0 - k.dot(inverseK) + w.dot(gramInverse_ * w);
        return std::sqrt(variance_ * std::max(share, 0.0) + warpVariance(k, slew, load)) * picosecond;
    }

protected:
    double inside(double slew, double load) const override {
        const auto point = processPoint(domain_, slew, load);
        const double u = point[0], v = point[1];
        double sum = trend_.row(domain_, slew, load).dot(beta_);
        for (std::size_t i = 0; i < points_.size(); ++i)
            sum += alpha_(static_cast<Eigen::Index>(i)) *
                   kernel(u - points_[i][0], v - points_[i][1], lengthU_, lengthV_);
        return sum * picosecond;
    }

private:
    // Jackknife spread over the leave-one-out warps, in ps^2
    double warpVariance(const Eigen::VectorXd& k, double slew, double load) const {
        int total = 0;
        double mean = 0;
        std::vector<double> predicted;
        for (const auto& alternative : alternatives_) {
            Trend trend = trend_;
            trend.warp = alternative.warp;
            predicted.push_back(trend.row(domain_, slew, load).dot(alternative.beta) + k.dot(alternative.alpha));
            mean += alternative.count * predicted.back();
            total += alternative.count;
        }
        if (total < 2) return 0;
        mean /= total;
        double sum = 0;
        for (std::size_t a = 0; a < predicted.size(); ++a)
            sum += alternatives_[a].count * (predicted[a] - mean) * (predicted[a] - mean);
        return sum * double(total - 1) / double(total);
    }

    double lengthU_, lengthV_;
    std::vector<std::array<double, 2>> points_;
    std::vector<Alternative> alternatives_;
    nlohmann::json dropped_;
    Trend trend_;
    Eigen::VectorXd beta_;   // in ps
    Eigen::VectorXd alpha_;  // in ps
    Eigen::MatrixXd inverse_, trendMatrix_, gramInverse_;
    double variance_;        // in ps^2
    bool meanOnly_;
};

struct KrigingFit {
    double lengthU = 0, lengthV = 0;
    Eigen::VectorXd beta, alpha;
    Eigen::MatrixXd inverse, gramInverse;
    double variance = 0;   // in ps^2
    std::vector<double> residual;   // in ps
    std::vector<double> ratio;
    double worst = std::numeric_limits<double>::infinity();
};

// Universal kriging, GLS trend
KrigingFit krige(const std::vector<std::array<double, 2>>& points, const Eigen::MatrixXd& trend,
                 const Eigen::VectorXd& valuesPs, const std::vector<Sample>& samples,
                 const table::Bound& share, double lengthU, double lengthV) {
    const Eigen::Index n = static_cast<Eigen::Index>(points.size());
    KrigingFit fit;
    fit.lengthU = lengthU;
    fit.lengthV = lengthV;

    Eigen::MatrixXd covariance(n, n);
    for (Eigen::Index i = 0; i < n; ++i)
        for (Eigen::Index j = 0; j < n; ++j)
            covariance(i, j) = kernel(points[i][0] - points[j][0], points[i][1] - points[j][1],
                                      lengthU, lengthV);
    covariance.diagonal().array() += relativeNugget;

    Eigen::LLT<Eigen::MatrixXd> cholesky(covariance);
    if (cholesky.info() != Eigen::Success) return fit;
    const Eigen::MatrixXd inverse = cholesky.solve(Eigen::MatrixXd::Identity(n, n));

    const Eigen::MatrixXd inverseTrend = inverse * trend;
    const Eigen::MatrixXd gram = trend.transpose() * inverseTrend;
    Eigen::FullPivLU<Eigen::MatrixXd> gramLu(gram);
    if (!gramLu.isInvertible()) return fit;

    fit.beta = gramLu.solve(inverseTrend.transpose() * valuesPs);
    fit.alpha = inverse * (valuesPs - trend * fit.beta);
    const Eigen::MatrixXd q = inverse - inverseTrend * gramLu.solve(inverseTrend.transpose());
    const Eigen::VectorXd qy = q * valuesPs;
    fit.inverse = inverse;
    fit.gramInverse = gramLu.inverse();
    // Without a leave-one-out residual for every sample the variance is unknown. Take it as
    // infinite, which makes the fit lose to any other length scale.
    fit.variance = (q.diagonal().array() > 0).all() ? calibratedVariance(q, valuesPs)
                                                    : std::numeric_limits<double>::infinity();

    fit.worst = 0;
    for (Eigen::Index i = 0; i < n; ++i) {
        double residual = std::numeric_limits<double>::infinity();
        if (q(i, i) > 0) residual = qy(i) / q(i, i);
        const double ratio = std::fabs(residual) * picosecond /
                             share.allowed(samples[static_cast<std::size_t>(i)].value);
        fit.residual.push_back(residual);
        fit.ratio.push_back(ratio);
        fit.worst = std::max(fit.worst, ratio);
    }
    return fit;
}

Fit gaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                    const table::Bound& share, const std::vector<std::array<double, 2>>& lengths, Trend trend) {
    checkSamples(samples, domain);
    const std::size_t n = samples.size();
    if (!trend.prior) trend.size = trendSize(n);

    std::vector<std::array<double, 2>> points;
    Eigen::MatrixXd trendMatrix(static_cast<Eigen::Index>(n), trend.prior ? 4 : trend.size);
    Eigen::VectorXd valuesPs(static_cast<Eigen::Index>(n));
    for (std::size_t i = 0; i < n; ++i) {
        const Sample& sample = samples[i];
        points.push_back(processPoint(domain, sample.slew, sample.load));
        trendMatrix.row(static_cast<Eigen::Index>(i)) = trend.row(domain, sample.slew, sample.load);
        valuesPs(static_cast<Eigen::Index>(i)) = sample.value / picosecond;
    }
    if (!trendMatrix.allFinite()) throw std::runtime_error("the prior " + trend.source + " is not finite at a sample");

    KrigingFit best;
    for (const auto& length : lengths) {
        KrigingFit candidate = krige(points, trendMatrix, valuesPs, samples, share, length[0], length[1]);
        if (candidate.beta.size() == 0) continue;
        if (best.beta.size() == 0 || clearlyBelow(candidate.worst, best.worst))
            best = std::move(candidate);
    }
    if (best.beta.size() == 0)
        throw std::runtime_error("Gaussian process fit failed at every length scale");

    Fit fit;
    fit.model = std::make_unique<GaussianProcess>(domain, best.lengthU, best.lengthV, points, std::move(trend),
                                                  best.beta, best.alpha, best.inverse, trendMatrix,
                                                  best.gramInverse, best.variance);
    for (double residual : best.residual)
        fit.looResidual.push_back(residual * picosecond);
    fit.looRatio = best.ratio;
    fit.worstRatio = best.worst;
    return fit;
}

std::vector<std::array<double, 2>> allLengths() {
    std::vector<std::array<double, 2>> lengths;
    for (double lengthU : lengthGrid)
        for (double lengthV : lengthGrid)
            lengths.push_back({lengthU, lengthV});
    return lengths;
}

// Prior column at every sample for every warp, so leave-one-out searches reuse it
class WarpCandidates {
public:
    WarpCandidates(const std::vector<Sample>& samples, const Domain& domain, const Prior& prior) {
        if (!prior.mean) throw std::invalid_argument("a warp search needs a prior mean");
        const std::vector<double> factors = prior.warped ? warpGrid() : std::vector<double>{1.0};
        const int last = int(factors.size()) - 1;
        for (int slew = 0; slew <= last; ++slew)
            for (int load = 0; load <= last; ++load) {
                warps_.push_back({factors[std::size_t(slew)], factors[std::size_t(load)], 0});
                steps_.push_back({slew, load});
            }

        // A tie keeps an inner warp over an edge one, then the warp nearest 1.
        const auto edge = [last](const std::array<int, 2>& step) {
            return step[0] == 0 || step[0] == last || step[1] == 0 || step[1] == last;
        };
        std::vector<std::size_t> order(warps_.size());
        for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
        std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
            if (edge(steps_[a]) != edge(steps_[b])) return !edge(steps_[a]);
            return std::fabs(std::log(warps_[a].slew)) + std::fabs(std::log(warps_[a].load)) <
                   std::fabs(std::log(warps_[b].slew)) + std::fabs(std::log(warps_[b].load)) - 1e-12;
        });
        std::vector<Warp> warps;
        std::vector<std::array<int, 2>> steps;
        for (std::size_t k : order) {
            warps.push_back(warps_[k]);
            steps.push_back(steps_[k]);
        }
        warps_ = std::move(warps);
        steps_ = std::move(steps);

        const Eigen::Index n = Eigen::Index(samples.size());
        rest_.resize(n, 3);
        values_.resize(n);
        weights_.resize(n);
        for (Eigen::Index i = 0; i < n; ++i) {
            const Sample& sample = samples[std::size_t(i)];
            rest_.row(i) << 1, sample.slew / domain.slewMax, sample.load / domain.loadMax;
            values_(i) = sample.value / picosecond;
            weights_(i) = fitWeight(values_(i));
        }
        for (const Warp& warp : warps_) {
            Eigen::VectorXd column(n);
            for (Eigen::Index i = 0; i < n; ++i) {
                const Sample& sample = samples[std::size_t(i)];
                column(i) = priorAt(prior, warp.slew * sample.slew, warp.load * sample.load) / picosecond;
            }
            columns_.push_back(column);
        }
    }

    // Lowest score, without sample left when it is not -1
    Warp best(Eigen::Index left = -1) const {
        const std::size_t k = bestIndex(left, warps_.size());
        if (k == warps_.size()) return {1, 1, std::numeric_limits<double>::infinity()};
        return {warps_[k].slew, warps_[k].load, score(columns_[k], left)};
    }

    // Best warp without each sample, searched within two steps of the best with all of them
    // to keep a fit at 66 samples cheap. A jackknife measures small moves, so the far warps
    // add little.
    std::vector<Warp> leaveOneOut() const {
        const std::size_t all = bestIndex(-1, warps_.size());
        std::vector<Warp> out;
        for (Eigen::Index left = 0; left < values_.size(); ++left) {
            const std::size_t k = all == warps_.size() ? all : bestIndex(left, all);
            if (k == warps_.size()) out.push_back({1, 1, std::numeric_limits<double>::infinity()});
            else out.push_back({warps_[k].slew, warps_[k].load, score(columns_[k], left)});
        }
        return out;
    }

private:
    // Near is a warp's index, or the size to search them all
    std::size_t bestIndex(Eigen::Index left, std::size_t near) const {
        std::size_t found = warps_.size();
        double lowest = std::numeric_limits<double>::infinity();
        for (std::size_t k = 0; k < warps_.size(); ++k) {
            if (near < warps_.size() && (std::abs(steps_[k][0] - steps_[near][0]) > kLeaveOneOutSteps ||
                                         std::abs(steps_[k][1] - steps_[near][1]) > kLeaveOneOutSteps))
                continue;
            const double score = this->score(columns_[k], left);
            if (std::isfinite(score) && (found == warps_.size() || clearlyBelow(score, lowest))) {
                found = k;
                lowest = score;
            }
        }
        return found;
    }

    void system(const Eigen::VectorXd& column, Eigen::Index left, Eigen::MatrixXd& weighted,
                Eigen::VectorXd& target) const {
        const Eigen::Index n = values_.size() - (left >= 0 ? 1 : 0);
        weighted.resize(n, 4);
        target.resize(n);
        for (Eigen::Index i = 0, k = 0; i < values_.size(); ++i) {
            if (i == left) continue;
            weighted(k, 0) = column(i);
            weighted.block(k, 1, 1, 3) = rest_.row(i);
            weighted.row(k) *= weights_(i);
            target(k) = weights_(i) * values_(i);
            ++k;
        }
    }

    // Weighted least squares of [p, 1, s, C], leave-one-out; infinite when singular
    double score(const Eigen::VectorXd& column, Eigen::Index left) const {
        Eigen::MatrixXd weighted;
        Eigen::VectorXd target;
        system(column, left, weighted, target);
        const Eigen::Index n = weighted.rows();
        if (!weighted.allFinite() || n <= 4) return std::numeric_limits<double>::infinity();
        Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(weighted);
        if (qr.rank() < 4) return std::numeric_limits<double>::infinity();
        const Eigen::VectorXd error = target - weighted * qr.solve(target);
        const Eigen::MatrixXd q = qr.householderQ() * Eigen::MatrixXd::Identity(n, 4);
        double sum = 0;
        for (Eigen::Index i = 0; i < n; ++i) {
            const double leverage = q.row(i).squaredNorm();
            if (1.0 - leverage <= 1e-9) return std::numeric_limits<double>::infinity();
            const double residual = error(i) / (1.0 - leverage);
            sum += residual * residual;
        }
        return sum;
    }

    static constexpr int kLeaveOneOutSteps = 2;
    std::vector<Warp> warps_;
    std::vector<std::array<int, 2>> steps_;   // grid steps of each warp
    std::vector<Eigen::VectorXd> columns_;
    Eigen::MatrixXd rest_;   // 1, s, C
    Eigen::VectorXd values_, weights_;
};

// The warp is searched again without each sample. The variance is calibrated on those nested
// residuals, and the spread of the processes under the other warps joins the deviation, so a
// warp from outside the grid shows as uncertainty between the samples.
void addWarpUncertainty(GaussianProcess& process, const std::vector<Sample>& samples, const Domain& domain,
                        const Trend& trend, const WarpCandidates& candidates) {
    const Eigen::Index n = Eigen::Index(samples.size());
    std::vector<std::array<double, 2>> points;
    Eigen::VectorXd valuesPs(n);
    for (Eigen::Index i = 0; i < n; ++i) {
        points.push_back(processPoint(domain, samples[std::size_t(i)].slew, samples[std::size_t(i)].load));
        valuesPs(i) = samples[std::size_t(i)].value / picosecond;
    }

    std::vector<GaussianProcess::Alternative> alternatives;
    std::vector<Eigen::MatrixXd> qs;
    double sum = 0;
    const auto warps = candidates.leaveOneOut();
    for (Eigen::Index left = 0; left < n; ++left) {
        const Warp& warp = warps[std::size_t(left)];
        if (!std::isfinite(warp.score)) {
            process.recalibrate(std::numeric_limits<double>::infinity(), {});
            return;
        }
        std::size_t a = 0;
        while (a < alternatives.size() && (alternatives[a].warp.slew != warp.slew || alternatives[a].warp.load != warp.load))
            ++a;
        if (a == alternatives.size()) {
            Trend other = trend;
            other.warp = warp;
            Eigen::MatrixXd trendMatrix(n, 4);
            for (Eigen::Index i = 0; i < n; ++i)
                trendMatrix.row(i) = other.row(domain, samples[std::size_t(i)].slew, samples[std::size_t(i)].load);
            const KrigingFit fit =
                krige(points, trendMatrix, valuesPs, samples, table::Bound{1, 0}, process.lengthU(), process.lengthV());
            if (fit.beta.size() == 0) {
                process.recalibrate(std::numeric_limits<double>::infinity(), {});
                return;
            }
            const Eigen::MatrixXd inverseTrend = fit.inverse * trendMatrix;
            qs.push_back(fit.inverse - inverseTrend * fit.gramInverse * inverseTrend.transpose());
            alternatives.push_back({warp, fit.beta, fit.alpha, 0});
        }
        ++alternatives[a].count;
        const Eigen::MatrixXd& q = qs[a];
        if (!(q(left, left) > 0)) {
            process.recalibrate(std::numeric_limits<double>::infinity(), {});
            return;
        }
        const double residual = (q.row(left) * valuesPs)(0) / q(left, left);
        sum += residual * residual * q(left, left);
    }
    process.recalibrate(sum / double(n), std::move(alternatives));
}

}  // namespace

// Domain mapping

double Domain::u(double slew) const {
    checkDomain(*this);
    checkPoint(slew, loadMin);
    return unitMap(slew, slewMin, slewMax);
}

double Domain::v(double load) const {
    checkDomain(*this);
    checkPoint(slewMin, load);
    return unitMap(load, loadMin, loadMax);
}

double Domain::slewAt(double u) const {
    checkDomain(*this);
    if (!std::isfinite(u)) throw std::invalid_argument("u is not finite");
    return unitUnmap(u, slewMin, slewMax);
}

double Domain::loadAt(double v) const {
    checkDomain(*this);
    if (!std::isfinite(v)) throw std::invalid_argument("v is not finite");
    return unitUnmap(v, loadMin, loadMax);
}

// Surrogate prediction

double Surrogate::deviation(double, double) const {
    throw std::logic_error(family() + " has no posterior deviation");
}

double Surrogate::predict(double slew, double load) const {
    checkPoint(slew, load);
    if (load <= domain_.loadMax) return inside(slew, load);
    return extendInLoad(domain_, slew, load,
                        [this](double s, double c) { return inside(s, c); });
}

// Every slew's slope in load tends to that of the fastest slew, taken over the upper half
// of the loads. The slope at loadMax, over the last fifth, decays towards it as (loadMax / load)^2.
double extendInLoad(const Domain& domain, double slew, double load,
                    const std::function<double(double, double)>& inside) {
    const double top = domain.loadMax;
    auto slope = [&](double s, double from) { return (inside(s, top) - inside(s, from)) / (top - from); };
    const double local = slope(slew, 0.8 * top);
    const double asymptote = slope(domain.slewMin, 0.5 * top);
    return inside(slew, top) + asymptote * (load - top) + (local - asymptote) * top * (1.0 - top / load);
}

// Family fitting

namespace {

// Smallest subset within a tie
SubsetFit selectSubset(const Eigen::MatrixXd& basis, const Eigen::VectorXd& valuesPs,
                       const Eigen::VectorXd& weights, const std::vector<Sample>& samples,
                       const table::Bound& share) {
    const int maxCount = std::min<int>(maxTerms, static_cast<int>(basis.rows()) - 3);
    std::vector<SubsetFit> fits;
    double lowest = std::numeric_limits<double>::infinity();
    for (const auto& terms : termSubsets(maxCount)) {
        fits.push_back(fitSubset(terms, basis, valuesPs, weights, samples, share));
        lowest = std::min(lowest, fits.back().worst);
    }
    const SubsetFit* best = nullptr;
    for (const SubsetFit& candidate : fits) {
        if (candidate.coefficients.size() == 0 || clearlyBelow(lowest, candidate.worst)) continue;
        if (!best || candidate.terms.size() < best->terms.size() ||
            (candidate.terms.size() == best->terms.size() && candidate.worst < best->worst))
            best = &candidate;
    }
    if (!best) throw std::runtime_error("polynomial fit failed for every term subset");
    return *best;
}

}  // namespace

Fit fitPolynomial(const std::vector<Sample>& samples, const Domain& domain,
                  const table::Bound& share) {
    checkSamples(samples, domain);
    const Eigen::Index n = static_cast<Eigen::Index>(samples.size());

    Eigen::MatrixXd basis(n, basisSize);
    Eigen::VectorXd valuesPs(n), weights(n);
    for (Eigen::Index i = 0; i < n; ++i) {
        const Sample& sample = samples[static_cast<std::size_t>(i)];
        for (int term = 0; term < basisSize; ++term)
            basis(i, term) = basisTerm(term, sample.slew / domain.slewMax, sample.load / domain.loadMax);
        valuesPs(i) = sample.value / picosecond;
        weights(i) = fitWeight(valuesPs(i));
    }
    const SubsetFit best = selectSubset(basis, valuesPs, weights, samples, share);

    std::vector<double> coefficients;
    for (Eigen::Index k = 0; k < best.coefficients.size(); ++k)
        coefficients.push_back(best.coefficients(k) * picosecond);

    // Redo the subset choice without each sample, because choosing on the leave-one-out
    // error makes that error optimistic.
    Fit fit;
    fit.model = std::make_unique<Polynomial>(domain, best.terms, coefficients);
    fit.worstRatio = 0;
    for (Eigen::Index left = 0; left < n; ++left) {
        double residual = std::numeric_limits<double>::infinity();
        if (n - 1 >= 4) {
            Eigen::MatrixXd restBasis(n - 1, basisSize);
            Eigen::VectorXd restValues(n - 1), restWeights(n - 1);
            std::vector<Sample> restSamples;
            for (Eigen::Index i = 0, k = 0; i < n; ++i) {
                if (i == left) continue;
                restBasis.row(k) = basis.row(i);
                restValues(k) = valuesPs(i);
                restWeights(k) = weights(i);
                restSamples.push_back(samples[static_cast<std::size_t>(i)]);
                ++k;
            }
            try {
                const SubsetFit rest = selectSubset(restBasis, restValues, restWeights, restSamples, share);
                double predicted = 0;
                for (std::size_t k = 0; k < rest.terms.size(); ++k)
                    predicted += rest.coefficients(static_cast<Eigen::Index>(k)) * basis(left, rest.terms[k]);
                residual = valuesPs(left) - predicted;
            } catch (const std::runtime_error&) {
            }
        }
        const double ratio =
            std::fabs(residual) * picosecond / share.allowed(samples[static_cast<std::size_t>(left)].value);
        fit.looResidual.push_back(residual * picosecond);
        fit.looRatio.push_back(ratio);
        fit.worstRatio = std::max(fit.worstRatio, ratio);
    }
    return fit;
}

Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share) {
    return gaussianProcess(samples, domain, share, allLengths(), Trend{});
}

Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, double lengthU, double lengthV) {
    if (!std::isfinite(lengthU) || !(lengthU > 0) || !std::isfinite(lengthV) || !(lengthV > 0))
        throw std::invalid_argument("length scales must be finite and positive");
    return gaussianProcess(samples, domain, share, {{lengthU, lengthV}}, Trend{});
}

std::vector<double> warpGrid() {
    constexpr int steps = 32;
    std::vector<double> grid;
    for (int i = 0; i <= steps; ++i) grid.push_back(0.16 * std::pow(6.25 / 0.16, double(i) / steps));
    grid[steps / 2] = 1.0;
    return grid;
}

Warp searchWarp(const std::vector<Sample>& samples, const Domain& domain, const Prior& prior) {
    checkSamples(samples, domain);
    const Warp best = WarpCandidates(samples, domain, prior).best();
    if (!std::isfinite(best.score))
        throw std::runtime_error("the prior " + prior.source + " is singular with [1, s, C] at every warp");
    return best;
}

Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, const Prior& prior) {
    checkSamples(samples, domain);
    const WarpCandidates candidates(samples, domain, prior);
    Trend trend;
    trend.prior = prior.mean;
    trend.memo = prior.memo;
    trend.source = prior.source;
    trend.warp = candidates.best();
    if (!std::isfinite(trend.warp.score))
        throw std::runtime_error("the prior " + prior.source + " is singular with [1, s, C] at every warp");

    // A warp on the edge of the grid says the anchor's shape fits no warp within it, so this
    // quantity is fitted cold until a later round finds a warp inside.
    const auto grid = warpGrid();
    const auto onEdge = [&](double factor) { return factor == grid.front() || factor == grid.back(); };
    if (prior.warped && (onEdge(trend.warp.slew) || onEdge(trend.warp.load))) {
        Fit fit = gaussianProcess(samples, domain, share, allLengths(), Trend{});
        static_cast<GaussianProcess&>(*fit.model).noteDropped(trend);
        return fit;
    }
    Fit fit = gaussianProcess(samples, domain, share, allLengths(), trend);
    addWarpUncertainty(static_cast<GaussianProcess&>(*fit.model), samples, domain, trend, candidates);
    return fit;
}

namespace {

double finiteNumber(const nlohmann::json& description, const char* key) {
    if (!description.contains(key) || !description[key].is_number())
        throw std::runtime_error(std::string("model description has no number ") + key);
    const double value = description[key].get<double>();
    if (!std::isfinite(value)) throw std::runtime_error(std::string("model description has a non-finite ") + key);
    return value;
}

std::vector<double> numbers(const nlohmann::json& description, const char* key) {
    if (!description.contains(key) || !description[key].is_array())
        throw std::runtime_error(std::string("model description has no list ") + key);
    std::vector<double> out;
    for (const auto& item : description[key]) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw std::runtime_error(std::string("model description has a non-number in ") + key);
        out.push_back(item.get<double>());
    }
    return out;
}

std::vector<std::string> names(const nlohmann::json& description, const char* key) {
    if (!description.contains(key) || !description[key].is_array())
        throw std::runtime_error(std::string("model description has no list ") + key);
    std::vector<std::string> out;
    for (const auto& item : description[key]) {
        if (!item.is_string()) throw std::runtime_error(std::string("model description has a non-name in ") + key);
        out.push_back(item.get<std::string>());
    }
    return out;
}

Eigen::VectorXd vector(const std::vector<double>& values) {
    return Eigen::Map<const Eigen::VectorXd>(values.data(), Eigen::Index(values.size()));
}

std::unique_ptr<Surrogate> readProcess(const nlohmann::json& description, const Domain& domain,
                                       const std::function<MeanFunction(const std::string&)>& priorOf) {
    if (description.value("kernel", "") != "matern_5_2" ||
        description.value("coordinates", "") != "cbrt(slew / slew_max), cbrt(load / load_max)" ||
        description.value("value_unit", "") != "ps")
        throw std::runtime_error("model description has another kernel, coordinates or unit");
    const double lengthU = finiteNumber(description, "length_u");
    const double lengthV = finiteNumber(description, "length_v");
    if (!(lengthU > 0) || !(lengthV > 0)) throw std::runtime_error("model description has a length scale not above 0");

    Trend trend;
    const auto trendNames = names(description, "trend");
    if (description.contains("prior")) {
        const auto& prior = description["prior"];
        if (!prior.is_object() || !prior.contains("source") || !prior["source"].is_string())
            throw std::runtime_error("model description has a prior without a source");
        trend.source = prior["source"].get<std::string>();
        trend.warp = {finiteNumber(prior, "k_s"), finiteNumber(prior, "k_c"), 0};
        trend.prior = priorOf(trend.source);
        if (!trend.prior) throw std::runtime_error("no mean for the prior " + trend.source);
    } else {
        trend.size = int(trendNames.size());
    }
    if (trendNames != trend.names() || (!trend.prior && trend.size != 2 && trend.size != 4 && trend.size != basisSize))
        throw std::runtime_error("model description has an unknown trend");

    const auto beta = numbers(description, "trend_coefficients");
    const auto alpha = numbers(description, "weights");
    if (beta.size() != trendNames.size()) throw std::runtime_error("model description has one trend coefficient per term missing");
    if (!description.contains("points_uv") || !description["points_uv"].is_array())
        throw std::runtime_error("model description has no list points_uv");
    std::vector<std::array<double, 2>> points;
    for (const auto& point : description["points_uv"]) {
        if (!point.is_array() || point.size() != 2 || !point[0].is_number() || !point[1].is_number())
            throw std::runtime_error("model description has a point that is not two numbers");
        points.push_back({point[0].get<double>(), point[1].get<double>()});
    }
    if (points.size() != alpha.size() || points.empty())
        throw std::runtime_error("model description has not one weight per point");
    return std::make_unique<GaussianProcess>(domain, lengthU, lengthV, std::move(points), std::move(trend),
                                             vector(beta), vector(alpha), Eigen::MatrixXd(), Eigen::MatrixXd(),
                                             Eigen::MatrixXd(), 0.0, true);
}

std::unique_ptr<Surrogate> readPolynomial(const nlohmann::json& description, const Domain& domain) {
    std::vector<int> terms;
    for (const auto& name : names(description, "terms")) {
        const auto at = std::find(termNames.begin(), termNames.end(), name);
        if (at == termNames.end()) throw std::runtime_error("model description has an unknown term " + name);
        terms.push_back(int(at - termNames.begin()));
    }
    const auto coefficients = numbers(description, "coefficients_s");
    if (coefficients.size() != terms.size() || terms.empty())
        throw std::runtime_error("model description has not one coefficient per term");
    return std::make_unique<Polynomial>(domain, std::move(terms), coefficients);
}

}  // namespace

std::unique_ptr<Surrogate> readSurrogate(const nlohmann::json& description, const Domain& domain,
                                         const std::function<MeanFunction(const std::string&)>& priorOf) {
    checkDomain(domain);
    if (!description.is_object() || !description.contains("family") || !description["family"].is_string())
        throw std::runtime_error("model description has no family");
    const auto family = description["family"].get<std::string>();
    if (family == "gaussian_process") return readProcess(description, domain, priorOf);
    if (family == "polynomial") return readPolynomial(description, domain);
    throw std::runtime_error("model description has an unknown family " + family);
}

Families fitFamilies(const std::vector<Sample>& samples, const Domain& domain, const table::Bound& share) {
    Families fits;
    fits.polynomial = fitPolynomial(samples, domain, share);
    fits.process = fitGaussianProcess(samples, domain, share);
    fits.processKept = clearlyBelow(fits.process.worstRatio, fits.polynomial.worstRatio);
    return fits;
}

Fit fitBest(const std::vector<Sample>& samples, const Domain& domain,
            const table::Bound& share) {
    Families fits = fitFamilies(samples, domain, share);
    return fits.processKept ? std::move(fits.process) : std::move(fits.polynomial);
}

double calibratedVariance(const Eigen::MatrixXd& q, const Eigen::VectorXd& values) {
    if (q.rows() != q.cols() || q.rows() != values.size() || values.size() == 0)
        throw std::invalid_argument("calibratedVariance needs a square Q and one value per row");
    const Eigen::VectorXd qy = q * values;
    double sum = 0;
    for (Eigen::Index i = 0; i < values.size(); ++i) {
        if (!(q(i, i) > 0)) throw std::invalid_argument("Q has a diagonal entry that is not positive");
        const double residual = qy(i) / q(i, i);
        sum += residual * residual * q(i, i);
    }
    return sum / double(values.size());
}

const char* indicatorName(Indicator indicator) {
    switch (indicator) {
        case Indicator::disagreement: return "disagreement";
        case Indicator::deviation: return "deviation";
        default: return "larger";
    }
}

double risk(const Families& fits, double slew, double load, const table::Bound& share, Indicator indicator) {
    const double allowed = share.allowed(fits.kept().model->predict(slew, load));
    const double deviation = 2 * fits.process.model->deviation(slew, load) / allowed;
    if (indicator == Indicator::deviation) return deviation;
    if (!fits.polynomial.model) throw std::logic_error("the disagreement needs both families fitted");
    const double disagreement =
        std::fabs(fits.polynomial.model->predict(slew, load) - fits.process.model->predict(slew, load)) / allowed;
    return indicator == Indicator::disagreement ? disagreement : std::max(disagreement, deviation);
}

}  // namespace adapt::model
