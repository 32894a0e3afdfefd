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
