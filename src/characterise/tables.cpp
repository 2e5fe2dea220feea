// ---------------------------------------------------------------------------
// tables.cpp  delay, slew and capacitance tables of a cell
// ---------------------------------------------------------------------------
#include "characterise/tables.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>

#include "base/error.h"
#include "base/text.h"
#include "spice/deck.h"
#include "spice/library.h"

namespace epoch {

namespace {

std::string node(const std::string& port) { return lower(port); }

std::string seconds(double value) { return general(value, 10); }

std::string list(const std::vector<double>& values) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : " ") + seconds(value);
    return out;
}

}  // namespace

double ramp_per_slew(const LibraryHeader& header) {
    double rise = (header.slew_upper_rise - header.slew_lower_rise) / 100.0;
    double fall = (header.slew_upper_fall - header.slew_lower_fall) / 100.0;
    if (rise <= 0 || fall <= 0) throw Error("the library's upper slew thresholds are not above the lower ones");
    if (std::abs(rise - fall) > 1e-9) throw Error("rise and fall slew thresholds span different shares of the swing");
    return header.slew_derate / rise;
}

double ramp_per_slew(const DeckContext& context) {
    if (!context.waveform.shaped()) return ramp_per_slew(context.header);
    return std::max(slew_times(context.waveform.rise, context.header, true).back(),
                    slew_times(context.waveform.fall, context.header, false).back());
}

std::string input_pwl(const DeckContext& context, bool one_edge) {
    if (!context.waveform.shaped())
        return one_edge ? "pwl(0 {vfrom} 10e-12 {vfrom} {10e-12+ramp} {vto})"
                        : "pwl(0 0 10e-12 0 {10e-12+ramp} {vdd} {10e-12+ramp+wrise} {vdd} {10e-12+2*ramp+wrise} 0)";
    const DriverWaveform& shape = context.waveform;
    double whole = ramp_per_slew(context);
    std::vector<double> rise = slew_times(shape.rise, context.header, true), fall = slew_times(shape.fall, context.header, false);
    if (shape.rise.shares != shape.fall.shares) throw Error("the rising and falling input edges are read at different shares");
    auto share = [](double value) { return general(value, 8); };
    std::string out;
    if (one_edge) {
        // (vto - vfrom) / vdd is 1 on the rising edge and -1 on the falling one
        out = "pwl(0 {vfrom} 10e-12 {vfrom}";
        for (size_t k = 1; k < rise.size(); ++k) {
            double mean = (rise[k] + fall[k]) / 2 / whole, half = (rise[k] - fall[k]) / 2 / whole;
            out += "\n+ {10e-12+ramp*(" + share(mean) + (half < 0 ? "-" : "+") + share(std::abs(half)) + "*(vto-vfrom)/vdd)} " +
                   (k + 1 == rise.size() ? std::string("{vto}") : "{vfrom+(vto-vfrom)*" + share(shape.rise.shares[k]) + "}");
        }
        return out + ")";
    }
    out = "pwl(0 0 10e-12 0";
    for (size_t k = 1; k < rise.size(); ++k)
        out += "\n+ {10e-12+ramp*" + share(rise[k] / whole) + "} " + (k + 1 == rise.size() ? std::string("{vdd}") : "{vdd*" + share(shape.rise.shares[k]) + "}");
    out += "\n+ {10e-12+ramp+wrise} {vdd}";
    for (size_t k = 1; k < fall.size(); ++k)
        out += "\n+ {10e-12+ramp+wrise+ramp*" + share(fall[k] / whole) + "} " +
               (k + 1 == fall.size() ? std::string("0") : "{vdd*" + share(1 - shape.fall.shares[k]) + "}");
    return out + ")";
}

namespace {

std::string side_sources(const Discovery& found, int input, std::uint32_t side) {
    std::string out;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (static_cast<int>(k) == input) continue;
        std::string pin = node(found.inputs[k]);
        out += "v" + pin + " " + pin + " 0 " + (side >> k & 1u ? "{vdd}" : "0") + "\n";
    }
    return out.empty() ? "* none\n" : out;
}

std::string load_caps(const Discovery& found) {
    std::string out;
    for (const std::string& output : found.outputs) out += "cload_" + node(output) + " " + node(output) + " 0 {load}\n";
    return out;
}

// d1 and s1 of the rising input, and d2 and s2 of the falling one
struct EdgeMeasures {
    std::string rising, falling;
};

EdgeMeasures measures(const DeckContext& context, const Arc& arc, bool first_high, const std::string& input) {
    const LibraryHeader& header = context.header;
    std::string out_node = node(arc.output);
    auto level = [&](double percent) { return general(context.vdd * percent / 100.0, 8); };
    // the first output edge follows the rising input
    std::string first = first_high ? "fall" : "rise", second = first_high ? "rise" : "fall";
    auto lower_pct = [&](const std::string& edge) { return edge == "rise" ? header.slew_lower_rise : header.slew_lower_fall; };
    auto upper_pct = [&](const std::string& edge) { return edge == "rise" ? header.slew_upper_rise : header.slew_upper_fall; };
    auto slew = [&](const std::string& name, const std::string& edge, const std::string& window) {
        std::string from = edge == "rise" ? level(lower_pct(edge)) : level(upper_pct(edge));
        std::string to = edge == "rise" ? level(upper_pct(edge)) : level(lower_pct(edge));
        return "meas tran " + name + " trig v(" + out_node + ") val=" + from + " " + edge + "=last " + window + " targ v(" + out_node +
               ") val=" + to + " " + edge + "=last " + window;
    };
    EdgeMeasures out;
    out.rising = delay_measure(context, "d1", input, "rise", out_node, first) + "\n    " + slew("s1", first, "to=$t2");
    out.falling = delay_measure(context, "d2", input, "fall", out_node, second) + "\n    " + slew("s2", second, "from=$t2");
    return out;
}

// A transient that ngspice stops short runs once more with these and a
// tenth of the maximum step, as signoff's own runs do: the default
// truncation error factor, more iterations a step and a looser voltage
// tolerance. FAx1_R CI->SN with A=1 B=0 at 2560 ps and 23.04 fF stopped at
// the start of the falling ramp under both option sets at the full step.
const char* const fallback_options = "trtol=7 itl4=100 vntol=1e-5";

}  // namespace

std::string delay_measure(const DeckContext& context, const std::string& name, const std::string& input, const std::string& input_edge,
                          const std::string& output, const std::string& output_edge) {
    const LibraryHeader& header = context.header;
    auto level = [&](double percent) { return general(context.vdd * percent / 100.0, 8); };
    bool rising = input_edge == "rise";
    if (!rising && input_edge != "fall") throw Error("an input edge is rise or fall, not " + input_edge);
    if (output_edge != "rise" && output_edge != "fall") throw Error("an output edge is rise or fall, not " + output_edge);
    double in_pct = rising ? header.input_threshold_rise : header.input_threshold_fall;
    double out_pct = output_edge == "rise" ? header.output_threshold_rise : header.output_threshold_fall;
    return "meas tran " + name + " trig v(" + input + ") val=" + level(in_pct) + " " + input_edge + "=1" + (rising ? "" : " td=$t2") +
           " targ v(" + output + ") val=" + level(out_pct) + " " + output_edge + "=last" + (rising ? " to=$t2" : " from=$t2");
}

void check_step_rule(const TimeStepRule& rule, const std::string& where) {
    if (!(rule.share > 0) || rule.share > 1) throw Error(where + ": the step share must be above 0 and at most 1");
    if (!(rule.floor > 0)) throw Error(where + ": the step floor must be above 0");
    if (!(rule.ceiling >= rule.floor)) throw Error(where + ": the step ceiling must not be under the floor");
}

TimeStepRule scaled_rule(const TimeStepRule& rule, double factor) {
    return TimeStepRule{rule.share * factor, rule.floor * factor, rule.ceiling * factor};
}

double point_step(const TimeStepRule& rule, double input_slew, double first_slew, double second_slew) {
    double scale = std::min({input_slew, first_slew, second_slew});
    return std::clamp(rule.share * scale, rule.floor, rule.ceiling);
}

std::string model_load_line(const DeckContext& context) {
    if (!context.section.empty()) return section_load_line(context.models_path, context.section);
    if (context.models_path.find('"') != std::string::npos) throw Error(context.models_path + ": a model path may not hold a quote");
    return ".include \"" + context.models_path + "\"";
}

std::string port_node(const DeckContext& context, const std::string& port) {
    auto rail = context.port_nodes.find(lower(port));
    return rail == context.port_nodes.end() ? node(port) : rail->second;
}

std::map<std::string, std::string> run_values(const DeckContext& context) {
    return {
        {"tries", std::to_string(context.tries)},
        {"models", model_load_line(context)},
        {"temp", general(context.temperature, 6)},
        {"vdd", general(context.vdd, 6)},
        {"step", seconds(context.max_step / 2)},
        {"max_step", seconds(context.max_step)},
        {"retry_step", seconds(context.max_step / 20)},
        {"retry_max_step", seconds(context.max_step / 10)},
        {"fallback", fallback_options},
    };
}

std::map<std::string, std::string> deck_values(const DeckContext& context, const CellContext& cell, int input, std::uint32_t side) {
    const Discovery& found = cell.found;
    std::string ports;
    for (const std::string& port : cell.ports) ports += (ports.empty() ? "" : " ") + port_node(context, port);
    std::map<std::string, std::string> values = run_values(context);
    values.insert({
        {"ramp_per_slew", general(ramp_per_slew(context), 10)},
        {"netlist", cell.netlist},
        {"side_sources", side_sources(found, input, side)},
        {"input", node(found.inputs.at(static_cast<size_t>(input)))},
        {"ports", ports},
        {"cell", found.cell},
        {"load_caps", load_caps(found)},
    });
    return values;
}

namespace {

// an output's level once the input has risen (mid) and fallen again (end);
// the arc's own output takes the other level of its side state
struct OutputLevels {
    std::string mid, end;
};

OutputLevels output_levels(const Discovery& found, int input, std::uint32_t side, double vdd, int switching, size_t o) {
    std::uint32_t raised = side | (std::uint32_t{1} << input);
    bool high_mid = static_cast<int>(o) == switching ? !found.truth[o][side] : found.truth[o][raised];
    return {high_mid ? general(vdd, 6) : "0", found.truth[o][side] ? general(vdd, 6) : "0"};
}

}  // namespace

std::string settled_checks(const Discovery& found, int input, std::uint32_t side, double vdd, int switching, bool fallen) {
    std::string out;
    for (size_t o = 0; o < found.outputs.size(); ++o) {
        std::string name = node(found.outputs[o]);
        OutputLevels levels = output_levels(found, input, side, vdd, switching, o);
        const std::string& level = fallen ? levels.end : levels.mid;
        std::string vector = (fallen ? "vend_" : "vmid_") + name;
        out += "          let " + vector + " = v(" + name + ")[length(time) - 1]\n";
        out += "          if abs(" + vector + " - " + level + ") > $tol\n            let settled = 0\n          end\n";
    }
    return out;
}

std::string level_checks(const Discovery& found, int input, std::uint32_t side, double vdd, int switching) {
    std::string out;
    for (size_t o = 0; o < found.outputs.size(); ++o) {
        std::string name = node(found.outputs[o]);
        OutputLevels levels = output_levels(found, input, side, vdd, switching, o);
        const std::string &mid = levels.mid, &end = levels.end;
        out += "  meas tran vmid_" + name + " find v(" + name + ") at=$t2\n";
        out += "  let vend_" + name + " = v(" + name + ")[length(time) - 1]\n";
        out += "  if abs(vmid_" + name + " - " + mid + ") > $tol\n    let settled = 0\n  end\n";
        out += "  if abs(vend_" + name + " - " + end + ") > $tol\n    let settled = 0\n  end\n";
    }
    return out;
}

namespace {

nlohmann::json table_json(const Table& table) {
    return {{"slews", table.slews}, {"loads", table.loads}, {"values", table.values}};
}

Table table_from_json(const nlohmann::json& json) {
    Table table;
    table.slews = json.at("slews").get<std::vector<double>>();
    table.loads = json.at("loads").get<std::vector<double>>();
    table.values = json.at("values").get<std::vector<double>>();
    if (table.values.size() != table.slews.size() * table.loads.size()) throw Error("a table's values do not fill its indices");
    return table;
}

}  // namespace

Job arc_job(const DeckContext& context, const CellContext& cell, const Arc& arc, const ArcState& state, const std::vector<double>& slews,
            const std::vector<double>& loads, double guess, ArcSweep& sweep) {
    const Discovery& found = cell.found;
    bool first_high = output_level(found, arc.output_index, state.side);
    std::string label = found.cell + " " + arc.related + "->" + arc.output + " state " + state_label(found, arc, state) + " at " +
                        context.corner;

    check_step_rule(context.step_rule, label);
    std::map<std::string, std::string> values = deck_values(context, cell, arc.related_index, state.side);
    for (const char* fixed_step : {"step", "max_step", "retry_step", "retry_max_step"}) values.erase(fixed_step);
    values["step_share"] = general(context.step_rule.share, 10);
    values["step_floor"] = seconds(context.step_rule.floor);
    values["step_ceiling"] = seconds(context.step_rule.ceiling);
    values["output"] = node(arc.output);
    values["first_slew"] = seconds(slews.front());
    values["first_load"] = seconds(loads.front());
    values["slews"] = list(slews);
    values["loads"] = list(loads);
    values["guess"] = seconds(guess);
    EdgeMeasures edges = measures(context, arc, first_high, node(arc.related));
    std::string deck;
    if (context.edges_from_operating_point) {
        values["rise_measures"] = edges.rising;
        values["fall_measures"] = edges.falling;
        values["rise_checks"] = settled_checks(found, arc.related_index, state.side, context.vdd, arc.output_index, false);
        values["fall_checks"] = settled_checks(found, arc.related_index, state.side, context.vdd, arc.output_index, true);
        // the reader's bound on the starting level, here before any measure
        values["start_level"] = first_high ? general(context.vdd, 6) : "0";
        values["start_tolerance"] = general(0.1 * context.vdd, 6);
        values["input_pwl"] = input_pwl(context, true);
        deck = fill_template(load_template(context.decks_folder, "arc_op.sp"), values, context.decks_folder + "/arc_op.sp");
    } else {
        values["measures"] = edges.rising + "\n    " + edges.falling;
        values["level_checks"] = level_checks(found, arc.related_index, state.side, context.vdd, arc.output_index);
        values["input_pwl"] = input_pwl(context, false);
        deck = fill_template(load_template(context.decks_folder, "arc.sp"), values, context.decks_folder + "/arc.sp");
    }

    sweep = ArcSweep{label, slews, loads, context.vdd, first_high};
    Job job;
    job.name = label;
    job.deck = deck;
    job.points = static_cast<int>(slews.size() * loads.size());
    job.section = context.section;
    job.check = [sweep](const std::string& output) { read_arc_output(output, sweep); };
    return job;
}

StateTables state_tables(const DeckContext& context, const Arc&, const ArcState& state, const std::string& label, const ArcSweep& sweep,
                         const std::vector<PointReading>& readings) {
    StateTables tables;
    tables.state = state;
    tables.label = label;
    for (Table* table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
        table->slews = sweep.slews;
        table->loads = sweep.loads;
        table->values.assign(sweep.slews.size() * sweep.loads.size(), 0.0);
    }
    // a table slew is the measured threshold time over the library's derate
    double derate = context.header.slew_derate;
    for (const PointReading& reading : readings) {
        size_t i = static_cast<size_t>(reading.slew_index), j = static_cast<size_t>(reading.load_index);
        if (sweep.output_starts_high) {
            tables.cell_fall.at(i, j) = reading.first_delay;
            tables.fall_transition.at(i, j) = reading.first_slew / derate;
            tables.cell_rise.at(i, j) = reading.second_delay;
            tables.rise_transition.at(i, j) = reading.second_slew / derate;
        } else {
            tables.cell_rise.at(i, j) = reading.first_delay;
            tables.rise_transition.at(i, j) = reading.first_slew / derate;
            tables.cell_fall.at(i, j) = reading.second_delay;
            tables.fall_transition.at(i, j) = reading.second_slew / derate;
        }
        tables.extra_tries += reading.tries - 1;
    }
    return tables;
}

std::vector<std::pair<size_t, size_t>> row_decks(size_t first, size_t rows, size_t columns, int max_points) {
    if (columns == 0 || max_points < 1) throw Error("a table needs loads, and a deck room for one point");
    size_t per_deck = static_cast<size_t>(max_points) / columns;
    if (per_deck == 0)
        throw Error("one slew row of " + std::to_string(columns) + " loads is over the pool's limit of " + std::to_string(max_points) +
                    " points a deck");
    std::vector<std::pair<size_t, size_t>> decks;
    for (size_t row = first; row < rows; row += per_deck) decks.emplace_back(row, std::min(rows, row + per_deck));
    return decks;
}

std::vector<Job> row_jobs(const DeckContext& context, const std::vector<StateWork>& work, size_t first_row, int max_points,
                          std::vector<RowDeck>& planned) {
    std::vector<Job> jobs;
    double per_slew = ramp_per_slew(context);
    for (size_t w = 0; w < work.size(); ++w) {
        const StateWork& item = work[w];
        const Table& shape = item.tables.cell_rise;
        for (auto [first, last] : row_decks(first_row, shape.slews.size(), shape.loads.size(), max_points)) {
            // a deck that follows measured rows starts from their first point and the longer ramp
            double guess = context.first_guess;
            if (first > 0 && first == first_row) {
                const StateTables& t = item.tables;
                double before = std::max({std::abs(t.cell_rise.at(first - 1, 0)), std::abs(t.cell_fall.at(first - 1, 0)),
                                          t.rise_transition.at(first - 1, 0) * context.header.slew_derate,
                                          t.fall_transition.at(first - 1, 0) * context.header.slew_derate});
                guess = std::max(guess, before + (shape.slews[first] - shape.slews[first - 1]) * per_slew);
            }
            std::vector<double> slews(shape.slews.begin() + static_cast<std::ptrdiff_t>(first),
                                      shape.slews.begin() + static_cast<std::ptrdiff_t>(last));
            RowDeck plan{w, first, {}};
            jobs.push_back(arc_job(context, *item.cell, *item.arc, item.tables.state, slews, shape.loads, guess, plan.sweep));
            planned.push_back(plan);
        }
    }
    return jobs;
}

void measure_rows(const DeckContext& context, std::vector<StateWork>& work, size_t first_row, Pool& pool) {
    std::vector<RowDeck> planned;
    std::vector<JobResult> results = pool.run(row_jobs(context, work, first_row, pool.max_points(), planned));

    for (size_t k = 0; k < planned.size(); ++k) {
        const RowDeck& plan = planned[k];
        StateWork& item = work[plan.work];
        StateTables rows = state_tables(context, *item.arc, item.tables.state, item.tables.label, plan.sweep,
                                        read_arc_output(results[k].output, plan.sweep));
        size_t columns = plan.sweep.loads.size();
        auto copy = [&](const Table& from, Table& to) {
            std::copy(from.values.begin(), from.values.end(), to.values.begin() + static_cast<std::ptrdiff_t>(plan.first * columns));
        };
        copy(rows.cell_rise, item.tables.cell_rise);
        copy(rows.cell_fall, item.tables.cell_fall);
        copy(rows.rise_transition, item.tables.rise_transition);
        copy(rows.fall_transition, item.tables.fall_transition);
        item.tables.extra_tries += rows.extra_tries;
    }
}

SlewAtHeaviestLoad greatest_slew_at_heaviest_load(const std::vector<StateWork>& work) {
    SlewAtHeaviestLoad greatest;
    for (const StateWork& item : work) {
        for (const auto& [table, edge] : {std::pair{&item.tables.rise_transition, "rise"}, std::pair{&item.tables.fall_transition, "fall"}}) {
            size_t last = table->loads.size() - 1;
            for (size_t i = 0; i < table->slews.size(); ++i) {
                if (table->at(i, last) <= greatest.slew) continue;
                greatest.slew = table->at(i, last);
                greatest.where = item.cell->found.cell + " " + item.arc->related + "->" + item.arc->output + " " + edge + ", state " +
                                 item.tables.label + ", input slew " + general(table->slews[i] * 1e12, 6) + " ps";
            }
        }
    }
    return greatest;
}

double slew_step(double base, double ratio, int step) { return std::round(base * std::pow(ratio, step) * 1e13) / 1e13; }

std::vector<double> split_slews(const std::vector<double>& slews, int parts) {
    if (parts < 1) throw Error("a slew interval is split into one part or more");
    std::vector<double> out;
    for (size_t k = 0; k < slews.size(); ++k) {
        if (k > 0) {
            if (!(slews[k] > slews[k - 1]) || !(slews[k - 1] > 0)) throw Error("a slew index must rise from above 0");
            double step = std::pow(slews[k] / slews[k - 1], 1.0 / parts);
            for (int part = 1; part < parts; ++part) out.push_back(std::round(slews[k - 1] * std::pow(step, part) / 1e-13) * 1e-13);
        }
        out.push_back(slews[k]);
    }
    return out;
}

std::vector<double> extend_slews(double base, double ratio, double last, double greatest, int limit) {
    if (!(base > 0) || !(ratio > 1)) throw Error("a slew index extends from a slew above 0 by a ratio above 1");
    int step = 0;
    while (slew_step(base, ratio, step) < last * (1 - 1e-9) && step <= limit) ++step;
    if (std::abs(slew_step(base, ratio, step) - last) > 1e-9 * last)
        throw Error("the last slew of " + general(last * 1e12, 6) + " ps is not a step of the index past " + general(base * 1e12, 6) + " ps");
    std::vector<double> added;
    while (greatest > last) {
        if (++step > limit)
            throw Error("an output slew of " + general(greatest * 1e12, 6) + " ps needs more than " + std::to_string(limit) +
                        " steps of the slew index past " + general(base * 1e12, 6) + " ps");
        last = slew_step(base, ratio, step);
        added.push_back(last);
    }
    return added;
}

int slew_step_limit(double ratio) { return static_cast<int>(std::ceil(std::log(64.0) / std::log(ratio) - 1e-9)); }

double slew_to_cover(double greatest, double last, double least_last) {
    if (greatest > last) return greatest;
    return least_last > last * (1 + 1e-9) ? least_last : greatest;
}

CapacitanceState capacitance_state(std::uint32_t side, const CapacitanceReading& greatest, const CapacitanceReading& least) {
    return CapacitanceState{side, std::max(greatest.rise, least.rise), std::max(greatest.fall, least.fall), least.rise, least.fall};
}

double lightest_table_load(const std::vector<CellTables>& cells) {
    double lightest = 0;
    for (const CellTables& cell : cells)
        for (const ArcTables& arc : cell.arcs)
            for (const StateTables& tables : arc.states)
                if (!tables.cell_rise.loads.empty() && (lightest == 0 || tables.cell_rise.loads.front() < lightest))
                    lightest = tables.cell_rise.loads.front();
    if (!(lightest > 0)) throw Error("no table with a load to take the capacitance at");
    return lightest;
}

CapacitanceRange capacitance_range(const PinCapacitance& pin) {
    if (pin.states.empty()) throw Error("pin " + pin.pin + " has no measured capacitance");
    const CapacitanceState& first = pin.states.front();
    CapacitanceRange range{first.least_rise, first.rise, first.least_fall, first.fall};
    for (const CapacitanceState& state : pin.states) {
        range.rise_least = std::min(range.rise_least, state.least_rise);
        range.rise_greatest = std::max(range.rise_greatest, state.rise);
        range.fall_least = std::min(range.fall_least, state.least_fall);
        range.fall_greatest = std::max(range.fall_greatest, state.fall);
    }
    if (range.rise_least > range.rise_greatest || range.fall_least > range.fall_greatest)
        throw Error("pin " + pin.pin + ": the least capacitance lies above the greatest");
    return range;
}

Job pin_cap_job(const DeckContext& context, const CellContext& cell, int input, std::uint32_t side, double slew, double load,
                double window, std::string& label) {
    const Discovery& found = cell.found;
    label = found.cell + " pin " + found.inputs.at(static_cast<size_t>(input)) + " capacitance, side " +
            side_label(found, input, side) + " at " + context.corner;
    std::map<std::string, std::string> values = deck_values(context, cell, input, side);
    values["slew"] = seconds(slew);
    values["load"] = seconds(load);
    values["window"] = seconds(window);
    values["level_checks"] = level_checks(found, input, side, context.vdd);
    values["input_pwl"] = input_pwl(context, false);
    values["charge_measures"] = charge_measures(context, found, input, side, context.capacitance, "@charge");
    if (context.capacitance_least)
        values["charge_measures"] += "\n" + charge_measures(context, found, input, side, *context.capacitance_least, "@least");
    Job job;
    job.name = label;
    job.deck = fill_template(load_template(context.decks_folder, "pin_cap.sp"), values, context.decks_folder + "/pin_cap.sp");
    job.section = context.section;
    job.points = 1;
    std::string name = label;
    bool least = context.capacitance_least.has_value();
    job.check = [name, least](const std::string& output) {
        read_pin_cap_output(output, name, "@charge");
        if (least) read_pin_cap_output(output, name, "@least");
    };
    return job;
}

std::string single_pin_instance(const DeckContext& context, const std::string& name, const CellContext& cell, const std::string& input_net,
                                const std::string& output_net) {
    const Discovery& found = cell.found;
    if (found.inputs.size() != 1 || found.outputs.size() != 1) throw Error(found.cell + ": an instance here needs one input and one output");
    std::string nodes;
    for (const std::string& port : cell.ports) {
        std::string rail = port_node(context, port);
        if (rail == "vdd" || rail == "vss") nodes += " " + rail;
        else if (lower(port) == lower(found.inputs[0])) nodes += " " + input_net;
        else if (lower(port) == lower(found.outputs[0])) nodes += " " + output_net;
        else throw Error(found.cell + ": port " + port + " is neither a pin nor a supply");
    }
    return name + nodes + " " + found.cell + "\n";
}

Job driver_waveform_job(const DeckContext& context, const CellContext& cell, int fanout, double ramp) {
    const Discovery& found = cell.found;
    if (found.inputs.size() != 1 || found.outputs.size() != 1) throw Error(found.cell + ": the input edge's driver needs one input and one output");
    if (fanout < 1 || !(ramp > 0)) throw Error(found.cell + ": the input edge's driver needs a fan-out from 1 and a ramp above 0");
    if (!found.truth[0][0] || found.truth[0][1]) throw Error(found.cell + ": the input edge's driver must invert");
    auto instance = [&](const std::string& name, const std::string& in, const std::string& out) {
        return single_pin_instance(context, name, cell, in, out);
    };
    std::string stages = instance("xshape", "a", "b") + instance("xdriver", "b", "y");
    for (int k = 1; k <= fanout; ++k) stages += instance("xload" + std::to_string(k), "y", "l" + std::to_string(k));
    double window = 1e-9;
    double rise_end = 10e-12 + ramp, fall_start = rise_end + window, fall_end = fall_start + ramp, stop = fall_end + window;
    std::string measures;
    const std::vector<double>& shares = waveform_shares();
    for (size_t k = 0; k < shares.size(); ++k) {
        std::string n = std::to_string(k);
        measures += "meas tran r" + n + " when v(y)=" + general(context.vdd * shares[k], 8) + " rise=1\n";
        measures += "echo \"@share rise " + n + " $&r" + n + "\"\n";
        measures += "meas tran f" + n + " when v(y)=" + general(context.vdd * (1 - shares[k]), 8) + " fall=1 td=" + seconds(fall_start) + "\n";
        measures += "echo \"@share fall " + n + " $&f" + n + "\"\n";
    }
    double step = 0.1e-12;
    std::map<std::string, std::string> values = {
        {"fanout", std::to_string(fanout)},
        {"models", model_load_line(context)},
        {"temp", general(context.temperature, 6)},
        {"vdd", general(context.vdd, 6)},
        {"netlist", cell.netlist},
        {"rise_end", seconds(rise_end)},
        {"fall_start", seconds(fall_start)},
        {"fall_end", seconds(fall_end)},
        {"stages", stages},
        {"step", seconds(step / 2)},
        {"stop", seconds(stop)},
        {"max_step", seconds(step)},
        {"measures", measures},
    };
    Job job;
    job.name = found.cell + " driving " + std::to_string(fanout) + " of its inputs, the input edge at " + context.corner;
    job.deck = fill_template(load_template(context.decks_folder, "driver_waveform.sp"), values, context.decks_folder + "/driver_waveform.sp");
    job.section = context.section;
    job.points = 1;
    std::string name = job.name;
    job.check = [name](const std::string& output) { read_driver_waveform_output(output, name); };
    return job;
}

std::string charge_measures(const DeckContext& context, const Discovery& found, int input, std::uint32_t side, CapacitanceCharge charge,
                            const std::string& tag) {
    std::string name = tag.substr(1), pin = node(found.inputs.at(static_cast<size_t>(input)));
    auto level = [&](double percent) { return general(context.vdd * percent / 100.0, 8); };
    std::string vdd = general(context.vdd, 8);
    std::string q = "q" + name, t = "t" + name, v = "v" + name;

    // the outputs that the pin's edge moves in this side state
    std::uint32_t own = std::uint32_t{1} << input;
    std::vector<size_t> switching;
    for (size_t o = 0; o < found.outputs.size(); ++o)
        if (found.truth.at(o).at(side) != found.truth.at(o).at(side | own)) switching.push_back(o);
    if (charge == CapacitanceCharge::output_threshold && switching.empty()) charge = CapacitanceCharge::input_threshold;

    if (charge == CapacitanceCharge::whole_edge)
        return "meas tran " + q + "rise integ i(vin) from=0 to=$t2\nmeas tran " + q + "fall integ i(vin) from=$t2 to=$tstop\n" + "echo \"" + tag +
               " $&" + q + "rise " + vdd + " $&" + q + "fall " + vdd + "\"";
    if (charge == CapacitanceCharge::input_threshold)
        return "meas tran " + t + "rise when v(" + pin + ")=" + level(context.header.input_threshold_rise) + " rise=1\n" + "meas tran " + q +
               "rise integ i(vin) from=0 to=$&" + t + "rise\n" + "meas tran " + t + "fall when v(" + pin + ")=" +
               level(context.header.input_threshold_fall) + " fall=1 td=$t2\n" + "meas tran " + q + "fall integ i(vin) from=$t2 to=$&" + t +
               "fall\n" + "echo \"" + tag + " $&" + q + "rise " + level(context.header.input_threshold_rise) + " $&" + q + "fall " +
               level(100 - context.header.input_threshold_fall) + "\"";

    // up to the last switching output's threshold crossing, or the input's
    // own where that comes later (a fast cell's output can cross first), over
    // the input's swing by then
    std::string out;
    for (bool rising : {true, false}) {
        std::string edge = rising ? "rise" : "fall";
        std::string end = t + edge;
        out += "meas tran " + end + " when v(" + pin + ")=" +
               level(rising ? context.header.input_threshold_rise : context.header.input_threshold_fall) + (rising ? " rise=1" : " fall=1 td=$t2") +
               "\n";
        for (size_t k = 0; k < switching.size(); ++k) {
            size_t o = switching[k];
            bool output_rises = found.truth[o][rising ? side | own : side] != 0;
            std::string crossing = end + "_" + std::to_string(k);
            out += "meas tran " + crossing + " when v(" + node(found.outputs[o]) + ")=" +
                   level(output_rises ? context.header.output_threshold_rise : context.header.output_threshold_fall) + " cross=1" +
                   (rising ? "" : " td=$t2") + "\n";
            out += "if " + crossing + " > " + end + "\n  let " + end + " = " + crossing + "\nend\n";
        }
        out += "meas tran " + q + edge + " integ i(vin) from=" + (rising ? "0" : "$t2") + " to=$&" + end + "\n";
        out += "meas tran " + v + edge + " find v(" + pin + ") at=$&" + end + "\n";
        if (!rising) out += "let " + v + edge + " = " + vdd + " - " + v + edge + "\n";
    }
    return out + "echo \"" + tag + " $&" + q + "rise $&" + v + "rise $&" + q + "fall $&" + v + "fall\"";
}

std::vector<CellTables> characterise(const DeckContext& context, const std::vector<CellContext>& cells, const KitLibrary& kit,
                                     const std::string& flavour, Pool& pool, double least_last) {
    const LibraryHeader& header = context.header;

    // every arc state on the kit's grid of its cell
    std::vector<CellTables> out(cells.size());
    std::vector<StateWork> work;
    for (size_t c = 0; c < cells.size(); ++c) {
        const Discovery& found = cells[c].found;
        out[c].cell = found.cell;
        out[c].flavour = flavour;
        out[c].corner = context.corner;
        out[c].vdd = context.vdd;
        out[c].temperature = context.temperature;
        for (const Arc& arc : found.arcs) {
            TableGrid grid = kit.grid(found.cell, arc.related, arc.output);
            out[c].arcs.push_back(ArcTables{arc.related, arc.output, arc.sense, grid.template_name, {}});
            for (const ArcState& state : arc.states) {
                StateWork item{&cells[c], &arc, {}};
                item.tables.state = state;
                item.tables.label = state_label(found, arc, state);
                for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition}) {
                    for (double slew : grid.slews) table->slews.push_back(slew * header.time_scale);
                    table->slews = split_slews(table->slews, context.slew_splits);
                    for (double load : grid.loads) table->loads.push_back(load * header.capacitance_scale);
                    table->values.assign(table->slews.size() * table->loads.size(), 0.0);
                }
                work.push_back(item);
            }
        }
    }
    measure_rows(context, work, 0, pool);

    // step the last slew until it covers every output slew at the heaviest
    // load. Every step up to the slew seen so far is needed, so those rows
    // run together; then the rows are judged again, because a slower input
    // slows the output too
    double base = 0;
    for (const StateWork& item : work) base = std::max(base, item.tables.cell_rise.slews.back());
    for (;;) {
        SlewAtHeaviestLoad greatest = greatest_slew_at_heaviest_load(work);
        double last = 0;
        for (const StateWork& item : work) last = std::max(last, item.tables.cell_rise.slews.back());
        bool shared = greatest.slew <= last && slew_to_cover(greatest.slew, last, least_last) > last;
        std::vector<double> added = extend_slews(base, context.slew_ratio, last, slew_to_cover(greatest.slew, last, least_last),
                                                 slew_step_limit(context.slew_ratio));
        if (added.empty()) break;
        std::string steps;
        for (double slew : added) steps += (steps.empty() ? "" : ", ") + general(slew * 1e12, 6);
        if (shared)
            std::cout << "slew index: adding " << steps << " ps to reach the last slew of " << general(least_last * 1e12, 6)
                      << " ps that this supply's other library needs" << std::endl;
        else
            std::cout << "slew index: " << general(greatest.slew * 1e12, 6) << " ps at the heaviest load (" << greatest.where
                      << ") is past the last slew of " << general(last * 1e12, 6) << " ps; adding " << steps << " ps" << std::endl;
        size_t first_new = work.front().tables.cell_rise.slews.size();
        for (StateWork& item : work) {
            if (item.tables.cell_rise.slews.size() != first_new) throw Error("the tables of one library differ in their slew rows");
            for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition}) {
                table->slews.insert(table->slews.end(), added.begin(), added.end());
                table->values.resize(table->slews.size() * table->loads.size(), 0.0);
            }
        }
        measure_rows(context, work, first_new, pool);
    }
    for (StateWork& item : work) {
        size_t c = static_cast<size_t>(item.cell - cells.data());
        size_t a = static_cast<size_t>(item.arc - cells[c].found.arcs.data());
        out[c].arcs[a].states.push_back(std::move(item.tables));
    }

    // every input pin in every side state, at the first slew and load of its tables
    struct CapPlan {
        size_t cell;
        int input;
        std::uint32_t side;
        std::string label;
    };
    std::vector<CapPlan> cap_plans;
    std::vector<Job> cap_jobs;
    double lightest = context.capacitance_lightest_load ? lightest_table_load(out) : 0;
    for (size_t c = 0; c < cells.size(); ++c) {
        const Discovery& found = cells[c].found;
        for (size_t i = 0; i < found.inputs.size(); ++i) {
            double window = 0, slew = 0, load = 0;
            for (const ArcTables& arc : out[c].arcs) {
                if (arc.related != found.inputs[i]) continue;
                for (const StateTables& tables : arc.states) {
                    double delay = std::max(std::abs(tables.cell_rise.at(0, 0)), std::abs(tables.cell_fall.at(0, 0)));
                    double transition = std::max(tables.rise_transition.at(0, 0), tables.fall_transition.at(0, 0));
                    window = std::max(window, 1.3 * (delay + 2 * transition) + 5e-12);
                    slew = context.capacitance_slew > 0 ? context.capacitance_slew : tables.cell_rise.slews.front();
                    load = context.capacitance_lightest_load ? lightest : tables.cell_rise.loads.front();
                }
            }
            if (window == 0) throw Error(found.cell + ": input " + found.inputs[i] + " has no arc to time its capacitance window");
            std::uint32_t own = std::uint32_t{1} << i;
            for (std::uint32_t side = 0; side < found.truth.front().size(); ++side) {
                if (side & own) continue;
                CapPlan plan{c, static_cast<int>(i), side, ""};
                cap_jobs.push_back(pin_cap_job(context, cells[c], plan.input, side, slew, load, window, plan.label));
                cap_plans.push_back(plan);
            }
        }
    }
    std::vector<JobResult> cap_results = pool.run(cap_jobs);
    for (size_t k = 0; k < cap_plans.size(); ++k) {
        const CapPlan& plan = cap_plans[k];
        CapacitanceReading reading = read_pin_cap_output(cap_results[k].output, plan.label, "@charge");
        CapacitanceReading least = context.capacitance_least ? read_pin_cap_output(cap_results[k].output, plan.label, "@least") : reading;
        CellTables& tables = out[plan.cell];
        const std::string& pin = cells[plan.cell].found.inputs[static_cast<size_t>(plan.input)];
        auto found = std::find_if(tables.pins.begin(), tables.pins.end(), [&](const PinCapacitance& each) { return each.pin == pin; });
        if (found == tables.pins.end()) found = tables.pins.insert(tables.pins.end(), PinCapacitance{pin, {}});
        found->states.push_back(capacitance_state(plan.side, reading, least));
    }
    for (CellTables& tables : out)
        std::sort(tables.pins.begin(), tables.pins.end(), [](const PinCapacitance& a, const PinCapacitance& b) { return a.pin < b.pin; });
    return out;
}
nlohmann::json to_json(const CellTables& tables) {
    nlohmann::json json{{"cell", tables.cell},     {"flavour", tables.flavour}, {"corner", tables.corner},
                        {"vdd", tables.vdd},       {"temperature", tables.temperature}};
    json["arcs"] = nlohmann::json::array();
    for (const ArcTables& arc : tables.arcs) {
        nlohmann::json entry{{"related", arc.related}, {"output", arc.output}, {"sense", sense_name(arc.sense)}, {"template", arc.template_name}};
        entry["states"] = nlohmann::json::array();
        for (const StateTables& state : arc.states) {
            entry["states"].push_back({{"side", state.state.side},
                                       {"sense", sense_name(state.state.sense)},
                                       {"label", state.label},
                                       {"extra_tries", state.extra_tries},
                                       {"cell_rise", table_json(state.cell_rise)},
                                       {"cell_fall", table_json(state.cell_fall)},
                                       {"rise_transition", table_json(state.rise_transition)},
                                       {"fall_transition", table_json(state.fall_transition)}});
        }
        json["arcs"].push_back(entry);
    }
    json["pins"] = nlohmann::json::array();
    for (const PinCapacitance& pin : tables.pins) {
        nlohmann::json entry{{"pin", pin.pin}, {"states", nlohmann::json::array()}};
        for (const CapacitanceState& state : pin.states)
            entry["states"].push_back({{"side", state.side},
                                       {"rise", state.rise},
                                       {"fall", state.fall},
                                       {"least_rise", state.least_rise},
                                       {"least_fall", state.least_fall}});
        json["pins"].push_back(entry);
    }
    return json;
}

CellTables cell_tables_from_json(const nlohmann::json& json, const std::string& source) {
    CellTables tables;
    try {
        tables.cell = json.at("cell").get<std::string>();
        tables.flavour = json.at("flavour").get<std::string>();
        tables.corner = json.at("corner").get<std::string>();
        tables.vdd = json.at("vdd").get<double>();
        tables.temperature = json.at("temperature").get<double>();
        for (const auto& entry : json.at("arcs")) {
            ArcTables arc;
            arc.related = entry.at("related").get<std::string>();
            arc.output = entry.at("output").get<std::string>();
            arc.sense = sense_from_name(entry.at("sense").get<std::string>());
            arc.template_name = entry.at("template").get<std::string>();
            for (const auto& state_json : entry.at("states")) {
                StateTables state;
                state.state.side = state_json.at("side").get<std::uint32_t>();
                state.state.sense = sense_from_name(state_json.at("sense").get<std::string>());
                state.label = state_json.at("label").get<std::string>();
                state.extra_tries = state_json.at("extra_tries").get<int>();
                state.cell_rise = table_from_json(state_json.at("cell_rise"));
                state.cell_fall = table_from_json(state_json.at("cell_fall"));
                state.rise_transition = table_from_json(state_json.at("rise_transition"));
                state.fall_transition = table_from_json(state_json.at("fall_transition"));
                arc.states.push_back(state);
            }
            tables.arcs.push_back(arc);
        }
        for (const auto& entry : json.at("pins")) {
            PinCapacitance pin{entry.at("pin").get<std::string>(), {}};
            for (const auto& state : entry.at("states"))
                pin.states.push_back(CapacitanceState{state.at("side").get<std::uint32_t>(), state.at("rise").get<double>(), state.at("fall").get<double>(),
                                                      state.at("least_rise").get<double>(), state.at("least_fall").get<double>()});
            if (pin.states.empty()) throw Error("pin " + pin.pin + " has no capacitance state");
            tables.pins.push_back(pin);
        }
    } catch (const nlohmann::json::exception& error) {
        throw Error(source + ": garbled tables: " + error.what());
    } catch (const Error& error) {
        throw Error(source + ": " + error.what());
    }
    return tables;
}

}  // namespace epoch
