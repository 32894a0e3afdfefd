#pragma once

#include <string>

#include "geom/geom.h"

namespace whorl::geom {

// one top cell, database unit 1 nm; boxes as boundaries, labels as texts
void write_gds(const Cell& cell, const std::string& path);

// reads the top cell (or the named one) back: rectangles become boxes,
// other boundaries polygons, texts labels; unknown layers and shapes off
// the 5 nm grid throw
Cell read_gds(const std::string& path, const std::string& cell_name = "");

}  // namespace whorl::geom
