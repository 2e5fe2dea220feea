// ---------------------------------------------------------------------------
// pool.h  two-worker ngspice pool with a result cache
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <map>
#include <string>
#include <vector>

#include "spice/cache.h"

namespace epoch {

struct Job {
    std::string name;    // cell, arc and state, for messages
    std::string deck;    // whole deck, netlist inline
    int points = 0;      // table points the deck sweeps
    std::string section; // library section the deck loads, where the pool reads by section
    // throws when the output is unusable; only outputs that pass are cached
    std::function<void(const std::string& output)> check;
};

struct JobResult {
    std::string output;
    bool cached = false;
    double seconds = 0;
};

struct PoolSettings {
    std::string runs_folder;   // build/runs
    std::string cache_folder;  // build/cache
    int workers = 2;
    int max_points = 64;
    std::string osdi_path;     // empty where the kit needs no OSDI model
    std::string model_text;    // the model file the decks include
    std::string model_source;
    std::vector<std::string> model_sections;  // with them, model_source is a library read by section
    std::vector<std::string> startup_lines;   // the kit's own ngspice start-up settings
};

struct PoolTotals {
    int jobs = 0, hits = 0, misses = 0;
    double simulated_seconds = 0;
    int simulated_points = 0;
    double run_seconds = 0;      // wall time inside run()
    double process_seconds = 0;  // ngspice's user and system time

    PoolTotals& operator+=(const PoolTotals& other) {
        jobs += other.jobs;
        hits += other.hits;
        misses += other.misses;
        simulated_seconds += other.simulated_seconds;
        simulated_points += other.simulated_points;
        run_seconds += other.run_seconds;
        process_seconds += other.process_seconds;
        return *this;
    }
};

// an exclusive lock on a worker folder, held while the object lives
class FolderLock {
public:
    explicit FolderLock(const std::string& folder);
    ~FolderLock();
    FolderLock(FolderLock&& other) noexcept;
    FolderLock(const FolderLock&) = delete;
    FolderLock& operator=(const FolderLock&) = delete;
    FolderLock& operator=(FolderLock&&) = delete;

private:
    int fd_ = -1;
};

class Pool {
public:
    // takes each worker folder for itself; a folder that another pool
    // holds, in this process or another, is an error
    explicit Pool(PoolSettings settings);
    Pool(const Pool&) = delete;
    Pool& operator=(const Pool&) = delete;

    // runs the jobs in a fixed order; every result is stored by job, so the
    // worker that ran it does not matter. Failures are gathered and thrown
    // once every job has ended.
    std::vector<JobResult> run(const std::vector<Job>& jobs);

    const PoolTotals& totals() const { return totals_; }
    const Simulator& simulator() const { return simulator_; }
    int max_points() const { return settings_.max_points; }
    int workers() const { return settings_.workers; }
    std::string digest(const Job& job) const;

    static std::string spiceinit_text(const std::string& osdi_path, const std::vector<std::string>& startup_lines = {});

private:
    PoolSettings settings_;
    Simulator simulator_;
    std::map<std::string, std::string> cards_;
    std::map<std::string, std::vector<ModelFile>> section_files_;
    Cache cache_;
    PoolTotals totals_;
    std::vector<FolderLock> locks_;

    std::string simulate(int worker, const Job& job, double& cpu_seconds) const;
};

}  // namespace epoch
