#pragma once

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

}  // namespace whorl::charz
