// ---------------------------------------------------------------------------
// signoff_report.h  Markdown summary of a signoff out folder
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace epoch {

// one row of models/reference.<corner>.csv
struct ReferenceEntry {
    std::string cell;
    std::string flavour;      // R, L or SL
    std::string arc;
    std::string table;
    std::string index;
    double own_ps = 0;
    double kit_ps = 0;
    double error_pct = 0;     // |own - kit| / |kit|
    double rounding_pct = 0;  // how far the CSV's printed digits can move error_pct
    int line = 0;
};

// kit_library: the one label of every cell of a kit without flavours; empty
// for ASAP7, whose cells end in their flavour
std::vector<ReferenceEntry> read_reference_csv(const std::string& text, const std::string& source, const std::string& kit_library = "");

// the middle value, or the mean of the two middle values
double median(std::vector<double> values);

// R, L or SL from the cell name's suffix
std::string flavour_of(const std::string& cell);

// bins of the relative error in percent, a value on an edge going up
const std::vector<double>& error_bin_edges();
size_t error_bin(double error_pct);
std::string error_bin_label(size_t bin);

// one delay or slew item of signoff's arcs check
struct ArcError {
    std::string item;
    std::string cell;
    std::string kind;         // delay or slew
    std::string arc;          // A-Y
    std::string edge;         // rise or fall
    std::string point;        // empty on the grid, "between" or "bendN" (a sharp bend)
    double table_ps = 0;
    // signoff's simulations of the item, over the side states and the ways
    // there that it ran: the least and the greatest
    double ngspice_least_ps = 0, ngspice_greatest_ps = 0;

    // the table's distance outside that span, zero inside it
    double error_ps() const;
    double error_pct() const;
};

// the arc, edge and point of an item, for the report
std::string point_of(const ArcError& error);

struct CellWorst {
    std::string cell;
    std::optional<ArcError> delay;
    std::optional<ArcError> slew;
};

// greatest |error_pct| per cell and kind, the first one on a tie
std::vector<CellWorst> worst_per_cell(const std::vector<ArcError>& errors);

struct SignoffResult {
    std::string name;
    std::string verdict;
    double median_pct = 0;    // kit_median_error_<corner>_plain_pct
    // signoff's note where it did not compare the corner with the kit, and
    // then no median is read
    std::string not_compared;
    std::vector<ArcError> arcs;
};

SignoffResult read_signoff_json(const std::string& text, const std::string& corner, const std::string& source);

// the Markdown report from the parsed inputs
std::string format_signoff_report(const std::string& folder, const std::string& corner, const std::string& run, const SignoffResult& result,
                                  const std::vector<ReferenceEntry>& entries);

// reads FOLDER/report.json and, at a corner compared with the kit,
// FOLDER/models/reference.<corner>.csv; at a corner that signoff's
// reference check notes as not compared, the arcs errors alone
std::string signoff_report(const std::string& folder, const std::string& corner, const std::string& run, const std::string& kit_library = "");

}  // namespace epoch
