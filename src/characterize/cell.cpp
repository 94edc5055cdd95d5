#include "characterize/cell.h"

#include <algorithm>
#include <set>
#include <stdexcept>

#include "characterize/function.h"

namespace uvix::characterize {

using liberty::Node;
using liberty::SemanticError;

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> v;
  for (const auto& p : pins)
    if (p.direction == "input") v.push_back(p.name);
  return v;
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> v;
  for (const auto& p : pins)
    if (p.direction == "output") v.push_back(p.name);
  return v;
}

const Pin& Cell::pin(const std::string& n) const {
  for (const auto& p : pins)
    if (p.name == n) return p;
  throw SemanticError("cell " + name + " has no pin " + n);
}

bool Cell::output_value(const std::string& out, const std::map<std::string, bool>& in) const {
  return parse_function(pin(out).function)->eval(in);
}

std::string Cell::when_of(const std::map<std::string, bool>& in, const std::string& except) const {
  std::string w;
  for (const auto& n : inputs()) {
    if (n == except) continue;
    auto it = in.find(n);
    if (it == in.end()) continue;
    if (!w.empty()) w += "&";
    w += (it->second ? "" : "!") + n;
  }
  return w;
}

std::vector<std::map<std::string, bool>> Cell::input_states() const {
  auto ins = inputs();
  std::vector<std::map<std::string, bool>> v;
  size_t n = ins.size();
  for (size_t k = 0; k < (size_t{1} << n); ++k) {
    std::map<std::string, bool> s;
    for (size_t i = 0; i < n; ++i) s[ins[i]] = (k >> (n - 1 - i)) & 1;
    v.push_back(s);
  }
  return v;
}

Cell read_cell(const Node& g) {
  Cell c;
  c.name = g.group_name();
  c.footprint = g.attr_text("cell_footprint");
  for (const Node* p : g.groups("pg_pin")) {
    c.pg_pins.push_back({p->group_name(), p->attr_text("pg_type"), p->attr_text("voltage_name"),
                         p->attr_text("related_bias_pin"), p->attr_text("physical_connection")});
  }
  if (c.pg_pins.empty()) throw SemanticError("cell " + c.name + " has no pg_pin");
  for (const Node* p : g.groups("pin")) {
    Pin pin;
    pin.name = p->group_name();
    pin.direction = p->attr_text("direction");
    pin.function = p->attr_text("function");
    pin.related_power_pin = p->attr_text("related_power_pin");
    pin.related_ground_pin = p->attr_text("related_ground_pin");
    pin.power_down_function = p->attr_text("power_down_function");
    pin.clock = p->attr_text("clock") == "true";
    if (pin.direction != "input" && pin.direction != "output")
      throw SemanticError("cell " + c.name + " pin " + pin.name + ": direction " + pin.direction + " is not built");
    if (pin.direction == "output" && pin.function.empty())
      throw SemanticError("cell " + c.name + " output " + pin.name + " has no function");
    c.pins.push_back(pin);
    for (const Node* t : p->groups("timing")) {
      Arc a;
      a.output = pin.name;
      a.related_pin = t->attr_text("related_pin");
      a.timing_sense = t->attr_text("timing_sense");
      a.timing_type = t->attr_text("timing_type", "combinational");
      if (a.timing_type != "combinational")
        throw SemanticError("cell " + c.name + ": timing_type " + a.timing_type + " is not built");
      c.arcs.push_back(a);
    }
  }
  // Side states: every state of the other inputs in which the arc's input moves the output.
  auto inputs = c.inputs();
  for (auto& a : c.arcs) {
    auto f = parse_function(c.pin(a.output).function);
    std::set<std::string> used;
    f->vars(used);
    for (const auto& u : used)
      if (std::find(inputs.begin(), inputs.end(), u) == inputs.end())
        throw SemanticError("cell " + c.name + ": function of " + a.output + " names " + u + ", not an input");
    for (const auto& s : c.input_states()) {
      if (s.at(a.related_pin)) continue;  // each side state once, with the arc's input low
      auto hi = s;
      hi[a.related_pin] = true;
      if (f->eval(s) == f->eval(hi)) continue;
      SideState st;
      for (const auto& [k, v] : s)
        if (k != a.related_pin) st.values[k] = v;
      st.when = c.when_of(st.values);
      a.states.push_back(st);
    }
    if (a.states.empty())
      throw SemanticError("cell " + c.name + ": " + a.related_pin + " never moves " + a.output);
  }
  return c;
}

nlohmann::json to_json(const Cell& c) {
  nlohmann::json j;
  j["cell"] = c.name;
  j["cell_footprint"] = c.footprint;
  for (const auto& p : c.pg_pins)
    j["pg_pins"].push_back({{"name", p.name},
                            {"pg_type", p.pg_type},
                            {"voltage_name", p.voltage_name},
                            {"related_bias_pin", p.related_bias_pin},
                            {"physical_connection", p.physical_connection}});
  for (const auto& p : c.pins)
    j["pins"].push_back({{"name", p.name},
                         {"direction", p.direction},
                         {"function", p.function},
                         {"related_power_pin", p.related_power_pin},
                         {"related_ground_pin", p.related_ground_pin},
                         {"power_down_function", p.power_down_function},
                         {"clock", p.clock}});
  for (const auto& a : c.arcs) {
    nlohmann::json ja = {{"output", a.output},
                         {"related_pin", a.related_pin},
                         {"timing_sense", a.timing_sense},
                         {"timing_type", a.timing_type}};
    ja["states"] = nlohmann::json::array();
    for (const auto& s : a.states) ja["states"].push_back({{"when", s.when}, {"values", s.values}});
    j["arcs"].push_back(ja);
  }
  return j;
}

Cell cell_from_json(const nlohmann::json& j) {
  Cell c;
  c.name = j.at("cell");
  c.footprint = j.at("cell_footprint");
  for (const auto& p : j.at("pg_pins"))
    c.pg_pins.push_back({p.at("name"), p.at("pg_type"), p.at("voltage_name"), p.at("related_bias_pin"),
                         p.at("physical_connection")});
  for (const auto& p : j.at("pins"))
    c.pins.push_back({p.at("name"), p.at("direction"), p.at("function"), p.at("related_power_pin"),
                      p.at("related_ground_pin"), p.at("power_down_function"), p.at("clock")});
  for (const auto& a : j.at("arcs")) {
    Arc arc{a.at("output"), a.at("related_pin"), a.at("timing_sense"), a.at("timing_type"), {}};
    for (const auto& s : a.at("states")) arc.states.push_back({s.at("values"), s.at("when")});
    c.arcs.push_back(arc);
  }
  return c;
}

}  // namespace uvix::characterize
