// ---------------------------------------------------------------------------
// fanout_paths.cpp  two-stage paths into gate loads against ngspice
// ---------------------------------------------------------------------------
#include "flow/fanout_paths.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cctype>
#include <climits>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>
#include <tuple>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"
#include "characterise/loads.h"
#include "flow/chain_flow.h"
#include "spice/pool.h"

namespace epoch {

namespace {

const std::set<std::string> case_keys = {"cell", "input", "flavour", "corners", "input_slew_ps", "fanouts"};
const std::set<std::string> chain_keys = {"name", "flavour", "corners", "input_slews_ps", "output_load_ff", "stages", "gate_loads"};
const std::set<std::string> stage_keys = {"cell", "input", "held"};
const std::set<std::string> load_keys = {"cell", "input", "held", "stage"};

double relative(double sta, double spice) {
    if (!(spice > 0)) throw Error("a path delay from ngspice that is not above 0");
    return (sta - spice) / spice;
}

// ---------------------------------------------------------------------------
// Case file
// ---------------------------------------------------------------------------

const toml::array& need_list(const toml::table& table, const std::string& key, const std::string& at) {
    const toml::array* list = table[key].as_array();
    if (!list) throw Error(at + ": no " + key + " list");
    if (list->empty()) throw Error(at + ": " + key + " is empty");
    return *list;
}

int need_whole(const toml::node& node, const std::string& what, const std::string& at) {
    std::optional<std::int64_t> value = node.value_exact<std::int64_t>();
    if (!value || *value < INT_MIN || *value > INT_MAX) throw Error(at + ": " + what + " must be a whole number");
    return static_cast<int>(*value);
}

// a stage or gate load, one table of its list
LoadedChainPin read_pin(const toml::node& node, const std::set<std::string>& keys, const std::string& at) {
    const toml::table* table = node.as_table();
    if (!table) throw Error(at + ": not a table");
    for (auto&& [key, unused] : *table)
        if (!keys.count(std::string(key.str()))) throw Error(at + ": unknown key " + std::string(key.str()));
    LoadedChainPin pin;
    pin.cell = need_string(*table, "cell", at);
    pin.input = need_string(*table, "input", at);
    if (trim(pin.cell).empty() || trim(pin.input).empty()) throw Error(at + ": an empty name");
    if (const toml::node* held = table->get("held")) {
        const toml::table* levels = held->as_table();
        if (!levels) throw Error(at + ": held must be a table of side inputs and their levels");
        for (auto&& [side, level] : *levels) pin.held.emplace_back(std::string(side.str()), need_whole(level, "held " + std::string(side.str()), at));
    }
    if (keys.count("stage")) {
        const toml::node* stage = table->get("stage");
        if (!stage) throw Error(at + ": no stage");
        pin.stage = need_whole(*stage, "stage", at);
    }
    return pin;
}

// a name that also names a folder
bool plain_name(const std::string& name) {
    if (name.empty()) return false;
    return std::all_of(name.begin(), name.end(), [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '-' || c == '_'; });
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

// both input edges at the output, and where given the kit's latest arrival
std::vector<FanoutPathEdge> output_edges(const std::vector<EdgeArrivals>& spice, const std::vector<EdgeArrivals>& sta,
                                         const std::vector<EdgeArrivals>& kit, const std::string& label) {
    if (spice.size() != 2 || sta.size() != 2 || (!kit.empty() && kit.size() != 2)) throw Error(label + ": both input edges are needed");
    std::vector<FanoutPathEdge> edges;
    for (size_t e = 0; e < 2; ++e) {
        if (sta[e].input_edge != spice[e].input_edge || (!kit.empty() && kit[e].input_edge != spice[e].input_edge))
            throw Error(label + ": the edges of OpenSTA and ngspice differ");
        FanoutPathEdge edge;
        edge.input_edge = spice[e].input_edge;
        edge.ngspice = spice[e].latest.back();
        edge.latest = sta[e].latest.back();
        edge.earliest = sta[e].earliest.back();
        edge.first_ngspice = spice[e].latest.front();
        edge.first_latest = sta[e].latest.front();
        if (!kit.empty()) edge.kit_latest = kit[e].latest.back();
        edges.push_back(edge);
    }
    return edges;
}

// the same Verilog and Tcl with the kit's files in place of the written
// library, at a corner of the kit's conditions; none elsewhere
std::vector<EdgeArrivals> kit_arrivals(const Config& config, const Chain& chain, const ChainStaRun& written, const std::string& flavour,
                                       const std::string& corner, const LibraryHeader& header, const std::string& script,
                                       const std::string& folder) {
    if (!at_kit_conditions(config.corner(corner), header)) return {};
    ChainStaRun run = written;
    run.label = written.label + ", the kit's libraries";
    run.liberty.clear();
    run.libraries = kit_libraries(config, flavour, corner);
    run.kit = true;
    return run_chain_sta(chain, run, script, folder);
}

}  // namespace

std::vector<FanoutPathCase> read_fanout_path_cases(const std::string& text, const std::string& where) {
    std::vector<FanoutPathCase> out;
    read_case_tables(text, where, "path", case_keys, [&](const toml::table& entry, const std::string& at) {
        const toml::table* table = &entry;
        FanoutPathCase one;
        one.where = at;
        one.cell = need_string(*table, "cell", at);
        one.input = need_string(*table, "input", at);
        one.flavour = need_string(*table, "flavour", at);
        one.corners = need_strings(*table, "corners", at);
        one.slew = need_number(*table, "input_slew_ps", at) * 1e-12;
        for (const std::string* name : {&one.cell, &one.input, &one.flavour})
            if (trim(*name).empty()) throw Error(at + ": an empty name");
        if (one.corners.empty()) throw Error(at + ": no corner");
        if (!(one.slew > 0)) throw Error(at + ": input_slew_ps must be above 0");
        const toml::array* fanouts = (*table)["fanouts"].as_array();
        if (!fanouts || fanouts->empty()) throw Error(at + ": fanouts must be a list of whole numbers");
        for (const toml::node& node : *fanouts) {
            std::optional<std::int64_t> value = node.value_exact<std::int64_t>();
            if (!value) throw Error(at + ": fanouts must be a list of whole numbers");
            if (*value < 1) throw Error(at + ": a fan-out must be at least 1");
            one.fanouts.push_back(static_cast<int>(*value));
        }
        out.push_back(one);
    });
    return out;
}

double FanoutPathEdge::latest_error() const { return relative(latest, ngspice); }
double FanoutPathEdge::earliest_error() const { return relative(earliest, ngspice); }
double FanoutPathEdge::kit_error() const {
    if (!kit_latest) throw Error("no arrival from the kit's libraries for the " + input_edge + " input");
    return relative(*kit_latest, ngspice);
}
bool FanoutPathEdge::pass() const { return fanout_path_pass(latest_error(), earliest_error(), bound); }

bool fanout_path_pass(double latest_error, double earliest_error, double latest_bound) {
    return std::abs(latest_error) <= latest_bound && earliest_error <= fanout_path_bound;
}

GateLoadBound apply_gate_load_bound(std::vector<FanoutPathResult>& results) {
    GateLoadBound out;
    const FanoutPathResult* worst_path = nullptr;
    const FanoutPathEdge* worst = nullptr;
    for (const FanoutPathResult& result : results)
        for (const FanoutPathEdge& edge : result.edges)
            if (edge.kit_latest && (!worst || std::abs(edge.kit_error()) > std::abs(worst->kit_error()))) {
                worst = &edge;
                worst_path = &result;
            }
    if (!worst) {
        out.reason = "the kit's libraries were not timed on these paths";
    } else {
        std::string where = worst_path->cell + " into fan-out " + std::to_string(worst_path->fanout) + " at " + worst_path->corner + ", " +
                            worst->input_edge + " input, " + signed_percent(worst->kit_error());
        if (std::abs(worst->kit_error()) > fanout_path_bound) {
            out.bound = gate_load_class_bound;
            out.reason = "the kit's own library misses " + fixed(fanout_path_bound * 100, 0) + "% on them in this run (worst " + where + ")";
        } else {
            out.reason = "the kit's own library holds " + fixed(fanout_path_bound * 100, 0) + "% on them in this run (worst " + where + ")";
        }
    }
    for (FanoutPathResult& result : results)
        for (FanoutPathEdge& edge : result.edges) edge.bound = out.bound;
    return out;
}

bool FanoutPathResult::pass() const {
    if (edges.size() != 2) return false;
    return std::all_of(edges.begin(), edges.end(), [](const FanoutPathEdge& edge) { return edge.pass(); });
}

Chain fanout_path_chain(const Discovery& found, const std::string& input, int fanout) {
    if (fanout < 1) throw Error("a fan-out must be at least 1");
    Chain chain;
    chain.stages = {chain_stage(found, input, 1), chain_stage(found, input, 2)};
    for (int k = 0; k < fanout; ++k) {
        ChainStage load = chain_stage(found, input, k + 3);
        load.instance = "g" + std::to_string(k + 1);
        chain.loads.push_back(load);
    }
    return chain;
}

std::vector<FanoutPathResult> fanout_paths_stage(const Config& config, const Paths& paths, const std::vector<FanoutPathCase>& cases,
                                                 bool kit) {
    config.need("chain");
    std::vector<FanoutPathResult> out;
    for (const FanoutPathCase& one : cases) {
        for (const std::string& corner : one.corners) {
            config.corner(corner);  // an unknown corner fails by name
            ChainSet set;
            set.flavours = {one.flavour};
            set.corners = {corner};
            set.stages = {{one.cell, one.input}, {one.cell, one.input}};
            ChainCircuit circuit = chain_circuit(config, set, paths, one.flavour, corner);
            std::string library = library_target(paths, one.flavour, corner).path;
            if (!std::filesystem::exists(library)) throw Error(one.where + ": no written library " + library);
            const CellContext& cell = circuit.cells.at(cell_name(config, one.cell, one.flavour));

            // every fan-out's transistor run through one pool of the corner
            std::vector<Chain> chains;
            std::vector<LoadsSweep> sweeps(one.fanouts.size());
            std::vector<Job> jobs;
            for (size_t f = 0; f < one.fanouts.size(); ++f) {
                chains.push_back(fanout_path_chain(cell.found, one.input, one.fanouts[f]));
                ChainDeck deck{one.slew, 0, 0, config.chain.first_window};
                jobs.push_back(chain_job(circuit.context, circuit.stage_cells(), chains.back(), deck, sweeps[f]));
            }
            Pool pool(pool_settings(config, paths, circuit.context));
            std::vector<JobResult> results = pool.run(jobs);

            for (size_t f = 0; f < one.fanouts.size(); ++f) {
                const Chain& chain = chains[f];
                std::vector<EdgeArrivals> spice = chain_spice_arrivals(chain, read_loads_output(results.at(f).output, sweeps[f]));
                std::string folder = paths.build + "/checks/fanout-paths/" + corner + "/" + one.flavour + "/" + one.cell + "_" + one.input +
                                     "_fo" + std::to_string(one.fanouts[f]);
                std::filesystem::create_directories(folder);
                std::string verilog = folder + "/chain.v";
                write_file_atomic(verilog, chain_verilog(chain, "chain"));
                ChainStaRun run;
                run.label = "OpenSTA: " + one.cell + " " + one.input + " into fan-out " + std::to_string(one.fanouts[f]) + ", " + one.flavour +
                            " at " + corner;
                run.liberty = library;
                run.verilog = verilog;
                run.slew = one.slew;
                run.load = 0;
                std::vector<EdgeArrivals> sta = run_chain_sta(chain, run, paths.sta + "/chain.tcl", folder);
                std::vector<EdgeArrivals> kit_sta;
                if (kit)
                    kit_sta = kit_arrivals(config, chain, run, one.flavour, corner, circuit.context.header, paths.sta + "/chain.tcl", folder + "/kit");

                FanoutPathResult result;
                result.cell = cell.found.cell;
                result.state = chain.stages.front().state_label;
                result.flavour = one.flavour;
                result.corner = corner;
                result.library = library;
                result.fanout = one.fanouts[f];
                result.slew = one.slew;
                result.edges = output_edges(spice, sta, kit_sta, run.label);
                out.push_back(result);
            }
        }
    }
    return out;
}

// ---------------------------------------------------------------------------
// Loaded chains
// ---------------------------------------------------------------------------

std::vector<LoadedChainCase> read_loaded_chains(const std::string& text, const std::string& where) {
    std::vector<LoadedChainCase> out;
    read_case_tables(text, where, "chain", chain_keys, [&](const toml::table& table, const std::string& at) {
        LoadedChainCase one;
        one.where = at;
        one.name = need_string(table, "name", at);
        one.flavour = need_string(table, "flavour", at);
        one.corners = need_strings(table, "corners", at);
        if (!plain_name(one.name)) throw Error(at + ": a name of letters, digits, - and _ is needed, not '" + one.name + "'");
        if (trim(one.flavour).empty()) throw Error(at + ": an empty flavour");
        if (one.corners.empty()) throw Error(at + ": no corner");
        for (const std::string& corner : one.corners)
            if (trim(corner).empty()) throw Error(at + ": an empty corner");

        for (const toml::node& node : need_list(table, "input_slews_ps", at)) {
            std::optional<double> slew = node.value<double>();
            if (!slew) throw Error(at + ": input_slews_ps must be a list of numbers");
            if (!(*slew > 0)) throw Error(at + ": an input slew must be above 0");
            one.slews.push_back(*slew * 1e-12);
        }
        one.load = need_number(table, "output_load_ff", at) * 1e-15;
        if (!(one.load >= 0)) throw Error(at + ": output_load_ff must not be under 0");

        const toml::array& stages = need_list(table, "stages", at);
        for (size_t k = 0; k < stages.size(); ++k) one.stages.push_back(read_pin(stages[k], stage_keys, at + " stage " + std::to_string(k + 1)));
        const toml::array& loads = need_list(table, "gate_loads", at);
        for (size_t k = 0; k < loads.size(); ++k) {
            std::string place = at + " gate load " + std::to_string(k + 1);
            LoadedChainPin load = read_pin(loads[k], load_keys, place);
            if (load.stage < 1 || load.stage > static_cast<int>(one.stages.size()))
                throw Error(place + ": stage " + std::to_string(load.stage) + " is out of range, the chain has " + std::to_string(one.stages.size()) +
                            " stages");
            one.loads.push_back(load);
        }
        out.push_back(one);
    });
    return out;
}

Chain loaded_chain(const LoadedChainCase& one, const std::map<std::string, const Discovery*>& found) {
    auto stage_of = [&](const LoadedChainPin& pin, int number, const std::string& at) {
        auto cell = found.find(pin.cell);
        if (cell == found.end() || !cell->second) throw Error(at + ": " + pin.cell + " is not discovered");
        try {
            return chain_stage(*cell->second, pin.input, number, pin.held);
        } catch (const Error& error) {
            throw Error(at + ": " + error.what());
        }
    };
    Chain chain;
    for (size_t k = 0; k < one.stages.size(); ++k)
        chain.stages.push_back(stage_of(one.stages[k], static_cast<int>(k + 1), one.where + " stage " + std::to_string(k + 1)));
    for (size_t k = 0; k < one.loads.size(); ++k) {
        std::string at = one.where + " gate load " + std::to_string(k + 1);
        ChainStage load = stage_of(one.loads[k], static_cast<int>(k + 1), at);
        load.instance = "g" + std::to_string(k + 1);
        load.on_stage = one.loads[k].stage;
        chain.loads.push_back(load);
    }
    return chain;
}

bool LoadedChainResult::pass() const {
    if (edges.size() != 2) return false;
    return std::all_of(edges.begin(), edges.end(), [](const FanoutPathEdge& edge) { return edge.pass(); });
}

namespace {

// one case at one corner: its circuit, with every cell of its stages and loads
struct PlannedChain {
    size_t index = 0;
    ChainCircuit circuit;
    Chain chain;
    std::string library, folder;
};

PlannedChain plan_chain(const Config& config, const Paths& paths, const LoadedChainCase& one, size_t index, const std::string& corner) {
    // every cell discovered before the circuit reads it
    ChainSet set;
    set.flavours = {one.flavour};
    set.corners = {corner};
    for (const std::vector<LoadedChainPin>* group : {&one.stages, &one.loads})
        for (const LoadedChainPin& pin : *group) {
            std::string name = cell_name(config, pin.cell, one.flavour);
            if (!std::filesystem::exists(discovery_path(paths, one.flavour, name)))
                throw Error(one.where + ": " + name + " is not discovered (epoch-arcs discover " + pin.cell + " --flavour " + one.flavour + ")");
            set.stages.emplace_back(pin.cell, pin.input);
        }

    PlannedChain planned;
    planned.index = index;
    planned.circuit = chain_circuit(config, set, paths, one.flavour, corner);
    std::map<std::string, const Discovery*> found;
    for (const std::vector<LoadedChainPin>* group : {&one.stages, &one.loads})
        for (const LoadedChainPin& pin : *group) found[pin.cell] = &planned.circuit.cells.at(cell_name(config, pin.cell, one.flavour)).found;
    planned.chain = loaded_chain(one, found);
    planned.circuit.chain = planned.chain;

    planned.library = library_target(paths, one.flavour, corner).path;
    if (!std::filesystem::exists(planned.library)) throw Error(one.where + ": no written library " + planned.library);
    planned.folder = paths.build + "/checks/fanout-paths/" + corner + "/" + one.flavour + "/chain_" + one.name;
    return planned;
}

}  // namespace

std::vector<LoadedChainResult> loaded_chains_stage(const Config& config, const Paths& paths, const std::vector<LoadedChainCase>& cases,
                                                   bool kit) {
    config.need("chain");
    std::string script = paths.sta + "/chain.tcl";

    // corners in the order they first stand in the file
    std::vector<std::string> corners;
    for (const LoadedChainCase& one : cases)
        for (const std::string& corner : one.corners) {
            config.corner(corner);  // an unknown corner fails by name
            if (std::find(corners.begin(), corners.end(), corner) == corners.end()) corners.push_back(corner);
        }

    std::map<std::tuple<size_t, std::string, size_t>, LoadedChainResult> results;
    for (const std::string& corner : corners) {
        std::vector<PlannedChain> planned;
        for (size_t c = 0; c < cases.size(); ++c)
            if (std::find(cases[c].corners.begin(), cases[c].corners.end(), corner) != cases[c].corners.end())
                planned.push_back(plan_chain(config, paths, cases[c], c, corner));

        // every case and slew of the corner through one pool
        std::vector<Job> jobs;
        std::vector<LoadsSweep> sweeps;
        std::vector<std::pair<size_t, size_t>> of_job;  // planned, slew
        for (size_t p = 0; p < planned.size(); ++p) {
            const LoadedChainCase& one = cases[planned[p].index];
            std::vector<const CellContext*> all_cells;
            for (const auto& [name, cell] : planned[p].circuit.cells) all_cells.push_back(&cell);
            for (size_t s = 0; s < one.slews.size(); ++s) {
                ChainDeck deck{one.slews[s], 0, one.load, config.chain.first_window};
                sweeps.emplace_back();
                jobs.push_back(chain_job(planned[p].circuit.context, planned[p].circuit.stage_cells(), planned[p].chain, deck, sweeps.back(), all_cells));
                jobs.back().name = "chain " + one.name + " at " + general(one.slews[s] * 1e12, 6) + " ps, " + one.flavour + " at " + corner;
                of_job.emplace_back(p, s);
            }
        }
        Pool pool(pool_settings(config, paths, planned.front().circuit.context));
        std::vector<JobResult> runs = pool.run(jobs);

        // OpenSTA on each, the written library and where it applies the kit's
        for (size_t j = 0; j < jobs.size(); ++j) {
            const PlannedChain& plan = planned[of_job[j].first];
            const LoadedChainCase& one = cases[plan.index];
            double slew = one.slews[of_job[j].second];
            std::vector<EdgeArrivals> spice = chain_spice_arrivals(plan.chain, read_loads_output(runs.at(j).output, sweeps[j]));

            std::string folder = plan.folder + "/" + general(slew * 1e12, 6) + "ps";
            std::filesystem::create_directories(folder);
            std::string verilog = folder + "/chain.v";
            write_file_atomic(verilog, chain_verilog(plan.chain, "chain"));
            ChainStaRun run;
            run.label = "OpenSTA: chain " + one.name + " at " + general(slew * 1e12, 6) + " ps, " + one.flavour + " at " + corner;
            run.liberty = plan.library;
            run.verilog = verilog;
            run.slew = slew;
            run.load = one.load;
            std::vector<EdgeArrivals> sta = run_chain_sta(plan.chain, run, script, folder);
            std::vector<EdgeArrivals> kit_sta;
            if (kit) kit_sta = kit_arrivals(config, plan.chain, run, one.flavour, corner, plan.circuit.context.header, script, folder + "/kit");

            LoadedChainResult result;
            result.name = one.name;
            result.flavour = one.flavour;
            result.corner = corner;
            result.library = plan.library;
            result.slew = slew;
            result.load = one.load;
            result.edges = output_edges(spice, sta, kit_sta, run.label);
            results[{plan.index, corner, of_job[j].second}] = result;
        }
    }

    // the case file's order: case, its corners, its slews
    std::vector<LoadedChainResult> out;
    for (size_t c = 0; c < cases.size(); ++c)
        for (const std::string& corner : cases[c].corners)
            for (size_t s = 0; s < cases[c].slews.size(); ++s) out.push_back(results.at({c, corner, s}));
    return out;
}

// ---------------------------------------------------------------------------
// The kit's libraries
// ---------------------------------------------------------------------------

bool at_kit_conditions(const Corner& corner, const LibraryHeader& header) {
    return corner.age == "fresh" && std::abs(corner_supply(corner, header) - header.nom_voltage) <= 1e-9 && std::abs(corner.temperature - header.nom_temperature) <= 1e-9;
}

std::vector<std::string> kit_libraries(const Config& config, const std::string& flavour, const std::string& corner) {
    const Corner& at = config.corner(corner);
    std::vector<std::string> files = config.liberty(flavour, at.process, at.temperature);
    if (files.empty()) throw Error(config.path + ": no [kit] liberty");
    for (const std::string& file : files)
        if (!std::filesystem::exists(file)) throw Error("the kit's library " + file + " is missing");
    return files;
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

namespace {

// the kit's two cells of a line, or "-" where the corner is not the kit's
std::string kit_cells(const FanoutPathEdge& edge) {
    if (!edge.kit_latest) return "- | -";
    return ps(*edge.kit_latest) + " | " + signed_percent(edge.kit_error());
}

std::string figure_cells(const FanoutPathEdge& edge) {
    return ps(edge.ngspice) + " | " + ps(edge.latest) + " | " + signed_percent(edge.latest_error()) + " | " + ps(edge.earliest) + " | " +
           signed_percent(edge.earliest_error()) + " | " + (edge.pass() ? "pass" : "FAIL") + " | " + kit_cells(edge);
}

}  // namespace

std::string format_fanout_paths(const std::vector<FanoutPathResult>& results, const std::string& run) {
    return format_fanout_report(results, {}, run);
}

std::string format_fanout_report(const std::vector<FanoutPathResult>& paths, const std::vector<LoadedChainResult>& chains,
                                 const std::string& run, const GateLoadBound& bound) {
    std::ostringstream out;
    out << "# Paths into gate loads\n\n"
        << "Generated by `epoch-arcs fanout-paths` (" << run << "). OpenSTA (sta/chain.tcl, the written library) against ngspice "
        << "(decks/chain.sp, the netlists that the corner simulates), from the input's 50% crossing to the output's threshold, with "
        << "side inputs on the rails and ideal wires. Bound: the latest arrival within " << fixed(fanout_path_bound * 100, 0)
        << "% either way, the earliest no more than " << fixed(fanout_path_bound * 100, 0) << "% slow.\n\n"
        << "At a corner at the kit's own conditions (fresh, at the supply and temperature of the kit's header), the same Verilog and "
        << "Tcl are timed again with the kit's libraries in place of the written one. Those figures are reported and not gated, "
        << "and stand as - at every other corner.\n";

    if (!paths.empty()) {
        out << "\n## Two-stage paths\n\n"
            << "Each path is the cell driven by a port with the given input transition, driving one more copy of the cell, whose "
            << "output drives the same pin of N further copies with free outputs. The first stage's output is given too (ngspice "
            << "against OpenSTA's latest arrival), not gated. Bound on the latest arrival: " << fixed(bound.bound * 100, 0)
            << "% either way, because " << bound.reason << ".\n\n"
            << "| cell | state | flavour | corner | slew (ps) | fan-out | input | first stage ngspice (ps) | OpenSTA (ps) | ngspice (ps) | latest (ps) | error | earliest (ps) | error | verdict | kit latest (ps) | kit error |\n"
            << "| --- | --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: |\n";
        size_t passed = 0;
        for (const FanoutPathResult& result : paths) {
            for (const FanoutPathEdge& edge : result.edges)
                out << "| " << result.cell << " | " << result.state << " | " << result.flavour << " | " << result.corner << " | "
                    << fixed(result.slew * 1e12, 1) << " | " << result.fanout << " | " << edge.input_edge << " | " << ps(edge.first_ngspice)
                    << " | " << ps(edge.first_latest) << " | " << figure_cells(edge) << " |\n";
            if (result.pass()) ++passed;
        }
        out << "\n" << passed << " of " << paths.size() << " paths pass.\n";
    }

    if (!chains.empty()) {
        out << "\n## Loaded chains\n\n"
            << "Each chain is the stages of its case, the first driven by a port with the given input transition and the last "
            << "driving the output port's load, with gate loads on the nets of their stages and their own outputs free. The arrival "
            << "is that at the output port. A chain run is one chain at one corner and slew, and passes when both input edges do.\n\n"
            << "| chain | flavour | corner | slew (ps) | input | ngspice (ps) | latest (ps) | error | earliest (ps) | error | verdict | kit latest (ps) | kit error |\n"
            << "| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: |\n";
        size_t passed = 0;
        for (const LoadedChainResult& result : chains) {
            for (const FanoutPathEdge& edge : result.edges)
                out << "| " << result.name << " | " << result.flavour << " | " << result.corner << " | " << fixed(result.slew * 1e12, 1) << " | "
                    << edge.input_edge << " | " << figure_cells(edge) << " |\n";
            if (result.pass()) ++passed;
        }
        out << "\n" << passed << " of " << chains.size() << " chain runs pass.\n";
    }
    return out.str();
}

}  // namespace epoch
