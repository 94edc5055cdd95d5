#include <array>
#include <cmath>
#include <sstream>

#include "characterize/worker.h"
#include "measure/charge.h"
#include "measure/edges.h"

namespace uvix::characterize {

json Worker::evaluate(const Event& e, const json& rec, double slew, double load) {
  measure::Trace tr = trace_from(rec.at("trace"));
  auto before = dc(e.before(), false), after = dc(e.after(), false);
  double vdd = f_.vdd;
  json p;
  p["slew"] = slew;
  p["vdd"] = vdd;
  p["load"] = load;
  p["tstop"] = rec.at("tstop");
  p["tran"] = rec.at("tran");  // the analysis that the figures come from
  p["doublings"] = rec.at("doublings");
  p["step_runs"] = rec.at("step_runs");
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
  // The charge the pin's source gives while the pin crosses its slew window (no static part: a gate's
  // current at rest is under 1e-22 C a window).
  measure::Window win;
  try {
    win = measure::input_window(tr, th_, vdd, e.in_rise, Fixture::pin_source(e.input) + "#branch");
  } catch (const std::runtime_error& err) {
    throw PointError(err.what());
  }
  p["q_pin_window"] = -win.charge;
  p["pin_window_volts"] = win.volts;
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
  // Each stage's crowbar flow, its static part removed as for every other integral (Measurement
  // method, section Stages).
  std::vector<double> flow_before = f_.dc_crowbar(before), flow_after = f_.dc_crowbar(after);
  std::vector<double> flow, channel_q;
  for (size_t s = 0; s < flow_before.size(); ++s)
    flow.push_back(measure::less_static(tr.integral.at(measure::flow_name(static_cast<int>(s))), flow_before[s],
                                        flow_after[s], t0, t_sw, t_end));
  for (const auto& c : chans) channel_q.push_back(c.q_ds);
  auto stages = measure::stage_charges(f_.filing, channel_q, flow);

  // Each switching stage's own timing: its output at half swing, and the gate of its conducting
  // path that crosses half swing last, at 20, 50 and 80%.
  auto timings = stage_timings(before, after);
  std::map<int, json> timed;
  size_t level = measure::kArcLevels;  // the stages' levels follow the arc's (Worker::stage_levels)
  for (const auto& t : timings) {
    json j = {{"output_rise", t.output_rise}, {"output_t50", tr.cross.at(level++)}};
    std::vector<std::array<double, 3>> crossings;
    for (size_t g = 0; g < t.gates.size(); ++g, level += 3)
      crossings.push_back({tr.cross.at(level), tr.cross.at(level + 1), tr.cross.at(level + 2)});
    int last = measure::last_gate(crossings);
    if (std::isnan(j["output_t50"].get<double>()) || last < 0)
      throw PointError("stage " + std::to_string(t.stage) + " (" + t.output + ") switched in DC but its crossings are missing");
    const auto& c = crossings[last];
    j["input"] = {{"node", t.gates[last].first}, {"rise", t.gates[last].second}, {"t20", c[0]}, {"t50", c[1]}, {"t80", c[2]}};
    timed[t.stage] = j;
  }

  json jstages = json::array();
  double q_xc = 0;
  for (size_t s = 0; s < stages.size(); ++s) {
    const auto& c = stages[s];
    const auto& st = f_.stages.stages[s];
    json devices = json::array();
    for (int k : st.devices) devices.push_back(f_.stage_devices[k].name);
    json j = {{"output", st.output}, {"nodes", st.nodes}, {"devices", devices},
              {"q_xc", c.q_xc},      {"q_w", c.q_w},      {"q_m", c.q_m}};
    j["timing"] = timed.count(static_cast<int>(s)) ? timed[static_cast<int>(s)] : json(nullptr);
    jstages.push_back(j);
    q_xc += c.q_xc;
  }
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
  p["q_xc"] = q_xc;
  p["q_xc_window"] = sep.q_xc;  // Q_w, the sum of the stages' own
  p["q_m"] = q_xc - sep.q_xc;
  p["q_state"] = cs.q_p - sep.q_xc - (e.out_rise ? load * vdd : 0.0);
  p["q_int"] = cs.q_p - q_xc - (e.out_rise ? load * vdd : 0.0);
  p["stages"] = jstages;
  p["energy"] = energy - load_energy;  // Measurement method, section Energy of each edge
  p["channel_residual"] = sep.channel_residual;
  p["source_residual"] = sep.source_residual;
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

}  // namespace uvix::characterize
