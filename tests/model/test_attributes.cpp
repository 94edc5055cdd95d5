// The model of record's Liberty attributes: written, put through Liberty text and read back.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstring>
#include <functional>
#include <string>
#include <vector>

#include "liberty/ast.h"
#include "model/record.h"

using namespace uvix::model;
using uvix::liberty::Document;
using uvix::liberty::Node;
using uvix::liberty::Value;

namespace {

// 1 ns, 1 pF and 1.8 V, as the kit's library
const Units kKitUnits{};

// A VDD of two keeps Q / VDD exact, so every number must come back bit for bit.
const Units kExactUnits{1e-12, 1e-15, 2.0};

std::vector<double> coefficients(const Form& form, double first) {
  std::vector<double> values;
  const double pattern[] = {1.0 / 3, -0.0, 1e300, -1.2345678901234567e-200, 0.1, -7.5, 2.718281828459045};
  values.push_back(first);
  for (size_t k = 1; k < monomials(form).size(); ++k)
    values.push_back(pattern[k % 7] * (k % 2 ? 1 : -1.0000000000000002));
  return values;
}

Shapes sample_shapes() {
  Shapes shapes;
  shapes.crowbar_rise.form = Form{3, 3, 4, 3e-15};
  shapes.crowbar_fall.form = Form{2, 3, 3, 1.0000000000000001e-15};
  shapes.miller_rise.form = Form{1, 2, 2, 2.5e-16};
  shapes.miller_fall.form = Form{2, 1, 3, 7.3e-13};
  shapes.crowbar_rise.coefficients = coefficients(shapes.crowbar_rise.form, -3.4567);
  shapes.crowbar_fall.coefficients = coefficients(shapes.crowbar_fall.form, 0.30000000000000004);
  shapes.miller_rise.coefficients = coefficients(shapes.miller_rise.form, 5e-324);
  shapes.miller_fall.coefficients = coefficients(shapes.miller_fall.form, -1.7976931348623157e308);
  shapes.ds_choice = "output_edge";
  shapes.range = {1.0000000000000003e-11, 1.5e-9, 1.6666666666666668e-16, 1.4e-13};
  return shapes;
}

// One stage that drives the output, no slew pairs
EventModel rise_event(double vdd) {
  EventModel event;
  event.output_rise = true;
  event.vdd = vdd;
  event.ds = 1;
  event.q_state = 1.234567890123e-16;
  StageModel stage;
  stage.output = "Y";
  stage.output_rise = true;
  stage.amplitude = 2.2e-15;
  stage.log_shift = -0.7500000000000001;
  event.stages = {stage};
  event.miller.slews = {1.25e-11, 2e-10, 1.2e-9};
  event.miller.charges = {3.1e-16, -4.4e-17, 1e-25};
  event.miller.profile_load = 3e-15;
  event.miller.floor = -2.5e-18;
  event.miller.log_shift = 0.3;
  return event;
}

// An inner stage with three slew pairs at the bound, and the stage it drives with two
EventModel fall_event(double vdd) {
  EventModel event;
  event.output_rise = false;
  event.vdd = vdd;
  event.ds = 7.5;
  event.q_state = -3.3333333333333335e-17;
  StageModel inner;
  inner.output = "X_inner";
  inner.output_rise = true;
  inner.drives_output = false;
  inner.amplitude = 9.87654321e-22;
  inner.log_shift = -2;
  inner.at_bound = true;
  inner.pin_slews = {1.25e-11, 2e-10, 1.2e-9};
  inner.input_slews = {3.3333333333333335e-11, 1.7e-10, 9.876543210987654e-10};
  StageModel output;
  output.output = "Y";
  output.amplitude = 1.1e-13;
  output.log_shift = -1.9999999999999998;
  output.pin_slews = {1e-11, 1.5e-9};
  output.input_slews = {2.0000000000000004e-11, 1.2345e-9};
  event.stages = {inner, output};
  event.miller.slews = {1.25e-11, 2e-10, 1.2e-9};
  event.miller.charges = {1e-15, 2e-15, 3.0000000000000004e-15};
  event.miller.profile_load = 2.25e-14;
  event.miller.floor = 0;
  event.miller.log_shift = -2;
  event.miller.at_bound = true;
  return event;
}

// The attributes in a library, written as text and parsed again
Document through_text(const std::vector<Node>& attributes) {
  Document doc;
  Node library = Node::group("library", {Value::string("uvix_test")});
  for (Node& define : attribute_defines()) library.add(define);
  Node& cell = library.add(Node::group("cell", {Value::string("sky130_fd_sc_hd__inv_1")}));
  Node& pin = cell.add(Node::group("pin", {Value::string("Y")}));
  Node& power = pin.add(Node::group("internal_power", {}));
  power.add(Node::simple("related_pin", Value::string("A")));
  for (const Node& attribute : attributes) power.add(attribute);
  doc.top.push_back(library);
  return uvix::liberty::parse_string(uvix::liberty::write(doc), "attributes.lib");
}

Node& internal_power(Document& doc) {
  return *doc.library().find_group("cell", "sky130_fd_sc_hd__inv_1")->find_group("pin", "Y")->find("internal_power");
}

std::uint64_t bits(double x) {
  std::uint64_t b;
  std::memcpy(&b, &x, sizeof b);
  return b;
}

// Doubles apart, for two numbers of one sign
std::uint64_t ulps(double a, double b) {
  std::uint64_t x = bits(a), y = bits(b);
  return x > y ? x - y : y - x;
}

using Compare = std::function<void(double, double, const std::string&)>;

void exact(double got, double want, const std::string& what) {
  EXPECT_EQ(bits(got), bits(want)) << what << ": " << got << " against " << want;
}

void compare_shape(const Shape& got, const Shape& want, const std::string& what) {
  EXPECT_EQ(got.form.slew_degree, want.form.slew_degree) << what;
  EXPECT_EQ(got.form.load_degree, want.form.load_degree) << what;
  EXPECT_EQ(got.form.total_degree, want.form.total_degree) << what;
  exact(got.form.load_offset, want.form.load_offset, what + " offset");
  ASSERT_EQ(got.coefficients.size(), want.coefficients.size()) << what;
  for (size_t k = 0; k < want.coefficients.size(); ++k)
    exact(got.coefficients[k], want.coefficients[k], what + " coefficient " + std::to_string(k));
}

void compare_event(const EventModel& got, const EventModel& want, const Compare& charge) {
  EXPECT_EQ(got.output_rise, want.output_rise);
  EXPECT_TRUE(got.cell.empty() && got.id.empty() && got.input.empty() && got.output.empty() && got.when.empty());
  exact(got.vdd, want.vdd, "vdd");
  exact(got.ds, want.ds, "ds");
  charge(got.q_state, want.q_state, "q_state");

  ASSERT_EQ(got.stages.size(), want.stages.size());
  for (size_t i = 0; i < want.stages.size(); ++i) {
    const StageModel &g = got.stages[i], &w = want.stages[i];
    std::string what = "stage " + w.output;
    EXPECT_EQ(g.output, w.output);
    EXPECT_EQ(g.output_rise, w.output_rise) << what;
    EXPECT_EQ(g.drives_output, w.drives_output) << what;
    EXPECT_EQ(g.at_bound, w.at_bound) << what;
    charge(g.amplitude, w.amplitude, what + " amplitude");
    exact(g.log_shift, w.log_shift, what + " shift");
    ASSERT_EQ(g.pin_slews.size(), w.pin_slews.size()) << what;
    ASSERT_EQ(g.input_slews.size(), w.input_slews.size()) << what;
    for (size_t k = 0; k < w.pin_slews.size(); ++k) {
      exact(g.pin_slews[k], w.pin_slews[k], what + " pin slew");
      exact(g.input_slews[k], w.input_slews[k], what + " input slew");
    }
  }

  for (size_t k = 0; k < 3; ++k) {
    exact(got.miller.slews[k], want.miller.slews[k], "profile slew");
    charge(got.miller.charges[k], want.miller.charges[k], "profile charge");
  }
  exact(got.miller.profile_load, want.miller.profile_load, "profile load");
  charge(got.miller.floor, want.miller.floor, "floor");
  exact(got.miller.log_shift, want.miller.log_shift, "miller shift");
  EXPECT_EQ(got.miller.at_bound, want.miller.at_bound);
}

void round_trip(const Units& units, const Compare& charge) {
  Shapes shapes = sample_shapes();
  EventModel rise = rise_event(units.vdd), fall = fall_event(units.vdd);
  Document doc = through_text(attributes(shapes, rise, fall, units));

  for (bool output_rise : {true, false}) {
    SCOPED_TRACE(output_rise ? "rise" : "fall");
    auto [got_shapes, got_event] = read_attributes(internal_power(doc), output_rise, units);
    // Both crowbar shapes, since a stage may switch the other way; the Miller shape of the edge
    compare_shape(got_shapes.crowbar(true), shapes.crowbar(true), "crowbar rise");
    compare_shape(got_shapes.crowbar(false), shapes.crowbar(false), "crowbar fall");
    compare_shape(got_shapes.miller(output_rise), shapes.miller(output_rise), "miller");
    EXPECT_TRUE(got_shapes.miller(!output_rise).coefficients.empty());
    EXPECT_EQ(got_shapes.ds_choice, shapes.ds_choice);
    exact(got_shapes.range.slew_min, shapes.range.slew_min, "slew_min");
    exact(got_shapes.range.slew_max, shapes.range.slew_max, "slew_max");
    exact(got_shapes.range.load_min, shapes.range.load_min, "load_min");
    exact(got_shapes.range.load_max, shapes.range.load_max, "load_max");
    compare_event(got_event, output_rise ? rise : fall, charge);
  }
}

// ModelError whose text names the attribute
void expect_refused(const Node& group, bool output_rise, const std::string& attribute) {
  try {
    read_attributes(group, output_rise, kKitUnits);
    ADD_FAILURE() << attribute << ": read without complaint";
  } catch (const ModelError& error) {
    EXPECT_NE(std::string(error.what()).find(attribute + ":"), std::string::npos) << error.what();
  }
}

void set_value(Node& group, const std::string& attribute, const Value& value) {
  Node* node = group.find(attribute);
  ASSERT_NE(node, nullptr) << attribute;
  node->args = {value};
}

}  // namespace

TEST(Attributes, RoundTripIsExact) { round_trip(kExactUnits, exact); }

// Slews and loads move units by a power of ten and come back exactly; a charge is written as
// Q / 1.8 V and may come back one double off.
TEST(Attributes, RoundTripAtKitUnits) {
  round_trip(kKitUnits, [](double got, double want, const std::string& what) {
    EXPECT_LE(ulps(got, want), 1u) << what << ": " << got << " against " << want;
  });
}

TEST(Attributes, TextInLibraryUnits) {
  Document doc = through_text(attributes(sample_shapes(), rise_event(1.8), fall_event(1.8), kKitUnits));
  const Node& group = internal_power(doc);
  EXPECT_EQ(group.attr_text("uvix_fit_range"), "0.010000000000000003 1.5 0.00016666666666666668 0.14");
  EXPECT_EQ(group.attr_text("uvix_rise_xc_form"), "3 3 4 0.003");
  EXPECT_EQ(group.attr_text("uvix_fall_m_bound"), "bound");
  EXPECT_EQ(group.attr_text("uvix_rise_ds"), "1");
  EXPECT_EQ(group.attr_text("uvix_rise_xc_stages").substr(0, 14), "Y rise drives ");
  EXPECT_EQ(group.attr_text("uvix_fall_xc_stages").substr(0, 19), "X_inner rise inner ");
  EXPECT_NE(group.attr_text("uvix_fall_xc_stages").find("; Y fall drives "), std::string::npos);
  EXPECT_NE(group.attr_text("uvix_fall_xc_stages").find(" bound 0.0125:0.033333333333333335 0.2:0.17 1.2:"),
            std::string::npos);
}

// Every attribute written has its define, and its type matches the value
TEST(Attributes, DefinesMatchAttributes) {
  std::vector<Node> defines = attribute_defines();
  std::vector<Node> written = attributes(sample_shapes(), rise_event(1.8), fall_event(1.8), kKitUnits);
  ASSERT_EQ(defines.size(), written.size());
  for (size_t k = 0; k < written.size(); ++k) {
    ASSERT_EQ(defines[k].args.size(), 3u);
    EXPECT_EQ(defines[k].args[0].text, written[k].name);
    EXPECT_EQ(defines[k].args[1].text, "internal_power");
    bool number = defines[k].args[2].text == "float";
    EXPECT_TRUE(number || defines[k].args[2].text == "string") << written[k].name;
    EXPECT_EQ(written[k].args.front().quoted, !number) << written[k].name;
    EXPECT_EQ(written[k].args.front().is_number, number) << written[k].name;
  }
}

// Every fall attribute but the crowbar shape, which a rising event's falling stage takes
TEST(Attributes, OtherEdgeNotNeeded) {
  Document doc = through_text(attributes(sample_shapes(), rise_event(1.8), fall_event(1.8), kKitUnits));
  Node& group = internal_power(doc);
  auto& children = group.children;
  children.erase(std::remove_if(children.begin(), children.end(),
                                [](const Node& n) {
                                  return n.name.rfind("uvix_fall_", 0) == 0 && n.name.rfind("uvix_fall_xc_", 0) != 0;
                                }),
                 children.end());
  EXPECT_NO_THROW(read_attributes(group, true, kKitUnits));
  expect_refused(group, false, "uvix_fall_ds");
}

TEST(Attributes, RefusesGarbled) {
  struct Case {
    std::string label, attribute;
    bool output_rise;
    std::function<void(Node&)> spoil;
  };
  auto replace = [](const std::string& attribute, const std::string& from, const std::string& to) {
    return [=](Node& group) {
      std::string text = group.attr_text(attribute);
      size_t at = text.find(from);
      ASSERT_NE(at, std::string::npos) << attribute << " holds no " << from;
      set_value(group, attribute, Value::string(text.replace(at, from.size(), to)));
    };
  };
  auto append = [](const std::string& attribute, const std::string& tail) {
    return [=](Node& group) { set_value(group, attribute, Value::string(group.attr_text(attribute) + tail)); };
  };
  auto erase = [](const std::string& attribute) {
    return [=](Node& group) {
      auto& children = group.children;
      children.erase(std::remove_if(children.begin(), children.end(),
                                    [&](const Node& n) { return n.name == attribute; }),
                     children.end());
    };
  };
  const std::vector<Case> cases = {
      {"missing", "uvix_fall_m_floor", false, erase("uvix_fall_m_floor")},
      {"missing shared", "uvix_fit_range", true, erase("uvix_fit_range")},
      {"garbled float", "uvix_rise_m_shift", true,
       [](Node& group) { set_value(group, "uvix_rise_m_shift", Value::bare("0.3x")); }},
      {"garbled in a list", "uvix_rise_xc_coefficients", true, replace("uvix_rise_xc_coefficients", "-3.4567", "0.3x")},
      {"garbled slew pair", "uvix_fall_xc_stages", false, replace("uvix_fall_xc_stages", "0.2:0.17", "0.2:0.3x")},
      {"extra token in a list", "uvix_fall_m_profile", false, append("uvix_fall_m_profile", " 0.5")},
      {"extra token in a float", "uvix_rise_ds", true,
       [](Node& group) { set_value(group, "uvix_rise_ds", Value::bare("1 2")); }},
      {"extra token in a form", "uvix_rise_xc_form", true, append("uvix_rise_xc_form", " 1")},
      {"missing coefficient", "uvix_fall_m_coefficients", false,
       [](Node& group) {
         std::string text = group.attr_text("uvix_fall_m_coefficients");
         set_value(group, "uvix_fall_m_coefficients", Value::string(text.substr(0, text.rfind(' '))));
       }},
      {"unknown stage kind", "uvix_fall_xc_stages", false, replace("uvix_fall_xc_stages", " inner ", " outer ")},
      {"empty stage", "uvix_rise_xc_stages", true, append("uvix_rise_xc_stages", "; ")},
      {"unknown bound flag", "uvix_rise_m_bound", true, replace("uvix_rise_m_bound", "free", "loose")},
      {"NaN float", "uvix_rise_ceff_state", true,
       [](Node& group) { set_value(group, "uvix_rise_ceff_state", Value::bare("nan")); }},
      {"NaN in a list", "uvix_fall_m_profile", false, replace("uvix_fall_m_profile", "0.0125", "nan")},
      {"infinite", "uvix_fit_range", true, replace("uvix_fit_range", "1.5", "inf")},
      {"overflow", "uvix_rise_xc_coefficients", true, replace("uvix_rise_xc_coefficients", "-3.4567", "1e999")},
      {"degree not a whole number", "uvix_rise_m_form", true, replace("uvix_rise_m_form", "1 2 2", "1 2.5 2")},
      {"given twice", "uvix_rise_m_shift", true,
       [](Node& group) { group.add(Node::simple("uvix_rise_m_shift", Value::num(0.3))); }},
  };
  Document doc = through_text(attributes(sample_shapes(), rise_event(1.8), fall_event(1.8), kKitUnits));
  for (const Case& c : cases) {
    SCOPED_TRACE(c.label);
    Node group = internal_power(doc);
    c.spoil(group);
    expect_refused(group, c.output_rise, c.attribute);
  }
}

TEST(Attributes, RefusesWhatCannotReadBack) {
  Shapes shapes = sample_shapes();
  EventModel rise = rise_event(1.8), fall = fall_event(1.8);
  EXPECT_THROW(attributes(shapes, fall, rise, kKitUnits), ModelError);
  EXPECT_THROW(attributes(shapes, rise_event(1.2), fall, kKitUnits), ModelError);

  EventModel spaced = fall;
  spaced.stages[0].output = "X inner";
  EXPECT_THROW(attributes(shapes, rise, spaced, kKitUnits), ModelError);

  EventModel unpaired = fall;
  unpaired.stages[0].input_slews.pop_back();
  EXPECT_THROW(attributes(shapes, rise, unpaired, kKitUnits), ModelError);

  EventModel infinite = rise;
  infinite.miller.floor = INFINITY;
  EXPECT_THROW(attributes(shapes, infinite, fall, kKitUnits), ModelError);

  Shapes short_shape = shapes;
  short_shape.miller_fall.coefficients.pop_back();
  EXPECT_THROW(attributes(short_shape, rise, fall, kKitUnits), ModelError);

  Units picofarad_tenths = kKitUnits;
  picofarad_tenths.cap_scale = 2e-13;
  EXPECT_THROW(attributes(shapes, rise, fall, picofarad_tenths), ModelError);
}
