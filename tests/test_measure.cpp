// ---------------------------------------------------------------------------
// test_measure.cpp  readings of arc and pin capacitance decks
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/error.h"
#include "spice/measure.h"

using namespace epoch;

namespace {

ArcSweep sweep(bool starts_high = true) {
    return ArcSweep{"CELL A->Y state B=1", {5e-12, 320e-12}, {0.36e-15, 23.04e-15}, 0.7, starts_high};
}

std::string point(int i, int j, const std::string& start = "0.7", const std::string& d1 = "1.2E-11") {
    const char* slews[] = {"5E-12", "3.2E-10"};
    const char* loads[] = {"3.6E-16", "2.304E-14"};
    std::string figures = std::string(slews[i]) + " " + loads[j] + " " + start + " " + d1 + " 2.2E-11 8.3E-12 1.1E-11 1\n";
    std::string where = std::to_string(i) + " " + std::to_string(j);
    std::string learning = i == 0 && j == 0 ? "@run 0 0 1 8.3E-11\n@learn 0 0 " + figures : "";
    return learning + "@run " + where + " 1 5.5E-10\n@point " + where + " " + figures;
}

const std::string learning = "@run 0 0 1 8.3E-11\n@learn 0 0 5E-12 3.6E-16 0.7 1.2E-11 2.2E-11 8.3E-12 1.1E-11 1\n";

std::string good() { return point(0, 0) + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n"; }

void expect_error(const std::string& output, const std::string& words, const ArcSweep& asked = sweep()) {
    try {
        read_arc_output(output, asked);
        ADD_FAILURE() << "no error for:\n" << output;
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(words), std::string::npos) << error.what();
    }
}

}  // namespace

// arc decks

TEST(Measure, ReadsEveryPointInOrder) {
    auto readings = read_arc_output(good(), sweep());
    ASSERT_EQ(readings.size(), 4u);
    EXPECT_EQ(readings[2].slew_index, 1);
    EXPECT_EQ(readings[2].load_index, 0);
    EXPECT_DOUBLE_EQ(readings[0].first_delay, 1.2e-11);
    EXPECT_DOUBLE_EQ(readings[0].first_slew, 2.2e-11);
    EXPECT_DOUBLE_EQ(readings[0].second_delay, 8.3e-12);
    EXPECT_DOUBLE_EQ(readings[0].second_slew, 1.1e-11);
}

TEST(Measure, MissingPointFailsWithItsName) {
    std::string output = point(0, 0) + point(0, 1) + point(1, 0) + "@done\n";
    expect_error(output, "at slew 320 ps, load 23.04 fF: no measurement");
}

TEST(Measure, GarbledFigureFails) {
    expect_error(point(0, 0, "0.7", "1.2E-1x") + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", "first delay is not a number");
    expect_error(point(0, 0, "0.7", "nan") + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", "not a number");
    expect_error("@point 0 0 5E-12 3.6E-16 0.7\n@done\n", "garbled line");
}

TEST(Measure, FailedMeasureFailsWithThePoint) {
    std::string output = point(0, 0) + "@run 0 1 1 5.5E-10\nError: measure  d1  trig(TARG) : out of interval\n" + point(0, 1) + point(1, 0) +
                         point(1, 1) + "@done\n";
    expect_error(output, "at slew 5 ps, load 23.04 fF: ngspice: Error: measure");
    expect_error(point(0, 0) + "@run 0 1 1 5.5E-10\n meas tran d1 trig v(a) val=0.35 rise=1 failed!\n", "at slew 5 ps, load 23.04 fF");
}

TEST(Measure, UnsettledOrAbortedRunFails) {
    expect_error(point(0, 0) + "@run 0 1 4 5.5E-10\n@unsettled 0 1 0.7 0.69 0.7\n", "does not switch");
    expect_error(point(0, 0) + "@run 0 1 1 5.5E-10\n@aborted 0 1 6.5E-11\n", "stopped early");
}

// arc_op.sp judges the starting level before it measures
TEST(Measure, OutputOffItsStartingRailFails) {
    expect_error(point(0, 0) + "@run 0 1 1 5.5E-10\n@start 0 1 0.2691\n", "at slew 5 ps, load 23.04 fF: the output starts at 0.2691 V, not within 10% of the upper rail");
    expect_error("@run 0 0 1 8.3E-11\n@start 0 0 0.6911\n", "not within 10% of the lower rail", sweep(false));
    expect_error("@run 0 0 1 8.3E-11\n@start 0 0\n", "garbled line");
    expect_error("@run 0 0 1 8.3E-11\n@start 0 0 0.6x\n", "start level is not a number");
}

TEST(Measure, DeckThatDidNotFinishFails) {
    expect_error(point(0, 0) + point(0, 1) + point(1, 0) + point(1, 1), "did not finish");
    expect_error("", "did not finish");
}

TEST(Measure, PointTwiceOrOutsideOrOtherSlewFails) {
    expect_error(good() + point(0, 0).substr(point(0, 0).find("@run 0 0 1 5.5E-10")), "measured twice");
    expect_error(learning + "@point 2 0 5E-12 3.6E-16 0.7 1E-11 1E-11 1E-11 1E-11 1\n@done\n", "outside the table");
    expect_error(learning + "@point 0 0 6E-12 3.6E-16 0.7 1E-11 1E-11 1E-11 1E-11 1\n@done\n", "another slew or load");
}

// the first point's learning run sets windows and is never read as a point

TEST(Measure, LearningRunComesFirstAndOnce) {
    std::string rest = point(0, 1) + point(1, 0) + point(1, 1) + "@done\n";
    std::string measured = point(0, 0).substr(point(0, 0).find("@run 0 0 1 5.5E-10"));
    auto readings = read_arc_output(good(), sweep());
    EXPECT_DOUBLE_EQ(readings[0].first_delay, 1.2e-11);

    expect_error(measured + rest, "measured before the learning run");
    expect_error(learning + learning + measured + rest, "not the deck's first point");
    expect_error(learning + measured + "@learn 0 1 5E-12 2.304E-14 0.7 1E-11 1E-11 1E-11 1E-11 1\n" + rest, "not the deck's first point");
    expect_error("@run 0 0 1 8.3E-11\n@learn 0 0 5E-12\n" + measured + rest, "garbled line");
    expect_error("@run 0 0 1 8.3E-11\nError: measure d1 failed\n@learn 0 0 5E-12 3.6E-16 0.7 1E-11 1E-11 1E-11 1E-11 1\n" + measured + rest,
                 "measure d1 failed");
}

TEST(Measure, StartLevelJustInsideAndJustPastTenPercent) {
    // 10% of 0.7 V is 70 mV
    EXPECT_NO_THROW(read_arc_output(point(0, 0, "0.6301") + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", sweep()));
    expect_error(point(0, 0, "0.6299") + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", "not within 10%");

    auto low = [](const std::string& start) {
        std::string text = point(0, 0, start) + point(0, 1, "0") + point(1, 0, "0") + point(1, 1, "0") + "@done\n";
        return text;
    };
    EXPECT_NO_THROW(read_arc_output(low("0.0699"), sweep(false)));
    expect_error(low("0.0701"), "lower rail", sweep(false));
}

TEST(Measure, SlewThatIsNotPositiveFails) {
    std::string bad = "@point 0 0 5E-12 3.6E-16 0.7 1.2E-11 -2.2E-11 8.3E-12 1.1E-11 1\n";
    expect_error(bad + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", "not positive");
}

// pin capacitance decks

TEST(Measure, PinCapacitanceSignsAndEdges) {
    // rising input: the source delivers charge, so its current integrates negative
    auto reading = read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "CELL pin A");
    EXPECT_NEAR(reading.rise, 0.4e-15, 1e-21);
    EXPECT_NEAR(reading.fall, 0.5e-15, 1e-21);
    auto swapped = read_pin_cap_output("@charge -3.5E-16 0.7 2.8E-16 0.7\n@done\n", "CELL pin A");
    EXPECT_NEAR(swapped.rise, 0.5e-15, 1e-21);
    EXPECT_NEAR(swapped.fall, 0.4e-15, 1e-21);
}

TEST(Measure, PinCapacitanceGarbledOrMissingFails) {
    EXPECT_THROW(read_pin_cap_output("@charge 2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 x 0.7\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16 0.7\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("Error: measure qrise\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@unsettled 0.3 0.3\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0 3.5E-16 0.7\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16 -0.35\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16 0.7\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
    // a tag asked for and not echoed
    EXPECT_THROW(read_pin_cap_output("@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p", "@least"), Error);
}

TEST(Measure, PinCapacitanceOverEachEdgesOwnSwing) {
    // 0.28 fC over 0.35 V rising and 0.35 fC over 0.5 V falling, each tag its own line
    std::string output = "@charge -2.8E-16 0.35 3.5E-16 0.5\n@least -1.4E-16 0.35 2.1E-16 0.7\n@done\n";
    CapacitanceReading greatest = read_pin_cap_output(output, "p", "@charge");
    EXPECT_NEAR(greatest.rise, 0.8e-15, 1e-21);
    EXPECT_NEAR(greatest.fall, 0.7e-15, 1e-21);
    CapacitanceReading least = read_pin_cap_output(output, "p", "@least");
    EXPECT_NEAR(least.rise, 0.4e-15, 1e-21);
    EXPECT_NEAR(least.fall, 0.3e-15, 1e-21);
}

TEST(Measure, ErrorLinesAreFound) {
    EXPECT_EQ(error_lines("Note: ok\nWarning: Model issue on line 99\n").size(), 0u);
    EXPECT_EQ(error_lines("doAnalyses: TRAN:  Timestep too small; time = 6.5e-11\ntran simulation(s) aborted\n").size(), 2u);
    EXPECT_EQ(error_lines("Error: &d1: no such variable.\n").size(), 1u);
}

// ngspice prints this note when no direct method finds the operating point
// and it falls back to a transient solve from zero

TEST(Measure, TransientOperatingPointFallbackFailsWithThePointNamed) {
    std::string fallback = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n"
                           "Note: Transient op started\nNote: Transient op finished successfully\n";
    std::string run = "@run 1 0 1 5.5E-10\n" + fallback + point(1, 0).substr(point(1, 0).find("@point"));
    expect_error(point(0, 0) + point(0, 1) + run + point(1, 1) + "@done\n", "at slew 320 ps, load 0.36 fF: ngspice found no operating point directly");
    expect_error(point(0, 0) + "Transient op started\n" + point(0, 1) + point(1, 0) + point(1, 1) + "@done\n", "transient operating point");

    EXPECT_THROW(read_pin_cap_output("Note: Transient op started\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
    EXPECT_TRUE(transient_op_fallback("Note: Transient op started"));
    EXPECT_FALSE(transient_op_fallback("Note: Starting dynamic gmin stepping"));
}

// ngspice can fail on the very last step of a transient when the stop time
// meets its own time grid; the run is complete to the stop time

TEST(Measure, FailureOnTheLastStepAloneIsPassedOver) {
    auto at = [](const std::string& time) {
        return "Reference value :  7.13000e-10 doAnalyses: TRAN:  Timestep too small; time = " + time +
               ", timestep = 2.5e-24: trouble with node \"xdut.noxref_8\"\ntran simulation(s) aborted\n";
    };
    auto run = [](const std::string& stop, const std::string& body) {
        return "@run 1 1 1 " + stop + "\n" + body + point(1, 1).substr(point(1, 1).find("@point"));
    };
    std::string first = point(0, 0) + point(0, 1) + point(1, 0);
    EXPECT_NO_THROW(read_arc_output(first + run("6.20962e-09", at("6.20962e-09")) + "@done\n", sweep()));

    // one part in a million short of the stop time, and just past that
    EXPECT_NO_THROW(read_arc_output(first + run("6.000000e-09", at("5.9999941e-09")) + "@done\n", sweep()));
    expect_error(first + run("6.000000e-09", at("5.999993e-09")) + "@done\n", "at slew 320 ps, load 23.04 fF: ngspice: Reference value");

    // an abort with no failure at the stop time, or another error of the try
    expect_error(first + run("6.2e-09", "tran simulation(s) aborted\n") + "@done\n", "simulation(s) aborted");
    expect_error(first + run("6.2e-09", at("6.2e-09") + "Error: measure d1 failed\n") + "@done\n", "measure d1 failed");
    expect_error(first + "@run 1 1 1\n" + point(1, 1).substr(point(1, 1).find("@point")) + "@done\n", "garbled line");

    // an error after the last point
    expect_error(good() + "Error: no such vector\n", "no such vector");

    EXPECT_NO_THROW(read_pin_cap_output("@run 1 5.547e-09\n" + at("5.547e-09") + "@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"));
    EXPECT_THROW(read_pin_cap_output("@run 1 5.6e-09\n" + at("5.547e-09") + "@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
    EXPECT_THROW(read_pin_cap_output("@run 1\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"), Error);
}

// a transient that stops short is run once more with looser options

TEST(Measure, TransientStoppedShortIsForgivenOnlyAfterARetry) {
    std::string stop = "doAnalyses: TRAN:  Timestep too small; time = 4.66135e-10, timestep = 2.5e-24: trouble with node \"xdut.n_m8_d\"\n"
                       "tran simulation(s) aborted\n";
    std::string rest = point(1, 1).substr(point(1, 1).find("@point"));
    std::string first = point(0, 0) + point(0, 1) + point(1, 0);
    std::string retried = "@run 1 1 1 9.72295E-10\n" + stop + "@retry 1 1 1 4.66135E-10\n@run 1 1 2 9.72295E-10\n" + rest;
    EXPECT_NO_THROW(read_arc_output(first + retried + "@done\n", sweep()));

    // no retry: the stop stands against the try that measured
    expect_error(first + "@run 1 1 1 9.72295E-10\n" + stop + rest + "@done\n", "at slew 320 ps, load 23.04 fF: ngspice: doAnalyses");
    // the retry stopped short too
    expect_error(first + "@run 1 1 1 9.72295E-10\n" + stop + "@retry 1 1 1 4.66135E-10\n@run 1 1 2 9.72295E-10\n" + stop +
                     "@aborted 1 1 4.66135E-10\n",
                 "also with the looser options");
    // a retry forgives no other error of its try
    expect_error(first + "@run 1 1 1 9.72295E-10\nError: measure d1 failed\n@retry 1 1 1 4.66135E-10\n@run 1 1 2 9.72295E-10\n" + rest +
                     "@done\n",
                 "measure d1 failed");
    expect_error(first + "@run 1 1 1 9.72295E-10\n" + stop + "@retry 1 1\n" + rest + "@done\n", "garbled line");

    EXPECT_NO_THROW(read_pin_cap_output("@run 1 5e-10\n" + stop + "@retry 1 4.6e-10\n@run 2 5e-10\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n", "p"));
    EXPECT_THROW(read_pin_cap_output("@run 1 5e-10\nError: measure qrise failed\n@retry 1 4.6e-10\n@run 2 5e-10\n@charge -2.8E-16 0.7 3.5E-16 0.7\n@done\n",
                                     "p"),
                 Error);
}
