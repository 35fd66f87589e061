#include "geom.h"

#include "../template/slice.h"

#include <algorithm>
#include <array>
#include <set>
#include <stdexcept>

namespace geom {

static_assert(slice::dbu_per_um == 1000, "um_text prints three decimals");

std::string um_text(int64_t nm) {
    std::string sign = nm < 0 ? "-" : "";
    uint64_t magnitude = nm < 0 ? -static_cast<uint64_t>(nm) : static_cast<uint64_t>(nm);
    std::string out = sign + std::to_string(magnitude / slice::dbu_per_um);
    std::string fraction = std::to_string(slice::dbu_per_um + magnitude % slice::dbu_per_um).substr(1);
    while (!fraction.empty() && fraction.back() == '0') fraction.pop_back();
    if (!fraction.empty()) out += "." + fraction;
    return out;
}

Rect box(int64_t x0, int64_t y0, int64_t x1, int64_t y1) {
    return {std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};
}

Rect centred(int64_t cx, int64_t cy, int64_t width, int64_t height) {
    if (width % 2 || height % 2) throw std::logic_error("centred box of odd size");
    return {cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2};
}

Rect Polygon::bbox() const {
    if (points.empty()) return {};
    Rect out{points[0].x, points[0].y, points[0].x, points[0].y};
    for (const auto& p : points) {
        out.x0 = std::min(out.x0, p.x);
        out.y0 = std::min(out.y0, p.y);
        out.x1 = std::max(out.x1, p.x);
        out.y1 = std::max(out.y1, p.y);
    }
    return out;
}

Polygon to_polygon(const Rect& rect) {
    return {{{rect.x0, rect.y0}, {rect.x1, rect.y0}, {rect.x1, rect.y1}, {rect.x0, rect.y1}}};
}

Polygon Path::outline() const {
    if (points.size() != 2) throw std::logic_error("outline of a path with other than two points");
    const Point& a = points[0];
    const Point& b = points[1];
    if (a.x != b.x && a.y != b.y) throw std::logic_error("outline of a diagonal path");
    if (width % 2) throw std::logic_error("path of odd width");
    int64_t half = width / 2;
    if (a.x == b.x) return to_polygon(box(a.x - half, a.y, a.x + half, b.y));
    return to_polygon(box(a.x, a.y - half, b.x, a.y + half));
}

// orientation

namespace {

struct Matrix {
    int xx, xy, yx, yy;
    bool operator==(const Matrix& other) const {
        return xx == other.xx && xy == other.xy && yx == other.yx && yy == other.yy;
    }
};

Matrix matrix(Orient orient) {
    // reflection about x first, then rotation counter-clockwise
    int sign = reflected(orient) ? -1 : 1;
    switch (angle(orient)) {
        case 0: return {1, 0, 0, sign};
        case 90: return {0, -sign, 1, 0};
        case 180: return {-1, 0, 0, -sign};
        default: return {0, sign, -1, 0};
    }
}

Matrix multiply(const Matrix& a, const Matrix& b) {
    return {a.xx * b.xx + a.xy * b.yx, a.xx * b.xy + a.xy * b.yy,
            a.yx * b.xx + a.yy * b.yx, a.yx * b.xy + a.yy * b.yy};
}

Point times(const Matrix& m, const Point& p) {
    return {m.xx * p.x + m.xy * p.y, m.yx * p.x + m.yy * p.y};
}

}  // namespace

const std::vector<Orient>& all_orients() {
    static const std::vector<Orient> list{Orient::R0, Orient::R90, Orient::R180, Orient::R270,
                                          Orient::MX, Orient::MXR90, Orient::MY, Orient::MYR90};
    return list;
}

bool reflected(Orient orient) {
    return orient == Orient::MX || orient == Orient::MXR90 || orient == Orient::MY ||
           orient == Orient::MYR90;
}

int angle(Orient orient) {
    switch (orient) {
        case Orient::R0: case Orient::MX: return 0;
        case Orient::R90: case Orient::MXR90: return 90;
        case Orient::R180: case Orient::MY: return 180;
        default: return 270;
    }
}

std::string orient_name(Orient orient) {
    static const std::array<const char*, 8> names{"R0", "R90", "R180", "R270",
                                                  "MX", "MXR90", "MY", "MYR90"};
    return names[static_cast<int>(orient)];
}

Point Transform::apply(const Point& point) const {
    Point p = times(matrix(orient), point);
    return {p.x + offset.x, p.y + offset.y};
}

Rect Transform::apply(const Rect& rect) const {
    Point a = apply(Point{rect.x0, rect.y0});
    Point b = apply(Point{rect.x1, rect.y1});
    return box(a.x, a.y, b.x, b.y);
}

Polygon Transform::apply(const Polygon& polygon) const {
    Polygon out;
    out.points.reserve(polygon.points.size());
    for (const auto& p : polygon.points) out.points.push_back(apply(p));
    if (reflected(orient)) std::reverse(out.points.begin(), out.points.end());
    return out;
}

Transform Transform::then(const Transform& outer) const {
    Matrix combined = multiply(matrix(outer.orient), matrix(orient));
    Transform out;
    for (Orient o : all_orients()) {
        if (matrix(o) == combined) out.orient = o;
    }
    out.offset = outer.apply(offset);
    return out;
}

// cells

Cell::Cell(std::string name) : name_(std::move(name)) {}

void Cell::add(const Layer& layer, const Rect& rect, const std::string& net) {
    if (rect.empty()) throw std::logic_error(name_ + ": empty box");
    shapes_[layer].push_back({to_polygon(rect), net});
}

void Cell::add(const Layer& layer, const Polygon& polygon, const std::string& net) {
    if (polygon.points.size() < 3) throw std::logic_error(name_ + ": polygon of under 3 points");
    shapes_[layer].push_back({polygon, net});
}

void Cell::add_path(const Layer& layer, const Path& path) {
    if (path.points.size() < 2 || path.width <= 0) throw std::logic_error(name_ + ": bad path");
    paths_[layer].push_back(path);
}

void Cell::add_label(const Layer& layer, const std::string& text, const Point& at) {
    labels_[layer].push_back({text, at});
}

void Cell::place(const Cell& cell, const Transform& transform) {
    instances_.push_back({&cell, transform});
}

void Cell::set_boundary(const Rect& rect) { boundary_ = rect; }

void Cell::collect(const Layer& layer, const Transform& transform, std::vector<Shape>& out) const {
    auto found = shapes_.find(layer);
    if (found != shapes_.end()) {
        for (const auto& shape : found->second) {
            out.push_back({transform.apply(shape.polygon), shape.net});
        }
    }
    auto paths = paths_.find(layer);
    if (paths != paths_.end()) {
        for (const auto& path : paths->second) {
            for (size_t i = 0; i + 1 < path.points.size(); ++i) {
                Path segment{{path.points[i], path.points[i + 1]}, path.width};
                out.push_back({transform.apply(segment.outline()), ""});
            }
        }
    }
    for (const auto& instance : instances_) {
        instance.cell->collect(layer, instance.transform.then(transform), out);
    }
}

std::vector<Shape> Cell::flat(const Layer& layer) const {
    std::vector<Shape> out;
    collect(layer, Transform{}, out);
    return out;
}

std::vector<std::pair<Layer, Label>> Cell::flat_labels() const {
    std::vector<std::pair<Layer, Label>> out;
    for (const auto& [layer, list] : labels_) {
        for (const auto& label : list) out.push_back({layer, label});
    }
    for (const auto& instance : instances_) {
        for (auto [layer, label] : instance.cell->flat_labels()) {
            label.at = instance.transform.apply(label.at);
            out.push_back({layer, label});
        }
    }
    return out;
}

std::vector<Layer> Cell::layers() const {
    std::set<Layer> found;
    for (const auto& [layer, list] : shapes_) found.insert(layer);
    for (const auto& [layer, list] : paths_) found.insert(layer);
    for (const auto& instance : instances_) {
        for (const auto& layer : instance.cell->layers()) found.insert(layer);
    }
    return {found.begin(), found.end()};
}

namespace {

void visit(const Cell* cell, std::set<const Cell*>& seen, std::vector<const Cell*>& order) {
    if (seen.count(cell)) return;
    seen.insert(cell);
    for (const auto& instance : cell->instances()) visit(instance.cell, seen, order);
    order.push_back(cell);
}

}  // namespace

std::vector<const Cell*> hierarchy(const std::vector<const Cell*>& tops) {
    std::set<const Cell*> seen;
    std::vector<const Cell*> order;
    for (const Cell* top : tops) visit(top, seen, order);
    return order;
}

}  // namespace geom
