// The fixture of one cell: its sources, loads and saved vectors, and the circuit text around it.
#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "liberty/header.h"
#include "measure/charge.h"
#include "measure/stages.h"
#include "measure/trace.h"
#include "spice/deck.h"
#include "spice/netlist.h"

namespace uvix::characterize {

std::string num(double v);  // as SPICE reads it back exactly

struct Supply {
  std::string pin, inst, vec;
  double volts = 0;
  bool power_side = true;  // VPWR, VPB: the supply side; VGND, VNB: the ground side
};

// Every name of the circuit: sources, loads, the vectors saved and what they stand for.
struct Fixture {
  double vdd = 0, temp = 0;
  std::vector<Supply> supplies;
  std::vector<std::string> inputs, outputs;  // cell pin names
  std::map<std::string, std::string> node_vec;  // netlist node -> ngspice vector (ports and inner nodes)
  std::vector<std::string> supply_nodes, ground_nodes;
  struct Device {
    std::string vec, drain, source;  // [id] vector and netlist nodes
  };
  std::vector<Device> devices;
  std::map<std::string, double> supply_volts;  // netlist node of each pg_pin -> its voltage

  // The probe's view of a channel: node vectors, or the supply's constant voltage.
  measure::Channel channel(const Device& d) const {
    measure::Channel c;
    c.id = d.vec;
    if (supply_volts.count(d.drain)) c.drain_volts = supply_volts.at(d.drain);
    else c.drain = node_vec.at(d.drain);
    if (supply_volts.count(d.source)) c.source_volts = supply_volts.at(d.source);
    else c.source = node_vec.at(d.source);
    return c;
  }
  // Channel-connected stages: one StageDevice a device, in device order.
  std::vector<measure::StageDevice> stage_devices;
  measure::StageMap stages;
  // Where each channel's charge is filed: supply side, ground side or a node slot, and its stage.
  measure::Filing filing;

  // Each stage's crowbar flow in an operating point: the static part of its integral.
  std::vector<double> dc_crowbar(const std::map<std::string, double>& op) const {
    std::vector<double> ds, stage;
    for (const auto& d : devices) ds.push_back(dc_channel(d, op));
    measure::Crowbar(filing, ds.size())(ds, stage);
    return stage;
  }
  // Drain-to-source current of a channel in an operating point.
  double dc_channel(const Device& d, const std::map<std::string, double>& op) const {
    measure::Channel c = channel(d);
    double vd = c.drain.empty() ? c.drain_volts : op.at(c.drain);
    double vs = c.source.empty() ? c.source_volts : op.at(c.source);
    return measure::channel_current(op.at(d.vec), vd, vs);
  }

  static std::string pin_source(const std::string& p) { return "vpin_" + spice::lower(p); }
  static std::string load_cap(const std::string& p) { return "cload_" + spice::lower(p); }
  std::vector<std::string> source_vecs() const {
    std::vector<std::string> v;
    for (const auto& s : supplies) v.push_back(s.vec);
    for (const auto& p : inputs) v.push_back(pin_source(p) + "#branch");
    return v;
  }
  std::vector<std::string> watched() const {
    std::vector<std::string> v;
    for (const auto& [n, vec] : node_vec) v.push_back(vec);
    for (const auto& s : source_vecs()) v.push_back(s);
    for (const auto& d : devices) v.push_back(d.vec);
    return v;
  }
};

Fixture make_fixture(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net);

// decks/cell.sp filled for the cell: the corner's model section, sources, loads, options and saves.
std::string circuit(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt,
                    const Fixture& f, const std::vector<std::string>& section);

}  // namespace uvix::characterize
