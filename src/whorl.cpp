#include <csignal>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "charz/charz.h"
#include "charz/compare.h"
#include "check/check.h"
#include "extract/extract.h"
#include "stick/compact.h"
#include "views/datasheet.h"
#include "views/lef.h"
#include "views/output.h"
#include "views/stagebound.h"
#include "views/verilog.h"
#include "views/width.h"

namespace {

struct Subcommand {
    std::string name;
    const char* usage;
    int (*run)(const std::vector<std::string>&);
};

const std::vector<Subcommand> subcommands = {
    {"compact", whorl::stick::compact_usage, whorl::stick::compact_main},
    {"check", whorl::check::check_usage, whorl::check::check_main},
    {"extract", whorl::extract::extract_usage, whorl::extract::extract_main},
    {"lef", whorl::views::lef_usage, whorl::views::lef_main},
    {"width", whorl::views::width_usage, whorl::views::width_main},
    {"char", whorl::charz::char_usage, whorl::charz::char_main},
    {"liberty", whorl::charz::liberty_usage, whorl::charz::liberty_main},
    {"compare", whorl::charz::compare_usage, whorl::charz::compare_main},
    {"verilog", whorl::views::verilog_usage, whorl::views::verilog_main},
    {"datasheet", whorl::views::datasheet_usage, whorl::views::datasheet_main},
    {"library", whorl::views::library_usage, whorl::views::library_main},
    {"stagebound", whorl::views::stagebound_usage, whorl::views::stagebound_main},
};

void print_usage(std::ostream& out)
{
    const char* lead = "usage: ";
    for (const auto& subcommand : subcommands) {
        out << lead << subcommand.usage << "\n";
        lead = "       ";
    }
}

bool is_help(const std::string& word) { return word == "--help" || word == "-h"; }

}  // namespace

int main(int argc, char** argv)
{
    // a file-size limit then fails the write, which cleans up, instead of ending the run mid-write
    std::signal(SIGXFSZ, SIG_IGN);

    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::cerr << "whorl: no subcommand given\n";
        print_usage(std::cerr);
        return 2;
    }
    if (is_help(words[0])) {
        print_usage(std::cout);
        return 0;
    }

    const Subcommand* subcommand = nullptr;
    for (const auto& candidate : subcommands)
        if (candidate.name == words[0]) subcommand = &candidate;
    if (!subcommand) {
        std::cerr << "whorl: unknown subcommand '" << words[0] << "'\n";
        print_usage(std::cerr);
        return 2;
    }

    std::vector<std::string> args(words.begin() + 1, words.end());
    if (!args.empty() && is_help(args[0])) {
        std::cout << "usage: " << subcommand->usage << "\n";
        return 0;
    }
    try {
        return subcommand->run(args);
    } catch (const whorl::views::UsageError& error) {
        std::cerr << "whorl " << subcommand->name << ": " << error.what() << "\nusage: " << subcommand->usage << "\n";
    } catch (const std::exception& error) {
        std::cerr << "whorl " << subcommand->name << ": " << error.what() << "\n";
    }
    return 2;
}
