#include "validate/judge.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <stdexcept>

#include "validate/table.h"

namespace uvix::validate {

const char* figure_name(Figure f) {
  switch (f) {
    case Figure::Energy: return "energy";
    case Figure::Delay: return "delay";
    case Figure::Slew: return "slew";
    case Figure::Crowbar: return "crowbar";
  }
  return "?";
}

bool is_energy(Figure f) { return f == Figure::Energy || f == Figure::Crowbar; }

double allowance(Figure f, double simulated, const Bar& bar) {
  if (is_energy(f)) return std::max(bar.energy_pct / 100 * std::fabs(simulated), bar.energy_fj * 1e-15);
  return std::max(bar.timing_pct / 100 * std::fabs(simulated), bar.timing_ps * 1e-12);
}

double Comparison::share() const { return std::fabs(error()) / allowed; }

Comparison compare(Figure f, double table, double simulated, const Bar& bar) {
  if (!std::isfinite(table) || !std::isfinite(simulated))
    throw BenchError(std::string(figure_name(f)) + ": a value is not finite");
  Comparison c;
  c.figure = f;
  c.table = table;
  c.simulated = simulated;
  c.allowed = allowance(f, simulated, bar);
  return c;
}

namespace {

Worst worst_of(const std::vector<Comparison>& all, const Figure* only) {
  Worst w;
  for (size_t i = 0; i < all.size(); ++i) {
    if (only && all[i].figure != *only) continue;
    ++w.points;
    double s = all[i].share();
    if (s > 1) ++w.misses;
    if (w.index < 0 || s > w.share) {
      w.share = s;
      w.index = static_cast<int>(i);
    }
  }
  return w;
}

}  // namespace

Worst worst(const std::vector<Comparison>& all, Figure f) {
  Worst w = worst_of(all, &f);
  if (w.points == 0) throw BenchError(std::string("no ") + figure_name(f) + " was compared");
  return w;
}

Worst worst(const std::vector<Comparison>& all) {
  Worst w = worst_of(all, nullptr);
  if (w.points == 0) throw BenchError("nothing was compared");
  return w;
}

std::string status_row(const std::string& corner, const std::string& cell, const std::vector<Comparison>& got,
                       const std::string& time_unit, const std::string& cap_unit, int other_misses,
                       const std::string& notes) {
  Worst verdict = worst(got);
  verdict.misses += other_misses;
  const Comparison& w = got[verdict.index];
  std::string where = w.arc + " " + w.edge + (w.when.empty() ? "" : " when " + w.when);
  char detail[512];
  std::snprintf(detail, sizeof detail, "%s %.3g of its allowance at %s, slew %.4g %s, load %.4g %s", figure_name(w.figure),
                w.share(), where.c_str(), w.slew, time_unit.c_str(), w.load, cap_unit.c_str());
  char share[32];
  std::snprintf(share, sizeof share, "%.3g", w.share());
  return corner + "\t" + cell + "\t" + (verdict.misses ? "left-out" : "written") + "\t" + share + "\t" +
         std::to_string(verdict.misses) + "\t" + detail + notes + "\n";
}

void print_figures(std::ostream& out, const std::vector<Comparison>& all, const Bar& bar, const std::string& suffix) {
  for (Figure f : {Figure::Energy, Figure::Delay, Figure::Slew, Figure::Crowbar}) {
    // A library without the model's attributes has no crowbar figure, and the rows that judge it
    // then fail for want of it.
    if (f == Figure::Crowbar && std::none_of(all.begin(), all.end(), [](const Comparison& c) { return c.figure == Figure::Crowbar; }))
      continue;
    Worst w = worst(all, f);
    std::string n = figure_name(f);
    out << n << "_misses" << suffix << " = " << w.misses << "\n";
    out << n << "_worst" << suffix << " = " << w.share << "\n";
    out << n << "_points" << suffix << " = " << w.points << "\n";
  }
  if (suffix.empty()) {
    out << "energy_bar_pct = " << bar.energy_pct << "\n";
    out << "energy_bar_fj = " << bar.energy_fj << "\n";
    out << "crowbar_bar_pct = " << bar.energy_pct << "\n";
    out << "crowbar_bar_fj = " << bar.energy_fj << "\n";
    out << "timing_bar_pct = " << bar.timing_pct << "\n";
    out << "timing_bar_ps = " << bar.timing_ps << "\n";
  }
}

}  // namespace uvix::validate
