// The bench on a small written inverter: its plan, synthetic runs judged, and the comparisons kept.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <unistd.h>

#include "characterize/cell.h"
#include "liberty/ast.h"
#include "liberty/header.h"
#include "paths.h"
#include "validate/unseen.h"

using namespace uvix;
using nlohmann::json;
using validate::BenchError;
using validate::Case;
using validate::Comparison;
using validate::Figure;
using validate::Table;

namespace {

const std::string kCases = std::string(UVIX_CASES) + "/validate/";
const std::string kCell = "sky130_fd_sc_hd__inv_1";
const int kCount = 8;

liberty::Document read(const std::string& name) { return liberty::parse_file(kCases + name); }

liberty::Node& inverter(liberty::Document& doc) {
  liberty::Node* cell = doc.library().find_group("cell", kCell);
  if (!cell) throw std::runtime_error("no " + kCell);
  return *cell;
}

std::vector<Case> plan(liberty::Document& doc, std::uint64_t seed = 1) {
  liberty::Node& cell = inverter(doc);
  return validate::plan_cell(doc.library(), cell, characterize::read_cell(cell), seed, kCount);
}

const Case& case_of(const std::vector<Case>& cases, bool output_rise) {
  for (const auto& c : cases)
    if (c.output_rise == output_rise) return c;
  throw std::runtime_error("no case");
}

// Bilinear by hand, apart from the bench's own lookup.
double bilinear(const Table& t, double slew, double load) {
  size_t i = 0, j = 0;
  while (i + 2 < t.slews.size() && slew > t.slews[i + 1]) ++i;
  while (j + 2 < t.loads.size() && load > t.loads[j + 1]) ++j;
  double x = (slew - t.slews[i]) / (t.slews[i + 1] - t.slews[i]);
  double y = (load - t.loads[j]) / (t.loads[j + 1] - t.loads[j]);
  const auto& v = t.values;
  return (1 - x) * (1 - y) * v[i][j] + (1 - x) * y * v[i][j + 1] + x * (1 - y) * v[i + 1][j] + x * y * v[i + 1][j + 1];
}

// Runs that agree with the case's own tables. With 1 ns, 1 pF and 1 V the energy unit is 1 pJ.
std::vector<json> runs_from_tables(const Case& c) {
  std::vector<json> runs;
  for (const auto& p : c.points)
    runs.push_back({{"delay", bilinear(c.delay, p.slew, p.load) * 1e-9},
                    {"transition", bilinear(c.transition, p.slew, p.load) * 1e-9},
                    {"energy", bilinear(c.energy, p.slew, p.load) * 1e-12},
                    {"output_rise", c.output_rise}});
  return runs;
}

liberty::HeaderFacts units_of(const liberty::Document& doc) { return liberty::read_header(doc.library(), "tt_025C_1v80"); }

int count_figure(const std::vector<Comparison>& all, Figure f, bool misses_only) {
  int n = 0;
  for (const auto& c : all) n += c.figure == f && (!misses_only || c.miss());
  return n;
}

bool near_relative(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

void remove_child(liberty::Node& group, const std::string& name) {
  auto& v = group.children;
  v.erase(std::remove_if(v.begin(), v.end(), [&](const liberty::Node& n) { return n.name == name; }), v.end());
}

std::string temp_path(const std::string& name) {
  return ::testing::TempDir() + "uvix_validate_" + std::to_string(::getpid()) + "_" + name;
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

}  // namespace

TEST(UnseenStructure, InverterHasOneArcAndOneState) {
  auto doc = read("inv_small.lib");
  auto cell = characterize::read_cell(inverter(doc));
  EXPECT_EQ(cell.name, kCell);
  ASSERT_EQ(cell.arcs.size(), 1u);
  const auto& arc = cell.arcs[0];
  EXPECT_EQ(arc.related_pin, "A");
  EXPECT_EQ(arc.output, "Y");
  EXPECT_EQ(arc.timing_sense, "negative_unate");
  ASSERT_EQ(arc.states.size(), 1u);
  EXPECT_EQ(arc.states[0].when, "");
  EXPECT_TRUE(arc.states[0].values.empty());

  // the written header's units
  auto units = units_of(doc);
  EXPECT_DOUBLE_EQ(units.time_scale, 1e-9);
  EXPECT_DOUBLE_EQ(units.energy_scale(), 1e-12);
}

TEST(UnseenPlan, InverterTwoEdgesWithTheirTables) {
  auto doc = read("inv_small.lib");
  auto cases = plan(doc);
  ASSERT_EQ(cases.size(), 2u);

  const Case& rise = case_of(cases, true);
  EXPECT_FALSE(rise.input_rise);
  EXPECT_EQ(rise.delay.name, "cell_rise");
  EXPECT_EQ(rise.transition.name, "rise_transition");
  EXPECT_EQ(rise.energy.name, "rise_power");
  EXPECT_EQ(rise.edge(), "rise");
  EXPECT_EQ(rise.energy.values.at(2).at(0), 0.00880278);
  EXPECT_EQ(rise.delay.values.at(2).at(3), 1.75107);

  const Case& fall = case_of(cases, false);
  EXPECT_TRUE(fall.input_rise);
  EXPECT_EQ(fall.delay.name, "cell_fall");
  EXPECT_EQ(fall.transition.name, "fall_transition");
  EXPECT_EQ(fall.energy.name, "fall_power");
  EXPECT_EQ(fall.edge(), "fall");
  EXPECT_EQ(fall.energy.values.at(2).at(0), 0.00106085);
  EXPECT_EQ(fall.delay.values.at(2).at(0), -0.0223903);

  for (const Case& c : cases) {
    SCOPED_TRACE(c.edge());
    EXPECT_EQ(c.cell, kCell);
    EXPECT_EQ(c.input, "A");
    EXPECT_EQ(c.output, "Y");
    EXPECT_EQ(c.arc(), "A->Y");
    EXPECT_EQ(c.when, "");
    EXPECT_TRUE(c.side.empty());
    EXPECT_EQ(c.delay.slews, (std::vector<double>{0.01, 0.2425, 1.5}));
    EXPECT_EQ(c.energy.loads, (std::vector<double>{0.0005, 0.00388, 0.03011, 0.14}));
    ASSERT_EQ(c.points.size(), size_t(kCount + 4));

    // off the cell's indices, not the template's placeholders
    for (const auto& p : c.points) {
      if (p.kind == "corner") continue;
      for (double s : c.delay.slews) EXPECT_GT(std::abs(p.slew - s), 0.001 * s * (1 - 1e-9)) << p.kind;
      for (double l : c.delay.loads) EXPECT_GT(std::abs(p.load - l), 0.001 * l * (1 - 1e-9)) << p.kind;
    }
  }
}

TEST(UnseenPlan, OwnStreamForEachCase) {
  auto doc = read("inv_small.lib");
  auto once = plan(doc), again = plan(doc), other = plan(doc, 2);
  for (size_t k = 0; k < once.size(); ++k) {
    ASSERT_EQ(once[k].points.size(), again[k].points.size());
    for (size_t i = 0; i < once[k].points.size(); ++i) {
      EXPECT_EQ(once[k].points[i].slew, again[k].points[i].slew);
      EXPECT_EQ(once[k].points[i].load, again[k].points[i].load);
    }
  }

  auto drawn = [](const Case& c) {
    std::vector<std::pair<double, double>> v;
    for (const auto& p : c.points)
      if (p.kind != "corner") v.push_back({p.slew, p.load});
    return v;
  };
  EXPECT_NE(drawn(once[0]), drawn(once[1]));
  EXPECT_NE(drawn(once[0]), drawn(other[0]));
}

TEST(UnseenJudge, RunsEqualToTheTablesPass) {
  auto doc = read("inv_small.lib");
  auto units = units_of(doc);
  for (const Case& c : plan(doc)) {
    SCOPED_TRACE(c.edge());
    auto runs = runs_from_tables(c);
    auto all = validate::judge_case(c, units, runs, validate::Bar());
    ASSERT_EQ(all.size(), 3 * c.points.size());
    EXPECT_EQ(count_figure(all, Figure::Energy, false), int(c.points.size()));
    EXPECT_EQ(count_figure(all, Figure::Delay, false), int(c.points.size()));
    EXPECT_EQ(count_figure(all, Figure::Slew, false), int(c.points.size()));

    for (const auto& m : all) {
      SCOPED_TRACE(std::string(validate::figure_name(m.figure)) + " " + m.kind);
      EXPECT_EQ(m.cell, kCell);
      EXPECT_EQ(m.arc, "A->Y");
      EXPECT_EQ(m.when, "");
      EXPECT_EQ(m.edge, c.edge());
      EXPECT_FALSE(m.miss());
      EXPECT_LT(m.share(), 1e-6);

      // the run of this comparison's point
      auto p = std::find_if(c.points.begin(), c.points.end(),
                            [&](const validate::Point& q) { return q.slew == m.slew && q.load == m.load; });
      ASSERT_NE(p, c.points.end());
      EXPECT_EQ(m.kind, p->kind);
      const json& run = runs[p - c.points.begin()];
      double expected = m.figure == Figure::Energy ? run["energy"].get<double>()
                        : m.figure == Figure::Delay ? run["delay"].get<double>()
                                                    : run["transition"].get<double>();
      EXPECT_TRUE(near_relative(m.simulated, expected)) << m.simulated << " " << expected;
      EXPECT_TRUE(near_relative(m.table, expected)) << m.table << " " << expected;
    }
  }
}

// inv_1's two power tables differ by over 7 fJ at every index point, far past the 2 fJ floor.
TEST(UnseenJudge, SwappedPowerTablesMissOnEnergy) {
  auto right = read("inv_small.lib"), swapped = read("inv_small_swapped.lib");
  auto units = units_of(right);
  auto right_cases = plan(right), swapped_cases = plan(swapped);
  ASSERT_EQ(swapped_cases.size(), right_cases.size());

  for (size_t k = 0; k < right_cases.size(); ++k) {
    const Case& c = right_cases[k];
    const Case& s = swapped_cases[k];
    SCOPED_TRACE(c.edge());
    ASSERT_EQ(s.output_rise, c.output_rise);
    ASSERT_EQ(s.points.size(), c.points.size());
    for (size_t i = 0; i < c.points.size(); ++i) {
      ASSERT_EQ(s.points[i].slew, c.points[i].slew);
      ASSERT_EQ(s.points[i].load, c.points[i].load);
    }

    auto all = validate::judge_case(s, units, runs_from_tables(c), validate::Bar());
    EXPECT_EQ(count_figure(all, Figure::Energy, true), int(c.points.size()));
    EXPECT_EQ(count_figure(all, Figure::Delay, true), 0);
    EXPECT_EQ(count_figure(all, Figure::Slew, true), 0);
  }
}

TEST(UnseenJudge, RunOfTheOtherEdgeOrWithoutEnergyThrows) {
  auto doc = read("inv_small.lib");
  auto units = units_of(doc);
  const Case c = case_of(plan(doc), true);

  auto other_edge = runs_from_tables(c);
  other_edge[3]["output_rise"] = false;
  EXPECT_THROW(validate::judge_case(c, units, other_edge, validate::Bar()), BenchError);

  auto no_energy = runs_from_tables(c);
  no_energy[3].erase("energy");
  EXPECT_THROW(validate::judge_case(c, units, no_energy, validate::Bar()), std::exception);

  // one run short
  auto short_runs = runs_from_tables(c);
  short_runs.pop_back();
  EXPECT_THROW(validate::judge_case(c, units, short_runs, validate::Bar()), std::exception);
}

TEST(UnseenPlan, MissingPowerGroupOrTableThrows) {
  auto no_group = read("inv_small.lib");
  remove_child(*inverter(no_group).find_group("pin", "Y"), "internal_power");
  EXPECT_THROW(plan(no_group), BenchError);

  auto no_fall = read("inv_small.lib");
  remove_child(*inverter(no_fall).find_group("pin", "Y")->find("internal_power"), "fall_power");
  EXPECT_THROW(plan(no_fall), BenchError);

  auto no_delay = read("inv_small.lib");
  remove_child(*inverter(no_delay).find_group("pin", "Y")->find("timing"), "cell_fall");
  EXPECT_THROW(plan(no_delay), BenchError);
}

TEST(UnseenPlan, GarbledLibraryFailsToParse) {
  EXPECT_THROW(read("garbled.lib"), liberty::ParseError);
}

TEST(UnseenCsv, WrittenAndReadBack) {
  auto doc = read("inv_small.lib");
  auto units = units_of(doc);
  std::vector<Comparison> all;
  for (const Case& c : plan(doc)) {
    auto some = validate::judge_case(c, units, runs_from_tables(c), validate::Bar());
    all.insert(all.end(), some.begin(), some.end());
  }
  Comparison side;
  side.cell = "sky130_fd_sc_hd__a21oi_2";
  side.arc = "B1->Y";
  side.when = "!A1&A2";
  side.edge = "fall";
  side.figure = Figure::Slew;
  side.slew = 0.4731;
  side.load = 0.01234;
  side.kind = "last-load";
  side.table = 1.23456789e-10;
  side.simulated = 1.2e-10;
  side.allowed = 6e-12;
  all.push_back(side);
  side.figure = Figure::Energy;
  side.kind = "drawn";
  side.table = -1.5e-15;
  side.simulated = -3.25e-15;
  side.allowed = 2e-15;
  all.push_back(side);

  std::string path = temp_path("round_trip.csv");
  {
    std::ofstream out(path);
    validate::write_csv(out, all);
  }
  auto back = validate::read_csv(path);
  std::remove(path.c_str());

  ASSERT_EQ(back.size(), all.size());
  for (size_t i = 0; i < all.size(); ++i) {
    SCOPED_TRACE(i);
    const auto &a = all[i], &b = back[i];
    EXPECT_EQ(b.cell, a.cell);
    EXPECT_EQ(b.arc, a.arc);
    EXPECT_EQ(b.when, a.when);
    EXPECT_EQ(b.edge, a.edge);
    EXPECT_EQ(b.figure, a.figure);
    EXPECT_EQ(b.kind, a.kind);
    EXPECT_TRUE(near_relative(b.slew, a.slew)) << b.slew << " " << a.slew;
    EXPECT_TRUE(near_relative(b.load, a.load)) << b.load << " " << a.load;
    EXPECT_TRUE(near_relative(b.table, a.table)) << b.table << " " << a.table;
    EXPECT_TRUE(near_relative(b.simulated, a.simulated)) << b.simulated << " " << a.simulated;
    EXPECT_TRUE(near_relative(b.allowed, a.allowed)) << b.allowed << " " << a.allowed;
  }
}

TEST(UnseenCsv, MissingFileOrGarbledLineThrows) {
  EXPECT_THROW(validate::read_csv(temp_path("never_written.csv")), std::exception);

  Comparison c;
  c.cell = kCell;
  c.arc = "A->Y";
  c.edge = "rise";
  c.figure = Figure::Delay;
  c.slew = 0.1234;
  c.load = 0.005678;
  c.kind = "drawn";
  c.table = 1.01e-10;
  c.simulated = 1e-10;
  c.allowed = 5e-12;
  std::ostringstream out;
  validate::write_csv(out, {c, c});
  std::string good = out.str();
  size_t second = good.find('\n', good.find('\n') + 1) + 1;
  ASSERT_LT(second, good.size());
  std::string last = good.substr(second);

  // a line cut short
  std::string cut = good.substr(0, second) + last.substr(0, last.size() / 2) + "\n";
  // a line of text
  std::string text = good + "not a comparison\n";
  // numbers turned to letters
  std::string letters = last;
  std::replace_if(letters.begin(), letters.end(), [](char ch) { return ch >= '0' && ch <= '9'; }, 'x');
  letters = good.substr(0, second) + letters;

  for (const auto& [name, body] : std::vector<std::pair<std::string, std::string>>{
           {"cut.csv", cut}, {"text.csv", text}, {"letters.csv", letters}}) {
    SCOPED_TRACE(name);
    std::string path = temp_path(name);
    {
      std::ofstream f(path);
      f << body;
    }
    EXPECT_THROW(validate::read_csv(path), std::exception) << slurp(path);
    std::remove(path.c_str());
  }
}

namespace {

// One direct run a point in case order: the k-th at k * 0.1 ns, its energy k * 5 fJ.
std::vector<json> direct_runs(const std::vector<validate::Case>& cases) {
  std::vector<json> direct;
  int k = 0;
  for (const auto& c : cases)
    for (const auto& p : c.points) {
      (void)p;
      ++k;
      direct.push_back({{"event", c.input + (c.input_rise ? ":rise" : ":fall")}, {"slew", 1e-10 * k},
                        {"load", 2e-15}, {"vdd", 1.8}, {"q_xc", 1e-15}, {"q_xc_window", -2e-16}, {"q_m", 1.2e-15},
                        {"q_state", 3e-15}, {"energy", 5e-15 * k}});
    }
  return direct;
}

}  // namespace

TEST(UnseenRunsCsv, OneLineAPointInCaseOrder) {
  liberty::Document doc = read("inv_small.lib");
  auto cases = plan(doc);
  std::vector<json> direct = direct_runs(cases);
  std::ostringstream out;
  validate::write_runs_csv(out, cases, direct);
  std::istringstream in(out.str());
  std::string line;
  std::getline(in, line);
  EXPECT_EQ(line, "cell,event,arc,when,edge,kind,slew,load,vdd,q_xc,q_xc_window,q_m,q_state,energy");
  std::getline(in, line);
  EXPECT_EQ(line, kCell + ",A:" + (cases[0].input_rise ? "rise" : "fall") + ",A->Y,," + cases[0].edge() + "," +
                      cases[0].points[0].kind + ",1e-10,2e-15,1.8,1e-15,-2e-16,1.2e-15,3e-15,5e-15");
  int lines = 1;
  while (std::getline(in, line)) ++lines;
  EXPECT_EQ(lines, static_cast<int>(direct.size()));

  // No header when appended; a run short, one too many, or a run without its charge fails.
  std::ostringstream more;
  validate::write_runs_csv(more, cases, direct, false);
  EXPECT_EQ(more.str().rfind("cell,event", 0), std::string::npos);
  auto fewer = direct;
  fewer.pop_back();
  std::ostringstream sink;
  EXPECT_THROW(validate::write_runs_csv(sink, cases, fewer), BenchError);
  auto extra = direct;
  extra.push_back(direct.back());
  EXPECT_THROW(validate::write_runs_csv(sink, cases, extra), BenchError);
  auto missing = direct;
  missing[1].erase("q_m");
  EXPECT_THROW(validate::write_runs_csv(sink, cases, missing), BenchError);
  auto unnamed = direct;
  unnamed[0].erase("event");
  EXPECT_THROW(validate::write_runs_csv(sink, cases, unnamed), BenchError);
}

TEST(UnseenRunsCsv, ReadBackAndGarbledLinesThrow) {
  liberty::Document doc = read("inv_small.lib");
  auto cases = plan(doc);
  std::vector<json> direct = direct_runs(cases);
  const int k = static_cast<int>(direct.size());
  std::ostringstream out;
  validate::write_runs_csv(out, cases, direct);
  std::string path = temp_path("runs.csv");
  std::ofstream(path) << out.str();
  auto back = validate::read_runs_csv(path);
  ASSERT_EQ(back.size(), direct.size());
  EXPECT_EQ(back[0].cell, kCell);
  EXPECT_EQ(back[0].edge, cases[0].edge());
  EXPECT_DOUBLE_EQ(back[2].slew, 3e-10);
  EXPECT_DOUBLE_EQ(back[2].q_xc_window, -2e-16);
  EXPECT_DOUBLE_EQ(back.back().energy, 5e-15 * k);

  // A CRLF file, as another tool may write it, reads the same.
  std::string crlf;
  for (char ch : out.str()) crlf += ch == '\n' ? std::string("\r\n") : std::string(1, ch);
  std::ofstream(temp_path("runs-crlf.csv")) << crlf;
  EXPECT_EQ(validate::read_runs_csv(temp_path("runs-crlf.csv")).size(), direct.size());

  EXPECT_THROW(validate::read_runs_csv(temp_path("runs-never-written.csv")), BenchError);
  std::string head = out.str().substr(0, out.str().find('\n') + 1);
  std::string first = out.str().substr(head.size(), out.str().find('\n', head.size()) + 1 - head.size());
  auto garbled = [&](const std::string& name, const std::string& text) {
    std::string p = temp_path(name);
    std::ofstream(p) << text;
    EXPECT_THROW(validate::read_runs_csv(p), BenchError) << text;
  };
  garbled("runs-head-only.csv", head);
  garbled("runs-other-head.csv", "cell,event\n" + first);
  garbled("runs-short.csv", head + first.substr(0, first.rfind(',')) + "\n");
  garbled("runs-long.csv", head + first.substr(0, first.size() - 1) + ",1\n");
  std::string text = first;
  text.replace(text.rfind(','), std::string::npos, ",5e-15x\n");
  garbled("runs-text.csv", head + text);
  std::string edge = first;
  edge.replace(edge.find(",rise,") != std::string::npos ? edge.find(",rise,") : edge.find(",fall,"), 6, ",both,");
  garbled("runs-edge.csv", head + edge);
  std::string zero = first;
  zero.replace(zero.find(",1e-10,"), 7, ",0,");
  garbled("runs-zero-slew.csv", head + zero);
}

TEST(UnseenPlan, NoPointAtANominalSlew) {
  liberty::Document doc = read("inv_small.lib");
  liberty::Node& cell = inverter(doc);
  auto structure = characterize::read_cell(cell);
  auto free = validate::plan_cell(doc.library(), cell, structure, 1, kCount);
  double taken = free[0].points[4].slew;  // a drawn point of the unconstrained plan
  auto avoided = validate::plan_cell(doc.library(), cell, structure, 1, kCount, {taken});
  for (const auto& c : avoided)
    for (const auto& p : c.points)
      EXPECT_GT(std::abs(p.slew - taken), 1e-3 * taken) << c.edge() << " " << p.kind << " at " << p.slew;
  // Just past the 0.1% band the value may be drawn again
  EXPECT_EQ(validate::plan_cell(doc.library(), cell, structure, 1, kCount, {taken * 1.0011})[0].points[4].slew, taken);
}

// ---- Ratio gates on the bench

namespace {

// A measurement record of the small inverter's two events: every point the same charges but one,
// the peak, on a 3 x 3 grid (s, F)
json measure_record(double crowbar_peak, double miller_peak) {
  json m = {{"cell", kCell}, {"slews", {1e-11, 1e-10, 1e-9}}, {"loads", {1e-15, 1e-14, 1e-13}}};
  json events = json::array();
  for (bool input_rise : {true, false}) {
    json rows = json::array();
    for (int i = 0; i < 3; ++i) {
      json row = json::array();
      for (int j = 0; j < 3; ++j) {
        double xc = (i == 2 && j == 0) ? crowbar_peak : 1e-18 * (1 + i + 3 * j);
        double qm = (i == 1 && j == 1) ? miller_peak : 2e-18 * (1 + i + 3 * j);
        row.push_back({{"q_xc", xc}, {"q_m", qm}});
      }
      rows.push_back(row);
    }
    events.push_back({{"id", std::string("A:") + (input_rise ? "rise" : "fall")}, {"input", "A"}, {"output", "Y"},
                      {"when", ""}, {"input_rise", input_rise}, {"points", rows}});
  }
  m["events"] = events;
  return m;
}

liberty::HeaderFacts units_of(liberty::Document& doc) { return liberty::read_header(doc.library(), "tt_025C_1v80"); }

}  // namespace

TEST(UnseenRatio, TwoGatesACaseAtTheTablePeak) {
  auto doc = read("inv_small.lib");
  auto cases = plan(doc);
  auto gates = validate::plan_ratio(cases, measure_record(2e-15, 3e-15), units_of(doc));
  ASSERT_EQ(gates.size(), 2 * cases.size());
  for (const auto& g : gates) {
    EXPECT_GE(g.points.size(), 3u) << g.name();
    bool crowbar = g.contributor == model::Contributor::Crowbar;
    EXPECT_DOUBLE_EQ(g.table_greatest, crowbar ? 2e-15 : 3e-15) << g.name();
    // Crowbar peak in the corner (1 ns, 1 fF): every point inside the corner cell, library units
    for (const auto& p : g.points) {
      EXPECT_EQ(p.kind, "ratio");
      if (crowbar) {
        EXPECT_GT(p.slew, 0.1);
        EXPECT_LT(p.slew, 1.0);
        EXPECT_GT(p.load, 0.001);
        EXPECT_LT(p.load, 0.01);
      }
    }
  }
}

TEST(UnseenRatio, UnderHalfAFemtocoulombRunsNothing) {
  auto doc = read("inv_small.lib");
  auto cases = plan(doc);
  auto gates = validate::plan_ratio(cases, measure_record(4.99e-16, 4.99e-16), units_of(doc));
  characterize::Cell structure = characterize::read_cell(inverter(doc));
  // No netlist and no options: a gate that ran would throw
  validate::run_ratio(gates, cases, structure, units_of(doc), spice::Netlist{}, characterize::Options{});
  for (const auto& g : gates) {
    EXPECT_EQ(g.verdict.status, validate::RatioStatus::NotApplicable) << g.name();
    EXPECT_TRUE(g.simulated.empty());
  }
  std::ostringstream out;
  validate::print_ratio(out, gates);
  EXPECT_NE(out.str().find("crowbar_ratio_not_applicable = 2"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("crowbar_ratio_greatest_fc_sky130_fd_sc_hd__inv_1_A__Y__rise = 0.499"), std::string::npos)
      << out.str();
  EXPECT_EQ(out.str().find("crowbar_ratio_low"), std::string::npos) << out.str();
}

TEST(UnseenRatio, RecordWithoutTheEventOrOfAnotherCellThrows) {
  auto doc = read("inv_small.lib");
  auto cases = plan(doc);
  json other = measure_record(2e-15, 3e-15);
  other["cell"] = "nokit_inv_1";
  EXPECT_THROW(validate::plan_ratio(cases, other, units_of(doc)), BenchError);
  json missing = measure_record(2e-15, 3e-15);
  missing["events"].erase(0);
  EXPECT_THROW(validate::plan_ratio(cases, missing, units_of(doc)), BenchError);
  json twice = measure_record(2e-15, 3e-15);
  twice["events"].push_back(twice["events"][0]);
  EXPECT_THROW(validate::plan_ratio(cases, twice, units_of(doc)), BenchError);
  json garbled = measure_record(2e-15, 3e-15);
  garbled["events"][0]["points"][1][1].erase("q_m");
  EXPECT_THROW(validate::plan_ratio(cases, garbled, units_of(doc)), BenchError);
}

namespace {

validate::RatioGate gate(model::Contributor c, validate::RatioStatus status, double ratio, double greatest) {
  validate::RatioGate g;
  g.cell = kCell;
  g.arc = "A->Y";
  g.edge = "rise";
  g.contributor = c;
  g.table_greatest = greatest;
  g.verdict.status = status;
  g.verdict.ratio = ratio;
  g.verdict.reason = status == validate::RatioStatus::Fail ? "ratio outside 0.8 to 1.25" : "";
  return g;
}

}  // namespace

TEST(UnseenRatio, FailedGateLeavesTheCellOutAndNotApplicableIsNamed) {
  Comparison c;
  c.cell = kCell;
  c.arc = "A->Y";
  c.edge = "rise";
  c.table = 0.5e-15;
  c.simulated = 0;
  c.allowed = 2e-15;
  auto pass = gate(model::Contributor::Crowbar, validate::RatioStatus::Pass, 1.01, 2e-15);
  auto fail = gate(model::Contributor::Miller, validate::RatioStatus::Fail, 0.5, 2e-15);
  auto na = gate(model::Contributor::Miller, validate::RatioStatus::NotApplicable, 0, 0.3e-15);

  std::string written = validate::status_row("tt_025C_1v80", kCell, {c}, {pass, na}, "ns", "pf");
  EXPECT_NE(written.find("\twritten\t0.25\t0\t"), std::string::npos) << written;
  EXPECT_NE(written.find("miller " + kCell + " A->Y rise ratio not applicable, table greatest 0.3 fC"), std::string::npos)
      << written;

  // Either order of the gates
  for (auto gates : {std::vector<validate::RatioGate>{pass, fail}, std::vector<validate::RatioGate>{fail, pass}}) {
    std::string left = validate::status_row("tt_025C_1v80", kCell, {c}, gates, "ns", "pf");
    EXPECT_NE(left.find("\tleft-out\t0.25\t1\t"), std::string::npos) << left;
    EXPECT_NE(left.find("ratio gate fails"), std::string::npos) << left;
  }
}

TEST(UnseenRatio, PrintedLowAndHighInEitherOrder) {
  auto a = gate(model::Contributor::Crowbar, validate::RatioStatus::Pass, 0.9, 2e-15);
  auto b = gate(model::Contributor::Crowbar, validate::RatioStatus::Pass, 1.2, 2e-15);
  for (auto gates : {std::vector<validate::RatioGate>{a, b}, std::vector<validate::RatioGate>{b, a}}) {
    std::ostringstream out;
    validate::print_ratio(out, gates);
    EXPECT_NE(out.str().find("crowbar_ratio_low = 0.9\n"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("crowbar_ratio_high = 1.2\n"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("crowbar_ratio_fails = 0\n"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("miller_ratio_judged = 0\n"), std::string::npos) << out.str();
    EXPECT_NE(out.str().find("ratio_bar_low = 0.8\n"), std::string::npos) << out.str();
  }
}

TEST(UnseenRatio, CsvReadBackAndGarbledLinesThrow) {
  auto pass = gate(model::Contributor::Crowbar, validate::RatioStatus::Pass, 1.01, 2e-15);
  auto fail = gate(model::Contributor::Miller, validate::RatioStatus::Fail, 0.5, 2e-15);
  std::ostringstream out;
  validate::write_ratio_csv(out, {pass, fail});
  std::string path = testing::TempDir() + "ratio.csv";
  {
    std::ofstream f(path);
    f << out.str();
  }
  auto rows = validate::read_ratio_csv(path);
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].status, "pass");
  EXPECT_DOUBLE_EQ(rows[0].ratio, 1.01);
  EXPECT_NEAR(rows[1].table_greatest, 2e-15, 1e-24);
  EXPECT_EQ(rows[1].contributor, "miller");

  auto spoiled = [&](const std::string& from, const std::string& to) {
    std::string text = out.str();
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    text.replace(at, from.size(), to);
    std::ofstream f(path);
    f << text;
    return path;
  };
  EXPECT_THROW(validate::read_ratio_csv(spoiled(",pass,", ",maybe,")), BenchError);
  EXPECT_THROW(validate::read_ratio_csv(spoiled(",crowbar,", ",glitch,")), BenchError);
  EXPECT_THROW(validate::read_ratio_csv(spoiled(",1.01,", ",1.01x,")), BenchError);
  EXPECT_THROW(validate::read_ratio_csv(spoiled(",rise,", ",up,")), BenchError);
  EXPECT_THROW(validate::read_ratio_csv(testing::TempDir() + "no-such.csv"), BenchError);
  std::remove(path.c_str());
}
