#pragma once

#include <string>
#include <vector>

namespace whorl::views {

// whorl lef --rules RULES --stick STICK --gds GDS --out LEF
int lef_main(const std::vector<std::string>& args);

}  // namespace whorl::views
