#pragma once

#include <map>
#include <string>
#include <vector>

#include "views/liberty_read.h"

namespace whorl::views {

// an element line of a SPICE deck, names in lower case; for an instance,
// nets holds its nets and cell its subcircuit
struct DeckElement {
    std::string name;
    std::vector<std::string> words;
    std::vector<std::string> nets;
    std::string cell;
    int line = 0;

    bool instance() const { return !cell.empty(); }
};

// the element lines outside .control blocks; the first line is the title
std::vector<DeckElement> read_deck(const std::string& text, const std::string& origin);

// the ports of every .subckt of a netlist, by subcircuit name in lower case
std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::string& text, const std::string& origin);

// the net that stage number of a chain drives: a1 for chain a, a0_1 for chain
// a0, so that the chain a1 and stage 1 of chain a0 never share a name
std::string stage_net(const std::string& chain, int number);

// one measured stage on one edge of a chain bench
struct Stage {
    std::string chain;            // the chained input pin in lower case, "a" or "b0"
    int number = 0;               // its output net is stage_net(chain, number)
    std::string edge;             // "first" on the source's rise, "second" on its fall
    std::string cell;
    std::string input;            // the chained pin
    std::string output;
    std::string when;             // the condition of the timing group read
    bool rises = false;           // the stage's output edge
    double load_ff = 0;           // Liberty capacitance of the pins driven
    double slew_ps = 0;           // input slew, 20 % to 80 %
    double simulated_ps = 0;
    double liberty_ps = 0;

    std::string figure() const { return stage_net(chain, number) + "_" + edge; }
};

// stages 1 up to the last whose output drives another cell, each on both
// edges, with their cells, pins, side states, edges and loads; every stage,
// stage 0 included, must be chained through the pin that names the chain
std::vector<Stage> chain_stages(const std::vector<DeckElement>& deck, const std::map<std::string, std::vector<std::string>>& ports,
                                const Library& library, const std::string& chain);

// a figure "name = number" printed exactly once in a run log, and its line
double read_figure(const std::string& log, const std::string& name, const std::string& origin, int* line = nullptr);

// the corner of a bench run, from the title line that signoff gives the deck
// ("Circuit: * run at tt, 1.8 v, 25 c" in the log) and from ngspice's own
// "Doing analysis at TEMP = 25" lines, which must agree
std::string log_corner(const std::string& log, const std::string& origin);

// the delay of a table at a slew and load in ps, bilinear between its points;
// throws where either lies outside the table
double liberty_delay_ps(const LibertyTable& table, double slew_ps, double load_ff, const std::string& what);

// the stages' delays and slews from the log and their delays from Liberty;
// a delay that is not above zero is a broken measurement and throws
void measure_stages(std::vector<Stage>& stages, const Library& library, const std::string& log, const std::string& origin);

// the simulated delay's excess over Liberty's, in percent of Liberty's delay
// or of floor_ps where that is greater
double excess_pct(double simulated_ps, double liberty_ps, double floor_ps);

struct ChainBound {
    double excess_pct = 0;        // the greatest excess of any stage
    double shortfall_pct = 0;     // the greatest shortfall, Liberty slower than the simulation
};

ChainBound bound_chain(const std::vector<Stage>& stages, double floor_ps);

inline constexpr const char* stagebound_usage =
    "whorl stagebound --lib LIB --deck DECK --cells SPICE --log LOG --chain NAME ... [--floor-ps PS]";
int stagebound_main(const std::vector<std::string>& args);

}  // namespace whorl::views
