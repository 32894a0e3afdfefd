#include "extract/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace whorl::extract {

int Circuit::net(const std::string& net_name) const
{
    for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i].name == net_name) return static_cast<int>(i);
    return -1;
}

namespace {

struct Statement {
    int line = 0;
    std::vector<std::string> words;
};

std::string lower(std::string text)
{
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

[[noreturn]] void fail(const std::string& origin, int line, const std::string& message)
{
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

// logical lines: comments dropped, continuations joined, spaces around = closed up
std::vector<Statement> statements(const std::string& text, const std::string& origin)
{
    std::vector<Statement> result;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        size_t first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*') continue;

        bool continued = raw[first] == '+';
        std::string body = continued ? raw.substr(first + 1) : raw.substr(first);
        std::string spaced;
        for (char c : body) {
            if (c == '=') spaced += " = ";
            else spaced += c;
        }
        std::istringstream split(spaced);
        std::vector<std::string> words;
        for (std::string word; split >> word;) words.push_back(word);
        for (size_t i = 0; i < words.size(); ++i) {
            if (words[i] != "=") continue;
            if (i == 0 || i + 1 >= words.size() || words[i - 1] == "=" || words[i + 1] == "=")
                fail(origin, number, "garbled parameter");
        }
        std::vector<std::string> joined;
        for (size_t i = 0; i < words.size(); ++i) {
            if (words[i] == "=") {
                if (joined.back().find('=') != std::string::npos) fail(origin, number, "garbled parameter");
                joined.back() += "=" + words[i + 1];
                ++i;
            } else {
                joined.push_back(words[i]);
            }
        }

        if (continued) {
            if (result.empty()) fail(origin, number, "continuation line with nothing to continue");
            result.back().words.insert(result.back().words.end(), joined.begin(), joined.end());
        } else {
            result.push_back({number, joined});
        }
    }
    return result;
}

geom::Coord size_value(const std::string& text, const Technology& tech, const std::string& origin, int line,
                       const std::string& what)
{
    double value = 0;
    size_t used = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        fail(origin, line, what + "=" + text + " is not a number");
    }
    if (used != text.size()) fail(origin, line, what + "=" + text + " is not a plain number in " + tech.unit_name);
    if (!(value > 0)) fail(origin, line, what + "=" + text + " is not positive");
    double scaled = value * static_cast<double>(tech.unit);
    double whole = std::round(scaled);
    if (std::fabs(scaled - whole) > 1e-6)
        fail(origin, line, what + "=" + text + " is not a whole number of layout units");
    return static_cast<geom::Coord>(whole);
}

int net_index(Circuit& circuit, std::map<std::string, int>& index, const std::string& name)
{
    auto found = index.find(name);
    if (found != index.end()) return found->second;
    int id = static_cast<int>(circuit.nets.size());
    circuit.nets.push_back({name, {}});
    index[name] = id;
    return id;
}

}  // namespace

Circuit parse_cdl(const std::string& text, const std::string& origin, const Technology& tech,
                  const std::string& cell_name)
{
    std::vector<Circuit> circuits;
    bool open = false;
    int open_line = 0;
    std::map<std::string, int> nets;
    std::set<std::string> device_names;

    for (const Statement& statement : statements(text, origin)) {
        const auto& words = statement.words;
        std::string keyword = lower(words[0]);

        if (keyword == ".end") break;
        if (keyword == ".subckt") {
            if (open) fail(origin, statement.line, ".SUBCKT inside another subcircuit");
            if (words.size() < 2) fail(origin, statement.line, ".SUBCKT without a name");
            Circuit circuit;
            circuit.name = words[1];
            for (const auto& existing : circuits)
                if (existing.name == circuit.name) fail(origin, statement.line, "second subcircuit " + circuit.name);
            nets.clear();
            device_names.clear();
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos || words[i].find(':') != std::string::npos)
                    fail(origin, statement.line, "parameter '" + words[i] + "' on a .SUBCKT line");
                if (nets.count(words[i])) fail(origin, statement.line, "port " + words[i] + " listed twice");
                circuit.ports.push_back(words[i]);
                net_index(circuit, nets, words[i]);
            }
            circuits.push_back(circuit);
            open = true;
            open_line = statement.line;
            continue;
        }
        if (keyword == ".ends") {
            if (!open) fail(origin, statement.line, ".ENDS without .SUBCKT");
            if (words.size() > 1 && words[1] != circuits.back().name)
                fail(origin, statement.line, ".ENDS " + words[1] + " closes " + circuits.back().name);
            open = false;
            continue;
        }
        if (keyword[0] == '.') fail(origin, statement.line, "unsupported control line " + words[0]);
        if (!open) fail(origin, statement.line, "element " + words[0] + " outside a subcircuit");
        if (keyword[0] != 'm') fail(origin, statement.line, "element " + words[0] + " is not a transistor");

        Circuit& circuit = circuits.back();
        if (words.size() < 6) fail(origin, statement.line, "transistor " + words[0] + " needs drain, gate, source, bulk and model");
        for (size_t i = 1; i < 6; ++i)
            if (words[i].find('=') != std::string::npos)
                fail(origin, statement.line, "transistor " + words[0] + " needs drain, gate, source, bulk and model");
        if (!device_names.insert(words[0]).second) fail(origin, statement.line, "transistor " + words[0] + " listed twice");

        Device device;
        device.name = words[0];
        device.drain = net_index(circuit, nets, words[1]);
        device.gate = net_index(circuit, nets, words[2]);
        device.source = net_index(circuit, nets, words[3]);
        device.bulk = net_index(circuit, nets, words[4]);
        device.model = words[5];
        if (device.model != tech.nfet_model && device.model != tech.pfet_model)
            fail(origin, statement.line, "model " + device.model + " is neither " + tech.nfet_model + " nor " + tech.pfet_model);
        for (size_t i = 6; i < words.size(); ++i) {
            size_t equals = words[i].find('=');
            if (equals == std::string::npos) fail(origin, statement.line, "stray word '" + words[i] + "'");
            std::string key = lower(words[i].substr(0, equals));
            std::string value = words[i].substr(equals + 1);
            if (key == "w") device.width = size_value(value, tech, origin, statement.line, "w");
            else if (key == "l") device.length = size_value(value, tech, origin, statement.line, "l");
            else if ((key == "m" || key == "mult" || key == "nf") && value != "1")
                fail(origin, statement.line, key + "=" + value + " is not supported; list each device");
        }
        if (device.width == 0 || device.length == 0)
            fail(origin, statement.line, "transistor " + device.name + " lacks w= or l=");
        circuit.devices.push_back(device);
    }
    if (open) fail(origin, open_line, "subcircuit " + circuits.back().name + " has no .ENDS");
    if (circuits.empty()) throw std::runtime_error(origin + ": no subcircuit");

    if (cell_name.empty()) {
        if (circuits.size() > 1) throw std::runtime_error(origin + ": several subcircuits and no cell named");
        return circuits.front();
    }
    for (const auto& circuit : circuits)
        if (circuit.name == cell_name) return circuit;
    if (circuits.size() == 1) return circuits.front();
    throw std::runtime_error(origin + ": no subcircuit " + cell_name);
}

Circuit read_cdl(const std::string& path, const Technology& tech, const std::string& cell_name)
{
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_cdl(text.str(), path, tech, cell_name);
}

std::string format_length(geom::Coord value, const Technology& tech)
{
    std::ostringstream out;
    out << std::setprecision(9) << static_cast<double>(value) / static_cast<double>(tech.unit);
    return out.str();
}

std::string spice_text(const Circuit& circuit, const Technology& tech, const std::string& command)
{
    std::ostringstream out;
    out << "* " << command << "\n";
    out << ".subckt " << circuit.name;
    for (const auto& port : circuit.ports) out << " " << port;
    out << "\n";
    for (const auto& device : circuit.devices) {
        out << device.name << " " << circuit.nets[device.drain].name << " " << circuit.nets[device.gate].name << " "
            << circuit.nets[device.source].name << " " << circuit.nets[device.bulk].name << " " << device.model
            << " w=" << format_length(device.width, tech) << " l=" << format_length(device.length, tech) << "\n";
    }
    out << ".ends " << circuit.name << "\n";
    return out.str();
}

}  // namespace whorl::extract
