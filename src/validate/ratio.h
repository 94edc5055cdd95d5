// The floor-free ratio gates: fixed points at a contributor's peak, and the verdict over them.
#pragma once

#include <string>
#include <vector>

namespace uvix::validate {

struct RatioPoint {
  double slew = 0, load = 0;  // in the units of the index passed in
};

// Under this table greatest a ratio measures the balance tolerance, not the model.
inline constexpr double kRatioApplicable = 5e-16;  // C
inline constexpr double kRatioLow = 0.8, kRatioHigh = 1.25;
// The set misses the peak when its greatest simulated charge is under this share of the table's.
inline constexpr double kRatioPeakShare = 0.5;
inline constexpr int kRatioMinPoints = 3;

// The greatest entry of a table by [slew][load]. Throws on an empty, ragged or non-finite table.
double table_greatest(const std::vector<std::vector<double>>& values);

// Points around the greatest entry of `values` (ties go to the first in row-major order), placed in
// ln(slew) and ln(load) and rounded to four figures. Every grid cell touching the peak gives its
// midpoint, the lower slew interval first and, within it, the lower load interval first. A peak on
// an edge (two cells) or a corner (one) then adds points at the ln-fractions (0.25, 0.25),
// (0.75, 0.25) and (0.25, 0.75) of a cell, measured from the peak's side, each fraction over the
// touching cells in the same order, until there are three. Both indexes must be ascending and
// above zero, at least two values each. A point within 0.1% of an index value throws BenchError.
std::vector<RatioPoint> ratio_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                     const std::vector<std::vector<double>>& values);

enum class RatioStatus { Pass, Fail, NotApplicable };
const char* ratio_status_name(RatioStatus s);  // pass, fail, n/a

struct RatioVerdict {
  RatioStatus status = RatioStatus::Fail;
  double ratio = 0;           // sum of modelled over sum of simulated; 0 when not formed
  double table_greatest = 0;  // C
  double set_greatest = 0;    // greatest simulated charge of the set, C
  int points = 0;
  std::string reason;         // empty on a pass
};

// One event's gate for one contributor, charges in coulombs, `simulated` and `modelled` paired by
// point. Lists of different lengths or under three points, or a number that is not finite, throw
// BenchError, whether or not the gate applies.
RatioVerdict judge_ratio(double table_greatest, const std::vector<double>& simulated,
                         const std::vector<double>& modelled);

}  // namespace uvix::validate
