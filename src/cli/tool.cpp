#include "cli/tool.h"

#include <charconv>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <system_error>

namespace fs = std::filesystem;

namespace uvix::cli {

std::string Args::need(const std::string& name) const {
  auto it = opt.find(name);
  if (it == opt.end()) throw UsageError("missing " + option_name(name));
  if (it->second.empty()) throw UsageError(option_name(name) + " is empty");
  return it->second;
}

std::string Args::get(const std::string& name, const std::string& fallback) const {
  auto it = opt.find(name);
  return it == opt.end() ? fallback : it->second;
}

std::string option_name(const std::string& name) { return name == "o" ? "-o" : "--" + name; }

Args parse_args(int argc, char** argv, int first, const std::set<std::string>& flags) {
  Args a;
  for (int i = first; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "-h" || word == "--help") {
      a.opt["help"] = "1";
      return a;
    }
    if (word == "-o") word = "--o";
    if (word.rfind("--", 0) != 0 || word.size() == 2) {
      a.pos.push_back(word);
      continue;
    }
    std::string name = word.substr(2), value;
    auto eq = name.find('=');
    if (eq != std::string::npos) {
      value = name.substr(eq + 1);
      name = name.substr(0, eq);
    } else if (flags.count(name)) {
      value = "1";
    } else {
      // An option's value never starts with "--": one that does is the next option, and this one has none.
      if (i + 1 >= argc || std::string(argv[i + 1]).rfind("--", 0) == 0)
        throw UsageError(option_name(name) + " needs a value");
      value = argv[++i];
    }
    a.opt[name] = value;
    a.seq.emplace_back(name, value);
  }
  return a;
}

unsigned long long whole_number(const std::string& name, const std::string& text, unsigned long long least,
                                unsigned long long most) {
  unsigned long long x = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, x);
  if (text.empty() || error != std::errc() || stop != end || x < least || x > most)
    throw UsageError(option_name(name) + ": \"" + text + "\" is not a whole number from " + std::to_string(least) +
                     " to " + std::to_string(most));
  return x;
}

double decimal_number(const std::string& name, const std::string& text, Range range) {
  double x = 0;
  const char* end = text.data() + text.size();
  auto [stop, error] = std::from_chars(text.data(), end, x);
  bool inside = !text.empty() && error == std::errc() && stop == end && std::isfinite(x);
  if (inside && range == Range::Positive) inside = x > 0;
  if (inside && range == Range::NotNegative) inside = x >= 0;
  if (inside && range == Range::Fraction) inside = x >= 0 && x < 1;
  if (!inside) {
    const char* wanted = range == Range::Positive      ? "a number above 0"
                         : range == Range::NotNegative ? "a number of at least 0"
                                                       : "a number from 0 to below 1";
    throw UsageError(option_name(name) + ": \"" + text + "\" is not " + wanted);
  }
  return x;
}

std::vector<double> decimal_list(const std::string& name, const std::string& text, Range range) {
  std::vector<double> v;
  size_t from = 0;
  while (true) {
    size_t comma = text.find(',', from);
    v.push_back(decimal_number(name, text.substr(from, comma - from), range));
    if (comma == std::string::npos) return v;
    from = comma + 1;
  }
}

const std::string& readable(const std::string& path) {
  std::error_code ec;
  auto status = fs::status(path, ec);
  if (!fs::exists(status)) throw UsageError("cannot read " + path + ": no such file");
  if (fs::is_directory(status)) throw UsageError("cannot read " + path + ": it is a folder");
  if (!std::ifstream(path)) throw UsageError("cannot read " + path);
  return path;
}

const std::string& writable(const std::string& path) {
  if (path.empty()) throw UsageError("an output file is named by an empty path");
  fs::path p(path);
  fs::path folder = p.has_parent_path() ? p.parent_path() : fs::path(".");
  std::error_code ec;
  if (fs::is_directory(fs::status(p, ec))) throw UsageError("cannot write " + path + ": it is a folder");
  auto status = fs::status(folder, ec);
  if (!fs::exists(status)) throw UsageError("cannot write " + path + ": no folder " + folder.string());
  if (!fs::is_directory(status)) throw UsageError("cannot write " + path + ": " + folder.string() + " is not a folder");
  return path;
}

void write_text(const std::string& path, const std::string& text) {
  writable(path);
  std::error_code ec;
  auto status = fs::status(path, ec);
  if (fs::exists(status) && !fs::is_regular_file(status)) {
    std::ofstream f(path);
    f << text;
    if (!f) throw UsageError("cannot write " + path);
    return;
  }
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    if (!f) throw UsageError("cannot write " + tmp);
    f << text;
    f.close();
    if (!f) {
      fs::remove(tmp, ec);
      throw std::runtime_error("cannot write " + tmp);
    }
  }
  fs::rename(tmp, path, ec);
  if (ec) {
    fs::remove(tmp, ec);
    throw UsageError("cannot write " + path);
  }
}

}  // namespace uvix::cli
