// ---------------------------------------------------------------------------
// benchmark_decks.cpp  one table deck against one deck a point
// ---------------------------------------------------------------------------
#include "flow/benchmark_decks.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

const Arc& named_arc(const Discovery& found, const std::string& name) {
    std::string known;
    for (const Arc& arc : found.arcs) {
        if (arc.related + "->" + arc.output == name) return arc;
        known += (known.empty() ? "" : ", ") + arc.related + "->" + arc.output;
    }
    throw Error(found.cell + " has no arc " + name + " (its arcs: " + (known.empty() ? "none" : known) + ")");
}

std::string load_only_deck(const std::string& deck, const std::string& name) {
    std::vector<std::string> lines = split(deck, '\n');
    auto is = [](const std::string& line, const char* card) { return lower(trim(line)) == card; };
    long opens = std::count_if(lines.begin(), lines.end(), [&](const std::string& line) { return is(line, ".control"); });
    long closes = std::count_if(lines.begin(), lines.end(), [&](const std::string& line) { return is(line, ".endc"); });
    if (opens != 1 || closes != 1) throw Error(name + ": a deck to cut needs exactly one .control and one .endc");

    std::vector<std::string> kept;
    bool inside = false;
    for (const std::string& line : lines) {
        if (is(line, ".control")) {
            kept.insert(kept.end(), {line, "echo \"@done\"", "quit"});
            inside = true;
        } else if (is(line, ".endc")) {
            if (!inside) throw Error(name + ": .endc before .control");
            kept.push_back(line);
            inside = false;
        } else if (!inside) {
            kept.push_back(line);
        }
    }
    std::string out;
    for (size_t k = 0; k < kept.size(); ++k) out += (k ? "\n" : "") + kept[k];
    return out;
}

std::vector<double> point_guesses(const StateTables& tables, double slew_derate, double least) {
    const Table& shape = tables.cell_rise;
    std::vector<double> guesses;
    for (size_t i = 0; i < shape.slews.size(); ++i) {
        for (size_t j = 0; j < shape.loads.size(); ++j) {
            guesses.push_back(std::max({least, std::abs(tables.cell_rise.at(i, j)), std::abs(tables.cell_fall.at(i, j)),
                                        tables.rise_transition.at(i, j) * slew_derate, tables.fall_transition.at(i, j) * slew_derate}));
        }
    }
    return guesses;
}

BenchmarkDecks benchmark_decks(const DeckContext& context, const CellContext& cell, const Arc& arc, const std::vector<double>& slews,
                               const std::vector<double>& loads, int max_points, const std::vector<double>& guesses) {
    if (slews.empty() || loads.empty()) throw Error(cell.found.cell + " " + arc.related + "->" + arc.output + ": a table needs slews and loads");
    if (arc.states.empty()) throw Error(cell.found.cell + " " + arc.related + "->" + arc.output + ": the arc has no state");
    const ArcState& state = arc.states.front();
    size_t points = slews.size() * loads.size();
    if (points > static_cast<size_t>(max_points))
        throw Error(cell.found.cell + " " + arc.related + "->" + arc.output + ": " + std::to_string(points) +
                    " points are over the pool's limit of " + std::to_string(max_points) + ", so characterise splits the table");
    if (!guesses.empty() && guesses.size() != points)
        throw Error(cell.found.cell + " " + arc.related + "->" + arc.output + ": " + std::to_string(guesses.size()) + " guesses for " +
                    std::to_string(points) + " points");

    BenchmarkDecks decks;
    decks.slews = slews;
    decks.loads = loads;
    ArcSweep sweep;
    Job table = arc_job(context, cell, arc, state, slews, loads, context.first_guess, sweep);
    decks.label = table.name;
    decks.table = BenchmarkDeck{"table.sp", table.deck, table.points, -1, -1, 0, 0};

    for (size_t i = 0; i < slews.size(); ++i) {
        for (size_t j = 0; j < loads.size(); ++j) {
            double guess = guesses.empty() ? context.first_guess : guesses[i * loads.size() + j];
            Job point = arc_job(context, cell, arc, state, {slews[i]}, {loads[j]}, guess, sweep);
            std::string file = "point-" + std::to_string(i) + "-" + std::to_string(j) + ".sp";
            decks.points.push_back(BenchmarkDeck{file, point.deck, point.points, static_cast<int>(i), static_cast<int>(j), slews[i], loads[j]});
        }
    }

    const BenchmarkDeck& first = decks.points.front();
    decks.load = BenchmarkDeck{"load.sp", load_only_deck(first.deck, first.file), 0, 0, 0, first.slew, first.load};
    return decks;
}

void write_benchmark_decks(const BenchmarkDecks& decks, const std::string& folder) {
    std::filesystem::create_directories(folder);
    std::string index = "# " + decks.label + "\n# file points slew_index load_index slew load\n";
    auto add = [&](const BenchmarkDeck& deck) {
        write_file_atomic(folder + "/" + deck.file, deck.deck);
        index += deck.file + " " + std::to_string(deck.points);
        if (deck.slew_index < 0)
            index += " - - - -\n";
        else
            index += " " + std::to_string(deck.slew_index) + " " + std::to_string(deck.load_index) + " " + general(deck.slew, 10) + " " +
                     general(deck.load, 10) + "\n";
    };
    add(decks.table);
    for (const BenchmarkDeck& deck : decks.points) add(deck);
    add(decks.load);
    write_file_atomic(folder + "/.spiceinit", decks.spiceinit);
    write_file_atomic(folder + "/decks.txt", index);
}

BenchmarkDecks benchmark_stage(const Config& config, const Paths& paths, const std::string& cell, const std::string& flavour,
                               const std::string& arc_name, const std::string& corner) {
    config.corner(corner);
    std::string name = cell_name(config, cell, flavour);
    if (std::find(config.cells.begin(), config.cells.end(), Config::base_name(name)) == config.cells.end())
        throw Error(name + " is not a cell of " + config.path);
    Discovery found = discover_cell(config, paths, name, flavour);
    const Arc& arc = named_arc(found, arc_name);

    // the index of the characterised table, extended past the kit's last slew as its library is
    std::string tables_path = paths.build + "/tables/" + corner + "/" + name + ".json";
    if (!std::filesystem::exists(tables_path))
        throw Error(tables_path + ": no tables of " + name + " at " + corner + "; run epoch-arcs characterise for it first");
    CellTables tables;
    try {
        tables = cell_tables_from_json(nlohmann::json::parse(read_file(tables_path)), tables_path);
    } catch (const nlohmann::json::exception& error) {
        throw Error(tables_path + ": " + error.what());
    }
    if (tables.corner != corner || tables.cell != name) throw Error(tables_path + ": tables of another cell or corner");
    auto characterised = std::find_if(tables.arcs.begin(), tables.arcs.end(),
                                      [&](const ArcTables& each) { return each.related == arc.related && each.output == arc.output; });
    if (characterised == tables.arcs.end() || characterised->states.empty())
        throw Error(tables_path + ": no table of " + arc_name);
    const StateTables& state = characterised->states.front();
    if (state.state.side != arc.states.front().side)
        throw Error(tables_path + ": the first state of " + arc_name + " is not the one that discovery finds first");

    KitLibrary kit = corner_kit(config, flavour, corner, {name});
    DeckContext context = deck_context(config, paths, corner, kit);
    CellContext cell_deck = cell_context(paths, flavour, name);
    // the first deck of the table as characterise splits it by slew rows
    const std::vector<double>& slews = state.cell_rise.slews;
    auto [first, last] = row_decks(0, slews.size(), state.cell_rise.loads.size(), config.max_points).front();
    StateTables rows = state;
    for (Table* table : {&rows.cell_rise, &rows.cell_fall, &rows.rise_transition, &rows.fall_transition}) {
        size_t columns = table->loads.size();
        table->slews.assign(slews.begin() + static_cast<std::ptrdiff_t>(first), slews.begin() + static_cast<std::ptrdiff_t>(last));
        table->values.assign(table->values.begin() + static_cast<std::ptrdiff_t>(first * columns),
                             table->values.begin() + static_cast<std::ptrdiff_t>(last * columns));
    }
    BenchmarkDecks decks = benchmark_decks(context, cell_deck, arc, rows.cell_rise.slews, rows.cell_rise.loads, config.max_points,
                                           point_guesses(rows, context.header.slew_derate, context.first_guess));
    PoolSettings settings = pool_settings(config, paths, context);
    decks.spiceinit = Pool::spiceinit_text(settings.osdi_path, settings.startup_lines);
    return decks;
}

}  // namespace epoch
