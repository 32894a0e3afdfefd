#include "geom/mag_read.h"

#include <algorithm>
#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace whorl::geom {

namespace {

[[noreturn]] void fail_at(const std::string& origin, int line, const std::string& message)
{
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

bool parse_coord(const std::string& text, Coord& value)
{
    if (text.empty()) return false;
    std::size_t start = text[0] == '-' ? 1 : 0;
    if (start == text.size()) return false;
    for (std::size_t i = start; i < text.size(); ++i)
        if (text[i] < '0' || text[i] > '9') return false;
    errno = 0;
    char* end = nullptr;
    long long parsed = std::strtoll(text.c_str(), &end, 10);
    if (errno != 0 || end != text.c_str() + text.size()) return false;
    // the precheck hands coordinates to Boost.Polygon as int
    if (parsed < std::numeric_limits<int>::min() / 2 || parsed > std::numeric_limits<int>::max() / 2) return false;
    value = parsed;
    return true;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> fields;
    std::string field;
    while (in >> field) fields.push_back(field);
    return fields;
}

bool find_layer(const std::string& name, Layer& layer)
{
    for (const auto& [magic, core] : mag_layers())
        if (magic == name) {
            layer = core;
            return true;
        }
    return false;
}

std::string layer_names()
{
    std::string names;
    for (const auto& entry : mag_layers()) names += (names.empty() ? "" : ", ") + entry.first;
    return names;
}

// four coordinates from fields[first], lower left then upper right
Rect read_rect(const std::vector<std::string>& fields, std::size_t first, const std::string& origin, int line,
               bool allow_point)
{
    Coord value[4];
    for (int i = 0; i < 4; ++i)
        if (!parse_coord(fields[first + i], value[i]))
            fail_at(origin, line, "coordinate '" + fields[first + i] + "' is not an integer");
    Rect rect{value[0], value[1], value[2], value[3]};
    bool flat = rect.x1 < rect.x0 || rect.y1 < rect.y0 || (!allow_point && rect.empty());
    if (flat) fail_at(origin, line, "rectangle has no area or its corners are swapped");
    return rect;
}

}  // namespace

const std::vector<std::pair<std::string, Layer>>& mag_layers()
{
    static const std::vector<std::pair<std::string, Layer>> table = {
        {"nwell", Layer::nwell},
        {"active", Layer::diff},
        {"poly", Layer::poly},
        {"nselect", Layer::nsdm},
        {"pselect", Layer::psdm},
        {"contact", Layer::licon1},
        {"metal1", Layer::met1},
    };
    return table;
}

Cell parse_mag(const std::string& text, const std::string& origin, const std::string& name)
{
    Cell cell;
    cell.name = name;

    std::istringstream in(text);
    std::string raw;
    int line = 0;
    bool ended = false;
    bool has_tech = false;
    std::string section;
    Layer layer = Layer::nwell;

    while (std::getline(in, raw)) {
        ++line;
        if (!raw.empty() && raw.back() == '\r') raw.pop_back();
        if (ended) break;

        if (line == 1) {
            if (raw != "magic") fail_at(origin, line, "not a Magic layout, the first line must be 'magic'");
            continue;
        }

        std::vector<std::string> fields = split(raw);
        if (fields.empty()) continue;
        const std::string& word = fields[0];

        // header lines
        if (section.empty() && word == "tech") {
            if (fields.size() != 2 || has_tech) fail_at(origin, line, "garbled tech line");
            has_tech = true;
            continue;
        }
        if (section.empty() && word == "timestamp") {
            if (fields.size() != 2) fail_at(origin, line, "garbled timestamp line");
            continue;
        }
        if (section.empty() && word == "magscale") {
            if (fields.size() != 3) fail_at(origin, line, "garbled magscale line");
            if (fields[1] != fields[2])
                fail_at(origin, line, "magscale " + fields[1] + " " + fields[2] +
                                          " is not read, --mag takes the lambda cases only");
            continue;
        }

        // section header
        if (word == "<<") {
            if (fields.size() != 3 || fields[2] != ">>") fail_at(origin, line, "garbled section header '" + raw + "'");
            section = fields[1];
            if (section == "end") {
                ended = true;
                continue;
            }
            if (section == "labels" || section == "properties" || section == "checkpaint") continue;
            if (!find_layer(section, layer))
                fail_at(origin, line, "unknown layer '" + section + "' (known: " + layer_names() + ")");
            continue;
        }

        if (word == "use" || word == "transform" || word == "box" || word == "array")
            fail_at(origin, line, "subcells are not read");
        if (section.empty()) fail_at(origin, line, "'" + word + "' before any section");

        if (section == "properties") {
            if (word != "string") fail_at(origin, line, "garbled property line");
            continue;
        }

        if (section == "labels") {
            if (word == "port") continue;
            if (word != "rlabel" && word != "flabel") fail_at(origin, line, "garbled label line");

            // rlabel LAYER [s] X0 Y0 X1 Y1 POSITION TEXT
            // flabel LAYER [s] X0 Y0 X1 Y1 POSITION FONT SIZE ROTATION XOFFSET YOFFSET TEXT
            std::size_t first = fields.size() > 2 && fields[2] == "s" ? 3 : 2;
            std::size_t count = word == "rlabel" ? first + 6 : first + 11;
            if (fields.size() != count)
                fail_at(origin, line, word + " needs " + std::to_string(count) + " fields, found " +
                                          std::to_string(fields.size()));
            if (fields[1] != "metal1") fail_at(origin, line, "label on '" + fields[1] + "', only metal1 labels are read");
            Rect rect = read_rect(fields, first, origin, line, true);
            Label label;
            label.layer = Layer::met1_label;
            // the centre, rounded down, so that a point label stays where it is drawn
            label.at = {(rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2};
            label.text = fields.back();
            cell.labels.push_back(label);
            continue;
        }

        if (section == "checkpaint") {
            if (word != "rect" || fields.size() != 5) fail_at(origin, line, "garbled checkpaint line");
            continue;
        }

        if (word != "rect") fail_at(origin, line, "garbled line in << " + section + " >>, expected rect X0 Y0 X1 Y1");
        if (fields.size() != 5) fail_at(origin, line, "rect needs 4 coordinates, found " + std::to_string(fields.size() - 1));
        cell.add(layer, read_rect(fields, 1, origin, line, false));
    }

    if (line == 0) throw std::runtime_error(origin + ": empty file");
    if (!ended) throw std::runtime_error(origin + ": no '<< end >>', the file is cut short");
    if (cell.boxes.empty()) throw std::runtime_error(origin + ": empty layout, no rectangles");

    Rect bound = cell.boxes.front().rect;
    for (const Box& box : cell.boxes) {
        bound.x0 = std::min(bound.x0, box.rect.x0);
        bound.y0 = std::min(bound.y0, box.rect.y0);
        bound.x1 = std::max(bound.x1, box.rect.x1);
        bound.y1 = std::max(bound.y1, box.rect.y1);
    }
    cell.boundary = bound;
    return cell;
}

Cell read_mag(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error(path + ": cannot open Magic layout");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad()) throw std::runtime_error(path + ": cannot read Magic layout");

    std::string name = path;
    std::size_t slash = name.find_last_of('/');
    if (slash != std::string::npos) name = name.substr(slash + 1);
    std::size_t dot = name.rfind(".mag");
    if (dot != std::string::npos && dot + 4 == name.size()) name = name.substr(0, dot);
    return parse_mag(text.str(), path, name);
}

}  // namespace whorl::geom
