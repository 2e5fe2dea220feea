// ---------------------------------------------------------------------------
// toml_read.cpp  required keys of a TOML table, with the place named
// ---------------------------------------------------------------------------
#include "base/toml_read.h"

#include "base/error.h"

namespace epoch {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<std::string>();
    if (!value) throw Error(where + ": " + key + " must be a string");
    return *value;
}

std::vector<std::string> need_strings(const toml::table& table, const std::string& key, const std::string& where) {
    const toml::array* array = table[key].as_array();
    if (!array) throw Error(where + ": no " + key + " list");
    std::vector<std::string> out;
    for (const auto& item : *array) {
        auto value = item.value<std::string>();
        if (!value) throw Error(where + ": " + key + " must be a list of strings");
        out.push_back(*value);
    }
    return out;
}

double need_number(const toml::table& table, const std::string& key, const std::string& where) {
    auto value = table[key].value<double>();
    if (!value) throw Error(where + ": " + key + " must be a number");
    return *value;
}

}  // namespace epoch
