#include <gtest/gtest.h>

#include <filesystem>
#include <functional>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>

#include "views/liberty_read.h"
#include "views/output.h"
#include "views/stagebound.h"

using namespace whorl::views;

namespace {

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no '" + from + "' in the test text");
    return text.replace(at, from.size(), to);
}

std::string constant_table(const char* kind, const char* value)
{
    std::string row = std::string(value) + ", " + value;
    return std::string("                ") + kind + " (\"t2\") {\n                    values (\"" + row + "\", \"" + row +
           "\");\n                }\n";
}

std::string timing(const char* related, const char* when, const char* sense, const std::string& tables)
{
    return std::string("            timing () {\n                related_pin : \"") + related + "\";\n                timing_sense : \"" +
           sense + "\";\n                when : \"" + when + "\";\n" + tables + "            }\n";
}

// xo is an XOR; the A tables are flat so that a stage's Liberty delay is
// known whatever its slew and load, and B's rise is a 3 by 3 ramp
std::string library_text()
{
    return std::string(R"(library ("small") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.2");
        index_2 ("0.001, 0.02");
    }
    lu_table_template ("t3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 0.3");
        index_2 ("0.001, 0.01, 0.05");
    }
    cell ("xo") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.005; }
        pin ("X") {
            direction : "output";
            function : "A^B";
)") + timing("A", "!B", "positive_unate", constant_table("cell_rise", "0.100") + constant_table("cell_fall", "0.080")) +
           timing("A", "B", "negative_unate", constant_table("cell_rise", "0.120") + constant_table("cell_fall", "0.090")) +
           timing("B", "!A", "positive_unate", R"(                cell_rise ("t3") {
                    values ("0.10, 0.20, 0.40", "0.15, 0.30, 0.70", "0.25, 0.50, 1.10");
                }
)" + constant_table("cell_fall", "0.080")) +
           R"(        }
    }
}
)";
}

const char* subckt = ".subckt xo A B VGND VNB VPB VPWR X\n.ends\n";

// stage 1 follows its input with B low, stage 2 inverts it with B high and
// drives two A pins; stage 3 drives nothing and ends the chain
const char* deck = R"(two stages of xo
vpwr vdd 0 1.8
xa0 src 0 0 0 vdd vdd a0 xo
xa1 a0 0 0 0 vdd vdd a1 xo
xa2 a1 vdd 0 0 vdd vdd a2 xo
xa3 a2 0 0 0 vdd vdd a3 xo
xa4 a2 0 0 0 vdd vdd a4 xo
.control
tran 1p 9n
.endc
.end
)";

// delays equal to Liberty's: 100, 80, 90 and 120 ps
std::map<std::string, std::string> exact_figures()
{
    return {{"a1_first_ps", "100"},        {"a1_first_slew_ps", "50"},  {"a1_second_ps", "80"},  {"a1_second_slew_ps", "60"},
            {"a2_first_ps", "90"},         {"a2_first_slew_ps", "70"},  {"a2_second_ps", "120"}, {"a2_second_slew_ps", "80"}};
}

// a run's title and analysis lines as ngspice prints them under signoff
std::string corner_lines(const std::string& title, const std::string& temperature)
{
    return "Circuit: * run at " + title + "\n\nDoing analysis at TEMP = " + temperature + " and TNOM = 27.000000\n";
}

std::string log_text(const std::map<std::string, std::string>& figures, const std::string& corner = corner_lines("tt, 1.8 v, 25 c", "25.000000"))
{
    std::string text = corner + "No. of Data Rows : 4521\n";
    for (const auto& [name, value] : figures) text += name + " = " + value + "\n";
    return text + "a_stage_ps = 97.5\n";
}

std::vector<Stage> stages_from(const std::string& library_source, const std::map<std::string, std::string>& figures)
{
    Library library = parse_liberty(library_source, "small.lib");
    auto stages = chain_stages(read_deck(deck, "deck.sp"), read_subckt_ports(subckt, "xo.cdl"), library, "a");
    measure_stages(stages, library, log_text(figures), "run.log");
    return stages;
}

ChainBound bound_of(const std::map<std::string, std::string>& figures)
{
    return bound_chain(stages_from(library_text(), figures), 50);
}

// the message of the error that step throws, or empty if it passes
std::string failure_of(const std::function<void()>& step)
{
    try {
        step();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "";
}

bool says(const std::string& message, const std::string& part)
{
    return message.find(part) != std::string::npos;
}

// the inputs in a folder of the test's own, since ctest runs tests side by side
std::filesystem::path written_inputs(const std::string& test, const std::string& log, const std::string& library = library_text())
{
    std::filesystem::path folder = std::filesystem::path(WHORL_BINARY_DIR) / "stagebound_test" / test;
    std::filesystem::create_directories(folder);
    std::ofstream(folder / "deck.sp") << deck;
    std::ofstream(folder / "xo.cdl") << subckt;
    std::ofstream(folder / "small.lib") << library;
    std::ofstream(folder / "run.log") << log;
    return folder;
}

std::vector<std::string> command_args(const std::filesystem::path& folder, const std::string& lib)
{
    return {"--lib", (folder / lib).string(), "--deck", (folder / "deck.sp").string(), "--cells", (folder / "xo.cdl").string(),
            "--log", (folder / "run.log").string(), "--chain", "a", "--floor-ps", "50"};
}

}  // namespace

TEST(Stagebound, ChainFromTheDeck)
{
    Library library = parse_liberty(library_text(), "small.lib");
    auto stages = chain_stages(read_deck(deck, "deck.sp"), read_subckt_ports(subckt, "xo.cdl"), library, "a");
    ASSERT_EQ(stages.size(), 4u);
    EXPECT_EQ(stages[0].figure(), "a1_first");
    EXPECT_EQ(stages[0].input, "A");
    EXPECT_EQ(stages[0].when, "!B");
    EXPECT_TRUE(stages[0].rises);
    EXPECT_FALSE(stages[1].rises);
    EXPECT_DOUBLE_EQ(stages[0].load_ff, 4.0);
    EXPECT_EQ(stages[2].figure(), "a2_first");
    EXPECT_EQ(stages[2].when, "B");
    EXPECT_FALSE(stages[2].rises);
    EXPECT_TRUE(stages[3].rises);
    EXPECT_DOUBLE_EQ(stages[3].load_ff, 8.0);
}

TEST(Stagebound, EqualDelaysGiveZero)
{
    auto stages = stages_from(library_text(), exact_figures());
    EXPECT_DOUBLE_EQ(stages[0].liberty_ps, 100);
    EXPECT_DOUBLE_EQ(stages[1].liberty_ps, 80);
    EXPECT_DOUBLE_EQ(stages[2].liberty_ps, 90);
    EXPECT_DOUBLE_EQ(stages[3].liberty_ps, 120);
    ChainBound bound = bound_chain(stages, 50);
    EXPECT_NEAR(bound.excess_pct, 0, 1e-9);
    EXPECT_NEAR(bound.shortfall_pct, 0, 1e-9);
}

TEST(Stagebound, ExcessJustPastAndJustInside)
{
    auto figures = exact_figures();
    figures["a1_first_ps"] = "110.1";
    EXPECT_GT(bound_of(figures).excess_pct, 10);
    EXPECT_NEAR(bound_of(figures).excess_pct, 10.1, 1e-9);
    figures["a1_first_ps"] = "109.9";
    EXPECT_LT(bound_of(figures).excess_pct, 10);
}

TEST(Stagebound, ShortfallJustPastAndJustInside)
{
    auto figures = exact_figures();
    figures["a2_second_ps"] = "107.9";
    EXPECT_GT(bound_of(figures).shortfall_pct, 10);
    figures["a2_second_ps"] = "108.1";
    EXPECT_LT(bound_of(figures).shortfall_pct, 10);
    EXPECT_NEAR(bound_of(figures).shortfall_pct, 100 * 11.9 / 120, 1e-9);
}

TEST(Stagebound, FloorAllowsFivePicoseconds)
{
    EXPECT_GT(excess_pct(45.1, 40, 50), 10);
    EXPECT_LT(excess_pct(44.9, 40, 50), 10);
    EXPECT_NEAR(excess_pct(44.9, 40, 0), 12.25, 1e-9);
    EXPECT_THROW(excess_pct(10, 0, 0), std::runtime_error);
}

TEST(Stagebound, WorstExcessInEitherOrder)
{
    auto figures = exact_figures();
    figures["a1_first_ps"] = "108";
    figures["a2_first_ps"] = "92.7";
    EXPECT_NEAR(bound_of(figures).excess_pct, 8, 1e-9);
    figures["a1_first_ps"] = "103";
    figures["a2_first_ps"] = "97.2";
    EXPECT_NEAR(bound_of(figures).excess_pct, 8, 1e-9);
}

TEST(Stagebound, WorstShortfallInEitherOrder)
{
    auto figures = exact_figures();
    figures["a1_second_ps"] = "72";
    figures["a2_second_ps"] = "114";
    EXPECT_NEAR(bound_of(figures).shortfall_pct, 10, 1e-9);
    figures["a1_second_ps"] = "76";
    figures["a2_second_ps"] = "108";
    EXPECT_NEAR(bound_of(figures).shortfall_pct, 10, 1e-9);
}

TEST(Stagebound, BilinearBetweenGridPoints)
{
    Library library = parse_liberty(library_text(), "small.lib");
    const LibertyTable* table = nullptr;
    for (const auto& group : library.cell("xo")->pin("X")->timing)
        if (group.related_pin == "B") table = &group.cell_rise;
    ASSERT_NE(table, nullptr);

    // halfway in both axes of the upper right cell: (0.30 + 0.70 + 0.50 + 1.10) / 4
    EXPECT_NEAR(liberty_delay_ps(*table, 200, 30, "B"), 650, 1e-9);
    // a quarter of the way from 0.01 to 0.1 ns at 5.5 fF:
    // 0.75 (0.10 + 0.20) / 2 + 0.25 (0.15 + 0.30) / 2
    EXPECT_NEAR(liberty_delay_ps(*table, 32.5, 5.5, "B"), 168.75, 1e-9);
    EXPECT_NEAR(liberty_delay_ps(*table, 300, 50, "B"), 1100, 1e-9);
}

TEST(Stagebound, MissingFigureFails)
{
    auto figures = exact_figures();
    figures.erase("a2_second_slew_ps");
    std::string message = failure_of([&] { bound_of(figures); });
    EXPECT_TRUE(says(message, "no figure a2_second_slew_ps")) << message;
}

TEST(Stagebound, GarbledFigureFails)
{
    for (const char* garbled : {"1x0", "nan", "", "1.2.3"}) {
        auto figures = exact_figures();
        figures["a1_first_ps"] = garbled;
        std::string message = failure_of([&] { bound_of(figures); });
        EXPECT_TRUE(says(message, "a1_first_ps '" + std::string(garbled) + "' is not a number")) << message;
    }
}

TEST(Stagebound, FigurePrintedTwiceFails)
{
    Library library = parse_liberty(library_text(), "small.lib");
    auto stages = chain_stages(read_deck(deck, "deck.sp"), read_subckt_ports(subckt, "xo.cdl"), library, "a");
    std::string message =
        failure_of([&] { measure_stages(stages, library, log_text(exact_figures()) + "a1_first_ps = 100\n", "run.log"); });
    EXPECT_TRUE(says(message, "a1_first_ps is printed a second time")) << message;
}

TEST(Stagebound, SlewOutsideTheTableFails)
{
    for (const char* slew : {"200.1", "9.9"}) {
        auto figures = exact_figures();
        figures["a2_first_slew_ps"] = slew;
        std::string message = failure_of([&] { bound_of(figures); });
        EXPECT_TRUE(says(message, "input slew " + std::string(slew) + " ps lies outside the table")) << message;
    }
    auto figures = exact_figures();
    figures["a2_first_slew_ps"] = "200";
    EXPECT_EQ(failure_of([&] { bound_of(figures); }), "");
    figures["a2_first_slew_ps"] = "10";
    EXPECT_EQ(failure_of([&] { bound_of(figures); }), "");
}

TEST(Stagebound, LoadOutsideTheTableFails)
{
    Library library = parse_liberty(library_text(), "small.lib");
    const LibertyTable& table = library.cell("xo")->pin("X")->timing.front().cell_rise;
    for (double load : {20.1, 0.9}) {
        std::string message = failure_of([&] { liberty_delay_ps(table, 50, load, "A"); });
        EXPECT_TRUE(says(message, "lies outside the table")) << message;
    }
    EXPECT_NEAR(liberty_delay_ps(table, 50, 20, "A"), 100, 1e-9);
}

TEST(Stagebound, MissingTableFails)
{
    std::string text = replaced(library_text(), constant_table("cell_fall", "0.090"), "");
    std::string message = failure_of([&] { stages_from(text, exact_figures()); });
    EXPECT_TRUE(says(message, "a2_first, small.lib xo A to X cell_fall when \"B\": the table is missing")) << message;
}

TEST(Stagebound, MissingOwnTimingGroupFails)
{
    Library library = parse_liberty(replaced(library_text(), "when : \"B\";", "when : \"0\";"), "small.lib");
    std::string message =
        failure_of([&] { chain_stages(read_deck(deck, "deck.sp"), read_subckt_ports(subckt, "xo.cdl"), library, "a"); });
    EXPECT_TRUE(says(message, "no timing group of A to X with a when that holds in the side state of xa2")) << message;
}

TEST(Stagebound, TwoMatchingTimingGroupsFail)
{
    Library library = parse_liberty(replaced(library_text(), "when : \"B\";", "when : \"!B\";"), "small.lib");
    std::string message =
        failure_of([&] { chain_stages(read_deck(deck, "deck.sp"), read_subckt_ports(subckt, "xo.cdl"), library, "a"); });
    EXPECT_TRUE(says(message, "two timing groups of A")) << message;
}

TEST(Stagebound, FigurePastTheLastStageFails)
{
    auto folder = written_inputs("beyond", log_text(exact_figures()) + "a3_first_ps = 90\n");
    std::string message = failure_of([&] { stagebound_main(command_args(folder, "small.lib")); });
    EXPECT_TRUE(says(message, "a3_first_ps is printed, but that stage drives no cell")) << message;
}

TEST(Stagebound, CommandPrintsFigures)
{
    auto folder = written_inputs("command", log_text(exact_figures()));
    testing::internal::CaptureStdout();
    int status = stagebound_main(command_args(folder, "small.lib"));
    std::string out = testing::internal::GetCapturedStdout();
    EXPECT_EQ(status, 0);
    EXPECT_TRUE(says(out, "a_liberty_excess_pct = 0\n")) << out;
    EXPECT_TRUE(says(out, "a_liberty_shortfall_pct = 0\n")) << out;
    EXPECT_TRUE(says(out, "a2_load_ff = 8\n")) << out;
    EXPECT_TRUE(says(out, "a2_second_liberty_ps = 120\n")) << out;
}

TEST(Stagebound, MissingLibertyFails)
{
    auto folder = written_inputs("nolib", log_text(exact_figures()));
    std::string message = failure_of([&] { stagebound_main(command_args(folder, "nolib.lib")); });
    EXPECT_TRUE(says(message, "nolib.lib: cannot open")) << message;
}

TEST(Stagebound, CommittedXor2ChainMatchesItsTable)
{
    const std::string root = WHORL_SOURCE_DIR;
    Library library = read_liberty(root + "/lib/whorlgen__tt_025C_1v80.lib");
    auto deck_elements = read_deck(read_input(root + "/benches/xor2_chain.sp"), "xor2_chain.sp");
    auto ports = read_subckt_ports(read_input(root + "/cells/xor2_1/xor2_1.cdl"), "xor2_1.cdl");
    const LibertyCell* cell = library.cell("xor2_1");
    ASSERT_NE(cell, nullptr);

    // stages 1 to 4 on the source's rise: rises, falls, falls, rises
    const bool rises[] = {true, false, false, true};
    const char* a_when[] = {"!B", "B", "!B", "B"};
    const char* b_when[] = {"!A", "A", "!A", "A"};
    for (const char* chain : {"a", "b"}) {
        auto stages = chain_stages(deck_elements, ports, library, chain);
        ASSERT_EQ(stages.size(), 8u) << chain;
        std::string input = chain == std::string("a") ? "A" : "B";
        double pin_ff = cell->pin(input)->capacitance * 1000;
        for (size_t k = 0; k < stages.size(); ++k) {
            size_t stage = k / 2;
            bool first = k % 2 == 0;
            EXPECT_EQ(stages[k].input, input);
            EXPECT_EQ(stages[k].when, chain == std::string("a") ? a_when[stage] : b_when[stage]) << stages[k].figure();
            EXPECT_EQ(stages[k].rises, first ? rises[stage] : !rises[stage]) << stages[k].figure();
            EXPECT_NEAR(stages[k].load_ff, (stage == 3 ? 4 : 1) * pin_ff, 1e-9) << stages[k].figure();
        }
    }
}

TEST(Stagebound, DelayAtOrBelowZeroFails)
{
    for (const char* delay : {"-0.001", "0", "-129.359"}) {
        auto figures = exact_figures();
        figures["a2_second_ps"] = delay;
        std::string message = failure_of([&] { bound_of(figures); });
        EXPECT_TRUE(says(message, "stage a2_second: the delay a2_second_ps is " + std::string(delay) + " ps, not above zero"))
            << message;
        EXPECT_TRUE(says(message, "run.log:")) << message;
    }
    auto figures = exact_figures();
    figures["a2_second_ps"] = "0.001";
    EXPECT_EQ(failure_of([&] { bound_of(figures); }), "");
}

TEST(Stagebound, CornerOfTheRun)
{
    EXPECT_EQ(log_corner(log_text(exact_figures()), "run.log"), "tt_025C_1v80");
    EXPECT_EQ(log_corner(log_text(exact_figures(), corner_lines("ss, 1.6 v, 100 c", "100.000000")), "run.log"), "ss_100C_1v60");

    std::string message = failure_of([&] { log_corner(log_text(exact_figures(), ""), "run.log"); });
    EXPECT_TRUE(says(message, "run.log: the log names no corner")) << message;
    message = failure_of([&] { log_corner(log_text(exact_figures(), corner_lines("tt, 1.6 v, 25 c", "25.000000")), "run.log"); });
    EXPECT_TRUE(says(message, "run.log:1: the run at tt, 1.6 v, 25 c is at no corner of the project")) << message;
    message = failure_of([&] { log_corner(log_text(exact_figures(), corner_lines("tt, 1.8 v, 25 c", "100.000000")), "run.log"); });
    EXPECT_TRUE(says(message, "run.log:3: the analysis runs at 100.000000 C, where the run at tt_025C_1v80 (line 1) needs 25 C"))
        << message;
    message = failure_of([&] {
        log_corner(log_text(exact_figures()) + corner_lines("ss, 1.6 v, 100 c", "100.000000"), "run.log");
    });
    EXPECT_TRUE(says(message, "a run at ss_100C_1v60, after one at tt_025C_1v80 on line 1")) << message;
}

TEST(Stagebound, LibertyAtAnotherCornerThanTheRunFails)
{
    std::string ss_library = replaced(replaced(library_text(), "nom_voltage : 1.8;", "nom_voltage : 1.6;"), "nom_temperature : 25;",
                                      "nom_temperature : 100;");
    auto folder = written_inputs("ss_library", log_text(exact_figures()), ss_library);
    std::string message = failure_of([&] { stagebound_main(command_args(folder, "small.lib")); });
    EXPECT_TRUE(says(message, "small.lib:4: the Liberty is at ss_100C_1v60 (1.6 V, 100 C), where the run in ")) << message;
    EXPECT_TRUE(says(message, "run.log needs tt_025C_1v80 (1.8 V, 25 C)")) << message;

    folder = written_inputs("ss_run", log_text(exact_figures(), corner_lines("ss, 1.6 v, 100 c", "100.000000")));
    message = failure_of([&] { stagebound_main(command_args(folder, "small.lib")); });
    EXPECT_TRUE(says(message, "small.lib:4: the Liberty is at tt_025C_1v80 (1.8 V, 25 C), where the run in ")) << message;
    EXPECT_TRUE(says(message, "run.log needs ss_100C_1v60 (1.6 V, 100 C)")) << message;

    folder = written_inputs("ss_both", log_text(exact_figures(), corner_lines("ss, 1.6 v, 100 c", "100.000000")), ss_library);
    EXPECT_EQ(failure_of([&] { stagebound_main(command_args(folder, "small.lib")); }), "");
}

namespace {

// a cell of three inputs, x3 = A ^ B ^ C, and one of four, eq = !(A0 ^ B0) &
// !(A1 ^ B1), each with a flat table for every side state of one input, so
// that the delay read names the group that was taken
std::string wide_library()
{
    std::string text = R"lib(library ("wide") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.2");
        index_2 ("0.001, 0.02");
    }
    cell ("x3") {
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.004; }
        pin ("C") { direction : "input"; capacitance : 0.003; }
        pin ("X") {
            direction : "output";
            function : "(A^B)^C";
)lib";
    const char* x3_groups[][4] = {{"!A&!B", "positive_unate", "0.101", "0.102"},
                                  {"!A&B", "negative_unate", "0.111", "0.112"},
                                  {"A&!B", "negative_unate", "0.121", "0.122"},
                                  {"A&B", "positive_unate", "0.131", "0.132"}};
    for (const auto& group : x3_groups)
        text += timing("C", group[0], group[1], constant_table("cell_rise", group[2]) + constant_table("cell_fall", group[3]));
    text += R"lib(        }
    }
    cell ("eq") {
        pin ("A0") { direction : "input"; capacitance : 0.004; }
        pin ("A1") { direction : "input"; capacitance : 0.004; }
        pin ("B0") { direction : "input"; capacitance : 0.005; }
        pin ("B1") { direction : "input"; capacitance : 0.004; }
        pin ("EQ") {
            direction : "output";
            function : "(!(A0^B0))&(!(A1^B1))";
)lib";
    const char* eq_groups[][4] = {{"!A0&!A1&!B1", "negative_unate", "0.201", "0.202"},
                                  {"!A0&A1&B1", "negative_unate", "0.211", "0.212"},
                                  {"A0&!A1&!B1", "positive_unate", "0.221", "0.222"},
                                  {"A0&A1&B1", "positive_unate", "0.231", "0.232"}};
    for (const auto& group : eq_groups)
        text += timing("B0", group[0], group[1], constant_table("cell_rise", group[2]) + constant_table("cell_fall", group[3]));
    return text + R"lib(        }
    }
}
)lib";
}

const char* wide_subckts = ".subckt x3 A B C VGND VNB VPB VPWR X\n.ends\n"
                           ".subckt eq A0 A1 B0 B1 VGND VNB VPB VPWR EQ\n.ends\n";

// the chain through C takes every side state of A and B once; the chain
// through B0 takes every sensitising state of A0, A1 and B1 once
const char* wide_deck = R"(chains through a third and a fourth input
vpwr vdd 0 1.8
xc0 0 0 src 0 0 vdd vdd c0 x3
xc1 0 0 c0 0 0 vdd vdd c1 x3
xc2 0 vdd c1 0 0 vdd vdd c2 x3
xc3 vdd 0 c2 0 0 vdd vdd c3 x3
xc4 vdd vdd c3 0 0 vdd vdd c4 x3
xc5 0 0 c4 0 0 vdd vdd c5 x3
xc6 0 0 c4 0 0 vdd vdd c6 x3
xb0_0 vdd 0 src 0 0 0 vdd vdd b0_0 eq
xb0_1 0 0 b0_0 0 0 0 vdd vdd b0_1 eq
xb0_2 vdd 0 b0_1 0 0 0 vdd vdd b0_2 eq
xb0_3 0 vdd b0_2 vdd 0 0 vdd vdd b0_3 eq
xb0_4 vdd vdd b0_3 vdd 0 0 vdd vdd b0_4 eq
xb0_5 0 0 b0_4 0 0 0 vdd vdd b0_5 eq
xb0_6 0 0 b0_4 0 0 0 vdd vdd b0_6 eq
.end
)";

std::vector<Stage> wide_stages(const std::string& chain, const std::string& deck_text = wide_deck)
{
    Library library = parse_liberty(wide_library(), "wide.lib");
    return chain_stages(read_deck(deck_text, "wide.sp"), read_subckt_ports(wide_subckts, "wide.cdl"), library, chain);
}

}  // namespace

TEST(Stagebound, NetOfAStage)
{
    EXPECT_EQ(stage_net("a", 1), "a1");
    EXPECT_EQ(stage_net("c", 0), "c0");
    EXPECT_EQ(stage_net("a0", 1), "a0_1");
    EXPECT_EQ(stage_net("b1", 0), "b1_0");
    EXPECT_EQ(stage_net("gti", 4), "gti4");
}

TEST(Stagebound, ChainThroughAThirdInput)
{
    auto stages = wide_stages("c");
    ASSERT_EQ(stages.size(), 8u);
    // stage 0 follows the source with A and B low, so stage 1's input rises on the first edge
    const char* when[] = {"!A&!B", "!A&B", "A&!B", "A&B"};
    const bool rises[] = {true, false, true, true};
    for (size_t k = 0; k < stages.size(); ++k) {
        size_t stage = k / 2;
        bool first = k % 2 == 0;
        EXPECT_EQ(stages[k].figure(), "c" + std::to_string(stage + 1) + (first ? "_first" : "_second"));
        EXPECT_EQ(stages[k].input, "C");
        EXPECT_EQ(stages[k].output, "X");
        EXPECT_EQ(stages[k].when, when[stage]) << stages[k].figure();
        EXPECT_EQ(stages[k].rises, first ? rises[stage] : !rises[stage]) << stages[k].figure();
        EXPECT_DOUBLE_EQ(stages[k].load_ff, stage == 3 ? 6.0 : 3.0) << stages[k].figure();
    }

    // each stage reads the table of its own side state
    std::map<std::string, std::string> figures;
    for (const auto& stage : stages) {
        figures[stage.figure() + "_ps"] = "100";
        figures[stage.figure() + "_slew_ps"] = "50";
    }
    Library library = parse_liberty(wide_library(), "wide.lib");
    measure_stages(stages, library, log_text(figures), "run.log");
    const double liberty[] = {101, 102, 112, 111, 121, 122, 131, 132};
    for (size_t k = 0; k < stages.size(); ++k) EXPECT_NEAR(stages[k].liberty_ps, liberty[k], 1e-9) << stages[k].figure();
}

TEST(Stagebound, ChainThroughOneInputOfFour)
{
    auto stages = wide_stages("b0");
    ASSERT_EQ(stages.size(), 8u);
    // stage 0 has A0 high, so it follows B0 and stage 1's input rises on the first edge
    const char* when[] = {"!A0&!A1&!B1", "A0&!A1&!B1", "!A0&A1&B1", "A0&A1&B1"};
    const bool rises[] = {false, false, true, true};
    for (size_t k = 0; k < stages.size(); ++k) {
        size_t stage = k / 2;
        bool first = k % 2 == 0;
        EXPECT_EQ(stages[k].figure(), "b0_" + std::to_string(stage + 1) + (first ? "_first" : "_second"));
        EXPECT_EQ(stages[k].input, "B0");
        EXPECT_EQ(stages[k].when, when[stage]) << stages[k].figure();
        EXPECT_EQ(stages[k].rises, first ? rises[stage] : !rises[stage]) << stages[k].figure();
        EXPECT_DOUBLE_EQ(stages[k].load_ff, stage == 3 ? 10.0 : 5.0) << stages[k].figure();
    }
}

TEST(Stagebound, WideChainPrintsItsFigures)
{
    std::filesystem::path folder = std::filesystem::path(WHORL_BINARY_DIR) / "stagebound_test" / "wide";
    std::filesystem::create_directories(folder);
    std::map<std::string, std::string> figures;
    for (const auto& stage : wide_stages("b0")) {
        figures[stage.figure() + "_ps"] = "220";
        figures[stage.figure() + "_slew_ps"] = "50";
    }
    std::ofstream(folder / "wide.sp") << wide_deck;
    std::ofstream(folder / "wide.cdl") << wide_subckts;
    std::ofstream(folder / "wide.lib") << wide_library();
    std::ofstream(folder / "run.log") << log_text(figures);
    testing::internal::CaptureStdout();
    int status = stagebound_main({"--lib", (folder / "wide.lib").string(), "--deck", (folder / "wide.sp").string(), "--cells",
                                  (folder / "wide.cdl").string(), "--log", (folder / "run.log").string(), "--chain", "B0",
                                  "--floor-ps", "50"});
    std::string out = testing::internal::GetCapturedStdout();
    EXPECT_EQ(status, 0);
    EXPECT_TRUE(says(out, "b0_1_load_ff = 5\n")) << out;
    EXPECT_TRUE(says(out, "b0_4_load_ff = 10\n")) << out;
    EXPECT_TRUE(says(out, "b0_1_first_liberty_ps = 202\n")) << out;
    EXPECT_TRUE(says(out, "b0_4_second_liberty_ps = 232\n")) << out;
    // the greatest excess is stage 1 rising on the second edge (220 against 201, 9.45274 %),
    // the greatest shortfall stage 4 falling on the second edge (220 against 232, 5.17241 %)
    EXPECT_TRUE(says(out, "b0_liberty_excess_pct = 9.45274\n")) << out;
    EXPECT_TRUE(says(out, "b0_liberty_shortfall_pct = 5.17241\n")) << out;
}

TEST(Stagebound, ChainThroughAnotherPinThanItsNameFails)
{
    // stage 2 of chain c takes c1 on its input A
    std::string deck = replaced(wide_deck, "xc2 0 vdd c1 0", "xc2 c1 vdd 0 0");
    std::string message = failure_of([&] { wide_stages("c", deck); });
    EXPECT_TRUE(says(message, "xc2 (line 5) is chained through A, but chain c runs through the pin of its name")) << message;

    // a chain named for the second input of a deck chained through the fourth
    message = failure_of([&] { wide_stages("a1", replaced(replaced(wide_deck, "b0_0 eq", "a1_0 eq"), "xb0_1 0 0 b0_0", "xb0_1 0 0 a1_0")); });
    EXPECT_TRUE(says(message, "is chained through B0, but chain a1 runs through the pin of its name")) << message;
}
