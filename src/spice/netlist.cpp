#include "spice/netlist.h"

#include "spice/deck.h"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

namespace uvix::spice {

double spice_number(const std::string& s) {
  size_t pos = 0;
  double v = std::stod(s, &pos);
  std::string suf = lower(s.substr(pos));
  if (suf.empty()) return v;
  if (suf.rfind("meg", 0) == 0) return v * 1e6;
  switch (suf[0]) {
    case 't': return v * 1e12;
    case 'g': return v * 1e9;
    case 'k': return v * 1e3;
    case 'm': return v * 1e-3;
    case 'u': return v * 1e-6;
    case 'n': return v * 1e-9;
    case 'p': return v * 1e-12;
    case 'f': return v * 1e-15;
    case 'a': return v * 1e-18;
    default: throw std::runtime_error("bad SPICE number " + s);
  }
}

std::string Transistor::id_vector(const std::string& path) const {
  // The kit's FETs are subckts wrapping one M device named after the model.
  return "@m." + lower(path) + "." + lower(name) + ".m" + lower(model) + "[id]";
}

std::vector<std::string> Netlist::nodes() const {
  std::set<std::string> s;
  for (const auto& t : transistors) s.insert({t.drain, t.gate, t.source, t.bulk});
  for (const auto& c : capacitors) s.insert({c.a, c.b});
  return {s.begin(), s.end()};
}

Netlist parse_netlist(const std::string& text, const std::string& name) {
  // Join continuation lines first, remembering where each logical line began.
  std::vector<std::pair<int, std::string>> lines;
  std::istringstream in(text);
  std::string l;
  int n = 0;
  while (std::getline(in, l)) {
    ++n;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (!l.empty() && l[0] == '+') {
      if (lines.empty()) throw std::runtime_error(name + ":" + std::to_string(n) + ": continuation with no line");
      lines.back().second += " " + l.substr(1);
    } else {
      lines.push_back({n, l});
    }
  }
  Netlist net;
  bool inside = false, done = false;
  for (const auto& [ln, line] : lines) {
    std::istringstream ws(line);
    std::vector<std::string> tok;
    std::string t;
    while (ws >> t) tok.push_back(t);
    if (tok.empty() || tok[0][0] == '*') continue;
    std::string key = lower(tok[0]);
    auto where = [&, ln = ln] { return name + ":" + std::to_string(ln) + ": "; };
    if (key == ".subckt") {
      if (inside) throw std::runtime_error(where() + "nested .subckt");
      if (done) break;
      if (tok.size() < 2) throw std::runtime_error(where() + ".subckt without a name");
      inside = true;
      net.subckt = tok[1];
      for (size_t i = 2; i < tok.size(); ++i) {
        if (tok[i].find('=') != std::string::npos) break;
        net.ports.push_back(tok[i]);
      }
      continue;
    }
    if (!inside) continue;
    if (key == ".ends") {
      inside = false;
      done = true;
      continue;
    }
    char k = static_cast<char>(std::tolower(static_cast<unsigned char>(key[0])));
    if (k == 'x' || k == 'm') {
      // X0 D G S B model params...
      std::vector<std::string> pos;
      std::vector<std::pair<std::string, std::string>> params;
      for (size_t i = 1; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) pos.push_back(tok[i]);
        else params.push_back({lower(tok[i].substr(0, eq)), tok[i].substr(eq + 1)});
      }
      if (pos.size() != 5) throw std::runtime_error(where() + "a transistor needs 4 nodes and a model: " + line);
      Transistor tr;
      tr.name = tok[0];
      tr.drain = pos[0], tr.gate = pos[1], tr.source = pos[2], tr.bulk = pos[3], tr.model = pos[4];
      std::string m = lower(tr.model);
      if (m.find("pfet") != std::string::npos) tr.pmos = true;
      else if (m.find("nfet") == std::string::npos)
        throw std::runtime_error(where() + "unknown device model " + tr.model);
      for (const auto& [k2, v] : params) {
        if (k2 == "w") tr.w = spice_number(v);
        if (k2 == "l") tr.l = spice_number(v);
      }
      if (tr.w <= 0 || tr.l <= 0) throw std::runtime_error(where() + "transistor without w and l: " + line);
      net.transistors.push_back(tr);
    } else if (k == 'c') {
      if (tok.size() < 4) throw std::runtime_error(where() + "capacitor needs two nodes and a value: " + line);
      net.capacitors.push_back({tok[0], tok[1], tok[2], spice_number(tok[3])});
    } else if (k == 'r') {
      throw std::runtime_error(where() + "resistors are not expected in a C-only extraction: " + line);
    } else {
      throw std::runtime_error(where() + "unexpected line: " + line);
    }
  }
  if (net.subckt.empty()) throw std::runtime_error(name + ": no .subckt");
  if (inside) throw std::runtime_error(name + ": .subckt " + net.subckt + " has no .ends");
  if (net.transistors.empty()) throw std::runtime_error(name + ": .subckt " + net.subckt + " has no transistor");
  return net;
}

std::string subckt_text(const std::string& text, const std::string& name) {
  std::istringstream in(text);
  std::string line, out;
  bool inside = false;
  while (std::getline(in, line)) {
    std::istringstream ws(line);
    std::string key, subckt;
    ws >> key >> subckt;
    key = lower(key);
    if (!inside && key == ".subckt" && subckt == name) inside = true;
    if (!inside) continue;
    out += line + "\n";
    if (key == ".ends") return out;
  }
  throw std::runtime_error(inside ? ".subckt " + name + " has no .ends" : "no .subckt " + name);
}

Netlist read_netlist(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw std::runtime_error("cannot read netlist " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_netlist(ss.str(), path);
}

}  // namespace uvix::spice
