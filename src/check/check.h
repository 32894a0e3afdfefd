#pragma once

#include <string>
#include <vector>

#include "geom/geom.h"
#include "rules/rules.h"

namespace whorl::check {

enum class Kind {
    width,                    // least width of each shape
    space,                    // between shapes of a layer, or of two layers
    enclosure,                // of layer by other, on every side
    enclosure_one_direction,  // of layer by other, on both sides of x or of y
    extension,                // of other past the edges of layer where across ends
    size,                     // every shape exactly a square of the rule
    area,                     // least area of each shape
};

struct Check {
    Kind kind;
    std::string layer;
    std::string other;        // second layer of a spacing, enclosing layer, extending layer
    std::string across;       // extension only
    std::string key;          // rule table key
    bool touching_ok = false; // two-layer spacing only
};

// the checks that run on a table of the technology
const std::vector<Check>& checks_for(const std::string& technology);

// the layer names that checks of the technology may use
std::vector<std::string> layer_names(const std::string& technology);

struct Violation {
    std::string rule;         // the kit's rule name from the table
    std::string key;
    std::string layers;       // the layer, or layer,other
    double measured = 0;      // in the table's unit, squared for an area
    long long limit = 0;
    bool area = false;
    geom::Rect box;
};

struct Report {
    std::string unit;         // nm or lambda
    std::vector<Violation> violations;
};

// throws std::runtime_error for an empty layout, an unknown layer or a key missing from the table
Report run(const geom::Cell& cell, const rules::Table& table);
Report run(const geom::Cell& cell, const rules::Table& table, const std::vector<Check>& checks);

// one line per violation, then "N errors"
std::string format(const Report& report);
std::string format(const Violation& violation, const std::string& unit);

// 0 without violations, 1 with any; unusable input throws
inline constexpr const char* check_usage = "whorl check --rules RULES (--gds GDS | --mag LAMBDA_CASE.mag) [--report FILE]";
int check_main(const std::vector<std::string>& args);

}  // namespace whorl::check
