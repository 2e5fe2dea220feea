// ---------------------------------------------------------------------------
// test_ageing.cpp  NBTI law, duty, aged netlists and pairing
// ---------------------------------------------------------------------------
#include <cmath>
#include <fstream>

#include <gtest/gtest.h>

#include "ageing/aged_netlist.h"
#include "ageing/duty.h"
#include "ageing/nbti.h"
#include "base/config.h"
#include "discover/arcs.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "kit_cell.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

std::string gate_low_table() { return read_file(support::source_dir() + "/tests/cases/gate_low.toml"); }

std::string write_scratch(const std::string& folder, const std::string& name, const std::string& text) {
    std::string path = support::scratch(folder) + "/" + name;
    std::ofstream(path) << text;
    return path;
}

// a two-PMOS cell in the prepared form
const char* small_cell =
    ".subckt CELL VSS VDD A B Y\n"
    "NM0 y a vss vss nmos_rvt l=2e-08 nfin=2\n"
    "NM1 vdd a y vdd pmos_rvt l=2e-08 nfin=2\n"
    "NM2 vdd b y vdd pmos_rvt l=2e-08 nfin=2\n"
    ".ends CELL\n"
    ".subckt PM_CELL%1 vss 1 2\n"
    "r1 1 2 10\n"
    ".ends PM_CELL%1\n";

}  // namespace

// ---------------------------------------------------------------------------
// NBTI law
// ---------------------------------------------------------------------------

TEST(Nbti, DutyZeroAndOne) {
    NbtiModel model;
    EXPECT_EQ(model.shift(0), 0.0);
    EXPECT_NEAR(model.shift(1), 0.10, 1e-12);
}

TEST(Nbti, DutyOutsideZeroToOneFails) {
    NbtiModel model;
    EXPECT_TRUE(contains(failure_of([&] { model.shift(-0.01); }), "outside 0 to 1"));
    EXPECT_TRUE(contains(failure_of([&] { model.shift(1.01); }), "outside 0 to 1"));
}

TEST(Nbti, RecoveryClampJustBelowAndAboveOneSecond) {
    NbtiModel model;
    double below = 1 - 0.999 / model.lifetime;
    double above = 1 - 1.001 / model.lifetime;
    EXPECT_EQ(model.shift(below), model.stress(below * model.lifetime));
    double stressed = model.stress(above * model.lifetime);
    EXPECT_LT(model.shift(above), stressed);
    EXPECT_NEAR(model.shift(above), stressed * (1 - model.b() * std::log10((1 - above) * model.lifetime)), 1e-15);
    EXPECT_EQ(model.relax(0.05, 0.999), 0.05);
    EXPECT_LT(model.relax(0.05, 1.001), 0.05);
}

TEST(Nbti, StatedFiguresRecomputed) {
    ModelCheck check = check_model(NbtiModel{});
    EXPECT_TRUE(check.pass) << check.text;
    EXPECT_NEAR(check.figures.five_year_static, 8.909, 5e-4);
    EXPECT_NEAR(check.figures.decade_duty_half, 8.642, 5e-4);
    EXPECT_NEAR(check.figures.decade_duty_half_points, 5.909, 5e-4);
    EXPECT_NEAR(check.figures.b_points, 0.0411, 5e-5);
    // 0.03 / log10(1.5768e8) = 0.03 / 8.197776
    EXPECT_NEAR(NbtiModel{}.b(), 3.65953e-3, 5e-9);
    EXPECT_TRUE(contains(check.text, "not reproduced"));
}

TEST(Nbti, AnotherCalibrationFailsTheRecomputation) {
    NbtiModel model;
    model.static_shift = 0.11;
    EXPECT_FALSE(check_model(model).pass);
    model = NbtiModel{};
    model.recovered = 0.06;
    EXPECT_FALSE(check_model(model).pass);
}

// Hand calculation: duty 0.1 stresses for 3.1536e7 s and relaxes for
// 2.83824e8 s. 0.1 x 0.1^(1/6) = 0.068129; B = 0.03 / log10(1.5768e8) =
// 0.0036596; 1 - B x log10(2.83824e8) = 1 - 0.0036596 x 8.45305 = 0.969066;
// the shift is 0.066022 of Vth0.
TEST(Nbti, ShiftAtDutyOneTenthAgainstAHandCalculation) {
    EXPECT_NEAR(NbtiModel{}.shift(0.1), 0.066022, 2e-6);
}

// Hand calculation at 1e8 s with A kept at its ten-year calibration:
// continuous, 0.1 x (1e8 / 3.1536e8)^(1/6) = 0.1 x 0.825785 = 8.258%;
// duty 0.5, 0.1 x (5e7 / 3.1536e8)^(1/6) = 7.3571% relaxed by
// 1 - 0.0036596 x log10(5e7) = 0.971826, so 7.150%. A law that divided by
// the shorter age would give 10% and 8.658% here.
TEST(Nbti, ShorterAgeAgesLessWithTheSameCalibration) {
    NbtiModel model;
    EXPECT_NEAR(100 * model.shift_at(1, 1e8), 8.258, 5e-4);
    EXPECT_NEAR(100 * model.shift_at(0.5, 1e8), 7.150, 5e-4);
    EXPECT_NEAR(100 * model.shift_at(1, model.lifetime), 10.0, 1e-9);
    EXPECT_EQ(model.shift_at(0.5, model.lifetime), model.shift(0.5));
    EXPECT_LT(model.shift_at(0.5, 1e8), model.shift(0.5));
}

TEST(Nbti, AgeNotAboveZeroFails) {
    NbtiModel model;
    EXPECT_TRUE(contains(failure_of([&] { model.shift_at(0.5, 0); }), "not above 0"));
    EXPECT_TRUE(contains(failure_of([&] { model.shift_at(0.5, -1); }), "not above 0"));
}

// the factor scales A and so every shift, at any duty and age
TEST(Nbti, FactorScalesTheShift) {
    NbtiModel typical, fast;
    fast.factor = 3;
    EXPECT_NEAR(fast.shift(0.5), 3 * typical.shift(0.5), 1e-15);
    EXPECT_NEAR(fast.shift_at(0.5, 1e8), 3 * typical.shift_at(0.5, 1e8), 1e-15);
    EXPECT_FALSE(check_model(fast).pass);
}

// ---------------------------------------------------------------------------
// stress duty
// ---------------------------------------------------------------------------

TEST(Duty, EveryStateAndNone) {
    EXPECT_EQ(stress_duty({}, {0.3, 0.6}), 0.0);
    EXPECT_NEAR(stress_duty({0, 1, 2, 3}, {0.3, 0.6}), 1.0, 1e-15);
}

TEST(Duty, UnequalProbabilitiesInBothOrders) {
    // gate low whenever the first input is 0
    EXPECT_NEAR(stress_duty({0, 2}, {0.9, 0.2}), 0.1, 1e-15);
    EXPECT_NEAR(stress_duty({0, 2}, {0.2, 0.9}), 0.8, 1e-15);
    // gate low only with both inputs at 0
    EXPECT_NEAR(stress_duty({0}, {0.9, 0.2}), 0.1 * 0.8, 1e-15);
    EXPECT_NEAR(stress_duty({0}, {0.2, 0.9}), 0.8 * 0.1, 1e-15);
}

TEST(Duty, RepeatedOrOutOfRangeVectorFails) {
    EXPECT_TRUE(contains(failure_of([] { stress_duty({1, 1}, {0.5, 0.5}); }), "given twice"));
    EXPECT_TRUE(contains(failure_of([] { stress_duty({4}, {0.5, 0.5}); }), "past the cell's inputs"));
}

TEST(Duty, ProbabilityOutsideZeroToOneIsRefusedWithItsPin) {
    std::string path = write_scratch("duty-range", "p.toml", "[probabilities]\ndefault = 0.5\n[probabilities.NAND4xp25]\nA = 0.9\nB = 1.2\n");
    std::string message = failure_of([&] { load_probabilities(path); });
    EXPECT_TRUE(contains(message, "NAND4xp25 pin B")) << message;
    EXPECT_TRUE(contains(message, "outside 0 to 1")) << message;

    path = write_scratch("duty-negative", "p.toml", "[probabilities]\ndefault = -0.1\n");
    EXPECT_TRUE(contains(failure_of([&] { load_probabilities(path); }), "default"));
}

TEST(Duty, UnknownPinIsRefused) {
    std::string path = write_scratch("duty-pin", "p.toml", "[probabilities]\ndefault = 0.5\n[probabilities.NAND4xp25]\nE = 0.9\n");
    Probabilities stated = load_probabilities(path);
    std::string message = failure_of([&] { input_probabilities(stated, "NAND4xp25_ASAP7_75t_R", {"A", "B", "C", "D"}); });
    EXPECT_TRUE(contains(message, "no input pin E")) << message;
}

// NAND4xp25 with p_A = 0.9 and 0.5 elsewhere, from discovery of the kit
// netlist: A's PMOS is stressed while A is 0, a tenth of the time, and
// every other PMOS half of it. The table read off the netlist gives the same.
TEST(Duty, Nand4PmosOfAWithPA09) {
    std::string name = "NAND4xp25_ASAP7_75t_R";
    SpiceLibrary library = SpiceLibrary::read(support::kit_netlist("R"));
    Discovery found = discover(flatten(library, name));
    Probabilities stated;
    stated.cells["NAND4xp25"]["A"] = 0.9;
    std::vector<double> p = input_probabilities(stated, name, found.inputs);
    std::map<std::string, GateLowCell> table = read_gate_low_table(gate_low_table(), "gate_low.toml");
    ASSERT_EQ(table.at(name).inputs, found.inputs);

    int checked = 0;
    for (const PmosStress& stress : found.pmos) {
        double expected = stress.gate_net == "a" ? 0.1 : 0.5;
        EXPECT_NEAR(stress_duty(stress.gate_low, p), expected, 1e-12) << stress.device;
        for (const GateLowDevice& device : table.at(name).pmos)
            if (device.device == stress.device) {
                EXPECT_NEAR(stress_duty(device.low, p), expected, 1e-12) << stress.device;
                ++checked;
            }
    }
    EXPECT_EQ(checked, 4);
}

// discovery's gate-low states against the table read off the netlist, for
// every cell of the table in its own flavour's kit netlist
TEST(Duty, DiscoveryAgreesWithTheGateLowTable) {
    std::map<std::string, GateLowCell> table = read_gate_low_table(gate_low_table(), "gate_low.toml");
    ASSERT_EQ(table.size(), 25u);
    std::map<std::string, SpiceLibrary> libraries;
    size_t rows = 0;
    for (const auto& [cell, entry] : table) {
        std::string flavour = cell.substr(cell.rfind('_') + 1);
        if (!libraries.count(flavour)) libraries.emplace(flavour, SpiceLibrary::read(support::kit_netlist(flavour)));
        const SpiceLibrary& library = libraries.at(flavour);
        ASSERT_TRUE(library.has(cell)) << cell;
        check_gate_low_rows("gate_low.toml", cell, entry, top_devices(prepare_for_ngspice(library, cell), cell));

        Discovery found = discover(flatten(library, cell));
        ASSERT_EQ(found.inputs, entry.inputs) << cell;
        ASSERT_EQ(found.pmos.size(), entry.pmos.size()) << cell;
        for (const GateLowDevice& device : entry.pmos) {
            bool seen = false;
            for (const PmosStress& stress : found.pmos)
                if (stress.device == device.device) {
                    EXPECT_EQ(stress.gate_low, device.low) << cell << " " << device.device;
                    seen = true;
                }
            EXPECT_TRUE(seen) << cell << " " << device.device;
            ++rows;
        }
    }
    EXPECT_EQ(libraries.size(), 3u);
    EXPECT_EQ(rows, 105u);
}

// No PMOS gate of the five cells differs between the flavours in the kit
// netlists: L and SL hold R's devices, gate nets and gate-low states. A kit
// whose L or SL cell is wired otherwise fails here by name.
TEST(GateLowTable, LAndSlRowsEqualRsRows) {
    std::map<std::string, GateLowCell> table = read_gate_low_table(gate_low_table(), "gate_low.toml");
    auto same_flavour = [](std::string gate, const std::string& flavour) {
        std::string infix = "_ASAP7_75t_" + flavour + "%";
        size_t at = gate.find(infix);
        if (at != std::string::npos) gate.replace(at, infix.size(), "_ASAP7_75t_%");
        return gate;
    };
    int compared = 0;
    for (const std::string base : {"INVx8", "NAND4xp25", "AOI211xp5", "MAJIxp5", "XOR2xp5"}) {
        const GateLowCell& r = table.at(base + "_ASAP7_75t_R");
        for (const std::string flavour : {"L", "SL"}) {
            std::string cell = base + "_ASAP7_75t_" + flavour;
            const GateLowCell& other = table.at(cell);
            EXPECT_EQ(other.inputs, r.inputs) << cell;
            ASSERT_EQ(other.pmos.size(), r.pmos.size()) << cell;
            for (size_t k = 0; k < r.pmos.size(); ++k) {
                EXPECT_EQ(other.pmos[k].device, r.pmos[k].device) << cell;
                EXPECT_EQ(same_flavour(other.pmos[k].gate, flavour), same_flavour(r.pmos[k].gate, "R")) << cell << " " << r.pmos[k].device;
                EXPECT_EQ(other.pmos[k].low, r.pmos[k].low) << cell << " " << r.pmos[k].device;
                ++compared;
            }
        }
    }
    EXPECT_EQ(compared, 52);
    EXPECT_EQ(table.at("XOR2xp5_ASAP7_75t_SL").pmos.back().gate, "NOR of A and B (net PM_XOR2xp5_ASAP7_75t_SL%5)");
}

TEST(GateLowTable, GarbledOrMissingStateFails) {
    const char* head = "[CELL]\ninputs = [\"A\", \"B\"]\n[[CELL.pmos]]\ndevice = \"M1\"\ngate = \"A\"\n";
    EXPECT_EQ(read_gate_low_table(std::string(head) + "low = [\"A=0 B=0\", \"A=0 B=1\"]\n", "t").at("CELL").pmos[0].low,
              (std::vector<std::uint32_t>{0, 2}));
    auto fails = [&](const std::string& rest) { return failure_of([&] { read_gate_low_table(std::string(head) + rest, "t"); }); };
    EXPECT_TRUE(contains(fails("low = [\"A=0 B=2\"]\n"), "t: CELL M1: garbled state A=0 B=2"));
    EXPECT_TRUE(contains(fails("low = [\"B=0 A=0\"]\n"), "t: CELL M1: garbled state"));
    EXPECT_TRUE(contains(fails("low = [\"A=0\"]\n"), "t: CELL M1: a state must give every input"));
    EXPECT_TRUE(contains(fails("low = [\"A=0 B=1\", \"A=0 B=1\"]\n"), "t: CELL M1: state A=0 B=1 given twice"));
    EXPECT_TRUE(contains(fails("low = [1]\n"), "t: CELL M1: a state must give every input"));
    EXPECT_TRUE(contains(fails(""), "t: CELL M1: [[pmos]] needs device, gate and low"));
    EXPECT_TRUE(contains(fails("low = []\nlows = []\n"), "t: CELL M1: unknown key lows"));
    EXPECT_TRUE(contains(failure_of([&] { read_gate_low_table("[CELL\n", "t"); }), "t:"));
    EXPECT_TRUE(contains(failure_of([&] { read_gate_low_table("", "t"); }), "t: no cell"));
}

TEST(GateLowTable, GarbledRowOrCellIsNamed) {
    std::string cell = "[CELL]\ninputs = [\"A\", \"B\"]\n";
    std::string first = "[[CELL.pmos]]\ndevice = \"M1\"\ngate = \"A\"\nlow = [\"A=0 B=0\"]\n";
    auto fails = [&](const std::string& text) { return failure_of([&] { read_gate_low_table(text, "t"); }); };

    EXPECT_TRUE(contains(fails(cell + first + first), "t: CELL M1: a second row for one device"));
    EXPECT_TRUE(contains(fails(cell + first + "[[CELL.pmos]]\ngate = \"B\"\nlow = []\n"), "t: CELL row 2: [[pmos]] needs device"));
    EXPECT_TRUE(contains(fails(cell + first + "[[CELL.pmos]]\ndevice = 2\ngate = \"B\"\nlow = []\n"), "t: CELL row 2:"));
    EXPECT_TRUE(contains(fails(cell + "pins = 2\n" + first), "t: CELL: unknown key pins"));
    EXPECT_TRUE(contains(fails("[CELL]\ninputs = [\"A\", \"A\"]\n" + first), "t: CELL input A given twice"));
    EXPECT_TRUE(contains(fails("[CELL]\ninputs = [\"A\"]\n"), "t: CELL needs inputs and at least one [[pmos]]"));
    EXPECT_TRUE(contains(fails("CELL = 1\n"), "t: CELL needs inputs"));
}

// a state is a bit vector of the inputs; 16 inputs are read and 17 refused
TEST(GateLowTable, SixteenInputsAndNotSeventeen) {
    auto table = [](int count) {
        std::string inputs, state;
        for (int k = 0; k < count; ++k) {
            inputs += std::string(k ? ", " : "") + "\"P" + std::to_string(k) + "\"";
            state += std::string(k ? " " : "") + "P" + std::to_string(k) + (k + 1 == count ? "=1" : "=0");
        }
        return "[CELL]\ninputs = [" + inputs + "]\n[[CELL.pmos]]\ndevice = \"M1\"\ngate = \"P0\"\nlow = [\"" + state + "\"]\n";
    };
    EXPECT_EQ(read_gate_low_table(table(16), "t").at("CELL").pmos[0].low, std::vector<std::uint32_t>{1u << 15});
    EXPECT_TRUE(contains(failure_of([&] { read_gate_low_table(table(17), "t"); }), "t: CELL needs 1 to 16 inputs"));
}

// rows against the devices of a netlist: one PMOS with no row, a row for a
// device that the netlist lacks, a row for an NMOS
TEST(GateLowTable, MissingOrExtraRowAgainstTheNetlistIsNamed) {
    std::vector<DeviceLine> devices = top_devices(small_cell, "CELL");
    auto rows = [](const std::vector<std::string>& names) {
        GateLowCell entry;
        entry.inputs = {"A", "B"};
        for (const std::string& name : names) entry.pmos.push_back({name, "A", {0}});
        return entry;
    };
    check_gate_low_rows("t", "CELL", rows({"M1", "M2"}), devices);
    check_gate_low_rows("t", "CELL", rows({"M2", "M1"}), devices);

    std::string message = failure_of([&] { check_gate_low_rows("t", "CELL", rows({"M1"}), devices); });
    EXPECT_EQ(message, "t: CELL M2: a PMOS of the netlist with no row");
    message = failure_of([&] { check_gate_low_rows("t", "CELL", rows({"M2"}), devices); });
    EXPECT_EQ(message, "t: CELL M1: a PMOS of the netlist with no row");
    message = failure_of([&] { check_gate_low_rows("t", "CELL", rows({"M1", "M2", "M7"}), devices); });
    EXPECT_EQ(message, "t: CELL M7: a row for a device that the netlist lacks");
    message = failure_of([&] { check_gate_low_rows("t", "CELL", rows({"M0", "M1", "M2"}), devices); });
    EXPECT_EQ(message, "t: CELL M0: a row for a device of model nmos_rvt, which is no PMOS");
    message = failure_of([&] { check_gate_low_rows("t", "CELL", rows({"M0", "M1"}), devices); });
    EXPECT_TRUE(contains(message, "CELL M0: a row for a device of model nmos_rvt")) << message;
    EXPECT_TRUE(contains(message, "CELL M2: a PMOS of the netlist with no row")) << message;
}

// ---------------------------------------------------------------------------
// aged netlists
// ---------------------------------------------------------------------------

TEST(AgedNetlist, OneGateSourcePerPmosAndNmosUntouched) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.021}, {"M2", 0.018}});
    EXPECT_TRUE(contains(aged, "NM0 y a vss vss nmos_rvt l=2e-08 nfin=2\n"));
    EXPECT_TRUE(contains(aged, "NM1 vdd g_age_M1 y vdd pmos_rvt l=2e-08 nfin=2\nVAGE_M1 g_age_M1 a DC 0.021\n"));
    EXPECT_TRUE(contains(aged, "NM2 vdd g_age_M2 y vdd pmos_rvt l=2e-08 nfin=2\nVAGE_M2 g_age_M2 b DC 0.018\n"));
    EXPECT_TRUE(contains(aged, ".subckt PM_CELL%1 vss 1 2\nr1 1 2 10\n"));
}

TEST(AgedNetlist, MissingOrStrayShiftFails) {
    EXPECT_TRUE(contains(failure_of([] { aged_netlist(small_cell, "CELL", {{"M1", 0.02}}); }), "M2 has no threshold shift"));
    EXPECT_TRUE(contains(failure_of([] { aged_netlist(small_cell, "CELL", {{"M1", 0.02}, {"M2", 0.02}, {"M0", 0.02}}); }),
                         "M0, which is no PMOS"));
    EXPECT_TRUE(contains(failure_of([] { aged_netlist(small_cell, "OTHER", {}); }), "no complete subcircuit OTHER"));
}

TEST(AgedNetlist, SecondRouteSetsDelvtrandOnPmosOnly) {
    std::string second = delvtrand_netlist(small_cell, "CELL", {{"M1", 0.021}, {"M2", 0.018}});
    EXPECT_TRUE(contains(second, "NM0 y a vss vss nmos_rvt l=2e-08 nfin=2\n"));
    EXPECT_TRUE(contains(second, "NM1 vdd a y vdd pmos_rvt l=2e-08 nfin=2 delvtrand=-0.021\n"));
    EXPECT_TRUE(contains(second, "NM2 vdd b y vdd pmos_rvt l=2e-08 nfin=2 delvtrand=-0.018\n"));
    EXPECT_TRUE(contains(failure_of([] { delvtrand_netlist(small_cell, "CELL", {{"M1", 0.02}}); }), "M2 has no threshold shift"));
}

// ---------------------------------------------------------------------------
// pairing
// ---------------------------------------------------------------------------

TEST(Pairing, JustUnderAndJustPastOneTenthPercent) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.02}, {"M2", 0.03}});
    EXPECT_TRUE(check_pairing("CELL", aged, {{"M1", 0.02 * 1.00099}, {"M2", 0.03}}).pass());
    EXPECT_TRUE(check_pairing("CELL", aged, {{"M1", 0.02}, {"M2", 0.03 / 1.00099}}).pass());
    PairingReport past = check_pairing("CELL", aged, {{"M1", 0.02 * 1.00101}, {"M2", 0.03}});
    EXPECT_FALSE(past.pass());
    EXPECT_TRUE(contains(format_pairing(past), "off by"));
    EXPECT_FALSE(check_pairing("CELL", aged, {{"M1", 0.02}, {"M2", 0.03 / 1.00101}}).pass());
}

TEST(Pairing, ExchangedShiftsFail) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.03}, {"M2", 0.02}});
    EXPECT_FALSE(check_pairing("CELL", aged, {{"M1", 0.02}, {"M2", 0.03}}).pass());
}

TEST(Pairing, MissingOrExtraSourceFails) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.02}, {"M2", 0.03}});

    std::string missing = aged;
    missing.replace(missing.find("VAGE_M2"), std::string("VAGE_M2 g_age_M2 b DC 0.03\n").size(), "");
    PairingReport report = check_pairing("CELL", missing, {{"M1", 0.02}, {"M2", 0.03}});
    EXPECT_FALSE(report.pass());
    EXPECT_TRUE(contains(format_pairing(report), "no VAGE_M2 source"));

    std::string extra = aged;
    extra.replace(extra.find("NM0 y a"), 7, "NM0 y g_age_M0");
    extra.insert(extra.find("NM1"), "VAGE_M0 g_age_M0 a DC 0.02\n");
    report = check_pairing("CELL", extra, {{"M1", 0.02}, {"M2", 0.03}});
    EXPECT_FALSE(report.pass());
    EXPECT_TRUE(contains(format_pairing(report), "VAGE_M0 stands on a device with no expected shift"));
}

TEST(Pairing, SourceOffItsOwnGateFails) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.02}, {"M2", 0.03}});
    aged.replace(aged.find("NM2 vdd g_age_M2"), 16, "NM2 vdd g_age_M1");
    PairingReport report = check_pairing("CELL", aged, {{"M1", 0.02}, {"M2", 0.03}});
    EXPECT_FALSE(report.pass());
    EXPECT_TRUE(contains(format_pairing(report), "does not drive the gate of M2"));
}

TEST(Pairing, GarbledSourceFails) {
    std::string aged = aged_netlist(small_cell, "CELL", {{"M1", 0.02}, {"M2", 0.03}});
    aged.replace(aged.find("DC 0.03"), 7, "DC 0.03x");
    EXPECT_TRUE(contains(failure_of([&] { check_pairing("CELL", aged, {{"M1", 0.02}, {"M2", 0.03}}); }), "garbled source line"));
}

TEST(Pairing, NothingExpectedIsNoPass) {
    EXPECT_FALSE(check_pairing("CELL", small_cell, {}).pass());
}

// The premise of the second route: a pmos_rvt device with DELVTRAND = -0.02
// draws the current of one behind a 0.02 V gate-series source, at 100 C.
TEST(AgedNetlistKit, DelvtrandDrawsTheCurrentOfAGateSource) {
    PoolSettings settings = support::pool_settings("delvtrand");
    Pool pool(settings);
    Job job;
    job.name = "pmos_rvt with DELVTRAND and with a gate source";
    job.deck = "* two routes to one threshold shift\n.include \"" + settings.model_source + "\"\n.temp 100\n"
               "vg g 0 0\nvd1 d1 0 -0.05\nvd2 d2 0 -0.05\nvage ga g 0.02\n"
               "np1 d1 g 0 0 pmos_rvt l=20n nfin=1 delvtrand=-0.02\nnp2 d2 ga 0 0 pmos_rvt l=20n nfin=1\n"
               ".control\ndc vg 0 -0.7 -0.0005\nlet a = i(vd1)\nlet b = i(vd2)\n"
               "let a1 = a[400]\nlet b1 = b[400]\nlet a2 = a[1000]\nlet b2 = b[1000]\n"
               "echo \"@at $&a1 $&b1\"\necho \"@at $&a2 $&b2\"\nquit\n.endc\n.end\n";
    job.points = 1;
    job.check = [](const std::string&) {};
    std::vector<JobResult> results = pool.run({job});
    int seen = 0;
    for (const std::string& line : split(results[0].output, '\n')) {
        std::vector<std::string> words = split_words(line);
        if (words.size() != 3 || words[0] != "@at") continue;
        double first = 0, second = 0;
        ASSERT_TRUE(parse_number(words[1], first) && parse_number(words[2], second)) << line;
        EXPECT_NE(first, 0.0);
        EXPECT_NEAR(first, second, 1e-5 * std::abs(second)) << line;
        ++seen;
    }
    EXPECT_EQ(seen, 2);
}
