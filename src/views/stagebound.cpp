#include "views/stagebound.h"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <iomanip>
#include <iostream>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "charz/deck.h"
#include "views/output.h"
#include "views/verilog.h"

namespace whorl::views {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::string trimmed(const std::string& text)
{
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::vector<std::string> words_of(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool parse_number(const std::string& text, double& value)
{
    std::string word = trimmed(text);
    const char* begin = word.data();
    const char* end = word.data() + word.size();
    if (!word.empty() && *begin == '+') ++begin;
    auto [stop, error] = std::from_chars(begin, end, value);
    return !word.empty() && error == std::errc() && stop == end && std::isfinite(value);
}

struct LogicalLine {
    std::string text;
    int line = 0;
};

// continuation lines joined, comments and inline comments dropped
std::vector<LogicalLine> logical_lines(const std::string& text, bool skip_title)
{
    std::vector<LogicalLine> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        if (skip_title && number == 1) continue;
        for (const char* mark : {" $", "\t$", ";"}) {
            size_t at = raw.find(mark);
            if (at != std::string::npos) raw.erase(at);
        }
        std::string line = trimmed(raw);
        if (line.empty() || line[0] == '*') continue;
        if (line[0] == '+') {
            if (lines.empty()) throw std::runtime_error("line " + std::to_string(number) + ": a continuation with no line before it");
            lines.back().text += " " + line.substr(1);
            continue;
        }
        lines.push_back({line, number});
    }
    return lines;
}

struct Port {
    size_t element = 0;
    size_t port = 0;
};

struct Netlist {
    const std::vector<DeckElement>& deck;
    const std::map<std::string, std::vector<std::string>>& ports;
    const Library& library;
    std::map<std::string, std::vector<Port>> pins_on;        // instance ports on each net
    std::map<std::string, std::vector<size_t>> others_on;    // other elements that name each net

    Netlist(const std::vector<DeckElement>& deck_, const std::map<std::string, std::vector<std::string>>& ports_, const Library& library_)
        : deck(deck_), ports(ports_), library(library_)
    {
        for (size_t element = 0; element < deck.size(); ++element) {
            if (deck[element].instance()) {
                for (size_t port = 0; port < deck[element].nets.size(); ++port) pins_on[deck[element].nets[port]].push_back({element, port});
            } else {
                for (size_t word = 1; word < deck[element].words.size(); ++word) others_on[deck[element].words[word]].push_back(element);
            }
        }
    }

    const LibertyCell& cell_of(const DeckElement& element) const
    {
        for (const auto& cell : library.cells)
            if (lower(cell.name) == element.cell) return cell;
        throw std::runtime_error("line " + std::to_string(element.line) + ": " + element.name + " is a " + element.cell +
                                 ", which the Liberty " + library.path + " does not hold");
    }

    const std::vector<std::string>& ports_of(const DeckElement& element) const
    {
        auto found = ports.find(element.cell);
        if (found == ports.end()) throw std::runtime_error("no .subckt " + element.cell + " gives the ports of " + element.name);
        if (found->second.size() != element.nets.size())
            throw std::runtime_error("line " + std::to_string(element.line) + ": " + element.name + " has " +
                                     std::to_string(element.nets.size()) + " nets, its .subckt " +
                                     std::to_string(found->second.size()) + " ports");
        return found->second;
    }

    // the Liberty pin at a port, or null for a supply port
    const LibertyPin* pin_at(const Port& at) const
    {
        const DeckElement& element = deck[at.element];
        const LibertyCell& cell = cell_of(element);
        const std::string& port = ports_of(element)[at.port];
        for (const auto& pin : cell.pins)
            if (lower(pin.name) == port) return &pin;
        return nullptr;
    }

    std::string net_of(const DeckElement& element, const std::string& pin) const
    {
        const auto& names = ports_of(element);
        auto found = std::find(names.begin(), names.end(), lower(pin));
        if (found == names.end()) throw std::runtime_error("the .subckt " + element.cell + " has no port " + pin);
        return element.nets[found - names.begin()];
    }
};

const LibertyPin& output_pin(const LibertyCell& cell)
{
    const LibertyPin* output = nullptr;
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output") continue;
        if (output) throw std::runtime_error(cell.name + " has more than one output");
        output = &pin;
    }
    if (!output) throw std::runtime_error(cell.name + " has no output pin in the Liberty");
    return *output;
}

struct StageCell {
    const DeckElement* element = nullptr;
    const LibertyCell* cell = nullptr;
    const LibertyPin* output = nullptr;
    std::string input;
    std::string input_net;
    std::map<std::string, bool> side;
    bool follows = false;
};

// the one cell driving a net, its chained input and its side state
StageCell stage_cell(const Netlist& netlist, const std::string& net)
{
    StageCell stage;
    auto found = netlist.pins_on.find(net);
    if (found != netlist.pins_on.end()) {
        for (const auto& at : found->second) {
            const LibertyPin* pin = netlist.pin_at(at);
            if (!pin || pin->direction != "output") continue;
            if (stage.element)
                throw std::runtime_error("net " + net + " is driven by both " + stage.element->name + " and " + netlist.deck[at.element].name);
            stage.element = &netlist.deck[at.element];
        }
    }
    if (!stage.element) return stage;

    const DeckElement& element = *stage.element;
    stage.cell = &netlist.cell_of(element);
    stage.output = &output_pin(*stage.cell);
    std::string low = netlist.net_of(element, "VGND");
    std::string high = netlist.net_of(element, "VPWR");
    for (const auto& pin : stage.cell->pins) {
        if (pin.direction != "input") continue;
        std::string on = netlist.net_of(element, pin.name);
        if (on == "0" || on == low) {
            stage.side[pin.name] = false;
        } else if (on == high) {
            stage.side[pin.name] = true;
        } else {
            if (!stage.input.empty())
                throw std::runtime_error(element.name + " (line " + std::to_string(element.line) + ") has both " + stage.input +
                                         " and " + pin.name + " off the rails, so no one input is chained");
            stage.input = pin.name;
            stage.input_net = on;
        }
    }
    if (stage.input.empty())
        throw std::runtime_error(element.name + " (line " + std::to_string(element.line) + ") has every input on a rail");

    Function function(stage.output->function);
    auto levels = stage.side;
    levels[stage.input] = false;
    bool low_out = function.evaluate(levels);
    levels[stage.input] = true;
    bool high_out = function.evaluate(levels);
    if (low_out == high_out)
        throw std::runtime_error(element.name + " holds " + stage.output->name + " at " + (low_out ? "1" : "0") +
                                 " whatever " + stage.input + " does");
    stage.follows = high_out;
    return stage;
}

// the timing group of the chained input whose when holds in the side state
const TimingGroup& own_group(const StageCell& stage)
{
    const TimingGroup* chosen = nullptr;
    for (const auto& timing : stage.output->timing) {
        if (timing.related_pin != stage.input || timing.when.empty()) continue;
        bool holds = false;
        try {
            holds = Function(timing.when).evaluate(stage.side);
        } catch (const std::exception& error) {
            throw std::runtime_error(stage.cell->name + " " + stage.input + " to " + stage.output->name + " when \"" + timing.when +
                                     "\" (Liberty line " + std::to_string(timing.line) + "): " + error.what());
        }
        if (!holds) continue;
        if (chosen)
            throw std::runtime_error(stage.cell->name + " has two timing groups of " + stage.input + " that hold in the side state of " +
                                     stage.element->name + " (Liberty lines " + std::to_string(chosen->line) + " and " +
                                     std::to_string(timing.line) + ")");
        chosen = &timing;
    }
    if (!chosen)
        throw std::runtime_error(stage.cell->name + " has no timing group of " + stage.input + " to " + stage.output->name +
                                 " with a when that holds in the side state of " + stage.element->name);
    std::string sense = stage.follows ? "positive_unate" : "negative_unate";
    if (chosen->timing_sense != sense)
        throw std::runtime_error(stage.cell->name + " " + stage.input + " to " + stage.output->name + " when \"" + chosen->when +
                                 "\" is " + chosen->timing_sense + ", its function " + sense);
    return *chosen;
}

const TimingGroup& group_of(const Library& library, const Stage& stage)
{
    const LibertyCell* cell = library.cell(stage.cell);
    const LibertyPin* output = cell ? cell->pin(stage.output) : nullptr;
    if (output)
        for (const auto& timing : output->timing)
            if (timing.related_pin == stage.input && timing.when == stage.when) return timing;
    throw std::runtime_error(library.path + ": no timing group of " + stage.cell + " " + stage.input + " to " + stage.output +
                             " when \"" + stage.when + "\"");
}

void check_range(const std::vector<double>& axis, double value, double scale, const std::string& what, const std::string& unit)
{
    if (axis.empty()) return;
    double span = axis.back() - axis.front();
    double tolerance = span > 0 ? 1e-9 * span : 1e-12 * std::abs(axis.front());
    if (value >= axis.front() - tolerance && value <= axis.back() + tolerance) return;
    std::ostringstream message;
    message << what << " " << value * scale << " " << unit << " lies outside the table (" << axis.front() * scale << " to "
            << axis.back() * scale << " " << unit << ")";
    throw std::runtime_error(message.str());
}

std::string shown(double value)
{
    std::ostringstream text;
    text << std::setprecision(6) << value;
    return text.str();
}

// a line "name = value" of the given name, in any case
bool names_figure(const std::string& line, const std::string& name, std::string& value)
{
    size_t equals = line.find('=');
    if (equals == std::string::npos || lower(trimmed(line.substr(0, equals))) != lower(name)) return false;
    value = trimmed(line.substr(equals + 1));
    return true;
}

bool figure_printed(const std::string& log, const std::string& name)
{
    std::istringstream stream(log);
    std::string line;
    std::string value;
    while (std::getline(stream, line))
        if (names_figure(line, name, value)) return true;
    return false;
}

}  // namespace

std::vector<DeckElement> read_deck(const std::string& text, const std::string& origin)
{
    std::vector<DeckElement> deck;
    bool control = false;
    bool subckt = false;
    std::vector<LogicalLine> lines;
    try {
        lines = logical_lines(text, true);
    } catch (const std::exception& error) {
        throw std::runtime_error(origin + ": " + error.what());
    }
    for (const auto& line : lines) {
        std::string text_lower = lower(line.text);
        auto words = words_of(text_lower);
        const std::string& first = words.front();
        if (control) {
            if (first == ".endc") control = false;
            continue;
        }
        if (subckt) {
            if (first == ".ends") subckt = false;
            continue;
        }
        if (first == ".control") {
            control = true;
            continue;
        }
        if (first == ".subckt") {
            subckt = true;
            continue;
        }
        if (first == ".end") break;
        if (first[0] == '.') continue;

        DeckElement element;
        element.name = first;
        element.words = words;
        element.line = line.line;
        if (first[0] == 'x') {
            std::vector<std::string> nodes;
            for (size_t word = 1; word < words.size() && words[word].find('=') == std::string::npos; ++word) nodes.push_back(words[word]);
            if (nodes.size() < 2) throw std::runtime_error(origin + ":" + std::to_string(line.line) + ": instance " + first + " has no nets");
            element.cell = nodes.back();
            nodes.pop_back();
            element.nets = nodes;
        }
        deck.push_back(element);
    }
    if (control) throw std::runtime_error(origin + ": a .control block is never closed");
    return deck;
}

std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::string& text, const std::string& origin)
{
    std::map<std::string, std::vector<std::string>> ports;
    std::vector<LogicalLine> lines;
    try {
        lines = logical_lines(text, false);
    } catch (const std::exception& error) {
        throw std::runtime_error(origin + ": " + error.what());
    }
    for (const auto& line : lines) {
        auto words = words_of(lower(line.text));
        if (words.front() != ".subckt") continue;
        if (words.size() < 2) throw std::runtime_error(origin + ":" + std::to_string(line.line) + ": .subckt has no name");
        std::vector<std::string> names;
        for (size_t word = 2; word < words.size() && words[word].find('=') == std::string::npos; ++word) names.push_back(words[word]);
        if (ports.count(words[1])) throw std::runtime_error(origin + ":" + std::to_string(line.line) + ": a second .subckt " + words[1]);
        ports[words[1]] = names;
    }
    return ports;
}

std::string stage_net(const std::string& chain, int number)
{
    bool digit = !chain.empty() && std::isdigit(static_cast<unsigned char>(chain.back()));
    return chain + (digit ? "_" : "") + std::to_string(number);
}

std::vector<Stage> chain_stages(const std::vector<DeckElement>& deck, const std::map<std::string, std::vector<std::string>>& ports,
                                const Library& library, const std::string& chain)
{
    Netlist netlist(deck, ports, library);
    auto require_pin = [&](const StageCell& stage) {
        if (lower(stage.input) != chain)
            throw std::runtime_error(stage.element->name + " (line " + std::to_string(stage.element->line) + ") is chained through " +
                                     stage.input + ", but chain " + chain + " runs through the pin of its name");
    };

    // stage 0 is driven from the source, which rises on the first edge
    StageCell previous = stage_cell(netlist, stage_net(chain, 0));
    if (!previous.element) throw std::runtime_error("no cell drives net " + stage_net(chain, 0));
    require_pin(previous);
    bool input_rises = previous.follows;

    std::vector<Stage> stages;
    for (int number = 1;; ++number) {
        std::string net = stage_net(chain, number);
        StageCell stage = stage_cell(netlist, net);
        if (!stage.element) break;
        std::string fed = stage_net(chain, number - 1);
        if (stage.input_net != fed)
            throw std::runtime_error(stage.element->name + " drives " + net + " from " + stage.input_net + ", not from " + fed);
        require_pin(stage);

        // load
        double load_ff = 0;
        int pins = 0;
        for (const auto& at : netlist.pins_on.at(net)) {
            const DeckElement& element = deck[at.element];
            if (&element == stage.element) continue;
            const LibertyPin* pin = netlist.pin_at(at);
            if (!pin || pin->direction != "input")
                throw std::runtime_error(net + " reaches " + element.name + " at a port that is no Liberty input");
            if (!pin->has_capacitance) throw std::runtime_error(netlist.cell_of(element).name + " pin " + pin->name + " has no capacitance");
            load_ff += pin->capacitance * 1000;
            ++pins;
        }
        auto other = netlist.others_on.find(net);
        if (other != netlist.others_on.end())
            throw std::runtime_error(net + " also reaches " + deck[other->second.front()].name + ", which the Liberty load leaves out");
        if (pins == 0) break;

        const TimingGroup& group = own_group(stage);
        for (const char* edge : {"first", "second"}) {
            Stage entry;
            entry.chain = chain;
            entry.number = number;
            entry.edge = edge;
            entry.cell = stage.cell->name;
            entry.input = stage.input;
            entry.output = stage.output->name;
            entry.when = group.when;
            bool rises = std::string(edge) == "first" ? input_rises : !input_rises;
            entry.rises = stage.follows ? rises : !rises;
            entry.load_ff = load_ff;
            stages.push_back(entry);
        }
        input_rises = stage.follows ? input_rises : !input_rises;
    }
    if (stages.empty()) throw std::runtime_error("chain " + chain + " has no stage that drives another cell");
    return stages;
}

double read_figure(const std::string& log, const std::string& name, const std::string& origin, int* line_of_figure)
{
    std::istringstream stream(log);
    std::string line;
    int number = 0;
    int found_line = 0;
    double value = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::string text;
        if (!names_figure(line, name, text)) continue;
        if (found_line)
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + name + " is printed a second time (first on line " +
                                     std::to_string(found_line) + ")");
        if (!parse_number(text, value)) throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + name + " '" + text + "' is not a number");
        found_line = number;
    }
    if (!found_line) throw std::runtime_error(origin + ": no figure " + name);
    if (line_of_figure) *line_of_figure = found_line;
    return value;
}

std::string log_corner(const std::string& log, const std::string& origin)
{
    const std::regex title(R"(^Circuit: \* run at ([a-z]+), (\S+) v, (\S+) c\s*$)", std::regex::icase);
    const std::regex analysis(R"(^Doing analysis at TEMP = (\S+) )");
    std::istringstream stream(log);
    std::string line;
    int number = 0;
    const charz::Corner* corner = nullptr;
    int title_line = 0;
    std::vector<std::pair<int, std::string>> temperatures;
    while (std::getline(stream, line)) {
        ++number;
        std::smatch match;
        if (std::regex_search(line, match, analysis)) {
            temperatures.push_back({number, match[1]});
            continue;
        }
        if (!std::regex_search(line, match, title)) continue;
        const std::string where = origin + ":" + std::to_string(number) + ": ";
        double voltage = 0;
        double temperature = 0;
        if (!parse_number(match[2], voltage) || !parse_number(match[3], temperature))
            throw std::runtime_error(where + "cannot read the corner in '" + line + "'");
        const charz::Corner* found = nullptr;
        for (const auto& candidate : charz::corners())
            if (candidate.process == lower(match[1]) && std::abs(candidate.vdd - voltage) <= 1e-4 &&
                std::abs(candidate.temp - temperature) <= 1e-3)
                found = &candidate;
        if (!found)
            throw std::runtime_error(where + "the run at " + std::string(match[1]) + ", " + std::string(match[2]) + " v, " +
                                     std::string(match[3]) + " c is at no corner of the project");
        if (corner && found != corner)
            throw std::runtime_error(where + "a run at " + found->name + ", after one at " + corner->name + " on line " +
                                     std::to_string(title_line));
        corner = found;
        title_line = number;
    }
    if (!corner) throw std::runtime_error(origin + ": the log names no corner (no line 'Circuit: * run at PROCESS, V v, T c')");
    for (const auto& [at, text] : temperatures) {
        double temperature = 0;
        if (!parse_number(text, temperature) || std::abs(temperature - corner->temp) > 1e-3)
            throw std::runtime_error(origin + ":" + std::to_string(at) + ": the analysis runs at " + text + " C, where the run at " +
                                     corner->name + " (line " + std::to_string(title_line) + ") needs " + shown(corner->temp) + " C");
    }
    return corner->name;
}

double liberty_delay_ps(const LibertyTable& table, double slew_ps, double load_ff, const std::string& what)
{
    if (!table.present()) throw std::runtime_error(what + ": the table is missing");
    check_range(table.slews, slew_ps / 1000, 1000, what + ": input slew", "ps");
    check_range(table.loads, load_ff / 1000, 1000, what + ": load", "fF");
    return table.interpolate(slew_ps / 1000, load_ff / 1000) * 1000;
}

void measure_stages(std::vector<Stage>& stages, const Library& library, const std::string& log, const std::string& origin)
{
    for (auto& stage : stages) {
        int line = 0;
        stage.simulated_ps = read_figure(log, stage.figure() + "_ps", origin, &line);
        if (!(stage.simulated_ps > 0))
            throw std::runtime_error(origin + ":" + std::to_string(line) + ": stage " + stage.figure() + ": the delay " + stage.figure() +
                                     "_ps is " + shown(stage.simulated_ps) + " ps, not above zero");
        stage.slew_ps = read_figure(log, stage.figure() + "_slew_ps", origin);
        const TimingGroup& group = group_of(library, stage);
        const LibertyTable& table = stage.rises ? group.cell_rise : group.cell_fall;
        std::string what = stage.figure() + ", " + library.path + " " + stage.cell + " " + stage.input + " to " + stage.output +
                           (stage.rises ? " cell_rise" : " cell_fall") + " when \"" + stage.when + "\"";
        stage.liberty_ps = liberty_delay_ps(table, stage.slew_ps, stage.load_ff, what);
    }
}

double excess_pct(double simulated_ps, double liberty_ps, double floor_ps)
{
    double base = std::max(liberty_ps, floor_ps);
    if (!(base > 0)) throw std::runtime_error("a Liberty delay of " + shown(liberty_ps) + " ps gives no base for a percentage");
    return (simulated_ps - liberty_ps) / base * 100;
}

ChainBound bound_chain(const std::vector<Stage>& stages, double floor_ps)
{
    if (stages.empty()) throw std::runtime_error("no stage to bound");
    ChainBound bound;
    bool first = true;
    for (const auto& stage : stages) {
        double excess = excess_pct(stage.simulated_ps, stage.liberty_ps, floor_ps);
        bound.excess_pct = first ? excess : std::max(bound.excess_pct, excess);
        bound.shortfall_pct = first ? -excess : std::max(bound.shortfall_pct, -excess);
        first = false;
    }
    return bound;
}

int stagebound_main(const std::vector<std::string>& args)
{
    CommandLine options(stagebound_usage, args);
    double floor_ps = 0;
    if (options.has("--floor-ps") && (!parse_number(options.get("--floor-ps"), floor_ps) || floor_ps < 0))
        throw std::runtime_error("--floor-ps '" + options.get("--floor-ps") + "' is not a number of ps of at least 0");

    const Library library = read_liberty(options.get("--lib"));
    const auto deck = read_deck(read_input(options.get("--deck")), options.get("--deck"));
    const auto ports = read_subckt_ports(read_input(options.get("--cells")), options.get("--cells"));
    const std::string& log_path = options.get("--log");
    const std::string log = read_input(log_path);
    require_corner(library, log_corner(log, log_path), "the run in " + log_path);

    // adding 0 turns a negative zero into a plain one
    std::ostringstream out;
    out << std::setprecision(6);
    for (const auto& chain : options.all("--chain")) {
        auto stages = chain_stages(deck, ports, library, lower(chain));
        measure_stages(stages, library, log, log_path);

        // a figure past the last stage means the deck and the log disagree
        std::string beyond = stage_net(stages.back().chain, stages.back().number + 1) + "_first_ps";
        if (figure_printed(log, beyond))
            throw std::runtime_error(log_path + ": " + beyond + " is printed, but that stage drives no cell in the deck");

        for (const auto& stage : stages) {
            if (stage.edge == "first") out << stage_net(stage.chain, stage.number) << "_load_ff = " << stage.load_ff + 0.0 << "\n";
            out << stage.figure() << "_liberty_ps = " << stage.liberty_ps + 0.0 << "\n";
            out << stage.figure() << "_excess_pct = " << excess_pct(stage.simulated_ps, stage.liberty_ps, floor_ps) + 0.0 << "\n";
        }
        ChainBound bound = bound_chain(stages, floor_ps);
        out << stages.front().chain << "_liberty_excess_pct = " << bound.excess_pct + 0.0 << "\n";
        out << stages.front().chain << "_liberty_shortfall_pct = " << bound.shortfall_pct + 0.0 << "\n";
    }
    std::cout << out.str();
    return 0;
}

}  // namespace whorl::views
