#include "measure.h"

#include <algorithm>
#include <climits>
#include <optional>

#include "../template/slice.h"

namespace measure {

using namespace sg13g2;

const std::vector<Layer>& core_layers() {
    static const std::vector<Layer> list{Activ, GatPoly, Cont, Metal1, Via1, Metal2};
    return list;
}

namespace {

bool excluded(const Layer& layer, const geom::Rect& extent, const std::string& net,
              const geom::Rect& boundary, bool adder_slice) {
    if (adder_slice && extent.x0 >= boundary.x0 && extent.x1 <= boundary.x0 + slice::tap_width) return true;
    if (!(layer == Metal1)) return false;

    bool full_width = extent.x0 <= boundary.x0 && extent.x1 >= boundary.x1;
    if ((net == "VDD" || net == "VSS") && full_width) return true;

    // carry pins
    if (!adder_slice) return false;
    if (net == "CI" && extent.x0 <= boundary.x0) return true;
    return net == "CO" && extent.x1 >= boundary.x1;
}

}  // namespace

int64_t core_width(const geom::Cell& cell, bool adder_slice) {
    geom::Rect boundary = cell.boundary();
    if (boundary.empty()) throw Error(cell.name() + ": no placement boundary to measure against");

    std::optional<int64_t> left, right;
    for (const auto& layer : core_layers()) {
        for (const auto& shape : cell.flat(layer)) {
            geom::Rect extent = shape.polygon.bbox();
            if (excluded(layer, extent, shape.net, boundary, adder_slice)) continue;
            left = std::min(left.value_or(extent.x0), extent.x0);
            right = std::max(right.value_or(extent.x1), extent.x1);
        }
    }
    return left ? *right - *left : 0;
}

int64_t device_width(const geom::Cell& cell) {
    std::vector<geom::Rect> gates;
    for (const auto& shape : cell.flat(GatPoly)) gates.push_back(shape.polygon.bbox());

    std::vector<std::pair<int64_t, int64_t>> spans;
    for (const auto& shape : cell.flat(Activ)) {
        geom::Rect active = shape.polygon.bbox();
        for (const auto& gate : gates) {
            if (gate.x0 < active.x1 && active.x0 < gate.x1 && gate.y0 < active.y1 && active.y0 < gate.y1) {
                spans.push_back({active.x0, active.x1});
                break;
            }
        }
    }

    // union of the spans
    std::sort(spans.begin(), spans.end());
    int64_t total = 0, end = INT64_MIN;
    for (const auto& [from, to] : spans) {
        int64_t start = std::max(from, end);
        if (to > start) total += to - start;
        end = std::max(end, to);
    }
    return total;
}

}  // namespace measure
