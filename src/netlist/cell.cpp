// ---------------------------------------------------------------------------
// cell.cpp  flattened switch-level cell and ngspice preparation
// ---------------------------------------------------------------------------
#include "netlist/cell.h"

#include <algorithm>
#include <functional>
#include <numeric>
#include <sstream>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

class UnionFind {
public:
    int add() {
        parent_.push_back(static_cast<int>(parent_.size()));
        return parent_.back();
    }
    int find(int node) {
        while (parent_[node] != node) node = parent_[node] = parent_[parent_[node]];
        return node;
    }
    void join(int a, int b) {
        a = find(a);
        b = find(b);
        if (a != b) parent_[std::max(a, b)] = std::min(a, b);
    }

private:
    std::vector<int> parent_;
};

bool is_supply(const std::string& port, const char* name) { return lower(port) == name; }

}  // namespace

int Cell::net_of(const std::string& port) const {
    auto found = port_net.find(port);
    if (found == port_net.end()) throw Error(name + ": no port " + port);
    return found->second;
}

Cell flatten(const SpiceLibrary& library, const std::string& name) {
    library.closure(name);  // a missing subcircuit fails here, with its line
    const Subckt& top = library.subckt(name);

    UnionFind merge;
    std::map<std::string, int> node_id;
    std::vector<std::string> node_name;
    auto node = [&](const std::string& full) {
        auto found = node_id.find(full);
        if (found != node_id.end()) return found->second;
        int id = merge.add();
        node_id.emplace(full, id);
        node_name.push_back(full);
        return id;
    };

    struct Raw {
        Device device;
        int nodes[4];
    };
    std::vector<Raw> raw;
    std::vector<std::pair<int, int>> touched;  // node, line: every node an element names

    std::function<void(const Subckt&, const std::string&, const std::map<std::string, int>&, int)> expand =
        [&](const Subckt& part, const std::string& prefix, const std::map<std::string, int>& bound, int depth) {
            if (depth > 20) throw Error(library.where(part.line) + ": " + part.name + " nests too deep");
            auto local = [&](const std::string& n) {
                auto found = bound.find(n);
                if (found != bound.end()) return found->second;
                return node(prefix + n);
            };
            for (const Element& element : part.elements) {
                std::vector<int> ids;
                for (const std::string& n : element.nodes) ids.push_back(local(n));
                for (int id : ids) touched.emplace_back(id, element.line);
                switch (element.kind) {
                case 'r':
                    merge.join(ids[0], ids[1]);
                    break;
                case 'c':
                    break;
                case 'm': {
                    Raw entry;
                    entry.device.path = prefix + element.name;
                    entry.device.model = element.model;
                    entry.device.line = element.line;
                    if (starts_with(element.model, "nmos_")) entry.device.channel = Channel::n;
                    else if (starts_with(element.model, "pmos_")) entry.device.channel = Channel::p;
                    else
                        throw Error(library.where(element.line) + ": " + name + ": unknown model " + element.model +
                                    " (expected nmos_* or pmos_*)");
                    for (auto& [key, value] : element.params) {
                        if (key == "nfin") entry.device.fins = std::atoi(value.c_str());
                    }
                    std::copy(ids.begin(), ids.end(), entry.nodes);
                    raw.push_back(entry);
                    break;
                }
                case 'x': {
                    const Subckt& inner = library.subckt(element.model);
                    if (inner.ports.size() != element.nodes.size())
                        throw Error(library.where(element.line) + ": " + name + ": " + element.name + " gives " +
                                    std::to_string(element.nodes.size()) + " nodes to the " + std::to_string(inner.ports.size()) +
                                    " ports of " + inner.name);
                    std::map<std::string, int> inner_bound;
                    for (size_t k = 0; k < inner.ports.size(); ++k) inner_bound[lower(inner.ports[k])] = ids[k];
                    expand(inner, prefix + lower(element.name) + "/", inner_bound, depth + 1);
                    break;
                }
                }
            }
        };

    std::map<std::string, int> top_bound;
    for (const std::string& port : top.ports) top_bound[lower(port)] = node(lower(port));
    expand(top, "", top_bound, 0);

    // merged nets, numbered in order of their representative
    Cell cell;
    cell.name = top.name;
    cell.source = library.source();
    cell.ports = top.ports;
    std::map<int, int> net_of_root;
    auto net = [&](int id) {
        int root = merge.find(id);
        auto found = net_of_root.find(root);
        if (found != net_of_root.end()) return found->second;
        int index = static_cast<int>(cell.nets.size());
        net_of_root.emplace(root, index);
        cell.nets.push_back(node_name[root]);
        return index;
    };
    for (const std::string& port : top.ports) cell.port_net[port] = net(node_id.at(lower(port)));
    for (Raw& entry : raw) {
        entry.device.drain = net(entry.nodes[0]);
        entry.device.gate = net(entry.nodes[1]);
        entry.device.source = net(entry.nodes[2]);
        entry.device.bulk = net(entry.nodes[3]);
        cell.devices.push_back(entry.device);
    }

    // every net must reach a device; number them all before counting
    for (auto& [id, line] : touched) net(id);
    std::vector<int> devices_on(cell.nets.size(), 0);
    for (const Device& device : cell.devices) {
        for (int n : {device.drain, device.gate, device.source, device.bulk}) ++devices_on[n];
    }
    for (auto& [id, line] : touched) {
        int n = net(id);
        if (!devices_on[n])
            throw Error(library.where(line) + ": " + name + ": net " + cell.nets[n] + " reaches no device");
    }

    // supplies, inputs and outputs
    for (const std::string& port : top.ports) {
        if (is_supply(port, "vdd")) cell.vdd_port = port;
        if (is_supply(port, "vss")) cell.vss_port = port;
    }
    if (cell.vdd_port.empty() || cell.vss_port.empty())
        throw Error(library.where(top.line) + ": " + name + ": the ports hold no VDD and VSS");
    cell.vdd = cell.port_net[cell.vdd_port];
    cell.vss = cell.port_net[cell.vss_port];
    for (const std::string& port : top.ports) {
        if (port == cell.vdd_port || port == cell.vss_port) continue;
        int n = cell.port_net[port];
        bool gate = false, channel = false;
        for (const Device& device : cell.devices) {
            if (device.gate == n) gate = true;
            if (device.drain == n || device.source == n) channel = true;
        }
        if (channel) cell.outputs.push_back(port);
        else if (gate) cell.inputs.push_back(port);
        else throw Error(library.where(top.line) + ": " + name + ": port " + port + " is neither input nor output");
    }
    std::sort(cell.inputs.begin(), cell.inputs.end());
    std::sort(cell.outputs.begin(), cell.outputs.end());
    if (cell.outputs.empty()) throw Error(library.where(top.line) + ": " + name + ": no output port");
    return cell;
}

std::string prepare_for_ngspice(const SpiceLibrary& library, const std::string& name) {
    std::ostringstream out;
    for (const std::string& key : library.closure(name)) {
        const Subckt& part = library.subckt(key);
        out << ".subckt " << part.name;
        for (const std::string& port : part.ports) out << ' ' << port;
        out << '\n';
        for (const Element& element : part.elements) {
            std::string element_name = element.name;
            if (element.kind == 'm' && std::tolower(static_cast<unsigned char>(element_name[0])) != 'n')
                element_name = "N" + element_name;
            out << element_name;
            for (const std::string& n : element.nodes) out << ' ' << n;
            if (element.kind == 'm' || element.kind == 'x') out << ' ' << element.model;
            if (element.kind == 'r') {
                double ohms = 0;
                if (!parse_spice_number(element.value, ohms) || ohms <= 0)
                    throw Error(part.name + ": resistor " + element.name + " has no usable value ('" + element.value + "')");
                out << ' ' << (ohms < least_resistance ? general(least_resistance, 6) : element.value);
            }
            if (element.kind == 'c') out << ' ' << element.value;
            for (auto& [key_name, value] : element.params) {
                if (element.kind == 'm' && key_name == "w") continue;
                out << ' ' << key_name << '=' << value;
            }
            out << '\n';
        }
        out << ".ends " << part.name << '\n';
    }
    return out.str();
}

}  // namespace epoch
