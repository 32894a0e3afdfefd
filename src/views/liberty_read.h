#pragma once

#include <string>
#include <vector>

namespace whorl::views {

// a lookup table in ns and pF: values[slew * loads.size() + load]; an axis
// the table does not depend on is empty and counts as one point
struct LibertyTable {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<double> values;
    int line = 0;

    bool present() const { return !values.empty(); }
    double at(size_t slew, size_t load) const;
    // bilinear between the table's points; throws outside its range
    double interpolate(double slew_ns, double load_pf) const;
};

struct TimingGroup {
    std::string related_pin;
    std::string timing_sense;   // positive_unate, negative_unate or non_unate
    std::string timing_type;    // empty for combinational
    std::string when;
    LibertyTable cell_rise;     // ns
    LibertyTable cell_fall;
    LibertyTable rise_transition;
    LibertyTable fall_transition;
    int line = 0;
};

struct InternalPower {
    std::string related_pin;    // empty on an input pin's own energy
    std::string when;
    LibertyTable rise_power;    // pJ
    LibertyTable fall_power;
    int line = 0;
};

struct LibertyPin {
    std::string name;
    std::string direction;
    std::string function;
    double capacitance = 0;     // pF
    bool has_capacitance = false;
    std::vector<TimingGroup> timing;
    std::vector<InternalPower> power;
    int line = 0;
};

struct LeakageState {
    std::string when;
    double value = 0;           // nW
};

struct LibertyCell {
    std::string name;
    double area = 0;            // um2
    std::string footprint;
    double cell_leakage = 0;    // nW
    std::vector<LeakageState> leakage;
    std::vector<std::string> pg_pins;
    std::vector<LibertyPin> pins;
    int line = 0;

    const LibertyPin* pin(const std::string& name) const;
};

struct Library {
    std::string name;
    std::string path;
    std::string first_comment;  // the text of a comment that opens the file, if any
    double nom_voltage = 0;
    double nom_temperature = 0;
    std::vector<LibertyCell> cells;

    const LibertyCell* cell(const std::string& name) const;
};

// throws std::runtime_error("ORIGIN:LINE: message") on a garbled or
// truncated file, a table whose values do not fill its indices, a number
// that does not parse or a unit that is not known
Library parse_liberty(const std::string& text, const std::string& origin);
Library read_liberty(const std::string& path);

// the index of the axis point nearest target; of two at the same distance, the lower
size_t nearest_index(const std::vector<double>& axis, double target);

// a path as files name it: $FLOW_HOME and $PDK_ROOT folded back into their variables
std::string shown_path(const std::string& path);

}  // namespace whorl::views
