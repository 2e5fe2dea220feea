// ---------------------------------------------------------------------------
// spice_reader.cpp  kit SPICE subcircuits, read on demand
// ---------------------------------------------------------------------------
#include "netlist/spice_reader.h"

#include <functional>
#include <set>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

// ngspice reads " $" as the start of an inline comment; the kit puts
// layout coordinates and layers there
std::string drop_annotations(const std::string& line) {
    for (size_t at = 0; at < line.size(); ++at) {
        if (line[at] == '$' && (at == 0 || line[at - 1] == ' ' || line[at - 1] == '\t')) return trim(line.substr(0, at));
    }
    return trim(line);
}

bool is_assignment(const std::string& word) {
    size_t equals = word.find('=');
    return equals != std::string::npos && equals > 0 && equals + 1 < word.size();
}

}  // namespace

SpiceLibrary SpiceLibrary::read(const std::string& path) { return parse(read_file(path), path); }

SpiceLibrary SpiceLibrary::parse(const std::string& text, const std::string& source) {
    SpiceLibrary library;
    library.source_ = source;

    // logical lines
    std::vector<std::pair<int, std::string>> lines;
    int number = 0;
    for (const std::string& raw : split(text, '\n')) {
        ++number;
        std::string line = raw;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string stripped = trim(line);
        if (stripped.empty() || stripped[0] == '*') continue;
        // an annotation ends with its physical line, as in ngspice
        stripped = drop_annotations(stripped);
        if (stripped.empty()) continue;
        if (stripped[0] == '+') {
            if (lines.empty()) throw Error(source + ":" + std::to_string(number) + ": continuation line with nothing to continue");
            lines.back().second += " " + stripped.substr(1);
            continue;
        }
        lines.emplace_back(number, stripped);
    }

    // subcircuit blocks
    Block* open = nullptr;
    for (auto& [line_number, line] : lines) {
        std::vector<std::string> words = split_words(line);
        if (words.empty()) continue;
        std::string first = lower(words[0]);
        if (first == ".subckt") {
            if (open) throw Error(source + ":" + std::to_string(line_number) + ": .subckt inside .subckt " + open->name);
            if (words.size() < 2) throw Error(source + ":" + std::to_string(line_number) + ": .subckt without a name");
            std::string key = lower(words[1]);
            Block& block = library.blocks_[key];
            block = Block{words[1], {}};
            block.lines.emplace_back(line_number, line);
            open = &block;
        } else if (first == ".ends") {
            if (!open) throw Error(source + ":" + std::to_string(line_number) + ": .ends without .subckt");
            open = nullptr;
        } else if (open) {
            open->lines.emplace_back(line_number, line);
        }
    }
    if (open) throw Error(source + ": .subckt " + open->name + " has no .ends");
    return library;
}

bool SpiceLibrary::has(const std::string& name) const { return blocks_.count(lower(name)) > 0; }

std::string SpiceLibrary::where(int line) const { return source_ + ":" + std::to_string(line); }

const Subckt& SpiceLibrary::subckt(const std::string& name) const {
    std::string key = lower(name);
    auto found = parsed_.find(key);
    if (found != parsed_.end()) return found->second;
    auto block = blocks_.find(key);
    if (block == blocks_.end()) throw Error(source_ + ": no .subckt " + name);
    return parsed_.emplace(key, parse_block(block->second)).first->second;
}

std::vector<std::string> SpiceLibrary::ports(const std::string& name) const {
    auto block = blocks_.find(lower(name));
    if (block == blocks_.end()) throw Error(source_ + ": no .subckt " + name);
    std::vector<std::string> header = split_words(block->second.lines.front().second);
    std::vector<std::string> found;
    for (size_t k = 2; k < header.size() && !is_assignment(header[k]); ++k) found.push_back(header[k]);
    return found;
}

Subckt SpiceLibrary::parse_block(const Block& block) const {
    Subckt subckt;
    subckt.name = block.name;
    subckt.line = block.lines.front().first;
    std::vector<std::string> header = split_words(block.lines.front().second);
    for (size_t k = 2; k < header.size(); ++k) {
        if (is_assignment(header[k])) break;
        subckt.ports.push_back(header[k]);
    }

    auto garbled = [&](int line, const std::string& what, const std::string& text) {
        return Error(where(line) + ": " + block.name + ": " + what + ": " + text);
    };

    for (size_t k = 1; k < block.lines.size(); ++k) {
        const auto& [line, text] = block.lines[k];
        std::vector<std::string> words = split_words(text);
        Element element;
        element.name = words[0];
        element.kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        element.line = line;
        if (words[0][0] == '.') throw garbled(line, "control line inside a subcircuit", text);

        std::vector<std::string> positional;
        for (size_t w = 1; w < words.size(); ++w) {
            if (is_assignment(words[w])) {
                size_t equals = words[w].find('=');
                element.params.emplace_back(lower(words[w].substr(0, equals)), words[w].substr(equals + 1));
            } else {
                if (!element.params.empty()) throw garbled(line, "a node or value after a parameter", text);
                if (words[w].find('=') != std::string::npos) throw garbled(line, "parameter without a name or value", text);
                positional.push_back(words[w]);
            }
        }

        switch (element.kind) {
        case 'm':
            if (positional.size() != 5) throw garbled(line, "a transistor needs four nodes and a model", text);
            for (int n = 0; n < 4; ++n) element.nodes.push_back(lower(positional[n]));
            element.model = lower(positional[4]);
            break;
        case 'r':
        case 'c': {
            if (positional.size() != 3) throw garbled(line, "a resistor or capacitor needs two nodes and a value", text);
            double value = 0;
            if (!parse_spice_number(positional[2], value)) throw garbled(line, "value is not a number", text);
            element.nodes = {lower(positional[0]), lower(positional[1])};
            element.value = positional[2];
            break;
        }
        case 'x':
            if (positional.size() < 2) throw garbled(line, "an instance needs nodes and a subcircuit", text);
            for (size_t n = 0; n + 1 < positional.size(); ++n) element.nodes.push_back(lower(positional[n]));
            element.model = lower(positional.back());
            break;
        default:
            throw garbled(line, "unknown element", text);
        }
        subckt.elements.push_back(std::move(element));
    }
    return subckt;
}

std::vector<std::string> SpiceLibrary::closure(const std::string& name, const DeviceTest& is_device) const {
    std::vector<std::string> order;
    std::set<std::string> seen;
    std::function<void(const std::string&, const std::string&, int)> visit = [&](const std::string& wanted, const std::string& user,
                                                                                 int line) {
        std::string key = lower(wanted);
        if (seen.count(key)) return;
        if (!has(key)) {
            if (user.empty()) throw Error(source_ + ": no .subckt " + wanted);
            throw Error(where(line) + ": " + user + ": instance of a missing subcircuit " + wanted +
                        (is_device ? ", which is no device of the kit either" : ""));
        }
        seen.insert(key);
        const Subckt& part = subckt(key);
        order.push_back(key);
        for (const Element& element : part.elements) {
            if (element.kind == 'x' && !(is_device && is_device(element.model))) visit(element.model, part.name, element.line);
        }
    };
    visit(name, "", 0);
    return order;
}

}  // namespace epoch
