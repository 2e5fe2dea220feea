// ---------------------------------------------------------------------------
// config.cpp  kit paths, cells, corners and run settings
// ---------------------------------------------------------------------------
#include "base/config.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <optional>
#include <tuple>
#include <cctype>

#include "base/error.h"
#include "base/text.h"
#include "base/toml_read.h"

namespace epoch {

std::string capacitance_charge_text(CapacitanceCharge charge) {
    switch (charge) {
        case CapacitanceCharge::whole_edge: return "over the whole edge";
        case CapacitanceCharge::input_threshold: return "up to the input threshold";
        case CapacitanceCharge::output_threshold: return "up to the later of the output's and the input's threshold";
    }
    return "";
}

std::string substitute(std::string text, const std::string& key, const std::string& value) {
    std::string token = "{" + key + "}";
    for (size_t at = text.find(token); at != std::string::npos; at = text.find(token, at + value.size()))
        text.replace(at, token.size(), value);
    return text;
}

namespace {

const toml::table& need_table(const toml::table& table, const std::string& key, const std::string& where) {
    const toml::table* inner = table[key].as_table();
    if (!inner) throw Error(where + ": no [" + key + "] table");
    return *inner;
}

Probabilities read_probabilities(const toml::table& root, const std::string& path) {
    Probabilities out;
    out.source = path;
    const toml::table& table = need_table(root, "probabilities", path);
    std::string where = path + " [probabilities]";
    auto check = [&](double value, const std::string& what) {
        if (!(value >= 0 && value <= 1)) throw Error(where + ": " + what + " is " + general(value, 6) + ", outside 0 to 1");
        return value;
    };
    for (auto&& [key, value] : table) {
        std::string name(key.str());
        if (name == "default") {
            auto number = value.value<double>();
            if (!number) throw Error(where + ": default must be a number");
            out.fallback = check(*number, "default");
            continue;
        }
        const toml::table* cell = value.as_table();
        if (!cell) throw Error(where + ": " + name + " must be a table of pins or the number default");
        for (auto&& [pin, probability] : *cell) {
            auto number = probability.value<double>();
            std::string label = name + " pin " + std::string(pin.str());
            if (!number) throw Error(where + ": " + label + " must be a number");
            out.cells[name][std::string(pin.str())] = check(*number, label);
        }
    }
    if (!table.contains("default")) throw Error(where + ": no default");
    return out;
}

toml::table parse_toml(const std::string& path) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw Error(path + ": " + std::string(error.description()));
    }
}

// a narrower list where one is given for the key, else the whole one
template <typename Value>
const Value& narrowed(const std::map<std::string, Value>& fewer, const std::string& key, const Value& whole) {
    auto found = fewer.find(key);
    return found == fewer.end() ? whole : found->second;
}

}  // namespace

const std::vector<std::string>& CellSet::cells_of(const std::string& corner) const { return narrowed(cells_at, corner, cells); }

const std::vector<std::string>& CellSet::corners_of_flavour(const std::string& flavour) const { return narrowed(corners_of, flavour, corners); }

bool CellSet::writes(const std::string& flavour, const std::string& corner) const {
    const std::vector<std::string>& built = corners_of_flavour(flavour);
    return std::find(flavours.begin(), flavours.end(), flavour) != flavours.end() && std::find(built.begin(), built.end(), corner) != built.end();
}

bool same_conditions(const Corner& a, const Corner& b) {
    return a.process == b.process && a.supply == b.supply && a.supply_from_header == b.supply_from_header && a.temperature == b.temperature;
}

double UnequalLoads::first_window_of(const std::string& corner) const { return narrowed(first_window_at, corner, first_window); }

const std::vector<std::string>& Candidates::corners_of_flavour(const std::string& flavour) const {
    return narrowed(corners_of, flavour, corners);
}

double Probabilities::of(const std::string& cell, const std::string& pin) const {
    auto found = cells.find(cell);
    if (found == cells.end()) return fallback;
    auto value = found->second.find(pin);
    return value == found->second.end() ? fallback : value->second;
}

Probabilities load_probabilities(const std::string& path) { return read_probabilities(parse_toml(path), path); }

namespace {

void read_candidates(const toml::table& root, Config& config);
void read_unequal_loads(const toml::table& root, Config& config);
void read_chain(const toml::table& root, Config& config);
void read_mapping(const toml::table& root, Config& config);
void read_fanout(const toml::table& root, Config& config);

}  // namespace

Config Config::load(const std::string& path) {
    toml::table root = parse_toml(path);
    Config config;
    config.path = path;

    // A configuration with [sample] and [release] builds libraries and needs
    // every section below. One without them describes a kit for discovery
    // and its comparison alone, and may leave out what only the build reads.
    bool builds = root.contains("sample") || root.contains("release");

    // a misspelt section would otherwise read as one left out
    static const std::set<std::string> known = {"kit", "flavours", "cells", "corner", "degradation", "threshold", "characterise",
                                                "sample", "release", "probabilities", "candidates", "unequal_loads", "chain",
                                                "mapping", "fanout", "rings"};
    for (auto&& [key, value] : root)
        if (!known.count(std::string(key.str()))) throw Error(path + ": unknown table [" + std::string(key.str()) + "]");

    const toml::table& kit = need_table(root, "kit", path);
    std::string at_kit = path + " [kit]";
    config.netlist_pattern = need_string(kit, "netlist", at_kit);
    config.models_pattern = need_string(kit, "models", at_kit);
    config.liberty_patterns = need_strings(kit, "liberty", at_kit);
    if (builds || kit.contains("lef")) config.lef_pattern = need_string(kit, "lef", at_kit);
    if (kit.contains("differences")) config.differences = need_string(kit, "differences", at_kit);
    if (kit.contains("startup")) config.startup = need_string(kit, "startup", at_kit);
    if (kit.contains("models_by_section")) {
        const toml::value<bool>* flag = kit["models_by_section"].as_boolean();
        if (!flag) throw Error(at_kit + ": models_by_section is true or false");
        config.models_by_section = flag->get();
        if (config.models_by_section && config.models_pattern.find("{process}") != std::string::npos)
            throw Error(at_kit + ": a models file read by section names no {process}");
    }
    if (kit.contains("library")) config.kit_library = need_string(kit, "library", at_kit);
    // a models file read by section holds its own device models; ASAP7's BSIM-CMG cards need the OSDI
    if ((builds && !config.models_by_section) || kit.contains("osdi")) config.osdi = need_string(kit, "osdi", at_kit);

    // supply, bulk and device names; the defaults are the VDD and VSS ports
    // and nmos_* and pmos_* models of a kit that names none
    NetlistRules& rules = config.netlist_rules;
    if (kit.contains("power")) rules.power = need_string(kit, "power", at_kit);
    if (kit.contains("ground")) rules.ground = need_string(kit, "ground", at_kit);
    for (auto [key, name] : {std::pair{"nwell", &rules.nwell}, std::pair{"pwell", &rules.pwell}}) {
        if (!kit.contains(key)) continue;
        *name = need_string(kit, key, at_kit);
        if (name->empty()) throw Error(at_kit + ": " + key + " must name a pin");
        rules.bulks.push_back(*name);
    }
    if (kit.contains("nmos")) rules.nmos = need_strings(kit, "nmos", at_kit);
    if (kit.contains("pmos")) rules.pmos = need_strings(kit, "pmos", at_kit);
    if (kit.contains("device_scale")) {
        rules.device_scale = need_number(kit, "device_scale", at_kit);
        if (!(rules.device_scale > 0)) throw Error(at_kit + ": device_scale must be above 0");
    }
    if (rules.power.empty() || rules.ground.empty() || lower(rules.power) == lower(rules.ground))
        throw Error(at_kit + ": power and ground must be two ports");
    for (const std::string& bulk : rules.bulks)
        if (lower(bulk) == lower(rules.power) || lower(bulk) == lower(rules.ground))
            throw Error(at_kit + ": the bias pin " + bulk + " is a supply");
    if (!rules.nwell.empty() && lower(rules.nwell) == lower(rules.pwell)) throw Error(at_kit + ": nwell and pwell must be two pins");
    if (rules.nmos.empty() || rules.pmos.empty()) throw Error(at_kit + ": nmos and pmos must each name a device");
    for (const std::string& name : rules.pmos)
        if (rules.channel(name) != Channel::p) throw Error(at_kit + ": " + name + " is named as nmos and pmos at once");

    // a kit of one library names its cells in full and has no [flavours]
    if (root.contains("flavours") || (builds && !kit.contains("library"))) {
        for (auto&& [key, value] : need_table(root, "flavours", path)) {
            auto text = value.value<std::string>();
            if (!text) throw Error(path + " [flavours]: " + std::string(key.str()) + " must name a threshold kind");
            config.flavours[std::string(key.str())] = *text;
        }
    }
    // a pattern without the process would give every corner the TT header and grids
    for (const std::string& pattern : config.liberty_patterns) {
        if (pattern.find("{process}") == std::string::npos && pattern.find("{process_lower}") == std::string::npos)
            throw Error(at_kit + ": the liberty pattern " + pattern + " has no {process} or {process_lower}");
        bool has_vt = pattern.find("{vt}") != std::string::npos;
        if (has_vt == config.flavours.empty())
            throw Error(at_kit + ": the liberty pattern " + pattern + (has_vt ? " has {vt}, but the kit has no flavours" : " has no {vt}"));
    }
    config.cells = need_strings(need_table(root, "cells", path), "names", path + " [cells]");
    if (builds && config.flavours.empty() && config.kit_library.empty())
        throw Error(at_kit + ": a kit without flavours names its library (library), which names the written ones");

    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty()) throw Error(path + ": no [[corner]]");
    for (const auto& entry : *corners) {
        const toml::table* table = entry.as_table();
        if (!table) throw Error(path + ": [[corner]] must be a table");
        Corner corner;
        corner.name = need_string(*table, "name", path + " [[corner]]");
        std::string where = path + " corner " + corner.name;
        corner.process = need_string(*table, "process", where);
        corner.temperature = need_number(*table, "temperature", where);
        corner.age = need_string(*table, "age", where);
        if (corner.age != "fresh" && corner.age != "aged") throw Error(where + ": age is fresh or aged");
        if (auto text = (*table)["supply"].value<std::string>()) {
            if (*text != "nom_voltage") throw Error(where + ": supply is a number or \"nom_voltage\"");
            corner.supply_from_header = true;
        } else {
            corner.supply = need_number(*table, "supply", where);
            if (corner.supply <= 0) throw Error(where + ": supply must be above 0");
        }
        if (auto model = (*table)["degradation"].value<std::string>()) {
            if (corner.age != "aged") throw Error(where + ": a fresh corner has no degradation model");
            corner.degradation = *model;
        }
        config.corners.push_back(corner);
    }

    // degradation models: a factor on A at each process corner
    if (const toml::table* models = root["degradation"].as_table()) {
        for (auto&& [name, value] : *models) {
            std::string where = path + " [degradation." + std::string(name.str()) + "]";
            const toml::table* table = value.as_table();
            if (!table) throw Error(where + ": must be a table of factors by process");
            DegradationModel model;
            model.name = std::string(name.str());
            for (auto&& [process, factor] : *table) {
                auto number = factor.value<double>();
                if (!number) throw Error(where + ": " + std::string(process.str()) + " must be a number");
                if (!(*number > 0)) throw Error(where + ": " + std::string(process.str()) + " must be above 0");
                model.factors[std::string(process.str())] = *number;
            }
            if (model.factors.empty()) throw Error(where + ": no factor");
            config.degradation.push_back(model);
        }
    }
    for (const Corner& corner : config.corners) {
        if (corner.age != "aged") continue;
        if (!corner.degradation.empty()) config.degradation_factor(corner.degradation, corner.process);
        else config.corner_factor(corner.name);
    }

    // one PMOS card swept by library section
    if (const toml::table* sweep = root["threshold"].as_table()) {
        std::string where = path + " [threshold]";
        DeviceThreshold threshold;
        threshold.device = need_string(*sweep, "device", where);
        if (!rules.channel(threshold.device) || *rules.channel(threshold.device) != Channel::p)
            throw Error(where + ": " + threshold.device + " is not a PMOS of [kit] pmos");
        threshold.sections = need_strings(*sweep, "sections", where);
        if (threshold.sections.empty()) throw Error(where + ": no section");
        threshold.width = need_number(*sweep, "width_um", where);
        threshold.length = need_number(*sweep, "length_um", where);
        threshold.stop = need_number(*sweep, "sweep_end_v", where);
        threshold.temperature = need_number(*sweep, "temperature", where);
        for (auto [key, value] : {std::pair{"width_um", threshold.width}, std::pair{"length_um", threshold.length},
                                  std::pair{"sweep_end_v", threshold.stop}})
            if (!(value > 0)) throw Error(where + ": " + key + " must be above 0");
        if (!(rules.device_scale > 0)) throw Error(where + ": [kit] device_scale must give the units of width_um and length_um");
        config.device_threshold = threshold;
    }

    if (!builds) {
        for (const char* key : {"characterise", "probabilities", "candidates", "unequal_loads", "chain", "mapping", "fanout", "rings"})
            if (root.contains(key)) throw Error(path + ": [" + key + "] is read only by a configuration with [sample] and [release]");
        return config;
    }

    const toml::table& run = need_table(root, "characterise", path);
    config.workers = static_cast<int>(need_number(run, "workers", path + " [characterise]"));
    config.max_points = static_cast<int>(need_number(run, "max_points", path + " [characterise]"));
    config.tries = static_cast<int>(need_number(run, "tries", path + " [characterise]"));
    config.step_share = need_number(run, "step_share", path + " [characterise]");
    config.step_floor = need_number(run, "step_floor_ps", path + " [characterise]") * 1e-12;
    config.step_ceiling = need_number(run, "step_ceiling_ps", path + " [characterise]") * 1e-12;
    config.first_guess = need_number(run, "first_guess_ps", path + " [characterise]") * 1e-12;
    if (config.workers < 1 || config.max_points < 1 || config.tries < 1 || !(config.step_share > 0) || !(config.step_floor > 0) ||
        !(config.first_guess > 0))
        throw Error(path + " [characterise]: every setting must be above 0");
    if (config.step_share > 1) throw Error(path + " [characterise]: step_share must be at most 1");
    if (!(config.step_ceiling >= config.step_floor)) throw Error(path + " [characterise]: step_ceiling_ps must not be under step_floor_ps");
    config.slew_ratio = need_number(run, "slew_ratio", path + " [characterise]");
    if (!(config.slew_ratio > 1)) throw Error(path + " [characterise]: slew_ratio must be above 1");
    if (run.contains("edges_from_operating_point")) {
        const toml::value<bool>* flag = run["edges_from_operating_point"].as_boolean();
        if (!flag) throw Error(path + " [characterise]: edges_from_operating_point is true or false");
        config.edges_from_operating_point = flag->get();
    }
    if (run.contains("slew_splits")) {
        std::optional<int64_t> splits = run["slew_splits"].value_exact<int64_t>();
        if (!splits || *splits < 1 || *splits > 8) throw Error(path + " [characterise]: slew_splits must be a whole number from 1 to 8");
        config.slew_splits = static_cast<int>(*splits);
    }

    if (run.contains("input_edge_cell")) {
        std::string where = path + " [characterise]";
        config.input_edge.cell = need_string(run, "input_edge_cell", where);
        config.input_edge.flavour = run.contains("input_edge_flavour") ? need_string(run, "input_edge_flavour", where) : "";
        std::optional<int64_t> fanout = run["input_edge_fanout"].value_exact<int64_t>();
        if (!fanout || *fanout < 1) throw Error(where + ": input_edge_fanout must be a whole number from 1");
        config.input_edge.fanout = static_cast<int>(*fanout);
        config.input_edge.ramp = need_number(run, "input_edge_ramp_ps", where) * 1e-12;
        if (!(config.input_edge.ramp > 0)) throw Error(where + ": input_edge_ramp_ps must be above 0");
        if (std::find(config.cells.begin(), config.cells.end(), config.input_edge.cell) == config.cells.end())
            throw Error(where + ": input_edge_cell " + config.input_edge.cell + " is not a cell of [cells]");
    } else {
        for (const char* key : {"input_edge_flavour", "input_edge_fanout", "input_edge_ramp_ps"})
            if (run.contains(key)) throw Error(path + " [characterise]: " + key + " needs input_edge_cell");
    }
    auto charge = [&](const char* key) {
        std::string kind = need_string(run, key, path + " [characterise]");
        if (kind == "whole edge") return CapacitanceCharge::whole_edge;
        if (kind == "input threshold") return CapacitanceCharge::input_threshold;
        if (kind == "output threshold") return CapacitanceCharge::output_threshold;
        throw Error(path + " [characterise]: " + key + " is \"whole edge\", \"input threshold\" or \"output threshold\", not \"" + kind + "\"");
    };
    if (run.contains("capacitance")) config.capacitance = charge("capacitance");
    if (run.contains("capacitance_least")) config.capacitance_least = charge("capacitance_least");
    if (run.contains("capacitance_load")) {
        std::string load = need_string(run, "capacitance_load", path + " [characterise]");
        if (load != "first" && load != "lightest")
            throw Error(path + " [characterise]: capacitance_load is \"first\" or \"lightest\", not \"" + load + "\"");
        config.capacitance_lightest_load = load == "lightest";
    }
    if (run.contains("capacitance_slew_ps")) {
        config.capacitance_slew = need_number(run, "capacitance_slew_ps", path + " [characterise]") * 1e-12;
        if (!(config.capacitance_slew > 0)) throw Error(path + " [characterise]: capacitance_slew_ps must be above 0");
    }

    for (auto [key, set] : {std::pair{"sample", &config.sample}, std::pair{"release", &config.release}}) {
        const toml::table& table = need_table(root, key, path);
        std::string where = path + " [" + key + "]";
        set->name = key;
        // a kit without flavours builds its one library, the unnamed flavour
        if (config.flavours.empty()) {
            if (table.contains("flavours")) throw Error(where + ": the kit has no flavours to list");
            set->flavours = {""};
        } else {
            set->flavours = need_strings(table, "flavours", where);
        }
        set->cells = need_strings(table, "cells", where);
        set->corners = need_strings(table, "corners", where);
        for (const std::string& flavour : set->flavours)
            if (!config.flavours.empty() && !config.flavours.count(flavour)) throw Error(where + ": unknown flavour " + flavour);
        for (const std::string& cell : set->cells)
            if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end()) throw Error(where + ": unknown cell " + cell);
        for (const std::string& corner : set->corners) config.corner(corner);
        // narrower lists by corner or by flavour, each drawn from the set's own
        auto narrower = [&](const char* name, const std::vector<std::string>& keys, const char* key_kind, const std::vector<std::string>& values,
                            const char* value_kind, std::map<std::string, std::vector<std::string>>& out) {
            const toml::table* fewer = table[name].as_table();
            if (!fewer) return;
            std::string at = where + " " + name;
            for (auto&& [entry, value] : *fewer) {
                std::string key(entry.str());
                if (std::find(keys.begin(), keys.end(), key) == keys.end()) throw Error(at + ": " + key + " is not a " + key_kind + " of the set");
                std::vector<std::string> listed = need_strings(*fewer, key, at);
                for (const std::string& item : listed)
                    if (std::find(values.begin(), values.end(), item) == values.end())
                        throw Error(at + " " + key + ": " + item + " is not a " + value_kind + " of the set");
                out[key] = listed;
            }
        };
        narrower("cells_at", set->corners, "corner", set->cells, "cell", set->cells_at);
        narrower("corners_of", set->flavours, "flavour", set->corners, "corner", set->corners_of);
    }
    // the stated probabilities age the netlists; a kit with no aged corner has none yet
    bool aged = std::any_of(config.corners.begin(), config.corners.end(), [](const Corner& corner) { return corner.age == "aged"; });
    if (aged || root.contains("probabilities")) config.probabilities = read_probabilities(root, path);
    for (const auto& [cell, pins] : config.probabilities.cells)
        if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
            throw Error(path + " [probabilities]: unknown cell " + cell);

    // the stages past the libraries, each read where its section stands;
    // a command that needs one that is missing fails (Config::need)
    for (const char* key : {"candidates", "unequal_loads", "chain", "mapping", "fanout", "rings"})
        if (root.contains(key)) config.sections.insert(key);
    if (config.sections.count("candidates")) read_candidates(root, config);
    if (config.sections.count("unequal_loads")) read_unequal_loads(root, config);
    if (config.sections.count("chain")) read_chain(root, config);
    if (config.sections.count("mapping")) read_mapping(root, config);
    if (config.sections.count("fanout")) read_fanout(root, config);
    return config;
}

void Config::need(const std::string& section) const {
    if (!sections.count(section)) throw Error(path + ": no [" + section + "], which this command reads");
}

namespace {

void read_candidates(const toml::table& root, Config& config) {
    const std::string& path = config.path;
    const toml::table& candidates = need_table(root, "candidates", path);
    config.candidates.cells = need_strings(candidates, "cells", path + " [candidates]");
    config.candidates.corners = need_strings(candidates, "corners", path + " [candidates]");
    config.candidates.slew_ratio = need_number(candidates, "slew_ratio", path + " [candidates]");
    if (!(config.candidates.slew_ratio > 1)) throw Error(path + " [candidates]: slew_ratio must be above 1");
    for (const std::string& cell : config.candidates.cells) {
        if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
            throw Error(path + " [candidates]: unknown cell " + cell);
        for (const CellSet* set : {&config.sample, &config.release})
            if (std::find(set->cells.begin(), set->cells.end(), cell) != set->cells.end())
                throw Error(path + " [candidates]: " + cell + " is a candidate and a library cell at once");
    }
    for (const std::string& corner : config.candidates.corners) config.corner(corner);
    if (const toml::table* fewer = candidates["corners_of"].as_table()) {
        std::string at = path + " [candidates] corners_of";
        for (auto&& [entry, value] : *fewer) {
            std::string flavour(entry.str());
            if (!config.flavours.count(flavour)) throw Error(at + ": unknown flavour " + flavour);
            std::vector<std::string> listed = need_strings(*fewer, flavour, at);
            for (const std::string& corner : listed)
                if (std::find(config.candidates.corners.begin(), config.candidates.corners.end(), corner) == config.candidates.corners.end())
                    throw Error(at + " " + flavour + ": " + corner + " is not a corner of the candidates");
            config.candidates.corners_of[flavour] = listed;
        }
    }
    config.candidates.sets = need_strings(candidates, "sets", path + " [candidates]");
    for (const std::string& set : config.candidates.sets)
        if (set != "sample" && set != "release") throw Error(path + " [candidates]: sets are sample or release, not " + set);
}

void read_unequal_loads(const toml::table& root, Config& config) {
    const std::string& path = config.path;
    const toml::table& loads = need_table(root, "unequal_loads", path);
    std::string where = path + " [unequal_loads]";
    config.unequal_loads.cell = need_string(loads, "cell", where);
    config.unequal_loads.heavy = need_number(loads, "heavy_ff", where) * 1e-15;
    config.unequal_loads.light = need_number(loads, "light_ff", where) * 1e-15;
    config.unequal_loads.input_slew = need_number(loads, "input_slew_ps", where) * 1e-12;
    if (std::find(config.cells.begin(), config.cells.end(), config.unequal_loads.cell) == config.cells.end())
        throw Error(where + ": unknown cell " + config.unequal_loads.cell);
    if (config.unequal_loads.light <= 0 || config.unequal_loads.heavy <= config.unequal_loads.light || config.unequal_loads.input_slew <= 0)
        throw Error(where + ": loads and slew must be above 0, the heavy load above the light one");
    config.unequal_loads.first_window = need_number(loads, "first_window_ps", where) * 1e-12;
    if (!(config.unequal_loads.first_window > 0)) throw Error(where + ": first_window_ps must be above 0");
    if (const toml::table* windows = loads["first_window_ps_at"].as_table()) {
        std::string at = where + " first_window_ps_at";
        for (auto&& [entry, value] : *windows) {
            std::string corner(entry.str());
            config.corner(corner);
            double window = need_number(*windows, corner, at) * 1e-12;
            if (!(window > 0)) throw Error(at + ": " + corner + " must be above 0");
            config.unequal_loads.first_window_at[corner] = window;
        }
    }
}

void read_chain(const toml::table& root, Config& config) {
    const std::string& path = config.path;
    const toml::table& chain = need_table(root, "chain", path);
    std::string where = path + " [chain]";
    config.chain.input_slew = need_number(chain, "input_slew_ps", where) * 1e-12;
    config.chain.net_cap = need_number(chain, "net_ff", where) * 1e-15;
    config.chain.output_load = need_number(chain, "output_load_ff", where) * 1e-15;
    config.chain.first_window = need_number(chain, "first_window_ps", where) * 1e-12;
    double digits = need_number(chain, "sdf_digits", where);
    if (!(config.chain.input_slew > 0) || !(config.chain.net_cap > 0) || !(config.chain.output_load > 0) || !(config.chain.first_window > 0))
        throw Error(where + ": the slew, capacitances and first window must be above 0");
    if (digits < 1 || digits > 9 || digits != static_cast<int>(digits)) throw Error(where + ": sdf_digits must be a whole number from 1 to 9");
    config.chain.sdf_digits = static_cast<int>(digits);
    config.chain.typical_corner = need_string(chain, "typical_corner", where);
    const Corner& typical = config.corner(config.chain.typical_corner);
    if (typical.age != "aged" || typical.process != "tt" || !typical.degradation.empty())
        throw Error(where + ": typical_corner " + typical.name + " is not an aged TT corner of no degradation model");
    config.chain.same_within = need_number(chain, "same_within_ps", where) * 1e-12;
    if (!(config.chain.same_within >= 0)) throw Error(where + ": same_within_ps must not be below 0");
    for (auto [key, set, cells] : {std::tuple{"sample", &config.chain.sample, &config.sample}, std::tuple{"release", &config.chain.release, &config.release}}) {
        const toml::table& table = need_table(chain, key, where);
        std::string at = where + " " + key;
        set->flavours = need_strings(table, "flavours", at);
        set->corners = need_strings(table, "corners", at);
        for (const std::string& flavour : set->flavours)
            if (std::find(cells->flavours.begin(), cells->flavours.end(), flavour) == cells->flavours.end())
                throw Error(at + ": " + flavour + " is not a flavour of [" + key + "]");
        for (const std::string& corner : set->corners) {
            if (config.corner(corner).age != "aged") throw Error(at + ": " + corner + " is not an aged corner");
            for (const std::string& flavour : set->flavours) {
                const std::vector<std::string>& built = cells->corners_of_flavour(flavour);
                if (std::find(built.begin(), built.end(), corner) == built.end())
                    throw Error(at + ": [" + key + "] does not build " + flavour + " at " + corner);
            }
        }
        for (const std::string& stage : need_strings(table, "stages", at)) {
            std::vector<std::string> words = split_words(stage);
            if (words.size() != 2) throw Error(at + ": a stage is a cell and the input the chain drives, not '" + stage + "'");
            for (const std::string& corner : set->corners) {
                const std::vector<std::string>& built = cells->cells_of(corner);
                if (std::find(built.begin(), built.end(), words[0]) == built.end())
                    throw Error(at + ": " + words[0] + " is not built at " + corner + " by [" + key + "]");
            }
            set->stages.emplace_back(words[0], words[1]);
        }
        if (set->stages.empty() || set->flavours.empty() || set->corners.empty()) throw Error(at + ": a chain needs flavours, corners and stages");
    }
}

void read_mapping(const toml::table& root, Config& config) {
    const std::string& path = config.path;
    const toml::table& mapping = need_table(root, "mapping", path);
    std::string where = path + " [mapping]";
    config.mapping.top = need_string(mapping, "top", where);
    config.mapping.abc_script = need_string(mapping, "abc_script", where);
    config.mapping.input_slew = need_number(mapping, "input_slew_ps", where) * 1e-12;
    config.mapping.output_load = need_number(mapping, "output_load_ff", where) * 1e-15;
    if (config.mapping.top.empty() || config.mapping.abc_script.empty()) throw Error(where + ": top and abc_script must not be empty");
    if (!(config.mapping.input_slew > 0) || !(config.mapping.output_load > 0)) throw Error(where + ": the slew and load must be above 0");
    for (auto&& [key, unused] : mapping)
        if (key.str() != "top" && key.str() != "abc_script" && key.str() != "input_slew_ps" && key.str() != "output_load_ff")
            throw Error(where + ": unknown key " + std::string(key.str()));
}

void read_fanout(const toml::table& root, Config& config) {
    const std::string& path = config.path;
    const toml::table& fanout = need_table(root, "fanout", path);
    std::string where = path + " [fanout]";
    config.fanout.cell = need_string(fanout, "cell", where);
    if (std::find(config.cells.begin(), config.cells.end(), config.fanout.cell) == config.cells.end())
        throw Error(where + ": unknown cell " + config.fanout.cell);
    const toml::array* fanouts = fanout["fanouts"].as_array();
    if (!fanouts) throw Error(where + ": fanouts must be a list of whole numbers");
    for (const toml::node& entry : *fanouts) {
        std::optional<int64_t> count = entry.value_exact<int64_t>();
        if (!count || *count < 1 || *count > 64) throw Error(where + ": each of fanouts must be a whole number from 1 to 64");
        if (!config.fanout.fanouts.empty() && *count <= config.fanout.fanouts.back()) throw Error(where + ": fanouts must rise, each once");
        config.fanout.fanouts.push_back(static_cast<int>(*count));
    }
    if (config.fanout.fanouts.size() < 2) throw Error(where + ": a trend needs at least two fanouts");
    config.fanout.input_slew = need_number(fanout, "input_slew_ps", where) * 1e-12;
    config.fanout.first_window = need_number(fanout, "first_window_ps", where) * 1e-12;
    config.fanout.max_step = need_number(fanout, "max_step_ps", where) * 1e-12;
    if (!(config.fanout.input_slew > 0) || !(config.fanout.first_window > 0) || !(config.fanout.max_step > 0))
        throw Error(where + ": the slew, first window and maximum step must be above 0");
}

}  // namespace

const ChainSet& ChainSettings::of(const CellSet& set) const {
    if (set.name == "sample") return sample;
    if (set.name == "release") return release;
    throw Error("no chain for the set " + set.name);
}

const Corner& Config::corner(const std::string& name) const {
    for (const Corner& corner : corners)
        if (corner.name == name) return corner;
    throw Error(path + ": no corner " + name);
}

const DegradationModel& Config::degradation_model(const std::string& name) const {
    for (const DegradationModel& model : degradation)
        if (model.name == name) return model;
    throw Error(path + ": no degradation model " + name);
}

double Config::degradation_factor(const std::string& model, const std::string& process) const {
    const DegradationModel& found = degradation_model(model);
    auto factor = found.factors.find(process);
    if (factor == found.factors.end()) throw Error(path + ": degradation model " + model + " gives no factor at " + process);
    return factor->second;
}

double Config::corner_factor(const std::string& name) const {
    const Corner& found = corner(name);
    if (found.age != "aged") throw Error(path + ": corner " + name + " is not aged");
    if (!found.degradation.empty()) return degradation_factor(found.degradation, found.process);
    if (degradation.empty()) return 1;
    double factor = degradation_factor(degradation.front().name, found.process);
    for (const DegradationModel& model : degradation)
        if (degradation_factor(model.name, found.process) != factor)
            throw Error(path + ": corner " + name + " names no degradation model, and the models differ at " + found.process);
    return factor;
}

std::vector<std::string> Config::candidates_built(const CellSet& set, const std::string& flavour, const std::string& corner) const {
    auto has = [](const std::vector<std::string>& list, const std::string& item) { return std::find(list.begin(), list.end(), item) != list.end(); };
    if (!has(candidates.sets, set.name) || !has(set.flavours, flavour)) return {};
    if (!has(candidates.corners_of_flavour(flavour), corner) || !has(set.corners_of_flavour(flavour), corner)) return {};
    return candidates.cells;
}

namespace {

const std::string flavour_infix = "_ASAP7_75t_";

}  // namespace

bool Config::is_candidate(const std::string& cell) const {
    return std::find(candidates.cells.begin(), candidates.cells.end(), base_name(cell)) != candidates.cells.end();
}

std::vector<std::string> Config::flavour_names() const {
    if (flavours.empty()) return {""};
    std::vector<std::string> names;
    for (const auto& [name, kind] : flavours) names.push_back(name);
    return names;
}

std::string Config::full_name(const std::string& cell, const std::string& flavour) const {
    if (flavour.empty()) return cell;
    return cell + flavour_infix + flavour;
}

std::string Config::base_name(const std::string& cell) { return cell.substr(0, cell.find(flavour_infix)); }

std::string Config::netlist(const std::string& flavour) const {
    return expand_environment(substitute(netlist_pattern, "flavour", flavour));
}

std::string Config::models(const std::string& process) const {
    return expand_environment(substitute(models_pattern, "process", upper(process)));
}

std::string Config::model_section(const std::string& process) const {
    if (!models_by_section) return {};
    if (process.empty()) throw Error(path + ": no process, so no section of " + models_pattern);
    return lower(process);
}

namespace {

// 25 -> 025, 100 -> 100: the kit's file names carry whole degrees in three digits
std::string temperature_digits(double celsius, const std::string& where) {
    if (celsius != std::floor(celsius) || celsius < 0 || celsius > 999)
        throw Error(where + ": the temperature " + general(celsius, 6) + " C has no three-digit file name");
    std::string digits = std::to_string(static_cast<int>(celsius));
    return std::string(3 - digits.size(), '0') + digits;
}

}  // namespace

std::vector<std::string> Config::liberty(const std::string& flavour, const std::string& process, std::optional<double> temperature) const {
    auto found = flavours.find(flavour);
    if (found == flavours.end() && !(flavours.empty() && flavour.empty())) throw Error(path + ": unknown flavour " + flavour);
    if (process.empty()) throw Error(path + ": no process for the shipped Liberty of " + flavour);
    std::vector<std::string> paths;
    for (const std::string& pattern : liberty_patterns) {
        std::string filled = found == flavours.end() ? pattern : substitute(pattern, "vt", found->second);
        if (filled.find("{temperature}") != std::string::npos) {
            if (!temperature) throw Error(path + ": the liberty pattern " + pattern + " needs the corner's temperature");
            filled = substitute(filled, "temperature", temperature_digits(*temperature, path + " [kit] liberty"));
        }
        paths.push_back(expand_environment(substitute(substitute(filled, "process", upper(process)), "process_lower", lower(process))));
    }
    return paths;
}

std::string Config::lef(const std::string& flavour) const { return expand_environment(substitute(lef_pattern, "flavour", flavour)); }

std::string Config::osdi_path() const { return expand_environment(osdi); }

}  // namespace epoch
