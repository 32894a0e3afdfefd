#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace whorl::charz {

// a boolean expression over input names with ! & ^ | and parentheses;
// precedence as in C: ! binds tightest, then &, then ^, then |
class Function {
public:
    // "X = A ^ B" or "A ^ B"; throws std::runtime_error on anything else
    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& levels) const;
    std::vector<std::string> names() const;  // in order of first use
    std::string liberty() const;             // fully parenthesised Liberty syntax

    const std::string& output() const { return output_; }

private:
    struct Node {
        char op = 0;  // 0 name, '0' or '1' constant, '!', '&', '^', '|'
        std::string name;
        std::unique_ptr<Node> left;
        std::unique_ptr<Node> right;
    };

    std::string output_;
    std::shared_ptr<Node> root_;

    static bool evaluate(const Node& node, const std::map<std::string, bool>& levels);
    static std::string liberty(const Node& node, bool top);
    static void names(const Node& node, std::vector<std::string>& found);

    friend class Parser;
};

// one input's edge with every other input held
struct SideState {
    std::string input;
    std::vector<std::string> held;   // the other inputs, in the cell's input order
    std::vector<bool> levels;        // their levels
    bool sensitising = false;        // the output follows the edge
    bool positive = false;           // output rises with the input (sensitising states only)

    std::string bits() const;        // "01" for held levels 0 and 1, "-" with no other input
    std::string when() const;        // Liberty condition, "!B" or "A&!C"
};

std::vector<SideState> side_states(const Function& function, const std::vector<std::string>& inputs);

// every input state, first input as the most significant bit
std::vector<std::map<std::string, bool>> input_states(const std::vector<std::string>& inputs);
std::string state_bits(const std::map<std::string, bool>& state, const std::vector<std::string>& inputs);
std::string state_when(const std::map<std::string, bool>& state, const std::vector<std::string>& inputs);

}  // namespace whorl::charz
