#include "validate/points.h"

#include <cmath>
#include <cstdio>
#include <random>
#include <string>

#include "validate/table.h"

namespace uvix::validate {

namespace {

// FNV-1a, so each case has its own stream under one seed.
std::uint64_t hash(const std::string& s) {
  std::uint64_t h = 1469598103934665603ull;
  for (unsigned char c : s) h = (h ^ c) * 1099511628211ull;
  return h;
}

// mt19937_64's output is fixed by the standard; the distributions of the library are not.
double uniform(std::mt19937_64& rng) { return (rng() >> 11) * 0x1.0p-53; }

bool on_grid(double x, const std::vector<double>& grid) {
  for (double g : grid)
    if (std::fabs(x - g) <= 1e-3 * std::fabs(g)) return true;
  return false;
}

constexpr int kTries = 1000;

}  // namespace

double round4(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", x);
  return std::stod(b);
}

std::vector<Point> draw_points(const std::vector<double>& slews, const std::vector<double>& loads,
                               const std::vector<double>& grid_slews, const std::vector<double>& grid_loads,
                               std::uint64_t seed, const std::string& key, int count) {
  if (count < 4) throw BenchError("the unseen points need a count of 4 or more, not " + std::to_string(count));
  if (slews.size() < 2 || loads.size() < 2) throw BenchError(key + ": an axis has fewer than two index points");
  if (!(slews.front() > 0) || !(loads.front() > 0)) throw BenchError(key + ": an axis starts at or below zero");
  std::mt19937_64 rng(seed ^ hash(key));

  auto log_uniform = [&](double lo, double hi) { return std::exp(std::log(lo) + uniform(rng) * std::log(hi / lo)); };
  auto draw = [&](double lo, double hi, const std::vector<double>& grid, const char* axis) {
    for (int k = 0; k < kTries; ++k) {
      double x = round4(log_uniform(lo, hi));
      if (x > lo && x < hi && !on_grid(x, grid)) return x;
    }
    throw BenchError(key + ": no " + axis + " off the grid between " + std::to_string(lo) + " and " +
                     std::to_string(hi) + " in " + std::to_string(kTries) + " draws");
  };

  const double s0 = slews.front(), s1 = slews.back(), l0 = loads.front(), l1 = loads.back();
  const double s_last = slews[slews.size() - 2], l_last = loads[loads.size() - 2];
  std::vector<Point> out;
  for (int k = 0; k < count; ++k) {
    Point p;
    if (k < 2) {
      p.kind = "last-slew";
      p.slew = draw(s_last, s1, grid_slews, "slew");
      p.load = draw(l0, l1, grid_loads, "load");
    } else if (k < 4) {
      p.kind = "last-load";
      p.slew = draw(s0, s1, grid_slews, "slew");
      p.load = draw(l_last, l1, grid_loads, "load");
    } else {
      p.kind = "drawn";
      p.slew = draw(s0, s1, grid_slews, "slew");
      p.load = draw(l0, l1, grid_loads, "load");
    }
    out.push_back(p);
  }
  for (double s : {s0, s1})
    for (double l : {l0, l1}) out.push_back({s, l, "corner"});
  return out;
}

}  // namespace uvix::validate
