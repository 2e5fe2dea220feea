// ---------------------------------------------------------------------------
// models.h  .model cards of a model file, and those a deck names
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace epoch {

// name (lower case) -> the card's text, continuation lines joined
std::map<std::string, std::string> read_model_cards(const std::string& text, const std::string& source);

// the cards whose names stand as a word in the deck
std::map<std::string, std::string> cards_named(const std::string& deck, const std::map<std::string, std::string>& cards);

}  // namespace epoch
