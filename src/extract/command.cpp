#include <algorithm>
#include <iostream>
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
    const views::CommandLine options(extract_usage, args);
    if (options.has("--stick") && !options.has("--cdl")) throw views::UsageError("--stick needs --cdl");
    std::string tech_name = options.has("--tech") ? options.get("--tech") : technology_of_rules(options.get("--rules"));
    const Technology& tech = technology(tech_name);
    geom::Cell cell = options.has("--gds") ? geom::read_gds(options.get("--gds")) : geom::read_mag(options.get("--mag"));
    Circuit layout = extract(cell, tech);

    // the stick file gives the kit's port order, and it must describe this cell
    std::vector<std::string> port_order;
    if (options.has("--stick")) {
        stick::StickCell stick = stick::parse_file(options.get("--stick"));
        if (stick.name != cell.name)
            throw std::runtime_error(options.get("--stick") + ": cell " + stick.name + ", where the layout's cell is " +
                                     cell.name);
        port_order = stick.ports;
    }

    std::string command = "whorl extract";
    for (const auto& arg : args) command += " " + arg;

    if (!options.has("--cdl")) {
        std::sort(layout.ports.begin(), layout.ports.end());
        std::string spice = spice_text(layout, tech, command);
        if (options.has("--spice")) views::write_output(options.get("--spice"), spice);
        else std::cout << spice;
        std::cout << "extracted " << layout.name << ": " << layout.devices.size() << " devices\n";
        return 0;
    }

    Circuit schematic = read_cdl(options.get("--cdl"), tech, cell.name);
    Comparison comparison = compare(schematic, layout, tech, port_order);
    layout.ports = schematic.ports;
    if (options.has("--spice")) views::write_output(options.get("--spice"), spice_text(layout, tech, command));
    std::string report = report_text(comparison, schematic, layout);
    if (options.has("--report")) views::write_output(options.get("--report"), "# " + command + "\n" + report);
    std::cout << report;
    return comparison.match ? 0 : 1;
}

}  // namespace whorl::extract
