#pragma once

#include <string>
#include <vector>

#include "extract/technology.h"
#include "geom/geom.h"

namespace whorl::extract {

struct Net {
    std::string name;
    std::vector<std::string> labels;  // layout only: every text found on the net
    geom::Coord diffusion_area = 0;   // layout only: diffusion outside the channels, in layout units squared
};

struct Device {
    std::string name;
    std::string model;
    int drain = -1;
    int gate = -1;
    int source = -1;
    int bulk = -1;
    geom::Coord width = 0;   // layout units
    geom::Coord length = 0;
    geom::Rect box;          // layout only: the gate's bounding box
    geom::Coord area = 0;    // layout only: poly over diffusion
};

struct Circuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Net> nets;
    std::vector<Device> devices;
    std::vector<std::string> notes;  // layout only: labels that name no shape

    int net(const std::string& name) const;  // -1 where there is none
};

// the subcircuit named cell_name, else the file's only one; sizes are converted to
// layout units; anything the reader does not know throws
Circuit read_cdl(const std::string& path, const Technology& tech, const std::string& cell_name = "");
Circuit parse_cdl(const std::string& text, const std::string& origin, const Technology& tech,
                  const std::string& cell_name = "");

std::string format_length(geom::Coord value, const Technology& tech);

// one .subckt with an M line a device; the first line is a comment naming the command
std::string spice_text(const Circuit& circuit, const Technology& tech, const std::string& command);

}  // namespace whorl::extract
