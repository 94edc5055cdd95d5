#include "measure/charge.h"

#include <algorithm>
#include <cmath>
#include <limits>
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
  bool plain = f.channel_stage.empty() && f.node_stage.empty();
  if (plain) {
    if (f.stages != 1) fail(std::to_string(f.stages) + " stages and no stage lists");
    return;
  }
  if (f.channel_stage.size() != channels) fail("a stage is needed for each channel");
  if (f.node_stage.size() != f.names.size()) fail("a stage is needed for each node slot");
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

Crowbar::Crowbar(const Filing& f, size_t channels) {
  check_filing(f, channels);
  nets_.resize(static_cast<size_t>(f.stages));
  std::vector<int> local(f.names.size(), -1);
  for (size_t k = 0; k < f.names.size(); ++k) {
    int s = f.node_stage.empty() ? 0 : f.node_stage[k];
    if (s >= 0) local[k] = nets_[s].nodes++;
  }
  size_t largest = 2;
  for (size_t k = 0; k < channels; ++k) {
    int s = f.channel_stage.empty() ? 0 : f.channel_stage[k];
    auto end = [&](int slot) {
      if (slot == Filing::kSupply) return 0;
      if (slot == Filing::kGround) return 1;
      int stage = f.node_stage.empty() ? 0 : f.node_stage[slot];
      if (stage != s)
        throw std::runtime_error("channel " + std::to_string(k) + " of stage " + std::to_string(s) + " touches " +
                                 f.names[slot] + (stage < 0 ? ", a driven pin" : " of stage " + std::to_string(stage)));
      return local[slot];
    };
    Edge e{static_cast<int>(k), end(f.drain[k]), end(f.source[k])};
    if (e.drain != e.source) nets_[s].edges.push_back(e);
  }
  for (const auto& n : nets_) largest = std::max(largest, static_cast<size_t>(n.nodes));
  residual_.resize(largest * largest);
  parent_.resize(largest);
  queue_.resize(largest);
}

// Edmonds-Karp on a dense residual matrix: a stage has a dozen nodes at most. The path's smallest
// residual is subtracted from itself, so that edge ends at exactly zero. Every path then saturates
// an edge, and Edmonds-Karp's bound of nodes * edges / 2 paths holds in floating point too.
double Crowbar::flow(const Net& net, const std::vector<double>& ds) {
  const int n = net.nodes;
  double* r = residual_.data();
  std::fill(r, r + n * n, 0.0);
  for (const auto& e : net.edges) {
    double i = ds[e.channel];
    if (i > 0) r[e.drain * n + e.source] += i;
    else if (i < 0) r[e.source * n + e.drain] -= i;
  }
  double total = 0;
  for (;;) {
    std::fill(parent_.begin(), parent_.begin() + n, -1);
    parent_[0] = 0;
    int head = 0, tail = 0;
    queue_[tail++] = 0;
    while (head < tail && parent_[1] < 0) {
      int u = queue_[head++];
      for (int v = 0; v < n; ++v)
        if (parent_[v] < 0 && r[u * n + v] > 0) {
          parent_[v] = u;
          queue_[tail++] = v;
        }
    }
    if (parent_[1] < 0) return total;
    double b = std::numeric_limits<double>::infinity();
    for (int v = 1; v != 0; v = parent_[v]) b = std::min(b, r[parent_[v] * n + v]);
    for (int v = 1; v != 0; v = parent_[v]) {
      r[parent_[v] * n + v] -= b;
      r[v * n + parent_[v]] += b;
    }
    total += b;
  }
}

double Crowbar::operator()(const std::vector<double>& ds, std::vector<double>& stage) {
  stage.resize(nets_.size());
  double sum = 0;
  for (size_t s = 0; s < nets_.size(); ++s) sum += stage[s] = flow(nets_[s], ds);
  return sum;
}

std::vector<StageCharge> stage_charges(const Filing& f, const std::vector<double>& channel_q,
                                       const std::vector<double>& flow) {
  check_filing(f, channel_q.size());
  std::vector<double> dq, p, n, abs;
  stage_sums(f, channel_q, dq, p, n, abs);
  if (flow.size() != p.size()) throw std::runtime_error("a crowbar integral is needed for each stage");
  std::vector<StageCharge> out(p.size());
  for (size_t s = 0; s < out.size(); ++s) {
    StageCharge& c = out[s];
    c.q_xc = flow[s];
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
