#include "spice/deck.h"

#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace uvix::spice {

std::string read_text(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}

std::string fill(const std::string& t, const std::map<std::string, std::string>& values, const std::string& what) {
  std::string out;
  std::set<std::string> used;
  size_t i = 0;
  while (i < t.size()) {
    size_t a = t.find('{', i);
    if (a == std::string::npos) {
      out += t.substr(i);
      break;
    }
    size_t b = t.find('}', a);
    std::string name = b == std::string::npos ? "" : t.substr(a + 1, b - a - 1);
    bool placeholder = !name.empty() && name.find_first_not_of("abcdefghijklmnopqrstuvwxyz_0123456789") == std::string::npos;
    if (!placeholder) {  // a brace of SPICE itself, e.g. {w}
      out += t.substr(i, a - i + 1);
      i = a + 1;
      continue;
    }
    auto it = values.find(name);
    if (it == values.end()) throw std::runtime_error(what + ": no value for {" + name + "}");
    out += t.substr(i, a - i) + it->second;
    used.insert(name);
    i = b + 1;
  }
  for (const auto& [k, v] : values)
    if (!used.count(k)) throw std::runtime_error(what + ": the template has no {" + k + "}");
  return out;
}

std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

std::vector<std::string> lines(const std::string& text) {
  std::vector<std::string> v;
  std::istringstream in(text);
  std::string l;
  while (std::getline(in, l)) v.push_back(l);
  return v;
}

}  // namespace uvix::spice
