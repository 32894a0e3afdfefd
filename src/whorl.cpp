#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "stick/compact.h"
#include "views/lef.h"
#include "views/width.h"

namespace {

int usage()
{
    std::cerr << "usage: whorl compact --rules RULES --stick STICK --gds GDS --mag MAG [--report FILE]\n"
                 "       whorl lef --rules RULES --stick STICK --gds GDS --out LEF\n"
                 "       whorl width --limits LIMITS --lef LEF --cell CELL\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) return usage();
    std::string command = argv[1];
    std::vector<std::string> args(argv + 2, argv + argc);
    try {
        if (command == "compact") return whorl::stick::compact_main(args);
        if (command == "lef") return whorl::views::lef_main(args);
        if (command == "width") return whorl::views::width_main(args);
    } catch (const std::exception& error) {
        std::cerr << "whorl " << command << ": " << error.what() << "\n";
        return 1;
    }
    return usage();
}
