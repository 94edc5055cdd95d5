#include "validate/paths.h"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <set>
#include <sstream>

#include "characterize/fixture.h"
#include "measure/edges.h"
#include "measure/trace.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "uvix_version.h"
#include "spice/ngspice.h"
#include "validate/unseen.h"

namespace uvix::validate {

using characterize::num;  // as SPICE reads it back exactly
using spice::lower;

namespace {

std::string at(const std::string& file, int line) { return file + ":" + std::to_string(line) + ": "; }

// ---- Verilog tokens: names, the punctuation ( ) , ; . and nothing else
struct Token {
  std::string text;
  int line = 0;
};

std::vector<Token> verilog_tokens(const std::string& s, const std::string& file) {
  std::vector<Token> out;
  int line = 1;
  for (size_t i = 0; i < s.size();) {
    char c = s[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '/' && i + 1 < s.size() && s[i + 1] == '/') {
      while (i < s.size() && s[i] != '\n') ++i;
    } else if (c == '/' && i + 1 < s.size() && s[i + 1] == '*') {
      size_t end = s.find("*/", i + 2);
      if (end == std::string::npos) throw BenchError(at(file, line) + "a comment that never ends");
      line += static_cast<int>(std::count(s.begin() + i, s.begin() + end, '\n'));
      i = end + 2;
    } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      size_t j = i;
      while (j < s.size() && (std::isalnum(static_cast<unsigned char>(s[j])) || s[j] == '_' || s[j] == '$')) ++j;
      out.push_back({s.substr(i, j - i), line});
      i = j;
    } else if (std::string("(),;.").find(c) != std::string::npos) {
      out.push_back({std::string(1, c), line});
      ++i;
    } else {
      throw BenchError(at(file, line) + "'" + std::string(1, c) + "' is not read in a path netlist");
    }
  }
  return out;
}

bool is_name(const std::string& t) {
  return !t.empty() && (std::isalpha(static_cast<unsigned char>(t[0])) || t[0] == '_');
}

class Reader {
 public:
  Reader(std::vector<Token> t, std::string file) : t_(std::move(t)), file_(std::move(file)) {}
  bool done() const { return i_ >= t_.size(); }
  const Token& peek() const {
    if (done()) throw BenchError(file_ + ": the file ends inside the module");
    return t_[i_];
  }
  Token next() {
    Token t = peek();
    ++i_;
    return t;
  }
  void expect(const std::string& s) {
    Token t = next();
    if (t.text != s) throw BenchError(at(file_, t.line) + "'" + s + "' expected, not '" + t.text + "'");
  }
  std::string name() {
    Token t = next();
    if (!is_name(t.text)) throw BenchError(at(file_, t.line) + "a name expected, not '" + t.text + "'");
    return t.text;
  }
  // NAME {, NAME} ;
  std::vector<std::string> names() {
    std::vector<std::string> v{name()};
    while (peek().text == ",") {
      next();
      v.push_back(name());
    }
    expect(";");
    return v;
  }
  int line() const { return done() ? (t_.empty() ? 1 : t_.back().line) : t_[i_].line; }

 private:
  std::vector<Token> t_;
  std::string file_;
  size_t i_ = 0;
};

bool is_supply(const std::string& port, std::string* node) {
  if (port == "VPWR" || port == "VPB") {
    *node = "vpwr";
    return true;
  }
  if (port == "VGND" || port == "VNB") {
    *node = "vgnd";
    return true;
  }
  return false;
}

}  // namespace

std::vector<std::string> PathNetlist::nets() const {
  std::vector<std::string> v;
  for (const auto& i : instances)
    for (const auto& [pin, n] : i.pins)
      if (std::find(v.begin(), v.end(), n) == v.end()) v.push_back(n);
  return v;
}

PathNetlist parse_path_verilog(const std::string& text, const std::string& file) {
  PathNetlist p;
  p.file = file;
  Reader r(verilog_tokens(text, file), file);
  if (r.done()) throw BenchError(file + ": no module");
  Token m = r.next();
  if (m.text != "module") throw BenchError(at(file, m.line) + "'module' expected, not '" + m.text + "'");
  p.module = r.name();
  r.expect("(");
  std::vector<std::string> ports{r.name()};
  while (r.peek().text == ",") {
    r.next();
    ports.push_back(r.name());
  }
  r.expect(")");
  r.expect(";");

  std::set<std::string> declared;
  auto declare = [&](const std::vector<std::string>& v, int line, std::vector<std::string>& into) {
    for (const auto& n : v) {
      if (!declared.insert(lower(n)).second) throw BenchError(at(file, line) + n + " is declared twice");
      into.push_back(n);
    }
  };
  for (;;) {
    Token t = r.next();
    if (t.text == "endmodule") break;
    if (t.text == "input") {
      declare(r.names(), t.line, p.inputs);
    } else if (t.text == "output") {
      declare(r.names(), t.line, p.outputs);
    } else if (t.text == "wire") {
      declare(r.names(), t.line, p.wires);
    } else if (is_name(t.text)) {
      PathInstance inst;
      inst.cell = t.text;
      inst.line = t.line;
      inst.name = r.name();
      r.expect("(");
      std::set<std::string> pins;
      for (;;) {
        r.expect(".");
        std::string pin = r.name();
        r.expect("(");
        int line = r.line();
        std::string net = r.name();
        r.expect(")");
        if (!declared.count(lower(net))) throw BenchError(at(file, line) + net + " is not declared");
        if (!pins.insert(pin).second) throw BenchError(at(file, line) + inst.name + "." + pin + " is connected twice");
        inst.pins.push_back({pin, net});
        if (r.peek().text == ")") break;
        r.expect(",");
      }
      r.expect(")");
      r.expect(";");
      for (const auto& o : p.instances)
        if (lower(o.name) == lower(inst.name)) throw BenchError(at(file, inst.line) + "instance " + inst.name + " twice");
      p.instances.push_back(inst);
    } else {
      throw BenchError(at(file, t.line) + "'" + t.text + "' is not read in a path netlist");
    }
  }
  if (!r.done()) throw BenchError(at(file, r.line()) + "text after endmodule");

  std::vector<std::string> io = p.inputs;
  io.insert(io.end(), p.outputs.begin(), p.outputs.end());
  for (const auto& n : ports)
    if (std::find(io.begin(), io.end(), n) == io.end()) throw BenchError(file + ": port " + n + " has no direction");
  for (const auto& n : io)
    if (std::find(ports.begin(), ports.end(), n) == ports.end()) throw BenchError(file + ": " + n + " is not a port");
  if (p.inputs.size() != 1 || p.inputs[0] != "in") throw BenchError(file + ": a path has one input, in");
  if (std::find(p.outputs.begin(), p.outputs.end(), "out") == p.outputs.end())
    throw BenchError(file + ": a path ends at the output out");
  if (p.instances.empty()) throw BenchError(file + ": no instance");
  std::vector<std::string> used = p.nets();
  for (const auto& n : io)
    if (std::find(used.begin(), used.end(), n) == used.end()) throw BenchError(file + ": port " + n + " is not connected");
  return p;
}

std::map<std::string, double> parse_path_loads(const std::string& text, const std::string& file,
                                               const PathNetlist& net) {
  static const std::regex line_re(
      R"(^\s*set_load\s+([0-9.eE+-]+)\s+\[get_ports\s+(\{[^}]*\}|[A-Za-z_][A-Za-z0-9_]*)\]\s*$)");
  std::map<std::string, double> loads;
  std::istringstream in(text);
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    size_t first = line.find_first_not_of(" \t\r");
    if (first == std::string::npos || line[first] == '#') continue;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    std::smatch m;
    if (!std::regex_match(line, m, line_re)) throw BenchError(at(file, n) + "not read: " + line);
    double v = 0;
    try {
      size_t used = 0;
      v = std::stod(m[1].str(), &used);
      if (used != m[1].str().size()) throw std::invalid_argument("rest");
    } catch (const std::exception&) {
      throw BenchError(at(file, n) + "'" + m[1].str() + "' is not a number");
    }
    if (!(v >= 0) || !std::isfinite(v)) throw BenchError(at(file, n) + "a load must be a number of at least 0");
    std::string ports = m[2].str();
    if (ports.front() == '{') ports = ports.substr(1, ports.size() - 2);
    std::istringstream ps(ports);
    std::string port;
    int count = 0;
    while (ps >> port) {
      ++count;
      if (std::find(net.outputs.begin(), net.outputs.end(), port) == net.outputs.end())
        throw BenchError(at(file, n) + port + " is not an output of " + net.module);
      if (!loads.emplace(port, v).second) throw BenchError(at(file, n) + port + " is loaded twice");
    }
    if (!count) throw BenchError(at(file, n) + "no port");
  }
  return loads;
}

std::string path_circuit(const PathNetlist& net, const std::map<std::string, double>& loads_farad,
                         const liberty::HeaderFacts& h, const PathDeck& deck) {
  std::ostringstream includes, instances, loads, saves;
  std::set<std::string> included;
  for (const auto& inst : net.instances) {
    auto it = deck.netlists.find(inst.cell);
    if (it == deck.netlists.end()) throw BenchError(at(net.file, inst.line) + "no netlist of " + inst.cell);
    spice::Netlist sub;
    try {
      sub = spice::read_netlist(it->second);
    } catch (const std::runtime_error& e) {
      throw BenchError(e.what());
    }
    if (sub.subckt != inst.cell) throw BenchError(it->second + " holds " + sub.subckt + ", not " + inst.cell);
    if (included.insert(inst.cell).second) {
      auto as = deck.include_as.find(inst.cell);
      includes << ".include \"" << (as == deck.include_as.end() ? it->second : as->second) << "\"\n";
    }
    instances << "x" << lower(inst.name);
    std::set<std::string> taken;
    for (const auto& port : sub.ports) {
      std::string node;
      if (is_supply(port, &node)) {
        instances << " " << node;
        continue;
      }
      auto pin = std::find_if(inst.pins.begin(), inst.pins.end(), [&](const auto& p) { return p.first == port; });
      if (pin == inst.pins.end()) throw BenchError(at(net.file, inst.line) + inst.name + " leaves " + port + " open");
      instances << " " << lower(pin->second);
      taken.insert(port);
    }
    for (const auto& [pin, n] : inst.pins)
      if (!taken.count(pin)) throw BenchError(at(net.file, inst.line) + inst.cell + " has no pin " + pin);
    instances << " " << inst.cell << "\n";
  }
  for (const auto& [port, c] : loads_farad)
    if (c > 0) loads << "cload_" << lower(port) << " " << lower(port) << " 0 " << num(c) << "\n";
  saves << ".save";
  for (const auto& n : net.nets()) saves << " v(" << lower(n) << ")";
  std::string models;
  for (const auto& l : deck.model_lines) models += l + "\n";
  if (!models.empty()) models.pop_back();
  auto strip = [](std::string s) {
    if (!s.empty() && s.back() == '\n') s.pop_back();
    return s;
  };
  try {
    return spice::fill(deck.tmpl,
                       {{"path", net.module},
                        {"corner", h.corner},
                        {"models", models},
                        {"temp", num(h.nom_temperature)},
                        {"includes", strip(includes.str())},
                        {"vdd", num(h.nom_voltage)},
                        {"instances", strip(instances.str())},
                        {"loads", strip(loads.str())},
                        {"options", deck.options},
                        {"saves", saves.str()}},
                       deck.deck_path);
  } catch (const std::runtime_error& e) {
    throw BenchError(e.what());
  }
}

bool steps_agree(double coarse, double fine) {
  return std::fabs(coarse - fine) <= std::max(1e-3 * std::fabs(fine), 0.1e-12);
}

std::vector<PathRun> run_path(const std::string& circuit, const PathNetlist& net, const liberty::HeaderFacts& h,
                              const std::vector<double>& slews, const PathRunOptions& opt, std::string* version,
                              bool* cached) {
  const double vdd = h.nom_voltage;
  const auto& th = h.thresholds;
  std::filesystem::create_directories(opt.run_dir);
  spice::Session s(std::filesystem::absolute(opt.run_dir).string());
  if (version) *version = s.version();
  if (cached) *cached = false;
  if (!opt.cache_dir.empty() && opt.keyed_circuit.empty()) throw BenchError(net.module + ": a cached run wants its keyed circuit");
  std::string keyed = opt.keyed_circuit + "\nslews";
  for (double x : slews) keyed += " " + num(x);
  keyed += "\nstep " + num(opt.step) + " tstop " + num(opt.tstop) + " t0 " + num(opt.t0) + "\nmodels " +
           opt.models_identity + "\nngspice " + s.version() + "\ncode " + UVIX_PATHS_VERSION;
  const std::string key = spice::sha256_hex(keyed);
  spice::Cache cache(opt.cache_dir);
  if (!opt.cache_dir.empty())
    if (auto rec = cache.get(key)) {
      std::vector<PathRun> out;
      try {
        for (const auto& r : rec->at("runs"))
          out.push_back({r.at("slew").get<double>(), r.at("input_rise").get<bool>(),
                         r.at("arrival").get<std::map<std::string, double>>()});
      } catch (const nlohmann::json::exception&) {
        out.clear();
      }
      if (out.size() == 2 * slews.size()) {
        if (cached) *cached = true;
        return out;
      }
    }
  try {
    s.load_circuit(spice::lines(circuit));
  } catch (const spice::SimError& e) {
    throw RunFailed(net.module + ": " + e.what());
  }
  const std::vector<std::string> nets = net.nets();
  std::vector<PathRun> out;
  for (double slew : slews)
    for (bool rise : {true, false}) {
      const double T = measure::ramp_time(th, slew, rise);
      const std::string v0 = num(rise ? 0.0 : vdd), v1 = num(rise ? vdd : 0.0);
      std::map<std::string, double> at_step[2];
      for (int k = 0; k < 2; ++k) {
        const double step = opt.step / (k + 1);
        measure::ProbeSpec spec;
        spec.t0 = 0;
        // Each net both ways: the input at its input threshold, every other net at the output one.
        for (const auto& n : nets) {
          bool is_in = n == "in";
          spec.levels.push_back({lower(n), (is_in ? th.input_rise : th.output_rise) / 100 * vdd, true});
          spec.levels.push_back({lower(n), (is_in ? th.input_fall : th.output_fall) / 100 * vdd, false});
        }
        measure::Probe probe(spec);
        s.set_observer(&probe);
        measure::Trace tr;
        const std::string what = net.module + " " + (rise ? "rise" : "fall") + " " + num(slew) + " s";
        try {
          s.command("alter @vin[pwl] = [ 0 " + v0 + " " + num(opt.t0) + " " + v0 + " " + num(opt.t0 + T) + " " + v1 +
                    " 1 " + v1 + " ]");
          s.command("tran " + num(step) + " " + num(opt.tstop) + " 0 " + num(step));
          s.set_observer(nullptr);
          tr = probe.finish();
          s.command("destroy all");
        } catch (const spice::SimError& e) {
          s.set_observer(nullptr);
          throw RunFailed(what + ": " + e.what());
        } catch (const std::runtime_error& e) {
          s.set_observer(nullptr);
          throw RunFailed(what + ": " + e.what());
        }
        std::map<std::string, double> t;
        for (size_t i = 0; i < nets.size(); ++i) {
          // Each level counts its crossings either way, so a net that switches once crosses each once.
          double up = tr.cross[2 * i], down = tr.cross[2 * i + 1];
          if (tr.cross_count[2 * i] != 1 || tr.cross_count[2 * i + 1] != 1 || std::isnan(up) == std::isnan(down))
            throw RunFailed(what + ": net " + nets[i] + " crosses its threshold " +
                            std::to_string(std::max(tr.cross_count[2 * i], tr.cross_count[2 * i + 1])) + " times by " +
                            num(opt.tstop) + " s, not once");
          t[nets[i]] = std::isnan(up) ? down : up;
        }
        for (auto& [n, v] : t)
          if (n != "in") v -= t.at("in");
        t["in"] = 0;
        at_step[k] = t;
      }
      for (const auto& [n, fine] : at_step[1])
        if (!steps_agree(at_step[0].at(n), fine))
          throw RunFailed(net.module + ": net " + n + " moves from " + num(at_step[0].at(n)) + " s to " + num(fine) +
                          " s at half the step");
      out.push_back({slew, rise, at_step[1]});
    }
  if (!opt.cache_dir.empty()) {
    nlohmann::json rec = {{"runs", nlohmann::json::array()}};
    for (const auto& r : out) rec["runs"].push_back({{"slew", r.slew}, {"input_rise", r.input_rise}, {"arrival", r.arrival}});
    cache.put(key, rec);
  }
  return out;
}

// ---- OpenSTA

std::vector<StaPath> parse_sta_paths(const std::string& text) {
  static const std::regex marker(R"(^uvix-path slew (\S+) edge (rise|fall)$)");
  std::vector<StaPath> out;
  std::istringstream in(text);
  std::string line, json_text;
  bool open = false;
  auto close = [&]() {
    if (!open) return;
    nlohmann::json j;
    try {
      j = nlohmann::json::parse(json_text);
    } catch (const nlohmann::json::exception& e) {
      throw BenchError("OpenSTA's report is not JSON: " + std::string(e.what()));
    }
    const auto& checks = j.at("checks");
    if (!checks.is_array() || checks.size() != 1) throw BenchError("OpenSTA's report holds no single path");
    const auto& c = checks[0];
    if (c.at("endpoint").get<std::string>() != "out") throw BenchError("OpenSTA's path ends at " + c.at("endpoint").get<std::string>());
    for (const auto& p : c.at("source_path")) {
      StaPin pin;
      pin.pin = p.at("pin").get<std::string>();
      if (p.contains("net")) pin.net = p.at("net").get<std::string>();
      pin.arrival = p.at("arrival").get<double>();
      out.back().pins.push_back(pin);
    }
    if (out.back().pins.empty()) throw BenchError("OpenSTA's path has no pin");
    open = false;
    json_text.clear();
  };
  try {
    while (std::getline(in, line)) {
      if (!line.empty() && line.back() == '\r') line.pop_back();
      std::smatch m;
      if (std::regex_match(line, m, marker)) {
        close();
        StaPath p;
        try {
          size_t used = 0;
          p.slew = std::stod(m[1].str(), &used);
          if (used != m[1].str().size() || !(p.slew > 0)) throw std::invalid_argument("slew");
        } catch (const std::exception&) {
          throw BenchError("OpenSTA's marker has no slew: " + line);
        }
        p.input_rise = m[2].str() == "rise";
        out.push_back(p);
        open = true;
      } else if (open) {
        json_text += line + "\n";
      } else {
        throw BenchError("OpenSTA printed a line the bench does not read: " + line);
      }
      if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
        throw BenchError("OpenSTA: " + line);
    }
    close();
  } catch (const nlohmann::json::exception& e) {
    throw BenchError("OpenSTA's report lacks a field: " + std::string(e.what()));
  }
  if (out.empty()) throw BenchError("OpenSTA printed no path");
  return out;
}

std::string run_sta(const std::string& tcl, const std::string& lib, const std::string& verilog,
                    const std::string& top, const std::string& sdc, const std::vector<double>& slews_lib) {
  std::string slews;
  for (double s : slews_lib) slews += (slews.empty() ? "" : " ") + num(s);
  auto quote = [](const std::string& s) {
    std::string q = "'";
    for (char c : s) q += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return q + "'";
  };
  std::string cmd = "LIB=" + quote(lib) + " NETLIST=" + quote(verilog) + " TOP=" + quote(top) + " SDC=" + quote(sdc) +
                    " SLEWS=" + quote(slews) + " sta -no_init -no_splash -exit " + quote(tcl) + " 2>&1";
  FILE* p = popen(cmd.c_str(), "r");
  if (!p) throw BenchError("cannot start sta");
  std::string out;
  char buf[4096];
  size_t n;
  while ((n = fread(buf, 1, sizeof buf, p)) > 0) out.append(buf, n);
  int status = pclose(p);
  if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
    std::string code = WIFEXITED(status) ? std::to_string(WEXITSTATUS(status)) : "a signal";
    throw BenchError("sta on " + verilog + " exited with " + code + ": " + out.substr(0, 2000));
  }
  return out;
}

// ---- The judgement

std::string edge_name(const PathEdge& e) { return e.path + " " + (e.input_rise ? "rise" : "fall") + " " + num(e.slew); }

PathFigures judge_paths(const std::vector<PathEdge>& edges, double bar_pct) {
  PathFigures f;
  for (const auto& e : edges) {
    if (!(e.spice > 0) || !std::isfinite(e.sta)) throw BenchError(edge_name(e) + ": no arrival to judge");
    double err = e.error_pct();
    ++f.edges;
    if (std::fabs(err) > bar_pct) ++f.misses;
    if (f.worst.empty() || std::fabs(err) > std::fabs(f.worst_pct)) {
      f.worst_pct = err;
      f.worst = edge_name(e);
    }
  }
  if (!f.edges) throw BenchError("no path edge to judge");
  return f;
}

int error_bin(double pct) {
  if (pct < -10) return 0;
  if (pct > 10) return 9;
  int b = 1 + static_cast<int>(std::floor((pct + 10) / 2.5));
  return std::min(b, 8);
}

std::string paths_report(const std::vector<PathEdge>& edges, const PathFigures& f, double bar_pct,
                         const std::string& command, const std::string& commit, const std::string& sta) {
  std::ostringstream o;
  char b[256];
  o << "# Timed paths\n\n"
    << "OpenSTA's arrival at out on the merged library against one ngspice run of the extracted cells\n"
    << "wired as each path of sta/paths (Proof, section Timed paths). Written by `" << command << "` at commit "
    << commit << " with " << sta << "; do not edit.\n\n"
    << "| path | input edge | ramp (ns) | ngspice (ps) | OpenSTA (ps) | error |\n|---|---|---:|---:|---:|---:|\n";
  for (const auto& e : edges) {
    std::snprintf(b, sizeof b, "| %s | %s | %g | %.1f | %.1f | %+.1f%% |\n", e.path.c_str(), e.input_rise ? "rise" : "fall",
                  e.slew, e.spice * 1e12, e.sta * 1e12, e.error_pct());
    o << b;
  }
  int bins[10] = {0};
  for (const auto& e : edges) ++bins[error_bin(e.error_pct())];
  const char* names[10] = {"below -10%", "-10 to -7.5%", "-7.5 to -5%", "-5 to -2.5%", "-2.5 to 0%",
                           "0 to +2.5%", "+2.5 to +5%", "+5 to +7.5%", "+7.5 to +10%", "above +10%"};
  o << "\n| error | edges |\n|---|---:|\n";
  for (int i = 0; i < 10; ++i) {
    std::snprintf(b, sizeof b, "| %s | %d %s |\n", names[i], bins[i], std::string(bins[i], '#').c_str());
    o << b;
  }
  std::snprintf(b, sizeof b, "\n%d edges, %d over the bar of %g%%; worst %+.1f%% (%s).\n", f.edges, f.misses, bar_pct,
                f.worst_pct, f.worst.c_str());
  o << b;
  return o.str();
}

}  // namespace uvix::validate
