// ---------------------------------------------------------------------------
// chain_flow.cpp  the timed chain of a set at one flavour and corner
// (architecture 10.3)
// ---------------------------------------------------------------------------
#include "flow/chain_flow.h"

#include <algorithm>
#include <filesystem>
#include <map>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "flow/derate_flow.h"
#include "kit/kit.h"
#include "liberty/read.h"
#include "spice/pool.h"

namespace epoch {

namespace {

// the single factor of one output edge on a timing group, or 0 where the
// group carries no derate
double scalar_factor(const LibertyGroup& timing, const std::string& edge, const std::string& where) {
    EdgeDerate derate;
    if (!read_edge_derate(timing, edge, derate, where)) return 0;
    if (!(derate.scalar > 0)) throw Error(where + ": the " + edge + " single factor is not above 0");
    return derate.scalar;
}

}  // namespace

std::vector<TablePair> aged_table_pairs(const LibertyGroup& aged, const LibertyGroup& fresh, const LibraryHeader& header,
                                        const std::string& aged_path, const std::string& fresh_path) {
    std::vector<TablePair> pairs;
    for (const LibertyGroup* cell : aged.children("cell")) {
        for (const LibertyGroup* pin : cell->children("pin")) {
            for (const LibertyGroup* timing : pin->children("timing")) {
                const std::string* related = timing->attribute("related_pin");
                if (!related) throw Error(aged_path + ": a timing group of " + cell->name() + "/" + pin->name() + " has no related_pin");
                const std::string* when = timing->attribute("when");
                std::string group = cell->name() + " " + *related + "->" + pin->name() + (when ? " when " + *when : std::string());
                const LibertyGroup& twin = timing_of(fresh, cell->name(), *related, pin->name(), when ? *when : "", fresh_path);
                for (const char* kind : {"cell_rise", "cell_fall"}) {
                    std::vector<const LibertyGroup*> aged_tables = timing->children(kind);
                    std::vector<const LibertyGroup*> fresh_tables = twin.children(kind);
                    if (aged_tables.size() != 1 || fresh_tables.size() != 1)
                        throw Error(aged_path + ": " + group + " needs one " + kind + " in both libraries");
                    TablePair pair;
                    pair.label = group + " " + kind;
                    pair.aged = table_of(*aged_tables.front(), header, aged_path);
                    pair.fresh = table_of(*fresh_tables.front(), header, fresh_path);
                    pairs.push_back(pair);
                }
            }
        }
    }
    if (pairs.empty()) throw Error(aged_path + ": no timing group to fit a flat factor to");
    return pairs;
}

ChainCircuit chain_circuit(const Config& config, const ChainSet& chain_set, const Paths& paths, const std::string& flavour,
                           const std::string& corner) {
    bool aged = config.corner(corner).age == "aged";

    // each distinct cell once, on the netlist its library was characterised on
    std::set<std::string> names;
    for (const auto& [cell, pin] : chain_set.stages) names.insert(cell_name(config, cell, flavour));
    ChainCircuit circuit;
    circuit.context = deck_context(config, paths, corner, corner_kit(config, flavour, corner, names));
    for (const std::string& name : names) {
        std::string netlist = simulated_netlist_path(config, paths, flavour, corner, name);
        if (!std::filesystem::exists(netlist)) throw Error("the chain needs the " + std::string(aged ? "aged" : "fresh") + " netlist " + netlist);
        CellContext cell = cell_context(paths, flavour, name, netlist);
        bool carries_shift = cell.netlist.find("VAGE_") != std::string::npos;
        if (aged && !carries_shift) throw Error(netlist + " carries no VAGE_ source, so it is not aged");
        if (!aged && carries_shift) throw Error(netlist + " carries a VAGE_ source, so it is not fresh");
        circuit.cells[name] = cell;
        circuit.netlists.push_back(netlist);
    }
    for (size_t k = 0; k < chain_set.stages.size(); ++k) {
        const auto& [cell, pin] = chain_set.stages[k];
        const CellContext& stage_cell = circuit.cells.at(cell_name(config, cell, flavour));
        circuit.chain.stages.push_back(chain_stage(stage_cell.found, pin, static_cast<int>(k + 1)));
    }
    return circuit;
}

std::vector<const CellContext*> ChainCircuit::stage_cells() const {
    std::vector<const CellContext*> out;
    for (const ChainStage& stage : chain.stages) out.push_back(&cells.at(stage.cell));
    return out;
}

std::vector<EdgeArrivals> run_chain_circuit(const Config& config, const Paths& paths, const ChainCircuit& circuit) {
    ChainDeck deck{config.chain.input_slew, config.chain.net_cap, config.chain.output_load, config.chain.first_window};
    LoadsSweep sweep;
    Job job = chain_job(circuit.context, circuit.stage_cells(), circuit.chain, deck, sweep);
    Pool pool(pool_settings(config, paths, circuit.context));
    std::vector<JobResult> results = pool.run({job});
    return chain_spice_arrivals(circuit.chain, read_loads_output(results.at(0).output, sweep));
}

ChainResult chain_stage_flow(const Config& config, const CellSet& set, const Paths& paths, const std::string& flavour, const std::string& corner) {
    const ChainSet& chain_set = config.chain.of(set);
    if (std::find(chain_set.flavours.begin(), chain_set.flavours.end(), flavour) == chain_set.flavours.end() ||
        std::find(chain_set.corners.begin(), chain_set.corners.end(), corner) == chain_set.corners.end())
        throw Error("the " + set.name + " chain is not timed in " + flavour + " at " + corner);

    ChainResult result;
    result.flavour = flavour;
    result.corner = corner;
    result.fresh_corner = fresh_twin(config, corner);
    result.aged_library = library_target(paths, flavour, corner).path;
    result.fresh_library = library_target(paths, flavour, result.fresh_corner).path;
    result.slew = config.chain.input_slew;
    result.net_cap = config.chain.net_cap;
    result.load = config.chain.output_load;
    result.sdf_digits = config.chain.sdf_digits;
    for (const std::string& library : {result.aged_library, result.fresh_library})
        if (!std::filesystem::exists(library)) throw Error("the chain needs the written library " + library);

    // the transistor runs, aged and at the fresh twin
    ChainCircuit circuit = chain_circuit(config, chain_set, paths, flavour, corner);
    ChainCircuit fresh_circuit = chain_circuit(config, chain_set, paths, flavour, result.fresh_corner);
    result.chain = circuit.chain;
    result.netlists = circuit.netlists;
    result.fresh_netlists = fresh_circuit.netlists;
    if (fresh_circuit.context.vdd != circuit.context.vdd || fresh_circuit.context.temperature != circuit.context.temperature ||
        fresh_circuit.context.models_path != circuit.context.models_path)
        throw Error(result.fresh_corner + " is not at the models, supply and temperature of " + corner);
    result.supply = circuit.context.vdd;
    result.temperature = circuit.context.temperature;
    result.spice = run_chain_circuit(config, paths, circuit);
    result.fresh_spice = run_chain_circuit(config, paths, fresh_circuit);
    const Chain& chain = result.chain;
    const DeckContext& context = circuit.context;
    std::vector<const CellContext*> stage_cells = circuit.stage_cells();

    // OpenSTA: the aged library with SPEF, writing SDF, and the SDF read back
    std::string folder = paths.build + "/checks/chain/" + corner + "/" + flavour;
    std::filesystem::create_directories(folder);
    std::string verilog = folder + "/chain.v", spef = folder + "/chain.spef", sdf = folder + "/chain.sdf";
    write_file_atomic(verilog, chain_verilog(chain, "chain"));
    write_file_atomic(spef, chain_spef(chain, "chain", config.chain.net_cap));
    std::filesystem::remove(sdf);
    std::string script = paths.sta + "/chain.tcl";
    std::string where = flavour + " at " + corner;

    ChainStaRun run;
    run.verilog = verilog;
    run.slew = config.chain.input_slew;
    run.load = config.chain.output_load;
    run.net_cap = config.chain.net_cap;
    run.sdf_digits = config.chain.sdf_digits;

    ChainStaRun aged = run;
    aged.label = "OpenSTA: the chain " + where + ", aged library and SPEF";
    aged.liberty = result.aged_library;
    aged.spef = spef;
    aged.sdf_out = sdf;
    result.aged = run_chain_sta(chain, aged, script, folder + "/aged");
    std::string sdf_text = read_file(sdf);
    if (sdf_text.find("(TIMESCALE 1ps)") == std::string::npos) throw Error(sdf + ": the SDF's time scale is not 1ps");

    ChainStaRun reread = run;
    reread.label = "OpenSTA: the chain " + where + ", aged library and its SDF";
    reread.liberty = result.aged_library;
    reread.sdf_in = sdf;
    result.sdf = run_chain_sta(chain, reread, script, folder + "/sdf");

    // the fresh library alone, with one flat derate, and with each stage's own
    LibertyGroup aged_library = parse_liberty(read_file(result.aged_library), result.aged_library);
    LibertyGroup fresh_library = parse_liberty(read_file(result.fresh_library), result.fresh_library);
    result.flat_fit = fit_flat_factor(aged_table_pairs(aged_library, fresh_library, context.header, result.aged_library, result.fresh_library));

    ChainStaRun fresh = run;
    fresh.label = "OpenSTA: the chain " + where + ", fresh library and SPEF";
    fresh.liberty = result.fresh_library;
    fresh.spef = spef;
    result.fresh = run_chain_sta(chain, fresh, script, folder + "/fresh");

    ChainStaRun flat = fresh;
    flat.label = "OpenSTA: the chain " + where + ", fresh library with one flat derate";
    flat.flat = result.flat_fit.k;
    result.flat = run_chain_sta(chain, flat, script, folder + "/flat");

    std::vector<StageDerate> derates;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const ChainStage& stage = chain.stages[k];
        const Discovery& found = stage_cells[k]->found;
        const Arc& arc = found.arcs.at(static_cast<size_t>(stage.arc));
        std::string when;
        for (const GroupPlan& plan : group_plans(found, arc))
            if (plan.state == stage.state) when = plan.when;
        std::string at = result.aged_library + ": " + stage.cell + " " + arc.related + "->" + arc.output + (when.empty() ? "" : " when " + when);
        const LibertyGroup& group = timing_of(aged_library, stage.cell, arc.related, arc.output, when, result.aged_library);
        double rise = scalar_factor(group, "rise", at), fall = scalar_factor(group, "fall", at);
        if (!(rise > 0) || !(fall > 0)) {
            result.per_edge_missing = stage.instance + " " + stage.cell + " " + arc.related + "->" + arc.output +
                                      (when.empty() ? "" : " when " + when) + " carries no " + (rise > 0 ? "fall" : "rise") +
                                      " derate in the aged library (dropped by the derate check)";
            derates.clear();
            break;
        }
        derates.push_back(map_stage_derate(stage.inverting, rise, fall));
    }
    if (!derates.empty()) {
        result.derates = derates;
        ChainStaRun own = fresh;
        own.label = "OpenSTA: the chain " + where + ", fresh library with each stage's own single factors";
        for (const StageDerate& derate : derates) own.derates.emplace_back(derate.input_rise, derate.input_fall);
        result.per_edge = run_chain_sta(chain, own, script, folder + "/per-edge");
    }
    return result;
}

}  // namespace epoch
