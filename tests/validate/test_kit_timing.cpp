// Reading signoff's reference comparison and the kit runs, and cutting one cell from the kit's netlist.
#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "paths.h"
#include "spice/deck.h"
#include "spice/netlist.h"
#include "validate/kit_timing.h"
#include "validate/table.h"

using namespace uvix;
using validate::BenchError;

namespace {

std::string written(const std::string& name, const std::string& text) {
  std::string dir = std::string(UVIX_ROOT) + "/build/test/kit_timing";
  std::filesystem::create_directories(dir);
  std::ofstream(dir + "/" + name) << text;
  return dir + "/" + name;
}

const std::string kHead = "cell,arc,timing_type,table,index,own_ps,kit_ps\n";

std::string kit_netlist() {
  const char* root = std::getenv("PDK_ROOT");
  return std::string(root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

}  // namespace

TEST(KitReference, ReadsSignoffsRows) {
  auto rows = validate::read_reference_csv(
      written("good.csv", kHead + "nokit_inv,A-Y,combinational,cell_rise,0 0,130,100\r\nnokit_inv,A-Y,"
                                  "combinational,fall_transition,1 2,-45,-50\n"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].table, "cell_rise");
  EXPECT_EQ(rows[1].index, "1 2");
  EXPECT_DOUBLE_EQ(rows[0].error_pct(), 30);
  // Against a negative kit value, a greater value is still a positive error.
  EXPECT_DOUBLE_EQ(rows[1].error_pct(), 10);
}

TEST(KitReference, MissingOrGarbledFails) {
  EXPECT_THROW(validate::read_reference_csv(written("none.csv", "") + ".absent"), BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("empty.csv", "")), BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("head.csv", kHead)), BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("other.csv", "cell,arc,table,own_ps,kit_ps\nx,A-Y,cell_rise,1,1\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("short.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,130\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("long.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,1,2,3\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("text.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,1O0,100\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("blank.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,100,\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("nan.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,nan,100\n")),
               BenchError);
  EXPECT_THROW(validate::read_reference_csv(written("zero.csv", kHead + "x,A-Y,combinational,cell_rise,0 0,100,0\n")),
               BenchError);
}

TEST(KitReference, MedianInEitherOrder) {
  EXPECT_DOUBLE_EQ(validate::median({3, -1, 2}), 2);
  EXPECT_DOUBLE_EQ(validate::median({2, -1, 3}), 2);
  EXPECT_DOUBLE_EQ(validate::median({10, -20}), -5);
  EXPECT_DOUBLE_EQ(validate::median({-20, 10}), -5);
  EXPECT_THROW(validate::median({}), BenchError);
}

TEST(KitRuns, CsvRoundTripAndGarbled) {
  validate::KitRun r{"nokit_inv", "A->Y", "cell_rise", 0.01, 0.0005, 20.3433, 17.2265, 24.9043};
  auto back = validate::read_kit_runs_csv(written("runs.csv", validate::kit_runs_csv({r})));
  ASSERT_EQ(back.size(), 1u);
  EXPECT_EQ(back[0].table, "cell_rise");
  EXPECT_DOUBLE_EQ(back[0].kit_netlist_ps, 17.2265);
  std::string head = validate::kit_runs_csv({}).substr(0, validate::kit_runs_csv({}).find('\n') + 1);
  EXPECT_THROW(validate::read_kit_runs_csv(written("runs-head.csv", head)), BenchError);
  EXPECT_THROW(validate::read_kit_runs_csv(written("runs-short.csv", head + "x,A->Y,cell_rise,0.01,0.0005,1,2\n")),
               BenchError);
  EXPECT_THROW(validate::read_kit_runs_csv(written("runs-text.csv", head + "x,A->Y,cell_rise,0.01,0.0005,1,2,-\n")),
               BenchError);
  EXPECT_THROW(validate::read_kit_runs_csv(written("runs-none.csv", head) + ".absent"), BenchError);
}

TEST(KitRuns, PickedIndexPoints) {
  EXPECT_EQ(validate::picked_indices(7), (std::vector<size_t>{0, 3, 6}));
  EXPECT_EQ(validate::picked_indices(2), (std::vector<size_t>{0, 1}));
  EXPECT_EQ(validate::picked_indices(4), (std::vector<size_t>{0, 2, 3}));
  EXPECT_THROW(validate::picked_indices(1), BenchError);
}

// The kit's netlist of inv_1 is its two devices; a cell it lacks fails.
TEST(KitRuns, OneCellFromTheKitsNetlist) {
  std::string text = spice::read_text(kit_netlist());
  std::string inv = spice::subckt_text(text, "sky130_fd_sc_hd__inv_1");
  spice::Netlist net = spice::parse_netlist(inv, "kit inv_1");
  EXPECT_EQ(net.subckt, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(net.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
  ASSERT_EQ(net.transistors.size(), 2u);
  EXPECT_DOUBLE_EQ(net.transistors[0].w + net.transistors[1].w, 0.65 + 1.0);
  EXPECT_EQ(spice::subckt_text(text, "sky130_fd_sc_hd__inv_16").find("sky130_fd_sc_hd__inv_1\n"), std::string::npos);
  EXPECT_THROW(spice::subckt_text(text, "nokit_inv_1"), std::runtime_error);
  EXPECT_THROW(spice::subckt_text(".subckt nokit_inv_1 A Y\nX0 A Y nokit\n", "nokit_inv_1"), std::runtime_error);
}
