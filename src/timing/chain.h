// ---------------------------------------------------------------------------
// chain.h  a chain of cells timed in OpenSTA against its transistor-level
// run (architecture 10.3)
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/tables.h"
#include "discover/arcs.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace epoch {

// the bound of the chain: OpenSTA's path delay within 10% of the
// transistor-level one, each input edge
constexpr double chain_bound = 0.10;

// one cell of the chain: the arc from its active input to its one output,
// in the first sensitising state of that arc in discovery's order or in the
// state of the levels held
struct ChainStage {
    std::string instance;  // u1, u2 ...
    std::string cell;      // full name
    std::string input, output;
    std::vector<std::pair<std::string, int>> held;  // each side input and its level
    int arc = 0;           // index into the discovery's arcs
    int state = 0;         // index into that arc's states
    std::string state_label;   // B=1 C=1 D=1, or "-" for an arc of one input
    bool inverting = true; // the output falls when the input rises
    int on_stage = 0;      // gate loads: the stage whose output net the input sits on, from 1; 0 for the chain's output
};

using HeldLevels = std::vector<std::pair<std::string, int>>;  // side input and its level, 0 or 1

// the stage of a cell's arc from input; a cell with more than one output, an
// unknown input or an input with no arc fails
ChainStage chain_stage(const Discovery& found, const std::string& input, int number);

// The same in the state whose side levels are exactly held. A side input
// left out or held twice, a pin that is no side input, a level other than
// 0 or 1, or a state that the arc lacks fails by name.
ChainStage chain_stage(const Discovery& found, const std::string& input, int number, const HeldLevels& held);

struct Chain {
    std::vector<ChainStage> stages;
    std::string input = "a", output = "y";
    // gate loads: each a cell's input on the output net or on the net of
    // its on_stage, its side inputs held, its own output on a net of its own
    // that nothing loads
    std::vector<ChainStage> loads;
};

// the net a gate load drives: l1, l2 ...
std::string load_net(size_t load);
// the net a gate load's input sits on
std::string load_input_net(const Chain& chain, size_t load);

// the net a stage drives: n1, n2 ... between stages, the output on the last
std::string stage_net(const Chain& chain, size_t stage);
// the net a stage's active input sits on
std::string stage_input_net(const Chain& chain, size_t stage);
// the port that holds a side input of a stage: u2_B
std::string side_port(const ChainStage& stage, const std::string& pin);

// each stage's output edge for an input edge, by the stages' senses
std::vector<std::string> stage_edges(const Chain& chain, const std::string& input_edge);

// a Verilog module named top: the chain's input and output, a port of its
// own for each side input, and each gate load on a wire of its own
std::string chain_verilog(const Chain& chain, const std::string& top);

// SPEF of the nets between stages: net_cap (farads) at the driver, and a
// resistor of 0 ohm to each load pin, the next stage's and any gate load's,
// so that every pin is annotated
std::string chain_spef(const Chain& chain, const std::string& top, double net_cap);

// what the transistor-level run needs beyond the decks' context
struct ChainDeck {
    double slew = 0;       // seconds, by the library's slew thresholds
    double net_cap = 0;    // farads on each net between stages; 0 for ideal wires
    double load = 0;       // farads on the output besides its gate loads; 0 for none
    double window = 0;     // seconds, the first window after each input edge
};

// decks/chain.sp for one chain; cells holds each stage's netlist and ports,
// in the stages' order (a cell that stands twice is included once), and a
// gate load's cell must be among them or among load_cells
Job chain_job(const DeckContext& context, const std::vector<const CellContext*>& cells, const Chain& chain, const ChainDeck& deck,
              LoadsSweep& sweep);
Job chain_job(const DeckContext& context, const std::vector<const CellContext*>& cells, const Chain& chain, const ChainDeck& deck,
              LoadsSweep& sweep, const std::vector<const CellContext*>& load_cells);

// arrivals at each stage output for one input edge, seconds
struct EdgeArrivals {
    std::string input_edge;
    std::vector<double> latest, earliest;  // one per stage
};

// the transistor run's arrivals, from the deck's delays; an edge or a stage
// missing fails
std::vector<EdgeArrivals> chain_spice_arrivals(const Chain& chain, const std::vector<EdgeDelay>& delays);

// one OpenSTA run of sta/chain.tcl
struct ChainStaRun {
    std::string label;
    std::string liberty, verilog, top = "chain";
    std::vector<std::string> libraries;  // several files read in place of liberty, in order
    bool kit = false;                    // the kit's own libraries, whose FAx1 groups OpenSTA warns of
    std::string spef, sdf_in, sdf_out;  // paths or empty
    int sdf_digits = 4;
    double slew = 0, load = 0, net_cap = 0;  // seconds, farads
    double flat = 0;                          // 0 for none
    std::vector<std::pair<double, double>> derates;  // per stage, -rise and -fall factors; empty for none
};

// the files a run reads: libraries, or liberty alone; none, or both, fails
std::vector<std::string> run_libraries(const ChainStaRun& run);

std::string chain_case_tcl(const Chain& chain, const ChainStaRun& run, const std::string& script);

// Both edges' arrivals at every stage output. A warning or error, a path
// count other than one, a line of any other form, a missing, repeated or
// garbled figure, a stage missing from a path, a net between stages whose
// SPEF wire capacitance is not net_cap within 0.1%, or no @done line fails.
std::vector<EdgeArrivals> read_chain_sta_output(const std::string& output, const Chain& chain, const ChainStaRun& run);

// writes the case under folder, runs `sta` there and reads its output
std::vector<EdgeArrivals> run_chain_sta(const Chain& chain, const ChainStaRun& run, const std::string& script, const std::string& folder);

// one stage's single factors, by output edge as the aged library writes
// them, and the -rise and -fall factors that OpenSTA takes by input edge:
// the rise factor goes to the input edge that makes the output rise
struct StageDerate {
    double output_rise = 0, output_fall = 0;
    double input_rise = 0, input_fall = 0;
};
StageDerate map_stage_derate(bool inverting, double output_rise, double output_fall);

// the path delay's error of one input edge, (OpenSTA - ngspice) / ngspice
// for whichever of the latest and earliest arrival lies further; an ngspice
// delay that is not above 0 is an error
double path_error(const EdgeArrivals& sta, const EdgeArrivals& spice);
bool within_chain_bound(double error);

// the index of the edge whose |error| is greatest, the first of equal ones
size_t worst_edge(const std::vector<double>& errors);

// the greatest difference allowed between the arrival at a stage read from
// SDF and the computed one: half a unit of the SDF's last digit for each
// stage on the way, plus single-precision rounding of the arrival
double sdf_tolerance(size_t stage, int digits, double arrival);

}  // namespace epoch
