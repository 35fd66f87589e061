// history_cases COMMAND ...: the ways into a state, classes of end states, the slowest pick and a
// cell's own nets, one answer a line, or why the input can't be read
#include <cstdio>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "deck.h"
#include "history.h"

namespace {

// "h=0.5,cc=1.1" into a state of one step
history::State state(const std::string& text) {
    history::State found{{{0, 1}, {}}, {}, 0};
    std::istringstream items(text);
    for (std::string item; std::getline(items, item, ',');) {
        size_t equals = item.find('=');
        found.volts[item.substr(0, equals)] = std::stod(item.substr(equals + 1));
    }
    return found;
}

}  // namespace

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    if (args.empty()) {
        std::fprintf(stderr, "usage: history_cases ways TARGET INPUTS | describe INPUTS STATES [HOLDS] | "
                             "same TOL A B | distinct TOL A ... | near MARGIN WAY ... | slowest D ... | "
                             "nets CELL < NETLIST\n");
        return 2;
    }
    try {
        if (args[0] == "ways") {
            size_t inputs = std::stoul(args[2]);
            for (const auto& way : history::ways(static_cast<unsigned>(std::stoul(args[1])), inputs))
                std::printf("%s\n", history::describe(way, inputs).c_str());
        } else if (args[0] == "describe") {
            history::Way way;
            std::istringstream states(args.at(2)), holds(args.size() > 3 ? args[3] : "");
            for (std::string item; std::getline(states, item, ',');) way.states.push_back(std::stoul(item));
            for (std::string item; std::getline(holds, item, ',');) way.holds.push_back(std::stod(item));
            std::printf("%s\n", history::describe(way, std::stoul(args[1])).c_str());
        } else if (args[0] == "same") {
            std::printf("%d\n", history::same(state(args[2]), state(args[3]), std::stod(args[1])) ? 1 : 0);
        } else if (args[0] == "distinct") {
            std::vector<history::State> states;
            for (size_t k = 2; k < args.size(); ++k) {
                states.push_back(state(args[k]));
                states.back().way.states[0] = static_cast<unsigned>(k - 2);
            }
            for (const auto& kept : history::distinct(states, std::stod(args[1])))
                std::printf("%u\n", kept.way.states[0]);
        } else if (args[0] == "near") {
            // each way as NAME=PIN:DELAY,PIN:DELAY
            std::vector<history::Timed> timed;
            for (size_t k = 2; k < args.size(); ++k) {
                size_t equals = args[k].find('=');
                timed.emplace_back(args[k].substr(0, equals), std::map<std::string, double>{});
                std::istringstream items(args[k].substr(equals + 1));
                for (std::string item; std::getline(items, item, ',');) {
                    size_t colon = item.find(':');
                    timed.back().second[item.substr(0, colon)] = std::stod(item.substr(colon + 1));
                }
            }
            for (const auto& name : history::near(timed, std::stod(args[1]))) std::printf("%s\n", name.c_str());
        } else if (args[0] == "slowest") {
            std::vector<double> delays;
            for (size_t k = 1; k < args.size(); ++k) delays.push_back(std::stod(args[k]));
            std::printf("%zu\n", history::slowest(delays));
        } else if (args[0] == "nets") {
            std::stringstream netlist;
            netlist << std::cin.rdbuf();
            for (const auto& net : history::internal_nets(netlist.str(), args[1], "stdin"))
                std::printf("%s\n", net.c_str());
        } else {
            std::fprintf(stderr, "unknown command %s\n", args[0].c_str());
            return 2;
        }
    } catch (const std::runtime_error& error) {
        std::printf("refused: %s\n", error.what());
    }
    return 0;
}
