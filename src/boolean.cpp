#include "boolean.h"

#include <boost/polygon/polygon.hpp>
#include <limits>
#include <stdexcept>

namespace gtl = boost::polygon;

namespace boolean {

namespace {

using Coordinate = int;
using PolygonSet = gtl::polygon_set_data<Coordinate>;
using PolygonData = gtl::polygon_data<Coordinate>;
using PointData = gtl::point_data<Coordinate>;

Coordinate narrow(int64_t value) {
    if (value > std::numeric_limits<Coordinate>::max() || value < std::numeric_limits<Coordinate>::min()) {
        throw std::range_error("coordinate out of the booleans' range");
    }
    return static_cast<Coordinate>(value);
}

PolygonSet to_set(const std::vector<Polygon>& shapes) {
    PolygonSet out;
    for (const auto& shape : shapes) {
        std::vector<PointData> points;
        points.reserve(shape.points.size());
        for (const auto& p : shape.points) points.emplace_back(narrow(p.x), narrow(p.y));
        PolygonData polygon;
        polygon.set(points.begin(), points.end());
        out.insert(polygon);
    }
    return out;
}

std::vector<Polygon> from_set(const PolygonSet& set) {
    std::vector<PolygonData> pieces;
    set.get(pieces);
    std::vector<Polygon> out;
    for (const auto& piece : pieces) {
        Polygon polygon;
        for (auto p = piece.begin(); p != piece.end(); ++p) {
            polygon.points.push_back({gtl::x(*p), gtl::y(*p)});
        }
        if (polygon.points.size() > 1 && polygon.points.front() == polygon.points.back()) {
            polygon.points.pop_back();
        }
        if (polygon.points.size() >= 3) out.push_back(polygon);
    }
    return out;
}

}  // namespace

std::vector<Polygon> merge(const std::vector<Polygon>& shapes) {
    PolygonSet set = to_set(shapes);
    set.clean();
    return from_set(set);
}

std::vector<Polygon> unite(const std::vector<Polygon>& a, const std::vector<Polygon>& b) {
    using namespace gtl::operators;
    PolygonSet out = to_set(a) | to_set(b);
    return from_set(out);
}

std::vector<Polygon> intersect(const std::vector<Polygon>& a, const std::vector<Polygon>& b) {
    using namespace gtl::operators;
    PolygonSet out = to_set(a) & to_set(b);
    return from_set(out);
}

std::vector<Polygon> subtract(const std::vector<Polygon>& a, const std::vector<Polygon>& b) {
    using namespace gtl::operators;
    PolygonSet out = to_set(a) - to_set(b);
    return from_set(out);
}

std::vector<Polygon> grow(const std::vector<Polygon>& shapes, int64_t by) {
    PolygonSet set = to_set(shapes);
    set.resize(static_cast<Coordinate>(by), false, 0);
    return from_set(set);
}

std::vector<Rect> rectangles(const std::vector<Polygon>& shapes) {
    gtl::polygon_90_set_data<Coordinate> manhattan;
    for (const auto& shape : shapes) {
        std::vector<PointData> points;
        for (const auto& p : shape.points) points.emplace_back(narrow(p.x), narrow(p.y));
        gtl::polygon_90_data<Coordinate> polygon;
        polygon.set(points.begin(), points.end());
        manhattan.insert(polygon);
    }
    std::vector<gtl::rectangle_data<Coordinate>> boxes;
    manhattan.get_rectangles(boxes);
    std::vector<Rect> out;
    for (const auto& b : boxes) {
        out.push_back({gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
    }
    return out;
}

int64_t area(const std::vector<Polygon>& shapes) {
    PolygonSet set = to_set(shapes);
    return static_cast<int64_t>(gtl::area(set));
}

bool touch(const std::vector<Polygon>& a, const std::vector<Polygon>& b) {
    // A copy of a moved 1 nm across a shared edge overlaps b with area; one moved past a shared
    // corner alone does not.
    if (area(intersect(a, b)) > 0) return true;
    const int64_t steps[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
    for (const auto& step : steps) {
        geom::Transform move{geom::Orient::R0, {step[0], step[1]}};
        std::vector<Polygon> moved;
        for (const auto& shape : a) moved.push_back(move.apply(shape));
        if (area(intersect(moved, b)) > 0) return true;
    }
    return false;
}

std::vector<Polygon> polygons(const std::vector<geom::Shape>& shapes) {
    std::vector<Polygon> out;
    out.reserve(shapes.size());
    for (const auto& shape : shapes) out.push_back(shape.polygon);
    return out;
}

}  // namespace boolean
