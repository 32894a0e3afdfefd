#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/charz.h"
#include "check/check.h"
#include "extract/extract.h"
#include "stick/compact.h"
#include "views/datasheet.h"
#include "views/lef.h"
#include "views/stagebound.h"
#include "views/verilog.h"
#include "views/width.h"

namespace {

int usage()
{
    std::cerr << "usage: whorl compact --rules RULES --stick STICK --gds GDS --mag MAG [--report FILE]\n"
                 "       whorl check --rules RULES (--gds GDS | --mag MAG) [--report FILE]\n"
                 "       whorl extract --rules RULES (--gds GDS | --mag MAG) [--cdl CDL] [--spice OUT] [--report OUT]\n"
                 "       whorl lef --rules RULES --stick STICK --gds GDS --out LEF\n"
                 "       whorl width --limits LIMITS --lef LEF --cell CELL\n"
                 "       whorl char --cell CELL --corner CORNER --netlist SPICE --stick STICK --out FOLDER\n"
                 "       whorl liberty --corner CORNER --out LIB [--lef PATTERN] FOLDER ...\n"
                 "       whorl verilog --lib LIB --stick STICK --out V\n"
                 "       whorl datasheet --stick STICK --cdl CDL --lef LEF --lib-tt LIB --lib-ss LIB --kit-lib LIB --kit-lef LEF --out RST\n"
                 "       whorl library --lib-tt LIB --lib-ss LIB --kit-lib LIB --kit-lef LEF (--stick STICK --cdl CDL --lef LEF) ... --out RST\n"
                 "       whorl stagebound --lib LIB --deck DECK --cells SPICE --log LOG --chain NAME ... [--floor-ps PS]\n";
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
        if (command == "verilog") return whorl::views::verilog_main(args);
        if (command == "datasheet") return whorl::views::datasheet_main(args);
        if (command == "library") return whorl::views::library_main(args);
        if (command == "stagebound") return whorl::views::stagebound_main(args);
        if (command == "check") return whorl::check::check_main(args);
        if (command == "extract") return whorl::extract::extract_main(args);
        if (command == "char") return whorl::charz::char_main(args);
        if (command == "liberty") return whorl::charz::liberty_main(args);
    } catch (const std::exception& error) {
        std::cerr << "whorl " << command << ": " << error.what() << "\n";
        return 1;
    }
    return usage();
}
