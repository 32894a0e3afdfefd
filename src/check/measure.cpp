#include "check/measure.h"

#include <algorithm>
#include <limits>
#include <map>
#include <utility>

namespace whorl::check {

namespace {

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

using Point = gtl::point_data<int>;
using Polygon = gtl::polygon_90_with_holes_data<int>;
using Rectangle = gtl::rectangle_data<int>;

constexpr Coord none = std::numeric_limits<Coord>::max();

bool horizontal(Normal normal) { return normal == Normal::north || normal == Normal::south; }

int sign(Normal normal) { return normal == Normal::east || normal == Normal::north ? 1 : -1; }

Normal opposite(Normal normal)
{
    switch (normal) {
    case Normal::east: return Normal::west;
    case Normal::north: return Normal::south;
    case Normal::west: return Normal::east;
    case Normal::south: return Normal::north;
    }
    return normal;
}

// u runs along the edge, v across it
geom::Point to_global(bool along_x, Coord u, Coord v) { return along_x ? geom::Point{u, v} : geom::Point{v, u}; }

Rect rect_between(geom::Point a, geom::Point b)
{
    return {std::min(a.x, b.x), std::min(a.y, b.y), std::max(a.x, b.x), std::max(a.y, b.y)};
}

Rect join(const Rect& a, const Rect& b)
{
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

Coord cross(Coord ax, Coord ay, Coord bx, Coord by) { return ax * by - ay * bx; }

// ring

std::vector<Point> clean_ring(std::vector<Point> points)
{
    bool changed = true;
    while (changed && points.size() >= 3) {
        changed = false;
        std::vector<Point> kept;
        std::size_t n = points.size();
        for (std::size_t i = 0; i < n; ++i) {
            const Point& previous = points[(i + n - 1) % n];
            const Point& current = points[i];
            const Point& next = points[(i + 1) % n];
            bool duplicate = current == previous;
            bool straight = cross(gtl::x(current) - gtl::x(previous), gtl::y(current) - gtl::y(previous),
                                  gtl::x(next) - gtl::x(current), gtl::y(next) - gtl::y(current)) == 0;
            if (duplicate || straight) {
                changed = true;
                continue;
            }
            kept.push_back(current);
        }
        points = kept;
    }
    return points;
}

Coord twice_area(const std::vector<Point>& points)
{
    Coord sum = 0;
    for (std::size_t i = 0; i < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % points.size()];
        sum += Coord(gtl::x(a)) * gtl::y(b) - Coord(gtl::x(b)) * gtl::y(a);
    }
    return sum;
}

// the material lies left of the direction of travel: outer rings anticlockwise, holes clockwise
void add_ring(std::vector<Edge>& edges, std::vector<Point> points, bool hole)
{
    points = clean_ring(std::move(points));
    if (points.size() < 4) return;
    Coord area = twice_area(points);
    if ((area < 0) != hole) std::reverse(points.begin(), points.end());

    std::size_t n = points.size();
    auto convex = [&](std::size_t i) {
        const Point& previous = points[(i + n - 1) % n];
        const Point& current = points[i];
        const Point& next = points[(i + 1) % n];
        return cross(gtl::x(current) - gtl::x(previous), gtl::y(current) - gtl::y(previous),
                     gtl::x(next) - gtl::x(current), gtl::y(next) - gtl::y(current)) > 0;
    };

    for (std::size_t i = 0; i < n; ++i) {
        const Point& p = points[i];
        const Point& q = points[(i + 1) % n];
        bool start_convex = convex(i);
        bool end_convex = convex((i + 1) % n);
        Edge edge;
        if (gtl::y(p) == gtl::y(q)) {
            bool eastward = gtl::x(q) > gtl::x(p);
            edge.normal = eastward ? Normal::south : Normal::north;
            edge.at = gtl::y(p);
            edge.lo = std::min(gtl::x(p), gtl::x(q));
            edge.hi = std::max(gtl::x(p), gtl::x(q));
            edge.lo_convex = eastward ? start_convex : end_convex;
            edge.hi_convex = eastward ? end_convex : start_convex;
        } else {
            bool northward = gtl::y(q) > gtl::y(p);
            edge.normal = northward ? Normal::east : Normal::west;
            edge.at = gtl::x(p);
            edge.lo = std::min(gtl::y(p), gtl::y(q));
            edge.hi = std::max(gtl::y(p), gtl::y(q));
            edge.lo_convex = northward ? start_convex : end_convex;
            edge.hi_convex = northward ? end_convex : start_convex;
        }
        edges.push_back(edge);
    }
}

// shielding

// an edge of the layer between two facing edges hides them from each other
bool crosses_open_segment(const Edge& edge, geom::Point p, geom::Point q)
{
    bool along_x = horizontal(edge.normal);
    // in the edge's frame: the edge lies at v = at, from u = lo to hi
    Coord pu = along_x ? p.x : p.y, pv = along_x ? p.y : p.x;
    Coord qu = along_x ? q.x : q.y, qv = along_x ? q.y : q.x;

    if (pv == qv) {
        // parallel: only a collinear overlap inside the open segment hides
        if (pv != edge.at) return false;
        return edge.lo < std::max(pu, qu) && edge.hi > std::min(pu, qu);
    }
    if (pv > qv) {
        std::swap(pu, qu);
        std::swap(pv, qv);
    }
    if (edge.at <= pv || edge.at >= qv) return false;
    // crossing at u = pu + (qu - pu) (at - pv) / (qv - pv)
    Coord span = qv - pv;
    Coord scaled = pu * span + (qu - pu) * (edge.at - pv);
    return edge.lo * span <= scaled && scaled <= edge.hi * span;
}

bool shielded(const std::vector<const Edge*>& shields, geom::Point p, geom::Point q)
{
    for (const Edge* edge : shields)
        if (crosses_open_segment(*edge, p, q)) return true;
    return false;
}

// the parts of [a, b] that no edge parallel to the pair, lying strictly between v0 and v1, covers
bool open_span(const std::vector<const Edge*>& shields, bool along_x, Coord a, Coord b, Coord v0, Coord v1,
               Coord& open_a, Coord& open_b)
{
    std::vector<Coord> cuts = {a, b};
    std::vector<const Edge*> between;
    for (const Edge* edge : shields) {
        if (horizontal(edge->normal) != along_x) continue;
        if (edge->at <= v0 || edge->at >= v1) continue;
        if (edge->hi <= a || edge->lo >= b) continue;
        between.push_back(edge);
        if (edge->lo > a) cuts.push_back(edge->lo);
        if (edge->hi < b) cuts.push_back(edge->hi);
    }
    if (between.empty()) {
        open_a = a;
        open_b = b;
        return true;
    }
    std::sort(cuts.begin(), cuts.end());
    cuts.erase(std::unique(cuts.begin(), cuts.end()), cuts.end());

    bool found = false;
    for (std::size_t i = 0; i + 1 < cuts.size(); ++i) {
        Coord lo = cuts[i], hi = cuts[i + 1];
        bool covered = false;
        for (const Edge* edge : between)
            if (edge->lo <= lo && edge->hi >= hi) {
                covered = true;
                break;
            }
        if (covered) continue;
        if (!found) open_a = lo;
        open_b = hi;
        found = true;
    }
    return found;
}

// pairs

enum class Facing { outside, inside };

// e and f antiparallel, facing across the outside (spacing) or the inside (width);
// true with the squared distance and the box between them where they do
bool facing_pair(const Edge& e, const Edge& f, Facing facing, bool allow_touch, Coord limit,
                 const std::vector<const Edge*>& shields, Finding& found)
{
    if (f.normal != opposite(e.normal)) return false;
    Coord gap = facing == Facing::outside ? sign(e.normal) * (f.at - e.at) : sign(e.normal) * (e.at - f.at);
    if (gap < 0 || (gap == 0 && !allow_touch) || gap >= limit) return false;

    bool along_x = horizontal(e.normal);
    Coord v0 = std::min(e.at, f.at), v1 = std::max(e.at, f.at);
    Coord overlap = std::min(e.hi, f.hi) - std::max(e.lo, f.lo);

    if (overlap > 0) {
        Coord a = std::max(e.lo, f.lo), b = std::min(e.hi, f.hi);
        Coord open_a = a, open_b = b;
        if (gap > 0 && !open_span(shields, along_x, a, b, v0, v1, open_a, open_b)) return false;
        found.value = gap * gap;
        found.box = rect_between(to_global(along_x, open_a, v0), to_global(along_x, open_b, v1));
        return true;
    }

    // corner to corner, Euclidean
    Coord lateral = -overlap;
    if (gap == 0 && lateral == 0) return false;
    if (gap * gap + lateral * lateral >= limit * limit) return false;
    bool e_first = e.hi <= f.lo;
    Coord eu = e_first ? e.hi : e.lo, fu = e_first ? f.lo : f.hi;
    bool e_convex = e_first ? e.hi_convex : e.lo_convex;
    bool f_convex = e_first ? f.lo_convex : f.hi_convex;
    bool wanted = facing == Facing::outside;
    if (e_convex != wanted || f_convex != wanted) return false;
    geom::Point p = to_global(along_x, eu, e.at), q = to_global(along_x, fu, f.at);
    if (shielded(shields, p, q)) return false;
    found.value = gap * gap + lateral * lateral;
    found.box = rect_between(p, q);
    return true;
}

// f an edge of the outer layer facing the same way as e and beyond it
bool enclosing_pair(const Edge& e, const Edge& f, Coord limit, bool corners, const std::vector<const Edge*>& shields,
                    Finding& found)
{
    if (f.normal != e.normal) return false;
    Coord gap = sign(e.normal) * (f.at - e.at);
    if (gap < 0 || gap >= limit) return false;

    bool along_x = horizontal(e.normal);
    Coord v0 = std::min(e.at, f.at), v1 = std::max(e.at, f.at);
    Coord overlap = std::min(e.hi, f.hi) - std::max(e.lo, f.lo);
    if (overlap > 0) {
        found.value = gap * gap;
        found.box = rect_between(to_global(along_x, std::max(e.lo, f.lo), v0),
                                 to_global(along_x, std::min(e.hi, f.hi), v1));
        return true;
    }
    if (!corners || gap == 0) return false;

    // a convex corner of the inner shape against a concave corner of the outer one
    Coord lateral = -overlap;
    if (gap * gap + lateral * lateral >= limit * limit) return false;
    bool e_first = e.hi <= f.lo;
    Coord eu = e_first ? e.hi : e.lo, fu = e_first ? f.lo : f.hi;
    bool e_convex = e_first ? e.hi_convex : e.lo_convex;
    bool f_convex = e_first ? f.lo_convex : f.hi_convex;
    if (!e_convex || f_convex) return false;
    geom::Point p = to_global(along_x, eu, e.at), q = to_global(along_x, fu, f.at);
    if (shielded(shields, p, q)) return false;
    found.value = gap * gap + lateral * lateral;
    found.box = rect_between(p, q);
    return true;
}

void keep_least(Finding& least, bool& any, const Finding& found)
{
    if (!any) {
        least = found;
        any = true;
        return;
    }
    least.value = std::min(least.value, found.value);
    least.box = join(least.box, found.box);
}

bool near(const Rect& a, const Rect& b, Coord limit)
{
    return a.x0 - b.x1 < limit && b.x0 - a.x1 < limit && a.y0 - b.y1 < limit && b.y0 - a.y1 < limit;
}

std::vector<const Edge*> edges_of(const std::vector<Shape>& layer)
{
    std::vector<const Edge*> edges;
    for (const Shape& shape : layer)
        for (const Edge& edge : shape.edges) edges.push_back(&edge);
    return edges;
}

Rect rect_of(const Rectangle& r) { return {gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)}; }

// the part of an inner shape outside the outer layer, reported as an enclosure of 0
bool sticks_out(const Shape& shape, const Region& outer, Finding& found)
{
    Region outside = shape.region - outer;
    if (gtl::empty(outside)) return false;
    found.value = 0;
    found.squared = true;
    found.box = bounds(outside);
    return true;
}

}  // namespace

std::vector<Shape> shapes_of(const Region& region)
{
    std::vector<Polygon> polygons;
    region.get(polygons);

    std::vector<Shape> shapes;
    for (const Polygon& polygon : polygons) {
        Shape shape;
        add_ring(shape.edges, std::vector<Point>(polygon.begin(), polygon.end()), false);
        for (auto hole = polygon.begin_holes(); hole != polygon.end_holes(); ++hole)
            add_ring(shape.edges, std::vector<Point>(hole->begin(), hole->end()), true);
        shape.region.insert(polygon);
        shape.box = bounds(shape.region);
        shape.area = static_cast<Coord>(gtl::area(shape.region));
        shapes.push_back(std::move(shape));
    }
    std::sort(shapes.begin(), shapes.end(), [](const Shape& a, const Shape& b) {
        return std::make_pair(a.box.y0, a.box.x0) < std::make_pair(b.box.y0, b.box.x0);
    });
    return shapes;
}

bool overlaps(const Region& a, const Region& b)
{
    Region both = a & b;
    return !gtl::empty(both);
}

Rect bounds(const Region& region)
{
    Rectangle extent;
    if (!gtl::extents(extent, region)) return {};
    return rect_of(extent);
}

std::vector<Finding> width(const std::vector<Shape>& layer, Coord limit)
{
    std::vector<Finding> findings;
    for (const Shape& shape : layer) {
        std::vector<const Edge*> shields;
        for (const Edge& edge : shape.edges) shields.push_back(&edge);
        Finding least;
        bool any = false;
        for (std::size_t i = 0; i < shape.edges.size(); ++i)
            for (std::size_t j = i + 1; j < shape.edges.size(); ++j) {
                Finding found;
                if (facing_pair(shape.edges[i], shape.edges[j], Facing::inside, false, limit, shields, found))
                    keep_least(least, any, found);
            }
        if (any) findings.push_back(least);
    }
    return findings;
}

std::vector<Finding> space(const std::vector<Shape>& layer, Coord limit)
{
    std::vector<const Edge*> shields = edges_of(layer);
    std::vector<Finding> findings;
    for (std::size_t a = 0; a < layer.size(); ++a)
        for (std::size_t b = a; b < layer.size(); ++b) {
            if (!near(layer[a].box, layer[b].box, limit)) continue;
            Finding least;
            bool any = false;
            const auto& first = layer[a].edges;
            const auto& second = layer[b].edges;
            for (std::size_t i = 0; i < first.size(); ++i)
                for (std::size_t j = a == b ? i + 1 : 0; j < second.size(); ++j) {
                    Finding found;
                    if (facing_pair(first[i], second[j], Facing::outside, false, limit, shields, found))
                        keep_least(least, any, found);
                }
            if (any) findings.push_back(least);
        }
    return findings;
}

std::vector<Finding> space(const std::vector<Shape>& first, const std::vector<Shape>& second, Coord limit,
                           bool touching_ok)
{
    std::vector<const Edge*> shields = edges_of(first);
    for (const Edge* edge : edges_of(second)) shields.push_back(edge);

    std::vector<Finding> findings;
    for (const Shape& a : first)
        for (const Shape& b : second) {
            if (!near(a.box, b.box, limit)) continue;
            Region both = a.region & b.region;
            if (!gtl::empty(both)) {
                if (!touching_ok) findings.push_back({0, true, bounds(both)});
                continue;
            }
            Finding least;
            bool any = false;
            for (const Edge& e : a.edges)
                for (const Edge& f : b.edges) {
                    Finding found;
                    if (facing_pair(e, f, Facing::outside, !touching_ok, limit, shields, found))
                        keep_least(least, any, found);
                }
            if (any) findings.push_back(least);
        }
    return findings;
}

std::vector<Finding> enclosure(const std::vector<Shape>& inner, const std::vector<Shape>& outer,
                               const Region& outer_region, Coord limit)
{
    std::vector<const Edge*> shields = edges_of(outer);
    std::vector<Finding> findings;
    for (const Shape& shape : inner) {
        Finding found;
        if (sticks_out(shape, outer_region, found)) {
            findings.push_back(found);
            continue;
        }
        Finding least;
        bool any = false;
        for (const Shape& around : outer) {
            if (!near(shape.box, around.box, limit)) continue;
            for (const Edge& e : shape.edges)
                for (const Edge& f : around.edges)
                    if (enclosing_pair(e, f, limit, true, shields, found)) keep_least(least, any, found);
        }
        if (any) findings.push_back(least);
    }
    return findings;
}

std::vector<Finding> enclosure_one_direction(const std::vector<Shape>& inner, const std::vector<Shape>& outer,
                                             const Region& outer_region, Coord limit)
{
    std::vector<Finding> findings;
    for (const Shape& shape : inner) {
        Finding found;
        if (sticks_out(shape, outer_region, found)) {
            findings.push_back(found);
            continue;
        }

        // least enclosure on each side, by projection; limit where nothing nearer was found
        std::map<Normal, Coord> side = {
            {Normal::east, limit}, {Normal::north, limit}, {Normal::west, limit}, {Normal::south, limit}};
        std::vector<const Edge*> no_shields;
        for (const Shape& around : outer) {
            if (!near(shape.box, around.box, limit)) continue;
            for (const Edge& e : shape.edges)
                for (const Edge& f : around.edges)
                    if (enclosing_pair(e, f, limit, false, no_shields, found)) {
                        Coord gap = sign(e.normal) * (f.at - e.at);
                        side[e.normal] = std::min(side[e.normal], gap);
                    }
        }
        Coord across_x = std::min(side[Normal::east], side[Normal::west]);
        Coord across_y = std::min(side[Normal::north], side[Normal::south]);
        Coord best = std::max(across_x, across_y);
        if (best < limit) findings.push_back({best, false, shape.box});
    }
    return findings;
}

std::vector<Finding> extension(const std::vector<Shape>& gates, const std::vector<Shape>& outer,
                               const Region& across, Coord limit)
{
    std::vector<Finding> findings;
    for (const Shape& gate : gates) {
        Finding least;
        bool any = false;
        for (const Edge& e : gate.edges) {
            // the parts of the edge where the crossing layer ends, one unit outside the gate
            bool along_x = horizontal(e.normal);
            Coord outside = e.at + sign(e.normal);
            geom::Point a = to_global(along_x, e.lo, std::min(e.at, outside));
            geom::Point b = to_global(along_x, e.hi, std::max(e.at, outside));
            Region probe;
            probe.insert(Rectangle(static_cast<int>(a.x), static_cast<int>(a.y), static_cast<int>(b.x),
                                   static_cast<int>(b.y)));
            probe -= across;
            std::vector<Rectangle> pieces;
            gtl::get_rectangles(pieces, probe);

            for (const Rectangle& piece : pieces) {
                Edge part = e;
                part.lo = along_x ? gtl::xl(piece) : gtl::yl(piece);
                part.hi = along_x ? gtl::xh(piece) : gtl::yh(piece);
                std::vector<const Edge*> no_shields;
                for (const Shape& around : outer) {
                    if (!near(gate.box, around.box, limit + 1)) continue;
                    for (const Edge& f : around.edges) {
                        Finding found;
                        if (enclosing_pair(part, f, limit, false, no_shields, found)) keep_least(least, any, found);
                    }
                }
            }
        }
        if (any) {
            least.box = join(least.box, gate.box);
            findings.push_back(least);
        }
    }
    return findings;
}

std::vector<Finding> exact_size(const std::vector<Shape>& layer, Coord size)
{
    std::vector<Finding> findings;
    for (const Shape& shape : layer) {
        Coord w = shape.box.width(), h = shape.box.height();
        bool rectangle = shape.edges.size() == 4 && shape.area == w * h;
        if (rectangle && w == size && h == size) continue;
        // the side farthest from the rule, the smaller one on a tie
        Coord dw = w > size ? w - size : size - w;
        Coord dh = h > size ? h - size : size - h;
        Coord side = dw > dh ? w : dh > dw ? h : std::min(w, h);
        findings.push_back({side, false, shape.box});
    }
    return findings;
}

std::vector<Finding> min_area(const std::vector<Shape>& layer, Coord area)
{
    std::vector<Finding> findings;
    for (const Shape& shape : layer)
        if (shape.area < area) findings.push_back({shape.area, false, shape.box});
    return findings;
}

}  // namespace whorl::check
