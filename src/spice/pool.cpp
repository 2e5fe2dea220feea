// ---------------------------------------------------------------------------
// pool.cpp  two-worker ngspice pool with a result cache
// ---------------------------------------------------------------------------
#include "spice/pool.h"

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <mutex>
#include <thread>

#include "base/error.h"
#include "base/process.h"
#include "base/text.h"
#include "spice/library.h"
#include "spice/models.h"

namespace epoch {

std::string Pool::spiceinit_text(const std::string& osdi_path, const std::vector<std::string>& startup_lines) {
    std::string text = "* epoch-arcs worker start-up\n";
    if (!osdi_path.empty()) text += "osdi " + osdi_path + "\n";
    for (const std::string& line : startup_lines) {
        if (line.find('\n') != std::string::npos) throw Error("a start-up line holds a line break: '" + line + "'");
        text += line + "\n";
    }
    return text + "set num_threads=1\n"
                  "set noaskquit\n";
}

namespace {

std::map<std::string, std::string> settings_cards(const PoolSettings& settings) {
    if (!settings.model_sections.empty()) return {};
    return read_model_cards(settings.model_text, settings.model_source);
}

std::map<std::string, std::vector<ModelFile>> settings_files(const PoolSettings& settings) {
    std::map<std::string, std::vector<ModelFile>> files;
    for (const std::string& section : settings.model_sections) {
        if (files.count(lower(section))) throw Error(settings.model_source + ": section " + section + " is given twice");
        files[lower(section)] = section_files(settings.model_source, section);
    }
    return files;
}

}  // namespace

FolderLock::FolderLock(const std::string& folder) {
    std::string lock = folder + "/lock";
    fd_ = open(lock.c_str(), O_RDWR | O_CREAT | O_CLOEXEC, 0644);
    if (fd_ < 0) throw Error("cannot open " + lock);
    if (flock(fd_, LOCK_EX | LOCK_NB) != 0) {
        close(fd_);
        throw Error(folder + " is in use by another run; give it a build folder of its own (--build)");
    }
}

FolderLock::FolderLock(FolderLock&& other) noexcept : fd_(other.fd_) { other.fd_ = -1; }

FolderLock::~FolderLock() {
    if (fd_ >= 0) close(fd_);
}

Pool::Pool(PoolSettings settings)
    : settings_(std::move(settings)),
      simulator_(Simulator::probe(spiceinit_text(settings_.osdi_path, settings_.startup_lines), settings_.osdi_path)),
      cards_(settings_cards(settings_)),
      section_files_(settings_files(settings_)),
      cache_(settings_.cache_folder) {
    if (settings_.workers < 1) throw Error("the pool needs one worker or more");
    for (int worker = 0; worker < settings_.workers; ++worker) {
        std::string folder = settings_.runs_folder + "/worker-" + std::to_string(worker + 1);
        std::filesystem::create_directories(folder);

        // two runs in one folder would overwrite each other's deck and log
        locks_.emplace_back(folder);
        write_file_atomic(folder + "/.spiceinit", simulator_.spiceinit);
    }
}

std::string Pool::digest(const Job& job) const {
    if (section_files_.empty()) {
        if (!job.section.empty()) throw Error(job.name + ": the deck loads section " + job.section + ", but the pool reads no library");
        return deck_digest(job.deck, cards_named(job.deck, cards_), simulator_);
    }
    auto files = section_files_.find(lower(job.section));
    if (files == section_files_.end())
        throw Error(job.name + ": the deck loads section '" + job.section + "', which the pool does not read from " + settings_.model_source);

    // the files digested must be those the deck loads
    std::string load = lower(section_load_line(settings_.model_source, job.section));
    bool loads = false;
    for (const std::string& line : split(job.deck, '\n')) loads = loads || lower(trim(line)) == load;
    if (!loads) throw Error(job.name + ": the deck does not load section " + job.section + " of " + settings_.model_source);
    return section_deck_digest(job.deck, files->second, simulator_);
}

std::string Pool::simulate(int worker, const Job& job, double& cpu_seconds) const {
    std::string folder = settings_.runs_folder + "/worker-" + std::to_string(worker + 1);
    std::string deck = folder + "/job.sp";
    std::string log = folder + "/job.log";
    write_file_atomic(deck, job.deck);

    std::vector<std::string> argv = simulator_.launch;
    argv.push_back("job.sp");
    // one thread a run; the worker folder holds .spiceinit
    int status = run_logged(argv, folder, "job.log", {{"SPICE_USERINIT_DIR", "."}, {"OMP_NUM_THREADS", "1"}}, job.name, &cpu_seconds);
    std::string output = read_file(log);
    if (status != 0) {
        job.check(output);  // names the point where it can
        throw Error(job.name + ": ngspice exited with status " + std::to_string(status) + "; see " + log);
    }
    return output;
}

std::vector<JobResult> Pool::run(const std::vector<Job>& jobs) {
    for (const Job& job : jobs) {
        if (job.points > settings_.max_points)
            throw Error(job.name + ": " + std::to_string(job.points) + " table points, over the pool's limit of " +
                        std::to_string(settings_.max_points));
        if (!job.check) throw Error(job.name + ": a job needs an output check");
    }

    auto run_start = std::chrono::steady_clock::now();
    std::vector<JobResult> results(jobs.size());
    std::vector<std::string> failures(jobs.size());
    std::vector<double> cpu(jobs.size(), 0.0);
    std::atomic<size_t> next{0};
    std::atomic<int> finished{0};
    std::mutex print;

    auto work = [&](int worker) {
        while (true) {
            size_t index = next.fetch_add(1);
            if (index >= jobs.size()) return;
            const Job& job = jobs[index];
            auto start = std::chrono::steady_clock::now();
            JobResult& result = results[index];
            try {
                std::string key = digest(job);
                if (auto hit = cache_.find(key)) {
                    job.check(*hit);
                    result.output = *hit;
                    result.cached = true;
                } else {
                    result.output = simulate(worker, job, cpu[index]);
                    job.check(result.output);
                    cache_.store(key, result.output);
                }
            } catch (const std::exception& error) {
                failures[index] = error.what();
            }
            result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            int done = ++finished;
            std::lock_guard<std::mutex> lock(print);
            std::cout << "[" << done << "/" << jobs.size() << "] " << job.name << ": "
                      << (!failures[index].empty() ? "FAILED" : result.cached ? "cache hit" : "simulated in " + fixed(result.seconds, 1) + " s")
                      << std::endl;
        }
    };

    std::vector<std::thread> threads;
    for (int worker = 0; worker < settings_.workers; ++worker) threads.emplace_back(work, worker);
    for (std::thread& thread : threads) thread.join();

    totals_.run_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - run_start).count();
    std::string message;
    int failed = 0;
    for (size_t index = 0; index < jobs.size(); ++index) {
        totals_.jobs += 1;
        totals_.process_seconds += cpu[index];
        if (!failures[index].empty()) {
            ++failed;
            message += "\n  " + failures[index];
            continue;
        }
        if (results[index].cached) {
            totals_.hits += 1;
        } else {
            totals_.misses += 1;
            totals_.simulated_seconds += results[index].seconds;
            totals_.simulated_points += jobs[index].points;
        }
    }
    if (failed) throw Error(std::to_string(failed) + " of " + std::to_string(jobs.size()) + " decks failed:" + message);
    return results;
}

}  // namespace epoch
