// ---------------------------------------------------------------------------
// test_ring.cpp  ring oscillator deck, duties, lookups and gates
// ---------------------------------------------------------------------------
#include <cmath>
#include <iostream>
#include <map>

#include <gtest/gtest.h>

#include "ageing/aged_netlist.h"
#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "flow/ring_flow.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "kit_cell.h"
#include "support.h"
#include "timing/ring.h"

namespace epoch {
namespace {

using support::contains;
using support::failure_of;

std::string made_up_path() { return support::source_dir() + "/tests/cases/ring_cells.lib"; }

struct MadeUp {
    LibertyGroup library;
    LibraryHeader header;
    MadeUp(const std::string& text = read_file(made_up_path())) {
        library = parse_liberty(text, "ring_cells.lib");
        header = read_header(library, "ring_cells.lib");
    }
};

std::string edited(const std::string& from, const std::string& to) {
    std::string text = read_file(made_up_path());
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("ring_cells.lib has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

size_t count_of(const std::string& text, const std::string& part) {
    size_t count = 0;
    for (size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++count;
    return count;
}

const std::map<std::string, double> rvt_threshold = {{"pmos_rvt", 0.257611}};

// ---- duties and shifts ------------------------------------------------------

// R at duty 0.5 and 1e8 s: 7.150% of 257.611 mV (architecture 5.2); the
// tied devices at duty 0 (NAND2xp5's B, held off) and 1 (NOR2xp33's B)
TEST(RingAgeing, DutiesAndShiftsAgainstHandFigures) {
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    support::KitCell nor("NOR2xp33_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    RingCell nand_ring{"NAND2xp5", {{"B", true}}}, nor_ring{"NOR2xp33", {{"B", false}}};
    EXPECT_EQ(ring_probabilities(nand.cell.found, nand_ring), (std::vector<double>{0.5, 1.0}));
    EXPECT_EQ(ring_probabilities(nor.cell.found, nor_ring), (std::vector<double>{0.5, 0.0}));

    std::map<std::string, double> nand_duty, nand_shift, nor_duty, nor_shift;
    for (const PmosAgeing& device : ring_ageing(nand.cell.found, nand.cell.netlist, nand_ring, NbtiModel{}, 1e8, rvt_threshold)) {
        nand_duty[device.gate_net] = device.duty;
        nand_shift[device.gate_net] = device.shift;
    }
    for (const PmosAgeing& device : ring_ageing(nor.cell.found, nor.cell.netlist, nor_ring, NbtiModel{}, 1e8, rvt_threshold)) {
        nor_duty[device.gate_net] = device.duty;
        nor_shift[device.gate_net] = device.shift;
    }
    EXPECT_DOUBLE_EQ(nand_duty.at("a"), 0.5);
    EXPECT_DOUBLE_EQ(nand_duty.at("b"), 0.0);
    EXPECT_DOUBLE_EQ(nor_duty.at("a"), 0.5);
    EXPECT_DOUBLE_EQ(nor_duty.at("b"), 1.0);
    EXPECT_NEAR(nand_shift.at("a"), 0.07150 * 0.257611, 1e-3 * 0.07150 * 0.257611);
    EXPECT_DOUBLE_EQ(nand_shift.at("b"), 0.0);
    EXPECT_NEAR(nor_shift.at("a"), 0.07150 * 0.257611, 1e-3 * 0.07150 * 0.257611);
    // continuous stress for 1e8 s: 8.258%
    EXPECT_NEAR(nor_shift.at("b"), 0.08258 * 0.257611, 1e-3 * 0.08258 * 0.257611);

    // the inhomogeneous model's FF factor triples it; ten years at duty 0.5 is 8.642%
    NbtiModel fast;
    fast.factor = 3;
    PmosAgeing tripled = ring_ageing(nor.cell.found, nor.cell.netlist, nor_ring, fast, 1e8, rvt_threshold).front();
    EXPECT_NEAR(tripled.shift, 3 * nor_shift.at(tripled.gate_net), 1e-12);
    PmosAgeing decade = ring_ageing(nand.cell.found, nand.cell.netlist, nand_ring, NbtiModel{}, 3.1536e8, rvt_threshold).front();
    EXPECT_NEAR(decade.shift, (decade.duty > 0 ? 0.08642 : 0.0) * 0.257611, 1e-3 * 0.08642 * 0.257611);
}

TEST(RingAgeing, ATiedPinThatDoesNotFitFails) {
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    const Discovery& found = nand.cell.found;
    EXPECT_TRUE(contains(failure_of([&] { ring_input(found, RingCell{"NAND2xp5", {{"C", true}}}); }), "not an input"));
    EXPECT_TRUE(contains(failure_of([&] { ring_input(found, RingCell{"NAND2xp5", {{"A", true}, {"B", true}}}); }), "not 0"));
    EXPECT_TRUE(contains(failure_of([&] { ring_input(found, RingCell{"NAND2xp5", {}}); }), "not 2"));
    // B low holds the NAND's output high, so the ring would stand still
    EXPECT_TRUE(contains(failure_of([&] { check_ring_stage(found, RingCell{"NAND2xp5", {{"B", false}}}); }), "would not oscillate"));
    EXPECT_NO_THROW(check_ring_stage(found, RingCell{"NAND2xp5", {{"B", true}}}));
}

// ---- the deck ---------------------------------------------------------------

TEST(RingDeckText, FiveStagesOnTheirRingNetsWithTheTiedPinOnItsRail) {
    support::KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    RingDeck deck;
    deck.skipped = 2;
    deck.measured = 4;
    Job job = ring_job(nand.context, nand.cell, RingCell{"NAND2xp5", {{"B", true}}}, deck, "test ring");
    EXPECT_EQ(count_of(job.deck, "\nxstage"), 5u);
    EXPECT_EQ(count_of(job.deck, "\ncwire"), 5u);
    for (int k = 0; k < 5; ++k) {
        std::string nodes;
        for (const std::string& port : nand.cell.ports) {
            std::string pin = lower(port);
            nodes += " " + (pin == "a" ? "ring" + std::to_string(k) : pin == "y" ? "ring" + std::to_string((k + 1) % 5) : pin == "b" ? "vdd" : pin);
        }
        EXPECT_TRUE(contains(job.deck, "xstage" + std::to_string(k) + nodes + " NAND2xp5_ASAP7_75t_R\n")) << nodes;
        EXPECT_TRUE(contains(job.deck, "cwire" + std::to_string(k) + " ring" + std::to_string(k) + " 0 1e-15\n"));
    }
    EXPECT_TRUE(contains(job.deck, ".ic v(ring0)=0"));
    EXPECT_TRUE(contains(job.deck, "when v(ring0)=0.35 rise=3"));
    EXPECT_TRUE(contains(job.deck, "when v(ring0)=0.35 rise=7"));
    EXPECT_FALSE(contains(job.deck, "rise=8"));
    deck.stages = 4;
    EXPECT_THROW(ring_job(nand.context, nand.cell, RingCell{"NAND2xp5", {{"B", true}}}, deck, "even"), Error);
}

// The deck's own step, shown by halving: INVx1_R at TT, 0.70 V and 100 C
// with 1 fF of wire, at the configured 0.5 ps and at 0.25 ps, within 0.2%.
TEST(RingDeckRun, TheStepHalvedMovesThePeriodByLessThanTwoTenthsOfAPercent) {
    support::KitCell inv("INVx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    RingCell ring{"INVx1", {}};
    RingDeck deck;
    deck.skipped = 2;
    deck.measured = 4;
    deck.window = 500e-12;
    DeckContext chosen = inv.context, halved = inv.context;
    chosen.max_step = 0.5e-12;
    halved.max_step = 0.25e-12;
    std::map<std::string, double> shifts;
    for (const PmosAgeing& device : ring_ageing(inv.cell.found, inv.cell.netlist, ring, NbtiModel{}, 3.1536e8, rvt_threshold))
        shifts[device.device] = device.shift;
    CellContext aged = inv.cell;
    aged.netlist = aged_netlist(inv.cell.netlist, "INVx1_ASAP7_75t_R", shifts);

    std::vector<Job> jobs = {ring_job(chosen, inv.cell, ring, deck, "INVx1 at 0.5 ps"), ring_job(halved, inv.cell, ring, deck, "INVx1 at 0.25 ps"),
                             ring_job(chosen, aged, ring, deck, "aged INVx1 at 0.5 ps")};
    Pool pool(support::pool_settings("ring-step"));
    std::vector<JobResult> results = pool.run(jobs);
    RingReading at_chosen = read_ring_output(results[0].output, "0.5 ps", deck, 0.7);
    RingReading at_half = read_ring_output(results[1].output, "0.25 ps", deck, 0.7);
    RingReading at_aged = read_ring_output(results[2].output, "aged", deck, 0.7);
    double change = std::abs(at_chosen.period - at_half.period) / at_half.period;
    std::cout << "INVx1_R ring period: " << fixed(at_chosen.period * 1e12, 3) << " ps at 0.5 ps, " << fixed(at_half.period * 1e12, 3)
              << " ps at 0.25 ps (" << fixed(change * 100, 4) << "%); aged " << fixed(at_aged.period * 1e12, 3) << " ps" << std::endl;
    EXPECT_LT(change, 0.002);
    // a ring of INVx1 with its wire lies between 100 and 200 ps at TT
    EXPECT_GT(at_chosen.period, 100e-12);
    EXPECT_LT(at_chosen.period, 200e-12);
    double loss = frequency_loss(1 / at_chosen.period, 1 / at_aged.period);
    EXPECT_GT(loss, 0.02);
    EXPECT_LT(loss, 0.08);
}

// ---- the deck's output ------------------------------------------------------

std::string output(const std::vector<std::string>& lines) {
    std::string text;
    for (const std::string& line : lines) text += line + "\n";
    return text;
}

std::vector<std::string> good_lines() {
    return {"@run 1 5e-10",          "@run 2 1.6e-09",     "@rise 3 300e-12", "@rise 4 400e-12", "@rise 5 500e-12", "@rise 6 600e-12",
            "@rise 7 700.4e-12",     "@swing -0.01 0.71", "@done"};
}

TEST(RingOutput, PeriodOverTheMeasuredCyclesAgainstAHandFigure) {
    RingDeck deck;
    deck.skipped = 2;
    deck.measured = 4;
    RingReading reading = read_ring_output(output(good_lines()), "ring", deck, 0.7);
    EXPECT_NEAR(reading.period, 100.1e-12, 1e-18);
    EXPECT_EQ(reading.rises.size(), 5u);
    EXPECT_EQ(reading.tries, 2);
    EXPECT_DOUBLE_EQ(reading.low, -0.01);

    // a stopped transient forgiven once by @retry
    std::vector<std::string> retried = good_lines();
    retried.insert(retried.begin() + 1, "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-20: trouble with node \"x\"");
    retried.insert(retried.begin() + 2, "@retry 1 1e-10");
    EXPECT_NO_THROW(read_ring_output(output(retried), "ring", deck, 0.7));
}

TEST(RingOutput, AMissingRepeatedOrGarbledLineFails) {
    RingDeck deck;
    deck.skipped = 2;
    deck.measured = 4;
    auto fails = [&](std::vector<std::string> lines) { return failure_of([&] { read_ring_output(output(lines), "ring", deck, 0.7); }); };
    auto without = [](const std::string& line) {
        std::vector<std::string> lines = good_lines();
        lines.erase(std::find(lines.begin(), lines.end(), line));
        return lines;
    };
    auto with = [](size_t at, const std::string& line) {
        std::vector<std::string> lines = good_lines();
        lines.insert(lines.begin() + static_cast<long>(at), line);
        return lines;
    };
    EXPECT_TRUE(contains(fails(without("@rise 5 500e-12")), "no crossing 5"));
    EXPECT_TRUE(contains(fails(with(3, "@rise 4 410e-12")), "given twice"));
    EXPECT_TRUE(contains(fails(with(3, "@rise 2 200e-12")), "not one the deck measures"));
    EXPECT_TRUE(contains(fails(with(3, "@rise 8 800e-12")), "not one the deck measures"));
    EXPECT_TRUE(contains(fails(with(3, "@rise 4.5 450e-12")), "not one the deck measures"));
    EXPECT_TRUE(contains(fails(with(3, "@rise 4 abc")), "garbled"));
    std::vector<std::string> backwards = good_lines();
    backwards[4] = "@rise 5 350e-12";
    EXPECT_TRUE(contains(fails(backwards), "does not come after"));
    EXPECT_TRUE(contains(fails(without("@done")), "no @done"));
    EXPECT_TRUE(contains(fails(without("@swing -0.01 0.71")), "no @swing"));
    EXPECT_TRUE(contains(fails(with(1, "@stalled 1")), "does not oscillate"));
    EXPECT_TRUE(contains(fails(with(1, "@aborted 1e-10")), "stopped early"));
    EXPECT_TRUE(contains(fails(with(1, "@period 1e-10")), "unparsed line"));
    EXPECT_TRUE(contains(fails(with(3, "Error: measure  rise5  (WHEN) : out of interval")), "ngspice"));
    EXPECT_TRUE(contains(fails(with(3, "rise5 failed!")), "ngspice"));
    EXPECT_TRUE(contains(fails(with(1, "Note: Transient op started")), "transient operating point"));
    // a retry forgives a stopped transient, not another error
    EXPECT_TRUE(contains(fails(with(1, "Error: no such vector v(ring9)")), "ngspice"));
    // the swing within 10% of each rail, just inside and just past
    std::vector<std::string> swing = good_lines();
    swing[7] = "@swing 0.069 0.631";
    EXPECT_NO_THROW(read_ring_output(output(swing), "ring", deck, 0.7));
    swing[7] = "@swing 0.071 0.70";
    EXPECT_TRUE(contains(fails(swing), "not within 10%"));
    swing[7] = "@swing 0 0.629";
    EXPECT_TRUE(contains(fails(swing), "not within 10%"));
}

// ---- the ring from a library -----------------------------------------------

// With 1 fF of wire the loads are 1.5 fF rising and 1.75 fF falling. The
// planar transitions settle at tr = 14 + 0.5 tf and tf = 18.5 + 0.25 tr, so
// tr = 23.25 / 0.875 = 26.5714 ps and tf = 25.1429 ps, both in the last slew
// interval (20 to 40 ps) and off the grid, the loads in the last load
// interval (1 to 2 fF).
//   cell_rise at 25.1429 ps, 1.5 fF: u = 0.257143, v = 0.5, corners 14, 22,
//     20, 31: 18 (1 - u) + 25.5 u = 19.9286 ps
//   cell_fall at 26.5714 ps, 1.75 fF: u = 0.328571, v = 0.75, corners 12, 19,
//     18, 27: 17.25 (1 - u) + 24.75 u = 19.7143 ps
//   period 5 x (19.9286 + 19.7143) = 198.2143 ps
TEST(RingLibrary, LastIntervalOffTheGridAgainstAHandCalculation) {
    MadeUp made_up;
    LibraryRing ring = library_ring(made_up.library, made_up.header, "RING", "A", "Y", 5, 1e-15, "ring_cells.lib");
    EXPECT_NEAR(ring.load.rise, 1.5e-15, 1e-24);
    EXPECT_NEAR(ring.load.fall, 1.75e-15, 1e-24);
    EXPECT_NEAR(ring.transition.rise, 23.25 / 0.875 * 1e-12, 1e-16);
    EXPECT_NEAR(ring.transition.fall, (18.5 + 0.25 * 23.25 / 0.875) * 1e-12, 1e-16);
    double u_rise = (18.5 + 0.25 * 23.25 / 0.875 - 20) / 20, u_fall = (23.25 / 0.875 - 20) / 20;
    EXPECT_NEAR(ring.delay.rise, (18 + 7.5 * u_rise) * 1e-12, 1e-16);
    EXPECT_NEAR(ring.delay.fall, (17.25 + 7.5 * u_fall) * 1e-12, 1e-16);
    EXPECT_NEAR(ring.delay.rise, 19.9286e-12, 1e-16);
    EXPECT_NEAR(ring.delay.fall, 19.7143e-12, 1e-16);
    EXPECT_NEAR(ring.period, 198.2143e-12, 1e-15);
    EXPECT_GT(ring.rounds, 1);
    EXPECT_LE(ring.rounds, ring_rounds);
}

// With 0.2 fF of wire the loads are 0.7 and 0.95 fF, in the first load
// interval; tr = 12.85 / 0.875 = 14.6857 ps and tf = 14.1714 ps, in the
// first slew interval.
//   cell_rise at 14.1714 ps, 0.7 fF: u = 0.611429, v = 0.4, corners 6, 9,
//     10, 14: 7.2 (1 - u) + 11.6 u = 9.8903 ps
//   cell_fall at 14.6857 ps, 0.95 fF: u = 0.645714, v = 0.9, corners 5, 8,
//     9, 12: 7.7 (1 - u) + 11.7 u = 10.2829 ps
//   period 5 x (9.8903 + 10.2829) = 100.8657 ps; three stages 60.5194 ps
TEST(RingLibrary, FirstIntervalAndAShorterRingAgainstAHandCalculation) {
    MadeUp made_up;
    LibraryRing ring = library_ring(made_up.library, made_up.header, "RING", "A", "Y", 5, 0.2e-15, "ring_cells.lib");
    EXPECT_NEAR(ring.delay.rise, 9.8903e-12, 1e-16);
    EXPECT_NEAR(ring.delay.fall, 10.2829e-12, 1e-16);
    EXPECT_NEAR(ring.period, 100.8657e-12, 1e-15);
    LibraryRing three = library_ring(made_up.library, made_up.header, "RING", "A", "Y", 3, 0.2e-15, "ring_cells.lib");
    EXPECT_NEAR(three.period, 60.5194e-12, 1e-15);
    // the edges exchanged would give another period
    EXPECT_GT(std::abs(ring.delay.rise - ring.delay.fall), 0.3e-12);
}

TEST(RingLibrary, AMissingLibraryCellPinOrTableFails) {
    MadeUp made_up;
    EXPECT_TRUE(contains(failure_of([&] { library_ring(made_up.library, made_up.header, "NONE", "A", "Y", 5, 1e-15, "x.lib"); }), "NONE"));
    EXPECT_THROW(library_ring(made_up.library, made_up.header, "RING", "B", "Y", 5, 1e-15, "x.lib"), Error);
    EXPECT_THROW(library_ring(made_up.library, made_up.header, "RING", "A", "Z", 5, 1e-15, "x.lib"), Error);
    MadeUp no_cap(edited("      rise_capacitance : 0.5;\n", ""));
    EXPECT_TRUE(contains(failure_of([&] { library_ring(no_cap.library, no_cap.header, "RING", "A", "Y", 5, 1e-15, "x.lib"); }),
                         "rise_capacitance is missing"));
    MadeUp no_table(edited("fall_transition (delay_template_3x3)", "ocv_fall (delay_template_3x3)"));
    EXPECT_TRUE(contains(failure_of([&] { library_ring(no_table.library, no_table.header, "RING", "A", "Y", 5, 1e-15, "x.lib"); }),
                         "fall_transition is needed once, not 0 times"));
    MadeUp no_delay(edited("cell_rise (delay_template_3x3)", "ocv_rise (delay_template_3x3)"));
    EXPECT_THROW(library_ring(no_delay.library, no_delay.header, "RING", "A", "Y", 5, 1e-15, "x.lib"), Error);
    // past the last load index
    EXPECT_THROW(library_ring(made_up.library, made_up.header, "RING", "A", "Y", 5, 2e-15, "x.lib"), Error);
    EXPECT_THROW(library_ring(made_up.library, made_up.header, "RING", "A", "Y", 4, 1e-15, "x.lib"), Error);

    RingDeck deck;
    EXPECT_TRUE(contains(failure_of([&] { written_ring(made_up_path() + ".none", "RING", "A", "Y", 0.7, deck); }), "needs the written library"));
    EXPECT_TRUE(contains(failure_of([&] { written_ring(made_up_path(), "RING", "A", "Y", 0.5, deck); }), "nom_voltage"));
    EXPECT_NEAR(written_ring(made_up_path(), "RING", "A", "Y", 0.7, deck).period, 198.2143e-12, 1e-15);
}

// ---- gates ------------------------------------------------------------------

TEST(RingGates, FrequencyWithinTenPercentJustInsideAndJustPastOnEachSide) {
    EXPECT_TRUE(frequency_gate("f", 1e9, 1.0999e9).pass);
    EXPECT_FALSE(frequency_gate("f", 1e9, 1.1001e9).pass);
    EXPECT_TRUE(frequency_gate("f", 1e9, 0.9001e9).pass);
    EXPECT_FALSE(frequency_gate("f", 1e9, 0.8999e9).pass);
    EXPECT_NEAR(frequency_gate("f", 1e9, 1.05e9).error, 0.05, 1e-12);
    EXPECT_THROW(frequency_gate("f", 0, 1e9), Error);
    EXPECT_THROW(frequency_gate("f", 1e9, -1), Error);
}

TEST(RingGates, LossWithinAThirdJustInsideAndJustPastOnEachSide) {
    EXPECT_TRUE(loss_gate("l", 0.03, 0.0399).pass);
    EXPECT_FALSE(loss_gate("l", 0.03, 0.0401).pass);
    EXPECT_TRUE(loss_gate("l", 0.03, 0.0201).pass);
    EXPECT_FALSE(loss_gate("l", 0.03, 0.0199).pass);
    // a shift doubled or lost breaks it
    EXPECT_FALSE(loss_gate("l", 0.03, 0.06).pass);
    EXPECT_FALSE(loss_gate("l", 0.03, 0.0).pass);
    EXPECT_TRUE(contains(failure_of([] { loss_gate("l", 0.0, 0.01); }), "loses no frequency"));
    EXPECT_NEAR(frequency_loss(5e9, 4.8e9), 0.04, 1e-12);
    EXPECT_THROW(frequency_loss(0, 4.8e9), Error);
}

TEST(RingGates, TheWorstIsPickedInBothOrders) {
    RingGate small = frequency_gate("small", 1e9, 1.02e9), large = frequency_gate("large", 1e9, 0.93e9);
    EXPECT_EQ(worst_gate({small, large}), 1u);
    EXPECT_EQ(worst_gate({large, small}), 0u);
    // by share of its own limit: 0.9 of a third beats 0.5 of ten percent
    RingGate loss = loss_gate("loss", 0.03, 0.039), frequency = frequency_gate("frequency", 1e9, 1.05e9);
    EXPECT_EQ(worst_gate({loss, frequency}), 0u);
    EXPECT_EQ(worst_gate({frequency, loss}), 1u);
    EXPECT_THROW(worst_gate({}), Error);
}

TEST(RingGates, TheTendenciesInBothOrders) {
    EXPECT_TRUE(hdm_tendency(0.03, 0.031));
    EXPECT_FALSE(hdm_tendency(0.031, 0.03));
    EXPECT_FALSE(hdm_tendency(0.03, 0.03));
    EXPECT_TRUE(idm_tendency(0.10, 0.0499));
    EXPECT_FALSE(idm_tendency(0.10, 0.0501));
    EXPECT_FALSE(idm_tendency(0.01, 0.10));
}

TEST(RingPaper, TableTwoRowsAsThePaperGivesThem) {
    const std::vector<PaperRing>& rows = paper_rings();
    ASSERT_EQ(rows.size(), 12u);
    EXPECT_EQ(rows[1].gate, "INV");
    EXPECT_DOUBLE_EQ(rows[1].hdm_frequency, 4.56);
    EXPECT_DOUBLE_EQ(rows[6].idm_1e8, 6.63);
    EXPECT_DOUBLE_EQ(rows[8].idm_decade, 1.05);
    for (const PaperRing& row : rows)
        if (row.process != "T") {
            EXPECT_TRUE(row.process == "F" ? row.idm_1e8 > row.hdm_1e8 : row.idm_1e8 < row.hdm_1e8) << row.gate << " " << row.process;
        }
}

// ---- settings ---------------------------------------------------------------

TEST(RingSettings, ProjectSettingsAndUnusableOnesFail) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    RingSettings settings = load_ring_settings(config);
    ASSERT_EQ(settings.cells.size(), 3u);
    EXPECT_EQ(settings.cells[1].label(), "NAND2xp5 B=1");
    EXPECT_EQ(settings.cells[2].label(), "NOR2xp33 B=0");
    EXPECT_NEAR(settings.deck.wire, 1e-15, 1e-24);
    EXPECT_EQ(settings.deck.stages, 5);
    EXPECT_EQ(settings.ages, (std::vector<double>{1e8, 3.1536e8}));
    EXPECT_EQ(settings.sample.flavours, (std::vector<std::string>{"R"}));
    EXPECT_EQ(settings.sample.processes.front(), "tt");
    EXPECT_EQ(settings.release.processes, (std::vector<std::string>{"tt", "ff", "ss"}));
    EXPECT_EQ(ring_library_corner(config, 0.5, 100, "aged"), "aged_tt_0p50v_100c");
    EXPECT_THROW(ring_library_corner(config, 0.6, 100, "aged"), Error);

    EXPECT_TRUE(contains(failure_of([] { parse_ring_cell("NAND2xp5 B=2", "x"); }), "not a pin tied"));
    EXPECT_TRUE(contains(failure_of([] { parse_ring_cell("NAND2xp5 B", "x"); }), "not a pin tied"));
    EXPECT_TRUE(contains(failure_of([] { parse_ring_cell("NAND2xp5 B=1 B=0", "x"); }), "tied twice"));

    auto fails = [&](const std::string& from, const std::string& to) {
        std::string text = read_file(config.path);
        size_t at = text.find(from);
        if (at == std::string::npos) throw std::runtime_error("no '" + from + "'");
        std::string path = support::scratch("ring-settings") + "/asap7.toml";
        write_file_atomic(path, text.replace(at, from.size(), to));
        Config edited_config = Config::load(path);
        return failure_of([&] { load_ring_settings(edited_config); });
    };
    EXPECT_TRUE(contains(fails("ages_s          = [1e8, 3.1536e8]", "ages_s          = [1e8, 2e8]"), "lifetime"));
    EXPECT_TRUE(contains(fails("ages_s          = [1e8, 3.1536e8]", "ages_s          = [3.1536e8, 3.1536e8]"), "must rise"));
    EXPECT_TRUE(contains(fails("stages          = 5", "stages          = 4"), "odd"));
    EXPECT_TRUE(contains(fails("\"NOR2xp33 B=0\"]", "\"NOR3xp33 B=0\"]"), "unknown cell"));
    EXPECT_TRUE(contains(fails("flavours  = [\"R\"]\nprocesses = [\"tt\"]", "flavours  = [\"Q\"]\nprocesses = [\"tt\"]"), "unknown flavour"));
    EXPECT_TRUE(contains(fails("measured_cycles = 4", "measured_cycles = 0"), "measured_cycles"));
}

TEST(RingSettings, TheKitHoldsNoTriStateCell) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    std::string found = tri_state_search(config, {"R"});
    EXPECT_TRUE(contains(found, "208 cell subcircuits")) << found;
    EXPECT_TRUE(contains(found, "no three_state attribute"));
}

}  // namespace
}  // namespace epoch
