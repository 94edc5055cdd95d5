// The unseen points of one (cell, arc, side state, edge): off every index grid, log-uniform.
#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace uvix::validate {

struct Point {
  double slew = 0, load = 0;  // library units
  std::string kind;           // corner, last-slew, last-load, drawn
};

// Four significant figures, as the points are printed and run.
double round4(double x);

// `count` drawn points (at least 4) and the four corners of [slews] x [loads]. The first two lie in
// the last slew interval, the next two in the last load interval, the rest anywhere; each axis
// log-uniform and rounded to four figures. A draw within 0.1% of a value of `grid_slews` or
// `grid_loads` (every index of every table written for the cell) is drawn again. `key` names the
// case, so each case has its own stream under one seed.
std::vector<Point> draw_points(const std::vector<double>& slews, const std::vector<double>& loads,
                               const std::vector<double>& grid_slews, const std::vector<double>& grid_loads,
                               std::uint64_t seed, const std::string& key, int count);

}  // namespace uvix::validate
