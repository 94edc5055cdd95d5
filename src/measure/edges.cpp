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
