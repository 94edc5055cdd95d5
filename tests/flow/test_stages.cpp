// Stages of the extracted cells, and their figures against hand filing and a batch deck by stage.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <limits>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "characterize/fixture.h"
#include "characterize/run.h"
#include "characterize/worker.h"
#include "measure/charge.h"
#include "measure/edges.h"
#include "measure/trace.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "flow.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace uvix;
using namespace uvix::flowtest;

namespace {

constexpr double fC = 1e-15;

std::string number(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

// A cell's products without its measurement record, which only the inverters have
struct Products {
  liberty::HeaderFacts h;
  characterize::Cell cell;
  spice::Netlist net;
  characterize::Options opt;
};

Products products(const std::string& cell, const std::string& scratch) {
  Products p;
  p.h = liberty::header_from_json(read_json(kRoot + "/build/header/" + kCorner + ".json"));
  p.cell = characterize::cell_from_json(read_json(kRoot + "/build/arcs/" + cell + ".json"));
  p.net = spice::read_netlist(kRoot + "/build/extracted/" + cell + ".spice");
  p.opt.deck_template = spice::read_text(kRoot + "/decks/cell.sp");
  p.opt.model_lib = pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice";
  p.opt.netlist_path = kRoot + "/build/extracted/" + cell + ".spice";
  std::string dir = kRoot + "/build/test/" + scratch;
  fs::remove_all(dir);  // a fresh simulation, never an earlier run's cache
  p.opt.run_dir = dir + "/run";
  p.opt.cache_dir = dir + "/cache";
  return p;
}

const spice::Transistor& device(const spice::Netlist& net, const std::string& name) {
  for (const auto& t : net.transistors)
    if (t.name == name) return t;
  throw std::runtime_error("netlist " + net.subckt + " has no device " + name);
}

bool supply_side(const std::string& n) { return n == "VPWR" || n == "VPB"; }
bool ground_side(const std::string& n) { return n == "VGND" || n == "VNB"; }

// The ngspice vector of a cell node: a port in lower case, an inner node under xdut
std::string vector_of(const spice::Netlist& net, const std::string& n) {
  bool port = std::find(net.ports.begin(), net.ports.end(), n) != net.ports.end();
  return port ? spice::lower(n) : "xdut." + spice::lower(n);
}

// Runs a deck in batch ngspice in its own folder with UVIX's start-up settings; returns what it printed
std::string run_batch(const std::string& dir, const std::string& deck) {
  fs::create_directories(dir);
  std::ofstream(dir + "/.spiceinit") << spice::Session::spiceinit_text();
  std::ofstream(dir + "/deck.sp") << deck;
  int rc = std::system(("cd '" + dir + "' && ngspice -b deck.sp > out.txt 2>&1").c_str());
  std::string out = spice::read_text(dir + "/out.txt");
  if (rc != 0) throw std::runtime_error("batch ngspice failed: " + out.substr(0, 2000));
  if (out.find("rror") != std::string::npos) throw std::runtime_error("batch ngspice printed an error: " + out.substr(0, 2000));
  return out;
}

double printed(const std::string& out, const std::string& name) {
  std::smatch m;
  if (!std::regex_search(out, m, std::regex("\\n" + name + "\\s*=\\s*([-+0-9.eE]+)")))
    throw std::runtime_error("the batch deck printed no " + name);
  return std::stod(m[1]);
}

}  // namespace

// Stages of every extracted cell through the fixture

TEST(FixtureStages, EachCellSplitsAsItsNetlist) {
  const std::map<std::string, std::vector<std::string>> outputs = {
      {"sky130_fd_sc_hd__inv_1", {"Y"}},
      {"sky130_fd_sc_hd__clkinv_8", {"Y"}},
      {"sky130_fd_sc_hd__nor3_1", {"Y"}},
      {"sky130_fd_sc_hd__a21oi_2", {"Y"}},
      {"sky130_fd_sc_hd__xnor2_1", {"a_47_47#", "Y"}},
      {"sky130_fd_sc_hd__mux2i_1", {"a_283_205#", "Y"}}};
  for (const auto& [name, expected] : outputs) {
    Products p = products(name, "stages_fixture");
    characterize::Fixture f = characterize::make_fixture(p.cell, p.h, p.net);
    const auto& stages = f.stages.stages;
    std::vector<std::string> got;
    for (const auto& s : stages) got.push_back(s.output);
    EXPECT_EQ(got, expected) << name << " splits into " << stages.size() << " stages";
    EXPECT_EQ(f.filing.stages, static_cast<int>(stages.size())) << name;
    EXPECT_EQ(f.filing.channel_stage.size(), p.net.transistors.size()) << name;

    // Every node of the fixture in exactly one stage, or a driven pin in none
    for (const auto& [node, vec] : f.node_vec) {
      bool driven = std::find(f.inputs.begin(), f.inputs.end(), node) != f.inputs.end();
      int listed = 0;
      for (const auto& s : stages) listed += static_cast<int>(std::count(s.nodes.begin(), s.nodes.end(), node));
      EXPECT_EQ(listed, driven ? 0 : 1) << name << ": node " << node << " is in " << listed << " stages";
    }
    // Every device in the stage that holds its channel nodes
    for (size_t k = 0; k < p.net.transistors.size(); ++k) {
      const auto& t = p.net.transistors[k];
      for (const std::string& n : {t.drain, t.source}) {
        if (supply_side(n) || ground_side(n)) continue;
        EXPECT_EQ(f.stages.stage_of.at(n), f.stages.device_stage[k]) << name << ": " << t.name << " on " << n;
      }
    }
  }
}

TEST(FixtureStages, GarbledNetlistFails) {
  Products p = products("sky130_fd_sc_hd__inv_1", "stages_fixture");
  std::string text = spice::read_text(p.opt.netlist_path);
  size_t end = text.find(".ends");
  ASSERT_NE(end, std::string::npos) << p.opt.netlist_path;
  auto with = [&](const std::string& line) {
    return spice::parse_netlist(text.substr(0, end) + line + "\n" + text.substr(end), p.opt.netlist_path);
  };
  // A pass gate from the driven pin A to Y, and an nfet whose gate n nothing drives
  for (const std::string line : {"X2 Y VPWR A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                                 "X2 Y n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"}) {
    spice::Netlist net = with(line);
    try {
      characterize::make_fixture(p.cell, p.h, net);
      ADD_FAILURE() << "the fixture took a netlist with " << line;
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find(net.subckt), std::string::npos) << "no cell named in: " << e.what();
    }
  }
}

// Second simulation of the crowbar flow (Measurement method, section Second simulation): the event
// again in plain batch ngspice on the very analysis of UVIX's point, every channel current written
// out, the stages filed by hand and each stage's maximum flow taken here as its smallest cut.

namespace {

// One event of a cell, its stages by hand (devices and inner nodes), and what each run gave
struct Event {
  std::string cell, input;
  bool input_rise = true;
  std::map<std::string, bool> side;
  double slew = 0, load = 0;
  std::vector<std::vector<std::string>> devices, nodes;
};

struct Channel {
  int drain = 0, source = 0;  // 0 the supply side, 1 the ground side, 2.. the stage's inner nodes
};

struct Batch {
  json uvix;                                           // UVIX's figures of the point
  std::vector<double> time;                            // the batch run's time points from t0 on
  std::vector<std::vector<std::vector<double>>> ds;    // [stage][channel][time]
  std::vector<std::vector<Channel>> channels;          // [stage][channel]
  std::vector<int> inner;                              // inner nodes a stage
};

// Each stage's current at one instant under three definitions
enum class Rule { flow, magnitude, supply_minimum };

// The smallest cut over every split of the stage's inner nodes: the greatest flow from the supply
// side to the ground side (max-flow min-cut). `magnitude` lets each channel carry its current either
// way; `supply_minimum` is min(p_s, n_s) at zero or above.
double stage_current(const std::vector<Channel>& ch, const std::vector<double>& i, int inner, Rule rule) {
  if (rule == Rule::supply_minimum) {
    double p = 0, n = 0;
    for (size_t k = 0; k < ch.size(); ++k) {
      if (ch[k].drain == 0) p += i[k];
      if (ch[k].source == 0) p -= i[k];
      if (ch[k].source == 1) n += i[k];
      if (ch[k].drain == 1) n -= i[k];
    }
    return std::max(0.0, std::min(p, n));
  }
  double best = std::numeric_limits<double>::infinity();
  for (unsigned mask = 0; mask < (1u << inner); ++mask) {
    auto supply_side = [&](int node) { return node == 0 || (node >= 2 && (mask >> (node - 2) & 1u)); };
    double cut = 0;
    for (size_t k = 0; k < ch.size(); ++k) {
      int from = i[k] >= 0 ? ch[k].drain : ch[k].source, to = i[k] >= 0 ? ch[k].source : ch[k].drain;
      double c = std::fabs(i[k]);
      if (supply_side(from) && !supply_side(to)) cut += c;
      else if (rule == Rule::magnitude && supply_side(to) && !supply_side(from)) cut += c;
    }
    best = std::min(best, cut);
  }
  return best;
}

// A stage's charge from t0 to the stop time under one rule, by trapezoids
double stage_charge(const Batch& b, size_t s, Rule rule) {
  double q = 0, prev = 0;
  std::vector<double> i(b.channels[s].size());
  for (size_t t = 0; t < b.time.size(); ++t) {
    for (size_t k = 0; k < i.size(); ++k) i[k] = b.ds[s][k][t];
    double x = stage_current(b.channels[s], i, b.inner[s], rule);
    if (t > 0) q += 0.5 * (prev + x) * (b.time[t] - b.time[t - 1]);
    prev = x;
  }
  return q;
}

// A stage's Q_w: 1/2 * (channel charge out of the supply side + into the ground side - sum over its
// inner nodes of |net channel charge|)
double stage_window(const Batch& b, size_t s) {
  double p = 0, n = 0;
  std::vector<double> node(static_cast<size_t>(b.inner[s]) + 2, 0.0);
  for (size_t k = 0; k < b.channels[s].size(); ++k) {
    double q = 0;
    for (size_t t = 1; t < b.time.size(); ++t) q += 0.5 * (b.ds[s][k][t - 1] + b.ds[s][k][t]) * (b.time[t] - b.time[t - 1]);
    node[b.channels[s][k].drain] -= q;
    node[b.channels[s][k].source] += q;
  }
  p = -node[0];
  n = node[1];
  double abs = 0;
  for (size_t k = 2; k < node.size(); ++k) abs += std::fabs(node[k]);
  return 0.5 * (p + n - abs);
}

Batch second_simulation(const Event& ev, const std::string& scratch) {
  Products p = products(ev.cell, scratch);
  Batch b;
  auto points = characterize::measure_points(p.cell, p.h, p.net, p.opt,
                                             {{ev.input, ev.input_rise, ev.side, ev.slew, ev.load}});
  if (points.size() != 1) throw std::runtime_error("UVIX gave no point");
  b.uvix = points[0];

  double vdd = p.h.voltage_of("VPWR");
  auto volts = [&](const std::string& n) {
    return supply_side(n) ? number(vdd) : ground_side(n) ? std::string("0") : "v(" + vector_of(p.net, n) + ")";
  };
  std::string saves = ".save", lets, vectors;
  for (size_t s = 0; s < ev.devices.size(); ++s) {
    std::map<std::string, int> slot;
    for (const auto& n : ev.nodes[s]) slot[n] = static_cast<int>(slot.size()) + 2;
    auto end = [&](const std::string& n) {
      if (supply_side(n)) return 0;
      if (ground_side(n)) return 1;
      if (!slot.count(n)) throw std::runtime_error("node " + n + " is in no stage given by hand");
      return slot.at(n);
    };
    b.channels.emplace_back();
    b.inner.push_back(static_cast<int>(ev.nodes[s].size()));
    for (const auto& name : ev.devices[s]) {
      const spice::Transistor& t = device(p.net, name);
      std::string ds = "ds_" + spice::lower(name);
      saves += " " + t.id_vector("xdut");
      lets += "let " + ds + " = " + t.id_vector("xdut") + " * ((" + volts(t.drain) + " gt " + volts(t.source) +
              ") - (" + volts(t.drain) + " lt " + volts(t.source) + "))\n";
      vectors += " " + ds;
      b.channels.back().push_back({end(t.drain), end(t.source)});
    }
    for (const auto& n : ev.nodes[s]) saves += " v(" + vector_of(p.net, n) + ")";
  }
  for (const auto& port : p.net.ports)
    if (!supply_side(port) && !ground_side(port) && port != "Y") saves += " v(" + spice::lower(port) + ")";

  std::istringstream words(b.uvix.at("tran").get<std::string>());
  std::string word, tstep, tstop, zero, tmax;
  words >> word >> tstep >> tstop >> zero >> tmax;
  double T = measure::ramp_time(p.h.thresholds, ev.slew, ev.input_rise);
  std::string v = number(vdd), t0 = number(p.opt.t0);
  std::string sources = "vsup_vgnd vgnd 0 0\nvsup_vnb vnb 0 0\nvsup_vpb vpb 0 " + v + "\nvsup_vpwr vpwr 0 " + v;
  std::string ports;
  for (const auto& port : p.net.ports) {
    ports += (ports.empty() ? "" : " ") + spice::lower(port);
    if (supply_side(port) || ground_side(port) || port == "Y") continue;
    std::string from = ev.input_rise ? "0" : v, to = ev.input_rise ? v : "0";
    if (port == ev.input)
      sources += "\nvpin_" + spice::lower(port) + " " + spice::lower(port) + " 0 pwl(0 " + from + " " + t0 + " " + from +
                 " " + number(p.opt.t0 + T) + " " + to + " 1 " + to + ")";
    else if (ev.side.count(port))
      sources += "\nvpin_" + spice::lower(port) + " " + spice::lower(port) + " 0 " + (ev.side.at(port) ? v : "0");
    else
      throw std::runtime_error("input " + port + " has no level");
  }
  std::string models;
  for (const auto& l : spice::corner_section(p.opt.model_lib, p.h.process)) models += l + "\n";
  characterize::Fixture fixture = characterize::make_fixture(p.cell, p.h, p.net);
  std::string deck = spice::fill(spice::read_text(kRoot + "/decks/xc_stage_check.sp"),
                                 {{"cell", p.net.subckt},
                                  {"corner", kCorner},
                                  {"models", models},
                                  {"temp", number(fixture.temp)},
                                  {"netlist", p.opt.netlist_path},
                                  {"ports", ports},
                                  {"sources", sources},
                                  {"load", "cload_y y 0 " + number(ev.load)},
                                  {"options", p.opt.options_line()},
                                  {"saves", saves},
                                  {"tstep", tstep},
                                  {"tstop", tstop},
                                  {"tmax", tmax},
                                  {"lets", lets.substr(0, lets.size() - 1)},
                                  {"vectors", vectors.substr(1)}},
                                 "decks/xc_stage_check.sp");
  std::string dir = p.opt.run_dir + "/batch";
  run_batch(dir, deck);

  // time, then one column a channel in the order written
  std::ifstream in(dir + "/channels.txt");
  std::string header;
  if (!std::getline(in, header)) throw std::runtime_error("the batch deck wrote no channels.txt");
  size_t columns = 1;
  for (const auto& c : b.channels) columns += c.size();
  for (const auto& c : b.channels) b.ds.emplace_back(c.size());
  std::string line;
  while (std::getline(in, line)) {
    std::istringstream row(line);
    std::vector<double> x;
    double y;
    while (row >> y) x.push_back(y);
    if (x.size() != columns) throw std::runtime_error("channels.txt: a row of " + std::to_string(x.size()) + " columns");
    if (x[0] < p.opt.t0) continue;  // the window starts at t0; the ramp is flat before it
    b.time.push_back(x[0]);
    size_t col = 1;
    for (size_t s = 0; s < b.channels.size(); ++s)
      for (size_t k = 0; k < b.channels[s].size(); ++k) b.ds[s][k].push_back(x[col++]);
  }
  if (b.time.size() < 10) throw std::runtime_error("channels.txt holds " + std::to_string(b.time.size()) + " rows");
  return b;
}

// UVIX within 2% or 0.02 fC of the batch figure
bool agrees(double uvix, double batch) { return std::fabs(uvix - batch) <= std::max(0.02 * std::fabs(batch), 0.02 * fC); }

std::string describe(const Event& ev) {
  std::string s = ev.cell.substr(ev.cell.find("__") + 2) + " " + ev.input + (ev.input_rise ? " rising" : " falling");
  for (const auto& [pin, high] : ev.side) s += " " + pin + "=" + (high ? "1" : "0");
  return s + ", " + number(ev.slew * 1e9) + " ns, " + number(ev.load / fC) + " fF";
}

const Event kNor3 = {"sky130_fd_sc_hd__nor3_1", "C", false, {{"A", false}, {"B", false}}, 1.5e-9, 0.5 * fC,
                     {{"X0", "X1", "X2", "X3", "X4", "X5"}}, {{"Y", "a_109_297#", "a_193_297#"}}};
const Event kXnor2 = {"sky130_fd_sc_hd__xnor2_1", "A", true, {{"B", true}}, 1.5e-9, 0.5 * fC,
                      {{"X1", "X2", "X5", "X6"}, {"X0", "X3", "X4", "X7", "X8", "X9"}},
                      {{"a_47_47#", "a_129_47#"}, {"Y", "a_285_47#", "a_377_297#"}}};
const Event kMux2i = {"sky130_fd_sc_hd__mux2i_1", "S", true, {{"A0", false}, {"A1", true}}, 0.1538e-9, 0.5 * fC,
                      {{"X1", "X6"}, {"X0", "X2", "X3", "X4", "X5", "X7", "X8", "X9"}},
                      {{"a_283_205#"}, {"Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#"}}};

// Every stage of UVIX's point against the batch flow; returns the batch flows
std::vector<double> expect_stages_agree(const Event& ev, const Batch& b) {
  std::vector<double> flows;
  const json& stages = b.uvix.at("stages");
  EXPECT_EQ(stages.size(), ev.devices.size()) << describe(ev);
  for (size_t s = 0; s < ev.devices.size() && s < stages.size(); ++s) {
    double batch = stage_charge(b, s, Rule::flow), uvix = stages[s].at("q_xc");
    double batch_w = stage_window(b, s), uvix_w = stages[s].at("q_w");
    flows.push_back(batch);
    std::printf("%s: stage %zu (%s) Q_xc uvix %.5g fC, batch flow %.5g fC, min(p, n) %.5g fC; Q_w uvix %.5g fC, "
                "batch %.5g fC\n",
                describe(ev).c_str(), s, stages[s].at("output").get<std::string>().c_str(), uvix / fC, batch / fC,
                stage_charge(b, s, Rule::supply_minimum) / fC, uvix_w / fC, batch_w / fC);
    EXPECT_EQ(stages[s].at("devices").get<std::vector<std::string>>(), ev.devices[s]) << describe(ev) << " stage " << s;
    EXPECT_TRUE(agrees(uvix, batch)) << "second simulation disagrees on stage " << s << " at " << describe(ev)
                                     << ": uvix " << uvix / fC << " fC, batch " << batch / fC << " fC";
    EXPECT_TRUE(agrees(uvix_w, batch_w)) << "second simulation disagrees on stage " << s << "'s Q_w at "
                                         << describe(ev) << ": uvix " << uvix_w / fC << " fC, batch " << batch_w / fC
                                         << " fC";
  }
  return flows;
}

}  // namespace

// nor3_1, C falling with A = B = 0: the stack's inner pfet nodes pass charge to Y that reaches VGND
// during the overlap. The flow counts it; the old clamp with its one-network rule gave 0.5619 and
// 0.2882 fC.
TEST(SecondSimulation, Nor3StackOverlapIsCrowbar) {
  for (double load : {0.5 * fC, 10 * fC}) {
    Event ev = kNor3;
    ev.load = load;
    Batch b = second_simulation(ev, "flow_nor3");
    auto flows = expect_stages_agree(ev, b);
    ASSERT_EQ(flows.size(), 1u);
    EXPECT_GT(flows[0], 0.4 * fC) << describe(ev);
  }
}

// xnor2_1, A rising with B high: each stage its own flow, the first stage's crowbar beside the
// second's Miller return at the same instant.
TEST(SecondSimulation, Xnor2StagesAgreeWithBatchNgspice) {
  Batch b = second_simulation(kXnor2, "flow_xnor2");
  auto flows = expect_stages_agree(kXnor2, b);
  ASSERT_EQ(flows.size(), 2u);
  EXPECT_GT(flows[0], 0.4 * fC) << "no first-stage crowbar at " << describe(kXnor2);

  // The second stage is timed by the first stage's output
  const json& timing = b.uvix.at("stages")[1].at("timing");
  ASSERT_FALSE(timing.is_null()) << "the second stage of " << describe(kXnor2) << " has no timing";
  EXPECT_EQ(timing.at("input").at("node"), "a_47_47#");
  EXPECT_EQ(timing.at("input").at("rise"), false);

  // The stages' Q_w adds up to the cell's
  const json& st = b.uvix.at("stages");
  double q_w0 = st[0].at("q_w"), q_w1 = st[1].at("q_w"), q_w = b.uvix.at("q_xc_window");
  EXPECT_LE(std::fabs(q_w0 + q_w1 - q_w), 1e-9 * std::fabs(q_w))
      << "stage Q_w " << q_w0 / fC << " + " << q_w1 / fC << " fC is not the cell's " << q_w / fC << " fC";
}

// xnor2_1, B rising with A high, at 10 ps: the input edge kicks charge onto Y that the nfets return
// to VGND while no pfet conducts, so the output stage carries no crowbar. The old glitch term counted
// 0.1669 fC there. Taken by magnitude, a channel's current would also run against the path.
TEST(SecondSimulation, CouplingKickIsNoCrowbar) {
  Event ev = kXnor2;
  ev.input = "B";
  ev.side = {{"A", true}};
  ev.slew = 0.01e-9;
  Batch b = second_simulation(ev, "flow_kick");
  auto flows = expect_stages_agree(ev, b);
  ASSERT_EQ(flows.size(), 2u);
  double magnitude = stage_charge(b, 1, Rule::magnitude);
  std::printf("%s: stage Y by magnitude %.5g fC\n", describe(ev).c_str(), magnitude / fC);
  EXPECT_LT(flows[1], 0.001 * fC) << "crowbar in the output stage at " << describe(ev);
  // Past the 0.02 fC that the comparison allows, so that the magnitude would fail it
  EXPECT_GT(magnitude, 0.05 * fC) << "the point does not tell a channel's direction from its magnitude";
}

// mux2i_1, S rising with A0 = 0 and A1 = 1: VDD refills one branch while Y discharges through the
// other, so the supply currents coincide with no conducting path between them. Stage Y's flow in
// closed form is the smaller of the pull-up and pull-down branch sums, each branch the smaller of
// its two forward currents.
TEST(SecondSimulation, Mux2iFlowIsNotTheSupplyMinimum) {
  Batch b = second_simulation(kMux2i, "flow_mux2i");
  auto flows = expect_stages_agree(kMux2i, b);
  ASSERT_EQ(flows.size(), 2u);

  // Closed form of stage Y from the same currents; kMux2i lists X0 X2 X3 X4 X5 X7 X8 X9
  const auto& i = b.ds[1];
  auto forward = [&](size_t k, size_t t, double sign) { return std::max(0.0, sign * i[k][t]); };
  double closed = 0, prev = 0;
  for (size_t t = 0; t < b.time.size(); ++t) {
    // Forward is drain to source (+1) for X5, X2, X8 and X9, source to drain (-1) for X0, X4, X3 and X7
    double up = std::min(forward(4, t, 1), forward(1, t, 1)) + std::min(forward(0, t, -1), forward(3, t, -1));
    double down = std::min(forward(2, t, -1), forward(6, t, 1)) + std::min(forward(7, t, 1), forward(5, t, -1));
    double x = std::min(up, down);
    if (t > 0) closed += 0.5 * (prev + x) * (b.time[t] - b.time[t - 1]);
    prev = x;
  }
  double minimum = stage_charge(b, 1, Rule::supply_minimum);
  std::printf("%s: stage Y closed form %.5g fC, min(p, n) %.5g fC\n", describe(kMux2i).c_str(), closed / fC,
              minimum / fC);
  EXPECT_NEAR(closed, flows[1], 1e-6 * fC) << "the smallest cut is not the closed form";
  EXPECT_GT(minimum, 0.3 * fC) << "the point does not tell the flow from the supply minimum";
}

// The inverters are one stage, so their figures are the stage's own
TEST(CellStages, InverterRecordsHoldOneStage) {
  for (const std::string name : {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_8"}) {
    json rec = read_json(kRoot + "/build/measure/" + kCorner + "/" + name + ".json");
    int points = 0;
    ASSERT_FALSE(rec.at("events").empty()) << name;
    for (const auto& e : rec.at("events"))
      for (const auto& row : e.at("points"))
        for (const auto& pt : row) {
          ++points;
          std::string at = name + " " + e.at("id").get<std::string>() + " slew " + number(pt.at("slew")) + " load " +
                           number(pt.at("load"));
          ASSERT_TRUE(pt.contains("stages")) << "no stages in the record at " << at;
          ASSERT_EQ(pt.at("stages").size(), 1u) << at;
          double q_xc = pt.at("q_xc"), stage = pt.at("stages")[0].at("q_xc");
          EXPECT_EQ(q_xc, stage) << "Q_xc is not the single stage's at " << at << ": " << q_xc << " C against " << stage
                                 << " C";
          EXPECT_EQ(pt.at("stages")[0].at("output"), "Y") << at;
        }
    EXPECT_GT(points, 100) << name << " holds " << points << " points";
  }
}
