#include "validate/table.h"

#include <algorithm>
#include <cmath>

namespace uvix::validate {

using liberty::Node;

namespace {

// Slack for a point on the first or last index, where a printed number reads back a few ulps off.
constexpr double kEdge = 1e-9;

bool within(const std::vector<double>& axis, double x) {
  double span = axis.back() - axis.front();
  return x >= axis.front() - kEdge * span && x <= axis.back() + kEdge * span;
}

// Lower index of the interval that holds x; the last interval takes its upper end.
size_t interval(const std::vector<double>& axis, double x) {
  size_t i = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
  return std::min(std::max<size_t>(i, 1), axis.size() - 1) - 1;
}

std::vector<double> axis_of(const Node* attr, const std::string& what) {
  if (!attr || attr->kind != Node::Kind::Complex) throw BenchError(what + " has no index");
  std::vector<double> xs;
  try {
    xs = liberty::table_list(*attr);
  } catch (const std::exception& e) {
    throw BenchError(what + ": " + e.what());
  }
  if (xs.size() < 2) throw BenchError(what + " has fewer than two index points");
  for (size_t i = 1; i < xs.size(); ++i)
    if (!(xs[i] > xs[i - 1])) throw BenchError(what + " is not ascending");
  return xs;
}

const Node* find_template(const Node& library, const std::string& name) {
  for (const char* type : {"lu_table_template", "power_lut_template"})
    if (const Node* t = library.find_group(type, name)) return t;
  return nullptr;
}

}  // namespace

bool Table::contains(double slew, double load) const {
  return !slews.empty() && !loads.empty() && within(slews, slew) && within(loads, load);
}

double Table::at(double slew, double load) const {
  if (!contains(slew, load))
    throw BenchError(name + ": slew " + std::to_string(slew) + " and load " + std::to_string(load) +
                     " lie outside the table");
  size_t i = interval(slews, slew), j = interval(loads, load);
  double u = (slew - slews[i]) / (slews[i + 1] - slews[i]);
  double v = (load - loads[j]) / (loads[j + 1] - loads[j]);
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

Table read_table(const Node& group, const Node& library) {
  Table t;
  t.name = group.name;
  std::string where = group.name + " at line " + std::to_string(group.loc.line);
  std::string tmpl_name = group.group_name();
  const Node* tmpl = find_template(library, tmpl_name);
  if (!tmpl) throw BenchError(where + ": no template " + tmpl_name);

  // Variables by the template; an index of the table itself overrides the template's.
  std::string var1 = tmpl->attr_text("variable_1"), var2 = tmpl->attr_text("variable_2");
  const Node* i1 = group.find("index_1");
  const Node* i2 = group.find("index_2");
  std::vector<double> ax1 = axis_of(i1 ? i1 : tmpl->find("index_1"), where + " index_1");
  std::vector<double> ax2 = axis_of(i2 ? i2 : tmpl->find("index_2"), where + " index_2");

  const Node* values = group.find("values");
  if (!values) throw BenchError(where + " has no values");
  std::vector<std::vector<double>> rows;
  try {
    rows = liberty::table_rows(*values);
  } catch (const std::exception& e) {
    throw BenchError(where + ": " + e.what());
  }
  if (rows.size() != ax1.size()) throw BenchError(where + ": " + std::to_string(rows.size()) + " rows for " +
                                                  std::to_string(ax1.size()) + " index_1 points");
  for (const auto& r : rows) {
    if (r.size() != ax2.size()) throw BenchError(where + ": a row of " + std::to_string(r.size()) + " values for " +
                                                 std::to_string(ax2.size()) + " index_2 points");
    for (double x : r)
      if (!std::isfinite(x)) throw BenchError(where + ": a value is not finite");
  }

  // Power templates name the slew input_transition_time.
  auto slew = [](const std::string& v) { return v == "input_net_transition" || v == "input_transition_time"; };
  const std::string load = "total_output_net_capacitance";
  if (slew(var1) && var2 == load) {
    t.slews = ax1;
    t.loads = ax2;
    t.values = rows;
  } else if (var1 == load && slew(var2)) {
    t.slews = ax2;
    t.loads = ax1;
    t.values.assign(ax2.size(), std::vector<double>(ax1.size()));
    for (size_t i = 0; i < ax1.size(); ++i)
      for (size_t j = 0; j < ax2.size(); ++j) t.values[j][i] = rows[i][j];
  } else {
    throw BenchError(where + ": template " + tmpl_name + " has variables " + var1 + ", " + var2 +
                     "; the bench reads the input slew by total_output_net_capacitance");
  }
  return t;
}

}  // namespace uvix::validate
