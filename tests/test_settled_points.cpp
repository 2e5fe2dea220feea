// ---------------------------------------------------------------------------
// test_settled_points.cpp  the settled-point check: its cases, its bound,
// its library reading against a hand calculation and its run against the
// table deck
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>

#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "flow/derate_flow.h"
#include "flow/flow.h"
#include "flow/settled_points.h"
#include "kit_cell.h"
#include "spice/measure.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

const char* one_point = R"(
[[point]]
corner  = "ref_tt_0p70v_25c"
flavour = "R"
cell    = "NAND2xp5"
related = "A"
output  = "Y"
side    = "B=1"
slew_ps = 15
load_ff = 1.0
)";

std::string edited(const std::string& from, const std::string& to) {
    std::string text = one_point;
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the case");
    return text.replace(at, from.size(), to);
}

// --- the case file ------------------------------------------------------------

TEST(SettledCases, ReadsAPointInSecondsAndFarads) {
    std::vector<SettledCase> cases = read_settled_cases(one_point, "cases.toml");
    ASSERT_EQ(cases.size(), 1u);
    EXPECT_EQ(cases[0].corner, "ref_tt_0p70v_25c");
    EXPECT_EQ(cases[0].cell, "NAND2xp5");
    EXPECT_EQ(cases[0].side, "B=1");
    EXPECT_DOUBLE_EQ(cases[0].slew, 15e-12);
    EXPECT_DOUBLE_EQ(cases[0].load, 1.0e-15);
    EXPECT_TRUE(contains(cases[0].where, "cases.toml point 1"));
}

TEST(SettledCases, MissingGarbledUnknownOrEmptyFails) {
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("side    = \"B=1\"\n", ""), "x.toml"); }), "side"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("slew_ps = 15", "slew_ps = \"15\""), "x.toml"); }), "slew_ps"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("slew_ps = 15", "slew_ps = 0"), "x.toml"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("load_ff = 1.0", "load_ff = -1.0"), "x.toml"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("load_ff = 1.0", "load_ff = 1.0\nedge = \"rise\""), "x.toml"); }),
                         "unknown key edge"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases(edited("cell    = \"NAND2xp5\"", "cell    = \" \""), "x.toml"); }), "empty"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases("", "x.toml"); }), "no [[point]]"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases("[points]\n", "x.toml"); }), "unknown table or key points"));
    EXPECT_TRUE(contains(failure_of([] { read_settled_cases("[[point]\n", "x.toml"); }), "x.toml"));
}

// --- the bound: 5% of ngspice or 2 ps, whichever is larger ------------------

SettledEdge edge_at(double ngspice, double library) {
    SettledEdge edge;
    edge.ngspice = ngspice;
    edge.library = library;
    return edge;
}

TEST(SettledBound, JustInsideAndJustPastFivePercentOnBothSides) {
    EXPECT_TRUE(edge_at(100e-12, 104.99e-12).library_pass());
    EXPECT_FALSE(edge_at(100e-12, 105.01e-12).library_pass());
    EXPECT_TRUE(edge_at(100e-12, 95.01e-12).library_pass());
    EXPECT_FALSE(edge_at(100e-12, 94.99e-12).library_pass());
}

TEST(SettledBound, TwoPicosecondsUnderFortyPicoseconds) {
    EXPECT_DOUBLE_EQ(settled_bound(30e-12), 2e-12);
    EXPECT_TRUE(edge_at(30e-12, 31.99e-12).library_pass());
    EXPECT_FALSE(edge_at(30e-12, 32.01e-12).library_pass());
    EXPECT_TRUE(edge_at(30e-12, 28.01e-12).library_pass());
    EXPECT_FALSE(edge_at(30e-12, 27.99e-12).library_pass());
}

TEST(SettledBound, AWrittenDerateIsJudgedAndADroppedOneIsNot) {
    SettledEdge edge = edge_at(100e-12, 100e-12);
    edge.derate = 94e-12;
    EXPECT_TRUE(edge.pass());  // no derate written
    edge.derated = true;
    EXPECT_FALSE(edge.derate_pass());
    EXPECT_FALSE(edge.pass());
    edge.derate = 104e-12;
    EXPECT_TRUE(edge.pass());
    edge.library = 94e-12;
    EXPECT_FALSE(edge.pass());
}

TEST(SettledReport, CountsEveryMissAndFailsOnOne) {
    SettledEdge inside = edge_at(100e-12, 101e-12);
    inside.point = read_settled_cases(one_point, "x.toml").front();
    inside.output_edge = "rise";
    SettledEdge past = inside;
    past.library = 106e-12;
    EXPECT_TRUE(contains(format_settled_points({inside}), "settled points: PASS, 0 of 1 edges miss"));
    std::string both = format_settled_points({inside, past});
    EXPECT_TRUE(contains(both, "settled points: FAIL, 1 of 2 edges miss")) << both;
    EXPECT_TRUE(contains(both, "library 106.00 ps (6.00%, 6.00 ps) MISS")) << both;
    EXPECT_TRUE(contains(format_settled_points({past, inside}), "FAIL, 1 of 2"));
    EXPECT_TRUE(contains(format_settled_points({}), "settled points: FAIL"));
}

// --- the stage on a scratch build --------------------------------------------

// NAND2xp5_R discovered into a scratch build, with a made-up library whose
// four table corners all differ: at 15 ps and 1 fF, off the grid in both
// axes in its last interval, the hand figure is the mean of the corners
const char* made_up_library = R"(library (made_up) {
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (t) {
          index_1 ("10, 20");
          index_2 ("0.5, 1.5");
          values ("10, 12", "14, 20");
        }
        cell_fall (t) {
          index_1 ("10, 20");
          index_2 ("0.5, 1.5");
          values ("20, 24", "28, 36");
        }
      }
    }
  }
}
)";

struct ScratchBuild {
    Config config;
    Paths paths;
    explicit ScratchBuild(const std::string& name) : config(Config::load(support::source_dir() + "/config/asap7.toml")) {
        paths.config = support::source_dir() + "/config/asap7.toml";
        paths.build = support::scratch(name);
        paths.decks = support::source_dir() + "/decks";
        discover_cell(config, paths, "NAND2xp5", "R");
        // the input edge's driver (config [characterise] input_edge_cell)
        discover_cell(config, paths, "INVx1", "R");
    }
    std::string library(const std::string& corner) const { return library_target(paths, "R", corner).path; }
};

TEST(SettledStage, AMissingLibraryFailsBeforeAnyRun) {
    ScratchBuild build("settled-no-library");
    std::string message = failure_of([&] { settled_points_stage(build.config, build.paths, read_settled_cases(one_point, "x.toml")); });
    EXPECT_TRUE(contains(message, build.library("ref_tt_0p70v_25c"))) << message;
    EXPECT_FALSE(std::filesystem::exists(build.paths.build + "/runs"));
}

TEST(SettledStage, AStateThatTheArcLacksFails) {
    ScratchBuild build("settled-no-state");
    write_file_atomic(build.library("ref_tt_0p70v_25c"), made_up_library);
    std::string message =
        failure_of([&] { settled_points_stage(build.config, build.paths, read_settled_cases(edited("\"B=1\"", "\"B=0\""), "x.toml")); });
    EXPECT_TRUE(contains(message, "has no state B=0")) << message;
}

TEST(SettledStage, AnAgedLibraryWithoutItsDerateFailsUnlessItsCheckDroppedIt) {
    ScratchBuild build("settled-no-derate");
    std::string corner = "aged_tt_0p70v_100c";
    write_file_atomic(build.library(corner), made_up_library);
    write_file_atomic(build.library("fresh_tt_0p70v_100c"), made_up_library);
    write_file_atomic(simulated_netlist_path(build.config, build.paths, "R", corner, "NAND2xp5_ASAP7_75t_R"),
                      read_file(prepared_path(build.paths, "R", "NAND2xp5_ASAP7_75t_R")));
    std::vector<SettledCase> cases = read_settled_cases(edited("ref_tt_0p70v_25c", corner), "x.toml");
    std::string message = failure_of([&] { settled_points_stage(build.config, build.paths, cases); });
    EXPECT_TRUE(contains(message, "derate of NAND2xp5_ASAP7_75t_R/A-Y/fall is missing")) << message;

    write_dropped(build.paths, corner, {"NAND2xp5_ASAP7_75t_R/A-Y/fall", "NAND2xp5_ASAP7_75t_R/A-Y/rise"});
    std::vector<SettledEdge> edges = settled_points_stage(build.config, build.paths, cases);
    ASSERT_EQ(edges.size(), 2u);
    for (const SettledEdge& edge : edges) {
        EXPECT_TRUE(edge.dropped);
        EXPECT_FALSE(edge.derated);
    }
}

// the library's figure against the hand calculation, and ngspice's against
// the table deck run from the operating point at the same point (a second
// simulation, whose steps and windows differ, hence 1%)
TEST(SettledStage, LibraryAgainstAHandFigureAndTheRunAgainstTheTableDeck) {
    ScratchBuild build("settled-run");
    write_file_atomic(build.library("ref_tt_0p70v_25c"), made_up_library);
    std::vector<SettledEdge> edges = settled_points_stage(build.config, build.paths, read_settled_cases(one_point, "x.toml"));
    ASSERT_EQ(edges.size(), 2u);
    EXPECT_EQ(edges[0].output_edge, "fall");
    EXPECT_EQ(edges[0].input_edge, "rise");
    EXPECT_EQ(edges[1].output_edge, "rise");
    EXPECT_EQ(edges[1].input_edge, "fall");
    EXPECT_NEAR(edges[0].library, 27e-12, 1e-18);
    EXPECT_NEAR(edges[1].library, 14e-12, 1e-18);

    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    nand.context.edges_from_operating_point = true;
    nand.context.corner = "ref_tt_0p70v_25c";
    nand.context.waveform = corner_waveform(build.config, build.paths, nand.context);  // the configured input edge
    ASSERT_TRUE(nand.context.waveform.shaped());
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ArcSweep sweep;
    Job table = arc_job(nand.context, nand.cell, arc, arc.states.front(), {15e-12}, {1.0e-15}, 20e-12, sweep);
    Pool pool(support::pool_settings("settled-run-table"));
    PointReading point = read_arc_output(pool.run({table}).front().output, sweep).front();
    EXPECT_NEAR(edges[0].ngspice, point.first_delay, 0.01 * point.first_delay);
    EXPECT_NEAR(edges[1].ngspice, point.second_delay, 0.01 * point.second_delay);
    // the made-up fall lies far past the bound, and the verdict says so
    EXPECT_FALSE(edges[0].library_pass());
    EXPECT_EQ(edges[1].library_pass(), std::abs(edges[1].library - edges[1].ngspice) <= settled_bound(edges[1].ngspice));
}

// cases of two flavours at one corner each read their own flavour's kit file
TEST(SettledStage, TwoFlavoursAtOneCorner) {
    ScratchBuild build("settled-two-flavours");
    discover_cell(build.config, build.paths, "NAND2xp5", "L");
    write_file_atomic(build.library("ref_tt_0p70v_25c"), made_up_library);
    std::string low = made_up_library;
    low.replace(low.find("NAND2xp5_ASAP7_75t_R"), 20, "NAND2xp5_ASAP7_75t_L");
    write_file_atomic(library_target(build.paths, "L", "ref_tt_0p70v_25c").path, low);
    std::string text = std::string(one_point) + edited("flavour = \"R\"", "flavour = \"L\"");
    std::vector<SettledEdge> edges = settled_points_stage(build.config, build.paths, read_settled_cases(text, "x.toml"));
    ASSERT_EQ(edges.size(), 4u);
    EXPECT_EQ(edges[0].point.flavour, "R");
    EXPECT_EQ(edges[2].point.flavour, "L");
    // the low threshold voltage flavour switches sooner
    EXPECT_LT(edges[2].ngspice, edges[0].ngspice);
}
}  // namespace
