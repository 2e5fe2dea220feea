// ---------------------------------------------------------------------------
// text.cpp  string, number and file helpers
// ---------------------------------------------------------------------------
#include "base/text.h"

#include <zlib.h>

#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "base/error.h"

namespace epoch {

std::string lower(std::string_view text) {
    std::string out(text);
    for (char& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

std::string upper(std::string_view text) {
    std::string out(text);
    for (char& c : out) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return out;
}

std::string trim(std::string_view text) {
    size_t begin = 0, end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    return std::string(text.substr(begin, end - begin));
}

std::vector<std::string> split_words(std::string_view text) {
    std::vector<std::string> words;
    size_t at = 0;
    while (at < text.size()) {
        while (at < text.size() && std::isspace(static_cast<unsigned char>(text[at]))) ++at;
        size_t start = at;
        while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at]))) ++at;
        if (at > start) words.emplace_back(text.substr(start, at - start));
    }
    return words;
}

std::vector<std::string> split(std::string_view text, char separator) {
    std::vector<std::string> parts;
    size_t start = 0;
    for (size_t at = 0; at <= text.size(); ++at) {
        if (at == text.size() || text[at] == separator) {
            parts.emplace_back(text.substr(start, at - start));
            start = at + 1;
        }
    }
    return parts;
}

bool starts_with(std::string_view text, std::string_view prefix) {
    return text.size() >= prefix.size() && text.substr(0, prefix.size()) == prefix;
}

bool ends_with(std::string_view text, std::string_view suffix) {
    return text.size() >= suffix.size() && text.substr(text.size() - suffix.size()) == suffix;
}

bool parse_number(std::string_view text, double& value) {
    std::string copy(text);
    if (copy.empty()) return false;
    char* end = nullptr;
    double parsed = std::strtod(copy.c_str(), &end);
    if (end != copy.c_str() + copy.size() || !std::isfinite(parsed)) return false;
    // strtod takes hex, inf and nan; a measurement never prints those
    for (char c : copy) {
        if (!(std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == '-' || c == '+' || c == 'e' || c == 'E'))
            return false;
    }
    value = parsed;
    return true;
}

bool parse_spice_number(std::string_view text, double& value) {
    std::string word = lower(text);
    size_t end = 0;
    while (end < word.size() && (std::isdigit(static_cast<unsigned char>(word[end])) || word[end] == '.' || word[end] == '-' ||
                                 word[end] == '+' ||
                                 ((word[end] == 'e') && end + 1 < word.size() &&
                                  (std::isdigit(static_cast<unsigned char>(word[end + 1])) || word[end + 1] == '-' || word[end + 1] == '+'))))
        ++end;
    double mantissa = 0;
    if (!parse_number(word.substr(0, end), mantissa)) return false;
    std::string suffix = word.substr(end);
    double scale = 1;
    if (suffix.empty()) scale = 1;
    else if (starts_with(suffix, "meg")) scale = 1e6;
    else if (suffix[0] == 'f') scale = 1e-15;
    else if (suffix[0] == 'p') scale = 1e-12;
    else if (suffix[0] == 'n') scale = 1e-9;
    else if (suffix[0] == 'u') scale = 1e-6;
    else if (suffix[0] == 'm') scale = 1e-3;
    else if (suffix[0] == 'k') scale = 1e3;
    else if (suffix[0] == 'g') scale = 1e9;
    else if (suffix[0] == 't') scale = 1e12;
    else return false;
    value = mantissa * scale;
    return true;
}

std::string fixed(double value, int decimals) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    std::string out(buffer);
    if (out == "-0" || (starts_with(out, "-0.") && out.find_first_not_of("-0.") == std::string::npos)) out = out.substr(1);
    return out;
}

std::string ps(double seconds) { return fixed(seconds * 1e12, 2); }

std::string signed_percent(double share) { return (share >= 0 ? "+" : "") + fixed(100 * share, 2) + "%"; }

std::string general(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string padded(const std::string& text, size_t width) { return text + std::string(width > text.size() ? width - text.size() : 0, ' '); }

std::string read_file(const std::string& path) {
    std::ifstream stream(path, std::ios::binary);
    if (!stream) throw Error("cannot open " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string read_gzip(const std::string& path) {
    gzFile file = gzopen(path.c_str(), "rb");
    if (!file) throw Error("cannot open " + path);
    std::string text;
    char buffer[1 << 16];
    int count;
    while ((count = gzread(file, buffer, sizeof buffer)) > 0) text.append(buffer, static_cast<size_t>(count));
    int status = 0;
    gzerror(file, &status);
    gzclose(file);
    if (count < 0 || status != Z_OK) throw Error("cannot read the compressed file " + path);
    return text;
}

void write_file_atomic(const std::string& path, const std::string& text) {
    std::filesystem::path target(path);
    if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
    // unique across processes and across the pool's threads
    static std::atomic<unsigned long> serial{0};
    std::string temporary = path + ".tmp." + std::to_string(::getpid()) + "." + std::to_string(++serial);
    {
        std::ofstream stream(temporary, std::ios::binary | std::ios::trunc);
        if (!stream) throw Error("cannot write " + temporary);
        stream << text;
        if (!stream.flush()) throw Error("cannot write " + temporary);
    }
    std::filesystem::rename(temporary, target);
}

std::string expand_environment(std::string_view text) {
    std::string out;
    for (size_t at = 0; at < text.size(); ++at) {
        if (text[at] != '$') {
            out += text[at];
            continue;
        }
        size_t start = at + 1;
        bool braced = start < text.size() && text[start] == '{';
        if (braced) ++start;
        size_t end = start;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_')) ++end;
        std::string name(text.substr(start, end - start));
        if (name.empty()) throw Error("a lone $ in " + std::string(text));
        if (braced) {
            if (end >= text.size() || text[end] != '}') throw Error("unclosed ${ in " + std::string(text));
            ++end;
        }
        const char* value = std::getenv(name.c_str());
        if (!value || !*value) throw Error("the environment has no " + name + ", which " + std::string(text) + " needs");
        out += value;
        at = end - 1;
    }
    return out;
}

std::string tcl_word(const std::string& text) {
    for (char c : text)
        if (c == '{' || c == '}' || c == '\\' || c == '\n') throw Error("'" + text + "' cannot be passed to Tcl as one word");
    return "{" + text + "}";
}

bool is_edge(const std::string& word) { return word == "rise" || word == "fall"; }

}  // namespace epoch
