// ---------------------------------------------------------------------------
// test_discover.cpp  switch-level truth tables, arcs and PMOS stress
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "base/error.h"
#include "base/text.h"
#include "discover/arcs.h"
#include "discover/switch_level.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"

namespace {

using epoch::Arc;
using epoch::ArcState;
using epoch::Cell;
using epoch::Discovery;
using epoch::Level;
using epoch::Sense;

const std::string cases = std::string(EPOCH_SOURCE_DIR) + "/tests/cases/";
const std::vector<std::string> flavours = {"R", "L", "SL"};

// the kit netlists are large, so each flavour is read once per run
const epoch::SpiceLibrary& kit_library(const std::string& flavour) {
    static std::map<std::string, epoch::SpiceLibrary> libraries;
    auto found = libraries.find(flavour);
    if (found == libraries.end()) {
        std::string path = epoch::expand_environment("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_" + flavour + ".sp");
        found = libraries.emplace(flavour, epoch::SpiceLibrary::read(path)).first;
    }
    return found->second;
}

Cell kit_cell(const std::string& base, const std::string& flavour) {
    return epoch::flatten(kit_library(flavour), base + "_ASAP7_75t_" + flavour);
}

// the input that drives a net, or "" for an internal net
std::string input_on(const Cell& cell, const std::string& net) {
    for (const std::string& input : cell.inputs)
        if (cell.nets[cell.net_of(input)] == net) return input;
    return {};
}

}  // namespace

// --- kit inverter ---------------------------------------------------------

TEST(Discover, KitInverter) {
    for (const std::string& flavour : flavours) {
        SCOPED_TRACE(flavour);
        Cell cell = kit_cell("INVx8", flavour);
        Discovery found = epoch::discover(cell);

        EXPECT_EQ(found.cell, "INVx8_ASAP7_75t_" + flavour);
        EXPECT_EQ(found.inputs, std::vector<std::string>{"A"});
        EXPECT_EQ(found.outputs, std::vector<std::string>{"Y"});
        ASSERT_EQ(found.truth.size(), 1u);
        EXPECT_EQ(found.truth[0], (std::vector<bool>{true, false}));
        EXPECT_EQ(found.functions, std::vector<std::string>{"!A"});

        ASSERT_EQ(found.arcs.size(), 1u);
        const Arc& arc = found.arc("A", "Y");
        EXPECT_EQ(arc.sense, Sense::negative_unate);
        ASSERT_EQ(arc.states.size(), 1u);
        EXPECT_EQ(arc.states[0].side, 0u);
        EXPECT_EQ(arc.states[0].sense, Sense::negative_unate);

        ASSERT_EQ(found.pmos.size(), 8u);
        for (const epoch::PmosStress& stress : found.pmos) {
            EXPECT_EQ(input_on(cell, stress.gate_net), "A") << stress.device;
            EXPECT_EQ(stress.gate_low, std::vector<std::uint32_t>{0}) << stress.device;
        }
    }
}

// --- kit NAND4 ------------------------------------------------------------

TEST(Discover, KitNand4) {
    // side vector of each arc, bit k = inputs[k] (A B C D)
    const std::map<std::string, std::uint32_t> side_of = {
        {"A", 0b1110},
        {"B", 0b1101},
        {"C", 0b1011},
        {"D", 0b0111},
    };

    for (const std::string& flavour : flavours) {
        SCOPED_TRACE(flavour);
        Discovery found = epoch::discover(kit_cell("NAND4xp25", flavour));

        ASSERT_EQ(found.inputs, (std::vector<std::string>{"A", "B", "C", "D"}));
        EXPECT_EQ(found.outputs, std::vector<std::string>{"Y"});
        ASSERT_EQ(found.truth.size(), 1u);
        ASSERT_EQ(found.truth[0].size(), 16u);
        for (std::uint32_t v = 0; v < 16; ++v) {
            bool a = v & 1u, b = v & 2u, c = v & 4u, d = v & 8u;
            EXPECT_EQ(found.truth[0][v], !(a && b && c && d)) << "vector " << v;
        }
        EXPECT_EQ(found.functions, std::vector<std::string>{"!A | !B | !C | !D"});

        ASSERT_EQ(found.arcs.size(), 4u);
        for (const auto& [input, side] : side_of) {
            SCOPED_TRACE(input);
            const Arc& arc = found.arc(input, "Y");
            EXPECT_EQ(arc.sense, Sense::negative_unate);
            ASSERT_EQ(arc.states.size(), 1u);
            EXPECT_EQ(arc.states[0].side, side);
            EXPECT_EQ(arc.states[0].sense, Sense::negative_unate);
        }
    }
}

TEST(Discover, KitNand4PmosStress) {
    // vectors that hold each PMOS gate low, by the input on that gate
    const std::map<std::string, std::vector<std::uint32_t>> gate_low = {
        {"A", {0, 2, 4, 6, 8, 10, 12, 14}},
        {"B", {0, 1, 4, 5, 8, 9, 12, 13}},
        {"C", {0, 1, 2, 3, 8, 9, 10, 11}},
        {"D", {0, 1, 2, 3, 4, 5, 6, 7}},
    };

    for (const std::string& flavour : flavours) {
        SCOPED_TRACE(flavour);
        Cell cell = kit_cell("NAND4xp25", flavour);
        Discovery found = epoch::discover(cell);

        ASSERT_EQ(found.pmos.size(), 4u);
        std::map<std::string, int> seen;
        for (const epoch::PmosStress& stress : found.pmos) {
            std::string input = input_on(cell, stress.gate_net);
            ASSERT_EQ(gate_low.count(input), 1u) << stress.device << " gate " << stress.gate_net;
            EXPECT_EQ(stress.gate_low, gate_low.at(input)) << stress.device;
            ++seen[input];
        }
        for (const auto& [input, vectors] : gate_low) EXPECT_EQ(seen[input], 1) << input;
    }
}

// --- condition text -------------------------------------------------------

TEST(Discover, ConditionText) {
    Discovery found = epoch::discover(kit_cell("NAND4xp25", "R"));
    const Arc& arc = found.arc("A", "Y");
    const ArcState& state = arc.states.at(0);
    EXPECT_EQ(epoch::when_text(found, arc, state), "B & C & D");
    EXPECT_EQ(epoch::sdf_cond_text(found, arc, state), "B == 1'b1 && C == 1'b1 && D == 1'b1");
    EXPECT_EQ(epoch::state_label(found, arc, state), "B=1 C=1 D=1");
    EXPECT_EQ(epoch::vector_label(found, 0b1110), "A=0 B=1 C=1 D=1");

    // mixed side levels on an arc from the middle input
    const Arc& middle = found.arc("C", "Y");
    const ArcState mixed{0b1001, Sense::negative_unate};
    EXPECT_EQ(epoch::when_text(found, middle, mixed), "A & !B & D");
    EXPECT_EQ(epoch::sdf_cond_text(found, middle, mixed), "A == 1'b1 && B == 1'b0 && D == 1'b1");
    EXPECT_EQ(epoch::state_label(found, middle, mixed), "A=1 B=0 D=1");

    Discovery inverter = epoch::discover(kit_cell("INVx8", "R"));
    const Arc& single = inverter.arc("A", "Y");
    EXPECT_EQ(epoch::when_text(inverter, single, single.states.at(0)), "");
    EXPECT_EQ(epoch::sdf_cond_text(inverter, single, single.states.at(0)), "");
    EXPECT_EQ(epoch::state_label(inverter, single, single.states.at(0)), "-");
}

TEST(Discover, MissingArcFails) {
    Discovery found = epoch::discover(kit_cell("INVx8", "R"));
    EXPECT_THROW(found.arc("B", "Y"), epoch::Error);
    EXPECT_THROW(found.arc("A", "ZN"), epoch::Error);
}

TEST(Discover, InputLimit) {
    // NOR of the first n letters: parallel NMOS, series PMOS
    auto nor = [](int inputs) {
        std::string ports, devices;
        std::string above = "VDD";
        for (int k = 0; k < inputs; ++k) {
            const std::string input(1, static_cast<char>('A' + k));
            const std::string below = k + 1 == inputs ? "Y" : "P" + std::to_string(k);
            ports += " " + input;
            devices += "MN" + std::to_string(k) + " Y " + input + " VSS VSS nmos_rvt nfin=1\n";
            devices += "MP" + std::to_string(k) + " " + below + " " + input + " " + above + " VDD pmos_rvt nfin=1\n";
            above = below;
        }
        std::string text = ".subckt NOR_T VSS VDD" + ports + " Y\n" + devices + ".ends\n";
        return epoch::flatten(epoch::SpiceLibrary::parse(text, "cases/nor.sp"), "NOR_T");
    };

    Discovery found = epoch::discover(nor(12));
    ASSERT_EQ(found.inputs.size(), 12u);
    ASSERT_EQ(found.truth[0].size(), 4096u);
    for (std::uint32_t v = 0; v < 4096; ++v) ASSERT_EQ(found.truth[0][v], v == 0) << "vector " << v;
    ASSERT_EQ(found.arcs.size(), 12u);
    for (const Arc& arc : found.arcs) {
        EXPECT_EQ(arc.sense, Sense::negative_unate) << arc.related;
        ASSERT_EQ(arc.states.size(), 1u) << arc.related;
        EXPECT_EQ(arc.states[0].side, 0u) << arc.related;
    }

    EXPECT_THROW(epoch::discover(nor(13)), epoch::Error);
}

// --- hand-made cells ------------------------------------------------------

TEST(Discover, BufferIteratesInternalNet) {
    Cell cell = epoch::flatten(epoch::SpiceLibrary::read(cases + "buffer.sp"), "BUF_T");
    ASSERT_EQ(cell.inputs, std::vector<std::string>{"A"});
    ASSERT_EQ(cell.outputs, std::vector<std::string>{"Y"});
    int middle = -1;
    for (size_t n = 0; n < cell.nets.size(); ++n)
        if (cell.nets[n] == "mid") middle = static_cast<int>(n);
    ASSERT_GE(middle, 0);

    std::vector<Level> low = epoch::evaluate(cell, 0);
    EXPECT_EQ(low[middle], Level::one);
    EXPECT_EQ(low[cell.net_of("Y")], Level::zero);
    std::vector<Level> high = epoch::evaluate(cell, 1);
    EXPECT_EQ(high[middle], Level::zero);
    EXPECT_EQ(high[cell.net_of("Y")], Level::one);

    Discovery found = epoch::discover(cell);
    EXPECT_EQ(found.truth[0], (std::vector<bool>{false, true}));
    EXPECT_EQ(found.functions, std::vector<std::string>{"A"});
    const Arc& arc = found.arc("A", "Y");
    EXPECT_EQ(arc.sense, Sense::positive_unate);
    ASSERT_EQ(arc.states.size(), 1u);
    EXPECT_EQ(arc.states[0].sense, Sense::positive_unate);

    ASSERT_EQ(found.pmos.size(), 2u);
    std::map<std::string, std::vector<std::uint32_t>> by_gate;
    for (const epoch::PmosStress& stress : found.pmos) by_gate[stress.gate_net] = stress.gate_low;
    EXPECT_EQ(by_gate["a"], std::vector<std::uint32_t>{0});
    EXPECT_EQ(by_gate["mid"], std::vector<std::uint32_t>{1});
}

TEST(Discover, FloatingOutputFails) {
    Cell cell = epoch::flatten(epoch::SpiceLibrary::read(cases + "floating_output.sp"), "FLOAT_T");
    ASSERT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(epoch::evaluate(cell, 0b10)[cell.net_of("Y")], Level::x);
    EXPECT_EQ(epoch::evaluate(cell, 0b00)[cell.net_of("Y")], Level::one);
    EXPECT_EQ(epoch::evaluate(cell, 0b01)[cell.net_of("Y")], Level::zero);

    try {
        epoch::discover(cell);
        ADD_FAILURE() << "a floating output was given a level";
    } catch (const epoch::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("FLOAT_T"), std::string::npos) << message;
        EXPECT_NE(message.find("A=0 B=1"), std::string::npos) << message;
    }
}

TEST(Discover, OutputPulledBothWaysIsRefused) {
    Cell cell = epoch::flatten(epoch::SpiceLibrary::read(cases + "contention.sp"), "FIGHT_T");
    ASSERT_EQ(cell.inputs, (std::vector<std::string>{"A", "B"}));
    // A=1 B=0: M0 pulls Y down while M2 pulls it up
    EXPECT_EQ(epoch::evaluate(cell, 0b01)[cell.net_of("Y")], Level::x);
    EXPECT_EQ(epoch::evaluate(cell, 0b11)[cell.net_of("Y")], Level::zero);
    EXPECT_EQ(epoch::evaluate(cell, 0b00)[cell.net_of("Y")], Level::one);

    try {
        epoch::discover(cell);
        ADD_FAILURE() << "an output pulled both ways was given a level";
    } catch (const epoch::Error& error) {
        std::string message = error.what();
        EXPECT_NE(message.find("FIGHT_T"), std::string::npos) << message;
        EXPECT_NE(message.find("not driven to a rail for A=1 B=0"), std::string::npos) << message;
    }
}
