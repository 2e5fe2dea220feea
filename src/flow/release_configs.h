// ---------------------------------------------------------------------------
// release_configs.h  signoff's configurations against [release], [sample] and [candidates]
// ---------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "flow/flow.h"
#include "base/config.h"

namespace epoch {

// a signoff configuration as read, and the file it came from
struct SignoffText {
    std::string source;
    std::string text;
};

// one configuration with one flavour of the release set put in
struct ConfigurationAgreement {
    std::string configuration;   // release-fresh
    std::string flavour;
    size_t corners = 0, cells = 0;
    std::vector<std::string> disagreements;

    bool agrees() const { return disagreements.empty(); }
};

// The configurations of each age are held to the release's corners of that
// age in each flavour. With one configuration of an age it holds all of
// them; with several, each holds the corners it names and every corner of
// the age stands in exactly one of them. Each corner's process, vdd and
// temp are those of the configuration file, the vdd of a nom_voltage
// corner read from its own process's header. A text that does not parse,
// lacks a key or has no [[corner]] throws with its source named.
std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                          const std::vector<SignoffText>& aged);
std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                          const SignoffText& aged);
std::vector<ConfigurationAgreement> check_release_configs(const Config& config, const Paths& paths, const SignoffText& fresh,
                                                          const SignoffText& aged);

std::vector<ConfigurationAgreement> check_release_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& fresh_paths,
                                                               const std::vector<std::string>& aged_paths);

// The sample's configurations held to [sample] by the same rules, each
// corner of the sample in exactly one configuration of its age and listing
// the cells that [sample.cells_at] builds there. They name R's libraries
// and cells outright, so one without [vars] flavour is read for the
// sample's one flavour, and throws if the sample builds more than one.
std::vector<ConfigurationAgreement> check_sample_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& fresh,
                                                         const std::vector<SignoffText>& aged);

std::vector<ConfigurationAgreement> check_sample_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& fresh_paths,
                                                              const std::vector<std::string>& aged_paths);

// The candidate configurations together against [candidates], a flavour
// at a time: each corner at which the release builds the flavour's
// candidates stands in exactly one of them, with the candidate libraries of
// that corner alone, and each configuration lists the candidate cells. One
// with [vars] flavour serves every flavour, and one without serves the
// flavour whose candidate cells it lists; one that serves none disagrees.
std::vector<ConfigurationAgreement> check_candidate_configs(const Config& config, const Paths& paths, const std::vector<SignoffText>& files);

std::vector<ConfigurationAgreement> check_candidate_config_files(const Config& config, const Paths& paths, const std::vector<std::string>& files);

// a line each, "release-fresh R: 3 corners, 5 cells, agrees"
std::string format_release_configs(const std::vector<ConfigurationAgreement>& agreements);

}  // namespace epoch
