// ---------------------------------------------------------------------------
// test_step_rule.cpp  simulations: time step, pool limits, capacitance
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>

#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/pool.h"
#include "support.h"

using namespace epoch;

namespace {

PoolSettings pool_settings(const std::string& name, int max_points = 64) {
    std::string folder = support::scratch(name);
    PoolSettings settings;
    settings.runs_folder = folder + "/runs";
    settings.cache_folder = folder + "/cache";
    settings.workers = 2;
    settings.max_points = max_points;
    settings.osdi_path = support::kit_osdi();
    settings.model_source = support::kit_models();
    settings.model_text = read_file(settings.model_source);
    return settings;
}

struct KitCell {
    DeckContext context;
    CellContext cell;

    KitCell(const std::string& name, const std::string& netlist_path, double vdd, double temperature) {
        SpiceLibrary library = SpiceLibrary::read(netlist_path);
        cell.found = discover(flatten(library, name));
        cell.netlist = prepare_for_ngspice(library, name);
        cell.ports = library.ports(name);
        KitLibrary kit = KitLibrary::load({support::kit_liberty("SIMPLE", "RVT", "211120")}, {"NAND4xp25_ASAP7_75t_R"});
        context.decks_folder = support::source_dir() + "/decks";
        context.models_path = support::kit_models();
        context.header = kit.header();
        context.vdd = vdd;
        context.temperature = temperature;
        context.corner = "test";
    }
};

}  // namespace

// Halving the 2 ps maximum step moves no delay by more than 0.2% or 0.1 ps,
// whichever is larger, at the smallest and largest slew and load.
class StepRule : public ::testing::TestWithParam<std::pair<double, double>> {};

TEST_P(StepRule, HalvingTheStepHoldsDelays) {
    auto [vdd, temperature] = GetParam();
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), vdd, temperature);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    std::vector<double> slews = {5e-12, 320e-12}, loads = {0.36e-15, 23.04e-15};

    Pool pool(pool_settings("step-rule"));
    std::vector<Job> jobs;
    std::vector<ArcSweep> sweeps(2);
    for (int k = 0; k < 2; ++k) {
        DeckContext context = nand.context;
        context.max_step = k == 0 ? 2e-12 : 1e-12;
        jobs.push_back(arc_job(context, nand.cell, arc, arc.states.front(), slews, loads, sweeps[k]));
    }
    auto results = pool.run(jobs);
    auto coarse = read_arc_output(results[0].output, sweeps[0]);
    auto fine = read_arc_output(results[1].output, sweeps[1]);
    ASSERT_EQ(coarse.size(), 4u);
    double worst = 0;
    for (size_t p = 0; p < coarse.size(); ++p) {
        for (auto [a, b] : {std::pair{coarse[p].first_delay, fine[p].first_delay}, std::pair{coarse[p].second_delay, fine[p].second_delay}}) {
            double allowed = std::max(0.002 * std::abs(b), 0.1e-12);
            worst = std::max(worst, std::abs(a - b) / allowed);
            EXPECT_LE(std::abs(a - b), allowed) << "point " << p << ": " << a * 1e12 << " ps against " << b * 1e12 << " ps at half the step";
        }
    }
    std::cout << "step rule at " << vdd << " V, " << temperature << " C: the largest change is " << fixed(100 * worst, 1)
              << "% of the allowed change" << std::endl;
}

INSTANTIATE_TEST_SUITE_P(BothSupplies, StepRule, ::testing::Values(std::pair{0.7, 25.0}, std::pair{0.5, 100.0}));

// pool limits

TEST(Pool, PointLimitIsByCount) {
    Pool pool(pool_settings("pool-limit", 4));
    Job job;
    job.name = "empty deck";
    job.deck = "* empty deck\n.control\necho @done\nquit\n.endc\n.end\n";
    job.check = [](const std::string& output) {
        if (output.find("@done") == std::string::npos) throw Error("no @done");
    };
    job.points = 4;
    EXPECT_NO_THROW(pool.run({job}));
    job.points = 5;
    EXPECT_THROW(pool.run({job}), Error);
}

TEST(Pool, SecondRunHitsTheCacheAndFailedRunIsNotStored) {
    PoolSettings settings = pool_settings("pool-cache");
    Pool pool(settings);
    Job good;
    good.name = "good";
    good.points = 1;
    good.deck = "* good\n.control\necho @done\nquit\n.endc\n.end\n";
    good.check = [](const std::string& output) {
        if (output.find("@done") == std::string::npos) throw Error("no @done");
    };
    Job bad = good;
    bad.name = "bad";
    bad.deck = "* bad\n.control\necho @nothing\nquit\n.endc\n.end\n";

    EXPECT_FALSE(pool.run({good})[0].cached);
    JobResult hit = pool.run({good})[0];
    EXPECT_TRUE(hit.cached);
    // the store keeps ngspice's own text, which the current parser reads again
    EXPECT_NE(hit.output.find("@done"), std::string::npos);
    EXPECT_NE(hit.output.find("ngspice"), std::string::npos);
    EXPECT_THROW(pool.run({bad}), Error);
    EXPECT_FALSE(Cache(settings.cache_folder).find(pool.digest(bad)).has_value());
}

// a side input held in a state that does not sensitise the arc

TEST(Characterise, NonSensitisingStateIsRefused) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ArcState held = arc.states.front();
    held.side &= ~(1u << 1);  // B at 0 holds Y high
    ArcSweep sweep;
    Job job = arc_job(nand.context, nand.cell, arc, held, {5e-12}, {0.36e-15}, sweep);
    Pool pool(pool_settings("refused"));
    try {
        pool.run({job});
        ADD_FAILURE() << "the run was not refused";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find("does not switch"), std::string::npos) << error.what();
    }
}

// pin capacitance against a hand calculation: 10 fF on the pin plus the
// gates of two one-fin devices, a few tenths of a femtofarad

TEST(Characterise, PinCapacitanceMatchesTheCapacitorOnThePin) {
    std::string path = support::source_dir() + "/tests/cases/cap_cell.sp";
    KitCell cap("CAPINV_TEST", path, 0.7, 25);
    const Arc& arc = cap.cell.found.arc("A", "Y");
    std::string label;
    Job job = pin_cap_job(cap.context, cap.cell, arc, arc.states.front(), 5e-12, 0.36e-15, 50e-12, label);
    Pool pool(pool_settings("pin-cap"));
    CapacitanceReading reading = read_pin_cap_output(pool.run({job})[0].output, label, 0.7);
    EXPECT_GT(reading.rise, 10.0e-15);
    EXPECT_LT(reading.rise, 10.6e-15);
    EXPECT_GT(reading.fall, 10.0e-15);
    EXPECT_LT(reading.fall, 10.6e-15);
}
