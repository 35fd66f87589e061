// Input sequences for the adder benches.
#pragma once

#include <string>
#include <vector>

namespace walk {

// An Euler circuit of the complete directed graph on the given number of states: it starts
// and ends at state 0 and steps through every ordered pair of different states exactly once.
std::vector<int> every_pair(int states);

// a time in ps as ngspice reads it in ns, with no trailing zeros
std::string ns(long long ps);

// items as deck continuation lines of at most a dozen
std::string wrapped(const std::vector<std::string>& items);

// The points of a piecewise-linear source that holds each level for `hold` ps and ramps in `ramp`
// ps wherever the level changes. `high` is the text of a 1 level.
std::string pwl(const std::vector<int>& levels, const std::string& high, long long hold, long long ramp);

}  // namespace walk
