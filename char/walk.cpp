#include "walk.h"

#include <algorithm>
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

}  // namespace walk
