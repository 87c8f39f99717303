#include "job/converge.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <tuple>

#include "kit/kit.h"

namespace adapt::job {

double convergenceRatio(double deck, double fine) {
    if (!std::isfinite(deck) || !std::isfinite(fine)) throw std::invalid_argument("convergence value not finite");
    return std::fabs(fine - deck) / std::max(0.002 * std::fabs(deck), 0.05e-12);
}

std::pair<std::string, double> largestMove(const Values& deck, const Values& fine) {
    std::pair<std::string, double> largest{"", -1};
    for (const auto& quantity : kQuantities) {
        const auto coarse = deck.find(quantity), tight = fine.find(quantity);
        if (coarse == deck.end() || tight == fine.end()) throw std::invalid_argument("no " + quantity + " to compare");
        const double ratio = convergenceRatio(coarse->second, tight->second);
        if (ratio > largest.second) largest = {quantity, ratio};
    }
    return largest;
}

std::vector<TightProbe> probeTight(const Job& job, const std::vector<std::string>& units,
                                   const std::string& tolerances) {
    const auto kit = kit::load(job.root, job.kit);
    const auto& corner = kit.corner(job.corner);
    const auto cells = kit::loadCells(job.root, job.kit);
    const auto& cell = kit::findCell(cells, job.cell);
    const auto domain = cellDomain(kit, corner.name, cell);

    std::vector<Unit> chosen;
    if (units.empty()) chosen = cellUnits(cell);
    for (const auto& label : units) chosen.push_back(findUnit(cell, label));

    Bench bench(job.root, job.build, kit, job.variant, corner, cell, "converge");
    const Point point{domain.domain.slewMax, domain.domain.loadMin};
    std::vector<TightProbe> probes;
    for (const auto& unit : chosen) {
        bench.calibrate(unit, domain.domain.slewMax, domain.domain.loadMax);
        TightProbe probe;
        probe.unit = unit.label();
        double before = bench.counters().simulationSeconds;
        Accuracy deck;
        deck.tolerances = tolerances;
        probe.deck = bench.measure(unit, {point}, deck).front();
        probe.deckSeconds = bench.counters().simulationSeconds - before;
        before = bench.counters().simulationSeconds;
        probe.tight = bench.measure(unit, {point}, Accuracy{1.0, 0, true}).front();
        probe.tightSeconds = bench.counters().simulationSeconds - before;
        std::tie(probe.worstQuantity, probe.worstRatio) = largestMove(probe.deck, probe.tight);
        probes.push_back(probe);
    }
    bench.finish();
    return probes;
}

}  // namespace adapt::job
