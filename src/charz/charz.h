#pragma once

#include <string>
#include <vector>

namespace whorl::charz {

inline constexpr const char* char_usage =
    "whorl char --cell CELL --corner CORNER --netlist SPICE --stick STICK --out FOLDER"
    " [--slews NS,NS,...] [--loads PF,PF,...] [--settle-scale FACTOR]";
int char_main(const std::vector<std::string>& args);

inline constexpr const char* liberty_usage = "whorl liberty --corner CORNER --out LIB [--lef PATTERN] RESULT ...";
int liberty_main(const std::vector<std::string>& args);

// the ports of .subckt CELL in a SPICE netlist
std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell, const std::string& origin);

}  // namespace whorl::charz
