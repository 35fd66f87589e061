// Input sequences for the adder benches.
#pragma once

#include <vector>

namespace walk {

// An Euler circuit of the complete directed graph on the given number of states: it starts
// and ends at state 0 and steps through every ordered pair of different states exactly once.
std::vector<int> every_pair(int states);

}  // namespace walk
