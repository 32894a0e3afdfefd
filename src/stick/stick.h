#pragma once

#include <string>
#include <vector>

namespace whorl::stick {

enum class Strip { p, n };

enum class ItemKind { absent, node, gate, cut };

struct Item {
    ItemKind kind = ItemKind::absent;
    std::string net;
    long long width = 0;   // nm, gates only
};

enum class Reach { full, low, high };

struct Contact {
    Strip strip;
    int column = 0;
    Reach reach = Reach::full;   // low or high: one licon at that end of the node
    int line = 0;
};

struct PolyContact {
    std::string net;
    int column = 0;
    int track = 0;         // y track that the contact's li1 reaches
    bool flat = false;     // li1 encloses the licon sideways, so it stays low in the band
    int line = 0;
};

// horizontal poly joining two gate columns of one net on a y track
struct Bar {
    std::string net;
    int from = 0;
    int to = 0;
    int track = 0;
    int line = 0;
};

// y tracks of a strap are counted in half tracks (2 a track), so that a strap
// may run halfway between two tracks
struct Strap {
    std::string net;
    bool horizontal = true;
    int track = 0;         // horizontal: the y half track; vertical: the column
    int from = 0;          // horizontal: first column; vertical: first y half track
    int to = 0;
    int line = 0;
};

struct Pin {
    std::string net;
    int column = 0;
    int track = 0;
    int line = 0;
};

struct StickCell {
    std::string name;
    std::string function;      // as written, for example "Y = !(A ^ B)"
    std::string output;        // the left-hand side of the function
    std::string topology;      // static or transmission-gate
    std::vector<std::string> ports;  // the kit's order
    std::vector<std::string> nets;   // inner nets declared by the file
    std::vector<Item> p;
    std::vector<Item> n;
    std::vector<Contact> contacts;
    std::vector<PolyContact> poly_contacts;
    std::vector<Bar> bars;
    std::vector<Strap> straps;
    std::vector<Pin> pins;
    std::string path;
    int p_line = 0;            // lines of the two rows, for the compactor's messages
    int n_line = 0;

    std::vector<std::string> inputs() const;
    bool is_supply(const std::string& net) const;
};

// throws std::runtime_error("FILE:LINE: message") on anything garbled,
// incomplete or naming an unknown net
StickCell parse(const std::string& text, const std::string& origin);
StickCell parse_file(const std::string& path);

}  // namespace whorl::stick
