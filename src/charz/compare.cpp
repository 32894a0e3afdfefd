#include "charz/compare.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "charz/charz.h"
#include "charz/logic.h"
#include "stick/stick.h"
#include "views/datasheet.h"
#include "views/liberty_read.h"
#include "views/output.h"
#include "views/verilog.h"

namespace whorl::charz {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};

bool is_supply(const std::string& port) { return std::find(supplies.begin(), supplies.end(), port) != supplies.end(); }

// one cell of the deck: its nodes, sources and measures
struct Side {
    const Setup* setup = nullptr;
    std::string role;
    bool shared = false;   // input nodes and sources shared with the other cell

    std::string input_node(const std::string& input) const { return shared ? node_of(input) : role + "_" + lower(input); }
    std::string input_source(const std::string& input) const
    {
        return shared ? source_of(input) : "vin_" + role + "_" + lower(input);
    }
    std::string port_node(const std::string& port) const
    {
        if (port == "VPWR" || port == "VPB") return "vpwr_" + role;
        if (port == "VGND" || port == "VNB") return "vgnd";
        if (port == setup->output) return output_node();
        return input_node(port);
    }
    std::string output_node() const { return role + "_" + lower(setup->output); }
    std::string supply() const { return "vsupply_" + role; }
    Probe probe() const { return {output_node(), supply(), "_" + role}; }
};

// one transient of one side state, measured on every cell given
void transient(std::ostringstream& deck, const Side& driver, const SideState& state, const std::vector<const Side*>& measured,
               const std::string& load)
{
    const double vdd = driver.setup->corner.vdd;
    deck << "\n* " << driver.role << ": " << state.input << " with " << (state.held.empty() ? "no other input" : state.when())
         << "\n";
    for (size_t i = 0; i < state.held.size(); ++i) deck << constant(driver.input_source(state.held[i]), state.levels[i], vdd) << "\n";
    edge_times(deck, *driver.setup, driver.input_source(state.input), load);
    deck << "    tran $&tmax $&tstop 0 $&tmax\n";
    const Edge first{"rise", state.positive ? "rise" : "fall"};
    const Edge second{"fall", state.positive ? "fall" : "rise"};
    for (const Side* side : measured) {
        measure_edge(deck, vdd, side->input_node(state.input), side->input_source(state.input), side->probe(), 1, first, true);
        measure_edge(deck, vdd, side->input_node(state.input), side->input_source(state.input), side->probe(), 2, second, true);
    }
    for (const Side* side : measured) {
        deck << "    echo " << side->role << " point " << state.input << " " << state.bits() << " 0 0 $&ta $&tb $&tc";
        for (int edge = 1; edge <= 2; ++edge)
            for (const char* name : {"delay", "slew", "charge", "input", "level"}) deck << " $&" << name << edge << "_" << side->role;
        deck << "\n";
    }
    // measured vectors are dropped after each transient, because a failed
    // measure would otherwise leave the previous one's value in place
    deck << "    unlet";
    for (const Side* side : measured)
        for (int edge = 1; edge <= 2; ++edge)
            for (const char* name : {"delay", "slew", "charge", "input", "level"}) deck << " " << name << edge << "_" << side->role;
    deck << "\n    destroy all\n";
}

// operating points in every input state of the driving cell
void leakage(std::ostringstream& deck, const Side& driver, const std::vector<const Side*>& measured)
{
    const double vdd = driver.setup->corner.vdd;
    deck << "\n* " << driver.role << ": leakage in every input state\n";
    for (const auto& state : input_states(driver.setup->inputs)) {
        for (const auto& input : driver.setup->inputs) deck << constant(driver.input_source(input), state.at(input), vdd) << "\n";
        deck << "op\n";
        for (const Side* side : measured) {
            deck << "let supply_" << side->role << " = i(" << side->supply() << ")\n";
            deck << "let level_" << side->role << " = v(" << side->output_node() << ")\n";
            deck << "echo " << side->role << " leakage " << state_bits(state, driver.setup->inputs) << " $&supply_" << side->role
                 << " $&level_" << side->role << "\n";
            deck << "unlet supply_" << side->role << " level_" << side->role << "\n";
        }
        deck << "destroy all\n";
    }
}

bool same_cell(const Setup& ours, const Setup& kit)
{
    if (ours.output != kit.output || ours.inputs != kit.inputs) return false;
    const Function first = Function::parse(ours.function), second = Function::parse(kit.function);
    for (const auto& state : input_states(ours.inputs))
        if (first.evaluate(state) != second.evaluate(state)) return false;
    return true;
}

double positive_number(const std::string& text, const std::string& name)
{
    double value = 0;
    if (!read_number(text, value)) throw views::UsageError(name + ": cannot read '" + text + "'");
    if (!(value > 0)) throw views::UsageError(name + " must be above zero");
    return value;
}

}  // namespace

const std::string& kit_function(const std::string& kit_cell)
{
    static const std::map<std::string, std::string> table = {
        {"sky130_fd_sc_hs__xor2_1", "X = A ^ B"},          {"sky130_fd_sc_hs__xnor2_1", "Y = !(A ^ B)"},
        {"sky130_fd_sc_hs__xor3_1", "X = A ^ B ^ C"},      {"sky130_fd_sc_hs__xnor3_1", "X = !(A ^ B ^ C)"},
        {"sky130_fd_sc_hs__xor2_2", "X = A ^ B"},          {"sky130_fd_sc_hs__xnor2_2", "Y = !(A ^ B)"},
        {"sky130_fd_sc_hs__maj3_1", "X = A & B | A & C | B & C"},
    };
    auto found = table.find(kit_cell);
    if (found == table.end()) throw std::runtime_error("the function of kit cell " + kit_cell + " is not known");
    return found->second;
}

std::string compare_deck_text(const Setup& ours, const Setup& kit, bool arc_by_arc, const std::string& command)
{
    if (ours.grid.slews.size() != 1 || ours.grid.loads.size() != 1 || kit.grid.slews != ours.grid.slews ||
        kit.grid.loads != ours.grid.loads)
        throw std::logic_error("a comparison runs at one slew and load for both cells");
    const Corner& corner = ours.corner;
    const Side our_side{&ours, "ours", arc_by_arc};
    const Side kit_side{&kit, "kit", arc_by_arc};
    const std::string load = spice_number(ours.grid.loads.front() * 1e-12);

    std::ostringstream deck;
    deck << ours.cell << " beside " << kit.cell << " at " << corner.name << ", written by " << command << "\n";
    deck << models_text(corner);
    deck << ".include \"" << ours.netlist << "\"\n";
    deck << ".include \"" << kit.netlist << "\"\n";
    deck << ".temp " << spice_number(corner.temp) << "\n";
    deck << options_text() << "\n";

    deck << "vground vgnd 0 0\n";
    std::set<std::string> sources;
    for (const Side* side : {&our_side, &kit_side}) {
        deck << side->supply() << " vpwr_" << side->role << " 0 " << spice_number(corner.vdd) << "\n";
        for (const auto& input : side->setup->inputs)
            if (sources.insert(side->input_source(input)).second)
                deck << side->input_source(input) << " " << side->input_node(input) << " 0 pwl(0 0 1 0)\n";
    }
    for (const Side* side : {&our_side, &kit_side}) {
        deck << "x" << side->role;
        for (const auto& port : side->setup->ports) deck << " " << side->port_node(port);
        deck << " " << side->setup->cell << "\n";
        deck << "cload_" << side->role << " " << side->output_node() << " 0 " << load << "\n";
    }

    deck << "\n.control\n";
    deck << "set num_threads=1\n";
    deck << "save";
    std::set<std::string> saved;
    for (const Side* side : {&our_side, &kit_side}) {
        deck << " " << side->output_node();
        for (const auto& input : side->setup->inputs)
            if (saved.insert(side->input_node(input)).second)
                deck << " " << side->input_node(input) << " " << side->input_source(input) << "#branch";
        deck << " " << side->supply() << "#branch";
    }
    deck << "\nset slew = " << spice_number(ours.grid.slews.front() * 1e-9) << "\n";

    if (arc_by_arc) {
        for (const SideState* state : ours.sensitising()) transient(deck, our_side, *state, {&our_side, &kit_side}, load);
        leakage(deck, our_side, {&our_side, &kit_side});
    } else {
        for (const SideState* state : ours.sensitising()) transient(deck, our_side, *state, {&our_side}, load);
        leakage(deck, our_side, {&our_side});
        deck << "\n* our cell's inputs low while the kit's cell runs\n";
        for (const auto& input : ours.inputs) deck << constant(our_side.input_source(input), false, corner.vdd) << "\n";
        for (const SideState* state : kit.sensitising()) transient(deck, kit_side, *state, {&kit_side}, load);
        leakage(deck, kit_side, {&kit_side});
    }
    deck << "\necho charz done\n";
    deck << "quit\n";
    deck << ".endc\n";
    deck << ".end\n";
    return deck.str();
}

std::string log_of(const std::string& text, const std::string& role)
{
    const std::string own = role + " ";
    std::istringstream stream(text);
    std::ostringstream out;
    std::string line;
    while (std::getline(stream, line)) {
        if (line.rfind(own, 0) == 0) out << line.substr(own.size());
        else if (line.rfind("ours ", 0) != 0 && line.rfind("kit ", 0) != 0) out << line;
        out << "\n";
    }
    return out.str();
}

CellFigures cell_figures(const RunLog& log, const Setup& setup)
{
    const Result result = tabulate(log, setup);
    CellFigures figures;
    figures.cell = setup.cell;
    figures.function = setup.function;
    figures.output = setup.output;
    figures.inputs = setup.inputs;
    for (const auto& arc : result.arcs) {
        StateFigures state;
        state.input = arc.input;
        state.state = arc.state;
        state.positive = arc.positive;
        state.delay_rise = arc.cell_rise.at(0).at(0);
        state.delay_fall = arc.cell_fall.at(0).at(0);
        state.transition_rise = arc.rise_transition.at(0).at(0);
        state.transition_fall = arc.fall_transition.at(0).at(0);
        state.energy_rise = arc.rise_power.at(0).at(0);
        state.energy_fall = arc.fall_power.at(0).at(0);
        // a cycle that ends where it began takes energy from the supply, so a sum at
        // or below zero shows a measure of the wrong supply, edge or window
        if (!(state.energy() > 0))
            throw std::runtime_error(setup.cell + ": the energy of a rise and a fall of " + setup.output + " with " + arc.input +
                                     (arc.when.empty() ? "" : " and " + arc.when) + " is " +
                                     write_number(state.energy() * 1e3 + 0.0) + " fJ, not above zero");
        figures.states.push_back(state);
    }
    // adding zero writes a current of zero as 0 nW rather than -0
    for (const auto& state : result.leakage) {
        if (!(state.power > 0))
            throw std::runtime_error(setup.cell + ": the leakage in input state " + state.state + " is " +
                                     write_number(state.power + 0.0) + " nW, not above zero");
        figures.leakage.push_back({state.state, state.power});
    }
    return figures;
}

std::vector<ArcWorst> CellFigures::arcs() const
{
    std::vector<ArcWorst> found;
    for (const auto& input : inputs) {
        ArcWorst arc;
        arc.input = input;
        bool any = false;
        for (const auto& state : states) {
            if (state.input != input) continue;
            arc.delay_rise = any ? std::max(arc.delay_rise, state.delay_rise) : state.delay_rise;
            arc.delay_fall = any ? std::max(arc.delay_fall, state.delay_fall) : state.delay_fall;
            arc.transition_rise = any ? std::max(arc.transition_rise, state.transition_rise) : state.transition_rise;
            arc.transition_fall = any ? std::max(arc.transition_fall, state.transition_fall) : state.transition_fall;
            arc.energy = any ? std::max(arc.energy, state.energy()) : state.energy();
            any = true;
        }
        if (!any) throw std::runtime_error(cell + ": input " + input + " has no sensitising side state");
        found.push_back(arc);
    }
    return found;
}

double CellFigures::worst_delay() const
{
    double worst = 0;
    for (const auto& arc : arcs()) worst = std::max({worst, arc.delay_rise, arc.delay_fall});
    return worst;
}

double CellFigures::worst_transition() const
{
    double worst = 0;
    for (const auto& arc : arcs()) worst = std::max({worst, arc.transition_rise, arc.transition_fall});
    return worst;
}

double CellFigures::largest_energy() const
{
    auto found = arcs();
    double largest = found.front().energy;
    for (const auto& arc : found) largest = std::max(largest, arc.energy);
    return largest;
}

double CellFigures::mean_leakage() const
{
    if (leakage.empty()) throw std::runtime_error(cell + " has no leakage state");
    double sum = 0;
    for (const auto& state : leakage) sum += state.power;
    return sum / leakage.size();
}

std::string comparison_text(const Comparison& comparison)
{
    std::ostringstream out;
    out << "# " << comparison.command << "\n";
    out << "corner " << comparison.corner << " " << write_number(comparison.vdd) << " " << write_number(comparison.temp) << "\n";
    out << "models " << comparison.models << "\n";
    out << "deck " << comparison.deck << "\n";
    out << "slew " << write_number(comparison.slew) << "\n";
    out << "load " << write_number(comparison.load) << "\n";
    out << "compared " << (comparison.arc_by_arc ? "arcs" : "worst") << "\n";
    for (const auto& [role, cell] : {std::pair<const char*, const CellFigures*>{"ours", &comparison.ours}, {"kit", &comparison.kit}}) {
        out << "cell " << role << " " << cell->cell << "\n";
        out << "function " << role << " " << cell->function << "\n";
        out << "inputs " << role;
        for (const auto& input : cell->inputs) out << " " << input;
        out << "\n";
        for (const auto& state : cell->states)
            out << "state " << role << " " << state.input << " " << state.state << " " << (state.positive ? "positive" : "negative")
                << " " << write_number(state.delay_rise) << " " << write_number(state.delay_fall) << " "
                << write_number(state.transition_rise) << " " << write_number(state.transition_fall) << " "
                << write_number(state.energy_rise) << " " << write_number(state.energy_fall) << "\n";
        for (const auto& state : cell->leakage) out << "leakage " << role << " " << state.state << " " << write_number(state.power) << "\n";
    }
    return out.str();
}

Comparison parse_comparison(const std::string& text, const std::string& origin)
{
    Comparison comparison;
    std::map<std::string, int> seen;    // key to its line
    std::map<std::string, CellFigures*> cells = {{"ours", &comparison.ours}, {"kit", &comparison.kit}};
    std::map<std::string, int> state_lines, leakage_lines;
    std::string models_section;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    auto fail = [&](int at, const std::string& message) {
        throw std::runtime_error(origin + (at > 0 ? ":" + std::to_string(at) : "") + ": " + message);
    };
    auto once = [&](const std::string& key) {
        auto [found, added] = seen.emplace(key, number);
        if (!added) fail(number, "'" + key + "' is given twice (first on line " + std::to_string(found->second) + ")");
    };
    auto value = [&](const std::string& word) {
        double read = 0;
        if (!read_number(word, read)) fail(number, "cannot read '" + word + "'");
        return read;
    };
    auto above_zero = [&](const std::string& word, const std::string& what, const std::string& unit) {
        double read = value(word);
        if (!(read > 0)) fail(number, what + " is " + word + " " + unit + ", not above zero");
        return read;
    };

    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (number == 1) {
            if (line.rfind("# whorl compare ", 0) != 0) fail(number, "the first line must name the whorl compare command that wrote the file");
            comparison.command = line.substr(2);
            continue;
        }
        const auto words = split_words(line);
        if (words.empty()) continue;
        const std::string& key = words[0];
        if (key == "corner" && words.size() == 4) {
            once(key);
            comparison.corner = words[1];
            comparison.vdd = value(words[2]);
            comparison.temp = value(words[3]);
            auto known = std::find_if(corners().begin(), corners().end(), [&](const Corner& corner) { return corner.name == words[1]; });
            if (known == corners().end()) fail(number, "unknown corner " + words[1]);
            if (std::fabs(known->vdd - comparison.vdd) > 1e-6 || std::fabs(known->temp - comparison.temp) > 1e-6)
                fail(number, "corner " + known->name + " is at " + write_number(known->vdd) + " V and " + write_number(known->temp) +
                                 " C, not at " + words[2] + " V and " + words[3] + " C");
        } else if (key == "models" && words.size() == 3) {
            once(key);
            if (words[1] != std::string("$PDK_ROOT/") + models_path) fail(number, "the models are not $PDK_ROOT/" + std::string(models_path));
            comparison.models = words[1] + " " + words[2];
            models_section = words[2];
        } else if (key == "deck" && words.size() == 2) {
            once(key);
            comparison.deck = words[1];
        } else if (key == "slew" && words.size() == 2) {
            once(key);
            comparison.slew = above_zero(words[1], "the slew", "ns");
        } else if (key == "load" && words.size() == 2) {
            once(key);
            comparison.load = above_zero(words[1], "the load", "pF");
        } else if (key == "compared" && words.size() == 2) {
            once(key);
            if (words[1] != "arcs" && words[1] != "worst") fail(number, "the cells are compared by arcs or worst, not " + words[1]);
            comparison.arc_by_arc = words[1] == "arcs";
        } else if ((key == "cell" || key == "function" || key == "inputs" || key == "state" || key == "leakage") &&
                   words.size() >= 3) {
            auto found = cells.find(words[1]);
            if (found == cells.end()) fail(number, "the role is ours or kit, not " + words[1]);
            CellFigures& cell = *found->second;
            const std::string& role = words[1];
            if (key == "cell" && words.size() == 3) {
                once("cell " + role);
                cell.cell = words[2];
            } else if (key == "function") {
                once("function " + role);
                for (size_t k = 2; k < words.size(); ++k) cell.function += (k == 2 ? "" : " ") + words[k];
                try {
                    cell.output = Function::parse(cell.function).output();
                } catch (const std::exception& error) {
                    fail(number, error.what());
                }
            } else if (key == "inputs") {
                once("inputs " + role);
                cell.inputs.assign(words.begin() + 2, words.end());
            } else if (key == "state" && words.size() == 11) {
                once("state " + role + " " + words[2] + " " + words[3]);
                state_lines[role + " " + words[2] + " " + words[3]] = number;
                if (words[4] != "positive" && words[4] != "negative") fail(number, "the sense is positive or negative, not " + words[4]);
                StateFigures state;
                state.input = words[2];
                state.state = words[3];
                state.positive = words[4] == "positive";
                const std::string what = role + " " + words[2] + " " + words[3];
                state.delay_rise = above_zero(words[5], "the rise delay of " + what, "ns");
                state.delay_fall = above_zero(words[6], "the fall delay of " + what, "ns");
                state.transition_rise = above_zero(words[7], "the rise transition of " + what, "ns");
                state.transition_fall = above_zero(words[8], "the fall transition of " + what, "ns");
                state.energy_rise = value(words[9]);
                state.energy_fall = value(words[10]);
                if (!(state.energy() > 0))
                    fail(number, "the energy of a rise and a fall of " + what + " is " + write_number(state.energy()) +
                                     " pJ, not above zero");
                cell.states.push_back(state);
            } else if (key == "leakage" && words.size() == 4) {
                once("leakage " + role + " " + words[2]);
                leakage_lines[role + " " + words[2]] = number;
                cell.leakage.push_back({words[2], above_zero(words[3], "the leakage of " + role + " in " + words[2], "nW")});
            } else {
                fail(number, "cannot read '" + line + "'");
            }
        } else {
            fail(number, "cannot read '" + line + "'");
        }
    }

    if (number == 0) fail(0, "the file is empty");
    for (const char* key : {"corner", "models", "deck", "slew", "load", "compared", "cell ours", "function ours", "inputs ours",
                            "cell kit", "function kit", "inputs kit"})
        if (!seen.count(key)) fail(0, std::string("no '") + key + "' line");
    const Corner& corner = find_corner(comparison.corner);
    if (models_section != corner.process)
        fail(seen["models"], "the models' section is " + models_section + ", where " + corner.name + " needs " + corner.process);

    // every sensitising side state and every input state, each once, and nothing else
    for (const auto& [role, cell] : cells) {
        const int function_line = seen["function " + role];
        const Function function = Function::parse(cell->function);
        std::vector<std::string> names = function.names(), inputs = cell->inputs;
        std::sort(names.begin(), names.end());
        std::sort(inputs.begin(), inputs.end());
        if (names != inputs) fail(function_line, "the function of " + role + " does not name its inputs");
        std::set<std::string> expected;
        for (const auto& state : side_states(function, cell->inputs)) {
            if (!state.sensitising) continue;
            const std::string key = role + " " + state.input + " " + state.bits();
            expected.insert(key);
            auto given = std::find_if(cell->states.begin(), cell->states.end(), [&](const StateFigures& figures) {
                return figures.input == state.input && figures.state == state.bits();
            });
            if (given == cell->states.end()) fail(0, "no state " + key);
            if (given->positive != state.positive)
                fail(state_lines[key], "state " + key + " is " + (state.positive ? "positive" : "negative") + " in the function");
        }
        for (const auto& [key, at] : state_lines)
            if (key.rfind(role + " ", 0) == 0 && !expected.count(key)) fail(at, "state " + key + " is no sensitising side state");
        std::set<std::string> every;
        for (const auto& state : input_states(cell->inputs)) {
            const std::string bits = state_bits(state, cell->inputs);
            every.insert(bits);
            if (!leakage_lines.count(role + " " + bits)) fail(0, "no leakage " + role + " " + bits);
        }
        for (const auto& [key, at] : leakage_lines)
            if (key.rfind(role + " ", 0) == 0 && !every.count(key.substr(role.size() + 1)))
                fail(at, "leakage " + key + " is no input state");
    }

    Setup ours, kit;
    ours.function = comparison.ours.function;
    ours.output = comparison.ours.output;
    ours.inputs = comparison.ours.inputs;
    kit.function = comparison.kit.function;
    kit.output = comparison.kit.output;
    kit.inputs = comparison.kit.inputs;
    if (same_cell(ours, kit) != comparison.arc_by_arc)
        fail(seen["compared"], comparison.arc_by_arc ? "the cells compared arc by arc differ in pins or function"
                                                     : "cells of the same pins and function are compared arc by arc");
    return comparison;
}

int compare_main(const std::vector<std::string>& args)
{
    const views::CommandLine options(compare_usage, args);
    const std::string cell = options.get("--cell");
    const Corner& corner = find_corner(options.get("--corner"));
    const std::string out = options.get("--out");
    if (fs::path(out).extension() != ".cmp") throw views::UsageError("--out must name a .cmp file");
    const stick::StickCell stick = stick::parse_file(options.get("--stick"));
    if (stick.name != cell) throw std::runtime_error("the stick file describes " + stick.name + ", not " + cell);
    const std::string kit_cell = views::kit_peer(cell).kit_cell;

    // the point: given, or the stated entry of our Liberty at this corner
    double slew = 0, load = 0;
    if (options.has("--slew") || options.has("--load")) {
        if (!options.has("--slew") || !options.has("--load")) throw views::UsageError("give --slew and --load together");
        if (options.has("--lib-tt") || options.has("--lib-ss"))
            throw views::UsageError("give either --slew and --load or the Liberty files");
        slew = positive_number(options.get("--slew"), "--slew");
        load = positive_number(options.get("--load"), "--load");
    } else {
        if (!options.has("--lib-tt")) throw views::UsageError("missing option --lib-tt, or --slew and --load");
        if (corner.name == "tt_025C_1v80" && options.has("--lib-ss"))
            throw views::UsageError("--lib-ss is read only at ss_100C_1v60");
        if (corner.name != "tt_025C_1v80" && !options.has("--lib-ss"))
            throw views::UsageError("missing option --lib-ss, which gives the entry at " + corner.name);
        const views::Library tt = views::read_liberty(options.get("--lib-tt"));
        views::require_corner(tt, "tt_025C_1v80", "--lib-tt");
        const views::LibertyCell* ours = tt.cell(cell);
        if (!ours) throw std::runtime_error(tt.path + " has no cell " + cell);
        views::Entry entry = views::stated_entry(*ours, stick);
        if (options.has("--lib-ss")) {
            const views::Library ss = views::read_liberty(options.get("--lib-ss"));
            views::require_corner(ss, "ss_100C_1v60", "--lib-ss");
            const views::LibertyCell* slow = ss.cell(cell);
            if (!slow) throw std::runtime_error(ss.path + " has no cell " + cell);
            entry = views::stated_entry(*slow, stick, entry.target_load);
        }
        slew = entry.slew;
        load = entry.load;
    }

    Setup ours;
    ours.cell = cell;
    ours.corner = corner;
    ours.function = stick.function;
    ours.output = stick.output;
    ours.inputs = stick.inputs();
    const std::string our_netlist = options.get("--netlist");
    ours.ports = subckt_ports(views::read_input(our_netlist), cell, our_netlist);
    std::vector<std::string> drawn = stick.ports, simulated = ours.ports;
    std::sort(drawn.begin(), drawn.end());
    std::sort(simulated.begin(), simulated.end());
    if (drawn != simulated) throw std::runtime_error(our_netlist + ": the ports of " + cell + " differ from the stick file's");

    Setup kit;
    kit.cell = kit_cell;
    kit.corner = corner;
    kit.function = kit_function(kit_cell);
    const Function kit_logic = Function::parse(kit.function);
    kit.output = kit_logic.output();
    const std::string kit_netlist = options.get("--kit-netlist");
    kit.ports = subckt_ports(views::read_input(kit_netlist), kit_cell, kit_netlist);
    for (const auto& port : kit.ports)
        if (!is_supply(port) && port != kit.output) kit.inputs.push_back(port);
    std::vector<std::string> expected = kit_logic.names();
    expected.insert(expected.end(), supplies.begin(), supplies.end());
    expected.push_back(kit.output);
    std::sort(expected.begin(), expected.end());
    simulated = kit.ports;
    std::sort(simulated.begin(), simulated.end());
    if (expected != simulated)
        throw std::runtime_error(kit_netlist + ": the ports of " + kit_cell + " are not the supplies, " + kit.output +
                                 " and the inputs of " + kit.function);

    for (Setup* setup : {&ours, &kit}) {
        setup->grid.slews = {slew};
        setup->grid.loads = {load};
        for (const auto& state : side_states(Function::parse(setup->function), setup->inputs))
            if (state.sensitising) setup->states.push_back(state);
    }
    const bool arc_by_arc = same_cell(ours, kit);
    const std::string command = options.text();

    // the kit's models and ngspice, before anything is written
    require_simulator();

    const fs::path folder = fs::path(out).parent_path() / fs::path(out).stem();
    fs::create_directories(folder);
    ours.netlist = fs::relative(fs::absolute(our_netlist), fs::absolute(folder)).string();
    kit.netlist = fs::relative(fs::absolute(kit_netlist), fs::absolute(folder)).string();
    const NgspiceRun run = run_ngspice(folder.string(), compare_deck_text(ours, kit, arc_by_arc, command));

    Comparison comparison;
    try {
        const std::string text = views::read_input(run.log);
        comparison.ours = cell_figures(read_log(log_of(text, "ours"), ours), ours);
        comparison.kit = cell_figures(read_log(log_of(text, "kit"), kit), kit);
    } catch (const std::exception& error) {
        throw std::runtime_error(std::string(error.what()) + "\nlog in " + run.log);
    }
    if (run.status != 0)
        throw std::runtime_error("ngspice exited with status " + std::to_string(run.status) + ", log in " + run.log);

    comparison.command = command;
    comparison.corner = corner.name;
    comparison.vdd = corner.vdd;
    comparison.temp = corner.temp;
    comparison.models = "$PDK_ROOT/" + std::string(models_path) + " " + corner.process;
    comparison.deck = views::shown_path(run.deck);
    comparison.slew = slew;
    comparison.load = load;
    comparison.arc_by_arc = arc_by_arc;
    views::write_output(out, comparison_text(comparison));

    std::printf("%s beside %s at %s, %s ns and %s fF: ", cell.c_str(), kit_cell.c_str(), corner.name.c_str(),
                write_number(slew).c_str(), write_number(load * 1e3).c_str());
    if (arc_by_arc)
        std::printf("%zu side states, both cells in each transient, compared arc by arc", ours.states.size());
    else
        std::printf("%zu and %zu side states, each cell through its own, because the pins or the function differ; the "
                    "slowest delay, the largest energy and the mean leakage are compared",
                    ours.states.size(), kit.states.size());
    std::printf(", %.1f s, wrote %s\n", run.seconds, out.c_str());
    return 0;
}

}  // namespace whorl::charz
