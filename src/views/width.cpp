#include "views/width.h"

#include <cmath>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>
#include <stdexcept>

#include "views/output.h"

namespace whorl::views {

std::vector<WidthRow> read_width_rows(const std::string& text, const std::string& origin)
{
    // [[spec]] tables of key = value lines; only width rows are kept
    std::vector<WidthRow> rows;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool in_spec = false;
    std::string figure;
    std::string max;
    int spec_line = 0;
    std::map<std::string, int> keys;   // of the table being read, with their lines
    const std::regex pair(R"(^\s*([A-Za-z_]+)\s*=\s*(.*?)\s*$)");

    auto close = [&]() {
        if (!in_spec) return;
        const std::string suffix = ".width_um";
        if (figure.size() > suffix.size() && figure.compare(figure.size() - suffix.size(), suffix.size(), suffix) == 0) {
            if (max.empty())
                throw std::runtime_error(origin + ":" + std::to_string(spec_line) + ": width row has no max");
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(max, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != max.size() || !(value > 0))
                throw std::runtime_error(origin + ":" + std::to_string(spec_line) + ": width max '" + max +
                                         "' is not a positive number");
            rows.push_back({figure.substr(0, figure.size() - suffix.size()), value});
        }
        in_spec = false;
        figure.clear();
        max.clear();
    };

    while (std::getline(stream, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        if (line.find('[') != std::string::npos && line.find('=') == std::string::npos) {
            close();
            keys.clear();
            if (line.find("[[spec]]") != std::string::npos) {
                in_spec = true;
                spec_line = number;
            }
            continue;
        }
        std::smatch match;
        if (!std::regex_match(line, match, pair))
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": cannot read '" + line + "'");
        auto [first, added] = keys.emplace(match[1], number);
        if (!added)
            throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + std::string(match[1]) +
                                     " is given twice in one table (first on line " + std::to_string(first->second) + ")");
        if (!in_spec) continue;
        std::string value = match[2];
        if (value.size() >= 2 && value.front() == '"' && value.back() == '"') value = value.substr(1, value.size() - 2);
        if (match[1] == "figure") figure = value;
        if (match[1] == "max") max = value;
    }
    close();
    return rows;
}

LefSize read_lef_size(const std::string& text, const std::string& cell, const std::string& origin)
{
    auto number_of = [](const std::string& word, double& value) {
        size_t used = 0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            return false;
        }
        return used == word.size() && value > 0;
    };

    std::istringstream stream(text);
    std::string line;
    bool in_macro = false;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::istringstream words(line);
        std::string first;
        words >> first;
        if (first == "MACRO") {
            std::string name;
            words >> name;
            in_macro = name == cell;
        } else if (in_macro && first == "SIZE") {
            std::string width, by, height, end;
            words >> width >> by >> height >> end;
            LefSize size;
            if (!number_of(width, size.width_um) || by != "BY" || !number_of(height, size.height_um) || end != ";")
                throw std::runtime_error(origin + ":" + std::to_string(number) + ": cannot read the SIZE line");
            return size;
        }
    }
    throw std::runtime_error(origin + ": no SIZE of macro " + cell);
}

double read_lef_width(const std::string& text, const std::string& cell, const std::string& origin)
{
    return read_lef_size(text, cell, origin).width_um;
}

bool width_met(double width_um, double max_um)
{
    return std::llround(width_um * 1000) <= std::llround(max_um * 1000);
}

int width_main(const std::vector<std::string>& args)
{
    CommandLine options(width_usage, args);
    const std::string& limits = options.get("--limits");
    const std::string& lef = options.get("--lef");
    const std::string& cell = options.get("--cell");
    const auto rows = read_width_rows(read_input(limits), limits);
    const WidthRow* row = nullptr;
    for (const auto& candidate : rows)
        if (candidate.cell == cell) row = &candidate;
    if (!row) throw std::runtime_error(limits + ": no width row for " + cell);
    const double width = read_lef_width(read_input(lef), cell, lef);

    const bool met = width_met(width, row->max_um);
    std::cout << std::fixed << std::setprecision(2) << cell << " " << width << " um (" << width / 0.48
              << " sites), at most " << row->max_um << " um: " << (met ? "met" : "over") << "\n";
    return met ? 0 : 1;
}

}  // namespace whorl::views
