// ---------------------------------------------------------------------------
// test_fanout.cpp  the fan-out deck, its load lookup and its trend
// ---------------------------------------------------------------------------
#include <iostream>
#include <map>

#include <gtest/gtest.h>

#include "ageing/aged_netlist.h"
#include "base/config.h"
#include "base/error.h"
#include "base/text.h"
#include "flow/fanout_flow.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "kit_cell.h"
#include "support.h"
#include "timing/fanout.h"

namespace epoch {
namespace {

using support::contains;
using support::count_of;
using support::failure_of;

std::string made_up_path() { return support::source_dir() + "/tests/cases/fanout_cells.lib"; }

struct MadeUp {
    LibertyGroup library;
    LibraryHeader header;
    MadeUp(const std::string& text = read_file(made_up_path())) {
        library = parse_liberty(text, "fanout_cells.lib");
        header = read_header(library, "fanout_cells.lib");
    }
};

// the made-up library with one text replaced
std::string edited(const std::string& from, const std::string& to) {
    std::string text = read_file(made_up_path());
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("fanout_cells.lib has no '" + from + "'");
    return text.replace(at, from.size(), to);
}

std::vector<std::string> deck_output(const std::string& rise_fall, const std::string& fall_rise) {
    return {"@run 1 1.07e-09", "@delay Y rise fall " + rise_fall, "@delay Y fall rise " + fall_rise, "@done"};
}

// ---- the load a fan-out puts on the driver ---------------------------------

// four A pins of INV: 4 x 1.25 fF rising and 4 x 1.5 fF falling
TEST(FanoutLoad, FourInputsAgainstAHandCalculation) {
    MadeUp made_up;
    EdgePair load = fanout_load(made_up.library, made_up.header, "INV", "A", 4, "fanout_cells.lib");
    EXPECT_NEAR(load.rise, 5.0e-15, 1e-24);
    EXPECT_NEAR(load.fall, 6.0e-15, 1e-24);
    EXPECT_NEAR(pin_capacitance(made_up.library, made_up.header, "INV", "A", "rise", "fanout_cells.lib"), 1.25e-15, 1e-24);
    EXPECT_THROW(fanout_load(made_up.library, made_up.header, "INV", "A", 0, "fanout_cells.lib"), Error);
}

TEST(FanoutLoad, AMissingRepeatedOrGarbledCapacitanceFails) {
    auto fails = [](const std::string& text, const std::string& edge) {
        MadeUp made_up(text);
        return failure_of([&] { pin_capacitance(made_up.library, made_up.header, "INV", "A", edge, "fanout_cells.lib"); });
    };
    EXPECT_TRUE(contains(fails(edited("      rise_capacitance : 1.25;\n", ""), "rise"), "rise_capacitance is missing"));
    EXPECT_TRUE(contains(fails(edited("      fall_capacitance : 1.5;\n", "      fall_capacitance : 1.5;\n      fall_capacitance : 1.6;\n"), "fall"),
                         "given twice"));
    EXPECT_TRUE(contains(fails(edited("rise_capacitance : 1.25;", "rise_capacitance : 1.25x;"), "rise"), "is not a number"));
    EXPECT_TRUE(contains(fails(edited("fall_capacitance : 1.5;", "fall_capacitance : 0;"), "fall"), "not above 0"));
    MadeUp made_up;
    EXPECT_TRUE(contains(failure_of([&] { pin_capacitance(made_up.library, made_up.header, "INV", "B", "rise", "x.lib"); }), "has no pin B"));
    EXPECT_TRUE(contains(failure_of([&] { pin_capacitance(made_up.library, made_up.header, "BUF", "A", "rise", "x.lib"); }), "no cell BUF"));
    EXPECT_THROW(pin_capacitance(made_up.library, made_up.header, "INV", "A", "both", "x.lib"), Error);
}

// cell_rise at 20 ps and 5 fF: u = 1/3 of 10 to 40 ps, v = 3/8 of 2 to 10 fF,
//   2/3 x 5/8 x 10 + 2/3 x 3/8 x 30 + 1/3 x 5/8 x 20 + 1/3 x 3/8 x 50 = 22.0833 ps
// cell_fall at 20 ps and 6 fF: v = 1/2,
//   2/3 x 1/2 x 12 + 2/3 x 1/2 x 28 + 1/3 x 1/2 x 18 + 1/3 x 1/2 x 44 = 23.6667 ps
TEST(FanoutLoad, LibraryDelaysAtTheFanoutLoadAgainstAHandCalculation) {
    MadeUp made_up;
    EdgePair load = fanout_load(made_up.library, made_up.header, "INV", "A", 4, "fanout_cells.lib");
    EdgePair delays = library_delays(made_up.library, made_up.header, "INV", "A", "Y", 20e-12, load, "fanout_cells.lib");
    EXPECT_NEAR(delays.rise, (2.0 / 3 * 5 / 8 * 10 + 2.0 / 3 * 3 / 8 * 30 + 1.0 / 3 * 5 / 8 * 20 + 1.0 / 3 * 3 / 8 * 50) * 1e-12, 1e-18);
    EXPECT_NEAR(delays.rise, 22.0833e-12, 1e-16);
    EXPECT_NEAR(delays.fall, 23.6667e-12, 1e-16);

    // fan-out 8: the rise at the last load of 10 fF, 2/3 x 30 + 1/3 x 50 =
    // 36.6667 ps; the fall past it at 12 fF, read along the last interval
    // (v = 1.25), 2/3 x (12 + 1.25 x 16) + 1/3 x (18 + 1.25 x 26) = 38.1667 ps
    EdgePair heavy = fanout_load(made_up.library, made_up.header, "INV", "A", 8, "fanout_cells.lib");
    EdgePair past = library_delays(made_up.library, made_up.header, "INV", "A", "Y", 20e-12, heavy, "fanout_cells.lib");
    EXPECT_NEAR(past.rise, 36.6667e-12, 1e-16);
    EXPECT_NEAR(past.fall, 38.1667e-12, 1e-16);
    // a table missing fails
    MadeUp no_fall(edited("cell_fall (delay_template_2x2)", "rise_transition (delay_template_2x2)"));
    EXPECT_TRUE(contains(failure_of([&] { library_delays(no_fall.library, no_fall.header, "INV", "A", "Y", 20e-12, load, "x.lib"); }),
                         "cell_fall is needed once, not 0 times"));
}

// ---- the deck ---------------------------------------------------------------

TEST(FanoutDeck, HoldsExactlyItsFanoutOfLoadInstances) {
    support::KitCell inv("INVx8_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    for (int fanout : {2, 4, 8}) {
        LoadsSweep sweep;
        Job job = fanout_job(inv.context, inv.cell, FanoutDeck{fanout, 20e-12, 500e-12}, sweep);
        EXPECT_EQ(count_of(job.deck, "\nxload"), static_cast<size_t>(fanout)) << fanout;
        EXPECT_EQ(count_of(job.deck, "\nxdriver vss vdd a y INVx8_ASAP7_75t_R\n"), 1u);
        EXPECT_TRUE(contains(job.deck, "\nxload" + std::to_string(fanout) + " vss vdd y y_load" + std::to_string(fanout) + " INVx8_ASAP7_75t_R\n"));
        EXPECT_FALSE(contains(job.deck, "xload" + std::to_string(fanout + 1) + " "));
        // the netlist once, every load output checked, and no capacitor on the driver
        EXPECT_EQ(count_of(job.deck, ".subckt INVx8_ASAP7_75t_R "), 1u);
        EXPECT_EQ(count_of(job.deck, "meas tran vmid_"), static_cast<size_t>(fanout + 1));
        EXPECT_FALSE(contains(job.deck, "\ncload"));
        EXPECT_EQ(sweep.edges.size(), 2u);
        EXPECT_TRUE(contains(job.name, "driving " + std::to_string(fanout) + " of its own A inputs"));
    }
    // a 20 ps slew between 10% and 90% is a 25 ps ramp
    LoadsSweep sweep;
    Job job = fanout_job(inv.context, inv.cell, FanoutDeck{4, 20e-12, 500e-12}, sweep);
    EXPECT_TRUE(contains(job.deck, ".param vdd=0.7 ramp=2.5e-11 wrise=5e-10\n")) << job.deck.substr(0, 200);

    EXPECT_THROW(fanout_job(inv.context, inv.cell, FanoutDeck{0, 20e-12, 500e-12}, sweep), Error);
    EXPECT_THROW(fanout_job(inv.context, inv.cell, FanoutDeck{4, 0, 500e-12}, sweep), Error);
    support::KitCell nand("NAND4xp25_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    EXPECT_TRUE(contains(failure_of([&] { fanout_job(nand.context, nand.cell, FanoutDeck{4, 20e-12, 500e-12}, sweep); }), "one input and one output"));
}

TEST(FanoutDeck, AMissingRepeatedOrGarbledDelayFails) {
    support::KitCell inv("INVx8_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    LoadsSweep sweep;
    fanout_job(inv.context, inv.cell, FanoutDeck{4, 20e-12, 500e-12}, sweep);
    std::vector<std::string> good = deck_output("1.389e-11", "1.553e-11");
    EdgePair delays = driver_delays(read_loads_output(support::join_lines(good), sweep), "Y", sweep.label);
    EXPECT_NEAR(delays.fall, 13.89e-12, 1e-18);
    EXPECT_NEAR(delays.rise, 15.53e-12, 1e-18);

    std::vector<std::string> missing = good;
    missing.erase(missing.begin() + 2);
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output(support::join_lines(missing), sweep); }), "no delay of Y rise for the fall input"));
    std::vector<std::string> repeated = good;
    repeated.insert(repeated.begin() + 2, "@delay Y rise fall 1.4e-11");
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output(support::join_lines(repeated), sweep); }), "measured twice"));
    EXPECT_THROW(read_loads_output(support::join_lines(deck_output("1.389e-11x", "1.553e-11")), sweep), Error);
    EXPECT_THROW(read_loads_output(support::join_lines(deck_output("1.389e-11 ps", "1.553e-11")), sweep), Error);
    EXPECT_THROW(read_loads_output(support::join_lines(deck_output("-1.389e-11", "1.553e-11")), sweep), Error);
    std::vector<std::string> unfinished(good.begin(), good.end() - 1);
    EXPECT_TRUE(contains(failure_of([&] { read_loads_output(support::join_lines(unfinished), sweep); }), "no @done"));

    // the driver's own edges, each once
    std::vector<EdgeDelay> edges = {{{"Y", "rise", "fall"}, 13e-12}, {{"Y", "fall", "rise"}, 15e-12}};
    std::vector<EdgeDelay> one(edges.begin(), edges.begin() + 1);
    EXPECT_TRUE(contains(failure_of([&] { driver_delays(one, "Y", "one"); }), "no Y rise delay"));
    std::vector<EdgeDelay> twice = {edges[0], edges[1], edges[1]};
    EXPECT_TRUE(contains(failure_of([&] { driver_delays(twice, "Y", "twice"); }), "given twice"));
    EXPECT_THROW(driver_delays(edges, "Z", "other"), Error);
}

// one delay from ngspice's own .measure lines
double measured(const std::string& output, const std::string& name, const std::string& label) {
    double value = 0;
    bool seen = false;
    for (const std::string& line : split(output, '\n')) {
        std::vector<std::string> words = split_words(line);
        if (words.size() < 3 || lower(words[0]) != name || words[1] != "=") continue;
        if (seen || !parse_spice_number(words[2], value)) throw Error(label + ": garbled or repeated " + name + " in '" + line + "'");
        seen = true;
    }
    if (!seen || !(value > 0)) throw Error(label + ": no " + name);
    return value;
}

// INVx8 at fan-out 4 as a plain batch deck: a pulse source, its own node
// names, one transient under ngspice's default trapezoidal integration and
// tolerances at a 1 ps step, and .measure on first crossings
Job plain_fo4_job(const support::KitCell& inv, const std::string& netlist, const std::string& label) {
    std::string deck = "* plain_fo4: INVx8 driving four INVx8, " + label + "\n.include \"" + support::kit_models() +
                       "\"\n.temp 100\n.option klu\n" + netlist +
                       "\nvsupply supply 0 0.7\nvground ground 0 0\nvdrive drive 0 pulse(0 0.7 10p 25p 25p 500p 2n)\n"
                       "xfirst ground supply drive node INVx8_ASAP7_75t_R\n";
    for (int k = 1; k <= 4; ++k) deck += "xnext" + std::to_string(k) + " ground supply node free" + std::to_string(k) + " INVx8_ASAP7_75t_R\n";
    deck += ".tran 0.5p 1.2n 0 1p\n"
            ".measure tran fall_delay trig v(drive) val=0.35 rise=1 targ v(node) val=0.35 fall=1\n"
            ".measure tran rise_delay trig v(drive) val=0.35 fall=1 targ v(node) val=0.35 rise=1\n.end\n";
    EXPECT_EQ(inv.cell.ports, (std::vector<std::string>{"VSS", "VDD", "A", "Y"}));
    Job job;
    job.name = "plain FO4, " + label;
    job.deck = deck;
    job.points = 1;
    std::string name = job.name;
    job.check = [name](const std::string& output) {
        measured(output, "rise_delay", name);
        measured(output, "fall_delay", name);
    };
    return job;
}

// A second simulation: the fresh and aged FO4 delays of the fan-out deck
// against a plain deck of the same circuit, each within 1%, and the aged
// rise ratio with them. The fan-out deck runs at the decks' 2 ps step to
// keep the test short, not at the 0.5 ps of [fanout].
TEST(FanoutDeck, Fo4AgedChangeAgreesWithAPlainDeck) {
    support::KitCell inv("INVx8_ASAP7_75t_R", support::kit_netlist("R"), 0.7, 100);
    std::map<std::string, double> shifts;
    for (const DeviceLine& device : top_devices(inv.cell.netlist, "INVx8_ASAP7_75t_R"))
        if (starts_with(device.model, "pmos")) shifts[device.name] = 0.0222619939;
    ASSERT_EQ(shifts.size(), 8u);
    CellContext aged = inv.cell;
    aged.netlist = aged_netlist(inv.cell.netlist, "INVx8_ASAP7_75t_R", shifts);

    LoadsSweep fresh_sweep, aged_sweep;
    std::vector<Job> jobs = {
        fanout_job(inv.context, inv.cell, FanoutDeck{4, 20e-12, 500e-12}, fresh_sweep),
        fanout_job(inv.context, aged, FanoutDeck{4, 20e-12, 500e-12}, aged_sweep),
        plain_fo4_job(inv, inv.cell.netlist, "fresh"),
        plain_fo4_job(inv, aged.netlist, "aged"),
    };
    Pool pool(support::pool_settings("fanout-plain"));
    std::vector<JobResult> results = pool.run(jobs);
    EdgePair fresh = driver_delays(read_loads_output(results[0].output, fresh_sweep), "Y", fresh_sweep.label);
    EdgePair aged_delays = driver_delays(read_loads_output(results[1].output, aged_sweep), "Y", aged_sweep.label);
    EdgePair plain_fresh{measured(results[2].output, "rise_delay", "fresh"), measured(results[2].output, "fall_delay", "fresh")};
    EdgePair plain_aged{measured(results[3].output, "rise_delay", "aged"), measured(results[3].output, "fall_delay", "aged")};

    EXPECT_NEAR(fresh.rise, plain_fresh.rise, 0.01 * plain_fresh.rise);
    EXPECT_NEAR(aged_delays.rise, plain_aged.rise, 0.01 * plain_aged.rise);
    EXPECT_NEAR(fresh.fall, plain_fresh.fall, 0.01 * plain_fresh.fall);
    EXPECT_NEAR(aged_delays.fall, plain_aged.fall, 0.01 * plain_aged.fall);
    double ratio = aged_delays.rise / fresh.rise, plain_ratio = plain_aged.rise / plain_fresh.rise;
    EXPECT_NEAR(ratio, plain_ratio, 0.01 * plain_ratio);
    // the aged PMOS must slow the rise
    EXPECT_GT(aged_change(fresh.rise, aged_delays.rise), 0.02);
    std::cout << "FO4 rise: fan-out deck " << fixed(fresh.rise * 1e12, 3) << " to " << fixed(aged_delays.rise * 1e12, 3) << " ps ("
              << signed_percent(ratio - 1) << "), plain deck " << fixed(plain_fresh.rise * 1e12, 3) << " to "
              << fixed(plain_aged.rise * 1e12, 3) << " ps (" << signed_percent(plain_ratio - 1) << ")" << std::endl;
}

// ---- the trend --------------------------------------------------------------

TEST(FanoutTrend, RisingAndFallingInBothOrders) {
    EXPECT_EQ(trend_of({{2, 0.01}, {4, 0.02}, {8, 0.03}}), Trend::rising);
    EXPECT_EQ(trend_of({{8, 0.03}, {4, 0.02}, {2, 0.01}}), Trend::rising);
    EXPECT_EQ(trend_of({{2, -0.01}, {4, -0.02}, {8, -0.03}}), Trend::falling);
    EXPECT_EQ(trend_of({{8, -0.03}, {4, -0.02}, {2, -0.01}}), Trend::falling);
    EXPECT_EQ(trend_of({{2, 0.0649}, {4, 0.0584}, {8, 0.0644}}), Trend::mixed);
    EXPECT_EQ(trend_of({{4, 0.0584}, {2, 0.0649}, {8, 0.0644}}), Trend::mixed);
    // a step must exceed the resolution, 0.1% of change, to have a direction
    EXPECT_EQ(trend_of({{2, 0.02}, {4, 0.02}, {8, 0.03}}), Trend::mixed);
    EXPECT_EQ(trend_of({{2, 0.02}, {4, 0.02099}, {8, 0.03}}), Trend::mixed);
    EXPECT_EQ(trend_of({{2, 0.02}, {4, 0.02101}, {8, 0.03}}), Trend::rising);
    EXPECT_EQ(trend_of({{2, -0.02}, {4, -0.02099}, {8, -0.03}}), Trend::mixed);
    EXPECT_EQ(trend_of({{2, -0.02}, {4, -0.02101}, {8, -0.03}}), Trend::falling);
    // SL at 0.70 V, the fall of the release run: its last step of 0.06% is not resolved
    EXPECT_EQ(trend_of({{2, -0.0185}, {4, -0.0133}, {8, -0.0127}}), Trend::mixed);
    EXPECT_EQ(trend_of({{2, 0.02}, {4, 0.0200001}}, 0), Trend::rising);
    EXPECT_THROW(trend_of({{2, 0.02}, {4, 0.03}}, -0.001), Error);
    EXPECT_TRUE(contains(failure_of([] { trend_of({{2, 0.01}}); }), "at least two"));
    EXPECT_TRUE(contains(failure_of([] { trend_of({{2, 0.01}, {4, 0.02}, {2, 0.03}}); }), "fan-out 2 is given twice"));
}

TEST(FanoutTrend, ThePapersDirectionsAndTheVerdict) {
    EXPECT_EQ(paper_trend("rise"), Trend::rising);
    EXPECT_EQ(paper_trend("fall"), Trend::rising);
    EXPECT_TRUE(agrees_with_paper(Trend::rising, "rise"));
    EXPECT_TRUE(agrees_with_paper(Trend::rising, "fall"));
    EXPECT_FALSE(agrees_with_paper(Trend::falling, "rise"));
    EXPECT_FALSE(agrees_with_paper(Trend::falling, "fall"));
    EXPECT_FALSE(agrees_with_paper(Trend::mixed, "rise"));
    EXPECT_THROW(paper_trend("both"), Error);
    EXPECT_NEAR(aged_change(20e-12, 21e-12), 0.05, 1e-12);
    EXPECT_NEAR(aged_change(20e-12, 19e-12), -0.05, 1e-12);
    EXPECT_THROW(aged_change(0, 21e-12), Error);
    EXPECT_THROW(aged_change(20e-12, 0), Error);
}

FanoutResult made_up_result(const std::vector<double>& rise_aged_ps, const std::vector<double>& fall_aged_ps) {
    FanoutResult result;
    result.flavour = "R";
    result.fresh_corner = "fresh_tt_0p70v_100c";
    result.aged_corner = "aged_tt_0p70v_100c";
    result.cell = "INVx8_ASAP7_75t_R";
    result.input = "A";
    result.output = "Y";
    result.supply = 0.7;
    result.slew = 20e-12;
    const std::vector<int> fanouts = {2, 4, 8};
    for (size_t k = 0; k < fanouts.size(); ++k) {
        FanoutPoint point;
        point.fanout = fanouts[k];
        point.fresh_load = point.aged_load = {fanouts[k] * 4.5e-15, fanouts[k] * 4.5e-15};
        point.fresh_spice = point.fresh_library = {100e-12, 100e-12};
        point.aged_spice = {rise_aged_ps[k] * 1e-12, fall_aged_ps[k] * 1e-12};
        point.aged_library = {106e-12, 99e-12};
        result.points.push_back(point);
    }
    return result;
}

TEST(FanoutTrend, TheReportNamesItsRunTheAttributeAndEachVerdict) {
    FanoutResult result = made_up_result({102, 103, 105}, {96, 97, 98});
    std::vector<std::pair<int, double>> rise = result.changes("rise", false);
    ASSERT_EQ(rise.size(), 3u);
    EXPECT_NEAR(rise[2].second, 0.05, 1e-12);
    EXPECT_EQ(trend_of(result.changes("fall", false)), Trend::rising);
    EXPECT_EQ(trend_of(result.changes("rise", true)), Trend::mixed);
    EXPECT_THROW(result.changes("both", false), Error);

    std::string text = fanout_report({result}, "run of the test");
    EXPECT_TRUE(contains(text, "Generated by `epoch-arcs fanout` (run of the test)")) << text;
    EXPECT_TRUE(contains(text, "rise_capacitance for the rising output and its fall_capacitance")) << text;
    EXPECT_TRUE(contains(text, "| R | 0.70 V | +2.00%, +3.00%, +5.00% | rising, agrees | -4.00%, -3.00%, -2.00% | rising, agrees | mixed, differs |"))
        << text;
    EXPECT_TRUE(contains(text, "| 8 | rise | 36.000 | 36.000 | 100.00 | 105.00 | +5.00% | 100.00 | 106.00 | +6.00% |")) << text;
    EXPECT_TRUE(contains(text, "| 2 | +2.59% | -3.85% |")) << text;
    EXPECT_TRUE(contains(text, "exceeds 0.10% of change")) << text;
    EXPECT_TRUE(contains(text, "The libraries give +6.00%, +6.00%, +6.00%, with no single direction.")) << text;
    EXPECT_TRUE(contains(fanout_summary(result), "rise +2.00%, +3.00%, +5.00% at fan-out 2, 4 and 8, rising (agrees with the paper)"));

    FanoutResult falling = made_up_result({105, 103, 102}, {98, 97, 96});
    EXPECT_TRUE(contains(fanout_summary(falling), "falling (differs from the paper)"));
    EXPECT_THROW(fanout_report({}, "none"), Error);
}

// ---- settings and corners ---------------------------------------------------

Config load_with(const std::string& from, const std::string& to) {
    std::string text = read_file(support::source_dir() + "/config/asap7.toml");
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("the configuration has no '" + from + "'");
    text.replace(at, from.size(), to);
    std::string path = support::scratch("fanout-config") + "/asap7.toml";
    write_file_atomic(path, text);
    return Config::load(path);
}

TEST(FanoutSettings, ProjectSettingsAndUnusableOnesFail) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(config.fanout.cell, "INVx8");
    EXPECT_EQ(config.fanout.fanouts, (std::vector<int>{2, 4, 8}));
    EXPECT_NEAR(config.fanout.input_slew, 20e-12, 1e-18);
    EXPECT_NEAR(config.fanout.max_step, 0.5e-12, 1e-18);
    EXPECT_TRUE(contains(failure_of([] { load_with("fanouts         = [2, 4, 8]", "fanouts         = [2, 8, 4]"); }), "must rise"));
    EXPECT_TRUE(contains(failure_of([] { load_with("fanouts         = [2, 4, 8]", "fanouts         = [0, 4, 8]"); }), "whole number"));
    EXPECT_TRUE(contains(failure_of([] { load_with("fanouts         = [2, 4, 8]", "fanouts         = [2.5, 4, 8]"); }), "whole number"));
    EXPECT_TRUE(contains(failure_of([] { load_with("fanouts         = [2, 4, 8]", "fanouts         = [4]"); }), "at least two"));
    EXPECT_TRUE(contains(failure_of([] { load_with("cell            = \"INVx8\"", "cell            = \"INVx9\""); }), "unknown cell INVx9"));
    EXPECT_TRUE(contains(failure_of([] { load_with("max_step_ps     = 0.5", "max_step_ps     = 0"); }), "above 0"));
    EXPECT_TRUE(contains(failure_of([] { load_with("[fanout]", "[fan_out]"); }), "unknown table [fan_out]"));
}

TEST(FanoutSettings, EveryAgedCornerOfTheSetWithItsFreshTwin) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    EXPECT_EQ(fanout_corners(config, config.sample, "R"), (std::vector<std::string>{"aged_tt_0p70v_100c", "aged_tt_0p50v_100c"}));
    EXPECT_EQ(fanout_corners(config, config.release, "SL"), (std::vector<std::string>{"aged_tt_0p70v_100c", "aged_tt_0p50v_100c"}));
    EXPECT_TRUE(contains(failure_of([&] { fanout_corners(config, config.sample, "L"); }), "not a flavour of the sample"));
    CellSet fewer = config.sample;
    fewer.cells_at["aged_tt_0p50v_100c"] = {"NAND4xp25"};
    EXPECT_TRUE(contains(failure_of([&] { fanout_corners(config, fewer, "R"); }), "does not build INVx8 at aged_tt_0p50v_100c"));
    CellSet no_twin = config.sample;
    no_twin.corners = {"ref_tt_0p70v_25c", "aged_tt_0p70v_100c"};
    EXPECT_TRUE(contains(failure_of([&] { fanout_corners(config, no_twin, "R"); }), "not at its fresh twin fresh_tt_0p70v_100c"));
}

TEST(FanoutFlow, AMissingLibraryOrNetlistFails) {
    Config config = Config::load(support::source_dir() + "/config/asap7.toml");
    Paths paths;
    paths.build = support::scratch("fanout-empty");
    EXPECT_TRUE(contains(failure_of([&] { fanout_stage_flow(config, paths, {{"R", "aged_tt_0p70v_100c"}}); }), "the fan-out trend needs"));
    EXPECT_THROW(fanout_stage_flow(config, paths, {}), Error);
}

}  // namespace
}  // namespace epoch
