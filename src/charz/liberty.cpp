#include "charz/liberty.h"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <set>
#include <sstream>
#include <stdexcept>

#include "views/width.h"

namespace whorl::charz {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7f", value);
    return text;
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i]);
    return text;
}

std::string size_name(const Grid& grid)
{
    return std::to_string(grid.slews.size()) + "x" + std::to_string(grid.loads.size());
}

std::string placeholders(size_t count)
{
    std::string text;
    for (size_t i = 1; i <= count; ++i) text += (i > 1 ? ", " : "") + std::to_string(i);
    return text;
}

class Writer {
public:
    std::ostringstream out;

    void open(const std::string& head)
    {
        line(head + " {");
        ++depth_;
    }
    void close()
    {
        --depth_;
        line("}");
    }
    void line(const std::string& text) { out << std::string(4 * depth_, ' ') << text << "\n"; }
    void attribute(const std::string& key, const std::string& value) { line(key + " : " + value + ";"); }
    void quoted(const std::string& key, const std::string& value) { attribute(key, "\"" + value + "\""); }

    void table(const std::string& kind, const std::string& name, const Grid& grid, const Table& values)
    {
        open(kind + " (\"" + name + "\")");
        line("index_1 (\"" + list(grid.slews) + "\");");
        line("index_2 (\"" + list(grid.loads) + "\");");
        std::string text = "values (";
        for (size_t row = 0; row < values.size(); ++row) {
            text += "\"" + list(values[row]) + "\"";
            if (row + 1 < values.size()) {
                line(text + ", \\");
                text = "        ";
            }
        }
        line(text + ");");
        close();
    }

    void vector_table(const std::string& kind, const std::string& name, const std::vector<double>& index,
                      const std::vector<double>& values)
    {
        open(kind + " (\"" + name + "\")");
        line("index_1 (\"" + list(index) + "\");");
        line("values (\"" + list(values) + "\");");
        close();
    }

private:
    int depth_ = 0;
};

void write_timing(Writer& lib, const std::string& input, bool positive, const std::string& when, const Grid& grid,
                  const Table& cell_rise, const Table& rise_transition, const Table& cell_fall,
                  const Table& fall_transition)
{
    const std::string shape = "delay_template" + size_name(grid);
    lib.open("timing ()");
    lib.quoted("related_pin", input);
    lib.quoted("timing_sense", positive ? "positive_unate" : "negative_unate");
    lib.quoted("timing_type", "combinational");
    if (!when.empty()) lib.quoted("when", when);
    lib.table("cell_rise", shape, grid, cell_rise);
    lib.table("rise_transition", shape, grid, rise_transition);
    lib.table("cell_fall", shape, grid, cell_fall);
    lib.table("fall_transition", shape, grid, fall_transition);
    lib.close();
}

void write_cell(Writer& lib, const LibraryCell& entry)
{
    const Result& cell = entry.result;
    const Function function = Function::parse(cell.function);
    const Grid& grid = cell.grid;

    lib.open("cell (\"" + cell.cell + "\")");
    lib.attribute("area", number(entry.area));
    lib.quoted("cell_footprint", footprint_of(cell.cell));
    double mean = 0;
    for (const auto& leakage : cell.leakage) mean += leakage.power;
    lib.attribute("cell_leakage_power", number(mean / cell.leakage.size()));
    for (const auto& leakage : cell.leakage) {
        lib.open("leakage_power ()");
        lib.attribute("value", number(leakage.power));
        lib.quoted("when", leakage.when);
        lib.close();
    }

    // supplies and bodies as the kit's hs library declares them
    const std::pair<const char*, const char*> supplies[] = {
        {"VGND", "primary_ground"}, {"VNB", "primary_ground"}, {"VPB", "primary_power"}, {"VPWR", "primary_power"}};
    for (const auto& [name, type] : supplies) {
        lib.open(std::string("pg_pin (\"") + name + "\")");
        lib.quoted("pg_type", type);
        lib.quoted("voltage_name", name);
        lib.close();
    }

    for (const auto& input : cell.inputs) {
        auto pin = std::find_if(cell.capacitance.begin(), cell.capacitance.end(),
                                [&](const PinCapacitance& found) { return found.input == input; });
        if (pin == cell.capacitance.end()) throw std::runtime_error(cell.cell + ": no capacitance of " + input);
        lib.open("pin (\"" + input + "\")");
        lib.quoted("direction", "input");
        lib.attribute("capacitance", number((pin->rise + pin->fall) / 2));
        lib.attribute("rise_capacitance", number(pin->rise));
        lib.attribute("fall_capacitance", number(pin->fall));
        lib.attribute("max_transition", number(grid.slews.back()));
        lib.quoted("related_ground_pin", "VGND");
        lib.quoted("related_power_pin", "VPWR");
        for (const auto& held : cell.held) {
            if (held.input != input) continue;
            const std::string shape = "power_inputs_" + std::to_string(grid.slews.size());
            lib.open("internal_power ()");
            if (!held.when.empty()) lib.quoted("when", held.when);
            lib.vector_table("rise_power", shape, grid.slews, held.rise_power);
            lib.vector_table("fall_power", shape, grid.slews, held.fall_power);
            lib.close();
        }
        lib.close();
    }

    lib.open("pin (\"" + cell.output + "\")");
    lib.quoted("direction", "output");
    lib.quoted("function", function.liberty());
    lib.attribute("max_capacitance", number(grid.loads.back()));
    lib.quoted("power_down_function", "(!VPWR + VGND)");
    lib.quoted("related_ground_pin", "VGND");
    lib.quoted("related_power_pin", "VPWR");
    const std::string power_shape = "power_template" + size_name(grid);
    for (const auto& arc : cell.arcs) {
        lib.open("internal_power ()");
        lib.quoted("related_pin", arc.input);
        if (!arc.when.empty()) lib.quoted("when", arc.when);
        lib.table("rise_power", power_shape, grid, arc.rise_power);
        lib.table("fall_power", power_shape, grid, arc.fall_power);
        lib.close();
    }

    // one group for each side state, then for each input and sense one
    // without a condition that holds the slowest side state at every point
    for (const auto& input : cell.inputs) {
        for (bool positive : {true, false}) {
            std::vector<const Arc*> group;
            for (const auto& arc : cell.arcs)
                if (arc.input == input && arc.positive == positive) group.push_back(&arc);
            if (group.empty()) continue;
            for (const Arc* arc : group)
                write_timing(lib, input, positive, arc->when, grid, arc->cell_rise, arc->rise_transition,
                             arc->cell_fall, arc->fall_transition);
            if (group.size() == 1 && group.front()->when.empty()) continue;
            auto pick = [&](Table Arc::*member) {
                std::vector<const Table*> tables;
                for (const Arc* arc : group) tables.push_back(&(arc->*member));
                return slowest(tables);
            };
            write_timing(lib, input, positive, "", grid, pick(&Arc::cell_rise), pick(&Arc::rise_transition),
                         pick(&Arc::cell_fall), pick(&Arc::fall_transition));
        }
    }
    lib.close();
    lib.close();
}

}  // namespace

Table slowest(const std::vector<const Table*>& tables)
{
    if (tables.empty()) throw std::runtime_error("no table to take the slowest of");
    Table result = *tables.front();
    for (const Table* table : tables) {
        if (table->size() != result.size()) throw std::runtime_error("tables of different shapes");
        for (size_t row = 0; row < result.size(); ++row) {
            if ((*table)[row].size() != result[row].size()) throw std::runtime_error("tables of different shapes");
            for (size_t column = 0; column < result[row].size(); ++column)
                result[row][column] = std::max(result[row][column], (*table)[row][column]);
        }
    }
    return result;
}

double lef_area(const std::string& text, const std::string& cell, const std::string& origin)
{
    const auto size = views::read_lef_size(text, cell, origin);
    return size.width_um * size.height_um;
}

std::string footprint_of(const std::string& cell)
{
    auto underscore = cell.rfind('_');
    return "whorlgen_" + (underscore == std::string::npos ? cell : cell.substr(0, underscore));
}

std::string liberty_text(const std::vector<LibraryCell>& cells, const Corner& corner, const std::string& command)
{
    if (cells.empty()) throw std::runtime_error("no cell for the library");
    std::set<std::string> names;
    for (const auto& cell : cells) {
        if (cell.result.corner != corner.name)
            throw std::runtime_error(cell.result.cell + " was characterised at " + cell.result.corner + ", not " +
                                     corner.name);
        if (!names.insert(cell.result.cell).second) throw std::runtime_error(cell.result.cell + " is given twice");
    }

    Writer lib;
    lib.out << "/* " << command << " */\n";
    lib.open("library (\"whorlgen__" + corner.name + "\")");
    lib.line("technology (\"cmos\");");
    lib.quoted("delay_model", "table_lookup");
    lib.quoted("bus_naming_style", "%s[%d]");
    lib.quoted("time_unit", "1ns");
    lib.quoted("voltage_unit", "1V");
    lib.quoted("current_unit", "1mA");
    lib.quoted("leakage_power_unit", "1nW");
    lib.quoted("pulling_resistance_unit", "1kohm");
    lib.line("capacitive_load_unit (1, \"pf\");");
    lib.attribute("default_cell_leakage_power", "0");
    lib.attribute("default_fanout_load", "1");
    lib.attribute("default_inout_pin_cap", "0");
    lib.attribute("default_input_pin_cap", "0");
    lib.attribute("default_output_pin_cap", "0");
    lib.attribute("default_max_transition", number(cells.front().result.grid.slews.back()));
    for (const char* edge : {"rise", "fall"}) {
        lib.attribute(std::string("input_threshold_pct_") + edge, "50");
        lib.attribute(std::string("output_threshold_pct_") + edge, "50");
        lib.attribute(std::string("slew_lower_threshold_pct_") + edge, "20");
        lib.attribute(std::string("slew_upper_threshold_pct_") + edge, "80");
    }
    lib.attribute("slew_derate_from_library", "1");
    lib.attribute("nom_process", "1");
    lib.attribute("nom_temperature", number(corner.temp));
    lib.attribute("nom_voltage", number(corner.vdd));
    for (const auto& [name, volts] : std::vector<std::pair<std::string, double>>{
             {"VPWR", corner.vdd}, {"VPB", corner.vdd}, {"VGND", 0}, {"VNB", 0}})
        lib.line("voltage_map (\"" + name + "\", " + number(volts) + ");");
    lib.open("operating_conditions (\"" + corner.name + "\")");
    lib.attribute("process", "1");
    lib.attribute("temperature", number(corner.temp));
    lib.attribute("voltage", number(corner.vdd));
    lib.quoted("tree_type", "balanced_tree");
    lib.close();
    lib.quoted("default_operating_conditions", corner.name);

    std::set<std::pair<size_t, size_t>> shapes;
    std::set<size_t> slew_counts;
    for (const auto& cell : cells) {
        shapes.insert({cell.result.grid.slews.size(), cell.result.grid.loads.size()});
        slew_counts.insert(cell.result.grid.slews.size());
    }
    for (const auto& [slews, loads] : shapes) {
        const std::string size = std::to_string(slews) + "x" + std::to_string(loads);
        lib.open("lu_table_template (\"delay_template" + size + "\")");
        lib.quoted("variable_1", "input_net_transition");
        lib.quoted("variable_2", "total_output_net_capacitance");
        lib.line("index_1 (\"" + placeholders(slews) + "\");");
        lib.line("index_2 (\"" + placeholders(loads) + "\");");
        lib.close();
        lib.open("power_lut_template (\"power_template" + size + "\")");
        lib.quoted("variable_1", "input_transition_time");
        lib.quoted("variable_2", "total_output_net_capacitance");
        lib.line("index_1 (\"" + placeholders(slews) + "\");");
        lib.line("index_2 (\"" + placeholders(loads) + "\");");
        lib.close();
    }
    for (size_t slews : slew_counts) {
        lib.open("power_lut_template (\"power_inputs_" + std::to_string(slews) + "\")");
        lib.quoted("variable_1", "input_transition_time");
        lib.line("index_1 (\"" + placeholders(slews) + "\");");
        lib.close();
    }

    for (const auto& cell : cells) write_cell(lib, cell);
    lib.close();
    return lib.out.str();
}

}  // namespace whorl::charz
