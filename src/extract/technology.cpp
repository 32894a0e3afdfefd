#include "extract/technology.h"

#include <stdexcept>

#include "rules/rules.h"

namespace whorl::extract {

using geom::Layer;

namespace {

Technology make_sky130()
{
    Technology tech;
    tech.name = "sky130";
    tech.unit_name = "um";
    tech.unit = 1000;
    tech.nfet_model = "sky130_fd_pr__nfet_01v8";
    tech.pfet_model = "sky130_fd_pr__pfet_01v8";
    tech.wires = {Layer::li1, Layer::met1};
    tech.has_tap = true;
    tech.cuts = {
        {Layer::licon1, {Layer::diff, Layer::tap, Layer::poly}, Layer::li1},
        {Layer::mcon, {Layer::li1}, Layer::met1},
    };
    tech.labels = {
        {Layer::li1_label, Layer::li1},     {Layer::li1_pin, Layer::li1},
        {Layer::li1, Layer::li1},           {Layer::met1_label, Layer::met1},
        {Layer::met1_pin, Layer::met1},     {Layer::met1, Layer::met1},
        {Layer::nwell_label, Layer::nwell}, {Layer::nwell_pin, Layer::nwell},
        {Layer::pwell_label, Layer::pwell}, {Layer::pwell_pin, Layer::pwell},
    };
    tech.ignored = {Layer::nsdm,   Layer::psdm,    Layer::npc,         Layer::areaid_sc,
                    Layer::pr_boundary, Layer::li1_pin, Layer::met1_pin, Layer::nwell_pin,
                    Layer::pwell_pin};
    tech.well_bulk = true;
    tech.compare_bulk = true;
    tech.supplies = {"VPWR", "VGND"};
    return tech;
}

// The lambda cases draw one lambda as one layout unit. Their layout has no well or
// substrate taps, so the bulk is tied to the supplies by name and left out of the comparison.
Technology make_scmos()
{
    Technology tech;
    tech.name = "scmos";
    tech.unit_name = "lambda";
    tech.unit = 1;
    tech.nfet_model = "nmos";
    tech.pfet_model = "pmos";
    tech.wires = {Layer::met1};
    tech.has_tap = false;
    tech.cuts = {{Layer::licon1, {Layer::diff, Layer::poly}, Layer::met1}};
    tech.labels = {{Layer::met1_label, Layer::met1}, {Layer::met1, Layer::met1}};
    tech.ignored = {Layer::nsdm, Layer::psdm, Layer::pr_boundary};
    tech.well_bulk = false;
    tech.nfet_bulk = "GND";
    tech.pfet_bulk = "VDD";
    tech.compare_bulk = false;
    tech.supplies = {"VDD", "GND"};
    return tech;
}

}  // namespace

const Technology& technology(const std::string& name)
{
    static const Technology sky130 = make_sky130();
    static const Technology scmos = make_scmos();
    if (name == sky130.name) return sky130;
    if (name == scmos.name) return scmos;
    throw std::runtime_error("unknown technology '" + name + "' (sky130 or scmos)");
}

std::string technology_of_rules(const std::string& path) { return rules::Table::load(path).technology(); }

}  // namespace whorl::extract
