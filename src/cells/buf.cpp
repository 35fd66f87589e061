#include "../../template/slice.h"
#include "../devices.h"
#include "cells.h"
#include "wiring.h"

namespace cells {

using namespace sg13g2;
using namespace sg13g2::rule;
using devices::Reach;
using geom::Point;
using geom::Rect;

namespace {

constexpr int64_t first_wn = 550;
constexpr int64_t first_wp = 840;
constexpr int64_t buf_left = 300;

}  // namespace

View buf_1() {
    View view;
    view.cell = std::make_unique<geom::Cell>("ov_buf_1");
    row_frame(view, 4);
    geom::Cell& cell = *view.cell;
    const Reach column = Reach::column;
    Band nb = nmos_band();
    Band pb = pmos_band();

    // First stage, which holds the shared source contacts. The output stage's source end is
    // bare and overlaps it, so the step in the Activ stays Gat.d clear of gate A.
    auto n1 = strip(cell, buf_left, nb.bottom, first_wn, {"an", "VSS"}, {column, column}, {"A"});
    auto p1 = strip(cell, buf_left, pb.top - first_wp, first_wp, {"an", "VDD"}, {column, column}, {"A"});
    int64_t out_x = n1.gates[0].x1 + contacted_gap - Act_c;
    auto n2 = strip(cell, out_x, nb.bottom, slice::drive1_wn, {"VSS", "X"}, {column, column}, {"an"}, {0});
    auto p2 = strip(cell, out_x, pb.top - slice::drive1_wp, slice::drive1_wp, {"VDD", "X"}, {column, column},
                    {"an"}, {0});
    join(cell, n1.gates[0], p1.gates[0], "A");
    join(cell, n2.gates[0], p2.gates[0], "an");

    // sources to the rails
    const Rect& vss = n1.diffusion_metal[1];
    const Rect& vdd = p1.diffusion_metal[1];
    sources_to_rails(cell, vss, vdd);

    // output bar over both drains
    const Rect& nx = n2.diffusion_metal[1];
    const Rect& px = p2.diffusion_metal[1];
    Rect out_bar{nx.x0, nx.y0, nx.x0 + output_bar, px.y1};
    metal1_pin(cell, out_bar, "X");

    // The internal net loops from the first stage's drains round the A pad to a contact on gate X.
    // That contact sits left of the gate to keep M1.b from the output bar.
    const Rect& nd = n1.diffusion_metal[0];
    const Rect& pd = p1.diffusion_metal[0];
    int64_t low = vss.y1 + M1_b;
    int64_t pad_y = low + M1_a + M1_b + input_pad_height / 2;
    int64_t high = pad_y + input_pad_height / 2 + M1_b;
    Rect an_contact{out_bar.x0 - M1_b - Cnt_a, pad_y - Cnt_a / 2, out_bar.x0 - M1_b, pad_y + Cnt_a / 2};
    cell.add(Cont, an_contact, "an");
    cell.add(GatPoly, an_contact.grown(Cnt_d), "an");
    cell.add(Metal1, Rect{nd.x0, nd.y0, nd.x1, low + M1_a}, "an");
    cell.add(Metal1, Rect{pd.x0, high, pd.x1, pd.y1}, "an");
    cell.add(Metal1, Rect{nd.x0, low, an_contact.x1, low + M1_a}, "an");
    cell.add(Metal1, Rect{pd.x0, high, an_contact.x1, high + M1_a}, "an");
    cell.add(Metal1, Rect{an_contact.x0, low, an_contact.x1, high + M1_a}, "an");

    // Input pad inside the loop. Its poly pad is shifted left on gate A to keep Gat.b from the
    // poly pad on gate X.
    const Rect& gate_a = n1.gates[0];
    Point centre{centre_x(gate_a) - pad_shift, pad_y};
    Rect contact = devices::poly_contact(cell, centre, Rect{}, "A");
    metal1_pin(cell, Rect{contact.x1 - input_pad, pad_y - input_pad_height / 2, contact.x1,
                          pad_y + input_pad_height / 2}, "A");

    view.ports.insert(view.ports.begin(), {{"A", Direction::input, Use::signal},
                                           {"X", Direction::output, Use::signal}});
    return view;
}

}  // namespace cells
