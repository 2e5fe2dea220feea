// ---------------------------------------------------------------------------
// test_threshold.cpp  constant-current threshold of the PMOS flavours
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>

#include "ageing/threshold.h"
#include "base/error.h"
#include "base/text.h"
#include "kit_cell.h"
#include "spice/pool.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

const double current = 352.5e-9;

// |Id| = current x exp(s (v - v0) + q (v - v0)^2), 80 mV a decade at v0
std::vector<SweepPoint> made_up(double crossing, double stop = 0.7, double step = 0.5e-3) {
    const double slope = std::log(10.0) / 0.08, bend = -6.0;
    std::vector<SweepPoint> points;
    long count = std::lround(stop / step);
    for (long k = 0; k <= count; ++k) {
        double v = k * step, x = v - crossing;
        points.push_back({v, current * std::exp(slope * x + bend * x * x)});
    }
    return points;
}

std::string iv(size_t index, const std::string& vgs, const std::string& id) {
    return "@iv " + std::to_string(index) + " " + vgs + " " + id + "\n";
}

// six points crossing 352.5 nA between 2.5 and 3 mV
std::string good_output() {
    return "Note: No compatibility mode selected!\n" + iv(0, "0", "2.6E-10") + iv(1, "0.0005", "1.1E-08") + iv(2, "0.001", "4.4E-08") +
           iv(3, "0.0015", "9.8E-08") + iv(4, "0.002", "1.9E-07") + iv(5, "0.0025", "3.1E-07") + iv(6, "0.003", "4.2E-07") + "@done 7\n";
}

void expect_failure(const std::string& output, const std::string& words) {
    std::string message = failure_of([&] { read_threshold_output(output, "pmos_rvt threshold at 100 C"); });
    EXPECT_TRUE(contains(message, "pmos_rvt threshold at 100 C")) << message;
    EXPECT_TRUE(contains(message, words)) << message;
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

const char* card =
    "* fins\n"
    ".model pmos_test bsimcmg_va type = -1\n"
    "+eot     = 1e-009          tfin    = 6.5e-009\n"
    "*  comment inside the card\n"
    "+rgatemod= 0               hfin=3.2e-008\n";

}  // namespace

// ---------------------------------------------------------------------------
// fit
// ---------------------------------------------------------------------------

TEST(Threshold, FitReturnsTheKnownCrossing) {
    for (double crossing : {0.23, 0.2573, 0.31415})
        EXPECT_NEAR(fit_threshold(made_up(crossing), current, "made up"), crossing, 1e-6) << crossing;
}

TEST(Threshold, CrossingInTheFirstAndLastIntervals) {
    EXPECT_NEAR(fit_threshold(made_up(0.6997), current, "made up"), 0.6997, 1e-6);
    EXPECT_NEAR(fit_threshold(made_up(0.0002), current, "made up"), 0.0002, 1e-6);
}

TEST(Threshold, CrossingAtASweepPoint) {
    EXPECT_NEAR(fit_threshold(made_up(0.25), current, "made up"), 0.25, 1e-6);
}

TEST(Threshold, SweepThatNeverReachesTheCurrentFails) {
    std::string message = failure_of([] { fit_threshold(made_up(0.7003), current, "pmos_rvt threshold at 100 C"); });
    EXPECT_TRUE(contains(message, "pmos_rvt threshold at 100 C: |Id| never reaches")) << message;
}

// The crossing would lie below |Vgs| = 0, outside the sweep, so it fails
// rather than being extrapolated.
TEST(Threshold, SweepThatStartsAtOrAboveTheCurrentFails) {
    std::vector<SweepPoint> points = made_up(0.0);
    std::string message = failure_of([&] { fit_threshold(points, current, "pmos_slvt threshold at 100 C"); });
    EXPECT_TRUE(contains(message, "pmos_slvt threshold at 100 C: |Id| is already")) << message;
    points = made_up(-0.0001);
    EXPECT_THROW(fit_threshold(points, current, "made up"), Error);
}

TEST(Threshold, CurrentFallingBackBelowFails) {
    std::vector<SweepPoint> points = made_up(0.3);
    points[700].id = 0.9 * current;
    std::string message = failure_of([&] { fit_threshold(points, current, "made up"); });
    EXPECT_TRUE(contains(message, "falls back below")) << message;
}

TEST(Threshold, FitNeedsFiveRisingPoints) {
    std::vector<SweepPoint> points = made_up(0.0012, 0.0015);
    ASSERT_EQ(points.size(), 4u);
    EXPECT_THROW(fit_threshold(points, current, "made up"), Error);
    points = made_up(0.0012, 0.002);
    EXPECT_NEAR(fit_threshold(points, current, "made up"), 0.0012, 1e-6);
    points[3].vgs = points[2].vgs;
    EXPECT_THROW(fit_threshold(points, current, "made up"), Error);
}

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

TEST(Threshold, ReadsEveryPointInOrder) {
    std::vector<SweepPoint> points = read_threshold_output(good_output(), "pmos_rvt threshold at 100 C");
    ASSERT_EQ(points.size(), 7u);
    EXPECT_DOUBLE_EQ(points[5].vgs, 0.0025);
    EXPECT_DOUBLE_EQ(points[5].id, 3.1e-7);
}

TEST(Threshold, GarbledLineFails) {
    expect_failure(replaced(good_output(), "4.4E-08", "4.4E-0x"), "garbled line");
    expect_failure(replaced(good_output(), "4.4E-08", "-4.4E-08"), "garbled line");
    expect_failure(replaced(good_output(), "@iv 2 0.001 4.4E-08", "@iv 2 0.001"), "garbled line");
    expect_failure(replaced(good_output(), "@done 7", "@done seven"), "garbled line");
    expect_failure(replaced(good_output(), "@done 7", "@dome 7"), "unexpected line");
}

TEST(Threshold, MissingDoneFails) {
    expect_failure(replaced(good_output(), "@done 7\n", ""), "no @done line");
    expect_failure(replaced(good_output(), "@done 7", "@done 8"), "@done counts 8 points");
    expect_failure(good_output() + iv(7, "0.0035", "5E-07"), "line after @done");
}

TEST(Threshold, ErrorLineFails) {
    expect_failure(replaced(good_output(), "Note: No compatibility mode selected!", "Error: no such vector vgs"), "ngspice: Error");
    expect_failure(good_output() + "doAnalyses: TRAN:  Timestep too small\n", "ngspice:");
}

TEST(Threshold, RepeatedMissingOrUnorderedPointFails) {
    expect_failure(replaced(good_output(), "@iv 3 0.0015", "@iv 2 0.0015"), "point 2 is printed twice");
    expect_failure(replaced(good_output(), iv(3, "0.0015", "9.8E-08"), ""), "point 3 is missing");
    expect_failure(replaced(good_output(), "@iv 3 0.0015", "@iv 3 0.001"), "|Vgs| does not rise at point 3");
    expect_failure(replaced(good_output(), "@iv 3 0.0015", "@iv 3 0.0009"), "|Vgs| does not rise at point 3");
}

TEST(Threshold, TooFewPointsFail) {
    std::string output = iv(0, "0", "1E-10") + iv(1, "0.0005", "2E-10") + iv(2, "0.001", "4E-10") + iv(3, "0.0015", "8E-10") + "@done 4\n";
    expect_failure(output, "4 sweep points");
    expect_failure("", "no @done line");
}

TEST(Threshold, SweepCutShortFails) {
    ThresholdSweep sweep;
    sweep.model = "pmos_rvt";
    sweep.current = current;
    sweep.stop = 0.003;
    EXPECT_NO_THROW(measured_threshold(good_output(), sweep));
    sweep.stop = 0.0035;
    std::string message = failure_of([&] { measured_threshold(good_output(), sweep); });
    EXPECT_TRUE(contains(message, "pmos_rvt threshold at 100 C: 7 sweep points where 8 were asked for")) << message;
}

// ---------------------------------------------------------------------------
// model card and deck
// ---------------------------------------------------------------------------

TEST(Threshold, FinGeometryFromTheCard) {
    FinGeometry fin = fin_geometry(card, "PMOS_TEST", "test.pm");
    EXPECT_DOUBLE_EQ(fin.hfin, 3.2e-8);
    EXPECT_DOUBLE_EQ(fin.tfin, 6.5e-9);
}

TEST(Threshold, CardWithoutTfinFails) {
    std::string text = replaced(card, "tfin    = 6.5e-009", "");
    std::string message = failure_of([&] { fin_geometry(text, "pmos_test", "test.pm"); });
    EXPECT_TRUE(contains(message, "test.pm: .model pmos_test has no tfin")) << message;
    EXPECT_THROW(fin_geometry(card, "pmos_absent", "test.pm"), Error);
    EXPECT_THROW(fin_geometry(std::string(card) + "+hfin = 3e-8\n", "pmos_test", "test.pm"), Error);
    EXPECT_THROW(fin_geometry(replaced(card, "6.5e-009", "{tf}"), "pmos_test", "test.pm"), Error);
}

TEST(Threshold, CurrentForOneFin) {
    EXPECT_NEAR(threshold_current(FinGeometry{32e-9, 6.5e-9}, 20e-9), 352.5e-9, 1e-15);
    EXPECT_THROW(threshold_current(FinGeometry{32e-9, 0}, 20e-9), Error);
    EXPECT_THROW(threshold_current(FinGeometry{32e-9, 6.5e-9}, 0), Error);
}

TEST(Threshold, DeckNamesTheCard) {
    ThresholdSweep sweep;
    sweep.model = "pmos_lvt";
    sweep.current = current;
    Job job = threshold_job(support::source_dir() + "/decks", "/models/7nm_TT.pm", sweep);
    EXPECT_TRUE(contains(job.deck, "np1 d g 0 0 pmos_lvt l=2e-08 nfin=1")) << job.deck;
    EXPECT_TRUE(contains(job.deck, ".temp 100\n"));
    EXPECT_TRUE(contains(job.deck, "dc vsg 0 0.7 0.0005\n"));
    EXPECT_FALSE(contains(job.deck, "{{"));
    EXPECT_EQ(job.name, "pmos_lvt threshold at 100 C");
    sweep.process = "ss";
    EXPECT_EQ(threshold_job(support::source_dir() + "/decks", "/models/7nm_SS.pm", sweep).name, "pmos_lvt threshold at SS, 100 C");
    sweep.process.clear();
    sweep.current = 0;
    EXPECT_THROW(threshold_job(support::source_dir() + "/decks", "/models/7nm_TT.pm", sweep), Error);
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

namespace {

// straight-line ln |Id| between the two points that bracket the current
double bracket_estimate(const std::vector<SweepPoint>& points, double target) {
    for (size_t k = 1; k < points.size(); ++k) {
        if (points[k].id >= target && points[k - 1].id < target) {
            double low = std::log(points[k - 1].id), high = std::log(points[k].id);
            return points[k - 1].vgs + (points[k].vgs - points[k - 1].vgs) * (std::log(target) - low) / (high - low);
        }
    }
    ADD_FAILURE() << "no bracketing points";
    return 0;
}

// the sweep of one model at 100 C, its current from the model card
ThresholdSweep kit_sweep(const PoolSettings& settings, const std::string& model) {
    ThresholdSweep sweep;
    sweep.model = model;
    sweep.current = threshold_current(fin_geometry(settings.model_text, model, settings.model_source), sweep.length);
    return sweep;
}

Job kit_job(const PoolSettings& settings, const ThresholdSweep& sweep) {
    return threshold_job(support::source_dir() + "/decks", settings.model_source, sweep);
}

}  // namespace

TEST(ThresholdKit, RvtAt100CFromNgspice) {
    PoolSettings settings = support::pool_settings("threshold-rvt");
    Pool pool(settings);
    ThresholdSweep sweep = kit_sweep(settings, "pmos_rvt");
    EXPECT_NEAR(sweep.current, 352.5e-9, 1e-15);

    std::vector<JobResult> results = pool.run({kit_job(settings, sweep)});
    ASSERT_EQ(results.size(), 1u);
    std::vector<SweepPoint> points = read_threshold_output(results[0].output, threshold_label(sweep));
    double fitted = measured_threshold(results[0].output, sweep);
    double straight = bracket_estimate(points, sweep.current);
    EXPECT_NEAR(fitted, straight, 1e-3);
    EXPECT_GT(fitted, 0.1);
    EXPECT_LT(fitted, 0.4);
    std::cout << "pmos_rvt at 100 C: " << fixed(fitted * 1e3, 2) << " mV fitted, " << fixed(straight * 1e3, 2) << " mV between the bracketing points, "
              << fixed(results[0].seconds, 2) << " s" << std::endl;
}

TEST(ThresholdKit, FlavoursFallFromRvtToSlvt) {
    PoolSettings settings = support::pool_settings("threshold-flavours");
    Pool pool(settings);
    std::vector<ThresholdSweep> sweeps;
    std::vector<Job> jobs;
    for (const char* model : {"pmos_rvt", "pmos_lvt", "pmos_slvt"}) {
        sweeps.push_back(kit_sweep(settings, model));
        jobs.push_back(kit_job(settings, sweeps.back()));
    }

    std::vector<JobResult> results = pool.run(jobs);
    ASSERT_EQ(results.size(), 3u);
    std::vector<double> fitted;
    for (size_t k = 0; k < sweeps.size(); ++k) {
        fitted.push_back(measured_threshold(results[k].output, sweeps[k]));
        std::vector<SweepPoint> points = read_threshold_output(results[k].output, threshold_label(sweeps[k]));
        EXPECT_NEAR(fitted.back(), bracket_estimate(points, sweeps[k].current), 1e-3) << sweeps[k].model;
        std::cout << sweeps[k].model << " at 100 C: " << fixed(fitted.back() * 1e3, 2) << " mV" << std::endl;
    }
    EXPECT_GT(fitted[0], fitted[1]);
    EXPECT_GT(fitted[1], fitted[2]);
}

// A second simulation at one point: a lone operating point with |Vgs| at
// the fitted threshold must draw the sweep's current within 0.5%.
TEST(ThresholdKit, OperatingPointAtTheFittedThresholdDrawsTheCurrent) {
    PoolSettings settings = support::pool_settings("threshold-op");
    Pool pool(settings);
    ThresholdSweep sweep = kit_sweep(settings, "pmos_rvt");
    std::vector<JobResult> swept = pool.run({kit_job(settings, sweep)});
    double vth = measured_threshold(swept[0].output, sweep);

    Job op;
    op.name = "pmos_rvt operating point at its threshold";
    op.deck = "* one operating point\n.include \"" + settings.model_source + "\"\n.temp 100\n"
              "np1 d g 0 0 pmos_rvt l=20n nfin=1\nvg g 0 " + general(-vth, 12) + "\nvd d 0 -0.05\n"
              ".control\nop\nlet id = abs(i(vd))\necho \"@id $&id\"\nquit\n.endc\n.end\n";
    op.points = 1;
    op.check = [](const std::string&) {};
    std::vector<JobResult> result = pool.run({op});
    double current = 0;
    for (const std::string& line : split(result[0].output, '\n'))
        if (starts_with(trim(line), "@id ")) {
            ASSERT_TRUE(parse_number(trim(line).substr(4), current)) << line;
        }
    EXPECT_NEAR(current, 352.5e-9, 0.005 * 352.5e-9) << "at |Vgs| = " << vth;
}

// Hand figures: Weff = 2 x 34 + 7 = 75 nm at FF, 2 x 32 + 6.5 = 70.5 nm at
// TT and 2 x 30 + 6 = 66 nm at SS, so 100 nA x Weff / 20 nm is 375, 352.5
// and 330 nA in every flavour's card.
TEST(ThresholdKit, CriterionCurrentOfEachProcessCard) {
    for (auto [process, current] : {std::pair{"FF", 375e-9}, std::pair{"TT", 352.5e-9}, std::pair{"SS", 330e-9}}) {
        std::string path = expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_" + std::string(process) + ".pm");
        std::string text = read_file(path);
        for (const char* model : {"pmos_rvt", "pmos_lvt", "pmos_slvt"})
            EXPECT_NEAR(threshold_current(fin_geometry(text, model, path), 20e-9), current, 1e-15) << process << " " << model;
    }
}

// pmos_rvt at FF and SS, each at its own card's current, on either side of
// TT. Each fit lies within 1 mV of the straight line between its brackets,
// and a lone operating point at it draws its card's current within 0.5%.
TEST(ThresholdKit, RvtFastBelowTypicalBelowSlow) {
    std::vector<double> fitted;
    for (const char* process : {"FF", "TT", "SS"}) {
        PoolSettings settings = support::pool_settings(std::string("threshold-") + process);
        settings.model_source = expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_" + std::string(process) + ".pm");
        settings.model_text = read_file(settings.model_source);
        Pool pool(settings);
        ThresholdSweep sweep = kit_sweep(settings, "pmos_rvt");
        std::vector<JobResult> results = pool.run({kit_job(settings, sweep)});
        ASSERT_EQ(results.size(), 1u);
        fitted.push_back(measured_threshold(results[0].output, sweep));
        EXPECT_NEAR(fitted.back(), bracket_estimate(read_threshold_output(results[0].output, threshold_label(sweep)), sweep.current), 1e-3)
            << process;

        Job op;
        op.name = "pmos_rvt operating point at its " + std::string(process) + " threshold";
        op.deck = "* one operating point\n.include \"" + settings.model_source + "\"\n.temp 100\n"
                  "np1 d g 0 0 pmos_rvt l=20n nfin=1\nvg g 0 " + general(-fitted.back(), 12) + "\nvd d 0 -0.05\n"
                  ".control\nop\nlet id = abs(i(vd))\necho \"@id $&id\"\nquit\n.endc\n.end\n";
        op.points = 1;
        op.check = [](const std::string&) {};
        std::vector<JobResult> drawn = pool.run({op});
        double current = 0;
        for (const std::string& line : split(drawn[0].output, '\n'))
            if (starts_with(trim(line), "@id ")) {
                ASSERT_TRUE(parse_number(trim(line).substr(4), current)) << line;
            }
        EXPECT_NEAR(current, sweep.current, 0.005 * sweep.current) << process;
        std::cout << "pmos_rvt at " << process << " and 100 C: " << fixed(fitted.back() * 1e3, 2) << " mV at "
                  << fixed(sweep.current * 1e9, 1) << " nA, drawing " << fixed(current * 1e9, 2) << " nA there" << std::endl;
    }
    EXPECT_LT(fitted[0], fitted[1]);
    EXPECT_LT(fitted[1], fitted[2]);
}
