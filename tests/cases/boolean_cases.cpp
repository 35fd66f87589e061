#include <cstdio>
#include <string>
#include <vector>

#include "boolean.h"

using geom::Point;
using geom::Polygon;
using geom::Rect;

namespace {

using List = std::vector<Polygon>;

Polygon box(int64_t x0, int64_t y0, int64_t x1, int64_t y1) {
    return geom::to_polygon(Rect{x0, y0, x1, y1});
}

void result(const std::string& name, const List& shapes) {
    std::printf("result %s %zu\n", name.c_str(), shapes.size());
    for (const auto& shape : shapes) {
        std::printf("polygon");
        for (const auto& p : shape.points) {
            std::printf(" %lld %lld", static_cast<long long>(p.x), static_cast<long long>(p.y));
        }
        std::printf("\n");
    }
}

void rects(const std::string& name, const List& shapes) {
    auto boxes = boolean::rectangles(shapes);
    std::printf("rects %s %zu\n", name.c_str(), boxes.size());
    for (const auto& r : boxes) {
        std::printf("rect %lld %lld %lld %lld\n", static_cast<long long>(r.x0),
                    static_cast<long long>(r.y0), static_cast<long long>(r.x1),
                    static_cast<long long>(r.y1));
    }
}

void area(const std::string& name, const List& shapes) {
    std::printf("area %s %lld\n", name.c_str(), static_cast<long long>(boolean::area(shapes)));
}

void touch(const std::string& name, const List& a, const List& b) {
    std::printf("touch %s %d\n", name.c_str(), boolean::touch(a, b) ? 1 : 0);
}

}  // namespace

int main() {
    const Polygon square = box(0, 0, 10, 10);
    const Polygon beside = box(10, 0, 20, 10);
    const Polygon apart = box(11, 0, 20, 10);
    const Polygon sliver = box(9, 0, 20, 10);
    const Polygon overlap = box(5, 5, 15, 15);
    const Polygon corner = box(10, 10, 20, 20);
    const Polygon outer = box(0, 0, 30, 30);
    const Polygon inner = box(10, 10, 20, 20);
    const Polygon triangle{{{0, 0}, {20, 0}, {0, 20}}};
    const List none;

    // shared edge
    result("edge_merge", boolean::merge({square, beside}));
    result("edge_unite", boolean::unite({square}, {beside}));
    result("edge_intersect", boolean::intersect({square}, {beside}));
    result("edge_subtract", boolean::subtract({square}, {beside}));
    area("edge_area", {square, beside});
    touch("edge_touch", {square}, {beside});
    touch("edge_touch_reversed", {beside}, {square});

    // one nm either side of the shared edge
    result("apart_unite", boolean::unite({square}, {apart}));
    touch("apart_touch", {square}, {apart});
    touch("apart_touch_reversed", {apart}, {square});
    result("sliver_intersect", boolean::intersect({square}, {sliver}));
    touch("sliver_touch", {square}, {sliver});

    // overlap
    result("overlap_merge", boolean::merge({square, overlap}));
    result("overlap_unite", boolean::unite({square}, {overlap}));
    result("overlap_intersect", boolean::intersect({square}, {overlap}));
    result("overlap_subtract", boolean::subtract({square}, {overlap}));
    result("overlap_subtract_reversed", boolean::subtract({overlap}, {square}));
    area("overlap_area", {square, overlap});
    rects("overlap_rects", {square, overlap});
    touch("overlap_touch", {square}, {overlap});

    // nested
    result("nested_merge", boolean::merge({outer, inner}));
    result("nested_unite", boolean::unite({inner}, {outer}));
    result("nested_intersect", boolean::intersect({outer}, {inner}));
    result("nested_subtract", boolean::subtract({outer}, {inner}));
    result("nested_subtract_reversed", boolean::subtract({inner}, {outer}));
    area("nested_area", {outer, inner});
    area("nested_ring_area", boolean::subtract({outer}, {inner}));
    rects("nested_ring_rects", boolean::subtract({outer}, {inner}));
    touch("nested_touch", {inner}, {outer});

    // corner only
    result("corner_merge", boolean::merge({square, corner}));
    result("corner_intersect", boolean::intersect({square}, {corner}));
    touch("corner_touch", {square}, {corner});
    touch("corner_touch_reversed", {corner}, {square});

    // empty inputs
    result("empty_merge", boolean::merge(none));
    result("empty_unite_left", boolean::unite(none, {square}));
    result("empty_unite_right", boolean::unite({square}, none));
    result("empty_unite_both", boolean::unite(none, none));
    result("empty_intersect_left", boolean::intersect(none, {square}));
    result("empty_intersect_right", boolean::intersect({square}, none));
    result("empty_subtract_left", boolean::subtract(none, {square}));
    result("empty_subtract_right", boolean::subtract({square}, none));
    result("empty_grow", boolean::grow(none, 5));
    rects("empty_rects", none);
    area("empty_area", none);
    touch("empty_touch_left", none, {square});
    touch("empty_touch_right", {square}, none);
    touch("empty_touch_both", none, none);

    // grow and shrink
    result("grow_out", boolean::grow({square}, 5));
    result("grow_in", boolean::grow({square}, -2));
    result("grow_in_to_nothing", boolean::grow({square}, -5));
    result("grow_closes_gap", boolean::grow({square, box(14, 0, 24, 10)}, 2));
    result("grow_leaves_gap", boolean::grow({square, box(15, 0, 25, 10)}, 2));

    // 45 degrees
    area("triangle_area", {triangle});
    result("triangle_intersect", boolean::intersect({triangle}, {box(0, 0, 15, 15)}));
    result("triangle_subtract", boolean::subtract({box(0, 0, 15, 15)}, {triangle}));

    std::printf("done\n");
    return 0;
}
