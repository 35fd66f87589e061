// Geometry core: shapes, cells, instances and the eight orientations.
#pragma once

#include <cstdint>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "tech/sg13g2.h"

namespace geom {

using sg13g2::Layer;

struct Point {
    int64_t x = 0;
    int64_t y = 0;
    bool operator==(const Point& other) const { return x == other.x && y == other.y; }
};

struct Rect {
    int64_t x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    int64_t width() const { return x1 - x0; }
    int64_t height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect grown(int64_t by) const { return {x0 - by, y0 - by, x1 + by, y1 + by}; }
    Rect grown(int64_t dx, int64_t dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    bool operator==(const Rect& other) const {
        return x0 == other.x0 && y0 == other.y0 && x1 == other.x1 && y1 == other.y1;
    }
};

// nm as um text with no trailing zeros, exact to the nm
std::string um_text(int64_t nm);

Rect box(int64_t x0, int64_t y0, int64_t x1, int64_t y1);
Rect centred(int64_t cx, int64_t cy, int64_t width, int64_t height);

// Closed outline, first point not repeated.
struct Polygon {
    std::vector<Point> points;
    Rect bbox() const;
};

Polygon to_polygon(const Rect& rect);

struct Path {
    std::vector<Point> points;
    int64_t width = 0;
    Polygon outline() const;  // flush ends, Manhattan segments only
};

struct Label {
    std::string text;
    Point at;
};

// GDSII orientations: optional reflection about the x axis, then a rotation.
enum class Orient { R0, R90, R180, R270, MX, MXR90, MY, MYR90 };

const std::vector<Orient>& all_orients();
bool reflected(Orient orient);
int angle(Orient orient);
std::string orient_name(Orient orient);

struct Transform {
    Orient orient = Orient::R0;
    Point offset;
    Point apply(const Point& point) const;
    Rect apply(const Rect& rect) const;
    Polygon apply(const Polygon& polygon) const;
    Transform then(const Transform& outer) const;
};

class Cell;

struct Instance {
    const Cell* cell = nullptr;
    Transform transform;
};

// A shape with the net that it belongs to ("" for none).
struct Shape {
    Polygon polygon;
    std::string net;
};

class Cell {
public:
    explicit Cell(std::string name);

    const std::string& name() const { return name_; }

    void add(const Layer& layer, const Rect& rect, const std::string& net = "");
    void add(const Layer& layer, const Polygon& polygon, const std::string& net = "");
    void add_path(const Layer& layer, const Path& path);
    void add_label(const Layer& layer, const std::string& text, const Point& at);
    void place(const Cell& cell, const Transform& transform);

    const std::map<Layer, std::vector<Shape>>& shapes() const { return shapes_; }
    const std::map<Layer, std::vector<Path>>& paths() const { return paths_; }
    const std::map<Layer, std::vector<Label>>& labels() const { return labels_; }
    const std::vector<Instance>& instances() const { return instances_; }

    // every shape of a layer, instances and paths included, in this cell's coordinates
    std::vector<Shape> flat(const Layer& layer) const;
    std::vector<std::pair<Layer, Label>> flat_labels() const;
    std::vector<Layer> layers() const;

    // the placement boundary, drawn on prBoundary
    Rect boundary() const { return boundary_; }
    void set_boundary(const Rect& rect);

private:
    void collect(const Layer& layer, const Transform& transform, std::vector<Shape>& out) const;

    std::string name_;
    Rect boundary_;
    std::map<Layer, std::vector<Shape>> shapes_;
    std::map<Layer, std::vector<Path>> paths_;
    std::map<Layer, std::vector<Label>> labels_;
    std::vector<Instance> instances_;
};

// Cells in dependency order, leaves first, each reachable from the given tops once.
std::vector<const Cell*> hierarchy(const std::vector<const Cell*>& tops);

}  // namespace geom
