#include <gtest/gtest.h>

#include <algorithm>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/charz.h"
#include "charz/deck.h"
#include "charz/liberty.h"
#include "charz/logic.h"
#include "charz/result.h"

namespace {

using namespace whorl::charz;
using DeckSetup = whorl::charz::Setup;

DeckSetup xor_setup()
{
    DeckSetup setup;
    setup.cell = "xor2_1";
    setup.corner = find_corner("tt_025C_1v80");
    setup.function = "X = A ^ B";
    setup.output = "X";
    setup.inputs = {"A", "B"};
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
    setup.states = side_states(Function::parse(setup.function), setup.inputs);
    setup.grid.slews = {0.05};
    setup.grid.loads = {0.004, 0.016};
    setup.netlist = "../../../extracted/xor2_1.spice";
    setup.command = "whorl char --cell xor2_1";
    return setup;
}

// one line per point as the deck prints it, with the output on its rails
std::string point_line(const SideState& state, int slew, int load, double level_first, double level_second)
{
    std::ostringstream line;
    line << "point " << state.input << " " << state.bits() << " " << slew << " " << load
         << " 1E-10 1.2E-09 2.3E-09"
         << " 1.1E-10 8E-11 -6E-15 -7.2E-15 " << level_first
         << " 1.2E-10 3E-11 -1E-14 7.3E-15 " << level_second << "\n";
    return line.str();
}

std::string good_log(const DeckSetup& setup, double off_rail = 0)
{
    const Function function = Function::parse(setup.function);
    std::string text = "Circuit: xor2_1\n";
    for (const SideState* state : setup.sensitising()) {
        std::map<std::string, bool> levels;
        for (size_t i = 0; i < state->held.size(); ++i) levels[state->held[i]] = state->levels[i];
        levels[state->input] = true;
        double first = function.evaluate(levels) ? 1.8 - off_rail : off_rail;
        levels[state->input] = false;
        double second = function.evaluate(levels) ? 1.8 - off_rail : off_rail;
        for (size_t slew = 0; slew < setup.grid.slews.size(); ++slew)
            for (size_t load = 0; load < setup.grid.loads.size(); ++load)
                text += point_line(*state, static_cast<int>(slew), static_cast<int>(load), first, second);
    }
    for (const auto& state : input_states(setup.inputs))
        text += "leakage " + state_bits(state, setup.inputs) + " -2E-10 " +
                (function.evaluate(state) ? "1.8" : "3E-07") + "\n";
    text += "charz done\n";
    return text;
}

std::string replace_once(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// functions

TEST(CharzFunction, ParsesEvaluatesAndWritesLiberty)
{
    const Function xor2 = Function::parse("X = A ^ B");
    EXPECT_EQ(xor2.output(), "X");
    EXPECT_EQ(xor2.liberty(), "A^B");
    EXPECT_FALSE(xor2.evaluate({{"A", true}, {"B", true}}));
    EXPECT_TRUE(xor2.evaluate({{"A", true}, {"B", false}}));

    const Function xnor2 = Function::parse("Y = !(A ^ B)");
    EXPECT_EQ(xnor2.liberty(), "!(A^B)");
    EXPECT_TRUE(xnor2.evaluate({{"A", false}, {"B", false}}));
}

TEST(CharzFunction, BindsAsCAndParenthesisesForLiberty)
{
    // & before ^ before |, where Liberty binds ^ before &
    const Function compare = Function::parse("GTO = A & !B | !(A ^ B) & GTI");
    EXPECT_EQ(compare.liberty(), "(A&!B)|(!(A^B)&GTI)");
    const Function mixed = Function::parse("X = A ^ B & C");
    EXPECT_EQ(mixed.liberty(), "A^(B&C)");
    EXPECT_TRUE(mixed.evaluate({{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_FALSE(mixed.evaluate({{"A", true}, {"B", true}, {"C", true}}));
    std::vector<std::string> expected = {"A", "B", "GTI"};
    EXPECT_EQ(compare.names(), expected);
}

TEST(CharzFunction, GarbledFunctionsFail)
{
    EXPECT_THROW(Function::parse("X = (A ^ B"), std::runtime_error);
    EXPECT_THROW(Function::parse("X = A ^"), std::runtime_error);
    EXPECT_THROW(Function::parse("X = A + B"), std::runtime_error);
    EXPECT_THROW(Function::parse("X = A B"), std::runtime_error);
    EXPECT_THROW(Function::parse(" = A"), std::runtime_error);
    EXPECT_THROW(Function::parse("X = A ^ B").evaluate({{"A", true}}), std::runtime_error);
}

// side states

TEST(CharzSideStates, XorSensitisesEveryStateWithBothSenses)
{
    const auto states = side_states(Function::parse("X = A ^ B"), {"A", "B"});
    ASSERT_EQ(states.size(), 4u);
    for (const auto& state : states) EXPECT_TRUE(state.sensitising);
    EXPECT_EQ(states[0].input, "A");
    EXPECT_EQ(states[0].when(), "!B");
    EXPECT_TRUE(states[0].positive);
    EXPECT_EQ(states[1].when(), "B");
    EXPECT_FALSE(states[1].positive);
    EXPECT_EQ(states[2].when(), "!A");
    EXPECT_EQ(states[3].bits(), "1");
}

TEST(CharzSideStates, NandHoldsItsOutputWithTheOtherInputLow)
{
    const auto states = side_states(Function::parse("Y = !(A & B)"), {"A", "B"});
    ASSERT_EQ(states.size(), 4u);
    EXPECT_FALSE(states[0].sensitising);
    EXPECT_EQ(states[0].when(), "!B");
    EXPECT_TRUE(states[1].sensitising);
    EXPECT_FALSE(states[1].positive);
}

TEST(CharzSideStates, FunctionOfAnUnknownInputFails)
{
    EXPECT_THROW(side_states(Function::parse("X = A ^ C"), {"A", "B"}), std::runtime_error);
}

TEST(CharzSideStates, LeakageConditionsCoverEveryInputState)
{
    for (const std::vector<std::string>& inputs :
         {std::vector<std::string>{"A", "B"}, std::vector<std::string>{"A", "B", "C"},
          std::vector<std::string>{"A0", "A1", "B0", "B1"}}) {
        const auto states = input_states(inputs);
        ASSERT_EQ(states.size(), 1u << inputs.size());
        std::set<std::string> conditions;
        for (const auto& state : states) conditions.insert(state_when(state, inputs));
        EXPECT_EQ(conditions.size(), states.size());
        // each condition holds in exactly one state, its own
        for (const auto& condition : conditions) {
            const Function when = Function::parse(condition);
            int holds = 0;
            for (const auto& state : states) holds += when.evaluate(state) ? 1 : 0;
            EXPECT_EQ(holds, 1) << condition;
        }
    }
}

// deck

TEST(CharzDeck, LoadsTheKitOnceAtTheCornersProcess)
{
    DeckSetup setup = xor_setup();
    setup.corner = find_corner("ss_100C_1v60");
    const std::string deck = deck_text(setup);
    EXPECT_EQ(deck.find("xor2_1 at ss_100C_1v60, written by whorl char"), 0u);
    const std::string models = ".lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" ss\n";
    ASSERT_NE(deck.find(models), std::string::npos);
    EXPECT_EQ(deck.find("\n.lib ", deck.find(models) + 1), std::string::npos);
    EXPECT_NE(deck.find(".temp 100\n"), std::string::npos);
    EXPECT_NE(deck.find("vsupply vpwr 0 1.6\n"), std::string::npos);
    EXPECT_NE(deck.find("set num_threads=1\n"), std::string::npos);
    EXPECT_NE(deck.find("xdut pin_a pin_b vgnd vgnd vpwr vpwr pin_x xor2_1\n"), std::string::npos);
    EXPECT_EQ(deck.find("/opt"), std::string::npos);
    EXPECT_EQ(deck.find("/work"), std::string::npos);
}

TEST(CharzDeck, OneTransientLoopForEachSensitisingStateAndHeldEdges)
{
    DeckSetup setup = xor_setup();
    std::string deck = deck_text(setup);
    size_t points = 0, held = 0;
    for (size_t at = 0; (at = deck.find("echo point ", at)) != std::string::npos; ++at) ++points;
    for (size_t at = 0; (at = deck.find("echo held ", at)) != std::string::npos; ++at) ++held;
    EXPECT_EQ(points, 4u);
    EXPECT_EQ(held, 0u);
    EXPECT_NE(deck.find("unlet delay1 slew1"), std::string::npos);

    setup.function = "X = !(A & B)";
    setup.states = side_states(Function::parse(setup.function), setup.inputs);
    deck = deck_text(setup);
    points = held = 0;
    for (size_t at = 0; (at = deck.find("echo point ", at)) != std::string::npos; ++at) ++points;
    for (size_t at = 0; (at = deck.find("echo held ", at)) != std::string::npos; ++at) ++held;
    EXPECT_EQ(points, 2u);
    EXPECT_EQ(held, 2u);
}

// ngspice's control language reads eq, ne, gt, lt, ge, le, and, or and not as
// operators, so "let level = v(eq)" fails; no vector may be named by a pin alone
TEST(CharzDeck, PinsNamedAsOperatorsReachNoExpression)
{
    DeckSetup setup = xor_setup();
    setup.cell = "eq2_1";
    setup.function = "EQ = !(A0 ^ B0) & !(A1 ^ B1)";
    setup.output = "EQ";
    setup.inputs = {"A0", "A1", "B0", "B1"};
    setup.ports = {"A0", "A1", "B0", "B1", "VGND", "VNB", "VPB", "VPWR", "EQ"};
    setup.states = side_states(Function::parse(setup.function), setup.inputs);
    std::string deck = deck_text(setup);
    EXPECT_NE(deck.find("let level = v("), std::string::npos);
    for (const char* word : {"eq", "ne", "gt", "lt", "ge", "le", "and", "or", "not"}) {
        EXPECT_EQ(deck.find("v(" + std::string(word) + ")"), std::string::npos) << word;
        EXPECT_EQ(deck.find(" " + std::string(word) + " "), std::string::npos) << word;
    }

    setup.function = "GT = A & !B";
    setup.output = "GT";
    setup.inputs = {"A", "B"};
    setup.ports = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "GT"};
    setup.states = side_states(Function::parse(setup.function), setup.inputs);
    deck = deck_text(setup);
    EXPECT_EQ(deck.find("v(gt)"), std::string::npos);
}

TEST(CharzDeck, PortsOfTheSubcircuit)
{
    const std::string netlist = "* x\n.SUBCKT xor2_1 A B VGND\n+ VNB VPB VPWR X\nX0 a b c d m w=1\n.ends\n";
    std::vector<std::string> expected = {"A", "B", "VGND", "VNB", "VPB", "VPWR", "X"};
    EXPECT_EQ(subckt_ports(netlist, "xor2_1", "netlist"), expected);
    EXPECT_THROW(subckt_ports(netlist, "xnor2_1", "netlist"), std::runtime_error);
    EXPECT_THROW(subckt_ports(netlist + netlist, "xor2_1", "netlist"), std::runtime_error);
}

TEST(CharzDeck, DriveScalesTheLoads)
{
    const Corner& tt = find_corner("tt_025C_1v80");
    EXPECT_EQ(drive_of("xor2_1"), 1);
    EXPECT_EQ(drive_of("xnor2_2"), 2);
    EXPECT_THROW(drive_of("xor2"), std::runtime_error);
    EXPECT_DOUBLE_EQ(default_grid(tt, 2).loads.back(), 2 * default_grid(tt, 1).loads.back());
    EXPECT_EQ(default_grid(tt, 1).slews.size(), 7u);
    EXPECT_EQ(default_grid(tt, 1).loads.size(), 7u);
    EXPECT_THROW(find_corner("nokit_tt"), std::runtime_error);
}

// reader

TEST(CharzReader, ReadsACompleteRun)
{
    const DeckSetup setup = xor_setup();
    const RunLog log = read_log(good_log(setup), setup);
    EXPECT_EQ(log.points.size(), 8u);
    EXPECT_EQ(log.leakage.size(), 4u);
    const Point& point = log.points.at({"A", "0", 0, 1});
    EXPECT_DOUBLE_EQ(point.delay[0], 1.1e-10);
    EXPECT_DOUBLE_EQ(point.level[1], 0);
}

TEST(CharzReader, GarbledValueFails)
{
    const DeckSetup setup = xor_setup();
    const std::string text = replace_once(good_log(setup), "1.1E-10 8E-11", "1.1E-1O 8E-11");
    EXPECT_THROW(read_log(text, setup), std::runtime_error);
    const std::string cut = replace_once(good_log(setup), " 8E-11 -6E-15", " -6E-15");
    EXPECT_THROW(read_log(cut, setup), std::runtime_error);
    const std::string nan = replace_once(good_log(setup), "1.1E-10 8E-11", "nan 8E-11");
    EXPECT_THROW(read_log(nan, setup), std::runtime_error);
}

TEST(CharzReader, MissingPointFails)
{
    const DeckSetup setup = xor_setup();
    std::string text = good_log(setup);
    const std::string line = point_line(*setup.sensitising()[2], 0, 1, 1.8, 0);
    text = replace_once(text, line, "");
    try {
        read_log(text, setup);
        FAIL() << "a missing point was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("missing point B 0 slew 0 load 1"), std::string::npos) << error.what();
    }
}

TEST(CharzReader, FailedMeasureFails)
{
    const DeckSetup setup = xor_setup();
    const std::string text = replace_once(good_log(setup), "charz done",
                                          " meas tran slew2 trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1 failed!\n"
                                          "charz done");
    EXPECT_THROW(read_log(text, setup), std::runtime_error);
}

TEST(CharzReader, ErrorLineRepeatAndEarlyEndFail)
{
    const DeckSetup setup = xor_setup();
    EXPECT_THROW(read_log(replace_once(good_log(setup), "Circuit", "Error: &level2: no such variable.\nCircuit"), setup),
                 std::runtime_error);
    const std::string line = point_line(*setup.sensitising()[0], 0, 0, 1.8, 0);
    EXPECT_THROW(read_log(replace_once(good_log(setup), line, line + line), setup), std::runtime_error);
    EXPECT_THROW(read_log(replace_once(good_log(setup), "charz done\n", ""), setup), std::runtime_error);
    EXPECT_THROW(read_log(replace_once(good_log(setup), "leakage 11 ", "leakage 12 "), setup), std::runtime_error);
}

TEST(CharzReader, OutputJustOffItsRailFails)
{
    const DeckSetup setup = xor_setup();
    EXPECT_NO_THROW(read_log(good_log(setup, 0.019 * 1.8), setup));
    EXPECT_THROW(read_log(good_log(setup, 0.021 * 1.8), setup), std::runtime_error);
}

// the xor setup's window ends at 2.32 ns; the input's 50 % point is 1/12 ns after each edge's start
TEST(CharzReader, CrossingAtTheStopTimePassesAndJustPastFails)
{
    const DeckSetup setup = xor_setup();
    const double half_ramp = 0.05e-9 / 0.6 / 2;
    const std::string usual = "1.2E-10 3E-11 -1E-14";
    auto with_second_delay = [&](double delay) {
        std::ostringstream replaced;
        replaced << std::setprecision(9) << delay << " 3E-11 -1E-14";
        return replace_once(good_log(setup), usual, replaced.str());
    };
    EXPECT_NO_THROW(read_log(with_second_delay(2.32e-9 - 1.2e-9 - half_ramp), setup));
    try {
        read_log(with_second_delay(2.321e-9 - 1.2e-9 - half_ramp), setup);
        FAIL() << "a crossing past the stop time was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("line 2: the delay of edge 2 ends at 2.321e-09 s, past the run's stop time of 2.32e-09 s"),
                  std::string::npos)
            << error.what();
    }
    const std::string first = replace_once(good_log(setup), "1.1E-10 8E-11", "1 8E-11");
    EXPECT_THROW(read_log(first, setup), std::runtime_error);
}

TEST(CharzReader, SlewLongerThanItsWindowFails)
{
    const DeckSetup setup = xor_setup();
    // the second edge's window runs from 1.2 ns to the stop at 2.32 ns
    EXPECT_NO_THROW(read_log(replace_once(good_log(setup), "1.2E-10 3E-11 -1E-14", "1.2E-10 1.12E-09 -1E-14"), setup));
    try {
        read_log(replace_once(good_log(setup), "1.2E-10 3E-11 -1E-14", "1.2E-10 1.121E-09 -1E-14"), setup);
        FAIL() << "a slew longer than its window was accepted";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("the slew of edge 2 (1.121e-09 s) is longer than its window"), std::string::npos)
            << error.what();
    }
}

TEST(CharzReader, NegativeTimesFail)
{
    const DeckSetup setup = xor_setup();
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {" 1E-10 1.2E-09 2.3E-09", " -1E-10 1.2E-09 2.3E-09"},
             {"1.1E-10 8E-11", "-1.1E-10 8E-11"},
             {"1.2E-10 3E-11", "1.2E-10 -3E-11"}})
        EXPECT_THROW(read_log(replace_once(good_log(setup), from, to), setup), std::runtime_error) << to;
}

// tables

TEST(CharzTables, EnergyLessLeakageAndTheLoadsCV2WhereTheOutputRises)
{
    const DeckSetup setup = xor_setup();
    const Result result = tabulate(read_log(good_log(setup), setup), setup);
    ASSERT_EQ(result.arcs.size(), 4u);
    const Arc& rising_first = result.arcs[0];   // A with !B: X follows A
    ASSERT_TRUE(rising_first.positive);
    const double vdd = 1.8;
    const double leak = -2e-10;
    const double load = 0.016e-12;
    const double rise = (-vdd * (-6e-15 - leak * 1.1e-9) - load * vdd * vdd) * 1e12;
    const double fall = -vdd * (-1e-14 - leak * 1.1e-9) * 1e12;
    EXPECT_NEAR(rising_first.rise_power[0][1], rise, 1e-12);
    EXPECT_NEAR(rising_first.fall_power[0][1], fall, 1e-12);
    EXPECT_NEAR(rising_first.cell_rise[0][1], 0.11, 1e-12);
    EXPECT_NEAR(rising_first.fall_transition[0][1], 0.03, 1e-12);
    const Arc& falling_first = result.arcs[1];  // A with B: X inverts A
    EXPECT_NEAR(falling_first.cell_fall[0][1], 0.11, 1e-12);
    EXPECT_NEAR(falling_first.fall_power[0][1], -vdd * (-6e-15 - leak * 1.1e-9) * 1e12, 1e-12);
    ASSERT_EQ(result.capacitance.size(), 2u);
    EXPECT_NEAR(result.capacitance[0].rise, 7.2e-15 / vdd * 1e12, 1e-12);
    EXPECT_NEAR(result.leakage[0].power, 0.36, 1e-9);
    EXPECT_EQ(result.leakage[3].when, "A&B");
}

TEST(CharzTables, ResultsReadBack)
{
    const DeckSetup setup = xor_setup();
    const Result result = tabulate(read_log(good_log(setup), setup), setup);
    const std::string text = result_text(result);
    const Result again = parse_result(text, "xor2_1.char");
    EXPECT_EQ(result_text(again), text);
    EXPECT_EQ(again.arcs[1].when, "B");
    EXPECT_THROW(parse_result(replace_once(text, "cell_rise 0.11", "cell_rise 0.1x"), "garbled"), std::runtime_error);
    EXPECT_THROW(parse_result(replace_once(text, "leakage 11 ", "leakage 10 "), "twice"), std::runtime_error);
    EXPECT_THROW(parse_result(text.substr(text.find('\n') + 1), "headless"), std::runtime_error);
}

TEST(CharzTables, ValuesAtOrBelowZeroFailWithTheirLine)
{
    const DeckSetup setup = xor_setup();
    const std::string text = result_text(tabulate(read_log(good_log(setup), setup), setup));
    auto message_of = [&](const std::string& from, const std::string& to) {
        try {
            parse_result(replace_once(text, from, to), "xor2_1.char");
        } catch (const std::runtime_error& error) {
            return std::string(error.what());
        }
        return std::string();
    };
    auto line_of = [&](const std::string& start) {
        return std::to_string(std::count(text.begin(), text.begin() + text.find(start), '\n') + 1);
    };
    EXPECT_EQ(message_of("arc A 0 positive cell_rise 0.11 ", "arc A 0 positive cell_rise -0.11 "),
              "xor2_1.char:" + line_of("arc A 0 positive cell_rise") + ": arc A 0 cell_rise holds -0.11 ns at slew 0 load 0, not above zero");
    EXPECT_EQ(message_of("arc A 0 positive cell_rise 0.11 ", "arc A 0 positive cell_rise 0 "),
              "xor2_1.char:" + line_of("arc A 0 positive cell_rise") + ": arc A 0 cell_rise holds 0 ns at slew 0 load 0, not above zero");
    EXPECT_NE(message_of("arc B 1 negative fall_transition 0.08 0.08", "arc B 1 negative fall_transition 0.08 -0.08")
                  .find("arc B 1 fall_transition holds -0.08 ns at slew 0 load 1, not above zero"),
              std::string::npos);
    EXPECT_NE(message_of("capacitance B ", "capacitance B -").find(": the capacitance of B is -"), std::string::npos);
    EXPECT_NE(message_of("cell_fall 0.11 ", "cell_fall inf ").find("cannot read 'inf'"), std::string::npos);
    EXPECT_NE(message_of("cell_fall 0.11 ", "cell_fall nan ").find("cannot read 'nan'"), std::string::npos);
    // energies may be below zero
    EXPECT_EQ(message_of("fall_power ", "fall_power -"), "");
}

TEST(CharzTables, GridAndCornerOfAResultAreChecked)
{
    const DeckSetup setup = xor_setup();
    const std::string text = result_text(tabulate(read_log(good_log(setup), setup), setup));
    EXPECT_THROW(parse_result(replace_once(text, "loads 0.004 0.016", "loads -0.004 0.016"), "below"), std::runtime_error);
    EXPECT_THROW(parse_result(replace_once(text, "loads 0.004 0.016", "loads 0.016 0.004"), "falling"), std::runtime_error);
    EXPECT_THROW(parse_result(replace_once(text, "corner tt_025C_1v80 1.8 25", "corner tt_025C_1v80 1.6 25"), "voltage"),
                 std::runtime_error);
    EXPECT_THROW(parse_result(replace_once(text, "corner tt_025C_1v80 1.8 25", "corner nokit_tt 1.8 25"), "unknown"),
                 std::runtime_error);
}

// Liberty

TEST(CharzLiberty, SlowestPicksTheLargerValueInEitherOrder)
{
    const Table first = {{0.1, 0.5}, {0.3, 0.2}};
    const Table second = {{0.2, 0.4}, {0.3, 0.6}};
    const Table expected = {{0.2, 0.5}, {0.3, 0.6}};
    EXPECT_EQ(slowest({&first, &second}), expected);
    EXPECT_EQ(slowest({&second, &first}), expected);
    const Table narrow = {{0.1}, {0.2}};
    EXPECT_THROW(slowest({&first, &narrow}), std::runtime_error);
}

Result three_input_result()
{
    // A with (B, C) at 01, 10 and 11 raises X each time: three side states of one sense
    Result result;
    result.command = "whorl char --cell and3_1";
    result.cell = "and3_1";
    result.corner = "tt_025C_1v80";
    result.vdd = 1.8;
    result.temp = 25;
    result.function = "X = A & (B | C)";
    result.output = "X";
    result.inputs = {"A", "B", "C"};
    result.grid.slews = {0.05, 0.2};
    result.grid.loads = {0.004};
    const std::vector<std::pair<std::string, Table>> delays = {
        {"01", {{0.30}, {0.10}}}, {"10", {{0.20}, {0.40}}}, {"11", {{0.10}, {0.20}}}};
    for (const auto& [state, delay] : delays) {
        Arc arc;
        arc.input = "A";
        arc.state = state;
        arc.positive = true;
        arc.cell_rise = delay;
        arc.cell_fall = delay;
        arc.rise_transition = arc.fall_transition = arc.rise_power = arc.fall_power = {{0.01}, {0.01}};
        result.arcs.push_back(arc);
    }
    for (const auto& input : result.inputs) result.capacitance.push_back({input, 0.002, 0.002});
    for (const auto& state : input_states(result.inputs))
        result.leakage.push_back({state_bits(state, result.inputs), "", 0.1});
    return parse_result(result_text(result), "and3_1.char");
}

std::vector<std::string> timing_groups(const std::string& lib)
{
    std::vector<std::string> found;
    for (size_t at = 0; (at = lib.find("timing ()", at)) != std::string::npos; ++at) {
        size_t depth = 0, end = lib.find('{', at);
        for (; end < lib.size(); ++end) {
            if (lib[end] == '{') ++depth;
            if (lib[end] == '}' && --depth == 0) break;
        }
        found.push_back(lib.substr(at, end - at));
    }
    return found;
}

TEST(CharzLiberty, DefaultGroupHoldsTheSlowestSideStateAtEveryPoint)
{
    LibraryCell cell{three_input_result(), 5.0};
    const std::string lib = liberty_text({cell}, find_corner("tt_025C_1v80"), "whorl liberty");
    const auto groups = timing_groups(lib);
    ASSERT_EQ(groups.size(), 4u);
    int defaults = 0;
    for (const auto& group : groups) {
        if (group.find("when :") != std::string::npos) continue;
        ++defaults;
        EXPECT_NE(group.find("positive_unate"), std::string::npos);
        EXPECT_NE(group.find("values (\"0.3000000\", \\\n"), std::string::npos) << group;
        EXPECT_NE(group.find("\"0.4000000\");"), std::string::npos) << group;
    }
    EXPECT_EQ(defaults, 1);
    EXPECT_NE(lib.find("when : \"B&!C\""), std::string::npos);
    EXPECT_NE(lib.find("function : \"A&(B|C)\""), std::string::npos);

    // the same tables given in the other order
    LibraryCell reversed = cell;
    std::swap(reversed.result.arcs.front(), reversed.result.arcs.back());
    const auto again = timing_groups(liberty_text({reversed}, find_corner("tt_025C_1v80"), "whorl liberty"));
    for (const auto& group : again)
        if (group.find("when :") == std::string::npos) {
            EXPECT_NE(group.find("values (\"0.3000000\", \\\n"), std::string::npos);
            EXPECT_NE(group.find("\"0.4000000\");"), std::string::npos);
        }
}

TEST(CharzLiberty, LeakageInEveryInputStateAndTheHeader)
{
    LibraryCell cell{three_input_result(), 5.0};
    const std::string lib = liberty_text({cell}, find_corner("tt_025C_1v80"), "whorl liberty");
    EXPECT_EQ(lib.find("/* whorl liberty */\nlibrary (\"whorlgen__tt_025C_1v80\") {"), 0u);
    for (const auto& state : input_states(cell.result.inputs))
        EXPECT_NE(lib.find("when : \"" + state_when(state, cell.result.inputs) + "\";"), std::string::npos);
    for (const char* line : {"time_unit : \"1ns\";", "voltage_unit : \"1V\";", "current_unit : \"1mA\";",
                             "leakage_power_unit : \"1nW\";", "capacitive_load_unit (1, \"pf\");",
                             "nom_voltage : 1.8000000;", "nom_temperature : 25.0000000;", "nom_process : 1;",
                             "slew_lower_threshold_pct_rise : 20;", "slew_upper_threshold_pct_fall : 80;",
                             "input_threshold_pct_rise : 50;", "slew_derate_from_library : 1;",
                             "pg_pin (\"VNB\")", "pg_type : \"primary_ground\";", "area : 5.0000000;",
                             "cell_footprint : \"whorlgen_and3\";"})
        EXPECT_NE(lib.find(line), std::string::npos) << line;
    EXPECT_THROW(liberty_text({cell}, find_corner("ss_100C_1v60"), "whorl liberty"), std::runtime_error);
    EXPECT_THROW(liberty_text({cell, cell}, find_corner("tt_025C_1v80"), "whorl liberty"), std::runtime_error);
}

TEST(CharzLiberty, AreaFromTheLefSize)
{
    const std::string lef = "MACRO other\n  SIZE 1 BY 1 ;\nEND other\nMACRO xor2_1\n  SIZE 3.840000 BY 3.330000 ;\nEND xor2_1\n";
    EXPECT_NEAR(lef_area(lef, "xor2_1", "lef"), 12.7872, 1e-9);
    EXPECT_THROW(lef_area(lef, "xnor2_1", "lef"), std::runtime_error);
    EXPECT_THROW(lef_area("MACRO xor2_1\n  SIZE 3.84 BY ;\n", "xor2_1", "lef"), std::runtime_error);
}

}  // namespace
