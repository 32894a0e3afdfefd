#pragma once

#include <array>
#include <map>
#include <string>
#include <tuple>
#include <vector>

#include "charz/deck.h"

namespace whorl::charz {

// edge 0 is the input's rise, edge 1 its fall; values in s, C and V as ngspice prints them
struct Point {
    double start = 0, middle = 0, end = 0;
    std::array<double, 2> delay{}, slew{}, charge{}, input{}, level{};
};

struct Leakage {
    double current = 0;   // through the supply source, negative when drawn
    double level = 0;     // of the output
};

struct RunLog {
    std::map<std::tuple<std::string, std::string, int, int>, Point> points;   // input, side state, slew, load
    std::map<std::tuple<std::string, std::string, int>, Point> held;          // input, side state, slew
    std::map<std::string, Leakage> leakage;                                    // by input state
};

// every line that the deck prints, checked against what it must print;
// throws std::runtime_error naming each failed measure, error line,
// missing or repeated point and unreadable value
RunLog read_log(const std::string& text, const Setup& setup);

using Table = std::vector<std::vector<double>>;   // [slew][load]

struct Arc {
    std::string input;
    std::string state;       // held levels as bits
    std::string when;
    bool positive = false;
    Table cell_rise, rise_transition, cell_fall, fall_transition;   // ns
    Table rise_power, fall_power;                                   // pJ, of the output's edges
};

struct HeldEnergy {
    std::string input;
    std::string state;
    std::string when;
    std::vector<double> rise_power, fall_power;   // pJ, of the input's edges, by slew
};

struct PinCapacitance {
    std::string input;
    double rise = 0, fall = 0;   // pF
};

struct LeakageState {
    std::string state;       // every input's level as bits
    std::string when;
    double power = 0;        // nW
};

struct Result {
    std::string command;
    std::string cell;
    std::string corner;
    double vdd = 0, temp = 0;
    std::string function;    // as the stick file writes it
    std::string output;
    std::vector<std::string> inputs;
    Grid grid;
    std::vector<Arc> arcs;
    std::vector<HeldEnergy> held;
    std::vector<PinCapacitance> capacitance;
    std::vector<LeakageState> leakage;
};

// the words of a line; a finite number read from a whole word; a number as result files write it
std::vector<std::string> split_words(const std::string& line);
bool read_number(const std::string& word, double& value);
std::string write_number(double value);

Result tabulate(const RunLog& log, const Setup& setup);

std::string result_text(const Result& result);
Result parse_result(const std::string& text, const std::string& origin);

}  // namespace whorl::charz
