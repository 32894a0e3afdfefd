#pragma once

#include <string>
#include <vector>

#include "charz/deck.h"
#include "charz/result.h"

namespace whorl::charz {

struct LibraryCell {
    Result result;
    double area = 0;   // um2
};

// the larger value at every point; the tables must share their shape
Table slowest(const std::vector<const Table*>& tables);

// SIZE width times height of the named macro
double lef_area(const std::string& text, const std::string& cell, const std::string& origin);

std::string footprint_of(const std::string& cell);

std::string liberty_text(const std::vector<LibraryCell>& cells, const Corner& corner, const std::string& command);

}  // namespace whorl::charz
