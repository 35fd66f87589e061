#include <cstdio>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "measure.h"
#include "slice.h"

using namespace sg13g2;
using geom::Rect;

namespace {

constexpr int64_t width = slice::bit_pitch;
constexpr int64_t row_width = 3 * slice::site_width;
constexpr int64_t half_rail = slice::rail_width / 2;
constexpr int64_t carry_low = slice::carry_y - 80;
constexpr int64_t carry_high = slice::carry_y + 80;

// rails across the whole cell
void rails(geom::Cell& cell, int64_t cell_width) {
    cell.add(Metal1, Rect{0, -half_rail, cell_width, half_rail}, "VSS");
    cell.add(Metal1, Rect{0, slice::height - half_rail, cell_width, slice::height + half_rail}, "VDD");
}

// A slice whose core is one Activ from 2000 to 8000, with its rails, carry pins and tap ties.
// The last tap shape ends exactly at the tap column's edge.
geom::Cell slice_cell() {
    geom::Cell cell("slice");
    cell.set_boundary({0, 0, width, slice::height});
    rails(cell, width);
    cell.add(Metal1, Rect{0, carry_low, 640, carry_high}, "CI");
    cell.add(Metal1, Rect{9340, carry_low, width, carry_high}, "CO");
    cell.add(Activ, Rect{105, -150, 855, 320}, "VSS");
    cell.add(Cont, Rect{230, 90, 390, 250}, "VSS");
    cell.add(Metal1, Rect{0, 800, slice::tap_width, 960});
    cell.add(Activ, Rect{2000, 500, 8000, 1100});
    return cell;
}

geom::Cell row_cell() {
    geom::Cell cell("row");
    cell.set_boundary({0, 0, row_width, slice::height});
    rails(cell, row_width);
    cell.add(Activ, Rect{500, 500, 1000, 1100});
    return cell;
}

void report(const std::string& name, const std::function<int64_t()>& width_of) {
    try {
        std::printf("width %s %lld\n", name.c_str(), static_cast<long long>(width_of()));
    } catch (const measure::Error&) {
        std::printf("error %s\n", name.c_str());
    }
}

void slice_case(const std::string& name, const std::function<void(geom::Cell&)>& change) {
    report(name, [&] {
        geom::Cell cell = slice_cell();
        change(cell);
        return measure::core_width(cell, true);
    });
}

void row_case(const std::string& name, const std::function<void(geom::Cell&)>& change) {
    report(name, [&] {
        geom::Cell cell = row_cell();
        change(cell);
        return measure::core_width(cell, false);
    });
}

// two core shapes, at x 1500 and at x 8400, drawn in the given order
int64_t ends(bool left_first, const Layer& left_layer, const Layer& right_layer) {
    geom::Cell cell("ends");
    cell.set_boundary({0, 0, width, slice::height});
    Rect left{1500, 1000, 1660, 1160};
    Rect right{8200, 2000, 8400, 2400};
    if (left_first) {
        cell.add(left_layer, left);
        cell.add(right_layer, right);
    } else {
        cell.add(right_layer, right);
        cell.add(left_layer, left);
    }
    return measure::core_width(cell, true);
}

}  // namespace

int main() {
    slice_case("slice", [](geom::Cell&) {});

    // tap column
    slice_case("tap_out_1nm", [](geom::Cell& c) { c.add(Metal1, Rect{500, 1200, slice::tap_width + 1, 1360}); });
    slice_case("tap_left_of_edge", [](geom::Cell& c) { c.add(Metal2, Rect{-1, 1200, 300, 1400}); });

    // rails
    slice_case("vdd_short_right", [](geom::Cell& c) {
        c.add(Metal1, Rect{0, slice::height - half_rail, width - 1, slice::height + half_rail}, "VDD");
    });
    slice_case("vss_short_left", [](geom::Cell& c) { c.add(Metal1, Rect{1, -half_rail, width, half_rail}, "VSS"); });
    slice_case("full_width_signal", [](geom::Cell& c) { c.add(Metal1, Rect{0, 2000, width, 2160}, "A"); });
    slice_case("full_width_no_net", [](geom::Cell& c) { c.add(Metal1, Rect{0, 2000, width, 2160}); });
    slice_case("vdd_full_width_metal2", [](geom::Cell& c) { c.add(Metal2, Rect{0, 2000, width, 2200}, "VDD"); });
    row_case("row", [](geom::Cell&) {});
    row_case("row_vss_short_right", [](geom::Cell& c) { c.add(Metal1, Rect{0, -half_rail, row_width - 1, half_rail}, "VSS"); });

    // carry pins
    slice_case("ci_at_edge", [](geom::Cell& c) { c.add(Metal1, Rect{0, carry_low, 1500, carry_high}, "CI"); });
    slice_case("ci_off_edge_1nm", [](geom::Cell& c) { c.add(Metal1, Rect{1, carry_low, 1500, carry_high}, "CI"); });
    slice_case("co_at_edge", [](geom::Cell& c) { c.add(Metal1, Rect{8500, carry_low, width, carry_high}, "CO"); });
    slice_case("co_off_edge_1nm", [](geom::Cell& c) { c.add(Metal1, Rect{8500, carry_low, width - 1, carry_high}, "CO"); });
    slice_case("co_at_left_edge", [](geom::Cell& c) { c.add(Metal1, Rect{0, carry_low, 1500, carry_high}, "CO"); });
    slice_case("ci_at_edge_metal2", [](geom::Cell& c) { c.add(Metal2, Rect{0, 1500, 1500, 1700}, "CI"); });
    row_case("row_ci_at_edge", [](geom::Cell& c) { c.add(Metal1, Rect{0, carry_low, 300, carry_high}, "CI"); });
    row_case("row_co_at_edge", [](geom::Cell& c) { c.add(Metal1, Rect{1200, carry_low, row_width, carry_high}, "CO"); });

    // ends in either order
    report("ends_left_first", [] { return ends(true, Cont, Metal2); });
    report("ends_right_first", [] { return ends(false, Cont, Metal2); });
    report("ends_layers_swapped", [] { return ends(true, Metal2, Cont); });
    report("ends_layers_swapped_right_first", [] { return ends(false, Metal2, Cont); });

    // a shape drawn in an instance, mirrored into place
    geom::Cell child("child");
    child.add(GatPoly, Rect{0, 0, 500, 130});
    slice_case("instance", [&](geom::Cell& c) { c.place(child, {geom::Orient::MY, {8600, 1500}}); });

    // layers outside the core
    slice_case("nwell_and_pins", [](geom::Cell& c) {
        c.add(NWell, Rect{-300, 1820, width + 300, 4000});
        c.add(Metal1Pin, Rect{100, 2000, 9900, 2160}, "A");
    });

    // nothing to measure, and nothing to measure against
    report("empty_core", [] {
        geom::Cell cell("empty");
        cell.set_boundary({0, 0, width, slice::height});
        rails(cell, width);
        return measure::core_width(cell, true);
    });
    report("no_boundary", [] {
        geom::Cell cell = slice_cell();
        cell.set_boundary({});
        return measure::core_width(cell, true);
    });
    report("zero_width_boundary", [] {
        geom::Cell cell = slice_cell();
        cell.set_boundary({0, 0, 0, slice::height});
        return measure::core_width(cell, true);
    });

    // device width: Activ that a gate overlaps, spans merged
    auto strips = [](const std::vector<std::pair<Rect, bool>>& actives) {
        geom::Cell cell("strips");
        cell.set_boundary({0, 0, width, slice::height});
        rails(cell, width);
        for (const auto& [active, gated] : actives) {
            cell.add(Activ, active);
            if (gated) cell.add(GatPoly, Rect{active.x0 + 100, active.y0 - 180, active.x0 + 230, active.y1 + 180});
        }
        return measure::device_width(cell);
    };
    report("device_one_strip", [&] { return strips({{Rect{2000, 500, 8000, 1100}, true}}); });
    report("device_ungated", [&] { return strips({{Rect{2000, 500, 8000, 1100}, false}}); });
    report("device_overlap", [&] {
        return strips({{Rect{1000, 500, 3000, 1100}, true}, {Rect{2000, 2000, 5000, 2600}, true}});
    });
    report("device_overlap_right_first", [&] {
        return strips({{Rect{2000, 2000, 5000, 2600}, true}, {Rect{1000, 500, 3000, 1100}, true}});
    });
    report("device_gap", [&] {
        return strips({{Rect{1000, 500, 2000, 1100}, true}, {Rect{3000, 500, 4000, 1100}, true}});
    });
    report("device_inside", [&] {
        return strips({{Rect{1000, 500, 6000, 1100}, true}, {Rect{2000, 2000, 3000, 2600}, true}});
    });
    auto beside = [](int64_t overlap) {
        geom::Cell cell("beside");
        cell.set_boundary({0, 0, width, slice::height});
        cell.add(Activ, Rect{2000, 500, 4000, 1100});
        cell.add(GatPoly, Rect{1870 + overlap, 300, 2000 + overlap, 1300});
        return measure::device_width(cell);
    };
    report("device_gate_touching", [&] { return beside(0); });
    report("device_gate_1nm_over", [&] { return beside(1); });

    std::printf("done\n");
    return 0;
}
