#pragma once

#include <string>

#include "geom/geom.h"

namespace whorl::geom {

// a Magic layout of the sky130A technology, with the implant and npc bands
// recorded as mask hints so that Magic writes them back as drawn
void write_mag(const Cell& cell, const std::string& path);

}  // namespace whorl::geom
