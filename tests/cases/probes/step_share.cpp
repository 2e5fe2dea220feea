// ---------------------------------------------------------------------------
// step_share.cpp  step rule shares against the halving rule
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <string>
#include <tuple>
#include <vector>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "discover/arcs.h"
#include "flow/flow.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/measure.h"
#include "spice/pool.h"

using namespace epoch;

namespace {

// ---------------------------------------------------------------------------
// supplies at the conditions of their corners
// ---------------------------------------------------------------------------
struct Supply {
    std::string name;
    double vdd, temperature;
    std::string process;
};

const std::vector<Supply> supplies = {
    {"0.50 V", 0.50, 100, "tt"},
    {"0.63 V", 0.63, 100, "ss"},
    {"0.70 V", 0.70, 25, "tt"},
    {"0.77 V", 0.77, 0, "ff"},
};

const std::vector<double> shares = {1.0 / 5, 1.0 / 10, 1.0 / 20, 1.0 / 40};

// The reach decks start at the kit's last slew and the heaviest load, where
// the first guess of 20 ps is too short to settle in four doublings.
const double reach_guess = 2e-9;

// the halving rule
const double allowed_share = 0.002;
const double allowed_floor = 0.1e-12;

double allowed(double reference) { return std::max(allowed_share * std::abs(reference), allowed_floor); }

struct Setup {
    Config config;
    KitLibrary kit;
    TimeStepRule rule;
};

CellContext kit_cell(const Config& config, const std::string& name) {
    SpiceLibrary library = SpiceLibrary::read(config.netlist("R"));
    CellContext cell;
    cell.found = discover(flatten(library, name));
    cell.netlist = prepare_for_ngspice(library, name);
    cell.ports = library.ports(name);
    return cell;
}

DeckContext supply_context(const Setup& setup, const Supply& supply) {
    DeckContext context;
    context.decks_folder = "decks";
    context.models_path = setup.config.models(supply.process);
    context.header = setup.kit.header();
    context.vdd = supply.vdd;
    context.temperature = supply.temperature;
    context.corner = supply.process + " " + general(supply.vdd, 3) + " V " + general(supply.temperature, 3) + " C";
    context.step_rule = setup.rule;
    context.max_step = setup.rule.floor;
    context.first_guess = setup.config.first_guess;
    context.tries = setup.config.tries;
    return context;
}

PoolSettings supply_pool(const Setup& setup, const Supply& supply, const std::string& folder) {
    std::filesystem::remove_all(folder);
    PoolSettings settings;
    settings.runs_folder = folder + "/runs";
    settings.cache_folder = folder + "/cache";
    settings.workers = setup.config.workers;
    settings.max_points = 64;
    settings.osdi_path = setup.config.osdi_path();
    settings.model_source = setup.config.models(supply.process);
    settings.model_text = read_file(settings.model_source);
    return settings;
}

// the maximum steps a deck echoed on its @step lines
std::pair<double, double> step_range(const std::string& output) {
    double least = 0, greatest = 0;
    for (const std::string& line : split(output, '\n')) {
        std::vector<std::string> words = split_words(line);
        if (words.empty() || words[0] != "@step") continue;
        double step = 0;
        if (words.size() != 4 || !parse_number(words[3], step)) throw Error("garbled @step line '" + line + "'");
        least = least == 0 ? step : std::min(least, step);
        greatest = std::max(greatest, step);
    }
    if (greatest == 0) throw Error("no @step line");
    return {least, greatest};
}

// ---------------------------------------------------------------------------
// reach: where each supply's slew index ends for AOI211xp5 A1 to Y, the
// greatest output slew at the heaviest load of every library so far
// ---------------------------------------------------------------------------
int reach_mode(const Setup& setup, const std::string& out) {
    const std::string name = "AOI211xp5_ASAP7_75t_R";
    CellContext cell = kit_cell(setup.config, name);
    const Arc& arc = cell.found.arc("A1", "Y");
    TableGrid grid = setup.kit.grid(name, "A1", "Y");
    double base = grid.slews.back() * setup.kit.header().time_scale;
    double heaviest = grid.loads.back() * setup.kit.header().capacitance_scale;
    std::vector<double> slews = {base};
    for (int step = 1; step <= 6; ++step) slews.push_back(slew_step(base, setup.config.slew_ratio, step));

    for (const Supply& supply : supplies) {
        DeckContext context = supply_context(setup, supply);
        Pool pool(supply_pool(setup, supply, out + "/reach/" + supply.process + "_" + general(supply.vdd, 3)));
        std::vector<Job> jobs;
        std::vector<ArcSweep> sweeps(arc.states.size());
        for (size_t s = 0; s < arc.states.size(); ++s)
            jobs.push_back(arc_job(context, cell, arc, arc.states[s], slews, {heaviest}, reach_guess, sweeps[s]));
        std::vector<JobResult> results = pool.run(jobs);
        std::vector<double> greatest(slews.size(), 0);
        for (size_t s = 0; s < jobs.size(); ++s)
            for (const PointReading& reading : read_arc_output(results[s].output, sweeps[s]))
                greatest[static_cast<size_t>(reading.slew_index)] =
                    std::max({greatest[static_cast<size_t>(reading.slew_index)], reading.first_slew / context.header.slew_derate,
                              reading.second_slew / context.header.slew_derate});

        // the first index slew that covers every output slew of the rows up to it
        double last = 0, most = 0;
        std::string rows;
        for (size_t k = 0; k < slews.size(); ++k) {
            most = std::max(most, greatest[k]);
            rows += (rows.empty() ? "" : ", ") + general(slews[k] * 1e12, 6) + " ps: " + fixed(greatest[k] * 1e12, 1);
            if (last == 0 && most <= slews[k]) last = slews[k];
        }
        std::cout << supply.name << " (" << supply.process << ", " << general(supply.temperature, 3) << " C): " << name
                  << " A1 to Y at " << general(heaviest * 1e15, 6) << " fF, greatest output slew by input slew " << rows << " ps; index ends at "
                  << (last > 0 ? general(last * 1e12, 6) + " ps" : std::string("past the rows run")) << std::endl;
    }
    return 0;
}

// ---------------------------------------------------------------------------
// shares: NAND2xp5 A to Y at each candidate share and at half of it
// ---------------------------------------------------------------------------
struct Change {
    double delay = 0, slew = 0;  // of the allowed change, and percent
    std::string delay_at, slew_at;
};

Change compare(const std::vector<PointReading>& rule, const std::vector<PointReading>& half, const ArcSweep& sweep) {
    if (rule.size() != half.size() || rule.empty()) throw Error("the two runs read different points");
    Change change;
    for (size_t p = 0; p < rule.size(); ++p) {
        std::string where = general(sweep.slews[static_cast<size_t>(rule[p].slew_index)] * 1e12, 6) + " ps, " +
                            general(sweep.loads[static_cast<size_t>(rule[p].load_index)] * 1e15, 6) + " fF";
        for (auto [a, b, edge] : {std::tuple{rule[p].first_delay, half[p].first_delay, "first"},
                                  std::tuple{rule[p].second_delay, half[p].second_delay, "second"}}) {
            double share = std::abs(a - b) / allowed(b);
            if (share > change.delay) {
                change.delay = share;
                change.delay_at = where + " " + edge + " edge, " + fixed(a * 1e12, 4) + " against " + fixed(b * 1e12, 4) + " ps";
            }
        }
        for (auto [a, b, edge] : {std::tuple{rule[p].first_slew, half[p].first_slew, "first"},
                                  std::tuple{rule[p].second_slew, half[p].second_slew, "second"}}) {
            double share = std::abs(a - b) / std::abs(b);
            if (share > change.slew) {
                change.slew = share;
                change.slew_at = where + " " + edge + " edge, " + fixed(a * 1e12, 4) + " against " + fixed(b * 1e12, 4) + " ps";
            }
        }
    }
    return change;
}

int shares_mode(const Setup& setup, const std::string& out, const std::vector<double>& last_slews) {
    const std::string name = "NAND2xp5_ASAP7_75t_R";
    CellContext cell = kit_cell(setup.config, name);
    const Arc& arc = cell.found.arc("A", "Y");
    if (arc.states.size() != 1) throw Error(name + " A->Y has more than one state");
    std::vector<double> loads = {0.36e-15, 23.04e-15};

    std::cout << padded("supply", 8) << padded("share", 7) << padded("slews ps", 20) << padded("steps ps", 14) << padded("delay", 9)
              << padded("slew", 9) << padded("ngspice s", 11) << "worst delay; worst slew" << std::endl;
    bool all_pass = true;
    std::vector<bool> share_passes(shares.size(), true);
    for (size_t s = 0; s < supplies.size(); ++s) {
        const Supply& supply = supplies[s];
        // the smallest slew, the index's last, and 452.5 ps, where the output
        // at 0.36 fF slews several times faster than its input
        std::vector<double> slews = {5e-12, 452.5e-12};
        if (last_slews.at(s) > slews.back() * (1 + 1e-9)) slews.push_back(last_slews.at(s));
        Pool pool(supply_pool(setup, supply, out + "/shares/" + supply.process + "_" + general(supply.vdd, 3)));
        // Each slew row is a deck of its own, so that its first point takes
        // its step from its own learnt slews, as a row that follows the one
        // a step of the index before it nearly does in a library.
        std::vector<Job> jobs;
        std::vector<ArcSweep> sweeps(2 * shares.size() * slews.size());
        auto at = [&](size_t k, int half, size_t row) { return (2 * k + static_cast<size_t>(half)) * slews.size() + row; };
        for (size_t k = 0; k < shares.size(); ++k) {
            for (int half = 0; half < 2; ++half) {
                Setup each = setup;
                each.rule.share = shares[k];
                if (half) each.rule = scaled_rule(each.rule, 0.5);
                DeckContext context = supply_context(each, supply);
                for (size_t row = 0; row < slews.size(); ++row) {
                    double guess = std::max(context.first_guess, 0.5 * slews[row]);
                    jobs.push_back(arc_job(context, cell, arc, arc.states.front(), {slews[row]}, loads, guess, sweeps[at(k, half, row)]));
                }
            }
        }
        std::vector<JobResult> results = pool.run(jobs);
        for (size_t k = 0; k < shares.size(); ++k) {
            Change change;
            double least = 0, greatest = 0, rule_seconds = 0, half_seconds = 0;
            for (size_t row = 0; row < slews.size(); ++row) {
                const JobResult& rule_run = results[at(k, 0, row)];
                const JobResult& half_run = results[at(k, 1, row)];
                std::vector<PointReading> rule = read_arc_output(rule_run.output, sweeps[at(k, 0, row)]);
                std::vector<PointReading> half = read_arc_output(half_run.output, sweeps[at(k, 1, row)]);
                Change each = compare(rule, half, sweeps[at(k, 0, row)]);
                if (each.delay > change.delay) {
                    change.delay = each.delay;
                    change.delay_at = each.delay_at;
                }
                if (each.slew > change.slew) {
                    change.slew = each.slew;
                    change.slew_at = each.slew_at;
                }
                auto [row_least, row_greatest] = step_range(rule_run.output);
                least = least == 0 ? row_least : std::min(least, row_least);
                greatest = std::max(greatest, row_greatest);
                rule_seconds += rule_run.seconds;
                half_seconds += half_run.seconds;
            }
            std::string slew_list;
            for (double slew : slews) slew_list += (slew_list.empty() ? "" : ",") + general(slew * 1e12, 5);
            std::cout << padded(supply.name, 8) << padded("1/" + fixed(1 / shares[k], 0), 7) << padded(slew_list, 20)
                      << padded(fixed(least * 1e12, 2) + "-" + fixed(greatest * 1e12, 2), 14) << padded(fixed(100 * change.delay, 1) + "%", 9)
                      << padded(fixed(100 * change.slew, 3) + "%", 9) << padded(fixed(rule_seconds, 2) + "/" + fixed(half_seconds, 2), 11)
                      << change.delay_at << "; slew " << change.slew_at << std::endl;
            if (change.delay > 1) share_passes[k] = all_pass = false;
        }
    }
    std::cout << "delay: the largest change from halving as a share of the allowed 0.2% or 0.1 ps; slew: the largest change in percent"
              << std::endl;
    std::cout << "ngspice s: the rule's decks and the half-step decks, summed wall time of each" << std::endl;
    double chosen = 0;
    for (size_t k = 0; k < shares.size(); ++k)
        if (share_passes[k]) chosen = std::max(chosen, shares[k]);
    if (chosen == 0) {
        std::cout << "no candidate share holds every delay at every supply" << std::endl;
        return 1;
    }
    std::cout << "largest share that holds every delay at every supply: 1/" << fixed(1 / chosen, 0) << std::endl;
    if (!all_pass) std::cout << "shares past it miss at one supply or more" << std::endl;
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string mode = args.empty() ? "" : args.front();
    try {
        Paths paths;
        Config config = Config::load(paths.config);
        Setup setup{config, KitLibrary::load(config.liberty("R"), {"NAND2xp5_ASAP7_75t_R", "AOI211xp5_ASAP7_75t_R"}), {}};
        setup.rule = TimeStepRule{setup.config.step_share, setup.config.step_floor, setup.config.step_ceiling};
        if (mode == "reach" && args.size() == 2) return reach_mode(setup, args[1]);
        if (mode == "shares" && args.size() == 2 + supplies.size()) {
            std::vector<double> last_slews;
            for (size_t k = 2; k < args.size(); ++k) {
                double slew = 0;
                if (!parse_number(args[k], slew) || !(slew > 0)) throw Error("a last slew in ps, not '" + args[k] + "'");
                last_slews.push_back(slew * 1e-12);
            }
            return shares_mode(setup, args[1], last_slews);
        }
    } catch (const std::exception& error) {
        std::cerr << "step_share: " << error.what() << std::endl;
        return 1;
    }
    std::cerr << "usage: step_share reach OUT | step_share shares OUT LAST_0P50 LAST_0P63 LAST_0P70 LAST_0P77\n";
    return 2;
}
