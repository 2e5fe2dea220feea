// ---------------------------------------------------------------------------
// test_derate.cpp  derate fit, interpolation and the check's measure
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "flow/derate_flow.h"
#include "derate/derate.h"
#include "kit/reader.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

// 3 slews x 3 loads, every corner of every cell different
Table corners_apart() {
    Table table;
    table.slews = {10e-12, 20e-12, 80e-12};
    table.loads = {1e-15, 2e-15, 8e-15};
    table.values = {10e-12, 13e-12, 31e-12,   //
                    12e-12, 16e-12, 37e-12,   //
                    20e-12, 27e-12, 61e-12};
    return table;
}

DeratePoint point(double predicted, double simulated) {
    DeratePoint out;
    out.predicted = predicted;
    out.simulated = simulated;
    out.scalar = predicted;
    return out;
}

}  // namespace

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------

// Hand calculation: at 15 ps and 1.5 fF, the middle of the first
// cell, u = 0.5 and v = 0.5: (10 + 13 + 12 + 16) / 4 = 12.75 ps.
TEST(Bilinear, OffTheGridInBothAxes) { EXPECT_NEAR(bilinear(corners_apart(), 15e-12, 1.5e-15), 12.75e-12, 1e-18); }

// Hand calculation in the last interval of both axes: 50 ps is u = 0.5 of
// 20..80, 6.5 fF is v = 0.75 of 2..8; rows 16 + 0.75 x 21 = 31.75 and
// 27 + 0.75 x 34 = 52.5; between them 42.125 ps.
TEST(Bilinear, LastIntervalOfBothAxes) { EXPECT_NEAR(bilinear(corners_apart(), 50e-12, 6.5e-15), 42.125e-12, 1e-18); }

// one axis on the grid, the other off it, both ways round
TEST(Bilinear, OneAxisOnTheGrid) {
    EXPECT_NEAR(bilinear(corners_apart(), 20e-12, 5e-15), 26.5e-12, 1e-18);
    EXPECT_NEAR(bilinear(corners_apart(), 40e-12, 2e-15), 19.666666666666667e-12, 1e-18);
    EXPECT_NEAR(bilinear(corners_apart(), 80e-12, 8e-15), 61e-12, 1e-18);
}

// Read on past the axes along the first or last interval, as OpenSTA does.
// Under the first load: 15 ps is u = 0.5, 0.5 fF is v = -0.5 of 1..2; rows
// 10 - 0.5 x 3 = 8.5 and 12 - 0.5 x 4 = 10; between them 9.25 ps. Past the
// last slew and load: 110 ps is u = 1.5 of 20..80, 11 fF is v = 1.5 of
// 2..8; rows 16 + 1.5 x 21 = 47.5 and 27 + 1.5 x 34 = 78; 47.5 + 1.5 x 30.5
// = 93.25 ps. Inside, it is the bilinear reading.
TEST(Bilinear, ExtrapolatedBelowTheFirstAndPastTheLastInterval) {
    EXPECT_NEAR(bilinear_extrapolated(corners_apart(), 15e-12, 0.5e-15), 9.25e-12, 1e-18);
    EXPECT_NEAR(bilinear_extrapolated(corners_apart(), 110e-12, 11e-15), 93.25e-12, 1e-18);
    EXPECT_NEAR(bilinear_extrapolated(corners_apart(), 50e-12, 6.5e-15), 42.125e-12, 1e-18);
    Table one_row = corners_apart();
    one_row.slews = {10e-12};
    one_row.values.resize(3);
    EXPECT_THROW(bilinear_extrapolated(one_row, 10e-12, 1e-15), Error);
}

TEST(Bilinear, OutsideTheTableFails) {
    EXPECT_TRUE(contains(failure_of([] { bilinear(corners_apart(), 81e-12, 2e-15); }), "slew"));
    EXPECT_TRUE(contains(failure_of([] { bilinear(corners_apart(), 20e-12, 0.9e-15); }), "load"));
}

TEST(Bilinear, GeometricMiddles) {
    std::vector<double> middles = interval_middles({5e-12, 20e-12, 80e-12});
    ASSERT_EQ(middles.size(), 2u);
    EXPECT_NEAR(middles[0], 10e-12, 1e-21);
    EXPECT_NEAR(middles[1], 40e-12, 1e-21);
    EXPECT_THROW(interval_middles({5e-12}), Error);
    EXPECT_THROW(interval_middles({5e-12, 5e-12}), Error);
}

// ---------------------------------------------------------------------------
// fit
// ---------------------------------------------------------------------------

TEST(DerateFit, RecoversAKnownPairAndItsScalar) {
    Table fresh = corners_apart(), aged = corners_apart();
    for (size_t i = 0; i < aged.slews.size(); ++i)
        for (size_t j = 0; j < aged.loads.size(); ++j) aged.at(i, j) = 1.08 * fresh.at(i, j) + 0.02 * aged.slews[i];
    EdgeDerate derate = fit_derate(fresh, aged, "case");
    EXPECT_NEAR(derate.k, 1.08, 1e-9);
    EXPECT_NEAR(derate.c, 0.02, 1e-9);
    EXPECT_GT(derate.scalar, 1.08);
    FitResidual residual = fit_residual(derate, fresh, aged);
    EXPECT_LT(residual.pair, 1e-6);
    EXPECT_GT(residual.scalar, 0);
}

TEST(DerateFit, OtherAxesOrASingularFitFail) {
    Table fresh = corners_apart(), aged = corners_apart();
    aged.loads[2] = 9e-15;
    EXPECT_TRUE(contains(failure_of([&] { fit_derate(fresh, aged, "case"); }), "other axes"));
    Table flat = corners_apart();
    flat.slews = {10e-12, 10e-12, 10e-12};
    for (double& value : flat.values) value = 10e-12;
    EXPECT_TRUE(contains(failure_of([&] { fit_derate(flat, flat, "case"); }), "singular"));
}

// Hand calculation of one prediction at a middle: k 1.05, c 0.02, the
// fresh table at 15 ps and 1.5 fF is 12.75 ps, so 1.05 x 12.75 + 0.02 x 15
// = 13.3875 + 0.3 = 13.6875 ps.
TEST(DerateFit, PredictionAtAMiddleAgainstAHandCalculation) {
    EdgeDerate derate{1.05, 0.02, 1.07};
    double fresh = bilinear(corners_apart(), 15e-12, 1.5e-15);
    EXPECT_NEAR(predict(derate, fresh, 15e-12), 13.6875e-12, 1e-18);
    EXPECT_NEAR(predict_scalar(derate, fresh), 13.6425e-12, 1e-18);
}

// ---------------------------------------------------------------------------
// the check's measure
// ---------------------------------------------------------------------------

TEST(DerateCheck, JustUnderAndJustPastFivePercent) {
    EXPECT_TRUE(point(104.99e-12, 100e-12).pass());
    EXPECT_TRUE(point(95.01e-12, 100e-12).pass());
    EXPECT_FALSE(point(105.01e-12, 100e-12).pass());
    EXPECT_FALSE(point(94.99e-12, 100e-12).pass());
}

TEST(DerateCheck, JustUnderAndJustPastTwoPicoseconds) {
    // 5% of 20 ps is 1 ps, so 2 ps is the bound
    EXPECT_TRUE(point(21.99e-12, 20e-12).pass());
    EXPECT_TRUE(point(18.01e-12, 20e-12).pass());
    EXPECT_FALSE(point(22.01e-12, 20e-12).pass());
    EXPECT_FALSE(point(17.99e-12, 20e-12).pass());
}

TEST(DerateCheck, WorstPointPickedInBothOrders) {
    std::vector<DeratePoint> points = {point(103e-12, 100e-12), point(21.5e-12, 20e-12)};
    EXPECT_EQ(worst_point(points).simulated, 20e-12);  // 1.5 ps of 2 ps against 3 of 5
    std::swap(points[0], points[1]);
    EXPECT_EQ(worst_point(points).simulated, 20e-12);
    points = {point(96e-12, 100e-12), point(104.5e-12, 100e-12)};
    EXPECT_EQ(worst_point(points).predicted, 104.5e-12);
    std::swap(points[0], points[1]);
    EXPECT_EQ(worst_point(points).predicted, 104.5e-12);
    EXPECT_EQ(worst_scalar_point(points).predicted, 104.5e-12);
    EXPECT_THROW(worst_point({}), Error);
}

// a 50% single-factor error on a 1 ps delay is 0.25 of the 2 ps bound, a 10%
// one on 100 ps is twice its 5 ps bound: the second is the worst
TEST(DerateCheck, WorstSingleFactorPointByTheBoundInBothOrders) {
    DeratePoint tiny = point(1e-12, 1e-12);
    tiny.scalar = 1.5e-12;
    DeratePoint slow = point(100e-12, 100e-12);
    slow.scalar = 110e-12;
    std::vector<DeratePoint> points = {tiny, slow};
    EXPECT_EQ(worst_scalar_point(points).simulated, 100e-12);
    std::swap(points[0], points[1]);
    EXPECT_EQ(worst_scalar_point(points).simulated, 100e-12);
    EXPECT_NEAR(worst_scalar_point(points).scalar_error(), 0.10, 1e-12);
    EXPECT_THROW(worst_scalar_point({}), Error);
}

// ---------------------------------------------------------------------------
// derates read back from a written library
// ---------------------------------------------------------------------------

namespace {

LibertyGroup timing_group(const std::string& attributes) {
    LibertyGroup library = parse_liberty("library (x) {\n timing () {\n related_pin : \"A\";\n" + attributes + " }\n}\n", "case.lib");
    return *library.children("timing").front();
}

}  // namespace

TEST(DerateReadBack, AllThreeNoneSomeOrGarbled) {
    EdgeDerate derate;
    LibertyGroup all = timing_group(
        "aged_cell_rise_derate : 1.05;\naged_cell_rise_slew_term : 0.02;\naged_cell_rise_scalar_derate : 1.07;\n");
    EXPECT_TRUE(read_edge_derate(all, "rise", derate, "case"));
    EXPECT_EQ(derate.k, 1.05);
    EXPECT_EQ(derate.c, 0.02);
    EXPECT_EQ(derate.scalar, 1.07);
    EXPECT_FALSE(read_edge_derate(all, "fall", derate, "case"));

    LibertyGroup some = timing_group("aged_cell_rise_derate : 1.05;\naged_cell_rise_scalar_derate : 1.07;\n");
    EXPECT_TRUE(contains(failure_of([&] { read_edge_derate(some, "rise", derate, "case"); }), "lacks one of its three"));
    LibertyGroup garbled = timing_group(
        "aged_cell_rise_derate : 1.05x;\naged_cell_rise_slew_term : 0.02;\naged_cell_rise_scalar_derate : 1.07;\n");
    EXPECT_TRUE(contains(failure_of([&] { read_edge_derate(garbled, "rise", derate, "case"); }), "is not a number"));
}

// ---------------------------------------------------------------------------
// the rule that picks the exchanged-derates fault's arc
// ---------------------------------------------------------------------------

namespace {

EdgeCheck edge(const std::string& key, EdgeDerate derate) {
    EdgeCheck out;
    out.key = key;
    out.written = true;
    out.derate = derate;
    DeratePoint at;
    at.slew = 1000e-12;
    at.fresh = 200e-12;
    at.predicted = predict(derate, at.fresh, at.slew);
    at.simulated = at.predicted;
    out.points = {at};
    return out;
}

}  // namespace

TEST(SwapCandidate, WidestMarginInBothOrdersAndNoneFails) {
    DerateReport report;
    report.corner = "aged";
    // apart by 0.06 x 1000 ps and by 0.02 x 1000 ps of slew term
    std::vector<EdgeCheck> wide = {edge("X/A-Y/rise", {1.1, 0.03, 1.2}), edge("X/A-Y/fall", {1.0, -0.03, 0.95})};
    std::vector<EdgeCheck> narrow = {edge("X/B-Y/rise", {1.05, 0.01, 1.1}), edge("X/B-Y/fall", {1.0, -0.01, 0.97})};
    report.edges = wide;
    report.edges.insert(report.edges.end(), narrow.begin(), narrow.end());
    EXPECT_EQ(swap_candidate({report}).group, "X/A-Y");
    report.edges = narrow;
    report.edges.insert(report.edges.end(), wide.begin(), wide.end());
    EXPECT_EQ(swap_candidate({report}).group, "X/A-Y");

    report.edges = {edge("X/C-Y/rise", {1.0, 0.0, 1.0}), edge("X/C-Y/fall", {1.0, 0.0, 1.0})};
    EXPECT_TRUE(contains(failure_of([&] { swap_candidate({report}); }), "no timing group"));
}

// a group with an edge that misses is dropped from the library, so the
// narrower group whose edges both pass is picked, whichever edge misses
TEST(SwapCandidate, AGroupWithAMissingEdgeIsNotPicked) {
    DerateReport report;
    report.corner = "aged";
    std::vector<EdgeCheck> wide = {edge("X/A-Y/rise", {1.1, 0.03, 1.2}), edge("X/A-Y/fall", {1.0, -0.03, 0.95})};
    std::vector<EdgeCheck> narrow = {edge("X/B-Y/rise", {1.05, 0.01, 1.1}), edge("X/B-Y/fall", {1.0, -0.01, 0.97})};
    for (size_t missing : {0u, 1u}) {
        std::vector<EdgeCheck> dropped = wide;
        dropped[missing].points.front().simulated *= 1.2;  // 20% off: past the 5% bound
        ASSERT_FALSE(dropped[missing].pass());
        report.edges = dropped;
        report.edges.insert(report.edges.end(), narrow.begin(), narrow.end());
        EXPECT_EQ(swap_candidate({report}).group, "X/B-Y") << missing;
    }
}

// The drop verdict against the open items. A row of a cell that the run did
// not check (a release cell, in the sample's run) stands aside; a row of a
// checked cell must name a derate that misses.

namespace {

epoch::EdgeCheck edge_check(const std::string& key, double predicted, double simulated) {
    epoch::EdgeCheck edge;
    edge.key = key;
    edge.written = true;
    epoch::DeratePoint point;
    point.predicted = predicted;
    point.simulated = simulated;
    edge.points.push_back(point);
    return edge;
}

std::vector<epoch::PendingRow> rows(const std::vector<std::string>& keys) {
    std::string text;
    for (const std::string& key : keys) text += key + "  dropped: worst -5.2%\n";
    return epoch::read_pending(text, "rows");
}

}  // namespace

TEST(DropVerdict, ListedMissesPassAndEveryOtherRowMustMiss) {
    using epoch::judge_dropped;
    epoch::DerateReport report;
    report.corner = "aged_tt_0p50v_100c";
    report.edges = {edge_check("INVx8_ASAP7_75t_R/A-Y/rise", 100e-12, 106e-12), edge_check("INVx8_ASAP7_75t_R/A-Y/fall", 100e-12, 104e-12)};
    const std::string prefix = "epoch-arcs:derates:aged_tt_0p50v_100c/";

    EXPECT_TRUE(judge_dropped(report, rows({prefix + "INVx8_ASAP7_75t_R/A-Y/rise"}), true).pass);
    EXPECT_FALSE(judge_dropped(report, rows({}), true).pass);
    EXPECT_FALSE(judge_dropped(report, rows({prefix + "INVx8_ASAP7_75t_R/A-Y/rise"}), false).pass);

    // a listed derate that passes, and a checked cell's row that names no group
    epoch::DropVerdict passes = judge_dropped(report, rows({prefix + "INVx8_ASAP7_75t_R/A-Y/rise", prefix + "INVx8_ASAP7_75t_R/A-Y/fall"}), true);
    EXPECT_FALSE(passes.pass);
    EXPECT_TRUE(contains(passes.message, "the derate passes")) << passes.message;
    epoch::DropVerdict stray = judge_dropped(report, rows({prefix + "INVx8_ASAP7_75t_R/A-Y/rise", prefix + "INVx8_ASAP7_75t_R/B-Y/rise"}), true);
    EXPECT_FALSE(stray.pass);
    EXPECT_TRUE(contains(stray.message, "names no timing group")) << stray.message;

    // a release cell's row, and a row of another corner, stand aside
    EXPECT_TRUE(judge_dropped(report, rows({prefix + "INVx8_ASAP7_75t_R/A-Y/rise", prefix + "AOI211xp5_ASAP7_75t_R/A1-Y/rise",
                                            "epoch-arcs:derates:aged_tt_0p70v_100c/INVx8_ASAP7_75t_R/A-Y/fall"}),
                              true)
                    .pass);
}

// As written: a miss that the library still carries fails even when it is
// listed, and a miss that the set command already dropped passes while listed.

TEST(DropVerdict, AsWrittenAMissStillInTheLibraryFails) {
    using epoch::judge_dropped;
    epoch::DerateReport report;
    report.corner = "aged_tt_0p50v_100c";
    report.edges = {edge_check("INVx8_ASAP7_75t_R/A-Y/rise", 100e-12, 106e-12), edge_check("INVx8_ASAP7_75t_R/A-Y/fall", 100e-12, 104e-12)};
    auto listed = rows({"epoch-arcs:derates:aged_tt_0p50v_100c/INVx8_ASAP7_75t_R/A-Y/rise"});

    epoch::DropVerdict carried = judge_dropped(report, listed, true, true);
    EXPECT_FALSE(carried.pass);
    EXPECT_TRUE(contains(carried.message, "INVx8_ASAP7_75t_R/A-Y/rise: missed, and the library as written carries it")) << carried.message;
    EXPECT_TRUE(contains(carried.message, "FAIL, 1 missed of 2")) << carried.message;
    EXPECT_TRUE(judge_dropped(report, listed, true, false).pass);

    report.edges.front().written = false;
    EXPECT_TRUE(judge_dropped(report, listed, true, true).pass);
    EXPECT_FALSE(judge_dropped(report, rows({}), true, true).pass);

    // a written edge inside the bound passes as written
    report.edges.front() = edge_check("INVx8_ASAP7_75t_R/A-Y/rise", 100e-12, 104.99e-12);
    EXPECT_TRUE(judge_dropped(report, rows({}), true, true).pass);
}
