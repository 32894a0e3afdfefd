#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "stick/stick.h"

namespace {

using whorl::stick::ItemKind;
using whorl::stick::Reach;
using whorl::stick::StickCell;
using whorl::stick::Strip;

const std::string source = WHORL_SOURCE_DIR;
const std::string inverter = source + "/tests/cases/stick/inv_1.stick";
const std::string xor2 = source + "/cells/xor2_1/xor2_1.stick";
const std::string xnor2 = source + "/cells/xnor2_1/xnor2_1.stick";
const std::string origin = "case.stick";

std::vector<std::string> lines_of(const std::string& path)
{
    std::ifstream file(path);
    EXPECT_TRUE(file.good()) << path;
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) lines.push_back(line);
    return lines;
}

std::string words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::string word;
    std::string result;
    while (stream >> word) result += (result.empty() ? "" : " ") + word;
    return result;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    return text;
}

// a stick text with one edit and the line number that the edit names
struct Case {
    std::string text;
    int line = 0;
};

int find_line(const std::vector<std::string>& lines, const std::string& statement)
{
    for (size_t i = 0; i < lines.size(); ++i)
        if (words_of(lines[i]) == words_of(statement)) return static_cast<int>(i);
    ADD_FAILURE() << "no line '" << statement << "'";
    return -1;
}

Case replaced(const std::string& path, const std::string& old_statement, const std::string& new_statement)
{
    auto lines = lines_of(path);
    const int index = find_line(lines, old_statement);
    if (index < 0) return {};
    lines[index] = new_statement;
    return {joined(lines), index + 1};
}

Case removed(const std::string& path, const std::string& old_statement)
{
    auto lines = lines_of(path);
    const int index = find_line(lines, old_statement);
    if (index < 0) return {};
    lines.erase(lines.begin() + index);
    return {joined(lines), 0};
}

Case inserted_after(const std::string& path, const std::string& old_statement, const std::string& new_statement)
{
    auto lines = lines_of(path);
    const int index = find_line(lines, old_statement);
    if (index < 0) return {};
    lines.insert(lines.begin() + index + 1, new_statement);
    return {joined(lines), index + 2};
}

Case appended(const std::string& path, const std::string& new_statement)
{
    auto lines = lines_of(path);
    lines.push_back(new_statement);
    return {joined(lines), static_cast<int>(lines.size())};
}

std::string parse_error(const std::string& text)
{
    try {
        whorl::stick::parse(text, origin);
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

// the message must begin with the origin and the line, then give the reason
void expect_error_at(const std::string& text, int line, const std::string& reason)
{
    const std::string message = parse_error(text);
    ASSERT_FALSE(message.empty()) << "the text parsed:\n" << text;
    const std::string prefix = origin + ":" + std::to_string(line) + ": ";
    EXPECT_EQ(message.rfind(prefix, 0), 0u) << "expected '" << prefix << "', got: " << message;
    EXPECT_NE(message.find(reason), std::string::npos) << "expected '" << reason << "', got: " << message;
}

// errors of a whole file that no line holds
void expect_file_error(const std::string& text, const std::string& reason)
{
    const std::string message = parse_error(text);
    ASSERT_FALSE(message.empty()) << "the text parsed:\n" << text;
    EXPECT_EQ(message.rfind(origin + ": ", 0), 0u) << message;
    EXPECT_NE(message.find(reason), std::string::npos) << "expected '" << reason << "', got: " << message;
}

int ports_line(const std::string& path) { return find_line(lines_of(path), "ports A VGND VNB VPB VPWR Y") + 1; }

// real cells

TEST(StickRead, Xor2)
{
    const StickCell cell = whorl::stick::parse_file(xor2);
    EXPECT_EQ(cell.name, "xor2_1");
    EXPECT_EQ(cell.function, "X = A ^ B");
    EXPECT_EQ(cell.output, "X");
    EXPECT_EQ(cell.topology, "static");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"}));
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell.nets, (std::vector<std::string>{"n1", "m", "ps", "ns"}));
    EXPECT_EQ(cell.path, xor2);
    EXPECT_TRUE(cell.is_supply("VPB"));
    EXPECT_FALSE(cell.is_supply("X"));

    ASSERT_EQ(cell.p.size(), 13u);
    ASSERT_EQ(cell.n.size(), 13u);
    EXPECT_EQ(cell.p[0].kind, ItemKind::node);
    EXPECT_EQ(cell.p[0].net, "VPWR");
    EXPECT_EQ(cell.p[1].kind, ItemKind::gate);
    EXPECT_EQ(cell.p[1].net, "B");
    EXPECT_EQ(cell.p[1].width, 840);
    EXPECT_EQ(cell.n[1].width, 640);
    EXPECT_EQ(cell.p[5].kind, ItemKind::cut);
    EXPECT_EQ(cell.n[5].kind, ItemKind::cut);
    EXPECT_EQ(cell.n[12].net, "X");

    ASSERT_EQ(cell.contacts.size(), 12u);
    int low = 0;
    int high = 0;
    for (const auto& contact : cell.contacts) {
        if (contact.reach == Reach::low) {
            ++low;
            EXPECT_EQ(contact.strip, Strip::n);
        }
        if (contact.reach == Reach::high) {
            ++high;
            EXPECT_EQ(contact.strip, Strip::p);
            EXPECT_EQ(contact.column, 8);
        }
    }
    EXPECT_EQ(low, 2);
    EXPECT_EQ(high, 1);

    ASSERT_EQ(cell.bars.size(), 2u);
    EXPECT_EQ(cell.bars[0].net, "B");
    EXPECT_EQ(cell.bars[0].from, 1);
    EXPECT_EQ(cell.bars[0].to, 9);
    EXPECT_EQ(cell.bars[0].track, 8);
    EXPECT_EQ(cell.poly_contacts.size(), 3u);
    EXPECT_EQ(cell.straps.size(), 8u);
    EXPECT_TRUE(cell.straps[0].net == "n1" && !cell.straps[0].horizontal);

    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_EQ(cell.pins[2].net, "X");
    EXPECT_EQ(cell.pins[2].column, 12);
    EXPECT_EQ(cell.pins[2].track, 4);
    EXPECT_EQ(cell.pins[2].line, find_line(lines_of(xor2), "pin X 12 4") + 1);
}

TEST(StickRead, Xnor2)
{
    const StickCell cell = whorl::stick::parse_file(xnor2);
    EXPECT_EQ(cell.name, "xnor2_1");
    EXPECT_EQ(cell.function, "Y = !(A ^ B)");
    EXPECT_EQ(cell.output, "Y");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(cell.nets, (std::vector<std::string>{"n1", "m", "ns", "ps"}));
    ASSERT_EQ(cell.p.size(), 13u);
    ASSERT_EQ(cell.n.size(), 13u);
    EXPECT_EQ(cell.n[4].net, "n1");
    EXPECT_EQ(cell.contacts.size(), 12u);
    EXPECT_EQ(cell.bars.size(), 2u);
    EXPECT_EQ(cell.poly_contacts.size(), 3u);
    EXPECT_EQ(cell.straps.size(), 7u);
    ASSERT_EQ(cell.pins.size(), 3u);
    EXPECT_EQ(cell.pins[2].net, "Y");
    EXPECT_EQ(cell.pins[2].track, 4);
}

TEST(StickRead, Inverter)
{
    const StickCell cell = whorl::stick::parse_file(inverter);
    EXPECT_EQ(cell.inputs(), (std::vector<std::string>{"A"}));
    EXPECT_TRUE(cell.nets.empty());
    ASSERT_EQ(cell.p.size(), 3u);
    EXPECT_EQ(cell.p[1].kind, ItemKind::gate);
    EXPECT_EQ(cell.n[1].kind, ItemKind::gate);
}

TEST(StickRead, MissingFileNamesThePath)
{
    const std::string path = source + "/tests/cases/stick/no_such_cell.stick";
    try {
        whorl::stick::parse_file(path);
        FAIL() << "a missing file was read";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(path), std::string::npos) << error.what();
    }
}

// errors on a line

TEST(StickError, GarbledRowItem)
{
    auto garbled = replaced(inverter, "p VPWR A:840 Y", "p VPWR A:840 Y%");
    expect_error_at(garbled.text, garbled.line, "bad diffusion node 'Y%'");
    auto garbled_gate = replaced(inverter, "p VPWR A:840 Y", "p VPWR A@:840 Y");
    expect_error_at(garbled_gate.text, garbled_gate.line, "bad gate net");
}

TEST(StickError, GateWidthNotANumber)
{
    for (const char* item : {"A:wide", "A:", "A:64O", "A:-640", "A:640.5"}) {
        auto bad = replaced(inverter, "n VGND A:640 Y", std::string("n VGND ") + item + " Y");
        expect_error_at(bad.text, bad.line, "whole number");
    }
    auto zero = replaced(inverter, "n VGND A:640 Y", "n VGND A:0 Y");
    expect_error_at(zero.text, zero.line, "positive");
}

TEST(StickError, UnknownNetInRow)
{
    auto node = replaced(inverter, "p VPWR A:840 Y", "p VPWR A:840 Z");
    expect_error_at(node.text, node.line, "unknown net 'Z'");
    auto gate = replaced(inverter, "n VGND A:640 Y", "n VGND Z:640 Y");
    expect_error_at(gate.text, gate.line, "unknown net 'Z'");
}

TEST(StickError, UnknownNetInStrap)
{
    auto bad = replaced(inverter, "strap Y v 2 1 6", "strap Z v 2 1 6");
    expect_error_at(bad.text, bad.line, "unknown net 'Z'");
}

TEST(StickError, DuplicatedStatement)
{
    for (const char* statement : {"cell inv_2", "function Y = !A", "topology static", "ports A VGND VNB VPB VPWR Y",
                                  "p VPWR A:840 Y", "n VGND A:640 Y"}) {
        auto twice = appended(inverter, statement);
        expect_error_at(twice.text, twice.line, "twice");
    }

    auto with_nets = inserted_after(inverter, "ports A VGND VNB VPB VPWR Y", "nets k");
    const std::string nets_twice = with_nets.text + "nets m\n";
    expect_error_at(nets_twice, std::count(nets_twice.begin(), nets_twice.end(), '\n'), "twice");
}

TEST(StickError, MissingStatement)
{
    for (const char* statement : {"cell inv_1", "function Y = !A", "topology static", "ports A VGND VNB VPB VPWR Y",
                                  "p VPWR A:840 Y", "n VGND A:640 Y"}) {
        auto without = removed(inverter, statement);
        const std::string key = words_of(statement).substr(0, words_of(statement).find(' '));
        expect_file_error(without.text, "no '" + key + "' line");
    }
}

TEST(StickError, EmptyFile)
{
    expect_file_error("", "no 'cell' line");
    expect_file_error("# comments only\n\n   \n", "no 'cell' line");
}

TEST(StickError, UnknownStatement)
{
    auto bad = appended(inverter, "wire Y 1 2");
    expect_error_at(bad.text, bad.line, "unknown statement 'wire'");
}

TEST(StickError, RowsOfUnequalLength)
{
    auto longer = replaced(inverter, "n VGND A:640 Y", "n VGND A:640 Y .");
    expect_error_at(longer.text, longer.line, "differ in length");
}

TEST(StickError, SharedGateWithTwoNets)
{
    auto bad = replaced(inverter, "n VGND A:640 Y", "n VGND Y:640 Y");
    expect_error_at(bad.text, bad.line, "shared gate has nets A and Y");
}

TEST(StickError, SplitGateWithSomethingOpposite)
{
    auto cut = replaced(inverter, "n VGND A:640 Y", "n VGND | Y");
    expect_error_at(cut.text, cut.line, "split gate");

    auto lines = lines_of(inverter);
    const int p_index = find_line(lines, "p VPWR A:840 Y");
    const int n_index = find_line(lines, "n VGND A:640 Y");
    ASSERT_GE(p_index, 0);
    ASSERT_GE(n_index, 0);
    lines[p_index] = "p VPWR A:840 Y A:840 VPWR";
    lines[n_index] = "n .    VGND  A:640 Y .";
    expect_error_at(joined(lines), n_index + 1, "column 1: a split gate");
}

TEST(StickError, ContactOnGateColumn)
{
    auto bad = replaced(inverter, "contact p 0", "contact p 1");
    expect_error_at(bad.text, bad.line, "not a diffusion node");
}

TEST(StickError, ContactListedTwice)
{
    auto same = appended(inverter, "contact n 2");
    expect_error_at(same.text, same.line, "listed twice");
    auto other_reach = appended(inverter, "contact n 2 low");
    expect_error_at(other_reach.text, other_reach.line, "listed twice");
}

TEST(StickError, PolyconOnColumnOfAnotherNet)
{
    auto other_net = replaced(inverter, "polycon A 1 4", "polycon Y 1 4");
    expect_error_at(other_net.text, other_net.line, "gate of A, not Y");
    auto node = replaced(inverter, "polycon A 1 4", "polycon A 2 4");
    expect_error_at(node.text, node.line, "holds no gate");
}

TEST(StickError, BarBetweenColumnsOfDifferentNets)
{
    auto bad = replaced(xor2, "bar B 1 9 8", "bar B 1 7 8");
    expect_error_at(bad.text, bad.line, "gate of A, not B");
}

TEST(StickError, BarFromHigherColumnToLower)
{
    auto reversed = replaced(xor2, "bar B 1 9 8", "bar B 9 1 8");
    expect_error_at(reversed.text, reversed.line, "lower column to a higher");
    auto single = replaced(xor2, "bar B 1 9 8", "bar B 9 9 8");
    expect_error_at(single.text, single.line, "lower column to a higher");
}

TEST(StickError, StrapOutsideTheRows)
{
    auto horizontal = replaced(inverter, "strap Y v 2 1 6", "strap Y h 3 0 3");
    expect_error_at(horizontal.text, horizontal.line, "column 3 is outside the rows");
    auto vertical = replaced(inverter, "strap Y v 2 1 6", "strap Y v 3 1 6");
    expect_error_at(vertical.text, vertical.line, "column 3 is outside the rows");
    auto pin = replaced(inverter, "pin Y 2 3", "pin Y 3 3");
    expect_error_at(pin.text, pin.line, "column 3 is outside the rows");
}

TEST(StickError, TrackOutOfRange)
{
    auto strap = replaced(inverter, "strap Y v 2 1 6", "strap Y v 2 1 10");
    expect_error_at(strap.text, strap.line, "track 10");
    auto pin = replaced(inverter, "pin A 1 4", "pin A 1 10");
    expect_error_at(pin.text, pin.line, "track 10");
    auto polycon = replaced(inverter, "polycon A 1 4", "polycon A 1 10");
    expect_error_at(polycon.text, polycon.line, "track 10");
    auto bar = replaced(xor2, "bar B 1 9 8", "bar B 1 9 10");
    expect_error_at(bar.text, bar.line, "track 10");
}

TEST(StickRead, StrapsCountHalfTracks)
{
    const StickCell cell = whorl::stick::parse_file(xnor2);
    const auto& straps = cell.straps;
    auto at = std::find_if(straps.begin(), straps.end(), [](const auto& strap) {
        return strap.net == "n1" && strap.horizontal && strap.from == 4 && strap.to == 11;
    });
    ASSERT_NE(at, straps.end());
    EXPECT_EQ(at->track, 5);
    auto column = std::find_if(straps.begin(), straps.end(), [](const auto& strap) {
        return strap.net == "n1" && !strap.horizontal && strap.track == 11;
    });
    ASSERT_NE(column, straps.end());
    EXPECT_EQ(column->from, 5);
    EXPECT_EQ(column->to, 6);
    auto whole = std::find_if(straps.begin(), straps.end(), [](const auto& strap) {
        return strap.net == "Y" && !strap.horizontal;
    });
    ASSERT_NE(whole, straps.end());
    EXPECT_EQ(whole->from, 2);
    EXPECT_EQ(whole->to, 10);
}

TEST(StickRead, FlatPolyContact)
{
    const StickCell cell = whorl::stick::parse_file(xnor2);
    ASSERT_EQ(cell.poly_contacts.size(), 3u);
    EXPECT_TRUE(cell.poly_contacts[1].flat);
    EXPECT_FALSE(cell.poly_contacts[0].flat);
}

TEST(StickError, HalfTrackOutOfRangeOrGarbled)
{
    auto past = replaced(inverter, "strap Y v 2 1 6", "strap Y v 2 1 8.5");
    expect_error_at(past.text, past.line, "track 8.5");
    auto garbled = replaced(inverter, "strap Y v 2 1 6", "strap Y v 2 1 5.7");
    expect_error_at(garbled.text, garbled.line, "5.7");
    auto pin = replaced(inverter, "pin A 1 4", "pin A 1 3.5");
    expect_error_at(pin.text, pin.line, "3.5");
    auto flat = replaced(inverter, "polycon A 1 4", "polycon A 1 4 wide");
    expect_error_at(flat.text, flat.line, "polycon NET COLUMN TRACK [flat]");
}

TEST(StickError, PinOfSupply)
{
    auto bad = appended(inverter, "pin VGND 0 3");
    expect_error_at(bad.text, bad.line, "not a signal port");
}

TEST(StickError, FunctionReadsNoInput)
{
    auto unknown = replaced(inverter, "function Y = !A", "function Y = !C");
    expect_error_at(unknown.text, unknown.line, "reads 'C'");
    auto supply = replaced(inverter, "function Y = !A", "function Y = !(A & VGND)");
    expect_error_at(supply.text, supply.line, "reads 'VGND'");
    auto output = replaced(inverter, "function Y = !A", "function Y = !(A & Y)");
    expect_error_at(output.text, output.line, "reads 'Y'");
}

// errors that belong to the ports or nets line

TEST(StickFixed, PortOutOfKitOrder)
{
    const int line = ports_line(inverter);
    auto supplies_first = replaced(inverter, "ports A VGND VNB VPB VPWR Y", "ports VGND A VNB VPB VPWR Y");
    expect_error_at(supplies_first.text, line, "kit's order");
    auto output_inside = replaced(inverter, "ports A VGND VNB VPB VPWR Y", "ports A VGND VNB VPB Y VPWR");
    expect_error_at(output_inside.text, line, "kit's order");
    auto inputs_swapped = replaced(xor2, "ports A B VGND VNB VPB VPWR X", "ports B A VGND VNB VPB VPWR X");
    expect_error_at(inputs_swapped.text, inputs_swapped.line, "kit's order");
}

TEST(StickFixed, MissingSupplyPort)
{
    auto bad = replaced(inverter, "ports A VGND VNB VPB VPWR Y", "ports A VGND VNB VPWR Y");
    expect_error_at(bad.text, bad.line, "VPB");
}

TEST(StickFixed, PortWithoutPin)
{
    auto bad = removed(inverter, "pin Y 2 3");
    expect_error_at(bad.text, ports_line(inverter), "'Y' has no pin");
}

TEST(StickFixed, NetsThatDifferOnlyInCase)
{
    auto inner = inserted_after(inverter, "ports A VGND VNB VPB VPWR Y", "nets y");
    expect_error_at(inner.text, inner.line, "differ only in case");
}

TEST(StickFixed, InnerNetThatIsAPort)
{
    auto port = inserted_after(inverter, "ports A VGND VNB VPB VPWR Y", "nets Y");
    expect_error_at(port.text, port.line, "also a port");
    auto twice = inserted_after(inverter, "ports A VGND VNB VPB VPWR Y", "nets k k");
    expect_error_at(twice.text, twice.line, "listed twice");
}

// track 9 lies at y 3.515 um, above the 3.33 um row, so nothing can be drawn on it
TEST(StickFixed, TrackNineLiesAboveTheRow)
{
    auto strap = replaced(inverter, "strap Y v 2 1 6", "strap Y v 2 1 9");
    expect_error_at(strap.text, strap.line, "track 9");
    auto bar = replaced(xor2, "bar B 1 9 8", "bar B 1 9 9");
    expect_error_at(bar.text, bar.line, "track 9");
}

}  // namespace
