// ---------------------------------------------------------------------------
// main.cpp  the epoch-arcs command
// ---------------------------------------------------------------------------
#include <CLI/CLI.hpp>

#include <algorithm>
#include <chrono>
#include <map>
#include <filesystem>
#include <iostream>

#include "flow/ageing_flow.h"
#include "flow/benchmark_decks.h"
#include "flow/chain_flow.h"
#include "flow/compare_kit.h"
#include "flow/derate_before.h"
#include "flow/derate_flow.h"
#include "flow/device_threshold.h"
#include "flow/fanout_flow.h"
#include "flow/ring_flow.h"
#include "flow/flow.h"
#include "flow/kept_out.h"
#include "flow/mapping_flow.h"
#include "flow/pending.h"
#include "flow/release_configs.h"
#include "flow/settled_points.h"
#include "flow/fanout_paths.h"
#include "flow/signoff_report.h"
#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "liberty/slew_range.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "timing/guardband.h"

using namespace epoch;

namespace {

void print_totals(const std::string& what, const StageTotals& totals) {
    std::cout << what << ": " << totals.jobs << " decks, " << totals.hits << " from the cache, " << totals.misses << " simulated";
    if (totals.misses > 0) {
        std::cout << "; " << totals.simulated_points << " transients in " << fixed(totals.wall_seconds, 1) << " s wall ("
                  << fixed(totals.simulated_points / std::max(totals.wall_seconds, 1e-9), 2) << " transients/s); ngspice "
                  << fixed(totals.process_seconds, 1) << " s of process time in " << totals.workers << " x " << fixed(totals.run_seconds, 1)
                  << " s of the pool's wall time ("
                  << fixed(100 * totals.process_seconds / std::max(totals.workers * totals.run_seconds, 1e-9), 1) << "%)";
    }
    std::cout << std::endl;
}

std::vector<std::string> or_all(const std::vector<std::string>& given, const std::vector<std::string>& all) { return given.empty() ? all : given; }

}  // namespace

namespace {

// --flavour names one of the kit's flavours, and a kit without them takes none
void check_flavour(const epoch::Config& config, const std::string& flavour) {
    if (config.flavours.empty() && !flavour.empty()) throw epoch::Error(config.path + " has no flavours, so --flavour takes none");
    if (!config.flavours.empty() && !config.flavours.count(flavour)) throw epoch::Error("--flavour is R, L or SL, not '" + flavour + "'");
}

}  // namespace

int main(int argc, char** argv) {
    CLI::App app{"epoch-arcs: fresh and NBTI-aged Liberty for ASAP7 cells from the kit's transistor netlists"};
    app.require_subcommand(1);
    Paths paths;
    app.add_option("--config", paths.config, "configuration file")->capture_default_str();
    app.add_option("--build", paths.build, "build folder")->capture_default_str();
    app.add_option("--decks", paths.decks, "deck template folder")->capture_default_str();

    // discover
    auto* discover_command = app.add_subcommand("discover", "arcs, side states, senses, functions and PMOS gate-low states");
    std::vector<std::string> discover_cells, discover_flavours;
    bool discover_json = false;
    discover_command->add_option("cells", discover_cells, "cells, by base or full name (default: every configured cell)");
    discover_command->add_option("--flavour", discover_flavours, "R, L or SL (default: all)");
    discover_command->add_flag("--json", discover_json, "print the discovery as JSON");

    // netlist
    auto* netlist_command = app.add_subcommand("netlist", "print a cell prepared for ngspice");
    std::string netlist_cell, netlist_flavour = "R";
    netlist_command->add_option("cell", netlist_cell)->required();
    netlist_command->add_option("--flavour", netlist_flavour)->capture_default_str();

    // characterise and write
    auto* characterise_command = app.add_subcommand("characterise", "delay, slew and capacitance tables through the pool");
    auto* write_command = app.add_subcommand("write", "Liberty from the characterised tables");
    std::string flavour, corner;
    std::vector<std::string> stage_cells;
    bool require_hits = false;
    for (auto* command : {characterise_command, write_command}) {
        command->add_option("--flavour", flavour, "R, L or SL; none for a kit without flavours");
        command->add_option("--corner", corner)->required();
    }
    characterise_command->add_option("--cells", stage_cells, "cells (default: every configured cell)");
    write_command->add_option("--cells", stage_cells, "cells (default: the release's at the corner, else the sample's)");
    characterise_command->add_flag("--require-hits", require_hits, "fail unless every deck comes from the cache");
    bool candidates = false;
    write_command->add_flag("--candidate", candidates, "one candidate library per cell under build/candidates/");

    // benchmark-decks
    auto* benchmark_command = app.add_subcommand("benchmark-decks", "the first state of one arc as one table deck and as one deck a point, "
                                                                    "with the workers' .spiceinit");
    std::string benchmark_cell, benchmark_arc, benchmark_corner, benchmark_flavour, benchmark_output;
    benchmark_command->add_option("--cell", benchmark_cell)->required();
    benchmark_command->add_option("--arc", benchmark_arc, "RELATED->OUTPUT, as A->Y")->required();
    benchmark_command->add_option("--corner", benchmark_corner, "a corner at which the cell is characterised")->required();
    benchmark_command->add_option("--flavour", benchmark_flavour, "R, L or SL; none for a kit without flavours");
    benchmark_command->add_option("--output", benchmark_output, "folder of the decks")->required();

    // sample
    auto* sample_command = app.add_subcommand("sample", "the CI sample: discovery, characterisation and libraries");
    auto* release_command = app.add_subcommand("release", "every released cell, flavour and corner built so far");
    bool require_set_hits = false;
    for (auto* command : {sample_command, release_command})
        command->add_flag("--require-hits", require_set_hits, "fail unless every deck comes from the cache");
    std::vector<std::string> release_flavours;
    release_command->add_option("--flavour", release_flavours, "build these flavours of the release alone (default: every one)");

    // unequal-loads
    auto* unequal_command = app.add_subcommand("unequal-loads", "a cell whose output drives a stage inside it, in OpenSTA against ngspice "
                                                                "with one output heavy and the other light");
    std::vector<std::string> unequal_flavours;
    std::string unequal_corner, unequal_pending, unequal_output, unequal_run;
    unequal_command->add_option("--flavour", unequal_flavours, "R, L or SL; none for a kit without flavours");
    unequal_command->add_option("--corner", unequal_corner, "a corner of the candidate library; at an aged one ngspice simulates the aged netlist")
        ->required();
    unequal_command->add_option("--pending", unequal_pending,
                                "open items: a miss passes while the cell stands there by name and its written library leaves it out");
    unequal_command->add_option("--output", unequal_output, "Markdown report");
    unequal_command->add_option("--run", unequal_run, "the run reported (commit, date, command), with --output");

    // chain
    auto* chain_command = app.add_subcommand("chain", "the aged chain in OpenSTA against its transistor-level run, with the fresh "
                                                      "library alone, under one flat derate and under per-edge derates");
    bool chain_release = false;
    std::string chain_reports, chain_run;
    chain_command->add_flag("--release", chain_release, "the release chains (default: the sample's)");
    chain_command->add_option("--reports", chain_reports, "folder of the reports, chain.CORNER.md, and guardband.md where the chain runs "
                                                          "under the degradation models")->required();
    chain_command->add_option("--run", chain_run, "the run reported (commit, date, command)")->required();

    // map
    auto* map_command = app.add_subcommand("map", "the design of [mapping] mapped by Yosys and ABC onto each written library of the set, "
                                                  "proved equal to its RTL and timed in OpenSTA");
    bool map_release = false;
    std::string map_pending, map_output, map_run;
    map_command->add_flag("--release", map_release, "every flavour of the release (default: the sample's)");
    map_command->add_option("--pending", map_pending,
                            "open items: a mapping that ABC cannot make passes while it stands there with ABC's message");
    map_command->add_option("--output", map_output, "Markdown report");
    map_command->add_option("--run", map_run, "the run reported (commit, date, command), with --output");
    // fanout
    auto* fanout_command = app.add_subcommand("fanout", "an inverter driving 2, 4 and 8 of its own inputs, fresh against aged at each "
                                                        "supply, beside its written libraries and the routing-structure paper's trend");
    bool fanout_release = false;
    std::string fanout_output, fanout_run;
    fanout_command->add_flag("--release", fanout_release, "the release's flavours (default: the sample's)");
    fanout_command->add_option("--output", fanout_output, "Markdown report")->required();
    fanout_command->add_option("--run", fanout_run, "the run reported (commit, date, command)")->required();
    // rings
    auto* rings_command = app.add_subcommand("rings", "five-stage ring oscillators fresh and aged under both degradation models, "
                                                      "beside the guardband paper's Table II and the written TT libraries");
    bool rings_release = false;
    std::string rings_output, rings_run;
    rings_command->add_flag("--release", rings_release, "the release's flavours (default: the sample's)");
    rings_command->add_option("--output", rings_output, "Markdown report")->required();
    rings_command->add_option("--run", rings_run, "the run reported (commit, date, command)")->required();

    // pending
    auto* pending_command = app.add_subcommand("pending", "print the open items and fail if an accuracy gate stands on them");
    std::string pending_path = "signoff/pending";
    pending_command->add_option("file", pending_path)->capture_default_str();

    // fanout-paths
    auto* fanout_paths_command = app.add_subcommand("fanout-paths", "two-stage paths and loaded chains into gate loads in OpenSTA with the "
                                                                    "written libraries against ngspice, on the latest and earliest arrival");
    std::string fanout_paths_cases, fanout_paths_chains, fanout_paths_output, fanout_paths_run = "epoch-arcs fanout-paths";
    bool fanout_paths_kit = false;
    fanout_paths_command->add_option("--cases", fanout_paths_cases, "a file of [[path]] cases (tests/cases/fanout_paths.toml)");
    fanout_paths_command->add_option("--chains", fanout_paths_chains, "a file of [[chain]] cases (tests/cases/loaded_chains.toml)");
    fanout_paths_command->add_flag("--kit", fanout_paths_kit, "time again with the kit's libraries at corners of the kit's conditions, not gated");
    fanout_paths_command->add_option("--output", fanout_paths_output, "a Markdown report");
    fanout_paths_command->add_option("--run", fanout_paths_run, "the run reported (commit, date, command)");

    // settled-points
    auto* settled_command = app.add_subcommand("settled-points", "arc points of the written libraries and their derates against ngspice, "
                                                                 "each input edge from the cell's operating point");
    std::string settled_cases;
    settled_command->add_option("--cases", settled_cases, "a file of [[point]] cases (tests/cases/settled_points.toml)")->required();

    // slew-range
    auto* slew_range_command = app.add_subcommand("slew-range", "output slews at max_capacitance against the library's max_transition");
    std::vector<std::string> slew_range_paths;
    slew_range_command->add_option("libraries", slew_range_paths, "written Liberty files (.lib or .lib.gz)")->required();

    // release-configs
    auto* release_configs_command = app.add_subcommand("release-configs", "signoff's release, candidate and sample configurations against the "
                                                                          "release set, [candidates] and the sample of the configuration file");
    std::vector<std::string> fresh_configs = {"signoff/release-fresh.toml", "signoff/release-corners-fresh.toml"};
    std::vector<std::string> aged_configs = {"signoff/release-aged.toml", "signoff/release-corners-aged.toml"};
    release_configs_command->add_option("--fresh", fresh_configs, "signoff configurations of the fresh corners, together")->capture_default_str();
    release_configs_command->add_option("--aged", aged_configs, "signoff configurations of the aged corners, together")->capture_default_str();
    std::vector<std::string> candidate_configs = {"signoff/fax1-candidate.toml", "signoff/fax1-candidate-aged.toml"};
    release_configs_command->add_option("--candidates", candidate_configs, "signoff configurations of the candidate libraries, together")
        ->capture_default_str();
    std::vector<std::string> sample_fresh_configs = {"signoff/sample-fresh.toml", "signoff/sample-ss-fresh.toml"};
    std::vector<std::string> sample_aged_configs = {"signoff/sample-aged.toml", "signoff/sample-ss-aged.toml"};
    release_configs_command->add_option("--sample-fresh", sample_fresh_configs, "signoff configurations of the sample's fresh corners, together")
        ->capture_default_str();
    release_configs_command->add_option("--sample-aged", sample_aged_configs, "signoff configurations of the sample's aged corners, together")
        ->capture_default_str();

    // signoff-report
    auto* report_command = app.add_subcommand("signoff-report", "Markdown summary of a signoff out folder");
    std::string report_folder, report_corner, report_run, report_output;
    report_command->add_option("folder", report_folder, "signoff out folder (build/signoff/NAME)")->required();
    report_command->add_option("--corner", report_corner, "corner of the reference table")->required();
    report_command->add_option("--run", report_run, "the run reported (commit, date, command)")->required();
    report_command->add_option("--output", report_output, "Markdown file (default: printed)");

    // compare-kit
    auto* compare_command = app.add_subcommand("compare-kit", "discovery against the kit's shipped TT Liberty");
    std::vector<std::string> compare_cells, compare_flavours;
    std::string differences_path;
    compare_command->add_option("cells", compare_cells, "cells by base name (default: every configured cell)");
    compare_command->add_option("--flavour", compare_flavours, "R, L or SL (default: all)");
    compare_command->add_option("--differences", differences_path, "known and accepted differences (default: [kit] differences)");

    // threshold, age, pairing, second-route
    auto* threshold_command = app.add_subcommand("threshold", "constant-current threshold of every PMOS flavour at FF, TT and SS and 100 C, "
                                                              "or with --library of one subcircuit PMOS per library section");
    DeviceThresholds device_thresholds;
    std::string startup_path;
    auto* library_option = threshold_command->add_option("--library", device_thresholds.sweep.library, "model library read by section");
    threshold_command->add_option("--section", device_thresholds.sections, "library sections, one deck each")->needs(library_option);
    threshold_command->add_option("--device", device_thresholds.sweep.device, "PMOS subcircuit")->needs(library_option);
    threshold_command->add_option("--width", device_thresholds.sweep.width, "W in the kit's instance units")->needs(library_option);
    threshold_command->add_option("--length", device_thresholds.sweep.length, "L in the kit's instance units")->needs(library_option);
    threshold_command->add_option("--scale", device_thresholds.sweep.scale, "metres per instance unit, the kit's .option scale")
        ->capture_default_str()->needs(library_option);
    threshold_command->add_option("--stop", device_thresholds.sweep.stop, "end of the |Vgs| sweep in volts")->needs(library_option);
    threshold_command->add_option("--temperature", device_thresholds.sweep.temperature, "degrees C")->capture_default_str()->needs(library_option);
    threshold_command->add_option("--startup", startup_path, "the kit's ngspice start-up file")->needs(library_option);
    auto* age_command = app.add_subcommand("age", "aged netlists of one flavour and corner, or with --report the ageing model's figures");
    std::string age_flavour, age_corner, age_output, age_run;
    std::vector<std::string> age_cells, age_probabilities;
    bool age_report = false;
    age_command->add_option("--flavour", age_flavour);
    age_command->add_option("--corner", age_corner);
    age_command->add_option("--cells", age_cells, "cells (default: the sample's at the corner)");
    age_command->add_flag("--report", age_report, "thresholds at FF, TT and SS, the law's figures, the degradation check, and each PMOS's duty and shift for the sample");
    age_command->add_option("--probabilities", age_probabilities, "further probability sets for the report");
    bool age_release = false;
    age_command->add_flag("--release", age_release, "the report covers the release set's flavours and cells (default: the sample's)");
    age_command->add_option("--output", age_output, "Markdown report, with --report");
    age_command->add_option("--run", age_run, "the run reported (commit, date, command), with --output");
    auto* pairing_command = app.add_subcommand("pairing", "each VAGE_ source of the aged netlists against a table of gate-low states");
    auto* route_command = app.add_subcommand("second-route", "one arc of every aged cell of the set, in each flavour, aged through gate "
                                                              "sources and through DELVTRAND");
    std::string check_corner, check_table, route_output, route_run;
    std::vector<std::string> check_probabilities;
    bool check_release = false;
    for (auto* command : {pairing_command, route_command}) {
        command->add_option("--corner", check_corner, "aged corner (default: the set's first)");
        command->add_flag("--release", check_release, "the release set's flavours, cells and candidates (default: the sample's)");
        command->add_option("--table", check_table, "gate-low states read off the netlist")->required();
        command->add_option("--probabilities", check_probabilities, "further probability sets, after the configured one");
    }
    route_command->add_option("--output", route_output, "Markdown report");
    route_command->add_option("--run", route_run, "the run reported (commit, date, command), with --output");

    // derate-check
    auto* derate_command = app.add_subcommand("derate-check", "derates read back from the aged library against direct aged runs at the "
                                                              "middles of every table's intervals");
    std::vector<std::string> derate_corners;
    std::string derate_pending, derate_output, derate_run, derate_before;
    derate_command->add_option("--corner", derate_corners, "aged corners (default: the set's)");
    derate_command->add_flag("--release", check_release, "the release set's flavours and cells (default: the sample's)");
    bool derate_as_written = false;
    derate_command->add_flag("--as-written", derate_as_written,
                             "judge each library as the set command wrote it: a derate that misses and is still written fails, and nothing is dropped");
    derate_command->add_option("--pending", derate_pending,
                               "open items: a miss is dropped from the library and passes while it stands there by name");
    derate_command->add_option("--output", derate_output, "Markdown report");
    derate_command->add_option("--run", derate_run, "the run reported (commit, date, command), with --output");
    derate_command->add_option("--before", derate_before,
                               "an earlier derate report, whose misses are set beside this run's figures (a key this run lacks fails)");

    CLI11_PARSE(app, argc, argv);

    try {
        if (*pending_command) {
            std::vector<PendingRow> rows = read_pending(read_file(pending_path), pending_path);
            int gates = 0;
            for (const PendingRow& row : rows) {
                bool gate = is_accuracy_gate(row);
                gates += gate;
                std::cout << (gate ? "GATE  " : "      ") << row.key << "  " << row.reason << "\n";
            }
            std::cout << rows.size() << " open items";
            if (gates) {
                std::cout << ", " << gates << " of them accuracy gates, which may never be pending" << std::endl;
                return 1;
            }
            std::cout << std::endl;
            return 0;
        }

        if (*slew_range_command) {
            bool pass = true;
            for (const std::string& path : slew_range_paths) {
                try {
                    std::string text = ends_with(path, ".gz") ? read_gzip(path) : read_file(path);
                    SlewRangeReport report = check_slew_range(text, path);
                    std::cout << format_slew_range(report);
                    pass = pass && report.pass();
                } catch (const Error& error) {
                    std::cout << path << ": FAIL, " << error.what() << "\n";
                    pass = false;
                }
            }
            std::cout << std::flush;
            return pass ? 0 : 1;
        }

        if (*report_command) {
            Config config = Config::load(paths.config);
            std::string text = signoff_report(report_folder, report_corner, report_run, config.flavours.empty() ? config.kit_library : "");
            if (report_output.empty()) {
                std::cout << text << std::flush;
            } else {
                write_file_atomic(report_output, text);
                std::cout << "wrote " << report_output << std::endl;
            }
            return 0;
        }

        Config config = Config::load(paths.config);
        paths.kit_library = config.kit_library;

        if (*fanout_paths_command) {
            if (fanout_paths_cases.empty() && fanout_paths_chains.empty()) throw Error("fanout-paths needs --cases, --chains or both");
            std::vector<FanoutPathCase> cases;
            std::vector<LoadedChainCase> chains;
            if (!fanout_paths_cases.empty()) cases = read_fanout_path_cases(read_file(fanout_paths_cases), fanout_paths_cases);
            if (!fanout_paths_chains.empty()) chains = read_loaded_chains(read_file(fanout_paths_chains), fanout_paths_chains);
            std::vector<FanoutPathResult> results;
            std::vector<LoadedChainResult> chain_results;
            if (!cases.empty()) results = fanout_paths_stage(config, paths, cases, fanout_paths_kit);
            if (!chains.empty()) chain_results = loaded_chains_stage(config, paths, chains, fanout_paths_kit);
            GateLoadBound bound = apply_gate_load_bound(results);
            std::string report = format_fanout_report(results, chain_results, fanout_paths_run, bound);
            std::cout << report;
            if (!fanout_paths_output.empty()) write_file_atomic(fanout_paths_output, report);
            bool pass = std::all_of(results.begin(), results.end(), [](const FanoutPathResult& result) { return result.pass(); }) &&
                        std::all_of(chain_results.begin(), chain_results.end(), [](const LoadedChainResult& result) { return result.pass(); });
            return pass ? 0 : 1;
        }

        if (*settled_command) {
            std::vector<SettledEdge> edges = settled_points_stage(config, paths, read_settled_cases(read_file(settled_cases), settled_cases));
            std::cout << format_settled_points(edges);
            bool pass = std::all_of(edges.begin(), edges.end(), [](const SettledEdge& edge) { return edge.pass(); });
            return pass ? 0 : 1;
        }

        if (*release_configs_command) {
            std::vector<ConfigurationAgreement> agreements = check_release_config_files(config, paths, fresh_configs, aged_configs);
            for (const ConfigurationAgreement& each : check_candidate_config_files(config, paths, candidate_configs)) agreements.push_back(each);
            for (const ConfigurationAgreement& each : check_sample_config_files(config, paths, sample_fresh_configs, sample_aged_configs))
                agreements.push_back(each);
            std::cout << format_release_configs(agreements) << std::flush;
            bool pass = std::all_of(agreements.begin(), agreements.end(), [](const ConfigurationAgreement& each) { return each.agrees(); });
            return pass ? 0 : 1;
        }

        if (*compare_command)
            return compare_kit(config, compare_cells, compare_flavours, differences_path.empty() ? config.differences : differences_path, std::cout);

        if (*netlist_command) {
            if (config.flavours.empty()) netlist_flavour.clear();
            SpiceLibrary library = SpiceLibrary::read(config.netlist(netlist_flavour));
            std::cout << prepare_for_ngspice(library, cell_name(config, netlist_cell, netlist_flavour), config.netlist_rules);
            return 0;
        }

        if (*discover_command) {
            for (const std::string& each_flavour : or_all(discover_flavours, config.flavour_names())) {
                for (const std::string& cell : or_all(discover_cells, config.cells)) {
                    Discovery found = discover_cell(config, paths, cell, each_flavour);
                    std::cout << (discover_json ? to_json(found).dump(1) + "\n" : describe(found)) << std::endl;
                }
            }
            return 0;
        }

        if (*threshold_command && (!device_thresholds.sweep.library.empty() || config.device_threshold)) {
            DeviceThresholds settings = device_thresholds;
            // without --library the configuration's [threshold] and [kit] give the sweep
            if (settings.sweep.library.empty()) {
                const Config::DeviceThreshold& from = *config.device_threshold;
                if (config.models_pattern.find('{') != std::string::npos)
                    throw Error(config.path + ": [threshold] needs [kit] models to be one library read by section");
                double units = 1e-6 / config.netlist_rules.device_scale;
                settings.sweep.library = config.models_pattern;
                settings.sweep.device = from.device;
                settings.sweep.scale = config.netlist_rules.device_scale;
                settings.sweep.width = from.width * units;
                settings.sweep.length = from.length * units;
                settings.sweep.stop = from.stop;
                settings.sweep.temperature = from.temperature;
                settings.sections = from.sections;
                startup_path = config.startup;
            }
            std::string missing;
            if (settings.sections.empty()) missing += " --section";
            if (settings.sweep.device.empty()) missing += " --device";
            if (!(settings.sweep.width > 0)) missing += " --width";
            if (!(settings.sweep.length > 0)) missing += " --length";
            if (!(settings.sweep.stop > 0)) missing += " --stop";
            if (!missing.empty()) throw Error("threshold --library needs" + missing);
            settings.sweep.library = std::filesystem::absolute(expand_environment(settings.sweep.library)).lexically_normal().string();
            if (!startup_path.empty()) settings.startup_lines = read_startup_lines(expand_environment(startup_path));
            settings.workers = config.workers;
            settings.max_points = config.max_points;
            for (const SectionThreshold& threshold : device_threshold_stage(settings, paths))
                std::cout << settings.sweep.device << " " << threshold.section << " " << fixed(threshold.vth * 1e3, 3) << " mV at "
                          << fixed(threshold.current * 1e9, 1) << " nA, " << general(settings.sweep.temperature, 6) << " C" << std::endl;
            return 0;
        }
        if (*threshold_command) {
            PoolTotals totals;
            for (const Threshold& threshold : threshold_stage(config, paths, &totals))
                std::cout << threshold.flavour << " " << threshold.model << " " << threshold.process << " " << fixed(threshold.vth * 1e3, 3) << " mV at "
                          << fixed(threshold.current * 1e9, 1) << " nA, " << general(threshold_temperature, 6) << " C" << std::endl;
            return 0;
        }
        if (*age_command) {
            if (age_report) {
                if (!age_output.empty() && age_run.empty()) throw Error("--output needs --run, the run that made the report");
                AgeingReport report;
                report.thresholds = threshold_stage(config, paths);
                report.model = check_model(NbtiModel{});
                report.ages = age_figures(NbtiModel{});
                report.degradation = check_degradation(corner_shifts(config, read_all_thresholds(paths)));
                std::vector<Probabilities> sets = {config.probabilities};
                for (const std::string& path : age_probabilities) sets.push_back(load_probabilities(path));
                const CellSet& set = age_release ? config.release : config.sample;
                for (const Probabilities& stated : sets) {
                    std::vector<CellAgeing> cells;
                    // every cell of the set aged at any of its corners, the candidates too (FAx1_R at the operating point)
                    for (const std::string& each_flavour : set.flavours) {
                        std::vector<std::string> names;
                        for (const std::string& each_corner : set.corners_of_flavour(each_flavour)) {
                            if (config.corner(each_corner).age != "aged") continue;
                            for (const AgedCell& aged : aged_cells(config, set, each_corner, true))
                                if (aged.flavour == each_flavour && std::find(names.begin(), names.end(), aged.name) == names.end())
                                    names.push_back(aged.name);
                        }
                        for (const std::string& name : names) {
                            discover_cell(config, paths, name, each_flavour);
                            cells.push_back(cell_ageing(paths, each_flavour, name, stated, 1));
                        }
                    }
                    report.sets.push_back({stated.source, cells});
                }
                std::cout << format_ageing(report) << std::flush;
                if (!age_output.empty()) {
                    write_file_atomic(age_output, ageing_markdown(report, age_run));
                    std::cout << "wrote " << age_output << std::endl;
                }
                return report.model.pass && report.degradation.pass() ? 0 : 1;
            }
            if (age_flavour.empty() || age_corner.empty()) throw Error("age needs --flavour and --corner, or --report");
            const std::vector<std::string>& cells = age_cells.empty() ? config.sample.cells_of(age_corner) : age_cells;
            for (const CellAgeing& cell : age_stage(config, paths, age_flavour, age_corner, cells, config.probabilities, paths.build + "/netlists"))
                std::cout << "wrote " << aged_netlist_path(paths.build + "/netlists", age_corner, cell.cell) << std::endl;
            return 0;
        }
        if (*pairing_command || *route_command) {
            const CellSet& set = check_release ? config.release : config.sample;
            std::string corner_name = check_corner;
            if (corner_name.empty())
                for (const std::string& each : set.corners)
                    if (corner_name.empty() && config.corner(each).age == "aged") corner_name = each;
            if (corner_name.empty()) throw Error("the set has no aged corner; give --corner");
            std::vector<std::string> probability_sets = {""};
            probability_sets.insert(probability_sets.end(), check_probabilities.begin(), check_probabilities.end());
            if (!route_output.empty() && route_run.empty()) throw Error("--output needs --run, the run that made the report");
            bool pass = true;
            std::vector<SecondRoute> routes;
            for (const std::string& path : probability_sets) {
                Probabilities stated = path.empty() ? config.probabilities : load_probabilities(path);
                std::string stated_name = path.empty() ? "configured" : std::filesystem::path(path).stem().string();
                if (*pairing_command) {
                    // the configured set pairs the netlists that the sample or release wrote
                    std::string folder = path.empty() ? "" : paths.build + "/checks/pairing/" + stated_name;
                    bool set_pass = true;
                    for (const PairingReport& report : pairing_stage(config, set, paths, corner_name, check_table, stated, folder)) {
                        std::cout << format_pairing(report);
                        set_pass = set_pass && report.pass();
                    }
                    std::cout << "pairing under " << stated.source << ": " << (set_pass ? "PASS" : "FAIL") << std::endl;
                    pass = pass && set_pass;
                } else {
                    std::vector<SecondRoute> flavours =
                        second_route_stage(config, set, paths, corner_name, check_table, stated, paths.build + "/checks/second-route/" + stated_name);
                    for (const SecondRoute& route : flavours) std::cout << format_second_route(route) << std::flush;
                    pass = pass && routes_pass(flavours);
                    routes.insert(routes.end(), flavours.begin(), flavours.end());
                }
            }
            if (!route_output.empty()) {
                write_file_atomic(route_output, second_route_markdown(routes, route_run));
                std::cout << "wrote " << route_output << std::endl;
            }
            return pass ? 0 : 1;
        }
        if (*derate_command) {
            if (!derate_output.empty() && derate_run.empty()) throw Error("--output needs --run, the run that made the report");
            const CellSet& set = check_release ? config.release : config.sample;
            std::vector<std::string> corners = derate_corners;
            if (corners.empty())
                for (const std::string& each : set.corners)
                    if (config.corner(each).age == "aged") corners.push_back(each);
            std::vector<PendingRow> rows;
            if (!derate_pending.empty()) rows = read_pending(read_file(derate_pending), derate_pending);
            EarlierReport earlier;
            if (!derate_before.empty()) earlier = read_earlier_derates(derate_before);
            bool pass = true;
            std::vector<DerateReport> reports;
            for (const std::string& flavour_name : set.flavours) {
                const std::vector<std::string>& built = set.corners_of_flavour(flavour_name);
                for (const std::string& each : corners) {
                    if (std::find(built.begin(), built.end(), each) == built.end()) continue;
                    DerateReport report = derate_check_stage(config, set, paths, flavour_name, each);
                    std::cout << format_derate_check(report);
                    DropVerdict verdict = settle_dropped(config, set, paths, flavour_name, report, rows, !derate_pending.empty(), derate_as_written);
                    std::cout << verdict.message;
                    pass = pass && verdict.pass;
                    reports.push_back(report);
                }
            }
            SwapCandidate swap = swap_candidate(reports);
            std::cout << "exchanged-derates fault by rule: " << swap.group << " at " << swap.corner << ", " << fixed(swap.margin * 1e12, 2)
                      << " ps past the bound and both residuals" << std::endl;
            std::vector<DerateChange> changes;
            if (!derate_before.empty()) {
                changes = compare_earlier(earlier, reports);
                std::cout << format_earlier(earlier, changes) << std::flush;
                pass = pass && changes_pass(changes);
            }
            if (!derate_output.empty()) {
                std::string text = derate_markdown(reports, derate_run);
                if (!derate_before.empty()) text += earlier_markdown(earlier, changes);
                write_file_atomic(derate_output, text);
                std::cout << "wrote " << derate_output << std::endl;
            }
            return pass ? 0 : 1;
        }
        if (*characterise_command) {
            check_flavour(config, flavour);
            // library cells and candidates take slew indices of their own
            std::vector<std::string> library_cells, candidate_cells;
            for (const std::string& cell : or_all(stage_cells, config.cells)) {
                (config.is_candidate(cell) ? candidate_cells : library_cells).push_back(cell);
            }
            StageTotals totals;
            for (const std::vector<std::string>* group : {&library_cells, &candidate_cells}) {
                if (group->empty()) continue;
                StageTotals part = characterise_stage(config, paths, flavour, corner, *group);
                print_totals("characterise " + flavour + " " + corner, part);
                totals.misses += part.misses;
            }
            if (require_hits && totals.misses > 0) {
                std::cerr << "epoch-arcs: " << totals.misses << " decks missed the cache" << std::endl;
                return 1;
            }
            return 0;
        }

        if (*benchmark_command) {
            check_flavour(config, benchmark_flavour);
            BenchmarkDecks decks = benchmark_stage(config, paths, benchmark_cell, benchmark_flavour, benchmark_arc, benchmark_corner);
            write_benchmark_decks(decks, benchmark_output);
            std::cout << decks.label << ": " << decks.slews.size() << " slews x " << decks.loads.size() << " loads, 1 table deck and "
                      << decks.points.size() << " point decks in " << benchmark_output << std::endl;
            return 0;
        }

        if (*write_command) {
            check_flavour(config, flavour);
            std::vector<std::string> cells = stage_cells.empty() ? default_write_cells(config, flavour, corner, candidates) : stage_cells;
            if (candidates) {
                for (const std::string& path : write_candidates(config, paths, flavour, corner, cells)) std::cout << path << std::endl;
            } else {
                std::cout << write_stage(config, paths, flavour, corner, cells, library_target(paths, flavour, corner)) << std::endl;
            }
            return 0;
        }

        if (*chain_command) {
            config.need("chain");
            const CellSet& set = chain_release ? config.release : config.sample;
            const ChainSet& chains = config.chain.of(set);
            bool guardband = has_model_corners(config, chains);
            GuardbandPlan plan;
            if (guardband) plan = guardband_plan(config, set);
            bool pass = true;
            std::filesystem::create_directories(chain_reports);
            std::vector<ChainResult> every;
            for (const std::string& corner : chains.corners) {
                std::vector<ChainResult> results;
                for (const std::string& flavour_name : chains.flavours) {
                    ChainResult result = chain_stage_flow(config, set, paths, flavour_name, corner);
                    std::vector<double> errors = result.path_errors();
                    std::cout << "chain " << flavour_name << " at " << corner << ": " << (result.pass() ? "PASS" : "FAIL");
                    for (size_t e = 0; e < errors.size(); ++e)
                        std::cout << (e ? ", " : "; path delay against ngspice: ") << result.spice[e].input_edge << " input "
                                  << signed_percent(errors[e]) << (within_chain_bound(errors[e]) ? "" : " (past the bound)");
                    std::cout << "; SDF read back within " << fixed(result.sdf_worst() * 1e12, 5) << " ps"
                              << (result.sdf_pass() ? "" : " (past its precision)") << std::endl;
                    pass = pass && result.pass();
                    results.push_back(result);
                }
                std::string path = chain_reports + "/chain." + corner + ".md";
                std::string text = chain_report(results, corner, chain_run);
                write_file_atomic(path, text);
                std::cout << text << "wrote " << path << std::endl;
                every.insert(every.end(), results.begin(), results.end());
            }
            if (guardband) {
                std::string path = chain_reports + "/guardband.md";
                std::string text = guardband_report(every, plan, chain_run);
                write_file_atomic(path, text);
                std::cout << text << "wrote " << path << std::endl;
            }
            return pass ? 0 : 1;
        }

        if (*map_command) {
            config.need("mapping");
            if (!map_output.empty() && map_run.empty()) throw Error("--output needs --run, the run that made the report");
            const CellSet& set = map_release ? config.release : config.sample;
            std::vector<PendingRow> rows;
            if (!map_pending.empty()) rows = read_pending(read_file(map_pending), map_pending);
            bool pass = true;
            for (const std::string& key : stray_mapping_rows(config, rows)) {
                std::cout << key << ": FAIL, names no library that the sample or the release maps onto" << std::endl;
                pass = false;
            }
            std::vector<std::pair<std::string, std::string>> libraries = mapping_libraries(set);
            if (libraries.empty()) throw Error("the " + set.name + " set writes no library");
            std::vector<MappingResult> results;
            for (const auto& [flavour_name, corner_name] : libraries) {
                MappingResult result = mapping_stage(config, paths, flavour_name, corner_name);
                MappingVerdict verdict = mapping_verdict(result, rows);
                result.verdict = verdict.pass ? (result.mapped() ? "PASS" : "pending") : "FAIL";
                std::cout << format_mapping(result) << "  " << (verdict.pass ? "PASS, " : "FAIL, ") << verdict.message << std::endl;
                pass = pass && verdict.pass;
                results.push_back(result);
            }
            if (!map_output.empty()) {
                write_file_atomic(map_output, mapping_markdown(results, map_run));
                std::cout << "wrote " << map_output << std::endl;
            }
            return pass ? 0 : 1;
        }
        if (*fanout_command) {
            config.need("fanout");
            const CellSet& set = fanout_release ? config.release : config.sample;
            std::vector<std::pair<std::string, std::string>> runs;
            for (const std::string& flavour_name : set.flavours)
                for (const std::string& corner : fanout_corners(config, set, flavour_name)) runs.emplace_back(flavour_name, corner);
            std::vector<FanoutResult> results = fanout_stage_flow(config, paths, runs);
            for (const FanoutResult& result : results) std::cout << fanout_summary(result) << std::endl;
            std::string text = fanout_report(results, fanout_run);
            write_file_atomic(fanout_output, text);
            std::cout << text << "wrote " << fanout_output << std::endl;
            return 0;
        }
        if (*rings_command) {
            config.need("rings");
            RingSettings settings = load_ring_settings(config);
            RingSummary summary = ring_stage_flow(config, paths, settings, rings_release ? settings.release : settings.sample);
            for (const RingResult& result : summary.results) std::cout << ring_summary(result) << std::endl;
            std::string text = ring_report(summary, rings_run);
            write_file_atomic(rings_output, text);
            std::cout << text << "wrote " << rings_output << std::endl;
            return summary.pass() ? 0 : 1;
        }

        if (*unequal_command) {
            config.need("unequal_loads");
            if (!unequal_output.empty() && unequal_run.empty()) throw Error("--output needs --run, the run that made the report");
            std::vector<PendingRow> rows;
            if (!unequal_pending.empty()) rows = read_pending(read_file(unequal_pending), unequal_pending);
            std::vector<UnequalReport> reports;
            bool pass = true;
            if (unequal_flavours.empty()) unequal_flavours = {""};
            for (const std::string& each_flavour : unequal_flavours) {
                check_flavour(config, each_flavour);
                UnequalReport report = unequal_loads_stage(config, paths, each_flavour, unequal_corner);
                std::cout << format_unequal_loads(report);
                if (!report.equal_pass()) {
                    std::cout << report.cell << ": FAIL, the equal-load second simulation misses" << std::endl;
                    pass = false;
                }
                if (unequal_pending.empty()) {
                    pass = pass && report.unequal_pass();
                } else {
                    std::string library = unequal_loads_inputs(config, paths, each_flavour, unequal_corner).written;
                    KeptOutVerdict verdict = kept_out_verdict(report.cell, report.unequal_pass(), rows,
                                                              liberty_cells(read_file(library), library), library);
                    std::cout << report.cell << ": " << (verdict.pass ? "PASS, " : "FAIL, ") << verdict.message << std::endl;
                    pass = pass && verdict.pass;
                }
                reports.push_back(report);
            }
            if (!unequal_output.empty()) {
                write_file_atomic(unequal_output, unequal_loads_markdown(reports, unequal_run));
                std::cout << "wrote " << unequal_output << std::endl;
            }
            return pass ? 0 : 1;
        }

        if (*sample_command || *release_command) {
            bool sample = sample_command->parsed();
            const CellSet& set = sample ? config.sample : config.release;
            auto start = std::chrono::steady_clock::now();
            int misses = 0;
            std::vector<std::string> flavours = config.flavour_names();
            std::vector<std::string> discovered = set.cells;
            discovered.insert(discovered.end(), config.candidates.cells.begin(), config.candidates.cells.end());
            for (const std::string& each_flavour : flavours)
                for (const std::string& cell : discovered) discover_cell(config, paths, cell, each_flavour);
            std::cout << "discovered " << discovered.size() << " cells in " << flavours.size() << " flavours" << std::endl;
            bool aged = false;
            for (const std::string& each_corner : set.corners) aged = aged || config.corner(each_corner).age == "aged";
            auto timed = [&](const std::string& what, const StageTotals& totals) {
                print_totals(what, totals);
                misses += totals.misses;
            };
            if (aged) {
                PoolTotals totals;
                for (const Threshold& threshold : threshold_stage(config, paths, &totals))
                    std::cout << "threshold " << threshold.model << " " << threshold.process << " " << fixed(threshold.vth * 1e3, 3) << " mV"
                              << std::endl;
                misses += totals.misses;
            }
            std::vector<std::string> built_flavours = set.flavours;
            if (!release_flavours.empty()) {
                for (const std::string& each_flavour : release_flavours)
                    if (std::find(set.flavours.begin(), set.flavours.end(), each_flavour) == set.flavours.end())
                        throw Error("--flavour " + each_flavour + " is not a flavour of the release");
                built_flavours = release_flavours;
            }
            for (const std::string& each_flavour : built_flavours) {
                for (const std::vector<std::string>& group : grid_groups(config, set, each_flavour)) {
                    for (const std::string& each_corner : group)
                        if (config.corner(each_corner).age == "aged")
                            age_stage(config, paths, each_flavour, each_corner, set.cells_of(each_corner), config.probabilities,
                                      paths.build + "/netlists");

                    // libraries of one supply share a slew index reaching the furthest any of them needs
                    std::map<std::string, double> last;
                    double least = 0;
                    for (int round = 0; round < 4; ++round) {
                        for (const std::string& each_corner : group) {
                            if (last.count(each_corner) && last[each_corner] >= least * (1 - 1e-9)) continue;
                            StageTotals totals = characterise_stage(config, paths, each_flavour, each_corner, set.cells_of(each_corner), least);
                            timed("characterise " + each_flavour + " " + each_corner, totals);
                            last[each_corner] = totals.last_slew;
                            least = std::max(least, totals.last_slew);
                        }
                    }
                    for (const std::string& each_corner : group) {
                        if (last[each_corner] < least * (1 - 1e-9)) throw Error(each_corner + ": its slew index does not reach the supply's");
                        std::cout << "wrote " << write_stage(config, paths, each_flavour, each_corner, set.cells_of(each_corner),
                                                             library_target(paths, each_flavour, each_corner))
                                  << std::endl;
                    }

                    // a derate that misses at the unseen points leaves the library before it is used
                    for (const std::string& each_corner : group) {
                        if (config.corner(each_corner).age != "aged") continue;
                        std::vector<std::string> missed = leave_out_missed_derates(config, set, paths, each_flavour, each_corner);
                        for (const std::string& key : missed) std::cout << "  " << key << ": misses at the unseen points, left out of the library\n";
                        std::cout << "derates " << each_flavour << " " << each_corner << ": " << missed.size() << " left out" << std::endl;
                    }
                }
            }
            // cells kept out of the libraries, each in a library of its own
            for (const std::string& each_flavour : built_flavours) {
                for (const std::string& each_corner : candidate_corners(config, set, each_flavour)) {
                    std::vector<std::string> kept_out = config.candidates_built(set, each_flavour, each_corner);
                    if (config.corner(each_corner).age == "aged")
                        age_stage(config, paths, each_flavour, each_corner, kept_out, config.probabilities, paths.build + "/netlists");
                    timed("characterise candidates " + each_flavour + " " + each_corner,
                          characterise_stage(config, paths, each_flavour, each_corner, kept_out));
                    for (const std::string& path : write_candidates(config, paths, each_flavour, each_corner, kept_out))
                        std::cout << "wrote " << path << std::endl;
                }
            }
            double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::cout << (sample ? "sample" : "release") << " done in " << fixed(seconds, 1) << " s" << std::endl;
            if (require_set_hits && misses > 0) {
                std::cerr << "epoch-arcs: " << misses << " decks missed the cache" << std::endl;
                return 1;
            }
            return 0;
        }
    } catch (const Error& error) {
        std::cerr << "epoch-arcs: " << error.what() << std::endl;
        return 1;
    } catch (const std::exception& error) {
        std::cerr << "epoch-arcs: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
