// ---------------------------------------------------------------------------
// deck.cpp  SPICE deck templates with named placeholders
// ---------------------------------------------------------------------------
#include "spice/deck.h"

#include <set>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::string fill_template(const std::string& text, const std::map<std::string, std::string>& values, const std::string& source) {
    std::string out;
    std::set<std::string> used;
    size_t at = 0;
    while (true) {
        size_t open = text.find("{{", at);
        if (open == std::string::npos) {
            out += text.substr(at);
            break;
        }
        size_t close = text.find("}}", open + 2);
        if (close == std::string::npos) throw Error(source + ": unclosed {{ placeholder");
        std::string name = text.substr(open + 2, close - open - 2);
        auto found = values.find(name);
        if (found == values.end()) throw Error(source + ": no value for {{" + name + "}}");
        out += text.substr(at, open - at);
        out += found->second;
        used.insert(name);
        at = close + 2;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name)) throw Error(source + ": no placeholder takes " + name);
    return out;
}

std::string load_template(const std::string& decks_folder, const std::string& name) {
    std::string path = decks_folder + "/" + name;
    std::string text = read_file(path);
    if (!starts_with(text, "* ")) throw Error(path + ": a deck template starts with its title line");
    return text;
}

}  // namespace epoch
