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
#include "wave.h"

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
    std::vector<Way> found{{{target}, {}}};
    for (unsigned from = 0; from < (1u << inputs); ++from)
        if (from != target) found.push_back({{from, target}, {}});
    for (unsigned middle : neighbours(target, inputs))
        for (unsigned start : neighbours(middle, inputs)) found.push_back({{start, middle, target}, {}});
    return found;
}

std::string describe(const Way& way, size_t inputs) {
    if (way.states.size() == 1) return "DC " + bits(way.states[0], inputs);
    std::string text;
    for (size_t k = 0; k < way.states.size(); ++k) {
        text += (k ? " > " : "") + bits(way.states[k], inputs);
        if (k && k <= way.holds.size()) {
            char hold[32];
            std::snprintf(hold, sizeof hold, " (%.3g ns)", way.holds[k - 1] * 1e9);
            text += hold;
        }
    }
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

std::set<std::string> near(const std::vector<Timed>& timed, double margin) {
    std::map<std::string, double> slowest;
    for (const auto& [name, delays] : timed)
        for (const auto& [pin, delay] : delays)
            slowest[pin] = slowest.count(pin) ? std::max(slowest[pin], delay) : delay;
    std::set<std::string> found;
    for (const auto& [name, delays] : timed)
        for (const auto& [pin, delay] : delays)
            if (delay >= slowest.at(pin) - margin * std::abs(slowest.at(pin))) found.insert(name);
    return found;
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
    const auto& holds = settings_.way_holds;
    if (holds.empty() || !std::is_sorted(holds.begin(), holds.end()) || holds.front() < 0)
        throw Error("the way holds must be ascending from 0 or more");
    for (double hold : settings_.coarse_holds)
        if (std::find(holds.begin(), holds.end(), hold) == holds.end())
            throw Error("a coarse hold of " + number(hold) + " s is not a way hold");
    for (double hold : settings_.middle_holds) {
        auto found = std::find(holds.begin(), holds.end(), hold);
        if (found == holds.end()) throw Error("a middle hold of " + number(hold) + " s is not a way hold");
        middle_.push_back(static_cast<size_t>(found - holds.begin()));
    }
}

bool Study::output(const std::string& net) const {
    return std::any_of(cell_.outputs.begin(), cell_.outputs.end(), [&](const auto& pin) { return lower(pin) == net; });
}

std::string Study::probe(const std::string& net, const std::string& copy) const {
    return output(net) ? "v(" + net + "_" + copy + ")" : "v(x" + copy + "." + net + ")";
}

characterise::Timeline Study::timeline() const {
    return characterise::timeline(settings_, settings_.slews.at(slew_), restart);
}

// Stages that leave states run until the last way hold, the others as a plain run.
double Study::stop(bool nets) const {
    characterise::Timeline line = timeline();
    double ramp_end = line.rise_start + settings_.slews.at(slew_) / 0.6;
    if (!nets) return line.fall_start;
    return std::max(line.fall_start, ramp_end + settings_.way_holds.back());
}

std::string Study::deck(const std::string& title, const std::vector<Copy>& copies, bool nets) const {
    double vdd = settings_.corner.vdd, ramp = settings_.slews.at(slew_) / 0.6;
    characterise::Timeline line = timeline();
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
                ic += " " + probe(net, k) + "=" + number(volts);
            ic += "\n";
        }

        save += "save i(vdd_" + k + ") i(vss_" + k + ")";
        for (const auto& pin : cell_.outputs) save += " v(" + lower(pin) + "_" + k + ")";
        for (size_t input = 0; input < cell_.inputs.size(); ++input)
            if (((from ^ copy.to) >> input) & 1u) save += " i(v" + lower(cell_.inputs[input]) + "_" + k + ")";
        if (nets)
            for (const auto& net : nets_)
                if (!output(net)) save += " " + probe(net, k);
        save += "\n";
    }
    std::map<std::string, std::string> values{
        {"TITLE", cell_.name + " " + title + ", slew " + number(settings_.slews.at(slew_) * 1e9) + " ns, " +
                      settings_.corner.name},
        {"NETLIST", netlist_.string()},
        {"COPIES", text},
        {"IC", ic.empty() ? "* every copy starts at its DC point\n" : ic},
        {"SAVE", save},
        {"STOP", number(stop(nets))},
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

std::vector<raw::Plot> Study::plots(const std::string& name, size_t copies, bool nets) const {
    double stop = this->stop(nets);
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

std::vector<State> Study::starts(const std::vector<raw::Plot>& found, const std::string& name,
                                 const std::vector<Copy>& copies) const {
    std::vector<State> states;
    for (size_t n = 0; n < copies.size(); ++n) {
        std::string k = std::to_string(n % deck_copies);
        State state{copies[n].start.way, {}, 0};
        for (const auto& net : nets_) {
            std::string vector = probe(net, k);
            try {
                state.volts[net] = found[n / deck_copies][vector].front();
            } catch (const raw::Error& error) {
                throw Error(located(error.what(), raw_file(name, n).string()));
            }
        }
        states.push_back(state);
    }
    return states;
}

std::vector<std::vector<State>> Study::ends(const std::vector<raw::Plot>& found, const std::string& name,
                                            const std::vector<Copy>& copies) const {
    characterise::Timeline line = timeline();
    double vdd = settings_.corner.vdd, ramp_end = line.rise_start + settings_.slews.at(slew_) / 0.6;
    size_t inputs = cell_.inputs.size();
    std::vector<std::vector<State>> states;
    for (size_t n = 0; n < copies.size(); ++n) {
        const raw::Plot& plot = found[n / deck_copies];
        std::string k = std::to_string(n % deck_copies);
        states.emplace_back();
        try {
            const auto& time = plot["time"];
            unsigned from = copies[n].start.way.states.back();
            double quiet = ramp_end;
            bool switched = false;
            for (const auto& pin : cell_.outputs) {
                bool high = cell_.output(pin, copies[n].to);
                switched = switched || high != cell_.output(pin, from);
                try {
                    quiet = std::max(quiet, wave::settled(time, plot["v(" + lower(pin) + "_" + k + ")"],
                                                          high ? vdd : 0.0, 0.1 * vdd, line.rise_start));
                } catch (const wave::Error& error) {
                    throw Error(pin + " does not settle from " + describe(copies[n].start.way, inputs) + " to " +
                                bits(copies[n].to, inputs) + ": " + error.what());
                }
            }
            // A step that switches no output has no output edge to wait for, so its state counts
            // as entered once every net has stopped switching.
            if (!switched)
                for (const auto& net : nets_) {
                    std::string vector = probe(net, k);
                    quiet = std::max(quiet, wave::still(time, plot[vector], 0.1 * vdd / 1e-9, line.rise_start));
                }

            // A copy that starts from a state waits rise_start before its own ramp, so each state is
            // taken that much before its hold ends, but never before the outputs have settled.
            for (size_t sample = 0; sample < settings_.way_holds.size(); ++sample) {
                double taken = std::max(quiet, ramp_end + settings_.way_holds[sample] - line.rise_start);
                State state{copies[n].start.way, {}, sample};
                state.way.states.push_back(copies[n].to);
                state.way.holds.push_back(taken + line.rise_start - ramp_end);
                for (const auto& net : nets_) {
                    std::string vector = probe(net, k);
                    state.volts[net] = wave::at(time, plot[vector], taken);
                }
                // An output may still be 10% short of its rail here. A copy with a heavier load would
                // be further off at the same hold, so every copy starts its outputs on the rails,
                // the slowest start within the band.
                for (const auto& pin : cell_.outputs) state.volts[lower(pin)] = cell_.output(pin, copies[n].to) ? vdd : 0.0;
                states.back().push_back(state);
            }
        } catch (const raw::Error& error) {
            throw Error(located(error.what(), raw_file(name, n).string()));
        } catch (const wave::Error& error) {
            throw Error(located(error.what(), raw_file(name, n).string()));
        } catch (const Error& error) {
            throw Error(located(error.what(), raw_file(name, n).string()));
        }
    }
    return states;
}

characterise::EdgeReading Study::edge(const std::vector<raw::Plot>& plots, const std::string& name,
                                     const std::vector<Copy>& copies, size_t n) const {
    size_t inputs = cell_.inputs.size();
    characterise::Timeline line = timeline();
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
        Measured measured{copies[n].start, 0, edge(found, name, copies, n)};
        if (measured.start.way.states.size() == 1) measured.start = dc_.at(from);
        while (moved != (1u << measured.input)) ++measured.input;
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

bool Study::coarse(const State& state) const {
    if (state.way.states.size() == 1) return true;
    double hold = settings_.way_holds.at(state.sample);
    const auto& list = settings_.coarse_holds;
    return std::find(list.begin(), list.end(), hold) != list.end();
}

std::vector<pool::Job> Study::next(const std::string& init) {
    size_t inputs = cell_.inputs.size();
    unsigned count = 1u << inputs;
    while (true) {
        switch (step_++) {
        case 0:
            for (unsigned target = 0; target < count; ++target)
                for (const auto& way : ways(target, inputs))
                    if (way.states.size() == 2)
                        first_.push_back({{{{way.states[0]}, {}}, {}, 0}, target, settings_.survey_load});
            return stage("first", "one step from the DC point of each state", first_, true, init);

        case 1: {
            auto found = plots("first", first_.size(), true);
            auto begun = starts(found, "first", first_);
            auto finished = ends(found, "first", first_);
            for (size_t n = 0; n < first_.size(); ++n) {
                unsigned from = first_[n].start.way.states[0];
                if (!dc_.count(from)) dc_[from] = begun[n];
                entered_[{from, first_[n].to}] = finished[n];
            }
            measure(found, "first", first_);
            // A two-step way whose first step leaves the DC point of its middle state is the one-step
            // way from there, and two that leave the same state share their second step.
            for (unsigned target = 0; target < count; ++target) {
                for (const auto& way : ways(target, inputs)) {
                    if (way.states.size() != 3) continue;
                    for (size_t middle : middle_) {
                        const State& start = entered_.at({way.states[0], way.states[1]}).at(middle);
                        bool known = same(start, dc_.at(way.states[1]), settings_.same_state);
                        for (const auto& copy : second_)
                            known = known || (copy.to == target && copy.start.way.states[1] == way.states[1] &&
                                              same(copy.start, start, settings_.same_state));
                        if (!known) second_.push_back({start, target, settings_.survey_load});
                    }
                }
            }
            if (second_.empty()) continue;
            return stage("second", "the second step of the two-step ways", second_, true, init);
        }

        case 2: {
            std::map<unsigned, std::vector<State>> entered;
            for (const auto& [key, held] : entered_) {
                auto& into = entered[key.second];
                into.insert(into.end(), held.begin(), held.end());
            }
            if (!second_.empty()) {
                auto found = plots("second", second_.size(), true);
                auto finished = ends(found, "second", second_);
                for (size_t n = 0; n < second_.size(); ++n) {
                    auto& into = entered[second_[n].to];
                    into.insert(into.end(), finished[n].begin(), finished[n].end());
                }
                measure(found, "second", second_);
            }
            // the coarse holds first, so that a class that holds one of them is timed in the survey
            for (unsigned state = 0; state < count; ++state) {
                std::vector<State> all{dc_.at(state)}, fine;
                for (const auto& held : entered[state]) (coarse(held) ? all : fine).push_back(held);
                all.insert(all.end(), fine.begin(), fine.end());
                classes_[state] = distinct(all, settings_.same_state);
                if (classes_[state].size() < 2) continue;
                // the steps of the ways already timed many of the arcs from their states
                for (const auto& start : classes_[state])
                    for (size_t input = 0; input < inputs; ++input)
                        if (coarse(start) && !measured(start, input))
                            survey_.push_back({start, state ^ (1u << input), settings_.survey_load});
            }
            if (survey_.empty()) continue;
            return stage("survey", "every distinct state of the coarse holds at the survey load", survey_, false,
                         init);
        }

        case 3:
            if (!survey_.empty()) measure(plots("survey", survey_.size(), false), "survey", survey_);
            refine();
            if (refine_.empty()) continue;
            return stage("refine", "the other holds of the ways near the slowest", refine_, false, init);

        case 4:
            if (!refine_.empty()) measure(plots("refine", refine_.size(), false), "refine", refine_);
            choose();
            for (const auto& [key, picked] : picks_) {
                for (size_t pick : picked) {
                    const State& start = classes_.at(key.first)[pick];
                    Row row{key.first, key.second, start, {}};
                    unsigned to = key.first ^ (1u << key.second);
                    // the survey run of the state serves as the table's copy at the survey load
                    const Measured* timed = measured(start, key.second);
                    for (size_t load = 0; load < settings_.loads.size(); ++load) {
                        if (load == settings_.survey_load && timed) {
                            row.copies.push_back(-1);
                        } else {
                            row.copies.push_back(static_cast<long>(table_.size()));
                            table_.push_back({start, to, load});
                        }
                    }
                    rows_.push_back(row);
                }
            }
            if (slew_ == 0)
                for (unsigned state = 0; state < count; ++state)
                    for (size_t input = 0; input < inputs; ++input) {
                        settled_copies_[{input, state}] = table_.size();
                        table_.push_back({dc_.at(state), state ^ (1u << input), 0});
                    }
            return stage("tables", "the slowest states at every load", table_, false, init);

        case 5:
            read_tables();
            return {};

        default:
            return {};
        }
    }
}

// Ways whose coarse holds come near the slowest coarse delay of an arc are timed at their other
// holds too, because the delay can peak between two holds.
void Study::refine() {
    size_t inputs = cell_.inputs.size();
    auto trajectory = [&](const State& state) {
        Way way = state.way;
        if (!way.holds.empty()) way.holds.pop_back();
        return describe(way, inputs);
    };
    for (const auto& [state, classes] : classes_) {
        if (classes.size() < 2) continue;
        for (size_t input = 0; input < inputs; ++input) {
            std::vector<Timed> timed;
            for (const auto& start : classes) {
                if (!coarse(start)) continue;
                const Measured* found = measured(start, input);
                if (!found) throw Error(cell_.name + ": no survey run from " + describe(start.way, inputs));
                timed.emplace_back(trajectory(start), std::map<std::string, double>{});
                for (const auto& [pin, reading] : found->reading.outputs) timed.back().second[pin] = reading.delay;
            }
            std::set<std::string> close = near(timed, settings_.refine_margin);
            for (const auto& start : classes)
                if (!coarse(start) && close.count(trajectory(start)) && !measured(start, input))
                    refine_.push_back({start, state ^ (1u << input), settings_.survey_load});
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
                                            settings_.slews.at(slew_), states.size(), "", 0, 0, 1};
                size_t pick = 0;
                if (states.size() > 1) {
                    // every coarse state has its survey run; the others only where refine() ran them
                    std::vector<size_t> timed;
                    std::vector<double> delays;
                    for (size_t k = 0; k < states.size(); ++k) {
                        const Measured* found = measured(states[k], input);
                        if (!found && !coarse(states[k])) continue;
                        if (!found || !found->reading.outputs.count(pin))
                            throw Error(cell_.name + ": no delay of " + pin + " from " +
                                        describe(states[k].way, inputs) + " to " + bits(to, inputs));
                        timed.push_back(k);
                        delays.push_back(found->reading.outputs.at(pin).delay);
                    }
                    size_t slowest_timed = slowest(delays);
                    pick = timed[slowest_timed];
                    choice.slowest = delays[slowest_timed];
                    choice.fastest = *std::min_element(delays.begin(), delays.end());
                    choice.timed = timed.size();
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
    auto found = plots("tables", table_.size(), false);
    std::map<std::pair<unsigned, size_t>, std::vector<std::vector<characterise::EdgeReading>>> runs;
    for (const auto& row : rows_) {
        auto& loads = runs[{row.from, row.input}].emplace_back();
        for (long copy : row.copies)
            loads.push_back(copy < 0 ? measured(row.start, row.input)->reading
                                     : edge(found, "tables", table_, static_cast<size_t>(copy)));
    }

    for (const auto& [key, copy] : settled_copies_)
        settled_charges_[key] = edge(found, "tables", table_, copy).charge;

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
        choice.timed = 1;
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
    characterise::Reading table = found->second;
    if (slew_ == 0) {
        unsigned bit = 1u << input;
        for (unsigned edge = 0; edge < 2; ++edge) {
            auto settled = settled_charges_.find({input, edge ? state | bit : state & ~bit});
            if (settled == settled_charges_.end())
                throw Error(cell_.name + ": no run of " + cell_.inputs.at(input) + " from the DC point of " +
                            bits(edge ? state | bit : state & ~bit, cell_.inputs.size()));
            table[0][edge].charge = settled->second;
        }
    }
    return table;
}

std::string report(const std::vector<characterise::Choice>& choices) {
    std::string text = "cell,input,from,to,output,slew_ns,classes,timed,slowest_way,slowest_ps,fastest_ps\n";
    for (const auto& choice : choices) {
        logic::Cell cell = logic::describe(choice.cell);
        char numbers[96];
        std::snprintf(numbers, sizeof numbers, "%g,%zu,%zu", choice.slew * 1e9, choice.classes, choice.timed);
        char delays[64];
        std::snprintf(delays, sizeof delays, "%.1f,%.1f", choice.slowest * 1e12, choice.fastest * 1e12);
        text += choice.cell + "," + choice.input + "," + bits(choice.from, cell.inputs.size()) + "," +
                bits(choice.to, cell.inputs.size()) + "," + choice.output + "," + numbers + "," + choice.way + "," +
                delays + "\n";
    }
    return text;
}

}  // namespace history
