// ---------------------------------------------------------------------------
// benchmark_decks.h  one table deck against one deck a point
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "characterise/tables.h"
#include "flow/flow.h"

namespace epoch {

struct BenchmarkDeck {
    std::string file;  // table.sp, point-I-J.sp, load.sp
    std::string deck;
    int points = 0;
    int slew_index = -1, load_index = -1;  // a point deck's place in the table
    double slew = 0, load = 0;
};

struct BenchmarkDecks {
    std::string label;  // cell, arc, state and corner
    std::vector<double> slews, loads;
    BenchmarkDeck table;
    std::vector<BenchmarkDeck> points;  // row by row
    BenchmarkDeck load;                 // the first point deck with nothing in its control section
    std::string spiceinit;
};

// the arc named RELATED->OUTPUT; an unknown one fails with the cell's arcs listed
const Arc& named_arc(const Discovery& found, const std::string& name);

// The deck with its control section cut to an @done echo, so that ngspice
// loads the models and the circuit and runs nothing. A deck without one
// .control and one .endc fails.
std::string load_only_deck(const std::string& deck, const std::string& name);

// The first state of the arc over the whole table in one deck, as
// characterise fills it, and the same template once a point. A point deck
// has no neighbour to take its windows from, and from the 20 ps first
// guess the heaviest points do not settle within the deck's tries, so each
// starts from its own guess (seconds, row by row); none gives every point
// the first guess. A table over the pool's point limit fails, because
// characterise would split it.
BenchmarkDecks benchmark_decks(const DeckContext& context, const CellContext& cell, const Arc& arc, const std::vector<double>& slews,
                               const std::vector<double>& loads, int max_points, const std::vector<double>& guesses = {});

// each point's greatest delay or output slew in a characterised table,
// the guess that lets its point deck learn its windows in one try
std::vector<double> point_guesses(const StateTables& tables, double slew_derate, double least);

// the decks, the workers' .spiceinit and decks.txt, one line a deck:
// file, points, slew index, load index, slew and load (- for the table)
void write_benchmark_decks(const BenchmarkDecks& decks, const std::string& folder);

// The decks of one configured cell's arc at a corner, on the slew and load
// index of its characterised table (build/tables/CORNER/CELL.json), which
// must exist, each point deck guessing from the table's own figures.
BenchmarkDecks benchmark_stage(const Config& config, const Paths& paths, const std::string& cell, const std::string& flavour,
                               const std::string& arc, const std::string& corner);

}  // namespace epoch
