// The convergence bar: a table figure against the same event run again at the converged settings.
#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace uvix::characterize {

struct ConvergenceBar {
  double share = 0.005;     // of the converged figure
  double time = 0.5e-12;    // delay and transition, seconds
  double energy = 0.1e-15;  // internal energy, joule; Q_xc takes this over VDD
};

struct FigureError {
  std::string figure;
  double table = 0, converged = 0, allowed = 0;
  double share() const;  // of the allowance: over 1 misses
};

// Delay, transition, internal energy and Q_xc of one point, each allowed the larger of the share
// and its kind's absolute bar. Throws std::runtime_error when a figure is missing or not finite.
std::vector<FigureError> convergence_errors(const nlohmann::json& table, const nlohmann::json& converged,
                                            double vdd, const ConvergenceBar& bar = {});

}  // namespace uvix::characterize
