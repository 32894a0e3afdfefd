#include "views/liberty_read.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "charz/deck.h"
#include "views/output.h"

namespace whorl::views {

namespace {

struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string kind;
    std::vector<std::string> names;
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const
    {
        for (const auto& attribute : attributes)
            if (attribute.name == name) return &attribute;
        return nullptr;
    }
};

bool word_char(char c)
{
    switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
        return false;
    default:
        return true;
    }
}

class Parser {
public:
    Parser(const std::string& text, const std::string& origin) : text_(text), origin_(origin) {}

    Group parse(std::string& first_comment)
    {
        size_t start = text_.find_first_not_of(" \t\r\n");
        if (start != std::string::npos && text_.compare(start, 2, "/*") == 0) {
            size_t end = text_.find("*/", start + 2);
            if (end != std::string::npos) {
                first_comment = text_.substr(start + 2, end - start - 2);
                size_t first = first_comment.find_first_not_of(" \t\r\n");
                size_t last = first_comment.find_last_not_of(" \t\r\n");
                first_comment = first == std::string::npos ? "" : first_comment.substr(first, last - first + 1);
            }
        }

        Group root;
        skip_space();
        while (at_ < text_.size()) {
            statement(root);
            skip_space();
        }
        return root;
    }

private:
    const std::string& text_;
    const std::string& origin_;
    size_t at_ = 0;
    int line_ = 1;

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(origin_ + ":" + std::to_string(line) + ": " + message);
    }

    std::string shown(size_t at) const
    {
        if (at >= text_.size()) return "the end of the file";
        return "'" + text_.substr(at, 1) + "'";
    }

    void skip_space()
    {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                ++at_;
            } else if (c == '\\') {
                // line continuation
                size_t next = at_ + 1;
                while (next < text_.size() && (text_[next] == ' ' || text_[next] == '\t' || text_[next] == '\r')) ++next;
                if (next >= text_.size() || text_[next] != '\n') fail(line_, "a backslash that does not end the line");
                at_ = next;
            } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
                int opened = line_;
                size_t end = text_.find("*/", at_ + 2);
                if (end == std::string::npos) fail(opened, "the comment opened here is never closed");
                line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + end, '\n'));
                at_ = end + 2;
            } else {
                return;
            }
        }
    }

    std::string word()
    {
        size_t start = at_;
        while (at_ < text_.size() && word_char(text_[at_])) ++at_;
        if (at_ == start) fail(line_, "expected a name or a value, found " + shown(at_));
        return text_.substr(start, at_ - start);
    }

    std::string quoted()
    {
        int opened = line_;
        size_t end = text_.find('"', at_ + 1);
        if (end == std::string::npos) fail(opened, "the string opened here is never closed");
        std::string value = text_.substr(at_ + 1, end - at_ - 1);
        line_ += static_cast<int>(std::count(value.begin(), value.end(), '\n'));
        at_ = end + 1;
        return value;
    }

    void statement(Group& parent)
    {
        int line = line_;
        std::string name = word();
        skip_space();
        if (at_ >= text_.size()) fail(line, "the file ends after '" + name + "'");

        if (text_[at_] == ':') {
            ++at_;
            while (at_ < text_.size() && (text_[at_] == ' ' || text_[at_] == '\t')) ++at_;
            std::string value;
            if (at_ < text_.size() && text_[at_] == '"') {
                value = quoted();
            } else {
                size_t start = at_;
                while (at_ < text_.size() && text_[at_] != ';' && text_[at_] != '\n' && text_[at_] != '}') ++at_;
                value = text_.substr(start, at_ - start);
                size_t last = value.find_last_not_of(" \t\r");
                value = last == std::string::npos ? "" : value.substr(0, last + 1);
                if (value.empty()) fail(line, "attribute '" + name + "' has no value");
            }
            int before = line_;
            skip_space();
            if (at_ < text_.size() && text_[at_] == ';')
                ++at_;
            else if (line_ == before && at_ < text_.size() && text_[at_] != '}')
                fail(line_, "expected ';' after the value of '" + name + "', found " + shown(at_));
            parent.attributes.push_back({name, {value}, false, line});
            return;
        }

        if (text_[at_] != '(') fail(line_, "expected ':' or '(' after '" + name + "', found " + shown(at_));
        ++at_;
        std::vector<std::string> values;
        skip_space();
        if (at_ < text_.size() && text_[at_] == ')') {
            ++at_;
        } else {
            while (true) {
                skip_space();
                if (at_ >= text_.size()) fail(line, "the file ends inside the arguments of '" + name + "'");
                values.push_back(text_[at_] == '"' ? quoted() : word());
                skip_space();
                if (at_ >= text_.size()) fail(line, "the file ends inside the arguments of '" + name + "'");
                if (text_[at_] == ')') {
                    ++at_;
                    break;
                }
                if (text_[at_] != ',') fail(line_, "expected ',' or ')' in '" + name + "', found " + shown(at_));
                ++at_;
            }
        }

        int before = line_;
        skip_space();
        if (at_ < text_.size() && text_[at_] == '{') {
            ++at_;
            Group group;
            group.kind = name;
            group.names = std::move(values);
            group.line = line;
            while (true) {
                skip_space();
                if (at_ >= text_.size())
                    fail(line, "the file ends inside group " + name +
                                   (group.names.empty() ? "" : " (" + group.names.front() + ")") + " opened here");
                if (text_[at_] == '}') {
                    ++at_;
                    break;
                }
                statement(group);
            }
            skip_space();
            if (at_ < text_.size() && text_[at_] == ';') ++at_;
            parent.groups.push_back(std::move(group));
            return;
        }
        if (at_ < text_.size() && text_[at_] == ';')
            ++at_;
        else if (line_ == before && at_ < text_.size() && text_[at_] != '}')
            fail(line_, "expected '{' or ';' after '" + name + "(...)', found " + shown(at_));
        parent.attributes.push_back({name, std::move(values), true, line});
    }
};

std::string trimmed(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

struct Context {
    std::string origin;
    double time_ns = 1;          // one time unit in ns
    double capacitance_pf = 0;   // one capacitance unit in pF, 0 if not given
    double voltage_v = 1;
    double leakage_nw = 0;       // one leakage unit in nW, 0 if not given

    struct Template {
        std::vector<std::string> variables;
        std::vector<std::vector<double>> indices;
    };
    std::map<std::string, Template> templates;

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
    }

    double number(const std::string& text, int line, const std::string& what) const
    {
        std::string word = trimmed(text);
        double value = 0;
        const char* begin = word.data();
        const char* end = word.data() + word.size();
        if (!word.empty() && *begin == '+') ++begin;
        auto [stop, error] = std::from_chars(begin, end, value);
        if (word.empty() || error != std::errc() || stop != end || !std::isfinite(value))
            fail(line, what + " '" + word + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const std::string& text, int line, const std::string& what) const
    {
        std::vector<double> result;
        size_t start = 0;
        while (start <= text.size()) {
            size_t comma = text.find(',', start);
            if (comma == std::string::npos) comma = text.size();
            std::string piece = text.substr(start, comma - start);
            if (trimmed(piece).empty()) {
                // a trailing comma closes a row in some writers
                if (comma != text.size() || result.empty()) fail(line, what + " holds an empty entry");
            } else {
                result.push_back(number(piece, line, what));
            }
            start = comma + 1;
        }
        return result;
    }
};

// a number and a unit ("1ns", "10ps") in the unit of scale's keys
double unit_value(const Context& context, const std::string& text, int line, const std::map<std::string, double>& scale,
                  const std::string& what)
{
    std::string word = trimmed(text);
    size_t split = word.find_first_not_of("0123456789.eE+-");
    if (split == std::string::npos || split == 0) context.fail(line, what + " '" + word + "' has no number and unit");
    std::string unit = word.substr(split);
    std::transform(unit.begin(), unit.end(), unit.begin(), [](unsigned char c) { return std::tolower(c); });
    auto found = scale.find(unit);
    if (found == scale.end()) context.fail(line, what + " '" + word + "' has a unit that is not known");
    return context.number(word.substr(0, split), line, what) * found->second;
}

const std::string* simple(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute) return nullptr;
    return &attribute->values.front();
}

std::vector<std::string> split_words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

enum class Axis { slew, load };

Axis axis_of(const Context& context, const std::string& variable, int line)
{
    if (variable == "input_net_transition" || variable == "input_transition_time") return Axis::slew;
    if (variable == "total_output_net_capacitance") return Axis::load;
    context.fail(line, "table variable '" + variable + "' is not read here");
}

void read_template(Context& context, const Group& group)
{
    if (group.names.size() != 1) context.fail(group.line, group.kind + " needs one name");
    Context::Template entry;
    for (int number = 1; number <= 3; ++number) {
        const std::string* variable = simple(group, "variable_" + std::to_string(number));
        const Attribute* index = group.attribute("index_" + std::to_string(number));
        if (!variable) {
            if (index) context.fail(index->line, "index_" + std::to_string(number) + " has no variable");
            break;
        }
        entry.variables.push_back(*variable);
        std::vector<double> values;
        if (index) {
            if (index->values.size() != 1) context.fail(index->line, "an index takes one string");
            values = context.numbers(index->values.front(), index->line, "index_" + std::to_string(number));
        }
        entry.indices.push_back(values);
    }
    context.templates[group.names.front()] = entry;
}

LibertyTable read_table(const Context& context, const Group& group, double value_scale)
{
    if (group.names.size() != 1) context.fail(group.line, group.kind + " names no template");
    const std::string& name = group.names.front();

    std::vector<std::string> variables;
    std::vector<std::vector<double>> indices;
    if (name != "scalar") {
        auto found = context.templates.find(name);
        if (found == context.templates.end()) context.fail(group.line, group.kind + " uses template '" + name + "', which is not defined");
        variables = found->second.variables;
        indices = found->second.indices;
    }
    for (size_t number = 1; number <= 3; ++number) {
        const Attribute* index = group.attribute("index_" + std::to_string(number));
        if (!index) continue;
        if (number > variables.size()) context.fail(index->line, "index_" + std::to_string(number) + " has no variable in template " + name);
        if (index->values.size() != 1) context.fail(index->line, "an index takes one string");
        indices[number - 1] = context.numbers(index->values.front(), index->line, "index_" + std::to_string(number));
    }
    if (variables.size() > 2) context.fail(group.line, group.kind + " has more than two variables");

    LibertyTable table;
    table.line = group.line;
    std::vector<double>* axes[2] = {nullptr, nullptr};
    for (size_t number = 0; number < variables.size(); ++number) {
        if (indices[number].empty()) context.fail(group.line, group.kind + " has no index_" + std::to_string(number + 1));
        for (size_t k = 1; k < indices[number].size(); ++k)
            if (!(indices[number][k] > indices[number][k - 1]))
                context.fail(group.line, group.kind + " index_" + std::to_string(number + 1) + " does not rise");
        Axis axis = axis_of(context, variables[number], group.line);
        std::vector<double>& target = axis == Axis::slew ? table.slews : table.loads;
        if (!target.empty()) context.fail(group.line, group.kind + " has two variables of one kind");
        double scale = axis == Axis::slew ? context.time_ns : context.capacitance_pf;
        if (axis == Axis::load && scale == 0) context.fail(group.line, "a load index, but the library has no capacitive_load_unit");
        for (double value : indices[number]) target.push_back(value * scale);
        axes[number] = &target;
    }

    const Attribute* values = group.attribute("values");
    if (!values || !values->complex) context.fail(group.line, group.kind + " has no values");
    size_t rows = variables.size() == 2 ? indices[0].size() : 1;
    size_t columns = variables.empty() ? 1 : indices[variables.size() - 1].size();
    std::vector<double> read;
    for (const auto& row : values->values) {
        auto numbers = context.numbers(row, values->line, group.kind + " value");
        if (values->values.size() > 1 && numbers.size() != columns)
            context.fail(values->line, group.kind + " has a row of " + std::to_string(numbers.size()) + " values, its index " +
                                           std::to_string(columns));
        read.insert(read.end(), numbers.begin(), numbers.end());
    }
    if (read.size() != rows * columns)
        context.fail(values->line, group.kind + " holds " + std::to_string(read.size()) + " values for " +
                                       std::to_string(rows) + " by " + std::to_string(columns) + " points");

    // stored slew by load
    bool swapped = variables.size() == 2 && axes[0] == &table.loads;
    size_t load_count = std::max<size_t>(1, table.loads.size());
    table.values.resize(read.size());
    for (size_t row = 0; row < rows; ++row)
        for (size_t column = 0; column < columns; ++column) {
            size_t slew = swapped ? column : row;
            size_t load = swapped ? row : column;
            if (variables.size() == 1) {
                slew = axes[0] == &table.slews ? column : 0;
                load = axes[0] == &table.loads ? column : 0;
            }
            table.values[slew * load_count + load] = read[row * columns + column] * value_scale;
        }
    return table;
}

std::vector<std::string> related_pins(const Context& context, const Group& group)
{
    const std::string* related = simple(group, "related_pin");
    if (!related) return {""};
    auto pins = split_words(*related);
    if (pins.empty()) context.fail(group.line, "related_pin is empty");
    return pins;
}

void read_pin(const Context& context, const Group& group, LibertyCell& cell)
{
    if (group.names.empty()) context.fail(group.line, "pin has no name");
    LibertyPin pin;
    pin.line = group.line;
    if (const auto* direction = simple(group, "direction")) pin.direction = trimmed(*direction);
    if (const auto* function = simple(group, "function")) pin.function = trimmed(*function);
    if (const auto* capacitance = group.attribute("capacitance")) {
        if (context.capacitance_pf == 0) context.fail(capacitance->line, "a capacitance, but the library has no capacitive_load_unit");
        pin.capacitance = context.number(capacitance->values.front(), capacitance->line, "capacitance") * context.capacitance_pf;
        pin.has_capacitance = true;
    }

    double energy_pj = context.capacitance_pf * context.voltage_v * context.voltage_v;
    for (const auto& inner : group.groups) {
        if (inner.kind == "timing") {
            TimingGroup timing;
            timing.line = inner.line;
            if (const auto* sense = simple(inner, "timing_sense")) timing.timing_sense = trimmed(*sense);
            if (const auto* type = simple(inner, "timing_type")) timing.timing_type = trimmed(*type);
            if (const auto* when = simple(inner, "when")) timing.when = trimmed(*when);
            for (const auto& table : inner.groups) {
                if (table.kind == "cell_rise") timing.cell_rise = read_table(context, table, context.time_ns);
                if (table.kind == "cell_fall") timing.cell_fall = read_table(context, table, context.time_ns);
                if (table.kind == "rise_transition") timing.rise_transition = read_table(context, table, context.time_ns);
                if (table.kind == "fall_transition") timing.fall_transition = read_table(context, table, context.time_ns);
            }
            for (const auto& related : related_pins(context, inner)) {
                if (related.empty()) context.fail(inner.line, "timing group has no related_pin");
                timing.related_pin = related;
                pin.timing.push_back(timing);
            }
        } else if (inner.kind == "internal_power") {
            InternalPower power;
            power.line = inner.line;
            if (const auto* when = simple(inner, "when")) power.when = trimmed(*when);
            for (const auto& table : inner.groups) {
                if ((table.kind == "rise_power" || table.kind == "fall_power") && context.capacitance_pf == 0)
                    context.fail(table.line, "an energy table, but the library has no capacitive_load_unit");
                if (table.kind == "rise_power") power.rise_power = read_table(context, table, energy_pj);
                if (table.kind == "fall_power") power.fall_power = read_table(context, table, energy_pj);
            }
            for (const auto& related : related_pins(context, inner)) {
                power.related_pin = related;
                pin.power.push_back(power);
            }
        }
    }
    for (const auto& name : group.names) {
        pin.name = name;
        cell.pins.push_back(pin);
    }
}

LibertyCell read_cell(const Context& context, const Group& group)
{
    if (group.names.size() != 1) context.fail(group.line, "cell needs one name");
    LibertyCell cell;
    cell.name = group.names.front();
    cell.line = group.line;
    if (const auto* area = group.attribute("area")) cell.area = context.number(area->values.front(), area->line, "area");
    if (const auto* footprint = simple(group, "cell_footprint")) cell.footprint = trimmed(*footprint);
    if (const auto* leakage = group.attribute("cell_leakage_power")) {
        if (context.leakage_nw == 0) context.fail(leakage->line, "a leakage, but the library has no leakage_power_unit");
        cell.cell_leakage = context.number(leakage->values.front(), leakage->line, "cell_leakage_power") * context.leakage_nw;
    }
    for (const auto& inner : group.groups) {
        if (inner.kind == "leakage_power") {
            const Attribute* value = inner.attribute("value");
            if (!value) context.fail(inner.line, "leakage_power has no value");
            if (context.leakage_nw == 0) context.fail(inner.line, "a leakage, but the library has no leakage_power_unit");
            LeakageState state;
            if (const auto* when = simple(inner, "when")) state.when = trimmed(*when);
            state.value = context.number(value->values.front(), value->line, "leakage value") * context.leakage_nw;
            cell.leakage.push_back(state);
        } else if (inner.kind == "pg_pin") {
            cell.pg_pins.insert(cell.pg_pins.end(), inner.names.begin(), inner.names.end());
        } else if (inner.kind == "pin") {
            read_pin(context, inner, cell);
        }
    }
    return cell;
}

// process, voltage and temperature under a prefix ("nom_" in the library group)
OperatingPoint operating_point(const Context& context, const Group& group, const std::string& prefix)
{
    OperatingPoint point;
    const std::pair<const char*, std::pair<double*, int*>> values[] = {
        {"process", {&point.process, &point.process_line}},
        {"voltage", {&point.voltage, &point.voltage_line}},
        {"temperature", {&point.temperature, &point.temperature_line}}};
    for (const auto& [name, target] : values)
        if (const auto* attribute = group.attribute(prefix + name)) {
            *target.first = context.number(attribute->values.front(), attribute->line, prefix + name);
            *target.second = attribute->line;
        }
    return point;
}

std::string volts_and_degrees(double voltage, double temperature)
{
    std::ostringstream text;
    text << voltage << " V, " << temperature << " C";
    return text.str();
}

const charz::Corner* corner_at(double voltage, double temperature)
{
    for (const auto& corner : charz::corners())
        if (std::abs(corner.vdd - voltage) <= 1e-4 && std::abs(corner.temp - temperature) <= 1e-3) return &corner;
    return nullptr;
}

// one value from the nominal attributes and the default operating conditions, which must agree where
// both give it; a process need not be given
double stated(const Library& library, double nominal, int nominal_line, double conditions, int conditions_line,
              const std::string& what, bool required, int& line)
{
    auto fail = [&](int at, const std::string& message) {
        throw std::runtime_error(library.path + ":" + std::to_string(at) + ": " + message);
    };
    if (required && !nominal_line && !conditions_line)
        fail(library.line, "the Liberty states no " + what + " (nom_" + what + " or default operating conditions)");
    if (nominal_line && conditions_line && std::abs(nominal - conditions) > 1e-3) {
        std::ostringstream message;
        message << "operating_conditions '" << library.conditions_name << "' gives " << what << " " << conditions
                << ", where nom_" << what << " (line " << nominal_line << ") gives " << nominal;
        fail(conditions_line, message.str());
    }
    line = nominal_line ? nominal_line : conditions_line;
    return nominal_line ? nominal : conditions;
}

struct StatedCorner {
    double voltage = 0;
    double temperature = 0;
    int line = 0;
    const charz::Corner* corner = nullptr;
};

// the process number is 1 in the libraries of both corners, so only voltage and temperature tell them apart
StatedCorner stated_corner(const Library& library)
{
    int line = 0;
    stated(library, library.nominal.process, library.nominal.process_line, library.conditions.process,
           library.conditions.process_line, "process", false, line);
    StatedCorner found;
    found.voltage = stated(library, library.nominal.voltage, library.nominal.voltage_line, library.conditions.voltage,
                           library.conditions.voltage_line, "voltage", true, found.line);
    found.temperature = stated(library, library.nominal.temperature, library.nominal.temperature_line,
                               library.conditions.temperature, library.conditions.temperature_line, "temperature", true, line);
    found.corner = corner_at(found.voltage, found.temperature);
    return found;
}

std::string shown_corner(const charz::Corner& corner)
{
    return corner.name + " (" + volts_and_degrees(corner.vdd, corner.temp) + ")";
}

}  // namespace

std::string library_corner(const Library& library)
{
    const StatedCorner found = stated_corner(library);
    if (!found.corner) {
        std::ostringstream message;
        message << library.path << ":" << found.line << ": the Liberty is at " << found.voltage << " V and " << found.temperature
                << " C, no corner of the project";
        throw std::runtime_error(message.str());
    }
    return found.corner->name;
}

void require_corner(const Library& library, const std::string& corner, const std::string& use)
{
    const charz::Corner& needed = charz::find_corner(corner);
    const StatedCorner found = stated_corner(library);
    if (found.corner == &needed) return;
    std::ostringstream message;
    message << library.path << ":" << found.line << ": the Liberty is at ";
    if (found.corner) message << shown_corner(*found.corner);
    else message << found.voltage << " V and " << found.temperature << " C, no corner of the project";
    message << ", where " << use << " needs " << shown_corner(needed);
    throw std::runtime_error(message.str());
}

double LibertyTable::at(size_t slew, size_t load) const
{
    size_t slew_count = std::max<size_t>(1, slews.size());
    size_t load_count = std::max<size_t>(1, loads.size());
    if (slew >= slew_count || load >= load_count) throw std::runtime_error("table point outside the table");
    return values[slew * load_count + load];
}

double LibertyTable::interpolate(double slew_ns, double load_pf) const
{
    auto segment = [](const std::vector<double>& axis, double value, const char* what, size_t& low, double& weight) {
        low = 0;
        weight = 0;
        if (axis.size() < 2) return;
        double span = axis.back() - axis.front();
        if (value < axis.front() - 1e-9 * span || value > axis.back() + 1e-9 * span)
            throw std::runtime_error(std::string("the ") + what + " lies outside the table");
        while (low + 2 < axis.size() && value > axis[low + 1]) ++low;
        weight = std::clamp((value - axis[low]) / (axis[low + 1] - axis[low]), 0.0, 1.0);
    };
    size_t slew = 0;
    size_t load = 0;
    double slew_weight = 0;
    double load_weight = 0;
    segment(slews, slew_ns, "slew", slew, slew_weight);
    segment(loads, load_pf, "load", load, load_weight);
    size_t next_slew = slews.size() < 2 ? slew : slew + 1;
    size_t next_load = loads.size() < 2 ? load : load + 1;
    double low = at(slew, load) * (1 - load_weight) + at(slew, next_load) * load_weight;
    double high = at(next_slew, load) * (1 - load_weight) + at(next_slew, next_load) * load_weight;
    return low * (1 - slew_weight) + high * slew_weight;
}

const LibertyPin* LibertyCell::pin(const std::string& name) const
{
    for (const auto& candidate : pins)
        if (candidate.name == name) return &candidate;
    return nullptr;
}

const LibertyCell* Library::cell(const std::string& name) const
{
    for (const auto& candidate : cells)
        if (candidate.name == name) return &candidate;
    return nullptr;
}

Library parse_liberty(const std::string& text, const std::string& origin)
{
    Library library;
    library.path = origin;
    Group root = Parser(text, origin).parse(library.first_comment);
    if (root.groups.size() != 1 || root.groups.front().kind != "library" || !root.attributes.empty())
        throw std::runtime_error(origin + ": the file does not hold exactly one library group");
    const Group& group = root.groups.front();
    if (group.names.size() != 1) throw std::runtime_error(origin + ":" + std::to_string(group.line) + ": library needs one name");
    library.name = group.names.front();

    Context context;
    context.origin = origin;
    if (const auto* time = group.attribute("time_unit"))
        context.time_ns = unit_value(context, time->values.front(), time->line,
                                     {{"ns", 1}, {"ps", 1e-3}, {"us", 1e3}, {"fs", 1e-6}}, "time_unit");
    if (const auto* voltage = group.attribute("voltage_unit"))
        context.voltage_v = unit_value(context, voltage->values.front(), voltage->line, {{"v", 1}, {"mv", 1e-3}}, "voltage_unit");
    if (const auto* leakage = group.attribute("leakage_power_unit"))
        context.leakage_nw = unit_value(context, leakage->values.front(), leakage->line,
                                        {{"nw", 1}, {"pw", 1e-3}, {"uw", 1e3}, {"mw", 1e6}, {"w", 1e9}}, "leakage_power_unit");
    if (const auto* load = group.attribute("capacitive_load_unit")) {
        if (!load->complex || load->values.size() != 2) context.fail(load->line, "capacitive_load_unit takes a number and a unit");
        std::string unit = trimmed(load->values[1]);
        std::transform(unit.begin(), unit.end(), unit.begin(), [](unsigned char c) { return std::tolower(c); });
        double scale = unit == "pf" ? 1 : unit == "ff" ? 1e-3 : 0;
        if (scale == 0) context.fail(load->line, "capacitive_load_unit unit '" + load->values[1] + "' is not known");
        context.capacitance_pf = context.number(load->values[0], load->line, "capacitive_load_unit") * scale;
    }
    library.line = group.line;
    library.nominal = operating_point(context, group, "nom_");
    library.nom_voltage = library.nominal.voltage;
    library.nom_temperature = library.nominal.temperature;
    if (const auto* conditions = simple(group, "default_operating_conditions")) {
        library.conditions_name = trimmed(*conditions);
        const Group* found = nullptr;
        for (const auto& inner : group.groups)
            if (inner.kind == "operating_conditions" && inner.names.size() == 1 && inner.names.front() == library.conditions_name)
                found = &inner;
        if (!found)
            context.fail(group.attribute("default_operating_conditions")->line,
                         "default_operating_conditions names '" + library.conditions_name +
                             "', which no operating_conditions group defines");
        library.conditions = operating_point(context, *found, "");
    }

    for (const auto& inner : group.groups)
        if (inner.kind == "lu_table_template" || inner.kind == "power_lut_template") read_template(context, inner);
    for (const auto& inner : group.groups)
        if (inner.kind == "cell") library.cells.push_back(read_cell(context, inner));
    return library;
}


Library read_liberty(const std::string& path)
{
    return parse_liberty(read_input(path), shown_path(path));
}

std::string shown_path(const std::string& path)
{
    for (const char* variable : {"FLOW_HOME", "PDK_ROOT"}) {
        const char* value = std::getenv(variable);
        if (!value || !*value) continue;
        std::string root = value;
        while (root.size() > 1 && root.back() == '/') root.pop_back();
        if (path.compare(0, root.size(), root) == 0 && (path.size() == root.size() || path[root.size()] == '/'))
            return "$" + std::string(variable) + path.substr(root.size());
    }
    return path;
}

size_t nearest_index(const std::vector<double>& axis, double target)
{
    if (axis.empty()) return 0;
    size_t best = 0;
    for (size_t k = 1; k < axis.size(); ++k)
        if (std::abs(axis[k] - target) < std::abs(axis[best] - target)) best = k;
    return best;
}

}  // namespace whorl::views
