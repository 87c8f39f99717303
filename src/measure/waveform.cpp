#include "measure/waveform.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace adapt::measure {

namespace {

std::string number(double value) {
    std::ostringstream out;
    out << value;
    return out.str();
}

void checkSamples(const std::vector<double>& time, const std::vector<double>& v) {
    if (time.empty())
        throw MeasureError("waveform has no samples");
    if (time.size() != v.size())
        throw MeasureError("waveform has " + std::to_string(time.size()) + " time points but " +
                           std::to_string(v.size()) + " values");
    if (!std::is_sorted(time.begin(), time.end()))
        throw MeasureError("waveform time is not ascending");
}

// Caller keeps t in range
double valueAt(const std::vector<double>& time, const std::vector<double>& v, double t) {
    const auto upper = std::lower_bound(time.begin(), time.end(), t);
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i >= time.size())
        return v.back();
    if (i == 0 || time[i] == t)
        return v[i];
    const double fraction = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return v[i - 1] + fraction * (v[i] - v[i - 1]);
}

bool parseField(const std::string& field, double& value) {
    const char* begin = field.c_str();
    char* end = nullptr;
    value = std::strtod(begin, &end);
    return end == begin + field.size() && std::isfinite(value);
}

}  // namespace

const std::vector<double>& Waveform::column(std::size_t i) const {
    if (i >= columns.size())
        throw MeasureError("waveform has no column " + std::to_string(i) + " (it has " +
                           std::to_string(columns.size()) + ")");
    return columns[i];
}

Waveform readWrdata(const std::string& path, std::size_t expectedColumns) {
    std::ifstream in(path);
    if (!in)
        throw MeasureError("cannot open wrdata file " + path);

    Waveform wave;
    wave.columns.resize(expectedColumns);
    std::string line;
    std::size_t lineNumber = 0;
    while (std::getline(in, line)) {
        ++lineNumber;
        std::istringstream fields(line);
        std::vector<std::string> row;
        for (std::string field; fields >> field;)
            row.push_back(field);
        if (row.empty())
            continue;

        const std::string where = path + " line " + std::to_string(lineNumber);
        if (row.size() != expectedColumns + 1)
            throw MeasureError(where + " has " + std::to_string(row.size()) + " fields, expected " +
                               std::to_string(expectedColumns + 1));

        std::vector<double> values(row.size());
        for (std::size_t i = 0; i < row.size(); ++i)
            if (!parseField(row[i], values[i]))
                throw MeasureError(where + ": '" + row[i] + "' is not a number");

        if (!wave.time.empty() && values[0] < wave.time.back())
            throw MeasureError(where + ": time goes backwards");

        wave.time.push_back(values[0]);
        for (std::size_t i = 0; i < expectedColumns; ++i)
            wave.columns[i].push_back(values[i + 1]);
    }

    if (wave.time.empty())
        throw MeasureError("wrdata file " + path + " holds no data");
    return wave;
}

double crossing(const std::vector<double>& time, const std::vector<double>& v, double level,
                bool rising, double after, double before) {
    checkSamples(time, v);

    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        if (time[i + 1] <= after)
            continue;
        if (time[i] > before)
            break;

        const bool crosses = rising ? (v[i] < level && v[i + 1] >= level)
                                    : (v[i] > level && v[i + 1] <= level);
        if (!crosses)
            continue;

        // Take a crossing on a sample at that sample's time to keep rounding from moving it.
        double t = time[i + 1];
        if (v[i + 1] != level) {
            const double fraction = (level - v[i]) / (v[i + 1] - v[i]);
            t = std::clamp(time[i] + fraction * (time[i + 1] - time[i]), time[i], time[i + 1]);
        }
        if (t > after && t <= before)
            return t;
    }

    throw MeasureError(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " +
                       number(level) + " V in (" + number(after) + ", " + number(before) + "] s");
}

Edge measureEdge(const Waveform& wave, std::size_t inputColumn, std::size_t outputColumn,
                 bool inputRising, bool outputRising, double vlow, double vhigh,
                 const Thresholds& thresholds, double after, double before) {
    if (!(vhigh > vlow))
        throw MeasureError("supply swing " + number(vlow) + " to " + number(vhigh) + " V is empty");
    if (!(thresholds.slewLower < thresholds.slewUpper))
        throw MeasureError("slew thresholds " + number(thresholds.slewLower) + " and " +
                           number(thresholds.slewUpper) + " are not in order");
    if (!(thresholds.derate > 0))
        throw MeasureError("slew derate " + number(thresholds.derate) + " is not positive");

    const auto& input = wave.column(inputColumn);
    const auto& output = wave.column(outputColumn);
    const double swing = vhigh - vlow;

    // Delay crossings
    const double inputTime = crossing(wave.time, input, vlow + thresholds.input * swing,
                                      inputRising, after, before);

    // Search the output from the window start, because a slow ramp can let it cross
    // first (negative delay).
    const double outputTime = crossing(wave.time, output, vlow + thresholds.output * swing,
                                       outputRising, after, before);

    // Transition crossings
    const double lowerTime = crossing(wave.time, output, vlow + thresholds.slewLower * swing,
                                      outputRising, after, before);
    const double upperTime = crossing(wave.time, output, vlow + thresholds.slewUpper * swing,
                                      outputRising, after, before);
    const double span = outputRising ? upperTime - lowerTime : lowerTime - upperTime;
    if (!(span > 0))
        throw MeasureError("output crosses its slew thresholds out of order in (" + number(after) +
                           ", " + number(before) + "] s");

    Edge edge;
    edge.delay = outputTime - inputTime;
    edge.transition = span / thresholds.derate;
    return edge;
}

double integrate(const std::vector<double>& time, const std::vector<double>& v, double t0,
                 double t1) {
    checkSamples(time, v);
    if (!(t0 <= t1))
        throw MeasureError("integration range " + number(t0) + " to " + number(t1) + " s is reversed");
    if (!(t0 >= time.front() && t1 <= time.back()))
        throw MeasureError("integration range " + number(t0) + " to " + number(t1) +
                           " s is outside the data (" + number(time.front()) + " to " +
                           number(time.back()) + " s)");

    double previousTime = t0;
    double previousValue = valueAt(time, v, t0);
    double sum = 0;
    const auto first = std::upper_bound(time.begin(), time.end(), t0);
    for (std::size_t i = static_cast<std::size_t>(first - time.begin()); i < time.size() && time[i] < t1; ++i) {
        sum += 0.5 * (previousValue + v[i]) * (time[i] - previousTime);
        previousTime = time[i];
        previousValue = v[i];
    }
    sum += 0.5 * (previousValue + valueAt(time, v, t1)) * (t1 - previousTime);
    return sum;
}

}  // namespace adapt::measure
