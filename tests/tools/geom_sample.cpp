#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>

#include "geom/gds.h"
#include "geom/geom.h"
#include "geom/mag.h"

using namespace whorl::geom;

namespace {

// an inverter of 3 sites on the sky130_fd_sc_hs template, all values in nm
Cell sample_cell()
{
    const Coord width = 3 * 480;
    const Coord height = 3330;
    Cell cell;
    cell.name = "geom_sample";
    cell.boundary = {0, 0, width, height};

    // rails
    cell.add(Layer::met1, {0, -245, width, 245}, "VGND");
    cell.add(Layer::met1, {0, 3085, width, 3575}, "VPWR");
    cell.add(Layer::li1, {0, -85, width, 85}, "VGND");
    cell.add(Layer::li1, {0, 3245, width, 3415}, "VPWR");
    for (Coord x = 240; x < width; x += 480) {
        cell.add(Layer::mcon, {x - 85, -85, x + 85, 85}, "VGND");
        cell.add(Layer::mcon, {x - 85, 3245, x + 85, 3415}, "VPWR");
    }

    // wells, implants and markers
    cell.add(Layer::nwell, {-190, 1660, width + 190, 3520}, "VPB");
    cell.add(Layer::nsdm, {0, -190, width, 1660});
    cell.add(Layer::psdm, {0, 1660, width, 3520});
    cell.add(Layer::npc, {0, 1265, width, 1730});
    cell.add(Layer::areaid_sc, {0, 0, width, height});
    cell.add(Layer::pr_boundary, {0, 0, width, height});

    // nfet W 0.42, pfet W 0.84, L 0.15
    cell.add(Layer::diff, {300, 235, 1010, 655});
    cell.add(Layer::diff, {300, 2120, 1010, 2960});
    cell.polygons.push_back({Layer::poly,
                             {{580, 105}, {730, 105}, {730, 3090}, {580, 3090}, {580, 1630}, {250, 1630},
                              {250, 1360}, {580, 1360}},
                             "A"});

    // contacts
    cell.add(Layer::licon1, {360, 360, 530, 530}, "VGND");
    cell.add(Layer::licon1, {780, 360, 950, 530}, "Y");
    cell.add(Layer::licon1, {360, 2375, 530, 2545}, "VPWR");
    cell.add(Layer::licon1, {360, 2715, 530, 2885}, "VPWR");
    cell.add(Layer::licon1, {780, 2375, 950, 2545}, "Y");
    cell.add(Layer::licon1, {780, 2715, 950, 2885}, "Y");
    cell.add(Layer::licon1, {330, 1410, 500, 1580}, "A");

    // li1 straps
    cell.add(Layer::li1, {360, -85, 530, 610}, "VGND");
    cell.add(Layer::li1, {360, 2295, 530, 3415}, "VPWR");
    cell.add(Layer::li1, {780, 280, 950, 2965}, "Y");
    cell.add(Layer::li1, {330, 1330, 500, 1660}, "A");

    // pins and labels
    cell.add(Layer::li1_pin, {330, 1330, 500, 1660}, "A");
    cell.add(Layer::li1_pin, {780, 1330, 950, 1660}, "Y");
    cell.add(Layer::met1_pin, {0, 0, width, 245}, "VGND");
    cell.add(Layer::met1_pin, {0, 3085, width, 3330}, "VPWR");
    cell.add(Layer::pwell_pin, {0, 0, width, 245}, "VNB");
    cell.add(Layer::nwell_pin, {0, 3085, width, 3330}, "VPB");
    cell.labels.push_back({Layer::li1_label, {415, 1495}, "A"});
    cell.labels.push_back({Layer::li1_label, {865, 1495}, "Y"});
    cell.labels.push_back({Layer::met1_label, {720, 120}, "VGND"});
    cell.labels.push_back({Layer::pwell_label, {720, 120}, "VNB"});
    cell.labels.push_back({Layer::nwell_label, {720, 3210}, "VPB"});
    cell.labels.push_back({Layer::met1_label, {720, 3210}, "VPWR"});
    return cell;
}

void make_parent(const std::string& path)
{
    std::filesystem::path parent = std::filesystem::path(path).parent_path();
    if (!parent.empty()) std::filesystem::create_directories(parent);
}

void dump(const Cell& cell, const std::string& path)
{
    make_parent(path);
    std::ofstream out(path);
    if (!out) throw std::runtime_error(path + ": cannot open for writing");
    out << "cell " << cell.name << "\n";
    for (const auto& box : cell.boxes) {
        const LayerInfo& entry = info(box.layer);
        out << "box " << entry.name << ' ' << entry.gds_layer << ' ' << entry.gds_datatype << ' ' << box.rect.x0
            << ' ' << box.rect.y0 << ' ' << box.rect.x1 << ' ' << box.rect.y1 << "\n";
    }
    for (const auto& polygon : cell.polygons) {
        const LayerInfo& entry = info(polygon.layer);
        out << "polygon " << entry.name << ' ' << entry.gds_layer << ' ' << entry.gds_datatype;
        for (const auto& p : polygon.points) out << ' ' << p.x << ' ' << p.y;
        out << "\n";
    }
    for (const auto& label : cell.labels) {
        const LayerInfo& entry = info(label.layer);
        out << "label " << entry.name << ' ' << entry.gds_layer << ' ' << entry.gds_datatype << ' ' << label.at.x
            << ' ' << label.at.y << ' ' << label.text << "\n";
    }
    if (!out) throw std::runtime_error(path + ": write failed");
}

int usage()
{
    std::cerr << "usage: geom_sample write GDS MAG DUMP\n"
                 "       geom_sample dump GDS DUMP\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string command = argc > 1 ? argv[1] : "";
        if (command == "write" && argc == 5) {
            Cell cell = sample_cell();
            make_parent(argv[2]);
            make_parent(argv[3]);
            write_gds(cell, argv[2]);
            write_mag(cell, argv[3]);
            dump(cell, argv[4]);
            return 0;
        }
        if (command == "dump" && argc == 4) {
            dump(read_gds(argv[2]), argv[3]);
            return 0;
        }
    } catch (const std::exception& error) {
        std::cerr << "geom_sample: " << error.what() << "\n";
        return 1;
    }
    return usage();
}
