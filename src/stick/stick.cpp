#include "stick/stick.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace whorl::stick {

namespace {

constexpr int track_count = 9;    // y tracks 0..8 lie inside a 3.33 um row

struct Reader {
    std::string origin;
    int line = 0;

    [[noreturn]] void fail(const std::string& message) const
    {
        if (line == 0) throw std::runtime_error(origin + ": " + message);
        throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
    }

    // a y track, whole or halfway (2.5), counted in half tracks
    int half_track(const std::string& word) const
    {
        const bool half = word.size() > 2 && word.compare(word.size() - 2, 2, ".5") == 0;
        return 2 * integer(half ? word.substr(0, word.size() - 2) : word, "a track") + (half ? 1 : 0);
    }

    int integer(const std::string& word, const char* what) const
    {
        if (word.empty() || word.find_first_not_of("0123456789") != std::string::npos)
            fail(std::string("expected a whole number for ") + what + ", got '" + word + "'");
        if (word.size() > 6) fail(std::string(what) + " '" + word + "' is out of range");
        return std::stoi(word);
    }
};

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word) words.push_back(word);
    return words;
}

bool is_name(const std::string& word)
{
    if (word.empty() || !(std::isalpha(static_cast<unsigned char>(word[0])) || word[0] == '_')) return false;
    return std::all_of(word.begin(), word.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
}

const std::set<std::string> supplies = {"VGND", "VNB", "VPB", "VPWR"};

// names that the function's expression reads
std::vector<std::string> expression_names(const std::string& expression)
{
    std::vector<std::string> names;
    std::string current;
    for (char c : expression + " ") {
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_') {
            current += c;
        } else {
            if (!current.empty()) names.push_back(current);
            current.clear();
        }
    }
    return names;
}

}  // namespace

std::vector<std::string> StickCell::inputs() const
{
    std::vector<std::string> result;
    for (const auto& port : ports)
        if (port != output && !supplies.count(port)) result.push_back(port);
    return result;
}

bool StickCell::is_supply(const std::string& net) const { return supplies.count(net) > 0; }

StickCell parse(const std::string& text, const std::string& origin)
{
    StickCell cell;
    cell.path = origin;
    Reader reader{origin, 0};
    std::set<std::string> seen;
    std::vector<std::pair<int, std::vector<std::string>>> body;
    int p_line = 0;
    int n_line = 0;
    int ports_line = 0;
    int nets_line = 0;

    std::istringstream stream(text);
    std::string raw;
    while (std::getline(stream, raw)) {
        ++reader.line;
        auto hash = raw.find('#');
        if (hash != std::string::npos) raw.erase(hash);
        auto words = split(raw);
        if (words.empty()) continue;
        const std::string& key = words[0];

        if (key == "cell" || key == "topology" || key == "ports" || key == "nets" || key == "function" ||
            key == "p" || key == "n") {
            if (seen.count(key)) reader.fail("'" + key + "' is given twice");
            seen.insert(key);
        }

        if (key == "cell") {
            if (words.size() != 2 || !is_name(words[1])) reader.fail("expected 'cell NAME'");
            cell.name = words[1];
        } else if (key == "function") {
            auto equals = raw.find('=');
            if (equals == std::string::npos) reader.fail("expected 'function OUTPUT = EXPRESSION'");
            auto lhs = split(raw.substr(raw.find("function") + 8, equals - raw.find("function") - 8));
            std::string rhs = raw.substr(equals + 1);
            if (lhs.size() != 1 || !is_name(lhs[0]) || split(rhs).empty())
                reader.fail("expected 'function OUTPUT = EXPRESSION'");
            for (char c : rhs)
                if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || std::isspace(static_cast<unsigned char>(c)) ||
                      std::string("!&|^()").find(c) != std::string::npos))
                    reader.fail(std::string("unexpected character '") + c + "' in the function");
            cell.output = lhs[0];
            auto trimmed = rhs.substr(rhs.find_first_not_of(" \t"));
            trimmed.erase(trimmed.find_last_not_of(" \t") + 1);
            cell.function = cell.output + " = " + trimmed;
            body.push_back({reader.line, {"function", rhs}});
        } else if (key == "topology") {
            if (words.size() != 2 || (words[1] != "static" && words[1] != "transmission-gate"))
                reader.fail("expected 'topology static' or 'topology transmission-gate'");
            cell.topology = words[1];
        } else if (key == "ports") {
            ports_line = reader.line;
            if (words.size() < 2) reader.fail("expected 'ports NAME ...'");
            for (size_t i = 1; i < words.size(); ++i) {
                if (!is_name(words[i])) reader.fail("bad port name '" + words[i] + "'");
                if (std::count(cell.ports.begin(), cell.ports.end(), words[i]))
                    reader.fail("port '" + words[i] + "' is listed twice");
                cell.ports.push_back(words[i]);
            }
        } else if (key == "nets") {
            nets_line = reader.line;
            for (size_t i = 1; i < words.size(); ++i) {
                if (!is_name(words[i])) reader.fail("bad net name '" + words[i] + "'");
                cell.nets.push_back(words[i]);
            }
        } else if (key == "p" || key == "n") {
            (key == "p" ? p_line : n_line) = reader.line;
            body.push_back({reader.line, words});
        } else if (key == "contact" || key == "polycon" || key == "bar" || key == "strap" || key == "pin") {
            body.push_back({reader.line, words});
        } else {
            reader.fail("unknown statement '" + key + "'");
        }
    }

    reader.line = 0;
    for (const char* key : {"cell", "function", "topology", "ports", "p", "n"})
        if (!seen.count(key)) reader.fail(std::string("the file has no '") + key + "' line");
    cell.p_line = p_line;
    cell.n_line = n_line;
    reader.line = ports_line;

    // ports in the kit's order: inputs, supplies, output
    std::vector<std::string> expected;
    std::vector<std::string> inputs;
    for (const auto& port : cell.ports)
        if (!supplies.count(port) && port != cell.output) inputs.push_back(port);
    std::vector<std::string> sorted_inputs = inputs;
    std::sort(sorted_inputs.begin(), sorted_inputs.end());
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"})
        if (!std::count(cell.ports.begin(), cell.ports.end(), supply))
            reader.fail(std::string("ports lack the supply ") + supply);
    if (!std::count(cell.ports.begin(), cell.ports.end(), cell.output))
        reader.fail("the function's output '" + cell.output + "' is not a port");
    expected = sorted_inputs;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"}) expected.push_back(supply);
    expected.push_back(cell.output);
    if (expected != cell.ports) {
        std::string order;
        for (const auto& port : expected) order += " " + port;
        reader.fail("ports are not in the kit's order (inputs, VGND VNB VPB VPWR, output):" + order);
    }

    std::set<std::string> known(cell.ports.begin(), cell.ports.end());
    reader.line = nets_line ? nets_line : ports_line;
    for (const auto& net : cell.nets) {
        if (known.count(net)) reader.fail("inner net '" + net + "' is also a port or listed twice");
        known.insert(net);
    }
    // SPICE folds case, so two nets that differ only in case would merge
    std::map<std::string, std::string> folded;
    for (const auto& net : known) {
        std::string lower = net;
        for (auto& c : lower) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        if (folded.count(lower)) reader.fail("nets '" + folded[lower] + "' and '" + net + "' differ only in case");
        folded[lower] = net;
    }
    auto check_net = [&](const std::string& net) {
        if (!known.count(net)) reader.fail("unknown net '" + net + "'");
    };

    for (auto& [line, words] : body) {
        reader.line = line;
        if (words[0] == "function") {
            for (const auto& name : expression_names(words[1])) {
                if (!std::count(inputs.begin(), inputs.end(), name))
                    reader.fail("the function reads '" + name + "', which is not an input port");
            }
            continue;
        }
        if (words[0] != "p" && words[0] != "n") continue;
        auto& strip = words[0] == "p" ? cell.p : cell.n;
        for (size_t i = 1; i < words.size(); ++i) {
            const std::string& word = words[i];
            Item item;
            if (word == ".") {
                item.kind = ItemKind::absent;
            } else if (word == "|") {
                item.kind = ItemKind::cut;
            } else if (auto colon = word.find(':'); colon != std::string::npos) {
                item.kind = ItemKind::gate;
                item.net = word.substr(0, colon);
                if (!is_name(item.net)) reader.fail("bad gate net in '" + word + "'");
                check_net(item.net);
                item.width = reader.integer(word.substr(colon + 1), "a gate width in nm");
                if (item.width <= 0) reader.fail("gate width must be positive in '" + word + "'");
            } else {
                if (!is_name(word)) reader.fail("bad diffusion node '" + word + "'");
                item.kind = ItemKind::node;
                item.net = word;
                check_net(item.net);
            }
            strip.push_back(item);
        }
    }

    reader.line = n_line;
    if (cell.p.size() != cell.n.size())
        reader.fail("the p and n rows differ in length (" + std::to_string(cell.p.size()) + " and " +
                    std::to_string(cell.n.size()) + " columns)");
    const int columns = static_cast<int>(cell.p.size());

    // strips: node (gate node)* pieces separated by cuts
    for (auto [strip, line] : {std::pair{&cell.p, p_line}, std::pair{&cell.n, n_line}}) {
        reader.line = line;
        ItemKind last = ItemKind::cut;
        for (int c = 0; c < columns; ++c) {
            const Item& item = (*strip)[c];
            if (item.kind == ItemKind::absent) continue;
            if (item.kind == ItemKind::gate && last != ItemKind::node)
                reader.fail("column " + std::to_string(c) + ": a gate must follow a diffusion node");
            if (item.kind == ItemKind::node && last == ItemKind::node)
                reader.fail("column " + std::to_string(c) + ": two diffusion nodes with no gate between");
            if (item.kind == ItemKind::cut && last != ItemKind::node)
                reader.fail("column " + std::to_string(c) + ": a cut must follow a diffusion node");
            last = item.kind;
        }
        if (last != ItemKind::node) reader.fail("the row must end with a diffusion node");
    }

    // gate columns: shared with the same net, or split with nothing opposite
    for (int c = 0; c < columns; ++c) {
        const Item& p = cell.p[c];
        const Item& n = cell.n[c];
        reader.line = n_line;
        if (p.kind == ItemKind::gate && n.kind == ItemKind::gate && p.net != n.net)
            reader.fail("column " + std::to_string(c) + ": shared gate has nets " + p.net + " and " + n.net);
        if ((p.kind == ItemKind::gate) != (n.kind == ItemKind::gate)) {
            const Item& other = p.kind == ItemKind::gate ? n : p;
            if (other.kind != ItemKind::absent)
                reader.fail("column " + std::to_string(c) + ": a split gate needs '.' in the other row");
        }
    }

    auto check_column = [&](int column) {
        if (column < 0 || column >= columns)
            reader.fail("column " + std::to_string(column) + " is outside the rows (0.." +
                        std::to_string(columns - 1) + ")");
    };
    auto check_track = [&](int track) {
        if (track < 0 || track >= track_count) reader.fail("track " + std::to_string(track) + " is outside 0..8");
    };
    auto check_half_track = [&](int half, const std::string& word) {
        if (half < 0 || half > 2 * (track_count - 1)) reader.fail("track " + word + " is outside 0..8");
    };
    auto gate_at = [&](int column, const std::string& net) {
        const Item& p = cell.p[column];
        const Item& n = cell.n[column];
        const Item& gate = p.kind == ItemKind::gate ? p : n;
        if (gate.kind != ItemKind::gate) reader.fail("column " + std::to_string(column) + " holds no gate");
        if (gate.net != net)
            reader.fail("column " + std::to_string(column) + " is a gate of " + gate.net + ", not " + net);
    };

    for (auto& [line, words] : body) {
        reader.line = line;
        const std::string& key = words[0];
        if (key == "contact") {
            if ((words.size() != 3 && words.size() != 4) || (words[1] != "p" && words[1] != "n"))
                reader.fail("expected 'contact p|n COLUMN [low|high]'");
            Contact contact{words[1] == "p" ? Strip::p : Strip::n, reader.integer(words[2], "a column"), Reach::full,
                            line};
            if (words.size() == 4) {
                if (words[3] == "low") contact.reach = Reach::low;
                else if (words[3] == "high") contact.reach = Reach::high;
                else reader.fail("a contact reaches 'low' or 'high', not '" + words[3] + "'");
            }
            check_column(contact.column);
            const auto& strip = contact.strip == Strip::p ? cell.p : cell.n;
            if (strip[contact.column].kind != ItemKind::node)
                reader.fail("column " + words[2] + " of the " + words[1] + " row is not a diffusion node");
            for (const auto& other : cell.contacts)
                if (other.strip == contact.strip && other.column == contact.column)
                    reader.fail("contact " + words[1] + " " + words[2] + " is listed twice");
            cell.contacts.push_back(contact);
        } else if (key == "polycon") {
            if (words.size() != 4 && !(words.size() == 5 && words[4] == "flat"))
                reader.fail("expected 'polycon NET COLUMN TRACK [flat]'");
            check_net(words[1]);
            PolyContact contact{words[1], reader.integer(words[2], "a column"), reader.integer(words[3], "a track"),
                                words.size() == 5, line};
            check_column(contact.column);
            check_track(contact.track);
            gate_at(contact.column, contact.net);
            cell.poly_contacts.push_back(contact);
        } else if (key == "bar") {
            if (words.size() != 5) reader.fail("expected 'bar NET COLUMN COLUMN TRACK'");
            check_net(words[1]);
            Bar bar{words[1], reader.integer(words[2], "a column"), reader.integer(words[3], "a column"),
                    reader.integer(words[4], "a track"), line};
            check_column(bar.from);
            check_column(bar.to);
            check_track(bar.track);
            if (bar.from >= bar.to) reader.fail("a bar runs from a lower column to a higher one");
            gate_at(bar.from, bar.net);
            gate_at(bar.to, bar.net);
            cell.bars.push_back(bar);
        } else if (key == "strap") {
            if (words.size() != 6 || (words[2] != "h" && words[2] != "v"))
                reader.fail("expected 'strap NET h TRACK COLUMN COLUMN' or 'strap NET v COLUMN TRACK TRACK'");
            check_net(words[1]);
            Strap strap{words[1], words[2] == "h", 0, 0, 0, line};
            if (strap.horizontal) {
                strap.track = reader.half_track(words[3]);
                strap.from = reader.integer(words[4], "a column");
                strap.to = reader.integer(words[5], "a column");
            } else {
                strap.track = reader.integer(words[3], "a column");
                strap.from = reader.half_track(words[4]);
                strap.to = reader.half_track(words[5]);
            }
            if (strap.from >= strap.to) reader.fail("a strap runs from a lower index to a higher one");
            if (strap.horizontal) {
                check_half_track(strap.track, words[3]);
                check_column(strap.from);
                check_column(strap.to);
            } else {
                check_column(strap.track);
                check_half_track(strap.from, words[4]);
                check_half_track(strap.to, words[5]);
            }
            cell.straps.push_back(strap);
        } else if (key == "pin") {
            if (words.size() != 4) reader.fail("expected 'pin NET COLUMN TRACK'");
            check_net(words[1]);
            if (!std::count(cell.ports.begin(), cell.ports.end(), words[1]) || cell.is_supply(words[1]))
                reader.fail("pin '" + words[1] + "' is not a signal port");
            Pin pin{words[1], reader.integer(words[2], "a column"), reader.integer(words[3], "a track"), line};
            check_column(pin.column);
            check_track(pin.track);
            for (const auto& other : cell.pins)
                if (other.net == pin.net) reader.fail("pin '" + pin.net + "' is given twice");
            cell.pins.push_back(pin);
        }
    }

    reader.line = ports_line;
    for (const auto& port : cell.ports)
        if (!cell.is_supply(port) &&
            std::none_of(cell.pins.begin(), cell.pins.end(), [&](const Pin& pin) { return pin.net == port; }))
            reader.fail("port '" + port + "' has no pin line");
    return cell;
}

StickCell parse_file(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open the stick file");
    std::stringstream text;
    text << file.rdbuf();
    return parse(text.str(), path);
}

}  // namespace whorl::stick
