#pragma once

#include <Eigen/Dense>
#include <array>
#include <functional>
#include <map>
#include <memory>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "table/table.h"

namespace adapt::model {

// Log coordinates on [0, 1]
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
    // Beyond loadMax via extendInLoad
    double predict(double slew, double load) const;
    virtual std::string family() const = 0;
    virtual nlohmann::json describe() const = 0;
    // In seconds, polynomial throws
    virtual double deviation(double slew, double load) const;

protected:
    explicit Surrogate(const Domain& domain) : domain_(domain) {}
    virtual double inside(double slew, double load) const = 0;
    Domain domain_;
};

// Mean of an earlier fit, in seconds at (slew, load)
using MeanFunction = std::function<double(double, double)>;

// A prior enters the process trend as [p(k_s s, k_c C), 1, s, C].
struct Prior {
    MeanFunction mean;
    std::string source;   // written with the model
    bool warped = true;   // false keeps k_s = k_c = 1
    // Values at (slew, load) already asked for; copies share it, so one thread a prior
    std::shared_ptr<std::map<std::array<double, 2>, double>> memo =
        std::make_shared<std::map<std::array<double, 2>, double>>();
};

// Log grid from 0.16 to 6.25, 1 in the middle
std::vector<double> warpGrid();

struct Warp {
    double slew = 1, load = 1;
    double score = 0;   // sum of squared weighted leave-one-out residuals
};

// Least squares of the prior trend at the samples; ties keep the warp nearest 1.
Warp searchWarp(const std::vector<Sample>& samples, const Domain& domain, const Prior& prior);

// Large-load extension, both families
double extendInLoad(const Domain& domain, double slew, double load,
                    const std::function<double(double, double)>& inside);

struct Fit {
    std::unique_ptr<Surrogate> model;
    std::vector<double> looResidual;   // per sample, value units
    std::vector<double> looRatio;      // residual over share bound
    double worstRatio = 0;             // largest looRatio
};

// Up to six tensor terms
Fit fitPolynomial(const std::vector<Sample>& samples, const Domain& domain,
                  const table::Bound& share);

// Matern 5/2 in cube roots
Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share);

// Fixed length scales, for tests
Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, double lengthU, double lengthV);

// Prior in the trend, warp searched
Fit fitGaussianProcess(const std::vector<Sample>& samples, const Domain& domain,
                       const table::Bound& share, const Prior& prior);

// Mean only, from describe(); priorOf gives the mean a prior source names.
std::unique_ptr<Surrogate> readSurrogate(const nlohmann::json& description, const Domain& domain,
                                         const std::function<MeanFunction(const std::string&)>& priorOf);

// fitFamilies keeps the lower worst leave-one-out ratio and the polynomial on a tie.
struct Families {
    Fit polynomial;
    Fit process;
    bool processKept = false;
    const Fit& kept() const { return processKept ? process : polynomial; }
};
Families fitFamilies(const std::vector<Sample>& samples, const Domain& domain, const table::Bound& share);

Fit fitBest(const std::vector<Sample>& samples, const Domain& domain,
            const table::Bound& share);

// Leave-one-out variance from Q
double calibratedVariance(const Eigen::MatrixXd& q, const Eigen::VectorXd& values);

// Where sampling looks next
enum class Indicator { disagreement, deviation, larger };
const char* indicatorName(Indicator indicator);

// Indicator over the allowed share
double risk(const Families& fits, double slew, double load, const table::Bound& share, Indicator indicator);

}  // namespace adapt::model
