#include <algorithm>
#include <cctype>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>

#include "charz/charz.h"
#include "charz/deck.h"
#include "charz/liberty.h"
#include "charz/result.h"
#include "stick/stick.h"
#include "views/output.h"

namespace whorl::charz {

namespace fs = std::filesystem;

namespace {


std::string upper(std::string text)
{
    for (auto& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::vector<double> number_list(const std::string& text, const std::string& name)
{
    std::vector<double> values;
    std::stringstream stream(text);
    std::string word;
    while (std::getline(stream, word, ',')) {
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || *end || !(value >= 0)) throw std::runtime_error(name + ": cannot read '" + word + "'");
        if (!values.empty() && value <= values.back()) throw std::runtime_error(name + " must rise");
        values.push_back(value);
    }
    if (values.empty()) throw std::runtime_error(name + " is empty");
    return values;
}

std::string command_line(const std::string& name, const std::vector<std::string>& args)
{
    std::string text = "whorl " + name;
    for (const auto& arg : args) text += " " + arg;
    return text;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& text, const std::string& cell, const std::string& origin)
{
    // continuation lines joined to the line before
    std::vector<std::string> cards;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line[0] == '+' && !cards.empty()) cards.back() += " " + line.substr(1);
        else cards.push_back(line);
    }

    std::vector<std::string> ports;
    bool found = false;
    for (const auto& card : cards) {
        std::istringstream words(card);
        std::string first, name, port;
        words >> first >> name;
        if (upper(first) != ".SUBCKT" || upper(name) != upper(cell)) continue;
        if (found) throw std::runtime_error(origin + ": .subckt " + cell + " is given twice");
        found = true;
        while (words >> port && port.find('=') == std::string::npos) ports.push_back(port);
    }
    if (!found) throw std::runtime_error(origin + ": no .subckt " + cell);
    return ports;
}

int char_main(const std::vector<std::string>& args)
{
    const views::CommandLine options(char_usage, args);
    const std::string cell = options.get("--cell");
    const Corner& corner = find_corner(options.get("--corner"));
    const std::string netlist = options.get("--netlist");
    const std::string out = options.get("--out");
    const stick::StickCell stick = stick::parse_file(options.get("--stick"));
    if (stick.name != cell) throw std::runtime_error("the stick file describes " + stick.name + ", not " + cell);

    Setup setup;
    setup.cell = cell;
    setup.corner = corner;
    setup.function = stick.function;
    setup.output = stick.output;
    setup.inputs = stick.inputs();
    setup.ports = subckt_ports(views::read_input(netlist), cell, netlist);
    std::vector<std::string> drawn = stick.ports, simulated = setup.ports;
    std::sort(drawn.begin(), drawn.end());
    std::sort(simulated.begin(), simulated.end());
    if (drawn != simulated) throw std::runtime_error(netlist + ": the ports of " + cell + " differ from the stick file's");
    setup.states = side_states(Function::parse(stick.function), setup.inputs);
    setup.grid = default_grid(corner, drive_of(cell));
    if (options.has("--slews")) setup.grid.slews = number_list(options.get("--slews"), "--slews");
    if (options.has("--loads")) setup.grid.loads = number_list(options.get("--loads"), "--loads");
    if (options.has("--settle-scale")) {
        setup.settle_scale = number_list(options.get("--settle-scale"), "--settle-scale").at(0);
        if (!(setup.settle_scale > 0)) throw std::runtime_error("--settle-scale must be above zero");
    }
    setup.command = command_line("char", args);

    // the kit's models and ngspice, before anything is written
    require_simulator();

    fs::create_directories(out);
    setup.netlist = fs::relative(fs::absolute(netlist), fs::absolute(out)).string();
    const std::string result_path = (fs::path(out) / (cell + ".char")).string();
    const NgspiceRun run = run_ngspice(out, deck_text(setup));

    RunLog log;
    try {
        log = read_log(views::read_input(run.log), setup);
    } catch (const std::exception& error) {
        throw std::runtime_error(std::string(error.what()) + "\nlog in " + run.log);
    }
    if (run.status != 0)
        throw std::runtime_error("ngspice exited with status " + std::to_string(run.status) + ", log in " + run.log);

    const Result result = tabulate(log, setup);
    views::write_output(result_path, result_text(result));
    const size_t points = setup.grid.slews.size() * setup.grid.loads.size();
    std::printf("%s %s: %zu side states by %zu points and %zu held edges by %zu slews, %.1f s, wrote %s\n",
                cell.c_str(), corner.name.c_str(), setup.sensitising().size(), points, setup.held().size(),
                setup.grid.slews.size(), run.seconds, result_path.c_str());
    return 0;
}

int liberty_main(const std::vector<std::string>& args)
{
    const views::CommandLine options(liberty_usage, args);
    const Corner& corner = find_corner(options.get("--corner"));
    const std::string out = options.get("--out");
    const std::string lef_pattern = options.has("--lef") ? options.get("--lef") : "build/views/{cell}/{cell}.lef";

    std::vector<LibraryCell> cells;
    for (const auto& given : options.arguments()) {
        std::string path = given;
        if (fs::is_directory(given)) {
            std::vector<std::string> found;
            for (const auto& entry : fs::directory_iterator(given))
                if (entry.path().extension() == ".char") found.push_back(entry.path().string());
            if (found.size() != 1) throw std::runtime_error(given + ": expected exactly one .char file");
            path = found.front();
        }
        LibraryCell cell;
        cell.result = parse_result(views::read_input(path), path);
        std::string lef = lef_pattern;
        for (size_t at; (at = lef.find("{cell}")) != std::string::npos;) lef.replace(at, 6, cell.result.cell);
        cell.area = lef_area(views::read_input(lef), cell.result.cell, lef);
        cells.push_back(cell);
    }

    views::write_output(out, liberty_text(cells, corner, command_line("liberty", args)));
    std::printf("wrote %s with %zu cells\n", out.c_str(), cells.size());
    return 0;
}

}  // namespace whorl::charz
