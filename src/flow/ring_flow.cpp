// ---------------------------------------------------------------------------
// ring_flow.cpp  ring oscillator settings, runs and library checks
// ---------------------------------------------------------------------------
#include "flow/ring_flow.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

#include <toml++/toml.hpp>

#include "ageing/aged_netlist.h"
#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"
#include "flow/ageing_flow.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "spice/pool.h"

namespace epoch {

namespace {

bool holds(const std::vector<std::string>& list, const std::string& item) { return std::find(list.begin(), list.end(), item) != list.end(); }

const std::vector<std::string> ring_models = {"hdm", "idm"};

int whole_number(const toml::table& table, const std::string& key, int least, const std::string& where) {
    double value = need_number(table, key, where);
    if (value != std::floor(value) || value < least) throw Error(where + ": " + key + " must be a whole number of at least " + std::to_string(least));
    return static_cast<int>(value);
}

std::vector<double> numbers(const toml::table& table, const std::string& key, const std::string& where) {
    const toml::array* array = table[key].as_array();
    if (!array || array->empty()) throw Error(where + ": " + key + " must be a list of numbers");
    std::vector<double> out;
    for (const toml::node& item : *array) {
        auto value = item.value<double>();
        if (!value || !(*value > 0)) throw Error(where + ": each of " + key + " must be a number above 0");
        out.push_back(*value);
    }
    return out;
}

RingChoice parse_choice(const Config& config, const toml::table& rings, const std::string& key, const std::string& where) {
    const toml::table* table = rings[key].as_table();
    std::string at = where + "." + key;
    if (!table) throw Error(at + ": missing");
    RingChoice choice;
    choice.flavours = need_strings(*table, "flavours", at);
    choice.processes = need_strings(*table, "processes", at);
    if (choice.flavours.empty()) throw Error(at + ": no flavour");
    for (const std::string& flavour : choice.flavours)
        if (!config.flavours.count(flavour)) throw Error(at + ": unknown flavour " + flavour);
    if (choice.processes.empty() || choice.processes.front() != "tt") throw Error(at + ": processes must start with tt, which the library checks need");
    std::set<std::string> seen;
    for (const std::string& process : choice.processes) {
        if (!seen.insert(process).second) throw Error(at + ": process " + process + " is given twice");
        for (const std::string& model : ring_models) config.degradation_factor(model, process);
    }
    return choice;
}

// the search of one text for names of tri-state cells
bool tri_state_name(const std::string& name) {
    std::string low = lower(name);
    for (const char* part : {"tri", "tinv", "tbuf", "hiz"})
        if (low.find(part) != std::string::npos) return true;
    return false;
}

// one ring in one flavour at one supply, and the job of each run
struct RingPlan {
    RingResult result;
    CellContext fresh;
    std::vector<size_t> jobs;  // the job of each run
};

std::string age_folder(double age) { return general(age, 6); }

}  // namespace

RingCell parse_ring_cell(const std::string& text, const std::string& where) {
    std::vector<std::string> words = split_words(text);
    if (words.empty()) throw Error(where + ": an empty ring cell");
    RingCell ring;
    ring.cell = words.front();
    for (size_t k = 1; k < words.size(); ++k) {
        size_t equals = words[k].find('=');
        std::string pin = words[k].substr(0, equals), level = equals == std::string::npos ? "" : words[k].substr(equals + 1);
        if (pin.empty() || (level != "0" && level != "1"))
            throw Error(where + ": '" + words[k] + "' of '" + text + "' is not a pin tied to 0 or 1");
        if (!ring.tied.emplace(pin, level == "1").second) throw Error(where + ": pin " + pin + " of '" + text + "' is tied twice");
    }
    return ring;
}

RingSettings load_ring_settings(const Config& config) {
    toml::table root;
    try {
        root = toml::parse_file(config.path);
    } catch (const toml::parse_error& error) {
        throw Error(config.path + ": " + std::string(error.description()));
    }
    const toml::table* rings = root["rings"].as_table();
    std::string where = config.path + " [rings]";
    if (!rings) throw Error(where + ": missing");

    RingSettings settings;
    std::set<std::string> seen;
    for (const std::string& text : need_strings(*rings, "cells", where)) {
        RingCell ring = parse_ring_cell(text, where);
        if (!holds(config.cells, ring.cell)) throw Error(where + ": unknown cell " + ring.cell);
        if (!seen.insert(ring.cell).second) throw Error(where + ": cell " + ring.cell + " is given twice");
        settings.cells.push_back(ring);
    }
    if (settings.cells.empty()) throw Error(where + ": no ring cell");

    RingDeck& deck = settings.deck;
    deck.stages = whole_number(*rings, "stages", 3, where);
    if (deck.stages % 2 == 0) throw Error(where + ": stages must be odd, or the ring would not oscillate");
    deck.wire = need_number(*rings, "wire_ff", where) * 1e-15;
    deck.window = need_number(*rings, "first_window_ps", where) * 1e-12;
    deck.tries = whole_number(*rings, "tries", 1, where);
    deck.skipped = whole_number(*rings, "skipped_cycles", 0, where);
    deck.measured = whole_number(*rings, "measured_cycles", 1, where);
    settings.max_step = need_number(*rings, "max_step_ps", where) * 1e-12;
    settings.temperature = need_number(*rings, "temperature", where);
    if (!(deck.wire >= 0) || !(deck.window > 0) || !(settings.max_step > 0))
        throw Error(where + ": wire_ff must not be below 0, and first_window_ps and max_step_ps must be above 0");

    settings.ages = numbers(*rings, "ages_s", where);
    for (size_t k = 1; k < settings.ages.size(); ++k)
        if (!(settings.ages[k] > settings.ages[k - 1])) throw Error(where + ": ages_s must rise, each once");
    double lifetime = NbtiModel{}.lifetime;
    if (std::abs(settings.ages.back() - lifetime) > 1e-9 * lifetime)
        throw Error(where + ": the last of ages_s must be the lifetime of " + general(lifetime, 6) + " s, at which the aged libraries are written");
    settings.supplies = numbers(*rings, "supplies", where);

    settings.sample = parse_choice(config, *rings, "sample", where);
    settings.release = parse_choice(config, *rings, "release", where);
    return settings;
}

std::string ring_library_corner(const Config& config, double supply, double temperature, const std::string& age) {
    std::vector<std::string> found;
    for (const Corner& corner : config.corners)
        if (corner.process == "tt" && !corner.supply_from_header && std::abs(corner.supply - supply) <= 1e-9 &&
            corner.temperature == temperature && corner.age == age)
            found.push_back(corner.name);
    std::string what = age + " TT corner at " + general(supply, 6) + " V and " + general(temperature, 6) + " C";
    if (found.empty()) throw Error(config.path + ": no " + what);
    if (found.size() > 1) throw Error(config.path + ": more than one " + what);
    return found.front();
}

std::string tri_state_search(const Config& config, const std::vector<std::string>& flavours) {
    std::string netlists, found;
    size_t cells = 0;
    std::set<std::string> libraries;
    for (const std::string& flavour : flavours) {
        std::string path = config.netlist(flavour);
        for (const std::string& raw : split(read_file(path), '\n')) {
            std::vector<std::string> words = split_words(raw);
            if (words.size() < 2 || lower(words[0]) != ".subckt" || starts_with(words[1], "PM_")) continue;
            ++cells;
            if (tri_state_name(words[1])) found += (found.empty() ? "" : ", ") + words[1];
        }
        netlists += (netlists.empty() ? "" : ", ") + std::filesystem::path(path).filename().string();
        std::set<std::string> processes;
        for (const Corner& corner : config.corners) processes.insert(corner.process);
        for (const std::string& process : processes)
            for (const std::string& liberty : config.liberty(flavour, process)) libraries.insert(liberty);
    }
    std::string names;
    for (const std::string& liberty : libraries) {
        std::string text = ends_with(liberty, ".gz") ? read_gzip(liberty) : read_file(liberty);
        if (text.find("three_state") != std::string::npos) found += (found.empty() ? "" : ", ") + std::string("a three_state attribute in ") + liberty;
        names += (names.empty() ? "" : ", ") + std::filesystem::path(liberty).filename().string();
    }
    if (!found.empty()) throw Error("the kit holds a tri-state cell (" + found + "), so its ring is owed");
    return "The kit's netlists (" + netlists + ") hold " + std::to_string(cells) +
           " cell subcircuits, besides the parasitic PM_ ones, and none is named with tri, tinv, tbuf or hiz. The configured Liberty "
           "files (" +
           names + ") carry no three_state attribute.";
}

LibraryRing written_ring(const std::string& path, const std::string& cell, const std::string& input, const std::string& output, double supply,
                         const RingDeck& deck) {
    if (!std::filesystem::exists(path)) throw Error("the ring check needs the written library " + path);
    LibertyGroup library = parse_liberty(read_file(path), path);
    LibraryHeader header = read_header(library, path);
    if (std::abs(header.nom_voltage - supply) > 1e-9)
        throw Error(path + ": nom_voltage " + general(header.nom_voltage, 6) + " V, not the ring's " + general(supply, 6) + " V");
    return library_ring(library, header, cell, input, output, deck.stages, deck.wire, path);
}

RingSummary ring_stage_flow(const Config& config, const Paths& paths, const RingSettings& settings, const RingChoice& choice) {
    std::map<std::string, double> thresholds = read_thresholds(paths);
    RingSummary summary;
    summary.processes = choice.processes;
    summary.ages = settings.ages;
    summary.lifetime = NbtiModel{}.lifetime;
    summary.max_step = settings.max_step;
    summary.deck = settings.deck;
    summary.tri_state = tri_state_search(config, choice.flavours);

    // each ring, flavour and supply, with its fresh netlist
    std::vector<RingPlan> plans;
    for (const std::string& flavour : choice.flavours)
        for (const RingCell& ring : settings.cells)
            for (double supply : settings.supplies) {
                RingPlan plan;
                RingResult& result = plan.result;
                result.ring = ring;
                result.flavour = flavour;
                result.supply = supply;
                result.cell = cell_name(config, ring.cell, flavour);
                result.paper_gate = starts_with(ring.cell, "INV") ? "INV" : starts_with(ring.cell, "NAND") ? "NAND" : starts_with(ring.cell, "NOR") ? "NOR" : "";
                std::string prepared = prepared_path(paths, flavour, result.cell);
                for (const std::string& file : {prepared, discovery_path(paths, flavour, result.cell)})
                    if (!std::filesystem::exists(file)) throw Error("the rings need " + file + " (epoch-arcs discover)");
                plan.fresh = cell_context(paths, flavour, result.cell);
                if (plan.fresh.netlist.find("VAGE_") != std::string::npos) throw Error(prepared + " carries a VAGE_ source, so it is not fresh");
                check_ring_stage(plan.fresh.found, ring);
                result.input = ring_input(plan.fresh.found, ring);
                result.output = plan.fresh.found.outputs.front();
                result.pmos = ring_ageing(plan.fresh.found, plan.fresh.netlist, ring, NbtiModel{}, summary.lifetime, thresholds);
                plans.push_back(plan);
            }

    // one pool a process, its models in every digest
    for (const std::string& process : choice.processes) {
        std::vector<Job> jobs;
        std::map<std::string, size_t> shared;  // deck text -> job
        std::vector<std::pair<RingPlan*, size_t>> owners;
        auto add = [&](RingPlan& plan, RingRun run, const CellContext& cell) {
            DeckContext context;
            context.decks_folder = paths.decks;
            context.models_path = config.models(process);
            context.vdd = plan.result.supply;
            context.temperature = settings.temperature;
            context.max_step = settings.max_step;
            context.tries = settings.deck.tries;
            context.corner = process + "_" + fixed(plan.result.supply, 2) + "v";
            std::string label = plan.result.ring.label() + " " + plan.result.flavour + " at " + upper(process) + ", " +
                                fixed(plan.result.supply, 2) + " V, " + (run.model == "fresh" ? "fresh" : run.model + " " + general(run.age, 6) + " s");
            Job job = ring_job(context, cell, plan.result.ring, settings.deck, label);
            auto [entry, fresh_job] = shared.emplace(job.deck, jobs.size());
            if (fresh_job) jobs.push_back(job);
            plan.jobs.push_back(entry->second);
            plan.result.runs.push_back(run);
        };
        for (RingPlan& plan : plans) {
            RingResult& result = plan.result;
            RingRun fresh;
            fresh.process = process;
            fresh.model = "fresh";
            fresh.netlist = prepared_path(paths, result.flavour, result.cell);
            add(plan, fresh, plan.fresh);
            for (const std::string& model : ring_models)
                for (double age : settings.ages) {
                    RingRun run;
                    run.process = process;
                    run.model = model;
                    run.age = age;
                    run.factor = config.degradation_factor(model, process);
                    NbtiModel law;
                    law.factor = run.factor;
                    std::vector<PmosAgeing> devices = ring_ageing(plan.fresh.found, plan.fresh.netlist, result.ring, law, age, thresholds);
                    CellContext aged = plan.fresh;
                    aged.netlist = aged_netlist(plan.fresh.netlist, result.cell, shifts_by_device(devices));
                    if (age_sources(aged.netlist, result.cell).size() != devices.size())
                        throw Error(result.cell + ": the aged ring netlist does not carry one VAGE_ source a PMOS");
                    run.netlist = paths.build + "/rings/" + result.flavour + "/" + process + "_" + general(run.factor, 6) + "_" + age_folder(age) +
                                  "/" + result.cell + ".sp";
                    std::filesystem::create_directories(std::filesystem::path(run.netlist).parent_path());
                    write_file_atomic(run.netlist, aged.netlist);
                    add(plan, run, aged);
                }
        }
        Pool pool(pool_settings(config, paths, config.models(process)));
        std::vector<JobResult> results = pool.run(jobs);
        for (RingPlan& plan : plans)
            for (size_t k = 0; k < plan.result.runs.size(); ++k) {
                RingRun& run = plan.result.runs[k];
                if (run.process != process) continue;
                run.reading = read_ring_output(results.at(plan.jobs[k]).output, jobs.at(plan.jobs[k]).name, settings.deck, plan.result.supply);
            }
    }

    // the TT rings again from the written libraries
    for (RingPlan& plan : plans) {
        RingResult& result = plan.result;
        RingLibraryCheck& check = result.library;
        std::string fresh_corner = ring_library_corner(config, result.supply, settings.temperature, "fresh");
        std::string aged_corner = ring_library_corner(config, result.supply, settings.temperature, "aged");
        check.fresh_library = library_target(paths, result.flavour, fresh_corner).path;
        check.aged_library = library_target(paths, result.flavour, aged_corner).path;
        check.fresh = written_ring(check.fresh_library, result.cell, result.input, result.output, result.supply, settings.deck);
        check.aged = written_ring(check.aged_library, result.cell, result.input, result.output, result.supply, settings.deck);
        std::string label = result.ring.label() + " " + result.flavour + " at " + fixed(result.supply, 2) + " V";
        check.frequency = frequency_gate(label, result.frequency("tt"), 1 / check.fresh.period);
        check.loss = loss_gate(label, result.loss("tt", "hdm", summary.lifetime), frequency_loss(1 / check.fresh.period, 1 / check.aged.period));
        summary.results.push_back(result);
    }
    return summary;
}

}  // namespace epoch
