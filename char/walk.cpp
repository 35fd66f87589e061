#include "walk.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>

namespace walk {

std::vector<int> every_pair(int states) {
    if (states < 2) throw std::invalid_argument("a walk needs two states");

    // unused steps out of each state, the lowest target last so that it is taken first
    std::vector<std::vector<int>> unused(states);
    for (int from = 0; from < states; ++from) {
        for (int to = states - 1; to >= 0; --to) {
            if (to != from) unused[from].push_back(to);
        }
    }

    // Hierholzer's algorithm
    std::vector<int> path{0};
    std::vector<int> circuit;
    while (!path.empty()) {
        int state = path.back();
        if (unused[state].empty()) {
            circuit.push_back(state);
            path.pop_back();
        } else {
            path.push_back(unused[state].back());
            unused[state].pop_back();
        }
    }
    std::reverse(circuit.begin(), circuit.end());
    return circuit;
}

std::string ns(long long ps) {
    std::ostringstream out;
    out << ps / 1000;
    if (ps % 1000) {
        std::string fraction = std::to_string(1000 + ps % 1000).substr(1);
        while (fraction.back() == '0') fraction.pop_back();
        out << "." << fraction;
    }
    out << "n";
    return out.str();
}

std::string wrapped(const std::vector<std::string>& items) {
    std::ostringstream out;
    for (size_t i = 0; i < items.size(); ++i) {
        if (i % 12 == 0) out << "\n+";
        out << " " << items[i];
    }
    return out.str();
}

std::string pwl(const std::vector<int>& levels, const std::string& high, long long hold, long long ramp) {
    auto level = [&](int value) { return value ? high : std::string("0"); };
    std::vector<std::string> points{"0 " + level(levels.at(0))};
    for (size_t k = 1; k < levels.size(); ++k) {
        if (levels[k - 1] == levels[k]) continue;
        long long edge = static_cast<long long>(k) * hold;
        points.push_back(ns(edge) + " " + level(levels[k - 1]));
        points.push_back(ns(edge + ramp) + " " + level(levels[k]));
    }
    return wrapped(points);
}

}  // namespace walk
