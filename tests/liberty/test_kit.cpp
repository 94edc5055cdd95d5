// The kit's own Liberty files, read in place: parsed, written and read back unchanged.
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>

#include "liberty/ast.h"
#include "liberty/ops.h"
#include "test_util.h"

using namespace uvix::liberty;

namespace {

std::string kit_lib(const std::string& corner) {
  const char* root = std::getenv("PDK_ROOT");
  std::string pdk = root && *root ? root : "/opt/pdk";
  return pdk + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" + corner + ".lib";
}

bool exists(const std::string& path) { return std::ifstream(path).good(); }

double seconds_since(std::chrono::steady_clock::time_point t0) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
}

}  // namespace

TEST(LibertyKit, TypicalCornerRoundTrip) {
  std::string path = kit_lib("tt_025C_1v80");
  ASSERT_TRUE(exists(path)) << "missing kit file " << path;  // a missing input is a failure

  auto t0 = std::chrono::steady_clock::now();
  Document d = parse_file(path);
  double t_parse = seconds_since(t0);
  RecordProperty("parse_seconds", std::to_string(t_parse));
  std::printf("parse %s: %.3f s\n", path.c_str(), t_parse);

  const Node& lib = d.library();
  EXPECT_EQ(lib.group_name(), "sky130_fd_sc_hd__tt_025C_1v80");
  EXPECT_EQ(lib.attr_number("slew_lower_threshold_pct_rise"), 20.0);
  EXPECT_EQ(lib.attr_number("nom_voltage"), 1.8);
  EXPECT_EQ(lib.attr_text("time_unit"), "1ns");
  const Node* clu = lib.find("capacitive_load_unit");
  ASSERT_NE(clu, nullptr);
  EXPECT_EQ(clu->kind, Node::Kind::Complex);
  ASSERT_EQ(clu->args.size(), 2u);
  EXPECT_TRUE(clu->args[0].is_number);
  EXPECT_EQ(clu->args[0].number, 1.0);
  EXPECT_EQ(clu->args[1].text, "pf");
  EXPECT_TRUE(clu->args[1].quoted);

  const Node* inv = lib.find_group("cell", "sky130_fd_sc_hd__inv_1");
  ASSERT_NE(inv, nullptr);
  EXPECT_GT(inv->attr_number("area"), 0.0);
  EXPECT_EQ(inv->groups("pg_pin").size(), 4u);
  const Node* a = inv->find_group("pin", "A");
  ASSERT_NE(a, nullptr);
  EXPECT_EQ(a->attr_text("direction"), "input");
  const Node* y = inv->find_group("pin", "Y");
  ASSERT_NE(y, nullptr);
  EXPECT_EQ(y->attr_text("function"), "(!A)");
  const Node* timing = y->find("timing");
  ASSERT_NE(timing, nullptr);
  EXPECT_EQ(timing->attr_text("related_pin"), "A");
  const Node* cell_rise = timing->find("cell_rise");
  ASSERT_NE(cell_rise, nullptr);
  auto rows = table_rows(*cell_rise->find("values"));
  ASSERT_EQ(rows.size(), table_list(*cell_rise->find("index_1")).size());
  for (const auto& r : rows) EXPECT_EQ(r.size(), table_list(*cell_rise->find("index_2")).size());
  const Node* clkinv = lib.find_group("cell", "sky130_fd_sc_hd__clkinv_8");
  ASSERT_NE(clkinv, nullptr);
  EXPECT_NE(clkinv->find_group("pin", "Y"), nullptr);
  EXPECT_GT(lib.groups("cell").size(), 300u);

  t0 = std::chrono::steady_clock::now();
  std::string out = ::testing::TempDir() + "uvix_kit_tt_roundtrip.lib";
  write_file(d, out);
  double t_write = seconds_since(t0);
  t0 = std::chrono::steady_clock::now();
  Document back = parse_file(out);
  std::remove(out.c_str());
  CompareCounts c;
  auto diffs = compare(d, back, &c);
  double t_cmp = seconds_since(t0);
  std::printf("write %.3f s, read back and compare %.3f s\n", t_write, t_cmp);
  EXPECT_TRUE(diffs.empty()) << diffs.size() << " differences, first: " << diffs.front().path << " "
                             << diffs.front().what;
  EXPECT_GT(c.groups, 10000);
  EXPECT_GT(c.attributes, 50000);
  EXPECT_GT(c.table_entries, 500000);

  // One changed entry and one dropped group are found among the whole library, at their paths.
  Node* y_back = back.library().find_group("cell", "sky130_fd_sc_hd__inv_1")->find_group("pin", "Y");
  Node* values = y_back->find("timing")->find("cell_rise")->find("values");
  auto changed = table_rows(*values);
  changed[3][4] *= 1.01;
  *values = table_attr("values", changed);
  auto& inv_kids = back.library().find_group("cell", "sky130_fd_sc_hd__inv_1")->children;
  inv_kids.erase(inv_kids.begin() + 1);  // the second leakage_power, when "!A"
  diffs = compare(d, back);
  ASSERT_EQ(diffs.size(), 2u) << dump(diffs);
  EXPECT_EQ(diffs[0].path, "cell(sky130_fd_sc_hd__inv_1)/leakage_power[when=!A]");
  EXPECT_EQ(diffs[0].what, "missing in b");
  EXPECT_EQ(diffs[1].path, "cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing[related_pin=A]/cell_rise/values[3][4]");
  EXPECT_TRUE(compare(d, back, nullptr, 0.02).size() == 1u);
}

// Every number of a plain and a ccsnoise file has a unit that scale can tell, and energy follows
// the capacitance unit. The 18-file round trip itself is `make roundtrip`.
TEST(LibertyKit, EveryNumberHasAKnownUnit) {
  for (const char* corner : {"tt_025C_1v80", "ss_n40C_1v60_ccsnoise"}) {
    std::string path = kit_lib(corner);
    ASSERT_TRUE(exists(path)) << "missing kit file " << path;
    Document d = parse_file(path);
    auto rise00 = [](const Document& doc) {
      const Node* y = doc.library().find_group("cell", "sky130_fd_sc_hd__inv_1")->find_group("pin", "Y");
      return table_rows(*y->find("internal_power")->find("rise_power")->find("values"))[0][0];
    };
    double before = rise00(d);
    std::map<std::string, long> counts;
    for (auto [unit, to] : {std::pair{"capacitive_load_unit", "1ff"}, {"time_unit", "1ps"},
                            {"leakage_power_unit", "1pW"}, {"current_unit", "1uA"}})
      for (const auto& c : scale_unit(d, unit, to)) counts[c.what] = c.numbers;
    EXPECT_NEAR(rise00(d), before * 1000, 1e-12 * std::fabs(before * 1000)) << corner;
    EXPECT_GT(counts["values of rise_power"], 50000) << corner;
    EXPECT_GT(counts["values of cell_rise"], 50000) << corner;
    EXPECT_GT(counts["index of total_output_net_capacitance"], 50000) << corner;
    EXPECT_GT(counts["value"], 6000) << corner;
    if (std::string(corner).find("ccsnoise") != std::string::npos) {
      EXPECT_GT(counts["values of dc_current"], 1000000) << corner;
      EXPECT_GT(counts["index of time"], 100000) << corner;
      EXPECT_GT(counts["miller_cap_rise"], 1000) << corner;
    }
  }
}
