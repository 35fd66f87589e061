// Verilog models from a Liberty file: the function and a specify block from the tables.
#pragma once

#include <map>
#include <string>

#include "liberty.h"

namespace verilog {

// Each cell's module, by cell name. Path delays are the tables read at `slew` and `load` (s, F),
// between grid points by bilinear interpolation. `source` names the Liberty in the first line.
std::map<std::string, std::string> modules(const liberty::Group& library, double slew, double load,
                                           const std::string& source);

// a table of the file read at a point, in the file's own time unit
double lookup(const liberty::Group& table, double slew, double load);

}  // namespace verilog
