#include "liberty/header.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>

namespace uvix::liberty {

namespace {
double number_of(const Node& lib, const std::string& name) {
  const Node* n = lib.find(name);
  if (!n || n->kind != Node::Kind::Simple || n->args.empty() || !n->args[0].is_number)
    throw SemanticError("the library header has no number " + name);
  return n->args[0].number;
}
std::string text_of(const Node& lib, const std::string& name) {
  const Node* n = lib.find(name);
  if (!n || n->args.empty()) throw SemanticError("the library header has no " + name);
  return n->args[0].text;
}
// SI scale of each unit as written.
void set_scales(HeaderFacts& h) {
  h.time_scale = unit_scale(h.time_unit, "s");
  h.voltage_scale = unit_scale(h.voltage_unit, "v");
  h.current_scale = unit_scale(h.current_unit, "a");
  h.leakage_scale = unit_scale(h.leakage_power_unit, "w");
  h.resistance_scale = unit_scale(h.pulling_resistance_unit, "ohm");
  h.cap_scale = h.cap_unit_value * unit_scale(h.cap_unit_name, "f");
}
}  // namespace

double unit_scale(const std::string& text, const std::string& base) {
  // "1ns", "1V", "1nW", "1mA", "1kohm", "1pf": a number, a prefix and the base unit.
  size_t i = 0;
  while (i < text.size() && (std::isdigit(static_cast<unsigned char>(text[i])) || text[i] == '.')) ++i;
  double mult = i ? std::stod(text.substr(0, i)) : 1.0;
  std::string rest = text.substr(i);
  std::string lb, lr;
  for (char c : base) lb += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  for (char c : rest) lr += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  if (lr.size() < lb.size() || lr.compare(lr.size() - lb.size(), lb.size(), lb) != 0)
    throw SemanticError("unit " + text + " is not in " + base);
  std::string prefix = lr.substr(0, lr.size() - lb.size());
  static const std::map<std::string, double> p = {{"", 1},     {"k", 1e3},  {"m", 1e-3}, {"u", 1e-6},
                                                 {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
  auto it = p.find(prefix);
  if (it == p.end()) throw SemanticError("unit prefix of " + text + " unknown");
  return mult * it->second;
}

void check_corner(const HeaderFacts& h) {
  auto shown = [](const OperatingConditions& o) {
    std::ostringstream s;
    s << o.name << " (process " << o.process << ", " << o.voltage << " V, " << o.temperature << " C)";
    return s.str();
  };
  const OperatingConditions* own = nullptr;
  for (const auto& o : h.operating_conditions)
    if (o.name == h.default_operating_conditions) own = &o;
  std::string holds = own ? shown(*own) : h.default_operating_conditions + ", which it does not define";
  if (h.corner != h.default_operating_conditions || !own)
    throw SemanticError("corner " + h.corner + " is not library " + h.kit_library +
                        "'s: its operating conditions are " + holds);

  // tt_025C_1v80, ss_n40C_1v28: the process, the temperature (n for minus) and the voltage
  static const std::regex name("([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)");
  std::smatch m;
  if (!std::regex_match(h.corner, m, name))
    throw SemanticError("corner " + h.corner + " does not read as PROCESS_TEMPERATUREC_VOLTAGE, e.g. tt_025C_1v80");
  double temperature = (m[2].length() ? -1 : 1) * std::stod(m[3]);
  double voltage = std::stod(m[4].str() + "." + m[5].str());
  auto same = [](double a, double b) { return std::abs(a - b) <= 1e-9 * std::max(1.0, std::abs(b)); };
  if (!same(own->voltage, voltage) || !same(own->temperature, temperature))
    throw SemanticError("corner " + h.corner + " names " + m[4].str() + "." + m[5].str() + " V and " +
                        std::to_string(static_cast<int>(temperature)) + " C, and library " + h.kit_library +
                        " gives it " + shown(*own));
  if (!same(h.nom_voltage, own->voltage) || !same(h.nom_temperature, own->temperature) ||
      !same(h.nom_process, own->process)) {
    std::ostringstream s;
    s << "library " << h.kit_library << " gives corner " << shown(*own) << ", and nominal process " << h.nom_process
      << ", " << h.nom_voltage << " V, " << h.nom_temperature << " C";
    throw SemanticError(s.str());
  }
  if (h.process != m[1].str())
    throw SemanticError("corner " + h.corner + " is of process " + m[1].str() + ", not " + h.process);
}

double HeaderFacts::voltage_of(const std::string& name) const {
  for (const auto& [n, v] : voltage_map)
    if (n == name) return v;
  throw SemanticError("voltage_map has no " + name);
}

HeaderFacts read_header(const Node& lib, const std::string& corner) {
  HeaderFacts h;
  h.kit_library = lib.group_name();
  h.corner = corner;
  h.process = corner.substr(0, corner.find('_'));
  auto& t = h.thresholds;
  t.input_rise = number_of(lib, "input_threshold_pct_rise");
  t.input_fall = number_of(lib, "input_threshold_pct_fall");
  t.output_rise = number_of(lib, "output_threshold_pct_rise");
  t.output_fall = number_of(lib, "output_threshold_pct_fall");
  t.lower_rise = number_of(lib, "slew_lower_threshold_pct_rise");
  t.upper_rise = number_of(lib, "slew_upper_threshold_pct_rise");
  t.lower_fall = number_of(lib, "slew_lower_threshold_pct_fall");
  t.upper_fall = number_of(lib, "slew_upper_threshold_pct_fall");
  t.derate = number_of(lib, "slew_derate_from_library");
  h.time_unit = text_of(lib, "time_unit");
  h.voltage_unit = text_of(lib, "voltage_unit");
  h.current_unit = text_of(lib, "current_unit");
  h.leakage_power_unit = text_of(lib, "leakage_power_unit");
  h.pulling_resistance_unit = text_of(lib, "pulling_resistance_unit");
  const Node* cap = lib.find("capacitive_load_unit");
  if (!cap || cap->args.size() != 2 || !cap->args[0].is_number)
    throw SemanticError("the library header has no capacitive_load_unit(value, unit)");
  h.cap_unit_value = cap->args[0].number;
  h.cap_unit_name = cap->args[1].text;
  set_scales(h);
  h.nom_voltage = number_of(lib, "nom_voltage");
  h.nom_temperature = number_of(lib, "nom_temperature");
  h.nom_process = number_of(lib, "nom_process");
  h.default_max_transition = number_of(lib, "default_max_transition");
  h.default_operating_conditions = text_of(lib, "default_operating_conditions");
  for (const Node* oc : lib.groups("operating_conditions")) {
    OperatingConditions o;
    o.name = oc->group_name();
    o.voltage = oc->attr_number("voltage");
    o.process = oc->attr_number("process");
    o.temperature = oc->attr_number("temperature");
    o.tree_type = oc->attr_text("tree_type");
    h.operating_conditions.push_back(o);
  }
  if (h.operating_conditions.empty()) throw SemanticError("the library header has no operating_conditions");
  for (const auto& c : lib.children)
    if (c.kind == Node::Kind::Complex && c.name == "voltage_map") {
      if (c.args.size() != 2 || !c.args[1].is_number) throw SemanticError("voltage_map needs a name and a number");
      h.voltage_map.push_back({c.args[0].text, c.args[1].number});
    }
  if (h.voltage_map.empty()) throw SemanticError("the library header has no voltage_map");
  check_corner(h);
  if (h.process != "tt" && h.process != "ss" && h.process != "ff")
    throw SemanticError("corner " + corner + " names no process tt, ss or ff");
  return h;
}

nlohmann::json to_json(const HeaderFacts& h) {
  nlohmann::json j;
  const auto& t = h.thresholds;
  j["kit_library"] = h.kit_library;
  j["corner"] = h.corner;
  j["process"] = h.process;
  j["thresholds"] = {{"input_threshold_pct_rise", t.input_rise},      {"input_threshold_pct_fall", t.input_fall},
                     {"output_threshold_pct_rise", t.output_rise},    {"output_threshold_pct_fall", t.output_fall},
                     {"slew_lower_threshold_pct_rise", t.lower_rise}, {"slew_upper_threshold_pct_rise", t.upper_rise},
                     {"slew_lower_threshold_pct_fall", t.lower_fall}, {"slew_upper_threshold_pct_fall", t.upper_fall},
                     {"slew_derate_from_library", t.derate}};
  j["units"] = {{"time_unit", h.time_unit},
                {"voltage_unit", h.voltage_unit},
                {"current_unit", h.current_unit},
                {"leakage_power_unit", h.leakage_power_unit},
                {"pulling_resistance_unit", h.pulling_resistance_unit},
                {"capacitive_load_unit", {h.cap_unit_value, h.cap_unit_name}}};
  j["nom_voltage"] = h.nom_voltage;
  j["nom_temperature"] = h.nom_temperature;
  j["nom_process"] = h.nom_process;
  j["default_max_transition"] = h.default_max_transition;
  j["default_operating_conditions"] = h.default_operating_conditions;
  for (const auto& o : h.operating_conditions)
    j["operating_conditions"].push_back(
        {{"name", o.name}, {"voltage", o.voltage}, {"process", o.process}, {"temperature", o.temperature},
         {"tree_type", o.tree_type}});
  for (const auto& [n, v] : h.voltage_map) j["voltage_map"].push_back({n, v});
  return j;
}

HeaderFacts header_from_json(const nlohmann::json& j) {
  HeaderFacts h;
  h.kit_library = j.at("kit_library");
  h.corner = j.at("corner");
  h.process = j.at("process");
  const auto& t = j.at("thresholds");
  auto& th = h.thresholds;
  th.input_rise = t.at("input_threshold_pct_rise");
  th.input_fall = t.at("input_threshold_pct_fall");
  th.output_rise = t.at("output_threshold_pct_rise");
  th.output_fall = t.at("output_threshold_pct_fall");
  th.lower_rise = t.at("slew_lower_threshold_pct_rise");
  th.upper_rise = t.at("slew_upper_threshold_pct_rise");
  th.lower_fall = t.at("slew_lower_threshold_pct_fall");
  th.upper_fall = t.at("slew_upper_threshold_pct_fall");
  th.derate = t.at("slew_derate_from_library");
  const auto& u = j.at("units");
  h.time_unit = u.at("time_unit");
  h.voltage_unit = u.at("voltage_unit");
  h.current_unit = u.at("current_unit");
  h.leakage_power_unit = u.at("leakage_power_unit");
  h.pulling_resistance_unit = u.at("pulling_resistance_unit");
  h.cap_unit_value = u.at("capacitive_load_unit").at(0);
  h.cap_unit_name = u.at("capacitive_load_unit").at(1);
  set_scales(h);
  h.nom_voltage = j.at("nom_voltage");
  h.nom_temperature = j.at("nom_temperature");
  h.nom_process = j.at("nom_process");
  h.default_max_transition = j.at("default_max_transition");
  h.default_operating_conditions = j.at("default_operating_conditions");
  for (const auto& o : j.at("operating_conditions"))
    h.operating_conditions.push_back({o.at("name"), o.at("voltage"), o.at("process"), o.at("temperature"),
                                      o.at("tree_type")});
  for (const auto& v : j.at("voltage_map")) h.voltage_map.push_back({v.at(0), v.at(1)});
  check_corner(h);
  return h;
}

}  // namespace uvix::liberty
