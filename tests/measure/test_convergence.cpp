// The convergence bar at its limits: each kind just inside and just past, the share against the floor.
#include <gtest/gtest.h>

#include "characterize/convergence.h"

using namespace uvix::characterize;
using nlohmann::json;

namespace {

json point(double delay, double transition, double energy, double q_xc) {
  return {{"delay", delay}, {"transition", transition}, {"energy", energy}, {"q_xc", q_xc}};
}

const json kConverged = point(1000e-12, 40e-12, 64e-15, 0.5e-15);

double share_of(const json& table, const std::string& figure) {
  for (const auto& e : convergence_errors(table, kConverged, 1.8))
    if (e.figure == figure) return e.share();
  throw std::runtime_error("no " + figure);
}

}  // namespace

// Delay 1000 ps takes 0.5% (5 ps); transition 40 ps takes the 0.5 ps floor.
TEST(ConvergenceBar, TimeTakesTheLargerOfShareAndFloor) {
  EXPECT_LT(share_of(point(1004.9e-12, 40e-12, 64e-15, 0.5e-15), "delay"), 1.0);
  EXPECT_GT(share_of(point(1005.1e-12, 40e-12, 64e-15, 0.5e-15), "delay"), 1.0);
  EXPECT_GT(share_of(point(994.9e-12, 40e-12, 64e-15, 0.5e-15), "delay"), 1.0);
  EXPECT_LT(share_of(point(1000e-12, 40.49e-12, 64e-15, 0.5e-15), "transition"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 40.51e-12, 64e-15, 0.5e-15), "transition"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 39.49e-12, 64e-15, 0.5e-15), "transition"), 1.0);
}

// Energy 64 fJ takes 0.32 fJ; Q_xc 0.5 fC takes the floor 0.1 fJ / 1.8 V = 0.0556 fC.
TEST(ConvergenceBar, EnergyAndCrowbarCharge) {
  EXPECT_LT(share_of(point(1000e-12, 40e-12, 64.31e-15, 0.5e-15), "energy"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 40e-12, 64.33e-15, 0.5e-15), "energy"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 40e-12, 63.67e-15, 0.5e-15), "energy"), 1.0);
  EXPECT_LT(share_of(point(1000e-12, 40e-12, 64e-15, 0.555e-15), "q_xc"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 40e-12, 64e-15, 0.557e-15), "q_xc"), 1.0);
  EXPECT_GT(share_of(point(1000e-12, 40e-12, 64e-15, 0.443e-15), "q_xc"), 1.0);
}

// The allowance comes from the converged figure, so table and converged are not interchangeable.
TEST(ConvergenceBar, AllowanceFromTheConvergedFigure) {
  json small = point(1000e-12, 40e-12, 20e-15, 0.5e-15), large = point(1000e-12, 40e-12, 30e-15, 0.5e-15);
  double a = convergence_errors(small, large, 1.8)[2].allowed, b = convergence_errors(large, small, 1.8)[2].allowed;
  EXPECT_DOUBLE_EQ(a, 0.15e-15);
  EXPECT_DOUBLE_EQ(b, 0.1e-15);
}

TEST(ConvergenceBar, MissingOrGarbledFigureFails) {
  json no_energy = kConverged;
  no_energy.erase("energy");
  EXPECT_THROW(convergence_errors(no_energy, kConverged, 1.8), std::runtime_error);
  json text = kConverged;
  text["delay"] = "1e-9";
  EXPECT_THROW(convergence_errors(kConverged, text, 1.8), std::runtime_error);
  json null_slew = kConverged;
  null_slew["transition"] = nullptr;
  EXPECT_THROW(convergence_errors(null_slew, kConverged, 1.8), std::runtime_error);
  EXPECT_THROW(convergence_errors(kConverged, kConverged, 0.0), std::runtime_error);
}
