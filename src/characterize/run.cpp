#include "characterize/run.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>

#include "characterize/worker.h"
#include "measure/edges.h"
#include "spice/models.h"
#include "uvix_version.h"

namespace uvix::characterize {

using nlohmann::json;

CharacterizeError::CharacterizeError(std::vector<PointFailure> f)
    : std::runtime_error("characterisation failed at " + std::to_string(f.size()) + " point(s)"), failures(std::move(f)) {}

std::string Options::options_line() const {
  char b[160];
  std::snprintf(b, sizeof b, ".option noinit klu method=%s reltol=%.3g chgtol=1e-16 trtol=1 abstol=1e-13",
                method.c_str(), reltol);
  return b;
}

double timing_capacitance(const std::vector<std::pair<double, double>>& by_slew, double slew_most) {
  double sum = 0;
  int n = 0;
  for (const auto& [slew, c] : by_slew)
    if (slew <= slew_most) {
      if (!(c > 0) || !std::isfinite(c)) throw std::runtime_error("a window capacitance is not a positive number");
      sum += c;
      ++n;
    }
  if (!n) throw std::runtime_error("no window capacitance at an index slew up to " + std::to_string(slew_most * 1e9) + " ns");
  return sum / n;
}

Options converged(Options opt) {
  opt.reltol /= 10;
  opt.edge_steps *= 4;
  return opt;
}

namespace {

std::vector<double> geometric(double a, double b, int n) {
  std::vector<double> v;
  for (int i = 0; i < n; ++i) {
    double x = n == 1 ? a : a * std::pow(b / a, double(i) / (n - 1));
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.4g", x);  // index values that read back exactly
    v.push_back(std::stod(buf));
  }
  return v;
}

}  // namespace

std::string circuit_text(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net,
                         const Options& opt) {
  return circuit(cell, h, net, opt, make_fixture(cell, h, net), spice::corner_section(opt.model_lib, h.process));
}

std::vector<json> measure_points(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net,
                                 const Options& opt, const std::vector<PointRequest>& points, Progress* progress) {
  Worker w(cell, h, net, opt);
  if (progress) progress->next_worker();
  std::vector<json> out;
  for (const auto& r : points) {
    Event e = w.event(r.input, r.input_rise, r.side);
    json p;
    try {
      double settle = r.settle_guess > 0 ? r.settle_guess : 1e-9;
      p = w.evaluate(e, w.point(e, r.slew, r.load, settle, r.edge_guess), r.slew, r.load);
    } catch (const PointError& err) {
      throw CharacterizeError({{cell.name, e.id + "@slew=" + num(r.slew) + ",load=" + num(r.load), err.what()}});
    }
    p["event"] = e.id;
    p["output_rise"] = e.out_rise;
    out.push_back(p);
    if (progress) progress->point(w.runs(), w.cached());
  }
  if (!out.empty()) {
    out.back()["runs"] = w.runs();
    out.back()["cached"] = w.cached();
  }
  return out;
}

json characterize(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt,
                  std::ostream* progress_out) {
  Worker w(cell, h, net, opt);
  std::vector<PointFailure> failures;
  auto fail = [&](const std::string& point, const std::string& why) {
    failures.push_back({cell.name, point, why});
    std::cerr << "uvix: " << cell.name << " " << h.corner << " point " << point << ": " << why << "\n";
    if (static_cast<int>(failures.size()) >= opt.max_failures) throw CharacterizeError(failures);
  };

  std::vector<Event> events = w.events();

  json out;
  out["cell"] = cell.name;
  out["corner"] = h.corner;
  out["process"] = h.process;
  out["vdd"] = w.fixture().vdd;
  out["temperature"] = w.fixture().temp;
  out["measure_version"] = UVIX_MEASURE_VERSION;
  out["thresholds"] = liberty::to_json(h)["thresholds"];
  out["slews"] = opt.slews;
  if (opt.slews.size() < 2) throw std::runtime_error("the slew index needs two points or more");
  double s_max = opt.slews.back();
  double t_max = h.default_max_transition * h.time_scale;

  // Sizing: the load at which the slowest output edge reaches max_transition at the largest slew.
  json sizing = json::array();
  auto transition_at = [&](double load) {
    double worst = 0;
    for (const auto& e : events) {
      json p = w.evaluate(e, w.point(e, s_max, load, 4e-9, 0), s_max, load);
      worst = std::max(worst, p.at("transition").get<double>());
      sizing.push_back({{"event", e.id}, {"slew", s_max}, {"load", load}, {"transition", p.at("transition")}});
    }
    return worst;
  };
  double l_max = 0;
  try {
    double la = opt.sizing_loads[0], lb = opt.sizing_loads[1];
    double ta = transition_at(la), tb = transition_at(lb);
    for (int it = 0; it < 3; ++it) {  // secant steps on the nearly straight transition-load line
      double l = lb + (t_max - tb) * (lb - la) / (tb - ta);
      if (!(l > 0)) throw PointError("output transition does not grow with load");
      char buf[32];
      std::snprintf(buf, sizeof buf, "%.3g", l);
      l = std::stod(buf);
      if (l == lb) break;
      la = lb, ta = tb;
      lb = l, tb = transition_at(l);
    }
    l_max = lb;
    // Rounded to three figures: step down until the slowest edge stays within max_transition.
    for (int it = 0; tb > t_max && it < 10; ++it) {
      lb = lb * 0.99;
      char buf[32];
      std::snprintf(buf, sizeof buf, "%.3g", lb);
      lb = std::stod(buf);
      tb = transition_at(lb);
      l_max = lb;
    }
    if (tb > t_max) throw PointError("no load keeps the output transition within max_transition");
  } catch (const PointError& e) {
    fail("sizing", e.what());
    throw CharacterizeError(failures);
  }
  out["sizing"] = sizing;
  std::vector<double> loads = geometric(opt.load_min, l_max, opt.load_count);
  loads.back() = l_max;
  out["loads"] = loads;

  std::ostringstream quiet;
  Progress progress(progress_out ? *progress_out : quiet, cell.name + " " + h.corner,
                    static_cast<long>(events.size() * opt.slews.size() * loads.size()));
  json evs = json::array();
  for (const auto& e : events) {
    json je = {{"id", e.id},       {"input", e.input}, {"output", e.output},  {"input_rise", e.in_rise},
               {"output_rise", e.out_rise}, {"when", e.when}, {"side", e.side}};
    json rows = json::array();
    std::vector<double> settle(loads.size(), 0.5e-9), edge(loads.size(), 0);
    for (size_t i = 0; i < opt.slews.size(); ++i) {
      json row = json::array();
      for (size_t j = 0; j < loads.size(); ++j) {
        std::string pid = e.id + "@slew=" + num(opt.slews[i]) + ",load=" + num(loads[j]);
        try {
          json rec = w.point(e, opt.slews[i], loads[j], settle[j], edge[j]);
          json p = w.evaluate(e, rec, opt.slews[i], loads[j]);
          // The next guess of the time to settle after the ramp: an exponential tail reaches the
          // settling bound about 5.5 transitions past the slew threshold.
          settle[j] = p.at("delay").get<double>() + 8 * p.at("transition").get<double>();
          // The output edge of the same load one slew down guesses the step.
          edge[j] = measure::ramp_time(h.thresholds, p.at("transition").get<double>(), e.out_rise);
          if (j + 1 < loads.size() && i == 0) {
            settle[j + 1] = settle[j] * loads[j + 1] / loads[j];
            edge[j + 1] = edge[j] * loads[j + 1] / loads[j];
          }
          row.push_back(p);
        } catch (const PointError& err) {
          fail(pid, err.what());
          row.push_back(nullptr);
        } catch (const spice::FatalExit& err) {
          std::cerr << "uvix: " << cell.name << " " << h.corner << " point " << pid << ": " << err.what() << "\n";
          throw;
        } catch (const liberty::SemanticError& err) {
          fail(pid, err.what());
          row.push_back(nullptr);
        }
        progress.point(w.runs(), w.cached());
      }
      rows.push_back(row);
    }
    je["points"] = rows;
    evs.push_back(je);
  }
  out["events"] = evs;

  // Pin capacitance (Measurement method, section Pin capacitance). For timing, each edge apart: the
  // charge that the pin's source gives between the pin's slew thresholds over the voltage between
  // them, into the lightest load, averaged over the index slews up to pin_cap_slew_most and the
  // events of that edge. For power: the charge over the whole swing, a state function of the two DC
  // states, from the first point of each event.
  json caps = json::object();
  for (const auto& in : cell.inputs()) {
    std::vector<std::pair<double, double>> window[2];
    double swing = 0;
    int n_swing = 0;
    bool missing = false;
    for (size_t k = 0; k < events.size(); ++k) {
      if (events[k].input != in) continue;
      int r = events[k].in_rise ? 0 : 1;
      for (size_t i = 0; i < opt.slews.size(); ++i) {
        const json& p = evs[k]["points"][i][0];
        if (opt.slews[i] > opt.pin_cap_slew_most) continue;
        if (p.is_null()) {
          missing = true;
          continue;
        }
        window[r].push_back({opt.slews[i], std::fabs(p.at("q_pin_window").get<double>()) / p.at("pin_window_volts").get<double>()});
        if (i == 0) {
          swing += std::fabs(p.at("q_pin").get<double>()) / w.fixture().vdd;
          ++n_swing;
        }
      }
    }
    if (missing) {
      fail("capacitance " + in, "a point of its window failed");
      continue;
    }
    try {
      caps[in] = {{"rise", timing_capacitance(window[0], opt.pin_cap_slew_most)},
                  {"fall", timing_capacitance(window[1], opt.pin_cap_slew_most)},
                  {"swing", swing / n_swing}};
    } catch (const std::runtime_error& e) {
      fail("capacitance " + in, e.what());
    }
  }
  out["pin_capacitance"] = caps;

  // Leakage: every full input state, all sources (supplies and the pins' own) at the small gmin.
  json leak = json::array();
  for (const auto& s : cell.input_states()) {
    try {
      auto op = w.dc(s, true);
      double p = 0;
      for (const auto& sup : w.fixture().supplies) p -= sup.volts * op.at(sup.vec);
      for (const auto& in : w.fixture().inputs) p -= (s.at(in) ? w.fixture().vdd : 0.0) * op.at(Fixture::pin_source(in) + "#branch");
      leak.push_back({{"when", cell.when_of(s)}, {"state", s}, {"power", p}});
    } catch (const PointError& err) {
      fail("leakage " + cell.when_of(s), err.what());
    }
  }
  out["leakage"] = leak;

  json maxcap = json::object(), maxtran = json::object();
  for (const auto& o : cell.outputs()) {
    maxcap[o] = l_max;
    double worst = 0;
    for (size_t k = 0; k < events.size(); ++k)
      if (events[k].output == o)
        for (const auto& row : evs[k]["points"])
          for (const auto& p : row)
            if (!p.is_null()) worst = std::max(worst, p.at("transition").get<double>());
    maxtran[o] = worst;
  }
  out["max_capacitance"] = maxcap;
  out["max_transition"] = maxtran;
  out["runs"] = w.runs();
  out["cached"] = w.cached();
  out["ngspice"] = w.version();
  if (!failures.empty()) throw CharacterizeError(failures);
  return out;
}

}  // namespace uvix::characterize
