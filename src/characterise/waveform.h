// ---------------------------------------------------------------------------
// waveform.h  the input edge of every deck
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "kit/kit.h"

namespace epoch {

// one edge as the times at which it has made each share of its swing; the
// shares rise from 0 to 1 for a falling edge too (a falling input stands at
// vdd x (1 - share))
struct EdgeShape {
    std::vector<double> times;   // seconds from the first point, rising
    std::vector<double> shares;  // from 0 to 1, rising
};

// the input edge of every deck that is compared with the library; with no
// shape, a straight ramp
struct DriverWaveform {
    EdgeShape rise, fall;
    std::string source;  // the run that made it, for the library's comment
    bool shaped() const { return !rise.times.empty(); }
};

// the shares at which decks/driver_waveform.sp reads each output edge; the
// first is taken as the edge's start (share 0) and the last as its end (1)
const std::vector<double>& waveform_shares();

// a shape whose times do not rise, whose shares do not rise from 0 to 1 or
// whose lists differ in length fails
void check_shape(const EdgeShape& shape, const std::string& where);

// the shape's times in units of the table slew, from 0: stretched so that
// the library's slew thresholds of the edge lie slew_derate apart. A
// straight ramp from 10% to 90% at derate 1 gives 0 and 1.25.
std::vector<double> slew_times(const EdgeShape& shape, const LibraryHeader& header, bool rising);

// both edges as one ramp of a straight edge (no shape): times 0 and 1,
// shares 0 and 1
EdgeShape straight_edge();

// the edge's input threshold crossing in units of the table slew from the
// edge's start
double threshold_time(const EdgeShape& shape, const LibraryHeader& header, bool rising);

// the driver deck's output: "@share rise|fall K SECONDS" for every share,
// then @done; a missing, repeated, garbled or falling time fails
DriverWaveform read_driver_waveform_output(const std::string& output, const std::string& label);

}  // namespace epoch
