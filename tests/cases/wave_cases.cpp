// One reading of a waveform from stdin
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "wave.h"

namespace {

std::vector<double> row(const std::string& wanted) {
    std::string line, name;
    std::getline(std::cin, line);
    std::istringstream words(line);
    std::vector<double> found;
    if (!(words >> name) || name != wanted) return found;
    for (double value; words >> value;) found.push_back(value);
    return found;
}

}  // namespace

// `edge rise|fall VDD FROM MID TO`, `excess FROM TO`, `settled FINAL BAND FROM` or `still RATE FROM`, then
// `time ...` and `value ...`
int main() {
    std::string line, kind;
    std::getline(std::cin, line);
    std::istringstream words(line);
    words >> kind;
    std::string way;
    double vdd = 0, from = 0, mid = 0, to = 0, final = 0, band = 0, rate = 0;
    if (kind == "edge") words >> way >> vdd >> from >> mid >> to;
    else if (kind == "excess") words >> from >> to;
    else if (kind == "settled") words >> final >> band >> from;
    else if (kind == "still") words >> rate >> from;
    auto time = row("time");
    auto value = row("value");
    bool known = (kind == "edge" && (way == "rise" || way == "fall")) || kind == "excess" || kind == "settled" ||
                 kind == "still";
    if (!known || !words || time.empty() || time.size() != value.size()) {
        std::fprintf(stderr, "input not understood\n");
        return 2;
    }

    try {
        if (kind == "edge") {
            wave::Edge edge = wave::edge(time, value, way == "rise", vdd, from, mid, to);
            std::printf("delay %.17g slew %.17g\n", edge.delay, edge.slew);
        } else if (kind == "still") {
            std::printf("still %.17g\n", wave::still(time, value, rate, from));
        } else if (kind == "settled") {
            std::printf("settled %.17g\n", wave::settled(time, value, final, band, from));
        } else {
            std::printf("excess %.17g\n", wave::excess(time, value, from, to));
        }
    } catch (const wave::Error& error) {
        std::printf("refused: %s\n", error.what());
    }
    return 0;
}
