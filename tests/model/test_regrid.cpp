// Internal power tables written again from the model's attributes.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "characterize/write.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "model/record.h"
#include "validate/table.h"

using namespace uvix;
using model::EventModel;
using model::Shapes;
using model::StageModel;

namespace {

const std::string kCell = "sky130_fd_sc_hd__inv_1";

// 1 ns, 1 pF and 1.8 V, as the kit's library
liberty::HeaderFacts header() {
  liberty::HeaderFacts h;
  h.kit_library = "sky130_fd_sc_hd__tt_025C_1v80";
  h.corner = "tt_025C_1v80";
  h.process = "tt";
  h.time_unit = "1ns";
  h.voltage_unit = "1V";
  h.current_unit = "1mA";
  h.leakage_power_unit = "1nW";
  h.pulling_resistance_unit = "1kohm";
  h.cap_unit_value = 1;
  h.cap_unit_name = "pf";
  h.time_scale = 1e-9;
  h.voltage_scale = 1;
  h.current_scale = 1e-3;
  h.leakage_scale = 1e-9;
  h.resistance_scale = 1e3;
  h.cap_scale = 1e-12;
  h.nom_voltage = 1.8;
  h.nom_temperature = 25;
  h.nom_process = 1;
  h.default_operating_conditions = "tt_025C_1v80";
  h.operating_conditions = {{"tt_025C_1v80", 1.8, 1, 25, "balanced_tree"}};
  h.voltage_map = {{"VPWR", 1.8}, {"VGND", 0}};
  h.default_max_transition = 1.5;
  return h;
}

Shapes shapes() {
  Shapes s;
  s.crowbar_rise = {model::Form{2, 1, 2, 3e-15}, {-0.7, 0.4, 0.05, 0.03}};
  s.crowbar_fall = {model::Form{1, 1, 1, 1e-15}, {-0.5, 0.6}};
  s.miller_rise = {model::Form{1, 1, 2, 3e-15}, {-0.4, 0.3, 0.1}};
  s.miller_fall = {model::Form{1, 1, 2, 1e-15}, {-0.2, 0.1, 0.05}};
  s.ds_choice = "output_edge";
  s.range = {1e-11, 1.5e-9, 5e-16, 1.4e-13};
  return s;
}

EventModel rise_event() {
  EventModel e;
  e.cell = kCell;
  e.id = "A:fall";
  e.input = "A";
  e.output = "Y";
  e.output_rise = true;
  e.ds = 1;
  e.vdd = 1.8;
  e.q_state = 1.2e-15;
  StageModel output;
  output.output = "Y";
  output.output_rise = true;
  output.amplitude = 2e-15;
  output.log_shift = -0.3;
  e.stages = {output};
  e.miller.slews = {1.25e-11, 2e-10, 1.2e-9};
  e.miller.charges = {4e-16, 3e-16, 2.5e-16};
  e.miller.profile_load = 3e-15;
  e.miller.floor = 1e-16;
  e.miller.log_shift = 0.4;
  return e;
}

// DS 2, an inner stage, and a Miller profile below zero at fast slews so that some values clip
EventModel fall_event() {
  EventModel e;
  e.cell = kCell;
  e.id = "A:rise";
  e.input = "A";
  e.output = "Y";
  e.output_rise = false;
  e.ds = 2;
  e.vdd = 1.8;
  e.q_state = -2e-16;
  StageModel inner;
  inner.output = "X";
  inner.output_rise = true;
  inner.drives_output = false;
  inner.amplitude = 5e-16;
  inner.pin_slews = {1.25e-11, 2e-10, 1.2e-9};
  inner.input_slews = {3e-11, 1.5e-10, 9e-10};
  StageModel output;
  output.output = "Y";
  output.output_rise = false;
  output.amplitude = 3e-15;
  output.log_shift = 0.2;
  e.stages = {inner, output};
  e.miller.slews = {1.25e-11, 2e-10, 1.2e-9};
  e.miller.charges = {-1e-16, 2e-16, 3e-16};
  e.miller.profile_load = 6e-15;
  e.miller.floor = 0;
  e.miller.log_shift = -0.5;
  return e;
}

// The written grid, 3x3
const std::vector<double> kSlews = {1e-11, 2e-10, 1.5e-9};
const std::vector<double> kLoads = {1e-15, 2e-14, 1.4e-13};

// Inside the range for both edges, 4x4
const std::vector<double> kNewSlews = {2e-11, 1e-10, 4e-10, 1.2e-9};
const std::vector<double> kNewLoads = {2e-15, 1e-14, 4e-14, 1.2e-13};

// One inverter whose internal_power group carries the model's attributes, through Liberty text
liberty::Document library(bool with_attributes = true) {
  liberty::HeaderFacts h = header();
  liberty::Node lib = characterize::header_group(h, kSlews.size(), kLoads.size());
  liberty::Node& cell = lib.add(liberty::Node::group("cell", {liberty::Value::string(kCell)}));
  liberty::Node& input = cell.add(liberty::Node::group("pin", {liberty::Value::string("A")}));
  input.add(liberty::Node::simple("direction", liberty::Value::bare("input")));
  liberty::Node& output = cell.add(liberty::Node::group("pin", {liberty::Value::string("Y")}));
  output.add(liberty::Node::simple("direction", liberty::Value::bare("output")));
  liberty::Node& power = output.add(liberty::Node::group("internal_power", {}));
  power.add(liberty::Node::simple("related_pin", liberty::Value::string("A")));

  EventModel rise = rise_event(), fall = fall_event();
  characterize::PowerModel model{shapes(), {rise, fall}, 0};
  model::Units units{h.time_scale, h.cap_scale, h.nom_voltage};
  if (with_attributes)
    for (liberty::Node& attribute : model::attributes(model.shapes, rise, fall, units)) power.add(attribute);
  std::string name = characterize::power_template(kSlews.size(), kLoads.size());
  power.add(characterize::model_table("rise_power", name, model, {&rise}, kSlews, kLoads, h));
  power.add(characterize::model_table("fall_power", name, model, {&fall}, kSlews, kLoads, h));

  liberty::Document doc;
  doc.top.push_back(lib);
  return liberty::parse_string(liberty::write(doc), "regrid.lib");
}

liberty::Node& power_of(liberty::Document& doc) {
  return *doc.library().find_group("cell", kCell)->find_group("pin", "Y")->find("internal_power");
}

std::vector<std::vector<double>> values_of(liberty::Document& doc, const std::string& table) {
  return liberty::table_rows(*power_of(doc).find(table)->find("values"));
}

double six_figures(double x) {
  char text[32];
  std::snprintf(text, sizeof text, "%.6g", x);
  return std::stod(text);
}

// "range", "model" or "" as regrid answers, with the message
std::string regrid_failure(liberty::Document& doc, const std::vector<double>& slews, const std::vector<double>& loads,
                           std::string* message = nullptr) {
  try {
    characterize::regrid(doc.library(), header(), slews, loads);
  } catch (const model::RangeError& e) {
    if (message) *message = e.what();
    return "range";
  } catch (const model::ModelError& e) {
    if (message) *message = e.what();
    return "model";
  }
  return "";
}

// Replaces the attribute's text
void set_text(liberty::Node& group, const std::string& attribute, const std::string& text) {
  liberty::Node* node = group.find(attribute);
  ASSERT_NE(node, nullptr) << attribute;
  node->args = {liberty::Value::string(text)};
}

}  // namespace

TEST(Regrid, ReproducesModel) {
  liberty::Document doc = library();
  int clipped = characterize::regrid(doc.library(), header(), kNewSlews, kNewLoads);

  const Shapes model_shapes = shapes();
  int want_clipped = 0;
  for (const EventModel& event : {rise_event(), fall_event()}) {
    std::string table = event.output_rise ? "rise_power" : "fall_power";
    SCOPED_TRACE(table);
    const liberty::Node& group = *power_of(doc).find(table);
    EXPECT_EQ(group.group_name(), "pwr_4x4");
    EXPECT_EQ(liberty::table_list(*group.find("index_1")), (std::vector<double>{0.02, 0.1, 0.4, 1.2}));
    EXPECT_EQ(liberty::table_list(*group.find("index_2")), (std::vector<double>{0.002, 0.01, 0.04, 0.12}));

    std::vector<std::vector<double>> values = values_of(doc, table);
    ASSERT_EQ(values.size(), kNewSlews.size());
    for (size_t i = 0; i < kNewSlews.size(); ++i) {
      ASSERT_EQ(values[i].size(), kNewLoads.size());
      for (size_t j = 0; j < kNewLoads.size(); ++j) {
        model::Charges charges = model::predict(model_shapes, event, kNewSlews[i], kNewLoads[j]);
        double energy = model::internal_energy(event, charges, &want_clipped) / 1e-12;
        EXPECT_EQ(values[i][j], six_figures(energy)) << "at " << i << "," << j;
      }
    }
  }
  EXPECT_GT(want_clipped, 0);
  EXPECT_EQ(clipped, want_clipped);

  // The new template stands ahead of the cell
  const auto& children = doc.library().children;
  size_t template_at = children.size(), cell_at = children.size();
  for (size_t k = 0; k < children.size(); ++k) {
    if (children[k].name == "power_lut_template" && children[k].group_name() == "pwr_4x4") template_at = k;
    if (children[k].name == "cell" && cell_at == children.size()) cell_at = k;
  }
  EXPECT_LT(template_at, cell_at);
}

// Regridded values come back unchanged through Liberty text
TEST(Regrid, ReadsBackAfterText) {
  liberty::Document doc = library();
  characterize::regrid(doc.library(), header(), kNewSlews, kNewLoads);
  std::vector<std::vector<double>> before = values_of(doc, "fall_power");
  liberty::Document again = liberty::parse_string(liberty::write(doc), "again.lib");
  EXPECT_EQ(values_of(again, "fall_power"), before);
}

TEST(Regrid, OutsideRangeLeavesLibrary) {
  struct Case {
    std::string label;
    std::vector<double> slews, loads;
  };
  const std::vector<Case> cases = {
      {"slew under", {1e-11 * 0.998, 2e-10, 1.5e-9}, kLoads},
      {"slew over", {1e-11, 2e-10, 1.5e-9 * 1.002}, kLoads},
      {"load under", kSlews, {5e-16 * 0.998, 2e-14, 1.4e-13}},
      {"load over", kSlews, {1e-15, 2e-14, 1.4e-13 * 1.002}},
  };
  for (const Case& c : cases) {
    SCOPED_TRACE(c.label);
    liberty::Document doc = library();
    std::string before = liberty::write(doc);
    double corner = values_of(doc, "rise_power")[0][0];

    std::string message;
    EXPECT_EQ(regrid_failure(doc, c.slews, c.loads, &message), "range");
    EXPECT_NE(message.find("cell " + kCell + " pin Y"), std::string::npos) << message;
    EXPECT_EQ(values_of(doc, "rise_power")[0][0], corner);
    EXPECT_TRUE(liberty::write(doc) == before);
  }
}

// A grid of a new size is refused before its template is added.
TEST(Regrid, OutsideRangeAddsNoTemplate) {
  liberty::Document doc = library();
  std::string before = liberty::write(doc);
  EXPECT_EQ(regrid_failure(doc, {2e-11, 1e-10, 4e-10, 1.6e-9}, kNewLoads), "range");
  EXPECT_EQ(doc.library().find_group("power_lut_template", "pwr_4x4"), nullptr);
  EXPECT_TRUE(liberty::write(doc) == before);
}

// 0.6 fF is inside the range at the rising edge's DS of 1 and outside at the falling edge's DS of 2,
// so the rise_power table must not be written before fall_power is refused.
TEST(Regrid, OutsideForOneEdgeLeavesLibrary) {
  liberty::Document doc = library();
  std::string before = liberty::write(doc);
  double corner = values_of(doc, "rise_power")[0][0];
  EXPECT_EQ(regrid_failure(doc, kSlews, {6e-16, 2e-14, 1.4e-13}), "range");
  EXPECT_EQ(values_of(doc, "rise_power")[0][0], corner);
  EXPECT_TRUE(liberty::write(doc) == before);
}

TEST(Regrid, InterpolatesLastInterval) {
  liberty::Document doc = library();
  characterize::regrid(doc.library(), header(), kNewSlews, kNewLoads);
  liberty::Document again = liberty::parse_string(liberty::write(doc), "again.lib");
  validate::Table table = validate::read_table(*power_of(again).find("rise_power"), again.library());

  std::vector<std::vector<double>> values = values_of(again, "rise_power");
  double low_low = values[2][2], high_low = values[3][2], low_high = values[2][3], high_high = values[3][3];
  EXPECT_NE(low_low, high_low);
  EXPECT_NE(low_low, low_high);
  EXPECT_NE(low_low, high_high);
  EXPECT_NE(high_low, low_high);
  EXPECT_NE(high_low, high_high);
  EXPECT_NE(low_high, high_high);

  // 0.9 ns between 0.4 and 1.2 ns, 0.09 pF between 0.04 and 0.12 pF
  double u = (0.9 - 0.4) / (1.2 - 0.4), v = (0.09 - 0.04) / (0.12 - 0.04);
  double want = (1 - u) * (1 - v) * low_low + u * (1 - v) * high_low + (1 - u) * v * low_high + u * v * high_high;
  EXPECT_NEAR(table.at(0.9, 0.09), want, 1e-12 * std::fabs(want));

  EXPECT_THROW(table.at(1.3, 0.09), validate::BenchError);
  EXPECT_THROW(table.at(0.9, 0.13), validate::BenchError);
}

TEST(Regrid, RefusesGroupWithoutAttributes) {
  liberty::Document doc = library(false);
  std::string message;
  EXPECT_EQ(regrid_failure(doc, kNewSlews, kNewLoads, &message), "model");
  EXPECT_NE(message.find("cell " + kCell), std::string::npos) << message;
  EXPECT_NE(message.find("pin Y"), std::string::npos) << message;
}

TEST(Regrid, RefusesLibraryWithoutPower) {
  liberty::Document doc = library();
  liberty::Node& pin = *doc.library().find_group("cell", kCell)->find_group("pin", "Y");
  pin.children.clear();
  EXPECT_EQ(regrid_failure(doc, kNewSlews, kNewLoads), "model");
}

// Values the model's JSON refuses, which the attributes must refuse as garbled rather than take
// for a grid outside the range or write as numbers
TEST(Regrid, RefusesWhatJsonRefuses) {
  struct Case {
    std::string label, attribute, from, to;
  };
  const std::vector<Case> cases = {
      {"DS zero", "uvix_fall_ds", "2", "0"},
      {"profile load zero", "uvix_rise_m_profile_load", "0.003", "0"},
      {"profile slew repeated", "uvix_rise_m_profile", "0.2 ", "1.2 "},
      {"stage slews descending", "uvix_fall_xc_stages", " 0.2:", " 1.3:"},
      {"fit range reversed", "uvix_fit_range", "0.01 1.5", "1.5 0.01"},
  };
  for (const Case& c : cases) {
    SCOPED_TRACE(c.label);
    liberty::Document doc = library();
    liberty::Node& power = power_of(doc);
    std::string text = power.attr_text(c.attribute);
    size_t at = text.find(c.from);
    ASSERT_NE(at, std::string::npos) << text;
    set_text(power, c.attribute, text.replace(at, c.from.size(), c.to));

    std::string message;
    EXPECT_EQ(regrid_failure(doc, kNewSlews, kNewLoads, &message), "model") << message;
    EXPECT_EQ(liberty::write(doc).find("nan"), std::string::npos);
  }
}
