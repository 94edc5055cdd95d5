#include "validate/kit_timing.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "validate/csv.h"
#include "validate/table.h"

namespace uvix::validate {

namespace {

const liberty::Node& kit_timing(const liberty::Node& kit_cell, const characterize::Arc& arc) {
  const liberty::Node* pin = kit_cell.find_group("pin", arc.output);
  if (!pin) throw BenchError(kit_cell.group_name() + ": the kit has no pin " + arc.output);
  const liberty::Node* first = nullptr;
  for (const liberty::Node* t : pin->groups("timing")) {
    if (t->attr_text("related_pin") != arc.related_pin) continue;
    if (t->attr_text("when").empty()) return *t;
    if (!first) first = t;
  }
  if (!first) throw BenchError(kit_cell.group_name() + ": the kit has no timing of " + arc.related_pin + " to " + arc.output);
  return *first;
}

}  // namespace

std::vector<size_t> picked_indices(size_t size) {
  if (size < 2) throw BenchError("a kit table needs two index points or more");
  if (size == 2) return {0, 1};
  return {0, size / 2, size - 1};
}

std::vector<KitRun> kit_runs(const liberty::Node& kit_library, const characterize::Cell& cell,
                             const liberty::HeaderFacts& header, const spice::Netlist& kit_net,
                             const characterize::Options& kit_options, const spice::Netlist& extracted,
                             const characterize::Options& extracted_options, std::ostream* progress_out) {
  const liberty::Node* kit_cell = kit_library.find_group("cell", cell.name);
  if (!kit_cell) throw BenchError("the kit's library has no cell " + cell.name);
  const double time = header.time_scale, cap = header.cap_scale;

  // The plan: each combinational arc's output edge at the kit's picked index points
  struct Batch {
    std::string arc, delay_name, slew_name;
    Table delay, slew;
    std::vector<characterize::PointRequest> requests;
    std::vector<std::pair<size_t, size_t>> at;
  };
  std::vector<Batch> batches;
  long total = 0;
  for (const auto& arc : cell.arcs) {
    if (arc.timing_type != "combinational") continue;
    const liberty::Node& timing = kit_timing(*kit_cell, arc);
    for (bool out_rise : {true, false}) {
      Batch b;
      b.arc = arc.related_pin + "->" + arc.output;
      b.delay_name = out_rise ? "cell_rise" : "cell_fall";
      b.slew_name = out_rise ? "rise_transition" : "fall_transition";
      const liberty::Node* delay_group = timing.find(b.delay_name);
      const liberty::Node* slew_group = timing.find(b.slew_name);
      if (!delay_group || !slew_group) throw BenchError(cell.name + ": the kit's timing lacks " + b.delay_name);
      b.delay = read_table(*delay_group, kit_library);
      b.slew = read_table(*slew_group, kit_library);
      if (b.slew.slews != b.delay.slews || b.slew.loads != b.delay.loads)
        throw BenchError(cell.name + ": the kit's " + b.slew_name + " has another index than its " + b.delay_name);

      // The input edges that give this output edge, in every side state
      for (size_t i : picked_indices(b.delay.slews.size()))
        for (size_t j : picked_indices(b.delay.loads.size()))
          for (const auto& state : arc.states)
            for (bool in_rise : {true, false}) {
              auto before = state.values, after = state.values;
              before[arc.related_pin] = !in_rise;
              after[arc.related_pin] = in_rise;
              bool was = cell.output_value(arc.output, before), is = cell.output_value(arc.output, after);
              if (was == is || is != out_rise) continue;
              b.requests.push_back({arc.related_pin, in_rise, state.values, b.delay.slews[i] * time, b.delay.loads[j] * cap});
              b.at.emplace_back(i, j);
            }
      if (b.requests.empty()) continue;
      total += 2 * static_cast<long>(b.requests.size());
      batches.push_back(std::move(b));
    }
  }
  if (batches.empty()) throw BenchError(cell.name + ": no combinational arc to run");

  // Both netlists at every planned point
  std::ostringstream quiet;
  characterize::Progress progress(progress_out ? *progress_out : quiet, cell.name + " " + header.corner + " kit runs", total);
  std::vector<KitRun> out;
  for (const Batch& b : batches) {
    auto kit_points = characterize::measure_points(cell, header, kit_net, kit_options, b.requests, &progress);
    auto own_points = characterize::measure_points(cell, header, extracted, extracted_options, b.requests, &progress);
    std::map<std::pair<size_t, size_t>, KitRun> delays, slews;
    for (size_t k = 0; k < b.requests.size(); ++k) {
      auto [i, j] = b.at[k];
      for (auto* runs : {&delays, &slews}) {
        bool is_delay = runs == &delays;
        KitRun& r = (*runs)[{i, j}];
        bool first = r.cell.empty();
        if (first) {
          r.cell = cell.name;
          r.arc = b.arc;
          r.table = is_delay ? b.delay_name : b.slew_name;
          r.slew_ns = b.delay.slews[i] * time * 1e9;
          r.load_pf = b.delay.loads[j] * cap * 1e12;
          r.kit_ps = (is_delay ? b.delay : b.slew).values[i][j] * time * 1e12;
        }
        // The first side state sets the value, since a delay can be negative
        const char* figure = is_delay ? "delay" : "transition";
        double kit_value = kit_points.at(k).at(figure).get<double>() * 1e12;
        double own_value = own_points.at(k).at(figure).get<double>() * 1e12;
        r.kit_netlist_ps = first ? kit_value : std::max(r.kit_netlist_ps, kit_value);
        r.extracted_ps = first ? own_value : std::max(r.extracted_ps, own_value);
      }
    }
    for (auto* runs : {&delays, &slews})
      for (auto& [key, r] : *runs) out.push_back(r);
  }
  return out;
}

double ReferenceEntry::error_pct() const { return (own_ps - kit_ps) / std::fabs(kit_ps) * 100; }

std::vector<ReferenceEntry> read_reference_csv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw BenchError("cannot read " + path);
  std::string line;
  if (!read_csv_line(f, line) || line != "cell,arc,timing_type,table,index,own_ps,kit_ps")
    throw BenchError(path + ":1: not the header of signoff's reference comparison");
  std::vector<ReferenceEntry> out;
  for (int n = 2; read_csv_line(f, line); ++n) {
    std::string where = path + ":" + std::to_string(n) + ": ";
    auto v = csv_fields(line);
    if (v.size() != 7) throw BenchError(where + "not 7 fields");
    ReferenceEntry e{v[0], v[1], v[2], v[3], v[4]};
    e.own_ps = csv_number(v[5], where);
    e.kit_ps = csv_number(v[6], where);
    if (e.kit_ps == 0) throw BenchError(where + "the kit's value is zero");
    out.push_back(e);
  }
  if (out.empty()) throw BenchError(path + ": no entry");
  return out;
}

double median(std::vector<double> v) {
  if (v.empty()) throw BenchError("the median of no value");
  std::sort(v.begin(), v.end());
  size_t n = v.size();
  return n % 2 ? v[n / 2] : (v[n / 2 - 1] + v[n / 2]) / 2;
}

namespace {
const char* kHeader = "cell,arc,table,slew_ns,load_pf,kit_ps,kit_netlist_ps,extracted_ps";
}

std::string kit_runs_csv(const std::vector<KitRun>& runs) {
  std::ostringstream o;
  o << kHeader << "\n";
  char b[256];
  for (const auto& r : runs) {
    std::snprintf(b, sizeof b, ",%.6g,%.6g,%.6g,%.6g,%.6g\n", r.slew_ns, r.load_pf, r.kit_ps, r.kit_netlist_ps,
                  r.extracted_ps);
    o << r.cell << "," << r.arc << "," << r.table << b;
  }
  return o.str();
}

std::vector<KitRun> read_kit_runs_csv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw BenchError("cannot read " + path);
  std::string line;
  if (!read_csv_line(f, line) || line != kHeader) throw BenchError(path + ":1: not the kit runs' header");
  std::vector<KitRun> out;
  for (int n = 2; read_csv_line(f, line); ++n) {
    std::string where = path + ":" + std::to_string(n) + ": ";
    auto v = csv_fields(line);
    if (v.size() != 8) throw BenchError(where + "not 8 fields");
    KitRun r{v[0], v[1], v[2]};
    double* numbers[] = {&r.slew_ns, &r.load_pf, &r.kit_ps, &r.kit_netlist_ps, &r.extracted_ps};
    for (int k = 0; k < 5; ++k) *numbers[k] = csv_number(v[3 + k], where);
    out.push_back(r);
  }
  if (out.empty()) throw BenchError(path + ": no run");
  return out;
}

}  // namespace uvix::validate
