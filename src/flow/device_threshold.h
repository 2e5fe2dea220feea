// ---------------------------------------------------------------------------
// device_threshold.h  threshold of a subcircuit PMOS per library section
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "ageing/threshold.h"
#include "flow/flow.h"

namespace epoch {

struct DeviceThresholds {
    DeviceSweep sweep;                       // every field but the section
    std::vector<std::string> sections;
    std::vector<std::string> startup_lines;  // the kit's ngspice start-up settings
    int workers    = 2;
    int max_points = 64;
};

struct SectionThreshold {
    std::string section;
    double current = 0;  // amperes
    double vth     = 0;  // volts
};

// the setting lines of a kit's ngspice start-up file, comments left out
std::vector<std::string> read_startup_lines(const std::string& path);

// one deck a section, all through one pool; writes
// build/ageing/<device>.json
std::vector<SectionThreshold> device_threshold_stage(const DeviceThresholds& settings, const Paths& paths, PoolTotals* totals = nullptr);

}  // namespace epoch
