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

// Where each channel's drain and source charge goes: a node slot (0..nodes-1), the supply side or
// the ground side; and the channel-connected stage of each channel and node (Measurement method,
// section Stages). Empty stage lists put everything in one stage.
struct Filing {
  static constexpr int kSupply = -1, kGround = -2;
  std::vector<int> drain, source;  // one per channel
  std::vector<std::string> names;  // one per node slot: cell nodes, driven pins among them
  int stages = 1;
  std::vector<int> channel_stage;    // one per channel
  std::vector<int> node_stage;       // one per node slot; -1 for a driven pin, which no stage holds
  std::vector<char> both_networks;   // one per node slot: pfet and nfet channels both touch it
};

// Throws std::runtime_error unless the filing has a slot pair and a stage for each of `channels`
// channels, a stage for each node slot (or -1), every slot and stage in range, or no stage lists
// at all with one stage.
void check_filing(const Filing& f, size_t channels);

// One set of channel flows (currents or charges) filed stage by stage: out of the supply side,
// into the ground side, and the sum of |net flow into each node|. `node` receives each slot's net flow.
void stage_sums(const Filing& f, const std::vector<double>& flows, std::vector<double>& node, std::vector<double>& p,
                std::vector<double>& n, std::vector<double>& abs);

// The separation at one instant, from each channel's drain-to-source current.
struct Instant {
  double p = 0, n = 0;   // channel current out of the supply side, into the ground side
  double sum_abs = 0;    // sum over nodes of |net channel current into the node|
  double x = 0;          // the sum over stages of max(0, 1/2 * (p_s + n_s - sum_abs_s))
};
// node_currents, when given, receives each node's net channel current; stage_x each stage's
// clamped crossing current.
Instant instant(const Filing& f, const std::vector<double>& ds_currents, std::vector<double>* node_currents = nullptr,
                std::vector<double>* stage_x = nullptr);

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

// One stage's figures from the time-resolved integrals, static currents already removed.
struct StageCharge {
  double q_instant = 0;    // integral of the stage's clamped crossing current
  double glitch = 0;       // charge that nodes touched by both networks took and gave back
  double one_network = 0;  // the same on nodes of one network only: never crowbar, left out
  double q_xc = 0;         // q_instant + glitch
  double q_w = 0;          // 1/2 * (channel charge out of VDD + into VSS - sum |dq_n|) over the window
  double q_m = 0;          // q_xc - q_w: the Miller return
  int glitch_nodes = 0;    // nodes of both networks whose share of the glitch exceeds the floor
};
// channel_q: each channel's drain-to-source charge; instant: each stage's crossing integral;
// node_abs: each node slot's integral of |net channel current|.
std::vector<StageCharge> stage_charges(const Filing& f, const std::vector<double>& channel_q,
                                       const std::vector<double>& instant, const std::vector<double>& node_abs,
                                       double floor = 0.01e-15);

// A current's integral over the window [t0, t_end] less its static value: the before-state's
// static current until the output switches at t_sw, the after-state's since.
double less_static(double integral, double before, double after, double t0, double t_sw, double t_end);

}  // namespace uvix::measure
