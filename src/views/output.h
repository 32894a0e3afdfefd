#pragma once

#include <string>

namespace whorl::views {

// reads a whole file; one that can't be opened or read throws
std::string read_input(const std::string& path);

// writes a whole file, making its folder; a failed write leaves no partial file
void write_output(const std::string& path, const std::string& text);

}  // namespace whorl::views
