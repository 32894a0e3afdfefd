#pragma once

#include <string>
#include <vector>

#include "geom/geom.h"
#include "rules/rules.h"
#include "stick/stick.h"

namespace whorl::stick {

struct CompactReport {
    int sites = 0;            // sites of the drawn cell
    int least_sites = 0;      // least that the columns and margins need
    geom::Coord reached = 0;  // nm from the left edge to the right margin, before pin extensions
    geom::Coord reached_with_pins = 0;
};

geom::Cell compact(const StickCell& stick, const rules::Table& rules, CompactReport& report);

inline constexpr const char* compact_usage = "whorl compact --rules RULES --stick STICK --gds GDS --mag MAG [--report FILE]";
int compact_main(const std::vector<std::string>& args);

}  // namespace whorl::stick
