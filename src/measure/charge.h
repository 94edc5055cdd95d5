// Cross-current separation: Q_w over the window, and Q_xc as each stage's maximum flow at every
// instant (Measurement method, sections Separating the cross current and Stages).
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
  std::vector<int> channel_stage;  // one per channel
  std::vector<int> node_stage;     // one per node slot; -1 for a driven pin, which no stage holds
};

// Throws std::runtime_error unless the filing has a slot pair and a stage for each of `channels`
// channels, a stage for each node slot (or -1), every slot and stage in range, or no stage lists
// at all with one stage.
void check_filing(const Filing& f, size_t channels);

// One set of channel flows (currents or charges) filed stage by stage: out of the supply side,
// into the ground side, and the sum of |net flow into each node|. `node` receives each slot's net flow.
void stage_sums(const Filing& f, const std::vector<double>& flows, std::vector<double>& node, std::vector<double>& p,
                std::vector<double>& n, std::vector<double>& abs);

// The crowbar current of each stage at one instant: the largest flow from the supply side to the
// ground side that the stage's channels allow, each channel an edge that carries its own current in
// the direction it flows (Measurement method, section Stages).
class Crowbar {
 public:
  // Throws std::runtime_error for a garbled filing, or a channel that joins two stages or touches a
  // driven pin.
  Crowbar(const Filing& f, size_t channels);
  // ds: each channel's drain-to-source current. Returns the sum over stages; `stage` receives each.
  double operator()(const std::vector<double>& ds, std::vector<double>& stage);
  size_t stages() const { return nets_.size(); }

 private:
  struct Edge {
    int channel, drain, source;  // drain and source as the stage's own node numbers
  };
  struct Net {
    int nodes = 2;  // 0 the supply side, 1 the ground side, then the stage's node slots
    std::vector<Edge> edges;
  };
  std::vector<Net> nets_;
  std::vector<double> residual_;
  std::vector<int> parent_, queue_;
  double flow(const Net& net, const std::vector<double>& ds);
};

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

// One stage's figures over the window, static currents already removed.
struct StageCharge {
  double q_xc = 0;  // the integral of the stage's crowbar flow
  double q_w = 0;   // 1/2 * (channel charge out of VDD + into VSS - sum |dq_n|) over the window
  double q_m = 0;   // q_xc - q_w: the Miller return
};
// channel_q: each channel's drain-to-source charge; flow: each stage's crowbar integral.
std::vector<StageCharge> stage_charges(const Filing& f, const std::vector<double>& channel_q,
                                       const std::vector<double>& flow);

// A current's integral over the window [t0, t_end] less its static value: the before-state's
// static current until the output switches at t_sw, the after-state's since.
double less_static(double integral, double before, double after, double t0, double t_sw, double t_end);

}  // namespace uvix::measure
