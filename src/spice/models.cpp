// ---------------------------------------------------------------------------
// models.cpp  .model cards of a model file, and those a deck names
// ---------------------------------------------------------------------------
#include "spice/models.h"

#include <cctype>
#include <set>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::map<std::string, std::string> read_model_cards(const std::string& text, const std::string& source) {
    std::map<std::string, std::string> cards;
    std::string current;
    std::string name;
    auto close = [&]() {
        if (!name.empty()) {
            if (cards.count(name)) throw Error(source + ": .model " + name + " is given twice");
            cards[name] = current;
        }
        name.clear();
        current.clear();
    };
    for (const std::string& raw : split(text, '\n')) {
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (!name.empty()) current += "\n" + line;
            continue;
        }
        close();
        std::vector<std::string> words = split_words(line);
        if (lower(words[0]) == ".model") {
            if (words.size() < 3) throw Error(source + ": .model without a name and type: " + line);
            name = lower(words[1]);
            current = line;
        }
    }
    close();
    if (cards.empty()) throw Error(source + ": no .model card");
    return cards;
}

std::map<std::string, std::string> cards_named(const std::string& deck, const std::map<std::string, std::string>& cards) {
    std::set<std::string> words;
    std::string word;
    for (char c : deck + "\n") {
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.') {
            word += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        } else {
            if (!word.empty()) words.insert(word);
            word.clear();
        }
    }
    std::map<std::string, std::string> named;
    for (const auto& [name, card] : cards)
        if (words.count(name)) named[name] = card;
    return named;
}

}  // namespace epoch
