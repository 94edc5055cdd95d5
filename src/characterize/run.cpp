#include "characterize/run.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <memory>
#include <set>
#include <sstream>

#include "measure/charge.h"
#include "measure/edges.h"
#include "measure/trace.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/models.h"
#include "spice/ngspice.h"
#include "uvix_version.h"

namespace uvix::characterize {

using nlohmann::json;

CharacterizeError::CharacterizeError(std::vector<PointFailure> f)
    : std::runtime_error("characterisation failed at " + std::to_string(f.size()) + " point(s)"), failures(std::move(f)) {}

namespace {

using spice::lower;

std::string num(double v) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", v);
  return b;
}

// A point's own failure: printed with the cell and the point, never replaced by a value.
struct PointError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Supply {
  std::string pin, inst, vec;
  double volts = 0;
  bool power_side = true;  // VPWR, VPB: the supply side; VGND, VNB: the ground side
};

// Every name of the circuit: sources, loads, the vectors saved and what they stand for.
struct Fixture {
  double vdd = 0, temp = 0;
  std::vector<Supply> supplies;
  std::vector<std::string> inputs, outputs;  // cell pin names
  std::map<std::string, std::string> node_vec;  // netlist node -> ngspice vector (ports and inner nodes)
  std::vector<std::string> supply_nodes, ground_nodes;
  struct Device {
    std::string vec, drain, source;  // [id] vector and netlist nodes
  };
  std::vector<Device> devices;
  std::map<std::string, double> supply_volts;  // netlist node of each pg_pin -> its voltage

  // The probe's view of a channel: node vectors, or the supply's constant voltage.
  measure::Channel channel(const Device& d) const {
    measure::Channel c;
    c.id = d.vec;
    if (supply_volts.count(d.drain)) c.drain_volts = supply_volts.at(d.drain);
    else c.drain = node_vec.at(d.drain);
    if (supply_volts.count(d.source)) c.source_volts = supply_volts.at(d.source);
    else c.source = node_vec.at(d.source);
    return c;
  }
  // Where each channel's charge is filed: supply side, ground side or a node slot.
  measure::Filing filing() const {
    measure::Filing fl;
    std::map<std::string, int> slot;
    for (const auto& [n, vec] : node_vec) {
      slot[n] = static_cast<int>(fl.names.size());
      fl.names.push_back(n);
    }
    auto where = [&](const std::string& n) {
      if (std::find(supply_nodes.begin(), supply_nodes.end(), n) != supply_nodes.end()) return measure::Filing::kSupply;
      if (std::find(ground_nodes.begin(), ground_nodes.end(), n) != ground_nodes.end()) return measure::Filing::kGround;
      return slot.at(n);
    };
    for (const auto& d : devices) {
      fl.drain.push_back(where(d.drain));
      fl.source.push_back(where(d.source));
    }
    return fl;
  }
  // The instant separation in an operating point: its static crossing current and node currents.
  measure::Instant dc_instant(const std::map<std::string, double>& op, std::vector<double>* nodes) const {
    std::vector<double> ds;
    for (const auto& d : devices) ds.push_back(dc_channel(d, op));
    return measure::instant(filing(), ds, nodes);
  }
  // Drain-to-source current of a channel in an operating point.
  double dc_channel(const Device& d, const std::map<std::string, double>& op) const {
    measure::Channel c = channel(d);
    double vd = c.drain.empty() ? c.drain_volts : op.at(c.drain);
    double vs = c.source.empty() ? c.source_volts : op.at(c.source);
    return measure::channel_current(op.at(d.vec), vd, vs);
  }

  static std::string pin_source(const std::string& p) { return "vpin_" + lower(p); }
  static std::string load_cap(const std::string& p) { return "cload_" + lower(p); }
  std::vector<std::string> source_vecs() const {
    std::vector<std::string> v;
    for (const auto& s : supplies) v.push_back(s.vec);
    for (const auto& p : inputs) v.push_back(pin_source(p) + "#branch");
    return v;
  }
  std::vector<std::string> watched() const {
    std::vector<std::string> v;
    for (const auto& [n, vec] : node_vec) v.push_back(vec);
    for (const auto& s : source_vecs()) v.push_back(s);
    for (const auto& d : devices) v.push_back(d.vec);
    return v;
  }
};

bool is_power_side(const std::string& pg_type) {
  if (pg_type == "primary_power" || pg_type == "nwell" || pg_type == "backup_power") return true;
  if (pg_type == "primary_ground" || pg_type == "pwell") return false;
  throw liberty::SemanticError("pg_type " + pg_type + " is not built");
}

Fixture make_fixture(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net) {
  Fixture f;
  const liberty::OperatingConditions* oc = nullptr;
  for (const auto& o : h.operating_conditions)
    if (o.name == h.default_operating_conditions) oc = &o;
  if (!oc) throw liberty::SemanticError("default_operating_conditions " + h.default_operating_conditions + " is not defined");
  f.temp = oc->temperature;
  std::set<std::string> ports;
  for (const auto& p : net.ports) ports.insert(p);
  for (const auto& pg : cell.pg_pins) {
    if (!ports.count(pg.name)) throw std::runtime_error("netlist " + net.subckt + " has no port " + pg.name);
    Supply s{pg.name, "vsup_" + lower(pg.name), "vsup_" + lower(pg.name) + "#branch", h.voltage_of(pg.voltage_name),
             is_power_side(pg.pg_type)};
    f.supplies.push_back(s);
    (s.power_side ? f.supply_nodes : f.ground_nodes).push_back(pg.name);
    f.supply_volts[pg.name] = s.volts;
    if (pg.pg_type == "primary_power") f.vdd = s.volts;
  }
  if (f.vdd <= 0) throw liberty::SemanticError("cell " + cell.name + " has no primary_power pg_pin");
  f.inputs = cell.inputs();
  f.outputs = cell.outputs();
  for (const auto& p : f.inputs)
    if (!ports.count(p)) throw std::runtime_error("netlist " + net.subckt + " has no port " + p);
  for (const auto& p : f.outputs)
    if (!ports.count(p)) throw std::runtime_error("netlist " + net.subckt + " has no port " + p);
  for (const auto& n : net.nodes()) {
    bool supply = std::find(f.supply_nodes.begin(), f.supply_nodes.end(), n) != f.supply_nodes.end() ||
                  std::find(f.ground_nodes.begin(), f.ground_nodes.end(), n) != f.ground_nodes.end();
    if (supply) continue;
    f.node_vec[n] = ports.count(n) ? lower(n) : "xdut." + lower(n);
  }
  for (const auto& t : net.transistors) f.devices.push_back({t.id_vector("xdut"), t.drain, t.source});
  return f;
}

std::string circuit(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt,
                    const Fixture& f, const std::vector<std::string>& section) {
  std::string ports;
  for (const auto& p : net.ports) ports += (ports.empty() ? "" : " ") + lower(p);
  std::string sources;
  for (const auto& s : f.supplies) sources += s.inst + " " + lower(s.pin) + " 0 " + num(s.volts) + "\n";
  for (const auto& p : f.inputs) sources += Fixture::pin_source(p) + " " + lower(p) + " 0 pwl(0 0 1 0)\n";
  std::string loads;
  for (const auto& p : f.outputs) loads += Fixture::load_cap(p) + " " + lower(p) + " 0 1f\n";
  std::string saves = ".save";
  for (const auto& [n, vec] : f.node_vec) saves += " v(" + vec + ")";
  for (const auto& s : f.supplies) saves += " i(" + s.inst + ")";
  for (const auto& p : f.inputs) saves += " i(" + Fixture::pin_source(p) + ")";
  for (const auto& d : f.devices) saves += " " + d.vec;
  std::string models;
  for (const auto& l : section) models += l + "\n";
  return spice::fill(opt.deck_template, {{"cell", net.subckt},
                                         {"corner", h.corner},
                                         {"models", models},
                                         {"temp", num(f.temp)},
                                         {"netlist", opt.netlist_path},
                                         {"ports", ports},
                                         {"sources", sources},
                                         {"loads", loads},
                                         {"options", opt.options_line},
                                         {"saves", saves}},
                     "decks/cell.sp");
}

std::string ngspice_library() {
  for (const char* p : {"/usr/local/lib/libngspice.so.0", "/usr/lib/x86_64-linux-gnu/libngspice.so.0",
                        "/usr/lib/libngspice.so.0"})
    if (std::filesystem::exists(p)) return std::filesystem::canonical(p).string();
  throw std::runtime_error("libngspice.so.0 is not installed");
}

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
  return t;
}

// One event of an arc: the input's edge in one side state.
struct Event {
  std::string id, input, output;
  bool in_rise = true, out_rise = true;
  std::map<std::string, bool> side;  // the other inputs
  std::string when;
  std::map<std::string, bool> before() const {
    auto s = side;
    s[input] = !in_rise;
    return s;
  }
  std::map<std::string, bool> after() const {
    auto s = side;
    s[input] = in_rise;
    return s;
  }
};

class Worker {
 public:
  Worker(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt)
      : cell_(cell), h_(h), th_(h.thresholds), net_(net), opt_(opt), f_(make_fixture(cell, h, net)), cache_(opt.cache_dir) {
    // The corner's model section is read once a worker: for the circuit and for its identity.
    const auto section = spice::corner_section(opt.model_lib, h.process);
    circuit_ = circuit(cell, h, net, opt, f_, section);
    identity_ = "models " + spice::models_identity(section) + "\nngspice " +
                spice::sha256_file(ngspice_library()) + "\nmeasure " + UVIX_MEASURE_VERSION + "\nsettle " +
                num(opt.settle_volts) + " " + num(opt.settle_charge) + " " + std::to_string(opt.max_doublings) + "\n";
  }

  const Fixture& fixture() const { return f_; }
  int runs() const { return session_ ? session_->runs() : 0; }
  int cached() const { return cached_; }
  std::string version() const { return session_ ? session_->version() : ""; }

  Event event(const std::string& input, bool in_rise, const std::map<std::string, bool>& side) const {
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

  // Operating point in a full input state: every watched vector.
  std::map<std::string, double> dc(const std::map<std::string, bool>& state, bool leakage) {
    std::string memo_key = cell_.when_of(state) + (leakage ? "/leakage" : "");
    if (auto it = memo_.find(memo_key); it != memo_.end()) return it->second;
    auto r = dc_run(state, leakage);
    memo_[memo_key] = r;
    return r;
  }

  std::map<std::string, double> dc_run(const std::map<std::string, bool>& state, bool leakage) {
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

  // One event at one point; the record holds the trace and its stop time.
  json point(const Event& e, double slew, double load, double settle_guess) {
    double T = measure::ramp_time(th_, slew, e.in_rise);
    double tstop = opt_.t0 + T + settle_guess;
    auto ch0 = changes(e, slew, load, tstop);
    std::string key = key_of(ch0);
    if (auto r = cache_.get(key)) {
      ++cached_;
      return *r;
    }
    auto after = dc(e.after(), false);
    ensure();
    for (int attempt = 0; attempt <= opt_.max_doublings; ++attempt) {
      auto ch = attempt == 0 ? ch0 : changes(e, slew, load, tstop);
      measure::Trace tr = simulate(ch, e, tstop);
      std::string why = unsettled(tr, after, e);
      if (why.empty()) {
        json rec = {{"trace", trace_json(tr)}, {"tstop", tstop}, {"doublings", attempt}, {"tran", ch.back()}};
        cache_.put(key, rec);
        return rec;
      }
      if (attempt == opt_.max_doublings)
        throw PointError("never settled in " + std::to_string(attempt) + " doublings of the stop time: " + why);
      tstop = opt_.t0 + 2 * (tstop - opt_.t0);
    }
    throw PointError("unreachable");
  }

  // Figures of one event from its record, in SI units.
  json evaluate(const Event& e, const json& rec, double slew, double load) {
    measure::Trace tr = trace_from(rec.at("trace"));
    auto before = dc(e.before(), false), after = dc(e.after(), false);
    double vdd = f_.vdd;
    json p;
    p["slew"] = slew;
    p["load"] = load;
    p["tstop"] = rec.at("tstop");
    p["tran"] = rec.at("tran");  // the analysis that the figures come from
    p["doublings"] = rec.at("doublings");
    measure::EdgeTiming et = measure::edge_timing(tr, th_, e.out_rise);
    p["delay"] = et.delay;
    p["transition"] = et.slew;
    p["output_crossings"] = et.output_crossings;
    double t0 = opt_.t0, t_sw = tr.cross[1], t_end = tr.t_end;
    // Static current of each vector: the before-state's until the output switches, the after-state's since.
    auto net = [&](const std::string& v) {
      return measure::less_static(tr.integral.at(v), before.at(v), after.at(v), t0, t_sw, t_end);
    };
    measure::ChargeSet cs;
    double energy = 0;
    for (const auto& s : f_.supplies) {
      // ngspice's branch current runs into the source's + terminal: a supply delivers -i.
      double q = -net(s.vec);
      if (s.power_side) {
        cs.q_p += q;
        energy += s.volts * q;
      } else {
        cs.q_n -= q;
        energy += s.volts * q;
      }
    }
    double q_pin = 0;
    for (const auto& in : f_.inputs) {
      double q = -net(Fixture::pin_source(in) + "#branch");
      cs.q_drive += q;
      if (in == e.input) q_pin = q;
    }
    for (const auto& o : f_.outputs) {
      const std::string& v = f_.node_vec.at(o);
      double c = o == e.output ? load : 0.0;
      if (o != e.output) throw std::runtime_error("cells with several outputs are not built");
      cs.q_load += c * (tr.end.at(v) - tr.start.at(v));
    }
    std::vector<measure::ChannelCharge> chans;
    for (const auto& d : f_.devices)
      chans.push_back({d.drain, d.source,
                       measure::less_static(tr.integral.at(d.vec), f_.dc_channel(d, before), f_.dc_channel(d, after), t0,
                                            t_sw, t_end)});
    measure::add_channels(cs, chans, f_.supply_nodes, f_.ground_nodes, f_.inputs);
    measure::Separation sep = measure::separate(cs);
    if (!sep.balanced) {
      std::ostringstream m;
      m << "charge balance fails: channels " << sep.channel_residual << " C (allowed " << sep.channel_tolerance
        << "), sources " << sep.source_residual << " C (allowed " << sep.source_tolerance << ")";
      throw PointError(m.str());
    }
    // The time-resolved separation, static crossing current removed as for every other integral.
    std::vector<double> nb, na;
    measure::Instant ib = f_.dc_instant(before, &nb), ia = f_.dc_instant(after, &na);
    auto net_sep = [&](const std::string& v, double b, double a) {
      return measure::less_static(tr.integral.at(v), b, a, t0, t_sw, t_end);
    };
    std::map<std::string, double> abs_int;
    measure::Filing fl = f_.filing();
    for (size_t k = 0; k < fl.names.size(); ++k)
      abs_int[fl.names[k]] = net_sep("xc:abs:" + fl.names[k], std::fabs(nb[k]), std::fabs(na[k]));
    measure::CrossCurrent xc = measure::cross_current(net_sep("xc:instant", ib.x, ia.x),
                                                      net_sep("xc:sum_abs", ib.sum_abs, ia.sum_abs), cs.dq, abs_int);
    double load_energy = e.out_rise ? load * vdd * vdd : 0.0;
    p["q_p"] = cs.q_p;
    p["q_n"] = cs.q_n;
    p["q_drive"] = cs.q_drive;
    p["q_pin"] = q_pin;
    p["q_load"] = cs.q_load;
    p["ch_p"] = cs.ch_p;
    p["ch_n"] = cs.ch_n;
    p["dq"] = cs.dq;
    p["dq_p"] = sep.dq_p;
    p["dq_n"] = sep.dq_n;
    p["q_xc"] = xc.q_xc;
    p["q_xc_window"] = sep.q_xc;  // the plan's formula over the whole window, for comparison
    p["q_glitch"] = xc.glitch;
    p["q_int"] = cs.q_p - xc.q_xc - (e.out_rise ? load * vdd : 0.0);
    p["energy"] = energy - load_energy;  // internal energy of the event, the plan's per-edge convention
    p["channel_residual"] = sep.channel_residual;
    p["source_residual"] = sep.source_residual;
    p["glitch_nodes"] = xc.glitch_nodes;
    // Inner nodes left away from their DC state: charge stranded between off transistors.
    json stranded = json::array();
    for (const auto& [n, v] : f_.node_vec)
      if (std::fabs(tr.end.at(v) - after.at(v)) > opt_.settle_volts * vdd) stranded.push_back(n);
    p["stranded_nodes"] = stranded;
    double drift = 0;  // greatest move of an inner node over the window's last tenth
    for (const auto& [n, v] : f_.node_vec)
      if (tr.at_check.count(v)) drift = std::max(drift, std::fabs(tr.end.at(v) - tr.at_check.at(v)));
    p["inner_drift"] = drift;
    return p;
  }

 private:
  void ensure() {
    if (session_) return;
    std::filesystem::create_directories(opt_.run_dir);
    session_ = std::make_unique<spice::Session>(std::filesystem::absolute(opt_.run_dir).string());
    session_->load_circuit(spice::lines(circuit_));
  }

  void restore(bool leakage) {
    try {
      if (leakage) session_->command("option gmin=1e-12");
      session_->command("destroy all");
    } catch (const spice::SimError&) {
    }
  }

  std::string key_of(const std::vector<std::string>& ch) const {
    std::string k = "uvix point\n" + circuit_ + "\n--\n";
    for (const auto& c : ch) k += c + "\n";
    return spice::sha256_hex(k + "--\n" + identity_);
  }

  std::vector<std::string> changes(const Event& e, double slew, double load, double tstop) const {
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
    // Steps: the ramp resolved, the tail left to ngspice's error control.
    double tmax = std::max(std::min(T / 10, (tstop - opt_.t0) / 50), 1e-13);
    ch.push_back("tran " + num(tstop / 1000) + " " + num(tstop) + " 0 " + num(tmax));
    return ch;
  }

  measure::Trace simulate(const std::vector<std::string>& ch, const Event& e, double tstop) {
    measure::ProbeSpec spec;
    spec.t0 = opt_.t0;
    spec.levels = measure::arc_levels(th_, f_.vdd, f_.node_vec.at(e.input), e.in_rise,
                                      f_.node_vec.at(e.output), e.out_rise);
    for (const auto& s : f_.source_vecs()) spec.integrate.push_back(s);
    for (const auto& d : f_.devices) spec.channels.push_back(f_.channel(d));
    spec.filing = f_.filing();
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

  // Empty when every pin sits at its DC after-state and every supply's tail charge is small. Inner
  // nodes are not gated: one between off series transistors keeps its charge far longer than any
  // window, and one passed a high level by an nfet creeps for microseconds; whatever charge they
  // still move flows through a supply, whose tail is checked. Their state is recorded instead.
  std::string unsettled(const measure::Trace& tr, const std::map<std::string, double>& after, const Event& e) const {
    const double tol = opt_.settle_volts * f_.vdd;
    for (const auto* pins : {&f_.inputs, &f_.outputs})
      for (const auto& p : *pins) {
        double d = tr.end.at(f_.node_vec.at(p)) - after.at(f_.node_vec.at(p));
        if (std::fabs(d) > tol) return "pin " + p + " is " + num(d) + " V from its DC state";
      }
    double tau = (tr.t_end - opt_.t0) / 10;
    if (!std::isnan(tr.cross[2]) && !std::isnan(tr.cross[3])) tau = std::fabs(tr.cross[3] - tr.cross[2]);
    for (const auto& s : f_.supplies) {
      double tail = std::fabs(tr.end.at(s.vec) - after.at(s.vec)) * tau;
      if (tail > opt_.settle_charge) return "supply " + s.pin + " still carries " + num(tail) + " C of tail";
    }
    return "";
  }

  const Cell& cell_;
  const liberty::HeaderFacts& h_;
  measure::Thresholds th_;  // the header's delay and slew thresholds, as every point measures them
  const spice::Netlist& net_;
  const Options& opt_;
  Fixture f_;
  spice::Cache cache_;
  std::string circuit_, identity_;
  std::unique_ptr<spice::Session> session_;
  std::map<std::string, std::map<std::string, double>> memo_;  // operating points of this worker
  int cached_ = 0;
};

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
                                 const Options& opt, const std::vector<PointRequest>& points) {
  Worker w(cell, h, net, opt);
  std::vector<json> out;
  for (const auto& r : points) {
    Event e = w.event(r.input, r.input_rise, r.side);
    json p;
    try {
      p = w.evaluate(e, w.point(e, r.slew, r.load, 1e-9), r.slew, r.load);
    } catch (const PointError& err) {
      throw CharacterizeError({{cell.name, e.id + "@slew=" + num(r.slew) + ",load=" + num(r.load), err.what()}});
    }
    p["event"] = e.id;
    p["output_rise"] = e.out_rise;
    out.push_back(p);
  }
  if (!out.empty()) out.back()["runs"] = w.runs();
  return out;
}

json characterize(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt) {
  Worker w(cell, h, net, opt);
  std::vector<PointFailure> failures;
  auto fail = [&](const std::string& point, const std::string& why) {
    failures.push_back({cell.name, point, why});
    std::cerr << "uvix: " << cell.name << " " << h.corner << " point " << point << ": " << why << "\n";
    if (static_cast<int>(failures.size()) >= opt.max_failures) throw CharacterizeError(failures);
  };

  // Events: every side state of every arc, both input edges.
  std::vector<Event> events;
  for (const auto& a : cell.arcs)
    for (const auto& s : a.states)
      for (bool rise : {true, false}) {
        Event e = w.event(a.related_pin, rise, s.values);
        bool dup = false;
        for (const auto& x : events) dup |= x.id == e.id;
        if (!dup) events.push_back(e);
      }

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
      json p = w.evaluate(e, w.point(e, s_max, load, 4e-9), s_max, load);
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

  json evs = json::array();
  for (const auto& e : events) {
    json je = {{"id", e.id},       {"input", e.input}, {"output", e.output},  {"input_rise", e.in_rise},
               {"output_rise", e.out_rise}, {"when", e.when}, {"side", e.side}};
    json rows = json::array();
    std::vector<double> settle(loads.size(), 0.5e-9);
    for (size_t i = 0; i < opt.slews.size(); ++i) {
      json row = json::array();
      for (size_t j = 0; j < loads.size(); ++j) {
        std::string pid = e.id + "@slew=" + num(opt.slews[i]) + ",load=" + num(loads[j]);
        try {
          json rec = w.point(e, opt.slews[i], loads[j], settle[j]);
          json p = w.evaluate(e, rec, opt.slews[i], loads[j]);
          // The next guess of the time to settle after the ramp: an exponential tail reaches the
          // settling bound about 5.5 transitions past the slew threshold.
          settle[j] = p.at("delay").get<double>() + 8 * p.at("transition").get<double>();
          if (j + 1 < loads.size() && i == 0) settle[j + 1] = settle[j] * loads[j + 1] / loads[j];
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
      }
      rows.push_back(row);
    }
    je["points"] = rows;
    evs.push_back(je);
  }
  out["events"] = evs;

  // Pin capacitance: the charge over the swing that the pin's own source gives, rise and fall apart.
  // A state function of the two DC states, so one point of each event holds it.
  json caps = json::object();
  for (const auto& in : cell.inputs()) {
    double sum[2] = {0, 0};
    int n[2] = {0, 0};
    for (size_t k = 0; k < events.size(); ++k) {
      if (events[k].input != in) continue;
      const json& p = evs[k]["points"][0][0];
      if (p.is_null()) continue;
      int r = events[k].in_rise ? 0 : 1;
      sum[r] += std::fabs(p.at("q_pin").get<double>()) / w.fixture().vdd;
      ++n[r];
    }
    if (!n[0] || !n[1]) {
      fail("capacitance " + in, "no event of both edges measured");
      continue;
    }
    caps[in] = {{"rise", sum[0] / n[0]}, {"fall", sum[1] / n[1]}};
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
