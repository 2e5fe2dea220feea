// ---------------------------------------------------------------------------
// unequal_loads.cpp  a cell whose output drives a stage inside it, timed in
// OpenSTA at unequal output loads against ngspice (architecture 4, 10.2)
// ---------------------------------------------------------------------------
#include "timing/unequal_loads.h"

#include <algorithm>
#include <cmath>

#include "base/error.h"
#include "base/text.h"
#include "timing/opensta.h"

namespace epoch {

namespace {

std::string loads_text(const Discovery& found, const std::vector<double>& loads) {
    std::string text;
    for (size_t o = 0; o < found.outputs.size(); ++o)
        text += (text.empty() ? "" : ", ") + found.outputs[o] + " " + general(loads[o] * 1e15, 6) + " fF";
    return text;
}

std::string edges_text(const EdgeExpected& edge) { return edge.input_edge + "/" + edge.output_edge; }

std::string netlist_text(const UnequalReport& report) {
    if (report.netlist.empty()) throw Error(report.cell + " at " + report.corner + ": the report names no simulated netlist");
    return std::string(report.aged ? "the aged netlist " : "the prepared kit netlist ") + report.netlist;
}

}  // namespace

double case_error(const UnequalCase& one) {
    if (!(one.ngspice > 0)) throw Error("a case with an ngspice delay that is not above 0");
    double late = (one.latest - one.ngspice) / one.ngspice;
    double early = (one.earliest - one.ngspice) / one.ngspice;
    return std::abs(early) > std::abs(late) ? early : late;
}

bool within_timed_path(const UnequalCase& one) { return std::abs(case_error(one)) <= timed_path_bound; }

bool within_equal_load(const UnequalCase& one) {
    if (!(one.ngspice > 0)) throw Error("a case with an ngspice delay that is not above 0");
    double allowed = std::max(equal_load_share * one.ngspice, equal_load_floor);
    return std::abs(one.latest - one.ngspice) <= allowed && std::abs(one.earliest - one.ngspice) <= allowed;
}

const UnequalCase& worst_case(const std::vector<UnequalCase>& cases) {
    if (cases.empty()) throw Error("no case to pick the worst of");
    const UnequalCase* worst = &cases.front();
    for (const UnequalCase& one : cases)
        if (std::abs(case_error(one)) > std::abs(case_error(*worst))) worst = &one;
    return *worst;
}

std::vector<PlannedRun> plan_unequal_loads(const Discovery& found, double heavy, double light, double slew) {
    if (!(light > 0) || !(heavy > light) || !(slew > 0)) throw Error(found.cell + ": the loads and slew of the unequal-load check are not usable");
    std::vector<PlannedRun> plan;
    std::vector<PlannedRun> equal;

    // The outputs that drive a gate inside the cell are the cases. Where
    // none does (sky130's fa_1, whose COUT and SUM each have an inverter of
    // their own), every output is one, which shows whether the other
    // output's load reaches its timing at all.
    std::vector<bool> staged(found.outputs.size(), false);
    for (size_t o = 0; o < found.outputs.size(); ++o)
        for (const PmosStress& device : found.pmos) staged[o] = staged[o] || lower(device.gate_net) == lower(found.outputs[o]);
    if (found.outputs.size() > 1 && std::none_of(staged.begin(), staged.end(), [](bool drives) { return drives; }))
        staged.assign(found.outputs.size(), true);
    for (size_t o = 0; o < found.outputs.size(); ++o) {
        if (!staged[o]) continue;
        for (const Arc& arc : found.arcs) {
            if (arc.output_index != static_cast<int>(o)) continue;
            for (const ArcState& state : arc.states) {
                for (bool stage_heavy : {true, false}) {
                    PlannedRun planned;
                    planned.run.input = arc.related_index;
                    planned.run.side = state.side;
                    planned.run.slew = slew;
                    for (size_t k = 0; k < found.outputs.size(); ++k)
                        planned.run.loads.push_back((k == o) == stage_heavy ? heavy : light);
                    plan.push_back(planned);
                }
                if (equal.empty()) {
                    for (double load : {light, heavy}) {
                        PlannedRun planned;
                        planned.run.input = arc.related_index;
                        planned.run.side = state.side;
                        planned.run.slew = slew;
                        planned.run.loads.assign(found.outputs.size(), load);
                        planned.equal = true;
                        equal.push_back(planned);
                    }
                }
            }
        }
    }
    if (plan.empty()) throw Error(found.cell + ": one output, so there is no unequal-load case");
    plan.insert(plan.end(), equal.begin(), equal.end());
    return plan;
}

bool UnequalReport::unequal_pass() const {
    if (unequal.empty()) throw Error(cell + ": no unequal-load case was run");
    return std::all_of(unequal.begin(), unequal.end(), within_timed_path);
}

bool UnequalReport::equal_pass() const {
    if (equal.empty()) throw Error(cell + ": no equal-load case was run");
    return std::all_of(equal.begin(), equal.end(), within_equal_load);
}

UnequalReport check_unequal_loads(const DeckContext& context, const CellContext& cell, Pool& pool, const std::string& library,
                                  const std::vector<PlannedRun>& plan, double first_window, const std::string& script,
                                  const std::string& folder) {
    const Discovery& found = cell.found;
    std::vector<Job> jobs;
    std::vector<LoadsSweep> sweeps(plan.size());
    for (size_t k = 0; k < plan.size(); ++k) jobs.push_back(loads_job(context, cell, plan[k].run, first_window, sweeps[k]));
    std::vector<JobResult> results = pool.run(jobs);

    std::string verilog = folder + "/one_cell.v";
    write_file_atomic(verilog, one_cell_verilog(found, "one_cell"));

    UnequalReport report;
    report.cell = found.cell;
    report.corner = context.corner;
    report.library = library;
    report.deck = context.edges_from_operating_point ? "decks/loads_op.sp" : "decks/loads.sp";
    for (size_t k = 0; k < plan.size(); ++k) {
        const LoadsRun& run = plan[k].run;
        std::vector<EdgeDelay> delays = read_loads_output(results[k].output, sweeps[k]);

        StaCase sta_case;
        sta_case.label = "OpenSTA: " + sweeps[k].label;
        sta_case.liberty = library;
        sta_case.verilog = verilog;
        sta_case.top = "one_cell";
        sta_case.input = found.inputs.at(static_cast<size_t>(run.input));
        sta_case.slew = run.slew;
        for (size_t o = 0; o < found.outputs.size(); ++o) sta_case.loads.emplace_back(found.outputs[o], run.loads[o]);
        for (size_t i = 0; i < found.inputs.size(); ++i)
            if (static_cast<int>(i) != run.input) sta_case.held.emplace_back(found.inputs[i], static_cast<int>(run.side >> i & 1u));
        sta_case.edges = sweeps[k].edges;
        std::vector<StaArrival> arrivals = run_sta(sta_case, script, folder + "/case-" + std::to_string(k + 1));

        for (size_t e = 0; e < delays.size(); ++e) {
            UnequalCase one;
            one.input = sta_case.input;
            one.side = side_label(found, run.input, run.side);
            one.loads = loads_text(found, run.loads);
            one.edge = delays[e].edge;
            one.ngspice = delays[e].delay;
            one.latest = arrivals.at(e).latest;
            one.earliest = arrivals.at(e).earliest;
            (plan[k].equal ? report.equal : report.unequal).push_back(one);
        }
    }
    return report;
}

std::string format_unequal_loads(const UnequalReport& report) {
    std::string out =
        report.cell + " at " + report.corner + ", ngspice on " + netlist_text(report) + ", OpenSTA with " + report.library + "\n";
    // the loads column takes the longest text, at least 26 wide
    size_t loads_width = 26;
    for (const std::vector<UnequalCase>* cases : {&report.unequal, &report.equal})
        for (const UnequalCase& one : *cases) loads_width = std::max(loads_width, one.loads.size() + 2);
    auto table = [&](const std::vector<UnequalCase>& cases, bool equal) {
        out += "  " + padded("input", 6) + padded("side", 10) + padded("loads", loads_width) + padded("output", 7) + padded("in/out", 10) +
               padded("ngspice ps", 12) + padded("latest ps", 11) + padded("earliest ps", 13) + padded("error", 9) + "verdict\n";
        for (const UnequalCase& one : cases) {
            bool pass = equal ? within_equal_load(one) : within_timed_path(one);
            out += "  " + padded(one.input, 6) + padded(one.side, 10) + padded(one.loads, loads_width) + padded(one.edge.output, 7) +
                   padded(edges_text(one.edge), 10) + padded(ps(one.ngspice), 12) + padded(ps(one.latest), 11) + padded(ps(one.earliest), 13) +
                   padded(signed_percent(case_error(one)), 9) + (pass ? "pass" : "MISS") + "\n";
        }
    };
    out += "unequal loads, bound " + fixed(timed_path_bound * 100, 0) + "% of ngspice:\n";
    table(report.unequal, false);
    const UnequalCase& worst = worst_case(report.unequal);
    size_t misses = static_cast<size_t>(std::count_if(report.unequal.begin(), report.unequal.end(), [](const UnequalCase& one) {
        return !within_timed_path(one);
    }));
    out += "equal loads, the second simulation, bound " + fixed(equal_load_share * 100, 0) + "% or " + fixed(equal_load_floor * 1e12, 0) +
           " ps:\n";
    table(report.equal, true);
    out += "unequal loads: " + std::string(report.unequal_pass() ? "PASS" : "MISS") + ", " + std::to_string(misses) + " of " +
           std::to_string(report.unequal.size()) + " cases past " + fixed(timed_path_bound * 100, 0) + "%; worst " + signed_percent(case_error(worst)) +
           ", " + worst.input + " " + worst.edge.input_edge + " with " + worst.side + ", " + worst.loads + ", " + worst.edge.output + " " +
           worst.edge.output_edge + ": ngspice " + ps(worst.ngspice) + " ps, OpenSTA " + ps(worst.latest) + " ps latest, " + ps(worst.earliest) +
           " ps earliest\n";
    out += "equal loads: " + std::string(report.equal_pass() ? "PASS" : "MISS") + "\n";
    return out;
}

std::string unequal_loads_markdown(const std::vector<UnequalReport>& reports, const std::string& run) {
    if (reports.empty()) throw Error("no unequal-load report to write");
    std::string out = "# Unequal output loads\n\n";
    for (const UnequalReport& report : reports)
        if (report.deck != reports.front().deck) throw Error("unequal-load reports of two deck templates in one file");
    out += "Generated by `epoch-arcs unequal-loads` (" + run + "). Each case: the cell at transistor level in ngspice "
           "(" + reports.front().deck + ") against OpenSTA's latest and earliest arrival (sta/arrivals.tcl) with the library named below; "
           "the error is that of the arrival further from ngspice.\n";
    for (const UnequalReport& report : reports) {
        out += "\n## " + report.cell + " at " + report.corner + "\n\n";
        std::string sources = report.aged ? ", in which each PMOS carries a gate-series source of its ten-year threshold shift" : "";
        out += "ngspice simulates " + netlist_text(report) + sources + ", and OpenSTA reads " + report.library + ".\n\n";
        const UnequalCase& worst = worst_case(report.unequal);
        out += "Unequal loads: " + std::string(report.unequal_pass() ? "pass" : "miss") + " (bound " + fixed(timed_path_bound * 100, 0) +
               "%), worst " + signed_percent(case_error(worst)) + " (" + worst.input + " " + worst.edge.input_edge + ", " + worst.side + ", " +
               worst.loads + ", " + worst.edge.output + " " + worst.edge.output_edge + "). Equal loads: " +
               (report.equal_pass() ? "pass" : "miss") + " (bound " + fixed(equal_load_share * 100, 0) + "% or " +
               fixed(equal_load_floor * 1e12, 0) + " ps).\n\n";
        out += "| loads | input | side | output | in/out | ngspice ps | OpenSTA latest ps | OpenSTA earliest ps | error |\n";
        out += "| --- | --- | --- | --- | --- | ---: | ---: | ---: | ---: |\n";
        for (const auto* cases : {&report.unequal, &report.equal})
            for (const UnequalCase& one : *cases)
                out += "| " + one.loads + (cases == &report.equal ? " (equal)" : "") + " | " + one.input + " | " + one.side + " | " +
                       one.edge.output + " | " + edges_text(one.edge) + " | " + ps(one.ngspice) + " | " + ps(one.latest) + " | " +
                       ps(one.earliest) + " | " + signed_percent(case_error(one)) + " |\n";
    }
    return out;
}

}  // namespace epoch
