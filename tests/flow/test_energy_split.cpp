// The worked point of UVIX Measurement Method, section Energy of each edge: inv_1's own record moved
// to the kit's split of the load's energy and held against the kit's tables.
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "liberty/ast.h"
#include "validate/table.h"
#include "flow.h"

using namespace uvix;
using namespace uvix::flowtest;

namespace {

// Grid point 7, 5 of the record: 0.2425 ns into 6.476 fF.
constexpr int kSlew = 7, kLoad = 5;

const json& point_of(const json& measure, bool output_rise) {
  for (const json& e : measure.at("events"))
    if (e.at("output_rise").get<bool>() == output_rise) return e.at("points").at(kSlew).at(kLoad);
  throw std::runtime_error("no event with that output edge");
}

}  // namespace

TEST(EnergySplit, KitSplitAtTheWorkedPoint) {
  json m = read_json(kRoot + "/build/measure/" + kCorner + "/" + kInv + ".json");
  const double vdd = m.at("vdd").get<double>();
  const json& rise = point_of(m, true);
  const json& fall = point_of(m, false);
  const double slew = rise.at("slew").get<double>(), load = rise.at("load").get<double>();
  ASSERT_NEAR(slew, 0.2425e-9, 1e-15);
  ASSERT_NEAR(load, 6.476e-15, 1e-20);
  ASSERT_NEAR(fall.at("slew").get<double>(), slew, 1e-15);
  ASSERT_NEAR(fall.at("load").get<double>(), load, 1e-20);

  // The load's energy: 6.476 fF * (1.8 V)^2 = 20.98 fJ.
  const double load_energy = load * vdd * vdd;
  EXPECT_NEAR(load_energy, 20.98e-15, 0.01e-15);

  // UVIX's split: the rising edge less the whole of it, the falling edge none.
  const double supply_rise = vdd * rise.at("q_p").get<double>();
  const double supply_fall = vdd * fall.at("q_p").get<double>();
  const double uvix_rise = rise.at("energy").get<double>(), uvix_fall = fall.at("energy").get<double>();
  EXPECT_NEAR(uvix_rise, supply_rise - load_energy, 1e-6 * supply_rise);
  EXPECT_NEAR(uvix_fall, supply_fall, 1e-20);

  // The kit's split: half of it from each edge. Rise plus fall is the same in both.
  const double kit_split_rise = uvix_rise + load_energy / 2;
  const double kit_split_fall = uvix_fall - load_energy / 2;
  EXPECT_NEAR(kit_split_rise + kit_split_fall, uvix_rise + uvix_fall, 1e-21);

  // The kit's tables at the same point (pJ). A factor of 2 on the moved half, no move, or a move
  // filed under the other edge is 60% or more away; the two netlists and models differ by a few percent.
  liberty::Document kit = liberty::parse_file(pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__" +
                                              kCorner + ".lib");
  const liberty::Node& library = kit.library();
  const liberty::Node* power = library.find_group("cell", kInv)->find_group("pin", "Y")->find("internal_power");
  ASSERT_NE(power, nullptr);
  const double kit_rise = validate::read_table(*power->find("rise_power"), library).at(slew * 1e9, load * 1e12) * 1e-12;
  const double kit_fall = validate::read_table(*power->find("fall_power"), library).at(slew * 1e9, load * 1e12) * 1e-12;
  EXPECT_NEAR(kit_split_rise, kit_rise, 0.05 * std::fabs(kit_rise))
      << "kit " << kit_rise * 1e15 << " fJ, UVIX moved " << kit_split_rise * 1e15 << " fJ";
  EXPECT_NEAR(kit_split_fall, kit_fall, 0.05 * std::fabs(kit_fall))
      << "kit " << kit_fall * 1e15 << " fJ, UVIX moved " << kit_split_fall * 1e15 << " fJ";
  EXPECT_GT(std::fabs(uvix_rise - kit_rise), 0.5 * kit_rise);
  EXPECT_GT(std::fabs(uvix_fall - kit_fall), 0.5 * std::fabs(kit_fall));
}
