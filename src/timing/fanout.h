// ---------------------------------------------------------------------------
// fanout.h  inverter delay against fan-out, fresh and aged
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/tables.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace epoch {

// one figure for each edge of the driver's output
struct EdgePair {
    double rise = 0, fall = 0;
};

struct FanoutDeck {
    int fanout = 0;
    double slew = 0;    // seconds, by the library's slew thresholds
    double window = 0;  // seconds, the first window after each input edge
};

// decks/fanout.sp: the cell driving fanout instances of itself, each load's
// input on the driver's output; a cell of more than one input or output, or
// one whose output the input does not move, fails
Job fanout_job(const DeckContext& context, const CellContext& cell, const FanoutDeck& deck, LoadsSweep& sweep);

// the driver's rise and fall delay from the deck's delays; an edge that is
// missing, given twice or not above 0 fails
EdgePair driver_delays(const std::vector<EdgeDelay>& delays, const std::string& output, const std::string& label);

// The written rise_capacitance of a pin for a rising edge, fall_capacitance
// for a falling one, in farads: the figure OpenSTA sums over the load pins
// of a net moving that way. A missing, repeated or garbled value, or one
// not above 0, fails.
double pin_capacitance(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& pin,
                       const std::string& edge, const std::string& where);

// fanout inputs of that pin on the driver's output, each edge
EdgePair fanout_load(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& pin, int fanout,
                     const std::string& where);

// cell_rise at load.rise and cell_fall at load.fall of the arc's lone timing
// group, read bilinearly at slew; a point off the table fails
EdgePair library_delays(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& related,
                        const std::string& output, double slew, const EdgePair& load, const std::string& where);

// (aged - fresh) / fresh; a delay not above 0 fails
double aged_change(double fresh, double aged);

// A step in the aged change between fan-outs must exceed this to have a
// direction, because cutting the fan-out deck's 0.5 ps time step to 0.2 ps
// moves a change by up to 0.07% (tests/cases/probes/fanout.sh release).
constexpr double trend_resolution = 0.001;

// the direction of the change over fan-out, taken in order of fan-out
// whatever the order given: rising or falling by more than resolution at
// every step, else mixed. Fewer than two fan-outs, or one given twice, fail.
enum class Trend { rising, falling, mixed };
Trend trend_of(std::vector<std::pair<int, double>> changes, double resolution = trend_resolution);
std::string trend_name(Trend trend);

// Ten years at 100 C on a routing switch with level restorers driving 2, 4
// or 8 inverters ("NBTI-Induced Delay Degradation Analysis of FPGA Routing
// Structures", section 3.4)
struct PaperPoint {
    int fanout = 0;
    double rise = 0, fall = 0;  // change of the delay, a share
};
const std::vector<PaperPoint>& paper_points();
Trend paper_trend(const std::string& edge);

// ---------------------------------------------------------------------------
// results and report
// ---------------------------------------------------------------------------

struct FanoutPoint {
    int fanout = 0;
    EdgePair fresh_load, aged_load;        // farads, from each library's own pin capacitance
    EdgePair fresh_spice, aged_spice;      // seconds, ngspice
    EdgePair fresh_library, aged_library;  // seconds, the written tables
};

struct FanoutResult {
    std::string flavour, fresh_corner, aged_corner;
    std::string cell, input, output;
    double supply = 0, slew = 0;  // volts, seconds
    std::string fresh_netlist, aged_netlist, fresh_library, aged_library;
    std::vector<FanoutPoint> points;

    // each fan-out's aged change of one output edge, from ngspice or from
    // the libraries
    std::vector<std::pair<int, double>> changes(const std::string& edge, bool library) const;
};

// the trend of one edge agrees with the paper's direction
bool agrees_with_paper(Trend trend, const std::string& edge);

// one line for the console
std::string fanout_summary(const FanoutResult& result);

// every result as one Markdown file naming its run
std::string fanout_report(const std::vector<FanoutResult>& results, const std::string& run);

}  // namespace epoch
