#include <cmath>

#include "characterize/worker.h"

namespace uvix::characterize {

// Empty when every pin sits at its DC after-state and every supply's tail charge is small. Inner
// nodes are not gated: one between off series transistors keeps its charge far longer than any
// window, and one passed a high level by an nfet creeps for microseconds; whatever charge they
// still move flows through a supply, whose tail is checked. Their state is recorded instead.
std::string Worker::unsettled(const measure::Trace& tr, const std::map<std::string, double>& after, const Event& e) const {
  const double tol = opt_.settle_volts * f_.vdd;
  for (const auto* pins : {&f_.inputs, &f_.outputs})
    for (const auto& p : *pins) {
      double d = tr.end.at(f_.node_vec.at(p)) - after.at(f_.node_vec.at(p));
      if (std::fabs(d) > tol) return "pin " + p + " is " + num(d) + " V from its DC state";
    }
  double tau = (tr.t_end - opt_.t0) / 10;
  if (!std::isnan(tr.cross[2]) && !std::isnan(tr.cross[3])) tau = std::fabs(tr.cross[3] - tr.cross[2]);
  for (const auto& s : f_.supplies) {
    double tail = std::fabs(tr.end.at(s.vec) - after.at(s.vec)) * tau;
    if (tail > opt_.settle_charge) return "supply " + s.pin + " still carries " + num(tail) + " C of tail";
  }
  return "";
}

}  // namespace uvix::characterize
