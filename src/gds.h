// GDSII stream writer.
#pragma once

#include <string>
#include <vector>

#include "geom.h"

namespace gds {

// Writes the given top cells and everything under them. Throws on an I/O error.
void write(const std::string& filename, const std::string& library,
           const std::vector<const geom::Cell*>& tops);

// The 8-byte GDSII real, excess-64 base-16.
std::string real8(double value);

}  // namespace gds
