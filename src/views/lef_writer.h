#pragma once

#include <string>

#include "geom/geom.h"
#include "rules/rules.h"
#include "stick/stick.h"

namespace whorl::views {

// the template values that an abstract needs, in nm
struct LefTemplate {
    geom::Coord cell_height = 0;
    geom::Coord site_width = 0;
    geom::Coord track_x0 = 0;
    geom::Coord track_x_pitch = 0;
    geom::Coord track_y0 = 0;
    geom::Coord track_y_pitch = 0;
    geom::Coord li_width = 0;
    geom::Coord vgnd_met1_y0 = 0;
    geom::Coord vgnd_met1_y1 = 0;
    geom::Coord vpwr_met1_y0 = 0;
    geom::Coord vpwr_met1_y1 = 0;
    std::string site = "unit";
    std::string technology = "sky130";  // the extractor's, for the antenna areas
};

LefTemplate lef_template(const rules::Table& rules);

// the LEF text of one cell; command goes into the first line as a comment.
// throws std::runtime_error naming the cell for a missing label or outline,
// a label on no li1 shape, a pin off every track crossing, two ports joined,
// a rail short of the template, an input that gates no device or an output
// that touches no diffusion
std::string write_lef(const geom::Cell& cell, const stick::StickCell& stick, const LefTemplate& grid,
                      const std::string& command);

}  // namespace whorl::views
