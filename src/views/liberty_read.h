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

// the process, voltage and temperature that a library states, with the line of each
struct OperatingPoint {
    double process = 0;
    double voltage = 0;         // V
    double temperature = 0;     // C
    int process_line = 0;       // 0 where the value is not given
    int voltage_line = 0;
    int temperature_line = 0;
};

struct Library {
    std::string name;
    std::string path;
    std::string first_comment;  // the text of a comment that opens the file, if any
    double nom_voltage = 0;
    double nom_temperature = 0;
    int line = 0;
    OperatingPoint nominal;     // nom_process, nom_voltage and nom_temperature
    OperatingPoint conditions;  // the operating_conditions group that default_operating_conditions names
    std::string conditions_name;
    std::vector<LibertyCell> cells;

    const LibertyCell* cell(const std::string& name) const;
};

// throws std::runtime_error("ORIGIN:LINE: message") on a garbled or
// truncated file, a table whose values do not fill its indices, a number
// that does not parse or a unit that is not known
Library parse_liberty(const std::string& text, const std::string& origin);
Library read_liberty(const std::string& path);

// the corner of the project (tt_025C_1v80 or ss_100C_1v60) at the voltage and
// temperature that the library states; throws "ORIGIN:LINE: message" where the
// nominal values and the default operating conditions are missing, disagree or
// are at no corner of the project
std::string library_corner(const Library& library);

// throws unless the library is at corner, naming the file, both corners and
// use (the option or the run that needs the corner)
void require_corner(const Library& library, const std::string& corner, const std::string& use);

// the index of the axis point nearest target; of two at the same distance, the lower
size_t nearest_index(const std::vector<double>& axis, double target);

// a path as files name it: $FLOW_HOME and $PDK_ROOT folded back into their variables
std::string shown_path(const std::string& path);

}  // namespace whorl::views
