#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <fstream>
#include <numeric>
#include <optional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/geom.h"
#include "rules/rules.h"
#include "stick/compact.h"
#include "stick/stick.h"

namespace {

using whorl::geom::Box;
using whorl::geom::Cell;
using whorl::geom::Coord;
using whorl::geom::Label;
using whorl::geom::Layer;
using whorl::geom::Point;
using whorl::geom::Rect;
using whorl::stick::CompactReport;

const std::string source = WHORL_SOURCE_DIR;
const std::string cases = source + "/tests/cases/stick/";
const std::string xor2 = source + "/cells/xor2_1/xor2_1.stick";
const std::string xnor2 = source + "/cells/xnor2_1/xnor2_1.stick";
const std::string origin = "case.stick";

const whorl::rules::Table& table()
{
    static const auto rules = whorl::rules::Table::load(source + "/rules/sky130_hs.rules");
    return rules;
}

Coord rule(const char* key) { return table().nm(key); }

struct Compacted {
    Cell cell;
    CompactReport report;
};

Compacted compact_text(const std::string& text, const std::string& name = origin)
{
    const auto stick = whorl::stick::parse(text, name);
    Compacted result;
    result.cell = whorl::stick::compact(stick, table(), result.report);
    return result;
}

Compacted compact_file(const std::string& path)
{
    const auto stick = whorl::stick::parse_file(path);
    Compacted result;
    result.cell = whorl::stick::compact(stick, table(), result.report);
    return result;
}

// the message of whichever of the reader and the compactor stops, or empty
std::string compact_error(const std::string& text)
{
    try {
        compact_text(text);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    EXPECT_TRUE(file.good()) << path;
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::string word;
    std::string result;
    while (stream >> word) result += (result.empty() ? "" : " ") + word;
    return result;
}

// the text with one statement replaced, or dropped when the replacement is empty
std::string replaced(const std::string& text, const std::string& old_statement, const std::string& new_statement)
{
    std::istringstream stream(text);
    std::string result;
    std::string line;
    bool found = false;
    while (std::getline(stream, line)) {
        if (!found && words_of(line) == words_of(old_statement)) {
            found = true;
            if (!new_statement.empty()) result += new_statement + "\n";
            continue;
        }
        result += line + "\n";
    }
    EXPECT_TRUE(found) << "no line '" << old_statement << "'";
    return result;
}

std::string edited(const std::string& path, const std::string& old_statement, const std::string& new_statement)
{
    return replaced(read_text(path), old_statement, new_statement);
}

int line_of(const std::string& path, const std::string& statement)
{
    std::istringstream stream(read_text(path));
    std::string line;
    for (int number = 1; std::getline(stream, line); ++number)
        if (words_of(line) == words_of(statement)) return number;
    ADD_FAILURE() << "no line '" << statement << "' in " << path;
    return 0;
}

const std::vector<std::string>& every_cell()
{
    static const std::vector<std::string> paths = {
        cases + "inv_1.stick",          cases + "inv_2.stick",       cases + "nand2_1.stick",
        cases + "p_row_cut.stick",      cases + "n_row_cut.stick",   cases + "bar_by_tall_ndiff.stick",
        cases + "polycon_by_tall_ndiff.stick", xor2, xnor2};
    return paths;
}

// shapes

bool is_rail(const Cell& cell, const Box& box)
{
    const Coord half = rule("rail_li_width") / 2;
    const Coord width = cell.boundary.x1;
    const Coord height = cell.boundary.y1;
    if (box.layer != Layer::li1) return false;
    const Rect& r = box.rect;
    return r.x0 == 0 && r.x1 == width &&
           ((r.y0 == -half && r.y1 == half) || (r.y0 == height - half && r.y1 == height + half));
}

Rect bounds(const std::vector<Point>& points)
{
    Rect r{points.front().x, points.front().y, points.front().x, points.front().y};
    for (const auto& p : points) {
        r.x0 = std::min(r.x0, p.x);
        r.y0 = std::min(r.y0, p.y);
        r.x1 = std::max(r.x1, p.x);
        r.y1 = std::max(r.y1, p.y);
    }
    return r;
}

// a polygon counts by its bounding box, which is exact for the edge margins
std::vector<Box> outlines_on(const Cell& cell, Layer layer)
{
    std::vector<Box> result;
    for (const auto& box : cell.boxes)
        if (box.layer == layer) result.push_back(box);
    for (const auto& polygon : cell.polygons)
        if (polygon.layer == layer && !polygon.points.empty()) result.push_back({layer, bounds(polygon.points), polygon.net});
    return result;
}

// boxes for distance measurements, which polygons would make wrong
std::vector<Box> boxes_on(const Cell& cell, Layer layer)
{
    for (const auto& polygon : cell.polygons)
        if (polygon.layer == layer) ADD_FAILURE() << "polygons on " << whorl::geom::info(layer).name << " are not measured";
    std::vector<Box> result;
    for (const auto& box : cell.boxes)
        if (box.layer == layer) result.push_back(box);
    return result;
}

Coord overlap(Coord a0, Coord a1, Coord b0, Coord b1) { return std::min(a1, b1) - std::max(a0, b0); }

// touching along an edge or overlapping, not only at a corner
bool joined(const Rect& a, const Rect& b)
{
    const Coord x = overlap(a.x0, a.x1, b.x0, b.x1);
    const Coord y = overlap(a.y0, a.y1, b.y0, b.y1);
    return x >= 0 && y >= 0 && (x > 0 || y > 0);
}

double gap(const Rect& a, const Rect& b)
{
    const double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    const double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::hypot(dx, dy);
}

// connected pieces of one layer, as an index per box
std::vector<int> pieces(const std::vector<Box>& boxes)
{
    std::vector<int> parent(boxes.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int i) {
        while (parent[i] != i) i = parent[i] = parent[parent[i]];
        return i;
    };
    for (size_t i = 0; i < boxes.size(); ++i)
        for (size_t j = i + 1; j < boxes.size(); ++j)
            if (joined(boxes[i].rect, boxes[j].rect)) parent[find(static_cast<int>(i))] = find(static_cast<int>(j));
    std::vector<int> result(boxes.size());
    for (size_t i = 0; i < boxes.size(); ++i) result[i] = find(static_cast<int>(i));
    return result;
}

// least gap between boxes of one layer that are not connected, or nothing
std::optional<double> least_gap_apart(const std::vector<Box>& boxes)
{
    const auto piece = pieces(boxes);
    std::optional<double> least;
    for (size_t i = 0; i < boxes.size(); ++i)
        for (size_t j = i + 1; j < boxes.size(); ++j)
            if (piece[i] != piece[j]) {
                const double d = gap(boxes[i].rect, boxes[j].rect);
                if (!least || d < *least) least = d;
            }
    return least;
}

// least gap between two groups of boxes, or nothing where a group is empty
std::optional<double> least_gap_between(const std::vector<Box>& first, const std::vector<Box>& second)
{
    std::optional<double> least;
    for (const auto& a : first)
        for (const auto& b : second) {
            const double d = gap(a.rect, b.rect);
            if (!least || d < *least) least = d;
        }
    return least;
}

template <typename Keep>
std::vector<Box> only(const std::vector<Box>& boxes, Keep keep)
{
    std::vector<Box> result;
    for (const auto& box : boxes)
        if (keep(box)) result.push_back(box);
    return result;
}

bool in_npc(const Box& box) { return box.rect.y0 >= rule("npc_y0") && box.rect.y1 <= rule("npc_y1"); }
bool in_p_row(const Box& box) { return box.rect.y0 >= rule("nwell_y0"); }

std::vector<Box> diffusion(const Cell& cell, bool p_row)
{
    return only(boxes_on(cell, Layer::diff), [&](const Box& box) { return in_p_row(box) == p_row; });
}

// x spans of poly on a horizontal line, merged
std::vector<std::pair<Coord, Coord>> poly_spans_at(const Cell& cell, Coord y)
{
    std::vector<std::pair<Coord, Coord>> spans;
    for (const auto& box : cell.boxes)
        if (box.layer == Layer::poly && box.rect.y0 < y && y < box.rect.y1) spans.push_back({box.rect.x0, box.rect.x1});
    for (const auto& polygon : cell.polygons) {
        if (polygon.layer != Layer::poly) continue;
        std::vector<Coord> crossings;
        const auto& points = polygon.points;
        for (size_t i = 0; i < points.size(); ++i) {
            const Point& a = points[i];
            const Point& b = points[(i + 1) % points.size()];
            if (a.x == b.x && std::min(a.y, b.y) < y && y < std::max(a.y, b.y)) crossings.push_back(a.x);
        }
        std::sort(crossings.begin(), crossings.end());
        for (size_t i = 0; i + 1 < crossings.size(); i += 2) spans.push_back({crossings[i], crossings[i + 1]});
    }
    std::sort(spans.begin(), spans.end());
    std::vector<std::pair<Coord, Coord>> merged;
    for (const auto& span : spans) {
        if (!merged.empty() && span.first <= merged.back().second)
            merged.back().second = std::max(merged.back().second, span.second);
        else
            merged.push_back(span);
    }
    return merged;
}

// gate centres across the middle of one row's only diffusion strip
std::vector<Coord> gate_centres(const Cell& cell, bool p_row)
{
    std::vector<Coord> centres;
    const auto strips = diffusion(cell, p_row);
    if (strips.empty()) {
        ADD_FAILURE() << "no diffusion in the " << (p_row ? "p" : "n") << " row";
        return centres;
    }
    const Coord middle = (strips.front().rect.y0 + strips.front().rect.y1) / 2;
    for (const auto& [x0, x1] : poly_spans_at(cell, middle)) centres.push_back((x0 + x1) / 2);
    return centres;
}

// edge margins

enum class Side { left, right, bottom, top };

std::optional<Coord> least_inset(const Cell& cell, const std::vector<Box>& boxes, Side side)
{
    std::optional<Coord> least;
    for (const auto& box : boxes) {
        if (is_rail(cell, box)) continue;
        Coord inset = 0;
        switch (side) {
        case Side::left: inset = box.rect.x0 - cell.boundary.x0; break;
        case Side::right: inset = cell.boundary.x1 - box.rect.x1; break;
        case Side::bottom: inset = box.rect.y0 - cell.boundary.y0; break;
        case Side::top: inset = cell.boundary.y1 - box.rect.y1; break;
        }
        if (!least || inset < *least) least = inset;
    }
    return least;
}

const char* side_name(Side side)
{
    switch (side) {
    case Side::left: return "left";
    case Side::right: return "right";
    case Side::bottom: return "bottom";
    case Side::top: return "top";
    }
    return "";
}

std::vector<std::string> margin_faults(const Cell& cell)
{
    std::vector<std::string> faults;
    auto check = [&](const char* what, const std::vector<Box>& boxes, Side side, Coord margin) {
        const auto inset = least_inset(cell, boxes, side);
        if (!inset) faults.push_back(std::string("no ") + what + " shapes to measure");
        else if (*inset < margin)
            faults.push_back(std::string(what) + " " + side_name(side) + " inset " + std::to_string(*inset) + " under " +
                             std::to_string(margin));
    };
    const auto diff = outlines_on(cell, Layer::diff);
    const auto poly = outlines_on(cell, Layer::poly);
    const auto li1 = outlines_on(cell, Layer::li1);
    for (Side side : {Side::left, Side::right}) {
        check("diff", diff, side, rule("margin_diff"));
        check("li1", li1, side, rule("margin_li"));
    }
    for (Side side : {Side::left, Side::right, Side::bottom, Side::top}) check("poly", poly, side, rule("margin_poly"));
    check("n diff", only(diff, [](const Box& box) { return !in_p_row(box); }), Side::bottom, rule("nstrip_y0"));
    check("p diff", only(diff, [](const Box& box) { return in_p_row(box); }), Side::top,
          rule("cell_height") - rule("pstrip_y1"));
    return faults;
}

std::string listed(const std::vector<std::string>& faults)
{
    std::string text;
    for (const auto& fault : faults) text += "\n  " + fault;
    return text;
}

// the cell with the outermost shape of a layer on one side moved to the given inset
Cell moved(const Cell& cell, Layer layer, Side side, Coord inset, bool p_row_only = false)
{
    Cell result = cell;
    Box* outermost = nullptr;
    Coord best = 0;
    for (auto& box : result.boxes) {
        if (box.layer != layer || is_rail(result, box) || (p_row_only && !in_p_row(box))) continue;
        const auto own = least_inset(result, {box}, side);
        if (!outermost || *own < best) {
            outermost = &box;
            best = *own;
        }
    }
    if (!outermost) {
        ADD_FAILURE() << "nothing to move";
        return result;
    }
    const Coord step = best - inset;
    Rect& r = outermost->rect;
    switch (side) {
    case Side::left: r.x0 -= step; r.x1 -= step; break;
    case Side::right: r.x0 += step; r.x1 += step; break;
    case Side::bottom: r.y0 -= step; r.y1 -= step; break;
    case Side::top: r.y0 += step; r.y1 += step; break;
    }
    return result;
}

// spacing between shapes that the stick keeps apart

std::vector<std::string> spacing_faults(const Cell& cell)
{
    std::vector<std::string> faults;
    auto at_least = [&](const char* what, std::optional<double> least, Coord value) {
        if (least && *least < value)
            faults.push_back(std::string(what) + " " + std::to_string(*least) + " under " + std::to_string(value));
    };
    const auto li1 = boxes_on(cell, Layer::li1);
    const auto poly = boxes_on(cell, Layer::poly);
    const auto diff = boxes_on(cell, Layer::diff);
    const auto licon = boxes_on(cell, Layer::licon1);
    const auto diff_licon = only(licon, [](const Box& box) { return !in_npc(box); });
    const auto poly_licon = only(licon, in_npc);

    at_least("li1 to li1", least_gap_apart(li1), rule("li_space"));
    at_least("poly to poly", least_gap_apart(poly), rule("poly_space"));
    at_least("diff to diff", least_gap_apart(diff), rule("diff_space"));
    at_least("licon to licon", least_gap_apart(licon), rule("licon_space"));
    at_least("diff licon to poly", least_gap_between(diff_licon, poly), rule("licon_gate_space"));
    at_least("poly licon to n diff", least_gap_between(poly_licon, diffusion(cell, false)), rule("polycon_diff_space"));
    at_least("poly licon to p diff", least_gap_between(poly_licon, diffusion(cell, true)), rule("polycon_pdiff_space"));

    // a poly box over a diffusion box is a gate or a fault that the gate tests find
    std::optional<double> poly_diff;
    for (const auto& p : poly)
        for (const auto& d : diff) {
            const double distance = gap(p.rect, d.rect);
            if (distance > 0 && (!poly_diff || distance < *poly_diff)) poly_diff = distance;
        }
    at_least("poly to diff", poly_diff, rule("poly_diff_space"));
    return faults;
}

Coord licon_gate_pitch() { return rule("licon_gate_space") + rule("licon_size") / 2 + rule("gate_length") / 2; }

// measurements

TEST(CompactMeasure, LeastInsetInEitherOrder)
{
    Cell cell;
    cell.boundary = {0, 0, 960, 3330};
    const Box inner{Layer::diff, {135, 235, 500, 875}, ""};
    const Box outer{Layer::diff, {130, 1890, 500, 2730}, ""};
    EXPECT_EQ(least_inset(cell, {inner, outer}, Side::left), 130);
    EXPECT_EQ(least_inset(cell, {outer, inner}, Side::left), 130);
    EXPECT_EQ(least_inset(cell, {}, Side::left), std::nullopt);
}

TEST(CompactMeasure, LeastGapInEitherOrder)
{
    const Box a{Layer::li1, {0, 0, 170, 170}, "A"};
    const Box near{Layer::li1, {335, 0, 505, 170}, "B"};
    const Box far{Layer::li1, {0, 345, 170, 515}, "Y"};
    EXPECT_DOUBLE_EQ(*least_gap_apart({a, near, far}), 165.0);
    EXPECT_DOUBLE_EQ(*least_gap_apart({far, near, a}), 165.0);

    // corner to corner the gap is Euclidean
    const Box corner{Layer::li1, {290, 290, 460, 460}, "B"};
    EXPECT_NEAR(*least_gap_apart({a, corner}), std::hypot(120.0, 120.0), 1e-9);

    // a box joined to another is one piece with it, so no gap is measured inside it
    const Box strap{Layer::li1, {170, 0, 335, 170}, "A"};
    EXPECT_EQ(least_gap_apart({a, strap, near}), std::nullopt);
}

// edge margins

TEST(CompactMargins, HoldOnAllFourSides)
{
    for (const auto& path : every_cell()) {
        SCOPED_TRACE(path);
        const auto result = compact_file(path);
        const auto faults = margin_faults(result.cell);
        EXPECT_TRUE(faults.empty()) << listed(faults);
    }
}

TEST(CompactMargins, DiffusionAndPolyStartAtTheirMargins)
{
    const auto result = compact_file(cases + "inv_1.stick");
    const Cell& cell = result.cell;
    EXPECT_EQ(least_inset(cell, outlines_on(cell, Layer::diff), Side::left), rule("margin_diff"));
    EXPECT_EQ(least_inset(cell, outlines_on(cell, Layer::poly), Side::bottom), rule("margin_poly"));
    EXPECT_EQ(least_inset(cell, diffusion(cell, false), Side::bottom), rule("nstrip_y0"));
    EXPECT_EQ(least_inset(cell, diffusion(cell, true), Side::top), rule("cell_height") - rule("pstrip_y1"));
}

TEST(CompactMargins, MeasureCatchesOneStepShort)
{
    const auto result = compact_file(cases + "inv_1.stick");
    const Cell& cell = result.cell;
    ASSERT_TRUE(margin_faults(cell).empty()) << listed(margin_faults(cell));

    struct Move {
        Layer layer;
        Side side;
        Coord margin;
        bool p_row_only;
    };
    const std::vector<Move> moves = {
        {Layer::diff, Side::left, rule("margin_diff"), false},
        {Layer::diff, Side::right, rule("margin_diff"), false},
        {Layer::poly, Side::left, rule("margin_poly"), false},
        {Layer::poly, Side::right, rule("margin_poly"), false},
        {Layer::poly, Side::bottom, rule("margin_poly"), false},
        {Layer::poly, Side::top, rule("margin_poly"), false},
        {Layer::li1, Side::left, rule("margin_li"), false},
        {Layer::li1, Side::right, rule("margin_li"), false},
        {Layer::diff, Side::bottom, rule("nstrip_y0"), false},
        {Layer::diff, Side::top, rule("cell_height") - rule("pstrip_y1"), true},
    };
    for (const auto& move : moves) {
        SCOPED_TRACE(std::string(whorl::geom::info(move.layer).name) + " " + side_name(move.side));
        const Cell at_margin = moved(cell, move.layer, move.side, move.margin, move.p_row_only);
        EXPECT_TRUE(margin_faults(at_margin).empty()) << listed(margin_faults(at_margin));

        const Cell short_one_step = moved(cell, move.layer, move.side, move.margin - whorl::geom::grid, move.p_row_only);
        EXPECT_EQ(margin_faults(short_one_step).size(), 1u) << listed(margin_faults(short_one_step));

        Cell reversed = short_one_step;
        std::reverse(reversed.boxes.begin(), reversed.boxes.end());
        EXPECT_EQ(margin_faults(reversed), margin_faults(short_one_step));
    }
}

// width

TEST(CompactWidth, WholeSites)
{
    const Coord site = rule("site_width");
    for (const auto& path : every_cell()) {
        SCOPED_TRACE(path);
        const auto result = compact_file(path);
        const Rect& boundary = result.cell.boundary;
        EXPECT_EQ(boundary.x0, 0);
        EXPECT_EQ(boundary.y0, 0);
        EXPECT_EQ(boundary.y1, rule("cell_height"));
        EXPECT_EQ(boundary.x1 % site, 0);
        EXPECT_EQ(boundary.x1, result.report.sites * site);
        EXPECT_GE(result.report.sites, result.report.least_sites);
        EXPECT_EQ(result.report.least_sites, (result.report.reached + site - 1) / site);

        const auto outline = boxes_on(result.cell, Layer::pr_boundary);
        ASSERT_EQ(outline.size(), 1u);
        EXPECT_EQ(outline[0].rect.x1, boundary.x1);
    }
}

// the kit's xor2_1 takes 8 sites
TEST(CompactWidth, Xor2IsSevenSites)
{
    const auto result = compact_file(xor2);
    EXPECT_EQ(result.report.sites, 7);
    EXPECT_LE(result.report.least_sites, 7);
    EXPECT_EQ(result.cell.boundary.x1, 7 * rule("site_width"));
}

// pins

TEST(CompactPins, OnTrackCrossingsInsideTheirNet)
{
    const Coord x0 = rule("track_x0");
    const Coord x_pitch = rule("track_x_pitch");
    const Coord y0 = rule("track_y0");
    const Coord y_pitch = rule("track_y_pitch");
    for (const auto& path : every_cell()) {
        SCOPED_TRACE(path);
        const auto stick = whorl::stick::parse_file(path);
        const auto result = compact_file(path);
        for (const auto& port : stick.ports) {
            if (stick.is_supply(port)) continue;
            std::vector<Label> labels;
            for (const auto& label : result.cell.labels)
                if (label.layer == Layer::li1_label && label.text == port) labels.push_back(label);
            ASSERT_EQ(labels.size(), 1u) << port;
            const Point at = labels[0].at;
            EXPECT_EQ((at.x - x0) % x_pitch, 0) << port << " x " << at.x;
            EXPECT_EQ((at.y - y0) % y_pitch, 0) << port << " y " << at.y;
            EXPECT_TRUE(at.x > 0 && at.x < result.cell.boundary.x1) << port << " x " << at.x;
            EXPECT_TRUE(at.y > 0 && at.y < result.cell.boundary.y1) << port << " y " << at.y;

            bool on_li1 = false;
            bool on_pin = false;
            for (const auto& box : result.cell.boxes) {
                if (box.net != port || !box.rect.contains(at)) continue;
                if (box.layer == Layer::li1) on_li1 = true;
                if (box.layer == Layer::li1_pin) on_pin = true;
            }
            EXPECT_TRUE(on_li1) << port << " label is on no li1 of its net";
            EXPECT_TRUE(on_pin) << port << " label is on no li1 pin shape of its net";
            for (const auto& box : boxes_on(result.cell, Layer::li1)) {
                if (box.net != port) {
                    EXPECT_FALSE(box.rect.contains(at)) << port << " label lies on li1 of " << box.net;
                }
            }
        }
    }
}

// rows

TEST(CompactRows, NRowCutBindsItsGates)
{
    const auto result = compact_file(cases + "n_row_cut.stick");
    const auto centres = gate_centres(result.cell, false);
    ASSERT_EQ(centres.size(), 2u);
    const Coord contact_end = rule("licon_size") / 2 + rule("licon_diff_enclosure");
    EXPECT_EQ(centres[1] - centres[0], 2 * licon_gate_pitch() + 2 * contact_end + rule("diff_space"));
}

// contacts

TEST(CompactContacts, FullContactFillsTheNode)
{
    const auto result = compact_file(cases + "inv_1.stick");
    const auto licon = boxes_on(result.cell, Layer::licon1);
    const auto y_p = only(licon, [](const Box& box) { return box.net == "Y" && in_p_row(box); });
    const auto y_n = only(licon, [](const Box& box) { return box.net == "Y" && !in_p_row(box) && !in_npc(box); });

    // W 840 holds two licons between the enclosures, W 640 one
    EXPECT_EQ(y_p.size(), 2u);
    EXPECT_EQ(y_n.size(), 1u);
    const auto p_diff = diffusion(result.cell, true);
    ASSERT_EQ(p_diff.size(), 1u);
    for (const auto& box : y_p) {
        EXPECT_GE(box.rect.y0, p_diff[0].rect.y0 + rule("licon_diff_enclosure_dir"));
        EXPECT_LE(box.rect.y1, p_diff[0].rect.y1 - rule("licon_diff_enclosure_dir"));
    }
}

TEST(CompactContacts, LowAndHighHoldOneLiconAtTheEnd)
{
    const auto result = compact_file(cases + "inv_2.stick");
    const auto licon = boxes_on(result.cell, Layer::licon1);
    const auto n_diff = diffusion(result.cell, false);
    const auto p_diff = diffusion(result.cell, true);
    ASSERT_EQ(n_diff.size(), 1u);
    ASSERT_EQ(p_diff.size(), 1u);

    const auto low = only(licon, [](const Box& box) { return box.net == "VGND"; });
    ASSERT_EQ(low.size(), 1u);
    EXPECT_EQ(low[0].rect.y0, n_diff[0].rect.y0 + rule("licon_diff_enclosure_dir"));

    const auto high = only(licon, [](const Box& box) { return box.net == "VPWR"; });
    ASSERT_EQ(high.size(), 1u);
    EXPECT_EQ(high[0].rect.y1, p_diff[0].rect.y1 - rule("licon_diff_enclosure_dir"));
}

// one licon at the end of a node takes its li1 enclosure sideways, so its li1 is as tall as the licon
TEST(CompactContacts, LowAndHighTakeTheirLi1Sideways)
{
    const auto result = compact_file(cases + "inv_2.stick");
    const auto li1 = boxes_on(result.cell, Layer::li1);
    const auto licon = boxes_on(result.cell, Layer::licon1);
    const auto low = only(licon, [](const Box& box) { return box.net == "VGND"; });
    ASSERT_EQ(low.size(), 1u);
    const auto low_li = only(li1, [&](const Box& box) {
        return box.net == "VGND" && box.rect.x0 <= low[0].rect.x0 && low[0].rect.x1 <= box.rect.x1 &&
               box.rect.y1 < rule("cell_height") / 2 && box.rect.y1 > rule("rail_li_width");
    });
    ASSERT_EQ(low_li.size(), 1u);
    EXPECT_EQ(low_li[0].rect.x0, low[0].rect.x0 - rule("li_licon_enclosure_dir"));
    EXPECT_EQ(low_li[0].rect.x1, low[0].rect.x1 + rule("li_licon_enclosure_dir"));
    EXPECT_EQ(low_li[0].rect.y1, low[0].rect.y1);
}

// a flat poly contact keeps its li1 to the licon's height, besides the reach to its track
TEST(CompactContacts, FlatPolyContactStaysLowInTheBand)
{
    const auto result = compact_file(WHORL_SOURCE_DIR + std::string("/cells/xnor2_1/xnor2_1.stick"));
    const auto li1 = boxes_on(result.cell, Layer::li1);
    const auto licon = boxes_on(result.cell, Layer::licon1);
    const auto contact = only(licon, [](const Box& box) { return box.net == "A"; });
    ASSERT_EQ(contact.size(), 1u);
    const auto over = only(li1, [&](const Box& box) {
        return box.net == "A" && box.rect.x0 <= contact[0].rect.x0 && contact[0].rect.x1 <= box.rect.x1 &&
               box.rect.y0 <= contact[0].rect.y0;
    });
    ASSERT_EQ(over.size(), 1u);
    EXPECT_EQ(over[0].rect.y0, contact[0].rect.y0);
    EXPECT_EQ(over[0].rect.x0, contact[0].rect.x0 - rule("li_licon_enclosure_dir"));

    // the strap of n1 halfway between tracks 2 and 3 passes a li1 spacing under it
    const auto n1 = only(li1, [&](const Box& box) {
        return box.net == "n1" && box.rect.x0 < contact[0].rect.x0 && contact[0].rect.x1 < box.rect.x1 &&
               box.rect.y1 <= contact[0].rect.y0;
    });
    ASSERT_EQ(n1.size(), 1u);
    EXPECT_EQ(over[0].rect.y0 - n1[0].rect.y1, rule("li_space"));
}

TEST(CompactContacts, LowOnSignalNodeKeepsItsLi1OffTheRail)
{
    // the strap reaches track 7, where the one licon at the top of the p node lies
    const auto text = replaced(replaced(edited(cases + "inv_1.stick", "contact n 2", "contact n 2 low"), "contact p 2",
                                        "contact p 2 high"),
                               "strap Y v 2 1 6", "strap Y v 2 1 7");
    const auto result = compact_text(text);
    const auto licon = boxes_on(result.cell, Layer::licon1);
    const auto n_diff = diffusion(result.cell, false);
    const auto p_diff = diffusion(result.cell, true);
    ASSERT_EQ(n_diff.size(), 1u);
    ASSERT_EQ(p_diff.size(), 1u);

    const auto low = only(licon, [](const Box& box) { return box.net == "Y" && !in_p_row(box); });
    ASSERT_EQ(low.size(), 1u);
    const Coord rail_top = rule("rail_li_width") / 2;
    EXPECT_EQ(low[0].rect.y0, rail_top + rule("li_space") + rule("li_licon_enclosure_dir"));
    EXPECT_GT(low[0].rect.y0, n_diff[0].rect.y0 + rule("licon_diff_enclosure_dir"));

    const auto high = only(licon, [](const Box& box) { return box.net == "Y" && in_p_row(box); });
    ASSERT_EQ(high.size(), 1u);
    EXPECT_EQ(high[0].rect.y1, p_diff[0].rect.y1 - rule("licon_diff_enclosure_dir"));
}

// tight compaction: each rule between columns is met exactly somewhere

TEST(CompactTight, LiconGateSpace)
{
    const auto single = compact_file(cases + "inv_1.stick");
    const auto diff_licon = only(boxes_on(single.cell, Layer::licon1), [](const Box& box) { return !in_npc(box); });
    EXPECT_EQ(least_gap_between(diff_licon, boxes_on(single.cell, Layer::poly)), rule("licon_gate_space"));

    // the VGND contact column sits one licon-to-gate pitch left of the gate
    const auto vgnd = only(diff_licon, [](const Box& box) { return box.net == "VGND"; });
    const auto gates = gate_centres(single.cell, false);
    ASSERT_FALSE(vgnd.empty());
    ASSERT_EQ(gates.size(), 1u);
    EXPECT_EQ(gates[0] - (vgnd[0].rect.x0 + vgnd[0].rect.x1) / 2, licon_gate_pitch());

    // two gates with a contact between them
    const auto folded = compact_file(cases + "inv_2.stick");
    for (bool p_row : {false, true}) {
        const auto centres = gate_centres(folded.cell, p_row);
        ASSERT_EQ(centres.size(), 2u);
        EXPECT_EQ(centres[1] - centres[0], 2 * licon_gate_pitch());
    }
}

TEST(CompactTight, PolySpace)
{
    const auto result = compact_file(cases + "nand2_1.stick");
    EXPECT_EQ(least_gap_apart(boxes_on(result.cell, Layer::poly)), rule("poly_space"));
}

TEST(CompactTight, DiffSpace)
{
    const auto result = compact_file(cases + "p_row_cut.stick");
    EXPECT_EQ(least_gap_apart(boxes_on(result.cell, Layer::diff)), rule("diff_space"));
}

TEST(CompactTight, LiSpace)
{
    const auto result = compact_file(cases + "inv_1.stick");
    EXPECT_EQ(least_gap_apart(boxes_on(result.cell, Layer::li1)), rule("li_space"));
}

TEST(CompactTight, PolyDiffSpace)
{
    const auto result = compact_file(cases + "bar_by_tall_ndiff.stick");
    const auto n_diff = diffusion(result.cell, false);
    const auto bars = only(boxes_on(result.cell, Layer::poly), [](const Box& box) { return box.net == "B"; });
    EXPECT_EQ(least_gap_between(bars, n_diff), rule("poly_diff_space"));
}

// the poly licon sits above the n diffusion's top, so the least legal gap is corner to corner and the
// compactor can meet it only to the grid: one grid step closer in x breaks it
TEST(CompactTight, PolyconDiffSpace)
{
    const auto result = compact_file(cases + "polycon_by_tall_ndiff.stick");
    const auto n_diff = diffusion(result.cell, false);
    ASSERT_EQ(n_diff.size(), 1u);
    const auto poly_licon =
        only(boxes_on(result.cell, Layer::licon1), [](const Box& box) { return in_npc(box) && box.net == "B"; });
    ASSERT_EQ(poly_licon.size(), 1u);
    const Rect& licon = poly_licon[0].rect;
    const Rect& diff = n_diff[0].rect;
    ASSERT_GT(licon.y0, diff.y1);
    ASSERT_GT(licon.x0, diff.x1);

    const double distance = gap(licon, diff);
    EXPECT_GE(distance, rule("polycon_diff_space"));
    Rect closer = licon;
    closer.x0 -= whorl::geom::grid;
    closer.x1 -= whorl::geom::grid;
    EXPECT_LT(gap(closer, diff), rule("polycon_diff_space")) << "the gap " << distance << " has slack";
}

// a p diffusion starts no lower than the nwell enclosure, and a poly licon ends inside the npc band,
// so polycon_pdiff_space is met in y by the template and never pushes a column
TEST(CompactTight, TemplateHoldsPolyconPdiffSpace)
{
    const Coord licon_top = rule("npc_y0") + rule("npc_licon_enclosure") + rule("licon_size");
    const Coord p_diff_bottom = rule("nwell_y0") + rule("nwell_pdiff_enclosure");
    EXPECT_GE(p_diff_bottom - licon_top, rule("polycon_pdiff_space"));
}

// legality

TEST(CompactLegal, SpacingOnEveryCell)
{
    for (const auto& path : every_cell()) {
        SCOPED_TRACE(path);
        const auto result = compact_file(path);
        const auto faults = spacing_faults(result.cell);
        EXPECT_TRUE(faults.empty()) << listed(faults);
    }
}

TEST(CompactLegal, SpacingMeasureCatchesOneStepShort)
{
    const auto result = compact_file(cases + "inv_1.stick");
    ASSERT_TRUE(spacing_faults(result.cell).empty());

    // the Y strap one step toward the A pin stub, which sits exactly li_space from it
    Cell closer = result.cell;
    for (auto& box : closer.boxes)
        if (box.layer == Layer::li1 && box.net == "Y") {
            box.rect.x0 -= whorl::geom::grid;
            box.rect.x1 -= whorl::geom::grid;
        }
    EXPECT_EQ(spacing_faults(closer).size(), 1u) << listed(spacing_faults(closer));
}

// errors

TEST(CompactErrors, StrapAcrossAnotherNetsContact)
{
    const std::string path = cases + "inv_2.stick";
    const auto message = compact_error(edited(path, "contact n 2 low", "contact n 2"));
    ASSERT_FALSE(message.empty()) << "compacted";
    EXPECT_NE(message.find("strap of Y (line " + std::to_string(line_of(path, "strap Y h 2 0 4")) + ")"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("li1 of VGND at column 2"), std::string::npos) << message;
    EXPECT_NE(message.find("collide"), std::string::npos) << message;
}

TEST(CompactErrors, SplitGateWithoutPolyContact)
{
    const auto message = compact_error(edited(cases + "polycon_by_tall_ndiff.stick", "polycon B 3 3", ""));
    ASSERT_FALSE(message.empty()) << "compacted";
    EXPECT_NE(message.find("split gate at column 3 has no poly contact and no bar"), std::string::npos) << message;
}

TEST(CompactErrors, SharedGateWithoutPolyContact)
{
    const auto message = compact_error(edited(cases + "inv_1.stick", "polycon A 1 4", ""));
    ASSERT_FALSE(message.empty()) << "compacted";
    EXPECT_NE(message.find("gate at column 1 reaches no poly contact"), std::string::npos) << message;
}

TEST(CompactErrors, GateWidthBelowTheLeast)
{
    // the strap reaches track 7, so that it meets the contact of the narrowest p node
    const std::string base = replaced(read_text(cases + "inv_1.stick"), "strap Y v 2 1 6", "strap Y v 2 1 7");
    const Coord n_least = rule("nfet_width_min");
    const Coord p_least = rule("pfet_width_min");

    EXPECT_EQ(compact_error(replaced(base, "n VGND A:640 Y", "n VGND A:" + std::to_string(n_least) + " Y")), "");
    const auto n_short = compact_error(replaced(base, "n VGND A:640 Y", "n VGND A:" + std::to_string(n_least - whorl::geom::grid) + " Y"));
    EXPECT_NE(n_short.find("below the least " + std::to_string(n_least)), std::string::npos) << n_short;

    EXPECT_EQ(compact_error(replaced(base, "p VPWR A:840 Y", "p VPWR A:" + std::to_string(p_least) + " Y")), "");
    const auto p_short = compact_error(replaced(base, "p VPWR A:840 Y", "p VPWR A:" + std::to_string(p_least - whorl::geom::grid) + " Y"));
    EXPECT_NE(p_short.find("below the least " + std::to_string(p_least)), std::string::npos) << p_short;
}

TEST(CompactErrors, PinOnNoLi1OfItsNet)
{
    const std::string path = cases + "inv_1.stick";
    const int line = line_of(path, "pin A 1 4");

    const auto off_track = compact_error(edited(path, "pin A 1 4", "pin A 1 6"));
    EXPECT_EQ(off_track.rfind(origin + ":" + std::to_string(line) + ": ", 0), 0u) << off_track;
    EXPECT_NE(off_track.find("pin A at column 1 track 6 is on no li1 of its net"), std::string::npos) << off_track;

    const auto off_column = compact_error(edited(path, "pin A 1 4", "pin A 0 4"));
    EXPECT_EQ(off_column.rfind(origin + ":" + std::to_string(line) + ": ", 0), 0u) << off_column;
    EXPECT_NE(off_column.find("pin A at column 0 track 4 is on no li1 of its net"), std::string::npos) << off_column;
}

// determinism

TEST(CompactDeterminism, TwoRunsGiveIdenticalBoxes)
{
    for (const auto& path : {xor2, xnor2}) {
        SCOPED_TRACE(path);
        const auto first = compact_file(path);
        const auto second = compact_file(path);
        EXPECT_EQ(first.report.sites, second.report.sites);
        EXPECT_EQ(first.report.reached, second.report.reached);
        ASSERT_EQ(first.cell.boxes.size(), second.cell.boxes.size());
        for (size_t i = 0; i < first.cell.boxes.size(); ++i) {
            const Box& a = first.cell.boxes[i];
            const Box& b = second.cell.boxes[i];
            EXPECT_TRUE(a.layer == b.layer && a.net == b.net && a.rect.x0 == b.rect.x0 && a.rect.y0 == b.rect.y0 &&
                        a.rect.x1 == b.rect.x1 && a.rect.y1 == b.rect.y1)
                << "box " << i;
        }
        ASSERT_EQ(first.cell.labels.size(), second.cell.labels.size());
        for (size_t i = 0; i < first.cell.labels.size(); ++i) {
            EXPECT_EQ(first.cell.labels[i].text, second.cell.labels[i].text);
            EXPECT_EQ(first.cell.labels[i].at.x, second.cell.labels[i].at.x);
            EXPECT_EQ(first.cell.labels[i].at.y, second.cell.labels[i].at.y);
        }
    }
}

// cases that first failed and were mended in the source

// the p and n rows are compacted apart, so the p row's cut must not spread the n row's gates
TEST(CompactFixed, DotColumnsDoNotPushTheNRow)
{
    const auto result = compact_file(cases + "p_row_cut.stick");
    const auto n_gates = gate_centres(result.cell, false);
    ASSERT_EQ(n_gates.size(), 2u);
    EXPECT_EQ(n_gates[1] - n_gates[0], 2 * licon_gate_pitch());

    const Coord contact_end = rule("licon_size") / 2 + rule("licon_diff_enclosure");
    const auto p_gates = gate_centres(result.cell, true);
    ASSERT_EQ(p_gates.size(), 2u);
    EXPECT_EQ(p_gates[1] - p_gates[0], 2 * licon_gate_pitch() + 2 * contact_end + rule("diff_space"));
}

TEST(CompactFixed, BarJoinedGatesKeepPolySpace)
{
    const auto result = compact_file(cases + "series_fingers.stick");
    for (bool p_row : {false, true}) {
        const auto centres = gate_centres(result.cell, p_row);
        ASSERT_EQ(centres.size(), 2u) << (p_row ? "p" : "n") << " row: the gates of A lie on one another";
        EXPECT_GE(centres[1] - centres[0], rule("gate_length") + rule("poly_space"));
    }
}

// without the strap up from the contact of Y at column 0, the contact's li1 ends 100 nm below the Y strap on track 2
TEST(CompactFixed, SameNetLi1GapBelowLiSpace)
{
    const std::string text = edited(cases + "inv_2.stick", "strap Y v 0 1 2", "");
    const auto message = compact_error(text);
    if (!message.empty()) return;
    const auto result = compact_text(text);
    const auto faults = spacing_faults(result.cell);
    EXPECT_TRUE(faults.empty()) << listed(faults);
}

// tracks 0 and 8 lie 15 nm from the li1 rails, so no strap of a signal can use them
TEST(CompactFixed, SignalStrapOnARailTrackStops)
{
    const std::string path = cases + "inv_1.stick";
    const std::string line = std::to_string(line_of(path, "strap Y v 2 1 6"));
    for (const char* strap : {"strap Y v 2 0 6", "strap Y v 2 1 8"}) {
        SCOPED_TRACE(strap);
        const auto message = compact_error(edited(path, "strap Y v 2 1 6", strap));
        EXPECT_FALSE(message.empty()) << "compacted";
        EXPECT_TRUE(message.find(origin + ":" + line + ":") != std::string::npos ||
                    message.find("(line " + line + ")") != std::string::npos)
            << message;
    }
}

TEST(CompactFixed, GateFaultsNameTheirRow)
{
    const std::string split_path = cases + "polycon_by_tall_ndiff.stick";
    const std::string p_line = std::to_string(line_of(split_path, "p VPWR A:840 Y B:840 VPWR A:840 Y"));
    const auto split = compact_error(edited(split_path, "polycon B 3 3", ""));
    EXPECT_EQ(split.rfind(origin + ":" + p_line + ": ", 0), 0u) << split;

    const std::string path = cases + "inv_1.stick";
    const std::string n_line = std::to_string(line_of(path, "n VGND A:640 Y"));
    const auto narrow = compact_error(edited(path, "n VGND A:640 Y", "n VGND A:355 Y"));
    EXPECT_EQ(narrow.rfind(origin + ":" + n_line + ": ", 0), 0u) << narrow;
}

// A's column does not move in any round, yet its stub goes to the farther track once Y's stub swings
TEST(CompactFixed, SettledPinKeepsTheNearestTrack)
{
    const auto result = compact_file(cases + "inv_1.stick");
    const auto pad = only(boxes_on(result.cell, Layer::licon1), [](const Box& box) { return box.net == "A"; });
    ASSERT_EQ(pad.size(), 1u);
    const Coord column = (pad[0].rect.x0 + pad[0].rect.x1) / 2;
    const Coord x0 = rule("track_x0");
    const Coord pitch = rule("track_x_pitch");
    const Coord nearest = x0 + std::max<Coord>(0, (column - x0 + pitch / 2) / pitch) * pitch;
    for (const auto& label : result.cell.labels) {
        if (label.layer == Layer::li1_label && label.text == "A") {
            EXPECT_EQ(label.at.x, nearest) << "column at x " << column;
        }
    }
}

}  // namespace
