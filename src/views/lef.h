#pragma once

#include <string>
#include <vector>

namespace whorl::views {

inline constexpr const char* lef_usage = "whorl lef --rules RULES --stick STICK --gds GDS --out LEF";
int lef_main(const std::vector<std::string>& args);

}  // namespace whorl::views
