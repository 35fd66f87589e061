// Drawing helpers shared by the adder slices: diffusion strips with single edge contacts, their
// Metal1, gate contacts on tracks between the rows, and Metal2 jumpers.
#pragma once

#include <string>
#include <vector>

#include "../../template/slice.h"
#include "../devices.h"
#include "../tech/sg13g2.h"

namespace cells {

// Device rows of a slice. Away from the tap column the nearest pSD below the NMOS is the substrate
// tie of the flipped row beyond the VSS rail, which reaches 0.18 um past the rail's centre line,
// so the NMOS start lower than in the row cells.
constexpr int64_t n_bottom = -slice::psd_tie_bottom + sg13g2::rule::pSD_j;
constexpr int64_t p_top = slice::psd_pmos_top - sg13g2::rule::pSD_i;

// the output inverters' NMOS top and PMOS bottom
constexpr int64_t out_n_top = n_bottom + slice::drive1_wn;
constexpr int64_t out_p_bottom = p_top - slice::drive1_wp;

constexpr int64_t half_cont = sg13g2::rule::Cnt_a / 2;

// gate to gate across a contacted diffusion
constexpr int64_t contacted_gap = 2 * sg13g2::rule::Cnt_f + sg13g2::rule::Cnt_a;

// a gate contact's pad shifted by this much still covers its gate, and clears a neighbour across
// an uncontacted diffusion
constexpr int64_t pad_shift = half_cont + sg13g2::rule::Cnt_d - slice::channel_length / 2;

// Metal1 islands under a Via1 reach this far from the rails, which gives them the area of M1.d
constexpr int64_t island_bottom = slice::vss_rail_y + slice::rail_width / 2 + sg13g2::rule::M1_b;
constexpr int64_t island_top = slice::vdd_rail_y - slice::rail_width / 2 - sg13g2::rule::M1_b;
constexpr int64_t island_width = 300;

int64_t centre_x(const geom::Rect& r);

// One diffusion strip of a row: a net and a contact reach for each diffusion, a gate net for
// each finger. A diffusion in `tight` gets no room for a contact.
devices::PlacedMos strip(geom::Cell& cell, int64_t x, int64_t y, int64_t w,
                         const std::vector<std::string>& nets, const std::vector<devices::Reach>& reach,
                         const std::vector<std::string>& gates, const std::vector<int>& tight = {},
                         int64_t length = slice::channel_length);

// Metal1 over a single contact, with its endcaps along x
void bar(geom::Cell& cell, const geom::Rect& contact, const std::string& net);

// a single contact tied to the rail below or above it
void to_vss(geom::Cell& cell, const geom::Rect& contact);
void to_vdd(geom::Cell& cell, const geom::Rect& contact);

// Metal1 along a row of single contacts at one height
void link(geom::Cell& cell, const geom::Rect& first, const geom::Rect& last, const std::string& net);

// A Metal1 island centred on x that holds a contact and a Via1, stretched from the contact
// toward the nearer rail for area
void island(geom::Cell& cell, int64_t x, const geom::Rect& contact, bool below, const std::string& net);

// Cont and its GatPoly pad on a gate at height y, shifted along x by shift; the Metal1 over it is
// the track's. Returns the contact.
geom::Rect gate_contact(geom::Cell& cell, const geom::Rect& gate, int64_t shift, int64_t y, const std::string& net);

// Metal1 along an input track from the first contact on it to the last
geom::Rect track(geom::Cell& cell, const std::vector<geom::Rect>& contacts, const std::string& net);

// Metal1 along a track at height y from x0 to x1
void run(geom::Cell& cell, int64_t y, int64_t x0, int64_t x1, const std::string& net);

// a gate's GatPoly carried on up or down to a height
void poly_to(geom::Cell& cell, const geom::Rect& gate, int64_t y, const std::string& net);

// NMOS and PMOS gates of a column joined across the gap between the rows
void join(geom::Cell& cell, const geom::Rect& n_gate, const geom::Rect& p_gate, const std::string& net);

// Metal2 from one Via1 straight to another
void jumper(geom::Cell& cell, const geom::Point& from, const geom::Point& to, const std::string& net);

// where a Via1 sits in the island of a single contact: against the contact's far edge
int64_t via_y(const geom::Rect& contact, bool below);

// The output strip's pins, S -SB- rail -CB- CO in both rows with the S drains on the S track.
// S is the NMOS drain's pad joined on Metal2 to the PMOS drain's top contact, and CO a bar over
// both drain columns. Returns the bar's left edge, where the CO pin starts.
geom::Rect s_pad(const devices::PlacedMos& nmos);
int64_t output_pins(geom::Cell& cell, const devices::PlacedMos& nmos, const devices::PlacedMos& pmos);

}  // namespace cells
