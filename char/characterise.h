// Liberty from ngspice runs on the extracted cells.
#pragma once

#include <array>
#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "corners.h"
#include "liberty.h"
#include "logic.h"
#include "raw.h"
#include "wave.h"

namespace characterise {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Settings {
    corners::Corner corner;
    std::vector<double> slews, loads;           // s, F: the kit's 7 by 7 grid
    std::string max_step = "100p";              // ngspice's largest time step
    double reltol = 1e-4, trtol = 0.1;          // tighter than ngspice's own, see doc/architecture_notes.md
    double hold = 10e-9;                        // after each input ramp, for the outputs to settle
    std::filesystem::path kit;                  // $PDK_ROOT/ihp-sg13g2
    std::filesystem::path extracted;            // CELL.spice from signoff extract
    std::filesystem::path lef;                  // CELL.lef, for the area
    std::filesystem::path benches;              // arc.sp.in and leakage.sp.in
    std::filesystem::path work;                 // run folders
    int workers = 1;
    bool reuse = false;                         // read the run folders that are there, run nothing
    std::vector<std::string> history;           // cells timed from the slowest way into each starting state
    size_t survey_load = 1;                     // index into loads: the one-copy runs that rank the ways
    double same_state = 2e-3;                   // V: end states closer than this at every net are one
    // s: the holds after which a way leaves its last state, 0 for as soon as the state is entered; those
    // of them that the survey times for every way, and after which a two-step way leaves its middle state
    std::vector<double> way_holds = {0, 1e-9, 3e-9, 10e-9, 30e-9};
    std::vector<double> coarse_holds = {0, 10e-9};
    std::vector<double> middle_holds = {0};
    double refine_margin = 0.15;                // the other holds of a way within this of an arc's slowest
};

// What one copy gives for one input edge.
struct EdgeReading {
    std::map<std::string, wave::Edge> outputs;  // the outputs that switched
    double energy = 0;                          // J, internal: less the loads' half CV2
    double charge = 0;                          // C into the input pin
};
using Reading = std::vector<std::array<EdgeReading, 2>>;  // [copy][input rise, input fall]

// One copy's reading of an input edge from `from` to `to`, where the input crosses 50% at `mid`.
// The copy's nodes and sources end in _LABEL; `input_current` is the vector of the moving input's
// source. Throws Error naming `step` for an output that does not switch or settle as it should.
EdgeReading read_edge(const Settings& settings, const logic::Cell& cell, const raw::Plot& plot,
                      const std::string& label, const std::string& input_current, double load, unsigned before,
                      unsigned after, double from, double mid, double to, const std::string& step);

// The way that each arc was timed from, one line an output edge and slew (history cells only).
struct Choice {
    std::string cell, input, output;
    unsigned from = 0, to = 0;  // input states, bit k for input k
    double slew = 0;
    size_t classes = 0;         // distinct states that the ways into `from` leave
    std::string way;            // the slowest of them
    double slowest = 0, fastest = 0;  // delay over the timed classes at the survey load
    size_t timed = 0;           // classes timed for this arc
};

// One transient: an input rises then falls with the side inputs held, seven loaded copies.
struct Run {
    std::string cell;
    size_t input = 0;
    unsigned state = 0;  // side inputs; the input's own bit is 0
    size_t slew = 0;     // index into Settings::slews
    std::filesystem::path folder;
};

// the deck of a run, from the template
std::string arc_deck(const Settings& settings, const logic::Cell& cell, const std::vector<std::string>& ports,
                     const Run& run, const std::string& netlist, const std::string& template_text);

// The placeholders that every transient deck fills alike: models, temperature and solver settings
std::map<std::string, std::string> transient_values(const Settings& settings);

// Everything below the input ramp's times, for the readings
struct Timeline {
    double rise_start, rise_mid, fall_start, fall_mid, stop;
};
Timeline timeline(const Settings& settings, double slew, double start = 0.1e-9);

// Each table point's slowest side state, taken whole: its delay and its transition. Ties go to
// the first. `states` holds one arc a side state, all with the same table shape.
liberty::Timing slowest(const std::vector<const liberty::Timing*>& states);

// One run on its own, to choose the solver's step: every copy's output edges, and the run's CPU time.
struct Figure {
    std::string output;
    size_t copy = 0;
    bool input_rises = true;
    double delay = 0, slew = 0;
};
std::vector<Figure> row(const Settings& settings, const std::string& cell, const std::string& input, unsigned state,
                        size_t slew, double& cpu_seconds);

// Writes the run folders, runs ngspice, reads the results and gives the library, and the ways that
// the history cells' arcs were timed from. Prints the CPU and wall time of the runs to stdout.
liberty::Library library(const Settings& settings, const std::vector<std::string>& cells,
                         std::vector<Choice>* choices = nullptr);

}  // namespace characterise
