#include "validate/unseen.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <ostream>
#include <sstream>

#include "measure/edges.h"
#include "validate/csv.h"

namespace uvix::validate {

using liberty::Node;
using nlohmann::json;

namespace {

const char* const kTables[] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                               "fall_power"};

// The group of this arc and side state: the one whose `when` is the state's, else the one without.
const Node& arc_group(const Node& pin, const std::string& type, const characterize::Arc& arc,
                      const std::string& when, const std::string& where) {
  const Node* plain = nullptr;
  const Node* exact = nullptr;
  for (const Node* g : pin.groups(type)) {
    if (g->attr_text("related_pin") != arc.related_pin) continue;
    if (type == "timing" && g->attr_text("timing_type", "combinational") != arc.timing_type) continue;
    std::string w = g->attr_text("when");
    if (w.empty()) {
      if (plain) throw BenchError(where + ": two " + type + " groups of related_pin " + arc.related_pin + " without when");
      plain = g;
    } else if (!when.empty() && w == when) {
      exact = g;
    }
  }
  if (exact) return *exact;
  if (plain) return *plain;
  throw BenchError(where + ": no " + type + " group of related_pin " + arc.related_pin +
                   (when.empty() ? std::string() : " for when " + when));
}

const Node& table_group(const Node& group, const std::string& name, const std::string& where) {
  const Node* t = group.find(name);
  if (!t || !t->is_group()) throw BenchError(where + ": no " + name + " table");
  return *t;
}

// Every index value of every delay, slew and power table of the cell.
void grid_of(const Node& node, const Node& library, std::vector<double>& slews, std::vector<double>& loads) {
  for (const auto& c : node.children) {
    if (!c.is_group()) continue;
    bool table = false;
    for (const char* n : kTables) table |= c.name == n;
    if (table) {
      Table t = read_table(c, library);
      slews.insert(slews.end(), t.slews.begin(), t.slews.end());
      loads.insert(loads.end(), t.loads.begin(), t.loads.end());
    } else {
      grid_of(c, library, slews, loads);
    }
  }
}

double need(const json& run, const char* field) {
  auto it = run.find(field);
  if (it == run.end() || !it->is_number()) throw BenchError(std::string("a run has no ") + field);
  return it->get<double>();
}

std::string fmt(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.9g", x);
  return b;
}

}  // namespace

std::vector<Case> plan_cell(const Node& library, const Node& cell_group, const characterize::Cell& structure,
                            std::uint64_t seed, int count, const std::vector<double>& avoid_slews) {
  std::string cell = cell_group.group_name();
  if (cell != structure.name) throw BenchError("the written cell " + cell + " is not " + structure.name);
  std::vector<double> grid_slews, grid_loads;
  grid_of(cell_group, library, grid_slews, grid_loads);
  grid_slews.insert(grid_slews.end(), avoid_slews.begin(), avoid_slews.end());

  std::vector<Case> cases;
  for (const auto& arc : structure.arcs) {
    const Node* pin = cell_group.find_group("pin", arc.output);
    if (!pin) throw BenchError(cell + ": no pin " + arc.output);
    for (const auto& state : arc.states) {
      std::string where = cell + " " + arc.related_pin + "->" + arc.output + (state.when.empty() ? "" : " when " + state.when);
      const Node& timing = arc_group(*pin, "timing", arc, state.when, where);
      const Node& power = arc_group(*pin, "internal_power", arc, state.when, where);
      for (bool input_rise : {true, false}) {
        std::map<std::string, bool> before = state.values, after = state.values;
        before[arc.related_pin] = !input_rise;
        after[arc.related_pin] = input_rise;
        bool from = structure.output_value(arc.output, before), to = structure.output_value(arc.output, after);
        if (from == to) continue;

        Case c;
        c.cell = cell;
        c.input = arc.related_pin;
        c.output = arc.output;
        c.when = state.when;
        c.side = state.values;
        c.input_rise = input_rise;
        c.output_rise = to;
        std::string e = to ? "rise" : "fall";
        c.delay = read_table(table_group(timing, "cell_" + e, where), library);
        c.transition = read_table(table_group(timing, e + "_transition", where), library);
        c.energy = read_table(table_group(power, e + "_power", where), library);
        c.power = power;

        // Points inside every table of the case.
        double s0 = std::max({c.delay.slews.front(), c.transition.slews.front(), c.energy.slews.front()});
        double s1 = std::min({c.delay.slews.back(), c.transition.slews.back(), c.energy.slews.back()});
        double l0 = std::max({c.delay.loads.front(), c.transition.loads.front(), c.energy.loads.front()});
        double l1 = std::min({c.delay.loads.back(), c.transition.loads.back(), c.energy.loads.back()});
        std::vector<double> slews, loads;
        for (double s : c.delay.slews)
          if (s >= s0 && s <= s1) slews.push_back(s);
        for (double l : c.delay.loads)
          if (l >= l0 && l <= l1) loads.push_back(l);
        if (slews.size() < 2 || loads.size() < 2 || slews.front() != s0 || slews.back() != s1 ||
            loads.front() != l0 || loads.back() != l1)
          throw BenchError(where + ": the delay, slew and power tables of the " + e + " edge span different ranges");
        c.points = draw_points(slews, loads, grid_slews, grid_loads, seed, where + " " + e, count);
        cases.push_back(std::move(c));
      }
    }
  }
  if (cases.empty()) throw BenchError(cell + ": no arc to judge");
  return cases;
}

std::vector<Comparison> judge_case(const Case& c, const liberty::HeaderFacts& units, const std::vector<json>& runs,
                                   const Bar& bar) {
  if (runs.size() != c.points.size())
    throw BenchError(c.cell + " " + c.arc() + " " + c.edge() + ": " + std::to_string(runs.size()) + " runs for " +
                     std::to_string(c.points.size()) + " points");
  std::optional<std::pair<model::Shapes, model::EventModel>> record;
  if (c.power.find("uvix_ds_choice")) record = case_model(c, units);

  std::vector<Comparison> out;
  for (size_t k = 0; k < runs.size(); ++k) {
    const Point& p = c.points[k];
    const json& r = runs[k];
    auto rise = r.find("output_rise");
    if (rise == r.end() || !rise->is_boolean()) throw BenchError("a run has no output_rise");
    if (rise->get<bool>() != c.output_rise)
      throw BenchError(c.cell + " " + c.arc() + ": a run of the output " + (c.output_rise ? "fall" : "rise") +
                       " was offered for the " + c.edge() + " tables");
    auto keep = [&](Comparison x) {
      x.cell = c.cell;
      x.arc = c.arc();
      x.when = c.when;
      x.edge = c.edge();
      x.slew = p.slew;
      x.load = p.load;
      x.kind = p.kind;
      out.push_back(x);
    };
    auto add = [&](Figure f, const Table& t, double scale, const char* field) {
      keep(compare(f, t.at(p.slew, p.load) * scale, need(r, field), bar));
    };
    add(Figure::Energy, c.energy, units.energy_scale(), "energy");
    add(Figure::Delay, c.delay, units.time_scale, "delay");
    add(Figure::Slew, c.transition, units.time_scale, "transition");

    // The model's crowbar, read back from the library
    if (record) {
      const auto& [shapes, event] = *record;
      double modelled = model::predict(shapes, event, p.slew * units.time_scale, p.load * units.cap_scale).q_xc;
      keep(compare(Figure::Crowbar, event.vdd * modelled, event.vdd * need(r, "q_xc"), bar));
    }
  }
  return out;
}

std::pair<model::Shapes, model::EventModel> case_model(const Case& c, const liberty::HeaderFacts& units) {
  try {
    return model::read_attributes(c.power, c.output_rise, {units.time_scale, units.cap_scale, units.nom_voltage});
  } catch (const model::ModelError& e) {
    throw BenchError(c.cell + " " + c.arc() + " " + c.edge() + ": the model's attributes: " + e.what());
  }
}

std::vector<json> direct_runs(const std::vector<Case>& cases, const characterize::Cell& structure,
                              const liberty::HeaderFacts& units, const spice::Netlist& net,
                              const characterize::Options& run, int* runs, int* cached, const std::string& what,
                              std::ostream* progress_out) {
  std::vector<characterize::PointRequest> requests;
  for (const auto& c : cases)
    for (const auto& p : c.points) {
      characterize::PointRequest r;
      r.input = c.input;
      r.input_rise = c.input_rise;
      r.side = c.side;
      r.slew = p.slew * units.time_scale;
      r.load = p.load * units.cap_scale;
      // Guesses from the table itself, as characterisation takes them from the neighbouring point
      double transition = c.transition.at(p.slew, p.load) * units.time_scale;
      r.edge_guess = measure::ramp_time(units.thresholds, transition, c.output_rise);
      r.settle_guess = c.delay.at(p.slew, p.load) * units.time_scale + 8 * transition;
      requests.push_back(r);
    }
  std::ostringstream quiet;
  characterize::Progress progress(progress_out ? *progress_out : quiet, structure.name + " " + units.corner + " " + what,
                                  static_cast<long>(requests.size()));
  std::vector<json> results;
  try {
    results = characterize::measure_points(structure, units, net, characterize::converged(run), requests, &progress);
  } catch (const characterize::CharacterizeError& e) {
    std::string why = e.failures.empty() ? e.what() : e.failures[0].point + ": " + e.failures[0].reason;
    throw RunFailed(structure.name + ": a direct run failed (" + why + ")");
  }
  if (runs && !results.empty()) *runs = results.back().value("runs", 0);
  if (cached && !results.empty()) *cached = results.back().value("cached", 0);
  return results;
}

std::vector<Comparison> run_cell(const std::vector<Case>& cases, const characterize::Cell& structure,
                                 const liberty::HeaderFacts& units, const spice::Netlist& net,
                                 const characterize::Options& run, const Bar& bar, int* runs, int* cached,
                                 std::vector<json>* direct, std::ostream* progress) {
  std::vector<json> results = direct_runs(cases, structure, units, net, run, runs, cached, "unseen points", progress);
  if (direct) *direct = results;

  std::vector<Comparison> out;
  size_t k = 0;
  for (const auto& c : cases) {
    std::vector<json> mine(results.begin() + k, results.begin() + k + c.points.size());
    k += c.points.size();
    auto got = judge_case(c, units, mine, bar);
    out.insert(out.end(), got.begin(), got.end());
  }
  return out;
}

// ---- Ratio gates

std::string RatioGate::name() const {
  return std::string(model::contributor_name(contributor)) + " " + cell + " " + arc + (when.empty() ? "" : " when " + when) +
         " " + edge;
}

std::vector<RatioGate> plan_ratio(const std::vector<Case>& cases, const json& measure, const liberty::HeaderFacts& units) {
  auto field = [](const json& j, const char* key, const std::string& where) -> const json& {
    auto it = j.find(key);
    if (it == j.end()) throw BenchError(where + " has no " + key);
    return *it;
  };
  std::vector<double> slews, loads;
  try {
    slews = field(measure, "slews", "the measurement record").get<std::vector<double>>();
    loads = field(measure, "loads", "the measurement record").get<std::vector<double>>();
  } catch (const json::exception&) {
    throw BenchError("the measurement record's slews or loads are not numbers");
  }

  std::vector<RatioGate> gates;
  for (const Case& c : cases) {
    std::string where = c.cell + " " + c.arc() + (c.when.empty() ? "" : " when " + c.when) + " " + c.edge();
    if (measure.value("cell", "") != c.cell) throw BenchError(where + ": the measurement record is of another cell");
    const json* event = nullptr;
    for (const json& e : field(measure, "events", "the measurement record")) {
      if (e.value("input", "") != c.input || e.value("output", "") != c.output || e.value("when", "") != c.when ||
          e.value("input_rise", !c.input_rise) != c.input_rise)
        continue;
      if (event) throw BenchError(where + ": the measurement record holds the event twice");
      event = &e;
    }
    if (!event) throw BenchError(where + ": the measurement record has no such event");

    for (model::Contributor contributor : {model::Contributor::Crowbar, model::Contributor::Miller}) {
      const char* key = contributor == model::Contributor::Crowbar ? "q_xc" : "q_m";
      std::vector<std::vector<double>> values;
      const json& points = field(*event, "points", where);
      for (const json& row : points) {
        std::vector<double> r;
        for (const json& p : row) {
          auto it = p.find(key);
          if (it == p.end() || !it->is_number()) throw BenchError(where + ": a measured point has no " + key);
          r.push_back(it->get<double>());
        }
        values.push_back(std::move(r));
      }
      RatioGate g;
      g.cell = c.cell;
      g.arc = c.arc();
      g.when = c.when;
      g.edge = c.edge();
      g.contributor = contributor;
      g.table_greatest = table_greatest(values);
      for (const RatioPoint& p : ratio_points(slews, loads, values))
        g.points.push_back({round4(p.slew / units.time_scale), round4(p.load / units.cap_scale), "ratio"});
      gates.push_back(std::move(g));
    }
  }
  return gates;
}

void run_ratio(std::vector<RatioGate>& gates, const std::vector<Case>& cases, const characterize::Cell& structure,
               const liberty::HeaderFacts& units, const spice::Netlist& net, const characterize::Options& run,
               int* runs, int* cached, std::ostream* progress) {
  // The applicable gates' points as cases of their own, so that each run has its case's guesses.
  std::vector<Case> planned;
  std::vector<RatioGate*> owners;
  for (RatioGate& g : gates) {
    if (g.table_greatest < kRatioApplicable) {
      g.verdict.status = RatioStatus::NotApplicable;
      g.verdict.table_greatest = g.table_greatest;
      g.verdict.reason = "the table's greatest charge is under " + fmt(kRatioApplicable * 1e15) + " fC";
      continue;
    }
    const Case* c = nullptr;
    for (const Case& x : cases)
      if (x.cell == g.cell && x.arc() == g.arc && x.when == g.when && x.edge() == g.edge) c = &x;
    if (!c) throw BenchError(g.name() + ": no case");
    Case copy = *c;
    copy.points = g.points;
    planned.push_back(std::move(copy));
    owners.push_back(&g);
  }
  if (planned.empty()) return;

  std::vector<json> results = direct_runs(planned, structure, units, net, run, runs, cached, "ratio-gate points", progress);
  size_t k = 0;
  for (size_t i = 0; i < planned.size(); ++i) {
    RatioGate& g = *owners[i];
    auto [shapes, event] = case_model(planned[i], units);
    for (const Point& p : g.points) {
      const json& r = results.at(k++);
      model::Charges q = model::predict(shapes, event, p.slew * units.time_scale, p.load * units.cap_scale);
      bool crowbar = g.contributor == model::Contributor::Crowbar;
      g.simulated.push_back(need(r, crowbar ? "q_xc" : "q_m"));
      g.modelled.push_back(crowbar ? q.q_xc : q.q_m);
    }
    g.verdict = judge_ratio(g.table_greatest, g.simulated, g.modelled);
  }
}

namespace {

std::string figure_key(const std::string& text) {
  std::string out;
  for (char ch : text) out += std::isalnum(static_cast<unsigned char>(ch)) ? ch : '_';
  return out;
}

}  // namespace

void print_ratio(std::ostream& out, const std::vector<RatioGate>& gates, const std::string& suffix) {
  for (model::Contributor contributor : {model::Contributor::Crowbar, model::Contributor::Miller}) {
    std::string name = std::string(model::contributor_name(contributor)) + "_ratio";
    int fails = 0, judged = 0, not_applicable = 0;
    double low = HUGE_VAL, high = -HUGE_VAL;
    for (const RatioGate& g : gates) {
      if (g.contributor != contributor) continue;
      if (g.verdict.status == RatioStatus::NotApplicable) {
        ++not_applicable;
        if (suffix.empty())
          out << name << "_greatest_fc_" << figure_key(g.cell + "_" + g.arc + "_" + g.when + "_" + g.edge) << " = "
              << fmt(g.table_greatest * 1e15) << "\n";
        continue;
      }
      ++judged;
      if (g.verdict.status == RatioStatus::Fail) ++fails;
      if (g.verdict.ratio > 0) {
        low = std::min(low, g.verdict.ratio);
        high = std::max(high, g.verdict.ratio);
      }
    }
    out << name << "_fails" << suffix << " = " << fails << "\n";
    out << name << "_judged" << suffix << " = " << judged << "\n";
    out << name << "_not_applicable" << suffix << " = " << not_applicable << "\n";
    if (low <= high) {
      out << name << "_low" << suffix << " = " << fmt(low) << "\n";
      out << name << "_high" << suffix << " = " << fmt(high) << "\n";
    }
  }
  if (suffix.empty()) {
    out << "ratio_bar_low = " << kRatioLow << "\n";
    out << "ratio_bar_high = " << kRatioHigh << "\n";
    out << "ratio_peak_share = " << kRatioPeakShare << "\n";
    out << "ratio_applicable_fc = " << kRatioApplicable * 1e15 << "\n";
    out << "ratio_min_points = " << kRatioMinPoints << "\n";
  }
}

std::string status_row(const std::string& corner, const std::string& cell, const std::vector<Comparison>& got,
                       const std::vector<RatioGate>& gates, const std::string& time_unit, const std::string& cap_unit) {
  int fails = 0;
  std::string notes;
  for (const RatioGate& g : gates) {
    if (g.cell != cell) continue;
    if (g.verdict.status == RatioStatus::Fail) {
      ++fails;
      notes += "; " + g.name() + " ratio gate fails: " + g.verdict.reason;
    } else if (g.verdict.status == RatioStatus::NotApplicable) {
      notes += "; " + g.name() + " ratio not applicable, table greatest " + fmt(g.table_greatest * 1e15) + " fC";
    }
  }
  return status_row(corner, cell, got, time_unit, cap_unit, fails, notes);
}

void write_ratio_csv(std::ostream& out, const std::vector<RatioGate>& gates, bool header) {
  if (header) out << "cell,arc,when,edge,contributor,status,ratio,table_greatest_fc,set_greatest_fc,points,reason\n";
  for (const RatioGate& g : gates) {
    std::string reason = g.verdict.reason;
    for (char& ch : reason)
      if (ch == ',') ch = ';';
    out << g.cell << "," << g.arc << "," << g.when << "," << g.edge << "," << model::contributor_name(g.contributor)
        << "," << ratio_status_name(g.verdict.status) << "," << fmt(g.verdict.ratio) << "," << fmt(g.table_greatest * 1e15)
        << "," << fmt(g.verdict.set_greatest * 1e15) << "," << g.points.size() << "," << reason << "\n";
  }
}

std::vector<RatioRow> read_ratio_csv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw BenchError("cannot read " + path);
  std::string line;
  if (!read_csv_line(f, line) ||
      line != "cell,arc,when,edge,contributor,status,ratio,table_greatest_fc,set_greatest_fc,points,reason")
    throw BenchError(path + ": not a ratio-gate CSV");
  std::vector<RatioRow> out;
  int n = 1;
  while (read_csv_line(f, line)) {
    ++n;
    std::vector<std::string> v = csv_fields(line);
    std::string at = path + ":" + std::to_string(n);
    if (v.size() != 11) throw BenchError(at + ": " + std::to_string(v.size()) + " fields, not 11");
    RatioRow r{v[0], v[1], v[2], v[3], v[4], v[5], v[10]};
    if (r.edge != "rise" && r.edge != "fall") throw BenchError(at + ": edge " + r.edge);
    if (r.contributor != "crowbar" && r.contributor != "miller") throw BenchError(at + ": contributor " + r.contributor);
    if (r.status != "pass" && r.status != "fail" && r.status != "n/a") throw BenchError(at + ": status " + r.status);
    r.ratio = csv_number(v[6], at + ": ");
    r.table_greatest = csv_number(v[7], at + ": ") * 1e-15;
    r.set_greatest = csv_number(v[8], at + ": ") * 1e-15;
    double points = csv_number(v[9], at + ": ");
    if (points < 0 || points != std::floor(points)) throw BenchError(at + ": points " + v[9]);
    r.points = static_cast<int>(points);
    out.push_back(r);
  }
  if (out.empty()) throw BenchError(path + ": no gate");
  return out;
}

// Energies in fJ, times in ps: the units of the bar.
void write_csv(std::ostream& out, const std::vector<Comparison>& all) {
  out << "cell,arc,when,edge,figure,kind,slew,load,table,simulated,allowed,unit,share\n";
  for (const auto& c : all) {
    bool energy = is_energy(c.figure);
    double scale = energy ? 1e15 : 1e12;
    out << c.cell << "," << c.arc << "," << c.when << "," << c.edge << "," << figure_name(c.figure) << "," << c.kind
        << "," << fmt(c.slew) << "," << fmt(c.load) << "," << fmt(c.table * scale) << "," << fmt(c.simulated * scale)
        << "," << fmt(c.allowed * scale) << "," << (energy ? "fJ" : "ps") << "," << fmt(c.share()) << "\n";
  }
}

void write_runs_csv(std::ostream& out, const std::vector<Case>& cases, const std::vector<json>& direct, bool header) {
  if (header) out << "cell,event,arc,when,edge,kind,slew,load,vdd,q_xc,q_xc_window,q_m,q_state,energy\n";
  size_t k = 0;
  for (const auto& c : cases)
    for (const auto& p : c.points) {
      if (k >= direct.size()) throw BenchError(c.cell + ": fewer direct runs than points");
      const json& r = direct[k++];
      auto id_field = r.find("event");
      if (id_field == r.end() || !id_field->is_string()) throw BenchError("a run has no event");
      std::string id = *id_field;
      out << c.cell << "," << id << "," << c.arc() << "," << c.when << "," << c.edge() << "," << p.kind << ","
          << fmt(need(r, "slew")) << "," << fmt(need(r, "load")) << "," << fmt(need(r, "vdd")) << ","
          << fmt(need(r, "q_xc")) << "," << fmt(need(r, "q_xc_window")) << "," << fmt(need(r, "q_m")) << ","
          << fmt(need(r, "q_state")) << "," << fmt(need(r, "energy")) << "\n";
    }
  if (k != direct.size()) throw BenchError("more direct runs than points");
}

std::vector<DirectRun> read_runs_csv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw BenchError("cannot read " + path);
  std::string line;
  if (!read_csv_line(f, line) || line != "cell,event,arc,when,edge,kind,slew,load,vdd,q_xc,q_xc_window,q_m,q_state,energy")
    throw BenchError(path + ": not a runs CSV of the unseen-point bench");
  std::vector<DirectRun> out;
  int n = 1;
  while (read_csv_line(f, line)) {
    ++n;
    std::vector<std::string> v = csv_fields(line);
    std::string at = path + ":" + std::to_string(n);
    if (v.size() != 14) throw BenchError(at + ": " + std::to_string(v.size()) + " fields, not 14");
    DirectRun r{v[0], v[1], v[2], v[3], v[4], v[5]};
    if (r.edge != "rise" && r.edge != "fall") throw BenchError(at + ": edge " + r.edge);
    double* numbers[] = {&r.slew, &r.load, &r.vdd, &r.q_xc, &r.q_xc_window, &r.q_m, &r.q_state, &r.energy};
    for (size_t k = 0; k < 8; ++k) *numbers[k] = csv_number(v[6 + k], at + ": field " + std::to_string(7 + k) + ": ");
    if (!(r.slew > 0 && r.load > 0 && r.vdd > 0)) throw BenchError(at + ": slew, load and vdd must be positive");
    out.push_back(r);
  }
  if (out.empty()) throw BenchError(path + ": no run");
  return out;
}

std::vector<Comparison> read_csv(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw BenchError("cannot read " + path);
  std::string line;
  if (!read_csv_line(f, line) || line != "cell,arc,when,edge,figure,kind,slew,load,table,simulated,allowed,unit,share")
    throw BenchError(path + ": not an unseen-point CSV");
  std::vector<Comparison> out;
  int n = 1;
  while (read_csv_line(f, line)) {
    ++n;
    std::vector<std::string> v = csv_fields(line);
    std::string at = path + ":" + std::to_string(n);
    if (v.size() != 13) throw BenchError(at + ": " + std::to_string(v.size()) + " fields, not 13");
    Comparison c;
    c.cell = v[0];
    c.arc = v[1];
    c.when = v[2];
    c.edge = v[3];
    if (v[4] == "energy") c.figure = Figure::Energy;
    else if (v[4] == "delay") c.figure = Figure::Delay;
    else if (v[4] == "slew") c.figure = Figure::Slew;
    else if (v[4] == "crowbar") c.figure = Figure::Crowbar;
    else throw BenchError(at + ": no figure " + v[4]);
    c.kind = v[5];
    double scale = is_energy(c.figure) ? 1e-15 : 1e-12;
    if (v[11] != (is_energy(c.figure) ? "fJ" : "ps")) throw BenchError(at + ": unit " + v[11]);
    std::string field = at + ": ";
    c.slew = csv_number(v[6], field);
    c.load = csv_number(v[7], field);
    c.table = csv_number(v[8], field) * scale;
    c.simulated = csv_number(v[9], field) * scale;
    c.allowed = csv_number(v[10], field) * scale;
    csv_number(v[12], field);
    if (!(c.allowed > 0)) throw BenchError(at + ": the allowance is not positive");
    if (c.edge != "rise" && c.edge != "fall") throw BenchError(at + ": edge " + c.edge);
    out.push_back(c);
  }
  if (out.empty()) throw BenchError(path + ": no comparison");
  return out;
}

}  // namespace uvix::validate
