// ---------------------------------------------------------------------------
// cell.h  flattened switch-level cell and ngspice preparation
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "netlist/spice_reader.h"

namespace epoch {

enum class Channel { n, p };

// the kit's supply and bulk ports and the names that make a device
struct NetlistRules {
    std::string power = "VDD";
    std::string ground = "VSS";
    std::string nwell, pwell;            // bias pins, empty where the devices sit on the supplies
    std::vector<std::string> bulks;      // the bias pins: they reach device bulks alone, never signals
    std::vector<std::string> nmos = {"nmos_*"};  // an M model or an X subcircuit; a final * takes any tail
    std::vector<std::string> pmos = {"pmos_*"};
    double device_scale = 0;             // metres per unit of an X device's w and l; 0 where the kit has none

    std::optional<Channel> channel(const std::string& model) const;
    bool is_device(const std::string& model) const { return channel(model).has_value(); }
};

struct Device {
    std::string path;   // instance path, e.g. M4
    Channel channel = Channel::n;
    std::string model;  // pmos_rvt
    int drain = -1, gate = -1, source = -1, bulk = -1;
    int fins = 0;
    double width = 0, length = 0;  // metres, X devices
    int line = 0;
};

struct Cell {
    std::string name;
    std::string source;                     // kit file
    std::vector<std::string> ports;         // subcircuit order, as written
    std::vector<std::string> nets;          // merged nets, by a representative node name
    std::vector<Device> devices;
    std::map<std::string, int> port_net;    // port as written -> net
    std::vector<std::string> inputs;        // sorted
    std::vector<std::string> outputs;       // sorted
    std::string vdd_port, vss_port;
    std::vector<std::string> bulk_ports;    // as written, in the rules' order
    int vdd = -1, vss = -1;

    int net_of(const std::string& port) const;
};

// resistors merge nodes into nets, capacitors are left out
Cell flatten(const SpiceLibrary& library, const std::string& name, const NetlistRules& rules = {});

// the least resistance that a prepared netlist holds, in ohms
constexpr double least_resistance = 0.05;

// the subcircuit and all under it as ngspice takes them: OSDI devices
// named N..., no W= (BSIM-CMG takes nfin), parasitics kept, and every
// resistor under least_resistance raised to it. The kit's FAx1 holds
// 10-micro-ohm resistors, with which ngspice finds no operating point at
// A=0 B=0 CI=1 by any stepping method; the netlist that signoff simulates
// raises resistors under 0.05 ohm in the same way. An X device keeps its
// nodes and model, with w and l written as plain numbers in the kit's unit.
std::string prepare_for_ngspice(const SpiceLibrary& library, const std::string& name, const NetlistRules& rules = {});

}  // namespace epoch
