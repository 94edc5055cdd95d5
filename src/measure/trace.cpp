#include "measure/trace.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace uvix::measure {

namespace {
int find_index(const std::vector<std::string>& names, const std::string& n) {
  for (size_t i = 0; i < names.size(); ++i)
    if (names[i] == n) return static_cast<int>(i);
  return -1;
}
}  // namespace

double interpolate_crossing(double t1, double v1, double t2, double v2, double level) {
  if (v2 == v1) return t2;
  return t1 + (level - v1) * (t2 - t1) / (v2 - v1);
}

Probe::Probe(ProbeSpec spec) : spec_(std::move(spec)) {
  tr_.cross.assign(spec_.levels.size(), std::numeric_limits<double>::quiet_NaN());
  tr_.cross_count.assign(spec_.levels.size(), 0);
  tr_.integral_at_cross.assign(spec_.levels.size(), {});
  sums_.assign(spec_.integrate.size(), 0.0);
  ch_sums_.assign(spec_.channels.size(), 0.0);
  if (!spec_.filing.drain.empty()) {
    crowbar_ = std::make_unique<Crowbar>(spec_.filing, spec_.channels.size());
    sep_sums_.assign(crowbar_->stages(), 0.0);
  }
}

void Probe::separation_row(const std::vector<double>& v, std::vector<double>& out) {
  ds_.resize(spec_.channels.size());
  for (size_t k = 0; k < ds_.size(); ++k) ds_[k] = ch_value(k, v);
  (*crowbar_)(ds_, out);
}

double Probe::ch_value(size_t k, const std::vector<double>& v) const {
  const Channel& c = spec_.channels[k];
  double vd = ch_d_[k] < 0 ? c.drain_volts : v[ch_d_[k]];
  double vs = ch_s_[k] < 0 ? c.source_volts : v[ch_s_[k]];
  return channel_current(v[ch_id_[k]], vd, vs);
}

void Probe::begin(const std::vector<std::string>& names) {
  begun_ = true;
  missing_.clear();
  t_index_ = find_index(names, "time");
  if (t_index_ < 0) missing_.push_back("time");
  auto idx = [&](const std::string& n) {
    int i = find_index(names, n);
    if (i < 0) missing_.push_back(n);
    return i;
  };
  lvl_index_.clear();
  for (const auto& l : spec_.levels) lvl_index_.push_back(idx(l.vec));
  int_index_.clear();
  for (const auto& n : spec_.integrate) int_index_.push_back(idx(n));
  watch_index_.clear();
  for (const auto& n : spec_.watch) watch_index_.push_back(idx(n));
  ch_id_.clear(), ch_d_.clear(), ch_s_.clear();
  for (const auto& c : spec_.channels) {
    ch_id_.push_back(idx(c.id));
    ch_d_.push_back(c.drain.empty() ? -1 : idx(c.drain));
    ch_s_.push_back(c.source.empty() ? -1 : idx(c.source));
  }
}

void Probe::point(const std::vector<double>& v) {
  if (!begun_ || !missing_.empty()) return;
  double t = v[t_index_];
  if (t < spec_.t0) {
    // before the window: kept only as the left end of the first segment
    if (separating()) separation_row(v, sep_prev_);
    prev_ = v;
    have_prev_ = true;
    return;
  }
  if (have_prev_) {
    double tp = prev_[t_index_];
    // Part of the segment inside the window, with values interpolated at t0.
    double a = std::max(tp, spec_.t0);
    double fa = (t > tp) ? (a - tp) / (t - tp) : 0.0;
    if (t > a) {
      for (size_t k = 0; k < int_index_.size(); ++k) {
        int i = int_index_[k];
        double ya = prev_[i] + fa * (v[i] - prev_[i]);
        sums_[k] += 0.5 * (ya + v[i]) * (t - a);
      }
      for (size_t k = 0; k < ch_sums_.size(); ++k) {
        double y1 = ch_value(k, prev_), y2 = ch_value(k, v);
        ch_sums_[k] += 0.5 * ((y1 + fa * (y2 - y1)) + y2) * (t - a);
      }
      if (separating()) {
        separation_row(v, sep_cur_);
        for (size_t k = 0; k < sep_cur_.size(); ++k)
          sep_sums_[k] += 0.5 * ((sep_prev_[k] + fa * (sep_cur_[k] - sep_prev_[k])) + sep_cur_[k]) * (t - a);
      }
    }
    for (size_t k = 0; k < lvl_index_.size(); ++k) {
      int i = lvl_index_[k];
      double l = spec_.levels[k].level, y1 = prev_[i], y2 = v[i];
      bool up = y1 < l && y2 >= l, down = y1 > l && y2 <= l;
      if (up || down) ++tr_.cross_count[k];
      if ((spec_.levels[k].rise && up) || (!spec_.levels[k].rise && down)) {
        double tc = interpolate_crossing(tp, y1, t, y2, l);
        tr_.cross[k] = tc;
        // The running integrals stand at t; the part from the crossing to t comes off.
        auto& snap = tr_.integral_at_cross[k];
        for (size_t m = 0; m < int_index_.size(); ++m) {
          int i = int_index_[m];
          double f = (t > tp) ? (tc - tp) / (t - tp) : 1.0;
          double yc = prev_[i] + f * (v[i] - prev_[i]);
          snap[spec_.integrate[m]] = tc < spec_.t0 ? 0.0 : sums_[m] - 0.5 * (yc + v[i]) * (t - std::max(tc, a));
        }
      }
    }
  }
  bool first = tr_.points == 0;
  if (first) {
    tr_.t_start = t;
    // The window's left edge: interpolate to t0 when the first sample inside lies past it.
    for (size_t k = 0; k < watch_index_.size(); ++k) {
      int i = watch_index_[k];
      double y = v[i];
      if (have_prev_ && t > spec_.t0 && prev_[t_index_] < spec_.t0)
        y = prev_[i] + (spec_.t0 - prev_[t_index_]) * (v[i] - prev_[i]) / (t - prev_[t_index_]);
      tr_.start[spec_.watch[k]] = y;
      tr_.least[spec_.watch[k]] = y;
      tr_.greatest[spec_.watch[k]] = y;
    }
  }
  if (spec_.t_check >= 0 && have_prev_ && prev_[t_index_] < spec_.t_check && t >= spec_.t_check) {
    double f = (t > prev_[t_index_]) ? (spec_.t_check - prev_[t_index_]) / (t - prev_[t_index_]) : 1.0;
    for (size_t k = 0; k < watch_index_.size(); ++k) {
      int i = watch_index_[k];
      tr_.at_check[spec_.watch[k]] = prev_[i] + f * (v[i] - prev_[i]);
    }
  }
  for (size_t k = 0; k < watch_index_.size(); ++k) {
    const std::string& n = spec_.watch[k];
    double y = v[watch_index_[k]];
    tr_.end[n] = y;
    if (y < tr_.least[n]) tr_.least[n] = y;
    if (y > tr_.greatest[n]) tr_.greatest[n] = y;
  }
  tr_.t_end = t;
  ++tr_.points;
  if (separating()) {
    if (sep_cur_.empty()) separation_row(v, sep_prev_);
    else sep_prev_.swap(sep_cur_);  // this row's separation, computed above
  }
  prev_ = v;
  have_prev_ = true;
}

Trace Probe::finish() const {
  if (!begun_) throw std::runtime_error("the analysis sent no vectors");
  if (!missing_.empty()) {
    std::string m;
    for (const auto& s : missing_) m += " " + s;
    throw std::runtime_error("vectors not sent by ngspice:" + m);
  }
  if (tr_.points < 2) throw std::runtime_error("the analysis sent fewer than two time points in the window");
  Trace t = tr_;
  for (size_t k = 0; k < spec_.integrate.size(); ++k) t.integral[spec_.integrate[k]] = sums_[k];
  for (size_t k = 0; k < spec_.channels.size(); ++k) t.integral[spec_.channels[k].id] = ch_sums_[k];
  for (size_t s = 0; s < sep_sums_.size(); ++s) t.integral[flow_name(static_cast<int>(s))] = sep_sums_[s];
  return t;
}

}  // namespace uvix::measure
