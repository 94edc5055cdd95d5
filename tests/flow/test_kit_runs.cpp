// The kit runs on inv_1 against a 2 by 2 kit library: each row's edge, its kit entry, and one point
// run again on its own.
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <fstream>

#include "liberty/ast.h"
#include "validate/kit_timing.h"
#include "flow.h"

using namespace uvix;
using namespace uvix::flowtest;

TEST(KitRuns, EdgesEntriesAndOnePointRunAgain) {
  Flow f = load(kInv, "kit_runs");
  liberty::Document kit = liberty::parse_file(kRoot + "/tests/cases/validate/inv_2x2.lib");

  std::filesystem::create_directories(f.opt.run_dir);
  std::string kit_path = kRoot + "/build/test/kit_runs/kit-netlist.spice";
  std::ofstream(kit_path) << spice::subckt_text(
      spice::read_text(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"), kInv);
  spice::Netlist kit_net = spice::read_netlist(kit_path);
  characterize::Options kit_opt = f.opt;
  kit_opt.netlist_path = kit_path;
  kit_opt.run_dir = f.opt.run_dir + "/kit";

  auto runs = validate::kit_runs(kit.library(), f.cell, f.h, kit_net, kit_opt, f.net, f.opt);
  ASSERT_EQ(runs.size(), 16u);

  std::map<std::string, int> per_table;
  const validate::KitRun* rise = nullptr;
  for (const auto& r : runs) {
    ++per_table[r.table];
    EXPECT_EQ(r.arc, "A->Y");
    bool slow = std::fabs(r.slew_ns - 0.05) < 1e-9, large = std::fabs(r.load_pf - 0.002) < 1e-12;
    if (r.table == "cell_rise" && slow && !large) rise = &r;
    if (r.table == "fall_transition" && !slow && large) EXPECT_NEAR(r.kit_ps, 18.3, 1e-9);
  }
  EXPECT_EQ(per_table, (std::map<std::string, int>{
                           {"cell_rise", 4}, {"cell_fall", 4}, {"rise_transition", 4}, {"fall_transition", 4}}));

  // cell_rise at slew 0.05 ns, load 0.5 fF: the kit's entry [1][0], and the output's rise from A falling.
  ASSERT_NE(rise, nullptr);
  EXPECT_NEAR(rise->kit_ps, 40.3, 1e-9);
  characterize::PointRequest fall_in{"A", false, {}, 0.05e-9, 0.0005e-12};
  characterize::PointRequest rise_in{"A", true, {}, 0.05e-9, 0.0005e-12};
  auto again = characterize::measure_points(f.cell, f.h, kit_net, kit_opt, {fall_in, rise_in});
  EXPECT_NEAR(rise->kit_netlist_ps, again[0].at("delay").get<double>() * 1e12, 1e-6);
  EXPECT_GT(std::fabs(rise->kit_netlist_ps - again[1].at("delay").get<double>() * 1e12), 2.0);
  auto own = characterize::measure_points(f.cell, f.h, f.net, f.opt, {fall_in});
  EXPECT_NEAR(rise->extracted_ps, own[0].at("delay").get<double>() * 1e12, 1e-6);
  // The extraction's parasitics slow the smallest load.
  EXPECT_GT(rise->extracted_ps, rise->kit_netlist_ps);
}
