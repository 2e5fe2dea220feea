// ---------------------------------------------------------------------------
// test_second_route.cpp  the verdict of the DELVTRAND route
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "app/ageing_flow.h"

using namespace epoch;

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
