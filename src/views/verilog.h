#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "stick/stick.h"
#include "views/liberty_read.h"

namespace whorl::views {

// a boolean function in Liberty's syntax (! ' ^ & * | + and a space for AND,
// inversion first, then XOR, then AND, then OR)
class Function {
public:
    explicit Function(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& levels) const;
    // fully parenthesised, so that Verilog's own precedence does not apply
    std::string verilog() const;
    std::vector<std::string> names() const;

    struct Node;

private:
    std::shared_ptr<const Node> root_;
};

// true when both functions agree on every state of inputs
bool same_function(const Function& first, const Function& second, const std::vector<std::string>& inputs);

// the table point that the specify delays and the datasheet figures are read at
struct Entry {
    double target_slew = 0.1;   // ns
    double target_load = 0;     // pF, four times the largest input capacitance
    std::string load_pin;       // the input of that capacitance
    double load_pin_capacitance = 0;
    size_t slew_index = 0;
    size_t load_index = 0;
    double slew = 0;
    double load = 0;
    size_t slew_count = 0;
    size_t load_count = 0;
};

// throws unless every cell_rise and cell_fall of the cell's output shares one grid
Entry stated_entry(const LibertyCell& cell, const stick::StickCell& stick, double target_load_pf = 0);

// the Verilog model; command goes into the first line
std::string write_verilog(const LibertyCell& cell, const stick::StickCell& stick, const std::string& library_path,
                          const std::string& command);

inline constexpr const char* verilog_usage = "whorl verilog --lib LIB --stick STICK --out V";
int verilog_main(const std::vector<std::string>& args);

}  // namespace whorl::views
