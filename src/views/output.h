#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace whorl::views {

// a command line that can't be used; whorl prints the subcommand's usage after the message
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// the options of one subcommand, read against its usage line: "--key VALUE" once and
// required, "[--key VALUE]" optional, "(--a A | --b B)" exactly one of them, "..." after
// an option or a group for one or more, and "NAME ..." for one or more plain arguments;
// anything else throws UsageError
class CommandLine {
public:
    CommandLine(const std::string& usage, const std::vector<std::string>& args);

    const std::string& get(const std::string& key) const;
    std::vector<std::string> all(const std::string& key) const;
    bool has(const std::string& key) const { return values_.count(key) > 0; }
    const std::vector<std::string>& arguments() const { return arguments_; }
    // the command as the first line of a file gives it
    const std::string& text() const { return text_; }

private:
    std::map<std::string, std::vector<std::string>> values_;
    std::vector<std::string> arguments_;
    std::string text_;
};

// reads a whole file; one that can't be opened or read throws
std::string read_input(const std::string& path);

// writes a whole file, making its folder. A regular file is written beside the target and
// renamed over it, so a failed write leaves the target as it was and no part of the text.
// A link is followed and stays a link, a device or fifo is written in place, and a
// descriptor's name (/dev/stdout, /dev/fd/N) is written through that descriptor.
void write_output(const std::string& path, const std::string& text);

}  // namespace whorl::views
