// ---------------------------------------------------------------------------
// test_device_threshold.cpp  subcircuit PMOS threshold per library section
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <iostream>

#include "ageing/threshold.h"
#include "base/error.h"
#include "base/text.h"
#include "flow/device_threshold.h"
#include "spice/library.h"
#include "spice/pool.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

const char* scale_line = "option SCALE: Scale is set to 1e-06 for instance and model parameters\n";

DeviceSweep hvt(const std::string& section = "tt") {
    DeviceSweep sweep;
    sweep.library = expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    sweep.section = section;
    sweep.device = "sky130_fd_pr__pfet_01v8_hvt";
    sweep.width = 1;
    sweep.length = 0.15;
    sweep.stop = 1.8;
    return sweep;
}

// |Id| = current x exp(s (v - v0) + q (v - v0)^2), 90 mV a decade at v0
std::string made_up_output(double crossing, double current, double stop, double step = 0.5e-3) {
    const double slope = std::log(10.0) / 0.09, bend = -2.0;
    std::string out = scale_line;
    out += scale_line;
    long count = std::lround(stop / step);
    for (long k = 0; k <= count; ++k) {
        double v = k * step, x = v - crossing;
        out += "@iv " + std::to_string(k) + " " + general(v, 12) + " " + general(current * std::exp(slope * x + bend * x * x), 12) + "\n";
    }
    return out + "@done " + std::to_string(count + 1) + "\n";
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// criterion and deck
// ---------------------------------------------------------------------------

// 100 nA x 1 / 0.15 = 666.67 nA; W and L exchanged give 15 nA
TEST(DeviceThreshold, CriterionCurrentFromWidthAndLength) {
    DeviceSweep sweep = hvt();
    EXPECT_NEAR(device_current(sweep), 666.6667e-9, 1e-13);
    std::swap(sweep.width, sweep.length);
    EXPECT_NEAR(device_current(sweep), 15e-9, 1e-15);
    sweep.width = 0;
    EXPECT_THROW(device_current(sweep), Error);
    sweep.width = 1;
    sweep.length = -0.15;
    EXPECT_THROW(device_current(sweep), Error);
}

TEST(DeviceThreshold, DeckLoadsTheSectionOnce) {
    Job job = device_threshold_job(support::source_dir() + "/decks", hvt("sf"));
    EXPECT_TRUE(contains(job.deck, "\n.lib \"" + hvt().library + "\" sf\n")) << job.deck;
    size_t loads = 0;
    for (const std::string& line : split(job.deck, '\n')) loads += starts_with(line, ".lib") || starts_with(line, ".include");
    EXPECT_EQ(loads, 1u);
    EXPECT_TRUE(contains(job.deck, "x1 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, ".temp 100\n"));
    EXPECT_TRUE(contains(job.deck, "vsd 0 d 0.05\n"));
    EXPECT_TRUE(contains(job.deck, "dc vsg 0 1.8 0.0005\n"));
    EXPECT_FALSE(contains(job.deck, "{{"));
    EXPECT_EQ(job.section, "sf");
    EXPECT_EQ(job.name, "sky130_fd_pr__pfet_01v8_hvt threshold at SF, 100 C");
}

TEST(DeviceThreshold, BadSweepFails) {
    DeviceSweep sweep = hvt();
    sweep.device = "two words";
    EXPECT_THROW(device_threshold_job(support::source_dir() + "/decks", sweep), Error);
    sweep = hvt();
    sweep.stop = sweep.step;
    EXPECT_THROW(device_threshold_job(support::source_dir() + "/decks", sweep), Error);
    sweep = hvt();
    sweep.scale = 0;
    EXPECT_THROW(device_threshold_job(support::source_dir() + "/decks", sweep), Error);
    sweep = hvt();
    sweep.section = "t t";
    EXPECT_THROW(device_threshold_job(support::source_dir() + "/decks", sweep), Error);
}

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

TEST(DeviceThreshold, ScaleReportedByNgspice) {
    EXPECT_EQ(reported_scale("Circuit: * deck\n", "deck"), 1.0);
    EXPECT_EQ(reported_scale(std::string(scale_line) + scale_line, "deck"), 1e-6);
    EXPECT_THROW(reported_scale(std::string(scale_line) + "option SCALE: Scale is set to 1e-03 for instance and model parameters\n", "deck"), Error);
    EXPECT_THROW(reported_scale("option SCALE: Scale is set to micro\n", "deck"), Error);
}

TEST(DeviceThreshold, MadeUpSweepGivesItsCrossing) {
    DeviceSweep sweep = hvt();
    for (double crossing : {0.641, 0.747, 0.840})
        EXPECT_NEAR(measured_device_threshold(made_up_output(crossing, device_current(sweep), 1.8), sweep), crossing, 1e-5) << crossing;
}

TEST(DeviceThreshold, WrongScaleFails) {
    DeviceSweep sweep = hvt();
    std::string output = made_up_output(0.747, device_current(sweep), 1.8);

    // no .option scale in the section: w=1 would be one metre
    std::string unscaled = replaced(replaced(output, scale_line, ""), scale_line, "");
    std::string message = failure_of([&] { measured_device_threshold(unscaled, sweep); });
    EXPECT_TRUE(contains(message, "scales instances by 1,")) << message;

    sweep.scale = 1;
    EXPECT_THROW(measured_device_threshold(output, sweep), Error);
    EXPECT_NEAR(measured_device_threshold(unscaled, sweep), 0.747, 1e-5);
}

// the ASAP7 sweep's end, which lies below the crossing at tt
TEST(DeviceThreshold, SweepThatNeverCrossesFails) {
    DeviceSweep sweep = hvt();
    sweep.stop = 0.70;
    std::string message = failure_of([&] { measured_device_threshold(made_up_output(0.747, device_current(sweep), 0.70), sweep); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__pfet_01v8_hvt threshold at TT, 100 C")) << message;
    EXPECT_TRUE(contains(message, "never reaches the threshold current of 666.667 nA")) << message;
}

TEST(DeviceThreshold, SweepOfAnotherEndFails) {
    DeviceSweep sweep = hvt();
    EXPECT_THROW(measured_device_threshold(made_up_output(0.747, device_current(sweep), 1.5), sweep), Error);
}

TEST(DeviceThreshold, StartupFileLines) {
    std::string folder = support::scratch("device-startup");
    write_file_atomic(folder + "/spinit", "* kit start-up\nset ngbehavior=hsa\n\n* speed\nset ng_nomodcheck\n");
    EXPECT_EQ(read_startup_lines(folder + "/spinit"), (std::vector<std::string>{"set ngbehavior=hsa", "set ng_nomodcheck"}));
    write_file_atomic(folder + "/empty", "* nothing\n");
    EXPECT_THROW(read_startup_lines(folder + "/empty"), Error);
    EXPECT_THROW(read_startup_lines(folder + "/absent"), Error);
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

// Every section crosses 666.7 nA inside the sweep to 1.80 V, and each lies
// within 1 mV of the figure measured while planning (0.747, 0.668, 0.828,
// 0.840 and 0.641 V). Then a second simulation: a lone operating point at
// the fitted tt threshold must draw the criterion current within 0.5%, and
// beside it the ASAP7 sweep's 0.70 V end must fail short of the crossing.
TEST(DeviceThresholdKit, HvtCrossesInEverySection) {
    Paths paths;
    paths.build = support::scratch("device-threshold");
    paths.decks = support::source_dir() + "/decks";
    DeviceThresholds settings;
    settings.sweep = hvt();
    settings.sections = {"tt", "ff", "ss", "sf", "fs"};
    settings.startup_lines = read_startup_lines(expand_environment("$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"));

    std::map<std::string, double> planned = {{"tt", 0.747}, {"ff", 0.668}, {"ss", 0.828}, {"sf", 0.840}, {"fs", 0.641}};
    std::vector<SectionThreshold> thresholds = device_threshold_stage(settings, paths);
    ASSERT_EQ(thresholds.size(), 5u);
    std::map<std::string, double> found;
    for (const SectionThreshold& threshold : thresholds) {
        EXPECT_NEAR(threshold.current, 666.6667e-9, 1e-13);
        EXPECT_NEAR(threshold.vth, planned.at(threshold.section), 1e-3) << threshold.section;
        found[threshold.section] = threshold.vth;
        std::cout << "pfet_01v8_hvt at " << threshold.section << ", 100 C: " << fixed(threshold.vth * 1e3, 2) << " mV" << std::endl;
    }
    ASSERT_EQ(found.size(), 5u);
    EXPECT_LT(found.at("ff"), found.at("tt"));
    EXPECT_LT(found.at("tt"), found.at("ss"));
    EXPECT_LT(found.at("fs"), found.at("tt"));
    EXPECT_LT(found.at("tt"), found.at("sf"));
    EXPECT_TRUE(std::filesystem::exists(paths.build + "/ageing/sky130_fd_pr__pfet_01v8_hvt.json"));

    // second simulation
    PoolSettings pool_settings;
    pool_settings.runs_folder = paths.build + "/runs";
    pool_settings.cache_folder = paths.build + "/cache";
    pool_settings.model_source = settings.sweep.library;
    pool_settings.model_sections = {"tt"};
    pool_settings.startup_lines = settings.startup_lines;
    Pool pool(pool_settings);

    const double vth = found.at("tt");
    Job op;
    op.name = "pfet_01v8_hvt operating point at its tt threshold";
    op.section = "tt";
    op.deck = "* one operating point\n" + section_load_line(settings.sweep.library, "tt") + "\n.temp 100\n"
              "x1 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nvg g 0 " + general(-vth, 12) + "\nvd d 0 -0.05\n"
              ".control\nop\nlet id = abs(i(vd))\necho \"@id $&id\"\nquit\n.endc\n.end\n";
    op.points = 1;
    op.check = [](const std::string&) {};

    DeviceSweep short_sweep = hvt();
    short_sweep.stop = 0.70;
    Job short_job = device_threshold_job(paths.decks, short_sweep);
    std::string short_message;
    short_job.check = [&](const std::string& output) { short_message = failure_of([&] { measured_device_threshold(output, short_sweep); }); };

    std::vector<JobResult> results = pool.run({op, short_job});
    double current = 0;
    for (const std::string& line : split(results[0].output, '\n'))
        if (starts_with(trim(line), "@id ")) {
            ASSERT_TRUE(parse_number(trim(line).substr(4), current)) << line;
        }
    EXPECT_NEAR(current, 666.6667e-9, 0.005 * 666.6667e-9) << "at |Vgs| = " << vth;
    std::cout << "pfet_01v8_hvt at tt, 100 C: " << fixed(current * 1e9, 2) << " nA at |Vgs| = " << fixed(vth * 1e3, 2) << " mV" << std::endl;
    EXPECT_TRUE(contains(short_message, "never reaches the threshold current of 666.667 nA")) << short_message;
}
