// ---------------------------------------------------------------------------
// fanout_flow.cpp  the fan-out trend's decks, runs and lookups
// ---------------------------------------------------------------------------
#include "flow/fanout_flow.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "base/error.h"
#include "base/text.h"
#include "flow/derate_flow.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "spice/pool.h"

namespace epoch {

namespace {

bool holds(const std::vector<std::string>& list, const std::string& item) { return std::find(list.begin(), list.end(), item) != list.end(); }

// a written library must time by the thresholds the decks use, at the supply they run
void check_library(const LibraryHeader& library, const LibraryHeader& decks, double vdd, const std::string& path) {
    const std::vector<std::pair<double, double>> pairs = {
        {library.input_threshold_rise, decks.input_threshold_rise},   {library.input_threshold_fall, decks.input_threshold_fall},
        {library.output_threshold_rise, decks.output_threshold_rise}, {library.output_threshold_fall, decks.output_threshold_fall},
        {library.slew_lower_rise, decks.slew_lower_rise},             {library.slew_lower_fall, decks.slew_lower_fall},
        {library.slew_upper_rise, decks.slew_upper_rise},             {library.slew_upper_fall, decks.slew_upper_fall},
        {library.slew_derate, decks.slew_derate},
    };
    for (const auto& [written, used] : pairs)
        if (written != used) throw Error(path + ": the library's thresholds are not those of the decks");
    if (std::abs(library.nom_voltage - vdd) > 1e-9)
        throw Error(path + ": nom_voltage " + general(library.nom_voltage, 6) + " V, not the corner's " + general(vdd, 6) + " V");
}

// one flavour at one supply: its files, decks and sweeps
struct FanoutPlan {
    FanoutResult result;
    DeckContext fresh_context, aged_context;
    CellContext fresh_cell, aged_cell;
    std::vector<LoadsSweep> sweeps;  // each fan-out fresh, then each aged
    std::vector<size_t> jobs;        // the pool's job of each sweep
};

FanoutPlan plan_fanout(const Config& config, const Paths& paths, const std::string& flavour, const std::string& aged_corner) {
    const FanoutSettings& settings = config.fanout;
    FanoutPlan plan;
    FanoutResult& result = plan.result;
    result.flavour = flavour;
    result.aged_corner = aged_corner;
    result.fresh_corner = fresh_twin(config, aged_corner);
    result.cell = cell_name(config, settings.cell, flavour);
    result.slew = settings.input_slew;
    result.fresh_library = library_target(paths, flavour, result.fresh_corner).path;
    result.aged_library = library_target(paths, flavour, aged_corner).path;
    result.fresh_netlist = simulated_netlist_path(config, paths, flavour, result.fresh_corner, result.cell);
    result.aged_netlist = simulated_netlist_path(config, paths, flavour, aged_corner, result.cell);
    for (const std::string& file : {result.fresh_library, result.aged_library, result.fresh_netlist, result.aged_netlist})
        if (!std::filesystem::exists(file)) throw Error("the fan-out trend needs " + file);

    KitLibrary kit = corner_kit(config, flavour, aged_corner, {result.cell});
    plan.fresh_context = deck_context(config, paths, result.fresh_corner, kit);
    plan.aged_context = deck_context(config, paths, aged_corner, kit);
    plan.fresh_context.max_step = plan.aged_context.max_step = settings.max_step;
    plan.fresh_cell = cell_context(paths, flavour, result.cell, result.fresh_netlist);
    plan.aged_cell = cell_context(paths, flavour, result.cell, result.aged_netlist);
    if (plan.fresh_cell.netlist.find("VAGE_") != std::string::npos) throw Error(result.fresh_netlist + " carries a VAGE_ source, so it is not fresh");
    if (plan.aged_cell.netlist.find("VAGE_") == std::string::npos) throw Error(result.aged_netlist + " carries no VAGE_ source, so it is not aged");
    if (plan.fresh_context.vdd != plan.aged_context.vdd) throw Error(result.fresh_corner + " and " + aged_corner + " are at different supplies");
    result.supply = plan.aged_context.vdd;
    const Discovery& found = plan.fresh_cell.found;
    if (found.inputs.size() != 1 || found.outputs.size() != 1) throw Error(result.cell + ": the fan-out cell needs one input and one output");
    result.input = found.inputs.front();
    result.output = found.outputs.front();
    plan.sweeps.resize(2 * settings.fanouts.size());
    plan.jobs.resize(plan.sweeps.size());
    return plan;
}

// the deck runs and both libraries read at each fan-out
void finish_fanout(FanoutPlan& plan, const std::vector<int>& fanouts, const std::vector<JobResult>& runs) {
    FanoutResult& result = plan.result;
    LibertyGroup fresh_library = parse_liberty(read_file(result.fresh_library), result.fresh_library);
    LibertyGroup aged_library = parse_liberty(read_file(result.aged_library), result.aged_library);
    LibraryHeader fresh_header = read_header(fresh_library, result.fresh_library);
    LibraryHeader aged_header = read_header(aged_library, result.aged_library);
    check_library(fresh_header, plan.fresh_context.header, plan.fresh_context.vdd, result.fresh_library);
    check_library(aged_header, plan.aged_context.header, plan.aged_context.vdd, result.aged_library);

    for (size_t k = 0; k < fanouts.size(); ++k) {
        FanoutPoint point;
        point.fanout = fanouts[k];
        const LoadsSweep& fresh_sweep = plan.sweeps[k];
        const LoadsSweep& aged_sweep = plan.sweeps[fanouts.size() + k];
        point.fresh_spice = driver_delays(read_loads_output(runs.at(plan.jobs[k]).output, fresh_sweep), result.output, fresh_sweep.label);
        point.aged_spice = driver_delays(read_loads_output(runs.at(plan.jobs[fanouts.size() + k]).output, aged_sweep), result.output, aged_sweep.label);
        point.fresh_load = fanout_load(fresh_library, fresh_header, result.cell, result.input, point.fanout, result.fresh_library);
        point.aged_load = fanout_load(aged_library, aged_header, result.cell, result.input, point.fanout, result.aged_library);
        point.fresh_library = library_delays(fresh_library, fresh_header, result.cell, result.input, result.output, result.slew, point.fresh_load,
                                             result.fresh_library);
        point.aged_library = library_delays(aged_library, aged_header, result.cell, result.input, result.output, result.slew, point.aged_load,
                                            result.aged_library);
        result.points.push_back(point);
    }
}

}  // namespace

std::vector<std::string> fanout_corners(const Config& config, const CellSet& set, const std::string& flavour) {
    if (!holds(set.flavours, flavour)) throw Error(flavour + " is not a flavour of the " + set.name);
    const std::vector<std::string>& built = set.corners_of_flavour(flavour);
    std::vector<std::string> corners;
    for (const std::string& corner : built) {
        // the trend of the routing-structure paper is taken at the typical process
        const Corner& each = config.corner(corner);
        if (each.age != "aged" || each.process != "tt") continue;
        std::string twin = fresh_twin(config, corner);
        if (!holds(built, twin)) throw Error("the " + set.name + " builds " + flavour + " at " + corner + " but not at its fresh twin " + twin);
        for (const std::string& each : {corner, twin})
            if (!holds(set.cells_of(each), config.fanout.cell))
                throw Error("the " + set.name + " does not build " + config.fanout.cell + " at " + each);
        corners.push_back(corner);
    }
    if (corners.empty()) throw Error("the " + set.name + " builds no aged corner in " + flavour);
    return corners;
}

std::vector<FanoutResult> fanout_stage_flow(const Config& config, const Paths& paths, const std::vector<std::pair<std::string, std::string>>& runs) {
    const FanoutSettings& settings = config.fanout;
    if (runs.empty()) throw Error("no flavour and corner to run the fan-out trend at");
    std::vector<FanoutPlan> plans;
    for (const auto& [flavour, corner] : runs) {
        plans.push_back(plan_fanout(config, paths, flavour, corner));
        if (plans.back().aged_context.models_path != plans.front().aged_context.models_path)
            throw Error("the fan-out decks of " + flavour + " at " + corner + " take other models than the first, so one pool cannot run them");
    }

    // the heaviest fan-outs first, so that the two workers end together
    std::vector<Job> jobs;
    size_t count = settings.fanouts.size();
    for (size_t k = count; k-- > 0;)
        for (FanoutPlan& plan : plans)
            for (size_t age = 0; age < 2; ++age) {
                size_t sweep = age * count + k;
                plan.jobs[sweep] = jobs.size();
                jobs.push_back(fanout_job(age == 0 ? plan.fresh_context : plan.aged_context, age == 0 ? plan.fresh_cell : plan.aged_cell,
                                          FanoutDeck{settings.fanouts[k], settings.input_slew, settings.first_window}, plan.sweeps[sweep]));
            }
    Pool pool(pool_settings(config, paths, plans.front().aged_context));
    std::vector<JobResult> results = pool.run(jobs);

    std::vector<FanoutResult> out;
    for (FanoutPlan& plan : plans) {
        finish_fanout(plan, settings.fanouts, results);
        out.push_back(plan.result);
    }
    return out;
}

}  // namespace epoch
