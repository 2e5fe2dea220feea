// ---------------------------------------------------------------------------
// duty.h  stress duty and threshold shift of each PMOS
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "ageing/nbti.h"
#include "base/config.h"
#include "discover/arcs.h"

namespace epoch {

// the stated probability of each input, in the cell's input order; a pin
// that the set names and the cell does not have is an error
std::vector<double> input_probabilities(const Probabilities& stated, const std::string& cell, const std::vector<std::string>& inputs);

// share of the lifetime spent in the given input vectors, inputs taken as
// independent; bit k of a vector is input k
double stress_duty(const std::vector<std::uint32_t>& gate_low, const std::vector<double>& probabilities);

struct PmosAgeing {
    std::string device;     // M4
    std::string gate_net;
    std::string model;      // pmos_rvt
    double duty = 0;
    double vth0 = 0;        // volts, fresh threshold of the model at 100 C
    double shift = 0;       // volts
};

// every PMOS that discovery found in the prepared netlist, with the
// threshold of its model; a device or threshold that is missing is an error
std::vector<PmosAgeing> pmos_ageing(const Discovery& found, const std::string& netlist, const std::vector<double>& probabilities,
                                    const NbtiModel& model, const std::map<std::string, double>& thresholds);

std::map<std::string, double> shifts_by_device(const std::vector<PmosAgeing>& devices);

}  // namespace epoch
