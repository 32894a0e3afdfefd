#pragma once

#include <map>
#include <string>
#include <vector>

namespace whorl::rules {

struct Rule {
    std::string key;        // the project's key, for example poly_space
    long long value = 0;    // nm, or nm2 for an area
    std::string kit_rule;   // the kit's rule name, for example poly.2, or template
    std::string source;     // where the value was read
    int line = 0;
    std::string section;    // rules or template
};

class Table {
public:
    // throws std::runtime_error naming the file and line for a garbled line,
    // a duplicate key, a value off the 5 nm grid, or any required key missing
    static Table load(const std::string& path);
    static Table parse(const std::string& text, const std::string& origin);

    long long nm(const std::string& key) const;   // throws for an unknown key
    bool has(const std::string& key) const;
    const Rule& rule(const std::string& key) const;
    const std::map<std::string, Rule>& all() const { return rules_; }

    static const std::vector<std::string>& required_keys();

private:
    std::map<std::string, Rule> rules_;
    std::string origin_;
};

}  // namespace whorl::rules
