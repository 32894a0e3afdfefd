#include <gtest/gtest.h>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>
#include <vector>

#include "charz/compare.h"
#include "stick/stick.h"
#include "views/datasheet.h"
#include "views/liberty_read.h"
#include "views/verilog.h"
#include "views/width.h"
#include "views/output.h"

namespace {

using namespace whorl::views;

const std::string source_dir = WHORL_SOURCE_DIR;
const std::string case_dir = source_dir + "/tests/cases/views";
const std::string case_tt = case_dir + "/whorlgen_case__tt_025C_1v80.lib";
const std::string case_ss = case_dir + "/whorlgen_case__ss_100C_1v60.lib";
const std::string xor2_stick = source_dir + "/cells/xor2_1/xor2_1.stick";
const std::string xor2_cdl = source_dir + "/cells/xor2_1/xor2_1.cdl";
const std::string xor2_lef = source_dir + "/tests/cases/views/xor2_1.lef";  // the 8-site xor2_1 of an earlier stick file
const std::string xor2_topology = source_dir + "/cells/xor2_1/xor2_1.topology.rst";
// the case's comparisons with a stand-in for the kit's cell, at the case libraries' entries
const std::string case_compare_tt = case_dir + "/xor2_1_case__tt_025C_1v80.cmp";
const std::string case_compare_ss = case_dir + "/xor2_1_case__ss_100C_1v60.cmp";

std::string flow_home()
{
    const char* value = std::getenv("FLOW_HOME");
    if (!value || !*value) throw std::runtime_error("FLOW_HOME is not set, so the kit's Liberty and LEF cannot be read");
    return value;
}

std::string kit_lib() { return flow_home() + "/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"; }
std::string kit_lef() { return flow_home() + "/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"; }

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("case text lacks '" + from + "'");
    return text.replace(at, from.size(), to);
}

std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::exception& error) {
        return error.what();
    }
    return "";
}

std::string scratch(const std::string& name)
{
    auto folder = std::filesystem::path(WHORL_BINARY_DIR) / "run" / "views_unit";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

// xor2_1 with two side states on A, for the order of the groups
LibertyCell two_state_cell(double first_rise, double second_rise, double first_energy, double second_energy)
{
    auto table = [](double value) {
        LibertyTable result;
        result.slews = {0.05, 0.2};
        result.loads = {0.01, 0.03};
        result.values = {value, value, value, value};
        return result;
    };
    auto timing = [&](const std::string& related, const std::string& when, double rise) {
        TimingGroup group;
        group.related_pin = related;
        group.timing_sense = "positive_unate";
        group.when = when;
        group.cell_rise = table(rise);
        group.cell_fall = table(rise / 2);
        group.rise_transition = table(rise / 3);
        group.fall_transition = table(rise / 4);
        return group;
    };
    auto power = [&](const std::string& when, double energy) {
        InternalPower group;
        group.related_pin = "A";
        group.when = when;
        group.rise_power = table(energy);
        group.fall_power = table(-energy / 4);
        return group;
    };
    LibertyCell cell;
    cell.name = "xor2_1";
    for (const char* name : {"A", "B"}) {
        LibertyPin input;
        input.name = name;
        input.direction = "input";
        input.capacitance = 0.004;
        input.has_capacitance = true;
        cell.pins.push_back(input);
    }
    LibertyPin output;
    output.name = "X";
    output.direction = "output";
    output.function = "A ^ B";
    output.timing = {timing("A", "!B", first_rise), timing("A", "B", second_rise), timing("B", "!A", 0.25)};
    output.power = {power("!B", first_energy), power("B", second_energy)};
    cell.pins.push_back(output);
    return cell;
}

}  // namespace

TEST(LibertyRead, ReadsTheCaseLibrary)
{
    auto library = read_liberty(case_tt);
    EXPECT_EQ(library.name, "whorlgen_case__tt_025C_1v80");
    EXPECT_DOUBLE_EQ(library.nom_voltage, 1.8);
    EXPECT_NE(library.first_comment.find("test input"), std::string::npos);
    const LibertyCell* cell = library.cell("xor2_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->area, 12.7872);
    EXPECT_EQ(cell->leakage.size(), 4u);
    EXPECT_EQ(cell->pg_pins.size(), 4u);
    ASSERT_NE(cell->pin("A"), nullptr);
    EXPECT_DOUBLE_EQ(cell->pin("A")->capacitance, 0.0046);
    const LibertyPin* output = cell->pin("X");
    ASSERT_NE(output, nullptr);
    EXPECT_EQ(output->function, "(A&!B) | (!A&B)");
    ASSERT_EQ(output->timing.size(), 8u);
    EXPECT_EQ(output->timing[1].related_pin, "A");
    EXPECT_EQ(output->timing[1].when, "B");
    EXPECT_EQ(output->timing[1].timing_sense, "negative_unate");
    EXPECT_TRUE(output->timing[4].when.empty());
    const LibertyTable& rise = output->timing[0].cell_rise;
    ASSERT_EQ(rise.slews.size(), 3u);
    ASSERT_EQ(rise.loads.size(), 3u);
    EXPECT_DOUBLE_EQ(rise.slews[1], 0.13);
    EXPECT_DOUBLE_EQ(rise.loads[2], 0.05);
    EXPECT_DOUBLE_EQ(rise.at(2, 1), 0.20660);
    EXPECT_EQ(output->power.size(), 4u);
}

TEST(LibertyRead, ReadsTheKitLibrary)
{
    auto library = read_liberty(kit_lib());
    EXPECT_EQ(library.cells.size(), 377u);
    const LibertyCell* cell = library.cell("sky130_fd_sc_hs__xor2_1");
    ASSERT_NE(cell, nullptr);
    EXPECT_DOUBLE_EQ(cell->area, 12.7872);
    EXPECT_DOUBLE_EQ(cell->pin("A")->capacitance, 0.00521);
    ASSERT_EQ(cell->pin("A")->power.size(), 1u);
    EXPECT_EQ(cell->pin("A")->power[0].rise_power.slews.size(), 13u);
    EXPECT_TRUE(cell->pin("A")->power[0].rise_power.loads.empty());
    const LibertyPin* output = cell->pin("X");
    ASSERT_EQ(output->timing.size(), 4u);
    EXPECT_EQ(output->timing[0].when, "(!B)");
    EXPECT_EQ(output->timing[0].cell_rise.slews.size(), 13u);
    EXPECT_EQ(output->timing[0].cell_rise.loads.size(), 15u);
    EXPECT_DOUBLE_EQ(output->timing[0].cell_rise.at(0, 0), 0.06448);
    EXPECT_DOUBLE_EQ(output->timing[0].cell_fall.at(0, 1), 0.12642);
}

// a library of no cells with the given lines in its group
Library stating(const std::string& lines)
{
    return parse_liberty("library (\"corner\") {\n" + lines + "}\n", "corner.lib");
}

const std::string slow_conditions =
    "    operating_conditions (\"slow\") {\n        process : 1;\n        voltage : 1.6;\n        temperature : 100;\n    }\n"
    "    default_operating_conditions : \"slow\";\n";

TEST(LibertyCorner, CaseKitAndCommittedLibraries)
{
    EXPECT_EQ(library_corner(read_liberty(case_tt)), "tt_025C_1v80");
    EXPECT_EQ(library_corner(read_liberty(case_ss)), "ss_100C_1v60");
    EXPECT_EQ(library_corner(read_liberty(kit_lib())), "tt_025C_1v80");
    EXPECT_EQ(library_corner(read_liberty(source_dir + "/lib/whorlgen__tt_025C_1v80.lib")), "tt_025C_1v80");
    EXPECT_EQ(library_corner(read_liberty(source_dir + "/lib/whorlgen__ss_100C_1v60.lib")), "ss_100C_1v60");
    std::string hot = flow_home() + "/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_100C_1v80.lib";
    std::string message = error_of([&] { library_corner(read_liberty(hot)); });
    EXPECT_NE(message.find("the Liberty is at 1.8 V and 100 C, no corner of the project"), std::string::npos) << message;
}

TEST(LibertyCorner, NominalValuesOrDefaultConditions)
{
    EXPECT_EQ(library_corner(stating("    nom_voltage : 1.6;\n    nom_temperature : 100;\n")), "ss_100C_1v60");
    EXPECT_EQ(library_corner(stating(slow_conditions)), "ss_100C_1v60");
    EXPECT_EQ(library_corner(stating("    nom_voltage : 1.6;\n    nom_process : 1;\n" + slow_conditions)), "ss_100C_1v60");
    EXPECT_EQ(library_corner(stating("    nom_voltage : 1.80005;\n    nom_temperature : 25.0005;\n")), "tt_025C_1v80");
}

TEST(LibertyCorner, MissingDisagreeingOrUnknownValuesFail)
{
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"", "corner.lib:1: the Liberty states no voltage"},
        {"    nom_voltage : 1.8;\n", "corner.lib:1: the Liberty states no temperature"},
        {"    nom_voltage : 1.8;\n    nom_temperature : 100;\n" + slow_conditions,
         "corner.lib:6: operating_conditions 'slow' gives voltage 1.6, where nom_voltage (line 2) gives 1.8"},
        {"    nom_temperature : 25;\n" + slow_conditions,
         "corner.lib:6: operating_conditions 'slow' gives temperature 100, where nom_temperature (line 2) gives 25"},
        {"    nom_process : 1.1;\n" + slow_conditions,
         "corner.lib:4: operating_conditions 'slow' gives process 1, where nom_process (line 2) gives 1.1"},
        {"    nom_voltage : 1.8;\n    nom_temperature : 25;\n    default_operating_conditions : \"fast\";\n",
         "corner.lib:4: default_operating_conditions names 'fast', which no operating_conditions group defines"},
        {"    nom_voltage : 1.8x;\n", "corner.lib:2: nom_voltage '1.8x' is not a number"},
        {"    nom_voltage : 1.7;\n    nom_temperature : 25;\n", "corner.lib:2: the Liberty is at 1.7 V and 25 C, no corner of the project"},
        {"    nom_voltage : 1.8002;\n    nom_temperature : 25;\n", "the Liberty is at 1.8002 V and 25 C, no corner"},
        {"    nom_voltage : 1.8;\n    nom_temperature : 25.002;\n", "the Liberty is at 1.8 V and 25.002 C, no corner"},
    };
    for (const auto& [lines, expected] : cases) {
        std::string message = error_of([&] { library_corner(stating(lines)); });
        EXPECT_NE(message.find(expected), std::string::npos) << lines << "\n" << message;
    }
}

TEST(LibertyCorner, RequireNamesTheFileAndBothCornersInEitherOrder)
{
    auto tt = read_liberty(case_tt);
    auto ss = read_liberty(case_ss);
    EXPECT_EQ(error_of([&] { require_corner(tt, "tt_025C_1v80", "--lib-tt"); }), "");
    EXPECT_EQ(error_of([&] { require_corner(ss, "ss_100C_1v60", "--lib-ss"); }), "");
    EXPECT_EQ(error_of([&] { require_corner(tt, "ss_100C_1v60", "--lib-ss"); }),
              case_tt + ":11: the Liberty is at tt_025C_1v80 (1.8 V, 25 C), where --lib-ss needs ss_100C_1v60 (1.6 V, 100 C)");
    EXPECT_EQ(error_of([&] { require_corner(ss, "tt_025C_1v80", "--lib-tt"); }),
              case_ss + ":11: the Liberty is at ss_100C_1v60 (1.6 V, 100 C), where --lib-tt needs tt_025C_1v80 (1.8 V, 25 C)");
    EXPECT_NE(error_of([&] { require_corner(tt, "nokit_tt", "--lib"); }).find("unknown corner nokit_tt"), std::string::npos);
}

TEST(LibertyRead, UnitsAreConverted)
{
    const std::string text = R"(library (units) {
    time_unit : "1ps";
    capacitive_load_unit (1, "ff");
    leakage_power_unit : "1pW";
    lu_table_template (grid) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
    cell (c) {
        leakage_power () { value : 500; }
        pin (A) { direction : input; capacitance : 2.5; }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise (grid) {
                    index_1 ("10, 20");
                    index_2 ("50, 100, 200");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
)";
    auto library = parse_liberty(text, "units");
    const LibertyCell& cell = *library.cell("c");
    EXPECT_DOUBLE_EQ(cell.pin("A")->capacitance, 0.0025);
    EXPECT_DOUBLE_EQ(cell.leakage[0].value, 0.5);
    const LibertyTable& table = cell.pin("X")->timing[0].cell_rise;
    // the load-first table is stored slew by load
    ASSERT_EQ(table.slews.size(), 3u);
    EXPECT_DOUBLE_EQ(table.slews[1], 0.1);
    EXPECT_DOUBLE_EQ(table.loads[0], 0.01);
    EXPECT_DOUBLE_EQ(table.at(1, 0), 0.002);
    EXPECT_DOUBLE_EQ(table.at(2, 1), 0.006);
    EXPECT_DOUBLE_EQ(table.interpolate(0.075, 0.015), 0.003);
    EXPECT_THROW(table.interpolate(0.3, 0.015), std::runtime_error);
}

TEST(LibertyRead, GarbledOrTruncatedFails)
{
    const std::string text = read_input(case_tt);
    struct Case {
        std::string name;
        std::string text;
        std::string says;
    };
    std::vector<Case> cases = {
        {"truncated", text.substr(0, text.size() / 2), ""},
        {"last brace", text.substr(0, text.rfind('}')), "the file ends inside group library"},
        {"value", replaced(text, "0.20660", "0.20x60"), "is not a number"},
        {"row", replaced(text, "\"0.00400, 0.01600, 0.05000\");\n                    values(\"0.06770",
                         "\"0.00400, 0.01600, 0.05000\");\n                    values(\"0.06770, 0.1"), "a row of 4 values"},
        {"colon", replaced(text, "area : 12.7872;", "area 12.7872;"), "expected ':' or '('"},
        {"semicolon", replaced(text, "area : 12.7872;", "area : 12.7872 cell_footprint : \"xor2\";"), "is not a number"},
        {"string", replaced(text, "function : \"(A&!B) | (!A&B)\";", "function : \"(A&!B) | (!A&B);"), ""},
        {"comment", replaced(text, "    delay_model", "    /* open\n    delay_model"), "never closed"},
        {"template", replaced(text, "cell_rise (\"delay_3x3\")", "cell_rise (\"delay_4x4\")"), "is not defined"},
        {"unit", replaced(text, "time_unit : \"1ns\";", "time_unit : \"1parsec\";"), "unit that is not known"},
        {"empty", "", "exactly one library group"},
    };
    for (const auto& test : cases) {
        std::string error = error_of([&] { parse_liberty(test.text, "case.lib"); });
        EXPECT_FALSE(error.empty()) << test.name << " was read";
        EXPECT_NE(error.find("case.lib"), std::string::npos) << test.name << ": " << error;
        EXPECT_NE(error.find(test.says), std::string::npos) << test.name << ": " << error;
    }
    EXPECT_THROW(read_liberty(case_dir + "/garbled.lib"), std::runtime_error);
    EXPECT_THROW(read_liberty(case_dir + "/truncated.lib"), std::runtime_error);
    EXPECT_THROW(read_liberty(case_dir + "/absent.lib"), std::runtime_error);
}

TEST(Entry, NearestPointWithUnequalDistancesInBothOrders)
{
    // the nearer point above, then below
    EXPECT_EQ(nearest_index({0.03, 0.13, 0.4}, 0.1), 1u);
    EXPECT_EQ(nearest_index({0.03, 0.08, 0.4}, 0.1), 1u);
    EXPECT_EQ(nearest_index({0.05, 0.12}, 0.1), 1u);
    EXPECT_EQ(nearest_index({0.08, 0.15}, 0.1), 0u);
    // outside the axis, and a tie to the lower
    EXPECT_EQ(nearest_index({0.2, 0.4}, 0.1), 0u);
    EXPECT_EQ(nearest_index({0.01, 0.02}, 0.1), 1u);
    EXPECT_EQ(nearest_index({0.25, 0.75}, 0.5), 0u);
}

TEST(Entry, CaseLibraryEntry)
{
    auto library = read_liberty(case_tt);
    auto stick = whorl::stick::parse_file(xor2_stick);
    Entry entry = stated_entry(*library.cell("xor2_1"), stick);
    // slew: 0.13 is 0.03 above 0.1, 0.03 is 0.07 below; load: 16 fF is 2.4 below 18.4 fF, 50 fF is 31.6 above
    EXPECT_EQ(entry.load_pin, "A");
    EXPECT_DOUBLE_EQ(entry.target_load, 4 * 0.0046);
    EXPECT_EQ(entry.slew_index, 1u);
    EXPECT_EQ(entry.load_index, 1u);
    EXPECT_DOUBLE_EQ(entry.slew, 0.13);
    EXPECT_DOUBLE_EQ(entry.load, 0.016);
}

TEST(Entry, LargestInputCapacitanceInBothOrders)
{
    const std::string text = replaced(replaced(read_input(case_tt), "capacitance : 0.00460;", "capacitance : @A;"),
                                      "capacitance : 0.00430;", "capacitance : @B;");
    auto stick = whorl::stick::parse_file(xor2_stick);
    for (auto [a, b, pin] : {std::tuple{"0.00460", "0.00430", "A"}, std::tuple{"0.00430", "0.00460", "B"}}) {
        auto library = parse_liberty(replaced(replaced(text, "@A", a), "@B", b), "case.lib");
        Entry entry = stated_entry(*library.cell("xor2_1"), stick);
        EXPECT_EQ(entry.load_pin, pin);
        EXPECT_DOUBLE_EQ(entry.target_load, 4 * 0.0046);
    }
}

TEST(Entry, TablesOnTwoGridsFail)
{
    std::string text = replaced(read_input(case_tt), "index_2(\"0.00400, 0.01600, 0.05000\");\n                    values(\"0.06770",
                                "index_2(\"0.00400, 0.01700, 0.05000\");\n                    values(\"0.06770");
    auto library = parse_liberty(text, "case.lib");
    auto stick = whorl::stick::parse_file(xor2_stick);
    EXPECT_NE(error_of([&] { stated_entry(*library.cell("xor2_1"), stick); }).find("do not share one grid"), std::string::npos);
}

TEST(Function, LibertyPrecedenceIsKept)
{
    EXPECT_EQ(Function("A & B ^ C").verilog(), "A & (B ^ C)");
    EXPECT_EQ(Function("A B + C'").verilog(), "(A & B) | !C");
    EXPECT_EQ(Function("(!B)").verilog(), "!B");
    EXPECT_EQ(Function("A & !B | !(A ^ B) & GTI").verilog(), "(A & !B) | (!(A ^ B) & GTI)");
    EXPECT_TRUE(same_function(Function("(A&!B) | (!A&B)"), Function("A ^ B"), {"A", "B"}));
    EXPECT_FALSE(same_function(Function("!(A ^ B)"), Function("A ^ B"), {"A", "B"}));
    EXPECT_THROW(Function("A &"), std::runtime_error);
    EXPECT_THROW(Function("A & (B"), std::runtime_error);
    EXPECT_THROW(Function("A # B"), std::runtime_error);
}

TEST(Verilog, DelayEqualsTheStatedEntry)
{
    auto library = read_liberty(case_tt);
    const LibertyCell& cell = *library.cell("xor2_1");
    auto stick = whorl::stick::parse_file(xor2_stick);
    std::string text = write_verilog(cell, stick, library.path, "whorl verilog --case");
    EXPECT_EQ(text.substr(0, text.find('\n')), "// whorl verilog --case");
    EXPECT_NE(text.find("at input slew 0.13 ns (index_1 point 2 of 3) and load 0.016 pF (index_2 point 2 of 3)"),
              std::string::npos);

    Entry entry = stated_entry(cell, stick);
    const std::regex path(R"(if \((.*)\) \((\w+) ([+-]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);)");
    int paths = 0;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::smatch match;
        if (!std::regex_search(line, match, path)) continue;
        ++paths;
        const TimingGroup* group = nullptr;
        for (const auto& timing : cell.pin("X")->timing)
            if (timing.related_pin == match[2] && !timing.when.empty() && Function(timing.when).verilog() == match[1])
                group = &timing;
        ASSERT_NE(group, nullptr) << line;
        EXPECT_EQ(match[3], group->timing_sense == "positive_unate" ? "+" : "-");
        EXPECT_EQ(std::stod(match[5]), group->cell_rise.at(entry.slew_index, entry.load_index)) << line;
        EXPECT_EQ(std::stod(match[6]), group->cell_fall.at(entry.slew_index, entry.load_index)) << line;
    }
    EXPECT_EQ(paths, 4);
    EXPECT_NE(text.find("if (!B) (A +=> X) = (0.1499, 0.1157);"), std::string::npos);
}

TEST(Verilog, WrittenFileReadsBack)
{
    std::string out = scratch("xor2_1.v");
    ASSERT_EQ(verilog_main({"--lib", case_tt, "--stick", xor2_stick, "--out", out}), 0);
    std::string text = read_input(out);
    EXPECT_EQ(text.rfind("// whorl verilog --lib " + case_tt, 0), 0u);
    EXPECT_NE(text.find("assign X_logic = A ^ B;"), std::string::npos);
    EXPECT_NE(text.find("supply0 VGND;"), std::string::npos);
    EXPECT_NE(text.find("supply1 VPWR;"), std::string::npos);
}

TEST(Verilog, PlainGroupsWithoutWhen)
{
    auto stick = whorl::stick::parse_file(xor2_stick);
    for (auto [first, second] : {std::pair{0.2, 0.3}, std::pair{0.3, 0.2}}) {
        LibertyCell cell = two_state_cell(first, second, 0.01, 0.02);
        for (auto& timing : cell.pins[2].timing)
            if (timing.related_pin == "A") timing.when.clear();
        std::string text = write_verilog(cell, stick, "two.lib", "whorl verilog --case");
        // two plain groups of one pin become one path with the slower of each edge
        EXPECT_NE(text.find("        (A => X) = (0.3, 0.15);\n"), std::string::npos) << text;
        EXPECT_NE(text.find("        if (!A) (B +=> X) = (0.25, 0.125);\n"), std::string::npos) << text;
    }
    LibertyCell one = two_state_cell(0.2, 0.3, 0.01, 0.02);
    one.pins[2].timing.erase(one.pins[2].timing.begin() + 1);
    one.pins[2].timing[0].when.clear();
    EXPECT_NE(write_verilog(one, stick, "two.lib", "c").find("        (A +=> X) = (0.2, 0.1);\n"), std::string::npos);
    one.pins[2].timing[0].cell_fall = LibertyTable();
    EXPECT_NE(error_of([&] { write_verilog(one, stick, "two.lib", "c"); }).find("lacks cell_rise or cell_fall"), std::string::npos);
}

TEST(Verilog, FunctionOrPinsThatDisagreeFail)
{
    auto stick = whorl::stick::parse_file(xor2_stick);
    std::string text = read_input(case_tt);
    auto wrong = parse_liberty(replaced(text, "function : \"(A&!B) | (!A&B)\";", "function : \"!(A^B)\";"), "case.lib");
    EXPECT_NE(error_of([&] { write_verilog(*wrong.cell("xor2_1"), stick, "case.lib", "c"); }).find("is not the stick file's"),
              std::string::npos);
    auto renamed = parse_liberty(replaced(text, "pin (\"B\")", "pin (\"C\")"), "case.lib");
    EXPECT_NE(error_of([&] { write_verilog(*renamed.cell("xor2_1"), stick, "case.lib", "c"); }).find("has no pin B"),
              std::string::npos);
}

TEST(Verilog, MissingInputFails)
{
    std::string out = scratch("missing.v");
    std::ofstream(out) << "earlier\n";
    EXPECT_NE(error_of([&] { verilog_main({"--lib", case_dir + "/absent.lib", "--stick", xor2_stick, "--out", out}); })
                  .find("does not exist"),
              std::string::npos);
    EXPECT_EQ(read_input(out), "earlier\n");
    EXPECT_EQ(error_of([&] { verilog_main({"--lib", case_tt, "--out", out}); }), "missing option --stick");
    EXPECT_NE(error_of([&] { verilog_main({"--lib", case_dir + "/garbled.lib", "--stick", xor2_stick, "--out", out}); })
                  .find("garbled.lib:"),
              std::string::npos);
}

TEST(Verilog, LibertyAtSsFails)
{
    std::string out = scratch("ss.v");
    std::string message = error_of([&] { verilog_main({"--lib", case_ss, "--stick", xor2_stick, "--out", out}); });
    EXPECT_EQ(message,
              case_ss + ":11: the Liberty is at ss_100C_1v60 (1.6 V, 100 C), where --lib needs tt_025C_1v80 (1.8 V, 25 C)");
    EXPECT_FALSE(std::filesystem::exists(out));
}

TEST(Datasheet, LibrariesMustBeAtTheirCorners)
{
    const std::vector<std::tuple<std::string, std::string, std::string>> cases = {
        {case_ss, case_tt, "--lib-tt needs tt_025C_1v80"},
        {case_tt, case_tt, "--lib-ss needs ss_100C_1v60"},
        {case_ss, case_ss, "--lib-tt needs tt_025C_1v80"},
    };
    for (const auto& [tt, ss, expected] : cases) {
        std::string message = error_of([&] { read_library_sources(tt, ss, kit_lib(), kit_lef()); });
        EXPECT_NE(message.find(expected), std::string::npos) << message;
    }
    std::string message = error_of([&] { read_library_sources(case_tt, case_ss, case_ss, kit_lef()); });
    EXPECT_NE(message.find("--kit-lib needs tt_025C_1v80"), std::string::npos) << message;
}

TEST(Datasheet, SlowestStateAndLargestEnergyInBothOrders)
{
    for (auto [first, second, first_energy, second_energy] :
         {std::tuple{0.2, 0.3, 0.04, 0.02}, std::tuple{0.3, 0.2, 0.02, 0.04}}) {
        LibertyCell cell = two_state_cell(first, second, first_energy, second_energy);
        auto arcs = arc_figures(cell, "X", {"A"}, 0.1, 0.02);
        ASSERT_EQ(arcs.size(), 1u);
        EXPECT_DOUBLE_EQ(arcs[0].delay_rise, 0.3);
        EXPECT_DOUBLE_EQ(arcs[0].delay_fall, 0.15);
        EXPECT_DOUBLE_EQ(arcs[0].transition_rise, 0.1);
        EXPECT_DOUBLE_EQ(arcs[0].cycle_energy, 0.04 * 0.75);
    }
}

TEST(Datasheet, TransistorsAreCounted)
{
    auto counts = count_transistors(read_input(xor2_cdl), "xor2_1", "xor2_1.cdl");
    EXPECT_EQ(counts["nfet_01v8"], 5);
    EXPECT_EQ(counts["pfet_01v8"], 5);
    EXPECT_EQ(counts.size(), 2u);
    EXPECT_THROW(count_transistors(read_input(xor2_cdl), "xnor2_1", "xor2_1.cdl"), std::runtime_error);
    EXPECT_THROW(count_transistors(".SUBCKT c A X\nM1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "c", "c.cdl"),
                 std::runtime_error);
    EXPECT_THROW(count_transistors(".SUBCKT c A X\n.ENDS\n", "c", "c.cdl"), std::runtime_error);
}

TEST(Datasheet, HoldsTheWidthBesideTheKits)
{
    auto cell = read_cell_sources(xor2_stick, {xor2_cdl}, {xor2_lef});
    read_topology(cell, xor2_topology);
    read_comparisons(cell, {case_compare_tt}, {case_compare_ss});
    auto libraries = read_library_sources(case_tt, case_ss, kit_lib(), kit_lef());
    EXPECT_DOUBLE_EQ(read_lef_width(libraries.kit_lef_text, "sky130_fd_sc_hs__xor2_1", "kit"), 3.84);
    std::string page = write_datasheet(cell, libraries, "whorl datasheet --case");
    EXPECT_EQ(page.substr(0, page.find('\n')), ".. generated by whorl datasheet --case");
    EXPECT_NE(page.find("   * - xor2_1\n     - 3.84\n     - 8\n"), std::string::npos) << page;
    EXPECT_NE(page.find("   * - sky130_fd_sc_hs__xor2_1\n     - 3.84\n     - 8\n"), std::string::npos) << page;
    EXPECT_NE(page.find("as wide as the kit's nearest cell sky130_fd_sc_hs__xor2_1"), std::string::npos);
    EXPECT_NE(page.find("10 transistors (5 nfet_01v8 and 5 pfet_01v8)"), std::string::npos);
    EXPECT_NE(page.find("only at tt_025C_1v80 and tt_100C_1v80"), std::string::npos);
    EXPECT_NE(page.find("at tt a slew of 0.130 ns and a load of 16.00 fF"), std::string::npos);

    // the case's A-to-X rise at the entry, both simulated ones, the kit's Liberty at the same point and the ratio
    auto kit = read_liberty(kit_lib());
    double kit_rise = 0;
    for (const auto& timing : kit.cell("sky130_fd_sc_hs__xor2_1")->pin("X")->timing)
        if (timing.related_pin == "A") kit_rise = std::max(kit_rise, timing.cell_rise.interpolate(0.13, 0.016));
    auto slowest_rise = [](const whorl::charz::CellFigures& figures) {
        double slowest = 0;
        for (const auto& state : figures.states)
            if (state.input == "A") slowest = std::max(slowest, state.delay_rise);
        return slowest;
    };
    const double ours = slowest_rise(cell.tt_comparison.ours), theirs = slowest_rise(cell.tt_comparison.kit);
    char expected[200];
    std::snprintf(expected, sizeof expected,
                  "   * - A to X\n     - rise\n     - 173.1\n     - %.1f\n     - %.1f\n     - %.1f\n     - %.2f\n", ours * 1000,
                  theirs * 1000, kit_rise * 1000, ours / theirs);
    EXPECT_NE(page.find(expected), std::string::npos) << expected << page;
    EXPECT_NE(page.find("   * - tt simulation\n     - " + case_compare_tt + "\n     - ``whorl compare "), std::string::npos);
    EXPECT_NE(page.find("``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` (section tt at tt_025C_1v80 and ss at ss_100C_1v60)"),
              std::string::npos);

    // a wider abstract
    std::string wide = scratch("xor2_1_wide.lef");
    std::ofstream(wide) << "MACRO xor2_1\n  SIZE 4.320000 BY 3.330000 ;\nEND xor2_1\n";
    auto wider = read_cell_sources(xor2_stick, {xor2_cdl}, {wide});
    read_topology(wider, xor2_topology);
    read_comparisons(wider, {case_compare_tt}, {case_compare_ss});
    EXPECT_NE(write_datasheet(wider, libraries, "c").find("9 sites wide (4.32 um), 1 site wider than"), std::string::npos);
    std::ofstream(wide) << "MACRO xor2_1\n  SIZE 4.000000 BY 3.330000 ;\nEND xor2_1\n";
    auto broken = read_cell_sources(xor2_stick, {xor2_cdl}, {wide});
    read_topology(broken, xor2_topology);
    read_comparisons(broken, {case_compare_tt}, {case_compare_ss});
    EXPECT_NE(error_of([&] { write_datasheet(broken, libraries, "c"); }).find("not a whole number"), std::string::npos);
}

TEST(Datasheet, MissingInputFails)
{
    std::string out = scratch("missing.rst");
    std::vector<std::string> args = {"--stick", xor2_stick, "--cdl", xor2_cdl, "--lef", xor2_lef, "--topology", xor2_topology, "--lib-tt", case_tt,
                                     "--lib-ss", case_ss, "--compare-tt", case_compare_tt, "--compare-ss", case_compare_ss,
                                     "--kit-lib", kit_lib(), "--kit-lef", kit_lef(), "--out", out};
    ASSERT_EQ(datasheet_main(args), 0);
    const std::string written = read_input(out);

    auto without = [&](const std::string& key, const std::string& value) {
        auto changed = args;
        for (size_t k = 0; k + 1 < changed.size(); k += 2)
            if (changed[k] == key) changed[k + 1] = value;
        return changed;
    };
    for (const char* key : {"--stick", "--cdl", "--lef", "--topology", "--lib-tt", "--lib-ss", "--kit-lib", "--kit-lef", "--compare-tt",
                            "--compare-ss"}) {
        std::string error = error_of([&] { datasheet_main(without(key, case_dir + "/absent")); });
        EXPECT_NE(error.find("does not exist"), std::string::npos) << key << ": " << error;
        EXPECT_EQ(read_input(out), written) << key;
    }
    std::vector<std::string> short_args(args.begin(), args.end() - 4);
    short_args.insert(short_args.end(), {"--out", out});
    EXPECT_EQ(error_of([&] { datasheet_main(short_args); }), "missing option --kit-lef");
    EXPECT_EQ(read_input(out), written);

    // a Liberty without the cell
    std::string other = scratch("other.lib");
    std::ofstream(other) << replaced(read_input(case_ss), "cell (\"xor2_1\")", "cell (\"xor2_9\")");
    EXPECT_NE(error_of([&] { datasheet_main(without("--lib-ss", other)); }).find("has no cell xor2_1"), std::string::npos);
}

TEST(Datasheet, TopologyAfterTheFirstParagraph)
{
    std::string fragment = scratch("fragment.rst");
    std::ofstream(fragment) << ".. the first line stays\n\nTwo columns of *A*.\n\n- no layout drawn";
    auto cell = read_cell_sources(xor2_stick, {xor2_cdl}, {xor2_lef});
    read_topology(cell, fragment);
    read_comparisons(cell, {case_compare_tt}, {case_compare_ss});
    auto libraries = read_library_sources(case_tt, case_ss, kit_lib(), kit_lef());
    std::string page = write_datasheet(cell, libraries, "whorl datasheet --case");
    const std::string first = "sky130_fd_sc_hs__xor2_1.\n\n";
    const std::string topology =
        "Topology\n--------\n\n.. the first line stays\n\nTwo columns of *A*.\n\n- no layout drawn\n\nPorts\n-----\n";
    size_t paragraph = page.find(first);
    ASSERT_NE(paragraph, std::string::npos) << page;
    EXPECT_EQ(page.find(topology), paragraph + first.size()) << page;
    EXPECT_NE(page.find("   * - topology\n     - " + xor2_stick + ", " + fragment + "\n     - source\n"), std::string::npos) << page;

    // a fragment of blanks alone, and none at all
    std::ofstream(fragment) << " \n\n";
    EXPECT_NE(error_of([&] { read_topology(cell, fragment); }).find("holds no text"), std::string::npos);
    auto bare = read_cell_sources(xor2_stick, {xor2_cdl}, {xor2_lef});
    EXPECT_NE(error_of([&] { write_datasheet(bare, libraries, "c"); }).find("has no topology fragment"), std::string::npos);
}

namespace {

const std::string wide_tt = case_dir + "/whorlgen_wide__tt_025C_1v80.lib";
const std::string wide_ss = case_dir + "/whorlgen_wide__ss_100C_1v60.lib";

CellSources wide_cell(const std::string& name)
{
    const std::string charz = source_dir + "/tests/cases/charz/";
    auto cell = read_cell_sources(charz + name + ".stick", {source_dir + "/cells/" + name + "/" + name + ".cdl"},
                                  {charz + name + ".lef"});
    read_topology(cell, case_dir + "/placeholder.topology.rst");
    read_comparisons(cell, {case_dir + "/" + name + "_wide__tt_025C_1v80.cmp"}, {case_dir + "/" + name + "_wide__ss_100C_1v60.cmp"});
    return cell;
}

// the slowest value of a table over the timing groups of one input, or of all
// inputs where none is named, read apart from the datasheet's own code
double slowest_of(const LibertyPin& output, const std::string& input, LibertyTable TimingGroup::*table, double slew, double load)
{
    double slowest = 0;
    for (const auto& timing : output.timing)
        if (input.empty() || timing.related_pin == input) slowest = std::max(slowest, (timing.*table).interpolate(slew, load));
    return slowest;
}

double slowest_delay(const LibertyPin& output, const std::string& input, bool rise, double slew, double load)
{
    return slowest_of(output, input, rise ? &TimingGroup::cell_rise : &TimingGroup::cell_fall, slew, load);
}

std::string tenth(double ns)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f", ns * 1000);
    return text;
}

std::string hundredth(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

// the slowest simulated delay of one input, or of every input where none is named
double simulated_delay(const whorl::charz::CellFigures& figures, const std::string& input, bool rise, bool fall)
{
    double slowest = 0;
    for (const auto& state : figures.states)
        if (input.empty() || state.input == input)
            slowest = std::max({slowest, rise ? state.delay_rise : 0.0, fall ? state.delay_fall : 0.0});
    return slowest;
}

double simulated_energy(const whorl::charz::CellFigures& figures)
{
    double largest = 0;
    for (const auto& state : figures.states) largest = std::max(largest, state.energy_rise + state.energy_fall);
    return largest;
}

}  // namespace

TEST(Datasheet, ThreeInputCellBesideTheKitsArcByArc)
{
    auto cell = wide_cell("xor3_1");
    auto libraries = read_library_sources(wide_tt, wide_ss, kit_lib(), kit_lef());
    std::string page = write_datasheet(cell, libraries, "whorl datasheet --case");
    EXPECT_NE(page.find("It is a static cell of 20 transistors (10 nfet_01v8 and 10 pfet_01v8), 19 sites wide (9.12 um), "
                        "as wide as the kit's nearest cell sky130_fd_sc_hs__xor3_1."),
              std::string::npos)
        << page;
    EXPECT_EQ(page.find("other pins or another function"), std::string::npos);

    // every arc and edge beside the kit's, at the stated entry of the tt case library
    const Entry entry = stated_entry(*libraries.tt.cell("xor3_1"), cell.stick);
    const LibertyPin& ours = *libraries.tt.cell("xor3_1")->pin("X");
    const LibertyPin& kit = *libraries.kit.cell("sky130_fd_sc_hs__xor3_1")->pin("X");
    for (const char* input : {"A", "B", "C"})
        for (bool rise : {true, false}) {
            const double simulated = simulated_delay(cell.tt_comparison.ours, input, rise, !rise);
            const double kit_simulated = simulated_delay(cell.tt_comparison.kit, input, rise, !rise);
            std::string row = std::string("   * - ") + input + " to X\n     - " + (rise ? "rise" : "fall") + "\n     - " +
                              tenth(slowest_delay(ours, input, rise, entry.slew, entry.load)) + "\n     - " + tenth(simulated) +
                              "\n     - " + tenth(kit_simulated) + "\n     - " +
                              tenth(slowest_delay(kit, input, rise, entry.slew, entry.load)) + "\n     - " +
                              hundredth(simulated / kit_simulated) + "\n";
            EXPECT_NE(page.find(row), std::string::npos) << row << page;
        }

    // each input's capacitance beside the kit's pin of the same name
    char capacitance[128];
    std::snprintf(capacitance, sizeof capacitance, "   * - C\n     - input\n     - %.2f\n     - %.2f\n     - %.2f\n",
                  libraries.tt.cell("xor3_1")->pin("C")->capacitance * 1000, libraries.ss.cell("xor3_1")->pin("C")->capacitance * 1000,
                  libraries.kit.cell("sky130_fd_sc_hs__xor3_1")->pin("C")->capacitance * 1000);
    EXPECT_NE(page.find(capacitance), std::string::npos) << capacitance << page;
}

TEST(Datasheet, FourInputCellBesideAKitCellOfOtherPins)
{
    auto cell = wide_cell("eq2_1");
    auto libraries = read_library_sources(wide_tt, wide_ss, kit_lib(), kit_lef());
    std::string page = write_datasheet(cell, libraries, "whorl datasheet --case");
    EXPECT_NE(page.find("It is a static cell of 20 transistors (10 nfet_01v8 and 10 pfet_01v8), 17 sites wide (8.16 um), "
                        "as wide as the kit's nearest cell sky130_fd_sc_hs__xnor3_1."),
              std::string::npos)
        << page;
    EXPECT_NE(page.find("The kit's cell has other pins or another function"), std::string::npos);
    EXPECT_NE(page.find("   * - smallest kit netlist\n     - 9.12\n     - 19\n"), std::string::npos) << page;
    EXPECT_EQ(page.find("kit delay, ps"), std::string::npos);

    // the slowest delay and the largest energy over every arc of each cell
    const Entry entry = stated_entry(*libraries.tt.cell("eq2_1"), cell.stick);
    const LibertyPin& ours = *libraries.tt.cell("eq2_1")->pin("EQ");
    const LibertyPin& kit = *libraries.kit.cell("sky130_fd_sc_hs__xnor3_1")->pin("X");
    double our_delay = std::max(slowest_delay(ours, "", true, entry.slew, entry.load), slowest_delay(ours, "", false, entry.slew, entry.load));
    double kit_delay = std::max(slowest_delay(kit, "", true, entry.slew, entry.load), slowest_delay(kit, "", false, entry.slew, entry.load));
    auto largest_energy = [&](const LibertyPin& pin) {
        double largest = -1;
        for (const auto& power : pin.power)
            largest = std::max(largest, power.rise_power.interpolate(entry.slew, entry.load) + power.fall_power.interpolate(entry.slew, entry.load));
        return largest;
    };
    auto slowest_transition = [&](const LibertyPin& pin) {
        return std::max(slowest_of(pin, "", &TimingGroup::rise_transition, entry.slew, entry.load),
                        slowest_of(pin, "", &TimingGroup::fall_transition, entry.slew, entry.load));
    };
    // beside the slowest delay and the largest energy of each cell by simulation, and their ratios
    const double simulated = simulated_delay(cell.tt_comparison.ours, "", true, true);
    const double kit_simulated = simulated_delay(cell.tt_comparison.kit, "", true, true);
    const std::string delay_row = "   * - slowest delay, ps\n     - " + tenth(our_delay) + "\n     - " + tenth(simulated) + "\n     - " +
                                  tenth(kit_simulated) + "\n     - " + tenth(kit_delay) + "\n     - " +
                                  hundredth(simulated / kit_simulated) + "\n";
    EXPECT_NE(page.find(delay_row), std::string::npos) << delay_row << page;
    const double energy = simulated_energy(cell.tt_comparison.ours), kit_energy = simulated_energy(cell.tt_comparison.kit);
    const std::string energy_row = "   * - largest energy, fJ\n     - " + hundredth(largest_energy(ours) * 1000) + "\n     - " +
                                   hundredth(energy * 1000) + "\n     - " + hundredth(kit_energy * 1000) + "\n     - " +
                                   hundredth(largest_energy(kit) * 1000) + "\n     - " + hundredth(energy / kit_energy) + "\n";
    EXPECT_NE(page.find(energy_row), std::string::npos) << energy_row << page;
    EXPECT_NE(page.find("   * - slowest transition, ps\n     - " + tenth(slowest_transition(ours)) + "\n"), std::string::npos);

    // no kit capacitance beside pins that the kit's cell does not have
    char row[200];
    std::snprintf(row, sizeof row, "   * - A0\n     - input\n     - %.2f\n     - %.2f\n     -\n",
                  libraries.tt.cell("eq2_1")->pin("A0")->capacitance * 1000, libraries.ss.cell("eq2_1")->pin("A0")->capacitance * 1000);
    EXPECT_NE(page.find(row), std::string::npos) << row << page;
}

TEST(Datasheet, LibraryPageHoldsEveryCell)
{
    auto cell = read_cell_sources(xor2_stick, {xor2_cdl, source_dir + "/cells/xnor2_1/xnor2_1.cdl"},
                                  {source_dir + "/cells/xnor2_1/xnor2_1.lef", xor2_lef});
    EXPECT_EQ(cell.lef_path, xor2_lef);
    read_comparisons(cell, {case_compare_tt}, {case_compare_ss});
    auto libraries = read_library_sources(case_tt, case_ss, kit_lib(), kit_lef());
    std::string page = write_library_page({cell}, libraries, "whorl library --case");
    EXPECT_EQ(page.substr(0, page.find('\n')), ".. generated by whorl library --case");
    EXPECT_NE(page.find("   * - xor2_1\n     - ``X = A ^ B``\n     - static\n     - 10\n     - 8\n"
                        "     - sky130_fd_sc_hs__xor2_1\n     - 8\n     - 173.1\n"),
              std::string::npos)
        << page;
    EXPECT_NE(page.find("   * - xor2_1 tt simulation\n     - " + case_compare_tt + "\n     - ``whorl compare "), std::string::npos);

    // the largest ratio over arcs and edges, with the larger on either input
    for (auto [first, second] : {std::pair{1.3, 1.2}, std::pair{1.2, 1.3}}) {
        auto scaled = cell;
        for (auto* comparison : {&scaled.tt_comparison, &scaled.ss_comparison}) {
            comparison->kit.states = comparison->ours.states;
            comparison->kit.leakage = comparison->ours.leakage;
            for (auto& state : comparison->ours.states) {
                const double factor = state.input == "A" ? first : second;
                state.delay_rise *= factor;
                state.delay_fall *= factor;
                state.energy_rise *= factor + 0.5;
                state.energy_fall *= factor + 0.5;
            }
            for (auto& state : comparison->ours.leakage) state.power *= 2;
        }
        const std::string written = write_library_page({scaled}, libraries, "whorl library --case");
        EXPECT_NE(written.find("   * - xor2_1\n     - 8\n     - sky130_fd_sc_hs__xor2_1\n     - 8\n     - 1.30\n     - 1.30\n"
                               "     - 1.80\n     - 1.80\n     - 2.00\n     - 2.00\n"),
                  std::string::npos)
            << written;
    }
}

TEST(Datasheet, LibraryComparisonsMatchTheirCells)
{
    const std::string out = scratch("library.rst");
    std::vector<std::string> args = {"--lib-tt", case_tt, "--lib-ss", case_ss, "--kit-lib", kit_lib(), "--kit-lef", kit_lef(),
                                     "--stick", xor2_stick, "--cdl", xor2_cdl, "--lef", xor2_lef, "--compare-tt", case_compare_tt,
                                     "--compare-ss", case_compare_ss, "--out", out};
    ASSERT_EQ(library_main(args), 0);

    auto more = args;
    more.insert(more.end() - 2, {"--compare-tt", case_dir + "/xor3_1_wide__tt_025C_1v80.cmp"});
    EXPECT_EQ(error_of([&] { library_main(more); }), case_dir + "/xor3_1_wide__tt_025C_1v80.cmp: the comparison is of none of the cells given");
    auto fewer = args;
    fewer[15] = case_dir + "/xor3_1_wide__tt_025C_1v80.cmp";
    EXPECT_EQ(error_of([&] { library_main(fewer); }), "no --compare-tt file compares xor2_1");
}

TEST(Datasheet, ComparisonOfTheEntryCornerAndKitCell)
{
    auto libraries = read_library_sources(case_tt, case_ss, kit_lib(), kit_lef());
    auto cell = read_cell_sources(xor2_stick, {xor2_cdl}, {xor2_lef});
    read_topology(cell, xor2_topology);
    auto written = [&](const std::string& tt_text) {
        std::string path = scratch("altered.cmp");
        std::ofstream(path) << tt_text;
        auto altered = cell;
        read_comparisons(altered, {path}, {case_compare_ss});
        return error_of([&] { write_datasheet(altered, libraries, "c"); });
    };
    const std::string text = read_input(case_compare_tt);
    EXPECT_EQ(written(text), "");
    EXPECT_NE(written(replaced(text, "\nload 0.016\n", "\nload 0.008\n"))
                  .find("altered.cmp: the cells were simulated at 0.1300 ns and 8.00 fF, where the datasheet's entry at "
                        "tt_025C_1v80 is 0.1300 ns and 16.00 fF"),
              std::string::npos);
    EXPECT_NE(written(replaced(text, "\ncell kit sky130_fd_sc_hs__xor2_1\n", "\ncell kit sky130_fd_sc_hs__xor2_2\n"))
                  .find("the kit's cell is sky130_fd_sc_hs__xor2_2, where the nearest kit cell of xor2_1 is sky130_fd_sc_hs__xor2_1"),
              std::string::npos);

    // files of the other corner, of another cell, and two of one cell
    EXPECT_NE(error_of([&] { read_comparisons(cell, {case_compare_ss}, {case_compare_tt}); })
                  .find("xor2_1_case__ss_100C_1v60.cmp: the comparison is at ss_100C_1v60, where --compare-tt needs tt_025C_1v80"),
              std::string::npos);
    EXPECT_EQ(error_of([&] { read_comparisons(cell, {case_dir + "/xor3_1_wide__tt_025C_1v80.cmp"}, {case_compare_ss}); }),
              "no --compare-tt file compares xor2_1");
    EXPECT_NE(error_of([&] { read_comparisons(cell, {case_compare_tt, case_compare_tt}, {case_compare_ss}); }).find("both "),
              std::string::npos);
    EXPECT_NE(error_of([&] { read_comparisons(cell, {case_dir + "/absent.cmp"}, {case_compare_ss}); })
                  .find("the comparison " + case_dir + "/absent.cmp does not exist"),
              std::string::npos);
}

TEST(Datasheet, KitFunctionMustBeTheKitLibertys)
{
    auto libraries = read_library_sources(wide_tt, wide_ss, kit_lib(), kit_lef());
    auto cell = wide_cell("eq2_1");
    EXPECT_EQ(error_of([&] { write_datasheet(cell, libraries, "c"); }), "");

    // xor3 in place of xnor3, with every sense of the kit's side states turned, reads as a whole
    std::istringstream lines(read_input(case_dir + "/eq2_1_wide__tt_025C_1v80.cmp"));
    std::string line, text;
    while (std::getline(lines, line)) {
        if (line == "function kit X = !(A ^ B ^ C)") line = "function kit X = A ^ B ^ C";
        if (line.rfind("state kit ", 0) == 0) {
            auto at = line.find(" positive ");
            if (at != std::string::npos) line.replace(at, 10, " negative ");
            else line = replaced(line, " negative ", " positive ");
        }
        text += line + "\n";
    }
    std::string path = scratch("eq2_1_xor3.cmp");
    std::ofstream(path) << text;
    read_comparisons(cell, {path}, {case_dir + "/eq2_1_wide__ss_100C_1v60.cmp"});
    EXPECT_NE(error_of([&] { write_datasheet(cell, libraries, "c"); })
                  .find("the function X = A ^ B ^ C of sky130_fd_sc_hs__xnor3_1 is not the kit's Liberty's"),
              std::string::npos);
}
