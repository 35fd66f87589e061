// Side states from stdin and their slowest pick
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "characterise.h"

namespace {

std::vector<double> numbers(const std::string& text) {
    std::vector<double> found;
    std::istringstream items(text);
    for (std::string item; std::getline(items, item, ',');) found.push_back(std::stod(item));
    return found;
}

// slews=1,2 loads=1,2 values=1,4/5,2
liberty::Table table(std::istringstream& words) {
    liberty::Table found;
    for (std::string word; words >> word;) {
        size_t equals = word.find('=');
        std::string key = word.substr(0, equals), value = word.substr(equals + 1);
        if (key == "slews") found.slews = numbers(value);
        else if (key == "loads") found.loads = numbers(value);
        else if (key == "values") {
            std::istringstream rows(value);
            for (std::string row; std::getline(rows, row, '/');) found.values.push_back(numbers(row));
        }
    }
    return found;
}

std::string text(const liberty::Table& table) {
    std::string out;
    for (size_t row = 0; row < table.values.size(); ++row) {
        if (row) out += "/";
        for (size_t column = 0; column < table.values[row].size(); ++column) {
            char number[32];
            std::snprintf(number, sizeof number, "%.17g", table.values[row][column]);
            out += (column ? "," : "") + std::string(number);
        }
    }
    return out;
}

}  // namespace

// a line `state` opens each side state
int main() {
    std::vector<liberty::Timing> states;
    for (std::string line; std::getline(std::cin, line);) {
        std::istringstream words(line);
        std::string kind;
        if (!(words >> kind)) continue;
        if (kind == "state") {
            states.emplace_back();
            continue;
        }
        if (states.empty()) {
            std::fprintf(stderr, "a table before the first state\n");
            return 2;
        }
        auto& state = states.back();
        if (kind == "cell_rise") state.cell_rise = table(words);
        else if (kind == "rise_transition") state.rise_transition = table(words);
        else if (kind == "cell_fall") state.cell_fall = table(words);
        else if (kind == "fall_transition") state.fall_transition = table(words);
        else {
            std::fprintf(stderr, "unknown table %s\n", kind.c_str());
            return 2;
        }
    }

    std::vector<const liberty::Timing*> pointers;
    for (const auto& state : states) pointers.push_back(&state);
    try {
        liberty::Timing found = characterise::slowest(pointers);
        std::printf("cell_rise %s\n", text(found.cell_rise).c_str());
        std::printf("rise_transition %s\n", text(found.rise_transition).c_str());
        std::printf("cell_fall %s\n", text(found.cell_fall).c_str());
        std::printf("fall_transition %s\n", text(found.fall_transition).c_str());
    } catch (const characterise::Error& error) {
        std::printf("refused: %s\n", error.what());
    }
    return 0;
}
