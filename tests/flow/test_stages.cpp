// Stages of the extracted cells, and their figures against hand filing and a batch deck by stage.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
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

// nor3_1, C falling with A = B = 0: the glitch between the pfets is charge that VPWR gives and
// takes back, so it is left out; only Y, which both networks touch, can count.
TEST(CellStages, Nor3PfetNodesLeftOutOfTheCrowbar) {
  Products p = products("sky130_fd_sc_hd__nor3_1", "stages_nor3");
  const std::vector<std::string> pfet_only = {"a_109_297#", "a_193_297#"};
  const std::string both = "Y";
  const double load = 0.5 * fC;
  characterize::Worker w(p.cell, p.h, p.net, p.opt);
  characterize::Event e = w.event("C", false, {{"A", false}, {"B", false}});
  auto before = w.dc(e.before(), false), after = w.dc(e.after(), false);
  double vdd = p.h.voltage_of("VPWR");

  for (double slew : {0.01e-9, 0.1538e-9, 1.5e-9}) {
    json rec = w.point(e, slew, load, 1e-9, 0);
    json fig = w.evaluate(e, rec, slew, load);
    measure::Trace tr = characterize::trace_from(rec.at("trace"));
    double t0 = p.opt.t0, t_sw = tr.cross.at(1), t_end = tr.t_end;
    auto net = [&](double integral, double b, double a) { return measure::less_static(integral, b, a, t0, t_sw, t_end); };

    // Each channel's drain-to-source charge and its static currents, filed under its nodes
    auto ds = [&](const spice::Transistor& t, const std::map<std::string, double>& op) {
      auto volts = [&](const std::string& n) {
        return supply_side(n) ? vdd : ground_side(n) ? 0.0 : op.at(vector_of(p.net, n));
      };
      return measure::channel_current(op.at(t.id_vector("xdut")), volts(t.drain), volts(t.source));
    };
    std::map<std::string, double> dq, i_before, i_after;
    double p_before = 0, p_after = 0, n_before = 0, n_after = 0;
    for (const auto& t : p.net.transistors) {
      double q = net(tr.integral.at(t.id_vector("xdut")), ds(t, before), ds(t, after));
      for (int end = 0; end < 2; ++end) {
        const std::string& n = end ? t.source : t.drain;
        double sign = end ? 1.0 : -1.0;  // into the source, out of the drain
        if (supply_side(n)) {
          p_before -= sign * ds(t, before);
          p_after -= sign * ds(t, after);
        } else if (ground_side(n)) {
          n_before += sign * ds(t, before);
          n_after += sign * ds(t, after);
        } else {
          dq[n] += sign * q;
          i_before[n] += sign * ds(t, before);
          i_after[n] += sign * ds(t, after);
        }
      }
    }
    auto glitch = [&](const std::string& n) {
      double abs = net(tr.integral.at("xc:abs:" + n), std::fabs(i_before.at(n)), std::fabs(i_after.at(n)));
      return 0.5 * (abs - std::fabs(dq.at(n)));
    };
    double sum_abs_before = 0, sum_abs_after = 0;
    for (const auto& [n, i] : i_before) sum_abs_before += std::fabs(i);
    for (const auto& [n, i] : i_after) sum_abs_after += std::fabs(i);
    double x_before = std::max(0.0, 0.5 * (p_before + n_before - sum_abs_before));
    double x_after = std::max(0.0, 0.5 * (p_after + n_after - sum_abs_after));
    double instant = net(tr.integral.at(measure::instant_name(0)), x_before, x_after);

    std::string at = "nor3_1 C falling at " + number(slew * 1e9) + " ns";
    ASSERT_EQ(fig.at("stages").size(), 1u) << at;
    const json& stage = fig.at("stages")[0];
    double q_xc = fig.at("q_xc"), q_glitch = stage.at("q_glitch"), one_network = stage.at("q_glitch_one_network");
    double hand_glitch = std::max(0.0, glitch(both));
    double hand_one_network = std::max(0.0, glitch(pfet_only[0]) + glitch(pfet_only[1]));
    std::printf("%s: Q_xc %.4g fC, instant %.4g fC (hand %.4g), glitch on Y %.4g fC (hand %.4g of %.4g), "
                "one network %.4g fC (hand %.4g: %.4g + %.4g)\n",
                at.c_str(), q_xc / fC, stage.at("q_instant").get<double>() / fC, instant / fC, q_glitch / fC,
                hand_glitch / fC, glitch(both) / fC, one_network / fC, hand_one_network / fC, glitch(pfet_only[0]) / fC,
                glitch(pfet_only[1]) / fC);

    // The record's own figures against the hand filing: 1e-6 of the charge, or 1e-24 C
    auto same = [](double a, double b) { return std::fabs(a - b) <= std::max(1e-6 * std::fabs(b), 1e-24); };
    EXPECT_TRUE(same(q_glitch, hand_glitch)) << "glitch charge is not Y's alone at " << at << ": uvix "
                                             << q_glitch / fC << " fC, Y " << hand_glitch / fC << " fC";
    EXPECT_TRUE(same(fig.at("q_glitch").get<double>(), hand_glitch)) << "cell's q_glitch at " << at;
    EXPECT_TRUE(same(one_network, hand_one_network))
        << "one-network glitch is not the two pfet nodes' at " << at << ": uvix " << one_network / fC
        << " fC, a_109_297# and a_193_297# " << hand_one_network / fC << " fC";
    EXPECT_TRUE(same(stage.at("q_instant").get<double>(), instant))
        << "stage instant integral differs from the trace's at " << at << ": uvix "
        << stage.at("q_instant").get<double>() / fC << " fC, trace " << instant / fC << " fC";
    EXPECT_GT(hand_one_network, 0.1 * fC) << "no charge between the pfets at " << at;

    if (slew < 1e-9) {
      EXPECT_LT(std::fabs(q_xc), 0.01 * fC) << "crowbar at a fast edge at " << at << ": " << q_xc / fC << " fC";
    } else {
      EXPECT_NEAR(q_xc, instant, 0.01 * fC)
          << "Q_xc is not the stage's instant crossing at " << at << ": Q_xc " << q_xc / fC << " fC, instant "
          << instant / fC << " fC";
      EXPECT_GT(instant, 0.1 * fC) << "no instant crossing current at " << at;
    }
  }
}

// xnor2_1, A rising with B high, 1.5 ns, 0.5 fF: the batch deck with its stages filed by hand on
// the very analysis of UVIX's figure.
TEST(SecondSimulation, Xnor2StagesAgreeWithBatchNgspice) {
  Products p = products("sky130_fd_sc_hd__xnor2_1", "stages_xnor2");
  const double slew = 1.5e-9, load = 0.5 * fC;
  auto points = characterize::measure_points(p.cell, p.h, p.net, p.opt, {{"A", true, {{"B", true}}, slew, load}});
  ASSERT_EQ(points.size(), 1u);
  const json& fig = points[0];
  ASSERT_EQ(fig.at("stages").size(), 2u);

  // The stages by hand: devices, nodes, and the nodes that both networks touch
  const std::vector<std::vector<std::string>> devices = {{"X1", "X2", "X5", "X6"},
                                                         {"X0", "X3", "X4", "X7", "X8", "X9"}};
  const std::vector<std::vector<std::string>> nodes = {{"a_47_47#", "a_129_47#"}, {"Y", "a_285_47#", "a_377_297#"}};
  const std::set<std::string> both = {"a_47_47#", "Y"};

  double vdd = p.h.voltage_of("VPWR");
  auto volts = [&](const std::string& n) {
    return supply_side(n) ? number(vdd) : ground_side(n) ? std::string("0") : "v(" + vector_of(p.net, n) + ")";
  };
  std::string saves = ".save", lets, meas;
  std::string t0 = number(p.opt.t0);
  std::istringstream words(fig.at("tran").get<std::string>());
  std::string word, tstep, tstop, zero, tmax;
  words >> word >> tstep >> tstop >> zero >> tmax;
  auto integral = [&](const std::string& name, const std::string& vec) {
    meas += "meas tran " + name + " integ " + vec + " from=" + t0 + " to=" + tstop + "\n";
  };
  std::vector<std::string> node_list;
  std::string cell_sum;
  for (size_t s = 0; s < devices.size(); ++s) {
    std::string p_s, n_s, abs_s;
    std::map<std::string, std::string> into;
    for (const auto& name : devices[s]) {
      const spice::Transistor& t = device(p.net, name);
      std::string ds = "ds_" + spice::lower(name);
      saves += " " + t.id_vector("xdut");
      lets += "let " + ds + " = " + t.id_vector("xdut") + " * ((" + volts(t.drain) + " gt " + volts(t.source) +
              ") - (" + volts(t.drain) + " lt " + volts(t.source) + "))\n";
      // Out of VPWR at the source is -ds, at the drain +ds; into VGND the opposite
      for (int end = 0; end < 2; ++end) {
        const std::string& n = end ? t.source : t.drain;
        std::string sign = end ? " + " : " - ";
        if (supply_side(n)) p_s += (end ? " - " : " + ") + ds;
        else if (ground_side(n)) n_s += sign + ds;
        else into[n] += sign + ds;
      }
    }
    for (const auto& n : nodes[s]) {
      ASSERT_TRUE(into.count(n)) << "no device of stage " << s << " on " << n;
      std::string k = std::to_string(node_list.size());
      node_list.push_back(n);
      saves += " v(" + vector_of(p.net, n) + ")";
      lets += "let i_node_" + k + " = 0" + into[n] + "\n";
      abs_s += " + abs(i_node_" + k + ")";
      integral("q_net_" + k, "i_node_" + k);
      lets += "let a_node_" + k + " = abs(i_node_" + k + ")\n";
      integral("q_abs_" + k, "a_node_" + k);
    }
    std::string i = std::to_string(s);
    lets += "let p_" + i + " = 0" + p_s + "\nlet n_" + i + " = 0" + n_s + "\nlet abs_" + i + " = 0" + abs_s + "\n";
    lets += "let u_" + i + " = 0.5 * (p_" + i + " + n_" + i + " - abs_" + i + ")\n";
    lets += "let x_" + i + " = (u_" + i + " + abs(u_" + i + ")) / 2\n";
    integral("q_x" + i, "x_" + i);
    cell_sum += " + u_" + i;
  }
  // The whole cell clamped at once: the sum of the stages' unclamped terms
  lets += "let u_cell = 0" + cell_sum + "\nlet x_cell = (u_cell + abs(u_cell)) / 2\n";
  integral("q_cell", "x_cell");

  double T = measure::ramp_time(p.h.thresholds, slew, true);
  std::string v = number(vdd);
  std::string sources = "vsup_vgnd vgnd 0 0\nvsup_vnb vnb 0 0\nvsup_vpb vpb 0 " + v + "\nvsup_vpwr vpwr 0 " + v +
                        "\nvpin_a a 0 pwl(0 0 " + t0 + " 0 " + number(p.opt.t0 + T) + " " + v + " 1 " + v + ")" +
                        "\nvpin_b b 0 pwl(0 " + v + " 1 " + v + ")";
  std::string ports;
  for (const auto& port : p.net.ports) ports += (ports.empty() ? "" : " ") + spice::lower(port);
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
                                  {"load", "cload_y y 0 " + number(load)},
                                  {"options", p.opt.options_line()},
                                  {"saves", saves},
                                  {"tstep", tstep},
                                  {"tstop", tstop},
                                  {"tmax", tmax},
                                  {"lets", lets.substr(0, lets.size() - 1)},
                                  {"meas", meas.substr(0, meas.size() - 1)}},
                                 "decks/xc_stage_check.sp");
  std::string out = run_batch(p.opt.run_dir + "/batch", deck);

  // Static currents stay in the batch integrals: leakage of a few pA over 3.5 ns is about 1e-20 C,
  // a thousandth of the 2% allowed on 0.5 fC.
  std::vector<double> batch_instant, batch_xc;
  for (size_t s = 0; s < devices.size(); ++s) {
    double x = printed(out, "q_x" + std::to_string(s)), glitch = 0, one_network = 0;
    for (size_t k = 0; k < node_list.size(); ++k) {
      if (std::find(nodes[s].begin(), nodes[s].end(), node_list[k]) == nodes[s].end()) continue;
      double g = 0.5 * (printed(out, "q_abs_" + std::to_string(k)) - std::fabs(printed(out, "q_net_" + std::to_string(k))));
      (both.count(node_list[k]) ? glitch : one_network) += g;
    }
    batch_instant.push_back(x);
    batch_xc.push_back(x + std::max(0.0, glitch));
    const json& stage = fig.at("stages")[s];
    double q_instant = stage.at("q_instant"), q_xc = stage.at("q_xc");
    std::printf("xnor2_1 stage %zu (%s): q_instant uvix %.5g fC, batch %.5g fC; q_xc uvix %.5g fC, batch %.5g fC; "
                "one network uvix %.5g fC, batch %.5g fC\n",
                s, stage.at("output").get<std::string>().c_str(), q_instant / fC, x / fC, q_xc / fC,
                batch_xc.back() / fC, stage.at("q_glitch_one_network").get<double>() / fC, one_network / fC);
    EXPECT_EQ(stage.at("devices").get<std::vector<std::string>>(), devices[s]) << "stage " << s;

    double uvix_one_network = stage.at("q_glitch_one_network");
    EXPECT_LE(std::fabs(uvix_one_network - one_network), std::max(0.02 * one_network, 0.001 * fC))
        << "second simulation disagrees on stage " << s << "'s one-network glitch: uvix " << uvix_one_network / fC
        << " fC, batch " << one_network / fC << " fC";

    bool none = std::fabs(q_instant) < 0.001 * fC && std::fabs(x) < 0.001 * fC;
    EXPECT_TRUE(none || std::fabs(q_instant - x) <= 0.02 * std::fabs(x))
        << "second simulation disagrees on stage " << s << "'s instant crossing: uvix " << q_instant / fC
        << " fC, batch " << x / fC << " fC";
  }
  double q_xc0 = fig.at("stages")[0].at("q_xc");
  EXPECT_LE(std::fabs(q_xc0 - batch_xc[0]), 0.02 * std::fabs(batch_xc[0]))
      << "second simulation disagrees on stage 0 Q_xc: uvix " << q_xc0 / fC << " fC, batch " << batch_xc[0] / fC
      << " fC";

  // The stages' Q_w adds up to the cell's
  double q_w0 = fig.at("stages")[0].at("q_w"), q_w1 = fig.at("stages")[1].at("q_w"), q_w = fig.at("q_xc_window");
  EXPECT_LE(std::fabs(q_w0 + q_w1 - q_w), 1e-9 * std::fabs(q_w))
      << "stage Q_w " << q_w0 / fC << " + " << q_w1 / fC << " fC is not the cell's " << q_w / fC << " fC";

  // The fault that stage filing mends: one whole-cell clamp nets stage 0's crowbar against stage 1's return
  double whole = printed(out, "q_cell"), sum = batch_instant[0] + batch_instant[1];
  std::printf("xnor2_1 whole-cell clamp %.5g fC against the stages' %.5g fC\n", whole / fC, sum / fC);
  EXPECT_LE(5 * whole, sum) << "second simulation's whole-cell clamp " << whole / fC
                            << " fC is not 5 times under the stages' " << sum / fC << " fC";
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
