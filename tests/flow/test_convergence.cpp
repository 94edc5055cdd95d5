// The table's settings against the converged ones (reltol a tenth, a quarter of the step) at the
// four table corners of each inverter, both edges, and the points of the design review's
// step-control case (S2). Both sides run here, so a fault in the step control shows with the tool
// alone, whatever records the flow left, and the flow's written record must match the rerun.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>

#include "characterize/convergence.h"
#include "flow.h"
#include "measure/edges.h"

using namespace uvix;
using namespace uvix::flowtest;

namespace {

struct Index {
  size_t slew, load;
};

void check_cell(const std::string& cell, std::ofstream& tsv, std::map<std::string, double>& worst) {
  Flow f = load(cell, "convergence/" + cell);
  std::filesystem::remove_all(f.opt.cache_dir);
  const json& m = f.measure;
  size_t ns = m.at("slews").size(), nl = m.at("loads").size();
  ASSERT_GE(ns, 3u);
  std::vector<Index> at = {{0, 0}, {0, nl - 1}, {ns - 1, 0}, {ns - 1, nl - 1}, {ns - 2, nl - 1}};

  std::vector<characterize::PointRequest> requests;
  std::vector<json> written;
  for (const auto& ix : at)
    for (bool in_rise : {true, false}) {
      const json* event = nullptr;
      for (const auto& e : m.at("events"))
        if (e.at("input") == "A" && e.at("input_rise") == in_rise) event = &e;
      ASSERT_NE(event, nullptr) << cell << " has no event of A " << (in_rise ? "rising" : "falling");
      const json& p = event->at("points").at(ix.slew).at(ix.load);
      ASSERT_FALSE(p.is_null()) << cell << " has no table point at " << ix.slew << "," << ix.load;
      double guess = measure::ramp_time(f.h.thresholds, p.at("transition"), event->at("output_rise"));
      requests.push_back({"A", in_rise, {}, m.at("slews")[ix.slew], m.at("loads")[ix.load], guess});
      written.push_back(p);
    }

  auto table = characterize::measure_points(f.cell, f.h, f.net, f.opt, requests);
  auto converged = characterize::measure_points(f.cell, f.h, f.net, characterize::converged(f.opt), requests);
  ASSERT_EQ(table.size(), requests.size());
  ASSERT_EQ(converged.size(), requests.size());
  double vdd = m.at("vdd");
  for (size_t k = 0; k < requests.size(); ++k) {
    const auto& r = requests[k];
    char where[160];
    std::snprintf(where, sizeof where, "%s A %s slew %.4g ns load %.4g pF", cell.c_str(), r.input_rise ? "rise" : "fall",
                  r.slew * 1e9, r.load * 1e12);
    tsv << where;
    for (const auto& e : characterize::convergence_errors(table[k], converged[k], vdd)) {
      EXPECT_LE(e.share(), 1.0) << "did not converge: " << e.figure << " at " << where << ": table " << e.table
                                << ", converged " << e.converged << ", allowed " << e.allowed;
      worst[e.figure] = std::max(worst[e.figure], e.share());
      tsv << "\t" << e.figure << "\t" << e.table << "\t" << e.converged << "\t" << e.share();
    }
    // The written record is the same run at the same settings, with the flow's own window guesses.
    for (const auto& e : characterize::convergence_errors(written[k], table[k], vdd))
      EXPECT_LE(e.share(), 1.0) << "the written table differs from its rerun: " << e.figure << " at " << where
                                << ": written " << e.table << ", rerun " << e.converged << ", allowed " << e.allowed;
    tsv << "\n";
  }
}

}  // namespace

TEST(StepControl, TableCornersConvergeAtTighterSettings) {
  std::filesystem::create_directories(kRoot + "/build/reports");
  std::ofstream tsv(kRoot + "/build/reports/step-control.tsv");
  std::map<std::string, double> worst;
  check_cell(kInv, tsv, worst);
  check_cell("sky130_fd_sc_hd__clkinv_8", tsv, worst);
  ASSERT_EQ(worst.size(), 4u);
  for (const auto& [figure, share] : worst)
    std::printf("convergence: %s worst %.3f of its allowance\n", figure.c_str(), share);
}

// The largest step from the edge guess: a guess within 1.25 times the slower measured edge stands,
// one just past it runs again with the measured edge. inv_1, A rising at 0.1538 ns into 10.81 fF,
// whose output edge is shorter than its input ramp, so the ramp sets the step after a rerun.
TEST(StepControl, AGuessTooLongRunsAgainWithTheMeasuredEdge) {
  Flow f = load(kInv, "step-guess");
  std::filesystem::remove_all(f.opt.cache_dir);
  const double slew = 0.1538e-9, load = 10.81e-15;
  const double ramp = measure::ramp_time(f.h.thresholds, slew, true);
  auto largest_step = [](const json& p) {
    std::string tran = p.at("tran");
    return std::stod(tran.substr(tran.rfind(' ') + 1));
  };
  auto points = characterize::measure_points(
      f.cell, f.h, f.net, f.opt,
      {{"A", true, {}, slew, load, 0}, {"A", true, {}, slew, load, 1.2 * ramp}, {"A", true, {}, slew, load, 1.3 * ramp},
       {"A", true, {}, slew, load, 10 * ramp}});
  ASSERT_EQ(points.size(), 4u);
  double edge = measure::ramp_time(f.h.thresholds, points[0].at("transition"), false);
  ASSERT_LT(edge, ramp) << "the point no longer has an output edge shorter than its ramp";

  EXPECT_EQ(points[0].at("step_runs"), 0);
  EXPECT_NEAR(largest_step(points[0]), ramp / 100, 1e-6 * ramp);
  EXPECT_EQ(points[1].at("step_runs"), 0);
  EXPECT_NEAR(largest_step(points[1]), 1.2 * ramp / 100, 1e-6 * ramp);
  for (size_t k : {2u, 3u}) {
    EXPECT_EQ(points[k].at("step_runs"), 1) << "guess " << k;
    EXPECT_NEAR(largest_step(points[k]), ramp / 100, 1e-6 * ramp) << "guess " << k;
    EXPECT_NEAR(points[k].at("energy").get<double>(), points[0].at("energy").get<double>(), 1e-21);
  }
}
