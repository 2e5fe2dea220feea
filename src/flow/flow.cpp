// ---------------------------------------------------------------------------
// flow.cpp  the stages behind the epoch-arcs subcommands
// ---------------------------------------------------------------------------
#include "flow/flow.h"

#include <algorithm>
#include <chrono>
#include <filesystem>
#include <iostream>
#include <set>

#include "ageing/aged_netlist.h"
#include "flow/ageing_flow.h"
#include "flow/derate_flow.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "flow/device_threshold.h"
#include "kit/kit.h"
#include "liberty/writer.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/pool.h"
#include "timing/unequal_loads.h"

namespace epoch {

// a kit without flavours keeps its files one folder up
std::string discovery_path(const Paths& paths, const std::string& flavour, const std::string& cell) {
    return paths.build + "/discover/" + (flavour.empty() ? "" : flavour + "/") + cell + ".json";
}

std::string prepared_path(const Paths& paths, const std::string& flavour, const std::string& cell) {
    return paths.build + "/netlist/" + (flavour.empty() ? "" : flavour + "/") + cell + ".sp";
}

namespace {

std::string tables_path(const Paths& paths, const std::string& corner, const std::string& cell) {
    return paths.build + "/tables/" + corner + "/" + cell + ".json";
}

}  // namespace

double corner_supply(const Corner& corner, const LibraryHeader& header) { return corner.supply_from_header ? header.nom_voltage : corner.supply; }

std::string cell_name(const Config& config, const std::string& cell, const std::string& flavour) {
    if (Config::base_name(cell) != cell) return cell;
    return config.full_name(cell, flavour);
}

namespace {

// a flavour names its libraries; a kit without flavours names them after its library
std::string library_label(const Paths& paths, const std::string& flavour) {
    if (!flavour.empty()) return flavour;
    if (paths.kit_library.empty()) throw Error("a kit without flavours names its libraries by [kit] library");
    return paths.kit_library;
}

}  // namespace

LibraryTarget library_target(const Paths& paths, const std::string& flavour, const std::string& corner) {
    LibraryTarget target;
    target.name = "epoch_arcs_" + library_label(paths, flavour) + "_" + corner;
    target.path = paths.build + "/lib/" + corner + "/" + target.name + ".lib";
    return target;
}

LibraryTarget candidate_target(const Paths& paths, const std::string& cell, const std::string& flavour, const std::string& corner) {
    LibraryTarget target;
    target.name = "epoch_arcs_" + Config::base_name(cell) + "_" + library_label(paths, flavour) + "_" + corner;
    target.path = paths.build + "/candidates/" + corner + "/" + library_label(paths, flavour) + "/" + target.name + ".lib";
    target.note = {
        "",
        "candidate    " + Config::base_name(cell) + " alone, kept out of the written libraries while its",
        "             check at unequal output loads misses (epoch-arcs unequal-loads)",
    };
    target.derates = false;
    return target;
}

Discovery discover_cell(const Config& config, const Paths& paths, const std::string& cell, const std::string& flavour) {
    std::string name = cell_name(config, cell, flavour);
    SpiceLibrary library = SpiceLibrary::read(config.netlist(flavour));
    Cell flat = flatten(library, name, config.netlist_rules);
    Discovery found = discover(flat);
    write_file_atomic(prepared_path(paths, flavour, name), prepare_for_ngspice(library, name, config.netlist_rules));
    write_file_atomic(discovery_path(paths, flavour, name), to_json(found).dump(1) + "\n");
    return found;
}

KitLibrary corner_kit(const Config& config, const std::string& flavour, const std::string& corner, const std::set<std::string>& names) {
    const Corner& at = config.corner(corner);
    return KitLibrary::load(config.liberty(flavour, at.process, at.temperature), names, at.process);
}

namespace {

// a header of another process would give the corner its supply and grids
void same_process(const Corner& corner, const KitLibrary& kit) {
    if (kit.process() != corner.process)
        throw Error("corner " + corner.name + " is at process " + corner.process + ", but the shipped Liberty read for it is " +
                    (kit.process().empty() ? "of no stated process" : "at " + kit.process()));
}

}  // namespace

DeckContext deck_context(const Config& config, const Paths& paths, const std::string& corner_name, const KitLibrary& kit, bool input_edge) {
    const Corner& corner = config.corner(corner_name);
    same_process(corner, kit);
    DeckContext context;
    context.decks_folder = paths.decks;
    context.models_path = config.models(corner.process);
    context.section = config.model_section(corner.process);
    const NetlistRules& rules = config.netlist_rules;
    for (const std::string& port : {rules.power, rules.nwell}) if (!port.empty()) context.port_nodes[lower(port)] = "vdd";
    for (const std::string& port : {rules.ground, rules.pwell}) if (!port.empty()) context.port_nodes[lower(port)] = "vss";
    context.header = kit.header();
    context.vdd = corner_supply(corner, kit.header());
    context.temperature = corner.temperature;
    context.step_rule = TimeStepRule{config.step_share, config.step_floor, config.step_ceiling};
    // pin capacitance, loads and chain decks keep a fixed step at the rule's floor
    context.max_step = config.step_floor;
    context.first_guess = config.first_guess;
    context.tries = config.tries;
    context.slew_ratio = config.slew_ratio;
    context.slew_splits = config.slew_splits;
    context.edges_from_operating_point = config.edges_from_operating_point;
    context.corner = corner_name;
    context.capacitance = config.capacitance;
    context.capacitance_least = config.capacitance_least;
    context.capacitance_slew = config.capacitance_slew;
    context.capacitance_lightest_load = config.capacitance_lightest_load;
    if (input_edge) add_input_edge(config, paths, context);
    return context;
}

void add_input_edge(const Config& config, const Paths& paths, DeckContext& context) {
    if (!config.input_edge.cell.empty()) context.waveform = corner_waveform(config, paths, context);
}

DriverWaveform corner_waveform(const Config& config, const Paths& paths, const DeckContext& context) {
    const Config::InputEdge& edge = config.input_edge;
    // one run a corner and build folder in each process; the pool's cache
    // serves the next process
    static std::map<std::string, DriverWaveform> made;
    std::string key = paths.build + "|" + context.corner;
    auto found = made.find(key);
    if (found != made.end()) return found->second;
    std::string name = cell_name(config, edge.cell, edge.flavour);
    if (!std::filesystem::exists(discovery_path(paths, edge.flavour, name)))
        throw Error("the input edge at " + context.corner + " needs " + name + " discovered (epoch-arcs discover " + edge.cell +
                    (edge.flavour.empty() ? "" : " --flavour " + edge.flavour) + ")");
    CellContext cell = cell_context(paths, edge.flavour, name);
    DeckContext plain = context;
    plain.waveform = DriverWaveform{};
    Pool pool(pool_settings(config, paths, plain));
    Job job = driver_waveform_job(plain, cell, edge.fanout, edge.ramp);
    std::vector<JobResult> results = pool.run({job});
    DriverWaveform waveform = read_driver_waveform_output(results.at(0).output, job.name);
    waveform.source = name + " driving " + std::to_string(edge.fanout) + " of its inputs from a copy of itself on a " +
                      general(edge.ramp * 1e12, 6) + " ps ramp, at " + context.corner + " (decks/driver_waveform.sp)";
    made[key] = waveform;
    return waveform;
}

CellContext cell_context(const Paths& paths, const std::string& flavour, const std::string& name, const std::string& netlist_path) {
    CellContext cell;
    std::string found_path = discovery_path(paths, flavour, name);
    try {
        cell.found = discovery_from_json(nlohmann::json::parse(read_file(found_path)));
    } catch (const nlohmann::json::exception& error) {
        throw Error(found_path + ": " + error.what());
    }
    std::string netlist = netlist_path.empty() ? prepared_path(paths, flavour, name) : netlist_path;
    cell.netlist = read_file(netlist);
    cell.ports = SpiceLibrary::parse(cell.netlist, netlist).ports(name);
    return cell;
}

namespace {

PoolSettings worker_settings(const Config& config, const Paths& paths) {
    PoolSettings settings;
    settings.runs_folder = paths.build + "/runs";
    settings.cache_folder = paths.build + "/cache";
    settings.workers = config.workers;
    settings.max_points = config.max_points;
    settings.osdi_path = config.osdi_path();
    return settings;
}

}  // namespace

PoolSettings pool_settings(const Config& config, const Paths& paths, const std::string& models_path) {
    PoolSettings settings = worker_settings(config, paths);
    settings.model_source = models_path;
    settings.model_text = read_file(models_path);
    return settings;
}

PoolSettings pool_settings(const Config& config, const Paths& paths, const DeckContext& context) {
    if (context.section.empty()) return pool_settings(config, paths, context.models_path);
    // a library read by section: the pool reads the files of the decks' section
    PoolSettings settings = worker_settings(config, paths);
    settings.model_source = context.models_path;
    settings.model_sections = {context.section};
    if (!config.startup.empty()) settings.startup_lines = read_startup_lines(expand_environment(config.startup));
    return settings;
}

std::string simulated_netlist_path(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                   const std::string& name) {
    if (config.corner(corner).age == "aged") return aged_netlist_path(paths.build + "/netlists", corner, name);
    return prepared_path(paths, flavour, name);
}

std::string aged_netlist_path(const std::string& folder, const std::string& corner, const std::string& name) {
    return folder + "/" + corner + "/" + name + ".sp";
}

StageTotals characterise_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner_name,
                               const std::vector<std::string>& cells, double least_last) {
    auto start = std::chrono::steady_clock::now();

    std::vector<std::string> names;
    for (const std::string& cell : cells) names.push_back(cell_name(config, cell, flavour));
    KitLibrary kit = corner_kit(config, flavour, corner_name, std::set<std::string>(names.begin(), names.end()));
    DeckContext context = deck_context(config, paths, corner_name, kit);

    // a cell kept out of the libraries keeps the slew index of its candidate library
    size_t kept_out = static_cast<size_t>(std::count_if(cells.begin(), cells.end(), [&](const std::string& cell) { return config.is_candidate(cell); }));
    if (kept_out > 0 && kept_out < cells.size()) throw Error("candidate cells and library cells are characterised apart");
    if (kept_out > 0) context.slew_ratio = config.candidates.slew_ratio;

    std::vector<CellContext> contexts;
    for (const std::string& name : names)
        contexts.push_back(cell_context(paths, flavour, name, simulated_netlist_path(config, paths, flavour, corner_name, name)));
    Pool pool(pool_settings(config, paths, context));

    std::vector<CellTables> tables = characterise(context, contexts, kit, flavour, pool, least_last);
    for (const CellTables& cell : tables) write_file_atomic(tables_path(paths, corner_name, cell.cell), to_json(cell).dump(1) + "\n");

    StageTotals totals;
    totals.jobs = pool.totals().jobs;
    totals.hits = pool.totals().hits;
    totals.misses = pool.totals().misses;
    totals.simulated_points = pool.totals().simulated_points;
    totals.simulated_seconds = pool.totals().simulated_seconds;
    totals.run_seconds = pool.totals().run_seconds;
    totals.process_seconds = pool.totals().process_seconds;
    totals.workers = pool.workers();
    totals.wall_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (const CellTables& cell : tables)
        for (const ArcTables& arc : cell.arcs)
            for (const StateTables& state : arc.states) totals.last_slew = std::max(totals.last_slew, state.cell_rise.slews.back());
    return totals;
}

std::vector<std::vector<std::string>> grid_groups(const Config& config, const CellSet& set, const std::string& flavour) {
    std::vector<std::vector<std::string>> groups;
    for (const std::string& name : set.corners_of_flavour(flavour)) {
        auto joined = std::find_if(groups.begin(), groups.end(), [&](const std::vector<std::string>& group) {
            return same_conditions(config.corner(group.front()), config.corner(name));
        });
        if (joined == groups.end())
            groups.push_back({name});
        else
            joined->push_back(name);
    }
    return groups;
}

std::vector<std::string> default_write_cells(const Config& config, const std::string& flavour, const std::string& corner, bool candidates) {
    config.corner(corner);
    for (const CellSet* set : {&config.release, &config.sample}) {
        if (candidates) {
            std::vector<std::string> built = config.candidates_built(*set, flavour, corner);
            if (!built.empty()) return built;
        } else if (set->writes(flavour, corner)) {
            return set->cells_of(corner);
        }
    }
    throw Error(std::string("neither the release nor the sample builds ") + (candidates ? "candidates" : "a library") + " of " + flavour +
                " at " + corner + "; name the cells with --cells");
}

std::string write_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner_name,
                        const std::vector<std::string>& cells, const LibraryTarget& target) {
    const Corner& corner = config.corner(corner_name);
    std::vector<std::string> names;
    for (const std::string& cell : cells) names.push_back(cell_name(config, cell, flavour));
    KitLibrary kit = corner_kit(config, flavour, corner_name, std::set<std::string>(names.begin(), names.end()));
    same_process(corner, kit);
    std::string lef_path = config.lef(flavour);
    std::string lef = read_file(lef_path);

    LibraryInfo info;
    info.name = target.name;
    info.corner = corner_name;
    info.pins = PgPins{config.netlist_rules.power, config.netlist_rules.ground, config.netlist_rules.nwell, config.netlist_rules.pwell};
    info.header = kit.header();
    info.vdd = corner_supply(corner, kit.header());
    info.temperature = corner.temperature;
    info.comment = {
        "Generated by epoch-arcs (epoch-arcs write) from its own ngspice runs of the",
        "kit's transistor netlists. Do not edit; run the write stage again.",
        "",
        "corner       " + corner_name,
        "process      " + corner.process,
        "supply       " + general(info.vdd, 6) + " V",
        "temperature  " + general(corner.temperature, 6) + " C",
        "age          " + corner.age,
        "thresholds   delay at " + general(info.header.input_threshold_rise, 4) + "% in and out, slew " +
            general(info.header.slew_lower_rise, 4) + "% to " + general(info.header.slew_upper_rise, 4) + "%, " +
            (config.input_edge.cell.empty() ? "straight input ramp" : "input edge of a gate"),
    };
    if (!config.input_edge.cell.empty()) {
        info.waveform = deck_context(config, paths, corner_name, kit).waveform;
        info.comment.push_back("input edge   " + info.waveform.source + ",");
        info.comment.push_back("             stretched to each slew (normalized_driver_waveform epoch_arcs_rise, epoch_arcs_fall)");
    }
    if (config.capacitance != CapacitanceCharge::whole_edge || config.capacitance_least) {
        std::string slew = config.capacitance_slew > 0 ? general(config.capacitance_slew * 1e12, 6) + " ps" : std::string("the first slew");
        std::string load = config.capacitance_lightest_load ? "the library's lightest load" : "the pin's first load";
        info.comment.push_back("capacitance  the charge " + capacitance_charge_text(config.capacitance) + ", at " + slew + " and " + load + ",");
        if (config.capacitance_least)
            info.comment.push_back("             the ranges' least " + capacitance_charge_text(*config.capacitance_least) + ",");
        info.comment.push_back("             each over the input's swing by then");
    }
    bool aged = corner.age == "aged";
    bool derated = aged && target.derates;
    info.aged = derated;
    std::set<std::string> dropped = derated ? read_dropped(paths, corner_name) : std::set<std::string>{};
    std::vector<std::string> csv_rows;
    if (aged) {
        std::vector<std::string> lines = aged_header(config, paths, flavour, corner_name, names);
        info.comment.insert(info.comment.end(), lines.begin(), lines.end());
    }
    if (aged && !derated) info.comment.push_back("derates      none: no fresh library of these cells at this supply");
    info.comment.insert(info.comment.end(), target.note.begin(), target.note.end());

    std::vector<CellView> views;
    for (const std::string& name : names) {
        CellView view;
        std::string found_path = discovery_path(paths, flavour, name);
        std::string table_path = tables_path(paths, corner_name, name);
        try {
            view.found = discovery_from_json(nlohmann::json::parse(read_file(found_path)));
            view.tables = cell_tables_from_json(nlohmann::json::parse(read_file(table_path)), table_path);
        } catch (const nlohmann::json::exception& error) {
            throw Error(name + ": " + error.what());
        }
        if (view.tables.corner != corner_name || view.tables.flavour != flavour)
            throw Error(table_path + ": tables of another corner or flavour");
        view.area = lef_area(lef, name, lef_path);
        if (derated) view.derates = fit_cell_derates(config, paths, view, corner_name, dropped, csv_rows);
        views.push_back(view);

        // the netlist that was simulated, beside the library; an aged one is there already
        std::string simulated = simulated_netlist_path(config, paths, flavour, corner_name, name);
        std::string beside = aged_netlist_path(paths.build + "/netlists", corner_name, name);
        if (simulated != beside) write_file_atomic(beside, read_file(simulated));
    }
    write_file_atomic(target.path, write_liberty(info, views));
    if (derated) {
        std::string csv = "# generated by epoch-arcs write beside " + target.name + ".lib; k x fresh + c x slew, scalar with c = 0\n" +
                          derates_csv_header() + "\n";
        for (const std::string& row : csv_rows) csv += row + "\n";
        // one corner folder holds every flavour's library, so each table of derates is named after its own
        write_file_atomic((std::filesystem::path(target.path).parent_path() / (target.name + ".derates.csv")).string(), csv);
    }
    return target.path;
}

std::vector<std::string> candidate_corners(const Config& config, const CellSet& set, const std::string& flavour) {
    std::vector<std::string> corners;
    for (const std::string& corner : config.candidates.corners_of_flavour(flavour))
        if (!config.candidates_built(set, flavour, corner).empty()) corners.push_back(corner);
    return corners;
}

std::vector<std::string> write_candidates(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                          const std::vector<std::string>& cells) {
    std::vector<std::string> written;
    for (const std::string& cell : cells)
        written.push_back(write_stage(config, paths, flavour, corner, {cell}, candidate_target(paths, cell_name(config, cell, flavour), flavour, corner)));
    return written;
}

UnequalInputs unequal_loads_inputs(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner_name) {
    UnequalInputs inputs;
    inputs.cell = cell_name(config, config.unequal_loads.cell, flavour);
    inputs.aged = config.corner(corner_name).age == "aged";
    inputs.netlist = simulated_netlist_path(config, paths, flavour, corner_name, inputs.cell);
    inputs.written = library_target(paths, flavour, corner_name).path;
    // a cell that no check keeps out is timed in the library that holds it
    bool candidate = config.is_candidate(inputs.cell);
    inputs.candidate = candidate ? candidate_target(paths, inputs.cell, flavour, corner_name).path : inputs.written;

    if (!std::filesystem::exists(inputs.netlist)) {
        std::string stage = inputs.aged ? "epoch-arcs age or release" : "epoch-arcs discover, sample or release";
        throw Error(inputs.netlist + ": no netlist of " + inputs.cell + " at " + corner_name + "; build it first (" + stage + ")");
    }
    if (inputs.aged) {
        std::vector<AgeSource> sources;
        try {
            sources = age_sources(read_file(inputs.netlist), inputs.cell);
        } catch (const Error& error) {
            throw Error(inputs.netlist + ": " + error.what());
        }
        if (sources.empty()) throw Error(inputs.netlist + ": no VAGE_ source in " + inputs.cell + ", so it is not an aged netlist");
    }
    if (!std::filesystem::exists(inputs.candidate))
        throw Error(inputs.candidate + ": no " + (candidate ? "candidate " : "") + "library of " + inputs.cell + " at " + corner_name +
                    "; build it first (epoch-arcs release)");
    return inputs;
}

UnequalReport unequal_loads_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner_name) {
    UnequalInputs inputs = unequal_loads_inputs(config, paths, flavour, corner_name);
    KitLibrary kit = corner_kit(config, flavour, corner_name, {inputs.cell});
    DeckContext context = deck_context(config, paths, corner_name, kit);
    CellContext cell = cell_context(paths, flavour, inputs.cell, inputs.netlist);
    Pool pool(pool_settings(config, paths, context));
    const UnequalLoads& loads = config.unequal_loads;
    std::vector<PlannedRun> plan = plan_unequal_loads(cell.found, loads.heavy, loads.light, loads.input_slew);
    std::string folder = paths.build + "/checks/unequal_loads/" + corner_name + "/" + flavour;
    std::filesystem::remove_all(folder);
    UnequalReport report = check_unequal_loads(context, cell, pool, inputs.candidate, plan, loads.first_window_of(corner_name),
                                               paths.sta + "/arrivals.tcl", folder);
    report.flavour = flavour;
    report.netlist = inputs.netlist;
    report.aged = inputs.aged;
    return report;
}

}  // namespace epoch
