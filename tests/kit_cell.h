// ---------------------------------------------------------------------------
// kit_cell.h  a kit cell ready for decks, and a pool of its own, for tests
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "base/text.h"
#include "characterise/tables.h"
#include "discover/arcs.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/pool.h"
#include "support.h"

namespace epoch::support {

inline PoolSettings pool_settings(const std::string& name, int max_points = 64) {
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

// the cell discovered and prepared, with the kit's RVT header at vdd and temperature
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

}  // namespace epoch::support
