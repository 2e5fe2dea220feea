// ---------------------------------------------------------------------------
// test_sky130.cpp  sky130 kit description, reader and discovery
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "discover/arcs.h"
#include "characterise/loads.h"
#include "characterise/tables.h"
#include "flow/compare_kit.h"
#include "flow/flow.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/measure.h"
#include "spice/pool.h"
#include "support.h"
#include "timing/unequal_loads.h"

namespace {

using epoch::Arc;
using epoch::Cell;
using epoch::Channel;
using epoch::Config;
using epoch::Discovery;
using epoch::NetlistRules;
using epoch::Sense;
using epoch::SpiceLibrary;
using epoch::support::contains;
using epoch::support::failure_of;

const std::string cases = std::string(EPOCH_SOURCE_DIR) + "/tests/cases/";

const Config& sky130() {
    static const Config config = Config::load(epoch::support::source_dir() + "/config/sky130.toml");
    return config;
}

const SpiceLibrary& style_cells() {
    static const SpiceLibrary library = SpiceLibrary::read(cases + "sky130_style.sp");
    return library;
}

const SpiceLibrary& kit_cells() {
    static const SpiceLibrary library = SpiceLibrary::read(sky130().netlist(""));
    return library;
}

Discovery kit_discovery(const std::string& cell) {
    return epoch::discover(epoch::flatten(kit_cells(), "sky130_fd_sc_hd__" + cell, sky130().netlist_rules));
}

// the sky130 configuration with texts replaced, or text added at its end
Config load_sky130_edited(const std::vector<std::pair<std::string, std::string>>& edits, const std::string& added = "") {
    std::string text = epoch::read_file(epoch::support::source_dir() + "/config/sky130.toml");
    for (const auto& [from, to] : edits) {
        size_t at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("the configuration has no '" + from + "'");
        text.replace(at, from.size(), to);
    }
    std::string path = epoch::support::scratch("sky130_config") + "/sky130.toml";
    epoch::write_file_atomic(path, text + added);
    return Config::load(path);
}

// the sky130 configuration without its build sections: a kit description alone
std::string kit_only_text() {
    std::string text = epoch::read_file(epoch::support::source_dir() + "/config/sky130.toml");
    size_t from = text.find("[characterise]"), to = text.find("# constant-current threshold");
    if (from == std::string::npos || to == std::string::npos || to < from) throw std::runtime_error("config/sky130.toml has moved its sections");
    return text.substr(0, from) + text.substr(to);
}

Config load_kit_only(const std::string& added = "") {
    std::string path = epoch::support::scratch("sky130_config") + "/kit_only.toml";
    epoch::write_file_atomic(path, kit_only_text() + added);
    return Config::load(path);
}

// arcs as "A->Y negative_unate 1"
std::vector<std::string> arc_rows(const Discovery& found) {
    std::vector<std::string> rows;
    for (const Arc& arc : found.arcs)
        rows.push_back(arc.related + "->" + arc.output + " " + epoch::sense_name(arc.sense) + " " + std::to_string(arc.states.size()));
    return rows;
}

}  // namespace

// ---------------------------------------------------------------------------
// Kit description
// ---------------------------------------------------------------------------

TEST(Sky130Config, KitCellsCornersAndSets) {
    const Config& config = sky130();
    EXPECT_TRUE(config.flavours.empty());
    EXPECT_EQ(config.flavour_names(), std::vector<std::string>{""});
    ASSERT_EQ(config.cells.size(), 9u);
    EXPECT_EQ(config.cells.front(), "sky130_fd_sc_hd__inv_8");
    EXPECT_EQ(config.full_name("sky130_fd_sc_hd__fa_1", ""), "sky130_fd_sc_hd__fa_1");
    EXPECT_EQ(Config::base_name("sky130_fd_sc_hd__fa_1"), "sky130_fd_sc_hd__fa_1");
    ASSERT_EQ(config.corners.size(), 2u);
    EXPECT_EQ(config.corners[0].name, "ref_tt_1p80v_25c");
    EXPECT_EQ(config.corners[1].name, "fresh_tt_1p80v_100c");
    for (const epoch::Corner& corner : config.corners) {
        EXPECT_DOUBLE_EQ(corner.supply, 1.80) << corner.name;
        EXPECT_FALSE(corner.supply_from_header) << corner.name;
        EXPECT_EQ(corner.process, "tt") << corner.name;
    }
    EXPECT_DOUBLE_EQ(config.corners[0].temperature, 25);
    EXPECT_DOUBLE_EQ(config.corners[1].temperature, 100);
    // each corner's header from the file of its own temperature
    ASSERT_EQ(config.liberty("", "tt", 25).size(), 1u);
    EXPECT_TRUE(contains(config.liberty("", "tt", 25)[0], "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")) << config.liberty("", "tt", 25)[0];
    EXPECT_TRUE(contains(config.liberty("", "tt", 100)[0], "/lib/sky130_fd_sc_hd__tt_100C_1v80.lib")) << config.liberty("", "tt", 100)[0];
    EXPECT_TRUE(contains(failure_of([&] { config.liberty("", "tt"); }), "needs the corner's temperature"));
    EXPECT_TRUE(contains(failure_of([&] { config.liberty("", "tt", 25.5); }), "no three-digit file name"));
    EXPECT_TRUE(contains(failure_of([&] { config.liberty("", "tt", -40); }), "no three-digit file name"));
    EXPECT_TRUE(contains(failure_of([&] { config.liberty("R", "tt", 25); }), "unknown flavour R"));
    EXPECT_TRUE(config.osdi.empty());
    EXPECT_TRUE(config.models_by_section);
    EXPECT_EQ(config.model_section("TT"), "tt");
    EXPECT_EQ(config.kit_library, "sky130_fd_sc_hd");
    EXPECT_TRUE(contains(config.lef(""), "/lef/sky130_fd_sc_hd.lef")) << config.lef("");

    // the CI slice and the release, in the kit's one unnamed flavour
    EXPECT_EQ(config.sample.flavours, std::vector<std::string>{""});
    EXPECT_EQ(config.sample.cells, (std::vector<std::string>{"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor2_1"}));
    EXPECT_EQ(config.sample.corners, std::vector<std::string>{"ref_tt_1p80v_25c"});
    EXPECT_EQ(config.release.cells, config.cells);
    EXPECT_EQ(config.release.corners, (std::vector<std::string>{"ref_tt_1p80v_25c", "fresh_tt_1p80v_100c"}));
    EXPECT_TRUE(config.candidates.cells.empty());
    EXPECT_TRUE(contains(failure_of([&] { config.need("chain"); }), "no [chain], which this command reads"));
    EXPECT_EQ(config.differences, "tests/cases/sky130_kit_differences.toml");

    const NetlistRules& rules = config.netlist_rules;
    EXPECT_EQ(rules.power, "VPWR");
    EXPECT_EQ(rules.ground, "VGND");
    EXPECT_EQ(rules.nwell, "VPB");
    EXPECT_EQ(rules.pwell, "VNB");
    EXPECT_EQ(rules.bulks, (std::vector<std::string>{"VPB", "VNB"}));
    EXPECT_DOUBLE_EQ(rules.device_scale, 1e-6);
    EXPECT_EQ(rules.channel("sky130_fd_pr__nfet_01v8"), Channel::n);
    EXPECT_EQ(rules.channel("SKY130_FD_PR__PFET_01V8_HVT"), Channel::p);
    EXPECT_FALSE(rules.channel("sky130_fd_pr__pfet_01v8"));
    EXPECT_FALSE(rules.channel("nmos_rvt"));
}

TEST(Sky130Config, ThresholdSweepOfTheHvtCard) {
    const Config& config = sky130();
    ASSERT_TRUE(config.device_threshold);
    const Config::DeviceThreshold& sweep = *config.device_threshold;
    EXPECT_EQ(sweep.device, "sky130_fd_pr__pfet_01v8_hvt");
    EXPECT_EQ(sweep.sections, (std::vector<std::string>{"tt", "ff", "ss", "sf", "fs"}));
    EXPECT_DOUBLE_EQ(sweep.width, 1.0);
    EXPECT_DOUBLE_EQ(sweep.length, 0.15);
    EXPECT_DOUBLE_EQ(sweep.stop, 1.80);
    EXPECT_DOUBLE_EQ(sweep.temperature, 100);
    EXPECT_TRUE(contains(config.startup, "libs.tech/ngspice/spinit")) << config.startup;
    EXPECT_FALSE(Config::load(epoch::support::source_dir() + "/config/asap7.toml").device_threshold);

    // an NMOS card, no section, a width of 0 and a kit without units all fail
    std::string message = failure_of([] { load_sky130_edited({{"device      = \"sky130_fd_pr__pfet_01v8_hvt\"", "device      = \"sky130_fd_pr__nfet_01v8\""}}); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__nfet_01v8 is not a PMOS of [kit] pmos")) << message;
    message = failure_of([] { load_sky130_edited({{"sections    = [\"tt\", \"ff\", \"ss\", \"sf\", \"fs\"]", "sections    = []"}}); });
    EXPECT_TRUE(contains(message, "[threshold]: no section")) << message;
    message = failure_of([] { load_sky130_edited({{"width_um    = 1.0", "width_um    = 0"}}); });
    EXPECT_TRUE(contains(message, "width_um must be above 0")) << message;
    message = failure_of([] { load_sky130_edited({{"device_scale = 1e-6\n", ""}}); });
    EXPECT_TRUE(contains(message, "device_scale must give the units")) << message;
    message = failure_of([] { load_sky130_edited({{"length_um   = 0.15\ntemperature = 100", "length_um   = 0.15"}}); });
    EXPECT_TRUE(contains(message, "[threshold]")) << message;
    EXPECT_TRUE(contains(message, "temperature")) << message;
}

TEST(Sky130Config, Asap7StillNeedsEveryBuildSection) {
    Config config = Config::load(epoch::support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.flavours.size(), 3u);
    EXPECT_EQ(config.flavour_names(), (std::vector<std::string>{"L", "R", "SL"}));
    EXPECT_EQ(config.full_name("INVx8", "R"), "INVx8_ASAP7_75t_R");
    EXPECT_FALSE(config.osdi.empty());
    EXPECT_FALSE(config.lef_pattern.empty());
    EXPECT_EQ(config.sample.cells.size(), 8u);
    EXPECT_EQ(config.differences, "tests/cases/kit_differences.toml");
    EXPECT_EQ(config.netlist_rules.power, "VDD");
    EXPECT_EQ(config.netlist_rules.ground, "VSS");
    EXPECT_TRUE(config.netlist_rules.bulks.empty());

    using epoch::support::load_project_edited;
    // a misspelt section is refused, not taken for one left out
    for (const char* section : {"[chain]", "[mapping]", "[fanout]", "[candidates]", "[characterise]", "[probabilities]", "[flavours]"}) {
        SCOPED_TRACE(section);
        std::string renamed = std::string("[unread_") + (section + 1);
        std::string message = failure_of([&] { load_project_edited("asap7_sections", {{section, renamed}}); });
        EXPECT_TRUE(contains(message, "unknown table " + renamed)) << message;
    }
    for (const char* section : {"chain", "mapping", "fanout", "candidates", "unequal_loads", "rings"}) config.need(section);
    EXPECT_FALSE(config.models_by_section);
    EXPECT_EQ(config.model_section("tt"), "");
    std::string message = failure_of([] { load_project_edited("asap7_sections", {{"osdi    =", "unread  ="}}); });
    EXPECT_TRUE(contains(message, "osdi must be a string")) << message;
    message = failure_of([] { load_project_edited("asap7_sections", {{"lef     =", "unread  ="}}); });
    EXPECT_TRUE(contains(message, "lef must be a string")) << message;
    message = failure_of([] { load_project_edited("asap7_sections", {{"_{vt}_{process}_nldm_220122", "_RVT_{process}_nldm_220122"}}); });
    EXPECT_TRUE(contains(message, "has no {vt}")) << message;
}

TEST(Sky130Config, BuildSectionsWithoutASetOrAGarbledKitFail) {
    Config kit = load_kit_only();
    EXPECT_TRUE(kit.sample.cells.empty());
    EXPECT_TRUE(kit.release.cells.empty());
    std::string message = failure_of([] { load_kit_only("\n[chain]\ninput_slew_ps = 20\n"); });
    EXPECT_TRUE(contains(message, "[chain] is read only by a configuration with [sample] and [release]")) << message;

    // a build reads models whole with the OSDI, or by section; names its
    // libraries without flavours; and lists none in its sets
    message = failure_of([] { load_sky130_edited({{"models_by_section = true", "models_by_section = false"}}); });
    EXPECT_TRUE(contains(message, "osdi must be a string")) << message;
    message = failure_of([] { load_sky130_edited({{"models_by_section = true", "models_by_section = 1"}}); });
    EXPECT_TRUE(contains(message, "models_by_section is true or false")) << message;
    message = failure_of([] { load_sky130_edited({{"library      = \"sky130_fd_sc_hd\"", ""}}); });
    EXPECT_TRUE(contains(message, "[flavours]")) << message;
    message = failure_of([] { load_sky130_edited({{"[sample]\n", "[sample]\nflavours = [\"R\"]\n"}}); });
    EXPECT_TRUE(contains(message, "[sample]: the kit has no flavours to list")) << message;
    EXPECT_EQ(sky130().slew_splits, 2);
    for (const char* splits : {"slew_splits    = 0", "slew_splits    = 9", "slew_splits    = 1.5"}) {
        message = failure_of([&] { load_sky130_edited({{"slew_splits    = 2", splits}}); });
        EXPECT_TRUE(contains(message, "slew_splits must be a whole number from 1 to 8")) << message;
    }
    EXPECT_EQ(load_sky130_edited({{"slew_splits    = 2\n", ""}}).slew_splits, 1);
    message = failure_of([] { load_sky130_edited({}, "\n[nokit]\nname = 1\n"); });
    EXPECT_TRUE(contains(message, "unknown table [nokit]")) << message;

    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"ground       = \"VGND\"", "ground       = \"VPWR\""},
        {"pwell        = \"VNB\"", "pwell        = \"VGND\""},
        {"pwell        = \"VNB\"", "pwell        = \"VPB\""},
        {"pwell        = \"VNB\"", "pwell        = \"\""},
        {"device_scale = 1e-6", "device_scale = 0"},
        {"device_scale = 1e-6", "device_scale = \"1u\""},
        {"pmos         = [\"sky130_fd_pr__pfet_01v8_hvt\"]", "pmos         = [\"sky130_fd_pr__nfet_01v8\"]"},
        {"pmos         = [\"sky130_fd_pr__pfet_01v8_hvt\"]", "pmos         = []"},
        {"_{process_lower}_{temperature}C", "_{vt}_{process_lower}_{temperature}C"},
        {"_{process_lower}_{temperature}C", "_tt_{temperature}C"},
    };
    for (const auto& [from, to] : garbled) {
        SCOPED_TRACE(to);
        message = failure_of([&] { load_sky130_edited({{from, to}}); });
        EXPECT_TRUE(contains(message, "[kit]")) << message;
    }
}

// ---------------------------------------------------------------------------
// Reader and ngspice preparation
// ---------------------------------------------------------------------------

TEST(Sky130Reader, XDevicesWithSizesAndBulkPins) {
    Cell cell = epoch::flatten(style_cells(), "SKY_INV", sky130().netlist_rules);
    EXPECT_EQ(cell.inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(cell.outputs, std::vector<std::string>{"Y"});
    EXPECT_EQ(cell.vdd_port, "VPWR");
    EXPECT_EQ(cell.vss_port, "VGND");
    EXPECT_EQ(cell.bulk_ports, (std::vector<std::string>{"VPB", "VNB"}));
    ASSERT_EQ(cell.devices.size(), 2u);
    const epoch::Device& n = cell.devices[0];
    const epoch::Device& p = cell.devices[1];
    EXPECT_EQ(n.channel, Channel::n);
    EXPECT_EQ(p.channel, Channel::p);
    EXPECT_EQ(n.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_NEAR(n.width, 0.65e-6, 1e-15);
    EXPECT_NEAR(n.length, 0.15e-6, 1e-15);
    EXPECT_NEAR(p.width, 1.0e-6, 1e-15);
    EXPECT_NEAR(p.length, 0.15e-6, 1e-15);
    EXPECT_EQ(n.drain, cell.vss);
    EXPECT_EQ(p.drain, cell.vdd);
    EXPECT_EQ(n.bulk, cell.net_of("VNB"));
    EXPECT_EQ(p.bulk, cell.net_of("VPB"));

    Discovery found = epoch::discover(cell);
    EXPECT_EQ(found.functions, std::vector<std::string>{"!A"});
    EXPECT_EQ(arc_rows(found), std::vector<std::string>{"A->Y negative_unate 1"});
}

TEST(Sky130Reader, PreparedNetlistKeepsXDevicesInMicrometres) {
    std::string text = epoch::prepare_for_ngspice(style_cells(), "SKY_INV", sky130().netlist_rules);
    EXPECT_TRUE(contains(text, ".subckt SKY_INV A VGND VNB VPB VPWR Y\n")) << text;
    EXPECT_TRUE(contains(text, "X0 vgnd a y vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")) << text;
    EXPECT_TRUE(contains(text, "X1 vpwr a y vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")) << text;
    EXPECT_FALSE(contains(text, "u ")) << text;

    // the inner stage comes along, and no device subcircuit is looked for
    text = epoch::prepare_for_ngspice(style_cells(), "SKY_NAND2", sky130().netlist_rules);
    EXPECT_TRUE(contains(text, ".subckt SKY_PULLUP P VPWR VPB Y\n")) << text;
    EXPECT_TRUE(contains(text, "sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n")) << text;
    EXPECT_FALSE(contains(text, ".subckt sky130_fd_pr__")) << text;

    Discovery found = epoch::discover(epoch::flatten(style_cells(), "SKY_NAND2", sky130().netlist_rules));
    EXPECT_EQ(found.functions, std::vector<std::string>{"!A | !B"});
    EXPECT_EQ(arc_rows(found), (std::vector<std::string>{"A->Y negative_unate 1", "B->Y negative_unate 1"}));
}

TEST(Sky130Reader, UnknownDeviceOrGarbledSizeFails) {
    const std::string path = cases + "sky130_style.sp";
    const NetlistRules& rules = sky130().netlist_rules;
    struct Case {
        const char* cell;
        int line;
        const char* says;
    };
    const std::vector<Case> failing = {
        {"SKY_UNKNOWN", 24, "sky130_fd_pr__nfet_g5v0d10v5, which is no device of the kit either"},
        {"SKY_GARBLED_W", 30, "w=abcu is not a size above 0"},
        {"SKY_NO_L", 36, "no l on the device sky130_fd_pr__nfet_01v8"},
    };
    for (const Case& each : failing) {
        SCOPED_TRACE(each.cell);
        std::string where = path + ":" + std::to_string(each.line) + ":";
        std::string message = failure_of([&] { epoch::flatten(style_cells(), each.cell, rules); });
        EXPECT_TRUE(contains(message, where)) << message;
        EXPECT_TRUE(contains(message, each.says)) << message;
        message = failure_of([&] { epoch::prepare_for_ngspice(style_cells(), each.cell, rules); });
        EXPECT_TRUE(contains(message, where)) << message;
        EXPECT_TRUE(contains(message, each.says)) << message;
    }

    std::string message = failure_of([&] { epoch::flatten(style_cells(), "SKY_THREE_NODES", rules); });
    EXPECT_TRUE(contains(message, path + ":49:")) << message;
    EXPECT_TRUE(contains(message, "gives 3 nodes to the device sky130_fd_pr__nfet_01v8")) << message;

    message = failure_of([&] { epoch::flatten(style_cells(), "SKY_BULK_ON_GATE", rules); });
    EXPECT_TRUE(contains(message, "bulk pin VPB reaches a device gate")) << message;
}

TEST(Sky130Reader, ADescriptionThatDoesNotFitTheCellFails) {
    // the ASAP7 defaults know no sky130_fd_pr__ device
    std::string message = failure_of([] { epoch::flatten(style_cells(), "SKY_INV"); });
    EXPECT_TRUE(contains(message, "sky130_fd_pr__nfet_01v8")) << message;

    NetlistRules rules = sky130().netlist_rules;
    rules.bulks.push_back("VNW");
    message = failure_of([&] { epoch::flatten(style_cells(), "SKY_INV", rules); });
    EXPECT_TRUE(contains(message, "the ports hold no bulk pin VNW")) << message;

    // without its bulk pins VPB and VNB reach neither gate nor channel
    rules = sky130().netlist_rules;
    rules.bulks.clear();
    message = failure_of([&] { epoch::flatten(style_cells(), "SKY_INV", rules); });
    EXPECT_TRUE(contains(message, "port VNB is neither input nor output")) << message;

    rules = sky130().netlist_rules;
    rules.device_scale = 0;
    message = failure_of([&] { epoch::flatten(style_cells(), "SKY_INV", rules); });
    EXPECT_TRUE(contains(message, "no device_scale")) << message;

    rules = sky130().netlist_rules;
    rules.power = "VDD";
    message = failure_of([&] { epoch::flatten(style_cells(), "SKY_INV", rules); });
    EXPECT_TRUE(contains(message, "the ports hold no VDD and VGND")) << message;
}

// ---------------------------------------------------------------------------
// Discovery of the kit's cells
// ---------------------------------------------------------------------------

TEST(Sky130Discovery, KitCellsAgainstHandExpectations) {
    Discovery inverter = kit_discovery("inv_1");
    EXPECT_EQ(inverter.inputs, std::vector<std::string>{"A"});
    EXPECT_EQ(inverter.outputs, std::vector<std::string>{"Y"});
    EXPECT_EQ(arc_rows(inverter), std::vector<std::string>{"A->Y negative_unate 1"});
    EXPECT_EQ(inverter.pmos.size(), 1u);

    Discovery nand = kit_discovery("nand2_1");
    EXPECT_EQ(nand.functions, std::vector<std::string>{"!A | !B"});
    EXPECT_EQ(arc_rows(nand), (std::vector<std::string>{"A->Y negative_unate 1", "B->Y negative_unate 1"}));

    // Y = !((A1 & A2) | B1 | C1): A1 needs A2 high and B1, C1 low; B1 needs
    // C1 low and A1 & A2 low, three states, and C1 the same with B1
    Discovery aoi = kit_discovery("a211oi_1");
    EXPECT_EQ(aoi.inputs, (std::vector<std::string>{"A1", "A2", "B1", "C1"}));
    EXPECT_EQ(arc_rows(aoi), (std::vector<std::string>{"A1->Y negative_unate 1", "A2->Y negative_unate 1", "B1->Y negative_unate 3",
                                                       "C1->Y negative_unate 3"}));

    // the kit's majority does not invert, where ASAP7's MAJIxp5 does
    Discovery majority = kit_discovery("maj3_1");
    EXPECT_EQ(majority.outputs, std::vector<std::string>{"X"});
    EXPECT_EQ(arc_rows(majority),
              (std::vector<std::string>{"A->X positive_unate 2", "B->X positive_unate 2", "C->X positive_unate 2"}));
}

// FAx1's CON drives its SN stage; fa_1 drives SUM and COUT each from its own
// inverter, so neither output reaches a gate inside the cell
TEST(Sky130Discovery, FullAdderOutputsDriveNoGateInside) {
    Cell cell = epoch::flatten(kit_cells(), "sky130_fd_sc_hd__fa_1", sky130().netlist_rules);
    EXPECT_EQ(cell.inputs, (std::vector<std::string>{"A", "B", "CIN"}));
    EXPECT_EQ(cell.outputs, (std::vector<std::string>{"COUT", "SUM"}));
    EXPECT_EQ(cell.devices.size(), 28u);
    for (const std::string& output : cell.outputs)
        for (const epoch::Device& device : cell.devices) EXPECT_NE(device.gate, cell.net_of(output)) << output << " " << device.path;

    Discovery found = epoch::discover(cell);
    EXPECT_EQ(arc_rows(found), (std::vector<std::string>{"A->COUT positive_unate 2", "B->COUT positive_unate 2", "CIN->COUT positive_unate 2",
                                                         "A->SUM non_unate 4", "B->SUM non_unate 4", "CIN->SUM non_unate 4"}));
}

TEST(Sky130Discovery, CompareKitPassesOnTheListedDifferencesAlone) {
    std::ostringstream out;
    int status = epoch::compare_kit(sky130(), {}, {}, cases + "sky130_kit_differences.toml", out);
    std::string text = out.str();
    EXPECT_EQ(status, 0) << text;
    for (const char* cell : {"inv_8", "nand4_1", "nand2_1", "nor2_1", "inv_1"})
        EXPECT_TRUE(contains(text, epoch::padded(std::string("sky130_fd_sc_hd__") + cell, 25) + " agrees\n")) << cell << "\n" << text;
    EXPECT_TRUE(contains(text, "sky130_fd_sc_hd__fa_1     27 differences\n")) << text;
    EXPECT_FALSE(contains(text, "NOT LISTED")) << text;
    EXPECT_TRUE(contains(text, "9 cells: 5 agree, 49 differences, 49 listed, 0 not listed, 0 stale entries: PASS")) << text;

    // with no list every one of them fails the comparison
    std::string empty = epoch::support::scratch("sky130_compare") + "/none.toml";
    epoch::write_file_atomic(empty, "");
    out.str("");
    EXPECT_EQ(epoch::compare_kit(sky130(), {}, {}, empty, out), 1);
    EXPECT_TRUE(contains(out.str(), "49 not listed")) << out.str();
}

// ---------------------------------------------------------------------------
// Decks
// ---------------------------------------------------------------------------

TEST(Sky130Decks, SuppliesAndBulksAreRailsAndTheSectionIsLoadedOnce) {
    const Config& config = sky130();
    epoch::Paths paths;
    paths.kit_library = config.kit_library;
    std::string name = "sky130_fd_sc_hd__inv_1";
    for (const char* corner : {"ref_tt_1p80v_25c", "fresh_tt_1p80v_100c"}) {
        SCOPED_TRACE(corner);
        epoch::KitLibrary kit = epoch::corner_kit(config, "", corner, {name});
        epoch::DeckContext context = epoch::deck_context(config, paths, corner, kit);
        EXPECT_EQ(context.section, "tt");
        EXPECT_DOUBLE_EQ(context.header.time_scale, 1e-9);
        EXPECT_DOUBLE_EQ(context.header.slew_lower_rise, 20);
        EXPECT_DOUBLE_EQ(context.header.slew_upper_fall, 80);

        epoch::CellContext cell;
        cell.found = kit_discovery("inv_1");
        cell.netlist = epoch::prepare_for_ngspice(kit_cells(), name, config.netlist_rules);
        cell.ports = SpiceLibrary::parse(cell.netlist, "prepared").ports(name);
        ASSERT_EQ(cell.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));

        epoch::ArcSweep sweep;
        epoch::Job job = epoch::arc_job(context, cell, cell.found.arcs.at(0), cell.found.arcs.at(0).states.at(0), {20e-12}, {5e-15}, 20e-12, sweep);
        EXPECT_EQ(job.section, "tt");
        EXPECT_TRUE(contains(job.deck, "\n.lib \"" + config.models("tt") + "\" tt\n")) << job.deck.substr(0, 400);
        EXPECT_FALSE(contains(job.deck, ".include"));
        EXPECT_TRUE(contains(job.deck, "\nxdut a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"));
        std::string label;
        epoch::Job cap = epoch::pin_cap_job(context, cell, 0, 0, 20e-12, 5e-15, 1e-9, label);
        EXPECT_EQ(cap.section, "tt");
        EXPECT_TRUE(contains(cap.deck, "\nxdut a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n"));
    }
}

TEST(Sky130Decks, ModelLineAndPortNodes) {
    epoch::DeckContext context;
    context.models_path = "/models/nokit.lib";
    EXPECT_EQ(epoch::model_load_line(context), ".include \"/models/nokit.lib\"");
    context.section = "tt";
    EXPECT_EQ(epoch::model_load_line(context), ".lib \"/models/nokit.lib\" tt");
    context.models_path = "models/nokit.lib";
    EXPECT_THROW(epoch::model_load_line(context), epoch::Error);
    context.section.clear();
    context.models_path = "/models/no\"kit.lib";
    EXPECT_THROW(epoch::model_load_line(context), epoch::Error);

    // a port that no rule names keeps its own name
    context.port_nodes = {{"vpwr", "vdd"}, {"vgnd", "vss"}};
    EXPECT_EQ(epoch::port_node(context, "VPWR"), "vdd");
    EXPECT_EQ(epoch::port_node(context, "VGND"), "vss");
    EXPECT_EQ(epoch::port_node(context, "VPB"), "vpb");
    EXPECT_EQ(epoch::port_node(context, "A"), "a");
}

// fa_1's outputs each come from an inverter of their own, so every output's
// arcs are run with the other output heavy and light

TEST(Sky130UnequalLoads, EveryOutputOfTheFullAdderIsACase) {
    Discovery found = kit_discovery("fa_1");
    size_t states = 0;
    for (const Arc& arc : found.arcs) states += arc.states.size();
    EXPECT_EQ(states, 18u);  // three inputs to COUT in two states, to SUM in four
    std::vector<epoch::PlannedRun> plan = epoch::plan_unequal_loads(found, 156.565e-15, 0.5e-15, 53.1329e-12);
    ASSERT_EQ(plan.size(), 2 * states + 2);
    for (size_t k = 0; k < 2 * states; ++k) {
        EXPECT_FALSE(plan[k].equal);
        ASSERT_EQ(plan[k].run.loads.size(), 2u);
        EXPECT_DOUBLE_EQ(plan[k].run.loads[0] + plan[k].run.loads[1], 157.065e-15);
    }
    EXPECT_TRUE(plan[2 * states].equal && plan[2 * states + 1].equal);
    EXPECT_TRUE(contains(failure_of([] { epoch::plan_unequal_loads(kit_discovery("inv_1"), 156.565e-15, 0.5e-15, 53.1329e-12); }),
                         "one output"));
}

// Each input edge from its own operating point: nor2_1's A to Y rise at
// 428.6 ps and 0.5 fF through the table deck against a deck written here
// that holds A high at its operating point and lets it fall once. In
// sequence, after A's rise, the PMOS stack's inner node is still at 0.74 V
// and the rise slew reads 77.78 ps; from the operating point (0.48 V) it is
// 74.2 ps, as in signoff's own run.

TEST(Sky130Decks, EachEdgeFromItsOperatingPointAgainstAHandDeck) {
    const Config& config = sky130();
    ASSERT_TRUE(config.edges_from_operating_point);
    epoch::Paths paths;
    paths.kit_library = config.kit_library;
    paths.decks = epoch::support::source_dir() + "/decks";
    paths.build = epoch::support::scratch("sky130-op-deck");
    std::string name = "sky130_fd_sc_hd__nor2_1";
    epoch::KitLibrary kit = epoch::corner_kit(config, "", "ref_tt_1p80v_25c", {name});
    epoch::DeckContext context = epoch::deck_context(config, paths, "ref_tt_1p80v_25c", kit);
    ASSERT_TRUE(context.edges_from_operating_point);

    epoch::CellContext cell;
    cell.found = kit_discovery("nor2_1");
    cell.netlist = epoch::prepare_for_ngspice(kit_cells(), name, config.netlist_rules);
    cell.ports = SpiceLibrary::parse(cell.netlist, "prepared").ports(name);
    const Arc& arc = cell.found.arcs.at(0);
    ASSERT_EQ(arc.related, "A");
    epoch::ArcSweep sweep;
    epoch::Job table = epoch::arc_job(context, cell, arc, arc.states.at(0), {428.6e-12}, {0.5e-15}, 100e-12, sweep);
    EXPECT_TRUE(contains(table.deck, "pwl(0 {vfrom} 10e-12 {vfrom} {10e-12+ramp} {vto})"));

    // A falls over 428.6 / 0.6 ps from its operating point; 20% to 80% of 1.8 V is 0.36 to 1.44 V
    epoch::Job hand;
    hand.name = "nor2_1 A fall from its operating point, the test's own deck";
    hand.section = "tt";
    hand.deck = "* nor2_1 A fall from its operating point\n" + epoch::model_load_line(context) + "\n.temp 25\n"
                ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n" + cell.netlist +
                "\nvvdd vdd 0 1.8\nvb b 0 0\nva a 0 pwl(0 1.8 100p 1.8 814.33333p 0)\n"
                "xdut a b vss vss vdd vdd y sky130_fd_sc_hd__nor2_1\nvvss vss 0 0\ncl y 0 0.5f\n"
                ".control\ntran 0.5p 8n 0 1p\n"
                "meas tran d trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=last\n"
                "meas tran s trig v(y) val=0.36 rise=last targ v(y) val=1.44 rise=last\n"
                "echo \"@hand $&d $&s\"\nquit\n.endc\n.end\n";
    hand.points = 1;
    hand.check = [](const std::string& output) {
        if (output.find("@hand ") == std::string::npos) throw epoch::Error("no @hand line");
    };

    // the loads deck of the unequal-load check, on the same point
    epoch::LoadsRun run;
    run.input = 0;
    run.side = 0;
    run.loads = {0.5e-15};
    run.slew = 428.6e-12;
    epoch::LoadsSweep loads_sweep;
    epoch::Job loads = epoch::loads_job(context, cell, run, 1e-9, loads_sweep);
    EXPECT_TRUE(contains(loads.deck, "* loads_op.sp"));

    epoch::Pool pool(epoch::pool_settings(config, paths, context));
    std::vector<epoch::JobResult> results = pool.run({table, hand, loads});
    std::vector<epoch::PointReading> readings = epoch::read_arc_output(results[0].output, sweep);
    ASSERT_EQ(readings.size(), 1u);
    std::istringstream line(results[1].output.substr(results[1].output.find("@hand ") + 6));
    double delay = 0, slew = 0;
    line >> delay >> slew;
    // the falling input is the deck's second edge, Y's rise
    EXPECT_NEAR(readings[0].second_delay, delay, 0.001 * delay);
    EXPECT_NEAR(readings[0].second_slew, slew, 0.005 * slew);
    EXPECT_NEAR(slew, 74.2e-12, 0.5e-12);
    EXPECT_NEAR(delay, 159.8e-12, 0.5e-12);

    std::vector<epoch::EdgeDelay> delays = epoch::read_loads_output(results[2].output, loads_sweep);
    ASSERT_EQ(delays.size(), 2u);
    for (const epoch::EdgeDelay& one : delays) {
        SCOPED_TRACE(one.edge.input_edge);
        double expected = one.edge.input_edge == "fall" ? readings[0].second_delay : readings[0].first_delay;
        EXPECT_NEAR(one.delay, expected, 0.002 * expected);
    }
}

TEST(Sky130Decks, SettledChecksHoldEveryOutputAtTheEndOfEachRun) {
    Discovery found = kit_discovery("fa_1");
    // A rising with B=1 CIN=0 moves COUT and SUM; both are judged at the end of each run
    std::string rise = epoch::settled_checks(found, 0, 0b010, 1.8, 0, false);
    std::string fall = epoch::settled_checks(found, 0, 0b010, 1.8, 0, true);
    for (const std::string& out : {std::string("cout"), std::string("sum")}) {
        EXPECT_TRUE(contains(rise, "let vmid_" + out + " = v(" + out + ")[length(time) - 1]")) << rise;
        EXPECT_TRUE(contains(fall, "let vend_" + out + " = v(" + out + ")[length(time) - 1]")) << fall;
    }
    EXPECT_NE(rise, fall);
}
