// ---------------------------------------------------------------------------
// measure.h  readings of the arc and pin capacitance decks
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace epoch {

// what a deck was asked to sweep, to judge its output against
struct ArcSweep {
    std::string label;             // cell, arc and state
    std::vector<double> slews;     // seconds
    std::vector<double> loads;     // farads
    double vdd = 0;
    bool output_starts_high = true;
};

struct PointReading {
    int slew_index = 0, load_index = 0;
    double start_level = 0;        // volts at time 0
    double first_delay = 0, first_slew = 0;    // output edge driven by the rising input
    double second_delay = 0, second_slew = 0;  // and by the falling input
    int tries = 0;
};

// every point once, in the deck's order; any failed measure, error line,
// missing or garbled figure, or an output that starts more than 10% of the
// supply away from its rail fails with the point named
std::vector<PointReading> read_arc_output(const std::string& output, const ArcSweep& sweep);

struct CapacitanceReading {
    double rise = 0;  // farads, charge over swing with the input rising
    double fall = 0;
};

// the one "@TAG QRISE SWING QFALL SWING" line of a pin capacitance deck:
// each edge's charge and the voltage the input has swung by its end
CapacitanceReading read_pin_cap_output(const std::string& output, const std::string& label, const std::string& tag = "@charge");

// one output edge that a loads deck measures
struct EdgeExpected {
    std::string output;
    std::string input_edge;   // rise or fall
    std::string output_edge;  // rise or fall
};

struct LoadsSweep {
    std::string label;
    std::vector<EdgeExpected> edges;
};

struct EdgeDelay {
    EdgeExpected edge;
    double delay = 0;  // seconds, input threshold to output threshold
};

// every expected edge once, in the sweep's order; a failed measure, an
// error line, an unsettled or aborted run, a missing, repeated, unexpected
// or garbled edge, a delay that is not above 0, or no @done line fails
std::vector<EdgeDelay> read_loads_output(const std::string& output, const LoadsSweep& sweep);

// ngspice's note that it fell back to a transient operating point, which
// voids the run: the point was not solved directly
bool transient_op_fallback(const std::string& line);

// the lines of an ngspice log that void its results
std::vector<std::string> error_lines(const std::string& output);

}  // namespace epoch
