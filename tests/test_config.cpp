// ---------------------------------------------------------------------------
// test_config.cpp  the candidate cells and the unequal-load settings
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

// the project's configuration with one text replaced, loaded from a scratch file
// the project's configuration with several edits, each of text it holds
Config load_edited(const std::vector<std::pair<std::string, std::string>>& edits) { return support::load_project_edited("config", edits); }

Config load_changed(const std::string& from, const std::string& to) { return load_edited({{from, to}}); }

const char* const release_chain_flavours = "[chain.release]\nflavours = [\"R\", \"L\", \"SL\"]";

}  // namespace

TEST(ConfigCandidates, ProjectConfigurationKeepsFAx1OutAndTimesItAtUnequalLoads) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.candidates.cells, std::vector<std::string>{"FAx1"});
    EXPECT_EQ(config.unequal_loads.cell, "FAx1");
    EXPECT_DOUBLE_EQ(config.unequal_loads.heavy, 46.08e-15);
    EXPECT_DOUBLE_EQ(config.unequal_loads.light, 0.72e-15);
    EXPECT_DOUBLE_EQ(config.unequal_loads.input_slew, 20e-12);
}

TEST(ConfigCandidates, ACandidateByBaseOrFullName) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_TRUE(config.is_candidate("FAx1"));
    EXPECT_TRUE(config.is_candidate("FAx1_ASAP7_75t_L"));
    EXPECT_FALSE(config.is_candidate("INVx8_ASAP7_75t_R"));
    EXPECT_FALSE(Config::load(support::source_dir() + "/config/sky130.toml").is_candidate("sky130_fd_sc_hd__fa_1"));
}

TEST(ConfigCandidates, ACandidateThatIsAlsoALibraryCellFails) {
    std::string message = failure_of([] { load_changed("cells   = [\"FAx1\"]", "cells   = [\"MAJIxp5\"]"); });
    EXPECT_TRUE(contains(message, "a candidate and a library cell")) << message;
    message = failure_of([] { load_changed("cells   = [\"FAx1\"]", "cells   = [\"FAx2\"]"); });
    EXPECT_TRUE(contains(message, "unknown cell FAx2")) << message;
}

TEST(ConfigCandidates, UnusableLoadsOrSlewFail) {
    EXPECT_TRUE(contains(failure_of([] { load_changed("heavy_ff      = 46.08", "heavy_ff      = 0.72"); }), "heavy load above"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_slew_ps = 20", "input_slew_ps = 0"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("light_ff      = 0.72", "light_fF      = 0.72"); }), "light_ff must be a number"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("[unequal_loads]", "[unequal]"); }), "unknown table [unequal]"));
}

// the reference corner keeps the loads decks' 500 ps window, and the
// operating point starts from 2 ns

TEST(ConfigCandidates, FirstWindowOfTheLoadsDecksByCorner) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_DOUBLE_EQ(config.unequal_loads.first_window_of("ref_tt_0p70v_25c"), 500e-12);
    EXPECT_EQ(general(config.unequal_loads.first_window_of("ref_tt_0p70v_25c"), 10), "5e-10");
    EXPECT_DOUBLE_EQ(config.unequal_loads.first_window_of("aged_tt_0p50v_100c"), 2e-9);

    std::string from = "aged_tt_0p50v_100c = 2000";
    EXPECT_TRUE(contains(failure_of([&] { load_changed(from, "aged_tt_0p40v_100c = 2000"); }), "no corner aged_tt_0p40v_100c"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed(from, "aged_tt_0p50v_100c = 0"); }), "aged_tt_0p50v_100c must be above 0"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed(from, "aged_tt_0p50v_100c = \"2 ns\""); }), "must be a number"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("first_window_ps = 500", "first_window_ps = -1"); }), "first_window_ps must be above 0"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("first_window_ps = 500", ""); }), "first_window_ps"));
}

TEST(ConfigAgeing, AgedCornerCarriesSixCellsAndEveryPinHalf) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.sample.cells_of("aged_tt_0p70v_100c"),
              (std::vector<std::string>{"INVx8", "NAND4xp25", "MAJIxp5", "NAND2xp5", "NOR2xp33", "INVx1"}));
    EXPECT_EQ(config.sample.cells_of("fresh_tt_0p70v_100c").size(), 8u);
    EXPECT_EQ(config.probabilities.fallback, 0.5);
    EXPECT_EQ(config.probabilities.of("NAND4xp25", "A"), 0.5);
}

TEST(ConfigAgeing, CellsAtAnotherCornerOrCellFail) {
    std::string from = "aged_tt_0p70v_100c = [\"INVx8\", \"NAND4xp25\", \"MAJIxp5\", \"NAND2xp5\", \"NOR2xp33\", \"INVx1\"]";
    std::string message = failure_of([&] { load_changed(from, "fresh_tt_0p60v_100c = [\"INVx8\"]"); });
    EXPECT_TRUE(contains(message, "not a corner of the set")) << message;
    message = failure_of([&] { load_changed(from, "aged_tt_0p70v_100c = [\"FAx1\"]"); });
    EXPECT_TRUE(contains(message, "FAx1 is not a cell of the set")) << message;
}

TEST(ConfigAgeing, ProbabilityOfAnUnknownCellOrOutsideZeroToOneFails) {
    std::string from = "[probabilities]\ndefault = 0.5\n";
    std::string message = failure_of([&] { load_changed(from, from + "[probabilities.NAND9]\nA = 0.5\n"); });
    EXPECT_TRUE(contains(message, "unknown cell NAND9")) << message;
    message = failure_of([&] { load_changed(from, from + "[probabilities.MAJIxp5]\nC = 1.0001\n"); });
    EXPECT_TRUE(contains(message, "MAJIxp5 pin C is 1.0001, outside 0 to 1")) << message;
    EXPECT_EQ(load_changed(from, from + "[probabilities.MAJIxp5]\nC = 1\n").probabilities.of("MAJIxp5", "C"), 1.0);
    message = failure_of([&] { load_changed(from, "[probabilities]\n"); });
    EXPECT_TRUE(contains(message, "no default")) << message;
}

TEST(ConfigDegradation, FactorsOfBothModelsByProcess) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.degradation_factor("hdm", "ff"), 1.0);
    EXPECT_EQ(config.degradation_factor("hdm", "ss"), 1.0);
    EXPECT_EQ(config.degradation_factor("idm", "ff"), 3.0);
    EXPECT_EQ(config.degradation_factor("idm", "tt"), 1.0);
    EXPECT_EQ(config.degradation_factor("idm", "ss"), 0.3);
    EXPECT_EQ(config.corner_factor("aged_tt_0p50v_100c"), 1.0);
    EXPECT_TRUE(contains(failure_of([&] { config.corner_factor("fresh_tt_0p50v_100c"); }), "is not aged"));
    EXPECT_TRUE(contains(failure_of([&] { config.degradation_factor("odm", "tt"); }), "no degradation model odm"));
    EXPECT_TRUE(contains(failure_of([&] { config.degradation_factor("idm", "sf"); }), "gives no factor at sf"));
}

TEST(ConfigDegradation, UnusableFactorsOrModelsFail) {
    std::string from = "[degradation.idm]\nff = 3\ntt = 1\n";
    EXPECT_TRUE(contains(failure_of([&] { load_changed(from, "[degradation.idm]\nff = 0\ntt = 1\n"); }), "ff must be above 0"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed(from, "[degradation.idm]\nff = \"3\"\ntt = 1\n"); }), "ff must be a number"));
    // a TT aged corner with no model needs the models to agree at TT
    std::string message = failure_of([&] { load_changed(from, "[degradation.idm]\nff = 3\ntt = 1.1\n"); });
    EXPECT_TRUE(contains(message, "the models differ at tt")) << message;
    message = failure_of([&] { load_changed("age         = \"fresh\"", "age         = \"fresh\"\ndegradation = \"idm\""); });
    EXPECT_TRUE(contains(message, "a fresh corner has no degradation model")) << message;
    message = failure_of([&] { load_changed("age         = \"aged\"", "age         = \"aged\"\ndegradation = \"odm\""); });
    EXPECT_TRUE(contains(message, "no degradation model odm")) << message;
}

TEST(ConfigCandidates, BuiltByTheReleaseAloneAndAnUnknownSetFails) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.candidates.sets, std::vector<std::string>{"release"});
    EXPECT_DOUBLE_EQ(config.candidates.slew_ratio, 2.0);
    EXPECT_TRUE(contains(failure_of([] { load_changed("sets = [\"release\"]", "sets = [\"nightly\"]"); }), "sample or release, not nightly"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("slew_ratio = 2\n", "slew_ratio = 1\n"); }), "slew_ratio must be above 1"));
}

// FAx1_R at the operating point too, L and SL at the reference corner alone
TEST(ConfigCandidates, CornersByFlavourDrawnFromTheCandidatesOwn) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.candidates.corners_of_flavour("R"), (std::vector<std::string>{"ref_tt_0p70v_25c", "aged_tt_0p50v_100c"}));
    EXPECT_EQ(config.candidates.corners_of_flavour("L"), std::vector<std::string>{"ref_tt_0p70v_25c"});
    EXPECT_EQ(config.candidates.corners_of_flavour("SL"), std::vector<std::string>{"ref_tt_0p70v_25c"});
    EXPECT_TRUE(contains(failure_of([] { load_changed("SL = [\"ref_tt_0p70v_25c\"]\n", "XL = [\"ref_tt_0p70v_25c\"]\n"); }),
                         "unknown flavour XL"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("SL = [\"ref_tt_0p70v_25c\"]\n", "SL = [\"fresh_tt_0p50v_100c\"]\n"); }),
                         "fresh_tt_0p50v_100c is not a corner of the candidates"));
}

TEST(ConfigRelease, FlavoursAtFewerCornersMustBeOfTheSet) {
    const std::string from = "[release]\nflavours = [\"R\", \"L\", \"SL\"]\n";
    auto with_l = [](const std::string& corners_of) { return "[release.corners_of]\n" + corners_of + "\n\n[release]\nflavours = [\"R\", \"L\"]\n"; };
    const std::string chain_r = "[chain.release]\nflavours = [\"R\"]";
    Config config = load_edited({{release_chain_flavours, chain_r}, {from, with_l("L = [\"ref_tt_0p70v_25c\"]")}});
    EXPECT_EQ(config.release.corners_of_flavour("L"), std::vector<std::string>{"ref_tt_0p70v_25c"});
    EXPECT_EQ(config.release.corners_of_flavour("R").size(), 11u);
    EXPECT_EQ(config.sample.corners_of_flavour("L").size(), 8u);
    EXPECT_TRUE(contains(failure_of([&] { load_edited({{release_chain_flavours, chain_r}, {from, with_l("SL = [\"ref_tt_0p70v_25c\"]")}}); }),
                         "SL is not a flavour of the set"));
    EXPECT_TRUE(contains(failure_of([&] { load_edited({{release_chain_flavours, chain_r}, {from, with_l("L = [\"ref_tt_0p60v_25c\"]")}}); }),
                         "ref_tt_0p60v_25c is not a corner of the set"));
    // the release chain of L at the aged corners, where L is then not built
    EXPECT_TRUE(contains(failure_of([&] {
                             load_edited({{release_chain_flavours, "[chain.release]\nflavours = [\"R\", \"L\"]"},
                                          {from, with_l("L = [\"ref_tt_0p70v_25c\"]")}});
                         }),
                         "[release] does not build L at aged_tt_0p70v_100c"));
}

TEST(ConfigChain, ProjectChainsAreTheSpecifiedOnes) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    const ChainSet& sample = config.chain.of(config.sample);
    EXPECT_EQ(sample.flavours, std::vector<std::string>{"R"});
    EXPECT_EQ(sample.corners, (std::vector<std::string>{"aged_tt_0p50v_100c", "aged_tt_0p70v_100c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"}));
    std::vector<std::pair<std::string, std::string>> ci = {{"INVx8", "A"}, {"NAND4xp25", "A"}, {"MAJIxp5", "A"}, {"NAND4xp25", "A"}, {"INVx8", "A"}};
    EXPECT_EQ(sample.stages, ci);
    const ChainSet& release = config.chain.of(config.release);
    EXPECT_EQ(release.flavours, (std::vector<std::string>{"R", "L", "SL"}));
    EXPECT_EQ(release.corners, (std::vector<std::string>{"aged_tt_0p70v_100c", "aged_tt_0p50v_100c", "hdm_ff_0p77v_0c", "idm_ff_0p77v_0c",
                                                         "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"}));
    std::vector<std::pair<std::string, std::string>> full = {{"INVx8", "A"}, {"NAND4xp25", "A"}, {"AOI211xp5", "A1"}, {"MAJIxp5", "A"}, {"XOR2xp5", "A"}};
    EXPECT_EQ(release.stages, full);
    EXPECT_NEAR(config.chain.input_slew, 20e-12, 1e-18);
    EXPECT_NEAR(config.chain.net_cap, 1e-15, 1e-21);
    EXPECT_NEAR(config.chain.output_load, 4e-15, 1e-21);
    EXPECT_EQ(config.chain.typical_corner, "aged_tt_0p70v_100c");
    EXPECT_NEAR(config.chain.same_within, 0.02e-12, 1e-18);
}

TEST(ConfigChain, AStageWithoutItsInputACellNotBuiltThereOrAFreshCornerFails) {
    const std::string stages = "stages   = [\"INVx8 A\", \"NAND4xp25 A\", \"MAJIxp5 A\", \"NAND4xp25 A\", \"INVx8 A\"]";
    EXPECT_TRUE(contains(failure_of([&] { load_changed(stages, "stages = [\"INVx8\"]"); }), "a stage is a cell and the input"));
    // the sample builds no AOI211xp5 at its aged corners
    EXPECT_TRUE(contains(failure_of([&] { load_changed(stages, "stages = [\"AOI211xp5 A1\"]"); }),
                         "AOI211xp5 is not built at aged_tt_0p50v_100c by [sample]"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("corners  = [\"aged_tt_0p50v_100c\", ", "corners  = [\"fresh_tt_0p50v_100c\", "); }),
                         "fresh_tt_0p50v_100c is not an aged corner"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("[chain.sample]\nflavours = [\"R\"]", "[chain.sample]\nflavours = [\"L\"]"); }),
                         "L is not a flavour of [sample]"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("output_load_ff  = 4", "output_load_ff  = 0"); }), "must be above 0"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("sdf_digits      = 4", "sdf_digits      = 2.5"); }), "sdf_digits"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("[chain.sample]", "[chain.other]"); }), "no [sample] table"));
}

TEST(ConfigChain, TheTypicalCornerIsAnAgedTtCornerOfNoModel) {
    const std::string typical = "typical_corner  = \"aged_tt_0p70v_100c\"";
    for (const char* other : {"fresh_tt_0p70v_100c", "hdm_ss_0p63v_100c"})
        EXPECT_TRUE(contains(failure_of([&] { load_changed(typical, "typical_corner = \"" + std::string(other) + "\""); }),
                             "is not an aged TT corner")) << other;
    EXPECT_TRUE(contains(failure_of([&] { load_changed(typical, "typical_corner = \"aged_tt_0p60v_100c\""); }), "no corner aged_tt_0p60v_100c"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed(typical, ""); }), "typical_corner"));
    EXPECT_TRUE(contains(failure_of([&] { load_changed("same_within_ps  = 0.02", "same_within_ps  = -0.01"); }), "same_within_ps"));
}

TEST(ConfigInputEdge, TheProjectsEdgeAndCapacitance) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.input_edge.cell, "INVx1");
    EXPECT_EQ(config.input_edge.flavour, "R");
    EXPECT_EQ(config.input_edge.fanout, 1);
    EXPECT_DOUBLE_EQ(config.input_edge.ramp, 20e-12);
    EXPECT_EQ(config.capacitance, CapacitanceCharge::output_threshold);
    ASSERT_TRUE(config.capacitance_least.has_value());
    EXPECT_EQ(*config.capacitance_least, CapacitanceCharge::input_threshold);
    EXPECT_TRUE(config.capacitance_lightest_load);
    EXPECT_DOUBLE_EQ(config.capacitance_slew, 320e-12);
    // without the keys: a straight ramp and the whole edge's charge
    Config plain = load_edited({{"input_edge_cell    = \"INVx1\"\ninput_edge_flavour = \"R\"\ninput_edge_fanout  = 1\ninput_edge_ramp_ps = 20\n", ""},
                                {"capacitance         = \"output threshold\"\n", ""}, {"capacitance_least   = \"input threshold\"\n", ""},
                                {"capacitance_slew_ps = 320\n", ""}, {"capacitance_load    = \"lightest\"\n", ""}});
    EXPECT_TRUE(plain.input_edge.cell.empty());
    EXPECT_EQ(plain.capacitance, CapacitanceCharge::whole_edge);
    EXPECT_FALSE(plain.capacitance_least.has_value());
    EXPECT_FALSE(plain.capacitance_lightest_load);
    EXPECT_DOUBLE_EQ(plain.capacitance_slew, 0);
}

TEST(ConfigInputEdge, AnUnusableEdgeOrCapacitanceFails) {
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_fanout  = 1", "input_edge_fanout  = 0"); }), "input_edge_fanout"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_fanout  = 1", "input_edge_fanout  = 1.5"); }), "input_edge_fanout"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_ramp_ps = 20", "input_edge_ramp_ps = 0"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_ramp_ps = 20", ""); }), "input_edge_ramp_ps"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_cell    = \"INVx1\"", "input_edge_cell    = \"INVx2\""); }),
                         "is not a cell of [cells]"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("input_edge_cell    = \"INVx1\"\n", ""); }), "needs input_edge_cell"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("capacitance         = \"output threshold\"", "capacitance         = \"half\""); }),
                         "capacitance is"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("capacitance_least   = \"input threshold\"", "capacitance_least   = \"threshold\""); }),
                         "capacitance_least is"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("capacitance_least   = \"input threshold\"", "capacitance_least   = 1"); }),
                         "capacitance_least"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("capacitance_slew_ps = 320", "capacitance_slew_ps = 0"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { load_changed("capacitance_load    = \"lightest\"", "capacitance_load    = \"free\""); }),
                         "capacitance_load is"));
    Config first = load_changed("capacitance_load    = \"lightest\"", "capacitance_load    = \"first\"");
    EXPECT_FALSE(first.capacitance_lightest_load);
}
