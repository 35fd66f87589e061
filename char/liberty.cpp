#include "liberty.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>
#include <tuple>

namespace liberty {

namespace {

constexpr double ns = 1e-9, pF = 1e-12, pW = 1e-12, pJ = 1e-12;

std::string number(double value) {
    if (!std::isfinite(value)) throw Error("a figure that is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values, double unit) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + number(value / unit);
    return text;
}

class Writer {
public:
    std::string text() const { return out_.str(); }

    void open(const std::string& kind, const std::string& arg = "") {
        line(kind + " (" + arg + ") {");
        ++depth_;
    }
    void close() {
        --depth_;
        line("}");
    }
    void attribute(const std::string& name, const std::string& value) { line(name + " : " + value + ";"); }
    void quoted(const std::string& name, const std::string& value) { attribute(name, "\"" + value + "\""); }
    void line(const std::string& text) { out_ << std::string(2 * depth_, ' ') << text << "\n"; }

    void table(const std::string& kind, const std::string& template_name, const Table& table, double unit) {
        if (table.values.size() != table.slews.size()) throw Error(kind + " table has the wrong number of rows");
        open(kind, template_name);
        line("index_1 (\"" + list(table.slews, ns) + "\");");
        line("index_2 (\"" + list(table.loads, pF) + "\");");
        line("values ( \\");
        for (size_t row = 0; row < table.values.size(); ++row) {
            if (table.values[row].size() != table.loads.size()) throw Error(kind + " table has a short row");
            for (double value : table.values[row])
                if (!std::isfinite(value)) throw Error(kind + " table has a value that is not finite");
            line("  \"" + list(table.values[row], unit) + "\"" + (row + 1 < table.values.size() ? ", \\" : " \\"));
        }
        line(");");
        close();
    }

private:
    std::ostringstream out_;
    int depth_ = 0;
};

}  // namespace

std::string write(const Library& library) {
    if (library.slews.empty() || library.loads.empty()) throw Error("a library needs its slews and loads");
    Writer w;
    for (const auto& comment : library.comments) w.line("/* " + comment + " */");
    w.open("library", library.name);

    // units and thresholds, as the kit gives them
    w.attribute("delay_model", "table_lookup");
    w.line("capacitive_load_unit (1,pf);");
    w.quoted("current_unit", "1uA");
    w.quoted("leakage_power_unit", "1pW");
    w.quoted("pulling_resistance_unit", "1kohm");
    w.quoted("time_unit", "1ns");
    w.quoted("voltage_unit", "1V");
    w.attribute("default_cell_leakage_power", "0");
    w.attribute("default_fanout_load", "1");
    w.attribute("default_inout_pin_cap", "0.006");
    w.attribute("default_input_pin_cap", "0.006");
    w.attribute("default_leakage_power_density", "0");
    w.attribute("default_max_capacitance", number(library.loads.back() / pF));
    w.attribute("default_max_fanout", "8");
    w.attribute("default_max_transition", number(library.slews.back() / ns));
    w.attribute("default_output_pin_cap", "0");
    for (const char* edge : {"fall", "rise"}) w.attribute(std::string("input_threshold_pct_") + edge, "50");
    w.attribute("nom_process", "1");
    w.attribute("nom_temperature", number(library.temp));
    w.attribute("nom_voltage", number(library.vdd));
    for (const char* edge : {"fall", "rise"}) w.attribute(std::string("output_threshold_pct_") + edge, "50");
    w.attribute("slew_derate_from_library", "1");
    for (const char* edge : {"fall", "rise"}) w.attribute(std::string("slew_lower_threshold_pct_") + edge, "20");
    for (const char* edge : {"fall", "rise"}) w.attribute(std::string("slew_upper_threshold_pct_") + edge, "80");
    w.open("operating_conditions", library.name);
    w.attribute("process", "1");
    w.attribute("temperature", number(library.temp));
    w.attribute("voltage", number(library.vdd));
    w.close();
    w.attribute("default_operating_conditions", library.name);

    // table templates
    std::string shape = std::to_string(library.slews.size()) + "x" + std::to_string(library.loads.size());
    std::string delay = "delay_" + shape, energy = "energy_" + shape;
    for (auto [kind, name, variable] : {std::tuple{"lu_table_template", delay, "input_net_transition"},
                                        std::tuple{"power_lut_template", energy, "input_transition_time"}}) {
        w.open(kind, name);
        w.attribute("variable_1", variable);
        w.attribute("variable_2", "total_output_net_capacitance");
        w.line("index_1 (\"" + list(library.slews, ns) + "\");");
        w.line("index_2 (\"" + list(library.loads, pF) + "\");");
        w.close();
    }

    for (const auto& cell : library.cells) {
        w.open("cell", cell.name);
        w.attribute("area", number(cell.area_um2));
        if (cell.physical) {
            w.attribute("cell_leakage_power", "0");
            w.attribute("dont_touch", "true");
            w.attribute("dont_use", "true");
            w.attribute(cell.name.find("tap") != std::string::npos ? "is_physical_only" : "is_filler_cell", "true");
            w.close();
            continue;
        }
        double sum = 0;
        for (const auto& state : cell.leakage) sum += state.watts;
        w.attribute("cell_leakage_power", number(cell.leakage.empty() ? 0 : sum / cell.leakage.size() / pW));
        // a cell with no inputs has one state, which cell_leakage_power gives
        for (const auto& state : cell.leakage) {
            if (state.when.empty()) continue;
            w.open("leakage_power");
            w.attribute("value", number(state.watts / pW));
            w.quoted("when", state.when);
            w.close();
        }
        for (const auto& pin : cell.pins) {
            w.open("pin", pin.name);
            w.quoted("direction", pin.direction);
            if (pin.direction == "output") {
                w.quoted("function", pin.function);
                w.attribute("min_capacitance", number(library.loads.front() / pF));
                w.attribute("max_capacitance", number(library.loads.back() / pF));
            } else {
                const auto& cap = pin.capacitance;
                w.attribute("max_transition", number(library.slews.back() / ns));
                w.attribute("capacitance", number(0.5 * (cap.rise + cap.fall) / pF));
                w.attribute("rise_capacitance", number(cap.rise / pF));
                w.line("rise_capacitance_range (" + number(cap.rise_low / pF) + ", " + number(cap.rise_high / pF) + ");");
                w.attribute("fall_capacitance", number(cap.fall / pF));
                w.line("fall_capacitance_range (" + number(cap.fall_low / pF) + ", " + number(cap.fall_high / pF) + ");");
            }
            for (const auto& timing : pin.timing) {
                w.open("timing");
                w.quoted("related_pin", timing.related);
                if (!timing.sdf_cond.empty()) w.quoted("sdf_cond", timing.sdf_cond);
                w.attribute("timing_sense", timing.sense);
                w.attribute("timing_type", "combinational");
                if (!timing.when.empty()) w.quoted("when", timing.when);
                w.table("cell_rise", delay, timing.cell_rise, ns);
                w.table("rise_transition", delay, timing.rise_transition, ns);
                w.table("cell_fall", delay, timing.cell_fall, ns);
                w.table("fall_transition", delay, timing.fall_transition, ns);
                w.close();
            }
            for (const auto& power : pin.power) {
                w.open("internal_power");
                w.quoted("related_pin", power.related);
                if (!power.when.empty()) w.quoted("when", power.when);
                w.table("rise_power", energy, power.rise, pJ);
                w.table("fall_power", energy, power.fall, pJ);
                w.close();
            }
            w.close();
        }
        w.close();
    }
    w.close();
    return w.text();
}

// Reader

namespace {

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    Group top() {
        skip();
        Group group = statement_group();
        skip();
        if (at_ < text_.size()) fail("text after the library group");
        return group;
    }

private:
    [[noreturn]] void fail(const std::string& what) {
        size_t line = 1;
        for (size_t k = 0; k < at_ && k < text_.size(); ++k) line += text_[k] == '\n';
        throw Error("Liberty line " + std::to_string(line) + ": " + what);
    }

    void skip() {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                at_ += 2;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail("comment never closed");
                at_ = end + 2;
            } else {
                break;
            }
        }
    }

    std::string word() {
        skip();
        if (at_ < text_.size() && text_[at_] == '"') {
            size_t end = text_.find('"', at_ + 1);
            if (end == std::string::npos) fail("string never closed");
            std::string value = text_.substr(at_ + 1, end - at_ - 1);
            at_ = end + 1;
            return value;
        }
        size_t begin = at_;
        while (at_ < text_.size() && !std::isspace(static_cast<unsigned char>(text_[at_])) &&
               std::string(":;(){},\"").find(text_[at_]) == std::string::npos)
            ++at_;
        if (begin == at_) fail(at_ < text_.size() ? std::string("unexpected '") + text_[at_] + "'" : "file ends early");
        return text_.substr(begin, at_ - begin);
    }

    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }

    std::vector<std::string> arguments() {
        std::vector<std::string> args;
        if (take(')')) return args;
        while (true) {
            args.push_back(word());
            if (take(')')) return args;
            if (!take(',')) fail("expected ',' or ')'");
        }
    }

    Group statement_group() {
        Group group;
        group.kind = word();
        if (!take('(')) fail("expected '(' after " + group.kind);
        group.args = arguments();
        if (!take('{')) fail("expected '{' after " + group.kind);
        body(group);
        return group;
    }

    void body(Group& group) {
        while (!take('}')) {
            skip();
            if (at_ >= text_.size()) fail("group " + group.kind + " never closed");
            std::string name = word();
            if (take(':')) {
                std::string value = word();
                // a value may run on to the semicolon, as an expression does
                skip();
                while (at_ < text_.size() && text_[at_] != ';' && text_[at_] != '\n') value += " " + word();
                if (!take(';')) fail("expected ';' after " + name);
                if (group.attributes.count(name)) fail(name + " given twice in " + group.kind);
                group.attributes[name] = value;
            } else if (take('(')) {
                auto args = arguments();
                if (take('{')) {
                    Group child;
                    child.kind = name;
                    child.args = args;
                    body(child);
                    group.groups.push_back(std::move(child));
                } else {
                    take(';');
                    group.complex.emplace(name, args);
                }
            } else {
                fail("expected ':' or '(' after " + name);
            }
        }
    }

    const std::string& text_;
    size_t at_ = 0;
};

}  // namespace

std::vector<const Group*> Group::all(const std::string& wanted) const {
    std::vector<const Group*> found;
    for (const auto& group : groups)
        if (group.kind == wanted) found.push_back(&group);
    return found;
}

const Group* Group::first(const std::string& wanted, const std::string& arg) const {
    for (const auto& group : groups)
        if (group.kind == wanted && (arg.empty() || (!group.args.empty() && group.args[0] == arg))) return &group;
    return nullptr;
}

std::string Group::get(const std::string& name) const {
    auto found = attributes.find(name);
    if (found == attributes.end())
        throw Error(kind + (args.empty() ? "" : " " + args[0]) + " has no " + name);
    return found->second;
}

Group read(const std::string& text) { return Reader(text).top(); }

std::vector<double> numbers(const std::string& text) {
    std::vector<double> values;
    std::string item;
    std::istringstream items(text);
    while (std::getline(items, item, ',')) {
        size_t used = 0;
        double value;
        try {
            value = std::stod(item, &used);
        } catch (const std::exception&) {
            throw Error("'" + item + "' is no number");
        }
        if (item.find_first_not_of(" \t", used) != std::string::npos) throw Error("'" + item + "' is no number");
        values.push_back(value);
    }
    if (values.empty()) throw Error("an empty list of numbers");
    return values;
}

}  // namespace liberty
