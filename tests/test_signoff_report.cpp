// ---------------------------------------------------------------------------
// test_signoff_report.cpp  Markdown summary of a signoff out folder
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include "flow/signoff_report.h"
#include "base/error.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;
using epoch::support::contains;
using epoch::support::failure_of;
using epoch::support::join_lines;

namespace {

const std::string corner = "ref_tt_0p70v_25c";
const std::string header = "cell,arc,timing_type,table,index,own_ps,kit_ps";

std::string fixture() { return support::source_dir() + "/tests/fixtures/signoff-sample"; }

std::string row(const std::string& cell, double own, double kit) {
    return cell + ",A-Y,combinational,cell_rise,0 0," + fixed(own, 4) + "," + fixed(kit, 4);
}

std::vector<ReferenceEntry> entries(const std::vector<std::string>& rows) {
    std::vector<std::string> lines = {header};
    lines.insert(lines.end(), rows.begin(), rows.end());
    return read_reference_csv(join_lines(lines), "reference.csv");
}

ArcError arc(const std::string& cell, const std::string& kind, const std::string& item, double table, double ngspice) {
    ArcError error;
    error.item = cell + "/" + corner + "/" + kind + "/" + item;
    error.cell = cell;
    error.kind = kind;
    error.arc = "A-Y";
    error.edge = "rise";
    error.table_ps = table;
    error.ngspice_least_ps = error.ngspice_greatest_ps = ngspice;
    return error;
}

std::string item(const std::string& name, const std::string& fields) { return "{\"name\": \"" + name + "\", \"status\": \"pass\"" + fields + "}"; }

std::string report_json(const std::string& items, const std::string& figures = "\"kit_median_error_ref_tt_0p70v_25c_plain_pct\": 3.5") {
    return "{\n \"name\": \"case\",\n \"verdict\": \"PASS\",\n \"figures\": {" + figures + "},\n \"checks\": {\n  \"arcs\": {\"items\": [\n" + items +
           "\n  ]}\n }\n}\n";
}

const std::string good_item = item("INV_R/ref_tt_0p70v_25c/delay/A-Y/rise", ", \"table_ps\": 10, \"ngspice_ps\": [10.1]");

// a copy of the fixture folder that a test may break
std::string broken_copy(const std::string& name) {
    std::string folder = support::scratch("signoff-report-" + name);
    std::filesystem::copy(fixture(), folder, std::filesystem::copy_options::recursive);
    return folder;
}

}  // namespace

// ===========================================================================
// Median and bins
// ===========================================================================

TEST(SignoffReport, MedianOfOddCountIsTheMiddle) { EXPECT_DOUBLE_EQ(median({5, 1, 3}), 3); }

TEST(SignoffReport, MedianOfEvenCountIsTheMeanOfTheMiddleTwo) { EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5); }

TEST(SignoffReport, MedianOfNothingFails) { EXPECT_THROW(median({}), Error); }

TEST(SignoffReport, ValueJustUnderAnEdgeStaysInTheLowerBin) {
    EXPECT_EQ(error_bin(0), 0u);
    EXPECT_EQ(error_bin(0.9999), 0u);
    EXPECT_EQ(error_bin(2.9999), 2u);
    EXPECT_EQ(error_bin(24.9999), 5u);
}

TEST(SignoffReport, ValueOnAnEdgeGoesToTheUpperBin) {
    EXPECT_EQ(error_bin(1), 1u);
    EXPECT_EQ(error_bin(2), 2u);
    EXPECT_EQ(error_bin(3), 3u);
    EXPECT_EQ(error_bin(5), 4u);
    EXPECT_EQ(error_bin(10), 5u);
    EXPECT_EQ(error_bin(25), 6u);
    EXPECT_EQ(error_bin_label(0), "0 to 1");
    EXPECT_EQ(error_bin_label(6), "over 25");
}

TEST(SignoffReport, EntriesJustUnderAndOnAnEdgeAreBinnedApart) {
    auto read = entries({row("INV_R", 100.9999, 100), row("INV_R", 101, 100)});
    EXPECT_EQ(error_bin(read[0].error_pct), 0u);
    EXPECT_EQ(error_bin(read[1].error_pct), 1u);
}

TEST(SignoffReport, ErrorAgainstAHandFigure) {
    // |26.1 - 24.3| / 24.3 = 1.8 / 24.3 = 7.4074 %
    auto read = entries({row("NAND_SL", 26.1, 24.3)});
    EXPECT_NEAR(read[0].error_pct, 7.407407, 1e-6);
    EXPECT_EQ(read[0].flavour, "SL");
    EXPECT_EQ(read[0].line, 2);
}

TEST(SignoffReport, RoundingOfThePrintedDigits) {
    // 24.2281 against 32.4412, each to 1e-4 ps:
    // 100 x (0.00005 / 32.4412 + 0.00005 x 24.2281 / 32.4412^2) = 0.00026923 %
    auto read = entries({row("A_R", 24.2281, 32.4412)});
    EXPECT_NEAR(read[0].rounding_pct, 0.00026923, 1e-8);
    std::string text = header + "\nA_R,A-Y,combinational,cell_rise,0 0,24.23,3.24412e1\n";
    auto coarse = read_reference_csv(text, "reference.csv");
    // 24.23 to 0.01 ps, 3.24412e1 to 1e-4 ps
    EXPECT_NEAR(coarse[0].rounding_pct, 100 * (0.005 / 32.4412 + 0.00005 * 24.23 / (32.4412 * 32.4412)), 1e-9);
}

TEST(SignoffReport, OneLabelForAKitWithoutFlavours) {
    auto read = read_reference_csv(header + "\nsky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,10.0000,12.5000\n", "reference.csv",
                                   "sky130_fd_sc_hd");
    EXPECT_EQ(read[0].flavour, "sky130_fd_sc_hd");
    EXPECT_NEAR(read[0].error_pct, 20, 1e-9);
    EXPECT_THROW(read_reference_csv(header + "\nsky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,10,12.5\n", "reference.csv"), Error);
}

TEST(SignoffReport, FlavourFromTheSuffix) {
    EXPECT_EQ(flavour_of("INVx8_ASAP7_75t_R"), "R");
    EXPECT_EQ(flavour_of("INVx8_ASAP7_75t_L"), "L");
    EXPECT_EQ(flavour_of("INVx8_ASAP7_75t_SL"), "SL");
    EXPECT_THROW(flavour_of("INVx8_ASAP7_75t_X"), Error);
    EXPECT_THROW(flavour_of("INVx8"), Error);
}

TEST(SignoffReport, MedianPerFlavourAndOverAll) {
    // R: 1, 2, 4 % gives 2; L: 3, 6 % gives 4.5; all five give 3
    auto read = entries({row("A_R", 101, 100), row("A_R", 102, 100), row("A_R", 96, 100), row("A_L", 103, 100), row("A_L", 94, 100)});
    SignoffResult result;
    result.name = "case";
    result.verdict = "PASS";
    result.median_pct = 3;
    result.arcs = {arc("A_R", "delay", "A-Y/rise", 10, 10.1)};
    std::string text = format_signoff_report("out", corner, "run 1", result, read);
    EXPECT_TRUE(contains(text, "| R | 3 | 2.0000 | |")) << text;
    EXPECT_TRUE(contains(text, "| L | 2 | 4.5000 | |")) << text;
    EXPECT_TRUE(contains(text, "| all | 5 | 3.0000 | 3.0000 |")) << text;
    EXPECT_TRUE(contains(text, "agrees with the figure of signoff")) << text;
    EXPECT_TRUE(contains(text, "| 0 to 1 | 0 | 0 |")) << text;
    EXPECT_TRUE(contains(text, "| 1 to 2 | 1 | 0 |")) << text;
    EXPECT_TRUE(contains(text, "| 3 to 5 | 1 | 1 |")) << text;
    EXPECT_TRUE(contains(text, "| 5 to 10 | 0 | 1 |")) << text;

    // the median entry, 103 against 100 printed to 1e-4 ps, can move by
    // 100 x (0.00005 / 100 + 0.00005 x 103 / 100^2) = 0.0001015 %, and
    // signoff's figure by half its fourth digit: 2.9998485 to 3.0001515 %
    for (double inside : {3.00015, 2.99985}) {
        result.median_pct = inside;
        EXPECT_TRUE(contains(format_signoff_report("out", corner, "run 1", result, read), "agrees with the figure of signoff"));
    }
    result.median_pct = 3.00016;
    EXPECT_TRUE(contains(failure_of([&] { format_signoff_report("out", corner, "run 1", result, read); }), "differs from signoff's 3.0002%"));
    result.median_pct = 2.99984;
    EXPECT_TRUE(contains(failure_of([&] { format_signoff_report("out", corner, "run 1", result, read); }), "differs from signoff's 2.9998%"));
    result.median_pct = 2.99996;
    EXPECT_NO_THROW(format_signoff_report("out", corner, "run 1", result, read));
}

// ===========================================================================
// Worst arcs errors
// ===========================================================================

TEST(SignoffReport, WorstDelayAndSlewInBothOrders) {
    // delay: -3 % beats +2 %; slew: +4 % beats -1 %, although its ps error is smaller
    ArcError small_delay = arc("INV_R", "delay", "A-Y/rise", 102, 100);
    ArcError large_delay = arc("INV_R", "delay", "A-Y/fall", 97, 100);
    ArcError small_slew = arc("INV_R", "slew", "A-Y/rise", 396, 400);
    ArcError large_slew = arc("INV_R", "slew", "A-Y/fall", 10.4, 10);
    for (const auto& errors : {std::vector<ArcError>{small_delay, large_delay, small_slew, large_slew},
                               std::vector<ArcError>{large_slew, large_delay, small_slew, small_delay}}) {
        auto worst = worst_per_cell(errors);
        ASSERT_EQ(worst.size(), 1u);
        ASSERT_TRUE(worst[0].delay && worst[0].slew);
        EXPECT_EQ(worst[0].delay->item, large_delay.item);
        EXPECT_DOUBLE_EQ(worst[0].delay->error_pct(), -3);
        EXPECT_DOUBLE_EQ(worst[0].delay->error_ps(), -3);
        EXPECT_EQ(worst[0].slew->item, large_slew.item);
        EXPECT_NEAR(worst[0].slew->error_pct(), 4, 1e-12);
    }
}

TEST(SignoffReport, CellsAreKeptApart) {
    auto worst = worst_per_cell({arc("NAND_R", "delay", "A-Y/rise", 150, 100), arc("INV_R", "delay", "A-Y/rise", 101, 100)});
    ASSERT_EQ(worst.size(), 2u);
    EXPECT_EQ(worst[0].cell, "INV_R");
    EXPECT_DOUBLE_EQ(worst[0].delay->error_pct(), 1);
    EXPECT_FALSE(worst[0].slew);
}

TEST(SignoffReport, SpanOfNgspiceValuesInBothOrders) {
    // 98 to 103: a table of 101 lies inside, 104 one ps above, 96.04 two percent below
    for (const std::string list : {"[103, 98, 100]", "[98, 100, 103]"}) {
        for (auto [table, ps, pct] : {std::tuple{101.0, 0.0, 0.0}, std::tuple{104.0, 1.0, 100.0 / 103}, std::tuple{96.04, -1.96, -2.0}}) {
            std::string fields = ", \"table_ps\": " + general(table, 6) + ", \"ngspice_ps\": " + list;
            SignoffResult result = read_signoff_json(report_json(item("INV_R/ref_tt_0p70v_25c/delay/A-Y/rise", fields)), corner, "report.json");
            ASSERT_EQ(result.arcs.size(), 1u);
            EXPECT_DOUBLE_EQ(result.arcs[0].ngspice_least_ps, 98);
            EXPECT_DOUBLE_EQ(result.arcs[0].ngspice_greatest_ps, 103);
            EXPECT_NEAR(result.arcs[0].error_ps(), ps, 1e-9) << table;
            EXPECT_NEAR(result.arcs[0].error_pct(), pct, 1e-9) << table;
        }
    }
}

TEST(SignoffReport, ItemsOfOtherKindsAndCornersAreLeftOut) {
    std::string items = good_item + ",\n" + item("INV_R/ref_tt_0p70v_25c/capacitance/A", "") + ",\n" +
                        item("INV_R/other_corner/delay/A-Y/rise", ", \"table_ps\": 1, \"ngspice_ps\": [2]") + ",\n" +
                        item("INV_R/ref_tt_0p70v_25c/slew/A-Y/fall/between", ", \"table_ps\": 20, \"ngspice_ps\": [21]");
    SignoffResult result = read_signoff_json(report_json(items), corner, "report.json");
    ASSERT_EQ(result.arcs.size(), 2u);
    EXPECT_EQ(result.arcs[0].point, "");
    EXPECT_EQ(result.arcs[1].point, "between");
    EXPECT_EQ(result.arcs[1].edge, "fall");
    EXPECT_DOUBLE_EQ(result.median_pct, 3.5);
}

TEST(SignoffReport, SharpBendItemsAreRead) {
    std::string items = good_item + ",\n" + item("INV_R/ref_tt_0p70v_25c/delay/A-Y/fall/bend12", ", \"table_ps\": 50, \"ngspice_ps\": [40]");
    SignoffResult result = read_signoff_json(report_json(items), corner, "report.json");
    ASSERT_EQ(result.arcs.size(), 2u);
    EXPECT_EQ(result.arcs[1].point, "bend12");
    auto worst = worst_per_cell(result.arcs);
    ASSERT_EQ(worst.size(), 1u);
    EXPECT_EQ(worst[0].delay->point, "bend12");
    EXPECT_EQ(point_of(*worst[0].delay), "A-Y fall, sharp bend 12");
}

// ===========================================================================
// Inputs that fail
// ===========================================================================

TEST(SignoffReport, EachMissingColumnFails) {
    for (const std::string column : {"cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"}) {
        std::vector<std::string> names = split(header, ',');
        std::string cut;
        for (const std::string& name : names)
            if (name != column) cut += (cut.empty() ? "" : ",") + name;
        std::string message = failure_of([&] { read_reference_csv(cut + "\nINV_R,A-Y,combinational,cell_rise,0 0,1\n", "reference.csv"); });
        EXPECT_TRUE(contains(message, "reference.csv:1: the header has no column " + column)) << message;
    }
}

TEST(SignoffReport, GarbledRowsFail) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"INV_R,A-Y,combinational,cell_rise,0 0,1.0", "6 fields where the header has 7"},
        {"INV_R,A-Y,combinational,cell_rise,0 0,1.0,2.0,3.0", "8 fields where the header has 7"},
        {"INV_R,A-Y,combinational,cell_rise,0 0,1.0x,2.0", "own_ps '1.0x' is not a number"},
        {"INV_R,A-Y,combinational,cell_rise,0 0,1.0,", "kit_ps '' is not a number"},
        {"INV_R,A-Y,combinational,cell_rise,0 0,1.0,0", "kit_ps is zero"},
        {"INV,A-Y,combinational,cell_rise,0 0,1.0,2.0", "no flavour suffix"},
    };
    for (const auto& [line, expected] : cases) {
        std::string text = header + "\n" + row("INV_R", 1, 2) + "\n" + line + "\n";
        std::string message = failure_of([&] { read_reference_csv(text, "reference.csv"); });
        EXPECT_TRUE(starts_with(message, "reference.csv:3: ")) << message;
        EXPECT_TRUE(contains(message, expected)) << message;
    }
}

TEST(SignoffReport, EmptyCsvFails) {
    EXPECT_TRUE(contains(failure_of([] { read_reference_csv("", "reference.csv"); }), "reference.csv: empty"));
    EXPECT_TRUE(contains(failure_of([] { read_reference_csv(header + "\n\n", "reference.csv"); }), "reference.csv: a header and no entries"));
}

TEST(SignoffReport, GarbledJsonFails) {
    std::string message = failure_of([] { read_signoff_json("{\n \"name\": \"case\",\n \"verdict\": \n}", corner, "report.json"); });
    EXPECT_TRUE(contains(message, "report.json: unreadable JSON")) << message;
    EXPECT_TRUE(contains(message, "line 4")) << message;
}

TEST(SignoffReport, ReportWithoutArcsOrMedianFails) {
    std::string no_arcs = "{\"name\": \"case\", \"verdict\": \"PASS\", \"figures\": {\"kit_median_error_ref_tt_0p70v_25c_plain_pct\": 3.5}, \"checks\": {}}";
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(no_arcs, corner, "report.json"); }), "report.json: the checks hold no arcs check"));

    std::string no_median = report_json(good_item, "\"kit_median_error_other_plain_pct\": 3.5");
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(no_median, corner, "report.json"); }),
                         "report.json: the figures hold no kit_median_error_ref_tt_0p70v_25c_plain_pct"));

    std::string text_median = report_json(good_item, "\"kit_median_error_ref_tt_0p70v_25c_plain_pct\": \"3.5\"");
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(text_median, corner, "report.json"); }), "report.json:4: kit_median_error"));

    std::string no_items = report_json(item("INV_R/ref_tt_0p70v_25c/capacitance/A", ""));
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(no_items, corner, "report.json"); }), "holds no delay or slew item"));

    std::string no_verdict = "{\"name\": \"case\"}";
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(no_verdict, corner, "report.json"); }), "report.json: no verdict"));
}

TEST(SignoffReport, GarbledArcsItemsFail) {
    const std::vector<std::pair<std::string, std::string>> cases = {
        {", \"ngspice_ps\": [10.1]", "no table_ps"},
        {", \"table_ps\": \"10\", \"ngspice_ps\": [10.1]", "no table_ps"},
        {", \"table_ps\": 10", "no ngspice_ps list"},
        {", \"table_ps\": 10, \"ngspice_ps\": []", "no ngspice_ps list"},
        {", \"table_ps\": 10, \"ngspice_ps\": [null]", "ngspice_ps holds null"},
        {", \"table_ps\": 10, \"ngspice_ps\": [0]", "ngspice_ps is zero"},
    };
    for (const auto& [fields, expected] : cases) {
        std::string text = report_json(good_item + ",\n" + item("INV_R/ref_tt_0p70v_25c/slew/A-Y/fall", fields));
        std::string message = failure_of([&] { read_signoff_json(text, corner, "report.json"); });
        EXPECT_TRUE(contains(message, "report.json:8: INV_R/ref_tt_0p70v_25c/slew/A-Y/fall: " + expected)) << message;
    }

    std::string odd_name = report_json(item("INV_R/ref_tt_0p70v_25c/delay/A-Y/up", ", \"table_ps\": 10, \"ngspice_ps\": [10.1]"));
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(odd_name, corner, "report.json"); }), "not CELL/CORNER/KIND/ARC/EDGE"));
    for (const std::string point : {"bend", "bendx", "twist1"}) {
        std::string text = report_json(item("INV_R/ref_tt_0p70v_25c/delay/A-Y/fall/" + point, ", \"table_ps\": 10, \"ngspice_ps\": [10.1]"));
        EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(text, corner, "report.json"); }), "not CELL/CORNER/KIND/ARC/EDGE")) << point;
    }
}

TEST(SignoffReport, MissingFolderOrFileFails) {
    EXPECT_TRUE(contains(failure_of([] { signoff_report(fixture() + "-none", corner, "run"); }), "no signoff out folder"));
    EXPECT_TRUE(contains(failure_of([] { signoff_report(fixture(), "other_corner", "run"); }), "kit_median_error_other_corner_plain_pct"));

    std::string no_json = broken_copy("no-json");
    std::filesystem::remove(no_json + "/report.json");
    EXPECT_TRUE(contains(failure_of([&] { signoff_report(no_json, corner, "run"); }), "cannot open " + no_json + "/report.json"));

    std::string no_csv = broken_copy("no-csv");
    std::filesystem::remove(no_csv + "/models/reference." + corner + ".csv");
    EXPECT_TRUE(contains(failure_of([&] { signoff_report(no_csv, corner, "run"); }), "cannot open " + no_csv + "/models/reference."));
}

// ===========================================================================
// Trimmed signoff folder
// ===========================================================================

TEST(SignoffReport, TrimmedSampleFolder) {
    // the nine errors sorted: 0.0785 0.9289 1.8021 1.9292 3.6939 3.7433 3.9450 6.1327 6.6978 %;
    // the middle one is NAND4xp25 D-Y rise_transition 6 6, |340.936 - 354.013| / 354.013 = 13.077 / 354.013 = 3.69393 %
    std::string folder = fixture();
    auto read = read_reference_csv(read_file(folder + "/models/reference." + corner + ".csv"), "reference.csv");
    ASSERT_EQ(read.size(), 9u);
    std::vector<double> errors;
    for (const ReferenceEntry& entry : read) errors.push_back(entry.error_pct);
    EXPECT_NEAR(median(errors), 3.69393, 0.5e-5);

    SignoffResult result = read_signoff_json(read_file(folder + "/report.json"), corner, "report.json");
    EXPECT_EQ(result.name, "sample-fresh");
    EXPECT_EQ(result.verdict, "PASS");
    EXPECT_NEAR(result.median_pct, 3.1836, 0.5e-4);
    EXPECT_EQ(result.arcs.size(), 8u);

    // INVx8 delay: the grid point is worse in percent, the point between is worse in ps
    auto worst = worst_per_cell(result.arcs);
    ASSERT_EQ(worst.size(), 2u);
    EXPECT_EQ(worst[0].delay->item, "INVx8_ASAP7_75t_R/ref_tt_0p70v_25c/delay/A-Y/fall");
    EXPECT_EQ(worst[1].slew->item, "NAND4xp25_ASAP7_75t_R/ref_tt_0p70v_25c/slew/C-Y/rise/between");

    // nine of 980 rows have another median than signoff's whole run, which the report refuses
    std::string message = failure_of([&] { signoff_report(folder, corner, "abc123 make sample"); });
    EXPECT_TRUE(contains(message, "the median over all entries, 3.6939%")) << message;
    EXPECT_TRUE(contains(message, "differs from signoff's 3.1836%")) << message;

    result.median_pct = 3.69393;
    std::string text = format_signoff_report(folder, corner, "abc123 make sample", result, read);
    std::vector<std::string> lines = split(text, '\n');
    ASSERT_GE(lines.size(), 5u);
    EXPECT_EQ(lines[0], "# Signoff report, sample-fresh");
    EXPECT_TRUE(contains(lines[2], "generated by epoch-arcs (signoff-report) from the signoff out folder `" + folder + "`")) << lines[2];
    EXPECT_TRUE(contains(lines[3], "abc123 make sample")) << lines[3];
    EXPECT_TRUE(contains(lines[4], "Configuration sample-fresh has the verdict PASS")) << lines[4];
    EXPECT_TRUE(contains(text, "| R | 9 | 3.6939 | |")) << text;
    EXPECT_TRUE(contains(text, "| all | 9 | 3.6939 | 3.6939 |")) << text;
    EXPECT_TRUE(contains(text, "| INVx8_ASAP7_75t_R | -0.28 | -0.07 | A-Y fall, grid point |")) << text;
    EXPECT_TRUE(contains(text, "| -2.25 | -1.28 | C-Y rise, between points |")) << text;
}

// ===========================================================================
// A corner that signoff did not compare with the kit
// ===========================================================================

namespace {

std::string aged_json(const std::string& note) {
    std::string aged_item = item("INV_R/aged_tt_0p70v_100c/delay/A-Y/rise", ", \"table_ps\": 10, \"ngspice_ps\": [10.4]");
    std::string text = report_json(aged_item, "");
    std::string checks = "\"checks\": {\n";
    text.replace(text.find(checks), checks.size(),
                 checks + "  \"reference\": {\"status\": \"n/a\", \"items\": [], \"notes\": [\"" + note + "\"]},\n");
    return text;
}

}  // namespace

TEST(SignoffReport, CornerNotComparedGivesTheArcsAlone) {
    std::string text = aged_json("corner aged_tt_0p70v_100c was not compared: aged netlists");
    SignoffResult result = read_signoff_json(text, "aged_tt_0p70v_100c", "report.json");
    EXPECT_EQ(result.not_compared, "corner aged_tt_0p70v_100c was not compared: aged netlists");
    ASSERT_EQ(result.arcs.size(), 1u);

    std::string report = format_signoff_report("out", "aged_tt_0p70v_100c", "run", result, {});
    EXPECT_TRUE(contains(report, "did not compare this corner")) << report;
    EXPECT_TRUE(contains(report, "## 1 Worst arcs errors")) << report;
    EXPECT_FALSE(contains(report, "median")) << report;
    EXPECT_TRUE(contains(report, "| INV_R | -3.85 | -0.40 | A-Y rise, grid point |")) << report;

    // reference entries beside such a corner mean the folder is not read as signoff wrote it
    std::vector<ReferenceEntry> entries(1);
    EXPECT_TRUE(contains(failure_of([&] { format_signoff_report("out", "aged_tt_0p70v_100c", "run", result, entries); }),
                         "did not compare with the kit"));
}

TEST(SignoffReport, NoteOfAnotherCornerIsNoExcuse) {
    std::string text = aged_json("corner fresh_tt_0p70v_100c was not compared: no kit tables");
    EXPECT_TRUE(contains(failure_of([&] { read_signoff_json(text, "aged_tt_0p70v_100c", "report.json"); }),
                         "the figures hold no kit_median_error_aged_tt_0p70v_100c_plain_pct"));
}

// ===========================================================================
// Process corners: compared by what signoff's report says, not by name
// ===========================================================================

namespace {

// a signoff out folder of one corner with three reference entries, 2%, 4% and 10% off
std::string compared_folder(const std::string& name, const std::string& at, const std::string& figures, const std::string& checks) {
    std::string folder = support::scratch("signoff-report-" + name);
    std::string text = report_json(item("INVx1_ASAP7_75t_R/" + at + "/delay/A-Y/rise", ", \"table_ps\": 10, \"ngspice_ps\": [10.4]"), figures);
    std::string open = "\"checks\": {\n";
    text.replace(text.find(open), open.size(), open + checks);
    write_file_atomic(folder + "/report.json", text);
    write_file_atomic(folder + "/models/reference." + at + ".csv",
                      join_lines({header, row("INVx1_ASAP7_75t_R", 102, 100), row("INVx1_ASAP7_75t_L", 96, 100), row("INVx1_ASAP7_75t_SL", 110, 100)}));
    return folder;
}

}  // namespace

TEST(SignoffReport, FastCornerComparedWithTheKitGivesMedianAndHistogram) {
    const std::string at = "ref_ff_0p77v_0c";
    std::string folder = compared_folder("ff", at, "\"kit_median_error_ref_ff_0p77v_0c_plain_pct\": 4", "");
    std::string text = signoff_report(folder, at, "run");
    EXPECT_TRUE(contains(text, "## 1 Reference median error")) << text;
    EXPECT_TRUE(contains(text, "| all | 3 | 4.0000 | 4.0000 |")) << text;
    EXPECT_TRUE(contains(text, "## 2 Error histogram")) << text;
    EXPECT_TRUE(contains(text, "## 3 Worst arcs errors")) << text;

    // signoff's figure of the TT reference corner is not this corner's
    std::string tt = compared_folder("ff-tt-figure", at, "\"kit_median_error_ref_tt_0p70v_25c_plain_pct\": 4", "");
    EXPECT_TRUE(contains(failure_of([&] { signoff_report(tt, at, "run"); }), "the figures hold no kit_median_error_ref_ff_0p77v_0c_plain_pct"));
}

TEST(SignoffReport, CornerNamedLikeAReferenceButNotComparedGivesTheArcsAlone) {
    const std::string at = "ref_ss_0p63v_100c";
    std::string note = "  \"reference\": {\"status\": \"n/a\", \"items\": [], \"notes\": [\"corner ref_ss_0p63v_100c was not compared: no kit tables\"]},\n";
    std::string folder = compared_folder("ss-not-compared", at, "", note);
    std::filesystem::remove(folder + "/models/reference." + at + ".csv");
    std::string text = signoff_report(folder, at, "run");
    EXPECT_TRUE(contains(text, "did not compare this corner")) << text;
    EXPECT_FALSE(contains(text, "median")) << text;

    // and a corner of any name that signoff compared is reported with its median
    std::string aged = compared_folder("named-aged", "aged_ss_0p63v_100c", "\"kit_median_error_aged_ss_0p63v_100c_plain_pct\": 4", "");
    EXPECT_TRUE(contains(signoff_report(aged, "aged_ss_0p63v_100c", "run"), "| all | 3 | 4.0000 | 4.0000 |"));
}
