#include "rules/rules.h"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace whorl::rules {

namespace {

struct RequiredKey {
    const char* key;
    const char* section;
};

const RequiredKey required_table[] = {
    {"gate_length", "rules"},
    {"nfet_width_min", "rules"},
    {"pfet_width_min", "rules"},
    {"diff_width", "rules"},
    {"diff_space", "rules"},
    {"poly_width", "rules"},
    {"poly_space", "rules"},
    {"poly_diff_space", "rules"},
    {"diff_gate_overhang", "rules"},
    {"poly_gate_overhang", "rules"},
    {"licon_size", "rules"},
    {"licon_space", "rules"},
    {"licon_diff_enclosure", "rules"},
    {"licon_diff_enclosure_dir", "rules"},
    {"licon_poly_enclosure", "rules"},
    {"licon_poly_enclosure_dir", "rules"},
    {"licon_gate_space", "rules"},
    {"licon_npc_space", "rules"},
    {"polycon_diff_space", "rules"},
    {"polycon_pdiff_space", "rules"},
    {"npc_licon_enclosure", "rules"},
    {"npc_width", "rules"},
    {"npc_space", "rules"},
    {"nwell_width", "rules"},
    {"nwell_space", "rules"},
    {"nwell_pdiff_enclosure", "rules"},
    {"nwell_ndiff_space", "rules"},
    {"nsdm_diff_enclosure", "rules"},
    {"psdm_diff_enclosure", "rules"},
    {"nsdm_width", "rules"},
    {"nsdm_space", "rules"},
    {"psdm_width", "rules"},
    {"psdm_space", "rules"},
    {"li_width", "rules"},
    {"li_space", "rules"},
    {"li_licon_enclosure_dir", "rules"},
    {"li_min_area", "rules"},
    {"mcon_size", "rules"},
    {"mcon_space", "rules"},
    {"li_mcon_enclosure", "rules"},
    {"met1_width", "rules"},
    {"met1_space", "rules"},
    {"met1_mcon_enclosure", "rules"},
    {"met1_mcon_enclosure_dir", "rules"},
    {"met1_min_area", "rules"},
    {"cell_height", "template"},
    {"site_width", "template"},
    {"vgnd_met1_y0", "template"},
    {"vgnd_met1_y1", "template"},
    {"vpwr_met1_y0", "template"},
    {"vpwr_met1_y1", "template"},
    {"rail_li_width", "template"},
    {"mcon_x0", "template"},
    {"mcon_pitch", "template"},
    {"nwell_y0", "template"},
    {"nwell_y1", "template"},
    {"nwell_overhang", "template"},
    {"nsdm_y0", "template"},
    {"nsdm_y1", "template"},
    {"psdm_y0", "template"},
    {"psdm_y1", "template"},
    {"npc_y0", "template"},
    {"npc_y1", "template"},
    {"track_x0", "template"},
    {"track_x_pitch", "template"},
    {"track_y0", "template"},
    {"track_y_pitch", "template"},
    {"margin_poly", "template"},
    {"margin_diff", "template"},
    {"margin_li", "template"},
    {"nstrip_y0", "template"},
    {"pstrip_y1", "template"},
};

const RequiredKey lambda_required_table[] = {
    {"active_width", "rules"},
    {"active_well_space", "rules"},
    {"poly_width", "rules"},
    {"poly_space", "rules"},
    {"poly_gate_extension", "rules"},
    {"contact_size", "rules"},
    {"contact_gate_space", "rules"},
    {"metal1_width", "rules"},
    {"metal1_space", "rules"},
    {"metal1_contact_enclosure", "rules"},
};

struct Technology {
    const char* name;
    const char* unit;
    const RequiredKey* keys;
    std::size_t key_count;
    long long grid;   // 0 where any integer is a length
};

template <std::size_t N>
constexpr std::size_t count_of(const RequiredKey (&)[N]) { return N; }

const Technology technology_table[] = {
    {"sky130", "nm", required_table, count_of(required_table), 5},
    {"scmos", "lambda", lambda_required_table, count_of(lambda_required_table), 0},
};

const Technology& default_technology() { return technology_table[0]; }

const Technology* find_technology(const std::string& name) {
    for (const Technology& entry : technology_table)
        if (name == entry.name)
            return &entry;
    return nullptr;
}

std::string technology_names() {
    std::string names;
    for (const Technology& entry : technology_table)
        names += std::string(names.empty() ? "" : ", ") + entry.name;
    return names;
}

[[noreturn]] void fail_at(const std::string& origin, int line, const std::string& message) {
    throw std::runtime_error(origin + ":" + std::to_string(line) + ": " + message);
}

bool valid_key(const std::string& key) {
    if (key.empty())
        return false;
    for (char c : key)
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_'))
            return false;
    return key[0] >= 'a' && key[0] <= 'z';
}

bool parse_integer(const std::string& text, long long& value) {
    if (text.empty())
        return false;
    std::size_t start = text[0] == '-' ? 1 : 0;
    if (start == text.size())
        return false;
    for (std::size_t i = start; i < text.size(); ++i)
        if (text[i] < '0' || text[i] > '9')
            return false;
    errno = 0;
    char* end = nullptr;
    value = std::strtoll(text.c_str(), &end, 10);
    return errno == 0 && end == text.c_str() + text.size();
}

bool ends_with(const std::string& key, const std::string& suffix) {
    return key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool is_area(const std::string& key) {
    return ends_with(key, "_area");
}

// what a key measures, from the end of its name
enum class Kind { other, length, enclosure };

Kind kind_of(const std::string& key) {
    for (const char* suffix : {"_enclosure", "_enclosure_dir"})
        if (ends_with(key, suffix))
            return Kind::enclosure;
    for (const char* suffix : {"_width", "_width_min", "_length", "_size", "_space", "_area", "_overhang",
                               "_extension", "_pitch", "_height"})
        if (ends_with(key, suffix))
            return Kind::length;
    return Kind::other;
}

const char* required_section(const Technology& technology, const std::string& key) {
    for (std::size_t i = 0; i < technology.key_count; ++i)
        if (key == technology.keys[i].key)
            return technology.keys[i].section;
    return nullptr;
}

}  // namespace

Table Table::load(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw std::runtime_error(path + ": cannot open rule table");
    std::ostringstream text;
    text << in.rdbuf();
    if (in.bad())
        throw std::runtime_error(path + ": cannot read rule table");
    return parse(text.str(), path);
}

Table Table::parse(const std::string& text, const std::string& origin) {
    Table table;
    table.origin_ = origin;

    std::istringstream in(text);
    std::string raw;
    std::string section;
    const Technology* technology = &default_technology();
    int technology_line = 0;
    int line = 0;
    while (std::getline(in, raw)) {
        ++line;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        std::size_t hash = raw.find('#');
        std::string body = hash == std::string::npos ? raw : raw.substr(0, hash);

        std::istringstream fields_in(body);
        std::vector<std::string> fields;
        std::string field;
        while (fields_in >> field)
            fields.push_back(field);
        if (fields.empty())
            continue;

        // section header
        if (fields[0].front() == '[') {
            if (fields.size() != 1 || fields[0].back() != ']')
                fail_at(origin, line, "garbled section header '" + body + "'");
            std::string name = fields[0].substr(1, fields[0].size() - 2);
            if (name != "rules" && name != "template")
                fail_at(origin, line, "unknown section [" + name + "]");
            section = name;
            continue;
        }

        // technology line, ahead of every section
        if (fields[0] == "technology") {
            if (technology_line)
                fail_at(origin, line, "second technology line (first on line " + std::to_string(technology_line) + ")");
            if (!section.empty())
                fail_at(origin, line, "technology line after a section");
            if (fields.size() != 2)
                fail_at(origin, line, "expected technology NAME");
            technology = find_technology(fields[1]);
            if (!technology)
                fail_at(origin, line, "unknown technology '" + fields[1] + "' (known: " + technology_names() + ")");
            technology_line = line;
            continue;
        }

        // rule line
        if (section.empty())
            fail_at(origin, line, "rule '" + fields[0] + "' before any section");
        if (fields.size() < 4)
            fail_at(origin, line, "expected KEY VALUE KIT_RULE SOURCE, found " + std::to_string(fields.size()) +
                                      " field" + (fields.size() == 1 ? "" : "s"));

        Rule rule;
        rule.key = fields[0];
        rule.kit_rule = fields[2];
        rule.line = line;
        rule.section = section;
        for (std::size_t i = 3; i < fields.size(); ++i) {
            if (i > 3)
                rule.source += ' ';
            rule.source += fields[i];
        }

        if (!valid_key(rule.key))
            fail_at(origin, line, "bad key '" + rule.key + "'");
        if (!parse_integer(fields[1], rule.value))
            fail_at(origin, line, rule.key + ": value '" + fields[1] + "' is not an integer");
        if (technology->grid && !is_area(rule.key) && rule.value % technology->grid != 0)
            fail_at(origin, line, rule.key + ": value " + fields[1] + " is off the " +
                                      std::to_string(technology->grid) + " " + technology->unit + " grid");
        if (!technology->grid && rule.value <= 0)
            fail_at(origin, line, rule.key + ": value " + fields[1] + " is not a positive number of " +
                                      technology->unit);

        // a length of zero or less, or an enclosure below zero
        std::string unit = std::string(technology->unit) + (is_area(rule.key) ? "2" : "");
        Kind kind = kind_of(rule.key);
        if (kind == Kind::length && rule.value <= 0)
            fail_at(origin, line, rule.key + ": value " + fields[1] + " must be more than 0 " + unit);
        if (kind == Kind::enclosure && rule.value < 0)
            fail_at(origin, line, rule.key + ": value " + fields[1] + " must be 0 or more " + unit);

        const char* wanted = required_section(*technology, rule.key);
        if (wanted && section != wanted)
            fail_at(origin, line, rule.key + " belongs in [" + wanted + "], not [" + section + "]");

        auto found = table.rules_.find(rule.key);
        if (found != table.rules_.end())
            fail_at(origin, line, "duplicate key " + rule.key + " (first on line " +
                                      std::to_string(found->second.line) + ")");
        table.rules_.emplace(rule.key, rule);
    }

    if (table.rules_.empty())
        throw std::runtime_error(origin + ": empty rule table");

    std::string missing;
    for (std::size_t i = 0; i < technology->key_count; ++i)
        if (!table.rules_.count(technology->keys[i].key))
            missing += std::string(missing.empty() ? "" : " ") + technology->keys[i].key;
    if (!missing.empty())
        throw std::runtime_error(origin + ": missing required keys: " + missing + " (technology " + technology->name + ")");

    table.technology_ = technology->name;
    return table;
}

long long Table::nm(const std::string& key) const {
    return rule(key).value;
}

bool Table::has(const std::string& key) const {
    return rules_.count(key) != 0;
}

const Rule& Table::rule(const std::string& key) const {
    auto found = rules_.find(key);
    if (found == rules_.end())
        throw std::runtime_error((origin_.empty() ? std::string("rule table") : origin_) + ": no key " + key);
    return found->second;
}

const std::string& Table::unit() const {
    static const std::map<std::string, std::string> units = [] {
        std::map<std::string, std::string> result;
        for (const Technology& entry : technology_table)
            result.emplace(entry.name, entry.unit);
        return result;
    }();
    return units.at(technology_);
}

const std::vector<std::string>& Table::required_keys() {
    return required_keys(default_technology().name);
}

const std::vector<std::string>& Table::required_keys(const std::string& technology) {
    static const std::map<std::string, std::vector<std::string>> keys = [] {
        std::map<std::string, std::vector<std::string>> result;
        for (const Technology& entry : technology_table)
            for (std::size_t i = 0; i < entry.key_count; ++i)
                result[entry.name].push_back(entry.keys[i].key);
        return result;
    }();
    auto found = keys.find(technology);
    if (found == keys.end())
        throw std::runtime_error("unknown technology '" + technology + "' (known: " + technology_names() + ")");
    return found->second;
}

const std::vector<std::string>& Table::technologies() {
    static const std::vector<std::string> names = [] {
        std::vector<std::string> result;
        for (const Technology& entry : technology_table)
            result.push_back(entry.name);
        return result;
    }();
    return names;
}

}  // namespace whorl::rules
