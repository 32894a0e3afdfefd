#pragma once

#include <map>
#include <string>
#include <vector>

namespace whorl::rules {

struct Rule {
    std::string key;        // the project's key, for example poly_space
    long long value = 0;    // in the table's unit (nm or lambda), squared for an area
    std::string kit_rule;   // the kit's rule name, for example poly.2, or template
    std::string source;     // where the value was read
    int line = 0;
    std::string section;    // rules or template
};

class Table {
public:
    // throws std::runtime_error naming the file and line for a garbled line,
    // a duplicate key, a value off the 5 nm grid, a width, spacing, extension,
    // size or area of 0 or less, a negative enclosure, or any required key missing
    static Table load(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    // sky130 unless the table opens with a line "technology NAME"
    const std::string& technology() const { return technology_; }
    const std::string& unit() const;   // nm or lambda
    const std::string& origin() const { return origin_; }

    long long nm(const std::string& key) const;   // throws for an unknown key
    bool has(const std::string& key) const;
    const Rule& rule(const std::string& key) const;
    const std::map<std::string, Rule>& all() const { return rules_; }

    static const std::vector<std::string>& required_keys();   // of sky130
    static const std::vector<std::string>& required_keys(const std::string& technology);
    static const std::vector<std::string>& technologies();

private:
    std::map<std::string, Rule> rules_;
    std::string origin_;
    std::string technology_ = "sky130";
};

}  // namespace whorl::rules
