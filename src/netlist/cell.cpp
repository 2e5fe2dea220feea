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

bool same_port(const std::string& port, const std::string& name) { return lower(port) == lower(name); }

bool matches(const std::string& pattern, const std::string& model) {
    std::string wanted = lower(pattern);
    if (!wanted.empty() && wanted.back() == '*') return starts_with(model, wanted.substr(0, wanted.size() - 1));
    return model == wanted;
}

std::string expected_models(const NetlistRules& rules) {
    std::string text;
    for (const std::vector<std::string>* names : {&rules.nmos, &rules.pmos})
        for (const std::string& name : *names) text += (text.empty() ? "" : " or ") + name;
    return text;
}

// w and l of an X device in the kit's unit; a missing or garbled one fails,
// because the model wrapper would take its own default without a word
std::pair<double, double> device_size(const Element& element, const std::string& where) {
    double size[2] = {0, 0};
    bool found[2] = {false, false};
    for (auto& [key, value] : element.params) {
        int k = key == "w" ? 0 : key == "l" ? 1 : -1;
        if (k < 0) continue;
        if (!parse_spice_number(value, size[k]) || !(size[k] > 0))
            throw Error(where + ": " + element.name + ": " + key + "=" + value + " is not a size above 0");
        found[k] = true;
    }
    for (int k : {0, 1})
        if (!found[k]) throw Error(where + ": " + element.name + ": no " + (k ? "l" : "w") + " on the device " + element.model);
    return {size[0], size[1]};
}

}  // namespace

std::optional<Channel> NetlistRules::channel(const std::string& model) const {
    std::string name = lower(model);
    for (const std::string& pattern : nmos)
        if (matches(pattern, name)) return Channel::n;
    for (const std::string& pattern : pmos)
        if (matches(pattern, name)) return Channel::p;
    return std::nullopt;
}

int Cell::net_of(const std::string& port) const {
    auto found = port_net.find(port);
    if (found == port_net.end()) throw Error(name + ": no port " + port);
    return found->second;
}

Cell flatten(const SpiceLibrary& library, const std::string& name, const NetlistRules& rules) {
    auto is_device = [&](const std::string& model) { return rules.is_device(model); };
    library.closure(name, is_device);  // a missing subcircuit fails here, with its line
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
                    std::optional<Channel> channel = rules.channel(element.model);
                    if (!channel)
                        throw Error(library.where(element.line) + ": " + name + ": unknown model " + element.model + " (expected " +
                                    expected_models(rules) + ")");
                    entry.device.channel = *channel;
                    for (auto& [key, value] : element.params) {
                        if (key == "nfin") entry.device.fins = std::atoi(value.c_str());
                    }
                    std::copy(ids.begin(), ids.end(), entry.nodes);
                    raw.push_back(entry);
                    break;
                }
                case 'x': {
                    if (std::optional<Channel> channel = rules.channel(element.model)) {
                        std::string where = library.where(element.line) + ": " + name;
                        if (ids.size() != 4)
                            throw Error(where + ": " + element.name + " gives " + std::to_string(ids.size()) + " nodes to the device " +
                                        element.model + ", which takes drain, gate, source and bulk");
                        if (!(rules.device_scale > 0))
                            throw Error(where + ": " + element.name + ": the kit gives no device_scale for the w and l of " + element.model);
                        auto [width, length] = device_size(element, where);
                        Raw entry;
                        entry.device.path = prefix + element.name;
                        entry.device.model = element.model;
                        entry.device.line = element.line;
                        entry.device.channel = *channel;
                        entry.device.width = width * rules.device_scale;
                        entry.device.length = length * rules.device_scale;
                        std::copy(ids.begin(), ids.end(), entry.nodes);
                        raw.push_back(entry);
                        break;
                    }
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

    // supplies, bulks, inputs and outputs
    std::string header = library.where(top.line) + ": " + name;
    for (const std::string& port : top.ports) {
        if (same_port(port, rules.power)) cell.vdd_port = port;
        if (same_port(port, rules.ground)) cell.vss_port = port;
    }
    if (cell.vdd_port.empty() || cell.vss_port.empty())
        throw Error(header + ": the ports hold no " + rules.power + " and " + rules.ground);
    cell.vdd = cell.port_net[cell.vdd_port];
    cell.vss = cell.port_net[cell.vss_port];
    for (const std::string& bulk : rules.bulks) {
        auto port = std::find_if(top.ports.begin(), top.ports.end(), [&](const std::string& each) { return same_port(each, bulk); });
        if (port == top.ports.end()) throw Error(header + ": the ports hold no bulk pin " + bulk);
        cell.bulk_ports.push_back(*port);
    }
    auto touches = [&](int n, bool& gate, bool& channel) {
        for (const Device& device : cell.devices) {
            if (device.gate == n) gate = true;
            if (device.drain == n || device.source == n) channel = true;
        }
    };
    for (const std::string& port : cell.bulk_ports) {
        bool gate = false, channel = false;
        touches(cell.port_net[port], gate, channel);
        if (gate || channel) throw Error(header + ": bulk pin " + port + " reaches a device " + (gate ? "gate" : "drain or source"));
    }
    for (const std::string& port : top.ports) {
        if (port == cell.vdd_port || port == cell.vss_port) continue;
        if (std::find(cell.bulk_ports.begin(), cell.bulk_ports.end(), port) != cell.bulk_ports.end()) continue;
        int n = cell.port_net[port];
        bool gate = false, channel = false;
        touches(n, gate, channel);
        if (channel) cell.outputs.push_back(port);
        else if (gate) cell.inputs.push_back(port);
        else throw Error(library.where(top.line) + ": " + name + ": port " + port + " is neither input nor output");
    }
    std::sort(cell.inputs.begin(), cell.inputs.end());
    std::sort(cell.outputs.begin(), cell.outputs.end());
    if (cell.outputs.empty()) throw Error(library.where(top.line) + ": " + name + ": no output port");
    return cell;
}

std::string prepare_for_ngspice(const SpiceLibrary& library, const std::string& name, const NetlistRules& rules) {
    std::ostringstream out;
    auto is_device = [&](const std::string& model) { return rules.is_device(model); };
    for (const std::string& key : library.closure(name, is_device)) {
        const Subckt& part = library.subckt(key);
        out << ".subckt " << part.name;
        for (const std::string& port : part.ports) out << ' ' << port;
        out << '\n';
        for (const Element& element : part.elements) {
            if (element.kind == 'x' && rules.is_device(element.model)) {
                auto [width, length] = device_size(element, library.where(element.line) + ": " + part.name);
                out << element.name;
                for (const std::string& n : element.nodes) out << ' ' << n;
                out << ' ' << element.model << " w=" << general(width, 9) << " l=" << general(length, 9);
                for (auto& [key_name, value] : element.params)
                    if (key_name != "w" && key_name != "l") out << ' ' << key_name << '=' << value;
                out << '\n';
                continue;
            }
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
