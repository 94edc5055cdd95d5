#include "model/reference.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "model/access.h"

namespace uvix::model {

using nlohmann::json;

const char* const kReferenceForm =
    "Ceff_xc(s, L) = Ceff_nom + DS * M_slew * (s - s_nom) - (K1 * s^2 + K2 * s + K0) * (L - L_nom)";

const std::vector<std::string> kTrainingCells = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkinv_8"};

using namespace access;

namespace {

constexpr int kUnknowns = 4;

// Solver units
constexpr double kNanosecond = 1e-9;
constexpr double kFemtofarad = 1e-15;

// Smallest pivot of the scaled design, relative to the largest, that still counts toward the rank.
// The inverters' 12 x 12 grids give about 1e-2, and a dependent column leaves rounding noise near 1e-16.
constexpr double kRankTolerance = 1e-9;

const char* edge_name(bool output_rise) { return output_rise ? "rising output" : "falling output"; }

// Nominal record

struct NominalEvent {
  bool output_rise = false;
  double drive_strength = 0, load_nominal = 0, ceff_nominal = 0;
};

struct Nominal {
  std::string cell, corner;
  double vdd = 0, slew_nominal = 0, load_nominal_1 = 0;
  std::vector<std::string> order;
  std::map<std::string, NominalEvent> events;
};

Nominal read_nominal(const json& record, const std::string& ds_choice) {
  Nominal n;
  n.cell = text(record, "cell", "nominal record");
  std::string where = n.cell + " nominal record";
  n.corner = text(record, "corner", where);
  n.vdd = positive(record, "vdd", where);
  const json& plan = member(record, "plan", where);
  n.slew_nominal = positive(plan, "s_nom", where + " plan");
  n.load_nominal_1 = positive(plan, "l_nom_1", where + " plan");

  for (const json& event : array(record, "events", where)) {
    std::string id = text(event, "id", where + " event");
    std::string at = where + ", event " + id;
    NominalEvent e;
    e.output_rise = flag(event, "output_rise", at);
    const json& ds = member(event, "ds", at);
    if (!ds.is_object() || !ds.contains(ds_choice))
      throw ModelError(at + ": ds has no \"" + ds_choice + "\"");
    e.drive_strength = positive(ds, ds_choice.c_str(), at + " ds");
    e.load_nominal = positive(event, "l_nom", at);
    e.ceff_nominal = number(event, "ceff_nom", at);
    if (!n.events.emplace(id, e).second) throw ModelError(where + " has event " + id + " twice");
    n.order.push_back(id);
  }
  return n;
}

// Checks across records

void agree(double a, double b, const char* what, const std::string& first, const std::string& second) {
  // The plan is written once for the library, and its numbers read back bit for bit.
  if (a != b)
    throw ModelError(std::string(what) + " differs between records: " + format(a) + " in " + first + ", " +
                     format(b) + " in " + second);
}

void agree(const std::string& a, const std::string& b, const char* what, const std::string& first,
           const std::string& second) {
  if (a != b) throw ModelError(std::string(what) + " differs between records: " + a + " in " + first + ", " + b +
                               " in " + second);
}

std::map<std::string, Nominal> read_nominals(const std::vector<json>& records, const std::string& ds_choice) {
  std::map<std::string, Nominal> nominals;
  const Nominal* first = nullptr;
  for (const json& record : records) {
    Nominal n = read_nominal(record, ds_choice);
    if (first) {
      std::string a = first->cell + " nominal record", b = n.cell + " nominal record";
      agree(first->corner, n.corner, "corner", a, b);
      agree(first->slew_nominal, n.slew_nominal, "s_nom", a, b);
      agree(first->load_nominal_1, n.load_nominal_1, "l_nom_1", a, b);
    }
    std::string cell = n.cell;
    if (!nominals.emplace(cell, std::move(n)).second) throw ModelError("two nominal records of " + cell);
    if (!first) first = &nominals.at(cell);
  }
  return nominals;
}

// Rank cause

std::string rank_cause(const std::vector<const Sample*>& chosen) {
  std::set<double> slews;
  std::map<std::string, std::set<double>> loads;
  bool all_nominal = true;
  for (const Sample* s : chosen) {
    slews.insert(s->slew);
    loads[s->cell].insert(s->load);
    all_nominal = all_nominal && s->load == s->load_nominal;
  }
  if (slews.size() == 1) return "one slew only (" + format(*slews.begin() / kNanosecond) + " ns)";
  if (slews.size() == 2) return "two slews only, which leave K1, K2 and K0 dependent";
  if (all_nominal) return "every load is its cell's nominal load";
  bool one_load = std::all_of(loads.begin(), loads.end(), [](const auto& l) { return l.second.size() == 1; });
  if (one_load) return "one load only in every cell";
  return "dependent columns";
}

void check_sample(const Sample& s, const std::string& edge) {
  std::string at = "reference fit, " + edge + ": sample of " + s.cell + " " + s.event;
  for (double x : {s.slew, s.load, s.drive_strength, s.ceff, s.ceff_nominal, s.slew_nominal, s.load_nominal})
    if (!std::isfinite(x)) throw FitError(at + " holds a value that is not finite");
  if (!(s.drive_strength > 0)) throw FitError(at + " has drive strength " + format(s.drive_strength));
}

json range(double low, double high) { return json::array({low, high}); }

std::string joined(const std::vector<std::string>& names) {
  std::string out;
  for (size_t i = 0; i < names.size(); ++i) out += (i ? " and " : "") + names[i];
  return out;
}

}  // namespace

// Fit

EdgeFit fit_edge(const std::vector<Sample>& samples, bool output_rise) {
  std::string edge = edge_name(output_rise);
  std::vector<const Sample*> chosen;
  for (const Sample& s : samples)
    if (s.output_rise == output_rise) chosen.push_back(&s);
  if (chosen.size() < kUnknowns)
    throw FitError("reference fit, " + edge + ": " + std::to_string(chosen.size()) + " samples for " +
                   std::to_string(kUnknowns) + " unknowns");
  for (const Sample* s : chosen) check_sample(*s, edge);

  // Slews go in ns and loads and Ceff in fF, so that every column is of order one to a few
  // thousand and the relative pivot test judges the design's shape, not the units.
  const Eigen::Index rows = static_cast<Eigen::Index>(chosen.size());
  Eigen::MatrixXd design(rows, kUnknowns);
  Eigen::VectorXd target(rows);
  for (Eigen::Index i = 0; i < rows; ++i) {
    const Sample& s = *chosen[i];
    double slew = s.slew / kNanosecond, slew_nominal = s.slew_nominal / kNanosecond;
    double load_shift = (s.load - s.load_nominal) / kFemtofarad;
    design(i, 0) = s.drive_strength * (slew - slew_nominal);
    design(i, 1) = -slew * slew * load_shift;
    design(i, 2) = -slew * load_shift;
    design(i, 3) = -load_shift;
    target(i) = (s.ceff - s.ceff_nominal) / kFemtofarad;
  }

  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(design);
  qr.setThreshold(kRankTolerance);
  if (qr.rank() < kUnknowns)
    throw FitError("reference fit, " + edge + ": rank " + std::to_string(qr.rank()) + " of " +
                   std::to_string(kUnknowns) + " unknowns over " + std::to_string(chosen.size()) + " samples, " +
                   rank_cause(chosen));
  Eigen::VectorXd x = qr.solve(target);

  // Back to SI
  EdgeFit fit;
  fit.coefficients.m_slew = x(0) * kFemtofarad / kNanosecond;
  fit.coefficients.k1 = x(1) / (kNanosecond * kNanosecond);
  fit.coefficients.k2 = x(2) / kNanosecond;
  fit.coefficients.k0 = x(3);
  const Coefficients& c = fit.coefficients;
  if (!std::isfinite(c.m_slew) || !std::isfinite(c.k1) || !std::isfinite(c.k2) || !std::isfinite(c.k0))
    throw FitError("reference fit, " + edge + ": the solution is not finite");

  double sum = 0;
  for (const Sample* s : chosen) {
    double r = predict(c, *s) - s->ceff;
    sum += r * r;
  }
  fit.residual_rms = std::sqrt(sum / chosen.size());
  fit.samples = chosen.size();
  return fit;
}

ReferenceFit fit_reference(const std::vector<Sample>& samples) {
  ReferenceFit fit;
  fit.rise = fit_edge(samples, true);
  fit.fall = fit_edge(samples, false);
  return fit;
}

double predict(const Coefficients& c, const Sample& point) {
  double s = point.slew;
  return point.ceff_nominal + point.drive_strength * c.m_slew * (s - point.slew_nominal) -
         (c.k1 * s * s + c.k2 * s + c.k0) * (point.load - point.load_nominal);
}

double predict(const ReferenceFit& fit, const Sample& point) {
  return predict(fit.edge(point.output_rise).coefficients, point);
}

// Samples from records

std::vector<Sample> training_samples(const std::vector<json>& measures, const std::vector<json>& nominals,
                                     const std::string& ds_choice) {
  std::map<std::string, Nominal> nominal = read_nominals(nominals, ds_choice);
  std::vector<Sample> samples;
  std::set<std::string> cells;

  for (const json& record : measures) {
    std::string cell = text(record, "cell", "measurement record");
    std::string where = cell + " measurement record";
    if (std::find(kTrainingCells.begin(), kTrainingCells.end(), cell) == kTrainingCells.end())
      throw ModelError(where + ": the reference fit takes only " + joined(kTrainingCells));
    if (!cells.insert(cell).second) throw ModelError("two measurement records of " + cell);
    auto found = nominal.find(cell);
    if (found == nominal.end()) throw ModelError(where + " has no nominal record");
    const Nominal& n = found->second;
    std::string nominal_where = cell + " nominal record";
    agree(text(record, "corner", where), n.corner, "corner", where, nominal_where);
    double vdd = positive(record, "vdd", where);
    agree(vdd, n.vdd, "vdd", where, nominal_where);
    size_t slews = array(record, "slews", where).size(), loads = array(record, "loads", where).size();

    std::set<std::string> ids;
    for (const json& event : array(record, "events", where)) {
      std::string id = text(event, "id", where + " event");
      std::string at = where + ", event " + id;
      if (!ids.insert(id).second) throw ModelError(where + " has event " + id + " twice");
      bool output_rise = flag(event, "output_rise", at);
      auto pair = n.events.find(id);
      if (pair == n.events.end()) throw ModelError(at + " has no event of that id in the nominal record");
      const NominalEvent& e = pair->second;
      if (e.output_rise != output_rise) throw ModelError(at + ": the nominal event has the other output edge");

      const json& rows = array(event, "points", at);
      if (rows.size() != slews) throw ModelError(at + ": " + std::to_string(rows.size()) + " rows of points for " +
                                                 std::to_string(slews) + " slews");
      for (size_t i = 0; i < rows.size(); ++i) {
        std::string row_at = at + ", row " + std::to_string(i);
        if (!rows[i].is_array() || rows[i].size() != loads)
          throw ModelError(row_at + " does not hold one point for each of the " + std::to_string(loads) + " loads");
        for (size_t j = 0; j < loads; ++j) {
          const json& point = rows[i][j];
          std::string point_at = at + ", point [" + std::to_string(i) + "][" + std::to_string(j) + "]";
          if (point.is_null()) throw ModelError(point_at + " is null (a failed run)");
          Sample s;
          s.cell = cell;
          s.event = id;
          s.output_rise = output_rise;
          s.slew = positive(point, "slew", point_at);
          s.load = positive(point, "load", point_at);
          s.ceff = number(point, "q_xc", point_at) / vdd;
          s.drive_strength = e.drive_strength;
          s.ceff_nominal = e.ceff_nominal;
          s.slew_nominal = n.slew_nominal;
          s.load_nominal = e.load_nominal;
          samples.push_back(s);
        }
      }
    }
  }
  return samples;
}

// Model file

namespace {

json units() {
  return {{"slew", "s"},   {"load", "F"},     {"ceff", "F"},  {"m_slew", "F/s"},
          {"k1", "1/s^2"}, {"k2", "1/s"},     {"k0", "1"},    {"residual_rms", "F"}};
}

json edge_json(const EdgeFit& fit) {
  const Coefficients& c = fit.coefficients;
  return {{"m_slew", c.m_slew}, {"k1", c.k1},   {"k2", c.k2},
          {"k0", c.k0},         {"residual_rms", fit.residual_rms}, {"samples", fit.samples}};
}

EdgeFit edge_from(const json& model, const char* edge) {
  const json& e = member(member(model, "edges", "model"), edge, "model edges");
  std::string where = std::string("model edge ") + edge;
  EdgeFit fit;
  fit.coefficients.m_slew = number(e, "m_slew", where);
  fit.coefficients.k1 = number(e, "k1", where);
  fit.coefficients.k2 = number(e, "k2", where);
  fit.coefficients.k0 = number(e, "k0", where);
  fit.residual_rms = number(e, "residual_rms", where);
  const json& count = member(e, "samples", where);
  if (!count.is_number_unsigned()) throw ModelError(where + ": \"samples\" is not a count");
  fit.samples = count.get<std::size_t>();
  return fit;
}

}  // namespace

json reference_model(const std::vector<json>& measures, const std::vector<json>& nominals,
                     const std::string& ds_choice) {
  std::vector<Sample> samples = training_samples(measures, nominals, ds_choice);
  ReferenceFit fit = fit_reference(samples);
  std::map<std::string, Nominal> nominal = read_nominals(nominals, ds_choice);

  // What the fit saw, cell by cell in record order
  std::vector<std::string> seen;
  for (const Sample& s : samples)
    if (std::find(seen.begin(), seen.end(), s.cell) == seen.end()) seen.push_back(s.cell);
  json fitted_on = json::array();
  for (const std::string& cell : seen) {
    double slew_low = INFINITY, slew_high = -INFINITY, load_low = INFINITY, load_high = -INFINITY;
    double relative_low = INFINITY, relative_high = -INFINITY;
    std::vector<std::string> ids;
    std::map<std::string, json> events;
    for (const Sample& s : samples) {
      if (s.cell != cell) continue;
      slew_low = std::min(slew_low, s.slew);
      slew_high = std::max(slew_high, s.slew);
      load_low = std::min(load_low, s.load);
      load_high = std::max(load_high, s.load);
      relative_low = std::min(relative_low, s.load / s.drive_strength);
      relative_high = std::max(relative_high, s.load / s.drive_strength);
      auto [it, added] = events.emplace(s.event, json{{"id", s.event}, {"output_rise", s.output_rise}, {"points", 0}});
      if (added) ids.push_back(s.event);
      it->second["points"] = it->second["points"].get<int>() + 1;
    }
    json list = json::array();
    for (const std::string& id : ids) list.push_back(events.at(id));
    fitted_on.push_back({{"cell", cell},
                         {"events", list},
                         {"slew", range(slew_low, slew_high)},
                         {"load", range(load_low, load_high)},
                         {"load_over_ds", range(relative_low, relative_high)}});
  }

  // What it never saw
  std::string corner = nominal.empty() ? "" : nominal.begin()->second.corner;
  json never_saw = json::array();
  never_saw.push_back("cross-current data of every cell but " + joined(seen));
  for (const auto& [cell, n] : nominal)
    if (std::find(seen.begin(), seen.end(), cell) == seen.end())
      never_saw.push_back("cross-current data of " + cell + ", of which it holds the nominal values only");
  never_saw.push_back("the points of the unseen-point bench");
  never_saw.push_back("every corner but " + corner);

  // Nominal values it uses
  json nominal_values = json::object();
  for (const auto& [cell, n] : nominal)
    for (const std::string& id : n.order) {
      const NominalEvent& e = n.events.at(id);
      nominal_values[cell][id] = {{"output_rise", e.output_rise},
                                  {"ds", e.drive_strength},
                                  {"l_nom", e.load_nominal},
                                  {"ceff_nom", e.ceff_nominal}};
    }

  const Nominal& any = nominal.begin()->second;
  return {{"form", kReferenceForm},
          {"units", units()},
          {"corner", corner},
          {"vdd", any.vdd},
          {"s_nom", any.slew_nominal},
          {"l_nom_1", any.load_nominal_1},
          {"ds_choice", ds_choice},
          {"edges", {{"rise", edge_json(fit.rise)}, {"fall", edge_json(fit.fall)}}},
          {"fitted_on", fitted_on},
          {"never_saw", never_saw},
          {"nominal", nominal_values}};
}

ReferenceFit read_reference_model(const json& model) {
  if (text(model, "form", "model") != kReferenceForm) throw ModelError("model holds another form");
  if (member(model, "units", "model") != units()) throw ModelError("model gives its coefficients in other units");
  ReferenceFit fit;
  fit.rise = edge_from(model, "rise");
  fit.fall = edge_from(model, "fall");
  return fit;
}

Sample model_point(const json& model, const std::string& cell, const std::string& event, bool output_rise,
                   double slew, double load) {
  const json& cells = member(model, "nominal", "model");
  const json& events = member(cells, cell.c_str(), "model's nominal values");
  std::string at = "model's nominal values of " + cell + " " + event;
  const json& n = member(events, event.c_str(), "model's nominal values of " + cell);
  if (flag(n, "output_rise", at) != output_rise)
    throw ModelError(at + ": the nominal event has the other output edge");
  Sample s;
  s.cell = cell;
  s.event = event;
  s.output_rise = output_rise;
  s.slew = slew;
  s.load = load;
  s.drive_strength = positive(n, "ds", at);
  s.load_nominal = positive(n, "l_nom", at);
  s.ceff_nominal = number(n, "ceff_nom", at);
  s.slew_nominal = positive(model, "s_nom", "model");
  return s;
}

json read_json(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw ModelError(path + ": cannot be opened");
  try {
    return json::parse(in);
  } catch (const json::parse_error& e) {
    throw ModelError(path + ": " + e.what());
  }
}

}  // namespace uvix::model
