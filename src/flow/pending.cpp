// ---------------------------------------------------------------------------
// pending.cpp  the open-items list and its accuracy-gate rule
// ---------------------------------------------------------------------------
#include "flow/pending.h"

#include <set>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::vector<PendingRow> read_pending(const std::string& text, const std::string& source) {
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    int number = 0;
    for (const std::string& raw : split(text, '\n')) {
        ++number;
        std::string line = trim(raw);
        if (line.empty() || line[0] == '#') continue;
        std::vector<std::string> words = split_words(line);
        PendingRow row;
        row.key = words[0];
        row.line = number;
        std::string where = source + ":" + std::to_string(number);
        size_t first = row.key.find(':');
        size_t second = first == std::string::npos ? std::string::npos : row.key.find(':', first + 1);
        row.name = row.key.substr(0, first);
        row.check = first == std::string::npos ? "" : row.key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1);
        row.item = second == std::string::npos ? "" : row.key.substr(second + 1);
        if (row.name.empty() || row.check.empty() || (second != std::string::npos && row.item.empty()))
            throw Error(where + ": the key " + row.key + " is not NAME:CHECK or NAME:CHECK:ITEM");
        if (words.size() < 4) throw Error(where + ": " + row.key + " needs its reason, in three words or more");
        row.reason = trim(line.substr(row.key.size()));
        if (!keys.insert(row.key).second) throw Error(where + ": " + row.key + " stands twice");
        rows.push_back(row);
    }
    return rows;
}

bool is_accuracy_gate(const PendingRow& row) {
    // chain: the timed chain of architecture 10.3, built and gated since its
    // rows epoch-arcs:chain:ci and epoch-arcs:chain:release went
    static const std::set<std::string> gates = {"reference", "arcs", "kit-median", "unseen-points", "timed-path", "chain"};
    return gates.count(row.check) > 0;
}

}  // namespace epoch
