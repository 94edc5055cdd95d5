// Delay and slew at the header's thresholds, with the derate; ramps through the slew thresholds.
#include <gtest/gtest.h>

#include <cmath>

#include "measure/edges.h"

using namespace uvix::measure;
using uvix::liberty::Thresholds;

TEST(Ramp, TwentyToEightyTakesTheSlew) {
  Thresholds th;  // 20/80, derate 1
  EXPECT_DOUBLE_EQ(ramp_time(th, 0.6e-9, true), 1e-9);
  th.lower_fall = 10, th.upper_fall = 90, th.derate = 0.5;
  // 10-90% takes slew * derate = 0.4 ns, so the full ramp is 0.5 ns.
  EXPECT_DOUBLE_EQ(ramp_time(th, 0.8e-9, false), 0.5e-9);
}

TEST(Ramp, BadThresholdsFail) {
  Thresholds th;
  th.lower_rise = 80, th.upper_rise = 20;
  EXPECT_THROW(ramp_time(th, 1e-9, true), std::runtime_error);
  th = Thresholds{};
  th.derate = 0;
  EXPECT_THROW(ramp_time(th, 1e-9, true), std::runtime_error);
  EXPECT_THROW(ramp_time(Thresholds{}, 0, true), std::runtime_error);
}

TEST(Edge, DelayAndSlewWithTheDerate) {
  Thresholds th;
  th.derate = 0.5;
  Trace t;
  // input 50% at 1.0, output 50% at 1.3, output falls through 80% at 1.2 and 20% at 1.5
  t.cross = {1.0, 1.3, 1.5, 1.2};
  t.cross_count = {1, 1, 1, 1};
  EdgeTiming e = edge_timing(t, th, false);
  EXPECT_NEAR(e.delay, 0.3, 1e-15);
  EXPECT_NEAR(e.slew, 0.6, 1e-15);  // 0.3 measured, divided by the derate
}

TEST(Edge, RisingOutputPassesLowerFirst) {
  Trace t;
  t.cross = {1.0, 1.3, 1.2, 1.5};
  t.cross_count = {1, 1, 1, 1};
  EXPECT_NEAR(edge_timing(t, Thresholds{}, true).slew, 0.3, 1e-15);
  // The same crossings read as a falling output come out of order.
  EXPECT_THROW(edge_timing(t, Thresholds{}, false), std::runtime_error);
}

TEST(Edge, AMissingCrossingFails) {
  Trace t;
  t.cross = {1.0, std::nan(""), 1.2, 1.5};
  t.cross_count = {1, 0, 1, 1};
  EXPECT_THROW(edge_timing(t, Thresholds{}, true), std::runtime_error);
  t.cross = {1.0};
  EXPECT_THROW(edge_timing(t, Thresholds{}, true), std::runtime_error);
}

TEST(Edge, LevelsFollowTheHeader) {
  Thresholds th;
  th.input_rise = 40, th.output_fall = 60, th.lower_fall = 10, th.upper_fall = 90;
  auto l = arc_levels(th, 2.0, "a", true, "y", false);
  ASSERT_EQ(l.size(), 4u);
  EXPECT_DOUBLE_EQ(l[0].level, 0.8);
  EXPECT_TRUE(l[0].rise);
  EXPECT_DOUBLE_EQ(l[1].level, 1.2);
  EXPECT_FALSE(l[1].rise);
  EXPECT_DOUBLE_EQ(l[2].level, 0.2);
  EXPECT_DOUBLE_EQ(l[3].level, 1.8);
}

TEST(InputWindow, ChargeBetweenTheSlewThresholds) {
  // A falling input of 1.8 V with thresholds 20/80: the window holds 1.08 V, and the charge is the
  // integral at the later crossing less the one at the earlier, whichever lies first.
  Thresholds th;
  auto levels = input_window_levels(th, 1.8, "a", false);
  ASSERT_EQ(levels.size(), kWindowLevels);
  EXPECT_DOUBLE_EQ(levels[0].level, 0.36);
  EXPECT_DOUBLE_EQ(levels[1].level, 1.44);
  EXPECT_FALSE(levels[0].rise);
  Trace tr;
  tr.cross = {1e-9, 2e-9, 1.5e-9};
  tr.integral_at_cross = {{}, {{"i", -3e-15}}, {{"i", -1e-15}}};
  Window w = input_window(tr, th, 1.8, false, "i");
  EXPECT_DOUBLE_EQ(w.charge, 2e-15);
  EXPECT_DOUBLE_EQ(w.volts, 1.08);
  EXPECT_THROW(input_window(tr, th, 1.8, false, "nokit"), std::runtime_error);
  tr.cross[2] = std::nan("");
  EXPECT_THROW(input_window(tr, th, 1.8, false, "i"), std::runtime_error);
  tr.integral_at_cross.pop_back();
  EXPECT_THROW(input_window(tr, th, 1.8, false, "i"), std::runtime_error);
}
