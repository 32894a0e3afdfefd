#pragma once

#include <string>

namespace whorl::views {

// writes a whole file, making its folder; a failed write leaves no partial file
void write_output(const std::string& path, const std::string& text);

}  // namespace whorl::views
