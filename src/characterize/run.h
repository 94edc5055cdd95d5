// The run plan of one (cell, corner) and its worker: one circuit, every point a foreground run
// after `alter`, results through the cache.
#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/progress.h"
#include "liberty/header.h"
#include "spice/netlist.h"

namespace uvix::characterize {

struct Options {
  std::string deck_template;  // text of decks/cell.sp
  std::string deck_path = "decks/cell.sp";  // its name in messages
  std::string model_lib;      // the kit's combined sky130.lib.spice
  std::string netlist_path;   // build/extracted/CELL.spice
  std::string run_dir;        // this worker's own folder
  std::string cache_dir;      // build/cache
  std::vector<double> slews;  // table index_1, seconds
  int load_count = 10;        // table index_2 points, from load_min to the sized maximum
  double load_min = 0.5e-15;  // farad
  double sizing_loads[2] = {10e-15, 50e-15};  // first guesses for the load where the slowest edge meets max_transition
  double t0 = 10e-12;         // the input ramp's start
  int max_doublings = 6;      // of the stop time, before a point that never settles fails
  double settle_volts = 1e-4;     // each node within this share of VDD of its DC after-state
  double settle_charge = 0.01e-15;  // and each supply's remaining tail charge under this (coulomb)
  double leakage_gmin = 1e-18;  // leakage operating points: the solver's shunt adds under 0.02% (Measurement method, section Leakage)
  // Step control: the largest step is the slower of the input ramp and the output edge (both
  // 0-100%) over edge_steps, never a share of the window.
  std::string method = "gear";
  double reltol = 1e-5;
  double edge_steps = 100;
  double step_slack = 1.25;  // a guessed edge this much longer than the measured one runs again
  int max_failures = 20;      // failed points printed before the worker stops
  // Pin capacitance for timing: the window capacitance's mean over the index slews up to this
  // (Measurement method, section Pin capacitance).
  double pin_cap_slew_most = 0.4e-9;

  std::string options_line() const;
};

// The settings that the convergence test holds the table's figures to: reltol a tenth, a quarter of the step.
Options converged(Options opt);

// A point that failed: no default, no neighbour's value.
struct PointFailure {
  std::string cell, point, reason;
};

class CharacterizeError : public std::runtime_error {
 public:
  CharacterizeError(std::vector<PointFailure> f);
  std::vector<PointFailure> failures;
};

// Runs every point of the cell and returns the measurement record (SI units). Throws CharacterizeError listing the
// failed points, or spice::FatalExit when ngspice asked to exit.
nlohmann::json characterize(const Cell& cell, const liberty::HeaderFacts& header, const spice::Netlist& net,
                            const Options& opt, std::ostream* progress = nullptr);

// Events at single points, for benches and tests, in one session: the figures that
// characterize() stores for each.
struct PointRequest {
  std::string input;
  bool input_rise = true;
  std::map<std::string, bool> side;
  double slew = 0, load = 0;  // seconds, farad
  double edge_guess = 0;      // expected 0-100% output edge, seconds; 0 takes the input ramp
  double settle_guess = 0;    // stop time after the ramp, seconds; 0 takes 1 ns
};
std::vector<nlohmann::json> measure_points(const Cell& cell, const liberty::HeaderFacts& header,
                                           const spice::Netlist& net, const Options& opt,
                                           const std::vector<PointRequest>& points, Progress* progress = nullptr);

// The mean of the window capacitances (slew, farad) whose slew is at most slew_most; std::runtime_error
// when none is.
double timing_capacitance(const std::vector<std::pair<double, double>>& by_slew, double slew_most);

// The circuit text that characterize() sends, for the batch second simulation.
std::string circuit_text(const Cell& cell, const liberty::HeaderFacts& header, const spice::Netlist& net,
                         const Options& opt);

}  // namespace uvix::characterize
