// ---------------------------------------------------------------------------
// fanout_paths.cpp  two-stage paths into gate loads against ngspice
// ---------------------------------------------------------------------------
#include "flow/fanout_paths.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"
#include "characterise/loads.h"
#include "flow/chain_flow.h"
#include "spice/pool.h"

namespace epoch {

namespace {

const std::set<std::string> case_keys = {"cell", "input", "flavour", "corners", "input_slew_ps", "fanouts"};

double relative(double sta, double spice) {
    if (!(spice > 0)) throw Error("a path delay from ngspice that is not above 0");
    return (sta - spice) / spice;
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
bool FanoutPathEdge::pass() const { return fanout_path_pass(latest_error(), earliest_error()); }

bool fanout_path_pass(double latest_error, double earliest_error) {
    return std::abs(latest_error) <= fanout_path_bound && earliest_error <= fanout_path_bound;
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

std::vector<FanoutPathResult> fanout_paths_stage(const Config& config, const Paths& paths, const std::vector<FanoutPathCase>& cases) {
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

                FanoutPathResult result;
                result.cell = cell.found.cell;
                result.state = chain.stages.front().state_label;
                result.flavour = one.flavour;
                result.corner = corner;
                result.library = library;
                result.fanout = one.fanouts[f];
                result.slew = one.slew;
                for (size_t e = 0; e < 2; ++e) {
                    if (sta[e].input_edge != spice[e].input_edge) throw Error(run.label + ": the edges of OpenSTA and ngspice differ");
                    FanoutPathEdge edge;
                    edge.input_edge = spice[e].input_edge;
                    edge.ngspice = spice[e].latest.back();
                    edge.latest = sta[e].latest.back();
                    edge.earliest = sta[e].earliest.back();
                    edge.first_ngspice = spice[e].latest.front();
                    edge.first_latest = sta[e].latest.front();
                    result.edges.push_back(edge);
                }
                out.push_back(result);
            }
        }
    }
    return out;
}

std::string format_fanout_paths(const std::vector<FanoutPathResult>& results, const std::string& run) {
    std::ostringstream out;
    out << "# Paths into gate loads\n\n"
        << "Generated by `epoch-arcs fanout-paths` (" << run << "). Each path is the cell driven by a port with the given input "
        << "transition, driving one more copy of the cell, whose output drives the same pin of N further copies with free outputs; "
        << "side inputs on the rails, ideal wires. OpenSTA (sta/chain.tcl, the written library) against ngspice (decks/chain.sp, "
        << "the netlists that the corner simulates), from the input's 50% crossing to the output's threshold. Bound: the latest "
        << "arrival within " << fixed(fanout_path_bound * 100, 0) << "% either way, the earliest no more than "
        << fixed(fanout_path_bound * 100, 0) << "% slow.\n\n"
        << "The first stage's output is given too (ngspice against OpenSTA's latest arrival), not gated.\n\n"
        << "| cell | state | flavour | corner | slew (ps) | fan-out | input | first stage ngspice (ps) | OpenSTA (ps) | ngspice (ps) | latest (ps) | error | earliest (ps) | error | verdict |\n"
        << "| --- | --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |\n";
    int failed = 0;
    for (const FanoutPathResult& result : results) {
        for (const FanoutPathEdge& edge : result.edges) {
            out << "| " << result.cell << " | " << result.state << " | " << result.flavour << " | " << result.corner << " | "
                << fixed(result.slew * 1e12, 1) << " | " << result.fanout << " | " << edge.input_edge << " | " << fixed(edge.first_ngspice * 1e12, 2)
                << " | " << fixed(edge.first_latest * 1e12, 2) << " | " << fixed(edge.ngspice * 1e12, 2)
                << " | " << fixed(edge.latest * 1e12, 2) << " | " << signed_percent(edge.latest_error()) << " | "
                << fixed(edge.earliest * 1e12, 2) << " | " << signed_percent(edge.earliest_error()) << " | " << (edge.pass() ? "pass" : "FAIL")
                << " |\n";
        }
        if (!result.pass()) ++failed;
    }
    out << "\n" << results.size() - static_cast<size_t>(failed) << " of " << results.size() << " paths pass.\n";
    return out.str();
}

}  // namespace epoch
