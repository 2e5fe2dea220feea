// ---------------------------------------------------------------------------
// device_threshold.cpp  threshold of a subcircuit PMOS per library section
// ---------------------------------------------------------------------------
#include "flow/device_threshold.h"

#include <nlohmann/json.hpp>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

std::vector<std::string> read_startup_lines(const std::string& path) {
    std::vector<std::string> lines;
    for (const std::string& raw : split(read_file(path), '\n')) {
        std::string line = trim(raw);
        if (line.empty() || line[0] == '*') continue;
        lines.push_back(line);
    }
    if (lines.empty()) throw Error(path + ": no setting in the start-up file");
    return lines;
}

std::vector<SectionThreshold> device_threshold_stage(const DeviceThresholds& settings, const Paths& paths, PoolTotals* totals) {
    if (settings.sections.empty()) throw Error(settings.sweep.device + ": no library section to sweep");
    if (totals) *totals = PoolTotals{};

    // decks
    std::vector<DeviceSweep> sweeps;
    std::vector<Job> jobs;
    for (const std::string& section : settings.sections) {
        DeviceSweep sweep = settings.sweep;
        sweep.section = section;
        sweeps.push_back(sweep);
        jobs.push_back(device_threshold_job(paths.decks, sweep));
    }

    // one pool reads every section
    PoolSettings pool_settings;
    pool_settings.runs_folder = paths.build + "/runs";
    pool_settings.cache_folder = paths.build + "/cache";
    pool_settings.workers = settings.workers;
    pool_settings.max_points = settings.max_points;
    pool_settings.model_source = settings.sweep.library;
    pool_settings.model_sections = settings.sections;
    pool_settings.startup_lines = settings.startup_lines;
    Pool pool(pool_settings);
    std::vector<JobResult> results = pool.run(jobs);
    if (totals) *totals += pool.totals();

    // thresholds
    std::vector<SectionThreshold> out;
    nlohmann::json json;
    json["device"] = settings.sweep.device;
    json["library"] = settings.sweep.library;
    json["width"] = settings.sweep.width;
    json["length"] = settings.sweep.length;
    json["scale"] = settings.sweep.scale;
    json["temperature"] = settings.sweep.temperature;
    json["vds"] = settings.sweep.vds;
    json["stop"] = settings.sweep.stop;
    for (size_t k = 0; k < sweeps.size(); ++k) {
        SectionThreshold threshold{sweeps[k].section, device_current(sweeps[k]), measured_device_threshold(results[k].output, sweeps[k])};
        json["sections"][threshold.section] = {{"current", threshold.current}, {"vth", threshold.vth}};
        out.push_back(threshold);
    }
    write_file_atomic(paths.build + "/ageing/" + settings.sweep.device + ".json", json.dump(1) + "\n");
    return out;
}

}  // namespace epoch
