// ---------------------------------------------------------------------------
// chain.cpp  a chain of cells timed in OpenSTA against its transistor-level
// run (architecture 10.3)
// ---------------------------------------------------------------------------
#include "timing/chain.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "characterise/loads.h"
#include "spice/deck.h"
#include "timing/opensta.h"

namespace epoch {

namespace {

std::string other_edge(const std::string& edge) { return edge == "rise" ? "fall" : "rise"; }

std::string ff(double farads) { return general(farads * 1e15, 10); }

// a subcircuit port by name, any case
bool same_pin(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

std::string stage_pin(const ChainStage& stage, const std::string& pin) { return stage.instance + "/" + pin; }

void check_chain(const Chain& chain) {
    if (chain.stages.empty()) throw Error("a chain needs at least one stage");
    std::set<std::string> instances;
    for (const std::vector<ChainStage>* group : {&chain.stages, &chain.loads})
        for (const ChainStage& stage : *group)
            if (!instances.insert(stage.instance).second) throw Error("the chain holds instance " + stage.instance + " twice");
    for (const ChainStage& load : chain.loads)
        if (load.on_stage < 0 || load.on_stage > static_cast<int>(chain.stages.size()))
            throw Error("gate load " + load.instance + " sits on stage " + std::to_string(load.on_stage) + ", but the chain has " +
                        std::to_string(chain.stages.size()) + " stages");
}

// the active input's index, the arc from it and that arc's index
struct StageArc {
    int input = 0;
    const Arc* arc = nullptr;
    int index = 0;
};

StageArc stage_arc(const Discovery& found, const std::string& input) {
    if (found.outputs.size() != 1) throw Error(found.cell + ": a chain stage needs a cell of one output");
    auto at = std::find(found.inputs.begin(), found.inputs.end(), input);
    if (at == found.inputs.end()) throw Error(found.cell + " has no input " + input);
    int index = static_cast<int>(at - found.inputs.begin());
    for (size_t a = 0; a < found.arcs.size(); ++a) {
        const Arc& arc = found.arcs[a];
        if (arc.related_index != index) continue;
        if (arc.states.empty()) throw Error(found.cell + " " + input + "->" + arc.output + " has no sensitising state");
        return {index, &arc, static_cast<int>(a)};
    }
    throw Error(found.cell + ": no arc from " + input);
}

ChainStage stage_in_state(const Discovery& found, const StageArc& from, size_t state_index, int number) {
    const Arc& arc = *from.arc;
    const ArcState& state = arc.states.at(state_index);
    ChainStage stage;
    stage.instance = "u" + std::to_string(number);
    stage.cell = found.cell;
    stage.input = arc.related;
    stage.output = arc.output;
    for (size_t k = 0; k < found.inputs.size(); ++k)
        if (static_cast<int>(k) != from.input) stage.held.emplace_back(found.inputs[k], static_cast<int>(state.side >> k & 1u));
    stage.arc = from.index;
    stage.state = static_cast<int>(state_index);
    stage.state_label = state_label(found, arc, state);
    bool low = output_level(found, arc.output_index, state.side);
    bool high = output_level(found, arc.output_index, state.side | (std::uint32_t{1} << from.input));
    if (low == high)
        throw Error(found.cell + " " + arc.related + "->" + arc.output + ": the output does not switch in state " + stage.state_label);
    stage.inverting = low;
    return stage;
}

}  // namespace

ChainStage chain_stage(const Discovery& found, const std::string& input, int number) {
    return stage_in_state(found, stage_arc(found, input), 0, number);
}

ChainStage chain_stage(const Discovery& found, const std::string& input, int number, const HeldLevels& held) {
    StageArc from = stage_arc(found, input);
    const Arc& arc = *from.arc;
    std::string name = found.cell + " " + input + "->" + arc.output;

    // the side vector, every side input once
    std::uint32_t side = 0;
    std::set<std::string> seen;
    for (const auto& [pin, level] : held) {
        auto at = std::find(found.inputs.begin(), found.inputs.end(), pin);
        if (at == found.inputs.end() || pin == input) throw Error(name + ": " + pin + " is not a side input of " + found.cell);
        if (!seen.insert(pin).second) throw Error(name + ": side input " + pin + " is held twice");
        if (level != 0 && level != 1) throw Error(name + ": side input " + pin + " is held at " + std::to_string(level) + ", not 0 or 1");
        if (level) side |= std::uint32_t{1} << (at - found.inputs.begin());
    }
    for (const std::string& pin : found.inputs)
        if (pin != input && !seen.count(pin)) throw Error(name + ": side input " + pin + " is not held");

    for (size_t k = 0; k < arc.states.size(); ++k)
        if (arc.states[k].side == side) return stage_in_state(found, from, k, number);
    throw Error(name + " has no sensitising state " + side_label(found, from.input, side));
}

std::string stage_net(const Chain& chain, size_t stage) {
    if (stage >= chain.stages.size()) throw Error("no stage " + std::to_string(stage + 1) + " in the chain");
    return stage + 1 == chain.stages.size() ? chain.output : "n" + std::to_string(stage + 1);
}

std::string load_net(size_t load) { return "l" + std::to_string(load + 1); }

std::string load_input_net(const Chain& chain, size_t load) {
    if (load >= chain.loads.size()) throw Error("no gate load " + std::to_string(load + 1) + " in the chain");
    int on = chain.loads[load].on_stage;
    if (on < 0 || on > static_cast<int>(chain.stages.size())) throw Error("gate load " + chain.loads[load].instance + " sits on no stage");
    return on == 0 ? chain.output : stage_net(chain, static_cast<size_t>(on - 1));
}

std::string stage_input_net(const Chain& chain, size_t stage) { return stage == 0 ? chain.input : stage_net(chain, stage - 1); }

std::string side_port(const ChainStage& stage, const std::string& pin) { return stage.instance + "_" + pin; }

std::vector<std::string> stage_edges(const Chain& chain, const std::string& input_edge) {
    if (!is_edge(input_edge)) throw Error("an input edge is rise or fall, not " + input_edge);
    std::vector<std::string> edges;
    std::string edge = input_edge;
    for (const ChainStage& stage : chain.stages) {
        if (stage.inverting) edge = other_edge(edge);
        edges.push_back(edge);
    }
    return edges;
}

std::string chain_verilog(const Chain& chain, const std::string& top) {
    check_chain(chain);
    std::string ports = chain.input + ", " + chain.output, declarations = "  input " + chain.input + ";\n  output " + chain.output + ";\n";
    std::string wires, instances;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const ChainStage& stage = chain.stages[k];
        std::string connections = "." + stage.input + "(" + stage_input_net(chain, k) + ")";
        for (const auto& [pin, level] : stage.held) {
            std::string port = side_port(stage, pin);
            ports += ", " + port;
            declarations += "  input " + port + ";\n";
            connections += ", ." + pin + "(" + port + ")";
        }
        connections += ", ." + stage.output + "(" + stage_net(chain, k) + ")";
        if (k + 1 < chain.stages.size()) wires += (wires.empty() ? "  wire " : ", ") + stage_net(chain, k);
        instances += "  " + stage.cell + " " + stage.instance + " (" + connections + ");\n";
    }
    for (size_t k = 0; k < chain.loads.size(); ++k) {
        const ChainStage& load = chain.loads[k];
        std::string connections = "." + load.input + "(" + load_input_net(chain, k) + ")";
        for (const auto& [pin, level] : load.held) {
            std::string port = side_port(load, pin);
            ports += ", " + port;
            declarations += "  input " + port + ";\n";
            connections += ", ." + pin + "(" + port + ")";
        }
        connections += ", ." + load.output + "(" + load_net(k) + ")";
        wires += (wires.empty() ? "  wire " : ", ") + load_net(k);
        instances += "  " + load.cell + " " + load.instance + " (" + connections + ");\n";
    }
    if (!wires.empty()) wires += ";\n";
    bool on_output = std::all_of(chain.loads.begin(), chain.loads.end(), [&](const ChainStage& load) {
        return load.on_stage == 0 || load.on_stage == static_cast<int>(chain.stages.size());
    });
    std::string loads = chain.loads.empty() ? "" : " and " + std::to_string(chain.loads.size()) + " gate loads" + (on_output ? " on its output" : "");
    return "// generated by epoch-arcs: a chain of " + std::to_string(chain.stages.size()) + " cells" + loads +
           ", each side input a port of its own for case analysis\n" + "module " + top + " (" + ports + ");\n" + declarations +
           wires + instances + "endmodule\n";
}

std::string chain_spef(const Chain& chain, const std::string& top, double net_cap) {
    check_chain(chain);
    if (!(net_cap > 0)) throw Error("the capacitance of a net between stages must be above 0");
    std::string out =
        "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" + top + "\"\n*DATE \"-\"\n*VENDOR \"epoch-arcs\"\n*PROGRAM \"epoch-arcs chain\"\n"
        "*VERSION \"1\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n"
        "*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n"
        "// generated by epoch-arcs: each net between stages, its capacitance at the driver\n\n";
    for (size_t k = 0; k + 1 < chain.stages.size(); ++k) {
        std::string driver = chain.stages[k].instance + ":" + chain.stages[k].output;
        std::vector<std::string> pins = {chain.stages[k + 1].instance + ":" + chain.stages[k + 1].input};
        for (size_t g = 0; g < chain.loads.size(); ++g)
            if (load_input_net(chain, g) == stage_net(chain, k)) pins.push_back(chain.loads[g].instance + ":" + chain.loads[g].input);
        std::string connections, resistors;
        for (size_t p = 0; p < pins.size(); ++p) {
            connections += "*I " + pins[p] + " I\n";
            resistors += std::to_string(p + 1) + " " + driver + " " + pins[p] + " 0\n";
        }
        out += "*D_NET " + stage_net(chain, k) + " " + ff(net_cap) + "\n*CONN\n*I " + driver + " O\n" + connections + "*CAP\n1 " + driver +
               " " + ff(net_cap) + "\n*RES\n" + resistors + "*END\n\n";
    }
    return out;
}

Job chain_job(const DeckContext& context, const std::vector<const CellContext*>& cells, const Chain& chain, const ChainDeck& deck,
              LoadsSweep& sweep) {
    return chain_job(context, cells, chain, deck, sweep, {});
}

Job chain_job(const DeckContext& context, const std::vector<const CellContext*>& cells, const Chain& chain, const ChainDeck& deck,
              LoadsSweep& sweep, const std::vector<const CellContext*>& load_cells) {
    check_chain(chain);
    if (cells.size() != chain.stages.size()) throw Error("a chain deck needs one cell netlist per stage");
    if (!(deck.slew > 0) || !(deck.window > 0)) throw Error("the chain's slew and first window must be above 0");
    if (!(deck.net_cap >= 0) || !(deck.load >= 0)) throw Error("the chain's capacitances must not be under 0");

    // a stage or gate load's instance line, its active input on in and its output on out
    auto instance = [&](const ChainStage& stage, const CellContext& cell, const std::string& in, const std::string& out) {
        if (cell.found.cell != stage.cell) throw Error("stage " + stage.instance + " is " + stage.cell + ", not " + cell.found.cell);
        std::string nodes;
        for (const std::string& port : cell.ports) {
            std::string net;
            if (same_pin(port, "VDD")) net = "vdd";
            else if (same_pin(port, "VSS")) net = "vss";
            else if (same_pin(port, stage.input)) net = in;
            else if (same_pin(port, stage.output)) net = out;
            else {
                for (const auto& [pin, level] : stage.held)
                    if (same_pin(port, pin)) net = level ? "vdd" : "vss";
            }
            if (net.empty()) throw Error(stage.cell + ": port " + port + " of the subcircuit is not a pin of the stage");
            nodes += " " + net;
        }
        return "x" + stage.instance + nodes + " " + stage.cell + "\n";
    };

    std::string netlists, stages, label;
    std::set<std::string> included;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const ChainStage& stage = chain.stages[k];
        const CellContext& cell = *cells[k];
        std::string line = instance(stage, cell, stage_input_net(chain, k), stage_net(chain, k));
        if (included.insert(stage.cell).second) netlists += cell.netlist + "\n";
        stages += line;
        label += (label.empty() ? "" : ", ") + stage.cell + " " + stage.input + (stage.held.empty() ? "" : " (" + stage.state_label + ")");
    }
    for (size_t k = 0; k < chain.loads.size(); ++k) {
        const ChainStage& load = chain.loads[k];
        auto same = [&](const CellContext* one) { return one->found.cell == load.cell; };
        const CellContext* cell = nullptr;
        for (const std::vector<const CellContext*>* group : {&cells, &load_cells}) {
            auto at = std::find_if(group->begin(), group->end(), same);
            if (!cell && at != group->end()) cell = *at;
        }
        if (!cell) throw Error("gate load " + load.instance + " is " + load.cell + ", which no stage of the chain is");
        if (included.insert(load.cell).second) netlists += cell->netlist + "\n";
        stages += instance(load, *cell, load_input_net(chain, k), load_net(k));
    }
    if (!chain.loads.empty()) label += " into " + std::to_string(chain.loads.size()) + " gate loads";
    label = "chain " + label + " at " + context.corner;

    std::string caps;
    if (deck.net_cap > 0)
        for (size_t k = 0; k + 1 < chain.stages.size(); ++k)
            caps += "c_" + stage_net(chain, k) + " " + stage_net(chain, k) + " 0 " + general(deck.net_cap, 10) + "\n";
    if (deck.load > 0) caps += "c_" + chain.output + " " + chain.output + " 0 " + general(deck.load, 10) + "\n";
    if (caps.empty()) caps = "* none: ideal wires\n";

    // levels at $t2 (input high) and at the end (input low again)
    std::string checks, measures;
    std::string vdd = general(context.vdd, 6);
    std::vector<std::string> rising = stage_edges(chain, "rise"), falling = stage_edges(chain, "fall");
    std::vector<EdgeExpected> edges;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        std::string net = stage_net(chain, k);
        std::string mid = rising[k] == "rise" ? vdd : "0";
        std::string end = falling[k] == "rise" ? vdd : "0";
        checks += "    meas tran vmid_" + net + " find v(" + net + ") at=$t2\n";
        checks += "    let vend_" + net + " = v(" + net + ")[length(time) - 1]\n";
        checks += "    if abs(vmid_" + net + " - " + mid + ") > $tol\n      let settled = 0\n    end\n";
        checks += "    if abs(vend_" + net + " - " + end + ") > $tol\n      let settled = 0\n    end\n";
        for (const auto& [input_edge, output_edge] : {std::pair{std::string("rise"), rising[k]}, std::pair{std::string("fall"), falling[k]}}) {
            std::string name = "d" + std::to_string(edges.size());
            measures += delay_measure(context, name, chain.input, input_edge, net, output_edge) + "\n";
            measures += "echo \"@delay " + net + " " + input_edge + " " + output_edge + " $&" + name + "\"\n";
            edges.push_back({net, input_edge, output_edge});
        }
    }

    std::map<std::string, std::string> values = run_values(context);
    values.insert({
        {"ramp", general(deck.slew * ramp_per_slew(context), 10)},
        {"input_pwl", input_pwl(context, false)},
        {"window", general(deck.window, 10)},
        {"netlists", netlists},
        {"input", chain.input},
        {"stages", stages},
        {"net_caps", caps},
        {"level_checks", checks},
        {"measures", measures},
    });
    Job job = delay_job(label, fill_template(load_template(context.decks_folder, "chain.sp"), values, context.decks_folder + "/chain.sp"), edges,
                        sweep);
    job.section = context.section;
    return job;
}

std::vector<EdgeArrivals> chain_spice_arrivals(const Chain& chain, const std::vector<EdgeDelay>& delays) {
    std::vector<EdgeArrivals> out;
    for (const std::string input_edge : {"rise", "fall"}) {
        std::vector<std::string> edges = stage_edges(chain, input_edge);
        EdgeArrivals arrivals{input_edge, {}, {}};
        for (size_t k = 0; k < chain.stages.size(); ++k) {
            std::string net = stage_net(chain, k);
            const EdgeDelay* match = nullptr;
            for (const EdgeDelay& delay : delays)
                if (delay.edge.output == net && delay.edge.input_edge == input_edge && delay.edge.output_edge == edges[k]) {
                    if (match) throw Error("the chain run gave " + net + " " + edges[k] + " twice for the " + input_edge + " input");
                    match = &delay;
                }
            if (!match) throw Error("the chain run gave no " + net + " " + edges[k] + " for the " + input_edge + " input");
            arrivals.latest.push_back(match->delay);
            arrivals.earliest.push_back(match->delay);
        }
        out.push_back(arrivals);
    }
    return out;
}

std::vector<std::string> run_libraries(const ChainStaRun& run) {
    if (!run.libraries.empty() && !run.liberty.empty()) throw Error(run.label + ": liberty and libraries are not given together");
    if (run.libraries.empty() && run.liberty.empty()) throw Error(run.label + ": no library");
    return run.libraries.empty() ? std::vector<std::string>{run.liberty} : run.libraries;
}

std::string chain_case_tcl(const Chain& chain, const ChainStaRun& run, const std::string& script) {
    check_chain(chain);
    if (!(run.slew > 0)) throw Error(run.label + ": the input slew must be above 0");
    if (!(run.load >= 0)) throw Error(run.label + ": the output load must not be under 0");
    if (!run.spef.empty() && !run.sdf_in.empty()) throw Error(run.label + ": SPEF and SDF are not read together");
    if (!run.spef.empty() && !(run.net_cap > 0)) throw Error(run.label + ": a SPEF run needs the capacitance of its nets");
    if (!run.derates.empty() && run.derates.size() != chain.stages.size()) throw Error(run.label + ": one derate pair per stage is needed");
    if (run.flat < 0) throw Error(run.label + ": a flat derate must be above 0");
    std::string held, nets, edges, derates;
    for (const ChainStage& load : chain.loads)
        for (const auto& [pin, level] : load.held) held += " " + side_port(load, pin) + " " + std::to_string(level);
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        for (const auto& [pin, level] : chain.stages[k].held) held += " " + side_port(chain.stages[k], pin) + " " + std::to_string(level);
        if (k + 1 < chain.stages.size()) nets += " " + stage_net(chain, k);
        if (!run.derates.empty()) {
            const auto& [rise, fall] = run.derates[k];
            if (!(rise > 0) || !(fall > 0)) throw Error(run.label + ": the derates of " + chain.stages[k].instance + " must be above 0");
            derates += " {" + chain.stages[k].instance + " " + general(rise, 10) + " " + general(fall, 10) + "}";
        }
    }
    for (const std::string input_edge : {"rise", "fall"}) edges += " {" + input_edge + " " + stage_edges(chain, input_edge).back() + "}";
    auto path = [](const std::string& file) { return file.empty() ? std::string("{}") : tcl_word(file); };
    std::string libraries;
    for (const std::string& file : run_libraries(run)) libraries += " " + tcl_word(file);
    // Only the kit's runs suppress it, so that the written libraries stay
    // held to no warning at all.
    std::string suppressed = run.kit ? "# the kit's FAx1 CON-to-SN groups run from an output port (Warning 1212)\nsuppress_msg 1212\n" : "";
    return "# generated by epoch-arcs: " + run.label + "\n" + suppressed +
           "set liberty [list" + libraries + "]\n" +
           "set verilog " + tcl_word(run.verilog) + "\n" +
           "set top " + tcl_word(run.top) + "\n" +
           "set spef " + path(run.spef) + "\n" +
           "set sdf_in " + path(run.sdf_in) + "\n" +
           "set sdf_out " + path(run.sdf_out) + "\n" +
           "set sdf_digits " + std::to_string(run.sdf_digits) + "\n" +
           "set input " + tcl_word(chain.input) + "\n" +
           "set output " + tcl_word(chain.output) + "\n" +
           "set slew_ps " + general(run.slew * 1e12, 10) + "\n" +
           "set load_ff " + ff(run.load) + "\n" +
           "set held {" + trim(held) + "}\n" +
           "set nets {" + trim(nets) + "}\n" +
           "set edges {" + trim(edges) + "}\n" +
           "set flat " + (run.flat > 0 ? general(run.flat, 10) : std::string("{}")) + "\n" +
           "set derates {" + trim(derates) + "}\n" +
           "source " + tcl_word(script) + "\n";
}

std::vector<EdgeArrivals> read_chain_sta_output(const std::string& output, const Chain& chain, const ChainStaRun& run) {
    check_chain(chain);
    const std::string& label = run.label;
    // pins on the chain, and the stage whose output each stage output pin is
    std::map<std::string, int> stage_of;
    std::set<std::string> on_chain = {chain.input, chain.output};
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        stage_of[stage_pin(chain.stages[k], chain.stages[k].output)] = static_cast<int>(k);
        on_chain.insert(stage_pin(chain.stages[k], chain.stages[k].input));
    }
    std::set<std::string> internal;
    for (size_t k = 0; k + 1 < chain.stages.size(); ++k) internal.insert(stage_net(chain, k));

    std::map<std::string, std::map<int, double>> seen;  // "rise max" -> stage -> seconds
    std::map<std::string, double> wires;
    bool done = false;
    for (const std::string& raw : split(output, '\n')) {
        std::vector<std::string> words = sta_line_words(raw, label, done);
        if (words.empty()) continue;
        std::string line = trim(raw);
        if (words[0] == "@paths" && words.size() == 5)
            throw Error(label + ": OpenSTA found " + words[4] + " paths, not one, from the " + words[1] + " input to " + chain.output + " " +
                        words[2] + " (" + words[3] + ")");
        if (words[0] == "@wire" && words.size() == 3) {
            double farads = 0;
            if (!parse_number(words[2], farads)) throw Error(label + ": a wire capacitance that is not a number: '" + line + "'");
            if (!internal.count(words[1])) throw Error(label + ": a wire capacitance of a net that is not between stages: '" + line + "'");
            if (!wires.emplace(words[1], farads).second) throw Error(label + ": net " + words[1] + " reported twice");
            continue;
        }
        if (words[0] != "@point" || words.size() != 5 || !is_edge(words[1]) || (words[2] != "max" && words[2] != "min"))
            throw Error(label + ": an OpenSTA line of no known form: '" + line + "'");
        double value = 0;
        if (!parse_number(words[4], value)) throw Error(label + ": an arrival that is not a number: '" + line + "'");
        const std::string& pin = words[3];
        auto stage = stage_of.find(pin);
        if (stage == stage_of.end()) {
            if (!on_chain.count(pin)) throw Error(label + ": a path point off the chain: '" + line + "'");
            continue;
        }
        if (!seen[words[1] + " " + words[2]].emplace(stage->second, value * 1e-12).second)
            throw Error(label + ": " + pin + " reported twice for the " + words[1] + " input (" + words[2] + ")");
    }
    if (!done) throw Error(label + ": OpenSTA did not finish the script (no @done line)");

    if (!run.spef.empty()) {
        for (const std::string& net : internal) {
            auto at = wires.find(net);
            if (at == wires.end()) throw Error(label + ": no wire capacitance of net " + net);
            if (std::abs(at->second - run.net_cap) > 1e-3 * run.net_cap)
                throw Error(label + ": net " + net + " carries " + general(at->second * 1e15, 6) + " fF from the SPEF, not " + ff(run.net_cap) +
                            " fF (a net missing from the SPEF reads 0)");
        }
    } else if (!wires.empty()) {
        throw Error(label + ": wire capacitances reported without SPEF");
    }

    std::vector<EdgeArrivals> out;
    for (const std::string input_edge : {"rise", "fall"}) {
        EdgeArrivals arrivals{input_edge, {}, {}};
        for (const std::string kind : {"max", "min"}) {
            const std::map<int, double>& stages = seen[input_edge + " " + kind];
            for (size_t k = 0; k < chain.stages.size(); ++k) {
                auto at = stages.find(static_cast<int>(k));
                if (at == stages.end())
                    throw Error(label + ": stage " + chain.stages[k].instance + " (" + chain.stages[k].cell + ") is missing from the " + kind +
                                " path of the " + input_edge + " input");
                (kind == "max" ? arrivals.latest : arrivals.earliest).push_back(at->second);
            }
        }
        out.push_back(arrivals);
    }
    return out;
}

std::vector<EdgeArrivals> run_chain_sta(const Chain& chain, const ChainStaRun& run, const std::string& script, const std::string& folder) {
    auto absolute = [](const std::string& file) { return file.empty() ? file : std::filesystem::absolute(file).string(); };
    ChainStaRun at = run;
    at.liberty = absolute(run.liberty);
    for (std::string& file : at.libraries) file = absolute(file);
    at.verilog = absolute(run.verilog);
    at.spef = absolute(run.spef);
    at.sdf_in = absolute(run.sdf_in);
    at.sdf_out = absolute(run.sdf_out);
    auto read = [&](const std::string& output) { return read_chain_sta_output(output, chain, run); };
    return read(run_sta_case(folder, "case.tcl", chain_case_tcl(chain, at, std::filesystem::absolute(script).string()), run.label, read));
}

StageDerate map_stage_derate(bool inverting, double output_rise, double output_fall) {
    if (!(output_rise > 0) || !(output_fall > 0)) throw Error("a stage's derates must be above 0");
    StageDerate out;
    out.output_rise = output_rise;
    out.output_fall = output_fall;
    // set_timing_derate -rise and -fall select the arc by its input edge
    out.input_rise = inverting ? output_fall : output_rise;
    out.input_fall = inverting ? output_rise : output_fall;
    return out;
}

double path_error(const EdgeArrivals& sta, const EdgeArrivals& spice) {
    if (sta.latest.empty() || sta.earliest.size() != sta.latest.size() || spice.latest.size() != sta.latest.size())
        throw Error("the path of the " + sta.input_edge + " input has no arrival at its last stage");
    if (sta.input_edge != spice.input_edge) throw Error("a path error of a " + sta.input_edge + " input against a " + spice.input_edge + " one");
    double reference = spice.latest.back();
    if (!(reference > 0)) throw Error("a chain delay from ngspice that is not above 0");
    double late = (sta.latest.back() - reference) / reference;
    double early = (sta.earliest.back() - reference) / reference;
    return std::abs(early) > std::abs(late) ? early : late;
}

bool within_chain_bound(double error) { return std::abs(error) <= chain_bound; }

size_t worst_edge(const std::vector<double>& errors) {
    if (errors.empty()) throw Error("no edge to pick the worst of");
    size_t worst = 0;
    for (size_t k = 1; k < errors.size(); ++k)
        if (std::abs(errors[k]) > std::abs(errors[worst])) worst = k;
    return worst;
}

double sdf_tolerance(size_t stage, int digits, double arrival) {
    if (digits < 1) throw Error("an SDF needs at least one digit after the point");
    return (static_cast<double>(stage + 1) * 0.5 * std::pow(10.0, -digits)) * 1e-12 + std::abs(arrival) * std::ldexp(1.0, -20);
}

}  // namespace epoch
