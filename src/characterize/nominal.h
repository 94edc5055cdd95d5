// Nominal runs of each arc edge: the drive strength and the nominal point of every event.
#pragma once

#include <array>
#include <nlohmann/json.hpp>
#include <stdexcept>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "liberty/header.h"
#include "spice/netlist.h"

namespace uvix::characterize {

// Library constants, SI units
struct NominalPlan {
  double s_fast = 12.5e-12;
  double s_mid = 0.2e-9;
  double s_slow = 1.2e-9;
  double s_nom = 1.2e-9;  // s_slow
  std::array<double, 2> drive_loads = {3e-15, 25e-15};
  std::array<double, 2> relative_loads = {3e-15, 25e-15};  // times DS
  double l_nom_1 = 3e-15;                                  // L_nom = l_nom_1 * DS
};

inline const std::string kReferenceCell = "sky130_fd_sc_hd__inv_1";

nlohmann::json to_json(const NominalPlan& plan);

// Input that cannot be used
struct NominalInputError : std::runtime_error {
  using std::runtime_error::runtime_error;
};
struct OnIndexError : NominalInputError {
  using NominalInputError::NominalInputError;
};

struct NominalRun {
  std::string role;  // drive, fast, nominal, slow or mid
  double slew = 0, load = 0;
};

// One event's seven runs in order, at its output edge's DS
std::vector<NominalRun> plan_runs(const NominalPlan& plan, double ds);

// Throws OnIndexError when a run's slew or load lies within 0.1% of an index value, and
// NominalInputError when either index is empty or holds a value that is not a positive number.
void check_off_index(const std::vector<NominalRun>& runs, const std::vector<double>& index_slews,
                     const std::vector<double>& table_loads);

// d delay / d load in seconds a farad; throws PointError unless it is positive.
double delay_slope(double delay_light, double load_light, double delay_heavy, double load_heavy);

struct DriveCandidates {
  double output_edge = 0, weaker_network = 0, geometric_mean = 0;
};

// Candidates of one event from its own output edge's DS and that of the other event of the same
// arc and side state; throws NominalInputError unless both are positive.
DriveCandidates drive_candidates(double own, double partner);

// An event's output edge DS, paired with the other input edge of the same side state
struct EdgeDrive {
  std::string input, when;
  bool input_rise = true;
  double ds = 0;
};
// One set an event, in order; throws NominalInputError when an event has no partner or two.
std::vector<DriveCandidates> drive_candidates(const std::vector<EdgeDrive>& events);

// Reference slope by output edge
struct ReferenceSlopes {
  double rise = 0, fall = 0;
  double of(bool output_rise) const { return output_rise ? rise : fall; }
};
// From the reference's nominal record; throws NominalInputError when it is of another cell,
// corner or plan, or holds no or two events of an output edge.
ReferenceSlopes reference_slopes(const nlohmann::json& reference, const std::string& corner,
                                 const NominalPlan& plan);

// Every event's seven runs in one worker session. The reference cell takes no reference record and
// every other cell needs one. Throws CharacterizeError on a failed run, with nothing returned.
nlohmann::json nominal_runs(const Cell& cell, const liberty::HeaderFacts& header, const spice::Netlist& net,
                            const Options& opt, const std::vector<double>& index_slews,
                            const std::vector<double>& table_loads, const nlohmann::json* reference);

}  // namespace uvix::characterize
