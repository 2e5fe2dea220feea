// ---------------------------------------------------------------------------
// waveform.cpp  the input edge of every deck
// ---------------------------------------------------------------------------
#include "characterise/waveform.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

const std::vector<double>& waveform_shares() {
    static const std::vector<double> shares = {0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5,
                                               0.6,  0.7,  0.8,  0.85, 0.9, 0.95, 0.98, 0.99};
    return shares;
}

void check_shape(const EdgeShape& shape, const std::string& where) {
    if (shape.times.size() < 2 || shape.times.size() != shape.shares.size())
        throw Error(where + ": an edge needs two points or more, each with a time and a share");
    if (shape.shares.front() != 0 || shape.shares.back() != 1) throw Error(where + ": an edge's shares run from 0 to 1");
    for (size_t k = 1; k < shape.times.size(); ++k)
        if (!(shape.times[k] > shape.times[k - 1]) || !(shape.shares[k] > shape.shares[k - 1]))
            throw Error(where + ": an edge's times and shares must rise");
}

EdgeShape straight_edge() { return EdgeShape{{0.0, 1.0}, {0.0, 1.0}}; }

namespace {

// the time at which the shape has made the share, straight between points
double time_at(const EdgeShape& shape, double share) {
    if (share < shape.shares.front() || share > shape.shares.back()) throw Error("a share outside the edge");
    auto upper = std::lower_bound(shape.shares.begin(), shape.shares.end(), share);
    size_t k = static_cast<size_t>(upper - shape.shares.begin());
    if (k == 0) return shape.times.front();
    double s0 = shape.shares[k - 1], s1 = shape.shares[k];
    return shape.times[k - 1] + (share - s0) / (s1 - s0) * (shape.times[k] - shape.times[k - 1]);
}

// the shares of the edge at its lower and upper slew thresholds
std::pair<double, double> threshold_shares(const LibraryHeader& header, bool rising) {
    if (rising) return {header.slew_lower_rise / 100.0, header.slew_upper_rise / 100.0};
    return {1 - header.slew_upper_fall / 100.0, 1 - header.slew_lower_fall / 100.0};
}

double slew_span(const EdgeShape& shape, const LibraryHeader& header, bool rising) {
    auto [lower, upper] = threshold_shares(header, rising);
    if (!(upper > lower)) throw Error("the library's upper slew thresholds are not above the lower ones");
    if (!(header.slew_derate > 0)) throw Error("the library's slew derate is not above 0");
    return time_at(shape, upper) - time_at(shape, lower);
}

}  // namespace

std::vector<double> slew_times(const EdgeShape& shape, const LibraryHeader& header, bool rising) {
    check_shape(shape, "the input edge");
    double scale = header.slew_derate / slew_span(shape, header, rising);
    std::vector<double> out;
    for (double time : shape.times) out.push_back((time - shape.times.front()) * scale);
    return out;
}

double threshold_time(const EdgeShape& shape, const LibraryHeader& header, bool rising) {
    check_shape(shape, "the input edge");
    double share = rising ? header.input_threshold_rise / 100.0 : 1 - header.input_threshold_fall / 100.0;
    double scale = header.slew_derate / slew_span(shape, header, rising);
    return (time_at(shape, share) - shape.times.front()) * scale;
}

DriverWaveform read_driver_waveform_output(const std::string& output, const std::string& label) {
    const std::vector<double>& shares = waveform_shares();
    std::map<std::string, std::map<size_t, double>> seen;
    bool done = false;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        if (line.rfind("@done", 0) == 0) {
            done = true;
            continue;
        }
        if (line.rfind("@unsettled", 0) == 0) throw Error(label + ": the driver's output did not settle: '" + line + "'");
        if (line.rfind("@share", 0) != 0) continue;
        std::vector<std::string> words = split_words(line);
        double index = 0, seconds = 0;
        if (words.size() != 4 || (words[1] != "rise" && words[1] != "fall") || !parse_number(words[2], index) || !parse_number(words[3], seconds) ||
            index < 0 || index >= static_cast<double>(shares.size()) || index != std::floor(index))
            throw Error(label + ": a share line of no known form: '" + line + "'");
        if (!seen[words[1]].emplace(static_cast<size_t>(index), seconds).second) throw Error(label + ": '" + line + "' given twice");
    }
    if (!done) throw Error(label + ": no @done line");
    DriverWaveform out;
    for (const char* edge : {"rise", "fall"}) {
        const std::map<size_t, double>& times = seen[edge];
        EdgeShape shape;
        for (size_t k = 0; k < shares.size(); ++k) {
            auto at = times.find(k);
            if (at == times.end()) throw Error(label + ": no " + std::string(edge) + " time at share " + general(shares[k], 4));
            shape.times.push_back(at->second);
            shape.shares.push_back(k == 0 ? 0.0 : k + 1 == shares.size() ? 1.0 : shares[k]);
        }
        double first = shape.times.front();
        for (double& time : shape.times) time -= first;
        check_shape(shape, label + " " + edge);
        (std::string(edge) == "rise" ? out.rise : out.fall) = shape;
    }
    return out;
}

}  // namespace epoch
