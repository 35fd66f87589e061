#include "../../template/slice.h"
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

}  // namespace cells
