// ---------------------------------------------------------------------------
// ring.h  five-stage ring oscillators, fresh and aged
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "ageing/duty.h"
#include "ageing/nbti.h"
#include "characterise/tables.h"
#include "kit/kit.h"
#include "kit/reader.h"
#include "spice/pool.h"
#include "timing/fanout.h"

namespace epoch {

// one cell of a ring: its ring input and the inputs tied to a rail
struct RingCell {
    std::string cell;                  // base name
    std::map<std::string, bool> tied;  // pin -> true for VDD, false for VSS
    std::string label() const;         // NAND2xp5 B=1
};

struct RingDeck {
    int stages = 5;
    double wire = 1e-15;         // farads on each ring net
    double window = 1e-9;        // seconds, the first transient
    int tries = 6;               // doublings of the window
    int skipped = 3;             // start-up cycles
    int measured = 5;
};

// the one input that the ring drives; a tied pin the cell lacks, no free
// input or more than one fails
std::string ring_input(const Discovery& found, const RingCell& ring);

// 0.5 on the ring input, 1 on a pin tied high and 0 on one tied low, in
// the cell's input order
std::vector<double> ring_probabilities(const Discovery& found, const RingCell& ring);

// the tied state must leave one output that inverts the ring input, or an
// odd ring would not oscillate
void check_ring_stage(const Discovery& found, const RingCell& ring);

// every PMOS of the cell with its duty under the ring's probabilities and
// its shift factor x shift_at(duty, age) x Vth0 of its model
std::vector<PmosAgeing> ring_ageing(const Discovery& found, const std::string& netlist, const RingCell& ring, const NbtiModel& model,
                                    double age, const std::map<std::string, double>& thresholds);

// decks/ring.sp with the given netlist, fresh or aged
Job ring_job(const DeckContext& context, const CellContext& cell, const RingCell& ring, const RingDeck& deck, const std::string& label);

struct RingReading {
    std::vector<double> rises;   // seconds, the measured rising crossings
    double period = 0;           // seconds, over the measured cycles
    double low = 0, high = 0;    // volts, swing of the first ring net
    int tries = 0;
};

// The crossings of every measured cycle, once each and rising in time, the
// swing within 10% of each rail and @done. A ring that stalls, a stopped
// transient, an ngspice error, a transient operating point and any line
// tagged @ that the deck does not write fail.
RingReading read_ring_output(const std::string& output, const std::string& label, const RingDeck& deck, double vdd);

// ---------------------------------------------------------------------------
// the same ring from a written library
// ---------------------------------------------------------------------------

// the slews settle once no stage's output slew moves by more than this in
// a round of the ring, within ring_rounds rounds
constexpr double ring_slew_settled = 1e-16;
constexpr int ring_rounds = 100;

struct LibraryRing {
    EdgePair load;        // farads: the next input's rise or fall capacitance and the wire
    EdgePair delay;       // seconds, each stage's output edge
    EdgePair transition;  // seconds, each stage's output slew
    double period = 0;    // seconds, the sum of every stage's two delays
    int rounds = 0;
};

// The ring input's lone timing group: cell_rise and cell_fall with their
// transitions, read bilinearly. A stage's rising output waits on the
// previous stage's falling output and takes its slew, and the other way
// round. Each round goes once round the ring.
LibraryRing library_ring(const LibertyGroup& library, const LibraryHeader& header, const std::string& cell, const std::string& input,
                         const std::string& output, int stages, double wire, const std::string& where);

// ---------------------------------------------------------------------------
// figures and gates
// ---------------------------------------------------------------------------

// (fresh - aged) / fresh of the frequency; one not above 0 fails
double frequency_loss(double fresh, double aged);

// the fresh library ring's frequency within 10% of the transistor ring's
constexpr double ring_frequency_bound = 0.10;
// the aged library ring's frequency loss within a third of the transistor
// ring's loss
constexpr double ring_loss_bound = 1.0 / 3.0;

struct RingGate {
    std::string label;
    double spice = 0, library = 0;  // frequency in Hz, or loss as a share
    double error = 0;               // relative to spice, or the loss difference
    double limit = 0;
    bool pass = false;
};

RingGate frequency_gate(const std::string& label, double spice, double library);
RingGate loss_gate(const std::string& label, double spice, double library);

// the gate nearest its limit or furthest past it: greatest |error| / limit
size_t worst_gate(const std::vector<RingGate>& gates);

// The paper's tendencies: under HDM the SS ring loses more than the FF
// ring, under IDM much less, read here as less than half of it.
constexpr double idm_share = 0.5;
bool hdm_tendency(double ff_loss, double ss_loss);
bool idm_tendency(double ff_loss, double ss_loss);

// the guardband paper's Table II
struct PaperRing {
    std::string gate, process;       // INV, F
    double hdm_frequency = 0, idm_frequency = 0;  // GHz
    double hdm_1e8 = 0, idm_1e8 = 0, hdm_decade = 0, idm_decade = 0;  // %
};
const std::vector<PaperRing>& paper_rings();

// ---------------------------------------------------------------------------
// results and report
// ---------------------------------------------------------------------------

struct RingRun {
    std::string process;        // tt
    std::string model;          // fresh, hdm or idm
    double age = 0;             // seconds, 0 when fresh
    double factor = 0;          // on A
    std::string netlist;        // path simulated
    RingReading reading;
};

struct RingLibraryCheck {
    std::string fresh_library, aged_library;
    LibraryRing fresh, aged;
    RingGate frequency, loss;
};

struct RingResult {
    RingCell ring;
    std::string cell, input, output, paper_gate, flavour;
    double supply = 0;
    std::vector<PmosAgeing> pmos;  // duty at TT under the ring's probabilities, shift at the lifetime
    std::vector<RingRun> runs;
    RingLibraryCheck library;

    const RingRun& run(const std::string& process, const std::string& model, double age) const;
    double frequency(const std::string& process) const;
    double loss(const std::string& process, const std::string& model, double age) const;
};

struct RingSummary {
    std::vector<RingResult> results;
    std::vector<std::string> processes;
    std::vector<double> ages;
    double lifetime = 0;
    double max_step = 0;
    RingDeck deck;
    std::string tri_state;   // what the kit was searched for and found
    bool pass() const;
};

std::string ring_summary(const RingResult& result);
std::string ring_report(const RingSummary& summary, const std::string& run);

}  // namespace epoch
