// ---------------------------------------------------------------------------
// arcs.cpp  truth tables, arcs, side states and PMOS stress
// ---------------------------------------------------------------------------
#include "discover/arcs.h"

#include <sstream>

#include "base/error.h"
#include "discover/minimise.h"
#include "discover/switch_level.h"

namespace epoch {

std::string sense_name(Sense sense) {
    switch (sense) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
    case Sense::non_unate: return "non_unate";
    }
    return "";
}

Sense sense_from_name(const std::string& name) {
    if (name == "positive_unate") return Sense::positive_unate;
    if (name == "negative_unate") return Sense::negative_unate;
    if (name == "non_unate") return Sense::non_unate;
    throw Error("unknown timing sense " + name);
}

const Arc& Discovery::arc(const std::string& related, const std::string& output) const {
    for (const Arc& candidate : arcs)
        if (candidate.related == related && candidate.output == output) return candidate;
    throw Error(cell + " has no arc from " + related + " to " + output);
}

bool output_level(const Discovery& found, int output, std::uint32_t vector) { return found.truth.at(output).at(vector); }

Discovery discover(const Cell& cell) {
    Discovery found;
    found.cell = cell.name;
    found.inputs = cell.inputs;
    found.outputs = cell.outputs;
    const int n = static_cast<int>(cell.inputs.size());
    if (n > 12) throw Error(cell.name + ": too many inputs for exhaustive discovery");
    const std::uint32_t rows = std::uint32_t{1} << n;

    found.truth.assign(cell.outputs.size(), std::vector<bool>(rows, false));
    std::vector<std::vector<Level>> levels;
    for (std::uint32_t v = 0; v < rows; ++v) {
        levels.push_back(evaluate(cell, v));
        for (size_t o = 0; o < cell.outputs.size(); ++o) {
            Level level = levels.back()[cell.net_of(cell.outputs[o])];
            if (level == Level::x)
                throw Error(cell.name + ": output " + cell.outputs[o] + " is not driven to a rail for " + vector_label(found, v));
            found.truth[o][v] = level == Level::one;
        }
    }

    for (size_t o = 0; o < cell.outputs.size(); ++o)
        found.functions.push_back(sum_of_products(minimise(found.truth[o], n), cell.inputs));

    // arcs and their sensitising side states
    for (size_t o = 0; o < cell.outputs.size(); ++o) {
        for (int i = 0; i < n; ++i) {
            Arc arc;
            arc.related = cell.inputs[i];
            arc.output = cell.outputs[o];
            arc.related_index = i;
            arc.output_index = static_cast<int>(o);
            bool rises = false, falls = false;
            for (std::uint32_t v = 0; v < rows; ++v) {
                if (v >> i & 1u) continue;
                bool low = found.truth[o][v], high = found.truth[o][v | (1u << i)];
                if (low == high) continue;
                ArcState state{v, high ? Sense::positive_unate : Sense::negative_unate};
                (high ? rises : falls) = true;
                arc.states.push_back(state);
            }
            if (arc.states.empty()) continue;
            arc.sense = rises && falls ? Sense::non_unate : rises ? Sense::positive_unate : Sense::negative_unate;
            found.arcs.push_back(arc);
        }
    }

    // PMOS gate-low states
    for (const Device& device : cell.devices) {
        if (device.channel != Channel::p) continue;
        PmosStress stress{device.path, cell.nets[device.gate], {}};
        for (std::uint32_t v = 0; v < rows; ++v) {
            Level gate = levels[v][device.gate];
            if (gate == Level::x)
                throw Error(cell.name + ": the gate of " + device.path + " is not driven to a rail for " + vector_label(found, v));
            if (gate == Level::zero) stress.gate_low.push_back(v);
        }
        found.pmos.push_back(stress);
    }
    return found;
}

std::string when_text(const Discovery& found, const Arc& arc, const ArcState& state) {
    std::string text;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (static_cast<int>(k) == arc.related_index) continue;
        if (!text.empty()) text += " & ";
        text += (state.side >> k & 1u ? "" : "!") + found.inputs[k];
    }
    return text;
}

std::string sdf_cond_text(const Discovery& found, const Arc& arc, const ArcState& state) {
    std::string text;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (static_cast<int>(k) == arc.related_index) continue;
        if (!text.empty()) text += " && ";
        text += found.inputs[k] + (state.side >> k & 1u ? " == 1'b1" : " == 1'b0");
    }
    return text;
}

std::string side_label(const Discovery& found, int input, std::uint32_t side) {
    std::string text;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (static_cast<int>(k) == input) continue;
        if (!text.empty()) text += " ";
        text += found.inputs[k] + "=" + (side >> k & 1u ? "1" : "0");
    }
    return text.empty() ? "-" : text;
}

std::string state_label(const Discovery& found, const Arc& arc, const ArcState& state) {
    return side_label(found, arc.related_index, state.side);
}

std::string vector_label(const Discovery& found, std::uint32_t vector) {
    std::string text;
    for (size_t k = 0; k < found.inputs.size(); ++k) {
        if (!text.empty()) text += " ";
        text += found.inputs[k] + "=" + (vector >> k & 1u ? "1" : "0");
    }
    return text;
}

std::string describe(const Discovery& found) {
    std::ostringstream out;
    out << "cell " << found.cell << "\n";
    out << "  inputs  ";
    for (const std::string& name : found.inputs) out << ' ' << name;
    out << "\n  outputs ";
    for (const std::string& name : found.outputs) out << ' ' << name;
    out << "\n\n  truth table\n    ";
    for (const std::string& name : found.inputs) out << name << ' ';
    out << "|";
    for (const std::string& name : found.outputs) out << ' ' << name;
    out << "\n";
    for (std::uint32_t v = 0; v < found.truth.front().size(); ++v) {
        out << "    ";
        for (size_t k = 0; k < found.inputs.size(); ++k)
            out << (v >> k & 1u) << std::string(found.inputs[k].size(), ' ');
        out << "|";
        for (size_t o = 0; o < found.outputs.size(); ++o)
            out << ' ' << found.truth[o][v] << std::string(found.outputs[o].size() - 1, ' ');
        out << "\n";
    }
    out << "\n  functions\n";
    for (size_t o = 0; o < found.outputs.size(); ++o) out << "    " << found.outputs[o] << " = " << found.functions[o] << "\n";
    out << "\n  arcs (" << found.arcs.size() << ")\n";
    for (const Arc& arc : found.arcs) {
        out << "    " << arc.related << " -> " << arc.output << "  " << sense_name(arc.sense) << ", " << arc.states.size()
            << (arc.states.size() == 1 ? " state" : " states") << "\n";
        for (const ArcState& state : arc.states) {
            std::string when = when_text(found, arc, state);
            out << "      " << state_label(found, arc, state) << "  " << sense_name(state.sense);
            if (arc.states.size() > 1) out << "  when \"" << when << "\"";
            out << "\n";
        }
    }
    out << "\n  PMOS gate-low states\n";
    for (const PmosStress& stress : found.pmos) {
        out << "    " << stress.device << " (gate " << stress.gate_net << "): " << stress.gate_low.size() << " of "
            << found.truth.front().size() << "\n";
        for (std::uint32_t v : stress.gate_low) out << "      " << vector_label(found, v) << "\n";
    }
    return out.str();
}

nlohmann::json to_json(const Discovery& found) {
    nlohmann::json json;
    json["cell"] = found.cell;
    json["inputs"] = found.inputs;
    json["outputs"] = found.outputs;
    json["functions"] = found.functions;
    for (const auto& table : found.truth) {
        std::string bits;
        for (bool bit : table) bits += bit ? '1' : '0';
        json["truth"].push_back(bits);
    }
    json["arcs"] = nlohmann::json::array();
    for (const Arc& arc : found.arcs) {
        nlohmann::json entry{{"related", arc.related}, {"output", arc.output}, {"sense", sense_name(arc.sense)}};
        entry["states"] = nlohmann::json::array();
        for (const ArcState& state : arc.states) entry["states"].push_back({{"side", state.side}, {"sense", sense_name(state.sense)}});
        json["arcs"].push_back(entry);
    }
    json["pmos"] = nlohmann::json::array();
    for (const PmosStress& stress : found.pmos)
        json["pmos"].push_back({{"device", stress.device}, {"gate_net", stress.gate_net}, {"gate_low", stress.gate_low}});
    return json;
}

Discovery discovery_from_json(const nlohmann::json& json) {
    Discovery found;
    try {
        found.cell = json.at("cell").get<std::string>();
        found.inputs = json.at("inputs").get<std::vector<std::string>>();
        found.outputs = json.at("outputs").get<std::vector<std::string>>();
        found.functions = json.at("functions").get<std::vector<std::string>>();
        for (const auto& bits : json.at("truth")) {
            std::vector<bool> table;
            for (char c : bits.get<std::string>()) table.push_back(c == '1');
            found.truth.push_back(table);
        }
        for (const auto& entry : json.at("arcs")) {
            Arc arc;
            arc.related = entry.at("related").get<std::string>();
            arc.output = entry.at("output").get<std::string>();
            arc.sense = sense_from_name(entry.at("sense").get<std::string>());
            for (size_t k = 0; k < found.inputs.size(); ++k)
                if (found.inputs[k] == arc.related) arc.related_index = static_cast<int>(k);
            for (size_t k = 0; k < found.outputs.size(); ++k)
                if (found.outputs[k] == arc.output) arc.output_index = static_cast<int>(k);
            for (const auto& state : entry.at("states"))
                arc.states.push_back(ArcState{state.at("side").get<std::uint32_t>(), sense_from_name(state.at("sense").get<std::string>())});
            found.arcs.push_back(arc);
        }
        for (const auto& entry : json.at("pmos"))
            found.pmos.push_back(PmosStress{entry.at("device").get<std::string>(), entry.at("gate_net").get<std::string>(),
                                            entry.at("gate_low").get<std::vector<std::uint32_t>>()});
    } catch (const nlohmann::json::exception& error) {
        throw Error(std::string("discovery file is garbled: ") + error.what());
    }
    return found;
}

}  // namespace epoch
