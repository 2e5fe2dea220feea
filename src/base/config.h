// ---------------------------------------------------------------------------
// config.h  kit paths, cells, corners and run settings
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

#include "netlist/cell.h"

namespace epoch {

// the charge a pin capacitance is taken from, over the input's swing by its end
enum class CapacitanceCharge {
    whole_edge,        // the whole edge, over the supply
    input_threshold,   // up to the input's delay threshold
    output_threshold,  // up to the later of the cell's own output threshold and the input's; a state that holds the output takes the input's
};
std::string capacitance_charge_text(CapacitanceCharge charge);


struct Corner {
    std::string name;
    std::string process;       // tt, ff or ss
    double supply = 0;         // volts; 0 until the header gives nom_voltage
    bool supply_from_header = false;
    double temperature = 0;    // Celsius
    std::string age;           // fresh or aged
    std::string degradation;   // hdm or idm at an aged process corner; none at TT, where the models agree
};

// factors on the NBTI law's A by process corner, one table per degradation
// model (architecture 5.5)
struct DegradationModel {
    std::string name;                        // hdm
    std::map<std::string, double> factors;   // tt -> 1
};

// cells, flavours and corners that one command builds
struct CellSet {
    std::string name;                        // sample or release
    std::vector<std::string> flavours;
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::map<std::string, std::vector<std::string>> cells_at;    // corners that build fewer cells
    std::map<std::string, std::vector<std::string>> corners_of;  // flavours built at fewer corners

    const std::vector<std::string>& cells_of(const std::string& corner) const;
    const std::vector<std::string>& corners_of_flavour(const std::string& flavour) const;
    bool writes(const std::string& flavour, const std::string& corner) const;
};

// one process, supply and temperature, so one slew index
bool same_conditions(const Corner& a, const Corner& b);

// stated probability of each input pin being 1, by cell base name
struct Probabilities {
    std::string source;
    double fallback = 0.5;
    std::map<std::string, std::map<std::string, double>> cells;

    double of(const std::string& cell, const std::string& pin) const;
};

// the [probabilities] table of a TOML file; a value outside 0 to 1 is
// refused with its cell and pin named
Probabilities load_probabilities(const std::string& path);

// cells kept out of the libraries while a check misses; each is built into
// a one-cell candidate library of its own at these corners
struct Candidates {
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::map<std::string, std::vector<std::string>> corners_of;  // flavours built at fewer corners
    double slew_ratio = 2;  // step of the slew index past the kit's last slew
    std::vector<std::string> sets;  // sample, release: the commands that build them

    const std::vector<std::string>& corners_of_flavour(const std::string& flavour) const;
};

// a cell whose output drives a stage inside it, timed with one output
// heavy and the others light, and the other way round (architecture 4)
struct UnequalLoads {
    std::string cell;            // base name
    double heavy = 0, light = 0; // farads
    double input_slew = 0;       // seconds
    double first_window = 0;     // seconds, after each input edge of a loads deck
    std::map<std::string, double> first_window_at;  // corners that start from another window

    double first_window_of(const std::string& corner) const;
};

// one timed chain per flavour and corner: the cells in order, each with
// the input that the chain drives (architecture 10.3)
struct ChainSet {
    std::vector<std::string> flavours, corners;
    std::vector<std::pair<std::string, std::string>> stages;  // base name, input pin
};

struct ChainSettings {
    double input_slew = 0;    // seconds
    double net_cap = 0;       // farads on each net between stages
    double output_load = 0;   // farads
    double first_window = 0;  // seconds, after each input edge of the chain deck
    int sdf_digits = 4;
    std::string typical_corner;  // the aged TT corner of the guardband report, where both models agree
    double same_within = 0;      // seconds; two models' stage delays this close are reported as equal
    ChainSet sample, release;

    const ChainSet& of(const CellSet& set) const;
};

// the small design of architecture 10.4, mapped by ABC onto written
// libraries, proved equal to its RTL and timed
struct MappingSettings {
    std::string top;           // the module, in TOP.v
    std::string abc_script;    // as abc -script takes it
    double input_slew = 0;     // seconds at every input
    double output_load = 0;    // farads on every output
};

// one inverter driving copies of its own input, fresh and aged at each
// supply, for the output-load trend of ageing
struct FanoutSettings {
    std::string cell;          // base name
    std::vector<int> fanouts;  // ascending
    double input_slew = 0;     // seconds
    double first_window = 0;   // seconds, after each input edge of the fan-out deck
    double max_step = 0;       // seconds, the fan-out deck's own maximum time step
};

struct Config {
    std::string path;

    // kit
    std::string netlist_pattern;   // {flavour}
    std::string models_pattern;    // {process}
    std::string osdi;
    std::vector<std::string> liberty_patterns;  // {vt} and {process}
    std::string lef_pattern;       // {flavour}
    std::map<std::string, std::string> flavours;  // R -> RVT; none for a kit of one library, whose cells are named in full
    NetlistRules netlist_rules;    // supply, bulk and device names
    std::string differences = "tests/cases/kit_differences.toml";  // accepted differences from the kit's Liberty
    std::string startup;           // the kit's ngspice start-up file, where its models need one
    bool models_by_section = false;  // the models file is a library whose sections are the process corners
    std::string kit_library;       // a kit without flavours: its library's name, which names the written ones

    // a kit whose PMOS threshold is swept on one device card by library
    // section ([threshold]); ASAP7's flavours take the threshold stage instead
    struct DeviceThreshold {
        std::string device;
        std::vector<std::string> sections;
        double width = 0, length = 0;  // the kit's instance units
        double stop = 0;               // volts, the |Vgs| sweep's end
        double temperature = 100;      // C
    };
    std::optional<DeviceThreshold> device_threshold;

    std::vector<std::string> cells;   // base names, INVx8
    std::vector<Corner> corners;
    std::vector<DegradationModel> degradation;

    // characterisation
    int workers = 2;
    int max_points = 64;
    int tries = 4;
    double step_share = 0.05;       // of a point's time scale, the table decks' maximum step
    double step_floor = 2e-12;      // also the fixed step of the other decks
    double step_ceiling = 20e-12;
    double first_guess = 20e-12;
    double slew_ratio = 1.4142135623730951;  // step of the slew index past the kit's last slew
    int slew_splits = 1;            // geometric steps in each interval of the kit's slew index
    bool edges_from_operating_point = false;  // each input edge of a table deck from its own operating point
    // every deck's input edge: the output edge of this cell (base name) in
    // this flavour driving `fanout` copies of its input, itself driven by a
    // copy of the cell from a straight ramp of ramp seconds; no cell: a
    // straight ramp
    struct InputEdge {
        std::string cell, flavour;
        int fanout = 0;
        double ramp = 0;
    } input_edge;
    // pin capacitance: the charge that gives each range's greatest, and the
    // one that gives its least where it differs, at this input slew (0: the
    // first of the table's index)
    CapacitanceCharge capacitance = CapacitanceCharge::whole_edge;
    std::optional<CapacitanceCharge> capacitance_least;
    double capacitance_slew = 0;
    bool capacitance_lightest_load = false;

    // the CI sample and the release
    CellSet sample;
    CellSet release;
    Probabilities probabilities;
    Candidates candidates;
    UnequalLoads unequal_loads;
    ChainSettings chain;
    MappingSettings mapping;
    FanoutSettings fanout;

    std::set<std::string> sections;  // the stage sections that stand in the file: chain, mapping, ...

    static Config load(const std::string& path);
    // fails unless the stage section stands in the file
    void need(const std::string& section) const;

    const Corner& corner(const std::string& name) const;
    const DegradationModel& degradation_model(const std::string& name) const;
    // the factor on A of a model at a process; a process the model does not
    // give is an error
    double degradation_factor(const std::string& model, const std::string& process) const;
    // the factor on A at an aged corner: its model's at its process, or at a
    // corner with no model the one factor that every model gives there
    double corner_factor(const std::string& corner) const;
    // the candidates that the set's command builds in a flavour at a corner
    std::vector<std::string> candidates_built(const CellSet& set, const std::string& flavour, const std::string& corner) const;
    // a cell (base or full name) kept out of the libraries as a candidate
    bool is_candidate(const std::string& cell) const;
    // every flavour by name, or one unnamed flavour for a kit without them
    std::vector<std::string> flavour_names() const;
    // the kit's name of a cell in a flavour; the unnamed flavour keeps it as it is
    std::string full_name(const std::string& cell, const std::string& flavour) const;
    // INVx8_ASAP7_75t_R -> INVx8; a base name stays as it is
    static std::string base_name(const std::string& cell);
    std::string netlist(const std::string& flavour) const;
    std::string models(const std::string& process) const;
    // the section of models() that a deck at the process loads, or empty
    // where it includes the file whole
    std::string model_section(const std::string& process) const;
    // the shipped Liberty of a flavour at a process corner, and where a
    // pattern holds {temperature}, at a temperature (three digits, 025)
    std::vector<std::string> liberty(const std::string& flavour, const std::string& process,
                                     std::optional<double> temperature = std::nullopt) const;
    std::string lef(const std::string& flavour) const;
    std::string osdi_path() const;
};

std::string substitute(std::string text, const std::string& key, const std::string& value);

}  // namespace epoch
