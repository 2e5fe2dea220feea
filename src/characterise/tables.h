// ---------------------------------------------------------------------------
// tables.h  delay, slew and capacitance tables of a cell
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "base/config.h"
#include "discover/arcs.h"
#include "characterise/waveform.h"
#include "kit/kit.h"
#include "spice/measure.h"
#include "spice/pool.h"

namespace epoch {

// SI units throughout: seconds and farads
struct Table {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<double> values;  // row per slew, column per load

    double at(size_t slew, size_t load) const { return values.at(slew * loads.size() + load); }
    double& at(size_t slew, size_t load) { return values.at(slew * loads.size() + load); }
};

struct StateTables {
    ArcState state;
    std::string label;  // B=1 C=1 D=1
    Table cell_rise, cell_fall, rise_transition, fall_transition;
    int extra_tries = 0;
};

struct ArcTables {
    std::string related, output;
    Sense sense = Sense::negative_unate;
    std::string template_name;
    std::vector<StateTables> states;
};

// one side state of an input pin, switching the outputs or not
struct CapacitanceState {
    std::uint32_t side = 0;  // an input vector whose own bit is 0
    double rise = 0, fall = 0;              // toward the range's greatest
    double least_rise = 0, least_fall = 0;  // toward its least
};

struct PinCapacitance {
    std::string pin;
    std::vector<CapacitanceState> states;
};

struct CapacitanceRange {
    double rise_least = 0, rise_greatest = 0;
    double fall_least = 0, fall_greatest = 0;
};

// least and greatest over the pin's states; a pin with none is an error
CapacitanceRange capacitance_range(const PinCapacitance& pin);

struct CellTables {
    std::string cell, flavour, corner;
    double vdd = 0, temperature = 0;
    std::vector<ArcTables> arcs;
    std::vector<PinCapacitance> pins;
};

// One state from its two charges. The greatest end takes the larger of the
// two: where the output moves with the input, its Miller charge runs the
// other way and the later charge can be the smaller, and where both end at
// the input's crossing they differ only by the swing's interpolation.
CapacitanceState capacitance_state(std::uint32_t side, const CapacitanceReading& greatest, const CapacitanceReading& least);

// the least first load of every table of these cells; none is an error
double lightest_table_load(const std::vector<CellTables>& cells);

nlohmann::json to_json(const CellTables& tables);
CellTables cell_tables_from_json(const nlohmann::json& json, const std::string& source);

// Each table point's maximum time step: share of the smaller of its input
// slew and the faster output slew of the point its windows come from, kept
// within floor and ceiling (seconds)
struct TimeStepRule {
    double share = 0.05;
    double floor = 2e-12;
    double ceiling = 20e-12;
};

// a share above 0 and up to 1, a floor above 0 and a ceiling not under it
void check_step_rule(const TimeStepRule& rule, const std::string& where);

// the rule with its share, floor and ceiling each times factor
TimeStepRule scaled_rule(const TimeStepRule& rule, double factor);

// one point's maximum step; arc.sp does the same arithmetic in ngspice
double point_step(const TimeStepRule& rule, double input_slew, double first_slew, double second_slew);

// what every deck of one flavour and corner shares
struct DeckContext {
    std::string decks_folder;
    std::string models_path;
    std::string section;      // the library section the decks load from models_path; empty where they include it whole
    std::map<std::string, std::string> port_nodes;  // supply and bulk port, lower case -> vdd or vss; other ports keep their name
    double vdd = 0, temperature = 0;
    LibraryHeader header;
    TimeStepRule step_rule;   // table decks
    double max_step = 2e-12;  // decks off the rule: pin capacitance, loads, chain, fan-out
    double first_guess = 20e-12;
    int tries = 4;
    double slew_ratio = 1.4142135623730951;
    int slew_splits = 1;      // each interval of the kit's slew index split into this many geometric steps
    bool edges_from_operating_point = false;  // table decks run each input edge from its own operating point (arc_op.sp)
    std::string corner;
    DriverWaveform waveform;  // every deck's input edge; none: a straight ramp
    CapacitanceCharge capacitance = CapacitanceCharge::whole_edge;  // each pin's capacitance and its ranges' greatest
    std::optional<CapacitanceCharge> capacitance_least;             // the ranges' least, where it differs
    double capacitance_slew = 0;         // seconds, the input slew of the capacitance decks; 0: the table's first
    bool capacitance_lightest_load = false;  // outputs at the lightest load of the library's tables, not the pin's own first
};

struct CellContext {
    Discovery found;
    std::string netlist;               // prepared for ngspice
    std::vector<std::string> ports;    // subcircuit order
};

// the input ramp from 0 to the supply over the table slew it stands for
double ramp_per_slew(const LibraryHeader& header);
// the same for the context's input edge: the longer of its two edges
double ramp_per_slew(const DeckContext& context);

// The active input source's waveform, after "vin NODE 0 ", in terms of the
// deck's parameters ramp (the whole edge, slew x ramp_per_slew) and vdd.
// Two edges: rising at 10 ps and falling after wrise; one edge: from vfrom
// to vto at 10 ps, its shape that of the rising edge where vto is above
// vfrom. A straight ramp gives the decks' text as it has been.
std::string input_pwl(const DeckContext& context, bool one_edge);

// One delay measure: the input's first crossing of its threshold, on the
// rising input or on the falling one after $t2, to the output's last
// crossing of its threshold in that edge's window (before $t2 for the
// rising input, after it for the falling one). An output that waits on
// another stage can dip past a threshold and come back before its own edge
// (FAx1_R SN with A=0 B=1 dips to 89% of the supply when CI falls), and the
// first crossing would time the dip. The slews take the last crossings too.
std::string delay_measure(const DeckContext& context, const std::string& name, const std::string& input, const std::string& input_edge,
                          const std::string& output, const std::string& output_edge);

// the line that loads the models: .include of the whole file, or .lib of
// one section
std::string model_load_line(const DeckContext& context);

// the deck's node of a cell port: a supply or bulk port's rail, else the
// port's own name in lower case
std::string port_node(const DeckContext& context, const std::string& port);

// placeholders that every deck shares: models, temperature, supply, tries,
// time steps and the looser options of a retried run
std::map<std::string, std::string> run_values(const DeckContext& context);

// placeholders that every deck of one cell shares: models, supply,
// netlist, side sources of one input in one side state, ports, outputs
// loaded by {load}, time steps and the looser options of a retried run
std::map<std::string, std::string> deck_values(const DeckContext& context, const CellContext& cell, int input, std::uint32_t side);

// arc_op.sp: every output at its level at the end of the rising input's
// transient, or with fallen, at the end of the falling input's
std::string settled_checks(const Discovery& found, int input, std::uint32_t side, double vdd, int switching, bool fallen);

// ngspice lines that clear `settled` unless every output sits within $tol
// of its level at $t2 (input high) and at the end (input low again). The
// output numbered switching must be at the other rail at $t2 whatever the
// truth table says, so that a state in which the input does not move it
// never settles.
std::string level_checks(const Discovery& found, int input, std::uint32_t side, double vdd, int switching = -1);

// one arc state over the given points (seconds, farads); guess seeds the
// first point's windows
Job arc_job(const DeckContext& context, const CellContext& cell, const Arc& arc, const ArcState& state, const std::vector<double>& slews,
            const std::vector<double>& loads, double guess, ArcSweep& sweep);

// the four tables of one state from its readings
StateTables state_tables(const DeckContext& context, const Arc& arc, const ArcState& state, const std::string& label,
                         const ArcSweep& sweep, const std::vector<PointReading>& readings);

// consecutive slew rows from first to rows, in decks of at most max_points
// points; a single row over the limit is an error
std::vector<std::pair<size_t, size_t>> row_decks(size_t first, size_t rows, size_t columns, int max_points);

// one arc state whose tables are being filled row by row
struct StateWork {
    const CellContext* cell = nullptr;
    const Arc* arc = nullptr;
    StateTables tables;  // indices set, values sized
};

// one deck of slew rows from first of one state
struct RowDeck {
    size_t work = 0, first = 0;
    ArcSweep sweep;
};

// decks of the rows from first_row on of every state, split by the point limit
std::vector<Job> row_jobs(const DeckContext& context, const std::vector<StateWork>& work, size_t first_row, int max_points,
                          std::vector<RowDeck>& planned);

// rows from first_row on of every state, split into decks by the pool's
// point limit and run in one batch
void measure_rows(const DeckContext& context, std::vector<StateWork>& work, size_t first_row, Pool& pool);

// the greatest output slew in the last load column of any table, and where
struct SlewAtHeaviestLoad {
    double slew = 0;
    std::string where;
};
SlewAtHeaviestLoad greatest_slew_at_heaviest_load(const std::vector<StateWork>& work);

// what the slew index must reach next: the greatest output slew at the
// heaviest load while it lies past the last slew, else the last slew that
// another library of the same supply reached (least_last), if further
double slew_to_cover(double greatest, double last, double least_last);

// step k of the slew index past base, the kit's last slew: base x ratio^k
// rounded to 0.1 ps
double slew_step(double base, double ratio, int step);

// the slews past last, a step of the index past base, up to the first that
// covers greatest; past the limit of steps from base an error
std::vector<double> extend_slews(double base, double ratio, double last, double greatest, int limit);

// the index with each interval split into parts geometric steps, the new
// slews rounded to 0.1 ps; one part keeps it as it is
std::vector<double> split_slews(const std::vector<double>& slews, int parts);

// steps of ratio that take the index to 64 times the kit's last slew
int slew_step_limit(double ratio);

// one input pin in one side state, the outputs loaded
// an instance line of a cell of one input and one output: its supply and
// bulk ports on the rails, its input and output on the given nets; any
// other port fails
std::string single_pin_instance(const DeckContext& context, const std::string& name, const CellContext& cell, const std::string& input_net,
                                const std::string& output_net);

// decks/driver_waveform.sp: the output edges of an inverting cell of one
// input driving fanout copies of its input, itself driven by a copy from a
// straight ramp of ramp seconds (read_driver_waveform_output reads it)
Job driver_waveform_job(const DeckContext& context, const CellContext& cell, int fanout, double ramp);

// pin_cap.sp's measures of one charge on both edges, echoed as "TAG QRISE
// SWING QFALL SWING": over each whole edge's window, up to the input's
// threshold crossing, or up to the last crossing of a switching output's
// threshold or the input's own, whichever is later (the input's alone in a
// side state that holds every output)
std::string charge_measures(const DeckContext& context, const Discovery& found, int input, std::uint32_t side, CapacitanceCharge charge,
                            const std::string& tag);

Job pin_cap_job(const DeckContext& context, const CellContext& cell, int input, std::uint32_t side, double slew, double load,
                double window, std::string& label);

// every arc state of every cell on a slew index extended until it covers
// the greatest output slew at the heaviest load and reaches least_last,
// then every input pin in every side state, through the pool
std::vector<CellTables> characterise(const DeckContext& context, const std::vector<CellContext>& cells, const KitLibrary& kit,
                                     const std::string& flavour, Pool& pool, double least_last = 0);

}  // namespace epoch
