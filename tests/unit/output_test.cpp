#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <string>
#include <thread>
#include <vector>

#include <sys/stat.h>

#include "views/output.h"

using whorl::views::CommandLine;
using whorl::views::read_input;
using whorl::views::UsageError;
using whorl::views::write_output;

namespace fs = std::filesystem;

namespace {

const char* check_form = "whorl check --rules RULES (--gds GDS | --mag LAMBDA_CASE.mag) [--report FILE]";
const char* library_form = "whorl library --lib-tt LIB (--stick STICK --lef LEF) ... --out RST";
const char* liberty_form = "whorl liberty --corner CORNER [--lef PATTERN] RESULT ...";

std::string usage_error(const char* form, const std::vector<std::string>& args)
{
    try {
        CommandLine options(form, args);
    } catch (const UsageError& error) {
        return error.what();
    }
    return "";
}

std::string folder(const std::string& name)
{
    fs::path path = fs::path(WHORL_BINARY_DIR) / "run" / "unit_output" / name;
    fs::remove_all(path);
    fs::create_directories(path);
    return path.string();
}

std::vector<std::string> names(const std::string& path)
{
    std::vector<std::string> found;
    for (const auto& entry : fs::directory_iterator(path)) found.push_back(entry.path().filename().string());
    std::sort(found.begin(), found.end());
    return found;
}

}  // namespace

// the options that a usage line gives

TEST(CommandLine, RequiredOptionalAndChoice)
{
    CommandLine options(check_form, {"--rules", "r.rules", "--mag", "a.mag"});
    EXPECT_EQ(options.get("--rules"), "r.rules");
    EXPECT_TRUE(options.has("--mag"));
    EXPECT_FALSE(options.has("--gds"));
    EXPECT_FALSE(options.has("--report"));
    EXPECT_EQ(options.text(), "whorl check --rules r.rules --mag a.mag");

    EXPECT_EQ(usage_error(check_form, {"--rules", "r"}), "missing option --gds or --mag");
    EXPECT_EQ(usage_error(check_form, {"--rules", "r", "--gds", "a", "--mag", "b"}), "give only one of --gds and --mag");
    EXPECT_EQ(usage_error(check_form, {"--gds", "a"}), "missing option --rules");
    EXPECT_EQ(usage_error(check_form, {"--rules", "r", "--gds", "a", "--report", "x", "--report", "y"}),
              "option --report given twice");
    EXPECT_EQ(usage_error(check_form, {"--rules", "r", "--gds", "a", "--reports", "x"}), "unknown option --reports");
    EXPECT_EQ(usage_error(check_form, {"--rules", "r", "--gds"}), "option --gds needs a value");
    EXPECT_EQ(usage_error(check_form, {"--rules", "--gds", "a"}), "option --rules needs a value");
    EXPECT_EQ(usage_error(check_form, {"--rules", "r", "--gds", "a", "b"}), "unexpected argument 'b'");
    EXPECT_EQ(usage_error(check_form, {"-r", "r"}), "unknown option -r");
}

TEST(CommandLine, RepeatedGroupAndArguments)
{
    CommandLine library(library_form, {"--stick", "a", "--lef", "b", "--lib-tt", "t", "--stick", "c", "--lef", "d",
                                       "--out", "o"});
    EXPECT_EQ(library.all("--stick"), (std::vector<std::string>{"a", "c"}));
    EXPECT_EQ(library.all("--lef"), (std::vector<std::string>{"b", "d"}));
    EXPECT_EQ(usage_error(library_form, {"--lib-tt", "t", "--lib-tt", "u", "--stick", "a", "--lef", "b", "--out", "o"}),
              "option --lib-tt given twice");
    EXPECT_EQ(usage_error(library_form, {"--lib-tt", "t", "--lef", "b", "--out", "o"}), "missing option --stick");

    CommandLine liberty(liberty_form, {"one", "--corner", "tt", "two"});
    EXPECT_EQ(liberty.arguments(), (std::vector<std::string>{"one", "two"}));
    EXPECT_FALSE(liberty.has("--lef"));
    EXPECT_EQ(usage_error(liberty_form, {"--corner", "tt"}), "missing argument RESULT");
}

// the writer

TEST(WriteOutput, NewFileInANewFolder)
{
    std::string run = folder("new");
    write_output(run + "/a/b/out.txt", "text\n");
    EXPECT_EQ(read_input(run + "/a/b/out.txt"), "text\n");
    EXPECT_EQ(names(run + "/a/b"), (std::vector<std::string>{"out.txt"}));
}

TEST(WriteOutput, ReplacesAFileAndKeepsItsMode)
{
    std::string run = folder("replace");
    std::string path = run + "/out.txt";
    std::ofstream(path) << "earlier, and longer than the new text\n";
    fs::permissions(path, fs::perms::owner_read | fs::perms::owner_write | fs::perms::group_read);
    write_output(path, "new\n");
    EXPECT_EQ(read_input(path), "new\n");
    EXPECT_EQ(fs::status(path).permissions(), fs::perms::owner_read | fs::perms::owner_write | fs::perms::group_read);
    EXPECT_EQ(names(run), (std::vector<std::string>{"out.txt"}));
}

TEST(WriteOutput, LinksStayLinks)
{
    std::string run = folder("link");
    fs::create_directories(run + "/target");
    std::ofstream(run + "/target/out.txt") << "earlier\n";
    fs::create_symlink("target/out.txt", run + "/link.txt");
    fs::create_symlink("link.txt", run + "/link_to_link.txt");
    write_output(run + "/link_to_link.txt", "new\n");
    EXPECT_TRUE(fs::is_symlink(fs::symlink_status(run + "/link.txt")));
    EXPECT_TRUE(fs::is_symlink(fs::symlink_status(run + "/link_to_link.txt")));
    EXPECT_EQ(read_input(run + "/target/out.txt"), "new\n");
    EXPECT_EQ(names(run + "/target"), (std::vector<std::string>{"out.txt"}));

    // a link to a file not yet written
    fs::create_symlink("target/later.txt", run + "/later.txt");
    write_output(run + "/later.txt", "later\n");
    EXPECT_TRUE(fs::is_symlink(fs::symlink_status(run + "/later.txt")));
    EXPECT_EQ(read_input(run + "/target/later.txt"), "later\n");
}

TEST(WriteOutput, FifoIsWrittenInPlace)
{
    std::string run = folder("fifo");
    std::string path = run + "/pipe";
    ASSERT_EQ(::mkfifo(path.c_str(), 0600), 0);
    std::string received;
    std::thread reader([&] { received = read_input(path); });
    write_output(path, "through\n");
    reader.join();
    EXPECT_EQ(received, "through\n");
    EXPECT_TRUE(fs::is_fifo(path));
}

TEST(WriteOutput, FolderAndUnwritablePlacesFail)
{
    std::string run = folder("fail");
    EXPECT_THROW(write_output(run, "text\n"), std::runtime_error);
    std::ofstream(run + "/file") << "a file, not a folder\n";
    EXPECT_THROW(write_output(run + "/file/out.txt", "text\n"), std::exception);
    EXPECT_EQ(read_input(run + "/file"), "a file, not a folder\n");
    EXPECT_EQ(names(run), (std::vector<std::string>{"file"}));
}
