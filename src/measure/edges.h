// Delay and slew at the header's thresholds, and the input ramp that a table slew stands for.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "liberty/header.h"
#include "measure/trace.h"

namespace uvix::measure {

using liberty::Thresholds;

// Full 0-100% time of a straight ramp whose lower-to-upper threshold time is slew * derate.
double ramp_time(const Thresholds& th, double slew, bool rise);

// The crossings of one arc event, in this order: input at its delay threshold, output at its delay
// threshold, output at the lower and at the upper slew threshold. A probe's other levels follow them.
constexpr size_t kArcLevels = 4;
std::vector<Level> arc_levels(const Thresholds& th, double vdd, const std::string& in_vec, bool in_rise,
                              const std::string& out_vec, bool out_rise);

// The input at its lower and at its upper slew threshold: the window of the pin's capacitance for
// timing (Measurement method, section Pin capacitance). A probe puts them after all its other levels.
constexpr size_t kWindowLevels = 2;
std::vector<Level> input_window_levels(const Thresholds& th, double vdd, const std::string& in_vec, bool in_rise);

// The integral of `vec` between the input's two window crossings, the trace's last two levels, and
// the voltage between them. Throws std::runtime_error when a crossing or the vector is missing.
struct Window {
  double charge = 0, volts = 0;
};
Window input_window(const Trace& tr, const Thresholds& th, double vdd, bool in_rise, const std::string& vec);

struct EdgeTiming {
  double delay = 0;  // output threshold crossing less input threshold crossing
  double slew = 0;   // lower-to-upper threshold time of the output, divided by the derate
  int output_crossings = 0;  // of the delay threshold, either way: more than one is a glitch
};

// Throws std::runtime_error when a crossing is missing or the slew is not positive.
EdgeTiming edge_timing(const Trace& tr, const Thresholds& th, bool out_rise, size_t first_level = 0);

}  // namespace uvix::measure
