// Liberty: the library that ovchar measures, its writer, and a reader of the group syntax.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace liberty {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Figures are held in seconds, farads, watts and joules, and written in the kit's units
// (ns, pF, pW and pJ for internal energy).
struct Table {
    std::vector<double> slews, loads;
    std::vector<std::vector<double>> values;  // [slew][load]
};

struct Timing {
    std::string related, when, sdf_cond, sense;  // sense: positive_unate, negative_unate or non_unate
    Table cell_rise, rise_transition, cell_fall, fall_transition;
};

struct Power {
    std::string related, when;
    Table rise, fall;
};

struct Capacitance {
    double rise = 0, fall = 0;
    double rise_low = 0, rise_high = 0, fall_low = 0, fall_high = 0;
};

struct Pin {
    std::string name, direction, function;
    Capacitance capacitance;  // inputs only
    std::vector<Timing> timing;
    std::vector<Power> power;
};

struct Leakage {
    std::string when;
    double watts = 0;
};

struct Cell {
    std::string name;
    double area_um2 = 0;
    bool physical = false;
    std::vector<Leakage> leakage;  // one an input state
    std::vector<Pin> pins;
};

struct Library {
    std::string name, process;
    double vdd = 0, temp = 0;
    std::vector<double> slews, loads;  // the table template
    std::vector<std::string> comments;
    std::vector<Cell> cells;
};

std::string write(const Library& library);

// a group or attribute of a Liberty file, as written
struct Group {
    std::string kind;                                  // library, cell, pin, timing, ...
    std::vector<std::string> args;                     // inside the parentheses, unquoted
    std::map<std::string, std::string> attributes;     // simple: name : value ;
    std::multimap<std::string, std::vector<std::string>> complex;  // name (a, b) ;
    std::vector<Group> groups;

    std::vector<const Group*> all(const std::string& kind) const;
    const Group* first(const std::string& kind, const std::string& arg = "") const;
    std::string get(const std::string& name) const;  // throws if missing
};

// Throws liberty::Error with the line for anything it can't read.
Group read(const std::string& text);

// "0.1, 0.2" into numbers
std::vector<double> numbers(const std::string& list);

}  // namespace liberty
