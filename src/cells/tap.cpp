#include "../../template/slice.h"
#include "cells.h"

namespace cells {

View tap_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_tap_1");
    row_frame(view, slice::tap_sites, false);
    tap_column(*view.cell, 0, (sg13g2::rule::Act_b + 1) / 2);
    return view;
}

}  // namespace cells
