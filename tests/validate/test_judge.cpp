// The unseen-point bar at its limits, the worst share and the printed figures.
#include <gtest/gtest.h>

#include <map>
#include <regex>
#include <sstream>

#include "validate/judge.h"

using namespace uvix::validate;

namespace {

const Bar kBar;

bool passes(Figure f, double table, double simulated) { return !compare(f, table, simulated, kBar).miss(); }

// A comparison whose share is exactly `share`.
Comparison with_share(Figure f, double share) {
  Comparison c;
  c.figure = f;
  c.table = share;
  c.simulated = 0;
  c.allowed = 1;
  return c;
}

}  // namespace

// 5% of 100 fJ is 5 fJ, above the floor.
TEST(UnseenBar, EnergyPercentAboveTheFloor) {
  EXPECT_NEAR(allowance(Figure::Energy, 100e-15, kBar), 5e-15, 1e-24);
  EXPECT_TRUE(passes(Figure::Energy, 104.9e-15, 100e-15));
  EXPECT_TRUE(passes(Figure::Energy, 95.1e-15, 100e-15));
  EXPECT_FALSE(passes(Figure::Energy, 105.1e-15, 100e-15));
  EXPECT_FALSE(passes(Figure::Energy, 94.9e-15, 100e-15));
}

// 5% of 10 fJ is 0.5 fJ, so the 2 fJ floor holds.
TEST(UnseenBar, EnergyFloorAboveThePercent) {
  EXPECT_NEAR(allowance(Figure::Energy, 10e-15, kBar), 2e-15, 1e-24);
  EXPECT_TRUE(passes(Figure::Energy, 11.9e-15, 10e-15));
  EXPECT_TRUE(passes(Figure::Energy, 8.1e-15, 10e-15));
  EXPECT_FALSE(passes(Figure::Energy, 12.1e-15, 10e-15));
  EXPECT_FALSE(passes(Figure::Energy, 7.9e-15, 10e-15));
}

// Internal energy can be negative, and the percent is of its magnitude.
TEST(UnseenBar, NegativeEnergyByItsMagnitude) {
  EXPECT_NEAR(allowance(Figure::Energy, -20e-15, kBar), 2e-15, 1e-24);
  EXPECT_NEAR(allowance(Figure::Energy, -60e-15, kBar), 3e-15, 1e-24);
  EXPECT_TRUE(passes(Figure::Energy, -62.9e-15, -60e-15));
  EXPECT_TRUE(passes(Figure::Energy, -57.1e-15, -60e-15));
  EXPECT_FALSE(passes(Figure::Energy, -63.1e-15, -60e-15));
  EXPECT_FALSE(passes(Figure::Energy, -56.9e-15, -60e-15));
  EXPECT_TRUE(passes(Figure::Energy, -18.1e-15, -20e-15));
  EXPECT_FALSE(passes(Figure::Energy, -17.9e-15, -20e-15));
}

TEST(UnseenBar, DelayAndSlewPercentOrFloor) {
  for (Figure f : {Figure::Delay, Figure::Slew}) {
    SCOPED_TRACE(figure_name(f));
    EXPECT_NEAR(allowance(f, 1000e-12, kBar), 50e-12, 1e-21);
    EXPECT_TRUE(passes(f, 1049e-12, 1000e-12));
    EXPECT_FALSE(passes(f, 1051e-12, 1000e-12));
    EXPECT_FALSE(passes(f, 949e-12, 1000e-12));

    EXPECT_NEAR(allowance(f, 20e-12, kBar), 2e-12, 1e-21);
    EXPECT_TRUE(passes(f, 21.9e-12, 20e-12));
    EXPECT_FALSE(passes(f, 22.1e-12, 20e-12));
    EXPECT_FALSE(passes(f, 17.9e-12, 20e-12));
  }
}

TEST(UnseenBar, CompareKeepsItsFigures) {
  Comparison c = compare(Figure::Delay, 1030e-12, 1000e-12, kBar);
  EXPECT_EQ(c.figure, Figure::Delay);
  EXPECT_EQ(c.table, 1030e-12);
  EXPECT_EQ(c.simulated, 1000e-12);
  EXPECT_NEAR(c.allowed, 50e-12, 1e-21);
  EXPECT_NEAR(c.error(), 30e-12, 1e-21);
  EXPECT_NEAR(c.share(), 0.6, 1e-9);

  Bar loose;
  loose.energy_pct = 10;
  loose.energy_fj = 1;
  EXPECT_NEAR(allowance(Figure::Energy, 100e-15, loose), 10e-15, 1e-24);
  EXPECT_NEAR(allowance(Figure::Energy, 5e-15, loose), 1e-15, 1e-24);
  EXPECT_NEAR(allowance(Figure::Delay, 1000e-12, loose), 50e-12, 1e-21);
}

TEST(UnseenBar, FigureNames) {
  EXPECT_STREQ(figure_name(Figure::Energy), "energy");
  EXPECT_STREQ(figure_name(Figure::Delay), "delay");
  EXPECT_STREQ(figure_name(Figure::Slew), "slew");
}

TEST(UnseenWorst, GreaterShareInEitherOrder) {
  std::vector<Comparison> rising = {with_share(Figure::Delay, 3.0), with_share(Figure::Energy, 0.4),
                                    with_share(Figure::Energy, 0.7)};
  Worst w = worst(rising, Figure::Energy);
  EXPECT_DOUBLE_EQ(w.share, 0.7);
  EXPECT_EQ(w.index, 2);
  EXPECT_EQ(w.points, 2);
  EXPECT_EQ(w.misses, 0);

  std::vector<Comparison> falling = {with_share(Figure::Energy, 0.7), with_share(Figure::Delay, 3.0),
                                     with_share(Figure::Energy, 0.4)};
  w = worst(falling, Figure::Energy);
  EXPECT_DOUBLE_EQ(w.share, 0.7);
  EXPECT_EQ(w.index, 0);
  EXPECT_EQ(w.points, 2);
}

// A share of exactly 1 is on the bar and passes.
TEST(UnseenWorst, MissesOnlyOverOne) {
  std::vector<Comparison> all = {with_share(Figure::Slew, 0.5), with_share(Figure::Slew, 1.0),
                                 with_share(Figure::Slew, 1.25), with_share(Figure::Energy, 4.0),
                                 with_share(Figure::Slew, 2.5)};
  Worst w = worst(all, Figure::Slew);
  EXPECT_EQ(w.points, 4);
  EXPECT_EQ(w.misses, 2);
  EXPECT_DOUBLE_EQ(w.share, 2.5);
  EXPECT_EQ(w.index, 4);
}

// The gate step's verdict: the greatest share over every figure, in either order.
TEST(UnseenWorst, OverEveryFigureInEitherOrder) {
  std::vector<Comparison> all = {with_share(Figure::Energy, 0.4), with_share(Figure::Delay, 1.3),
                                 with_share(Figure::Slew, 1.1)};
  Worst w = worst(all);
  EXPECT_EQ(w.index, 1);
  EXPECT_DOUBLE_EQ(w.share, 1.3);
  EXPECT_EQ(w.points, 3);
  EXPECT_EQ(w.misses, 2);

  std::vector<Comparison> reversed(all.rbegin(), all.rend());
  w = worst(reversed);
  EXPECT_EQ(w.index, 1);
  EXPECT_DOUBLE_EQ(w.share, 1.3);
  EXPECT_EQ(w.misses, 2);

  std::vector<Comparison> energy_worst = {with_share(Figure::Slew, 0.2), with_share(Figure::Energy, 0.9)};
  EXPECT_EQ(worst(energy_worst).index, 1);
  EXPECT_THROW(worst(std::vector<Comparison>{}), std::runtime_error);
}

TEST(UnseenWorst, NoneOfTheFigureThrows) {
  std::vector<Comparison> all = {with_share(Figure::Energy, 0.5), with_share(Figure::Delay, 0.5)};
  EXPECT_THROW(worst(all, Figure::Slew), std::runtime_error);
  EXPECT_THROW(worst({}, Figure::Energy), std::runtime_error);
}

TEST(UnseenFigures, NamesAndValues) {
  std::vector<Comparison> all = {with_share(Figure::Energy, 0.5),  with_share(Figure::Energy, 1.5),
                                 with_share(Figure::Delay, 0.25),  with_share(Figure::Slew, 2.5),
                                 with_share(Figure::Slew, 1.25),   with_share(Figure::Slew, 0.75),
                                 with_share(Figure::Energy, 0.125), with_share(Figure::Crowbar, 0.5),
                                 with_share(Figure::Crowbar, 1.75),  with_share(Figure::Crowbar, 1.25)};
  std::ostringstream out;
  print_figures(out, all, kBar);

  std::map<std::string, double> figures;
  std::istringstream lines(out.str());
  std::string line;
  const std::regex form(R"(([a-z_]+) = (\S+))");
  while (std::getline(lines, line)) {
    if (line.empty()) continue;
    std::smatch m;
    ASSERT_TRUE(std::regex_match(line, m, form)) << line;
    EXPECT_EQ(figures.count(m[1].str()), 0u) << "twice: " << m[1];
    figures[m[1].str()] = std::stod(m[2]);
  }

  const std::map<std::string, double> expected = {
      {"energy_misses", 1}, {"energy_worst", 1.5},   {"energy_points", 3},  {"delay_misses", 0},
      {"delay_worst", 0.25}, {"delay_points", 1},    {"slew_misses", 2},    {"slew_worst", 2.5},
      {"slew_points", 3},    {"energy_bar_pct", 5},  {"energy_bar_fj", 2},  {"timing_bar_pct", 5},
      {"timing_bar_ps", 2},  {"crowbar_misses", 2},  {"crowbar_worst", 1.75}, {"crowbar_points", 3},
      {"crowbar_bar_pct", 5}, {"crowbar_bar_fj", 2}};
  EXPECT_EQ(figures.size(), expected.size()) << out.str();
  for (const auto& [name, value] : expected) {
    ASSERT_EQ(figures.count(name), 1u) << name << " missing from\n" << out.str();
    EXPECT_DOUBLE_EQ(figures[name], value) << name;
  }
}

// A library without the model's attributes gives no crowbar figure, so its rows fail for want of it.
TEST(UnseenFigures, NoCrowbarFigureWithoutTheModel) {
  std::vector<Comparison> all = {with_share(Figure::Energy, 0.5), with_share(Figure::Delay, 0.5),
                                 with_share(Figure::Slew, 0.5)};
  std::ostringstream out;
  print_figures(out, all, kBar);
  EXPECT_EQ(out.str().find("crowbar_misses"), std::string::npos) << out.str();
  EXPECT_NE(out.str().find("energy_misses = 0"), std::string::npos) << out.str();
}

namespace {

std::string printed_with_suffix() {
  std::vector<Comparison> all = {with_share(Figure::Energy, 0.5), with_share(Figure::Delay, 0.5),
                                 with_share(Figure::Slew, 0.5)};
  std::ostringstream out;
  print_figures(out, all, kBar, "_inv_1");
  return "\n" + out.str();
}

}  // namespace

TEST(UnseenFigures, SuffixOnCountsAndWorsts) {
  std::string text = printed_with_suffix();
  for (const char* name : {"energy_misses_inv_1", "energy_worst_inv_1", "energy_points_inv_1", "delay_misses_inv_1",
                           "delay_worst_inv_1", "delay_points_inv_1", "slew_misses_inv_1", "slew_worst_inv_1",
                           "slew_points_inv_1"})
    EXPECT_NE(text.find("\n" + std::string(name) + " = "), std::string::npos) << name << " missing from" << text;
  EXPECT_EQ(text.find("\nenergy_misses = "), std::string::npos) << text;
  EXPECT_EQ(text.find("_bar_pct_inv_1"), std::string::npos) << text;
  EXPECT_EQ(text.find("_bar_fj_inv_1"), std::string::npos) << text;
  EXPECT_EQ(text.find("_bar_ps_inv_1"), std::string::npos) << text;
}

// The bar's constants are printed whatever the suffix, and never suffixed.
TEST(UnseenFigures, BarConstantsOnlyInTheTotal) {
  std::string text = printed_with_suffix();
  for (const char* name : {"energy_bar_pct", "energy_bar_fj", "timing_bar_pct", "timing_bar_ps"})
    EXPECT_EQ(text.find(name), std::string::npos) << name << " repeated in a per-edge block:\n" << text;
}

namespace {

Comparison in_state(const std::string& when, double share, double slew, double load) {
  Comparison c = with_share(Figure::Energy, share);
  c.arc = "A->Y";
  c.edge = "rise";
  c.when = when;
  c.slew = slew;
  c.load = load;
  return c;
}

}  // namespace

// The row names the side state of its worst point, whichever state comes first.
TEST(UnseenStatus, NamesTheWorstPointsSideState) {
  std::vector<Comparison> got = {in_state("B", 0.4, 0.1, 0.002), in_state("!B", 1.3, 0.3, 0.004),
                                 in_state("B", 0.9, 0.5, 0.006)};
  EXPECT_EQ(status_row("tt_025C_1v80", "nokit_xnor2", got, "ns", "pf"),
            "tt_025C_1v80\tnokit_xnor2\tleft-out\t1.3\t1\tenergy 1.3 of its allowance at A->Y rise when !B, "
            "slew 0.3 ns, load 0.004 pf\n");

  std::vector<Comparison> reversed(got.rbegin(), got.rend());
  EXPECT_NE(status_row("c", "x", reversed, "ns", "pf").find("1.3 of its allowance at A->Y rise when !B,"),
            std::string::npos);

  got[1].table = 0.3;
  std::string row = status_row("c", "x", got, "ns", "pf");
  EXPECT_NE(row.find("\twritten\t0.9\t0\tenergy 0.9 of its allowance at A->Y rise when B, slew 0.5 ns"), std::string::npos)
      << row;
}

// One side state only: no when.
TEST(UnseenStatus, OneStateWithoutWhen) {
  std::vector<Comparison> got = {in_state("", 0.575, 1.139, 0.002584)};
  EXPECT_EQ(status_row("tt_025C_1v80", "inv", got, "ns", "pf"),
            "tt_025C_1v80\tinv\twritten\t0.575\t0\tenergy 0.575 of its allowance at A->Y rise, slew 1.139 ns, "
            "load 0.002584 pf\n");
  EXPECT_THROW(status_row("c", "x", {}, "ns", "pf"), std::runtime_error);
}
