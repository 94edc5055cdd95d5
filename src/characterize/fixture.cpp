#include "characterize/fixture.h"

#include <cstdio>
#include <set>
#include <stdexcept>

namespace uvix::characterize {

using spice::lower;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

namespace {

bool is_power_side(const std::string& pg_type) {
  if (pg_type == "primary_power" || pg_type == "nwell" || pg_type == "backup_power") return true;
  if (pg_type == "primary_ground" || pg_type == "pwell") return false;
  throw liberty::SemanticError("pg_type " + pg_type + " is not built");
}

}  // namespace

Fixture make_fixture(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net) {
  Fixture f;
  const liberty::OperatingConditions* oc = nullptr;
  for (const auto& o : h.operating_conditions)
    if (o.name == h.default_operating_conditions) oc = &o;
  if (!oc) throw liberty::SemanticError("default_operating_conditions " + h.default_operating_conditions + " is not defined");
  f.temp = oc->temperature;
  std::set<std::string> ports;
  for (const auto& p : net.ports) ports.insert(p);
  for (const auto& pg : cell.pg_pins) {
    if (!ports.count(pg.name)) throw std::runtime_error("netlist " + net.subckt + " has no port " + pg.name);
    Supply s{pg.name, "vsup_" + lower(pg.name), "vsup_" + lower(pg.name) + "#branch", h.voltage_of(pg.voltage_name),
             is_power_side(pg.pg_type)};
    f.supplies.push_back(s);
    (s.power_side ? f.supply_nodes : f.ground_nodes).push_back(pg.name);
    f.supply_volts[pg.name] = s.volts;
    if (pg.pg_type == "primary_power") f.vdd = s.volts;
  }
  if (f.vdd <= 0) throw liberty::SemanticError("cell " + cell.name + " has no primary_power pg_pin");
  f.inputs = cell.inputs();
  f.outputs = cell.outputs();
  for (const auto& p : f.inputs)
    if (!ports.count(p)) throw std::runtime_error("netlist " + net.subckt + " has no port " + p);
  for (const auto& p : f.outputs)
    if (!ports.count(p)) throw std::runtime_error("netlist " + net.subckt + " has no port " + p);
  for (const auto& n : net.nodes()) {
    bool supply = std::find(f.supply_nodes.begin(), f.supply_nodes.end(), n) != f.supply_nodes.end() ||
                  std::find(f.ground_nodes.begin(), f.ground_nodes.end(), n) != f.ground_nodes.end();
    if (supply) continue;
    f.node_vec[n] = ports.count(n) ? lower(n) : "xdut." + lower(n);
  }
  for (const auto& t : net.transistors) {
    f.devices.push_back({t.id_vector("xdut"), t.drain, t.source});
    f.stage_devices.push_back({t.name, t.drain, t.gate, t.source, t.pmos});
  }

  // Stages, and the filing of every channel and node slot.
  std::vector<std::string> nodes, supplies = f.supply_nodes;
  for (const auto& [n, vec] : f.node_vec) nodes.push_back(n);
  supplies.insert(supplies.end(), f.ground_nodes.begin(), f.ground_nodes.end());
  try {
    f.stages = measure::find_stages(f.stage_devices, nodes, supplies, f.inputs, f.outputs);
  } catch (const std::runtime_error& e) {
    throw std::runtime_error("netlist " + net.subckt + ": " + e.what());
  }
  measure::Filing& fl = f.filing;
  std::map<std::string, int> slot;
  for (const auto& n : nodes) {
    slot[n] = static_cast<int>(fl.names.size());
    fl.names.push_back(n);
    auto st = f.stages.stage_of.find(n);
    fl.node_stage.push_back(st == f.stages.stage_of.end() ? -1 : st->second);
  }
  auto where = [&](const std::string& n) {
    if (std::find(f.supply_nodes.begin(), f.supply_nodes.end(), n) != f.supply_nodes.end()) return measure::Filing::kSupply;
    if (std::find(f.ground_nodes.begin(), f.ground_nodes.end(), n) != f.ground_nodes.end()) return measure::Filing::kGround;
    return slot.at(n);
  };
  for (size_t k = 0; k < f.devices.size(); ++k) {
    fl.drain.push_back(where(f.devices[k].drain));
    fl.source.push_back(where(f.devices[k].source));
  }
  fl.stages = static_cast<int>(f.stages.stages.size());
  fl.channel_stage = f.stages.device_stage;
  return f;
}

std::string circuit(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt,
                    const Fixture& f, const std::vector<std::string>& section) {
  std::string ports;
  for (const auto& p : net.ports) ports += (ports.empty() ? "" : " ") + lower(p);
  std::string sources;
  for (const auto& s : f.supplies) sources += s.inst + " " + lower(s.pin) + " 0 " + num(s.volts) + "\n";
  for (const auto& p : f.inputs) sources += Fixture::pin_source(p) + " " + lower(p) + " 0 pwl(0 0 1 0)\n";
  std::string loads;
  for (const auto& p : f.outputs) loads += Fixture::load_cap(p) + " " + lower(p) + " 0 1f\n";
  std::string saves = ".save";
  for (const auto& [n, vec] : f.node_vec) saves += " v(" + vec + ")";
  for (const auto& s : f.supplies) saves += " i(" + s.inst + ")";
  for (const auto& p : f.inputs) saves += " i(" + Fixture::pin_source(p) + ")";
  for (const auto& d : f.devices) saves += " " + d.vec;
  std::string models;
  for (const auto& l : section) models += l + "\n";
  return spice::fill(opt.deck_template, {{"cell", net.subckt},
                                         {"corner", h.corner},
                                         {"models", models},
                                         {"temp", num(f.temp)},
                                         {"netlist", opt.netlist_path},
                                         {"ports", ports},
                                         {"sources", sources},
                                         {"loads", loads},
                                         {"options", opt.options_line()},
                                         {"saves", saves}},
                     opt.deck_path);
}

}  // namespace uvix::characterize
