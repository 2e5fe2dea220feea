// ---------------------------------------------------------------------------
// ageing_flow.h  thresholds, aged netlists and their checks
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "ageing/aged_netlist.h"
#include "ageing/duty.h"
#include "ageing/nbti.h"
#include "flow/flow.h"
#include "base/config.h"

namespace epoch {

// the thresholds are swept at the temperature of the aged corners
constexpr double threshold_temperature = 100;

// process corners swept; TT alone sets the shift, FF and SS are reported
const std::vector<std::string> threshold_processes = {"ff", "tt", "ss"};

struct Threshold {
    std::string flavour, model;
    std::string process = "tt";
    double current = 0;  // amperes
    double vth = 0;      // volts
};

// pmos_rvt for R, from the flavour's threshold kind
std::string pmos_model(const Config& config, const std::string& flavour);

// stage 3: every flavour's PMOS at every process through the pool, each
// with the criterion current of its own card, written to
// build/ageing/thresholds.json
std::vector<Threshold> threshold_stage(const Config& config, const Paths& paths, PoolTotals* totals = nullptr);

// TT volts by model name, from the file stage 3 wrote
std::map<std::string, double> read_thresholds(const Paths& paths);

// one process's thresholds by model name from that file; a process or
// entry that is missing or garbled fails
std::map<std::string, Threshold> read_process_thresholds(const Paths& paths, const std::string& process);

struct CellAgeing {
    std::string cell;
    std::vector<std::string> inputs;
    std::vector<double> probabilities;
    std::vector<PmosAgeing> pmos;
};

// the duty and shift of each PMOS of a discovered, prepared cell, with the
// degradation factor on A of the corner it is aged for
CellAgeing cell_ageing(const Paths& paths, const std::string& flavour, const std::string& name,
                       const Probabilities& stated, double factor);

// stage 4: aged netlists of the cells at an aged corner, written to
// FOLDER/CORNER/CELL.sp. The stress is at 100 C whatever the corner's own
// temperature, and the corner's degradation factor scales the TT shift.
std::vector<CellAgeing> age_stage(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                  const std::vector<std::string>& cells, const Probabilities& stated, const std::string& folder);

// the aged library's header lines: lifetime, stress and timing temperature,
// degradation model and factor, probabilities, threshold and A, B and n
std::vector<std::string> aged_header(const Config& config, const Paths& paths, const std::string& flavour, const std::string& corner,
                                     const std::vector<std::string>& names);

// the shift of each PMOS from a table of gate-low states read off the
// netlist, times the factor; the cell's rows must cover its prepared
// netlist's PMOS exactly
std::map<std::string, double> table_shifts(const Paths& paths, const std::string& flavour, const std::string& name, const GateLowCell& entry,
                                           const Probabilities& stated, const std::string& table_path, double factor);

// a cell with an aged netlist at a corner
struct AgedCell {
    std::string flavour, name;
    bool candidate = false;
};

// every flavour of the set that is built at the corner, with the set's cells
// there (all of them with every_cell) and the candidates its command builds
std::vector<AgedCell> aged_cells(const Config& config, const CellSet& set, const std::string& corner, bool every_cell);

// every aged cell must have rows, and every row's cell of those flavours must
// stand in its flavour's kit netlist
void check_table_cells(const Config& config, const std::map<std::string, GateLowCell>& table, const std::string& table_path,
                       const std::vector<AgedCell>& cells, const std::string& corner);

// The aged cells of the set at the corner, in every flavour. Without a
// folder, the netlists already written to build/netlists/ are paired, and
// any written there whose cell has no rows fails. With one, each cell is
// rediscovered and its aged netlist written under the given probabilities
// to FOLDER/CORNER/ first.
std::vector<PairingReport> pairing_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& corner,
                                         const std::string& table_path, const Probabilities& stated, const std::string& folder);

// one arc of a cell at one grid point, aged through gate sources and
// through DELVTRAND
struct RouteRow {
    std::string cell, arc, state;
    double slew = 0, load = 0;                  // seconds, farads
    double source_rise = 0, source_fall = 0;    // gate-series sources
    double second_rise = 0, second_fall = 0;    // DELVTRAND
    double fresh_rise = 0, fresh_fall = 0;      // where the fresh netlist ran
    bool fresh = false;
    double error() const;                        // worst of both edges, relative to DELVTRAND
};

struct SecondRoute {
    std::string flavour, corner, probabilities;
    double bound = 0.005;
    std::vector<RouteRow> rows;
    std::string slower_cell;                     // whose aged rise must exceed its fresh rise
    bool pass() const;
};

// every route passes, and there is at least one
bool routes_pass(const std::vector<SecondRoute>& routes);

// one route per flavour of the set built at the corner: the first arc and
// state of each of its cells and of the candidates built there
std::vector<SecondRoute> second_route_stage(const Config& config, const CellSet& set, const Paths& paths, const std::string& corner,
                                            const std::string& table_path, const Probabilities& stated, const std::string& folder);

std::string format_second_route(const SecondRoute& route);
std::string second_route_markdown(const std::vector<SecondRoute>& routes, const std::string& run);

// ---------------------------------------------------------------------------
// ageing check
// ---------------------------------------------------------------------------

// thresholds of every process by process, then model
using ProcessThresholds = std::map<std::string, std::map<std::string, Threshold>>;

ProcessThresholds read_all_thresholds(const Paths& paths);

// one flavour's shift at duty 0.5 over ten years under one degradation
// model at one process: the configured factor times the TT shift
struct CornerShift {
    std::string flavour, model, pmos, process;
    double vth = 0, tt_vth = 0;   // volts, the process's own and TT's
    double factor = 0;            // configured
    double shift = 0;             // volts
};

// every flavour of thresholds at every process under every configured model
std::vector<CornerShift> corner_shifts(const Config& config, const ProcessThresholds& thresholds);

struct ShiftCheckRow {
    CornerShift computed;
    double hand_factor = 0;   // the specification's
    double hand = 0;          // volts
    double error() const;     // relative to hand
};

// each computed shift against its hand figure within bound: R's are the
// specification's millivolts, L's and SL's their TT threshold x 8.6417% x
// the specification's factor. A model, process or flavour without a row,
// and a row with no hand figure, is a problem.
struct DegradationCheck {
    double bound = 1e-3;
    std::vector<ShiftCheckRow> rows;
    std::vector<std::string> problems;
    bool pass() const;
};

DegradationCheck check_degradation(const std::vector<CornerShift>& shifts);

std::string format_degradation(const DegradationCheck& check);

// the law at duty 0.5 and under continuous stress, at 1e8 s and ten years
struct AgeFigure {
    double age = 0, duty = 0;
    double shift = 0;   // of Vth0
};

std::vector<AgeFigure> age_figures(const NbtiModel& model);

// thresholds, the model's recomputed figures, the degradation check and
// every PMOS's duty and shift for the cells under each probability set
struct AgeingReport {
    std::vector<Threshold> thresholds;
    ModelCheck model;
    std::vector<AgeFigure> ages;
    DegradationCheck degradation;
    std::vector<std::pair<std::string, std::vector<CellAgeing>>> sets;  // source, cells
};

std::string format_ageing(const AgeingReport& report);
std::string ageing_markdown(const AgeingReport& report, const std::string& run);

}  // namespace epoch
