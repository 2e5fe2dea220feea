// ---------------------------------------------------------------------------
// test_release_configs.cpp  signoff's release configurations against [release] and [candidates]
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <map>

#include "flow/release_configs.h"
#include "base/config.h"
#include "base/error.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

const std::string fresh_text = R"(
name = "release-fresh-$flavour"

[vars]
flavour = "R"

[[corner]]
name    = "ref_tt_0p70v_25c"
process = "tt"
vdd     = 0.7
temp    = 25
lib  = ["build/lib/ref_tt_0p70v_25c/epoch_arcs_${flavour}_ref_tt_0p70v_25c.lib"]

[library]
cells = ["INVx8_ASAP7_75t_${flavour}", "NAND4xp25_ASAP7_75t_$flavour"]
)";

const std::string aged_text = R"(
[vars]
flavour = "R"

[[corner]]
name       = "aged_tt_0p70v_100c"
process    = "tt"
vdd        = 0.7
temp       = 100
lib        = ["build/lib/aged_tt_0p70v_100c/epoch_arcs_${flavour}_aged_tt_0p70v_100c.lib"]
unlike_kit = "NBTI-aged netlists"

[library]
cells   = ["INVx8_ASAP7_75t_${flavour}", "NAND4xp25_ASAP7_75t_${flavour}"]
netlist = "build/netlists/{corner}/{cell}.sp"
)";

const std::string spare_corner = R"(
[[corner]]
name    = "fresh_tt_0p70v_100c"
process = "tt"
vdd     = 0.7
temp    = 100
lib  = ["build/lib/fresh_tt_0p70v_100c/epoch_arcs_${flavour}_fresh_tt_0p70v_100c.lib"]
)";

// R and L, two cells, one fresh and one aged corner released
Config small_config() {
    Config config;
    config.path = "small.toml";
    config.release.name = "release";
    config.corners = {{"ref_tt_0p70v_25c", "tt", 0.7, false, 25, "fresh", ""},
                      {"fresh_tt_0p70v_100c", "tt", 0.7, false, 100, "fresh", ""},
                      {"aged_tt_0p70v_100c", "tt", 0.7, false, 100, "aged", ""},
                      {"aged_tt_0p50v_100c", "tt", 0.5, false, 100, "aged", ""}};
    config.release.flavours = {"R", "L"};
    config.release.cells = {"INVx8", "NAND4xp25"};
    config.release.corners = {"ref_tt_0p70v_25c", "aged_tt_0p70v_100c"};
    return config;
}

std::string changed(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// every disagreement of the run, one a line
std::string disagreements(const std::string& fresh, const std::string& aged, const Config& config = small_config()) {
    std::string text;
    for (const ConfigurationAgreement& each : check_release_configs(config, Paths{}, {"release-fresh.toml", fresh}, {"release-aged.toml", aged}))
        for (const std::string& line : each.disagreements) text += each.configuration + " " + each.flavour + ": " + line + "\n";
    return text;
}

}  // namespace

TEST(ReleaseConfigs, ProjectFilesAgree) {
    std::string root = support::source_dir() + "/";
    Config config = Config::load(root + "config/asap7.toml");
    auto agreements = check_release_config_files(config, Paths{}, {root + "signoff/release-fresh.toml", root + "signoff/release-corners-fresh.toml"},
                                                 {root + "signoff/release-aged.toml", root + "signoff/release-corners-aged.toml"});
    ASSERT_EQ(agreements.size(), 6 * config.release.flavours.size());
    for (const ConfigurationAgreement& each : agreements) EXPECT_TRUE(each.agrees()) << format_release_configs({each});
    EXPECT_EQ(agreements[1].configuration, "release-corners-fresh");
    EXPECT_EQ(agreements[1].corners, 2u);
    EXPECT_EQ(agreements[1].cells, 8u);
    EXPECT_EQ(agreements[2].configuration, "fresh corners (release-fresh, release-corners-fresh)");
    EXPECT_EQ(agreements[2].corners, 5u);
    EXPECT_EQ(agreements[4].configuration, "release-corners-aged");
    EXPECT_EQ(agreements[4].corners, 4u);
    EXPECT_EQ(agreements[4].cells, 8u);
    EXPECT_EQ(agreements[5].configuration, "aged corners (release-aged, release-corners-aged)");
    EXPECT_EQ(agreements[5].corners, 6u);
}

// --- the FF and SS fresh corners beside the TT ones -----------------------------

namespace {

std::string project_file(const std::string& name) { return read_file(support::source_dir() + "/signoff/" + name); }

const Config& project_config() {
    static const Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    return config;
}

std::string lines_of(const std::vector<ConfigurationAgreement>& agreements) {
    std::string text;
    for (const ConfigurationAgreement& each : agreements)
        for (const std::string& line : each.disagreements) text += each.configuration + " " + each.flavour + ": " + line + "\n";
    return text;
}

// every disagreement of the project's files, the fresh corners file edited
std::string corner_disagreements(const std::string& corners_text, const std::string& fresh_text_of = project_file("release-fresh.toml")) {
    return lines_of(check_release_configs(project_config(), Paths{},
                                          {{"release-fresh.toml", fresh_text_of}, {"release-corners-fresh.toml", corners_text}},
                                          std::vector<SignoffText>{{"release-aged.toml", project_file("release-aged.toml")},
                                                                   {"release-corners-aged.toml", project_file("release-corners-aged.toml")}}));
}

// the same, the aged files given in this order
std::string aged_disagreements(const std::vector<SignoffText>& aged) {
    return lines_of(check_release_configs(
        project_config(), Paths{},
        {{"release-fresh.toml", project_file("release-fresh.toml")}, {"release-corners-fresh.toml", project_file("release-corners-fresh.toml")}}, aged));
}

std::string aged_disagreements(const std::string& corners_text, const std::string& aged_text_of = project_file("release-aged.toml")) {
    return aged_disagreements({{"release-aged.toml", aged_text_of}, {"release-corners-aged.toml", corners_text}});
}

// a [[corner]] block of a project file, up to the next one or [library]
std::string corner_block(const std::string& text, const std::string& corner) {
    size_t at = text.find("[[corner]]\nname       = \"" + corner + "\"");
    if (at == std::string::npos) at = text.find("[[corner]]\nname    = \"" + corner + "\"");
    if (at == std::string::npos) throw std::runtime_error("no block of " + corner);
    size_t next = text.find("[[corner]]", at + 1);
    if (next == std::string::npos || next > text.find("[library]")) next = text.find("[library]");
    return text.substr(at, next - at);
}

std::string without(const std::string& text, const std::string& block) { return changed(text, block, ""); }

}  // namespace

TEST(ReleaseConfigs, ProcessCornerMissingOrHeldTwiceIsNamed) {
    std::string corners = project_file("release-corners-fresh.toml");
    size_t ss = corners.find("[[corner]]\nname    = \"ref_ss_0p63v_100c\"");
    ASSERT_NE(ss, std::string::npos);
    std::string without_ss = corners.substr(0, ss) + corners.substr(corners.find("[library]"));
    std::string missing = corner_disagreements(without_ss);
    EXPECT_TRUE(contains(missing, "fresh corners (release-fresh, release-corners-fresh) SL: corner ref_ss_0p63v_100c stands in no fresh configuration"))
        << missing;
    EXPECT_FALSE(contains(missing, "release-corners-fresh R: corner")) << missing;

    // the SS corner in the TT file as well
    std::string tt = project_file("release-fresh.toml");
    std::string ss_block = corners.substr(ss, corners.find("[library]") - ss);
    std::string twice = corner_disagreements(corners, changed(tt, "[library]", ss_block + "[library]"));
    EXPECT_TRUE(contains(twice, "L: corner ref_ss_0p63v_100c stands in release-fresh and release-corners-fresh")) << twice;
}

TEST(ReleaseConfigs, ProcessCornerExtraCellOrWrongLibraryIsNamed) {
    std::string corners = project_file("release-corners-fresh.toml");
    std::string extra = corner_disagreements(changed(corners, "\"INVx1_ASAP7_75t_${flavour}\"]", "\"INVx1_ASAP7_75t_${flavour}\", \"FAx1_ASAP7_75t_${flavour}\"]"));
    EXPECT_TRUE(contains(extra, "release-corners-fresh R: FAx1_ASAP7_75t_R is not a release cell of these corners")) << extra;

    std::string library = corner_disagreements(changed(corners, "build/lib/ref_ss_0p63v_100c/epoch_arcs_${flavour}_ref_ss_0p63v_100c.lib",
                                                       "build/lib/ref_ss_0p63v_100c/epoch_arcs_${flavour}_ref_ff_0p77v_0c.lib"));
    EXPECT_TRUE(contains(library, "release-corners-fresh L: corner ref_ss_0p63v_100c: lib is build/lib/ref_ss_0p63v_100c/epoch_arcs_L_ref_ff_0p77v_0c.lib, "
                                  "not build/lib/ref_ss_0p63v_100c/epoch_arcs_L_ref_ss_0p63v_100c.lib"))
        << library;
}

// the FF supply is the nom_voltage of the kit's FF header, not TT's
TEST(ReleaseConfigs, ProcessCornerConditionsAreTheKitHeaders) {
    std::string corners = project_file("release-corners-fresh.toml");
    std::string vdd = corner_disagreements(changed(corners, "vdd     = 0.77", "vdd     = 0.7"));
    EXPECT_TRUE(contains(vdd, "release-corners-fresh R: corner ref_ff_0p77v_0c: vdd is 0.7, not 0.77 (nom_voltage of the kit's ff header)")) << vdd;
    std::string process = corner_disagreements(changed(corners, "process = \"ss\"", "process = \"tt\""));
    EXPECT_TRUE(contains(process, "corner ref_ss_0p63v_100c: process is tt, not ss")) << process;
    std::string temp = corner_disagreements(changed(corners, "temp    = 0\n", "temp    = 25\n"));
    EXPECT_TRUE(contains(temp, "corner ref_ff_0p77v_0c: temp is 25, not 0")) << temp;
    std::string none = corner_disagreements(changed(corners, "temp    = 100\n", ""));
    EXPECT_TRUE(contains(none, "corner ref_ss_0p63v_100c: process, vdd and temp must all be given")) << none;
    std::string text = failure_of([&] { corner_disagreements(changed(corners, "vdd     = 0.63", "vdd     = \"0.63\"")); });
    EXPECT_TRUE(contains(text, "ref_ss_0p63v_100c: vdd must be a number")) << text;
}

// --- the aged FF and SS corners beside the TT ones ------------------------------

TEST(ReleaseConfigs, AgedProcessCornerInNoConfigurationIsNamed) {
    std::string corners = project_file("release-corners-aged.toml");
    std::string missing = aged_disagreements(without(corners, corner_block(corners, "idm_ss_0p63v_100c")));
    EXPECT_TRUE(contains(missing, "aged corners (release-aged, release-corners-aged) SL: corner idm_ss_0p63v_100c stands in no aged configuration"))
        << missing;
    EXPECT_FALSE(contains(missing, "release-corners-aged R: corner")) << missing;

    // a lone aged configuration must hold every aged corner itself
    std::string alone = aged_disagreements(std::vector<SignoffText>{{"release-aged.toml", project_file("release-aged.toml")}});
    EXPECT_TRUE(contains(alone, "release-aged R: corner hdm_ff_0p77v_0c missing")) << alone;
    EXPECT_TRUE(contains(alone, "release-aged SL: corner idm_ss_0p63v_100c missing")) << alone;
    EXPECT_FALSE(contains(alone, "aged corners (")) << alone;
}

TEST(ReleaseConfigs, AgedProcessCornerHeldTwiceIsNamedInEitherOrder) {
    std::string corners = project_file("release-corners-aged.toml");
    std::string tt = changed(project_file("release-aged.toml"), "[library]", corner_block(corners, "hdm_ss_0p63v_100c") + "[library]");

    std::string first = aged_disagreements(corners, tt);
    EXPECT_TRUE(contains(first, "aged corners (release-aged, release-corners-aged) L: corner hdm_ss_0p63v_100c stands in release-aged and "
                                "release-corners-aged"))
        << first;
    EXPECT_FALSE(contains(first, "release-aged L: ")) << first;

    std::string second = aged_disagreements({{"release-corners-aged.toml", corners}, {"release-aged.toml", tt}});
    EXPECT_TRUE(contains(second, "aged corners (release-corners-aged, release-aged) L: corner hdm_ss_0p63v_100c stands in release-corners-aged and "
                                 "release-aged"))
        << second;
}

TEST(ReleaseConfigs, CornerOfTheOtherAgeIsNamed) {
    std::string aged = project_file("release-corners-aged.toml");
    std::string fresh = project_file("release-corners-fresh.toml");

    std::string in_aged = aged_disagreements(changed(aged, "[library]", corner_block(fresh, "ref_ss_0p63v_100c") + "[library]"));
    EXPECT_TRUE(contains(in_aged, "release-corners-aged R: corner ref_ss_0p63v_100c is not an aged release corner of R")) << in_aged;
    EXPECT_TRUE(contains(in_aged, "release-corners-aged R: [library] netlist given, but fresh corners simulate the kit's netlists")) << in_aged;
    EXPECT_FALSE(contains(in_aged, "stands in")) << in_aged;

    std::string in_fresh = corner_disagreements(changed(fresh, "[library]", corner_block(aged, "idm_ff_0p77v_0c") + "[library]"));
    EXPECT_TRUE(contains(in_fresh, "release-corners-fresh SL: corner idm_ff_0p77v_0c is not a fresh release corner of SL")) << in_fresh;
    EXPECT_TRUE(contains(in_fresh, "release-corners-fresh SL: no [library] netlist")) << in_fresh;
    EXPECT_FALSE(contains(in_fresh, "stands in")) << in_fresh;
}

TEST(ReleaseConfigs, AgedProcessCornerConditionsNetlistAndReason) {
    std::string corners = project_file("release-corners-aged.toml");
    std::string vdd = aged_disagreements(changed(corners, "vdd        = 0.63", "vdd        = 0.7"));
    EXPECT_TRUE(contains(vdd, "release-corners-aged R: corner hdm_ss_0p63v_100c: vdd is 0.7, not 0.63 (nom_voltage of the kit's ss header)")) << vdd;
    std::string temp = aged_disagreements(changed(corners, "temp       = 0\n", "temp       = 100\n"));
    EXPECT_TRUE(contains(temp, "corner hdm_ff_0p77v_0c: temp is 100, not 0")) << temp;
    std::string process = aged_disagreements(changed(corners, "process    = \"ss\"", "process    = \"ff\""));
    EXPECT_TRUE(contains(process, "corner hdm_ss_0p63v_100c: process is ff, not ss")) << process;

    std::string library = aged_disagreements(changed(corners, "epoch_arcs_${flavour}_hdm_ss_0p63v_100c.lib", "epoch_arcs_${flavour}_idm_ss_0p63v_100c.lib"));
    EXPECT_TRUE(contains(library, "release-corners-aged L: corner hdm_ss_0p63v_100c: lib is build/lib/hdm_ss_0p63v_100c/epoch_arcs_L_idm_ss_0p63v_100c.lib, "
                                  "not build/lib/hdm_ss_0p63v_100c/epoch_arcs_L_hdm_ss_0p63v_100c.lib"))
        << library;

    std::string netlist = aged_disagreements(changed(corners, "netlist = ", "# netlist = "));
    EXPECT_TRUE(contains(netlist, "release-corners-aged R: no [library] netlist, must be build/netlists/{corner}/{cell}.sp")) << netlist;
    std::string reason = aged_disagreements(changed(corners, "unlike_kit =", "# unlike_kit ="));
    EXPECT_TRUE(contains(reason, "release-corners-aged R: corner hdm_ff_0p77v_0c: no unlike_kit")) << reason;
    EXPECT_FALSE(contains(reason, "idm_ff_0p77v_0c: no unlike_kit")) << reason;
}

TEST(ReleaseConfigs, NoAgedConfigurationFails) {
    std::string text = failure_of([&] {
        check_release_configs(small_config(), Paths{}, std::vector<SignoffText>{{"release-fresh.toml", fresh_text}}, std::vector<SignoffText>{});
    });
    EXPECT_TRUE(contains(text, "no signoff configuration of the aged release corners")) << text;
}

TEST(ReleaseConfigs, SmallTextsAgreeInEveryFlavour) {
    auto agreements = check_release_configs(small_config(), Paths{}, {"release-fresh.toml", fresh_text}, {"release-aged.toml", aged_text});
    EXPECT_EQ(format_release_configs(agreements),
              "release-fresh R: 1 corner, 2 cells, agrees\n"
              "release-aged R: 1 corner, 2 cells, agrees\n"
              "release-fresh L: 1 corner, 2 cells, agrees\n"
              "release-aged L: 1 corner, 2 cells, agrees\n");
}

TEST(ReleaseConfigs, MissingAndExtraCellsAreNamed) {
    std::string missing = disagreements(changed(fresh_text, ", \"NAND4xp25_ASAP7_75t_$flavour\"", ""), aged_text);
    EXPECT_TRUE(contains(missing, "release-fresh R: NAND4xp25_ASAP7_75t_R missing at ref_tt_0p70v_25c")) << missing;

    std::string extra = disagreements(fresh_text, changed(aged_text, "\"INVx8", "\"XOR2xp5_ASAP7_75t_${flavour}\", \"INVx8"));
    EXPECT_TRUE(contains(extra, "release-aged L: XOR2xp5_ASAP7_75t_L is not a release cell")) << extra;
    EXPECT_FALSE(contains(extra, "release-fresh")) << extra;
}

TEST(ReleaseConfigs, CellsThatDifferBetweenCornersFail) {
    Config config = small_config();
    config.release.corners.push_back("aged_tt_0p50v_100c");
    config.release.cells_at["aged_tt_0p50v_100c"] = {"INVx8"};
    std::string aged = aged_text +
                       "[[corner]]\n"
                       "name       = \"aged_tt_0p50v_100c\"\n"
                       "process    = \"tt\"\nvdd = 0.5\ntemp = 100\n"
                       "lib        = [\"build/lib/aged_tt_0p50v_100c/epoch_arcs_${flavour}_aged_tt_0p50v_100c.lib\"]\n"
                       "unlike_kit = \"NBTI-aged netlists\"\n";
    std::string found = disagreements(fresh_text, aged, config);
    EXPECT_TRUE(contains(found, "other cells at aged_tt_0p50v_100c than at aged_tt_0p70v_100c")) << found;
}

TEST(ReleaseConfigs, MissingAndExtraCornersAreNamed) {
    Config config = small_config();
    config.release.corners.push_back("fresh_tt_0p70v_100c");
    std::string missing = disagreements(fresh_text, aged_text, config);
    EXPECT_TRUE(contains(missing, "release-fresh R: corner fresh_tt_0p70v_100c missing")) << missing;

    std::string extra = disagreements(fresh_text + spare_corner, aged_text);
    EXPECT_TRUE(contains(extra, "release-fresh R: corner fresh_tt_0p70v_100c is not a fresh release corner of R")) << extra;
    EXPECT_FALSE(contains(extra, "lib")) << extra;
}

TEST(ReleaseConfigs, LibraryOfAnotherFlavourOrCornerFails) {
    std::string flavour = disagreements(changed(fresh_text, "epoch_arcs_${flavour}_", "epoch_arcs_R_"), aged_text);
    EXPECT_FALSE(contains(flavour, "release-fresh R")) << flavour;
    EXPECT_TRUE(contains(flavour, "release-fresh L: corner ref_tt_0p70v_25c: lib is build/lib/ref_tt_0p70v_25c/epoch_arcs_R_ref_tt_0p70v_25c.lib, "
                                  "not build/lib/ref_tt_0p70v_25c/epoch_arcs_L_ref_tt_0p70v_25c.lib"))
        << flavour;

    std::string corner = disagreements(fresh_text, changed(aged_text, "aged_tt_0p70v_100c.lib", "aged_tt_0p50v_100c.lib"));
    EXPECT_TRUE(contains(corner, "release-aged R: corner aged_tt_0p70v_100c: lib is")) << corner;

    std::string two = disagreements(changed(fresh_text, ".lib\"]", ".lib\", \"extra.lib\"]"), aged_text);
    EXPECT_TRUE(contains(two, "lib holds 2 paths")) << two;
}

TEST(ReleaseConfigs, AgedNeedsNetlistAndReasonFreshHasNeither) {
    std::string no_netlist = disagreements(fresh_text, changed(aged_text, "netlist = ", "# netlist = "));
    EXPECT_TRUE(contains(no_netlist, "release-aged R: no [library] netlist")) << no_netlist;

    std::string other_netlist = disagreements(fresh_text, changed(aged_text, "build/netlists/{corner}", "build/netlists/aged"));
    EXPECT_TRUE(contains(other_netlist, "release-aged R: [library] netlist is build/netlists/aged/{cell}.sp")) << other_netlist;

    std::string no_reason = disagreements(fresh_text, changed(aged_text, "unlike_kit =", "# unlike_kit ="));
    EXPECT_TRUE(contains(no_reason, "release-aged R: corner aged_tt_0p70v_100c: no unlike_kit")) << no_reason;
    std::string empty_reason = disagreements(fresh_text, changed(aged_text, "\"NBTI-aged netlists\"", "\" \""));
    EXPECT_TRUE(contains(empty_reason, "no unlike_kit")) << empty_reason;

    std::string fresh_netlist = disagreements(fresh_text + "netlist = \"build/netlists/{corner}/{cell}.sp\"\n", aged_text);
    EXPECT_TRUE(contains(fresh_netlist, "release-fresh R: [library] netlist given")) << fresh_netlist;
    std::string fresh_reason = disagreements(changed(fresh_text, "lib  =", "unlike_kit = \"aged\"\nlib ="), aged_text);
    EXPECT_TRUE(contains(fresh_reason, "release-fresh R: corner ref_tt_0p70v_25c: unlike_kit given")) << fresh_reason;
}

TEST(ReleaseConfigs, LongerVariableNameStays) {
    std::string found = disagreements(changed(fresh_text, "_75t_$flavour\"", "_75t_$flavours\""), aged_text);
    EXPECT_TRUE(contains(found, "NAND4xp25_ASAP7_75t_$flavours is not a release cell")) << found;
}

TEST(ReleaseConfigs, UnreadableConfigurationsFailNamingTheFile) {
    Config config = small_config();
    auto run = [&](const std::string& fresh) {
        return failure_of([&] { check_release_configs(config, Paths{}, {"garbled.toml", fresh}, {"release-aged.toml", aged_text}); });
    };
    EXPECT_TRUE(contains(run(changed(fresh_text, "[library]", "[library")), "garbled.toml:"));
    EXPECT_TRUE(contains(run(changed(fresh_text, "flavour = \"R\"", "")), "garbled.toml: no [vars] flavour"));
    EXPECT_TRUE(contains(run(changed(fresh_text, "cells =", "names =")), "garbled.toml [library]: no cells list"));
    EXPECT_TRUE(contains(run(changed(fresh_text, "lib  =", "libs =")), "garbled.toml corner ref_tt_0p70v_25c: no lib list"));
    EXPECT_TRUE(contains(run(changed(fresh_text, "[[corner]]", "[[corners]]")), "garbled.toml: no [[corner]]"));
    EXPECT_TRUE(contains(run("include = \"other.toml\"\n" + fresh_text), "garbled.toml: include"));

    std::string missing = support::source_dir() + "/tests/cases/no_such_release.toml";
    EXPECT_TRUE(contains(failure_of([&] { check_release_config_files(config, Paths{}, {missing}, {missing}); }), missing));
}

// --- candidate configurations -------------------------------------------------

namespace {

const std::string candidate_text = R"(
name = "fax1-candidate-$flavour"

[vars]
flavour = "R"

[[corner]]
name = "ref_tt_0p70v_25c"
lib  = ["build/candidates/ref_tt_0p70v_25c/${flavour}/epoch_arcs_FAx1_${flavour}_ref_tt_0p70v_25c.lib"]

[library]
cells = ["FAx1_ASAP7_75t_$flavour"]
)";

const std::string aged_candidate_text = R"(
name = "fax1-candidate-aged-R"

[[corner]]
name       = "aged_tt_0p50v_100c"
lib        = ["build/candidates/aged_tt_0p50v_100c/R/epoch_arcs_FAx1_R_aged_tt_0p50v_100c.lib"]
unlike_kit = "NBTI-aged netlists"

[library]
cells   = ["FAx1_ASAP7_75t_R"]
netlist = "build/netlists/{corner}/{cell}.sp"
)";

// FAx1 kept out, built by the release in R at the reference corner and the
// operating point, and in L at the reference corner alone
Config candidate_config() {
    Config config = small_config();
    config.release.name = "release";
    config.release.corners.push_back("aged_tt_0p50v_100c");
    config.candidates.cells = {"FAx1"};
    config.candidates.corners = {"ref_tt_0p70v_25c", "aged_tt_0p50v_100c"};
    config.candidates.corners_of["L"] = {"ref_tt_0p70v_25c"};
    config.candidates.sets = {"release"};
    return config;
}

std::string candidate_disagreements(const std::string& fresh, const std::string& aged, const Config& config = candidate_config()) {
    std::string text;
    for (const ConfigurationAgreement& each :
         check_candidate_configs(config, Paths{}, {{"fax1-candidate.toml", fresh}, {"fax1-candidate-aged.toml", aged}}))
        for (const std::string& line : each.disagreements)
            text += each.configuration + (each.flavour.empty() ? "" : " " + each.flavour) + ": " + line + "\n";
    return text;
}

}  // namespace

TEST(CandidateConfigs, ProjectFilesAgree) {
    std::string root = support::source_dir() + "/";
    Config config = Config::load(root + "config/asap7.toml");
    auto agreements = check_candidate_config_files(config, Paths{}, {root + "signoff/fax1-candidate.toml", root + "signoff/fax1-candidate-aged.toml"});
    ASSERT_EQ(agreements.size(), config.release.flavours.size());
    for (const ConfigurationAgreement& each : agreements) EXPECT_TRUE(each.agrees()) << format_release_configs({each});
}

TEST(CandidateConfigs, SmallTextsAgreeAndTheAgedOneServesItsOwnFlavour) {
    auto agreements =
        check_candidate_configs(candidate_config(), Paths{}, {{"fax1-candidate.toml", candidate_text}, {"fax1-candidate-aged.toml", aged_candidate_text}});
    EXPECT_EQ(format_release_configs(agreements),
              "candidates (fax1-candidate, fax1-candidate-aged) R: 2 corners, 1 cell, agrees\n"
              "candidates (fax1-candidate) L: 1 corner, 1 cell, agrees\n");
}

TEST(CandidateConfigs, MissingCornerFails) {
    std::string missing = candidate_disagreements(candidate_text, changed(aged_candidate_text, "FAx1_ASAP7_75t_R\"]", "FAx1_ASAP7_75t_L\"]"));
    EXPECT_TRUE(contains(missing, "candidates (fax1-candidate) R: corner aged_tt_0p50v_100c missing")) << missing;

    Config config = candidate_config();
    config.candidates.corners_of["L"] = {"ref_tt_0p70v_25c", "aged_tt_0p50v_100c"};
    std::string in_l = candidate_disagreements(candidate_text, aged_candidate_text, config);
    EXPECT_TRUE(contains(in_l, "candidates (fax1-candidate) L: corner aged_tt_0p50v_100c missing")) << in_l;
    EXPECT_FALSE(contains(in_l, " R: ")) << in_l;
}

TEST(CandidateConfigs, ExtraCornerFails) {
    Config config = candidate_config();
    config.candidates.corners = {"ref_tt_0p70v_25c"};
    std::string extra = candidate_disagreements(candidate_text, aged_candidate_text, config);
    EXPECT_TRUE(contains(extra, "R: fax1-candidate-aged: corner aged_tt_0p50v_100c is not a candidate corner of R in the release")) << extra;

    // a corner that the release does not build in that flavour is no candidate corner either
    config = candidate_config();
    config.release.corners_of["R"] = {"ref_tt_0p70v_25c"};
    extra = candidate_disagreements(candidate_text, aged_candidate_text, config);
    EXPECT_TRUE(contains(extra, "corner aged_tt_0p50v_100c is not a candidate corner of R")) << extra;

    std::string flavoured = candidate_disagreements(
        candidate_text + "[[corner]]\nname = \"fresh_tt_0p70v_100c\"\n"
                         "lib  = [\"build/candidates/fresh_tt_0p70v_100c/${flavour}/epoch_arcs_FAx1_${flavour}_fresh_tt_0p70v_100c.lib\"]\n",
        aged_candidate_text);
    EXPECT_TRUE(contains(flavoured, "R: fax1-candidate: corner fresh_tt_0p70v_100c is not a candidate corner of R")) << flavoured;
    EXPECT_TRUE(contains(flavoured, "L: fax1-candidate: corner fresh_tt_0p70v_100c is not a candidate corner of L")) << flavoured;

    std::string twice = candidate_disagreements(
        candidate_text, aged_candidate_text + "[[corner]]\nname = \"ref_tt_0p70v_25c\"\n"
                                              "lib  = [\"build/candidates/ref_tt_0p70v_25c/R/epoch_arcs_FAx1_R_ref_tt_0p70v_25c.lib\"]\n");
    EXPECT_TRUE(contains(twice, "R: corner ref_tt_0p70v_25c is listed twice")) << twice;

    Config sample_only = candidate_config();
    sample_only.candidates.sets = {"sample"};
    std::string unbuilt = candidate_disagreements(candidate_text, aged_candidate_text, sample_only);
    EXPECT_TRUE(contains(unbuilt, "corner ref_tt_0p70v_25c is not a candidate corner of L in the release")) << unbuilt;
}

TEST(CandidateConfigs, LibraryOtherThanTheCandidateFails) {
    std::string glob = candidate_disagreements(changed(candidate_text, "epoch_arcs_FAx1_${flavour}_ref_tt_0p70v_25c.lib", "*.lib"), aged_candidate_text);
    EXPECT_TRUE(contains(glob, "L: fax1-candidate: corner ref_tt_0p70v_25c: lib is build/candidates/ref_tt_0p70v_25c/L/*.lib, not "
                               "build/candidates/ref_tt_0p70v_25c/L/epoch_arcs_FAx1_L_ref_tt_0p70v_25c.lib"))
        << glob;

    std::string written = candidate_disagreements(
        candidate_text, changed(aged_candidate_text, "build/candidates/aged_tt_0p50v_100c/R/epoch_arcs_FAx1_R_aged_tt_0p50v_100c.lib",
                                "build/lib/aged_tt_0p50v_100c/epoch_arcs_R_aged_tt_0p50v_100c.lib"));
    EXPECT_TRUE(contains(written, "R: fax1-candidate-aged: corner aged_tt_0p50v_100c: lib is build/lib/")) << written;

    std::string doubled = candidate_disagreements(changed(candidate_text, ".lib\"]", ".lib\", \"build/candidates/ref_tt_0p70v_25c/${flavour}/"
                                                                                    "epoch_arcs_FAx1_${flavour}_ref_tt_0p70v_25c.lib\"]"),
                                                  aged_candidate_text);
    EXPECT_TRUE(contains(doubled, "R: fax1-candidate: corner ref_tt_0p70v_25c: lib is")) << doubled;
}

TEST(CandidateConfigs, OtherCellsOrAConfigurationOfNoFlavourFail) {
    std::string extra = candidate_disagreements(changed(candidate_text, "cells = [", "cells = [\"INVx8_ASAP7_75t_$flavour\", "), aged_candidate_text);
    EXPECT_TRUE(contains(extra, "L: fax1-candidate: INVx8_ASAP7_75t_L is not a candidate cell")) << extra;

    std::string missing = candidate_disagreements(changed(candidate_text, "\"FAx1_ASAP7_75t_$flavour\"", "\"INVx8_ASAP7_75t_$flavour\""),
                                                  aged_candidate_text);
    EXPECT_TRUE(contains(missing, "R: fax1-candidate: FAx1_ASAP7_75t_R missing")) << missing;

    std::string orphan = candidate_disagreements(candidate_text, changed(aged_candidate_text, "cells   = [\"FAx1_ASAP7_75t_R\"]",
                                                                         "cells   = [\"FAx1_ASAP7_75t_R\", \"INVx8_ASAP7_75t_R\"]"));
    EXPECT_TRUE(contains(orphan, "fax1-candidate-aged: no [vars] flavour, and its cells are the candidate cells of no flavour")) << orphan;
    EXPECT_TRUE(contains(orphan, "R: corner aged_tt_0p50v_100c missing")) << orphan;
}

TEST(CandidateConfigs, AgedCornerNeedsNetlistAndReasonFreshHasNeither) {
    std::string no_netlist = candidate_disagreements(candidate_text, changed(aged_candidate_text, "netlist = ", "# netlist = "));
    EXPECT_TRUE(contains(no_netlist, "R: fax1-candidate-aged: no [library] netlist")) << no_netlist;
    std::string no_reason = candidate_disagreements(candidate_text, changed(aged_candidate_text, "unlike_kit =", "# unlike_kit ="));
    EXPECT_TRUE(contains(no_reason, "R: fax1-candidate-aged: corner aged_tt_0p50v_100c: no unlike_kit")) << no_reason;

    std::string fresh_netlist = candidate_disagreements(candidate_text + "netlist = \"build/netlists/{corner}/{cell}.sp\"\n", aged_candidate_text);
    EXPECT_TRUE(contains(fresh_netlist, "L: fax1-candidate: [library] netlist given")) << fresh_netlist;
    std::string fresh_reason = candidate_disagreements(changed(candidate_text, "lib  =", "unlike_kit = \"aged\"\nlib ="), aged_candidate_text);
    EXPECT_TRUE(contains(fresh_reason, "R: fax1-candidate: corner ref_tt_0p70v_25c: unlike_kit given")) << fresh_reason;
}

TEST(CandidateConfigs, UnreadableConfigurationsFailNamingTheFile) {
    Config config = candidate_config();
    auto run = [&](const std::string& text) {
        return failure_of([&] { check_candidate_configs(config, Paths{}, {{"fax1-candidate.toml", candidate_text}, {"garbled.toml", text}}); });
    };
    EXPECT_TRUE(contains(run(changed(aged_candidate_text, "[library]", "[library")), "garbled.toml:"));
    EXPECT_TRUE(contains(run(changed(aged_candidate_text, "cells   =", "names =")), "garbled.toml [library]: no cells list"));
    EXPECT_TRUE(contains(run(changed(aged_candidate_text, "[[corner]]", "[[corners]]")), "garbled.toml: no [[corner]]"));

    std::string missing = support::source_dir() + "/tests/cases/no_such_candidate.toml";
    EXPECT_TRUE(contains(failure_of([&] { check_candidate_config_files(config, Paths{}, {missing}); }), missing));
}

// --- sample configurations ------------------------------------------------------

namespace {

const std::vector<std::string> sample_fresh_files = {"sample-fresh.toml", "sample-ss-fresh.toml"};
const std::vector<std::string> sample_aged_files = {"sample-aged.toml", "sample-ss-aged.toml"};

// the project's sample files, with any of them replaced by name
std::vector<SignoffText> sample_texts(const std::vector<std::string>& names, const std::map<std::string, std::string>& edited) {
    std::vector<SignoffText> texts;
    for (const std::string& name : names) texts.push_back({name, edited.count(name) ? edited.at(name) : project_file(name)});
    return texts;
}

std::string sample_disagreements(const std::map<std::string, std::string>& edited, const Config& config = project_config()) {
    return lines_of(check_sample_configs(config, Paths{}, sample_texts(sample_fresh_files, edited), sample_texts(sample_aged_files, edited)));
}

}  // namespace

TEST(SampleConfigs, ProjectFilesAgree) {
    std::string root = support::source_dir() + "/signoff/";
    auto agreements = check_sample_config_files(project_config(), Paths{}, {root + "sample-fresh.toml", root + "sample-ss-fresh.toml"},
                                                {root + "sample-aged.toml", root + "sample-ss-aged.toml"});
    EXPECT_EQ(format_release_configs(agreements),
              "sample-fresh R: 3 corners, 8 cells, agrees\n"
              "sample-ss-fresh R: 1 corner, 4 cells, agrees\n"
              "fresh corners (sample-fresh, sample-ss-fresh) R: 4 corners, 8 cells, agrees\n"
              "sample-aged R: 2 corners, 6 cells, agrees\n"
              "sample-ss-aged R: 2 corners, 4 cells, agrees\n"
              "aged corners (sample-aged, sample-ss-aged) R: 4 corners, 6 cells, agrees\n");
}

// a corner added to the sample and to no configuration would be built in CI and never signed off
TEST(SampleConfigs, CornerInNoConfigurationIsNamed) {
    Config config = project_config();
    config.sample.corners.push_back("ref_ff_0p77v_0c");
    config.sample.corners.push_back("hdm_ff_0p77v_0c");
    std::string added = sample_disagreements({}, config);
    EXPECT_TRUE(contains(added, "fresh corners (sample-fresh, sample-ss-fresh) R: corner ref_ff_0p77v_0c stands in no fresh configuration")) << added;
    EXPECT_TRUE(contains(added, "aged corners (sample-aged, sample-ss-aged) R: corner hdm_ff_0p77v_0c stands in no aged configuration")) << added;
    EXPECT_FALSE(contains(added, "sample-fresh R: corner")) << added;

    std::string fresh = project_file("sample-fresh.toml");
    std::string dropped = sample_disagreements({{"sample-fresh.toml", without(fresh, corner_block(fresh, "fresh_tt_0p50v_100c"))}});
    EXPECT_TRUE(contains(dropped, "R: corner fresh_tt_0p50v_100c stands in no fresh configuration")) << dropped;

    // a lone configuration of an age must hold every corner of that age itself
    auto alone = check_sample_configs(project_config(), Paths{}, sample_texts({"sample-fresh.toml"}, {}), sample_texts(sample_aged_files, {}));
    EXPECT_TRUE(contains(lines_of(alone), "sample-fresh R: corner ref_ss_0p63v_100c missing")) << lines_of(alone);
}

TEST(SampleConfigs, CornerInTwoConfigurationsIsNamedInEitherOrder) {
    std::string ss = project_file("sample-ss-fresh.toml");
    std::string both = changed(project_file("sample-fresh.toml"), "[library]", corner_block(ss, "ref_ss_0p63v_100c") + "[library]");

    std::string first = sample_disagreements({{"sample-fresh.toml", both}});
    EXPECT_TRUE(contains(first, "fresh corners (sample-fresh, sample-ss-fresh) R: corner ref_ss_0p63v_100c stands in sample-fresh and sample-ss-fresh"))
        << first;

    auto reversed = check_sample_configs(project_config(), Paths{}, {{"sample-ss-fresh.toml", ss}, {"sample-fresh.toml", both}},
                                         sample_texts(sample_aged_files, {}));
    std::string second = lines_of(reversed);
    EXPECT_TRUE(contains(second, "fresh corners (sample-ss-fresh, sample-fresh) R: corner ref_ss_0p63v_100c stands in sample-ss-fresh and sample-fresh"))
        << second;
}

TEST(SampleConfigs, CellsOtherThanTheCornersBuildFail) {
    std::string aged = project_file("sample-aged.toml");
    std::string ss_aged = project_file("sample-ss-aged.toml");

    // AOI211xp5 is a sample cell, but not one of the aged TT corners
    std::string extra = sample_disagreements({{"sample-aged.toml", changed(aged, "\"INVx1_ASAP7_75t_R\"]", "\"INVx1_ASAP7_75t_R\", \"AOI211xp5_ASAP7_75t_R\"]")}});
    EXPECT_TRUE(contains(extra, "sample-aged R: AOI211xp5_ASAP7_75t_R is not a sample cell of these corners")) << extra;
    EXPECT_FALSE(contains(extra, "sample-ss-aged")) << extra;

    std::string missing = sample_disagreements({{"sample-ss-aged.toml", changed(ss_aged, ", \"MAJIxp5_ASAP7_75t_R\"", "")}});
    EXPECT_TRUE(contains(missing, "sample-ss-aged R: MAJIxp5_ASAP7_75t_R missing at hdm_ss_0p63v_100c")) << missing;
    EXPECT_TRUE(contains(missing, "sample-ss-aged R: MAJIxp5_ASAP7_75t_R missing at idm_ss_0p63v_100c")) << missing;

    // one configuration's corners must build one set of cells
    Config config = project_config();
    config.sample.cells_at["idm_ss_0p63v_100c"] = {"INVx8", "NAND4xp25"};
    std::string uneven = sample_disagreements({}, config);
    EXPECT_TRUE(contains(uneven, "sample-ss-aged R: the sample builds other cells at idm_ss_0p63v_100c than at hdm_ss_0p63v_100c")) << uneven;
}

TEST(SampleConfigs, ConditionsAndLibraryAreTheCorners) {
    std::string ss = project_file("sample-ss-fresh.toml");
    std::string vdd = sample_disagreements({{"sample-ss-fresh.toml", changed(ss, "vdd     = 0.63", "vdd     = 0.64")}});
    EXPECT_TRUE(contains(vdd, "sample-ss-fresh R: corner ref_ss_0p63v_100c: vdd is 0.64, not 0.63 (nom_voltage of the kit's ss header)")) << vdd;
    std::string fixed = sample_disagreements({{"sample-fresh.toml", changed(project_file("sample-fresh.toml"), "vdd     = 0.5", "vdd     = 0.51")}});
    EXPECT_TRUE(contains(fixed, "sample-fresh R: corner fresh_tt_0p50v_100c: vdd is 0.51, not 0.5")) << fixed;
    EXPECT_FALSE(contains(fixed, "header")) << fixed;

    std::string temp = sample_disagreements({{"sample-ss-fresh.toml", changed(ss, "temp    = 100", "temp    = 25")}});
    EXPECT_TRUE(contains(temp, "corner ref_ss_0p63v_100c: temp is 25, not 100")) << temp;

    std::string aged = project_file("sample-aged.toml");
    std::string library = sample_disagreements(
        {{"sample-aged.toml", changed(aged, "build/lib/aged_tt_0p50v_100c/epoch_arcs_R_aged_tt_0p50v_100c.lib",
                                      "build/lib/fresh_tt_0p50v_100c/epoch_arcs_R_fresh_tt_0p50v_100c.lib")}});
    EXPECT_TRUE(contains(library, "sample-aged R: corner aged_tt_0p50v_100c: lib is build/lib/fresh_tt_0p50v_100c/epoch_arcs_R_fresh_tt_0p50v_100c.lib, "
                                  "not build/lib/aged_tt_0p50v_100c/epoch_arcs_R_aged_tt_0p50v_100c.lib"))
        << library;
}

TEST(SampleConfigs, FreshCornerWithANetlistOrAgedWithoutFails) {
    std::string netlist = "netlist = \"build/netlists/{corner}/{cell}.sp\"\n";
    std::string fresh = sample_disagreements({{"sample-ss-fresh.toml", changed(project_file("sample-ss-fresh.toml"), "[library]\n", "[library]\n" + netlist)}});
    EXPECT_TRUE(contains(fresh, "sample-ss-fresh R: [library] netlist given, but fresh corners simulate the kit's netlists")) << fresh;

    std::string ss_aged = project_file("sample-ss-aged.toml");
    std::string no_netlist = sample_disagreements({{"sample-ss-aged.toml", changed(ss_aged, "netlist = ", "# netlist = ")}});
    EXPECT_TRUE(contains(no_netlist, "sample-ss-aged R: no [library] netlist, must be build/netlists/{corner}/{cell}.sp")) << no_netlist;
    std::string no_reason = sample_disagreements({{"sample-ss-aged.toml", changed(ss_aged, "unlike_kit =", "# unlike_kit =")}});
    EXPECT_TRUE(contains(no_reason, "sample-ss-aged R: corner hdm_ss_0p63v_100c: no unlike_kit")) << no_reason;
    EXPECT_FALSE(contains(no_reason, "idm_ss_0p63v_100c: no unlike_kit")) << no_reason;
}

TEST(SampleConfigs, UnflavouredConfigurationOfASampleOfTwoFlavoursFails) {
    Config config = project_config();
    config.sample.flavours = {"R", "L"};
    std::string text = failure_of([&] { sample_disagreements({}, config); });
    EXPECT_TRUE(contains(text, "sample-fresh.toml: no [vars] flavour, but the sample builds 2 flavours")) << text;
}

// CI runs the sample's configurations without -D, so a [vars] flavour must
// default to the sample's own; the check would otherwise hold R's files
// while signoff ran another flavour's
TEST(SampleConfigs, FlavouredConfigurationMustDefaultToTheSamplesFlavour) {
    auto flavoured = [](const std::string& flavour) {
        return changed(project_file("sample-ss-fresh.toml"), "kind = \"models\"", "kind = \"models\"\n\n[vars]\nflavour = \"" + flavour + "\"");
    };
    std::string text = failure_of([&] { sample_disagreements({{"sample-ss-fresh.toml", flavoured("L")}}); });
    EXPECT_TRUE(contains(text, "sample-ss-fresh.toml: [vars] flavour is L, but it is run without -D for the sample's flavour R")) << text;
    EXPECT_NO_THROW(sample_disagreements({{"sample-ss-fresh.toml", flavoured("R")}}));
}

TEST(SampleConfigs, MissingOrUnreadableFileFails) {
    std::string root = support::source_dir() + "/signoff/";
    std::string missing = support::source_dir() + "/tests/cases/no_such_sample.toml";
    std::string text = failure_of([&] {
        check_sample_config_files(project_config(), Paths{}, {root + "sample-fresh.toml", root + "sample-ss-fresh.toml"},
                                  {root + "sample-aged.toml", missing});
    });
    EXPECT_TRUE(contains(text, missing)) << text;

    std::string garbled = failure_of([&] { sample_disagreements({{"sample-aged.toml", changed(project_file("sample-aged.toml"), "[library]", "[library")}}); });
    EXPECT_TRUE(contains(garbled, "sample-aged.toml:")) << garbled;
    std::string none = failure_of([&] { check_sample_configs(project_config(), Paths{}, sample_texts(sample_fresh_files, {}), {}); });
    EXPECT_TRUE(contains(none, "no signoff configuration of the aged sample corners")) << none;
}
