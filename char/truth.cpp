#include "truth.h"

#include <cctype>
#include <sstream>
#include <stdexcept>
#include <vector>

#include "walk.h"

namespace truth {

namespace {

// all times in ps; the print step of the transient is also the sampling grid
constexpr long long hold = 6000;
constexpr long long ramp = 40;
constexpr long long grid = 10;
constexpr long long tail = 1000;

// state = 4 A + 2 B + CI
int bit(int state, int input) { return (state >> (2 - input)) & 1; }
int sum(int state) { return bit(state, 0) ^ bit(state, 1) ^ bit(state, 2); }
int carry(int state) {
    int a = bit(state, 0), b = bit(state, 1), ci = bit(state, 2);
    return (a & b) | (ci & (a ^ b));
}

// levels of one input over the walk
std::vector<int> levels(const std::vector<int>& states, int input) {
    std::vector<int> out;
    for (int state : states) out.push_back(bit(state, input));
    return out;
}

std::string states_text(const std::vector<int>& states) {
    std::vector<std::string> labels;
    for (int state : states) {
        labels.push_back(std::to_string(bit(state, 0)) + std::to_string(bit(state, 1)) +
                         std::to_string(bit(state, 2)));
    }
    std::ostringstream out;
    for (size_t i = 0; i < labels.size(); ++i) out << (i % 16 == 0 ? "\n* " : " ") << labels[i];
    return out.str();
}

// the subcircuit of a cell that no library holds, or a note that signoff supplies it
std::string netlist_text(const Bench& bench) {
    if (bench.netlist.empty()) return "* " + bench.cell + " comes from the library";
    std::string text = bench.netlist;
    while (!text.empty() && (text.back() == '\n' || text.back() == '\r')) text.pop_back();
    return text;
}

}  // namespace

bool is_name(const std::string& text) {
    bool good = !text.empty();
    for (char c : text) good = good && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
    return good;
}

CoreNode parse_core_node(const std::string& text) {
    CoreNode node;
    node.inverted = !text.empty() && text[0] == '!';
    node.name = text.substr(node.inverted ? 1 : 0);
    if (!is_name(node.name)) throw std::invalid_argument("core node '" + text + "' is no net name");
    return node;
}

std::map<std::string, std::string> values(const Bench& bench) {
    std::vector<int> states = walk::every_pair(8);
    size_t steps = states.size() - 1;

    std::vector<std::string> at, from_a, from_b, from_ci, to_a, to_b, to_ci;
    std::vector<std::string> want_s, want_co, want_core_s, want_core_co;
    for (size_t k = 1; k <= steps; ++k) {
        int from = states[k - 1], to = states[k];
        at.push_back(std::to_string((static_cast<long long>(k) + 1) * hold / grid));
        from_a.push_back(std::to_string(bit(from, 0)));
        from_b.push_back(std::to_string(bit(from, 1)));
        from_ci.push_back(std::to_string(bit(from, 2)));
        to_a.push_back(std::to_string(bit(to, 0)));
        to_b.push_back(std::to_string(bit(to, 1)));
        to_ci.push_back(std::to_string(bit(to, 2)));
        want_s.push_back(std::to_string(sum(to)));
        want_co.push_back(std::to_string(carry(to)));
        want_core_s.push_back(std::to_string(sum(to) ^ int(bench.core_s.inverted)));
        want_core_co.push_back(std::to_string(carry(to) ^ int(bench.core_co.inverted)));
    }
    long long stop = (static_cast<long long>(steps) + 1) * hold + tail;

    return {
        {"CELL", bench.cell},
        {"NETLIST", netlist_text(bench)},
        {"WALK", states_text(states)},
        {"STEPS", std::to_string(steps)},
        {"STEP", walk::ns(grid)},
        {"STOP", walk::ns(stop)},
        {"PWL_A", walk::pwl(levels(states, 0), "{vdd}", hold, ramp)},
        {"PWL_B", walk::pwl(levels(states, 1), "{vdd}", hold, ramp)},
        {"PWL_CI", walk::pwl(levels(states, 2), "{vdd}", hold, ramp)},
        {"AT", walk::wrapped(at)},
        {"FROM_A", walk::wrapped(from_a)},
        {"FROM_B", walk::wrapped(from_b)},
        {"FROM_CI", walk::wrapped(from_ci)},
        {"TO_A", walk::wrapped(to_a)},
        {"TO_B", walk::wrapped(to_b)},
        {"TO_CI", walk::wrapped(to_ci)},
        {"WANT_S", walk::wrapped(want_s)},
        {"WANT_CO", walk::wrapped(want_co)},
        {"WANT_CORE_S", walk::wrapped(want_core_s)},
        {"WANT_CORE_CO", walk::wrapped(want_core_co)},
        {"CORE_S", bench.core_s.name},
        {"CORE_CO", bench.core_co.name},
    };
}

}  // namespace truth
