#pragma once

#include <string>
#include <utility>
#include <vector>

#include "job/bench.h"
#include "job/characterise.h"

namespace adapt::job {

// One unit's sample at the slowest slew and smallest load, at given tolerances and in the tight run
struct TightProbe {
    std::string unit;
    Values deck, tight;
    double worstRatio = 0;   // of the 0.2% or 0.05 ps limit
    std::string worstQuantity;
    double deckSeconds = 0, tightSeconds = 0;
};

// Every unit of the cell when units is empty; tolerances empty for the deck's own
std::vector<TightProbe> probeTight(const Job& job, const std::vector<std::string>& units,
                                   const std::string& tolerances);

// Move as a fraction of the limit
double convergenceRatio(double deck, double fine);
// Largest move over the four quantities, the first of equals; throws on a missing quantity
std::pair<std::string, double> largestMove(const Values& deck, const Values& fine);

}  // namespace adapt::job
