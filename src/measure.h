// Core and device widths of a drawn cell.
#pragma once

#include <cstdint>
#include <stdexcept>
#include <vector>

#include "geom.h"

namespace measure {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// layers whose shapes make up the core
const std::vector<sg13g2::Layer>& core_layers();

// From the left edge of the leftmost to the right edge of the rightmost core shape, in nm. The
// VDD and VSS rails are left out, and in an adder slice also the shapes wholly inside its tap
// column and the CI and CO pins at its edges. A cell with no core shape (a filler) measures 0.
// A cell without a placement boundary throws Error.
int64_t core_width(const geom::Cell& cell, bool adder_slice);

// The length along x that transistors occupy: the union of the x extents of every Activ shape
// that a GatPoly shape overlaps, in nm. Ties and wiring do not count, and a gap between two
// strips is left out.
int64_t device_width(const geom::Cell& cell);

}  // namespace measure
