#include "characterize/nominal.h"

#include <algorithm>
#include <cmath>
#include <iostream>

#include "characterize/worker.h"
#include "uvix_version.h"

namespace uvix::characterize {

using nlohmann::json;

json to_json(const NominalPlan& plan) {
  return {{"s_fast", plan.s_fast},
          {"s_mid", plan.s_mid},
          {"s_slow", plan.s_slow},
          {"s_nom", plan.s_nom},
          {"drive_loads", plan.drive_loads},
          {"relative_loads", plan.relative_loads},
          {"l_nom_1", plan.l_nom_1}};
}

std::vector<NominalRun> plan_runs(const NominalPlan& plan, double ds) {
  // The two drive runs measure the drive that scales every other load, so they cannot be relative
  // to it: their loads are the same absolute ones for every cell, and the other five runs sit at
  // loads relative to the output edge's DS. The mid run gives Miller return its slew profile
  // (Cross-current model, section Miller return).
  return {{"drive", plan.s_nom, plan.drive_loads[0]},
          {"drive", plan.s_nom, plan.drive_loads[1]},
          {"fast", plan.s_fast, plan.relative_loads[0] * ds},
          {"fast", plan.s_fast, plan.relative_loads[1] * ds},
          {"nominal", plan.s_nom, plan.l_nom_1 * ds},
          {"slow", plan.s_slow, plan.relative_loads[1] * ds},
          {"mid", plan.s_mid, plan.l_nom_1 * ds}};
}

void check_off_index(const std::vector<NominalRun>& runs, const std::vector<double>& index_slews,
                     const std::vector<double>& table_loads) {
  auto usable = [](const std::vector<double>& index, const std::string& what) {
    if (index.empty()) throw NominalInputError("the " + what + " is empty");
    for (double x : index)
      if (!(x > 0) || !std::isfinite(x)) throw NominalInputError("the " + what + " holds " + num(x) + ", not a positive number");
  };
  usable(index_slews, "slew index");
  usable(table_loads, "load index");

  const double share = 1e-3;
  auto near = [&](double x, double index) { return std::fabs(x - index) <= share * index; };
  for (const auto& r : runs) {
    for (double s : index_slews)
      if (near(r.slew, s))
        throw OnIndexError("the " + r.role + " run's slew " + num(r.slew) + " s lies within 0.1% of the index slew " +
                           num(s) + " s");
    for (double l : table_loads)
      if (near(r.load, l))
        throw OnIndexError("the " + r.role + " run's load " + num(r.load) + " F lies within 0.1% of the index load " +
                           num(l) + " F");
  }
}

double delay_slope(double delay_light, double load_light, double delay_heavy, double load_heavy) {
  double slope = (delay_heavy - delay_light) / (load_heavy - load_light);
  if (!(slope > 0) || !std::isfinite(slope))
    throw PointError("the delay slope from " + num(load_light) + " F to " + num(load_heavy) + " F is " + num(slope) +
                     " s/F, not positive");
  return slope;
}

DriveCandidates drive_candidates(double own, double partner) {
  for (double ds : {own, partner})
    if (!(ds > 0) || !std::isfinite(ds)) throw NominalInputError("a drive strength of " + num(ds) + " is not positive");
  DriveCandidates c;
  c.output_edge = own;
  c.weaker_network = std::min(own, partner);
  c.geometric_mean = std::sqrt(own * c.weaker_network);
  return c;
}

std::vector<DriveCandidates> drive_candidates(const std::vector<EdgeDrive>& events) {
  std::vector<DriveCandidates> out;
  for (const auto& e : events) {
    const EdgeDrive* partner = nullptr;
    for (const auto& x : events) {
      if (x.input != e.input || x.when != e.when || x.input_rise == e.input_rise) continue;
      if (partner) throw NominalInputError("input " + e.input + " in state '" + e.when + "' has two events of one edge");
      partner = &x;
    }
    if (!partner)
      throw NominalInputError("input " + e.input + " in state '" + e.when + "' has no " +
                              (e.input_rise ? "falling" : "rising") + " event");
    out.push_back(drive_candidates(e.ds, partner->ds));
  }
  return out;
}

ReferenceSlopes reference_slopes(const json& reference, const std::string& corner, const NominalPlan& plan) {
  try {
    std::string cell = reference.at("cell");
    if (cell != kReferenceCell) throw NominalInputError("the reference record is of " + cell + ", not " + kReferenceCell);
    std::string at = reference.at("corner");
    if (at != corner) throw NominalInputError("the reference record is at " + at + ", not " + corner);
    if (reference.at("plan") != to_json(plan))
      throw NominalInputError("the reference record's plan " + reference.at("plan").dump() + " is not this one, " +
                              to_json(plan).dump());

    ReferenceSlopes slopes;
    int count[2] = {0, 0};
    for (const auto& e : reference.at("events")) {
      bool rise = e.at("output_rise").get<bool>();
      double slope = e.at("delay_slope").get<double>();
      std::string edge = rise ? "rising" : "falling";
      if (!(slope > 0) || !std::isfinite(slope))
        throw NominalInputError("the reference's delay slope of a " + edge + " output is " + num(slope) + ", not positive");
      if (count[rise]++) throw NominalInputError("the reference record holds two events of a " + edge + " output");
      (rise ? slopes.rise : slopes.fall) = slope;
    }
    for (bool rise : {true, false})
      if (!count[rise])
        throw NominalInputError(std::string("the reference record holds no event of a ") + (rise ? "rising" : "falling") +
                                " output");
    return slopes;
  } catch (const json::exception& e) {
    throw NominalInputError(std::string("the reference record is garbled: ") + e.what());
  }
}

json nominal_runs(const Cell& cell, const liberty::HeaderFacts& h, const spice::Netlist& net, const Options& opt,
                  const std::vector<double>& index_slews, const std::vector<double>& table_loads,
                  const json* reference) {
  const NominalPlan plan;
  const bool is_reference = cell.name == kReferenceCell;
  if (is_reference && reference) throw NominalInputError("the reference cell takes no reference record");
  if (!is_reference && !reference) throw NominalInputError("the nominal record of the reference, " + kReferenceCell + ", is needed");
  ReferenceSlopes ref;
  if (reference) ref = reference_slopes(*reference, h.corner, plan);

  std::vector<NominalRun> drive = plan_runs(plan, 1.0);
  drive.resize(2);
  check_off_index(drive, index_slews, table_loads);

  Worker w(cell, h, net, opt);
  const double vdd = w.fixture().vdd;

  std::vector<Event> events = w.events();
  std::vector<EdgeDrive> drives;
  for (const auto& e : events) drives.push_back({e.input, e.when, e.in_rise, 1.0});
  drive_candidates(drives);  // every event has its partner before anything runs

  const double settle_guess = 1e-9;
  json evs = json::array();
  for (size_t k = 0; k < events.size(); ++k) {
    const Event& e = events[k];
    auto run = [&](const NominalRun& r) {
      std::string point = e.id + "@slew=" + num(r.slew) + ",load=" + num(r.load) + " (" + r.role + ")";
      try {
        json p = w.evaluate(e, w.point(e, r.slew, r.load, settle_guess, 0), r.slew, r.load);
        p["role"] = r.role;
        return p;
      } catch (const spice::FatalExit& err) {
        std::cerr << "uvix: " << cell.name << " " << h.corner << " point " << point << ": " << err.what() << "\n";
        throw;
      } catch (const std::runtime_error& err) {
        throw CharacterizeError({{cell.name, point, err.what()}});
      }
    };

    json runs = json::array();
    for (const auto& r : drive) runs.push_back(run(r));
    double slope;
    try {
      slope = delay_slope(runs[0].at("delay"), drive[0].load, runs[1].at("delay"), drive[1].load);
    } catch (const PointError& err) {
      throw CharacterizeError({{cell.name, e.id + " drive runs", err.what()}});
    }
    double ds = is_reference ? 1.0 : ref.of(e.out_rise) / slope;
    drives[k].ds = ds;

    std::vector<NominalRun> plan_of_event = plan_runs(plan, ds);
    check_off_index(plan_of_event, index_slews, table_loads);
    for (size_t i = drive.size(); i < plan_of_event.size(); ++i) runs.push_back(run(plan_of_event[i]));

    const json* nominal = nullptr;
    for (const auto& r : runs)
      if (r.at("role") == "nominal") nominal = &r;
    json je = {{"id", e.id},
               {"input", e.input},
               {"output", e.output},
               {"input_rise", e.in_rise},
               {"output_rise", e.out_rise},
               {"when", e.when},
               {"side", e.side},
               {"delay_slope", slope},
               {"l_nom", nominal->at("load")},
               {"ceff_nom", nominal->at("q_xc").get<double>() / vdd},
               {"q_state", nominal->at("q_state")},
               {"runs", runs}};
    evs.push_back(je);
  }

  // DS candidates (UVIX design review, section O2)
  auto candidates = drive_candidates(drives);
  for (size_t k = 0; k < events.size(); ++k)
    evs[k]["ds"] = {{"output_edge", candidates[k].output_edge},
                    {"weaker_network", candidates[k].weaker_network},
                    {"geometric_mean", candidates[k].geometric_mean}};

  json out;
  out["cell"] = cell.name;
  out["corner"] = h.corner;
  out["vdd"] = vdd;
  out["measure_version"] = UVIX_MEASURE_VERSION;
  out["reference"] = kReferenceCell;
  out["plan"] = to_json(plan);
  out["events"] = evs;
  out["runs"] = w.runs();
  out["cached"] = w.cached();
  out["ngspice"] = w.version();
  return out;
}

}  // namespace uvix::characterize
