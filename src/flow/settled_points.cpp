// ---------------------------------------------------------------------------
// settled_points.cpp  arc points of the written libraries against a run from
// the cell's operating point
// ---------------------------------------------------------------------------
#include "flow/settled_points.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"
#include "characterise/loads.h"
#include "derate/derate.h"
#include "flow/derate_flow.h"
#include "liberty/read.h"

namespace epoch {

namespace {

const std::set<std::string> case_keys = {"corner", "flavour", "cell", "related", "output", "side", "slew_ps", "load_ff"};

// a written library read once however many cases name it
const LibertyGroup& library_at(std::map<std::string, LibertyGroup>& libraries, const std::string& path) {
    auto found = libraries.find(path);
    if (found == libraries.end()) found = libraries.emplace(path, parse_liberty(read_file(path), path)).first;
    return found->second;
}

}  // namespace

std::vector<SettledCase> read_settled_cases(const std::string& text, const std::string& where) {
    std::vector<SettledCase> out;
    read_case_tables(text, where, "point", case_keys, [&](const toml::table& entry, const std::string& at) {
        const toml::table* table = &entry;
        SettledCase one;
        one.where = at;
        one.corner = need_string(*table, "corner", at);
        one.flavour = need_string(*table, "flavour", at);
        one.cell = need_string(*table, "cell", at);
        one.related = need_string(*table, "related", at);
        one.output = need_string(*table, "output", at);
        one.side = need_string(*table, "side", at);
        one.slew = need_number(*table, "slew_ps", at) * 1e-12;
        one.load = need_number(*table, "load_ff", at) * 1e-15;
        for (const std::string* name : {&one.corner, &one.cell, &one.related, &one.output, &one.side})
            if (trim(*name).empty()) throw Error(at + ": an empty name");
        if (!(one.slew > 0) || !(one.load > 0)) throw Error(at + ": slew_ps and load_ff must be above 0");
        out.push_back(one);
    });
    return out;
}

double settled_bound(double ngspice) { return derate_bound(ngspice); }

bool SettledEdge::library_pass() const { return std::abs(library - ngspice) <= settled_bound(ngspice); }

bool SettledEdge::derate_pass() const { return !derated || std::abs(derate - ngspice) <= settled_bound(ngspice); }

std::vector<SettledEdge> settled_points_stage(const Config& config, const Paths& paths, const std::vector<SettledCase>& cases) {
    if (cases.empty()) throw Error("settled points: no case");
    std::map<std::string, LibertyGroup> libraries;
    std::vector<SettledEdge> out;

    // one pool a corner and flavour, in the order they first appear
    std::vector<std::pair<std::string, std::string>> groups;
    for (const SettledCase& one : cases) {
        std::pair<std::string, std::string> group{one.corner, one.flavour};
        if (std::find(groups.begin(), groups.end(), group) == groups.end()) groups.push_back(group);
    }

    for (const auto& [corner_name, flavour] : groups) {
        const Corner& corner = config.corner(corner_name);
        bool aged = corner.age == "aged";
        std::vector<const SettledCase*> at_corner;
        for (const SettledCase& one : cases)
            if (one.corner == corner_name && one.flavour == flavour) at_corner.push_back(&one);

        std::set<std::string> names;
        for (const SettledCase* one : at_corner) names.insert(cell_name(config, one->cell, one->flavour));
        // the kit's header gives units and thresholds
        KitLibrary kit = corner_kit(config, flavour, corner_name, names);
        DeckContext context = deck_context(config, paths, corner_name, kit, false);
        context.edges_from_operating_point = true;
        context.max_step = settled_max_step;
        const LibraryHeader& header = context.header;

        // every table and derate is found before anything is simulated
        std::set<std::string> dropped = aged ? read_dropped(paths, corner_name) : std::set<std::string>{};
        std::string twin = aged ? fresh_twin(config, corner_name) : "";
        std::vector<CellContext> cells;
        cells.reserve(at_corner.size());
        std::vector<LoadsRun> runs;
        std::vector<LoadsSweep> sweeps(at_corner.size());
        std::vector<std::vector<SettledEdge>> planned(at_corner.size());
        for (size_t k = 0; k < at_corner.size(); ++k) {
            const SettledCase& one = *at_corner[k];
            std::string name = cell_name(config, one.cell, one.flavour);
            cells.push_back(cell_context(paths, one.flavour, name, simulated_netlist_path(config, paths, one.flavour, corner_name, name)));
            const Discovery& found = cells.back().found;
            const Arc& arc = found.arc(one.related, one.output);
            int state = -1;
            for (size_t s = 0; s < arc.states.size(); ++s)
                if (state_label(found, arc, arc.states[s]) == one.side) state = static_cast<int>(s);
            if (state < 0) throw Error(one.where + ": " + name + " " + one.related + "->" + one.output + " has no state " + one.side);
            GroupPlan plan = group_plans(found, arc).at(static_cast<size_t>(state));

            std::string path = library_target(paths, one.flavour, corner_name).path;
            const LibertyGroup& group = timing_of(library_at(libraries, path), name, one.related, one.output, plan.when, path);
            std::string fresh_path = aged ? library_target(paths, one.flavour, twin).path : "";
            const LibertyGroup* fresh_group =
                aged ? &timing_of(library_at(libraries, fresh_path), name, one.related, one.output, plan.when, fresh_path) : nullptr;
            std::string where = path + ": " + name + " " + one.related + "->" + one.output + " " + one.side;
            for (const char* output_edge : {"fall", "rise"}) {
                SettledEdge edge;
                edge.point = one;
                edge.output_edge = output_edge;
                std::string kind = "cell_" + edge.output_edge;
                edge.library = table_value(group, header, kind, one.slew, one.load, where);
                if (aged) {
                    EdgeDerate derate;
                    std::string key = derate_key(name, arc.related, arc.output, plan.group, edge.output_edge);
                    edge.derated = read_edge_derate(group, edge.output_edge, derate, where);
                    if (edge.derated) {
                        double fresh = table_value(*fresh_group, header, kind, one.slew, one.load, fresh_path);
                        edge.derate = predict(derate, fresh, one.slew);
                    } else if (dropped.count(key)) {
                        edge.dropped = true;
                    } else {
                        throw Error(where + ": the " + edge.output_edge + " derate of " + key + " is missing, and its check did not drop it");
                    }
                }
                planned[k].push_back(edge);
            }

            LoadsRun run;
            run.input = arc.related_index;
            run.side = arc.states[static_cast<size_t>(state)].side;
            run.slew = one.slew;
            run.loads.assign(found.outputs.size(), one.load);
            runs.push_back(run);
        }
        add_input_edge(config, paths, context);
        std::vector<Job> jobs;
        for (size_t k = 0; k < runs.size(); ++k) jobs.push_back(loads_job(context, cells[k], runs[k], settled_first_window, sweeps[k]));
        Pool pool(pool_settings(config, paths, context));
        std::vector<JobResult> results = pool.run(jobs);

        // each output edge of the case's output takes its delay from the run
        for (size_t k = 0; k < at_corner.size(); ++k) {
            std::vector<EdgeDelay> delays = read_loads_output(results[k].output, sweeps[k]);
            for (SettledEdge& edge : planned[k]) {
                int matches = 0;
                for (const EdgeDelay& delay : delays) {
                    if (delay.edge.output != edge.point.output || delay.edge.output_edge != edge.output_edge) continue;
                    edge.input_edge = delay.edge.input_edge;
                    edge.ngspice = delay.delay;
                    ++matches;
                }
                if (matches != 1) throw Error(edge.point.where + ": the run gives " + std::to_string(matches) + " " + edge.output_edge + " edges of " + edge.point.output);
                out.push_back(edge);
            }
        }
    }
    return out;
}

std::string format_settled_points(const std::vector<SettledEdge>& edges) {
    std::ostringstream out;
    out << "arc points against ngspice from the operating point (decks/loads_op.sp, maximum step " << fixed(settled_max_step * 1e12, 2)
        << " ps), bound 5% or 2 ps\n";
    out << "corner flavour cell arc state slew(ps) load(fF) input and output edge: ngspice, library (error), derates (error)\n";
    bool pass = true;
    for (const SettledEdge& edge : edges) {
        const SettledCase& one = edge.point;
        auto error = [&](double value) {
            return fixed(value * 1e12, 2) + " ps (" + fixed((value - edge.ngspice) / edge.ngspice * 100, 2) + "%, " +
                   fixed((value - edge.ngspice) * 1e12, 2) + " ps)";
        };
        out << "  " << one.corner << " " << one.flavour << " " << one.cell << " " << one.related << "->" << one.output << " " << one.side << " "
            << general(one.slew * 1e12, 6) << " " << general(one.load * 1e15, 6) << " " << one.related << " " << edge.input_edge << " " << one.output
            << " " << edge.output_edge << ": ngspice "
            << fixed(edge.ngspice * 1e12, 2) << " ps, library " << error(edge.library) << (edge.library_pass() ? "" : " MISS");
        if (edge.derated) out << ", derates " << error(edge.derate) << (edge.derate_pass() ? "" : " MISS");
        if (edge.dropped) out << ", derate dropped by its check";
        out << "\n";
        pass = pass && edge.pass();
    }
    size_t misses = static_cast<size_t>(std::count_if(edges.begin(), edges.end(), [](const SettledEdge& edge) { return !edge.pass(); }));
    out << "settled points: " << (pass && !edges.empty() ? "PASS" : "FAIL") << ", " << misses << " of " << edges.size() << " edges miss\n";
    return out.str();
}

}  // namespace epoch
