// ---------------------------------------------------------------------------
// measure.cpp  readings of the arc and pin capacitance decks
// ---------------------------------------------------------------------------
#include "spice/measure.h"

#include <cmath>
#include <functional>
#include <map>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::vector<std::string> error_lines(const std::string& output) {
    std::vector<std::string> found;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::string low = lower(line);
        if (starts_with(low, "error") || low.find("failed!") != std::string::npos || low.find("timestep too small") != std::string::npos ||
            low.find("simulation(s) aborted") != std::string::npos || low.find("no such variable") != std::string::npos ||
            starts_with(low, "fatal") || low.find("unable to open") != std::string::npos ||
            low.find("is not available or has zero length") != std::string::npos)
            found.push_back(line.substr(0, 200));
    }
    return found;
}

bool transient_op_fallback(const std::string& line) { return lower(line).find("transient op started") != std::string::npos; }

namespace {

const char* fallback_text = "ngspice found no operating point directly and fell back to a transient operating point";

// Error lines of the try in progress. ngspice can fail on the very last step
// of a transient, where the stop time meets its own time grid; every figure
// up to the stop time is then in hand, so that failure alone is passed over.
class TryErrors {
public:
    void start(double stop) {
        stop_ = stop;
        last_step_ = false;
    }

    void add(const std::string& line) {
        std::string low = lower(line);
        size_t at = low.find("timestep too small; time = ");
        if (at != std::string::npos && stop_ > 0) {
            std::string rest = low.substr(at + 27);
            double time = 0;
            if (parse_number(rest.substr(0, rest.find_first_of(", ")), time) && std::abs(time - stop_) <= 1e-6 * stop_) {
                last_step_ = true;
                return;
            }
        }
        if (last_step_ && low.find("simulation(s) aborted") != std::string::npos) return;
        for (const std::string& error : error_lines(line)) pending_.push_back(error);
    }

    void check(const std::string& where) const {
        if (!pending_.empty()) throw Error(where + ": ngspice: " + pending_.front());
    }

    // the deck ran the point again with looser options: a transient that
    // stopped short is forgiven, and no other error
    void retry(const std::string& where) {
        for (const std::string& error : pending_) {
            std::string low = lower(error);
            if (low.find("timestep too small") == std::string::npos && low.find("simulation(s) aborted") == std::string::npos)
                throw Error(where + ": ngspice: " + error);
        }
        pending_.clear();
    }

private:
    double stop_ = 0;
    bool last_step_ = false;
    std::vector<std::string> pending_;
};

double figure(const std::string& word, const std::string& what, const std::string& where) {
    double value = 0;
    if (!parse_number(word, value)) throw Error(where + ": " + what + " is not a number ('" + word + "')");
    return value;
}

std::string point_name(const ArcSweep& sweep, int i, int j) {
    auto slew = i >= 0 && i < static_cast<int>(sweep.slews.size()) ? general(sweep.slews[i] * 1e12, 6) + " ps" : "?";
    auto load = j >= 0 && j < static_cast<int>(sweep.loads.size()) ? general(sweep.loads[j] * 1e15, 6) + " fF" : "?";
    return sweep.label + " at slew " + slew + ", load " + load;
}

}  // namespace

std::vector<PointReading> read_arc_output(const std::string& output, const ArcSweep& sweep) {
    const int rows = static_cast<int>(sweep.slews.size()), columns = static_cast<int>(sweep.loads.size());
    if (rows == 0 || columns == 0) throw Error(sweep.label + ": empty sweep");
    std::map<std::pair<int, int>, PointReading> points;
    int run_i = -1, run_j = -1;
    bool done = false, learned = false;
    TryErrors errors;

    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::vector<std::string> words = split_words(line);
        if (words.empty()) continue;
        const std::string& tag = words[0];
        if (tag == "@run") {
            errors.check(point_name(sweep, run_i, run_j));
            if (words.size() != 5) throw Error(sweep.label + ": garbled line '" + line + "'");
            run_i = static_cast<int>(figure(words[1], "slew index", sweep.label));
            run_j = static_cast<int>(figure(words[2], "load index", sweep.label));
            errors.start(figure(words[4], "stop time", sweep.label));
            continue;
        }
        if (tag == "@unsettled")
            throw Error(point_name(sweep, run_i, run_j) + ": the output does not switch and settle within 1% of the rail ('" + line + "')");
        if (tag == "@aborted")
            throw Error(point_name(sweep, run_i, run_j) + ": the transient stopped early, also with the looser options ('" + line + "')");
        if (tag == "@start") {
            if (words.size() != 4) throw Error(sweep.label + ": garbled line '" + line + "'");
            throw Error(point_name(sweep, run_i, run_j) + ": the output starts at " + general(figure(words[3], "start level", sweep.label), 4) +
                        " V, not within 10% of the " + (sweep.output_starts_high ? "upper" : "lower") + " rail");
        }
        if (tag == "@retry") {
            if (words.size() != 5) throw Error(sweep.label + ": garbled line '" + line + "'");
            errors.retry(point_name(sweep, run_i, run_j));
            continue;
        }
        if (tag == "@done") {
            errors.check(point_name(sweep, run_i, run_j));
            done = true;
            continue;
        }
        if (transient_op_fallback(line)) throw Error(point_name(sweep, run_i, run_j) + ": " + fallback_text + " ('" + line + "')");
        if (tag == "@learn") {
            // the first point's run that sets its windows, never a reading
            errors.check(point_name(sweep, run_i, run_j));
            if (words.size() != 11) throw Error(sweep.label + ": garbled line '" + line + "'");
            if (learned || !points.empty() || words[1] != "0" || words[2] != "0")
                throw Error(sweep.label + ": a learning run that is not the deck's first point: '" + line + "'");
            learned = true;
            continue;
        }
        if (tag != "@point" && run_i >= 0) {
            errors.add(line);
            continue;
        }
        if (tag != "@point") {
            std::vector<std::string> found = error_lines(line);
            if (!found.empty()) throw Error(sweep.label + ": ngspice: " + found.front());
            continue;
        }
        errors.check(point_name(sweep, run_i, run_j));
        if (words.size() != 11) throw Error(point_name(sweep, run_i, run_j) + ": garbled line '" + line + "'");
        PointReading reading;
        std::string where = sweep.label;
        reading.slew_index = static_cast<int>(figure(words[1], "slew index", where));
        reading.load_index = static_cast<int>(figure(words[2], "load index", where));
        if (reading.slew_index < 0 || reading.slew_index >= rows || reading.load_index < 0 || reading.load_index >= columns)
            throw Error(where + ": point outside the table: '" + line + "'");
        where = point_name(sweep, reading.slew_index, reading.load_index);
        double slew = figure(words[3], "slew", where), load = figure(words[4], "load", where);
        if (std::abs(slew - sweep.slews[reading.slew_index]) > 1e-6 * sweep.slews[reading.slew_index] ||
            std::abs(load - sweep.loads[reading.load_index]) > 1e-6 * sweep.loads[reading.load_index])
            throw Error(where + ": the deck ran another slew or load: '" + line + "'");
        reading.start_level = figure(words[5], "start level", where);
        reading.first_delay = figure(words[6], "first delay", where);
        reading.first_slew = figure(words[7], "first slew", where);
        reading.second_delay = figure(words[8], "second delay", where);
        reading.second_slew = figure(words[9], "second slew", where);
        reading.tries = static_cast<int>(figure(words[10], "tries", where));

        double rail = sweep.output_starts_high ? sweep.vdd : 0.0;
        if (std::abs(reading.start_level - rail) > 0.1 * sweep.vdd)
            throw Error(where + ": the output starts at " + general(reading.start_level, 4) + " V, not within 10% of the " +
                        (sweep.output_starts_high ? "upper" : "lower") + " rail");
        if (reading.first_slew <= 0 || reading.second_slew <= 0) throw Error(where + ": a slew that is not positive");
        if (points.count({reading.slew_index, reading.load_index})) throw Error(where + ": measured twice");
        if (!learned) throw Error(where + ": measured before the learning run of the deck's first point");
        points[{reading.slew_index, reading.load_index}] = reading;
    }

    errors.check(point_name(sweep, run_i, run_j));
    if (!done) throw Error(sweep.label + ": the deck did not finish (no @done line)");
    std::vector<PointReading> readings;
    for (int i = 0; i < rows; ++i)
        for (int j = 0; j < columns; ++j) {
            auto found = points.find({i, j});
            if (found == points.end()) throw Error(point_name(sweep, i, j) + ": no measurement");
            readings.push_back(found->second);
        }
    return readings;
}

namespace {

// The lines that every deck of one run shares: @run starts a try, @retry
// forgives a stopped transient, @unsettled, @aborted and a transient
// operating point fail, and @done closes the deck. Each line tagged
// result goes to take, once the try's errors are checked; any other line
// is searched for ngspice errors. No @done line fails.
void read_one_run(const std::string& output, const std::string& label, const std::string& result,
                  const std::function<void(const std::vector<std::string>& words, const std::string& line)>& take) {
    bool done = false;
    TryErrors errors;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::vector<std::string> words = split_words(line);
        if (words.empty()) continue;
        if (words[0] == "@unsettled")
            throw Error(label + ": an output does not settle within 1% of the supply at its level ('" + line + "')");
        if (transient_op_fallback(line)) throw Error(label + ": " + fallback_text + " ('" + line + "')");
        if (words[0] == "@aborted") throw Error(label + ": the transient stopped early, also with the looser options ('" + line + "')");
        if (words[0] == "@retry") {
            if (words.size() != 3) throw Error(label + ": garbled line '" + line + "'");
            errors.retry(label);
            continue;
        }
        if (words[0] == "@run") {
            errors.check(label);
            if (words.size() != 3) throw Error(label + ": garbled line '" + line + "'");
            errors.start(figure(words[2], "stop time", label));
            continue;
        }
        if (words[0] == "@done") {
            errors.check(label);
            done = true;
            continue;
        }
        if (words[0] != result) {
            errors.add(line);
            continue;
        }
        errors.check(label);
        take(words, line);
    }
    errors.check(label);
    if (!done) throw Error(label + ": the deck did not finish (no @done line)");
}

}  // namespace

CapacitanceReading read_pin_cap_output(const std::string& output, const std::string& label, const std::string& tag) {
    bool seen = false;
    CapacitanceReading reading;
    read_one_run(output, label, tag, [&](const std::vector<std::string>& words, const std::string& line) {
        if (words.size() != 5 || seen) throw Error(label + ": garbled line '" + line + "'");
        seen = true;
        double rise_swing = figure(words[2], "rising swing", label), fall_swing = figure(words[4], "falling swing", label);
        if (!(rise_swing > 0) || !(fall_swing > 0)) throw Error(label + ": a capacitance needs a swing above 0 ('" + line + "')");
        // the source delivers charge into the pin while the input rises, so
        // its own current is negative then
        double rising = figure(words[1], "rising charge", label), falling = figure(words[3], "falling charge", label);
        reading.rise = -rising / rise_swing;
        reading.fall = falling / fall_swing;
        if (reading.rise <= 0 || reading.fall <= 0)
            throw Error(label + ": charge with the wrong sign ('" + line + "'), so the pin is not a plain input");
    });
    if (!seen) throw Error(label + ": no " + tag + " line");
    return reading;
}

std::vector<EdgeDelay> read_loads_output(const std::string& output, const LoadsSweep& sweep) {
    const std::string& label = sweep.label;
    if (sweep.edges.empty()) throw Error(label + ": no output edge to measure");
    std::map<std::string, double> found;
    auto key = [](const std::string& output, const std::string& in, const std::string& out) { return output + " " + in + " " + out; };
    read_one_run(output, label, "@delay", [&](const std::vector<std::string>& words, const std::string& line) {
        if (words.size() != 5) throw Error(label + ": garbled line '" + line + "'");
        std::string name = key(words[1], words[2], words[3]);
        bool expected = false;
        for (const EdgeExpected& edge : sweep.edges) expected = expected || key(edge.output, edge.input_edge, edge.output_edge) == name;
        if (!expected) throw Error(label + ": an edge that was not asked for ('" + line + "')");
        if (found.count(name)) throw Error(label + ": " + name + " measured twice");
        double delay = figure(words[4], name + " delay", label);
        if (delay <= 0) throw Error(label + ": " + name + " delay " + words[4] + " is not above 0");
        found[name] = delay;
    });
    std::vector<EdgeDelay> delays;
    for (const EdgeExpected& edge : sweep.edges) {
        auto at = found.find(key(edge.output, edge.input_edge, edge.output_edge));
        if (at == found.end())
            throw Error(label + ": no delay of " + edge.output + " " + edge.output_edge + " for the " + edge.input_edge + " input");
        delays.push_back({edge, at->second});
    }
    return delays;
}

}  // namespace epoch
