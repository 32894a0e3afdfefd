#include "geom/geom.h"

#include <stdexcept>

namespace whorl::geom {

bool on_grid(Coord value) { return value % grid == 0; }

Coord snap_up(Coord value)
{
    Coord r = value % grid;
    if (r == 0) return value;
    return r > 0 ? value + (grid - r) : value - r;
}

Coord snap_down(Coord value)
{
    Coord r = value % grid;
    if (r == 0) return value;
    return r > 0 ? value - r : value - (grid + r);
}

const std::vector<LayerInfo>& layer_table()
{
    static const std::vector<LayerInfo> table = {
        {Layer::nwell, "nwell", 64, 20},
        {Layer::pwell, "pwell", 64, 44},
        {Layer::diff, "diff", 65, 20},
        {Layer::tap, "tap", 65, 44},
        {Layer::poly, "poly", 66, 20},
        {Layer::licon1, "licon1", 66, 44},
        {Layer::li1, "li1", 67, 20},
        {Layer::mcon, "mcon", 67, 44},
        {Layer::met1, "met1", 68, 20},
        {Layer::nsdm, "nsdm", 93, 44},
        {Layer::psdm, "psdm", 94, 20},
        {Layer::npc, "npc", 95, 20},
        {Layer::areaid_sc, "areaid.sc", 81, 4},
        {Layer::pr_boundary, "prBoundary", 236, 0},
        {Layer::nwell_label, "nwell.label", 64, 5},
        {Layer::nwell_pin, "nwell.pin", 64, 16},
        {Layer::pwell_label, "pwell.label", 64, 59},
        {Layer::pwell_pin, "pwell.pin", 122, 16},
        {Layer::li1_label, "li1.label", 67, 5},
        {Layer::li1_pin, "li1.pin", 67, 16},
        {Layer::met1_label, "met1.label", 68, 5},
        {Layer::met1_pin, "met1.pin", 68, 16},
    };
    return table;
}

const LayerInfo& info(Layer layer)
{
    for (const auto& entry : layer_table())
        if (entry.layer == layer) return entry;
    throw std::logic_error("layer missing from the layer table");
}

bool layer_by_name(const std::string& name, Layer& layer)
{
    for (const auto& entry : layer_table())
        if (name == entry.name) {
            layer = entry.layer;
            return true;
        }
    return false;
}

bool layer_by_gds(int gds_layer, int gds_datatype, Layer& layer)
{
    for (const auto& entry : layer_table())
        if (entry.gds_layer == gds_layer && entry.gds_datatype == gds_datatype) {
            layer = entry.layer;
            return true;
        }
    return false;
}

bool Rect::touches(const Rect& other) const
{
    return x0 <= other.x1 && other.x0 <= x1 && y0 <= other.y1 && other.y0 <= y1;
}

bool Rect::contains(Point p) const
{
    return x0 <= p.x && p.x <= x1 && y0 <= p.y && p.y <= y1;
}

void Cell::add(Layer layer, Rect rect, const std::string& net)
{
    boxes.push_back({layer, rect, net});
}

void check_grid(const Cell& cell)
{
    for (const auto& box : cell.boxes) {
        const Rect& r = box.rect;
        if (r.empty())
            throw std::runtime_error(cell.name + ": empty rectangle on " + info(box.layer).name);
        if (!on_grid(r.x0) || !on_grid(r.y0) || !on_grid(r.x1) || !on_grid(r.y1))
            throw std::runtime_error(cell.name + ": rectangle off the 5 nm grid on " +
                                     info(box.layer).name);
    }
    for (const auto& polygon : cell.polygons)
        for (const auto& p : polygon.points)
            if (!on_grid(p.x) || !on_grid(p.y))
                throw std::runtime_error(cell.name + ": polygon point off the 5 nm grid on " +
                                         info(polygon.layer).name);
}

}  // namespace whorl::geom
