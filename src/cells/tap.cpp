#include "../../template/slice.h"
#include "../devices.h"
#include "cells.h"

namespace cells {

using namespace sg13g2;
using geom::Rect;

// The PMOS pSD band stops at both sides so that the well tie's N+ stays clear of it. The
// substrate tie's pSD runs to both sides so that abutted taps share one piece.
View tap_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_tap_1");
    row_frame(view, slice::tap_sites, false);
    geom::Cell& cell = *view.cell;
    int64_t inset = (rule::Act_b + 1) / 2;

    // substrate tie: contacts in one row at the top of its diffusion
    Rect ptap{inset, slice::ptap_bottom, view.width - inset, slice::ptap_top};
    cell.add(Activ, ptap, "VSS");
    cell.add(pSD, Rect{0, slice::psd_tie_bottom, view.width, slice::psd_tie_top});
    Rect low{ptap.x0 + rule::Cnt_c, ptap.y1 - rule::Cnt_c - rule::Cnt_a, ptap.x1 - rule::Cnt_c,
             ptap.y1 - rule::Cnt_c};
    devices::fill_contacts(cell, low, "VSS");
    cell.add(Metal1, Rect{low.x0, slice::vss_rail_y, low.x1, low.y1 + rule::M1_c1}, "VSS");

    // well tie: contacts in one row at the bottom of its diffusion
    Rect ntap{inset, slice::ntap_bottom, view.width - inset, slice::ntap_top};
    cell.add(Activ, ntap, "VDD");
    Rect high{ntap.x0 + rule::Cnt_c, ntap.y0 + rule::Cnt_c, ntap.x1 - rule::Cnt_c,
              ntap.y0 + rule::Cnt_c + rule::Cnt_a};
    devices::fill_contacts(cell, high, "VDD");
    cell.add(Metal1, Rect{high.x0, high.y0 - rule::M1_c1, high.x1, slice::vdd_rail_y}, "VDD");
    return view;
}

}  // namespace cells
