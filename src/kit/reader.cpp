// ---------------------------------------------------------------------------
// reader.cpp  Liberty syntax reader: groups and attributes
// ---------------------------------------------------------------------------
#include "kit/reader.h"

#include <cctype>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

const std::string* LibertyGroup::attribute(const std::string& name) const {
    for (const auto& [key, value] : simple)
        if (key == name) return &value;
    return nullptr;
}

const std::vector<std::string>* LibertyGroup::complex_attribute(const std::string& name) const {
    for (const auto& [key, value] : complex)
        if (key == name) return &value;
    return nullptr;
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& wanted) const {
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& group : groups)
        if (group.kind == wanted) found.push_back(&group);
    return found;
}

const LibertyGroup* LibertyGroup::child(const std::string& wanted, const std::string& name) const {
    for (const LibertyGroup& group : groups)
        if (group.kind == wanted && group.name() == name) return &group;
    return nullptr;
}

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::string& source, const GroupFilter& keep) : text_(text), source_(source), keep_(keep) {}

    LibertyGroup top() {
        skip_space();
        LibertyGroup root;
        std::string kind = word();
        if (kind.empty()) fail("expected a group");
        skip_space();
        if (peek() != '(') fail("expected ( after " + kind);
        root.line = line_;
        root.kind = kind;
        root.args = arguments();
        skip_space();
        if (peek() != '{') fail("expected { after " + kind);
        ++at_;
        body(root);
        skip_space();
        if (at_ < text_.size()) fail("text after the closing brace of " + kind);
        return root;
    }

private:
    const std::string& text_;
    const std::string& source_;
    const GroupFilter& keep_;
    size_t at_ = 0;
    int line_ = 1;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error(source_ + ":" + std::to_string(line_) + ": Liberty syntax: " + what);
    }

    char peek() const { return at_ < text_.size() ? text_[at_] : '\0'; }

    void advance() {
        if (text_[at_] == '\n') ++line_;
        ++at_;
    }

    void skip_space() {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                advance();
                continue;
            }
            if (std::isspace(static_cast<unsigned char>(c))) {
                advance();
                continue;
            }
            if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail("unclosed comment");
                while (at_ < end + 2) advance();
                continue;
            }
            break;
        }
    }

    std::string word() {
        size_t start = at_;
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (std::isspace(static_cast<unsigned char>(c)) || c == ':' || c == '(' || c == ')' || c == ';' || c == '{' || c == '}' ||
                c == ',' || c == '"')
                break;
            advance();
        }
        return text_.substr(start, at_ - start);
    }

    std::string quoted() {
        int opened = line_;
        advance();  // opening quote
        std::string out;
        while (at_ < text_.size() && text_[at_] != '"') {
            if (text_[at_] == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                advance();
                advance();
                continue;
            }
            out += text_[at_];
            advance();
        }
        if (at_ >= text_.size()) {
            line_ = opened;
            fail("unclosed string");
        }
        advance();
        return out;
    }

    std::vector<std::string> arguments() {
        advance();  // (
        std::vector<std::string> args;
        std::string current;
        bool any = false;
        while (true) {
            skip_space();
            char c = peek();
            if (c == '\0') fail("unclosed (");
            if (c == ')') {
                advance();
                if (any || !trim(current).empty()) args.push_back(trim(current));
                return args;
            }
            if (c == ',') {
                advance();
                args.push_back(trim(current));
                current.clear();
                any = true;
                continue;
            }
            if (c == '"') {
                current += quoted();
                any = true;
                continue;
            }
            std::string piece = word();
            if (piece.empty()) fail(std::string("unexpected ") + c + " in an argument list");
            if (!current.empty()) current += ' ';
            current += piece;
            any = true;
        }
    }

    std::string value() {
        // up to ; or the end of the line, quotes kept whole
        std::string out;
        while (true) {
            char c = peek();
            if (c == '\0') fail("unterminated attribute");
            if (c == ';') {
                advance();
                break;
            }
            if (c == '\n' || c == '}') break;
            if (c == '"') {
                out += quoted();
                continue;
            }
            if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                skip_space();
                out += ' ';
                continue;
            }
            out += c;
            advance();
        }
        return trim(out);
    }

    void skip_group(int opened) {
        int depth = 1;
        while (depth > 0) {
            char c = peek();
            if (c == '\0') {
                line_ = opened;
                fail("unclosed group");
            }
            if (c == '"') {
                quoted();
                continue;
            }
            if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                skip_space();
                continue;
            }
            if (c == '{') ++depth;
            if (c == '}') --depth;
            advance();
        }
    }

    void body(LibertyGroup& group) {
        while (true) {
            skip_space();
            char c = peek();
            if (c == '\0') {
                line_ = group.line;
                fail("unclosed group " + group.kind);
            }
            if (c == '}') {
                advance();
                return;
            }
            if (c == ';') {
                advance();
                continue;
            }
            int line = line_;
            std::string name = word();
            if (name.empty()) fail(std::string("unexpected ") + c);
            skip_space();
            if (peek() == ':') {
                advance();
                skip_space();
                group.simple.emplace_back(name, value());
                continue;
            }
            if (peek() != '(') fail("expected : or ( after " + name);
            std::vector<std::string> args = arguments();
            skip_space();
            if (peek() == '{') {
                advance();
                if (keep_ && !keep_(name, args)) {
                    skip_group(line);
                    continue;
                }
                LibertyGroup inner;
                inner.kind = name;
                inner.args = args;
                inner.line = line;
                body(inner);
                group.groups.push_back(std::move(inner));
                continue;
            }
            if (peek() == ';') advance();
            group.complex.emplace_back(name, args);
        }
    }
};

}  // namespace

LibertyGroup parse_liberty(const std::string& text, const std::string& source, const GroupFilter& keep) {
    Parser parser(text, source, keep);
    return parser.top();
}

std::vector<double> liberty_numbers(const std::string& list, const std::string& where) {
    std::vector<double> numbers;
    for (const std::string& piece : split(list, ',')) {
        std::string word = trim(piece);
        double value = 0;
        if (!parse_number(word, value)) throw Error(where + ": '" + word + "' is not a number");
        numbers.push_back(value);
    }
    return numbers;
}

}  // namespace epoch
