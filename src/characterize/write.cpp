#include "characterize/write.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>

namespace uvix::characterize {

using liberty::Node;
using liberty::Value;
using nlohmann::json;

namespace {

// Six significant figures: more than ngspice's accuracy here, fewer than the noise in the last digits.
double fig(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", x);
  return std::stod(b);
}

Value v6(double x) { return Value::num(fig(x)); }

std::vector<double> scaled(const json& xs, double scale) {
  std::vector<double> v;
  for (const auto& x : xs) v.push_back(fig(x.get<double>() / scale));
  return v;
}

// One table from the points of the events that share a timing or power group: the worst (greatest)
// over side states, which is what the group without `when` must hold.
Node table(const std::string& name, const std::string& tmpl, const std::vector<const json*>& events,
           const std::string& field, double scale, const json& m) {
  const auto& slews = m.at("slews");
  const auto& loads = m.at("loads");
  std::vector<std::vector<double>> rows(slews.size(), std::vector<double>(loads.size(), 0.0));
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      bool first = true;
      for (const json* e : events) {
        const json& p = e->at("points").at(i).at(j);
        if (p.is_null()) throw std::runtime_error("event " + e->at("id").get<std::string>() + " has no point at " +
                                                  std::to_string(i) + "," + std::to_string(j));
        double x = p.at(field).get<double>() / scale;
        rows[i][j] = first ? x : std::max(rows[i][j], x);
        first = false;
      }
      rows[i][j] = fig(rows[i][j]);
    }
  Node g = Node::group(name, {Value::string(tmpl)});
  g.add(liberty::index_attr("index_1", scaled(slews, 1.0)));
  g.add(liberty::index_attr("index_2", scaled(loads, 1.0)));
  g.add(liberty::table_attr("values", rows));
  return g;
}

// A template of ns slews by nl loads, its indexes 1 to n as the tables give their own
Node table_template(const std::string& type, const std::string& name, const char* slew_variable, size_t ns, size_t nl) {
  std::vector<double> is, il;
  for (size_t i = 1; i <= ns; ++i) is.push_back(double(i));
  for (size_t i = 1; i <= nl; ++i) il.push_back(double(i));
  Node t = Node::group(type, {Value::string(name)});
  t.add(Node::simple("variable_1", Value::bare(slew_variable)));
  t.add(Node::simple("variable_2", Value::bare("total_output_net_capacitance")));
  t.add(liberty::index_attr("index_1", is));
  t.add(liberty::index_attr("index_2", il));
  return t;
}

}  // namespace

Node model_table(const std::string& name, const std::string& template_name, PowerModel& power,
                 const std::vector<const model::EventModel*>& events, const std::vector<double>& slews,
                 const std::vector<double>& loads, const liberty::HeaderFacts& h) {
  if (events.empty()) throw std::runtime_error(name + ": no event to model");
  for (const auto* e : events) model::check_grid(power.shapes.range, slews, loads, e->ds);
  std::vector<std::vector<double>> rows(slews.size(), std::vector<double>(loads.size(), 0.0));
  for (size_t i = 0; i < slews.size(); ++i)
    for (size_t j = 0; j < loads.size(); ++j) {
      for (size_t k = 0; k < events.size(); ++k) {
        double e = model::internal_energy(*events[k], model::predict(power.shapes, *events[k], slews[i], loads[j]),
                                          &power.clipped) / h.energy_scale();
        if (!std::isfinite(e)) throw model::ModelError(name + ": the model gives no finite energy at a point of the grid");
        rows[i][j] = k ? std::max(rows[i][j], e) : e;
      }
      rows[i][j] = fig(rows[i][j]);
    }
  Node g = Node::group(name, {Value::string(template_name)});
  g.add(liberty::index_attr("index_1", scaled(json(slews), h.time_scale)));
  g.add(liberty::index_attr("index_2", scaled(json(loads), h.cap_scale)));
  g.add(liberty::table_attr("values", rows));
  return g;
}

std::string library_name(const liberty::HeaderFacts& h) { return "uvix_sky130_fd_sc_hd__" + h.corner; }
std::string delay_template(size_t s, size_t l) { return "del_" + std::to_string(s) + "x" + std::to_string(l); }
std::string power_template(size_t s, size_t l) { return "pwr_" + std::to_string(s) + "x" + std::to_string(l); }

Node header_group(const liberty::HeaderFacts& h, size_t ns, size_t nl) {
  Node lib = Node::group("library", {Value::string(library_name(h))});
  lib.add(Node::complex("technology", {Value::string("cmos")}));
  lib.add(Node::simple("delay_model", Value::string("table_lookup")));
  lib.add(Node::simple("time_unit", Value::string(h.time_unit)));
  lib.add(Node::simple("voltage_unit", Value::string(h.voltage_unit)));
  lib.add(Node::simple("current_unit", Value::string(h.current_unit)));
  lib.add(Node::simple("leakage_power_unit", Value::string(h.leakage_power_unit)));
  lib.add(Node::simple("pulling_resistance_unit", Value::string(h.pulling_resistance_unit)));
  lib.add(Node::complex("capacitive_load_unit", {Value::num(h.cap_unit_value), Value::string(h.cap_unit_name)}));
  lib.add(Node::simple("nom_process", Value::num(h.nom_process)));
  lib.add(Node::simple("nom_temperature", Value::num(h.nom_temperature)));
  lib.add(Node::simple("nom_voltage", Value::num(h.nom_voltage)));
  for (const auto& o : h.operating_conditions) {
    Node& g = lib.add(Node::group("operating_conditions", {Value::string(o.name)}));
    g.add(Node::simple("voltage", Value::num(o.voltage)));
    g.add(Node::simple("process", Value::num(o.process)));
    g.add(Node::simple("temperature", Value::num(o.temperature)));
    if (!o.tree_type.empty()) g.add(Node::simple("tree_type", Value::string(o.tree_type)));
  }
  lib.add(Node::simple("default_operating_conditions", Value::string(h.default_operating_conditions)));
  for (const auto& [n, v] : h.voltage_map) lib.add(Node::complex("voltage_map", {Value::string(n), Value::num(v)}));
  const auto& t = h.thresholds;
  lib.add(Node::simple("input_threshold_pct_rise", Value::num(t.input_rise)));
  lib.add(Node::simple("input_threshold_pct_fall", Value::num(t.input_fall)));
  lib.add(Node::simple("output_threshold_pct_rise", Value::num(t.output_rise)));
  lib.add(Node::simple("output_threshold_pct_fall", Value::num(t.output_fall)));
  lib.add(Node::simple("slew_lower_threshold_pct_rise", Value::num(t.lower_rise)));
  lib.add(Node::simple("slew_upper_threshold_pct_rise", Value::num(t.upper_rise)));
  lib.add(Node::simple("slew_lower_threshold_pct_fall", Value::num(t.lower_fall)));
  lib.add(Node::simple("slew_upper_threshold_pct_fall", Value::num(t.upper_fall)));
  lib.add(Node::simple("slew_derate_from_library", Value::num(t.derate)));
  lib.add(Node::simple("default_max_transition", Value::num(h.default_max_transition)));
  for (auto& d : model::attribute_defines()) lib.add(std::move(d));
  lib.add(table_template("lu_table_template", delay_template(ns, nl), "input_net_transition", ns, nl));
  lib.add(table_template("power_lut_template", power_template(ns, nl), "input_transition_time", ns, nl));
  return lib;
}

Node cell_library(const Cell& cell, const liberty::HeaderFacts& h, const json& m, double area, PowerModel* power) {
  size_t ns = m.at("slews").size(), nl = m.at("loads").size();
  const auto grid_slews = m.at("slews").get<std::vector<double>>(), grid_loads = m.at("loads").get<std::vector<double>>();
  // Index values in the library's units.
  json mm = m;
  for (auto& s : mm["slews"]) s = s.get<double>() / h.time_scale;
  for (auto& l : mm["loads"]) l = l.get<double>() / h.cap_scale;
  Node lib = header_group(h, ns, nl);
  Node& c = lib.add(Node::group("cell", {Value::string(cell.name)}));
  c.add(Node::simple("area", v6(area)));
  if (!cell.footprint.empty()) c.add(Node::simple("cell_footprint", Value::string(cell.footprint)));
  double sum = 0;
  int n = 0;
  for (const auto& l : m.at("leakage")) {
    sum += l.at("power").get<double>();
    ++n;
  }
  if (!n) throw std::runtime_error("cell " + cell.name + " has no leakage state measured");
  c.add(Node::simple("cell_leakage_power", v6(sum / n / h.leakage_scale)));
  for (const auto& l : m.at("leakage")) {
    Node& g = c.add(Node::group("leakage_power", {}));
    g.add(Node::simple("value", v6(l.at("power").get<double>() / h.leakage_scale)));
    g.add(Node::simple("when", Value::string(l.at("when"))));
  }
  for (const auto& pg : cell.pg_pins) {
    Node& g = c.add(Node::group("pg_pin", {Value::string(pg.name)}));
    g.add(Node::simple("pg_type", Value::bare(pg.pg_type)));
    if (!pg.physical_connection.empty())
      g.add(Node::simple("physical_connection", Value::bare(pg.physical_connection)));
    if (!pg.related_bias_pin.empty()) g.add(Node::simple("related_bias_pin", Value::string(pg.related_bias_pin)));
    g.add(Node::simple("voltage_name", Value::string(pg.voltage_name)));
  }
  const double delay_scale = h.time_scale, energy_scale = h.energy_scale();
  for (const auto& pin : cell.pins) {
    Node& p = c.add(Node::group("pin", {Value::string(pin.name)}));
    p.add(Node::simple("direction", Value::bare(pin.direction)));
    if (pin.direction == "input") {
      const auto& cap = m.at("pin_capacitance").at(pin.name);
      double r = cap.at("rise").get<double>() / h.cap_scale, f = cap.at("fall").get<double>() / h.cap_scale;
      p.add(Node::simple("capacitance", v6(cap.at("swing").get<double>() / h.cap_scale)));
      p.add(Node::simple("rise_capacitance", v6(r)));
      p.add(Node::simple("fall_capacitance", v6(f)));
      p.add(Node::simple("max_transition", v6(m.at("slews").back().get<double>() / h.time_scale)));
      if (pin.clock) p.add(Node::simple("clock", Value::bare("true")));
    } else {
      p.add(Node::simple("function", Value::string(pin.function)));
      p.add(Node::simple("max_capacitance", v6(m.at("max_capacitance").at(pin.name).get<double>() / h.cap_scale)));
      p.add(Node::simple("max_transition", v6(m.at("max_transition").at(pin.name).get<double>() / h.time_scale)));
      if (!pin.power_down_function.empty())
        p.add(Node::simple("power_down_function", Value::string(pin.power_down_function)));
    }
    if (!pin.related_power_pin.empty()) p.add(Node::simple("related_power_pin", Value::string(pin.related_power_pin)));
    if (!pin.related_ground_pin.empty())
      p.add(Node::simple("related_ground_pin", Value::string(pin.related_ground_pin)));
    if (pin.direction != "output") continue;
    for (const auto& arc : cell.arcs) {
      if (arc.output != pin.name) continue;
      // Events of this arc by output edge.
      std::vector<const json*> rise, fall;
      for (const auto& e : mm.at("events"))
        if (e.at("output") == pin.name && e.at("input") == arc.related_pin)
          (e.at("output_rise").get<bool>() ? rise : fall).push_back(&e);
      if (rise.empty() || fall.empty())
        throw std::runtime_error("arc " + arc.related_pin + " to " + pin.name + " lacks an output edge");
      Node& ip = p.add(Node::group("internal_power", {}));
      ip.add(Node::simple("related_pin", Value::string(arc.related_pin)));
      if (!pin.related_power_pin.empty()) ip.add(Node::simple("related_pg_pin", Value::string(pin.related_power_pin)));
      std::string pt = power_template(ns, nl), dt = delay_template(ns, nl);
      if (power) {
        auto modelled = [&](const std::vector<const json*>& events) {
          std::vector<const model::EventModel*> out;
          for (const json* e : events) {
            const model::EventModel* found = nullptr;
            for (const auto& em : power->events)
              if (em.id == e->at("id").get<std::string>()) found = &em;
            if (!found) throw std::runtime_error("the model holds no event " + e->at("id").get<std::string>() + " of " + cell.name);
            out.push_back(found);
          }
          return out;
        };
        auto rise_models = modelled(rise), fall_models = modelled(fall);
        // One event an edge until the groups are split by `when` (design review, T2).
        if (rise_models.size() != 1 || fall_models.size() != 1)
          throw std::runtime_error("arc " + arc.related_pin + " to " + pin.name +
                                   " holds several side states, and the model's attributes take one event an edge");
        model::Units units{h.time_scale, h.cap_scale, h.nom_voltage};
        for (auto& a : model::attributes(power->shapes, *rise_models[0], *fall_models[0], units)) ip.add(std::move(a));
        ip.add(model_table("rise_power", pt, *power, rise_models, grid_slews, grid_loads, h));
        ip.add(model_table("fall_power", pt, *power, fall_models, grid_slews, grid_loads, h));
      } else {
        ip.add(table("rise_power", pt, rise, "energy", energy_scale, mm));
        ip.add(table("fall_power", pt, fall, "energy", energy_scale, mm));
      }
      Node& t = p.add(Node::group("timing", {}));
      t.add(Node::simple("related_pin", Value::string(arc.related_pin)));
      t.add(Node::simple("timing_sense", Value::bare(arc.timing_sense)));
      t.add(Node::simple("timing_type", Value::bare(arc.timing_type)));
      t.add(table("cell_rise", dt, rise, "delay", delay_scale, mm));
      t.add(table("rise_transition", dt, rise, "transition", delay_scale, mm));
      t.add(table("cell_fall", dt, fall, "delay", delay_scale, mm));
      t.add(table("fall_transition", dt, fall, "transition", delay_scale, mm));
    }
  }
  return lib;
}

int regrid(Node& library, const liberty::HeaderFacts& h, const std::vector<double>& slews,
           const std::vector<double>& loads) {
  // Every group read and its grid checked before anything is written, so that a refused grid leaves
  // the library as it was.
  struct Group {
    Node* node;
    PowerModel power;
    model::EventModel rise, fall;
  };
  model::Units units{h.time_scale, h.cap_scale, h.nom_voltage};
  std::vector<Group> groups;
  for (Node& cell : library.children) {
    if (!cell.is_group() || cell.name != "cell") continue;
    for (Node& pin : cell.children) {
      if (!pin.is_group() || pin.name != "pin") continue;
      for (Node& ip : pin.children) {
        if (!ip.is_group() || ip.name != "internal_power") continue;
        std::string where = "cell " + cell.group_name() + " pin " + pin.group_name() + " internal_power of " +
                            ip.attr_text("related_pin", "no related_pin");
        try {
          auto [rise_shapes, rise] = model::read_attributes(ip, true, units);
          auto [fall_shapes, fall] = model::read_attributes(ip, false, units);
          Group g{&ip, PowerModel{rise_shapes, {}, 0}, rise, fall};
          g.power.shapes.miller_fall = fall_shapes.miller_fall;
          for (const auto* e : {&g.rise, &g.fall}) model::check_grid(g.power.shapes.range, slews, loads, e->ds);
          groups.push_back(std::move(g));
        } catch (const model::RangeError& e) {
          throw model::RangeError(where + ": " + e.what());
        } catch (const model::ModelError& e) {
          throw model::ModelError(where + ": " + e.what());
        }
      }
    }
  }
  if (groups.empty()) throw model::ModelError("the library holds no internal_power group to regrid");

  // New tables in copies, then the swap
  std::string name = power_template(slews.size(), loads.size());
  std::vector<std::pair<Node*, Node>> replaced;
  int clipped = 0;
  for (Group& g : groups) {
    for (Node& table : g.node->children) {
      if (!table.is_group() || (table.name != "rise_power" && table.name != "fall_power")) continue;
      const model::EventModel& e = table.name == "rise_power" ? g.rise : g.fall;
      replaced.emplace_back(&table, model_table(table.name, name, g.power, {&e}, slews, loads, h));
    }
    clipped += g.power.clipped;
  }
  for (auto& [at, table] : replaced) *at = std::move(table);

  // The template goes ahead of the cells; inserting it moves them, so the tables are in place first.
  if (!library.find_group("power_lut_template", name)) {
    auto at = std::find_if(library.children.begin(), library.children.end(),
                           [](const Node& n) { return n.is_group() && n.name == "cell"; });
    library.children.insert(at, table_template("power_lut_template", name, "input_transition_time", slews.size(), loads.size()));
  }
  return clipped;
}

double read_area(const std::string& path) {
  std::ifstream f(path);
  double w = 0, h = 0;
  if (!(f >> w >> h) || w <= 0 || h <= 0) throw std::runtime_error("cannot read width and height from " + path);
  return w * h;
}

}  // namespace uvix::characterize
