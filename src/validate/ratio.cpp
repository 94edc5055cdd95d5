#include "validate/ratio.h"

#include <cmath>
#include <cstdio>
#include <string>
#include <utility>

#include "validate/points.h"
#include "validate/table.h"

namespace uvix::validate {

namespace {

std::string number(double x) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g", x);
  return text;
}

std::string charge(double q) { return number(q * 1e15) + " fC"; }

void check_index(const std::vector<double>& index, const std::string& axis) {
  if (index.size() < 2)
    throw BenchError("ratio points: the " + axis + " index has " + std::to_string(index.size()) +
                     " values, fewer than two");
  for (size_t k = 0; k < index.size(); ++k) {
    if (!std::isfinite(index[k]) || !(index[k] > 0))
      throw BenchError("ratio points: the " + axis + " index holds " + number(index[k]) + ", not a positive number");
    if (k > 0 && !(index[k] > index[k - 1]))
      throw BenchError("ratio points: the " + axis + " index is not ascending at " + number(index[k]));
  }
}

bool near_index(double x, const std::vector<double>& index) {
  for (double v : index)
    if (std::fabs(x - v) <= 1e-3 * std::fabs(v)) return true;
  return false;
}

// From the peak's index value toward the cell's other one, in ln.
double along(const std::vector<double>& index, size_t peak, size_t other, double fraction) {
  return std::exp(std::log(index[peak]) + fraction * (std::log(index[other]) - std::log(index[peak])));
}

}  // namespace

double table_greatest(const std::vector<std::vector<double>>& values) {
  if (values.empty() || values.front().empty()) throw BenchError("ratio table is empty");

  double greatest = values.front().front();
  for (size_t i = 0; i < values.size(); ++i) {
    if (values[i].size() != values.front().size())
      throw BenchError("ratio table is ragged: row " + std::to_string(i) + " has " +
                       std::to_string(values[i].size()) + " entries, row 0 has " +
                       std::to_string(values.front().size()));
    for (size_t j = 0; j < values[i].size(); ++j) {
      if (!std::isfinite(values[i][j]))
        throw BenchError("ratio table entry [" + std::to_string(i) + "][" + std::to_string(j) + "] is not finite");
      if (values[i][j] > greatest) greatest = values[i][j];
    }
  }
  return greatest;
}

std::vector<RatioPoint> ratio_points(const std::vector<double>& slews, const std::vector<double>& loads,
                                     const std::vector<std::vector<double>>& values) {
  check_index(slews, "slew");
  check_index(loads, "load");
  table_greatest(values);  // empty, ragged, not finite
  if (values.size() != slews.size() || values.front().size() != loads.size())
    throw BenchError("ratio table is " + std::to_string(values.size()) + " by " +
                     std::to_string(values.front().size()) + " against indexes of " + std::to_string(slews.size()) +
                     " slews and " + std::to_string(loads.size()) + " loads");

  // peak, first in row-major order
  size_t peak_slew = 0, peak_load = 0;
  for (size_t i = 0; i < values.size(); ++i)
    for (size_t j = 0; j < values[i].size(); ++j)
      if (values[i][j] > values[peak_slew][peak_load]) {
        peak_slew = i;
        peak_load = j;
      }

  // touching cells, each by its far index
  std::vector<std::pair<size_t, size_t>> cells;
  for (int ds : {-1, 1}) {
    if ((ds < 0 && peak_slew == 0) || (ds > 0 && peak_slew + 1 == slews.size())) continue;
    for (int dl : {-1, 1}) {
      if ((dl < 0 && peak_load == 0) || (dl > 0 && peak_load + 1 == loads.size())) continue;
      cells.emplace_back(peak_slew + ds, peak_load + dl);
    }
  }

  std::vector<RatioPoint> points;
  auto place = [&](const std::pair<size_t, size_t>& cell, double slew_fraction, double load_fraction) {
    RatioPoint p;
    p.slew = round4(along(slews, peak_slew, cell.first, slew_fraction));
    p.load = round4(along(loads, peak_load, cell.second, load_fraction));
    if (near_index(p.slew, slews) || near_index(p.load, loads))
      throw BenchError("ratio point at slew " + number(p.slew) + ", load " + number(p.load) +
                       " lies within 0.1% of an index value");
    points.push_back(p);
  };

  for (const auto& cell : cells) place(cell, 0.5, 0.5);

  // edge and corner peaks
  const double fractions[][2] = {{0.25, 0.25}, {0.75, 0.25}, {0.25, 0.75}};
  for (const auto& f : fractions)
    for (const auto& cell : cells)
      if (points.size() < static_cast<size_t>(kRatioMinPoints)) place(cell, f[0], f[1]);

  return points;
}

const char* ratio_status_name(RatioStatus s) {
  switch (s) {
    case RatioStatus::Pass: return "pass";
    case RatioStatus::Fail: return "fail";
    case RatioStatus::NotApplicable: return "n/a";
  }
  return "?";
}

RatioVerdict judge_ratio(double table_greatest, const std::vector<double>& simulated,
                         const std::vector<double>& modelled) {
  if (simulated.size() != modelled.size())
    throw BenchError("ratio gate: " + std::to_string(simulated.size()) + " simulated against " +
                     std::to_string(modelled.size()) + " modelled charges");
  if (simulated.empty()) throw BenchError("ratio gate: no points");
  if (simulated.size() < static_cast<size_t>(kRatioMinPoints))
    throw BenchError("ratio gate: " + std::to_string(simulated.size()) + " points, fewer than " +
                     std::to_string(kRatioMinPoints));
  if (!std::isfinite(table_greatest)) throw BenchError("ratio gate: the table's greatest charge is not finite");
  for (size_t k = 0; k < simulated.size(); ++k) {
    if (!std::isfinite(simulated[k]))
      throw BenchError("ratio gate: simulated charge " + std::to_string(k) + " is not finite");
    if (!std::isfinite(modelled[k]))
      throw BenchError("ratio gate: modelled charge " + std::to_string(k) + " is not finite");
  }

  RatioVerdict v;
  v.table_greatest = table_greatest;
  v.points = static_cast<int>(simulated.size());
  double simulated_sum = 0, modelled_sum = 0;
  v.set_greatest = simulated.front();
  for (size_t k = 0; k < simulated.size(); ++k) {
    simulated_sum += simulated[k];
    modelled_sum += modelled[k];
    if (simulated[k] > v.set_greatest) v.set_greatest = simulated[k];
  }

  // applicable
  if (table_greatest < kRatioApplicable) {
    v.status = RatioStatus::NotApplicable;
    v.reason = "table greatest " + charge(table_greatest) + " is under " + charge(kRatioApplicable);
    return v;
  }

  // on the peak
  if (v.set_greatest < kRatioPeakShare * table_greatest) {
    v.status = RatioStatus::Fail;
    v.reason = "set greatest " + charge(v.set_greatest) + " is under half the table greatest " +
               charge(table_greatest) + ", so the points miss the peak";
    return v;
  }
  if (!(simulated_sum > 0)) {
    v.status = RatioStatus::Fail;
    v.reason = "simulated sum " + charge(simulated_sum) + " is not above zero";
    return v;
  }

  // ratio
  v.ratio = modelled_sum / simulated_sum;
  if (v.ratio >= kRatioLow && v.ratio <= kRatioHigh) {
    v.status = RatioStatus::Pass;
    return v;
  }
  v.status = RatioStatus::Fail;
  v.reason = "ratio " + number(v.ratio) + " is outside " + number(kRatioLow) + " to " + number(kRatioHigh);
  return v;
}

}  // namespace uvix::validate
