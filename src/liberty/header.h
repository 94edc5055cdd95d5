// Corner facts read from the kit's Liberty header, never assumed: thresholds, derate, units,
// nominal conditions, operating conditions and voltage_map. The written header comes from these.
#pragma once

#include <nlohmann/json.hpp>
#include <string>
#include <utility>
#include <vector>

#include "liberty/ast.h"

namespace uvix::liberty {

// Percent of the swing, and the derate, exactly as the library header states them.
struct Thresholds {
  double input_rise = 50, input_fall = 50;    // input_threshold_pct_rise/fall
  double output_rise = 50, output_fall = 50;  // output_threshold_pct_rise/fall
  double lower_rise = 20, upper_rise = 80;    // slew_lower/upper_threshold_pct_rise
  double lower_fall = 20, upper_fall = 80;    // slew_lower/upper_threshold_pct_fall
  double derate = 1.0;                        // slew_derate_from_library
};

struct OperatingConditions {
  std::string name;
  double voltage = 0, process = 0, temperature = 0;
  std::string tree_type;
};

struct HeaderFacts {
  std::string kit_library;  // the kit library's name, e.g. sky130_fd_sc_hd__tt_025C_1v80
  std::string corner;       // tt_025C_1v80
  std::string process;      // tt, ss or ff: from the corner's name (every header says process 1.0)
  Thresholds thresholds;
  // Units as written (time_unit "1ns") and their SI scale (1e-9).
  std::string time_unit, voltage_unit, current_unit, leakage_power_unit, pulling_resistance_unit;
  double cap_unit_value = 1;  // capacitive_load_unit(1.0, "pf")
  std::string cap_unit_name;
  double time_scale = 0, voltage_scale = 0, current_scale = 0, leakage_scale = 0, resistance_scale = 0, cap_scale = 0;
  double nom_voltage = 0, nom_temperature = 0, nom_process = 0;
  std::string default_operating_conditions;
  std::vector<OperatingConditions> operating_conditions;
  std::vector<std::pair<std::string, double>> voltage_map;
  double default_max_transition = 0;  // in time units

  double energy_scale() const { return cap_scale * voltage_scale * voltage_scale; }  // internal power unit
  double voltage_of(const std::string& voltage_name) const;  // from voltage_map; throws when absent
};

// The corner must be the library's own: its default_operating_conditions, an operating_conditions
// group of that name whose voltage and temperature are the name's and the nominal ones, and the
// process of that name. Throws SemanticError naming the corner and the library's conditions.
void check_corner(const HeaderFacts& h);

// Throws SemanticError naming the attribute that is missing or unreadable, or the corner that
// check_corner refuses.
HeaderFacts read_header(const Node& library, const std::string& corner);
double unit_scale(const std::string& text, const std::string& base);  // "1ns","s" -> 1e-9

nlohmann::json to_json(const HeaderFacts& h);
HeaderFacts header_from_json(const nlohmann::json& j);  // check_corner too

}  // namespace uvix::liberty
