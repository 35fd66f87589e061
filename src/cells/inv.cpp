#include "../../template/slice.h"
#include "../devices.h"
#include "cells.h"

namespace cells {

using namespace sg13g2;
using namespace sg13g2::rule;
using geom::Point;
using geom::Rect;

View inv_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_inv_1");
    row_frame(view, 3);
    geom::Cell& cell = *view.cell;

    devices::Mos n{slice::drive1_wn, slice::channel_length, 1, {}, {}, {"VSS", "Y"}, "A", {}, {}, {}};
    devices::Mos p{slice::drive1_wp, slice::channel_length, 1, {}, {}, {"VDD", "Y"}, "A", {}, {}, {}};
    int64_t x = (view.width - devices::mos_length(n)) / 2;
    Band nb = nmos_band();
    Band pb = pmos_band();
    n.origin = {x, nb.bottom};
    p.origin = {x, pb.top - p.w};
    auto nmos = devices::draw_mos(cell, n);
    auto pmos = devices::draw_mos(cell, p);

    // one poly line for both gates
    const Rect& ng = nmos.gates[0];
    const Rect& pg = pmos.gates[0];
    cell.add(GatPoly, Rect{ng.x0, ng.y0, ng.x1, pg.y1}, "A");

    // sources to the rails
    const Rect& vss = nmos.diffusion_metal[0];
    const Rect& vdd = pmos.diffusion_metal[0];
    sources_to_rails(cell, vss, vdd);

    // output: both drains joined on one bar
    const Rect& nd = nmos.diffusion_metal[1];
    const Rect& pd = pmos.diffusion_metal[1];
    metal1_pin(cell, Rect{nd.x0, nd.y0, nd.x0 + output_bar, pd.y1}, "Y");

    // input: poly pad left of the gate on Metal1 track 4, clear of the output bar by M1.b
    int64_t pad_right = nd.x0 - M1_b;
    Point centre{pad_right - Cnt_a / 2, slice::carry_y};
    Rect pad = devices::poly_contact(cell, centre, Rect{centre.x, centre.y - Cnt_a / 2 - Cnt_d, ng.x1,
                                                       centre.y + Cnt_a / 2 + Cnt_d}, "A");
    metal1_pin(cell, Rect{pad.x1 - input_pad, pad.y0 - (Cnt_d - M1_c1), pad.x1, pad.y1 + (Cnt_d - M1_c1)}, "A");

    view.ports.insert(view.ports.begin(), {{"A", Direction::input, Use::signal},
                                           {"Y", Direction::output, Use::signal}});
    return view;
}

}  // namespace cells
