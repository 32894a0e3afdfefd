#include "charz/deck.h"

#include <cctype>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "views/output.h"

namespace whorl::charz {

namespace fs = std::filesystem;

namespace {

std::string quote(const std::string& text)
{
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return quoted + "'";
}

}  // namespace

std::string lower(std::string text)
{
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

void require_simulator()
{
    const char* kit = std::getenv("PDK_ROOT");
    if (!kit || !*kit) throw std::runtime_error("PDK_ROOT is not set");
    if (!fs::exists(fs::path(kit) / models_path))
        throw std::runtime_error(std::string("no ") + models_path + " under PDK_ROOT");
    if (std::system("command -v ngspice >/dev/null 2>&1") != 0) throw std::runtime_error("ngspice is not on PATH");
}

NgspiceRun run_ngspice(const std::string& folder, const std::string& deck)
{
    NgspiceRun run;
    run.deck = (fs::path(folder) / "deck.sp").string();
    run.log = (fs::path(folder) / "run.log").string();
    views::write_output(run.deck, deck);
    views::write_output((fs::path(folder) / ".spiceinit").string(), spiceinit_text());

    // a message on stderr can otherwise land in the middle of a printed number
    const auto started = std::chrono::steady_clock::now();
    const std::string command = "cd " + quote(folder) + " && stdbuf -oL ngspice -b deck.sp > run.log 2>&1";
    run.status = std::system(command.c_str());
    run.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    return run;
}

std::string spice_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// signal nodes carry a prefix, because the control language reads a vector
// named eq, ne, gt, lt, ge, le, and, or or not as an operator
std::string node_of(const std::string& port)
{
    if (port == "VPWR" || port == "VPB") return "vpwr";
    if (port == "VGND" || port == "VNB") return "vgnd";
    return "pin_" + lower(port);
}

std::string source_of(const std::string& input) { return "vin_" + lower(input); }

std::string models_text(const Corner& corner)
{
    return ".lib \"$PDK_ROOT/" + std::string(models_path) + "\" " + corner.process + "\n";
}

std::string options_text() { return ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"; }

// a constant level as a pwl, so that the source can be altered back to an edge
std::string constant(const std::string& source, bool level, double vdd)
{
    std::string volts = level ? spice_number(vdd) : "0";
    return "alter @" + source + "[pwl] = [ 0 " + volts + " 1 " + volts + " ]";
}

// one output edge: delay, 20-80 slew, the supply's and the input's charge, and the level at the end
void measure_edge(std::ostringstream& deck, double vdd, const std::string& input_node, const std::string& input_source,
                  const Probe& probe, int number_of_edge, const Edge& edge, bool timed)
{
    const std::string out = "v(" + probe.output + ")";
    const std::string in = "v(" + input_node + ")";
    const std::string suffix = std::to_string(number_of_edge) + probe.tag;
    const std::string from = number_of_edge == 1 ? "ta" : "tb";
    const std::string to = number_of_edge == 1 ? "tb" : "tc";
    const std::string after = number_of_edge == 1 ? "" : " td=$&tb";
    const bool rising = edge.output_word == "rise";
    if (timed) {
        deck << "    meas tran delay" << suffix << " trig " << in << " val=" << spice_number(vdd / 2) << " " << edge.input_word
             << "=1 targ " << out << " val=" << spice_number(vdd / 2) << " " << edge.output_word << "=1" << after << "\n";
        deck << "    meas tran slew" << suffix << " trig " << out << " val=" << spice_number((rising ? 0.2 : 0.8) * vdd) << " "
             << edge.output_word << "=1" << after << " targ " << out << " val=" << spice_number((rising ? 0.8 : 0.2) * vdd)
             << " " << edge.output_word << "=1" << after << "\n";
    }
    deck << "    meas tran charge" << suffix << " integ i(" << probe.supply << ") from=$&" << from << " to=$&" << to << "\n";
    deck << "    meas tran input" << suffix << " integ i(" << input_source << ") from=$&" << from << " to=$&" << to << "\n";
    deck << "    meas tran level" << suffix << " find " << out << " at=$&" << to << "\n";
}

void edge_times(std::ostringstream& deck, const Setup& setup, const std::string& source, const std::string& load)
{
    const double scale = setup.corner.settle * setup.settle_scale;
    const std::string vdd = spice_number(setup.corner.vdd);
    deck << "    let ramp = $slew / " << spice_number(slew_of_ramp) << "\n";
    deck << "    let settle = " << spice_number(scale) << " * (6e-10 + " << load << " * 1e5)\n";
    deck << "    let ta = 1e-10\n";
    deck << "    let ta_end = ta + ramp\n";
    deck << "    let tb = ta_end + settle\n";
    deck << "    let tb_end = tb + ramp\n";
    deck << "    let tc = tb_end + settle\n";
    deck << "    let tstop = tc + " << spice_number(stop_margin) << "\n";
    deck << "    let tmax = tc / 100\n";
    deck << "    alter @" << source << "[pwl] = [ 0 0 $&ta 0 $&ta_end " << vdd << " $&tb " << vdd
         << " $&tb_end 0 ]\n";
}

const std::vector<Corner>& corners()
{
    static const std::vector<Corner> table = {
        {"tt_025C_1v80", "tt", 1.80, 25, 1.0},
        {"ss_100C_1v60", "ss", 1.60, 100, 2.5},
    };
    return table;
}

const Corner& find_corner(const std::string& name)
{
    for (const auto& corner : corners())
        if (corner.name == name) return corner;
    throw std::runtime_error("unknown corner " + name + " (tt_025C_1v80 or ss_100C_1v60)");
}

int drive_of(const std::string& cell)
{
    auto underscore = cell.rfind('_');
    if (underscore == std::string::npos || underscore + 1 == cell.size())
        throw std::runtime_error(cell + ": the name ends in no drive (_1, _2)");
    int drive = 0;
    for (size_t i = underscore + 1; i < cell.size(); ++i) {
        if (!std::isdigit(static_cast<unsigned char>(cell[i])))
            throw std::runtime_error(cell + ": the name ends in no drive (_1, _2)");
        drive = drive * 10 + (cell[i] - '0');
    }
    if (drive < 1) throw std::runtime_error(cell + ": drive 0");
    return drive;
}

// the slews are every second index of the kit's hs tables; the heaviest load
// is the max_capacitance of sky130_fd_sc_hs__xor2_1, times the drive
Grid default_grid(const Corner&, int drive)
{
    Grid grid;
    grid.slews = {0.01, 0.026, 0.0585, 0.1317, 0.2963, 0.6667, 1.5};
    for (double load : {0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.0636}) grid.loads.push_back(load * drive);
    return grid;
}

std::vector<const SideState*> Setup::sensitising() const
{
    std::vector<const SideState*> found;
    for (const auto& state : states)
        if (state.sensitising) found.push_back(&state);
    return found;
}

std::vector<const SideState*> Setup::held() const
{
    std::vector<const SideState*> found;
    for (const auto& state : states)
        if (!state.sensitising) found.push_back(&state);
    return found;
}

std::string spiceinit_text() { return "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"; }

std::string deck_text(const Setup& setup)
{
    if (setup.grid.slews.empty() || setup.grid.loads.empty()) throw std::runtime_error("empty grid");
    const double vdd = setup.corner.vdd;
    const Probe probe{node_of(setup.output), "vsupply", ""};
    std::ostringstream deck;
    deck << setup.cell << " at " << setup.corner.name << ", written by " << setup.command << "\n";
    deck << models_text(setup.corner);
    deck << ".include \"" << setup.netlist << "\"\n";
    deck << ".temp " << spice_number(setup.corner.temp) << "\n";
    deck << options_text() << "\n";

    deck << "vsupply vpwr 0 " << spice_number(vdd) << "\n";
    deck << "vground vgnd 0 0\n";
    for (const auto& input : setup.inputs) deck << source_of(input) << " " << node_of(input) << " 0 pwl(0 0 1 0)\n";
    deck << "xdut";
    for (const auto& port : setup.ports) deck << " " << node_of(port);
    deck << " " << setup.cell << "\n";
    deck << "cload " << node_of(setup.output) << " 0 1f\n\n";

    std::string slews, loads;
    for (double slew : setup.grid.slews) slews += " " + spice_number(slew * 1e-9);
    for (double load : setup.grid.loads) loads += " " + spice_number(load * 1e-12);

    deck << ".control\n";
    deck << "set num_threads=1\n";
    deck << "save " << node_of(setup.output);
    for (const auto& input : setup.inputs) deck << " " << node_of(input) << " " << source_of(input) << "#branch";
    deck << " vsupply#branch\n";

    // measured vectors are dropped after each point, because a failed
    // measure would otherwise leave the previous point's value in place
    const std::string timed_names = "delay1 slew1 charge1 input1 level1 delay2 slew2 charge2 input2 level2";
    const std::string held_names = "charge1 input1 level1 charge2 input2 level2";

    for (const SideState* state : setup.sensitising()) {
        deck << "\n* " << state->input << " with " << (state->held.empty() ? "no other input" : state->when()) << "\n";
        for (size_t i = 0; i < state->held.size(); ++i) deck << constant(source_of(state->held[i]), state->levels[i], vdd) << "\n";
        deck << "let slew_index = 0\n";
        deck << "foreach slew" << slews << "\n";
        deck << "  let load_index = 0\n";
        deck << "  foreach load" << loads << "\n";
        edge_times(deck, setup, source_of(state->input), "$load");
        deck << "    alter cload = $load\n";
        deck << "    tran $&tmax $&tstop 0 $&tmax\n";
        Edge first{"rise", state->positive ? "rise" : "fall"};
        Edge second{"fall", state->positive ? "fall" : "rise"};
        measure_edge(deck, vdd, node_of(state->input), source_of(state->input), probe, 1, first, true);
        measure_edge(deck, vdd, node_of(state->input), source_of(state->input), probe, 2, second, true);
        deck << "    echo point " << state->input << " " << state->bits()
             << " $&slew_index $&load_index $&ta $&tb $&tc $&delay1 $&slew1 $&charge1 $&input1 $&level1"
                " $&delay2 $&slew2 $&charge2 $&input2 $&level2\n";
        deck << "    unlet " << timed_names << "\n";
        deck << "    destroy all\n";
        deck << "    let load_index = load_index + 1\n";
        deck << "  end\n";
        deck << "  let slew_index = slew_index + 1\n";
        deck << "end\n";
    }

    // edges that leave the output held, over input slew at the lightest load
    const std::string lightest = spice_number(setup.grid.loads.front() * 1e-12);
    for (const SideState* state : setup.held()) {
        deck << "\n* " << state->input << " with " << state->when() << ", output held\n";
        for (size_t i = 0; i < state->held.size(); ++i) deck << constant(source_of(state->held[i]), state->levels[i], vdd) << "\n";
        deck << "alter cload = " << lightest << "\n";
        deck << "let slew_index = 0\n";
        deck << "foreach slew" << slews << "\n";
        edge_times(deck, setup, source_of(state->input), lightest);
        deck << "    tran $&tmax $&tstop 0 $&tmax\n";
        measure_edge(deck, vdd, node_of(state->input), source_of(state->input), probe, 1, {"rise", "rise"}, false);
        measure_edge(deck, vdd, node_of(state->input), source_of(state->input), probe, 2, {"fall", "fall"}, false);
        deck << "    echo held " << state->input << " " << state->bits()
             << " $&slew_index $&ta $&tb $&tc $&charge1 $&input1 $&level1 $&charge2 $&input2 $&level2\n";
        deck << "    unlet " << held_names << "\n";
        deck << "    destroy all\n";
        deck << "    let slew_index = slew_index + 1\n";
        deck << "end\n";
    }

    deck << "\n* leakage in every input state\n";
    for (const auto& state : input_states(setup.inputs)) {
        for (const auto& input : setup.inputs) deck << constant(source_of(input), state.at(input), vdd) << "\n";
        deck << "op\n";
        deck << "let supply = i(vsupply)\n";
        deck << "let level = v(" << node_of(setup.output) << ")\n";
        deck << "echo leakage " << state_bits(state, setup.inputs) << " $&supply $&level\n";
        deck << "unlet supply level\n";
        deck << "destroy all\n";
    }
    deck << "\necho charz done\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

}  // namespace whorl::charz
