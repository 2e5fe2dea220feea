// ---------------------------------------------------------------------------
// window_saving_deck.cpp  NAND4xp25 A to Y arc deck at 0.50 V, 100 C
// ---------------------------------------------------------------------------
#include <iostream>
#include <string>
#include <vector>

#include "base/error.h"
#include "base/text.h"
#include "characterise/tables.h"
#include "discover/arcs.h"
#include "kit/kit.h"
#include "netlist/cell.h"
#include "netlist/spice_reader.h"
#include "spice/measure.h"

using namespace epoch;

int main(int argc, char** argv) {
    std::string mode = argc > 2 ? argv[2] : "";
    if (!((argc == 3 && mode == "deck") || (argc == 4 && mode == "check"))) {
        std::cerr << "usage: window_saving_deck SOURCE deck | window_saving_deck SOURCE check LOG\n";
        return 2;
    }
    try {
        const std::string cell_name = "NAND4xp25_ASAP7_75t_R";

        // cell, as the tests prepare it
        SpiceLibrary library = SpiceLibrary::read(expand_environment("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"));
        CellContext cell;
        cell.found = discover(flatten(library, cell_name));
        cell.netlist = prepare_for_ngspice(library, cell_name);
        cell.ports = library.ports(cell_name);

        // corner
        KitLibrary kit = KitLibrary::load(
            {expand_environment("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz")}, {cell_name});
        DeckContext context;
        context.decks_folder = std::string(argv[1]) + "/decks";
        context.models_path = expand_environment("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm");
        context.header = kit.header();
        context.vdd = 0.50;
        context.temperature = 100;
        context.corner = "probe";
        context.first_guess = 20e-12;
        context.tries = 4;

        // the one state that moves Y from A
        const Arc& arc = cell.found.arc("A", "Y");
        const ArcState* chosen = nullptr;
        for (const ArcState& state : arc.states)
            if (state_label(cell.found, arc, state) == "B=1 C=1 D=1") chosen = &state;
        if (!chosen) throw Error(cell_name + " A->Y has no state B=1 C=1 D=1");

        std::vector<double> slews = {5e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12};
        std::vector<double> loads = {0.36e-15, 0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15, 11.52e-15, 23.04e-15};
        ArcSweep sweep;
        Job job = arc_job(context, cell, arc, *chosen, slews, loads, context.first_guess, sweep);
        if (mode == "deck") {
            std::cout << job.deck;
        } else {
            std::vector<PointReading> readings = read_arc_output(read_file(argv[3]), sweep);
            std::cout << readings.size() << " points read from " << argv[3] << "\n";
        }
    } catch (const std::exception& error) {
        std::cerr << "window_saving_deck: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
