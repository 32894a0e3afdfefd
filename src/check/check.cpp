#include "check/check.h"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

#include "check/measure.h"
#include "geom/gds.h"
#include "geom/mag_read.h"
#include "views/output.h"

namespace whorl::check {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;
using geom::Layer;

enum class Derived { drawn, pdiff, ndiff, gate, poly_field, diff_contact, poly_contact };

struct LayerName {
    const char* name;
    Derived derived;
    Layer drawn;
};

// gate is poly over diffusion; a diffusion contact is a whole licon shape that
// overlaps diffusion, a poly contact one that overlaps poly and no diffusion
const std::vector<LayerName>& names_of(const std::string& technology)
{
    static const std::vector<LayerName> sky130 = {
        {"nwell", Derived::drawn, Layer::nwell},
        {"diff", Derived::drawn, Layer::diff},
        {"poly", Derived::drawn, Layer::poly},
        {"licon1", Derived::drawn, Layer::licon1},
        {"li1", Derived::drawn, Layer::li1},
        {"mcon", Derived::drawn, Layer::mcon},
        {"met1", Derived::drawn, Layer::met1},
        {"nsdm", Derived::drawn, Layer::nsdm},
        {"psdm", Derived::drawn, Layer::psdm},
        {"npc", Derived::drawn, Layer::npc},
        {"pdiff", Derived::pdiff, Layer::diff},
        {"ndiff", Derived::ndiff, Layer::diff},
        {"gate", Derived::gate, Layer::diff},
        {"poly_field", Derived::poly_field, Layer::poly},
        {"diff_contact", Derived::diff_contact, Layer::licon1},
        {"poly_contact", Derived::poly_contact, Layer::licon1},
    };
    static const std::vector<LayerName> scmos = {
        {"nwell", Derived::drawn, Layer::nwell},
        {"active", Derived::drawn, Layer::diff},
        {"poly", Derived::drawn, Layer::poly},
        {"contact", Derived::drawn, Layer::licon1},
        {"metal1", Derived::drawn, Layer::met1},
        {"nselect", Derived::drawn, Layer::nsdm},
        {"pselect", Derived::drawn, Layer::psdm},
        {"pactive", Derived::pdiff, Layer::diff},
        {"nactive", Derived::ndiff, Layer::diff},
        {"gate", Derived::gate, Layer::diff},
        {"active_contact", Derived::diff_contact, Layer::licon1},
    };
    if (technology == "sky130") return sky130;
    if (technology == "scmos") return scmos;
    throw std::runtime_error("the precheck has no layers for technology '" + technology + "'");
}

int to_int(geom::Coord value)
{
    if (value < std::numeric_limits<int>::min() / 2 || value > std::numeric_limits<int>::max() / 2)
        throw std::runtime_error("coordinate " + std::to_string(value) + " is out of range for the precheck");
    return static_cast<int>(value);
}

struct Resolved {
    Region region;
    std::vector<Shape> shapes;
};

class Layout {
public:
    Layout(const geom::Cell& cell, const std::string& technology) : names_(names_of(technology))
    {
        for (const geom::Box& box : cell.boxes) {
            if (box.rect.empty())
                throw std::runtime_error(cell.name + ": empty rectangle on " + geom::info(box.layer).name);
            drawn_[box.layer].insert(gtl::rectangle_data<int>(to_int(box.rect.x0), to_int(box.rect.y0),
                                                              to_int(box.rect.x1), to_int(box.rect.y1)));
        }
        for (const geom::Polygon& polygon : cell.polygons) {
            std::vector<gtl::point_data<int>> points;
            for (std::size_t i = 0; i < polygon.points.size(); ++i) {
                const geom::Point& p = polygon.points[i];
                const geom::Point& q = polygon.points[(i + 1) % polygon.points.size()];
                if (p.x != q.x && p.y != q.y)
                    throw std::runtime_error(cell.name + ": polygon on " + std::string(geom::info(polygon.layer).name) +
                                             " has an edge that is not horizontal or vertical");
                points.emplace_back(to_int(p.x), to_int(p.y));
            }
            gtl::polygon_90_data<int> shape;
            shape.set(points.begin(), points.end());
            drawn_[polygon.layer].insert(shape);
        }

        bool any = false;
        for (const LayerName& name : names_)
            if (name.derived == Derived::drawn && !gtl::empty(drawn(name.drawn))) any = true;
        if (!any) throw std::runtime_error((cell.name.empty() ? std::string("layout") : cell.name) +
                                           ": empty layout, no shape on any layer that the precheck measures");
    }

    bool knows(const std::string& name) const { return find(name) != nullptr; }

    const Resolved& operator[](const std::string& name)
    {
        auto cached = cache_.find(name);
        if (cached != cache_.end()) return cached->second;
        const LayerName* entry = find(name);
        if (!entry) throw std::logic_error("unresolved layer " + name);

        Resolved resolved;
        resolved.region = derive(*entry);
        resolved.shapes = shapes_of(resolved.region);
        return cache_.emplace(name, std::move(resolved)).first->second;
    }

private:
    const LayerName* find(const std::string& name) const
    {
        for (const LayerName& entry : names_)
            if (name == entry.name) return &entry;
        return nullptr;
    }

    Region drawn(Layer layer) const
    {
        auto found = drawn_.find(layer);
        return found == drawn_.end() ? Region() : found->second;
    }

    Region contacts(bool on_diff) const
    {
        Region diff = drawn(Layer::diff);
        Region poly = drawn(Layer::poly);
        Region result;
        for (const Shape& shape : shapes_of(drawn(Layer::licon1))) {
            bool over_diff = overlaps(shape.region, diff);
            bool over_poly = overlaps(shape.region, poly);
            if (on_diff ? over_diff : over_poly && !over_diff) result += shape.region;
        }
        return result;
    }

    Region derive(const LayerName& entry) const
    {
        switch (entry.derived) {
        case Derived::drawn: return drawn(entry.drawn);
        case Derived::pdiff: return drawn(Layer::diff) & drawn(Layer::psdm);
        case Derived::ndiff: return drawn(Layer::diff) & drawn(Layer::nsdm);
        case Derived::gate: return drawn(Layer::poly) & drawn(Layer::diff);
        case Derived::poly_field: return drawn(Layer::poly) - drawn(Layer::diff);
        case Derived::diff_contact: return contacts(true);
        case Derived::poly_contact: return contacts(false);
        }
        return Region();
    }

    const std::vector<LayerName>& names_;
    std::map<Layer, Region> drawn_;
    std::map<std::string, Resolved> cache_;
};

std::string known_layers(const std::string& technology)
{
    std::string text;
    for (const std::string& name : layer_names(technology)) text += (text.empty() ? "" : ", ") + name;
    return text;
}

std::string number(double value, int decimals)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    std::string result = text;
    if (result.find('.') != std::string::npos) {
        while (result.back() == '0') result.pop_back();
        if (result.back() == '.') result.pop_back();
    }
    if (result == "-0") result = "0";
    return result;
}

}  // namespace

const std::vector<Check>& checks_for(const std::string& technology)
{
    using K = Kind;
    static const std::vector<Check> sky130 = {
        {K::width, "diff", "", "", "diff_width"},
        {K::space, "diff", "", "", "diff_space"},
        {K::width, "poly", "", "", "poly_width"},
        {K::space, "poly", "", "", "poly_space"},
        {K::space, "poly_field", "diff", "", "poly_diff_space", true},
        {K::extension, "gate", "poly", "diff", "poly_gate_overhang"},
        {K::extension, "gate", "diff", "poly", "diff_gate_overhang"},
        {K::size, "licon1", "", "", "licon_size"},
        {K::space, "licon1", "", "", "licon_space"},
        {K::enclosure, "diff_contact", "diff", "", "licon_diff_enclosure"},
        {K::enclosure_one_direction, "diff_contact", "diff", "", "licon_diff_enclosure_dir"},
        {K::enclosure, "poly_contact", "poly", "", "licon_poly_enclosure"},
        {K::enclosure_one_direction, "poly_contact", "poly", "", "licon_poly_enclosure_dir"},
        {K::space, "diff_contact", "gate", "", "licon_gate_space"},
        {K::space, "diff_contact", "npc", "", "licon_npc_space"},
        {K::space, "poly_contact", "diff", "", "polycon_diff_space"},
        {K::space, "poly_contact", "pdiff", "", "polycon_pdiff_space"},
        {K::enclosure, "poly_contact", "npc", "", "npc_licon_enclosure"},
        {K::enclosure, "pdiff", "nwell", "", "nwell_pdiff_enclosure"},
        {K::space, "ndiff", "nwell", "", "nwell_ndiff_space"},
        {K::width, "li1", "", "", "li_width"},
        {K::space, "li1", "", "", "li_space"},
        {K::enclosure_one_direction, "licon1", "li1", "", "li_licon_enclosure_dir"},
        {K::area, "li1", "", "", "li_min_area"},
        {K::size, "mcon", "", "", "mcon_size"},
        {K::space, "mcon", "", "", "mcon_space"},
        {K::enclosure, "mcon", "li1", "", "li_mcon_enclosure"},
        {K::width, "met1", "", "", "met1_width"},
        {K::space, "met1", "", "", "met1_space"},
        {K::enclosure, "mcon", "met1", "", "met1_mcon_enclosure"},
        {K::enclosure_one_direction, "mcon", "met1", "", "met1_mcon_enclosure_dir"},
        {K::area, "met1", "", "", "met1_min_area"},
    };
    static const std::vector<Check> scmos = {
        {K::width, "active", "", "", "active_width"},
        {K::enclosure, "pactive", "nwell", "", "active_well_space"},
        {K::space, "nactive", "nwell", "", "active_well_space"},
        {K::width, "poly", "", "", "poly_width"},
        {K::space, "poly", "", "", "poly_space"},
        {K::extension, "gate", "poly", "active", "poly_gate_extension"},
        {K::size, "contact", "", "", "contact_size"},
        {K::space, "active_contact", "gate", "", "contact_gate_space"},
        {K::width, "metal1", "", "", "metal1_width"},
        {K::space, "metal1", "", "", "metal1_space"},
        {K::enclosure, "contact", "metal1", "", "metal1_contact_enclosure"},
    };
    if (technology == "sky130") return sky130;
    if (technology == "scmos") return scmos;
    throw std::runtime_error("the precheck has no checks for technology '" + technology + "'");
}

std::vector<std::string> layer_names(const std::string& technology)
{
    std::vector<std::string> names;
    for (const LayerName& entry : names_of(technology)) names.push_back(entry.name);
    return names;
}

Report run(const geom::Cell& cell, const rules::Table& table)
{
    return run(cell, table, checks_for(table.technology()));
}

Report run(const geom::Cell& cell, const rules::Table& table, const std::vector<Check>& checks)
{
    const std::string& technology = table.technology();
    Layout layout(cell, technology);

    // every layer and key is resolved before anything is measured
    for (const Check& check : checks) {
        for (const std::string* name : {&check.layer, &check.other, &check.across}) {
            if (name->empty() && name == &check.layer)
                throw std::runtime_error("a check of " + check.key + " names no layer");
            if (!name->empty() && !layout.knows(*name))
                throw std::runtime_error("the check of " + check.key + " names layer '" + *name +
                                         "', which the precheck does not know for " + technology +
                                         " (known: " + known_layers(technology) + ")");
        }
        bool needs_other = check.kind == Kind::enclosure || check.kind == Kind::enclosure_one_direction ||
                           check.kind == Kind::extension;
        if (needs_other && check.other.empty())
            throw std::runtime_error("the check of " + check.key + " names no enclosing or extending layer");
        if (check.kind == Kind::extension && check.across.empty())
            throw std::runtime_error("the check of " + check.key + " names no crossing layer");
        table.rule(check.key);
    }

    Report report;
    report.unit = table.unit();
    for (const Check& check : checks) {
        const rules::Rule& rule = table.rule(check.key);
        Coord limit = rule.value;
        const Resolved& layer = layout[check.layer];

        std::vector<Finding> findings;
        switch (check.kind) {
        case Kind::width: findings = width(layer.shapes, limit); break;
        case Kind::space:
            if (check.other.empty() || check.other == check.layer)
                findings = space(layer.shapes, limit);
            else
                findings = space(layer.shapes, layout[check.other].shapes, limit, check.touching_ok);
            break;
        case Kind::enclosure: {
            const Resolved& outer = layout[check.other];
            findings = enclosure(layer.shapes, outer.shapes, outer.region, limit);
            break;
        }
        case Kind::enclosure_one_direction: {
            const Resolved& outer = layout[check.other];
            findings = enclosure_one_direction(layer.shapes, outer.shapes, outer.region, limit);
            break;
        }
        case Kind::extension:
            findings = extension(layer.shapes, layout[check.other].shapes, layout[check.across].region, limit);
            break;
        case Kind::size: findings = exact_size(layer.shapes, limit); break;
        case Kind::area: findings = min_area(layer.shapes, limit); break;
        }

        for (const Finding& finding : findings) {
            Violation violation;
            violation.rule = rule.kit_rule;
            violation.key = check.key;
            violation.layers = check.other.empty() ? check.layer : check.layer + "," + check.other;
            violation.measured =
                finding.squared ? std::sqrt(static_cast<double>(finding.value)) : static_cast<double>(finding.value);
            violation.limit = limit;
            violation.area = check.kind == Kind::area;
            violation.box = finding.box;
            report.violations.push_back(violation);
        }
    }
    return report;
}

std::string format(const Violation& violation, const std::string& unit)
{
    // nm tables are printed in um
    bool nm = unit == "nm";
    double scale = nm ? (violation.area ? 1e6 : 1e3) : 1;
    int decimals = nm ? (violation.area ? 6 : 4) : 3;
    std::string shown = nm ? "um" : unit;
    if (violation.area) shown += "2";

    auto coordinate = [&](geom::Coord value) { return number(nm ? value / 1e3 : static_cast<double>(value), 3); };
    std::ostringstream line;
    line << violation.rule << ' ' << violation.layers << " measured " << number(violation.measured / scale, decimals)
         << " rule " << number(violation.limit / scale, decimals) << ' ' << shown << " box "
         << coordinate(violation.box.x0) << ' ' << coordinate(violation.box.y0) << ' '
         << coordinate(violation.box.x1) << ' ' << coordinate(violation.box.y1);
    return line.str();
}

std::string format(const Report& report)
{
    std::string text;
    for (const Violation& violation : report.violations) text += format(violation, report.unit) + "\n";
    text += std::to_string(report.violations.size()) + " errors\n";
    return text;
}

int check_main(const std::vector<std::string>& args)
{
    const views::CommandLine options(check_usage, args);
    rules::Table table = rules::Table::load(options.get("--rules"));
    geom::Cell cell = options.has("--gds") ? geom::read_gds(options.get("--gds")) : geom::read_mag(options.get("--mag"));
    Report report = run(cell, table);

    std::string text = format(report);
    if (options.has("--report")) views::write_output(options.get("--report"), text);
    std::cout << text;
    return report.violations.empty() ? 0 : 1;
}

}  // namespace whorl::check
