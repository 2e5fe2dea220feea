// ---------------------------------------------------------------------------
// fanout.cpp  inverter delay against fan-out, fresh and aged
// ---------------------------------------------------------------------------
#include "timing/fanout.h"

#include <algorithm>
#include <map>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/loads.h"
#include "derate/derate.h"
#include "liberty/read.h"
#include "spice/deck.h"

namespace epoch {

namespace {

std::string ff(double farads) { return fixed(farads * 1e15, 3); }

// levels at $t2 (input high) and at the end (input low again)
std::string net_checks(const std::string& net, bool high_mid, bool high_end, double vdd) {
    std::string mid = high_mid ? general(vdd, 6) : "0";
    std::string end = high_end ? general(vdd, 6) : "0";
    return "    meas tran vmid_" + net + " find v(" + net + ") at=$t2\n" +
           "    let vend_" + net + " = v(" + net + ")[length(time) - 1]\n" +
           "    if abs(vmid_" + net + " - " + mid + ") > $tol\n      let settled = 0\n    end\n" +
           "    if abs(vend_" + net + " - " + end + ") > $tol\n      let settled = 0\n    end\n";
}

std::string direction(Trend trend, const std::string& edge) {
    std::string growing = edge == "rise" ? "degradation growing" : "change rising";
    std::string shrinking = edge == "rise" ? "degradation shrinking" : "change falling";
    switch (trend) {
        case Trend::rising: return growing + " with fan-out";
        case Trend::falling: return shrinking + " with fan-out";
        case Trend::mixed: return "with no single direction";
    }
    return "";
}

std::string change_list(const std::vector<std::pair<int, double>>& changes) {
    std::string out;
    for (size_t k = 0; k < changes.size(); ++k) out += (k ? ", " : "") + signed_percent(changes[k].second);
    return out;
}

std::string fanout_list(const std::vector<std::pair<int, double>>& changes) {
    std::string out;
    for (size_t k = 0; k < changes.size(); ++k)
        out += (k == 0 ? "" : k + 1 == changes.size() ? " and " : ", ") + std::to_string(changes[k].first);
    return out;
}

std::string supply_label(double volts) { return fixed(volts, 2) + " V"; }

std::string verdict(Trend trend, const std::string& edge) { return agrees_with_paper(trend, edge) ? "agrees" : "differs"; }

std::string against_paper(Trend trend, const std::string& edge) {
    return agrees_with_paper(trend, edge) ? "agrees with the paper" : "differs from the paper";
}

}  // namespace

Job fanout_job(const DeckContext& context, const CellContext& cell, const FanoutDeck& deck, LoadsSweep& sweep) {
    const Discovery& found = cell.found;
    if (found.inputs.size() != 1 || found.outputs.size() != 1) throw Error(found.cell + ": a fan-out deck needs a cell of one input and one output");
    if (deck.fanout < 1) throw Error(found.cell + ": a fan-out of " + std::to_string(deck.fanout) + " drives nothing");
    if (!(deck.slew > 0) || !(deck.window > 0)) throw Error(found.cell + ": the slew and the first window must be above 0");
    // output level with the input low and high
    bool output_at_low = found.truth.at(0).at(0), output_at_high = found.truth.at(0).at(1);
    if (output_at_low == output_at_high) throw Error(found.cell + ": the input does not move the output");

    std::string input = lower(found.inputs.front()), output = lower(found.outputs.front());
    std::string loads, checks = net_checks(output, output_at_high, output_at_low, context.vdd);
    for (int k = 1; k <= deck.fanout; ++k) {
        std::string net = output + "_load" + std::to_string(k);
        loads += single_pin_instance(context, "xload" + std::to_string(k), cell, output, net);
        checks += net_checks(net, found.truth[0][output_at_high ? 1 : 0], found.truth[0][output_at_low ? 1 : 0], context.vdd);
    }

    std::vector<EdgeExpected> edges = loads_edges(found, 0, 0);
    std::string measures;
    for (size_t k = 0; k < edges.size(); ++k) {
        std::string name = "d" + std::to_string(k);
        measures += delay_measure(context, name, input, edges[k].input_edge, lower(edges[k].output), edges[k].output_edge) + "\n";
        measures += "echo \"@delay " + edges[k].output + " " + edges[k].input_edge + " " + edges[k].output_edge + " $&" + name + "\"\n";
    }

    std::map<std::string, std::string> values = run_values(context);
    values.insert({
        {"netlist", cell.netlist},
        {"input", input},
        {"driver", single_pin_instance(context, "xdriver", cell, input, output)},
        {"loads", loads},
        {"ramp", general(deck.slew * ramp_per_slew(context), 10)},
        {"input_pwl", input_pwl(context, false)},
        {"window", general(deck.window, 10)},
        {"level_checks", checks},
        {"measures", measures},
    });
    std::string label = found.cell + " driving " + std::to_string(deck.fanout) + " of its own " + found.inputs.front() + " inputs, input slew " +
                        general(deck.slew * 1e12, 6) + " ps at " + context.corner;
    Job job = delay_job(label, fill_template(load_template(context.decks_folder, "fanout.sp"), values, context.decks_folder + "/fanout.sp"), edges,
                        sweep);
    job.section = context.section;
    return job;
}

EdgePair driver_delays(const std::vector<EdgeDelay>& delays, const std::string& output, const std::string& label) {
    EdgePair out;
    bool rise = false, fall = false;
    for (const EdgeDelay& delay : delays) {
        if (delay.edge.output != output) continue;
        bool rising = delay.edge.output_edge == "rise";
        if (!rising && delay.edge.output_edge != "fall") throw Error(label + ": an output edge is rise or fall, not " + delay.edge.output_edge);
        bool& seen = rising ? rise : fall;
        if (seen) throw Error(label + ": " + output + " " + delay.edge.output_edge + " given twice");
        if (!(delay.delay > 0)) throw Error(label + ": " + output + " " + delay.edge.output_edge + " delay is not above 0");
        seen = true;
        (rising ? out.rise : out.fall) = delay.delay;
    }
    if (!rise || !fall) throw Error(label + ": no " + output + " " + (rise ? "fall" : "rise") + " delay");
    return out;
}

double pin_capacitance(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& pin,
                       const std::string& edge, const std::string& where) {
    if (!is_edge(edge)) throw Error("an edge is rise or fall, not " + edge);
    const LibertyGroup* found_cell = library.child("cell", cell);
    if (!found_cell) throw Error(where + ": no cell " + cell);
    const LibertyGroup* found_pin = found_cell->child("pin", pin);
    if (!found_pin) throw Error(where + ": " + cell + " has no pin " + pin);
    std::string name = edge + "_capacitance";
    std::string at = where + ": " + cell + "/" + pin + " " + name;
    const std::string* text = nullptr;
    for (const auto& [key, value] : found_pin->simple) {
        if (key != name) continue;
        if (text) throw Error(at + " is given twice");
        text = &value;
    }
    if (!text) throw Error(at + " is missing");
    double value = 0;
    if (!parse_number(trim(*text), value)) throw Error(at + " '" + *text + "' is not a number");
    if (!(value > 0)) throw Error(at + " " + *text + " is not above 0");
    return value * header.capacitance_scale;
}

EdgePair fanout_load(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& pin, int fanout,
                     const std::string& where) {
    if (fanout < 1) throw Error(where + ": a fan-out of " + std::to_string(fanout) + " drives nothing");
    return {fanout * pin_capacitance(library, header, cell, pin, "rise", where), fanout * pin_capacitance(library, header, cell, pin, "fall", where)};
}

EdgePair library_delays(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& related,
                        const std::string& output, double slew, const EdgePair& load, const std::string& where) {
    const LibertyGroup& timing = timing_of(library, cell, related, output, "", where);
    std::string at = where + ": " + cell + " " + related + "->" + output;
    // two INVx8 pins (5.4 fF) lie under INVx8's first load of 5.76 fF, where
    // OpenSTA too reads along the first interval
    return {table_value_extrapolated(timing, header, "cell_rise", slew, load.rise, at),
            table_value_extrapolated(timing, header, "cell_fall", slew, load.fall, at)};
}

double aged_change(double fresh, double aged) {
    if (!(fresh > 0) || !(aged > 0)) throw Error("a fresh or aged delay that is not above 0");
    return (aged - fresh) / fresh;
}

Trend trend_of(std::vector<std::pair<int, double>> changes, double resolution) {
    if (changes.size() < 2) throw Error("a trend needs at least two fan-outs");
    if (!(resolution >= 0)) throw Error("a trend's resolution must not be below 0");
    std::sort(changes.begin(), changes.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
    bool rising = true, falling = true;
    for (size_t k = 1; k < changes.size(); ++k) {
        if (changes[k].first == changes[k - 1].first) throw Error("fan-out " + std::to_string(changes[k].first) + " is given twice");
        double step = changes[k].second - changes[k - 1].second;
        rising = rising && step > resolution;
        falling = falling && step < -resolution;
    }
    return rising ? Trend::rising : falling ? Trend::falling : Trend::mixed;
}

std::string trend_name(Trend trend) {
    switch (trend) {
        case Trend::rising: return "rising";
        case Trend::falling: return "falling";
        case Trend::mixed: return "mixed";
    }
    return "";
}

const std::vector<PaperPoint>& paper_points() {
    static const std::vector<PaperPoint> points = {
        {2, 0.0259, -0.0385},
        {4, 0.0346, -0.0336},
        {8, 0.0485, -0.0281},
    };
    return points;
}

Trend paper_trend(const std::string& edge) {
    if (!is_edge(edge)) throw Error("an edge is rise or fall, not " + edge);
    std::vector<std::pair<int, double>> changes;
    for (const PaperPoint& point : paper_points()) changes.emplace_back(point.fanout, edge == "rise" ? point.rise : point.fall);
    return trend_of(changes);
}

bool agrees_with_paper(Trend trend, const std::string& edge) { return trend == paper_trend(edge); }

std::vector<std::pair<int, double>> FanoutResult::changes(const std::string& edge, bool library) const {
    if (!is_edge(edge)) throw Error("an edge is rise or fall, not " + edge);
    std::vector<std::pair<int, double>> out;
    for (const FanoutPoint& point : points) {
        const EdgePair& fresh = library ? point.fresh_library : point.fresh_spice;
        const EdgePair& aged = library ? point.aged_library : point.aged_spice;
        out.emplace_back(point.fanout, edge == "rise" ? aged_change(fresh.rise, aged.rise) : aged_change(fresh.fall, aged.fall));
    }
    return out;
}

std::string fanout_summary(const FanoutResult& result) {
    std::string out = "fanout " + result.flavour + " at " + supply_label(result.supply) + ":";
    for (const std::string edge : {"rise", "fall"}) {
        std::vector<std::pair<int, double>> changes = result.changes(edge, false);
        Trend trend = trend_of(changes);
        out += (edge == "rise" ? " " : "; ") + edge + " " + change_list(changes) + " at fan-out " + fanout_list(changes) + ", " + trend_name(trend) +
               " (" + against_paper(trend, edge) + ")";
    }
    return out;
}

std::string fanout_report(const std::vector<FanoutResult>& results, const std::string& run) {
    if (results.empty()) throw Error("no fan-out run to report");
    const FanoutResult& first = results.front();
    std::string out = "# Fan-out trend\n\nGenerated by `epoch-arcs fanout` (" + run + ").\n\n";
    out += Config::base_name(first.cell) + " drives " + fanout_list(first.changes("rise", false)) +
           " instances of itself in turn, their inputs on its output and their outputs free (decks/fanout.sp). "
           "Driver and loads are all fresh, on the prepared kit netlist at the fresh corner, or all aged, on the aged netlist at the aged "
           "corner. The driver's input is the library's input edge (its driver waveform) at " +
           general(first.slew * 1e12, 6) +
           " ps from 10% to 90%, and its rise and fall delays are taken between the library's delay thresholds. A change is "
           "(aged - fresh) / fresh of the delay of one output edge.\n\n";
    out += "The same delays are read from the written fresh and aged libraries by bilinear lookup, read on along the first or last interval where a load lies off the index as OpenSTA reads it, of the " + first.input + " to " + first.output +
           " cell_rise and cell_fall tables at " + general(first.slew * 1e12, 6) +
           " ps. The load of a fan-out is the number of loads times the " + first.input +
           " pin's rise_capacitance for the rising output and its fall_capacitance for the falling output, each library its own, because "
           "the loads' inputs move with the driver's output and OpenSTA sums those attributes over a net's load pins for that edge.\n\n";

    out += "The routing-structure paper (\"NBTI-Induced Delay Degradation Analysis of FPGA Routing Structures\", section 3.4) gives these "
           "changes after ten years at 100 C for a routing switch with level restorers, not an inverter, driving 2, 4 or 8 inverters:\n\n";
    out += "| fan-out | rise | fall |\n| ---: | ---: | ---: |\n";
    for (const PaperPoint& point : paper_points())
        out += "| " + std::to_string(point.fanout) + " | " + signed_percent(point.rise) + " | " + signed_percent(point.fall) + " |\n";
    out += "\nIts rise degradation grows with fan-out and its fall change rises with fan-out. The direction of each trend below is "
           "compared with those, and none is gated. A trend is rising or falling only where every step between fan-outs exceeds " +
           fixed(trend_resolution * 100, 2) + "% of change, and mixed otherwise.\n\n";

    out += "| flavour | supply | rise change, ngspice | rise trend | fall change, ngspice | fall trend | rise trend, libraries | fall trend, libraries |\n"
           "| --- | --- | --- | --- | --- | --- | --- | --- |\n";
    for (const FanoutResult& result : results) {
        out += "| " + result.flavour + " | " + supply_label(result.supply);
        for (const std::string edge : {"rise", "fall"}) {
            std::vector<std::pair<int, double>> changes = result.changes(edge, false);
            Trend trend = trend_of(changes);
            out += " | " + change_list(changes) + " | " + trend_name(trend) + ", " + verdict(trend, edge);
        }
        for (const std::string edge : {"rise", "fall"}) {
            Trend trend = trend_of(result.changes(edge, true));
            out += " | " + trend_name(trend) + ", " + verdict(trend, edge);
        }
        out += " |\n";
    }

    for (const FanoutResult& result : results) {
        out += "\n## " + result.flavour + " at " + supply_label(result.supply) + " (" + result.fresh_corner + ", " + result.aged_corner + ")\n\n";
        out += "ngspice simulates " + result.fresh_netlist + " and " + result.aged_netlist + ". The libraries are " + result.fresh_library +
               " and " + result.aged_library + ".\n\n";
        out += "| fan-out | output edge | load fF, fresh | load fF, aged | ngspice fresh ps | ngspice aged ps | ngspice change | library fresh ps "
               "| library aged ps | library change |\n"
               "| ---: | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
        for (const std::string edge : {"rise", "fall"}) {
            bool rising = edge == "rise";
            for (const FanoutPoint& point : result.points) {
                auto pick = [&](const EdgePair& pair) { return rising ? pair.rise : pair.fall; };
                out += "| " + std::to_string(point.fanout) + " | " + edge + " | " + ff(pick(point.fresh_load)) + " | " + ff(pick(point.aged_load)) +
                       " | " + ps(pick(point.fresh_spice)) + " | " + ps(pick(point.aged_spice)) + " | " +
                       signed_percent(aged_change(pick(point.fresh_spice), pick(point.aged_spice))) + " | " + ps(pick(point.fresh_library)) +
                       " | " + ps(pick(point.aged_library)) + " | " +
                       signed_percent(aged_change(pick(point.fresh_library), pick(point.aged_library))) + " |\n";
            }
        }
        out += "\n";
        for (const std::string edge : {"rise", "fall"}) {
            std::vector<std::pair<int, double>> changes = result.changes(edge, false), library = result.changes(edge, true);
            Trend trend = trend_of(changes), library_trend = trend_of(library);
            out += std::string(edge == "rise" ? "Rise" : "Fall") + ": " + change_list(changes) + " at fan-out " + fanout_list(changes) + " in ngspice, " +
                   direction(trend, edge) + ", which " + against_paper(trend, edge) + ". The libraries give " + change_list(library) +
                   ", " + direction(library_trend, edge) + ".\n";
            if (edge == "rise") out += "\n";
        }
    }
    return out;
}

}  // namespace epoch
