// ---------------------------------------------------------------------------
// read.h  tables and timing groups of a written library
// ---------------------------------------------------------------------------
#pragma once

#include <string>

#include "characterise/tables.h"
#include "kit/kit.h"
#include "kit/reader.h"

namespace epoch {

// a table of our own library, index_1 slews and index_2 loads of its own, in
// seconds and farads; a missing index or values that do not fill it fail
Table table_of(const LibertyGroup& group, const LibraryHeader& header, const std::string& where);

// the one table of a kind in a timing group; none or two fail
Table table_in(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, const std::string& where);

// that table read bilinearly at slew and load (seconds, farads); a value
// not above 0 fails
double table_value(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, double slew, double load,
                   const std::string& where);
// the same, read on past the index along its first or last interval
double table_value_extrapolated(const LibertyGroup& timing, const LibraryHeader& header, const std::string& kind, double slew, double load,
                                const std::string& where);

// the written timing group of an arc with the given when ("" for the
// default or lone group); none, or two, fail
const LibertyGroup& timing_of(const LibertyGroup& library, const std::string& cell, const std::string& related, const std::string& output,
                              const std::string& when, const std::string& where);

}  // namespace epoch
