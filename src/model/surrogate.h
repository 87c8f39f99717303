#pragma once

#include <Eigen/Dense>
#include <functional>
#include <memory>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "table/table.h"

namespace adapt::model {

// The sampled domain in slew and load (SI). Samples and proof points are placed
// in u = ln slew and v = ln load, each scaled to [0, 1] over this domain.
struct Domain {
    double slewMin = 0, slewMax = 0, loadMin = 0, loadMax = 0;

    double u(double slew) const;
    double v(double load) const;
    double slewAt(double u) const;
    double loadAt(double v) const;
};

struct Sample {
    double slew = 0;
    double load = 0;
    double value = 0;
};

class Surrogate {
public:
    virtual ~Surrogate() = default;
    // Prediction anywhere in slew inside the domain, and at any load: loads beyond
    // loadMax go through extendInLoad.
    double predict(double slew, double load) const;
    virtual std::string family() const = 0;
    virtual nlohmann::json describe() const = 0;
    // Posterior standard deviation inside the domain (seconds); the Gaussian
    // process has one, the polynomial throws.
    virtual double deviation(double slew, double load) const;

protected:
    explicit Surrogate(const Domain& domain) : domain_(domain) {}
    virtual double inside(double slew, double load) const = 0;
    Domain domain_;
};

// The large-load term both families share: beyond loadMax a prediction
// continues from loadMax with its slope in load, which decays towards the slope
// of the fastest slew.
double extendInLoad(const Domain& domain, double slew, double load,
                    const std::function<double(double, double)>& inside);

struct Fit {
    std::unique_ptr<Surrogate> model;
    std::vector<double> looResidual;   // per sample, value units
    std::vector<double> looRatio;      // per sample, residual over the share bound
    double worstRatio = 0;             // largest looRatio
};

// Weighted least squares on at most six terms of {1, s, sqrt s} x {1, C, sqrt C},
// weights 1 / max(5% of the value, 2 ps); terms chosen by leave-one-out.
Fit fitPolynomial(const std::vector<Sample>& samples, const Domain& domain,
                  const table::Bound& share);

// Gaussian process with a Matern 5/2 kernel in (cbrt(slew / slewMax),
// cbrt(load / loadMax)) and a trend that grows with the samples from [1, C] to
// the tensor basis of the polynomial family.
Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share);

// The same at fixed length scales in u and v, for studies and tests.
Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, double lengthU, double lengthV);

// The families fitted to one quantity and the one that is kept. fitFamilies
// fits both and keeps the lower worst leave-one-out ratio, the polynomial on a
// tie; the job fits the process alone and keeps it.
struct Families {
    Fit polynomial;
    Fit process;
    bool processKept = false;
    const Fit& kept() const { return processKept ? process : polynomial; }
};
Families fitFamilies(const std::vector<Sample>& samples, const Domain& domain, const table::Bound& share);

// The kept family of fitFamilies.
Fit fitBest(const std::vector<Sample>& samples, const Domain& domain,
            const table::Bound& share);

// The process variance calibrated from leave-one-out: the mean over samples of
// e_i^2 Q_ii, where e_i = (Q y)_i / Q_ii is the leave-one-out residual and Q
// the top-left block of the inverse kriging matrix. Throws on a Q_ii that is
// not positive.
double calibratedVariance(const Eigen::MatrixXd& q, const Eigen::VectorXd& values);

// Where sampling looks next: the difference between the two families, twice
// the process's posterior standard deviation, or the larger of the two.
enum class Indicator { disagreement, deviation, larger };
const char* indicatorName(Indicator indicator);

// The risk at a point inside the domain: the indicator over the share of the
// kept family's prediction. The disagreement needs both families.
double risk(const Families& fits, double slew, double load, const table::Bound& share, Indicator indicator);

}  // namespace adapt::model
