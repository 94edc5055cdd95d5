// uvix: the command-line tool. Each subcommand is one arrow of the flow; make drives them.
#include <sys/resource.h>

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
#include "characterize/nominal.h"
#include "characterize/run.h"
#include "characterize/write.h"
#include "cli/report.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "liberty/ops.h"
#include "model/reference.h"
#include "model/record.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "validate/kit_timing.h"
#include "validate/unseen.h"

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
  std::vector<std::pair<std::string, std::string>> seq;  // every option in order, repeats kept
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
      std::string v;
      if (eq != std::string::npos) {
        v = k.substr(eq + 1);
        k = k.substr(0, eq);
      } else if (flags.count(k)) {
        v = "1";
      } else {
        if (i + 1 >= argc) throw UsageError("--" + k + " needs a value");
        v = argv[++i];
      }
      a.opt[k] = v;
      a.seq.emplace_back(k, v);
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

using cli::write_text;

void write_json(const std::string& path, const json& j) { write_text(path, j.dump(1) + "\n"); }

std::vector<double> number_list(const std::string& s, double scale) {
  std::vector<double> v;
  std::stringstream ss(s);
  std::string t;
  while (std::getline(ss, t, ',')) {
    size_t used = 0;
    double x = 0;
    try {
      x = std::stod(t, &used);
    } catch (const std::exception&) {
      throw UsageError("not a number: " + t);
    }
    if (used != t.size() || !std::isfinite(x)) throw UsageError("not a number: " + t);
    v.push_back(x * scale);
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
    "  uvix point ... --input PIN --edge rise|fall [--side B=1,...] --slew NS --load PF [--edge-guess NS]\n"
    "      one event at one point, printed as JSON (benches and tests)\n"
    "  uvix nominal --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
    "               --run-dir DIR --cache DIR --slews NS,... --measure M.json [--reference REF.json] -o OUT.json\n"
    "      six runs of every arc edge at slews and loads relative to drive, on no index of --slews or of\n"
    "      M.json's loads; every cell but sky130_fd_sc_hd__inv_1 needs that cell's record as --reference\n"
    "  characterize, point and nominal take the step control: --method gear|trap --reltol R --edge-steps N\n"
    "      (the largest step is the slower 0-100% edge of input and output over N), and --converged\n"
    "      for the convergence test's settings (reltol a tenth, a quarter of the step)\n"
    "  uvix circuit --header H.json --arcs A.json --netlist N.spice --deck decks/cell.sp --models LIB\n"
    "      the circuit text that characterize sends to ngspice\n"
    "  uvix write --header H.json --arcs A.json --measure M.json --bbox CELL.bbox -o CELL.lib\n"
    "      one library file for one cell, every number from M.json\n"
    "  uvix write ... --model xc_model.json\n"
    "      the same, with internal power from the model of record and its attributes\n"
    "  uvix regrid CELL.lib --slews S1,S2,... --loads L1,L2,... -o OUT.lib\n"
    "      internal power on another grid (library units) from the model's attributes, no ngspice run;\n"
    "      a grid outside the fit's range is refused (exit 2)\n"
    "  uvix write-header --header H.json --slews COUNT --loads COUNT -o header.lib\n"
    "  uvix merge -o OUT.lib HEADER.lib CELL.lib...\n"
    "      header plus per-cell files (none when the gate left every cell out); a duplicate cell or a\n"
    "      header that differs is an error\n"
    "  uvix compare A.lib B.lib [--rel R]\n"
    "      semantic compare; exit 1 when any difference, 2 when a file cannot be read; --rel lets numbers,\n"
    "      in tables and in strings of numbers alike, differ by R of the larger\n"
    "  uvix roundtrip [--dir DIR] FILE.lib...\n"
    "      read, write, read again and compare each file; counts, times and differences a file\n"
    "  uvix edit IN.lib -o OUT.lib [--set PATH=VALUE]... [--delete PATH]...\n"
    "      PATH as compare prints it: cell(X)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]\n"
    "  uvix subset IN.lib -o OUT.lib --cells NAME|PATTERN,... [--cells-only] | --header-only\n"
    "  uvix scale IN.lib -o OUT.lib --factor F [--tables TYPE,...] [--attributes NAME,...]\n"
    "  uvix scale IN.lib -o OUT.lib --unit capacitive_load_unit=1ff|time_unit=1ps|leakage_power_unit=1pW|current_unit=1uA\n"
    "      a factor on named tables and attributes, or a unit change that rescales every number in that unit\n"
    "  uvix bench unseen --lib LIB.lib --corner CORNER --arcs-dir DIR --netlist-dir DIR --deck decks/cell.sp\n"
    "                   --models LIB --run-dir DIR --cache DIR --seed N --count N [--measure-dir DIR]\n"
    "                   [--cells A,B | --status lib/status.tsv --candidates DIR] [--csv OUT.csv] [--status-rows OUT]\n"
    "                   [--runs-csv OUT.csv] [--ratio-csv OUT.csv]\n"
    "      the written tables against direct ngspice runs at points off every grid and at the table\n"
    "      corners, edge by edge; prints its figures as name = number; --runs-csv keeps each direct\n"
    "      run's charges (q_xc, q_xc_window, q_m, q_state, energy) for the models judged at those points;\n"
    "      the model's crowbar from the attributes at the same points, and the crowbar and Miller ratio\n"
    "      gates at fixed points around each event's peak in its measurement record (--measure-dir)\n"
    "  uvix fit --measure M1.json,M2.json --nominal N1.json,N2.json [--ds output_edge] -o xc_model.json\n"
    "      the reference's Ceff form fitted on the inverters' records, with what it saw and never saw\n"
    "  uvix report-model --model xc_model.json --runs R.runs.csv,... --measure M.json,... --md OUT.md\n"
    "                    --csv OUT.csv --hist OUT.csv [--ratio R.ratio.csv,... --unseen U.csv,...]\n"
    "      the fitted forms against direct ngspice at the unseen-point bench's points and over the training\n"
    "      grid; with --ratio and --unseen the model of record beside the baseline, its choice and its gates\n"
    "  uvix report-xc --csv OUT.csv --md OUT.md M.json...\n"
    "      crowbar share of internal energy over the grid, per edge, with its histogram\n"
    "  uvix report-unseen --md OUT.md --hist OUT.csv --corners CORNERS UNSEEN.csv...\n"
    "      written tables against direct ngspice per cell, edge and figure, with the share's histogram\n"
    "  uvix kit-runs --kit KIT.lib --kit-netlist sky130_fd_sc_hd.spice --header H.json --arcs A.json\n"
    "                --netlist N.spice --deck decks/cell.sp --models LIB --run-dir DIR --cache DIR -o OUT.csv\n"
    "      the kit's own netlist of the cell and the extracted one through the same fixture at the first,\n"
    "      middle and last index points of the kit's timing tables\n"
    "  uvix report-kit-timing --reference reference.CORNER.csv --md OUT.md --hist OUT.csv KIT_RUNS.csv...\n"
    "      signoff's comparison of delays and slews with the kit's tables, per cell and table, signed,\n"
    "      with the kit netlist's runs beside each table over 10%\n"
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
  if (a.has("method")) o.method = a.need("method");
  if (a.has("reltol")) o.reltol = std::stod(a.need("reltol"));
  if (a.has("edge-steps")) o.edge_steps = std::stod(a.need("edge-steps"));
  if (a.has("converged")) o = characterize::converged(o);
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
  json m = characterize::characterize(in.cell, in.h, in.net, o, &std::cerr);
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
  if (a.has("edge-guess")) r.edge_guess = std::stod(a.need("edge-guess")) * 1e-9;
  auto p = characterize::measure_points(in.cell, in.h, in.net, o, {r});
  std::cout << p.at(0).dump(1) << "\n";
  return 0;
}

int cmd_nominal(const Args& a) {
  Inputs in = load_inputs(a);
  auto o = char_options(a);
  std::vector<double> index_slews = number_list(a.need("slews"), 1e-9);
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
  if (a.has("model")) {
    json fit = model::read_json(a.need("model"));
    // The model is calibrated at one corner; another needs its scaled model (signoff/pending, plan:corners).
    if (fit.value("corner", "") != h.corner)
      throw UsageError(a.need("model") + ": the model of record is at " + fit.value("corner", "no corner") + ", not " + h.corner);
    if (!fit.contains("record")) throw UsageError(a.need("model") + " holds no model of record");
    const json& record = fit.at("record");
    characterize::PowerModel power{model::read_shapes(record), model::read_events(record, cell.name)};
    d.top.push_back(characterize::cell_library(cell, h, m, characterize::read_area(a.need("bbox")), &power));
    std::cout << "uvix write: " << cell.name << ": internal power from the model of record, " << power.clipped
              << " contributor values below zero written as zero\n";
  } else {
    d.top.push_back(characterize::cell_library(cell, h, m, characterize::read_area(a.need("bbox"))));
  }
  write_text(a.need("o"), "/* Generated by uvix write from UVIX's own ngspice runs; do not edit. */\n" + liberty::write(d));
  return 0;
}

int cmd_regrid(const Args& a) {
  if (a.pos.size() != 1) throw UsageError("regrid wants one library file");
  liberty::Document d = liberty::parse_file(a.pos[0]);
  liberty::Node& library = d.library();
  std::string lib_name = library.group_name(), prefix = "uvix_sky130_fd_sc_hd__";
  if (lib_name.rfind(prefix, 0) != 0) throw UsageError(a.pos[0] + " is not a library UVIX wrote: " + lib_name);
  auto h = liberty::read_header(library, lib_name.substr(prefix.size()));
  std::vector<double> slews = number_list(a.need("slews"), h.time_scale), loads = number_list(a.need("loads"), h.cap_scale);
  int clipped = characterize::regrid(library, h, slews, loads);
  write_text(a.need("o"), "/* Generated by uvix regrid from the model of record's attributes in " + a.pos[0] +
                              "; do not edit. */\n" + liberty::write(d));
  std::cout << "uvix regrid: " << slews.size() << " x " << loads.size() << " internal power tables, " << clipped
            << " contributor values below zero written as zero\n";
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

std::vector<std::string> comma_list(const std::string& s) {
  std::vector<std::string> out;
  std::stringstream ss(s);
  std::string t;
  while (std::getline(ss, t, ','))
    if (!t.empty()) out.push_back(t);
  return out;
}

// What an operation wrote says so on its first line.
void write_library(const std::string& path, const liberty::Document& d, const std::string& made_by) {
  write_text(path, "/* Written by " + made_by + "; do not edit. */\n" + liberty::write(d));
}

std::string one_input(const Args& a, const char* cmd) {
  if (a.pos.size() != 1) throw UsageError(std::string(cmd) + " wants one input file");
  return a.pos[0];
}

int cmd_fit(const Args& a) {
  std::vector<json> measures, nominals;
  for (const auto& path : comma_list(a.need("measure"))) measures.push_back(model::read_json(path));
  for (const auto& path : comma_list(a.need("nominal"))) nominals.push_back(model::read_json(path));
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
  if (a.pos.empty()) throw UsageError("merge wants a header and its cell files");
  liberty::Document header = liberty::parse_file(a.pos[0]);
  std::vector<liberty::Document> files;
  files.reserve(a.pos.size() - 1);
  for (size_t i = 1; i < a.pos.size(); ++i) files.push_back(liberty::parse_file(a.pos[i]));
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
  std::ifstream f(path);
  if (!f) throw UsageError("cannot read " + path);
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

int cmd_bench(const Args& a) {
  if (a.pos.size() != 1 || a.pos[0] != "unseen") throw UsageError("bench takes one bench: unseen");
  std::string lib_path = a.need("lib"), corner = a.need("corner");
  liberty::Document doc = liberty::parse_file(lib_path);
  std::uint64_t seed = std::stoull(a.need("seed"));
  int count = std::stoi(a.need("count"));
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

  const std::string deck = spice::read_text(a.need("deck"));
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
      if (!a.has("candidates")) throw UsageError(lib_path + ": no cell " + name);
      std::string path = a.need("candidates") + "/" + name + ".lib";
      candidate = liberty::parse_file(path);
      from = &candidate;
      std::cout << "# " << name << ": not in " << lib_path << ", judged from " << path << "\n";
    }
    const liberty::Node& library = from->library();
    liberty::HeaderFacts units = liberty::read_header(library, corner);
    auto structure = characterize::cell_from_json(read_json(a.need("arcs-dir") + "/" + name + ".json"));
    spice::Netlist net;
    std::string netlist = a.need("netlist-dir") + "/" + name + ".spice";
    try {
      net = spice::read_netlist(netlist);
    } catch (const std::runtime_error& e) {
      throw UsageError(e.what());
    }
    characterize::Options o;
    o.deck_template = deck;
    o.model_lib = a.need("models");
    o.netlist_path = fs::absolute(netlist).string();
    o.run_dir = a.need("run-dir") + "/" + name;
    o.cache_dir = a.need("cache");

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

int cmd_edit(const Args& a) {
  std::string in = one_input(a, "edit");
  liberty::Document d = liberty::parse_file(in);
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
  std::string in = one_input(a, "subset");
  liberty::Document d = liberty::parse_file(in);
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
  std::string in = one_input(a, "scale");
  liberty::Document d = liberty::parse_file(in);
  std::vector<liberty::ScaleCount> counts;
  if (a.has("unit")) {
    if (a.has("factor")) throw UsageError("scale takes --unit or --factor, not both");
    std::string u = a.need("unit");
    auto eq = u.find('=');
    if (eq == std::string::npos) throw UsageError("--unit wants NAME=UNIT, e.g. capacitive_load_unit=1ff");
    counts = liberty::scale_unit(d, u.substr(0, eq), u.substr(eq + 1));
  } else {
    double f;
    try {
      size_t used = 0;
      f = std::stod(a.need("factor"), &used);
      if (used != a.need("factor").size()) throw std::invalid_argument("trailing text");
    } catch (const std::exception&) {
      throw UsageError("--factor is not a number: " + a.need("factor"));
    }
    counts = liberty::scale_factor(d, f, comma_list(a.get("tables", "")), comma_list(a.get("attributes", "")));
  }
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
  std::string dir = a.get("dir", "build/roundtrip");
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

int cmd_kit_runs(const Args& a) {
  Inputs in = load_inputs(a);
  auto extracted = char_options(a);
  std::string run_dir = a.need("run-dir");
  extracted.run_dir = run_dir + "/extracted";

  // The kit's subckt goes to a file of its own, which the fixture includes as it does the extraction.
  std::string kit_text = spice::subckt_text(spice::read_text(a.need("kit-netlist")), in.cell.name);
  fs::create_directories(run_dir);
  std::string kit_path = fs::absolute(run_dir + "/kit-netlist.spice").string();
  write_text(kit_path, kit_text);
  spice::Netlist kit_net = spice::read_netlist(kit_path);
  auto kit = extracted;
  kit.netlist_path = kit_path;
  kit.run_dir = run_dir + "/kit";

  auto doc = liberty::parse_file(a.need("kit"));
  auto runs = validate::kit_runs(doc.library(), in.cell, in.h, kit_net, kit, in.net, extracted, &std::cerr);
  write_text(a.need("o"), validate::kit_runs_csv(runs));
  std::cout << "uvix kit-runs: " << in.cell.name << ": " << runs.size() << " table points, both netlists\n";
  return 0;
}

int cmd_compare(const Args& a) {
  if (a.pos.size() != 2) throw UsageError("compare wants two files");
  auto x = liberty::parse_file(a.pos[0]);
  auto y = liberty::parse_file(a.pos[1]);
  liberty::CompareCounts counts;
  double rel = 0;
  if (a.has("rel")) {
    const std::string& t = a.need("rel");
    auto v = number_list(t, 1.0);
    if (v.size() != 1 || v[0] < 0 || v[0] >= 1) throw UsageError("--rel wants one number from 0 to below 1: " + t);
    rel = v[0];
  }
  auto diffs = liberty::compare(x, y, &counts, rel);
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
    Args a = parse_args(argc, argv, 2, {"help", "header-only", "cells-only", "converged"});
    if (a.has("help")) {
      std::cout << kUsage;
      return 0;
    }
    if (cmd == "header") return cmd_header(a);
    if (cmd == "arcs") return cmd_arcs(a);
    if (cmd == "characterize") return cmd_characterize(a);
    if (cmd == "point") return cmd_point(a);
    if (cmd == "nominal") return cmd_nominal(a);
    if (cmd == "fit") return cmd_fit(a);
    if (cmd == "report-model") {
      if (a.has("ratio") || a.has("unseen"))
        return cli::report_model_record(a.need("model"), comma_list(a.need("runs")), comma_list(a.need("measure")),
                                        comma_list(a.need("ratio")), comma_list(a.need("unseen")), a.need("md"),
                                        a.need("csv"), a.need("hist"), a.get("command", "uvix report-model"),
                                        a.get("commit", "unknown"));
      return cli::report_model(a.need("model"), comma_list(a.need("runs")), comma_list(a.need("measure")),
                               a.need("md"), a.need("csv"), a.need("hist"),
                               a.get("command", "uvix report-model"), a.get("commit", "unknown"));
    }
    if (cmd == "circuit") return cmd_circuit(a);
    if (cmd == "write") return cmd_write(a);
    if (cmd == "write-header") return cmd_write_header(a);
    if (cmd == "regrid") return cmd_regrid(a);
    if (cmd == "merge") return cmd_merge(a);
    if (cmd == "compare") return cmd_compare(a);
    if (cmd == "roundtrip") return cmd_roundtrip(a);
    if (cmd == "edit") return cmd_edit(a);
    if (cmd == "subset") return cmd_subset(a);
    if (cmd == "scale") return cmd_scale(a);
    if (cmd == "bench") return cmd_bench(a);
    if (cmd == "report-xc")
      return cli::report_xc(a.need("csv"), a.need("md"), a.pos, a.get("command", "uvix report-xc"), a.get("commit", "unknown"));
    if (cmd == "kit-runs") return cmd_kit_runs(a);
    if (cmd == "report-kit-timing")
      return cli::report_kit_timing(a.need("reference"), a.pos, a.need("md"), a.need("hist"),
                                    a.get("command", "uvix report-kit-timing"), a.get("commit", "unknown"));
    if (cmd == "report-unseen")
      return cli::report_unseen(a.pos, a.need("md"), a.need("hist"), a.need("corners"),
                                a.get("command", "uvix report-unseen"), a.get("commit", "unknown"));
    std::cerr << "uvix: unknown command " << cmd << "\n" << kUsage;
    return 2;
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
  } catch (const model::FitError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
  } catch (const validate::BenchError& e) {
    std::cerr << "uvix " << cmd << ": " << e.what() << "\n";
    return 1;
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
