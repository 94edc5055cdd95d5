// The tool's command line, numbers and files.
#include <fcntl.h>
#include <gtest/gtest.h>
#include <sys/stat.h>

#include <algorithm>
#include <climits>
#include <filesystem>
#include <fstream>
#include <string>
#include <unistd.h>
#include <vector>

#include "cli/tool.h"

namespace fs = std::filesystem;
using namespace uvix::cli;

namespace {

Args parse(std::vector<std::string> words) {
  words.insert(words.begin(), {"uvix", "edit"});
  std::vector<char*> argv;
  for (auto& w : words) argv.push_back(w.data());
  return parse_args(static_cast<int>(argv.size()), argv.data(), 2, {"cells-only"});
}

std::string refusal(void (*f)()) {
  try {
    f();
  } catch (const UsageError& e) {
    return e.what();
  }
  return "";
}

struct Folder {
  std::string path = (fs::temp_directory_path() / ("uvix-tool-" + std::to_string(getpid()))).string();
  Folder() {
    fs::remove_all(path);
    fs::create_directories(path);
  }
  ~Folder() { fs::remove_all(path); }
  std::string text(const std::string& file) const {
    std::ifstream f(path + "/" + file);
    return std::string(std::istreambuf_iterator<char>(f), {});
  }
};

}  // namespace

TEST(ToolArgs, OptionsFlagsAndFiles) {
  Args a = parse({"in.lib", "-o", "out.lib", "--set", "area=2", "--set=x=1", "--cells-only"});
  EXPECT_EQ(a.pos, std::vector<std::string>{"in.lib"});
  EXPECT_EQ(a.need("o"), "out.lib");
  EXPECT_EQ(a.need("set"), "x=1");
  ASSERT_EQ(a.seq.size(), 4u);
  EXPECT_EQ(a.seq[1].second, "area=2");
  EXPECT_TRUE(a.has("cells-only"));
  EXPECT_EQ(a.get("dir", "build"), "build");
}

TEST(ToolArgs, HelpEndsTheReading) {
  EXPECT_TRUE(parse({"-h"}).has("help"));
  EXPECT_TRUE(parse({"in.lib", "--help", "--set"}).has("help"));
  // A value that is -h is the option's value, not a call for help.
  EXPECT_FALSE(parse({"--set", "-h"}).has("help"));
}

TEST(ToolArgs, AMissingOrEmptyValueNamesTheOption) {
  EXPECT_THROW(parse({"--set"}), UsageError);
  EXPECT_THROW(parse({"-o", "--set", "a=1"}), UsageError);
  Args a = parse({"--count="});
  try {
    a.need("count");
    FAIL() << "an empty --count was taken";
  } catch (const UsageError& e) {
    EXPECT_STREQ(e.what(), "--count is empty");
  }
  try {
    a.need("o");
    FAIL() << "a missing -o was taken";
  } catch (const UsageError& e) {
    EXPECT_STREQ(e.what(), "missing -o");
  }
}

TEST(ToolNumbers, WholeNumbersReadWhole) {
  EXPECT_EQ(whole_number("count", "1", 1, 10), 1u);
  EXPECT_EQ(whole_number("count", "10", 1, 10), 10u);
  EXPECT_EQ(whole_number("seed", "18446744073709551615", 0, ULLONG_MAX), ULLONG_MAX);
  for (const char* text : {"0", "11", "abc", "4x", "-3", "", " 4", "+4", "4.0", "1e1", "18446744073709551616"})
    EXPECT_THROW(whole_number("count", text, 1, 10), UsageError) << text;
  EXPECT_EQ(refusal([] { whole_number("count", "4x", 1, 10); }), "--count: \"4x\" is not a whole number from 1 to 10");
}

TEST(ToolNumbers, DecimalsReadWholeInTheirRange) {
  EXPECT_DOUBLE_EQ(decimal_number("slew", "0.1", Range::Positive), 0.1);
  EXPECT_DOUBLE_EQ(decimal_number("slew", "1e-300", Range::Positive), 1e-300);
  EXPECT_DOUBLE_EQ(decimal_number("load", "0", Range::NotNegative), 0);
  EXPECT_DOUBLE_EQ(decimal_number("rel", "0", Range::Fraction), 0);
  EXPECT_DOUBLE_EQ(decimal_number("rel", "0.999999", Range::Fraction), 0.999999);
  EXPECT_THROW(decimal_number("slew", "0", Range::Positive), UsageError);
  EXPECT_THROW(decimal_number("load", "-1e-300", Range::NotNegative), UsageError);
  EXPECT_THROW(decimal_number("rel", "1", Range::Fraction), UsageError);
  for (const char* text : {"abc", "4x", "-3", "", " 1", "inf", "nan", "1e999", "0x1p3", "1,2"})
    EXPECT_THROW(decimal_number("factor", text, Range::Positive), UsageError) << text;
  EXPECT_EQ(refusal([] { decimal_number("load", "-3", Range::NotNegative); }),
            "--load: \"-3\" is not a number of at least 0");
}

TEST(ToolNumbers, ListsReadEveryItem) {
  EXPECT_EQ(decimal_list("slews", "0.01,0.1,1.5", Range::Positive), (std::vector<double>{0.01, 0.1, 1.5}));
  EXPECT_EQ(decimal_list("slews", "0.5", Range::Positive), std::vector<double>{0.5});
  for (const char* text : {"", "0.1,", ",0.1", "0.1,,0.2", "0.1,0.2x", "0.1,-0.2", "0.1;0.2"})
    EXPECT_THROW(decimal_list("slews", text, Range::Positive), UsageError) << text;
  EXPECT_EQ(refusal([] { decimal_list("slews", "0.02,0.1x", Range::Positive); }),
            "--slews: \"0.1x\" is not a number above 0");
}

TEST(ToolFiles, InputsAreFilesThatExist) {
  Folder f;
  std::ofstream(f.path + "/in.lib") << "x\n";
  EXPECT_EQ(readable(f.path + "/in.lib"), f.path + "/in.lib");
  EXPECT_THROW(readable(f.path), UsageError);
  EXPECT_THROW(readable(f.path + "/none.lib"), UsageError);
  fs::create_symlink(f.path + "/none.lib", f.path + "/dangling.lib");
  EXPECT_THROW(readable(f.path + "/dangling.lib"), UsageError);
}

TEST(ToolFiles, OutputsNeedTheirFolderAndAreNoFolder) {
  Folder f;
  EXPECT_EQ(writable(f.path + "/out.lib"), f.path + "/out.lib");
  EXPECT_EQ(writable("out.lib"), "out.lib");
  EXPECT_THROW(writable(f.path), UsageError);
  EXPECT_THROW(writable(f.path + "/no/out.lib"), UsageError);
  EXPECT_THROW(writable(""), UsageError);
  std::ofstream(f.path + "/file") << "x\n";
  EXPECT_THROW(writable(f.path + "/file/out.lib"), UsageError);
  EXPECT_FALSE(fs::exists(f.path + "/no"));
}

TEST(ToolFiles, WrittenWholeOrNotAtAll) {
  Folder f;
  write_text(f.path + "/a.txt", "one\n");
  write_text(f.path + "/a.txt", "two\n");
  EXPECT_EQ(f.text("a.txt"), "two\n");
  EXPECT_THROW(write_text(f.path + "/b/c.txt", "x\n"), UsageError);
  EXPECT_FALSE(fs::exists(f.path + "/b"));
  fs::create_directories(f.path + "/d.txt");
  EXPECT_THROW(write_text(f.path + "/d.txt", "x\n"), UsageError);
  // A folder where the .tmp file would go
  fs::create_directories(f.path + "/e.txt.tmp");
  EXPECT_THROW(write_text(f.path + "/e.txt", "x\n"), UsageError);
  EXPECT_FALSE(fs::exists(f.path + "/e.txt"));
  std::vector<std::string> left;
  for (const auto& entry : fs::directory_iterator(f.path)) left.push_back(entry.path().filename().string());
  std::sort(left.begin(), left.end());
  EXPECT_EQ(left, (std::vector<std::string>{"a.txt", "d.txt", "e.txt.tmp"}));
}

// As root, renaming a .tmp file onto /dev/null would replace the device; a pipe shows the same
// path without that hazard.
TEST(ToolFiles, APipeIsWrittenInPlace) {
  Folder f;
  std::string pipe = f.path + "/pipe";
  ASSERT_EQ(mkfifo(pipe.c_str(), 0600), 0);
  int reader = open(pipe.c_str(), O_RDONLY | O_NONBLOCK);
  ASSERT_GE(reader, 0);
  write_text(pipe, "x\n");
  char got[8] = {};
  EXPECT_EQ(read(reader, got, sizeof got), 2);
  close(reader);
  EXPECT_TRUE(fs::is_fifo(pipe));
  EXPECT_FALSE(fs::exists(pipe + ".tmp"));
}
