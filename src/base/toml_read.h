// ---------------------------------------------------------------------------
// toml_read.h  required keys of a TOML table, with the place named
// ---------------------------------------------------------------------------
#pragma once

#include <toml++/toml.hpp>

#include <string>
#include <vector>

namespace epoch {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where);
std::vector<std::string> need_strings(const toml::table& table, const std::string& key, const std::string& where);
double need_number(const toml::table& table, const std::string& key, const std::string& where);

}  // namespace epoch
