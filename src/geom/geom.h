#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace whorl::geom {

// coordinates are integer nm; every drawn value lies on the 5 nm grid
using Coord = std::int64_t;
constexpr Coord grid = 5;

bool on_grid(Coord value);
Coord snap_up(Coord value);
Coord snap_down(Coord value);

enum class Layer {
    nwell,
    pwell,
    diff,
    tap,
    poly,
    licon1,
    li1,
    mcon,
    met1,
    nsdm,
    psdm,
    npc,
    areaid_sc,
    pr_boundary,
    nwell_label,
    nwell_pin,
    pwell_label,
    pwell_pin,
    li1_label,
    li1_pin,
    met1_label,
    met1_pin,
};

struct LayerInfo {
    Layer layer;
    const char* name;      // the kit's name, with its purpose where it is not drawing
    int gds_layer;
    int gds_datatype;
};

const std::vector<LayerInfo>& layer_table();
const LayerInfo& info(Layer layer);
bool layer_by_name(const std::string& name, Layer& layer);
bool layer_by_gds(int gds_layer, int gds_datatype, Layer& layer);

struct Point {
    Coord x = 0;
    Coord y = 0;
};

struct Rect {
    Coord x0 = 0;
    Coord y0 = 0;
    Coord x1 = 0;
    Coord y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    bool touches(const Rect& other) const;
    bool contains(Point p) const;
};

struct Box {
    Layer layer;
    Rect rect;
    std::string net;       // empty where the shape carries no net (implants, markers)
};

struct Polygon {
    Layer layer;
    std::vector<Point> points;  // rectilinear, closed implicitly
    std::string net;
};

struct Label {
    Layer layer;
    Point at;
    std::string text;
};

struct Cell {
    std::string name;
    Rect boundary;
    std::vector<Box> boxes;
    std::vector<Polygon> polygons;
    std::vector<Label> labels;

    void add(Layer layer, Rect rect, const std::string& net = "");
};

// a rectangle that is off the 5 nm grid or empty throws std::runtime_error
void check_grid(const Cell& cell);

}  // namespace whorl::geom
