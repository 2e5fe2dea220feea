// ---------------------------------------------------------------------------
// aged_netlist.cpp  gate-series sources, DELVTRAND route and pairing
// ---------------------------------------------------------------------------
#include "ageing/aged_netlist.h"

#include <cmath>
#include <set>
#include <sstream>

#include <toml++/toml.hpp>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

// first and one-past-last line of the cell's own subcircuit
std::pair<size_t, size_t> subcircuit_lines(const std::vector<std::string>& lines, const std::string& cell, const std::string& what) {
    size_t first = lines.size();
    for (size_t k = 0; k < lines.size(); ++k) {
        std::vector<std::string> words = split_words(lines[k]);
        if (first == lines.size()) {
            if (words.size() >= 2 && lower(words[0]) == ".subckt" && lower(words[1]) == lower(cell)) first = k + 1;
        } else if (!words.empty() && lower(words[0]) == ".ends") {
            return {first, k};
        }
    }
    throw Error(what + ": no complete subcircuit " + cell);
}

bool device_line(const std::vector<std::string>& words) {
    return !words.empty() && (words[0][0] == 'N' || words[0][0] == 'n') && words.size() >= 6;
}

std::string join(const std::vector<std::string>& parts, const std::string& separator) {
    std::string out;
    for (size_t k = 0; k < parts.size(); ++k) out += (k ? separator : "") + parts[k];
    return out;
}

bool is_pmos(const std::string& model) { return starts_with(lower(model), "pmos"); }

}  // namespace

std::vector<DeviceLine> top_devices(const std::string& netlist, const std::string& cell) {
    std::vector<std::string> lines = split(netlist, '\n');
    auto [first, last] = subcircuit_lines(lines, cell, "netlist");
    std::vector<DeviceLine> out;
    for (size_t k = first; k < last; ++k) {
        std::vector<std::string> words = split_words(lines[k]);
        if (!device_line(words)) continue;
        out.push_back(DeviceLine{words[0].substr(1), words[5], {words[1], words[2], words[3], words[4]}});
    }
    return out;
}

std::string aged_netlist(const std::string& netlist, const std::string& cell, const std::map<std::string, double>& shifts) {
    std::vector<std::string> lines = split(netlist, '\n');
    auto [first, last] = subcircuit_lines(lines, cell, "netlist");

    std::set<std::string> used;
    std::ostringstream out;
    for (size_t k = 0; k < lines.size(); ++k) {
        std::vector<std::string> words = split_words(lines[k]);
        if (k < first || k >= last || !device_line(words) || !is_pmos(words[5])) {
            out << lines[k] << (k + 1 < lines.size() ? "\n" : "");
            continue;
        }
        std::string name = words[0].substr(1);
        auto shift = shifts.find(name);
        if (shift == shifts.end()) throw Error(cell + ": PMOS " + name + " has no threshold shift");
        used.insert(name);

        std::string gate = words[2];
        words[2] = "g_age_" + name;
        out << join(words, " ") << "\n";
        out << "VAGE_" << name << " g_age_" << name << " " << gate << " DC " << general(shift->second, 9) << "\n";
    }
    for (const auto& [name, value] : shifts)
        if (!used.count(name)) throw Error(cell + ": a threshold shift names " + name + ", which is no PMOS of the cell");
    return out.str();
}

std::string delvtrand_netlist(const std::string& netlist, const std::string& cell, const std::map<std::string, double>& shifts) {
    std::vector<std::string> lines = split(netlist, '\n');
    auto [first, last] = subcircuit_lines(lines, cell, "netlist");
    std::set<std::string> used;
    for (size_t k = first; k < last; ++k) {
        std::vector<std::string> words = split_words(lines[k]);
        if (words.size() < 6 || lower(words[0].substr(0, 1)) != "n" || lower(words[5]).rfind("pmos", 0) != 0) continue;
        std::string name = words[0].substr(1);
        auto shift = shifts.find(name);
        if (shift == shifts.end()) throw Error(cell + ": PMOS " + name + " has no threshold shift for the second route");
        used.insert(name);
        lines[k] += " delvtrand=" + general(-shift->second, 9);
    }
    if (used.size() != shifts.size()) throw Error(cell + ": a threshold shift names a device that is no PMOS of the cell");
    return join(lines, "\n");
}

std::vector<AgeSource> age_sources(const std::string& netlist, const std::string& cell) {
    std::vector<std::string> lines = split(netlist, '\n');
    auto [first, last] = subcircuit_lines(lines, cell, "aged netlist");
    std::vector<AgeSource> out;
    for (size_t k = first; k < last; ++k) {
        std::vector<std::string> words = split_words(lines[k]);
        if (words.empty() || !starts_with(lower(words[0]), "vage_")) continue;
        AgeSource source;
        source.device = words[0].substr(5);
        double value = 0;
        if (words.size() != 5 || lower(words[3]) != "dc" || !parse_number(words[4], value) || source.device.empty())
            throw Error(cell + ": garbled source line: " + lines[k]);
        source.plus = words[1];
        source.minus = words[2];
        source.volts = value;
        out.push_back(source);
    }
    return out;
}

std::map<std::string, GateLowCell> read_gate_low_table(const std::string& text, const std::string& source) {
    toml::table root;
    try {
        root = toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        throw Error(source + ": " + std::string(error.description()));
    }
    std::map<std::string, GateLowCell> out;
    for (auto&& [key, value] : root) {
        std::string cell(key.str());
        const toml::table* table = value.as_table();
        const toml::array* inputs = table ? (*table)["inputs"].as_array() : nullptr;
        const toml::array* pmos = table ? (*table)["pmos"].as_array() : nullptr;
        if (!inputs || !pmos || pmos->empty()) throw Error(source + ": " + cell + " needs inputs and at least one [[pmos]]");
        for (auto&& [field, unused] : *table)
            if (field.str() != "inputs" && field.str() != "pmos") throw Error(source + ": " + cell + ": unknown key " + std::string(field.str()));

        GateLowCell entry;
        for (const auto& input : *inputs) {
            auto name = input.value<std::string>();
            if (!name || name->empty() || split_words(*name).size() != 1) throw Error(source + ": " + cell + " inputs must be pin names");
            for (const std::string& earlier : entry.inputs)
                if (earlier == *name) throw Error(source + ": " + cell + " input " + *name + " given twice");
            entry.inputs.push_back(*name);
        }
        if (entry.inputs.empty() || entry.inputs.size() > 16) throw Error(source + ": " + cell + " needs 1 to 16 inputs");

        // rows
        for (size_t index = 0; index < pmos->size(); ++index) {
            const toml::table* device = (*pmos)[index].as_table();
            auto name = device ? (*device)["device"].value<std::string>() : std::nullopt;
            std::string row = source + ": " + cell + " " + (name ? *name : "row " + std::to_string(index + 1));
            auto gate = device ? (*device)["gate"].value<std::string>() : std::nullopt;
            const toml::array* low = device ? (*device)["low"].as_array() : nullptr;
            if (!name || name->empty() || !gate || !low) throw Error(row + ": [[pmos]] needs device, gate and low");
            for (auto&& [field, unused] : *device)
                if (field.str() != "device" && field.str() != "gate" && field.str() != "low")
                    throw Error(row + ": unknown key " + std::string(field.str()));
            for (const GateLowDevice& earlier : entry.pmos)
                if (earlier.device == *name) throw Error(row + ": a second row for one device");

            GateLowDevice parsed{*name, *gate, {}};
            for (const auto& state : *low) {
                auto text_state = state.value<std::string>();
                std::vector<std::string> pins = text_state ? split_words(*text_state) : std::vector<std::string>{};
                if (pins.size() != entry.inputs.size()) throw Error(row + ": a state must give every input");
                std::uint32_t vector = 0;
                for (size_t k = 0; k < pins.size(); ++k) {
                    std::string expect = entry.inputs[k] + "=";
                    std::string level = pins[k].substr(std::min(expect.size(), pins[k].size()));
                    if (!starts_with(pins[k], expect) || (level != "0" && level != "1")) throw Error(row + ": garbled state " + *text_state);
                    if (level == "1") vector |= std::uint32_t{1} << k;
                }
                for (std::uint32_t earlier : parsed.low)
                    if (earlier == vector) throw Error(row + ": state " + *text_state + " given twice");
                parsed.low.push_back(vector);
            }
            entry.pmos.push_back(parsed);
        }
        out[cell] = entry;
    }
    if (out.empty()) throw Error(source + ": no cell");
    return out;
}

void check_gate_low_rows(const std::string& source, const std::string& cell, const GateLowCell& entry, const std::vector<DeviceLine>& devices) {
    std::map<std::string, std::string> models;
    for (const DeviceLine& device : devices) models[device.name] = device.model;
    std::set<std::string> rows;
    std::vector<std::string> problems;
    for (const GateLowDevice& row : entry.pmos) {
        rows.insert(row.device);
        auto found = models.find(row.device);
        if (found == models.end())
            problems.push_back(cell + " " + row.device + ": a row for a device that the netlist lacks");
        else if (!is_pmos(found->second))
            problems.push_back(cell + " " + row.device + ": a row for a device of model " + found->second + ", which is no PMOS");
    }
    for (const DeviceLine& device : devices)
        if (is_pmos(device.model) && !rows.count(device.name)) problems.push_back(cell + " " + device.name + ": a PMOS of the netlist with no row");
    if (!problems.empty()) throw Error(source + ": " + join(problems, "; "));
}

bool PairingReport::pass() const {
    if (rows.empty()) return false;
    for (const PairingRow& row : rows)
        if (!row.problem.empty()) return false;
    return true;
}

PairingReport check_pairing(const std::string& cell, const std::string& netlist, const std::map<std::string, double>& expected, double bound) {
    PairingReport report;
    report.cell = cell;
    std::map<std::string, DeviceLine> devices;
    for (const DeviceLine& device : top_devices(netlist, cell)) devices[device.name] = device;
    std::map<std::string, std::vector<AgeSource>> sources;
    for (const AgeSource& source : age_sources(netlist, cell)) sources[source.device].push_back(source);

    for (const auto& [device, shift] : expected) {
        PairingRow row;
        row.device = device;
        row.expected = shift;
        auto found = sources.find(device);
        if (found == sources.end()) {
            row.problem = "no VAGE_" + device + " source";
        } else if (found->second.size() > 1) {
            row.problem = "VAGE_" + device + " given more than once";
        } else {
            const AgeSource& source = found->second.front();
            row.found = source.volts;
            row.error = shift != 0 ? std::abs(source.volts - shift) / std::abs(shift) : std::abs(source.volts) > 0 ? 1.0 : 0.0;
            auto wired = devices.find(device);
            if (wired == devices.end()) {
                row.problem = "no device " + device;
            } else if (lower(wired->second.nodes[1]) != lower(source.plus) || lower(source.plus) != "g_age_" + lower(device)) {
                row.problem = "VAGE_" + device + " does not drive the gate of " + device;
            } else if (row.error > bound) {
                row.problem = "off by " + fixed(100 * row.error, 3) + "%";
            }
        }
        report.rows.push_back(row);
    }
    for (const auto& [device, list] : sources) {
        if (expected.count(device)) continue;
        PairingRow row;
        row.device = device;
        row.found = list.front().volts;
        row.problem = "VAGE_" + device + " stands on a device with no expected shift";
        report.rows.push_back(row);
    }
    return report;
}

std::string format_pairing(const PairingReport& report) {
    std::ostringstream out;
    out << report.cell << ": " << (report.pass() ? "PASS" : "FAIL") << "\n";
    for (const PairingRow& row : report.rows) {
        out << "  " << padded(row.device, 6) << " expected " << fixed(1e3 * row.expected, 4) << " mV  found " << fixed(1e3 * row.found, 4)
            << " mV  " << (row.problem.empty() ? "pairs (" + fixed(100 * row.error, 4) + "%)" : row.problem) << "\n";
    }
    return out.str();
}

}  // namespace epoch
