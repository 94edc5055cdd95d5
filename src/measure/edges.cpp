#include "measure/edges.h"

#include <cmath>
#include <stdexcept>

namespace uvix::measure {

double ramp_time(const Thresholds& th, double slew, bool rise) {
  double span = rise ? th.upper_rise - th.lower_rise : th.upper_fall - th.lower_fall;
  if (!(span > 0 && span <= 100)) throw std::runtime_error("slew thresholds do not span a positive share of the swing");
  if (!(th.derate > 0)) throw std::runtime_error("slew_derate_from_library must be positive");
  if (!(slew > 0)) throw std::runtime_error("a slew must be positive");
  return slew * th.derate / (span / 100.0);
}

std::vector<Level> arc_levels(const Thresholds& th, double vdd, const std::string& in_vec, bool in_rise,
                              const std::string& out_vec, bool out_rise) {
  double in_pct = in_rise ? th.input_rise : th.input_fall;
  double out_pct = out_rise ? th.output_rise : th.output_fall;
  double lo = out_rise ? th.lower_rise : th.lower_fall;
  double hi = out_rise ? th.upper_rise : th.upper_fall;
  return {{in_vec, vdd * in_pct / 100.0, in_rise},
          {out_vec, vdd * out_pct / 100.0, out_rise},
          {out_vec, vdd * lo / 100.0, out_rise},
          {out_vec, vdd * hi / 100.0, out_rise}};
}

std::vector<Level> input_window_levels(const Thresholds& th, double vdd, const std::string& in_vec, bool in_rise) {
  double lo = in_rise ? th.lower_rise : th.lower_fall;
  double hi = in_rise ? th.upper_rise : th.upper_fall;
  return {{in_vec, vdd * lo / 100.0, in_rise}, {in_vec, vdd * hi / 100.0, in_rise}};
}

Window input_window(const Trace& tr, const Thresholds& th, double vdd, bool in_rise, const std::string& vec) {
  size_t n = tr.cross.size();
  if (n < kWindowLevels || tr.integral_at_cross.size() != n) throw std::runtime_error("the trace has no window levels");
  const auto& lo = tr.integral_at_cross[n - 2];
  const auto& hi = tr.integral_at_cross[n - 1];
  if (std::isnan(tr.cross[n - 2]) || std::isnan(tr.cross[n - 1]))
    throw std::runtime_error("never crossed: input slew threshold");
  auto a = lo.find(vec), b = hi.find(vec);
  if (a == lo.end() || b == hi.end()) throw std::runtime_error("no integral of " + vec + " at the input's window");
  double span = in_rise ? th.upper_rise - th.lower_rise : th.upper_fall - th.lower_fall;
  return {b->second - a->second, vdd * span / 100.0};
}

EdgeTiming edge_timing(const Trace& tr, const Thresholds& th, bool out_rise, size_t k) {
  if (tr.cross.size() < k + kArcLevels) throw std::runtime_error("the trace has no arc crossings");
  const char* names[kArcLevels] = {"input delay threshold", "output delay threshold", "output lower slew threshold",
                                   "output upper slew threshold"};
  for (size_t i = 0; i < kArcLevels; ++i)
    if (std::isnan(tr.cross[k + i])) throw std::runtime_error(std::string("never crossed: ") + names[i]);
  EdgeTiming e;
  e.delay = tr.cross[k + 1] - tr.cross[k];
  // A rising output passes the lower threshold first, a falling one the upper.
  double dt = out_rise ? tr.cross[k + 3] - tr.cross[k + 2] : tr.cross[k + 2] - tr.cross[k + 3];
  if (!(dt > 0)) throw std::runtime_error("the output's slew thresholds cross out of order");
  e.slew = dt / th.derate;
  e.output_crossings = tr.cross_count[k + 1];
  return e;
}

}  // namespace uvix::measure
