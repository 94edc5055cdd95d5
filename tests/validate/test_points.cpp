// Unseen points: corners, the last intervals, off every grid, four figures, one stream a case.
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <future>
#include <string>

#include "validate/points.h"

using namespace uvix::validate;

namespace {

const std::vector<double> kSlews = {0.01,   0.01577, 0.02487, 0.03922, 0.06185, 0.09753,
                                    0.1538, 0.2425,  0.3825,  0.6032,  0.9512,  1.5};
const std::vector<double> kLoads = {0.0005,  0.0008345, 0.001393, 0.002325, 0.00388, 0.006476,
                                    0.01081, 0.01804,   0.03011,  0.05026,  0.08388, 0.14};

// Index values every 0.5% over the whole range, so that about 40% of each axis is within 0.1% of
// one. A bench that forgot to draw again would be caught.
std::vector<double> dense(const std::vector<double>& index) {
  std::vector<double> v = index;
  for (double x = index.front(); x < index.back(); x *= 1.005) v.push_back(x * 1.0025);
  return v;
}

bool near_grid(double x, const std::vector<double>& grid) {
  for (double g : grid)
    if (std::abs(x - g) < 0.001 * g * (1 - 1e-9)) return true;
  return false;
}

bool four_figures(double x) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", x);
  double back = std::strtod(text, nullptr);
  return std::abs(x - back) <= 1e-12 * std::abs(back);
}

int count_kind(const std::vector<Point>& points, const std::string& kind) {
  int n = 0;
  for (const auto& p : points) n += p.kind == kind;
  return n;
}

bool same(const std::vector<Point>& a, const std::vector<Point>& b) {
  if (a.size() != b.size()) return false;
  for (size_t i = 0; i < a.size(); ++i)
    if (a[i].slew != b[i].slew || a[i].load != b[i].load || a[i].kind != b[i].kind) return false;
  return true;
}

// A draw that never ends must not hang the suite, so the call runs on a thread of its own and
// the process ends when it overruns.
template <class F>
void expect_throw_soon(F f) {
  auto done = std::async(std::launch::async, [f] {
    try {
      f();
    } catch (const std::exception&) {
      return true;
    }
    return false;
  });
  if (done.wait_for(std::chrono::seconds(20)) == std::future_status::timeout) {
    std::fprintf(stderr, "draw_points still drawing after 20 s\n");
    std::_Exit(1);
  }
  EXPECT_TRUE(done.get()) << "draw_points returned";
}

}  // namespace

TEST(Round4, FourSignificantFigures) {
  EXPECT_DOUBLE_EQ(round4(0.0123456), 0.01235);
  EXPECT_DOUBLE_EQ(round4(1234.56), 1235);
  EXPECT_DOUBLE_EQ(round4(0.00083449), 0.0008345);
  EXPECT_DOUBLE_EQ(round4(0.99996), 1.0);
  EXPECT_DOUBLE_EQ(round4(1.5), 1.5);
}

TEST(DrawPoints, CornersLastIntervalsAndDrawnPoints) {
  auto grid_slews = dense(kSlews), grid_loads = dense(kLoads);
  auto points = draw_points(kSlews, kLoads, grid_slews, grid_loads, 1, "sky130_fd_sc_hd__inv_1 A->Y rise", 12);
  ASSERT_EQ(points.size(), 16u);
  EXPECT_EQ(count_kind(points, "corner"), 4);
  EXPECT_EQ(count_kind(points, "last-slew"), 2);
  EXPECT_EQ(count_kind(points, "last-load"), 2);
  EXPECT_EQ(count_kind(points, "drawn"), 8);

  // corners
  int corners = 0;
  for (double s : {kSlews.front(), kSlews.back()})
    for (double l : {kLoads.front(), kLoads.back()})
      for (const auto& p : points) corners += p.kind == "corner" && p.slew == s && p.load == l;
  EXPECT_EQ(corners, 4);

  for (const auto& p : points) {
    if (p.kind == "corner") continue;
    SCOPED_TRACE(p.kind + " " + std::to_string(p.slew) + " " + std::to_string(p.load));
    EXPECT_GE(p.slew, kSlews.front());
    EXPECT_LE(p.slew, kSlews.back());
    EXPECT_GE(p.load, kLoads.front());
    EXPECT_LE(p.load, kLoads.back());
    EXPECT_FALSE(near_grid(p.slew, grid_slews));
    EXPECT_FALSE(near_grid(p.load, grid_loads));
    EXPECT_TRUE(four_figures(p.slew));
    EXPECT_TRUE(four_figures(p.load));
    if (p.kind == "last-slew") {
      EXPECT_GT(p.slew, kSlews[10]);
      EXPECT_LT(p.slew, kSlews[11]);
    }
    if (p.kind == "last-load") {
      EXPECT_GT(p.load, kLoads[10]);
      EXPECT_LT(p.load, kLoads[11]);
    }
  }
}

// Over 0.01..1.5 ns half of a log-uniform draw lies below 0.1225 ns, a uniform one 7.6%.
TEST(DrawPoints, EachAxisLogUniform) {
  auto points = draw_points(kSlews, kLoads, kSlews, kLoads, 7, "spread", 404);
  int drawn = 0, low_slew = 0, low_load = 0;
  for (const auto& p : points) {
    if (p.kind != "drawn") continue;
    ++drawn;
    low_slew += p.slew < std::sqrt(0.01 * 1.5);
    low_load += p.load < std::sqrt(0.0005 * 0.14);
  }
  ASSERT_EQ(drawn, 400);
  EXPECT_GT(low_slew, 140);
  EXPECT_LT(low_slew, 260);
  EXPECT_GT(low_load, 140);
  EXPECT_LT(low_load, 260);
}

TEST(DrawPoints, OneStreamPerSeedAndKey) {
  auto a = draw_points(kSlews, kLoads, kSlews, kLoads, 1, "inv_1 A->Y rise", 12);
  auto b = draw_points(kSlews, kLoads, kSlews, kLoads, 1, "inv_1 A->Y rise", 12);
  auto other_key = draw_points(kSlews, kLoads, kSlews, kLoads, 1, "inv_1 A->Y fall", 12);
  auto other_seed = draw_points(kSlews, kLoads, kSlews, kLoads, 2, "inv_1 A->Y rise", 12);
  EXPECT_TRUE(same(a, b));
  EXPECT_FALSE(same(a, other_key));
  EXPECT_FALSE(same(a, other_seed));
}

TEST(DrawPoints, FewerThanFourFails) {
  EXPECT_THROW(draw_points(kSlews, kLoads, kSlews, kLoads, 1, "few", 3), std::exception);
  EXPECT_THROW(draw_points(kSlews, kLoads, kSlews, kLoads, 1, "few", 0), std::exception);
  EXPECT_THROW(draw_points(kSlews, kLoads, kSlews, kLoads, 1, "few", -1), std::exception);
  auto four = draw_points(kSlews, kLoads, kSlews, kLoads, 1, "few", 4);
  EXPECT_EQ(four.size(), 8u);
  EXPECT_EQ(count_kind(four, "drawn"), 0);
}

// A last interval of 0.1% lies wholly within 0.1% of its lower end.
TEST(DrawPoints, LastIntervalAllOnTheGridFails) {
  std::vector<double> slews = {0.01, 0.1, 0.1001}, loads = {0.0005, 0.01, 0.01001};
  expect_throw_soon([&] { draw_points(slews, kLoads, slews, kLoads, 1, "narrow slew", 4); });
  expect_throw_soon([&] { draw_points(kSlews, loads, kSlews, loads, 1, "narrow load", 4); });

  // an open interval covered by another table's index
  std::vector<double> covered = kSlews;
  for (double x = kSlews[10]; x < kSlews[11]; x *= 1.0015) covered.push_back(x);
  expect_throw_soon([&] { draw_points(kSlews, kLoads, covered, kLoads, 1, "covered", 4); });
}
