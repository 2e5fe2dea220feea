// ---------------------------------------------------------------------------
// threshold.cpp  constant-current threshold of a PMOS flavour
// ---------------------------------------------------------------------------
#include "ageing/threshold.h"

#include <cctype>
#include <cmath>
#include <map>

#include <Eigen/Dense>

#include "base/error.h"
#include "base/text.h"
#include "spice/deck.h"
#include "spice/library.h"
#include "spice/measure.h"
#include "spice/models.h"

namespace epoch {

namespace {

constexpr double current_per_square = 100e-9;
constexpr size_t fit_points         = 5;

std::string amperes(double value) { return general(value * 1e9, 6) + " nA"; }

std::string volts(double value) { return general(value, 6) + " V"; }

std::string deck_number(double value) { return general(value, 10); }

bool whole_number(const std::string& word, size_t& value) {
    double parsed = 0;
    if (!parse_number(word, parsed) || parsed < 0 || parsed > 1e9 || parsed != std::floor(parsed)) return false;
    value = static_cast<size_t>(parsed);
    return true;
}

// solutions of c0 + c1 u + c2 u^2 = 0, in the form that keeps its digits
std::vector<double> quadratic_roots(double c0, double c1, double c2) {
    if (std::abs(c2) <= 1e-12 * (std::abs(c1) + std::abs(c0))) {
        if (c1 == 0) return {};
        return {-c0 / c1};
    }
    double discriminant = c1 * c1 - 4 * c2 * c0;
    if (discriminant < 0) return {};
    double q = -0.5 * (c1 + std::copysign(std::sqrt(discriminant), c1));
    if (q == 0) return {0.0};
    return {q / c2, c0 / q};
}

}  // namespace

// ---------------------------------------------------------------------------
// fin and current
// ---------------------------------------------------------------------------

FinGeometry fin_geometry(const std::string& model_text, const std::string& model, const std::string& source) {
    std::map<std::string, std::string> cards = read_model_cards(model_text, source);
    auto card = cards.find(lower(model));
    if (card == cards.end()) throw Error(source + ": no .model card " + model);

    // key = value pairs, with '=' touching either word or neither
    std::string spaced;
    for (const std::string& raw : split(card->second, '\n')) {
        std::string line = trim(raw);
        if (starts_with(line, "+")) line = line.substr(1);
        for (char c : line) spaced += c == '=' ? std::string(" = ") : std::string(1, c);
        spaced += "\n";
    }
    std::vector<std::string> words = split_words(spaced);

    std::map<std::string, double> found;
    for (size_t at = 0; at + 2 < words.size(); ++at) {
        if (words[at + 1] != "=") continue;
        std::string key = lower(words[at]);
        if (key != "hfin" && key != "tfin") continue;
        if (found.count(key)) throw Error(source + ": .model " + model + " gives " + key + " twice");
        double value = 0;
        if (!parse_spice_number(words[at + 2], value)) throw Error(source + ": .model " + model + " " + key + " is not a number ('" + words[at + 2] + "')");
        if (!(value > 0)) throw Error(source + ": .model " + model + " " + key + " is not above 0");
        found[key] = value;
    }
    for (const char* key : {"hfin", "tfin"})
        if (!found.count(key)) throw Error(source + ": .model " + model + " has no " + key);
    return FinGeometry{found.at("hfin"), found.at("tfin")};
}

double threshold_current(const FinGeometry& fin, double length) {
    if (!(fin.hfin > 0) || !(fin.tfin > 0)) throw Error("the fin height and thickness must be above 0");
    if (!(length > 0)) throw Error("the channel length must be above 0");
    return current_per_square * (2 * fin.hfin + fin.tfin) / length;
}

// ---------------------------------------------------------------------------
// deck
// ---------------------------------------------------------------------------

std::string threshold_label(const ThresholdSweep& sweep) {
    std::string process = upper(sweep.process);
    return sweep.model + " threshold at " + (process.empty() ? "" : process + ", ") + general(sweep.temperature, 6) + " C";
}

Job threshold_job(const std::string& decks_folder, const std::string& models_path, const ThresholdSweep& sweep) {
    std::string label = threshold_label(sweep);
    std::vector<std::string> words = split_words(sweep.model);
    if (words.size() != 1 || words.front() != sweep.model) throw Error(label + ": the model name must be one word");
    if (!std::isfinite(sweep.temperature)) throw Error(label + ": no temperature");
    if (!(sweep.length > 0) || !(sweep.vds > 0)) throw Error(label + ": the length and |Vds| must be above 0");
    if (!(sweep.step > 0) || !(sweep.stop > sweep.step)) throw Error(label + ": the sweep must step above 0 and stop above one step");
    if (!(sweep.current > 0)) throw Error(label + ": no threshold current");

    std::map<std::string, std::string> values = {
        {"models", models_path},
        {"temp",   deck_number(sweep.temperature)},
        {"model",  sweep.model},
        {"length", deck_number(sweep.length)},
        {"vds",    deck_number(sweep.vds)},
        {"stop",   deck_number(sweep.stop)},
        {"step",   deck_number(sweep.step)},
    };
    Job job;
    job.name = label;
    job.deck = fill_template(load_template(decks_folder, "vth.sp"), values, decks_folder + "/vth.sp");
    job.points = 1;
    job.check = [sweep](const std::string& output) { measured_threshold(output, sweep); };
    return job;
}

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

std::vector<SweepPoint> read_threshold_output(const std::string& output, const std::string& label) {
    std::vector<SweepPoint> points;
    bool done = false;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::vector<std::string> words = split_words(line);
        if (words.empty()) continue;
        const std::string& tag = words.front();

        if (!starts_with(tag, "@")) {
            std::vector<std::string> found = error_lines(line);
            if (!found.empty()) throw Error(label + ": ngspice: " + found.front());
            continue;
        }
        if (done) throw Error(label + ": line after @done: '" + line + "'");

        if (tag == "@done") {
            size_t count = 0;
            if (words.size() != 2 || !whole_number(words[1], count)) throw Error(label + ": garbled line '" + line + "'");
            if (count != points.size())
                throw Error(label + ": @done counts " + std::to_string(count) + " points, but " + std::to_string(points.size()) + " were printed");
            done = true;
            continue;
        }
        if (tag != "@iv") throw Error(label + ": unexpected line '" + line + "'");

        // index, |Vgs|, |Id|
        size_t index = 0;
        SweepPoint point;
        if (words.size() != 4 || !whole_number(words[1], index) || !parse_number(words[2], point.vgs) || !parse_number(words[3], point.id) ||
            point.vgs < 0 || point.id < 0)
            throw Error(label + ": garbled line '" + line + "'");
        if (index < points.size()) throw Error(label + ": point " + std::to_string(index) + " is printed twice ('" + line + "')");
        if (index > points.size())
            throw Error(label + ": point " + std::to_string(points.size()) + " is missing before '" + line + "'");
        if (!points.empty() && point.vgs <= points.back().vgs)
            throw Error(label + ": |Vgs| does not rise at point " + std::to_string(index) + " ('" + line + "')");
        points.push_back(point);
    }
    if (!done) throw Error(label + ": no @done line, so the sweep did not finish");
    if (points.size() < fit_points)
        throw Error(label + ": " + std::to_string(points.size()) + " sweep points, fewer than the fit's " + std::to_string(fit_points));
    return points;
}

// ---------------------------------------------------------------------------
// fit
// ---------------------------------------------------------------------------

double fit_threshold(const std::vector<SweepPoint>& points, double current, const std::string& label) {
    if (!(current > 0) || !std::isfinite(current)) throw Error(label + ": the threshold current must be above 0");
    if (points.size() < fit_points)
        throw Error(label + ": " + std::to_string(points.size()) + " sweep points, fewer than the fit's " + std::to_string(fit_points));
    for (size_t at = 0; at < points.size(); ++at) {
        if (!(points[at].id >= 0) || !std::isfinite(points[at].id) || !std::isfinite(points[at].vgs))
            throw Error(label + ": point " + std::to_string(at) + " has no usable |Id|");
        if (at > 0 && !(points[at].vgs > points[at - 1].vgs)) throw Error(label + ": |Vgs| does not rise at point " + std::to_string(at));
    }

    // bracketing interval
    const size_t count = points.size();
    if (points.front().id >= current)
        throw Error(label + ": |Id| is already " + amperes(points.front().id) + " at |Vgs| = " + volts(points.front().vgs) +
                    ", at or above the threshold current of " + amperes(current) + ", so the crossing lies below the sweep");
    size_t high = 1;
    while (high < count && points[high].id < current) ++high;
    if (high == count)
        throw Error(label + ": |Id| never reaches the threshold current of " + amperes(current) + " and ends at " + amperes(points.back().id) +
                    " at |Vgs| = " + volts(points.back().vgs));
    for (size_t at = high + 1; at < count; ++at)
        if (points[at].id < current)
            throw Error(label + ": |Id| falls back below the threshold current at |Vgs| = " + volts(points[at].vgs) +
                        ", so the crossing is not unique");
    const size_t low = high - 1;
    if (!(points[low].id > 0)) throw Error(label + ": |Id| is 0 at |Vgs| = " + volts(points[low].vgs) + ", next to the crossing");

    // the five points nearest a first, straight-line estimate
    const double log_current = std::log(current);
    const double log_low = std::log(points[low].id), log_high = std::log(points[high].id);
    const double estimate = points[low].vgs + (points[high].vgs - points[low].vgs) * (log_current - log_low) / (log_high - log_low);
    size_t first = low, last = high;
    while (last - first + 1 < fit_points) {
        bool left = first > 0, right = last + 1 < count;
        if (left && (!right || estimate - points[first - 1].vgs <= points[last + 1].vgs - estimate))
            --first;
        else
            ++last;
    }

    // ln |Id| against |Vgs|, centred and scaled on the bracket
    const double middle = 0.5 * (points[low].vgs + points[high].vgs);
    const double width = points[high].vgs - points[low].vgs;
    Eigen::Matrix<double, fit_points, 3> basis;
    Eigen::Matrix<double, fit_points, 1> target;
    for (size_t row = 0; row < fit_points; ++row) {
        const SweepPoint& point = points[first + row];
        if (!(point.id > 0)) throw Error(label + ": |Id| is 0 at |Vgs| = " + volts(point.vgs) + ", inside the fit");
        double u = (point.vgs - middle) / width;
        basis.row(static_cast<Eigen::Index>(row)) << 1.0, u, u * u;
        target(static_cast<Eigen::Index>(row)) = std::log(point.id) - log_current;
    }
    Eigen::Vector3d coefficients = basis.colPivHouseholderQr().solve(target);

    // A least-squares curve need not pass through the bracketing points, so
    // a crossing at a sweep point can land a hair outside; 1% of the step is
    // allowed on each side for that alone.
    const double slack = 0.01;
    const double guess = (estimate - middle) / width;
    bool found = false;
    double best = 0;
    for (double u : quadratic_roots(coefficients(0), coefficients(1), coefficients(2))) {
        bool inside = u >= -0.5 - slack && u <= 0.5 + slack;
        bool rising = coefficients(1) + 2 * coefficients(2) * u > 0;
        if (!inside || !rising) continue;
        if (!found || std::abs(u - guess) < std::abs(best - guess)) best = u;
        found = true;
    }
    if (!found)
        throw Error(label + ": the fitted ln |Id| does not cross the threshold current between |Vgs| = " + volts(points[low].vgs) + " and " +
                    volts(points[high].vgs));
    return middle + width * best;
}

double measured_threshold(const std::string& output, const ThresholdSweep& sweep) {
    std::string label = threshold_label(sweep);
    std::vector<SweepPoint> points = read_threshold_output(output, label);

    // exactly the sweep asked for
    size_t expected = static_cast<size_t>(std::llround(sweep.stop / sweep.step)) + 1;
    if (points.size() != expected)
        throw Error(label + ": " + std::to_string(points.size()) + " sweep points where " + std::to_string(expected) + " were asked for");
    double tolerance = 0.01 * sweep.step;
    if (std::abs(points.front().vgs) > tolerance || std::abs(points.back().vgs - sweep.stop) > tolerance)
        throw Error(label + ": the sweep runs from " + volts(points.front().vgs) + " to " + volts(points.back().vgs) + ", not from 0 to " +
                    volts(sweep.stop));
    return fit_threshold(points, sweep.current, label);
}

// ---------------------------------------------------------------------------
// subcircuit device
// ---------------------------------------------------------------------------

double device_current(const DeviceSweep& sweep) {
    if (!(sweep.width > 0) || !(sweep.length > 0) || !std::isfinite(sweep.width / sweep.length))
        throw Error(sweep.device + ": the width and length must be above 0");
    return current_per_square * sweep.width / sweep.length;
}

ThresholdSweep device_threshold_sweep(const DeviceSweep& sweep) {
    ThresholdSweep out;
    out.model = sweep.device;
    out.process = sweep.section;
    out.temperature = sweep.temperature;
    out.length = sweep.length * sweep.scale;
    out.vds = sweep.vds;
    out.stop = sweep.stop;
    out.step = sweep.step;
    out.current = device_current(sweep);
    return out;
}

Job device_threshold_job(const std::string& decks_folder, const DeviceSweep& sweep) {
    ThresholdSweep plain = device_threshold_sweep(sweep);
    std::string label = threshold_label(plain);
    std::vector<std::string> words = split_words(sweep.device);
    if (words.size() != 1 || words.front() != sweep.device) throw Error(label + ": the device name must be one word");
    if (!std::isfinite(sweep.temperature)) throw Error(label + ": no temperature");
    if (!(sweep.scale > 0)) throw Error(label + ": the instance scale must be above 0");
    if (!(sweep.vds > 0)) throw Error(label + ": |Vds| must be above 0");
    if (!(sweep.step > 0) || !(sweep.stop > sweep.step)) throw Error(label + ": the sweep must step above 0 and stop above one step");

    std::map<std::string, std::string> values = {
        {"models", section_load_line(sweep.library, sweep.section)},
        {"temp",   deck_number(sweep.temperature)},
        {"device", sweep.device},
        {"width",  deck_number(sweep.width)},
        {"length", deck_number(sweep.length)},
        {"vds",    deck_number(sweep.vds)},
        {"stop",   deck_number(sweep.stop)},
        {"step",   deck_number(sweep.step)},
    };
    Job job;
    job.name = label;
    job.deck = fill_template(load_template(decks_folder, "vth_device.sp"), values, decks_folder + "/vth_device.sp");
    job.points = 1;
    job.section = sweep.section;
    job.check = [sweep](const std::string& output) { measured_device_threshold(output, sweep); };
    return job;
}

double reported_scale(const std::string& output, const std::string& label) {
    const std::string marker = "scale is set to ";
    double found = 0;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = lower(trim(raw));
        size_t at = line.find(marker);
        if (!starts_with(line, "option scale") || at == std::string::npos) continue;
        std::vector<std::string> words = split_words(line.substr(at + marker.size()));
        double value = 0;
        if (words.empty() || !parse_number(words.front(), value) || !(value > 0)) throw Error(label + ": garbled line '" + trim(raw) + "'");
        if (found > 0 && value != found) throw Error(label + ": ngspice reports two instance scales, " + general(found, 6) + " and " + general(value, 6));
        found = value;
    }
    return found > 0 ? found : 1.0;
}

double measured_device_threshold(const std::string& output, const DeviceSweep& sweep) {
    ThresholdSweep plain = device_threshold_sweep(sweep);
    std::string label = threshold_label(plain);
    double scale = reported_scale(output, label);
    if (std::abs(scale - sweep.scale) > 1e-9 * sweep.scale)
        throw Error(label + ": ngspice scales instances by " + general(scale, 6) + ", not by the " + general(sweep.scale, 6) +
                    " that the width and length are given in");
    return measured_threshold(output, plain);
}

}  // namespace epoch
