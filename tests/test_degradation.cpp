// ---------------------------------------------------------------------------
// test_degradation.cpp  process thresholds and the degradation check
// ---------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include "flow/ageing_flow.h"
#include "netlist/spice_reader.h"
#include "base/text.h"
#include "support.h"

using namespace epoch;
using support::contains;
using support::failure_of;

namespace {

Config project_config() { return Config::load(support::source_dir() + "/config/asap7.toml"); }

// R at the thresholds of the project's sweep; L and SL made up
ProcessThresholds made_up_thresholds() {
    ProcessThresholds out;
    const struct {
        const char* flavour;
        const char* model;
        double ff, tt, ss;
    } rows[] = {
        {"L",  "pmos_lvt",  0.188457, 0.196148, 0.205174},
        {"R",  "pmos_rvt",  0.249402, 0.257611, 0.267203},
        {"SL", "pmos_slvt", 0.126652, 0.134083, 0.142839},
    };
    for (const auto& row : rows)
        for (auto [process, vth] : {std::pair{"ff", row.ff}, std::pair{"tt", row.tt}, std::pair{"ss", row.ss}})
            out[process][row.model] = Threshold{row.flavour, row.model, process, 352.5e-9, vth};
    return out;
}

void set_factor(Config& config, const std::string& model, const std::string& process, double factor) {
    for (DegradationModel& each : config.degradation)
        if (each.name == model) each.factors[process] = factor;
}

const ShiftCheckRow& find_row(const DegradationCheck& check, const std::string& pmos, const std::string& model, const std::string& process) {
    for (const ShiftCheckRow& row : check.rows)
        if (row.computed.pmos == pmos && row.computed.model == model && row.computed.process == process) return row;
    ADD_FAILURE() << "no row " << pmos << " " << model << " " << process;
    static ShiftCheckRow none;
    return none;
}

nlohmann::json thresholds_json() {
    nlohmann::json json;
    json["temperature"] = 100;
    for (const auto& [process, models] : made_up_thresholds())
        for (const auto& [model, threshold] : models)
            json["processes"][process][model] = {{"flavour", threshold.flavour}, {"current", threshold.current}, {"vth", threshold.vth}};
    return json;
}

Paths paths_with(const std::string& folder, const std::string& text) {
    Paths paths;
    paths.build = support::scratch(folder);
    write_file_atomic(paths.build + "/ageing/thresholds.json", text);
    return paths;
}

}  // namespace

// ---------------------------------------------------------------------------
// hand figures
// ---------------------------------------------------------------------------

// Hand calculation for R at duty 0.5 over ten years: 0.1 x 0.5^(1/6) x
// (1 - B log10(1.5768e8)) = 0.1 x 0.890899 x 0.97 = 8.64172% of 257.611 mV
// is 22.262 mV, 66.786 mV at three times and 6.679 mV at three tenths.
TEST(Degradation, ConfiguredFactorsMeetTheHandFigures) {
    DegradationCheck check = check_degradation(corner_shifts(project_config(), made_up_thresholds()));
    EXPECT_TRUE(check.pass()) << format_degradation(check);
    EXPECT_EQ(check.rows.size(), 18u);
    EXPECT_TRUE(check.problems.empty());
    EXPECT_NEAR(find_row(check, "pmos_rvt", "hdm", "ff").computed.shift, 22.262e-3, 1e-6);
    EXPECT_NEAR(find_row(check, "pmos_rvt", "hdm", "ss").computed.shift, 22.262e-3, 1e-6);
    EXPECT_NEAR(find_row(check, "pmos_rvt", "idm", "ff").computed.shift, 66.786e-3, 1e-6);
    EXPECT_NEAR(find_row(check, "pmos_rvt", "idm", "ss").computed.shift, 6.679e-3, 1e-6);
    EXPECT_NEAR(find_row(check, "pmos_lvt", "idm", "ff").hand, 3 * 0.086417 * 0.196148, 1e-12);
    EXPECT_NEAR(find_row(check, "pmos_slvt", "idm", "ss").hand, 0.3 * 0.086417 * 0.134083, 1e-12);
    EXPECT_TRUE(contains(format_degradation(check), "degradation check: PASS")) << format_degradation(check);
}

// The shift comes from the TT threshold, whatever the process's own. R's
// hand figures are fixed, so a TT threshold 0.19% higher fails them.
TEST(Degradation, ShiftIsTakenFromTheTypicalThreshold) {
    ProcessThresholds thresholds = made_up_thresholds();
    std::vector<CornerShift> shifts = corner_shifts(project_config(), thresholds);
    for (const CornerShift& shift : shifts) {
        EXPECT_EQ(shift.tt_vth, thresholds["tt"][shift.pmos].vth);
        EXPECT_EQ(shift.vth, thresholds[shift.process][shift.pmos].vth);
    }
    thresholds["ff"]["pmos_rvt"].vth = 0.2;
    EXPECT_TRUE(check_degradation(corner_shifts(project_config(), thresholds)).pass());
    thresholds["tt"]["pmos_rvt"].vth = 0.2581;
    EXPECT_FALSE(check_degradation(corner_shifts(project_config(), thresholds)).pass());
}

TEST(Degradation, JustInsideAndJustPastOneTenthPercentEachWay) {
    DegradationCheck passing = check_degradation(corner_shifts(project_config(), made_up_thresholds()));
    for (const char* pmos : {"pmos_rvt", "pmos_lvt"})
        for (const char* model : {"hdm", "idm"})
            for (const char* process : {"ff", "tt", "ss"})
                for (double share : {0.00099, -0.00099, 0.00101, -0.00101}) {
                    std::vector<CornerShift> shifts;
                    for (const ShiftCheckRow& row : passing.rows) {
                        CornerShift shift = row.computed;
                        if (shift.pmos == pmos && shift.model == model && shift.process == process) shift.shift = row.hand * (1 + share);
                        shifts.push_back(shift);
                    }
                    DegradationCheck check = check_degradation(shifts);
                    EXPECT_EQ(check.pass(), std::abs(share) < 1e-3) << pmos << " " << model << " " << process << " " << share;
                    if (std::abs(share) > 1e-3) {
                        EXPECT_TRUE(contains(format_degradation(check), "off its hand figure"));
                    }
                }
}

// The planted fault's change: IDM's FF and SS factors exchanged fail at
// both corners in every flavour, and nowhere else.
TEST(Degradation, ExchangedFactorsFail) {
    Config config = project_config();
    set_factor(config, "idm", "ff", 0.3);
    set_factor(config, "idm", "ss", 3);
    DegradationCheck check = check_degradation(corner_shifts(config, made_up_thresholds()));
    EXPECT_FALSE(check.pass());
    for (const ShiftCheckRow& row : check.rows) {
        bool exchanged = row.computed.model == "idm" && row.computed.process != "tt";
        EXPECT_EQ(std::abs(row.error()) > check.bound, exchanged) << row.computed.pmos << " " << row.computed.model << " " << row.computed.process;
    }
    EXPECT_NEAR(find_row(check, "pmos_rvt", "idm", "ss").computed.shift, 66.786e-3, 1e-6);
    std::string text = format_degradation(check);
    EXPECT_TRUE(contains(text, "degradation check: FAIL")) << text;
}

// a factor given twice (IDM's 3 squared) or HDM scaled at SS fails
TEST(Degradation, WrongFactorAtOneCornerFails) {
    for (auto [model, process, factor] : {std::tuple{"idm", "ff", 9.0}, std::tuple{"hdm", "ss", 0.3}, std::tuple{"idm", "tt", 3.0}}) {
        Config config = project_config();
        set_factor(config, model, process, factor);
        EXPECT_FALSE(check_degradation(corner_shifts(config, made_up_thresholds())).pass()) << model << " " << process;
    }
}

TEST(Degradation, MissingOrUnknownModelOrRowFails) {
    Config config = project_config();
    config.degradation.erase(config.degradation.begin());
    DegradationCheck check = check_degradation(corner_shifts(config, made_up_thresholds()));
    EXPECT_FALSE(check.pass());
    EXPECT_TRUE(contains(format_degradation(check), "pmos_rvt: no shift under model hdm at process ff")) << format_degradation(check);

    config = project_config();
    config.degradation.push_back(DegradationModel{"xdm", {{"ff", 1}, {"tt", 1}, {"ss", 1}}});
    check = check_degradation(corner_shifts(config, made_up_thresholds()));
    EXPECT_FALSE(check.pass());
    EXPECT_TRUE(contains(format_degradation(check), "no hand figure for model xdm at process ff")) << format_degradation(check);

    std::vector<CornerShift> shifts = corner_shifts(project_config(), made_up_thresholds());
    std::vector<CornerShift> without_r;
    for (const CornerShift& shift : shifts)
        if (shift.pmos != "pmos_rvt") without_r.push_back(shift);
    EXPECT_TRUE(contains(format_degradation(check_degradation(without_r)), "no shift of pmos_rvt"));
    EXPECT_FALSE(check_degradation({}).pass());

    ProcessThresholds thresholds = made_up_thresholds();
    thresholds["ss"].erase("pmos_lvt");
    EXPECT_TRUE(contains(failure_of([&] { corner_shifts(project_config(), thresholds); }), "no threshold of pmos_lvt at process ss"));
    thresholds.erase("tt");
    EXPECT_TRUE(contains(failure_of([&] { corner_shifts(project_config(), thresholds); }), "no TT thresholds"));
}

// ---------------------------------------------------------------------------
// thresholds.json
// ---------------------------------------------------------------------------

TEST(ThresholdsFile, EveryProcessIsReadBackAndTtByModel) {
    Paths paths = paths_with("thresholds-read", thresholds_json().dump(1));
    ProcessThresholds read = read_all_thresholds(paths);
    EXPECT_EQ(read.size(), 3u);
    EXPECT_EQ(read["ss"]["pmos_rvt"].vth, 0.267203);
    EXPECT_EQ(read["ff"]["pmos_slvt"].flavour, "SL");
    std::map<std::string, double> typical = read_thresholds(paths);
    EXPECT_EQ(typical, (std::map<std::string, double>{{"pmos_lvt", 0.196148}, {"pmos_rvt", 0.257611}, {"pmos_slvt", 0.134083}}));
}

TEST(ThresholdsFile, MissingProcessFails) {
    nlohmann::json json = thresholds_json();
    json["processes"].erase("ss");
    Paths paths = paths_with("thresholds-missing", json.dump(1));
    EXPECT_TRUE(contains(failure_of([&] { read_all_thresholds(paths); }), "no thresholds at process ss"));
    EXPECT_NO_THROW(read_thresholds(paths));

    json = thresholds_json();
    json["processes"]["tt"] = nlohmann::json::object();
    paths = paths_with("thresholds-empty", json.dump(1));
    EXPECT_TRUE(contains(failure_of([&] { read_thresholds(paths); }), "no model at process tt"));

    Paths none;
    none.build = support::scratch("thresholds-none");
    EXPECT_TRUE(contains(failure_of([&] { read_all_thresholds(none); }), "no thresholds; run epoch-arcs threshold first"));
}

TEST(ThresholdsFile, GarbledProcessFails) {
    nlohmann::json json = thresholds_json();
    json["processes"]["ff"]["pmos_rvt"]["vth"] = "0.249";
    Paths paths = paths_with("thresholds-garbled", json.dump(1));
    EXPECT_TRUE(contains(failure_of([&] { read_all_thresholds(paths); }), "thresholds.json"));

    json = thresholds_json();
    json["processes"]["ss"]["pmos_lvt"]["vth"] = -0.2;
    paths = paths_with("thresholds-negative", json.dump(1));
    EXPECT_TRUE(contains(failure_of([&] { read_all_thresholds(paths); }), "pmos_lvt at ss has a threshold of -0.2 V"));

    json = thresholds_json();
    json["processes"]["ff"]["pmos_slvt"].erase("current");
    paths = paths_with("thresholds-no-current", json.dump(1));
    EXPECT_THROW(read_all_thresholds(paths), Error);

    paths = paths_with("thresholds-cut", thresholds_json().dump(1).substr(0, 200));
    EXPECT_THROW(read_all_thresholds(paths), Error);
    EXPECT_THROW(read_thresholds(paths), Error);
}

// the stage itself: nine sweeps, each card's current, FF below TT below SS
TEST(ThresholdStageKit, WritesEveryProcessAndFlavour) {
    Config config = project_config();
    Paths paths;
    paths.build = support::scratch("threshold-stage");
    paths.decks = support::source_dir() + "/decks";
    std::vector<Threshold> swept = threshold_stage(config, paths);
    EXPECT_EQ(swept.size(), 9u);

    ProcessThresholds read = read_all_thresholds(paths);
    const std::map<std::string, double> currents = {{"ff", 375e-9}, {"tt", 352.5e-9}, {"ss", 330e-9}};
    for (const Threshold& threshold : swept) {
        EXPECT_EQ(read[threshold.process][threshold.model].vth, threshold.vth);
        EXPECT_NEAR(threshold.current, currents.at(threshold.process), 1e-15) << threshold.model << " " << threshold.process;
    }
    for (const char* model : {"pmos_rvt", "pmos_lvt", "pmos_slvt"}) {
        EXPECT_LT(read["ff"][model].vth, read["tt"][model].vth) << model;
        EXPECT_LT(read["tt"][model].vth, read["ss"][model].vth) << model;
    }
    EXPECT_NEAR(read["tt"]["pmos_rvt"].vth, 0.257611, 5e-7);
}

// ---------------------------------------------------------------------------
// aged corners at other processes and temperatures
// ---------------------------------------------------------------------------

namespace {

Config config_with_process_corners() {
    Config config = project_config();
    Corner fast{"idm_ff_0p77v_0c", "ff", 0.77, false, 0, "aged", "idm"};
    Corner slow{"hdm_ss_0p63v_100c", "ss", 0.63, false, 100, "aged", "hdm"};
    Corner slow_idm{"idm_ss_0p63v_100c", "ss", 0.63, false, 100, "aged", "idm"};
    config.corners.push_back(fast);
    config.corners.push_back(slow);
    config.corners.push_back(slow_idm);
    return config;
}

}  // namespace

TEST(AgedHeader, NamesTheModelProcessFactorAndTimingTemperature) {
    Config config = config_with_process_corners();
    Paths paths = paths_with("header-process", thresholds_json().dump(1));
    std::string fast = support::join_lines(aged_header(config, paths, "R", "idm_ff_0p77v_0c", {}));
    EXPECT_TRUE(contains(fast, "timing at    0 C, the corner's own temperature")) << fast;
    EXPECT_TRUE(contains(fast, "stress at    100 C")) << fast;
    EXPECT_TRUE(contains(fast, "degradation  idm at process ff: factor 3 on A, applied to the shift from the TT threshold")) << fast;
    EXPECT_TRUE(contains(fast, "A            0.0114988 x Vth0 per s^n (30.0% of Vth0 in the lifetime)")) << fast;
    EXPECT_TRUE(contains(fast, "Vth0 257.611 mV at 100 C")) << fast;

    std::string typical = support::join_lines(aged_header(config, paths, "R", "aged_tt_0p50v_100c", {}));
    EXPECT_TRUE(contains(typical, "degradation  none named at process tt, where every model gives factor 1 on A")) << typical;
    EXPECT_TRUE(contains(typical, "A            0.00383294 x Vth0 per s^n (10.0% of Vth0 in the lifetime)")) << typical;
    EXPECT_TRUE(contains(typical, "timing at    100 C")) << typical;

    EXPECT_TRUE(contains(failure_of([&] { aged_header(config, paths, "R", "fresh_tt_0p50v_100c", {}); }), "is not aged"));
}

// INVx1_R aged at an IDM FF corner at 0 C carries three times the TT
// source, at an IDM SS corner three tenths of it, and at an HDM SS corner
// the TT source itself
TEST(AgedNetlistKit, ProcessCornerSourcesCarryTheFactor) {
    Config config = config_with_process_corners();
    Paths paths = paths_with("aged-process", thresholds_json().dump(1));
    discover_cell(config, paths, "INVx1", "R");
    std::string folder = paths.build + "/netlists";
    for (const char* corner : {"aged_tt_0p70v_100c", "idm_ff_0p77v_0c", "hdm_ss_0p63v_100c", "idm_ss_0p63v_100c"})
        age_stage(config, paths, "R", corner, {"INVx1"}, config.probabilities, folder);
    auto volts = [&](const std::string& corner) {
        std::vector<AgeSource> sources = age_sources(read_file(aged_netlist_path(folder, corner, "INVx1_ASAP7_75t_R")), "INVx1_ASAP7_75t_R");
        EXPECT_EQ(sources.size(), 1u);
        return sources.empty() ? 0.0 : sources.front().volts;
    };
    EXPECT_NEAR(volts("aged_tt_0p70v_100c"), 22.262e-3, 1e-6);
    EXPECT_NEAR(volts("idm_ff_0p77v_0c"), 66.786e-3, 1e-6);
    EXPECT_NEAR(volts("hdm_ss_0p63v_100c"), 22.262e-3, 1e-6);
    EXPECT_NEAR(volts("idm_ss_0p63v_100c"), 6.679e-3, 1e-6);
    EXPECT_TRUE(contains(failure_of([&] { age_stage(config, paths, "R", "fresh_tt_0p70v_100c", {"INVx1"}, config.probabilities, folder); }),
                         "is not aged"));
}

// ---------------------------------------------------------------------------
// report
// ---------------------------------------------------------------------------

TEST(AgeingReport, BothAgesAndEveryProcessCornerAreReported) {
    AgeingReport report;
    for (const auto& [process, models] : made_up_thresholds())
        for (const auto& [model, threshold] : models) report.thresholds.push_back(threshold);
    report.model = check_model(NbtiModel{});
    report.ages = age_figures(NbtiModel{});
    report.degradation = check_degradation(corner_shifts(project_config(), made_up_thresholds()));

    ASSERT_EQ(report.ages.size(), 4u);
    EXPECT_NEAR(100 * report.ages[0].shift, 7.150, 5e-4);
    EXPECT_NEAR(100 * report.ages[1].shift, 8.258, 5e-4);
    EXPECT_NEAR(100 * report.ages[2].shift, 8.642, 5e-4);
    EXPECT_NEAR(100 * report.ages[3].shift, 10.0, 1e-9);

    std::string text = format_ageing(report);
    EXPECT_TRUE(contains(text, "1e8 s (3.17 years)          duty 0.5  7.150% of Vth0")) << text;
    EXPECT_TRUE(contains(text, "3.1536e8 s (ten years)      duty 1    10.000% of Vth0")) << text;
    EXPECT_TRUE(contains(text, "R  pmos_rvt  ss  267.203 mV at 352.5 nA, 1.0372 of TT")) << text;
    EXPECT_TRUE(contains(text, "degradation check: PASS")) << text;

    std::string markdown = ageing_markdown(report, "test");
    EXPECT_TRUE(contains(markdown, "| 1e8 s (3.17 years) | 0.5 | 7.150% |")) << markdown;
    EXPECT_TRUE(contains(markdown, "| R | ff | 249.402 | 0.9681 | idm | 3 | 66.786 | 25.925% | 66.786 | 0.000% |")) << markdown;
    EXPECT_TRUE(contains(markdown, "Degradation check: PASS.")) << markdown;
}
