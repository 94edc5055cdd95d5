// The model's figures in the committed inv_1 file against a hand calculation from its own attributes.
#include <gtest/gtest.h>

#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "liberty/ast.h"
#include "model/record.h"
#include "paths.h"

namespace {

using uvix::liberty::Node;

const std::string kLibrary = std::string(UVIX_ROOT) + "/lib/tt_025C_1v80/sky130_fd_sc_hd__inv_1.lib";

std::vector<double> numbers(const std::string& text) {
  std::istringstream in(text);
  std::vector<double> out;
  double x;
  while (in >> x) out.push_back(x);
  return out;
}

std::vector<std::string> words(const std::string& text) {
  std::istringstream in(text);
  std::vector<std::string> out;
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

// ln of a shape from its form text ("u w t offset_pF") and coefficients, as Cross-current model
// (section Model of record) writes it: u = ln(s / 1 ns), w = ln(x / lambda / 1 fF + c0 / 1 fF)
double shape(const std::string& form, const std::string& coefficients, double slew_ns, double load_per_ds_pf,
             double log_shift) {
  std::vector<double> f = numbers(form), c = numbers(coefficients);
  double u = std::log(slew_ns), w = std::log(load_per_ds_pf * 1000 / std::exp(log_shift) + f[3] * 1000);
  double sum = 0;
  size_t k = 0;
  for (int i = 0; i <= f[0]; ++i)
    for (int j = 0; j <= f[1]; ++j)
      if ((i || j) && i + j <= f[2]) sum += c.at(k++) * std::pow(u, i) * std::pow(w, j);
  EXPECT_EQ(k, c.size()) << form;
  return sum;
}

// Hand figures of one output edge at (slew ns, load pF), as Ceff in pF
struct Hand {
  double ceff_xc = 0, ceff_m = 0, ceff_state = 0;
};

Hand by_hand(const Node& group, const std::string& edge, double slew, double load) {
  auto text = [&](const std::string& name) { return group.attr_text("uvix_" + edge + "_" + name); };
  Hand h;
  h.ceff_state = std::stod(text("ceff_state"));
  double ds = std::stod(text("ds"));

  // One stage, fed by the pin, on the output: "Y EDGE drives A SHIFT free"
  std::vector<std::string> stage = words(text("xc_stages"));
  EXPECT_EQ(stage.size(), 6u) << text("xc_stages");
  EXPECT_EQ(stage[2], "drives");
  std::string stage_edge = stage[1];
  double amplitude = std::stod(stage[3]), shift = std::stod(stage[4]);
  h.ceff_xc = amplitude * std::exp(shape(group.attr_text("uvix_" + stage_edge + "_xc_form"),
                                         group.attr_text("uvix_" + stage_edge + "_xc_coefficients"), slew, load / ds, shift));

  // Quadratic in ln s through the three runs, floor, load ratio to the profile's load
  std::vector<double> profile = numbers(text("m_profile"));
  double p = 0;
  for (int i = 0; i < 3; ++i) {
    double term = profile[2 * i + 1];
    for (int j = 0; j < 3; ++j)
      if (j != i) term *= (std::log(slew) - std::log(profile[2 * j])) / (std::log(profile[2 * i]) - std::log(profile[2 * j]));
    p += term;
  }
  double floor = std::stod(text("m_floor")), m_shift = std::stod(text("m_shift"));
  double reference = std::stod(text("m_profile_load"));
  double ratio = std::exp(shape(text("m_form"), text("m_coefficients"), slew, load / ds, m_shift) -
                          shape(text("m_form"), text("m_coefficients"), slew, reference / ds, m_shift));
  h.ceff_m = floor + (p - floor) * ratio;
  return h;
}

double table_entry(const Node& group, const std::string& table, size_t i, size_t j) {
  const Node* t = group.find(table);
  EXPECT_NE(t, nullptr) << table;
  return uvix::liberty::table_rows(*t->find("values")).at(i).at(j);
}

}  // namespace

// The slowest slew and the lightest load, where crowbar peaks: both edges' energies and shares
TEST(WrittenModel, Inverter1ByHandAtTheCrowbarPeak) {
  auto doc = uvix::liberty::parse_file(kLibrary);
  const Node& library = doc.library();
  const double vdd = library.attr_number("nom_voltage");
  const Node& group = *library.find_group("cell", "sky130_fd_sc_hd__inv_1")->find_group("pin", "Y")->find("internal_power");
  const Node* rise_table = group.find("rise_power");
  ASSERT_NE(rise_table, nullptr);
  std::vector<double> slews = uvix::liberty::table_list(*rise_table->find("index_1"));
  std::vector<double> loads = uvix::liberty::table_list(*rise_table->find("index_2"));
  const size_t i = slews.size() - 1, j = 0;

  uvix::model::Units units{1e-9, 1e-12, vdd};
  double energy[2];
  for (bool rise : {true, false}) {
    std::string edge = rise ? "rise" : "fall";
    SCOPED_TRACE(edge);
    Hand h = by_hand(group, edge, slews[i], loads[j]);

    // Energy in pJ, as pF * V^2; the table keeps six figures
    energy[rise] = vdd * vdd * (h.ceff_state + h.ceff_xc - h.ceff_m);
    double written = table_entry(group, edge + "_power", i, j);
    EXPECT_NEAR(written, energy[rise], 1e-5 * std::fabs(energy[rise])) << "written " << written;

    // The shares as the bench reads them from the library
    auto [shapes, event] = uvix::model::read_attributes(group, rise, units);
    auto q = uvix::model::predict(shapes, event, slews[i] * 1e-9, loads[j] * 1e-12);
    EXPECT_NEAR(q.q_xc / vdd / 1e-12, h.ceff_xc, 1e-9 * h.ceff_xc);
    EXPECT_NEAR(q.q_m / vdd / 1e-12, h.ceff_m, 1e-9 * h.ceff_m);

    // Each share over 1% of the energy here, so a factor of 2 on either moves the entry a thousand
    // times the tolerance
    EXPECT_GT(h.ceff_xc, 0.01 * std::fabs(h.ceff_state + h.ceff_xc - h.ceff_m));
    EXPECT_GT(h.ceff_m, 0.01 * std::fabs(h.ceff_state + h.ceff_xc - h.ceff_m));
  }

  // A swapped edge would show: the two energies differ by far more than the tolerance
  EXPECT_GT(std::fabs(energy[1] - energy[0]), 0.1 * std::fabs(energy[1]));
}
