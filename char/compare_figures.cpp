// The figures of one walk: delays, failed steps, glitches, energy, static power and core levels.
#include <algorithm>
#include <cmath>

#include "compare.h"
#include "deck.h"
#include "wave.h"

namespace compare {

namespace {

const char* input_names[] = {"a", "b", "ci"};

int bit(int state, int input) { return (state >> (2 - input)) & 1; }
int sum(int state) { return bit(state, 0) ^ bit(state, 1) ^ bit(state, 2); }
int carry(int state) {
    int a = bit(state, 0), b = bit(state, 1), ci = bit(state, 2);
    return (a & b) | (ci & (a ^ b));
}

std::string label(int state) {
    return std::to_string(bit(state, 0)) + std::to_string(bit(state, 1)) + std::to_string(bit(state, 2));
}

// every 50% crossing of a window, either way, placed on the straight line between its points
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& y, double level,
                              double from, double to) {
    std::vector<double> found;
    for (size_t j = 0; j + 1 < time.size(); ++j) {
        if (time[j + 1] <= from) continue;
        if (time[j] >= to) break;
        bool up = y[j] < level && y[j + 1] >= level, down = y[j] > level && y[j + 1] <= level;
        if (!up && !down) continue;
        double t = time[j] + (level - y[j]) * (time[j + 1] - time[j]) / (y[j + 1] - y[j]);
        if (t >= from && t <= to) found.push_back(t);
    }
    return found;
}

struct Delays {
    std::vector<double> rise, fall;
};

// min, max and spread of each edge and both, in ps, or none for an empty set
void add_spread(std::vector<Figure>& figures, const std::string& prefix, const Delays& delays, bool with_min) {
    std::vector<double> both = delays.rise;
    both.insert(both.end(), delays.fall.begin(), delays.fall.end());
    const std::pair<const char*, const std::vector<double>*> edges[] = {
        {"rise", &delays.rise}, {"fall", &delays.fall}, {"both", &both}};
    for (const auto& [edge, values] : edges) {
        std::string name = prefix + "_" + edge + "_";
        if (values->empty()) {
            if (with_min) figures.push_back(Figure{name + "min_ps", 0, "none"});
            figures.push_back(Figure{name + "max_ps", 0, "none"});
            figures.push_back(Figure{name + "spread_ps", 0, "none"});
            continue;
        }
        auto [low, high] = std::minmax_element(values->begin(), values->end());
        if (with_min) figures.push_back(Figure{name + "min_ps", *low * 1e12, ""});
        figures.push_back(Figure{name + "max_ps", *high * 1e12, ""});
        figures.push_back(Figure{name + "spread_ps", (*high - *low) * 1e12, ""});
    }
}

// mean power over [from, to]
double mean(const std::vector<double>& time, const std::vector<double>& power, double from, double to) {
    return wave::integral(time, power, from, to) / (to - from);
}

}  // namespace

// A state's end-of-hold power is settled when it lies within this share of its operating-point
// power, or within the floor for states that draw next to nothing.
constexpr double settled_share = 0.05;
constexpr double settled_floor = 0.1e-6;  // W

std::vector<Figure> measure(const raw::Plot& walk, const raw::Plot& op, const Design& design, double vdd,
                            const std::string& where) {
    std::vector<int> walk_states = states();
    size_t steps = walk_states.size() - 1;
    double hold = hold_ps * 1e-12, half = 0.5 * vdd;
    const auto& time = walk["time"];
    double stop = static_cast<double>(walk_states.size()) * hold;
    if (time.back() < stop * (1 - 1e-6))
        throw Error(where + ": the walk stops at " + deck::number(time.back()) + " s, short of " + deck::number(stop));

    // operating points: one copy a state
    if (op.points() != 1) throw Error(where + ": the operating point file has " + std::to_string(op.points()) + " points");
    std::vector<double> op_vdd(8), op_vddi(8);
    for (int state = 0; state < 8; ++state) {
        std::string k = std::to_string(state);
        op_vdd[state] = -vdd * op["i(vdd_" + k + ")"][0];
        op_vddi[state] = -vdd * op["i(vddi_" + k + ")"][0];
    }

    const auto& current_vdd = walk["i(vdd)"];
    const auto& current_vddi = walk["i(vddi)"];
    std::vector<double> power_vdd, power_vddi, power;
    for (size_t j = 0; j < time.size(); ++j) {
        power_vdd.push_back(-vdd * current_vdd[j]);
        power_vddi.push_back(-vdd * current_vddi[j]);
        power.push_back(power_vdd.back() + power_vddi.back());
    }

    const std::vector<double>* outputs[] = {&walk["v(s)"], &walk["v(co)"]};
    const char* output_names[] = {"s", "co"};
    Delays single_in[2], single_pin[2], multi[2];
    int failed = 0, glitch_steps[2] = {0, 0};
    double widest[2] = {0, 0};
    std::vector<double> energy, energy_vddi;
    std::vector<double> end_power(8, 0);
    std::vector<bool> entered(8, false);
    double core_low[2] = {-1e3, -1e3}, core_high[2] = {1e3, 1e3};
    bool core_low_seen[2] = {false, false}, core_high_seen[2] = {false, false};

    for (size_t k = 1; k <= steps; ++k) {
        int from = walk_states[k - 1], to = walk_states[k];
        double start = static_cast<double>(k) * hold, end = start + hold;
        std::string step = "step " + std::to_string(k) + " (" + label(from) + " -> " + label(to) + ")";

        // input edges at the buffers' inputs and at the slice's pins; the last one counts
        int changed = 0;
        double at_input = -1, at_pin = -1;
        for (int input = 0; input < 3; ++input) {
            if (bit(from, input) == bit(to, input)) continue;
            ++changed;
            bool rising = bit(to, input);
            std::string name = input_names[input];
            auto source = wave::crossing(time, walk["v(in_" + name + ")"], half, rising, start, end, false);
            auto pin = wave::crossing(time, walk["v(" + name + ")"], half, rising, start, end, true);
            if (!source || !pin) throw Error(where + ": " + step + ": input " + name + " never crosses 50%");
            at_input = std::max(at_input, *source);
            at_pin = std::max(at_pin, *pin);
        }

        // outputs
        bool step_failed = false;
        for (int o = 0; o < 2; ++o) {
            const auto& volts = *outputs[o];
            int old_level = o == 0 ? sum(from) : carry(from), new_level = o == 0 ? sum(to) : carry(to);
            double last = wave::at(time, volts, end);
            if (std::abs(last - new_level * vdd) > 0.1 * vdd) {
                step_failed = true;
                continue;
            }
            auto found = crossings(time, volts, half, start, end);
            size_t needed = old_level != new_level ? 1 : 0;
            if (found.size() > needed) {
                ++glitch_steps[o];
                for (size_t c = 0; c + 1 < found.size(); c += 2) widest[o] = std::max(widest[o], found[c + 1] - found[c]);
            }
            bool started_old = (wave::at(time, volts, start) > half) == static_cast<bool>(old_level);
            if (!needed || !started_old) continue;
            auto edge = wave::crossing(time, volts, half, new_level, start, end, true);
            if (!edge) throw Error(where + ": " + step + ": " + output_names[o] + " settles but never crosses 50%");
            Delays* in_set = changed == 1 ? &single_in[o] : &multi[o];
            (new_level ? in_set->rise : in_set->fall).push_back(*edge - at_input);
            if (changed == 1) (new_level ? single_pin[o].rise : single_pin[o].fall).push_back(*edge - at_pin);
        }
        failed += step_failed;

        // energy over the whole hold, less what the new state draws standing
        double drawn_vdd = wave::integral(time, power_vdd, start, end) - op_vdd[to] * hold;
        double drawn_vddi = wave::integral(time, power_vddi, start, end) - op_vddi[to] * hold;
        if (drawn_vdd + drawn_vddi < 0)
            throw Error(where + ": " + step + ": negative energy " + deck::number((drawn_vdd + drawn_vddi) * 1e15) +
                        " fJ");
        energy.push_back(drawn_vdd + drawn_vddi);
        energy_vddi.push_back(drawn_vddi);

        // the entry whose last 2 ns lie furthest from the operating point
        double settled = mean(time, power, end - 2e-9, end);
        double standing = op_vdd[to] + op_vddi[to];
        if (!entered[to] || std::abs(settled - standing) > std::abs(end_power[to] - standing)) end_power[to] = settled;
        entered[to] = true;

        // bare core levels 6 ns after the edge
        if (!design.core) continue;
        const truth::CoreNode* nodes[] = {&design.core_s, &design.core_co};
        for (int o = 0; o < 2; ++o) {
            int want = (o == 0 ? sum(to) : carry(to)) ^ static_cast<int>(nodes[o]->inverted);
            double level = wave::at(time, walk["v(xdut." + nodes[o]->name + ")"], end);
            if (want) {
                core_high[o] = std::min(core_high[o], level);
                core_high_seen[o] = true;
            } else {
                core_low[o] = std::max(core_low[o], level);
                core_low_seen[o] = true;
            }
        }
    }

    std::vector<Figure> figures;
    for (int o = 0; o < 2; ++o) {
        std::string name = output_names[o];
        add_spread(figures, name + "_delay_in", single_in[o], true);
        add_spread(figures, name + "_delay_pin", single_pin[o], true);
        add_spread(figures, name + "_multi", multi[o], false);
    }
    figures.push_back(Figure{"failed_steps", static_cast<double>(failed), ""});
    for (int o = 0; o < 2; ++o) {
        std::string name = output_names[o];
        figures.push_back(Figure{name + "_glitch_steps", static_cast<double>(glitch_steps[o]), ""});
        if (glitch_steps[o]) figures.push_back(Figure{name + "_glitch_widest_ps", widest[o] * 1e12, ""});
        else figures.push_back(Figure{name + "_glitch_widest_ps", 0, "none"});
    }

    auto mean_of = [](const std::vector<double>& values) {
        double total = 0;
        for (double value : values) total += value;
        return total / static_cast<double>(values.size());
    };
    figures.push_back(Figure{"energy_mean_fj", mean_of(energy) * 1e15, ""});
    figures.push_back(Figure{"energy_max_fj", *std::max_element(energy.begin(), energy.end()) * 1e15, ""});
    figures.push_back(Figure{"energy_vddi_mean_fj", mean_of(energy_vddi) * 1e15, ""});
    figures.push_back(Figure{"energy_vddi_max_fj", *std::max_element(energy_vddi.begin(), energy_vddi.end()) * 1e15, ""});

    std::string unsettled;
    std::vector<double> static_total, static_vddi;
    for (int state = 0; state < 8; ++state) {
        double standing = op_vdd[state] + op_vddi[state];
        static_total.push_back(standing);
        static_vddi.push_back(op_vddi[state]);
        figures.push_back(Figure{"state_" + label(state) + "_op_uw", standing * 1e6, ""});
        figures.push_back(Figure{"state_" + label(state) + "_end_uw", end_power[state] * 1e6, ""});
        if (std::abs(end_power[state] - standing) > std::max(settled_share * std::abs(standing), settled_floor))
            unsettled += (unsettled.empty() ? "" : " ") + label(state);
    }
    figures.push_back(Figure{"unsettled_states", 0, unsettled.empty() ? "none" : unsettled});
    figures.push_back(Figure{"static_max_uw", *std::max_element(static_total.begin(), static_total.end()) * 1e6, ""});
    figures.push_back(Figure{"static_mean_uw", mean_of(static_total) * 1e6, ""});
    figures.push_back(Figure{"static_vddi_max_uw", *std::max_element(static_vddi.begin(), static_vddi.end()) * 1e6, ""});
    figures.push_back(Figure{"static_vddi_mean_uw", mean_of(static_vddi) * 1e6, ""});

    const char* core_names[] = {"core_s", "core_co"};
    for (int o = 0; o < 2; ++o) {
        std::string name = core_names[o];
        if (!design.core) {
            figures.push_back(Figure{name + "_low_max_v", 0, "n/a"});
            figures.push_back(Figure{name + "_high_min_v", 0, "n/a"});
            continue;
        }
        if (!core_low_seen[o] || !core_high_seen[o]) throw Error(where + ": the walk never reads both core levels");
        figures.push_back(Figure{name + "_low_max_v", core_low[o], ""});
        figures.push_back(Figure{name + "_high_min_v", core_high[o], ""});
    }
    return figures;
}

}  // namespace compare
