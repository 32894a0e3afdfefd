#include "geom/gds.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <iterator>
#include <limits>
#include <set>
#include <stdexcept>

#include "views/output.h"

namespace whorl::geom {

namespace {

// record types with their data type in the low byte
enum Record : std::uint16_t {
    header = 0x0002,
    bgnlib = 0x0102,
    libname = 0x0206,
    units = 0x0305,
    endlib = 0x0400,
    bgnstr = 0x0502,
    strname = 0x0606,
    endstr = 0x0700,
    boundary = 0x0800,
    path = 0x0900,
    sref = 0x0A00,
    aref = 0x0B00,
    text = 0x0C00,
    layer = 0x0D02,
    datatype = 0x0E02,
    xy = 0x1003,
    endel = 0x1100,
    sname = 0x1206,
    texttype = 0x1602,
    string = 0x1906,
    node = 0x1500,
    box = 0x2D00,
};

constexpr std::size_t max_points = 8190;

class Writer {
public:
    explicit Writer(const std::string& file_path) : path_(file_path) {}

    void record(std::uint16_t type, const std::vector<std::uint8_t>& data = {})
    {
        std::size_t length = data.size() + 4;
        if (length > 0xFFFF) throw std::runtime_error(path_ + ": GDS record too long");
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes_.append(data.begin(), data.end());
    }

    void int16s(std::uint16_t type, const std::vector<std::int16_t>& values)
    {
        std::vector<std::uint8_t> data;
        for (auto value : values) append16(data, static_cast<std::uint16_t>(value));
        record(type, data);
    }

    void int32s(std::uint16_t type, const std::vector<Coord>& values)
    {
        std::vector<std::uint8_t> data;
        for (auto value : values) {
            if (value < std::numeric_limits<std::int32_t>::min() ||
                value > std::numeric_limits<std::int32_t>::max())
                throw std::runtime_error(path_ + ": coordinate out of the GDS range");
            auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(value));
            append16(data, static_cast<std::uint16_t>(word >> 16));
            append16(data, static_cast<std::uint16_t>(word & 0xFFFF));
        }
        record(type, data);
    }

    void text_record(std::uint16_t type, const std::string& value)
    {
        std::vector<std::uint8_t> data(value.begin(), value.end());
        if (data.size() % 2) data.push_back(0);
        record(type, data);
    }

    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        std::vector<std::uint8_t> data;
        for (double value : values) {
            std::uint64_t bits = real8(value);
            for (int shift = 56; shift >= 0; shift -= 8)
                data.push_back(static_cast<std::uint8_t>((bits >> shift) & 0xFF));
        }
        record(type, data);
    }

    // the whole stream at once, so that a failed run writes nothing
    void close() { views::write_output(path_, bytes_); }

private:
    static void append16(std::vector<std::uint8_t>& data, std::uint16_t value)
    {
        data.push_back(static_cast<std::uint8_t>(value >> 8));
        data.push_back(static_cast<std::uint8_t>(value & 0xFF));
    }

    void put16(std::uint16_t value)
    {
        bytes_ += static_cast<char>(value >> 8);
        bytes_ += static_cast<char>(value & 0xFF);
    }

    // excess-64 base-16 real with a 56-bit mantissa
    static std::uint64_t real8(double value)
    {
        if (value == 0.0) return 0;
        std::uint64_t sign = 0;
        if (value < 0) {
            sign = 1;
            value = -value;
        }
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * 72057594037927936.0));
        if (mantissa >> 56) {
            mantissa >>= 4;
            ++exponent;
        }
        return (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | mantissa;
    }

    std::string path_;
    std::string bytes_;
};

double decode_real8(const std::uint8_t* bytes)
{
    std::uint64_t bits = 0;
    for (int i = 0; i < 8; ++i) bits = (bits << 8) | bytes[i];
    if ((bits & 0x7FFFFFFFFFFFFFFFull) == 0) return 0.0;
    double mantissa = static_cast<double>(bits & 0x00FFFFFFFFFFFFFFull) / 72057594037927936.0;
    int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
    double value = mantissa * std::pow(16.0, exponent);
    return (bits >> 63) ? -value : value;
}

void write_points(Writer& writer, const std::vector<Point>& points)
{
    std::vector<Coord> values;
    for (const auto& p : points) {
        values.push_back(p.x);
        values.push_back(p.y);
    }
    values.push_back(points.front().x);
    values.push_back(points.front().y);
    writer.int32s(xy, values);
}

void write_boundary(Writer& writer, Layer layer, const std::vector<Point>& points)
{
    const LayerInfo& entry = info(layer);
    writer.record(boundary);
    writer.int16s(Record::layer, {static_cast<std::int16_t>(entry.gds_layer)});
    writer.int16s(datatype, {static_cast<std::int16_t>(entry.gds_datatype)});
    write_points(writer, points);
    writer.record(endel);
}

// one element of a structure as read from the stream
struct Element {
    std::uint16_t kind = 0;
    int gds_layer = -1;
    int gds_type = -1;
    std::vector<std::int64_t> xy;
    std::size_t xy_offset = 0;
    std::string text;
};

struct Structure {
    std::string name;
    std::vector<Element> elements;
    std::set<std::string> references;
};

class Reader {
public:
    explicit Reader(const std::string& file_path) : path_(file_path)
    {
        std::ifstream in(file_path, std::ios::binary);
        if (!in) throw std::runtime_error(file_path + ": cannot open");
        bytes_.assign(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
    }

    std::vector<Structure> parse()
    {
        std::vector<Structure> structures;
        if (bytes_.empty()) fail("empty file, not a GDSII stream");
        if (bytes_.size() >= 4 && (bytes_[2] << 8 | bytes_[3]) != header)
            fail("not a GDSII stream (no HEADER record)");
        bool first = true;
        bool ended = false;
        Structure* current = nullptr;
        Element* element = nullptr;

        while (position_ < bytes_.size()) {
            std::uint16_t type = 0;
            std::vector<std::uint8_t> data;
            next(type, data);

            if (first && type != header) fail("not a GDSII stream (no HEADER record)");
            first = false;

            switch (type) {
            case units:
                if (data.size() != 16) fail("UNITS record of wrong length");
                meters_per_unit_ = decode_real8(data.data() + 8);
                if (!(meters_per_unit_ > 0)) fail("UNITS record with a non-positive database unit");
                break;
            case bgnstr:
                if (current) fail("BGNSTR inside a structure");
                structures.emplace_back();
                current = &structures.back();
                break;
            case strname:
                if (!current) fail("STRNAME outside a structure");
                current->name = as_string(data);
                break;
            case endstr:
                if (!current || element) fail("ENDSTR out of place");
                current = nullptr;
                break;
            case boundary:
            case path:
            case sref:
            case aref:
            case text:
            case node:
            case box:
                if (!current || element) fail("element out of place");
                current->elements.emplace_back();
                element = &current->elements.back();
                element->kind = type;
                break;
            case Record::layer:
                need_element(element, data, 2, "LAYER");
                element->gds_layer = as_int16(data, 0);
                break;
            case datatype:
            case texttype:
                need_element(element, data, 2, "DATATYPE");
                element->gds_type = as_int16(data, 0);
                break;
            case xy:
                need_element(element, data, 8, "XY");
                if (data.size() % 8) fail("XY record of odd length");
                element->xy_offset = record_offset_;
                for (std::size_t i = 0; i < data.size(); i += 4) element->xy.push_back(as_int32(data, i));
                break;
            case Record::string:
                need_element(element, data, 0, "STRING");
                element->text = as_string(data);
                break;
            case sname:
                need_element(element, data, 0, "SNAME");
                current->references.insert(as_string(data));
                break;
            case endel:
                if (!element) fail("ENDEL outside an element");
                element = nullptr;
                break;
            case endlib:
                if (current) fail("ENDLIB inside a structure");
                ended = true;
                break;
            default:
                break;
            }
            if (ended) break;
        }
        if (!ended) fail("truncated stream (no ENDLIB record)");
        if (meters_per_unit_ == 0) fail("no UNITS record");
        return structures;
    }

    double to_nm(std::int64_t value) const { return static_cast<double>(value) * meters_per_unit_ * 1e9; }

    [[noreturn]] void fail(const std::string& message) const
    {
        throw std::runtime_error(path_ + ": " + message);
    }

private:
    void next(std::uint16_t& type, std::vector<std::uint8_t>& data)
    {
        if (bytes_.size() - position_ < 4) fail("truncated stream (partial record header)");
        std::size_t length = (static_cast<std::size_t>(bytes_[position_]) << 8) | bytes_[position_ + 1];
        type = static_cast<std::uint16_t>((bytes_[position_ + 2] << 8) | bytes_[position_ + 3]);
        if (length < 4 || length % 2) fail("garbled record length " + std::to_string(length));
        if (bytes_.size() - position_ < length) fail("truncated stream (record runs past the end)");
        record_offset_ = position_;
        data.assign(bytes_.begin() + static_cast<std::ptrdiff_t>(position_ + 4),
                    bytes_.begin() + static_cast<std::ptrdiff_t>(position_ + length));
        position_ += length;
    }

    void need_element(const Element* element, const std::vector<std::uint8_t>& data, std::size_t least,
                      const char* what) const
    {
        if (!element) fail(std::string(what) + " record outside an element");
        if (data.size() < least) fail(std::string(what) + " record too short");
    }

    static int as_int16(const std::vector<std::uint8_t>& data, std::size_t at)
    {
        return static_cast<std::int16_t>((data[at] << 8) | data[at + 1]);
    }

    static std::int64_t as_int32(const std::vector<std::uint8_t>& data, std::size_t at)
    {
        std::uint32_t word = (static_cast<std::uint32_t>(data[at]) << 24) |
                             (static_cast<std::uint32_t>(data[at + 1]) << 16) |
                             (static_cast<std::uint32_t>(data[at + 2]) << 8) | data[at + 3];
        return static_cast<std::int32_t>(word);
    }

    static std::string as_string(const std::vector<std::uint8_t>& data)
    {
        std::string value(data.begin(), data.end());
        while (!value.empty() && value.back() == '\0') value.pop_back();
        return value;
    }

    std::string path_;
    std::vector<std::uint8_t> bytes_;
    std::size_t position_ = 0;
    std::size_t record_offset_ = 0;
    double meters_per_unit_ = 0;
};

std::string microns(double nm)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", nm / 1000);
    std::string value = text;
    while (value.back() == '0' && value.size() - value.find('.') > 4) value.pop_back();
    return value;
}

// a coordinate in nm that must be a whole multiple of step, within the rounding of the unit
bool multiple_of(double nm, Coord step)
{
    double steps = nm / static_cast<double>(step);
    return std::fabs(steps - std::round(steps)) * static_cast<double>(step) <= 1e-6;
}

bool is_rectangle(const std::vector<Point>& points, Rect& rect)
{
    if (points.size() != 4) return false;
    Coord x0 = points[0].x, x1 = points[0].x, y0 = points[0].y, y1 = points[0].y;
    for (const auto& p : points) {
        x0 = std::min(x0, p.x);
        x1 = std::max(x1, p.x);
        y0 = std::min(y0, p.y);
        y1 = std::max(y1, p.y);
    }
    for (std::size_t i = 0; i < 4; ++i) {
        const Point& a = points[i];
        const Point& b = points[(i + 1) % 4];
        if (a.x != b.x && a.y != b.y) return false;
        if ((a.x != x0 && a.x != x1) || (a.y != y0 && a.y != y1)) return false;
    }
    rect = {x0, y0, x1, y1};
    return !rect.empty();
}

}  // namespace

void write_gds(const Cell& cell, const std::string& path)
{
    if (cell.name.empty()) throw std::runtime_error(path + ": cell has no name");
    check_grid(cell);

    Writer writer(path);
    writer.int16s(header, {600});
    writer.int16s(bgnlib, std::vector<std::int16_t>(12, 0));
    writer.text_record(libname, "whorlgen");
    writer.reals(units, {1e-3, 1e-9});
    writer.int16s(bgnstr, std::vector<std::int16_t>(12, 0));
    writer.text_record(strname, cell.name);

    for (const auto& item : cell.boxes) {
        const Rect& r = item.rect;
        write_boundary(writer, item.layer, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}});
    }

    for (const auto& polygon : cell.polygons) {
        if (polygon.points.size() < 3)
            throw std::runtime_error(cell.name + ": polygon with fewer than 3 points on " +
                                     info(polygon.layer).name);
        if (polygon.points.size() > max_points)
            throw std::runtime_error(cell.name + ": polygon with more than " + std::to_string(max_points) +
                                     " points on " + info(polygon.layer).name);
        write_boundary(writer, polygon.layer, polygon.points);
    }

    for (const auto& label : cell.labels) {
        if (label.text.empty()) throw std::runtime_error(cell.name + ": empty label text");
        const LayerInfo& entry = info(label.layer);
        writer.record(text);
        writer.int16s(Record::layer, {static_cast<std::int16_t>(entry.gds_layer)});
        writer.int16s(texttype, {static_cast<std::int16_t>(entry.gds_datatype)});
        writer.int32s(xy, {label.at.x, label.at.y});
        writer.text_record(Record::string, label.text);
        writer.record(endel);
    }

    writer.record(endstr);
    writer.record(endlib);
    writer.close();
}

Cell read_gds(const std::string& path, const std::string& cell_name)
{
    Reader reader(path);
    std::vector<Structure> structures = reader.parse();
    if (structures.empty()) reader.fail("no cell in the stream");

    const Structure* chosen = nullptr;
    if (!cell_name.empty()) {
        for (const auto& structure : structures)
            if (structure.name == cell_name) chosen = &structure;
        if (!chosen) reader.fail("cell " + cell_name + " not found");
    } else {
        std::set<std::string> referenced;
        for (const auto& structure : structures)
            referenced.insert(structure.references.begin(), structure.references.end());
        for (const auto& structure : structures) {
            if (referenced.count(structure.name)) continue;
            if (chosen) reader.fail("more than one top cell (" + chosen->name + ", " + structure.name + ")");
            chosen = &structure;
        }
        if (!chosen) reader.fail("no top cell");
    }

    Cell cell;
    cell.name = chosen->name;
    bool has_outline = false;
    std::size_t index = 0;

    for (const auto& element : chosen->elements) {
        ++index;
        if (element.kind == Record::sref || element.kind == Record::aref)
            reader.fail("cell " + cell.name + " holds a cell reference, only flat cells are read");
        if (element.kind == Record::path || element.kind == Record::node || element.kind == Record::box)
            reader.fail("cell " + cell.name + " holds a PATH, NODE or BOX element, only boundaries and texts are read");

        Layer layer;
        std::string where = std::to_string(element.gds_layer) + "/" + std::to_string(element.gds_type);
        if (element.gds_layer < 0 || element.gds_type < 0) reader.fail("element without layer or datatype");
        if (!layer_by_gds(element.gds_layer, element.gds_type, layer))
            reader.fail("unknown layer " + where + " in cell " + cell.name);

        // shapes on the grid, label points on a whole nm
        bool is_text = element.kind == Record::text;
        Coord step = is_text ? 1 : grid;
        auto coordinate = [&](std::size_t at) {
            double nm = reader.to_nm(element.xy[at]);
            if (!multiple_of(nm, step))
                reader.fail("cell " + cell.name + ", " + (is_text ? "text " : "boundary ") + std::to_string(index) +
                            " (XY record at byte " + std::to_string(element.xy_offset) + ") on " +
                            info(layer).name + " " + where + ": " + (at % 2 ? "y" : "x") + " = " + microns(nm) +
                            " um is " + (is_text ? "not on a whole nm" : "off the " + std::to_string(grid) + " nm grid"));
            return static_cast<Coord>(std::llround(nm));
        };

        if (is_text) {
            if (element.xy.size() != 2) reader.fail("text without a single point on " + where);
            cell.labels.push_back({layer, {coordinate(0), coordinate(1)}, element.text});
            continue;
        }

        if (element.xy.size() < 8) reader.fail("boundary with fewer than 4 points on " + where);
        std::vector<Point> points;
        for (std::size_t i = 0; i < element.xy.size(); i += 2)
            points.push_back({coordinate(i), coordinate(i + 1)});
        if (points.front().x != points.back().x || points.front().y != points.back().y)
            reader.fail("boundary not closed on " + where);
        points.pop_back();
        for (std::size_t i = 0; i < points.size(); ++i) {
            const Point& a = points[i];
            const Point& b = points[(i + 1) % points.size()];
            if (a.x != b.x && a.y != b.y) reader.fail("boundary with a slanted edge on " + where);
        }

        Rect rect;
        if (is_rectangle(points, rect)) {
            cell.boxes.push_back({layer, rect, ""});
            if (layer == Layer::pr_boundary) {
                if (!has_outline)
                    cell.boundary = rect;
                else
                    cell.boundary = {std::min(cell.boundary.x0, rect.x0), std::min(cell.boundary.y0, rect.y0),
                                     std::max(cell.boundary.x1, rect.x1), std::max(cell.boundary.y1, rect.y1)};
                has_outline = true;
            }
        } else {
            cell.polygons.push_back({layer, points, ""});
        }
    }
    return cell;
}

}  // namespace whorl::geom
