// Cross-current separation: Q_w over the window, and Q_xc resolved in time and clamped at zero, as
// Measurement method, section Separating the cross current, gives them.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace uvix::measure {

struct ChargeSet {
  double q_p = 0;      // charge that VPWR and VPB deliver over the window, static current removed
  double q_n = 0;      // charge that VGND and VNB take
  double q_drive = 0;  // charge that the sources on the driven pins deliver
  double q_load = 0;   // charge that the load capacitors take to ground
  double ch_p = 0;     // channel charge out of the supply-side nodes
  double ch_n = 0;     // channel charge into the ground-side nodes
  double ch_driven = 0;  // channel charge into driven pins: none in a CMOS gate, so it unbalances the set
  std::map<std::string, double> dq;  // net channel charge into each other node of the cell
};

// One transistor's channel charge from its drain node to its source node (negative when it ran the other way).
struct ChannelCharge {
  std::string drain, source;
  double q_ds = 0;
};

// Files each channel charge under its nodes: supply side, ground side, driven pin or cell node.
void add_channels(ChargeSet& set, const std::vector<ChannelCharge>& channels,
                  const std::vector<std::string>& supply_nodes, const std::vector<std::string>& ground_nodes,
                  const std::vector<std::string>& driven_nodes);

// Where each channel's drain and source charge goes: a node slot (0..nodes-1), the supply side or the ground side.
struct Filing {
  static constexpr int kSupply = -1, kGround = -2;
  std::vector<int> drain, source;  // one per channel
  std::vector<std::string> names;  // one per node slot: cell nodes, driven pins among them
};

// The separation at one instant, from each channel's drain-to-source current.
struct Instant {
  double p = 0, n = 0;   // channel current out of the supply side, into the ground side
  double sum_abs = 0;    // sum over nodes of |net channel current into the node|
  double x = 0;          // max(0, 1/2 * (p + n - sum_abs))
};
// node_currents, when given, receives each node's net channel current.
Instant instant(const Filing& f, const std::vector<double>& ds_currents, std::vector<double>* node_currents = nullptr);

struct Separation {
  double dq_p = 0, dq_n = 0;  // charge stored on the supply and ground sides
  double q_xc = 0;
  double sum_abs_dq = 0;
  double channel_residual = 0;  // (ch_p - ch_n) - sum dq: every channel filed under a node
  double source_residual = 0;   // q_p + q_drive - q_n - q_load: every source integrated over the window
  double channel_tolerance = 0, source_tolerance = 0;
  bool balanced = false;
};

// 1% of the larger side, or 0.05 fC, whichever is larger.
double balance_tolerance(double scale);
constexpr double kBalanceFloor = 0.05e-15;
constexpr double kBalanceShare = 0.01;

Separation separate(const ChargeSet& s);

// Q_xc from the time-resolved integrals: integral of the instant crossing current, of the sum of
// |node currents|, and the nodes' net charges (in ChargeSet::dq). Static currents already removed.
struct CrossCurrent {
  double q_xc = 0;       // the crossing integral plus the glitch charge
  double q_instant = 0;  // integral of the instant crossing current
  double glitch = 0;     // G: charge that nodes took and gave back
  int glitch_nodes = 0;  // nodes whose share of G exceeds the floor
};
CrossCurrent cross_current(double instant_integral, double sum_abs_integral, const std::map<std::string, double>& dq,
                           const std::map<std::string, double>& abs_integrals, double floor = 0.01e-15);

// A current's integral over the window [t0, t_end] less its static value: the before-state's
// static current until the output switches at t_sw, the after-state's since.
double less_static(double integral, double before, double after, double t0, double t_sw, double t_end);

}  // namespace uvix::measure
