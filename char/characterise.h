// Liberty from ngspice runs on the extracted cells.
#pragma once

#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

#include "corners.h"
#include "liberty.h"
#include "logic.h"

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

// Everything below the input ramp's times, for the readings
struct Timeline {
    double rise_start, rise_mid, fall_start, fall_mid, stop;
};
Timeline timeline(const Settings& settings, double slew);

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

// Writes the run folders, runs ngspice, reads the results and gives the library.
// Prints the CPU and wall time of the runs to stdout.
liberty::Library library(const Settings& settings, const std::vector<std::string>& cells);

}  // namespace characterise
