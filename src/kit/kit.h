// ---------------------------------------------------------------------------
// kit.h  header values and index grids of the shipped Liberty
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include "kit/reader.h"

namespace epoch {

struct LibraryHeader {
    std::string time_unit;                 // "1ps"
    std::string voltage_unit;
    std::string current_unit;
    std::string pulling_resistance_unit;
    std::string leakage_power_unit;
    std::vector<std::string> capacitive_load_unit;  // (1, ff)
    double time_scale = 0;                 // seconds per time unit
    double capacitance_scale = 0;          // farads per load unit
    double input_threshold_rise = 0, input_threshold_fall = 0;
    double output_threshold_rise = 0, output_threshold_fall = 0;
    double slew_lower_rise = 0, slew_lower_fall = 0;
    double slew_upper_rise = 0, slew_upper_fall = 0;
    double slew_derate = 0;
    double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
    std::string delay_template;            // lu_table_template of the delay tables
    std::string variable_1, variable_2;
    std::vector<double> template_index_1, template_index_2;
};

struct TableGrid {
    std::string template_name;
    std::vector<double> slews;  // index_1, library time unit
    std::vector<double> loads;  // index_2, library load unit
};

class KitLibrary {
public:
    // reads the named cells only, and the header of the first file; the
    // process names the corner whose files these are (tt, ff or ss)
    static KitLibrary load(const std::vector<std::string>& paths, const std::set<std::string>& cells, const std::string& process = "");

    const LibraryHeader& header() const { return header_; }
    const std::string& process() const { return process_; }
    bool has_cell(const std::string& cell) const { return cells_.count(cell) > 0; }
    const LibertyGroup& cell(const std::string& cell) const;

    // the grid of the cell's own table for this arc, or of its first delay table
    TableGrid grid(const std::string& cell, const std::string& related, const std::string& output) const;

private:
    LibraryHeader header_;
    std::string process_;
    std::map<std::string, LibertyGroup> cells_;
    std::map<std::string, std::string> source_;
};

LibraryHeader read_header(const LibertyGroup& library, const std::string& source);

// SIZE of the LEF macro, in square micrometres
double lef_area(const std::string& lef_text, const std::string& cell, const std::string& source);

// "1ps" -> 1e-12, "ff" -> 1e-15
double unit_scale(const std::string& text, const std::string& where);

}  // namespace epoch
