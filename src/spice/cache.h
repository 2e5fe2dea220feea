// ---------------------------------------------------------------------------
// cache.h  content-addressed store of ngspice outputs
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/library.h"

namespace epoch {

struct Simulator {
    std::string version_text;   // the whole output of ngspice -v
    std::string binary_digest;  // SHA-256 of the ngspice binary
    std::string spiceinit;      // the workers' start-up file
    std::string osdi_digest;    // SHA-256 of the compiled device model, or none

    // ngspice writes errors unbuffered and echoes through a buffer, so its
    // output is line-buffered to keep the two in the order they happened;
    // the launch enters the digest because it shapes the stored output
    std::vector<std::string> launch = {"stdbuf", "-oL", "ngspice", "-b"};

    static Simulator probe(const std::string& spiceinit, const std::string& osdi_path);
};

// line endings and runs of blank lines normalised, comment lines left out
std::string canonical_deck(const std::string& deck);

// deck, the model cards it names, and the simulator
std::string deck_digest(const std::string& deck, const std::map<std::string, std::string>& cards, const Simulator& simulator);

// deck, every text its library section reads, and the simulator
std::string section_deck_digest(const std::string& deck, const std::vector<ModelFile>& files, const Simulator& simulator);

// The raw output is stored, not parsed figures, so that a corrected
// parser reads every entry afresh.
class Cache {
public:
    explicit Cache(std::string folder) : folder_(std::move(folder)) {}

    std::optional<std::string> find(const std::string& digest) const;
    void store(const std::string& digest, const std::string& output) const;
    std::string path(const std::string& digest) const;

private:
    std::string folder_;
};

}  // namespace epoch
