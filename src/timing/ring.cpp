// ---------------------------------------------------------------------------
// ring.cpp  five-stage ring oscillators, fresh and aged
// ---------------------------------------------------------------------------
#include "timing/ring.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "derate/derate.h"
#include "liberty/read.h"
#include "spice/deck.h"
#include "spice/measure.h"

namespace epoch {

namespace {

std::string ghz(double hertz) { return fixed(hertz * 1e-9, 3); }

std::string percent(double share) { return fixed(share * 100, 2) + "%"; }

std::string supply_label(double volts) { return fixed(volts, 2) + " V"; }

std::string age_label(double seconds, double lifetime) {
    if (std::abs(seconds - lifetime) <= 1e-9 * lifetime) return "ten years";
    std::string text = general(seconds, 3);
    for (const char* exponent : {"e+0", "e+"}) {
        size_t at = text.find(exponent);
        if (at != std::string::npos) text.replace(at, std::string(exponent).size(), "e");
    }
    return text + " s";
}


std::string process_label(const std::string& process) { return upper(process); }

int input_index(const Discovery& found, const std::string& pin) {
    for (size_t k = 0; k < found.inputs.size(); ++k)
        if (found.inputs[k] == pin) return static_cast<int>(k);
    return -1;
}

// the input vector of the tied pins, the ring input low
std::uint32_t tied_vector(const Discovery& found, const RingCell& ring) {
    std::uint32_t vector = 0;
    for (const auto& [pin, high] : ring.tied)
        if (high) vector |= std::uint32_t{1} << input_index(found, pin);
    return vector;
}

// a figure of a deck line, which must parse
double deck_figure(const std::string& text, const std::string& line, const std::string& label) {
    double value = 0;
    if (!parse_number(text, value) && !parse_spice_number(text, value)) throw Error(label + ": garbled line '" + line + "'");
    return value;
}

std::string paper_cell(const PaperRing* paper, double value, const std::string& unit) {
    if (!paper) return "";
    return " (" + fixed(value, 2) + unit + ")";
}

}  // namespace

std::string RingCell::label() const {
    std::string out = cell;
    for (const auto& [pin, high] : tied) out += " " + pin + "=" + (high ? "1" : "0");
    return out;
}

std::string ring_input(const Discovery& found, const RingCell& ring) {
    for (const auto& [pin, high] : ring.tied)
        if (input_index(found, pin) < 0) throw Error(found.cell + ": a ring ties pin " + pin + ", which is not an input of the cell");
    std::vector<std::string> free;
    for (const std::string& pin : found.inputs)
        if (!ring.tied.count(pin)) free.push_back(pin);
    if (free.size() != 1)
        throw Error(found.cell + ": a ring stage needs exactly one input left free, not " + std::to_string(free.size()));
    return free.front();
}

std::vector<double> ring_probabilities(const Discovery& found, const RingCell& ring) {
    ring_input(found, ring);
    std::vector<double> out;
    for (const std::string& pin : found.inputs) {
        auto tied = ring.tied.find(pin);
        out.push_back(tied == ring.tied.end() ? 0.5 : tied->second ? 1.0 : 0.0);
    }
    return out;
}

void check_ring_stage(const Discovery& found, const RingCell& ring) {
    int free = input_index(found, ring_input(found, ring));
    if (found.outputs.size() != 1) throw Error(found.cell + ": a ring stage needs one output");
    std::uint32_t low = tied_vector(found, ring), high = low | (std::uint32_t{1} << free);
    if (!found.truth[0][low] || found.truth[0][high])
        throw Error(found.cell + ": with " + ring.label() + " the output does not invert " + found.inputs[static_cast<size_t>(free)] +
                    ", so the ring would not oscillate");
}

std::vector<PmosAgeing> ring_ageing(const Discovery& found, const std::string& netlist, const RingCell& ring, const NbtiModel& model,
                                    double age, const std::map<std::string, double>& thresholds) {
    std::vector<PmosAgeing> out = pmos_ageing(found, netlist, ring_probabilities(found, ring), model, thresholds);
    for (PmosAgeing& device : out) device.shift = model.shift_at(device.duty, age) * device.vth0;
    return out;
}

Job ring_job(const DeckContext& context, const CellContext& cell, const RingCell& ring, const RingDeck& deck, const std::string& label) {
    const Discovery& found = cell.found;
    check_ring_stage(found, ring);
    if (deck.stages < 3 || deck.stages % 2 == 0) throw Error(label + ": a ring needs an odd number of stages, three or more");
    if (deck.skipped < 0 || deck.measured < 1 || deck.tries < 1) throw Error(label + ": the cycles to skip, measure and the tries are unusable");
    if (!(deck.wire >= 0) || !(deck.window > 0)) throw Error(label + ": the wire and the first window must not be below 0");
    std::string input = ring_input(found, ring);
    std::string output = found.outputs.front();

    // stages, each on its own ring nets
    std::string stages, wires;
    for (int k = 0; k < deck.stages; ++k) {
        std::string in = "ring" + std::to_string(k), out = "ring" + std::to_string((k + 1) % deck.stages);
        std::string nodes;
        for (const std::string& port : cell.ports) {
            std::string pin = lower(port);
            if (pin == "vdd") nodes += " vdd";
            else if (pin == "vss") nodes += " vss";
            else if (pin == lower(input)) nodes += " " + in;
            else if (pin == lower(output)) nodes += " " + out;
            else {
                auto tied = std::find_if(ring.tied.begin(), ring.tied.end(), [&](const auto& entry) { return lower(entry.first) == pin; });
                if (tied == ring.tied.end()) throw Error(found.cell + ": port " + port + " of the subcircuit is not a pin of the ring stage");
                nodes += tied->second ? " vdd" : " vss";
            }
        }
        stages += "xstage" + std::to_string(k) + nodes + " " + found.cell + "\n";
        wires += "cwire" + std::to_string(k) + " " + in + " 0 " + general(deck.wire, 10) + "\n";
    }

    std::string measures;
    int first = deck.skipped + 1, last = deck.skipped + deck.measured + 1;
    for (int k = first; k <= last; ++k) {
        std::string name = "rise" + std::to_string(k);
        measures += "meas tran " + name + " when v(ring0)=" + general(context.vdd / 2, 10) + " rise=" + std::to_string(k) + "\n";
        measures += "echo \"@rise " + std::to_string(k) + " $&" + name + "\"\n";
    }
    std::string span = " from=$&rise" + std::to_string(first) + " to=$&rise" + std::to_string(last);
    measures += "meas tran swing_low min v(ring0)" + span + "\n";
    measures += "meas tran swing_high max v(ring0)" + span + "\n";
    measures += "echo \"@swing $&swing_low $&swing_high\"";

    std::map<std::string, std::string> values = run_values(context);
    values["tries"] = std::to_string(deck.tries);
    values.insert({
        {"netlist", cell.netlist},
        {"stages", stages},
        {"wires", wires},
        {"start", "ring0"},
        {"window", general(deck.window, 10)},
        {"crossings", std::to_string(last)},
        {"skipped", std::to_string(deck.skipped)},
        {"measures", measures},
    });
    Job job;
    job.name = label;
    job.deck = fill_template(load_template(context.decks_folder, "ring.sp"), values, context.decks_folder + "/ring.sp");
    job.section = context.section;
    job.points = 1;
    double vdd = context.vdd;
    job.check = [label, deck, vdd](const std::string& text) { read_ring_output(text, label, deck, vdd); };
    return job;
}

RingReading read_ring_output(const std::string& output, const std::string& label, const RingDeck& deck, double vdd) {
    RingReading reading;
    std::map<int, double> rises;
    bool swing = false, done = false;
    std::vector<std::string> pending;
    for (const std::string& raw : split(output, '\n')) {
        std::string line = trim(raw);
        std::vector<std::string> words = split_words(line);
        if (words.empty()) continue;
        if (transient_op_fallback(line))
            throw Error(label + ": ngspice found no operating point directly and fell back to a transient operating point ('" + line + "')");
        if (words[0] == "@stalled") throw Error(label + ": the ring does not oscillate ('" + line + "')");
        if (words[0] == "@aborted") throw Error(label + ": the transient stopped early, also with the looser options ('" + line + "')");
        if (words[0] == "@run") {
            if (words.size() != 3) throw Error(label + ": garbled line '" + line + "'");
            if (!pending.empty()) throw Error(label + ": ngspice: " + pending.front());
            reading.tries = static_cast<int>(deck_figure(words[1], line, label));
            continue;
        }
        if (words[0] == "@retry") {
            if (words.size() != 3) throw Error(label + ": garbled line '" + line + "'");
            // a stopped transient is forgiven once, and nothing else
            for (const std::string& error : pending) {
                std::string low = lower(error);
                if (low.find("timestep too small") == std::string::npos && low.find("simulation(s) aborted") == std::string::npos)
                    throw Error(label + ": ngspice: " + error);
            }
            pending.clear();
            continue;
        }
        if (words[0] == "@rise") {
            if (!pending.empty()) throw Error(label + ": ngspice: " + pending.front());
            if (words.size() != 3) throw Error(label + ": garbled line '" + line + "'");
            double index = deck_figure(words[1], line, label);
            int cycle = static_cast<int>(index);
            if (cycle != index || cycle <= deck.skipped || cycle > deck.skipped + deck.measured + 1)
                throw Error(label + ": crossing " + words[1] + " is not one the deck measures");
            if (!rises.emplace(cycle, deck_figure(words[2], line, label)).second) throw Error(label + ": crossing " + words[1] + " is given twice");
            continue;
        }
        if (words[0] == "@swing") {
            if (!pending.empty()) throw Error(label + ": ngspice: " + pending.front());
            if (words.size() != 3 || swing) throw Error(label + ": garbled line '" + line + "'");
            reading.low = deck_figure(words[1], line, label);
            reading.high = deck_figure(words[2], line, label);
            swing = true;
            continue;
        }
        if (words[0] == "@done") {
            if (!pending.empty()) throw Error(label + ": ngspice: " + pending.front());
            done = true;
            continue;
        }
        if (starts_with(words[0], "@")) throw Error(label + ": unparsed line '" + line + "'");
        for (const std::string& error : error_lines(line)) pending.push_back(error);
    }
    if (!pending.empty()) throw Error(label + ": ngspice: " + pending.front());
    if (!done) throw Error(label + ": the deck did not finish (no @done line)");

    int first = deck.skipped + 1, last = deck.skipped + deck.measured + 1;
    for (int k = first; k <= last; ++k) {
        auto found = rises.find(k);
        if (found == rises.end()) throw Error(label + ": no crossing " + std::to_string(k));
        if (!reading.rises.empty() && !(found->second > reading.rises.back()))
            throw Error(label + ": crossing " + std::to_string(k) + " does not come after the one before");
        reading.rises.push_back(found->second);
    }
    if (!swing) throw Error(label + ": no @swing line");
    if (reading.low > 0.1 * vdd || reading.high < 0.9 * vdd)
        throw Error(label + ": the ring swings from " + fixed(reading.low, 4) + " to " + fixed(reading.high, 4) + " V, not within 10% of each rail");
    reading.period = (reading.rises.back() - reading.rises.front()) / deck.measured;
    return reading;
}

LibraryRing library_ring(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& input,
                         const std::string& output, int stages, double wire, const std::string& where) {
    if (stages < 3 || stages % 2 == 0) throw Error(where + ": a ring needs an odd number of stages, three or more");
    if (!(wire >= 0)) throw Error(where + ": the wire capacitance must not be below 0");
    const LibertyGroup& timing = timing_of(library, cell, input, output, "", where);
    std::string at = where + ": " + cell + " " + input + "->" + output;

    LibraryRing ring;
    ring.load = {pin_capacitance(library, header, cell, input, "rise", where) + wire, pin_capacitance(library, header, cell, input, "fall", where) + wire};

    // each stage's output slews, started from the table's first slew
    double start = table_in(timing, header, "rise_transition", at).slews.front();
    std::vector<EdgePair> slews(static_cast<size_t>(stages), EdgePair{start, start});
    std::vector<EdgePair> delays(static_cast<size_t>(stages));
    bool settled = false;
    while (!settled) {
        if (ring.rounds == ring_rounds)
            throw Error(at + ": the ring's slews do not settle within " + std::to_string(ring_rounds) + " rounds");
        ++ring.rounds;
        double moved = 0;
        for (size_t k = 0; k < slews.size(); ++k) {
            const EdgePair& before = slews[(k + slews.size() - 1) % slews.size()];
            EdgePair now;
            // a rising output follows a falling input
            delays[k].rise = table_value(timing, header, "cell_rise", before.fall, ring.load.rise, at);
            now.rise = table_value(timing, header, "rise_transition", before.fall, ring.load.rise, at);
            delays[k].fall = table_value(timing, header, "cell_fall", before.rise, ring.load.fall, at);
            now.fall = table_value(timing, header, "fall_transition", before.rise, ring.load.fall, at);
            moved = std::max({moved, std::abs(now.rise - slews[k].rise), std::abs(now.fall - slews[k].fall)});
            slews[k] = now;
        }
        settled = moved <= ring_slew_settled;
    }
    for (const EdgePair& delay : delays) ring.period += delay.rise + delay.fall;
    ring.delay = delays.back();
    ring.transition = slews.back();
    return ring;
}

double frequency_loss(double fresh, double aged) {
    if (!(fresh > 0) || !(aged > 0)) throw Error("a fresh or aged frequency that is not above 0");
    return (fresh - aged) / fresh;
}

RingGate frequency_gate(const std::string& label, double spice, double library) {
    if (!(spice > 0) || !(library > 0)) throw Error(label + ": a ring frequency that is not above 0");
    RingGate gate{label, spice, library, (library - spice) / spice, ring_frequency_bound, false};
    gate.pass = std::abs(gate.error) <= gate.limit;
    return gate;
}

RingGate loss_gate(const std::string& label, double spice, double library) {
    if (!(spice > 0)) throw Error(label + ": the transistor ring loses no frequency, so a third of its loss bounds nothing");
    RingGate gate{label, spice, library, library - spice, spice * ring_loss_bound, false};
    gate.pass = std::abs(gate.error) <= gate.limit;
    return gate;
}

size_t worst_gate(const std::vector<RingGate>& gates) {
    if (gates.empty()) throw Error("no ring gate to pick the worst of");
    size_t worst = 0;
    for (size_t k = 1; k < gates.size(); ++k)
        if (std::abs(gates[k].error) / gates[k].limit > std::abs(gates[worst].error) / gates[worst].limit) worst = k;
    return worst;
}

bool hdm_tendency(double ff_loss, double ss_loss) { return ss_loss > ff_loss; }

bool idm_tendency(double ff_loss, double ss_loss) { return ss_loss < idm_share * ff_loss; }

const std::vector<PaperRing>& paper_rings() {
    static const std::vector<PaperRing> rows = {
        {"INV", "F", 6.18, 6.15, 1.58, 4.92, 1.76, 5.36},    {"INV", "T", 4.56, 4.56, 1.92, 1.92, 2.19, 2.19},
        {"INV", "S", 3.68, 3.69, 2.16, 0.733, 2.34, 0.769},  {"NAND", "F", 4.62, 4.60, 1.32, 4.10, 1.46, 4.48},
        {"NAND", "T", 3.43, 3.43, 1.49, 1.49, 1.65, 1.65},   {"NAND", "S", 2.78, 2.78, 1.61, 0.526, 1.78, 0.609},
        {"NOR", "F", 3.99, 3.97, 2.19, 6.63, 2.42, 7.21},    {"NOR", "T", 2.83, 2.83, 2.59, 2.59, 2.86, 2.86},
        {"NOR", "S", 2.25, 2.26, 2.83, 0.941, 3.08, 1.05},   {"TSI", "F", 3.57, 3.55, 1.86, 5.63, 2.03, 6.16},
        {"TSI", "T", 2.60, 2.60, 2.21, 2.21, 2.43, 2.43},    {"TSI", "S", 2.01, 2.01, 2.39, 0.797, 2.60, 0.878},
    };
    return rows;
}

const RingRun& RingResult::run(const std::string& process, const std::string& model, double age) const {
    for (const RingRun& each : runs)
        if (each.process == process && each.model == model && (model == "fresh" || std::abs(each.age - age) <= 1e-9 * age)) return each;
    throw Error(ring.label() + " " + flavour + " at " + supply_label(supply) + ": no " + model + " run at " + process +
                (model == "fresh" ? "" : " and " + general(age, 6) + " s"));
}

double RingResult::frequency(const std::string& process) const { return 1 / run(process, "fresh", 0).reading.period; }

double RingResult::loss(const std::string& process, const std::string& model, double age) const {
    return frequency_loss(frequency(process), 1 / run(process, model, age).reading.period);
}

bool RingSummary::pass() const {
    if (results.empty()) return false;
    for (const RingResult& result : results)
        if (!result.library.frequency.pass || !result.library.loss.pass) return false;
    return true;
}

std::string ring_summary(const RingResult& result) {
    const RingLibraryCheck& check = result.library;
    return "ring " + result.ring.label() + " " + result.flavour + " at " + supply_label(result.supply) + ": fresh TT " +
           ghz(check.frequency.spice) + " GHz, library " + ghz(check.frequency.library) + " GHz (" + signed_percent(check.frequency.error) +
           ", " + (check.frequency.pass ? "pass" : "FAIL") + "); ten-year TT loss " + percent(check.loss.spice) + ", library " +
           percent(check.loss.library) + " (" + (check.loss.pass ? "pass" : "FAIL") + ")";
}

std::string ring_report(const RingSummary& summary, const std::string& run) {
    if (summary.results.empty()) throw Error("no ring to report");
    const RingDeck& deck = summary.deck;
    const std::vector<double>& ages = summary.ages;
    std::string out = "# Ring oscillators\n\nGenerated by `epoch-arcs rings` (" + run + ").\n\n";

    // design
    out += "Each ring is " + std::to_string(deck.stages) +
           " stages of one cell in a loop (decks/ring.sp), each stage's ring input on the previous stage's output and its other inputs "
           "tied to a rail, with " +
           fixed(deck.wire * 1e15, 2) +
           " fF of wire on every ring net. The operating point is solved with the first ring net held low, and the ring then runs free. "
           "The first " +
           std::to_string(deck.skipped) + " cycles are skipped and the period is the mean of the next " + std::to_string(deck.measured) +
           ", between rising crossings of half the supply on the first ring net. The deck's own maximum time step is " +
           fixed(summary.max_step * 1e12, 3) +
           " ps. Frequency is 1 / period, and a frequency loss is (f_fresh - f_aged) / f_fresh, as in the guardband paper's Table II.\n\n";
    out += "The fresh rings run the prepared kit netlist. Each aged ring runs an aged netlist with a gate-series source VAGE_ on every "
           "PMOS, whose shift is the model's factor at the process times the NBTI law at the device's duty and age times the TT "
           "threshold of its model at 100 C. A device's duty comes from its gate-low states under the ring's own probabilities: 0.5 on "
           "the ring input, 1 on a pin tied high and 0 on a pin tied low. At TT both models give the factor 1, so one aged run serves "
           "both. The aged netlists are written to build/rings/FLAVOUR/PROCESS_FACTOR_AGE/.\n\n";

    // duties of the first flavour
    out += "The PMOS duties and their shifts at TT are these (" + summary.results.front().flavour + "):\n\n";
    out += "| ring | device | gate | duty | shift at " + age_label(ages.front(), summary.lifetime) + " | shift at " +
           age_label(ages.back(), summary.lifetime) + " |\n| --- | --- | --- | ---: | ---: | ---: |\n";
    std::set<std::string> shown;
    for (const RingResult& result : summary.results) {
        if (result.flavour != summary.results.front().flavour || !shown.insert(result.ring.label()).second) continue;
        for (const PmosAgeing& device : result.pmos) {
            NbtiModel model;
            out += "| " + result.ring.label() + " | " + device.device + " | " + device.gate_net + " | " + fixed(device.duty, 2) + " | " +
                   fixed(model.shift_at(device.duty, ages.front()) * device.vth0 * 1e3, 3) + " mV | " +
                   fixed(model.shift_at(device.duty, ages.back()) * device.vth0 * 1e3, 3) + " mV |\n";
        }
    }

    // frequencies and losses beside Table II
    out += "\n## Frequencies and losses\n\nEach table gives the fresh frequency and each model's frequency loss at each process and "
           "age. The guardband paper's Table II (65 nm, five-stage rings) is given in parentheses beside each figure, the NAND "
           "and NOR rows beside NAND2xp5 and NOR2xp33. The paper's TT row has one figure, which stands under both models here.\n";
    for (const std::string& flavour : [&] {
             std::vector<std::string> list;
             for (const RingResult& result : summary.results)
                 if (std::find(list.begin(), list.end(), result.flavour) == list.end()) list.push_back(result.flavour);
             return list;
         }()) {
        std::vector<double> supplies;
        for (const RingResult& result : summary.results)
            if (result.flavour == flavour && std::find(supplies.begin(), supplies.end(), result.supply) == supplies.end())
                supplies.push_back(result.supply);
        for (double supply : supplies) {
            out += "\n### " + flavour + " at " + supply_label(supply) + ", 100 C\n\n";
            out += "| ring | process | fresh GHz |";
            for (double age : ages)
                for (const char* model : {"HDM", "IDM"}) out += " " + std::string(model) + " loss, " + age_label(age, summary.lifetime) + " |";
            out += "\n| --- | --- | ---: |";
            for (size_t k = 0; k < 2 * ages.size(); ++k) out += " ---: |";
            out += "\n";
            for (const RingResult& result : summary.results) {
                if (result.flavour != flavour || result.supply != supply) continue;
                for (const std::string& process : summary.processes) {
                    const PaperRing* paper = nullptr;
                    for (const PaperRing& row : paper_rings())
                        if (row.gate == result.paper_gate && lower(row.process) == process.substr(0, 1)) paper = &row;
                    out += "| " + result.ring.label() + " | " + process_label(process) + " | " + ghz(result.frequency(process)) +
                           paper_cell(paper, paper ? paper->hdm_frequency : 0, "") + " |";
                    for (size_t a = 0; a < ages.size(); ++a)
                        for (const std::string model : {"hdm", "idm"}) {
                            double paper_value = 0;
                            if (paper) {
                                bool decade = a + 1 == ages.size();
                                paper_value = model == "hdm" ? (decade ? paper->hdm_decade : paper->hdm_1e8) : (decade ? paper->idm_decade : paper->idm_1e8);
                            }
                            out += " " + percent(result.loss(process, model, ages[a])) + paper_cell(paper, paper_value, "%") + " |";
                        }
                    out += "\n";
                }
            }
        }
    }

    // tendencies
    bool both = std::find(summary.processes.begin(), summary.processes.end(), "ff") != summary.processes.end() &&
                std::find(summary.processes.begin(), summary.processes.end(), "ss") != summary.processes.end();
    out += "\n## The paper's tendencies\n\n";
    if (!both) {
        out += "This run did not take both FF and SS, so the tendencies were not judged.\n";
    } else {
        out += "Under HDM the SS ring must lose more frequency than the FF ring. Under IDM it must lose much less, read here as less than " +
               fixed(idm_share * 100, 0) + "% of the FF ring's loss (the paper's SS losses are 11% to 15% of its FF losses). The "
               "tendencies are reported and not gated.\n\n";
        out += "| ring | flavour | supply | age | HDM FF | HDM SS | HDM tendency | IDM FF | IDM SS | IDM SS / FF | IDM tendency |\n"
               "| --- | --- | --- | --- | ---: | ---: | --- | ---: | ---: | ---: | --- |\n";
        for (const RingResult& result : summary.results)
            for (double age : ages) {
                double hdm_ff = result.loss("ff", "hdm", age), hdm_ss = result.loss("ss", "hdm", age);
                double idm_ff = result.loss("ff", "idm", age), idm_ss = result.loss("ss", "idm", age);
                out += "| " + result.ring.label() + " | " + result.flavour + " | " + supply_label(result.supply) + " | " +
                       age_label(age, summary.lifetime) + " | " + percent(hdm_ff) + " | " + percent(hdm_ss) + " | " +
                       (hdm_tendency(hdm_ff, hdm_ss) ? "holds" : "does not hold") + " | " + percent(idm_ff) + " | " + percent(idm_ss) +
                       " | " + (idm_ff > 0 ? fixed(idm_ss / idm_ff, 3) : std::string("-")) + " | " +
                       (idm_tendency(idm_ff, idm_ss) ? "holds" : "does not hold") + " |\n";
            }
    }

    // library comparisons
    out += "\n## Rings from the written libraries\n\n";
    out += "Each TT ring is computed again from the written library of its supply. The period is the sum over the stages of the "
           "ring input's cell_rise and cell_fall, read bilinearly at the stage's load and input slew. The load of an edge is the next "
           "stage's ring-input rise_capacitance or fall_capacitance plus the wire, and the input slew is the previous stage's output "
           "transition of the opposite edge. The slews start from the table's first slew and are taken round the ring until no stage's "
           "slew moves by more than " +
           fixed(ring_slew_settled * 1e15, 1) + " fs in a round, within " + std::to_string(ring_rounds) +
           " rounds. The fresh library ring must give the transistor ring's fresh frequency within " + fixed(ring_frequency_bound * 100, 0) +
           "%. The aged library (ten years, duty from probability 0.5 on every pin) must give the transistor ring's ten-year frequency "
           "loss within a third of that loss. Note that the library's tied-input devices were aged at duty 0.5, where the transistor "
           "ring holds NAND2xp5's B device at duty 0 and NOR2xp33's at duty 1. A miss fails the command.\n\n";
    out += "| ring | flavour | supply | ngspice GHz | library GHz | error | limit | verdict | rounds |\n"
           "| --- | --- | --- | ---: | ---: | ---: | ---: | --- | ---: |\n";
    std::vector<RingGate> frequency_gates, loss_gates;
    for (const RingResult& result : summary.results) {
        const RingLibraryCheck& check = result.library;
        frequency_gates.push_back(check.frequency);
        loss_gates.push_back(check.loss);
        out += "| " + result.ring.label() + " | " + result.flavour + " | " + supply_label(result.supply) + " | " + ghz(check.frequency.spice) +
               " | " + ghz(check.frequency.library) + " | " + signed_percent(check.frequency.error) + " | " + percent(check.frequency.limit) +
               " | " + (check.frequency.pass ? "pass" : "FAIL") + " | " + std::to_string(check.fresh.rounds) + " |\n";
    }
    out += "\nThe ten-year losses at TT, ngspice against the aged library, are these (the limit is a third of the ngspice loss):\n\n";
    out += "| ring | flavour | supply | ngspice loss | library loss | difference | limit | verdict |\n"
           "| --- | --- | --- | ---: | ---: | ---: | ---: | --- |\n";
    for (const RingResult& result : summary.results) {
        const RingGate& gate = result.library.loss;
        out += "| " + result.ring.label() + " | " + result.flavour + " | " + supply_label(result.supply) + " | " + percent(gate.spice) + " | " +
               percent(gate.library) + " | " + (gate.error >= 0 ? "+" : "") + percent(gate.error) + " | " + percent(gate.limit) + " | " +
               (gate.pass ? "pass" : "FAIL") + " |\n";
    }
    const RingGate& worst_frequency = frequency_gates[worst_gate(frequency_gates)];
    const RingGate& worst_loss = loss_gates[worst_gate(loss_gates)];
    out += "\nThe worst frequency comparison is " + worst_frequency.label + " at " + signed_percent(worst_frequency.error) +
           ", and the worst loss comparison is " + worst_loss.label + ", " + (worst_loss.error >= 0 ? "+" : "") + percent(worst_loss.error) +
           " against a limit of " + percent(worst_loss.limit) + ". " + (summary.pass() ? "Every comparison passes." : "A comparison misses.") +
           "\n\n";
    out += "The stage figures read from the libraries are these:\n\n";
    out += "| ring | flavour | supply | library | load rise fF | load fall fF | rise ps | fall ps | rise slew ps | fall slew ps | period ps |\n"
           "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
    for (const RingResult& result : summary.results)
        for (const auto& [name, ring] : {std::pair{std::string("fresh"), &result.library.fresh}, std::pair{std::string("aged"), &result.library.aged}})
            out += "| " + result.ring.label() + " | " + result.flavour + " | " + supply_label(result.supply) + " | " + name + " | " +
                   fixed(ring->load.rise * 1e15, 3) + " | " + fixed(ring->load.fall * 1e15, 3) + " | " + ps(ring->delay.rise) + " | " +
                   ps(ring->delay.fall) + " | " + ps(ring->transition.rise) + " | " + ps(ring->transition.fall) + " | " + ps(ring->period) + " |\n";

    out += "\n## Tri-state inverter\n\nThe paper's fourth ring, of tri-state inverters (TSI), is absent: the ASAP7 kit has no "
           "tri-state inverter. " +
           summary.tri_state + "\n";
    return out;
}

}  // namespace epoch
