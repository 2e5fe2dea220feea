// ---------------------------------------------------------------------------
// toml_read.h  required keys of a TOML table, with the place named
// ---------------------------------------------------------------------------
#pragma once

#include <toml++/toml.hpp>

#include <functional>
#include <set>
#include <string>
#include <vector>

namespace epoch {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where);
std::vector<std::string> need_strings(const toml::table& table, const std::string& key, const std::string& where);
double need_number(const toml::table& table, const std::string& key, const std::string& where);

// A case file: text holding only [[name]] tables, each of the given keys at
// most. read is called on each with its place ("WHERE name N"). Garbled
// TOML, another top-level key, no table, an entry that is not a table or an
// unknown key fails.
void read_case_tables(const std::string& text, const std::string& where, const std::string& name, const std::set<std::string>& keys,
                      const std::function<void(const toml::table&, const std::string&)>& read);

}  // namespace epoch
