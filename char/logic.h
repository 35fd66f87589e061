// Cell functions and the arcs that follow from them.
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace logic {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A Liberty function over named inputs: ! ^ & | and parentheses, with C's precedence
// (! before &, & before ^, ^ before |). Throws for a name it is not given or a stray character.
bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs);

struct Cell {
    std::string name;
    std::vector<std::string> inputs, outputs;
    std::map<std::string, std::string> functions;  // Liberty function of each output
    bool physical = false;                          // taps and fill: no pins, no timing

    // input state: bit k is inputs[k]
    bool output(const std::string& pin, unsigned state) const;
};

// the cells ovchar knows, by name; throws for any other
Cell describe(const std::string& name);

// One conditional arc: output against input with every other input held at `state`'s values.
struct Arc {
    std::string output, input;
    unsigned state;  // the side inputs' values; the input's own bit is 0
    bool positive;   // output rises with the input
};

// every input, side state and output in which the output follows the input
std::vector<Arc> arcs(const Cell& cell);

// Liberty `when` of a state over the given inputs, skipping `except`: "A&!B"
std::string when(const Cell& cell, unsigned state, const std::string& except);

// the same as an SDF condition: "(A == 1'b1) && (B == 1'b0)"
std::string sdf_condition(const Cell& cell, unsigned state, const std::string& except);

}  // namespace logic
