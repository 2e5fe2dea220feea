// ---------------------------------------------------------------------------
// chain_report.cpp  the verdict and the report of a timed chain, with the
// timings a user can make today from the fresh library (architecture 10.3)
// ---------------------------------------------------------------------------
#include "timing/chain_report.h"

#include <algorithm>
#include <cmath>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

const EdgeArrivals& edge_of(const std::vector<EdgeArrivals>& arrivals, const std::string& input_edge, const std::string& what) {
    for (const EdgeArrivals& one : arrivals)
        if (one.input_edge == input_edge) return one;
    throw Error("the " + what + " timing has no " + input_edge + " input");
}

std::string timed_cell(const EdgeArrivals& timed, const EdgeArrivals& spice, size_t stage) {
    double reference = spice.latest.at(stage);
    return ps(timed.latest.at(stage)) + " (" + signed_percent((timed.latest.at(stage) - reference) / reference) + ")";
}

std::string verdict(double error) {
    if (error > 0) return "pessimistic by ";
    if (error < 0) return "optimistic by ";
    return "exact, ";
}

}  // namespace

double stage_delay(const EdgeArrivals& arrivals, size_t stage) {
    if (stage >= arrivals.latest.size()) throw Error("no stage " + std::to_string(stage + 1) + " on the " + arrivals.input_edge + " path");
    return arrivals.latest[stage] - (stage == 0 ? 0.0 : arrivals.latest[stage - 1]);
}

double stage_error(const EdgeArrivals& timed, const EdgeArrivals& spice, size_t stage) {
    double reference = stage_delay(spice, stage);
    if (!(reference > 0)) throw Error("a stage delay from ngspice that is not above 0");
    return (stage_delay(timed, stage) - reference) / reference;
}

double degradation(double fresh, double aged) {
    if (!(fresh > 0)) throw Error("a fresh delay that is not above 0 has no degradation");
    return (aged - fresh) / fresh;
}

std::vector<double> ChainResult::fresh_errors() const {
    std::vector<double> out;
    for (const EdgeArrivals& one : spice)
        out.push_back(path_error(edge_of(fresh, one.input_edge, "fresh"), edge_of(fresh_spice, one.input_edge, "fresh ngspice")));
    if (out.empty()) throw Error("the chain has no transistor-level arrival");
    return out;
}

std::vector<double> ChainResult::path_errors() const {
    std::vector<double> out;
    for (const EdgeArrivals& one : spice) out.push_back(path_error(edge_of(aged, one.input_edge, "aged"), one));
    if (out.empty()) throw Error("the chain has no transistor-level arrival");
    return out;
}

double ChainResult::sdf_worst() const {
    double worst = 0;
    for (const EdgeArrivals& computed : aged) {
        const EdgeArrivals& read = edge_of(sdf, computed.input_edge, "SDF");
        if (read.latest.size() != computed.latest.size()) throw Error("the SDF timing has another number of stages");
        for (size_t k = 0; k < computed.latest.size(); ++k) {
            worst = std::max(worst, std::abs(read.latest[k] - computed.latest[k]));
            worst = std::max(worst, std::abs(read.earliest[k] - computed.earliest[k]));
        }
    }
    return worst;
}

bool ChainResult::sdf_pass() const {
    if (aged.empty()) throw Error("the chain has no OpenSTA timing");
    for (const EdgeArrivals& computed : aged) {
        const EdgeArrivals& read = edge_of(sdf, computed.input_edge, "SDF");
        if (read.latest.size() != computed.latest.size()) return false;
        for (size_t k = 0; k < computed.latest.size(); ++k) {
            if (std::abs(read.latest[k] - computed.latest[k]) > sdf_tolerance(k, sdf_digits, computed.latest[k])) return false;
            if (std::abs(read.earliest[k] - computed.earliest[k]) > sdf_tolerance(k, sdf_digits, computed.earliest[k])) return false;
        }
    }
    return true;
}

bool ChainResult::pass() const {
    std::vector<double> errors = path_errors();
    return std::all_of(errors.begin(), errors.end(), within_chain_bound) && sdf_pass();
}

std::string chain_markdown(const ChainResult& result) {
    const Chain& chain = result.chain;
    std::string out = "## " + result.flavour + " at " + result.corner + "\n\n";
    out += "| stage | cell | input | side inputs held | sense in that state |\n| --- | --- | --- | --- | --- |\n";
    for (const ChainStage& stage : chain.stages)
        out += "| " + stage.instance + " | " + stage.cell + " | " + stage.input + " | " + stage.state_label + " | " +
               (stage.inverting ? "negative_unate" : "positive_unate") + " |\n";
    out += "\nngspice simulates decks/chain.sp on ";
    for (size_t k = 0; k < result.netlists.size(); ++k) out += (k ? ", " : "") + result.netlists[k];
    out += ", with " + general(result.net_cap * 1e15, 6) + " fF on each net between stages, " + general(result.load * 1e15, 6) +
           " fF on the output and a " + general(result.slew * 1e12, 6) + " ps input edge (10% to 90%, the library's driver waveform). OpenSTA reads " + result.aged_library +
           ", the chain's Verilog, SPEF with the same " + general(result.net_cap * 1e15, 6) +
           " fF on each net between stages, and case analysis of the side inputs.\n\n";

    std::vector<double> errors = result.path_errors();
    size_t worst = worst_edge(errors);
    out += "Path delay against ngspice, bound " + fixed(chain_bound * 100, 0) + "% on each input edge: " + (result.pass() ? "pass" : "MISS") +
           ", worst " + signed_percent(errors[worst]) + " (" + result.spice[worst].input_edge + " input).\n\n";
    out += "| input | output | ngspice ps | OpenSTA latest ps | OpenSTA earliest ps | error | verdict |\n| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
    for (size_t e = 0; e < result.spice.size(); ++e) {
        const EdgeArrivals& spice = result.spice[e];
        const EdgeArrivals& aged = edge_of(result.aged, spice.input_edge, "aged");
        out += "| " + spice.input_edge + " | " + stage_edges(chain, spice.input_edge).back() + " | " + ps(spice.latest.back()) + " | " +
               ps(aged.latest.back()) + " | " + ps(aged.earliest.back()) + " | " + signed_percent(errors[e]) + " | " +
               (within_chain_bound(errors[e]) ? "pass" : "MISS") + " |\n";
    }
    out += "\nSDF: OpenSTA wrote the aged timing with " + std::to_string(result.sdf_digits) +
           " digits after the point, and a fresh OpenSTA run that read the Verilog, the library and that SDF gave every stage's arrival "
           "within " + fixed(result.sdf_worst() * 1e12, 5) + " ps of the computed one (allowed: half a unit of the last digit a stage, "
           "and single-precision rounding): " + (result.sdf_pass() ? "pass" : "MISS") + ".\n\n";

    // the fresh twin
    std::vector<double> fresh_errors = result.fresh_errors();
    out += "The same chain is also simulated on the fresh netlists (";
    for (size_t k = 0; k < result.fresh_netlists.size(); ++k) out += (k ? ", " : "") + result.fresh_netlists[k];
    out += ") at " + result.fresh_corner + ", the same process, supply and temperature, and timed in OpenSTA on " + result.fresh_library +
           " with the same SPEF. The fresh path delay and its error are reported and not gated. The degradation is (aged - fresh) / fresh "
           "of the ngspice path delays.\n\n";
    out += "| input | output | fresh ngspice ps | fresh library ps | error | aged ngspice ps | degradation |\n"
           "| --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
    for (size_t e = 0; e < result.spice.size(); ++e) {
        const EdgeArrivals& spice = result.spice[e];
        const EdgeArrivals& fresh_spice = edge_of(result.fresh_spice, spice.input_edge, "fresh ngspice");
        out += "| " + fresh_spice.input_edge + " | " + stage_edges(chain, fresh_spice.input_edge).back() + " | " + ps(fresh_spice.latest.back()) +
               " | " + ps(edge_of(result.fresh, fresh_spice.input_edge, "fresh").latest.back()) + " | " + signed_percent(fresh_errors[e]) +
               " | " + ps(spice.latest.back()) + " | " + signed_percent(degradation(fresh_spice.latest.back(), spice.latest.back())) + " |\n";
    }
    out += "\nEach stage's own delay in ngspice, fresh and aged.\n\n";
    out += "| stage | input | stage edge | fresh ps | aged ps | degradation |\n| --- | --- | --- | ---: | ---: | ---: |\n";
    for (const EdgeArrivals& spice : result.spice) {
        std::vector<std::string> edges = stage_edges(chain, spice.input_edge);
        const EdgeArrivals& fresh_spice = edge_of(result.fresh_spice, spice.input_edge, "fresh ngspice");
        for (size_t k = 0; k < chain.stages.size(); ++k) {
            double fresh_delay = stage_delay(fresh_spice, k), aged_delay = stage_delay(spice, k);
            out += "| " + chain.stages[k].instance + " " + Config::base_name(chain.stages[k].cell) + " | " + fresh_spice.input_edge + " | " +
                   edges[k] + " | " + ps(fresh_delay) + " | " + ps(aged_delay) + " | " + signed_percent(degradation(fresh_delay, aged_delay)) +
                   " |\n";
        }
    }
    out += "\n";

    out += "Arrival at each stage output, ps, and its error against ngspice. The last three columns are what a user can do today "
           "without an aged library, reported and not gated.\n\n";
    out += "| stage | input | stage edge | ngspice | aged library | fresh library | fresh, flat x" + fixed(result.flat_fit.k, 4) +
           " | fresh, per-edge single factors |\n| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |\n";
    for (const EdgeArrivals& spice : result.spice) {
        std::vector<std::string> edges = stage_edges(chain, spice.input_edge);
        for (size_t k = 0; k < chain.stages.size(); ++k) {
            out += "| " + chain.stages[k].instance + " " + Config::base_name(chain.stages[k].cell) + " | " + spice.input_edge + " | " + edges[k] +
                   " | " + ps(spice.latest[k]) + " | " + timed_cell(edge_of(result.aged, spice.input_edge, "aged"), spice, k) + " | " +
                   timed_cell(edge_of(result.fresh, spice.input_edge, "fresh"), spice, k) + " | " +
                   timed_cell(edge_of(result.flat, spice.input_edge, "flat"), spice, k) + " | " +
                   (result.per_edge.empty() ? std::string("-") : timed_cell(edge_of(result.per_edge, spice.input_edge, "per-edge"), spice, k)) +
                   " |\n";
        }
    }

    out += "\nEach stage's own delay (its arrival less the one before it) against ngspice: the aged library's, and the flat and "
           "per-edge derates' on the fresh library. Past ngspice is pessimistic for a late path, short of it optimistic.\n\n";
    out += "| stage | input | stage edge | ngspice ps | aged library ps | flat ps | flat derate | per-edge ps |\n"
           "| --- | --- | --- | ---: | ---: | ---: | --- | ---: |\n";
    for (const EdgeArrivals& spice : result.spice) {
        std::vector<std::string> edges = stage_edges(chain, spice.input_edge);
        const EdgeArrivals& aged = edge_of(result.aged, spice.input_edge, "aged");
        const EdgeArrivals& flat = edge_of(result.flat, spice.input_edge, "flat");
        for (size_t k = 0; k < chain.stages.size(); ++k) {
            double error = stage_error(flat, spice, k);
            double difference = stage_delay(flat, k) - stage_delay(spice, k);
            std::string per_edge = "-";
            if (!result.per_edge.empty()) {
                const EdgeArrivals& own = edge_of(result.per_edge, spice.input_edge, "per-edge");
                per_edge = ps(stage_delay(own, k)) + " (" + signed_percent(stage_error(own, spice, k)) + ")";
            }
            out += "| " + chain.stages[k].instance + " " + Config::base_name(chain.stages[k].cell) + " | " + spice.input_edge + " | " + edges[k] +
                   " | " + ps(stage_delay(spice, k)) + " | " + ps(stage_delay(aged, k)) + " (" + signed_percent(stage_error(aged, spice, k)) +
                   ") | " + ps(stage_delay(flat, k)) + " | " + verdict(error) + fixed(std::abs(difference) * 1e12, 2) + " ps (" +
                   signed_percent(error) + ") | " + per_edge + " |\n";
        }
    }

    out += "\nThe flat derate is the one factor k = " + fixed(result.flat_fit.k, 4) + " that best fits every aged timing group of " +
           result.aged_library + ": weighted least squares of aged = k x fresh over every grid point of its " +
           std::to_string(result.flat_fit.tables) + " cell_rise and cell_fall tables (" + std::to_string(result.flat_fit.points) +
           " points) against the same groups of " + result.fresh_library +
           ", each point weighted by 1 / max(5% of the aged delay, 2 ps), the measure of the derate fit. It is put on every instance "
           "with `set_timing_derate -late -cell_delay`.\n\n";
    if (result.derates.empty()) {
        out += "No per-edge timing: " + result.per_edge_missing + ".\n";
    } else {
        out += "Per-edge single factors, read from each stage's timing group in its tied state in the aged library, by output edge, "
               "and given to `set_timing_derate -late -cell_delay` on the instance by the input edge that makes that output edge (OpenSTA "
               "applies -rise and -fall by the arc's input edge, design review U4):\n\n";
        out += "| stage | sense | aged_cell_rise_scalar_derate | aged_cell_fall_scalar_derate | -rise | -fall |\n| --- | --- | ---: | ---: | ---: | ---: |\n";
        for (size_t k = 0; k < chain.stages.size(); ++k) {
            const StageDerate& derate = result.derates.at(k);
            out += "| " + chain.stages[k].instance + " " + Config::base_name(chain.stages[k].cell) + " | " +
                   (chain.stages[k].inverting ? "negative_unate" : "positive_unate") + " | " + fixed(derate.output_rise, 4) + " | " +
                   fixed(derate.output_fall, 4) + " | " + fixed(derate.input_rise, 4) + " | " + fixed(derate.input_fall, 4) + " |\n";
        }
    }
    return out;
}

std::string chain_report(const std::vector<ChainResult>& results, const std::string& corner, const std::string& run) {
    if (results.empty()) throw Error("no chain to report at " + corner);
    std::string out = "# Timed chain at " + corner + "\n\nGenerated by `epoch-arcs chain` (" + run +
                      "). Each chain is timed in OpenSTA (sta/chain.tcl) against its transistor-level run in ngspice (decks/chain.sp), "
                      "architecture section 10.3. The aged library's path delay is gated at " +
                      fixed(chain_bound * 100, 0) + "% of ngspice on each input edge. The three timings from the fresh library, and the "
                      "fresh chain in ngspice, are reported and not gated.\n";
    for (const ChainResult& result : results) {
        if (result.corner != corner) throw Error("a chain of " + result.corner + " in the report of " + corner);
        out += "\n" + chain_markdown(result);
    }
    return out;
}

}  // namespace epoch
