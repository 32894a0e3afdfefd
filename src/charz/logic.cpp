#include "charz/logic.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace whorl::charz {

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    std::unique_ptr<Function::Node> expression()
    {
        auto node = parse_or();
        skip();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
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
        while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
    }

    bool take(char op)
    {
        skip();
        if (at_ < text_.size() && text_[at_] == op) {
            ++at_;
            return true;
        }
        return false;
    }

    static std::unique_ptr<Function::Node> join(char op, std::unique_ptr<Function::Node> left,
                                                std::unique_ptr<Function::Node> right)
    {
        auto node = std::make_unique<Function::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    std::unique_ptr<Function::Node> parse_or()
    {
        auto node = parse_xor();
        while (take('|')) node = join('|', std::move(node), parse_xor());
        return node;
    }

    std::unique_ptr<Function::Node> parse_xor()
    {
        auto node = parse_and();
        while (take('^')) node = join('^', std::move(node), parse_and());
        return node;
    }

    std::unique_ptr<Function::Node> parse_and()
    {
        auto node = parse_unary();
        while (take('&')) node = join('&', std::move(node), parse_unary());
        return node;
    }

    std::unique_ptr<Function::Node> parse_unary()
    {
        if (take('!')) return join('!', parse_unary(), nullptr);
        if (take('(')) {
            auto node = parse_or();
            if (!take(')')) fail("missing ')'");
            return node;
        }
        skip();
        size_t start = at_;
        while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
        if (start == at_) fail(at_ < text_.size() ? "unexpected '" + std::string(1, text_[at_]) + "'" : "ends early");
        auto node = std::make_unique<Function::Node>();
        std::string word = text_.substr(start, at_ - start);
        if (word == "0" || word == "1") node->op = word[0];
        else if (std::isdigit(static_cast<unsigned char>(word[0]))) fail("'" + word + "' is no input name");
        else node->name = word;
        return node;
    }
};

Function Function::parse(const std::string& text)
{
    Function function;
    std::string body = text;
    auto equals = text.find('=');
    if (equals != std::string::npos) {
        std::string left = text.substr(0, equals);
        left.erase(0, left.find_first_not_of(" \t"));
        left.erase(left.find_last_not_of(" \t") + 1);
        if (left.empty() || !std::all_of(left.begin(), left.end(), [](char c) {
                return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
            }))
            throw std::runtime_error("function '" + text + "': expected 'OUTPUT = EXPRESSION'");
        function.output_ = left;
        body = text.substr(equals + 1);
    }
    function.root_ = Parser(body).expression();
    return function;
}

bool Function::evaluate(const Node& node, const std::map<std::string, bool>& levels)
{
    switch (node.op) {
    case 0: {
        auto found = levels.find(node.name);
        if (found == levels.end()) throw std::runtime_error("no level given for " + node.name);
        return found->second;
    }
    case '0': return false;
    case '1': return true;
    case '!': return !evaluate(*node.left, levels);
    case '&': return evaluate(*node.left, levels) && evaluate(*node.right, levels);
    case '^': return evaluate(*node.left, levels) != evaluate(*node.right, levels);
    default: return evaluate(*node.left, levels) || evaluate(*node.right, levels);
    }
}

bool Function::evaluate(const std::map<std::string, bool>& levels) const { return evaluate(*root_, levels); }

void Function::names(const Node& node, std::vector<std::string>& found)
{
    if (node.op == 0) {
        if (std::find(found.begin(), found.end(), node.name) == found.end()) found.push_back(node.name);
        return;
    }
    if (node.left) names(*node.left, found);
    if (node.right) names(*node.right, found);
}

std::vector<std::string> Function::names() const
{
    std::vector<std::string> found;
    names(*root_, found);
    return found;
}

// Liberty binds ^ tighter than &, C the other way round, so every binary
// operation is written in its own parentheses
std::string Function::liberty(const Node& node, bool top)
{
    switch (node.op) {
    case 0: return node.name;
    case '0':
    case '1': return std::string(1, node.op);
    case '!': return "!" + liberty(*node.left, false);
    default: {
        std::string text = liberty(*node.left, false) + node.op + liberty(*node.right, false);
        return top ? text : "(" + text + ")";
    }
    }
}

std::string Function::liberty() const { return liberty(*root_, true); }

std::string SideState::bits() const
{
    if (levels.empty()) return "-";
    std::string text;
    for (bool level : levels) text += level ? '1' : '0';
    return text;
}

std::string SideState::when() const
{
    std::string text;
    for (size_t i = 0; i < held.size(); ++i) text += (i ? "&" : "") + std::string(levels[i] ? "" : "!") + held[i];
    return text;
}

std::vector<SideState> side_states(const Function& function, const std::vector<std::string>& inputs)
{
    for (const auto& name : function.names())
        if (std::find(inputs.begin(), inputs.end(), name) == inputs.end())
            throw std::runtime_error("the function reads " + name + ", which is no input");
    std::vector<SideState> states;
    for (const auto& input : inputs) {
        std::vector<std::string> held;
        for (const auto& other : inputs)
            if (other != input) held.push_back(other);
        for (unsigned long code = 0; code < (1ul << held.size()); ++code) {
            SideState state;
            state.input = input;
            state.held = held;
            std::map<std::string, bool> levels;
            for (size_t i = 0; i < held.size(); ++i) {
                bool level = (code >> (held.size() - 1 - i)) & 1;
                state.levels.push_back(level);
                levels[held[i]] = level;
            }
            levels[input] = false;
            bool low = function.evaluate(levels);
            levels[input] = true;
            bool high = function.evaluate(levels);
            state.sensitising = low != high;
            state.positive = high && !low;
            states.push_back(state);
        }
    }
    return states;
}

std::vector<std::map<std::string, bool>> input_states(const std::vector<std::string>& inputs)
{
    std::vector<std::map<std::string, bool>> states;
    for (unsigned long code = 0; code < (1ul << inputs.size()); ++code) {
        std::map<std::string, bool> state;
        for (size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (code >> (inputs.size() - 1 - i)) & 1;
        states.push_back(state);
    }
    return states;
}

std::string state_bits(const std::map<std::string, bool>& state, const std::vector<std::string>& inputs)
{
    std::string text;
    for (const auto& input : inputs) text += state.at(input) ? '1' : '0';
    return text;
}

std::string state_when(const std::map<std::string, bool>& state, const std::vector<std::string>& inputs)
{
    std::string text;
    for (size_t i = 0; i < inputs.size(); ++i)
        text += (i ? "&" : "") + std::string(state.at(inputs[i]) ? "" : "!") + inputs[i];
    return text;
}

}  // namespace whorl::charz
