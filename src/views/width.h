#pragma once

#include <string>
#include <vector>

namespace whorl::views {

struct WidthRow {
    std::string cell;
    double max_um = 0;
};

// the width rows (figure CELL.width_um with a max) of a limits file
std::vector<WidthRow> read_width_rows(const std::string& text, const std::string& origin);

struct LefSize {
    double width_um = 0;
    double height_um = 0;
};

// the SIZE of the named macro of a LEF file
LefSize read_lef_size(const std::string& text, const std::string& cell, const std::string& origin);
double read_lef_width(const std::string& text, const std::string& cell, const std::string& origin);

// compared in whole nm, so that a width exactly at the limit is met
bool width_met(double width_um, double max_um);

// 0 when the width is met, 1 when it is over
inline constexpr const char* width_usage = "whorl width --limits LIMITS --lef LEF --cell CELL";
int width_main(const std::vector<std::string>& args);

}  // namespace whorl::views
