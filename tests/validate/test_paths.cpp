// The timed-path bench's readers and judgement (Proof, section Timed paths).
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include "paths.h"
#include "spice/deck.h"
#include "validate/paths.h"

using namespace uvix;
using namespace uvix::validate;

namespace {

const std::string kDir = std::string(UVIX_CASES) + "/paths/";

std::string text(const std::string& f) { return spice::read_text(kDir + f); }

PathNetlist two_stage() { return parse_path_verilog(text("two_stage.v"), "two_stage.v"); }

std::string verilog(const std::string& body) {
  return "module p (in, out);\n  input in;\n  output out;\n  wire n1;\n" + body + "endmodule\n";
}

// One report as sta/paths.tcl prints it, arrivals in seconds.
std::string report(const std::string& edge, double out_arrival, const std::string& endpoint = "out") {
  char arrival[32];
  std::snprintf(arrival, sizeof arrival, "%.4e", out_arrival);
  return "uvix-path slew 0.02 edge " + edge + "\n{\"checks\": [\n{\n  \"endpoint\": \"" + endpoint +
         "\",\n  \"source_path\": [\n    {\"pin\": \"in\", \"arrival\": 0.000e+00},\n"
         "    {\"pin\": \"u1/Y\", \"net\": \"out\", \"arrival\": " + std::string(arrival) + "}\n  ]\n}\n]}\n";
}

PathEdge edge(const std::string& path, double spice, double sta) { return {path, 0.02, true, spice, sta}; }

}  // namespace

TEST(PathNetlist, ReadsModulePortsAndInstances) {
  PathNetlist p = two_stage();
  EXPECT_EQ(p.module, "two_stage");
  ASSERT_EQ(p.instances.size(), 3u);
  EXPECT_EQ(p.instances[2].name, "s1");
  EXPECT_EQ(p.instances[2].pins[0].first, "Y");
  EXPECT_EQ(p.instances[2].line, 9);
  EXPECT_EQ(p.nets(), (std::vector<std::string>{"in", "n1", "out", "side"}));
}

TEST(PathNetlist, RefusesWhatItCannotRead) {
  auto refused = [](const std::string& v, const std::string& says) {
    try {
      parse_path_verilog(v, "p.v");
      ADD_FAILURE() << "accepted: " << v;
    } catch (const BenchError& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    }
  };
  refused(verilog("  inv u1 (.A(in), .Y(n1))\n  inv u2 (.A(n1), .Y(out));\n"), "p.v:6: ';' expected");
  refused(verilog("  inv u1 (.A(in), .Y(n2));\n"), "p.v:5: n2 is not declared");
  refused(verilog("  inv u1 (.A(in), .A(n1), .Y(out));\n"), "u1.A is connected twice");
  refused(verilog("  inv u1 (.A(in), .Y(out));\n  inv u1 (.A(in), .Y(n1));\n"), "instance u1 twice");
  refused(verilog("  assign n1 = in;\n"), "'=' is not read");
  refused(verilog("  inv u1 (.A(in), .Y(out));\n") + "module q;\n", "text after endmodule");
  refused("module p (in, out);\n  input in;\n  output out;\n  inv u1 (.A(in), .Y(out));\n", "ends inside the module");
  refused("module p (in, out);\n  input in;\n  inv u1 (.A(in), .Y(in));\nendmodule\n", "port out has no direction");
  refused("module p (a, out);\n  input a;\n  output out;\n  inv u1 (.A(a), .Y(out));\nendmodule\n", "one input, in");
  refused("module p (in, y);\n  input in;\n  output y;\n  inv u1 (.A(in), .Y(y));\nendmodule\n", "ends at the output out");
  refused(verilog("  /* open\n"), "never ends");
  refused("module p (in, out);\n  input in;\n  output out;\n  wire in;\nendmodule\n", "declared twice");
  refused("", "no module");
}

TEST(PathLoads, ReadsPortsInTheLibraryUnit) {
  auto loads = parse_path_loads(text("two_stage.sdc"), "two_stage.sdc", two_stage());
  ASSERT_EQ(loads.size(), 2u);
  EXPECT_DOUBLE_EQ(loads.at("out"), 0.010);
  EXPECT_DOUBLE_EQ(loads.at("side"), 0.001);
}

TEST(PathLoads, RefusesGarbledLines) {
  PathNetlist p = two_stage();
  for (const std::string& bad : {"set_load 0.01 [get_ports in]\n", "set_load 0.01 [get_ports nokit]\n",
                                 "set_load 0.01 [get_ports out]\nset_load 0.02 [get_ports {side out}]\n",
                                 "set_load 1x [get_ports out]\n", "set_load -1 [get_ports out]\n",
                                 "set_load 0.01 [get_ports {}]\n", "set_load 0.01 out\n", "set_driving_cell x\n"}) {
    EXPECT_THROW(parse_path_loads(bad, "p.sdc", p), BenchError) << bad;
  }
}

TEST(PathCircuit, WiresEachPortInTheSubcktsOrder) {
  PathNetlist p = two_stage();
  PathDeck d;
  d.tmpl = text("path.sp");
  d.deck_path = "path.sp";
  d.netlists["nokit_inv"] = kDir + "nokit_inv.spice";
  d.options = ".option klu";
  liberty::HeaderFacts h;
  h.corner = "nokit_025C_1v80";
  h.nom_voltage = 1.8;
  h.nom_temperature = 25;
  std::string c = path_circuit(p, {{"out", 10e-15}, {"side", 0}}, h, d);
  EXPECT_NE(c.find("xs1 n1 vgnd vgnd vpwr vpwr side nokit_inv\n"), std::string::npos) << c;
  EXPECT_NE(c.find("cload_out out 0 1e-14\n"), std::string::npos) << c;
  EXPECT_EQ(c.find("cload_side"), std::string::npos) << "a load of 0 has no capacitor";
  EXPECT_NE(c.find(".save v(in) v(n1) v(out) v(side)"), std::string::npos) << c;
  EXPECT_EQ(c.find(".include"), c.rfind(".include")) << "one include a cell";
  // The cache's key names the netlist by its text, so that a copy of the tree finds the record.
  PathDeck keyed = d;
  keyed.include_as["nokit_inv"] = "sha256:0123";
  std::string k = path_circuit(p, {{"out", 10e-15}}, h, keyed);
  EXPECT_NE(k.find(".include \"sha256:0123\"\n"), std::string::npos) << k;
  EXPECT_EQ(k.find("nokit_inv.spice"), std::string::npos) << k;

  PathNetlist open = parse_path_verilog(verilog("  nokit_inv u1 (.A(in), .Y(out));\n  nokit_inv u2 (.A(n1));\n"), "p.v");
  EXPECT_THROW(path_circuit(open, {}, h, d), BenchError);
  PathNetlist extra = parse_path_verilog(verilog("  nokit_inv u1 (.A(in), .Y(out), .B(n1));\n"), "p.v");
  EXPECT_THROW(path_circuit(extra, {}, h, d), BenchError);
  PathNetlist unknown = parse_path_verilog(verilog("  nokit_nand u1 (.A(in), .Y(out));\n"), "p.v");
  EXPECT_THROW(path_circuit(unknown, {}, h, d), BenchError);
  d.netlists["nokit_inv"] = kDir + "missing.spice";
  EXPECT_THROW(path_circuit(p, {}, h, d), BenchError);
}

TEST(PathSteps, AgreeWithinATenthOfAPercentOrATenthOfAPicosecond) {
  EXPECT_TRUE(steps_agree(400.39e-12, 400e-12));
  EXPECT_FALSE(steps_agree(400.41e-12, 400e-12));
  EXPECT_FALSE(steps_agree(399.59e-12, 400e-12));
  EXPECT_TRUE(steps_agree(20.099e-12, 20e-12));
  EXPECT_FALSE(steps_agree(20.101e-12, 20e-12));
}

TEST(PathJudge, TenPercentIsTheBar) {
  EXPECT_EQ(judge_paths({edge("a", 100e-12, 110e-12)}, 10).misses, 0);
  EXPECT_EQ(judge_paths({edge("a", 100e-12, 110.01e-12)}, 10).misses, 1);
  EXPECT_EQ(judge_paths({edge("a", 100e-12, 89.99e-12)}, 10).misses, 1);
  EXPECT_EQ(judge_paths({edge("a", 100e-12, 90.01e-12)}, 10).misses, 0);
}

TEST(PathJudge, WorstInEitherOrder) {
  for (bool flip : {false, true}) {
    std::vector<PathEdge> v{edge("small", 100e-12, 105e-12), edge("large", 100e-12, 92e-12)};
    if (flip) std::swap(v[0], v[1]);
    PathFigures f = judge_paths(v, 10);
    EXPECT_EQ(f.edges, 2);
    EXPECT_NEAR(f.worst_pct, -8, 1e-9);
    EXPECT_EQ(f.worst, "large rise 0.02");
  }
  // Equal magnitudes: the first is named.
  PathFigures f = judge_paths({edge("first", 100e-12, 108e-12), edge("second", 100e-12, 92e-12)}, 10);
  EXPECT_EQ(f.worst, "first rise 0.02");
}

TEST(PathJudge, NothingToJudgeFails) {
  EXPECT_THROW(judge_paths({}, 10), BenchError);
  EXPECT_THROW(judge_paths({edge("a", 0, 1e-12)}, 10), BenchError);
  EXPECT_THROW(judge_paths({edge("a", 1e-12, std::nan(""))}, 10), BenchError);
}

TEST(StaReport, ReadsEachEdgesPath) {
  auto v = parse_sta_paths(report("rise", 3.377e-10) + report("fall", 7.645e-10));
  ASSERT_EQ(v.size(), 2u);
  EXPECT_TRUE(v[0].input_rise);
  EXPECT_FALSE(v[1].input_rise);
  EXPECT_DOUBLE_EQ(v[1].slew, 0.02);
  ASSERT_EQ(v[1].pins.size(), 2u);
  EXPECT_EQ(v[1].pins[1].net, "out");
  EXPECT_DOUBLE_EQ(v[1].pins[1].arrival, 7.645e-10);
}

TEST(StaReport, RefusesWhatItCannotRead) {
  std::string good = report("rise", 3.377e-10);
  EXPECT_THROW(parse_sta_paths(""), BenchError);
  EXPECT_THROW(parse_sta_paths("Warning: inv1_100ff.v line 3, module nokit not found.\n" + good), BenchError);
  EXPECT_THROW(parse_sta_paths(good + "Error: no path\n"), BenchError);
  EXPECT_THROW(parse_sta_paths("some line\n" + good), BenchError);
  EXPECT_THROW(parse_sta_paths("uvix-path slew 0.02 edge rise\n"), BenchError);
  EXPECT_THROW(parse_sta_paths(report("rise", 3.377e-10, "s1y")), BenchError);
  EXPECT_THROW(parse_sta_paths("uvix-path slew x edge rise\n{\"checks\": []}\n"), BenchError);
  EXPECT_THROW(parse_sta_paths("uvix-path slew 0.02 edge rise\n{\"checks\": []}\n"), BenchError);
  std::string no_arrival = good;
  no_arrival.replace(no_arrival.find("\"arrival\": 0.000e+00"), 20, "\"time\": 0");
  EXPECT_THROW(parse_sta_paths(no_arrival), BenchError);
}

TEST(StaRun, MissingStaFails) {
  const char* old = std::getenv("PATH");
  std::string saved = old ? old : "";
  setenv("PATH", "/nonexistent", 1);
  std::vector<double> slews{0.02};
  EXPECT_THROW(run_sta(std::string(UVIX_ROOT) + "/sta/paths.tcl", "x.lib", "x.v", "x", "x.sdc", slews), BenchError);
  setenv("PATH", saved.c_str(), 1);
}

TEST(PathReport, BinsEachErrorOnce) {
  EXPECT_EQ(error_bin(-10.01), 0);
  EXPECT_EQ(error_bin(-10), 1);
  EXPECT_EQ(error_bin(-0.01), 4);
  EXPECT_EQ(error_bin(0), 5);
  EXPECT_EQ(error_bin(9.99), 8);
  EXPECT_EQ(error_bin(10), 8);
  EXPECT_EQ(error_bin(10.01), 9);
  std::vector<PathEdge> v{edge("a", 100e-12, 107.9e-12), edge("b", 100e-12, 97e-12)};
  std::string md = paths_report(v, judge_paths(v, 10), 10, "make report", "abc1234", "OpenSTA 3.1.0");
  EXPECT_NE(md.find("| a | rise | 0.02 | 100.0 | 107.9 | +7.9% |"), std::string::npos) << md;
  EXPECT_NE(md.find("| +7.5 to +10% | 1 # |"), std::string::npos) << md;
  EXPECT_NE(md.find("| -5 to -2.5% | 1 # |"), std::string::npos) << md;
  EXPECT_NE(md.find("at commit abc1234"), std::string::npos);
  EXPECT_NE(md.find("2 edges, 0 over the bar of 10%; worst +7.9% (a rise 0.02)."), std::string::npos) << md;
}
