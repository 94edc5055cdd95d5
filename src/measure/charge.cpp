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

Instant instant(const Filing& f, const std::vector<double>& ds, std::vector<double>* out) {
  Instant r;
  thread_local std::vector<double> local;
  std::vector<double>& node = out ? *out : local;
  node.assign(f.names.size(), 0.0);
  auto file = [&](int slot, double into) {
    if (slot == Filing::kSupply) r.p -= into;
    else if (slot == Filing::kGround) r.n += into;
    else node[slot] += into;
  };
  for (size_t k = 0; k < ds.size(); ++k) {
    file(f.drain[k], -ds[k]);
    file(f.source[k], ds[k]);
  }
  for (double i : node) r.sum_abs += std::fabs(i);
  r.x = std::max(0.0, 0.5 * (r.p + r.n - r.sum_abs));
  return r;
}

CrossCurrent cross_current(double instant_integral, double sum_abs_integral, const std::map<std::string, double>& dq,
                           const std::map<std::string, double>& abs_integrals, double floor) {
  CrossCurrent c;
  c.q_instant = instant_integral;
  double net = 0;
  for (const auto& [n, q] : dq) {
    net += std::fabs(q);
    auto it = abs_integrals.find(n);
    if (it != abs_integrals.end() && 0.5 * (it->second - std::fabs(q)) > floor) ++c.glitch_nodes;
  }
  c.glitch = std::max(0.0, 0.5 * (sum_abs_integral - net));
  c.q_xc = c.q_instant + c.glitch;
  return c;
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
