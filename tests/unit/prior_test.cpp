#include "job/prior.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "model/surrogate.h"
#include "scratch.h"

namespace fs = std::filesystem;
using namespace adapt;
using model::Domain;
using model::Prior;
using model::Sample;
using test::ScratchFolder;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const Domain domain{10 * ps, 1500 * ps, 0.5 * fF, 200 * fF};
const table::Bound share{0.04, 1.6e-12};
const std::string cases = std::string(ADAPT_SOURCE_DIR) + "/tests/cases/prior";

// Anchor surface, bent in both axes
double anchor(double slew, double load) {
    const double s = slew / ps, c = load / fF;
    return (12 + 18 * std::tanh(s / 300) + 3.5 * std::pow(c, 0.85) + 0.6 * std::sqrt(s * c)) * ps;
}

// a + b p(k_s s, k_c C) + c s + d C
double warped(double slew, double load, double kSlew, double kLoad) {
    return 4 * ps + 1.3 * anchor(kSlew * slew, kLoad * load) + 0.02 * slew + 150 * load;
}

std::vector<Sample> samplesOf(double kSlew, double kLoad, int n) {
    std::vector<Sample> samples;
    for (int i = 0; i < n; ++i)
        for (int j = 0; j < n; ++j) {
            const double slew = domain.slewAt(double(i) / (n - 1)), load = domain.loadAt(double(j) / (n - 1));
            samples.push_back({slew, load, warped(slew, load, kSlew, kLoad)});
        }
    return samples;
}

Prior anchorPrior() { return {anchor, "anchor tt_025C_1v80 A@B>X", true}; }

int gridStep(double factor) {
    const auto grid = model::warpGrid();
    int nearest = 0;
    for (int k = 0; k < int(grid.size()); ++k)
        if (std::fabs(std::log(grid[std::size_t(k)] / factor)) < std::fabs(std::log(grid[std::size_t(nearest)] / factor)))
            nearest = k;
    return nearest;
}

// Highest risk at the 33 by 33 lattice
double highestRisk(const model::Fit& fit) {
    double highest = 0;
    for (int i = 0; i <= 32; ++i)
        for (int j = 0; j <= 32; ++j) {
            const double slew = domain.slewAt(i / 32.0), load = domain.loadAt(j / 32.0);
            highest = std::max(highest, 2 * fit.model->deviation(slew, load) / share.allowed(fit.model->predict(slew, load)));
        }
    return highest;
}

}  // namespace

TEST(WarpGrid, LogSpacedFromPointOneSixToSixPointTwoFiveWithOneInTheMiddle) {
    const auto grid = model::warpGrid();
    ASSERT_EQ(grid.size(), 33u);
    EXPECT_DOUBLE_EQ(grid.front(), 0.16);
    EXPECT_NEAR(grid.back(), 6.25, 1e-12);
    EXPECT_EQ(grid[16], 1.0);
    for (std::size_t k = 1; k < grid.size(); ++k) EXPECT_NEAR(grid[k] / grid[k - 1], std::pow(6.25, 1.0 / 16), 1e-9);
}

TEST(WarpSearch, ExactWarpOnTheGridFoundAndLeavesNoResidual) {
    const auto grid = model::warpGrid();
    for (const auto& k : std::vector<std::array<int, 2>>{{19, 13}, {11, 22}, {16, 16}, {9, 17}}) {
        const double kSlew = grid[std::size_t(k[0])], kLoad = grid[std::size_t(k[1])];
        const auto samples = samplesOf(kSlew, kLoad, 3);
        const auto warp = model::searchWarp(samples, domain, anchorPrior());
        EXPECT_LE(std::abs(gridStep(warp.slew) - k[0]), 1) << kSlew << " " << warp.slew;
        EXPECT_LE(std::abs(gridStep(warp.load) - k[1]), 1) << kLoad << " " << warp.load;

        const auto fit = model::fitGaussianProcess(samples, domain, share, anchorPrior());
        EXPECT_LT(fit.worstRatio, 1e-3);
        for (double u : {0.13, 0.47, 0.91})
            for (double v : {0.21, 0.66, 0.97}) {
                const double slew = domain.slewAt(u), load = domain.loadAt(v);
                EXPECT_NEAR(fit.model->predict(slew, load), warped(slew, load, kSlew, kLoad), 1e-3 * ps) << u << " " << v;
            }
        EXPECT_LT(highestRisk(fit), 0.01);
    }
}

TEST(WarpSearch, WarpBetweenGridNodesFoundWithinOneStep) {
    const auto samples = samplesOf(1.7, 0.55, 4);
    const auto warp = model::searchWarp(samples, domain, anchorPrior());
    EXPECT_LE(std::fabs(std::log(warp.slew / 1.7)), std::log(std::pow(6.25, 1.0 / 16)) + 1e-9) << warp.slew;
    EXPECT_LE(std::fabs(std::log(warp.load / 0.55)), std::log(std::pow(6.25, 1.0 / 16)) + 1e-9) << warp.load;
}

TEST(WarpSearch, WarpOutsideTheRangeShowsAsLargeVariance) {
    const auto exact = model::fitGaussianProcess(samplesOf(1.0, 1.0, 3), domain, share, anchorPrior());
    for (const auto& k : std::vector<std::array<double, 2>>{{10.0, 0.1}, {0.1, 10.0}}) {
        const auto fit = model::fitGaussianProcess(samplesOf(k[0], k[1], 3), domain, share, anchorPrior());
        const double variance = fit.model->describe()["variance_ps2"];
        const double exactVariance = exact.model->describe()["variance_ps2"];
        EXPECT_GT(variance, 1e4 * exactVariance) << k[0] << " " << k[1];
        // the loop would not stop on these nine samples
        EXPECT_GT(highestRisk(fit), 0.5) << k[0] << " " << k[1];
    }
}

TEST(WarpSearch, WarpOutsideTheRangeStopsOnlyWhenTheFitHolds) {
    for (const auto& k : std::vector<std::array<double, 2>>{{6.0, 0.1}, {0.1, 6.0}, {0.1, 0.1}, {8.0, 8.0}, {3.0, 3.0},
                                                            {0.2, 1.0}, {10.0, 0.1}, {0.1, 10.0}, {12.0, 12.0}}) {
        const auto fit = model::fitGaussianProcess(samplesOf(k[0], k[1], 3), domain, share, anchorPrior());
        double worst = 0;
        for (int i = 0; i <= 32; ++i)
            for (int j = 0; j <= 32; ++j) {
                const double slew = domain.slewAt(i / 32.0), load = domain.loadAt(j / 32.0);
                worst = std::max(worst, share.ratio(fit.model->predict(slew, load), warped(slew, load, k[0], k[1])));
            }
        if (worst > 1) {
            EXPECT_GT(highestRisk(fit), 0.5) << k[0] << " " << k[1] << ": " << worst << " of the share";
        }
    }
}

TEST(WarpSearch, FlatAxisKeepsOne) {
    const Prior loadOnly{[](double, double load) { return (5 + 40 * std::tanh(load / (60 * fF)) + 0.1 * load / fF) * ps; },
                         "load only", true};
    std::vector<Sample> samples;
    for (const auto& sample : samplesOf(1.0, 1.0, 5))
        samples.push_back({sample.slew, sample.load, 3 * ps + 1.1 * loadOnly.mean(sample.slew, 1.6 * sample.load)});
    const auto warp = model::searchWarp(samples, domain, loadOnly);
    EXPECT_EQ(warp.slew, 1.0);
    EXPECT_EQ(gridStep(warp.load), gridStep(1.6));
}

TEST(WarpSearch, TieKeepsAnInnerWarpOverAnEdgeOne) {
    // every warp with k_s k_c = 0.16 fits exactly, two of them on the edge of the grid
    const Prior ridge{[](double slew, double load) { return (8 + 40 * std::tanh(slew * load / (300 * ps * 50 * fF))) * ps; },
                      "ridge", true};
    std::vector<Sample> samples;
    for (const auto& sample : samplesOf(1.0, 1.0, 3))
        samples.push_back({sample.slew, sample.load, 2 * ps + 1.2 * ridge.mean(0.16 * sample.slew, sample.load)});
    const auto grid = model::warpGrid();
    const auto warp = model::searchWarp(samples, domain, ridge);
    EXPECT_NE(warp.slew, grid.front());
    EXPECT_NE(warp.load, grid.front());
    EXPECT_NEAR(std::log(warp.slew * warp.load), std::log(0.16), 1e-9) << warp.slew << " " << warp.load;
    const auto fit = model::fitGaussianProcess(samples, domain, share, ridge);
    EXPECT_FALSE(fit.model->describe().contains("prior_dropped"));
}

TEST(WarpSearch, EdgeWarpFitsTheQuantityCold) {
    const auto fit = model::fitGaussianProcess(samplesOf(20.0, 1.0, 4), domain, share, anchorPrior());
    const auto description = fit.model->describe();
    EXPECT_FALSE(description.contains("prior"));
    ASSERT_TRUE(description.contains("prior_dropped"));
    EXPECT_EQ(description["prior_dropped"]["k_s"], model::warpGrid().back());
    EXPECT_EQ(description["prior_dropped"]["source"], "anchor tt_025C_1v80 A@B>X");
}

TEST(WarpSearch, UnwarpedPriorKeepsOneAndOne) {
    Prior prior = anchorPrior();
    prior.warped = false;
    const auto warp = model::searchWarp(samplesOf(1.7, 0.55, 3), domain, prior);
    EXPECT_EQ(warp.slew, 1.0);
    EXPECT_EQ(warp.load, 1.0);
}

TEST(WarpSearch, MissingOrFlatPriorFails) {
    const auto samples = samplesOf(1.0, 1.0, 3);
    EXPECT_THROW(model::searchWarp(samples, domain, Prior{}), std::invalid_argument);
    const Prior flat{[](double, double) { return 7 * ps; }, "flat", true};
    EXPECT_THROW(model::searchWarp(samples, domain, flat), std::runtime_error);
    const Prior notFinite{[](double, double) { return std::nan(""); }, "nan", true};
    EXPECT_THROW(model::fitGaussianProcess(samples, domain, share, notFinite), std::runtime_error);
}

TEST(ReadSurrogate, ProcessWithPriorReadBackPredictsAlike) {
    const auto samples = samplesOf(1.4, 0.8, 4);
    const auto fit = model::fitGaussianProcess(samples, domain, share, anchorPrior());
    const auto description = nlohmann::json::parse(fit.model->describe().dump());
    EXPECT_EQ(description["prior"]["source"], "anchor tt_025C_1v80 A@B>X");
    std::string asked;
    const auto read = model::readSurrogate(description, domain, [&](const std::string& source) {
        asked = source;
        return model::MeanFunction(anchor);
    });
    EXPECT_EQ(asked, "anchor tt_025C_1v80 A@B>X");
    for (double u : {0.0, 0.29, 0.71, 1.0, 1.3})
        for (double v : {0.0, 0.37, 0.83, 1.0, 1.4}) {
            const double slew = domain.slewAt(u), load = domain.loadAt(v);
            EXPECT_NEAR(read->predict(slew, load), fit.model->predict(slew, load), 1e-9 * ps) << u << " " << v;
        }
    EXPECT_THROW(read->deviation(domain.slewAt(0.5), domain.loadAt(0.5)), std::logic_error);
}

TEST(ReadSurrogate, ColdProcessAndPolynomialReadBackPredictAlike) {
    for (int n : {3, 4, 5}) {
        const auto samples = samplesOf(1.2, 0.9, n);
        const auto process = model::fitGaussianProcess(samples, domain, share);
        const auto polynomial = model::fitPolynomial(samples, domain, share);
        for (const auto* fit : {&process, &polynomial}) {
            const auto read = model::readSurrogate(nlohmann::json::parse(fit->model->describe().dump()), domain,
                                                   [](const std::string&) -> model::MeanFunction {
                                                       throw std::runtime_error("no prior here");
                                                   });
            for (double u : {0.11, 0.58, 0.94})
                for (double v : {0.05, 0.61, 1.2}) {
                    const double slew = domain.slewAt(u), load = domain.loadAt(v);
                    EXPECT_NEAR(read->predict(slew, load), fit->model->predict(slew, load), 1e-9 * ps);
                }
        }
    }
}

TEST(ReadSurrogate, GarbledDescriptionsFail) {
    const auto fit = model::fitGaussianProcess(samplesOf(1.0, 1.0, 4), domain, share, anchorPrior());
    const auto good = fit.model->describe();
    const auto priorOf = [](const std::string&) { return model::MeanFunction(anchor); };
    ASSERT_NO_THROW(model::readSurrogate(good, domain, priorOf));

    auto family = good;
    family["family"] = "spline";
    auto weights = good;
    weights["weights"].erase(0);
    auto trend = good;
    trend["trend"][0] = "p(s, C)";
    auto source = good;
    source["prior"].erase("source");
    auto factor = good;
    factor["prior"]["k_s"] = "fast";
    auto length = good;
    length["length_u"] = -0.5;
    auto point = good;
    point["points_uv"][2] = {0.5};
    for (const auto& bad : {family, weights, trend, source, factor, length, point})
        EXPECT_THROW(model::readSurrogate(bad, domain, priorOf), std::runtime_error) << bad.dump().substr(0, 80);
    EXPECT_THROW(model::readSurrogate(nlohmann::json::array(), domain, priorOf), std::runtime_error);
}

// Anchor model files

namespace {

// Four cold fits, one surface per quantity
nlohmann::json arcModels(double kSlew, double kLoad) {
    nlohmann::json models;
    double scale = 1;
    for (const auto& quantity : job::kQuantities) {
        auto samples = samplesOf(kSlew, kLoad, 3);
        for (auto& sample : samples) sample.value *= scale;
        models[quantity] = model::fitGaussianProcess(samples, domain, share).model->describe();
        scale += 0.25;
    }
    return models;
}

nlohmann::json anchorFile() {
    nlohmann::json model = {{"kit", "sky130hd"},
                            {"variant", "plain"},
                            {"corner", "tt_025C_1v80"},
                            {"cell", "sky130_fd_sc_hd__xor2_1"},
                            {"domain", {{"slew", {domain.slewMin, domain.slewMax}}, {"load", {domain.loadMin, domain.loadMax}}}}};
    model["arcs"].push_back({{"name", "A@!B>X"}, {"models", arcModels(1.0, 1.0)}});
    model["arcs"].push_back({{"name", "A@B>X"}, {"models", arcModels(1.3, 0.7)}});
    return model;
}

void write(const fs::path& path, const nlohmann::json& model) {
    fs::create_directories(path.parent_path());
    std::ofstream(path) << model.dump(1);
}

}  // namespace

TEST(ReadAnchor, ReadsEveryUnitAndQuantity) {
    const ScratchFolder folder;
    const auto path = folder / "model.json";
    const auto model = anchorFile();
    write(path, model);
    const auto read = job::readAnchor(path.string(), "sky130hd", "sky130_fd_sc_hd__xor2_1", "tt_025C_1v80");
    ASSERT_EQ(read.means.size(), 2u);
    EXPECT_EQ(read.path, path.string());
    EXPECT_EQ(read.corner, "tt_025C_1v80");

    const auto cold = [](const std::string&) -> model::MeanFunction { throw std::runtime_error("cold"); };
    for (std::size_t a = 0; a < 2; ++a)
        for (const auto& quantity : job::kQuantities) {
            const auto expected = model::readSurrogate(model["arcs"][a]["models"][quantity], domain, cold);
            const auto& mean = read.means.at(model["arcs"][a]["name"].get<std::string>()).at(quantity);
            for (double u : {0.2, 0.8})
                for (double v : {0.3, 0.9, 1.2}) {
                    const double slew = domain.slewAt(u), load = domain.loadAt(v);
                    EXPECT_NEAR(mean(slew, load), expected->predict(slew, load), 1e-9 * ps);
                }
        }

    // quantities differ, so a swap would show
    const double slew = domain.slewAt(0.5), load = domain.loadAt(0.5);
    EXPECT_NEAR(read.means.at("A@B>X").at("rise_transition")(slew, load) / read.means.at("A@B>X").at("cell_rise")(slew, load),
                1.25, 1e-3);
}

TEST(ReadAnchor, MissingFileFailsNamingIt) {
    const std::string path = cases + "/no_such_model.json";
    try {
        job::readAnchor(path, "sky130hd", "sky130_fd_sc_hd__xor2_1", "tt_025C_1v80");
        FAIL() << "a missing anchor was read";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
}

TEST(ReadAnchor, GarbledFileFailsNamingIt) {
    const std::string path = cases + "/garbled_model.json";
    try {
        job::readAnchor(path, "sky130hd", "sky130_fd_sc_hd__xor2_1", "tt_025C_1v80");
        FAIL() << "a garbled anchor was read";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
}

TEST(ReadAnchor, AnotherCellCornerOrBrokenArcFails) {
    const ScratchFolder folder;
    const auto path = (folder / "model.json").string();
    auto cell = anchorFile();
    cell["cell"] = "sky130_fd_sc_hd__xor2_2";
    auto corner = anchorFile();
    corner["corner"] = "ss_125C_1v62";
    auto variant = anchorFile();
    variant["variant"] = "extracted";
    auto quantity = anchorFile();
    quantity["arcs"][0]["models"].erase("fall_transition");
    // an anchor is cold, so a prior in it is refused
    auto withPrior = anchorFile();
    const Prior prior = anchorPrior();
    withPrior["arcs"][1]["models"]["cell_rise"] =
        model::fitGaussianProcess(samplesOf(1.3, 0.7, 3), domain, share, prior).model->describe();
    auto noArcs = anchorFile();
    noArcs["arcs"] = nlohmann::json::array();
    auto noDomain = anchorFile();
    noDomain.erase("domain");
    for (const auto& bad : {cell, corner, variant, quantity, withPrior, noArcs, noDomain}) {
        write(path, bad);
        EXPECT_THROW(job::readAnchor(path, "sky130hd", "sky130_fd_sc_hd__xor2_1", "tt_025C_1v80"), std::runtime_error);
    }
}

TEST(ReadAnchor, LaterCornerJobWithoutItsAnchorFailsBeforeSimulating) {
    const ScratchFolder folder;
    const job::Job job{ADAPT_SOURCE_DIR, folder.string(), "sky130hd", "plain", "ss_125C_1v62",
                       "sky130_fd_sc_hd__xor2_1"};
    const auto anchorModel = (folder / "sky130hd/plain/tt_025C_1v80/sky130_fd_sc_hd__xor2_1/model.json").string();
    for (const char* anchorCase : {"missing", "garbled", "without two of the cell's units"}) {
        const std::string which = anchorCase;
        if (which == "garbled") {
            fs::create_directories(fs::path(anchorModel).parent_path());
            fs::copy_file(cases + "/garbled_model.json", anchorModel);
        }
        if (which == "without two of the cell's units") write(anchorModel, anchorFile());
        try {
            job::characterise(job);
            FAIL() << "the job ran with its anchor " << which;
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find(anchorModel), std::string::npos) << error.what();
        }
        EXPECT_FALSE(fs::exists(folder / "runs")) << "the job simulated before reading its anchor";
        // no model, only the record that the job did not finish
        EXPECT_FALSE(fs::exists(job::modelPath(job)));
        EXPECT_TRUE(fs::exists(job::failurePath(job)));
    }
}
