#pragma once

#include <string>
#include <vector>

#include "extract/netlist.h"
#include "extract/technology.h"
#include "geom/geom.h"

namespace whorl::extract {

// Devices and nets of a layout. Throws for an empty layout, a layout without a device,
// a shape on a layer that the technology does not know, and a text on no net layer.
Circuit extract(const geom::Cell& cell, const Technology& tech);

// returns 0 on a match (or with no CDL) and 1 on a mismatch; an input that cannot be read throws
inline constexpr const char* extract_usage =
    "whorl extract --rules RULES (--gds GDS | --mag LAMBDA_CASE.mag) [--cdl CDL] [--stick STICK] [--spice OUT]"
    " [--report OUT] [--tech NAME]";
int extract_main(const std::vector<std::string>& args);

}  // namespace whorl::extract
