// The comparison bench: every design on the 56-pair walk, with its drivers, at each corner.
#pragma once

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "corners.h"
#include "raw.h"
#include "truth.h"

namespace compare {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Design {
    std::string name;
    std::string subcircuit;
    std::string netlist;             // "extracted" or a file
    std::vector<std::string> parts;  // empty for a schematic with no layout
    bool core = false;
    truth::CoreNode core_s, core_co;
    int published = -1;              // devices of the published circuit, -1 for none
};

// the designs file: one line a design, # comments
std::vector<Design> parse_designs(const std::string& text, const std::string& where);

struct Settings {
    std::vector<corners::Corner> corners;
    std::string max_step = "100p";
    double reltol = 1e-4, trtol = 0.1;
    std::filesystem::path kit;        // $PDK_ROOT/ihp-sg13g2
    std::filesystem::path extracted;  // netlists of signoff extract, kit cells included
    std::filesystem::path lef;        // our LEF, one file a cell
    std::filesystem::path kit_lef;    // the kit's cell LEF
    std::filesystem::path widths;     // ovgen --measure output
    std::filesystem::path benches;    // compare.sp.in and compare_op.sp.in
    std::filesystem::path work;       // run folders, work/CORNER/DESIGN/{walk,op}
    int workers = 1;
    bool reuse = false;               // read the run folders that are there, run nothing
};

// One figure of a design. A figure that has no value carries a word in `text` (none, n/a).
struct Figure {
    std::string name;
    double value = 0;
    std::string text;
};

struct Row {
    std::string design;
    std::vector<Figure> figures;
    bool laid_out = false;  // ranked; a schematic with no layout is not
};

// what one corner's walk and operating points give for one design
std::vector<Figure> measure(const raw::Plot& walk, const raw::Plot& op, const Design& design, double vdd,
                            const std::string& where);

// a design's decks
std::string walk_deck(const Settings& settings, const corners::Corner& corner, const Design& design,
                      const std::string& includes, const std::string& template_text);
std::string op_deck(const Settings& settings, const corners::Corner& corner, const Design& design,
                    const std::string& includes, const std::string& template_text);

// the walk's timing, in ps
constexpr long long hold_ps = 6000;
constexpr long long ramp_ps = 40;

// state = 4 A + 2 B + CI; the walk's states in order
std::vector<int> states();

// Runs every design at every corner in one pool and gives the rows of each corner.
std::map<std::string, std::vector<Row>> run(const Settings& settings, const std::vector<Design>& designs);

// design,figure,value
std::string csv(const std::vector<Row>& rows, const std::string& corner);

// the order of the designs that have a layout, by the figures that the table ranks
std::string ranking(const std::vector<Row>& rows, const std::string& corner);

}  // namespace compare
