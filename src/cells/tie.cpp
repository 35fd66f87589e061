#include "../../template/slice.h"
#include "../devices.h"
#include "cells.h"
#include "wiring.h"

namespace cells {

using namespace sg13g2;
using namespace sg13g2::rule;
using devices::Reach;
using geom::Rect;

namespace {

// the narrowest device that takes a contact
constexpr int64_t diode_w = Cnt_a + 2 * Cnt_c;
constexpr int64_t tie_left = 300;

}  // namespace

View tie_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_tie_1");
    row_frame(view, 4);
    geom::Cell& cell = *view.cell;
    const Reach column = Reach::column;
    Band nb = nmos_band();
    Band pb = pmos_band();

    // Each row pairs a diode with an output device across a shared source. The narrower strip
    // holds the source contact and the wider one ends bare past its gate, as in ov_buf_1.
    auto mn0 = strip(cell, tie_left, nb.bottom, diode_w, {"nlo", "VSS"}, {column, column}, {"nlo"});
    auto mn1 = strip(cell, mn0.gates[0].x1 + contacted_gap - Act_c, nb.bottom, slice::drive1_wn, {"VSS", "LO"},
                     {column, column}, {"nhi"}, {0});
    auto mp1 = strip(cell, tie_left, pb.top - slice::drive1_wp, slice::drive1_wp, {"HI", "VDD"},
                     {column, column}, {"nlo"}, {1});
    auto mp0 = strip(cell, mp1.gates[0].x1 + Cnt_f - Cnt_c, pb.top - diode_w, diode_w, {"VDD", "nhi"},
                     {column, column}, {"nhi"});

    // one poly line per gate net
    const Rect& nlo_gate = mn0.gates[0];
    const Rect& nhi_gate = mn1.gates[0];
    join(cell, nlo_gate, mp1.gates[0], "nlo");
    join(cell, nhi_gate, mp0.gates[0], "nhi");

    // sources to the rails
    const Rect& vss = mn0.diffusion_metal[1];
    const Rect& vdd = mp0.diffusion_metal[0];
    sources_to_rails(cell, vss, vdd);

    // outputs
    const Rect& hi = mp1.diffusion_metal[0];
    const Rect& lo = mn1.diffusion_metal[1];
    metal1_pin(cell, Rect{hi.x0, hi.y0, hi.x0 + output_bar, hi.y1}, "HI");
    metal1_pin(cell, Rect{lo.x0, lo.y0, lo.x0 + output_bar, lo.y1}, "LO");

    // diode drains to their own poly lines
    Rect nlo = gate_contact(cell, nlo_gate, 0, slice::carry_y, "nlo");
    Rect nhi = gate_contact(cell, nhi_gate, 0, slice::carry_y, "nhi");
    const Rect& nlo_drain = mn0.diffusion_metal[0];
    const Rect& nhi_drain = mp0.diffusion_metal[1];
    cell.add(Metal1, Rect{nlo_drain.x0, nlo_drain.y0, nlo_drain.x1, nlo.y1}, "nlo");
    cell.add(Metal1, Rect{nlo_drain.x0, nlo.y0, nlo.x1 + M1_c1, nlo.y1}, "nlo");
    cell.add(Metal1, Rect{nhi_drain.x0, nhi.y0, nhi_drain.x1, nhi_drain.y1}, "nhi");
    cell.add(Metal1, Rect{nhi.x0 - M1_c1, nhi.y0, nhi_drain.x1, nhi.y1}, "nhi");

    view.ports.insert(view.ports.begin(), {{"HI", Direction::output, Use::signal},
                                           {"LO", Direction::output, Use::signal}});
    return view;
}

}  // namespace cells
