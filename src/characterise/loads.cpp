// ---------------------------------------------------------------------------
// loads.cpp  one cell at transistor level with a load of its own on each output
// ---------------------------------------------------------------------------
#include "characterise/loads.h"

#include "base/error.h"
#include "base/text.h"
#include "spice/deck.h"

namespace epoch {

std::vector<EdgeExpected> loads_edges(const Discovery& found, int input, std::uint32_t side) {
    std::uint32_t raised = side | (std::uint32_t{1} << input);
    std::vector<EdgeExpected> edges;
    for (size_t o = 0; o < found.outputs.size(); ++o) {
        bool low_input = output_level(found, static_cast<int>(o), side);
        bool high_input = output_level(found, static_cast<int>(o), raised);
        if (low_input == high_input) continue;
        edges.push_back({found.outputs[o], "rise", high_input ? "rise" : "fall"});
        edges.push_back({found.outputs[o], "fall", low_input ? "rise" : "fall"});
    }
    return edges;
}

Job loads_job(const DeckContext& context, const CellContext& cell, const LoadsRun& run, double window, LoadsSweep& sweep) {
    const Discovery& found = cell.found;
    if (run.loads.size() != found.outputs.size()) throw Error(found.cell + ": one load per output is needed");
    if (run.input < 0 || run.input >= static_cast<int>(found.inputs.size())) throw Error(found.cell + ": no input " + std::to_string(run.input));
    if (run.slew <= 0 || window <= 0) throw Error(found.cell + ": the slew and the first window must be above 0");

    std::string loads_text, label_loads;
    for (size_t o = 0; o < found.outputs.size(); ++o) {
        if (run.loads[o] <= 0) throw Error(found.cell + ": the load on " + found.outputs[o] + " must be above 0");
        std::string node = lower(found.outputs[o]);
        loads_text += "cload_" + node + " " + node + " 0 " + general(run.loads[o], 10) + "\n";
        label_loads += (label_loads.empty() ? "" : ", ") + found.outputs[o] + " " + general(run.loads[o] * 1e15, 6) + " fF";
    }
    std::string input = lower(found.inputs.at(static_cast<size_t>(run.input)));
    std::string label = found.cell + " " + found.inputs[static_cast<size_t>(run.input)] + " moving, side " +
                        side_label(found, run.input, run.side) + ", " + label_loads + ", input slew " + general(run.slew * 1e12, 6) +
                        " ps at " + context.corner;

    std::vector<EdgeExpected> edges = loads_edges(found, run.input, run.side);
    if (edges.empty()) throw Error(label + ": no output switches");

    std::string measures, rise_measures, rise_echoes, fall_measures;
    for (size_t k = 0; k < edges.size(); ++k) {
        const EdgeExpected& edge = edges[k];
        std::string name = "d" + std::to_string(k);
        std::string measure = delay_measure(context, name, input, edge.input_edge, lower(edge.output), edge.output_edge) + "\n";
        std::string tags = edge.output + " " + edge.input_edge + " " + edge.output_edge;
        measures += measure + "echo \"@delay " + tags + " $&" + name + "\"\n";
        // from the operating point, a rising input's delay is kept until its try has settled
        if (edge.input_edge == "rise") {
            rise_measures += "      " + measure + "      set " + name + " = \"$&" + name + "\"\n";
            rise_echoes += "echo \"@delay " + tags + " $" + name + "\"\n";
        } else {
            fall_measures += measure + "echo \"@delay " + tags + " $&" + name + "\"\n";
        }
    }

    std::map<std::string, std::string> values = deck_values(context, cell, run.input, run.side);
    values["load_caps"] = loads_text;
    values["ramp"] = general(run.slew * ramp_per_slew(context), 10);
    values["window"] = general(window, 10);
    values.erase("ramp_per_slew");
    std::string deck_name = "loads.sp";
    values["input_pwl"] = input_pwl(context, context.edges_from_operating_point);
    if (context.edges_from_operating_point) {
        deck_name = "loads_op.sp";
        values["rise_checks"] = settled_checks(found, run.input, run.side, context.vdd, -1, false);
        values["fall_checks"] = settled_checks(found, run.input, run.side, context.vdd, -1, true);
        values["rise_measures"] = rise_measures;
        values["rise_echoes"] = rise_echoes;
        values["fall_measures"] = fall_measures;
    } else {
        values["level_checks"] = level_checks(found, run.input, run.side, context.vdd);
        values["measures"] = measures;
    }

    Job job = delay_job(label, fill_template(load_template(context.decks_folder, deck_name), values, context.decks_folder + "/" + deck_name),
                        edges, sweep);
    job.section = context.section;
    return job;
}

Job delay_job(const std::string& label, const std::string& deck, const std::vector<EdgeExpected>& edges, LoadsSweep& sweep) {
    sweep = LoadsSweep{label, edges};
    Job job;
    job.name = label;
    job.deck = deck;
    job.points = 1;
    LoadsSweep copy = sweep;
    job.check = [copy](const std::string& output) { read_loads_output(output, copy); };
    return job;
}

}  // namespace epoch
