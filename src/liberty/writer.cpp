// ---------------------------------------------------------------------------
// writer.cpp  Liberty writer for characterised cells
// ---------------------------------------------------------------------------
#include "liberty/writer.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

std::string index_text(const std::vector<double>& values, double scale) {
    std::string out;
    for (double value : values) out += (out.empty() ? "" : ", ") + general(value / scale, 6);
    return out;
}

std::string number(double value) { return general(value, 10); }

// Table values keep 1e-4 ps and capacitances 1e-5 fF whatever the unit:
// four decimals in ps, seven in ns; five in fF, eight in pF.
int decimals(double scale, double base, int at_base) {
    double steps = std::log10(scale / base);
    if (std::abs(steps - std::round(steps)) > 1e-9 || steps < 0) throw Error("a unit that is not a power of ten above its base");
    return at_base + static_cast<int>(std::lround(steps));
}

class Writer {
public:
    explicit Writer(const LibraryInfo& info) : info_(info) {}

    // a slew index other than the kit template's gets a template of its own
    std::map<std::vector<double>, std::string> extended;

    std::string text() const { return out_.str(); }

    void line(int depth, const std::string& text) { out_ << std::string(2 * static_cast<size_t>(depth), ' ') << text << "\n"; }

    // A table on the kit's slews names the header's template, because the
    // kit template that the cell's own table named (delay_template_7x7 in
    // the SIMPLE files) is not written when the header is INVBUF's.
    void table(int depth, const std::string& kind, const Table& table) {
        const LibraryHeader& header = info_.header;
        auto own = extended.find(table.slews);
        line(depth, kind + " (" + (own == extended.end() ? header.delay_template : own->second) + ") {");
        line(depth + 1, "index_1 (\"" + index_text(table.slews, header.time_scale) + "\");");
        line(depth + 1, "index_2 (\"" + index_text(table.loads, header.capacitance_scale) + "\");");
        line(depth + 1, "values ( \\");
        for (size_t i = 0; i < table.slews.size(); ++i) {
            std::string row;
            for (size_t j = 0; j < table.loads.size(); ++j)
                row += (j ? ", " : "") + fixed(table.at(i, j) / header.time_scale, decimals(header.time_scale, 1e-12, 4));
            line(depth + 2, "\"" + row + "\"" + (i + 1 < table.slews.size() ? ", \\" : " \\"));
        }
        line(depth + 1, ");");
        line(depth, "}");
    }

    void timing(int depth, const ArcTables& arc, const StateTables& state, Sense sense, const std::string& when, const std::string& sdf_cond,
                const GroupDerate* derate) {
        line(depth, "timing () {");
        line(depth + 1, "related_pin : \"" + arc.related + "\";");
        line(depth + 1, "timing_sense : " + sense_name(sense) + ";");
        line(depth + 1, "timing_type : combinational;");
        if (!when.empty()) {
            line(depth + 1, "when : \"" + when + "\";");
            line(depth + 1, "sdf_cond : \"" + sdf_cond + "\";");
        }
        if (derate) {
            auto edge = [&](const std::string& name, bool has, const EdgeDerate& value) {
                if (!has) return;
                DerateNames names = derate_names(name);
                line(depth + 1, names.factor + " : " + general(value.k, 7) + ";");
                line(depth + 1, names.slew_term + " : " + general(value.c, 7) + ";");
                line(depth + 1, names.scalar + " : " + general(value.scalar, 7) + ";");
            };
            edge("rise", derate->has_rise, derate->rise);
            edge("fall", derate->has_fall, derate->fall);
        }
        table(depth + 1, "cell_rise", state.cell_rise);
        table(depth + 1, "rise_transition", state.rise_transition);
        table(depth + 1, "cell_fall", state.cell_fall);
        table(depth + 1, "fall_transition", state.fall_transition);
        line(depth, "}");
    }

private:
    const LibraryInfo& info_;
    std::ostringstream out_;
};

}  // namespace

DerateNames derate_names(const std::string& edge) {
    return {"aged_cell_" + edge + "_derate", "aged_cell_" + edge + "_slew_term", "aged_cell_" + edge + "_scalar_derate"};
}

StateTables slowest_state(const std::vector<StateTables>& states) {
    if (states.empty()) throw Error("no state to take the slowest of");
    StateTables out = states.front();
    out.label = "slowest state";
    for (size_t i = 0; i < out.cell_rise.slews.size(); ++i) {
        for (size_t j = 0; j < out.cell_rise.loads.size(); ++j) {
            const StateTables* rise = &states.front();
            const StateTables* fall = &states.front();
            for (const StateTables& state : states) {
                if (state.cell_rise.at(i, j) > rise->cell_rise.at(i, j)) rise = &state;
                if (state.cell_fall.at(i, j) > fall->cell_fall.at(i, j)) fall = &state;
            }
            out.cell_rise.at(i, j) = rise->cell_rise.at(i, j);
            out.rise_transition.at(i, j) = rise->rise_transition.at(i, j);
            out.cell_fall.at(i, j) = fall->cell_fall.at(i, j);
            out.fall_transition.at(i, j) = fall->fall_transition.at(i, j);
        }
    }
    return out;
}

std::string write_liberty(const LibraryInfo& info, const std::vector<CellView>& cells) {
    const LibraryHeader& header = info.header;
    Writer w(info);

    w.line(0, "/*");
    for (const std::string& text : info.comment) w.line(0, text.empty() ? "" : "  " + text);
    w.line(0, "*/");
    w.line(0, "library (" + info.name + ") {");
    w.line(1, "comment : \"epoch-arcs " + info.corner + "\";");
    w.line(1, "delay_model : table_lookup;");
    w.line(1, "capacitive_load_unit (" + header.capacitive_load_unit[0] + "," + header.capacitive_load_unit[1] + ");");
    w.line(1, "current_unit : \"" + header.current_unit + "\";");
    w.line(1, "leakage_power_unit : \"" + header.leakage_power_unit + "\";");
    w.line(1, "pulling_resistance_unit : \"" + header.pulling_resistance_unit + "\";");
    w.line(1, "time_unit : \"" + header.time_unit + "\";");
    w.line(1, "voltage_unit : \"" + header.voltage_unit + "\";");
    const PgPins& pins = info.pins;
    w.line(1, "voltage_map (" + pins.power + ", " + number(info.vdd) + ");");
    w.line(1, "voltage_map (" + pins.ground + ", 0);");
    if (!pins.nwell.empty()) w.line(1, "voltage_map (" + pins.nwell + ", " + number(info.vdd) + ");");
    if (!pins.pwell.empty()) w.line(1, "voltage_map (" + pins.pwell + ", 0);");
    w.line(1, "input_threshold_pct_fall : " + number(header.input_threshold_fall) + ";");
    w.line(1, "input_threshold_pct_rise : " + number(header.input_threshold_rise) + ";");
    w.line(1, "output_threshold_pct_fall : " + number(header.output_threshold_fall) + ";");
    w.line(1, "output_threshold_pct_rise : " + number(header.output_threshold_rise) + ";");
    w.line(1, "slew_derate_from_library : " + number(header.slew_derate) + ";");
    w.line(1, "slew_lower_threshold_pct_fall : " + number(header.slew_lower_fall) + ";");
    w.line(1, "slew_lower_threshold_pct_rise : " + number(header.slew_lower_rise) + ";");
    w.line(1, "slew_upper_threshold_pct_fall : " + number(header.slew_upper_fall) + ";");
    w.line(1, "slew_upper_threshold_pct_rise : " + number(header.slew_upper_rise) + ";");
    w.line(1, "nom_process : " + number(header.nom_process) + ";");
    w.line(1, "nom_temperature : " + number(info.temperature) + ";");
    w.line(1, "nom_voltage : " + number(info.vdd) + ";");
    w.line(1, "operating_conditions (" + info.corner + ") {");
    w.line(2, "process : " + number(header.nom_process) + ";");
    w.line(2, "temperature : " + number(info.temperature) + ";");
    w.line(2, "voltage : " + number(info.vdd) + ";");
    w.line(1, "}");
    w.line(1, "default_operating_conditions : " + info.corner + ";");
    auto write_template = [&](const std::string& name, const std::vector<double>& slews, double slew_scale) {
        w.line(1, "lu_table_template (" + name + ") {");
        w.line(2, "variable_1 : " + header.variable_1 + ";");
        w.line(2, "variable_2 : " + header.variable_2 + ";");
        w.line(2, "index_1 (\"" + index_text(slews, slew_scale) + "\");");
        w.line(2, "index_2 (\"" + index_text(header.template_index_2, 1) + "\");");
        w.line(1, "}");
    };
    if (info.aged) {
        for (const char* edge : {"rise", "fall"}) {
            DerateNames names = derate_names(edge);
            for (const std::string& name : {names.factor, names.slew_term, names.scalar}) w.line(1, "define (" + name + ", timing, float);");
        }
    }
    write_template(header.delay_template, header.template_index_1, 1);
    for (const CellView& cell : cells) {
        for (const ArcTables& arc : cell.tables.arcs) {
            for (const StateTables& state : arc.states) {
                const std::vector<double>& slews = state.cell_rise.slews;
                bool kit = slews.size() == header.template_index_1.size();
                for (size_t k = 0; kit && k < slews.size(); ++k)
                    kit = std::abs(slews[k] / header.time_scale - header.template_index_1[k]) <= 1e-6 * header.template_index_1[k];
                if (kit || w.extended.count(slews)) continue;
                std::string name = "delay_template_" + std::to_string(slews.size()) + "x" + std::to_string(header.template_index_2.size());
                for (const auto& [other, taken] : w.extended)
                    if (taken == name) throw Error("two extended slew indices of one size in library " + info.name);
                w.extended[slews] = name;
            }
        }
    }
    for (const auto& [slews, name] : w.extended) write_template(name, slews, header.time_scale);

    // the input edge of every table: one waveform an edge, at each slew of
    // the longest index, as times at shares of the swing made
    if (info.waveform.shaped()) {
        std::vector<double> index;
        for (const CellView& cell : cells)
            for (const ArcTables& arc : cell.tables.arcs)
                for (const StateTables& state : arc.states)
                    if (state.cell_rise.slews.size() > index.size()) index = state.cell_rise.slews;
        if (index.empty()) throw Error("library " + info.name + " has no table to give a driver waveform an index");
        const std::vector<double>& shares = info.waveform.rise.shares;
        if (info.waveform.fall.shares != shares) throw Error("the rising and falling input edges are read at different shares");
        w.line(1, "lu_table_template (driver_waveform_template) {");
        w.line(2, "variable_1 : input_net_transition;");
        w.line(2, "variable_2 : normalized_voltage;");
        w.line(2, "index_1 (\"" + index_text(index, header.time_scale) + "\");");
        w.line(2, "index_2 (\"" + index_text(shares, 1) + "\");");
        w.line(1, "}");
        for (const auto& [edge, shape] : {std::pair{"rise", &info.waveform.rise}, std::pair{"fall", &info.waveform.fall}}) {
            std::vector<double> per_slew = slew_times(*shape, header, std::string(edge) == "rise");
            w.line(1, "normalized_driver_waveform (driver_waveform_template) {");
            w.line(2, std::string("driver_waveform_name : \"epoch_arcs_") + edge + "\";");
            w.line(2, "index_1 (\"" + index_text(index, header.time_scale) + "\");");
            w.line(2, "index_2 (\"" + index_text(shares, 1) + "\");");
            std::string rows;
            for (size_t i = 0; i < index.size(); ++i) {
                std::vector<double> times;
                for (double tau : per_slew) times.push_back(tau * index[i]);
                rows += std::string(rows.empty() ? "" : ", \\\n" + std::string(9, ' ')) + "\"" +
                        index_text(times, header.time_scale) + "\"";
            }
            w.line(2, "values (" + rows + ");");
            w.line(1, "}");
        }
    }

    std::vector<const CellView*> ordered;
    for (const CellView& cell : cells) ordered.push_back(&cell);
    std::sort(ordered.begin(), ordered.end(), [](const CellView* a, const CellView* b) { return a->found.cell < b->found.cell; });

    for (const CellView* view : ordered) {
        const Discovery& found = view->found;
        const CellTables& tables = view->tables;
        w.line(1, "cell (" + found.cell + ") {");
        w.line(2, "area : " + general(view->area, 8) + ";");
        auto pg_pin = [&](const std::string& pin, const char* type, const std::string& bias) {
            if (pin.empty()) return;
            w.line(2, "pg_pin (" + pin + ") {");
            w.line(3, std::string("pg_type : ") + type + ";");
            if (!bias.empty()) w.line(3, "related_bias_pin : " + bias + ";");
            if (type == std::string("nwell") || type == std::string("pwell")) w.line(3, "physical_connection : device_layer;");
            w.line(3, "voltage_name : \"" + pin + "\";");
            w.line(2, "}");
        };
        pg_pin(pins.power, "primary_power", pins.nwell);
        pg_pin(pins.ground, "primary_ground", pins.pwell);
        pg_pin(pins.nwell, "nwell", "");
        pg_pin(pins.pwell, "pwell", "");

        for (size_t o = 0; o < found.outputs.size(); ++o) {
            const std::string& output = found.outputs[o];
            double heaviest = 0;
            for (const ArcTables& arc : tables.arcs)
                if (arc.output == output) heaviest = std::max(heaviest, arc.states.front().cell_rise.loads.back());
            w.line(2, "pin (" + output + ") {");
            w.line(3, "direction : output;");
            w.line(3, "function : \"" + found.functions[o] + "\";");
            w.line(3, "related_power_pin : " + pins.power + ";");
            w.line(3, "related_ground_pin : " + pins.ground + ";");
            if (heaviest > 0) w.line(3, "max_capacitance : " + general(heaviest / header.capacitance_scale, 6) + ";");
            for (size_t a = 0; a < tables.arcs.size(); ++a) {
                const ArcTables& arc = tables.arcs[a];
                if (arc.output != output) continue;
                const Arc& discovered = found.arc(arc.related, arc.output);
                if (arc.states.size() != discovered.states.size())
                    throw Error(found.cell + " " + arc.related + "->" + arc.output + ": the tables hold another number of states than discovery");
                size_t groups = arc.states.size() == 1 ? 1 : arc.states.size() + 1;
                if (info.aged && (view->derates.size() != tables.arcs.size() || view->derates[a].size() != groups))
                    throw Error(found.cell + " " + arc.related + "->" + arc.output + ": an aged library needs a derate entry for every timing group");
                auto derate = [&](size_t group) { return info.aged ? &view->derates[a][group] : nullptr; };
                if (arc.states.size() == 1) {
                    w.timing(3, arc, arc.states.front(), arc.sense, "", "", derate(0));
                    continue;
                }
                for (size_t s = 0; s < arc.states.size(); ++s) {
                    const StateTables& state = arc.states[s];
                    if (state.state.side != discovered.states[s].side)
                        throw Error(found.cell + " " + arc.related + "->" + arc.output + ": tables and discovery list the states apart");
                    w.timing(3, arc, state, state.state.sense, when_text(found, discovered, discovered.states[s]),
                             sdf_cond_text(found, discovered, discovered.states[s]), derate(s));
                }
                w.timing(3, arc, slowest_state(arc.states), arc.sense, "", "", derate(arc.states.size()));
            }
            w.line(2, "}");
        }

        for (const std::string& input : found.inputs) {
            const PinCapacitance* pin = nullptr;
            for (const PinCapacitance& candidate : tables.pins)
                if (candidate.pin == input) pin = &candidate;
            if (!pin || pin->states.empty()) throw Error(found.cell + ": input " + input + " has no measured capacitance");
            if (pin->states.size() != found.truth.front().size() / 2)
                throw Error(found.cell + ": input " + input + " has " + std::to_string(pin->states.size()) + " capacitance states, not " +
                            std::to_string(found.truth.front().size() / 2));
            CapacitanceRange range;
            try {
                range = capacitance_range(*pin);
            } catch (const Error& error) {
                throw Error(found.cell + ": " + error.what());
            }
            double slowest_input = 0;
            for (const ArcTables& arc : tables.arcs)
                if (arc.related == input) slowest_input = std::max(slowest_input, arc.states.front().cell_rise.slews.back());
            w.line(2, "pin (" + input + ") {");
            w.line(3, "direction : input;");
            w.line(3, "related_power_pin : " + pins.power + ";");
            w.line(3, "related_ground_pin : " + pins.ground + ";");
            auto farads = [&](double value) { return fixed(value / header.capacitance_scale, decimals(header.capacitance_scale, 1e-15, 5)); };
            w.line(3, "capacitance : " + farads(std::max(range.rise_greatest, range.fall_greatest)) + ";");
            w.line(3, "rise_capacitance : " + farads(range.rise_greatest) + ";");
            w.line(3, "rise_capacitance_range (" + farads(range.rise_least) + ", " + farads(range.rise_greatest) + ");");
            w.line(3, "fall_capacitance : " + farads(range.fall_greatest) + ";");
            w.line(3, "fall_capacitance_range (" + farads(range.fall_least) + ", " + farads(range.fall_greatest) + ");");
            if (slowest_input > 0) w.line(3, "max_transition : " + general(slowest_input / header.time_scale, 6) + ";");
            if (info.waveform.shaped()) {
                w.line(3, "driver_waveform_rise : \"epoch_arcs_rise\";");
                w.line(3, "driver_waveform_fall : \"epoch_arcs_fall\";");
            }
            w.line(2, "}");
        }
        w.line(1, "}");
    }
    w.line(0, "}");
    return w.text();
}

}  // namespace epoch
