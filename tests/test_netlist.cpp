// ---------------------------------------------------------------------------
// test_netlist.cpp  SPICE reader, flattening and ngspice preparation
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <string>
#include <utility>
#include <vector>

#include "base/error.h"
#include "base/text.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "support.h"

namespace {

using epoch::support::contains;
using epoch::support::failure_of;
using epoch::support::join_lines;

using epoch::Cell;
using epoch::Channel;
using epoch::SpiceLibrary;

const std::string cases = std::string(EPOCH_SOURCE_DIR) + "/tests/cases/";

SpiceLibrary parse_lines(const std::string& source, const std::vector<std::string>& rows) {
    return SpiceLibrary::parse(join_lines(rows), source);
}

// inverter in cases/bad.sp with one extra element, which lands on line 4
SpiceLibrary inverter_with(const std::string& extra) {
    return parse_lines("cases/bad.sp", {
        "* inverter for the reader cases",
        ".subckt INV_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3",
        extra,
        "M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3",
        ".ends",
    });
}

// the R netlist is large, so it is read once per run
const SpiceLibrary& kit_library() {
    static const SpiceLibrary library =
        SpiceLibrary::read(epoch::expand_environment("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"));
    return library;
}

int count_channel(const Cell& cell, Channel channel) {
    return static_cast<int>(std::count_if(cell.devices.begin(), cell.devices.end(),
                                          [&](const epoch::Device& device) { return device.channel == channel; }));
}

}  // namespace

// --- garbled lines --------------------------------------------------------

TEST(NetlistReader, GarbledLineNamesFileAndLine) {
    const std::vector<std::string> garbled = {
        "M2 Y A VSS nmos_rvt nfin=3",
        "M2 Y A VSS VSS",
        "R0 Y Y2 ten",
        "R0 Y Y2 1x",
        "R0 Y Y2",
        "C0 Y 1f",
        "M2 Y A VSS VSS nmos_rvt nfin=",
        "M2 Y A VSS VSS nmos_rvt L=2e-08 nfin=",
        "M2 Y A VSS VSS nmos_rvt =3",
        "M2 Y A nfin=3 VSS VSS nmos_rvt",
        "X0",
        "V0 Y VSS 0.7",
        ".param scale=1",
    };
    for (const std::string& line : garbled) {
        SCOPED_TRACE(line);
        SpiceLibrary library = inverter_with(line);
        std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
        EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
        EXPECT_TRUE(contains(message, line)) << message;
    }
}

TEST(NetlistReader, UnknownModelNamesFileAndLine) {
    SpiceLibrary library = inverter_with("M2 Y A VSS VSS fet_rvt nfin=3");
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
    EXPECT_TRUE(contains(message, "fet_rvt")) << message;
}

// a model that only starts like a transistor
TEST(NetlistReader, ModelPrefixWithoutUnderscore) {
    SpiceLibrary library = inverter_with("M2 Y A VSS VSS nmoscap_rvt nfin=3");
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
    EXPECT_TRUE(contains(message, "nmoscap_rvt")) << message;
}

TEST(NetlistReader, ModelCaseIsIgnored) {
    SpiceLibrary library = inverter_with("M2 Y A VSS VSS NMOS_RVT nfin=1");
    Cell cell = epoch::flatten(library, "INV_T");
    ASSERT_EQ(cell.devices.size(), 3u);
    EXPECT_EQ(cell.devices[1].model, "nmos_rvt");
    EXPECT_EQ(cell.devices[1].channel, Channel::n);
}

TEST(NetlistReader, MissingSubcircuitNamesFileAndLine) {
    SpiceLibrary library = inverter_with("X0 Y VSS NOT_IN_FILE");
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
    EXPECT_TRUE(contains(epoch::lower(message), "not_in_file")) << message;
}

TEST(NetlistReader, MissingSubcircuitTwoLevelsDown) {
    const std::string path = cases + "missing_subckt.sp";
    SpiceLibrary library = SpiceLibrary::read(path);
    std::string message = failure_of([&] { epoch::flatten(library, "TOP_T"); });
    EXPECT_TRUE(contains(message, path + ":11:")) << message;
    EXPECT_TRUE(contains(epoch::lower(message), "leaf_t")) << message;

    message = failure_of([&] { epoch::prepare_for_ngspice(library, "TOP_T"); });
    EXPECT_TRUE(contains(message, path + ":11:")) << message;
}

TEST(NetlistReader, MissingCellFails) {
    SpiceLibrary library = inverter_with("* spare");
    EXPECT_FALSE(library.has("NOKIT_CELL"));
    std::string message = failure_of([&] { epoch::flatten(library, "NOKIT_CELL"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp")) << message;
}

TEST(NetlistReader, UnbalancedSubcktFails) {
    std::string message = failure_of([] {
        parse_lines("cases/bad.sp", {".subckt INV_T VSS VDD A Y", "M0 Y A VSS VSS nmos_rvt nfin=1"});
    });
    EXPECT_TRUE(contains(message, "cases/bad.sp")) << message;
    EXPECT_TRUE(contains(message, "INV_T")) << message;

    message = failure_of([] { parse_lines("cases/bad.sp", {"* stray end", ".ends"}); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:2:")) << message;

    message = failure_of([] {
        parse_lines("cases/bad.sp", {".subckt OUTER VSS VDD", ".subckt INNER VSS VDD", ".ends", ".ends"});
    });
    EXPECT_TRUE(contains(message, "cases/bad.sp:2:")) << message;
}

TEST(NetlistReader, ContinuationWithNothingToContinueFails) {
    std::string message = failure_of([] { parse_lines("cases/bad.sp", {"* header", "+ nfin=3"}); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:2:")) << message;
}

// --- continuation and annotations -----------------------------------------

TEST(NetlistReader, ContinuationAndAnnotations) {
    SpiceLibrary library = SpiceLibrary::read(cases + "annotated_inverter.sp");
    const epoch::Subckt& part = library.subckt("inv_annotated");
    EXPECT_EQ(part.name, "INV_ANNOTATED");
    EXPECT_EQ(part.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    ASSERT_EQ(part.elements.size(), 8u);

    const epoch::Element& m0 = part.elements[0];
    EXPECT_EQ(m0.kind, 'm');
    EXPECT_EQ(m0.line, 5);
    EXPECT_EQ(m0.nodes, (std::vector<std::string>{"n_m0_d", "n_m0_g", "vss", "vss"}));
    EXPECT_EQ(m0.model, "nmos_rvt");
    using Params = std::vector<std::pair<std::string, std::string>>;
    EXPECT_EQ(m0.params, (Params{{"l", "2e-08"}, {"w", "8.1e-08"}, {"nfin", "3"}}));
    EXPECT_EQ(part.elements[1].params, (Params{{"l", "2e-08"}, {"w", "8.1e-08"}, {"nfin", "2"}}));

    const epoch::Element& r0 = part.elements[2];
    EXPECT_EQ(r0.kind, 'r');
    EXPECT_EQ(r0.nodes, (std::vector<std::string>{"a", "n_m0_g"}));
    EXPECT_EQ(r0.value, "12.5");
    EXPECT_TRUE(r0.params.empty());
    EXPECT_EQ(part.elements[5].value, "4k");
    EXPECT_EQ(part.elements[6].kind, 'c');
    EXPECT_EQ(part.elements[6].value, "0.05f");
}

// a note ends with its physical line, as in ngspice
TEST(NetlistReader, AnnotationBeforeContinuation) {
    SpiceLibrary library = parse_lines("cases/note.sp", {
        ".subckt INV_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt L=2e-08 $X=0.071 $Y=0.027",
        "+ nfin=3",
        "M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3",
        ".ends",
    });
    Cell cell = epoch::flatten(library, "INV_T");
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].fins, 3);
}

// --- nets and ports -------------------------------------------------------

TEST(Flatten, ResistorsMergeNodes) {
    Cell cell = epoch::flatten(SpiceLibrary::read(cases + "annotated_inverter.sp"), "INV_ANNOTATED");
    EXPECT_EQ(cell.nets.size(), 4u);
    ASSERT_EQ(cell.devices.size(), 2u);
    const int a = cell.net_of("A"), y = cell.net_of("Y");
    EXPECT_NE(a, y);
    for (const epoch::Device& device : cell.devices) {
        EXPECT_EQ(device.gate, a) << device.path;
        EXPECT_EQ(device.drain, y) << device.path;
    }
    EXPECT_EQ(cell.devices[0].source, cell.vss);
    EXPECT_EQ(cell.devices[1].source, cell.vdd);
    EXPECT_EQ(cell.devices[0].fins, 3);
    EXPECT_EQ(cell.devices[1].fins, 2);
    EXPECT_EQ(cell.devices[0].channel, Channel::n);
    EXPECT_EQ(cell.devices[1].channel, Channel::p);
    EXPECT_EQ(cell.inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(cell.outputs, std::vector<std::string>{"Y"});
}

TEST(Flatten, PortOnCapacitorAloneFails) {
    SpiceLibrary library = parse_lines("cases/bad.sp", {
        ".subckt INV_T VSS VDD A Y EN",
        "M0 Y A VSS VSS nmos_rvt nfin=3",
        "M1 Y A VDD VDD pmos_rvt nfin=3",
        "C0 EN VSS 0.1f",
        ".ends",
    });
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
    EXPECT_TRUE(contains(message, "net en ")) << message;
}

// an internal net on parasitics alone
TEST(Flatten, InternalNetOnCapacitorAlone) {
    SpiceLibrary library = inverter_with("C0 Y STUB 0.1f");
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
    EXPECT_TRUE(contains(message, "stub")) << message;

    library = inverter_with("R0 STUB1 STUB2 10");
    message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/bad.sp:4:")) << message;
}

TEST(Flatten, CapacitorOnResistorJoinedNetPasses) {
    SpiceLibrary library = parse_lines("cases/stub.sp", {
        ".subckt INV_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt nfin=3",
        "R0 Y STUB 10",
        "C0 STUB VSS 0.1f",
        "M1 Y A VDD VDD pmos_rvt nfin=3",
        ".ends",
    });
    Cell cell = epoch::flatten(library, "INV_T");
    EXPECT_EQ(cell.nets.size(), 4u);
}

TEST(Flatten, PortThatIsNeitherInputNorOutputFails) {
    SpiceLibrary unused = parse_lines("cases/port.sp", {
        "* spare port",
        ".subckt INV_T VSS VDD A Y EN",
        "M0 Y A VSS VSS nmos_rvt nfin=3",
        "M1 Y A VDD VDD pmos_rvt nfin=3",
        ".ends",
    });
    std::string message = failure_of([&] { epoch::flatten(unused, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/port.sp:2:")) << message;
    EXPECT_TRUE(contains(message, "EN")) << message;

    SpiceLibrary bulk = parse_lines("cases/port.sp", {
        "* port on a bulk terminal only",
        ".subckt INV_T VSS VDD A Y NW",
        "M0 Y A VSS VSS nmos_rvt nfin=3",
        "M1 Y A VDD NW pmos_rvt nfin=3",
        ".ends",
    });
    message = failure_of([&] { epoch::flatten(bulk, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/port.sp:2:")) << message;
    EXPECT_TRUE(contains(message, "NW")) << message;
}

TEST(Flatten, SupplyPortsRequired) {
    SpiceLibrary library = parse_lines("cases/supply.sp", {
        ".subckt INV_T VSS A Y",
        "M0 Y A VSS VSS nmos_rvt nfin=3",
        "M1 Y A VDD VDD pmos_rvt nfin=3",
        ".ends",
    });
    std::string message = failure_of([&] { epoch::flatten(library, "INV_T"); });
    EXPECT_TRUE(contains(message, "cases/supply.sp:1:")) << message;
}

TEST(Flatten, InputsReachGatesOnly) {
    SpiceLibrary library = parse_lines("cases/ports.sp", {
        ".subckt PORTS_T VSS VDD C B A Y Z",
        "M0 Y A N1 VSS nmos_rvt nfin=2",
        "M1 N1 B VSS VSS nmos_rvt nfin=2",
        "M2 Y A VDD VDD pmos_rvt nfin=2",
        "M3 Y B VDD VDD pmos_rvt nfin=2",
        "r0 C C_1 10",
        "M4 Z C_1 VSS VSS nmos_rvt nfin=2",
        "M5 Z Z VDD VDD pmos_rvt nfin=2",
        ".ends",
    });
    Cell cell = epoch::flatten(library, "PORTS_T");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"VSS", "VDD", "C", "B", "A", "Y", "Z"}));
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "C"}));
    EXPECT_EQ(cell.outputs, (std::vector<std::string>{"Y", "Z"}));
    EXPECT_EQ(cell.vdd_port, "VDD");
    EXPECT_EQ(cell.vss_port, "VSS");
    EXPECT_EQ(cell.devices[4].gate, cell.net_of("C"));
}

TEST(Flatten, HierarchyIsExpanded) {
    SpiceLibrary library = parse_lines("cases/hier.sp", {
        ".subckt BUF_H VSS VDD A Y",
        "x0 VSS VDD A MID INV_H",
        "x1 VSS VDD MID Y INV_H",
        ".ends",
        ".subckt INV_H VSS VDD IN OUT",
        "M0 OUT IN VSS VSS nmos_rvt nfin=2",
        "M1 OUT IN VDD VDD pmos_rvt nfin=2",
        ".ends",
    });
    Cell cell = epoch::flatten(library, "BUF_H");
    ASSERT_EQ(cell.devices.size(), 4u);
    EXPECT_EQ(cell.devices[0].path, "x0/M0");
    EXPECT_EQ(cell.devices[3].path, "x1/M1");
    EXPECT_EQ(cell.devices[0].gate, cell.net_of("A"));
    EXPECT_EQ(cell.devices[0].drain, cell.devices[2].gate);
    EXPECT_EQ(cell.devices[3].drain, cell.net_of("Y"));
    EXPECT_EQ(cell.nets.size(), 5u);

    SpiceLibrary short_instance = parse_lines("cases/hier.sp", {
        ".subckt BUF_H VSS VDD A Y",
        "x0 VSS VDD A INV_H",
        ".ends",
        ".subckt INV_H VSS VDD IN OUT",
        "M0 OUT IN VSS VSS nmos_rvt nfin=2",
        ".ends",
    });
    std::string message = failure_of([&] { epoch::flatten(short_instance, "BUF_H"); });
    EXPECT_TRUE(contains(message, "cases/hier.sp:2:")) << message;
}

TEST(Flatten, NestingLimit) {
    // TOP_T holds L1, L1 holds L2 and so on; the last level holds the devices
    auto chain = [](int levels) {
        std::vector<std::string> rows = {".subckt TOP_T VSS VDD A Y", "x0 VSS VDD A Y L1", ".ends"};
        for (int level = 1; level < levels; ++level) {
            rows.push_back(".subckt L" + std::to_string(level) + " VSS VDD A Y");
            rows.push_back("x0 VSS VDD A Y L" + std::to_string(level + 1));
            rows.push_back(".ends");
        }
        rows.push_back(".subckt L" + std::to_string(levels) + " VSS VDD A Y");
        rows.push_back("M0 Y A VSS VSS nmos_rvt nfin=2");
        rows.push_back("M1 Y A VDD VDD pmos_rvt nfin=2");
        rows.push_back(".ends");
        return parse_lines("cases/chain.sp", rows);
    };

    Cell cell = epoch::flatten(chain(20), "TOP_T");
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_EQ(cell.devices[0].gate, cell.net_of("A"));
    EXPECT_EQ(cell.devices[0].drain, cell.net_of("Y"));

    std::string message = failure_of([&] { epoch::flatten(chain(21), "TOP_T"); });
    EXPECT_TRUE(contains(message, "cases/chain.sp:")) << message;
    EXPECT_TRUE(contains(message, "L21")) << message;

    SpiceLibrary itself = parse_lines("cases/loop.sp", {
        ".subckt LOOP_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt nfin=2",
        "x0 VSS VDD A Y LOOP_T",
        ".ends",
    });
    message = failure_of([&] { epoch::flatten(itself, "LOOP_T"); });
    EXPECT_TRUE(contains(message, "cases/loop.sp")) << message;
}

// --- ngspice preparation --------------------------------------------------

TEST(PrepareForNgspice, RenamesDevicesAndKeepsParasitics) {
    SpiceLibrary library = parse_lines("cases/prepare.sp", {
        ".subckt OTHER_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1",
        ".ends",
        ".subckt TOP_T VSS VDD A Y",
        "M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027",
        "M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08",
        "+ nfin=3 $X=0.071 $Y=0.162",
        "x_PM_TOP_T%Y VSS Y N_M0_d N_M1_d PM_TOP_T%Y",
        "c0 Y VSS 0.05f $X=0.2",
        ".ends",
        ".subckt PM_TOP_T%Y VSS 1 2 3",
        "r1 1 2 8.0 $w=8.1e-08 $layer=V0",
        "r2 1 3 4.0",
        "c1 1 VSS 0.01f",
        ".ends",
    });
    const std::string expected = join_lines({
        ".subckt TOP_T VSS VDD A Y",
        "NM0 n_m0_d a vss vss nmos_rvt l=2e-08 nfin=3",
        "NM1 n_m1_d a vdd vdd pmos_rvt l=2e-08 nfin=3",
        "x_PM_TOP_T%Y vss y n_m0_d n_m1_d pm_top_t%y",
        "c0 y vss 0.05f",
        ".ends TOP_T",
        ".subckt PM_TOP_T%Y VSS 1 2 3",
        "r1 1 2 8.0",
        "r2 1 3 4.0",
        "c1 1 vss 0.01f",
        ".ends PM_TOP_T%Y",
    });
    EXPECT_EQ(epoch::prepare_for_ngspice(library, "TOP_T"), expected);
}

TEST(PrepareForNgspice, ResistorsUnderTheLeastAreRaisedAndOthersKept) {
    SpiceLibrary library = parse_lines("cases/small_resistors.sp", {
        ".subckt TINY_T VSS VDD A Y",
        "M0 Y A VSS VSS nmos_rvt nfin=1",
        "M1 Y A VDD VDD pmos_rvt nfin=1",
        "r1 Y 1 1e-05",
        "r2 1 2 0.0499",
        "r3 2 3 0.05",
        "r4 3 4 0.0501",
        "r5 4 5 50m",
        ".ends",
    });
    std::string prepared = epoch::prepare_for_ngspice(library, "TINY_T");
    EXPECT_TRUE(contains(prepared, "r1 y 1 0.05\n")) << prepared;
    EXPECT_TRUE(contains(prepared, "r2 1 2 0.05\n")) << prepared;
    EXPECT_TRUE(contains(prepared, "r3 2 3 0.05\n")) << prepared;
    EXPECT_TRUE(contains(prepared, "r4 3 4 0.0501\n")) << prepared;
    EXPECT_TRUE(contains(prepared, "r5 4 5 50m\n")) << prepared;
}

TEST(PrepareForNgspice, ResistorWithNoUsableValueFails) {
    std::string garbled_message = failure_of([&] {
        SpiceLibrary garbled = parse_lines("cases/bad_resistor.sp", {".subckt BAD_T VSS VDD A Y", "r1 Y 1 ohms", ".ends"});
        epoch::prepare_for_ngspice(garbled, "BAD_T");
    });
    EXPECT_TRUE(contains(garbled_message, "r1 Y 1 ohms")) << garbled_message;
    for (const char* value : {"0", "-1"}) {
        SpiceLibrary library = parse_lines("cases/bad_resistor.sp", {
            ".subckt BAD_T VSS VDD A Y",
            "M0 Y A VSS VSS nmos_rvt nfin=1",
            "M1 Y A VDD VDD pmos_rvt nfin=1",
            std::string("r1 Y 1 ") + value,
            ".ends",
        });
        std::string message = failure_of([&] { epoch::prepare_for_ngspice(library, "BAD_T"); });
        EXPECT_TRUE(contains(message, "resistor r1")) << message;
    }
}

// --- kit cells ------------------------------------------------------------

TEST(KitNetlist, FlattenInverterAndNand) {
    const SpiceLibrary& library = kit_library();

    Cell inverter = epoch::flatten(library, "INVx8_ASAP7_75t_R");
    EXPECT_EQ(inverter.devices.size(), 16u);
    EXPECT_EQ(count_channel(inverter, Channel::n), 8);
    EXPECT_EQ(count_channel(inverter, Channel::p), 8);
    EXPECT_EQ(inverter.inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(inverter.outputs, std::vector<std::string>{"Y"});
    for (const epoch::Device& device : inverter.devices) {
        EXPECT_EQ(device.gate, inverter.net_of("A")) << device.path;
        EXPECT_EQ(device.fins, 3) << device.path;
    }

    Cell nand = epoch::flatten(library, "NAND4xp25_ASAP7_75t_R");
    EXPECT_EQ(nand.devices.size(), 8u);
    EXPECT_EQ(count_channel(nand, Channel::n), 4);
    EXPECT_EQ(count_channel(nand, Channel::p), 4);
    EXPECT_EQ(nand.ports, (std::vector<std::string>{"VSS", "VDD", "D", "C", "B", "A", "Y"}));
    EXPECT_EQ(nand.inputs, (std::vector<std::string>{"A", "B", "C", "D"}));
    EXPECT_EQ(nand.outputs, std::vector<std::string>{"Y"});
    for (const epoch::Device& device : nand.devices)
        EXPECT_EQ(device.fins, device.channel == Channel::n ? 3 : 2) << device.path;
}

TEST(KitNetlist, PrepareNandKeepsParasiticSubcircuits) {
    const SpiceLibrary& library = kit_library();
    const std::string text = epoch::prepare_for_ngspice(library, "NAND4xp25_ASAP7_75t_R");

    int subcircuits = 0, devices = 0, resistors = 0;
    for (const std::string& line : epoch::split(text, '\n')) {
        std::vector<std::string> words = epoch::split_words(line);
        if (words.empty()) continue;
        if (words[0] == ".subckt") ++subcircuits;
        if (epoch::starts_with(words[0], "NM")) ++devices;
        if (words[0][0] == 'r') ++resistors;
        EXPECT_NE(words[0][0], 'M') << line;
        EXPECT_FALSE(contains(line, "w=")) << line;
        EXPECT_FALSE(contains(line, "$")) << line;
    }
    EXPECT_EQ(subcircuits, 9);
    EXPECT_EQ(devices, 8);
    EXPECT_GT(resistors, 0);
    EXPECT_TRUE(contains(text, "nfin=3"));
    EXPECT_TRUE(contains(text, "nfin=2"));
    EXPECT_TRUE(contains(text, ".subckt PM_NAND4xp25_ASAP7_75t_R%Y "));
    EXPECT_FALSE(contains(text, "NAND4xp75"));
}

// --- numbers --------------------------------------------------------------

TEST(SpiceNumber, ScaleSuffixes) {
    struct Case {
        const char* text;
        double value;
    };
    const Case readable[] = {
        {"12.5",    12.5},    {"4k",      4e3},      {"2meg",  2e6},
        {"0.05f",   0.05e-15}, {"8.1e-08", 8.1e-08}, {"3p",    3e-12},
        {"1.5n",    1.5e-9},  {"2u",      2e-6},     {"7m",    7e-3},
        {"1g",      1e9},     {"1t",      1e12},     {"0.05F", 0.05e-15},
    };
    for (const Case& item : readable) {
        double value = 0;
        EXPECT_TRUE(epoch::parse_spice_number(item.text, value)) << item.text;
        EXPECT_DOUBLE_EQ(value, item.value) << item.text;
    }
    for (const char* text : {"", "ten", "1x", "e3", "1..2", "-", "k"}) {
        double value = 0;
        EXPECT_FALSE(epoch::parse_spice_number(text, value)) << text;
    }
}
