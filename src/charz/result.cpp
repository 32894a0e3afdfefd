#include "charz/result.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

namespace whorl::charz {

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool read_number(const std::string& word, double& value)
{
    if (word.empty()) return false;
    char* end = nullptr;
    value = std::strtod(word.c_str(), &end);
    return end == word.c_str() + word.size() && std::isfinite(value);
}

std::string write_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

namespace {

bool parse_index(const std::string& word, int& value)
{
    if (word.empty() || word.size() > 6 || !std::all_of(word.begin(), word.end(), ::isdigit)) return false;
    value = std::stoi(word);
    return true;
}

// the levels of every input, in the cell's order, with one input set
std::string full_state(const Setup& setup, const SideState& state, bool input_level)
{
    std::string bits;
    size_t held = 0;
    for (const auto& input : setup.inputs) {
        if (input == state.input) bits += input_level ? '1' : '0';
        else bits += state.levels[held++] ? '1' : '0';
    }
    return bits;
}

std::map<std::string, bool> levels_of(const std::string& bits, const std::vector<std::string>& inputs)
{
    std::map<std::string, bool> levels;
    for (size_t i = 0; i < inputs.size(); ++i) levels[inputs[i]] = bits.at(i) == '1';
    return levels;
}

const SideState* find_state(const Setup& setup, const std::string& input, const std::string& bits, bool sensitising)
{
    for (const auto& state : setup.states)
        if (state.input == input && state.bits() == bits && state.sensitising == sensitising) return &state;
    return nullptr;
}

}  // namespace

RunLog read_log(const std::string& text, const Setup& setup)
{
    RunLog log;
    std::vector<std::string> problems;
    const double vdd = setup.corner.vdd;
    const double band = 0.02 * vdd;
    const Function function = Function::parse(setup.function);

    const std::regex failed(R"(failed)", std::regex::icase);
    const std::regex error(R"(\berror\b|\bfatal\b|aborted|timestep too small|unable to open|could not find|no such|)"
                           R"(undefined|not a valid|too (few|many) parameters|can't|cannot)",
                           std::regex::icase);
    bool done = false;

    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const std::string where = "line " + std::to_string(number) + ": ";
        if (std::regex_search(line, failed)) {
            problems.push_back(where + "failed measure: " + line);
            continue;
        }
        if (std::regex_search(line, error)) {
            problems.push_back(where + "error: " + line);
            continue;
        }
        auto words = split_words(line);
        if (words.empty()) continue;
        const std::string& kind = words[0];
        if (kind == "charz" && words.size() == 2 && words[1] == "done") {
            done = true;
            continue;
        }
        if (kind != "point" && kind != "held" && kind != "leakage") continue;

        const size_t expected = kind == "point" ? 18 : kind == "held" ? 13 : 4;
        if (words.size() != expected) {
            problems.push_back(where + kind + " line has " + std::to_string(words.size()) + " words, not " +
                               std::to_string(expected) + ": " + line);
            continue;
        }

        if (kind == "leakage") {
            const std::string& bits = words[1];
            Leakage leakage;
            if (bits.size() != setup.inputs.size() || bits.find_first_not_of("01") != std::string::npos) {
                problems.push_back(where + "unknown input state: " + line);
                continue;
            }
            if (!read_number(words[2], leakage.current) || !read_number(words[3], leakage.level)) {
                problems.push_back(where + "unreadable value: " + line);
                continue;
            }
            if (!log.leakage.emplace(bits, leakage).second) problems.push_back(where + "repeated: " + line);
            continue;
        }

        const std::string& input = words[1];
        const std::string& bits = words[2];
        const bool timed = kind == "point";
        const SideState* state = find_state(setup, input, bits, timed);
        int slew = 0, load = 0;
        size_t first = timed ? 5 : 4;
        if (!state) {
            problems.push_back(where + "no such side state: " + line);
            continue;
        }
        if (!parse_index(words[3], slew) || (timed && !parse_index(words[4], load)) ||
            slew >= static_cast<int>(setup.grid.slews.size()) || load >= static_cast<int>(setup.grid.loads.size())) {
            problems.push_back(where + "index off the grid: " + line);
            continue;
        }
        std::vector<double> values;
        bool readable = true;
        for (size_t i = first; i < words.size(); ++i) {
            double value = 0;
            readable = readable && read_number(words[i], value);
            values.push_back(value);
        }
        if (!readable) {
            problems.push_back(where + "unreadable value: " + line);
            continue;
        }
        Point point;
        point.start = values[0];
        point.middle = values[1];
        point.end = values[2];
        for (int edge = 0; edge < 2; ++edge) {
            if (timed) {
                size_t at = 3 + 5 * edge;
                point.delay[edge] = values[at];
                point.slew[edge] = values[at + 1];
                point.charge[edge] = values[at + 2];
                point.input[edge] = values[at + 3];
                point.level[edge] = values[at + 4];
            } else {
                size_t at = 3 + 3 * edge;
                point.charge[edge] = values[at];
                point.input[edge] = values[at + 1];
                point.level[edge] = values[at + 2];
            }
        }
        if (!(point.start < point.middle && point.middle < point.end)) problems.push_back(where + "times out of order: " + line);
        if (point.start < 0) problems.push_back(where + "a window time is below zero: " + line);

        // every crossing lies inside the transient, which the deck stops a margin after the last window
        const double stop = point.end + stop_margin;
        const double half_ramp = setup.grid.slews[slew] * 1e-9 / slew_of_ramp / 2;
        for (int edge = 0; timed && edge < 2; ++edge) {
            const std::string name = "edge " + std::to_string(edge + 1);
            const double start = edge == 0 ? point.start : point.middle;
            const double crossing = start + half_ramp + point.delay[edge];
            // a 1e-5 share of the run allows for the six digits that ngspice prints
            if (crossing > stop * (1 + 1e-5))
                problems.push_back(where + "the delay of " + name + " ends at " + write_number(crossing) + " s, past the run's stop time of " +
                                   write_number(stop) + " s: " + line);
            if (point.slew[edge] > (stop - start) * (1 + 1e-5))
                problems.push_back(where + "the slew of " + name + " (" + write_number(point.slew[edge]) +
                                   " s) is longer than its window to the run's stop time: " + line);
        }
        for (int edge = 0; edge < 2; ++edge) {
            if (timed && !(point.delay[edge] > 0 && point.slew[edge] > 0))
                problems.push_back(where + "delay or slew not above zero: " + line);
            // a first-edge measure has no end time, so in a short window it takes
            // its crossing from the second edge; the level at the window's end shows it
            bool high = function.evaluate(levels_of(full_state(setup, *state, edge == 0), setup.inputs));
            double rail = high ? vdd : 0;
            if (std::fabs(point.level[edge] - rail) > band)
                problems.push_back(where + "the output is off its rail at the end of edge " + std::to_string(edge + 1) +
                                   " (" + write_number(point.level[edge]) + " V): " + line);
        }
        if (timed) {
            if (!log.points.emplace(std::make_tuple(input, bits, slew, load), point).second)
                problems.push_back(where + "repeated: " + line);
        } else if (!log.held.emplace(std::make_tuple(input, bits, slew), point).second) {
            problems.push_back(where + "repeated: " + line);
        }
    }

    // every point, held edge and leakage state
    const int slews = static_cast<int>(setup.grid.slews.size());
    const int loads = static_cast<int>(setup.grid.loads.size());
    for (const SideState* state : setup.sensitising())
        for (int slew = 0; slew < slews; ++slew)
            for (int load = 0; load < loads; ++load)
                if (!log.points.count({state->input, state->bits(), slew, load}))
                    problems.push_back("missing point " + state->input + " " + state->bits() + " slew " +
                                       std::to_string(slew) + " load " + std::to_string(load));
    for (const SideState* state : setup.held())
        for (int slew = 0; slew < slews; ++slew)
            if (!log.held.count({state->input, state->bits(), slew}))
                problems.push_back("missing held edge " + state->input + " " + state->bits() + " slew " +
                                   std::to_string(slew));
    for (const auto& state : input_states(setup.inputs))
        if (!log.leakage.count(state_bits(state, setup.inputs)))
            problems.push_back("missing leakage state " + state_bits(state, setup.inputs));
    if (!done) problems.push_back("the run did not reach its end ('charz done')");

    for (const auto& [bits, leakage] : log.leakage) {
        double rail = function.evaluate(levels_of(bits, setup.inputs)) ? vdd : 0;
        if (std::fabs(leakage.level - rail) > band)
            problems.push_back("leakage state " + bits + ": the output stands at " + write_number(leakage.level) + " V");
    }

    if (!problems.empty()) {
        std::string message = std::to_string(problems.size()) + " problem" + (problems.size() > 1 ? "s" : "") +
                              " in the ngspice output";
        for (size_t i = 0; i < problems.size() && i < 12; ++i) message += "\n  " + problems[i];
        if (problems.size() > 12) message += "\n  ...";
        throw std::runtime_error(message);
    }
    return log;
}

Result tabulate(const RunLog& log, const Setup& setup)
{
    Result result;
    result.command = setup.command;
    result.cell = setup.cell;
    result.corner = setup.corner.name;
    result.vdd = setup.corner.vdd;
    result.temp = setup.corner.temp;
    result.function = setup.function;
    result.output = setup.output;
    result.inputs = setup.inputs;
    result.grid = setup.grid;
    const double vdd = setup.corner.vdd;
    const size_t slews = setup.grid.slews.size();
    const size_t loads = setup.grid.loads.size();

    // energy from the supply over one edge's window, less the leakage of the state that it ends in
    auto energy = [&](const Point& point, int edge, const std::string& after) {
        double window = edge == 0 ? point.middle - point.start : point.end - point.middle;
        double standing = log.leakage.at(after).current;
        return -vdd * (point.charge[edge] - standing * window);
    };

    for (const SideState* state : setup.sensitising()) {
        Arc arc;
        arc.input = state->input;
        arc.state = state->bits();
        arc.when = state->when();
        arc.positive = state->positive;
        for (Table* table : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition,
                             &arc.rise_power, &arc.fall_power})
            table->assign(slews, std::vector<double>(loads, 0));
        for (size_t slew = 0; slew < slews; ++slew)
            for (size_t load = 0; load < loads; ++load) {
                const Point& point = log.points.at({state->input, arc.state, static_cast<int>(slew), static_cast<int>(load)});
                for (int edge = 0; edge < 2; ++edge) {
                    const bool rising = (edge == 0) == state->positive;
                    double joules = energy(point, edge, full_state(setup, *state, edge == 0));
                    // the supply also delivers the load's CV2 when it charges the load
                    if (rising) joules -= setup.grid.loads[load] * 1e-12 * vdd * vdd;
                    (rising ? arc.cell_rise : arc.cell_fall)[slew][load] = point.delay[edge] * 1e9;
                    (rising ? arc.rise_transition : arc.fall_transition)[slew][load] = point.slew[edge] * 1e9;
                    (rising ? arc.rise_power : arc.fall_power)[slew][load] = joules * 1e12;
                }
            }
        result.arcs.push_back(arc);
    }

    for (const SideState* state : setup.held()) {
        HeldEnergy held;
        held.input = state->input;
        held.state = state->bits();
        held.when = state->when();
        for (size_t slew = 0; slew < slews; ++slew) {
            const Point& point = log.held.at({state->input, held.state, static_cast<int>(slew)});
            held.rise_power.push_back(energy(point, 0, full_state(setup, *state, true)) * 1e12);
            held.fall_power.push_back(energy(point, 1, full_state(setup, *state, false)) * 1e12);
        }
        result.held.push_back(held);
    }

    // charge over swing at the slew nearest 50 ps and the lightest load, the largest over side
    // states, because a mean lets a fan-out in a heavy state load its driver past Liberty's sum
    size_t quick = 0;
    for (size_t slew = 0; slew < slews; ++slew)
        if (std::fabs(setup.grid.slews[slew] - 0.05) < std::fabs(setup.grid.slews[quick] - 0.05)) quick = slew;
    for (const auto& input : setup.inputs) {
        PinCapacitance pin;
        pin.input = input;
        int count = 0;
        for (const auto& state : setup.states) {
            if (state.input != input) continue;
            const Point& point = state.sensitising
                                     ? log.points.at({input, state.bits(), static_cast<int>(quick), 0})
                                     : log.held.at({input, state.bits(), static_cast<int>(quick)});
            pin.rise = std::max(pin.rise, std::fabs(point.input[0]) / vdd * 1e12);
            pin.fall = std::max(pin.fall, std::fabs(point.input[1]) / vdd * 1e12);
            ++count;
        }
        if (count == 0) throw std::runtime_error(input + " has no side state");
        result.capacitance.push_back(pin);
    }

    for (const auto& state : input_states(setup.inputs)) {
        LeakageState leakage;
        leakage.state = state_bits(state, setup.inputs);
        leakage.when = state_when(state, setup.inputs);
        leakage.power = -vdd * log.leakage.at(leakage.state).current * 1e9;
        result.leakage.push_back(leakage);
    }
    return result;
}

namespace {

void write_values(std::ostringstream& out, const std::vector<double>& values)
{
    for (double value : values) out << " " << write_number(value);
    out << "\n";
}

void write_table(std::ostringstream& out, const Table& table)
{
    std::vector<double> flat;
    for (const auto& row : table) flat.insert(flat.end(), row.begin(), row.end());
    write_values(out, flat);
}

std::string when_of(const std::string& input, const std::string& bits, const std::vector<std::string>& inputs)
{
    if (bits == "-") return "";
    std::string text;
    size_t at = 0;
    for (const auto& other : inputs) {
        if (other == input) continue;
        if (at >= bits.size()) throw std::runtime_error("side state " + bits + " is too short for " + input);
        text += (text.empty() ? "" : "&") + std::string(bits[at++] == '1' ? "" : "!") + other;
    }
    if (at != bits.size()) throw std::runtime_error("side state " + bits + " is too long for " + input);
    return text;
}

}  // namespace

std::string result_text(const Result& result)
{
    std::ostringstream out;
    out << "# " << result.command << "\n";
    out << "cell " << result.cell << "\n";
    out << "corner " << result.corner << " " << write_number(result.vdd) << " " << write_number(result.temp) << "\n";
    out << "function " << result.function << "\n";
    out << "output " << result.output << "\n";
    out << "inputs";
    for (const auto& input : result.inputs) out << " " << input;
    out << "\n";
    out << "slews";
    write_values(out, result.grid.slews);
    out << "loads";
    write_values(out, result.grid.loads);
    for (const auto& pin : result.capacitance)
        out << "capacitance " << pin.input << " " << write_number(pin.rise) << " " << write_number(pin.fall) << "\n";
    for (const auto& leakage : result.leakage) out << "leakage " << leakage.state << " " << write_number(leakage.power) << "\n";
    for (const auto& arc : result.arcs) {
        const std::string key = "arc " + arc.input + " " + arc.state + " " + (arc.positive ? "positive" : "negative");
        const std::pair<const char*, const Table*> tables[] = {
            {"cell_rise", &arc.cell_rise},   {"rise_transition", &arc.rise_transition},
            {"cell_fall", &arc.cell_fall},   {"fall_transition", &arc.fall_transition},
            {"rise_power", &arc.rise_power}, {"fall_power", &arc.fall_power}};
        for (const auto& [name, table] : tables) {
            out << key << " " << name;
            write_table(out, *table);
        }
    }
    for (const auto& held : result.held) {
        out << "held " << held.input << " " << held.state << " rise_power";
        write_values(out, held.rise_power);
        out << "held " << held.input << " " << held.state << " fall_power";
        write_values(out, held.fall_power);
    }
    return out.str();
}

Result parse_result(const std::string& text, const std::string& origin)
{
    Result result;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    std::set<std::string> seen;
    auto fail = [&](const std::string& message) {
        throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + message);
    };
    auto numbers = [&](const std::vector<std::string>& words, size_t first) {
        std::vector<double> values;
        for (size_t i = first; i < words.size(); ++i) {
            double value = 0;
            if (!read_number(words[i], value)) fail("cannot read '" + words[i] + "'");
            values.push_back(value);
        }
        return values;
    };
    auto once = [&](const std::string& key) {
        if (!seen.insert(key).second) fail("'" + key + "' is given twice");
    };

    while (std::getline(stream, line)) {
        ++number;
        if (number == 1) {
            if (line.rfind("# ", 0) != 0) fail("the first line names the command that wrote the file");
            result.command = line.substr(2);
            continue;
        }
        auto words = split_words(line);
        if (words.empty()) continue;
        const std::string& key = words[0];
        if (key == "cell" && words.size() == 2) {
            once(key);
            result.cell = words[1];
        } else if (key == "corner" && words.size() == 4) {
            once(key);
            result.corner = words[1];
            auto values = numbers(words, 2);
            result.vdd = values[0];
            result.temp = values[1];
            auto known = std::find_if(corners().begin(), corners().end(),
                                      [&](const Corner& corner) { return corner.name == result.corner; });
            if (known == corners().end()) fail("unknown corner " + result.corner);
            if (std::fabs(known->vdd - result.vdd) > 1e-6 || std::fabs(known->temp - result.temp) > 1e-6)
                fail("corner " + result.corner + " is at " + write_number(known->vdd) + " V and " + write_number(known->temp) + " C, not at " +
                     write_number(result.vdd) + " V and " + write_number(result.temp) + " C");
        } else if (key == "function" && words.size() >= 2) {
            once(key);
            result.function = line.substr(line.find("function") + 9);
        } else if (key == "output" && words.size() == 2) {
            once(key);
            result.output = words[1];
        } else if (key == "inputs" && words.size() >= 2) {
            once(key);
            result.inputs.assign(words.begin() + 1, words.end());
        } else if (key == "slews" || key == "loads") {
            once(key);
            auto values = numbers(words, 1);
            if (values.empty()) fail("no " + key);
            for (size_t i = 0; i < values.size(); ++i) {
                if (values[i] < 0) fail(key + " hold " + write_number(values[i]) + ", below zero");
                if (i > 0 && !(values[i] > values[i - 1])) fail(key + " do not rise");
            }
            (key == "slews" ? result.grid.slews : result.grid.loads) = values;
        } else if (key == "capacitance" && words.size() == 4) {
            once("capacitance " + words[1]);
            auto values = numbers(words, 2);
            for (double value : values)
                if (!(value > 0)) fail("the capacitance of " + words[1] + " is " + write_number(value) + " pF, not above zero");
            result.capacitance.push_back({words[1], values[0], values[1]});
        } else if (key == "leakage" && words.size() == 3) {
            once("leakage " + words[1]);
            result.leakage.push_back({words[1], "", numbers(words, 2)[0]});
        } else if (key == "arc" && words.size() >= 6) {
            once(words[1] + " " + words[2] + " " + words[4]);
            const size_t slews = result.grid.slews.size(), loads = result.grid.loads.size();
            if (slews == 0 || loads == 0) fail("an arc before the grid");
            auto values = numbers(words, 5);
            if (values.size() != slews * loads) fail("a table of " + std::to_string(values.size()) + " values, not " +
                                                     std::to_string(slews * loads));
            if (words[3] != "positive" && words[3] != "negative") fail("the sense is positive or negative");
            auto found = std::find_if(result.arcs.begin(), result.arcs.end(),
                                      [&](const Arc& arc) { return arc.input == words[1] && arc.state == words[2]; });
            if (found == result.arcs.end()) {
                Arc arc;
                arc.input = words[1];
                arc.state = words[2];
                arc.positive = words[3] == "positive";
                result.arcs.push_back(arc);
                found = result.arcs.end() - 1;
            } else if (found->positive != (words[3] == "positive")) {
                fail("the arc changes its sense");
            }
            Table table(slews, std::vector<double>(loads));
            for (size_t slew = 0; slew < slews; ++slew)
                for (size_t load = 0; load < loads; ++load) table[slew][load] = values[slew * loads + load];
            const std::string& name = words[4];
            const bool timing = name == "cell_rise" || name == "cell_fall" || name == "rise_transition" || name == "fall_transition";
            for (size_t slew = 0; timing && slew < slews; ++slew)
                for (size_t load = 0; load < loads; ++load)
                    if (!(table[slew][load] > 0))
                        fail("arc " + words[1] + " " + words[2] + " " + name + " holds " + write_number(table[slew][load]) + " ns at slew " +
                             std::to_string(slew) + " load " + std::to_string(load) + ", not above zero");
            if (name == "cell_rise") found->cell_rise = table;
            else if (name == "rise_transition") found->rise_transition = table;
            else if (name == "cell_fall") found->cell_fall = table;
            else if (name == "fall_transition") found->fall_transition = table;
            else if (name == "rise_power") found->rise_power = table;
            else if (name == "fall_power") found->fall_power = table;
            else fail("unknown table " + name);
        } else if (key == "held" && words.size() >= 5) {
            once("held " + words[1] + " " + words[2] + " " + words[3]);
            auto values = numbers(words, 4);
            if (values.size() != result.grid.slews.size()) fail("a held edge needs one value for each slew");
            auto found = std::find_if(result.held.begin(), result.held.end(), [&](const HeldEnergy& held) {
                return held.input == words[1] && held.state == words[2];
            });
            if (found == result.held.end()) {
                result.held.push_back({words[1], words[2], "", {}, {}});
                found = result.held.end() - 1;
            }
            if (words[3] == "rise_power") found->rise_power = values;
            else if (words[3] == "fall_power") found->fall_power = values;
            else fail("unknown held table " + words[3]);
        } else {
            fail("cannot read '" + line + "'");
        }
    }

    for (const char* key : {"cell", "corner", "function", "output", "inputs", "slews", "loads"})
        if (!seen.count(key)) fail(std::string("no '") + key + "' line");
    const size_t count = result.inputs.size();
    for (auto& leakage : result.leakage) {
        if (leakage.state.size() != count || leakage.state.find_first_not_of("01") != std::string::npos)
            fail("leakage state " + leakage.state + " does not fit the inputs");
        leakage.when = state_when(levels_of(leakage.state, result.inputs), result.inputs);
    }
    if (result.leakage.size() != (1u << count)) fail("leakage is needed in every input state");
    for (auto& arc : result.arcs) {
        arc.when = when_of(arc.input, arc.state, result.inputs);
        for (const Table* table : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition,
                                   &arc.rise_power, &arc.fall_power})
            if (table->empty()) fail("arc " + arc.input + " " + arc.state + " lacks a table");
    }
    for (auto& held : result.held) {
        held.when = when_of(held.input, held.state, result.inputs);
        if (held.rise_power.empty() || held.fall_power.empty()) fail("held edge " + held.input + " " + held.state + " lacks a table");
    }
    if (result.capacitance.size() != count) fail("a capacitance is needed for every input");
    return result;
}

}  // namespace whorl::charz
