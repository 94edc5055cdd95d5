// A Liberty table read back from a written library and looked up as OpenSTA does.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "liberty/ast.h"

namespace uvix::validate {

// Anything the bench cannot read, run or place: it never becomes a number.
class BenchError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// A two-axis table by input slew (input_net_transition, or input_transition_time in power
// templates) and output load, in the library's units, whichever way its
// template orders the variables.
struct Table {
  std::string name;                          // cell_rise, rise_power, ...
  std::vector<double> slews, loads;          // ascending
  std::vector<std::vector<double>> values;   // [slew][load]

  // Bilinear between the neighbouring index points. A point outside either index throws.
  double at(double slew, double load) const;
  bool contains(double slew, double load) const;
};

// The table group (cell_rise, rise_power, ...) of `library`, its template's variables and index
// resolved; the table's own index_1 and index_2 take precedence over the template's.
Table read_table(const liberty::Node& table_group, const liberty::Node& library);

}  // namespace uvix::validate
