#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace adapt::measure {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// wrdata with wr_singlescale
struct Waveform {
    std::vector<double> time;
    std::vector<std::vector<double>> columns;
    const std::vector<double>& column(std::size_t i) const;
};

// Expects 1 + expectedColumns fields
Waveform readWrdata(const std::string& path, std::size_t expectedColumns);

// Interpolated crossing in (after, before]
double crossing(const std::vector<double>& time, const std::vector<double>& v, double level,
                bool rising, double after, double before);

struct Thresholds {
    double input = 0.5;        // fractions of the swing
    double output = 0.5;
    double slewLower = 0.2;
    double slewUpper = 0.8;
    double derate = 1.0;
};

struct Edge {
    double delay = 0;          // threshold to threshold, seconds
    double transition = 0;     // slew span over derate
};

Edge measureEdge(const Waveform& wave, std::size_t inputColumn, std::size_t outputColumn,
                 bool inputRising, bool outputRising, double vlow, double vhigh,
                 const Thresholds& thresholds, double after, double before);

// Trapezoidal over [t0, t1]
double integrate(const std::vector<double>& time, const std::vector<double>& v, double t0,
                 double t1);

}  // namespace adapt::measure
