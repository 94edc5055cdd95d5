// uvix: the command-line tool. Each subcommand is one arrow of the flow; make drives them.
#include <sys/resource.h>

#include <climits>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/nominal.h"
#include "characterize/run.h"
#include "characterize/write.h"
#include "cli/report.h"
#include "cli/tool.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "liberty/ops.h"
#include "model/reference.h"
#include "model/record.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "validate/kit_timing.h"
#include "validate/paths.h"
#include "validate/unseen.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace uvix;
using cli::Args;
using cli::Range;
using cli::readable;
using cli::UsageError;
using cli::writable;
using cli::write_text;

namespace {

const unsigned long long kMostCount = INT_MAX;

// Option readers
unsigned long long whole(const Args& a, const std::string& name, unsigned long long least,
                         unsigned long long most = kMostCount) {
  return cli::whole_number(name, a.need(name), least, most);
}

double decimal(const Args& a, const std::string& name, Range range) {
  return cli::decimal_number(name, a.need(name), range);
}

std::vector<double> decimals(const Args& a, const std::string& name, double scale) {
  std::vector<double> v = cli::decimal_list(name, a.need(name), Range::Positive);
  for (double& x : v) x *= scale;
  return v;
}

std::vector<std::string> comma_list(const std::string& s) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  std::string t;
  while (std::getline(ss, t, ','))
    if (!t.empty()) out.push_back(t);
  return out;
}

// Inputs, each checked before it is read
json read_json(const std::string& path) {
  std::ifstream f(readable(path));
  try {
    return json::parse(f);
  } catch (const json::exception& e) {
    throw UsageError(path + ": " + e.what());
  }
}

liberty::Document read_liberty(const std::string& path) { return liberty::parse_file(readable(path)); }

liberty::HeaderFacts read_header_json(const std::string& path) {
  json j = read_json(path);
  try {
    return liberty::header_from_json(j);
  } catch (const json::exception& e) {
    throw UsageError(path + ": " + e.what());
  } catch (const liberty::SemanticError& e) {
    throw UsageError(path + ": " + e.what());
  }
}

// The header's facts at the corner, which must be the library's own.
liberty::HeaderFacts header_at(const liberty::Document& d, const std::string& corner) {
  try {
    return liberty::read_header(d.library(), corner);
  } catch (const liberty::SemanticError& e) {
    throw UsageError(d.file + ": " + e.what());
  }
}

characterize::Cell read_arcs(const std::string& path) {
  json j = read_json(path);
  try {
    return characterize::cell_from_json(j);
  } catch (const json::exception& e) {
    throw UsageError(path + ": " + e.what());
  }
}

spice::Netlist read_netlist(const std::string& path) {
  try {
    return spice::read_netlist(readable(path));
  } catch (const UsageError&) {
    throw;
  } catch (const std::runtime_error& e) {
    throw UsageError(e.what());
  }
}

double read_area(const std::string& path) {
  try {
    return characterize::read_area(readable(path));
  } catch (const UsageError&) {
    throw;
  } catch (const std::runtime_error& e) {
    throw UsageError(e.what());
  }
}

json read_model(const std::string& path) { return model::read_json(readable(path)); }

const liberty::Node& find_cell(const liberty::Document& d, const std::string& name) {
  const liberty::Node* c = d.library().find_group("cell", name);
  if (!c) throw UsageError(d.file + ": no cell " + name);
  return *c;
}

void write_json(const std::string& path, const json& j) { write_text(path, j.dump(1) + "\n"); }

// What an operation wrote says so on its first line.
void write_library(const std::string& path, const liberty::Document& d, const std::string& made_by) {
  write_text(path, "/* Written by " + made_by + "; do not edit. */\n" + liberty::write(d));
}

std::string one_input(const Args& a, const char* cmd) {
  if (a.pos.size() != 1) throw UsageError(std::string(cmd) + " wants one input file");
  return a.pos[0];
}

// ---- Circuits: the step control, the deck and the models

characterize::Options char_options(const Args& a) {
  characterize::Options o;
  o.deck_template = spice::read_text(readable(a.need("deck")));
  o.deck_path = a.need("deck");
  o.model_lib = readable(a.need("models"));
  o.netlist_path = fs::absolute(a.need("netlist")).string();
  o.run_dir = a.get("run-dir", "build/run");
  o.cache_dir = a.get("cache", "build/cache");
  if (a.has("slews")) {
    o.slews = decimals(a, "slews", 1e-9);
    if (o.slews.size() < 2) throw UsageError("--slews wants at least two slews");
  }
  if (a.has("loads")) o.load_count = static_cast<int>(whole(a, "loads", 2));
  if (a.has("load-min")) o.load_min = decimal(a, "load-min", Range::Positive) * 1e-12;
  if (a.has("method")) o.method = a.need("method");
  if (o.method != "gear" && o.method != "trap") throw UsageError("--method is gear or trap, not " + o.method);
  if (a.has("reltol")) o.reltol = decimal(a, "reltol", Range::Positive);
  if (a.has("edge-steps")) o.edge_steps = decimal(a, "edge-steps", Range::Positive);
  if (a.has("converged")) o = characterize::converged(o);
  return o;
}

struct Inputs {
  liberty::HeaderFacts h;
  characterize::Cell cell;
  spice::Netlist net;
};

Inputs load_inputs(const Args& a) {
  Inputs in;
  in.h = read_header_json(a.need("header"));
  in.cell = read_arcs(a.need("arcs"));
  in.net = read_netlist(a.need("netlist"));
  if (in.net.subckt != in.cell.name) throw UsageError("netlist holds " + in.net.subckt + ", not " + in.cell.name);
  return in;
}

// The deck filled and the models' section of the corner read before any run, so that a garbled
// deck or model file is refused as input rather than failing every point.
std::string circuit_of(const Inputs& in, const characterize::Options& o) {
  try {
    return characterize::circuit_text(in.cell, in.h, in.net, o);
  } catch (const std::runtime_error& e) {
    throw UsageError(e.what());
  }
}

// ---- The flow's steps

int cmd_header(const Args& a) {
  writable(a.need("o"));
  auto doc = read_liberty(a.need("kit"));
  auto h = header_at(doc, a.need("corner"));
  write_json(a.need("o"), liberty::to_json(h));
  return 0;
}

int cmd_arcs(const Args& a) {
  writable(a.need("o"));
  auto doc = read_liberty(a.need("kit"));
  auto c = characterize::read_cell(find_cell(doc, a.need("cell")));
  write_json(a.need("o"), characterize::to_json(c));
  return 0;
}

int cmd_characterize(const Args& a) {
  writable(a.need("o"));
  auto o = char_options(a);
  Inputs in = load_inputs(a);
  circuit_of(in, o);
  json m = characterize::characterize(in.cell, in.h, in.net, o, &std::cerr);
  write_json(a.need("o"), m);
  std::cout << "uvix: " << in.cell.name << " " << in.h.corner << ": " << m["runs"] << " ngspice runs, " << m["cached"]
            << " from the cache\n";
  return 0;
}

int cmd_point(const Args& a) {
  auto o = char_options(a);
  std::map<std::string, bool> side;
  if (a.has("side")) {
    for (const auto& t : comma_list(a.need("side"))) {
      auto eq = t.find('=');
      std::string level = eq == std::string::npos ? "" : t.substr(eq + 1);
      if (level != "0" && level != "1") throw UsageError("--side wants PIN=0|1, not " + t);
      side[t.substr(0, eq)] = level == "1";
    }
  }
  std::string edge = a.need("edge");
  if (edge != "rise" && edge != "fall") throw UsageError("--edge is rise or fall");
  characterize::PointRequest r{a.need("input"), edge == "rise", side, decimal(a, "slew", Range::Positive) * 1e-9,
                               decimal(a, "load", Range::NotNegative) * 1e-12};
  if (a.has("edge-guess")) r.edge_guess = decimal(a, "edge-guess", Range::Positive) * 1e-9;
  Inputs in = load_inputs(a);
  circuit_of(in, o);
  auto p = characterize::measure_points(in.cell, in.h, in.net, o, {r});
  std::cout << p.at(0).dump(1) << "\n";
  return 0;
}

int cmd_nominal(const Args& a) {
  writable(a.need("o"));
  auto o = char_options(a);
  std::vector<double> index_slews = decimals(a, "slews", 1e-9);
  Inputs in = load_inputs(a);
  std::string measure_path = a.need("measure");
  json m = read_json(measure_path);
  std::vector<double> table_loads;
  try {
    if (m.at("cell") != in.cell.name || m.at("corner") != in.h.corner)
      throw UsageError(measure_path + " is of " + m.at("cell").dump() + " at " + m.at("corner").dump() + ", not " +
                       in.cell.name + " at " + in.h.corner);
    table_loads = m.at("loads").get<std::vector<double>>();
  } catch (const json::exception& e) {
    throw UsageError(measure_path + ": " + e.what());
  }
  json reference;
  if (a.has("reference")) reference = read_json(a.need("reference"));
  circuit_of(in, o);
  json r;
  try {
    r = characterize::nominal_runs(in.cell, in.h, in.net, o, index_slews, table_loads,
                                   a.has("reference") ? &reference : nullptr);
  } catch (const characterize::NominalInputError& e) {
    throw UsageError(in.cell.name + ": " + e.what());
  }
  write_json(a.need("o"), r);
  std::cout << "uvix nominal: " << in.cell.name << " " << in.h.corner << ": " << r["runs"] << " ngspice runs, "
            << r["cached"] << " from the cache\n";
  return 0;
}

int cmd_circuit(const Args& a) {
  auto o = char_options(a);
  std::cout << circuit_of(load_inputs(a), o);
  return 0;
}

int cmd_write(const Args& a) {
  writable(a.need("o"));
  auto h = read_header_json(a.need("header"));
  auto cell = read_arcs(a.need("arcs"));
  json m = read_json(a.need("measure"));
  if (m.value("cell", "") != cell.name || m.value("corner", "") != h.corner)
    throw UsageError(a.need("measure") + " is of " + m.value("cell", "no cell") + " at " +
                     m.value("corner", "no corner") + ", not " + cell.name + " at " + h.corner);
  double area = read_area(a.need("bbox"));
  liberty::Document d;
  if (a.has("model")) {
    json fit = read_model(a.need("model"));
    // The model is calibrated at one corner; another needs its scaled model (signoff/pending, plan:corners).
    if (fit.value("corner", "") != h.corner)
      throw UsageError(a.need("model") + ": the model of record is at " + fit.value("corner", "no corner") + ", not " + h.corner);
    if (!fit.contains("record")) throw UsageError(a.need("model") + " holds no model of record");
    const json& record = fit.at("record");
    characterize::PowerModel power{model::read_shapes(record), model::read_events(record, cell.name)};
    d.top.push_back(characterize::cell_library(cell, h, m, area, &power));
    std::cout << "uvix write: " << cell.name << ": internal power from the model of record, " << power.clipped
              << " contributor values below zero written as zero\n";
  } else {
    d.top.push_back(characterize::cell_library(cell, h, m, area));
  }
  write_text(a.need("o"), "/* Generated by uvix write from UVIX's own ngspice runs; do not edit. */\n" + liberty::write(d));
  return 0;
}

int cmd_regrid(const Args& a) {
  writable(a.need("o"));
  liberty::Document d = read_liberty(one_input(a, "regrid"));
  liberty::Node& library = d.library();
  std::string lib_name = library.group_name(), prefix = "uvix_sky130_fd_sc_hd__";
  if (lib_name.rfind(prefix, 0) != 0) throw UsageError(a.pos[0] + " is not a library UVIX wrote: " + lib_name);
  auto h = header_at(d, lib_name.substr(prefix.size()));
  std::vector<double> slews = decimals(a, "slews", h.time_scale), loads = decimals(a, "loads", h.cap_scale);
  int clipped = characterize::regrid(library, h, slews, loads);
  write_text(a.need("o"), "/* Generated by uvix regrid from the model of record's attributes in " + a.pos[0] +
                              "; do not edit. */\n" + liberty::write(d));
  std::cout << "uvix regrid: " << slews.size() << " x " << loads.size() << " internal power tables, " << clipped
            << " contributor values below zero written as zero\n";
  return 0;
}

int cmd_write_header(const Args& a) {
  writable(a.need("o"));
  size_t slews = whole(a, "slews", 2), loads = whole(a, "loads", 2);
  auto h = read_header_json(a.need("header"));
  liberty::Document d;
  d.top.push_back(characterize::header_group(h, slews, loads));
  write_text(a.need("o"), "/* Generated by uvix write-header from the kit header's facts; do not edit. */\n" +
                              liberty::write(d));
  return 0;
}

int cmd_fit(const Args& a) {
  writable(a.need("o"));
  std::vector<json> measures, nominals;
  for (const auto& path : comma_list(a.need("measure"))) measures.push_back(read_model(path));
  for (const auto& path : comma_list(a.need("nominal"))) nominals.push_back(read_model(path));
  json fit = model::reference_model(measures, nominals, a.get("ds", "output_edge"));
  fit["record"] = model::record_model(measures, nominals);
  write_json(a.need("o"), fit);
  for (const char* edge : {"rise", "fall"})
    std::cout << "uvix fit: baseline, output " << edge << ": " << fit["edges"][edge]["samples"]
              << " samples, residual RMS " << fit["edges"][edge]["residual_rms"].get<double>() * 1e15 << " fF\n";
  const json& choice = fit["record"]["choice"];
  std::cout << "uvix fit: model of record, DS " << choice["ds_choice"].get<std::string>() << ", crowbar "
            << choice["crowbar_name"].get<std::string>() << ", Miller return " << choice["miller_name"].get<std::string>() << "\n";
  return 0;
}

int cmd_merge(const Args& a) {
  writable(a.need("o"));
  if (a.pos.empty()) throw UsageError("merge wants a header and its cell files");
  liberty::Document header = read_liberty(a.pos[0]);
  std::vector<liberty::Document> files;
  files.reserve(a.pos.size() - 1);
  for (size_t i = 1; i < a.pos.size(); ++i) files.push_back(read_liberty(a.pos[i]));
  std::vector<const liberty::Document*> ptrs;
  for (const auto& f : files) ptrs.push_back(&f);
  std::vector<std::string> log;
  liberty::Document out = liberty::merge(header, ptrs, &log);
  for (const auto& l : log) std::cout << "uvix merge: " << l << "\n";
  write_library(a.need("o"), out, "uvix merge from " + a.pos[0] + " and " + std::to_string(files.size()) + " cell files");
  return 0;
}

// ---- uvix bench unseen

struct StatusRow {
  std::string corner, cell, status;
};

// The committed status table: corner, cell, written or left-out, then the error.
std::vector<StatusRow> read_status(const std::string& path) {
  std::ifstream f(readable(path));
  std::vector<StatusRow> rows;
  std::string line;
  bool header = false;
  for (int n = 1; std::getline(f, line); ++n) {
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> v;
    std::stringstream ss(line);
    std::string t;
    while (std::getline(ss, t, '\t')) v.push_back(t);
    if (!header) {
      if (v.size() != 6 || v[0] != "corner" || v[1] != "cell" || v[2] != "status")
        throw UsageError(path + ":" + std::to_string(n) + ": not the status header");
      header = true;
      continue;
    }
    if (v.size() != 6 || (v[2] != "written" && v[2] != "left-out"))
      throw UsageError(path + ":" + std::to_string(n) + ": not a status row");
    rows.push_back({v[0], v[1], v[2]});
  }
  if (rows.empty()) throw UsageError(path + ": no status row");
  return rows;
}

std::string unit_name(const std::string& unit) {
  size_t k = unit.find_first_not_of("0123456789.");
  return k == std::string::npos ? unit : unit.substr(k);
}

// ---- Timed paths (Proof, section Timed paths)

validate::PathNetlist read_path(const std::string& path) {
  return validate::parse_path_verilog(spice::read_text(readable(path)), path);
}

int cmd_path_runs(const Args& a) {
  writable(a.need("o"));
  liberty::HeaderFacts h = read_header_json(a.need("header"));
  const std::string verilog = a.need("netlist"), sdc = a.need("sdc");
  validate::PathNetlist net = read_path(verilog);
  auto loads = validate::parse_path_loads(spice::read_text(readable(sdc)), sdc, net);
  for (auto& [port, c] : loads) c *= h.cap_scale;
  validate::PathDeck deck;
  deck.deck_path = a.need("deck");
  deck.tmpl = spice::read_text(readable(deck.deck_path));
  try {
    deck.model_lines = spice::corner_section(readable(a.need("models")), h.process);
  } catch (const std::runtime_error& e) {
    throw UsageError(e.what());
  }
  for (const auto& inst : net.instances)
    deck.netlists[inst.cell] = fs::absolute(readable(a.need("netlist-dir") + "/" + inst.cell + ".spice")).string();
  deck.options = characterize::Options().options_line();
  std::vector<double> slews = decimals(a, "slews", h.time_scale);
  std::string circuit = validate::path_circuit(net, loads, h, deck);
  validate::PathDeck keyed = deck;
  for (const auto& [cell, path] : deck.netlists) keyed.include_as[cell] = "sha256:" + spice::sha256_file(path);
  validate::PathRunOptions o;
  o.keyed_circuit = validate::path_circuit(net, loads, h, keyed);
  o.run_dir = a.need("run-dir");
  o.cache_dir = a.need("cache");
  o.models_identity = spice::models_identity(deck.model_lines);
  std::string version;
  bool cached = false;
  auto runs = validate::run_path(circuit, net, h, slews, o, &version, &cached);
  json rec = {{"path", net.module}, {"netlist", verilog}, {"sdc", sdc}, {"corner", h.corner},
              {"ngspice", version}, {"step", o.step}, {"from_cache", cached}, {"runs", json::array()}};
  for (const auto& r : runs)
    rec["runs"].push_back({{"slew", r.slew}, {"input", r.input_rise ? "rise" : "fall"}, {"arrival", r.arrival}});
  write_json(a.need("o"), rec);
  return 0;
}

int cmd_bench_paths(const Args& a) {
  if (a.pos.size() < 2) throw UsageError("bench paths wants the path runs' records");
  if (a.has("csv")) writable(a.need("csv"));
  if (a.has("md")) writable(a.need("md"));
  const std::string lib = a.need("lib"), tcl = readable(a.need("tcl"));
  liberty::Document doc = read_liberty(lib);
  liberty::HeaderFacts units = header_at(doc, a.need("corner"));
  const double bar = 10;
  std::vector<validate::PathEdge> edges;
  std::ostringstream csv;
  csv << "path,input,slew,net,ngspice_ps,opensta_ps,error_pct\n";
  for (size_t k = 1; k < a.pos.size(); ++k) {
    json rec = read_json(a.pos[k]);
    const std::string verilog = rec.at("netlist"), sdc = rec.at("sdc"), name = rec.at("path");
    validate::PathNetlist net = read_path(verilog);
    if (net.module != name) throw UsageError(a.pos[k] + ": its path is " + name + ", but " + verilog + " holds " + net.module);
    readable(sdc);
    std::vector<double> slews;
    for (const auto& r : rec.at("runs")) {
      double s = r.at("slew").get<double>() / units.time_scale;
      if (std::find_if(slews.begin(), slews.end(), [&](double x) { return std::fabs(x - s) <= 1e-9 * s; }) == slews.end())
        slews.push_back(s);
    }
    auto reports = validate::parse_sta_paths(validate::run_sta(tcl, lib, verilog, net.module, sdc, slews));
    if (reports.size() != rec.at("runs").size())
      throw validate::BenchError(name + ": OpenSTA reported " + std::to_string(reports.size()) + " paths for " +
                                 std::to_string(rec.at("runs").size()) + " runs");
    for (const auto& r : rec.at("runs")) {
      const double slew = r.at("slew").get<double>() / units.time_scale;
      const bool rise = r.at("input").get<std::string>() == "rise";
      auto sta = std::find_if(reports.begin(), reports.end(), [&](const validate::StaPath& p) {
        return p.input_rise == rise && std::fabs(p.slew - slew) <= 1e-6 * slew;
      });
      if (sta == reports.end()) throw validate::BenchError(name + ": OpenSTA has no report of this run");
      const auto& arrival = r.at("arrival");
      validate::PathEdge e{name, slew, rise, arrival.at("out").get<double>(), sta->pins.back().arrival};
      edges.push_back(e);
      std::set<std::string> seen;
      for (const auto& pin : sta->pins) {
        std::string n = pin.net.empty() ? pin.pin : pin.net;
        if (!seen.insert(n).second) continue;
        if (!arrival.contains(n)) throw validate::BenchError(name + ": ngspice has no arrival at " + n);
        double sp = arrival.at(n).get<double>();
        csv << name << "," << (rise ? "rise" : "fall") << "," << slew << "," << n << "," << sp * 1e12 << ","
            << pin.arrival * 1e12 << "," << (sp > 0 ? 100 * (pin.arrival - sp) / sp : 0.0) << "\n";
      }
      char line[200];
      std::snprintf(line, sizeof line, "# %s: ngspice %.1f ps, OpenSTA %.1f ps, %+.1f%%\n", validate::edge_name(e).c_str(),
                    e.spice * 1e12, e.sta * 1e12, e.error_pct());
      std::cout << line;
    }
  }
  validate::PathFigures f = validate::judge_paths(edges, bar);
  std::cout << "# worst: " << f.worst << "\n";
  std::cout << "edges = " << f.edges << "\nmisses = " << f.misses << "\nworst_pct = " << std::fabs(f.worst_pct)
            << "\nbar_pct = " << bar << "\n";
  if (a.has("csv")) write_text(a.need("csv"), csv.str());
  if (a.has("md"))
    write_text(a.need("md"), validate::paths_report(edges, f, bar, a.get("command", "uvix bench paths"),
                                                     a.get("commit", "unknown"), a.get("sta", "OpenSTA")));
  return 0;
}

int cmd_bench(const Args& a) {
  if (!a.pos.empty() && a.pos[0] == "paths") return cmd_bench_paths(a);
  if (a.pos.size() != 1 || a.pos[0] != "unseen") throw UsageError("bench takes one bench: unseen or paths");
  for (const char* out : {"csv", "ratio-csv", "status-rows", "runs-csv"})
    if (a.has(out)) writable(a.need(out));
  std::uint64_t seed = whole(a, "seed", 0, ULLONG_MAX);
  int count = static_cast<int>(whole(a, "count", 1));
  std::string lib_path = a.need("lib"), corner = a.need("corner");
  liberty::Document doc = read_liberty(lib_path);
  header_at(doc, corner);
  validate::Bar bar;

  // Cells: those the committed status lists as written, else --cells, else every cell of the file.
  std::vector<std::string> cells;
  if (a.has("status")) {
    for (const auto& r : read_status(a.need("status")))
      if (r.corner == corner && r.status == "written") cells.push_back(r.cell);
      else if (r.corner == corner) std::cout << "# " << r.cell << ": left out at " << corner << " by lib/status.tsv, not judged\n";
    if (cells.empty()) throw UsageError(a.need("status") + " lists no written cell at " + corner);
  } else if (a.has("cells")) {
    cells = comma_list(a.need("cells"));
  } else {
    for (const auto* c : doc.library().groups("cell")) cells.push_back(c->group_name());
  }

  // Every cell's files, before the first run
  const std::string deck = spice::read_text(readable(a.need("deck")));
  const std::string models = readable(a.need("models"));
  auto candidate_of = [&](const std::string& name) {
    if (!a.has("candidates")) throw UsageError(lib_path + ": no cell " + name);
    return a.need("candidates") + "/" + name + ".lib";
  };
  for (const auto& name : cells) {
    readable(a.need("arcs-dir") + "/" + name + ".json");
    readable(a.need("netlist-dir") + "/" + name + ".spice");
    if (a.has("measure-dir")) readable(a.need("measure-dir") + "/" + name + ".json");
    if (!doc.library().find_group("cell", name)) readable(candidate_of(name));
  }

  std::vector<validate::Comparison> all;
  std::vector<validate::RatioGate> all_gates;
  std::ostringstream status, runs_csv;
  int runs = 0, cached = 0, points = 0;
  for (const auto& name : cells) {
    // A cell the commit lists as written and the gate left out is judged from its own file, so
    // that a fault shows in the figures and not as a missing cell.
    const liberty::Document* from = &doc;
    liberty::Document candidate;
    if (!doc.library().find_group("cell", name)) {
      std::string path = candidate_of(name);
      candidate = read_liberty(path);
      from = &candidate;
      std::cout << "# " << name << ": not in " << lib_path << ", judged from " << path << "\n";
    }
    const liberty::Node& library = from->library();
    liberty::HeaderFacts units = header_at(*from, corner);
    auto structure = read_arcs(a.need("arcs-dir") + "/" + name + ".json");
    std::string netlist = a.need("netlist-dir") + "/" + name + ".spice";
    spice::Netlist net = read_netlist(netlist);
    characterize::Options o;
    o.deck_template = deck;
    o.deck_path = a.need("deck");
    o.model_lib = models;
    o.netlist_path = fs::absolute(netlist).string();
    o.run_dir = a.need("run-dir") + "/" + name;
    o.cache_dir = a.need("cache");
    try {
      characterize::circuit_text(structure, units, net, o);
    } catch (const std::runtime_error& e) {
      throw UsageError(e.what());
    }

    characterize::NominalPlan nominal;
    std::vector<double> nominal_slews = {nominal.s_fast / units.time_scale, nominal.s_mid / units.time_scale,
                                         nominal.s_slow / units.time_scale, nominal.s_nom / units.time_scale};
    auto cases =
        validate::plan_cell(library, *library.find_group("cell", name), structure, seed, count, nominal_slews);
    int cell_runs = 0, cell_cached = 0;
    std::vector<json> direct;
    auto got = validate::run_cell(cases, structure, units, net, o, bar, &cell_runs, &cell_cached, &direct, &std::cerr);
    validate::write_runs_csv(runs_csv, cases, direct, runs_csv.tellp() == 0);
    runs += cell_runs;
    cached += cell_cached;
    for (const auto& c : cases) points += static_cast<int>(c.points.size());

    // Ratio gates on the event's own measured table; without --measure-dir there are none, and the
    // rows that judge them fail for want of their figures.
    std::vector<validate::RatioGate> gates;
    if (a.has("measure-dir")) {
      cell_runs = cell_cached = 0;  // no gate may apply, and run_ratio then counts nothing
      gates = validate::plan_ratio(cases, read_json(a.need("measure-dir") + "/" + name + ".json"), units);
      validate::run_ratio(gates, cases, structure, units, net, o, &cell_runs, &cell_cached, &std::cerr);
      runs += cell_runs;
      cached += cell_cached;
    }
    for (const auto& g : gates) points += static_cast<int>(g.simulated.size());

    for (const char* edge : {"rise", "fall"}) {
      std::vector<validate::Comparison> mine;
      for (const auto& c : got)
        if (c.edge == edge) mine.push_back(c);
      if (!mine.empty()) validate::print_figures(std::cout, mine, bar, "_" + name + "_" + edge);
    }
    if (!gates.empty()) validate::print_ratio(std::cout, gates, "_" + name);
    for (const auto& g : gates)
      std::cout << "# " << g.name() << ": " << validate::ratio_status_name(g.verdict.status)
                << (g.verdict.ratio > 0 ? ", ratio " + std::to_string(g.verdict.ratio) : std::string())
                << ", table greatest " << g.table_greatest * 1e15 << " fC"
                << (g.verdict.reason.empty() ? std::string() : ": " + g.verdict.reason) << "\n";

    status << validate::status_row(corner, name, got, gates, unit_name(units.time_unit), units.cap_unit_name);
    all.insert(all.end(), got.begin(), got.end());
    all_gates.insert(all_gates.end(), gates.begin(), gates.end());
  }

  validate::print_figures(std::cout, all, bar);
  if (!all_gates.empty()) validate::print_ratio(std::cout, all_gates);
  std::cout << "points = " << points << "\nngspice_runs = " << runs << "\nfrom_cache = " << cached << "\n";
  if (a.has("csv")) {
    std::ostringstream c;
    validate::write_csv(c, all);
    write_text(a.need("csv"), c.str());
  }
  if (a.has("ratio-csv")) {
    std::ostringstream c;
    validate::write_ratio_csv(c, all_gates);
    write_text(a.need("ratio-csv"), c.str());
  }
  if (a.has("status-rows")) write_text(a.need("status-rows"), status.str());
  if (a.has("runs-csv")) write_text(a.need("runs-csv"), runs_csv.str());
  return 0;
}

// ---- Liberty operations

int cmd_edit(const Args& a) {
  writable(a.need("o"));
  std::string in = one_input(a, "edit");
  liberty::Document d = read_liberty(in);
  int edits = 0;
  for (const auto& [k, v] : a.seq) {
    std::string line;
    if (k == "set") {
      // PATH=VALUE, split at the first '=' outside brackets and parentheses.
      int depth = 0;
      size_t eq = std::string::npos;
      for (size_t i = 0; i < v.size() && eq == std::string::npos; ++i) {
        if (v[i] == '(' || v[i] == '[') ++depth;
        if (v[i] == ')' || v[i] == ']') --depth;
        if (v[i] == '=' && depth == 0) eq = i;
      }
      if (eq == std::string::npos) throw UsageError("--set wants PATH=VALUE: " + v);
      line = liberty::edit_set(d, v.substr(0, eq), v.substr(eq + 1));
    } else if (k == "delete") {
      line = liberty::edit_delete(d, v);
    } else {
      continue;
    }
    std::cout << "uvix edit: " << line << "\n";
    ++edits;
  }
  if (edits == 0) throw UsageError("edit wants --set or --delete");
  write_library(a.need("o"), d, "uvix edit from " + in);
  return 0;
}

int cmd_subset(const Args& a) {
  writable(a.need("o"));
  std::string in = one_input(a, "subset");
  liberty::Document d = read_liberty(in);
  liberty::SubsetOptions o;
  o.patterns = comma_list(a.get("cells", ""));
  o.header_only = a.has("header-only");
  o.cells_only = a.has("cells-only");
  auto kept = liberty::subset(d, o);
  for (const auto& c : kept) std::cout << "uvix subset: kept " << c << "\n";
  std::cout << "uvix subset: " << kept.size() << (kept.size() == 1 ? " cell" : " cells")
            << (o.cells_only ? ", no header" : "") << "\n";
  write_library(a.need("o"), d, "uvix subset from " + in);
  return 0;
}

int cmd_scale(const Args& a) {
  writable(a.need("o"));
  std::string in = one_input(a, "scale");
  if (a.has("unit") && a.has("factor")) throw UsageError("scale takes --unit or --factor, not both");
  std::string unit = a.get("unit", "");
  auto eq = unit.find('=');
  if (a.has("unit") && eq == std::string::npos)
    throw UsageError("--unit wants NAME=UNIT, e.g. capacitive_load_unit=1ff");
  double factor = a.has("unit") ? 1 : decimal(a, "factor", Range::Positive);
  liberty::Document d = read_liberty(in);
  auto counts = a.has("unit") ? liberty::scale_unit(d, unit.substr(0, eq), unit.substr(eq + 1))
                              : liberty::scale_factor(d, factor, comma_list(a.get("tables", "")),
                                                      comma_list(a.get("attributes", "")));
  for (const auto& c : counts) {
    std::cout << "uvix scale: " << c.what;
    if (c.numbers >= 0) std::cout << ": " << c.numbers << (c.numbers == 1 ? " number" : " numbers");
    std::cout << "\n";
  }
  write_library(a.need("o"), d, "uvix scale from " + in);
  return 0;
}

// Peak resident memory of this process so far.
double peak_mb() {
  struct rusage ru;
  getrusage(RUSAGE_SELF, &ru);
  return ru.ru_maxrss / 1024.0;
}

int cmd_roundtrip(const Args& a) {
  if (a.pos.empty()) throw UsageError("roundtrip wants at least one file");
  for (const auto& path : a.pos) readable(path);
  std::string dir = a.get("dir", "build/roundtrip");
  if (fs::exists(dir) && !fs::is_directory(dir)) throw UsageError("--dir " + dir + " is not a folder");
  fs::create_directories(dir);
  size_t failed = 0;
  for (const auto& path : a.pos) {
    std::string written = (fs::path(dir) / (fs::path(path).stem().string() + ".written.lib")).string();
    // Both trees are freed before the next file is read.
    auto r = liberty::roundtrip_file(path, written);
    for (size_t i = 0; i < r.diffs.size() && i < 20; ++i)
      std::cout << path << ": " << r.diffs[i].path << ": " << r.diffs[i].what << "\n";
    char line[512];
    std::snprintf(line, sizeof line,
                  "roundtrip %s bytes=%ld groups=%ld attributes=%ld table_entries=%ld differences=%zu "
                  "read_s=%.3f write_s=%.3f reread_s=%.3f compare_s=%.3f peak_mb=%.0f",
                  fs::path(path).filename().c_str(), r.bytes, r.counts.groups, r.counts.attributes,
                  r.counts.table_entries, r.diffs.size(), r.read_s, r.write_s, r.reread_s, r.compare_s, peak_mb());
    std::cout << line << std::endl;
    if (!r.diffs.empty()) ++failed;
  }
  if (failed) std::cerr << "uvix roundtrip: " << failed << " of " << a.pos.size() << " files differ\n";
  return failed ? 1 : 0;
}

int cmd_compare(const Args& a) {
  if (a.pos.size() != 2) throw UsageError("compare wants two files");
  double rel = a.has("rel") ? decimal(a, "rel", Range::Fraction) : 0;
  auto x = read_liberty(a.pos[0]);
  auto y = read_liberty(a.pos[1]);
  liberty::CompareCounts counts;
  auto diffs = liberty::compare(x, y, &counts, rel);
  for (const auto& d : diffs) std::cout << d.path << ": " << d.what << "\n";
  std::cout << "compared " << counts.groups << " groups, " << counts.attributes << " attributes, "
            << counts.table_entries << " table entries: " << diffs.size() << " differences\n";
  return diffs.empty() ? 0 : 1;
}

// ---- The kit's netlist and the reports

int cmd_kit_runs(const Args& a) {
  writable(a.need("o"));
  auto extracted = char_options(a);
  Inputs in = load_inputs(a);
  auto doc = read_liberty(a.need("kit"));
  header_at(doc, in.h.corner);
  std::string kit_spice = spice::read_text(readable(a.need("kit-netlist")));
  circuit_of(in, extracted);
  std::string run_dir = a.need("run-dir");
  extracted.run_dir = run_dir + "/extracted";

  // The kit's subckt goes to a file of its own, which the fixture includes as it does the extraction.
  std::string kit_text;
  try {
    kit_text = spice::subckt_text(kit_spice, in.cell.name);
  } catch (const std::runtime_error& e) {
    throw UsageError(a.need("kit-netlist") + ": " + e.what());
  }
  fs::create_directories(run_dir);
  std::string kit_path = fs::absolute(run_dir + "/kit-netlist.spice").string();
  write_text(kit_path, kit_text);
  spice::Netlist kit_net = read_netlist(kit_path);
  auto kit = extracted;
  kit.netlist_path = kit_path;
  kit.run_dir = run_dir + "/kit";

  auto runs = validate::kit_runs(doc.library(), in.cell, in.h, kit_net, kit, in.net, extracted, &std::cerr);
  write_text(a.need("o"), validate::kit_runs_csv(runs));
  std::cout << "uvix kit-runs: " << in.cell.name << ": " << runs.size() << " table points, both netlists\n";
  return 0;
}

std::vector<std::string> inputs(const std::vector<std::string>& paths) {
  for (const auto& p : paths) readable(p);
  return paths;
}

std::vector<std::string> input_list(const Args& a, const std::string& name) {
  return inputs(comma_list(a.need(name)));
}

int cmd_report_model(const Args& a) {
  for (const char* out : {"md", "csv", "hist"}) writable(a.need(out));
  std::string model = readable(a.need("model"));
  auto runs = input_list(a, "runs"), measures = input_list(a, "measure");
  std::string command = a.get("command", "uvix report-model"), commit = a.get("commit", "unknown");
  if (a.has("ratio") || a.has("unseen")) {
    writable(cli::share_hist_path(a.need("hist")));
    return cli::report_model_record(model, runs, measures, input_list(a, "ratio"), input_list(a, "unseen"),
                                    a.need("md"), a.need("csv"), a.need("hist"), command, commit);
  }
  return cli::report_model(model, runs, measures, a.need("md"), a.need("csv"), a.need("hist"), command, commit);
}

int cmd_report_xc(const Args& a) {
  for (const std::string& out : {a.need("csv"), a.need("csv") + ".hist", a.need("md")}) writable(out);
  return cli::report_xc(a.need("csv"), a.need("md"), inputs(a.pos), a.get("command", "uvix report-xc"),
                        a.get("commit", "unknown"));
}

int cmd_report_kit_timing(const Args& a) {
  for (const char* out : {"md", "hist"}) writable(a.need(out));
  return cli::report_kit_timing(readable(a.need("reference")), inputs(a.pos), a.need("md"), a.need("hist"),
                                a.get("command", "uvix report-kit-timing"), a.get("commit", "unknown"));
}

int cmd_report_unseen(const Args& a) {
  for (const char* out : {"md", "hist"}) writable(a.need(out));
  return cli::report_unseen(inputs(a.pos), a.need("md"), a.need("hist"), a.need("corners"),
                            a.get("command", "uvix report-unseen"), a.get("commit", "unknown"));
}

// ---- Commands and their usage

const char* kIntro =
    "uvix: cross-current power for sky130_fd_sc_hd cells, and Liberty that OpenSTA and Yosys read\n"
    "\n";

const char* kStepControl =
    "  characterize, point, nominal, circuit and kit-runs take the step control: --method gear|trap\n"
    "      --reltol R --edge-steps N (the largest step is the slower 0-100% edge of input and output over N),\n"
    "      and --converged for the convergence test's settings (reltol a tenth, a quarter of the step)\n";

const char* kExit =
    "\n"
    "Exit status: 0 done, 1 a difference or a miss found (a failed point included), 2 bad input or usage.\n"
    "uvix CMD -h prints the usage of CMD alone.\n";

struct Command {
  const char* name;
  int (*run)(const Args&);
  const char* usage;
  bool steps;  // takes the step control
  bool files;  // takes files without an option
};

const Command kCommands[] = {
    {"header", cmd_header,
     "  uvix header --kit KIT.lib --corner CORNER -o HEADER.json\n"
     "      corner facts of the kit's Liberty header: thresholds, derate, units, conditions, voltage_map;\n"
     "      CORNER must be the kit file's own operating conditions\n",
     false, false},
    {"arcs", cmd_arcs,
     "  uvix arcs --kit KIT.lib --cell CELL -o CELL.json\n"
     "      the kit cell's structure: pins, function, arcs and their side states; no numbers\n",
     false, false},
    {"characterize", cmd_characterize,
     "  uvix characterize --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp\n"
     "                    --models sky130.lib.spice --run-dir DIR --cache DIR --slews NS,... --loads COUNT\n"
     "                    [--load-min PF] -o M.json\n"
     "      one worker: every table point of one cell at one corner through libngspice and the cache;\n"
     "      at least two slews and two loads\n",
     true, false},
    {"point", cmd_point,
     "  uvix point --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
     "             [--run-dir DIR] [--cache DIR] --input PIN --edge rise|fall [--side B=1,...] --slew NS\n"
     "             --load PF [--edge-guess NS]\n"
     "      one event at one point, printed as JSON (benches and tests)\n",
     true, false},
    {"nominal", cmd_nominal,
     "  uvix nominal --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
     "               --run-dir DIR --cache DIR --slews NS,... --measure M.json [--reference REF.json] -o OUT.json\n"
     "      six runs of every arc edge at slews and loads relative to drive, on no index of --slews or of\n"
     "      M.json's loads; every cell but sky130_fd_sc_hd__inv_1 needs that cell's record as --reference\n",
     true, false},
    {"circuit", cmd_circuit,
     "  uvix circuit --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
     "      the circuit text that characterize sends to ngspice\n",
     true, false},
    {"write", cmd_write,
     "  uvix write --header H.json --arcs A.json --measure M.json --bbox CELL.bbox [--model xc_model.json]\n"
     "             -o CELL.lib\n"
     "      one library file for one cell, every number from M.json; with --model, internal power from\n"
     "      the model of record and its attributes\n",
     false, false},
    {"regrid", cmd_regrid,
     "  uvix regrid CELL.lib --slews S1,S2,... --loads L1,L2,... -o OUT.lib\n"
     "      internal power on another grid (library units) from the model's attributes, no ngspice run;\n"
     "      a grid outside the fit's range is refused (exit 2)\n",
     false, true},
    {"write-header", cmd_write_header,
     "  uvix write-header --header H.json --slews COUNT --loads COUNT -o header.lib\n"
     "      the library header from the kit header's facts, its templates COUNT slews by COUNT loads\n"
     "      (two of each at least)\n",
     false, false},
    {"merge", cmd_merge,
     "  uvix merge -o OUT.lib HEADER.lib CELL.lib...\n"
     "      header plus per-cell files (none when the gate left every cell out); a duplicate cell or a\n"
     "      header that differs is an error\n",
     false, true},
    {"compare", cmd_compare,
     "  uvix compare A.lib B.lib [--rel R]\n"
     "      semantic compare; exit 1 when any difference, 2 when a file cannot be read; --rel lets numbers,\n"
     "      in tables and in strings of numbers alike, differ by R of the larger (0 <= R < 1)\n",
     false, true},
    {"roundtrip", cmd_roundtrip,
     "  uvix roundtrip [--dir DIR] FILE.lib...\n"
     "      read, write, read again and compare each file; counts, times and differences a file\n",
     false, true},
    {"edit", cmd_edit,
     "  uvix edit IN.lib -o OUT.lib [--set PATH=VALUE]... [--delete PATH]...\n"
     "      PATH as compare prints it: cell(X)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]\n",
     false, true},
    {"subset", cmd_subset,
     "  uvix subset IN.lib -o OUT.lib --cells NAME|PATTERN,... [--cells-only] | --header-only\n",
     false, true},
    {"scale", cmd_scale,
     "  uvix scale IN.lib -o OUT.lib --factor F [--tables TYPE,...] [--attributes NAME,...]\n"
     "  uvix scale IN.lib -o OUT.lib --unit capacitive_load_unit=1ff|time_unit=1ps|leakage_power_unit=1pW|current_unit=1uA\n"
     "      a factor above 0 on named tables and attributes, or a unit change that rescales every number\n"
     "      in that unit\n",
     false, true},
    {"bench", cmd_bench,
     "  uvix bench unseen --lib LIB.lib --corner CORNER --arcs-dir DIR --netlist-dir DIR --deck decks/cell.sp\n"
     "                   --models LIB --run-dir DIR --cache DIR --seed N --count N [--measure-dir DIR]\n"
     "                   [--cells A,B | --status lib/status.tsv --candidates DIR] [--csv OUT.csv] [--status-rows OUT]\n"
     "                   [--runs-csv OUT.csv] [--ratio-csv OUT.csv]\n"
     "      the written tables against direct ngspice runs at points off every grid and at the table\n"
     "      corners, edge by edge; prints its figures as name = number; --runs-csv keeps each direct\n"
     "      run's charges (q_xc, q_xc_window, q_m, q_state, energy) for the models judged at those points;\n"
     "      the model's crowbar from the attributes at the same points, and the crowbar and Miller ratio\n"
     "      gates at fixed points around each event's peak in its measurement record (--measure-dir).\n"
     "      CORNER must be the library's own. Misses are figures for the gate step and signoff to judge:\n"
     "      the bench exits 1 only when a direct run fails\n"
     "  uvix bench paths --lib LIB.lib --corner CORNER --tcl sta/paths.tcl [--csv OUT.csv]\n"
     "                   [--md OUT.md --command TEXT --commit HASH --sta VERSION] RUNS.json ...\n"
     "      OpenSTA's arrival at out (sta/paths.tcl on the library) against each path's ngspice runs\n"
     "      (uvix path-runs), each input edge and ramp; prints edges, misses (over 10%), worst_pct and\n"
     "      bar_pct as name = number, and exits 0 with misses\n",
     false, true},
    {"path-runs", cmd_path_runs,
     "  uvix path-runs --header HEADER.json --netlist PATH.v --sdc PATH.sdc --netlist-dir DIR --deck decks/path.sp\n"
     "                --models LIB --slews S1,S2 --run-dir DIR --cache DIR -o RUNS.json\n"
     "      the extracted cells wired as the path's structural Verilog, its set_load on the outputs, one\n"
     "      ngspice run an input edge and ramp (slews in the library's time unit, 20-80%) at a 1 ps step\n"
     "      and again at 0.5 ps; the arrival of every net at its delay threshold after in's\n",
     false, false},
    {"fit", cmd_fit,
     "  uvix fit --measure M1.json,M2.json --nominal N1.json,N2.json [--ds output_edge] -o xc_model.json\n"
     "      the reference's Ceff form fitted on the inverters' records, with what it saw and never saw\n",
     false, false},
    {"report-model", cmd_report_model,
     "  uvix report-model --model xc_model.json --runs R.runs.csv,... --measure M.json,... --md OUT.md\n"
     "                    --csv OUT.csv --hist OUT.csv [--ratio R.ratio.csv,... --unseen U.csv,...]\n"
     "                    [--command TEXT] [--commit HASH]\n"
     "      the fitted forms against direct ngspice at the unseen-point bench's points and over the training\n"
     "      grid; with --ratio and --unseen the model of record beside the baseline, its choice and its gates\n",
     false, false},
    {"report-xc", cmd_report_xc,
     "  uvix report-xc --csv OUT.csv --md OUT.md [--command TEXT] [--commit HASH] M.json...\n"
     "      crowbar share of internal energy over the grid, per edge, with its histogram\n",
     false, true},
    {"report-unseen", cmd_report_unseen,
     "  uvix report-unseen --md OUT.md --hist OUT.csv --corners CORNERS [--command TEXT] [--commit HASH]\n"
     "                     UNSEEN.csv...\n"
     "      written tables against direct ngspice per cell, edge and figure, with the share's histogram\n",
     false, true},
    {"kit-runs", cmd_kit_runs,
     "  uvix kit-runs --kit KIT.lib --kit-netlist sky130_fd_sc_hd.spice --header H.json --arcs A.json\n"
     "                --netlist N.spice --deck decks/cell.sp --models LIB --run-dir DIR --cache DIR -o OUT.csv\n"
     "      the kit's own netlist of the cell and the extracted one through the same fixture at the first,\n"
     "      middle and last index points of the kit's timing tables; KIT.lib must be of H.json's corner\n",
     true, false},
    {"report-kit-timing", cmd_report_kit_timing,
     "  uvix report-kit-timing --reference reference.CORNER.csv --md OUT.md --hist OUT.csv [--command TEXT]\n"
     "                         [--commit HASH] KIT_RUNS.csv...\n"
     "      signoff's comparison of delays and slews with the kit's tables, per cell and table, signed,\n"
     "      with the kit netlist's runs beside each table over 10%\n",
     false, true},
};

const Command* find_command(const std::string& name) {
  for (const auto& c : kCommands)
    if (name == c.name) return &c;
  return nullptr;
}

std::string usage_of(const Command& c) { return std::string(c.usage) + (c.steps ? kStepControl : ""); }

std::string full_usage() {
  std::string text = kIntro;
  for (const auto& c : kCommands) {
    text += c.usage;
    if (std::string(c.name) == "circuit") text += kStepControl;
  }
  return text + kExit;
}

// A command takes the options its usage names, and no other.
std::set<std::string> options_of(const Command& c) {
  static const std::regex option("(^|[^-\\w])(--[a-z][a-z-]*|-o)\\b");
  std::string usage = usage_of(c);
  std::set<std::string> names;
  for (std::sregex_iterator it(usage.begin(), usage.end(), option), end; it != end; ++it) {
    std::string o = (*it)[2];
    names.insert(o == "-o" ? "o" : o.substr(2));
  }
  return names;
}

int run(const Command& c, const Args& a) {
  if (a.has("help")) {
    std::cout << usage_of(c);
    return 0;
  }
  auto known = options_of(c);
  for (const auto& [name, value] : a.seq)
    if (!known.count(name)) throw UsageError(c.name + std::string(" takes no ") + cli::option_name(name));
  if (!c.files && !a.pos.empty())
    throw UsageError(c.name + std::string(" takes no file without an option: ") + a.pos[0]);
  return c.run(a);
}

}  // namespace

int main(int argc, char** argv) {
  std::string cmd = argc < 2 ? "" : argv[1];
  if (cmd.empty() || cmd == "--help" || cmd == "-h" || cmd == "help") {
    const Command* c = cmd == "help" && argc == 3 ? find_command(argv[2]) : nullptr;
    std::cout << (c ? usage_of(*c) : full_usage());
    return cmd.empty() ? 2 : 0;
  }
  const Command* command = find_command(cmd);
  if (!command) {
    std::cerr << "uvix: unknown command " << cmd << "\n" << full_usage();
    return 2;
  }
  try {
    return run(*command, cli::parse_args(argc, argv, 2, {"header-only", "cells-only", "converged"}));
  } catch (const liberty::ParseError& e) {
    std::cerr << e.what_line() << "\n";
    return 2;
  } catch (const UsageError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const liberty::OpError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const liberty::SemanticError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const model::ModelError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const json::exception& e) {
    // Every record the tool reads is its input, so a field it lacks is bad input.
    std::cerr << "uvix " << cmd << ": a record lacks a field or holds one of another kind: " << e.what() << "\n";
    return 2;
  } catch (const model::FitError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  } catch (const validate::RunFailed& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  } catch (const validate::BenchError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 2;
  } catch (const characterize::CharacterizeError& e) {
    for (const auto& f : e.failures) std::cerr << "uvix: " << f.cell << " point " << f.point << ": " << f.reason << "\n";
    std::cerr << "uvix " << cmd << ": " << e.what() << "; the cell is not written at this corner\n";
    return 1;
  } catch (const spice::FatalExit& e) {
    // ngspice may not be used again: the session's destructor has closed the library.
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  }
}
