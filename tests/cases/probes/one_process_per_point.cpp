// ---------------------------------------------------------------------------
// one_process_per_point.cpp  decks and readings of the one-process-a-point probe
// ---------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "flow/flow.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "discover/arcs.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/measure.h"
#include "spice/pool.h"

using namespace epoch;

namespace {

// ---------------------------------------------------------------------------
// the table
// ---------------------------------------------------------------------------
const char* const corner_name = "fresh_tt_0p50v_100c";
const char* const flavour = "R";
const char* const base_cell = "NAND4xp25";
const char* const related = "A";
const char* const output_pin = "Y";
const char* const side_state = "B=1 C=1 D=1";

// The release extended this corner's slew index in two rounds, driven by the
// greatest output slews at the heaviest load of the whole library (datasheet,
// section 4.2): 1209.1 ps took it to 1280 ps, then 1322.1 ps to 1810.2 ps.
// The probe replays both rounds so that the table gets the release's decks.
const std::vector<double> release_rounds = {1209.1e-12, 1322.1e-12};
const double release_last_slew = 1810.2e-12;

// sizing runs and the fixed window
const double sizing_window = 20e-9;
const double window_margin = 1.3;
const double window_pad = 5e-12;
const double window_grain = 10e-12;

// agreement of the two sides
const double allowed_share = 0.005;
const double allowed_floor = 0.2e-12;

struct Probe {
    Config config;
    DeckContext context;
    CellContext cell;
    size_t arc = 0, state = 0;
    std::vector<double> kit_slews, loads;
    std::vector<std::vector<double>> rounds;  // slews each round adds

    const Arc& the_arc() const { return cell.found.arcs.at(arc); }
    const ArcState& the_state() const { return the_arc().states.at(state); }

    std::vector<double> slews() const {
        std::vector<double> all = kit_slews;
        for (const auto& added : rounds) all.insert(all.end(), added.begin(), added.end());
        return all;
    }
};

Probe load_probe(const Paths& paths) {
    Probe probe;
    probe.config = Config::load(paths.config);
    std::string name = cell_name(probe.config, base_cell, flavour);

    // cell, as discovery and the flow prepare it
    std::string netlist_path = probe.config.netlist(flavour);
    SpiceLibrary library = SpiceLibrary::read(netlist_path);
    probe.cell.found = discover(flatten(library, name));
    probe.cell.netlist = prepare_for_ngspice(library, name);
    probe.cell.ports = SpiceLibrary::parse(probe.cell.netlist, netlist_path).ports(name);

    // corner
    KitLibrary kit = corner_kit(probe.config, flavour, corner_name, {name});
    probe.context = deck_context(probe.config, paths, corner_name, kit);
    if (probe.context.slew_ratio != probe.config.slew_ratio) throw Error("the corner's slew ratio is not the release's");

    // arc state
    const Discovery& found = probe.cell.found;
    bool chosen = false;
    for (size_t a = 0; a < found.arcs.size(); ++a) {
        const Arc& arc = found.arcs[a];
        if (arc.related != related || arc.output != output_pin) continue;
        for (size_t s = 0; s < arc.states.size(); ++s) {
            if (state_label(found, arc, arc.states[s]) != side_state) continue;
            probe.arc = a;
            probe.state = s;
            chosen = true;
        }
    }
    if (!chosen) throw Error(name + " " + related + "->" + output_pin + " has no state " + side_state);

    // grid: the kit's indices of the cell, then the release's rounds
    const LibraryHeader& header = probe.context.header;
    TableGrid grid = kit.grid(name, related, output_pin);
    for (double slew : grid.slews) probe.kit_slews.push_back(slew * header.time_scale);
    for (double load : grid.loads) probe.loads.push_back(load * header.capacitance_scale);
    double base = probe.kit_slews.back(), last = base;
    for (double greatest : release_rounds) {
        probe.rounds.push_back(extend_slews(base, probe.context.slew_ratio, last, greatest, slew_step_limit(probe.context.slew_ratio)));
        if (probe.rounds.back().empty()) throw Error("a round of the release adds no slew");
        last = probe.rounds.back().back();
    }
    if (std::abs(last - release_last_slew) > 1e-15)
        throw Error("the slew index ends at " + general(last * 1e12, 6) + " ps, not the release's " + general(release_last_slew * 1e12, 6) + " ps");
    return probe;
}

// ---------------------------------------------------------------------------
// one process a point
// ---------------------------------------------------------------------------
struct EdgeRun {
    size_t slew = 0, load = 0;
    bool input_rises = true;
};

std::string run_name(const EdgeRun& run) {
    std::string i = std::to_string(run.slew), j = std::to_string(run.load);
    return "p" + std::string(2 - std::min<size_t>(2, i.size()), '0') + i + "_" + j + (run.input_rises ? "_in_rise" : "_in_fall");
}

std::string level(const Probe& probe, double percent) { return general(probe.context.vdd * percent / 100.0, 8); }

std::string option_line(const Probe& probe) {
    ArcSweep sweep;
    Job job = arc_job(probe.context, probe.cell, probe.the_arc(), probe.the_state(), probe.kit_slews, probe.loads, probe.context.first_guess, sweep);
    std::string found;
    for (const std::string& line : split(job.deck, '\n')) {
        if (!starts_with(line, ".option")) continue;
        if (!found.empty()) throw Error("the project's deck has more than one .option line");
        found = line;
    }
    if (found.empty()) throw Error("the project's deck has no .option line");
    return found;
}

// One input edge a run, from the operating point at time 0 to the end of the
// window after the ramp, as a per-point characteriser sets up one test for
// each input transition and runs it at every grid point. With settle, the
// time at which the output last enters 1% of the supply from its rail is
// echoed too. The maximum step is the point's own.
std::string edge_deck(const Probe& probe, const std::string& options, const EdgeRun& run, double window, double max_step, bool settle) {
    const DeckContext& context = probe.context;
    const LibraryHeader& header = context.header;
    const Arc& arc = probe.the_arc();
    std::map<std::string, std::string> values = deck_values(context, probe.cell, arc.related_index, probe.the_state().side);
    double slew = probe.slews().at(run.slew), load = probe.loads.at(run.load);
    double ramp = slew * ramp_per_slew(header);
    double stop = 10e-12 + ramp + window;
    bool starts_high = output_level(probe.cell.found, arc.output_index, probe.the_state().side);
    bool output_rises = run.input_rises ? !starts_high : starts_high;
    std::string in_edge = run.input_rises ? "rise" : "fall", out_edge = output_rises ? "rise" : "fall";
    std::string input = values.at("input"), output = lower(arc.output);
    std::string low = "0", high = general(context.vdd, 6);

    std::string deck = "* " + probe.cell.found.cell + " " + arc.related + " to " + arc.output + ", " + side_state + ", input " + in_edge +
                       ", " + general(slew * 1e12, 6) + " ps, " + general(load * 1e15, 6) + " fF\n";
    deck += ".include \"" + values.at("models") + "\"\n";
    deck += ".temp " + values.at("temp") + "\n";
    deck += ".param vdd=" + values.at("vdd") + " load=" + general(load, 10) + "\n";
    deck += options + "\n\n";
    deck += values.at("netlist") + "\n";
    deck += "vvdd vdd 0 {vdd}\nvvss vss 0 0\n" + values.at("side_sources");
    deck += "vin " + input + " 0 pwl(0 " + (run.input_rises ? low : high) + " 10e-12 " + (run.input_rises ? low : high) + " " +
            general(10e-12 + ramp, 10) + " " + (run.input_rises ? high : low) + ")\n";
    deck += "xdut " + values.at("ports") + " " + values.at("cell") + "\n";
    deck += values.at("load_caps") + "\n";

    double in_pct = run.input_rises ? header.input_threshold_rise : header.input_threshold_fall;
    double out_pct = output_rises ? header.output_threshold_rise : header.output_threshold_fall;
    std::string from = output_rises ? level(probe, header.slew_lower_rise) : level(probe, header.slew_upper_fall);
    std::string to = output_rises ? level(probe, header.slew_upper_rise) : level(probe, header.slew_lower_fall);
    deck += ".control\n";
    deck += "tran " + general(max_step / 2, 10) + " " + general(stop, 10) + " 0 " + general(max_step, 10) + "\n";
    deck += "meas tran delay trig v(" + input + ") val=" + level(probe, in_pct) + " " + in_edge + "=1 targ v(" + output +
            ") val=" + level(probe, out_pct) + " " + out_edge + "=last\n";
    deck += "meas tran slew trig v(" + output + ") val=" + from + " " + out_edge + "=last targ v(" + output + ") val=" + to + " " +
            out_edge + "=last\n";
    deck += "let vstart = v(" + output + ")[0]\n";
    deck += "let vend = v(" + output + ")[length(time) - 1]\n";
    std::string line = "@edge " + std::to_string(run.slew) + " " + std::to_string(run.load) + " " + in_edge + " $&delay $&slew $&vstart $&vend";
    if (settle) {
        std::string band = output_rises ? general(context.vdd * 0.99, 8) : general(context.vdd * 0.01, 8);
        deck += "meas tran settle when v(" + output + ")=" + band + " " + out_edge + "=last\n";
        line += " $&settle";
    }
    deck += "echo \"" + line + "\"\n";
    deck += "quit\n.endc\n.end\n";
    return deck;
}

struct EdgeReading {
    double delay = 0, slew = 0, start = 0, end = 0, settle = 0;
};

double number_of(const std::string& word, const std::string& what, const std::string& where) {
    double value = 0;
    if (!parse_number(word, value)) throw Error(where + ": unparsed " + what + " '" + word + "'");
    return value;
}

// the one @edge line of a log, the output starting at one rail and ending
// within 1% of the supply from the other; any error line of ngspice fails
EdgeReading read_edge_log(const std::string& output, const EdgeRun& run, double vdd, bool output_rises, bool settle,
                          const std::string& where) {
    std::vector<std::string> errors = error_lines(output);
    if (!errors.empty()) throw Error(where + ": ngspice: " + errors.front());
    std::vector<std::vector<std::string>> found;
    for (const std::string& line : split(output, '\n')) {
        if (transient_op_fallback(line)) throw Error(where + ": ngspice fell back to a transient operating point");
        std::vector<std::string> words = split_words(line);
        if (!words.empty() && words.front() == "@edge") found.push_back(words);
    }
    if (found.size() != 1) throw Error(where + ": " + std::to_string(found.size()) + " @edge lines, not 1");
    const std::vector<std::string>& words = found.front();
    if (words.size() != (settle ? 9u : 8u)) throw Error(where + ": garbled @edge line");
    if (words[1] != std::to_string(run.slew) || words[2] != std::to_string(run.load) || words[3] != (run.input_rises ? "rise" : "fall"))
        throw Error(where + ": @edge line of another run");
    EdgeReading reading;
    reading.delay = number_of(words[4], "delay", where);
    reading.slew = number_of(words[5], "slew", where);
    reading.start = number_of(words[6], "start level", where);
    reading.end = number_of(words[7], "end level", where);
    if (settle) reading.settle = number_of(words[8], "settling time", where);
    if (!(reading.slew > 0)) throw Error(where + ": an output slew that is not above 0");
    double start_rail = output_rises ? 0 : vdd, end_rail = output_rises ? vdd : 0;
    if (std::abs(reading.start - start_rail) > 0.1 * vdd) throw Error(where + ": the output starts " + general(reading.start, 6) + " V");
    if (std::abs(reading.end - end_rail) > 0.01 * vdd)
        throw Error(where + ": the output ends " + general(reading.end, 6) + " V, not within 1% of the supply from its rail");
    return reading;
}

// "%x %e %U %S" of /usr/bin/time: exit status, wall, user and system seconds
double process_seconds(const std::string& text, const std::string& where) {
    std::vector<std::string> lines;
    for (const std::string& line : split(text, '\n'))
        if (!trim(line).empty()) lines.push_back(trim(line));
    if (lines.size() != 1) throw Error(where + ": " + (lines.empty() ? std::string("no process times") : lines.front()));
    std::vector<std::string> words = split_words(lines.front());
    if (words.size() != 4) throw Error(where + ": garbled process times '" + lines.front() + "'");
    if (words[0] != "0") throw Error(where + ": ngspice exited with status " + words[0]);
    double wall = number_of(words[1], "wall time", where);
    double user = number_of(words[2], "user time", where);
    double system = number_of(words[3], "system time", where);
    if (wall < 0 || user < 0 || system < 0) throw Error(where + ": a negative process time");
    return user + system;
}

// ---------------------------------------------------------------------------
// agreement
// ---------------------------------------------------------------------------
double allowed(double reference) { return std::max(allowed_share * std::abs(reference), allowed_floor); }

struct Compared {
    std::string where;
    double reference = 0, other = 0;
};

struct Worst {
    double share = -1;  // of the allowed difference
    Compared at;
};

Worst worst_of(const std::vector<Compared>& all) {
    if (all.empty()) throw Error("no delays to compare");
    Worst worst;
    for (const Compared& each : all) {
        double share = std::abs(each.other - each.reference) / allowed(each.reference);
        if (share > worst.share) worst = Worst{share, each};
    }
    return worst;
}

// ---------------------------------------------------------------------------
// files of the probe
// ---------------------------------------------------------------------------
std::vector<EdgeRun> table_runs(const Probe& probe) {
    std::vector<EdgeRun> runs;
    for (size_t i = 0; i < probe.slews().size(); ++i)
        for (size_t j = 0; j < probe.loads.size(); ++j)
            for (bool rises : {true, false}) runs.push_back(EdgeRun{i, j, rises});
    return runs;
}

std::vector<EdgeRun> sizing_runs(const Probe& probe) {
    std::vector<EdgeRun> runs;
    size_t heaviest = probe.loads.size() - 1;
    for (size_t i : {size_t{0}, probe.slews().size() - 1})
        for (bool rises : {true, false}) runs.push_back(EdgeRun{i, heaviest, rises});
    return runs;
}

bool output_rises(const Probe& probe, const EdgeRun& run) {
    bool starts_high = output_level(probe.cell.found, probe.the_arc().output_index, probe.the_state().side);
    return run.input_rises ? !starts_high : starts_high;
}

// steps by point; a run missing from them takes the rule's floor
using PointSteps = std::map<std::pair<size_t, size_t>, double>;

void write_runs(const Probe& probe, const std::string& folder, const std::vector<EdgeRun>& runs, double window, const PointSteps& steps,
                bool settle) {
    std::filesystem::create_directories(folder);
    write_file_atomic(folder + "/.spiceinit", Pool::spiceinit_text(probe.config.osdi_path()));
    std::string options = option_line(probe);
    std::string list;
    for (const EdgeRun& run : runs) {
        auto found = steps.find({run.slew, run.load});
        double step = found == steps.end() ? probe.context.step_rule.floor : found->second;
        write_file_atomic(folder + "/" + run_name(run) + ".sp", edge_deck(probe, options, run, window, step, settle));
        list += run_name(run) + "\n";
    }
    write_file_atomic(folder + "/runs.txt", list);
}

struct TableRow {
    double cell_rise = 0, cell_fall = 0, step = 0;
};

std::map<std::pair<size_t, size_t>, TableRow> read_project_table(const std::string& path, const Probe& probe) {
    std::map<std::pair<size_t, size_t>, TableRow> rows;
    for (const std::string& line : split(read_file(path), '\n')) {
        if (trim(line).empty()) continue;
        std::vector<std::string> words = split_words(line);
        if (words.size() != 7) throw Error(path + ": garbled line '" + line + "'");
        double i = number_of(words[0], "slew index", path), j = number_of(words[1], "load index", path);
        double slew = number_of(words[2], "slew", path), load = number_of(words[3], "load", path);
        if (i < 0 || j < 0 || i >= static_cast<double>(probe.slews().size()) || j >= static_cast<double>(probe.loads.size()))
            throw Error(path + ": a point off the grid '" + line + "'");
        auto key = std::make_pair(static_cast<size_t>(i), static_cast<size_t>(j));
        if (std::abs(slew - probe.slews()[key.first]) > 1e-6 * slew || std::abs(load - probe.loads[key.second]) > 1e-6 * load)
            throw Error(path + ": slew or load of another grid '" + line + "'");
        TableRow row{number_of(words[4], "cell_rise", path), number_of(words[5], "cell_fall", path), number_of(words[6], "step", path)};
        if (!(row.step > 0)) throw Error(path + ": a step that is not above 0 '" + line + "'");
        if (!rows.emplace(key, row).second)
            throw Error(path + ": a point twice '" + line + "'");
    }
    if (rows.size() != probe.slews().size() * probe.loads.size())
        throw Error(path + ": " + std::to_string(rows.size()) + " points, not " + std::to_string(probe.slews().size() * probe.loads.size()));
    return rows;
}

std::map<std::string, double> read_totals(const std::string& path) {
    std::map<std::string, double> totals;
    for (const std::string& line : split(read_file(path), '\n')) {
        if (trim(line).empty()) continue;
        std::vector<std::string> words = split_words(line);
        if (words.size() != 2 || !totals.emplace(words[0], number_of(words[1], words[0], path)).second)
            throw Error(path + ": garbled line '" + line + "'");
    }
    for (const char* key : {"decks", "points", "learning_runs", "pool_wall", "process"})
        if (!totals.count(key)) throw Error(path + ": no " + key);
    return totals;
}

std::string point_text(const Probe& probe, size_t i, size_t j) {
    return general(probe.slews().at(i) * 1e12, 6) + " ps, " + general(probe.loads.at(j) * 1e15, 6) + " fF";
}

// ---------------------------------------------------------------------------
// modes
// ---------------------------------------------------------------------------
int project_mode(const std::string& out) {
    Paths paths;
    Probe probe = load_probe(paths);
    Paths run_paths = paths;
    run_paths.build = out + "/project";
    if (std::filesystem::exists(run_paths.build + "/cache")) throw Error(run_paths.build + "/cache is there already; the probe starts empty");
    Pool pool(pool_settings(probe.config, run_paths, probe.context));

    // the table as characterise builds it, round by round
    StateWork item{&probe.cell, &probe.the_arc(), {}};
    item.tables.state = probe.the_state();
    item.tables.label = side_state;
    for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition}) {
        table->slews = probe.kit_slews;
        table->loads = probe.loads;
        table->values.assign(table->slews.size() * table->loads.size(), 0.0);
    }
    std::vector<StateWork> work{item};
    measure_rows(probe.context, work, 0, pool);
    for (const std::vector<double>& added : probe.rounds) {
        size_t first_new = work.front().tables.cell_rise.slews.size();
        for (Table* table : {&work.front().tables.cell_rise, &work.front().tables.cell_fall, &work.front().tables.rise_transition,
                             &work.front().tables.fall_transition}) {
            table->slews.insert(table->slews.end(), added.begin(), added.end());
            table->values.resize(table->slews.size() * table->loads.size(), 0.0);
        }
        measure_rows(probe.context, work, first_new, pool);
    }

    // every deck simulated
    const PoolTotals& totals = pool.totals();
    size_t points = probe.slews().size() * probe.loads.size();
    if (totals.hits != 0 || totals.misses != totals.jobs) throw Error("the pool served " + std::to_string(totals.hits) + " decks from a cache");
    if (totals.simulated_points != static_cast<int>(points))
        throw Error("the pool simulated " + std::to_string(totals.simulated_points) + " points, not " + std::to_string(points));

    // each point's step by the rule on its own input slew and measured output slews
    const StateTables& tables = work.front().tables;
    double derate = probe.context.header.slew_derate;
    std::string text;
    for (size_t i = 0; i < probe.slews().size(); ++i)
        for (size_t j = 0; j < probe.loads.size(); ++j) {
            double step = point_step(probe.context.step_rule, probe.slews()[i], tables.rise_transition.at(i, j) * derate,
                                     tables.fall_transition.at(i, j) * derate);
            text += std::to_string(i) + " " + std::to_string(j) + " " + general(probe.slews()[i], 10) + " " + general(probe.loads[j], 10) +
                    " " + general(tables.cell_rise.at(i, j), 12) + " " + general(tables.cell_fall.at(i, j), 12) + " " + general(step, 10) + "\n";
        }
    write_file_atomic(out + "/project.table", text);
    write_file_atomic(out + "/project.totals", "decks " + std::to_string(totals.jobs) + "\npoints " + std::to_string(totals.simulated_points) +
                                                   "\nlearning_runs " + std::to_string(totals.jobs) + "\npool_wall " +
                                                   fixed(totals.run_seconds, 3) + "\nprocess " + fixed(totals.process_seconds, 3) + "\n");
    std::cout << "project: " << totals.jobs << " decks, " << totals.simulated_points << " points, pool wall " << fixed(totals.run_seconds, 2)
              << " s, ngspice " << fixed(totals.process_seconds, 2) << " s" << std::endl;
    return 0;
}

int sizing_mode(const std::string& out) {
    Probe probe = load_probe(Paths{});
    write_runs(probe, out + "/sizing", sizing_runs(probe), sizing_window, {}, true);
    return 0;
}

// the fixed window: the latest settling after the ramp of the sizing runs,
// with the margin and pad of the project's own window estimate
int window_mode(const std::string& out) {
    Probe probe = load_probe(Paths{});
    std::string folder = out + "/sizing";
    double latest = 0;
    std::string where;
    for (const EdgeRun& run : sizing_runs(probe)) {
        std::string name = folder + "/" + run_name(run);
        process_seconds(read_file(name + ".time"), name + ".time");
        EdgeReading reading = read_edge_log(read_file(name + ".log"), run, probe.context.vdd, output_rises(probe, run), true, name + ".log");
        double ramp = probe.slews()[run.slew] * ramp_per_slew(probe.context.header);
        double after = reading.settle - 10e-12 - ramp;
        if (after > sizing_window * 0.9) throw Error(name + ".log: the output settles too close to the end of the sizing window");
        if (after > latest) {
            latest = after;
            where = point_text(probe, run.slew, run.load) + ", input " + (run.input_rises ? "rise" : "fall");
        }
    }
    if (!(latest > 0)) throw Error("no sizing run settles after its ramp");
    double window = std::ceil((window_margin * latest + window_pad) / window_grain - 1e-9) * window_grain;
    std::cerr << "window: the output settles " << fixed(latest * 1e12, 1) << " ps after the ramp at " << where << "; fixed window "
              << fixed(window * 1e12, 0) << " ps" << std::endl;
    std::cout << general(window, 10) << "\n";
    return 0;
}

int decks_mode(const std::string& out, const std::string& window_text) {
    double window = 0;
    if (!parse_number(window_text, window) || !(window > 0)) throw Error("a window in seconds, not '" + window_text + "'");
    Probe probe = load_probe(Paths{});
    PointSteps steps;
    for (const auto& [point, row] : read_project_table(out + "/project.table", probe)) steps[point] = row.step;
    write_runs(probe, out + "/per_point", table_runs(probe), window, steps, false);
    return 0;
}

int compare_mode(const std::string& out, const std::string& project_wall_text, const std::string& per_point_wall_text) {
    Probe probe = load_probe(Paths{});
    double project_wall = number_of(project_wall_text, "project wall time", "compare");
    double per_point_wall = number_of(per_point_wall_text, "one-process wall time", "compare");
    if (!(project_wall > 0) || !(per_point_wall > 0)) throw Error("a wall time that is not above 0");
    std::map<std::string, double> totals = read_totals(out + "/project.totals");
    std::map<std::pair<size_t, size_t>, TableRow> project = read_project_table(out + "/project.table", probe);

    // every run of the table, in its list
    std::string folder = out + "/per_point";
    std::vector<EdgeRun> runs = table_runs(probe);
    std::string expected;
    for (const EdgeRun& run : runs) expected += run_name(run) + "\n";
    if (read_file(folder + "/runs.txt") != expected) throw Error(folder + "/runs.txt is not the table's list of runs");

    double process = 0;
    std::vector<Compared> delays;
    std::set<std::pair<size_t, size_t>> points;
    for (const EdgeRun& run : runs) {
        std::string name = folder + "/" + run_name(run);
        process += process_seconds(read_file(name + ".time"), name + ".time");
        bool rises = output_rises(probe, run);
        EdgeReading reading = read_edge_log(read_file(name + ".log"), run, probe.context.vdd, rises, false, name + ".log");
        const TableRow& row = project.at({run.slew, run.load});
        delays.push_back(Compared{point_text(probe, run.slew, run.load) + (rises ? ", cell_rise" : ", cell_fall"),
                                  rises ? row.cell_rise : row.cell_fall, reading.delay});
        points.insert({run.slew, run.load});
    }
    Worst worst = worst_of(delays);

    std::cout << padded("side", 22) << padded("decks", 8) << padded("points", 8) << padded("wall s", 10) << "ngspice s\n";
    std::cout << padded("project", 22) << padded(fixed(totals["decks"], 0), 8) << padded(fixed(totals["points"], 0), 8)
              << padded(fixed(project_wall, 2), 10) << fixed(totals["process"], 2) << "\n";
    std::cout << padded("one process a point", 22) << padded(std::to_string(runs.size()), 8) << padded(std::to_string(points.size()), 8)
              << padded(fixed(per_point_wall, 2), 10) << fixed(process, 2) << "\n";
    std::cout << "wall time ratio, one process a point over project: " << fixed(per_point_wall / project_wall, 2) << "\n";
    // a single table's row decks run one after another on one worker, while
    // the runs a point fill both, so the process times compare the work itself
    std::cout << "ngspice process time ratio, one process a point over project: " << fixed(process / totals["process"], 2) << "\n";
    std::cout << "project: " << fixed(totals["learning_runs"], 0) << " learning runs on top of its points, pool wall "
              << fixed(totals["pool_wall"], 2) << " s\n";
    std::cout << "delays: " << delays.size() << " compared, largest difference " << fixed((worst.at.other - worst.at.reference) * 1e12, 4)
              << " ps (" << signed_percent((worst.at.other - worst.at.reference) / worst.at.reference) << ") at " << worst.at.where << ", "
              << fixed(100 * worst.share, 1) << "% of the allowed " << fixed(allowed(worst.at.reference) * 1e12, 4) << " ps\n";
    if (worst.share > 1) {
        std::cerr << "one_process_per_point: the two sides disagree past 0.5% or 0.2 ps at " << worst.at.where << std::endl;
        return 1;
    }
    return 0;
}

// ---------------------------------------------------------------------------
// self-check of the readers and the agreement rule
// ---------------------------------------------------------------------------
int check_mode() {
    int failed = 0;
    auto expect = [&](bool good, const std::string& what) {
        if (!good) {
            std::cerr << "self-check: " << what << std::endl;
            ++failed;
        }
    };
    auto throws = [&](auto&& action, const std::string& what) {
        try {
            action();
        } catch (const Error&) {
            return;
        }
        expect(false, what + " was read without an error");
    };

    // agreement, just either side of each limit and in both orders
    expect(worst_of({{"a", 100e-12, 100.499e-12}}).share <= 1, "0.499 ps on 100 ps passes");
    expect(worst_of({{"a", 100e-12, 100.501e-12}}).share > 1, "0.501 ps on 100 ps fails");
    expect(worst_of({{"a", 100e-12, 99.499e-12}}).share > 1, "0.501 ps under 100 ps fails");
    expect(worst_of({{"a", 10e-12, 10.199e-12}}).share <= 1, "0.199 ps on 10 ps passes");
    expect(worst_of({{"a", 10e-12, 10.201e-12}}).share > 1, "0.201 ps on 10 ps fails");
    expect(worst_of({{"a", -10e-12, -10.201e-12}}).share > 1, "0.201 ps on -10 ps fails");
    expect(worst_of({{"a", 10e-12, 10.1e-12}, {"b", 10e-12, 10.15e-12}}).at.where == "b", "the greater difference second");
    expect(worst_of({{"b", 10e-12, 10.15e-12}, {"a", 10e-12, 10.1e-12}}).at.where == "b", "the greater difference first");
    throws([&] { worst_of({}); }, "no delays");

    // logs of one run
    EdgeRun run{3, 6, true};
    const std::string good = "Circuit: x\n@edge 3 6 rise 1.5e-10 2.5e-10 0.5 0.001\n";
    expect(std::abs(read_edge_log(good, run, 0.5, false, false, "good").delay - 1.5e-10) < 1e-20, "a good log reads");
    throws([&] { read_edge_log("Circuit: x\n", run, 0.5, false, false, "none"); }, "a log with no @edge line");
    throws([&] { read_edge_log(good + good, run, 0.5, false, false, "twice"); }, "a log with two @edge lines");
    throws([&] { read_edge_log("@edge 3 6 rise 1.5e-10 2.5e-10 0.5\n", run, 0.5, false, false, "short"); }, "a short @edge line");
    throws([&] { read_edge_log("@edge 3 6 rise 1.5e-1x 2.5e-10 0.5 0.001\n", run, 0.5, false, false, "garbled"); }, "a garbled delay");
    throws([&] { read_edge_log("@edge 3 5 rise 1.5e-10 2.5e-10 0.5 0.001\n", run, 0.5, false, false, "other"); }, "another point's line");
    throws([&] { read_edge_log("@edge 3 6 fall 1.5e-10 2.5e-10 0.5 0.001\n", run, 0.5, false, false, "edge"); }, "another edge's line");
    throws([&] { read_edge_log("Error: no such vector delay\n" + good, run, 0.5, false, false, "error"); }, "an error line");
    throws([&] { read_edge_log("meas delay failed!\n" + good, run, 0.5, false, false, "failed"); }, "a failed measure");
    throws([&] { read_edge_log("@edge 3 6 rise 1.5e-10 2.5e-10 0.5 0.0051\n", run, 0.5, false, false, "late"); }, "an end 1.02% off");
    expect(read_edge_log("@edge 3 6 rise 1.5e-10 2.5e-10 0.5 0.0049\n", run, 0.5, false, false, "settled").end < 0.005, "an end 0.98% off");
    throws([&] { read_edge_log("@edge 3 6 rise 1.5e-10 2.5e-10 0.44 0.001\n", run, 0.5, false, false, "start"); }, "a start 12% off");
    throws([&] { read_edge_log("@edge 3 6 rise 1.5e-10 0 0.5 0.001\n", run, 0.5, false, false, "slew"); }, "a slew of 0");

    // process times
    expect(std::abs(process_seconds("0 1.20 0.90 0.10\n", "good") - 1.0) < 1e-12, "good process times read");
    throws([&] { process_seconds("Command exited with non-zero status 1\n1 0.5 0.4 0.1\n", "status"); }, "a non-zero exit");
    throws([&] { process_seconds("Command terminated by signal 11\n0 0.5 0.4 0.1\n", "signal"); }, "a crash");
    throws([&] { process_seconds("", "empty"); }, "no process times");
    throws([&] { process_seconds("0 0.5 0.4\n", "short"); }, "short process times");

    if (failed) return 1;
    std::cout << "self-check passed" << std::endl;
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string mode = args.empty() ? "" : args.front();
    try {
        if (mode == "check" && args.size() == 1) return check_mode();
        if (mode == "project" && args.size() == 2) return project_mode(args[1]);
        if (mode == "sizing" && args.size() == 2) return sizing_mode(args[1]);
        if (mode == "window" && args.size() == 2) return window_mode(args[1]);
        if (mode == "decks" && args.size() == 3) return decks_mode(args[1], args[2]);
        if (mode == "compare" && args.size() == 4) return compare_mode(args[1], args[2], args[3]);
        if (mode == "launch" && args.size() == 1) {
            std::string words;
            for (const std::string& word : Simulator{}.launch) words += (words.empty() ? "" : " ") + word;
            std::cout << words << "\n";
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "one_process_per_point: " << error.what() << std::endl;
        return 1;
    }
    std::cerr << "usage: one_process_per_point check | launch | project OUT | sizing OUT | window OUT | decks OUT WINDOW"
                 " | compare OUT PROJECT_WALL PER_POINT_WALL\n";
    return 2;
}
