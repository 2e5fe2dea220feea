// ---------------------------------------------------------------------------
// text.h  string, number and file helpers
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <string_view>
#include <vector>

namespace epoch {

std::string lower(std::string_view text);
std::string upper(std::string_view text);
std::string trim(std::string_view text);
std::vector<std::string> split_words(std::string_view text);
std::vector<std::string> split(std::string_view text, char separator);
bool starts_with(std::string_view text, std::string_view prefix);

// text in braces as one Tcl word; a brace, backslash or newline is refused
std::string tcl_word(const std::string& text);

// rise or fall, the only edges a timing arc has
bool is_edge(const std::string& word);
bool ends_with(std::string_view text, std::string_view suffix);

// SPICE number with an optional scale suffix (f p n u m k meg g t)
bool parse_spice_number(std::string_view text, double& value);

// strict decimal or exponent number, the whole text
bool parse_number(std::string_view text, double& value);

// fixed formats, so equal inputs give equal bytes
std::string fixed(double value, int decimals);
// seconds in picoseconds, two decimals
std::string ps(double seconds);
// a share as a signed percentage to two decimals, +4.56% or -4.56%
std::string signed_percent(double share);
std::string general(double value, int digits);

// text, then spaces up to width
std::string padded(const std::string& text, size_t width);

std::string read_file(const std::string& path);
std::string read_gzip(const std::string& path);
void write_file_atomic(const std::string& path, const std::string& text);

// $NAME and ${NAME} from the environment; an unset name is an error
std::string expand_environment(std::string_view text);

}  // namespace epoch
