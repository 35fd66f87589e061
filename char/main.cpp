// ovchar: the ovadder characteriser. Writes bench decks, runs ngspice for Liberty, writes Verilog.
#include <cctype>
#include <cstdlib>
#include <sched.h>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <thread>
#include <vector>
#include <algorithm>

#include "../src/output.h"
#include "characterise.h"
#include "compare.h"
#include "corners.h"
#include "deck.h"
#include "fill.h"
#include "history.h"
#include "liberty.h"
#include "truth.h"
#include "verilog.h"
#include "walk.h"

namespace fs = std::filesystem;

namespace {

const char* usage =
    "usage: ovchar truth --cell CELL --core-s [!]NET --core-co [!]NET --template FILE --out FILE\n"
    "                    [--netlist FILE]\n"
    "       ovchar liberty --limits FILE --corner NAME --cells CELL,... --extracted DIR --lef DIR\n"
    "                      --benches DIR --work DIR --out FILE [--history CELL,... --ways FILE]\n"
    "                      [--jobs N] [--reuse]\n"
    "       ovchar verilog --lib FILE --out DIR [--slew NS] [--load PF]\n"
    "       ovchar steps --limits FILE --corner NAME --cell CELL --input PIN --state N --slew INDEX\n"
    "                    --extracted DIR --benches DIR --work DIR --try STEP/RELTOL/TRTOL,...\n"
    "       ovchar compare --limits FILE --corners NAME,... --designs FILE --extracted DIR --lef DIR\n"
    "                      --kit-lef FILE --widths FILE --benches DIR --work DIR --out DIR [--jobs N] [--reuse]\n"
    "       ovchar walk";

// the kit's Liberty grid: input slew in ns and load in pF
const std::vector<double> kit_slews{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
const std::vector<double> kit_loads{0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// whether a netlist has a .subckt line for the cell, in either case
bool defines(const std::string& netlist, const std::string& cell) {
    std::istringstream lines(netlist);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string keyword, name;
        words >> keyword >> name;
        for (auto& c : keyword) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (keyword == ".subckt" && name == cell) return true;
    }
    return false;
}

int truth_deck(const std::vector<std::string>& args) {
    truth::Bench bench;
    std::string template_file, out, core_s, core_co, netlist;
    std::map<std::string, std::string*> options{{"--cell", &bench.cell},       {"--core-s", &core_s},
                                                {"--core-co", &core_co},       {"--template", &template_file},
                                                {"--out", &out},               {"--netlist", &netlist}};
    for (size_t i = 0; i < args.size(); i += 2) {
        auto option = options.find(args[i]);
        if (option == options.end()) throw Failure("unknown option '" + args[i] + "'");
        if (i + 1 >= args.size() || args[i + 1].empty()) throw Failure(args[i] + " needs a value");
        if (!option->second->empty()) throw Failure(args[i] + " given twice");
        *option->second = args[i + 1];
    }
    for (const auto& [name, value] : options) {
        if (value->empty() && name != "--netlist") throw Failure("truth needs " + name + "; " + usage);
    }
    if (!truth::is_name(bench.cell)) throw Failure("cell '" + bench.cell + "' is no cell name");
    try {
        bench.core_s = truth::parse_core_node(core_s);
        bench.core_co = truth::parse_core_node(core_co);
    } catch (const std::invalid_argument& error) {
        throw Failure(error.what());
    }

    // a schematic-only circuit goes into the deck itself; a library cell comes from signoff
    if (!netlist.empty()) {
        bench.netlist = deck::read_text(netlist);
        if (!defines(bench.netlist, bench.cell)) throw Failure(netlist + " defines no subcircuit " + bench.cell);
    }

    std::string text;
    try {
        text = fill::apply(deck::read_text(template_file), truth::values(bench));
    } catch (const std::runtime_error& error) {
        throw Failure(template_file + ": " + error.what());
    }
    output::Files files;
    files.add(out, text);
    files.commit();
    return 0;
}

// --name value pairs; every name must be known, and none given twice
std::map<std::string, std::string> options(const std::vector<std::string>& args, const std::vector<std::string>& known,
                                           const std::vector<std::string>& flags) {
    std::map<std::string, std::string> found;
    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& name = args[i];
        bool flag = std::find(flags.begin(), flags.end(), name) != flags.end();
        if (!flag && std::find(known.begin(), known.end(), name) == known.end())
            throw Failure("unknown option '" + name + "'");
        if (found.count(name)) throw Failure(name + " given twice");
        if (flag) {
            found[name] = "yes";
            continue;
        }
        if (i + 1 >= args.size() || args[i + 1].empty()) throw Failure(name + " needs a value");
        found[name] = args[++i];
    }
    return found;
}

std::string required(const std::map<std::string, std::string>& found, const std::string& name) {
    auto at = found.find(name);
    if (at == found.end()) throw Failure("missing " + name + "; " + usage);
    return at->second;
}

double positive(const std::string& text, const std::string& what) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used != text.size() || !(value > 0)) throw Failure(what + " is no positive number: '" + text + "'");
    return value;
}

// the cores this process may run on, as nproc counts them under taskset
int cores() {
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return CPU_COUNT(&set);
    return std::max(1u, std::thread::hardware_concurrency());
}

// --reuse, and --jobs or else one worker a core
void run_options(const std::map<std::string, std::string>& found, bool& reuse, int& workers) {
    reuse = found.count("--reuse") > 0;
    workers = found.count("--jobs") ? static_cast<int>(positive(found.at("--jobs"), "--jobs")) : cores();
    if (workers < 1) workers = 1;
}

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> items;
    std::string item;
    std::istringstream list(text);
    while (std::getline(list, item, ',')) {
        if (item.empty()) throw Failure("an empty item in '" + text + "'");
        items.push_back(item);
    }
    if (items.empty() || text.back() == ',') throw Failure("an empty item in '" + text + "'");
    return items;
}

std::string liberty_number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%g", value);
    return text;
}

// the corner, the kit, the netlists, the templates and the kit's grid, as both run commands take them
characterise::Settings common_settings(const std::map<std::string, std::string>& found) {
    characterise::Settings settings;
    std::string corner_name = required(found, "--corner");
    bool known = false;
    for (const auto& corner : corners::read(required(found, "--limits"))) {
        if (corner.name != corner_name) continue;
        settings.corner = corner;
        known = true;
    }
    if (!known) throw Failure("no corner " + corner_name + " in " + required(found, "--limits"));
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Failure("PDK_ROOT is not set");
    settings.kit = fs::path(root) / "ihp-sg13g2";
    settings.extracted = required(found, "--extracted");
    settings.benches = required(found, "--benches");
    for (double slew : kit_slews) settings.slews.push_back(slew * 1e-9);
    for (double load : kit_loads) settings.loads.push_back(load * 1e-12);
    return settings;
}

int liberty_file(const std::vector<std::string>& args) {
    auto found = options(args,
                         {"--limits", "--corner", "--cells", "--extracted", "--lef", "--benches", "--work", "--out",
                          "--history", "--ways", "--jobs"},
                         {"--reuse"});
    characterise::Settings settings = common_settings(found);
    settings.lef = required(found, "--lef");
    settings.work = required(found, "--work");
    run_options(found, settings.reuse, settings.workers);
    auto cells = split(required(found, "--cells"));
    if (found.count("--history") != found.count("--ways")) throw Failure("--history and --ways go together");
    if (found.count("--history")) settings.history = split(found.at("--history"));

    liberty::Library library;
    std::vector<characterise::Choice> choices;
    try {
        library = characterise::library(settings, cells, &choices);
    } catch (const std::runtime_error& error) {
        // raw, wave, logic, template and characterisation faults alike: one line, no Liberty
        throw Failure(error.what());
    }
    const auto& corner = settings.corner;
    library.comments = {
        "ovadder_" + corner.name + ": generated by ovchar liberty from the netlists of signoff extract and "
        "benches/arc.sp.in; rebuild and copy with make views, never edit",
        "corner " + corner.name + " of " + required(found, "--limits") + ": process " + corner.process + ", " +
            liberty_number(corner.vdd) + " V, " + liberty_number(corner.temp) + " C, res " + corner.res + ", cap " +
            corner.cap,
        "Each adder slice has one arc a related pin and side state, under its when, and a default arc that holds "
        "the slowest side state at each table point. Internal energy is split evenly between the outputs that switch.",
    };
    if (!settings.history.empty()) {
        std::string names;
        for (const auto& name : settings.history) names += (names.empty() ? "" : ", ") + name;
        // "as soon as the outputs settle or after 1, 3 or 10 ns"
        auto holds = [](const std::vector<double>& list) {
            std::string settle, after;
            for (size_t k = 0; k < list.size(); ++k) {
                if (list[k] <= 0) settle = "as soon as the outputs settle";
                else after += (after.empty() ? "" : k + 1 == list.size() ? " or " : ", ") + liberty_number(list[k] * 1e9);
            }
            if (!after.empty()) after = "after " + after + " ns";
            return settle + (settle.empty() || after.empty() ? "" : " or ") + after;
        };
        library.comments.push_back(
            "The arcs of " + names + " start from the slowest of the DC point, one step from each other state's DC "
            "point and every two single-input steps. Each way leaves its last state " + holds(settings.way_holds) +
            " and its middle state " + holds(settings.middle_holds) +
            ". The ways report of the same run names the way of each arc and slew.");
    }
    std::string text;
    try {
        text = liberty::write(library);
    } catch (const liberty::Error& error) {
        throw Failure(error.what());
    }
    output::Files files;
    files.add(required(found, "--out"), text);
    if (found.count("--ways")) files.add(found.at("--ways"), history::report(choices));
    files.commit();
    return 0;
}

int verilog_files(const std::vector<std::string>& args) {
    auto found = options(args, {"--lib", "--out", "--slew", "--load"}, {});
    std::string source = required(found, "--lib");
    double slew = positive(found.count("--slew") ? found["--slew"] : "0.0966", "--slew") * 1e-9;
    double load = positive(found.count("--load") ? found["--load"] : "0.0234", "--load") * 1e-12;
    std::map<std::string, std::string> modules;
    try {
        modules = verilog::modules(liberty::read(deck::read_text(source)), slew, load, source);
    } catch (const liberty::Error& error) {
        throw Failure(source + ": " + error.what());
    }
    if (modules.empty()) throw Failure(source + " has no cells");
    output::Files files;
    for (const auto& [cell, text] : modules) files.add(fs::path(required(found, "--out")) / (cell + ".v"), text);
    files.commit();
    return 0;
}

// One row of a table at several solver settings, each against the first.
int step_study(const std::vector<std::string>& args) {
    auto found = options(args, {"--limits", "--corner", "--cell", "--input", "--state", "--slew", "--extracted",
                                "--benches", "--work", "--try"}, {});
    characterise::Settings settings = common_settings(found);
    std::string corner_name = settings.corner.name;
    unsigned state = static_cast<unsigned>(std::stoul(required(found, "--state")));
    size_t slew = static_cast<size_t>(std::stoul(required(found, "--slew")));

    std::vector<characterise::Figure> reference;
    for (const auto& trial : split(required(found, "--try"))) {
        std::istringstream parts(trial);
        std::string step, reltol, trtol;
        if (!std::getline(parts, step, '/') || !std::getline(parts, reltol, '/') || !std::getline(parts, trtol))
            throw Failure("--try takes STEP/RELTOL/TRTOL, not '" + trial + "'");
        settings.max_step = step;
        settings.reltol = positive(reltol, "reltol");
        settings.trtol = positive(trtol, "trtol");
        settings.work = fs::path(required(found, "--work")) / (step + "_" + reltol + "_" + trtol);
        double cpu = 0;
        std::vector<characterise::Figure> figures;
        try {
            figures = characterise::row(settings, required(found, "--cell"), required(found, "--input"), state, slew, cpu);
        } catch (const std::runtime_error& error) {
            throw Failure(error.what());
        }
        if (reference.empty()) reference = figures;
        if (figures.size() != reference.size()) throw Failure(trial + " measured other edges than the first setting");
        double delay = 0, slew_error = 0, delay_share = 0, slew_share = 0;
        for (size_t k = 0; k < figures.size(); ++k) {
            delay = std::max(delay, std::abs(figures[k].delay - reference[k].delay));
            slew_error = std::max(slew_error, std::abs(figures[k].slew - reference[k].slew));
            delay_share = std::max(delay_share, std::abs(figures[k].delay / reference[k].delay - 1));
            slew_share = std::max(slew_share, std::abs(figures[k].slew / reference[k].slew - 1));
        }
        std::printf("%s %s slew %g ns, max step %s, reltol %s, trtol %s: %.1f s CPU; worst against the first: "
                    "delay %.2f ps (%.2f%%), slew %.2f ps (%.2f%%)\n",
                    required(found, "--cell").c_str(), corner_name.c_str(), kit_slews.at(slew), step.c_str(),
                    reltol.c_str(), trtol.c_str(), cpu, delay * 1e12, 100 * delay_share, slew_error * 1e12,
                    100 * slew_share);
        std::fflush(stdout);
    }
    return 0;
}

// Every design of the comparison bench at each corner, into DIR/compare_CORNER.csv.
int comparison(const std::vector<std::string>& args) {
    auto found = options(args,
                         {"--limits", "--corners", "--designs", "--extracted", "--lef", "--kit-lef", "--widths",
                          "--benches", "--work", "--out", "--jobs"},
                         {"--reuse"});
    compare::Settings settings;
    std::vector<corners::Corner> known = corners::read(required(found, "--limits"));
    for (const auto& name : split(required(found, "--corners"))) {
        auto corner = std::find_if(known.begin(), known.end(), [&](const auto& c) { return c.name == name; });
        if (corner == known.end()) throw Failure("no corner " + name + " in " + required(found, "--limits"));
        settings.corners.push_back(*corner);
    }
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw Failure("PDK_ROOT is not set");
    settings.kit = fs::path(root) / "ihp-sg13g2";
    settings.extracted = required(found, "--extracted");
    settings.lef = required(found, "--lef");
    settings.kit_lef = required(found, "--kit-lef");
    settings.widths = required(found, "--widths");
    settings.benches = required(found, "--benches");
    settings.work = required(found, "--work");
    run_options(found, settings.reuse, settings.workers);

    output::Files files;
    std::error_code made;
    fs::create_directories(required(found, "--out"), made);
    if (made) throw Failure("cannot create " + required(found, "--out") + ": " + made.message());
    try {
        std::string designs_file = required(found, "--designs");
        auto designs = compare::parse_designs(deck::read_text(designs_file), designs_file);
        auto rows = compare::run(settings, designs);
        for (const auto& corner : settings.corners) {
            files.add(fs::path(required(found, "--out")) / ("compare_" + corner.name + ".csv"),
                      compare::csv(rows.at(corner.name), corner.name));
            std::printf("%s", compare::ranking(rows.at(corner.name), corner.name).c_str());
        }
    } catch (const std::runtime_error& error) {
        throw Failure(error.what());
    }
    std::fflush(stdout);
    files.commit();
    return 0;
}

int print_walk() {
    for (int state : walk::every_pair(8)) std::printf("%d\n", state);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        if (args.empty()) throw Failure(usage);
        std::string command = args[0];
        args.erase(args.begin());
        if (command == "truth") return truth_deck(args);
        if (command == "liberty") return liberty_file(args);
        if (command == "verilog") return verilog_files(args);
        if (command == "steps") return step_study(args);
        if (command == "compare") return comparison(args);
        if (command == "walk" && args.empty()) return print_walk();
        if (command == "--help" || command == "-h") {
            std::printf("%s\n", usage);
            return 0;
        }
        throw Failure("unknown command '" + command + "'; " + usage);
    } catch (const Failure& failure) {
        std::fprintf(stderr, "ovchar: %s\n", failure.what());
        return 2;
    } catch (const deck::Error& failure) {
        std::fprintf(stderr, "ovchar: %s\n", failure.what());
        return 2;
    } catch (const corners::Error& failure) {
        std::fprintf(stderr, "ovchar: %s\n", failure.what());
        return 2;
    } catch (const output::Error& failure) {
        std::fprintf(stderr, "ovchar: %s\n", failure.what());
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "ovchar: internal error: %s\n", error.what());
        return 3;
    }
}
