// ---------------------------------------------------------------------------
// slew_range.h  output slews at max_capacitance against max_transition
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace epoch {

// one output pin, slews in the library's time unit
struct SlewRangeLine {
    std::string cell;
    std::string pin;
    double slew = 0;          // greatest at max_capacitance
    std::string table;        // rise_transition or fall_transition
    std::string related;
    std::string when;
    double input_slew = 0;    // index_1 row where the greatest lies
    bool pass = false;
    std::string problem;      // set when the pin could not be judged
};

struct SlewRangeReport {
    std::string library;
    std::string source;
    double picoseconds = 0;   // per library time unit
    double limit = 0;         // least max_transition of the input pins
    std::string limit_pin;    // CELL/PIN holding it
    bool has_limit = false;
    std::vector<SlewRangeLine> lines;
    std::vector<std::string> problems;  // library-wide

    bool pass() const;
    int failures() const;
};

SlewRangeReport check_slew_range(const std::string& text, const std::string& source);

// the lines of one library and its summary line
std::string format_slew_range(const SlewRangeReport& report);

}  // namespace epoch
