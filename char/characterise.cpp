#include "characterise.h"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <memory>
#include <tuple>

#include "deck.h"
#include "fill.h"
#include "history.h"
#include "pool.h"
#include "raw.h"
#include "wave.h"

namespace fs = std::filesystem;

namespace characterise {

namespace {

using deck::located;
using deck::lower;
using deck::number;
using deck::read_text;

std::string state_name(const logic::Cell& cell, unsigned state, size_t input) {
    std::string text = cell.inputs[input];
    for (size_t k = 0; k < cell.inputs.size(); ++k)
        if (k != input) text += "_" + lower(cell.inputs[k]) + std::to_string((state >> k) & 1u);
    return text;
}

Reading read_run(const Settings& settings, const logic::Cell& cell, const Run& run) {
    fs::path file = run.folder / "out.raw";
    std::string where = file.string();
    try {
        raw::Plot plot = raw::read(file);
        Timeline line = timeline(settings, settings.slews.at(run.slew));
        const auto& time = plot["time"];
        if (time.back() < line.stop * (1 - 1e-6))
            throw Error("the transient stops at " + number(time.back()) + " s, short of " + number(line.stop));
        unsigned bit = 1u << run.input;
        Reading reading(settings.loads.size());
        for (size_t copy = 0; copy < settings.loads.size(); ++copy) {
            std::string k = std::to_string(copy);
            for (int edge = 0; edge < 2; ++edge) {
                double from = edge == 0 ? line.rise_start : line.fall_start;
                double mid = edge == 0 ? line.rise_mid : line.fall_mid;
                double to = edge == 0 ? line.fall_start : line.stop;
                unsigned before = edge == 0 ? run.state : run.state | bit;
                reading[copy][edge] = read_edge(settings, cell, plot, k, "i(vin_" + k + ")", settings.loads[copy],
                                                before, before ^ bit, from, mid, to,
                                                std::string("after the input's ") + (edge == 0 ? "rise" : "fall"));
            }
        }
        return reading;
    } catch (const raw::Error& error) {
        throw Error(located(error.what(), where));
    } catch (const Error& error) {
        throw Error(where + ": " + error.what());
    }
}

std::string leakage_deck(const Settings& settings, const logic::Cell& cell, const std::vector<std::string>& pins,
                         const std::string& netlist, const std::string& template_text) {
    std::string copies, save;
    double vdd = settings.corner.vdd;
    for (unsigned state = 0; state < (1u << cell.inputs.size()); ++state) {
        std::string k = std::to_string(state);
        copies += "vdd_" + k + " vdd_" + k + " 0 " + number(vdd) + "\nvss_" + k + " vss_" + k + " 0 0\n";
        save += " i(vdd_" + k + ")";
        for (size_t input = 0; input < cell.inputs.size(); ++input) {
            std::string name = lower(cell.inputs[input]) + "_" + k;
            copies += "v" + name + " " + name + " 0 " + number((state >> input) & 1u ? vdd : 0) + "\n";
            save += " i(v" + name + ")";
        }
        std::string line = "x" + k;
        for (const auto& port : pins) {
            std::string name = port == "VDD" ? "vdd" : port == "VSS" ? "vss" : lower(port);
            line += " " + name + "_" + k;
        }
        copies += line + " " + cell.name + "\n";
    }
    std::map<std::string, std::string> values{
        {"TITLE", cell.name + " leakage: one copy an input state, " + settings.corner.name},
        {"MODELS", corners::models(settings.corner, settings.kit)},
        {"TEMP", number(settings.corner.temp)},
        {"NETLIST", netlist},
        {"COPIES", copies},
        {"SAVE", save.substr(1)},
    };
    return fill::apply(template_text, values);
}

std::vector<double> read_leakage(const Settings& settings, const logic::Cell& cell, const fs::path& folder) {
    fs::path file = folder / "out.raw";
    try {
        raw::Plot plot = raw::read(file);
        if (plot.points() != 1) throw Error("an operating point has one point, not " + std::to_string(plot.points()));
        std::vector<double> watts;
        double vdd = settings.corner.vdd;
        for (unsigned state = 0; state < (1u << cell.inputs.size()); ++state) {
            std::string k = std::to_string(state);
            double power = -vdd * plot["i(vdd_" + k + ")"][0];
            for (size_t input = 0; input < cell.inputs.size(); ++input)
                if ((state >> input) & 1u) power -= vdd * plot["i(v" + lower(cell.inputs[input]) + "_" + k + ")"][0];
            watts.push_back(power);
        }
        return watts;
    } catch (const raw::Error& error) {
        throw Error(located(error.what(), file.string()));
    } catch (const Error& error) {
        throw Error(file.string() + ": " + error.what());
    }
}

liberty::Table table(const Settings& settings) {
    liberty::Table found;
    found.slews = settings.slews;
    found.loads = settings.loads;
    found.values.assign(settings.slews.size(), std::vector<double>(settings.loads.size(), 0));
    return found;
}

}  // namespace

EdgeReading read_edge(const Settings& settings, const logic::Cell& cell, const raw::Plot& plot,
                      const std::string& label, const std::string& input_current, double load, unsigned before,
                      unsigned after, double from, double mid, double to, const std::string& step) {
    const auto& time = plot["time"];
    double vdd = settings.corner.vdd;
    EdgeReading found;
    for (const auto& output : cell.outputs) {
        bool old_level = cell.output(output, before), new_level = cell.output(output, after);
        const auto& volts = plot["v(" + lower(output) + "_" + label + ")"];
        try {
            if (old_level != new_level) {
                found.outputs[output] = wave::edge(time, volts, new_level, vdd, from, mid, to);
            } else {
                double end = wave::at(time, volts, to);
                if (std::abs(end - (new_level ? vdd : 0)) > 0.1 * vdd)
                    throw wave::Error("should hold but ends at " + number(end) + " V");
            }
        } catch (const wave::Error& error) {
            throw Error(output + " of copy " + label + " " + step + ": " + error.what());
        }
    }
    if (found.outputs.empty()) throw Error("no output of copy " + label + " switches " + step);
    try {
        double drawn = -wave::excess(time, plot["i(vdd_" + label + ")"], from, to);
        double returned = wave::excess(time, plot["i(vss_" + label + ")"], from, to);
        found.energy = 0.5 * vdd * (drawn + returned) - 0.5 * load * vdd * vdd * static_cast<double>(found.outputs.size());
        found.charge = wave::excess(time, plot[input_current], from, to);
    } catch (const wave::Error& error) {
        throw Error("copy " + label + " " + step + ": " + error.what());
    }
    return found;
}

std::map<std::string, std::string> transient_values(const Settings& settings) {
    return {
        {"MODELS", corners::models(settings.corner, settings.kit)},
        {"TEMP", number(settings.corner.temp)},
        {"RELTOL", number(settings.reltol)},
        {"TRTOL", number(settings.trtol)},
        {"MAX_STEP", settings.max_step},
    };
}

Timeline timeline(const Settings& settings, double slew, double start) {
    double ramp = slew / 0.6;
    Timeline line;
    line.rise_start = start;
    line.rise_mid = start + 0.5 * ramp;
    line.fall_start = start + ramp + settings.hold;
    line.fall_mid = line.fall_start + 0.5 * ramp;
    line.stop = line.fall_start + ramp + settings.hold;
    return line;
}

std::string arc_deck(const Settings& settings, const logic::Cell& cell, const std::vector<std::string>& pins,
                     const Run& run, const std::string& netlist, const std::string& template_text) {
    double vdd = settings.corner.vdd, slew = settings.slews.at(run.slew), ramp = slew / 0.6;
    Timeline line = timeline(settings, slew);
    std::string input = cell.inputs.at(run.input);
    std::string sides, copies, save = "v(in)";
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        if (k == run.input) continue;
        sides += "v" + lower(cell.inputs[k]) + " " + lower(cell.inputs[k]) + " 0 " +
                 number((run.state >> k) & 1u ? vdd : 0) + "\n";
    }
    for (size_t copy = 0; copy < settings.loads.size(); ++copy) {
        std::string k = std::to_string(copy);
        copies += "vdd_" + k + " vdd_" + k + " 0 " + number(vdd) + "\nvss_" + k + " vss_" + k + " 0 0\n";
        copies += "vin_" + k + " in in_" + k + " 0\n";
        std::string line_text = "x" + k;
        for (const auto& port : pins) {
            if (port == input) line_text += " in_" + k;
            else if (port == "VDD") line_text += " vdd_" + k;
            else if (port == "VSS") line_text += " vss_" + k;
            else if (cell.functions.count(port)) line_text += " " + lower(port) + "_" + k;
            else {
                bool side = false;
                for (const auto& other : cell.inputs) side = side || other == port;
                if (!side) throw Error(cell.name + " has a port " + port + " that ovchar can't drive");
                line_text += " " + lower(port);
            }
        }
        copies += line_text + " " + cell.name + "\n";
        for (const auto& output : cell.outputs) {
            std::string node = lower(output) + "_" + k;
            copies += "c" + node + " " + node + " 0 " + number(settings.loads[copy]) + "\n";
            save += " v(" + node + ")";
        }
        save += " i(vdd_" + k + ") i(vss_" + k + ") i(vin_" + k + ")";
    }
    std::string ramp_text = "0 0 " + number(line.rise_start) + " 0 " + number(line.rise_start + ramp) + " " +
                            number(vdd) + " " + number(line.fall_start) + " " + number(vdd) + " " +
                            number(line.fall_start + ramp) + " 0";
    std::map<std::string, std::string> values{
        {"TITLE", cell.name + " " + input + " rises then falls, " + logic::when(cell, run.state, input) + ", slew " +
                      number(slew * 1e9) + " ns, " + settings.corner.name},
        {"NETLIST", netlist},
        {"RAMP", ramp_text},
        {"SIDES", sides.empty() ? "* no side inputs\n" : sides},
        {"COPIES", copies},
        {"SAVE", save},
        {"STOP", number(line.stop)},
    };
    values.merge(transient_values(settings));
    return fill::apply(template_text, values);
}

liberty::Timing slowest(const std::vector<const liberty::Timing*>& states) {
    if (states.empty()) throw Error("no side state to choose from");
    liberty::Timing found = *states[0];
    const auto& shape = found.cell_rise;
    for (const auto* state : states)
        for (const auto* table : {&state->cell_rise, &state->cell_fall, &state->rise_transition, &state->fall_transition})
        {
            if (table->values.size() != shape.values.size() || table->slews != shape.slews || table->loads != shape.loads)
                throw Error("side states with tables of different shapes");
            for (const auto& row : table->values)
                if (row.size() != shape.loads.size()) throw Error("side states with tables of different shapes");
        }
    for (size_t row = 0; row < shape.values.size(); ++row) {
        for (size_t column = 0; column < shape.values[row].size(); ++column) {
            for (const auto* state : states) {
                if (state->cell_rise.values[row][column] > found.cell_rise.values[row][column]) {
                    found.cell_rise.values[row][column] = state->cell_rise.values[row][column];
                    found.rise_transition.values[row][column] = state->rise_transition.values[row][column];
                }
                if (state->cell_fall.values[row][column] > found.cell_fall.values[row][column]) {
                    found.cell_fall.values[row][column] = state->cell_fall.values[row][column];
                    found.fall_transition.values[row][column] = state->fall_transition.values[row][column];
                }
            }
        }
    }
    return found;
}

std::vector<Figure> row(const Settings& settings, const std::string& name, const std::string& input, unsigned state,
                        size_t slew, double& cpu_seconds) {
    logic::Cell cell = logic::describe(name);
    auto at = std::find(cell.inputs.begin(), cell.inputs.end(), input);
    if (at == cell.inputs.end()) throw Error(name + " has no input " + input);
    size_t index = static_cast<size_t>(at - cell.inputs.begin());
    if (state >> cell.inputs.size() || state & (1u << index)) throw Error("the side state sets bits that " + name + " lacks");
    if (slew >= settings.slews.size()) throw Error("no slew " + std::to_string(slew));
    fs::path netlist = fs::absolute(settings.extracted / (name + ".spice"));
    std::string text = read_text(netlist);
    Run run{name, index, state, slew, settings.work};
    if (!settings.reuse) {
        deck::prepare(run.folder,
                      arc_deck(settings, cell, deck::ports(text, name, netlist.string()), run, netlist.string(),
                               read_text(settings.benches / "arc.sp.in")),
                      deck::spiceinit(settings.kit));
        std::vector<pool::Job> jobs{{run.folder, ""}};
        double before = pool::children_cpu_seconds();
        pool::run_all(jobs, 1);
        cpu_seconds = pool::children_cpu_seconds() - before;
    }
    std::vector<Figure> figures;
    Reading reading = read_run(settings, cell, run);
    for (size_t copy = 0; copy < reading.size(); ++copy)
        for (int edge = 0; edge < 2; ++edge)
            for (const auto& [output, found] : reading[copy][edge].outputs)
                figures.push_back({output, copy, edge == 0, found.delay, found.slew});
    return figures;
}

liberty::Library library(const Settings& settings, const std::vector<std::string>& names,
                         std::vector<Choice>* choices) {
    auto started = std::chrono::steady_clock::now();
    double cpu_before = pool::children_cpu_seconds();
    if (settings.slews.empty() || settings.loads.empty()) throw Error("no slews or loads");
    std::string arc_template = read_text(settings.benches / "arc.sp.in");
    std::string leakage_template = read_text(settings.benches / "leakage.sp.in");
    std::string init = settings.reuse ? "" : deck::spiceinit(settings.kit);
    for (const auto& name : settings.history)
        if (std::find(names.begin(), names.end(), name) == names.end())
            throw Error("history cell " + name + " is not among the cells");

    struct Plan {
        logic::Cell cell;
        std::vector<std::string> ports;
        std::vector<Run> runs;
        std::vector<std::unique_ptr<history::Study>> studies;  // one a slew, for a history cell
        fs::path leakage;
        double area = 0;
    };
    std::vector<Plan> plans;
    std::vector<pool::Job> jobs;
    for (const auto& name : names) {
        Plan plan{logic::describe(name), {}, {}, {}, {}, 0};
        plan.area = deck::lef_area(settings.lef / (name + ".lef"), name);
        if (plan.cell.physical) {
            plans.push_back(std::move(plan));
            continue;
        }
        fs::path netlist = fs::absolute(settings.extracted / (name + ".spice"));
        std::string netlist_text = read_text(netlist);
        plan.ports = deck::ports(netlist_text, name, netlist.string());
        for (const auto& pin : plan.cell.inputs)
            if (std::find(plan.ports.begin(), plan.ports.end(), pin) == plan.ports.end())
                throw Error(netlist.string() + ": " + name + " has no port " + pin);
        for (const auto& pin : plan.cell.outputs)
            if (std::find(plan.ports.begin(), plan.ports.end(), pin) == plan.ports.end())
                throw Error(netlist.string() + ": " + name + " has no port " + pin);
        fs::path cell_folder = settings.work / settings.corner.name / name;
        bool history_cell = std::find(settings.history.begin(), settings.history.end(), name) != settings.history.end();
        if (history_cell) {
            auto nets = history::internal_nets(netlist_text, name, netlist.string());
            std::string ways_template = read_text(settings.benches / "ways.sp.in");
            for (size_t slew = 0; slew < settings.slews.size(); ++slew)
                plan.studies.push_back(std::make_unique<history::Study>(settings, plan.cell, plan.ports, nets, netlist,
                                                                        slew, ways_template));
        } else {
            for (size_t input = 0; input < plan.cell.inputs.size(); ++input) {
                for (unsigned state = 0; state < (1u << plan.cell.inputs.size()); ++state) {
                    if (state & (1u << input)) continue;
                    for (size_t slew = 0; slew < settings.slews.size(); ++slew) {
                        Run run{name, input, state, slew,
                                cell_folder / (state_name(plan.cell, state, input) + "_s" + std::to_string(slew))};
                        plan.runs.push_back(run);
                        jobs.push_back({run.folder, ""});
                        if (!settings.reuse)
                            deck::prepare(run.folder,
                                          arc_deck(settings, plan.cell, plan.ports, run, netlist.string(), arc_template),
                                          init);
                    }
                }
            }
        }
        plan.leakage = cell_folder / "leakage";
        jobs.push_back({plan.leakage, ""});
        if (!settings.reuse)
            deck::prepare(plan.leakage, leakage_deck(settings, plan.cell, plan.ports, netlist.string(), leakage_template),
                          init);
        plans.push_back(std::move(plan));
    }

    // The history studies go stage by stage, each stage's decks written from the runs of the one
    // before. The plain runs are spread over the rounds so that no worker waits for a stage.
    size_t rounds = 1, decks = 0, runs = jobs.size();
    for (const auto& plan : plans)
        if (!plan.studies.empty()) rounds = history::stages;
    size_t share = (jobs.size() + rounds - 1) / rounds, taken = 0;
    while (true) {
        std::vector<pool::Job> round;
        for (auto& plan : plans)
            for (auto& study : plan.studies) {
                auto more = study->next(init);
                round.insert(round.end(), more.begin(), more.end());
            }
        decks += round.size();
        size_t plain = std::min(share, jobs.size() - taken);
        auto first = jobs.begin() + static_cast<long>(taken);
        round.insert(round.end(), first, first + static_cast<long>(plain));
        taken += plain;
        if (round.empty()) break;
        if (!settings.reuse) pool::run_all(round, settings.workers);
    }
    double cpu = pool::children_cpu_seconds() - cpu_before;
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    liberty::Library library;
    library.name = "ovadder_" + settings.corner.name;
    library.process = settings.corner.process;
    library.vdd = settings.corner.vdd;
    library.temp = settings.corner.temp;
    library.slews = settings.slews;
    library.loads = settings.loads;

    for (const auto& plan : plans) {
        liberty::Cell cell;
        cell.name = plan.cell.name;
        cell.area_um2 = plan.area;
        cell.physical = plan.cell.physical;
        if (cell.physical) {
            library.cells.push_back(cell);
            continue;
        }
        std::map<std::tuple<size_t, unsigned, size_t>, Reading> readings;
        for (const auto& run : plan.runs) readings[{run.input, run.state, run.slew}] = read_run(settings, plan.cell, run);
        for (size_t slew = 0; slew < plan.studies.size(); ++slew) {
            for (size_t input = 0; input < plan.cell.inputs.size(); ++input)
                for (unsigned state = 0; state < (1u << plan.cell.inputs.size()); ++state)
                    if (!(state & (1u << input)))
                        readings[{input, state, slew}] = plan.studies[slew]->reading(input, state);
            if (choices)
                choices->insert(choices->end(), plan.studies[slew]->choices().begin(),
                                plan.studies[slew]->choices().end());
        }
        auto watts = read_leakage(settings, plan.cell, plan.leakage);
        for (unsigned state = 0; state < watts.size(); ++state)
            cell.leakage.push_back({logic::when(plan.cell, state, ""), watts[state]});

        auto arcs = logic::arcs(plan.cell);
        for (const auto& output : plan.cell.outputs) {
            liberty::Pin pin;
            pin.name = output;
            pin.direction = "output";
            pin.function = plan.cell.functions.at(output);
            for (size_t input = 0; input < plan.cell.inputs.size(); ++input) {
                const std::string& related = plan.cell.inputs[input];
                std::vector<liberty::Timing> timings;
                std::vector<liberty::Power> powers;
                for (const auto& arc : arcs) {
                    if (arc.output != output || arc.input != related) continue;
                    liberty::Timing timing;
                    timing.related = related;
                    timing.sense = arc.positive ? "positive_unate" : "negative_unate";
                    if (plan.cell.inputs.size() > 1) {
                        timing.when = logic::when(plan.cell, arc.state, related);
                        timing.sdf_cond = logic::sdf_condition(plan.cell, arc.state, related);
                    }
                    liberty::Power power;
                    power.related = related;
                    power.when = timing.when;
                    for (auto* t : {&timing.cell_rise, &timing.rise_transition, &timing.cell_fall,
                                    &timing.fall_transition, &power.rise, &power.fall})
                        *t = table(settings);
                    for (size_t row = 0; row < settings.slews.size(); ++row) {
                        const Reading& reading = readings.at({input, arc.state, row});
                        for (size_t column = 0; column < settings.loads.size(); ++column) {
                            // the output rises on the input's rise when positive
                            const EdgeReading& rise = reading[column][arc.positive ? 0 : 1];
                            const EdgeReading& fall = reading[column][arc.positive ? 1 : 0];
                            timing.cell_rise.values[row][column] = rise.outputs.at(output).delay;
                            timing.rise_transition.values[row][column] = rise.outputs.at(output).slew;
                            timing.cell_fall.values[row][column] = fall.outputs.at(output).delay;
                            timing.fall_transition.values[row][column] = fall.outputs.at(output).slew;
                            power.rise.values[row][column] = rise.energy / static_cast<double>(rise.outputs.size());
                            power.fall.values[row][column] = fall.energy / static_cast<double>(fall.outputs.size());
                        }
                    }
                    timings.push_back(timing);
                    powers.push_back(power);
                }
                if (timings.size() > 1) {
                    std::vector<const liberty::Timing*> states;
                    bool positive = true, negative = true;
                    for (const auto& timing : timings) {
                        states.push_back(&timing);
                        positive = positive && timing.sense == "positive_unate";
                        negative = negative && timing.sense == "negative_unate";
                    }
                    liberty::Timing any = slowest(states);
                    any.when.clear();
                    any.sdf_cond.clear();
                    any.sense = positive ? "positive_unate" : negative ? "negative_unate" : "non_unate";
                    liberty::Power mean = powers[0];
                    mean.when.clear();
                    for (size_t row = 0; row < mean.rise.values.size(); ++row) {
                        for (size_t column = 0; column < mean.rise.values[row].size(); ++column) {
                            double rise = 0, fall = 0;
                            for (const auto& power : powers) {
                                rise += power.rise.values[row][column];
                                fall += power.fall.values[row][column];
                            }
                            mean.rise.values[row][column] = rise / static_cast<double>(powers.size());
                            mean.fall.values[row][column] = fall / static_cast<double>(powers.size());
                        }
                    }
                    timings.push_back(any);
                    powers.push_back(mean);
                }
                pin.timing.insert(pin.timing.end(), timings.begin(), timings.end());
                pin.power.insert(pin.power.end(), powers.begin(), powers.end());
            }
            cell.pins.push_back(pin);
        }
        for (size_t input = 0; input < plan.cell.inputs.size(); ++input) {
            liberty::Pin pin;
            pin.name = plan.cell.inputs[input];
            pin.direction = "input";
            std::vector<double> rises, falls;
            for (const auto& [key, reading] : readings) {
                if (std::get<0>(key) != input || std::get<2>(key) != 0) continue;
                rises.push_back(std::abs(reading[0][0].charge) / settings.corner.vdd);
                falls.push_back(std::abs(reading[0][1].charge) / settings.corner.vdd);
            }
            auto& cap = pin.capacitance;
            for (auto [values, mean, low, high] :
                 {std::tuple{&rises, &cap.rise, &cap.rise_low, &cap.rise_high},
                  std::tuple{&falls, &cap.fall, &cap.fall_low, &cap.fall_high}}) {
                double sum = 0;
                *low = *high = values->front();
                for (double value : *values) {
                    sum += value;
                    *low = std::min(*low, value);
                    *high = std::max(*high, value);
                }
                *mean = sum / static_cast<double>(values->size());
            }
            cell.pins.push_back(pin);
        }
        library.cells.push_back(cell);
    }
    std::printf("ovchar: %s: %zu runs and %zu decks of the history cells on %d workers, %.1f s CPU, %.1f s wall\n",
                settings.corner.name.c_str(), runs, decks, settings.workers, cpu, wall);
    std::fflush(stdout);
    return library;
}

}  // namespace characterise
