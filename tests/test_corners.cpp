// ---------------------------------------------------------------------------
// test_corners.cpp  the kit's FF and SS corners and their shared grids
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <set>
#include <string>
#include <vector>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "flow/flow.h"
#include "kit/kit.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

Config project() { return Config::load(support::source_dir() + "/config/asap7.toml"); }

Config load_edited(const std::vector<std::pair<std::string, std::string>>& edits) { return support::load_project_edited("corners-config", edits); }

Config load_changed(const std::string& from, const std::string& to) { return load_edited({{from, to}}); }

// the release chain at the TT corners alone, for a release that leaves a process corner out
const std::pair<std::string, std::string> chain_at_tt = {
    "corners  = [\"aged_tt_0p70v_100c\", \"aged_tt_0p50v_100c\", \"hdm_ff_0p77v_0c\", \"idm_ff_0p77v_0c\", \"hdm_ss_0p63v_100c\", \"idm_ss_0p63v_100c\"]",
    "corners  = [\"aged_tt_0p70v_100c\", \"aged_tt_0p50v_100c\"]"};


const std::vector<double> kit_slews = {5, 10, 20, 40, 80, 160, 320};

}  // namespace

// ===========================================================================
// Kit header values and grids by process
// ===========================================================================

TEST(ProcessCorners, KitFilesOfEachProcess) {
    Config config = project();
    std::vector<std::string> ff = config.liberty("SL", "ff");
    ASSERT_EQ(ff.size(), 3u);
    EXPECT_TRUE(ends_with(ff[0], "/asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz")) << ff[0];
    EXPECT_TRUE(ends_with(ff[1], "/asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120.lib.gz")) << ff[1];
    EXPECT_TRUE(ends_with(ff[2], "/asap7sc7p5t_AO_SLVT_FF_nldm_211120.lib.gz")) << ff[2];
    EXPECT_TRUE(ends_with(config.liberty("R", "ss")[1], "/asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"));
    EXPECT_TRUE(ends_with(config.liberty("L", "tt")[0], "/asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz"));
    EXPECT_TRUE(ends_with(config.models("ff"), "/7nm_FF.pm"));
    EXPECT_TRUE(ends_with(config.models("ss"), "/7nm_SS.pm"));
    EXPECT_TRUE(contains(failure_of([&] { config.liberty("R", ""); }), "no process"));
}

// nom_voltage and nom_temperature of each process, and the eight cells' own grids there
TEST(ProcessCorners, HeadersAndGridsReadFromTheKit) {
    Config config = project();
    struct Expected {
        std::string corner;
        double vdd, temperature;
    };
    const std::vector<Expected> corners = {{"ref_tt_0p70v_25c", 0.7, 25}, {"ref_ff_0p77v_0c", 0.77, 0}, {"ref_ss_0p63v_100c", 0.63, 100}};
    for (const std::string& flavour : config.release.flavours) {
        std::set<std::string> names;
        for (const std::string& cell : config.release.cells) names.insert(config.full_name(cell, flavour));
        for (const Expected& expected : corners) {
            SCOPED_TRACE(flavour + " " + expected.corner);
            KitLibrary kit = corner_kit(config, flavour, expected.corner, names);
            const LibraryHeader& header = kit.header();
            EXPECT_EQ(kit.process(), config.corner(expected.corner).process);
            EXPECT_DOUBLE_EQ(header.nom_voltage, expected.vdd);
            EXPECT_DOUBLE_EQ(header.nom_temperature, expected.temperature);
            EXPECT_DOUBLE_EQ(header.nom_process, 1);
            EXPECT_EQ(header.time_unit, "1ps");
            EXPECT_EQ(header.capacitive_load_unit, (std::vector<std::string>{"1", "ff"}));
            EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
            EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
            EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
            EXPECT_DOUBLE_EQ(header.slew_derate, 1);
            EXPECT_EQ(header.delay_template, "delay_template_7x7_x1");

            for (const std::string& cell : config.release.cells) {
                TableGrid grid = kit.grid(config.full_name(cell, flavour), "A", "Y");
                EXPECT_EQ(grid.slews, kit_slews) << cell;
                std::vector<double> loads = {0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04};
                if (cell == "INVx8") loads = {5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64};
                if (cell == "INVx1") loads = {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08};
                ASSERT_EQ(grid.loads.size(), loads.size()) << cell;
                for (size_t k = 0; k < loads.size(); ++k) EXPECT_NEAR(grid.loads[k], loads[k], 1e-9) << cell;
            }
        }
    }
}

TEST(ProcessCorners, SupplyOfEachCornerFromItsOwnProcess) {
    Config config = project();
    Paths paths;
    for (const auto& [corner, vdd] : std::vector<std::pair<std::string, double>>{
             {"ref_ff_0p77v_0c", 0.77}, {"idm_ff_0p77v_0c", 0.77}, {"ref_ss_0p63v_100c", 0.63}, {"hdm_ss_0p63v_100c", 0.63}}) {
        // the straight ramp: the supply and models are asked here, not the input edge
        DeckContext context = deck_context(config, paths, corner, corner_kit(config, "R", corner, {"INVx1_ASAP7_75t_R"}), false);
        EXPECT_DOUBLE_EQ(context.vdd, vdd) << corner;
        EXPECT_DOUBLE_EQ(context.temperature, config.corner(corner).temperature) << corner;
        EXPECT_EQ(context.models_path, config.models(config.corner(corner).process)) << corner;
    }

    // a TT header for an FF corner would give it 0.7 V
    KitLibrary tt = corner_kit(config, "R", "ref_tt_0p70v_25c", {"INVx1_ASAP7_75t_R"});
    std::string message = failure_of([&] { deck_context(config, paths, "ref_ff_0p77v_0c", tt, false); });
    EXPECT_TRUE(contains(message, "corner ref_ff_0p77v_0c is at process ff, but the shipped Liberty read for it is at tt")) << message;
    KitLibrary unstated = KitLibrary::load(config.liberty("R", "ff"), {"INVx1_ASAP7_75t_R"});
    EXPECT_TRUE(contains(failure_of([&] { deck_context(config, paths, "ref_ff_0p77v_0c", unstated, false); }), "of no stated process"));
}

// files of two processes, or of two temperatures alone, are never one kit library
TEST(ProcessCorners, FilesOfAnotherSupplyOrTemperatureFail) {
    Config config = project();
    std::vector<std::string> tt = config.liberty("R", "tt"), ff = config.liberty("R", "ff");
    std::string message = failure_of([&] { KitLibrary::load({ff[0], tt[1]}, {}, "ff"); });
    EXPECT_TRUE(contains(message, tt[1] + ": its units, nom_voltage or nom_temperature differ from " + ff[0])) << message;

    std::string folder = support::scratch("corners-kit");
    std::string text = read_gzip(ff[0]);
    const std::string from = "nom_temperature : 0;";
    size_t at = text.find(from);
    ASSERT_NE(at, std::string::npos);
    write_file_atomic(folder + "/cold.lib", text);
    write_file_atomic(folder + "/warm.lib", text.replace(at, from.size(), "nom_temperature : 25;"));
    message = failure_of([&] { KitLibrary::load({folder + "/cold.lib", folder + "/warm.lib"}, {}, "ff"); });
    EXPECT_TRUE(contains(message, "warm.lib: its units, nom_voltage or nom_temperature differ")) << message;
    EXPECT_NO_THROW(KitLibrary::load({folder + "/cold.lib", folder + "/cold.lib"}, {}, "ff"));
}

TEST(ProcessCorners, PatternWithoutTheProcessFails) {
    std::string message = failure_of([] {
        load_changed("asap7sc7p5t_AO_{vt}_{process}_nldm_211120.lib.gz", "asap7sc7p5t_AO_{vt}_TT_nldm_211120.lib.gz");
    });
    EXPECT_TRUE(contains(message, "asap7sc7p5t_AO_{vt}_TT_nldm_211120.lib.gz has no {process}")) << message;
}

// ===========================================================================
// Slew index groups
// ===========================================================================

TEST(ProcessCorners, ReleaseGroupsShareOneGridAtEachCondition) {
    Config config = project();
    using Groups = std::vector<std::vector<std::string>>;
    const Groups expected = {{"ref_tt_0p70v_25c"},
                             {"fresh_tt_0p70v_100c", "aged_tt_0p70v_100c"},
                             {"fresh_tt_0p50v_100c", "aged_tt_0p50v_100c"},
                             {"ref_ff_0p77v_0c", "hdm_ff_0p77v_0c", "idm_ff_0p77v_0c"},
                             {"ref_ss_0p63v_100c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"}};
    for (const std::string& flavour : config.release.flavours) EXPECT_EQ(grid_groups(config, config.release, flavour), expected) << flavour;
    for (const char* corner : {"hdm_ff_0p77v_0c", "idm_ss_0p63v_100c"}) EXPECT_TRUE(config.release.writes("R", corner)) << corner;
    EXPECT_FALSE(config.release.writes("XL", "ref_ss_0p63v_100c"));
}

TEST(ProcessCorners, GroupsFollowTheCornersOfAFlavour) {
    std::string from = "[release]\nflavours = [\"R\", \"L\", \"SL\"]\n";
    Config config = load_edited({chain_at_tt, {from, "[release.corners_of]\nSL = [\"ref_tt_0p70v_25c\", \"aged_tt_0p70v_100c\", \"aged_tt_0p50v_100c\", "
                                                     "\"fresh_tt_0p70v_100c\", \"fresh_tt_0p50v_100c\", \"ref_ss_0p63v_100c\", \"idm_ss_0p63v_100c\"]\n\n" + from}});
    std::vector<std::vector<std::string>> groups = grid_groups(config, config.release, "SL");
    ASSERT_EQ(groups.size(), 4u);
    EXPECT_EQ(groups.back(), (std::vector<std::string>{"ref_ss_0p63v_100c", "idm_ss_0p63v_100c"}));
    EXPECT_EQ(grid_groups(config, config.release, "R").size(), 5u);
}

// ===========================================================================
// epoch-arcs write without --cells
// ===========================================================================

TEST(ProcessCorners, WriteWithoutCellsTakesTheSetsCells) {
    Config config = project();
    // the release's eight at the reference corner, FAx1 left to --candidate
    EXPECT_EQ(default_write_cells(config, "R", "ref_tt_0p70v_25c", false), config.release.cells);
    EXPECT_EQ(default_write_cells(config, "L", "ref_ff_0p77v_0c", false), config.release.cells);
    EXPECT_EQ(default_write_cells(config, "R", "ref_tt_0p70v_25c", true), std::vector<std::string>{"FAx1"});
    EXPECT_EQ(default_write_cells(config, "R", "aged_tt_0p50v_100c", true), std::vector<std::string>{"FAx1"});

    std::string message = failure_of([&] { default_write_cells(config, "L", "aged_tt_0p50v_100c", true); });
    EXPECT_TRUE(contains(message, "neither the release nor the sample builds candidates of L at aged_tt_0p50v_100c")) << message;
    Config without = load_edited({chain_at_tt, {"\"ref_ff_0p77v_0c\", \"hdm_ff_0p77v_0c\", ", "\"ref_ff_0p77v_0c\", "}});
    message = failure_of([&] { default_write_cells(without, "R", "hdm_ff_0p77v_0c", false); });
    EXPECT_TRUE(contains(message, "builds a library of R at hdm_ff_0p77v_0c; name the cells with --cells")) << message;
    EXPECT_TRUE(contains(failure_of([&] { default_write_cells(config, "R", "ref_tt_0p60v_25c", false); }), "no corner ref_tt_0p60v_25c"));
}

// a corner that the release leaves out and the sample builds takes the sample's cells
TEST(ProcessCorners, WriteWithoutCellsFallsBackToTheSample) {
    std::string from = "[release]\nflavours = [\"R\", \"L\", \"SL\"]\n";
    Config config = load_edited({{"[chain.release]\nflavours = [\"R\", \"L\", \"SL\"]", "[chain.release]\nflavours = [\"R\", \"SL\"]"},
                                 {"[sample]\nflavours = [\"R\"]", "[sample]\nflavours = [\"R\", \"L\"]"},
                                 {from, "[release.corners_of]\nL = [\"ref_tt_0p70v_25c\"]\n\n" + from}});
    EXPECT_EQ(default_write_cells(config, "L", "aged_tt_0p50v_100c", false), config.sample.cells_of("aged_tt_0p50v_100c"));
    EXPECT_EQ(default_write_cells(config, "L", "aged_tt_0p50v_100c", false).size(), 6u);
}
