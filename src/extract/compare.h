#pragma once

#include <string>
#include <vector>

#include "extract/netlist.h"
#include "extract/technology.h"

namespace whorl::extract {

struct Comparison {
    bool match = false;
    std::vector<std::string> problems;  // one line each, starting with its kind (open, short, size, ...)
    std::vector<int> device_map;        // schematic device to layout device, -1 where missing
    int schematic_nets = 0;
    int layout_nets = 0;
    bool order_compared = false;        // a port order was given
};

// Labelled nets are matched by name and inner nets by structure. Series devices may
// be stacked in any order and source and drain are interchangeable. The schematic's
// name must be the layout's cell name, and its ports must be the layout's labels and
// follow port_order, the kit's order from the stick file (empty where none is given).
// Throws where the search runs past its trial count.
Comparison compare(const Circuit& schematic, const Circuit& layout, const Technology& tech,
                   const std::vector<std::string>& port_order = {});

std::string report_text(const Comparison& comparison, const Circuit& schematic, const Circuit& layout);

}  // namespace whorl::extract
