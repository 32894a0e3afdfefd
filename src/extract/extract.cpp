#include "extract/extract.h"

#include <algorithm>
#include <map>
#include <numeric>
#include <set>
#include <stdexcept>

#include <boost/polygon/polygon.hpp>

namespace whorl::extract {

namespace bp = boost::polygon;
using namespace boost::polygon::operators;
using geom::Coord;
using geom::Layer;
using Rectangle = bp::rectangle_data<Coord>;
using PolygonSet = bp::polygon_90_set_data<Coord>;
using Shape = bp::polygon_90_with_holes_data<Coord>;

namespace {

struct Node {
    Layer layer;
    std::vector<Rectangle> rects;
    Rectangle bound;
};

bool overlap(const Rectangle& a, const Rectangle& b)
{
    return std::max(bp::xl(a), bp::xl(b)) < std::min(bp::xh(a), bp::xh(b)) &&
           std::max(bp::yl(a), bp::yl(b)) < std::min(bp::yh(a), bp::yh(b));
}

bool overlap(const Node& a, const Node& b)
{
    if (a.rects.empty() || b.rects.empty() || !overlap(a.bound, b.bound)) return false;
    for (const auto& ra : a.rects)
        for (const auto& rb : b.rects)
            if (overlap(ra, rb)) return true;
    return false;
}

bool overlap(const Node& node, const Rectangle& rect)
{
    if (node.rects.empty() || !overlap(node.bound, rect)) return false;
    for (const auto& r : node.rects)
        if (overlap(r, rect)) return true;
    return false;
}

bool contains(const Node& node, geom::Point p)
{
    for (const auto& r : node.rects)
        if (bp::xl(r) <= p.x && p.x <= bp::xh(r) && bp::yl(r) <= p.y && p.y <= bp::yh(r)) return true;
    return false;
}

Coord area(const Node& node)
{
    Coord total = 0;
    for (const auto& r : node.rects) total += bp::delta(r, bp::HORIZONTAL) * bp::delta(r, bp::VERTICAL);
    return total;
}

PolygonSet layer_set(const geom::Cell& cell, Layer layer)
{
    PolygonSet set;
    for (const auto& box : cell.boxes)
        if (box.layer == layer) set.insert(Rectangle(box.rect.x0, box.rect.y0, box.rect.x1, box.rect.y1));
    for (const auto& polygon : cell.polygons) {
        if (polygon.layer != layer) continue;
        std::vector<bp::point_data<Coord>> points;
        for (const auto& p : polygon.points) points.emplace_back(p.x, p.y);
        bp::polygon_90_data<Coord> shape;
        shape.set(points.begin(), points.end());
        set.insert(shape);
    }
    return set;
}

// one node for each connected polygon of the merged set
std::vector<Node> split(const PolygonSet& set, Layer layer)
{
    std::vector<Shape> shapes;
    set.get(shapes);
    std::vector<Node> nodes;
    for (const auto& shape : shapes) {
        PolygonSet one;
        one.insert(shape);
        Node node{layer, {}, {}};
        one.get_rectangles(node.rects);
        bp::extents(node.bound, one);
        nodes.push_back(node);
    }
    return nodes;
}

class Joins {
public:
    int add()
    {
        parent_.push_back(static_cast<int>(parent_.size()));
        return parent_.back();
    }
    int find(int a)
    {
        while (parent_[a] != a) a = parent_[a] = parent_[parent_[a]];
        return a;
    }
    void join(int a, int b) { parent_[find(a)] = find(b); }

private:
    std::vector<int> parent_;
};

struct Gate {
    Node shape;
    bool pfet = false;
    int poly = -1;
    int well = -1;
    std::vector<int> first;   // diffusion pieces on each side of the channel
    std::vector<int> second;
    Coord width = 0;
    Coord length = 0;
};

bool listed(const std::vector<Layer>& layers, Layer layer)
{
    return std::find(layers.begin(), layers.end(), layer) != layers.end();
}

std::string at(geom::Point p) { return "(" + std::to_string(p.x) + ", " + std::to_string(p.y) + ")"; }

}  // namespace

Circuit extract(const geom::Cell& cell, const Technology& tech)
{
    // layers the technology knows
    std::vector<Layer> used = {Layer::diff, Layer::poly, Layer::nwell};
    if (tech.well_bulk) used.push_back(Layer::pwell);
    if (tech.has_tap) used.push_back(Layer::tap);
    for (const auto& cut : tech.cuts) used.push_back(cut.cut);
    used.insert(used.end(), tech.wires.begin(), tech.wires.end());
    size_t drawn = 0;
    auto check_layer = [&](Layer layer) {
        if (listed(used, layer)) {
            ++drawn;
            return;
        }
        if (!listed(tech.ignored, layer))
            throw std::runtime_error(cell.name + ": layer " + geom::info(layer).name + " is not a layer of the " +
                                     tech.name + " technology");
    };
    for (const auto& box : cell.boxes) check_layer(box.layer);
    for (const auto& polygon : cell.polygons) check_layer(polygon.layer);
    for (const auto& label : cell.labels) {
        bool known = false;
        for (const auto& entry : tech.labels) known = known || entry.layer == label.layer;
        if (!known)
            throw std::runtime_error(cell.name + ": text " + label.text + " on " + geom::info(label.layer).name +
                                     " names no net in the " + tech.name + " technology");
    }
    if (drawn == 0) throw std::runtime_error(cell.name + ": empty layout");

    // conductors: diffusion less poly, poly, taps, wells, wires
    PolygonSet diff = layer_set(cell, Layer::diff);
    PolygonSet poly = layer_set(cell, Layer::poly);
    PolygonSet nwell = layer_set(cell, Layer::nwell);
    PolygonSet gates = diff & poly;
    PolygonSet pieces = diff - poly;

    std::vector<Node> nodes;
    std::map<Layer, std::vector<int>> by_layer;
    Joins joins;
    auto keep = [&](const std::vector<Node>& found) {
        for (const auto& node : found) {
            by_layer[node.layer].push_back(static_cast<int>(nodes.size()));
            nodes.push_back(node);
            joins.add();
        }
    };
    keep(split(pieces, Layer::diff));
    keep(split(poly, Layer::poly));
    keep(split(nwell, Layer::nwell));
    if (tech.has_tap) keep(split(layer_set(cell, Layer::tap), Layer::tap));
    for (Layer wire : tech.wires) keep(split(layer_set(cell, wire), wire));

    // the substrate is one node; drawn pwell belongs to it
    int substrate = static_cast<int>(nodes.size());
    nodes.push_back({Layer::pwell, {}, {}});
    joins.add();
    if (tech.well_bulk)
        for (const auto& node : split(layer_set(cell, Layer::pwell), Layer::pwell)) {
            nodes.push_back(node);
            joins.join(joins.add(), substrate);
        }

    // taps tie their well, or the substrate
    for (int tap : by_layer[Layer::tap]) {
        int well = -1;
        for (int candidate : by_layer[Layer::nwell])
            if (overlap(nodes[tap], nodes[candidate])) well = candidate;
        joins.join(tap, well >= 0 ? well : substrate);
    }

    // contacts join what they overlap below and above
    for (const auto& cut : tech.cuts) {
        for (const auto& hole : split(layer_set(cell, cut.cut), cut.cut)) {
            std::vector<int> touched;
            for (Layer below : cut.below)
                for (int node : by_layer[below])
                    if (overlap(hole, nodes[node])) touched.push_back(node);
            bool has_below = !touched.empty();
            for (int node : by_layer[cut.above])
                if (overlap(hole, nodes[node])) touched.push_back(node);
            if (!has_below || touched.size() < 2) continue;
            for (size_t i = 1; i < touched.size(); ++i) joins.join(touched[i], touched[0]);
        }
    }

    // a device wherever poly crosses diffusion
    std::vector<Gate> found;
    for (auto& shape : split(gates, Layer::poly)) {
        Gate gate;
        gate.shape = shape;
        for (int well : by_layer[Layer::nwell])
            if (overlap(shape, nodes[well])) {
                gate.pfet = true;
                gate.well = well;
                break;
            }
        for (int node : by_layer[Layer::poly])
            if (overlap(shape, nodes[node])) gate.poly = node;

        const Rectangle& b = shape.bound;
        Coord x0 = bp::xl(b), y0 = bp::yl(b), x1 = bp::xh(b), y1 = bp::yh(b);
        Rectangle left(x0 - 1, y0, x0, y1), right(x1, y0, x1 + 1, y1);
        Rectangle below(x0, y0 - 1, x1, y0), above(x0, y1, x1, y1 + 1);
        auto pieces_at = [&](const Rectangle& strip) {
            std::vector<int> result;
            for (int node : by_layer[Layer::diff])
                if (overlap(nodes[node], strip)) result.push_back(node);
            return result;
        };
        auto poly_at = [&](const Rectangle& strip) {
            for (int node : by_layer[Layer::poly])
                if (overlap(nodes[node], strip)) return true;
            return false;
        };
        auto on_left = pieces_at(left), on_right = pieces_at(right);
        auto on_below = pieces_at(below), on_above = pieces_at(above);

        // the channel runs where diffusion continues on both sides, else across the poly
        bool across_x = !on_left.empty() && !on_right.empty();
        bool across_y = !on_below.empty() && !on_above.empty();
        bool along_x;
        if (across_x != across_y) along_x = across_x;
        else if (poly_at(below) && poly_at(above) && !(poly_at(left) && poly_at(right))) along_x = true;
        else if (poly_at(left) && poly_at(right) && !(poly_at(below) && poly_at(above))) along_x = false;
        else along_x = (x1 - x0) <= (y1 - y0);

        gate.length = along_x ? x1 - x0 : y1 - y0;
        gate.width = area(shape) / gate.length;
        gate.first = along_x ? on_left : on_below;
        gate.second = along_x ? on_right : on_above;
        for (auto* side : {&gate.first, &gate.second}) {
            if (side->empty()) {
                nodes.push_back({Layer::diff, {}, {}});
                side->push_back(joins.add());
            }
            for (size_t i = 1; i < side->size(); ++i) joins.join((*side)[i], (*side)[0]);
        }
        found.push_back(gate);
    }
    if (found.empty()) throw std::runtime_error(cell.name + ": no device, poly crosses diffusion nowhere");
    std::stable_sort(found.begin(), found.end(), [](const Gate& a, const Gate& b) {
        if (bp::xl(a.shape.bound) != bp::xl(b.shape.bound)) return bp::xl(a.shape.bound) < bp::xl(b.shape.bound);
        return bp::yl(a.shape.bound) < bp::yl(b.shape.bound);
    });

    // labels
    Circuit circuit;
    circuit.name = cell.name;
    std::map<int, std::vector<std::string>> texts;
    std::vector<int> labelled;  // roots in the order of their first label
    for (const auto& label : cell.labels) {
        Layer target = label.layer;
        for (const auto& entry : tech.labels)
            if (entry.layer == label.layer) target = entry.target;
        int hit = -1;
        if (target == Layer::pwell) {
            hit = substrate;
        } else {
            for (int node : by_layer[target])
                if (contains(nodes[node], label.at)) hit = node;
        }
        if (hit < 0) {
            circuit.notes.push_back("label " + label.text + " at " + at(label.at) + " lies on no " +
                                    geom::info(target).name + " shape");
            continue;
        }
        int root = joins.find(hit);
        if (!texts.count(root)) labelled.push_back(root);
        auto& list = texts[root];
        if (std::find(list.begin(), list.end(), label.text) == list.end()) list.push_back(label.text);
    }

    // nets: every labelled node and every node a device touches
    std::map<int, int> net_of_root;
    std::set<std::string> taken;
    for (int root : labelled) {
        auto& list = texts[root];
        std::sort(list.begin(), list.end());
        std::string name = list.front();
        for (int copy = 2; taken.count(name); ++copy) name = list.front() + "_" + std::to_string(copy);
        taken.insert(name);
        net_of_root[root] = static_cast<int>(circuit.nets.size());
        circuit.nets.push_back({name, list});
    }
    int generated = 0;
    auto net_of = [&](int node) {
        int root = joins.find(node);
        auto existing = net_of_root.find(root);
        if (existing != net_of_root.end()) return existing->second;
        std::string name;
        do name = "net" + std::to_string(++generated);
        while (taken.count(name));
        taken.insert(name);
        net_of_root[root] = static_cast<int>(circuit.nets.size());
        circuit.nets.push_back({name, {}});
        return net_of_root[root];
    };
    auto named_net = [&](const std::string& name) {
        int existing = circuit.net(name);
        if (existing >= 0) return existing;
        taken.insert(name);
        circuit.nets.push_back({name, {}});
        return static_cast<int>(circuit.nets.size()) - 1;
    };

    auto supply = [&](int net) {
        return std::find(tech.supplies.begin(), tech.supplies.end(), circuit.nets[net].name) != tech.supplies.end();
    };
    for (size_t i = 0; i < found.size(); ++i) {
        const Gate& gate = found[i];
        Device device;
        device.name = "M" + std::to_string(i + 1);
        device.model = gate.pfet ? tech.pfet_model : tech.nfet_model;
        device.drain = net_of(gate.first.front());
        device.gate = net_of(gate.poly);
        device.source = net_of(gate.second.front());
        if (tech.well_bulk) device.bulk = net_of(gate.pfet ? gate.well : substrate);
        else device.bulk = named_net(gate.pfet ? tech.pfet_bulk : tech.nfet_bulk);
        if (supply(device.drain) && !supply(device.source)) std::swap(device.drain, device.source);
        device.width = gate.width;
        device.length = gate.length;
        const Rectangle& b = gate.shape.bound;
        device.box = {bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)};
        device.area = area(gate.shape);
        circuit.devices.push_back(device);
    }

    // diffusion of each net
    for (int piece : by_layer[Layer::diff]) {
        auto owner = net_of_root.find(joins.find(piece));
        if (owner != net_of_root.end()) circuit.nets[owner->second].diffusion_area += area(nodes[piece]);
    }

    for (const auto& net : circuit.nets)
        if (!net.labels.empty()) circuit.ports.push_back(net.name);
    return circuit;
}

}  // namespace whorl::extract
