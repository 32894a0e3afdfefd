#pragma once

#include <vector>

#include <boost/polygon/polygon.hpp>

#include "geom/geom.h"

namespace whorl::check {

using geom::Coord;
using geom::Rect;
using Region = boost::polygon::polygon_90_set_data<int>;

// the outward normal of an edge
enum class Normal { east, north, west, south };

struct Edge {
    Normal normal;
    Coord at = 0;        // x of a vertical edge, y of a horizontal one
    Coord lo = 0;        // extent along the edge
    Coord hi = 0;
    bool lo_convex = false;
    bool hi_convex = false;
};

// one merged polygon of a layer, holes included
struct Shape {
    std::vector<Edge> edges;
    Rect box;
    Coord area = 0;
    Region region;
};

std::vector<Shape> shapes_of(const Region& region);
bool overlaps(const Region& a, const Region& b);
Rect bounds(const Region& region);

// a distance is kept squared, so that a value exactly at a rule compares exactly
struct Finding {
    Coord value = 0;
    bool squared = true;
    Rect box;
};

// least value under the limit for each shape or pair of shapes; nothing where all pass
std::vector<Finding> width(const std::vector<Shape>& layer, Coord limit);
std::vector<Finding> space(const std::vector<Shape>& layer, Coord limit);
std::vector<Finding> space(const std::vector<Shape>& first, const std::vector<Shape>& second, Coord limit,
                           bool touching_ok);
std::vector<Finding> enclosure(const std::vector<Shape>& inner, const std::vector<Shape>& outer,
                               const Region& outer_region, Coord limit);
std::vector<Finding> enclosure_one_direction(const std::vector<Shape>& inner, const std::vector<Shape>& outer,
                                             const Region& outer_region, Coord limit);
std::vector<Finding> extension(const std::vector<Shape>& gates, const std::vector<Shape>& outer,
                               const Region& across, Coord limit);

std::vector<Finding> exact_size(const std::vector<Shape>& layer, Coord size);
std::vector<Finding> min_area(const std::vector<Shape>& layer, Coord area);

}  // namespace whorl::check
