#pragma once

#include <sstream>
#include <string>
#include <vector>

#include "charz/logic.h"

namespace whorl::charz {

struct Corner {
    std::string name;
    std::string process;     // section of the kit's combined model library
    double vdd = 0;          // V
    double temp = 0;         // C
    double settle = 1;       // scale of the settling time after each edge
};

const std::vector<Corner>& corners();
const Corner& find_corner(const std::string& name);

// the run stops this long after the second edge's window ends, in s
constexpr double stop_margin = 2e-11;
// the part of a straight ramp from rail to rail that its 20 % to 80 % slew takes
constexpr double slew_of_ramp = 0.6;

struct Grid {
    std::vector<double> slews;   // ns, 20 % to 80 %
    std::vector<double> loads;   // pF
};

// the drive from the name's last "_N", 1 for xor2_1
int drive_of(const std::string& cell);
Grid default_grid(const Corner& corner, int drive);

struct Setup {
    std::string cell;
    Corner corner;
    std::string function;                // as the stick file writes it
    std::string output;
    std::vector<std::string> inputs;
    std::vector<std::string> ports;      // the netlist's order
    std::vector<SideState> states;
    Grid grid;
    std::string netlist;                 // as the deck includes it, from the run folder
    std::string command;                 // the command that wrote the deck
    double settle_scale = 1;             // times the corner's own

    std::vector<const SideState*> sensitising() const;
    std::vector<const SideState*> held() const;
};

std::string deck_text(const Setup& setup);
std::string spiceinit_text();

// lower case, as ngspice names nodes and vectors
std::string lower(std::string text);

// stops when $PDK_ROOT holds no combined models or ngspice is not on PATH
void require_simulator();

// writes deck.sp and .spiceinit into folder and runs ngspice there, its log in run.log;
// the caller reads the log before it judges the status, which holds ngspice's exit
struct NgspiceRun {
    int status = 0;
    double seconds = 0;
    std::string deck;
    std::string log;
};
NgspiceRun run_ngspice(const std::string& folder, const std::string& deck);

// the kit's combined models, under $PDK_ROOT
inline constexpr const char* models_path = "sky130A/libs.tech/combined/sky130.lib.spice";
std::string models_text(const Corner& corner);
std::string options_text();

// pieces of a deck, shared by the characterisation and the comparison with the kit
std::string spice_number(double value);
std::string node_of(const std::string& port);
std::string source_of(const std::string& input);
std::string constant(const std::string& source, bool level, double vdd);

struct Edge {
    std::string input_word;    // rise or fall, of the input
    std::string output_word;   // of the output
};

// the output node and supply source that one cell's measures name, and the
// tag that ends the name of every vector measured for it
struct Probe {
    std::string output;
    std::string supply;
    std::string tag;
};

void measure_edge(std::ostringstream& deck, double vdd, const std::string& input_node, const std::string& input_source,
                  const Probe& probe, int number_of_edge, const Edge& edge, bool timed);
// the window times of one transient, for a pwl source and a load given as the deck writes it
void edge_times(std::ostringstream& deck, const Setup& setup, const std::string& source, const std::string& load);

}  // namespace whorl::charz
