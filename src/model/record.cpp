#include "model/record.h"

#include <Eigen/Dense>
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>
#include <sstream>

#include "model/access.h"

namespace uvix::model {

using nlohmann::json;
using namespace access;

namespace {

constexpr double kNanosecond = 1e-9;
constexpr double kFemtofarad = 1e-15;

// Training points under this share of their table's greatest are left out of the fit.
constexpr double kFitShare = 1e-4;

// The choice judges points holding at least this share of their table's greatest.
constexpr double kJudgedShare = 0.05;

// Scan of ln lambda over the bound before the root is refined
constexpr int kShiftSteps = 4000;

// The shape's variables (Cross-current model, section Model of record), for the fit and the shape alike
double slew_variable(double slew) { return std::log(slew / kNanosecond); }
double load_variable(const Form& form, double load_per_ds, double log_shift) {
  return std::log(load_per_ds / std::exp(log_shift) / kFemtofarad + form.load_offset / kFemtofarad);
}

std::vector<double> numbers(const json& object, const std::string& key, const std::string& where) {
  std::vector<double> out;
  for (const json& x : array(object, key, where)) {
    if (!x.is_number() || !std::isfinite(x.get<double>()))
      throw ModelError(where + ": \"" + key + "\" holds a value that is not a finite number");
    out.push_back(x.get<double>());
  }
  return out;
}

// Interpolation in ln-ln through ascending points, the end segments extended
double log_interpolate(const std::vector<double>& xs, const std::vector<double>& ys, double x) {
  if (xs.size() == 1) return ys[0];
  size_t k = 1;
  while (k + 1 < xs.size() && x > xs[k]) ++k;
  double t = (std::log(x) - std::log(xs[k - 1])) / (std::log(xs[k]) - std::log(xs[k - 1]));
  return std::exp(std::log(ys[k - 1]) + t * (std::log(ys[k]) - std::log(ys[k - 1])));
}

// The Miller profile: the quadratic in ln s through the three runs
double profile(const MillerModel& m, double slew) {
  double u = std::log(slew), sum = 0;
  for (int i = 0; i < 3; ++i) {
    double term = m.charges[i];
    for (int j = 0; j < 3; ++j)
      if (j != i) term *= (u - std::log(m.slews[j])) / (std::log(m.slews[i]) - std::log(m.slews[j]));
    sum += term;
  }
  return sum;
}

// ln lambda within the bound at which f crosses zero, the root nearest zero; when none, the end where
// |f| is least, flagged as at the bound.
std::pair<double, bool> solve_shift(const std::function<double(double)>& f) {
  double best = 0, best_abs = -1;
  bool found = false;
  double previous_l = -kShiftBound, previous = f(previous_l);
  if (previous == 0) {
    best = previous_l;
    found = true;
  }
  for (int k = 1; k <= kShiftSteps; ++k) {
    double l = -kShiftBound + 2 * kShiftBound * k / kShiftSteps, value = f(l);
    if (value == 0) {
      if (!found || std::fabs(l) < std::fabs(best)) best = l;
      found = true;
    } else if (std::isfinite(previous) && std::isfinite(value) && previous != 0 && (previous < 0) != (value < 0)) {
      double a = previous_l, b = l, fa = previous;
      for (int i = 0; i < 60; ++i) {
        double m = 0.5 * (a + b), fm = f(m);
        if ((fa < 0) == (fm < 0)) {
          a = m;
          fa = fm;
        } else {
          b = m;
        }
      }
      double root = 0.5 * (a + b);
      if (!found || std::fabs(root) < std::fabs(best)) best = root;
      found = true;
    }
    previous_l = l;
    previous = value;
  }
  if (found) return {best, false};
  for (double l : {-kShiftBound, kShiftBound}) {
    double value = std::fabs(f(l));
    if (std::isfinite(value) && (best_abs < 0 || value < best_abs)) {
      best_abs = value;
      best = l;
    }
  }
  if (best_abs < 0) throw ModelError("the load shift cannot be solved: the shape is not finite at the bound");
  return {best, true};
}

struct Run {
  double slew = 0, load = 0, q_m = 0;
  const json* record = nullptr;
};

// The runs of one nominal event by role; the fast pair split by load
struct EventRuns {
  Run nominal, slow, mid, fast_light, fast_heavy;
};

EventRuns event_runs(const json& event, const std::string& where) {
  EventRuns r;
  std::vector<Run> fast;
  bool have_nominal = false, have_slow = false, have_mid = false;
  for (const json& run : array(event, "runs", where)) {
    std::string role = text(run, "role", where + " run");
    Run x{positive(run, "slew", where + " " + role + " run"), positive(run, "load", where + " " + role + " run"),
          number(run, "q_m", where + " " + role + " run"), &run};
    if (role == "nominal") {
      r.nominal = x;
      have_nominal = true;
    } else if (role == "slow") {
      r.slow = x;
      have_slow = true;
    } else if (role == "mid") {
      r.mid = x;
      have_mid = true;
    } else if (role == "fast") {
      fast.push_back(x);
    }
  }
  if (!have_nominal || !have_slow || !have_mid || fast.size() != 2)
    throw ModelError(where + " lacks a run the model needs (nominal, slow, mid and two fast)");
  std::sort(fast.begin(), fast.end(), [](const Run& a, const Run& b) { return a.load < b.load; });
  r.fast_light = fast[0];
  r.fast_heavy = fast[1];
  return r;
}

struct StageRun {
  double q_xc = 0, input_slew = 0;
  bool output_rise = false;
  std::string input;
};

StageRun stage_of(const Run& run, const std::string& output, const std::string& where) {
  for (const json& stage : array(*run.record, "stages", where)) {
    if (text(stage, "output", where + " stage") != output) continue;
    std::string at = where + " stage " + output;
    const json& timing = member(stage, "timing", at);
    const json& input = member(timing, "input", at + " timing");
    StageRun s;
    s.q_xc = number(stage, "q_xc", at);
    s.output_rise = flag(timing, "output_rise", at + " timing");
    s.input = text(input, "node", at + " input");
    s.input_slew = std::fabs(number(input, "t80", at + " input") - number(input, "t20", at + " input"));
    if (!(s.input_slew > 0)) throw ModelError(at + ": the input slew is not above zero");
    return s;
  }
  throw ModelError(where + " has no stage " + output);
}

std::vector<std::vector<double>> grid_of(const json& event, const std::string& field, size_t slews, size_t loads,
                                         const std::string& where) {
  const json& points = array(event, "points", where);
  if (points.size() != slews) throw ModelError(where + " holds " + std::to_string(points.size()) + " slews, not " + std::to_string(slews));
  std::vector<std::vector<double>> q(slews, std::vector<double>(loads));
  for (size_t i = 0; i < slews; ++i) {
    if (!points[i].is_array() || points[i].size() != loads) throw ModelError(where + ": slew row " + std::to_string(i) + " is not " + std::to_string(loads) + " points");
    for (size_t j = 0; j < loads; ++j) q[i][j] = number(points[i][j], field, where + " point");
  }
  return q;
}

double greatest(const std::vector<std::vector<double>>& q) {
  double g = -HUGE_VAL;
  for (const auto& row : q)
    for (double x : row) g = std::max(g, x);
  return g;
}

}  // namespace

// ---- Form and shape

std::string Form::name() const {
  return "u" + std::to_string(slew_degree) + " w" + std::to_string(load_degree) + " t" + std::to_string(total_degree) +
         ", offset " + format(load_offset / kFemtofarad) + " fF";
}

bool Form::operator==(const Form& o) const {
  return slew_degree == o.slew_degree && load_degree == o.load_degree && total_degree == o.total_degree &&
         load_offset == o.load_offset;
}

std::vector<std::pair<int, int>> monomials(const Form& form) {
  std::vector<std::pair<int, int>> out;
  for (int i = 0; i <= form.slew_degree; ++i)
    for (int j = 0; j <= form.load_degree; ++j)
      if ((i || j) && i + j <= form.total_degree) out.emplace_back(i, j);
  return out;
}

double Shape::operator()(double slew, double load_per_ds, double log_shift) const {
  double u = slew_variable(slew), w = load_variable(form, load_per_ds, log_shift);
  double sum = 0;
  size_t terms = 0;
  double u_power = 1;
  for (int i = 0; i <= form.slew_degree; ++i, u_power *= u) {
    double term = u_power;
    for (int j = 0; j <= form.load_degree; ++j, term *= w) {
      if ((!i && !j) || i + j > form.total_degree) continue;
      if (terms < coefficients.size()) sum += coefficients[terms] * term;
      ++terms;
    }
  }
  if (terms != coefficients.size())
    throw ModelError("the shape holds " + std::to_string(coefficients.size()) + " coefficients, its form " +
                     std::to_string(terms));
  return sum;
}

bool Range::contains(double slew, double load_per_ds) const {
  const double share = 1e-3;
  return slew >= slew_min * (1 - share) && slew <= slew_max * (1 + share) && load_per_ds >= load_min * (1 - share) &&
         load_per_ds <= load_max * (1 + share);
}

void check_grid(const Range& range, const std::vector<double>& slews, const std::vector<double>& loads, double ds) {
  auto usable = [](const std::vector<double>& xs, const std::string& what) {
    if (xs.empty()) throw ModelError("the " + what + " index is empty");
    for (size_t k = 0; k < xs.size(); ++k)
      if (!(xs[k] > 0) || !std::isfinite(xs[k]) || (k && !(xs[k] > xs[k - 1])))
        throw ModelError("the " + what + " index is not ascending and above zero at " + format(xs[k]));
  };
  usable(slews, "slew");
  usable(loads, "load");
  for (double s : slews)
    if (!range.contains(s, range.load_min))
      throw RangeError("the slew " + format(s / kNanosecond) + " ns lies outside the fit's " + format(range.slew_min / kNanosecond) +
                       " to " + format(range.slew_max / kNanosecond) + " ns");
  for (double l : loads)
    if (!range.contains(range.slew_min, l / ds))
      throw RangeError("the load " + format(l / kFemtofarad) + " fF, " + format(l / ds / kFemtofarad) +
                       " fF a unit of DS " + format(ds) + ", lies outside the fit's " + format(range.load_min / kFemtofarad) +
                       " to " + format(range.load_max / kFemtofarad) + " fF");
}

const char* contributor_name(Contributor c) { return c == Contributor::Crowbar ? "crowbar" : "miller"; }

// ---- Prediction

Charges predict(const Shapes& shapes, const EventModel& event, double slew, double load) {
  Charges c;
  for (const StageModel& stage : event.stages) {
    double input_slew = stage.pin_slews.empty() ? slew : log_interpolate(stage.pin_slews, stage.input_slews, slew);
    double x = stage.drives_output ? load / event.ds : kInnerLoad;
    double q = stage.amplitude == 0 ? 0 : stage.amplitude * std::exp(shapes.crowbar(stage.output_rise)(input_slew, x, stage.log_shift));
    c.stage_xc.push_back(q);
    c.q_xc += q;
  }

  const MillerModel& m = event.miller;
  const Shape& shape = shapes.miller(event.output_rise);
  double reference = m.profile_load / event.ds;
  double h = std::exp(shape(slew, load / event.ds, m.log_shift) - shape(slew, reference, m.log_shift));
  c.q_m = m.floor + (profile(m, slew) - m.floor) * h;
  return c;
}

double internal_energy(const EventModel& event, const Charges& charges, int* clipped) {
  double xc = charges.q_xc, m = charges.q_m;
  if (xc < 0) {
    xc = 0;
    if (clipped) ++*clipped;
  }
  if (m < 0) {
    m = 0;
    if (clipped) ++*clipped;
  }
  return event.vdd * (event.q_state + xc - m);
}

// ---- Training and fit

std::vector<TrainingTable> training_tables(const std::vector<json>& measures, const std::vector<json>& nominals,
                                           Contributor contributor, const std::string& ds_choice) {
  std::map<std::string, const json*> nominal_of;
  for (const json& n : nominals) nominal_of[text(n, "cell", "nominal record")] = &n;

  std::vector<TrainingTable> out;
  for (const json& m : measures) {
    std::string cell = text(m, "cell", "measurement record");
    if (std::find(kTrainingCells.begin(), kTrainingCells.end(), cell) == kTrainingCells.end())
      throw ModelError("the fit may not see the cross-current data of " + cell);
    auto n = nominal_of.find(cell);
    if (n == nominal_of.end()) throw ModelError(cell + " has no nominal record");
    std::vector<double> slews = numbers(m, "slews", cell), loads = numbers(m, "loads", cell);
    for (const json& e : array(m, "events", cell)) {
      std::string id = text(e, "id", cell + " event");
      std::string where = cell + " " + id;
      const json* nominal = nullptr;
      for (const json& ne : array(*n->second, "events", cell + " nominal record"))
        if (text(ne, "id", cell + " nominal event") == id) nominal = &ne;
      if (!nominal) throw ModelError(where + " has no nominal event");
      TrainingTable t;
      t.cell = cell;
      t.event = id;
      t.output_rise = flag(e, "output_rise", where);
      t.ds = positive(member(*nominal, "ds", where + " nominal"), ds_choice, where + " nominal ds");
      t.slews = slews;
      t.loads = loads;
      t.q = grid_of(e, contributor == Contributor::Crowbar ? "q_xc" : "q_m", slews.size(), loads.size(), where);
      out.push_back(std::move(t));
    }
  }
  return out;
}

Shape fit_shape(const std::vector<TrainingTable>& tables, bool output_rise, const Form& form, Contributor contributor) {
  std::vector<const TrainingTable*> used;
  for (const auto& t : tables)
    if (t.output_rise == output_rise) used.push_back(&t);
  std::string edge = output_rise ? "rising output" : "falling output";
  if (used.empty()) throw FitError("no table of a " + edge + " to fit the " + contributor_name(contributor) + " shape on");

  auto terms = monomials(form);
  Shape probe{form, std::vector<double>(terms.size(), 0.0)};
  std::vector<std::vector<double>> rows;
  std::vector<double> targets;
  for (size_t k = 0; k < used.size(); ++k) {
    const TrainingTable& t = *used[k];
    double peak = greatest(t.q);
    if (!(peak > 0)) throw FitError(t.cell + " " + t.event + " holds no " + contributor_name(contributor) + " charge above zero");
    for (size_t i = 0; i < t.slews.size(); ++i)
      for (size_t j = 0; j < t.loads.size(); ++j) {
        double q = t.q[i][j];
        if (!(q >= kFitShare * peak)) continue;
        double weight = std::pow(q / peak, 0.25);  // the square root of the share, on squared residuals
        std::vector<double> row(used.size() + terms.size(), 0.0);
        row[k] = weight;
        double u = slew_variable(t.slews[i]), w = load_variable(form, t.loads[j] / t.ds, 0);
        for (size_t m = 0; m < terms.size(); ++m)
          row[used.size() + m] = weight * std::pow(u, terms[m].first) * std::pow(w, terms[m].second);
        rows.push_back(std::move(row));
        targets.push_back(weight * std::log(q));
      }
  }

  size_t unknowns = used.size() + terms.size();
  if (rows.size() < unknowns)
    throw FitError(std::to_string(rows.size()) + " points cannot fix the " + std::to_string(unknowns) + " unknowns of " + form.name());
  Eigen::MatrixXd a(rows.size(), unknowns);
  Eigen::VectorXd b(rows.size());
  for (size_t r = 0; r < rows.size(); ++r) {
    for (size_t c = 0; c < unknowns; ++c) a(r, c) = rows[r][c];
    b(r) = targets[r];
  }
  Eigen::ColPivHouseholderQR<Eigen::MatrixXd> qr(a);
  qr.setThreshold(1e-10);
  if (qr.rank() < static_cast<Eigen::Index>(unknowns))
    throw FitError("the " + edge + " tables do not fix every coefficient of " + form.name());
  Eigen::VectorXd x = qr.solve(b);

  Shape s{form, {}};
  for (size_t m = 0; m < terms.size(); ++m) s.coefficients.push_back(x(used.size() + m));
  for (double c : s.coefficients)
    if (!std::isfinite(c)) throw FitError("the fit of " + form.name() + " gave a coefficient that is not finite");
  return s;
}

// ---- Calibration from the nominal runs

std::vector<EventModel> calibrate(const Shapes& shapes, const json& nominal) {
  std::string cell = text(nominal, "cell", "nominal record");
  double vdd = positive(nominal, "vdd", cell + " nominal record");
  std::vector<EventModel> out;
  for (const json& e : array(nominal, "events", cell + " nominal record")) {
    EventModel em;
    em.cell = cell;
    em.id = text(e, "id", cell + " nominal event");
    std::string where = cell + " " + em.id;
    em.input = text(e, "input", where);
    em.output = text(e, "output", where);
    em.when = text(e, "when", where);
    em.output_rise = flag(e, "output_rise", where);
    em.ds = positive(member(e, "ds", where), shapes.ds_choice, where + " ds");
    em.vdd = vdd;
    em.q_state = number(e, "q_state", where);
    EventRuns runs = event_runs(e, where);

    // Crowbar, stage by stage
    for (const json& stage : array(*runs.nominal.record, "stages", where + " nominal run")) {
      std::string output = text(stage, "output", where + " nominal run stage");
      StageRun at_nominal = stage_of(runs.nominal, output, where + " nominal run");
      StageRun at_slow = stage_of(runs.slow, output, where + " slow run");
      StageModel sm;
      sm.output = output;
      sm.output_rise = at_nominal.output_rise;
      sm.drives_output = output == em.output;
      if (at_nominal.input != em.input) {
        for (const Run* run : {&runs.fast_light, &runs.mid, &runs.nominal}) {
          sm.pin_slews.push_back(run->slew);
          sm.input_slews.push_back(stage_of(*run, output, where + " run").input_slew);
        }
      }
      const Shape& shape = shapes.crowbar(sm.output_rise);
      double x_nominal = sm.drives_output ? runs.nominal.load / em.ds : kInnerLoad;
      double x_slow = sm.drives_output ? runs.slow.load / em.ds : kInnerLoad;
      if (at_nominal.q_xc > 0) {
        if (sm.drives_output) {
          // A slow-run charge at or under zero asks for the steepest load fall the bound allows.
          double slow = std::max(at_slow.q_xc, 1e-6 * at_nominal.q_xc);
          double target = std::log(at_nominal.q_xc / slow);
          auto [shift, at_bound] = solve_shift([&](double l) {
            return shape(at_nominal.input_slew, x_nominal, l) - shape(at_slow.input_slew, x_slow, l) - target;
          });
          sm.log_shift = shift;
          sm.at_bound = at_bound;
        }
        sm.amplitude = at_nominal.q_xc / std::exp(shape(at_nominal.input_slew, x_nominal, sm.log_shift));
      }
      em.stages.push_back(std::move(sm));
    }

    // Miller return for the event as a whole
    MillerModel& m = em.miller;
    m.slews = {runs.fast_light.slew, runs.mid.slew, runs.nominal.slew};
    m.charges = {runs.fast_light.q_m, runs.mid.q_m, runs.nominal.q_m};
    m.profile_load = runs.nominal.load;
    if (runs.fast_light.load != runs.mid.load || runs.mid.load != runs.nominal.load)
      throw ModelError(where + ": the profile's three runs are not at one load");
    const Shape& shape = shapes.miller(em.output_rise);
    double reference = m.profile_load / em.ds;
    auto ratio = [&](double slew, double load, double l) {
      return std::exp(shape(slew, load / em.ds, l) - shape(slew, reference, l));
    };
    auto floor_at = [&](double l) {
      double h = ratio(runs.fast_heavy.slew, runs.fast_heavy.load, l);
      if (std::fabs(1 - h) < 1e-9) return 0.0;
      return std::max(0.0, (runs.fast_heavy.q_m - profile(m, runs.fast_heavy.slew) * h) / (1 - h));
    };
    auto [shift, at_bound] = solve_shift([&](double l) {
      double f = floor_at(l);
      return f + (profile(m, runs.slow.slew) - f) * ratio(runs.slow.slew, runs.slow.load, l) - runs.slow.q_m;
    });
    m.log_shift = shift;
    m.at_bound = at_bound;
    m.floor = floor_at(shift);
    out.push_back(std::move(em));
  }
  return out;
}

// ---- The choice

const std::vector<std::string> kDriveChoices = {"output_edge", "weaker_network", "geometric_mean"};

std::vector<Form> candidate_forms() {
  std::vector<Form> out;
  for (auto [u, w, t] : std::vector<std::array<int, 3>>{{2, 2, 3}, {3, 2, 3}, {3, 3, 4}})
    for (double offset : {1e-15, 3e-15}) out.push_back(Form{u, w, t, offset});
  return out;
}

bool scores_better(double score, double best) {
  return std::isinf(best) ? score < best : score < best - kScoreTie * std::fabs(best);
}

double candidate_score(const std::vector<CrossScore>& scores, Contributor c, const Form& form, const std::string& ds_choice) {
  double worst = -1;
  for (const auto& s : scores)
    if (s.contributor == c && s.form == form && s.ds_choice == ds_choice) worst = std::max(worst, s.p90);
  if (worst < 0) throw ModelError(std::string("no score of the ") + contributor_name(c) + " form " + form.name());
  return worst;
}

namespace {

CrossScore score_table(const std::vector<std::vector<double>>& simulated, const std::vector<std::vector<double>>& modelled) {
  double peak = greatest(simulated);
  std::vector<double> errors;
  for (size_t i = 0; i < simulated.size(); ++i)
    for (size_t j = 0; j < simulated[i].size(); ++j)
      if (simulated[i][j] >= kJudgedShare * peak && simulated[i][j] > 0)
        errors.push_back(std::fabs(modelled[i][j] / simulated[i][j] - 1));
  if (errors.empty()) throw ModelError("a table of the choice holds no point to judge");
  std::sort(errors.begin(), errors.end());
  auto quantile = [&](double p) {
    double at = p * (errors.size() - 1);
    size_t k = static_cast<size_t>(at);
    double t = at - k;
    return k + 1 < errors.size() ? errors[k] * (1 - t) + errors[k + 1] * t : errors[k];
  };
  CrossScore s;
  s.points = static_cast<int>(errors.size());
  s.median = quantile(0.5);
  s.p90 = quantile(0.9);
  s.worst = errors.back();
  return s;
}

const json& nominal_of(const std::vector<json>& nominals, const std::string& cell) {
  for (const json& n : nominals)
    if (text(n, "cell", "nominal record") == cell) return n;
  throw ModelError(cell + " has no nominal record");
}

}  // namespace

Choice choose(const std::vector<json>& measures, const std::vector<json>& nominals) {
  Choice choice;
  for (const std::string& ds : kDriveChoices) {
    auto crowbar = training_tables(measures, nominals, Contributor::Crowbar, ds);
    auto miller = training_tables(measures, nominals, Contributor::Miller, ds);
    for (const Form& form : candidate_forms())
      for (const std::string& train : kTrainingCells)
        for (const std::string& test : kTrainingCells) {
          if (train == test) continue;
          auto only = [&](const std::vector<TrainingTable>& all, const std::string& cell) {
            std::vector<TrainingTable> out;
            for (const auto& t : all)
              if (t.cell == cell) out.push_back(t);
            return out;
          };
          auto crowbar_train = only(crowbar, train), miller_train = only(miller, train);
          Shapes shapes;
          shapes.ds_choice = ds;
          shapes.crowbar_rise = fit_shape(crowbar_train, true, form, Contributor::Crowbar);
          shapes.crowbar_fall = fit_shape(crowbar_train, false, form, Contributor::Crowbar);
          shapes.miller_rise = fit_shape(miller_train, true, form, Contributor::Miller);
          shapes.miller_fall = fit_shape(miller_train, false, form, Contributor::Miller);
          std::vector<EventModel> events = calibrate(shapes, nominal_of(nominals, test));

          for (Contributor c : {Contributor::Crowbar, Contributor::Miller})
            for (const TrainingTable& t : only(c == Contributor::Crowbar ? crowbar : miller, test)) {
              const EventModel* em = nullptr;
              for (const auto& e : events)
                if (e.id == t.event) em = &e;
              if (!em) throw ModelError(test + " " + t.event + " has no nominal event");
              std::vector<std::vector<double>> modelled(t.slews.size(), std::vector<double>(t.loads.size()));
              for (size_t i = 0; i < t.slews.size(); ++i)
                for (size_t j = 0; j < t.loads.size(); ++j) {
                  Charges q = predict(shapes, *em, t.slews[i], t.loads[j]);
                  modelled[i][j] = c == Contributor::Crowbar ? q.q_xc : q.q_m;
                }
              CrossScore s = score_table(t.q, modelled);
              s.contributor = c;
              s.form = form;
              s.ds_choice = ds;
              s.train = train;
              s.test = test;
              s.event = t.event;
              s.output_rise = t.output_rise;
              choice.scores.push_back(s);
            }
        }
  }

  // DS and the crowbar form together, then the Miller form with that DS
  double best = HUGE_VAL;
  for (const std::string& ds : kDriveChoices)
    for (const Form& form : candidate_forms()) {
      double score = candidate_score(choice.scores, Contributor::Crowbar, form, ds);
      if (scores_better(score, best)) {
        best = score;
        choice.crowbar = form;
        choice.ds_choice = ds;
      }
    }
  best = HUGE_VAL;
  for (const Form& form : candidate_forms()) {
    double score = candidate_score(choice.scores, Contributor::Miller, form, choice.ds_choice);
    if (scores_better(score, best)) {
      best = score;
      choice.miller = form;
    }
  }
  return choice;
}

// ---- JSON

namespace {

json form_json(const Form& f) {
  return {{"slew_degree", f.slew_degree}, {"load_degree", f.load_degree}, {"total_degree", f.total_degree}, {"load_offset", f.load_offset}};
}

Form form_from(const json& j, const std::string& where) {
  Form f;
  auto degree = [&](const char* key) {
    double x = number(j, key, where);
    if (x < 0 || x > 6 || x != std::floor(x)) throw ModelError(where + ": \"" + key + "\" is not a degree from 0 to 6");
    return static_cast<int>(x);
  };
  f.slew_degree = degree("slew_degree");
  f.load_degree = degree("load_degree");
  f.total_degree = degree("total_degree");
  f.load_offset = number(j, "load_offset", where);
  if (f.load_offset < 0) throw ModelError(where + ": the load offset is below zero");
  return f;
}

json score_json(const CrossScore& s) {
  return {{"contributor", contributor_name(s.contributor)}, {"form", s.form.name()}, {"ds_choice", s.ds_choice},
          {"train", s.train}, {"test", s.test}, {"event", s.event}, {"output_rise", s.output_rise},
          {"points", s.points}, {"median", s.median}, {"p90", s.p90}, {"worst", s.worst}};
}

}  // namespace

json to_json(const Shape& shape) { return {{"form", form_json(shape.form)}, {"coefficients", shape.coefficients}}; }

Shape shape_from_json(const json& j) {
  Shape s;
  s.form = form_from(member(j, "form", "shape"), "shape form");
  s.coefficients = numbers(j, "coefficients", "shape");
  if (s.coefficients.size() != monomials(s.form).size())
    throw ModelError("the shape holds " + std::to_string(s.coefficients.size()) + " coefficients, its form " +
                     std::to_string(monomials(s.form).size()));
  return s;
}

void check_event(const EventModel& e) {
  std::string where = "event " + e.cell + " " + e.id;
  auto finite = [&](double x, const std::string& what) {
    if (!std::isfinite(x)) throw ModelError(where + ": " + what + " is not finite");
  };
  if (!(e.ds > 0) || !std::isfinite(e.ds)) throw ModelError(where + ": the DS is not above zero");
  if (!(e.vdd > 0) || !std::isfinite(e.vdd)) throw ModelError(where + ": VDD is not above zero");
  finite(e.q_state, "Q_state");
  for (const auto& s : e.stages) {
    finite(s.amplitude, "stage " + s.output + " amplitude");
    finite(s.log_shift, "stage " + s.output + " shift");
    if (s.pin_slews.size() != s.input_slews.size()) throw ModelError(where + " stage " + s.output + ": the slew lists differ in length");
    for (size_t k = 0; k < s.pin_slews.size(); ++k)
      if (!(s.pin_slews[k] > 0) || !(s.input_slews[k] > 0) || !std::isfinite(s.pin_slews[k]) ||
          !std::isfinite(s.input_slews[k]) || (k && !(s.pin_slews[k] > s.pin_slews[k - 1])))
        throw ModelError(where + " stage " + s.output + ": the slews are not ascending and above zero");
  }
  const MillerModel& m = e.miller;
  for (int k = 0; k < 3; ++k) {
    finite(m.charges[k], "a Miller profile charge");
    if (!(m.slews[k] > 0) || !std::isfinite(m.slews[k]) || (k && !(m.slews[k] > m.slews[k - 1])))
      throw ModelError(where + " miller: the profile's slews are not ascending and above zero");
  }
  if (!(m.profile_load > 0) || !std::isfinite(m.profile_load)) throw ModelError(where + " miller: the profile's load is not above zero");
  finite(m.floor, "the Miller floor");
  finite(m.log_shift, "the Miller shift");
}

void check_range(const Range& r) {
  for (double x : {r.slew_min, r.slew_max, r.load_min, r.load_max})
    if (!(x > 0) || !std::isfinite(x)) throw ModelError("the fit's range holds a value that is not above zero");
  if (!(r.slew_min < r.slew_max) || !(r.load_min < r.load_max)) throw ModelError("the fit's range is empty");
}

json to_json(const EventModel& e) {
  json stages = json::array();
  for (const auto& s : e.stages)
    stages.push_back({{"output", s.output}, {"output_rise", s.output_rise}, {"drives_output", s.drives_output},
                      {"amplitude", s.amplitude}, {"log_shift", s.log_shift}, {"at_bound", s.at_bound},
                      {"pin_slews", s.pin_slews}, {"input_slews", s.input_slews}});
  const MillerModel& m = e.miller;
  return {{"cell", e.cell}, {"id", e.id}, {"input", e.input}, {"output", e.output}, {"when", e.when},
          {"output_rise", e.output_rise}, {"ds", e.ds}, {"vdd", e.vdd}, {"q_state", e.q_state}, {"stages", stages},
          {"miller", {{"slews", m.slews}, {"charges", m.charges}, {"profile_load", m.profile_load}, {"floor", m.floor},
                      {"log_shift", m.log_shift}, {"at_bound", m.at_bound}}}};
}

EventModel event_from_json(const json& j) {
  EventModel e;
  e.cell = text(j, "cell", "event");
  e.id = text(j, "id", "event");
  std::string where = "event " + e.cell + " " + e.id;
  e.input = text(j, "input", where);
  e.output = text(j, "output", where);
  e.when = text(j, "when", where);
  e.output_rise = flag(j, "output_rise", where);
  e.ds = positive(j, "ds", where);
  e.vdd = positive(j, "vdd", where);
  e.q_state = number(j, "q_state", where);
  for (const json& s : array(j, "stages", where)) {
    StageModel sm;
    sm.output = text(s, "output", where + " stage");
    sm.output_rise = flag(s, "output_rise", where + " stage");
    sm.drives_output = flag(s, "drives_output", where + " stage");
    sm.amplitude = number(s, "amplitude", where + " stage");
    sm.log_shift = number(s, "log_shift", where + " stage");
    sm.at_bound = flag(s, "at_bound", where + " stage");
    sm.pin_slews = numbers(s, "pin_slews", where + " stage");
    sm.input_slews = numbers(s, "input_slews", where + " stage");
    if (sm.pin_slews.size() != sm.input_slews.size()) throw ModelError(where + " stage: the slew lists differ in length");
    for (size_t k = 0; k < sm.pin_slews.size(); ++k)
      if (!(sm.pin_slews[k] > 0) || !(sm.input_slews[k] > 0) || (k && !(sm.pin_slews[k] > sm.pin_slews[k - 1])))
        throw ModelError(where + " stage: the slews are not ascending and above zero");
    e.stages.push_back(std::move(sm));
  }
  const json& m = member(j, "miller", where);
  auto slews = numbers(m, "slews", where + " miller"), charges = numbers(m, "charges", where + " miller");
  if (slews.size() != 3 || charges.size() != 3) throw ModelError(where + " miller: the profile is not three runs");
  for (int k = 0; k < 3; ++k) {
    e.miller.slews[k] = slews[k];
    e.miller.charges[k] = charges[k];
    if (!(slews[k] > 0) || (k && !(slews[k] > slews[k - 1]))) throw ModelError(where + " miller: the slews are not ascending");
  }
  e.miller.profile_load = positive(m, "profile_load", where + " miller");
  e.miller.floor = number(m, "floor", where + " miller");
  e.miller.log_shift = number(m, "log_shift", where + " miller");
  e.miller.at_bound = flag(m, "at_bound", where + " miller");
  check_event(e);
  return e;
}

json record_model(const std::vector<json>& measures, const std::vector<json>& nominals) {
  Choice choice = choose(measures, nominals);

  Shapes shapes;
  shapes.ds_choice = choice.ds_choice;
  auto crowbar = training_tables(measures, nominals, Contributor::Crowbar, choice.ds_choice);
  auto miller = training_tables(measures, nominals, Contributor::Miller, choice.ds_choice);
  shapes.crowbar_rise = fit_shape(crowbar, true, choice.crowbar, Contributor::Crowbar);
  shapes.crowbar_fall = fit_shape(crowbar, false, choice.crowbar, Contributor::Crowbar);
  shapes.miller_rise = fit_shape(miller, true, choice.miller, Contributor::Miller);
  shapes.miller_fall = fit_shape(miller, false, choice.miller, Contributor::Miller);

  // Range of the training grids
  Range& r = shapes.range;
  r.slew_min = r.load_min = HUGE_VAL;
  for (const auto& t : crowbar) {
    r.slew_min = std::min(r.slew_min, t.slews.front());
    r.slew_max = std::max(r.slew_max, t.slews.back());
    r.load_min = std::min(r.load_min, t.loads.front() / t.ds);
    r.load_max = std::max(r.load_max, t.loads.back() / t.ds);
  }

  json cells = json::object();
  std::set<std::string> seen;
  for (const json& n : nominals) {
    std::string cell = text(n, "cell", "nominal record");
    json events = json::array();
    for (const auto& e : calibrate(shapes, n)) events.push_back(to_json(e));
    cells[cell] = events;
  }
  for (const json& m : measures) seen.insert(text(m, "cell", "measurement record"));

  json scores = json::array();
  for (const auto& s : choice.scores) scores.push_back(score_json(s));
  json never_saw = json::array();
  for (const auto& [cell, events] : cells.items())
    if (!seen.count(cell)) never_saw.push_back(cell);
  return {{"choice", {{"crowbar", form_json(choice.crowbar)}, {"miller", form_json(choice.miller)},
                      {"crowbar_name", choice.crowbar.name()}, {"miller_name", choice.miller.name()},
                      {"ds_choice", choice.ds_choice}, {"scores", scores}}},
          {"shapes", {{"ds_choice", shapes.ds_choice},
                      {"crowbar_rise", to_json(shapes.crowbar_rise)}, {"crowbar_fall", to_json(shapes.crowbar_fall)},
                      {"miller_rise", to_json(shapes.miller_rise)}, {"miller_fall", to_json(shapes.miller_fall)},
                      {"range", {{"slew_min", r.slew_min}, {"slew_max", r.slew_max}, {"load_min", r.load_min}, {"load_max", r.load_max}}}}},
          {"fitted_on", std::vector<std::string>(seen.begin(), seen.end())},
          {"never_saw", never_saw},
          {"cells", cells}};
}

Shapes read_shapes(const json& record) {
  const json& j = member(record, "shapes", "record");
  Shapes s;
  s.ds_choice = text(j, "ds_choice", "record shapes");
  if (std::find(kDriveChoices.begin(), kDriveChoices.end(), s.ds_choice) == kDriveChoices.end())
    throw ModelError("record shapes: \"" + s.ds_choice + "\" is not a DS choice");
  s.crowbar_rise = shape_from_json(member(j, "crowbar_rise", "record shapes"));
  s.crowbar_fall = shape_from_json(member(j, "crowbar_fall", "record shapes"));
  s.miller_rise = shape_from_json(member(j, "miller_rise", "record shapes"));
  s.miller_fall = shape_from_json(member(j, "miller_fall", "record shapes"));
  const json& r = member(j, "range", "record shapes");
  s.range = {positive(r, "slew_min", "range"), positive(r, "slew_max", "range"), positive(r, "load_min", "range"),
             positive(r, "load_max", "range")};
  check_range(s.range);
  return s;
}

std::vector<EventModel> read_events(const json& record, const std::string& cell) {
  const json& cells = member(record, "cells", "record");
  const json& events = array(cells, cell, "record cells");
  std::vector<EventModel> out;
  for (const json& e : events) out.push_back(event_from_json(e));
  return out;
}

}  // namespace uvix::model
