// ---------------------------------------------------------------------------
// test_pending.cpp  the open-items list and its gate rule
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "flow/pending.h"
#include "base/error.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;

TEST(Pending, ReadsKeysItemsAndReasons) {
    auto rows = read_pending(
        "# open items\n"
        "\n"
        "epoch-arcs:cells:AOI211xp5_ASAP7_75t_R   not characterised yet, later issue\n"
        "sample-fresh:liberty:FAx1_ASAP7_75t_R/ref_tt_0p70v_25c/present   left out: 6.1% off ngspice\n"
        "epoch-arcs:corner:aged_tt_0p50v_100c:derates   item with a colon of its own\n",
        "pending");
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].name, "epoch-arcs");
    EXPECT_EQ(rows[0].check, "cells");
    EXPECT_EQ(rows[0].item, "AOI211xp5_ASAP7_75t_R");
    EXPECT_EQ(rows[0].reason, "not characterised yet, later issue");
    EXPECT_EQ(rows[1].check, "liberty");
    EXPECT_EQ(rows[2].item, "aged_tt_0p50v_100c:derates");
    EXPECT_EQ(rows[2].line, 5);
}

TEST(Pending, ReasonOfThreeWordsPassesAndTwoFails) {
    EXPECT_NO_THROW(read_pending("a:b three whole words\n", "pending"));
    EXPECT_THROW(read_pending("a:b two words\n", "pending"), Error);
    EXPECT_THROW(read_pending("a:b\n", "pending"), Error);
}

TEST(Pending, GarbledKeysFail) {
    EXPECT_THROW(read_pending("nocheck reason of words here\n", "pending"), Error);
    EXPECT_THROW(read_pending(":check reason of words here\n", "pending"), Error);
    EXPECT_THROW(read_pending("name: reason of words here\n", "pending"), Error);
    EXPECT_THROW(read_pending("name:check: reason of words here\n", "pending"), Error);
    EXPECT_THROW(read_pending("a:b one two three\na:b one two three\n", "pending"), Error);
}

TEST(Pending, AccuracyGatesAreNamed) {
    auto rows = read_pending(
        "sample-fresh:reference:ref_tt_0p70v_25c/plain  median over the bound\n"
        "sample-fresh:arcs:INVx8_ASAP7_75t_R/ref_tt_0p70v_25c/delay/A-Y/rise  off by 6%\n"
        "epoch-arcs:unseen-points:NAND4xp25  derate check missed\n"
        "epoch-arcs:timed-path:chain  chain 12% off\n"
        "epoch-arcs:kit-median:R  median over the bound\n"
        "epoch-arcs:chain:release  the chain is 11% off\n"
        "sample-fresh:liberty:FAx1_ASAP7_75t_R/ref_tt_0p70v_25c/present  left out with its error\n"
        "epoch-arcs:derates:aged_tt_0p50v_100c  not built yet here\n",
        "pending");
    std::vector<bool> gates;
    for (const auto& row : rows) gates.push_back(is_accuracy_gate(row));
    EXPECT_EQ(gates, (std::vector<bool>{true, true, true, true, true, true, false, false}));
}

TEST(Pending, ProjectListHoldsNoGate) {
    std::string path = support::source_dir() + "/signoff/pending";
    auto rows = read_pending(read_file(path), path);
    EXPECT_FALSE(rows.empty());
    for (const auto& row : rows) EXPECT_FALSE(is_accuracy_gate(row)) << row.key;
}

TEST(Pending, MissingListFails) { EXPECT_THROW(read_file(support::source_dir() + "/signoff/no-such-list"), Error); }
