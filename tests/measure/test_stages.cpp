// Channel-connected stages of the extracted cells, and the separation filed stage by stage.
#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <map>
#include <stdexcept>

#include "measure/charge.h"
#include "measure/stages.h"
#include "measure/trace.h"

using namespace uvix::measure;

namespace {

constexpr double fC = 1e-15;

const std::vector<std::string> kSupplies = {"VPWR", "VPB", "VGND", "VNB"};
const std::vector<std::string> kSupplySide = {"VPWR", "VPB"};
const std::vector<std::string> kGroundSide = {"VGND", "VNB"};

// Device lists as build/extracted has them: name, drain, gate, source, pfet
std::vector<StageDevice> inv_1() {
  return {{"X0", "Y", "A", "VGND", false}, {"X1", "Y", "A", "VPWR", true}};
}

std::vector<StageDevice> xnor2_1() {
  return {{"X0", "a_377_297#", "A", "VPWR", true},       {"X1", "a_47_47#", "B", "VPWR", true},
          {"X2", "a_129_47#", "B", "a_47_47#", false},   {"X3", "a_285_47#", "B", "VGND", false},
          {"X4", "Y", "a_47_47#", "a_285_47#", false},   {"X5", "VGND", "A", "a_129_47#", false},
          {"X6", "VPWR", "A", "a_47_47#", true},         {"X7", "VPWR", "a_47_47#", "Y", true},
          {"X8", "Y", "B", "a_377_297#", true},          {"X9", "a_285_47#", "A", "VGND", false}};
}
const std::vector<std::string> kXnorNodes = {"A", "B", "Y", "a_129_47#", "a_285_47#", "a_377_297#", "a_47_47#"};

std::vector<StageDevice> mux2i_1() {
  return {{"X0", "a_27_297#", "S", "VPWR", true},        {"X1", "VGND", "S", "a_283_205#", false},
          {"X2", "a_204_297#", "A1", "Y", true},         {"X3", "a_193_47#", "A1", "Y", false},
          {"X4", "Y", "A0", "a_27_297#", true},          {"X5", "VPWR", "a_283_205#", "a_204_297#", true},
          {"X6", "VPWR", "S", "a_283_205#", true},       {"X7", "VGND", "a_283_205#", "a_27_47#", false},
          {"X8", "a_193_47#", "S", "VGND", false},       {"X9", "Y", "A0", "a_27_47#", false}};
}
const std::vector<std::string> kMuxNodes = {"A0",        "A1",         "S",          "Y",
                                            "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#", "a_283_205#"};

std::vector<StageDevice> nor3_1() {
  return {{"X0", "VPWR", "A", "a_193_297#", true},       {"X1", "a_193_297#", "B", "a_109_297#", true},
          {"X2", "Y", "B", "VGND", false},               {"X3", "VGND", "A", "Y", false},
          {"X4", "a_109_297#", "C", "Y", true},          {"X5", "VGND", "C", "Y", false}};
}

std::vector<std::string> names_of(const std::vector<StageDevice>& devices, const std::vector<int>& indices) {
  std::vector<std::string> v;
  for (int k : indices) v.push_back(devices[k].name);
  std::sort(v.begin(), v.end());
  return v;
}

// Every node but supplies and driven pins in exactly one stage, and that stage lists it
void expect_each_node_once(const StageMap& m, const std::vector<std::string>& nodes,
                           const std::vector<std::string>& driven) {
  for (const auto& n : nodes) {
    bool pin = std::find(driven.begin(), driven.end(), n) != driven.end();
    int listed = 0;
    for (const auto& s : m.stages) listed += static_cast<int>(std::count(s.nodes.begin(), s.nodes.end(), n));
    EXPECT_EQ(listed, pin ? 0 : 1) << "node " << n << " is listed in " << listed << " stages";
    EXPECT_EQ(m.stage_of.count(n), pin ? 0u : 1u) << "node " << n;
    if (!pin && m.stage_of.count(n)) {
      const auto& nodes_of = m.stages.at(m.stage_of.at(n)).nodes;
      EXPECT_NE(std::find(nodes_of.begin(), nodes_of.end(), n), nodes_of.end()) << "node " << n;
    }
  }
}

// Filing of a device list by its stages, as the fixture files it
Filing file(const std::vector<StageDevice>& devices, const StageMap& m, const std::vector<std::string>& nodes) {
  Filing f;
  std::map<std::string, int> slot;
  for (const auto& n : nodes) {
    slot[n] = static_cast<int>(f.names.size());
    f.names.push_back(n);
    f.node_stage.push_back(m.stage_of.count(n) ? m.stage_of.at(n) : -1);
  }
  auto where = [&](const std::string& n) {
    if (std::find(kSupplySide.begin(), kSupplySide.end(), n) != kSupplySide.end()) return Filing::kSupply;
    if (std::find(kGroundSide.begin(), kGroundSide.end(), n) != kGroundSide.end()) return Filing::kGround;
    return slot.at(n);
  };
  for (const auto& d : devices) {
    f.drain.push_back(where(d.drain));
    f.source.push_back(where(d.source));
  }
  f.stages = static_cast<int>(m.stages.size());
  f.channel_stage = m.device_stage;
  return f;
}

// Two inverters, m driving the gate of the second: channels P0 and N0 on m, P1 and N1 on Y
Filing two_inverters() {
  Filing f;
  f.names = {"M", "Y"};
  f.drain = {0, 0, 1, 1};
  f.source = {Filing::kSupply, Filing::kGround, Filing::kSupply, Filing::kGround};
  f.stages = 2;
  f.channel_stage = {0, 0, 1, 1};
  f.node_stage = {0, 1};
  return f;
}

std::map<std::string, bool> levels(std::map<std::string, bool> high) {
  for (const auto& s : kSupplySide) high[s] = true;
  for (const auto& s : kGroundSide) high[s] = false;
  return high;
}

}  // namespace

// Stages of the extracted cells

TEST(Stages, InverterIsOneStage) {
  auto d = inv_1();
  StageMap m = find_stages(d, {"A", "Y"}, kSupplies, {"A"}, {"Y"});
  ASSERT_EQ(m.stages.size(), 1u);
  EXPECT_EQ(m.stages[0].output, "Y");
  EXPECT_EQ(m.stages[0].nodes, std::vector<std::string>{"Y"});
  EXPECT_EQ(m.stages[0].devices, (std::vector<int>{0, 1}));
  EXPECT_EQ(m.device_stage, (std::vector<int>{0, 0}));
  expect_each_node_once(m, {"A", "Y"}, {"A"});
}

TEST(Stages, Xnor2InnerStageFirst) {
  auto d = xnor2_1();
  StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
  ASSERT_EQ(m.stages.size(), 2u);
  EXPECT_EQ(m.stages[0].output, "a_47_47#");
  EXPECT_EQ(m.stages[0].nodes, (std::vector<std::string>{"a_129_47#", "a_47_47#"}));
  EXPECT_EQ(names_of(d, m.stages[0].devices), (std::vector<std::string>{"X1", "X2", "X5", "X6"}));
  EXPECT_EQ(m.stages[1].output, "Y");
  EXPECT_EQ(m.stages[1].nodes, (std::vector<std::string>{"Y", "a_285_47#", "a_377_297#"}));
  EXPECT_EQ(names_of(d, m.stages[1].devices), (std::vector<std::string>{"X0", "X3", "X4", "X7", "X8", "X9"}));
  for (size_t k = 0; k < d.size(); ++k)
    EXPECT_EQ(m.device_stage[k], d[k].name == "X1" || d[k].name == "X2" || d[k].name == "X5" || d[k].name == "X6" ? 0 : 1)
        << d[k].name;
  expect_each_node_once(m, kXnorNodes, {"A", "B"});
}

TEST(Stages, OrderFollowsTheGatesNotTheDeviceList) {
  // The netlist lists a device of the output stage first; reversed, one of the inner stage.
  for (bool reversed : {false, true}) {
    auto d = xnor2_1();
    if (reversed) std::reverse(d.begin(), d.end());
    StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
    ASSERT_EQ(m.stages.size(), 2u);
    EXPECT_EQ(m.stages[0].output, "a_47_47#") << (reversed ? "reversed" : "netlist order");
    EXPECT_EQ(m.stages[1].output, "Y") << (reversed ? "reversed" : "netlist order");
  }
}

TEST(Stages, Mux2iInnerStageFirst) {
  auto d = mux2i_1();
  StageMap m = find_stages(d, kMuxNodes, kSupplies, {"A0", "A1", "S"}, {"Y"});
  ASSERT_EQ(m.stages.size(), 2u);
  EXPECT_EQ(m.stages[0].output, "a_283_205#");
  EXPECT_EQ(m.stages[0].nodes, std::vector<std::string>{"a_283_205#"});
  EXPECT_EQ(names_of(d, m.stages[0].devices), (std::vector<std::string>{"X1", "X6"}));
  EXPECT_EQ(m.stages[1].output, "Y");
  EXPECT_EQ(m.stages[1].nodes,
            (std::vector<std::string>{"Y", "a_193_47#", "a_204_297#", "a_27_297#", "a_27_47#"}));
  EXPECT_EQ(names_of(d, m.stages[1].devices),
            (std::vector<std::string>{"X0", "X2", "X3", "X4", "X5", "X7", "X8", "X9"}));
  expect_each_node_once(m, kMuxNodes, {"A0", "A1", "S"});
}

TEST(Stages, Nor3IsOneStage) {
  auto d = nor3_1();
  std::vector<std::string> nodes = {"A", "B", "C", "Y", "a_109_297#", "a_193_297#"};
  StageMap m = find_stages(d, nodes, kSupplies, {"A", "B", "C"}, {"Y"});
  ASSERT_EQ(m.stages.size(), 1u);
  EXPECT_EQ(m.stages[0].output, "Y");
  EXPECT_EQ(m.stages[0].nodes, (std::vector<std::string>{"Y", "a_109_297#", "a_193_297#"}));
  expect_each_node_once(m, nodes, {"A", "B", "C"});
}

// Netlists that no stage map can hold

TEST(Stages, FloatingNodeFails) {
  // n is in the node list and only a gate: no channel touches it
  auto d = inv_1();
  d.push_back({"X2", "Y", "n", "VGND", false});
  try {
    find_stages(d, {"A", "Y", "n"}, kSupplies, {"A"}, {"Y"});
    ADD_FAILURE() << "a floating node passed";
  } catch (const std::runtime_error& e) {
    EXPECT_NE(std::string(e.what()).find("node n is floating"), std::string::npos) << e.what();
  }
}

TEST(Stages, ChannelOnADrivenPinFails) {
  auto d = inv_1();
  d.push_back({"X2", "Y", "VPWR", "A", false});  // a pass gate from A to Y
  EXPECT_THROW(find_stages(d, {"A", "Y"}, kSupplies, {"A"}, {"Y"}), std::runtime_error);
  d.back() = {"X2", "A", "VPWR", "Y", false};  // the pin named as drain
  EXPECT_THROW(find_stages(d, {"A", "Y"}, kSupplies, {"A"}, {"Y"}), std::runtime_error);
}

TEST(Stages, StageWithTwoOutputsFails) {
  // A nand whose inner node m also drives an inverter: its stage has Y and m as outputs
  std::vector<StageDevice> d = {{"P0", "Y", "A", "VPWR", true},  {"P1", "Y", "B", "VPWR", true},
                                {"N0", "Y", "A", "m", false},    {"N1", "m", "B", "VGND", false},
                                {"P2", "Z", "m", "VPWR", true},  {"N2", "Z", "m", "VGND", false}};
  EXPECT_THROW(find_stages(d, {"A", "B", "Y", "Z", "m"}, kSupplies, {"A", "B"}, {"Y", "Z"}), std::runtime_error);

  // Two cell outputs on one stage
  EXPECT_THROW(find_stages(nor3_1(), {"A", "B", "C", "Y", "a_109_297#", "a_193_297#"}, kSupplies, {"A", "B", "C"},
                           {"Y", "a_109_297#"}),
               std::runtime_error);
}

TEST(Stages, StageWithNoOutputFails) {
  // A second inverter whose output goes nowhere
  auto d = inv_1();
  d.push_back({"X2", "Z", "Y", "VPWR", true});
  d.push_back({"X3", "Z", "Y", "VGND", false});
  EXPECT_THROW(find_stages(d, {"A", "Y", "Z"}, kSupplies, {"A"}, {"Y"}), std::runtime_error);
}

TEST(Stages, StagesInALoopFail) {
  // Two cross-coupled inverters, each taking the other's output at its gates
  std::vector<StageDevice> d = {{"P0", "Q", "R", "VPWR", true}, {"N0", "Q", "R", "VGND", false},
                                {"P1", "R", "Q", "VPWR", true}, {"N1", "R", "Q", "VGND", false}};
  EXPECT_THROW(find_stages(d, {"Q", "R"}, kSupplies, {}, {"Q"}), std::runtime_error);
}

// Gates of the conducting path into a stage's output

TEST(ConductingGates, Xnor2OutputRisesThroughX7) {
  // A = B = 1: a_47_47# low, so X7 pulls Y up; X0 and X8 are off
  auto d = xnor2_1();
  StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
  auto high = levels({{"A", true}, {"B", true}, {"a_47_47#", false}, {"a_129_47#", false}, {"Y", true},
                      {"a_285_47#", false}, {"a_377_297#", true}});
  EXPECT_EQ(conducting_gates(m, 1, d, high, true, kSupplySide, kGroundSide),
            std::vector<std::string>{"a_47_47#"});
  // The inner stage falls through X2 and X5 in series
  EXPECT_EQ(conducting_gates(m, 0, d, high, false, kSupplySide, kGroundSide),
            (std::vector<std::string>{"A", "B"}));
}

TEST(ConductingGates, SeriesGatesAreBothOnThePath) {
  // xnor2_1 with A = B = 0: a_47_47# high, Y pulled up through X8 and X0 in series
  auto d = xnor2_1();
  StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
  auto high = levels({{"A", false}, {"B", false}, {"a_47_47#", true}, {"a_129_47#", false}, {"Y", true},
                      {"a_285_47#", false}, {"a_377_297#", true}});
  EXPECT_EQ(conducting_gates(m, 1, d, high, true, kSupplySide, kGroundSide), (std::vector<std::string>{"A", "B"}));

  // nor3_1 with A = B = C = 0: three pfets in series
  auto n = nor3_1();
  StageMap k = find_stages(n, {"A", "B", "C", "Y", "a_109_297#", "a_193_297#"}, kSupplies, {"A", "B", "C"}, {"Y"});
  auto low = levels({{"A", false}, {"B", false}, {"C", false}, {"Y", true}, {"a_109_297#", true}, {"a_193_297#", true}});
  EXPECT_EQ(conducting_gates(k, 0, n, low, true, kSupplySide, kGroundSide),
            (std::vector<std::string>{"A", "B", "C"}));
  // One pfet of the three off: no path
  low["B"] = true;
  EXPECT_TRUE(conducting_gates(k, 0, n, low, true, kSupplySide, kGroundSide).empty());
}

TEST(ConductingGates, MissingLevelFails) {
  auto d = xnor2_1();
  StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
  auto high = levels({{"A", true}, {"B", true}});  // no level for a_47_47#
  EXPECT_THROW(conducting_gates(m, 1, d, high, true, kSupplySide, kGroundSide), std::runtime_error);
}

// The crowbar flow at one instant

namespace {
// A stage of hand-made channels between the supply side, the ground side and node slots 0..n-1
struct Network {
  Filing f;
  std::vector<double> ds;
  Network& node(const std::string& n) {
    f.names.push_back(n);
    return *this;
  }
  // A channel from drain to source carrying i (negative: from source to drain)
  Network& channel(int drain, int source, double i) {
    f.drain.push_back(drain);
    f.source.push_back(source);
    ds.push_back(i);
    return *this;
  }
  double flow() const {
    std::vector<double> stage;
    return Crowbar(f, ds.size())(ds, stage);
  }
};
constexpr int P = Filing::kSupply, G = Filing::kGround;
}  // namespace

TEST(CrowbarFlow, InverterIsTheSmallerForwardCurrent) {
  // Pull-up VPWR to Y, pull-down Y to VGND; any current against its network gives no path
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(0, P, -2).channel(0, G, 3).flow(), 2.0);
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(0, P, -3).channel(0, G, 2).flow(), 2.0);
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(0, P, 1).channel(0, G, 3).flow(), 0.0);   // Y into VPWR
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(0, P, -3).channel(0, G, -1).flow(), 0.0);  // VGND into Y
}

TEST(CrowbarFlow, SeriesPathGivesItsSmallestCurrent) {
  // VPWR -> n -> Y -> VGND; the same three currents in both orders along the path
  auto path = [](double a, double b, double c) {
    return Network().node("n").node("Y").channel(0, P, -a).channel(1, 0, -b).channel(1, G, c).flow();
  };
  EXPECT_DOUBLE_EQ(path(3, 2, 5), 2.0);
  EXPECT_DOUBLE_EQ(path(1, 2, 3), 1.0);
  EXPECT_DOUBLE_EQ(path(3, 2, 1), 1.0);
  EXPECT_DOUBLE_EQ(path(2, 3, 1), 1.0);
}

TEST(CrowbarFlow, ParallelPathsGiveTheirSum) {
  // VPWR -> a -> VGND carrying 1, VPWR -> b -> VGND carrying 2
  Network n;
  n.node("a").node("b").channel(0, P, -1).channel(0, G, 1).channel(1, P, -2).channel(1, G, 2.5);
  EXPECT_DOUBLE_EQ(n.flow(), 3.0);
}

TEST(CrowbarFlow, IdleMiddleChannelGivesNothing) {
  // VPWR refills m while Y discharges; the channel between m and Y carries nothing. Both supply
  // currents are 2, so their minimum would count 2.
  Network n;
  n.node("m").node("Y").channel(0, P, -2).channel(0, 1, 0).channel(1, G, 2);
  EXPECT_DOUBLE_EQ(n.flow(), 0.0);
  n.ds[1] = 0.5;  // m to Y
  EXPECT_DOUBLE_EQ(n.flow(), 0.5);
}

TEST(CrowbarFlow, CurrentAgainstThePathIsNotUsed) {
  // The middle channel carries 1 from Y back to m: no path from VPWR to VGND
  Network n;
  n.node("m").node("Y").channel(0, P, -2).channel(0, 1, -1).channel(1, G, 2);
  EXPECT_DOUBLE_EQ(n.flow(), 0.0);
  // Named the other way round, the same current in the same direction
  Network m;
  m.node("m").node("Y").channel(0, P, -2).channel(1, 0, 1).channel(1, G, 2);
  EXPECT_DOUBLE_EQ(m.flow(), 0.0);
  m.ds[1] = -1;  // now from m to Y
  EXPECT_DOUBLE_EQ(m.flow(), 1.0);
}

TEST(CrowbarFlow, SourceNamedDrainGivesTheSameFlow) {
  // clkinv_8 names some pfets' drain VPWR
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(P, 0, 2).channel(0, G, 3).flow(), 2.0);
  EXPECT_DOUBLE_EQ(Network().node("Y").channel(P, 0, -2).channel(0, G, 3).flow(), 0.0);
}

TEST(CrowbarFlow, PathNeedsAReturnedEdge) {
  // VPWR -> a -> b -> VGND is the shortest path; after it the only way left is VPWR -> b, back
  // over a -> b, then a -> VGND. The greatest flow is 2; the first path alone gives 1.
  Network n;
  n.node("a").node("b").channel(P, 0, 1).channel(0, 1, 1).channel(1, G, 1).channel(P, 1, 1).channel(0, G, 1);
  EXPECT_DOUBLE_EQ(n.flow(), 2.0);
}

TEST(CrowbarFlow, Mux2iOutputStageInClosedForm) {
  // mux2i_1's stage Y: pull-up branches X5-X2 and X0-X4 into Y, pull-down branches X3-X8 and
  // X9-X7 out of it. The flow is the smaller of the two branch sums, each branch the smaller of its
  // two forward currents.
  auto d = mux2i_1();
  StageMap m = find_stages(d, kMuxNodes, kSupplies, {"A0", "A1", "S"}, {"Y"});
  Filing f = file(d, m, kMuxNodes);
  std::map<std::string, double> forward = {{"X5", 1.0}, {"X2", 0.25}, {"X0", 0.5}, {"X4", 2.0},
                                           {"X3", 3.0}, {"X8", 0.7},  {"X9", 0.1}, {"X7", 4.0}};
  // Forward: VPWR to Y up the pull-up, Y to VGND down the pull-down, as drain to source
  std::vector<double> ds(d.size(), 0.0);
  const std::map<std::string, double> sign = {{"X5", 1},  {"X2", 1},  {"X0", -1}, {"X4", -1},
                                              {"X3", -1}, {"X8", 1},  {"X9", 1},  {"X7", -1}};
  for (size_t k = 0; k < d.size(); ++k)
    if (forward.count(d[k].name)) ds[k] = sign.at(d[k].name) * forward.at(d[k].name);
  std::vector<double> stage;
  Crowbar crowbar(f, ds.size());
  crowbar(ds, stage);
  double up = std::min(1.0, 0.25) + std::min(0.5, 2.0), down = std::min(3.0, 0.7) + std::min(0.1, 4.0);
  ASSERT_EQ(stage.size(), 2u);
  EXPECT_DOUBLE_EQ(stage[1], std::min(up, down));
  EXPECT_DOUBLE_EQ(stage[0], 0.0);
  // The pull-down now the larger: 0.75 against 4.1
  for (size_t k = 0; k < d.size(); ++k)
    if (d[k].name == "X8") ds[k] = 2.0;
    else if (d[k].name == "X9") ds[k] = 2.1;
  crowbar(ds, stage);
  EXPECT_DOUBLE_EQ(stage[1], 0.75);
}

TEST(CrowbarFlow, EachStageItsOwn) {
  // Stage 0 crowbar: 2 A from VPWR through m to VGND. Stage 1: Y above VPWR sends 1 A back into
  // VPWR, no path. Swapped, the same 2 A in stage 1.
  Crowbar crowbar(two_inverters(), 4);
  std::vector<double> x;
  EXPECT_DOUBLE_EQ(crowbar({-2, 2, 1, 0}, x), 2.0);
  EXPECT_EQ(x, (std::vector<double>{2.0, 0.0}));
  EXPECT_DOUBLE_EQ(crowbar({1, 0, -2, 2}, x), 2.0);
  EXPECT_EQ(x, (std::vector<double>{0.0, 2.0}));
}

TEST(CrowbarFlow, GarbledFilingFails) {
  // A channel of stage 0 on stage 1's node, and one on a driven pin, by name
  auto refused = [](const Filing& f, const std::string& says) {
    try {
      Crowbar(f, 4);
      ADD_FAILURE() << "a filing passed that should say: " << says;
    } catch (const std::runtime_error& e) {
      EXPECT_NE(std::string(e.what()).find(says), std::string::npos) << e.what();
    }
  };
  Filing f = two_inverters();
  f.drain[0] = 1;
  refused(f, "touches Y of stage 1");
  f = two_inverters();
  f.names.push_back("A");
  f.node_stage.push_back(-1);
  f.source[1] = 2;
  refused(f, "touches A, a driven pin");
  EXPECT_THROW(Crowbar(two_inverters(), 3), std::runtime_error);  // a slot pair short
}

TEST(StageInstant, NodeCurrentsAndStageSums) {
  // 3 A into Y through P1, 1 A out through N1; m idle
  std::vector<double> node, p, n, abs;
  stage_sums(two_inverters(), {0, 0, -3, 1}, node, p, n, abs);
  EXPECT_EQ(node, (std::vector<double>{0.0, 2.0}));
  EXPECT_EQ(p, (std::vector<double>{0.0, 3.0}));
  EXPECT_EQ(n, (std::vector<double>{0.0, 1.0}));
  EXPECT_EQ(abs, (std::vector<double>{0.0, 2.0}));
}

// Charges of each stage over the window

TEST(StageCharges, TwoStagesEachTheirOwn) {
  // Stage 0: m takes 1 fC through P0 and gives 0.8 fC to VGND through N0, so dq_m = 0.2 fC.
  // Stage 1: Y gives 1.2 fC back to VPWR through P1: p_1 = -1.2 fC, dq_Y = -1.2 fC.
  Filing f = two_inverters();
  std::vector<double> q = {-1 * fC, 0.8 * fC, 1.2 * fC, 0};
  auto s = stage_charges(f, q, {0.7 * fC, 0.01 * fC});
  ASSERT_EQ(s.size(), 2u);
  // Q_w: 1/2 * (1 + 0.8 - 0.2) = 0.8 fC and 1/2 * (-1.2 + 0 - 1.2) = -1.2 fC
  EXPECT_NEAR(s[0].q_w, 0.8 * fC, 1e-30);
  EXPECT_NEAR(s[1].q_w, -1.2 * fC, 1e-30);
  EXPECT_NEAR(s[0].q_xc, 0.7 * fC, 1e-30);
  EXPECT_NEAR(s[1].q_xc, 0.01 * fC, 1e-30);
  EXPECT_NEAR(s[0].q_m, -0.1 * fC, 1e-30);
  EXPECT_NEAR(s[1].q_m, 1.21 * fC, 1e-30);
}

TEST(StageCharges, StagesSumToTheWindowSeparation) {
  // xnor2_1's ten channels with charges of no particular event: Q_w of the two stages adds up to
  // the cell's, which separate() takes from the same channels.
  auto d = xnor2_1();
  StageMap m = find_stages(d, kXnorNodes, kSupplies, {"A", "B"}, {"Y"});
  Filing f = file(d, m, kXnorNodes);
  std::vector<double> q = {-1.3 * fC, 0.7 * fC, -2.1 * fC, 0.45 * fC, 3.2 * fC,
                           -0.9 * fC, 1.6 * fC, -4.4 * fC, 0.25 * fC, -0.35 * fC};
  auto s = stage_charges(f, q, {0.0, 0.0});
  ASSERT_EQ(s.size(), 2u);

  ChargeSet cs;
  std::vector<ChannelCharge> channels;
  for (size_t k = 0; k < d.size(); ++k) channels.push_back({d[k].drain, d[k].source, q[k]});
  add_channels(cs, channels, kSupplySide, kGroundSide, {"A", "B"});
  double cell = separate(cs).q_xc;
  EXPECT_NEAR(s[0].q_w + s[1].q_w, cell, 1e-30) << "stages " << s[0].q_w << " + " << s[1].q_w << " C, cell " << cell
                                                << " C";
  EXPECT_NE(s[0].q_w, 0.0);
  EXPECT_NE(s[1].q_w, 0.0);
}

TEST(StageCharges, MissingIntegralsFail) {
  Filing f = two_inverters();
  std::vector<double> q = {0, 0, 0, 0};
  EXPECT_THROW(stage_charges(f, q, {0}), std::runtime_error);        // one stage's flow integral
  EXPECT_THROW(stage_charges(f, q, {0, 0, 0}), std::runtime_error);  // one too many
  EXPECT_THROW(stage_charges(f, {0, 0, 0}, {0, 0}), std::runtime_error);  // a channel short
}

TEST(StageFiling, GarbledFilingIsRefusedByTheProbe) {
  // A channel with no stage, or with a stage past the last, must fail before the first time point
  // instead of filing its current out of bounds.
  ProbeSpec s;
  s.channels = {{"i0", "m", "", 0, 1.8}, {"i1", "m", "", 0, 0}, {"i2", "y", "", 0, 1.8}, {"i3", "y", "", 0, 0}};
  s.filing = two_inverters();
  s.filing.channel_stage = {0, 0, 1};
  EXPECT_THROW(Probe{s}, std::runtime_error) << "a channel with no stage";
  s.filing.channel_stage = {0, 0, 1, 2};
  EXPECT_THROW(Probe{s}, std::runtime_error) << "stage 2 of two";
  s.filing.channel_stage = {0, 0, 1, 1};
  s.filing.node_stage = {0, 2};
  EXPECT_THROW(Probe{s}, std::runtime_error) << "a node in stage 2 of two";
}

TEST(LastGate, LatestHalfSwingInBothOrdersAndIncompleteSkipped) {
  const double nan = std::nan("");
  std::array<double, 3> early{1.0, 2.0, 3.0}, late{1.5, 2.5, 3.5}, broken{1.0, nan, 5.0};
  EXPECT_EQ(last_gate({early, late}), 1);
  EXPECT_EQ(last_gate({late, early}), 0);
  // A falling gate: 20% crossed last, the choice still by its half swing
  EXPECT_EQ(last_gate({{3.0, 2.6, 2.2}, late}), 0);
  EXPECT_EQ(last_gate({broken, early}), 1);
  EXPECT_EQ(last_gate({early, broken}), 0);
  EXPECT_EQ(last_gate({broken}), -1);
  EXPECT_EQ(last_gate({}), -1);
  EXPECT_EQ(last_gate({early, early}), 0);  // a tie goes to the first
}
