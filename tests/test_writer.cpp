// ---------------------------------------------------------------------------
// test_writer.cpp  Liberty writer and the slowest-state merge
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/error.h"
#include "kit/reader.h"
#include "liberty/writer.h"
#include "base/text.h"
#include "support.h"
#include "timing/opensta.h"

using namespace epoch;
using support::contains;

namespace {

Table table(double a, double b, double c, double d) { return Table{{5e-12, 10e-12}, {1e-15, 2e-15}, {a, b, c, d}}; }

StateTables state(std::uint32_t side, double offset, std::vector<double> rise, double slew) {
    StateTables s;
    s.state = ArcState{side, Sense::positive_unate};
    s.cell_rise = table(rise[0], rise[1], rise[2], rise[3]);
    s.cell_fall = table(offset + 1e-12, offset + 2e-12, offset + 3e-12, offset + 4e-12);
    s.rise_transition = table(slew, slew, slew, slew);
    s.fall_transition = table(slew + 1e-12, slew + 1e-12, slew + 1e-12, slew + 1e-12);
    return s;
}

LibraryHeader header() {
    LibraryHeader h;
    h.time_unit = "1ps";
    h.voltage_unit = "1V";
    h.current_unit = "1mA";
    h.pulling_resistance_unit = "1kohm";
    h.leakage_power_unit = "1pW";
    h.capacitive_load_unit = {"1", "ff"};
    h.time_scale = 1e-12;
    h.capacitance_scale = 1e-15;
    h.input_threshold_rise = h.input_threshold_fall = h.output_threshold_rise = h.output_threshold_fall = 50;
    h.slew_lower_rise = h.slew_lower_fall = 10;
    h.slew_upper_rise = h.slew_upper_fall = 90;
    h.slew_derate = 1;
    h.nom_process = 1;
    h.delay_template = "delay_template_2x2";
    h.variable_1 = "input_net_transition";
    h.variable_2 = "total_output_net_capacitance";
    h.template_index_1 = {5, 10};
    h.template_index_2 = {1, 2};
    return h;
}

// Y = A & B: A->Y has one state, B->Y is taken in two made-up states to
// show the state groups and the default group
CellView cell() {
    CellView view;
    Discovery& found = view.found;
    found.cell = "AND2_TEST";
    found.inputs = {"A", "B"};
    found.outputs = {"Y"};
    found.truth = {{false, false, false, true}};
    found.functions = {"A & B"};
    Arc a{"A", "Y", 0, 0, Sense::positive_unate, {ArcState{2, Sense::positive_unate}}};
    Arc b{"B", "Y", 1, 0, Sense::positive_unate, {ArcState{0, Sense::positive_unate}, ArcState{1, Sense::positive_unate}}};
    found.arcs = {a, b};

    CellTables& tables = view.tables;
    tables.cell = "AND2_TEST";
    tables.flavour = "R";
    tables.corner = "test";
    ArcTables ta{"A", "Y", Sense::positive_unate, "delay_template_2x2", {state(2, 0, {10e-12, 11e-12, 12e-12, 13e-12}, 20e-12)}};
    ArcTables tb{"B", "Y", Sense::positive_unate, "delay_template_2x2",
                 {state(0, 0, {10e-12, 11e-12, 12e-12, 13e-12}, 20e-12), state(1, 5e-12, {9e-12, 14e-12, 12.5e-12, 13e-12}, 30e-12)}};
    tables.arcs = {ta, tb};
    tables.pins = {PinCapacitance{"A", {{0, 0.5e-15, 0.4e-15, 0.5e-15, 0.4e-15}, {2, 0.3e-15, 0.35e-15, 0.3e-15, 0.35e-15}}},
                   PinCapacitance{"B", {{0, 0.45e-15, 0.6e-15, 0.45e-15, 0.6e-15}, {1, 0.4e-15, 0.5e-15, 0.4e-15, 0.5e-15}}}};
    view.area = 0.08748;
    return view;
}

LibraryInfo info() {
    LibraryInfo i;
    i.name = "epoch_arcs_test";
    i.corner = "test";
    i.vdd = 0.7;
    i.temperature = 25;
    i.header = header();
    i.comment = {"Generated for a unit test."};
    return i;
}

}  // namespace

TEST(Writer, SlowestStatePicksTheGreaterAtEachPointInBothOrders) {
    StateTables first = state(0, 0, {10e-12, 11e-12, 12e-12, 13e-12}, 20e-12);
    StateTables second = state(1, 5e-12, {9e-12, 14e-12, 12.5e-12, 13e-12}, 30e-12);
    for (auto states : {std::vector<StateTables>{first, second}, std::vector<StateTables>{second, first}}) {
        StateTables slowest = slowest_state(states);
        EXPECT_DOUBLE_EQ(slowest.cell_rise.at(0, 0), 10e-12);
        EXPECT_DOUBLE_EQ(slowest.rise_transition.at(0, 0), 20e-12);
        EXPECT_DOUBLE_EQ(slowest.cell_rise.at(0, 1), 14e-12);
        EXPECT_DOUBLE_EQ(slowest.rise_transition.at(0, 1), 30e-12);
        EXPECT_DOUBLE_EQ(slowest.cell_rise.at(1, 0), 12.5e-12);
        EXPECT_DOUBLE_EQ(slowest.rise_transition.at(1, 0), 30e-12);
        EXPECT_DOUBLE_EQ(slowest.cell_fall.at(1, 1), 9e-12);
        EXPECT_DOUBLE_EQ(slowest.fall_transition.at(1, 1), 31e-12);
    }
    EXPECT_THROW(slowest_state({}), Error);
}

TEST(Writer, SameInputsGiveSameBytes) {
    std::string once = write_liberty(info(), {cell()});
    EXPECT_EQ(once, write_liberty(info(), {cell()}));
}

TEST(Writer, GroupsPinsAndUnits) {
    std::string text = write_liberty(info(), {cell()});
    LibertyGroup library = parse_liberty(text, "written");
    const LibertyGroup* group = library.child("cell", "AND2_TEST");
    ASSERT_NE(group, nullptr);
    EXPECT_EQ(*group->attribute("area"), "0.08748");
    const LibertyGroup* y = group->child("pin", "Y");
    ASSERT_NE(y, nullptr);
    EXPECT_EQ(*y->attribute("function"), "A & B");
    EXPECT_EQ(*y->attribute("max_capacitance"), "2");

    // one group for A, two states and a default group for B
    auto timings = y->children("timing");
    ASSERT_EQ(timings.size(), 4u);
    EXPECT_EQ(timings[0]->attribute("when"), nullptr);
    EXPECT_EQ(*timings[1]->attribute("when"), "!A");
    EXPECT_EQ(*timings[1]->attribute("sdf_cond"), "A == 1'b0");
    EXPECT_EQ(*timings[2]->attribute("when"), "A");
    EXPECT_EQ(timings[3]->attribute("when"), nullptr);
    EXPECT_EQ(*timings[3]->attribute("timing_sense"), "positive_unate");

    // 14 ps in a 1ps library, and the default group's slowest state
    const LibertyGroup* rise = timings[3]->children("cell_rise").front();
    const auto* values = rise->complex_attribute("values");
    ASSERT_NE(values, nullptr);
    EXPECT_EQ((*values)[0], "10.0000, 14.0000");

    const LibertyGroup* b = group->child("pin", "B");
    EXPECT_EQ(*b->attribute("rise_capacitance"), "0.45000");
    EXPECT_EQ(*b->attribute("fall_capacitance"), "0.60000");
    EXPECT_EQ(*b->attribute("capacitance"), "0.60000");
    EXPECT_EQ(*b->attribute("max_transition"), "10");
}

TEST(Writer, MissingCapacitanceOrStateMismatchFails) {
    CellView view = cell();
    view.tables.pins.pop_back();
    EXPECT_THROW(write_liberty(info(), {view}), Error);
    view = cell();
    view.tables.arcs[1].states.pop_back();
    EXPECT_THROW(write_liberty(info(), {view}), Error);
}

// capacitance ranges, and a template of its own for an extended slew index

namespace {

CellView inverter(bool extended) {
    CellView view;
    view.found.cell = "INV_TEST";
    view.found.inputs = {"A"};
    view.found.outputs = {"Y"};
    view.found.truth = {{true, false}};
    view.found.functions = {"!A"};
    view.found.arcs = {Arc{"A", "Y", 0, 0, Sense::negative_unate, {ArcState{0, Sense::negative_unate}}}};
    StateTables state;
    state.state = view.found.arcs[0].states[0];
    Table shape = extended ? Table{{5e-12, 10e-12, 20e-12}, {1e-15, 2e-15}, {1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12}}
                           : table(1e-12, 2e-12, 3e-12, 4e-12);
    state.cell_rise = state.cell_fall = state.rise_transition = state.fall_transition = shape;
    view.tables.cell = "INV_TEST";
    view.tables.arcs = {ArcTables{"A", "Y", Sense::negative_unate, "delay_template_2x2", {state}}};
    view.tables.pins = {PinCapacitance{"A", {{0, 0.45e-15, 0.52e-15, 0.45e-15, 0.52e-15}}}};
    view.area = 0.1;
    return view;
}

}  // namespace

TEST(Writer, AnUpsideDownRangeNamesItsCell) {
    CellView view = inverter(false);
    view.tables.pins = {PinCapacitance{"A", {{0, 0.45e-15, 0.52e-15, 0.46e-15, 0.52e-15}}}};
    std::string failure = support::failure_of([&] { write_liberty(info(), {view}); });
    EXPECT_TRUE(contains(failure, "INV_TEST: pin A: the least capacitance lies above the greatest")) << failure;
}

TEST(Writer, CapacitanceRangesAndTheGreatest) {
    CellView view = inverter(false);
    LibertyGroup library = parse_liberty(write_liberty(info(), {view}), "written");
    const LibertyGroup* pin = library.child("cell", "INV_TEST")->child("pin", "A");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(*pin->attribute("capacitance"), "0.52000");
    EXPECT_EQ(*pin->attribute("rise_capacitance"), "0.45000");
    EXPECT_EQ(*pin->complex_attribute("rise_capacitance_range"), (std::vector<std::string>{"0.45000", "0.45000"}));
    EXPECT_EQ(*pin->complex_attribute("fall_capacitance_range"), (std::vector<std::string>{"0.52000", "0.52000"}));

    // ranges whose ends come from different states
    LibertyGroup and2 = parse_liberty(write_liberty(info(), {cell()}), "written");
    const LibertyGroup* a = and2.child("cell", "AND2_TEST")->child("pin", "A");
    EXPECT_EQ(*a->complex_attribute("rise_capacitance_range"), (std::vector<std::string>{"0.30000", "0.50000"}));
    EXPECT_EQ(*a->complex_attribute("fall_capacitance_range"), (std::vector<std::string>{"0.35000", "0.40000"}));
    EXPECT_EQ(*a->attribute("capacitance"), "0.50000");

    // a pin with a side state missing is refused
    view.found.inputs = {"A", "B"};
    EXPECT_THROW(write_liberty(info(), {view}), Error);
}

TEST(Writer, ExtendedSlewIndexGetsItsOwnTemplate) {
    LibertyGroup library = parse_liberty(write_liberty(info(), {inverter(true)}), "written");
    const LibertyGroup* extended = library.child("lu_table_template", "delay_template_3x2");
    ASSERT_NE(extended, nullptr);
    EXPECT_EQ((*extended->complex_attribute("index_1"))[0], "5, 10, 20");
    ASSERT_NE(library.child("lu_table_template", "delay_template_2x2"), nullptr);
    const LibertyGroup* y = library.child("cell", "INV_TEST")->child("pin", "Y");
    EXPECT_EQ(y->children("timing").front()->children("cell_rise").front()->name(), "delay_template_3x2");
    EXPECT_EQ(*library.child("cell", "INV_TEST")->child("pin", "A")->attribute("max_transition"), "20");

    EXPECT_EQ(write_liberty(info(), {inverter(false)}).find("delay_template_3x2"), std::string::npos);
}

// a cell whose kit table named another template than the header's, on the
// kit's slews (the FF libraries, whose slews need no extension)
TEST(Writer, KitSlewIndexNamesATemplateOfTheLibrary) {
    CellView view = inverter(false);
    view.tables.arcs[0].template_name = "delay_template_7x7";
    LibertyGroup library = parse_liberty(write_liberty(info(), {view}), "written");
    const LibertyGroup* timing = library.child("cell", "INV_TEST")->child("pin", "Y")->children("timing").front();
    for (const char* kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        std::string name = timing->children(kind).front()->name();
        EXPECT_EQ(name, "delay_template_2x2") << kind;
        EXPECT_NE(library.child("lu_table_template", name), nullptr) << kind;
    }
    EXPECT_EQ(library.child("lu_table_template", "delay_template_7x7"), nullptr);
}

TEST(Writer, PowerGroundAndBiasPinsOfTheKit) {
    std::string text = write_liberty(info(), {cell()});
    EXPECT_NE(text.find("  voltage_map (VDD, 0.7);\n  voltage_map (VSS, 0);\n  input_threshold"), std::string::npos) << text;
    EXPECT_NE(text.find("    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    }\n"), std::string::npos) << text;
    EXPECT_EQ(text.find("related_bias_pin"), std::string::npos);
    EXPECT_EQ(text.find("well"), std::string::npos);

    LibraryInfo sky = info();
    sky.pins = PgPins{"VPWR", "VGND", "VPB", "VNB"};
    sky.vdd = 1.8;
    text = write_liberty(sky, {cell()});
    EXPECT_EQ(text.find("VDD"), std::string::npos) << text;
    EXPECT_EQ(text.find("VSS"), std::string::npos) << text;
    LibertyGroup library = parse_liberty(text, "written");
    const LibertyGroup* group = library.child("cell", "AND2_TEST");
    ASSERT_NE(group, nullptr);
    struct Expected {
        const char* pin;
        const char* type;
        const char* bias;
    };
    for (const Expected& each : {Expected{"VPWR", "primary_power", "VPB"}, Expected{"VGND", "primary_ground", "VNB"},
                                 Expected{"VPB", "nwell", nullptr}, Expected{"VNB", "pwell", nullptr}}) {
        SCOPED_TRACE(each.pin);
        const LibertyGroup* pin = group->child("pg_pin", each.pin);
        ASSERT_NE(pin, nullptr);
        EXPECT_EQ(*pin->attribute("pg_type"), each.type);
        EXPECT_EQ(*pin->attribute("voltage_name"), each.pin);
        if (each.bias) EXPECT_EQ(*pin->attribute("related_bias_pin"), each.bias);
        else EXPECT_EQ(*pin->attribute("physical_connection"), "device_layer");
    }
    for (const char* name : {"A", "B", "Y"}) {
        const LibertyGroup* pin = group->child("pin", name);
        ASSERT_NE(pin, nullptr) << name;
        EXPECT_EQ(*pin->attribute("related_power_pin"), "VPWR") << name;
        EXPECT_EQ(*pin->attribute("related_ground_pin"), "VGND") << name;
    }
    EXPECT_NE(text.find("  voltage_map (VPWR, 1.8);\n  voltage_map (VGND, 0);\n  voltage_map (VPB, 1.8);\n  voltage_map (VNB, 0);\n"),
              std::string::npos)
        << text;
}

TEST(Writer, KitUnitsKeepTheSameResolution) {
    // the same cell in ns and pF: 10 ps is 0.0100000 ns, 0.5 fF is 0.00050000 pF
    LibraryInfo in_ns = info();
    in_ns.header.time_unit = "1ns";
    in_ns.header.time_scale = 1e-9;
    in_ns.header.capacitive_load_unit = {"1", "pf"};
    in_ns.header.capacitance_scale = 1e-12;
    in_ns.header.template_index_1 = {0.005, 0.01};
    in_ns.header.template_index_2 = {0.001, 0.002};
    std::string ps = write_liberty(info(), {cell()}), ns = write_liberty(in_ns, {cell()});
    EXPECT_NE(ps.find("\"10.0000, 11.0000\""), std::string::npos);
    EXPECT_NE(ns.find("\"0.0100000, 0.0110000\""), std::string::npos);
    EXPECT_NE(ps.find("rise_capacitance : 0.50000;"), std::string::npos);
    EXPECT_NE(ns.find("rise_capacitance : 0.00050000;"), std::string::npos);

    // a unit that is no power of ten above the base is refused
    LibraryInfo odd = in_ns;
    odd.header.time_scale = 2e-9;
    EXPECT_THROW(write_liberty(odd, {cell()}), Error);
}

// the input edge at each slew of the index: the made-up rising edge makes
// 10% at 1 and 90% at 5 of its time units, so at 5 ps it is stretched by
// 5 / 4 and its 50% point (time 2) lies at 2.5 ps; at 10 ps at 5 ps
TEST(Writer, TheDriverWaveformAtEachSlewAndOnEveryInput) {
    LibraryInfo shaped = info();
    shaped.waveform.rise = EdgeShape{{0, 1, 2, 5, 9}, {0, 0.1, 0.5, 0.9, 1}};
    shaped.waveform.fall = EdgeShape{{0, 2, 3, 4, 10}, {0, 0.1, 0.5, 0.9, 1}};
    std::string text = write_liberty(shaped, {cell()});
    LibertyGroup library = parse_liberty(text, "written");
    std::vector<const LibertyGroup*> waveforms = library.children("normalized_driver_waveform");
    ASSERT_EQ(waveforms.size(), 2u);
    EXPECT_EQ(*waveforms[0]->attribute("driver_waveform_name"), "epoch_arcs_rise");
    const auto* rise = waveforms[0]->complex_attribute("values");
    ASSERT_NE(rise, nullptr);
    ASSERT_EQ(rise->size(), 2u);
    EXPECT_EQ((*rise)[0], "0, 1.25, 2.5, 6.25, 11.25");
    EXPECT_EQ((*rise)[1], "0, 2.5, 5, 12.5, 22.5");
    // falling: 10% made at 2 and 90% at 4, so stretched by 5 / 2 at 5 ps
    const auto* fall = waveforms[1]->complex_attribute("values");
    ASSERT_NE(fall, nullptr);
    EXPECT_EQ((*fall)[0], "0, 5, 7.5, 10, 25");
    const LibertyGroup* b = library.child("cell", "AND2_TEST")->child("pin", "B");
    EXPECT_EQ(*b->attribute("driver_waveform_rise"), "epoch_arcs_rise");
    EXPECT_EQ(*b->attribute("driver_waveform_fall"), "epoch_arcs_fall");
    // a straight ramp writes none
    EXPECT_EQ(write_liberty(info(), {cell()}).find("driver_waveform"), std::string::npos);
    // OpenSTA reads it with no warning
    std::string folder = support::scratch("writer-driver-waveform");
    write_file_atomic(folder + "/shaped.lib", text);
    std::string output = run_sta_case(folder, "read.tcl", "read_liberty " + folder + "/shaped.lib\nputs @done\n", "driver waveform",
                                      [](const std::string& out) {
                                          bool done = false;
                                          for (const std::string& line : split(out, '\n')) sta_line_words(line, "driver waveform", done);
                                      });
    EXPECT_TRUE(contains(output, "@done"));
}
