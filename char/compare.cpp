#include "compare.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

#include "deck.h"
#include "fill.h"
#include "pool.h"
#include "walk.h"

namespace fs = std::filesystem;

namespace compare {

namespace {

using deck::lower;
using deck::number;
using deck::read_text;

const std::vector<std::string> pins{"A", "B", "CI", "S", "CO", "VDD", "VSS"};

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> items;
    std::string item;
    std::istringstream list(text);
    while (std::getline(list, item, separator)) items.push_back(item);
    if (!text.empty() && text.back() == separator) items.push_back("");
    return items;
}

// a number with an optional SPICE scale suffix: 0.3u, 130n, 1e-6
double spice_number(const std::string& text, const std::string& where) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error(where + ": '" + text + "' is no number");
    }
    std::string suffix = lower(text.substr(used));
    static const std::map<std::string, double> scales{{"", 1},     {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},
                                                      {"u", 1e-6}, {"m", 1e-3},  {"k", 1e3},   {"meg", 1e6}};
    auto scale = scales.find(suffix);
    if (scale == scales.end()) throw Error(where + ": '" + text + "' has an unknown scale");
    return value * scale->second;
}

// the kit's MOSFETs as subcircuit instances; a CDL's M lines become X lines
std::string as_spice(const std::string& netlist, bool cdl) {
    if (!cdl) return netlist;
    std::istringstream lines(netlist);
    std::string out;
    for (std::string line; std::getline(lines, line);) {
        if (!line.empty() && (line[0] == 'M' || line[0] == 'm')) line = "X" + line;
        out += line + "\n";
    }
    return out;
}

struct Devices {
    int count = 0;
    double gate_area = 0;  // um2
};

// every MOSFET of the subcircuit: its multiplicity and W x L
Devices devices(const std::string& netlist, const std::string& cell, const std::string& where) {
    std::istringstream lines(netlist);
    Devices found;
    bool inside = false, closed = false;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;
        std::string keyword = lower(tokens[0]);
        if (keyword == ".subckt") {
            inside = tokens.size() > 1 && tokens[1] == cell;
            continue;
        }
        if (keyword == ".ends") {
            if (inside) closed = true;
            inside = false;
            continue;
        }
        if (!inside || (keyword[0] != 'x')) continue;
        bool mos = false;
        double w = 0, l = 0, m = 1;
        for (const auto& token : tokens) {
            if (token.rfind("sg13_lv_", 0) == 0 || token.rfind("sg13_hv_", 0) == 0) mos = true;
            auto equals = token.find('=');
            if (equals == std::string::npos) continue;
            std::string key = lower(token.substr(0, equals)), value = token.substr(equals + 1);
            if (key == "w") w = spice_number(value, where);
            if (key == "l") l = spice_number(value, where);
            if (key == "m") m = spice_number(value, where);
        }
        if (!mos) continue;
        if (!(w > 0) || !(l > 0) || !(m >= 1) || m != std::floor(m))
            throw Error(where + ": a device of " + cell + " without a usable w, l or m: " + line);
        found.count += static_cast<int>(m);
        found.gate_area += w * l * m * 1e12;
    }
    if (!closed) throw Error(where + " has no whole .subckt " + cell);
    if (found.count == 0) throw Error(where + ": " + cell + " has no MOSFET");
    return found;
}

// ovgen --measure: the core width and the device width of each cell, in um
std::map<std::string, std::pair<double, double>> read_widths(const fs::path& path) {
    std::map<std::string, std::pair<double, double>> widths;
    std::istringstream lines(read_text(path));
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string cell, core_name, core_equals, core, device_name, device_equals, device, rest;
        if (!(words >> cell >> core_name >> core_equals >> core >> device_name >> device_equals >> device) ||
            core_name != "core_width_um" || device_name != "device_width_um" || core_equals != "=" ||
            device_equals != "=" || (words >> rest))
            throw Error(path.string() + ": not a width line: '" + line + "'");
        if (widths.count(cell)) throw Error(path.string() + " gives " + cell + " twice");
        widths[cell] = {spice_number(core, path.string()), spice_number(device, path.string())};
    }
    if (widths.empty()) throw Error(path.string() + " holds no width");
    return widths;
}

fs::path extracted(const Settings& settings, const std::string& cell) {
    return fs::absolute(settings.extracted / (cell + ".spice"));
}

// the netlists that the design's decks include, and the design's own subcircuit text
struct Netlists {
    std::vector<fs::path> files;  // included as they are
    std::string own;              // written into the run folder as design.cir, if any
    std::vector<std::pair<std::string, std::string>> counted;  // netlist text and cell, for the device count
};

Netlists netlists(const Settings& settings, const Design& design) {
    Netlists found;
    found.files.push_back(extracted(settings, "sg13g2_buf_1"));
    std::set<std::string> seen;
    for (const auto& part : design.parts) {
        std::string text = read_text(extracted(settings, part));
        found.counted.push_back({text, part});
        if (seen.insert(part).second && part != design.subcircuit) found.files.push_back(extracted(settings, part));
    }
    std::string text;
    fs::path where;
    if (design.netlist == "extracted") {
        where = extracted(settings, design.subcircuit);
        text = read_text(where);
        found.files.push_back(where);
    } else {
        where = design.netlist;
        text = as_spice(read_text(where), where.extension() == ".cdl");
        found.own = text;
        if (design.parts.empty()) found.counted.push_back({text, design.subcircuit});
    }
    if (deck::ports(text, design.subcircuit, where.string()) != pins)
        throw Error(where.string() + ": " + design.subcircuit + " must have the ports A B CI S CO VDD VSS");
    return found;
}

std::string includes(const Netlists& netlists, const fs::path& folder) {
    std::string text;
    for (const auto& file : netlists.files) text += ".include " + file.string() + "\n";
    if (!netlists.own.empty()) text += ".include " + fs::absolute(folder / "design.cir").string() + "\n";
    return text;
}

std::string label(int state) {
    return std::to_string((state >> 2) & 1) + std::to_string((state >> 1) & 1) + std::to_string(state & 1);
}

const Figure* find(const Row& row, const std::string& name) {
    for (const auto& figure : row.figures)
        if (figure.name == name) return &figure;
    return nullptr;
}

}  // namespace

std::vector<Design> parse_designs(const std::string& text, const std::string& where) {
    std::vector<Design> designs;
    std::set<std::string> names;
    std::istringstream lines(text);
    int number = 0;
    for (std::string line; std::getline(lines, line);) {
        ++number;
        std::string at = where + ":" + std::to_string(number);
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;) fields.push_back(word);
        if (fields.empty() || fields[0][0] == '#') continue;
        if (fields.size() != 7) throw Error(at + ": a design has 7 fields, not " + std::to_string(fields.size()));
        Design design;
        design.name = fields[0];
        design.subcircuit = fields[1];
        design.netlist = fields[2];
        if (!truth::is_name(design.name) || !truth::is_name(design.subcircuit))
            throw Error(at + ": '" + design.name + "' or '" + design.subcircuit + "' is no cell name");
        if (!names.insert(design.name).second) throw Error(at + ": " + design.name + " given twice");
        if (fields[3] != "-") {
            for (const auto& part : split(fields[3], ','))
                if (!truth::is_name(part)) throw Error(at + ": '" + fields[3] + "' is no list of cells");
            design.parts = split(fields[3], ',');
        }
        if (design.netlist == "extracted" && design.parts != std::vector<std::string>{design.subcircuit})
            throw Error(at + ": an extracted design is its own one part");
        if ((fields[4] == "-") != (fields[5] == "-"))
            throw Error(at + ": give both core nodes or neither");
        if (fields[4] != "-") {
            try {
                design.core_s = truth::parse_core_node(fields[4]);
                design.core_co = truth::parse_core_node(fields[5]);
            } catch (const std::invalid_argument& error) {
                throw Error(at + ": " + error.what());
            }
            design.core = true;
        }
        if (fields[6] != "-") {
            size_t used = 0;
            try {
                design.published = std::stoi(fields[6], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != fields[6].size() || design.published < 1)
                throw Error(at + ": '" + fields[6] + "' is no device count");
        }
        designs.push_back(design);
    }
    if (designs.empty()) throw Error(where + " names no design");
    return designs;
}

std::vector<int> states() { return walk::every_pair(8); }

std::string walk_deck(const Settings& settings, const corners::Corner& corner, const Design& design,
                      const std::string& includes, const std::string& template_text) {
    std::vector<int> walk = states();
    std::string labels;
    for (size_t k = 0; k < walk.size(); ++k) labels += (k % 16 == 0 ? "\n* " : " ") + label(walk[k]);
    std::string save = "v(in_a) v(in_b) v(in_ci) v(a) v(b) v(ci) v(s) v(co) i(vdd) i(vddi)";
    if (design.core) save += " v(xdut." + design.core_s.name + ") v(xdut." + design.core_co.name + ")";
    std::map<std::string, std::string> values{
        {"TITLE", design.name + " comparison walk, " + corner.name},
        {"WALK", labels},
        {"MODELS", corners::models(corner, settings.kit)},
        {"TEMP", number(corner.temp)},
        {"INCLUDES", includes},
        {"VDD", number(corner.vdd)},
        {"CELL", design.subcircuit},
        {"RELTOL", number(settings.reltol)},
        {"TRTOL", number(settings.trtol)},
        {"SAVE", save},
        {"STOP", walk::ns(static_cast<long long>(walk.size()) * hold_ps)},
        {"MAX_STEP", settings.max_step},
    };
    const char* keys[] = {"PWL_A", "PWL_B", "PWL_CI"};
    for (int input = 0; input < 3; ++input) {
        std::vector<int> levels;
        for (int state : walk) levels.push_back((state >> (2 - input)) & 1);
        values[keys[input]] = walk::pwl(levels, number(corner.vdd), hold_ps, ramp_ps);
    }
    return fill::apply(template_text, values);
}

std::string op_deck(const Settings& settings, const corners::Corner& corner, const Design& design,
                    const std::string& includes, const std::string& template_text) {
    std::string copies, save;
    for (int state = 0; state < 8; ++state) {
        std::string k = std::to_string(state);
        copies += "* state " + label(state) + "\n";
        copies += "vdd_" + k + " vdd_" + k + " 0 " + number(corner.vdd) + "\n";
        copies += "vddi_" + k + " vddi_" + k + " 0 " + number(corner.vdd) + "\n";
        const char* inputs[] = {"a", "b", "ci"};
        for (int input = 0; input < 3; ++input) {
            std::string node = std::string(inputs[input]) + "_" + k;
            copies += "v" + node + " in_" + node + " 0 " + number((state >> (2 - input)) & 1 ? corner.vdd : 0) + "\n";
            copies += "xbuf_" + node + " " + node + " in_" + node + " vddi_" + k + " 0 sg13g2_buf_1\n";
        }
        copies += "xdut_" + k + " a_" + k + " b_" + k + " ci_" + k + " s_" + k + " co_" + k + " vdd_" + k + " 0 " +
                  design.subcircuit + "\n";
        copies += "cs_" + k + " s_" + k + " 0 4f\ncco_" + k + " co_" + k + " 0 4f\n";
        save += " i(vdd_" + k + ") i(vddi_" + k + ")";
    }
    std::map<std::string, std::string> values{
        {"TITLE", design.name + " operating points of the 8 input states, " + corner.name},
        {"MODELS", corners::models(corner, settings.kit)},
        {"TEMP", number(corner.temp)},
        {"INCLUDES", includes},
        {"COPIES", copies},
        {"SAVE", save.substr(1)},
    };
    return fill::apply(template_text, values);
}

std::map<std::string, std::vector<Row>> run(const Settings& settings, const std::vector<Design>& designs) {
    auto started = std::chrono::steady_clock::now();
    double cpu_before = pool::children_cpu_seconds();
    std::string walk_template = read_text(settings.benches / "compare.sp.in");
    std::string op_template = read_text(settings.benches / "compare_op.sp.in");
    std::string init = settings.reuse ? "" : deck::spiceinit(settings.kit);
    auto widths = read_widths(settings.widths);

    std::vector<pool::Job> jobs;
    std::vector<Netlists> found;
    for (const auto& design : designs) found.push_back(netlists(settings, design));
    for (const auto& corner : settings.corners) {
        for (size_t d = 0; d < designs.size(); ++d) {
            fs::path folder = settings.work / corner.name / designs[d].name;
            for (const char* kind : {"walk", "op"}) {
                fs::path run_folder = folder / kind;
                jobs.push_back({run_folder, ""});
                if (settings.reuse) continue;
                std::string text = std::string(kind) == "walk"
                                       ? walk_deck(settings, corner, designs[d], includes(found[d], run_folder),
                                                   walk_template)
                                       : op_deck(settings, corner, designs[d], includes(found[d], run_folder),
                                                 op_template);
                deck::prepare(run_folder, text, init);
                if (!found[d].own.empty()) deck::write_text(run_folder / "design.cir", found[d].own);
            }
        }
    }
    if (!settings.reuse) pool::run_all(jobs, settings.workers);
    double cpu = pool::children_cpu_seconds() - cpu_before;
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    std::map<std::string, std::vector<Row>> rows;
    for (const auto& corner : settings.corners) {
        for (size_t d = 0; d < designs.size(); ++d) {
            const Design& design = designs[d];
            fs::path folder = settings.work / corner.name / design.name;
            Row row{design.name, {}, !design.parts.empty()};
            fs::path walk_file = folder / "walk" / "out.raw", op_file = folder / "op" / "out.raw";
            try {
                row.figures = measure(raw::read(walk_file), raw::read(op_file), design, corner.vdd,
                                      walk_file.string());
            } catch (const raw::Error& error) {
                throw Error(error.what());
            }

            // what the layout gives
            Devices count;
            for (const auto& [text, cell] : found[d].counted) {
                Devices part = devices(text, cell, cell);
                count.count += part.count;
                count.gate_area += part.gate_area;
            }
            auto add = [&](const std::string& name, double value) { row.figures.push_back(Figure{name, value, ""}); };
            auto word = [&](const std::string& name, const std::string& text) {
                row.figures.push_back(Figure{name, 0, text});
            };
            if (design.parts.empty()) {
                word("area_um2", "n/a");
            } else {
                double area = 0;
                for (const auto& part : design.parts) {
                    fs::path own = settings.lef / (part + ".lef");
                    area += deck::lef_area(fs::exists(own) ? own : settings.kit_lef, part);
                }
                add("area_um2", area);
            }
            add("devices", count.count);
            if (design.published > 0) add("added_devices", count.count - design.published);
            else word("added_devices", "n/a");
            add("gate_area_um2", count.gate_area);
            if (design.netlist == "extracted") {
                if (!widths.count(design.subcircuit))
                    throw Error(settings.widths.string() + " has no width for " + design.subcircuit);
                add("core_width_um", widths[design.subcircuit].first);
                add("device_width_um", widths[design.subcircuit].second);
            } else {
                word("core_width_um", "n/a");
                word("device_width_um", "n/a");
            }
            rows[corner.name].push_back(row);
        }
    }

    std::string names;
    for (const auto& corner : settings.corners) names += (names.empty() ? "" : ", ") + corner.name;
    std::printf("ovchar compare: %zu runs (%zu walks, %zu operating points) at %s on %d workers, %.1f s CPU, "
                "%.1f s wall\n",
                jobs.size(), jobs.size() / 2, jobs.size() / 2, names.c_str(), settings.workers, cpu, wall);
    std::fflush(stdout);
    return rows;
}

std::string csv(const std::vector<Row>& rows, const std::string& corner) {
    std::string text = "# compare_" + corner + ".csv: written by ovchar compare from the walks of benches/compare.sp.in\n";
    text += "design,figure,value\n";
    for (const auto& row : rows)
        for (const auto& figure : row.figures)
            text += row.design + "," + figure.name + "," + (figure.text.empty() ? number(figure.value) : figure.text) +
                    "\n";
    return text;
}

std::string ranking(const std::vector<Row>& rows, const std::string& corner) {
    const std::vector<std::pair<std::string, std::string>> orders{
        {"co_delay_in_both_spread_ps", "CO delay spread (ps)"},
        {"co_delay_in_both_max_ps", "CO delay max (ps)"},
        {"energy_mean_fj", "energy per transition, mean (fJ)"},
        {"gate_area_um2", "gate area (um2)"},
    };
    std::string text = "ovchar compare: " + corner + " ranking of the laid-out designs, least first (gates nothing)\n";
    for (const auto& [figure, title] : orders) {
        std::vector<std::pair<double, std::string>> ranked;
        std::vector<std::string> unranked;
        for (const auto& row : rows) {
            if (!row.laid_out) continue;
            const Figure* found = find(row, figure);
            if (!found) throw Error(row.design + " has no figure " + figure);
            if (found->text.empty()) ranked.push_back({found->value, row.design});
            else unranked.push_back(row.design + " " + found->text);
        }
        std::stable_sort(ranked.begin(), ranked.end(),
                         [](const auto& x, const auto& y) { return x.first < y.first; });
        std::string line = "  " + title + ":";
        for (size_t k = 0; k < ranked.size(); ++k)
            line += (k ? ", " : " ") + ranked[k].second + " " + number(ranked[k].first);
        for (const auto& item : unranked) line += ", " + item;
        text += line + "\n";
    }
    return text;
}

}  // namespace compare
