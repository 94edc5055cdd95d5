// Nominal runs of the two inverters through ngspice.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "characterize/nominal.h"
#include "flow.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace uvix;
using namespace uvix::flowtest;

namespace {

const std::string kClkinv = "sky130_fd_sc_hd__clkinv_8";

// Both cells share one cache, each with its own run folder
Flow load_nominal(const std::string& cell) {
  Flow f = load(cell, "nominal/inverters");
  f.opt.run_dir = kRoot + "/build/test/nominal/inverters/run-" + cell;
  f.opt.slews = f.measure.at("slews").get<std::vector<double>>();
  return f;
}

json nominal(const Flow& f, const json* reference) {
  return characterize::nominal_runs(f.cell, f.h, f.net, f.opt, f.opt.slews,
                                    f.measure.at("loads").get<std::vector<double>>(), reference);
}

void expect_runs_in_order(const json& record) {
  const std::vector<std::string> roles = {"drive", "drive", "fast", "fast", "nominal", "slow", "mid"};
  for (const auto& e : record.at("events")) {
    ASSERT_EQ(e.at("runs").size(), roles.size()) << record.at("cell") << " " << e.at("id");
    for (size_t i = 0; i < roles.size(); ++i)
      EXPECT_EQ(e.at("runs")[i].at("role"), roles[i]) << record.at("cell") << " " << e.at("id") << " run " << i;
  }
}

// The nominal run's point and its figures
void expect_nominal_point(const json& record) {
  double vdd = record.at("vdd");
  for (const auto& e : record.at("events")) {
    const json& run = e.at("runs")[4];
    double ds = e.at("ds").at("output_edge");
    EXPECT_DOUBLE_EQ(run.at("slew").get<double>(), 1.2e-9);
    EXPECT_DOUBLE_EQ(run.at("load").get<double>(), 3e-15 * ds) << e.at("id");
    EXPECT_EQ(e.at("l_nom"), run.at("load"));
    EXPECT_DOUBLE_EQ(e.at("ceff_nom").get<double>(), run.at("q_xc").get<double>() / vdd) << e.at("id");
    EXPECT_EQ(e.at("q_state"), run.at("q_state"));
  }
}

// The slope by hand from the two drive runs' delays
void expect_slope_by_hand(const json& record) {
  for (const auto& e : record.at("events")) {
    const json& light = e.at("runs")[0];
    const json& heavy = e.at("runs")[1];
    EXPECT_EQ(light.at("load"), 3e-15);
    EXPECT_EQ(heavy.at("load"), 25e-15);
    double by_hand = (heavy.at("delay").get<double>() - light.at("delay").get<double>()) / 22e-15;
    EXPECT_NEAR(e.at("delay_slope").get<double>(), by_hand, 1e-9 * by_hand) << record.at("cell") << " " << e.at("id");
  }
}

}  // namespace

TEST(NominalRuns, InverterThenClkinv8) {
  fs::remove_all(kRoot + "/build/test/nominal/inverters");
  Flow inv = load_nominal(kInv), clk = load_nominal(kClkinv);

  json a = nominal(inv, nullptr);
  ASSERT_EQ(a.at("events").size(), 2u);
  expect_runs_in_order(a);
  for (const auto& e : a.at("events")) {
    EXPECT_EQ(e.at("ds").at("output_edge").get<double>(), 1.0);
    EXPECT_EQ(e.at("ds").at("weaker_network").get<double>(), 1.0);
    EXPECT_EQ(e.at("ds").at("geometric_mean").get<double>(), 1.0);
  }
  // With a DS of 1 the nominal and slow runs are the drive runs again
  EXPECT_GE(a.at("cached").get<int>(), 4);
  expect_nominal_point(a);
  expect_slope_by_hand(a);

  json b = nominal(clk, &a);
  ASSERT_EQ(b.at("events").size(), 2u);
  expect_runs_in_order(b);
  double ds[2];
  for (size_t k = 0; k < 2; ++k) {
    ds[k] = b["events"][k].at("ds").at("output_edge");
    EXPECT_GT(ds[k], 2.0) << b["events"][k].at("id");
    EXPECT_LT(ds[k], 15.0) << b["events"][k].at("id");
  }
  EXPECT_NE(b["events"][0].at("output_rise"), b["events"][1].at("output_rise"));
  for (size_t k = 0; k < 2; ++k) {
    const json& c = b["events"][k].at("ds");
    EXPECT_EQ(c.at("weaker_network").get<double>(), std::min(ds[0], ds[1]));
    EXPECT_DOUBLE_EQ(c.at("geometric_mean").get<double>(), std::sqrt(ds[k] * std::min(ds[0], ds[1])));
  }
  expect_nominal_point(b);
  expect_slope_by_hand(b);

  // Again on the warm cache
  json again = nominal(clk, &a);
  EXPECT_EQ(again.at("runs").get<int>(), 0) << "a warm cache ran ngspice";
  EXPECT_EQ(again.at("events"), b.at("events"));
}

TEST(NominalRuns, AReferenceMissingOrMisplacedFails) {
  Flow inv = load_nominal(kInv), clk = load_nominal(kClkinv);
  EXPECT_THROW(nominal(clk, nullptr), characterize::NominalInputError);
  json self = {{"cell", kInv}};
  EXPECT_THROW(nominal(inv, &self), characterize::NominalInputError);
}

TEST(NominalRuns, ASlowOnTheIndexIsRefusedBeforeAnyRun) {
  Flow inv = load_nominal(kInv);
  inv.opt.slews.push_back(1.2e-9 * 1.0005);
  inv.opt.run_dir = kRoot + "/build/test/nominal/refused/run";
  inv.opt.cache_dir = kRoot + "/build/test/nominal/refused/cache";
  fs::remove_all(kRoot + "/build/test/nominal/refused");
  EXPECT_THROW(nominal(inv, nullptr), characterize::OnIndexError);
  EXPECT_FALSE(fs::exists(inv.opt.run_dir)) << "a refused plan started ngspice";
}

TEST(NominalRuns, AFailedRunThrowsWithTheCellAndThePoint) {
  Flow inv = load_nominal(kInv);
  inv.opt.run_dir = kRoot + "/build/test/nominal/failed/run";
  inv.opt.cache_dir = kRoot + "/build/test/nominal/failed/cache";
  fs::remove_all(kRoot + "/build/test/nominal/failed");
  // No tail is small enough, and no doubling is allowed
  inv.opt.max_doublings = 0;
  inv.opt.settle_charge = -1;
  try {
    nominal(inv, nullptr);
    ADD_FAILURE() << "a run that never settled gave a record";
  } catch (const characterize::CharacterizeError& e) {
    ASSERT_EQ(e.failures.size(), 1u);
    EXPECT_EQ(e.failures[0].cell, kInv);
    EXPECT_EQ(e.failures[0].point, "A:rise@slew=1.2e-09,load=3e-15 (drive)");
    EXPECT_NE(e.failures[0].reason.find("never settled"), std::string::npos) << e.failures[0].reason;
  }
}
