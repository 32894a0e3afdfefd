#include "views/output.h"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace whorl::views {

std::string read_input(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error(path + ": cannot open");
    std::stringstream text;
    text << file.rdbuf();
    if (!file && !file.eof()) throw std::runtime_error(path + ": cannot read");
    return text.str();
}

void write_output(const std::string& path, const std::string& text)
{
    std::filesystem::path target(path);
    if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
    std::ofstream file(path, std::ios::binary);
    if (!file) throw std::runtime_error("cannot write " + path);
    file << text;
    file.close();
    if (!file) {
        std::error_code ignored;
        std::filesystem::remove(path, ignored);
        throw std::runtime_error("cannot write " + path);
    }
}

}  // namespace whorl::views
