// Tests on the flow's own products (make builds them first): the second simulation, header facts,
// a worker's memory and the warm cache. A missing product is a failure, never a skip.
#include <gtest/gtest.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "characterize/cell.h"
#include "characterize/run.h"
#include "characterize/write.h"
#include "liberty/header.h"
#include "measure/edges.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "spice/netlist.h"
#include "spice/ngspice.h"
#include "flow.h"

namespace fs = std::filesystem;
using nlohmann::json;
using namespace uvix;
using namespace uvix::flowtest;

namespace {

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

// Runs a deck in batch ngspice in its own folder, with the same start-up settings; returns its output.
std::string batch(const std::string& dir, const std::string& deck) {
  fs::create_directories(dir);
  std::ofstream(dir + "/.spiceinit") << spice::Session::spiceinit_text();
  std::ofstream(dir + "/deck.sp") << deck;
  std::string cmd = "cd '" + dir + "' && ngspice -b deck.sp > out.txt 2>&1";
  int rc = std::system(cmd.c_str());
  std::string out = spice::read_text(dir + "/out.txt");
  if (rc != 0) throw std::runtime_error("batch ngspice failed: " + out.substr(0, 2000));
  return out;
}

double meas(const std::string& out, const std::string& name) {
  std::regex re("\\n" + name + "\\s*=\\s*([-+0-9.eE]+)");
  std::smatch m;
  if (!std::regex_search(out, m, re)) throw std::runtime_error("the batch deck printed no " + name);
  return std::stod(m[1]);
}

// The second simulation of one inverter event: the batch deck from decks/xc_check.sp, simulating
// the very analysis (stop time and steps) that UVIX's figure came from.
struct Batch {
  double q_p, energy, q_xc, pull_up_forward;
};

Batch second_simulation(const Flow& f, bool in_rise, double slew, double load, const std::string& tran,
                        const std::string& dir) {
  double vdd = f.h.voltage_of("VPWR");
  double t0 = f.opt.t0, T = measure::ramp_time(f.h.thresholds, slew, in_rise);
  std::string v0 = num(in_rise ? 0 : vdd), v1 = num(in_rise ? vdd : 0);
  std::string sources = "vsup_vgnd vgnd 0 0\nvsup_vnb vnb 0 0\nvsup_vpb vpb 0 " + num(vdd) + "\nvsup_vpwr vpwr 0 " +
                        num(vdd) + "\nvpin_a a 0 pwl(0 " + v0 + " " + num(t0) + " " + v0 + " " + num(t0 + T) + " " + v1 +
                        " 1 " + v1 + ")";
  std::istringstream ts(tran);
  std::string word, tstep, tstop, zero, tmax;
  ts >> word >> tstep >> tstop >> zero >> tmax;
  // Pull-up current out of VPWR into Y and pull-down current out of Y into VGND, device by device.
  std::string up, down, saves = ".save v(a) v(y) i(vsup_vpwr) i(vsup_vpb) i(vsup_vgnd) i(vsup_vnb)";
  auto volts = [&](const std::string& n) { return n == "VPWR" ? num(vdd) : n == "VGND" ? std::string("0") : "v(" + std::string(n == "Y" ? "y" : "a") + ")"; };
  for (const auto& t : f.net.transistors) {
    std::string id = t.id_vector("xdut");
    saves += " " + id;
    std::string vd = volts(t.drain), vs = volts(t.source);
    std::string ds = "(" + id + "*((" + vd + " gt " + vs + ")-(" + vd + " lt " + vs + ")))";
    // A pfet with its source on VPWR passes VPWR-to-Y current from source to drain: minus ds.
    if (t.pmos) up += (up.empty() ? "" : " + ") + (t.drain == "VPWR" ? ds : "(-" + ds + ")");
    else down += (down.empty() ? "" : " + ") + (t.drain == "Y" ? ds : "(-" + ds + ")");
  }
  std::string lets = "let i_pull_up = " + up + "\nlet i_pull_down = " + down +
                     "\nlet i_pull_up_forward = (i_pull_up + abs(i_pull_up)) / 2" +
                     "\nlet i_both = (i_pull_up + i_pull_down - abs(i_pull_up - i_pull_down)) / 2" +
                     "\nlet i_overlap = (i_both + abs(i_both)) / 2";
  std::string models;
  for (const auto& l : spice::corner_section(f.opt.model_lib, f.h.process)) models += l + "\n";
  std::string deck = spice::fill(spice::read_text(kRoot + "/decks/xc_check.sp"),
                                 {{"cell", f.net.subckt},
                                  {"corner", kCorner},
                                  {"models", models},
                                  {"temp", "25"},
                                  {"netlist", f.opt.netlist_path},
                                  {"ports", "a vgnd vnb vpb vpwr y"},
                                  {"sources", sources},
                                  {"load", "cload_y y 0 " + num(load)},
                                  {"options", f.opt.options_line()},
                                  {"tstep", tstep},
                                  {"tstop", tstop},
                                  {"tmax", tmax},
                                  {"t0", num(t0)},
                                  {"saves", saves},
                                  {"lets", lets}});
  std::string out = batch(dir, deck);
  Batch b;
  // ngspice's source current runs into its + terminal: a supply delivers -i.
  b.q_p = -(meas(out, "q_vpwr") + meas(out, "q_vpb"));
  bool out_rise = !in_rise;
  b.energy = vdd * b.q_p - (out_rise ? load * vdd * vdd : 0.0);
  b.q_xc = meas(out, "q_overlap");  // an inverter: crowbar is where both networks conduct
  b.pull_up_forward = meas(out, "q_pull_up_forward");
  return b;
}

}  // namespace

// Q_xc and internal energy at the four corners of inv_1's table, both edges, within 2% of the
// batch deck's .meas integrals; on a falling output the pull-up's forward charge is all crowbar.
TEST(SecondSimulation, InverterTableCornersAgreeWithBatchNgspice) {
  Flow f = load(kInv, "xc_check");
  const auto& slews = f.measure.at("slews");
  const auto& loads = f.measure.at("loads");
  int misses = 0;
  std::vector<characterize::PointRequest> req;
  for (double s : {slews.front().get<double>(), slews.back().get<double>()})
    for (double l : {loads.front().get<double>(), loads.back().get<double>()})
      for (bool in_rise : {true, false}) req.push_back({"A", in_rise, {}, s, l});
  auto points = characterize::measure_points(f.cell, f.h, f.net, f.opt, req);
  ASSERT_EQ(points.size(), 8u);
  for (size_t k = 0; k < req.size(); ++k) {
    double s = req[k].slew, l = req[k].load;
    bool in_rise = req[k].input_rise;
    const json& p = points[k];
    Batch b = second_simulation(f, in_rise, s, l, p.at("tran"), f.opt.run_dir + "/batch");
    double q_xc = p.at("q_xc"), e = p.at("energy");
    std::string at = "slew " + num(s) + " load " + num(l) + (in_rise ? " output fall" : " output rise");
    // Where both see no crowbar beyond leakage (inv_1 at 10 ps: about 1e-22 C), a percentage of
    // the residue is noise: both must then lie under 0.001 fC, a thousandth of the 2 fJ floor.
    const double zero = 1e-18;
    bool none = std::fabs(q_xc) < zero && std::fabs(b.q_xc) < zero;
    bool ok_xc = none || std::fabs(q_xc - b.q_xc) <= 0.02 * std::fabs(b.q_xc);
    bool ok_e = std::fabs(e - b.energy) <= 0.02 * std::fabs(b.energy);
    EXPECT_TRUE(ok_xc) << "second simulation disagrees on Q_xc at " << at << ": uvix " << q_xc << " C, batch "
                       << b.q_xc << " C";
    EXPECT_TRUE(ok_e) << "second simulation disagrees on internal energy at " << at << ": uvix " << e
                      << " J, batch " << b.energy << " J";
    misses += !ok_xc + !ok_e;
    if (!none) {
      EXPECT_GT(q_xc, 0.0) << "negative crowbar at " << at;
    }
    if (in_rise && !(none && std::fabs(b.pull_up_forward) < zero)) {
      // Output falling: whatever the pull-up passes forward goes on through the pull-down.
      EXPECT_NEAR(q_xc, b.pull_up_forward, 0.02 * b.pull_up_forward)
          << "second simulation disagrees: the pull-up's forward charge is not the crowbar at " << at;
    }
  }
  EXPECT_EQ(misses, 0) << "second simulation disagrees at " << misses << " figures";
  // inv_1 at 1.5 ns and the heaviest load settles long after a 1 ns guess: the stop time doubled,
  // and the figures above held there too.
  int doubled = 0;
  for (const auto& p : points) doubled += p.at("doublings").get<int>() > 0;
  EXPECT_GT(doubled, 0) << "no point needed a longer window";
}

// A copy of the header with 10/90 slew thresholds moves the slew tables, and only through the facts.
TEST(HeaderFacts, OtherSlewThresholdsMoveTheSlewTables) {
  Flow f = load(kInv, "header_swap");
  f.opt.slews = {0.05e-9, 0.5e-9};
  f.opt.load_count = 2;
  json a = characterize::characterize(f.cell, f.h, f.net, f.opt);
  liberty::HeaderFacts h2 = f.h;
  auto& t = h2.thresholds;
  t.lower_rise = t.lower_fall = 10;
  t.upper_rise = t.upper_fall = 90;
  json b = characterize::characterize(f.cell, h2, f.net, f.opt);
  for (size_t k = 0; k < a.at("events").size(); ++k)
    for (size_t i = 0; i < 2; ++i) {
      // The lightest load is the grid's own; the heaviest follows the sizing, which the thresholds move.
      const json& pa = a["events"][k]["points"][i][0];
      const json& pb = b["events"][k]["points"][i][0];
      ASSERT_EQ(pa.at("load"), pb.at("load"));
      double ra = pa.at("transition"), rb = pb.at("transition");
      // A ramp-like edge takes 80/60 = 1.33 times as long from 10 to 90% as from 20 to 80%, an
      // exponential one ln(9)/ln(4) = 1.58 times.
      // The input ramp through the same thresholds is 60/80 as long, which shortens the output edge
      // again: the least ratio seen is 1.18 (make test at the first commit of this test).
      EXPECT_GT(rb / ra, 1.1) << "slew at 10/90 " << rb << " against 20/80 " << ra;
    }
  // The written header carries the facts it was given.
  liberty::Node lib = characterize::cell_library(f.cell, h2, b, 1.0);
  EXPECT_EQ(lib.attr_number("slew_lower_threshold_pct_rise"), 10);
  EXPECT_EQ(lib.attr_number("slew_upper_threshold_pct_fall"), 90);
}

// One worker's resident memory stays under the bound and does not grow with its points, and a
// rerun on a warm cache runs nothing. Measured on inv_1 by `uvix characterize` under /usr/bin/time at
// commit 567c848: 28.1 MB after 93 runs, 28.5 MB after 309; the same tree without `destroy all`,
// 29.9 MB and 38.4 MB, about 40 kB a kept plot.
TEST(Worker, MemoryBoundAndWarmCache) {
  const long kBoundKb = 200 * 1024;  // a worker; make -j runs one a core
  const long kGrowthKb = 4 * 1024;   // from 93 to 309 runs
  std::string dir = kRoot + "/build/test/worker";
  fs::remove_all(dir);
  fs::create_directories(dir);
  auto run = [&](const std::string& name, const std::string& slews, const std::string& loads) {
    std::vector<std::string> args = {UVIX_TOOL,
                                     "characterize",
                                     "--header",
                                     kRoot + "/build/header/" + kCorner + ".json",
                                     "--arcs",
                                     kRoot + "/build/arcs/" + kInv + ".json",
                                     "--netlist",
                                     kRoot + "/build/extracted/" + kInv + ".spice",
                                     "--deck",
                                     kRoot + "/decks/cell.sp",
                                     "--models",
                                     pdk_root() + "/sky130A/libs.tech/combined/sky130.lib.spice",
                                     "--run-dir",
                                     dir + "/run-" + name,
                                     "--cache",
                                     dir + "/cache-" + name,
                                     "--slews",
                                     slews,
                                     "--loads",
                                     loads,
                                     "-o",
                                     dir + "/" + name + ".json"};
    pid_t pid = fork();
    if (pid == 0) {
      std::vector<char*> argv;
      for (auto& a : args) argv.push_back(a.data());
      argv.push_back(nullptr);
      if (!freopen((dir + "/log.txt").c_str(), "a", stdout)) _exit(126);
      execv(argv[0], argv.data());
      _exit(127);
    }
    int status = 0;
    struct rusage ru {};
    wait4(pid, &status, 0, &ru);
    EXPECT_TRUE(WIFEXITED(status) && WEXITSTATUS(status) == 0) << "uvix characterize failed, see " << dir;
    return ru.ru_maxrss;  // kilobytes
  };
  const std::string wide = "0.01,0.01577,0.02487,0.03922,0.06185,0.09753,0.1538,0.2425,0.3825,0.6032,0.9512,1.5";
  long few = run("few", "0.01,0.04,0.1,0.3,0.7,1.5", "6");
  long many = run("many", wide, "12");
  json m = read_json(dir + "/many.json");
  EXPECT_GT(m.at("runs").get<int>(), read_json(dir + "/few.json").at("runs").get<int>() + 200);
  EXPECT_LT(many, kBoundKb) << "a worker used " << many << " kB";
  EXPECT_LT(many - few, kGrowthKb) << "a worker grew from " << few << " kB to " << many << " kB with its points";
  run("many", wide, "12");  // again, on its warm cache
  json w = read_json(dir + "/many.json");
  EXPECT_EQ(w.at("runs").get<int>(), 0) << "a warm cache ran ngspice";
  EXPECT_EQ(w.at("events"), m.at("events"));
}

// The cache key names the netlist by its text: the same netlist at another path runs nothing, and
// one capacitor changed runs again (design review U1).
TEST(Cache, TheNetlistIsKeyedByItsTextNotItsPath) {
  Flow f = load(kInv, "netlist_key");
  fs::remove_all(f.opt.cache_dir);
  std::string elsewhere = kRoot + "/build/test/netlist_key/elsewhere/" + kInv + ".spice";
  fs::create_directories(fs::path(elsewhere).parent_path());
  fs::copy_file(f.opt.netlist_path, elsewhere, fs::copy_options::overwrite_existing);
  std::vector<characterize::PointRequest> req = {{"A", true, {}, 0.1e-9, 5e-15}};
  auto first = characterize::measure_points(f.cell, f.h, f.net, f.opt, req);
  ASSERT_GT(first.back().at("runs").get<int>(), 0);

  characterize::Options moved = f.opt;
  moved.netlist_path = elsewhere;
  auto again = characterize::measure_points(f.cell, f.h, spice::read_netlist(elsewhere), moved, req);
  EXPECT_EQ(again.back().at("runs").get<int>(), 0) << "the netlist at another path ran ngspice again";
  EXPECT_EQ(again.back().at("energy"), first.back().at("energy"));

  // One coupling capacitance a thousandth larger is another netlist
  std::string text = spice::read_text(elsewhere);
  std::smatch m;
  ASSERT_TRUE(std::regex_search(text, m, std::regex("\\n(C\\S+ \\S+ \\S+ )([0-9.]+)f")));
  std::string changed = m.prefix().str() + "\n" + m[1].str() + num(std::stod(m[2]) * 1.001) + "f" + m.suffix().str();
  std::ofstream(elsewhere) << changed;
  auto other = characterize::measure_points(f.cell, f.h, spice::read_netlist(elsewhere), moved, req);
  EXPECT_GT(other.back().at("runs").get<int>(), 0) << "a changed netlist came from the cache";
}
