#pragma once

#include <string>
#include <vector>

#include "liberty/parser.h"
#include "table/table.h"

namespace adapt::liberty {

// Shipped Liberty units and thresholds
struct Header {
    // One library unit in SI
    double timeUnit = 0;
    double capUnit = 0;
    double voltageUnit = 0;
    double currentUnit = 0;
    double leakageUnit = 0;
    double resistanceUnit = 0;
    // Unit texts for the writer
    std::string timeText, capText, voltageText, currentText, leakageText, resistanceText;

    // Thresholds as swing fractions
    double inputRise = 0, inputFall = 0;
    double outputRise = 0, outputFall = 0;
    double slewLowerRise = 0, slewUpperRise = 0;
    double slewLowerFall = 0, slewUpperFall = 0;
    double slewDerate = 0;

    double time(double seconds) const { return seconds / timeUnit; }
    double cap(double farads) const { return farads / capUnit; }
    double leakage(double watts) const { return watts / leakageUnit; }
    double voltage(double volts) const { return volts / voltageUnit; }
    double seconds(double libraryTime) const { return libraryTime * timeUnit; }
    double farads(double libraryCap) const { return libraryCap * capUnit; }
    double watts(double libraryLeakage) const { return libraryLeakage * leakageUnit; }

    // Full-swing ramp for a slew
    double rampForSlew(double slew, bool rising) const;
    double slewFromThresholdTime(double seconds, bool rising) const;
};

// Throws ParseError when garbled
Header readHeader(const Group& library);

// "1ns" in s gives 1e-9
double unitValue(const std::string& text, const std::string& baseUnit);

// Delay table index, in SI
struct CellIndex {
    std::vector<double> slew;
    std::vector<double> load;
};
CellIndex readCellIndex(const Group& library, const Header& header, const std::string& cell);

// Table group in SI units
table::Table readTable(const Group& tableGroup, const Header& header, bool timeValues = true);

}  // namespace adapt::liberty
