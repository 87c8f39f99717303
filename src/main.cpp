#include <CLI/CLI.hpp>
#include <cstdio>
#include <iostream>

#include "job/characterise.h"
#include "job/converge.h"
#include "job/grids.h"
#include "job/pending.h"
#include "job/library.h"
#include "job/prove.h"
#include "job/sidebyside.h"
#include "kit/kit.h"
#include "report/report.h"

using namespace adapt;

int main(int argc, char** argv) {
    CLI::App app{"AdaptTables: Liberty timing models from few ngspice runs, proven against direct runs"};
    app.require_subcommand(1);
    std::string root = ".", build = "build";
    app.add_option("--root", root, "project root")->capture_default_str();
    app.add_option("--build", build, "build folder")->capture_default_str();

    job::Job job;
    job::CharacteriseOptions characteriseOptions;
    auto* characterise = app.add_subcommand("characterise", "sample, fit, grid and prove one cell at one corner");
    characterise->add_option("--kit", job.kit)->required();
    characterise->add_option("--variant", job.variant)->capture_default_str();
    characterise->add_option("--corner", job.corner)->required();
    characterise->add_option("--cell", job.cell)->required();
    characterise->add_option("--unit", characteriseOptions.unit,
                             "rebuild one unit into the cell's earlier model, as signoff's fault builds do");

    std::string kitName, variant = "plain", corner;
    auto* write = app.add_subcommand("write", "write the Liberty of one corner from its models");
    write->add_option("--kit", kitName)->required();
    write->add_option("--variant", variant)->capture_default_str();
    write->add_option("--corner", corner)->required();
    std::string rebuiltUnit;
    write->add_option("--rebuilt-unit", rebuiltUnit, "accept a model with this unit rebuilt alone (make rebuild-one)");

    job::ProveOptions proveOptions;
    auto* prove = app.add_subcommand("prove", "prove a written Liberty against direct ngspice runs");
    prove->add_option("--kit", proveOptions.kit)->required();
    prove->add_option("--variant", proveOptions.variant)->capture_default_str();
    prove->add_option("--corner", proveOptions.corner)->required();
    prove->add_option("--lib", proveOptions.library, "Liberty file (default: the corner's written one)");
    prove->add_option("--cell", proveOptions.cells, "only these cells");
    prove->add_option("--pending", proveOptions.pending)->capture_default_str();
    prove->add_option("--rebuilt-unit", proveOptions.rebuiltUnit,
                      "accept a model with this unit rebuilt alone (make rebuild-one)");

    std::string unitLabel;
    auto* grid = app.add_subcommand("grid", "simulate the dense truth grid of one unit into tests/cases/model");
    grid->add_option("--kit", job.kit)->required();
    grid->add_option("--variant", job.variant)->capture_default_str();
    grid->add_option("--corner", job.corner)->required();
    grid->add_option("--cell", job.cell)->required();
    grid->add_option("--unit", unitLabel, "unit label, such as A@!B>X")->required();

    auto* checkGrids = app.add_subcommand("check-grids", "look the written tables up at every node of their grids");
    checkGrids->add_option("--kit", kitName)->required();
    checkGrids->add_option("--variant", variant)->capture_default_str();
    checkGrids->add_option("--corner", corner)->required();

    job::SideBySideRequest benchRequest;
    std::string benchFile;
    auto* bench = app.add_subcommand("bench", "run the kit's grid of one unit and the job side by side");
    bench->add_option("--kit", benchRequest.kit)->required();
    bench->add_option("--corner", benchRequest.corner)->required();
    bench->add_option("--cell", benchRequest.cell)->required();
    bench->add_option("--unit", benchRequest.unit, "unit label, such as A@!B>X")->required();
    bench->add_option("--out", benchFile, "JSON file of the figures")->required();

    job::Job probeJob;
    std::vector<std::string> probeUnits;
    std::string probeTolerances;
    auto* converge = app.add_subcommand("converge", "move of each unit's slowest-slew, smallest-load sample in the tight run");
    converge->add_option("--kit", probeJob.kit)->required();
    converge->add_option("--corner", probeJob.corner)->required();
    converge->add_option("--cell", probeJob.cell)->required();
    converge->add_option("--unit", probeUnits, "units, every unit of the cell when none is given");
    converge->add_option("--tolerances", probeTolerances, "tolerances of the compared run, the deck's when empty");

    std::string pendingFile = "signoff/pending", configFolder = "signoff";
    auto* checkPending = app.add_subcommand("check-pending", "fail on pending rows that waive an accuracy check or cannot be read");
    checkPending->add_option("--pending", pendingFile)->capture_default_str();
    checkPending->add_option("--configs", configFolder, "folder of the signoff configurations")->capture_default_str();

    std::string group = "ci", list;
    bool makeRules = false;
    auto* jobs = app.add_subcommand("jobs", "list the jobs of a corner group");
    jobs->add_option("--group", group, "ci, release, all, or KIT/CORNER for one corner and its anchor")->capture_default_str();
    auto* makeFlag = jobs->add_flag("--make", makeRules, "print make rules instead of commands");
    auto* listOption = jobs->add_option("--list", list, "only the anchor or the later jobs, bare commands");
    listOption->excludes(makeFlag);

    report::Options reportOptions;
    auto* report = app.add_subcommand("report", "write the release report from the models of the CI corners");
    report->add_option("--out", reportOptions.output)->capture_default_str();
    report->add_option("--timing", reportOptions.timingFile, "file with measured CI times");
    report->add_option("--source", reportOptions.source, "the run that built the models, for the report's first line");
    report->add_option("--bench", reportOptions.bench, "folder of the side-by-side bench files (default BUILD/bench)");

    CLI11_PARSE(app, argc, argv);

    try {
        if (*characterise) {
            job.root = root;
            job.build = build;
            const bool whole = characteriseOptions.unit.empty();
            try {
                job::characterise(job, characteriseOptions);
            } catch (const std::exception& error) {
                // the corner is written without this cell, which its library names as left out
                if (whole) {
                    job::recordFailure(job, error.what());
                    job::recordDone(job);
                }
                throw;
            }
            if (whole) job::recordDone(job);
            return 0;
        }
        if (*write) {
            const auto leftOut = job::writeLibrary(root, build, kitName, variant, corner, rebuiltUnit);
            std::cout << "wrote " << job::libraryPath(build, kitName, variant, corner) << "\n";
            const double temperature = kit::load(root, kitName).corner(corner).temp;
            if (temperature < -40 || temperature > 125)
                std::cout << "model extrapolation: " << corner << " lies outside -40 to 125 C\n";
            for (const auto& item : leftOut) std::cout << "left out: " << item << "\n";
            return 0;
        }
        if (*grid) {
            job.root = root;
            job.build = build;
            const auto path = job::gridPath(root, job.kit, job.variant, job.corner, job.cell, unitLabel);
            job::writeTruthGrid(path, job::simulateGrid(job, unitLabel));
            std::cout << "wrote " << path << "\n";
            return 0;
        }
        if (*bench) {
            benchRequest.root = root;
            benchRequest.build = build;
            const auto figures = job::runSideBySide(benchRequest);
            job::writeSideBySide(benchFile, figures);
            std::cout << job::sideBySideSummary(figures) << "wrote " << benchFile << "\n";
            return 0;
        }
        if (*converge) {
            probeJob.root = root;
            probeJob.build = build;
            for (const auto& probe : job::probeTight(probeJob, probeUnits, probeTolerances)) {
                char line[240];
                std::snprintf(line, sizeof line, "%.3f of the limit, %s %.3f ps against %.3f ps, %.1f s and %.1f s",
                              probe.worstRatio, probe.worstQuantity.c_str(), 1e12 * probe.deck.at(probe.worstQuantity),
                              1e12 * probe.tight.at(probe.worstQuantity), probe.deckSeconds, probe.tightSeconds);
                std::cout << probeJob.kit << " " << probeJob.corner << " " << probeJob.cell << " " << probe.unit
                          << ": " << line << "\n";
            }
            return 0;
        }
        if (*checkGrids) return job::checkGrids(root, build, kitName, variant, corner, std::cout) == 0 ? 0 : 1;
        if (*checkPending) {
            const auto violations = job::pendingViolations(pendingFile, job::readConfigurations(configFolder));
            for (const auto& violation : violations) std::cout << "MISS     " << violation << "\n";
            std::cout << (violations.empty() ? "PENDING PASS " : "PENDING FAIL ") << pendingFile << ": "
                      << violations.size() << " rows may not stand\n";
            return violations.empty() ? 0 : 1;
        }
        if (*prove) {
            proveOptions.root = root;
            proveOptions.build = build;
            return job::prove(proveOptions) == 0 ? 0 : 1;
        }
        if (*jobs) {
            const auto lines = listOption->count() ? job::jobCommands(root, build, group, list)
                                                   : job::jobList(root, build, group, makeRules);
            for (const auto& line : lines) std::cout << line << "\n";
            return 0;
        }
        if (*report) {
            reportOptions.root = root;
            reportOptions.build = build;
            report::write(reportOptions);
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "adapttables: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
