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

class GaussianProcess : public Surrogate {
public:
    GaussianProcess(const Domain& domain, double lengthU, double lengthV,
                    std::vector<std::array<double, 2>> points, Eigen::VectorXd beta,
                    Eigen::VectorXd alpha, Eigen::MatrixXd inverse, Eigen::MatrixXd trend,
                    Eigen::MatrixXd gramInverse, double variance)
        : Surrogate(domain), lengthU_(lengthU), lengthV_(lengthV), points_(std::move(points)),
          beta_(std::move(beta)), alpha_(std::move(alpha)), inverse_(std::move(inverse)),
          trend_(std::move(trend)), gramInverse_(std::move(gramInverse)), variance_(variance) {}

    std::string family() const override { return "gaussian_process"; }

    nlohmann::json describe() const override {
        std::vector<double> beta(beta_.data(), beta_.data() + beta_.size());
        std::vector<double> alpha(alpha_.data(), alpha_.data() + alpha_.size());
        nlohmann::json points = nlohmann::json::array();
        for (const auto& point : points_)
            points.push_back({point[0], point[1]});
        const std::vector<const char*> trendNames =
            beta_.size() == basisSize ? std::vector<const char*>(termNames.begin(), termNames.end())
                                      : std::vector<const char*>{"1", "C", "s", "s*C"};
        return {{"family", family()},
                {"value_unit", "ps"},
                {"kernel", "matern_5_2"},
                {"coordinates", "cbrt(slew / slew_max), cbrt(load / load_max)"},
                {"length_u", lengthU_},
                {"length_v", lengthV_},
                {"nugget", relativeNugget},
                {"trend", std::vector<const char*>(trendNames.begin(), trendNames.begin() + beta_.size())},
                {"trend_coefficients", beta},
                {"points_uv", points},
                {"weights", alpha},
                {"variance_ps2", variance_}};
    }

    // Universal kriging variance
    double deviation(double slew, double load) const override {
        const auto point = processPoint(domain_, slew, load);
        const Eigen::Index n = Eigen::Index(points_.size());
        Eigen::VectorXd k(n);
        for (Eigen::Index i = 0; i < n; ++i)
            k(i) = kernel(point[0] - points_[std::size_t(i)][0], point[1] - points_[std::size_t(i)][1], lengthU_,
                          lengthV_);
        const Eigen::VectorXd inverseK = inverse_ * k;
        const Eigen::VectorXd w =
            trendRow(int(beta_.size()), slew / domain_.slewMax, load / domain_.loadMax) - trend_.transpose() * inverseK;
        const double share = 1.0 - k.dot(inverseK) + w.dot(gramInverse_ * w);
        return std::sqrt(variance_ * std::max(share, 0.0)) * picosecond;
    }

protected:
    double inside(double slew, double load) const override {
        const auto point = processPoint(domain_, slew, load);
        const double u = point[0], v = point[1];
        double sum = trendRow(static_cast<int>(beta_.size()), slew / domain_.slewMax,
                              load / domain_.loadMax).dot(beta_);
        for (std::size_t i = 0; i < points_.size(); ++i)
            sum += alpha_(static_cast<Eigen::Index>(i)) *
                   kernel(u - points_[i][0], v - points_[i][1], lengthU_, lengthV_);
        return sum * picosecond;
    }

private:
    double lengthU_, lengthV_;
    std::vector<std::array<double, 2>> points_;
    Eigen::VectorXd beta_;   // in ps
    Eigen::VectorXd alpha_;  // in ps
    Eigen::MatrixXd inverse_, trend_, gramInverse_;
    double variance_;        // in ps^2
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
                    const table::Bound& share, const std::vector<std::array<double, 2>>& lengths) {
    checkSamples(samples, domain);
    const std::size_t n = samples.size();
    const int trendCount = trendSize(n);

    std::vector<std::array<double, 2>> points;
    Eigen::MatrixXd trend(static_cast<Eigen::Index>(n), trendCount);
    Eigen::VectorXd valuesPs(static_cast<Eigen::Index>(n));
    for (std::size_t i = 0; i < n; ++i) {
        const Sample& sample = samples[i];
        points.push_back(processPoint(domain, sample.slew, sample.load));
        trend.row(static_cast<Eigen::Index>(i)) =
            trendRow(trendCount, sample.slew / domain.slewMax, sample.load / domain.loadMax);
        valuesPs(static_cast<Eigen::Index>(i)) = sample.value / picosecond;
    }

    KrigingFit best;
    for (const auto& length : lengths) {
        KrigingFit candidate = krige(points, trend, valuesPs, samples, share, length[0], length[1]);
        if (candidate.beta.size() == 0) continue;
        if (best.beta.size() == 0 || clearlyBelow(candidate.worst, best.worst))
            best = std::move(candidate);
    }
    if (best.beta.size() == 0)
        throw std::runtime_error("Gaussian process fit failed at every length scale");

    Fit fit;
    fit.model = std::make_unique<GaussianProcess>(domain, best.lengthU, best.lengthV, points, best.beta,
                                                  best.alpha, best.inverse, trend, best.gramInverse,
                                                  best.variance);
    for (double residual : best.residual)
        fit.looResidual.push_back(residual * picosecond);
    fit.looRatio = best.ratio;
    fit.worstRatio = best.worst;
    return fit;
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
    std::vector<std::array<double, 2>> lengths;
    for (double lengthU : lengthGrid)
        for (double lengthV : lengthGrid)
            lengths.push_back({lengthU, lengthV});
    return gaussianProcess(samples, domain, share, lengths);
}

Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, double lengthU, double lengthV) {
    if (!std::isfinite(lengthU) || !(lengthU > 0) || !std::isfinite(lengthV) || !(lengthV > 0))
        throw std::invalid_argument("length scales must be finite and positive");
    return gaussianProcess(samples, domain, share, {{lengthU, lengthV}});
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
