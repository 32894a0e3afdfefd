#include <gtest/gtest.h>

#include <filesystem>
#include <cstdint>
#include <functional>
#include <fstream>
#include <iterator>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/gds.h"
#include "geom/geom.h"
#include "geom/mag.h"

using namespace whorl::geom;

namespace {

std::string run_folder()
{
    const auto* test = ::testing::UnitTest::GetInstance()->current_test_info();
    std::filesystem::path folder =
        std::filesystem::path(WHORL_BINARY_DIR) / "run" / "geom_unit" / test->test_suite_name() / test->name();
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    return folder.string();
}

std::vector<unsigned char> read_bytes(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

void write_bytes(const std::string& path, const std::vector<unsigned char>& bytes)
{
    std::ofstream out(path, std::ios::binary);
    out.write(reinterpret_cast<const char*>(bytes.data()), static_cast<std::streamsize>(bytes.size()));
}

// byte offset of the first record of the given type
std::size_t find_record(const std::vector<unsigned char>& bytes, unsigned type)
{
    std::size_t at = 0;
    while (at + 4 <= bytes.size()) {
        std::size_t length = (bytes[at] << 8) | bytes[at + 1];
        if (static_cast<unsigned>((bytes[at + 2] << 8) | bytes[at + 3]) == type) return at;
        if (length < 4) break;
        at += length;
    }
    throw std::logic_error("record not found");
}

std::string message_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const std::runtime_error& error) {
        return error.what();
    }
    return "no error";
}

// a small inverter on the template, enough for both writers
Cell small_cell()
{
    Cell cell;
    cell.name = "unit_inv";
    cell.boundary = {0, 0, 960, 3330};
    cell.add(Layer::met1, {0, -245, 960, 245}, "VGND");
    cell.add(Layer::met1, {0, 3085, 960, 3575}, "VPWR");
    cell.add(Layer::li1, {0, -85, 960, 85}, "VGND");
    cell.add(Layer::li1, {0, 3245, 960, 3415}, "VPWR");
    cell.add(Layer::mcon, {155, -85, 325, 85}, "VGND");
    cell.add(Layer::mcon, {155, 3245, 325, 3415}, "VPWR");
    cell.add(Layer::nwell, {-190, 1660, 1150, 3520});
    cell.add(Layer::nsdm, {0, -190, 960, 1660});
    cell.add(Layer::psdm, {0, 1660, 960, 3520});
    cell.add(Layer::npc, {0, 1265, 960, 1730});
    cell.add(Layer::areaid_sc, {0, 0, 960, 3330});
    cell.add(Layer::pr_boundary, {0, 0, 960, 3330});
    cell.add(Layer::diff, {140, 235, 820, 655});
    cell.add(Layer::diff, {140, 2120, 820, 2960});
    cell.polygons.push_back(
        {Layer::poly, {{405, 105}, {555, 105}, {555, 3090}, {405, 3090}, {405, 1630}, {150, 1630}, {150, 1360}, {405, 1360}},
         "A"});
    cell.add(Layer::licon1, {185, 360, 355, 530});
    cell.add(Layer::licon1, {605, 360, 775, 530});
    cell.add(Layer::licon1, {185, 2455, 355, 2625});
    cell.add(Layer::licon1, {605, 2455, 775, 2625});
    cell.add(Layer::licon1, {200, 1410, 370, 1580});
    cell.add(Layer::li1, {185, -85, 355, 610});
    cell.add(Layer::li1, {185, 2375, 355, 3415});
    cell.add(Layer::li1, {605, 280, 775, 2705});
    cell.add(Layer::li1, {180, 1330, 370, 1660});
    cell.add(Layer::li1_pin, {180, 1330, 370, 1660});
    cell.add(Layer::li1_pin, {605, 1330, 775, 1660});
    cell.labels.push_back({Layer::li1_label, {275, 1495}, "A"});
    cell.labels.push_back({Layer::li1_label, {690, 1495}, "Y"});
    cell.labels.push_back({Layer::met1_label, {480, 0}, "VGND"});
    cell.labels.push_back({Layer::met1_label, {480, 3330}, "VPWR"});
    return cell;
}

}  // namespace

TEST(GeomGrid, ValuesOnAndOffTheGrid)
{
    EXPECT_TRUE(on_grid(0));
    EXPECT_TRUE(on_grid(5));
    EXPECT_TRUE(on_grid(-5));
    EXPECT_FALSE(on_grid(4));
    EXPECT_FALSE(on_grid(6));
    EXPECT_FALSE(on_grid(-6));
    EXPECT_EQ(snap_up(6), 10);
    EXPECT_EQ(snap_down(6), 5);
    EXPECT_EQ(snap_up(-6), -5);
    EXPECT_EQ(snap_down(-6), -10);
    EXPECT_EQ(snap_up(10), 10);
    EXPECT_EQ(snap_down(-10), -10);
}

TEST(GeomGrid, CheckGridAcceptsTheGridAndRejectsOneNanometreOff)
{
    Cell cell;
    cell.name = "grid";
    cell.add(Layer::li1, {0, 0, 170, 170});
    EXPECT_NO_THROW(check_grid(cell));

    Cell off_x = cell;
    off_x.boxes[0].rect.x1 = 171;
    EXPECT_THROW(check_grid(off_x), std::runtime_error);

    Cell off_y = cell;
    off_y.boxes[0].rect.y0 = -1;
    EXPECT_THROW(check_grid(off_y), std::runtime_error);

    Cell empty = cell;
    empty.boxes[0].rect.x1 = 0;
    EXPECT_THROW(check_grid(empty), std::runtime_error);

    Cell polygon = cell;
    polygon.polygons.push_back({Layer::poly, {{0, 0}, {150, 0}, {150, 301}, {0, 301}}, ""});
    EXPECT_THROW(check_grid(polygon), std::runtime_error);
}

TEST(GeomGrid, WritersRefuseOffGridShapes)
{
    std::string folder = run_folder();
    Cell cell = small_cell();
    cell.boxes[0].rect.x1 += 1;
    EXPECT_THROW(write_gds(cell, folder + "/off.gds"), std::runtime_error);
    EXPECT_THROW(write_mag(cell, folder + "/off.mag"), std::runtime_error);
}

TEST(GeomGds, RoundTripKeepsEveryShapeAndLabel)
{
    std::string path = run_folder() + "/unit_inv.gds";
    Cell cell = small_cell();
    write_gds(cell, path);
    Cell back = read_gds(path);

    EXPECT_EQ(back.name, cell.name);
    EXPECT_EQ(back.boundary.x0, 0);
    EXPECT_EQ(back.boundary.y1, 3330);
    EXPECT_EQ(back.boundary.x1, 960);
    ASSERT_EQ(back.boxes.size(), cell.boxes.size());
    for (std::size_t i = 0; i < cell.boxes.size(); ++i) {
        EXPECT_EQ(back.boxes[i].layer, cell.boxes[i].layer) << i;
        EXPECT_EQ(back.boxes[i].rect.x0, cell.boxes[i].rect.x0) << i;
        EXPECT_EQ(back.boxes[i].rect.y0, cell.boxes[i].rect.y0) << i;
        EXPECT_EQ(back.boxes[i].rect.x1, cell.boxes[i].rect.x1) << i;
        EXPECT_EQ(back.boxes[i].rect.y1, cell.boxes[i].rect.y1) << i;
    }
    ASSERT_EQ(back.polygons.size(), 1u);
    EXPECT_EQ(back.polygons[0].layer, Layer::poly);
    ASSERT_EQ(back.polygons[0].points.size(), cell.polygons[0].points.size());
    for (std::size_t i = 0; i < cell.polygons[0].points.size(); ++i) {
        EXPECT_EQ(back.polygons[0].points[i].x, cell.polygons[0].points[i].x);
        EXPECT_EQ(back.polygons[0].points[i].y, cell.polygons[0].points[i].y);
    }
    ASSERT_EQ(back.labels.size(), cell.labels.size());
    for (std::size_t i = 0; i < cell.labels.size(); ++i) {
        EXPECT_EQ(back.labels[i].layer, cell.labels[i].layer);
        EXPECT_EQ(back.labels[i].at.x, cell.labels[i].at.x);
        EXPECT_EQ(back.labels[i].at.y, cell.labels[i].at.y);
        EXPECT_EQ(back.labels[i].text, cell.labels[i].text);
    }
}

TEST(GeomGds, UnitsAreOneNanometre)
{
    std::string path = run_folder() + "/units.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);
    std::size_t at = find_record(bytes, 0x0305);
    std::vector<unsigned char> units(bytes.begin() + static_cast<long>(at) + 4, bytes.begin() + static_cast<long>(at) + 20);
    // 1e-3 and 1e-9 as GDSII reals, rounded as KLayout and Magic write them
    std::vector<unsigned char> expected = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0,
                                           0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54};
    EXPECT_EQ(units, expected);
}

TEST(GeomGds, ReadsANamedCellAndRejectsAMissingOne)
{
    std::string path = run_folder() + "/named.gds";
    write_gds(small_cell(), path);
    EXPECT_EQ(read_gds(path, "unit_inv").boxes.size(), small_cell().boxes.size());
    std::string message = message_of([&] { read_gds(path, "nokit_inv"); });
    EXPECT_NE(message.find("cell nokit_inv not found"), std::string::npos) << message;
    EXPECT_NE(message_of([&] { read_gds(path + ".absent"); }).find("cannot open"), std::string::npos);
}

TEST(GeomGds, TruncatedStreamsFail)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);

    // without ENDLIB, inside ENDLIB, halfway, inside the first header
    for (std::size_t keep : {bytes.size() - 4, bytes.size() - 1, bytes.size() / 2, std::size_t{2}}) {
        std::string cut = folder + "/cut" + std::to_string(keep) + ".gds";
        write_bytes(cut, std::vector<unsigned char>(bytes.begin(), bytes.begin() + static_cast<long>(keep)));
        std::string message = message_of([&] { read_gds(cut); });
        EXPECT_NE(message.find("truncated"), std::string::npos) << keep << ": " << message;
    }
    write_bytes(folder + "/empty.gds", {});
    EXPECT_NE(message_of([&] { read_gds(folder + "/empty.gds"); }).find("not a GDSII stream"), std::string::npos);
}

TEST(GeomGds, GarbledStreamsFail)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);

    auto not_gds = bytes;
    not_gds[3] = 0x03;
    write_bytes(folder + "/header.gds", not_gds);
    EXPECT_NE(message_of([&] { read_gds(folder + "/header.gds"); }).find("not a GDSII stream"), std::string::npos);

    auto odd = bytes;
    std::size_t at = find_record(odd, 0x0800);
    odd[at + 1] = 5;
    write_bytes(folder + "/odd.gds", odd);
    EXPECT_NE(message_of([&] { read_gds(folder + "/odd.gds"); }).find("garbled"), std::string::npos);

    auto open = bytes;
    at = find_record(open, 0x1003);
    open[at + 4 + 32 + 3] ^= 0x05;
    write_bytes(folder + "/open.gds", open);
    EXPECT_NE(message_of([&] { read_gds(folder + "/open.gds"); }).find("not closed"), std::string::npos);

    std::string text = "this is no stream\n";
    write_bytes(folder + "/text.gds", std::vector<unsigned char>(text.begin(), text.end()));
    EXPECT_NE(message_of([&] { read_gds(folder + "/text.gds"); }).find("not a GDSII stream"), std::string::npos);
}

TEST(GeomGds, UnknownLayerFails)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);
    std::size_t at = find_record(bytes, 0x0D02);
    bytes[at + 4] = 0;
    bytes[at + 5] = 99;
    write_bytes(folder + "/unknown.gds", bytes);
    std::string message = message_of([&] { read_gds(folder + "/unknown.gds"); });
    EXPECT_NE(message.find("unknown layer 99/20"), std::string::npos) << message;
}

namespace {

// the n-th 32-bit value of the record at the given offset
long read_value(const std::vector<unsigned char>& bytes, std::size_t record, std::size_t n)
{
    std::size_t at = record + 4 + 4 * n;
    auto word = static_cast<std::uint32_t>((bytes[at] << 24) | (bytes[at + 1] << 16) | (bytes[at + 2] << 8) | bytes[at + 3]);
    return static_cast<std::int32_t>(word);
}

void add_to_value(std::vector<unsigned char>& bytes, std::size_t record, std::size_t n, long amount)
{
    auto word = static_cast<std::uint32_t>(static_cast<std::int32_t>(read_value(bytes, record, n) + amount));
    std::size_t at = record + 4 + 4 * n;
    for (int i = 0; i < 4; ++i) bytes[at + i] = static_cast<unsigned char>(word >> (24 - 8 * i));
}

// byte offset of the n-th record of the given type, counted from 0
std::size_t find_nth_record(const std::vector<unsigned char>& bytes, unsigned type, int n)
{
    std::size_t at = 0;
    while (at + 4 <= bytes.size()) {
        std::size_t length = (bytes[at] << 8) | bytes[at + 1];
        if (static_cast<unsigned>((bytes[at + 2] << 8) | bytes[at + 3]) == type && n-- == 0) return at;
        if (length < 4) break;
        at += length;
    }
    throw std::logic_error("record not found");
}

}  // namespace

TEST(GeomGds, ShapeOffTheGridFailsWithItsPlace)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);

    // the first box is the VGND met1 rail, 0 to 0.96 um, written from (x0, y0) counterclockwise
    std::size_t at = find_record(bytes, 0x1003);
    ASSERT_EQ(read_value(bytes, at, 2), 960);
    auto wide = bytes;
    add_to_value(wide, at, 2, 2);
    add_to_value(wide, at, 4, 2);
    write_bytes(folder + "/wide.gds", wide);
    std::string message = message_of([&] { read_gds(folder + "/wide.gds"); });
    std::string place = "wide.gds: cell unit_inv, boundary 1 (XY record at byte " + std::to_string(at) + ") on met1 68/20: ";
    EXPECT_NE(message.find(place + "x = 0.962 um is off the 5 nm grid"), std::string::npos) << message;

    auto low = bytes;
    add_to_value(low, at, 1, -3);
    add_to_value(low, at, 3, -3);
    add_to_value(low, at, 9, -3);
    write_bytes(folder + "/low.gds", low);
    message = message_of([&] { read_gds(folder + "/low.gds"); });
    EXPECT_NE(message.find("on met1 68/20: y = -0.248 um is off the 5 nm grid"), std::string::npos) << message;

    // the fourth boundary is the VPWR li1 rail
    std::size_t fourth = find_nth_record(bytes, 0x1003, 3);
    auto rail = bytes;
    add_to_value(rail, fourth, 5, 1);
    add_to_value(rail, fourth, 7, 1);
    write_bytes(folder + "/rail.gds", rail);
    message = message_of([&] { read_gds(folder + "/rail.gds"); });
    place = "cell unit_inv, boundary 4 (XY record at byte " + std::to_string(fourth) + ") on li1 67/20: ";
    EXPECT_NE(message.find(place + "y = 3.416 um is off the 5 nm grid"), std::string::npos) << message;
}

TEST(GeomGds, ShapeOneGridStepAwayReads)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);

    std::size_t at = find_record(bytes, 0x1003);
    add_to_value(bytes, at, 2, 5);
    add_to_value(bytes, at, 4, 5);
    write_bytes(folder + "/wide.gds", bytes);
    Cell back = read_gds(folder + "/wide.gds");
    EXPECT_EQ(back.boxes[0].rect.x1, 965);
}

TEST(GeomGds, LabelOnAWholeNanometreOffTheGridReads)
{
    std::string folder = run_folder();
    std::string path = folder + "/whole.gds";
    write_gds(small_cell(), path);
    auto bytes = read_bytes(path);

    // labels are points, not shapes, so the grid is not asked of them
    std::size_t text_record = find_record(bytes, 0x0C00);
    std::size_t at = text_record;
    while (static_cast<unsigned>((bytes[at + 2] << 8) | bytes[at + 3]) != 0x1003) at += (bytes[at] << 8) | bytes[at + 1];
    ASSERT_EQ(read_value(bytes, at, 0), 275);
    add_to_value(bytes, at, 0, 1);
    write_bytes(folder + "/label.gds", bytes);
    Cell back = read_gds(folder + "/label.gds");
    ASSERT_FALSE(back.labels.empty());
    EXPECT_EQ(back.labels[0].at.x, 276);
}

TEST(GeomMag, WritesTheSky130Layout)
{
    std::string path = run_folder() + "/unit_inv.mag";
    write_mag(small_cell(), path);
    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_EQ(text.rfind("magic\ntech sky130A\nmagscale 1 2\n", 0), 0u);
    for (const char* part :
         {"<< nwell >>", "<< pwell >>", "<< scnmos >>\nrect 81 47 111 131\n", "<< scpmos >>\nrect 81 424 111 592\n",
          "<< ndiffc >>", "<< pdiffc >>", "<< polycont >>\nrect 40 282 74 316\n", "<< locali >>", "<< viali >>",
          "<< metal1 >>", "rlabel locali s 36 266 74 332 0 A\nport 1 nsew\n",
          "rlabel metal1 s 96 0 96 0 0 VGND\nrlabel metal1 s 96 666 96 666 0 VPWR\n<< properties >>", "string FIXED_BBOX 0 0 192 666\n",
          "string MASKHINTS_NPC 0 253 192 346\n", "string MASKHINTS_NSDM 0 -38 192 332\n",
          "string MASKHINTS_PSDM 0 332 192 704\n", "string MASKHINTS_STDCELL 0 0 192 666\n"})
        EXPECT_NE(text.find(part), std::string::npos) << part;
    EXPECT_EQ(text.find("<< nmos >>"), std::string::npos);
    EXPECT_EQ(text.substr(text.size() - 10), "<< end >>\n");
}

TEST(GeomMag, RefusesWhatMagicCannotHold)
{
    std::string path = run_folder() + "/refused.mag";

    Cell no_implant = small_cell();
    no_implant.boxes[7].rect.y1 = 500;  // nsdm stops inside the n diffusion
    EXPECT_NE(message_of([&] { write_mag(no_implant, path); }).find("exactly one of nsdm and psdm"), std::string::npos);

    Cell bare_contact = small_cell();
    bare_contact.add(Layer::licon1, {605, 1000, 775, 1170});
    bare_contact.boxes.back().rect = {1000, 1000, 1170, 1170};
    EXPECT_NE(message_of([&] { write_mag(bare_contact, path); }).find("licon1 not covered by li1"), std::string::npos);

    Cell loose_licon = small_cell();
    loose_licon.add(Layer::licon1, {605, 1000, 775, 1170});
    EXPECT_NE(message_of([&] { write_mag(loose_licon, path); }).find("neither on diffusion"), std::string::npos);

    Cell drawing_label = small_cell();
    drawing_label.labels.push_back({Layer::li1, {690, 1495}, "Y"});
    EXPECT_NE(message_of([&] { write_mag(drawing_label, path); }).find("no Magic text layer"), std::string::npos);

    Cell drawn_pwell = small_cell();
    drawn_pwell.add(Layer::pwell, {0, 0, 960, 1660});
    EXPECT_NE(message_of([&] { write_mag(drawn_pwell, path); }).find("shape on pwell"), std::string::npos);

    Cell loose_pin = small_cell();
    loose_pin.labels.erase(loose_pin.labels.begin() + 1);
    EXPECT_NE(message_of([&] { write_mag(loose_pin, path); }).find("holds no label"), std::string::npos);
}
