// ---------------------------------------------------------------------------
// test_liberty.cpp  Liberty reader, kit header, grids and LEF area
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "base/error.h"
#include "base/text.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "support.h"

namespace {

using epoch::support::contains;
using epoch::support::failure_of;
using epoch::support::join_lines;

using epoch::LibertyGroup;

std::string kit_file(const std::string& relative) { return epoch::expand_environment("$FLOW_HOME/platforms/asap7/" + relative); }

const std::string invbuf_lib = "lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz";
const std::string simple_lib = "lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz";
const std::string r_lef      = "lef/asap7sc7p5t_28_R_1x_220121a.lef";

const std::vector<double> kit_slews = {5, 10, 20, 40, 80, 160, 320};

void expect_numbers(const std::vector<double>& actual, const std::vector<double>& expected) {
    ASSERT_EQ(actual.size(), expected.size());
    for (size_t k = 0; k < expected.size(); ++k) EXPECT_NEAR(actual[k], expected[k], 1e-9 * expected[k]) << "index " << k;
}

// line numbers below are quoted by the tests
const std::string demo = join_lines({
    "/* library for the reader cases */",                     // 1
    "library (demo) {",                                       // 2
    "  time_unit : \"1ps\" ;",                                // 3
    "  nom_voltage : 0.7;",                                   // 4
    "  capacitive_load_unit (1,ff);",                         // 5
    "  comment : \"a /* kept */ string; with a semicolon\";", // 6
    "  lu_table_template (delay_template_2x2) {",             // 7
    "    variable_1 : input_net_transition;",                 // 8
    "    variable_2 : total_output_net_capacitance;",         // 9
    "    index_1 (\"5, 10\");",                               // 10
    "    index_2 (\"0.72, 1.44\");",                          // 11
    "  }",                                                    // 12
    "  cell (SKIP_T) {",                                      // 13
    "    comment : \"a } in a string\";",                     // 14
    "    /* a { in a comment */",                             // 15
    "    area : 1;",                                          // 16
    "  }",                                                    // 17
    "  cell (KEEP_T) {",                                      // 18
    "    area : 0.1458;",                                     // 19
    "    pin (A) { direction : input; capacitance : 0.5; }",  // 20
    "    pin (Y) {",                                          // 21
    "      direction : output;",                              // 22
    "      function : \"(A & B) \\",                          // 23
    "| C\";",                                                 // 24
    "      timing () {",                                      // 25
    "        related_pin : \"A\";",                           // 26
    "        cell_rise (delay_template_2x2) {",               // 27
    "          index_1 (\"5, 10\");",                         // 28
    "          index_2 (\"0.72, 1.44\");",                    // 29
    "          values ( \\",                                  // 30
    "            \"1.0, 2.0\", \\",                           // 31
    "            \"3.0, 4.0\" \\",                            // 32
    "          );",                                           // 33
    "        }",                                              // 34
    "      }",                                                // 35
    "    }",                                                  // 36
    "  }",                                                    // 37
    "}",                                                      // 38
});

bool skip_cells_but_keep(const std::string& kind, const std::vector<std::string>& args) {
    return kind != "cell" || (!args.empty() && args.front() == "KEEP_T");
}

}  // namespace

// --- syntax ---------------------------------------------------------------

TEST(LibertyReader, GroupsAndAttributes) {
    LibertyGroup library = epoch::parse_liberty(demo, "cases/demo.lib");
    EXPECT_EQ(library.kind, "library");
    EXPECT_EQ(library.name(), "demo");
    EXPECT_EQ(library.line, 2);

    ASSERT_NE(library.attribute("time_unit"), nullptr);
    EXPECT_EQ(*library.attribute("time_unit"), "1ps");
    EXPECT_EQ(*library.attribute("nom_voltage"), "0.7");
    EXPECT_EQ(*library.attribute("comment"), "a /* kept */ string; with a semicolon");
    EXPECT_EQ(library.attribute("no_such_attribute"), nullptr);
    ASSERT_NE(library.complex_attribute("capacitive_load_unit"), nullptr);
    EXPECT_EQ(*library.complex_attribute("capacitive_load_unit"), (std::vector<std::string>{"1", "ff"}));

    ASSERT_EQ(library.groups.size(), 3u);
    EXPECT_EQ(library.children("cell").size(), 2u);
    const LibertyGroup* cell = library.child("cell", "KEEP_T");
    ASSERT_NE(cell, nullptr);
    EXPECT_EQ(cell->line, 18);
    EXPECT_EQ(*cell->attribute("area"), "0.1458");

    const LibertyGroup* a = cell->child("pin", "A");
    ASSERT_NE(a, nullptr);
    EXPECT_EQ(*a->attribute("direction"), "input");
    EXPECT_EQ(*a->attribute("capacitance"), "0.5");

    const LibertyGroup* y = cell->child("pin", "Y");
    ASSERT_NE(y, nullptr);
    EXPECT_EQ(*y->attribute("function"), "(A & B) | C");
    std::vector<const LibertyGroup*> timings = y->children("timing");
    ASSERT_EQ(timings.size(), 1u);
    EXPECT_TRUE(timings[0]->args.empty());
    EXPECT_EQ(timings[0]->name(), "");
    EXPECT_EQ(*timings[0]->attribute("related_pin"), "A");

    const LibertyGroup* rise = timings[0]->child("cell_rise", "delay_template_2x2");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->line, 27);
    EXPECT_EQ(*rise->complex_attribute("index_2"), std::vector<std::string>{"0.72, 1.44"});
    EXPECT_EQ(*rise->complex_attribute("values"), (std::vector<std::string>{"1.0, 2.0", "3.0, 4.0"}));
}

TEST(LibertyReader, FilterSkipsCells) {
    LibertyGroup library = epoch::parse_liberty(demo, "cases/demo.lib", skip_cells_but_keep);
    ASSERT_EQ(library.groups.size(), 2u);
    EXPECT_EQ(library.groups[0].kind, "lu_table_template");
    EXPECT_EQ(library.groups[1].name(), "KEEP_T");
    EXPECT_EQ(library.groups[1].line, 18);
    EXPECT_EQ(library.child("cell", "SKIP_T"), nullptr);
    ASSERT_NE(library.groups[1].child("pin", "Y"), nullptr);
}

TEST(LibertyReader, LineCountAfterSkippedGroup) {
    const std::string text = join_lines({
        "library (demo) {",
        "  cell (SKIP_T) {",
        "    comment : \"a } in a string\";",
        "    /* a { in a comment */",
        "  }",
        "  cell (KEEP_T) {",
        "    area 0.1458;",
        "  }",
        "}",
    });
    std::string message = failure_of([&] { epoch::parse_liberty(text, "cases/skip.lib", skip_cells_but_keep); });
    EXPECT_TRUE(contains(message, "cases/skip.lib:7:")) << message;
}

TEST(LibertyReader, CommentsBetweenTokens) {
    const std::string text = join_lines({
        "library /* name */ (demo) {",
        "  nom_voltage /* V */ : /* typical */ 0.7;",
        "  index_1 (\"5, 10\" /* ps */);",
        "  cell (KEEP_T) /* inverter */ {",
        "    area : 0.1458; /* um2 */",
        "  }",
        "}",
    });
    LibertyGroup library = epoch::parse_liberty(text, "cases/comment.lib");
    EXPECT_EQ(library.name(), "demo");
    EXPECT_EQ(*library.attribute("nom_voltage"), "0.7");
    EXPECT_EQ(*library.complex_attribute("index_1"), std::vector<std::string>{"5, 10"});
    ASSERT_NE(library.child("cell", "KEEP_T"), nullptr);
    EXPECT_EQ(*library.child("cell", "KEEP_T")->attribute("area"), "0.1458");
}

// a comment inside a value
TEST(LibertyReader, CommentBeforeSemicolon) {
    const std::string text = join_lines({"library (demo) {", "  nom_voltage : 0.7 /* V */ ;", "}"});
    LibertyGroup library = epoch::parse_liberty(text, "cases/comment.lib");
    EXPECT_EQ(*library.attribute("nom_voltage"), "0.7");
}

// --- garbled input --------------------------------------------------------

TEST(LibertyReader, MissingColonOrParenthesisNamesLine) {
    struct Case {
        std::vector<std::string> rows;
        const char* where;
    };
    const std::vector<Case> garbled = {
        {{"library (demo) {", "  nom_voltage : 0.7;", "  time_unit \"1ps\";", "}"}, "cases/bad.lib:3:"},
        {{"library (demo) {", "  cell KEEP_T {", "    area : 1;", "  }", "}"},     "cases/bad.lib:2:"},
        {{"library demo {", "}"},                                                 "cases/bad.lib:1:"},
        {{"library (demo)", "  time_unit : \"1ps\";", "}"},                       "cases/bad.lib:2:"},
    };
    for (const Case& item : garbled) {
        SCOPED_TRACE(item.where);
        std::string message = failure_of([&] { epoch::parse_liberty(join_lines(item.rows), "cases/bad.lib"); });
        EXPECT_TRUE(contains(message, item.where)) << message;
    }
}

TEST(LibertyReader, UnclosedCommentNamesLine) {
    const std::string text = join_lines({"library (demo) {", "  nom_voltage : 0.7;", "  /* no end", "  area : 1;", "}"});
    std::string message = failure_of([&] { epoch::parse_liberty(text, "cases/bad.lib"); });
    EXPECT_TRUE(contains(message, "cases/bad.lib:3:")) << message;
}

TEST(LibertyReader, UnclosedInputFails) {
    for (const std::string& text : {
             join_lines({"library (demo) {", "  cell (KEEP_T) {", "    area : 1;"}),
             join_lines({"library (demo) {", "  nom_voltage : 0.7;", "  comment : \"no end;", "  area : 1;", "}"}),
             join_lines({"library (demo) {", "  index_1 (\"5, 10\"", "}"}),
             join_lines({"library (demo) {", "}", "junk"}),
             std::string(),
         }) {
        SCOPED_TRACE(text);
        std::string message = failure_of([&] { epoch::parse_liberty(text, "cases/bad.lib"); });
        EXPECT_TRUE(contains(message, "cases/bad.lib:")) << message;
    }
}

// unclosed group, named at its opening line
TEST(LibertyReader, UnclosedBraceNamesOpeningLine) {
    const std::string text = join_lines({"library (demo) {", "  cell (KEEP_T) {", "    area : 1;"});
    std::string message = failure_of([&] { epoch::parse_liberty(text, "cases/bad.lib"); });
    EXPECT_TRUE(contains(message, "cases/bad.lib:2:")) << message;
}

// unclosed string, named at its opening line
TEST(LibertyReader, UnclosedStringNamesOpeningLine) {
    const std::string text = join_lines({"library (demo) {", "  nom_voltage : 0.7;", "  comment : \"no end;", "  area : 1;", "}"});
    std::string message = failure_of([&] { epoch::parse_liberty(text, "cases/bad.lib"); });
    EXPECT_TRUE(contains(message, "cases/bad.lib:3:")) << message;
}

// --- numbers and units ----------------------------------------------------

TEST(LibertyNumbers, ListsAndNonNumbers) {
    expect_numbers(epoch::liberty_numbers("5, 10, 20", "here"), {5, 10, 20});
    expect_numbers(epoch::liberty_numbers("0.72,1.44 , 2.88e0", "here"), {0.72, 1.44, 2.88});
    for (const char* list : {"5, ten, 20", "5,, 10", "5, 10,", "", "0x10", "5 10", "nan"}) {
        SCOPED_TRACE(list);
        std::string message = failure_of([&] { epoch::liberty_numbers(list, "cases/demo.lib:10"); });
        EXPECT_TRUE(contains(message, "cases/demo.lib:10")) << message;
    }
}

TEST(UnitScale, ReadsUnits) {
    struct Case {
        const char* text;
        double scale;
    };
    const Case units[] = {
        {"1ps",   1e-12}, {"1ns",    1e-9},  {"10ps", 1e-11}, {"1fs",  1e-15},
        {"ff",    1e-15}, {"pf",     1e-12}, {"1fF",  1e-15}, {"1V",   1},
        {"1mA",   1e-3},  {"1uA",    1e-6},  {"1pW",  1e-12}, {"1nW",  1e-9},
        {"1kohm", 1e3},   {"1ohm",   1},     {" 1ps ", 1e-12},
    };
    for (const Case& unit : units) {
        SCOPED_TRACE(unit.text);
        EXPECT_NEAR(epoch::unit_scale(unit.text, "here"), unit.scale, 1e-9 * unit.scale);
    }
    for (const char* text : {"", "abc", "1xs", "1psx", "1..5ps", "-1ps", "1qs", "f"}) {
        SCOPED_TRACE(text);
        std::string message = failure_of([&] { epoch::unit_scale(text, "cases/demo.lib"); });
        EXPECT_TRUE(contains(message, "cases/demo.lib")) << message;
    }
}

TEST(UnitScale, LoadUnitPairs) {
    auto header_with = [](const std::string& load_unit) {
        return join_lines({
            "library (demo) {",
            "  time_unit : \"1ns\";",
            "  voltage_unit : \"1V\";",
            "  current_unit : \"1mA\";",
            "  pulling_resistance_unit : \"1kohm\";",
            "  leakage_power_unit : \"1nW\";",
            "  capacitive_load_unit " + load_unit + ";",
            "  input_threshold_pct_rise : 50;",
            "  input_threshold_pct_fall : 50;",
            "  output_threshold_pct_rise : 50;",
            "  output_threshold_pct_fall : 50;",
            "  slew_lower_threshold_pct_rise : 20;",
            "  slew_lower_threshold_pct_fall : 20;",
            "  slew_upper_threshold_pct_rise : 80;",
            "  slew_upper_threshold_pct_fall : 80;",
            "  slew_derate_from_library : 0.5;",
            "  nom_voltage : 0.7;",
            "  nom_temperature : 25;",
            "  nom_process : 1;",
            "  lu_table_template (delay_2x2) {",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            "    index_1 (\"5, 10\");",
            "    index_2 (\"0.72, 1.44\");",
            "  }",
            "}",
        });
    };
    auto read = [&](const std::string& load_unit) {
        return epoch::read_header(epoch::parse_liberty(header_with(load_unit), "cases/units.lib"), "cases/units.lib");
    };

    epoch::LibraryHeader femto = read("(1,ff)");
    EXPECT_NEAR(femto.capacitance_scale, 1e-15, 1e-24);
    EXPECT_NEAR(femto.time_scale, 1e-9, 1e-18);
    EXPECT_EQ(femto.capacitive_load_unit, (std::vector<std::string>{"1", "ff"}));
    EXPECT_NEAR(read("(1,pf)").capacitance_scale, 1e-12, 1e-21);
    EXPECT_NEAR(read("(10, ff)").capacitance_scale, 1e-14, 1e-23);
    EXPECT_DOUBLE_EQ(femto.slew_derate, 0.5);
    EXPECT_EQ(femto.delay_template, "delay_2x2");

    for (const char* garbled : {"(1,xx)", "(one,ff)", "(1)", "(1,ff,pf)"}) {
        SCOPED_TRACE(garbled);
        std::string message = failure_of([&] { read(garbled); });
        EXPECT_TRUE(contains(message, "cases/units.lib")) << message;
    }
}

TEST(ReadHeader, MissingAttributeFails) {
    const std::string text = join_lines({"library (demo) {", "  time_unit : \"1ps\";", "}"});
    std::string message = failure_of([&] { epoch::read_header(epoch::parse_liberty(text, "cases/short.lib"), "cases/short.lib"); });
    EXPECT_TRUE(contains(message, "cases/short.lib")) << message;
}

// --- kit Liberty ----------------------------------------------------------

TEST(KitLiberty, InvbufHeader) {
    const std::string path = kit_file(invbuf_lib);
    LibertyGroup library = epoch::parse_liberty(epoch::read_gzip(path), path,
                                                [](const std::string& kind, const std::vector<std::string>&) { return kind != "cell"; });
    EXPECT_TRUE(library.children("cell").empty());
    epoch::LibraryHeader header = epoch::read_header(library, path);

    EXPECT_DOUBLE_EQ(header.nom_voltage, 0.7);
    EXPECT_EQ(header.time_unit, "1ps");
    EXPECT_NEAR(header.time_scale, 1e-12, 1e-21);
    EXPECT_NEAR(header.capacitance_scale, 1e-15, 1e-24);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.input_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_rise, 50);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall, 50);
    EXPECT_DOUBLE_EQ(header.slew_lower_rise, 10);
    EXPECT_DOUBLE_EQ(header.slew_lower_fall, 10);
    EXPECT_DOUBLE_EQ(header.slew_upper_rise, 90);
    EXPECT_DOUBLE_EQ(header.slew_upper_fall, 90);
    EXPECT_DOUBLE_EQ(header.slew_derate, 1);
    EXPECT_EQ(header.delay_template, "delay_template_7x7_x1");
    EXPECT_EQ(header.variable_1, "input_net_transition");
    EXPECT_EQ(header.variable_2, "total_output_net_capacitance");
    expect_numbers(header.template_index_1, kit_slews);
    expect_numbers(header.template_index_2, {0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08});
}

TEST(KitLiberty, Grids) {
    const std::string inverter = "INVx8_ASAP7_75t_R", nand = "NAND4xp25_ASAP7_75t_R";
    epoch::KitLibrary kit = epoch::KitLibrary::load({kit_file(invbuf_lib), kit_file(simple_lib)}, {inverter, nand});
    EXPECT_TRUE(kit.has_cell(inverter));
    EXPECT_TRUE(kit.has_cell(nand));
    EXPECT_FALSE(kit.has_cell("INVx4_ASAP7_75t_R"));
    EXPECT_EQ(kit.header().time_unit, "1ps");

    epoch::TableGrid grid = kit.grid(inverter, "A", "Y");
    EXPECT_EQ(grid.template_name, "delay_template_7x7_x1");
    expect_numbers(grid.slews, kit_slews);
    expect_numbers(grid.loads, {5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64});

    for (const char* related : {"A", "B", "C", "D"}) {
        SCOPED_TRACE(related);
        grid = kit.grid(nand, related, "Y");
        expect_numbers(grid.slews, kit_slews);
        expect_numbers(grid.loads, {0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04});
    }

    EXPECT_THROW(kit.grid("INVx4_ASAP7_75t_R", "A", "Y"), epoch::Error);
    EXPECT_THROW(kit.cell("INVx4_ASAP7_75t_R"), epoch::Error);
}

TEST(KitLiberty, MissingFileFails) {
    const std::string path = epoch::expand_environment("$FLOW_HOME/platforms/nokit/lib/NLDM/nokit_TT.lib.gz");
    std::string message = failure_of([&] { epoch::KitLibrary::load({path}, {"INVx8_ASAP7_75t_R"}); });
    EXPECT_TRUE(contains(message, path)) << message;
    EXPECT_THROW(epoch::KitLibrary::load({}, {"INVx8_ASAP7_75t_R"}), epoch::Error);
}

// --- LEF area -------------------------------------------------------------

TEST(LefArea, KitInverter) {
    const std::string path = kit_file(r_lef);
    const std::string text = epoch::read_file(path);
    EXPECT_NEAR(epoch::lef_area(text, "INVx8_ASAP7_75t_R", path), 0.1458, 1e-9);

    std::string message = failure_of([&] { epoch::lef_area(text, "NOKIT_INV_ASAP7_75t_R", path); });
    EXPECT_TRUE(contains(message, path)) << message;
}

TEST(LefArea, GarbledMacroFails) {
    const std::string no_size = join_lines({
        "MACRO INV_T",
        "  CLASS CORE ;",
        "  PIN A",
        "  END A",
        "END INV_T",
        "MACRO NEXT_T",
        "  SIZE 0.54 BY 0.27 ;",
        "END NEXT_T",
    });
    EXPECT_NEAR(epoch::lef_area(no_size, "NEXT_T", "cases/demo.lef"), 0.1458, 1e-9);
    EXPECT_THROW(epoch::lef_area(no_size, "INV_T", "cases/demo.lef"), epoch::Error);

    const std::string bad_size = join_lines({"MACRO INV_T", "  SIZE 0.54 BY wide ;", "END INV_T"});
    EXPECT_THROW(epoch::lef_area(bad_size, "INV_T", "cases/demo.lef"), epoch::Error);
}
