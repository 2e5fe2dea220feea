// ---------------------------------------------------------------------------
// tables.cpp  delay, slew and capacitance tables of a cell
// ---------------------------------------------------------------------------
#include "characterise/tables.h"

#include <algorithm>
#include <cmath>
#include <map>

#include "base/error.h"
#include "base/text.h"
#include "spice/deck.h"

namespace epoch {

namespace {

std::string node(const std::string& port) { return lower(port); }

std::string seconds(double value) { return general(value, 10); }

std::string list(const std::vector<double>& values) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : " ") + seconds(value);
    return out;
}

double ramp_per_slew(const LibraryHeader& header) {
    double rise = (header.slew_upper_rise - header.slew_lower_rise) / 100.0;
    double fall = (header.slew_upper_fall - header.slew_lower_fall) / 100.0;
    if (rise <= 0 || fall <= 0) throw Error("the library's upper slew thresholds are not above the lower ones");
    if (std::abs(rise - fall) > 1e-9) throw Error("rise and fall slew thresholds span different shares of the swing");
    return header.slew_derate / rise;
}

std::string side_sources(const Discovery& found, const Arc& arc, const ArcState& state) {
    std::string out;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (static_cast<int>(k) == arc.related_index) continue;
        std::string pin = node(found.inputs[k]);
        out += "v" + pin + " " + pin + " 0 " + (state.side >> k & 1u ? "{vdd}" : "0") + "\n";
    }
    return out.empty() ? "* none\n" : out;
}

std::string load_caps(const Discovery& found) {
    std::string out;
    for (const std::string& output : found.outputs) out += "cload_" + node(output) + " " + node(output) + " 0 {load}\n";
    return out;
}

std::string measures(const DeckContext& context, const Arc& arc, bool first_high, const std::string& input) {
    const LibraryHeader& header = context.header;
    const double vdd = context.vdd;
    std::string out_node = node(arc.output);
    auto level = [&](double percent) { return general(vdd * percent / 100.0, 8); };
    // the first output edge follows the rising input
    std::string first = first_high ? "fall" : "rise", second = first_high ? "rise" : "fall";
    auto lower_pct = [&](const std::string& edge) { return edge == "rise" ? header.slew_lower_rise : header.slew_lower_fall; };
    auto upper_pct = [&](const std::string& edge) { return edge == "rise" ? header.slew_upper_rise : header.slew_upper_fall; };
    auto output_pct = [&](const std::string& edge) { return edge == "rise" ? header.output_threshold_rise : header.output_threshold_fall; };
    auto slew = [&](const std::string& name, const std::string& edge, const std::string& after) {
        std::string from = edge == "rise" ? level(lower_pct(edge)) : level(upper_pct(edge));
        std::string to = edge == "rise" ? level(upper_pct(edge)) : level(lower_pct(edge));
        return "meas tran " + name + " trig v(" + out_node + ") val=" + from + " " + edge + "=1" + after + " targ v(" + out_node +
               ") val=" + to + " " + edge + "=1" + after;
    };
    std::string text;
    text += "meas tran d1 trig v(" + input + ") val=" + level(header.input_threshold_rise) + " rise=1 targ v(" + out_node + ") val=" +
            level(output_pct(first)) + " " + first + "=1\n";
    text += "    " + slew("s1", first, "") + "\n";
    text += "    meas tran d2 trig v(" + input + ") val=" + level(header.input_threshold_fall) + " fall=1 td=$t2 targ v(" + out_node +
            ") val=" + level(output_pct(second)) + " " + second + "=1 td=$t2\n";
    text += "    " + slew("s2", second, " td=$t2");
    return text;
}

// placeholders that the arc and pin capacitance decks share
std::map<std::string, std::string> shared_values(const DeckContext& context, const CellContext& cell, const Arc& arc,
                                                 const ArcState& state, bool first_high) {
    const Discovery& found = cell.found;
    std::string ports;
    for (const std::string& port : cell.ports) ports += (ports.empty() ? "" : " ") + node(port);
    return {
        {"tries", std::to_string(context.tries)},
        {"models", context.models_path},
        {"temp", general(context.temperature, 6)},
        {"vdd", general(context.vdd, 6)},
        {"ramp_per_slew", general(ramp_per_slew(context.header), 10)},
        {"netlist", cell.netlist},
        {"side_sources", side_sources(found, arc, state)},
        {"input", node(arc.related)},
        {"ports", ports},
        {"cell", found.cell},
        {"load_caps", load_caps(found)},
        {"step", seconds(context.max_step / 2)},
        {"max_step", seconds(context.max_step)},
        {"output", node(arc.output)},
        {"first_high", first_high ? "1" : "0"},
    };
}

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
            const std::vector<double>& loads, ArcSweep& sweep) {
    const Discovery& found = cell.found;
    bool first_high = output_level(found, arc.output_index, state.side);
    std::string label = found.cell + " " + arc.related + "->" + arc.output + " state " + state_label(found, arc, state) + " at " +
                        context.corner;

    std::map<std::string, std::string> values = shared_values(context, cell, arc, state, first_high);
    values["first_slew"] = seconds(slews.front());
    values["first_load"] = seconds(loads.front());
    values["slews"] = list(slews);
    values["loads"] = list(loads);
    values["guess"] = seconds(context.first_guess);
    values["measures"] = measures(context, arc, first_high, node(arc.related));
    std::string deck = fill_template(load_template(context.decks_folder, "arc.sp"), values, context.decks_folder + "/arc.sp");

    sweep = ArcSweep{label, slews, loads, context.vdd, first_high};
    Job job;
    job.name = label;
    job.deck = deck;
    job.points = static_cast<int>(slews.size() * loads.size());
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

Job pin_cap_job(const DeckContext& context, const CellContext& cell, const Arc& arc, const ArcState& state, double slew, double load,
                double window, std::string& label) {
    const Discovery& found = cell.found;
    bool first_high = output_level(found, arc.output_index, state.side);
    label = found.cell + " pin " + arc.related + " capacitance, state " + state_label(found, arc, state) + " at " + context.corner;
    std::map<std::string, std::string> values = shared_values(context, cell, arc, state, first_high);
    values["slew"] = seconds(slew);
    values["load"] = seconds(load);
    values["window"] = seconds(window);
    Job job;
    job.name = label;
    job.deck = fill_template(load_template(context.decks_folder, "pin_cap.sp"), values, context.decks_folder + "/pin_cap.sp");
    job.points = 1;
    double vdd = context.vdd;
    std::string name = label;
    job.check = [name, vdd](const std::string& output) { read_pin_cap_output(output, name, vdd); };
    return job;
}

std::vector<CellTables> characterise(const DeckContext& context, const std::vector<CellContext>& cells, const KitLibrary& kit,
                                     const std::string& flavour, Pool& pool) {
    const LibraryHeader& header = context.header;

    // arc states, in a fixed order
    struct Planned {
        size_t cell, arc, state;
        ArcSweep sweep;
        std::string template_name;
    };
    std::vector<Planned> planned;
    std::vector<Job> jobs;
    for (size_t c = 0; c < cells.size(); ++c) {
        const Discovery& found = cells[c].found;
        for (size_t a = 0; a < found.arcs.size(); ++a) {
            const Arc& arc = found.arcs[a];
            TableGrid grid = kit.grid(found.cell, arc.related, arc.output);
            std::vector<double> slews, loads;
            for (double slew : grid.slews) slews.push_back(slew * header.time_scale);
            for (double load : grid.loads) loads.push_back(load * header.capacitance_scale);
            for (size_t s = 0; s < arc.states.size(); ++s) {
                Planned plan{c, a, s, {}, grid.template_name};
                jobs.push_back(arc_job(context, cells[c], arc, arc.states[s], slews, loads, plan.sweep));
                planned.push_back(plan);
            }
        }
    }
    std::vector<JobResult> results = pool.run(jobs);

    std::vector<CellTables> out(cells.size());
    for (size_t c = 0; c < cells.size(); ++c) {
        const Discovery& found = cells[c].found;
        out[c].cell = found.cell;
        out[c].flavour = flavour;
        out[c].corner = context.corner;
        out[c].vdd = context.vdd;
        out[c].temperature = context.temperature;
        for (const Arc& arc : found.arcs) out[c].arcs.push_back(ArcTables{arc.related, arc.output, arc.sense, "", {}});
    }
    for (size_t k = 0; k < planned.size(); ++k) {
        const Planned& plan = planned[k];
        const Discovery& found = cells[plan.cell].found;
        const Arc& arc = found.arcs[plan.arc];
        const ArcState& state = arc.states[plan.state];
        std::vector<PointReading> readings = read_arc_output(results[k].output, plan.sweep);
        ArcTables& tables = out[plan.cell].arcs[plan.arc];
        tables.template_name = plan.template_name;
        tables.states.push_back(state_tables(context, arc, state, state_label(found, arc, state), plan.sweep, readings));
    }

    // pin capacitance in every sensitising state, at the first slew and load
    struct CapPlan {
        size_t cell;
        std::string pin, label;
    };
    std::vector<CapPlan> cap_plans;
    std::vector<Job> cap_jobs;
    for (size_t c = 0; c < cells.size(); ++c) {
        const Discovery& found = cells[c].found;
        for (size_t a = 0; a < found.arcs.size(); ++a) {
            const Arc& arc = found.arcs[a];
            for (size_t s = 0; s < arc.states.size(); ++s) {
                const StateTables& tables = out[c].arcs[a].states[s];
                double slew = tables.cell_rise.slews.front(), load = tables.cell_rise.loads.front();
                double delay = std::max(std::abs(tables.cell_rise.at(0, 0)), std::abs(tables.cell_fall.at(0, 0)));
                double transition = std::max(tables.rise_transition.at(0, 0), tables.fall_transition.at(0, 0));
                double window = 1.3 * (delay + 2 * transition) + 5e-12;
                CapPlan plan{c, arc.related, ""};
                cap_jobs.push_back(pin_cap_job(context, cells[c], arc, arc.states[s], slew, load, window, plan.label));
                cap_plans.push_back(plan);
            }
        }
    }
    std::vector<JobResult> cap_results = pool.run(cap_jobs);
    for (size_t k = 0; k < cap_plans.size(); ++k) {
        const CapPlan& plan = cap_plans[k];
        CapacitanceReading reading = read_pin_cap_output(cap_results[k].output, plan.label, context.vdd);
        CellTables& tables = out[plan.cell];
        auto found = std::find_if(tables.pins.begin(), tables.pins.end(), [&](const PinCapacitance& pin) { return pin.pin == plan.pin; });
        if (found == tables.pins.end()) {
            tables.pins.push_back(PinCapacitance{plan.pin, reading.rise, reading.fall});
        } else {
            found->rise = std::max(found->rise, reading.rise);
            found->fall = std::max(found->fall, reading.fall);
        }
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
    for (const PinCapacitance& pin : tables.pins) json["pins"].push_back({{"pin", pin.pin}, {"rise", pin.rise}, {"fall", pin.fall}});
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
        for (const auto& pin : json.at("pins"))
            tables.pins.push_back(PinCapacitance{pin.at("pin").get<std::string>(), pin.at("rise").get<double>(), pin.at("fall").get<double>()});
    } catch (const nlohmann::json::exception& error) {
        throw Error(source + ": garbled tables: " + error.what());
    } catch (const Error& error) {
        throw Error(source + ": " + error.what());
    }
    return tables;
}

}  // namespace epoch
