// Cell generators and the registry that names them.
#pragma once

#include <functional>
#include <memory>
#include <string>
#include <vector>

#include "../geom.h"

namespace cells {

enum class Direction { input, output, inout };
enum class Use { signal, power, ground };

struct Port {
    std::string name;
    Direction direction;
    Use use;
};

// One generated cell with what the LEF writer needs to know of it.
struct View {
    std::unique_ptr<geom::Cell> cell;
    std::vector<Port> ports;
    bool row = true;    // CLASS CORE on ovSite, else CLASS BLOCK
    int64_t width = 0;  // placement size along x; height is the template's
};

using Builder = std::function<View()>;

// every cell the generator knows, in a fixed order
const std::vector<std::pair<std::string, Builder>>& registry();

// frame shared by the row cells: boundary, rails with their pins, NWell and the PMOS pSD band
void row_frame(View& view, int sites, bool psd_band = true);

// Activ bands that keep NMOS and PMOS clear of the NWell, pSD and tie rules of the template
struct Band {
    int64_t bottom;
    int64_t top;
};
Band nmos_band();
Band pmos_band();

// the ptap1 and ntap1 ties of a tap column whose left edge is at x; the well tie starts
// well_inset from that edge
void tap_column(geom::Cell& cell, int64_t x, int64_t well_inset);

// pin widths beyond the contact's cover, for the router's access
constexpr int64_t output_bar = 230;
constexpr int64_t input_pad = 400;
constexpr int64_t input_pad_height = 300;

// Metal1 from an NMOS source column down to VSS and from a PMOS source column up to VDD
void sources_to_rails(geom::Cell& cell, const geom::Rect& vss, const geom::Rect& vdd);

// a Metal1 pin: the metal, its pin shape and its label
void metal1_pin(geom::Cell& cell, const geom::Rect& rect, const std::string& net);

// frame shared by the adder slices: one bit pitch wide with the tap column at its left edge,
// rails, NWell and pSD flush with both sides, CI and CO on the carry track from the edges to the
// given x, and the ports A B CI S CO VDD VSS
void slice_frame(View& view, int64_t ci_end, int64_t co_start);

// Via1 with a Metal1 landing long along x, and a Metal2 landing long along y or along x
void via1(geom::Cell& cell, const geom::Point& centre, const std::string& net, bool m2_along_x = false);

View tap_1();
View fill_1();
View fill_2();
View inv_1();
View buf_1();
View tie_1();
View fa_mirror_1();
View fa_xor8_1();
View fa_xnor8_1();

}  // namespace cells
