// ---------------------------------------------------------------------------
// test_waveform.cpp  the input edge and the threshold capacitance
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

#include "base/error.h"
#include "base/process.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "characterise/waveform.h"
#include "kit_cell.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

LibraryHeader thresholds(double lower_fall = 10, double upper_fall = 90, double derate = 1) {
    LibraryHeader header;
    header.input_threshold_rise = header.input_threshold_fall = 50;
    header.output_threshold_rise = header.output_threshold_fall = 50;
    header.slew_lower_rise = 10;
    header.slew_upper_rise = 90;
    header.slew_lower_fall = lower_fall;
    header.slew_upper_fall = upper_fall;
    header.slew_derate = derate;
    return header;
}

// a made-up edge whose pieces all differ in slope
EdgeShape made_up() { return EdgeShape{{0, 1, 2, 5, 9}, {0, 0.1, 0.5, 0.9, 1}}; }

}  // namespace

// --- the stretch ---------------------------------------------------------------

TEST(InputEdge, AStraightEdgeIsTheRampOfOneAndAQuarterSlews) {
    std::vector<double> times = slew_times(straight_edge(), thresholds(), true);
    ASSERT_EQ(times.size(), 2u);
    EXPECT_DOUBLE_EQ(times[1], 1.25);
    // a derate of 0.5: the thresholds lie half a table slew apart
    EXPECT_DOUBLE_EQ(slew_times(straight_edge(), thresholds(10, 90, 0.5), true)[1], 0.625);
    EXPECT_DOUBLE_EQ(ramp_per_slew(thresholds()), 1.25);
}

// rising: 10% at 1, 90% at 5, so a slew is 4 time units and the edge ends at
// 9 / 4 = 2.25 slews. Falling with thresholds at 20% and 80% of the supply:
// shares 0.2 at 1 + 0.25 x 1 = 1.25 and 0.8 at 2 + 0.75 x 3 = 4.25, a slew of
// 3, the edge ending at 3 slews
TEST(InputEdge, AShapeIsStretchedByEachEdgesOwnThresholds) {
    std::vector<double> rise = slew_times(made_up(), thresholds(20, 80), true);
    std::vector<double> fall = slew_times(made_up(), thresholds(20, 80), false);
    EXPECT_NEAR(rise[1], 0.25, 1e-12);
    EXPECT_NEAR(rise[3], 1.25, 1e-12);
    EXPECT_NEAR(rise[4], 2.25, 1e-12);
    EXPECT_NEAR(fall[2], 2.0 / 3.0, 1e-12);
    EXPECT_NEAR(fall[4], 3.0, 1e-12);
    // the 50% crossing: time 2, at half a slew rising and two thirds falling
    EXPECT_NEAR(threshold_time(made_up(), thresholds(20, 80), true), 0.5, 1e-12);
    EXPECT_NEAR(threshold_time(made_up(), thresholds(20, 80), false), 2.0 / 3.0, 1e-12);
    // the deck's whole ramp is the longer of the two edges, in both orders
    DeckContext context;
    context.header = thresholds(20, 80);
    context.waveform.rise = made_up();
    context.waveform.fall = made_up();
    EXPECT_NEAR(ramp_per_slew(context), 3.0, 1e-12);
    context.header = thresholds(0, 100);
    EXPECT_NEAR(ramp_per_slew(context), 2.25, 1e-12);  // the fall: 0% to 100% is 9, so it ends at 1 slew
}

TEST(InputEdge, AShapeThatDoesNotRiseOrRunFromZeroToOneFails) {
    EdgeShape flat = made_up();
    flat.times[2] = flat.times[1];
    EXPECT_TRUE(contains(failure_of([&] { check_shape(flat, "x"); }), "must rise"));
    EdgeShape back = made_up();
    back.shares[2] = 0.05;
    EXPECT_THROW(check_shape(back, "x"), Error);
    EdgeShape short_end = made_up();
    short_end.shares.back() = 0.99;
    EXPECT_TRUE(contains(failure_of([&] { check_shape(short_end, "x"); }), "from 0 to 1"));
    EdgeShape uneven = made_up();
    uneven.times.pop_back();
    EXPECT_THROW(check_shape(uneven, "x"), Error);
    EXPECT_THROW(slew_times(EdgeShape{}, thresholds(), true), Error);
}

// --- the driver deck's reading ------------------------------------------------

namespace {

std::string driver_output(int skip = -1, const std::string& extra = "") {
    std::string out = "@run\n";
    for (size_t k = 0; k < waveform_shares().size(); ++k) {
        if (static_cast<int>(k) == skip) continue;
        out += "@share rise " + std::to_string(k) + " " + general(1e-9 + 1e-12 * (k + 1) * (k + 1), 10) + "\n";
        out += "@share fall " + std::to_string(k) + " " + general(2e-9 + 2e-12 * (k + 1), 10) + "\n";
    }
    return out + extra + "@done\n";
}

}  // namespace

TEST(DriverWaveform, ReadsBothEdgesFromTheirFirstShare) {
    DriverWaveform waveform = read_driver_waveform_output(driver_output(), "deck");
    ASSERT_TRUE(waveform.shaped());
    size_t n = waveform_shares().size();
    ASSERT_EQ(waveform.rise.times.size(), n);
    EXPECT_DOUBLE_EQ(waveform.rise.times[0], 0);
    EXPECT_NEAR(waveform.rise.times[2], 8e-12, 1e-21);   // (9 - 1) ps
    EXPECT_NEAR(waveform.fall.times[2], 4e-12, 1e-21);   // (6 - 2) ps
    EXPECT_DOUBLE_EQ(waveform.rise.shares.front(), 0);
    EXPECT_DOUBLE_EQ(waveform.rise.shares.back(), 1);
    EXPECT_DOUBLE_EQ(waveform.rise.shares[3], 0.1);
}

TEST(DriverWaveform, AMissingRepeatedGarbledOrUnsettledOutputFails) {
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output(driver_output(5), "deck"); }), "no rise time at share"));
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output(driver_output(-1, "@share rise 3 1e-9\n"), "deck"); }), "twice"));
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output(driver_output(-1, "@share up 3 1e-9\n"), "deck"); }), "no known form"));
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output(driver_output(-1, "@share rise 99 1e-9\n"), "deck"); }), "no known form"));
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output(driver_output(-1, "@share rise 3 x\n"), "deck"); }), "no known form"));
    std::string no_done = driver_output();
    no_done.erase(no_done.find("@done"));
    EXPECT_TRUE(contains(failure_of([&] { read_driver_waveform_output(no_done, "deck"); }), "no @done"));
    EXPECT_TRUE(contains(failure_of([] { read_driver_waveform_output("@unsettled rise 0.3\n", "deck"); }), "did not settle"));
    // a time that falls back
    std::string back = driver_output();
    size_t at = back.find("@share rise 4 ");
    back.replace(at, back.find('\n', at) - at, "@share rise 4 1e-9");
    EXPECT_TRUE(contains(failure_of([&] { read_driver_waveform_output(back, "deck"); }), "must rise"));
}

// --- the input source ----------------------------------------------------------

TEST(InputSource, AStraightRampKeepsTheDecksText) {
    DeckContext context;
    context.header = thresholds();
    EXPECT_EQ(input_pwl(context, false), "pwl(0 0 10e-12 0 {10e-12+ramp} {vdd} {10e-12+ramp+wrise} {vdd} {10e-12+2*ramp+wrise} 0)");
    EXPECT_EQ(input_pwl(context, true), "pwl(0 {vfrom} 10e-12 {vfrom} {10e-12+ramp} {vto})");
}

namespace {

// runs the source alone in ngspice and prints each edge's 10%, 50% and 90%
// crossings; ramp = slew x ramp_per_slew, as the decks set it
std::vector<double> source_crossings(const DeckContext& context, bool one_edge, bool falling, double slew, const std::string& name) {
    std::string folder = support::scratch(name);
    double ramp = slew * ramp_per_slew(context);
    std::string params = ".param vdd=0.7 ramp=" + general(ramp, 10) + " wrise=100e-12";
    if (one_edge) params += falling ? " vfrom={vdd} vto=0" : " vfrom=0 vto={vdd}";
    std::string edge = falling ? "fall" : "rise";
    std::string td = (falling && !one_edge) ? " td=60e-12" : "";
    std::string deck = "* input source alone\n" + params + "\nvin a 0 " + input_pwl(context, one_edge) + "\nr1 a 0 1k\n.control\n" +
                       "tran 0.01p 400p\n";
    const double levels[] = {0.1, 0.5, 0.9};
    for (int k = 0; k < 3; ++k) {
        double volts = 0.7 * (falling ? 1 - levels[k] : levels[k]);
        deck += "meas tran t" + std::to_string(k) + " when v(a)=" + general(volts, 6) + " " + edge + "=1" + td + "\n";
    }
    deck += "echo \"@cross $&t0 $&t1 $&t2\"\nquit\n.endc\n.end\n";
    write_file_atomic(folder + "/source.sp", deck);
    int status = run_logged({"ngspice", "-b", "source.sp"}, folder, "source.log", {}, "ngspice");
    EXPECT_EQ(status, 0);
    for (const std::string& line : split(read_file(folder + "/source.log"), '\n')) {
        std::vector<std::string> words = split_words(line);
        if (words.size() == 4 && words[0] == "@cross") {
            std::vector<double> out(3);
            for (int k = 0; k < 3; ++k)
                if (!parse_number(words[static_cast<size_t>(k + 1)], out[static_cast<size_t>(k)])) return {};
            return out;
        }
    }
    return {};
}

}  // namespace

// A second simulation of the source's text: the shaped edges, two in one
// source and one from the operating point each way, cross their 10% and 90%
// one slew apart, and 50% where the stretched shape puts it
TEST(InputSource, TheShapedSourceInNgspiceHasTheSlewAndThresholdOfItsShape) {
    DeckContext context;
    context.header = thresholds();
    context.waveform.rise = made_up();
    context.waveform.fall = EdgeShape{{0, 2, 3, 4, 10}, {0, 0.1, 0.5, 0.9, 1}};
    double slew = 40e-12;
    for (bool one_edge : {false, true}) {
        for (bool falling : {false, true}) {
            std::string name = std::string("input-source-") + (one_edge ? "one" : "two") + (falling ? "-fall" : "-rise");
            std::vector<double> cross = source_crossings(context, one_edge, falling, slew, name);
            ASSERT_EQ(cross.size(), 3u) << name;
            const EdgeShape& shape = falling ? context.waveform.fall : context.waveform.rise;
            double start = (falling && !one_edge) ? 10e-12 + slew * ramp_per_slew(context) + 100e-12 : 10e-12;
            EXPECT_NEAR(cross[2] - cross[0], slew, 0.01e-12) << name;
            EXPECT_NEAR(cross[1] - start, slew * threshold_time(shape, context.header, !falling), 0.01e-12) << name;
        }
    }
}

// --- the threshold capacitance -------------------------------------------------

namespace {

// Y = !(A & B), bit 0 of a vector is A
Discovery nand2() {
    Discovery found;
    found.cell = "NAND2_TEST";
    found.inputs = {"A", "B"};
    found.outputs = {"Y"};
    found.truth = {{true, true, true, false}};
    return found;
}

}  // namespace

TEST(ThresholdCapacitance, MeasuresOfEachCharge) {
    DeckContext context;
    context.header = thresholds();
    context.header.input_threshold_rise = 40;
    context.header.input_threshold_fall = 60;
    context.header.output_threshold_rise = 45;
    context.header.output_threshold_fall = 55;
    context.vdd = 0.7;
    Discovery found = nand2();

    std::string whole = charge_measures(context, found, 0, 0b10, CapacitanceCharge::whole_edge, "@charge");
    EXPECT_TRUE(contains(whole, "integ i(vin) from=$t2 to=$tstop")) << whole;
    EXPECT_TRUE(contains(whole, "echo \"@charge $&qchargerise 0.7 $&qchargefall 0.7\"")) << whole;

    // 40% of 0.7 V rising, and from 0.7 V down to 60% falling
    std::string input = charge_measures(context, found, 0, 0b10, CapacitanceCharge::input_threshold, "@least");
    EXPECT_TRUE(contains(input, "when v(a)=0.28 rise=1")) << input;
    EXPECT_TRUE(contains(input, "when v(a)=0.42 fall=1 td=$t2")) << input;
    EXPECT_TRUE(contains(input, "echo \"@least $&qleastrise 0.28 $&qleastfall 0.28\"")) << input;

    // B = 1: A's rise makes Y fall to 55%, its fall makes Y rise to 45%
    std::string output = charge_measures(context, found, 0, 0b10, CapacitanceCharge::output_threshold, "@charge");
    EXPECT_TRUE(contains(output, "when v(y)=0.385 cross=1\n")) << output;
    EXPECT_TRUE(contains(output, "when v(y)=0.315 cross=1 td=$t2")) << output;
    EXPECT_TRUE(contains(output, "find v(a) at=$&tchargerise")) << output;
    // the input's own crossing first, then the output's where it is later
    EXPECT_TRUE(contains(output, "meas tran tchargerise when v(a)=0.28 rise=1\n")) << output;
    EXPECT_TRUE(contains(output, "if tchargerise_0 > tchargerise\n  let tchargerise = tchargerise_0\nend")) << output;
    EXPECT_TRUE(contains(output, "let vchargefall = 0.7 - vchargefall")) << output;

    // B = 0 holds Y, so the charge stops at the input's threshold
    std::string held = charge_measures(context, found, 0, 0b00, CapacitanceCharge::output_threshold, "@charge");
    EXPECT_TRUE(contains(held, "when v(a)=0.28 rise=1")) << held;
    EXPECT_FALSE(contains(held, "v(y)")) << held;
}

// a second simulation: on a linear capacitor the charge up to either
// threshold over the swing by then is the capacitor, as over the whole edge
TEST(ThresholdCapacitance, ALinearCapacitorReadsTheSameUpToEitherThreshold) {
    std::string path = support::source_dir() + "/tests/cases/cap_cell.sp";
    support::KitCell cap("CAPINV_TEST", path, 0.7, 25);
    cap.context.capacitance = CapacitanceCharge::output_threshold;
    cap.context.capacitance_least = CapacitanceCharge::input_threshold;
    cap.context.waveform.rise = made_up();
    cap.context.waveform.fall = made_up();
    std::string label;
    Job job = pin_cap_job(cap.context, cap.cell, 0, 0, 20e-12, 0.36e-15, 50e-12, label);
    Pool pool(support::pool_settings("pin-cap-threshold"));
    std::string output = pool.run({job})[0].output;
    // 10 fF on the pin and the gates of two one-fin devices (as the whole-edge test)
    for (const char* tag : {"@charge", "@least"}) {
        CapacitanceReading reading = read_pin_cap_output(output, label, tag);
        EXPECT_GT(reading.rise, 10.0e-15) << tag;
        EXPECT_LT(reading.rise, 10.6e-15) << tag;
        EXPECT_GT(reading.fall, 10.0e-15) << tag;
        EXPECT_LT(reading.fall, 10.6e-15) << tag;
    }
}

// the instance line that the driver deck and the fan-out deck share
TEST(DriverWaveform, OneInstanceLineForACellOfOneInputAndOneOutput) {
    support::KitCell inv("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    EXPECT_EQ(single_pin_instance(inv.context, "xload3", inv.cell, "y", "l3"), "xload3 vss vdd y l3 INVx1_ASAP7_75t_R\n");
    Job job = driver_waveform_job(inv.context, inv.cell, 2, 20e-12);
    EXPECT_TRUE(contains(job.deck, "\nxshape vss vdd a b INVx1_ASAP7_75t_R\nxdriver vss vdd b y INVx1_ASAP7_75t_R\n")) << job.deck;
    EXPECT_TRUE(contains(job.deck, "\nxload2 vss vdd y l2 INVx1_ASAP7_75t_R\n")) << job.deck;
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    EXPECT_TRUE(contains(failure_of([&] { single_pin_instance(nand.context, "x", nand.cell, "a", "y"); }), "one input and one output"));
    CellContext odd = inv.cell;
    odd.ports.push_back("EN");
    EXPECT_TRUE(contains(failure_of([&] { single_pin_instance(inv.context, "x", odd, "a", "y"); }), "port EN is neither a pin nor a supply"));
}
