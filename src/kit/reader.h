// ---------------------------------------------------------------------------
// reader.h  Liberty syntax reader: groups and attributes
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace epoch {

struct LibertyGroup {
    std::string kind;                  // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> args;
    std::vector<std::pair<std::string, std::string>> simple;                // name : value ;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // name (a, b) ;
    std::vector<LibertyGroup> groups;
    int line = 0;

    const std::string* attribute(const std::string& name) const;
    const std::vector<std::string>* complex_attribute(const std::string& name) const;
    std::vector<const LibertyGroup*> children(const std::string& kind) const;
    const LibertyGroup* child(const std::string& kind, const std::string& name) const;
    std::string name() const { return args.empty() ? std::string() : args.front(); }
};

// keep(kind, args) may skip groups whole; the default keeps everything
using GroupFilter = std::function<bool(const std::string& kind, const std::vector<std::string>& args)>;

LibertyGroup parse_liberty(const std::string& text, const std::string& source, const GroupFilter& keep = nullptr);

// "5, 10, 20" -> numbers; a word that is no number is an error
std::vector<double> liberty_numbers(const std::string& list, const std::string& where);

}  // namespace epoch
