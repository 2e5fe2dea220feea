// ---------------------------------------------------------------------------
// guardband.cpp  the chain's ageing under HDM and IDM by process
// ---------------------------------------------------------------------------
#include "timing/guardband.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "base/error.h"
#include "base/text.h"

namespace epoch {

namespace {

// the guardband paper's Table II: IDM's ten-year frequency loss over HDM's,
// least and greatest over its four rings (INV, NAND, NOR, TSI)
struct PaperRatio {
    const char* process;
    const char* words;
    double least, greatest;
};
constexpr PaperRatio paper_ratios[] = {
    {"ss", "about one third", 0.3286, 0.3421},
    {"ff", "about three", 2.979, 3.068},
};

const EdgeArrivals& edge_of(const std::vector<EdgeArrivals>& arrivals, const std::string& input_edge, const std::string& what) {
    for (const EdgeArrivals& one : arrivals)
        if (one.input_edge == input_edge) return one;
    throw Error("the " + what + " timing has no " + input_edge + " input");
}

double path_delay(const std::vector<EdgeArrivals>& arrivals, const std::string& input_edge, const std::string& what) {
    const EdgeArrivals& one = edge_of(arrivals, input_edge, what);
    if (one.latest.empty()) throw Error("the " + what + " timing of the " + input_edge + " input has no stage");
    return one.latest.back();
}

// the ngspice path degradation of one edge
double spice_degradation(const ChainResult& result, const std::string& input_edge) {
    return degradation(path_delay(result.fresh_spice, input_edge, "fresh ngspice"), path_delay(result.spice, input_edge, "aged ngspice"));
}

// the stage delay of one edge with its degradation against the fresh run
std::string stage_cell(const ChainResult& result, const std::string& input_edge, size_t stage) {
    double fresh = stage_delay(edge_of(result.fresh_spice, input_edge, "fresh ngspice"), stage);
    double aged = stage_delay(edge_of(result.spice, input_edge, "aged ngspice"), stage);
    return ps(aged) + " (" + signed_percent(degradation(fresh, aged)) + ")";
}

const char* const input_edges[] = {"rise", "fall"};

}  // namespace

bool has_model_corners(const Config& config, const ChainSet& chain_set) {
    return std::any_of(chain_set.corners.begin(), chain_set.corners.end(),
                       [&](const std::string& corner) { return !config.corner(corner).degradation.empty(); });
}

GuardbandPlan guardband_plan(const Config& config, const CellSet& set) {
    const ChainSet& chain_set = config.chain.of(set);
    std::string where = "the guardband report of [chain." + set.name + "]";
    GuardbandPlan plan;
    plan.set = set.name;
    plan.flavours = chain_set.flavours;
    plan.same_within = config.chain.same_within;

    const std::string& typical = config.chain.typical_corner;
    if (std::find(chain_set.corners.begin(), chain_set.corners.end(), typical) == chain_set.corners.end())
        throw Error(where + " needs the typical corner " + typical + " among its corners");

    for (const std::string process : {"ff", "tt", "ss"}) {
        if (process == "tt") {
            double factor = config.corner_factor(typical);
            plan.processes.push_back({process, typical, typical, factor, factor});
            continue;
        }
        GuardbandProcess entry{process, "", "", 0, 0};
        for (const std::string& name : chain_set.corners) {
            const Corner& corner = config.corner(name);
            if (corner.process != process || corner.degradation.empty()) continue;
            std::string* slot = corner.degradation == "hdm" ? &entry.hdm : corner.degradation == "idm" ? &entry.idm : nullptr;
            if (!slot) throw Error(where + ": " + name + " is of model " + corner.degradation + ", neither hdm nor idm");
            if (!slot->empty()) throw Error(where + ": " + *slot + " and " + name + " are both " + upper(corner.degradation) + " at " + upper(process));
            *slot = name;
        }
        if (entry.hdm.empty() && entry.idm.empty()) {
            plan.absent.push_back(process);
            continue;
        }
        if (entry.hdm.empty() || entry.idm.empty())
            throw Error(where + " has " + (entry.hdm.empty() ? entry.idm : entry.hdm) + " and no " + (entry.hdm.empty() ? "HDM" : "IDM") +
                        " corner at " + upper(process));
        entry.hdm_factor = config.degradation_factor("hdm", process);
        entry.idm_factor = config.degradation_factor("idm", process);
        plan.processes.push_back(entry);
    }
    if (plan.absent.size() == 2) throw Error(where + " has no corner of a degradation model at FF or SS");

    for (const Corner& corner : config.corners)
        if (corner.age == "aged" && !plan.temperatures.count(corner.process)) plan.temperatures[corner.process] = corner.temperature;
    return plan;
}

double degradation_ratio(double idm, double hdm) {
    if (!(hdm > 0)) throw Error("HDM's degradation is not above 0, so IDM's has no ratio to it");
    return idm / hdm;
}

std::string slower_model(double hdm, double idm, double resolution) {
    if (!(resolution >= 0)) throw Error("a resolution below 0");
    if (std::abs(hdm - idm) <= resolution) return "equal";
    return hdm > idm ? "HDM" : "IDM";
}

const ChainResult& chain_result(const std::vector<ChainResult>& results, const std::string& flavour, const std::string& corner) {
    const ChainResult* found = nullptr;
    for (const ChainResult& result : results) {
        if (result.flavour != flavour || result.corner != corner) continue;
        if (found) throw Error("two chains of " + flavour + " at " + corner);
        found = &result;
    }
    if (!found) throw Error("no chain of " + flavour + " at " + corner + " for the guardband report");
    if (found->fresh_spice.empty()) throw Error("the chain of " + flavour + " at " + corner + " has no fresh transistor run");
    return *found;
}

std::string guardband_report(const std::vector<ChainResult>& results, const GuardbandPlan& plan, const std::string& run) {
    if (plan.flavours.empty() || plan.processes.empty()) throw Error("a guardband report needs flavours and processes");

    // every chain first, so that a missing one fails before any text
    for (const std::string& flavour : plan.flavours)
        for (const GuardbandProcess& process : plan.processes) {
            const ChainResult& hdm = chain_result(results, flavour, process.hdm);
            const ChainResult& idm = chain_result(results, flavour, process.idm);
            if (hdm.fresh_corner != idm.fresh_corner)
                throw Error(process.hdm + " and " + process.idm + " have the fresh corners " + hdm.fresh_corner + " and " + idm.fresh_corner);
        }
    const std::string& first = plan.flavours.front();

    std::string out = "# Guardband chain\n\nGenerated by `epoch-arcs chain` (" + run + "). The chain of [chain." + plan.set +
                      "] is simulated in ngspice on the aged netlists of each process under the homogeneous (HDM) and the inhomogeneous "
                      "(IDM) degradation model, and on the fresh netlists at the fresh corner of the same process, supply and temperature. "
                      "This is the comparison of Evaluation of FPGA Design Guardband Caused by Inhomogeneous NBTI Degradation Considering "
                      "Process Variations (sections III to V), made on a timed path. OpenSTA times the same chain on the written libraries "
                      "beside it. The aged library's timing is gated at " + fixed(chain_bound * 100, 0) +
                      "% of ngspice in each corner's chain report. Nothing in this report is gated.\n\n";

    // corners
    auto typical = std::find_if(plan.processes.begin(), plan.processes.end(), [](const GuardbandProcess& one) { return one.process == "tt"; });
    if (typical == plan.processes.end()) throw Error("a guardband report needs its typical corner");
    out += "## 1 Corners\n\nThe table gives the corners compared. Each model's shift is the TT shift at the same duty times its factor on "
           "the NBTI law's A. At TT both models give the same shift, so " + typical->hdm +
           " ([chain] typical_corner, at the kit's typical supply) stands for both.";
    out += "\n\n| process | HDM corner | IDM corner | fresh corner | supply | temperature | HDM factor | IDM factor |\n"
           "| --- | --- | --- | --- | ---: | ---: | ---: | ---: |\n";
    for (const GuardbandProcess& process : plan.processes) {
        const ChainResult& hdm = chain_result(results, first, process.hdm);
        out += "| " + upper(process.process) + " | " + process.hdm + " | " + process.idm + " | " + hdm.fresh_corner + " | " +
               fixed(hdm.supply, 2) + " V | " + general(hdm.temperature, 6) + " C | " + general(process.hdm_factor, 6) + " | " +
               general(process.idm_factor, 6) + " |\n";
    }
    // conditions by process, which differ in temperature as well as supply
    std::vector<std::string> places;
    std::set<double> temperatures;
    for (const std::string process : {"ff", "tt", "ss"}) {
        auto at = plan.temperatures.find(process);
        if (at == plan.temperatures.end()) continue;
        places.push_back(upper(process) + " at " + general(at->second, 6) + " C");
        temperatures.insert(at->second);
    }
    out += "\nEvery process is timed at the kit's own supply and temperature for it (architecture section 2)";
    for (size_t k = 0; k < places.size(); ++k) out += (k == 0 ? ": " : k + 1 == places.size() ? " and " : ", ") + places[k];
    out += ".";
    if (temperatures.size() > 1)
        out += " A difference between processes at other temperatures therefore carries temperature and supply as well as the models' "
               "factors.";
    for (const std::string& process : plan.absent)
        out += " The chain corners of [chain." + plan.set + "] hold no " + upper(process) + " corner, so " + upper(process) +
               " is not reported here.";
    out += "\n";

    int section = 2;
    for (const std::string& flavour : plan.flavours) {
        std::string number = std::to_string(section++);
        out += "\n## " + number + " " + flavour + "\n\n";

        // path delay
        out += "### " + number + ".1 Path delay\n\nThe table gives the path delay of each input edge, fresh and aged, in ngspice and in "
               "OpenSTA on the written libraries (its latest arrival). The degradation is (aged - fresh) / fresh.\n\n";
        out += "| process | model | input | fresh ngspice ps | aged ngspice ps | ngspice degradation | fresh OpenSTA ps | aged OpenSTA ps | "
               "OpenSTA degradation |\n| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |\n";
        for (const GuardbandProcess& process : plan.processes) {
            std::vector<std::pair<std::string, std::string>> models = {{"HDM", process.hdm}, {"IDM", process.idm}};
            if (process.process == "tt") models = {{"both", process.hdm}};
            for (const auto& [model, corner] : models) {
                const ChainResult& result = chain_result(results, flavour, corner);
                for (const std::string input_edge : input_edges) {
                    double fresh = path_delay(result.fresh_spice, input_edge, "fresh ngspice");
                    double aged = path_delay(result.spice, input_edge, "aged ngspice");
                    double fresh_sta = path_delay(result.fresh, input_edge, "fresh OpenSTA");
                    double aged_sta = path_delay(result.aged, input_edge, "aged OpenSTA");
                    out += "| " + upper(process.process) + " | " + model + " | " + input_edge + " | " + ps(fresh) + " | " + ps(aged) + " | " +
                           signed_percent(degradation(fresh, aged)) + " | " + ps(fresh_sta) + " | " + ps(aged_sta) + " | " +
                           signed_percent(degradation(fresh_sta, aged_sta)) + " |\n";
                }
            }
        }

        // the two models
        out += "\n### " + number + ".2 IDM against HDM\n\nThe table gives the ratio of IDM's path degradation to HDM's in ngspice. The "
               "guardband paper's figure is IDM's ten-year loss of ring frequency over HDM's, least and greatest over the four rings of "
               "its Table II.\n\n";
        out += "| process | input | HDM degradation | IDM degradation | IDM / HDM | IDM / HDM factor on A | guardband paper |\n"
               "| --- | --- | ---: | ---: | ---: | ---: | --- |\n";
        for (const GuardbandProcess& process : plan.processes) {
            if (process.process == "tt") continue;
            const ChainResult& hdm = chain_result(results, flavour, process.hdm);
            const ChainResult& idm = chain_result(results, flavour, process.idm);
            std::string paper = "-";
            for (const PaperRatio& ratio : paper_ratios)
                if (process.process == ratio.process)
                    paper = std::string(ratio.words) + " (" + fixed(ratio.least, 2) + " to " + fixed(ratio.greatest, 2) + ")";
            for (const std::string input_edge : input_edges) {
                double hdm_share = spice_degradation(hdm, input_edge), idm_share = spice_degradation(idm, input_edge);
                out += "| " + upper(process.process) + " | " + input_edge + " | " + signed_percent(hdm_share) + " | " +
                       signed_percent(idm_share) + " | " + fixed(degradation_ratio(idm_share, hdm_share), 3) + " | " +
                       general(process.idm_factor / process.hdm_factor, 6) + " | " + paper + " |\n";
            }
        }

        // stages
        std::vector<const GuardbandProcess*> compared;
        for (const GuardbandProcess& process : plan.processes)
            if (process.process != "tt") compared.push_back(&process);
        out += "\n### " + number + ".3 Stages\n\nThe table gives each stage's own delay in ngspice under each model, ps, with its "
               "degradation against the fresh run, and the model that makes the stage slower. Delays within " +
               general(plan.same_within * 1e12, 6) + " ps of each other are reported as equal.\n\n";
        std::string header = "| stage | input | stage edge |", rule = "| --- | --- | --- |";
        for (const GuardbandProcess* process : compared) {
            std::string name = upper(process->process);
            header += " " + name + " HDM | " + name + " IDM | slower at " + name + " |";
            rule += " ---: | ---: | --- |";
        }
        out += header + "\n" + rule + "\n";
        const Chain& chain = chain_result(results, flavour, compared.front()->hdm).chain;
        for (const std::string input_edge : input_edges) {
            std::vector<std::string> edges = stage_edges(chain, input_edge);
            for (size_t k = 0; k < chain.stages.size(); ++k) {
                out += "| " + chain.stages[k].instance + " " + Config::base_name(chain.stages[k].cell) + " | " + input_edge + " | " + edges[k] + " |";
                for (const GuardbandProcess* process : compared) {
                    const ChainResult& hdm = chain_result(results, flavour, process->hdm);
                    const ChainResult& idm = chain_result(results, flavour, process->idm);
                    if (hdm.chain.stages.size() != chain.stages.size() || idm.chain.stages.size() != chain.stages.size())
                        throw Error("the chains of " + flavour + " at " + process->hdm + " and " + process->idm + " differ in their stages");
                    double hdm_delay = stage_delay(edge_of(hdm.spice, input_edge, "aged ngspice"), k);
                    double idm_delay = stage_delay(edge_of(idm.spice, input_edge, "aged ngspice"), k);
                    out += " " + stage_cell(hdm, input_edge, k) + " | " + stage_cell(idm, input_edge, k) + " | " +
                           slower_model(hdm_delay, idm_delay, plan.same_within) + " |";
                }
                out += "\n";
            }
        }
    }
    return out;
}

}  // namespace epoch
