// ---------------------------------------------------------------------------
// test_library.cpp  library sections, their files and deck keys
// ---------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <filesystem>
#include <set>

#include "base/error.h"
#include "base/text.h"
#include "spice/cache.h"
#include "spice/library.h"
#include "spice/models.h"
#include "spice/pool.h"
#include "support.h"

using namespace epoch;

namespace {

Simulator simulator() {
    Simulator s;
    s.version_text = "******\n** ngspice-45 : Circuit level simulation program\n******\n";
    s.binary_digest = "b1";
    s.spiceinit = "set ngbehavior=hsa\nset num_threads=1\n";
    s.osdi_digest = "none";
    return s;
}

const char* deck = "* deck\n.lib \"/models/lib.spice\" tt\nx1 d g 0 0 pfet w=1 l=0.15\n";

// a two-section library in the kit's layout
std::string library_tree(const std::string& name) {
    std::string folder = support::scratch(name);
    std::filesystem::create_directories(folder + "/corners/tt");
    std::filesystem::create_directories(folder + "/corners/ff");
    write_file_atomic(folder + "/lib.spice", support::join_lines({
        "* two sections",
        ".lib tt",
        ".param corner=1",
        ".include \"common.spice\"",
        ".include corners/tt/params.spice",
        ".endl tt",
        "",
        ".lib ff",
        ".param corner=2",
        ".include \"common.spice\"",
        ".include corners/ff/params.spice",
        ".endl ff",
    }));
    write_file_atomic(folder + "/common.spice", support::join_lines({"* common", ".option scale=1.0u", ".include 'cards/pfet.spice'"}));
    std::filesystem::create_directories(folder + "/cards");
    write_file_atomic(folder + "/cards/pfet.spice", support::join_lines({".subckt pfet d g s b w=1 l=1", ".ends pfet"}));
    write_file_atomic(folder + "/corners/tt/params.spice", ".param vth0_shift=0\n");
    write_file_atomic(folder + "/corners/ff/params.spice", ".param vth0_shift=-0.05\n");
    return folder;
}

std::string key(const std::string& folder, const std::string& section) {
    return section_deck_digest(deck, section_files(folder + "/lib.spice", section), simulator());
}

void append(const std::string& path, const std::string& line) { write_file_atomic(path, read_file(path) + line + "\n"); }

}  // namespace

// files of a section

TEST(Library, SectionReadsEachIncludedFileOnceInOrder) {
    std::string folder = library_tree("library-order");
    append(folder + "/corners/tt/params.spice", ".include ../../common.spice");
    std::vector<ModelFile> files = section_files(folder + "/lib.spice", "tt");
    std::vector<std::string> names;
    for (const ModelFile& file : files) names.push_back(file.name + (file.section.empty() ? "" : " " + file.section));
    EXPECT_EQ(names, (std::vector<std::string>{"lib.spice tt", "common.spice", "cards/pfet.spice", "corners/tt/params.spice"}));
    for (const ModelFile& file : files) EXPECT_EQ(file.digest.size(), 64u) << file.name;
}

TEST(Library, SectionNamesAreCaseBlind) {
    std::string folder = library_tree("library-case");
    EXPECT_EQ(key(folder, "tt"), key(folder, "TT"));
}

TEST(Library, LibLineInsideASectionReadsOnlyThatSection) {
    std::string folder = library_tree("library-nested");
    write_file_atomic(folder + "/top.spice", support::join_lines({".lib top", ".lib 'lib.spice' ff", ".endl top"}));
    std::vector<ModelFile> files = section_files(folder + "/top.spice", "top");
    std::vector<std::string> names;
    for (const ModelFile& file : files) names.push_back(file.name);
    EXPECT_EQ(names, (std::vector<std::string>{"top.spice", "lib.spice", "common.spice", "cards/pfet.spice", "corners/ff/params.spice"}));
    EXPECT_EQ(files[1].section, "ff");
}

// keys

TEST(Library, ChangeInAFileTheSectionIncludesChangesItsKey) {
    std::string folder = library_tree("library-own");
    std::string tt = key(folder, "tt"), ff = key(folder, "ff");
    append(folder + "/cards/pfet.spice", "* retuned");
    EXPECT_NE(tt, key(folder, "tt"));
    EXPECT_NE(ff, key(folder, "ff"));

    std::string before = key(folder, "tt");
    append(folder + "/corners/tt/params.spice", ".param vth0_shift=0.01");
    EXPECT_NE(before, key(folder, "tt"));
}

TEST(Library, ChangeInAnotherSectionLeavesTheKey) {
    std::string folder = library_tree("library-other");
    std::string tt = key(folder, "tt"), ff = key(folder, "ff");

    // a file only ff includes
    append(folder + "/corners/ff/params.spice", ".param vth0_shift=-0.06");
    EXPECT_EQ(tt, key(folder, "tt"));
    EXPECT_NE(ff, key(folder, "ff"));

    // ff's own part of the library file
    std::string text = read_file(folder + "/lib.spice");
    std::string edited = text;
    edited.replace(edited.find(".param corner=2"), 15, ".param corner=3");
    write_file_atomic(folder + "/lib.spice", edited);
    EXPECT_EQ(tt, key(folder, "tt"));

    // a file that no section reads
    write_file_atomic(folder + "/corners/tt/unused.spice", "* read by nobody\n");
    EXPECT_EQ(tt, key(folder, "tt"));
}

TEST(Library, KeyIsNotTheKeyOfCards) {
    std::string folder = library_tree("library-kinds");
    EXPECT_NE(key(folder, "tt"), deck_digest(deck, {}, simulator()));
    EXPECT_THROW(section_deck_digest(deck, {}, simulator()), Error);
}

// failures

TEST(Library, MissingIncludeFails) {
    std::string folder = library_tree("library-missing");
    std::filesystem::remove(folder + "/cards/pfet.spice");
    std::string message = support::failure_of([&] { section_files(folder + "/lib.spice", "tt"); });
    EXPECT_TRUE(support::contains(message, "cards/pfet.spice")) << message;
    EXPECT_THROW(section_files(folder + "/absent.spice", "tt"), Error);
}

TEST(Library, MissingSectionFails) {
    std::string folder = library_tree("library-section");
    std::string message = support::failure_of([&] { section_files(folder + "/lib.spice", "ss"); });
    EXPECT_TRUE(support::contains(message, "no section ss")) << message;
    EXPECT_THROW(section_files(folder + "/lib.spice", ""), Error);
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt ff"), Error);
}

TEST(Library, GarbledLibraryFails) {
    std::string folder = library_tree("library-garbled");
    std::string text = read_file(folder + "/lib.spice");

    write_file_atomic(folder + "/lib.spice", text + ".lib tt\n.endl tt\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << "section given twice";

    write_file_atomic(folder + "/lib.spice", text + ".lib ss\n.param open=1\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << "section left open";

    write_file_atomic(folder + "/lib.spice", text + ".endl ss\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << ".endl outside a section";

    write_file_atomic(folder + "/lib.spice", ".lib tt\n.include \"common.spice\n.endl tt\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << "unclosed quote";

    write_file_atomic(folder + "/lib.spice", ".lib tt\n.include\n.endl tt\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << "include without a file";

    write_file_atomic(folder + "/lib.spice", ".lib tt\n.lib common.spice\n.endl tt\n");
    EXPECT_THROW(section_files(folder + "/lib.spice", "tt"), Error) << "section opened inside a section";
}

TEST(Library, IncludesNestedTooDeepFail) {
    std::string folder = support::scratch("library-deep");
    write_file_atomic(folder + "/lib.spice", ".lib tt\n.include f0.spice\n.endl tt\n");
    for (int k = 0; k < 20; ++k)
        write_file_atomic(folder + "/f" + std::to_string(k) + ".spice", ".include f" + std::to_string(k + 1) + ".spice\n");
    write_file_atomic(folder + "/f20.spice", "* last\n");
    std::string message = support::failure_of([&] { section_files(folder + "/lib.spice", "tt"); });
    EXPECT_TRUE(support::contains(message, "nest deeper")) << message;
}

TEST(Library, LoadLine) {
    EXPECT_EQ(section_load_line("/pdk/sky130.lib.spice", "tt"), ".lib \"/pdk/sky130.lib.spice\" tt");
    EXPECT_THROW(section_load_line("/pdk/a\"b.spice", "tt"), Error);
    EXPECT_THROW(section_load_line("/pdk/sky130.lib.spice", "t t"), Error);
    EXPECT_THROW(section_load_line("pdk/sky130.lib.spice", "tt"), Error);
}

// the kit's library

TEST(LibraryKit, Sky130SectionsReadTheirOwnCornerFiles) {
    std::string library = expand_environment("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    for (const std::string section : {"tt", "ff", "ss", "sf", "fs"}) {
        std::vector<ModelFile> files = section_files(library, section);
        std::set<std::string> names;
        for (const ModelFile& file : files) names.insert(file.name);
        EXPECT_TRUE(names.count("continuous/parameters_fet_" + section + ".spice")) << section;
        EXPECT_TRUE(names.count("continuous/models_fet.spice")) << section;
        EXPECT_TRUE(names.count("corners/all.spice")) << section;
        EXPECT_TRUE(names.count("corners/" + section + ".spice")) << section;
        for (const std::string other : {"tt", "ff", "ss", "sf", "fs"})
            if (other != section) {
                EXPECT_FALSE(names.count("continuous/parameters_fet_" + other + ".spice")) << section << " reads " << other;
            }
        EXPECT_GT(files.size(), 20u) << section;
    }
    EXPECT_THROW(section_files(library, "nokit"), Error);
}

// pools

TEST(LibraryPool, StartupFileWithoutOsdi) {
    EXPECT_EQ(Pool::spiceinit_text("", {"set ngbehavior=hsa", "set ng_nomodcheck"}),
              "* epoch-arcs worker start-up\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit\n");
    EXPECT_THROW(Pool::spiceinit_text("", {"set a\nset b"}), Error);
}

TEST(LibraryPool, SectionPoolKeysBySectionFiles) {
    std::string folder = library_tree("library-pool");
    PoolSettings settings;
    settings.runs_folder = folder + "/runs";
    settings.cache_folder = folder + "/cache";
    settings.model_source = folder + "/lib.spice";
    settings.model_sections = {"tt", "ff"};
    settings.startup_lines = {"set ngbehavior=hsa"};
    Pool pool(settings);
    Job job;
    job.name = "test deck";
    job.deck = section_load_line(settings.model_source, "tt") + "\nx1 d g 0 0 pfet w=1 l=0.15\n";
    job.section = "tt";
    EXPECT_EQ(pool.digest(job), section_deck_digest(job.deck, section_files(folder + "/lib.spice", "tt"), pool.simulator()));
    job.section = "TT";
    EXPECT_EQ(pool.digest(job), section_deck_digest(job.deck, section_files(folder + "/lib.spice", "tt"), pool.simulator()));

    // a deck must load the section it names, and one the pool reads
    job.section = "ff";
    EXPECT_THROW(pool.digest(job), Error);
    job.deck = section_load_line(settings.model_source, "ff") + "\nx1 d g 0 0 pfet w=1 l=0.15\n";
    EXPECT_EQ(pool.digest(job), section_deck_digest(job.deck, section_files(folder + "/lib.spice", "ff"), pool.simulator()));
    job.section = "ss";
    EXPECT_THROW(pool.digest(job), Error);
    job.section = "";
    EXPECT_THROW(pool.digest(job), Error);
    EXPECT_EQ(pool.simulator().osdi_digest, "none");
    EXPECT_EQ(read_file(folder + "/runs/worker-1/.spiceinit"), Pool::spiceinit_text("", {"set ngbehavior=hsa"}));
}

TEST(LibraryPool, AsapPoolKeysByNamedCards) {
    std::string folder = support::scratch("library-asap-pool");
    PoolSettings settings;
    settings.runs_folder = folder + "/runs";
    settings.cache_folder = folder + "/cache";
    settings.osdi_path = support::kit_osdi();
    settings.model_source = support::kit_models();
    settings.model_text = read_file(settings.model_source);
    Pool pool(settings);
    Job job;
    job.deck = "* deck\n.include \"" + settings.model_source + "\"\nnp1 d g 0 0 pmos_rvt l=2e-08 nfin=1\n";
    auto cards = cards_named(job.deck, read_model_cards(settings.model_text, settings.model_source));
    ASSERT_EQ(cards.size(), 1u);
    EXPECT_EQ(pool.digest(job), deck_digest(job.deck, cards, pool.simulator()));
    job.section = "tt";
    EXPECT_THROW(pool.digest(job), Error);
    EXPECT_EQ(pool.simulator().spiceinit, Pool::spiceinit_text(settings.osdi_path));
}
