// OpenSTA's arrival, the figure that the timed-path bench takes from OpenSTA and no simulation gives,
// against the written table worked by hand at one point (Proof, section Timed paths).
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>

#include "flow.h"
#include "liberty/ast.h"
#include "validate/paths.h"
#include "validate/table.h"

using namespace uvix;

namespace {

// Bilinear between the four neighbouring entries, as OpenSTA's two-axis table model looks up.
double by_hand(const validate::Table& t, double slew, double load) {
  auto lower = [](const std::vector<double>& v, double x) {
    size_t i = std::upper_bound(v.begin(), v.end(), x) - v.begin();
    return std::min(std::max<size_t>(i, 1), v.size() - 1) - 1;
  };
  size_t i = lower(t.slews, slew), j = lower(t.loads, load);
  double u = (slew - t.slews[i]) / (t.slews[i + 1] - t.slews[i]);
  double w = (load - t.loads[j]) / (t.loads[j + 1] - t.loads[j]);
  return (1 - u) * (1 - w) * t.values[i][j] + u * (1 - w) * t.values[i + 1][j] + (1 - u) * w * t.values[i][j + 1] +
         u * w * t.values[i + 1][j + 1];
}

}  // namespace

// inv_1 into 100 fF from a 20 ps ramp: one stage, so the arrival at out is cell_fall (input rise)
// and cell_rise (input fall) at (0.02 ns, 0.1 pF), off both indexes' points.
TEST(TimedPaths, OpenStaArrivalIsTheWrittenTableByHand) {
  const std::string lib = flowtest::kRoot + "/build/lib/" + flowtest::kCorner + "/uvix_sky130_fd_sc_hd__" +
                          flowtest::kCorner + ".lib";
  liberty::Document d = liberty::parse_file(lib);
  const liberty::Node* cell = d.library().find_group("cell", flowtest::kInv);
  ASSERT_NE(cell, nullptr);
  const liberty::Node* y = cell->find_group("pin", "Y");
  ASSERT_NE(y, nullptr);
  const liberty::Node* timing = y->groups("timing").at(0);
  validate::Table fall = validate::read_table(*timing->groups("cell_fall").at(0), d.library());
  validate::Table rise = validate::read_table(*timing->groups("cell_rise").at(0), d.library());
  const double slew = 0.02, load = 0.1;
  for (const auto* t : {&fall, &rise}) {
    EXPECT_EQ(std::count(t->slews.begin(), t->slews.end(), slew), 0);
    EXPECT_EQ(std::count(t->loads.begin(), t->loads.end(), load), 0);
  }

  const std::string p = flowtest::kRoot + "/sta/paths/inv1_100ff";
  auto reports = validate::parse_sta_paths(
      validate::run_sta(flowtest::kRoot + "/sta/paths.tcl", lib, p + ".v", "inv1_100ff", p + ".sdc", {slew}));
  ASSERT_EQ(reports.size(), 2u);
  for (const auto& r : reports) {
    const validate::Table& t = r.input_rise ? fall : rise;
    const validate::Table& other = r.input_rise ? rise : fall;
    double hand = by_hand(t, slew, load) * 1e-9;  // ns
    double sta = r.pins.back().arrival;
    EXPECT_NEAR(sta, hand, 1e-3 * hand) << (r.input_rise ? "input rise" : "input fall");
    // The other edge's table lies far enough away that a swapped edge shows.
    EXPECT_GT(std::fabs(by_hand(other, slew, load) * 1e-9 - sta), 0.1 * sta);
  }
}
