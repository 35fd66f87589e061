// Liberty runs of cells whose cores hold charge: each arc from the slowest way into its starting state.
#pragma once

#include <filesystem>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "characterise.h"
#include "pool.h"
#include "raw.h"

namespace history {

// A way into a state: the DC point of states[0], then every later state entered in turn. Each
// entered state is held from the end of its ramp until the next ramp starts, holds[k - 1] for
// states[k], which a study fills in as it runs the way. The last state is the one that the way
// leads into.
struct Way {
    std::vector<unsigned> states;
    std::vector<double> holds;  // s
};

// Every way into `target` over `inputs` inputs, in a fixed order: its own DC point, one step from
// the DC point of each other state, and two single-input steps from the DC point of any state
// (back to the target included). Seventeen for three inputs.
std::vector<Way> ways(unsigned target, size_t inputs);

// "DC 011", "011 > 110 (0.42 ns)", "011 > 111 (0.5 ns) > 110 (0.61 ns)", with the inputs in the
// cell's order and each hold that the way has
std::string describe(const Way& way, size_t inputs);

// A cell's charge where a way leaves it: every net of the cell and its outputs, in volts. A way of
// one state is that state's DC point, the end of the longest hold.
struct State {
    Way way;
    std::map<std::string, double> volts;
    size_t sample = 0;  // the way hold, by its index in the settings, after which the way left it
};

// Whether two states of one input state agree within `tolerance` volts at every net.
bool same(const State& first, const State& second, double tolerance);

// The first state of each class of states that agree within `tolerance`, in the order given.
std::vector<State> distinct(const std::vector<State>& states, double tolerance);

// Of the ways given with the delay of each output that they time, those whose delay of some
// output comes within `margin` (a fraction) of that output's slowest.
using Timed = std::pair<std::string, std::map<std::string, double>>;
std::set<std::string> near(const std::vector<Timed>& timed, double margin);

// Index of the largest value; ties go to the first.
size_t slowest(const std::vector<double>& delays);

// The nets of a cell's subcircuit that are not its ports, from its device and capacitor lines.
std::vector<std::string> internal_nets(const std::string& netlist, const std::string& cell, const std::string& where);

// The ways report as CSV, one line an output edge and slew.
std::string report(const std::vector<characterise::Choice>& choices);

// rounds of runs that a study takes: one step from each DC point, the second steps, the survey of
// the coarse holds, the other holds near the slowest, the tables
constexpr size_t stages = 5;

// One cell at one slew. Each call of next() reads the runs of the stage before and writes the
// decks of the next: the states that one step from each DC point leaves, the states of the two-step
// ways, a one-copy run at the survey load from every distinct state of the coarse holds, the same
// from the other holds of the ways that came near the slowest, and the table runs from the
// slowest. It gives no more jobs once the table runs are read.
class Study {
public:
    Study(const characterise::Settings& settings, const logic::Cell& cell, const std::vector<std::string>& ports,
          const std::vector<std::string>& nets, const std::filesystem::path& netlist, size_t slew,
          const std::string& template_text);

    // `init` is the kit's start-up file for the run folders
    std::vector<pool::Job> next(const std::string& init);

    // the table runs of one input and side state as library() reads a plain run: [copy][rise, fall].
    // At the quickest slew the lightest load's input charge is the one from the DC point, so that
    // the pin capacitance is that of a settled cell.
    characterise::Reading reading(size_t input, unsigned state) const;

    const std::vector<characterise::Choice>& choices() const { return choices_; }

private:
    // Copies a deck: ngspice's set-up and its operating point with .ic lines grow faster than the
    // copies, so a stage is split into decks of this size.
    static constexpr size_t deck_copies = 14;

    // s: where every copy's input ramp starts, short so that a copy started from a state adds
    // little to its hold
    static constexpr double restart = 10e-12;

    // one copy in a deck: from a state, one step of the inputs, at one load
    struct Copy {
        State start;  // a way of one state starts at that state's DC point, any other from its volts
        unsigned to = 0;
        size_t load = 0;
    };

    bool output(const std::string& net) const;
    // a net of one copy as a vector, "v(s_3)" or "v(x3.h)"
    std::string probe(const std::string& net, const std::string& copy) const;
    characterise::Timeline timeline() const;
    double stop(bool nets) const;
    std::string deck(const std::string& title, const std::vector<Copy>& copies, bool nets) const;
    std::vector<pool::Job> stage(const std::string& name, const std::string& title, const std::vector<Copy>& copies,
                                 bool nets, const std::string& init) const;
    std::vector<raw::Plot> plots(const std::string& name, size_t copies, bool nets) const;
    std::vector<State> starts(const std::vector<raw::Plot>& plots, const std::string& name,
                              const std::vector<Copy>& copies) const;
    std::vector<std::vector<State>> ends(const std::vector<raw::Plot>& plots, const std::string& name,
                                         const std::vector<Copy>& copies) const;
    std::filesystem::path raw_file(const std::string& name, size_t copy) const;
    characterise::EdgeReading edge(const std::vector<raw::Plot>& plots, const std::string& name,
                                   const std::vector<Copy>& copies, size_t copy) const;

    // one step of one input from a state, at the survey load
    struct Measured {
        State start;
        size_t input = 0;
        characterise::EdgeReading reading;
    };
    void measure(const std::vector<raw::Plot>& plots, const std::string& name, const std::vector<Copy>& copies);
    const Measured* measured(const State& state, size_t input) const;
    bool coarse(const State& state) const;
    void refine();
    void choose();
    void read_tables();

    // one table row: a copy a load, or -1 where the state's survey run serves
    struct Row {
        unsigned from = 0;
        size_t input = 0;
        State start;
        std::vector<long> copies;
    };

    const characterise::Settings& settings_;
    logic::Cell cell_;
    std::vector<std::string> ports_, nets_;  // nets_: the cell's own nets and its outputs, lower case
    std::filesystem::path netlist_, folder_;
    size_t slew_;
    std::string template_;
    int step_ = 0;

    std::vector<Copy> first_, second_, survey_, refine_, table_;
    std::vector<Row> rows_;
    // (input, state before the edge): at the quickest slew, the copy at the lightest load from the
    // DC point, whose input charge gives the pin capacitance, and that charge
    std::map<std::pair<size_t, unsigned>, size_t> settled_copies_;
    std::map<std::pair<size_t, unsigned>, double> settled_charges_;
    std::vector<Measured> measured_;
    std::map<unsigned, State> dc_;                          // by input state, with its volts
    // (from, to): one step from the DC point, at each way hold
    std::map<std::pair<unsigned, unsigned>, std::vector<State>> entered_;
    std::vector<size_t> middle_;  // indices of the middle holds in way_holds
    std::map<unsigned, std::vector<State>> classes_;          // by input state; the DC point first
    std::map<std::pair<unsigned, size_t>, std::vector<size_t>> picks_;  // (state, input): classes for the tables
    std::map<std::pair<size_t, unsigned>, characterise::Reading> readings_;
    std::vector<characterise::Choice> choices_;
};

}  // namespace history
