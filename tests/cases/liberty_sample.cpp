// A small library, written and read back as JSON, or refused for a faulty table
#include <cstdio>
#include <fstream>
#include <limits>
#include <sstream>
#include <string>

#include "liberty.h"

namespace {

// base + 0.02 a row + 0.005 a column, in the kit's unit
liberty::Table table(double base, double unit) {
    liberty::Table found;
    found.slews = {0.01e-9, 0.1e-9};
    found.loads = {0.001e-12, 0.01e-12, 0.05e-12};
    for (size_t row = 0; row < found.slews.size(); ++row) {
        found.values.emplace_back();
        for (size_t column = 0; column < found.loads.size(); ++column)
            found.values.back().push_back((base + 0.02 * row + 0.005 * column) * unit);
    }
    return found;
}

liberty::Timing timing(const std::string& when, const std::string& sdf_cond, const std::string& sense, double base) {
    liberty::Timing found;
    found.related = "A";
    found.when = when;
    found.sdf_cond = sdf_cond;
    found.sense = sense;
    found.cell_rise = table(base, 1e-9);
    found.rise_transition = table(base + 0.01, 1e-9);
    found.cell_fall = table(base + 0.02, 1e-9);
    found.fall_transition = table(base + 0.03, 1e-9);
    return found;
}

liberty::Power power(const std::string& when, double base) {
    liberty::Power found;
    found.related = "A";
    found.when = when;
    found.rise = table(base, 1e-12);
    found.fall = table(base + 0.001, 1e-12);
    return found;
}

liberty::Pin input(const std::string& name, double rise, double fall) {
    liberty::Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance = {rise, fall, 0.9 * rise, 1.1 * rise, 0.9 * fall, 1.1 * fall};
    return pin;
}

liberty::Library sample() {
    liberty::Library library;
    library.name = "sample";
    library.process = "tt";
    library.vdd = 1.2;
    library.temp = 25;
    library.slews = {0.01e-9, 0.1e-9};
    library.loads = {0.001e-12, 0.01e-12, 0.05e-12};
    library.comments = {"sample library of the ovchar tests"};

    liberty::Cell cell;
    cell.name = "ov_sample_1";
    cell.area_um2 = 7.56;
    cell.leakage = {{"!A&!B", 12.5e-12}, {"A&!B", 20e-12}, {"!A&B", 30e-12}, {"A&B", 57.5e-12}};

    liberty::Pin output;
    output.name = "Y";
    output.direction = "output";
    output.function = "A^B";
    output.timing = {timing("B", "(B == 1'b1)", "negative_unate", 0.15),
                     timing("!B", "(B == 1'b0)", "positive_unate", 0.25),
                     timing("", "", "non_unate", 0.35)};
    output.power = {power("B", 0.002), power("!B", 0.004)};
    cell.pins = {output, input("A", 1.1e-15, 1.3e-15), input("B", 0.9e-15, 0.95e-15)};

    // a tie cell: no inputs, so one leakage state and no timing
    liberty::Cell tie;
    tie.name = "ov_sample_tie";
    tie.area_um2 = 3.78;
    tie.leakage = {{"", 40e-12}};
    liberty::Pin high, low;
    high.name = "HI";
    low.name = "LO";
    high.direction = low.direction = "output";
    high.function = "1";
    low.function = "0";
    tie.pins = {high, low};

    library.cells = {cell, tie};
    return library;
}

std::string quote(const std::string& text) {
    std::string out = "\"";
    for (char c : text) {
        if (c == '"' || c == '\\') out += '\\';
        out += c;
    }
    return out + "\"";
}

std::string list(const std::vector<std::string>& items) {
    std::string out = "[";
    for (size_t k = 0; k < items.size(); ++k) out += (k ? ", " : "") + quote(items[k]);
    return out + "]";
}

// the group as JSON: kind, args, attributes, complex and groups
std::string json(const liberty::Group& group) {
    std::string out = "{\"kind\": " + quote(group.kind) + ", \"args\": " + list(group.args) + ", \"attributes\": {";
    bool first = true;
    for (const auto& [name, value] : group.attributes) {
        out += (first ? "" : ", ") + quote(name) + ": " + quote(value);
        first = false;
    }
    out += "}, \"complex\": [";
    first = true;
    for (const auto& [name, args] : group.complex) {
        out += (first ? "[" : ", [") + quote(name) + ", " + list(args) + "]";
        first = false;
    }
    out += "], \"groups\": [";
    for (size_t k = 0; k < group.groups.size(); ++k) out += (k ? ", " : "") + json(group.groups[k]);
    return out + "]}";
}

}  // namespace

int main(int argc, char** argv) {
    std::string mode = argc > 1 ? argv[1] : "";
    liberty::Library library = sample();
    auto& values = library.cells[0].pins[0].timing[1].cell_fall.values;

    if ((mode == "write" || mode == "read") && argc == 3) {
        if (mode == "write") std::ofstream(argv[2]) << liberty::write(library);
        std::ifstream file(argv[2]);
        std::ostringstream text;
        text << file.rdbuf();
        std::printf("%s\n", json(liberty::read(text.str())).c_str());
        return 0;
    }

    // faults in one table of the second timing group
    if (mode == "not-a-number") values[1][2] = std::numeric_limits<double>::quiet_NaN();
    else if (mode == "infinite") values[0][1] = std::numeric_limits<double>::infinity();
    else if (mode == "short-row") values[1].pop_back();
    else if (mode == "missing-row") values.pop_back();
    else {
        std::fprintf(stderr, "usage: liberty_sample write FILE | read FILE | not-a-number | infinite | short-row | missing-row\n");
        return 2;
    }
    try {
        liberty::write(library);
        std::printf("written\n");
    } catch (const liberty::Error& error) {
        std::printf("refused: %s\n", error.what());
    }
    return 0;
}
