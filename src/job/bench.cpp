#include "job/bench.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench/step.h"
#include "measure/waveform.h"
#include "spice/deck.h"

namespace adapt::job {

namespace fs = std::filesystem;
using spice::number;

namespace {

// window sizing
constexpr double kParasiticLoad = 5e-15;
constexpr int kWindowRetries = 3;

double clock() {
    using namespace std::chrono;
    return duration<double>(steady_clock::now().time_since_epoch()).count();
}

}  // namespace

const char* const kDeckTolerances = "reltol=1e-5 trtol=0.03";
const char* const kStoredParameter = "adapt_stored";
const char* const kMasterParameter = "adapt_master";

namespace {

using Latches = std::pair<bool, bool>;   // stored state, master level

// Sets the deck's latch levels; a reset reads the deck again with them, and restores .temp
std::string latchText(const Latches& latches) {
    return std::string("alterparam ") + kStoredParameter + "=" + (latches.first ? "1" : "0") + "\nalterparam " +
           kMasterParameter + "=" + (latches.second ? "1" : "0") + "\nreset\n";
}

Latches latchesOf(const kit::Cell& cell, const DcState& state) {
    return {state.stored, bench::masterLevel(cell, state.inputs, state.stored)};
}

}  // namespace

std::string deckTolerances(double reltol) {
    if (reltol == 1e-5) return kDeckTolerances;
    char text[64];
    std::snprintf(text, sizeof text, "reltol=%g trtol=0.03", reltol);
    return text;
}
const char* const kTightTolerances = "reltol=1e-7 trtol=0.05";

void checkTemperature(double reported, const std::string& requestedText) {
    const double requested = std::stod(requestedText);
    if (!std::isfinite(reported) || std::fabs(reported - requested) > 0.01)
        throw std::runtime_error("temper reads " + std::to_string(reported) + " C where " + requestedText +
                                 " C was asked for");
}

std::string stateLines(const kit::Cell& cell, double vdd) {
    const auto& flop = cell.flop;
    const auto at = [&](const std::string& node, const std::string& level) {
        return " v(xdut." + node + ")={" + level + "*" + number(vdd) + "}";
    };
    const std::string stored = kStoredParameter, master = kMasterParameter;
    return "* latch levels of the flip-flop, set by a DC point\n.param " + stored + "=0 " + master + "=1\n.nodeset" +
           at(flop.slave.state, stored) + at(flop.slave.negated, "(1-" + stored + ")") +
           at(flop.master.state, master) + at(flop.master.negated, "(1-" + master + ")") + "\n";
}

bool converged(double coarse, double fine) {
    return std::isfinite(coarse) && std::isfinite(fine) &&
           std::fabs(fine - coarse) < std::max(0.002 * std::fabs(coarse), 0.05e-12);
}

Bench::Bench(const std::string& root, const std::string& buildFolder, const kit::Kit& kit,
             const std::string& variant, const kit::Corner& corner, const kit::Cell& cell,
             const std::string& runName)
    : root_(root), kit_(kit), corner_(corner), cell_(cell),
      cache_((fs::path(buildFolder) / "cache").string()) {
    header_ = liberty::readHeader(liberty::read(kit.headerLiberty));
    ports_ = kit::subcircuitPorts(kit.netlist, cell.name);
    if (variant != "plain") throw std::runtime_error("netlist variant '" + variant + "' is not built yet");

    runFolder_ = (fs::path(buildFolder) / "runs" / runName / kit.name / variant / corner.name / cell.name).string();
    fs::create_directories(runFolder_);
    environment_ = kit.environment;

    // Kit .spiceinit, then one thread
    std::string init;
    if (!kit.spiceinit.empty()) init = spice::readFile(kit.spiceinit);
    init += "\n" + spice::readFile((fs::path(root) / "decks" / "spiceinit").string());
    {
        std::ofstream out(fs::path(runFolder_) / ".spiceinit");
        out << init;
    }

    // Transient deck
    std::map<std::string, std::string> values;
    values["title"] = cell.name + " transients at " + corner.name + " (" + kit.name + ", " + variant + ")";
    values["models"] = ".lib \"" + kit.modelLibrary + "\" " + kit.sections.at(corner.process);
    values["netlist"] = kit.netlist;
    values["temperature"] = spice::temperatureText(corner.temp);
    std::string supplies, inputs, loads, ports;
    for (const auto& supply : kit.supplies)
        supplies += "v" + supply.pin + " " + supply.pin + " 0 " + number(supply.high ? corner.vdd : 0.0) + "\n";
    for (const auto& input : cell.inputs) inputs += "v" + input + " " + input + " 0 pwl(0 0 1 0)\n";
    for (const auto& output : cell.outputs) loads += "cload_" + output + " " + output + " 0 1f\n";
    for (const auto& [output, expression] : cell.threeState) loads += bench::fixtureLines(output);
    if (cell.sequential) loads += stateLines(cell, corner.vdd);
    for (const auto& port : ports_) {
        bool known = std::find(cell.inputs.begin(), cell.inputs.end(), port) != cell.inputs.end() ||
                     std::find(cell.outputs.begin(), cell.outputs.end(), port) != cell.outputs.end();
        for (const auto& supply : kit.supplies) known = known || supply.pin == port;
        if (!known) throw std::runtime_error(cell.name + ": port " + port + " of the netlist is no pin or supply");
        ports += port + " ";
    }
    values["supplies"] = supplies;
    values["inputs"] = inputs;
    values["loads"] = loads;
    values["ports"] = ports;
    values["cell"] = cell.name;
    tolerances_ = deckTolerances(std::min(corner.reltol, cell.reltol));
    values["tolerances"] = tolerances_;
    deckText_ = spice::render(spice::readFile((fs::path(root) / "decks" / "tran.sp").string()), values);
    {
        std::ofstream out(fs::path(runFolder_) / "deck.sp");
        out << deckText_;
    }

    std::vector<std::string> search = kit.search;
    search.push_back(fs::path(kit.netlist).parent_path().string());
    // The .spiceinit finds OSDI files through $PDK_ROOT and $PDK.
    for (const auto& [key, value] : environment_) ::setenv(key.c_str(), value.c_str(), 1);
    if (!std::getenv("PDK_ROOT")) ::setenv("PDK_ROOT", "/opt/pdk", 1);
    const auto spiceinit = (fs::path(runFolder_) / ".spiceinit").string();
    const auto files = spice::includedFiles(deckText_, runFolder_, search, spiceinit);
    deckKey_ = spice::deckKey(deckText_, spice::ngspiceVersion(), files, spiceinit);
}

Bench::~Bench() = default;

spice::Session& Bench::session() {
    if (!session_) {
        const double start = clock();
        session_ = std::make_unique<spice::Session>(runFolder_, "deck.sp", environment_);
        session_->batch({"set wr_singlescale", "option temp=" + spice::temperatureText(corner_.temp)});
        counters_.modelLoadSeconds += clock() - start;
    }
    return *session_;
}

void Bench::finish() {
    if (session_) session_->finish();
    session_.reset();
    latchesInSession_ = {false, true};
}

Bench::Plan Bench::plan(const Unit& unit, const Point& point, const Accuracy& accuracy, double windowScale) const {
    const auto& stimulus = bench::stimulusFor(unit.kind);
    bench::Timing timing;
    timing.rampRise = header_.rampForSlew(point.slew, true);
    timing.rampFall = header_.rampForSlew(point.slew, false);
    const double ramp = std::max(timing.rampRise, timing.rampFall);
    // Moving edges: the input ramps and the output edge the calibration expects
    std::vector<double> edges{timing.rampRise, timing.rampFall};
    double settling = 0;
    if (stimulus.windowFactor() > 0) {
        const auto drive = drive_.find(unit.label());
        if (drive == drive_.end()) throw std::logic_error("unit " + unit.label() + " measured before calibration");
        edges.push_back(drive->second * (point.load + kParasiticLoad));
        settling = stimulus.windowFactor() * edges.back();
    }
    timing.window = windowScale * (2 * ramp + settling + 200e-12);

    Plan plan;
    plan.schedule = stimulus.schedule({header_, cell_, corner_.vdd}, unit, point, timing);
    const double step = accuracy.step > 0 ? accuracy.step
                                          : accuracy.stepScale * bench::largestStep(edges, plan.schedule.stop);
    std::ostringstream text;
    text << "option temp=" << spice::temperatureText(corner_.temp) << "\n";
    if (accuracy.tight) text << "option " << kTightTolerances << "\n";
    if (!accuracy.tolerances.empty()) text << "option " << accuracy.tolerances << "\n";
    text << plan.schedule.sources;
    text << "tran " << number(step) << " " << number(plan.schedule.stop) << " 0 " << number(step) << "\n";
    text << "wrdata wave.txt";
    for (const auto& probe : plan.schedule.probes) text << " " << probe;
    text << "\n";
    if (accuracy.tight || !accuracy.tolerances.empty()) text << "option " << tolerances_ << "\n";
    plan.text = text.str();
    return plan;
}

Values Bench::evaluate(const Unit& unit, const Plan& plan, const std::string& waveFile, bool& settled) const {
    const auto& probes = plan.schedule.probes;
    const auto wave = measure::readWrdata(waveFile, probes.size());
    const double temperature = wave.column(probes.size() - 1).front();
    checkTemperature(temperature, spice::temperatureText(corner_.temp));
    auto values = bench::stimulusFor(unit.kind).evaluate({header_, cell_, corner_.vdd}, unit, plan.schedule, wave,
                                                        settled);
    values["temperature"] = temperature;
    return values;
}

std::vector<std::map<std::string, double>> Bench::operatingPoints(const std::vector<DcState>& states) {
    std::vector<std::map<std::string, double>> results(states.size());
    std::vector<std::string> texts(states.size()), keys(states.size());
    std::vector<std::size_t> run;
    for (std::size_t i = 0; i < states.size(); ++i) {
        std::ostringstream text;
        if (cell_.sequential) text << latchText(latchesOf(cell_, states[i]));
        text << "option temp=" << spice::temperatureText(corner_.temp) << "\n";
        for (const auto& input : cell_.inputs) {
            const auto level = states[i].inputs.find(input);
            if (level == states[i].inputs.end()) throw std::logic_error("input state without " + input);
            const std::string v = number(level->second ? corner_.vdd : 0.0);
            text << "alter @v" << input << "[pwl] = [ 0 " << v << " 1 " << v << " ]\n";
        }
        for (const auto& [output, expression] : cell_.threeState)
            text << (states[i].pull < 0 ? bench::fixtureSetting(output, 0, 0)
                                        : bench::fixtureSetting(output, bench::kFloatConductance, states[i].pull));
        text << "op\n";
        for (const auto& output : cell_.outputs) text << "print v(" << output << ")\n";
        texts[i] = text.str();
        keys[i] = spice::Cache::pointKey(deckKey_, texts[i]);
        if (const auto hit = cache_.get(keys[i])) {
            results[i] = hit->get<std::map<std::string, double>>();
            ++counters_.cached;
        } else {
            run.push_back(i);
        }
    }
    if (run.empty()) return results;

    // Batch for the misses. A flip-flop's latch levels are deck parameters, which take a reset, so its
    // states run in order of them and the reset is sent only where they change.
    if (cell_.sequential)
        std::stable_sort(run.begin(), run.end(), [&](auto a, auto b) {
            return latchesOf(cell_, states[a]) < latchesOf(cell_, states[b]);
        });
    const Latches start{false, true};
    auto latches = latchesInSession_;
    std::vector<std::string> commands;
    auto add = [&commands](const std::string& text) {
        std::istringstream lines(text);
        for (std::string line; std::getline(lines, line);) commands.push_back(line);
    };
    for (std::size_t k = 0; k < run.size(); ++k) {
        const auto& text = texts[run[k]];
        if (!cell_.sequential) {
            add(text);
        } else {
            const auto wanted = latchesOf(cell_, states[run[k]]);
            if (wanted != latches) add(latchText(wanted));
            latches = wanted;
            add(text.substr(latchText(wanted).size()));
        }
        commands.push_back("echo adapttables_state_" + std::to_string(k));
    }
    if (cell_.sequential && latches != start) {
        add(latchText(start));
        latches = start;
    }
    ++counters_.batches;
    const auto output = session().batch(commands);
    latchesInSession_ = latches;

    // Output voltages by state
    std::size_t current = 0;
    for (const auto& line : output) {
        if (line.rfind("adapttables_state_", 0) == 0) {
            current = std::stoul(line.substr(18)) + 1;
            continue;
        }
        if (line.find("Error") != std::string::npos || line.find("simulation(s) aborted") != std::string::npos)
            throw std::runtime_error(cell_.name + " operating point: ngspice: " + line);
        for (const auto& name : cell_.outputs) {
            std::string lower = "v(" + name + ") = ";
            std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
            if (line.rfind(lower, 0) == 0 && current < run.size())
                results[run[current]][name] = std::stod(line.substr(lower.size()));
        }
    }
    for (auto i : run) {
        for (const auto& name : cell_.outputs)
            if (!results[i].count(name))
                throw std::runtime_error(cell_.name + ": ngspice printed no v(" + name + ") for an operating point");
        cache_.put(keys[i], results[i]);
    }
    return results;
}

void Bench::calibrate(const Unit& unit, double slewMax, double loadMax) {
    // 100 kOhm first guess
    drive_[unit.label()] = 1e5;
    const auto values = measure(unit, {{slewMax, loadMax}});
    const double settle = std::max(values[0].at("cell_rise") + values[0].at("rise_transition"),
                                   values[0].at("cell_fall") + values[0].at("fall_transition"));
    drive_[unit.label()] = std::max(settle, 10e-12) / (loadMax + kParasiticLoad);
}

std::vector<Values> Bench::measure(const Unit& unit, const std::vector<Point>& points, const Accuracy& accuracy) {
    std::vector<Values> results(points.size());
    std::vector<double> windowScale(points.size(), 1.0);
    std::vector<std::size_t> open;
    for (std::size_t i = 0; i < points.size(); ++i) open.push_back(i);

    for (int attempt = 0; attempt <= kWindowRetries && !open.empty(); ++attempt) {
        // A cached unsettled answer needs no rerun, only a wider window.
        std::vector<std::size_t> run, widen;
        std::vector<Plan> plans(points.size());
        std::vector<std::string> keys(points.size());
        for (auto i : open) {
            plans[i] = plan(unit, points[i], accuracy, windowScale[i]);
            keys[i] = spice::Cache::pointKey(deckKey_, plans[i].text);
            const auto hit = cache_.get(keys[i]);
            if (!hit) {
                run.push_back(i);
            } else if (hit->contains("unsettled")) {
                widen.push_back(i);
            } else {
                results[i] = hit->get<Values>();
                ++counters_.cached;
            }
        }

        // Batch for the misses
        if (!run.empty()) {
            std::vector<std::string> commands;
            std::ofstream control(fs::path(runFolder_) / ("batch" + std::to_string(counters_.batches) + ".cir"));
            control << deckText_.substr(0, deckText_.rfind(".end")) << ".control\nset wr_singlescale\n";
            for (std::size_t k = 0; k < run.size(); ++k) {
                std::istringstream lines(plans[run[k]].text);
                std::string line;
                while (std::getline(lines, line)) {
                    if (line.rfind("wrdata wave.txt", 0) == 0)
                        line.replace(7, 8, "wave" + std::to_string(k) + ".txt");
                    commands.push_back(line);
                    control << line << "\n";
                }
                commands.push_back("echo adapttables_point_" + std::to_string(k));
            }
            control << "quit\n.endc\n.end\n";
            ++counters_.batches;
            for (std::size_t k = 0; k < run.size(); ++k)
                fs::remove(fs::path(runFolder_) / ("wave" + std::to_string(k) + ".txt"));
            auto& running = session();
            const double start = clock();
            const auto output = running.batch(commands);
            const double seconds = clock() - start;
            counters_.simulationSeconds += seconds;
            if (accuracy.tight || accuracy.stepScale != 1.0 || accuracy.step > 0 || !accuracy.tolerances.empty())
                counters_.convergenceSeconds += seconds;

            // Errors by point
            std::vector<std::string> errors(run.size());
            std::size_t current = 0;
            for (const auto& line : output) {
                if (line.rfind("adapttables_point_", 0) == 0) {
                    current = std::stoul(line.substr(18)) + 1;
                    continue;
                }
                const bool bad = line.find("Error") != std::string::npos ||
                                 line.find("Timestep too small") != std::string::npos ||
                                 line.find("simulation(s) aborted") != std::string::npos;
                if (bad && current < run.size() && errors[current].empty()) errors[current] = line;
            }

            // Evaluate and cache
            for (std::size_t k = 0; k < run.size(); ++k) {
                const auto i = run[k];
                if (!errors[k].empty())
                    throw std::runtime_error(unit.label() + " at slew " + number(points[i].slew) + " load " +
                                             number(points[i].load) + ": ngspice: " + errors[k]);
                bool settled = true;
                const auto wave = (fs::path(runFolder_) / ("wave" + std::to_string(k) + ".txt")).string();
                try {
                    results[i] = evaluate(unit, plans[i], wave, settled);
                } catch (const std::exception& error) {
                    throw std::runtime_error(unit.label() + " at slew " + number(points[i].slew) + " load " +
                                             number(points[i].load) + ": " + error.what());
                }
                ++counters_.transients;
                if (settled) {
                    cache_.put(keys[i], results[i]);
                } else {
                    cache_.put(keys[i], nlohmann::json{{"unsettled", true}});
                    widen.push_back(i);
                }
            }
        }
        for (auto i : widen) {
            windowScale[i] *= 2;
            ++counters_.retries;
        }
        open = widen;
    }
    if (!open.empty())
        throw std::runtime_error(unit.label() + ": output still moving after " + std::to_string(kWindowRetries) +
                                 " window doublings at slew " + number(points[open[0]].slew) + " load " +
                                 number(points[open[0]].load));
    return results;
}

}  // namespace adapt::job
