#include "../../template/slice.h"
#include "cells.h"

namespace cells {

using namespace sg13g2;
using geom::Rect;

void slice_frame(View& view, int64_t ci_end, int64_t co_start) {
    geom::Cell& cell = *view.cell;
    int64_t width = slice::bit_pitch;
    int64_t half_rail = slice::rail_width / 2;
    view.row = false;
    view.width = width;
    cell.set_boundary({0, 0, width, slice::height});

    metal1_pin(cell, {0, slice::vss_rail_y - half_rail, width, slice::vss_rail_y + half_rail}, "VSS");
    metal1_pin(cell, {0, slice::vdd_rail_y - half_rail, width, slice::vdd_rail_y + half_rail}, "VDD");

    // The PMOS pSD band stops at the tap column, whose well tie it would cover. The NWell ends
    // at the left edge, so the well tie keeps NW.e from it on its own.
    cell.add(NWell, Rect{0, slice::nwell_bottom, width, slice::height + slice::nwell_top_overhang});
    cell.add(pSD, Rect{slice::tap_width, slice::psd_pmos_bottom, width, slice::psd_pmos_top});
    tap_column(cell, 0, rule::NW_e);

    int64_t half = rule::M1_a / 2;
    metal1_pin(cell, {0, slice::carry_y - half, ci_end, slice::carry_y + half}, "CI");
    metal1_pin(cell, {co_start, slice::carry_y - half, width, slice::carry_y + half}, "CO");

    view.ports = {{"A", Direction::input, Use::signal},   {"B", Direction::input, Use::signal},
                  {"CI", Direction::input, Use::signal},  {"S", Direction::output, Use::signal},
                  {"CO", Direction::output, Use::signal}, {"VDD", Direction::inout, Use::power},
                  {"VSS", Direction::inout, Use::ground}};
}

void via1(geom::Cell& cell, const geom::Point& centre, const std::string& net, bool m2_along_x) {
    using namespace sg13g2::rule;
    int64_t side = V1_a + 2 * M2_c;
    int64_t end = V1_a + 2 * M2_c1;
    cell.add(Via1, geom::centred(centre.x, centre.y, V1_a, V1_a), net);
    cell.add(Metal1, geom::centred(centre.x, centre.y, V1_a + 2 * V1_c1, V1_a + 2 * V1_c), net);
    cell.add(Metal2, geom::centred(centre.x, centre.y, m2_along_x ? end : side, m2_along_x ? side : end), net);
}

}  // namespace cells
