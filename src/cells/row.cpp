#include "../../template/slice.h"
#include "../devices.h"
#include "cells.h"

#include <algorithm>

namespace cells {

using namespace sg13g2;
using geom::Rect;

Band nmos_band() {
    return {slice::psd_tie_top + rule::pSD_j,
            std::min(slice::nwell_bottom - rule::NW_d, slice::psd_pmos_bottom - rule::pSD_j)};
}

Band pmos_band() {
    return {std::max(slice::nwell_bottom + rule::NW_c, slice::psd_pmos_bottom + rule::pSD_i),
            slice::psd_pmos_top - rule::pSD_i};
}

void metal1_pin(geom::Cell& cell, const Rect& rect, const std::string& net) {
    cell.add(Metal1, rect, net);
    cell.add(Metal1Pin, rect, net);
    cell.add_label(Metal1Text, net, {(rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2});
}

void sources_to_rails(geom::Cell& cell, const Rect& vss, const Rect& vdd) {
    cell.add(Metal1, Rect{vss.x0, slice::vss_rail_y, vss.x1, vss.y1}, "VSS");
    cell.add(Metal1, Rect{vdd.x0, vdd.y0, vdd.x1, slice::vdd_rail_y}, "VDD");
}

void row_frame(View& view, int sites, bool psd_band) {
    geom::Cell& cell = *view.cell;
    int64_t width = sites * slice::site_width;
    int64_t half_rail = slice::rail_width / 2;
    view.width = width;
    cell.set_boundary({0, 0, width, slice::height});

    metal1_pin(cell, {0, slice::vss_rail_y - half_rail, width, slice::vss_rail_y + half_rail}, "VSS");
    metal1_pin(cell, {0, slice::vdd_rail_y - half_rail, width, slice::vdd_rail_y + half_rail}, "VDD");

    cell.add(NWell, Rect{-slice::nwell_row_side_overhang, slice::nwell_bottom,
                         width + slice::nwell_row_side_overhang,
                         slice::height + slice::nwell_top_overhang});
    if (psd_band) cell.add(pSD, Rect{0, slice::psd_pmos_bottom, width, slice::psd_pmos_top});

    view.ports.push_back({"VDD", Direction::inout, Use::power});
    view.ports.push_back({"VSS", Direction::inout, Use::ground});
}

// ptap1 on the VSS rail and ntap1 under the VDD rail. The PMOS pSD band must stop at both sides
// of the column so that the well tie's N+ stays clear of it, while the substrate tie's pSD runs
// to both sides so that abutted columns share one piece.
void tap_column(geom::Cell& cell, int64_t x, int64_t well_inset) {
    int64_t inset = (rule::Act_b + 1) / 2;
    int64_t x0 = x + inset;
    int64_t x1 = x + slice::tap_width - inset;

    // substrate tie: one row of contacts at the top of its diffusion
    Rect ptap{x0, slice::ptap_bottom, x1, slice::ptap_top};
    cell.add(Activ, ptap, "VSS");
    cell.add(pSD, Rect{x, slice::psd_tie_bottom, x + slice::tap_width, slice::psd_tie_top});
    Rect low{x0 + rule::Cnt_c, ptap.y1 - rule::Cnt_c - rule::Cnt_a, x1 - rule::Cnt_c,
             ptap.y1 - rule::Cnt_c};
    devices::fill_contacts(cell, low, "VSS");
    cell.add(Metal1, Rect{low.x0, slice::vss_rail_y, low.x1, low.y1 + rule::M1_c1}, "VSS");

    // well tie: one row of contacts at the bottom of its diffusion
    Rect ntap{x + well_inset, slice::ntap_bottom, x1, slice::ntap_top};
    cell.add(Activ, ntap, "VDD");
    Rect high{ntap.x0 + rule::Cnt_c, ntap.y0 + rule::Cnt_c, x1 - rule::Cnt_c,
              ntap.y0 + rule::Cnt_c + rule::Cnt_a};
    devices::fill_contacts(cell, high, "VDD");
    cell.add(Metal1, Rect{high.x0, high.y0 - rule::M1_c1, high.x1, slice::vdd_rail_y}, "VDD");
}

}  // namespace cells
