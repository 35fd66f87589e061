// Layer booleans on Boost.Polygon, for Manhattan and 45-degree shapes.
#pragma once

#include <vector>

#include "geom.h"

namespace boolean {

using geom::Polygon;
using geom::Rect;

std::vector<Polygon> merge(const std::vector<Polygon>& shapes);
std::vector<Polygon> unite(const std::vector<Polygon>& a, const std::vector<Polygon>& b);
std::vector<Polygon> intersect(const std::vector<Polygon>& a, const std::vector<Polygon>& b);
std::vector<Polygon> subtract(const std::vector<Polygon>& a, const std::vector<Polygon>& b);
std::vector<Polygon> grow(const std::vector<Polygon>& shapes, int64_t by);

// the merged region cut into non-overlapping boxes
std::vector<Rect> rectangles(const std::vector<Polygon>& shapes);

// total area in nm2
int64_t area(const std::vector<Polygon>& shapes);

// true where a and b share area or an edge
bool touch(const std::vector<Polygon>& a, const std::vector<Polygon>& b);

std::vector<Polygon> polygons(const std::vector<geom::Shape>& shapes);

}  // namespace boolean
