// ---------------------------------------------------------------------------
// duty.cpp  stress duty and threshold shift of each PMOS
// ---------------------------------------------------------------------------
#include "ageing/duty.h"

#include <algorithm>
#include <set>

#include "ageing/aged_netlist.h"
#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::vector<double> input_probabilities(const Probabilities& stated, const std::string& cell, const std::vector<std::string>& inputs) {
    std::string base = Config::base_name(cell);
    auto named = stated.cells.find(base);
    if (named != stated.cells.end()) {
        for (const auto& [pin, value] : named->second)
            if (std::find(inputs.begin(), inputs.end(), pin) == inputs.end())
                throw Error(stated.source + ": " + base + " has no input pin " + pin);
    }
    std::vector<double> out;
    for (const std::string& pin : inputs) out.push_back(stated.of(base, pin));
    return out;
}

double stress_duty(const std::vector<std::uint32_t>& gate_low, const std::vector<double>& probabilities) {
    if (probabilities.size() > 16) throw Error("stress duty: more than 16 inputs");
    std::uint32_t vectors = std::uint32_t{1} << probabilities.size();
    for (double p : probabilities)
        if (!(p >= 0 && p <= 1)) throw Error("stress duty: a probability of " + general(p, 6) + " is outside 0 to 1");

    std::set<std::uint32_t> seen;
    double duty = 0;
    for (std::uint32_t v : gate_low) {
        if (v >= vectors) throw Error("stress duty: input vector " + std::to_string(v) + " past the cell's inputs");
        if (!seen.insert(v).second) throw Error("stress duty: input vector " + std::to_string(v) + " given twice");
        double share = 1;
        for (size_t k = 0; k < probabilities.size(); ++k) share *= (v >> k & 1u) ? probabilities[k] : 1 - probabilities[k];
        duty += share;
    }
    return std::min(duty, 1.0);
}

std::vector<PmosAgeing> pmos_ageing(const Discovery& found, const std::string& netlist, const std::vector<double>& probabilities,
                                    const NbtiModel& model, const std::map<std::string, double>& thresholds) {
    if (probabilities.size() != found.inputs.size()) throw Error(found.cell + ": one probability per input is needed");
    std::map<std::string, std::string> models;
    for (const DeviceLine& device : top_devices(netlist, found.cell)) models[device.name] = device.model;

    std::vector<PmosAgeing> out;
    for (const PmosStress& stress : found.pmos) {
        PmosAgeing item;
        item.device = stress.device;
        item.gate_net = stress.gate_net;
        auto named = models.find(stress.device);
        if (named == models.end()) throw Error(found.cell + ": PMOS " + stress.device + " is not in the prepared netlist");
        item.model = named->second;
        auto vth = thresholds.find(item.model);
        if (vth == thresholds.end()) throw Error(found.cell + ": no threshold of " + item.model + " for PMOS " + stress.device);
        item.vth0 = vth->second;
        item.duty = stress_duty(stress.gate_low, probabilities);
        item.shift = model.shift(item.duty) * item.vth0;
        out.push_back(item);
    }
    return out;
}

std::map<std::string, double> shifts_by_device(const std::vector<PmosAgeing>& devices) {
    std::map<std::string, double> out;
    for (const PmosAgeing& device : devices) out[device.device] = device.shift;
    return out;
}

}  // namespace epoch
