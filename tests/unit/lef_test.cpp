#include <gtest/gtest.h>

#include <boost/polygon/polygon.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/gds.h"
#include "geom/geom.h"
#include "rules/rules.h"
#include "stick/compact.h"
#include "stick/stick.h"
#include "views/lef.h"
#include "views/lef_writer.h"

namespace {

using whorl::geom::Cell;
using whorl::geom::Coord;
using whorl::geom::Label;
using whorl::geom::Layer;
using whorl::geom::Rect;

const char* stick_text =
    "cell lefcase_1\n"
    "function X = A ^ B\n"
    "topology static\n"
    "ports A B VGND VNB VPB VPWR X\n"
    "nets m\n"
    "p VPWR A:420 m B:420 X\n"
    "n VGND A:360 X B:360 VGND\n"
    "contact p 0\n"
    "contact p 4\n"
    "contact n 0\n"
    "contact n 2\n"
    "contact n 4\n"
    "polycon A 1 4\n"
    "polycon B 3 4\n"
    "pin A 1 4\n"
    "pin B 3 4\n"
    "pin X 4 4\n";

whorl::stick::StickCell case_stick() { return whorl::stick::parse(stick_text, "lefcase_1.stick"); }

whorl::views::LefTemplate hs_template()
{
    whorl::views::LefTemplate grid;
    grid.cell_height = 3330;
    grid.site_width = 480;
    grid.track_x0 = 240;
    grid.track_x_pitch = 480;
    grid.track_y0 = 185;
    grid.track_y_pitch = 370;
    grid.li_width = 170;
    grid.vgnd_met1_y0 = -245;
    grid.vgnd_met1_y1 = 245;
    grid.vpwr_met1_y0 = 3085;
    grid.vpwr_met1_y1 = 3575;
    return grid;
}

// three sites, X drawn as an L of two touching rectangles
Cell case_cell()
{
    Cell cell;
    cell.name = "lefcase_1";
    cell.boundary = {0, 0, 1440, 3330};
    cell.add(Layer::pr_boundary, {0, 0, 1440, 3330});
    cell.add(Layer::areaid_sc, {0, 0, 1440, 3330});
    cell.add(Layer::nwell, {-190, 1660, 1630, 3520});

    // rails
    cell.add(Layer::met1, {0, -245, 1440, 245}, "VGND");
    cell.add(Layer::met1, {0, 3085, 1440, 3575}, "VPWR");
    cell.add(Layer::li1, {0, -85, 1440, 85}, "VGND");
    cell.add(Layer::li1, {0, 3245, 1440, 3415}, "VPWR");
    for (Coord x = 240; x < 1440; x += 480) {
        cell.add(Layer::mcon, {x - 85, -85, x + 85, 85}, "VGND");
        cell.add(Layer::mcon, {x - 85, 3245, x + 85, 3415}, "VPWR");
    }

    // pins
    cell.add(Layer::li1, {155, 1350, 325, 1800}, "A");
    cell.add(Layer::li1, {635, 1350, 805, 1800}, "B");
    cell.add(Layer::li1, {1115, 400, 1285, 2900}, "X");
    cell.add(Layer::li1, {1285, 2000, 1400, 2170}, "X");

    // inner nets
    cell.add(Layer::li1, {400, 500, 570, 1000}, "m");
    cell.add(Layer::li1, {100, 85, 330, 600}, "VGND");

    // an n row 360 high and a p row 420 high, crossed by A (150 wide) and B (200 wide)
    cell.add(Layer::diff, {50, 300, 1400, 660});
    cell.add(Layer::diff, {50, 2300, 1400, 2720});
    cell.add(Layer::poly, {400, 200, 550, 2850}, "A");
    cell.add(Layer::poly, {160, 1450, 550, 1700}, "A");
    cell.add(Layer::licon1, {170, 1490, 310, 1660}, "A");
    cell.add(Layer::poly, {950, 200, 1150, 2850}, "B");
    cell.add(Layer::poly, {640, 1450, 1150, 1700}, "B");
    cell.add(Layer::licon1, {650, 1490, 790, 1660}, "B");

    // diffusion contacts: VGND on the left, X right of B in both rows
    cell.add(Layer::licon1, {150, 400, 320, 570}, "VGND");
    cell.add(Layer::licon1, {1170, 400, 1280, 570}, "X");
    cell.add(Layer::licon1, {1170, 2400, 1280, 2570}, "X");

    cell.labels.push_back({Layer::li1_label, {240, 1665}, "A"});
    cell.labels.push_back({Layer::li1_label, {720, 1665}, "B"});
    cell.labels.push_back({Layer::li1_label, {1200, 1665}, "X"});
    cell.labels.push_back({Layer::met1_label, {720, 0}, "VGND"});
    cell.labels.push_back({Layer::met1_label, {720, 3330}, "VPWR"});
    cell.labels.push_back({Layer::nwell_label, {720, 2500}, "VPB"});
    cell.labels.push_back({Layer::pwell_label, {720, 500}, "VNB"});
    return cell;
}

std::string lef_of(const Cell& cell) { return whorl::views::write_lef(cell, case_stick(), hs_template(), "whorl lef test"); }

std::string error_of(const Cell& cell)
{
    try {
        lef_of(cell);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

Rect& box_of(Cell& cell, Layer layer, Rect rect)
{
    for (auto& box : cell.boxes)
        if (box.layer == layer && box.rect.x0 == rect.x0 && box.rect.y0 == rect.y0 && box.rect.x1 == rect.x1 &&
            box.rect.y1 == rect.y1)
            return box.rect;
    throw std::logic_error("no such box in the case");
}

struct ParsedPin {
    std::string direction;
    std::string use;
    bool has_port = false;
    std::vector<std::string> keywords;          // the first word of each line, in order
    std::map<std::string, std::string> antenna;  // keyword to value as written
    std::map<std::string, std::vector<Rect>> layers;
};

struct Parsed {
    std::vector<std::string> order;
    std::map<std::string, ParsedPin> pins;
    std::map<std::string, std::vector<Rect>> obstructions;
};

Coord nm_of(const std::string& word) { return static_cast<Coord>(std::llround(std::stod(word) * 1000)); }

Parsed parse_lef(const std::string& text)
{
    Parsed parsed;
    std::istringstream lines(text);
    std::string line;
    std::string pin;
    std::string layer;
    bool in_obs = false;
    while (std::getline(lines, line)) {
        std::istringstream words_in(line);
        std::vector<std::string> words;
        for (std::string word; words_in >> word;) words.push_back(word);
        if (words.empty()) continue;
        if (!pin.empty() && words[0] != "PIN") parsed.pins[pin].keywords.push_back(words[0]);
        if (words[0] == "PIN") {
            pin = words[1];
            parsed.order.push_back(pin);
            parsed.pins[pin];
        } else if (words[0] == "END" && words.size() == 2 && words[1] == pin) {
            pin.clear();
        } else if (words[0] == "OBS") {
            in_obs = true;
        } else if (words[0] == "END" && words.size() == 1 && in_obs) {
            in_obs = false;
        } else if (words[0] == "PORT") {
            parsed.pins[pin].has_port = true;
        } else if (words[0].rfind("ANTENNA", 0) == 0) {
            parsed.pins[pin].antenna[words[0]] = words[1];
        } else if (words[0] == "DIRECTION") {
            parsed.pins[pin].direction = words[1];
        } else if (words[0] == "USE" && !pin.empty()) {
            parsed.pins[pin].use = words[1];
        } else if (words[0] == "LAYER") {
            layer = words[1];
        } else if (words[0] == "RECT") {
            Rect r{nm_of(words[1]), nm_of(words[2]), nm_of(words[3]), nm_of(words[4])};
            if (in_obs)
                parsed.obstructions[layer].push_back(r);
            else
                parsed.pins.at(pin).layers[layer].push_back(r);
        }
    }
    return parsed;
}

Coord area_of(const std::vector<Rect>& rects)
{
    Coord area = 0;
    for (const auto& r : rects) area += r.width() * r.height();
    return area;
}

Coord overlap(const Rect& a, const Rect& b)
{
    Coord width = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    Coord height = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return width > 0 && height > 0 ? width * height : 0;
}

bool has_line(const std::string& text, const std::string& wanted)
{
    std::istringstream lines(text);
    for (std::string line; std::getline(lines, line);)
        if (line == wanted) return true;
    return false;
}

std::string scratch(const std::string& name)
{
    std::filesystem::path folder = std::filesystem::path(WHORL_BINARY_DIR) / "lef_test";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream file(path, std::ios::binary);
    file << text;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string main_error(const std::vector<std::string>& args)
{
    try {
        whorl::views::lef_main(args);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

// macro

TEST(Lef, MacroHeader)
{
    std::string text = lef_of(case_cell());
    EXPECT_EQ(text.rfind("# whorl lef test\nVERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n", 0), 0u);
    EXPECT_TRUE(has_line(text, "MACRO lefcase_1"));
    EXPECT_TRUE(has_line(text, "  CLASS CORE ;"));
    EXPECT_TRUE(has_line(text, "  FOREIGN lefcase_1 0.000000 0.000000 ;"));
    EXPECT_TRUE(has_line(text, "  ORIGIN 0.000000 0.000000 ;"));
    EXPECT_TRUE(has_line(text, "  SIZE 1.440000 BY 3.330000 ;"));
    EXPECT_TRUE(has_line(text, "  SYMMETRY X Y ;"));
    EXPECT_TRUE(has_line(text, "  SITE unit ;"));
    EXPECT_NE(text.find("END lefcase_1\nEND LIBRARY\n"), std::string::npos);
}

TEST(Lef, PinsInKitOrder)
{
    Parsed lef = parse_lef(lef_of(case_cell()));
    EXPECT_EQ(lef.order, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"}));

    EXPECT_EQ(lef.pins["A"].direction, "INPUT");
    EXPECT_EQ(lef.pins["A"].use, "SIGNAL");
    EXPECT_EQ(lef.pins["B"].direction, "INPUT");
    EXPECT_EQ(lef.pins["X"].direction, "OUTPUT");
    EXPECT_EQ(lef.pins["X"].use, "SIGNAL");
    ASSERT_EQ(lef.pins["A"].layers["li1"].size(), 1u);
    EXPECT_EQ(lef.pins["A"].layers["li1"][0].x0, 155);
    EXPECT_EQ(lef.pins["A"].layers["li1"][0].y1, 1800);

    EXPECT_EQ(lef.pins["VGND"].direction, "INOUT");
    EXPECT_EQ(lef.pins["VGND"].use, "GROUND");
    EXPECT_EQ(lef.pins["VPWR"].use, "POWER");
    ASSERT_EQ(lef.pins["VGND"].layers["met1"].size(), 1u);
    EXPECT_EQ(lef.pins["VGND"].layers["met1"][0].y0, -245);
    EXPECT_EQ(lef.pins["VGND"].layers["met1"][0].x1, 1440);
    EXPECT_TRUE(lef.pins["VGND"].layers["li1"].empty());

    EXPECT_EQ(lef.pins["VPB"].use, "POWER");
    EXPECT_EQ(lef.pins["VNB"].use, "GROUND");
    EXPECT_EQ(lef.pins["VPB"].direction, "INOUT");
    EXPECT_FALSE(lef.pins["VPB"].has_port);
    EXPECT_FALSE(lef.pins["VNB"].has_port);
}

TEST(Lef, ObstructionHoldsRailsInnerLi1AndMcon)
{
    Parsed lef = parse_lef(lef_of(case_cell()));
    const auto& li1 = lef.obstructions["li1"];
    auto holds = [&](Rect wanted) {
        return std::any_of(li1.begin(), li1.end(), [&](const Rect& r) {
            return r.x0 == wanted.x0 && r.y0 == wanted.y0 && r.x1 == wanted.x1 && r.y1 == wanted.y1;
        });
    };
    EXPECT_TRUE(holds({0, -85, 1440, 85}));
    EXPECT_TRUE(holds({0, 3245, 1440, 3415}));
    EXPECT_TRUE(holds({400, 500, 570, 1000}));
    EXPECT_TRUE(holds({100, 85, 330, 600}));
    EXPECT_EQ(lef.obstructions["mcon"].size(), 6u);
    EXPECT_EQ(lef.obstructions.count("met1"), 0u);
}

TEST(Lef, RectanglesWithSixDecimals)
{
    std::string text = lef_of(case_cell());
    EXPECT_NE(text.find("        RECT 0.155000 1.350000 0.325000 1.800000 ;\n"), std::string::npos);
    EXPECT_NE(text.find("        RECT 0.000000 -0.245000 1.440000 0.245000 ;\n"), std::string::npos);
}

TEST(Lef, SameTextWhateverTheShapeOrder)
{
    Cell cell = case_cell();
    Cell reversed = cell;
    std::reverse(reversed.boxes.begin(), reversed.boxes.end());
    std::reverse(reversed.labels.begin(), reversed.labels.end());
    EXPECT_EQ(lef_of(cell), lef_of(reversed));
}

// merging

TEST(Lef, TouchingRectanglesOfOneNetAreOnePin)
{
    Parsed lef = parse_lef(lef_of(case_cell()));
    const auto& x = lef.pins["X"].layers["li1"];
    EXPECT_EQ(area_of(x), 170 * 2500 + 115 * 170);
    for (const auto& r : lef.obstructions["li1"])
        EXPECT_FALSE(r.x0 >= 1115 && r.x1 <= 1400 && r.y0 >= 400 && r.y1 <= 2900);
}

TEST(Lef, OverlappingRectanglesMergeWithoutOverlap)
{
    Cell cell = case_cell();
    cell.add(Layer::li1, {155, 1700, 500, 1900}, "A");
    cell.add(Layer::li1, {300, 1850, 400, 2300}, "A");
    Parsed lef = parse_lef(lef_of(cell));
    const auto& a = lef.pins["A"].layers["li1"];
    for (std::size_t i = 0; i < a.size(); ++i)
        for (std::size_t j = i + 1; j < a.size(); ++j) EXPECT_EQ(overlap(a[i], a[j]), 0);
    Coord expected = 170 * 450 + (500 - 155) * 200 - 170 * 100 + 100 * 450 - 100 * 50;
    EXPECT_EQ(area_of(a), expected);
}

TEST(Lef, ShapeOneGridStepAwayIsNoPartOfThePin)
{
    Cell cell = case_cell();
    cell.add(Layer::li1, {1405, 2000, 1435, 2170});
    Parsed lef = parse_lef(lef_of(cell));
    EXPECT_EQ(area_of(lef.pins["X"].layers["li1"]), 170 * 2500 + 115 * 170);
    const auto& li1 = lef.obstructions["li1"];
    EXPECT_TRUE(std::any_of(li1.begin(), li1.end(), [](const Rect& r) { return r.x0 == 1405 && r.x1 == 1435; }));
}

TEST(Lef, EveryLi1ShapeInExactlyOnePinOrObstruction)
{
    Cell cell = case_cell();
    cell.add(Layer::li1, {155, 1700, 500, 1900}, "A");
    cell.add(Layer::li1, {1405, 2000, 1435, 2170});
    cell.add(Layer::li1_pin, {635, 1400, 805, 1700}, "B");
    Parsed lef = parse_lef(lef_of(cell));

    std::vector<std::pair<std::string, std::vector<Rect>>> owners;
    for (const auto& [name, pin] : lef.pins)
        if (pin.layers.count("li1")) owners.push_back({name, pin.layers.at("li1")});
    owners.push_back({"OBS", lef.obstructions["li1"]});

    std::vector<Rect> written;
    for (const auto& owner : owners) written.insert(written.end(), owner.second.begin(), owner.second.end());
    for (std::size_t i = 0; i < written.size(); ++i)
        for (std::size_t j = i + 1; j < written.size(); ++j) EXPECT_EQ(overlap(written[i], written[j]), 0);

    for (const auto& box : cell.boxes) {
        if (box.layer != Layer::li1 && box.layer != Layer::li1_pin) continue;
        int holders = 0;
        Coord covered = 0;
        for (const auto& owner : owners) {
            Coord part = 0;
            for (const auto& r : owner.second) part += overlap(r, box.rect);
            if (part > 0) ++holders;
            covered += part;
        }
        EXPECT_EQ(holders, 1) << box.rect.x0 << " " << box.rect.y0;
        EXPECT_EQ(covered, box.rect.width() * box.rect.height()) << box.rect.x0 << " " << box.rect.y0;
    }

    // nothing written beyond the drawn li1
    boost::polygon::polygon_90_set_data<int> drawn;
    for (const auto& box : cell.boxes)
        if (box.layer == Layer::li1 || box.layer == Layer::li1_pin)
            drawn.insert(boost::polygon::rectangle_data<int>(box.rect.x0, box.rect.y0, box.rect.x1, box.rect.y1));
    EXPECT_EQ(area_of(written), static_cast<Coord>(boost::polygon::area(drawn)));
}

// track crossings

TEST(Lef, PinExactlyOnTheCrossingSquarePasses)
{
    Cell cell = case_cell();
    box_of(cell, Layer::li1, {155, 1350, 325, 1800}) = {155, 1580, 325, 1750};
    EXPECT_EQ(error_of(cell), "");
}

TEST(Lef, PinOneGridStepShortOfTheCrossingFails)
{
    for (Rect short_of : {Rect{160, 1580, 325, 1750}, Rect{155, 1580, 320, 1750}, Rect{155, 1585, 325, 1750},
                          Rect{155, 1580, 325, 1745}}) {
        Cell cell = case_cell();
        box_of(cell, Layer::li1, {155, 1350, 325, 1800}) = short_of;
        std::string error = error_of(cell);
        EXPECT_NE(error.find("the pin A covers no li1 track crossing"), std::string::npos) << error;
    }
}

TEST(Lef, PinBetweenTracksFails)
{
    Cell cell = case_cell();
    box_of(cell, Layer::li1, {635, 1350, 805, 1800}) = {400, 1350, 570, 1800};
    cell.labels[1].at = {480, 1500};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the pin B covers no li1 track crossing"), std::string::npos) << error;
}

// labels

TEST(Lef, LabelOnTheEdgeOfItsShapePasses)
{
    Cell cell = case_cell();
    cell.labels[0].at = {325, 1665};
    EXPECT_EQ(error_of(cell), "");
}

TEST(Lef, LabelOneGridStepOffLi1Fails)
{
    Cell cell = case_cell();
    cell.labels[0].at = {330, 1665};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the label A at (0.330000, 1.665000) lies on no li1 shape"), std::string::npos) << error;
}

TEST(Lef, SignalLabelOnMet1Fails)
{
    Cell cell = case_cell();
    cell.labels[1].layer = Layer::met1_label;
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the port B has no label on li1"), std::string::npos) << error;
}

TEST(Lef, PortWithoutLabelFails)
{
    for (std::size_t index : {0u, 3u, 5u}) {
        Cell cell = case_cell();
        std::string port = cell.labels[index].text;
        cell.labels.erase(cell.labels.begin() + index);
        std::string error = error_of(cell);
        EXPECT_NE(error.find("the port " + port + " has no label"), std::string::npos) << error;
    }
}

TEST(Lef, RailLabelOffMet1Fails)
{
    Cell cell = case_cell();
    cell.labels[4].at = {720, 3000};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the label VPWR at (0.720000, 3.000000) lies on no met1 shape"), std::string::npos) << error;
}

// joined ports

TEST(Lef, TwoPinsJoinedByLi1Fail)
{
    Cell cell = case_cell();
    cell.add(Layer::li1, {325, 1600, 635, 1700});
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the ports A and B are joined"), std::string::npos) << error;
}

TEST(Lef, PinJoinedToARailFails)
{
    Cell cell = case_cell();
    cell.add(Layer::li1, {155, 85, 325, 1350});
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the ports A and VGND are joined"), std::string::npos) << error;
}

// outline and rails

TEST(Lef, CellWithoutBoundaryFails)
{
    Cell cell = case_cell();
    cell.boxes.erase(cell.boxes.begin());
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the layout has no prBoundary"), std::string::npos) << error;
}

TEST(Lef, BoundaryOffTheSiteGridFails)
{
    Cell cell = case_cell();
    box_of(cell, Layer::pr_boundary, {0, 0, 1440, 3330}) = {0, 0, 1445, 3330};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("no whole number of 0.480000 um sites"), std::string::npos) << error;

    cell = case_cell();
    box_of(cell, Layer::pr_boundary, {0, 0, 1440, 3330}) = {0, 0, 1440, 3335};
    error = error_of(cell);
    EXPECT_NE(error.find("the template's row 3.330000"), std::string::npos) << error;
}

TEST(Lef, RailShortOfTheWidthFails)
{
    Cell cell = case_cell();
    box_of(cell, Layer::met1, {0, -245, 1440, 245}) = {0, -245, 1435, 245};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the VGND met1 does not cover its rail"), std::string::npos) << error;

    cell = case_cell();
    box_of(cell, Layer::met1, {0, 3085, 1440, 3575}) = {0, 3090, 1440, 3575};
    error = error_of(cell);
    EXPECT_NE(error.find("the VPWR met1 does not cover its rail"), std::string::npos) << error;
}

TEST(Lef, StrayMet1GoesToObstruction)
{
    Cell cell = case_cell();
    cell.add(Layer::met1, {400, 1000, 1000, 1300});
    Parsed lef = parse_lef(lef_of(cell));
    ASSERT_EQ(lef.obstructions["met1"].size(), 1u);
    EXPECT_EQ(lef.obstructions["met1"][0].x0, 400);
}

TEST(Lef, CellNameMismatchFails)
{
    Cell cell = case_cell();
    cell.name = "othercase_1";
    std::string error = error_of(cell);
    EXPECT_NE(error.find("the layout's cell is othercase_1"), std::string::npos) << error;
}

// antenna data

Coord area_nm2(const std::string& um2) { return static_cast<Coord>(std::llround(std::stod(um2) * 1e6)); }

TEST(LefAntenna, InputGateAreaIsThePolyOverDiffusionOfItsNet)
{
    std::string text = lef_of(case_cell());
    Parsed lef = parse_lef(text);

    // A: 150 x 360 in the n row and 150 x 420 in the p row; B: 200 wide
    EXPECT_EQ(lef.pins["A"].antenna, (std::map<std::string, std::string>{{"ANTENNAGATEAREA", "0.117000"}}));
    EXPECT_EQ(lef.pins["B"].antenna, (std::map<std::string, std::string>{{"ANTENNAGATEAREA", "0.156000"}}));
    EXPECT_NE(text.find("  PIN A\n    ANTENNAGATEAREA  0.117000 ;\n    DIRECTION INPUT ;\n"), std::string::npos)
        << text;
}

TEST(LefAntenna, OutputDiffAreaIsTheDiffusionOfItsNet)
{
    std::string text = lef_of(case_cell());
    Parsed lef = parse_lef(text);

    // right of B, 250 long: 250 x 360 + 250 x 420
    EXPECT_EQ(lef.pins["X"].antenna, (std::map<std::string, std::string>{{"ANTENNADIFFAREA", "0.195000"}}));
    EXPECT_NE(text.find("  PIN X\n    ANTENNADIFFAREA  0.195000 ;\n    DIRECTION OUTPUT ;\n"), std::string::npos)
        << text;
}

TEST(LefAntenna, RailsAndBodiesHaveNone)
{
    Parsed lef = parse_lef(lef_of(case_cell()));
    for (const char* pin : {"VGND", "VNB", "VPB", "VPWR"}) {
        EXPECT_TRUE(lef.pins[pin].antenna.empty()) << pin;
        ASSERT_FALSE(lef.pins[pin].keywords.empty()) << pin;
        EXPECT_EQ(lef.pins[pin].keywords.front(), "DIRECTION") << pin;
    }
}

// each area is a sum, so neither the larger nor the first of two unequal parts may stand for it
TEST(LefAntenna, UnequalPartsSumInEitherOrder)
{
    for (bool larger_first : {false, true}) {
        Cell cell = case_cell();
        if (larger_first) {
            box_of(cell, Layer::diff, {50, 300, 1400, 660}) = {50, 300, 1400, 720};
            box_of(cell, Layer::diff, {50, 2300, 1400, 2720}) = {50, 2300, 1400, 2660};
        }
        for (bool reversed : {false, true}) {
            Cell drawn = cell;
            if (reversed) std::reverse(drawn.boxes.begin(), drawn.boxes.end());
            Parsed lef = parse_lef(lef_of(drawn));
            EXPECT_EQ(area_nm2(lef.pins["A"].antenna["ANTENNAGATEAREA"]), 150 * 780) << larger_first << reversed;
            EXPECT_EQ(area_nm2(lef.pins["B"].antenna["ANTENNAGATEAREA"]), 200 * 780) << larger_first << reversed;
            EXPECT_EQ(area_nm2(lef.pins["X"].antenna["ANTENNADIFFAREA"]), 250 * 780) << larger_first << reversed;
        }
    }
}

TEST(LefAntenna, InputWithoutGateFails)
{
    Cell cell = case_cell();
    cell.boxes.erase(std::find_if(cell.boxes.begin(), cell.boxes.end(), [](const auto& box) {
        return box.layer == Layer::licon1 && box.net == "A";
    }));
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the input A gates no device"), std::string::npos) << error;
}

TEST(LefAntenna, PolyContactOverlapDecidesTheGate)
{
    // the licon B is 650 to 790: a poly pad from 785 overlaps it by one grid step, one from 790 only touches
    Cell cell = case_cell();
    box_of(cell, Layer::poly, {640, 1450, 1150, 1700}) = {785, 1450, 1150, 1700};
    EXPECT_EQ(error_of(cell), "");

    box_of(cell, Layer::poly, {785, 1450, 1150, 1700}) = {790, 1450, 1150, 1700};
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the input B gates no device"), std::string::npos) << error;
}

TEST(LefAntenna, OutputOnNoDiffusionFails)
{
    Cell cell = case_cell();
    cell.boxes.erase(std::remove_if(cell.boxes.begin(), cell.boxes.end(),
                                    [](const auto& box) { return box.layer == Layer::licon1 && box.net == "X"; }),
                     cell.boxes.end());
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the output X touches no diffusion"), std::string::npos) << error;
}

TEST(LefAntenna, OneDiffusionContactIsEnough)
{
    Cell cell = case_cell();
    cell.boxes.erase(std::find_if(cell.boxes.begin(), cell.boxes.end(), [](const auto& box) {
        return box.layer == Layer::licon1 && box.net == "X" && box.rect.y0 == 2400;
    }));
    Parsed lef = parse_lef(lef_of(cell));
    EXPECT_EQ(lef.pins["X"].antenna["ANTENNADIFFAREA"], "0.090000");
}

TEST(LefAntenna, PortsJoinedThroughPolyFail)
{
    Cell cell = case_cell();
    cell.add(Layer::poly, {550, 1450, 640, 1700});
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: the ports A and B are joined through poly, diffusion and licon"),
              std::string::npos)
        << error;
}

TEST(LefAntenna, LayoutWithoutDeviceFails)
{
    Cell cell = case_cell();
    cell.boxes.erase(std::remove_if(cell.boxes.begin(), cell.boxes.end(),
                                    [](const auto& box) { return box.layer == Layer::diff; }),
                     cell.boxes.end());
    std::string error = error_of(cell);
    EXPECT_NE(error.find("lefcase_1: no device"), std::string::npos) << error;
}

// the committed cells compacted afresh, against figures from their CDL

struct CdlDevice {
    std::string name;
    std::string drain;
    std::string gate;
    std::string source;
    Coord width = 0;
    Coord length = 0;
};

std::vector<CdlDevice> read_cdl_devices(const std::string& path)
{
    std::ifstream file(path);
    EXPECT_TRUE(file.good()) << path;
    std::vector<CdlDevice> devices;
    for (std::string line; std::getline(file, line);) {
        if (line.empty() || line[0] != 'M') continue;
        std::istringstream words(line);
        CdlDevice device;
        std::string bulk, model;
        words >> device.name >> device.drain >> device.gate >> device.source >> bulk >> model;
        for (std::string word; words >> word;) {
            if (word.rfind("w=", 0) == 0) device.width = nm_of(word.substr(2));
            if (word.rfind("l=", 0) == 0) device.length = nm_of(word.substr(2));
        }
        devices.push_back(device);
    }
    return devices;
}

Parsed fresh_lef(const std::string& cell_name, std::string* text = nullptr)
{
    const std::string source = WHORL_SOURCE_DIR;
    auto rules = whorl::rules::Table::load(source + "/rules/sky130_hs.rules");
    auto stick = whorl::stick::parse_file(source + "/cells/" + cell_name + "/" + cell_name + ".stick");
    whorl::stick::CompactReport report;
    Cell cell = whorl::stick::compact(stick, rules, report);
    std::string written = whorl::views::write_lef(cell, stick, whorl::views::lef_template(rules), "whorl lef test");
    if (text) *text = written;
    return parse_lef(written);
}

const std::vector<std::string> drawn_cells = {"xor2_1", "xnor2_1", "xor3_1", "eq2_1"};

TEST(LefAntennaCells, GateAreaOfEachInputIsTheSumOfWTimesL)
{
    for (const auto& name : drawn_cells) {
        const std::string source = WHORL_SOURCE_DIR;
        auto stick = whorl::stick::parse_file(source + "/cells/" + name + "/" + name + ".stick");
        auto devices = read_cdl_devices(source + "/cells/" + name + "/" + name + ".cdl");
        Parsed lef = fresh_lef(name);
        int inputs = 0;
        for (const auto& port : stick.ports) {
            if (port == stick.output || port == "VGND" || port == "VPWR" || port == "VPB" || port == "VNB") continue;
            ++inputs;
            Coord expected = 0;
            for (const auto& device : devices)
                if (device.gate == port) expected += device.width * device.length;
            ASSERT_GT(expected, 0) << name << " " << port;
            ASSERT_EQ(lef.pins[port].antenna.count("ANTENNAGATEAREA"), 1u) << name << " " << port;
            EXPECT_EQ(area_nm2(lef.pins[port].antenna["ANTENNAGATEAREA"]), expected) << name << " " << port;
            EXPECT_EQ(lef.pins[port].antenna.count("ANTENNADIFFAREA"), 0u) << name << " " << port;
        }
        EXPECT_GE(inputs, 2) << name;
    }
}

TEST(LefAntennaCells, Xor2GateAreaOfA)
{
    // MPNOR2 and MPAOI1 0.84 x 0.15, MNNOR2 and MNAOI1 0.64 x 0.15
    std::string text;
    fresh_lef("xor2_1", &text);
    EXPECT_NE(text.find("  PIN A\n    ANTENNAGATEAREA  0.444000 ;\n    DIRECTION INPUT ;\n"), std::string::npos)
        << text;
}

// A drain region on the output, with the devices of the CDL that share it and its drawn
// length along the channel. The lengths are the x extents of the diffusion pieces (diff 65/20
// less poly 66/20) that hold a contact of the output, listed by tests/tools/diffusion_pieces.py
// from the compacted GDS.
struct DrainRegion {
    std::vector<std::string> devices;
    Coord length = 0;
};

const std::map<std::string, std::vector<DrainRegion>> output_drains = {
    {"xor2_1", {{{"MPAOI3"}, 390}, {{"MNAOI1"}, 260}, {{"MNAOI3"}, 390}}},
    {"xnor2_1", {{{"MPOAI1"}, 260}, {{"MPOAI3"}, 390}, {{"MNOAI3"}, 390}}},
    {"xor3_1", {{{"MPAOI6"}, 390}, {{"MNAOI4"}, 260}, {{"MNAOI6"}, 390}}},
    {"eq2_1", {{{"MPOUT5", "MPOUT6"}, 900}, {{"MNOUT1", "MNOUT2"}, 280}, {{"MNOUT4", "MNOUT5"}, 280}}},
};

TEST(LefAntennaCells, DiffAreaOfTheOutputIsWTimesTheDrawnDrainLength)
{
    for (const auto& name : drawn_cells) {
        const std::string source = WHORL_SOURCE_DIR;
        auto stick = whorl::stick::parse_file(source + "/cells/" + name + "/" + name + ".stick");
        auto devices = read_cdl_devices(source + "/cells/" + name + "/" + name + ".cdl");
        const std::string& output = stick.output;

        // every device with the output on a drain or source is in exactly one listed region
        std::map<std::string, int> listed;
        Coord expected = 0;
        for (const auto& region : output_drains.at(name)) {
            Coord width = 0;
            for (const auto& device_name : region.devices) {
                auto device = std::find_if(devices.begin(), devices.end(),
                                           [&](const CdlDevice& d) { return d.name == device_name; });
                ASSERT_NE(device, devices.end()) << name << " " << device_name;
                EXPECT_TRUE(device->drain == output || device->source == output) << name << " " << device_name;
                if (width == 0) width = device->width;
                EXPECT_EQ(device->width, width) << name << " " << device_name;
                ++listed[device_name];
            }
            expected += width * region.length;
        }
        for (const auto& device : devices) {
            if (device.drain == output || device.source == output) {
                EXPECT_EQ(listed[device.name], 1) << name << " " << device.name;
            }
        }

        Parsed lef = fresh_lef(name);
        ASSERT_EQ(lef.pins[output].antenna.count("ANTENNADIFFAREA"), 1u) << name;
        EXPECT_EQ(area_nm2(lef.pins[output].antenna["ANTENNADIFFAREA"]), expected) << name;
        EXPECT_EQ(lef.pins[output].antenna.count("ANTENNAGATEAREA"), 0u) << name;
    }
}

TEST(LefAntennaCells, Xor2DiffAreaOfX)
{
    // 0.84 x 0.39 + 0.64 x 0.26 + 0.64 x 0.39
    std::string text;
    fresh_lef("xor2_1", &text);
    EXPECT_NE(text.find("  PIN X\n    ANTENNADIFFAREA  0.743600 ;\n    DIRECTION OUTPUT ;\n"), std::string::npos)
        << text;
}

// the command

TEST(LefMain, MissingArgumentFails)
{
    std::string error = main_error({"--rules", "r", "--stick", "s", "--gds", "g"});
    EXPECT_EQ(error, "missing option --out");
    error = main_error({"--rules", "r", "--stick", "s", "--gds", "g", "--out"});
    EXPECT_EQ(error, "option --out needs a value");
    error = main_error({"--rule", "r"});
    EXPECT_EQ(error, "unknown option --rule");
    error = main_error({"--rules", "r", "--stick", "s", "--gds", "g", "--out", "o", "--gds", "h"});
    EXPECT_EQ(error, "option --gds given twice");
}

TEST(LefMain, MissingInputsFail)
{
    std::string rules = std::string(WHORL_SOURCE_DIR) + "/CMakeLists.txt";
    std::string stick = scratch("lefcase_1.stick");
    write_text(stick, stick_text);
    std::string out = scratch("missing.lef");

    std::string error = main_error({"--rules", rules, "--stick", scratch("absent.stick"), "--gds", "g", "--out", out});
    EXPECT_NE(error.find("the stick file " + scratch("absent.stick") + " does not exist"), std::string::npos) << error;
    error = main_error({"--rules", rules, "--stick", stick, "--gds", scratch("absent.gds"), "--out", out});
    EXPECT_NE(error.find("the GDS file " + scratch("absent.gds") + " does not exist"), std::string::npos) << error;
    error = main_error({"--rules", scratch("absent.rules"), "--stick", stick, "--gds", "g", "--out", out});
    EXPECT_NE(error.find("the rule table"), std::string::npos) << error;
}

TEST(LefMain, FailedRunKeepsTheEarlierAbstract)
{
    std::string out = scratch("earlier.lef");
    write_text(out, "earlier\n");
    std::string error = main_error({"--rules", "r", "--stick", scratch("absent.stick"), "--gds", "g", "--out", out});
    EXPECT_NE(error, "");
    EXPECT_EQ(read_text(out), "earlier\n");
}

TEST(LefMain, GarbledStickFails)
{
    std::string rules = std::string(WHORL_SOURCE_DIR) + "/rules/sky130_hs.rules";
    std::string stick = scratch("garbled.stick");
    write_text(stick, std::string(stick_text) + "wire A 1 2\n");
    std::string gds = scratch("garbled.gds");
    write_text(gds, "");
    std::string error = main_error({"--rules", rules, "--stick", stick, "--gds", gds, "--out", scratch("garbled.lef")});
    EXPECT_NE(error.find("unknown statement 'wire'"), std::string::npos) << error;
}

TEST(LefMain, TemplateFromTheRuleTable)
{
    auto rules = whorl::rules::Table::load(std::string(WHORL_SOURCE_DIR) + "/rules/sky130_hs.rules");
    auto grid = whorl::views::lef_template(rules);
    EXPECT_EQ(grid.cell_height, 3330);
    EXPECT_EQ(grid.site_width, 480);
    EXPECT_EQ(grid.track_x0, 240);
    EXPECT_EQ(grid.track_x_pitch, 480);
    EXPECT_EQ(grid.track_y0, 185);
    EXPECT_EQ(grid.track_y_pitch, 370);
    EXPECT_EQ(grid.li_width, 170);
    EXPECT_EQ(grid.vgnd_met1_y0, -245);
    EXPECT_EQ(grid.vgnd_met1_y1, 245);
    EXPECT_EQ(grid.vpwr_met1_y0, 3085);
    EXPECT_EQ(grid.vpwr_met1_y1, 3575);
}

TEST(LefMain, AbstractFromGds)
{
    std::string rules = std::string(WHORL_SOURCE_DIR) + "/rules/sky130_hs.rules";
    std::string stick = scratch("lefcase_1.stick");
    write_text(stick, stick_text);
    std::string gds = scratch("lefcase_1.gds");
    whorl::geom::write_gds(case_cell(), gds);
    std::string out = scratch("views/lefcase_1.lef");
    std::filesystem::remove_all(scratch("views"));

    ASSERT_EQ(whorl::views::lef_main({"--rules", rules, "--stick", stick, "--gds", gds, "--out", out}), 0);
    std::string command = "whorl lef --rules " + rules + " --stick " + stick + " --gds " + gds + " --out " + out;
    std::string expected = whorl::views::write_lef(case_cell(), case_stick(),
                                                   whorl::views::lef_template(whorl::rules::Table::load(rules)), command);
    EXPECT_EQ(read_text(out), expected);

    // no prBoundary in the GDS
    Cell bare = case_cell();
    bare.boxes.erase(bare.boxes.begin());
    whorl::geom::write_gds(bare, gds);
    std::string error = main_error({"--rules", rules, "--stick", stick, "--gds", gds, "--out", out});
    EXPECT_NE(error.find("no prBoundary"), std::string::npos) << error;
}
