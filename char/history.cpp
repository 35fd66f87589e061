#include "history.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <tuple>

#include "deck.h"
#include "fill.h"
#include "raw.h"

namespace fs = std::filesystem;

namespace history {

using characterise::Error;
using deck::located;
using deck::lower;
using deck::number;

namespace {

std::vector<unsigned> neighbours(unsigned state, size_t inputs) {
    std::vector<unsigned> found;
    for (size_t k = 0; k < inputs; ++k) found.push_back(state ^ (1u << k));
    return found;
}

std::string bits(unsigned state, size_t inputs) {
    std::string text;
    for (size_t k = 0; k < inputs; ++k) text += (state >> k) & 1u ? '1' : '0';
    return text;
}

// the lines of a subcircuit, continuation lines joined and comments dropped
std::vector<std::string> body(const std::string& netlist, const std::string& cell, const std::string& where,
                              std::string& header) {
    std::vector<std::string> lines;
    std::istringstream text(netlist);
    bool inside = false;
    for (std::string line; std::getline(text, line);) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first) || first[0] == '*') continue;
        if (first == "+") {
            std::string rest;
            std::getline(words, rest);
            if (inside) (lines.empty() ? header : lines.back()) += " " + rest;
            continue;
        }
        std::string keyword = lower(first);
        if (!inside) {
            std::string name;
            if (keyword == ".subckt" && words >> name && name == cell) {
                inside = true;
                header = line;
            }
            continue;
        }
        if (keyword == ".ends") return lines;
        lines.push_back(line);
    }
    throw Error(where + (inside ? ": .subckt " + cell + " has no .ends" : " has no .subckt " + cell));
}

}  // namespace

std::vector<Way> ways(unsigned target, size_t inputs) {
    std::vector<Way> found{{{target}}};
    for (unsigned from = 0; from < (1u << inputs); ++from)
        if (from != target) found.push_back({{from, target}});
    for (unsigned middle : neighbours(target, inputs))
        for (unsigned start : neighbours(middle, inputs)) found.push_back({{start, middle, target}});
    return found;
}

std::string describe(const Way& way, size_t inputs) {
    if (way.states.size() == 1) return "DC " + bits(way.states[0], inputs);
    std::string text;
    for (unsigned state : way.states) text += (text.empty() ? "" : " > ") + bits(state, inputs);
    return text;
}

bool same(const State& first, const State& second, double tolerance) {
    if (first.volts.size() != second.volts.size()) throw Error("two end states with different nets");
    for (const auto& [net, volts] : first.volts) {
        auto other = second.volts.find(net);
        if (other == second.volts.end()) throw Error("two end states with different nets");
        if (std::abs(volts - other->second) > tolerance) return false;
    }
    return true;
}

std::vector<State> distinct(const std::vector<State>& states, double tolerance) {
    std::vector<State> kept;
    for (const auto& state : states) {
        bool known = false;
        for (const auto& other : kept) known = known || same(state, other, tolerance);
        if (!known) kept.push_back(state);
    }
    return kept;
}

size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw Error("no delays to choose from");
    size_t found = 0;
    for (size_t k = 1; k < delays.size(); ++k)
        if (delays[k] > delays[found]) found = k;
    return found;
}

std::vector<std::string> internal_nets(const std::string& netlist, const std::string& cell, const std::string& where) {
    std::string header;
    std::vector<std::string> lines = body(netlist, cell, where, header);
    std::set<std::string> ports;
    {
        std::istringstream words(header);
        std::string word;
        words >> word >> word;
        while (words >> word) ports.insert(lower(word));
    }
    std::set<std::string> nets;
    for (const auto& line : lines) {
        std::vector<std::string> words;
        std::istringstream split(line);
        for (std::string word; split >> word;) words.push_back(word);
        char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(words[0][0])));
        size_t count = 0;
        if (kind == 'c' || kind == 'r' || kind == 'd' || kind == 'l') count = 2;
        else if (kind == 'm') count = 4;
        else if (kind == 'x') {
            // nodes run up to the subcircuit's name, the last word without '='
            size_t name = 0;
            for (size_t k = 1; k < words.size(); ++k)
                if (words[k].find('=') == std::string::npos) name = k;
            if (name < 2) throw Error(where + ": no nodes in '" + line + "'");
            count = name - 1;
        } else {
            throw Error(where + ": a line of " + cell + " that ovchar can't read: '" + line + "'");
        }
        if (words.size() < count + 2) throw Error(where + ": too few nodes in '" + line + "'");
        for (size_t k = 1; k <= count; ++k) {
            std::string net = lower(words[k]);
            if (!ports.count(net) && net != "0") nets.insert(net);
        }
    }
    return {nets.begin(), nets.end()};
}

Study::Study(const characterise::Settings& settings, const logic::Cell& cell, const std::vector<std::string>& ports,
             const std::vector<std::string>& nets, const fs::path& netlist, size_t slew,
             const std::string& template_text)
    : settings_(settings), cell_(cell), ports_(ports), nets_(nets), netlist_(netlist),
      folder_(settings.work / settings.corner.name / cell.name / ("ways_s" + std::to_string(slew))), slew_(slew),
      template_(template_text) {
    for (const auto& pin : cell_.outputs) nets_.push_back(lower(pin));
}

bool Study::output(const std::string& net) const {
    return std::any_of(cell_.outputs.begin(), cell_.outputs.end(), [&](const auto& pin) { return lower(pin) == net; });
}

std::string Study::deck(const std::string& title, const std::vector<Copy>& copies, bool nets) const {
    double vdd = settings_.corner.vdd, ramp = settings_.slews.at(slew_) / 0.6;
    characterise::Timeline line = characterise::timeline(settings_, settings_.slews.at(slew_));
    std::string text, ic, save;
    auto level = [&](bool high) { return high ? number(vdd) : std::string("0"); };
    for (size_t n = 0; n < copies.size(); ++n) {
        const Copy& copy = copies[n];
        std::string k = std::to_string(n);
        unsigned from = copy.start.way.states.back();
        text += "vdd_" + k + " vdd_" + k + " 0 " + number(vdd) + "\nvss_" + k + " vss_" + k + " 0 0\n";
        for (size_t input = 0; input < cell_.inputs.size(); ++input) {
            bool before = (from >> input) & 1u, after = (copy.to >> input) & 1u;
            std::string node = lower(cell_.inputs[input]) + "_" + k;
            text += "v" + node + " " + node + " 0 ";
            if (before == after) text += level(before) + "\n";
            else
                text += "pwl(0 " + level(before) + " " + number(line.rise_start) + " " + level(before) + " " +
                        number(line.rise_start + ramp) + " " + level(after) + ")\n";
        }
        std::string instance = "x" + k;
        for (const auto& port : ports_) {
            bool input = std::find(cell_.inputs.begin(), cell_.inputs.end(), port) != cell_.inputs.end();
            if (!input && !cell_.functions.count(port) && port != "VDD" && port != "VSS")
                throw Error(cell_.name + " has a port " + port + " that ovchar can't drive");
            instance += " " + lower(port) + "_" + k;
        }
        text += instance + " " + cell_.name + "\n";
        for (const auto& pin : cell_.outputs)
            text += "c" + lower(pin) + "_" + k + " " + lower(pin) + "_" + k + " 0 " +
                    number(settings_.loads.at(copy.load)) + "\n";

        if (copy.start.way.states.size() > 1) {
            ic += ".ic";
            for (const auto& [net, volts] : copy.start.volts)
                ic += " v(" + (output(net) ? net + "_" + k : "x" + k + "." + net) + ")=" + number(volts);
            ic += "\n";
        }

        save += "save i(vdd_" + k + ") i(vss_" + k + ")";
        for (const auto& pin : cell_.outputs) save += " v(" + lower(pin) + "_" + k + ")";
        for (size_t input = 0; input < cell_.inputs.size(); ++input)
            if (((from ^ copy.to) >> input) & 1u) save += " i(v" + lower(cell_.inputs[input]) + "_" + k + ")";
        if (nets)
            for (const auto& net : nets_)
                if (!output(net)) save += " v(x" + k + "." + net + ")";
        save += "\n";
    }
    std::map<std::string, std::string> values{
        {"TITLE", cell_.name + " " + title + ", slew " + number(settings_.slews.at(slew_) * 1e9) + " ns, " +
                      settings_.corner.name},
        {"NETLIST", netlist_.string()},
        {"COPIES", text},
        {"IC", ic.empty() ? "* every copy starts at its DC point\n" : ic},
        {"SAVE", save},
        {"STOP", number(line.fall_start)},
    };
    values.merge(characterise::transient_values(settings_));
    return fill::apply(template_, values);
}

std::vector<pool::Job> Study::stage(const std::string& name, const std::string& title, const std::vector<Copy>& copies,
                                    bool nets, const std::string& init) const {
    std::vector<pool::Job> jobs;
    for (size_t first = 0; first < copies.size(); first += deck_copies) {
        fs::path folder = folder_ / (name + "_" + std::to_string(first / deck_copies));
        std::vector<Copy> part(copies.begin() + static_cast<long>(first),
                               copies.begin() + static_cast<long>(std::min(copies.size(), first + deck_copies)));
        if (!settings_.reuse) deck::prepare(folder, deck(title, part, nets), init);
        jobs.push_back({folder, ""});
    }
    return jobs;
}

fs::path Study::raw_file(const std::string& name, size_t copy) const {
    return folder_ / (name + "_" + std::to_string(copy / deck_copies)) / "out.raw";
}

std::vector<raw::Plot> Study::plots(const std::string& name, size_t copies) const {
    double stop = characterise::timeline(settings_, settings_.slews.at(slew_)).fall_start;
    std::vector<raw::Plot> found;
    for (size_t first = 0; first < copies; first += deck_copies) {
        fs::path file = raw_file(name, first);
        try {
            found.push_back(raw::read(file));
            const auto& time = found.back()["time"];
            if (time.back() < stop * (1 - 1e-6))
                throw Error("the transient stops at " + number(time.back()) + " s, short of " + number(stop));
        } catch (const raw::Error& error) {
            throw Error(located(error.what(), file.string()));
        } catch (const Error& error) {
            throw Error(located(error.what(), file.string()));
        }
    }
    return found;
}

std::vector<State> Study::ends(const std::vector<raw::Plot>& found, const std::string& name,
                               const std::vector<Copy>& copies, bool at_start) const {
    std::vector<State> states;
    for (size_t n = 0; n < copies.size(); ++n) {
        State state;
        state.way = copies[n].start.way;
        if (!at_start) state.way.states.push_back(copies[n].to);
        std::string k = std::to_string(n % deck_copies);
        for (const auto& net : nets_) {
            try {
                std::string vector = output(net) ? "v(" + net + "_" + k + ")" : "v(x" + k + "." + net + ")";
                const auto& volts = found[n / deck_copies][vector];
                state.volts[net] = at_start ? volts.front() : volts.back();
            } catch (const raw::Error& error) {
                throw Error(located(error.what(), raw_file(name, n).string()));
            }
        }
        states.push_back(state);
    }
    return states;
}

characterise::EdgeReading Study::edge(const std::vector<raw::Plot>& plots, const std::string& name,
                                     const std::vector<Copy>& copies, size_t n) const {
    size_t inputs = cell_.inputs.size();
    characterise::Timeline line = characterise::timeline(settings_, settings_.slews.at(slew_));
    const Copy& copy = copies[n];
    unsigned from = copy.start.way.states.back();
    std::string moving;
    for (size_t input = 0; input < inputs; ++input)
        if (((from ^ copy.to) >> input) & 1u) moving = lower(cell_.inputs[input]);
    std::string k = std::to_string(n % deck_copies);
    try {
        return characterise::read_edge(settings_, cell_, plots.at(n / deck_copies), k, "i(v" + moving + "_" + k + ")",
                                       settings_.loads.at(copy.load), from, copy.to, line.rise_start, line.rise_mid,
                                       line.fall_start,
                                       "from " + describe(copy.start.way, inputs) + " to " + bits(copy.to, inputs));
    } catch (const raw::Error& error) {
        throw Error(located(error.what(), raw_file(name, n).string()));
    } catch (const Error& error) {
        throw Error(located(error.what(), raw_file(name, n).string()));
    }
}

void Study::measure(const std::vector<raw::Plot>& found, const std::string& name, const std::vector<Copy>& copies) {
    for (size_t n = 0; n < copies.size(); ++n) {
        unsigned from = copies[n].start.way.states.back(), moved = from ^ copies[n].to;
        if (moved & (moved - 1)) continue;
        Measured measured{copies[n].start, 0, {}};
        if (measured.start.way.states.size() == 1) measured.start = dc_.at(from);
        while (moved != (1u << measured.input)) ++measured.input;
        for (const auto& [pin, found_edge] : edge(found, name, copies, n).outputs) measured.delays[pin] = found_edge.delay;
        measured_.push_back(measured);
    }
}

const Study::Measured* Study::measured(const State& state, size_t input) const {
    for (const auto& found : measured_)
        if (found.input == input && found.start.way.states.back() == state.way.states.back() &&
            same(found.start, state, settings_.same_state))
            return &found;
    return nullptr;
}

std::vector<pool::Job> Study::next(const std::string& init) {
    size_t inputs = cell_.inputs.size();
    unsigned count = 1u << inputs;
    while (true) {
        switch (step_++) {
        case 0:
            for (unsigned target = 0; target < count; ++target)
                for (const auto& way : ways(target, inputs))
                    if (way.states.size() == 2) first_.push_back({{{{way.states[0]}}, {}}, target, settings_.survey_load});
            return stage("first", "one step from the DC point of each state", first_, true, init);

        case 1: {
            auto found = plots("first", first_.size());
            auto starts = ends(found, "first", first_, true), finished = ends(found, "first", first_, false);
            for (size_t n = 0; n < first_.size(); ++n) {
                unsigned from = first_[n].start.way.states[0];
                if (!dc_.count(from)) dc_[from] = starts[n];
                entered_[{from, first_[n].to}] = finished[n];
            }
            measure(found, "first", first_);
            // A two-step way whose first step leaves the DC point of its middle state is the one-step
            // way from there, and two that leave the same state share their second step.
            for (unsigned target = 0; target < count; ++target) {
                for (const auto& way : ways(target, inputs)) {
                    if (way.states.size() != 3) continue;
                    const State& start = entered_.at({way.states[0], way.states[1]});
                    bool known = same(start, dc_.at(way.states[1]), settings_.same_state);
                    for (const auto& copy : second_)
                        known = known || (copy.to == target && copy.start.way.states[1] == way.states[1] &&
                                          same(copy.start, start, settings_.same_state));
                    if (!known) second_.push_back({start, target, settings_.survey_load});
                }
            }
            if (second_.empty()) continue;
            return stage("second", "the second step of the two-step ways", second_, true, init);
        }

        case 2: {
            std::map<unsigned, std::vector<State>> entered;
            for (const auto& [key, state] : entered_) entered[key.second].push_back(state);
            if (!second_.empty()) {
                auto found = plots("second", second_.size());
                auto finished = ends(found, "second", second_, false);
                for (size_t n = 0; n < second_.size(); ++n) entered[second_[n].to].push_back(finished[n]);
                measure(found, "second", second_);
            }
            for (unsigned state = 0; state < count; ++state) {
                std::vector<State> all{dc_.at(state)};
                all.insert(all.end(), entered[state].begin(), entered[state].end());
                classes_[state] = distinct(all, settings_.same_state);
                if (classes_[state].size() < 2) continue;
                // the steps of the ways already timed many of the arcs from their states
                for (const auto& start : classes_[state])
                    for (size_t input = 0; input < inputs; ++input)
                        if (!measured(start, input))
                            survey_.push_back({start, state ^ (1u << input), settings_.survey_load});
            }
            if (survey_.empty()) continue;
            return stage("survey", "every distinct state at the survey load", survey_, false, init);
        }

        case 3:
            if (!survey_.empty()) measure(plots("survey", survey_.size()), "survey", survey_);
            choose();
            for (const auto& [key, picked] : picks_)
                for (size_t pick : picked)
                    for (size_t load = 0; load < settings_.loads.size(); ++load)
                        table_.push_back({classes_.at(key.first)[pick], key.first ^ (1u << key.second), load});
            return stage("tables", "the slowest states at every load", table_, false, init);

        case 4:
            read_tables();
            return {};

        default:
            return {};
        }
    }
}

void Study::choose() {
    size_t inputs = cell_.inputs.size();
    for (unsigned state = 0; state < (1u << inputs); ++state) {
        const auto& states = classes_.at(state);
        for (size_t input = 0; input < inputs; ++input) {
            unsigned to = state ^ (1u << input);
            std::set<size_t> picked;
            for (const auto& pin : cell_.outputs) {
                if (cell_.output(pin, state) == cell_.output(pin, to)) continue;
                characterise::Choice choice{cell_.name, cell_.inputs[input], pin, state, to,
                                            settings_.slews.at(slew_), states.size(), "", 0, 0};
                size_t pick = 0;
                if (states.size() > 1) {
                    std::vector<double> delays;
                    for (const auto& start : states) {
                        const Measured* found = measured(start, input);
                        if (!found || !found->delays.count(pin))
                            throw Error(cell_.name + ": no delay of " + pin + " from " + describe(start.way, inputs) +
                                        " to " + bits(to, inputs));
                        delays.push_back(found->delays.at(pin));
                    }
                    pick = slowest(delays);
                    choice.slowest = delays[pick];
                    choice.fastest = *std::min_element(delays.begin(), delays.end());
                }
                choice.way = describe(states[pick].way, inputs);
                choices_.push_back(choice);
                picked.insert(pick);
            }
            picks_[{state, input}] = {picked.begin(), picked.end()};
        }
    }
}

void Study::read_tables() {
    auto found = plots("tables", table_.size());
    std::map<std::pair<unsigned, size_t>, std::vector<std::vector<characterise::EdgeReading>>> runs;
    for (size_t n = 0; n < table_.size(); ++n) {
        unsigned from = table_[n].start.way.states.back();
        size_t input = 0;
        while ((from ^ table_[n].to) != (1u << input)) ++input;
        auto& groups = runs[{from, input}];
        if (table_[n].load == 0) groups.emplace_back();
        groups.back().push_back(edge(found, "tables", table_, n));
    }

    // each output takes the slower state at each load, with its own transition
    for (const auto& [key, groups] : runs) {
        const auto& [from, input] = key;
        unsigned bit = 1u << input;
        auto& reading = readings_[{input, from & ~bit}];
        reading.resize(settings_.loads.size());
        for (size_t load = 0; load < settings_.loads.size(); ++load) {
            characterise::EdgeReading merged = groups[0].at(load);
            for (size_t group = 1; group < groups.size(); ++group) {
                const auto& other = groups[group].at(load);
                for (const auto& [pin, found_edge] : other.outputs)
                    if (found_edge.delay > merged.outputs.at(pin).delay) merged.outputs[pin] = found_edge;
                merged.energy = std::max(merged.energy, other.energy);
                if (std::abs(other.charge) > std::abs(merged.charge)) merged.charge = other.charge;
            }
            reading[load][from & bit ? 1 : 0] = merged;
        }
    }

    // where the ways left one state, the survey load's own delay
    for (auto& choice : choices_) {
        if (choice.classes > 1) continue;
        size_t input = 0;
        while ((choice.from ^ choice.to) != (1u << input)) ++input;
        unsigned bit = 1u << input;
        const auto& table = readings_.at({input, choice.from & ~bit});
        const auto& timed = table[settings_.survey_load][choice.from & bit ? 1 : 0];
        choice.slowest = choice.fastest = timed.outputs.at(choice.output).delay;
    }
}

characterise::Reading Study::reading(size_t input, unsigned state) const {
    auto found = readings_.find({input, state});
    if (found == readings_.end() || found->second.size() != settings_.loads.size())
        throw Error(cell_.name + ": no table runs of " + cell_.inputs.at(input) + " in state " +
                    bits(state, cell_.inputs.size()));
    for (const auto& copy : found->second)
        if (copy[0].outputs.empty() || copy[1].outputs.empty())
            throw Error(cell_.name + ": a table run of " + cell_.inputs.at(input) + " in state " +
                        bits(state, cell_.inputs.size()) + " is missing");
    return found->second;
}

std::string report(const std::vector<characterise::Choice>& choices) {
    std::string text = "cell,input,from,to,output,slew_ns,classes,slowest_way,slowest_ps,fastest_ps\n";
    for (const auto& choice : choices) {
        logic::Cell cell = logic::describe(choice.cell);
        char numbers[96];
        std::snprintf(numbers, sizeof numbers, "%g,%zu", choice.slew * 1e9, choice.classes);
        char delays[64];
        std::snprintf(delays, sizeof delays, "%.1f,%.1f", choice.slowest * 1e12, choice.fastest * 1e12);
        text += choice.cell + "," + choice.input + "," + bits(choice.from, cell.inputs.size()) + "," +
                bits(choice.to, cell.inputs.size()) + "," + choice.output + "," + numbers + "," + choice.way + "," +
                delays + "\n";
    }
    return text;
}

}  // namespace history
