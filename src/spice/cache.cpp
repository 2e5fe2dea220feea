// ---------------------------------------------------------------------------
// cache.cpp  content-addressed store of ngspice outputs
// ---------------------------------------------------------------------------
#include "spice/cache.h"

#include <cstdio>
#include <filesystem>
#include <memory>
#include <unistd.h>

#include "base/error.h"
#include "base/sha256.h"
#include "base/text.h"

namespace epoch {

namespace {

std::string command_output(const std::string& command) {
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw Error("cannot run " + command);
    std::string out;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) out.append(buffer, count);
    if (pclose(pipe) != 0) throw Error(command + " failed");
    return out;
}

std::string find_on_path(const std::string& program) {
    const char* path = std::getenv("PATH");
    if (!path) throw Error("PATH is not set, so " + program + " cannot be found");
    for (const std::string& folder : split(path, ':')) {
        if (folder.empty()) continue;
        std::filesystem::path candidate = std::filesystem::path(folder) / program;
        std::error_code error;
        if (std::filesystem::is_regular_file(candidate, error) && ::access(candidate.c_str(), X_OK) == 0)
            return std::filesystem::canonical(candidate).string();
    }
    throw Error(program + " is not on PATH");
}

}  // namespace

Simulator Simulator::probe(const std::string& spiceinit, const std::string& osdi_path) {
    Simulator simulator;
    std::string binary = find_on_path("ngspice");
    simulator.version_text = command_output("'" + binary + "' -v 2>&1");
    if (simulator.version_text.find("ngspice") == std::string::npos)
        throw Error("ngspice -v printed no version: " + simulator.version_text.substr(0, 200));
    simulator.binary_digest = sha256_file(binary);
    simulator.spiceinit = spiceinit;
    simulator.osdi_digest = osdi_path.empty() ? "none" : sha256_file(osdi_path);
    find_on_path(simulator.launch.front());
    return simulator;
}

std::string canonical_deck(const std::string& deck) {
    std::string out;
    bool blank = false;
    for (std::string line : split(deck, '\n')) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        std::string stripped = trim(line);
        if (!stripped.empty() && stripped[0] == '*') continue;
        if (stripped.empty()) {
            blank = true;
            continue;
        }
        if (blank && !out.empty()) out += "\n";
        blank = false;
        out += line + "\n";
    }
    return out;
}

namespace {

std::string digest_of(const std::string& deck, const std::string& models, const Simulator& simulator) {
    std::string parts = "deck " + sha256_hex(canonical_deck(deck)) + "\n";
    parts += models;
    parts += "osdi " + simulator.osdi_digest + "\n";
    parts += "ngspice -v " + sha256_hex(simulator.version_text) + "\n";
    parts += "ngspice binary " + simulator.binary_digest + "\n";
    parts += "spiceinit " + sha256_hex(simulator.spiceinit) + "\n";
    std::string launch;
    for (const std::string& word : simulator.launch) launch += word + " ";
    parts += "launch " + sha256_hex(launch) + "\n";
    return sha256_hex(parts);
}

}  // namespace

std::string deck_digest(const std::string& deck, const std::map<std::string, std::string>& cards, const Simulator& simulator) {
    std::string models;
    for (const auto& [name, card] : cards) models += "model " + name + " " + sha256_hex(card) + "\n";
    return digest_of(deck, models, simulator);
}

std::string section_deck_digest(const std::string& deck, const std::vector<ModelFile>& files, const Simulator& simulator) {
    if (files.empty()) throw Error("a deck that loads a library section needs the section's files");
    std::string models;
    for (const ModelFile& file : files)
        models += "model file " + file.name + " " + (file.section.empty() ? "whole" : "section " + file.section) + " " + file.digest + "\n";
    return digest_of(deck, models, simulator);
}

std::string Cache::path(const std::string& digest) const { return folder_ + "/" + digest.substr(0, 2) + "/" + digest + ".out"; }

std::optional<std::string> Cache::find(const std::string& digest) const {
    std::string file = path(digest);
    std::error_code error;
    if (!std::filesystem::is_regular_file(file, error)) return std::nullopt;
    return read_file(file);
}

void Cache::store(const std::string& digest, const std::string& output) const { write_file_atomic(path(digest), output); }

}  // namespace epoch
