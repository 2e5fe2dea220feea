// ---------------------------------------------------------------------------
// deck.h  SPICE deck templates with named placeholders
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace epoch {

// {{name}} placeholders; one that has no value, or a value that no
// placeholder takes, is an error
std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values, const std::string& source);

// a template from the decks folder, which must start with a title line
std::string load_template(const std::string& decks_folder, const std::string& name);

}  // namespace epoch
