#include "spice/models.h"

#include <cctype>
#include <filesystem>
#include <sstream>
#include <stdexcept>

#include "spice/cache.h"
#include "spice/deck.h"

namespace uvix::spice {

namespace {
std::string unquote(std::string s) {
  if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'') && s.back() == s.front()) s = s.substr(1, s.size() - 2);
  return s;
}
}  // namespace

std::vector<std::string> corner_section(const std::string& lib, const std::string& process) {
  std::string dir = std::filesystem::path(lib).parent_path().string();
  std::istringstream in(read_text(lib));
  std::vector<std::string> out;
  std::string l;
  bool inside = false, found = false;
  int includes = 0;
  while (std::getline(in, l)) {
    std::istringstream ws(l);
    std::string a, b, c;
    ws >> a >> b >> c;
    if (!inside && lower(a) == ".lib" && b == process && (c.empty() || c[0] == '*' || c[0] == '$')) {
      inside = found = true;
      continue;
    }
    if (!inside) continue;
    if (lower(a) == ".endl") break;
    if (lower(a) == ".include") {
      std::string path = unquote(b);
      if (!path.empty() && path[0] != '/') path = dir + "/" + path;
      if (!std::filesystem::exists(path)) throw std::runtime_error(lib + ": section " + process + " includes missing " + path);
      out.push_back(".include \"" + path + "\"");
      ++includes;
    } else {
      out.push_back(l);
    }
  }
  if (!found || !includes) throw std::runtime_error(lib + " has no section " + process + " that includes model files");
  return out;
}

std::string models_identity(const std::vector<std::string>& section) {
  std::string all;
  for (const auto& l : section) {
    all += l + "\n";
    if (l.rfind(".include \"", 0) == 0) all += read_text(l.substr(10, l.size() - 11));
  }
  return sha256_hex(all);
}

}  // namespace uvix::spice
