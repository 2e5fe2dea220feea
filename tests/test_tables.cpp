// ---------------------------------------------------------------------------
// test_tables.cpp  slew rows, capacitance ranges and deck splitting
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>

#include "base/error.h"
#include "characterise/tables.h"
#include "ageing/aged_netlist.h"
#include "derate/derate.h"
#include "kit_cell.h"
#include "spice/measure.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

// capacitance ranges

TEST(CapacitanceRange, LeastAndGreatestFromStatesInBothOrders) {
    // least rise and greatest fall come from one state, greatest rise and least fall from the other
    CapacitanceState first{0b000, 0.31e-15, 0.52e-15, 0.31e-15, 0.52e-15};
    CapacitanceState second{0b100, 0.49e-15, 0.29e-15, 0.49e-15, 0.29e-15};
    CapacitanceState middle{0b010, 0.40e-15, 0.41e-15, 0.40e-15, 0.41e-15};
    for (auto states : {std::vector<CapacitanceState>{first, middle, second}, std::vector<CapacitanceState>{second, middle, first}}) {
        CapacitanceRange range = capacitance_range(PinCapacitance{"A", states});
        EXPECT_DOUBLE_EQ(range.rise_least, 0.31e-15);
        EXPECT_DOUBLE_EQ(range.rise_greatest, 0.49e-15);
        EXPECT_DOUBLE_EQ(range.fall_least, 0.29e-15);
        EXPECT_DOUBLE_EQ(range.fall_greatest, 0.52e-15);
    }
    EXPECT_TRUE(contains(failure_of([] { capacitance_range(PinCapacitance{"B", {}}); }), "pin B"));
}

TEST(CapacitanceRange, AStateTakesTheLargerChargeAsItsGreatestEitherWay) {
    // rising: the later charge is the larger; falling: the one up to the input's threshold is
    CapacitanceReading later{0.58e-15, 0.41e-15}, input{0.47e-15, 0.44e-15};
    CapacitanceState state = capacitance_state(0b10, later, input);
    EXPECT_EQ(state.side, 0b10u);
    EXPECT_DOUBLE_EQ(state.rise, 0.58e-15);
    EXPECT_DOUBLE_EQ(state.fall, 0.44e-15);
    EXPECT_DOUBLE_EQ(state.least_rise, 0.47e-15);
    EXPECT_DOUBLE_EQ(state.least_fall, 0.44e-15);
    CapacitanceRange range = capacitance_range(PinCapacitance{"A", {state}});
    EXPECT_LE(range.rise_least, range.rise_greatest);
    EXPECT_LE(range.fall_least, range.fall_greatest);
}

TEST(CapacitanceRange, TheLightestLoadOfEveryTableInBothOrders) {
    auto cell = [](double first_load) {
        CellTables tables;
        StateTables state;
        state.cell_rise.loads = {first_load, first_load * 2};
        tables.arcs.push_back(ArcTables{"A", "Y", Sense::negative_unate, "t", {state}});
        return tables;
    };
    CellTables light = cell(0.36e-15), heavy = cell(5.76e-15);
    EXPECT_DOUBLE_EQ(lightest_table_load({light, heavy}), 0.36e-15);
    EXPECT_DOUBLE_EQ(lightest_table_load({heavy, light}), 0.36e-15);
    EXPECT_TRUE(contains(failure_of([] { lightest_table_load({}); }), "no table"));
}

TEST(CapacitanceRange, LeastAndGreatestFromTheirOwnCharges) {
    // the least from the smaller charge of each state, the greatest from the larger, in both orders
    CapacitanceState held{0b000, 0.42e-15, 0.44e-15, 0.40e-15, 0.41e-15};
    CapacitanceState switching{0b110, 0.58e-15, 0.57e-15, 0.47e-15, 0.46e-15};
    for (auto states : {std::vector<CapacitanceState>{held, switching}, std::vector<CapacitanceState>{switching, held}}) {
        CapacitanceRange range = capacitance_range(PinCapacitance{"A", states});
        EXPECT_DOUBLE_EQ(range.rise_least, 0.40e-15);
        EXPECT_DOUBLE_EQ(range.rise_greatest, 0.58e-15);
        EXPECT_DOUBLE_EQ(range.fall_least, 0.41e-15);
        EXPECT_DOUBLE_EQ(range.fall_greatest, 0.57e-15);
    }
    CapacitanceState upside{0b000, 0.40e-15, 0.44e-15, 0.41e-15, 0.41e-15};
    EXPECT_TRUE(contains(failure_of([&] { capacitance_range(PinCapacitance{"C", {upside}}); }), "above the greatest"));
}

// decks by slew rows

TEST(RowDecks, RowsFillDecksUpToThePointLimit) {
    // 9 rows of 7 loads fit 64 points; a tenth row starts a second deck
    EXPECT_EQ(row_decks(0, 9, 7, 64), (std::vector<std::pair<size_t, size_t>>{{0, 9}}));
    EXPECT_EQ(row_decks(0, 10, 7, 64), (std::vector<std::pair<size_t, size_t>>{{0, 9}, {9, 10}}));
    EXPECT_EQ(row_decks(7, 8, 7, 64), (std::vector<std::pair<size_t, size_t>>{{7, 8}}));
    EXPECT_EQ(row_decks(0, 7, 7, 49), (std::vector<std::pair<size_t, size_t>>{{0, 7}}));
    EXPECT_EQ(row_decks(0, 7, 7, 48), (std::vector<std::pair<size_t, size_t>>{{0, 6}, {6, 7}}));
    EXPECT_EQ(row_decks(0, 3, 2, 2), (std::vector<std::pair<size_t, size_t>>{{0, 1}, {1, 2}, {2, 3}}));
    EXPECT_TRUE(row_decks(3, 3, 7, 64).empty());
}

TEST(RowDecks, OneRowOverTheLimitFails) {
    EXPECT_NO_THROW(row_decks(0, 2, 7, 7));
    EXPECT_TRUE(contains(failure_of([] { row_decks(0, 2, 7, 6); }), "over the pool's limit"));
    EXPECT_THROW(row_decks(0, 2, 0, 64), Error);
}

// slew index extension

TEST(ExtendSlews, StepsOfTheSquareRootOfTwoToATenthOfAPicosecond) {
    const double root2 = std::sqrt(2.0);
    std::vector<double> steps;
    for (int k = 1; k <= 6; ++k) steps.push_back(slew_step(320e-12, root2, k));
    EXPECT_EQ(steps, (std::vector<double>{452.5e-12, 640e-12, 905.1e-12, 1280e-12, 1810.2e-12, 2560e-12}));
    EXPECT_EQ(slew_step(320e-12, 2, 3), 2560e-12);
    EXPECT_EQ(slew_step_limit(root2), 12);
    EXPECT_EQ(slew_step_limit(2), 6);
}

// one picosecond either side of covering, from the kit's last slew and from a step past it
TEST(ExtendSlews, OnePicosecondEitherSideOfCovering) {
    const double root2 = std::sqrt(2.0);
    EXPECT_TRUE(extend_slews(320e-12, root2, 320e-12, 319e-12, 12).empty());
    EXPECT_TRUE(extend_slews(320e-12, root2, 320e-12, 320e-12, 12).empty());
    EXPECT_EQ(extend_slews(320e-12, root2, 320e-12, 321e-12, 12), (std::vector<double>{452.5e-12}));
    EXPECT_EQ(extend_slews(320e-12, root2, 905.1e-12, 1279e-12, 12), (std::vector<double>{1280e-12}));
    EXPECT_EQ(extend_slews(320e-12, root2, 905.1e-12, 1281e-12, 12), (std::vector<double>{1280e-12, 1810.2e-12}));
    EXPECT_EQ(extend_slews(320e-12, root2, 1280e-12, 1809.2e-12, 12), (std::vector<double>{1810.2e-12}));
    EXPECT_EQ(extend_slews(320e-12, root2, 1280e-12, 1811.2e-12, 12), (std::vector<double>{1810.2e-12, 2560e-12}));
    // the doubled index of a candidate library
    EXPECT_EQ(extend_slews(320e-12, 2, 640e-12, 641e-12, 6), (std::vector<double>{1280e-12}));
}

TEST(ExtendSlews, PastTheLimitOrOffTheIndexFails) {
    const double root2 = std::sqrt(2.0);
    EXPECT_NO_THROW(extend_slews(320e-12, root2, 320e-12, 2560e-12, 6));
    EXPECT_TRUE(contains(failure_of([&] { extend_slews(320e-12, root2, 320e-12, 2561e-12, 6); }), "needs more than 6 steps"));
    EXPECT_TRUE(contains(failure_of([&] { extend_slews(320e-12, root2, 1000e-12, 2000e-12, 12); }), "is not a step of the index"));
    EXPECT_THROW(extend_slews(0, root2, 320e-12, 400e-12, 12), Error);
    EXPECT_THROW(extend_slews(320e-12, 1, 320e-12, 400e-12, 12), Error);
}

// fresh and aged libraries of one supply share the index that the further reaches
TEST(ExtendSlews, TheOtherLibraryOfTheSupplyReachesFurtherInBothOrders) {
    const double root2 = std::sqrt(2.0);
    // this library is covered at 905.1 ps, the other reached 1280 ps
    EXPECT_EQ(slew_to_cover(900e-12, 905.1e-12, 1280e-12), 1280e-12);
    EXPECT_EQ(extend_slews(320e-12, root2, 905.1e-12, slew_to_cover(900e-12, 905.1e-12, 1280e-12), 12), (std::vector<double>{1280e-12}));
    // this library needs more than the other reached
    EXPECT_EQ(slew_to_cover(1300e-12, 640e-12, 1280e-12), 1300e-12);
    EXPECT_EQ(slew_to_cover(700e-12, 640e-12, 640e-12), 700e-12);
    // both covered, or the other reached no further
    EXPECT_TRUE(extend_slews(320e-12, root2, 1280e-12, slew_to_cover(600e-12, 1280e-12, 1280e-12), 12).empty());
    EXPECT_TRUE(extend_slews(320e-12, root2, 1280e-12, slew_to_cover(600e-12, 1280e-12, 640e-12), 12).empty());
    EXPECT_TRUE(extend_slews(320e-12, root2, 1280e-12, slew_to_cover(600e-12, 1280e-12, 0), 12).empty());
}

namespace {

Table table(std::vector<double> values) { return Table{{5e-12, 320e-12}, {1e-15, 20e-15}, std::move(values)}; }

struct Work {
    CellContext cell;
    Arc arc;
    std::vector<StateWork> items;

    // two states whose slews at the heaviest load are the given ones
    Work(double first_rise, double second_fall) {
        cell.found.cell = "TEST_CELL";
        arc = Arc{"A", "Y", 0, 0, Sense::negative_unate, {}};
        for (int k = 0; k < 2; ++k) {
            StateWork item{&cell, &arc, {}};
            item.tables.label = k == 0 ? "B=0" : "B=1";
            item.tables.cell_rise = item.tables.cell_fall = table({1e-12, 2e-12, 3e-12, 4e-12});
            // the light load carries larger slews, which must not count
            item.tables.rise_transition = table({900e-12, k == 0 ? first_rise : 10e-12, 900e-12, 11e-12});
            item.tables.fall_transition = table({900e-12, 12e-12, 900e-12, k == 1 ? second_fall : 13e-12});
            items.push_back(item);
        }
    }
};

}  // namespace

TEST(ExtendSlews, GreatestSlewAtTheHeaviestLoadInBothOrders) {
    Work rise_first(641e-12, 500e-12);
    SlewAtHeaviestLoad greatest = greatest_slew_at_heaviest_load(rise_first.items);
    EXPECT_DOUBLE_EQ(greatest.slew, 641e-12);
    EXPECT_TRUE(contains(greatest.where, "rise, state B=0, input slew 5 ps")) << greatest.where;

    Work fall_first(500e-12, 641e-12);
    greatest = greatest_slew_at_heaviest_load(fall_first.items);
    EXPECT_DOUBLE_EQ(greatest.slew, 641e-12);
    EXPECT_TRUE(contains(greatest.where, "fall, state B=1, input slew 320 ps")) << greatest.where;
}

// In a cell with two outputs the arc deck holds both to their levels: the
// arc's own output must have switched when the input falls, the other must
// sit at its level from the truth table (FAx1's SN waits on CON), and a
// stopped transient runs again at a tenth of the point's maximum step.

TEST(ArcDeck, EveryOutputIsHeldToItsLevelAndARetryTakesAShorterStep) {
    support::KitCell fa("FAx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    const epoch::Arc& arc = fa.cell.found.arc("A", "CON");
    epoch::ArcSweep sweep;
    epoch::Job job = epoch::arc_job(fa.context, fa.cell, arc, arc.states.front(), {20e-12}, {0.72e-15}, 20e-12, sweep);
    // B=1 CI=0: A rising pulls CON low and lifts SN; both return when A falls
    EXPECT_TRUE(support::contains(job.deck, "if abs(vmid_con - 0) > $tol")) << job.deck;
    EXPECT_TRUE(support::contains(job.deck, "if abs(vend_con - 0.7) > $tol"));
    EXPECT_TRUE(support::contains(job.deck, "if abs(vmid_sn - 0.7) > $tol"));
    EXPECT_TRUE(support::contains(job.deck, "if abs(vend_sn - 0) > $tol"));
    // the point's own step, and a tenth of it on the retry
    EXPECT_TRUE(support::contains(job.deck, "let hstep = hmax / 2\n"));
    EXPECT_TRUE(support::contains(job.deck, "let rmax = hmax / 10\n"));
    EXPECT_TRUE(support::contains(job.deck, "let rstep = hmax / 20\n"));
    EXPECT_TRUE(support::contains(job.deck, "tran $rstep $tstop 0 $rmax\n"));
    EXPECT_TRUE(support::contains(job.deck, "tran $hstep $tstop 0 $hmax\n"));
}

// FAx1_R SN with A=0 B=1 dips to 89% of the supply when CI falls, before its
// own edge (design review B5). Timed from the first crossing of 90%, the
// fall slew at 20 ps and 0.72 fF was 45.9 ps; from the last crossing in the
// edge's window it is the edge's own, about 23 ps.

TEST(ArcDeck, LastCrossingTimesTheEdgeAndNotTheDipBeforeIt) {
    support::KitCell fa("FAx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    const epoch::Arc& arc = fa.cell.found.arc("CI", "SN");
    const epoch::ArcState* dipping = nullptr;
    for (const epoch::ArcState& state : arc.states)
        if (epoch::state_label(fa.cell.found, arc, state) == "A=0 B=1") dipping = &state;
    ASSERT_NE(dipping, nullptr);
    epoch::ArcSweep sweep;
    epoch::Job job = epoch::arc_job(fa.context, fa.cell, arc, *dipping, {20e-12}, {0.72e-15}, 20e-12, sweep);
    EXPECT_TRUE(support::contains(job.deck, "fall=last from=$t2 targ v(sn) val=0.07 fall=last from=$t2")) << job.deck;
    epoch::Pool pool(support::pool_settings("last-crossing"));
    epoch::PointReading point = epoch::read_arc_output(pool.run({job})[0].output, sweep).front();
    // SN starts low: the rising input lifts it, the falling input drops it
    EXPECT_GT(point.second_slew, 15e-12);
    EXPECT_LT(point.second_slew, 30e-12);
    EXPECT_GT(point.second_delay, 35e-12);
    EXPECT_LT(point.second_delay, 48e-12);
}

// the arc and loads decks share one delay measure: the input's first
// crossing to the output's last crossing in the edge's window

TEST(ArcDeck, DelayMeasureTakesTheLastCrossingInEachWindowAndRefusesOtherEdges) {
    support::KitCell fa("FAx1_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    EXPECT_EQ(epoch::delay_measure(fa.context, "d0", "a", "rise", "sn", "fall"),
              "meas tran d0 trig v(a) val=0.35 rise=1 targ v(sn) val=0.35 fall=last to=$t2");
    EXPECT_EQ(epoch::delay_measure(fa.context, "d1", "a", "fall", "sn", "rise"),
              "meas tran d1 trig v(a) val=0.35 fall=1 td=$t2 targ v(sn) val=0.35 rise=last from=$t2");
    EXPECT_THROW(epoch::delay_measure(fa.context, "d2", "a", "up", "sn", "rise"), epoch::Error);
    EXPECT_THROW(epoch::delay_measure(fa.context, "d3", "a", "rise", "sn", ""), epoch::Error);
}

// The derate check runs every interval middle of a table in decks split by
// slew rows at the pool's limit: 8 x 8 middles fill one deck of 64 points,
// 13 x 5 middles take a deck of 12 rows and one of a single row.

TEST(RowDecks, DerateCheckTableOfSixtyFourAndOfSixtyFiveMiddles) {
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.5, 100);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    auto plan = [&](size_t slew_count, size_t load_count) {
        std::vector<double> slews, loads;
        for (size_t k = 0; k <= slew_count; ++k) slews.push_back(5e-12 * std::pow(std::sqrt(2.0), static_cast<double>(k)));
        for (size_t k = 0; k <= load_count; ++k) loads.push_back(0.36e-15 * std::pow(2.0, static_cast<double>(k)));
        StateWork item{&nand.cell, &arc, {}};
        item.tables.state = arc.states.front();
        item.tables.label = "B=1 C=1 D=1";
        for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition})
            *table = Table{interval_middles(slews), interval_middles(loads), std::vector<double>(slew_count * load_count, 0.0)};
        std::vector<RowDeck> planned;
        std::vector<Job> jobs = row_jobs(nand.context, {item}, 0, 64, planned);
        std::vector<int> points;
        for (const Job& job : jobs) points.push_back(job.points);
        EXPECT_EQ(planned.size(), jobs.size());
        return std::pair{points, planned};
    };
    auto [whole, one] = plan(8, 8);
    EXPECT_EQ(whole, (std::vector<int>{64}));
    auto [split, two] = plan(13, 5);
    EXPECT_EQ(split, (std::vector<int>{60, 5}));
    ASSERT_EQ(two.size(), 2u);
    EXPECT_EQ(two[1].first, 12u);
    EXPECT_EQ(two[1].sweep.slews.size(), 1u);
}

// At idm_ff_0p77v_0c (0 C, 66.786 mV on every pmos_rvt at duty 0.5) the A1
// and A2 decks of AOI211xp5_R with B = C = 1 cut its PMOS stack off on both
// sides; with ngspice's default 100 iterations they fell back to a transient
// operating point, which voids the run (design review W3)
TEST(PinCapDeck, CutOffStackSolvesDirectlyAtTheFastAgedCorner) {
    const std::string name = "AOI211xp5_ASAP7_75t_R";
    support::KitCell aoi(name, support::kit_netlist("R"), 0.77, 0);
    std::string models = expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_FF.pm");
    aoi.context.models_path = models;
    aoi.context.corner = "idm_ff_0p77v_0c";

    std::map<std::string, double> shifts;
    for (const DeviceLine& device : top_devices(aoi.cell.netlist, name))
        if (device.model.rfind("pmos", 0) == 0) shifts[device.name] = 0.0667859816;
    ASSERT_EQ(shifts.size(), 4u);
    aoi.cell.netlist = aged_netlist(aoi.cell.netlist, name, shifts);

    const std::vector<std::string>& inputs = aoi.cell.found.inputs;
    auto bit = [&](const std::string& pin) {
        size_t at = static_cast<size_t>(std::find(inputs.begin(), inputs.end(), pin) - inputs.begin());
        EXPECT_LT(at, inputs.size()) << pin;
        return std::uint32_t{1} << at;
    };
    std::vector<Job> jobs;
    std::vector<std::string> labels;
    for (const auto& [pin, other] : {std::pair{"A1", "A2"}, std::pair{"A2", "A1"}}) {
        for (std::uint32_t other_level : {0u, 1u}) {
            std::uint32_t side = bit("B") | bit("C") | (other_level ? bit(other) : 0);
            int input = static_cast<int>(std::find(inputs.begin(), inputs.end(), pin) - inputs.begin());
            std::string label;
            jobs.push_back(pin_cap_job(aoi.context, aoi.cell, input, side, 5e-12, 0.72e-15, 100e-12, label));
            labels.push_back(label);
        }
    }

    PoolSettings settings = support::pool_settings("cut-off-stack");
    settings.model_source = models;
    settings.model_text = read_file(models);
    Pool pool(settings);
    std::vector<JobResult> results = pool.run(jobs);
    ASSERT_EQ(results.size(), 4u);
    for (size_t k = 0; k < results.size(); ++k) {
        for (const std::string& line : split(results[k].output, '\n')) EXPECT_FALSE(transient_op_fallback(line)) << labels[k];
        CapacitanceReading reading = read_pin_cap_output(results[k].output, labels[k]);
        EXPECT_GT(reading.rise, 0.1e-15) << labels[k];
        EXPECT_LT(reading.rise, 1e-15) << labels[k];
    }
}

// slew index split between the kit's points

TEST(SplitSlews, GeometricMiddlesToATenthOfAPicosecond) {
    std::vector<double> kit = {10e-12, 23.0506e-12, 53.1329e-12};
    std::vector<double> halves = split_slews(kit, 2);
    ASSERT_EQ(halves.size(), 5u);
    EXPECT_DOUBLE_EQ(halves[0], 10e-12);
    EXPECT_NEAR(halves[1], 15.2e-12, 1e-18);  // sqrt(10 x 23.0506) = 15.18
    EXPECT_DOUBLE_EQ(halves[2], 23.0506e-12);
    EXPECT_NEAR(halves[3], 35.0e-12, 1e-18);  // 34.996
    EXPECT_DOUBLE_EQ(halves[4], 53.1329e-12);
    std::vector<double> thirds = split_slews({10e-12, 80e-12}, 3);
    ASSERT_EQ(thirds.size(), 4u);
    EXPECT_NEAR(thirds[1], 20e-12, 1e-18);
    EXPECT_NEAR(thirds[2], 40e-12, 1e-18);
    EXPECT_EQ(split_slews(kit, 1), kit);
}

TEST(SplitSlews, NoPartOrAFallingIndexFails) {
    EXPECT_THROW(split_slews({10e-12, 20e-12}, 0), Error);
    EXPECT_THROW(split_slews({20e-12, 10e-12}, 2), Error);
    EXPECT_THROW(split_slews({0, 10e-12}, 2), Error);
}
