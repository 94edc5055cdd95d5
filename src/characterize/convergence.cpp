#include "characterize/convergence.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace uvix::characterize {

namespace {

double figure(const nlohmann::json& p, const std::string& name) {
  if (!p.contains(name) || !p.at(name).is_number()) throw std::runtime_error("point has no figure " + name);
  double v = p.at(name).get<double>();
  if (!std::isfinite(v)) throw std::runtime_error("figure " + name + " is not finite");
  return v;
}

}  // namespace

double FigureError::share() const { return std::fabs(table - converged) / allowed; }

std::vector<FigureError> convergence_errors(const nlohmann::json& table, const nlohmann::json& converged,
                                            double vdd, const ConvergenceBar& bar) {
  if (!(vdd > 0)) throw std::runtime_error("VDD must be positive");
  const std::pair<const char*, double> kinds[] = {
      {"delay", bar.time}, {"transition", bar.time}, {"energy", bar.energy}, {"q_xc", bar.energy / vdd}};
  std::vector<FigureError> out;
  for (const auto& [name, floor] : kinds) {
    FigureError e{name, figure(table, name), figure(converged, name), 0};
    e.allowed = std::max(bar.share * std::fabs(e.converged), floor);
    out.push_back(e);
  }
  return out;
}

}  // namespace uvix::characterize
