// ---------------------------------------------------------------------------
// test_second_route.cpp  the DELVTRAND route's verdict and its cells
// ---------------------------------------------------------------------------
#include <algorithm>

#include <gtest/gtest.h>

#include "flow/ageing_flow.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

RouteRow row(const std::string& cell, double source_rise, double second_rise, double source_fall, double second_fall) {
    RouteRow out;
    out.cell = cell;
    out.source_rise = source_rise;
    out.second_rise = second_rise;
    out.source_fall = source_fall;
    out.second_fall = second_fall;
    return out;
}

SecondRoute route_with(const RouteRow& other) {
    SecondRoute route;
    route.slower_cell = "INVx8_ASAP7_75t_R";
    RouteRow inverter = row("INVx8_ASAP7_75t_R", 42e-12, 42e-12, 35e-12, 35e-12);
    inverter.fresh = true;
    inverter.fresh_rise = 40e-12;
    route.rows = {inverter, other};
    return route;
}

}  // namespace

TEST(SecondRoute, WorstEdgeIsPickedInBothOrders) {
    EXPECT_NEAR(row("C", 40.4e-12, 40e-12, 30.03e-12, 30e-12).error(), 0.01, 1e-12);
    EXPECT_NEAR(row("C", 40.04e-12, 40e-12, 30.3e-12, 30e-12).error(), 0.01, 1e-12);
}

TEST(SecondRoute, JustUnderAndJustPastHalfAPercent) {
    EXPECT_TRUE(route_with(row("C", 40e-12 * 1.00499, 40e-12, 30e-12, 30e-12)).pass());
    EXPECT_TRUE(route_with(row("C", 40e-12, 40e-12, 30e-12 * 0.99501, 30e-12)).pass());
    EXPECT_FALSE(route_with(row("C", 40e-12 * 1.00501, 40e-12, 30e-12, 30e-12)).pass());
    EXPECT_FALSE(route_with(row("C", 40e-12, 40e-12, 30e-12 * 0.99499, 30e-12)).pass());
}

TEST(SecondRoute, AgedInverterNoSlowerThanFreshFails) {
    SecondRoute route = route_with(row("C", 40e-12, 40e-12, 30e-12, 30e-12));
    route.rows[0].fresh_rise = 42e-12;
    EXPECT_FALSE(route.pass());
    route.rows[0].fresh_rise = 41.99e-12;
    EXPECT_TRUE(route.pass());
}

TEST(SecondRoute, NoRowsOrNoInverterFails) {
    SecondRoute route;
    EXPECT_FALSE(route.pass());
    route = route_with(row("C", 40e-12, 40e-12, 30e-12, 30e-12));
    route.rows.erase(route.rows.begin());
    EXPECT_FALSE(route.pass());
    route = route_with(row("C", 40e-12, 40e-12, 30e-12, 30e-12));
    route.rows[0].fresh = false;
    EXPECT_FALSE(route.pass());
}

// ---------------------------------------------------------------------------
// every flavour
// ---------------------------------------------------------------------------

namespace {

SecondRoute flavour_route(const std::string& flavour, double aged_rise, double fresh_rise) {
    SecondRoute route;
    route.flavour = flavour;
    route.slower_cell = "INVx8_ASAP7_75t_" + flavour;
    RouteRow inverter = row(route.slower_cell, aged_rise, aged_rise, 35e-12, 35e-12);
    inverter.fresh = true;
    inverter.fresh_rise = fresh_rise;
    route.rows = {inverter, row("NAND4xp25_ASAP7_75t_" + flavour, 40e-12, 40e-12, 30e-12, 30e-12)};
    return route;
}

Config project_config() { return Config::load(support::source_dir() + "/config/asap7.toml"); }

std::vector<std::string> names_of(const std::vector<AgedCell>& cells) {
    std::vector<std::string> out;
    for (const AgedCell& cell : cells) out.push_back(cell.name + (cell.candidate ? " candidate" : ""));
    return out;
}

std::string table_text() { return read_file(support::source_dir() + "/tests/cases/gate_low.toml"); }

// the table without one cell's rows
std::string table_without(const std::string& cell) {
    std::string text = table_text();
    size_t first = text.find("\n[" + cell + "]\n");
    size_t last = text.find("\n# ----", text.find("[[" + cell + ".pmos]]"));
    if (first == std::string::npos) throw std::runtime_error("the table has no " + cell);
    text.erase(first, (last == std::string::npos ? text.size() : last) - first);
    return text;
}

}  // namespace

TEST(SecondRoute, EveryFlavourMustPassInBothOrders) {
    SecondRoute r = flavour_route("R", 42e-12, 40e-12), l = flavour_route("L", 38e-12, 37e-12);
    EXPECT_TRUE(routes_pass({r, l}));
    SecondRoute l_missing = flavour_route("L", 38e-12, 38e-12);
    EXPECT_FALSE(routes_pass({r, l_missing}));
    EXPECT_FALSE(routes_pass({l_missing, r}));
    SecondRoute r_off = flavour_route("R", 42e-12, 40e-12);
    r_off.rows[1].source_fall = 30e-12 * 1.00501;
    EXPECT_FALSE(routes_pass({r_off, l}));
    EXPECT_FALSE(routes_pass({l, r_off}));
    EXPECT_FALSE(routes_pass({}));
}

// the INVx8 of another flavour does not stand in for a flavour's own
TEST(SecondRoute, EachFlavourChecksItsOwnInverter) {
    SecondRoute l = flavour_route("L", 38e-12, 37e-12);
    l.slower_cell = "INVx8_ASAP7_75t_SL";
    EXPECT_FALSE(l.pass());
    l.slower_cell = "INVx8_ASAP7_75t_L";
    EXPECT_TRUE(l.pass());
}

TEST(SecondRoute, ReportCarriesEveryFlavour) {
    std::vector<SecondRoute> routes = {flavour_route("R", 42e-12, 40e-12), flavour_route("L", 38e-12, 38e-12),
                                       flavour_route("SL", 35e-12, 34e-12)};
    for (SecondRoute& route : routes) {
        route.corner = "aged_tt_0p70v_100c";
        route.probabilities = "configured";
    }
    std::string text = second_route_markdown(routes, "test run");
    EXPECT_TRUE(contains(text, "## R, configured at aged_tt_0p70v_100c")) << text;
    EXPECT_TRUE(contains(text, "## L, configured at aged_tt_0p70v_100c")) << text;
    EXPECT_TRUE(contains(text, "## SL, configured at aged_tt_0p70v_100c")) << text;
    EXPECT_TRUE(contains(text, "| INVx8_ASAP7_75t_SL |")) << text;
    EXPECT_TRUE(contains(text, "INVx8_ASAP7_75t_L rises in 38.000 ps aged against 38.000 ps fresh (NOT slower)")) << text;
    EXPECT_TRUE(contains(format_second_route(routes[1]), "second route: FAIL in L"));
    EXPECT_TRUE(contains(format_second_route(routes[2]), "second route: PASS in SL"));
}

// ---------------------------------------------------------------------------
// the aged cells of a set
// ---------------------------------------------------------------------------

TEST(AgedCells, ReleaseCoversEveryFlavourAndFAx1WhereItIsBuilt) {
    Config config = project_config();
    std::vector<std::string> at_half = names_of(aged_cells(config, config.release, "aged_tt_0p50v_100c", false));
    ASSERT_EQ(at_half.size(), 25u);
    EXPECT_EQ(at_half.front(), "INVx8_ASAP7_75t_R");
    EXPECT_EQ(at_half[8], "FAx1_ASAP7_75t_R candidate");
    EXPECT_EQ(at_half[9], "INVx8_ASAP7_75t_L");
    EXPECT_EQ(at_half.back(), "INVx1_ASAP7_75t_SL");
    EXPECT_EQ(std::count(at_half.begin(), at_half.end(), "FAx1_ASAP7_75t_L candidate"), 0);

    std::vector<std::string> at_nominal = names_of(aged_cells(config, config.release, "aged_tt_0p70v_100c", true));
    EXPECT_EQ(at_nominal.size(), 24u);
    for (const std::string& name : at_nominal) EXPECT_FALSE(contains(name, "FAx1")) << name;
}

TEST(AgedCells, SampleStaysWithR) {
    Config config = project_config();
    EXPECT_EQ(names_of(aged_cells(config, config.sample, "aged_tt_0p50v_100c", false)),
              (std::vector<std::string>{"INVx8_ASAP7_75t_R", "NAND4xp25_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R",
                                        "NOR2xp33_ASAP7_75t_R", "INVx1_ASAP7_75t_R"}));
    EXPECT_EQ(names_of(aged_cells(config, config.sample, "aged_tt_0p50v_100c", true)),
              (std::vector<std::string>{"INVx8_ASAP7_75t_R", "NAND4xp25_ASAP7_75t_R", "AOI211xp5_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R",
                                        "XOR2xp5_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R",
                                        "INVx1_ASAP7_75t_R"}));
}

TEST(AgedCells, CandidatesBuiltBySetFlavourAndCorner) {
    Config config = project_config();
    EXPECT_EQ(config.candidates_built(config.release, "R", "aged_tt_0p50v_100c"), std::vector<std::string>{"FAx1"});
    EXPECT_EQ(config.candidates_built(config.release, "L", "ref_tt_0p70v_25c"), std::vector<std::string>{"FAx1"});
    EXPECT_TRUE(config.candidates_built(config.release, "L", "aged_tt_0p50v_100c").empty());
    EXPECT_TRUE(config.candidates_built(config.release, "R", "aged_tt_0p70v_100c").empty());
    EXPECT_TRUE(config.candidates_built(config.sample, "R", "aged_tt_0p50v_100c").empty());
    EXPECT_TRUE(config.candidates_built(config.sample, "R", "ref_tt_0p70v_25c").empty());
    EXPECT_EQ(config.release.name, "release");
    EXPECT_EQ(config.sample.name, "sample");
}

// ---------------------------------------------------------------------------
// the table against the aged cells and the kit netlists
// ---------------------------------------------------------------------------

TEST(TableCells, EveryAgedCellHasRowsAndEveryRowsCellIsInTheKit) {
    Config config = project_config();
    std::vector<AgedCell> cells = aged_cells(config, config.release, "aged_tt_0p50v_100c", true);
    check_table_cells(config, read_gate_low_table(table_text(), "t"), "t", cells, "aged_tt_0p50v_100c");

    std::string message = failure_of([&] {
        check_table_cells(config, read_gate_low_table(table_without("FAx1_ASAP7_75t_R"), "t"), "t", cells, "aged_tt_0p50v_100c");
    });
    EXPECT_EQ(message, "FAx1_ASAP7_75t_R has an aged netlist at aged_tt_0p50v_100c but no rows in t");
    message = failure_of([&] {
        check_table_cells(config, read_gate_low_table(table_without("MAJIxp5_ASAP7_75t_SL"), "t"), "t", cells, "aged_tt_0p50v_100c");
    });
    EXPECT_TRUE(contains(message, "MAJIxp5_ASAP7_75t_SL has an aged netlist")) << message;

    std::string extra = table_text() + "\n[NOSUCHx1_ASAP7_75t_L]\ninputs = [\"A\"]\n[[NOSUCHx1_ASAP7_75t_L.pmos]]\ndevice = \"M1\"\n"
                                       "gate = \"A\"\nlow = [\"A=0\"]\n";
    message = failure_of([&] { check_table_cells(config, read_gate_low_table(extra, "t"), "t", cells, "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, "t: NOSUCHx1_ASAP7_75t_L: rows for a cell that")) << message;
    EXPECT_TRUE(contains(message, "asap7sc7p5t_28_L.sp lacks")) << message;

    std::string unknown = table_text() + "\n[INVx8_ASAP7_75t_XL]\ninputs = [\"A\"]\n[[INVx8_ASAP7_75t_XL.pmos]]\ndevice = \"M8\"\n"
                                         "gate = \"A\"\nlow = [\"A=0\"]\n";
    message = failure_of([&] { check_table_cells(config, read_gate_low_table(unknown, "t"), "t", cells, "aged_tt_0p50v_100c"); });
    EXPECT_TRUE(contains(message, "INVx8_ASAP7_75t_XL is of no configured flavour")) << message;
}

// Pairing fails on a cell with an aged netlist and no rows, both for a cell
// of the set and for a netlist that another command wrote at the corner.
TEST(TableCells, PairingNamesAnAgedNetlistWithNoRows) {
    Config config = project_config();
    Paths paths;
    paths.build = support::scratch("pairing-rows");
    std::string corner = "aged_tt_0p70v_100c";
    for (const char* name : {"INVx8_ASAP7_75t_R", "NAND4xp25_ASAP7_75t_R", "MAJIxp5_ASAP7_75t_R"})
        write_file_atomic(aged_netlist_path(paths.build + "/netlists", corner, name), "* placeholder\n");
    std::string table = paths.build + "/gate_low.toml";

    write_file_atomic(table, table_without("NAND4xp25_ASAP7_75t_R"));
    std::string message = failure_of([&] { pairing_stage(config, config.sample, paths, corner, table, config.probabilities, ""); });
    EXPECT_EQ(message, "NAND4xp25_ASAP7_75t_R has an aged netlist at " + corner + " but no rows in " + table);

    write_file_atomic(table, table_text());
    write_file_atomic(aged_netlist_path(paths.build + "/netlists", corner, "FAx1_ASAP7_75t_L"), "* placeholder\n");
    message = failure_of([&] { pairing_stage(config, config.sample, paths, corner, table, config.probabilities, ""); });
    EXPECT_TRUE(contains(message, "FAx1_ASAP7_75t_L has an aged netlist at " + corner)) << message;
    EXPECT_TRUE(contains(message, "but no rows in " + table)) << message;
}

// the second route refuses before it simulates anything
TEST(TableCells, SecondRouteNamesACellWithNoRows) {
    Config config = project_config();
    Paths paths;
    paths.build = support::scratch("route-rows");
    std::string table = paths.build + "/gate_low.toml";
    write_file_atomic(table, table_without("XOR2xp5_ASAP7_75t_R"));
    std::string message = failure_of([&] {
        second_route_stage(config, config.sample, paths, "aged_tt_0p50v_100c", table, config.probabilities, paths.build + "/checks");
    });
    EXPECT_EQ(message, "XOR2xp5_ASAP7_75t_R has an aged netlist at aged_tt_0p50v_100c but no rows in " + table);
}
