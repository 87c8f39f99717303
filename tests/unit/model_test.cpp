#include "model/surrogate.h"

#include <gtest/gtest.h>

#include <Eigen/Dense>
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using adapt::model::Domain;
using adapt::model::extendInLoad;
using adapt::model::Fit;
using adapt::model::fitBest;
using adapt::model::fitGaussianProcess;
using adapt::model::fitPolynomial;
using adapt::model::Sample;
using adapt::table::Bound;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const Domain domain{10 * ps, 1500 * ps, 0.5 * fF, 77 * fF};
const Bound share{0.04, 1.6e-12};
const Bound written{0.05, 2e-12};

using Function = std::function<double(double, double)>;

double normalisedSlew(double slew) { return slew / domain.slewMax; }
double normalisedLoad(double load) { return load / domain.loadMax; }

// evenly spaced in (u, v)
std::vector<Sample> lattice(const Function& f, int n) {
    std::vector<Sample> samples;
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < n; ++j) {
            const double slew = domain.slewAt(static_cast<double>(i) / (n - 1));
            const double load = domain.loadAt(static_cast<double>(j) / (n - 1));
            samples.push_back({slew, load, f(slew, load)});
        }
    return samples;
}

double threeTerms(double slew, double load) {
    return 20 * ps + 300 * ps * normalisedSlew(slew) + 900 * ps * normalisedLoad(load);
}

// off-lattice (u, v) points
const std::vector<std::array<double, 2>> offLattice{
    {0.31, 0.17}, {0.62, 0.43}, {0.87, 0.91}, {0.13, 0.78}, {0.96, 0.58}};

// basis terms by name
double termValue(const std::string& name, double s, double c) {
    const std::map<std::string, std::function<double()>> terms{
        {"1", [] { return 1.0; }},
        {"C", [&] { return c; }},
        {"sqrt(C)", [&] { return std::sqrt(c); }},
        {"s", [&] { return s; }},
        {"s*C", [&] { return s * c; }},
        {"s*sqrt(C)", [&] { return s * std::sqrt(c); }},
        {"sqrt(s)", [&] { return std::sqrt(s); }},
        {"sqrt(s)*C", [&] { return std::sqrt(s) * c; }},
        {"sqrt(s)*sqrt(C)", [&] { return std::sqrt(s * c); }}};
    return terms.at(name)();
}

}  // namespace

// Domain mapping

TEST(ModelDomain, MapsCornersAndRoundTrips) {
    EXPECT_DOUBLE_EQ(domain.u(domain.slewMin), 0.0);
    EXPECT_DOUBLE_EQ(domain.u(domain.slewMax), 1.0);
    EXPECT_DOUBLE_EQ(domain.v(domain.loadMin), 0.0);
    EXPECT_DOUBLE_EQ(domain.v(domain.loadMax), 1.0);
    EXPECT_NEAR(domain.u(std::sqrt(domain.slewMin * domain.slewMax)), 0.5, 1e-12);
    EXPECT_NEAR(domain.v(std::sqrt(domain.loadMin * domain.loadMax)), 0.5, 1e-12);

    for (double t : {0.0, 0.23, 0.85, 1.0, 1.4}) {
        EXPECT_NEAR(domain.u(domain.slewAt(t)), t, 1e-12);
        EXPECT_NEAR(domain.v(domain.loadAt(t)), t, 1e-12);
    }
    for (double slew : {10 * ps, 37 * ps, 1500 * ps})
        EXPECT_NEAR(domain.slewAt(domain.u(slew)), slew, 1e-12 * slew);
    for (double load : {0.5 * fF, 3.3 * fF, 77 * fF, 118.6 * fF})
        EXPECT_NEAR(domain.loadAt(domain.v(load)), load, 1e-12 * load);
}

TEST(ModelDomain, RejectsBadDomainAndPoints) {
    const Domain reversed{1500 * ps, 10 * ps, 0.5 * fF, 77 * fF};
    const Domain empty{10 * ps, 1500 * ps, 77 * fF, 77 * fF};
    const Domain zero{0, 1500 * ps, 0.5 * fF, 77 * fF};
    EXPECT_THROW(reversed.u(100 * ps), std::invalid_argument);
    EXPECT_THROW(empty.v(1 * fF), std::invalid_argument);
    EXPECT_THROW(zero.slewAt(0.5), std::invalid_argument);

    EXPECT_THROW(domain.u(0), std::invalid_argument);
    EXPECT_THROW(domain.u(-1 * ps), std::invalid_argument);
    EXPECT_THROW(domain.v(std::nan("")), std::invalid_argument);
    EXPECT_THROW(domain.loadAt(std::numeric_limits<double>::infinity()), std::invalid_argument);
}

// Load extension

TEST(ModelExtendInLoad, ReproducesLoadLinearFunction) {
    // same load slope at every slew
    const Function linear = [](double slew, double load) { return 40 * ps + 0.2 * slew + 9e3 * load; };
    for (double slew : {10 * ps, 150 * ps, 1500 * ps})
        for (double load : {77.5 * fF, 118.6 * fF, 400 * fF, 5000 * fF}) {
            const double expected = linear(slew, load);
            EXPECT_NEAR(extendInLoad(domain, slew, load, linear), expected, 1e-9 * expected);
        }
}

TEST(ModelExtendInLoad, KeepsFlatFunctionFlat) {
    const Function flat = [](double slew, double) { return 25 * ps + 0.1 * slew; };
    for (double slew : {10 * ps, 200 * ps, 1500 * ps})
        for (double load : {78 * fF, 118.6 * fF, 1000 * fF})
            EXPECT_DOUBLE_EQ(extendInLoad(domain, slew, load, flat), flat(slew, 0));
}

TEST(ModelExtendInLoad, SlopeDecaysTowardsFastestSlew) {
    // slope 4.02 ps/fF at 10 ps, 5.02 ps/fF at 510 ps, f(510 ps, 77 fF) = 661.54 ps
    // 661.54 + 4.02 (C - 77) + 1.00 * 77 (1 - 77 / C), in ps and fF:
    //   154 fF: 661.54 + 309.54 + 38.5 = 1009.58 ps
    //   770 fF: 661.54 + 2785.86 + 69.3 = 3516.70 ps
    // straight on: 1048.08 and 4140.40 ps
    const Function sloped = [](double slew, double load) {
        return 20 * ps + 0.5 * slew + (4000 + 2e12 * slew) * load;
    };
    EXPECT_NEAR(extendInLoad(domain, 510 * ps, 154 * fF, sloped), 1009.58 * ps, 1e-5 * ps);
    EXPECT_NEAR(extendInLoad(domain, 510 * ps, 770 * fF, sloped), 3516.70 * ps, 1e-5 * ps);

    // fastest slew stays straight
    for (double load : {154 * fF, 770 * fF})
        EXPECT_NEAR(extendInLoad(domain, 10 * ps, load, sloped), sloped(10 * ps, load), 1e-9 * sloped(10 * ps, load));

    // slope 5.02 ps/fF at loadMax, 4.02 + 1.00 / 100^2 at 100 loadMax
    const double step = 1e-6 * domain.loadMax;
    const double start = (extendInLoad(domain, 510 * ps, domain.loadMax + step, sloped) -
                          sloped(510 * ps, domain.loadMax)) / step;
    EXPECT_NEAR(start, 5020, 1e-2);
    const double far = (extendInLoad(domain, 510 * ps, 100 * domain.loadMax + step, sloped) -
                        extendInLoad(domain, 510 * ps, 100 * domain.loadMax, sloped)) / step;
    EXPECT_NEAR(far, 4020 + 1000 / (100.0 * 100.0), 1e-2);
}

TEST(ModelExtendInLoad, TakesSecantsOverLastFifthAndUpperHalf) {
    // k C^2 = 592.9 ps at 77 fF, secants 1.8 k 77 fF = 13.86 ps/fF over the
    // last fifth and 1.5 k 77 fF = 11.55 ps/fF over the upper half
    //   154 fF: 622.9 + 11.55 * 77 + 2.31 * 77 * 0.5 = 1601.185 ps
    //   80 fF: 622.9 + 11.55 * 3 + 2.31 * 77 * 0.0375 = 664.220125 ps
    const Function quadratic = [](double, double load) { return 30 * ps + 1e17 * load * load; };
    for (double slew : {10 * ps, 50 * ps}) {
        EXPECT_NEAR(extendInLoad(domain, slew, 154 * fF, quadratic), 1601.185 * ps, 1e-5 * ps);
        EXPECT_NEAR(extendInLoad(domain, slew, 80 * fF, quadratic), 664.220125 * ps, 1e-5 * ps);
    }
}

TEST(ModelExtendInLoad, PredictGoesThroughItBeyondLoadMax) {
    const Function curved = [](double slew, double load) {
        return 30 * ps + 200 * ps * std::sqrt(normalisedSlew(slew)) +
               500 * ps * normalisedLoad(load) + 60 * ps * std::sqrt(normalisedLoad(load));
    };
    const Fit fit = fitPolynomial(lattice(curved, 3), domain, share);
    const auto& model = *fit.model;
    const Function inside = [&](double slew, double load) { return model.predict(slew, load); };

    for (double slew : {10 * ps, 300 * ps}) {
        const double atMax = model.predict(slew, domain.loadMax);
        const double justPast = model.predict(slew, domain.loadMax * (1 + 1e-9));
        EXPECT_NEAR(justPast, atMax, 1e-9 * atMax);
        for (double load : {90 * fF, 118.6 * fF}) {
            const double beyond = model.predict(slew, load);
            EXPECT_DOUBLE_EQ(beyond, extendInLoad(domain, slew, load, inside));
            EXPECT_GT(beyond, atMax + 100 * ps * (load - domain.loadMax) / domain.loadMax);
        }
    }
}

// Polynomial fit

TEST(ModelPolynomial, RecoversBasisSubsetFromLattice) {
    const Fit fit = fitPolynomial(lattice(threeTerms, 3), domain, share);
    EXPECT_EQ(fit.model->family(), "polynomial");
    EXPECT_LT(fit.worstRatio, 1e-6);
    ASSERT_EQ(fit.looRatio.size(), 9u);
    ASSERT_EQ(fit.looResidual.size(), 9u);

    auto terms = fit.model->describe().at("terms").get<std::vector<std::string>>();
    std::sort(terms.begin(), terms.end());
    EXPECT_EQ(terms, (std::vector<std::string>{"1", "C", "s"}));

    for (const auto& point : offLattice) {
        const double slew = domain.slewAt(point[0]);
        const double load = domain.loadAt(point[1]);
        const double expected = threeTerms(slew, load);
        EXPECT_NEAR(fit.model->predict(slew, load), expected, 1e-6 * expected);
    }
}

TEST(ModelPolynomial, PrefersFewerTermsOnTie) {
    // supersets fit equally well
    const Function twoTerms = [](double, double load) { return 35 * ps + 700 * ps * normalisedLoad(load); };
    const Fit two = fitPolynomial(lattice(twoTerms, 3), domain, share);
    EXPECT_EQ(two.model->describe().at("terms").size(), 2u);
    EXPECT_LT(two.worstRatio, 1e-6);

    const Function constant = [](double, double) { return 80 * ps; };
    const Fit one = fitPolynomial(lattice(constant, 4), domain, share);
    EXPECT_EQ(one.model->describe().at("terms"), nlohmann::json::array({"1"}));
}

TEST(ModelPolynomial, TermCountFollowsSampleCount) {
    const Function sixTerms = [](double slew, double load) {
        const double s = normalisedSlew(slew);
        const double c = normalisedLoad(load);
        return 15 * ps + 400 * ps * c + 90 * ps * std::sqrt(s) + 250 * ps * s +
               120 * ps * s * c + 70 * ps * std::sqrt(s * c);
    };

    // Nine samples fit six terms exactly, but each refit on eight allows only five,
    // so the leave-one-out error is large.
    std::vector<Sample> samples = lattice(sixTerms, 3);
    const Fit nine = fitPolynomial(samples, domain, share);
    EXPECT_EQ(nine.model->describe().at("terms").size(), 6u);
    for (const auto& point : offLattice) {
        const double slew = domain.slewAt(point[0]);
        const double load = domain.loadAt(point[1]);
        EXPECT_NEAR(nine.model->predict(slew, load), sixTerms(slew, load), 1e-6 * sixTerms(slew, load));
    }
    EXPECT_GT(nine.worstRatio, 1.0);

    samples.pop_back();
    const Fit eight = fitPolynomial(samples, domain, share);
    EXPECT_LE(eight.model->describe().at("terms").size(), 5u);

    // Four samples allow one term, and the three left in a refit are too few.
    samples.resize(4);
    const Fit four = fitPolynomial(samples, domain, share);
    EXPECT_EQ(four.model->describe().at("terms").size(), 1u);
    for (double ratio : four.looRatio) EXPECT_TRUE(std::isinf(ratio));
    EXPECT_TRUE(std::isinf(four.worstRatio));

    // at most six terms
    const Function nineTerms = [](double slew, double load) {
        const double s = normalisedSlew(slew);
        const double c = normalisedLoad(load);
        double sum = 0;
        for (const char* name : {"1", "C", "sqrt(C)", "s", "s*C", "s*sqrt(C)", "sqrt(s)", "sqrt(s)*C", "sqrt(s)*sqrt(C)"})
            sum += 100 * ps * termValue(name, s, c);
        return sum;
    };
    EXPECT_LE(fitPolynomial(lattice(nineTerms, 4), domain, share).model->describe().at("terms").size(), 6u);
}

TEST(ModelPolynomial, LeaveOneOutReselectsTermsWithoutEachSample) {
    const Function curved = [](double slew, double load) {
        const double s = normalisedSlew(slew);
        const double c = normalisedLoad(load);
        return 25 * ps + 600 * ps * c + 150 * ps * std::sqrt(s) + 40 * ps * std::sin(6 * s + 3 * c);
    };
    const std::vector<Sample> samples = lattice(curved, 4);
    const Fit fit = fitPolynomial(samples, domain, share);
    const auto terms = fit.model->describe().at("terms");

    // full refit without sample k
    int reselected = 0;
    for (std::size_t k = 0; k < samples.size(); ++k) {
        std::vector<Sample> rest = samples;
        rest.erase(rest.begin() + static_cast<std::ptrdiff_t>(k));
        const Fit without = fitPolynomial(rest, domain, share);
        if (without.model->describe().at("terms") != terms) ++reselected;

        const double predicted = without.model->predict(samples[k].slew, samples[k].load);
        EXPECT_NEAR(fit.looResidual[k], samples[k].value - predicted, 1e-9 * samples[k].value) << "sample " << k;
        EXPECT_NEAR(fit.looRatio[k], std::fabs(fit.looResidual[k]) / share.allowed(samples[k].value), 1e-9);
    }
    EXPECT_DOUBLE_EQ(fit.worstRatio, *std::max_element(fit.looRatio.begin(), fit.looRatio.end()));

    // some refits reselect terms
    std::printf("%d of %zu refits choose other terms\n", reselected, samples.size());
    EXPECT_GT(reselected, 0);
}

TEST(ModelPolynomial, WorstRatioIsLargestInEitherOrder) {
    const Function curved = [](double slew, double load) {
        return 30 * ps + 500 * ps * normalisedLoad(load) + 80 * ps * std::cos(5 * domain.u(slew));
    };
    std::vector<Sample> samples = lattice(curved, 4);
    const Fit forward = fitPolynomial(samples, domain, share);
    std::reverse(samples.begin(), samples.end());
    const Fit backward = fitPolynomial(samples, domain, share);

    EXPECT_GT(forward.worstRatio, 0.0);
    EXPECT_DOUBLE_EQ(forward.worstRatio, *std::max_element(forward.looRatio.begin(), forward.looRatio.end()));
    EXPECT_DOUBLE_EQ(backward.worstRatio, *std::max_element(backward.looRatio.begin(), backward.looRatio.end()));
    EXPECT_NEAR(forward.worstRatio, backward.worstRatio, 1e-9 * forward.worstRatio);
    for (std::size_t i = 0; i < samples.size(); ++i)
        EXPECT_NEAR(forward.looRatio[i], backward.looRatio[samples.size() - 1 - i], 1e-9);
}

// Bad inputs

TEST(ModelFitInputs, RejectFewSamplesAndBadValues) {
    std::vector<Sample> samples = lattice(threeTerms, 3);
    samples.resize(4);
    EXPECT_NO_THROW(fitPolynomial(samples, domain, share));
    EXPECT_NO_THROW(fitGaussianProcess(samples, domain, share));

    samples.resize(3);
    EXPECT_THROW(fitPolynomial(samples, domain, share), std::invalid_argument);
    EXPECT_THROW(fitGaussianProcess(samples, domain, share), std::invalid_argument);
    EXPECT_THROW(fitBest(samples, domain, share), std::invalid_argument);
    EXPECT_THROW(fitBest({}, domain, share), std::invalid_argument);

    const std::vector<Sample> good = lattice(threeTerms, 3);
    auto broken = [&](const std::function<void(Sample&)>& change) {
        std::vector<Sample> copy = good;
        change(copy[4]);
        return copy;
    };
    for (const auto& bad : {broken([](Sample& s) { s.value = std::nan(""); }),
                            broken([](Sample& s) { s.value = std::numeric_limits<double>::infinity(); }),
                            broken([](Sample& s) { s.slew = 0; }),
                            broken([](Sample& s) { s.load = -1 * fF; })}) {
        EXPECT_THROW(fitPolynomial(bad, domain, share), std::invalid_argument);
        EXPECT_THROW(fitGaussianProcess(bad, domain, share), std::invalid_argument);
        EXPECT_THROW(fitBest(bad, domain, share), std::invalid_argument);
    }

    const Domain reversed{domain.slewMax, domain.slewMin, domain.loadMin, domain.loadMax};
    EXPECT_THROW(fitPolynomial(good, reversed, share), std::invalid_argument);
    EXPECT_THROW(fitGaussianProcess(good, reversed, share), std::invalid_argument);
    EXPECT_THROW(fitGaussianProcess(good, domain, share, 0.0, 0.3), std::invalid_argument);

    const Fit fit = fitPolynomial(good, domain, share);
    EXPECT_THROW(fit.model->predict(0, 1 * fF), std::invalid_argument);
    EXPECT_THROW(fit.model->predict(100 * ps, std::nan("")), std::invalid_argument);
}

// Gaussian process

namespace {

// all four corners differ
double smooth(double slew, double load) {
    const double s = normalisedSlew(slew);
    const double c = normalisedLoad(load);
    return 30 * ps + 250 * ps * std::sqrt(s) + 800 * ps * c + 150 * ps * s * c +
           20 * ps * std::sin(3 * domain.u(slew));
}

}  // namespace

TEST(ModelGaussianProcess, InterpolatesSamplesAndFollowsSmoothFunction) {
    const std::vector<Sample> samples = lattice(smooth, 5);
    const Fit fit = fitGaussianProcess(samples, domain, share);
    EXPECT_EQ(fit.model->family(), "gaussian_process");

    // sample miss: nugget * weight
    const auto description = fit.model->describe();
    const double nugget = description.at("nugget").get<double>();
    const auto weights = description.at("weights").get<std::vector<double>>();
    ASSERT_EQ(weights.size(), samples.size());
    double worstMiss = 0;
    for (std::size_t i = 0; i < samples.size(); ++i) {
        const double predicted = fit.model->predict(samples[i].slew, samples[i].load);
        EXPECT_NEAR(predicted, samples[i].value - nugget * weights[i] * ps, 1e-9 * samples[i].value);
        worstMiss = std::max(worstMiss, std::fabs(predicted - samples[i].value) / share.allowed(samples[i].value));
    }

    std::printf("worst sample miss %.4f%% of the share bound\n", 100 * worstMiss);
    EXPECT_LT(worstMiss, 1e-3);

    for (const auto& point : offLattice) {
        const double slew = domain.slewAt(point[0]);
        const double load = domain.loadAt(point[1]);
        EXPECT_LT(share.ratio(fit.model->predict(slew, load), smooth(slew, load)), 0.5)
            << "u " << point[0] << " v " << point[1];
    }
}

TEST(ModelGaussianProcess, SaneLeaveOneOutOnSmoothFunction) {
    const std::vector<Sample> samples = lattice(smooth, 5);
    const Fit fit = fitGaussianProcess(samples, domain, share);
    ASSERT_EQ(fit.looResidual.size(), samples.size());
    ASSERT_EQ(fit.looRatio.size(), samples.size());
    for (std::size_t i = 0; i < samples.size(); ++i) {
        EXPECT_TRUE(std::isfinite(fit.looResidual[i]));
        EXPECT_NEAR(fit.looRatio[i], std::fabs(fit.looResidual[i]) / share.allowed(samples[i].value), 1e-9);
    }
    EXPECT_DOUBLE_EQ(fit.worstRatio, *std::max_element(fit.looRatio.begin(), fit.looRatio.end()));
    EXPECT_GT(fit.worstRatio, 0.0);
    EXPECT_LT(fit.worstRatio, 1.0);
}

TEST(ModelGaussianProcess, LeaveOneOutMatchesRefit) {
    // Each refit keeps its set's trend: 6 and 5 samples give 2 terms, 10 and 9
    // give 4, 14 and 13 give 9.
    std::vector<Sample> six = lattice(smooth, 3);
    six.resize(6);
    std::vector<Sample> ten = lattice(smooth, 3);
    ten.push_back({domain.slewAt(0.3), domain.loadAt(0.7), smooth(domain.slewAt(0.3), domain.loadAt(0.7))});
    std::vector<Sample> fourteen = lattice(smooth, 4);
    fourteen.resize(14);

    for (const auto& set : {six, ten, fourteen}) {
        const Fit fit = fitGaussianProcess(set, domain, share, 0.45, 0.3);
        for (std::size_t k = 0; k < set.size(); ++k) {
            std::vector<Sample> rest = set;
            rest.erase(rest.begin() + static_cast<std::ptrdiff_t>(k));
            const Fit without = fitGaussianProcess(rest, domain, share, 0.45, 0.3);
            const double predicted = without.model->predict(set[k].slew, set[k].load);
            EXPECT_NEAR(fit.looResidual[k], set[k].value - predicted, 1e-3 * ps)
                << set.size() << " samples, sample " << k;
        }
    }
}

TEST(ModelGaussianProcess, TrendGrowsAtEightAndThirteenSamples) {
    const std::vector<Sample> all = lattice(smooth, 4);
    auto trend = [&](std::size_t count) {
        const std::vector<Sample> samples(all.begin(), all.begin() + static_cast<std::ptrdiff_t>(count));
        return fitGaussianProcess(samples, domain, share).model->describe().at("trend");
    };
    EXPECT_EQ(trend(7), nlohmann::json::array({"1", "C"}));
    EXPECT_EQ(trend(8), nlohmann::json::array({"1", "C", "s", "s*C"}));
    EXPECT_EQ(trend(12).size(), 4u);
    EXPECT_EQ(trend(13), nlohmann::json::array({"1", "C", "sqrt(C)", "s", "s*C", "s*sqrt(C)", "sqrt(s)",
                                                 "sqrt(s)*C", "sqrt(s)*sqrt(C)"}));
}

namespace {

// r in length scales
double matern52(double r) {
    const double a = std::sqrt(5.0) * r;
    return (1 + a + a * a / 3) * std::exp(-a);
}

// process rebuilt from describe()
double replay(const nlohmann::json& description, double slew, double load) {
    const double s = normalisedSlew(slew);
    const double c = normalisedLoad(load);
    const auto names = description.at("trend").get<std::vector<std::string>>();
    const auto beta = description.at("trend_coefficients").get<std::vector<double>>();
    const auto points = description.at("points_uv").get<std::vector<std::array<double, 2>>>();
    const auto alpha = description.at("weights").get<std::vector<double>>();
    const double lengthU = description.at("length_u").get<double>();
    const double lengthV = description.at("length_v").get<double>();

    double sum = 0;
    for (std::size_t k = 0; k < names.size(); ++k) sum += beta[k] * termValue(names[k], s, c);
    for (std::size_t i = 0; i < points.size(); ++i)
        sum += alpha[i] * matern52(std::hypot((std::cbrt(s) - points[i][0]) / lengthU,
                                              (std::cbrt(c) - points[i][1]) / lengthV));
    return sum * ps;
}

}  // namespace

TEST(ModelGaussianProcess, MaternInCubeRootCoordinates) {
    const std::vector<Sample> samples = lattice(smooth, 4);
    const std::vector<double> lengths{0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0};

    for (const Fit& fit : {fitGaussianProcess(samples, domain, share),
                           fitGaussianProcess(samples, domain, share, 0.45, 0.8)}) {
        const auto description = fit.model->describe();
        EXPECT_EQ(description.at("kernel"), "matern_5_2");

        const auto points = description.at("points_uv").get<std::vector<std::array<double, 2>>>();
        ASSERT_EQ(points.size(), samples.size());
        for (std::size_t i = 0; i < samples.size(); ++i) {
            EXPECT_NEAR(points[i][0], std::cbrt(normalisedSlew(samples[i].slew)), 1e-12);
            EXPECT_NEAR(points[i][1], std::cbrt(normalisedLoad(samples[i].load)), 1e-12);
        }

        for (const auto& point : offLattice) {
            const double slew = domain.slewAt(point[0]);
            const double load = domain.loadAt(point[1]);
            const double predicted = fit.model->predict(slew, load);
            EXPECT_NEAR(predicted, replay(description, slew, load), 1e-9 * predicted)
                << "u " << point[0] << " v " << point[1];
        }
    }

    // free lengths from the set
    const auto free = fitGaussianProcess(samples, domain, share).model->describe();
    EXPECT_EQ(std::count(lengths.begin(), lengths.end(), free.at("length_u").get<double>()), 1);
    EXPECT_EQ(std::count(lengths.begin(), lengths.end(), free.at("length_v").get<double>()), 1);
}

// Family choice

namespace {

// bump no basis subset follows
Function bump(double height) {
    return [height](double slew, double load) {
        const double du = domain.u(slew) - 0.5;
        const double dv = domain.v(load) - 0.5;
        return 100 * ps + 400 * ps * normalisedLoad(load) +
               height * std::exp(-(du * du + dv * dv) / (2 * 0.3 * 0.3));
    };
}

void expectLowerKept(const std::vector<Sample>& samples, const std::string& family) {
    const Fit polynomial = fitPolynomial(samples, domain, share);
    const Fit process = fitGaussianProcess(samples, domain, share);
    const Fit best = fitBest(samples, domain, share);
    EXPECT_EQ(best.model->family(), family);
    EXPECT_DOUBLE_EQ(best.worstRatio, std::min(polynomial.worstRatio, process.worstRatio));
    EXPECT_NE(polynomial.worstRatio, process.worstRatio);
}

}  // namespace

TEST(ModelFitBest, KeepsPolynomialWhenLower) {
    // The sqrt terms join the process trend only from 13 samples.
    const Function rooted = [](double slew, double load) {
        return 20 * ps + 300 * ps * std::sqrt(normalisedSlew(slew)) + 900 * ps * normalisedLoad(load) +
               200 * ps * std::sqrt(normalisedLoad(load));
    };
    const std::vector<Sample> samples = lattice(rooted, 3);
    EXPECT_GT(fitGaussianProcess(samples, domain, share).worstRatio, 0.5);
    expectLowerKept(samples, "polynomial");

    // both exact from 13 samples
    std::vector<Sample> thirteen = lattice(rooted, 4);
    thirteen.resize(13);
    EXPECT_LT(fitGaussianProcess(thirteen, domain, share).worstRatio, 1e-6);
    EXPECT_EQ(fitBest(thirteen, domain, share).model->family(), "polynomial");
}

TEST(ModelFitBest, KeepsGaussianProcessWhenLower) {
    expectLowerKept(lattice(bump(60 * ps), 5), "gaussian_process");
}

TEST(ModelFitBest, KeepsPolynomialOnTie) {
    // Ratios less than 1e-6 apart tie. A bump of 8e-6 ps leaves them 0.82e-6 apart,
    // 2e-5 ps leaves 2.04e-6, the process lower in both.
    const std::vector<Sample> tied = lattice(bump(8e-6 * ps), 5);
    const Fit polynomial = fitPolynomial(tied, domain, share);
    const Fit process = fitGaussianProcess(tied, domain, share);
    EXPECT_LT(process.worstRatio, polynomial.worstRatio);
    EXPECT_LT(polynomial.worstRatio - process.worstRatio, 1e-6);
    EXPECT_EQ(fitBest(tied, domain, share).model->family(), "polynomial");

    expectLowerKept(lattice(bump(2e-5 * ps), 5), "gaussian_process");
}

TEST(ModelDescribe, NamesFamilyAndParameters) {
    const auto polynomial = fitPolynomial(lattice(threeTerms, 3), domain, share).model->describe();
    EXPECT_EQ(polynomial.at("family"), "polynomial");
    EXPECT_EQ(polynomial.at("terms").size(), polynomial.at("coefficients_s").size());

    const auto process = fitGaussianProcess(lattice(smooth, 4), domain, share).model->describe();
    EXPECT_EQ(process.at("family"), "gaussian_process");
    EXPECT_GT(process.at("length_u").get<double>(), 0.0);
    EXPECT_GT(process.at("length_v").get<double>(), 0.0);
    EXPECT_EQ(process.at("trend").size(), process.at("trend_coefficients").size());
    EXPECT_EQ(process.at("points_uv").size(), 16u);
    EXPECT_EQ(process.at("weights").size(), 16u);
}

// Calibrated variance

using adapt::model::calibratedVariance;

TEST(ModelCalibratedVariance, MatchesHandCalculationOnThreePoints) {
    // three uncorrelated points, constant trend: Q = I - 1 1^T / 3
    const Eigen::MatrixXd q = Eigen::MatrixXd::Identity(3, 3) - Eigen::MatrixXd::Constant(3, 3, 1.0 / 3);
    const Eigen::Vector3d values(1, 2, 6);

    // Q y = y - 3 = (-2, -1, 3) and Q_ii = 2/3, so e = (-3, -1.5, 4.5),
    // e_i^2 Q_ii = (6, 1.5, 13.5) and the mean is 21 / 3 = 7
    EXPECT_NEAR(calibratedVariance(q, values), 7.0, 1e-12);
}

TEST(ModelCalibratedVariance, MatchesHandCalculationWithUnequalDiagonal) {
    // Q = [[4, -2], [-2, 2]] and y = (1, 3): Q y = (-2, 4), e = (-0.5, 2),
    // e_i^2 Q_ii = (1, 8), mean 4.5
    Eigen::Matrix2d q;
    q << 4, -2, -2, 2;
    EXPECT_NEAR(calibratedVariance(q, Eigen::Vector2d(1, 3)), 4.5, 1e-12);

    // points swapped
    Eigen::Matrix2d swapped;
    swapped << 2, -2, -2, 4;
    EXPECT_NEAR(calibratedVariance(swapped, Eigen::Vector2d(3, 1)), 4.5, 1e-12);
}

TEST(ModelCalibratedVariance, GarbledInputThrows) {
    const Eigen::Vector2d two(1, 3);
    EXPECT_THROW(calibratedVariance(Eigen::MatrixXd::Identity(2, 3), two), std::invalid_argument);
    EXPECT_THROW(calibratedVariance(Eigen::MatrixXd::Identity(3, 3), two), std::invalid_argument);
    EXPECT_THROW(calibratedVariance(Eigen::MatrixXd(0, 0), Eigen::VectorXd(0)), std::invalid_argument);

    for (double diagonal : {0.0, -1e-12, std::nan("")}) {
        Eigen::Matrix2d q;
        q << 4, -2, -2, diagonal;
        EXPECT_THROW(calibratedVariance(q, two), std::invalid_argument) << diagonal;
        q << diagonal, -2, -2, 2;
        EXPECT_THROW(calibratedVariance(q, two), std::invalid_argument) << diagonal;
    }
}

// Posterior deviation

using adapt::model::Families;
using adapt::model::fitFamilies;
using adapt::model::Indicator;

TEST(ModelDeviation, NearZeroAtSamplesAndLargerBetween) {
    const std::vector<Sample> samples = lattice(smooth, 3);
    const Fit fit = fitGaussianProcess(samples, domain, share);

    double atSamples = 0;
    for (const auto& sample : samples) atSamples = std::max(atSamples, fit.model->deviation(sample.slew, sample.load));

    double between = std::numeric_limits<double>::infinity();
    for (double u : {0.25, 0.75})
        for (double v : {0.25, 0.75})
            between = std::min(between, fit.model->deviation(domain.slewAt(u), domain.loadAt(v)));
    std::printf("deviation %.3g ps at samples, %.3g ps between\n", atSamples / ps, between / ps);
    // nugget floor at samples
    EXPECT_LT(atSamples, 0.1 * ps);
    EXPECT_GT(between, 1 * ps);
    EXPECT_GT(between, 100 * atSamples);
}

TEST(ModelDeviation, PolynomialHasNone) {
    const Fit fit = fitPolynomial(lattice(threeTerms, 3), domain, share);
    EXPECT_THROW(fit.model->deviation(100 * ps, 10 * fF), std::logic_error);
}

// Both families

namespace {

// polynomial wins below 13 samples
double rootedLoad(double slew, double load) {
    return 20 * ps + 300 * ps * std::sqrt(normalisedSlew(slew)) + 900 * ps * normalisedLoad(load) +
           200 * ps * std::sqrt(normalisedLoad(load));
}

}  // namespace

TEST(ModelFitFamilies, FillsBothAndKeepsTheLower) {
    const Families bumped = fitFamilies(lattice(bump(60 * ps), 5), domain, share);
    EXPECT_EQ(bumped.polynomial.model->family(), "polynomial");
    EXPECT_EQ(bumped.process.model->family(), "gaussian_process");
    EXPECT_LT(bumped.process.worstRatio, bumped.polynomial.worstRatio);
    EXPECT_TRUE(bumped.processKept);
    EXPECT_EQ(&bumped.kept(), &bumped.process);

    const Families rooted = fitFamilies(lattice(rootedLoad, 3), domain, share);
    EXPECT_EQ(rooted.polynomial.model->family(), "polynomial");
    EXPECT_EQ(rooted.process.model->family(), "gaussian_process");
    EXPECT_LT(rooted.polynomial.worstRatio, rooted.process.worstRatio);
    EXPECT_FALSE(rooted.processKept);
    EXPECT_EQ(&rooted.kept(), &rooted.polynomial);
}

TEST(ModelFitFamilies, FewSamplesThrow) {
    std::vector<Sample> three = lattice(smooth, 3);
    three.resize(3);
    EXPECT_THROW(fitFamilies(three, domain, share), std::invalid_argument);
    EXPECT_THROW(fitFamilies({}, domain, share), std::invalid_argument);
}

// Sampling risk

using adapt::model::indicatorName;

namespace {

// risks at (0.31, 0.17)
void expectRisks(const Families& fits) {
    const double slew = domain.slewAt(0.31), load = domain.loadAt(0.17);
    const double polynomial = fits.polynomial.model->predict(slew, load);
    const double process = fits.process.model->predict(slew, load);
    const double allowed = share.allowed(fits.kept().model->predict(slew, load));
    const double disagreement = std::fabs(polynomial - process) / allowed;
    const double deviation = 2 * fits.process.model->deviation(slew, load) / allowed;
    std::printf("%s kept: polynomial %.4f ps, process %.4f ps, deviation %.4f ps, allowed %.4f ps\n",
                fits.kept().model->family().c_str(), polynomial / ps, process / ps,
                fits.process.model->deviation(slew, load) / ps, allowed / ps);

    EXPECT_NEAR(adapt::model::risk(fits, slew, load, share, Indicator::disagreement), disagreement, 1e-12);
    EXPECT_NEAR(adapt::model::risk(fits, slew, load, share, Indicator::deviation), deviation, 1e-12);
    EXPECT_NEAR(adapt::model::risk(fits, slew, load, share, Indicator::larger), std::max(disagreement, deviation),
                1e-12);

    // other family's share differs
    const double otherAllowed = share.allowed(fits.processKept ? polynomial : process);
    EXPECT_GT(std::fabs(std::fabs(polynomial - process) / otherAllowed - disagreement), 1e-6);
}

}  // namespace

TEST(ModelRisk, EachIndicatorOverTheKeptShare) {
    const Families bumped = fitFamilies(lattice(bump(60 * ps), 5), domain, share);
    ASSERT_TRUE(bumped.processKept);
    expectRisks(bumped);

    const Families rooted = fitFamilies(lattice(rootedLoad, 3), domain, share);
    ASSERT_FALSE(rooted.processKept);
    expectRisks(rooted);
}

TEST(ModelRisk, IndicatorNames) {
    EXPECT_STREQ(indicatorName(Indicator::disagreement), "disagreement");
    EXPECT_STREQ(indicatorName(Indicator::deviation), "deviation");
    EXPECT_STREQ(indicatorName(Indicator::larger), "larger");
}
