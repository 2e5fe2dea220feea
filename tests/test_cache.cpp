// ---------------------------------------------------------------------------
// test_cache.cpp  deck digests, model cards and the result store
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>

#include "base/error.h"
#include "base/text.h"
#include "spice/cache.h"
#include "spice/models.h"
#include "spice/pool.h"
#include "support.h"

using namespace epoch;

namespace {

Simulator simulator() {
    Simulator s;
    s.version_text = "******\n** ngspice-45 : Circuit level simulation program\n******\n";
    s.binary_digest = "b1";
    s.spiceinit = "osdi bsimcmg.osdi\nset num_threads=1\n";
    s.osdi_digest = "o1";
    return s;
}

const char* deck_r =
    "* deck\n"
    ".subckt INV A Y VDD VSS\n"
    "NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3\n"
    "NM1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3\n"
    ".ends INV\n";

const char* deck_l =
    "* deck\n"
    ".subckt INV A Y VDD VSS\n"
    "NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3\n"
    "NM1 Y A VDD VDD pmos_lvt l=2e-08 nfin=3\n"
    ".ends INV\n";

}  // namespace

// digest parts

TEST(Cache, TwoVersionTextsGiveTwoDigests) {
    Simulator first = simulator(), second = simulator();
    // the first line of ngspice -v is a row of asterisks on this machine
    second.version_text = "******\n** ngspice-46 : Circuit level simulation program\n******\n";
    EXPECT_NE(deck_digest(deck_r, {}, first), deck_digest(deck_r, {}, second));
}

TEST(Cache, BinarySpiceinitOsdiAndLaunchEnterTheDigest) {
    Simulator base = simulator();
    std::string digest = deck_digest(deck_r, {}, base);
    Simulator binary = base, init = base, osdi = base, launch = base;
    binary.binary_digest = "b2";
    init.spiceinit += "set ngbehavior=hs\n";
    osdi.osdi_digest = "o2";
    launch.launch = {"ngspice", "-b"};
    EXPECT_NE(digest, deck_digest(deck_r, {}, binary));
    EXPECT_NE(digest, deck_digest(deck_r, {}, init));
    EXPECT_NE(digest, deck_digest(deck_r, {}, osdi));
    EXPECT_NE(digest, deck_digest(deck_r, {}, launch));
    EXPECT_EQ(digest, deck_digest(deck_r, {}, base));
}

TEST(Cache, CanonicalDeckIgnoresLineEndingsBlankRunsAndComments) {
    std::string plain = "* title\nv1 a 0 1\n\nr1 a 0 1\n.end\n";
    std::string noisy = "* another title\r\nv1 a 0 1\r\n\r\n\r\n* a comment\r\nr1 a 0 1\r\n.end\r\n";
    EXPECT_EQ(canonical_deck(plain), canonical_deck(noisy));
    EXPECT_EQ(deck_digest(plain, {}, simulator()), deck_digest(noisy, {}, simulator()));
    EXPECT_NE(canonical_deck(plain), canonical_deck("* title\nv1 a 0 2\n\nr1 a 0 1\n.end\n"));
}

// model cards

TEST(Cache, ChangedLvtCardChangesOnlyDecksThatNameIt) {
    std::string models = read_file(support::kit_models());
    auto cards = read_model_cards(models, "7nm_TT.pm");
    ASSERT_TRUE(cards.count("pmos_lvt"));
    ASSERT_TRUE(cards.count("nmos_rvt"));

    std::string changed_text = models;
    size_t at = changed_text.find(".model pmos_lvt");
    ASSERT_NE(at, std::string::npos);
    size_t parameter = changed_text.find("\n+", at);
    ASSERT_NE(parameter, std::string::npos);
    changed_text.insert(parameter, "\n+ phig = 4.9");
    auto changed = read_model_cards(changed_text, "changed");
    ASSERT_NE(cards.at("pmos_lvt"), changed.at("pmos_lvt"));

    Simulator s = simulator();
    EXPECT_EQ(deck_digest(deck_r, cards_named(deck_r, cards), s), deck_digest(deck_r, cards_named(deck_r, changed), s));
    EXPECT_NE(deck_digest(deck_l, cards_named(deck_l, cards), s), deck_digest(deck_l, cards_named(deck_l, changed), s));
}

TEST(Cache, CardsNamedAreWholeWords) {
    std::map<std::string, std::string> cards = {{"pmos_rvt", "a"}, {"pmos_rvt2", "b"}, {"nmos_lvt", "c"}};
    auto named = cards_named("NM1 y a vdd vdd PMOS_RVT l=2e-08\n", cards);
    ASSERT_EQ(named.size(), 1u);
    EXPECT_TRUE(named.count("pmos_rvt"));
}

TEST(Cache, ModelFileWithoutCardsFails) {
    EXPECT_THROW(read_model_cards("* nothing here\n", "empty.pm"), Error);
    EXPECT_THROW(read_model_cards(".model a nmos\n.model a pmos\n", "twice.pm"), Error);
    EXPECT_THROW(read_model_cards(".model\n", "garbled.pm"), Error);
}

// store

TEST(Cache, StoreAndFindRoundTrip) {
    Cache cache(support::scratch("cache") + "/cache");
    std::string digest = deck_digest(deck_r, {}, simulator());
    EXPECT_FALSE(cache.find(digest).has_value());
    cache.store(digest, "@point 0 0\n@done\n");
    auto found = cache.find(digest);
    ASSERT_TRUE(found.has_value());
    EXPECT_EQ(*found, "@point 0 0\n@done\n");
    for (const auto& entry : std::filesystem::recursive_directory_iterator(std::filesystem::path(cache.path(digest)).parent_path()))
        EXPECT_EQ(entry.path().string().find(".tmp."), std::string::npos) << entry.path();
}

// keys of today's decks

TEST(Cache, AsapDeckKeyIsPinned) {
    std::map<std::string, std::string> cards = {
        {"nmos_rvt", ".model nmos_rvt nmos level=72\n+ hfin = 3.2e-08"},
        {"pmos_rvt", ".model pmos_rvt pmos level=72\n+ hfin = 3.2e-08"},
    };
    EXPECT_EQ(deck_digest(deck_r, cards_named(deck_r, cards), simulator()), "54d3d369381c61e60e4124694c02cd2e244f7cc3a12911faf3227ece48c19729");
    EXPECT_EQ(Pool::spiceinit_text("/kit/bsimcmg.osdi"),
              "* epoch-arcs worker start-up\nosdi /kit/bsimcmg.osdi\nset num_threads=1\nset noaskquit\n");
}
