// Ratio gates: points at the peak, the not-applicable and missed-peak rules, the 0.8 to 1.25 bar.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <limits>
#include <set>
#include <string>
#include <utility>

#include "validate/points.h"
#include "validate/ratio.h"
#include "validate/table.h"

using namespace uvix::validate;

namespace {

const std::vector<double> kSlews = {0.01, 0.03, 0.1, 0.3, 1.0};
const std::vector<double> kLoads = {0.0005, 0.002, 0.008, 0.03, 0.12};
const double kNaN = std::numeric_limits<double>::quiet_NaN();

// Every entry differs, and the one at (peak_slew, peak_load) is the greatest.
std::vector<std::vector<double>> with_peak(const std::vector<double>& slews, const std::vector<double>& loads,
                                           size_t peak_slew, size_t peak_load) {
  std::vector<std::vector<double>> values(slews.size(), std::vector<double>(loads.size()));
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) values[i][j] = 1e-16 * (1 + 0.01 * (i * loads.size() + j));
  values[peak_slew][peak_load] = 5e-15;
  return values;
}

// The lower indexes of the grid cell holding `p` strictly inside, or (-1, -1).
std::pair<int, int> cell_of(const RatioPoint& p, const std::vector<double>& slews, const std::vector<double>& loads) {
  for (size_t i = 0; i + 1 < slews.size(); ++i)
    for (size_t j = 0; j + 1 < loads.size(); ++j)
      if (p.slew > slews[i] && p.slew < slews[i + 1] && p.load > loads[j] && p.load < loads[j + 1])
        return {static_cast<int>(i), static_cast<int>(j)};
  return {-1, -1};
}

bool near_index(double x, const std::vector<double>& index) {
  for (double v : index)
    if (std::abs(x - v) < 0.001 * v * (1 + 1e-9)) return true;
  return false;
}

bool four_figures(double x) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", x);
  return std::abs(x - std::strtod(text, nullptr)) <= 1e-12 * std::abs(x);
}

// The cells a point set covers, each checked to touch the peak.
std::set<std::pair<int, int>> touching_cells(const std::vector<RatioPoint>& points, int peak_slew, int peak_load,
                                             const std::vector<double>& slews, const std::vector<double>& loads) {
  std::set<std::pair<int, int>> cells;
  for (const auto& p : points) {
    auto cell = cell_of(p, slews, loads);
    SCOPED_TRACE(std::to_string(p.slew) + " " + std::to_string(p.load));
    EXPECT_GE(cell.first, 0);
    EXPECT_TRUE(cell.first == peak_slew || cell.first == peak_slew - 1);
    EXPECT_TRUE(cell.second == peak_load || cell.second == peak_load - 1);
    cells.insert(cell);
  }
  return cells;
}

RatioStatus status(double table, const std::vector<double>& simulated, const std::vector<double>& modelled) {
  return judge_ratio(table, simulated, modelled).status;
}

std::vector<double> scaled(const std::vector<double>& values, double factor) {
  std::vector<double> out;
  for (double v : values) out.push_back(v * factor);
  return out;
}

}  // namespace

// midpoints, lower slew interval first
TEST(RatioPoints, InteriorPeakOnePointEachCell) {
  auto points = ratio_points(kSlews, kLoads, with_peak(kSlews, kLoads, 2, 2));
  ASSERT_EQ(points.size(), 4u);
  EXPECT_EQ(cell_of(points[0], kSlews, kLoads), std::make_pair(1, 1));
  EXPECT_EQ(cell_of(points[1], kSlews, kLoads), std::make_pair(1, 2));
  EXPECT_EQ(cell_of(points[2], kSlews, kLoads), std::make_pair(2, 1));
  EXPECT_EQ(cell_of(points[3], kSlews, kLoads), std::make_pair(2, 2));
  EXPECT_DOUBLE_EQ(points[0].slew, 0.05477);
  EXPECT_DOUBLE_EQ(points[0].load, 0.004);
  for (const auto& p : points) {
    EXPECT_FALSE(near_index(p.slew, kSlews));
    EXPECT_FALSE(near_index(p.load, kLoads));
  }
}

// Crowbar peaks at the slowest slew and smallest load.
TEST(RatioPoints, CornerPeakThreePointsInTheCornerCell) {
  auto points = ratio_points(kSlews, kLoads, with_peak(kSlews, kLoads, 4, 0));
  ASSERT_EQ(points.size(), 3u);
  for (const auto& p : points) EXPECT_EQ(cell_of(p, kSlews, kLoads), std::make_pair(3, 0));

  // midpoint, then (0.25, 0.25) and (0.75, 0.25) from the peak
  EXPECT_DOUBLE_EQ(points[0].slew, 0.5477);
  EXPECT_DOUBLE_EQ(points[0].load, 0.001);
  EXPECT_DOUBLE_EQ(points[1].slew, 0.7401);
  EXPECT_DOUBLE_EQ(points[1].load, 0.0007071);
  EXPECT_DOUBLE_EQ(points[2].slew, 0.4054);
  EXPECT_DOUBLE_EQ(points[2].load, 0.0007071);
}

TEST(RatioPoints, EdgePeakThreeOrMoreInBothCells) {
  for (auto peak : {std::make_pair(2, 0), std::make_pair(0, 2), std::make_pair(4, 2), std::make_pair(2, 4)}) {
    SCOPED_TRACE(std::to_string(peak.first) + ", " + std::to_string(peak.second));
    auto points = ratio_points(kSlews, kLoads, with_peak(kSlews, kLoads, peak.first, peak.second));
    EXPECT_GE(points.size(), 3u);
    EXPECT_EQ(touching_cells(points, peak.first, peak.second, kSlews, kLoads).size(), 2u);
  }
}

TEST(RatioPoints, TiesGoToTheFirstInRowMajorOrder) {
  auto values = with_peak(kSlews, kLoads, 1, 3);
  values[3][1] = values[1][3];
  auto points = ratio_points(kSlews, kLoads, values);
  EXPECT_EQ(points.size(), 4u);
  EXPECT_EQ(touching_cells(points, 1, 3, kSlews, kLoads).size(), 4u);
}

// Every peak of a 12 by 12 grid.
TEST(RatioPoints, NeverWithinOnePermilleOfAnIndex) {
  const std::vector<double> slews = {0.01,   0.01577, 0.02487, 0.03922, 0.06185, 0.09753,
                                     0.1538, 0.2425,  0.3825,  0.6032,  0.9512,  1.5};
  const std::vector<double> loads = {0.0005,  0.0008345, 0.001393, 0.002325, 0.00388, 0.006476,
                                     0.01081, 0.01804,   0.03011,  0.05026,  0.08388, 0.14};
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      SCOPED_TRACE(std::to_string(i) + ", " + std::to_string(j));
      auto points = ratio_points(slews, loads, with_peak(slews, loads, i, j));
      EXPECT_GE(points.size(), 3u);
      touching_cells(points, static_cast<int>(i), static_cast<int>(j), slews, loads);
      for (const auto& p : points) {
        EXPECT_FALSE(near_index(p.slew, slews));
        EXPECT_FALSE(near_index(p.load, loads));
        EXPECT_TRUE(four_figures(p.slew));
        EXPECT_TRUE(four_figures(p.load));
      }
    }

  // a slew interval of 0.15%, whose midpoint rounds onto its ends
  std::vector<double> narrow = {0.1, 0.10015, 0.3};
  EXPECT_THROW(ratio_points(narrow, kLoads, with_peak(narrow, kLoads, 0, 0)), BenchError);
}

TEST(RatioPoints, BadTableThrows) {
  auto good = with_peak(kSlews, kLoads, 2, 2);
  EXPECT_THROW(ratio_points(kSlews, kLoads, {}), BenchError);
  EXPECT_THROW(ratio_points(kSlews, kLoads, {{}, {}, {}, {}, {}}), BenchError);

  auto ragged = good;
  ragged[3].pop_back();
  EXPECT_THROW(ratio_points(kSlews, kLoads, ragged), BenchError);

  auto short_table = good;
  short_table.pop_back();
  EXPECT_THROW(ratio_points(kSlews, kLoads, short_table), BenchError);

  auto not_finite = good;
  not_finite[1][1] = kNaN;
  EXPECT_THROW(ratio_points(kSlews, kLoads, not_finite), BenchError);
  not_finite[1][1] = std::numeric_limits<double>::infinity();
  EXPECT_THROW(ratio_points(kSlews, kLoads, not_finite), BenchError);

  // indexes
  EXPECT_THROW(ratio_points({0.01, 0.03, 0.03, 0.3, 1.0}, kLoads, good), BenchError);
  EXPECT_THROW(ratio_points({1.0, 0.3, 0.1, 0.03, 0.01}, kLoads, good), BenchError);
  EXPECT_THROW(ratio_points({0, 0.03, 0.1, 0.3, 1.0}, kLoads, good), BenchError);
  EXPECT_THROW(ratio_points(kSlews, {-0.0005, 0.002, 0.008, 0.03, 0.12}, good), BenchError);
  EXPECT_THROW(ratio_points(kSlews, {kNaN, 0.002, 0.008, 0.03, 0.12}, good), BenchError);
  EXPECT_THROW(ratio_points({0.1}, kLoads, {good[0]}), BenchError);

  EXPECT_THROW(table_greatest({}), BenchError);
  EXPECT_THROW(table_greatest(ragged), BenchError);
  EXPECT_DOUBLE_EQ(table_greatest(good), 5e-15);
}

TEST(RatioGate, UnderHalfThePeakFails) {
  RatioVerdict under = judge_ratio(2e-15, {0.999e-15, 0.5e-15, 0.4e-15}, {0.999e-15, 0.5e-15, 0.4e-15});
  EXPECT_EQ(under.status, RatioStatus::Fail);
  EXPECT_DOUBLE_EQ(under.set_greatest, 0.999e-15);
  EXPECT_FALSE(under.reason.empty());

  EXPECT_EQ(status(2e-15, {1e-15, 0.5e-15, 0.4e-15}, {1e-15, 0.5e-15, 0.4e-15}), RatioStatus::Pass);
  EXPECT_EQ(status(2e-15, {0.5e-15, 1.001e-15, 0.4e-15}, {0.5e-15, 1.001e-15, 0.4e-15}), RatioStatus::Pass);
  EXPECT_EQ(status(2e-15, {1e-15, 0.5e-15, 0.4e-15}, {2e-15, 1e-15, 0.8e-15}), RatioStatus::Fail);
}

TEST(RatioGate, UnderHalfAFemtocoulombNotApplicable) {
  const std::vector<double> simulated = {0.4e-15, 0.3e-15, 0.2e-15};
  RatioVerdict under = judge_ratio(0.499e-15, simulated, scaled(simulated, 2));
  EXPECT_EQ(under.status, RatioStatus::NotApplicable);
  EXPECT_DOUBLE_EQ(under.table_greatest, 0.499e-15);
  EXPECT_STREQ(ratio_status_name(under.status), "n/a");

  EXPECT_EQ(status(0.501e-15, simulated, simulated), RatioStatus::Pass);
  EXPECT_EQ(status(0.501e-15, simulated, scaled(simulated, 2)), RatioStatus::Fail);
}

// Scaled alike, then mixed point by point with the same sums.
TEST(RatioGate, RatioWithinPointEightToOnePointTwoFive) {
  const std::vector<double> simulated = {1e-15, 2e-15, 3e-15};
  const std::pair<double, bool> cases[] = {{0.79, false}, {0.81, true}, {1.24, true}, {1.26, false}};
  for (auto [ratio, pass] : cases) {
    SCOPED_TRACE(ratio);
    RatioVerdict alike = judge_ratio(3e-15, simulated, scaled(simulated, ratio));
    EXPECT_NEAR(alike.ratio, ratio, 1e-12);
    EXPECT_EQ(alike.status, pass ? RatioStatus::Pass : RatioStatus::Fail);
    EXPECT_EQ(alike.points, 3);

    std::vector<double> mixed = {2e-15, 1e-15, ratio * 6e-15 - 3e-15};
    EXPECT_EQ(status(3e-15, simulated, mixed), pass ? RatioStatus::Pass : RatioStatus::Fail);
  }
  EXPECT_STREQ(ratio_status_name(RatioStatus::Pass), "pass");
  EXPECT_STREQ(ratio_status_name(RatioStatus::Fail), "fail");
}

// Miller return can be negative at a point.
TEST(RatioGate, SimulatedSumNotAboveZeroFails) {
  EXPECT_EQ(status(1e-15, {1e-15, -0.5e-15, -0.5e-15}, {1e-15, -0.5e-15, -0.5e-15}), RatioStatus::Fail);
  EXPECT_EQ(status(1e-15, {1e-15, -0.6e-15, -0.5e-15}, {1e-15, -0.6e-15, -0.5e-15}), RatioStatus::Fail);
}

TEST(RatioGate, BadListsThrow) {
  const std::vector<double> three = {1e-15, 2e-15, 3e-15};
  EXPECT_THROW(judge_ratio(3e-15, {1e-15, kNaN, 3e-15}, three), BenchError);
  EXPECT_THROW(judge_ratio(3e-15, three, {1e-15, 2e-15, kNaN}), BenchError);
  EXPECT_THROW(judge_ratio(3e-15, three, {1e-15, std::numeric_limits<double>::infinity(), 3e-15}), BenchError);
  EXPECT_THROW(judge_ratio(kNaN, three, three), BenchError);
  EXPECT_THROW(judge_ratio(3e-15, three, {1e-15, 2e-15}), BenchError);
  EXPECT_THROW(judge_ratio(3e-15, {1e-15, 2e-15}, {1e-15, 2e-15}), BenchError);
  EXPECT_THROW(judge_ratio(3e-15, {}, {}), BenchError);

  // not applicable is no way around a bad list
  EXPECT_THROW(judge_ratio(0.1e-15, {0.1e-15, kNaN, 0.1e-15}, three), BenchError);
  EXPECT_THROW(judge_ratio(0.1e-15, {}, {}), BenchError);
}
