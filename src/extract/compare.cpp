#include "extract/compare.h"

#include <algorithm>
#include <cstdint>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <unordered_set>

namespace whorl::extract {

namespace {

using Hash = std::uint64_t;

Hash scramble(Hash x)
{
    x += 0x9e3779b97f4a7c15ULL;
    x = (x ^ (x >> 30)) * 0xbf58476d1ce4e5b9ULL;
    x = (x ^ (x >> 27)) * 0x94d049bb133111ebULL;
    return x ^ (x >> 31);
}

Hash mix(Hash a, Hash b) { return scramble(a ^ scramble(b)); }

Hash text_hash(const std::string& text)
{
    Hash h = 0xcbf29ce484222325ULL;
    for (unsigned char c : text) h = (h ^ c) * 0x100000001b3ULL;
    return h;
}

const Hash inner_seed = text_hash("inner net");

enum Role { gate_pin = 1, channel_pin = 2, bulk_pin = 3 };

const char* role_name(const Device& device, int net, int role)
{
    if (role == gate_pin) return "gate";
    if (role == bulk_pin) return "bulk";
    return device.drain == net ? "drain" : "source";
}

struct Pin {
    int other;
    int role;
};

struct Graph {
    std::vector<std::vector<Pin>> device_pins;
    std::vector<std::vector<Pin>> net_pins;
    std::vector<Hash> device_seed;
    std::vector<Hash> net_seed;
};

struct Side {
    const Circuit* circuit = nullptr;
    std::vector<Device> devices;   // as drawn, or with stacks in canonical order
    std::vector<Hash> net_seed;
    std::vector<bool> inner;       // matched by structure alone
    std::vector<bool> port;
    Graph graph;
};

Hash size_hash(const Device& device) { return mix(static_cast<Hash>(device.width), static_cast<Hash>(device.length)); }

void connect(Side& side, bool with_bulk, bool sized)
{
    Graph& g = side.graph;
    g.device_pins.assign(side.devices.size(), {});
    g.net_pins.assign(side.circuit->nets.size(), {});
    g.device_seed.clear();
    g.net_seed = side.net_seed;
    for (size_t d = 0; d < side.devices.size(); ++d) {
        const Device& device = side.devices[d];
        auto add = [&](int net, int role) {
            g.device_pins[d].push_back({net, role});
            g.net_pins[net].push_back({static_cast<int>(d), role});
        };
        add(device.gate, gate_pin);
        add(device.drain, channel_pin);
        add(device.source, channel_pin);
        if (with_bulk) add(device.bulk, bulk_pin);
        Hash seed = text_hash(device.model);
        if (sized) seed = mix(seed, size_hash(device));
        g.device_seed.push_back(seed);
    }
}

struct Colors {
    std::vector<Hash> device[2];
    std::vector<Hash> net[2];
};

Colors seeds(const Graph* graphs[2])
{
    Colors colors;
    for (int s = 0; s < 2; ++s) {
        colors.device[s] = graphs[s]->device_seed;
        colors.net[s] = graphs[s]->net_seed;
    }
    return colors;
}

size_t distinct(const Colors& colors)
{
    std::unordered_set<Hash> seen;
    for (int s = 0; s < 2; ++s) {
        for (Hash h : colors.device[s]) seen.insert(mix(1, h));
        for (Hash h : colors.net[s]) seen.insert(mix(2, h));
    }
    return seen.size();
}

void one_round(const Graph* graphs[2], Colors& colors)
{
    for (int s = 0; s < 2; ++s) {
        const Graph& g = *graphs[s];
        std::vector<Hash> devices(g.device_pins.size());
        for (size_t d = 0; d < devices.size(); ++d) {
            std::vector<Hash> around;
            for (const Pin& pin : g.device_pins[d]) around.push_back(mix(pin.role, colors.net[s][pin.other]));
            std::sort(around.begin(), around.end());
            Hash h = colors.device[s][d];
            for (Hash a : around) h = mix(h, a);
            devices[d] = h;
        }
        std::vector<Hash> nets(g.net_pins.size());
        for (size_t n = 0; n < nets.size(); ++n) {
            std::vector<Hash> around;
            for (const Pin& pin : g.net_pins[n]) around.push_back(mix(pin.role, devices[pin.other]));
            std::sort(around.begin(), around.end());
            Hash h = colors.net[s][n];
            for (Hash a : around) h = mix(h, a);
            nets[n] = h;
        }
        colors.device[s] = devices;
        colors.net[s] = nets;
    }
}

// rounds until the partition stops splitting; history gets the device colors of every round
void refine(const Graph* graphs[2], Colors& colors, std::vector<Colors>* history = nullptr)
{
    size_t before = distinct(colors);
    size_t limit = 2 + graphs[0]->device_pins.size() + graphs[0]->net_pins.size() + graphs[1]->device_pins.size() +
                   graphs[1]->net_pins.size();
    if (history) history->push_back(colors);
    for (size_t round = 0; round < limit; ++round) {
        one_round(graphs, colors);
        if (history) history->push_back(colors);
        size_t after = distinct(colors);
        if (after == before) break;
        before = after;
    }
}

bool balanced(const Colors& colors)
{
    std::map<Hash, int> count;
    for (Hash h : colors.device[0]) ++count[mix(1, h)];
    for (Hash h : colors.device[1]) --count[mix(1, h)];
    for (Hash h : colors.net[0]) ++count[mix(2, h)];
    for (Hash h : colors.net[1]) --count[mix(2, h)];
    for (const auto& entry : count)
        if (entry.second != 0) return false;
    return true;
}

// series stacks: chains of one model joined through inner nets that carry exactly two channel pins
struct Chain {
    std::vector<int> devices;
    std::vector<int> nets;  // one end, the inner nets in order, the other end
};

std::vector<Chain> chains(const Side& side, bool with_bulk)
{
    const auto& devices = side.devices;
    const auto& g = side.graph;
    std::vector<bool> series(side.circuit->nets.size(), false);
    for (size_t n = 0; n < series.size(); ++n) {
        const auto& pins = g.net_pins[n];
        if (!side.inner[n] || side.port[n] || pins.size() != 2) continue;
        if (pins[0].role != channel_pin || pins[1].role != channel_pin || pins[0].other == pins[1].other) continue;
        const Device& a = devices[pins[0].other];
        const Device& b = devices[pins[1].other];
        if (a.model != b.model || (with_bulk && a.bulk != b.bulk)) continue;
        if (a.gate == static_cast<int>(n) || b.gate == static_cast<int>(n)) continue;
        series[n] = true;
    }
    auto links = [&](int d) {
        std::vector<int> result;
        for (int net : {devices[d].drain, devices[d].source})
            if (series[net]) result.push_back(net);
        return result;
    };
    auto other_end = [&](int d, int net) { return devices[d].drain == net ? devices[d].source : devices[d].drain; };

    std::vector<Chain> result;
    std::vector<bool> visited(devices.size(), false);
    for (size_t start = 0; start < devices.size(); ++start) {
        if (visited[start] || links(static_cast<int>(start)).size() > 1) continue;
        Chain chain;
        int current = static_cast<int>(start);
        int from = -1;
        visited[current] = true;
        chain.devices.push_back(current);
        for (;;) {
            int next_net = -1;
            for (int net : links(current))
                if (net != from) next_net = net;
            if (next_net < 0) break;
            int next = -1;
            for (const Pin& pin : g.net_pins[next_net])
                if (pin.other != current) next = pin.other;
            if (next < 0 || visited[next]) break;
            chain.nets.push_back(next_net);
            visited[next] = true;
            chain.devices.push_back(next);
            from = next_net;
            current = next;
        }
        int first = chain.devices.front();
        int last = chain.devices.back();
        int head = chain.nets.empty() ? devices[first].drain : other_end(first, chain.nets.front());
        int tail = chain.nets.empty() ? devices[last].source : other_end(last, chain.nets.back());
        chain.nets.insert(chain.nets.begin(), head);
        chain.nets.push_back(tail);
        result.push_back(chain);
    }
    // a ring of series devices stays as drawn
    for (size_t d = 0; d < devices.size(); ++d)
        if (!visited[d]) result.push_back({{static_cast<int>(d)}, {devices[d].drain, devices[d].source}});
    return result;
}

// Each stack is reordered by the colors its gates take in the graph where stacks are single
// devices, so that two stacks that differ only in order become equal.
void canonical_stacks(Side sides[2], bool with_bulk)
{
    std::vector<Chain> found[2];
    Graph reduced[2];
    for (int s = 0; s < 2; ++s) {
        found[s] = chains(sides[s], with_bulk);
        Graph& g = reduced[s];
        g.device_pins.assign(found[s].size(), {});
        g.net_pins.assign(sides[s].circuit->nets.size(), {});
        g.net_seed = sides[s].net_seed;
        for (size_t c = 0; c < found[s].size(); ++c) {
            const Chain& chain = found[s][c];
            auto add = [&](int net, int role) {
                g.device_pins[c].push_back({net, role});
                g.net_pins[net].push_back({static_cast<int>(c), role});
            };
            const Device& first = sides[s].devices[chain.devices.front()];
            for (int d : chain.devices) add(sides[s].devices[d].gate, gate_pin);
            add(chain.nets.front(), channel_pin);
            add(chain.nets.back(), channel_pin);
            if (with_bulk) add(first.bulk, bulk_pin);
            g.device_seed.push_back(mix(text_hash(first.model), chain.devices.size()));
        }
    }
    const Graph* graphs[2] = {&reduced[0], &reduced[1]};
    Colors colors = seeds(graphs);
    refine(graphs, colors);

    for (int s = 0; s < 2; ++s) {
        auto& devices = sides[s].devices;
        const auto& net_color = colors.net[s];
        for (Chain chain : found[s]) {
            if (chain.devices.size() < 2) continue;
            std::vector<int> order = chain.devices;
            std::vector<int> position(devices.size(), 0);
            for (size_t i = 0; i < chain.devices.size(); ++i) position[chain.devices[i]] = static_cast<int>(i);
            std::sort(order.begin(), order.end(), [&](int a, int b) {
                const Device& x = devices[a];
                const Device& y = devices[b];
                if (net_color[x.gate] != net_color[y.gate]) return net_color[x.gate] < net_color[y.gate];
                if (x.width != y.width) return x.width < y.width;
                if (x.length != y.length) return x.length < y.length;
                return position[a] < position[b];
            });
            if (net_color[chain.nets.back()] < net_color[chain.nets.front()])
                std::reverse(chain.nets.begin(), chain.nets.end());
            for (size_t i = 0; i < order.size(); ++i) {
                devices[order[i]].drain = chain.nets[i];
                devices[order[i]].source = chain.nets[i + 1];
            }
        }
    }
}

bool names(const Side& layout, int layout_net, const Side& schematic, int schematic_net)
{
    const auto& labels = layout.circuit->nets[layout_net].labels;
    return std::find(labels.begin(), labels.end(), schematic.circuit->nets[schematic_net].name) != labels.end();
}

// Circuits that differ color their stacks apart, so for the diagnosis each layout stack is
// put in the order of the schematic stack whose gate names it shares most.
void align_stacks(Side sides[2], bool with_bulk)
{
    const Side& schematic = sides[0];
    Side& layout = sides[1];
    std::vector<Chain> targets = chains(schematic, with_bulk);
    auto& devices = layout.devices;
    for (Chain chain : chains(layout, with_bulk)) {
        size_t length = chain.devices.size();
        if (length < 2) continue;
        // a counterpart has the same named gates; the ends' names choose among several
        int named_gates = 0;
        for (int d : chain.devices) named_gates += !layout.inner[devices[d].gate];
        const Chain* best = nullptr;
        int best_score = 0;
        for (const auto& target : targets) {
            if (target.devices.size() != length) continue;
            if (schematic.devices[target.devices[0]].model != devices[chain.devices[0]].model) continue;
            int shared = 0;
            int target_named = 0;
            std::vector<bool> used(length, false);
            for (int t : target.devices) {
                target_named += !schematic.inner[schematic.devices[t].gate];
                for (size_t i = 0; i < length; ++i)
                    if (!used[i] && names(layout, devices[chain.devices[i]].gate, schematic, schematic.devices[t].gate)) {
                        used[i] = true;
                        ++shared;
                        break;
                    }
            }
            if (shared != named_gates || shared != target_named) continue;
            auto ends = [&](int front, int back) {
                return names(layout, front, schematic, target.nets.front()) +
                       names(layout, back, schematic, target.nets.back());
            };
            int score = 1 + shared + std::max(ends(chain.nets.front(), chain.nets.back()),
                                               ends(chain.nets.back(), chain.nets.front()));
            if (shared == 0 && score == 1) continue;
            if (score > best_score) {
                best = &target;
                best_score = score;
            }
        }
        if (!best) continue;

        // positions by gate name, then by size, then as drawn
        std::vector<int> order(length, -1);
        std::vector<bool> placed(length, false);
        for (int pass = 0; pass < 3; ++pass)
            for (size_t p = 0; p < length; ++p) {
                if (order[p] >= 0) continue;
                const Device& want = schematic.devices[best->devices[p]];
                for (size_t i = 0; i < length && order[p] < 0; ++i) {
                    if (placed[i]) continue;
                    const Device& have = devices[chain.devices[i]];
                    bool fits = pass == 2 || (pass == 1 && have.width == want.width && have.length == want.length) ||
                                (pass == 0 && names(layout, have.gate, schematic, want.gate));
                    if (fits) {
                        order[p] = static_cast<int>(i);
                        placed[i] = true;
                    }
                }
            }

        // the direction that agrees with the schematic's end names, then keeps most devices in place
        auto agreement = [&](bool reversed) {
            int front = reversed ? chain.nets.back() : chain.nets.front();
            int back = reversed ? chain.nets.front() : chain.nets.back();
            int score = 4 * (names(layout, front, schematic, best->nets.front()) +
                             names(layout, back, schematic, best->nets.back()));
            for (size_t p = 0; p < length; ++p)
                if (static_cast<size_t>(order[p]) == (reversed ? length - 1 - p : p)) ++score;
            return score;
        };
        if (agreement(true) > agreement(false)) std::reverse(chain.nets.begin(), chain.nets.end());
        for (size_t p = 0; p < length; ++p) {
            const Device& want = schematic.devices[best->devices[p]];
            bool forward = want.drain == best->nets[p];
            Device& have = devices[chain.devices[order[p]]];
            have.drain = chain.nets[forward ? p : p + 1];
            have.source = chain.nets[forward ? p + 1 : p];
        }
    }
}

struct Match {
    std::vector<int> device;
    std::vector<int> net;
};

bool verify(const Side& s, const Side& l, const Match& match, bool sized, bool with_bulk)
{
    std::vector<bool> device_used(l.devices.size(), false);
    for (size_t d = 0; d < s.devices.size(); ++d) {
        int partner = match.device[d];
        if (partner < 0 || device_used[partner]) return false;
        device_used[partner] = true;
        const Device& a = s.devices[d];
        const Device& b = l.devices[partner];
        if (a.model != b.model) return false;
        if (sized && (a.width != b.width || a.length != b.length)) return false;
        if (match.net[a.gate] != b.gate) return false;
        std::multiset<int> ends = {match.net[a.drain], match.net[a.source]};
        if (ends != std::multiset<int>{b.drain, b.source}) return false;
        if (with_bulk && match.net[a.bulk] != b.bulk) return false;
    }
    std::vector<bool> net_used(l.circuit->nets.size(), false);
    for (size_t n = 0; n < s.circuit->nets.size(); ++n) {
        int partner = match.net[n];
        if (partner < 0 || net_used[partner]) return false;
        net_used[partner] = true;
        if (s.net_seed[n] != l.net_seed[partner]) return false;
    }
    return true;
}

class Search {
public:
    Search(const Side& schematic, const Side& layout, bool sized, bool with_bulk, int& budget)
        : s_(schematic), l_(layout), sized_(sized), with_bulk_(with_bulk), budget_(budget)
    {
    }

    bool run(Match& result)
    {
        const Graph* graphs[2] = {&s_.graph, &l_.graph};
        return step(seeds(graphs), result);
    }

private:
    bool step(Colors colors, Match& result)
    {
        if (--budget_ < 0) throw std::runtime_error("comparison stopped after its trial count");
        const Graph* graphs[2] = {&s_.graph, &l_.graph};
        refine(graphs, colors);
        if (!balanced(colors)) return false;

        // the smallest class that is still ambiguous, devices before nets
        std::map<Hash, std::pair<std::vector<int>, std::vector<int>>> device_classes, net_classes;
        for (size_t d = 0; d < colors.device[0].size(); ++d) device_classes[colors.device[0][d]].first.push_back(static_cast<int>(d));
        for (size_t d = 0; d < colors.device[1].size(); ++d) device_classes[colors.device[1][d]].second.push_back(static_cast<int>(d));
        for (size_t n = 0; n < colors.net[0].size(); ++n) net_classes[colors.net[0][n]].first.push_back(static_cast<int>(n));
        for (size_t n = 0; n < colors.net[1].size(); ++n) net_classes[colors.net[1][n]].second.push_back(static_cast<int>(n));

        auto pick = [](const auto& classes) {
            const std::pair<std::vector<int>, std::vector<int>>* best = nullptr;
            for (const auto& entry : classes) {
                size_t size = entry.second.first.size();
                if (size > 1 && (!best || size < best->first.size())) best = &entry.second;
            }
            return best;
        };
        const auto* chosen = pick(device_classes);
        bool is_device = chosen != nullptr;
        if (!chosen) chosen = pick(net_classes);

        if (!chosen) {
            Match match;
            match.device.assign(colors.device[0].size(), -1);
            match.net.assign(colors.net[0].size(), -1);
            for (const auto& entry : device_classes) match.device[entry.second.first[0]] = entry.second.second[0];
            for (const auto& entry : net_classes) match.net[entry.second.first[0]] = entry.second.second[0];
            if (!verify(s_, l_, match, sized_, with_bulk_)) return false;
            result = match;
            return true;
        }

        int member = chosen->first.front();
        std::vector<int> candidates = chosen->second;
        if (is_device)
            std::stable_partition(candidates.begin(), candidates.end(), [&](int c) {
                return size_hash(s_.devices[member]) == size_hash(l_.devices[c]);
            });
        for (int candidate : candidates) {
            Colors next = colors;
            Hash tag = mix(text_hash("chosen"), ++tags_);
            if (is_device) {
                next.device[0][member] = mix(next.device[0][member], tag);
                next.device[1][candidate] = mix(next.device[1][candidate], tag);
            } else {
                next.net[0][member] = mix(next.net[0][member], tag);
                next.net[1][candidate] = mix(next.net[1][candidate], tag);
            }
            if (step(next, result)) return true;
        }
        return false;
    }

    const Side& s_;
    const Side& l_;
    bool sized_;
    bool with_bulk_;
    int& budget_;
    Hash tags_ = 0;
};

// diagnosis of circuits that differ: a device pairing that leaves the fewest split and joined nets
class Diagnosis {
public:
    Diagnosis(const Side& schematic, const Side& layout, bool with_bulk)
        : s_(schematic), l_(layout), with_bulk_(with_bulk)
    {
        for (size_t n = 0; n < l_.circuit->nets.size(); ++n)
            for (const auto& text : l_.circuit->nets[n].labels) {
                int named = s_.circuit->net(text);
                if (named >= 0) label_pairs_.insert({named, static_cast<int>(n)});
            }
    }

    std::vector<int> pairing()
    {
        // first guess: the pairs that keep equal colors for the most rounds
        const Graph* graphs[2] = {&s_.graph, &l_.graph};
        std::vector<Colors> history;
        Colors colors = seeds(graphs);
        refine(graphs, colors, &history);
        struct Candidate {
            int rounds;
            bool same_size;
            int schematic;
            int layout;
        };
        std::vector<Candidate> candidates;
        for (size_t a = 0; a < s_.devices.size(); ++a)
            for (size_t b = 0; b < l_.devices.size(); ++b) {
                if (s_.devices[a].model != l_.devices[b].model) continue;
                int rounds = 0;
                for (size_t r = 0; r < history.size(); ++r)
                    if (history[r].device[0][a] == history[r].device[1][b]) rounds = static_cast<int>(r) + 1;
                candidates.push_back({rounds, size_hash(s_.devices[a]) == size_hash(l_.devices[b]),
                                      static_cast<int>(a), static_cast<int>(b)});
            }
        std::stable_sort(candidates.begin(), candidates.end(), [](const Candidate& x, const Candidate& y) {
            if (x.rounds != y.rounds) return x.rounds > y.rounds;
            return x.same_size && !y.same_size;
        });
        std::vector<int> map(s_.devices.size(), -1);
        std::vector<bool> taken(l_.devices.size(), false);
        for (const auto& c : candidates)
            if (map[c.schematic] < 0 && !taken[c.layout]) {
                map[c.schematic] = c.layout;
                taken[c.layout] = true;
            }

        // then the best swap or move of each pass while it lowers the cost; taking the first
        // that helps can settle on a pairing that only two swaps at once would leave
        long best = cost(map);
        for (int pass = 0; pass < 100; ++pass) {
            bool better = false;
            std::vector<int> chosen;
            long lowest = best;
            for (size_t a = 0; a < map.size(); ++a) {
                for (size_t b = a + 1; b < map.size(); ++b) {
                    if (s_.devices[a].model != s_.devices[b].model) continue;
                    std::swap(map[a], map[b]);
                    long trial = cost(map);
                    if (trial < lowest) {
                        lowest = trial;
                        chosen = map;
                    }
                    std::swap(map[a], map[b]);
                }
                for (size_t b = 0; b < l_.devices.size(); ++b) {
                    if (taken[b] || s_.devices[a].model != l_.devices[b].model) continue;
                    int old = map[a];
                    map[a] = static_cast<int>(b);
                    long trial = cost(map);
                    if (trial < lowest) {
                        lowest = trial;
                        chosen = map;
                    }
                    map[a] = old;
                }
            }
            if (lowest < best) {
                best = lowest;
                map = chosen;
                better = true;
                std::fill(taken.begin(), taken.end(), false);
                for (int b : map)
                    if (b >= 0) taken[b] = true;
            }
            if (!better) better = rotate(map, best);
            if (!better) break;
        }
        return map;
    }

    // (schematic net, layout net) to the schematic pins that tie them; a label alone ties with no pin
    std::map<std::pair<int, int>, std::vector<std::string>> relations(const std::vector<int>& map) const
    {
        Tally tally = fresh();
        std::vector<bool> flip = orientation(map, tally);
        std::map<std::pair<int, int>, std::vector<std::string>> result;
        for (const auto& pair : label_pairs_) result[pair];
        for (size_t a = 0; a < map.size(); ++a) {
            if (map[a] < 0) continue;
            for (const auto& [s, l, role] : pins(static_cast<int>(a), map[a], flip[a]))
                result[{s, l}].push_back(s_.devices[a].name + " " + role_name(s_.devices[a], s, role));
        }
        return result;
    }

private:
    struct Tie {
        int schematic_net;
        int layout_net;
        int role;
    };

    // ties between schematic and layout nets, counted, with the split count kept up to date
    class Tally {
    public:
        Tally(size_t schematic_nets, size_t layout_nets)
            : columns_(layout_nets), cells_(schematic_nets * layout_nets, 0), rows_(schematic_nets, 0),
              cols_(layout_nets, 0)
        {
        }

        void add(int s, int l, int delta)
        {
            int& cell = cells_[s * columns_ + l];
            bool was = cell > 0;
            cell += delta;
            bool is = cell > 0;
            if (was == is) return;
            int step = is ? 1 : -1;
            distinct_ += step;
            if ((rows_[s] += step) == (is ? 1 : 0)) used_rows_ += step;
            if ((cols_[l] += step) == (is ? 1 : 0)) used_cols_ += step;
        }

        // schematic nets split plus layout nets joined
        long splits() const { return 2 * distinct_ - used_rows_ - used_cols_; }

        int best_layout(int s) const
        {
            int best = -1;
            for (size_t l = 0, most = 0; l < columns_; ++l)
                if (static_cast<size_t>(cells_[s * columns_ + l]) > most) {
                    most = cells_[s * columns_ + l];
                    best = static_cast<int>(l);
                }
            return best;
        }

        int best_schematic(int l) const
        {
            int best = -1;
            for (size_t s = 0, most = 0; s < rows_.size(); ++s)
                if (static_cast<size_t>(cells_[s * columns_ + l]) > most) {
                    most = cells_[s * columns_ + l];
                    best = static_cast<int>(s);
                }
            return best;
        }

    private:
        size_t columns_;
        std::vector<int> cells_;
        std::vector<int> rows_;
        std::vector<int> cols_;
        long distinct_ = 0;
        long used_rows_ = 0;
        long used_cols_ = 0;
    };

    Tally fresh() const
    {
        Tally tally(s_.circuit->nets.size(), l_.circuit->nets.size());
        for (const auto& pair : label_pairs_) tally.add(pair.first, pair.second, 1);
        return tally;
    }

    std::vector<Tie> pins(int a, int b, bool flip) const
    {
        const Device& x = s_.devices[a];
        const Device& y = l_.devices[b];
        std::vector<Tie> result = {{x.gate, y.gate, gate_pin}};
        result.push_back({x.drain, flip ? y.source : y.drain, channel_pin});
        result.push_back({x.source, flip ? y.drain : y.source, channel_pin});
        if (with_bulk_) result.push_back({x.bulk, y.bulk, bulk_pin});
        return result;
    }

    void count(Tally& tally, int a, int b, bool flip, bool channel_only, int delta) const
    {
        for (const auto& tie : pins(a, b, flip))
            if (!channel_only || tie.role == channel_pin) tally.add(tie.schematic_net, tie.layout_net, delta);
    }

    bool labelled(int s, int l) const { return label_pairs_.count({s, l}) > 0; }

    // Drain and source are paired first by labels, then with the nets that most pins
    // already tie, then turned one at a time while that splits fewer nets. The tally is
    // left holding every tie of the pairing.
    std::vector<bool> orientation(const std::vector<int>& map, Tally& tally) const
    {
        std::vector<bool> flip(map.size(), false);
        auto label_score = [&](int a, bool f) {
            int score = 0;
            for (const auto& tie : pins(a, map[a], f))
                if (tie.role == channel_pin && labelled(tie.schematic_net, tie.layout_net)) ++score;
            return score;
        };
        for (size_t a = 0; a < map.size(); ++a) {
            if (map[a] < 0) continue;
            int device = static_cast<int>(a);
            flip[a] = label_score(device, true) > label_score(device, false);
            count(tally, device, map[a], flip[a], false, 1);
        }
        auto turn = [&](int a) {
            count(tally, a, map[a], flip[a], true, -1);
            flip[a] = !flip[a];
            count(tally, a, map[a], flip[a], true, 1);
        };

        for (int round = 0; round < 2; ++round)
            for (size_t a = 0; a < map.size(); ++a) {
                if (map[a] < 0) continue;
                int device = static_cast<int>(a);
                auto score = [&](bool f) {
                    int total = 4 * label_score(device, f);
                    for (const auto& tie : pins(device, map[a], f)) {
                        if (tie.role != channel_pin) continue;
                        total += tally.best_layout(tie.schematic_net) == tie.layout_net;
                        total += tally.best_schematic(tie.layout_net) == tie.schematic_net;
                    }
                    return total;
                };
                if (score(!flip[a]) > score(flip[a])) turn(device);
            }

        long current = tally.splits();
        for (int pass = 0; pass < 10; ++pass) {
            bool better = false;
            for (size_t a = 0; a < map.size(); ++a) {
                if (map[a] < 0) continue;
                turn(static_cast<int>(a));
                if (tally.splits() < current) {
                    current = tally.splits();
                    better = true;
                } else {
                    turn(static_cast<int>(a));
                }
            }
            if (!better) break;
        }
        return flip;
    }

    // three devices of one model passed round, where no swap of two helps
    bool rotate(std::vector<int>& map, long& best) const
    {
        size_t count = map.size();
        for (size_t a = 0; a < count; ++a)
            for (size_t b = a + 1; b < count; ++b)
                for (size_t c = b + 1; c < count; ++c) {
                    const std::string& model = s_.devices[a].model;
                    if (s_.devices[b].model != model || s_.devices[c].model != model) continue;
                    for (int turn = 0; turn < 2; ++turn) {
                        std::vector<int> trial = map;
                        if (turn == 0) {
                            trial[a] = map[b];
                            trial[b] = map[c];
                            trial[c] = map[a];
                        } else {
                            trial[a] = map[c];
                            trial[b] = map[a];
                            trial[c] = map[b];
                        }
                        long score = cost(trial);
                        if (score < best) {
                            best = score;
                            map = trial;
                            return true;
                        }
                    }
                }
        return false;
    }

    long cost(const std::vector<int>& map) const
    {
        long unmatched = 0;
        long sizes = 0;
        for (size_t a = 0; a < map.size(); ++a) {
            if (map[a] < 0) ++unmatched;
            else if (size_hash(s_.devices[a]) != size_hash(l_.devices[map[a]])) ++sizes;
        }
        Tally tally = fresh();
        orientation(map, tally);
        return 40 * unmatched + 4 * tally.splits() + sizes;
    }

    const Side& s_;
    const Side& l_;
    bool with_bulk_;
    std::set<std::pair<int, int>> label_pairs_;
};

std::string device_text(const Device& device, const Circuit& circuit, const Technology& tech, bool placed)
{
    std::string text = device.name + " " + device.model + " W " + format_length(device.width, tech) + " L " +
                       format_length(device.length, tech) + " (" + circuit.nets[device.drain].name + " " +
                       circuit.nets[device.gate].name + " " + circuit.nets[device.source].name + ")";
    if (placed)
        text += " at (" + format_length(device.box.x0, tech) + ", " + format_length(device.box.y0, tech) + ")";
    return text;
}

std::string joined(const std::vector<std::string>& words, const std::string& between)
{
    std::string text;
    for (size_t i = 0; i < words.size(); ++i) text += (i ? between : "") + words[i];
    return text;
}

// A series line for each stack whose gates the layout draws in another order. Each side's stack
// is read as drawn, from the ends that the pairing joins. False where a stack of the pairing is
// not one stack of the drawn layout.
bool series_order(const Side drawn[2], const Match& match, bool with_bulk, std::vector<std::string>& lines)
{
    const Side& schematic = drawn[0];
    const Side& layout = drawn[1];
    std::vector<Chain> stacks = chains(layout, with_bulk);
    std::vector<int> stack_of(layout.devices.size(), -1);
    for (size_t c = 0; c < stacks.size(); ++c)
        for (int d : stacks[c].devices) stack_of[d] = static_cast<int>(c);
    std::vector<int> partner(layout.devices.size(), -1);
    for (size_t d = 0; d < match.device.size(); ++d) partner[match.device[d]] = static_cast<int>(d);

    const auto& s_nets = schematic.circuit->nets;
    for (const Chain& chain : chains(schematic, with_bulk)) {
        size_t length = chain.devices.size();
        if (length < 2) continue;
        int index = stack_of[match.device[chain.devices.front()]];
        for (int d : chain.devices)
            if (stack_of[match.device[d]] != index) return false;
        const Chain& stack = stacks[index];
        if (stack.devices.size() != length) return false;

        // from the layout end paired with the schematic's first end
        int front = match.net[chain.nets.front()];
        int back = match.net[chain.nets.back()];
        bool forward = stack.nets.front() == front && stack.nets.back() == back;
        bool backward = stack.nets.back() == front && stack.nets.front() == back;
        if (!forward && !backward) return false;
        auto drawn_order = [&](bool reversed) {
            std::vector<int> order;
            for (size_t i = 0; i < length; ++i) order.push_back(stack.devices[reversed ? length - 1 - i : i]);
            return order;
        };
        auto same = [&](const std::vector<int>& order) {
            for (size_t i = 0; i < length; ++i)
                if (schematic.devices[partner[order[i]]].gate != schematic.devices[chain.devices[i]].gate) return false;
            return true;
        };
        if ((forward && same(drawn_order(false))) || (backward && same(drawn_order(true)))) continue;

        std::vector<std::string> devices, wanted, have, placed;
        for (int d : chain.devices) {
            devices.push_back(schematic.devices[d].name);
            wanted.push_back(s_nets[schematic.devices[d].gate].name);
        }
        for (int d : drawn_order(!forward)) {
            have.push_back(s_nets[schematic.devices[partner[d]].gate].name);
            placed.push_back(layout.devices[d].name);
        }
        lines.push_back("series " + joined(devices, " ") + " from " + s_nets[chain.nets.front()].name + " to " +
                        s_nets[chain.nets.back()].name + ": gates " + joined(wanted, " ") + " in the schematic, " +
                        joined(have, " ") + " in the layout (" + joined(placed, " ") + ")");
    }
    return true;
}

int used_nets(const Circuit& circuit)
{
    std::vector<bool> used(circuit.nets.size(), false);
    for (const auto& device : circuit.devices)
        for (int net : {device.drain, device.gate, device.source, device.bulk})
            if (net >= 0) used[net] = true;
    for (size_t n = 0; n < circuit.nets.size(); ++n)
        if (!circuit.nets[n].labels.empty()) used[n] = true;
    return static_cast<int>(std::count(used.begin(), used.end(), true));
}

bool listed(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// Every port must be a layout text and, with a port order, a port of the stick file,
// and the other way round. The order is compared on the ports that both lists hold.
void port_problems(const std::vector<std::string>& ports, const std::set<std::string>& labels,
                   const std::vector<std::string>& order, std::vector<std::string>& problems)
{
    bool with_order = !order.empty();
    for (const auto& port : ports) {
        bool in_order = !with_order || listed(order, port);
        if (!labels.count(port))
            problems.push_back("missing label " + port + ": no layout text names the port" +
                               (in_order ? "" : " and the stick does not list it"));
        else if (!in_order)
            problems.push_back("extra port " + port + ": the stick does not list it");
    }

    // named by the layout or the stick, absent from the .SUBCKT line
    std::vector<std::string> absent;
    for (const auto& label : labels)
        if (!listed(ports, label)) absent.push_back(label);
    for (const auto& port : order)
        if (!listed(ports, port) && !labels.count(port)) absent.push_back(port);
    for (const auto& name : absent) {
        std::vector<std::string> sources;
        if (labels.count(name)) sources.push_back("the layout labels it");
        if (listed(order, name)) sources.push_back("the stick lists it");
        problems.push_back("missing port " + name + ": " + joined(sources, " and ") + ", the schematic's ports lack it");
    }

    std::vector<std::string> drawn, wanted;
    for (const auto& port : ports)
        if (listed(order, port)) drawn.push_back(port);
    for (const auto& port : order)
        if (listed(ports, port)) wanted.push_back(port);
    if (drawn != wanted)
        problems.push_back("port order " + joined(ports, " ") + ": the stick's order is " + joined(order, " "));
}

}  // namespace

Comparison compare(const Circuit& schematic, const Circuit& layout, const Technology& tech,
                   const std::vector<std::string>& port_order)
{
    Comparison result;
    bool with_bulk = tech.compare_bulk;
    if (schematic.name != layout.name)
        result.problems.push_back("name " + schematic.name + ": the layout's cell is " + layout.name);

    // names that both sides carry anchor their nets
    std::set<std::string> layout_labels;
    for (const auto& net : layout.nets) layout_labels.insert(net.labels.begin(), net.labels.end());

    Side sides[2];
    sides[0].circuit = &schematic;
    sides[1].circuit = &layout;
    for (const auto& net : schematic.nets) {
        bool anchored = layout_labels.count(net.name) > 0;
        sides[0].net_seed.push_back(anchored ? mix(text_hash("name"), text_hash(net.name)) : inner_seed);
        sides[0].inner.push_back(!anchored);
        sides[0].port.push_back(std::find(schematic.ports.begin(), schematic.ports.end(), net.name) !=
                                schematic.ports.end());
    }
    for (const auto& net : layout.nets) {
        std::vector<std::string> labels = net.labels;
        std::sort(labels.begin(), labels.end());
        sides[1].net_seed.push_back(labels.empty() ? inner_seed
                                                   : mix(text_hash("name"), text_hash(joined(labels, "|"))));
        sides[1].inner.push_back(labels.empty());
        sides[1].port.push_back(!labels.empty());
    }
    for (int s = 0; s < 2; ++s) {
        sides[s].devices = sides[s].circuit->devices;
        connect(sides[s], with_bulk, false);
    }
    Side drawn[2] = {sides[0], sides[1]};

    // exact pairing with sizes, then without them to name the sizes that differ
    int budget = 20000;
    Match match;
    bool sized = false;
    auto exact = [&]() {
        for (bool with_sizes : {true, false}) {
            for (auto& side : sides) connect(side, with_bulk, with_sizes);
            if (sides[0].devices.size() == sides[1].devices.size() &&
                sides[0].circuit->nets.size() == sides[1].circuit->nets.size()) {
                Search search(sides[0], sides[1], with_sizes, with_bulk, budget);
                if (search.run(match)) {
                    sized = with_sizes;
                    return true;
                }
            }
        }
        return false;
    };
    bool found = exact();

    // stacks in another order, as netgen reports them: a pairing once each stack is in canonical order
    std::vector<std::string> orders;
    if (!found) {
        canonical_stacks(sides, with_bulk);
        found = exact() && series_order(drawn, match, with_bulk, orders) && !orders.empty();
        if (!found) orders.clear();
    }
    if (!found) {
        for (int s = 0; s < 2; ++s) sides[s] = drawn[s];
        for (auto& side : sides) connect(side, with_bulk, false);
        align_stacks(sides, with_bulk);
    }
    for (auto& side : sides) connect(side, with_bulk, false);

    const auto& s_devices = sides[0].devices;
    const auto& l_devices = sides[1].devices;
    std::vector<int> map;
    std::map<std::pair<int, int>, std::vector<std::string>> ties;
    if (found) {
        map = match.device;
    } else {
        Diagnosis diagnosis(sides[0], sides[1], with_bulk);
        map = diagnosis.pairing();
        ties = diagnosis.relations(map);
    }
    result.device_map = map;

    // devices
    std::vector<bool> paired(l_devices.size(), false);
    for (size_t a = 0; a < map.size(); ++a) {
        if (map[a] < 0) {
            result.problems.push_back("missing device " + device_text(s_devices[a], schematic, tech, false));
            continue;
        }
        paired[map[a]] = true;
        const Device& x = s_devices[a];
        const Device& y = l_devices[map[a]];
        if (!sized && (x.width != y.width || x.length != y.length)) {
            std::string text = "size " + x.name + " (layout " + y.name + "):";
            if (x.width != y.width)
                text += " W " + format_length(x.width, tech) + " in the schematic, " + format_length(y.width, tech) +
                        " in the layout";
            if (x.length != y.length)
                text += std::string(x.width != y.width ? ";" : "") + " L " + format_length(x.length, tech) +
                        " in the schematic, " + format_length(y.length, tech) + " in the layout";
            result.problems.push_back(text);
        }
    }
    for (size_t b = 0; b < l_devices.size(); ++b)
        if (!paired[b]) result.problems.push_back("extra device " + device_text(l_devices[b], layout, tech, true));
    result.problems.insert(result.problems.end(), orders.begin(), orders.end());

    // nets
    if (!found) {
        std::map<int, std::vector<int>> pieces, joins;
        for (const auto& entry : ties) {
            pieces[entry.first.first].push_back(entry.first.second);
            joins[entry.first.second].push_back(entry.first.first);
        }
        auto pins_of = [&](int s, int l) {
            const auto& list = ties.at({s, l});
            return list.empty() ? std::string("label only") : joined(list, ", ");
        };
        for (const auto& [s, list] : pieces) {
            if (list.size() < 2) continue;
            std::vector<std::string> parts;
            for (int l : list) parts.push_back(layout.nets[l].name + " (" + pins_of(s, l) + ")");
            result.problems.push_back("open " + schematic.nets[s].name + ": the layout splits it into " +
                                      joined(parts, " and "));
        }
        for (const auto& [l, list] : joins) {
            if (list.size() < 2) continue;
            std::vector<std::string> names;
            for (int s : list) names.push_back(schematic.nets[s].name);
            result.problems.push_back("short " + joined(names, " ") + ": joined in the layout net " +
                                      layout.nets[l].name);
        }
        for (const auto& [l, list] : joins) {
            const auto& labels = layout.nets[l].labels;
            if (list.size() != 1 || labels.empty()) continue;
            if (std::find(labels.begin(), labels.end(), schematic.nets[list[0]].name) == labels.end())
                result.problems.push_back("label " + joined(labels, " ") + " lies on the schematic net " +
                                          schematic.nets[list[0]].name);
        }
        for (size_t l = 0; l < layout.nets.size(); ++l) {
            bool has_pin = !sides[1].graph.net_pins[l].empty() || !layout.nets[l].labels.empty();
            if (has_pin && !joins.count(static_cast<int>(l)))
                result.problems.push_back("extra net " + layout.nets[l].name);
        }
        for (size_t s = 0; s < schematic.nets.size(); ++s) {
            bool has_pin = !sides[0].graph.net_pins[s].empty() || sides[0].port[s];
            if (has_pin && !pieces.count(static_cast<int>(s)))
                result.problems.push_back("missing net " + schematic.nets[s].name);
        }
    }
    port_problems(schematic.ports, layout_labels, port_order, result.problems);
    result.order_compared = !port_order.empty();
    for (const auto& note : layout.notes) result.problems.push_back("stray " + note);

    result.schematic_nets = used_nets(schematic);
    result.layout_nets = used_nets(layout);
    result.match = result.problems.empty();
    return result;
}

std::string report_text(const Comparison& comparison, const Circuit& schematic, const Circuit& layout)
{
    std::ostringstream out;
    out << (comparison.match ? "match" : "mismatch") << " " << schematic.name << "\n";
    out << "devices " << schematic.devices.size() << " schematic, " << layout.devices.size() << " layout\n";
    out << "nets " << comparison.schematic_nets << " schematic, " << comparison.layout_nets << " layout\n";
    out << "ports " << (schematic.ports.empty() ? "none" : joined(schematic.ports, " "))
        << (comparison.order_compared ? ", order compared with the stick file\n"
                                      : ", order not compared without a stick file\n");
    for (const auto& line : comparison.problems) out << line << "\n";
    return out.str();
}

}  // namespace whorl::extract
