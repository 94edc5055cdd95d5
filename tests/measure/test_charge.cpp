// Cross-current separation on synthetic charge sets with hand-calculated answers.
#include <gtest/gtest.h>

#include "measure/charge.h"

using namespace uvix::measure;

namespace {
constexpr double fC = 1e-15;

// An inverter whose output falls: the nfet takes 20 fC from Y to VGND, the pfet gives 2 fC from
// VPWR to Y. VPWR's source also charges 1 fC into supply-side capacitance (dq_P).
ChargeSet inverter_fall() {
  ChargeSet s;
  add_channels(s, {{"Y", "VGND", 20 * fC}, {"Y", "VPWR", -2 * fC}}, {"VPWR", "VPB"}, {"VGND", "VNB"}, {"A"});
  s.q_p = 3 * fC;      // channel 2 fC + stored 1 fC
  s.q_n = 20 * fC;     // all through the channel
  s.q_drive = -1 * fC;  // the input's source took 1 fC back
  s.q_load = -18 * fC;  // C_L * dV
  return s;
}
}  // namespace

TEST(Separation, InverterFallingOutputPfetChargeIsAllCrowbar) {
  ChargeSet s = inverter_fall();
  EXPECT_NEAR(s.ch_p, 2 * fC, 1e-30);
  EXPECT_NEAR(s.ch_n, 20 * fC, 1e-30);
  EXPECT_NEAR(s.dq.at("Y"), -18 * fC, 1e-30);
  Separation r = separate(s);
  // 1/2 * ((3 - 1) + (20 + 0) - 18) = 2 fC
  EXPECT_NEAR(r.dq_p, 1 * fC, 1e-30);
  EXPECT_NEAR(r.dq_n, 0, 1e-30);
  EXPECT_NEAR(r.q_xc, 2 * fC, 1e-30);
  EXPECT_TRUE(r.balanced);
}

TEST(Separation, GlitchingInnerNodeCountsAsCrossCurrent) {
  // An inner node n charged by 1 fC from VPWR and discharged by 1 fC to VGND in one event: net 0,
  // so its whole 1 fC passed through both networks.
  ChargeSet s;
  add_channels(s, {{"n", "VPWR", -1 * fC}, {"n", "VGND", 1 * fC}}, {"VPWR"}, {"VGND"}, {"A"});
  s.q_p = 1 * fC;
  s.q_n = 1 * fC;
  Separation r = separate(s);
  EXPECT_NEAR(r.q_xc, 1 * fC, 1e-30);
  EXPECT_TRUE(r.balanced);
}

TEST(Balance, UnbalancedSourcesFail) {
  ChargeSet s = inverter_fall();
  s.q_n += 1 * fC;  // a source charge with nowhere to have gone
  EXPECT_FALSE(separate(s).balanced);
}

TEST(Balance, ChannelOnADrivenPinFails) {
  ChargeSet s = inverter_fall();
  add_channels(s, {{"Y", "A", 0.5 * fC}}, {"VPWR"}, {"VGND"}, {"A"});
  EXPECT_NE(s.ch_driven, 0.0);
  EXPECT_FALSE(separate(s).balanced);
}

TEST(Balance, JustInsideAndJustPastEachLimit) {
  // The share: 1% of the larger side. Sources of 20 fC allow 0.2 fC.
  ChargeSet s = inverter_fall();
  s.q_n = 20 * fC + 0.199 * fC;
  s.q_p += 0.0;
  EXPECT_TRUE(separate(s).balanced);
  s.q_n = 20 * fC + 0.205 * fC;  // 0.205 > 1% of 20.205 fC
  EXPECT_FALSE(separate(s).balanced);
  // The floor: 0.05 fC where 1% is smaller.
  ChargeSet t;
  t.q_p = 1 * fC, t.q_n = 1 * fC + 0.049 * fC;
  EXPECT_TRUE(separate(t).balanced);
  t.q_n = 1 * fC + 0.051 * fC;
  EXPECT_FALSE(separate(t).balanced);
  EXPECT_DOUBLE_EQ(balance_tolerance(1 * fC), 0.05 * fC);
  EXPECT_DOUBLE_EQ(balance_tolerance(10 * fC), 0.1 * fC);
}

TEST(Separation, SourceNamedDrainGivesTheSameCharge) {
  // clkinv_8 names some pfets' drain VPWR: the same channel charge, filed the other way round.
  ChargeSet a, b;
  add_channels(a, {{"Y", "VPWR", -2 * fC}}, {"VPWR"}, {"VGND"}, {"A"});
  add_channels(b, {{"VPWR", "Y", 2 * fC}}, {"VPWR"}, {"VGND"}, {"A"});
  EXPECT_DOUBLE_EQ(a.ch_p, b.ch_p);
  EXPECT_DOUBLE_EQ(a.dq.at("Y"), b.dq.at("Y"));
}

TEST(Static, LeakageLeavesTheWindow) {
  // 10 pA before the switch at 3 ns and 20 pA after, window 1 ns to 5 ns: 20 + 40 = 60e-21 C.
  EXPECT_NEAR(less_static(100e-21, 10e-12, 20e-12, 1e-9, 3e-9, 5e-9), 40e-21, 1e-30);
  EXPECT_THROW(less_static(0, 0, 0, 1e-9, 6e-9, 5e-9), std::runtime_error);
}
