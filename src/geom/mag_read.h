#pragma once

#include <string>
#include <utility>
#include <vector>

#include "geom/geom.h"

namespace whorl::geom {

// a Magic layout of the lambda cases: rectangles of the layers of mag_layers()
// and rlabel or flabel texts on metal1, with coordinates as written (lambda);
// a garbled line, an unknown layer, a subcell or a layout without shapes throws
Cell read_mag(const std::string& path);
Cell parse_mag(const std::string& text, const std::string& origin, const std::string& name);

// Magic layer name and the core layer that it is read into
const std::vector<std::pair<std::string, Layer>>& mag_layers();

}  // namespace whorl::geom
