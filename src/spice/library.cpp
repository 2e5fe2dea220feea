// ---------------------------------------------------------------------------
// library.cpp  model files that a library section reads
// ---------------------------------------------------------------------------
#include "spice/library.h"

#include <cctype>
#include <filesystem>
#include <set>
#include <utility>

#include "base/error.h"
#include "base/sha256.h"
#include "base/text.h"

namespace epoch {

namespace {

namespace fs = std::filesystem;

constexpr int deepest_include = 16;

struct Directive {
    std::string keyword;  // lower case, empty for a line that is not one
    std::vector<std::string> arguments;
};

// quoted arguments keep their spaces and lose their quotes
Directive directive(const std::string& raw) {
    Directive out;
    std::string line = trim(raw);
    if (line.empty() || line[0] != '.') return out;
    size_t at = 0;
    while (at < line.size() && !std::isspace(static_cast<unsigned char>(line[at]))) ++at;
    out.keyword = lower(line.substr(0, at));
    while (at < line.size()) {
        while (at < line.size() && std::isspace(static_cast<unsigned char>(line[at]))) ++at;
        if (at == line.size()) break;
        char quote = line[at];
        if (quote == '"' || quote == '\'') {
            size_t close = line.find(quote, at + 1);
            if (close == std::string::npos) throw Error("unclosed quote in '" + line + "'");
            out.arguments.push_back(line.substr(at + 1, close - at - 1));
            at = close + 1;
        } else {
            size_t end = at;
            while (end < line.size() && !std::isspace(static_cast<unsigned char>(line[end]))) ++end;
            out.arguments.push_back(line.substr(at, end - at));
            at = end;
        }
    }
    return out;
}

bool is_include(const Directive& line) { return line.keyword == ".include" || line.keyword == ".inc"; }

class SectionReader {
public:
    explicit SectionReader(const fs::path& library) : folder_(library.parent_path()) {}

    std::vector<ModelFile> files;

    void read(const fs::path& path, const std::string& section, int depth, const std::string& from) {
        fs::path file = fs::absolute(path).lexically_normal();
        std::string where = file.string() + (section.empty() ? "" : " section " + section);
        if (depth > deepest_include) throw Error(from + ": includes nest deeper than " + std::to_string(deepest_include) + " at " + where);
        if (!seen_.insert({file.string(), lower(section)}).second) return;

        std::error_code error;
        if (!fs::is_regular_file(file, error)) throw Error(from + ": no model file " + file.string());
        std::string text = read_file(file.string());
        std::vector<std::string> lines = split(text, '\n');

        ModelFile entry;
        entry.name = file.lexically_relative(folder_).string();
        entry.section = lower(section);
        size_t slot = files.size();
        files.push_back(entry);

        std::string part;
        bool inside = false, own = false, found = false;
        size_t number = 0;
        for (const std::string& raw : lines) {
            ++number;
            std::string at = file.string() + ":" + std::to_string(number);
            Directive line;
            try {
                line = directive(raw);
            } catch (const Error& garbled) {
                throw Error(at + ": " + garbled.what());
            }

            // section bounds
            if (line.keyword == ".lib" && line.arguments.size() == 1) {
                if (inside) throw Error(at + ": section " + line.arguments[0] + " opens inside another");
                inside = true;
                if (!section.empty() && lower(line.arguments[0]) == lower(section)) {
                    if (found) throw Error(at + ": section " + section + " is given twice");
                    found = own = true;
                    part += raw + "\n";
                }
                continue;
            }
            if (line.keyword == ".endl") {
                if (!inside) throw Error(at + ": .endl outside a section");
                if (own) part += raw + "\n";
                inside = own = false;
                continue;
            }

            // A whole file is read outside its sections, and a library file
            // only inside the section asked for.
            if (section.empty() ? inside : !own) continue;
            if (own) part += raw + "\n";

            if (is_include(line)) {
                if (line.arguments.size() != 1) throw Error(at + ": " + line.keyword + " takes one file");
                read(file.parent_path() / line.arguments[0], "", depth + 1, at);
            } else if (line.keyword == ".lib") {
                if (line.arguments.size() != 2) throw Error(at + ": .lib takes a file and a section");
                read(file.parent_path() / line.arguments[0], line.arguments[1], depth + 1, at);
            }
        }
        if (inside) throw Error(file.string() + ": a section is left open at the end of the file");
        if (!section.empty() && !found) throw Error(from + ": " + file.string() + " has no section " + section);

        files[slot].digest = sha256_hex(section.empty() ? text : part);
    }

private:
    fs::path folder_;
    std::set<std::pair<std::string, std::string>> seen_;
};

}  // namespace

std::vector<ModelFile> section_files(const std::string& library, const std::string& section) {
    if (trim(section).empty() || split_words(section).size() != 1) throw Error(library + ": the section must be one word, not '" + section + "'");
    fs::path path = fs::absolute(library).lexically_normal();
    SectionReader reader(path);
    reader.read(path, section, 0, "model library");
    return reader.files;
}

std::string section_load_line(const std::string& library, const std::string& section) {
    if (library.find('"') != std::string::npos) throw Error(library + ": a model path may not hold a quote");
    // decks run in the worker folders, where a relative path means something else
    if (!fs::path(library).is_absolute()) throw Error(library + ": a deck loads its library by an absolute path");
    if (split_words(section).size() != 1) throw Error(library + ": the section must be one word, not '" + section + "'");
    return ".lib \"" + library + "\" " + section;
}

}  // namespace epoch
