// The nominal runs' plan, its checks and the DS candidates, with no ngspice.
#include <gtest/gtest.h>

#include <cmath>
#include <limits>

#include "characterize/nominal.h"
#include "characterize/worker.h"

using namespace uvix::characterize;
using nlohmann::json;

namespace {

// A reference record as nominal_runs() writes it, with only what reference_slopes() reads
json reference_record(double slope_rise, double slope_fall) {
  json r = {{"cell", kReferenceCell}, {"corner", "tt_025C_1v80"}, {"plan", to_json(NominalPlan())}};
  r["events"] = {{{"id", "A:rise"}, {"output_rise", false}, {"delay_slope", slope_fall}},
                 {{"id", "A:fall"}, {"output_rise", true}, {"delay_slope", slope_rise}}};
  return r;
}

}  // namespace

TEST(NominalPlan, SevenRunsInOrderAtADriveOfTwo) {
  auto runs = plan_runs(NominalPlan(), 2.0);
  ASSERT_EQ(runs.size(), 7u);
  const char* roles[] = {"drive", "drive", "fast", "fast", "nominal", "slow", "mid"};
  const double slews[] = {1.2e-9, 1.2e-9, 12.5e-12, 12.5e-12, 1.2e-9, 1.2e-9, 0.2e-9};
  const double loads[] = {3e-15, 25e-15, 6e-15, 50e-15, 6e-15, 50e-15, 6e-15};
  for (size_t i = 0; i < runs.size(); ++i) {
    EXPECT_EQ(runs[i].role, roles[i]) << "run " << i;
    EXPECT_DOUBLE_EQ(runs[i].slew, slews[i]) << "run " << i;
    EXPECT_DOUBLE_EQ(runs[i].load, loads[i]) << "run " << i;
  }
}

TEST(NominalPlan, DriveLoadsStayAbsolute) {
  auto one = plan_runs(NominalPlan(), 1.0), five = plan_runs(NominalPlan(), 5.0);
  for (size_t i = 0; i < 2; ++i) EXPECT_EQ(one[i].load, five[i].load);
  for (size_t i = 2; i < 7; ++i) EXPECT_DOUBLE_EQ(five[i].load, 5 * one[i].load);
}

TEST(NominalPlan, WrittenWithItsConstants) {
  json j = to_json(NominalPlan());
  EXPECT_EQ(j.at("s_fast"), 12.5e-12);
  EXPECT_EQ(j.at("s_mid"), 0.2e-9);
  EXPECT_EQ(j.at("s_slow"), 1.2e-9);
  EXPECT_EQ(j.at("s_nom"), j.at("s_slow"));
  EXPECT_EQ(j.at("drive_loads"), json({3e-15, 25e-15}));
  EXPECT_EQ(j.at("relative_loads"), json({3e-15, 25e-15}));
  EXPECT_EQ(j.at("l_nom_1"), 3e-15);
}

// Off the index

TEST(OffIndex, SlewJustInsideAndJustPastTheShare) {
  std::vector<NominalRun> runs = {{"fast", 12.5e-12, 1e-15}};
  const std::vector<double> loads = {2e-15};
  EXPECT_THROW(check_off_index(runs, {12.5e-12 * 1.0009}, loads), OnIndexError);
  EXPECT_THROW(check_off_index(runs, {12.5e-12 * 0.9991}, loads), OnIndexError);
  EXPECT_THROW(check_off_index(runs, {12.5e-12}, loads), OnIndexError);
  EXPECT_NO_THROW(check_off_index(runs, {12.5e-12 * 1.0011}, loads));
  EXPECT_NO_THROW(check_off_index(runs, {12.5e-12 * 0.9989}, loads));
}

TEST(OffIndex, LoadJustInsideAndJustPastTheShare) {
  std::vector<NominalRun> runs = {{"drive", 1.2e-9, 3e-15}, {"slow", 1.2e-9, 50e-15}};
  const std::vector<double> slews = {1e-11, 1.5e-9};
  EXPECT_THROW(check_off_index(runs, slews, {1e-15, 50e-15 * 1.0009}), OnIndexError);
  EXPECT_THROW(check_off_index(runs, slews, {3e-15 * 0.9991, 1e-13}), OnIndexError);
  EXPECT_NO_THROW(check_off_index(runs, slews, {1e-15, 50e-15 * 1.0011}));
  EXPECT_NO_THROW(check_off_index(runs, slews, {3e-15 * 0.9989, 1e-13}));
}

TEST(OffIndex, TheFlowsGridLeavesThePlanAlone) {
  const std::vector<double> slews = {0.01e-9,  0.01577e-9, 0.02487e-9, 0.03922e-9, 0.06185e-9, 0.09753e-9,
                                     0.1538e-9, 0.2425e-9,  0.3825e-9,  0.6032e-9,  0.9512e-9,  1.5e-9};
  const std::vector<double> loads = {5e-16,     8.345e-16, 1.393e-15, 2.325e-15, 3.88e-15,  6.476e-15,
                                     1.081e-14, 1.804e-14, 3.011e-14, 5.026e-14, 8.388e-14, 1.4e-13};
  EXPECT_NO_THROW(check_off_index(plan_runs(NominalPlan(), 1.0), slews, loads));
}

TEST(OffIndex, AnEmptyOrGarbledIndexFails) {
  auto runs = plan_runs(NominalPlan(), 1.0);
  const std::vector<double> good = {1e-9};
  EXPECT_THROW(check_off_index(runs, {}, good), NominalInputError);
  EXPECT_THROW(check_off_index(runs, good, {}), NominalInputError);
  EXPECT_THROW(check_off_index(runs, {std::nan("")}, good), NominalInputError);
  EXPECT_THROW(check_off_index(runs, good, {-1e-15}), NominalInputError);
  EXPECT_THROW(check_off_index(runs, good, {std::numeric_limits<double>::infinity()}), NominalInputError);
}

// Delay slope

TEST(DelaySlope, OverTheLoadStep) {
  EXPECT_DOUBLE_EQ(delay_slope(100e-12, 3e-15, 320e-12, 25e-15), 1e4);
}

TEST(DelaySlope, FlatOrFallingFails) {
  EXPECT_THROW(delay_slope(100e-12, 3e-15, 100e-12, 25e-15), PointError);
  EXPECT_THROW(delay_slope(100e-12, 3e-15, 99e-12, 25e-15), PointError);
  EXPECT_THROW(delay_slope(100e-12, 3e-15, 120e-12, 3e-15), PointError);
  EXPECT_THROW(delay_slope(std::nan(""), 3e-15, 120e-12, 25e-15), PointError);
}

// DS candidates

TEST(DriveCandidates, WeakerNetworkTakesTheSmallerInBothOrders) {
  DriveCandidates a = drive_candidates(4.0, 9.0);
  EXPECT_EQ(a.output_edge, 4.0);
  EXPECT_EQ(a.weaker_network, 4.0);
  EXPECT_DOUBLE_EQ(a.geometric_mean, 4.0);

  DriveCandidates b = drive_candidates(9.0, 4.0);
  EXPECT_EQ(b.output_edge, 9.0);
  EXPECT_EQ(b.weaker_network, 4.0);
  EXPECT_DOUBLE_EQ(b.geometric_mean, 6.0);
}

TEST(DriveCandidates, NonPositiveFails) {
  EXPECT_THROW(drive_candidates(0.0, 2.0), NominalInputError);
  EXPECT_THROW(drive_candidates(2.0, -1.0), NominalInputError);
  EXPECT_THROW(drive_candidates(std::nan(""), 2.0), NominalInputError);
}

TEST(DriveCandidates, PairedByInputAndSideState) {
  std::vector<EdgeDrive> events = {{"A", "B", true, 3.0},
                                   {"A", "B", false, 5.0},
                                   {"A", "!B", true, 8.0},
                                   {"A", "!B", false, 2.0}};
  auto c = drive_candidates(events);
  ASSERT_EQ(c.size(), 4u);
  EXPECT_EQ(c[0].weaker_network, 3.0);
  EXPECT_EQ(c[1].weaker_network, 3.0);
  EXPECT_EQ(c[2].weaker_network, 2.0);
  EXPECT_EQ(c[3].weaker_network, 2.0);
  EXPECT_DOUBLE_EQ(c[1].geometric_mean, std::sqrt(15.0));
  EXPECT_DOUBLE_EQ(c[2].geometric_mean, 4.0);
}

TEST(DriveCandidates, AMissingOrSecondPartnerFails) {
  EXPECT_THROW(drive_candidates(std::vector<EdgeDrive>{{"A", "", true, 1.0}}), NominalInputError);
  EXPECT_THROW(drive_candidates(std::vector<EdgeDrive>{{"A", "B", true, 1.0}, {"A", "!B", false, 1.0}}),
               NominalInputError);
  EXPECT_THROW(drive_candidates(std::vector<EdgeDrive>{{"A", "", true, 1.0}, {"A", "", false, 1.0}, {"A", "", false, 2.0}}),
               NominalInputError);
}

// The reference's record

TEST(ReferenceSlopes, ReadByOutputEdge) {
  auto s = reference_slopes(reference_record(2e4, 1e4), "tt_025C_1v80", NominalPlan());
  EXPECT_EQ(s.rise, 2e4);
  EXPECT_EQ(s.fall, 1e4);
  EXPECT_EQ(s.of(true), 2e4);
  EXPECT_EQ(s.of(false), 1e4);
}

TEST(ReferenceSlopes, ReadBackFromItsText) {
  json r = json::parse(reference_record(2e4, 1e4).dump(1));
  EXPECT_NO_THROW(reference_slopes(r, "tt_025C_1v80", NominalPlan()));
}

TEST(ReferenceSlopes, AnotherCellCornerOrPlanFails) {
  const NominalPlan plan;
  json r = reference_record(2e4, 1e4);
  r["cell"] = "sky130_fd_sc_hd__clkinv_8";
  EXPECT_THROW(reference_slopes(r, "tt_025C_1v80", plan), NominalInputError);
  EXPECT_THROW(reference_slopes(reference_record(2e4, 1e4), "ss_n40C_1v60", plan), NominalInputError);
  NominalPlan other;
  other.s_fast = 15e-12;
  EXPECT_THROW(reference_slopes(reference_record(2e4, 1e4), "tt_025C_1v80", other), NominalInputError);
}

TEST(ReferenceSlopes, TwoEventsOfOneEdgeFail) {
  json r = reference_record(2e4, 1e4);
  r["events"].push_back({{"id", "A:fall:x"}, {"output_rise", true}, {"delay_slope", 3e4}});
  EXPECT_THROW(reference_slopes(r, "tt_025C_1v80", NominalPlan()), NominalInputError);
}

TEST(ReferenceSlopes, AMissingEdgeOrGarbledSlopeFails) {
  const NominalPlan plan;
  json r = reference_record(2e4, 1e4);
  r["events"].erase(1);
  EXPECT_THROW(reference_slopes(r, "tt_025C_1v80", plan), NominalInputError);

  r = reference_record(2e4, 1e4);
  r["events"][0]["delay_slope"] = "1e4";
  EXPECT_THROW(reference_slopes(r, "tt_025C_1v80", plan), NominalInputError);

  EXPECT_THROW(reference_slopes(reference_record(2e4, -1e4), "tt_025C_1v80", plan), NominalInputError);

  r = reference_record(2e4, 1e4);
  r.erase("events");
  EXPECT_THROW(reference_slopes(r, "tt_025C_1v80", plan), NominalInputError);
  EXPECT_THROW(reference_slopes(json::array(), "tt_025C_1v80", plan), NominalInputError);
}
