// ---------------------------------------------------------------------------
// read.cpp  tables and timing groups of a written library
// ---------------------------------------------------------------------------
#include "liberty/read.h"

#include "base/error.h"
#include "base/text.h"
#include "derate/derate.h"

namespace epoch {

Table table_of(const LibertyGroup& group, const LibraryHeader& header, const std::string& where) {
    const std::vector<std::string>* index_1 = group.complex_attribute("index_1");
    const std::vector<std::string>* index_2 = group.complex_attribute("index_2");
    const std::vector<std::string>* rows = group.complex_attribute("values");
    if (!index_1 || !index_2 || !rows || index_1->size() != 1 || index_2->size() != 1)
        throw Error(where + ": a table needs index_1, index_2 and values");
    Table out;
    for (double slew : liberty_numbers((*index_1)[0], where)) out.slews.push_back(slew * header.time_scale);
    for (double load : liberty_numbers((*index_2)[0], where)) out.loads.push_back(load * header.capacitance_scale);
    if (rows->size() != out.slews.size()) throw Error(where + ": the values do not fill the index");
    for (const std::string& row : *rows) {
        std::vector<double> values = liberty_numbers(row, where);
        if (values.size() != out.loads.size()) throw Error(where + ": the values do not fill the index");
        for (double value : values) out.values.push_back(value * header.time_scale);
    }
    return out;
}

Table table_in(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, const std::string& where) {
    std::vector<const LibertyGroup*> tables = timing.children(kind);
    std::string at = where + " " + kind;
    if (tables.size() != 1) throw Error(at + " is needed once, not " + std::to_string(tables.size()) + " times");
    return table_of(*tables.front(), header, at);
}

double table_value(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, double slew, double load,
                   const std::string& where) {
    double value = bilinear(table_in(timing, header, kind, where), slew, load);
    if (!(value > 0)) throw Error(where + " " + kind + " reads " + ps(value) + " ps, not above 0");
    return value;
}

double table_value_extrapolated(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, double slew, double load,
                                const std::string& where) {
    double value = bilinear_extrapolated(table_in(timing, header, kind, where), slew, load);
    if (!(value > 0)) throw Error(where + " " + kind + " reads " + ps(value) + " ps, not above 0");
    return value;
}

const LibertyGroup& timing_of(const LibertyGroup& library, const std::string& cell, const std::string& related, const std::string& output,
                              const std::string& when, const std::string& where) {
    const LibertyGroup* found_cell = library.child("cell", cell);
    if (!found_cell) throw Error(where + ": no cell " + cell);
    const LibertyGroup* pin = found_cell->child("pin", output);
    if (!pin) throw Error(where + ": " + cell + " has no pin " + output);
    const LibertyGroup* match = nullptr;
    for (const LibertyGroup* timing : pin->children("timing")) {
        const std::string* pin_of = timing->attribute("related_pin");
        const std::string* when_of = timing->attribute("when");
        if (!pin_of || *pin_of != related || (when_of ? *when_of : std::string()) != when) continue;
        if (match) throw Error(where + ": " + cell + " " + related + "->" + output + " holds two groups of when '" + when + "'");
        match = timing;
    }
    if (!match) throw Error(where + ": " + cell + " " + related + "->" + output + " has no group of when '" + when + "'");
    return *match;
}

}  // namespace epoch
