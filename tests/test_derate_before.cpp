// ---------------------------------------------------------------------------
// test_derate_before.cpp  the earlier derate report and its misses now
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "flow/derate_before.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

const std::string two_corners = support::source_dir() + "/tests/cases/derates_two_corners.md";

// the two-corner case with one line (counted from 1) put in place of its own
std::string with_line(int number, const std::string& replacement) {
    std::vector<std::string> lines = split(read_file(two_corners), '\n');
    lines.at(static_cast<size_t>(number - 1)) = replacement;
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    return text;
}

std::string parse_failure(const std::string& text) { return failure_of([&] { parse_earlier_derates(text, "case.md"); }); }

// one group and edge checked at a single point
EdgeCheck checked(const std::string& key, double predicted, double simulated, double slew, double load) {
    EdgeCheck out;
    out.key = key;
    out.written = true;
    out.derate = {1.05, 0.02, 1.1};
    DeratePoint at;
    at.slew = slew;
    at.load = load;
    at.fresh = simulated;
    at.predicted = predicted;
    at.simulated = simulated;
    at.scalar = predicted;
    out.points = {at};
    return out;
}

DerateReport corner_report(const std::string& corner, const std::vector<EdgeCheck>& edges) {
    DerateReport report;
    report.corner = corner;
    report.library = corner + ".lib";
    report.edges = edges;
    return report;
}

const EarlierDerate* row_of(const EarlierReport& report, const std::string& corner, const std::string& key) {
    for (const EarlierDerate& row : report.rows)
        if (row.corner == corner && row.key == key) return &row;
    return nullptr;
}

}  // namespace

// ---------------------------------------------------------------------------
// the reader
// ---------------------------------------------------------------------------

TEST(EarlierDerates, TwoCornersAndTheirMisses) {
    EarlierReport report = read_earlier_derates(two_corners);
    EXPECT_EQ(report.run, "commit 0000000, two corners");
    ASSERT_EQ(report.rows.size(), 4u);

    const EarlierDerate* dropped = row_of(report, "aged_a", "CASEx1_R/A-Y/fall");
    ASSERT_NE(dropped, nullptr);
    EXPECT_EQ(dropped->verdict, "dropped, misses");
    EXPECT_NEAR(dropped->worst, -0.0518, 1e-12);
    EXPECT_NEAR(dropped->slew, 905.1e-12, 1e-21);
    EXPECT_NEAR(dropped->load, 65.167e-15, 1e-24);
    EXPECT_EQ(dropped->line, 14);

    const EarlierDerate* missed = row_of(report, "aged_b", "CASEx1_R/A-Y/rise");
    ASSERT_NE(missed, nullptr);
    EXPECT_EQ(missed->verdict, "MISS");
    EXPECT_NEAR(missed->worst, -0.0568, 1e-12);
    EXPECT_EQ(row_of(report, "aged_a", "CASEx1_R/A-Y/rise")->verdict, "pass");
    EXPECT_EQ(row_of(report, "aged_b", "CASEx1_R/A-Y/fall")->verdict, "pass");
}

TEST(EarlierDerates, GarbledRowsFailNamingTheLine) {
    const std::string row = "| CASEx1_R/A-Y/fall | 1.0176 | -0.0132 | 48 | ";
    const std::string tail = " | 153.92, 162.32 | 905.1, 65.167 | 0.9601 | +18.01% | dropped, misses |";

    // nine and eleven cells against ten
    std::string nine = parse_failure(with_line(14, "| CASEx1_R/A-Y/fall | 1.0176 | 48 | -5.18% | 153.92, 162.32 | 905.1, 65.167 | 0.9601 | +18.01% | dropped, misses |"));
    EXPECT_TRUE(contains(nine, "case.md:14:")) << nine;
    EXPECT_TRUE(contains(nine, "this one 9")) << nine;
    EXPECT_TRUE(contains(parse_failure(with_line(22, row + "-5.18%" + tail + " x |")), "case.md:22:"));

    // worsts that are not percentages
    for (const char* worst : {"-5.18", "-5.18 %", "%", "x%", ""}) {
        std::string message = parse_failure(with_line(14, row + worst + tail));
        EXPECT_TRUE(contains(message, "case.md:14:")) << worst;
        EXPECT_TRUE(contains(message, "not a percentage")) << worst;
    }

    // every other cell
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/up | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1x | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 0 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1 | 3, 4 | 1 | -1.00% | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4, 5 | 1 | -1.00% | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00 | pass |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% (x ps) | pass |")),
                         "not a percentage"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% (2.50) | pass |")),
                         "not a percentage"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | (2.50 ps) | pass |")),
                         "not a percentage"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | passes |")), "case.md:13:"));
    EXPECT_TRUE(contains(parse_failure(with_line(13, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | pass")), "case.md:13:"));

    // the header, the rule, a key twice at a corner
    EXPECT_TRUE(contains(parse_failure(with_line(11, "| group and edge | k | c | points | worst |")), "case.md:11:"));
    EXPECT_TRUE(contains(parse_failure(with_line(21, "| --- | --- |")), "case.md:21:"));
    EXPECT_TRUE(contains(parse_failure(with_line(14, "| CASEx1_R/A-Y/rise | 1 | 0 | 48 | -3.31% | 1, 2 | 3, 4 | 1 | -1.00% | pass |")), "line 13"));
}

TEST(EarlierDerates, MissingFileFails) {
    std::string path = support::scratch("earlier-missing") + "/derates.md";
    std::string message = failure_of([&] { read_earlier_derates(path); });
    EXPECT_TRUE(contains(message, path)) << message;
}

TEST(EarlierDerates, NoSectionNoRunOrAnEmptySectionFails) {
    std::string bare = "# Derates at unseen points\n\nGenerated by `epoch-arcs derate-check` (commit 0000000, bare). Do not edit.\n";
    std::string message = parse_failure(bare);
    EXPECT_TRUE(contains(message, "case.md:4:")) << message;
    EXPECT_TRUE(contains(message, "no ## CORNER section")) << message;

    EXPECT_TRUE(contains(parse_failure(with_line(3, "Generated by another command.")), "no line 'Generated by"));
    EXPECT_TRUE(contains(parse_failure(with_line(16, "## aged b")), "case.md:16:"));
    EXPECT_TRUE(contains(parse_failure(bare + "\n## aged_a\n\nno table\n"), "case.md:5: the section aged_a holds no derate rows"));
    EXPECT_TRUE(contains(parse_failure("| a | b |\n" + bare), "case.md:1: a table row outside a corner section"));
}

// the report as derate-check writes it, its comparison section included,
// reads back with the comparison left out
TEST(EarlierDerates, WrittenReportReadsBack) {
    std::vector<DerateReport> reports = {
        corner_report("aged_a", {checked("CASEx1_R/A-Y@B&!C/rise", 103e-12, 100e-12, 452.5e-12, 0.509e-15),
                                 checked("CASEx1_R/A-Y@B&!C/fall", 94e-12, 100e-12, 1810.2e-12, 65.167e-15)})};
    EarlierReport earlier = read_earlier_derates(two_corners);
    std::string text = derate_markdown(reports, "commit 1111111, written") + earlier_markdown(earlier, compare_earlier(earlier, reports));

    EarlierReport read = parse_earlier_derates(text, "written.md");
    EXPECT_EQ(read.run, "commit 1111111, written");
    ASSERT_EQ(read.rows.size(), 2u);
    EXPECT_EQ(read.rows[0].key, "CASEx1_R/A-Y@B&!C/rise");
    EXPECT_EQ(read.rows[0].verdict, "pass");
    EXPECT_NEAR(read.rows[0].worst, 0.03, 1e-12);
    EXPECT_NEAR(read.rows[0].slew, 452.5e-12, 1e-21);
    EXPECT_EQ(read.rows[1].verdict, "MISS");
    EXPECT_NEAR(read.rows[1].worst, -0.06, 1e-12);
}

// ---------------------------------------------------------------------------
// the comparison
// ---------------------------------------------------------------------------

TEST(EarlierDerates, EachCornerTakesItsOwnFiguresInBothOrders) {
    EarlierReport earlier = read_earlier_derates(two_corners);
    DerateReport aged_a = corner_report("aged_a", {checked("CASEx1_R/A-Y/rise", 102e-12, 100e-12, 640e-12, 4.073e-15),
                                                   checked("CASEx1_R/A-Y/fall", 96e-12, 100e-12, 640e-12, 65.167e-15)});
    DerateReport aged_b = corner_report("aged_b", {checked("CASEx1_R/A-Y/rise", 93e-12, 100e-12, 1280e-12, 8.146e-15),
                                                   checked("CASEx1_R/A-Y/fall", 107e-12, 100e-12, 2560e-12, 0.509e-15)});

    for (const std::vector<DerateReport>& reports : {std::vector<DerateReport>{aged_a, aged_b}, std::vector<DerateReport>{aged_b, aged_a}}) {
        std::vector<DerateChange> changes = compare_earlier(earlier, reports);
        ASSERT_EQ(changes.size(), 2u);
        EXPECT_TRUE(changes_pass(changes));

        EXPECT_EQ(changes[0].before.corner, "aged_a");
        EXPECT_EQ(changes[0].before.key, "CASEx1_R/A-Y/fall");
        EXPECT_NEAR(changes[0].worst, -0.04, 1e-12);
        EXPECT_NEAR(changes[0].slew, 640e-12, 1e-21);
        EXPECT_NEAR(changes[0].load, 65.167e-15, 1e-24);
        EXPECT_EQ(changes[0].verdict, "pass");

        EXPECT_EQ(changes[1].before.corner, "aged_b");
        EXPECT_EQ(changes[1].before.key, "CASEx1_R/A-Y/rise");
        EXPECT_NEAR(changes[1].worst, -0.07, 1e-12);
        EXPECT_NEAR(changes[1].slew, 1280e-12, 1e-21);
        EXPECT_EQ(changes[1].verdict, "MISS");

        std::string markdown = earlier_markdown(earlier, changes);
        EXPECT_TRUE(contains(markdown, "## " + earlier_heading())) << markdown;
        EXPECT_TRUE(contains(markdown, "(commit 0000000, two corners)")) << markdown;
        EXPECT_TRUE(contains(markdown, "| aged_a | CASEx1_R/A-Y/fall | -5.18% | 905.1, 65.167 | dropped, misses | -4.00% | 640.0, 65.167 | pass |"))
            << markdown;
        EXPECT_TRUE(contains(markdown, "| aged_b | CASEx1_R/A-Y/rise | -5.68% | 1810.2, 8.146 | MISS | -7.00% | 1280.0, 8.146 | MISS |")) << markdown;
        EXPECT_TRUE(contains(format_earlier(earlier, changes), "1 of 2 now pass, 0 not in this run: PASS"));
    }
}

TEST(EarlierDerates, AKeyTheRunLacksFails) {
    EarlierReport earlier = read_earlier_derates(two_corners);
    DerateReport aged_a = corner_report("aged_a", {checked("CASEx1_R/A-Y/fall", 96e-12, 100e-12, 640e-12, 65.167e-15)});
    // the rise that missed at aged_b is checked only at aged_a
    DerateReport aged_b = corner_report("aged_b", {checked("CASEx1_R/A-Y/fall", 96e-12, 100e-12, 640e-12, 65.167e-15)});
    aged_a.edges.push_back(checked("CASEx1_R/A-Y/rise", 100e-12, 100e-12, 640e-12, 4.073e-15));

    std::vector<DerateChange> changes = compare_earlier(earlier, {aged_a, aged_b});
    ASSERT_EQ(changes.size(), 2u);
    EXPECT_TRUE(changes[0].held);
    EXPECT_FALSE(changes[1].held);
    EXPECT_FALSE(changes_pass(changes));
    EXPECT_TRUE(contains(earlier_markdown(earlier, changes), "| aged_b | CASEx1_R/A-Y/rise | -5.68% | 1810.2, 8.146 | MISS | - | - | not in this run |"));
    std::string text = format_earlier(earlier, changes);
    EXPECT_TRUE(contains(text, "NOT IN THIS RUN")) << text;
    EXPECT_TRUE(contains(text, "1 not in this run: FAIL")) << text;

    // a corner the run did not check at all
    changes = compare_earlier(earlier, {aged_a});
    EXPECT_FALSE(changes_pass(changes));
}

// ---------------------------------------------------------------------------
// the doubled-grid report
// ---------------------------------------------------------------------------

TEST(EarlierDerates, DoubledGridReportHoldsSixMisses) {
    EarlierReport report = read_earlier_derates(support::source_dir() + "/reports/derates.doubled-grid.md");
    EXPECT_EQ(report.run, "commit e3e1992, 2026-12-20, make sample-reports");
    EXPECT_EQ(report.rows.size(), 56u);

    std::vector<std::string> misses;
    for (const EarlierDerate& row : report.rows)
        if (row.verdict != "pass") misses.push_back(row.corner + " " + row.key + " " + row.verdict);
    std::vector<std::string> expected = {
        "aged_tt_0p70v_100c INVx8_ASAP7_75t_R/A-Y/fall dropped, misses",
        "aged_tt_0p50v_100c INVx8_ASAP7_75t_R/A-Y/rise dropped, misses",
        "aged_tt_0p50v_100c NAND4xp25_ASAP7_75t_R/A-Y/rise dropped, misses",
        "aged_tt_0p50v_100c NAND4xp25_ASAP7_75t_R/B-Y/rise dropped, misses",
        "aged_tt_0p50v_100c NAND4xp25_ASAP7_75t_R/C-Y/rise dropped, misses",
        "aged_tt_0p50v_100c NAND4xp25_ASAP7_75t_R/D-Y/rise dropped, misses",
    };
    EXPECT_EQ(misses, expected);
}
