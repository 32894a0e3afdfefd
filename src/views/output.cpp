#include "views/output.h"

#include <algorithm>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <fcntl.h>
#include <sys/stat.h>
#include <unistd.h>

#include "views/liberty_read.h"

namespace whorl::views {

namespace fs = std::filesystem;

namespace {

// the options of a usage line
struct Form {
    std::vector<std::string> options;
    std::set<std::string> optional;
    std::set<std::string> repeated;
    std::vector<std::vector<std::string>> choices;
    std::string argument;
};

Form read_form(const std::string& usage)
{
    struct Group {
        char kind = '(';
        std::vector<std::string> options;
        bool choice = false;
    };

    Form form;
    std::vector<Group> open;
    std::vector<std::string> last;
    bool value_next = false;
    std::istringstream words(usage);
    std::string word;
    words >> word >> word;
    while (words >> word) {
        if (word == "...") {
            form.repeated.insert(last.begin(), last.end());
            continue;
        }
        if (word == "|") {
            if (open.empty()) throw std::logic_error("'|' outside a group in: " + usage);
            open.back().choice = true;
            continue;
        }

        size_t begin = 0, end = word.size(), closing = 0;
        while (begin < end && (word[begin] == '[' || word[begin] == '(')) open.push_back({word[begin++], {}, false});
        while (end > begin && (word[end - 1] == ']' || word[end - 1] == ')')) {
            --end;
            ++closing;
        }
        const std::string name = word.substr(begin, end - begin);
        if (name.rfind("--", 0) == 0) {
            form.options.push_back(name);
            for (auto& group : open) group.options.push_back(name);
            last = {name};
            value_next = true;
        } else if (value_next) {
            value_next = false;
        } else {
            form.argument = name;
            last.clear();
        }

        for (; closing > 0; --closing) {
            if (open.empty()) throw std::logic_error("unbalanced group in: " + usage);
            const Group group = open.back();
            open.pop_back();
            if (group.kind == '[' || group.choice) form.optional.insert(group.options.begin(), group.options.end());
            if (group.choice) form.choices.push_back(group.options);
            last = group.options;
        }
    }
    return form;
}

std::string joined(const std::vector<std::string>& words, const std::string& between)
{
    std::string text;
    for (const auto& word : words) text += (text.empty() ? "" : between) + word;
    return text;
}

std::string system_error(const std::string& path, const std::string& what)
{
    return path + ": " + what + " (" + std::strerror(errno) + ")";
}

void write_all(int descriptor, const std::string& text, const std::string& path)
{
    size_t done = 0;
    while (done < text.size()) {
        ssize_t count = ::write(descriptor, text.data() + done, text.size() - done);
        if (count < 0 && errno == EINTR) continue;
        if (count <= 0) throw std::runtime_error(system_error(path, "cannot write"));
        done += static_cast<size_t>(count);
    }
}

// the descriptor that a path such as /dev/stdout or /dev/fd/3 names, or -1
int descriptor_named(const std::string& path)
{
    if (path == "/dev/stdout") return 1;
    if (path == "/dev/stderr") return 2;
    for (const std::string folder : {"/dev/fd/", "/proc/self/fd/"}) {
        if (path.size() <= folder.size() || path.size() > folder.size() + 6 || path.rfind(folder, 0) != 0) continue;
        const std::string number = path.substr(folder.size());
        if (std::all_of(number.begin(), number.end(), [](char c) { return c >= '0' && c <= '9'; }))
            return std::stoi(number);
    }
    return -1;
}

// where a chain of links ends, the target itself when it is none
fs::path link_target(const std::string& path)
{
    fs::path target(path);
    for (int depth = 0; fs::is_symlink(fs::symlink_status(target)); ++depth) {
        if (depth == 40) throw std::runtime_error(path + ": too many levels of symbolic links");
        const fs::path next = fs::read_symlink(target);
        target = next.is_absolute() ? next : target.parent_path() / next;
    }
    return target;
}

void write_in_place(const std::string& path, const std::string& text)
{
    int descriptor = ::open(path.c_str(), O_WRONLY | O_TRUNC | O_CLOEXEC);
    if (descriptor < 0) throw std::runtime_error(system_error(path, "cannot open for writing"));
    try {
        write_all(descriptor, text, path);
    } catch (...) {
        ::close(descriptor);
        throw;
    }
    if (::close(descriptor) != 0) throw std::runtime_error(system_error(path, "cannot write"));
}

}  // namespace

CommandLine::CommandLine(const std::string& usage, const std::vector<std::string>& args)
{
    const Form form = read_form(usage);
    std::istringstream head(usage);
    std::string whorl, name;
    head >> whorl >> name;
    text_ = whorl + " " + name;

    for (size_t i = 0; i < args.size(); ++i) {
        const std::string& word = args[i];
        if (word.size() < 2 || word[0] != '-') {
            if (form.argument.empty()) throw UsageError("unexpected argument '" + word + "'");
            arguments_.push_back(word);
            text_ += " " + shown_path(word);
            continue;
        }
        if (std::find(form.options.begin(), form.options.end(), word) == form.options.end())
            throw UsageError("unknown option " + word);
        if (i + 1 >= args.size() || args[i + 1].rfind("--", 0) == 0)
            throw UsageError("option " + word + " needs a value");
        auto& values = values_[word];
        if (!values.empty() && !form.repeated.count(word)) throw UsageError("option " + word + " given twice");
        values.push_back(args[++i]);
        text_ += " " + word + " " + shown_path(args[i]);
    }

    for (const auto& key : form.options)
        if (!form.optional.count(key) && !has(key)) throw UsageError("missing option " + key);
    for (const auto& choice : form.choices) {
        auto given = std::count_if(choice.begin(), choice.end(), [&](const std::string& key) { return has(key); });
        if (given == 0) throw UsageError("missing option " + joined(choice, " or "));
        if (given > 1) throw UsageError("give only one of " + joined(choice, " and "));
    }
    if (!form.argument.empty() && arguments_.empty()) throw UsageError("missing argument " + form.argument);
}

const std::string& CommandLine::get(const std::string& key) const
{
    auto found = values_.find(key);
    if (found == values_.end()) throw UsageError("missing option " + key);
    return found->second.front();
}

std::vector<std::string> CommandLine::all(const std::string& key) const
{
    auto found = values_.find(key);
    if (found == values_.end()) throw UsageError("missing option " + key);
    return found->second;
}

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
    // a descriptor is shared with the caller's shell, so it is written through, at its own
    // offset, and never reopened or replaced
    const int descriptor_given = descriptor_named(path);
    if (descriptor_given >= 0) {
        std::cout.flush();
        std::cerr.flush();
        write_all(descriptor_given, text, path);
        return;
    }

    std::error_code ignored;
    const fs::file_status status = fs::status(path, ignored);
    if (fs::is_directory(status)) throw std::runtime_error(path + ": is a folder");
    if (fs::exists(status) && !fs::is_regular_file(status)) {
        write_in_place(path, text);
        return;
    }

    const fs::path target = link_target(path);
    if (target.has_parent_path()) fs::create_directories(target.parent_path());

    // a name of its own beside the target, so that the rename stays on one file system
    static int count = 0;
    std::string temporary;
    int descriptor = -1;
    while (descriptor < 0) {
        temporary = (target.parent_path() / ("." + target.filename().string() + ".whorl-" +
                                             std::to_string(::getpid()) + "-" + std::to_string(++count)))
                        .string();
        descriptor = ::open(temporary.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0666);
        if (descriptor < 0 && errno != EEXIST) throw std::runtime_error(system_error(path, "cannot write"));
    }

    try {
        struct stat earlier;
        if (::stat(target.c_str(), &earlier) == 0) ::fchmod(descriptor, earlier.st_mode & 07777);
        write_all(descriptor, text, path);
        if (::close(descriptor) != 0) {
            descriptor = -1;
            throw std::runtime_error(system_error(path, "cannot write"));
        }
        descriptor = -1;
        if (::rename(temporary.c_str(), target.c_str()) != 0)
            throw std::runtime_error(system_error(path, "cannot replace"));
    } catch (...) {
        if (descriptor >= 0) ::close(descriptor);
        ::unlink(temporary.c_str());
        throw;
    }
}

}  // namespace whorl::views
