// ---------------------------------------------------------------------------
// ageing_flow.cpp  thresholds, aged netlists and their checks
// ---------------------------------------------------------------------------
#include "flow/ageing_flow.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <list>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "ageing/threshold.h"
#include "base/error.h"
#include "base/text.h"
#include "netlist/spice_reader.h"

namespace epoch {

namespace {

std::string thresholds_path(const Paths& paths) { return paths.build + "/ageing/thresholds.json"; }

std::string percent(double share, int decimals) { return fixed(100 * share, decimals) + "%"; }

std::string millivolts(double volts) { return fixed(1e3 * volts, 3) + " mV"; }

std::string probabilities_text(const std::vector<std::string>& inputs, const std::vector<double>& probabilities) {
    std::string out;
    for (size_t k = 0; k < inputs.size(); ++k) out += (k ? " " : "") + inputs[k] + "=" + general(probabilities[k], 4);
    return out;
}

// An aged corner of any temperature is allowed: the devices are stressed at
// 100 C, where the thresholds are swept, and timed at the corner's own.
void require_aged(const Config& config, const std::string& corner) {
    if (config.corner(corner).age != "aged") throw Error("corner " + corner + " is not aged");
}

std::string degradation_text(const Corner& corner, double factor) {
    if (corner.degradation.empty())
        return "none named at process " + corner.process + ", where every model gives factor " + general(factor, 6) + " on A";
    return corner.degradation + " at process " + corner.process + ": factor " + general(factor, 6) + " on A, applied to the shift from the TT threshold";
}

// the flavour whose full names the table's cells carry
std::string table_flavour(const Config& config, const std::string& cell) {
    for (const auto& [flavour, kind] : config.flavours)
        if (config.full_name(Config::base_name(cell), flavour) == cell) return flavour;
    throw Error("table cell " + cell + " is of no configured flavour");
}

}  // namespace

std::string pmos_model(const Config& config, const std::string& flavour) {
    auto found = config.flavours.find(flavour);
    if (found == config.flavours.end()) throw Error("unknown flavour " + flavour);
    return "pmos_" + lower(found->second);
}

std::vector<Threshold> threshold_stage(const Config& config, const Paths& paths, PoolTotals* totals) {
    std::vector<Threshold> out;
    nlohmann::json json;
    json["temperature"] = threshold_temperature;
    if (totals) *totals = PoolTotals{};

    // one pool a process, because a pool includes one model file
    for (const std::string& process : threshold_processes) {
        std::string models_path = config.models(process);
        std::string model_text = read_file(models_path);
        std::vector<Threshold> swept;
        std::vector<ThresholdSweep> sweeps;
        std::vector<Job> jobs;
        for (const auto& [flavour, kind] : config.flavours) {
            ThresholdSweep sweep;
            sweep.model = pmos_model(config, flavour);
            sweep.process = process;
            sweep.temperature = threshold_temperature;
            sweep.current = threshold_current(fin_geometry(model_text, sweep.model, models_path), sweep.length);
            sweeps.push_back(sweep);
            jobs.push_back(threshold_job(paths.decks, models_path, sweep));
            swept.push_back(Threshold{flavour, sweep.model, process, sweep.current, 0});
        }

        Pool pool(pool_settings(config, paths, models_path));
        std::vector<JobResult> results = pool.run(jobs);
        if (totals) *totals += pool.totals();

        for (size_t k = 0; k < swept.size(); ++k) {
            swept[k].vth = measured_threshold(results[k].output, sweeps[k]);
            json["processes"][process][swept[k].model] = {{"flavour", swept[k].flavour}, {"current", swept[k].current}, {"vth", swept[k].vth}};
            out.push_back(swept[k]);
        }
    }
    write_file_atomic(thresholds_path(paths), json.dump(1) + "\n");
    return out;
}

std::map<std::string, Threshold> read_process_thresholds(const Paths& paths, const std::string& process) {
    std::string path = thresholds_path(paths);
    if (!std::filesystem::exists(path)) throw Error(path + ": no thresholds; run epoch-arcs threshold first");
    std::map<std::string, Threshold> out;
    try {
        nlohmann::json json = nlohmann::json::parse(read_file(path));
        if (json.at("temperature").get<double>() != threshold_temperature) throw Error(path + ": thresholds of another temperature");
        const nlohmann::json& processes = json.at("processes");
        if (!processes.contains(process)) throw Error(path + ": no thresholds at process " + process);
        for (const auto& [model, entry] : processes.at(process).items()) {
            Threshold threshold;
            threshold.model = model;
            threshold.process = process;
            threshold.flavour = entry.at("flavour").get<std::string>();
            threshold.current = entry.at("current").get<double>();
            threshold.vth = entry.at("vth").get<double>();
            if (!(threshold.vth > 0 && threshold.vth < 1) || !(threshold.current > 0))
                throw Error(path + ": " + model + " at " + process + " has a threshold of " + general(threshold.vth, 6) + " V at " +
                            general(threshold.current, 6) + " A");
            out[model] = threshold;
        }
        if (out.empty()) throw Error(path + ": no model at process " + process);
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": " + error.what());
    }
    return out;
}

std::map<std::string, double> read_thresholds(const Paths& paths) {
    std::map<std::string, double> out;
    for (const auto& [model, threshold] : read_process_thresholds(paths, "tt")) out[model] = threshold.vth;
    return out;
}

CellAgeing cell_ageing(const Paths& paths, const std::string& flavour, const std::string& name,
                       const Probabilities& stated, double factor) {
    CellContext cell = cell_context(paths, flavour, name);
    CellAgeing out;
    out.cell = name;
    out.inputs = cell.found.inputs;
    out.probabilities = input_probabilities(stated, name, cell.found.inputs);
    NbtiModel model;
    model.factor = factor;
    out.pmos = pmos_ageing(cell.found, cell.netlist, out.probabilities, model, read_thresholds(paths));
    return out;
}

std::vector<CellAgeing> age_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                  const std::vector<std::string>& cells, const Probabilities& stated, const std::string& folder) {
    require_aged(config, corner);
    double factor = config.corner_factor(corner);
    std::vector<CellAgeing> out;
    for (const std::string& cell : cells) {
        std::string name = cell_name(config, cell, flavour);
        CellAgeing ageing = cell_ageing(paths, flavour, name, stated, factor);
        std::string netlist = read_file(prepared_path(paths, flavour, name));
        write_file_atomic(aged_netlist_path(folder, corner, name), aged_netlist(netlist, name, shifts_by_device(ageing.pmos)));
        out.push_back(ageing);
    }
    return out;
}

std::vector<std::string> aged_header(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                     const std::vector<std::string>& names) {
    require_aged(config, corner);
    const Corner& found = config.corner(corner);
    NbtiModel model;
    model.factor = config.corner_factor(corner);
    std::map<std::string, double> thresholds = read_thresholds(paths);
    std::string pmos = pmos_model(config, flavour);
    auto vth = thresholds.find(pmos);
    if (vth == thresholds.end()) throw Error("no threshold of " + pmos);

    std::vector<std::string> lines = {
        "",
        "ageing       NBTI on every PMOS, as a gate-series source of its threshold shift",
        "lifetime     " + general(model.lifetime, 6) + " s (10 years)",
        "stress at    " + general(threshold_temperature, 6) + " C; the shift is held the same at every supply and",
        "             temperature, because the calibration gives no dependence on either",
        "timing at    " + general(found.temperature, 6) + " C, the corner's own temperature",
        "law          dVth = A t^n in stress, times (1 - B log10(t - t0)) in relax",
        "             (Evaluation of FPGA Design Guardband Caused by Inhomogeneous NBTI",
        "             Degradation Considering Process Variations, section III)",
        "n            " + general(model.exponent, 6),
        "A            " + general(model.a(), 6) + " x Vth0 per s^n (" + percent(model.factor * model.static_shift, 1) + " of Vth0 in the lifetime)",
        "             = " + general(model.a() * vth->second, 6) + " V per s^n for " + pmos + ", Vth0 " + millivolts(vth->second) + " at " +
            general(threshold_temperature, 6) + " C",
        "B            " + general(model.b(), 6) + " (" + percent(model.recovered, 1) + " of the shift recovered in five years of relax)",
        "degradation  " + degradation_text(found, model.factor),
        "duty         share of the lifetime in input states that hold the gate low,",
        "             inputs independent, with these probabilities of being 1:",
    };
    for (const std::string& name : names) {
        CellContext cell = cell_context(paths, flavour, name);
        lines.push_back("               " + name + "  " +
                        probabilities_text(cell.found.inputs, input_probabilities(config.probabilities, name, cell.found.inputs)));
    }
    return lines;
}

std::map<std::string, double> table_shifts(const Paths& paths, const std::string& flavour, const std::string& name, const GateLowCell& entry,
                                           const Probabilities& stated, const std::string& table_path, double factor) {
    NbtiModel model;
    model.factor = factor;
    std::map<std::string, double> thresholds = read_thresholds(paths);
    std::vector<DeviceLine> devices = top_devices(read_file(prepared_path(paths, flavour, name)), name);
    check_gate_low_rows(table_path, name, entry, devices);
    std::map<std::string, std::string> models;
    for (const DeviceLine& device : devices) models[device.name] = device.model;
    std::vector<double> probabilities = input_probabilities(stated, name, entry.inputs);

    std::map<std::string, double> out;
    for (const GateLowDevice& device : entry.pmos) {
        auto vth = thresholds.find(models.at(device.device));
        if (vth == thresholds.end()) throw Error(name + ": no threshold of " + models.at(device.device));
        out[device.device] = model.shift(stress_duty(device.low, probabilities)) * vth->second;
    }
    return out;
}

std::vector<AgedCell> aged_cells(const Config& config, const CellSet& set, const std::string& corner, bool every_cell) {
    std::vector<AgedCell> out;
    for (const std::string& flavour : set.flavours) {
        const std::vector<std::string>& corners = set.corners_of_flavour(flavour);
        if (std::find(corners.begin(), corners.end(), corner) == corners.end()) continue;
        for (const std::string& cell : every_cell ? set.cells : set.cells_of(corner)) out.push_back({flavour, cell_name(config, cell, flavour), false});
        for (const std::string& cell : config.candidates_built(set, flavour, corner)) out.push_back({flavour, cell_name(config, cell, flavour), true});
    }
    return out;
}

void check_table_cells(const Config& config, const std::map<std::string, GateLowCell>& table, const std::string& table_path,
                       const std::vector<AgedCell>& cells, const std::string& corner) {
    std::set<std::string> flavours;
    for (const AgedCell& cell : cells) {
        if (!table.count(cell.name))
            throw Error(cell.name + " has an aged netlist at " + corner + " but no rows in " + table_path);
        flavours.insert(cell.flavour);
    }
    for (const std::string& flavour : flavours) {
        std::string netlist = config.netlist(flavour);
        SpiceLibrary library = SpiceLibrary::read(netlist);
        for (const auto& [name, entry] : table)
            if (table_flavour(config, name) == flavour && !library.has(name))
                throw Error(table_path + ": " + name + ": rows for a cell that " + netlist + " lacks");
    }
}

std::vector<PairingReport> pairing_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& corner,
                                         const std::string& table_path, const Probabilities& stated, const std::string& folder) {
    require_aged(config, corner);
    std::map<std::string, GateLowCell> table = read_gate_low_table(read_file(table_path), table_path);
    std::vector<AgedCell> cells = aged_cells(config, set, corner, !folder.empty());
    if (cells.empty()) throw Error("the " + set.name + " builds no aged cell at " + corner);
    check_table_cells(config, table, table_path, cells, corner);

    // every aged netlist written at the corner needs rows, whichever command wrote it
    std::string written_folder = paths.build + "/netlists/" + corner;
    if (folder.empty() && std::filesystem::is_directory(written_folder)) {
        for (const auto& file : std::filesystem::directory_iterator(written_folder)) {
            if (file.path().extension() != ".sp") continue;
            std::string name = file.path().stem().string();
            if (!table.count(name)) throw Error(name + " has an aged netlist at " + corner + " (" + file.path().string() + ") but no rows in " + table_path);
        }
    }

    std::vector<PairingReport> out;
    for (const AgedCell& cell : cells) {
        std::string written;
        if (folder.empty()) {
            written = aged_netlist_path(paths.build + "/netlists", corner, cell.name);
            if (!std::filesystem::exists(written)) throw Error(written + ": no aged netlist; run epoch-arcs sample or release first");
        } else {
            discover_cell(config, paths, cell.name, cell.flavour);
            age_stage(config, paths, cell.flavour, corner, {cell.name}, stated, folder);
            written = aged_netlist_path(folder, corner, cell.name);
        }
        std::map<std::string, double> shifts = table_shifts(paths, cell.flavour, cell.name, table.at(cell.name), stated, table_path,
                                                            config.corner_factor(corner));
        out.push_back(check_pairing(cell.name, read_file(written), shifts));
    }
    return out;
}

double RouteRow::error() const {
    return std::max(std::abs(source_rise - second_rise) / second_rise, std::abs(source_fall - second_fall) / second_fall);
}

bool SecondRoute::pass() const {
    if (rows.empty()) return false;
    bool slower_seen = false;
    for (const RouteRow& row : rows) {
        if (!(row.error() <= bound)) return false;
        if (row.cell == slower_cell) {
            if (!row.fresh || !(row.source_rise > row.fresh_rise)) return false;
            slower_seen = true;
        }
    }
    return slower_seen;
}

bool routes_pass(const std::vector<SecondRoute>& routes) {
    if (routes.empty()) return false;
    return std::all_of(routes.begin(), routes.end(), [](const SecondRoute& route) { return route.pass(); });
}

std::vector<SecondRoute> second_route_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& corner,
                                            const std::string& table_path, const Probabilities& stated, const std::string& folder) {
    require_aged(config, corner);
    std::map<std::string, GateLowCell> table = read_gate_low_table(read_file(table_path), table_path);
    std::vector<AgedCell> cells = aged_cells(config, set, corner, true);
    if (cells.empty()) throw Error("the " + set.name + " builds no aged cell at " + corner);
    check_table_cells(config, table, table_path, cells, corner);

    struct Planned {
        size_t route = 0;
        RouteRow row;
        ArcSweep sweeps[3];
        const CellContext* cell = nullptr;
        const DeckContext* context = nullptr;
        size_t first_job = 0;
    };
    std::vector<SecondRoute> routes;
    std::list<Planned> plans;
    std::list<CellContext> contexts;
    std::list<DeckContext> decks;
    std::vector<Job> jobs;

    for (const std::string& flavour : set.flavours) {
        std::set<std::string> names;
        for (const AgedCell& cell : cells)
            if (cell.flavour == flavour) names.insert(cell.name);
        if (names.empty()) continue;
        SecondRoute route;
        route.flavour = flavour;
        route.corner = corner;
        route.probabilities = stated.source;
        KitLibrary kit = corner_kit(config, flavour, corner, names);
        const DeckContext& context = decks.emplace_back(deck_context(config, paths, corner, kit));

        for (const AgedCell& aged : cells) {
            if (aged.flavour != flavour) continue;
            const std::string& name = aged.name;
            discover_cell(config, paths, name, flavour);
            age_stage(config, paths, flavour, corner, {name}, stated, folder);
            std::string prepared = read_file(prepared_path(paths, flavour, name));
            std::string second = delvtrand_netlist(prepared, name, table_shifts(paths, flavour, name, table.at(name), stated, table_path,
                                                                                         config.corner_factor(corner)));

            const CellContext& cell = contexts.emplace_back(cell_context(paths, flavour, name, aged_netlist_path(folder, corner, name)));
            CellContext second_cell = cell;
            second_cell.netlist = second;
            CellContext fresh_cell = cell;
            fresh_cell.netlist = prepared;

            Planned& plan = plans.emplace_back();
            plan.route = routes.size();
            plan.cell = &cell;
            plan.context = &context;
            const Arc& arc = cell.found.arcs.front();
            const ArcState& state = arc.states.front();
            TableGrid grid = kit.grid(name, arc.related, arc.output);
            plan.row.cell = name;
            plan.row.arc = arc.related + "->" + arc.output;
            plan.row.state = state_label(cell.found, arc, state);
            plan.row.slew = grid.slews.at(grid.slews.size() / 2) * context.header.time_scale;
            plan.row.load = grid.loads.at(grid.loads.size() / 2) * context.header.capacitance_scale;
            plan.row.fresh = Config::base_name(name) == "INVx8";
            if (plan.row.fresh) route.slower_cell = name;
            plan.first_job = jobs.size();

            DeckContext source_context = context, second_context = context, fresh_context = context;
            source_context.corner = corner + ", gate-series sources";
            second_context.corner = corner + ", DELVTRAND";
            fresh_context.corner = corner + ", fresh netlist";
            auto add = [&](const DeckContext& each, const CellContext& deck_cell, ArcSweep& sweep) {
                jobs.push_back(arc_job(each, deck_cell, arc, state, {plan.row.slew}, {plan.row.load}, config.first_guess, sweep));
            };
            add(source_context, cell, plan.sweeps[0]);
            add(second_context, second_cell, plan.sweeps[1]);
            if (plan.row.fresh) add(fresh_context, fresh_cell, plan.sweeps[2]);
        }
        if (route.slower_cell.empty())
            throw Error("the " + set.name + " has no INVx8 in " + flavour + ", whose aged rise is checked against its fresh rise");
        routes.push_back(route);
    }

    Pool pool(pool_settings(config, paths, decks.front()));
    std::vector<JobResult> results = pool.run(jobs);
    for (Planned& plan : plans) {
        const Arc& arc = plan.cell->found.arcs.front();
        const ArcState& state = arc.states.front();
        auto delays = [&](size_t k, double& rise, double& fall) {
            const ArcSweep& sweep = plan.sweeps[k];
            std::vector<PointReading> readings = read_arc_output(results[plan.first_job + k].output, sweep);
            StateTables tables = state_tables(*plan.context, arc, state, plan.row.state, sweep, readings);
            rise = tables.cell_rise.at(0, 0);
            fall = tables.cell_fall.at(0, 0);
        };
        delays(0, plan.row.source_rise, plan.row.source_fall);
        delays(1, plan.row.second_rise, plan.row.second_fall);
        if (plan.row.fresh) delays(2, plan.row.fresh_rise, plan.row.fresh_fall);
        routes[plan.route].rows.push_back(plan.row);
    }
    return routes;
}

std::string format_second_route(const SecondRoute& route) {
    std::ostringstream out;
    out << "second route for " << route.flavour << " at " << route.corner << " under " << route.probabilities << ", bound "
        << percent(route.bound, 1) << "\n";
    for (const RouteRow& row : route.rows) {
        out << "  " << padded(row.cell, 24) << padded(row.arc, 7) << padded(row.state, 14) << fixed(row.slew * 1e12, 1) << " ps "
            << fixed(row.load * 1e15, 2) << " fF  rise " << fixed(row.source_rise * 1e12, 3) << " / " << fixed(row.second_rise * 1e12, 3)
            << " ps  fall " << fixed(row.source_fall * 1e12, 3) << " / " << fixed(row.second_fall * 1e12, 3) << " ps  "
            << percent(row.error(), 3) << (row.error() <= route.bound ? "" : "  FAIL") << "\n";
        if (row.fresh)
            out << "    " << row.cell << " rises in " << fixed(row.source_rise * 1e12, 3) << " ps aged and " << fixed(row.fresh_rise * 1e12, 3)
                << " ps fresh" << (row.source_rise > row.fresh_rise ? "" : "  FAIL, aged is not slower") << "\n";
    }
    out << "second route: " << (route.pass() ? "PASS" : "FAIL") << " in " << route.flavour << "\n";
    return out.str();
}

std::string second_route_markdown(const std::vector<SecondRoute>& routes, const std::string& run) {
    std::ostringstream out;
    out << "# Second route for the threshold shift\n\n"
        << "Generated by `epoch-arcs second-route` (" << run << "). Do not edit.\n\n"
        << "Each cell's first arc and first side state is simulated at the middle point of its kit grid, aged once through the "
           "gate-series sources of the written aged netlist and once through `DELVTRAND` on every PMOS, with shifts from the table "
           "of gate-low states read off the netlist. Every flavour built at the corner has a section under each probability set, and "
           "a candidate cell built there is simulated with its flavour. The two routes must agree within 0.5% on both edges, and "
           "aged INVx8 must rise slower than fresh in every flavour.\n";
    for (const SecondRoute& route : routes) {
        out << "\n## " << route.flavour << ", " << route.probabilities << " at " << route.corner << "\n\n"
            << "The delays below are in picoseconds, gate-series sources against DELVTRAND.\n\n"
            << "| cell | arc | state | slew (ps) | load (fF) | rise | rise, DELVTRAND | fall | fall, DELVTRAND | worst |\n"
            << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";
        for (const RouteRow& row : route.rows)
            out << "| " << row.cell << " | " << row.arc << " | " << row.state << " | " << fixed(row.slew * 1e12, 1) << " | "
                << fixed(row.load * 1e15, 2) << " | " << fixed(row.source_rise * 1e12, 3) << " | " << fixed(row.second_rise * 1e12, 3)
                << " | " << fixed(row.source_fall * 1e12, 3) << " | " << fixed(row.second_fall * 1e12, 3) << " | " << percent(row.error(), 3)
                << " |\n";
        for (const RouteRow& row : route.rows)
            if (row.fresh)
                out << "\n" << row.cell << " rises in " << fixed(row.source_rise * 1e12, 3) << " ps aged against " << fixed(row.fresh_rise * 1e12, 3)
                    << " ps fresh (" << (row.source_rise > row.fresh_rise ? "slower" : "NOT slower") << ").\n";
        out << "\nVerdict: " << (route.pass() ? "PASS" : "FAIL") << ".\n";
    }
    return out.str();
}

// ---------------------------------------------------------------------------
// ageing check
// ---------------------------------------------------------------------------

namespace {

// The specification's factors on A and R's shifts at duty 0.5, written here
// and not read from the configuration, so that a wrong factor there fails.
struct HandFigure {
    const char* model;
    const char* process;
    double factor;
    double rvt_millivolts;
};

const HandFigure hand_figures[] = {
    {"hdm", "ff", 1.0, 22.262},
    {"hdm", "tt", 1.0, 22.262},
    {"hdm", "ss", 1.0, 22.262},
    {"idm", "ff", 3.0, 66.786},
    {"idm", "tt", 1.0, 22.262},
    {"idm", "ss", 0.3,  6.679},
};

// 0.1 x 0.5^(1/6) x (1 - B log10(5 years)), and the relax term is 0.97
const double duty_half_share = 0.086417;

const char* hand_rvt_model = "pmos_rvt";

const HandFigure* find_hand(const std::string& model, const std::string& process) {
    for (const HandFigure& hand : hand_figures)
        if (model == hand.model && process == hand.process) return &hand;
    return nullptr;
}

}  // namespace

ProcessThresholds read_all_thresholds(const Paths& paths) {
    ProcessThresholds out;
    for (const std::string& process : threshold_processes) out[process] = read_process_thresholds(paths, process);
    return out;
}

std::vector<CornerShift> corner_shifts(const Config& config, const ProcessThresholds& thresholds) {
    auto typical = thresholds.find("tt");
    if (typical == thresholds.end()) throw Error("no TT thresholds, from which every shift is taken");
    if (config.degradation.empty()) throw Error(config.path + ": no degradation model");

    std::vector<CornerShift> out;
    for (const auto& [pmos, tt] : typical->second) {
        for (const DegradationModel& model : config.degradation) {
            for (const std::string& process : threshold_processes) {
                auto at = thresholds.find(process);
                if (at == thresholds.end()) throw Error("no thresholds at process " + process);
                auto own = at->second.find(pmos);
                if (own == at->second.end()) throw Error("no threshold of " + pmos + " at process " + process);
                NbtiModel law;
                law.factor = config.degradation_factor(model.name, process);
                CornerShift row;
                row.flavour = tt.flavour;
                row.model = model.name;
                row.pmos = pmos;
                row.process = process;
                row.vth = own->second.vth;
                row.tt_vth = tt.vth;
                row.factor = law.factor;
                row.shift = law.shift(0.5) * tt.vth;
                out.push_back(row);
            }
        }
    }
    return out;
}

double ShiftCheckRow::error() const { return (computed.shift - hand) / hand; }

bool DegradationCheck::pass() const {
    if (rows.empty() || !problems.empty()) return false;
    return std::all_of(rows.begin(), rows.end(), [&](const ShiftCheckRow& row) { return std::abs(row.error()) <= bound; });
}

DegradationCheck check_degradation(const std::vector<CornerShift>& shifts) {
    DegradationCheck check;
    std::set<std::string> flavours;
    bool rvt = false;
    for (const CornerShift& computed : shifts) {
        flavours.insert(computed.pmos);
        rvt = rvt || computed.pmos == hand_rvt_model;
        const HandFigure* hand = find_hand(computed.model, computed.process);
        if (!hand) {
            check.problems.push_back(computed.pmos + ": no hand figure for model " + computed.model + " at process " + computed.process);
            continue;
        }
        ShiftCheckRow row;
        row.computed = computed;
        row.hand_factor = hand->factor;
        row.hand = computed.pmos == hand_rvt_model ? hand->rvt_millivolts * 1e-3 : computed.tt_vth * duty_half_share * hand->factor;
        check.rows.push_back(row);
    }
    if (!rvt) check.problems.push_back(std::string("no shift of ") + hand_rvt_model + ", whose hand figures are the specification's");

    for (const std::string& pmos : flavours)
        for (const HandFigure& hand : hand_figures) {
            bool found = std::any_of(shifts.begin(), shifts.end(), [&](const CornerShift& each) {
                return each.pmos == pmos && each.model == hand.model && each.process == hand.process;
            });
            if (!found) check.problems.push_back(pmos + ": no shift under model " + hand.model + " at process " + hand.process);
        }
    return check;
}

std::string format_degradation(const DegradationCheck& check) {
    std::ostringstream out;
    out << "degradation models at duty 0.5 over ten years, each shift against its hand figure within " << percent(check.bound, 1) << "\n"
        << "  flavour  model  process  vth          of TT    factor  hand   shift       of TT Vth0  hand        error\n";
    for (const ShiftCheckRow& row : check.rows) {
        const CornerShift& c = row.computed;
        bool within = std::abs(row.error()) <= check.bound;
        out << "  " << padded(c.flavour, 9) << padded(c.model, 7) << padded(c.process, 9) << padded(millivolts(c.vth), 13)
            << padded(fixed(c.vth / c.tt_vth, 4), 9) << padded(general(c.factor, 4), 8) << padded(general(row.hand_factor, 4), 7)
            << padded(millivolts(c.shift), 12) << padded(percent(c.shift / c.tt_vth, 3), 12) << padded(millivolts(row.hand), 12)
            << percent(row.error(), 3) << (within ? "" : "  FAIL, off its hand figure") << "\n";
    }
    for (const std::string& problem : check.problems) out << "  " << problem << "\n";
    out << "degradation check: " << (check.pass() ? "PASS" : "FAIL") << "\n";
    return out.str();
}

std::vector<AgeFigure> age_figures(const NbtiModel& model) {
    std::vector<AgeFigure> out;
    for (double age : {1e8, model.lifetime})
        for (double duty : {0.5, 1.0}) out.push_back({age, duty, model.shift_at(duty, age)});
    return out;
}

namespace {

// 1e8 s rather than printf's 1e+08 s
std::string age_text(double age, double lifetime) {
    std::string seconds = general(age, 6);
    size_t exponent = seconds.find("e+");
    if (exponent != std::string::npos) {
        size_t digits = seconds.find_first_not_of('0', exponent + 2);
        seconds = seconds.substr(0, exponent + 1) + (digits == std::string::npos ? "0" : seconds.substr(digits));
    }
    return seconds + " s" + (age == lifetime ? " (ten years)" : " (" + fixed(age / (lifetime / 10), 2) + " years)");
}

// TT threshold by model, for the ratios
std::map<std::string, double> typical_thresholds(const std::vector<Threshold>& thresholds) {
    std::map<std::string, double> out;
    for (const Threshold& threshold : thresholds)
        if (threshold.process == "tt") out[threshold.model] = threshold.vth;
    return out;
}

std::string ratio_to_typical(const Threshold& threshold, const std::map<std::string, double>& typical) {
    auto found = typical.find(threshold.model);
    return found == typical.end() ? "no TT" : fixed(threshold.vth / found->second, 4);
}

}  // namespace

std::string format_ageing(const AgeingReport& report) {
    std::ostringstream out;
    std::map<std::string, double> typical = typical_thresholds(report.thresholds);
    out << "thresholds at " << general(threshold_temperature, 6) << " C (constant current from each card's fins, |Vds| 50 mV, one fin, L 20 nm)\n";
    for (const Threshold& threshold : report.thresholds)
        out << "  " << padded(threshold.flavour, 3) << padded(threshold.model, 10) << padded(threshold.process, 4) << millivolts(threshold.vth)
            << " at " << fixed(threshold.current * 1e9, 1) << " nA, " << ratio_to_typical(threshold, typical) << " of TT\n";
    out << report.model.text;
    out << "the law at two ages, A calibrated at ten years\n";
    for (const AgeFigure& figure : report.ages)
        out << "  " << padded(age_text(figure.age, NbtiModel{}.lifetime), 28) << "duty " << padded(general(figure.duty, 3), 5)
            << percent(figure.shift, 3) << " of Vth0\n";
    out << format_degradation(report.degradation);
    for (const auto& [source, cells] : report.sets) {
        out << "duty and shift at TT under " << source << "\n";
        for (const CellAgeing& cell : cells) {
            out << "  " << cell.cell << "  " << probabilities_text(cell.inputs, cell.probabilities) << "\n";
            for (const PmosAgeing& device : cell.pmos)
                out << "    " << padded(device.device, 5) << padded("gate " + device.gate_net, 14) << "duty " << fixed(device.duty, 4)
                    << "  shift " << millivolts(device.shift) << " (" << percent(device.shift / device.vth0, 3) << " of Vth0)\n";
        }
    }
    return out.str();
}

std::string ageing_markdown(const AgeingReport& report, const std::string& run) {
    std::ostringstream out;
    out << "# Ageing model\n\n"
        << "Generated by `epoch-arcs age --report` (" << run << "). Do not edit.\n\n"
        << "## Thresholds\n\n"
        << "Each PMOS flavour's threshold is the |Vgs| at which a one-fin device (L = 20 nm, |Vds| = 50 mV) draws 100 nA x Weff / L "
           "at "
        << general(threshold_temperature, 6) << " C, from the project's own sweep (decks/vth.sp) with the model card of each process "
           "corner, whose HFIN and TFIN set its current.\n\n"
        << "| flavour | model | process | current (nA) | threshold (mV) | ratio to TT |\n| --- | --- | --- | ---: | ---: | ---: |\n";
    std::map<std::string, double> typical = typical_thresholds(report.thresholds);
    for (const Threshold& threshold : report.thresholds)
        out << "| " << threshold.flavour << " | " << threshold.model << " | " << threshold.process << " | " << fixed(threshold.current * 1e9, 1)
            << " | " << fixed(threshold.vth * 1e3, 3) << " | " << ratio_to_typical(threshold, typical) << " |\n";
    const StatedFigures& f = report.model.figures;
    out << "\n## Stress and recovery law\n\n"
        << "The law recomputes the two figures that the guardband paper states (Evaluation of FPGA Design Guardband Caused by "
           "Inhomogeneous NBTI Degradation Considering Process Variations, section III and Table I).\n\n"
        << "| figure | recomputed | stated | agreement |\n| --- | ---: | ---: | --- |\n"
        << "| five years of static stress | " << fixed(f.five_year_static, 3) << "% | 8.9% | agrees |\n"
        << "| duty 0.5 over ten years, B as a share of the shift | " << fixed(f.decade_duty_half, 3) << "% | 3% | not reproduced |\n"
        << "| duty 0.5 over ten years, B as points of threshold (B = " << general(f.b_points, 4) << ") | " << fixed(f.decade_duty_half_points, 3)
        << "% | 3% | not reproduced |\n\n"
        << "The stated dynamic 3% follows from neither reading of B. The libraries use the model's own values (A = "
        << general(NbtiModel{}.a(), 6) << " x Vth0 per s^n, B = " << general(NbtiModel{}.b(), 6) << ", n = 1/6). Model check: "
        << (report.model.pass ? "PASS" : "FAIL") << ".\n\n"
        << "A stays calibrated at ten years, and a shorter age ages less. The table gives the law at two ages.\n\n"
        << "| age | duty | shift (of Vth0) |\n| --- | ---: | ---: |\n";
    for (const AgeFigure& figure : report.ages)
        out << "| " << age_text(figure.age, NbtiModel{}.lifetime) << " | " << general(figure.duty, 3) << " | " << percent(figure.shift, 3) << " |\n";

    const DegradationCheck& check = report.degradation;
    out << "\n## Process corners and degradation models\n\n"
        << "Each model is a factor on A by process corner, and a shift at FF or SS is that factor times the flavour's TT shift, from "
           "the TT threshold. The FF and SS thresholds are reported, not used. Every shift is at duty 0.5 over ten years and is held to "
           "its hand figure within "
        << percent(check.bound, 1)
        << ". R's hand figures are the specification's; L's and SL's are the TT threshold times 8.6417% times the specification's "
           "factor.\n\n"
        << "| flavour | process | threshold (mV) | ratio to TT | model | factor | shift (mV) | of TT Vth0 | hand (mV) | error |\n"
        << "| --- | --- | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: |\n";
    for (const ShiftCheckRow& row : check.rows) {
        const CornerShift& c = row.computed;
        out << "| " << c.flavour << " | " << c.process << " | " << fixed(c.vth * 1e3, 3) << " | " << fixed(c.vth / c.tt_vth, 4) << " | "
            << c.model << " | " << general(c.factor, 4) << " | " << fixed(c.shift * 1e3, 3) << " | " << percent(c.shift / c.tt_vth, 3) << " | "
            << fixed(row.hand * 1e3, 3) << " | " << percent(row.error(), 3) << " |\n";
    }
    for (const std::string& problem : check.problems) out << "\n" << problem << ".\n";
    out << "\nDegradation check: " << (check.pass() ? "PASS" : "FAIL") << ".\n";

    for (const auto& [source, cells] : report.sets) {
        out << "\n## Duty and shift at TT under " << source << "\n\n"
            << "Each PMOS's duty is the share of the lifetime in input states that hold its gate low, and its shift follows from the "
               "law above with the TT factor of 1.\n\n"
            << "| cell | probabilities | device | gate | duty | shift (mV) | of Vth0 |\n| --- | --- | --- | --- | ---: | ---: | ---: |\n";
        for (const CellAgeing& cell : cells)
            for (const PmosAgeing& device : cell.pmos)
                out << "| " << cell.cell << " | " << probabilities_text(cell.inputs, cell.probabilities) << " | " << device.device << " | "
                    << device.gate_net << " | " << fixed(device.duty, 4) << " | " << fixed(device.shift * 1e3, 3) << " | "
                    << percent(device.shift / device.vth0, 3) << " |\n";
    }
    return out.str();
}

}  // namespace epoch
