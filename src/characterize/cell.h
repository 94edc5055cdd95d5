// A kit cell's structure, with no numbers: pins, function, arcs and pg_pins, and the side states of
// every arc enumerated from `function`.
#pragma once

#include <map>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "liberty/ast.h"

namespace uvix::characterize {

struct PgPin {
  std::string name, pg_type, voltage_name, related_bias_pin, physical_connection;
};

struct Pin {
  std::string name, direction;  // input or output
  std::string function;         // outputs
  std::string related_power_pin, related_ground_pin, power_down_function;
  bool clock = false;
};

// One sensitising state of the other inputs: the arc's input moves the output in it.
struct SideState {
  std::map<std::string, bool> values;
  std::string when;  // e.g. "!B" ("" when the cell has no other input)
};

struct Arc {
  std::string output, related_pin, timing_sense, timing_type;
  std::vector<SideState> states;
};

struct Cell {
  std::string name, footprint;
  std::vector<PgPin> pg_pins;
  std::vector<Pin> pins;     // kit order
  std::vector<Arc> arcs;     // one per timing group of the kit
  std::vector<std::string> inputs() const;
  std::vector<std::string> outputs() const;
  const Pin& pin(const std::string& n) const;
  // The output's value in a full input state.
  bool output_value(const std::string& out, const std::map<std::string, bool>& in) const;
  // "A&!B" for a full state, in pin order, as the kit writes leakage `when`.
  std::string when_of(const std::map<std::string, bool>& in, const std::string& except = "") const;
  // Every full input state, the first input most significant.
  std::vector<std::map<std::string, bool>> input_states() const;
};

// Structure from the kit's cell group; throws liberty::SemanticError on what it cannot use.
Cell read_cell(const liberty::Node& cell_group);
nlohmann::json to_json(const Cell& c);
Cell cell_from_json(const nlohmann::json& j);

}  // namespace uvix::characterize
