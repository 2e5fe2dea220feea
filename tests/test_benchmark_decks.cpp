// ---------------------------------------------------------------------------
// test_benchmark_decks.cpp  table and point decks of the sky130 benchmark
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "base/config.h"
#include "base/error.h"
#include "base/process.h"
#include "base/text.h"
#include "flow/benchmark_decks.h"
#include "flow/flow.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "support.h"

namespace {

using epoch::BenchmarkDeck;
using epoch::BenchmarkDecks;
using epoch::Config;
using epoch::general;
using epoch::support::contains;
using epoch::support::failure_of;

const std::string nand2 = "sky130_fd_sc_hd__nand2_1";
const std::string corner = "ref_tt_1p80v_25c";

const Config& sky130() {
    static const Config config = Config::load(epoch::support::source_dir() + "/config/sky130.toml");
    return config;
}

epoch::Paths scratch_paths(const std::string& name) {
    epoch::Paths paths;
    paths.build = epoch::support::scratch(name);
    paths.decks = epoch::support::source_dir() + "/decks";
    paths.kit_library = sky130().kit_library;
    return paths;
}

epoch::DeckContext nand2_context() {
    epoch::KitLibrary kit = epoch::corner_kit(sky130(), "", corner, {nand2});
    return epoch::deck_context(sky130(), scratch_paths("benchmark_context"), corner, kit);
}

epoch::CellContext nand2_cell() {
    epoch::SpiceLibrary library = epoch::SpiceLibrary::read(sky130().netlist(""));
    epoch::CellContext cell;
    cell.found = epoch::discover(epoch::flatten(library, nand2, sky130().netlist_rules));
    cell.netlist = epoch::prepare_for_ngspice(library, nand2, sky130().netlist_rules);
    cell.ports = epoch::SpiceLibrary::parse(cell.netlist, "prepared").ports(nand2);
    return cell;
}

std::string seconds(double value) { return general(value, 10); }

// a characterised table of nand2_1 A->Y at the corner, on the index given
void write_tables(const epoch::Paths& paths, const std::vector<double>& slews, const std::vector<double>& loads, std::uint32_t side) {
    epoch::CellTables tables;
    tables.cell = nand2;
    tables.corner = corner;
    tables.vdd = 1.8;
    tables.temperature = 25;
    epoch::StateTables state;
    state.state.side = side;
    state.label = "B=1";
    for (epoch::Table* table : {&state.cell_rise, &state.cell_fall, &state.rise_transition, &state.fall_transition}) {
        table->slews = slews;
        table->loads = loads;
        table->values.assign(slews.size() * loads.size(), 1e-11);
    }
    tables.arcs.push_back(epoch::ArcTables{"A", "Y", epoch::Sense::negative_unate, "del_1_7_7", {state}});
    tables.pins.push_back(epoch::PinCapacitance{"A", {epoch::CapacitanceState{0, 2e-15, 2e-15, 2e-15, 2e-15}}});
    epoch::write_file_atomic(paths.build + "/tables/" + corner + "/" + nand2 + ".json", epoch::to_json(tables).dump(1) + "\n");
}

}  // namespace

TEST(BenchmarkDecks, OneDeckAPointEachCarryingItsSlewAndLoad) {
    epoch::CellContext cell = nand2_cell();
    const std::vector<double> slews = {10e-12, 122.474e-12, 2121.3e-12}, loads = {0.5e-15, 166.636e-15};
    BenchmarkDecks decks = epoch::benchmark_decks(nand2_context(), cell, epoch::named_arc(cell.found, "A->Y"), slews, loads, 64);

    EXPECT_EQ(decks.table.points, 6);
    EXPECT_TRUE(contains(decks.table.deck, "set slews = ( 1e-11 1.22474e-10 2.1213e-09 )")) << decks.table.deck;
    EXPECT_TRUE(contains(decks.table.deck, "set loads = ( 5e-16 1.66636e-13 )"));
    EXPECT_TRUE(contains(decks.table.deck, "\n.lib \"" + sky130().models("tt") + "\" tt\n"));
    EXPECT_TRUE(contains(decks.label, "A->Y state B=1 at " + corner)) << decks.label;

    ASSERT_EQ(decks.points.size(), slews.size() * loads.size());
    std::set<std::string> files;
    for (size_t k = 0; k < decks.points.size(); ++k) {
        const BenchmarkDeck& point = decks.points[k];
        SCOPED_TRACE(point.file);
        size_t i = k / loads.size(), j = k % loads.size();
        EXPECT_EQ(point.points, 1);
        EXPECT_EQ(point.slew_index, static_cast<int>(i));
        EXPECT_EQ(point.load_index, static_cast<int>(j));
        EXPECT_EQ(point.file, "point-" + std::to_string(i) + "-" + std::to_string(j) + ".sp");
        EXPECT_TRUE(contains(point.deck, "set slews = ( " + seconds(slews[i]) + " )\n")) << point.deck;
        EXPECT_TRUE(contains(point.deck, "set loads = ( " + seconds(loads[j]) + " )\n"));
        EXPECT_TRUE(contains(point.deck, "slew=" + seconds(slews[i]) + " load=" + seconds(loads[j]) + " "));
        files.insert(point.file);
    }
    EXPECT_EQ(files.size(), decks.points.size());

    // the last point deck differs from the table deck in its index alone
    std::string last = decks.points.back().deck;
    last.replace(last.find("set slews = ( 2.1213e-09 )"), 26, "set slews = ( 1e-11 1.22474e-10 2.1213e-09 )");
    last.replace(last.find("set loads = ( 1.66636e-13 )"), 27, "set loads = ( 5e-16 1.66636e-13 )");
    last.replace(last.find("slew=2.1213e-09 load=1.66636e-13"), 32, "slew=1e-11 load=5e-16");
    last.replace(last.find("set last_load = 1.66636e-13"), 27, "set last_load = 5e-16");
    last.replace(last.find("set last_slew = 2.1213e-09"), 26, "set last_slew = 1e-11");
    EXPECT_EQ(last, decks.table.deck);
}

TEST(BenchmarkDecks, EachPointDeckStartsFromItsOwnGuess) {
    epoch::CellContext cell = nand2_cell();
    const epoch::Arc& arc = epoch::named_arc(cell.found, "A->Y");
    epoch::DeckContext context = nand2_context();
    const std::vector<double> slews = {10e-12, 1.5e-9}, loads = {0.5e-15, 166.636e-15};
    BenchmarkDecks decks = epoch::benchmark_decks(context, cell, arc, slews, loads, 64, {21e-12, 33e-12, 450e-12, 1.9e-9});
    EXPECT_TRUE(contains(decks.table.deck, "set d1 = " + seconds(context.first_guess) + "\n"));
    EXPECT_TRUE(contains(decks.points[0].deck, "set d1 = 2.1e-11\nset s1 = 2.1e-11\n")) << decks.points[0].deck;
    EXPECT_TRUE(contains(decks.points[1].deck, "set d2 = 3.3e-11\nset s2 = 3.3e-11\n"));
    EXPECT_TRUE(contains(decks.points[3].deck, "set d1 = 1.9e-09\n"));
    EXPECT_TRUE(contains(epoch::benchmark_decks(context, cell, arc, slews, loads, 64).points[3].deck,
                         "set d1 = " + seconds(context.first_guess) + "\n"));
    std::string message = failure_of([&] { epoch::benchmark_decks(context, cell, arc, slews, loads, 64, {21e-12, 33e-12, 450e-12}); });
    EXPECT_TRUE(contains(message, "3 guesses for 4 points")) << message;
}

TEST(BenchmarkDecks, GuessIsThePointsGreatestDelayOrSlew) {
    // each of the four figures is the greatest at one point; slews count at their threshold time
    epoch::StateTables tables;
    for (epoch::Table* table : {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition}) {
        table->slews = {10e-12, 20e-12};
        table->loads = {1e-15, 2e-15};
    }
    tables.cell_rise.values = {90e-12, 10e-12, 10e-12, 10e-12};
    tables.cell_fall.values = {-20e-12, -95e-12, 10e-12, 10e-12};
    tables.rise_transition.values = {10e-12, 10e-12, 50e-12, 10e-12};
    tables.fall_transition.values = {10e-12, 10e-12, 10e-12, 60e-12};
    std::vector<double> guesses = epoch::point_guesses(tables, 1.5, 25e-12);
    ASSERT_EQ(guesses.size(), 4u);
    EXPECT_DOUBLE_EQ(guesses[0], 90e-12);
    EXPECT_DOUBLE_EQ(guesses[1], 95e-12);
    EXPECT_DOUBLE_EQ(guesses[2], 75e-12);
    EXPECT_DOUBLE_EQ(guesses[3], 90e-12);

    // the least guess holds where every figure is under it
    std::fill(tables.cell_rise.values.begin(), tables.cell_rise.values.end(), 5e-12);
    std::fill(tables.cell_fall.values.begin(), tables.cell_fall.values.end(), 5e-12);
    std::fill(tables.rise_transition.values.begin(), tables.rise_transition.values.end(), 5e-12);
    std::fill(tables.fall_transition.values.begin(), tables.fall_transition.values.end(), 5e-12);
    EXPECT_EQ(epoch::point_guesses(tables, 1.5, 25e-12), std::vector<double>(4, 25e-12));
}

TEST(BenchmarkDecks, LoadDeckLoadsTheModelsAndRunsNothing) {
    epoch::CellContext cell = nand2_cell();
    BenchmarkDecks decks =
        epoch::benchmark_decks(nand2_context(), cell, epoch::named_arc(cell.found, "B->Y"), {10e-12, 20e-12}, {0.5e-15}, 64);
    const std::string& point = decks.points.front().deck;
    const std::string& load = decks.load.deck;
    EXPECT_EQ(decks.load.points, 0);
    EXPECT_EQ(load.substr(0, load.find(".control")), point.substr(0, point.find(".control")));
    EXPECT_TRUE(contains(load, "\n.control\necho \"@done\"\nquit\n.endc\n.end\n")) << load;
    EXPECT_FALSE(contains(load, "tran "));
    EXPECT_TRUE(contains(load, "\n.lib \"" + sky130().models("tt") + "\" tt\n"));
    EXPECT_TRUE(contains(load, "\nxdut a b vss vss vdd vdd y " + nand2 + "\n")) << load;
}

TEST(BenchmarkDecks, ControlSectionMissingOrTwiceFails) {
    EXPECT_TRUE(contains(failure_of([] { epoch::load_only_deck("* title\nr1 a 0 1k\n.end\n", "plain.sp"); }), "plain.sp"));
    EXPECT_THROW(epoch::load_only_deck("* title\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", "twice.sp"), epoch::Error);
    EXPECT_THROW(epoch::load_only_deck("* title\n.endc\nop\n.control\n.end\n", "backwards.sp"), epoch::Error);
    EXPECT_EQ(epoch::load_only_deck("* title\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n", "small.sp"),
              "* title\nr1 a 0 1k\n.control\necho \"@done\"\nquit\n.endc\n.end\n");
}

TEST(BenchmarkDecks, UnknownArcFailsWithTheCellsArcs) {
    epoch::CellContext cell = nand2_cell();
    std::string message = failure_of([&] { epoch::named_arc(cell.found, "Y->A"); });
    EXPECT_TRUE(contains(message, "no arc Y->A (its arcs: A->Y, B->Y)")) << message;
    EXPECT_THROW(epoch::named_arc(cell.found, "A-Y"), epoch::Error);
    EXPECT_THROW(epoch::named_arc(cell.found, "a->y"), epoch::Error);
    EXPECT_EQ(epoch::named_arc(cell.found, "B->Y").related, "B");
}

TEST(BenchmarkDecks, TableOverThePointLimitFails) {
    epoch::CellContext cell = nand2_cell();
    const epoch::Arc& arc = epoch::named_arc(cell.found, "A->Y");
    epoch::DeckContext context = nand2_context();
    std::vector<double> eight = {10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 1280e-12};
    std::vector<double> loads = {1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15, 64e-15, 128e-15};
    EXPECT_EQ(epoch::benchmark_decks(context, cell, arc, eight, loads, 64).points.size(), 64u);
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_decks(context, cell, arc, eight, loads, 63); }), "64 points are over"));
    EXPECT_THROW(epoch::benchmark_decks(context, cell, arc, {}, loads, 64), epoch::Error);
}

TEST(BenchmarkDecks, StageTakesTheCharacterisedIndex) {
    epoch::Paths paths = scratch_paths("benchmark_stage");
    const std::vector<double> slews = {10e-12, 1.5e-9, 2.1213e-9}, loads = {0.5e-15, 1.31655e-15};
    write_tables(paths, slews, loads, 0b10);
    BenchmarkDecks decks = epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Y", corner);
    EXPECT_EQ(decks.slews, slews);
    EXPECT_EQ(decks.loads, loads);
    EXPECT_EQ(decks.points.size(), 6u);
    EXPECT_TRUE(contains(decks.spiceinit, "set num_threads=1\n")) << decks.spiceinit;
    EXPECT_TRUE(contains(decks.spiceinit, "set ngbehavior=hsa\n")) << decks.spiceinit;

    std::string folder = paths.build + "/decks";
    epoch::write_benchmark_decks(decks, folder);
    std::vector<std::string> lines = epoch::split(epoch::trim(epoch::read_file(folder + "/decks.txt")), '\n');
    ASSERT_EQ(lines.size(), 2u + 1u + 6u + 1u);
    EXPECT_EQ(lines[2], "table.sp 6 - - - -");
    EXPECT_EQ(lines[3], "point-0-0.sp 1 0 0 1e-11 5e-16");
    EXPECT_EQ(lines[8], "point-2-1.sp 1 2 1 2.1213e-09 1.31655e-15");
    EXPECT_EQ(lines[9], "load.sp 0 0 0 1e-11 5e-16");
    EXPECT_EQ(epoch::read_file(folder + "/point-2-1.sp"), decks.points.back().deck);
    EXPECT_EQ(epoch::read_file(folder + "/.spiceinit"), decks.spiceinit);
}

TEST(BenchmarkDecks, StageRefusesBadCellArcAndTables) {
    epoch::Paths paths = scratch_paths("benchmark_refusals");
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_stage(sky130(), paths, "sky130_fd_sc_hd__nokit_1", "", "A->Y", corner); }),
                         "is not a cell of"));
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Q", corner); }), "no arc A->Q"));
    EXPECT_THROW(epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Y", "nokit_corner"), epoch::Error);

    // no tables yet, garbled tables, and tables of another first state
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Y", corner); }),
                         "run epoch-arcs characterise for it first"));
    epoch::write_file_atomic(paths.build + "/tables/" + corner + "/" + nand2 + ".json", "{\"cell\": ");
    EXPECT_THROW(epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Y", corner), epoch::Error);
    write_tables(paths, {10e-12}, {0.5e-15}, 0b00);
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_stage(sky130(), paths, nand2, "", "A->Y", corner); }), "not the one"));
    EXPECT_TRUE(contains(failure_of([&] { epoch::benchmark_stage(sky130(), paths, nand2, "", "B->Y", corner); }), "no table of B->Y"));
}

// ---------------------------------------------------------------------------
// Script
// ---------------------------------------------------------------------------

namespace {

// A table of one slew and two loads, its point decks and the load deck,
// each run by a stand-in ngspice that prints the output stored beside the
// deck and exits with the status stored there.
struct ScriptRun {
    std::string folder;
    std::map<std::string, std::string> outputs;
    std::map<std::string, int> statuses;

    ScriptRun() {
        folder = epoch::support::scratch("benchmark_script");
        outputs["table.sp"] = point_line(0, 0, "5e-16", "1.6e-11", "2.0e-11") + point_line(0, 1, "1.31655e-15", "2.1e-11", "2.6e-11");
        outputs["point-0-0.sp"] = point_line(0, 0, "5e-16", "1.6e-11", "2.0e-11");
        outputs["point-0-1.sp"] = point_line(0, 0, "1.31655e-15", "2.1e-11", "2.6e-11");
        outputs["load.sp"] = "";
        for (auto& [file, output] : outputs) output = "Circuit: * arc.sp\n" + output + "@done\n";
    }

    static std::string point_line(int i, int j, const std::string& load, const std::string& first, const std::string& second) {
        return "@point " + std::to_string(i) + " " + std::to_string(j) + " 1E-11 " + load + " 1.8 " + first + " 1.03911E-11 " + second +
               " 1.39999E-11 1\n";
    }

    int run(const std::string& index = "") {
        std::string decks = folder + "/decks", bin = folder + "/bin";
        std::filesystem::remove_all(decks);
        std::filesystem::create_directories(decks);
        std::filesystem::create_directories(bin);
        epoch::write_file_atomic(decks + "/decks.txt", index.empty() ? "# nand2_1 A->Y\n"
                                                                       "table.sp 2 - - - -\n"
                                                                       "point-0-0.sp 1 0 0 1e-11 5e-16\n"
                                                                       "point-0-1.sp 1 0 1 1e-11 1.31655e-15\n"
                                                                       "load.sp 0 0 0 1e-11 5e-16\n"
                                                                     : index);
        epoch::write_file_atomic(decks + "/.spiceinit", "set num_threads=1\n");
        for (const auto& [file, output] : outputs) {
            epoch::write_file_atomic(decks + "/" + file, "* deck\n.end\n");
            epoch::write_file_atomic(decks + "/" + file + ".out", output);
            epoch::write_file_atomic(decks + "/" + file + ".status", std::to_string(statuses.count(file) ? statuses[file] : 0) + "\n");
        }
        epoch::write_file_atomic(bin + "/ngspice", "#!/bin/sh\n[ \"$1\" = -b ] || exit 9\ncat \"$2.out\"\nexit $(cat \"$2.status\")\n");
        std::filesystem::permissions(bin + "/ngspice", std::filesystem::perms::owner_all);
        return epoch::run_logged({"bash", epoch::support::source_dir() + "/scripts/benchmark-sky130.sh", "--reuse", "--check", "0,1", "--output", folder},
                                 folder, "script.log", {{"PATH", bin + ":" + std::getenv("PATH")}}, "benchmark-sky130.sh");
    }

    std::string log() const { return epoch::read_file(folder + "/script.log"); }
};

}  // namespace

TEST(BenchmarkScript, RunsBothSidesAndComparesTheCheckPoint) {
    ScriptRun script;
    ASSERT_EQ(script.run(), 0) << script.log();
    EXPECT_TRUE(contains(script.log(), "table:  1 deck, 2 points,")) << script.log();
    EXPECT_TRUE(contains(script.log(), "points: 2 decks, one point each,"));
    EXPECT_TRUE(contains(script.log(), "ratio:  "));
    EXPECT_TRUE(contains(script.log(), "check point 0-1 edge 2: table 2.6e-11 s, point deck 2.6e-11 s, 0.0000%"));
}

TEST(BenchmarkScript, DelayJustPastATenthOfAPercentFails) {
    ScriptRun script;
    script.outputs["point-0-1.sp"] = "@point 0 0 1E-11 1.31655E-15 1.8 2.1e-11 1e-11 2.60255e-11 1e-11 1\n@done\n";
    EXPECT_EQ(script.run(), 0) << script.log();
    EXPECT_TRUE(contains(script.log(), "0.0981%")) << script.log();
    script.outputs["point-0-1.sp"] = "@point 0 0 1E-11 1.31655E-15 1.8 2.1e-11 1e-11 2.60265e-11 1e-11 1\n@done\n";
    EXPECT_EQ(script.run(), 1) << script.log();
    EXPECT_TRUE(contains(script.log(), "more than 0.1% off")) << script.log();
    // a point off the check point is reported, not gated
    script.outputs["point-0-1.sp"] = ScriptRun().outputs["point-0-1.sp"];
    script.outputs["point-0-0.sp"] = "@point 0 0 1E-11 5E-16 1.8 1.7e-11 1e-11 2.0e-11 1e-11 1\n@done\n";
    EXPECT_EQ(script.run(), 0) << script.log();
    EXPECT_TRUE(contains(script.log(), "largest difference over every point: 6.2500% (0-0 edge 1)")) << script.log();
}

TEST(BenchmarkScript, FailedOrGarbledRunsFail) {
    struct Case {
        const char* what;
        std::string file, output;
        int status;
        const char* message;
    };
    const std::vector<Case> cases = {
        {"no @done", "table.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + ScriptRun::point_line(0, 1, "1.31655e-15", "2.1e-11", "2.6e-11"), 0, "table.log: no @done line"},
        {"a point short", "table.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + "@done\n", 0, "1 points, not 2"},
        {"a point twice", "table.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + "@done\n", 0, "point 0 0 measured twice"},
        {"a garbled delay", "point-0-0.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-1x", "2e-11") + "@done\n", 0, "unparsed first delay"},
        {"another load", "point-0-1.sp", ScriptRun::point_line(0, 0, "5e-16", "2.1e-11", "2.6e-11") + "@done\n", 0, "point-0-1.log: ran another slew or load"},
        {"a point in the load deck", "load.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + "@done\n", 0, "load.log: 1 points, not 0"},
        {"a failed exit", "point-0-0.sp", ScriptRun::point_line(0, 0, "5e-16", "1.6e-11", "2e-11") + "@unsettled 0 0 1.8\n", 1, "ngspice exited with status 1 on point-0-0.sp"},
    };
    for (const Case& each : cases) {
        SCOPED_TRACE(each.what);
        ScriptRun script;
        script.outputs[each.file] = each.output;
        script.statuses[each.file] = each.status;
        EXPECT_EQ(script.run(), 1) << script.log();
        EXPECT_TRUE(contains(script.log(), each.message)) << script.log();
    }

    // an index without a point deck, or with none at the check point
    ScriptRun script;
    EXPECT_EQ(script.run("table.sp 2 - - - -\npoint-0-0.sp 1 0 0 1e-11 5e-16\nload.sp 0 0 0 1e-11 5e-16\n"), 1);
    EXPECT_TRUE(contains(script.log(), "1 point decks for a table of 2 points")) << script.log();
    EXPECT_EQ(script.run("table.sp 1 - - - -\npoint-0-0.sp 1 0 0 1e-11 5e-16\nload.sp 0 0 0 1e-11 5e-16\n"), 1);
    EXPECT_TRUE(contains(script.log(), "no point deck point-0-1.sp")) << script.log();
    EXPECT_EQ(script.run("table.sp two - - - -\n"), 1);
}
