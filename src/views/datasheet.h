#pragma once

#include <map>
#include <string>
#include <vector>

#include "charz/compare.h"
#include "stick/stick.h"
#include "views/liberty_read.h"

namespace whorl::views {

// the nearest kit cell, and the width in sites of the smallest kit netlist of
// the function where one is given (0 where not)
struct KitPeer {
    std::string cell;
    std::string kit_cell;
    int netlist_sites = 0;
};

const KitPeer& kit_peer(const std::string& cell);

// transistors of a CDL subcircuit by model, without the sky130_fd_pr__ prefix
std::map<std::string, int> count_transistors(const std::string& text, const std::string& cell, const std::string& origin);

// an arc's figures at one slew and load: the slowest side state for delay and
// transition, and the largest energy of an output rise plus fall in one side
// state (ns, pJ). Characterisers split the load's charge between the two edges
// in different ways, but the sum holds only the cell's own energy.
struct ArcFigures {
    std::string input;
    double delay_rise = 0;
    double delay_fall = 0;
    double transition_rise = 0;
    double transition_fall = 0;
    double cycle_energy = 0;
    bool has_energy = false;
};

std::vector<ArcFigures> arc_figures(const LibertyCell& cell, const std::string& output, const std::vector<std::string>& inputs,
                                    double slew_ns, double load_pf);

// the sources of one cell's datasheet, read
struct CellSources {
    stick::StickCell stick;
    std::string cdl_path;
    std::map<std::string, int> transistors;
    std::string lef_path;
    std::string lef_command;
    double width_um = 0;
    std::string topology_path;
    std::string topology;       // reStructuredText, kept as it is written
    // both cells simulated in one deck by whorl compare, at each corner
    charz::Comparison tt_comparison, ss_comparison;
    std::string tt_comparison_path, ss_comparison_path;
};

struct LibrarySources {
    Library tt;
    Library ss;
    Library kit;
    std::string kit_lef_path;
    std::string kit_lef_text;
};

CellSources read_cell_sources(const std::string& stick_path, const std::vector<std::string>& cdl_paths,
                              const std::vector<std::string>& lef_paths);
// the datasheet's topology fragment; throws on a missing file or one without text
void read_topology(CellSources& cell, const std::string& path);
// the comparisons with the kit's cell at tt and ss, out of the files given; throws on a
// missing or garbled file, one of another corner, and a cell that none or two of them hold
void read_comparisons(CellSources& cell, const std::vector<std::string>& tt_paths, const std::vector<std::string>& ss_paths);
LibrarySources read_library_sources(const std::string& tt_path, const std::string& ss_path, const std::string& kit_path,
                                    const std::string& kit_lef_path);

// the reStructuredText pages; command goes into the first line
std::string write_datasheet(const CellSources& cell, const LibrarySources& libraries, const std::string& command);
std::string write_library_page(const std::vector<CellSources>& cells, const LibrarySources& libraries, const std::string& command);

inline constexpr const char* datasheet_usage =
    "whorl datasheet --stick STICK --cdl CDL --lef LEF --topology RST --lib-tt LIB --lib-ss LIB --kit-lib LIB --kit-lef LEF"
    " --compare-tt CMP --compare-ss CMP --out RST";
int datasheet_main(const std::vector<std::string>& args);
inline constexpr const char* library_usage =
    "whorl library --lib-tt LIB --lib-ss LIB --kit-lib LIB --kit-lef LEF"
    " (--stick STICK --cdl CDL --lef LEF --compare-tt CMP --compare-ss CMP) ... --out RST";
int library_main(const std::vector<std::string>& args);

}  // namespace whorl::views
