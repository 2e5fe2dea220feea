// ---------------------------------------------------------------------------
// switch_level.cpp  ternary switch-level evaluation of a cell
// ---------------------------------------------------------------------------
#include "discover/switch_level.h"

#include <deque>

#include "base/error.h"

namespace epoch {

namespace {

enum class Conduction { off, on, maybe };

Conduction conduction(const Device& device, Level gate) {
    if (gate == Level::x) return Conduction::maybe;
    bool on = device.channel == Channel::n ? gate == Level::one : gate == Level::zero;
    return on ? Conduction::on : Conduction::off;
}

// nets reached from start through devices that pass; fixed nets end a path
std::vector<char> reach(const Cell& cell, const std::vector<Conduction>& state, const std::vector<char>& fixed, int start,
                        bool definite_only) {
    std::vector<char> seen(cell.nets.size(), 0);
    std::deque<int> queue{start};
    seen[start] = 1;
    while (!queue.empty()) {
        int net = queue.front();
        queue.pop_front();
        if (net != start && fixed[net]) continue;
        for (size_t k = 0; k < cell.devices.size(); ++k) {
            if (state[k] == Conduction::off || (definite_only && state[k] != Conduction::on)) continue;
            const Device& device = cell.devices[k];
            int other = device.drain == net ? device.source : device.source == net ? device.drain : -1;
            if (other >= 0 && !seen[other]) {
                seen[other] = 1;
                queue.push_back(other);
            }
        }
    }
    return seen;
}

}  // namespace

std::vector<Level> evaluate(const Cell& cell, std::uint32_t vector) {
    std::vector<Level> level(cell.nets.size(), Level::x);
    std::vector<char> fixed(cell.nets.size(), 0);
    level[cell.vdd] = Level::one;
    level[cell.vss] = Level::zero;
    fixed[cell.vdd] = fixed[cell.vss] = 1;
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        int net = cell.net_of(cell.inputs[k]);
        level[net] = (vector >> k) & 1u ? Level::one : Level::zero;
        fixed[net] = 1;
    }

    size_t limit = cell.nets.size() + 2;
    for (size_t round = 0; round < limit; ++round) {
        std::vector<Conduction> state;
        for (const Device& device : cell.devices) state.push_back(conduction(device, level[device.gate]));
        std::vector<char> up = reach(cell, state, fixed, cell.vdd, true);
        std::vector<char> up_maybe = reach(cell, state, fixed, cell.vdd, false);
        std::vector<char> down = reach(cell, state, fixed, cell.vss, true);
        std::vector<char> down_maybe = reach(cell, state, fixed, cell.vss, false);

        bool changed = false;
        for (size_t net = 0; net < cell.nets.size(); ++net) {
            if (fixed[net]) continue;
            Level next = Level::x;
            if (up[net] && !down_maybe[net]) next = Level::one;
            else if (down[net] && !up_maybe[net]) next = Level::zero;
            if (next != level[net]) {
                level[net] = next;
                changed = true;
            }
        }
        if (!changed) return level;
    }
    throw Error(cell.name + ": the switch-level evaluation does not settle for input vector " + std::to_string(vector));
}

}  // namespace epoch
