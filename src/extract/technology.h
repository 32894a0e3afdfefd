#pragma once

#include <string>
#include <vector>

#include "geom/geom.h"

namespace whorl::extract {

// a cut joins every shape of its lower layers that it overlaps to the shapes of its upper layer
struct Cut {
    geom::Layer cut;
    std::vector<geom::Layer> below;
    geom::Layer above;
};

// a text on layer names the net of the shape of target under it; pwell stands for the substrate
struct LabelLayer {
    geom::Layer layer;
    geom::Layer target;
};

struct Technology {
    std::string name;
    std::string unit_name;           // um or lambda, the unit of W and L in SPICE and CDL
    geom::Coord unit = 1;            // layout units in one unit_name
    std::string nfet_model;
    std::string pfet_model;
    std::vector<geom::Layer> wires;  // wiring layers above diffusion and poly
    bool has_tap = false;
    std::vector<Cut> cuts;
    std::vector<LabelLayer> labels;
    std::vector<geom::Layer> ignored;

    // bulk from the wells (the nwell's net, the substrate's net), or fixed net names
    bool well_bulk = true;
    std::string nfet_bulk;
    std::string pfet_bulk;
    bool compare_bulk = true;

    std::vector<std::string> supplies;  // nets written as the source where a device touches one
};

// sky130 or scmos; anything else throws
const Technology& technology(const std::string& name);

// the technology that the rule table names; a table that does not load throws
std::string technology_of_rules(const std::string& path);

}  // namespace whorl::extract
