#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check/check.h"
#include "geom/geom.h"
#include "geom/mag_read.h"
#include "rules/rules.h"

namespace {

using whorl::check::Check;
using whorl::check::Kind;
using whorl::check::Report;
using whorl::check::Violation;
using whorl::geom::Cell;
using whorl::geom::Coord;
using whorl::geom::Layer;
using whorl::geom::Rect;
using whorl::rules::Table;

const std::string source = WHORL_SOURCE_DIR;
const std::string lambda_cases = source + "/tests/cases/lambda/";

const Table& sky130()
{
    static const Table table = Table::load(source + "/rules/sky130_hs.rules");
    return table;
}

const Table& lambda()
{
    static const Table table = Table::load(source + "/rules/scmos_lambda.rules");
    return table;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

Cell cell_of(std::initializer_list<std::pair<Layer, Rect>> boxes)
{
    Cell cell;
    cell.name = "case";
    for (const auto& [layer, rect] : boxes) cell.add(layer, rect);
    return cell;
}

Report run_one(const Cell& cell, const Table& table, const Check& check)
{
    return whorl::check::run(cell, table, {check});
}

// the one violation of a report, or a failure
Violation only(const Report& report)
{
    EXPECT_EQ(report.violations.size(), 1u) << whorl::check::format(report);
    return report.violations.empty() ? Violation{} : report.violations.front();
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

const Check li_width{Kind::width, "li1", "", "", "li_width"};
const Check li_space{Kind::space, "li1", "", "", "li_space"};
const Check li_area{Kind::area, "li1", "", "", "li_min_area"};
const Check m1_around_mcon{Kind::enclosure, "mcon", "met1", "", "met1_mcon_enclosure"};
const Check m1_around_mcon_one_way{Kind::enclosure_one_direction, "mcon", "met1", "", "met1_mcon_enclosure_dir"};
const Check npc_around_licon{Kind::enclosure, "licon1", "npc", "", "npc_licon_enclosure"};
const Check mcon_size{Kind::size, "mcon", "", "", "mcon_size"};
const Check poly_past_gate{Kind::extension, "gate", "poly", "diff", "poly_gate_overhang"};
const Check contact_to_gate{Kind::space, "diff_contact", "gate", "", "licon_gate_space"};
const Check poly_to_diff{Kind::space, "poly_field", "diff", "", "poly_diff_space", true};

// width

TEST(CheckWidth, AtTheRuleAndOneGridStepEitherSide)
{
    EXPECT_TRUE(run_one(cell_of({{Layer::li1, {0, 0, 170, 1000}}}), sky130(), li_width).violations.empty());
    EXPECT_TRUE(run_one(cell_of({{Layer::li1, {0, 0, 175, 1000}}}), sky130(), li_width).violations.empty());
    Violation thin = only(run_one(cell_of({{Layer::li1, {0, 0, 165, 1000}}}), sky130(), li_width));
    EXPECT_EQ(thin.rule, "li.1");
    EXPECT_EQ(thin.layers, "li1");
    EXPECT_DOUBLE_EQ(thin.measured, 165);
    EXPECT_EQ(thin.box.x0, 0);
    EXPECT_EQ(thin.box.x1, 165);
}

TEST(CheckWidth, HorizontalAsVertical)
{
    EXPECT_TRUE(run_one(cell_of({{Layer::li1, {0, 0, 1000, 170}}}), sky130(), li_width).violations.empty());
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::li1, {0, 0, 1000, 165}}}), sky130(), li_width)).measured, 165);
}

TEST(CheckWidth, DiagonalNeckIsEuclidean)
{
    // two squares overlapping at a corner: the neck runs between the two concave corners
    auto neck = [](Coord dx, Coord dy) {
        return cell_of({{Layer::li1, {0, 0, 400, 400}}, {Layer::li1, {400 - dx, 400 - dy, 800 - dx, 800 - dy}}});
    };
    EXPECT_TRUE(run_one(neck(80, 150), sky130(), li_width).violations.empty());   // exactly 170
    EXPECT_TRUE(run_one(neck(85, 150), sky130(), li_width).violations.empty());
    EXPECT_NEAR(only(run_one(neck(75, 150), sky130(), li_width)).measured, std::hypot(75, 150), 1e-9);
    EXPECT_NEAR(only(run_one(neck(80, 145), sky130(), li_width)).measured, std::hypot(80, 145), 1e-9);
}

TEST(CheckWidth, LeastOfUnequalArmsInBothOrders)
{
    // an L of a thin arm and a thicker one, each order
    Cell thin_first = cell_of({{Layer::li1, {0, 0, 165, 1000}}, {Layer::li1, {0, 0, 1000, 160}}});
    Cell thin_last = cell_of({{Layer::li1, {0, 0, 160, 1000}}, {Layer::li1, {0, 0, 1000, 165}}});
    EXPECT_DOUBLE_EQ(only(run_one(thin_first, sky130(), li_width)).measured, 160);
    EXPECT_DOUBLE_EQ(only(run_one(thin_last, sky130(), li_width)).measured, 160);
}

TEST(CheckWidth, LambdaAtTheRuleAndOneUnitUnder)
{
    const Check metal{Kind::width, "metal1", "", "", "metal1_width"};
    EXPECT_TRUE(run_one(cell_of({{Layer::met1, {0, 0, 3, 20}}}), lambda(), metal).violations.empty());
    EXPECT_TRUE(run_one(cell_of({{Layer::met1, {0, 0, 4, 20}}}), lambda(), metal).violations.empty());
    Violation thin = only(run_one(cell_of({{Layer::met1, {0, 0, 2, 20}}}), lambda(), metal));
    EXPECT_EQ(thin.rule, "7.1");
    EXPECT_DOUBLE_EQ(thin.measured, 2);
}

// spacing

TEST(CheckSpace, AtTheRuleAndOneGridStepEitherSide)
{
    auto pair = [](Coord gap) {
        return cell_of({{Layer::li1, {0, 0, 200, 1000}}, {Layer::li1, {200 + gap, 0, 400 + gap, 1000}}});
    };
    EXPECT_TRUE(run_one(pair(170), sky130(), li_space).violations.empty());
    EXPECT_TRUE(run_one(pair(175), sky130(), li_space).violations.empty());
    Violation close = only(run_one(pair(165), sky130(), li_space));
    EXPECT_EQ(close.rule, "li.3");
    EXPECT_DOUBLE_EQ(close.measured, 165);
    EXPECT_EQ(close.box.x0, 200);
    EXPECT_EQ(close.box.x1, 365);
    EXPECT_EQ(close.box.y0, 0);
    EXPECT_EQ(close.box.y1, 1000);
}

TEST(CheckSpace, CornerToCornerIsEuclidean)
{
    auto diagonal = [](Coord dx, Coord dy) {
        return cell_of({{Layer::li1, {0, 0, 300, 300}}, {Layer::li1, {300 + dx, 300 + dy, 600 + dx, 600 + dy}}});
    };
    // 0.13 um in x and in y is 0.184 um apart, legal
    EXPECT_TRUE(run_one(diagonal(130, 130), sky130(), li_space).violations.empty());
    EXPECT_TRUE(run_one(diagonal(80, 150), sky130(), li_space).violations.empty());   // exactly 170
    EXPECT_TRUE(run_one(diagonal(150, 80), sky130(), li_space).violations.empty());
    EXPECT_NEAR(only(run_one(diagonal(75, 150), sky130(), li_space)).measured, std::hypot(75, 150), 1e-9);
    EXPECT_NEAR(only(run_one(diagonal(150, 75), sky130(), li_space)).measured, std::hypot(75, 150), 1e-9);
    EXPECT_NEAR(only(run_one(diagonal(120, 120), sky130(), li_space)).measured, std::hypot(120, 120), 1e-9);
}

TEST(CheckSpace, LeastOfUnequalGapsInBothOrders)
{
    // one bar faces a step: 150 at the bottom and 160 at the top, then the other way round
    auto stepped = [](Coord low_gap, Coord high_gap) {
        return cell_of({{Layer::li1, {0, 0, 200, 1000}},
                        {Layer::li1, {200 + low_gap, 0, 800, 500}},
                        {Layer::li1, {200 + high_gap, 500, 800, 1000}}});
    };
    EXPECT_DOUBLE_EQ(only(run_one(stepped(150, 160), sky130(), li_space)).measured, 150);
    EXPECT_DOUBLE_EQ(only(run_one(stepped(160, 150), sky130(), li_space)).measured, 150);
}

TEST(CheckSpace, EachPairOfShapesOnce)
{
    Cell three = cell_of({{Layer::li1, {0, 0, 200, 1000}},
                          {Layer::li1, {360, 0, 560, 1000}},
                          {Layer::li1, {725, 0, 925, 1000}}});
    Report report = run_one(three, sky130(), li_space);
    ASSERT_EQ(report.violations.size(), 2u) << whorl::check::format(report);
    EXPECT_DOUBLE_EQ(report.violations[0].measured, 160);
    EXPECT_DOUBLE_EQ(report.violations[1].measured, 165);
}

TEST(CheckSpace, NotchWithinOneShape)
{
    // a U whose arms stand 170, then 165, apart
    auto u_shape = [](Coord gap) {
        return cell_of({{Layer::li1, {0, 0, 600 + gap, 200}},
                        {Layer::li1, {0, 0, 300, 800}},
                        {Layer::li1, {300 + gap, 0, 600 + gap, 800}}});
    };
    EXPECT_TRUE(run_one(u_shape(170), sky130(), li_space).violations.empty());
    Violation notch = only(run_one(u_shape(165), sky130(), li_space));
    EXPECT_DOUBLE_EQ(notch.measured, 165);
    EXPECT_EQ(notch.box.y0, 200);
    EXPECT_EQ(notch.box.y1, 800);
}

TEST(CheckSpace, ConnectedShapesAreNotSpaced)
{
    // abutting and overlapping rectangles are one shape
    Cell joined = cell_of({{Layer::li1, {0, 0, 200, 1000}}, {Layer::li1, {200, 400, 600, 600}}});
    EXPECT_TRUE(run_one(joined, sky130(), li_space).violations.empty());
}

TEST(CheckSpace, LambdaAtTheRuleAndOneUnitUnder)
{
    const Check poly{Kind::space, "poly", "", "", "poly_space"};
    auto pair = [](Coord gap) { return cell_of({{Layer::poly, {0, 0, 2, 20}}, {Layer::poly, {2 + gap, 0, 4 + gap, 20}}}); };
    EXPECT_TRUE(run_one(pair(2), lambda(), poly).violations.empty());
    EXPECT_TRUE(run_one(pair(3), lambda(), poly).violations.empty());
    Violation close = only(run_one(pair(1), lambda(), poly));
    EXPECT_EQ(close.rule, "3.2");
    EXPECT_DOUBLE_EQ(close.measured, 1);
}

TEST(CheckSpace, LambdaCornerToCorner)
{
    // 2.3 from n-active to the n-well: a 3-4-5 diagonal is exactly 5 lambda
    const Check well{Kind::space, "nactive", "nwell", "", "active_well_space"};
    auto diagonal = [](Coord dx, Coord dy) {
        return cell_of({{Layer::diff, {0, 0, 6, 6}},
                        {Layer::nsdm, {-2, -2, 8, 8}},
                        {Layer::nwell, {6 + dx, 6 + dy, 30 + dx, 30 + dy}}});
    };
    EXPECT_TRUE(run_one(diagonal(3, 4), lambda(), well).violations.empty());
    EXPECT_TRUE(run_one(diagonal(4, 3), lambda(), well).violations.empty());
    EXPECT_NEAR(only(run_one(diagonal(3, 3), lambda(), well)).measured, std::hypot(3, 3), 1e-9);
    EXPECT_NEAR(only(run_one(diagonal(2, 4), lambda(), well)).measured, std::hypot(2, 4), 1e-9);
}

TEST(CheckSpace, TwoLayersTouchingAndOverlapping)
{
    // a diffusion contact against the gate: at the rule, a step under, abutting, overlapping
    auto contact_at = [](Coord gap) {
        return cell_of({{Layer::diff, {0, 0, 1000, 500}},
                        {Layer::poly, {500, -200, 650, 700}},
                        {Layer::licon1, {500 - gap - 170, 165, 500 - gap, 335}}});
    };
    EXPECT_TRUE(run_one(contact_at(50), sky130(), contact_to_gate).violations.empty());
    EXPECT_TRUE(run_one(contact_at(55), sky130(), contact_to_gate).violations.empty());
    Violation close = only(run_one(contact_at(45), sky130(), contact_to_gate));
    EXPECT_EQ(close.rule, "licon.11");
    EXPECT_EQ(close.layers, "diff_contact,gate");
    EXPECT_DOUBLE_EQ(close.measured, 45);
    EXPECT_DOUBLE_EQ(only(run_one(contact_at(0), sky130(), contact_to_gate)).measured, 0);
    EXPECT_DOUBLE_EQ(only(run_one(contact_at(-20), sky130(), contact_to_gate)).measured, 0);
}

TEST(CheckSpace, PolyCrossingDiffusionIsNoSpacing)
{
    // poly.4 holds between poly on the field and diffusion, so a gate is no error
    Cell gate = cell_of({{Layer::diff, {0, 0, 1000, 500}}, {Layer::poly, {400, -130, 550, 630}}});
    EXPECT_TRUE(run_one(gate, sky130(), poly_to_diff).violations.empty());

    auto beside = [](Coord gap) {
        return cell_of({{Layer::diff, {0, 0, 1000, 500}}, {Layer::poly, {1000 + gap, -130, 1150 + gap, 630}}});
    };
    EXPECT_TRUE(run_one(beside(75), sky130(), poly_to_diff).violations.empty());
    EXPECT_DOUBLE_EQ(only(run_one(beside(70), sky130(), poly_to_diff)).measured, 70);
}

// enclosure

TEST(CheckEnclosure, AtTheRuleAndOneGridStepEitherSide)
{
    auto around = [](Coord margin) {
        return cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {-margin, -margin, 170 + margin, 170 + margin}}});
    };
    EXPECT_TRUE(run_one(around(30), sky130(), m1_around_mcon).violations.empty());
    EXPECT_TRUE(run_one(around(35), sky130(), m1_around_mcon).violations.empty());
    Violation tight = only(run_one(around(25), sky130(), m1_around_mcon));
    EXPECT_EQ(tight.rule, "m1.4");
    EXPECT_EQ(tight.layers, "mcon,met1");
    EXPECT_DOUBLE_EQ(tight.measured, 25);
}

TEST(CheckEnclosure, LeastSideInBothOrders)
{
    Cell left_tight = cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {-25, -100, 210, 270}}});
    Cell right_tight = cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {-40, -100, 195, 270}}});
    EXPECT_DOUBLE_EQ(only(run_one(left_tight, sky130(), m1_around_mcon)).measured, 25);
    EXPECT_DOUBLE_EQ(only(run_one(right_tight, sky130(), m1_around_mcon)).measured, 25);
}

TEST(CheckEnclosure, ConcaveCornerIsEuclidean)
{
    // npc with a notch whose inner corner lies diagonally off the contact's corner
    auto notched = [](Coord dx, Coord dy) {
        return cell_of({{Layer::licon1, {0, 0, 170, 170}},
                        {Layer::npc, {-200, -200, 400, 170 + dy}},
                        {Layer::npc, {-200, -200, 170 + dx, 400}}});
    };
    EXPECT_TRUE(run_one(notched(60, 80), sky130(), npc_around_licon).violations.empty());   // exactly 100
    EXPECT_TRUE(run_one(notched(80, 60), sky130(), npc_around_licon).violations.empty());
    EXPECT_NEAR(only(run_one(notched(60, 75), sky130(), npc_around_licon)).measured, std::hypot(60, 75), 1e-9);
    EXPECT_NEAR(only(run_one(notched(55, 80), sky130(), npc_around_licon)).measured, std::hypot(55, 80), 1e-9);
}

TEST(CheckEnclosure, OutsideOrUncoveredIsZero)
{
    Cell off = cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {20, -30, 200, 200}}});
    Violation part = only(run_one(off, sky130(), m1_around_mcon));
    EXPECT_DOUBLE_EQ(part.measured, 0);
    EXPECT_EQ(part.box.x0, 0);
    EXPECT_EQ(part.box.x1, 20);

    Cell bare = cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {500, 500, 900, 900}}});
    EXPECT_DOUBLE_EQ(only(run_one(bare, sky130(), m1_around_mcon)).measured, 0);
}

TEST(CheckEnclosure, LambdaAtTheRuleAndOneUnitUnder)
{
    const Check metal{Kind::enclosure, "contact", "metal1", "", "metal1_contact_enclosure"};
    auto around = [](Coord margin) {
        return cell_of({{Layer::licon1, {0, 0, 2, 2}}, {Layer::met1, {-margin, -margin, 2 + margin, 2 + margin}}});
    };
    EXPECT_TRUE(run_one(around(1), lambda(), metal).violations.empty());
    EXPECT_TRUE(run_one(around(2), lambda(), metal).violations.empty());
    Violation flush = only(run_one(around(0), lambda(), metal));
    EXPECT_EQ(flush.rule, "7.3");
    EXPECT_DOUBLE_EQ(flush.measured, 0);
}

TEST(CheckEnclosureOneDirection, EitherPairOfOppositeSides)
{
    // m1.5: 60 on both sides in x or on both sides in y
    auto around = [](Coord west, Coord east, Coord south, Coord north) {
        return cell_of({{Layer::mcon, {0, 0, 170, 170}}, {Layer::met1, {-west, -south, 170 + east, 170 + north}}});
    };
    EXPECT_TRUE(run_one(around(60, 60, 30, 30), sky130(), m1_around_mcon_one_way).violations.empty());
    EXPECT_TRUE(run_one(around(30, 30, 60, 60), sky130(), m1_around_mcon_one_way).violations.empty());
    EXPECT_TRUE(run_one(around(65, 60, 0, 0), sky130(), m1_around_mcon_one_way).violations.empty());

    Violation short_x = only(run_one(around(55, 80, 30, 30), sky130(), m1_around_mcon_one_way));
    EXPECT_EQ(short_x.rule, "m1.5");
    EXPECT_DOUBLE_EQ(short_x.measured, 55);
    EXPECT_DOUBLE_EQ(only(run_one(around(80, 55, 30, 30), sky130(), m1_around_mcon_one_way)).measured, 55);
    EXPECT_DOUBLE_EQ(only(run_one(around(30, 30, 55, 80), sky130(), m1_around_mcon_one_way)).measured, 55);
    EXPECT_DOUBLE_EQ(only(run_one(around(30, 30, 80, 55), sky130(), m1_around_mcon_one_way)).measured, 55);

    // the better of the two directions is reported
    EXPECT_DOUBLE_EQ(only(run_one(around(50, 50, 40, 40), sky130(), m1_around_mcon_one_way)).measured, 50);
    EXPECT_DOUBLE_EQ(only(run_one(around(40, 40, 50, 50), sky130(), m1_around_mcon_one_way)).measured, 50);
}

// extension

TEST(CheckExtension, PolyPastTheGate)
{
    auto gate = [](Coord below, Coord above) {
        return cell_of({{Layer::diff, {0, 0, 1000, 500}}, {Layer::poly, {400, -below, 550, 500 + above}}});
    };
    EXPECT_TRUE(run_one(gate(130, 130), sky130(), poly_past_gate).violations.empty());
    EXPECT_TRUE(run_one(gate(135, 135), sky130(), poly_past_gate).violations.empty());
    Violation short_end = only(run_one(gate(125, 200), sky130(), poly_past_gate));
    EXPECT_EQ(short_end.rule, "poly.8");
    EXPECT_EQ(short_end.layers, "gate,poly");
    EXPECT_DOUBLE_EQ(short_end.measured, 125);
    EXPECT_DOUBLE_EQ(only(run_one(gate(200, 125), sky130(), poly_past_gate)).measured, 125);
    EXPECT_DOUBLE_EQ(only(run_one(gate(0, 200), sky130(), poly_past_gate)).measured, 0);
}

TEST(CheckExtension, DiffusionPastTheGate)
{
    const Check diff_past_gate{Kind::extension, "gate", "diff", "poly", "diff_gate_overhang"};
    auto gate = [](Coord left, Coord right) {
        return cell_of({{Layer::diff, {0, 0, left + 150 + right, 500}}, {Layer::poly, {left, -130, left + 150, 630}}});
    };
    EXPECT_TRUE(run_one(gate(250, 250), sky130(), diff_past_gate).violations.empty());
    EXPECT_DOUBLE_EQ(only(run_one(gate(245, 300), sky130(), diff_past_gate)).measured, 245);
    EXPECT_DOUBLE_EQ(only(run_one(gate(300, 245), sky130(), diff_past_gate)).measured, 245);
}

TEST(CheckExtension, LambdaAtTheRuleAndOneUnitUnder)
{
    const Check extension{Kind::extension, "gate", "poly", "active", "poly_gate_extension"};
    auto gate = [](Coord below) { return cell_of({{Layer::diff, {0, 0, 12, 6}}, {Layer::poly, {5, -below, 7, 8}}}); };
    EXPECT_TRUE(run_one(gate(2), lambda(), extension).violations.empty());
    Violation short_end = only(run_one(gate(1), lambda(), extension));
    EXPECT_EQ(short_end.rule, "3.3");
    EXPECT_DOUBLE_EQ(short_end.measured, 1);
}

// size and area

TEST(CheckSize, ExactSquareOnly)
{
    EXPECT_TRUE(run_one(cell_of({{Layer::mcon, {0, 0, 170, 170}}}), sky130(), mcon_size).violations.empty());
    Violation small = only(run_one(cell_of({{Layer::mcon, {0, 0, 165, 170}}}), sky130(), mcon_size));
    EXPECT_EQ(small.rule, "ct.1");
    EXPECT_DOUBLE_EQ(small.measured, 165);
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::mcon, {0, 0, 170, 175}}}), sky130(), mcon_size)).measured, 175);
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::mcon, {0, 0, 175, 170}}}), sky130(), mcon_size)).measured, 175);
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::mcon, {0, 0, 165, 175}}}), sky130(), mcon_size)).measured, 165);
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::mcon, {0, 0, 175, 165}}}), sky130(), mcon_size)).measured, 165);
}

TEST(CheckSize, LambdaContact)
{
    const Check contact{Kind::size, "contact", "", "", "contact_size"};
    EXPECT_TRUE(run_one(cell_of({{Layer::licon1, {0, 0, 2, 2}}}), lambda(), contact).violations.empty());
    EXPECT_EQ(only(run_one(cell_of({{Layer::licon1, {0, 0, 2, 3}}}), lambda(), contact)).rule, "6.1");
    EXPECT_DOUBLE_EQ(only(run_one(cell_of({{Layer::licon1, {0, 0, 1, 2}}}), lambda(), contact)).measured, 1);
}

TEST(CheckArea, AtTheRuleAndOneGridStepUnder)
{
    EXPECT_TRUE(run_one(cell_of({{Layer::li1, {0, 0, 170, 330}}}), sky130(), li_area).violations.empty());
    Violation small = only(run_one(cell_of({{Layer::li1, {0, 0, 170, 325}}}), sky130(), li_area));
    EXPECT_EQ(small.rule, "li.6");
    EXPECT_TRUE(small.area);
    EXPECT_DOUBLE_EQ(small.measured, 170 * 325);
    EXPECT_NE(whorl::check::format(small, "nm").find("li.6 li1 measured 0.05525 rule 0.0561 um2"), std::string::npos);
}

// the derived layers

TEST(CheckLayers, ContactsSplitByWhatTheyLieOn)
{
    // one contact on diffusion, one on poly off the diffusion; licon.5a only sees the first
    const Check diff_around{Kind::enclosure, "diff_contact", "diff", "", "licon_diff_enclosure"};
    const Check poly_around{Kind::enclosure, "poly_contact", "poly", "", "licon_poly_enclosure"};
    Cell cell = cell_of({{Layer::diff, {0, 0, 1000, 500}},
                         {Layer::licon1, {30, 165, 200, 335}},
                         {Layer::poly, {1200, 0, 1500, 500}},
                         {Layer::licon1, {1250, 165, 1420, 335}}});
    EXPECT_DOUBLE_EQ(only(run_one(cell, sky130(), diff_around)).measured, 30);
    EXPECT_TRUE(run_one(cell, sky130(), poly_around).violations.empty());
}

TEST(CheckLayers, WellAroundPDiffusion)
{
    const Check well{Kind::enclosure, "pdiff", "nwell", "", "nwell_pdiff_enclosure"};
    auto inside = [](Coord margin) {
        return cell_of({{Layer::diff, {0, 0, 1000, 500}},
                        {Layer::psdm, {-200, -200, 1200, 700}},
                        {Layer::nwell, {-margin, -margin, 1000 + margin, 500 + margin}}});
    };
    EXPECT_TRUE(run_one(inside(180), sky130(), well).violations.empty());
    EXPECT_DOUBLE_EQ(only(run_one(inside(175), sky130(), well)).measured, 175);
}

// refusals

TEST(CheckRefuses, UnknownLayer)
{
    Cell cell = cell_of({{Layer::li1, {0, 0, 170, 1000}}});
    std::string message = error_of([&] { whorl::check::run(cell, sky130(), {{Kind::width, "met2", "", "", "met1_width"}}); });
    EXPECT_NE(message.find("names layer 'met2'"), std::string::npos) << message;
    EXPECT_NE(message.find("met1_width"), std::string::npos) << message;

    Cell metal = cell_of({{Layer::met1, {0, 0, 3, 20}}});
    message = error_of([&] { whorl::check::run(metal, lambda(), {{Kind::width, "li1", "", "", "metal1_width"}}); });
    EXPECT_NE(message.find("names layer 'li1'"), std::string::npos) << message;
}

TEST(CheckRefuses, KeyMissingFromTheTable)
{
    Cell cell = cell_of({{Layer::met1, {0, 0, 3, 20}}});
    std::string message = error_of([&] { whorl::check::run(cell, lambda(), {{Kind::width, "metal1", "", "", "met1_width"}}); });
    EXPECT_NE(message.find("no key met1_width"), std::string::npos) << message;
}

TEST(CheckRefuses, EmptyLayout)
{
    Cell empty;
    empty.name = "blank";
    std::string message = error_of([&] { whorl::check::run(empty, sky130()); });
    EXPECT_NE(message.find("blank: empty layout"), std::string::npos) << message;

    // a cell that holds only an outline and labels measures nothing either
    Cell outline = cell_of({{Layer::pr_boundary, {0, 0, 1000, 3330}}, {Layer::met1_pin, {0, 0, 100, 100}}});
    message = error_of([&] { whorl::check::run(outline, sky130()); });
    EXPECT_NE(message.find("empty layout"), std::string::npos) << message;
}

TEST(CheckRefuses, GarbledRuleTable)
{
    std::string text = read_text(source + "/rules/scmos_lambda.rules");
    std::string garbled = text;
    garbled.replace(garbled.find("poly_space                 2"), 30, "poly_space  two");
    std::string message = error_of([&] { Table::parse(garbled, "garbled.rules"); });
    EXPECT_NE(message.find("garbled.rules:"), std::string::npos) << message;

    message = error_of([&] { Table::load(lambda_cases + "garbled.rules"); });
    EXPECT_NE(message.find("garbled.rules:5: expected KEY VALUE KIT_RULE SOURCE"), std::string::npos) << message;
}

TEST(CheckTables, EveryCheckResolves)
{
    // each technology's checks name known layers and keys of the committed tables
    for (const auto& [table, cell] :
         {std::make_pair(&sky130(), cell_of({{Layer::li1, {0, 0, 170, 400}}})),
          std::make_pair(&lambda(), cell_of({{Layer::met1, {0, 0, 3, 20}}}))}) {
        EXPECT_EQ(error_of([&] { whorl::check::run(cell, *table); }), "");
        for (const Check& check : whorl::check::checks_for(table->technology())) EXPECT_TRUE(table->has(check.key)) << check.key;
    }
    EXPECT_EQ(whorl::check::checks_for("scmos").size(), 11u);
}

// rule tables of two technologies

TEST(RuleTableTechnology, LambdaTableHoldsTheTenRules)
{
    const Table& table = lambda();
    EXPECT_EQ(table.technology(), "scmos");
    EXPECT_EQ(table.unit(), "lambda");
    EXPECT_EQ(table.all().size(), 10u);
    const std::vector<std::pair<std::string, std::pair<std::string, long long>>> expected = {
        {"active_width", {"2.1", 3}},        {"active_well_space", {"2.3", 5}},   {"poly_width", {"3.1", 2}},
        {"poly_space", {"3.2", 2}},          {"poly_gate_extension", {"3.3", 2}}, {"contact_size", {"6.1", 2}},
        {"contact_gate_space", {"6.4", 2}},  {"metal1_width", {"7.1", 3}},        {"metal1_space", {"7.2", 3}},
        {"metal1_contact_enclosure", {"7.3", 1}},
    };
    for (const auto& [key, rule] : expected) {
        EXPECT_EQ(table.rule(key).kit_rule, rule.first) << key;
        EXPECT_EQ(table.nm(key), rule.second) << key;
        EXPECT_NE(table.rule(key).source.find("CMOS Layout, DRC and LVS"), std::string::npos) << key;
    }
    EXPECT_EQ(Table::required_keys("scmos").size(), 10u);
}

TEST(RuleTableTechnology, SkyTableIsTheDefault)
{
    EXPECT_EQ(sky130().technology(), "sky130");
    EXPECT_EQ(sky130().unit(), "nm");
    std::string text = "technology sky130\n" + read_text(source + "/rules/sky130_hs.rules");
    EXPECT_EQ(Table::parse(text, "named.rules").nm("licon_gate_space"), 50);
}

TEST(RuleTableTechnology, RequiredKeysFollowTheTechnology)
{
    std::string text = read_text(source + "/rules/scmos_lambda.rules");
    std::string without = text;
    std::size_t at = without.find("poly_gate_extension");
    without.erase(at, without.find('\n', at) - at + 1);
    std::string message = error_of([&] { Table::parse(without, "case.rules"); });
    EXPECT_NE(message.find("missing required keys: poly_gate_extension (technology scmos)"), std::string::npos) << message;

    // the sky130 keys are not asked of a lambda table, nor the lambda keys of a sky130 one
    EXPECT_EQ(error_of([&] { Table::parse(text, "case.rules"); }), "");
    message = error_of([&] { Table::parse("technology sky130\n[rules]\npoly_space 210 poly.2 case\n", "case.rules"); });
    EXPECT_NE(message.find("missing required keys: gate_length"), std::string::npos) << message;
    EXPECT_EQ(message.find("metal1_width"), std::string::npos) << message;
}

TEST(RuleTableTechnology, LambdaUnitsAreWholePositiveNumbers)
{
    std::string text = read_text(source + "/rules/scmos_lambda.rules");
    std::string odd = text;
    odd.replace(odd.find("active_width               3"), 29, "active_width               7");
    EXPECT_EQ(Table::parse(odd, "case.rules").nm("active_width"), 7);

    std::string zero = text;
    zero.replace(zero.find("metal1_contact_enclosure   1"), 28, "metal1_contact_enclosure   0");
    EXPECT_NE(error_of([&] { Table::parse(zero, "case.rules"); }).find("not a positive number of lambda"),
              std::string::npos);

    std::string fraction = text;
    fraction.replace(fraction.find("poly_width                 2"), 29, "poly_width                 1.5");
    EXPECT_NE(error_of([&] { Table::parse(fraction, "case.rules"); }).find("not an integer"), std::string::npos);
}

TEST(RuleTableTechnology, GarbledTechnologyLine)
{
    std::string rules = read_text(source + "/rules/scmos_lambda.rules");
    std::string body = rules.substr(rules.find("[rules]"));

    std::string message = error_of([&] { Table::parse("technology nokit\n" + body, "case.rules"); });
    EXPECT_NE(message.find("case.rules:1: unknown technology 'nokit'"), std::string::npos) << message;

    message = error_of([&] { Table::parse("technology\n" + body, "case.rules"); });
    EXPECT_NE(message.find("case.rules:1: expected technology NAME"), std::string::npos) << message;

    message = error_of([&] { Table::parse("technology scmos\ntechnology scmos\n" + body, "case.rules"); });
    EXPECT_NE(message.find("case.rules:2: second technology line"), std::string::npos) << message;

    message = error_of([&] { Table::parse("[rules]\ngate_length 150 poly.1a case\ntechnology scmos\n", "case.rules"); });
    EXPECT_NE(message.find("technology line after a section"), std::string::npos) << message;
}

// the .mag reader

TEST(MagRead, LambdaInverter)
{
    Cell cell = whorl::geom::read_mag(lambda_cases + "inverter.mag");
    EXPECT_EQ(cell.name, "inverter");
    EXPECT_EQ(cell.boundary.width(), 22);
    EXPECT_EQ(cell.boundary.height(), 48);

    std::map<Layer, int> count;
    for (const auto& box : cell.boxes) ++count[box.layer];
    EXPECT_EQ(count[Layer::nwell], 1);
    EXPECT_EQ(count[Layer::diff], 2);
    EXPECT_EQ(count[Layer::poly], 2);
    EXPECT_EQ(count[Layer::nsdm], 1);
    EXPECT_EQ(count[Layer::psdm], 1);
    EXPECT_EQ(count[Layer::licon1], 5);
    EXPECT_EQ(count[Layer::met1], 6);

    ASSERT_EQ(cell.labels.size(), 4u);
    std::map<std::string, whorl::geom::Point> at;
    for (const auto& label : cell.labels) {
        EXPECT_EQ(label.layer, Layer::met1_label);
        at[label.text] = label.at;
    }
    EXPECT_EQ(at["VDD"].y, 46);
    EXPECT_EQ(at["GND"].y, 2);
    EXPECT_EQ(at["A"].x, 5);
    EXPECT_EQ(at["Y"].x, 15);
}

std::string mag_error(const std::string& text)
{
    return error_of([&] { whorl::geom::parse_mag(text, "case.mag", "case"); });
}

TEST(MagRead, LabelsOfBothKinds)
{
    Cell cell = whorl::geom::parse_mag("magic\ntech scmos\n<< metal1 >>\nrect 0 0 4 4\n<< labels >>\n"
                                       "flabel metal1 s 0 0 4 4 0 FreeSans 8 0 0 0 A\nport 1 nsew\n"
                                       "rlabel metal1 s 1 1 1 1 0 B\n<< properties >>\nstring FIXED_BBOX 0 0 4 4\n"
                                       "<< end >>\n",
                                       "case.mag", "case");
    ASSERT_EQ(cell.labels.size(), 2u);
    EXPECT_EQ(cell.labels[0].text, "A");
    EXPECT_EQ(cell.labels[0].at.x, 2);
    EXPECT_EQ(cell.labels[1].text, "B");
    EXPECT_EQ(cell.labels[1].at.y, 1);
}

TEST(MagRead, GarbledFilesFail)
{
    const std::string head = "magic\ntech scmos\n";
    EXPECT_NE(mag_error("").find("case.mag: empty file"), std::string::npos);
    EXPECT_NE(mag_error("magik\n<< end >>\n").find("case.mag:1: not a Magic layout"), std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 0 0 4\n<< end >>\n").find("case.mag:4: rect needs 4 coordinates"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 0 0 4 4.5\n<< end >>\n").find("case.mag:4: coordinate '4.5'"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 4 0 0 4\n<< end >>\n").find("case.mag:4: rectangle has no area"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 0 0 4 4\n<< metal1\n<< end >>\n").find("case.mag:5: garbled section"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nbox 0 0 4 4\n<< end >>\n").find("case.mag:4: subcells are not read"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 0 0 4 4\n").find("cut short"), std::string::npos);
    EXPECT_NE(mag_error(head + "magscale 1 2\n<< metal1 >>\nrect 0 0 4 4\n<< end >>\n").find("case.mag:3: magscale 1 2"),
              std::string::npos);
    EXPECT_NE(mag_error(head + "<< metal1 >>\nrect 0 0 4 4\n<< labels >>\nrlabel metal1 0 0 4 4 0\n<< end >>\n")
                  .find("case.mag:6: rlabel needs"),
              std::string::npos);
}

TEST(MagRead, UnknownLayerFails)
{
    std::string message = mag_error("magic\ntech scmos\n<< metal2 >>\nrect 0 0 4 4\n<< end >>\n");
    EXPECT_NE(message.find("case.mag:3: unknown layer 'metal2'"), std::string::npos) << message;
    EXPECT_NE(message.find("active"), std::string::npos) << message;

    // a layout of the kit's Magic technology is no lambda case
    message = mag_error("magic\ntech sky130A\nmagscale 1 1\n<< locali >>\nrect 0 0 34 34\n<< end >>\n");
    EXPECT_NE(message.find("unknown layer 'locali'"), std::string::npos) << message;

    message = mag_error("magic\n<< metal1 >>\nrect 0 0 4 4\n<< labels >>\nrlabel poly 0 0 4 4 0 A\n<< end >>\n");
    EXPECT_NE(message.find("case.mag:5: label on 'poly'"), std::string::npos) << message;
}

TEST(MagRead, EmptyLayoutFails)
{
    std::string message = mag_error("magic\ntech scmos\n<< labels >>\nrlabel metal1 0 0 0 0 0 A\n<< end >>\n");
    EXPECT_NE(message.find("case.mag: empty layout"), std::string::npos) << message;
    message = error_of([] { whorl::geom::read_mag(lambda_cases + "empty.mag"); });
    EXPECT_NE(message.find("empty.mag: empty layout"), std::string::npos) << message;
    message = error_of([] { whorl::geom::read_mag(lambda_cases + "nokit.mag"); });
    EXPECT_NE(message.find("nokit.mag: cannot open"), std::string::npos) << message;
}

// the lambda cases of the reference document

Report lambda_case(const std::string& name)
{
    return whorl::check::run(whorl::geom::read_mag(lambda_cases + name + ".mag"), lambda());
}

TEST(CheckLambdaInverter, CleanInverter)
{
    Report report = lambda_case("inverter");
    EXPECT_TRUE(report.violations.empty()) << whorl::check::format(report);
    EXPECT_EQ(whorl::check::format(report), "0 errors\n");
}

TEST(CheckLambdaInverter, PolyOfAnotherNetOneLambdaFromTheGate)
{
    Violation close = only(lambda_case("poly_space"));
    EXPECT_EQ(close.rule, "3.2");
    EXPECT_EQ(close.layers, "poly");
    EXPECT_DOUBLE_EQ(close.measured, 1);
    EXPECT_EQ(whorl::check::format(close, "lambda"), "3.2 poly measured 1 rule 2 lambda box 12 16 13 28");
}

TEST(CheckLambdaInverter, ThinOutputWire)
{
    Report report = lambda_case("thin_output");
    ASSERT_EQ(report.violations.size(), 3u) << whorl::check::format(report);
    EXPECT_EQ(report.violations[0].rule, "7.1");
    EXPECT_DOUBLE_EQ(report.violations[0].measured, 2);
    for (int i : {1, 2}) {
        EXPECT_EQ(report.violations[i].rule, "7.3");
        EXPECT_DOUBLE_EQ(report.violations[i].measured, 0);
    }
    // one at each drain contact
    EXPECT_EQ(report.violations[1].box.y0, 9);
    EXPECT_EQ(report.violations[2].box.y0, 35);
}

TEST(CheckLambdaInverter, MissingDrainContactIsNoRuleError)
{
    Report report = lambda_case("no_drain_contact");
    EXPECT_TRUE(report.violations.empty()) << whorl::check::format(report);
}

}  // namespace
