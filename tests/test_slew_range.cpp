// ---------------------------------------------------------------------------
// test_slew_range.cpp  output slews at max_capacitance against max_transition
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "base/error.h"
#include "liberty/slew_range.h"
#include "support.h"

using namespace epoch;
using epoch::support::contains;

namespace {

// ===========================================================================
// Liberty texts
// ===========================================================================

std::string library(const std::string& cells, const std::string& template_index_2 = "1, 2",
                    const std::string& variables = "input_net_transition total_output_net_capacitance") {
    std::vector<std::string> variable = split_words(variables);
    return "library (slew_range_test) {\n"
           "  time_unit : \"1ps\";\n"
           "  capacitive_load_unit (1,ff);\n"
           "  lu_table_template (tmpl_2x2) {\n"
           "    variable_1 : " + variable[0] + ";\n"
           "    variable_2 : " + variable[1] + ";\n"
           "    index_1 (\"10, 20\");\n"
           "    index_2 (\"" + template_index_2 + "\");\n"
           "  }\n" +
           cells + "}\n";
}

// rows of two values, with own indices unless index_2 is empty
std::string table(const std::string& kind, const std::string& row_1, const std::string& row_2, const std::string& index_2 = "1, 2") {
    std::string text = "        " + kind + " (tmpl_2x2) {\n";
    if (!index_2.empty()) text += "          index_1 (\"10, 20\");\n          index_2 (\"" + index_2 + "\");\n";
    return text + "          values (\"" + row_1 + "\", \\\n            \"" + row_2 + "\");\n        }\n";
}

std::string timing(const std::string& related, const std::string& tables, const std::string& when = "") {
    return "      timing () {\n        related_pin : \"" + related + "\";\n" + (when.empty() ? "" : "        when : \"" + when + "\";\n") +
           tables + "      }\n";
}

std::string output(const std::string& pin, const std::string& max_capacitance, const std::string& timings) {
    return "    pin (" + pin + ") {\n      direction : output;\n" +
           (max_capacitance.empty() ? "" : "      max_capacitance : " + max_capacitance + ";\n") + timings + "    }\n";
}

std::string input(const std::string& pin, const std::string& max_transition) {
    return "    pin (" + pin + ") {\n      direction : input;\n      capacitance : 0.5;\n" +
           (max_transition.empty() ? "" : "      max_transition : " + max_transition + ";\n") + "    }\n";
}

std::string cell(const std::string& name, const std::string& pins) { return "  cell (" + name + ") {\n    area : 0.1;\n" + pins + "  }\n"; }

// Y peaks in its rise table and Z in its fall table, each at max_capacitance 2
std::string two_outputs(double y_peak, double z_peak, const std::string& limit = "100") {
    std::string y = output("Y", "2",
                           timing("A", table("rise_transition", "5, 40", "6, " + general(y_peak, 10)) + table("fall_transition", "5, 30", "6, 35")));
    std::string z = output("Z", "2",
                           timing("A", table("rise_transition", "5, 20", "6, 25") + table("fall_transition", "5, " + general(z_peak, 10), "6, 45")));
    return library(cell("TWO_OUT", y + z + input("A", limit)));
}

SlewRangeReport check(const std::string& text) { return check_slew_range(text, "case.lib"); }

}  // namespace

// ===========================================================================
// Limits
// ===========================================================================

TEST(SlewRange, OnePicosecondPastFailsOnTheFirstOutput) {
    SlewRangeReport report = check(two_outputs(101, 90));
    ASSERT_EQ(report.lines.size(), 2u);
    EXPECT_DOUBLE_EQ(report.limit, 100);
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 101);
    EXPECT_EQ(report.lines[0].table, "rise_transition");
    EXPECT_DOUBLE_EQ(report.lines[0].input_slew, 20);
    EXPECT_FALSE(report.lines[0].pass);
    EXPECT_DOUBLE_EQ(report.lines[1].slew, 90);
    EXPECT_EQ(report.lines[1].table, "fall_transition");
    EXPECT_DOUBLE_EQ(report.lines[1].input_slew, 10);
    EXPECT_TRUE(report.lines[1].pass);
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, OnePicosecondPastFailsOnTheSecondOutput) {
    SlewRangeReport report = check(two_outputs(90, 101));
    ASSERT_EQ(report.lines.size(), 2u);
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 90);
    EXPECT_TRUE(report.lines[0].pass);
    EXPECT_DOUBLE_EQ(report.lines[1].slew, 101);
    EXPECT_FALSE(report.lines[1].pass);
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, OnePicosecondUnderPassesInBothOrders) {
    for (auto [y, z] : {std::pair{99.0, 90.0}, std::pair{90.0, 99.0}}) {
        SlewRangeReport report = check(two_outputs(y, z));
        ASSERT_EQ(report.lines.size(), 2u);
        EXPECT_DOUBLE_EQ(report.lines[0].slew, y);
        EXPECT_DOUBLE_EQ(report.lines[1].slew, z);
        EXPECT_TRUE(report.pass()) << format_slew_range(report);
    }
}

TEST(SlewRange, SlewOnTheLimitPasses) { EXPECT_TRUE(check(two_outputs(100, 90)).pass()); }

TEST(SlewRange, LimitIsTheLeastMaxTransitionInBothOrders) {
    // B of the second cell holds 95, below A's 100
    std::string second = cell("ONE_OUT", output("Y", "2", timing("B", table("rise_transition", "5, 97", "6, 7") + table("fall_transition", "1, 2", "3, 4"))) +
                                             input("B", "95"));
    std::string first = cell("FIRST", output("Y", "2", timing("A", table("rise_transition", "5, 50", "6, 7"))) + input("A", "100"));
    for (const std::string& cells : {first + second, second + first}) {
        SlewRangeReport report = check(library(cells));
        EXPECT_DOUBLE_EQ(report.limit, 95);
        EXPECT_EQ(report.limit_pin, "ONE_OUT/B");
        EXPECT_FALSE(report.pass());
    }
}

TEST(SlewRange, GreatestNamesItsTimingGroupAndWhen) {
    std::string pin = output("Y", "2",
                             timing("A", table("rise_transition", "5, 40", "6, 41"), "B") +
                                 timing("A", table("rise_transition", "5, 60", "6, 61"), "!B") + timing("B", table("fall_transition", "5, 50", "6, 51")));
    SlewRangeReport report = check(library(cell("AND_OR", pin + input("A", "100") + input("B", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 61);
    EXPECT_EQ(report.lines[0].related, "A");
    EXPECT_EQ(report.lines[0].when, "!B");
    EXPECT_TRUE(report.pass());
}

// ===========================================================================
// Load column
// ===========================================================================

TEST(SlewRange, MaxCapacitanceBetweenColumnsIsInterpolated) {
    // at 1.5 between loads 1 and 3 the weight is 0.25:
    // row 10 ps gives 10 + 0.25 * (50 - 10) = 20, row 20 ps gives 20 + 0.25 * (80 - 20) = 35
    std::string pin = output("Y", "1.5", timing("A", table("rise_transition", "10, 50", "20, 80", "1, 3")));
    SlewRangeReport report = check(library(cell("INTERP", pin + input("A", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 35);
    EXPECT_DOUBLE_EQ(report.lines[0].input_slew, 20);
    EXPECT_TRUE(report.pass());
}

TEST(SlewRange, MaxCapacitanceInTheLastOfThreeLoadIntervalsIsInterpolated) {
    // loads 1, 3 and 7; at 6 the weight in the last interval is 0.75:
    // row 10 ps gives 50 + 0.75 * (90 - 50) = 80, row 20 ps gives 60 + 0.75 * (100 - 60) = 90
    std::string tables = "        rise_transition (tmpl_2x2) {\n          index_1 (\"10, 20\");\n          index_2 (\"1, 3, 7\");\n"
                         "          values (\"10, 50, 90\", \\\n            \"20, 60, 100\");\n        }\n";
    std::string pin = output("Y", "6", timing("A", tables));
    SlewRangeReport report = check(library(cell("LAST", pin + input("A", "90"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_TRUE(report.lines[0].problem.empty()) << report.lines[0].problem;
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 90);
    EXPECT_DOUBLE_EQ(report.lines[0].input_slew, 20);
    EXPECT_TRUE(report.pass());
}

TEST(SlewRange, MaxCapacitanceWithinOnePartPerMillionReadsTheColumn) {
    std::string pin = output("Y", "2.000001", timing("A", table("rise_transition", "10, 50", "20, 80")));
    SlewRangeReport report = check(library(cell("EDGE", pin + input("A", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_TRUE(report.lines[0].problem.empty()) << report.lines[0].problem;
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 80);
}

TEST(SlewRange, TableWithoutIndexReadsItsTemplate) {
    // the template's loads are 1 and 4, so 2.5 lies half way: 20 + 0.5 * (80 - 20) = 50
    std::string pin = output("Y", "2.5", timing("A", table("rise_transition", "10, 50", "20, 80", "")));
    SlewRangeReport report = check(library(cell("TEMPLATE", pin + input("A", "100")), "1, 4"));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_TRUE(report.lines[0].problem.empty()) << report.lines[0].problem;
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 50);
}

TEST(SlewRange, LoadFirstTemplateIsTransposed) {
    // index_1 holds the loads here, so the values at load 2 are the second row
    std::string pin = output("Y", "2", timing("A", "        rise_transition (tmpl_2x2) {\n          index_1 (\"1, 2\");\n"
                                                    "          index_2 (\"10, 20\");\n          values (\"10, 20\", \"50, 80\");\n        }\n"));
    SlewRangeReport report =
        check(library(cell("SWAPPED", pin + input("A", "100")), "1, 2", "total_output_net_capacitance input_net_transition"));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_DOUBLE_EQ(report.lines[0].slew, 80);
    EXPECT_DOUBLE_EQ(report.lines[0].input_slew, 20);
}

// ===========================================================================
// Inputs that fail
// ===========================================================================

TEST(SlewRange, MissingMaxCapacitanceFails) {
    std::string pin = output("Y", "", timing("A", table("rise_transition", "10, 50", "20, 80")));
    SlewRangeReport report = check(library(cell("NOCAP", pin + input("A", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_FALSE(report.lines[0].pass);
    EXPECT_TRUE(contains(report.lines[0].problem, "NOCAP pin Y: no max_capacitance")) << report.lines[0].problem;
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, MissingMaxTransitionFails) {
    std::string pin = output("Y", "2", timing("A", table("rise_transition", "10, 50", "20, 80")));
    SlewRangeReport report = check(library(cell("NOLIMIT", pin + input("A", "100") + input("B", ""))));
    ASSERT_EQ(report.problems.size(), 1u);
    EXPECT_TRUE(contains(report.problems[0], "NOLIMIT pin B: no max_transition"));
    EXPECT_FALSE(report.pass());

    SlewRangeReport none = check(library(cell("NOLIMIT", pin + input("A", ""))));
    EXPECT_FALSE(none.has_limit);
    EXPECT_FALSE(none.lines.at(0).pass);
    EXPECT_FALSE(none.pass());
}

TEST(SlewRange, ValuesThatDoNotFillTheIndexFail) {
    std::string pin = output("Y", "2", timing("A", table("rise_transition", "10, 50, 60", "20, 80")));
    SlewRangeReport report = check(library(cell("SHORT", pin + input("A", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_TRUE(contains(report.lines[0].problem, "SHORT pin Y rise_transition")) << report.lines[0].problem;
    EXPECT_TRUE(contains(report.lines[0].problem, "do not fill the 2 x 2 index")) << report.lines[0].problem;
    EXPECT_FALSE(report.pass());

    std::string rows = output("Y", "2", timing("A", "        fall_transition (tmpl_2x2) {\n          values (\"10, 50\");\n        }\n"));
    EXPECT_FALSE(check(library(cell("ONE_ROW", rows + input("A", "100")))).pass());
}

TEST(SlewRange, GarbledValueFails) {
    std::string pin = output("Y", "2", timing("A", table("fall_transition", "10, 5x", "20, 80")));
    SlewRangeReport report = check(library(cell("GARBLED", pin + input("A", "100"))));
    EXPECT_TRUE(contains(report.lines.at(0).problem, "GARBLED pin Y fall_transition")) << report.lines.at(0).problem;
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, MaxCapacitanceBeyondTheLastLoadFails) {
    for (const std::string load : {"2.01", "0.5"}) {
        std::string pin = output("Y", load, timing("A", table("rise_transition", "10, 50", "20, 80")));
        SlewRangeReport report = check(library(cell("BEYOND", pin + input("A", "100"))));
        EXPECT_TRUE(contains(report.lines.at(0).problem, "BEYOND pin Y rise_transition")) << report.lines.at(0).problem;
        EXPECT_TRUE(contains(report.lines.at(0).problem, "outside the load index")) << report.lines.at(0).problem;
        EXPECT_FALSE(report.pass());
    }
}

TEST(SlewRange, LibraryWithNoTimingFails) {
    SlewRangeReport report = check(library(cell("NOTIMING", output("Y", "2", "") + input("A", "100"))));
    ASSERT_EQ(report.lines.size(), 1u);
    EXPECT_TRUE(contains(report.lines[0].problem, "no rise_transition or fall_transition table"));
    EXPECT_FALSE(report.pass());

    SlewRangeReport delays_only =
        check(library(cell("DELAYS", output("Y", "2", timing("A", table("cell_rise", "1, 2", "3, 4"))) + input("A", "100"))));
    EXPECT_FALSE(delays_only.pass());
}

TEST(SlewRange, LibraryWithNoOutputFails) {
    SlewRangeReport report = check(library(cell("TAP", input("A", "100"))));
    EXPECT_TRUE(report.lines.empty());
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, MissingTemplateFails) {
    std::string pin = output("Y", "2", timing("A", "        rise_transition (other_7x7) {\n          index_1 (\"10, 20\");\n"
                                                    "          index_2 (\"1, 2\");\n          values (\"1, 2\", \"3, 4\");\n        }\n"));
    SlewRangeReport report = check(library(cell("NOTEMPLATE", pin + input("A", "100"))));
    EXPECT_TRUE(contains(report.lines.at(0).problem, "template 'other_7x7' is not in the library")) << report.lines.at(0).problem;
    EXPECT_FALSE(report.pass());
}

TEST(SlewRange, UnreadableLibertyThrows) {
    EXPECT_THROW(check("library (broken) {\n  cell (X) {\n"), Error);
    EXPECT_THROW(check("library (no_unit) {\n}\n"), Error);
}

// ===========================================================================
// Printed lines
// ===========================================================================

TEST(SlewRange, PrintsEveryOutputAndTheSummary) {
    std::string text = format_slew_range(check(two_outputs(101, 90)));
    EXPECT_TRUE(contains(text, "TWO_OUT  Y  101 ps")) << text;
    EXPECT_TRUE(contains(text, "at input slew 20 ps")) << text;
    EXPECT_TRUE(contains(text, "limit 100 ps")) << text;
    EXPECT_TRUE(contains(text, "slew_range_test (case.lib): 2 outputs, 1 failing, limit 100 ps at TWO_OUT/A, FAIL")) << text;
}

TEST(SlewRange, NanosecondLibraryPrintsPicoseconds) {
    std::string pin = output("Y", "2", timing("A", table("rise_transition", "0.01, 0.05", "0.02, 0.08")));
    std::string text = library(cell("NANO", pin + input("A", "0.1")));
    text.replace(text.find("1ps"), 3, "1ns");
    SlewRangeReport report = check(text);
    EXPECT_TRUE(report.pass());
    std::string printed = format_slew_range(report);
    EXPECT_TRUE(contains(printed, "NANO  Y  80 ps")) << printed;
    EXPECT_TRUE(contains(printed, "limit 100 ps")) << printed;
}
