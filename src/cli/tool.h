// The tool's command line, its numbers and its files, read one way for every command. What is
// refused here throws UsageError, and the tool exits 2.
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uvix::cli {

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Args {
  std::map<std::string, std::string> opt;
  std::vector<std::pair<std::string, std::string>> seq;  // every option in order, repeats kept
  std::vector<std::string> pos;
  std::string need(const std::string& name) const;
  std::string get(const std::string& name, const std::string& fallback) const;
  bool has(const std::string& name) const { return opt.count(name) > 0; }
};

// -o stands for --o, the output file as compilers spell it. -h or --help sets help and ends the
// reading. A flag takes no value; any other option takes the next word or its text after '='.
Args parse_args(int argc, char** argv, int first, const std::set<std::string>& flags);

// The option as the user wrote it: -o or --NAME.
std::string option_name(const std::string& name);

// Numbers are read whole. Text left over, a sign where none belongs, an empty value or one out of
// range is refused, naming the option.
unsigned long long whole_number(const std::string& name, const std::string& text, unsigned long long least,
                                unsigned long long most);
enum class Range { Positive, NotNegative, Fraction };  // above 0; at least 0; from 0 to below 1
double decimal_number(const std::string& name, const std::string& text, Range range);
std::vector<double> decimal_list(const std::string& name, const std::string& text, Range range);

// A file that can be read, not a folder; returns the path.
const std::string& readable(const std::string& path);

// A file that can be written: not a folder, in a folder that exists; returns the path. No folder
// is made.
const std::string& writable(const std::string& path);

// The whole text through PATH.tmp, renamed into place; a failed write leaves neither file. A path
// that is not a plain file, such as /dev/null, is written in place, since renaming onto it would
// replace it.
void write_text(const std::string& path, const std::string& text);

}  // namespace uvix::cli
