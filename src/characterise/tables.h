// ---------------------------------------------------------------------------
// tables.h  delay, slew and capacitance tables of a cell
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "discover/arcs.h"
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

struct PinCapacitance {
    std::string pin;
    double rise = 0, fall = 0;  // the greatest over the pin's sensitising states
};

struct CellTables {
    std::string cell, flavour, corner;
    double vdd = 0, temperature = 0;
    std::vector<ArcTables> arcs;
    std::vector<PinCapacitance> pins;
};

nlohmann::json to_json(const CellTables& tables);
CellTables cell_tables_from_json(const nlohmann::json& json, const std::string& source);

// what every deck of one flavour and corner shares
struct DeckContext {
    std::string decks_folder;
    std::string models_path;
    double vdd = 0, temperature = 0;
    LibraryHeader header;
    double max_step = 2e-12;
    double first_guess = 20e-12;
    int tries = 4;
    std::string corner;
};

struct CellContext {
    Discovery found;
    std::string netlist;               // prepared for ngspice
    std::vector<std::string> ports;    // subcircuit order
};

// one arc state over the given points (seconds, farads)
Job arc_job(const DeckContext& context, const CellContext& cell, const Arc& arc, const ArcState& state, const std::vector<double>& slews,
            const std::vector<double>& loads, ArcSweep& sweep);

// the four tables of one state from its readings
StateTables state_tables(const DeckContext& context, const Arc& arc, const ArcState& state, const std::string& label,
                         const ArcSweep& sweep, const std::vector<PointReading>& readings);

Job pin_cap_job(const DeckContext& context, const CellContext& cell, const Arc& arc, const ArcState& state, double slew, double load,
                double window, std::string& label);

// every arc state of every cell, then the pin capacitances, through the pool
std::vector<CellTables> characterise(const DeckContext& context, const std::vector<CellContext>& cells, const KitLibrary& kit,
                                     const std::string& flavour, Pool& pool);

}  // namespace epoch
