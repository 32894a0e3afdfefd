#include "views/lef.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <boost/polygon/polygon.hpp>

#include "extract/extract.h"
#include "geom/gds.h"
#include "views/lef_writer.h"
#include "views/output.h"

namespace whorl::views {

namespace {

namespace gtl = boost::polygon;
using geom::Coord;
using geom::Layer;
using geom::Point;
using geom::Rect;

enum class Conductor { li1, mcon, met1 };

struct Shape {
    Conductor conductor;
    Rect rect;
};

bool conductor_of(Layer layer, Conductor& conductor)
{
    switch (layer) {
    case Layer::li1:
    case Layer::li1_pin:
        conductor = Conductor::li1;
        return true;
    case Layer::mcon:
        conductor = Conductor::mcon;
        return true;
    case Layer::met1:
    case Layer::met1_pin:
        conductor = Conductor::met1;
        return true;
    default:
        return false;
    }
}

// text on a pin purpose marks its net as a label does
bool label_conductor(Layer layer, Conductor& conductor)
{
    switch (layer) {
    case Layer::li1_label:
    case Layer::li1_pin:
        conductor = Conductor::li1;
        return true;
    case Layer::met1_label:
    case Layer::met1_pin:
        conductor = Conductor::met1;
        return true;
    default:
        return false;
    }
}

const char* conductor_name(Conductor conductor)
{
    switch (conductor) {
    case Conductor::li1: return "li1";
    case Conductor::mcon: return "mcon";
    case Conductor::met1: return "met1";
    }
    return "";
}

int to_int(Coord value)
{
    if (value < std::numeric_limits<int>::min() || value > std::numeric_limits<int>::max())
        throw std::runtime_error("coordinate " + std::to_string(value) + " nm is out of range");
    return static_cast<int>(value);
}

bool rect_less(const Rect& a, const Rect& b)
{
    return std::tie(a.x0, a.y0, a.x1, a.y1) < std::tie(b.x0, b.y0, b.x1, b.y1);
}

bool overlaps(const Rect& a, const Rect& b)
{
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

Coord overlap_area(const Rect& a, const Rect& b)
{
    Coord width = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    Coord height = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return width > 0 && height > 0 ? width * height : 0;
}

// merged and cut into horizontal slabs, so that each rail stays one rectangle
std::vector<Rect> decompose(const std::vector<Rect>& rects)
{
    gtl::polygon_90_set_data<int> set(gtl::HORIZONTAL);
    for (const auto& r : rects)
        set.insert(gtl::rectangle_data<int>(to_int(r.x0), to_int(r.y0), to_int(r.x1), to_int(r.y1)));
    std::vector<gtl::rectangle_data<int>> pieces;
    set.get_rectangles(pieces);
    std::vector<Rect> result;
    for (const auto& piece : pieces)
        result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    std::sort(result.begin(), result.end(), rect_less);
    return result;
}

std::vector<Rect> polygon_rects(const geom::Polygon& polygon, const std::string& cell)
{
    const auto& points = polygon.points;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        if (a.x != b.x && a.y != b.y)
            throw std::runtime_error(cell + ": a polygon on " + geom::info(polygon.layer).name +
                                     " is not rectilinear");
    }
    std::vector<gtl::point_data<int>> corners;
    for (const auto& p : points) corners.emplace_back(to_int(p.x), to_int(p.y));
    gtl::polygon_90_data<int> shape;
    shape.set(corners.begin(), corners.end());
    gtl::polygon_90_set_data<int> set(gtl::HORIZONTAL);
    set.insert(shape);
    std::vector<gtl::rectangle_data<int>> pieces;
    set.get_rectangles(pieces);
    std::vector<Rect> result;
    for (const auto& piece : pieces)
        result.push_back({gtl::xl(piece), gtl::yl(piece), gtl::xh(piece), gtl::yh(piece)});
    return result;
}

struct Groups {
    std::vector<std::size_t> parent;

    explicit Groups(std::size_t count) : parent(count) { std::iota(parent.begin(), parent.end(), 0); }

    std::size_t find(std::size_t item)
    {
        while (parent[item] != item) {
            parent[item] = parent[parent[item]];
            item = parent[item];
        }
        return item;
    }

    void join(std::size_t a, std::size_t b) { parent[find(a)] = find(b); }
};

std::string um(Coord nm)
{
    Coord magnitude = nm < 0 ? -nm : nm;
    char text[48];
    std::snprintf(text, sizeof text, "%s%lld.%03lld000", nm < 0 ? "-" : "", static_cast<long long>(magnitude / 1000),
                  static_cast<long long>(magnitude % 1000));
    return text;
}

std::string at(Point p) { return "(" + um(p.x) + ", " + um(p.y) + ")"; }

// nm squared as um squared, right-aligned in nine places as the platform writes it
std::string um2(Coord nm2)
{
    char text[48];
    std::snprintf(text, sizeof text, "%lld.%06lld", static_cast<long long>(nm2 / 1000000),
                  static_cast<long long>(nm2 % 1000000));
    std::string value = text;
    return value.size() < 9 ? std::string(9 - value.size(), ' ') + value : value;
}

void write_rects(std::ostringstream& out, const std::string& indent, const std::vector<Rect>& rects)
{
    for (const auto& r : rects)
        out << indent << "RECT " << um(r.x0) << ' ' << um(r.y0) << ' ' << um(r.x1) << ' ' << um(r.y1) << " ;\n";
}

enum class PinKind { signal, rail, well };

struct PinView {
    std::string name;
    PinKind kind = PinKind::signal;
    std::string direction;
    std::string use;
    std::vector<Rect> li1;
    std::vector<Rect> met1;
    Coord gate_area = 0;
    Coord diff_area = 0;
};

}  // namespace

LefTemplate lef_template(const rules::Table& rules)
{
    LefTemplate grid;
    grid.cell_height = rules.nm("cell_height");
    grid.site_width = rules.nm("site_width");
    grid.track_x0 = rules.nm("track_x0");
    grid.track_x_pitch = rules.nm("track_x_pitch");
    grid.track_y0 = rules.nm("track_y0");
    grid.track_y_pitch = rules.nm("track_y_pitch");
    grid.li_width = rules.nm("li_width");
    grid.vgnd_met1_y0 = rules.nm("vgnd_met1_y0");
    grid.vgnd_met1_y1 = rules.nm("vgnd_met1_y1");
    grid.vpwr_met1_y0 = rules.nm("vpwr_met1_y0");
    grid.vpwr_met1_y1 = rules.nm("vpwr_met1_y1");
    grid.technology = rules.technology();
    return grid;
}

std::string write_lef(const geom::Cell& cell, const stick::StickCell& stick, const LefTemplate& grid,
                      const std::string& command)
{
    const std::string name = stick.name.empty() ? cell.name : stick.name;
    auto fail = [&](const std::string& message) -> void { throw std::runtime_error(name + ": " + message); };

    if (!cell.name.empty() && !stick.name.empty() && cell.name != stick.name)
        fail("the layout's cell is " + cell.name + ", the stick file's " + stick.name);
    if (grid.site_width <= 0 || grid.track_x_pitch <= 0 || grid.track_y_pitch <= 0 || grid.li_width <= 0)
        fail("the template has a site width, track pitch or li1 width that is not positive");

    // outline
    std::vector<Rect> outlines;
    for (const auto& box : cell.boxes)
        if (box.layer == Layer::pr_boundary) outlines.push_back(box.rect);
    for (const auto& polygon : cell.polygons)
        if (polygon.layer == Layer::pr_boundary)
            for (const auto& r : polygon_rects(polygon, name)) outlines.push_back(r);
    if (outlines.empty()) fail("the layout has no prBoundary (236/0) shape");
    if (outlines.size() > 1) fail("the layout has " + std::to_string(outlines.size()) + " prBoundary shapes, not one");
    const Rect outline = outlines.front();
    if (outline.x0 != 0 || outline.y0 != 0)
        fail("the prBoundary starts at " + at({outline.x0, outline.y0}) + ", not at the origin");
    const Coord width = outline.x1;
    if (outline.y1 != grid.cell_height)
        fail("the prBoundary is " + um(outline.y1) + " um high, the template's row " + um(grid.cell_height));
    if (width % grid.site_width != 0)
        fail("the prBoundary is " + um(width) + " um wide, no whole number of " + um(grid.site_width) + " um sites");

    // conductors
    std::vector<Shape> shapes;
    for (const auto& box : cell.boxes) {
        Conductor conductor;
        if (conductor_of(box.layer, conductor)) shapes.push_back({conductor, box.rect});
    }
    for (const auto& polygon : cell.polygons) {
        Conductor conductor;
        if (conductor_of(polygon.layer, conductor))
            for (const auto& r : polygon_rects(polygon, name)) shapes.push_back({conductor, r});
    }

    // one layer by touch, and across layers through mcon
    Groups by_layer(shapes.size());
    Groups by_net(shapes.size());
    for (std::size_t i = 0; i < shapes.size(); ++i)
        for (std::size_t j = i + 1; j < shapes.size(); ++j) {
            const Shape& a = shapes[i];
            const Shape& b = shapes[j];
            if (a.conductor == b.conductor && a.conductor != Conductor::mcon) {
                if (a.rect.touches(b.rect)) {
                    by_layer.join(i, j);
                    by_net.join(i, j);
                }
            } else if ((a.conductor == Conductor::mcon) != (b.conductor == Conductor::mcon)) {
                if (overlaps(a.rect, b.rect)) by_net.join(i, j);
            }
        }

    // ports
    std::vector<PinView> pins;
    std::map<std::size_t, std::string> net_owner;
    std::set<std::size_t> pin_shapes;
    for (const auto& port : stick.ports) {
        PinView pin;
        pin.name = port;
        if (port == "VPWR" || port == "VGND") {
            pin.kind = PinKind::rail;
            pin.direction = "INOUT";
            pin.use = port == "VPWR" ? "POWER" : "GROUND";
        } else if (port == "VPB" || port == "VNB") {
            pin.kind = PinKind::well;
            pin.direction = "INOUT";
            pin.use = port == "VPB" ? "POWER" : "GROUND";
        } else {
            pin.direction = port == stick.output ? "OUTPUT" : "INPUT";
            pin.use = "SIGNAL";
        }

        std::vector<const geom::Label*> labels;
        for (const auto& label : cell.labels)
            if (label.text == port) labels.push_back(&label);
        if (labels.empty()) fail("the port " + port + " has no label");
        if (pin.kind == PinKind::well) {
            pins.push_back(pin);
            continue;
        }

        std::set<std::size_t> anchors;
        for (const auto* label : labels) {
            Conductor conductor;
            if (!label_conductor(label->layer, conductor)) continue;
            if (pin.kind == PinKind::signal && conductor != Conductor::li1) continue;
            bool found = false;
            for (std::size_t i = 0; i < shapes.size(); ++i)
                if (shapes[i].conductor == conductor && shapes[i].rect.contains(label->at)) {
                    anchors.insert(i);
                    found = true;
                }
            if (!found)
                fail("the label " + port + " at " + at(label->at) + " lies on no " + conductor_name(conductor) +
                     " shape");
        }
        if (anchors.empty())
            fail("the port " + port + " has no label on " +
                 (pin.kind == PinKind::signal ? "li1" : "li1 or met1") + " (its label is on " +
                 geom::info(labels.front()->layer).name + ")");

        for (std::size_t anchor : anchors) {
            std::size_t net = by_net.find(anchor);
            auto [owner, added] = net_owner.emplace(net, port);
            if (!added && owner->second != port)
                fail("the ports " + owner->second + " and " + port + " are joined through li1, mcon and met1");
        }

        if (pin.kind == PinKind::signal) {
            std::set<std::size_t> roots;
            for (std::size_t anchor : anchors) roots.insert(by_layer.find(anchor));
            std::vector<Rect> rects;
            for (std::size_t i = 0; i < shapes.size(); ++i)
                if (shapes[i].conductor == Conductor::li1 && roots.count(by_layer.find(i))) {
                    rects.push_back(shapes[i].rect);
                    pin_shapes.insert(i);
                }
            pin.li1 = decompose(rects);

            bool on_track = false;
            for (Coord x = grid.track_x0; x < width && !on_track; x += grid.track_x_pitch)
                for (Coord y = grid.track_y0; y < grid.cell_height && !on_track; y += grid.track_y_pitch) {
                    Rect square{x - grid.li_width / 2, y - grid.li_width / 2, 0, 0};
                    square.x1 = square.x0 + grid.li_width;
                    square.y1 = square.y0 + grid.li_width;
                    Coord covered = 0;
                    for (const auto& r : pin.li1) covered += overlap_area(r, square);
                    on_track = covered == grid.li_width * grid.li_width;
                }
            if (!on_track)
                fail("the pin " + port + " covers no li1 track crossing (a " + um(grid.li_width) +
                     " um square centred on x = " + um(grid.track_x0) + " + " + um(grid.track_x_pitch) +
                     " k, y = " + um(grid.track_y0) + " + " + um(grid.track_y_pitch) + " k)");
        } else {
            std::set<std::size_t> nets;
            for (std::size_t anchor : anchors) nets.insert(by_net.find(anchor));
            std::vector<Rect> rects;
            for (std::size_t i = 0; i < shapes.size(); ++i)
                if (shapes[i].conductor == Conductor::met1 && nets.count(by_net.find(i))) {
                    rects.push_back(shapes[i].rect);
                    pin_shapes.insert(i);
                }
            pin.met1 = decompose(rects);

            Rect rail = port == "VPWR" ? Rect{0, grid.vpwr_met1_y0, width, grid.vpwr_met1_y1}
                                       : Rect{0, grid.vgnd_met1_y0, width, grid.vgnd_met1_y1};
            Coord covered = 0;
            for (const auto& r : pin.met1) covered += overlap_area(r, rail);
            if (covered != rail.width() * rail.height())
                fail("the " + port + " met1 does not cover its rail from " + at({rail.x0, rail.y0}) + " to " +
                     at({rail.x1, rail.y1}));
        }
        pins.push_back(pin);
    }

    // antenna areas from the extracted devices and nets
    const extract::Circuit circuit = extract::extract(cell, extract::technology(grid.technology));
    for (auto& pin : pins) {
        if (pin.kind != PinKind::signal) continue;
        int net = -1;
        for (std::size_t i = 0; i < circuit.nets.size() && net < 0; ++i) {
            const auto& labels = circuit.nets[i].labels;
            if (std::find(labels.begin(), labels.end(), pin.name) != labels.end()) net = static_cast<int>(i);
        }
        if (net < 0) fail("the port " + pin.name + " is on no net of the extracted layout");
        for (const auto& label : circuit.nets[net].labels)
            if (label != pin.name && std::find(stick.ports.begin(), stick.ports.end(), label) != stick.ports.end())
                fail("the ports " + pin.name + " and " + label + " are joined through poly, diffusion and licon");

        if (pin.direction == "INPUT") {
            for (const auto& device : circuit.devices)
                if (device.gate == net) pin.gate_area += device.area;
            if (pin.gate_area == 0) fail("the input " + pin.name + " gates no device");
        } else {
            pin.diff_area = circuit.nets[net].diffusion_area;
            if (pin.diff_area == 0) fail("the output " + pin.name + " touches no diffusion");
        }
    }

    // everything else is obstruction
    std::map<Conductor, std::vector<Rect>> blocked;
    for (std::size_t i = 0; i < shapes.size(); ++i)
        if (!pin_shapes.count(i)) blocked[shapes[i].conductor].push_back(shapes[i].rect);

    std::ostringstream out;
    out << "# " << command << "\n";
    out << "VERSION 5.7 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n";
    out << "MACRO " << name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  FOREIGN " << name << " 0.000000 0.000000 ;\n";
    out << "  ORIGIN 0.000000 0.000000 ;\n";
    out << "  SIZE " << um(width) << " BY " << um(outline.y1) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE " << grid.site << " ;\n";
    for (const auto& pin : pins) {
        out << "  PIN " << pin.name << "\n";
        if (pin.gate_area > 0) out << "    ANTENNAGATEAREA " << um2(pin.gate_area) << " ;\n";
        if (pin.diff_area > 0) out << "    ANTENNADIFFAREA " << um2(pin.diff_area) << " ;\n";
        out << "    DIRECTION " << pin.direction << " ;\n";
        out << "    USE " << pin.use << " ;\n";
        // a well pin has no shape, because the well holds no metal of its net
        if (pin.kind != PinKind::well) {
            out << "    PORT\n";
            out << "      LAYER " << (pin.kind == PinKind::signal ? "li1" : "met1") << " ;\n";
            write_rects(out, "        ", pin.kind == PinKind::signal ? pin.li1 : pin.met1);
            out << "    END\n";
        }
        out << "  END " << pin.name << "\n";
    }
    if (!blocked.empty()) {
        out << "  OBS\n";
        for (Conductor conductor : {Conductor::li1, Conductor::mcon, Conductor::met1}) {
            auto found = blocked.find(conductor);
            if (found == blocked.end()) continue;
            out << "    LAYER " << conductor_name(conductor) << " ;\n";
            std::vector<Rect> rects = found->second;
            if (conductor == Conductor::mcon) {
                std::sort(rects.begin(), rects.end(), rect_less);
                rects.erase(std::unique(rects.begin(), rects.end(),
                                        [](const Rect& a, const Rect& b) {
                                            return !rect_less(a, b) && !rect_less(b, a);
                                        }),
                            rects.end());
            } else {
                rects = decompose(rects);
            }
            write_rects(out, "      ", rects);
        }
        out << "  END\n";
    }
    out << "END " << name << "\n";
    out << "END LIBRARY\n";
    return out.str();
}

int lef_main(const std::vector<std::string>& args)
{
    CommandLine options(lef_usage, args);
    const std::string& rules_path = options.get("--rules");
    const std::string& stick_path = options.get("--stick");
    const std::string& gds_path = options.get("--gds");
    const std::string& out_path = options.get("--out");
    const std::string command =
        "whorl lef --rules " + rules_path + " --stick " + stick_path + " --gds " + gds_path + " --out " + out_path;

    for (const auto& [path, what] : {std::pair{rules_path, "rule table"}, std::pair{stick_path, "stick file"},
                                     std::pair{gds_path, "GDS file"}})
        if (!std::filesystem::is_regular_file(path))
            throw std::runtime_error(std::string("the ") + what + " " + path + " does not exist");

    auto rules = rules::Table::load(rules_path);
    auto stick = stick::parse_file(stick_path);
    auto cell = geom::read_gds(gds_path, stick.name);
    std::string text = write_lef(cell, stick, lef_template(rules), command);

    write_output(out_path, text);
    return 0;
}

}  // namespace whorl::views
