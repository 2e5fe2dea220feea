// ---------------------------------------------------------------------------
// aged_netlist.h  gate-series sources, DELVTRAND route and pairing
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace epoch {

// a device line of the cell's own subcircuit in a prepared netlist:
// N<name> drain gate source bulk model ...
struct DeviceLine {
    std::string name;                 // M4
    std::string model;                // pmos_rvt
    std::vector<std::string> nodes;   // drain, gate, source, bulk
};

std::vector<DeviceLine> top_devices(const std::string& netlist, const std::string& cell);

// Each PMOS N<name> d g s b becomes N<name> d g_age_<name> s b with
// VAGE_<name> g_age_<name> g DC <shift>: the internal gate sits the shift
// above the driven one, which weakens the PMOS as a raised threshold does.
// A PMOS without a shift, or a shift naming no PMOS, is an error.
std::string aged_netlist(const std::string& netlist, const std::string& cell, const std::map<std::string, double>& shifts);

// The second route: delvtrand=-shift on every device whose model name
// begins with pmos, chosen here and not by the writer above.
std::string delvtrand_netlist(const std::string& netlist, const std::string& cell, const std::map<std::string, double>& shifts);

// a VAGE_<name> source of a written aged netlist
struct AgeSource {
    std::string device;     // M4
    std::string plus, minus;
    double volts = 0;
};

// every VAGE_ line of the cell's subcircuit; a garbled one is an error
std::vector<AgeSource> age_sources(const std::string& netlist, const std::string& cell);

// PMOS gate-low states read off the netlist device by device
struct GateLowDevice {
    std::string device, gate;
    std::vector<std::uint32_t> low;   // bit k is inputs[k]
};

struct GateLowCell {
    std::vector<std::string> inputs;
    std::vector<GateLowDevice> pmos;
};

// a garbled row, a repeated device or state, or an unknown key fails with
// its cell and device named
std::map<std::string, GateLowCell> read_gate_low_table(const std::string& text, const std::string& source);

// one cell's rows against its devices in a netlist: a PMOS with no row, a
// row for a device that the netlist lacks and a row for an NMOS all fail
void check_gate_low_rows(const std::string& source, const std::string& cell, const GateLowCell& entry, const std::vector<DeviceLine>& devices);

struct PairingRow {
    std::string device;
    double expected = 0, found = 0;   // volts
    double error = 0;                 // relative
    std::string problem;              // empty where the source pairs
};

struct PairingReport {
    std::string cell;
    std::vector<PairingRow> rows;
    bool pass() const;
};

// every expected device holds one source of its shift within bound,
// wired into its own gate, and no other source stands in the cell
PairingReport check_pairing(const std::string& cell, const std::string& netlist, const std::map<std::string, double>& expected,
                            double bound = 1e-3);

std::string format_pairing(const PairingReport& report);

}  // namespace epoch
