// ---------------------------------------------------------------------------
// cell.h  flattened switch-level cell and ngspice preparation
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "netlist/spice_reader.h"

namespace epoch {

enum class Channel { n, p };

struct Device {
    std::string path;   // instance path, e.g. M4
    Channel channel = Channel::n;
    std::string model;  // pmos_rvt
    int drain = -1, gate = -1, source = -1, bulk = -1;
    int fins = 0;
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
    int vdd = -1, vss = -1;

    int net_of(const std::string& port) const;
};

// resistors merge nodes into nets, capacitors are left out
Cell flatten(const SpiceLibrary& library, const std::string& name);

// the least resistance that a prepared netlist holds, in ohms
constexpr double least_resistance = 0.05;

// the subcircuit and all under it as ngspice takes them: OSDI devices
// named N..., no W= (BSIM-CMG takes nfin), parasitics kept, and every
// resistor under least_resistance raised to it. The kit's FAx1 holds
// 10-micro-ohm resistors, with which ngspice finds no operating point at
// A=0 B=0 CI=1 by any stepping method; the netlist that signoff simulates
// raises resistors under 0.05 ohm in the same way.
std::string prepare_for_ngspice(const SpiceLibrary& library, const std::string& name);

}  // namespace epoch
