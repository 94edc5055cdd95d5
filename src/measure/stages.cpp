#include "measure/stages.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <numeric>
#include <set>
#include <stdexcept>

namespace uvix::measure {

namespace {

bool in(const std::vector<std::string>& v, const std::string& s) { return std::find(v.begin(), v.end(), s) != v.end(); }

}  // namespace

StageMap find_stages(const std::vector<StageDevice>& devices, const std::vector<std::string>& nodes,
                     const std::vector<std::string>& supplies, const std::vector<std::string>& driven,
                     const std::vector<std::string>& outputs) {
  // Union-find over devices, joined through every channel node that is not a supply.
  std::vector<int> parent(devices.size());
  std::iota(parent.begin(), parent.end(), 0);
  std::function<int(int)> root = [&](int k) { return parent[k] == k ? k : parent[k] = root(parent[k]); };
  std::map<std::string, int> first_device;
  for (size_t k = 0; k < devices.size(); ++k)
    for (const std::string* n : {&devices[k].drain, &devices[k].source}) {
      if (in(supplies, *n)) continue;
      if (in(driven, *n))
        throw std::runtime_error("device " + devices[k].name + " has its channel on the driven pin " + *n +
                                 "; a pass gate on a pin is not built");
      auto [it, fresh] = first_device.emplace(*n, static_cast<int>(k));
      if (!fresh) parent[root(static_cast<int>(k))] = root(it->second);
    }
  for (const auto& n : nodes)
    if (!in(supplies, n) && !in(driven, n) && !first_device.count(n))
      throw std::runtime_error("node " + n + " is floating: no channel touches it");

  // One stage a component, in device order for now.
  StageMap m;
  std::map<int, int> stage_of_root;
  m.device_stage.resize(devices.size());
  for (size_t k = 0; k < devices.size(); ++k) {
    int r = root(static_cast<int>(k));
    auto [it, fresh] = stage_of_root.emplace(r, static_cast<int>(m.stages.size()));
    if (fresh) m.stages.emplace_back();
    m.stages[it->second].devices.push_back(static_cast<int>(k));
    m.device_stage[k] = it->second;
  }
  for (const auto& [n, k] : first_device) {
    int s = m.device_stage[k];
    m.stage_of[n] = s;
    m.stages[s].nodes.push_back(n);
  }

  // Each stage's output: a cell output, or a node that another stage takes at a gate.
  std::vector<std::set<int>> feeds(m.stages.size());  // stage -> stages that take its output
  for (size_t s = 0; s < m.stages.size(); ++s) {
    std::vector<std::string> out;
    for (const auto& n : m.stages[s].nodes) {
      bool taken = in(outputs, n);
      for (size_t k = 0; k < devices.size(); ++k)
        if (devices[k].gate == n && m.device_stage[k] != static_cast<int>(s)) {
          taken = true;
          feeds[s].insert(m.device_stage[k]);
        }
      if (taken) out.push_back(n);
    }
    std::string where = "the stage of device " + devices[m.stages[s].devices.front()].name;
    if (out.empty()) throw std::runtime_error(where + " drives no output and no other stage");
    if (out.size() > 1) throw std::runtime_error(where + " has " + std::to_string(out.size()) + " outputs (" + out[0] + ", " + out[1] + ")");
    m.stages[s].output = out[0];
  }

  // A stage after every stage that it takes at a gate.
  std::vector<int> order, waiting(m.stages.size(), 0);
  for (const auto& f : feeds)
    for (int t : f) ++waiting[t];
  std::vector<int> ready;
  for (size_t s = 0; s < m.stages.size(); ++s)
    if (!waiting[s]) ready.push_back(static_cast<int>(s));
  while (!ready.empty()) {
    int s = ready.front();
    ready.erase(ready.begin());
    order.push_back(s);
    for (int t : feeds[s])
      if (--waiting[t] == 0) {
        ready.push_back(t);
        std::sort(ready.begin(), ready.end());
      }
  }
  if (order.size() != m.stages.size()) throw std::runtime_error("the stages feed each other in a loop; a loop is not built");
  std::vector<int> renumber(m.stages.size());
  std::vector<Stage> sorted;
  for (size_t i = 0; i < order.size(); ++i) {
    renumber[order[i]] = static_cast<int>(i);
    sorted.push_back(m.stages[order[i]]);
  }
  m.stages = sorted;
  for (auto& s : m.device_stage) s = renumber[s];
  for (auto& [n, s] : m.stage_of) s = renumber[s];
  return m;
}

std::vector<std::string> conducting_gates(const StageMap& map, int stage, const std::vector<StageDevice>& devices,
                                          const std::map<std::string, bool>& high, bool rise,
                                          const std::vector<std::string>& supply_side,
                                          const std::vector<std::string>& ground_side) {
  const std::vector<std::string>& target = rise ? supply_side : ground_side;
  auto level = [&](const std::string& n) {
    auto it = high.find(n);
    if (it == high.end()) throw std::runtime_error("no logic level for node " + n);
    return it->second;
  };
  std::set<std::string> gates;
  std::vector<int> path;
  std::set<std::string> visited;
  std::function<void(const std::string&)> walk = [&](const std::string& node) {
    if (in(target, node)) {
      for (int k : path) gates.insert(devices[k].gate);
      return;
    }
    if (in(supply_side, node) || in(ground_side, node) || visited.count(node)) return;
    visited.insert(node);
    for (int k : map.stages[stage].devices) {
      const StageDevice& d = devices[k];
      if (d.pmos != rise || std::find(path.begin(), path.end(), k) != path.end()) continue;
      bool on = d.pmos ? !level(d.gate) : level(d.gate);
      if (!on) continue;
      const std::string* next = d.drain == node ? &d.source : d.source == node ? &d.drain : nullptr;
      if (!next) continue;
      path.push_back(k);
      walk(*next);
      path.pop_back();
    }
    visited.erase(node);
  };
  walk(map.stages[stage].output);
  return {gates.begin(), gates.end()};
}

int last_gate(const std::vector<std::array<double, 3>>& crossings) {
  int best = -1;
  for (size_t k = 0; k < crossings.size(); ++k) {
    const auto& c = crossings[k];
    if (std::isnan(c[0]) || std::isnan(c[1]) || std::isnan(c[2])) continue;
    if (best < 0 || c[1] > crossings[best][1]) best = static_cast<int>(k);
  }
  return best;
}

}  // namespace uvix::measure
