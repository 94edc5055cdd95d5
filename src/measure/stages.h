// Channel-connected stages of a cell: transistors joined by source and drain, supplies and driven
// pins excluded (Measurement method, section Stages).
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace uvix::measure {

struct StageDevice {
  std::string name, drain, gate, source;
  bool pmos = false;
};

struct Stage {
  std::vector<int> devices;         // indices into the device list
  std::vector<std::string> nodes;   // sorted
  std::string output;               // the node that a cell output or another stage's gate takes
};

struct StageMap {
  std::vector<Stage> stages;             // a stage after every stage whose output it takes at a gate
  std::map<std::string, int> stage_of;   // every cell node but supplies and driven pins
  std::vector<int> device_stage;         // one per device
};

// Throws std::runtime_error for a node that no channel touches (a floating node), a channel on a
// driven pin, and a stage with no output or with more than one.
StageMap find_stages(const std::vector<StageDevice>& devices, const std::vector<std::string>& nodes,
                     const std::vector<std::string>& supplies, const std::vector<std::string>& driven,
                     const std::vector<std::string>& outputs);

// The gate nodes of the conducting paths from a stage's output to its supply in one state: the
// pull-up when `rise`, else the pull-down. `high` gives each node's logic level (supplies included).
std::vector<std::string> conducting_gates(const StageMap& map, int stage, const std::vector<StageDevice>& devices,
                                          const std::map<std::string, bool>& high, bool rise,
                                          const std::vector<std::string>& supply_side,
                                          const std::vector<std::string>& ground_side);

// Of the switching gates' crossings at 20, 50 and 80% of VDD, the gate that crosses half swing last:
// a series path conducts once its last gate has switched. Ties go to the first; -1 when no gate
// crossed all three levels.
int last_gate(const std::vector<std::array<double, 3>>& crossings);

}  // namespace uvix::measure
