// ---------------------------------------------------------------------------
// test_step_rule.cpp  simulations: time step, pool limits, capacitance
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <tuple>

#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/pool.h"
#include "spice/deck.h"
#include "kit_cell.h"
#include "support.h"

using namespace epoch;
using support::KitCell;
using support::pool_settings;

// ---------------------------------------------------------------------------
// step rule
// ---------------------------------------------------------------------------

namespace {

// a supply at the conditions of its corner, with the last slew of its index
struct SupplyCorner {
    const char* name;
    double vdd, temperature;
    const char* process;
    double last_slew;
};

TimeStepRule project_rule(const Config& config) { return TimeStepRule{config.step_share, config.step_floor, config.step_ceiling}; }

PoolSettings models_pool(const std::string& name, const std::string& models) {
    PoolSettings settings = pool_settings(name);
    settings.model_source = models;
    settings.model_text = read_file(models);
    return settings;
}

// the maximum steps a deck echoed, in order
std::vector<double> echoed_steps(const std::string& output) {
    std::vector<double> steps;
    for (const std::string& line : split(output, '\n')) {
        std::vector<std::string> words = split_words(line);
        if (words.empty() || words[0] != "@step") continue;
        double step = 0;
        if (words.size() != 4 || !parse_number(words[3], step)) throw Error("garbled @step line '" + line + "'");
        steps.push_back(step);
    }
    return steps;
}

Config config_with(const std::string& from, const std::string& to) { return support::load_project_edited("step-config", {{from, to}}); }

}  // namespace

// NAND2xp5 A to Y, the arc that a fixed 10 ps step served worst, at the
// smallest and largest slew and load of each supply: the rule's steps
// against half the rule (share, floor and ceiling halved) move no delay by
// more than 0.2% or 0.1 ps, whichever is larger. Each slew row is a deck of
// its own, so that its first point takes its step from its own slews.
class StepRule : public ::testing::TestWithParam<SupplyCorner> {};

TEST_P(StepRule, HalvingTheRuleHoldsDelays) {
    const SupplyCorner& supply = GetParam();
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), supply.vdd, supply.temperature);
    nand.context.models_path = config.models(supply.process);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ASSERT_EQ(arc.states.size(), 1u);
    std::vector<double> slews = {5e-12, supply.last_slew}, loads = {0.36e-15, 23.04e-15};

    Pool pool(models_pool(std::string("step-rule-") + supply.name, nand.context.models_path));
    std::vector<Job> jobs;
    std::vector<ArcSweep> sweeps(4);
    for (int half = 0; half < 2; ++half) {
        DeckContext context = nand.context;
        context.step_rule = half ? scaled_rule(project_rule(config), 0.5) : project_rule(config);
        for (size_t row = 0; row < 2; ++row) {
            double guess = std::max(20e-12, 0.5 * slews[row]);
            jobs.push_back(arc_job(context, nand.cell, arc, arc.states.front(), {slews[row]}, loads, guess, sweeps[2 * half + row]));
        }
    }
    auto results = pool.run(jobs);
    double worst = 0, worst_slew = 0, least_step = 1, greatest_step = 0;
    for (size_t row = 0; row < 2; ++row) {
        auto rule = read_arc_output(results[row].output, sweeps[row]);
        auto half = read_arc_output(results[2 + row].output, sweeps[2 + row]);
        ASSERT_EQ(rule.size(), 2u);
        ASSERT_EQ(half.size(), 2u);
        for (size_t p = 0; p < rule.size(); ++p) {
            std::string where = general(slews[row] * 1e12, 6) + " ps, " + general(loads[p] * 1e15, 6) + " fF";
            for (auto [a, b] : {std::pair{rule[p].first_delay, half[p].first_delay}, std::pair{rule[p].second_delay, half[p].second_delay}}) {
                double allowed = std::max(0.002 * std::abs(b), 0.1e-12);
                worst = std::max(worst, std::abs(a - b) / allowed);
                EXPECT_LE(std::abs(a - b), allowed) << where << ": " << a * 1e12 << " ps against " << b * 1e12 << " ps at half the rule";
            }
            for (auto [a, b] : {std::pair{rule[p].first_slew, half[p].first_slew}, std::pair{rule[p].second_slew, half[p].second_slew}})
                worst_slew = std::max(worst_slew, std::abs(a - b) / b);
        }
        std::vector<double> steps = echoed_steps(results[row].output);
        ASSERT_EQ(steps.size(), 3u) << "a learning run and two points";
        for (double step : steps) {
            least_step = std::min(least_step, step);
            greatest_step = std::max(greatest_step, step);
        }
    }
    EXPECT_GE(least_step, config.step_floor * (1 - 1e-9));
    EXPECT_LE(greatest_step, config.step_ceiling * (1 + 1e-9));
    std::cout << "step rule at " << supply.vdd << " V, " << supply.process << ", " << supply.temperature << " C: steps "
              << fixed(least_step * 1e12, 2) << " to " << fixed(greatest_step * 1e12, 2) << " ps, the largest delay change is "
              << fixed(100 * worst, 1) << "% of the allowed change, the largest slew change " << fixed(100 * worst_slew, 3) << "%"
              << std::endl;
}

// The last slews are where each supply's index ends for AOI211xp5 A1 to Y
// at 23.04 fF, whose output slew there drives every library's index
// (tests/cases/probes/step_share.sh).
INSTANTIATE_TEST_SUITE_P(FourSupplies, StepRule,
                         ::testing::Values(SupplyCorner{"0p50v", 0.50, 100, "tt", 1810.2e-12}, SupplyCorner{"0p63v", 0.63, 100, "ss", 1280e-12},
                                           SupplyCorner{"0p70v", 0.70, 25, "tt", 905.1e-12}, SupplyCorner{"0p77v", 0.77, 0, "ff", 452.5e-12}),
                         [](const ::testing::TestParamInfo<SupplyCorner>& info) { return std::string(info.param.name); });

// the step of one point, just inside and outside each limit and with the
// input or an output edge the fastest
TEST(StepRuleClamp, PointStepAgainstAHandCalculation) {
    TimeStepRule rule{0.1, 2e-12, 20e-12};
    EXPECT_NEAR(point_step(rule, 19e-12, 100e-12, 100e-12), 2e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 21e-12, 100e-12, 100e-12), 2.1e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 199e-12, 300e-12, 300e-12), 19.9e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 205e-12, 300e-12, 300e-12), 20e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 300e-12, 80e-12, 90e-12), 8e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 300e-12, 90e-12, 80e-12), 8e-12, 1e-20);
    EXPECT_NEAR(point_step(rule, 60e-12, 90e-12, 80e-12), 6e-12, 1e-20);
    TimeStepRule half = scaled_rule(rule, 0.5);
    EXPECT_NEAR(half.share, 0.05, 1e-15);
    EXPECT_NEAR(half.floor, 1e-12, 1e-20);
    EXPECT_NEAR(half.ceiling, 10e-12, 1e-20);
    EXPECT_NEAR(point_step(half, 300e-12, 80e-12, 90e-12), 4e-12, 1e-20);

    EXPECT_NO_THROW(check_step_rule(rule, "rule"));
    EXPECT_NO_THROW(check_step_rule(TimeStepRule{1, 2e-12, 2e-12}, "rule"));
    EXPECT_THROW(check_step_rule(TimeStepRule{0, 2e-12, 20e-12}, "rule"), Error);
    EXPECT_THROW(check_step_rule(TimeStepRule{1.01, 2e-12, 20e-12}, "rule"), Error);
    EXPECT_THROW(check_step_rule(TimeStepRule{0.1, 0, 20e-12}, "rule"), Error);
    EXPECT_THROW(check_step_rule(TimeStepRule{0.1, 2e-12, 1.9e-12}, "rule"), Error);
}

// The deck's own arithmetic, read from its @step lines. A deck's learning
// run takes the input slew and the first guess for both output slews, so
// those two figures alone set its step. The first measured point then takes the slews
// it learnt, and the second the first point's measured slews, not scaled by
// the load step; each must be what point_step gives for them.
TEST(StepRuleClamp, DeckStepsAgainstAHandCalculation) {
    KitCell nand("NAND2xp5_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    nand.context.step_rule = TimeStepRule{0.1, 2e-12, 20e-12};
    const Arc& arc = nand.cell.found.arc("A", "Y");
    struct Case {
        double slew, guess, learning_step;
    };
    // under the floor, over the ceiling, the guess the fastest, the input the fastest
    std::vector<Case> cases = {{19e-12, 100e-12, 2e-12}, {205e-12, 300e-12, 20e-12}, {300e-12, 80e-12, 8e-12}, {60e-12, 200e-12, 6e-12}};

    Pool pool(pool_settings("step-deck"));
    std::vector<Job> jobs;
    std::vector<ArcSweep> sweeps(cases.size());
    for (size_t k = 0; k < cases.size(); ++k)
        jobs.push_back(arc_job(nand.context, nand.cell, arc, arc.states.front(), {cases[k].slew}, {0.36e-15, 0.72e-15}, cases[k].guess,
                               sweeps[k]));
    auto results = pool.run(jobs);
    for (size_t k = 0; k < cases.size(); ++k) {
        read_arc_output(results[k].output, sweeps[k]);
        std::vector<double> steps = echoed_steps(results[k].output);
        ASSERT_EQ(steps.size(), 3u) << "case " << k;
        EXPECT_NEAR(steps[0], cases[k].learning_step, 1e-6 * cases[k].learning_step) << "learning run of case " << k;

        const std::string& output = results[k].output;
        for (auto [tag, step] : {std::pair{"@learn 0 0", steps[1]}, std::pair{"@point 0 0", steps[2]}}) {
            size_t at = output.find(tag);
            ASSERT_NE(at, std::string::npos) << tag;
            std::vector<std::string> words = split_words(output.substr(at, output.find('\n', at) - at));
            ASSERT_EQ(words.size(), 11u);
            double first_slew = 0, second_slew = 0;
            ASSERT_TRUE(parse_number(words[7], first_slew));
            ASSERT_TRUE(parse_number(words[9], second_slew));
            double expected = point_step(nand.context.step_rule, cases[k].slew, first_slew, second_slew);
            EXPECT_NEAR(step, expected, 1e-5 * expected) << "the point after " << tag << " in case " << k;
        }
    }
}

TEST(StepRuleClamp, ConfigurationHoldsTheRule) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_NEAR(config.step_share, 0.05, 1e-12);
    EXPECT_NEAR(config.step_floor, 2e-12, 1e-20);
    EXPECT_NEAR(config.step_ceiling, 20e-12, 1e-20);
    EXPECT_TRUE(support::contains(support::failure_of([] { config_with("step_share     = 0.05", "step_share     = 0"); }), "above 0"));
    EXPECT_TRUE(support::contains(support::failure_of([] { config_with("step_share     = 0.05", "step_share     = 1.5"); }), "at most 1"));
    EXPECT_TRUE(support::contains(support::failure_of([] { config_with("step_floor_ps  = 2", "step_floor_ps  = 0"); }), "above 0"));
    EXPECT_TRUE(support::contains(support::failure_of([] { config_with("step_ceiling_ps = 20", "step_ceiling_ps = 1.9"); }), "not be under"));
    EXPECT_TRUE(support::contains(support::failure_of([] { config_with("step_ceiling_ps = 20", ""); }), "step_ceiling_ps"));
}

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

// a second pool on the same worker folders is refused while the first lives
TEST(Pool, WorkerFoldersAreHeldByOnePoolAtATime) {
    PoolSettings settings = pool_settings("pool-lock");
    {
        Pool first(settings);
        EXPECT_TRUE(support::contains(support::failure_of([&] { Pool second(settings); }), "is in use by another run"));
    }
    EXPECT_NO_THROW(Pool again(settings));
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
    Job job = arc_job(nand.context, nand.cell, arc, held, {5e-12}, {0.36e-15}, 20e-12, sweep);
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
    std::string label;
    Job job = pin_cap_job(cap.context, cap.cell, 0, 0, 5e-12, 0.36e-15, 50e-12, label);
    Pool pool(pool_settings("pin-cap"));
    CapacitanceReading reading = read_pin_cap_output(pool.run({job})[0].output, label);
    EXPECT_GT(reading.rise, 10.0e-15);
    EXPECT_LT(reading.rise, 10.6e-15);
    EXPECT_GT(reading.fall, 10.0e-15);
    EXPECT_LT(reading.fall, 10.6e-15);
}

// a table split into decks by slew rows against the same table in one deck

TEST(Characterise, TableSplitByRowsMatchesOneDeck) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    const Arc& arc = nand.cell.found.arc("A", "Y");
    auto work = [&] {
        StateWork item{&nand.cell, &arc, {}};
        item.tables.state = arc.states.front();
        item.tables.label = state_label(nand.cell.found, arc, arc.states.front());
        for (Table* table : {&item.tables.cell_rise, &item.tables.cell_fall, &item.tables.rise_transition, &item.tables.fall_transition})
            *table = Table{{5e-12, 40e-12, 160e-12}, {0.36e-15, 5.76e-15}, std::vector<double>(6, 0.0)};
        return std::vector<StateWork>{item};
    };
    std::vector<StateWork> whole = work(), split = work();
    Pool one_deck(pool_settings("split-whole"));
    measure_rows(nand.context, whole, 0, one_deck);
    Pool row_decks(pool_settings("split-rows", 2));
    measure_rows(nand.context, split, 0, row_decks);
    EXPECT_EQ(one_deck.totals().jobs, 1);
    EXPECT_EQ(row_decks.totals().jobs, 3);

    const StateTables& a = whole.front().tables;
    const StateTables& b = split.front().tables;
    for (auto [x, y] : {std::pair{&a.cell_rise, &b.cell_rise}, std::pair{&a.cell_fall, &b.cell_fall},
                        std::pair{&a.rise_transition, &b.rise_transition}, std::pair{&a.fall_transition, &b.fall_transition}}) {
        for (size_t k = 0; k < x->values.size(); ++k) {
            ASSERT_GT(x->values[k], 0);
            double allowed = std::max(0.002 * std::abs(x->values[k]), 0.1e-12);
            EXPECT_LE(std::abs(x->values[k] - y->values[k]), allowed)
                << "point " << k << ": " << x->values[k] * 1e12 << " ps in one deck, " << y->values[k] * 1e12 << " ps split";
        }
    }
}

// the least end of a rise capacitance range, a state that holds the
// output, against a second route: a constant current charging the pin

TEST(Characterise, LeastRiseCapacitanceAgreesWithAConstantCurrent) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 25);
    Pool pool(pool_settings("cap-second-route"));
    std::vector<Job> jobs;
    std::vector<std::string> labels;
    std::vector<std::uint32_t> sides;
    for (std::uint32_t side = 0; side < 16; side += 2) {
        std::string label;
        jobs.push_back(pin_cap_job(nand.context, nand.cell, 0, side, 5e-12, 0.36e-15, 60e-12, label));
        labels.push_back(label);
        sides.push_back(side);
    }
    std::vector<JobResult> results = pool.run(jobs);
    size_t least = 0;
    std::vector<double> rises;
    for (size_t k = 0; k < results.size(); ++k) {
        rises.push_back(read_pin_cap_output(results[k].output, labels[k]).rise);
        if (rises[k] < rises[least]) least = k;
    }
    // B=C=D=1 is the one state in which A moves Y
    EXPECT_NE(sides[least], 0b1110u) << "the least rise capacitance comes from the switching state";

    const double current = 20e-6;
    std::string ports;
    for (const std::string& port : nand.cell.ports) ports += (ports.empty() ? "" : " ") + lower(port);
    std::string side_sources;
    for (int k = 1; k < 4; ++k) {
        std::string pin = lower(nand.cell.found.inputs[k]);
        side_sources += "v" + pin + " " + pin + " 0 " + (sides[least] >> k & 1u ? "{vdd}" : "0") + "\n";
    }
    std::string template_path = support::source_dir() + "/tests/cases/pin_cap_current.sp";
    Job second;
    second.name = "NAND4xp25_ASAP7_75t_R pin A by constant current, " + labels[least];
    second.points = 1;
    second.deck = fill_template(read_file(template_path),
                                {{"models", nand.context.models_path}, {"temp", "25"}, {"vdd", "0.7"}, {"load", "3.6e-16"},
                                 {"netlist", nand.cell.netlist}, {"side_sources", side_sources}, {"input", "a"},
                                 {"current", general(current, 6)}, {"tstop", "100e-12"}, {"ports", ports},
                                 {"cell", "NAND4xp25_ASAP7_75t_R"}, {"load_caps", "cload_y y 0 {load}\n"}},
                                template_path);
    second.check = [](const std::string& output) {
        if (output.find("@cross") == std::string::npos || output.find("@done") == std::string::npos) throw Error("no crossing");
    };
    std::string output = pool.run({second})[0].output;
    std::string cross = output.substr(output.find("@cross") + 7);
    double crossing = 0;
    ASSERT_TRUE(parse_number(trim(cross.substr(0, cross.find('\n'))), crossing)) << cross;
    // the current ramps up over 10 to 11 ps, so it has run for crossing - 10.5 ps
    double by_current = current * (crossing - 10.5e-12) / 0.7;
    std::cout << "least rise capacitance of NAND4xp25 A (" << labels[least] << "): " << fixed(rises[least] * 1e15, 4)
              << " fF by the ramp, " << fixed(by_current * 1e15, 4) << " fF by a constant current" << std::endl;
    EXPECT_NEAR(by_current, rises[least], 0.05 * rises[least]);
}

// The first point of a deck is learnt before it is measured. At 0.50 V and
// 100 C, 5 ps and 0.36 fF, the first guess let NAND4xp25's Y settle only
// 0.89% from the rail and timed the rise 0.12 ps early. The measured point
// must agree with a second run whose windows are 2 ns each, to 0.01 ps, and
// the learning run alone must not. Both run at a tenth of the 2 ps step:
// at 2 ps, fully settled runs whose windows differ move this rise by 0.01 ps
// (the time grid), which would hide what the windows do.

TEST(Characterise, FirstPointLearntAgreesWithAFullySettledRun) {
    KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.5, 100);
    nand.context.step_rule = TimeStepRule{1, 0.2e-12, 0.2e-12};
    const Arc& arc = nand.cell.found.arc("A", "Y");
    ASSERT_EQ(arc.states.size(), 1u);
    std::vector<double> slews = {5e-12}, loads = {0.36e-15};

    ArcSweep learnt_sweep, settled_sweep;
    Job learnt = arc_job(nand.context, nand.cell, arc, arc.states.front(), slews, loads, 20e-12, learnt_sweep);
    Job settled = arc_job(nand.context, nand.cell, arc, arc.states.front(), slews, loads, 20e-12, settled_sweep);
    for (const char* name : {"w1", "w2"}) {
        std::string line = std::string("let ") + name + " = (1.3 * ";
        size_t at = settled.deck.find(line);
        ASSERT_NE(at, std::string::npos) << "no window line for " << name;
        settled.deck.replace(at, settled.deck.find('\n', at) - at, std::string("let ") + name + " = 2e-9");
    }
    settled.name += " with 2 ns windows";

    Pool pool(pool_settings("first-point"));
    auto results = pool.run({learnt, settled});
    PointReading a = read_arc_output(results[0].output, learnt_sweep).front();
    PointReading b = read_arc_output(results[1].output, settled_sweep).front();
    for (auto [x, y, what] : {std::tuple{a.first_delay, b.first_delay, "fall delay"}, std::tuple{a.second_delay, b.second_delay, "rise delay"},
                              std::tuple{a.first_slew, b.first_slew, "fall slew"}, std::tuple{a.second_slew, b.second_slew, "rise slew"}})
        EXPECT_LE(std::abs(x - y), 0.01e-12) << what << ": " << x * 1e12 << " ps learnt, " << y * 1e12 << " ps with 2 ns windows";

    // the learning run, timed on the first guess's windows as the deck once measured
    size_t at = results[0].output.find("@learn 0 0");
    ASSERT_NE(at, std::string::npos);
    std::vector<std::string> words = split_words(results[0].output.substr(at, results[0].output.find('\n', at) - at));
    ASSERT_EQ(words.size(), 11u);
    double guessed = 0;
    ASSERT_TRUE(parse_number(words[8], guessed));
    EXPECT_GT(std::abs(guessed - b.second_delay), 0.05e-12) << "the first guess's windows no longer show the early rise";
    std::cout << "first point at 0.50 V: rise " << fixed(a.second_delay * 1e12, 4) << " ps learnt, " << fixed(b.second_delay * 1e12, 4)
              << " ps with 2 ns windows, " << fixed(guessed * 1e12, 4) << " ps on the first guess's windows" << std::endl;
}
