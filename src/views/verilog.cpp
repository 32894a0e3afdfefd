#include "views/verilog.h"
#include "views/output.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace whorl::views {

struct Function::Node {
    char kind = 'v';   // v name, c constant, ! & | ^
    std::string name;
    bool constant = false;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using NodePointer = std::shared_ptr<const Function::Node>;

class ExpressionParser {
public:
    explicit ExpressionParser(const std::string& text) : text_(text) {}

    NodePointer parse()
    {
        NodePointer node = any_or();
        skip();
        if (at_ != text_.size()) fail("unexpected '" + text_.substr(at_, 1) + "'");
        return node;
    }

private:
    const std::string& text_;
    size_t at_ = 0;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw std::runtime_error("function '" + text_ + "': " + message);
    }

    void skip()
    {
        while (at_ < text_.size() && (text_[at_] == ' ' || text_[at_] == '\t')) ++at_;
    }

    char peek()
    {
        skip();
        return at_ < text_.size() ? text_[at_] : '\0';
    }

    static NodePointer join(char kind, NodePointer left, NodePointer right)
    {
        auto node = std::make_shared<Function::Node>();
        node->kind = kind;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePointer any_or()
    {
        NodePointer node = all_and();
        while (peek() == '|' || peek() == '+') {
            ++at_;
            node = join('|', node, all_and());
        }
        return node;
    }

    // a space between two operands is an AND
    NodePointer all_and()
    {
        NodePointer node = any_xor();
        while (true) {
            char next = peek();
            if (next == '&' || next == '*') {
                ++at_;
                node = join('&', node, any_xor());
            } else if (next == '(' || next == '!' || std::isalnum(static_cast<unsigned char>(next)) || next == '_') {
                node = join('&', node, any_xor());
            } else {
                return node;
            }
        }
    }

    NodePointer any_xor()
    {
        NodePointer node = inverted();
        while (peek() == '^') {
            ++at_;
            node = join('^', node, inverted());
        }
        return node;
    }

    NodePointer inverted()
    {
        if (peek() == '!') {
            ++at_;
            return join('!', inverted(), nullptr);
        }
        NodePointer node = primary();
        while (peek() == '\'') {
            ++at_;
            node = join('!', node, nullptr);
        }
        return node;
    }

    NodePointer primary()
    {
        char next = peek();
        if (next == '(') {
            ++at_;
            NodePointer node = any_or();
            if (peek() != ')') fail("a '(' is not closed");
            ++at_;
            return node;
        }
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (at_ == start) fail(at_ < text_.size() ? "unexpected '" + text_.substr(at_, 1) + "'" : "it ends early");
        auto node = std::make_shared<Function::Node>();
        node->name = text_.substr(start, at_ - start);
        if (node->name == "0" || node->name == "1") {
            node->kind = 'c';
            node->constant = node->name == "1";
        } else if (std::isdigit(static_cast<unsigned char>(node->name.front()))) {
            fail("'" + node->name + "' is neither a pin nor 0 or 1");
        }
        return node;
    }
};

bool evaluate_node(const Function::Node& node, const std::map<std::string, bool>& levels)
{
    switch (node.kind) {
    case 'c':
        return node.constant;
    case 'v': {
        auto found = levels.find(node.name);
        if (found == levels.end()) throw std::runtime_error("the function names '" + node.name + "', which is no input");
        return found->second;
    }
    case '!':
        return !evaluate_node(*node.left, levels);
    case '&':
        return evaluate_node(*node.left, levels) && evaluate_node(*node.right, levels);
    case '|':
        return evaluate_node(*node.left, levels) || evaluate_node(*node.right, levels);
    default:
        return evaluate_node(*node.left, levels) != evaluate_node(*node.right, levels);
    }
}

std::string verilog_node(const Function::Node& node, bool outer)
{
    switch (node.kind) {
    case 'c':
        return node.constant ? "1'b1" : "1'b0";
    case 'v':
        return node.name;
    case '!':
        return "!" + verilog_node(*node.left, false);
    default: {
        std::string text = verilog_node(*node.left, false) + " " + node.kind + " " + verilog_node(*node.right, false);
        return outer ? text : "(" + text + ")";
    }
    }
}

void collect_names(const Function::Node& node, std::set<std::string>& names)
{
    if (node.kind == 'v') names.insert(node.name);
    if (node.left) collect_names(*node.left, names);
    if (node.right) collect_names(*node.right, names);
}

std::string number_text(double value)
{
    char buffer[64];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed);
    if (result.ec != std::errc()) throw std::runtime_error("cannot write a delay");
    return std::string(buffer, result.ptr);
}

std::string fixed_text(double value, int digits)
{
    char buffer[64];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed, digits);
    if (result.ec != std::errc()) throw std::runtime_error("cannot write a number");
    return std::string(buffer, result.ptr);
}

bool same_axis(const std::vector<double>& first, const std::vector<double>& second)
{
    if (first.size() != second.size()) return false;
    for (size_t k = 0; k < first.size(); ++k)
        if (std::abs(first[k] - second[k]) > 1e-9 * std::max(std::abs(first[k]), 1e-6)) return false;
    return true;
}

const LibertyPin& output_pin(const LibertyCell& cell, const stick::StickCell& stick)
{
    const LibertyPin* pin = cell.pin(stick.output);
    if (!pin) throw std::runtime_error("Liberty cell " + cell.name + " has no pin " + stick.output);
    if (pin->direction != "output") throw std::runtime_error("Liberty pin " + cell.name + "/" + stick.output + " is not an output");
    return *pin;
}

std::string function_text(const stick::StickCell& stick)
{
    size_t equals = stick.function.find('=');
    if (equals == std::string::npos) throw std::runtime_error(stick.path + ": the function has no '='");
    return stick.function.substr(equals + 1);
}

bool ground_supply(const std::string& port)
{
    if (port == "VGND" || port == "VNB" || port == "VSS") return true;
    if (port == "VPWR" || port == "VPB" || port == "VDD") return false;
    throw std::runtime_error("supply port " + port + " is neither a known power nor a known ground");
}

}  // namespace

Function::Function(const std::string& text) : root_(ExpressionParser(text).parse()) {}

bool Function::evaluate(const std::map<std::string, bool>& levels) const { return evaluate_node(*root_, levels); }

std::string Function::verilog() const { return verilog_node(*root_, true); }

std::vector<std::string> Function::names() const
{
    std::set<std::string> names;
    collect_names(*root_, names);
    return {names.begin(), names.end()};
}

bool same_function(const Function& first, const Function& second, const std::vector<std::string>& inputs)
{
    if (inputs.size() > 16) throw std::runtime_error("too many inputs to compare functions");
    for (unsigned state = 0; state < (1u << inputs.size()); ++state) {
        std::map<std::string, bool> levels;
        for (size_t k = 0; k < inputs.size(); ++k) levels[inputs[k]] = (state >> k) & 1;
        if (first.evaluate(levels) != second.evaluate(levels)) return false;
    }
    return true;
}

Entry stated_entry(const LibertyCell& cell, const stick::StickCell& stick, double target_load_pf)
{
    Entry entry;
    for (const auto& input : stick.inputs()) {
        const LibertyPin* pin = cell.pin(input);
        if (!pin || !pin->has_capacitance) throw std::runtime_error("Liberty pin " + cell.name + "/" + input + " has no capacitance");
        if (pin->capacitance > entry.load_pin_capacitance) {
            entry.load_pin = input;
            entry.load_pin_capacitance = pin->capacitance;
        }
    }
    if (entry.load_pin.empty()) throw std::runtime_error("cell " + cell.name + " has no input");
    entry.target_load = target_load_pf > 0 ? target_load_pf : 4 * entry.load_pin_capacitance;

    const LibertyTable* grid = nullptr;
    for (const auto& timing : output_pin(cell, stick).timing)
        for (const LibertyTable* table : {&timing.cell_rise, &timing.cell_fall}) {
            if (!table->present()) continue;
            if (!grid) {
                grid = table;
            } else if (!same_axis(grid->slews, table->slews) || !same_axis(grid->loads, table->loads)) {
                throw std::runtime_error("the delay tables of " + cell.name + " do not share one grid (lines " +
                                         std::to_string(grid->line) + " and " + std::to_string(table->line) +
                                         "), so no single entry can be stated");
            }
        }
    if (!grid) throw std::runtime_error("cell " + cell.name + " has no delay table");
    if (grid->slews.empty() || grid->loads.empty())
        throw std::runtime_error("the delay tables of " + cell.name + " do not depend on both slew and load");

    entry.slew_index = nearest_index(grid->slews, entry.target_slew);
    entry.load_index = nearest_index(grid->loads, entry.target_load);
    entry.slew = grid->slews[entry.slew_index];
    entry.load = grid->loads[entry.load_index];
    entry.slew_count = grid->slews.size();
    entry.load_count = grid->loads.size();
    return entry;
}

std::string write_verilog(const LibertyCell& cell, const stick::StickCell& stick, const std::string& library_path,
                          const std::string& command)
{
    const LibertyPin& output = output_pin(cell, stick);
    const auto inputs = stick.inputs();
    for (const auto& input : inputs) {
        const LibertyPin* pin = cell.pin(input);
        if (!pin) throw std::runtime_error("Liberty cell " + cell.name + " has no pin " + input);
        if (pin->direction != "input") throw std::runtime_error("Liberty pin " + cell.name + "/" + input + " is not an input");
    }
    for (const auto& pin : cell.pins)
        if (pin.name != stick.output && std::find(inputs.begin(), inputs.end(), pin.name) == inputs.end())
            throw std::runtime_error("Liberty cell " + cell.name + " has pin " + pin.name + ", which the stick file does not");

    Function function(function_text(stick));
    for (const auto& name : function.names())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error(stick.path + ": the function names '" + name + "', which is no input");
    if (output.function.empty()) throw std::runtime_error("Liberty gives " + cell.name + "/" + output.name + " no function");
    if (!same_function(function, Function(output.function), inputs))
        throw std::runtime_error("Liberty's function of " + cell.name + "/" + output.name + " (" + output.function +
                                 ") is not the stick file's (" + function_text(stick) + ")");

    const Entry entry = stated_entry(cell, stick);

    std::ostringstream paths;
    for (const auto& input : inputs) {
        std::vector<const TimingGroup*> stated;
        std::vector<const TimingGroup*> plain;
        for (const auto& timing : output.timing) {
            if (timing.related_pin != input) continue;
            if (!timing.timing_type.empty() && timing.timing_type != "combinational")
                throw std::runtime_error("Liberty line " + std::to_string(timing.line) + ": timing_type " + timing.timing_type +
                                         " is not written to Verilog");
            if (!timing.cell_rise.present() || !timing.cell_fall.present())
                throw std::runtime_error("Liberty line " + std::to_string(timing.line) + ": the arc " + input + " to " +
                                         output.name + " lacks cell_rise or cell_fall");
            (timing.when.empty() ? plain : stated).push_back(&timing);
        }
        if (stated.empty() && plain.empty()) throw std::runtime_error("Liberty has no arc from " + input + " to " + output.name);

        auto polarity = [&](const std::string& sense) -> std::string {
            if (sense == "positive_unate") return "+";
            if (sense == "negative_unate") return "-";
            if (sense == "non_unate" || sense.empty()) return "";
            throw std::runtime_error("timing_sense '" + sense + "' is not known");
        };
        auto delays = [&](double rise, double fall) {
            return "(" + number_text(rise) + ", " + number_text(fall) + ")";
        };

        // the groups without when hold the slowest state of each sense and
        // would repeat the conditional paths, so they are written only alone
        if (!stated.empty()) {
            for (const TimingGroup* timing : stated)
                paths << "        if (" << Function(timing->when).verilog() << ") (" << input << " "
                      << polarity(timing->timing_sense) << "=> " << output.name << ") = "
                      << delays(timing->cell_rise.at(entry.slew_index, entry.load_index),
                                timing->cell_fall.at(entry.slew_index, entry.load_index))
                      << ";\n";
        } else if (plain.size() == 1) {
            const TimingGroup* timing = plain.front();
            paths << "        (" << input << " " << polarity(timing->timing_sense) << "=> " << output.name << ") = "
                  << delays(timing->cell_rise.at(entry.slew_index, entry.load_index),
                            timing->cell_fall.at(entry.slew_index, entry.load_index))
                  << ";\n";
        } else {
            double rise = 0;
            double fall = 0;
            for (const TimingGroup* timing : plain) {
                rise = std::max(rise, timing->cell_rise.at(entry.slew_index, entry.load_index));
                fall = std::max(fall, timing->cell_fall.at(entry.slew_index, entry.load_index));
            }
            paths << "        (" << input << " => " << output.name << ") = " << delays(rise, fall) << ";\n";
        }
    }

    std::vector<std::string> supplies;
    for (const auto& port : stick.ports)
        if (stick.is_supply(port)) supplies.push_back(port);

    std::ostringstream out;
    out << "// " << command << "\n";
    out << "// specify delays: cell_rise and cell_fall of " << library_path << " at input slew "
        << number_text(entry.slew) << " ns (index_1 point " << entry.slew_index + 1 << " of " << entry.slew_count
        << ") and load " << number_text(entry.load) << " pF (index_2 point " << entry.load_index + 1 << " of "
        << entry.load_count << "),\n";
    out << "// the entry nearest 0.1 ns and four times the capacitance of " << entry.load_pin << " ("
        << fixed_text(entry.target_load, 5) << " pF)\n";
    out << "`timescale 1ns / 1ps\n\n";
    out << "`celldefine\n";
    out << "module " << stick.name << " (\n";
    for (const auto& port : stick.ports)
        if (port != stick.output && !stick.is_supply(port)) out << "    " << port << ",\n";
    out << "`ifdef USE_POWER_PINS\n";
    for (const auto& port : supplies) out << "    " << port << ",\n";
    out << "`endif\n";
    out << "    " << stick.output << "\n);\n";
    for (const auto& input : inputs) out << "    input " << input << ";\n";
    out << "    output " << stick.output << ";\n";
    out << "`ifdef USE_POWER_PINS\n";
    for (const auto& port : supplies) out << "    input " << port << ";\n";
    out << "`else\n";
    for (const auto& port : supplies) out << "    " << (ground_supply(port) ? "supply0 " : "supply1 ") << port << ";\n";
    out << "`endif\n\n";

    const std::string logic = stick.output + "_logic";
    out << "    wire " << logic << ";\n";
    out << "    assign " << logic << " = " << function.verilog() << ";\n";
    out << "    buf (" << stick.output << ", " << logic << ");\n\n";
    out << "    specify\n" << paths.str() << "    endspecify\n";
    out << "endmodule\n";
    out << "`endcelldefine\n";
    return out.str();
}

int verilog_main(const std::vector<std::string>& args)
{
    CommandLine options(verilog_usage, args);
    const std::string& lib_path = options.get("--lib");
    const std::string& stick_path = options.get("--stick");

    for (const auto& [path, what] : {std::pair{lib_path, "Liberty file"}, std::pair{stick_path, "stick file"}})
        if (!std::filesystem::is_regular_file(path))
            throw std::runtime_error(std::string("the ") + what + " " + path + " does not exist");

    auto stick = stick::parse_file(stick_path);
    auto library = read_liberty(lib_path);
    require_corner(library, "tt_025C_1v80", "--lib");
    const LibertyCell* cell = library.cell(stick.name);
    if (!cell) throw std::runtime_error(library.path + " has no cell " + stick.name);
    std::string text = write_verilog(*cell, stick, library.path, options.text());

    write_output(options.get("--out"), text);
    return 0;
}

}  // namespace whorl::views
