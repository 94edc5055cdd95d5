// The probe on synthetic waveforms whose crossings and integrals are known by hand.
#include <gtest/gtest.h>

#include <cmath>

#include "measure/charge.h"
#include "measure/trace.h"

using namespace uvix::measure;

namespace {
// Feeds rows of (time, a, b) to a probe, as ngspice's SendData would.
Trace run(ProbeSpec spec, const std::vector<std::vector<double>>& rows, std::vector<std::string> names = {"time", "a", "b"}) {
  Probe p(spec);
  p.begin(names);
  for (const auto& r : rows) p.point(r);
  return p.finish();
}
}  // namespace

TEST(Probe, CrossingsOfARampAtTheThresholds) {
  // a ramps 0 -> 1.8 V from 1 ns to 2 ns: 50% at 1.5 ns, 20% at 1.2 ns, 80% at 1.8 ns.
  ProbeSpec s;
  s.levels = {{"a", 0.9, true}, {"a", 0.36, true}, {"a", 1.44, true}, {"a", 0.9, false}};
  Trace t = run(s, {{0, 0, 0}, {1e-9, 0, 0}, {2e-9, 1.8, 0}, {3e-9, 1.8, 0}});
  EXPECT_NEAR(t.cross[0], 1.5e-9, 1e-21);
  EXPECT_NEAR(t.cross[1], 1.2e-9, 1e-21);
  EXPECT_NEAR(t.cross[2], 1.8e-9, 1e-21);
  EXPECT_TRUE(std::isnan(t.cross[3]));  // never falls through 0.9 V
  EXPECT_EQ(t.cross_count[0], 1);
}

TEST(Probe, LastCrossingAndGlitchCount) {
  // b passes 0.9 V up, down and up again: the last rising crossing counts, three crossings in all.
  ProbeSpec s;
  s.levels = {{"b", 0.9, true}};
  Trace t = run(s, {{0, 0, 0}, {1, 0, 1.8}, {2, 0, 0}, {3, 0, 1.8}});
  EXPECT_DOUBLE_EQ(t.cross[0], 2.5);
  EXPECT_EQ(t.cross_count[0], 3);
}

TEST(Probe, TrapezoidIntegralFromAWindowStartInsideASegment) {
  // a = 2 A on [0,1] then falls to 0 at t=2; window from t0 = 0.5: 2*0.5 + (2+0)/2*1 = 2.
  ProbeSpec s;
  s.t0 = 0.5;
  s.integrate = {"a"};
  s.watch = {"a"};
  Trace t = run(s, {{0, 2, 0}, {1, 2, 0}, {2, 0, 0}});
  EXPECT_DOUBLE_EQ(t.integral.at("a"), 2.0);
  EXPECT_DOUBLE_EQ(t.start.at("a"), 2.0);  // interpolated at t0
  EXPECT_DOUBLE_EQ(t.end.at("a"), 0.0);
}

TEST(Probe, IntegralAtEachCrossing) {
  // b ramps 0 -> 1 V on [1, 3] s; a = t A: from t0 = 0.5 the integral of a to b's 20% crossing
  // (1.4 s) is (1.4^2 - 0.5^2) / 2 = 0.855 and to its 80% crossing (2.6 s) 3.255. The samples lie
  // a second apart, so the crossings fall inside segments and the part past each comes off by
  // trapezoid, which is exact for a straight a.
  ProbeSpec s;
  s.t0 = 0.5;
  s.integrate = {"a"};
  s.levels = {{"b", 0.2, true}, {"b", 0.8, true}, {"b", 0.5, false}};
  Trace t = run(s, {{0, 0, 0}, {1, 1, 0}, {2, 2, 0.5}, {3, 3, 1}, {4, 4, 1}});
  ASSERT_EQ(t.integral_at_cross.size(), 3u);
  EXPECT_NEAR(t.integral_at_cross[0].at("a"), 0.855, 1e-12);
  EXPECT_NEAR(t.integral_at_cross[1].at("a"), 3.255, 1e-12);
  EXPECT_TRUE(t.integral_at_cross[2].empty());  // never falls
  // A crossing before t0 in the segment that t0 cuts integrates nothing.
  s.t0 = 1.5;
  Trace late = run(s, {{0, 0, 0}, {1, 1, 0}, {2, 2, 0.5}, {3, 3, 1}, {4, 4, 1}});
  EXPECT_DOUBLE_EQ(late.integral_at_cross[0].at("a"), 0.0);
  EXPECT_NEAR(late.integral_at_cross[1].at("a"), (2.6 * 2.6 - 1.5 * 1.5) / 2, 1e-12);
}

TEST(Probe, LeastAndGreatestInBothOrders) {
  ProbeSpec s;
  s.watch = {"a"};
  Trace up = run(s, {{0, 1, 0}, {1, 3, 0}, {2, 2, 0}});
  Trace down = run(s, {{0, 2, 0}, {1, 3, 0}, {2, 1, 0}});
  EXPECT_EQ(up.least.at("a"), 1);
  EXPECT_EQ(up.greatest.at("a"), 3);
  EXPECT_EQ(down.least.at("a"), 1);
  EXPECT_EQ(down.greatest.at("a"), 3);
}

TEST(Probe, AMissingVectorFails) {
  ProbeSpec s;
  s.integrate = {"c"};
  Probe p(s);
  p.begin({"time", "a"});
  p.point({0, 1});
  p.point({1, 1});
  EXPECT_THROW(p.finish(), std::runtime_error);
}

TEST(Probe, NoDataFails) {
  ProbeSpec s;
  Probe p(s);
  EXPECT_THROW(p.finish(), std::runtime_error);
  p.begin({"time"});
  p.point({0});
  EXPECT_THROW(p.finish(), std::runtime_error);  // one point is not a window
}

TEST(Probe, ChannelCurrentTakesItsSignFromTheTerminals) {
  // [id] is a magnitude: 1 A while the drain (a) sits above the source (b), then the terminals swap.
  ProbeSpec s;
  s.channels = {{"i", "a", "b", 0, 0}, {"i", "a", "", 0, 0.5}};
  Probe p(s);
  p.begin({"time", "i", "a", "b"});
  p.point({0, 1, 1, 0});
  p.point({1, 1, 1, 0});
  p.point({2, 1, 0, 1});
  p.point({3, 1, 0, 1});
  Trace t = p.finish();
  // +1 on [0,1], trapezoid through the swap on [1,2] gives 0, -1 on [2,3].
  EXPECT_DOUBLE_EQ(t.integral.at("i"), 0.0);
  EXPECT_DOUBLE_EQ(channel_current(2.0, 1.0, 0.0), 2.0);
  EXPECT_DOUBLE_EQ(channel_current(2.0, 0.0, 1.0), -2.0);
  EXPECT_DOUBLE_EQ(channel_current(2.0, 1.0, 1.0), 0.0);
}

namespace {
// An inverter's two channels: a pull-up pfet from VPWR (1.8 V) to Y and a pull-down nfet from Y to VGND.
ProbeSpec inverter_channels() {
  ProbeSpec s;
  s.channels = {{"ip", "y", "", 0, 1.8}, {"in", "y", "", 0, 0.0}};
  s.filing.drain = {0, 0};
  s.filing.source = {Filing::kSupply, Filing::kGround};
  s.filing.names = {"Y"};
  return s;
}
}  // namespace

TEST(Probe, CrowbarFlowIntegratesTheOverlapOfBothNetworks) {
  // Y at 0.9 V: the flow through an inverter at each instant is the smaller of the two currents.
  // id: pull-up 0, 1, 0 A; pull-down 0, 1, 2 A.
  ProbeSpec s = inverter_channels();
  auto rows = std::vector<std::vector<double>>{{0, 0, 0, 0.9}, {1, 1, 1, 0.9}, {2, 0, 2, 0.9}};
  Trace t = run(s, rows, {"time", "ip", "in", "y"});
  EXPECT_DOUBLE_EQ(t.integral.at(flow_name(0)), 1.0);  // min(p, n) = 0, 1, 0
  EXPECT_EQ(t.integral.count(flow_name(1)), 0u);       // one stage
  EXPECT_DOUBLE_EQ(t.integral.at("ip"), -1.0);  // drain-to-source: Y to VPWR is against the flow
  // From a window start inside the first segment: min is 0.5 at t0 = 0.5, so 0.375 + 0.5.
  s.t0 = 0.5;
  Trace w = run(s, rows, {"time", "ip", "in", "y"});
  EXPECT_DOUBLE_EQ(w.integral.at(flow_name(0)), 0.875);
}

TEST(Probe, AMissingChannelCurrentFailsByName) {
  // The pull-down's [id] never sent: the flow cannot be formed, and the point fails naming it
  ProbeSpec s = inverter_channels();
  Probe p(s);
  p.begin({"time", "ip", "y"});
  p.point({0, 0, 0.9});
  p.point({1, 1, 0.9});
  try {
    p.finish();
    ADD_FAILURE() << "a trace without the pull-down's current passed";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("not sent by ngspice: in"), std::string::npos) << e.what();
  }
}

TEST(Probe, AReversedPullUpIsNoCrowbar) {
  // Y above VPWR (a Miller bump): the pfet carries charge from Y into VPWR, which is no crossing current.
  ProbeSpec s = inverter_channels();
  Trace t = run(s, {{0, 1, 1, 1.9}, {1, 1, 1, 1.9}}, {"time", "ip", "in", "y"});
  EXPECT_DOUBLE_EQ(t.integral.at(flow_name(0)), 0.0);
}

TEST(Probe, EachStageHasItsOwnFlow) {
  // Stage 0 (m at 0.9 V) carries a crowbar of 0, 2, 0 A; stage 1 (Y at 1.9 V, above VPWR) sends
  // 0, 1, 0 A back into VPWR through its pfet, which no path from VPWR to VGND can use. Stage 0
  // integrates to 2, stage 1 to 0. The stages meet only at the supplies, so one network of all
  // four channels gives the same 2.
  ProbeSpec s;
  s.channels = {{"ip0", "m", "", 0, 1.8}, {"in0", "m", "", 0, 0.0}, {"ip1", "y", "", 0, 1.8}, {"in1", "y", "", 0, 0.0}};
  s.filing.names = {"M", "Y"};
  s.filing.drain = {0, 0, 1, 1};
  s.filing.source = {Filing::kSupply, Filing::kGround, Filing::kSupply, Filing::kGround};
  s.filing.stages = 2;
  s.filing.channel_stage = {0, 0, 1, 1};
  s.filing.node_stage = {0, 1};
  std::vector<std::string> names = {"time", "ip0", "in0", "ip1", "in1", "m", "y"};
  auto rows = std::vector<std::vector<double>>{
      {0, 0, 0, 0, 0, 0.9, 1.9}, {1, 2, 2, 1, 0, 0.9, 1.9}, {2, 0, 0, 0, 0, 0.9, 1.9}};
  Trace t = run(s, rows, names);
  EXPECT_DOUBLE_EQ(t.integral.at(flow_name(0)), 2.0);
  EXPECT_DOUBLE_EQ(t.integral.at(flow_name(1)), 0.0);
  EXPECT_EQ(t.integral.count("xc:abs:Y"), 0u);

  s.filing.stages = 1;
  s.filing.channel_stage = {0, 0, 0, 0};
  s.filing.node_stage = {0, 0};
  Trace whole = run(s, rows, names);
  EXPECT_DOUBLE_EQ(whole.integral.at(flow_name(0)), 2.0);
  EXPECT_EQ(whole.integral.count(flow_name(1)), 0u);
}
