#include <gtest/gtest.h>

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/compare.h"
#include "charz/deck.h"
#include "charz/logic.h"
#include "charz/result.h"

namespace {

using namespace whorl::charz;
using DeckSetup = whorl::charz::Setup;

DeckSetup cell_setup(const std::string& cell, const std::string& function, const std::vector<std::string>& inputs,
                 const std::string& netlist)
{
    DeckSetup setup;
    setup.cell = cell;
    setup.corner = find_corner("tt_025C_1v80");
    setup.function = function;
    setup.output = Function::parse(function).output();
    setup.inputs = inputs;
    setup.ports = inputs;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"}) setup.ports.push_back(supply);
    setup.ports.push_back(setup.output);
    for (const auto& state : side_states(Function::parse(function), inputs))
        if (state.sensitising) setup.states.push_back(state);
    setup.grid.slews = {0.1317};
    setup.grid.loads = {0.016};
    setup.netlist = netlist;
    return setup;
}

DeckSetup ours_xor() { return cell_setup("xor2_1", "X = A ^ B", {"A", "B"}, "../../kit/xor2_1/xor2_1.spice"); }
DeckSetup kit_xor()
{
    return cell_setup("sky130_fd_sc_hs__xor2_1", "X = A ^ B", {"A", "B"}, "../../kit/xor2_1/sky130_fd_sc_hs__xor2_1.spice");
}

size_t count(const std::string& text, const std::string& what)
{
    size_t found = 0;
    for (size_t at = 0; (at = text.find(what, at)) != std::string::npos; at += what.size()) ++found;
    return found;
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

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    auto at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the text");
    return text.replace(at, from.size(), to);
}

// deck

TEST(CompareDeck, BothCellsShareEachTransientWhereTheyCompareArcByArc)
{
    const std::string deck = compare_deck_text(ours_xor(), kit_xor(), true, "whorl compare --cell xor2_1");
    EXPECT_EQ(deck.find("xor2_1 beside sky130_fd_sc_hs__xor2_1 at tt_025C_1v80, written by whorl compare"), 0u);
    EXPECT_EQ(count(deck, "\n.lib \"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\" tt\n"), 1u);
    EXPECT_EQ(count(deck, ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"), 1u);
    EXPECT_NE(deck.find("set num_threads=1\n"), std::string::npos);
    EXPECT_NE(deck.find("\nxours pin_a pin_b vgnd vgnd vpwr_ours vpwr_ours ours_x xor2_1\n"), std::string::npos) << deck;
    EXPECT_NE(deck.find("\nxkit pin_a pin_b vgnd vgnd vpwr_kit vpwr_kit kit_x sky130_fd_sc_hs__xor2_1\n"), std::string::npos);
    EXPECT_NE(deck.find("\ncload_ours ours_x 0 1.6e-14\n"), std::string::npos);
    EXPECT_NE(deck.find("\ncload_kit kit_x 0 1.6e-14\n"), std::string::npos);
    EXPECT_EQ(count(deck, "\nvin_a pin_a 0 "), 1u);
    EXPECT_NE(deck.find("set slew = 1.317e-10\n"), std::string::npos);

    // one transient for each sensitising side state, measured on both cells with their own supplies
    EXPECT_EQ(count(deck, "    tran "), 4u);
    EXPECT_EQ(count(deck, "echo ours point "), 4u);
    EXPECT_EQ(count(deck, "echo kit point "), 4u);
    EXPECT_EQ(count(deck, "integ i(vsupply_ours)"), 8u);
    EXPECT_EQ(count(deck, "integ i(vsupply_kit)"), 8u);
    EXPECT_NE(deck.find("meas tran delay1_kit trig v(pin_a) val=0.9 rise=1 targ v(kit_x) val=0.9 rise=1\n"), std::string::npos);
    EXPECT_EQ(count(deck, "\nop\n"), 4u);
    EXPECT_EQ(count(deck, "echo ours leakage "), 4u);
    EXPECT_EQ(count(deck, "echo kit leakage "), 4u);
    EXPECT_NE(deck.find("\necho charz done\n"), std::string::npos);
    EXPECT_EQ(deck.find("/work"), std::string::npos);
}

TEST(CompareDeck, EachCellThroughItsOwnSideStatesWhereThePinsDiffer)
{
    const DeckSetup ours = cell_setup("eq2_1", "EQ = !(A0 ^ B0) & !(A1 ^ B1)", {"A0", "A1", "B0", "B1"}, "eq2_1.spice");
    const DeckSetup kit = cell_setup("sky130_fd_sc_hs__xnor3_1", "X = !(A ^ B ^ C)", {"A", "B", "C"}, "xnor3_1.spice");
    const std::string deck = compare_deck_text(ours, kit, false, "whorl compare --cell eq2_1");
    EXPECT_NE(deck.find("\nxours ours_a0 ours_a1 ours_b0 ours_b1 vgnd vgnd vpwr_ours vpwr_ours ours_eq eq2_1\n"), std::string::npos)
        << deck;
    EXPECT_NE(deck.find("\nxkit kit_a kit_b kit_c vgnd vgnd vpwr_kit vpwr_kit kit_x sky130_fd_sc_hs__xnor3_1\n"), std::string::npos);
    EXPECT_EQ(count(deck, "    tran "), 28u);
    EXPECT_EQ(count(deck, "echo ours point "), 16u);
    EXPECT_EQ(count(deck, "echo kit point "), 12u);
    EXPECT_EQ(count(deck, "echo ours leakage "), 16u);
    EXPECT_EQ(count(deck, "echo kit leakage "), 8u);
    EXPECT_EQ(deck.find("pin_"), std::string::npos);
    // no vector is named after a control-language operator
    EXPECT_EQ(deck.find("v(eq)"), std::string::npos);
    // our inputs go low before the kit's cell runs
    const size_t kit_first = deck.find("* kit: ");
    ASSERT_NE(kit_first, std::string::npos);
    EXPECT_LT(deck.find("alter @vin_ours_b1[pwl] = [ 0 0 1 0 ]", deck.find("our cell's inputs low")), kit_first);
}

TEST(CompareDeck, OnePointOnly)
{
    DeckSetup kit = kit_xor();
    kit.grid.loads = {0.008};
    EXPECT_THROW(compare_deck_text(ours_xor(), kit, true, "c"), std::logic_error);
}

// log

TEST(CompareLog, EachCellReadsItsOwnLinesWithTheirNumbers)
{
    const std::string text = "Circuit: x\nours point A 0 1\nkit point A 0 2\nError: no such vector\ncharz done\n";
    EXPECT_EQ(log_of(text, "ours"), "Circuit: x\npoint A 0 1\n\nError: no such vector\ncharz done\n");
    EXPECT_EQ(log_of(text, "kit"), "Circuit: x\n\npoint A 0 2\nError: no such vector\ncharz done\n");
}

// energy and leakage, as the command writes them

// a run of xor2_1 whose side state A with B low takes energy from the supply over
// its cycle, less the load's C V2 on the rise; every other state takes 10 fJ a cycle
RunLog run_with(double cycle_energy, double leakage_current)
{
    const DeckSetup setup = ours_xor();
    const double vdd = 1.8, load = 0.016e-12;
    RunLog log;
    for (const auto& bits : {"00", "01", "10", "11"}) log.leakage[bits] = {leakage_current, std::string(bits) == "01" ||
                                                                                               std::string(bits) == "10" ? vdd : 0};
    for (const SideState* state : setup.sensitising()) {
        Point point;
        point.start = 1e-10;
        point.middle = 2.5e-9;
        point.end = 4.9e-9;
        point.delay = {3e-10, 2e-10};
        point.slew = {3.5e-10, 1.4e-10};
        const double energy = state->input == "A" && state->bits() == "0" ? cycle_energy : 1e-14;
        // the first edge carries the load's C V2, where the output rises
        const double first = state->positive ? energy / 2 + load * vdd * vdd : energy / 2;
        const double second = state->positive ? energy / 2 : energy / 2 + load * vdd * vdd;
        point.charge = {-first / vdd + leakage_current * (point.middle - point.start),
                        -second / vdd + leakage_current * (point.end - point.middle)};
        point.input = {-1e-14, 1e-14};
        log.points[{state->input, state->bits(), 0, 0}] = point;
    }
    return log;
}

TEST(CompareFigures, EnergyJustAboveZeroPassesAndAtOrBelowFails)
{
    const DeckSetup setup = ours_xor();
    const CellFigures figures = cell_figures(run_with(1e-18, -2e-10), setup);
    ASSERT_EQ(figures.states.size(), 4u);
    // pJ
    EXPECT_NEAR(figures.states[0].energy(), 1e-6, 1e-10);
    EXPECT_NEAR(figures.states[1].energy(), 1e-2, 1e-8);
    for (double energy : {0.0, -1e-18}) {
        std::string message = error_of([&] { cell_figures(run_with(energy, -2e-10), setup); });
        EXPECT_NE(message.find("xor2_1: the energy of a rise and a fall of X with A and !B is "), std::string::npos) << message;
        EXPECT_NE(message.find("not above zero"), std::string::npos) << message;
    }
}

TEST(CompareFigures, LeakageJustAboveZeroPassesAndAtOrBelowFails)
{
    const DeckSetup setup = ours_xor();
    const CellFigures figures = cell_figures(run_with(1e-14, -1e-15), setup);
    EXPECT_NEAR(figures.leakage[0].power, 1.8e-6, 1e-12);
    for (double current : {0.0, 1e-15}) {
        std::string message = error_of([&] { cell_figures(run_with(1e-14, current), setup); });
        EXPECT_NE(message.find("xor2_1: the leakage in input state 00 is "), std::string::npos) << message;
    }
}

// the worst of each figure

CellFigures two_states(double first_delay, double second_delay, double first_energy, double second_energy)
{
    CellFigures cell;
    cell.cell = "xor2_1";
    cell.function = "X = A ^ B";
    cell.output = "X";
    cell.inputs = {"A", "B"};
    cell.states = {
        {"A", "0", true, first_delay, second_delay, first_delay / 2, second_delay / 2, first_energy / 2, first_energy / 2},
        {"A", "1", false, second_delay, first_delay, second_delay / 2, first_delay / 2, second_energy, 0},
        {"B", "0", true, 0.1, 0.1, 0.1, 0.1, 0.001, 0.001},
        {"B", "1", false, 0.1, 0.1, 0.1, 0.1, 0.001, 0.001},
    };
    cell.leakage = {{"00", 1}, {"01", 2}, {"10", 3}, {"11", 6}};
    return cell;
}

TEST(CompareFigures, SlowestStateAndLargestEnergyInBothOrders)
{
    for (auto [first, second, first_energy, second_energy] :
         {std::tuple{0.2, 0.3, 0.04, 0.02}, std::tuple{0.3, 0.2, 0.02, 0.04}}) {
        const CellFigures cell = two_states(first, second, first_energy, second_energy);
        const auto arcs = cell.arcs();
        ASSERT_EQ(arcs.size(), 2u);
        EXPECT_EQ(arcs[0].input, "A");
        EXPECT_DOUBLE_EQ(arcs[0].delay_rise, 0.3);
        EXPECT_DOUBLE_EQ(arcs[0].delay_fall, 0.3);
        EXPECT_DOUBLE_EQ(arcs[0].transition_rise, 0.15);
        EXPECT_DOUBLE_EQ(arcs[0].transition_fall, 0.15);
        EXPECT_DOUBLE_EQ(arcs[0].energy, 0.04);
        EXPECT_DOUBLE_EQ(arcs[1].energy, 0.002);
        EXPECT_DOUBLE_EQ(cell.worst_delay(), 0.3);
        EXPECT_DOUBLE_EQ(cell.worst_transition(), 0.15);
        EXPECT_DOUBLE_EQ(cell.largest_energy(), 0.04);
        EXPECT_DOUBLE_EQ(cell.mean_leakage(), 3);
    }
    // the largest energy over the arcs, with A's below B's
    CellFigures cell = two_states(0.2, 0.3, 0.001, 0.0015);
    EXPECT_DOUBLE_EQ(cell.largest_energy(), 0.002);
}

// the result file

Comparison xor_comparison()
{
    Comparison comparison;
    comparison.command = "whorl compare --cell xor2_1 --corner tt_025C_1v80";
    comparison.corner = "tt_025C_1v80";
    comparison.vdd = 1.8;
    comparison.temp = 25;
    comparison.models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt";
    comparison.deck = "build/compare/tt_025C_1v80/xor2_1/deck.sp";
    comparison.slew = 0.1317;
    comparison.load = 0.016;
    comparison.arc_by_arc = true;
    comparison.ours = two_states(0.33, 0.21, 0.025, 0.02);
    comparison.kit = two_states(0.3, 0.2, 0.03, 0.02);
    comparison.kit.cell = "sky130_fd_sc_hs__xor2_1";
    return comparison;
}

TEST(CompareResult, ReadsBackWhatItWrites)
{
    const std::string text = comparison_text(xor_comparison());
    EXPECT_EQ(text.substr(0, text.find('\n')), "# whorl compare --cell xor2_1 --corner tt_025C_1v80");
    EXPECT_NE(text.find("\nstate kit A 0 positive 0.3 0.2 0.15 0.1 0.015 0.015\n"), std::string::npos) << text;
    const Comparison read = parse_comparison(text, "xor2_1.cmp");
    EXPECT_EQ(comparison_text(read), text);
    EXPECT_TRUE(read.arc_by_arc);
    EXPECT_EQ(read.kit.cell, "sky130_fd_sc_hs__xor2_1");
    EXPECT_EQ(read.ours.output, "X");
    EXPECT_DOUBLE_EQ(read.kit.states[1].energy(), 0.02);
}

TEST(CompareResult, ValuesAtTheirLimits)
{
    const std::string text = comparison_text(xor_comparison());
    const std::string line = "state kit A 0 positive 0.3 0.2 0.15 0.1 0.015 0.015";
    // a delay or transition just above zero, and at zero
    EXPECT_NO_THROW(parse_comparison(replaced(text, line, "state kit A 0 positive 1e-12 0.2 0.15 0.1 0.015 0.015"), "c"));
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, line, "state kit A 0 positive 0 0.2 0.15 0.1 0.015 0.015"), "c"); }),
              "c:22: the rise delay of kit A 0 is 0 ns, not above zero");
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, line, "state kit A 0 positive 0.3 0.2 0.15 -0.1 0.015 0.015"), "c"); }),
              "c:22: the fall transition of kit A 0 is -0.1 ns, not above zero");
    // an energy of a cycle just above zero, at zero and below
    EXPECT_NO_THROW(parse_comparison(replaced(text, line, "state kit A 0 positive 0.3 0.2 0.15 0.1 -0.015 0.0150001"), "c"));
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, line, "state kit A 0 positive 0.3 0.2 0.15 0.1 -0.015 0.015"), "c"); }),
              "c:22: the energy of a rise and a fall of kit A 0 is 0 pJ, not above zero");
    EXPECT_NE(error_of([&] { parse_comparison(replaced(text, line, "state kit A 0 positive 0.3 0.2 0.15 0.1 -0.015 0.01"), "c"); })
                  .find("not above zero"),
              std::string::npos);
    // leakage, slew and load
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, "leakage kit 11 6", "leakage kit 11 0"), "c"); }),
              "c:29: the leakage of kit in 11 is 0 nW, not above zero");
    EXPECT_NO_THROW(parse_comparison(replaced(text, "leakage kit 11 6", "leakage kit 11 1e-9"), "c"));
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, "slew 0.1317", "slew 0"), "c"); }),
              "c:5: the slew is 0 ns, not above zero");
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, "load 0.016", "load -0.016"), "c"); }),
              "c:6: the load is -0.016 pF, not above zero");
}

TEST(CompareResult, GarbledMissingOrRepeatedItemsFail)
{
    const std::string text = comparison_text(xor_comparison());
    const std::vector<std::pair<std::string, std::string>> cases = {
        {replaced(text, "0.3 0.2 0.15", "0.3 0.2O 0.15"), "c:22: cannot read '0.2O'"},
        {replaced(text, "# whorl compare", "# whorl char"), "c:1: the first line must name the whorl compare command"},
        {replaced(text, "state kit B 1 negative 0.1 0.1 0.1 0.1 0.001 0.001\n", ""), "c: no state kit B 1"},
        {replaced(text, "state kit B 0", "state kit B 1"), "c:25: 'state kit B 1' is given twice (first on line 24)"},
        {replaced(text, "state kit B 0 positive", "state kit B 0 negative"), "c:24: state kit B 0 is positive in the function"},
        {replaced(text, "state kit B 0", "state kit B 00"), "c: no state kit B 0"},
        {replaced(text, "leakage ours 10 3\n", ""), "c: no leakage ours 10"},
        {replaced(text, "leakage ours 10 3\n", "leakage ours 10 3\nleakage ours 12 3\n"), "c:18: leakage ours 12 is no input state"},
        {replaced(text, "cell kit", "cell theirs"), "c:19: the role is ours or kit, not theirs"},
        {replaced(text, "corner tt_025C_1v80 1.8 25", "corner tt_025C_1v80 1.6 25"), "c:2: corner tt_025C_1v80 is at 1.8 V and 25 C"},
        {replaced(text, "\ncorner tt_025C_1v80", "\ncorner nokit_tt"), "c:2: unknown corner nokit_tt"},
        {replaced(text, "sky130.lib.spice tt", "sky130.lib.spice ss"), "c:3: the models' section is ss, where tt_025C_1v80 needs tt"},
        {replaced(text, "compared arcs", "compared worst"), "c:7: cells of the same pins and function are compared arc by arc"},
        {replaced(text, "function kit X = A ^ B", "function kit X = !(A ^ B)"), "c:22: state kit A 0 is negative in the function"},
        {replaced(text, "deck build", "deck build/a build"), "c:4: cannot read 'deck build/a build"},
        {"", "c: the file is empty"},
        {replaced(text, "slew 0.1317\n", ""), "c: no 'slew' line"},
    };
    for (const auto& [garbled, expected] : cases) {
        std::string message = error_of([&] { parse_comparison(garbled, "c"); });
        EXPECT_EQ(message.substr(0, expected.size()), expected) << message;
    }
}

TEST(CompareResult, CellsOfOtherPinsCompareTheirWorst)
{
    Comparison comparison = xor_comparison();
    comparison.arc_by_arc = false;
    comparison.kit.cell = "sky130_fd_sc_hs__xnor3_1";
    comparison.kit.function = "X = !(A ^ B ^ C)";
    comparison.kit.inputs = {"A", "B", "C"};
    comparison.kit.states.clear();
    comparison.kit.leakage.clear();
    for (const auto& state : side_states(Function::parse(comparison.kit.function), comparison.kit.inputs))
        comparison.kit.states.push_back({state.input, state.bits(), state.positive, 0.3, 0.3, 0.1, 0.1, 0.02, 0.01});
    for (const auto& state : input_states(comparison.kit.inputs))
        comparison.kit.leakage.push_back({state_bits(state, comparison.kit.inputs), 0.5});
    const std::string text = comparison_text(comparison);
    EXPECT_NE(text.find("\ncompared worst\n"), std::string::npos);
    const Comparison read = parse_comparison(text, "c");
    EXPECT_FALSE(read.arc_by_arc);
    EXPECT_EQ(read.kit.states.size(), 12u);
    EXPECT_DOUBLE_EQ(read.kit.largest_energy(), 0.03);
    EXPECT_EQ(error_of([&] { parse_comparison(replaced(text, "compared worst", "compared arcs"), "c"); }),
              "c:7: the cells compared arc by arc differ in pins or function");
}

}  // namespace
