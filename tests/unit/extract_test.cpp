#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "extract/compare.h"
#include "extract/extract.h"
#include "extract/netlist.h"
#include "extract/technology.h"
#include "geom/mag_read.h"
#include "views/output.h"

using namespace whorl::extract;
using whorl::geom::Cell;
using whorl::geom::Layer;

namespace {

const std::string source_dir = WHORL_SOURCE_DIR;
const std::string lambda_dir = source_dir + "/tests/cases/lambda/";

const Technology& scmos() { return technology("scmos"); }
const Technology& sky130() { return technology("sky130"); }

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string run_folder()
{
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    std::filesystem::path folder = std::filesystem::path(WHORL_BINARY_DIR) / "run" / "extract_unit" /
                                   test->test_suite_name() / test->name();
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

std::string inverter_mag() { return read_text(lambda_dir + "inverter.mag"); }
std::string inverter_cdl() { return read_text(lambda_dir + "inverter.cdl"); }

// the inverter with lines added after a section header, or one line taken out
std::string edited(std::string text, const std::string& section, const std::string& lines)
{
    std::string header = "<< " + section + " >>\n";
    size_t at = text.find(header);
    if (at == std::string::npos) throw std::logic_error("no section " + section);
    text.insert(at + header.size(), lines);
    return text;
}

std::string without(std::string text, const std::string& line)
{
    size_t at = text.find(line + "\n");
    if (at == std::string::npos) throw std::logic_error("no line " + line);
    text.erase(at, line.size() + 1);
    return text;
}

Circuit lambda_layout(const std::string& mag, const std::string& name = "inverter")
{
    return extract(whorl::geom::parse_mag(mag, name + ".mag", name), scmos());
}

Circuit lambda_schematic(const std::string& cdl)
{
    return parse_cdl(cdl, "inverter.cdl", scmos());
}

std::vector<std::string> compare_lines(const Circuit& schematic, const Circuit& layout, const Technology& tech)
{
    return compare(schematic, layout, tech).problems;
}

bool has_line(const std::vector<std::string>& lines, const std::string& start)
{
    return std::any_of(lines.begin(), lines.end(), [&](const std::string& line) { return line.rfind(start, 0) == 0; });
}

std::string all(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

const Device& device_of(const Circuit& circuit, const std::string& model)
{
    for (const auto& device : circuit.devices)
        if (device.model == model) return device;
    throw std::logic_error("no device of model " + model);
}

std::string net_name(const Circuit& circuit, int net) { return circuit.nets[net].name; }

std::string message_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// a schematic used as a layout: every port carries its own name as a label
Circuit as_layout(Circuit circuit)
{
    for (auto& net : circuit.nets)
        if (std::find(circuit.ports.begin(), circuit.ports.end(), net.name) != circuit.ports.end())
            net.labels = {net.name};
    return circuit;
}

Circuit sky130_cdl(const std::string& text) { return parse_cdl(text, "test.cdl", sky130()); }

}  // namespace

// lambda inverter

TEST(ExtractLambda, InverterSizesMatchTheReference)
{
    Circuit layout = extract(whorl::geom::read_mag(lambda_dir + "inverter.mag"), scmos());
    ASSERT_EQ(layout.devices.size(), 2u);

    // Hand calculation from the drawn rectangles, against "CMOS Layout, DRC and LVS",
    // section "Stick diagram, then layout": nMOS W = 6, L = 2 and pMOS W = 12, L = 2 (lambda).
    // The gate poly runs from x 10 to 12 (L = 12 - 10 = 2) and the diffusion continues on
    // its left and right, so W is the active's height: 13 - 7 = 6 for the nMOS (active
    // 5 7 17 13) and 42 - 30 = 12 for the pMOS (active 5 30 17 42, inside the nwell).
    const Device& nmos = device_of(layout, "nmos");
    const Device& pmos = device_of(layout, "pmos");
    EXPECT_EQ(nmos.width, 13 - 7);
    EXPECT_EQ(nmos.length, 12 - 10);
    EXPECT_EQ(pmos.width, 42 - 30);
    EXPECT_EQ(pmos.length, 12 - 10);
    EXPECT_EQ(nmos.width, 6);
    EXPECT_EQ(pmos.width, 12);
    EXPECT_EQ(nmos.length, 2);
    EXPECT_EQ(pmos.length, 2);
}

TEST(ExtractLambda, InverterNets)
{
    Circuit layout = lambda_layout(inverter_mag());
    const Device& nmos = device_of(layout, "nmos");
    const Device& pmos = device_of(layout, "pmos");
    EXPECT_EQ(net_name(layout, nmos.gate), "A");
    EXPECT_EQ(net_name(layout, pmos.gate), "A");
    EXPECT_EQ(net_name(layout, nmos.drain), "Y");
    EXPECT_EQ(net_name(layout, pmos.drain), "Y");
    EXPECT_EQ(net_name(layout, nmos.source), "GND");
    EXPECT_EQ(net_name(layout, pmos.source), "VDD");
    EXPECT_EQ(net_name(layout, nmos.bulk), "GND");
    EXPECT_EQ(net_name(layout, pmos.bulk), "VDD");
    EXPECT_EQ(layout.nets.size(), 4u);

    Comparison comparison = compare(lambda_schematic(inverter_cdl()), layout, scmos());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
    EXPECT_EQ(comparison.schematic_nets, 4);
    EXPECT_EQ(comparison.layout_nets, 4);
}

TEST(ExtractLambda, InverterSpice)
{
    Circuit layout = lambda_layout(inverter_mag());
    layout.ports = {"A", "Y", "VDD", "GND"};
    std::string text = spice_text(layout, scmos(), "whorl extract test");
    EXPECT_EQ(text, "* whorl extract test\n"
                    ".subckt inverter A Y VDD GND\n"
                    "M1 Y A GND GND nmos w=6 l=2\n"
                    "M2 Y A VDD VDD pmos w=12 l=2\n"
                    ".ends inverter\n");
}

TEST(ExtractLambda, MissingDrainContactMakesAFifthNetAndAnOpen)
{
    Circuit layout = extract(whorl::geom::read_mag(lambda_dir + "no_drain_contact.mag"), scmos());
    ASSERT_EQ(layout.nets.size(), 5u);
    const Device& nmos = device_of(layout, "nmos");
    const Device& pmos = device_of(layout, "pmos");
    EXPECT_EQ(net_name(layout, nmos.drain), "Y");
    int lone = pmos.drain;
    EXPECT_TRUE(layout.nets[lone].labels.empty());
    int pins = 0;
    for (const auto& device : layout.devices)
        for (int net : {device.drain, device.gate, device.source, device.bulk}) pins += net == lone;
    EXPECT_EQ(pins, 1);

    // a .mag names its cell by its file name, and this case is the inverter
    EXPECT_EQ(layout.name, "no_drain_contact");
    layout.name = "inverter";
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), layout, scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "open Y: the layout splits it into Y (M1 drain) and " + net_name(layout, lone) + " (M2 drain)");
}

TEST(ExtractLambda, ChannelAcrossY)
{
    // diffusion runs up and down, the poly crosses it horizontally
    std::string mag = "magic\ntech scmos\n<< active >>\nrect 5 5 11 20\n<< poly >>\nrect 3 10 13 12\n"
                      "<< metal1 >>\nrect 5 5 11 8\n<< labels >>\nrlabel metal1 7 6 7 6 0 S\n<< end >>\n";
    Circuit layout = lambda_layout(mag, "vertical");
    ASSERT_EQ(layout.devices.size(), 1u);
    EXPECT_EQ(layout.devices[0].width, 6);
    EXPECT_EQ(layout.devices[0].length, 2);
    EXPECT_EQ(layout.devices[0].model, "nmos");
}

// comparison on small edits of the inverter

TEST(ExtractCompare, OpenOfALabelledWire)
{
    // Y's metal cut in two with a label on each piece; the first label in the file keeps the name Y
    std::string mag = without(inverter_mag(), "rect 13 8 17 38");
    mag = edited(mag, "metal1", "rect 13 8 17 26\nrect 13 30 17 38\n");
    mag = edited(mag, "labels", "rlabel metal1 15 34 15 34 0 Y\n");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "open Y: the layout splits it into Y (M2 drain) and Y_2 (M1 drain)");
}

TEST(ExtractCompare, ShortOfTwoNets)
{
    // a metal1 bridge from the A pad to the output wire
    std::string mag = edited(inverter_mag(), "metal1", "rect 7 20 13 22\n");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    EXPECT_TRUE(has_line(lines, "short A Y: joined in the layout net A")) << all(lines);
}

TEST(ExtractCompare, ExtraLabelledNet)
{
    std::string mag = edited(inverter_mag(), "metal1", "rect 19 20 22 23\n");
    mag = edited(mag, "labels", "rlabel metal1 20 21 20 21 0 Z\n");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    ASSERT_EQ(lines.size(), 2u) << all(lines);
    EXPECT_EQ(lines[0], "extra net Z");
    EXPECT_EQ(lines[1], "missing port Z: the layout labels it, the schematic's ports lack it");
}

TEST(ExtractCompare, ExtraDeviceAndItsNets)
{
    // a third transistor on diffusion of its own, tied to nothing else
    std::string mag = edited(inverter_mag(), "active", "rect 19 16 22 22\n");
    mag = edited(mag, "poly", "rect 18 18 23 20\n");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    EXPECT_TRUE(has_line(lines, "extra device M3 nmos W 3 L 2")) << all(lines);
    EXPECT_NE(all(lines).find(" at (19, 18)\n"), std::string::npos) << all(lines);
    EXPECT_TRUE(has_line(lines, "extra net net")) << all(lines);
}

TEST(ExtractCompare, MissingDevice)
{
    std::string cdl = inverter_cdl();
    cdl.insert(cdl.find(".ENDS"), "M3 Y A GND GND nmos w=6 l=2\n");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_TRUE(has_line(lines, "missing device M")) << all(lines);
}

TEST(ExtractCompare, LayoutWiderThanSchematic)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find("w=6"), 3, "w=5");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "size M1 (layout M1): W 5 in the schematic, 6 in the layout");
}

TEST(ExtractCompare, SchematicWiderThanLayout)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find("w=12"), 4, "w=13");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "size M2 (layout M2): W 13 in the schematic, 12 in the layout");
}

TEST(ExtractCompare, LengthsDifferInBothOrders)
{
    std::string longer = inverter_cdl();
    longer.replace(longer.find("l=2"), 3, "l=3");
    auto lines = compare_lines(lambda_schematic(longer), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "size M1 (layout M1): L 3 in the schematic, 2 in the layout");

    // the layout's pMOS gate widened to 3
    std::string mag = edited(inverter_mag(), "poly", "rect 12 28 13 44\n");
    lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "size M2 (layout M2): L 2 in the schematic, 3 in the layout");
}

TEST(ExtractCompare, PortWithoutLabel)
{
    std::string mag = without(inverter_mag(), "rlabel metal1 15 24 15 24 0 Y");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    EXPECT_TRUE(has_line(lines, "missing label Y")) << all(lines);
}

// ports and name against the layout's texts and the stick's port order

TEST(ExtractPorts, LabelledNetMissingFromThePorts)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter A VDD GND");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "missing port Y: the layout labels it, the schematic's ports lack it");
}

TEST(ExtractPorts, SupplyMissingFromThePorts)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter A Y GND");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "missing port VDD: the layout labels it, the schematic's ports lack it");
}

TEST(ExtractPorts, PortThatNoTextNames)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter A Y VDD GND Z");
    auto lines = compare_lines(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    EXPECT_EQ(all(lines), "missing net Z\nmissing label Z: no layout text names the port\n");
}

TEST(ExtractPorts, OrderOfTheStick)
{
    const std::vector<std::string> order = {"A", "Y", "VDD", "GND"};
    Circuit layout = lambda_layout(inverter_mag());
    Comparison comparison = compare(lambda_schematic(inverter_cdl()), layout, scmos(), order);
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
    EXPECT_TRUE(comparison.order_compared);

    // the first two ports swapped, then the last two
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter Y A VDD GND");
    auto lines = compare(lambda_schematic(cdl), layout, scmos(), order).problems;
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "port order Y A VDD GND: the stick's order is A Y VDD GND");
    cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter A Y GND VDD");
    lines = compare(lambda_schematic(cdl), layout, scmos(), order).problems;
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "port order A Y GND VDD: the stick's order is A Y VDD GND");

    // without an order any sequence of the right ports matches
    Comparison unordered = compare(lambda_schematic(cdl), layout, scmos());
    EXPECT_TRUE(unordered.match) << all(unordered.problems);
    EXPECT_FALSE(unordered.order_compared);
}

TEST(ExtractPorts, StickAndSchematicListDifferentPorts)
{
    Circuit layout = lambda_layout(inverter_mag());
    Circuit schematic = lambda_schematic(inverter_cdl());

    // a port of the stick that neither the schematic nor the layout has
    auto lines = compare(schematic, layout, scmos(), {"A", "Y", "VDD", "GND", "Q"}).problems;
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "missing port Q: the stick lists it, the schematic's ports lack it");

    // a labelled port of the schematic that the stick lacks
    lines = compare(schematic, layout, scmos(), {"A", "VDD", "GND"}).problems;
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "extra port Y: the stick does not list it");

    // the port the layout labels and the stick lists, missing from the schematic only
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter A Y VDD GND"), 28, ".SUBCKT inverter A VDD GND");
    lines = compare(lambda_schematic(cdl), layout, scmos(), {"A", "Y", "VDD", "GND"}).problems;
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "missing port Y: the layout labels it and the stick lists it, the schematic's ports lack it");
}

TEST(ExtractPorts, NameOfTheCell)
{
    std::string cdl = inverter_cdl();
    cdl.replace(cdl.find(".SUBCKT inverter"), 16, ".SUBCKT buffer");
    Comparison comparison = compare(lambda_schematic(cdl), lambda_layout(inverter_mag()), scmos());
    ASSERT_EQ(comparison.problems.size(), 1u) << all(comparison.problems);
    EXPECT_EQ(comparison.problems[0], "name buffer: the layout's cell is inverter");

    // the other way round: the layout's cell has another name
    comparison = compare(lambda_schematic(inverter_cdl()), lambda_layout(inverter_mag(), "buffer"), scmos());
    ASSERT_EQ(comparison.problems.size(), 1u) << all(comparison.problems);
    EXPECT_EQ(comparison.problems[0], "name inverter: the layout's cell is buffer");
}

TEST(ExtractPorts, ReportNamesThePortsAndTheOrder)
{
    Circuit layout = lambda_layout(inverter_mag());
    Circuit schematic = lambda_schematic(inverter_cdl());
    std::string ordered = report_text(compare(schematic, layout, scmos(), {"A", "Y", "VDD", "GND"}), schematic, layout);
    EXPECT_NE(ordered.find("\nports A Y VDD GND, order compared with the stick file\n"), std::string::npos) << ordered;
    std::string unordered = report_text(compare(schematic, layout, scmos()), schematic, layout);
    EXPECT_NE(unordered.find("\nports A Y VDD GND, order not compared without a stick file\n"), std::string::npos)
        << unordered;
}

TEST(ExtractCompare, LabelOnNoShape)
{
    std::string mag = edited(inverter_mag(), "labels", "rlabel metal1 20 30 20 30 0 Y\n");
    auto lines = compare_lines(lambda_schematic(inverter_cdl()), lambda_layout(mag), scmos());
    ASSERT_EQ(lines.size(), 1u) << all(lines);
    EXPECT_EQ(lines[0], "stray label Y at (20, 30) lies on no met1 shape");
}

// matching by structure

TEST(ExtractCompare, ReversedSeriesStackIsAMismatch)
{
    // netgen keeps a stack's order, so B next to Y where the schematic has A is wired differently
    Circuit schematic = sky130_cdl(".SUBCKT nand A B Y VGND VNB\n"
                                   "MN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   ".ENDS\n");
    Circuit layout = as_layout(sky130_cdl(".SUBCKT nand A B Y VGND VNB\n"
                                          "M1 VGND A inner VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M2 inner B Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          ".ENDS\n"));
    Comparison comparison = compare(schematic, layout, sky130());
    EXPECT_FALSE(comparison.match);
    ASSERT_EQ(comparison.problems.size(), 1u) << all(comparison.problems);
    EXPECT_EQ(comparison.problems[0],
              "series MN1 MN2 from Y to VGND: gates A B in the schematic, B A in the layout (M2 M1)");
}

TEST(ExtractCompare, SeriesStackWithDrainAndSourceSwappedMatches)
{
    // the schematic's order, each device written the other way round, then the stack from its other end
    std::string head = ".SUBCKT nand A B Y VGND VNB\n";
    Circuit schematic = sky130_cdl(head +
                                   "MN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n");
    Circuit swapped = as_layout(sky130_cdl(head +
                                           "M1 inner A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                           "M2 VGND B inner VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n"));
    Comparison comparison = compare(schematic, swapped, sky130());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);

    Circuit from_ground = as_layout(sky130_cdl(head +
                                               "M1 VGND B inner VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                               "M2 inner A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n"));
    comparison = compare(schematic, from_ground, sky130());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
    EXPECT_EQ(comparison.device_map, (std::vector<int>{1, 0}));
}

TEST(ExtractCompare, StackBetweenOneNetRunsEitherWay)
{
    // both ends on Y: read from either end, the stack is the same circuit
    std::string head = ".SUBCKT loop A B Y VNB\n";
    Circuit schematic = sky130_cdl(head +
                                   "MN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN2 x B Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n");
    Circuit layout = as_layout(sky130_cdl(head +
                                          "M1 Y B inner VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M2 inner A Y VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n"));
    Comparison comparison = compare(schematic, layout, sky130());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
}

TEST(ExtractCompare, ThreeHighStackInAnotherOrderIsAMismatch)
{
    std::string head = ".SUBCKT nand3 A B C Y VGND VNB\n";
    Circuit schematic = sky130_cdl(head +
                                   "MN1 Y A x1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN2 x1 B x2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN3 x2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n");
    Circuit layout = as_layout(sky130_cdl(head +
                                          "M1 Y C a VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M3 b B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M2 b A a VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n"));
    Comparison comparison = compare(schematic, layout, sky130());
    EXPECT_FALSE(comparison.match);
    ASSERT_EQ(comparison.problems.size(), 1u) << all(comparison.problems);
    EXPECT_EQ(comparison.problems[0],
              "series MN1 MN2 MN3 from Y to VGND: gates A B C in the schematic, C A B in the layout (M1 M2 M3)");
}

TEST(ExtractCompare, ParallelDevicesMaySwap)
{
    std::string head = ".SUBCKT pair A Y VGND VNB\n";
    Circuit schematic = sky130_cdl(head +
                                   "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                   "MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ENDS\n");
    Circuit layout = as_layout(sky130_cdl(head +
                                          "M1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                                          "M2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n"));
    Comparison comparison = compare(schematic, layout, sky130());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
    EXPECT_EQ(comparison.device_map, (std::vector<int>{1, 0}));
}

TEST(ExtractCompare, Xor2ShuffledMatches)
{
    Circuit schematic = parse_cdl(read_text(source_dir + "/cells/xor2_1/xor2_1.cdl"), "xor2_1.cdl", sky130());
    // devices reversed, inner nets renamed, source and drain swapped, stacks in the schematic's order
    Circuit layout = as_layout(sky130_cdl(".SUBCKT xor2_1 A B VGND VNB VPB VPWR X\n"
                                          "M1 VGND q X VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M2 VGND B r VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M3 r A X VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M4 X q s VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                                          "M5 VPWR B s VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                                          "M6 s A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                                          "M7 VGND A q VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M8 q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n"
                                          "M9 t A q VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                                          "M10 VPWR B t VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n"
                                          ".ENDS\n"));
    Comparison comparison = compare(schematic, layout, sky130());
    EXPECT_TRUE(comparison.match) << all(comparison.problems);
}

TEST(ExtractCompare, Xor2StackReorderedIsReported)
{
    // the AOI21 pull-down with B next to X, where the schematic has A
    Circuit schematic = parse_cdl(read_text(source_dir + "/cells/xor2_1/xor2_1.cdl"), "xor2_1.cdl", sky130());
    std::string text = read_text(source_dir + "/cells/xor2_1/xor2_1.cdl");
    text.replace(text.find("MNAOI1 X A ns"), 13, "MNAOI1 X B ns");
    text.replace(text.find("MNAOI2 ns B VGND"), 16, "MNAOI2 ns A VGND");
    Comparison comparison = compare(schematic, as_layout(sky130_cdl(text)), sky130());
    EXPECT_FALSE(comparison.match);
    ASSERT_EQ(comparison.problems.size(), 1u) << all(comparison.problems);
    EXPECT_EQ(comparison.problems[0],
              "series MNAOI1 MNAOI2 from X to VGND: gates A B in the schematic, B A in the layout (MNAOI1 MNAOI2)");
}

TEST(ExtractCompare, Xor2WrongGateIsReported)
{
    Circuit schematic = parse_cdl(read_text(source_dir + "/cells/xor2_1/xor2_1.cdl"), "xor2_1.cdl", sky130());
    std::string text = read_text(source_dir + "/cells/xor2_1/xor2_1.cdl");
    text.replace(text.find("MNAOI3 X n1 VGND"), 16, "MNAOI3 X B VGND");
    Comparison comparison = compare(schematic, as_layout(sky130_cdl(text)), sky130());
    EXPECT_FALSE(comparison.match);
    EXPECT_TRUE(has_line(comparison.problems, "short B n1") || has_line(comparison.problems, "open n1"))
        << all(comparison.problems);
}

// SKY130 layers: licon1 and mcon, the body labels

TEST(ExtractSky130, ContactsLabelsAndBody)
{
    Cell cell;
    cell.name = "nfet";
    cell.add(Layer::diff, {0, 0, 1000, 640});
    cell.add(Layer::poly, {425, -130, 575, 770});
    cell.add(Layer::licon1, {100, 235, 270, 405});
    cell.add(Layer::licon1, {730, 235, 900, 405});
    cell.add(Layer::li1, {100, 235, 270, 1000});
    cell.add(Layer::li1, {730, 235, 900, 405});
    cell.add(Layer::mcon, {100, 800, 270, 970});
    cell.add(Layer::met1, {0, 770, 1000, 1000});
    cell.add(Layer::nsdm, {-125, -125, 1125, 765});
    cell.labels.push_back({Layer::met1_label, {500, 900}, "VGND"});
    cell.labels.push_back({Layer::li1_label, {800, 300}, "Y"});
    cell.labels.push_back({Layer::pwell_label, {500, 100}, "VNB"});
    Circuit layout = extract(cell, sky130());
    ASSERT_EQ(layout.devices.size(), 1u);
    const Device& device = layout.devices[0];
    EXPECT_EQ(device.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(net_name(layout, device.drain), "Y");
    EXPECT_EQ(net_name(layout, device.source), "VGND");
    EXPECT_EQ(net_name(layout, device.bulk), "VNB");
    EXPECT_EQ(format_length(device.width, sky130()), "0.64");
    EXPECT_EQ(format_length(device.length, sky130()), "0.15");

    // without its mcon the label VGND names a net that the source does not reach
    cell.boxes.erase(std::remove_if(cell.boxes.begin(), cell.boxes.end(),
                                    [](const auto& box) { return box.layer == Layer::mcon; }),
                     cell.boxes.end());
    Circuit open = extract(cell, sky130());
    EXPECT_NE(net_name(open, open.devices[0].source), "VGND");
}

TEST(ExtractSky130, PfetTakesTheNwellNet)
{
    Cell cell;
    cell.name = "pfet";
    cell.add(Layer::nwell, {-400, -400, 1400, 1240});
    cell.add(Layer::diff, {0, 0, 1000, 840});
    cell.add(Layer::poly, {425, -130, 575, 970});
    cell.labels.push_back({Layer::nwell_label, {0, 1000}, "VPB"});
    Circuit layout = extract(cell, sky130());
    ASSERT_EQ(layout.devices.size(), 1u);
    EXPECT_EQ(layout.devices[0].model, "sky130_fd_pr__pfet_01v8");
    EXPECT_EQ(net_name(layout, layout.devices[0].bulk), "VPB");
    EXPECT_EQ(layout.devices[0].width, 840);
}

// inputs that must fail

TEST(ExtractErrors, UnknownLayerEmptyLayoutAndNoDevice)
{
    Cell cell = whorl::geom::parse_mag(inverter_mag(), "inverter.mag", "inverter");
    cell.add(Layer::li1, {0, 0, 4, 4});
    EXPECT_NE(message_of([&] { extract(cell, scmos()); }).find("layer li1 is not a layer of the scmos technology"),
              std::string::npos);

    Cell empty;
    empty.name = "empty";
    EXPECT_NE(message_of([&] { extract(empty, scmos()); }).find("empty layout"), std::string::npos);
    empty.add(Layer::nsdm, {0, 0, 10, 10});
    EXPECT_NE(message_of([&] { extract(empty, scmos()); }).find("empty layout"), std::string::npos);

    Cell wires;
    wires.name = "wires";
    wires.add(Layer::met1, {0, 0, 10, 3});
    EXPECT_NE(message_of([&] { extract(wires, scmos()); }).find("no device"), std::string::npos);

    EXPECT_NE(message_of([] { technology("nokit"); }).find("unknown technology 'nokit'"), std::string::npos);
}

TEST(ExtractCdl, ContinuationsCommentsAndSpacedParameters)
{
    Circuit circuit = sky130_cdl("* a comment\n"
                                 ".subckt inv A Y VGND VNB\n"
                                 "*.PININFO A:I Y:O\n"
                                 "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
                                 "+ w = 0.64\n"
                                 "+ l=0.15 ad=0.1\n"
                                 ".ends inv\n"
                                 ".end\n");
    EXPECT_EQ(circuit.name, "inv");
    EXPECT_EQ(circuit.ports, (std::vector<std::string>{"A", "Y", "VGND", "VNB"}));
    ASSERT_EQ(circuit.devices.size(), 1u);
    EXPECT_EQ(circuit.devices[0].width, 640);
    EXPECT_EQ(circuit.devices[0].length, 150);
}

TEST(ExtractCdl, GarbledInputsFail)
{
    const std::string head = ".SUBCKT inv A Y VGND VNB\n";
    const std::string good = "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n";
    struct Case {
        std::string text;
        std::string message;
    };
    const std::vector<Case> cases = {
        {head + good, "has no .ENDS"},
        {good, "outside a subcircuit"},
        {head + "MN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.64 l=0.15\n.ENDS\n", "needs drain, gate, source, bulk and model"},
        {head + "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n.ENDS\n", "lacks w= or l="},
        {head + "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64x l=0.15\n.ENDS\n", "not a plain number"},
        {head + "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15\n.ENDS\n", "is not a number"},
        {head + "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 m=2\n.ENDS\n", "is not supported"},
        {head + "MN1 Y A VGND VNB nokit_nfet w=0.64 l=0.15\n.ENDS\n", "model nokit_nfet"},
        {head + "R1 Y A 100\n.ENDS\n", "is not a transistor"},
        {head + good + good + ".ENDS\n", "listed twice"},
        {head + ".include other.cdl\n.ENDS\n", "unsupported control line"},
        {"+ w=1\n", "nothing to continue"},
        {"* only a comment\n", "no subcircuit"},
        {head + "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15\n.ENDS\n", "garbled parameter"},
    };
    for (const auto& c : cases) {
        std::string message = message_of([&] { sky130_cdl(c.text); });
        EXPECT_NE(message.find(c.message), std::string::npos) << c.text << " gave '" << message << "'";
    }
    EXPECT_NE(message_of([] { read_cdl(source_dir + "/tests/cases/lambda/nofile.cdl", technology("scmos")); })
                  .find("cannot open"),
              std::string::npos);
}

// the command's exit codes: 0 match, 1 mismatch; an input that cannot be read throws, and whorl exits 2

TEST(ExtractCommand, ExitCodes)
{
    std::string folder = run_folder();
    std::string rules = source_dir + "/rules/scmos_lambda.rules";
    std::string cdl = lambda_dir + "inverter.cdl";
    auto run = [&](std::vector<std::string> args) { return extract_main(args); };

    EXPECT_EQ(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--cdl", cdl, "--spice", folder + "/inv.spice",
                   "--report", folder + "/inv.rpt"}),
              0);
    EXPECT_NE(read_text(folder + "/inv.spice").find("M2 Y A VDD VDD pmos w=12 l=2"), std::string::npos);
    EXPECT_EQ(read_text(folder + "/inv.rpt").rfind("# whorl extract --rules", 0), 0u);
    EXPECT_EQ(run({"--rules", rules, "--mag", lambda_dir + "no_drain_contact.mag", "--cdl", cdl}), 1);
    EXPECT_EQ(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--spice", folder + "/alone.spice"}), 0);

    std::ofstream(folder + "/garbled.cdl") << ".SUBCKT inverter A Y VDD GND\nM1 Y A GND GND nmos w=6\n.ENDS\n";
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--cdl", folder + "/garbled.cdl"}), std::exception);
    EXPECT_THROW(run({"--rules", rules, "--mag", folder + "/nofile.mag", "--cdl", cdl}), std::exception);
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--cdl", folder + "/nofile.cdl"}), std::exception);
    EXPECT_THROW(run({"--rules", folder + "/nofile.rules", "--mag", lambda_dir + "inverter.mag"}), std::exception);
    EXPECT_THROW(run({"--rules", rules, "--gds", folder + "/nofile.gds"}), std::exception);
    EXPECT_THROW(run({"--rules", rules}), whorl::views::UsageError);
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--tech", "nokit"}), std::exception);
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--colour", "red"}), whorl::views::UsageError);

    // the stick: another cell's file, one given without a CDL, one that cannot be read
    std::string stick = source_dir + "/cells/xor2_1/xor2_1.stick";
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--cdl", cdl, "--stick", stick}),
                 std::exception);
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--stick", stick}), whorl::views::UsageError);
    EXPECT_THROW(run({"--rules", rules, "--mag", lambda_dir + "inverter.mag", "--cdl", cdl, "--stick",
                      folder + "/nofile.stick"}),
                 std::exception);

    std::ofstream(folder + "/metal9.mag") << "magic\ntech scmos\n<< metal9 >>\nrect 0 0 4 4\n<< end >>\n";
    EXPECT_THROW(run({"--rules", rules, "--mag", folder + "/metal9.mag"}), std::exception);
    std::ofstream(folder + "/empty.mag") << "magic\ntech scmos\n<< end >>\n";
    EXPECT_THROW(run({"--rules", rules, "--mag", folder + "/empty.mag"}), std::exception);
}
