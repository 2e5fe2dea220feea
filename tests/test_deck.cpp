// ---------------------------------------------------------------------------
// test_deck.cpp  deck templates and the decks built from them
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "spice/deck.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "support.h"

using namespace epoch;

TEST(Deck, FillsEveryPlaceholder) {
    EXPECT_EQ(fill_template("* t\nv{{a}} {{b}}\n", {{"a", "1"}, {"b", "x"}}, "t"), "* t\nv1 x\n");
}

TEST(Deck, MissingUnusedOrUnclosedPlaceholderFails) {
    EXPECT_THROW(fill_template("* t\n{{a}} {{b}}\n", {{"a", "1"}}, "t"), Error);
    EXPECT_THROW(fill_template("* t\n{{a}}\n", {{"a", "1"}, {"b", "2"}}, "t"), Error);
    EXPECT_THROW(fill_template("* t\n{{a\n", {{"a", "1"}}, "t"), Error);
}

TEST(Deck, TemplatesStartWithTitleLine) {
    std::string decks = support::source_dir() + "/decks";
    for (const char* name : {"arc.sp", "pin_cap.sp"}) EXPECT_NO_THROW(load_template(decks, name)) << name;
    std::string folder = support::scratch("deck-title");
    write_file_atomic(folder + "/untitled.sp", ".param a=1\n");
    EXPECT_THROW(load_template(folder, "untitled.sp"), Error);
    EXPECT_THROW(load_template(folder, "absent.sp"), Error);
}

namespace {

struct Nand4 {
    DeckContext context;
    CellContext cell;

    Nand4() {
        SpiceLibrary library = SpiceLibrary::read(support::kit_netlist("R"));
        std::string name = "NAND4xp25_ASAP7_75t_R";
        cell.found = discover(flatten(library, name));
        cell.netlist = prepare_for_ngspice(library, name);
        cell.ports = library.ports(name);
        KitLibrary kit = KitLibrary::load({support::kit_liberty("SIMPLE", "RVT", "211120")}, {name});
        context.decks_folder = support::source_dir() + "/decks";
        context.models_path = support::kit_models();
        context.header = kit.header();
        context.vdd = 0.7;
        context.temperature = 25;
        context.corner = "ref_tt_0p70v_25c";
    }
};

}  // namespace

TEST(Deck, ArcDeckHoldsSideStatesEdgesAndNetlist) {
    Nand4 nand;
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ArcSweep sweep;
    Job job = arc_job(nand.context, nand.cell, arc, arc.states.front(), {5e-12, 320e-12}, {0.36e-15, 23.04e-15}, 20e-12, sweep);
    EXPECT_EQ(job.points, 4);
    EXPECT_TRUE(sweep.output_starts_high);
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);
    EXPECT_NE(job.deck.find("vb b 0 {vdd}"), std::string::npos);
    EXPECT_NE(job.deck.find("vc c 0 {vdd}"), std::string::npos);
    EXPECT_NE(job.deck.find("vd d 0 {vdd}"), std::string::npos);
    EXPECT_EQ(job.deck.find("va a 0"), std::string::npos);
    EXPECT_NE(job.deck.find("xdut vss vdd d c b a y NAND4xp25_ASAP7_75t_R"), std::string::npos);
    EXPECT_NE(job.deck.find(".subckt NAND4xp25_ASAP7_75t_R"), std::string::npos);
    // the rising input makes the first output edge a fall at 50%, slews 90% to 10%
    EXPECT_NE(job.deck.find("meas tran d1 trig v(a) val=0.35 rise=1 targ v(y) val=0.35 fall=last to=$t2"), std::string::npos);
    EXPECT_NE(job.deck.find("meas tran s1 trig v(y) val=0.63 fall=last to=$t2 targ v(y) val=0.07 fall=last to=$t2"), std::string::npos);
    EXPECT_NE(job.deck.find("meas tran s2 trig v(y) val=0.07 rise=last from=$t2 targ v(y) val=0.63 rise=last from=$t2"), std::string::npos);
    EXPECT_NE(job.deck.find("ramp={slew*1.25}"), std::string::npos);
}

TEST(Deck, TablesTakeEdgesFromTheFirstOutputEdge) {
    Nand4 nand;
    const Arc& arc = nand.cell.found.arc("B", "Y");
    ArcSweep sweep{"x", {5e-12}, {1e-15}, 0.7, true};
    PointReading reading;
    reading.first_delay = 11e-12;
    reading.first_slew = 22e-12;
    reading.second_delay = 8e-12;
    reading.second_slew = 10e-12;
    reading.tries = 2;
    StateTables falling_first = state_tables(nand.context, arc, arc.states.front(), "A=1", sweep, {reading});
    EXPECT_DOUBLE_EQ(falling_first.cell_fall.at(0, 0), 11e-12);
    EXPECT_DOUBLE_EQ(falling_first.fall_transition.at(0, 0), 22e-12);
    EXPECT_DOUBLE_EQ(falling_first.cell_rise.at(0, 0), 8e-12);
    EXPECT_DOUBLE_EQ(falling_first.rise_transition.at(0, 0), 10e-12);
    EXPECT_EQ(falling_first.extra_tries, 1);

    sweep.output_starts_high = false;
    StateTables rising_first = state_tables(nand.context, arc, arc.states.front(), "A=1", sweep, {reading});
    EXPECT_DOUBLE_EQ(rising_first.cell_rise.at(0, 0), 11e-12);
    EXPECT_DOUBLE_EQ(rising_first.rise_transition.at(0, 0), 22e-12);
    EXPECT_DOUBLE_EQ(rising_first.cell_fall.at(0, 0), 8e-12);
    EXPECT_DOUBLE_EQ(rising_first.fall_transition.at(0, 0), 10e-12);
}

TEST(Deck, PinCapDeckIsComplete) {
    Nand4 nand;
    std::string label;
    // C is input 2 of A B C D; B=0 holds Y high while C moves
    Job job = pin_cap_job(nand.context, nand.cell, 2, 0b1001, 5e-12, 0.36e-15, 60e-12, label);
    EXPECT_EQ(job.deck.find("{{"), std::string::npos);
    EXPECT_NE(label.find("pin C"), std::string::npos) << label;
    EXPECT_NE(label.find("side A=1 B=0 D=1"), std::string::npos) << label;
    EXPECT_NE(job.deck.find("if abs(vmid_y - 0.7) > $tol"), std::string::npos);
    EXPECT_NE(job.deck.find("if abs(vend_y - 0.7) > $tol"), std::string::npos);
    EXPECT_NE(job.deck.find("vin c 0 pwl"), std::string::npos);
    EXPECT_NE(job.deck.find("integ i(vin)"), std::string::npos);
}

// the reports' signed percentages, each side of zero and at a rounding edge
TEST(Text, SignedPercentBothSignsAndRounding) {
    EXPECT_EQ(signed_percent(0.045612), "+4.56%");
    EXPECT_EQ(signed_percent(-0.045612), "-4.56%");
    EXPECT_EQ(signed_percent(0), "+0.00%");
    EXPECT_EQ(signed_percent(1.9718), "+197.18%");
}
