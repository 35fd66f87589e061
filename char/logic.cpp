#include "logic.h"

#include <cctype>

namespace logic {

namespace {

class Parser {
public:
    Parser(const std::string& text, const std::map<std::string, bool>& inputs) : text_(text), inputs_(inputs) {}

    bool whole() {
        bool value = either();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return value;
    }


private:
    void skip() {
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }
    bool take(char c) {
        skip();
        if (at_ < text_.size() && text_[at_] == c) {
            ++at_;
            return true;
        }
        return false;
    }
    [[noreturn]] void fail(const std::string& what) { throw Error("function '" + text_ + "': " + what); }

    bool either() {
        bool value = exclusive();
        while (take('|')) value = exclusive() || value;
        return value;
    }
    bool exclusive() {
        bool value = both();
        while (take('^')) value = both() != value;
        return value;
    }
    bool both() {
        bool value = single();
        while (take('&')) value = single() && value;
        return value;
    }
    bool single() {
        if (take('!')) return !single();
        if (take('(')) {
            bool value = either();
            if (!take(')')) fail("missing ')'");
            return value;
        }
        skip();
        size_t begin = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (begin == at_) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "ends early");
        std::string name = text_.substr(begin, at_ - begin);
        if (name == "0" || name == "1") return name == "1";
        auto found = inputs_.find(name);
        if (found == inputs_.end()) fail("no input " + name);
        return found->second;
    }

    const std::string& text_;
    const std::map<std::string, bool>& inputs_;
    size_t at_ = 0;
};

Cell adder(const std::string& name) {
    return {name, {"A", "B", "CI"}, {"S", "CO"}, {{"S", "(A^B)^CI"}, {"CO", "(A&B)|(CI&(A^B))"}}, false};
}

}  // namespace

bool evaluate(const std::string& function, const std::map<std::string, bool>& inputs) {
    return Parser(function, inputs).whole();
}

bool Cell::output(const std::string& pin, unsigned state) const {
    auto function = functions.find(pin);
    if (function == functions.end()) throw Error(name + " has no output " + pin);
    std::map<std::string, bool> values;
    for (size_t k = 0; k < inputs.size(); ++k) values[inputs[k]] = (state >> k) & 1u;
    return evaluate(function->second, values);
}

Cell describe(const std::string& name) {
    if (name == "ov_inv_1") return {name, {"A"}, {"Y"}, {{"Y", "!A"}}, false};
    if (name == "ov_buf_1") return {name, {"A"}, {"X"}, {{"X", "A"}}, false};
    if (name == "ov_tie_1") return {name, {}, {"HI", "LO"}, {{"HI", "1"}, {"LO", "0"}}, false};
    if (name == "ov_tap_1" || name == "ov_fill_1" || name == "ov_fill_2") return {name, {}, {}, {}, true};
    for (const char* slice : {"ov_fa_mirror_1", "ov_fa_xor8_1", "ov_fa_xnor8_1", "ov_fa_xor10_1", "ov_fa_wor8_1",
                              "ov_fa_tg18_1"})
        if (name == slice) return adder(name);
    throw Error("no cell " + name + " in ovchar's list");
}

std::vector<Arc> arcs(const Cell& cell) {
    std::vector<Arc> found;
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        unsigned bit = 1u << k;
        for (const auto& output : cell.outputs) {
            for (unsigned state = 0; state < (1u << cell.inputs.size()); ++state) {
                if (state & bit) continue;
                bool low = cell.output(output, state), high = cell.output(output, state | bit);
                if (low != high) found.push_back({output, cell.inputs[k], state, high});
            }
        }
    }
    return found;
}

std::string when(const Cell& cell, unsigned state, const std::string& except) {
    std::string text;
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        if (cell.inputs[k] == except) continue;
        if (!text.empty()) text += "&";
        text += ((state >> k) & 1u ? "" : "!") + cell.inputs[k];
    }
    return text;
}

std::string sdf_condition(const Cell& cell, unsigned state, const std::string& except) {
    std::string text;
    for (size_t k = 0; k < cell.inputs.size(); ++k) {
        if (cell.inputs[k] == except) continue;
        if (!text.empty()) text += " && ";
        text += "(" + cell.inputs[k] + " == 1'b" + ((state >> k) & 1u ? "1" : "0") + ")";
    }
    return text;
}

}  // namespace logic
