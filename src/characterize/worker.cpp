#include "characterize/worker.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include "measure/edges.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "uvix_version.h"

namespace uvix::characterize {

namespace {

std::string ngspice_library() {
  for (const char* p : {"/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
                        "/usr/lib/libngspice.so.0"})
    if (std::filesystem::exists(p)) return std::filesystem::canonical(p).string();
  throw std::runtime_error("libngspice.so.0 is not installed");
}

}  // namespace

json trace_json(const measure::Trace& t) {
  json j;
  j["points"] = t.points;
  j["t_start"] = t.t_start;
  j["t_end"] = t.t_end;
  json c = json::array();
  for (double x : t.cross) c.push_back(std::isnan(x) ? json(nullptr) : json(x));
  j["cross"] = c;
  j["cross_count"] = t.cross_count;
  j["integral"] = t.integral;
  j["start"] = t.start;
  j["end"] = t.end;
  j["least"] = t.least;
  j["greatest"] = t.greatest;
  j["at_check"] = t.at_check;
  j["integral_at_cross"] = t.integral_at_cross;
  return j;
}

measure::Trace trace_from(const json& j) {
  measure::Trace t;
  t.points = j.at("points");
  t.t_start = j.at("t_start");
  t.t_end = j.at("t_end");
  for (const auto& c : j.at("cross")) t.cross.push_back(c.is_null() ? std::nan("") : c.get<double>());
  t.cross_count = j.at("cross_count").get<std::vector<int>>();
  t.integral = j.at("integral").get<std::map<std::string, double>>();
  t.start = j.at("start").get<std::map<std::string, double>>();
  t.end = j.at("end").get<std::map<std::string, double>>();
  t.least = j.at("least").get<std::map<std::string, double>>();
  t.greatest = j.at("greatest").get<std::map<std::string, double>>();
  t.at_check = j.at("at_check").get<std::map<std::string, double>>();
  t.integral_at_cross = j.at("integral_at_cross").get<std::vector<std::map<std::string, double>>>();
  return t;
}

Worker::Worker(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt)
    : cell_(cell), h_(h), th_(h.thresholds), net_(net), opt_(opt), f_(make_fixture(cell, h, net)), cache_(opt.cache_dir) {
  // The corner's model section is read once a worker: for the circuit and for its identity.
  const auto section = spice::corner_section(opt.model_lib, h.process);
  circuit_ = circuit(cell, h, net, opt, f_, section);
  // The key names the netlist by its text, never by its path, so that a copy of the tree in another
  // folder finds the same records (design review U1).
  Options keyed = opt;
  keyed.netlist_path = "sha256:" + spice::sha256_file(opt.netlist_path);
  keyed_circuit_ = circuit(cell, h, net, keyed, f_, section);
  identity_ = run_identity(spice::models_identity(section), spice::sha256_file(ngspice_library()),
                           UVIX_MEASURE_VERSION, opt, th_);
}

std::string run_identity(const std::string& models, const std::string& ngspice, const std::string& measure_version,
                         const Options& opt, const liberty::Thresholds& th) {
  std::string id = "models " + models + "\nngspice " + ngspice + "\nmeasure " + measure_version + "\nsettle " +
                   num(opt.settle_volts) + " " + num(opt.settle_charge) + " " + std::to_string(opt.max_doublings) +
                   "\n";
  // The probe's levels come from the thresholds, which no alter line holds.
  id += "thresholds";
  for (double x : {th.input_rise, th.input_fall, th.output_rise, th.output_fall, th.lower_rise, th.upper_rise,
                   th.lower_fall, th.upper_fall, th.derate})
    id += " " + num(x);
  return id + "\n";
}

std::string point_key(const std::string& keyed_circuit, const std::vector<std::string>& changes,
                      const std::string& identity) {
  std::string k = "uvix point\n" + keyed_circuit + "\n--\n";
  for (const auto& c : changes) k += c + "\n";
  return spice::sha256_hex(k + "--\n" + identity);
}

Event Worker::event(const std::string& input, bool in_rise, const std::map<std::string, bool>& side) const {
  Event e;
  e.input = input;
  e.in_rise = in_rise;
  e.side = side;
  e.when = cell_.when_of(side);
  // The output that this input moves in this state.
  for (const auto& a : cell_.arcs)
    if (a.related_pin == input) {
      auto lo = side, hi = side;
      lo[input] = false;
      hi[input] = true;
      if (cell_.output_value(a.output, lo) != cell_.output_value(a.output, hi)) {
        e.output = a.output;
        e.out_rise = cell_.output_value(a.output, e.after());
      }
    }
  if (e.output.empty()) throw std::runtime_error("input " + input + " moves no output in state " + e.when);
  e.id = input + (in_rise ? ":rise" : ":fall") + (e.when.empty() ? "" : ":" + e.when);
  return e;
}

std::vector<Event> Worker::events() const {
  std::vector<Event> out;
  for (const auto& a : cell_.arcs)
    for (const auto& s : a.states)
      for (bool rise : {true, false}) {
        Event e = event(a.related_pin, rise, s.values);
        bool dup = false;
        for (const auto& x : out) dup |= x.id == e.id;
        if (!dup) out.push_back(e);
      }
  return out;
}

std::map<std::string, double> Worker::dc(const std::map<std::string, bool>& state, bool leakage) {
  std::string memo_key = cell_.when_of(state) + (leakage ? "/leakage" : "");
  if (auto it = memo_.find(memo_key); it != memo_.end()) return it->second;
  auto r = dc_run(state, leakage);
  memo_[memo_key] = r;
  return r;
}

std::map<std::string, double> Worker::dc_run(const std::map<std::string, bool>& state, bool leakage) {
  std::vector<std::string> ch;
  for (const auto& p : f_.inputs) {
    std::string v = num(state.at(p) ? f_.vdd : 0.0);
    ch.push_back("alter @" + Fixture::pin_source(p) + "[pwl] = [ 0 " + v + " 1 " + v + " ]");
  }
  if (leakage) ch.push_back("option gmin=" + num(opt_.leakage_gmin));
  ch.push_back("op");
  std::string key = key_of(ch);
  if (auto r = cache_.get(key)) {
    ++cached_;
    return r->get<std::map<std::string, double>>();
  }
  ensure();
  std::map<std::string, double> out;
  try {
    for (const auto& c : ch) session_->command(c);
    for (const auto& w : f_.watched()) out[w] = session_->value(w);
  } catch (const spice::SimError& e) {
    restore(leakage);
    throw PointError(std::string("operating point: ") + e.what());
  }
  restore(leakage);
  cache_.put(key, out);
  return out;
}

json Worker::point(const Event& e, double slew, double load, double settle_guess, double edge_guess) {
  double T = measure::ramp_time(th_, slew, e.in_rise);
  double tstop = opt_.t0 + T + settle_guess;
  double edge = edge_guess > 0 ? edge_guess : T;
  auto ch0 = changes(e, slew, load, tstop, edge);
  std::string key = key_of(ch0);
  if (auto r = cache_.get(key)) {
    ++cached_;
    return *r;
  }
  auto after = dc(e.after(), false);
  ensure();
  int doublings = 0, step_runs = 0;
  for (int attempt = 0;; ++attempt) {
    auto ch = attempt == 0 ? ch0 : changes(e, slew, load, tstop, edge);
    measure::Trace tr = simulate(ch, e, tstop);
    double measured = output_edge(tr, e);
    if (measured > 0 && std::max(T, edge) > opt_.step_slack * std::max(T, measured)) {
      if (++step_runs > 2) throw PointError("the output edge still moved with the step after two runs");
      edge = measured;
      continue;
    }
    std::string why = unsettled(tr, after, e);
    if (why.empty()) {
      json rec = {{"trace", trace_json(tr)}, {"tstop", tstop}, {"doublings", doublings},
                  {"step_runs", step_runs},  {"tran", ch.back()}};
      cache_.put(key, rec);
      return rec;
    }
    if (doublings == opt_.max_doublings)
      throw PointError("never settled in " + std::to_string(doublings) + " doublings of the stop time: " + why);
    tstop = opt_.t0 + 2 * (tstop - opt_.t0);
    ++doublings;
  }
}

std::vector<StageTiming> Worker::stage_timings(const std::map<std::string, double>& before,
                                               const std::map<std::string, double>& after) const {
  auto levels = [&](const std::map<std::string, double>& op) {
    std::map<std::string, bool> high;
    for (const auto& [n, vec] : f_.node_vec) high[n] = op.at(vec) > f_.vdd / 2;
    for (const auto& n : f_.supply_nodes) high[n] = true;
    for (const auto& n : f_.ground_nodes) high[n] = false;
    return high;
  };
  auto was = levels(before), is = levels(after);
  std::vector<StageTiming> out;
  for (size_t s = 0; s < f_.stages.stages.size(); ++s) {
    const std::string& o = f_.stages.stages[s].output;
    if (was.at(o) == is.at(o)) continue;
    StageTiming t;
    t.stage = static_cast<int>(s);
    t.output = o;
    t.output_rise = is.at(o);
    for (const auto& g : measure::conducting_gates(f_.stages, t.stage, f_.stage_devices, is, t.output_rise,
                                                   f_.supply_nodes, f_.ground_nodes))
      if (was.at(g) != is.at(g)) t.gates.push_back({g, is.at(g)});
    if (t.gates.empty())
      throw PointError("stage " + std::to_string(s) + " (" + o + ") switches with no switching gate on its conducting path");
    out.push_back(t);
  }
  return out;
}

std::vector<measure::Level> Worker::stage_levels(const std::vector<StageTiming>& timings) const {
  std::vector<measure::Level> v;
  for (const auto& t : timings) {
    v.push_back({f_.node_vec.at(t.output), f_.vdd / 2, t.output_rise});
    for (const auto& [g, rise] : t.gates)
      for (double share : {0.2, 0.5, 0.8}) v.push_back({f_.node_vec.at(g), share * f_.vdd, rise});
  }
  return v;
}

double Worker::output_edge(const measure::Trace& tr, const Event& e) const {
  try {
    measure::EdgeTiming et = measure::edge_timing(tr, th_, e.out_rise);
    return measure::ramp_time(th_, et.slew, e.out_rise);
  } catch (const std::runtime_error&) {
    return 0;
  }
}

void Worker::ensure() {
  if (session_) return;
  std::filesystem::create_directories(opt_.run_dir);
  session_ = std::make_unique<spice::Session>(std::filesystem::absolute(opt_.run_dir).string());
  session_->load_circuit(spice::lines(circuit_));
}

void Worker::restore(bool leakage) {
  try {
    if (leakage) session_->command("option gmin=1e-12");
    session_->command("destroy all");
  } catch (const spice::SimError&) {
  }
}

std::string Worker::key_of(const std::vector<std::string>& ch) const { return point_key(keyed_circuit_, ch, identity_); }

std::vector<std::string> Worker::changes(const Event& e, double slew, double load, double tstop, double edge) const {
  std::vector<std::string> ch;
  double T = measure::ramp_time(th_, slew, e.in_rise);
  for (const auto& p : f_.inputs) {
    if (p == e.input) {
      std::string v0 = num(e.in_rise ? 0.0 : f_.vdd), v1 = num(e.in_rise ? f_.vdd : 0.0);
      ch.push_back("alter @" + Fixture::pin_source(p) + "[pwl] = [ 0 " + v0 + " " + num(opt_.t0) + " " + v0 + " " +
                   num(opt_.t0 + T) + " " + v1 + " 1 " + v1 + " ]");
    } else {
      std::string v = num(e.side.at(p) ? f_.vdd : 0.0);
      ch.push_back("alter @" + Fixture::pin_source(p) + "[pwl] = [ 0 " + v + " 1 " + v + " ]");
    }
  }
  for (const auto& o : f_.outputs) ch.push_back("alter " + Fixture::load_cap(o) + " = " + num(o == e.output ? load : 0));
  double tmax = std::max(T, edge) / opt_.edge_steps;
  ch.push_back("tran " + num(std::min(tmax, tstop / 1000)) + " " + num(tstop) + " 0 " + num(tmax));
  return ch;
}

measure::Trace Worker::simulate(const std::vector<std::string>& ch, const Event& e, double tstop) {
  measure::ProbeSpec spec;
  spec.t0 = opt_.t0;
  spec.levels = measure::arc_levels(th_, f_.vdd, f_.node_vec.at(e.input), e.in_rise,
                                    f_.node_vec.at(e.output), e.out_rise);
  for (const auto& l : stage_levels(stage_timings(dc(e.before(), false), dc(e.after(), false))))
    spec.levels.push_back(l);
  for (const auto& l : measure::input_window_levels(th_, f_.vdd, f_.node_vec.at(e.input), e.in_rise))
    spec.levels.push_back(l);
  for (const auto& s : f_.source_vecs()) spec.integrate.push_back(s);
  for (const auto& d : f_.devices) spec.channels.push_back(f_.channel(d));
  spec.filing = f_.filing;
  spec.watch = f_.watched();
  spec.t_check = opt_.t0 + 0.9 * (tstop - opt_.t0);
  measure::Probe probe(spec);
  session_->set_observer(&probe);
  try {
    for (const auto& c : ch) session_->command(c);
  } catch (const spice::SimError& err) {
    session_->set_observer(nullptr);
    restore(false);
    throw PointError(err.what());
  }
  session_->set_observer(nullptr);
  measure::Trace tr;
  try {
    tr = probe.finish();
  } catch (const std::runtime_error& err) {
    restore(false);
    throw PointError(err.what());
  }
  session_->command("destroy all");
  return tr;
}

}  // namespace uvix::characterize
