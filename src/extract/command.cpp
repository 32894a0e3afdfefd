#include <algorithm>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>

#include "extract/compare.h"
#include "extract/extract.h"
#include "geom/gds.h"
#include "geom/mag_read.h"
#include "stick/stick.h"
#include "views/output.h"

namespace whorl::extract {

int extract_main(const std::vector<std::string>& args)
{
    try {
        std::map<std::string, std::string> options;
        const std::vector<std::string> known = {"--rules", "--gds", "--mag", "--cdl",
                                                "--stick", "--spice", "--report", "--tech"};
        if (args.size() % 2 != 0) throw std::runtime_error("options come in pairs");
        for (size_t i = 0; i < args.size(); i += 2) {
            if (std::find(known.begin(), known.end(), args[i]) == known.end())
                throw std::runtime_error("unknown option " + args[i]);
            if (options.count(args[i])) throw std::runtime_error(args[i] + " given twice");
            options[args[i]] = args[i + 1];
        }
        if (!options.count("--rules")) throw std::runtime_error("--rules is required");
        if (options.count("--gds") == options.count("--mag")) throw std::runtime_error("give exactly one of --gds and --mag");
        if (options.count("--stick") && !options.count("--cdl")) throw std::runtime_error("--stick needs --cdl");

        std::string tech_name = options.count("--tech") ? options["--tech"] : technology_of_rules(options["--rules"]);
        const Technology& tech = technology(tech_name);
        geom::Cell cell = options.count("--gds") ? geom::read_gds(options["--gds"]) : geom::read_mag(options["--mag"]);
        Circuit layout = extract(cell, tech);

        // the stick file gives the kit's port order, and it must describe this cell
        std::vector<std::string> port_order;
        if (options.count("--stick")) {
            stick::StickCell stick = stick::parse_file(options["--stick"]);
            if (stick.name != cell.name)
                throw std::runtime_error(options["--stick"] + ": cell " + stick.name + ", where the layout's cell is " +
                                         cell.name);
            port_order = stick.ports;
        }

        std::string command = "whorl extract";
        for (const auto& arg : args) command += " " + arg;

        if (!options.count("--cdl")) {
            std::sort(layout.ports.begin(), layout.ports.end());
            std::string spice = spice_text(layout, tech, command);
            if (options.count("--spice")) views::write_output(options["--spice"], spice);
            else std::cout << spice;
            std::cout << "extracted " << layout.name << ": " << layout.devices.size() << " devices\n";
            return 0;
        }

        Circuit schematic = read_cdl(options["--cdl"], tech, cell.name);
        Comparison comparison = compare(schematic, layout, tech, port_order);
        layout.ports = schematic.ports;
        if (options.count("--spice")) views::write_output(options["--spice"], spice_text(layout, tech, command));
        std::string report = report_text(comparison, schematic, layout);
        if (options.count("--report")) views::write_output(options["--report"], "# " + command + "\n" + report);
        std::cout << report;
        return comparison.match ? 0 : 1;
    } catch (const std::exception& error) {
        std::cerr << "whorl extract: " << error.what() << "\n";
        return 2;
    }
}

}  // namespace whorl::extract
