// uvix: the command-line tool. Each subcommand is one arrow of the flow; make drives them.
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "characterize/write.h"
#include "cli/report.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace uvix;

namespace {

// Exit status 2: input that cannot be read or used. 1: a check found a difference or a failure.
struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Args {
  std::map<std::string, std::string> opt;
  std::vector<std::string> pos;
  std::string need(const std::string& k) const {
    auto it = opt.find(k);
    if (it == opt.end() || it->second.empty()) throw UsageError("missing --" + k);
    return it->second;
  }
  std::string get(const std::string& k, const std::string& d) const {
    auto it = opt.find(k);
    return it == opt.end() ? d : it->second;
  }
  bool has(const std::string& k) const { return opt.count(k) > 0; }
};

Args parse_args(int argc, char** argv, int first, const std::set<std::string>& flags) {
  Args a;
  for (int i = first; i < argc; ++i) {
    std::string s = argv[i];
    if (s == "-o") s = "--o";  // the output file, as compilers spell it
    if (s.rfind("--", 0) == 0) {
      std::string k = s.substr(2);
      auto eq = k.find('=');
      if (eq != std::string::npos) {
        a.opt[k.substr(0, eq)] = k.substr(eq + 1);
      } else if (flags.count(k)) {
        a.opt[k] = "1";
      } else {
        if (i + 1 >= argc) throw UsageError("--" + k + " needs a value");
        a.opt[k] = argv[++i];
      }
    } else {
      a.pos.push_back(s);
    }
  }
  return a;
}

json read_json(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw UsageError("cannot read " + path);
  try {
    return json::parse(f);
  } catch (const json::exception& e) {
    throw UsageError(path + ": " + e.what());
  }
}

void write_text(const std::string& path, const std::string& text) {
  if (fs::path(path).has_parent_path()) fs::create_directories(fs::path(path).parent_path());
  std::string tmp = path + ".tmp";
  {
    std::ofstream f(tmp);
    f << text;
    if (!f) throw std::runtime_error("cannot write " + tmp);
  }
  fs::rename(tmp, path);
}

void write_json(const std::string& path, const json& j) { write_text(path, j.dump(1) + "\n"); }

std::vector<double> number_list(const std::string& s, double scale) {
  std::vector<double> v;
  std::stringstream ss(s);
  std::string t;
  while (std::getline(ss, t, ',')) {
    try {
      v.push_back(std::stod(t) * scale);
    } catch (const std::exception&) {
      throw UsageError("not a number: " + t);
    }
  }
  return v;
}

const liberty::Node& find_cell(const liberty::Document& d, const std::string& name) {
  const liberty::Node* c = d.library().find_group("cell", name);
  if (!c) throw UsageError(d.file + ": no cell " + name);
  return *c;
}

const char* kUsage =
    "uvix: cross-current power for sky130_fd_sc_hd cells, and Liberty that OpenSTA and Yosys read\n"
    "\n"
    "  uvix header --kit KIT.lib --corner CORNER -o HEADER.json\n"
    "      corner facts of the kit's Liberty header: thresholds, derate, units, conditions, voltage_map\n"
    "  uvix arcs --kit KIT.lib --cell CELL -o CELL.json\n"
    "      the kit cell's structure: pins, function, arcs and their side states; no numbers\n"
    "  uvix characterize --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp\n"
    "                    --models sky130.lib.spice --run-dir DIR --cache DIR --slews NS,... --loads COUNT -o M.json\n"
    "      one worker: every table point of one cell at one corner through libngspice and the cache\n"
    "  uvix point ... --input PIN --edge rise|fall [--side B=1,...] --slew NS --load PF\n"
    "      one event at one point, printed as JSON (benches and tests)\n"
    "  uvix circuit --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
    "      the circuit text that characterize sends to ngspice\n"
    "  uvix write --header H.json --arcs A.json --measure M.json --bbox CELL.bbox -o CELL.lib\n"
    "      one library file for one cell, every number from M.json\n"
    "  uvix write-header --header H.json --slews COUNT --loads COUNT -o header.lib\n"
    "  uvix merge -o OUT.lib HEADER.lib CELL.lib...\n"
    "      header plus per-cell files; a duplicate cell or a header that differs is an error\n"
    "  uvix compare A.lib B.lib\n"
    "      semantic compare; exit 1 when any difference, 2 when a file cannot be read\n"
    "  uvix report-xc --csv OUT.csv --md OUT.md M.json...\n"
    "      crowbar share of internal energy over the grid, per edge, with its histogram\n"
    "\n"
    "Exit status: 0 done, 1 a difference or a failed point, 2 input that cannot be read (file:line:col).\n";

characterize::Options char_options(const Args& a) {
  characterize::Options o;
  o.deck_template = spice::read_text(a.need("deck"));
  o.model_lib = a.need("models");
  o.netlist_path = fs::absolute(a.need("netlist")).string();
  o.run_dir = a.get("run-dir", "build/run");
  o.cache_dir = a.get("cache", "build/cache");
  if (a.has("slews")) o.slews = number_list(a.need("slews"), 1e-9);
  if (a.has("loads")) o.load_count = std::stoi(a.need("loads"));
  if (a.has("load-min")) o.load_min = std::stod(a.need("load-min")) * 1e-12;
  return o;
}

int cmd_header(const Args& a) {
  auto doc = liberty::parse_file(a.need("kit"));
  auto h = liberty::read_header(doc.library(), a.need("corner"));
  write_json(a.need("o"), liberty::to_json(h));
  return 0;
}

int cmd_arcs(const Args& a) {
  auto doc = liberty::parse_file(a.need("kit"));
  auto c = characterize::read_cell(find_cell(doc, a.need("cell")));
  write_json(a.need("o"), characterize::to_json(c));
  return 0;
}

struct Inputs {
  liberty::HeaderFacts h;
  characterize::Cell cell;
  spice::Netlist net;
};

Inputs load_inputs(const Args& a) {
  Inputs in;
  in.h = liberty::header_from_json(read_json(a.need("header")));
  in.cell = characterize::cell_from_json(read_json(a.need("arcs")));
  try {
    in.net = spice::read_netlist(a.need("netlist"));
  } catch (const std::runtime_error& e) {
    throw UsageError(e.what());
  }
  if (in.net.subckt != in.cell.name) throw UsageError("netlist holds " + in.net.subckt + ", not " + in.cell.name);
  return in;
}

int cmd_characterize(const Args& a) {
  Inputs in = load_inputs(a);
  auto o = char_options(a);
  json m = characterize::characterize(in.cell, in.h, in.net, o);
  write_json(a.need("o"), m);
  std::cout << "uvix: " << in.cell.name << " " << in.h.corner << ": " << m["runs"] << " ngspice runs, " << m["cached"]
            << " from the cache\n";
  return 0;
}

int cmd_point(const Args& a) {
  Inputs in = load_inputs(a);
  auto o = char_options(a);
  std::map<std::string, bool> side;
  if (a.has("side")) {
    std::stringstream ss(a.need("side"));
    std::string t;
    while (std::getline(ss, t, ',')) {
      auto eq = t.find('=');
      if (eq == std::string::npos) throw UsageError("--side wants PIN=0|1");
      side[t.substr(0, eq)] = t.substr(eq + 1) == "1";
    }
  }
  std::string edge = a.need("edge");
  if (edge != "rise" && edge != "fall") throw UsageError("--edge is rise or fall");
  characterize::PointRequest r{a.need("input"), edge == "rise", side, std::stod(a.need("slew")) * 1e-9,
                               std::stod(a.need("load")) * 1e-12};
  auto p = characterize::measure_points(in.cell, in.h, in.net, o, {r});
  std::cout << p.at(0).dump(1) << "\n";
  return 0;
}

int cmd_circuit(const Args& a) {
  Inputs in = load_inputs(a);
  std::cout << characterize::circuit_text(in.cell, in.h, in.net, char_options(a));
  return 0;
}

int cmd_write(const Args& a) {
  auto h = liberty::header_from_json(read_json(a.need("header")));
  auto cell = characterize::cell_from_json(read_json(a.need("arcs")));
  json m = read_json(a.need("measure"));
  if (m.at("cell") != cell.name || m.at("corner") != h.corner)
    throw UsageError("measurement record is of " + m.at("cell").get<std::string>() + " at " +
                     m.at("corner").get<std::string>());
  liberty::Document d;
  d.top.push_back(characterize::cell_library(cell, h, m, characterize::read_area(a.need("bbox"))));
  write_text(a.need("o"), "/* Generated by uvix write from UVIX's own ngspice runs; do not edit. */\n" + liberty::write(d));
  return 0;
}

int cmd_write_header(const Args& a) {
  auto h = liberty::header_from_json(read_json(a.need("header")));
  liberty::Document d;
  d.top.push_back(characterize::header_group(h, std::stoul(a.need("slews")), std::stoul(a.need("loads"))));
  write_text(a.need("o"), "/* Generated by uvix write-header from the kit header's facts; do not edit. */\n" +
                              liberty::write(d));
  return 0;
}

int cmd_merge(const Args& a) {
  if (a.pos.size() < 2) throw UsageError("merge wants a header and at least one cell file");
  liberty::Document out = liberty::parse_file(a.pos[0]);
  liberty::Node& lib = out.library();
  for (const auto& c : lib.children)
    if (c.is_group() && c.name == "cell") throw UsageError(a.pos[0] + ": the header holds a cell");
  const std::vector<liberty::Node> header = lib.children;
  std::set<std::string> seen;
  for (size_t i = 1; i < a.pos.size(); ++i) {
    liberty::Document d = liberty::parse_file(a.pos[i]);
    const liberty::Node& l = d.library();
    // Everything but the cells must be the header's own.
    liberty::Document hd, cd;
    hd.top.push_back(liberty::Node::group("library", lib.args));
    cd.top.push_back(liberty::Node::group("library", lib.args));
    hd.top[0].children = header;
    for (const auto& c : l.children)
      if (!(c.is_group() && c.name == "cell")) cd.top[0].children.push_back(c);
    auto diffs = liberty::compare(hd, cd);
    if (!diffs.empty()) throw UsageError(a.pos[i] + ": header differs from " + a.pos[0] + " at " + diffs[0].path);
    for (const auto& c : l.children) {
      if (!(c.is_group() && c.name == "cell")) continue;
      if (!seen.insert(c.group_name()).second)
        throw UsageError(a.pos[i] + ": cell " + c.group_name() + " is already merged");
      lib.children.push_back(c);
      std::cout << "uvix merge: " << c.group_name() << " from " << a.pos[i] << "\n";
    }
  }
  write_text(a.need("o"), "/* Generated by uvix merge from the files of lib/; do not edit. */\n" + liberty::write(out));
  return 0;
}

int cmd_compare(const Args& a) {
  if (a.pos.size() != 2) throw UsageError("compare wants two files");
  auto x = liberty::parse_file(a.pos[0]);
  auto y = liberty::parse_file(a.pos[1]);
  liberty::CompareCounts counts;
  auto diffs = liberty::compare(x, y, &counts);
  for (const auto& d : diffs) std::cout << d.path << ": " << d.what << "\n";
  std::cout << "compared " << counts.groups << " groups, " << counts.attributes << " attributes, "
            << counts.table_entries << " table entries: " << diffs.size() << " differences\n";
  return diffs.empty() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2 || std::string(argv[1]) == "--help" || std::string(argv[1]) == "help") {
    std::cout << kUsage;
    return argc < 2 ? 2 : 0;
  }
  std::string cmd = argv[1];
  try {
    Args a = parse_args(argc, argv, 2, {"help"});
    if (a.has("help")) {
      std::cout << kUsage;
      return 0;
    }
    if (cmd == "header") return cmd_header(a);
    if (cmd == "arcs") return cmd_arcs(a);
    if (cmd == "characterize") return cmd_characterize(a);
    if (cmd == "point") return cmd_point(a);
    if (cmd == "circuit") return cmd_circuit(a);
    if (cmd == "write") return cmd_write(a);
    if (cmd == "write-header") return cmd_write_header(a);
    if (cmd == "merge") return cmd_merge(a);
    if (cmd == "compare") return cmd_compare(a);
    if (cmd == "report-xc")
      return cli::report_xc(a.need("csv"), a.need("md"), a.pos, a.get("command", "uvix report-xc"), a.get("commit", "unknown"));
    std::cerr << "uvix: unknown command " << cmd << "\n" << kUsage;
    return 2;
  } catch (const liberty::ParseError& e) {
    std::cerr << e.what_line() << "\n";
    return 2;
  } catch (const UsageError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const liberty::SemanticError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const characterize::CharacterizeError& e) {
    for (const auto& f : e.failures) std::cerr << "uvix: " << f.cell << " point " << f.point << ": " << f.reason << "\n";
    std::cerr << "uvix " << cmd << ": " << e.what() << "; the cell is not written at this corner\n";
    return 1;
  } catch (const spice::FatalExit& e) {
    // ngspice may not be used again: the session's destructor has closed the library.
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 3;
  } catch (const std::exception& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  }
}
