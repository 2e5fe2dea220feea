// ---------------------------------------------------------------------------
// arcs.h  truth tables, arcs, side states and PMOS stress
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "netlist/cell.h"

namespace epoch {

enum class Sense { positive_unate, negative_unate, non_unate };

std::string sense_name(Sense sense);
Sense sense_from_name(const std::string& name);

struct ArcState {
    std::uint32_t side = 0;  // an input vector whose related bit is 0
    Sense sense = Sense::negative_unate;
};

struct Arc {
    std::string related;
    std::string output;
    int related_index = 0;
    int output_index = 0;
    Sense sense = Sense::negative_unate;
    std::vector<ArcState> states;
};

struct PmosStress {
    std::string device;
    std::string gate_net;
    std::vector<std::uint32_t> gate_low;  // input vectors that hold the gate at 0
};

struct Discovery {
    std::string cell;
    std::vector<std::string> inputs;   // bit k of a vector is inputs[k]
    std::vector<std::string> outputs;
    std::vector<std::vector<bool>> truth;  // per output, 2^n rows
    std::vector<std::string> functions;    // per output
    std::vector<Arc> arcs;
    std::vector<PmosStress> pmos;

    const Arc& arc(const std::string& related, const std::string& output) const;
};

Discovery discover(const Cell& cell);

// side inputs of a state: "B & !C", "B == 1'b1 && C == 1'b0", "B=1 C=0"
std::string when_text(const Discovery& found, const Arc& arc, const ArcState& state);
std::string sdf_cond_text(const Discovery& found, const Arc& arc, const ArcState& state);
std::string state_label(const Discovery& found, const Arc& arc, const ArcState& state);
std::string side_label(const Discovery& found, int input, std::uint32_t side);
std::string vector_label(const Discovery& found, std::uint32_t vector);

// the output level in a vector (truth table lookup)
bool output_level(const Discovery& found, int output, std::uint32_t vector);

std::string describe(const Discovery& found);

nlohmann::json to_json(const Discovery& found);
Discovery discovery_from_json(const nlohmann::json& json);

}  // namespace epoch
