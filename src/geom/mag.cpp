#include "geom/mag.h"

#include <algorithm>
#include <cctype>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <boost/polygon/polygon.hpp>

#include "views/output.h"

namespace whorl::geom {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using Region = gtl::polygon_90_set_data<int>;
using Rectangle = gtl::rectangle_data<int>;

// magscale 1 2 makes one Magic unit 5 nm
constexpr int nm_per_unit = 5;

// Magic builds pwell from the diffusion outside nwell, grown by 0.13 um with
// gaps below 0.84 um closed. The same pwell is drawn here so that the .mag
// extracts as the GDS does.
constexpr int pwell_grow = 130;
constexpr int pwell_close = 420;

int to_int(Coord value, const std::string& cell)
{
    if (value < std::numeric_limits<int>::min() / 2 || value > std::numeric_limits<int>::max() / 2)
        throw std::runtime_error(cell + ": coordinate out of range for the .mag writer");
    return static_cast<int>(value);
}

bool is_empty(const Region& region) { return gtl::empty(region); }

std::vector<Rectangle> rectangles(const Region& region)
{
    std::vector<Rectangle> result;
    gtl::get_rectangles(result, region);
    std::sort(result.begin(), result.end(), [](const Rectangle& a, const Rectangle& b) {
        auto key = [](const Rectangle& r) {
            return std::make_tuple(gtl::yl(r), gtl::xl(r), gtl::yh(r), gtl::xh(r));
        };
        return key(a) < key(b);
    });
    return result;
}

std::string where(const Region& region)
{
    auto parts = rectangles(region);
    if (parts.empty()) return "";
    const Rectangle& r = parts.front();
    std::ostringstream text;
    text << " at (" << gtl::xl(r) << ", " << gtl::yl(r) << ")-(" << gtl::xh(r) << ", " << gtl::yh(r) << ") nm";
    return text.str();
}

class Layers {
public:
    explicit Layers(const Cell& cell) : cell_(cell)
    {
        for (const auto& box : cell.boxes) {
            const Rect& r = box.rect;
            regions_[box.layer].insert(Rectangle(to_int(r.x0, cell.name), to_int(r.y0, cell.name),
                                                 to_int(r.x1, cell.name), to_int(r.y1, cell.name)));
        }
        for (const auto& polygon : cell.polygons) {
            std::vector<gtl::point_data<int>> points;
            for (const auto& p : polygon.points)
                points.emplace_back(to_int(p.x, cell.name), to_int(p.y, cell.name));
            gtl::polygon_90_data<int> shape;
            shape.set(points.begin(), points.end());
            regions_[polygon.layer].insert(shape);
        }
    }

    Region operator[](Layer layer) const
    {
        auto found = regions_.find(layer);
        return found == regions_.end() ? Region() : found->second;
    }

    void require_empty(const Region& region, const std::string& what) const
    {
        if (!is_empty(region)) throw std::runtime_error(cell_.name + ": " + what + where(region));
    }

private:
    const Cell& cell_;
    std::map<Layer, Region> regions_;
};

struct MagicLabel {
    std::string type;
    Rect rect;
    std::string text;
    int port = 0;
};

struct Translation {
    std::vector<std::pair<std::string, Region>> paint;
    std::vector<std::pair<std::string, Region>> hints;
    std::vector<MagicLabel> labels;
    bool has_bbox = false;
    Rect bbox;
};

void translate_paint(const Cell& cell, const Layers& layers, Translation& out)
{
    Region nwell = layers[Layer::nwell];
    Region diff = layers[Layer::diff];
    Region tap = layers[Layer::tap];
    Region poly = layers[Layer::poly];
    Region licon = layers[Layer::licon1];
    Region li1 = layers[Layer::li1];
    Region mcon = layers[Layer::mcon];
    Region met1 = layers[Layer::met1];
    Region nsdm = layers[Layer::nsdm];
    Region psdm = layers[Layer::psdm];
    Region std_cell = layers[Layer::areaid_sc];

    for (Layer layer : {Layer::pwell, Layer::nwell_label, Layer::pwell_label, Layer::li1_label, Layer::met1_label})
        layers.require_empty(layers[layer], std::string("shape on ") + info(layer).name +
                                                ", which Magic does not write back");

    // implants decide the diffusion type
    Region n_implant = nsdm - psdm;
    Region p_implant = psdm - nsdm;
    Region ndiff_all = diff & n_implant;
    Region pdiff_all = diff & p_implant;
    Region ntap = tap & n_implant;
    Region ptap = tap & p_implant;
    layers.require_empty(diff - ndiff_all - pdiff_all, "diffusion not under exactly one of nsdm and psdm");
    layers.require_empty(tap - ntap - ptap, "tap not under exactly one of nsdm and psdm");
    layers.require_empty(diff & tap, "diff and tap overlap");
    layers.require_empty(poly & tap, "poly over tap");

    // contacts
    layers.require_empty(licon - li1, "licon1 not covered by li1");
    layers.require_empty(mcon - li1, "mcon not covered by li1");
    layers.require_empty(mcon - met1, "mcon not covered by met1");
    Region ndiff_contact = (licon & ndiff_all) - poly;
    Region pdiff_contact = (licon & pdiff_all) - poly;
    Region ntap_contact = licon & ntap;
    Region ptap_contact = licon & ptap;
    Region poly_contact = (licon & poly) - diff;
    layers.require_empty(licon - ndiff_contact - pdiff_contact - ntap_contact - ptap_contact - poly_contact,
                         "licon1 neither on diffusion, tap nor poly alone");

    // transistors
    Region ngate = ndiff_all & poly;
    Region pgate = pdiff_all & poly;

    Region grown = (diff | tap) - nwell;
    gtl::bloat(grown, pwell_grow);
    grown |= layers[Layer::pwell_pin];
    gtl::bloat(grown, pwell_close);
    gtl::shrink(grown, pwell_close);
    Region pwell = grown - nwell;

    out.paint = {
        {"nwell", nwell},
        {"pwell", pwell},
        {"nmos", ngate - std_cell},
        {"scnmos", ngate & std_cell},
        {"pmos", pgate - std_cell},
        {"scpmos", pgate & std_cell},
        {"ndiff", ndiff_all - poly - licon},
        {"pdiff", pdiff_all - poly - licon},
        {"ndiffc", ndiff_contact},
        {"pdiffc", pdiff_contact},
        {"psubdiff", ptap - licon},
        {"nsubdiff", ntap - licon},
        {"psubdiffcont", ptap_contact},
        {"nsubdiffcont", ntap_contact},
        {"poly", poly - diff - licon},
        {"polycont", poly_contact},
        {"locali", li1 - licon - mcon},
        {"viali", mcon},
        {"metal1", met1 - mcon},
    };

    // bands that Magic derives from devices are written back as drawn
    out.hints = {
        {"NPC", layers[Layer::npc]},
        {"NSDM", nsdm},
        {"PSDM", psdm},
        {"STDCELL", std_cell},
    };

    Region outline = layers[Layer::pr_boundary];
    if (!is_empty(outline)) {
        Rectangle extent;
        gtl::extents(extent, outline);
        if (gtl::area(outline) != gtl::area(extent))
            throw std::runtime_error(cell.name + ": prBoundary is not one rectangle");
        out.has_bbox = true;
        out.bbox = {gtl::xl(extent), gtl::yl(extent), gtl::xh(extent), gtl::yh(extent)};
    }
}

void translate_labels(const Cell& cell, Translation& out)
{
    struct Pairing {
        Layer text;
        Layer pin;
        const char* type;
    };
    static const Pairing pairings[] = {
        {Layer::li1_label, Layer::li1_pin, "locali"},
        {Layer::met1_label, Layer::met1_pin, "metal1"},
        {Layer::nwell_label, Layer::nwell_pin, "nwell"},
        {Layer::pwell_label, Layer::pwell_pin, "pwell"},
    };

    for (const auto& polygon : cell.polygons)
        for (const auto& pairing : pairings)
            if (polygon.layer == pairing.pin)
                throw std::runtime_error(cell.name + ": pin polygon on " + info(pairing.pin).name +
                                         ", pins must be rectangles");

    std::map<std::string, int> ports;
    std::vector<bool> claimed(cell.boxes.size(), false);

    for (const auto& label : cell.labels) {
        const Pairing* pairing = nullptr;
        for (const auto& candidate : pairings)
            if (candidate.text == label.layer) pairing = &candidate;
        if (!pairing)
            throw std::runtime_error(cell.name + ": label " + label.text + " on " + info(label.layer).name +
                                     ", which has no Magic text layer");
        if (label.text.empty() ||
            std::any_of(label.text.begin(), label.text.end(), [](unsigned char c) { return std::isspace(c); }))
            throw std::runtime_error(cell.name + ": label text '" + label.text + "' is empty or holds a space");
        if (!on_grid(label.at.x) || !on_grid(label.at.y))
            throw std::runtime_error(cell.name + ": label " + label.text + " off the 5 nm grid");

        // a label on a pin shape is a port with the pin as its area, any other label names a net only
        MagicLabel magic{pairing->type, {label.at.x, label.at.y, label.at.x, label.at.y}, label.text, 0};
        for (std::size_t i = 0; i < cell.boxes.size(); ++i) {
            const Box& box = cell.boxes[i];
            if (box.layer == pairing->pin && box.rect.contains(label.at)) {
                magic.rect = box.rect;
                claimed[i] = true;
                auto found = ports.find(label.text);
                if (found == ports.end())
                    found = ports.emplace(label.text, static_cast<int>(ports.size()) + 1).first;
                magic.port = found->second;
                break;
            }
        }
        out.labels.push_back(magic);
    }

    for (std::size_t i = 0; i < cell.boxes.size(); ++i) {
        const Box& box = cell.boxes[i];
        for (const auto& pairing : pairings)
            if (box.layer == pairing.pin && !claimed[i])
                throw std::runtime_error(cell.name + ": pin shape on " + info(box.layer).name + " at (" +
                                         std::to_string(box.rect.x0) + ", " + std::to_string(box.rect.y0) +
                                         ") nm holds no label");
    }
}

void write_rect(std::ostream& out, Coord x0, Coord y0, Coord x1, Coord y1)
{
    out << x0 / nm_per_unit << ' ' << y0 / nm_per_unit << ' ' << x1 / nm_per_unit << ' ' << y1 / nm_per_unit;
}

}  // namespace

void write_mag(const Cell& cell, const std::string& path)
{
    if (cell.name.empty()) throw std::runtime_error(path + ": cell has no name");
    check_grid(cell);

    Layers layers(cell);
    Translation translation;
    translate_paint(cell, layers, translation);
    translate_labels(cell, translation);

    std::ostringstream text;
    text << "magic\n"
         << "tech sky130A\n"
         << "magscale 1 2\n";

    for (const auto& [type, region] : translation.paint) {
        auto parts = rectangles(region);
        if (parts.empty()) continue;
        text << "<< " << type << " >>\n";
        for (const auto& r : parts) {
            text << "rect ";
            write_rect(text, gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r));
            text << '\n';
        }
    }

    if (!translation.labels.empty()) {
        text << "<< labels >>\n";
        for (const auto& label : translation.labels) {
            text << "rlabel " << label.type << " s ";
            write_rect(text, label.rect.x0, label.rect.y0, label.rect.x1, label.rect.y1);
            text << " 0 " << label.text << '\n';
            if (label.port) text << "port " << label.port << " nsew\n";
        }
    }

    text << "<< properties >>\n";
    if (translation.has_bbox) {
        text << "string FIXED_BBOX ";
        write_rect(text, translation.bbox.x0, translation.bbox.y0, translation.bbox.x1, translation.bbox.y1);
        text << '\n';
    }
    for (const auto& [name, region] : translation.hints) {
        auto parts = rectangles(region);
        if (parts.empty()) continue;
        text << "string MASKHINTS_" << name;
        for (const auto& r : parts) {
            text << ' ';
            write_rect(text, gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r));
        }
        text << '\n';
    }
    text << "<< end >>\n";

    views::write_output(path, text.str());
}

}  // namespace whorl::geom
