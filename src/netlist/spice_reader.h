// ---------------------------------------------------------------------------
// spice_reader.h  kit SPICE subcircuits, read on demand
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace epoch {

struct Element {
    char kind = 0;                   // m r c x, lower case
    std::string name;                // as written
    std::vector<std::string> nodes;  // lower case
    std::string model;               // device model or subcircuit, lower case
    std::string value;               // r and c
    std::vector<std::pair<std::string, std::string>> params;  // key lower case
    int line = 0;
};

struct Subckt {
    std::string name;                // as written
    std::vector<std::string> ports;  // as written
    std::vector<Element> elements;
    int line = 0;
};

class SpiceLibrary {
public:
    static SpiceLibrary read(const std::string& path);
    static SpiceLibrary parse(const std::string& text, const std::string& source);

    bool has(const std::string& name) const;
    const Subckt& subckt(const std::string& name) const;

    // the ports alone, read from the .subckt line
    std::vector<std::string> ports(const std::string& name) const;

    // the subcircuit and every one under it, in the order first met; an
    // instance of a device subcircuit is a leaf
    using DeviceTest = std::function<bool(const std::string& model)>;
    std::vector<std::string> closure(const std::string& name, const DeviceTest& is_device = {}) const;

    const std::string& source() const { return source_; }
    std::string where(int line) const;

private:
    struct Block {
        std::string name;
        std::vector<std::pair<int, std::string>> lines;  // logical lines with the first physical line number
    };
    std::string source_;
    std::map<std::string, Block> blocks_;
    mutable std::map<std::string, Subckt> parsed_;

    Subckt parse_block(const Block& block) const;
};

}  // namespace epoch
