#pragma once

#include <string>
#include <vector>

#include "charz/deck.h"
#include "charz/result.h"

namespace whorl::charz {

inline constexpr const char* compare_usage =
    "whorl compare --cell CELL --corner CORNER --stick STICK --netlist SPICE --kit-netlist SPICE --out CMP"
    " [--lib-tt LIB] [--lib-ss LIB] [--slew NS] [--load PF]";
int compare_main(const std::vector<std::string>& args);

// the function of a kit cell that a drawn cell is compared with, as a stick file writes it
const std::string& kit_function(const std::string& kit_cell);

// one sensitising side state of one cell at the deck's point, in ns and pJ; the
// energies are those of the output's rise and fall, and their sum is the cell's
// own energy over the cycle
struct StateFigures {
    std::string input;
    std::string state;          // held levels as bits
    bool positive = false;
    double delay_rise = 0, delay_fall = 0;
    double transition_rise = 0, transition_fall = 0;
    double energy_rise = 0, energy_fall = 0;

    double energy() const { return energy_rise + energy_fall; }
};

struct StateLeakage {
    std::string state;          // every input's level as bits
    double power = 0;           // nW
};

// an arc's figures: the slowest side state for each delay and transition, and
// the largest energy of a rise and a fall in one side state
struct ArcWorst {
    std::string input;
    double delay_rise = 0, delay_fall = 0;
    double transition_rise = 0, transition_fall = 0;
    double energy = 0;
};

struct CellFigures {
    std::string cell;
    std::string function;       // as a stick file writes it
    std::string output;
    std::vector<std::string> inputs;
    std::vector<StateFigures> states;
    std::vector<StateLeakage> leakage;

    std::vector<ArcWorst> arcs() const;
    double worst_delay() const;
    double worst_transition() const;
    double largest_energy() const;
    double mean_leakage() const;
};

struct Comparison {
    std::string command;
    std::string corner;
    double vdd = 0, temp = 0;
    std::string models;         // the model file under $PDK_ROOT and its section
    std::string deck;
    double slew = 0;            // ns, 20 % to 80 %
    double load = 0;            // pF
    bool arc_by_arc = false;    // both cells have the same pins and function
    CellFigures ours, kit;
};

// the ngspice deck of both cells at one point: one transient for each
// sensitising side state, shared by both cells where arc_by_arc
std::string compare_deck_text(const Setup& ours, const Setup& kit, bool arc_by_arc, const std::string& command);

// the lines of one cell in the log, the other's left blank so that line numbers hold
std::string log_of(const std::string& text, const std::string& role);

// the figures of one cell from its lines of the log; throws on a cycle energy or a
// leakage that is not above zero
CellFigures cell_figures(const RunLog& log, const Setup& setup);

std::string comparison_text(const Comparison& comparison);
// throws "ORIGIN:LINE: message" on a garbled, missing, repeated or out-of-range item
Comparison parse_comparison(const std::string& text, const std::string& origin);

}  // namespace whorl::charz
