#include "stick/compact.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>

#include "geom/gds.h"
#include "geom/mag.h"
#include "views/output.h"

namespace whorl::stick {

namespace {

using geom::Coord;
using geom::Layer;

enum class Kind { ndiff, pdiff, poly, licon_diff, licon_poly, li1 };

// which row's x an edge follows; the middle band follows the n row
enum class Row { n, p, both };

// a shape whose left and right edges follow columns of the virtual grid
struct Shape {
    Kind kind;
    std::string net;
    int group = -1;        // poly of one net drawn as one polygon
    int left_column = 0;
    Row left_row = Row::n;
    Coord left_offset = 0;
    int right_column = 0;
    Row right_row = Row::n;
    Coord right_offset = 0;
    Coord y0 = 0;
    Coord y1 = 0;
    int segment = -1;      // diffusion piece, or the pieces that a gate crosses
    int segment2 = -1;
    std::string what;
};

struct Constraint {
    int from;
    int to;
    Coord distance;        // x[to] - x[from] >= distance
    const Shape* left;
    const Shape* right;
};

Layer layer_of(Kind kind)
{
    switch (kind) {
    case Kind::ndiff:
    case Kind::pdiff: return Layer::diff;
    case Kind::poly: return Layer::poly;
    case Kind::licon_diff:
    case Kind::licon_poly: return Layer::licon1;
    case Kind::li1: return Layer::li1;
    }
    return Layer::li1;
}

bool is_diff(Kind kind) { return kind == Kind::ndiff || kind == Kind::pdiff; }

// least x distance that keeps two shapes a rule apart, given their y gap
Coord x_distance(Coord rule, Coord dy)
{
    if (dy >= rule) return -1;
    if (dy <= 0) return rule;
    double dx = std::sqrt(double(rule) * rule - double(dy) * dy);
    return geom::snap_up(static_cast<Coord>(std::ceil(dx - 1e-9)));
}

// Euclidean distance between two rectangles, 0 where they touch or overlap
double rect_distance(const geom::Rect& a, const geom::Rect& b)
{
    const double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    const double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

class Compactor {
public:
    Compactor(const StickCell& stick, const rules::Table& rules) : stick_(stick), rules_(rules)
    {
        columns_ = static_cast<int>(stick.p.size());
        track_x0_ = rules.nm("track_x0");
        track_x_pitch_ = rules.nm("track_x_pitch");
        track_y0_ = rules.nm("track_y0");
        track_y_pitch_ = rules.nm("track_y_pitch");
    }

    geom::Cell run(CompactReport& report);

private:
    // y extent of one diffusion piece
    struct Segment {
        Coord y0, y1;
    };
    struct PinStub {
        const Pin* pin;
        Coord offset = 0;   // track x minus the column's x
        bool rightward = false;
        int shape = -1;
    };

    const StickCell& stick_;
    const rules::Table& rules_;
    int columns_ = 0;
    Coord track_x0_ = 0, track_x_pitch_ = 0, track_y0_ = 0, track_y_pitch_ = 0;

    std::vector<Shape> shapes_;
    std::vector<Segment> segments_;
    std::vector<PinStub> stubs_;
    std::map<int, Coord> gate_top_, gate_bottom_;
    std::map<int, int> gate_group_, gate_segment_n_, gate_segment_p_;
    std::map<int, int> group_alias_;
    std::map<int, bool> jog_rightward_;   // shared gate: p part right of the n part
    std::vector<int> parent_;             // row variables joined into one
    std::vector<Coord> x_;
    int next_group_ = 0;

    Coord r(const char* key) const { return rules_.nm(key); }
    Coord track_y(int track) const { return track_y0_ + track * track_y_pitch_; }
    Coord half_track_y(int half) const { return track_y0_ + half * track_y_pitch_ / 2; }
    Row row_at(Coord y) const { return y > r("npc_y1") ? Row::p : Row::n; }
    Row track_row(int track) const { return row_at(track_y(track)); }

    [[noreturn]] void fail(const std::string& message, int line = 0) const
    {
        if (line > 0) throw std::runtime_error(stick_.path + ":" + std::to_string(line) + ": " + message);
        throw std::runtime_error(stick_.path + ": " + message);
    }

    int root(int group) const
    {
        auto it = group_alias_.find(group);
        while (it != group_alias_.end()) {
            group = it->second;
            it = group_alias_.find(group);
        }
        return group;
    }

    int find(int variable) const
    {
        while (parent_[variable] != variable) variable = parent_[variable];
        return variable;
    }
    void join(int column)
    {
        int a = find(2 * column);
        int b = find(2 * column + 1);
        if (a != b) parent_[b] = a;
    }
    int variable(int column, Row row) const { return find(2 * column + (row == Row::p ? 1 : 0)); }
    Coord left_x(const Shape& shape) const { return x_[variable(shape.left_column, shape.left_row)] + shape.left_offset; }
    Coord right_x(const Shape& shape) const
    {
        return x_[variable(shape.right_column, shape.right_row)] + shape.right_offset;
    }
    geom::Rect rect(const Shape& shape) const { return {left_x(shape), shape.y0, right_x(shape), shape.y1}; }

    bool is_shared_gate(int column) const
    {
        return stick_.p[column].kind == ItemKind::gate && stick_.n[column].kind == ItemKind::gate;
    }

    Shape& add(Shape shape, int column, Row row)
    {
        shape.left_column = shape.right_column = column;
        shape.left_row = shape.right_row = row;
        shapes_.push_back(shape);
        return shapes_.back();
    }

    void build_shapes();
    void add_strip(bool p_strip);
    Coord margin(Kind kind) const;
    Coord rule_between(const Shape& a, const Shape& b) const;
    std::vector<Constraint> constraints(std::vector<Coord>& lower) const;
    Coord solve();
    Coord place();
    void check_result(Coord width) const;
};

Coord Compactor::margin(Kind kind) const
{
    switch (kind) {
    case Kind::ndiff:
    case Kind::pdiff: return r("margin_diff");
    case Kind::poly: return r("margin_poly");
    case Kind::li1: return r("margin_li");
    default: return 0;
    }
}

void Compactor::add_strip(bool p_strip)
{
    const auto& items = p_strip ? stick_.p : stick_.n;
    const int row_line = p_strip ? stick_.p_line : stick_.n_line;
    const Row row = p_strip ? Row::p : Row::n;
    const std::string row_name = p_strip ? "p" : "n";
    const Coord half_licon = r("licon_size") / 2;
    const Coord half_gate = r("gate_length") / 2;
    const Coord half_li = r("li_width") / 2;
    const Coord rail_li_half = r("rail_li_width") / 2;
    const Coord height = r("cell_height");

    // pieces of diffusion between cuts
    std::vector<std::vector<int>> pieces(1);
    for (int c = 0; c < columns_; ++c) {
        const Item& item = items[c];
        if (item.kind == ItemKind::absent) continue;
        if (item.kind == ItemKind::cut) {
            pieces.emplace_back();
            continue;
        }
        pieces.back().push_back(c);
    }

    auto contact_at = [&](int column) -> const Contact* {
        for (const auto& contact : stick_.contacts)
            if (contact.column == column && (contact.strip == Strip::p) == p_strip) return &contact;
        return nullptr;
    };

    for (const auto& piece : pieces) {
        if (piece.empty()) continue;
        Coord width = 0;
        for (int c : piece)
            if (items[c].kind == ItemKind::gate) {
                if (width != 0 && items[c].width != width)
                    fail("the gates of one diffusion piece of the " + row_name + " row must share one W (column " +
                             std::to_string(c) + ")",
                         row_line);
                width = items[c].width;
            }
        const Coord least = p_strip ? r("pfet_width_min") : r("nfet_width_min");
        if (width < least)
            fail(row_name + " gate W " + std::to_string(width) + " is below the least " + std::to_string(least) + " nm",
                 row_line);
        if (!geom::on_grid(width)) fail(row_name + " gate W " + std::to_string(width) + " is off the 5 nm grid", row_line);

        // a bar that passes over or under the piece keeps the gates' ends a poly space away
        Coord bottom = r("nstrip_y0");
        Coord top = r("pstrip_y1");
        for (const auto& bar : stick_.bars) {
            if (bar.to < piece.front() || bar.from > piece.back()) continue;
            const Coord y = track_y(bar.track);
            const Coord clearance = r("poly_width") / 2 + r("poly_space") + r("poly_gate_overhang");
            if (!p_strip && y < r("nstrip_y0")) bottom = std::max(bottom, y + clearance);
            if (p_strip && y > r("pstrip_y1")) top = std::min(top, y - clearance);
        }

        Segment segment;
        segment.y0 = p_strip ? top - width : bottom;
        segment.y1 = p_strip ? top : bottom + width;
        if (!p_strip && segment.y1 > r("nwell_y0") - r("nwell_ndiff_space"))
            fail("n gate W " + std::to_string(width) + " brings the diffusion within the nwell spacing", row_line);
        if (p_strip && segment.y0 < r("nwell_y0") + r("nwell_pdiff_enclosure"))
            fail("p gate W " + std::to_string(width) + " takes the diffusion out of the nwell enclosure", row_line);
        const int index = static_cast<int>(segments_.size());
        segments_.push_back(segment);

        // diffusion, with its ends set by a contact or by the gate overhang
        Shape diff;
        diff.kind = p_strip ? Kind::pdiff : Kind::ndiff;
        diff.segment = index;
        diff.y0 = segment.y0;
        diff.y1 = segment.y1;
        diff.left_row = diff.right_row = row;
        diff.what = row_name + " diffusion from column " + std::to_string(piece.front());
        const Coord contact_end = half_licon + r("licon_diff_enclosure");
        const Coord gate_end = half_gate + r("diff_gate_overhang");
        if (contact_at(piece.front())) {
            diff.left_column = piece.front();
            diff.left_offset = -contact_end;
        } else {
            diff.left_column = piece[1];
            diff.left_offset = -gate_end;
        }
        if (contact_at(piece.back())) {
            diff.right_column = piece.back();
            diff.right_offset = contact_end;
        } else {
            diff.right_column = piece[piece.size() - 2];
            diff.right_offset = gate_end;
        }
        shapes_.push_back(diff);

        for (int c : piece) {
            const Item& item = items[c];
            if (item.kind == ItemKind::gate) {
                (p_strip ? gate_segment_p_ : gate_segment_n_)[c] = index;
                Coord gate_top = segment.y1 + r("poly_gate_overhang");
                Coord gate_bottom = segment.y0 - r("poly_gate_overhang");
                if (gate_top_.count(c)) {
                    gate_top = std::max(gate_top, gate_top_[c]);
                    gate_bottom = std::min(gate_bottom, gate_bottom_[c]);
                }
                gate_top_[c] = gate_top;
                gate_bottom_[c] = gate_bottom;
                continue;
            }
            const Contact* contact = contact_at(c);
            if (!contact) continue;

            // licon stack, centred in the node's height
            const bool rail = item.net == (p_strip ? "VPWR" : "VGND");
            if (stick_.is_supply(item.net) && !rail)
                fail("column " + std::to_string(c) + ": " + item.net + " diffusion in the " + row_name + " row",
                     row_line);
            Coord low = segment.y0 + r("licon_diff_enclosure_dir");
            Coord high = segment.y1 - r("licon_diff_enclosure_dir");
            const Coord li_reach = r("li_licon_enclosure_dir");
            if (!rail) {
                // keep the contact's li1 a spacing away from the li1 rails
                low = std::max(low, rail_li_half + r("li_space") + li_reach);
                high = std::min(high, height - rail_li_half - r("li_space") - li_reach);
            }
            const Coord pitch = r("licon_size") + r("licon_space");
            Coord count = (high - low + r("licon_space")) / pitch;
            if (contact->reach != Reach::full && count >= 1) {
                count = 1;
                if (contact->reach == Reach::low) high = low + r("licon_size");
                else low = high - r("licon_size");
            }
            if (count < 1) fail("column " + std::to_string(c) + ": no room for a contact in the " + row_name + " row",
                                contact->line);
            const Coord stack = count * r("licon_size") + (count - 1) * r("licon_space");
            const Coord start = geom::snap_down(low + (high - low - stack) / 2);
            const int group = next_group_++;
            for (Coord k = 0; k < count; ++k) {
                Shape licon;
                licon.kind = Kind::licon_diff;
                licon.net = item.net;
                licon.group = group;
                licon.left_offset = -half_licon;
                licon.right_offset = half_licon;
                licon.y0 = start + k * pitch;
                licon.y1 = licon.y0 + r("licon_size");
                licon.what = "contact of " + item.net + " at column " + std::to_string(c);
                add(licon, c, row);
            }
            // a single licon at one end of the node takes its li1 enclosure sideways, so
            // that its li1 stays as low (or high) as the licon and a strap can pass it
            Shape li;
            li.kind = Kind::li1;
            li.net = item.net;
            const bool flat = contact->reach != Reach::full;
            li.left_offset = flat ? -half_licon - li_reach : -half_li;
            li.right_offset = flat ? half_licon + li_reach : half_li;
            li.y0 = flat ? start : start - li_reach;
            li.y1 = flat ? start + stack : start + stack + li_reach;
            if (rail && p_strip) li.y1 = height;
            if (rail && !p_strip) li.y0 = 0;
            li.what = "li1 of " + item.net + " at column " + std::to_string(c);
            add(li, c, row);
        }
    }
}

void Compactor::build_shapes()
{
    shapes_.clear();
    segments_.clear();
    gate_top_.clear();
    gate_bottom_.clear();
    gate_group_.clear();
    gate_segment_n_.clear();
    gate_segment_p_.clear();
    group_alias_.clear();
    next_group_ = 0;
    parent_.resize(2 * columns_);
    std::iota(parent_.begin(), parent_.end(), 0);

    add_strip(false);
    add_strip(true);

    const Coord half_licon = r("licon_size") / 2;
    const Coord half_li = r("li_width") / 2;
    const Coord half_poly = r("poly_width") / 2;
    const Coord licon_y0 = r("npc_y0") + r("npc_licon_enclosure");
    const Coord licon_y1 = licon_y0 + r("licon_size");
    const Coord pad_half = half_licon + r("licon_poly_enclosure");
    const Coord pad_y0 = licon_y0 - r("licon_poly_enclosure_dir");
    const Coord pad_y1 = licon_y1 + r("licon_poly_enclosure_dir");

    for (const auto& entry : gate_top_) gate_group_[entry.first] = next_group_++;

    // a split gate has one column for both rows, and so has a gate with a poly contact or a bar
    // in or under the band, because a jog beside a contact's pad would leave a notch under it
    for (const auto& entry : gate_top_)
        if (!is_shared_gate(entry.first)) join(entry.first);
    for (const auto& contact : stick_.poly_contacts) join(contact.column);
    for (const auto& bar : stick_.bars)
        if (track_row(bar.track) == Row::n) {
            join(bar.from);
            join(bar.to);
        }

    // poly contacts in the npc band
    for (const auto& contact : stick_.poly_contacts) {
        const int c = contact.column;
        gate_top_[c] = std::max(gate_top_[c], pad_y1);
        gate_bottom_[c] = std::min(gate_bottom_[c], pad_y0);
        Shape pad;
        pad.kind = Kind::poly;
        pad.net = contact.net;
        pad.group = gate_group_[c];
        pad.left_offset = -pad_half;
        pad.right_offset = pad_half;
        pad.y0 = pad_y0;
        pad.y1 = pad_y1;
        pad.what = "poly contact of " + contact.net + " at column " + std::to_string(c);
        add(pad, c, Row::n);

        Shape licon = pad;
        licon.kind = Kind::licon_poly;
        licon.group = next_group_++;
        licon.left_offset = -half_licon;
        licon.right_offset = half_licon;
        licon.y0 = licon_y0;
        licon.y1 = licon_y1;
        add(licon, c, Row::n);

        // li1 encloses the licon above and below, or with flat to either side
        Shape li = pad;
        li.kind = Kind::li1;
        li.group = -1;
        const Coord li_reach = r("li_licon_enclosure_dir");
        li.left_offset = contact.flat ? -half_licon - li_reach : -half_li;
        li.right_offset = contact.flat ? half_licon + li_reach : half_li;
        li.y0 = std::min(contact.flat ? licon_y0 : pad_y0, track_y(contact.track) - half_li);
        li.y1 = std::max(contact.flat ? licon_y1 : pad_y1, track_y(contact.track) + half_li);
        li.what = "li1 of the poly contact of " + contact.net + " at column " + std::to_string(c);
        add(li, c, Row::n);
    }

    // bars join gate columns of one net on a track
    for (const auto& bar : stick_.bars) {
        const Coord y = track_y(bar.track);
        for (int column : {bar.from, bar.to}) {
            gate_top_[column] = std::max(gate_top_[column], y + half_poly);
            gate_bottom_[column] = std::min(gate_bottom_[column], y - half_poly);
        }
        const int joined = root(gate_group_[bar.to]);
        if (joined != root(gate_group_[bar.from])) group_alias_[joined] = root(gate_group_[bar.from]);
        Shape poly;
        poly.kind = Kind::poly;
        poly.net = bar.net;
        poly.group = gate_group_[bar.from];
        poly.left_column = bar.from;
        poly.right_column = bar.to;
        poly.left_row = poly.right_row = track_row(bar.track);
        poly.left_offset = -half_poly;
        poly.right_offset = half_poly;
        poly.y0 = y - half_poly;
        poly.y1 = y + half_poly;
        poly.what = "poly bar of " + bar.net + " (line " + std::to_string(bar.line) + ")";
        shapes_.push_back(poly);
    }

    // gate poly: a shared gate is an n part and a p part joined by a jog under the p row
    for (const auto& [column, top] : gate_top_) {
        const Item& item = stick_.p[column].kind == ItemKind::gate ? stick_.p[column] : stick_.n[column];
        const bool reached =
            std::any_of(stick_.poly_contacts.begin(), stick_.poly_contacts.end(),
                        [&](const PolyContact& contact) { return contact.column == column; }) ||
            std::any_of(stick_.bars.begin(), stick_.bars.end(),
                        [&](const Bar& bar) { return bar.from == column || bar.to == column; });
        if (!reached && !is_shared_gate(column))
            fail("the split gate at column " + std::to_string(column) + " has no poly contact and no bar",
                 stick_.p[column].kind == ItemKind::gate ? stick_.p_line : stick_.n_line);
        Shape poly;
        poly.kind = Kind::poly;
        poly.net = item.net;
        poly.group = gate_group_[column];
        poly.left_offset = -half_poly;
        poly.right_offset = half_poly;
        poly.segment = gate_segment_n_.count(column) ? gate_segment_n_[column] : -1;
        poly.segment2 = gate_segment_p_.count(column) ? gate_segment_p_[column] : -1;
        poly.what = "gate of " + item.net + " at column " + std::to_string(column);
        if (!is_shared_gate(column)) {
            poly.y0 = gate_bottom_[column];
            poly.y1 = top;
            add(poly, column, Row::n);
            continue;
        }
        const Coord jog_y1 = segments_[gate_segment_p_[column]].y0 - r("poly_diff_space");
        const Coord jog_y0 = jog_y1 - r("poly_width");
        Shape lower = poly;
        lower.y0 = gate_bottom_[column];
        lower.y1 = jog_y1;
        lower.segment2 = -1;
        add(lower, column, Row::n);
        Shape upper = poly;
        upper.y0 = jog_y0;
        upper.y1 = top;
        upper.segment = -1;
        add(upper, column, Row::p);
        Shape jog = poly;
        jog.segment = jog.segment2 = -1;
        jog.y0 = jog_y0;
        jog.y1 = jog_y1;
        jog.what = "poly jog of the gate at column " + std::to_string(column);
        Shape& placed = add(jog, column, Row::n);
        if (jog_rightward_.count(column) && !jog_rightward_[column]) placed.left_row = Row::p;
        else placed.right_row = Row::p;
    }
    for (auto& shape : shapes_)
        if (shape.group >= 0) shape.group = root(shape.group);

    // every gate reaches a poly contact, on its own column or through bars
    for (const auto& [column, group] : gate_group_) {
        bool contacted = false;
        for (const auto& contact : stick_.poly_contacts)
            if (root(gate_group_[contact.column]) == root(group)) contacted = true;
        if (!contacted)
            fail("the gate at column " + std::to_string(column) + " reaches no poly contact",
                 stick_.p[column].kind == ItemKind::gate ? stick_.p_line : stick_.n_line);
    }

    // li1 straps on tracks; a vertical strap between the rows holds its column's rows together
    for (const auto& strap : stick_.straps) {
        Shape li;
        li.kind = Kind::li1;
        li.net = strap.net;
        li.left_offset = -half_li;
        li.right_offset = half_li;
        li.what = "strap of " + strap.net + " (line " + std::to_string(strap.line) + ")";
        if (strap.horizontal) {
            li.left_column = strap.from;
            li.right_column = strap.to;
            li.left_row = li.right_row = row_at(half_track_y(strap.track));
            li.y0 = half_track_y(strap.track) - half_li;
            li.y1 = half_track_y(strap.track) + half_li;
            shapes_.push_back(li);
        } else {
            li.y0 = half_track_y(strap.from) - half_li;
            li.y1 = half_track_y(strap.to) + half_li;
            const Row low = row_at(half_track_y(strap.from));
            const Row high = row_at(half_track_y(strap.to));
            if (low != high) join(strap.track);
            add(li, strap.track, low);
        }
    }

    // pin stubs to a track crossing
    for (auto& stub : stubs_) {
        Shape li;
        li.kind = Kind::li1;
        li.net = stub.pin->net;
        li.left_offset = std::min<Coord>(0, stub.offset) - half_li;
        li.right_offset = std::max<Coord>(0, stub.offset) + half_li;
        li.y0 = track_y(stub.pin->track) - half_li;
        li.y1 = track_y(stub.pin->track) + half_li;
        li.what = "pin " + stub.pin->net;
        add(li, stub.pin->column, track_row(stub.pin->track));
        stub.shape = static_cast<int>(shapes_.size()) - 1;
    }
}

// spacing that a pair of shapes must keep, or -1 where no rule joins them
Coord Compactor::rule_between(const Shape& a, const Shape& b) const
{
    auto pair = [&](Kind first, Kind second) {
        return (a.kind == first && b.kind == second) || (a.kind == second && b.kind == first);
    };

    // one polygon by construction where the columns meet; apart, its pieces keep the spacing
    if (a.group >= 0 && a.group == b.group && a.left_column <= b.right_column && b.left_column <= a.right_column)
        return -1;
    if (pair(Kind::li1, Kind::li1)) return a.net == b.net ? -1 : r("li_space");
    if (pair(Kind::poly, Kind::poly)) return r("poly_space");
    if (pair(Kind::ndiff, Kind::ndiff) || pair(Kind::pdiff, Kind::pdiff)) return r("diff_space");
    if ((a.kind == Kind::licon_diff || a.kind == Kind::licon_poly) &&
        (b.kind == Kind::licon_diff || b.kind == Kind::licon_poly))
        return a.group >= 0 && a.group == b.group ? -1 : r("licon_space");
    if (pair(Kind::licon_diff, Kind::poly)) return r("licon_gate_space");
    if (pair(Kind::licon_poly, Kind::ndiff)) return r("polycon_diff_space");
    if (pair(Kind::licon_poly, Kind::pdiff)) return r("polycon_pdiff_space");
    if (a.kind == Kind::poly && is_diff(b.kind)) {
        const bool crosses = (a.segment == b.segment || a.segment2 == b.segment) && b.segment >= 0;
        return crosses ? -1 : r("poly_diff_space");
    }
    if (b.kind == Kind::poly && is_diff(a.kind)) return rule_between(b, a);
    return -1;
}

std::vector<Constraint> Compactor::constraints(std::vector<Coord>& lower) const
{
    std::vector<Constraint> result;
    lower.assign(2 * columns_, 0);
    for (const auto& shape : shapes_) {
        const int v = variable(shape.left_column, shape.left_row);
        lower[v] = std::max(lower[v], margin(shape.kind) - shape.left_offset);
    }

    for (size_t i = 0; i < shapes_.size(); ++i) {
        for (size_t j = i + 1; j < shapes_.size(); ++j) {
            const Shape& a = shapes_[i];
            const Shape& b = shapes_[j];
            const Coord rule = rule_between(a, b);
            if (rule < 0) continue;
            const Coord dy = std::max(b.y0 - a.y1, a.y0 - b.y1);
            const Coord dx = x_distance(rule, dy);
            if (dx < 0) continue;

            // order by columns; shapes that share a column are ordered by their offsets
            const Shape* left = nullptr;
            const Shape* right = nullptr;
            if (a.right_column < b.left_column) {
                left = &a;
                right = &b;
            } else if (b.right_column < a.left_column) {
                left = &b;
                right = &a;
            } else if (a.right_column == b.left_column && a.left_column <= b.left_column &&
                       (a.left_column < b.left_column || b.right_column > a.right_column ||
                        a.right_offset <= b.left_offset)) {
                left = &a;
                right = &b;
            } else if (b.right_column == a.left_column && b.left_column <= a.left_column &&
                       (b.left_column < a.left_column || a.right_column > b.right_column ||
                        b.right_offset <= a.left_offset)) {
                left = &b;
                right = &a;
            } else {
                fail(a.what + " and " + b.what + " collide (" + std::to_string(std::max<Coord>(dy, 0)) +
                     " nm apart in y, " + std::to_string(rule) + " nm rule)");
            }
            const int from = variable(left->right_column, left->right_row);
            const int to = variable(right->left_column, right->left_row);
            const Coord distance = dx + left->right_offset - right->left_offset;
            if (from == to && distance > 0)
                fail(left->what + " and " + right->what + " are " +
                     std::to_string(right->left_offset - left->right_offset) + " nm apart at column " +
                     std::to_string(left->right_column) + ", under the " + std::to_string(dx) + " nm they need");
            result.push_back({from, to, distance, left, right});
        }
    }

    // each row keeps its column order, and each jog its direction
    for (int c = 0; c + 1 < columns_; ++c)
        for (Row row : {Row::n, Row::p}) result.push_back({variable(c, row), variable(c + 1, row), 0, nullptr, nullptr});
    for (const auto& shape : shapes_)
        if (shape.left_row != shape.right_row && shape.left_column == shape.right_column)
            result.push_back({variable(shape.left_column, shape.left_row),
                              variable(shape.right_column, shape.right_row), 0, nullptr, nullptr});
    return result;
}

Coord Compactor::solve()
{
    std::vector<Coord> lower;
    const auto list = constraints(lower);
    x_ = lower;

    // longest paths by relaxation; a loop that still grows after every variable has had its
    // turn is a set of rules that no placement meets
    const int rounds = 2 * columns_ + 2;
    bool changed = true;
    const Constraint* last = nullptr;
    for (int round = 0; round < rounds && changed; ++round) {
        changed = false;
        for (const auto& constraint : list) {
            const Coord x = x_[constraint.from] + constraint.distance;
            if (x > x_[constraint.to]) {
                x_[constraint.to] = x;
                changed = true;
                last = &constraint;
            }
        }
    }
    if (changed) {
        std::string names = last && last->left ? ": " + last->left->what + " and " + last->right->what : "";
        fail("the rules between the columns admit no placement" + names);
    }

    Coord reached = 0;
    for (const auto& shape : shapes_) reached = std::max(reached, right_x(shape) + margin(shape.kind));
    return reached;
}

// solve with every jog to the right, then turn each jog that narrows the cell
Coord Compactor::place()
{
    jog_rightward_.clear();
    build_shapes();
    Coord best = solve();
    for (int column = 0; column < columns_; ++column) {
        if (!is_shared_gate(column)) continue;
        jog_rightward_[column] = false;
        build_shapes();
        Coord reached = best + 1;
        try {
            reached = solve();
        } catch (const std::runtime_error&) {
        }
        if (reached < best) {
            best = reached;
        } else {
            jog_rightward_[column] = true;
        }
    }
    build_shapes();
    return solve();
}

// what the constraints can't see: y against the rails and outline, and li1 of one net
void Compactor::check_result(Coord width) const
{
    const Coord height = r("cell_height");
    const Coord li_low = r("rail_li_width") / 2 + r("li_space");
    for (const auto& shape : shapes_) {
        const geom::Rect box = rect(shape);
        if (box.x0 < 0 || box.x1 > width) fail(shape.what + " lies outside the cell");
        if (shape.kind == Kind::poly && (box.y0 < r("margin_poly") || box.y1 > height - r("margin_poly")))
            fail(shape.what + " comes within the poly margin of the row's edge");
        if (shape.kind == Kind::li1 && shape.net != "VGND" && box.y0 < li_low)
            fail(shape.what + " comes within li1 spacing of the VGND rail");
        if (shape.kind == Kind::li1 && shape.net != "VPWR" && box.y1 > height - li_low)
            fail(shape.what + " comes within li1 spacing of the VPWR rail");
    }
    for (size_t i = 0; i < shapes_.size(); ++i)
        for (size_t j = i + 1; j < shapes_.size(); ++j) {
            const Shape& a = shapes_[i];
            const Shape& b = shapes_[j];
            if (a.kind != Kind::li1 || b.kind != Kind::li1 || a.net != b.net) continue;
            const geom::Rect first = rect(a);
            const geom::Rect second = rect(b);
            const double distance = rect_distance(first, second);
            if (distance <= 0 || distance >= r("li_space")) continue;

            // a gap that a third shape of the net fills is inside one polygon, not a notch
            const geom::Rect gap{std::min(std::max(first.x0, second.x0), std::min(first.x1, second.x1)),
                                 std::min(std::max(first.y0, second.y0), std::min(first.y1, second.y1)),
                                 std::max(std::max(first.x0, second.x0), std::min(first.x1, second.x1)),
                                 std::max(std::max(first.y0, second.y0), std::min(first.y1, second.y1))};
            const bool filled = std::any_of(shapes_.begin(), shapes_.end(), [&](const Shape& other) {
                if (other.kind != Kind::li1 || other.net != a.net) return false;
                const geom::Rect box = rect(other);
                return box.x0 <= gap.x0 && gap.x1 <= box.x1 && box.y0 <= gap.y0 && gap.y1 <= box.y1;
            });
            if (!filled)
                fail(a.what + " and " + b.what + " of one net are " + std::to_string(distance) +
                     " nm apart, under li1 spacing");
        }
}

geom::Cell Compactor::run(CompactReport& report)
{
    const Coord site = r("site_width");
    const Coord height = r("cell_height");

    stubs_.clear();
    const Coord least = place();
    report.reached = least;
    report.least_sites = static_cast<int>((least + site - 1) / site);

    // pins move to the nearest track; a pin that keeps moving takes the track at or right of it
    for (const auto& pin : stick_.pins) stubs_.push_back({&pin});
    Coord reached = least;
    bool settled = false;
    for (int round = 0; round < 12 && !settled; ++round) {
        reached = place();
        settled = true;
        for (auto& stub : stubs_) {
            const Coord x = x_[variable(stub.pin->column, track_row(stub.pin->track))];
            Coord k = stub.rightward ? (x - track_x0_ + track_x_pitch_ - 1) / track_x_pitch_
                                     : (x - track_x0_ + track_x_pitch_ / 2) / track_x_pitch_;
            k = std::max<Coord>(k, 0);
            const Coord offset = track_x0_ + k * track_x_pitch_ - x;
            if (offset != stub.offset) {
                if (round >= 3) stub.rightward = true;
                stub.offset = offset;
                settled = false;
            }
        }
    }
    if (!settled) fail("pin stubs did not settle on tracks within 12 rounds");

    const Coord width = ((reached + site - 1) / site) * site;
    report.reached_with_pins = reached;
    report.sites = static_cast<int>(width / site);

    geom::Cell cell;
    cell.name = stick_.name;
    cell.boundary = {0, 0, width, height};
    for (const auto& shape : shapes_) cell.add(layer_of(shape.kind), rect(shape), shape.net);

    // every pin sits on li1 of its own net
    for (const auto& stub : stubs_) {
        const Coord column_x = x_[variable(stub.pin->column, track_row(stub.pin->track))];
        const Coord tx = column_x + stub.offset;
        const Coord ty = track_y(stub.pin->track);
        bool covered = false;
        for (size_t i = 0; i < shapes_.size(); ++i)
            if (static_cast<int>(i) != stub.shape && shapes_[i].kind == Kind::li1 &&
                shapes_[i].net == stub.pin->net && rect(shapes_[i]).contains({column_x, ty}))
                covered = true;
        if (!covered)
            fail("pin " + stub.pin->net + " at column " + std::to_string(stub.pin->column) + " track " +
                     std::to_string(stub.pin->track) + " is on no li1 of its net",
                 stub.pin->line);
        const Coord half = r("li_width") / 2;
        cell.add(Layer::li1_pin, {tx - half, ty - half, tx + half, ty + half}, stub.pin->net);
        cell.labels.push_back({Layer::li1_label, {tx, ty}, stub.pin->net});
    }
    check_result(width);

    // template: wells, implants, npc, rails, markers
    cell.add(Layer::nwell, {-r("nwell_overhang"), r("nwell_y0"), width + r("nwell_overhang"), r("nwell_y1")}, "VPB");
    cell.add(Layer::nsdm, {0, r("nsdm_y0"), width, r("nsdm_y1")});
    cell.add(Layer::psdm, {0, r("psdm_y0"), width, r("psdm_y1")});
    cell.add(Layer::npc, {0, r("npc_y0"), width, r("npc_y1")});
    cell.add(Layer::areaid_sc, {0, 0, width, height});
    cell.add(Layer::pr_boundary, {0, 0, width, height});
    const Coord rail_half = r("rail_li_width") / 2;
    cell.add(Layer::li1, {0, -rail_half, width, rail_half}, "VGND");
    cell.add(Layer::li1, {0, height - rail_half, width, height + rail_half}, "VPWR");
    cell.add(Layer::met1, {0, r("vgnd_met1_y0"), width, r("vgnd_met1_y1")}, "VGND");
    cell.add(Layer::met1, {0, r("vpwr_met1_y0"), width, r("vpwr_met1_y1")}, "VPWR");
    const Coord mcon_half = r("mcon_size") / 2;
    for (Coord x = r("mcon_x0"); x + mcon_half <= width; x += r("mcon_pitch")) {
        cell.add(Layer::mcon, {x - mcon_half, -mcon_half, x + mcon_half, mcon_half}, "VGND");
        cell.add(Layer::mcon, {x - mcon_half, height - mcon_half, x + mcon_half, height + mcon_half}, "VPWR");
    }
    cell.add(Layer::met1_pin, {0, 0, width, r("vgnd_met1_y1")}, "VGND");
    cell.add(Layer::met1_pin, {0, r("vpwr_met1_y0"), width, height}, "VPWR");
    cell.add(Layer::nwell_pin, {0, r("vpwr_met1_y0"), width, height}, "VPB");
    cell.add(Layer::pwell_pin, {0, 0, width, r("vgnd_met1_y1")}, "VNB");
    const Coord middle = geom::snap_down(width / 2);
    cell.labels.push_back({Layer::met1_label, {middle, 0}, "VGND"});
    cell.labels.push_back({Layer::met1_label, {middle, height}, "VPWR"});
    cell.labels.push_back({Layer::nwell_label, {middle, geom::snap_down(height - r("vgnd_met1_y1") / 2)}, "VPB"});
    cell.labels.push_back({Layer::pwell_label, {middle, geom::snap_up(r("vgnd_met1_y1") / 2)}, "VNB"});

    geom::check_grid(cell);
    return cell;
}

}  // namespace

geom::Cell compact(const StickCell& stick, const rules::Table& rules, CompactReport& report)
{
    Compactor compactor(stick, rules);
    return compactor.run(report);
}

int compact_main(const std::vector<std::string>& args)
{
    const views::CommandLine options(compact_usage, args);
    const auto table = rules::Table::load(options.get("--rules"));
    const auto stick = parse_file(options.get("--stick"));
    CompactReport report;
    const auto cell = compact(stick, table, report);
    geom::write_gds(cell, options.get("--gds"));
    geom::write_mag(cell, options.get("--mag"));

    std::ostringstream text;
    text << "cell " << stick.name << "\n"
         << "sites " << report.sites << "\n"
         << "least_sites " << report.least_sites << "\n"
         << "reached_nm " << report.reached << "\n"
         << "reached_with_pins_nm " << report.reached_with_pins << "\n";
    if (options.has("--report")) views::write_output(options.get("--report"), text.str());
    std::cout << text.str();
    return 0;
}

}  // namespace whorl::stick
