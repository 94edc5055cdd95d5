#include "measure/charge.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace uvix::measure {

namespace {
bool in(const std::vector<std::string>& v, const std::string& s) { return std::find(v.begin(), v.end(), s) != v.end(); }
}  // namespace

void add_channels(ChargeSet& set, const std::vector<ChannelCharge>& channels,
                  const std::vector<std::string>& supply_nodes, const std::vector<std::string>& ground_nodes,
                  const std::vector<std::string>& driven_nodes) {
  auto file = [&](const std::string& node, double into) {
    if (in(supply_nodes, node)) set.ch_p -= into;
    else if (in(ground_nodes, node)) set.ch_n += into;
    else if (in(driven_nodes, node)) set.ch_driven += into;
    else set.dq[node] += into;
  };
  for (const auto& c : channels) {
    file(c.drain, -c.q_ds);
    file(c.source, c.q_ds);
  }
}

void check_filing(const Filing& f, size_t channels) {
  auto fail = [](const std::string& why) { throw std::runtime_error("the filing is garbled: " + why); };
  if (f.drain.size() != channels || f.source.size() != channels) fail("a slot pair is needed for each channel");
  int slots = static_cast<int>(f.names.size());
  for (size_t k = 0; k < channels; ++k)
    for (int slot : {f.drain[k], f.source[k]})
      if (slot != Filing::kSupply && slot != Filing::kGround && (slot < 0 || slot >= slots))
        fail("channel " + std::to_string(k) + " names slot " + std::to_string(slot));
  if (f.stages < 1) fail("no stage");
  bool plain = f.channel_stage.empty() && f.node_stage.empty() && f.both_networks.empty();
  if (plain) {
    if (f.stages != 1) fail(std::to_string(f.stages) + " stages and no stage lists");
    return;
  }
  if (f.channel_stage.size() != channels) fail("a stage is needed for each channel");
  if (f.node_stage.size() != f.names.size() || f.both_networks.size() != f.names.size())
    fail("a stage and a network mark are needed for each node slot");
  for (int s : f.channel_stage)
    if (s < 0 || s >= f.stages) fail("a channel in stage " + std::to_string(s) + " of " + std::to_string(f.stages));
  for (int s : f.node_stage)
    if (s < -1 || s >= f.stages) fail("a node in stage " + std::to_string(s) + " of " + std::to_string(f.stages));
}

void stage_sums(const Filing& f, const std::vector<double>& flows, std::vector<double>& node, std::vector<double>& p,
                std::vector<double>& n, std::vector<double>& abs) {
  size_t stages = static_cast<size_t>(std::max(f.stages, 1));
  node.assign(f.names.size(), 0.0);
  p.assign(stages, 0.0);
  n.assign(stages, 0.0);
  abs.assign(stages, 0.0);
  for (size_t k = 0; k < flows.size(); ++k) {
    int s = f.channel_stage.empty() ? 0 : f.channel_stage[k];
    for (int end = 0; end < 2; ++end) {
      int slot = end ? f.source[k] : f.drain[k];
      double into = end ? flows[k] : -flows[k];
      if (slot == Filing::kSupply) p[s] -= into;
      else if (slot == Filing::kGround) n[s] += into;
      else node[slot] += into;
    }
  }
  for (size_t k = 0; k < node.size(); ++k) {
    int s = f.node_stage.empty() ? 0 : f.node_stage[k];
    if (s >= 0) abs[s] += std::fabs(node[k]);
  }
}

Instant instant(const Filing& f, const std::vector<double>& ds, std::vector<double>* out, std::vector<double>* stage_x) {
  // Buffers kept a thread, so that the probe allocates nothing a time point.
  thread_local std::vector<double> local_node, local_x, p, n, abs;
  std::vector<double>& node = out ? *out : local_node;
  std::vector<double>& x = stage_x ? *stage_x : local_x;
  stage_sums(f, ds, node, p, n, abs);
  Instant r;
  x.resize(p.size());
  for (size_t s = 0; s < p.size(); ++s) {
    r.p += p[s];
    r.n += n[s];
    r.sum_abs += abs[s];
    x[s] = std::max(0.0, 0.5 * (p[s] + n[s] - abs[s]));
    r.x += x[s];
  }
  return r;
}

std::vector<StageCharge> stage_charges(const Filing& f, const std::vector<double>& channel_q,
                                       const std::vector<double>& instant, const std::vector<double>& node_abs,
                                       double floor) {
  check_filing(f, channel_q.size());
  std::vector<double> dq, p, n, abs;
  stage_sums(f, channel_q, dq, p, n, abs);
  if (instant.size() != p.size()) throw std::runtime_error("a crossing integral is needed for each stage");
  if (node_abs.size() != dq.size()) throw std::runtime_error("an integral of |i| is needed for each node");
  std::vector<StageCharge> out(p.size());
  std::vector<double> glitch(p.size(), 0.0), one_network(p.size(), 0.0);
  for (size_t k = 0; k < dq.size(); ++k) {
    int s = f.node_stage.empty() ? 0 : f.node_stage[k];
    if (s < 0) continue;
    // Charge the node took and gave back: what |i| integrates beyond the net change. Clamped a node,
    // so that one node's static-current residue cannot offset another's glitch.
    double g = std::max(0.0, 0.5 * (node_abs[k] - std::fabs(dq[k])));
    bool both = f.both_networks.empty() || f.both_networks[k];
    (both ? glitch : one_network)[s] += g;
    if (both && g > floor) ++out[s].glitch_nodes;
  }
  for (size_t s = 0; s < out.size(); ++s) {
    StageCharge& c = out[s];
    c.q_instant = instant[s];
    c.glitch = glitch[s];
    c.one_network = one_network[s];
    c.q_xc = c.q_instant + c.glitch;
    c.q_w = 0.5 * (p[s] + n[s] - abs[s]);
    c.q_m = c.q_xc - c.q_w;
  }
  return out;
}

double balance_tolerance(double scale) { return std::max(kBalanceShare * std::fabs(scale), kBalanceFloor); }

Separation separate(const ChargeSet& s) {
  Separation r;
  double sum_dq = 0;
  for (const auto& [n, q] : s.dq) {
    sum_dq += q;
    r.sum_abs_dq += std::fabs(q);
  }
  // The charges stored on the supply sides are what the sources gave beyond the channels.
  r.dq_p = s.q_p - s.ch_p;
  r.dq_n = s.ch_n - s.q_n;
  r.q_xc = 0.5 * ((s.q_p - r.dq_p) + (s.q_n + r.dq_n) - r.sum_abs_dq);

  r.channel_residual = (s.ch_p - s.ch_n) - sum_dq;  // a channel on a driven pin shows here
  r.channel_tolerance = balance_tolerance(std::max(std::fabs(s.ch_p), std::fabs(s.ch_n)));
  r.source_residual = s.q_p + s.q_drive - s.q_n - s.q_load;
  r.source_tolerance = balance_tolerance(
      std::max({std::fabs(s.q_p), std::fabs(s.q_n), std::fabs(s.q_drive), std::fabs(s.q_load)}));
  r.balanced = std::fabs(r.channel_residual) <= r.channel_tolerance &&
               std::fabs(r.source_residual) <= r.source_tolerance;
  return r;
}

double less_static(double integral, double before, double after, double t0, double t_sw, double t_end) {
  if (!(t0 <= t_sw && t_sw <= t_end)) throw std::runtime_error("the switching time lies outside the window");
  return integral - before * (t_sw - t0) - after * (t_end - t_sw);
}

}  // namespace uvix::measure
