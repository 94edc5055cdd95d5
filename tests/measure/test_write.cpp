// The writer picks the slowest side state for a timing group without `when`: in both orders.
#include <gtest/gtest.h>

#include <cmath>

#include "characterize/run.h"
#include "characterize/write.h"

using namespace uvix;
using nlohmann::json;

namespace {
json event(const std::string& id, bool out_rise, double delay) {
  json p = {{"delay", delay}, {"transition", delay}, {"energy", 1e-15}};
  return {{"id", id}, {"input", "A"}, {"output", "Y"}, {"input_rise", !out_rise}, {"output_rise", out_rise},
          {"when", id}, {"points", json::array({json::array({p})})}};
}

liberty::HeaderFacts facts() {
  liberty::HeaderFacts h;
  h.corner = "tt_025C_1v80";
  h.time_unit = "1ns", h.voltage_unit = "1V", h.current_unit = "1mA", h.leakage_power_unit = "1nW";
  h.pulling_resistance_unit = "1kohm", h.cap_unit_name = "pf";
  h.time_scale = 1e-9, h.voltage_scale = 1, h.cap_scale = 1e-12, h.leakage_scale = 1e-9;
  h.operating_conditions = {{"tt_025C_1v80", 1.8, 1, 25, "balanced_tree"}};
  h.default_operating_conditions = "tt_025C_1v80";
  h.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};
  return h;
}

characterize::Cell cell() {
  characterize::Cell c;
  c.name = "nokit_xnor";
  c.pg_pins = {{"VPWR", "primary_power", "VPWR", "", ""}, {"VGND", "primary_ground", "VGND", "", ""}};
  c.pins = {{"A", "input", "", "VPWR", "VGND", "", false}, {"Y", "output", "A", "VPWR", "VGND", "", false}};
  c.arcs = {{"Y", "A", "non_unate", "combinational", {}}};
  return c;
}

double cell_rise(const json& events) {
  json m = {{"slews", {1e-10}}, {"loads", {1e-15}}, {"events", events}, {"leakage", {{{"when", "A"}, {"power", 1e-12}}}},
            {"pin_capacitance", {{"A", {{"rise", 1e-15}, {"fall", 1e-15}, {"swing", 1e-15}}}}},
            {"max_capacitance", {{"Y", 1e-15}}}, {"max_transition", {{"Y", 1e-10}}}};
  liberty::Node lib = characterize::cell_library(cell(), facts(), m, 1.0);
  const liberty::Node* t = lib.find_group("cell", "nokit_xnor")->find_group("pin", "Y")->find("timing");
  return liberty::table_list(*t->find("cell_rise")->find("values")).at(0);
}
}  // namespace

TEST(Writer, SlowestSideStateInBothOrders) {
  json fast = event("B", true, 0.1e-9), slow = event("!B", true, 0.3e-9);
  json fall = event("B", false, 0.2e-9);
  EXPECT_DOUBLE_EQ(cell_rise({fast, slow, fall}), 0.3);
  EXPECT_DOUBLE_EQ(cell_rise({slow, fast, fall}), 0.3);
}

TEST(Writer, AMissingPointFails) {
  json e = event("B", true, 0.1e-9);
  e["points"][0][0] = nullptr;
  EXPECT_THROW(cell_rise({e, event("B", false, 0.2e-9)}), std::runtime_error);
}

TEST(PinCapacitance, TimingMeanOverTheSlewsUpToTheBound) {
  using uvix::characterize::timing_capacitance;
  // Slews just either side of 0.4 ns: only the one at or under it counts, in either order.
  EXPECT_DOUBLE_EQ(timing_capacitance({{0.39e-9, 20e-15}, {0.41e-9, 30e-15}}, 0.4e-9), 20e-15);
  EXPECT_DOUBLE_EQ(timing_capacitance({{0.41e-9, 30e-15}, {0.39e-9, 20e-15}}, 0.4e-9), 20e-15);
  EXPECT_DOUBLE_EQ(timing_capacitance({{0.4e-9, 30e-15}, {0.01e-9, 20e-15}}, 0.4e-9), 25e-15);
  EXPECT_THROW(timing_capacitance({{0.41e-9, 30e-15}}, 0.4e-9), std::runtime_error);
  EXPECT_THROW(timing_capacitance({}, 0.4e-9), std::runtime_error);
  EXPECT_THROW(timing_capacitance({{0.1e-9, -1e-15}}, 0.4e-9), std::runtime_error);
  EXPECT_THROW(timing_capacitance({{0.1e-9, std::nan("")}}, 0.4e-9), std::runtime_error);
}
