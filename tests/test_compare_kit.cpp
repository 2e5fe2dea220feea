// ---------------------------------------------------------------------------
// test_compare_kit.cpp  expressions, kit comparison and accepted differences
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <map>
#include <set>
#include <sstream>
#include <string>
#include <tuple>
#include <vector>

#include "flow/compare_kit.h"
#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "discover/arcs.h"
#include "kit/compare.h"
#include "kit/expression.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "support.h"

namespace {

using epoch::Difference;
using epoch::Discovery;
using epoch::ListedDifference;
using epoch::support::contains;
using epoch::support::failure_of;

const std::string cases = epoch::support::source_dir() + "/tests/cases/";
const std::vector<std::string> abc = {"A", "B", "C"};

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

std::vector<bool> table(const std::string& text, const std::vector<std::string>& pins = abc) {
    return epoch::expression_table(text, pins, "test");
}

// the table of a rule over A, B and C
template <typename Rule>
std::vector<bool> rule_table(Rule rule) {
    std::vector<bool> rows;
    for (unsigned row = 0; row < 8; ++row) rows.push_back(rule(row & 1u, row >> 1 & 1u, row >> 2 & 1u));
    return rows;
}

// the kit netlists are large, so each flavour is read once per run
const epoch::SpiceLibrary& kit_netlist(const std::string& flavour) {
    static std::map<std::string, epoch::SpiceLibrary> libraries;
    auto found = libraries.find(flavour);
    if (found == libraries.end()) found = libraries.emplace(flavour, epoch::SpiceLibrary::read(epoch::support::kit_netlist(flavour))).first;
    return found->second;
}

Discovery kit_discovery(const std::string& base, const std::string& flavour = "R") {
    return epoch::discover(epoch::flatten(kit_netlist(flavour), base + "_ASAP7_75t_" + flavour));
}

const Discovery& majority() {
    static const Discovery found = kit_discovery("MAJIxp5");
    return found;
}

epoch::LibertyGroup liberty_cell(const std::string& text, const std::string& source) {
    epoch::LibertyGroup library = epoch::parse_liberty(text, source);
    const epoch::LibertyGroup* cell = library.child("cell", "MAJIxp5_ASAP7_75t_R");
    if (!cell) throw epoch::Error(source + ": no MAJIxp5_ASAP7_75t_R");
    return *cell;
}

std::vector<Difference> compare_text(const std::string& text) { return epoch::compare_cell(majority(), liberty_cell(text, "case")); }

std::vector<Difference> compare_file(const std::string& name) {
    return epoch::compare_cell(majority(), liberty_cell(epoch::read_file(cases + name), name));
}

// the baseline case with one piece of text replaced
std::string majority_with(const std::string& from, const std::string& to) {
    std::string text = epoch::read_file(cases + "kit_majority.lib");
    std::size_t at = text.find(from);
    if (at == std::string::npos) throw epoch::Error("kit_majority.lib holds no " + from);
    return text.replace(at, from.size(), to);
}

using Key = std::tuple<std::string, std::string, std::string>;  // kind, arc, group

std::vector<Key> keys(const std::vector<Difference>& differences) {
    std::vector<Key> out;
    for (const Difference& difference : differences) out.emplace_back(difference.kind, difference.arc, difference.group);
    return out;
}

std::vector<ListedDifference> read_list(const std::string& text) {
    return epoch::read_differences(text, "list.toml", [](const std::string& base) { return kit_discovery(base); });
}

std::string entry(const std::string& cell, const std::string& kind, const std::string& arc, const std::string& group,
                  const std::string& reason = "accepted for the case") {
    std::string text = "[[difference]]\ncell = \"" + cell + "\"\nkind = \"" + kind + "\"\n";
    if (!arc.empty()) text += "arc = \"" + arc + "\"\n";
    if (!group.empty()) text += "group = \"" + group + "\"\n";
    return text + "reason = \"" + reason + "\"\n";
}

epoch::KitReview review_planted(const std::string& list) {
    epoch::ComparedCell cell{"R", "MAJIxp5", "MAJIxp5_ASAP7_75t_R", compare_file("kit_planted.lib")};
    return epoch::review_differences({cell}, read_list(list));
}

}  // namespace

// ---------------------------------------------------------------------------
// Expressions
// ---------------------------------------------------------------------------

TEST(Expression, AndForms) {
    auto expected = rule_table([](bool a, bool b, bool) { return a && b; });
    EXPECT_EQ(table("A & B"), expected);
    EXPECT_EQ(table("A * B"), expected);
    EXPECT_EQ(table("A B"), expected);
    EXPECT_EQ(table("(A)(B)"), expected);
    EXPECT_EQ(table("A*B"), expected);
}

TEST(Expression, OrAndXorForms) {
    EXPECT_EQ(table("A | B"), rule_table([](bool a, bool b, bool) { return a || b; }));
    EXPECT_EQ(table("A + B"), rule_table([](bool a, bool b, bool) { return a || b; }));
    EXPECT_EQ(table("A ^ B"), rule_table([](bool a, bool b, bool) { return a != b; }));
}

TEST(Expression, BothNegations) {
    auto not_a = rule_table([](bool a, bool, bool) { return !a; });
    EXPECT_EQ(table("!A"), not_a);
    EXPECT_EQ(table("A'"), not_a);
    EXPECT_EQ(table("!!A"), table("A"));
    EXPECT_EQ(table("A''"), table("A"));
    EXPECT_EQ(table("!(A + B)"), rule_table([](bool a, bool b, bool) { return !(a || b); }));
    EXPECT_EQ(table("(A + B)'"), rule_table([](bool a, bool b, bool) { return !(a || b); }));
}

TEST(Expression, NegationBindsTighterThanAnd) {
    EXPECT_EQ(table("!A * B"), rule_table([](bool a, bool b, bool) { return !a && b; }));
    EXPECT_EQ(table("A' B"), rule_table([](bool a, bool b, bool) { return !a && b; }));
    EXPECT_EQ(table("A B'"), rule_table([](bool a, bool b, bool) { return a && !b; }));
}

TEST(Expression, XorBindsTighterThanAnd) {
    // differs from (A * B) ^ C at A=0 C=1
    EXPECT_EQ(table("A * B ^ C"), rule_table([](bool a, bool b, bool c) { return a && (b != c); }));
    EXPECT_EQ(table("A ^ B * C"), rule_table([](bool a, bool b, bool c) { return (a != b) && c; }));
    EXPECT_NE(table("A * B ^ C"), table("(A * B) ^ C"));
}

TEST(Expression, XorBindsTighterThanOr) {
    // differs from (A + B) ^ C at A=1 C=1
    EXPECT_EQ(table("A + B ^ C"), rule_table([](bool a, bool b, bool c) { return a || (b != c); }));
    EXPECT_NE(table("A + B ^ C"), table("(A + B) ^ C"));
}

TEST(Expression, AndBindsTighterThanOr) {
    EXPECT_EQ(table("A + B * C"), rule_table([](bool a, bool b, bool c) { return a || (b && c); }));
    EXPECT_EQ(table("A B + C"), rule_table([](bool a, bool b, bool c) { return (a && b) || c; }));
    EXPECT_EQ(table("A | B & C"), rule_table([](bool a, bool b, bool c) { return a || (b && c); }));
    EXPECT_NE(table("A B + C"), table("A (B + C)"));
}

TEST(Expression, Constants) {
    EXPECT_EQ(table("0"), std::vector<bool>(8, false));
    EXPECT_EQ(table("1"), std::vector<bool>(8, true));
    EXPECT_EQ(table("A * 1"), table("A"));
    EXPECT_EQ(table("A + 0"), table("A"));
    EXPECT_EQ(table("!0"), std::vector<bool>(8, true));
    EXPECT_EQ(table("1", {}), std::vector<bool>{true});
}

TEST(Expression, KitForms) {
    EXPECT_EQ(table("(!A * !B) + (!A * !C) + (!B * !C)"), rule_table([](bool a, bool b, bool c) { return a + b + c < 2; }));
    EXPECT_EQ(table("(A * !B) + (!A * B)"), table("A ^ B"));
    EXPECT_EQ(table("(B * !C)"), table("B & !C"));
    EXPECT_EQ(table("A1 * !A2", {"A1", "A2"}), (std::vector<bool>{false, true, false, false}));
}

TEST(Expression, GarbledFails) {
    for (const std::string text : {"", "  ", "A +", "(A * B", "A * B)", "A ** B", "A $ B", "!", "A ^", "()", "+ A", "A ' '' ("}) {
        std::string message = failure_of([&] { epoch::expression_table(text, abc, "CELLX pin Y function"); });
        EXPECT_TRUE(contains(message, "CELLX pin Y function")) << text << ": " << message;
        EXPECT_TRUE(contains(message, "\"" + text + "\"")) << text << ": " << message;
    }
}

TEST(Expression, UnknownPinFails) {
    std::string message = failure_of([] { epoch::expression_table("A * D", abc, "CELLX pin Y when"); });
    EXPECT_TRUE(contains(message, "CELLX pin Y when")) << message;
    EXPECT_TRUE(contains(message, "unknown pin D")) << message;
    EXPECT_TRUE(contains(message, "\"A * D\"")) << message;
    EXPECT_THROW(table("a"), epoch::Error);  // names are case sensitive
    EXPECT_THROW(table("AB"), epoch::Error);
    EXPECT_THROW(table("2"), epoch::Error);
}

TEST(Expression, FirstDifference) {
    EXPECT_EQ(epoch::first_difference(table("A"), table("A")), -1);
    EXPECT_EQ(epoch::first_difference(table("A"), table("A + B")), 2);
    EXPECT_EQ(epoch::first_difference(table("A + B"), table("A")), 2);
}

// ---------------------------------------------------------------------------
// Comparison of one cell
// ---------------------------------------------------------------------------

TEST(CompareCell, FaithfulCaseAgrees) { EXPECT_TRUE(compare_file("kit_majority.lib").empty()); }

TEST(CompareCell, PlantedSenseAndWhenAreFlagged) {
    std::vector<Difference> found = compare_file("kit_planted.lib");
    EXPECT_EQ(keys(found), (std::vector<Key>{
                               {"sense", "A->Y", "(B * !C)"},
                               {"group-not-in-kit", "B->Y", "!A & C"},
                               {"group-not-discovered", "B->Y", "(A * C)"},
                           }));
    ASSERT_EQ(found.size(), 3u);
    EXPECT_TRUE(contains(found[0].detail, "epoch-arcs negative_unate, kit positive_unate")) << found[0].detail;
    EXPECT_EQ(found[0].cell, "MAJIxp5_ASAP7_75t_R");
    EXPECT_EQ(found[1].when, table("!A * C"));
    EXPECT_EQ(found[2].when, table("A * C"));
}

TEST(CompareCell, WhenIsComparedAsAFunction) {
    EXPECT_TRUE(compare_text(majority_with("when : \"(B * !C)\"", "when : \"!C B\"")).empty());
    EXPECT_TRUE(compare_text(majority_with("when : \"(!A * C)\"", "when : \"(A + !C)'\"")).empty());
}

TEST(CompareCell, MissingArc) {
    std::string text = epoch::read_file(cases + "kit_majority.lib");
    std::size_t from = text.find("      timing () {\n        related_pin : \"C\";");
    std::size_t to = text.rfind("    }\n  }\n}");
    ASSERT_NE(from, std::string::npos);
    text.erase(from, to - from);

    std::vector<Difference> found = compare_text(text);
    EXPECT_EQ(keys(found), (std::vector<Key>{{"arc-not-in-kit", "C->Y", ""}}));
    ASSERT_EQ(found.size(), 1u);
    EXPECT_TRUE(contains(found[0].detail, "negative_unate with 2 states")) << found[0].detail;
}

TEST(CompareCell, ExtraArc) {
    std::vector<Difference> found = compare_text(majority_with("    }\n  }\n}", "      timing () {\n        related_pin : \"Y\";\n"
                                                                           "        timing_type : combinational_rise;\n      }\n    }\n  }\n}"));
    EXPECT_EQ(keys(found), (std::vector<Key>{{"arc-not-discovered", "Y->Y", ""}}));
}

TEST(CompareCell, WrongFunction) {
    std::vector<Difference> found = compare_text(majority_with("(!A * !B) + (!A * !C) + (!B * !C)", "(!A * !B) + (!A * !C)"));
    EXPECT_EQ(keys(found), (std::vector<Key>{{"function", "Y", ""}}));
    ASSERT_EQ(found.size(), 1u);
    EXPECT_TRUE(contains(found[0].detail, "first apart at A=1 B=0 C=0 (epoch-arcs 1, kit 0)")) << found[0].detail;

    found = compare_text(majority_with("      function : \"(!A * !B) + (!A * !C) + (!B * !C)\";\n", ""));
    EXPECT_EQ(keys(found), (std::vector<Key>{{"function", "Y", ""}}));
}

TEST(CompareCell, GarbledKitTextNamesCellPinAndText) {
    std::string message = failure_of([] { compare_text(majority_with("(!A * !B) + (!A * !C)", "(!A * !B) + + (!A * !C)")); });
    EXPECT_TRUE(contains(message, "MAJIxp5_ASAP7_75t_R pin Y function")) << message;
    EXPECT_TRUE(contains(message, "(!A * !B) + + (!A * !C)")) << message;

    message = failure_of([] { compare_text(majority_with("when : \"(A * !C)\"", "when : \"(A * !D)\"")); });
    EXPECT_TRUE(contains(message, "MAJIxp5_ASAP7_75t_R pin Y timing group")) << message;
    EXPECT_TRUE(contains(message, "unknown pin D")) << message;

    message = failure_of([] { compare_text(majority_with("        related_pin : \"C\";\n", "")); });
    EXPECT_TRUE(contains(message, "no related_pin")) << message;
}

TEST(CompareCell, PinsDiffer) {
    std::vector<Difference> found = compare_text(majority_with("pin (C) { direction : input; }", "pin (C) { direction : input; }\n    pin (D) { direction : input; }"));
    ASSERT_EQ(keys(found), (std::vector<Key>{{"pins", "", ""}}));
    EXPECT_TRUE(contains(found[0].detail, "kit inputs A B C D")) << found[0].detail;
    EXPECT_TRUE(contains(found[0].detail, "not compared")) << found[0].detail;

    found = compare_text(majority_with("pin (C) { direction : input; }", "pin (C) { direction : input; }\n    pin (Z) { direction : inout; }"));
    EXPECT_EQ(keys(found), (std::vector<Key>{{"pins", "", ""}}));

    EXPECT_THROW(epoch::compare_cell(kit_discovery("XOR2xp5"), liberty_cell(epoch::read_file(cases + "kit_majority.lib"), "case")), epoch::Error);
}

TEST(CompareCell, MissingSenseTwiceAndOtherTimingTypes) {
    std::vector<Difference> found = compare_text(majority_with("        timing_sense : negative_unate;\n        timing_type : combinational;\n      }\n      timing () {\n        related_pin : \"B\";",
                                                               "        timing_type : combinational;\n      }\n      timing () {\n        related_pin : \"B\";"));
    ASSERT_EQ(keys(found), (std::vector<Key>{{"sense", "A->Y", "default"}}));
    EXPECT_TRUE(contains(found[0].detail, "kit gives no timing_sense")) << found[0].detail;

    // a second default group on A, then a rise-only and a fall-only group on one when
    std::string twice = majority_with("related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n      }",
                                      "related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n      }\n"
                                      "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n      }");
    EXPECT_EQ(keys(compare_text(twice)), (std::vector<Key>{{"group-twice", "A->Y", "default"}}));

    std::string split = majority_with("timing_type : combinational;\n        when : \"(A * !B)\";",
                                      "timing_type : combinational_rise;\n        when : \"(A * !B)\";\n      }\n      timing () {\n"
                                      "        related_pin : \"C\";\n        timing_sense : negative_unate;\n"
                                      "        timing_type : combinational_fall;\n        when : \"(A * !B)\";");
    EXPECT_TRUE(compare_text(split).empty());

    std::string rise_only = majority_with("timing_type : combinational;\n        when : \"(A * !B)\";",
                                          "timing_type : combinational_rise;\n        when : \"(A * !B)\";");
    found = compare_text(rise_only);
    ASSERT_EQ(keys(found), (std::vector<Key>{{"group-not-in-kit", "C->Y", "A & !B"}}));
    EXPECT_TRUE(contains(found[0].detail, "kit has the rise edge alone")) << found[0].detail;
    std::string fall_only = majority_with("timing_type : combinational;\n        when : \"(A * !B)\";",
                                          "timing_type : combinational_fall;\n        when : \"(A * !B)\";");
    found = compare_text(fall_only);
    ASSERT_EQ(keys(found), (std::vector<Key>{{"group-not-in-kit", "C->Y", "A & !B"}}));
    EXPECT_TRUE(contains(found[0].detail, "kit has the fall edge alone")) << found[0].detail;

    std::string setup = majority_with("    }\n  }\n}", "      timing () {\n        related_pin : \"A\";\n        timing_type : setup_rising;\n      }\n    }\n  }\n}");
    EXPECT_EQ(keys(compare_text(setup)), (std::vector<Key>{{"timing-type", "A->Y", ""}}));
}

// ---------------------------------------------------------------------------
// Differences file
// ---------------------------------------------------------------------------

TEST(Differences, ReadsEntries) {
    std::vector<ListedDifference> listed = read_list(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B -> Y", "default") +
                                                     entry("MAJIxp5", "function", "Y", "") + entry("INVx8", "pins", "", ""));
    ASSERT_EQ(listed.size(), 4u);
    EXPECT_EQ(listed[0].cell, "MAJIxp5");
    EXPECT_EQ(listed[0].when, table("B & !C"));
    EXPECT_EQ(listed[0].reason, "accepted for the case");
    EXPECT_EQ(listed[0].where, "list.toml:1");
    EXPECT_EQ(listed[1].arc, "B->Y");
    EXPECT_TRUE(listed[1].when.empty());
    EXPECT_TRUE(read_list("# nothing accepted\n").empty());
}

TEST(Differences, NoReasonFails) {
    std::string text = "[[difference]]\ncell = \"MAJIxp5\"\nkind = \"sense\"\narc = \"A->Y\"\ngroup = \"default\"\n";
    EXPECT_TRUE(contains(failure_of([&] { read_list(text); }), "has no reason"));
}

TEST(Differences, EmptyReasonFails) {
    EXPECT_TRUE(contains(failure_of([] { read_list(entry("MAJIxp5", "sense", "A->Y", "default", "")); }), "has no reason"));
    EXPECT_TRUE(contains(failure_of([] { read_list(entry("MAJIxp5", "sense", "A->Y", "default", "   ")); }), "has no reason"));
}

TEST(Differences, UnknownKindFails) {
    std::string message = failure_of([] { read_list(entry("MAJIxp5", "speed", "A->Y", "default")); });
    EXPECT_TRUE(contains(message, "list.toml:1")) << message;
    EXPECT_TRUE(contains(message, "unknown kind \"speed\"")) << message;
}

TEST(Differences, UnknownCellFails) {
    std::string message = failure_of([] { read_list(entry("MAJIxp7", "sense", "A->Y", "default")); });
    EXPECT_TRUE(contains(message, "cell MAJIxp7 is not in the kit netlist")) << message;
    EXPECT_THROW(read_list(entry("MAJIxp5_ASAP7_75t_R", "sense", "A->Y", "default")), epoch::Error);
}

TEST(Differences, UnknownPinFails) {
    std::string message = failure_of([] { read_list(entry("MAJIxp5", "sense", "D->Y", "default")); });
    EXPECT_TRUE(contains(message, "MAJIxp5 has no pin D")) << message;
    message = failure_of([] { read_list(entry("MAJIxp5", "arc-not-in-kit", "A->Z", "")); });
    EXPECT_TRUE(contains(message, "MAJIxp5 has no output pin Z")) << message;
    message = failure_of([] { read_list(entry("MAJIxp5", "function", "A", "")); });
    EXPECT_TRUE(contains(message, "MAJIxp5 has no output pin A")) << message;
    message = failure_of([] { read_list(entry("MAJIxp5", "sense", "A->Y", "B & !D")); });
    EXPECT_TRUE(contains(message, "unknown pin D")) << message;
}

TEST(Differences, FieldsMustFitTheKind) {
    EXPECT_THROW(read_list(entry("MAJIxp5", "sense", "A->Y", "")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "arc-not-in-kit", "A->Y", "default")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "pins", "A->Y", "")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "arc-not-in-kit", "A Y", "")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "sense", "A->Y", "default") + entry("MAJIxp5", "sense", "A->Y", "default")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "sense", "A->Y", "(B * C')")), epoch::Error);
    EXPECT_THROW(read_list(entry("MAJIxp5", "sense", "A->Y", "default") + "reasn = \"typo\"\n"), epoch::Error);
    EXPECT_THROW(read_list("[[difference]\ncell = \"MAJIxp5\"\n"), epoch::Error);
    EXPECT_THROW(read_list("[difference]\ncell = \"MAJIxp5\"\n"), epoch::Error);
    EXPECT_THROW(read_list("cells = 1\n"), epoch::Error);
}

TEST(Differences, ListedDifferencesAreAccepted) {
    epoch::KitReview review = review_planted(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B->Y", "!A * C") +
                                             entry("MAJIxp5", "group-not-discovered", "B->Y", "A C"));
    EXPECT_TRUE(review.passes());
    EXPECT_EQ(review.differences, 3);
    EXPECT_EQ(review.unlisted, 0);
    EXPECT_TRUE(review.stale.empty());
    ASSERT_EQ(review.cells.size(), 1u);
    for (const Difference& difference : review.cells[0].differences) EXPECT_GE(difference.entry, 0) << difference.kind;
}

TEST(Differences, UnlistedDifferenceFails) {
    epoch::KitReview review = review_planted(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B->Y", "!A * C"));
    EXPECT_FALSE(review.passes());
    EXPECT_EQ(review.unlisted, 1);
    EXPECT_EQ(review.cells[0].differences[2].entry, -1);

    // a group of the wrong arc or kind covers nothing
    review = review_planted(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B->Y", "!A * C") +
                            entry("MAJIxp5", "group-not-in-kit", "B->Y", "A C"));
    EXPECT_FALSE(review.passes());
    EXPECT_EQ(review.unlisted, 1);
}

TEST(Differences, StaleEntryFails) {
    epoch::KitReview review = review_planted(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B->Y", "!A * C") +
                                             entry("MAJIxp5", "group-not-discovered", "B->Y", "A C") +
                                             entry("MAJIxp5", "sense", "C->Y", "default"));
    EXPECT_FALSE(review.passes());
    EXPECT_EQ(review.unlisted, 0);
    ASSERT_EQ(review.stale.size(), 1u);
    EXPECT_EQ(review.stale[0].entry, 3);
    EXPECT_EQ(review.stale[0].cell, "MAJIxp5_ASAP7_75t_R");

    // an entry of a cell that was not compared is not stale
    review = review_planted(entry("MAJIxp5", "sense", "A->Y", "B & !C") + entry("MAJIxp5", "group-not-in-kit", "B->Y", "!A * C") +
                            entry("MAJIxp5", "group-not-discovered", "B->Y", "A C") + entry("INVx8", "pins", "", ""));
    EXPECT_TRUE(review.passes());
}

// ---------------------------------------------------------------------------
// The real comparison
// ---------------------------------------------------------------------------

TEST(CompareKit, RealCellsGiveExactlyTheListedDifferences) {
    epoch::Config config = epoch::Config::load(epoch::support::source_dir() + "/config/asap7.toml");
    ASSERT_EQ(config.cells, (std::vector<std::string>{"INVx8", "NAND4xp25", "AOI211xp5", "MAJIxp5", "XOR2xp5", "NAND2xp5", "NOR2xp33", "INVx1", "FAx1"}));
    std::vector<ListedDifference> listed =
        epoch::read_differences(epoch::read_file(cases + "kit_differences.toml"), "kit_differences.toml", [](const std::string& base) { return kit_discovery(base); });
    ASSERT_EQ(listed.size(), 3u);

    std::vector<epoch::ComparedCell> compared;
    std::set<std::tuple<std::string, std::string, std::string, std::string>> seen;
    for (const std::string flavour : {"R", "L", "SL"}) {
        std::set<std::string> names;
        for (const std::string& base : config.cells) names.insert(config.full_name(base, flavour));
        epoch::KitLibrary kit = epoch::KitLibrary::load(config.liberty(flavour, "tt"), names);
        for (const std::string& base : config.cells) {
            std::string name = config.full_name(base, flavour);
            compared.push_back({flavour, base, name, epoch::compare_cell(kit_discovery(base, flavour), kit.cell(name))});
            for (const Difference& difference : compared.back().differences)
                seen.emplace(name, difference.kind, difference.arc, difference.group);
        }
    }
    std::set<std::tuple<std::string, std::string, std::string, std::string>> expected;
    for (const std::string flavour : {"R", "L", "SL"}) {
        expected.emplace("XOR2xp5_ASAP7_75t_" + flavour, "group-not-in-kit", "A->Y", "default");
        expected.emplace("XOR2xp5_ASAP7_75t_" + flavour, "group-not-in-kit", "B->Y", "default");
        expected.emplace("FAx1_ASAP7_75t_" + flavour, "arc-not-discovered", "CON->SN", "");
    }
    EXPECT_EQ(seen, expected);

    epoch::KitReview review = epoch::review_differences(compared, listed);
    EXPECT_EQ(review.cells.size(), 27u);
    EXPECT_EQ(review.differences, 9);
    EXPECT_EQ(review.unlisted, 0);
    EXPECT_TRUE(review.stale.empty());
    EXPECT_TRUE(review.passes());
}

TEST(CompareKit, CommandPrintsEachCellAndPasses) {
    epoch::Config config = epoch::Config::load(epoch::support::source_dir() + "/config/asap7.toml");
    std::ostringstream out;
    int status = epoch::compare_kit(config, {}, {"R"}, cases + "kit_differences.toml", out);
    std::string text = out.str();
    EXPECT_EQ(status, 0) << text;
    EXPECT_TRUE(contains(text, "INVx8_ASAP7_75t_R         agrees\n")) << text;
    EXPECT_TRUE(contains(text, "XOR2xp5_ASAP7_75t_R       2 differences\n")) << text;
    EXPECT_TRUE(contains(text, "NAND2xp5_ASAP7_75t_R      agrees\n")) << text;
    EXPECT_TRUE(contains(text, "NOR2xp33_ASAP7_75t_R      agrees\n")) << text;
    EXPECT_TRUE(contains(text, "INVx1_ASAP7_75t_R         agrees\n")) << text;
    EXPECT_TRUE(contains(text, "  listed      arc-not-discovered    CON->SN")) << text;
    EXPECT_FALSE(contains(text, "NOT LISTED")) << text;
    EXPECT_TRUE(contains(text, "9 cells in 1 flavour: 7 agree, 3 differences, 3 listed, 0 not listed, 0 stale entries: PASS")) << text;
}

TEST(CompareKit, CommandFailsOnAnUnlistedDifferenceAndAStaleEntry) {
    epoch::Config config = epoch::Config::load(epoch::support::source_dir() + "/config/asap7.toml");
    std::string folder = epoch::support::scratch("compare_kit");

    // XOR2xp5 B->Y left out of the list
    std::string text = epoch::read_file(cases + "kit_differences.toml");
    std::string list = folder + "/unlisted.toml";
    epoch::write_file_atomic(list, entry("XOR2xp5", "group-not-in-kit", "A->Y", "default"));
    std::ostringstream out;
    EXPECT_EQ(epoch::compare_kit(config, {"XOR2xp5"}, {"R"}, list, out), 1);
    EXPECT_TRUE(contains(out.str(), "  NOT LISTED  group-not-in-kit      B->Y")) << out.str();
    EXPECT_TRUE(contains(out.str(), ": FAIL")) << out.str();

    // an entry that INVx8 never gives
    list = folder + "/stale.toml";
    epoch::write_file_atomic(list, text + "\n" + entry("INVx8", "sense", "A->Y", "default"));
    out.str("");
    EXPECT_EQ(epoch::compare_kit(config, {"INVx8", "XOR2xp5", "FAx1"}, {"R"}, list, out), 1);
    EXPECT_TRUE(contains(out.str(), "stale entry " + list)) << out.str();
    EXPECT_TRUE(contains(out.str(), "matches nothing in INVx8_ASAP7_75t_R")) << out.str();
    EXPECT_TRUE(contains(out.str(), "0 not listed, 1 stale entry: FAIL")) << out.str();
}
