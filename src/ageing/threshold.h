// ---------------------------------------------------------------------------
// threshold.h  constant-current threshold of a PMOS flavour
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "spice/pool.h"

namespace epoch {

struct FinGeometry {
    double hfin = 0, tfin = 0;  // metres
};

// HFIN and TFIN of one card; a missing card, a missing or repeated key or
// a value that is not above 0 fails
FinGeometry fin_geometry(const std::string& model_text, const std::string& model, const std::string& source);

// 100 nA x Weff / L in amperes, Weff = 2 x HFIN + TFIN
double threshold_current(const FinGeometry& fin, double length);

// magnitudes throughout: volts, metres, amperes, and degrees C
struct ThresholdSweep {
    std::string model;
    std::string process;           // ff, tt or ss, for messages alone
    double temperature = 100;
    double length      = 20e-9;
    double vds         = 0.05;
    double stop        = 0.70;
    double step        = 0.5e-3;
    double current     = 0;
};

// model, process where given, and temperature, for messages
std::string threshold_label(const ThresholdSweep& sweep);

// decks/vth.sp for one flavour; the check reads and fits the output
Job threshold_job(const std::string& decks_folder, const std::string& models_path, const ThresholdSweep& sweep);

struct SweepPoint {
    double vgs = 0, id = 0;  // magnitudes
};

// every @iv point in order, then @done with their count; an error line, a
// missing, repeated, garbled or out-of-order point, a |Vgs| that does not
// rise, fewer than five points or no @done fails with the label named
std::vector<SweepPoint> read_threshold_output(const std::string& output, const std::string& label);

// |Vgs| in volts at which |Id| reaches current: a least-squares quadratic
// of ln |Id| over the five points nearest the crossing, solved inside the
// bracketing interval. A sweep that starts at or above the current, never
// reaches it or falls back below it fails.
double fit_threshold(const std::vector<SweepPoint>& points, double current, const std::string& label);

// the output read, checked to cover exactly the sweep asked for, and fitted
double measured_threshold(const std::string& output, const ThresholdSweep& sweep);

// ---------------------------------------------------------------------------
// subcircuit device in a library section
// ---------------------------------------------------------------------------

// Width and length are in the kit's instance units, which its library sets
// with .option scale; volts and degrees C elsewhere.
struct DeviceSweep {
    std::string library;         // model file read by section
    std::string section;
    std::string device;          // PMOS subcircuit
    double width       = 0;
    double length      = 0;
    double scale       = 1e-6;   // metres per instance unit
    double temperature = 100;
    double vds         = 0.05;
    double stop        = 0;
    double step        = 0.5e-3;
};

// 100 nA x W / L in amperes
double device_current(const DeviceSweep& sweep);

// the same sweep in the form that the reader and the fit take
ThresholdSweep device_threshold_sweep(const DeviceSweep& sweep);

// decks/vth_device.sp for one section, loading it once
Job device_threshold_job(const std::string& decks_folder, const DeviceSweep& sweep);

// the instance scale that ngspice reports, 1 where it reports none; two
// different reports fail
double reported_scale(const std::string& output, const std::string& label);

// the output read and fitted; a scale other than the sweep's fails, since
// the width and length would then not be what was asked for
double measured_device_threshold(const std::string& output, const DeviceSweep& sweep);

}  // namespace epoch
