// ---------------------------------------------------------------------------
// expression.cpp  Liberty Boolean expressions as truth tables
// ---------------------------------------------------------------------------
#include "kit/expression.h"

#include <cctype>

#include "base/error.h"

namespace epoch {

namespace {

using Table = std::vector<bool>;

bool name_character(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']'; }

// Precedence follows the Liberty Reference Manual (function attribute):
// inversion first, then XOR, then AND, then OR, each left to right. Two
// operands side by side with no operator between them are ANDed.
class Parser {
public:
    Parser(const std::string& text, const std::vector<std::string>& pins, const std::string& where)
        : text_(text), pins_(pins), where_(where), rows_(std::size_t{1} << pins.size()) {}

    Table whole() {
        skip_space();
        if (at_ >= text_.size()) fail("empty expression");
        Table table = any_of();
        skip_space();
        if (at_ < text_.size()) fail(std::string("unexpected ") + text_[at_]);
        return table;
    }

private:
    const std::string& text_;
    const std::vector<std::string>& pins_;
    const std::string& where_;
    std::size_t rows_;
    std::size_t at_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error(where_ + ": " + what + " at character " + std::to_string(at_ + 1) + " of \"" + text_ + "\"");
    }

    void skip_space() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    char peek() {
        skip_space();
        return at_ < text_.size() ? text_[at_] : '\0';
    }

    bool starts_operand() {
        char c = peek();
        return c == '!' || c == '(' || name_character(c);
    }

    // OR: + |
    Table any_of() {
        Table table = all_of();
        while (peek() == '+' || peek() == '|') {
            ++at_;
            Table right = all_of();
            for (std::size_t row = 0; row < rows_; ++row) table[row] = table[row] || right[row];
        }
        return table;
    }

    // AND: * & or two operands side by side
    Table all_of() {
        Table table = exclusive();
        while (true) {
            if (peek() == '*' || peek() == '&') ++at_;
            else if (!starts_operand()) break;
            Table right = exclusive();
            for (std::size_t row = 0; row < rows_; ++row) table[row] = table[row] && right[row];
        }
        return table;
    }

    // XOR: ^
    Table exclusive() {
        Table table = inverted();
        while (peek() == '^') {
            ++at_;
            Table right = inverted();
            for (std::size_t row = 0; row < rows_; ++row) table[row] = table[row] != right[row];
        }
        return table;
    }

    // !x and x'
    Table inverted() {
        if (peek() == '!') {
            ++at_;
            Table table = inverted();
            table.flip();
            return table;
        }
        Table table = operand();
        while (peek() == '\'') {
            ++at_;
            table.flip();
        }
        return table;
    }

    Table operand() {
        char c = peek();
        if (c == '\0') fail("missing operand");
        if (c == '(') {
            ++at_;
            Table table = any_of();
            if (peek() != ')') fail("missing )");
            ++at_;
            return table;
        }
        if (!name_character(c)) fail(std::string("unexpected ") + c);
        std::size_t start = at_;
        while (at_ < text_.size() && name_character(text_[at_])) ++at_;
        std::string name = text_.substr(start, at_ - start);
        if (name == "0" || name == "1") return Table(rows_, name == "1");
        for (std::size_t k = 0; k < pins_.size(); ++k) {
            if (pins_[k] != name) continue;
            Table table(rows_);
            for (std::size_t row = 0; row < rows_; ++row) table[row] = row >> k & 1u;
            return table;
        }
        at_ = start;
        fail("unknown pin " + name);
    }
};

}  // namespace

std::vector<bool> expression_table(const std::string& text, const std::vector<std::string>& pins, const std::string& where) {
    if (pins.size() > 16) throw Error(where + ": too many pins for a truth table");
    return Parser(text, pins, where).whole();
}

std::int64_t first_difference(const std::vector<bool>& one, const std::vector<bool>& other) {
    if (one.size() != other.size()) return 0;
    for (std::size_t row = 0; row < one.size(); ++row)
        if (one[row] != other[row]) return static_cast<std::int64_t>(row);
    return -1;
}

}  // namespace epoch
