// Timed paths: OpenSTA's arrival on the merged library against one ngspice run of the extracted
// cells wired as the path (Proof, section Timed paths).
#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

#include "liberty/header.h"
#include "spice/netlist.h"
#include "validate/table.h"  // BenchError

namespace uvix::validate {

// ---- The path: structural Verilog and its loads

struct PathInstance {
  std::string name, cell;
  std::vector<std::pair<std::string, std::string>> pins;  // pin, net
  int line = 0;
};

// One module of cell instances with named connections. The path runs from the input `in` to the
// output `out`; other outputs carry side loads.
struct PathNetlist {
  std::string file, module;
  std::vector<std::string> inputs, outputs, wires;
  std::vector<PathInstance> instances;
  std::vector<std::string> nets() const;  // every net a pin touches, in first-use order
};

// module, input, output, wire, instances with .PIN(NET) and endmodule; // comments. Anything else,
// an undeclared net, a net no instance drives or two drivers throw BenchError with file:line.
PathNetlist parse_path_verilog(const std::string& text, const std::string& file);

// `set_load VALUE [get_ports NAME]` or `[get_ports {A B}]`, in the library's capacitance unit; #
// comments. Any other line, a port given twice or a port that is not an output throws BenchError.
std::map<std::string, double> parse_path_loads(const std::string& text, const std::string& file,
                                               const PathNetlist& net);

// ---- ngspice: the path's circuit and its runs

struct PathDeck {
  std::string tmpl, deck_path;  // decks/path.sp and its name in messages
  std::vector<std::string> model_lines;  // the corner's section of the combined model library
  std::map<std::string, std::string> netlists;  // cell -> extracted netlist path
  std::map<std::string, std::string> include_as;  // cell -> the .include's text, where not the path
  std::string options;          // the characteriser's .options line
};

// The deck filled: each instance's ports in its subckt's order, VPWR and VPB on vpwr, VGND and VNB on
// vgnd, the ramp source on `in`, a capacitor on each loaded output (farad), a .save of every net.
std::string path_circuit(const PathNetlist& net, const std::map<std::string, double>& loads_farad,
                         const liberty::HeaderFacts& h, const PathDeck& deck);

// Each net's delay-threshold crossing after the input's, seconds, for one input edge and ramp.
struct PathRun {
  double slew = 0;  // seconds, the library's slew thresholds
  bool input_rise = true;
  std::map<std::string, double> arrival;
};

// Every net must cross its threshold exactly once; the run at the step and at half of it must agree
// on every arrival within 0.1% or 0.1 ps. Throws RunFailed (unseen.h) on a failed or unsettled run.
// A record in the cache (spice/cache.h) under the keyed circuit (the circuit with each netlist named
// by its text's SHA-256, never its path, so that a copy of the tree finds it), the runs' settings,
// the models' identity, ngspice's version and the code's is taken as it stands.
struct PathRunOptions {
  std::string run_dir, cache_dir, models_identity, keyed_circuit;
  double step = 1e-12, tstop = 3e-9, t0 = 20e-12;
};
std::vector<PathRun> run_path(const std::string& circuit, const PathNetlist& net, const liberty::HeaderFacts& h,
                              const std::vector<double>& slews, const PathRunOptions& opt, std::string* version = nullptr,
                              bool* cached = nullptr);

// Agreement of two arrivals at the step and half of it.
bool steps_agree(double coarse, double fine);

// ---- OpenSTA: its report of each input edge and ramp

struct StaPin {
  std::string pin, net;
  double arrival = 0;  // seconds
};

struct StaPath {
  double slew = 0;  // library time units, as set_input_transition was given
  bool input_rise = true;
  std::vector<StaPin> pins;  // startpoint to endpoint
};

// The output of sta/paths.tcl: a line `uvix-path slew S edge rise|fall` before each report_checks
// -format json. A warning or error line, a marker without its report, a report without one check
// ending at `out`, or any other line throws BenchError.
std::vector<StaPath> parse_sta_paths(const std::string& text);

// Runs `sta -no_init -no_splash -exit TCL` with LIB, NETLIST, TOP, SDC and SLEWS in its environment;
// a missing sta, a non-zero exit or an unreadable report throws BenchError.
std::string run_sta(const std::string& tcl, const std::string& lib, const std::string& verilog,
                    const std::string& top, const std::string& sdc, const std::vector<double>& slews_lib);

// ---- The judgement

struct PathEdge {
  std::string path;
  double slew = 0;  // library time units
  bool input_rise = true;
  double spice = 0, sta = 0;  // seconds from in to out
  double error_pct() const { return 100 * (sta - spice) / spice; }
};

struct PathFigures {
  int edges = 0, misses = 0;
  double worst_pct = 0;  // greatest |error|, signed as found
  std::string worst;     // the edge that holds it, the first of equal ones
};

// An edge misses when |error| is over bar_pct.
PathFigures judge_paths(const std::vector<PathEdge>& edges, double bar_pct);

std::string edge_name(const PathEdge& e);  // P1 rise 0.02

// The report: every edge, its error and their histogram in 2.5% bins from -10% to +10% with one bin
// each side beyond, and the figures, with the command and commit that made it.
std::string paths_report(const std::vector<PathEdge>& edges, const PathFigures& f, double bar_pct,
                         const std::string& command, const std::string& commit, const std::string& sta);

// The histogram's bin of an error in percent: 0 below -10, 1 to 8 the 2.5% steps, 9 above +10.
int error_bin(double pct);

}  // namespace uvix::validate
