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

void read_case_tables(const std::string& text, const std::string& where, const std::string& name, const std::set<std::string>& keys,
                      const std::function<void(const toml::table&, const std::string&)>& read) {
    toml::table root;
    try {
        root = toml::parse(text, where);
    } catch (const toml::parse_error& error) {
        throw Error(where + ": " + std::string(error.description()));
    }
    for (auto&& [key, unused] : root)
        if (key.str() != name) throw Error(where + ": unknown table or key " + std::string(key.str()));
    const toml::array* entries = root[name].as_array();
    if (!entries || entries->empty()) throw Error(where + ": no [[" + name + "]]");
    for (size_t index = 0; index < entries->size(); ++index) {
        const toml::table* table = (*entries)[index].as_table();
        std::string at = where + " " + name + " " + std::to_string(index + 1);
        if (!table) throw Error(at + ": not a table");
        for (auto&& [key, unused] : *table)
            if (!keys.count(std::string(key.str()))) throw Error(at + ": unknown key " + std::string(key.str()));
        read(*table, at);
    }
}

}  // namespace epoch
