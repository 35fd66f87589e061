#include "wiring.h"

#include <algorithm>

#include "cells.h"

namespace cells {

using namespace sg13g2;
using namespace sg13g2::rule;
using devices::Reach;
using geom::Point;
using geom::Rect;

int64_t centre_x(const geom::Rect& r) { return (r.x0 + r.x1) / 2; }

devices::PlacedMos strip(geom::Cell& cell, int64_t x, int64_t y, int64_t w,
                         const std::vector<std::string>& nets, const std::vector<Reach>& reach,
                         const std::vector<std::string>& gates, const std::vector<int>& tight,
                         int64_t length) {
    devices::Mos mos;
    mos.w = w;
    mos.l = length;
    mos.fingers = static_cast<int>(gates.size());
    mos.origin = {x, y};
    mos.nets = nets;
    mos.gates = gates;
    mos.reach = reach;
    mos.contacted.assign(nets.size(), true);
    for (int d : tight) mos.contacted.at(d) = false;
    return devices::draw_mos(cell, mos);
}

void bar(geom::Cell& cell, const Rect& contact, const std::string& net) {
    cell.add(Metal1, contact.grown(M1_c1, 0), net);
}

void to_vss(geom::Cell& cell, const Rect& contact) {
    cell.add(Metal1, Rect{contact.x0 - M1_c1, slice::vss_rail_y, contact.x1 + M1_c1, contact.y1}, "VSS");
}

void to_vdd(geom::Cell& cell, const Rect& contact) {
    cell.add(Metal1, Rect{contact.x0 - M1_c1, contact.y0, contact.x1 + M1_c1, slice::vdd_rail_y}, "VDD");
}

void link(geom::Cell& cell, const Rect& first, const Rect& last, const std::string& net) {
    cell.add(Metal1, Rect{first.x0 - M1_c1, first.y0, last.x1 + M1_c1, first.y1}, net);
}

void island(geom::Cell& cell, int64_t x, const Rect& contact, bool below, const std::string& net) {
    int64_t half = island_width / 2;
    cell.add(Metal1, below ? Rect{x - half, island_bottom, x + half, contact.y1}
                           : Rect{x - half, contact.y0, x + half, island_top}, net);
}

Rect gate_contact(geom::Cell& cell, const Rect& gate, int64_t shift, int64_t y, const std::string& net) {
    Rect contact = geom::centred(centre_x(gate) + shift, y, Cnt_a, Cnt_a);
    cell.add(Cont, contact, net);
    cell.add(GatPoly, contact.grown(Cnt_d), net);
    return contact;
}

Rect track(geom::Cell& cell, const std::vector<Rect>& contacts, const std::string& net) {
    int64_t x0 = contacts.front().x0, x1 = contacts.front().x1;
    for (const auto& c : contacts) {
        x0 = std::min(x0, c.x0);
        x1 = std::max(x1, c.x1);
    }
    const Rect& c = contacts.front();
    Rect metal{x0 - M1_c1, c.y0, x1 + M1_c1, c.y1};
    cell.add(Metal1, metal, net);
    return metal;
}

void run(geom::Cell& cell, int64_t y, int64_t x0, int64_t x1, const std::string& net) {
    cell.add(Metal1, Rect{std::min(x0, x1), y - M1_a / 2, std::max(x0, x1), y + M1_a / 2}, net);
}

void poly_to(geom::Cell& cell, const Rect& gate, int64_t y, const std::string& net) {
    cell.add(GatPoly, Rect{gate.x0, std::min(gate.y0, y), gate.x1, std::max(gate.y1, y)}, net);
}

void join(geom::Cell& cell, const Rect& n_gate, const Rect& p_gate, const std::string& net) {
    cell.add(GatPoly, Rect{n_gate.x0, n_gate.y1, n_gate.x1, p_gate.y0}, net);
}

void jumper(geom::Cell& cell, const Point& from, const Point& to, const std::string& net) {
    bool along_x = from.y == to.y;
    via1(cell, from, net, along_x);
    via1(cell, to, net, along_x);
    int64_t half = (V1_a + 2 * M2_c) / 2;
    int64_t end = V1_a / 2 + M2_c1;
    if (along_x) {
        cell.add(Metal2, Rect{std::min(from.x, to.x) - end, from.y - half, std::max(from.x, to.x) + end,
                              from.y + half}, net);
    } else {
        cell.add(Metal2, Rect{from.x - half, std::min(from.y, to.y) - end, from.x + half,
                              std::max(from.y, to.y) + end}, net);
    }
}

int64_t via_y(const Rect& contact, bool below) {
    int64_t inset = V1_a / 2 + V1_c;
    return below ? contact.y1 - inset : contact.y0 + inset;
}


Rect s_pad(const devices::PlacedMos& nmos) {
    const Rect& column = nmos.diffusion_metal[0];
    return Rect{slice::pin_s_x - island_width / 2, column.y0, slice::pin_s_x + island_width / 2, column.y1};
}

int64_t output_pins(geom::Cell& cell, const devices::PlacedMos& nmos, const devices::PlacedMos& pmos) {
    // S: its drains meet on Metal2 on the S track
    Rect s_n = s_pad(nmos);
    const Rect& s_p = pmos.contacts[0];
    metal1_pin(cell, s_n, "S");
    island(cell, slice::pin_s_x, s_p, false, "S");
    jumper(cell, {slice::pin_s_x, s_n.y0 + V1_c + V1_a / 2}, {slice::pin_s_x, via_y(s_p, false)}, "S");

    // CO: a bar wide enough for a router's Via1 landing, out to the right edge on the carry track
    const Rect& co_column = nmos.diffusion_metal[2];
    Rect co_bar{co_column.x0, co_column.y0, co_column.x0 + output_bar, pmos.diffusion_metal[2].y1};
    cell.add(Metal1, co_bar, "CO");
    return co_bar.x0;
}

}  // namespace cells
